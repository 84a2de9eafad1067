import re
from pathlib import Path

import pytest

from ixcor.kit import Kit
from ixcor.liberty.header import HeaderError, read_header

CASE = Path(__file__).parent / "cases" / "header_10_90.lib"

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
)
SLEW_THRESHOLDS = (
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
CAPACITIVE_LOAD_UNIT = 'capacitive_load_unit(1.0000000000, "pf");'


def edited(tmp_path, **values):
    """A copy of the 10/90 case with simple attributes set, or removed where the value is None."""
    text = CASE.read_text()
    for name, value in values.items():
        line = "" if value is None else f"{name} : {value};"
        text, count = re.subn(rf"(?m)^\s*{name}\s*:[^;]*;", lambda match: line, text)
        assert count == 1, name
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def replaced(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "replaced.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def shipped():
    return read_header(Kit().liberty_path("ss_100C_1v60"))


def test_shipped_header(shipped):
    assert shipped.library == "sky130_fd_sc_hd__ss_100C_1v60"
    assert shipped.time_unit == 1e-9
    assert shipped.capacitive_load_unit == 1e-12
    assert shipped.input_threshold("rise") == 0.5
    assert shipped.output_threshold("fall") == 0.5
    assert shipped.slew_thresholds("rise") == (0.2, 0.8)
    assert shipped.slew_thresholds("fall") == (0.2, 0.8)
    assert shipped.slew_derate_from_library == 1.0
    assert shipped.operating_conditions.name == "ss_100C_1v60"
    assert shipped.operating_conditions.voltage == 1.6
    assert shipped.voltage_map["VPWR"] == 1.6
    assert shipped.voltage_map["VGND"] == 0.0
    assert shipped.violation_delay_degrade_pct == 10.0


def test_shipped_ramp(shipped):
    assert shipped.ramp_time(60e-12, "rise") == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert shipped.slew_from_crossings(60e-12, "fall") == pytest.approx(60e-12, rel=1e-9, abs=0)


def test_ramp_10_90_derate_half():
    header = read_header(CASE)

    # 100 ps * 0.5 / (0.9 - 0.1) = 62.5 ps
    assert header.ramp_time(100e-12, "rise") == pytest.approx(62.5e-12, rel=1e-9, abs=0)
    assert header.slew_from_crossings(50e-12, "fall") == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert header.violation_delay_degrade_pct is None


def test_bad_edge():
    with pytest.raises(ValueError, match="edge"):
        read_header(CASE).ramp_time(100e-12, "up")


def test_missing_attribute(tmp_path):
    path = tmp_path / "no_derate.lib"
    path.write_text(CASE.read_text().replace("slew_derate_from_library : 0.5000000000;", ""))
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        read_header(path)


def test_garbled_number(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(CASE.read_text().replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.8O;"))
    with pytest.raises(HeaderError, match="nom_voltage.*garbled.lib"):
        read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(HeaderError, match="absent.lib"):
        read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("name", THRESHOLDS + SLEW_THRESHOLDS)
@pytest.mark.parametrize("value", ["-0.1", "100.1"])
def test_percentage_out_of_range(tmp_path, name, value):
    with pytest.raises(HeaderError, match=rf"{name} in .* is {re.escape(value)}, not a percentage"):
        read_header(edited(tmp_path, **{name: value}))


@pytest.mark.parametrize("name", THRESHOLDS)
@pytest.mark.parametrize("value", [0, 100])
def test_threshold_at_either_end(tmp_path, name, value):
    assert getattr(read_header(edited(tmp_path, **{name: value})), name) == value


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_thresholds_at_either_end(tmp_path, edge):
    other = "fall" if edge == "rise" else "rise"
    header = read_header(edited(tmp_path, **{f"slew_lower_threshold_pct_{edge}": 0, f"slew_upper_threshold_pct_{edge}": 100}))
    assert header.slew_thresholds(edge) == (0.0, 1.0)
    assert header.slew_thresholds(other) == (0.1, 0.9)


@pytest.mark.parametrize("name", THRESHOLDS)
def test_garbled_percentage(tmp_path, name):
    with pytest.raises(HeaderError, match=f"{name} in .* is not a number"):
        read_header(edited(tmp_path, **{name: '"50"'}))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(50, 50), (60, 40)])
def test_slew_thresholds_that_do_not_rise(tmp_path, edge, lower, upper):
    path = edited(tmp_path, **{f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper})
    with pytest.raises(HeaderError, match=f"slew thresholds for {edge} that do not rise"):
        read_header(path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(50, 50.1), (40, 60)])
def test_slew_thresholds_that_rise(tmp_path, edge, lower, upper):
    header = read_header(edited(tmp_path, **{f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper}))
    assert header.slew_thresholds(edge) == pytest.approx((lower / 100, upper / 100), rel=1e-12, abs=0)


@pytest.mark.parametrize("value", ["0", "-0.5"])
def test_derate_not_positive(tmp_path, value):
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        read_header(edited(tmp_path, slew_derate_from_library=value))


def test_small_derate_reads(tmp_path):
    assert read_header(edited(tmp_path, slew_derate_from_library="1e-6")).slew_derate_from_library == 1e-6


@pytest.mark.parametrize("text", ["1xs", "1 ks", "ns", "", "1.2.3ns", "0ns"])
def test_bad_time_unit(tmp_path, text):
    with pytest.raises(HeaderError, match="time_unit"):
        read_header(edited(tmp_path, time_unit=f'"{text}"'))


@pytest.mark.parametrize("text, seconds", [("1ps", 1e-12), ("100ps", 1e-10), ("1 ns", 1e-9)])
def test_good_time_unit(tmp_path, text, seconds):
    assert read_header(edited(tmp_path, time_unit=f'"{text}"')).time_unit == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments", ["1, xf", '1, "xf"', '"1", "pf"', '"pf"', '1, "pf", 2', '0, "pf"', '-1, "pf"'])
def test_bad_capacitive_load_unit(tmp_path, arguments):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f"capacitive_load_unit({arguments});")
    with pytest.raises(HeaderError, match="capacitive_load_unit"):
        read_header(path)


