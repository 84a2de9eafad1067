"""The trimmed device model library: the same measures as the kit's full library, its
errors, its file names, the devices a cell calls and their channel lengths, and the
bins kept for those lengths.

Of inv_1, buf_1, nand2_1, nor2_1, and2_1, or2_1, xor2_1, xnor2_1, a21oi_1, o21ai_0,
maj3_1, fa_1, ha_1, dfxtp_1 and dfrtp_2, all call sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8_hvt, and only dfxtp_1 and dfrtp_2 call
sky130_fd_pr__special_nfet_01v8 as well.
"""

import hashlib
import os
import re
import shutil
import subprocess

import pytest

from ixcor.corners import corner
from ixcor.kit import Kit
from ixcor.spice.session import ONE_THREAD
from ixcor.spice.trim import TrimError, channel_lengths, devices, trimmed_library

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
MEASURE = re.compile(r"^(inv_delay|inv_slew|ff_delay|ff_slew)\s*=\s*(\S+)", re.MULTILINE)
TROUBLE = re.compile(r"error|warning|unknown|not found|can't|cannot", re.IGNORECASE)

# inv_1 from A, and dfxtp_1 from CLK at its second rising edge, its D high from 1 ns
BENCH = """* ixcor trim check: inv_1 and dfxtp_1
.lib "{models}" {section}
{netlist}
.temp 25
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 pwl(0 0 200p 0 300p 1.8)
xinv a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cy y 0 5f
vclk clk 0 pulse(0 1.8 300p 50p 50p 700p 1.5n)
vd d 0 pwl(0 0 1n 0 1.05n 1.8)
xff clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 5f
.tran 1p 2.4n
.meas tran inv_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran inv_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran ff_delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
.meas tran ff_slew trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
.end
"""


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def trimmed(kit, tmp_path_factory):
    return trimmed_library(kit.models_lib(), [NFET, PFET, SPECIAL], tmp_path_factory.mktemp("models"))


