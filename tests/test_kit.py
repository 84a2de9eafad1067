import pytest

from ixcor.kit import Kit, KitError


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit(name="nokit")


def test_unknown_library():
    with pytest.raises(KitError, match="nolib"):
        Kit(library="nolib")


def test_missing_corner(kit):
    with pytest.raises(KitError, match="ss_999C_1v60"):
        kit.liberty_path("ss_999C_1v60")


def test_full_name(kit):
    assert kit.full_name("inv_1") == "sky130_fd_sc_hd__inv_1"
    assert kit.full_name("sky130_fd_sc_hd__inv_1") == "sky130_fd_sc_hd__inv_1"


def test_inv_subckt(kit):
    ports, text = kit.subckt("inv_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert text.rstrip().endswith(".ends")


def test_models_lib(kit):
    assert kit.models_lib().name == "sky130.lib.spice"


def test_dfxtp_view(kit):
    cell = kit.cell_view("dfxtp_1", "ss_100C_1v60")

    assert cell.name == "sky130_fd_sc_hd__dfxtp_1"
    assert cell.ff.clocked_on == "CLK"
    assert cell.ff.next_state == "D"
    assert cell.pin("CLK").clock
    assert cell.pin("Q").function == "IQ"
    assert {pg_pin.name for pg_pin in cell.pg_pins} == {"VGND", "VNB", "VPB", "VPWR"}
    for pin in cell.pins:
        assert pin.capacitance is None
        assert pin.rise_capacitance is None
        assert pin.fall_capacitance is None
        assert pin.max_capacitance is None
        assert pin.timing == []


def test_missing_cell(kit):
    with pytest.raises(KitError, match="nocell_1"):
        kit.subckt("nocell_1")
    with pytest.raises(KitError, match="nocell_1"):
        kit.cell_view("nocell_1", "ss_100C_1v60")
