"""The mapped netlist read back, its logic over every input vector, and the vector pairs that sensitise a path."""

import re
from dataclasses import dataclass

import numpy as np

from . import cells

# inputs beyond this would make the exhaustive search too large to hold
MAX_INPUTS = 20

# backgrounds traced back into paths for each input bit, fewest switching nets first
TRACED = 400


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple  # (pin, net) in the cell's port order, output first

    @property
    def output(self):
        return self.pins[0][1]

    @property
    def inputs(self):
        return self.pins[1:]


@dataclass(frozen=True)
class Netlist:
    module: str
    inputs: tuple
    outputs: tuple
    instances: tuple

    def driver(self):
        found = {}
        for instance in self.instances:
            if instance.output in found or instance.output in self.inputs:
                raise PathError(f"net {instance.output} has more than one driver")
            found[instance.output] = instance
        return found

    def ordered(self):
        """Instances in an order where every driver comes before the instances it drives."""
        drivers = self.driver()
        known = set(self.inputs)
        order, waiting = [], list(self.instances)
        while waiting:
            ready = [instance for instance in waiting if all(net in known for _, net in instance.inputs)]
            if not ready:
                loose = sorted({net for instance in waiting for _, net in instance.inputs
                                if net not in known and net not in drivers})
                if loose:
                    raise PathError(f"net {loose[0]} has no driver")
                raise PathError(f"the netlist has a loop through {waiting[0].name}")
            for instance in ready:
                order.append(instance)
                known.add(instance.output)
            waiting = [instance for instance in waiting if instance not in ready]
        missing = [net for net in self.outputs if net not in known]
        if missing:
            raise PathError(f"output {missing[0]} has no driver")
        return tuple(order)


# reading the netlist

_PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*;\s*$")
_WIRE = re.compile(r"^\s*wire\s+(?:\[\d+:\d+\]\s+)?[A-Za-z_][A-Za-z0-9_]*\s*;\s*$")
_MODULE = re.compile(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*;\s*$")
_INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*;\s*$", re.S)
_CONNECTION = re.compile(r"\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)\s*\)\s*")


def _bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_verilog(text, where, cell_names):
    """A flat netlist as Yosys writes it with -noattr -noexpr; anything else is refused."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    statements = [part.strip() for part in text.split(";")]
    module, inputs, outputs, instances = None, [], [], []
    ended = False
    for statement in statements:
        if not statement:
            continue
        if ended:
            raise PathError(f"{where}: text after endmodule: {statement[:40]!r}")
        if statement.startswith("endmodule"):
            rest = statement[len("endmodule"):].strip()
            if rest:
                raise PathError(f"{where}: text after endmodule: {rest[:40]!r}")
            ended = True
            continue
        line = statement + ";"
        match = _MODULE.match(line)
        if match:
            if module is not None:
                raise PathError(f"{where}: more than one module")
            module = match.group(1)
            continue
        if module is None:
            raise PathError(f"{where}: {statement[:40]!r} before the module")
        match = _PORT.match(line)
        if match:
            direction, high, low, name = match.groups()
            (inputs if direction == "input" else outputs).extend(_bits(name, high, low))
            continue
        if _WIRE.match(line):
            continue
        match = _INSTANCE.match(line)
        if match:
            cell_name, name, body = match.groups()
            if cell_name not in cell_names:
                raise PathError(f"{where}: instance {name} is of {cell_name}, which is not in the library")
            cell = cells.cell(cell_name)
            connections = {}
            for part in body.split(","):
                pin = _CONNECTION.fullmatch(part)
                if not pin:
                    raise PathError(f"{where}: instance {name}: unparsed connection {part.strip()!r}")
                if pin.group(1) in connections:
                    raise PathError(f"{where}: instance {name} connects pin {pin.group(1)} twice")
                connections[pin.group(1)] = pin.group(2)
            wanted = (cell.output, *cell.inputs)
            if set(connections) != set(wanted):
                raise PathError(f"{where}: instance {name} connects {' '.join(sorted(connections))}, "
                                f"not the pins of {cell_name}")
            instances.append(Instance(name, cell_name, tuple((pin, connections[pin]) for pin in wanted)))
            continue
        raise PathError(f"{where}: unparsed statement {statement[:60]!r}")
    if module is None or not ended:
        raise PathError(f"{where}: no whole module")
    if not inputs or not outputs or not instances:
        raise PathError(f"{where}: the module has no inputs, outputs or instances")
    netlist = Netlist(module, tuple(inputs), tuple(outputs), tuple(instances))
    netlist.ordered()
    return netlist


# logic

def _evaluate(tree, values):
    kind, body = tree
    if kind == "pin":
        return values[body]
    if kind == "const":
        raise PathError("a cell function with a constant is not evaluated")
    if kind == "not":
        return ~_evaluate(body, values)
    results = [_evaluate(term, values) for term in body]
    found = results[0]
    for result in results[1:]:
        found = (found & result) if kind == "and" else (found | result) if kind == "or" else (found ^ result)
    return found


def simulate(netlist, vectors):
    """Every net's level (numpy bool) for each input vector; bit k of a vector is input k."""
    vectors = np.asarray(vectors, dtype=np.int64)
    levels = {net: ((vectors >> bit) & 1).astype(bool) for bit, net in enumerate(netlist.inputs)}
    for instance in netlist.ordered():
        function = cells.Function(cells.cell(instance.cell).function)
        levels[instance.output] = _evaluate(function.tree, {pin: levels[net] for pin, net in instance.inputs})
    return levels


# paths

@dataclass(frozen=True)
class Candidate:
    """A path and the vector pair that switches it: `before` and `after` differ in `start` alone."""

    start: str
    launch: str
    end: str
    edge: str
    nets: tuple  # start, then each stage's output
    stages: tuple  # (instance, cell, input pin) of each stage
    before: int
    after: int
    switching: int  # nets that change between the two vectors
    edges: tuple  # the edge of each net of `nets` under the pair

    @property
    def length(self):
        return len(self.stages)

    @property
    def cells(self):
        return tuple(sorted({cell for _, cell, _ in self.stages}))

    def rank(self):
        """Longest first, then the most kinds of cell, then the fewest switching nets."""
        return (-self.length, -len(self.cells), self.switching, self.start, self.end, self.launch, self.before)


def longest(candidates, edge):
    """Candidates ending on `edge` in rank order, whatever order they come in."""
    chosen = [candidate for candidate in candidates if candidate.edge == edge]
    return sorted(chosen, key=Candidate.rank)


def search(netlist, minimum=1):
    """Every distinct path that a single-input vector pair sensitises, with its best pair.

    A stage counts only when exactly one input of its instance lies in the switching input's fanout
    cone and that input switches. The side inputs then do not depend on the switching input and
    hold still, where a side input inside the cone can glitch even at a steady level. Paths of the
    two longest lengths are traced back, TRACED pairs an input at most, fewest switching nets first.
    """
    count = len(netlist.inputs)
    if count > MAX_INPUTS:
        raise PathError(f"{count} inputs are too many to search every vector pair")
    order = netlist.ordered()
    vectors = np.arange(2 ** count, dtype=np.int64)
    levels = simulate(netlist, vectors)
    nets = list(levels)
    index = {net: number for number, net in enumerate(nets)}
    table = np.stack([levels[net] for net in nets])
    outputs = [index[net] for net in netlist.outputs]

    best = {}
    for bit, start in enumerate(netlist.inputs):
        low = vectors[(vectors >> bit) & 1 == 0]
        high = low | (1 << bit)
        changed = table[:, low] != table[:, high]
        switching = changed.sum(axis=0)
        length = np.full(changed.shape, -1, dtype=np.int16)
        via = np.full(changed.shape, -1, dtype=np.int8)
        length[index[start]] = 0
        reached = {start}
        for instance in order:
            inside = [net in reached for _, net in instance.inputs]
            if not any(inside):
                continue
            reached.add(instance.output)
            if sum(inside) > 1:
                continue
            rows = [index[net] for _, net in instance.inputs]
            moved = changed[rows[0]].view(np.int8).copy()
            upstream = np.where(changed[rows[0]], length[rows[0]], -1)
            which = np.zeros(len(low), dtype=np.int8)
            for number, row in enumerate(rows[1:], start=1):
                moved += changed[row]
                upstream = np.where(changed[row], length[row], upstream)
                which = np.where(changed[row], np.int8(number), which)
            out = index[instance.output]
            good = changed[out] & (moved == 1) & (upstream >= 0)
            length[out] = np.where(good, upstream + 1, -1)
            via[out] = np.where(good, which, -1)

        reach = length[outputs]
        if reach.max() < minimum:
            continue
        top = reach.max()
        where_out, where_background = np.nonzero(reach >= max(minimum, top - 1))
        order_keys = (where_background, switching[where_background], -reach[where_out, where_background])
        picked = np.lexsort(order_keys)[:TRACED]
        instances = {instance.output: instance for instance in order}
        for position in picked:
            output = netlist.outputs[where_out[position]]
            column = where_background[position]
            path, stages, net = [output], [], output
            while net != start:
                instance = instances[net]
                pin, net = instance.inputs[via[index[net], column]]
                stages.append((instance.name, instance.cell, pin))
                path.append(net)
            path.reverse()
            stages.reverse()
            highs = tuple(bool(table[index[net], high[column]]) for net in path)
            for launch, before, after in (("rise", low[column], high[column]), ("fall", high[column], low[column])):
                edges = tuple("rise" if level == (launch == "rise") else "fall" for level in highs)
                candidate = Candidate(start, launch, output, edges[-1], tuple(path), tuple(stages), int(before),
                                      int(after), int(switching[column]), edges)
                key = (candidate.nets, launch)
                if key not in best or candidate.rank() < best[key].rank():
                    best[key] = candidate
    if not best:
        raise PathError(f"no vector pair sensitises a path of {minimum} stages or more")
    return sorted(best.values(), key=Candidate.rank)


def side_inputs(netlist, candidate):
    """(instance, pin, net) of every input of a path's stages that is not on the path."""
    by_name = {instance.name: instance for instance in netlist.instances}
    found = []
    for name, _, pin in candidate.stages:
        for other, net in by_name[name].inputs:
            if other != pin:
                found.append((name, other, net))
    return tuple(found)


def input_levels(netlist, vector):
    return {net: (vector >> bit) & 1 for bit, net in enumerate(netlist.inputs)}
