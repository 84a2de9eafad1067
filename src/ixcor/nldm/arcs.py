"""Timing arcs of a cell and the side states under which each one is measured.

Output functions are Liberty boolean strings, parsed here into expressions.
A combinational arc exists wherever the output depends on an input; a register
cell adds its clock-to-output arc and any clear or preset arcs from its ff group.
"""

import itertools
import string
from abc import ABC, abstractmethod
from dataclasses import dataclass, field

from ixcor import model


class FunctionError(ValueError):
    pass


class Expression(ABC):
    @abstractmethod
    def evaluate(self, assignment: dict[str, bool]) -> bool: ...

    @abstractmethod
    def names(self) -> set[str]: ...

    def variables(self) -> list[str]:
        return sorted(self.names())


@dataclass(frozen=True)
class Constant(Expression):
    value: bool

    def evaluate(self, assignment):
        return self.value

    def names(self):
        return set()


@dataclass(frozen=True)
class Variable(Expression):
    name: str

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise FunctionError(f"no value given for {self.name}")
        return bool(assignment[self.name])

    def names(self):
        return {self.name}


@dataclass(frozen=True)
class Not(Expression):
    operand: Expression

    def evaluate(self, assignment):
        return not self.operand.evaluate(assignment)

    def names(self):
        return self.operand.names()


@dataclass(frozen=True)
class Operation(Expression):
    operator: str
    operands: tuple[Expression, ...]

    def evaluate(self, assignment):
        values = [operand.evaluate(assignment) for operand in self.operands]
        if self.operator == "&":
            return all(values)
        if self.operator == "|":
            return any(values)
        return sum(values) % 2 == 1

    def names(self):
        return set().union(*(operand.names() for operand in self.operands))


OPERATORS = "!'&*|+^()"
NAME_CHARACTERS = set(string.ascii_letters + string.digits + "_")
AND = {"&", "*"}
OR = {"|", "+"}


def starts_operand(token: str | None) -> bool:
    return token is not None and (token not in OPERATORS or token in "!(")


def tokenize(text: str) -> list[tuple[str, int]]:
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in OPERATORS:
            tokens.append((char, position))
            position += 1
        elif char in NAME_CHARACTERS:
            start = position
            while position < len(text) and text[position] in NAME_CHARACTERS:
                position += 1
            word = text[start:position]
            if word[0].isdigit() and word not in ("0", "1"):
                raise FunctionError(f"{word!r} at {start} in {text!r} is neither a name nor 0 or 1")
            tokens.append((word, start))
        else:
            raise FunctionError(f"unknown character {char!r} at {position} in {text!r}")
    return tokens


