"""Side states of a path stage, slowest first, measured by the characterisation engine itself.

Where an arc has more than one side state of its sense, the Liberty table holds the slowest, so a
deck must use that one where the circuit allows it. Each side state is simulated at the stage's
input slew and load as OpenSTA reports them, with either input edge first as in characterisation.
"""

from ..nldm.arcs import cell_arcs
from ..nldm.characterise import Case
from .model import PathError, Stage


def stage_arc(characteriser, stage: Stage):
    """The characterised arc that a stage runs through."""
    for arc in cell_arcs(characteriser.view):
        if (arc.timing_type == "combinational" and arc.related_pin == stage.input_pin
                and arc.output == stage.output_pin and arc.timing_sense == stage.sense):
            return arc
    raise PathError(f"{stage.cell} has no {stage.sense} arc from {stage.input_pin} to {stage.output_pin}")


def delays(characteriser, stage: Stage) -> list[float]:
    """The stage's delay under each side state of its arc, in the arc's order: the slower of the two
    histories, at the stage's input slew and load."""
    arc = stage_arc(characteriser, stage)
    point = (stage.input_slew, stage.load)
    found = []
    for state in range(len(arc.side_states)):
        slowest = None
        for first in ("rise", "fall"):
            case = Case(state, first)
            characteriser.measure(arc, case, [point], characteriser.window())
            value = characteriser.points[(id(arc), case)][point][f"cell_{stage.output_edge}"]
            slowest = value if slowest is None else max(slowest, value)
        found.append(slowest)
    return found


def slowest_first(characteriser, stage: Stage) -> list[dict[str, bool]]:
    """The arc's side states, slowest first; a single side state needs no run."""
    arc = stage_arc(characteriser, stage)
    if len(arc.side_states) == 1:
        return [dict(arc.side_states[0])]
    measured = delays(characteriser, stage)
    order = sorted(range(len(measured)), key=lambda index: (-measured[index], index))
    return [dict(arc.side_states[index]) for index in order]
