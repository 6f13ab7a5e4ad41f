import itertools
import re
from dataclasses import dataclass
from functools import lru_cache

SENSES = ("positive_unate", "negative_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")

# hdll writes each three-state arc as two groups, one an output edge, with a when per data state
EDGE_SUFFIXES = ("_rise", "_fall")


def base_timing_type(timing_type):
    """The timing type of an arc whose groups a library splits by output edge, such as three_state_enable for
    three_state_enable_rise."""
    for suffix in EDGE_SUFFIXES:
        if timing_type and timing_type.startswith("three_state_") and timing_type.endswith(suffix):
            return timing_type[:-len(suffix)]
    return timing_type


_TOKEN = re.compile(r"\s+|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01](?![A-Za-z0-9_]))|(?P<operator>[!'&*|+^()])")
_AND = ("&", "*")
_OR = ("|", "+")
_STARTS_OPERAND = ("!", "(")


@dataclass(frozen=True)
class Arc:
    cell: str
    related_pin: str
    output: str
    timing_sense: str
    timing_type: str
    side_states: tuple[tuple[tuple[str, int], ...], ...]

    @property
    def edges(self):
        if self.timing_sense == "positive_unate":
            return ("rise", "fall")
        return ("fall", "rise")

    @property
    def key(self):
        return f"{self.related_pin}-{self.output}/{self.timing_sense}/{self.timing_type}"


def template_index(view, arc):
    """The sorted slews and loads of the template's timing group for the arc."""
    pin = view.pins[arc.output]
    timings = [t for t in pin.timings
               if t.related_pin == arc.related_pin and base_timing_type(t.timing_type) == arc.timing_type]
    matched = [t for t in timings if t.timing_sense == arc.timing_sense] or timings
    if not matched:
        raise ValueError(f"{view.name}: the template has no {arc.timing_type} timing group from "
                         f"{arc.related_pin} to {arc.output}, so {arc.key} has no index")
    if arc.timing_type != "combinational" and matched[0].timing_sense != arc.timing_sense:
        raise ValueError(f"{view.name}: the template writes {arc.related_pin} to {arc.output} "
                         f"{arc.timing_type} as {matched[0].timing_sense}, where the cell's three_state gives "
                         f"{arc.timing_sense}")
    # a library that splits the arc by output edge gives half of its tables in each group
    groups = matched if matched[0].timing_type != arc.timing_type else matched[:1]
    slews, loads = set(), set()
    for timing in groups:
        for table in timing.tables.values():
            slews.update(table.index_1)
            loads.update(table.index_2)
    if len(slews) < 2 or len(loads) < 2:
        raise ValueError(f"{view.name}: the template's index for {arc.key} has fewer than two points on an axis")
    return sorted(slews), sorted(loads)


# parser

def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ValueError(f"function {text!r}: unknown character {text[position]!r} at position {position}")
        if match["name"]:
            tokens.append(("name", match["name"]))
        elif match["constant"]:
            tokens.append(("constant", int(match["constant"])))
        elif match["operator"]:
            tokens.append(("operator", match["operator"]))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def fail(self, problem):
        raise ValueError(f"function {self.text!r}: {problem}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.disjunction()
        kind, value = self.peek()
        if kind is not None:
            self.fail(f"unexpected {value!r} after the expression")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if kind == "operator" and value in _AND:
                self.take()
            elif not (kind in ("name", "constant") or (kind == "operator" and value in _STARTS_OPERAND)):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == ("operator", "^"):
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == ("operator", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("operator", "("):
            tree = self.disjunction()
            if self.take() != ("operator", ")"):
                self.fail("unbalanced parenthesis")
            return tree
        if kind is None:
            self.fail("expression ends where an operand is expected")
        self.fail(f"operator {value!r} where an operand is expected")


@lru_cache(maxsize=None)
def parse(expression):
    if not isinstance(expression, str):
        raise ValueError(f"function {expression!r} is not a string")
    return _Parser(expression).parse()


def _value(tree, assignment, expression):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in assignment:
            raise ValueError(f"function {expression!r}: no value given for {tree[1]}")
        level = assignment[tree[1]]
        if level not in (0, 1):
            raise ValueError(f"function {expression!r}: {tree[1]} = {level!r} is not 0 or 1")
        return int(level)
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], assignment, expression)
    left = _value(tree[1], assignment, expression)
    right = _value(tree[2], assignment, expression)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def evaluate(expression, assignment: dict[str, int]) -> int:
    return _value(parse(expression), assignment, expression)


def variables(expression) -> list[str]:
    names = []
    pending = [parse(expression)]
    while pending:
        tree = pending.pop()
        if tree[0] == "name":
            if tree[1] not in names:
                names.append(tree[1])
        elif tree[0] != "constant":
            pending.extend(reversed(tree[1:]))
    return names


# arcs

def _checked_variables(cell, pin, attribute, expression, inputs):
    names = variables(expression)
    for name in names:
        if name not in inputs:
            raise ValueError(f"{cell.name} pin {pin.name}: {attribute} {expression!r} names {name}, "
                             "which is not an input of the cell")
    return names


def _assignments(pins):
    # The first pin is the most significant bit, which puts the states in the integer order of their bits.
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def _state(assignment):
    return tuple(sorted(assignment.items()))


