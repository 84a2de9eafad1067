"""Grids, bilinear interpolation as OpenSTA does it, and the slowest of several side states."""

import bisect
import math

import numpy as np


def geometric(first: float, last: float, count: int) -> list[float]:
    if not 0 < first < last or count < 2:
        raise ValueError(f"a geometric grid needs 0 < first < last and two points or more: {first}, {last}, {count}")
    return [float(value) for value in np.geomspace(first, last, count)]


def bilinear(index_1: list[float], index_2: list[float], values, x: float, y: float) -> float:
    """Bilinear value inside the grid, extrapolated linearly from the last interval outside it."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("interpolation needs two index values on each axis")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def slowest(candidates: dict[str, list[list[float]]]) -> tuple[list[list[float]], list[list[str]]]:
    """The greatest value at each point over several side states, and which state gave it."""
    if not candidates:
        raise ValueError("no side state to choose from")
    names = list(candidates)
    shape = np.array(candidates[names[0]]).shape
    for name in names:
        if np.array(candidates[name]).shape != shape:
            raise ValueError(f"side state {name} has a table of another shape")
    stack = np.array([candidates[name] for name in names], dtype=float)
    if not np.all(np.isfinite(stack)):
        raise ValueError("a side state's table holds a value that is not finite")
    choice = np.argmax(stack, axis=0)
    values = np.max(stack, axis=0)
    return values.tolist(), [[names[k] for k in row] for row in choice]


def slowest_states(measured: dict, percent: float = 0.0, picoseconds: float = 0.0) -> list:
    """States that, between them, come within the margin of the greatest value of each measured quantity.

    measured maps each side state to its values, in one fixed order of points and quantities.
    The margin is the larger of percent of that greatest value and picoseconds. States are
    taken greedily, first the one that comes within the margin at the most places not yet
    held, then on a tie the slower there. This need not give the smallest such set, and
    with no margin every state that is strictly slowest somewhere is kept.
    """
    if not measured:
        raise ValueError("no side state to choose from")
    lengths = {len(values) for values in measured.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("side states were measured at different points")
    if percent < 0 or picoseconds < 0:
        raise ValueError("a margin cannot be negative")
    states = list(measured)
    places = range(lengths.pop())
    greatest = [max(measured[state][k] for state in states) for k in places]
    near = {state: {k for k in places
                    if greatest[k] - measured[state][k] <= max(abs(greatest[k]) * percent / 100, picoseconds * 1e-12)}
            for state in states}

    def rank(state):
        held = near[state] & open_places
        return len(held), sum(measured[state][k] for k in held), -states.index(state)

    chosen, open_places = [], set(places)
    while open_places:
        best = max(states, key=rank)
        chosen.append(best)
        open_places -= near[best]
    return sorted(chosen)


def miss(table_value: float, simulated: float, percent: float, picoseconds: float) -> bool:
    """True where a table value misses a simulated one by more than the larger allowance."""
    allowed = max(abs(simulated) * percent / 100, picoseconds * 1e-12)
    return abs(table_value - simulated) > allowed


def midpoints(index: list[float]) -> list[float]:
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def insert(index: list[float], new: list[float]) -> list[float]:
    for value in [*index, *new]:
        if not math.isfinite(value):
            raise ValueError(f"index value {value} is not finite")
    merged = sorted(set(index) | set(new))
    for a, b in zip(merged, merged[1:]):
        if math.isclose(a, b, rel_tol=1e-9):
            raise ValueError(f"index values {a} and {b} are too close to keep apart")
    return merged


def second_difference(index: list[float], values: list[float], k: int) -> float:
    """The second derivative near interval k, from three neighbouring points."""
    if len(index) < 3:
        return 0.0
    first = min(max(k - 1, 0), len(index) - 3)
    x0, x1, x2 = index[first:first + 3]
    y0, y1, y2 = values[first:first + 3]
    return 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)


def blame(index_1: list[float], index_2: list[float], values, i: int, j: int) -> tuple[bool, bool]:
    """Which axes to split at table cell (i, j) whose centre misses.

    Bilinear interpolation at a cell's centre errs by about h1^2 f11 / 8 plus h2^2 f22 / 8,
    so the curvature of the neighbouring grid values along each axis tells which interval
    to halve. An axis is split when it carries at least a third of the estimated error.
    """
    columns = [[row[j] for row in values], [row[j + 1] for row in values]]
    curvature_1 = max(abs(second_difference(index_1, column, i)) for column in columns)
    curvature_2 = max(abs(second_difference(index_2, values[row], j)) for row in (i, i + 1))
    error_1 = (index_1[i + 1] - index_1[i]) ** 2 * curvature_1 / 8
    error_2 = (index_2[j + 1] - index_2[j]) ** 2 * curvature_2 / 8
    total = error_1 + error_2
    if total == 0:
        return True, True
    return error_1 >= total / 3, error_2 >= total / 3
