# =============================================================================
# nuthatch/logic.py    cell functions, truth tables and timing arcs
# =============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nuthatch import ROOT, SynthesisError

CELLS_TABLE = ROOT / "cells.toml"
TOKEN       = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()])|(\S))")


class LogicError(SynthesisError):
    """A cell's function or its table entry cannot be read."""


# -----------------------------------------------------------------------------
# Expressions
# -----------------------------------------------------------------------------

# Liberty's operators ! & | ^ and parentheses, with the usual precedence
# (! over & over ^ over |). Anything else in a function is refused rather than
# guessed at, since the same string goes into Liberty and Verilog.

def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.group(3) is not None:
            raise LogicError(f"function {text!r}: unexpected {match.group(3)!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    if not found:
        raise LogicError("function is empty")
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise LogicError(f"function {self.text!r}: expected {expected or 'a term'}, found {token or 'the end'}")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() == "|":
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() == "&":
            self.take()
            tree = ("&", tree, self.unary())
        return tree

    def unary(self):
        token = self.peek()
        if token == "!":
            self.take()
            return ("!", self.unary())
        if token == "(":
            self.take()
            tree = self.either()
            self.take(")")
            return tree
        if token is None or token in "&|^)":
            raise LogicError(f"function {self.text!r}: expected a pin, found {token or 'the end'}")
        return ("pin", self.take())


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "!":
        inner = verilog(tree[1])
        return f"~{inner}" if tree[1][0] in ("pin", "!") else f"~({inner})"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


# -----------------------------------------------------------------------------
# Cell table
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Output:
    pin: str
    function: str
    enable: str | None

    @property
    def three_state(self):
        # Liberty's three_state names the condition for high impedance
        if self.enable is None:
            return None
        tree = parse(self.enable)
        if tree[0] == "pin":
            return f"!{self.enable}"
        if tree[0] == "!" and tree[1][0] == "pin":
            return tree[1][1]
        return f"!({self.enable})"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    drive: int
    noise_load_ff: float
    kit_cell: str
    description: str
    kit_pins: dict


def load_cells(path=CELLS_TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{path}: {error}") from error
    return {name: read_cell(name, entry, path) for name, entry in table.items()}


def read_cell(name, entry, path):
    def fail(message):
        raise LogicError(f"{path}: {name}: {message}")

    known = {"description", "inputs", "outputs", "drive", "noise_load_ff", "kit_cell", "kit_pins"}
    if not isinstance(entry, dict) or set(entry) - known or {"inputs", "outputs", "drive"} - set(entry):
        fail(f"needs inputs, outputs and drive, and only the keys {', '.join(sorted(known))}")
    inputs = entry["inputs"]
    if not isinstance(inputs, list) or not all(isinstance(pin, str) for pin in inputs) or len(set(inputs)) != len(inputs):
        fail("inputs must be a list of distinct pin names")
    if not isinstance(entry["drive"], int) or entry["drive"] < 1:
        fail("drive must be a whole number of at least 1")

    outputs = []
    for pin, spec in entry["outputs"].items() if isinstance(entry["outputs"], dict) else fail("outputs must be a table"):
        if not isinstance(spec, dict) or "function" not in spec or set(spec) - {"function", "enable"}:
            fail(f"output {pin} needs function and may have enable")
        output = Output(pin, spec["function"], spec.get("enable"))
        for text in filter(None, (output.function, output.enable)):
            unknown = names(parse(text)) - set(inputs)
            if unknown:
                fail(f"output {pin}: {', '.join(sorted(unknown))} is not an input")
        outputs.append(output)
    if not outputs:
        fail("has no output")

    # the kit cell's pin for each of ours, with ! where its sense is inverted;
    # an inverted output is one whose kit pin switches the other way
    kit_pins = entry.get("kit_pins", {})
    pins = set(inputs) | {output.pin for output in outputs}
    if kit_pins and (not isinstance(kit_pins, dict) or set(kit_pins) != pins
                     or not all(isinstance(value, str) and re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", value)
                                for value in kit_pins.values())):
        fail(f"kit_pins must name a kit pin, or !pin, for each of {', '.join(sorted(pins))}")
    return Cell(name, tuple(inputs), tuple(outputs), entry["drive"], float(entry.get("noise_load_ff", 0)),
                entry.get("kit_cell", ""), entry.get("description", ""), dict(kit_pins))


# -----------------------------------------------------------------------------
# Arcs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One input edge in one side state, and the output edge it causes."""
    related: str
    rising: bool
    side: tuple
    start: dict
    end: dict
    output_edge: str


@dataclass(frozen=True)
class Arc:
    """Every case of one related pin, output, arc kind and output edge."""
    output: str
    related: str
    kind: str
    output_edge: str
    cases: tuple


def states(pins):
    for values in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, values))


def output_state(output, values):
    if output.enable is not None and not evaluate(parse(output.enable), values):
        return "Z"
    return "1" if evaluate(parse(output.function), values) else "0"


def arcs(cell):
    found = {}
    for output in cell.outputs:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            for side in states(others):
                for rising in (True, False):
                    start = dict(side, **{related: not rising})
                    end = dict(side, **{related: rising})
                    before, after = output_state(output, start), output_state(output, end)
                    if before == after:
                        continue
                    if "Z" not in (before, after):
                        kind, edge = "combinational", "rise" if after == "1" else "fall"
                    elif before == "Z":
                        kind, edge = "three_state_enable", "rise" if after == "1" else "fall"
                    else:
                        kind, edge = "three_state_disable", "rise" if before == "0" else "fall"
                    case = Case(related, rising, tuple(sorted(side.items())), start, end, edge)
                    found.setdefault((output.pin, related, kind, edge), []).append(case)
    return [Arc(*key, tuple(cases)) for key, cases in found.items()]


def timing_sense(kind, cases):
    """Liberty's timing_sense for every case of one output, related pin and arc kind."""
    # A three-state arc's sense is that of the edge that enables or disables
    # it, whatever the driven value, as in the kit's own tri-state cells.
    if kind == "combinational":
        directions = {case.rising == (case.output_edge == "rise") for case in cases}
    else:
        directions = {case.rising for case in cases}
    if len(directions) > 1:
        return "non_unate"
    return "positive_unate" if directions.pop() else "negative_unate"
