"""Cells, their logic functions, sensitising side states and extracted netlists."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class CellError(Exception):
    pass


# Liberty function expressions

class _Parser:
    token = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = self.token.match(text, position)
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", constant == "1"))
            elif symbol in "!'*&+|^()":
                self.tokens.append(("op", symbol))
            else:
                raise CellError(f"cannot read function '{self.text}' at '{symbol}'")
            position = match.end()
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        tree = self.parse_or()
        if self.position != len(self.tokens):
            raise CellError(f"cannot read function '{self.text}': trailing {self.peek()[1]!r}")
        return tree

    # Liberty binds ^ tighter than & and &, tighter than |
    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self.take()
                terms.append(self.parse_xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                terms.append(self.parse_xor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", terms)

    def parse_xor(self):
        terms = [self.parse_not()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.parse_not())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise CellError(f"cannot read function '{self.text}': unbalanced parenthesis")
            return tree
        raise CellError(f"cannot read function '{self.text}': unexpected {value!r}")


def _evaluate(tree, values):
    kind, body = tree
    if kind == "pin":
        if body not in values:
            raise CellError(f"function names pin {body}, which has no value")
        return bool(values[body])
    if kind == "const":
        return body
    if kind == "not":
        return not _evaluate(body, values)
    results = [_evaluate(term, values) for term in body]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    return sum(results) % 2 == 1


def _pins_of(tree, found):
    kind, body = tree
    if kind == "pin":
        found.add(body)
    elif kind == "not":
        _pins_of(body, found)
    elif kind in ("and", "or", "xor"):
        for term in body:
            _pins_of(term, found)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = _pins_of(self.tree, set())

    def __call__(self, values):
        return _evaluate(self.tree, values)


def condition(values):
    """Liberty `when` string for a dict of pin levels, in the dict's order."""
    return "&".join(pin if level else f"!{pin}" for pin, level in values.items())


# cells

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    max_capacitance: float  # pF, top of the load index

    @property
    def ports(self):
        return (self.output, *self.inputs, "VDD", "VSS")

    def logic(self, values):
        return Function(self.function)(values)

    def states(self):
        """Every input vector, in counting order with the first input most significant."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple  # ((pin, level), ...) for the other inputs
    positive: bool

    @property
    def side_values(self):
        return dict(self.side)

    @property
    def when(self):
        return condition(self.side_values)

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def label(self):
        side = "".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.pin}-{self.output}" + (f"-{side}" if side else "")


def arcs(cell):
    """Sensitising arcs of a cell: one per input pin and side state that makes the output follow it."""
    function = Function(cell.function)
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = function({**dict(side), pin: 0})
            high = function({**dict(side), pin: 1})
            if low != high:
                found.append(Arc(cell.name, pin, cell.output, side, positive=high))
    return found


def unate_sense(arc_group):
    senses = {arc.positive for arc in arc_group}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


# Load index tops follow the kit's max_capacitance for each drive strength.
CELLS = {
    cell.name: cell
    for cell in (
        Cell("sg13g2_buf_1", ("A",), "X", "A", 0.3),
        Cell("sg13g2_buf_2", ("A",), "X", "A", 0.6),
        Cell("sg13g2_inv_8", ("A",), "Y", "!A", 2.4),
        Cell("sg13g2_nand3_1", ("A", "B", "C"), "Y", "!(A&B&C)", 0.3),
        Cell("sg13g2_nor2b_1", ("A", "B_N"), "Y", "!(A|!B_N)", 0.3),
        Cell("sg13g2_a21oi_2", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)", 0.6),
        Cell("sg13g2_mux2_1", ("A0", "A1", "S"), "X", "(!S&A0)|(S&A1)", 0.3),
        Cell("sg13g2_xor2_1", ("A", "B"), "X", "A^B", 0.3),
    )
}

CI_SAMPLE = ("sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2b_1")
FULL = tuple(CELLS)


def cell(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}'")
    return CELLS[name]


# extracted netlists

def read_netlist(path, name):
    """Port order of subcircuit `name` in an extracted netlist; refuses a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"netlist missing: {path} (run 'abvar extract')")
    text = path.read_text(errors="replace")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = 0
    ended = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2 or words[1] != name:
                continue
            ports = tuple(words[2:])
        elif ports is not None and key == ".ends":
            ended = True
            break
        elif ports is not None and key[0] in "xm":
            devices += 1
    if ports is None:
        raise CellError(f"netlist {path} has no subcircuit {name}")
    if not ended:
        raise CellError(f"netlist {path}: subcircuit {name} has no .ends")
    if devices == 0:
        raise CellError(f"netlist {path}: subcircuit {name} has no transistor")
    return ports


def check_ports(cell_def, ports, path=""):
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"netlist {path} lists port {' '.join(repeated)} of {cell_def.name} more than once")
    if set(ports) != set(cell_def.ports):
        raise CellError(
            f"netlist {path} ports {' '.join(ports)} do not match {cell_def.name} ({' '.join(cell_def.ports)})"
        )