@pytest.mark.parametrize("arguments, farads", [("1, ff", 1e-15), ('1, "pf"', 1e-12)])
def test_good_capacitive_load_unit(tmp_path, arguments, farads):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f"capacitive_load_unit({arguments});")
    assert read_header(path).capacitive_load_unit == farads


@pytest.mark.parametrize("name", ("time_unit",) + THRESHOLDS + SLEW_THRESHOLDS)
def test_missing_unit_or_threshold(tmp_path, name):
    with pytest.raises(HeaderError, match=f"no {name}"):
        read_header(edited(tmp_path, **{name: None}))


def test_missing_capacitive_load_unit(tmp_path):
    with pytest.raises(HeaderError, match="no capacitive_load_unit"):
        read_header(replaced(tmp_path, CAPACITIVE_LOAD_UNIT, ""))


# Liberty writes unit prefixes in lower case, so upper case is refused rather than read as another unit
@pytest.mark.parametrize("text", ["1Ms", "1NS", "1Ps", "100PS"])
def test_time_unit_prefix_in_upper_case(tmp_path, text):
    with pytest.raises(HeaderError, match=rf"time_unit in .* {re.escape(repr(text))}") as error:
        read_header(edited(tmp_path, time_unit=f'"{text}"'))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("unit", ["MF", "PF", "FF", "Pf", "fF"])
def test_capacitive_load_unit_prefix_in_upper_case(tmp_path, unit):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f'capacitive_load_unit(1, "{unit}");')
    with pytest.raises(HeaderError, match=rf"capacitive_load_unit in .* {re.escape(repr(unit))}") as error:
        read_header(path)
    assert "\n" not in str(error.value)


# only units that the writer can write again are read, and the time unit only as one of Liberty's four texts
@pytest.mark.parametrize("text", ["1s", "1ms", "1us", "10ns", "1fs", "5ps", "1000ns", "0.1ps", "1000ps", "0.01ns"])
def test_time_unit_the_writer_cannot_write(tmp_path, text):
    expected = rf"time_unit in .* is {re.escape(repr(text))}, none of 1ps, 10ps, 100ps, 1ns"
    with pytest.raises(HeaderError, match=expected):
        read_header(edited(tmp_path, time_unit=f'"{text}"'))


@pytest.mark.parametrize("text, seconds", [("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)])
def test_time_unit_the_writer_can_write(tmp_path, text, seconds):
    assert read_header(edited(tmp_path, time_unit=f'"{text}"')).time_unit == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("unit", ["f", "mf", "uf", "nf"])
def test_capacitance_unit_the_writer_cannot_write(tmp_path, unit):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f'capacitive_load_unit(1, "{unit}");')
    with pytest.raises(HeaderError, match=f"capacitive_load_unit in .* has unit '{unit}', not one of pf, ff"):
        read_header(path)


@pytest.mark.parametrize("arguments", ['1000, "pf"', '1.5, "ff"', '0.5, "ff"', '999.5, "ff"'])
def test_capacitive_load_unit_the_writer_cannot_write(tmp_path, arguments):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f"capacitive_load_unit({arguments});")
    with pytest.raises(HeaderError, match="capacitive_load_unit in .* not a whole number of ff or pf from 1 to 999") \
            as error:
        read_header(path)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("arguments, farads", [('999, "pf"', 999e-12), ('999, "ff"', 999e-15), ('1000, "ff"', 1e-12)])
def test_capacitive_load_unit_the_writer_can_write(tmp_path, arguments, farads):
    path = replaced(tmp_path, CAPACITIVE_LOAD_UNIT, f"capacitive_load_unit({arguments});")
    assert read_header(path).capacitive_load_unit == pytest.approx(farads, rel=1e-12, abs=0)
