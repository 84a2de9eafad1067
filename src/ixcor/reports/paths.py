"""The path correlation report: OpenSTA's timed setup and hold paths against their ngspice decks, as Markdown.

At a gated corner each correlated path is shown with its whole-path arrival from its reduced deck and from
OpenSTA with ixcor's Liberty, and then stage by stage. Only that whole-path error is gated. At every corner the
shipped Liberty is compared with three decks of each path (the reduced deck and two decks of extracted cells),
per path, per stage and in histograms, and those figures are reported only. The SDF round trip of ixcor's
Liberty and the full-netlist decks of the gated corners have sections of their own.
"""

import math
from bisect import bisect_right
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..path.correlate import BOUND_PCT, KINDS, LEAST_PATHS, SHIPPED_DECKS, error_pct, from_clock, verdict
from ..path.deck import EXTRACTED, HELD, REDUCED
from ..path.model import PathError
from ..path.sdf import ARRIVAL_TOLERANCE

LIBRARIES = ("ixcor", "shipped")
CONTEXT_KEYS = ("command", "commit", "date", "corners", "shipped_corners", "path_set", "cells", "design", "sdc",
                "paths_asked", "considered", "per_endpoint", "choice", "full", "sdf", "shipped_when")
CHOICE_KEYS = ("listed", "chosen", "rounds", "not_chosen", "covers")
BAR_WIDTH = 40
# a stage whose delay differs between the reduced and the full deck by more than this names its replaced cells
REPLACED_PCT = 1.0
# what stands in for a replaced cell, as deck.replaced_cells names it
ROLES = ("capacitor", "ideal source", "capacitor and ideal source")


def timing(result, library: str):
    if library == "ixcor":
        return result.ours
    if library == "shipped":
        return result.shipped
    raise PathError(f"the library is {library!r}, not one of {', '.join(LIBRARIES)}")


def crossings(result) -> list:
    """The deck's crossings, one a stage, after the two timings are checked to run through the same pins."""
    name = f"{result.corner} {result.shipped.name}"
    if not result.correlated:
        raise PathError(f"{name} has no deck, so it has no ngspice arrivals")
    if result.shipped.pins != result.ours.pins:
        raise PathError(f"{name} runs through other pins or edges with ixcor's Liberty than with the shipped one")
    found = list(result.deck.crossings)
    if len(found) != len(result.shipped.stages):
        raise PathError(f"{name} has {len(result.shipped.stages)} stages and {len(found)} ngspice crossings")
    return found


def stage_errors(result, library: str) -> list[float]:
    """Each stage's delay error in percent of ngspice's stage delay. A stage's delay runs from the output of
    the stage before, and that of the launch stage from the clock at the register's CLK pin."""
    timed = timing(result, library)
    found = crossings(result)
    errors = []
    for index, (stage, crossing) in enumerate(zip(timed.stages, found)):
        if index == 0:
            spice = crossing.arrival
            timer = stage.arrival - stage.input_arrival
        else:
            spice = crossing.arrival - found[index - 1].arrival
            timer = stage.arrival - timed.stages[index - 1].arrival
        if not spice > 0:
            raise PathError(f"{result.corner} {result.shipped.name}: ngspice's delay of stage {index} "
                            f"({stage.instance}/{stage.output_pin}) is {spice * 1e12:.1f} ps, not positive")
        errors.append(100.0 * (timer - spice) / spice)
    return errors


# histograms

def bin_edges(width: float, span: float) -> list[float]:
    """Edges from -span to span, width apart; 2 * span must be a whole number of widths."""
    if not (math.isfinite(width) and math.isfinite(span) and width > 0 and span > 0):
        raise PathError(f"histogram bins of width {width!r} over a span of {span!r} are not positive and finite")
    count = round(2 * span / width)
    if count < 1 or abs(count * width - 2 * span) > 1e-9 * span:
        raise PathError(f"a span of {span:g} on each side is not a whole number of bins of width {width:g}")
    return [-span + index * width for index in range(count)] + [span]


def bin_counts(errors: list[float], width: float = 2.0, span: float = 20.0) -> tuple[list[str], list[int]]:
    """Labels and counts of the bins, the one below -span first and the one above span last. A value on an edge
    goes to the bin above it, except span itself, which closes the last bin inside the span."""
    edges = bin_edges(width, span)
    if not errors:
        raise PathError("no errors to count in a histogram")
    counts = [0] * (len(edges) + 1)
    for error in errors:
        if not math.isfinite(error):
            raise PathError(f"an error of {error!r} cannot be counted in a histogram")
        if error < -span:
            counts[0] += 1
        elif error > span:
            counts[-1] += 1
        elif error == span:
            counts[-2] += 1
        else:
            counts[bisect_right(edges, error)] += 1
    labels = [f"below {-span:g} %"]
    labels += [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])]
    labels.append(f"above {span:g} %")
    return labels, counts


def histogram(errors: list[float], width: float = 2.0, span: float = 20.0) -> list[str]:
    """One line a bin with its range, its count and a bar, the largest bin BAR_WIDTH wide and any other
    non-empty bin at least one."""
    labels, counts = bin_counts(errors, width, span)
    largest = max(counts)
    label_width = max(len(label) for label in labels)
    count_width = len(str(largest))
    lines = []
    for label, count in zip(labels, counts):
        length = 0 if count == 0 else max(1, round(count * BAR_WIDTH / largest))
        lines.append(f"{label:>{label_width}}  {count:>{count_width}}  {'#' * length}".rstrip())
    return lines


