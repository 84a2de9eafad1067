"""The path correlation report: OpenSTA's timed setup and hold paths against their ngspice decks, as Markdown.

Each correlated path is shown with its whole-path arrival from its reduced deck, from OpenSTA with ixcor's
Liberty and from OpenSTA with the shipped Liberty, and then stage by stage. The per-stage delay errors of each
corner and kind are counted in text histograms and drawn in a PNG. The paths that also ran as full-netlist decks
are compared with their reduced decks in a section of their own. Only ixcor's whole-path error is gated.
"""

import math
from bisect import bisect_right
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..path.correlate import BOUND_PCT, KINDS, LEAST_PATHS, error_pct, from_clock
from ..path.deck import HELD, REDUCED
from ..path.model import PathError

LIBRARIES = ("ixcor", "shipped")
CONTEXT_KEYS = ("command", "commit", "date", "corners", "path_set", "cells", "design", "sdc", "paths_asked",
                "considered", "per_endpoint", "choice", "full")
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


# checks of what is rendered

def check_context(context: dict) -> list[str]:
    """The kinds of path the run asked for, in report order, after the context is checked."""
    missing = [key for key in CONTEXT_KEYS if key not in context]
    if missing:
        raise PathError(f"the report's context lacks {', '.join(missing)}")
    if not context["corners"]:
        raise PathError("the report's context names no corner")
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
    for corner in context["corners"]:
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
    return kinds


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


