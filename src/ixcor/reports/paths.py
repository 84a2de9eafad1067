"""The path correlation report: OpenSTA's timed paths against their reduced ngspice decks, as Markdown.

Each correlated path is shown with its whole-path arrival from ngspice, from OpenSTA with ixcor's Liberty
and from OpenSTA with the shipped Liberty, and then stage by stage. The per-stage delay errors of each
corner are counted in text histograms and drawn in a PNG. Only ixcor's whole-path error is gated.
"""

import math
from bisect import bisect_right
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..path.correlate import BOUND_PCT, LEAST_PATHS, error_pct, from_clock
from ..path.model import PathError

LIBRARIES = ("ixcor", "shipped")
CONTEXT_KEYS = ("command", "commit", "date", "corners", "path_set", "cells", "design", "sdc", "cpu_seconds",
                "paths_asked", "considered", "per_endpoint", "choice")
BAR_WIDTH = 40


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


# checks of what is rendered

def check_context(context: dict) -> None:
    missing = [key for key in CONTEXT_KEYS if key not in context]
    if missing:
        raise PathError(f"the report's context lacks {', '.join(missing)}")
    if not context["corners"]:
        raise PathError("the report's context names no corner")
    if not context["path_set"]:
        raise PathError("the report's context names no cell of the path set")


def check_results(results: list, corners: list[str], asked: int) -> None:
    if not results:
        raise PathError("no path results to report")
    for result in results:
        if result.corner not in corners:
            raise PathError(f"{result.shipped.name} is at corner {result.corner}, which the run does not name")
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
        crossings(result)
    for corner in corners:
        count = sum(1 for result in results if result.corner == corner and result.correlated
                    and not getattr(result, "cover", None))
        if count > asked:
            raise PathError(f"{count} paths correlated at {corner}, where {asked} were asked for")


def check_gate(gate) -> None:
    if not gate.lines:
        raise PathError("the gate gave no verdict line")
    failed = [line for line in gate.lines if line.startswith("FAIL")]
    if gate.passed and failed:
        raise PathError(f"the gate passed with a failing line: {failed[0]}")
    if not gate.passed and not failed:
        raise PathError("the gate failed without a failing line")


# sections