def run(kit, folder, name, deck):
    """ngspice's output for a deck, with the kit's init commands sent first through .spiceinit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([*kit.spice_init(), ONE_THREAD]) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, HOME=str(folder)))
    return done.stdout + done.stderr


# 1. the same printed measures from the full library and the trimmed one

@pytest.mark.spice
@pytest.mark.long
@pytest.mark.parametrize("section", ["tt", "ss", "ff"])
def test_same_measures(kit, trimmed, tmp_path, section):
    netlist = kit.subckt("inv_1")[1] + kit.subckt("dfxtp_1")[1]
    assert devices(kit.subckt("dfxtp_1")[1]) == {NFET, PFET, SPECIAL}
    measures = {}
    for name, models in [("full", kit.models_lib()), ("trimmed", trimmed)]:
        output = run(kit, tmp_path / name, name, BENCH.format(models=models, section=section, netlist=netlist))
        found = dict(MEASURE.findall(output))
        assert len(found) == 4, f"ngspice printed measures {found} with the {name} library:\n{output}"
        trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
        assert not trouble, f"ngspice with the {name} library printed:\n{output}"
        assert "Compatibility modes selected: hs a" in output, output
        measures[name] = found
    assert measures["trimmed"] == measures["full"]


# 2. the trimmed library loads with no complaint
#
# CPU seconds (user + sys of `/usr/bin/time -v ngspice -b load.sp`, three runs each) of a
# deck with the kit's init in .spiceinit, one .lib line, a resistor and .op, on the
# machine this was written on; the library trimmed to nfet_01v8, pfet_01v8_hvt and
# special_nfet_01v8:
#   full library:    tt 5.2-5.5 s, ss 4.7-5.6 s, ff 5.5-6.4 s
#   trimmed library: tt 0.13 s,    ss 0.10-0.12 s, ff 0.12 s
# With inv_1 and dfxtp_1 instantiated and .op, tt: full 5.3-5.6 s, trimmed 0.15-0.22 s.

@pytest.mark.spice
def test_trimmed_loads(kit, trimmed, tmp_path):
    deck = (f'* load\n.lib "{trimmed}" tt\nxn d g 0 0 {NFET} w=1 l=0.15\nvd d 0 1.8\nvg g 0 1.8\n'
            '.tran 1p 10p\n.meas tran on_current find i(vd) at=5p\n.end\n')
    output = run(kit, tmp_path, "load", deck)
    assert re.search(r"^on_current\s*=\s*-\d", output, re.MULTILINE), output
    assert not [line for line in output.splitlines() if TROUBLE.search(line)], output
    # the kit's sections, but mc, which defines no special_nfet_01v8
    sections = re.compile(r"^\.lib\s+(\w+)\s*$", re.MULTILINE | re.IGNORECASE)
    kit_sections = sections.findall(kit.models_lib().read_text())
    assert "mc" in kit_sections
    assert sections.findall(trimmed.read_text()) == [name for name in kit_sections if name != "mc"]


# 3. errors

def test_device_not_in_kit(kit, tmp_path):
    with pytest.raises(TrimError, match="sky130_fd_pr__nfet_99v9"):
        trimmed_library(kit.models_lib(), [NFET, "sky130_fd_pr__nfet_99v9"], tmp_path, sections=["tt"])
    with pytest.raises(TrimError, match="sky130_fd_pr__nfet_99v9"):
        trimmed_library(kit.models_lib(), ["sky130_fd_pr__nfet_99v9"], tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_library(tmp_path):
    with pytest.raises(TrimError, match="no model library"):
        trimmed_library(tmp_path / "absent.lib.spice", [NFET], tmp_path)


def test_missing_section(kit, tmp_path):
    with pytest.raises(TrimError, match="no section 'zz'"):
        trimmed_library(kit.models_lib(), [NFET], tmp_path, sections=["tt", "zz"])
    # the kit's section mc includes no corner file, so no special_nfet_01v8
    with pytest.raises(TrimError, match=f"section mc .* defines no {SPECIAL}"):
        trimmed_library(kit.models_lib(), [SPECIAL], tmp_path, sections=["mc"])


def test_missing_included_file(tmp_path):
    models = tmp_path / "models.lib.spice"
    models.write_text('.lib tt\n.param a=1\n.include "absent.spice"\n.endl tt\n')
    with pytest.raises(TrimError, match="absent.spice, which is missing"):
        trimmed_library(models, [NFET], tmp_path / "out")


# a made-up library whose section mc defines no pfet_01v8_hvt
SMALL = f""".lib tt
.param mc_switch=0
.model {NFET} nmos level=54
.model {PFET} pmos level=54
.endl tt

.lib mc
.param mc_switch=1
.model {NFET} nmos level=54
.endl mc
"""


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "small.lib.spice"
    path.write_text(SMALL)
    return path


def test_used_section_without_a_device(small, tmp_path):
    with pytest.raises(TrimError, match=f"section mc of {small} defines no {PFET}$") as error:
        trimmed_library(small, [NFET, PFET], tmp_path / "out", used=["tt", "mc"])
    assert "\n" not in str(error.value)
    assert not (tmp_path / "out").exists()


def test_used_section_that_is_missing(small, tmp_path):
    with pytest.raises(TrimError, match="has no section 'ss'"):
        trimmed_library(small, [NFET], tmp_path / "out", used=["ss"])


def test_used_section_left_out_of_the_named_ones(small, tmp_path):
    with pytest.raises(TrimError, match="section mc .* is used but not among the sections named"):
        trimmed_library(small, [NFET], tmp_path / "out", sections=["tt"], used=["mc"])


def test_used_sections_leave_the_library_as_it_was(small, tmp_path):
    # the library keeps every section that defines the devices, so its bytes, a cache key, do not depend on use
    plain = trimmed_library(small, [NFET, PFET], tmp_path / "plain")
    used = trimmed_library(small, [NFET, PFET], tmp_path / "used", used=["tt", "TT"])
    assert used.name == plain.name and used.read_bytes() == plain.read_bytes()
    assert "sections left out, as the kit defines no such device in them: mc (sky130_fd_pr__pfet_01v8_hvt)" \
        in used.read_text()
    both = trimmed_library(small, [NFET], tmp_path / "both", used=["mc", "tt"])
    assert re.findall(r"^\.lib (\w+)$", both.read_text(), re.MULTILINE) == ["tt", "mc"]


# 4. file names

def test_names_follow_content(kit, tmp_path):
    both = trimmed_library(kit.models_lib(), [PFET, NFET], tmp_path, sections=["tt"])
    again = trimmed_library(kit.models_lib(), [NFET, PFET], tmp_path, sections=["tt"])
    one = trimmed_library(kit.models_lib(), [NFET], tmp_path, sections=["tt"])
    assert again == both
    assert one != both
    assert both.read_text().startswith(
        f"* Generated by ixcor trim.py from {kit.models_lib().resolve()} for devices {NFET}, {PFET};")
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".tmp")]


# 5. devices of a cell

def test_devices():
    two = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
    assert devices(two) == {NFET, PFET}
    none = ".subckt probe A Y\nXsky130_fd_sc_hd__inv_2_0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2\n.ends\n"
    assert devices(none) == set()


def test_relative_folder_gives_an_absolute_library(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = trimmed_library(kit.models_lib(), [NFET, PFET], "models")
    assert path.is_absolute() and path.is_file() and path.parent == tmp_path / "models"


# 6. channel lengths of a cell

def test_channel_lengths(kit):
    two = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u L = 500000u
Xsky130_fd_sc_hd__inv_2_0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2
.ends
"""
    assert channel_lengths(two) == {NFET: {0.15}, PFET: {0.5}}
    # the extracted registers write l=0.15, which is the same float as 150000u
    extracted = "X9 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 w=0.65 l=0.15\n"
    assert channel_lengths(two + extracted)[NFET] == {0.15}
    assert channel_lengths(two.replace("L = 500000u", "l=0.18")) == {NFET: {0.15}, PFET: {0.18}}
    for cell in ["inv_1", "nand2_1", "dfxtp_1"]:
        lengths = channel_lengths(kit.subckt(cell)[1])
        assert set(lengths) == devices(kit.subckt(cell)[1]) and all(found == {0.15} for found in lengths.values())


