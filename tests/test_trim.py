"""The trimmed device model library: the same measures as the kit's full library, its
errors, its file names, and the devices a cell calls.

Of inv_1, buf_1, nand2_1, nor2_1, and2_1, or2_1, xor2_1, xnor2_1, a21oi_1, o21ai_0,
maj3_1, fa_1, ha_1, dfxtp_1 and dfrtp_2, all call sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8_hvt, and only dfxtp_1 and dfrtp_2 call
sky130_fd_pr__special_nfet_01v8 as well.
"""

import os
import re
import shutil
import subprocess

import pytest

from ixcor.kit import Kit
from ixcor.spice.session import ONE_THREAD
from ixcor.spice.trim import TrimError, devices, trimmed_library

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