def opening_lines(results: list, gate, context: dict) -> list[str]:
    corners = context["corners"]
    decks = sum(1 for result in results if result.correlated)
    if context["commit"] is None:
        made = f"Written on {context['date']} (UTC). The commit is unknown."
    else:
        made = f"Written on {context['date']} (UTC) at commit {context['commit']}."
    where = (f"At {corners[0]}" if len(corners) == 1
             else f"At each of the corners {', '.join(corners[:-1])} and {corners[-1]}")
    lines = [
        f"Generated by {code(context['command'])} for the design {code(context['design'])} with the constraints "
        f"{code(context['sdc'])}.",
        "",
        f"{made} {where}, OpenSTA listed the {context['considered']} worst register-to-register setup paths "
        f"with the kit's shipped Liberty, at most {context['per_endpoint']} an endpoint. ixcor took them in order "
        f"of slack and correlated up to {context['paths_asked']}, each the worst sensitisable path to an endpoint "
        "that no chosen path had, first only from launch registers that no chosen path had and then from any. "
        "Every path found unsensitisable is listed below. Each correlated path was timed again pin for pin with "
        "ixcor's Liberty and run as a reduced deck in ngspice, from the kit's plain netlists for the "
        "combinational cells and the Magic netlists for the registers, the netlists ixcor's Liberty was made "
        f"from. The {plural(decks, 'deck', 'decks')} took {context['cpu_seconds']:.1f} CPU seconds of ngspice "
        "in all.",
        "",
        f"The gate {'passed' if gate.passed else 'failed'}. It holds the whole-path arrival of every correlated "
        f"path with ixcor's Liberty within {BOUND_PCT:g} % of ngspice's, and needs at least {LEAST_PATHS} "
        "correlated paths at each corner.",
        "",
        "```text",
        *gate.lines,
        "```",
        "",
        "ixcor's registers have no setup time yet, so OpenSTA calls the paths unconstrained with ixcor's Liberty "
        "and gives them no slack. Slack with ixcor's own setup is not built (`unbuilt:paths:own-slack`). Both slack "
        "columns below take the required time that OpenSTA computes with the shipped Liberty.",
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


def summary_lines(corner: str, here: list) -> list[str]:
    correlated = [result for result in here if result.correlated]
    if not correlated:
        return [f"No path was correlated at {corner}.", ""]
    lines = [
        "| Path | Stages | ngspice (ns) | ixcor (ns) | ixcor error (%) | Shipped (ns) | Shipped error (%) "
        "| Shipped slack (ns) | ngspice slack (ns) | Relaxed stages | Side move (%) | Side net | Devices "
        "| CPU (s) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---|---:|---:|",
    ]
    for result in correlated:
        deck = result.deck
        shipped_slack = "none" if result.shipped.slack is None else ns(result.shipped.slack)
        spice_slack = "none" if result.spice_slack is None else ns(result.spice_slack)
        relaxed = ", ".join(str(index) for index in result.sensitisation.relaxed) or "none"
        side_net = "none" if deck.side_net is None else code(deck.side_net)
        lines.append(
            f"| {code(result.shipped.name)} | {len(result.shipped.stages)} | {ns(result.spice_arrival)} "
            f"| {ns(from_clock(result.ours, result.ours.arrival))} | {signed(result.error_ours)} "
            f"| {ns(from_clock(result.shipped, result.shipped.arrival))} "
            f"| {signed(result.error_shipped)} | {shipped_slack} | {spice_slack} | {relaxed} "
            f"| {deck.side_move * 100:.1f} | {side_net} | {deck.devices} | {deck.cpu_seconds:.1f} |")
    lines.append("")
    return lines


def unsensitisable_lines(corner: str, here: list) -> list[str]:
    if not here:
        return []
    dropped = [result for result in here if result.sensitisation.unsensitisable]
    glitched = [result for result in here if getattr(result, "glitch", None)]
    lines = []
    if glitched:
        lines += [f"The decks of these paths at {corner} showed a glitch, so they do not time the path's own event. "
                  "Each was reported and another path chosen in its place:", "",
                  "| Path | Launch Q | Stages | Glitch |", "|---|---|---:|---|"]
        for result in glitched:
            lines.append(f"| {code(result.shipped.name)} | {result.shipped.stages[0].output_edge} "
                         f"| {len(result.shipped.stages)} | {cell_text(result.glitch)} |")
        lines.append("")
    if dropped:
        lines += [f"The unsensitisable paths at {corner}, in order of slack:", "",
                  "| Path | Launch Q | Stages | Shipped slack (ns) | Reason |", "|---|---|---:|---:|---|"]
        for result in dropped:
            slack = "none" if result.shipped.slack is None else ns(result.shipped.slack)
            lines.append(f"| {code(result.shipped.name)} | {result.shipped.stages[0].output_edge} "
                         f"| {len(result.shipped.stages)} | {slack} | {cell_text(result.sensitisation.reason)} |")
        lines.append("")
    return lines


def cover_lines(corner: str, here: list, covers: dict, considered: int) -> list[str]:
    """The paths chosen to run through a cell that no path of the main choice crossed."""
    if not covers:
        return []
    found = []
    for cell, name in covers.items():
        found.append(f"{cell} ({code(name)})" if name else f"{cell} (no path found)")
    return [f"For each cell of the netlist that no path of that choice ran through, OpenSTA listed up to "
            f"{considered} paths through its instances, and the worst sensitisable one whose deck did not glitch "
            f"was correlated too: {', '.join(found)}. Unsensitisable paths of those lists are counted and listed "
            "with the others.", ""]


def coverage_lines(corner: str, here: list, path_set: list[str], cells: dict) -> list[str]:
    """The path-set cells of the netlist that no correlated path runs through; a cell with no instance is
    named with the netlist's counts instead."""
    crossed = {stage.cell for result in here if result.correlated for stage in result.ours.stages}
    missed = [cell for cell in path_set if cell not in crossed and cells.get(cell, 0)]
    if not missed:
        return [f"Every cell of the netlist lies on a correlated path at {corner}.", ""]
    return [f"No correlated path at {corner} runs through {', '.join(missed)}, so the gate does not judge "
            f"{'its' if len(missed) == 1 else 'their'} tables there.", ""]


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


def histogram_lines(corner: str, here: list, plot: Path | None) -> list[str]:
    correlated = [result for result in here if result.correlated]
    if not correlated:
        return []
    drawn = f" `{plot}` draws both." if plot is not None else ""
    lines = [f"The per-stage delay errors at {corner} are counted below.{drawn}", ""]
    for library, title in (("ixcor", "ixcor's Liberty"), ("shipped", "the shipped Liberty")):
        errors = distinct_stage_errors(correlated, library)
        lines += [f"With {title}, over {plural(len(errors), 'distinct stage', 'distinct stages')}:", "", "```text",
                  *histogram(errors), "```", ""]
    return lines


def stage_lines(result) -> list[str]:
    lines = [f"### {result.corner}, {code(result.shipped.name)}", "",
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


def render(results: list, gate, context: dict) -> str:
    """The Markdown text. context holds command, commit, date, corners, path_set, cells, design, sdc,
    cpu_seconds and paths_asked, and may hold plots, the PNG of each corner."""
    check_context(context)
    corners = list(context["corners"])
    check_results(results, corners, context["paths_asked"])
    check_gate(gate)
    plots = context.get("plots", {})

    lines = opening_lines(results, gate, context) + cell_lines(context)
    lines += [
        "# Paths by corner",
        "",
        "Arrivals run from the launch clock's threshold crossing at the register's CLK pin, and the stage count "
        "includes the launch register's CLK to Q. An error is the timer's figure less ngspice's, in percent of "
        "ngspice's. A relaxed stage has a side state other than its slowest, and the side move is the largest "
        "excursion of a side input from its held value, in percent of the supply.",
        "",
        "The table of each path gives the arrival at every stage output, the last of which is the capture pin's, "
        "and its errors are those of the arrival at that pin.",
        "",
        "Each histogram counts the stage delay errors, where a stage's delay runs from the output of the stage "
        "before (the launch stage's from the clock). A stage that several paths share, with the same pins and "
        "edges, is counted once, from the first of them. A bin holds the errors from its lower edge up to but not "
        "including its upper edge, except that the last bin inside the range also holds its upper edge.",
        "",
    ]
    for corner in corners:
        here = [result for result in results if result.corner == corner]
        lines += [f"## {corner}", ""]
        choice = context["choice"].get(corner)
        if choice is None:
            raise PathError(f"the report's context has no choice of paths at {corner}")
        correlated = sum(1 for result in here if result.correlated)
        unsensitisable = sum(1 for result in here if result.sensitisation.unsensitisable)
        glitched = len(here) - correlated - unsensitisable
        lines += [f"OpenSTA listed {plural(choice['listed'], 'path', 'paths')}. "
                  f"{plural(unsensitisable, 'path was', 'paths were')} found unsensitisable, "
                  f"{plural(glitched, 'deck', 'decks')} glitched, "
                  f"{plural(correlated, 'path was', 'paths were')} correlated"
                  + (f" (fewer than the {context['paths_asked']} asked for)" if correlated < context["paths_asked"]
                     else "")
                  + f", and {plural(choice['not_chosen'], 'path was', 'paths were')} not chosen (an endpoint "
                  "already taken, a launch register already taken in the first pass, or the count reached).",
                  ""]
        lines += cover_lines(corner, here, choice.get("covers", {}), context["considered"])
        lines += coverage_lines(corner, here, context["path_set"], context["cells"])
        lines += summary_lines(corner, here) + unsensitisable_lines(corner, here)
        lines += histogram_lines(corner, here, plots.get(corner))
        for result in here:
            if result.correlated:
                lines += stage_lines(result)
    return "\n".join(lines).rstrip("\n") + "\n"