@pytest.mark.parametrize("length, fault", [("", "no l"), (" l={lp}", "not a positive number"),
                                           (" l=0.15x", "not a positive number"), (" l=-0.15", "positive"),
                                           (" l=0.15 l=0.15", "more than once")])
def test_channel_lengths_refused(length, fault):
    with pytest.raises(TrimError, match=f"X0 .*{fault}"):
        channel_lengths(f"X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65{length}\n")


# 7. bins of the lengths used
#
# A made-up library: the subcircuit of nfet_01v8 holds three bins of nmos_model, one card
# across three lines, a card named as a bin with no lmin or lmax, and a card with lmin and
# lmax that is not named as a bin; pfet_01v8_hvt is binned at the top level.

BINNED = f""".lib tt
.option scale=1.0u
.param mc_switch=0
.subckt {NFET} d g s b
.param l=1 w=1
msky d g s b nmos_model l={{l}} w={{w}}
.model nmos_model.1 nmos level=54
+ lmin=1e-7 lmax=2e-7
* a comment inside the card
+ wmin=1e-7 wmax=1e-4
.model nmos_model.2 nmos level=54 lmin = 2e-7 lmax = 5e-7 wmin=1e-7 wmax=1e-4
.model nmos_model.3 nmos (level=54 lmin=5e-7 lmax=1e-6 wmin=1e-7 wmax=1e-4)
.model nmos_model.4 nmos level=54 wmin=1e-7 wmax=1e-4
.model nmos_plain nmos level=54 lmin=1e-5 lmax=2e-5
.ends {NFET}
.model {PFET}.1 pmos level=54 lmin=1e-7 lmax=1e-6 wmin=1e-7 wmax=1e-4
.model {PFET}.2 pmos level=54 lmin=1e-6 lmax=1e-5 wmin=1e-7 wmax=1e-4
.endl tt
"""


@pytest.fixture
def binned(tmp_path):
    path = tmp_path / "binned.lib.spice"
    path.write_text(BINNED)
    return path


def models(library):
    return re.findall(r"^\.model (\S+)", library.read_text(), re.MULTILINE)


