"""Session parsing, sources and the cache of raw ngspice output."""

import shutil

import pytest

from ixcor.kit import Kit
from ixcor.spice.cache import Cache, deck_digest, ngspice_version, session_digest
from ixcor.spice.deck import pwl
from ixcor.spice.runner import Runner
from ixcor.spice.session import Session, SpiceError, parse_values

# parser


def test_values_read():
    text = "ngspice 3 -> echo ixcor d0 = $&d0\nixcor d0 = 7.454843e-11\nixcor s0 = 1.2E-10\n"
    assert parse_values(text, ["d0", "s0"]) == {"d0": 7.454843e-11, "s0": 1.2e-10}


def test_missing_key_fails():
    with pytest.raises(SpiceError, match="no value for s0"):
        parse_values("ixcor d0 = 1e-10\n", ["d0", "s0"])


def test_garbled_number_fails():
    with pytest.raises(SpiceError, match="not a number"):
        parse_values("ixcor d0 = 1.2e-1x0\n", ["d0"])


def test_not_finite_fails():
    with pytest.raises(SpiceError, match="not finite"):
        parse_values("ixcor d0 = nan\n", ["d0"])


def test_error_line_fails():
    text = "ixcor d0 = 1e-10\nError: measure  s0  trig(TARG) : out of interval\nixcor s0 = 2e-10\n"
    with pytest.raises(SpiceError, match="out of interval"):
        parse_values(text, ["d0", "s0"])


def test_echoed_command_is_not_an_error():
    text = "ngspice 5 -> meas tran e0 find v(y) at=1e-9 ; failed before\nixcor e0 = 1.6\n"
    assert parse_values(text, ["e0"]) == {"e0": 1.6}


# sources


def test_pwl_ramps():
    assert pwl(0.0, [(1e-10, 1.8), (5e-10, 0.0)], 2e-10) == "[ 0 0 1e-10 0 3e-10 1.8 5e-10 1.8 7e-10 0 ]"


def test_pwl_rise_and_fall_times():
    assert pwl(0.0, [(1e-10, 1.8), (5e-10, 0.0)], (2e-10, 1e-10)) == "[ 0 0 1e-10 0 3e-10 1.8 5e-10 1.8 6e-10 0 ]"


def test_pwl_overlap_fails():
    with pytest.raises(ValueError):
        pwl(0.0, [(5e-10, 1.8), (1e-10, 0.0)], 2e-10)


# cache, on a deck with no device models so that ngspice starts at once

DIVIDER = """* divider for the cache test
v1 in 0 dc 1
r1 in out {resistance}
r2 out 0 1k
.end
"""
COMMANDS = ["op", "echo ixcor out = $&v(out)", "destroy all"]


def divider(folder, cache, resistance, init=()):
    return Runner(DIVIDER.format(resistance=resistance), folder, "divider", cache, init)


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_cache_hit_and_changed_deck(tmp_path, ngspice):
    cache = Cache(tmp_path / "cache")

    first = divider(tmp_path / "a", cache, "1k")
    assert first.run(COMMANDS, ["out"])["out"] == pytest.approx(0.5)
    assert (first.simulated, first.cached) == (1, 0)
    first.close()

    again = divider(tmp_path / "b", cache, "1k")
    assert again.run(COMMANDS, ["out"])["out"] == pytest.approx(0.5)
    assert (again.simulated, again.cached) == (0, 1)

    changed = divider(tmp_path / "c", cache, "3k")
    assert changed.run(COMMANDS, ["out"])["out"] == pytest.approx(0.25)
    assert (changed.simulated, changed.cached) == (1, 0)
    changed.close()


def test_cache_keeps_raw_output_only(tmp_path, ngspice, monkeypatch):
    """A changed derived computation gives a new value from the same cached text."""
    import ixcor.spice.runner as runner_module

    cache = Cache(tmp_path / "cache")
    runner = divider(tmp_path / "a", cache, "1k")
    runner.run(COMMANDS, ["out"])
    runner.close()

    def doubled(text, keys):
        return {key: 2 * value for key, value in parse_values(text, keys).items()}

    monkeypatch.setattr(runner_module, "parse_values", doubled)
    replay = divider(tmp_path / "b", cache, "1k")
    assert replay.run(COMMANDS, ["out"])["out"] == pytest.approx(1.0)
    assert replay.cached == 1


