from pathlib import Path

import pytest

from ixcor.kit import Kit
from ixcor.liberty.header import HeaderError, read_header

CASE = Path(__file__).parent / "cases" / "header_10_90.lib"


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