def test_lengths_keep_the_bins_that_hold_them(binned, tmp_path):
    everything = ["nmos_model.1", "nmos_model.2", "nmos_model.3", "nmos_model.4", "nmos_plain", f"{PFET}.1",
                  f"{PFET}.2"]
    assert models(trimmed_library(binned, [NFET, PFET], tmp_path / "all")) == everything

    inside = trimmed_library(binned, [NFET, PFET], tmp_path / "inside", lengths={NFET: {0.3}, PFET: {0.5}})
    assert models(inside) == ["nmos_model.2", "nmos_model.4", "nmos_plain", f"{PFET}.1"]
    text = inside.read_text()
    # every line of a card that goes, the comment between its lines too
    assert not [line for line in ["+ lmin=1e-7 lmax=2e-7", "* a comment inside the card", "+ wmin=1e-7 wmax=1e-4",
                                  "lmin=5e-7"] if line in text]
    assert "msky d g s b nmos_model" in text and ".param mc_switch=0" in text and ".option scale=1.0u" in text
    assert text.splitlines()[0] == (
        f"* Generated by ixcor trim.py from {binned} for devices {NFET}, {PFET}, with only the bins for channel "
        f"lengths 0.3 of {NFET}, 0.5 of {PFET} (in the units of instance lines, which ngspice multiplies by "
        "scale); do not edit")

    # on an edge both neighbours stay, as ngspice takes either; a device without lengths keeps every bin
    edge = trimmed_library(binned, [NFET, PFET], tmp_path / "edge", lengths={NFET: [0.2]})
    assert models(edge) == ["nmos_model.1", "nmos_model.2", "nmos_model.4", "nmos_plain", f"{PFET}.1", f"{PFET}.2"]
    assert "lengths 0.2 of sky130_fd_pr__nfet_01v8 (in" in edge.read_text().splitlines()[0]
    top = trimmed_library(binned, [NFET, PFET], tmp_path / "top", lengths={PFET: {1.0}, NFET: {0.7, 0.15}})
    assert models(top) == ["nmos_model.1", "nmos_model.3", "nmos_model.4", "nmos_plain", f"{PFET}.1", f"{PFET}.2"]
    # 0.75 % below an edge still keeps the bin above, 2 % does not
    near = trimmed_library(binned, [NFET], tmp_path / "near", lengths={NFET: {0.1985}})
    assert models(near) == ["nmos_model.1", "nmos_model.2", "nmos_model.4", "nmos_plain"]
    far = trimmed_library(binned, [NFET], tmp_path / "far", lengths={NFET: {0.196}})
    assert models(far) == ["nmos_model.1", "nmos_model.4", "nmos_plain"]


@pytest.mark.parametrize("device, held, outside", [(NFET, 0.0991, 0.0989), (NFET, 1.0009, 1.0011),
                                                    (PFET, 0.0991, 0.0989), (PFET, 10.0009, 10.0011)])
def test_length_outside_every_bin(binned, tmp_path, device, held, outside):
    # ngspice takes a length less than 1e-9 m outside a bin as inside it
    trimmed_library(binned, [NFET, PFET], tmp_path / "held", lengths={device: {held}})
    with pytest.raises(TrimError, match=f"section tt of .*: {device} is used at channel length {outside} "
                                        r"\(.* m at scale 1e-06\), which no bin of .* holds"):
        trimmed_library(binned, [NFET, PFET], tmp_path / "out", lengths={device: {held, outside}})
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, fault", [
    ("lmin=1e-7 lmax=2e-7", "lmin=abc lmax=2e-7", "nmos_model.1 of .* gives lmin as 'abc'"),
    ("lmin = 2e-7 lmax = 5e-7", "lmin = {2e-7} lmax = 5e-7", "nmos_model.2 of .* gives lmin as '{2e-7}'"),
    ("lmin = 2e-7 lmax = 5e-7", "lmin = 2e-7", "nmos_model.2 of .* gives lmin but not lmax"),
    ("lmin=5e-7 lmax=1e-6", "lmin=5e-7 lmax=1e-6 lmax=2e-6", "gives lmax twice"),
    ("lmin=5e-7 lmax=1e-6", "lmin=1e-6 lmax=5e-7", "gives lmin 1e-06 not below lmax 5e-07"),
    (".option scale=1.0u", ".option scale=x", "sets a scale that is not a positive number: scale=x"),
    (".option scale=1.0u", ".option scale=1.0u\n.options scale=1", "sets scale to each of 1e-06, 1")])
def test_garbled_bins(tmp_path, old, new, fault):
    path = tmp_path / "garbled.lib.spice"
    path.write_text(BINNED.replace(old, new))
    trimmed_library(path, [NFET], tmp_path / "plain")
    with pytest.raises(TrimError, match=fault):
        trimmed_library(path, [NFET], tmp_path / "out", lengths={NFET: {0.15}})


