"""The operating point's gmin and source stepping, read from batches that ngspice 45 printed for path decks."""

import pytest

from conftest import ROOT
from ixcor.spice.cache import Cache
from ixcor.spice.runner import Runner
from ixcor.spice.session import SpiceError, parse_values, stepping_of

CASES = ROOT / "tests" / "cases" / "stepping"
# the keys of the one-stage deck's commands
KEYS = ["tclk", "t0", "s0", "b0", "e0", "r0", "t1", "s1", "b1", "e1", "r1", "h0", "h1"]


def batch(name: str) -> str:
    """A case's batch text, without its first line, which says what printed it."""
    header, text = (CASES / f"{name}.txt").read_text().split("\n", 1)
    assert header.startswith("* ngspice 45 output")
    return text


def edited(name: str, old: str, new: str) -> str:
    text = batch(name)
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("name, names", [
    ("direct", ()),
    ("dynamic_gmin", ("dynamic gmin stepping",)),
    ("source", ("source stepping",)),
    ("spice3_gmin", ("spice3 gmin stepping",)),
    ("spice3_gmin_failed_source", ("spice3 gmin stepping", "source stepping")),
    # source stepping in fixed steps prints nothing when it converges
    ("spice3_gmin_failed_spice3_source", ("spice3 gmin stepping", "source stepping")),
])
def test_stepping_that_converged_is_named(name, names):
    text = batch(name)
    assert stepping_of(text) == names
    assert sorted(parse_values(text, KEYS, accept_stepping=True)) == sorted(KEYS)


@pytest.mark.parametrize("name, words", [
    ("spice3_gmin_failed_op_failed", "did not converge: Warning: spice3 gmin stepping failed"),
    ("floating_node_every_stepping_failed", "did not converge: Warning: source stepping failed"),
    ("no_stepping_op_failed", "ngspice reported: Note: Transient op started"),
])
def test_operating_point_that_failed_fails(name, words):
    with pytest.raises(SpiceError, match=words):
        parse_values(batch(name), KEYS, accept_stepping=True)


def test_transient_op_after_every_stepping_failed_is_refused():
    """ngspice's transient op converged where every stepping failed, with every register away from its .ic
    state: the launch register's Q (b0) high before a rise, the held register (h1, state 1) low."""
    text = batch("floating_node_every_stepping_failed")
    assert "Note: Transient op finished successfully" in text
    assert "ixcor b0 = 1.95" in text and "ixcor h1 = 2.45915E-09" in text
    with pytest.raises(SpiceError, match="did not converge: Warning: source stepping failed"):
        stepping_of(text)


def test_unknown_trouble_beside_a_stepping_note_fails():
    # the singular-matrix line is copied from the floating-node case
    text = edited("dynamic_gmin", "Note: Starting dynamic gmin stepping\n",
                  "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node nfloat2\n")
    assert stepping_of(text) == ("dynamic gmin stepping",)
    with pytest.raises(SpiceError, match="ngspice reported: Warning: singular matrix:  check node nfloat2"):
        parse_values(text, KEYS, accept_stepping=True)


def test_stepping_line_that_no_run_showed_fails():
    """No run has shown true gmin stepping converge, so a line saying so is not taken on trust."""
    text = edited("dynamic_gmin", "Note: Dynamic gmin stepping completed\n",
                  "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                  "Note: True gmin stepping completed\n")
    with pytest.raises(SpiceError, match="does not know: Note: True gmin stepping completed"):
        parse_values(text, KEYS, accept_stepping=True)


@pytest.mark.parametrize("name, old, new, words", [
    # the end of a stepping removed
    ("dynamic_gmin", "Note: Dynamic gmin stepping completed\n", "", "started dynamic gmin stepping and printed no end"),
    # the start removed
    ("dynamic_gmin", "Note: Starting dynamic gmin stepping\n", "", "ended dynamic gmin stepping, which it had not"),
    # the end of the gmin stepping that failed removed
    ("spice3_gmin_failed_source", "Warning: spice3 gmin stepping failed\n", "",
     "started source stepping before spice3 gmin stepping ended"),
    # a stepping that failed after another converged, as in a second operating point
    ("source", "Note: Source stepping completed\n",
     "Note: Source stepping completed\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
     "did not converge: Warning: Dynamic gmin stepping failed"),
])
def test_stepping_out_of_order_fails(name, old, new, words):
    with pytest.raises(SpiceError, match=words):
        stepping_of(edited(name, old, new))


def test_stepping_that_converged_after_one_that_failed_is_accepted_only_with_stepping():
    """Without accept_stepping, as in the characterisation, the failed gmin stepping fails the batch."""
    text = batch("spice3_gmin_failed_source")
    with pytest.raises(SpiceError, match="ngspice reported: Warning: spice3 gmin stepping failed"):
        parse_values(text, KEYS)
    parse_values(text, KEYS, accept_stepping=True)


@pytest.mark.parametrize("name", ["direct", "spice3_gmin_failed_source"])
def test_cached_batch_gives_the_same_stepping(tmp_path, name):
    """The cache holds the raw batch, so a cached run reads the stepping from the text ngspice printed."""
    text = batch(name)
    cache = Cache(tmp_path / "cache")
    runner = Runner("* one resistor\nr1 a 0 1k\n.end\n", tmp_path / "run", "deck", cache)
    commands = ["tran 1p 1n"]
    cache.put(cache.key(runner.deck_key, commands), text)
    assert sorted(runner.run(commands, KEYS, accept_stepping=True)) == sorted(KEYS)
    assert runner.cached == 1 and runner.session is None
    assert stepping_of(runner.output) == stepping_of(text)
