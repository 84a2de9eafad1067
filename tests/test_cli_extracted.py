"""`ixcor char` on registers from their Magic netlists, and `ixcor extract`."""

import tomllib

import pytest

from ixcor.cli import main
from ixcor.extract import extract
from ixcor.kit import Kit
from ixcor.nldm.characterise import Characteriser, Settings
from ixcor.spice.cache import Cache
from conftest import ROOT

CORNER = "ss_n40C_1v60"
REGISTER = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted")
    extract(Kit(), REGISTER, out)
    return out


def one_line(capsys, argv) -> str:
    with pytest.raises(SystemExit) as exit:
        main(argv)
    assert exit.value.code == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ixcor char: "), lines
    return lines[0]


def test_missing_netlist_stops_before_any_job(tmp_path, capsys):
    out = tmp_path / "build"
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(out),
                             "--netlists", str(tmp_path / "none")])
    assert REGISTER in line and "is missing" in line and "ixcor extract" in line
    assert not out.exists()


def test_netlist_whose_devices_differ_stops(netlists, tmp_path, capsys):
    changed = tmp_path / "changed"
    changed.mkdir()
    text = (netlists / f"{REGISTER}.spice").read_text()
    (changed / f"{REGISTER}.spice").write_text(text.replace("w=0.65 l=0.15", "w=0.75 l=0.15", 1))
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--netlists", str(changed)])
    assert "differ from the plain netlist" in line


def test_garbled_netlist_stops(netlists, tmp_path, capsys):
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    text = (netlists / f"{REGISTER}.spice").read_text()
    (garbled / f"{REGISTER}.spice").write_text(text.replace(".ends", "L0 Q D 1n\n.ends"))
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--netlists", str(garbled)])
    assert "unparsed line" in line


class Started(Exception):
    pass


def test_plain_run_needs_no_netlist(tmp_path, monkeypatch):
    # --extracted '' takes the kit's netlist, so the missing folder is never read and the jobs start
    def jobs_start(jobs, *args, **kwargs):
        raise Started(jobs)

    monkeypatch.setattr("ixcor.cli.run_all", jobs_start)
    with pytest.raises(Started) as started:
        main(["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
              "--extracted", "", "--netlists", str(tmp_path / "none")])
    assert started.value.args[0] == [(REGISTER, CORNER)]


def test_bench_includes_the_extracted_netlist(netlists, tmp_path):
    kit = Kit()
    netlist = netlists / f"{REGISTER}.spice"
    characteriser = Characteriser.from_kit(kit, REGISTER, CORNER, tmp_path, Cache(None), Settings(),
                                           netlist=netlist)
    for runner in characteriser.bench.runners.values():
        text = runner.deck.read_text()
        assert f'.include "{netlist}"' in text
        assert str(kit.netlist_path()) not in text


def test_plain_bench_includes_the_kit_netlist(tmp_path):
    kit = Kit()
    characteriser = Characteriser.from_kit(kit, REGISTER, CORNER, tmp_path, Cache(None), Settings())
    text = characteriser.bench.runners[1].deck.read_text()
    assert f'.include "{kit.netlist_path()}"' in text


def test_extract_command_writes_the_configured_cells(tmp_path, capsys):
    assert main(["extract", "--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert written == ["sky130_fd_sc_hd__dfrtp_2.spice", "sky130_fd_sc_hd__dfxtp_1.spice"]
    assert "24 devices" in capsys.readouterr().out


def test_extract_command_writes_a_cell_list_of_the_config(tmp_path, capsys):
    assert main(["extract", "--set", "sample", "--out", str(tmp_path)]) == 0
    written = sorted(path.name.removesuffix(".spice") for path in tmp_path.glob("*.spice"))
    config = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    assert written == sorted(f"sky130_fd_sc_hd__{name}" for name in config["sample"])


def test_extract_command_refuses_a_list_the_config_lacks(tmp_path):
    with pytest.raises(SystemExit) as exit:
        main(["extract", "--set", "nolist", "--out", str(tmp_path)])
    assert "nolist" in str(exit.value.code)


def test_extract_command_refuses_a_made_up_cell(tmp_path):
    with pytest.raises(SystemExit) as exit:
        main(["extract", "--cells", "nokit_1", "--out", str(tmp_path)])
    assert "nokit_1" in str(exit.value.code)


def test_missing_config_stops_rather_than_taking_every_netlist_as_plain(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", "build"])
    assert "configs/cells.toml" in line
    assert not (tmp_path / "build").exists()


# the sign-off command must simulate the netlists that the libraries were characterised from

def configured_extracted() -> set[str]:
    data = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    return {f"sky130_fd_sc_hd__{name}" for name in data["extracted"]}


@pytest.mark.parametrize("config", ["sample", "flight", "candidates"])
def test_signoff_configurations_name_the_extracted_cells(config):
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    named = {cell["name"]: cell["extracted"] for cell in data.get("cell", []) if "extracted" in cell}
    assert set(named) == configured_extracted()
    for name, path in named.items():
        assert path == f"build/extracted/{name}.spice"


def test_committed_libraries_name_their_extracted_cells():
    libs = sorted((ROOT / "lib").glob("**/*.lib"))
    assert libs
    for lib in libs:
        text = lib.read_text()
        command = text.split("\n", 2)[1]
        held = {name for name in configured_extracted() if f'cell ("{name}")' in text}
        named = set()
        if " --extracted " in command:
            named = {f"sky130_fd_sc_hd__{name}" for name in command.split(" --extracted ")[1].split()[0].split(",")}
        assert held <= named, f"{lib} holds {sorted(held - named)} from the kit's plain netlist"


# netlists that only look extracted

def netlist_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / f"{REGISTER}.spice").write_text(text)
    return folder


def test_plain_netlist_saved_as_extracted_stops(tmp_path, capsys):
    folder = netlist_folder(tmp_path, "plain", Kit().subckt(REGISTER)[1])
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--netlists", str(folder)])
    assert "not written by ixcor extract" in line


def test_netlist_of_another_layout_stops(netlists, tmp_path, capsys):
    lines = (netlists / f"{REGISTER}.spice").read_text().splitlines()
    lines[1] = lines[1].replace("sha256 ", "sha256 0", 1)
    folder = netlist_folder(tmp_path, "stale", "\n".join(lines) + "\n")
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--netlists", str(folder)])
    assert "another layout or script" in line


def test_netlist_without_capacitance_stops(netlists, tmp_path, capsys):
    text = "\n".join(line for line in (netlists / f"{REGISTER}.spice").read_text().splitlines()
                     if not line.startswith("C")) + "\n"
    folder = netlist_folder(tmp_path, "bare", text)
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--netlists", str(folder)])
    assert "holds no capacitance" in line


def test_misspelt_extracted_name_stops(tmp_path, capsys):
    line = one_line(capsys, ["char", "--cells", "dfxtp_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                             "--extracted", "dfxtp1"])
    assert "dfxtp1" in line
    assert not (tmp_path / "build").exists()