class Parser:
    """Recursive descent over Liberty precedence: inversion, then ^, then AND, then OR."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self) -> str | None:
        if self.index < len(self.tokens):
            return self.tokens[self.index][0]
        return None

    def fail(self, expected: str):
        if self.index < len(self.tokens):
            token, position = self.tokens[self.index]
            raise FunctionError(f"expected {expected} at {position} in {self.text!r}, found {token!r}")
        raise FunctionError(f"expected {expected} at the end of {self.text!r}")

    def parse(self) -> Expression:
        expression = self.disjunction()
        if self.peek() is not None:
            self.fail("an operator")
        return expression

    def disjunction(self) -> Expression:
        operands = [self.conjunction()]
        while self.peek() in OR:
            self.index += 1
            operands.append(self.conjunction())
        return operands[0] if len(operands) == 1 else Operation("|", tuple(operands))

    def conjunction(self) -> Expression:
        operands = [self.exclusive()]
        while True:
            token = self.peek()
            if token in AND:
                self.index += 1
            # operands side by side are ANDed
            elif not starts_operand(token):
                break
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else Operation("&", tuple(operands))

    def exclusive(self) -> Expression:
        operands = [self.inversion()]
        while self.peek() == "^":
            self.index += 1
            operands.append(self.inversion())
        return operands[0] if len(operands) == 1 else Operation("^", tuple(operands))

    def inversion(self) -> Expression:
        if self.peek() == "!":
            self.index += 1
            return Not(self.inversion())
        expression = self.primary()
        while self.peek() == "'":
            self.index += 1
            expression = Not(expression)
        return expression

    def primary(self) -> Expression:
        token = self.peek()
        if token == "(":
            self.index += 1
            expression = self.disjunction()
            if self.peek() != ")":
                self.fail("')'")
            self.index += 1
            return expression
        if token is None or token in OPERATORS:
            self.fail("a name, 0, 1 or '('")
        self.index += 1
        if token in ("0", "1"):
            return Constant(token == "1")
        return Variable(token)


def parse_function(text: str) -> Expression:
    return Parser(text).parse()


SENSES = ("positive_unate", "negative_unate")


def side_states(function: Expression, pin: str, inputs: list[str]) -> dict[str, list[dict[str, bool]]]:
    """Assignments of the other inputs under which the output follows pin, grouped by timing_sense."""
    if pin not in inputs:
        raise ValueError(f"{pin} is not among the inputs {inputs}")
    unknown = [name for name in function.variables() if name not in inputs]
    if unknown:
        raise ValueError(f"function uses {unknown}, which are not among the inputs {inputs}")

    others = [name for name in inputs if name != pin]
    states = {sense: [] for sense in SENSES}
    for values in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, values))
        low = function.evaluate({**state, pin: False})
        high = function.evaluate({**state, pin: True})
        if high and not low:
            states["positive_unate"].append(state)
        elif low and not high:
            states["negative_unate"].append(state)
    return {sense: found for sense, found in states.items() if found}


@dataclass
class Arc:
    """One timing group to measure, with the side states that sensitise it.

    For register arcs output_edges runs parallel to side_states and names the
    output edge ("rise" or "fall") each state produces; the output starts at 0
    before a rise and at 1 before a fall. Combinational arcs leave it empty,
    since there both edges occur and follow from timing_sense.
    """

    output: str
    related_pin: str
    timing_sense: str
    timing_type: str
    side_states: list[dict[str, bool]]
    output_edges: list[str] = field(default_factory=list)


def input_names(cell: model.Cell) -> list[str]:
    return [pin.name for pin in cell.pins if pin.direction == "input"]


def output_functions(cell: model.Cell) -> list[tuple[str, Expression]]:
    outputs = []
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        if pin.function is None:
            raise ValueError(f"output {pin.name} of {cell.name} has no function")
        outputs.append((pin.name, parse_function(pin.function)))
    return outputs


def is_register_output(cell: model.Cell, name: str, function: Expression) -> bool:
    used = set(function.variables())
    inputs = set(input_names(cell))
    if used <= inputs:
        return False
    state = {cell.ff.state, cell.ff.state_inverted} if cell.ff else set()
    if used <= state:
        return True
    if used & state:
        raise NotImplementedError(f"output {name} of {cell.name} mixes ff state and inputs: {sorted(used)}")
    raise ValueError(f"output {name} of {cell.name} uses {sorted(used - inputs)}, neither inputs nor ff state")


def combinational_arcs(cell: model.Cell) -> list[Arc]:
    inputs = input_names(cell)
    arcs = []
    for output, function in output_functions(cell):
        if is_register_output(cell, output, function):
            continue
        for pin in inputs:
            for sense, states in side_states(function, pin, inputs).items():
                arcs.append(Arc(output, pin, sense, "combinational", states))
    return arcs


def conditions(arc: Arc, arcs: list[Arc]) -> tuple[str, str] | None:
    """The when and sdf_cond of a combinational timing group whose pin pair has a group of the other sense, and
    None for any other group.

    Two groups between one pin pair without a condition write two IOPATHs that an SDF reader cannot tell apart,
    so each is conditioned on its side states, which the two senses never share."""
    if arc.timing_type != "combinational":
        return None
    pair = [other for other in arcs if other.timing_type == "combinational" and other.output == arc.output
            and other.related_pin == arc.related_pin]
    if len(pair) == 1:
        return None
    if len({other.timing_sense for other in pair}) != len(pair):
        raise ValueError(f"{arc.related_pin} to {arc.output} has two groups of one sense")
    if not arc.side_states or any(not state for state in arc.side_states):
        raise ValueError(f"{arc.related_pin} to {arc.output} ({arc.timing_sense}) has a group of both senses "
                         "but no side input to tell them apart")
    terms, sdf_terms = [], []
    for state in arc.side_states:
        names = sorted(state)
        terms.append("&".join(name if state[name] else f"!{name}" for name in names))
        sdf_terms.append(" && ".join(f"{name} == 1'b{int(state[name])}" for name in names))
    if len(terms) == 1:
        return terms[0], sdf_terms[0]
    return " | ".join(terms), " || ".join(f"({term})" for term in sdf_terms)


def control_pin(cell: model.Cell, text: str, role: str) -> tuple[str, bool]:
    """The single input pin of an ff control expression and the level at which it is active."""
    expression = parse_function(text)
    names = expression.variables()
    if len(names) != 1:
        raise NotImplementedError(f"{role} of {cell.name} is {text!r}; only a single pin or its inverse is handled")
    pin = names[0]
    if pin not in input_names(cell):
        raise ValueError(f"{role} of {cell.name} names {pin}, which is not an input")
    low = expression.evaluate({pin: False})
    high = expression.evaluate({pin: True})
    if low == high:
        raise ValueError(f"{role} of {cell.name} is {text!r}, which does not depend on {pin}")
    return pin, high


def edge(before: bool, after: bool) -> str:
    return "rise" if after and not before else "fall"


def register_arcs(cell: model.Cell) -> list[Arc]:
    ff = cell.ff
    if ff is None:
        raise ValueError(f"{cell.name} has no ff group")

    clock, clock_active = control_pin(cell, ff.clocked_on, "clocked_on")
    clock_type = "rising_edge" if clock_active else "falling_edge"
    next_state = parse_function(ff.next_state)
    if not isinstance(next_state, Variable):
        raise NotImplementedError(
            f"next_state of {cell.name} is {ff.next_state!r}; only a single input pin is handled"
        )
    data = next_state.name
    if data not in input_names(cell) or data == clock:
        raise ValueError(f"next_state of {cell.name} names {data}, which is not a data input")

    # asynchronous controls held inactive
    controls = {}
    for text, role in ((ff.clear, "clear"), (ff.preset, "preset")):
        if text is not None:
            pin, active = control_pin(cell, text, role)
            controls[role] = (pin, active)
    inactive = {pin: not active for pin, active in controls.values()}

    arcs = []
    for output, function in output_functions(cell):
        if not is_register_output(cell, output, function):
            continue

        # output level for each stored state
        value = {
            stored: function.evaluate({ff.state: stored, ff.state_inverted: not stored})
            for stored in (False, True)
        }

        states, edges = [], []
        for stored in (False, True):
            if value[not stored] != value[stored]:
                states.append({data: stored, **inactive})
                edges.append(edge(value[not stored], value[stored]))
        if states:
            arcs.append(Arc(output, clock, "non_unate", clock_type, states, edges))

        # clear forces the state to 0, preset to 1, with the clock at either level and any data
        for role, (pin, active) in controls.items():
            stored = role == "preset"
            if value[not stored] == value[stored]:
                continue
            others = {name: level for name, level in inactive.items() if name != pin}
            output_edge = edge(value[not stored], value[stored])
            pin_edge = "rise" if active else "fall"
            sense = "positive_unate" if output_edge == pin_edge else "negative_unate"
            states = [{clock: clock_level, data: data_level, **others}
                      for clock_level in (False, True) for data_level in (False, True)]
            arcs.append(Arc(output, pin, sense, role, states, [output_edge] * len(states)))
    return arcs


def cell_arcs(cell: model.Cell) -> list[Arc]:
    arcs = combinational_arcs(cell)
    if cell.ff is not None:
        arcs += register_arcs(cell)
    return arcs