def histogram_png(errors_by_library: dict[str, list[float]], title: str, path: Path,
                  width: float = 2.0, span: float = 20.0) -> None:
    """The libraries' counts in the bins of histogram(), overlaid in one figure."""
    if not errors_by_library:
        raise PathError(f"no library's errors to draw in {path}")
    counted = {library: bin_counts(errors, width, span) for library, errors in errors_by_library.items()}
    labels = next(iter(counted.values()))[0]

    figure = Figure(figsize=(9, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    positions = list(range(len(labels)))
    for library, (_, counts) in counted.items():
        axes.bar(positions, counts, width=0.9, alpha=0.5, label=library)
    axes.set_xticks(positions, labels, rotation=60, ha="right", fontsize=8)
    axes.set_xlabel("stage delay error against ngspice")
    axes.set_ylabel("stages")
    axes.set_title(title)
    axes.legend()
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


# numbers and table cells

def ns(seconds: float) -> str:
    return f"{seconds * 1e9:.3f}"


def ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def signed(value: float) -> str:
    return f"{value:+.2f}"


def code(text: str) -> str:
    return "`" + str(text).replace("`", "'") + "`"


def cell_text(text: str) -> str:
    return " ".join(str(text).split()).replace("|", "\\|")


def plural(count: int, one: str, many: str) -> str:
    return f"{count} {one}" if count == 1 else f"{count} {many}"


def cpu(deck) -> str:
    """A deck's CPU seconds, or cached where its values came from the cache and ngspice spent no time on it."""
    return "cached" if deck.cached else f"{deck.cpu_seconds:.1f}"


def has_full(result) -> bool:
    """Whether a full-netlist deck was run for the path, whether it timed the path or failed it."""
    return result.full is not None or bool(result.full_failure)


def largest_stage(rows: list) -> object:
    """The stage whose delay differs most between the two decks, by absolute value; of equal ones the first."""
    return max(rows, key=lambda row: abs(row.delay_pct))


def name(result) -> str:
    return f"{result.corner} {result.kind} path {result.shipped.name}"


def listing(words: list[str]) -> str:
    """Words joined as in a sentence: a, b and c."""
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def ordinal(number: int) -> str:
    suffix = "th" if 10 <= number % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(number % 10, "th")
    return f"{number}{suffix}"


def state_text(state: dict) -> str:
    """A side state as pin=value pairs in the order the cell's inputs are given, A1=1 A2=0."""
    return " ".join(f"{pin}={int(value)}" for pin, value in state.items())


def side_state(result, index: int) -> str:
    """The side state that a stage used and its rank among its arc's side states, slowest first, where the arc
    has more than one; empty otherwise."""
    order = result.side_order[index]
    if len(order) < 2:
        return ""
    used = result.sensitisation.side_states[index]
    return f"{code(state_text(used))}, {ordinal(order.index(used) + 1)} of {len(order)}"


def stepping(result) -> str:
    """The operating point's stepping that any of the path's three decks needed, with the decks, or none."""
    found = {}
    for kind in SHIPPED_DECKS:
        deck = result.deck_of(kind)
        for step in () if deck is None else deck.stepping:
            found.setdefault(step, []).append(kind)
    return ", ".join(f"{step} ({', '.join(kinds)})" for step, kinds in found.items()) or "none"


# checks of what is rendered

def check_context(context: dict) -> list[str]:
    """The kinds of path the run asked for, in report order, after the context is checked."""
    missing = [key for key in CONTEXT_KEYS if key not in context]
    if missing:
        raise PathError(f"the report's context lacks {', '.join(missing)}")
    corners, shipped = context["corners"], context["shipped_corners"]
    if not corners:
        raise PathError("the report's context names no corner")
    if not isinstance(shipped, (list, tuple)) or not shipped:
        raise PathError(f"the report's context gives the shipped Liberty's corners as {shipped!r}, not as a list "
                        "of corners")
    for what, named in (("gated corner", corners), ("corner of the shipped Liberty", shipped)):
        if len(set(named)) != len(named):
            raise PathError(f"the report's context names a {what} twice")
    outside = [corner for corner in corners if corner not in shipped]
    if outside:
        raise PathError(f"the gated corner {outside[0]} is not among the shipped Liberty's corners "
                        f"{', '.join(shipped)}")
    if not context["path_set"]:
        raise PathError("the report's context names no cell of the path set")
    asked = context["paths_asked"]
    if isinstance(asked, bool) or not isinstance(asked, int) or asked < 1:
        raise PathError(f"the report's context asks for {asked!r} paths of each kind, not a whole number above 0")
    full = context["full"]
    if full != "all" and (isinstance(full, bool) or not isinstance(full, int) or full < 0):
        raise PathError(f"the report's context gives {full!r} full-netlist decks of each kind, neither all nor a "
                        "whole number")

    asked_kinds = list(context.get("kinds", KINDS))
    if not asked_kinds:
        raise PathError("the report's context names no kind of path")
    for kind in asked_kinds:
        if kind not in KINDS:
            raise PathError(f"the report's context names paths of kind {kind!r}, which is neither setup nor hold")
    if len(set(asked_kinds)) != len(asked_kinds):
        raise PathError("the report's context names a kind of path twice")
    kinds = [kind for kind in KINDS if kind in asked_kinds]

    choices = context["choice"]
    if not isinstance(choices, dict):
        raise PathError(f"the report's context gives the choice of paths as {type(choices).__name__}, not by corner")
    unknown = [corner for corner in choices if corner not in shipped]
    if unknown:
        raise PathError(f"the report's context has a choice of paths at {unknown[0]}, a corner the run does not name")
    for corner in shipped:
        for kind in kinds:
            by_kind = choices.get(corner)
            choice = by_kind.get(kind) if isinstance(by_kind, dict) else None
            if not isinstance(choice, dict):
                raise PathError(f"the report's context has no choice of {kind} paths at {corner}")
            lacking = [key for key in CHOICE_KEYS if key not in choice]
            if lacking:
                raise PathError(f"the choice of {kind} paths at {corner} lacks {', '.join(lacking)}")
            if kind != "setup" and choice["covers"]:
                raise PathError(f"the choice of {kind} paths at {corner} has paths chosen for cells, which only "
                                "setup paths have")
            if corner not in corners and choice["covers"]:
                raise PathError(f"the choice of {kind} paths at {corner} has paths chosen for cells, which only a "
                                "gated corner has")
    check_when(context["shipped_when"])
    check_sdf(context["sdf"], corners, kinds)
    return kinds


SENSES = ("positive_unate", "negative_unate", "non_unate")


def check_when(arcs) -> None:
    """The shipped Liberty's arcs that carry when, as (cell, related pin, pin, timing sense)."""
    if not isinstance(arcs, (set, frozenset)):
        raise PathError(f"the report's context gives the shipped Liberty's arcs with when as "
                        f"{type(arcs).__name__}, not as a set")
    for arc in arcs:
        if (not isinstance(arc, tuple) or len(arc) != 4 or not all(isinstance(part, str) and part for part in arc)
                or arc[3] not in SENSES):
            raise PathError(f"an arc with when is given as {arc!r}, not as a cell, its related pin, its pin and "
                            f"one of {', '.join(SENSES)}")


def check_sdf(checks, corners: list[str], kinds: list[str]) -> None:
    """One SDF round trip at each gated corner where setup paths were asked for, none elsewhere."""
    if not isinstance(checks, (list, tuple)):
        raise PathError(f"the report's context gives the SDF checks as {type(checks).__name__}, not as a list")
    seen = set()
    for check in checks:
        if check.corner not in corners:
            raise PathError(f"an SDF check is at {check.corner}, which is not a gated corner")
        if check.corner in seen:
            raise PathError(f"the SDF check at {check.corner} stands twice")
        seen.add(check.corner)
        if not str(check.path).strip() or not str(check.sdf).strip():
            raise PathError(f"the SDF check at {check.corner} names no path or no SDF file")
        for value in (check.liberty_arrival, check.annotated_arrival):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise PathError(f"the SDF check at {check.corner} gives an arrival of {value!r}, not a positive time")
        whole = all(isinstance(value, int) and not isinstance(value, bool) for value in (check.annotated, check.arcs))
        if not whole or check.arcs < 1 or not 0 <= check.annotated <= check.arcs:
            raise PathError(f"the SDF check at {check.corner} annotated {check.annotated!r} of {check.arcs!r} arcs")
        counts = (check.mismatched, check.compared)
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in counts) \
                or check.compared < 1 or not 0 <= check.mismatched <= check.compared:
            raise PathError(f"the SDF check at {check.corner} found {check.mismatched!r} of {check.compared!r} "
                            "values differing")
    if "setup" in kinds:
        lacking = [corner for corner in corners if corner not in seen]
        if lacking:
            raise PathError(f"the report's context has no SDF check at {lacking[0]}")


def check_sides(result) -> None:
    """The side state of every stage among its arc's side states, which are given slowest first."""
    stages = len(result.shipped.stages)
    order, used = result.side_order, result.sensitisation.side_states
    if len(order) != stages or len(used) != stages:
        raise PathError(f"{name(result)} has {stages} stages, and its side states are given for {len(used)} and "
                        f"their order for {len(order)}")
    if order[0] or used[0]:
        raise PathError(f"{name(result)}: the launch stage is given a side state")
    for index in range(1, stages):
        states = order[index]
        if not states:
            raise PathError(f"{name(result)}: stage {index} has no side state in its arc's order")
        for state in states:
            if not isinstance(state, dict) or not all(isinstance(value, bool) for value in state.values()):
                raise PathError(f"{name(result)}: stage {index} has a side state {state!r}, not pins and values")
            if states.count(state) > 1:
                raise PathError(f"{name(result)}: stage {index} has the side state {state_text(state)} twice")
        if used[index] not in states:
            raise PathError(f"{name(result)}: the side state {state_text(used[index])} of stage {index} is not "
                            "among its arc's side states")


def check_evidence(result) -> None:
    """The extracted decks of a path: each kind gave a result or a failure, never both, on the path's nets."""
    given = list(result.evidence) + list(result.evidence_failure)
    unknown = [kind for kind in given if kind not in EXTRACTED]
    if unknown:
        raise PathError(f"{name(result)}: {unknown[0]!r} is not one of the extracted deck kinds "
                        f"{', '.join(EXTRACTED)}")
    if not result.correlated:
        if given:
            raise PathError(f"{name(result)} has extracted decks but no reduced deck")
        return
    for kind in EXTRACTED:
        deck, reason = result.evidence.get(kind), result.evidence_failure.get(kind)
        if deck is not None and reason is not None:
            raise PathError(f"{name(result)} has both a {kind} deck and a failure of it: {reason}")
        if deck is None and reason is None:
            raise PathError(f"{name(result)} has neither a {kind} deck nor a failure of it")
        if reason is not None and not str(reason).strip():
            raise PathError(f"{name(result)}: its {kind} deck failed with no reason given")
        if deck is not None and deck.kind != kind:
            raise PathError(f"{name(result)}: its {kind} deck's result comes from a {deck.kind} deck")
        if deck is not None and deck.path != result.deck.path:
            raise PathError(f"{name(result)}: its {kind} deck is of {deck.path}")
    for kind in SHIPPED_DECKS:
        deck = result.deck_of(kind)
        if deck is None:
            continue
        if not isinstance(deck.stepping, tuple) or not all(isinstance(step, str) and step.strip()
                                                           for step in deck.stepping):
            raise PathError(f"{name(result)}: its {kind} deck gives its stepping as {deck.stepping!r}")
        result.shipped_stages(kind)


def check_full(result) -> None:
    """A path's full-netlist deck against its reduced deck."""
    if not has_full(result):
        return
    if not result.correlated:
        raise PathError(f"{name(result)} has a full-netlist deck but no reduced deck")
    if result.full is None:
        return
    if result.full_failure:
        raise PathError(f"{name(result)} has both a full-netlist deck and a failure of it: {result.full_failure}")
    # the kinds, the path and the crossings of the two decks
    result.differences()
    if len(result.replaced) != len(result.shipped.stages):
        raise PathError(f"{name(result)} has {len(result.shipped.stages)} stages, and its replaced cells are given "
                        f"for {len(result.replaced)}")
    for stage in result.replaced:
        for entry in stage:
            if len(entry) != 3 or entry[2] not in ROLES:
                raise PathError(f"{name(result)}: a replaced cell is given as {entry!r}, not as an instance, its "
                                "cell, and a capacitor or an ideal source")


def check_gating(result, gated_corner: bool) -> None:
    """ixcor's timing, full decks and paths chosen for cells at gated corners alone. An unsensitisable path has
    neither timing nor deck, so its gated flag says nothing."""
    glitch = getattr(result, "glitch", None)
    where = "a gated corner" if gated_corner else "a corner of the shipped Liberty's evidence alone"
    if (result.correlated or glitch) and result.gated != gated_corner:
        raise PathError(f"{name(result)} is {'gated' if result.gated else 'not gated'}, and {result.corner} is "
                        f"{where}")
    if gated_corner:
        if result.correlated and result.ours is None:
            raise PathError(f"{name(result)} has a deck but no timing with ixcor's Liberty")
        return
    if result.ours is not None:
        raise PathError(f"{name(result)} is timed with ixcor's Liberty at {where}")
    if has_full(result):
        raise PathError(f"{name(result)} has a full-netlist deck at {where}")
    if getattr(result, "cover", None):
        raise PathError(f"{name(result)} was chosen for a cell at {where}")


def check_results(results: list, context: dict, kinds: list[str]) -> None:
    corners, shipped = list(context["corners"]), list(context["shipped_corners"])
    asked, full = context["paths_asked"], context["full"]
    if not results:
        raise PathError("no path results to report")
    for result in results:
        if result.corner not in shipped:
            raise PathError(f"{result.shipped.name} is at corner {result.corner}, which the run does not name")
        if result.kind not in kinds:
            raise PathError(f"{result.shipped.name} at {result.corner} is a {result.kind!r} path, a kind the run "
                            "did not ask for")
        if result.kind != "setup" and getattr(result, "cover", None):
            raise PathError(f"{name(result)} was chosen for a cell, which only setup paths are")
        check_gating(result, result.corner in corners)
        check_full(result)
        glitch = getattr(result, "glitch", None)
        if result.sensitisation.unsensitisable != (not result.correlated and not glitch):
            raise PathError(f"{result.corner} {result.shipped.name} is "
                            f"{'unsensitisable' if result.sensitisation.unsensitisable else 'sensitised'} "
                            f"but {'has' if result.correlated else 'lacks'} a deck")
        check_evidence(result)
        if glitch:
            if result.correlated:
                raise PathError(f"{result.corner} {result.shipped.name} has both a deck and a glitch")
            continue
        if not result.correlated:
            if not result.sensitisation.reason.strip():
                raise PathError(f"{result.corner} {result.shipped.name} is unsensitisable with no reason given")
            continue
        if result.deck.kind != REDUCED:
            raise PathError(f"{name(result)}: its reduced deck's result comes from a {result.deck.kind} deck")
        if result.ours is not None:
            crossings(result)
        check_sides(result)
    for corner in shipped:
        listed = sum(context["choice"][corner][kind]["listed"] for kind in kinds)
        if listed and not any(result.corner == corner for result in results):
            raise PathError(f"OpenSTA listed {listed} paths at {corner}, and none of them has a result")
        for kind in kinds:
            here = [result for result in results if result.corner == corner and result.kind == kind]
            count = sum(1 for result in here if result.correlated and not getattr(result, "cover", None))
            if count > asked:
                raise PathError(f"{count} {kind} paths correlated at {corner}, where {asked} were asked for")
            decks = sum(1 for result in here if has_full(result))
            if full != "all" and decks > full:
                raise PathError(f"{decks} {kind} paths at {corner} have full-netlist decks, where the run allows "
                                f"{full}")


def check_gate(gate) -> None:
    if not gate.lines:
        raise PathError("the gate gave no verdict line")
    failed = [line for line in gate.lines if line.startswith("FAIL")]
    if gate.passed and failed:
        raise PathError(f"the gate passed with a failing line: {failed[0]}")
    if not gate.passed and not failed:
        raise PathError("the gate failed without a failing line")


# sections

LISTED = {"setup": "setup paths (its max paths)",
          "hold": "hold paths (its min paths, from `report_checks -path_delay min`)"}


def cpu_sentence(decks: list, what: str) -> str:
    if not decks:
        return f"No {what} deck gave a result."
    cached = sum(1 for deck in decks if deck.cached)
    seconds = sum(deck.cpu_seconds for deck in decks if not deck.cached)
    counted = plural(len(decks), f"{what} deck", f"{what} decks")
    if cached == len(decks):
        return (f"The values of {'the' if len(decks) == 1 else 'all'} {counted} came from the cache, so ngspice "
                f"spent no CPU time on {'it' if len(decks) == 1 else 'them'}.")
    from_cache = f", and the values of {cached} of them came from the cache" if cached else ""
    return f"The {counted} took {seconds:.1f} CPU seconds of ngspice in all{from_cache}."


def opening_lines(results: list, gate, context: dict, kinds: list[str]) -> list[str]:
    corners, shipped = list(context["corners"]), list(context["shipped_corners"])
    if context["commit"] is None:
        made = f"Written on {context['date']} (UTC). The commit is unknown."
    else:
        made = f"Written on {context['date']} (UTC) at commit {context['commit']}."
    where = f"At {shipped[0]}" if len(shipped) == 1 else f"At each of the corners {listing(shipped)}"
    listed = " and ".join(f"the {context['considered']} worst {LISTED[kind]}" for kind in kinds)
    if "hold" in kinds:
        arrival = ("The whole-path arrival of a path of either kind is measured from the launch clock's threshold "
                   "crossing at the register's CLK pin, in the deck and in OpenSTA alike, so a hold path's arrival "
                   "is short and mostly the launch register's CLK to Q.")
    else:
        arrival = ("The whole-path arrival is measured from the launch clock's threshold crossing at the "
                   "register's CLK pin, in the deck and in OpenSTA alike.")
    if len(corners) == len(shipped):
        retimed = "Each correlated path was also timed again pin for pin with ixcor's Liberty."
    else:
        retimed = (f"At the gated {'corner' if len(corners) == 1 else 'corners'} {listing(corners)}, each "
                   "correlated path was also timed again pin for pin with ixcor's Liberty. The other corners give "
                   "the shipped Liberty's figures alone.")
    reduced = [result.deck for result in results if result.correlated]
    extracted = [deck for result in results for deck in result.evidence.values()]
    full = [result.full for result in results if result.full is not None]
    failures = []
    failed = sum(1 for result in results if result.full_failure)
    if failed:
        failures.append(f"{plural(failed, 'more full-netlist deck', 'more full-netlist decks')} failed "
                        f"{'its path' if failed == 1 else 'their paths'}.")
    failed = sum(len(result.evidence_failure) for result in results)
    if failed:
        failures.append(f"{plural(failed, 'more extracted deck', 'more extracted decks')} gave no figure.")
    lines = [
        f"Generated by {code(context['command'])} for the design {code(context['design'])} with the constraints "
        f"{code(context['sdc'])}.",
        "",
        f"{made} {where}, OpenSTA listed {listed} between registers with the kit's shipped Liberty, at most "
        f"{context['per_endpoint']} an endpoint. ixcor took the paths of each kind in order of slack and "
        f"correlated up to {context['paths_asked']} of them, each the worst sensitisable path to an endpoint that "
        "no chosen path of its kind had, first only from launch registers that no such path had and then from "
        "any. Every path found unsensitisable is listed below. Each correlated path was run as a reduced deck in "
        "ngspice, from the kit's plain netlists for the combinational cells and the Magic netlists for the "
        "registers, the netlists ixcor's Liberty was made from, and as two decks of extracted cells. "
        f"{retimed} {arrival}",
        "",
        " ".join([cpu_sentence(reduced, "reduced"), cpu_sentence(extracted, "extracted"),
                  cpu_sentence(full, "full-netlist")] + failures),
        "",
        f"The gate {'passed' if gate.passed else 'failed'}. It holds the whole-path arrival of every correlated "
        f"path with ixcor's Liberty within {BOUND_PCT:g} % of ngspice's in the reduced deck, needs at least "
        f"{LEAST_PATHS} correlated paths of each kind at each gated corner, and fails a path whose full-netlist "
        "deck failed it.",
        "",
        "```text",
        *gate.lines,
        "```",
        "",
        "ixcor's registers have neither setup nor hold time yet, so OpenSTA calls both kinds of path "
        "unconstrained with ixcor's Liberty and gives them no slack. Slack with ixcor's own setup and hold time "
        "is not built (`unbuilt:paths:own-slack`). Both slack columns below take the required time that OpenSTA "
        "computes with the shipped Liberty. A setup path's slack is that required time less its arrival, and a "
        "hold path's is its arrival less that required time.",
        "",
        "The shipped Liberty's errors are reported and not gated, because they measure the kit's tables rather "
        "than ixcor's. They are taken against the reduced deck and against the two decks of extracted cells, "
        "whose cells carry the parasitics that the reduced deck's combinational cells lack, in the section on "
        "the shipped Liberty below.",
        "",
    ]
    return lines


def cell_lines(context: dict) -> list[str]:
    path_set = list(context["path_set"])
    cells = dict(context["cells"])
    lines = ["# Path set and netlist", "",
             f"The datapath is mapped once onto the path set of {plural(len(path_set), 'cell', 'cells')}, and every "
             "corner times that netlist. It holds these cells.", "",
             "| Cell | Instances |", "|---|---:|"]
    for cell in path_set:
        lines.append(f"| {cell} | {cells.get(cell, 0)} |")
    outside = sorted(set(cells) - set(path_set))
    for cell in outside:
        lines.append(f"| {cell} (not in the path set) | {cells[cell]} |")
    lines.append("")
    unused = [cell for cell in path_set if not cells.get(cell, 0)]
    if unused:
        lines += [f"The netlist holds no instance of {', '.join(unused)}.", ""]
    return lines


def choice_lines(corner: str, kind: str, here: list, choice: dict, asked: int) -> list[str]:
    correlated = sum(1 for result in here if result.correlated)
    unsensitisable = sum(1 for result in here if result.sensitisation.unsensitisable)
    glitched = len(here) - correlated - unsensitisable
    fewer = f" (fewer than the {asked} asked for)" if correlated < asked else ""
    return [f"OpenSTA listed {plural(choice['listed'], f'{kind} path', f'{kind} paths')}. "
            f"{plural(unsensitisable, 'path was', 'paths were')} found unsensitisable, "
            f"{plural(glitched, 'deck', 'decks')} glitched, "
            f"{plural(correlated, 'path was', 'paths were')} correlated{fewer}, and "
            f"{plural(choice['not_chosen'], 'path was', 'paths were')} not chosen (an endpoint already taken, a "
            "launch register already taken in the first pass, or the count reached).", ""]


def summary_lines(corner: str, kind: str, here: list, gated: bool) -> list[str]:
    correlated = [result for result in here if result.correlated]
    if not correlated:
        return [f"No {kind} path was correlated at {corner}.", ""]
    ours = ("| ixcor (ns) | ixcor error (%) ", "---:|---:|") if gated else ("", "")
    lines = [
        f"| Path | Stages | ngspice (ns) {ours[0]}| Shipped slack (ns) | ngspice slack (ns) | Relaxed stages "
        "| Side move (%) | Side net | Devices | CPU (s) |",
        f"|---|---:|---:|{ours[1]}---:|---:|---|---:|---|---:|---:|",
    ]
    for result in correlated:
        deck = result.deck
        shipped_slack = "none" if result.shipped.slack is None else ns(result.shipped.slack)
        slack = result.spice_slack
        relaxed = ", ".join(str(index) for index in result.sensitisation.relaxed) or "none"
        side_net = "none" if deck.side_net is None else code(deck.side_net)
        timed = (f"| {ns(from_clock(result.ours, result.ours.arrival))} | {signed(result.error_ours)} "
                 if gated else "")
        lines.append(
            f"| {code(result.shipped.name)} | {len(result.shipped.stages)} | {ns(result.spice_arrival)} {timed}"
            f"| {shipped_slack} | {'none' if slack is None else ns(slack)} "
            f"| {relaxed} | {deck.side_move * 100:.1f} | {side_net} | {deck.devices} | {cpu(deck)} |")
    lines.append("")
    return lines


def unsensitisable_lines(corner: str, kind: str, here: list) -> list[str]:
    if not here:
        return []
    dropped = [result for result in here if result.sensitisation.unsensitisable]
    glitched = [result for result in here if getattr(result, "glitch", None)]
    lines = []
    if glitched:
        lines += [f"The reduced decks of these {kind} paths at {corner} showed a glitch, so they do not time the "
                  "path's own event. Each was reported and another path chosen in its place.", "",
                  "| Path | Launch Q | Stages | Glitch |", "|---|---|---:|---|"]
        for result in glitched:
            lines.append(f"| {code(result.shipped.name)} | {result.shipped.stages[0].output_edge} "
                         f"| {len(result.shipped.stages)} | {cell_text(result.glitch)} |")
        lines.append("")
    if dropped:
        lines += [f"These {kind} paths at {corner} are unsensitisable. They are given in order of slack.", "",
                  "| Path | Launch Q | Stages | Shipped slack (ns) | Reason |", "|---|---|---:|---:|---|"]
        for result in dropped:
            slack = "none" if result.shipped.slack is None else ns(result.shipped.slack)
            lines.append(f"| {code(result.shipped.name)} | {result.shipped.stages[0].output_edge} "
                         f"| {len(result.shipped.stages)} | {slack} | {cell_text(result.sensitisation.reason)} |")
        lines.append("")
    return lines


def cover_lines(corner: str, here: list, covers: dict, considered: int) -> list[str]:
    """The setup paths chosen to run through a cell that no path of the main choice crossed."""
    if not covers:
        return []
    found = []
    for cell, path in covers.items():
        found.append(f"{cell} ({code(path)})" if path else f"{cell} (no path found)")
    return [f"For each cell of the netlist that no path of that choice ran through, OpenSTA listed up to "
            f"{considered} setup paths through its instances, and the worst sensitisable one whose deck did not "
            f"glitch was correlated too. These are {', '.join(found)}. Unsensitisable paths of those lists are "
            "counted and listed with the others.", ""]


def coverage_lines(corner: str, here: list, path_set: list[str], cells: dict) -> list[str]:
    """The path-set cells of the netlist that no correlated setup path runs through; a cell with no instance
    is named with the netlist's counts instead."""
    crossed = {stage.cell for result in here if result.correlated for stage in result.ours.stages}
    missed = [cell for cell in path_set if cell not in crossed and cells.get(cell, 0)]
    if not missed:
        return [f"Every cell of the netlist lies on a correlated setup path at {corner}.", ""]
    return [f"No correlated setup path at {corner} runs through {', '.join(missed)}, so the gate's setup paths "
            f"do not judge {'its' if len(missed) == 1 else 'their'} tables there.", ""]


def distinct_stage_errors(results: list, library: str) -> list[float]:
    """Stage delay errors, each stage (instance, pins and edges) counted once, from the first path through it."""
    seen, errors = set(), []
    for result in results:
        for stage, error in zip(timing(result, library).stages, stage_errors(result, library)):
            key = (stage.instance, stage.input_pin, stage.output_pin, stage.input_edge, stage.output_edge)
            if key not in seen:
                seen.add(key)
                errors.append(error)
    return errors


def histogram_lines(corner: str, kind: str, here: list, plot: Path | None) -> list[str]:
    correlated = [result for result in here if result.correlated]
    if not correlated:
        return []
    errors = distinct_stage_errors(correlated, "ixcor")
    drawn = f" `{plot}` draws the counts." if plot is not None else ""
    return [f"The per-stage delay errors of the {kind} paths at {corner} with ixcor's Liberty are counted below, "
            f"over {plural(len(errors), 'distinct stage', 'distinct stages')}.{drawn}", "",
            "```text", *histogram(errors), "```", ""]


def stage_lines(result) -> list[str]:
    """Stage by stage, the shipped Liberty's arrival and each deck's with the shipped stage delay error against
    it, and at a gated corner ixcor's arrival and its error against the reduced deck."""
    gated = result.ours is not None
    # the side state column only where an arc of the path has more than one
    sides = any(len(order) > 1 for order in result.side_order)
    header = f"| Pin | Edge |{' Side state |' if sides else ''} Shipped (ps) |"
    rule = f"|---|---|{'---|' if sides else ''}---:|"
    for kind in SHIPPED_DECKS:
        header += f" {kind} (ps) | Delay error (%) |"
        rule += "---:|---:|"
    if gated:
        header += " ixcor (ps) | ixcor error (ps) | ixcor error (%) |"
        rule += "---:|---:|---:|"
        ours = [from_clock(result.ours, stage.arrival) for stage in result.ours.stages]
        crossings(result)
    lines = [f"#### {result.corner}, {result.kind}, {code(result.shipped.name)}", "", header, rule]
    by_kind = {kind: result.shipped_stages(kind) if result.deck_of(kind) is not None else None
               for kind in SHIPPED_DECKS}
    for index, stage in enumerate(result.shipped.stages):
        row = by_kind[REDUCED][index]
        side = f" {side_state(result, index)} |" if sides else ""
        line = f"| {code(row.pin)} | {row.edge} |{side} {ps(row.shipped)} |"
        for kind in SHIPPED_DECKS:
            rows = by_kind[kind]
            line += " failed | |" if rows is None else f" {ps(rows[index].spice)} | {signed(rows[index].delay_pct)} |"
        if gated:
            spice = row.spice
            line += (f" {ps(ours[index])} | {signed((ours[index] - spice) * 1e12)} "
                     f"| {signed(error_pct(ours[index], spice))} |")
        lines.append(line)
    lines.append("")
    return lines


# the shipped Liberty against the three decks

COLUMN_BAR = 20


def shipped_plot_name(corner: str, deck: str) -> str:
    """The PNG of the shipped Liberty's stage delay errors against one deck kind at one corner, in the run's
    output folder."""
    if deck not in SHIPPED_DECKS:
        raise PathError(f"{deck!r} is not a deck kind that the shipped Liberty is compared with")
    return f"shipped.{corner}.{deck}.png"


def shipped_stage_errors(results: list, corner: str, deck: str) -> list[float]:
    """The shipped Liberty's stage delay errors against one deck kind at one corner, setup paths first, each
    stage (instance, pins and edges) counted once, from the first path through it whose deck gave a figure."""
    if deck not in SHIPPED_DECKS:
        raise PathError(f"{deck!r} is not a deck kind that the shipped Liberty is compared with")
    seen, errors = set(), []
    for kind in KINDS:
        for result in results:
            if result.corner != corner or result.kind != kind or not result.correlated:
                continue
            if result.deck_of(deck) is None:
                continue
            for stage, row in zip(result.shipped.stages, result.shipped_stages(deck)):
                key = (stage.instance, stage.input_pin, stage.output_pin, stage.input_edge, stage.output_edge)
                if key not in seen:
                    seen.add(key)
                    errors.append(row.delay_pct)
    return errors


def shipped_histogram_png(errors: list[float], corner: str, deck: str, path: Path,
                          width: float = 2.0, span: float = 20.0) -> None:
    """The shipped Liberty's stage delay errors against one deck kind at one corner, in the bins of histogram()."""
    if deck not in SHIPPED_DECKS:
        raise PathError(f"{deck!r} is not a deck kind that the shipped Liberty is compared with")
    histogram_png({f"shipped against {deck}": errors},
                  f"shipped Liberty's stage delay error against the {deck} decks at {corner}", path, width, span)


def histogram_columns(errors_by_column: dict[str, list[float]], width: float = 2.0,
                      span: float = 20.0) -> list[str]:
    """The bins of histogram() with a count and a bar for each column side by side, under a line of the
    columns' titles. Each column's largest bin is COLUMN_BAR wide and any other non-empty bin at least one."""
    if not errors_by_column:
        raise PathError("no errors to count in a histogram")
    counted = {title: bin_counts(errors, width, span) for title, errors in errors_by_column.items()}
    labels = next(iter(counted.values()))[0]
    label_width = max(len(label) for label in labels)
    columns = []
    for title, (_, counts) in counted.items():
        largest = max(counts)
        count_width = len(str(largest))
        cells = []
        for count in counts:
            length = 0 if count == 0 else max(1, round(count * COLUMN_BAR / largest))
            cells.append(f"{count:>{count_width}}  {'#' * length}")
        column_width = max(len(title), count_width + 2 + COLUMN_BAR)
        columns.append((title, column_width, cells))
    lines = [(" " * label_width + "".join(f"   {title:<{size}}" for title, size, _ in columns)).rstrip()]
    for row, label in enumerate(labels):
        lines.append((f"{label:>{label_width}}" + "".join(f"   {cells[row]:<{size}}" for _, size, cells in columns))
                     .rstrip())
    return lines


def arc_of(stage) -> tuple[str, str, str, str]:
    return (stage.cell, stage.input_pin, stage.output_pin, stage.sense)


def when_sentence(results: list, shipped_when: set) -> str:
    """What the run found of when on the arcs that more than one side state sensitises."""
    arcs = {}
    for result in results:
        if not result.correlated:
            continue
        for stage, order in zip(result.shipped.stages, result.side_order):
            if len(order) > 1:
                arcs.setdefault(arc_of(stage), None)
    if not arcs:
        return ("No stage of a correlated path runs through an arc that more than one side state sensitises, so no "
                "stage names its side state.")
    carried = [arc for arc in arcs if arc in shipped_when or arc[:3] + ("non_unate",) in shipped_when]
    count, rest = len(arcs), len(arcs) - len(carried)

    def names(chosen: list) -> str:
        return listing([f"the {sense} arc of {cell} from {related} to {pin}" for cell, related, pin, sense in chosen])

    if not carried:
        found = (f"More than one side state sensitises {names(list(arcs))} on these paths, and the run found that the "
                 f"shipped Liberty gives {'it' if count == 1 else 'each'} without `when`, so one of its tables stands "
                 "for every side state of such an arc.")
    elif not rest:
        found = (f"More than one side state sensitises {names(list(arcs))} on these paths, and the run found that the "
                 f"shipped Liberty gives {'it' if count == 1 else 'each'} with `when`.")
    else:
        found = (f"More than one side state sensitises {count} arcs on these paths. The run found that the shipped "
                 f"Liberty gives {names(carried)} with `when`, and the other {rest} without it.")
    return (f"{found} In ngspice such a stage takes the slowest side state that the path allows, as ixcor's tables "
            "do, and the stage tables above name the side state used and its rank among the arc's side states, "
            "slowest first. A hold path's stage is judged at that slowest side state too, though the hold case of "
            "such an arc is its fastest side state, which no deck here measures.")


def shipped_opening(results: list, context: dict) -> list[str]:
    corners, shipped = list(context["corners"]), list(context["shipped_corners"])
    if len(corners) == len(shipped):
        loads = "from ixcor's Liberty in the reduced decks and from the shipped Liberty in every extracted deck"
    else:
        gated = f"the gated {'corner' if len(corners) == 1 else 'corners'} {listing(corners)}"
        loads = (f"from ixcor's Liberty in the reduced decks at {gated}, and from the shipped Liberty in the reduced "
                 "decks at the other corners and in every extracted deck")
    return [
        "# The shipped Liberty against three decks",
        "",
        "The shipped Liberty's arrivals are compared here with three ngspice decks of each correlated path, at "
        f"{'the corner' if len(shipped) == 1 else 'each of the corners'} {listing(shipped)}. The reduced deck is "
        "the one of the tables above, with the kit's plain netlists for the combinational cells, the Magic "
        "netlists for the registers and the kit's libs.tech/combined models. The extracted-combined deck has the "
        "reduced deck's instances, sources and measurements with every cell from its Magic netlist (capacitance "
        "only) and the same combined models. The extracted-original deck is that deck with the kit's original "
        "libs.tech/ngspice models. These figures measure the kit's tables rather than ixcor's, so they are "
        "reported and not gated. They also hold OpenSTA's graph-based timing, which gives each pin the worst slew "
        "over every arc into it, so a stage after a pin pair with both senses or after a cell with more than one "
        "arc into its output can be timed with another arc's slew. Timing each path with the slews of its own "
        "arcs is not built (`unbuilt:paths:path-based`). A cell that a deck replaces with a capacitor takes the "
        f"capacitance of its input pin {loads}.",
        "",
        "An error is the shipped Liberty's figure less the deck's, in percent of the deck's. A path is within "
        f"where its whole-path error is {BOUND_PCT:g} % or less either way, and over where it is more. The "
        "stepping column names any stepping that ngspice needed for the operating point of one of the path's "
        "three decks, with the decks that needed it. A deck that gave no figure is shown as failed, and its "
        "reason is listed below its table. The histograms count the shipped Liberty's stage delay errors of both "
        "kinds of path at a corner, each stage once as in the histograms above.",
        "",
        when_sentence(results, context["shipped_when"]),
        "",
    ]


def error_range(errors: list[float]) -> str:
    """The least and the greatest of signed errors."""
    if not errors:
        return "none"
    least, greatest = min(errors), max(errors)
    return signed(least) if least == greatest else f"{signed(least)} to {signed(greatest)}"


def shipped_summary_lines(results: list, shipped: list[str], kinds: list[str]) -> list[str]:
    header = "| Corner | Deck |"
    rule = "|---|---|"
    for kind in kinds:
        title = kind.capitalize()
        header += f" {title} paths | {title} error range (%) | {title} over {BOUND_PCT:g} % |"
        rule += "---:|---|---:|"
    lines = [f"The whole-path errors of each corner and deck kind are summed up below. No figure counts the paths "
             "whose deck of that kind failed.", "", header + " No figure |", rule + "---:|"]
    for corner in shipped:
        for deck in SHIPPED_DECKS:
            line = f"| {corner} | {deck} |"
            failed = 0
            for kind in kinds:
                here = [result for result in results
                        if result.corner == corner and result.kind == kind and result.correlated]
                errors = [result.shipped_error(deck) for result in here if result.deck_of(deck) is not None]
                failed += len(here) - len(errors)
                over = sum(1 for error in errors if verdict(error) == "over")
                line += f" {len(errors)} | {error_range(errors)} | {over} |"
            lines.append(line + f" {failed} |")
    lines.append("")
    return lines


def shipped_table_lines(corner: str, kind: str, here: list) -> list[str]:
    correlated = [result for result in here if result.correlated]
    lines = [f"### {kind.capitalize()} paths", ""]
    if not correlated:
        return lines + [f"No {kind} path was correlated at {corner}.", ""]
    header = "| Path | Stages | Shipped (ns) |"
    rule = "|---|---:|---:|"
    for deck in SHIPPED_DECKS:
        header += f" {deck} (ns) | Error (%) | Verdict |"
        rule += "---:|---:|---|"
    lines += [header + " Stepping |", rule + "---|"]
    failures = []
    for result in correlated:
        line = (f"| {code(result.shipped.name)} | {len(result.shipped.stages)} "
                f"| {ns(from_clock(result.shipped, result.shipped.arrival))} |")
        for deck in SHIPPED_DECKS:
            found = result.deck_of(deck)
            if found is None:
                failures.append((result, deck))
                line += " failed | | |"
                continue
            error = result.shipped_error(deck)
            line += f" {ns(found.crossings[-1].arrival)} | {signed(error)} | {verdict(error)} |"
        lines.append(line + f" {stepping(result)} |")
    lines.append("")
    if failures:
        lines += [f"These decks of {kind} paths at {corner} gave no figure.", "",
                  "| Path | Deck | Reason |", "|---|---|---|"]
        for result, deck in failures:
            lines.append(f"| {code(result.shipped.name)} | {deck} | {cell_text(result.evidence_failure[deck])} |")
        lines.append("")
    return lines


def shipped_histogram_lines(results: list, corner: str, plots: dict) -> list[str]:
    errors = {deck: shipped_stage_errors(results, corner, deck) for deck in SHIPPED_DECKS}
    lines = ["### Stage delay errors", ""]
    drawn = [deck for deck in SHIPPED_DECKS if errors[deck]]
    if not drawn:
        return lines + [f"No deck gave a stage delay at {corner}.", ""]
    counted = listing([str(len(errors[deck])) for deck in drawn])
    text = (f"The shipped Liberty's stage delay errors at {corner} against the {listing(drawn)} "
            f"{'deck' if len(drawn) == 1 else 'decks'} are counted below, over {counted} distinct stages.")
    files = [code(plots[(corner, deck)]) for deck in drawn if (corner, deck) in plots]
    if files:
        text += f" They are drawn in {listing(files)}."
    lines += [text, ""]
    for deck in SHIPPED_DECKS:
        if not errors[deck]:
            lines += [f"No {deck} deck gave a figure at {corner}.", ""]
    lines += ["```text", *histogram_columns({deck: errors[deck] for deck in drawn}), "```", ""]
    return lines


def shipped_lines(results: list, context: dict, kinds: list[str]) -> list[str]:
    shipped = list(context["shipped_corners"])
    plots = context.get("shipped_plots", {})
    lines = shipped_opening(results, context) + shipped_summary_lines(results, shipped, kinds)
    for corner in shipped:
        lines += [f"## {corner}", ""]
        for kind in kinds:
            here = [result for result in results if result.corner == corner and result.kind == kind]
            lines += shipped_table_lines(corner, kind, here)
        lines += shipped_histogram_lines(results, corner, plots)
    return lines


# the SDF of ixcor's Liberty

def sdf_lines(checks: list, corners: list[str]) -> list[str]:
    lines = ["# SDF from ixcor's Liberty", ""]
    if not checks:
        return lines + ["No setup paths were asked for, so no SDF round trip was run.", ""]
    tolerance = f"{ARRIVAL_TOLERANCE * 1e12:g} ps"
    lines += [
        "At each gated corner OpenSTA wrote an SDF file from ixcor's Liberty, read it back with the netlist, and "
        "timed again with the annotated delays the worst setup path that it had listed with the shipped Liberty. "
        f"The check passes where the annotated arrival is within {tolerance} of the arrival with ixcor's Liberty "
        "alone, the SDF annotates every cell arc of the netlist, and the SDF that OpenSTA writes again from the annotated "
        "design carries every value of the one it wrote from the Liberty alone, within 1 fs. Both arrivals run "
        "from the launch clock's edge.",
        "",
        "| Corner | SDF | Path | Liberty (ns) | Annotated (ns) | Difference (ps) | Annotated arcs | Values differing "
        "| Check |",
        "|---|---|---|---:|---:|---:|---:|---:|---|",
    ]
    by_corner = {check.corner: check for check in checks}
    failed = []
    for corner in corners:
        check = by_corner.get(corner)
        if check is None:
            continue
        reasons = []
        if abs(check.difference) > ARRIVAL_TOLERANCE:
            reasons.append(f"over {tolerance}")
        if check.annotated != check.arcs:
            reasons.append(f"{check.arcs - check.annotated} not annotated")
        if check.mismatched:
            reasons.append(f"{check.mismatched} values differ")
        if check.passed != (not reasons):
            raise PathError(f"the SDF check at {corner} {'passed' if check.passed else 'failed'}, and its figures "
                            "say otherwise")
        if reasons:
            failed.append(corner)
        result = "PASS" if check.passed else f"FAIL ({', '.join(reasons)})"
        lines.append(f"| {corner} | {code(check.sdf)} | {code(check.path)} | {check.liberty_arrival * 1e9:.6f} "
                     f"| {check.annotated_arrival * 1e9:.6f} | {check.difference * 1e12:+.3f} "
                     f"| {check.annotated} of {check.arcs} | {check.mismatched} of {check.compared} | {result} |")
    lines.append("")
    if failed:
        lines += [f"The check failed at {listing(failed)}.", ""]
    else:
        lines += [f"The check passed at {'the gated corner' if len(checks) == 1 else 'every gated corner'}.", ""]
    return lines


# the reduced deck against the full netlist

def full_opening(full) -> list[str]:
    if full == "all":
        which = "Every correlated path of each kind at each corner was run as a full-netlist deck too."
    elif full == 0:
        which = "No path was run as a full-netlist deck."
    elif full == 1:
        which = ("The first correlated path of each kind at each corner, in the order of this report, was run as a "
                 "full-netlist deck too.")
    else:
        which = (f"The first {full} correlated paths of each kind at each corner, in the order of this report, were "
                 "run as full-netlist decks too.")
    return [
        "# Reduced deck against the full netlist",
        "",
        "A full-netlist deck holds every cell of the mapped netlist at transistor level, with the reduced deck's "
        "assignment, its sources and its measured crossings. Only the launch register is clocked, and its D pin "
        f"is driven by the same ideal source as in the reduced deck. {which}",
        "",
        "The difference between the two decks is measured and printed here, and it is not gated. A full-netlist "
        f"deck in which a side input moves more than {HELD * 100:g} % of the supply from its held value, or a path "
        "net crosses its threshold twice, fails its path in the gate. A difference is the reduced deck's figure "
        "less the full deck's, and its percent is of the full deck's figure. A stage delay difference compares "
        "the stage's delay, from the stage before (the launch stage's from the clock), in the same way. For a "
        f"stage whose delay differs by more than {REPLACED_PCT:g} %, the Replaced column names the cells on the "
        "stage's nets that the reduced deck replaced with a capacitor or an ideal source, or says none where it "
        "replaced none.",
        "",
    ]


def largest_difference(timed: list, kinds: list[str]):
    """The path whose whole-path arrival differs most between the decks, by absolute value; of equal ones the
    first by name, then by kind."""
    return min(timed, key=lambda result: (-abs(result.differences()[-1].difference), result.shipped.name,
                                          kinds.index(result.kind)))


def full_corner_lines(corner: str, here: list, kinds: list[str]) -> list[str]:
    timed = [result for result in here if result.full is not None]
    failed = [result for result in here if result.full_failure]
    lines = [f"## {corner}", ""]
    if not timed and not failed:
        return lines + [f"No path at {corner} has a full-netlist deck.", ""]
    if timed:
        lines += ["| Path | Kind | Stages | Reduced (ns) | Full (ns) | Difference (ps) | Difference (%) "
                  "| Largest stage delay difference (%) | Reduced devices | Full devices | Reduced CPU (s) "
                  "| Full CPU (s) |",
                  "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for result in timed:
            rows = result.differences()
            last = rows[-1]
            lines.append(
                f"| {code(result.shipped.name)} | {result.kind} | {len(rows)} | {ns(last.reduced)} | {ns(last.full)} "
                f"| {signed(last.difference * 1e12)} | {signed(last.percent)} "
                f"| {signed(largest_stage(rows).delay_pct)} | {result.deck.devices} | {result.full.devices} "
                f"| {cpu(result.deck)} | {cpu(result.full)} |")
        lines.append("")
        worst = largest_difference(timed, kinds)
        last = worst.differences()[-1]
        lines += [f"The largest whole-path difference at {corner} is {signed(last.difference * 1e12)} ps "
                  f"({signed(last.percent)} %), on the {worst.kind} path {code(worst.shipped.name)}.", ""]
    if failed:
        lines += [f"The full-netlist decks of these paths at {corner} failed them.", "",
                  "| Path | Kind | Reason |", "|---|---|---|"]
        for result in failed:
            lines.append(f"| {code(result.shipped.name)} | {result.kind} | {cell_text(result.full_failure)} |")
        lines.append("")
    else:
        lines += [f"No full-netlist deck failed its path at {corner}.", ""]
    for result in timed:
        lines += full_stage_lines(result)
    return lines


def full_stage_lines(result) -> list[str]:
    lines = [f"### {result.corner}, {result.kind}, {code(result.shipped.name)}, reduced against full", "",
             "| Pin | Edge | Reduced (ps) | Full (ps) | Difference (ps) | Difference (%) "
             "| Stage delay difference (%) | Replaced |",
             "|---|---|---:|---:|---:|---:|---:|---|"]
    for stage, row, replaced in zip(result.shipped.stages, result.differences(), result.replaced):
        named = ""
        if abs(row.delay_pct) > REPLACED_PCT:
            named = ", ".join(f"{code(instance)} ({cell}, {how})" for instance, cell, how in replaced) or "none"
        lines.append(f"| {code(f'{stage.instance}/{stage.output_pin}')} | {row.edge} | {ps(row.reduced)} "
                     f"| {ps(row.full)} | {signed(row.difference * 1e12)} | {signed(row.percent)} "
                     f"| {signed(row.delay_pct)} | {named} |")
    lines.append("")
    return lines


def render(results: list, gate, context: dict) -> str:
    """The Markdown text. context holds command, commit, date, corners (the gated ones), shipped_corners (every
    corner of the shipped Liberty's evidence, in the run's order), path_set, cells, design, sdc, paths_asked (of
    each kind), considered, per_endpoint, choice (per corner and kind), full (all or a count of each kind), sdf
    (the SDF checks) and shipped_when (the shipped Liberty's arcs with when, as cell, related pin, pin and
    timing sense). It may hold kinds (both where it does not), plots (the PNG of each gated corner and kind)
    and shipped_plots (the PNG of each corner and deck kind)."""
    kinds = check_context(context)
    corners, shipped = list(context["corners"]), list(context["shipped_corners"])
    check_results(results, context, kinds)
    check_gate(gate)
    plots = context.get("plots", {})

    lines = opening_lines(results, gate, context, kinds) + cell_lines(context)
    lines += [
        "# Paths by corner",
        "",
        "Each corner gives its setup paths first and then its hold paths. Arrivals run from the launch clock's "
        "threshold crossing at the register's CLK pin, and the stage count includes the launch register's CLK "
        "to Q. An error is the timer's figure less ngspice's, in percent of ngspice's, and ngspice's figure is "
        "the reduced deck's unless another deck is named. A relaxed stage has a side state other than its "
        "slowest, and the side move is the largest excursion of a side input from its held value, in percent of "
        "the supply. At a corner of the shipped Liberty's evidence alone the tables have no columns of ixcor's "
        "Liberty.",
        "",
        "The table of each path gives the arrival at every stage output with the shipped Liberty and in each of "
        "the three decks, the last of which is the capture pin's. Each delay error is the shipped Liberty's stage "
        "delay error against the deck to its left, and ixcor's errors are those of its arrival against the "
        "reduced deck. Where the arc of a stage has more than one side state that sensitises it, the table has a "
        "side state column, which names the side state used and its rank among the arc's side states, slowest "
        "first.",
        "",
        "Each histogram counts the stage delay errors, where a stage's delay runs from the output of the stage "
        "before (the launch stage's from the clock). A stage that several paths of one kind share, with the same "
        "pins and edges, is counted once, from the first of them. A bin holds the errors from its lower edge up "
        "to but not including its upper edge, except that the last bin inside the range also holds its upper "
        "edge.",
        "",
    ]
    for corner in shipped:
        gated = corner in corners
        lines += [f"## {corner}", ""]
        if not gated:
            lines += [f"At {corner} the paths were chosen and run for the shipped Liberty's figures alone, so they "
                      "are not timed with ixcor's Liberty, not gated and not run as full-netlist decks.", ""]
        for kind in kinds:
            here = [result for result in results if result.corner == corner and result.kind == kind]
            choice = context["choice"][corner][kind]
            lines += [f"### {kind.capitalize()} paths at {corner}", ""]
            lines += choice_lines(corner, kind, here, choice, context["paths_asked"])
            if kind == "setup" and gated:
                lines += cover_lines(corner, here, choice["covers"], context["considered"])
                lines += coverage_lines(corner, here, context["path_set"], context["cells"])
            lines += summary_lines(corner, kind, here, gated) + unsensitisable_lines(corner, kind, here)
            if gated:
                lines += histogram_lines(corner, kind, here, plots.get((corner, kind)))
            for result in here:
                if result.correlated:
                    lines += stage_lines(result)

    lines += shipped_lines(results, context, kinds)
    lines += sdf_lines(list(context["sdf"]), corners)
    lines += full_opening(context["full"])
    for corner in corners:
        here = [result for kind in kinds for result in results if result.corner == corner and result.kind == kind]
        lines += full_corner_lines(corner, here, kinds)
    return "\n".join(lines).rstrip("\n") + "\n"