def test_scale_of_the_section(binned, tmp_path):
    # without .option scale, ngspice takes lengths in meters
    path = tmp_path / "meters.lib.spice"
    path.write_text(BINNED.replace(".option scale=1.0u\n", ""))
    assert models(trimmed_library(path, [NFET], tmp_path / "meters", lengths={NFET: {3e-7}})) == \
        ["nmos_model.2", "nmos_model.4", "nmos_plain"]
    with pytest.raises(TrimError, match="channel length 0.3 .*, which no bin of nmos_model holds"):
        trimmed_library(path, [NFET], tmp_path / "out", lengths={NFET: {0.3}})


@pytest.mark.parametrize("lengths, fault", [
    ({"sky130_fd_pr__nfet_99v9": {0.15}}, "channel lengths given for sky130_fd_pr__nfet_99v9, which is not among"),
    ({}, "lengths name no device"), ({NFET: set()}, f"no channel length given for {NFET}"),
    ({NFET: {0.0}}, "not a positive number: 0.0"), ({NFET: {"0.15"}}, "not a positive number: '0.15'"),
    ({NFET: 0.15}, "not a set of numbers"), ([(NFET, {0.15})], "must map devices")])
def test_lengths_refused(binned, tmp_path, lengths, fault):
    with pytest.raises(TrimError, match=fault):
        trimmed_library(binned, [NFET], tmp_path / "out", lengths=lengths)
    assert not (tmp_path / "out").exists()


def test_lengths_of_a_device_the_kit_lacks(kit, tmp_path):
    with pytest.raises(TrimError, match="sky130_fd_pr__nfet_99v9"):
        trimmed_library(kit.models_lib(), [NFET], tmp_path, lengths={"sky130_fd_pr__nfet_99v9": {0.15}})
    with pytest.raises(TrimError, match="define no sky130_fd_pr__nfet_99v9 in any section"):
        trimmed_library(kit.models_lib(), [NFET, "sky130_fd_pr__nfet_99v9"], tmp_path,
                        lengths={"sky130_fd_pr__nfet_99v9": {0.15}})
    with pytest.raises(TrimError, match=f"section tt of .*: {NFET} is used at channel length 0.1 "
                                        r"\(1e-07 m at scale 1e-06\), which no bin of nshort_model holds"):
        trimmed_library(kit.models_lib(), [NFET], tmp_path, sections=["tt"], lengths={NFET: {0.1}})
    assert not list(tmp_path.iterdir())


def test_kit_bins_of_the_cells_length(kit, tmp_path):
    library = trimmed_library(kit.models_lib(), [NFET, PFET], tmp_path, sections=["tt"],
                              lengths={NFET: {0.15}, PFET: {0.15}})
    blocks = library.parent / re.search(r'^\.lib "([^"]+)"', library.read_text(), re.MULTILINE).group(1)
    cards = re.findall(r"^\.model (\S+) .*\n\+ level = 54 lmin = (\S+) lmax = (\S+)", blocks.read_text(),
                       re.MULTILINE)
    # six width bins of each device, of 48
    assert len(cards) == 12
    assert {name.split(".")[0] for name, _, _ in cards} == {"nshort_model", "phighvt_model"}
    assert {(lmin, lmax) for _, lmin, lmax in cards} == {("1.5E-7", "1.8E-7")}


# sha256 of the library and blocks file for nfet_01v8 and pfet_01v8_hvt in sections tt and ss, with
# the kit's folder written KIT and the blocks file's name BLOCKS, computed with trim.py as of commit
# f5266eb, before lengths were added: the cache keys of earlier runs rest on these bytes
PINNED = {"lib": "ab6c125de2e3f01a73c3eb44808b70da42acac983e4fdca9ba5239336ff1da74",
          "blocks": "367a895d4ce505a7dcc3fd1d9860cd85385535cc7a12871dbd62b7269aa641db"}