def test_failed_run_is_not_cached(tmp_path, ngspice):
    cache = Cache(tmp_path / "cache")
    runner = divider(tmp_path / "a", cache, "1k")
    with pytest.raises(SpiceError):
        runner.run(["op", "echo ixcor out = $&v(nowhere)", "destroy all"], ["out"])
    runner.close()
    assert not any(path.is_file() for path in (tmp_path / "cache").rglob("*"))


# the kit's ngspice init

def test_session_reports_the_kits_mode(tmp_path, ngspice):
    init = Kit().spice_init()
    assert "set ngbehavior=hsa" in init
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(resistance="1k"))
    session = Session(deck, tmp_path, init)
    try:
        assert "Compatibility modes selected: hs a" in session.startup
        assert "ixcor mode = hsa" in session.batch(["echo ixcor mode = $ngbehavior"]).splitlines()
    finally:
        session.close()


def test_session_without_the_mode_notes_it(tmp_path, ngspice):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(resistance="1k"))
    session = Session(deck, tmp_path)
    session.close()
    assert "No compatibility mode selected" in session.startup


def test_ignored_mode_fails(tmp_path, ngspice):
    # ngspice takes no mode from a misspelt variable, and the session must not start
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(resistance="1k"))
    with pytest.raises(SpiceError, match="compatibility mode"):
        Session(deck, tmp_path, ["set ngbehavior=hsa", "unset ngbehavior"])


def test_init_text_changes_the_key(tmp_path):
    deck = DIVIDER.format(resistance="1k")
    version = "ngspice-45"
    plain = session_digest(deck, tmp_path, [], version)
    kit = session_digest(deck, tmp_path, ["set ngbehavior=hsa", "set ng_nomodcheck"], version)
    other = session_digest(deck, tmp_path, ["set ngbehavior=hs", "set ng_nomodcheck"], version)
    reordered = session_digest(deck, tmp_path, ["set ng_nomodcheck", "set ngbehavior=hsa"], version)
    assert len({plain, kit, other, reordered}) == 4
    assert kit == session_digest(deck, tmp_path, ["set ngbehavior=hsa", "set ng_nomodcheck"], version)


def test_version_changes_the_key(tmp_path):
    deck = DIVIDER.format(resistance="1k")
    assert session_digest(deck, tmp_path, [], "ngspice-45") != session_digest(deck, tmp_path, [], "ngspice-46")


def test_installed_version_is_read(ngspice):
    assert ngspice_version().startswith("ngspice-")


def test_included_model_file_changes_the_key(tmp_path):
    models = tmp_path / "models.lib"
    nested = tmp_path / "nested.spice"
    nested.write_text(".param corner_shift=0\n")
    models.write_text(f".lib tt\n.include \"{nested}\"\n.endl tt\n")
    deck = f'* deck\n.lib "{models}" tt\nr1 a 0 1k\n.end\n'
    first = deck_digest(deck, tmp_path)

    nested.write_text(".param corner_shift=1\n")
    second = deck_digest(deck, tmp_path)
    assert second != first

    models.write_text(f".lib tt\n.include \"{nested}\"\n.param extra=1\n.endl tt\n")
    assert deck_digest(deck, tmp_path) not in (first, second)


def test_missing_included_file_fails(tmp_path):
    deck = f'* deck\n.include "{tmp_path / "absent.spice"}"\n.end\n'
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        deck_digest(deck, tmp_path)


def test_missing_or_empty_kit_init_fails(tmp_path):
    from ixcor.kit import KitError

    root = tmp_path / "pdk"
    (root / "nokit" / "libs.ref" / "sky130_fd_sc_hd").mkdir(parents=True)
    kit = Kit(root, "nokit")
    with pytest.raises(KitError, match="spinit"):
        kit.spice_init()
    init = root / "nokit" / "libs.tech" / "combined" / "spinit"
    init.parent.mkdir(parents=True)
    init.write_text("* comments only\n\n")
    with pytest.raises(KitError, match="no command"):
        kit.spice_init()