def check_results(results: list, corners: list[str], kinds: list[str], asked: int, full) -> None:
    if not results:
        raise PathError("no path results to report")
    for result in results:
        if result.corner not in corners:
            raise PathError(f"{result.shipped.name} is at corner {result.corner}, which the run does not name")
        if result.kind not in kinds:
            raise PathError(f"{result.shipped.name} at {result.corner} is a {result.kind!r} path, a kind the run "
                            "did not ask for")
        if result.kind != "setup" and getattr(result, "cover", None):
            raise PathError(f"{name(result)} was chosen for a cell, which only setup paths are")
        check_full(result)
        glitch = getattr(result, "glitch", None)
        if result.sensitisation.unsensitisable != (not result.correlated and not glitch):
            raise PathError(f"{result.corner} {result.shipped.name} is "
                            f"{'unsensitisable' if result.sensitisation.unsensitisable else 'sensitised'} "
                            f"but {'has' if result.correlated else 'lacks'} a deck")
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
        crossings(result)
    for corner in corners:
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
    corners = context["corners"]
    if context["commit"] is None:
        made = f"Written on {context['date']} (UTC). The commit is unknown."
    else:
        made = f"Written on {context['date']} (UTC) at commit {context['commit']}."
    where = (f"At {corners[0]}" if len(corners) == 1
             else f"At each of the corners {', '.join(corners[:-1])} and {corners[-1]}")
    listed = " and ".join(f"the {context['considered']} worst {LISTED[kind]}" for kind in kinds)
    if "hold" in kinds:
        arrival = ("The whole-path arrival of a path of either kind is measured from the launch clock's threshold "
                   "crossing at the register's CLK pin, in the deck and in OpenSTA alike, so a hold path's arrival "
                   "is short and mostly the launch register's CLK to Q.")
    else:
        arrival = ("The whole-path arrival is measured from the launch clock's threshold crossing at the "
                   "register's CLK pin, in the deck and in OpenSTA alike.")
    reduced = [result.deck for result in results if result.correlated]
    full = [result.full for result in results if result.full is not None]
    failed = sum(1 for result in results if result.full_failure)
    failures = (f" {plural(failed, 'more full-netlist deck', 'more full-netlist decks')} failed "
                f"{'its path' if failed == 1 else 'their paths'}." if failed else "")
    lines = [
        f"Generated by {code(context['command'])} for the design {code(context['design'])} with the constraints "
        f"{code(context['sdc'])}.",
        "",
        f"{made} {where}, OpenSTA listed {listed} between registers with the kit's shipped Liberty, at most "
        f"{context['per_endpoint']} an endpoint. ixcor took the paths of each kind in order of slack and "
        f"correlated up to {context['paths_asked']} of them, each the worst sensitisable path to an endpoint that "
        "no chosen path of its kind had, first only from launch registers that no such path had and then from "
        "any. Every path found unsensitisable is listed below. Each correlated path was timed again pin for pin "
        "with ixcor's Liberty and run as a reduced deck in ngspice, from the kit's plain netlists for the "
        "combinational cells and the Magic netlists for the registers, the netlists ixcor's Liberty was made "
        f"from. {arrival}",
        "",
        f"{cpu_sentence(reduced, 'reduced')} {cpu_sentence(full, 'full-netlist')}{failures}",
        "",
        f"The gate {'passed' if gate.passed else 'failed'}. It holds the whole-path arrival of every correlated "
        f"path with ixcor's Liberty within {BOUND_PCT:g} % of ngspice's in the reduced deck, needs at least "
        f"{LEAST_PATHS} correlated paths of each kind at each corner, and fails a path whose full-netlist deck "
        "failed it.",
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
        "The errors with the shipped Liberty are reported and not gated, because they measure the kit's tables "
        "rather than ixcor's. They are taken against the same decks, whose combinational cells lack the "
        "parasitics of the netlists the shipped tables were made from, so they hold that difference as well as "
        "the tables' own error, and so does the ngspice slack. The shipped Liberty against decks of extracted "
        "cells is not built (`unbuilt:paths:shipped-extracted`).",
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


def summary_lines(corner: str, kind: str, here: list) -> list[str]:
    correlated = [result for result in here if result.correlated]
    if not correlated:
        return [f"No {kind} path was correlated at {corner}.", ""]
    lines = [
        "| Path | Stages | ngspice (ns) | ixcor (ns) | ixcor error (%) | Shipped (ns) | Shipped error (%) "
        "| Shipped slack (ns) | ngspice slack (ns) | Relaxed stages | Side move (%) | Side net | Devices "
        "| CPU (s) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---|---:|---:|",
    ]
    for result in correlated:
        deck = result.deck
        shipped_slack = "none" if result.shipped.slack is None else ns(result.shipped.slack)
        slack = result.spice_slack
        relaxed = ", ".join(str(index) for index in result.sensitisation.relaxed) or "none"
        side_net = "none" if deck.side_net is None else code(deck.side_net)
        lines.append(
            f"| {code(result.shipped.name)} | {len(result.shipped.stages)} | {ns(result.spice_arrival)} "
            f"| {ns(from_clock(result.ours, result.ours.arrival))} | {signed(result.error_ours)} "
            f"| {ns(from_clock(result.shipped, result.shipped.arrival))} "
            f"| {signed(result.error_shipped)} | {shipped_slack} | {'none' if slack is None else ns(slack)} "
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
    drawn = f" `{plot}` draws both." if plot is not None else ""
    lines = [f"The per-stage delay errors of the {kind} paths at {corner} are counted below.{drawn}", ""]
    for library, title in (("ixcor", "ixcor's Liberty"), ("shipped", "the shipped Liberty")):
        errors = distinct_stage_errors(correlated, library)
        lines += [f"With {title}, over {plural(len(errors), 'distinct stage', 'distinct stages')}:", "", "```text",
                  *histogram(errors), "```", ""]
    return lines


def stage_lines(result) -> list[str]:
    lines = [f"#### {result.corner}, {result.kind}, {code(result.shipped.name)}", "",
             "| Pin | Edge | ngspice (ps) | ixcor (ps) | ixcor error (ps) | ixcor error (%) | Shipped (ps) "
             "| Shipped error (ps) | Shipped error (%) |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    crossings(result)
    for pin, edge, shipped, ours, spice in result.stage_rows():
        lines.append(
            f"| {code(pin)} | {edge} | {ps(spice)} | {ps(ours)} | {signed((ours - spice) * 1e12)} "
            f"| {signed(error_pct(ours, spice))} | {ps(shipped)} | {signed((shipped - spice) * 1e12)} "
            f"| {signed(error_pct(shipped, spice))} |")
    lines.append("")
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
    """The Markdown text. context holds command, commit, date, corners, path_set, cells, design, sdc,
    paths_asked (of each kind), considered, per_endpoint, choice (per corner and kind) and full (all or a
    count of each kind), and may hold kinds (both where it does not) and plots, the PNG of each corner and
    kind."""
    kinds = check_context(context)
    corners = list(context["corners"])
    check_results(results, corners, kinds, context["paths_asked"], context["full"])
    check_gate(gate)
    plots = context.get("plots", {})

    lines = opening_lines(results, gate, context, kinds) + cell_lines(context)
    lines += [
        "# Paths by corner",
        "",
        "Each corner gives its setup paths first and then its hold paths. Arrivals run from the launch clock's "
        "threshold crossing at the register's CLK pin, and the stage count includes the launch register's CLK "
        "to Q. An error is the timer's figure less ngspice's, in percent of ngspice's. A relaxed stage has a side "
        "state other than its slowest, and the side move is the largest excursion of a side input from its held "
        "value, in percent of the supply.",
        "",
        "The table of each path gives the arrival at every stage output, the last of which is the capture pin's, "
        "and its errors are those of the arrival at that pin.",
        "",
        "Each histogram counts the stage delay errors, where a stage's delay runs from the output of the stage "
        "before (the launch stage's from the clock). A stage that several paths of one kind share, with the same "
        "pins and edges, is counted once, from the first of them. A bin holds the errors from its lower edge up "
        "to but not including its upper edge, except that the last bin inside the range also holds its upper "
        "edge.",
        "",
    ]
    for corner in corners:
        lines += [f"## {corner}", ""]
        for kind in kinds:
            here = [result for result in results if result.corner == corner and result.kind == kind]
            choice = context["choice"][corner][kind]
            lines += [f"### {kind.capitalize()} paths at {corner}", ""]
            lines += choice_lines(corner, kind, here, choice, context["paths_asked"])
            if kind == "setup":
                lines += cover_lines(corner, here, choice["covers"], context["considered"])
                lines += coverage_lines(corner, here, context["path_set"], context["cells"])
            lines += summary_lines(corner, kind, here) + unsensitisable_lines(corner, kind, here)
            lines += histogram_lines(corner, kind, here, plots.get((corner, kind)))
            for result in here:
                if result.correlated:
                    lines += stage_lines(result)

    lines += full_opening(context["full"])
    for corner in corners:
        here = [result for kind in kinds for result in results if result.corner == corner and result.kind == kind]
        lines += full_corner_lines(corner, here, kinds)
    return "\n".join(lines).rstrip("\n") + "\n"