def test_no_lengths_leave_the_library_as_it_was(kit, tmp_path):
    library = trimmed_library(kit.models_lib(), [NFET, PFET], tmp_path / "plain", sections=["tt", "ss"])
    none = trimmed_library(kit.models_lib(), [NFET, PFET], tmp_path / "none", sections=["tt", "ss"], lengths=None)
    assert none.name == library.name and none.read_bytes() == library.read_bytes()
    name = re.search(r'^\.lib "([^"]+)"', library.read_text(), re.MULTILINE).group(1)

    def digest(path):
        text = path.read_text().replace(str(kit.path), "KIT").replace(name, "BLOCKS")
        return hashlib.sha256(text.encode()).hexdigest()

    assert {"lib": digest(library), "blocks": digest(library.parent / name)} == PINNED


# 8. the same crossings from the bins of the cells' length
#
# inv_1 and nand2_1, B high, from A rising at 200 ps and falling at 1.2 ns. ngspice's meas
# keeps 7 digits, so the waveforms are written with 16 and the crossings found from them.

CROSSINGS = """* ixcor trim check: bins by length, inv_1 and nand2_1
.lib "{models}" {section}
{netlist}
.temp {temp}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
va a 0 pwl(0 0 200p 0 300p {vdd} 1.2n {vdd} 1.3n 0)
xinv {inv} sky130_fd_sc_hd__inv_1
cy y 0 5f
xnand {nand} sky130_fd_sc_hd__nand2_1
cz z 0 5f
.control
tran 1p 2.4n
set numdgt=15
set wr_singlescale
wrdata waves.txt v(y) v(z)
.endc
.end
"""


def crossings(rows: list[list[float]], column: int, level: float) -> list[tuple[str, float]]:
    """Each time the column crosses level, interpolated between time points, with its edge."""
    found = []
    for before, after in zip(rows, rows[1:]):
        low, high = sorted((before[column], after[column]))
        if low < level <= high and before[column] != after[column]:
            fraction = (level - before[column]) / (after[column] - before[column])
            found.append(("rise" if after[column] > before[column] else "fall",
                          before[0] + fraction * (after[0] - before[0])))
    return found


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_n40C_1v60"])
def test_length_bins_give_the_same_crossings(kit, tmp_path, corner_name):
    condition = corner(corner_name)
    cells = {cell: kit.subckt(cell) for cell in ["inv_1", "nand2_1"]}
    netlist = "".join(text for _, text in cells.values())
    nets = {"A": "a", "B": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    inv = " ".join(nets.get(port, "y") for port in cells["inv_1"][0])
    nand = " ".join(nets.get(port, "z") for port in cells["nand2_1"][0])
    wanted = devices(netlist)
    libraries = {"devices": trimmed_library(kit.models_lib(), wanted, tmp_path / "devices"),
                 "lengths": trimmed_library(kit.models_lib(), wanted, tmp_path / "lengths",
                                            lengths=channel_lengths(netlist))}
    counts = {name: len(re.findall(r"^\.model ", path.parent.joinpath(re.search(
        r'^\.lib "([^"]+)"', path.read_text(), re.MULTILINE).group(1)).read_text(), re.MULTILINE))
        for name, path in libraries.items()}
    assert counts == {"devices": 96, "lengths": 12}

    waves, found = {}, {}
    for name, models in libraries.items():
        deck = CROSSINGS.format(models=models, section=condition.process, netlist=netlist, temp=condition.temp,
                                vdd=condition.vdd, inv=inv, nand=nand)
        output = run(kit, tmp_path / name, name, deck)
        trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
        assert not trouble, f"ngspice with the library trimmed by {name} printed:\n{output}"
        path = tmp_path / name / "waves.txt"
        assert path.is_file(), f"ngspice wrote no waveforms with the library trimmed by {name}:\n{output}"
        waves[name] = path.read_text()
        rows = [[float(value) for value in line.split()] for line in waves[name].splitlines()]
        # 16 digits a value
        assert rows and all(len(row) == 3 for row in rows) and re.match(r"\s*\d\.\d{15}e", waves[name])
        found[name] = {(net, fraction): crossings(rows, column, fraction * condition.vdd)
                       for column, net in [(1, "y"), (2, "z")] for fraction in (0.2, 0.5, 0.8)}
        # y and z each fall once and rise once through every threshold
        assert all([edge for edge, _ in times] == ["fall", "rise"] for times in found[name].values()), found[name]
    assert found["lengths"] == found["devices"]
    assert waves["lengths"] == waves["devices"]