def _data_arcs(cell, output, pin, sides):
    states = {sense: [] for sense in SENSES}
    for assignment in _assignments(sides):
        low = {**assignment, pin: 0}
        high = {**assignment, pin: 1}
        if output.three_state and (evaluate(output.three_state, low) or evaluate(output.three_state, high)):
            continue
        before = evaluate(output.function, low)
        after = evaluate(output.function, high)
        if before == after:
            continue
        sense = "positive_unate" if after > before else "negative_unate"
        states[sense].append(_state(assignment))
    return [Arc(cell.name, pin, output.name, sense, "combinational", tuple(states[sense]))
            for sense in SENSES if states[sense]]


def _enable_arcs(cell, output, pin, sides):
    # A pin whose high level disables the output enables it on a falling edge, so that enable arc is negative_unate.
    sense = None
    driven = {0: [], 1: []}
    for assignment in _assignments(sides):
        disabled_low = evaluate(output.three_state, {**assignment, pin: 0})
        disabled_high = evaluate(output.three_state, {**assignment, pin: 1})
        if disabled_low == disabled_high:
            continue
        sense = "negative_unate" if disabled_high else "positive_unate"
        active = {**assignment, pin: 1 - disabled_high}
        driven[evaluate(output.function, active)].append(_state(assignment))
    if sense is None:
        return []
    for level in (0, 1):
        if not driven[level]:
            raise ValueError(f"{cell.name} pin {output.name}: no state of the other inputs drives {level} while "
                             f"{pin} enables the output, so its three-state arcs have no {level} edge")
    opposite = SENSES[1 - SENSES.index(sense)]
    return [Arc(cell.name, pin, output.name, sense, "three_state_enable", _edge_pairs(sense, driven, 1)),
            Arc(cell.name, pin, output.name, opposite, "three_state_disable", _edge_pairs(opposite, driven, 0))]


def _edge_pairs(sense, driven, rising_level):
    """Side states of a three-state arc as pairs, one state for each output edge in the order of the arc's edges.

    An enable edge rises where the enabled output drives 1, and a disable edge rises (0 to Z) where it drove 0. The
    shorter list is repeated, so that every state is run and each point still holds one rising and one falling
    edge."""
    by_edge = {"rise": driven[rising_level], "fall": driven[1 - rising_level]}
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    count = max(len(by_edge[first]), len(by_edge[second]))
    return tuple((by_edge[first][number % len(by_edge[first])], by_edge[second][number % len(by_edge[second])])
                 for number in range(count))


def enable_text(cell, output):
    """The three_state of an output as its one enable pin, or that pin inverted."""
    tree = parse(output.three_state)
    inverted = tree[0] == "not"
    if inverted:
        tree = tree[1]
    if tree[0] != "name":
        raise ValueError(f"{cell.name} pin {output.name}: three_state {output.three_state!r} is not a single "
                         "enable pin, and char characterises only an output enabled by one pin")
    return f"!{tree[1]}" if inverted else tree[1]


def arcs_for(cell) -> list[Arc]:
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output" and pin.function is not None]

    arcs = []
    for output_index, output in enumerate(outputs):
        used = set(_checked_variables(cell, output, "function", output.function, inputs))
        enables = set()
        if output.three_state:
            enables = set(_checked_variables(cell, output, "three_state", output.three_state, inputs))
            enable_text(cell, output)
        ordered = [name for name in inputs if name in used | enables]

        for input_index, pin in enumerate(ordered):
            sides = [name for name in ordered if name != pin]
            found = []
            if pin in used:
                found += _data_arcs(cell, output, pin, sides)
            if pin in enables:
                found += _enable_arcs(cell, output, pin, sides)
            for arc in found:
                order = (output_index, input_index, SENSES.index(arc.timing_sense),
                         TIMING_TYPES.index(arc.timing_type))
                arcs.append((order, arc))

    return [arc for _, arc in sorted(arcs, key=lambda pair: pair[0])]


# power states

def input_states(cell):
    """Every state of the cell's inputs, each a tuple of (pin, level) in pin order, the first pin the most
    significant."""
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    return [tuple(assignment.items()) for assignment in _assignments(inputs)]


def output_level(output, assignment):
    """An output's level under an assignment of every input, None where its three_state disables it."""
    if output.three_state and evaluate(output.three_state, assignment):
        return None
    return evaluate(output.function, assignment)


def quiet_states(cell, pin):
    """The states of the other inputs in which the pin can rise and fall while no output switches: every output keeps
    its level, or stays disabled."""
    inputs = [name for name, found in cell.pins.items() if found.direction == "input"]
    outputs = [found for found in cell.pins.values() if found.direction == "output" and found.function is not None]
    sides = [name for name in inputs if name != pin]
    states = []
    for assignment in _assignments(sides):
        low, high = {**assignment, pin: 0}, {**assignment, pin: 1}
        if all(output_level(output, low) == output_level(output, high) for output in outputs):
            states.append(_state(assignment))
    return states


def when_text(states):
    """A Liberty when condition that holds in the given states, each a tuple of (pin, level)."""
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in state) for state in states]
    if not terms or any(not term for term in terms):
        raise ValueError(f"states {states} make no condition")
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)
