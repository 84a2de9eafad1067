"""Magic re-extraction of the registers and of every mapping cell, and the fixed order of its netlists."""

import random
import shutil
import tomllib

import pytest

from conftest import ROOT
from ixcor.cli import ConfigError, extracted_netlist
from ixcor.extract import ExtractError, Subckt, compare, extract, ordered_text, run_magic, spice_number
from ixcor.kit import Kit

REGISTERS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2")

PLAIN = """.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

EXTRACTED = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell A Y VGND VNB VPB VPWR
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPWR 0.2375f
C1 A Y 0.03757f
C2 A VGND 0
C3 Y VNB 0.01298f $ **FLOATING
.ends
"""


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted")
    return {name: extract(kit, name, out) for name in REGISTERS}


# devices against the plain netlist

def test_registers_keep_the_kit_devices_and_ports(kit, extracted):
    for name, path in extracted.items():
        ours, theirs = Subckt(path.read_text(), name), Subckt(kit.subckt(name)[1], name)
        assert ours.ports == theirs.ports
        assert len(ours.devices) == len(theirs.devices) == {"sky130_fd_sc_hd__dfxtp_1": 24,
                                                            "sky130_fd_sc_hd__dfrtp_2": 30}[name]
        compare(ours, theirs)


def test_registers_gain_capacitance(kit, extracted):
    # non-zero capacitors and their sum, as Magic 8.3 extracts the kit's layouts
    counts = {"sky130_fd_sc_hd__dfxtp_1": (80, 11.54), "sky130_fd_sc_hd__dfrtp_2": (96, 15.28)}
    for name, path in extracted.items():
        subckt = Subckt(path.read_text(), name)
        values = [spice_number(value) for _, _, value in subckt.capacitors]
        assert len(values) == counts[name][0]
        assert all(value > 0 for value in values)
        assert sum(values) * 1e15 == pytest.approx(counts[name][1], abs=0.01)
        assert not subckt.resistors


def test_two_extractions_are_the_same_file(kit, extracted, tmp_path):
    name = REGISTERS[0]
    again = extract(kit, name, tmp_path)
    assert again.read_bytes() == extracted[name].read_bytes()


def test_resistance_extraction_keeps_the_devices(kit, tmp_path):
    name = REGISTERS[0]
    path = extract(kit, name, tmp_path, resistance=True)
    subckt = Subckt(path.read_text(), name)
    assert subckt.resistors
    compare(subckt, Subckt(kit.subckt(name)[1], name))


def mapping_cells() -> list[str]:
    data = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    return [f"sky130_fd_sc_hd__{name}" for name in data["mapping"]]


@pytest.fixture(scope="module")
def path_cells(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("path_cells")
    return out, {name: extract(kit, name, out) for name in mapping_cells()}


def test_every_mapping_cell_keeps_the_kit_devices_and_gains_capacitance(kit, path_cells):
    """The extracted path decks take every cell from the settings the registers use."""
    _, written = path_cells
    for name, path in written.items():
        subckt = extracted_netlist(kit, name, path.parent)
        assert subckt == path.resolve()
        ours = Subckt(path.read_text(), name)
        assert len(ours.devices) == len(Subckt(kit.subckt(name)[1], name).devices)
        assert sum(spice_number(value) for _, _, value in ours.capacitors) > 0
        assert not ours.resistors
        assert "capacitance only" in path.read_text().splitlines()[0]


def test_a_path_cell_with_one_device_changed_fails(kit, path_cells, tmp_path):
    """A copy of the extracted nand2_1 with one transistor's width changed is refused where a run loads it."""
    _, written = path_cells
    name = "sky130_fd_sc_hd__nand2_1"
    text = written[name].read_text()
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    width = next(word for word in line.split() if word.startswith("w="))
    changed = line.replace(width, f"w={float(width[2:]) + 0.01:g}")
    (tmp_path / f"{name}.spice").write_text(text.replace(line, changed))
    with pytest.raises(ExtractError, match="extracted devices differ from the plain netlist"):
        extracted_netlist(kit, name, tmp_path)


def test_a_path_cell_extracted_with_resistance_fails_for_the_path_decks(kit, tmp_path):
    """The characterisation takes an RC netlist for the extraction study, but the path decks take capacitance only,
    the registers' setting."""
    path = extract(kit, "sky130_fd_sc_hd__inv_1", tmp_path, resistance=True)
    assert extracted_netlist(kit, "inv_1", tmp_path) == path.resolve()
    with pytest.raises(ExtractError, match="extracted with resistance .* take capacitance only"):
        extracted_netlist(kit, "inv_1", tmp_path, capacitance_only=True)


def test_a_missing_path_cell_netlist_fails(kit, tmp_path):
    with pytest.raises(ConfigError, match="extracted netlist of sky130_fd_sc_hd__xor2_1 is missing"):
        extracted_netlist(kit, "xor2_1", tmp_path)


def test_a_changed_width_is_found(kit, extracted):
    name = REGISTERS[0]
    text = extracted[name].read_text().replace("w=0.65 l=0.15", "w=0.64 l=0.15", 1)
    with pytest.raises(ExtractError, match="differ from the plain netlist"):
        compare(Subckt(text, name), Subckt(kit.subckt(name)[1], name))


def test_a_moved_net_is_found(kit, extracted):
    name = REGISTERS[0]
    lines = extracted[name].read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("X") and " Q " in line)
    lines[index] = lines[index].replace(" Q ", " D ", 1)
    with pytest.raises(ExtractError, match="differ from the plain netlist"):
        compare(Subckt("\n".join(lines), name), Subckt(kit.subckt(name)[1], name))


def test_ports_in_another_order_are_refused():
    swapped = EXTRACTED.replace(".subckt cell A Y", ".subckt cell Y A")
    with pytest.raises(ExtractError, match="not the kit's"):
        compare(Subckt(swapped, "cell"), Subckt(PLAIN, "cell"))


def test_drain_and_source_may_be_exchanged():
    compare(Subckt(EXTRACTED, "cell"), Subckt(PLAIN, "cell"))


# fixed order

def test_order_does_not_depend_on_magic_order():
    head, body, tail = EXTRACTED.split(".subckt")[0], EXTRACTED.splitlines()[3:-1], ".ends\n"
    written = set()
    for seed in range(5):
        lines = list(body)
        random.Random(seed).shuffle(lines)
        text = head + ".subckt cell A Y VGND VNB VPB VPWR\n" + "\n".join(lines) + "\n" + tail
        written.add(ordered_text(Subckt(text, "cell"), ["header"]))
    assert len(written) == 1


def test_order_drops_zero_capacitors_and_renumbers():
    text = ordered_text(Subckt(EXTRACTED, "cell"), ["header"])
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 A Y 0.03757f", "C1 VNB Y 0.01298f", "C2 VPWR Y 0.2375f"]


# missing and garbled input

def test_missing_mag_fails(kit, tmp_path):
    with pytest.raises(Exception, match="has no layout|is missing"):
        extract(kit, "sky130_fd_sc_hd__nokit_1", tmp_path)


def test_garbled_mag_fails(kit, tmp_path, monkeypatch):
    name = REGISTERS[0]
    garbled = tmp_path / "garbled.mag"
    text = kit.mag_path(name).read_text()
    garbled.write_text(text[: len(text) // 3] + "\n<< nonsense >>\nrect a b c d\n")
    monkeypatch.setattr(kit, "mag_path", lambda cell: garbled)
    with pytest.raises(ExtractError):
        extract(kit, name, tmp_path / "out")


def test_unparsed_netlist_line_fails():
    with pytest.raises(ExtractError, match="unparsed line"):
        Subckt(EXTRACTED.replace("C1 A Y", "L1 A Y"), "cell")


def test_netlist_without_ends_fails():
    with pytest.raises(ExtractError, match="no complete subcircuit"):
        Subckt(EXTRACTED.replace(".ends", ""), "cell")


def test_netlist_of_another_cell_fails():
    with pytest.raises(ExtractError, match="unexpected subcircuit"):
        Subckt(EXTRACTED, "other")


def test_magic_missing_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        run_magic(kit, REGISTERS[0], tmp_path / "work", resistance=False)


def test_spice_numbers():
    assert spice_number("420000u") == pytest.approx(0.42)
    assert spice_number("0.2375f") == pytest.approx(0.2375e-15)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ExtractError):
        spice_number("0.2x")
    with pytest.raises(ExtractError):
        spice_number("f")


def test_a_multiplied_device_is_found():
    doubled = EXTRACTED.replace("w=1 l=0.15", "w=1 l=0.15 m=2")
    with pytest.raises(ExtractError, match="differ from the plain netlist"):
        compare(Subckt(doubled, "cell"), Subckt(PLAIN, "cell"))
