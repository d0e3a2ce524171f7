"""Liberty tables, ours and the kit's: reading them and interpolating them as STA does."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import cells


class TableError(Exception):
    pass


TABLE_NAMES = {
    ("delay", "rise"): "cell_rise",
    ("delay", "fall"): "cell_fall",
    ("transition", "rise"): "rise_transition",
    ("transition", "fall"): "fall_transition",
}

SIGMA_NAMES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


# interpolation

def interpolate(index_1, index_2, values, x, y, axes=("slew", "load"), extend=False):
    """Bilinear value at (x, y) in the index values, as STA reads a table.

    A point outside is refused, or with `extend` read on the end interval carried past the end, as
    OpenSTA does.
    """
    first = np.asarray(index_1, dtype=float)
    second = np.asarray(index_2, dtype=float)
    table = np.asarray(values, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or len(first) < 2 or len(second) < 2 \
            or table.shape != (len(first), len(second)):
        raise TableError(f"a table of shape {table.shape} does not match indices of {first.size} and "
                         f"{second.size} points")
    if np.any(np.diff(first) <= 0) or np.any(np.diff(second) <= 0):
        raise TableError("index values must rise")
    if extend and not (math.isfinite(x) and math.isfinite(y)):
        raise TableError(f"{axes[0]} {x!r} or {axes[1]} {y!r} is not a number")
    i = _interval(first, x, axes[0], extend)
    j = _interval(second, y, axes[1], extend)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def _interval(index, value, axis, extend=False):
    if not extend and not index[0] <= value <= index[-1]:
        raise TableError(f"{axis} {value:g} is outside the table's range {index[0]:g} to {index[-1]:g}")
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


@dataclass(frozen=True)
class Table:
    name: str
    where: str
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, slew, load):
        try:
            value = interpolate(self.index_1, self.index_2, self.values, slew, load)
        except TableError as problem:
            raise TableError(f"{self.where}: {problem}") from None
        if not value > 0:
            raise TableError(f"{self.where}: value {value:g} at slew {slew:g} ns, load {load:g} pF "
                                "is not positive")
        return value


# Liberty

# The kit writes a side condition as "(A1 * !A2)" where we write "A1&!A2", so conditions are
# compared as logic functions and not as text.
def _same_condition(first, second):
    if not first.strip() or not second.strip():
        return not first.strip() and not second.strip()
    one, other = cells.Function(first), cells.Function(second)
    pins = sorted(one.pins | other.pins)
    for levels in range(2 ** len(pins)):
        values = {pin: (levels >> bit) & 1 for bit, pin in enumerate(pins)}
        if one(values) != other(values):
            return False
    return True


class Library:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"Liberty file missing: {self.path}")
        try:
            self.group = parse_liberty(self.path.read_text())
        except Exception as problem:
            detail = str(problem).splitlines()[0] if str(problem) else type(problem).__name__
            raise TableError(f"{self.path} cannot be read as Liberty: {detail}") from None
        if self.group.group_name != "library":
            raise TableError(f"{self.path} holds no library group")
        self._cache = {}

        # samples are in ns and pF
        time_unit = self.attribute(self.group, "time_unit", "the library")
        load_unit = self.attribute(self.group, "capacitive_load_unit", "the library")
        if time_unit is None or _text(time_unit).strip() != "1ns":
            raise TableError(f"{self.path}: time_unit {time_unit!r} is not 1ns")
        if not isinstance(load_unit, list) or [str(item).strip().lower() for item in load_unit] != ["1", "pf"]:
            raise TableError(f"{self.path}: capacitive_load_unit {load_unit!r} is not (1, pf)")

    def attribute(self, group, key, where):
        try:
            return group.get_attribute(key)
        except AssertionError:
            raise TableError(f"{self.path}: {where} gives {key} more than once") from None

    def numbers(self, group, key, where):
        items = self.attribute(group, key, where)
        if items is None:
            return None
        if not isinstance(items, list):
            items = [items]
        rows = []
        for item in items:
            text = _text(item).replace("\\\n", " ")
            try:
                rows.append([float(word) for word in text.split(",")])
            except ValueError:
                raise TableError(f"{self.path}: {where} {key} has a value that is not a number: "
                                    f"{text.strip()!r}") from None
        return rows

    def cell_names(self):
        return [_text(group.args[0]) for group in self.group.get_groups("cell")]

    def header(self, key):
        """The value of a `Key: value` line of the file's opening comment, or None."""
        text = self.path.read_text()
        if not text.lstrip().startswith("/*"):
            return None
        comment = text[:text.find("*/")]
        for line in comment.splitlines():
            line = line.strip().lstrip("*").strip()
            if line.startswith(f"{key}:"):
                return line[len(key) + 1:].strip()
        return None

    def condition(self):
        found = []
        for key in ("nom_voltage", "nom_temperature"):
            value = self.attribute(self.group, key, "the library")
            if not finite(value):
                raise TableError(f"{self.path}: {key} {value!r} is not a number")
            found.append(float(value))
        return tuple(found)

    def timing(self, cell_name, pin, output, when):
        """The pin's timing group whose `when` is the arc's side condition, else its unconditioned one."""
        where = f"cell {cell_name}"
        found = self.group.get_groups("cell", cell_name)
        if len(found) != 1:
            raise TableError(f"{self.path}: {'no' if not found else 'more than one'} {where}")
        pins = found[0].get_groups("pin", output)
        if len(pins) != 1:
            raise TableError(f"{self.path}: {where} has {'no' if not pins else 'more than one'} pin {output}")

        groups = []
        for group in pins[0].get_groups("timing"):
            related = self.attribute(group, "related_pin", f"{where} pin {output} timing")
            if related is None:
                raise TableError(f"{self.path}: {where} pin {output} has a timing group with no related_pin")
            if _text(related) == pin:
                groups.append(group)
        if not groups:
            raise TableError(f"{self.path}: {where} has no timing from pin {pin} to {output}")
        conditioned, plain = [], []
        for group in groups:
            text = self.attribute(group, "when", f"{where} timing from {pin}")
            if text is None:
                plain.append(group)
                continue
            try:
                if when and _same_condition(_text(text), when):
                    conditioned.append(group)
            except cells.CellError as problem:
                raise TableError(f"{self.path}: {where} timing from {pin}: {problem}") from None
        for candidates, what in ((conditioned, f"when {when}"), (plain, "no when")):
            if len(candidates) > 1:
                raise TableError(f"{self.path}: {where} has {len(candidates)} timing groups from pin {pin} "
                                    f"with {what}")
            if candidates:
                return candidates[0]
        raise TableError(f"{self.path}: {where} has no timing from pin {pin} with when {when} "
                            "and no unconditioned one")

    def template(self, name, where):
        found = self.group.get_groups("lu_table_template", name)
        if len(found) != 1:
            raise TableError(f"{self.path}: {where} names template {name}, which is "
                                f"{'not defined' if not found else 'defined more than once'}")
        template = found[0]
        variables = [_text(self.attribute(template, key, f"template {name}")) for key in ("variable_1", "variable_2")]
        if variables != [SLEW_VARIABLE, LOAD_VARIABLE]:
            raise TableError(f"{self.path}: template {name} has variables {', '.join(variables)}, "
                                f"not {SLEW_VARIABLE}, {LOAD_VARIABLE}")
        return template

    def table(self, timing, name, where):
        found = timing.get_groups(name)
        if len(found) != 1:
            raise TableError(f"{self.path}: {where} has {'no' if not found else 'more than one'} {name} table")
        return self.table_group(found[0], f"{where} {name}", name)

    def table_group(self, group, where, name):
        if not group.args:
            raise TableError(f"{self.path}: {where} names no template")
        template = self.template(_text(group.args[0]), where)

        indices = []
        for key in ("index_1", "index_2"):
            rows = self.numbers(group, key, where)
            if rows is None:
                rows = self.numbers(template, key, f"template {_text(group.args[0])}")
            if rows is None:
                raise TableError(f"{self.path}: {where} has no {key}, nor has its template")
            if len(rows) != 1 or len(rows[0]) < 2:
                raise TableError(f"{self.path}: {where} {key} is not a list of two or more numbers")
            index = rows[0]
            if not all(math.isfinite(value) for value in index) or any(b <= a for a, b in zip(index, index[1:])):
                raise TableError(f"{self.path}: {where} {key} is not strictly increasing")
            indices.append(tuple(index))

        values = self.numbers(group, "values", where)
        shape = (len(indices[0]), len(indices[1]))
        if values is None or len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            raise TableError(f"{self.path}: {where} values do not form a {shape[0]} by {shape[1]} table "
                                "as its indices give")
        if not all(math.isfinite(value) for row in values for value in row):
            raise TableError(f"{self.path}: {where} values are not all finite")
        return Table(name, f"{self.path}: {where}", indices[0], indices[1], tuple(tuple(row) for row in values))

    def tables(self, cell_name, pin, output, when=""):
        """cell_rise, cell_fall, rise_transition and fall_transition of one arc."""
        key = (cell_name, pin, output, when)
        if key not in self._cache:
            timing = self.timing(cell_name, pin, output, when)
            where = f"cell {cell_name} timing from {pin}" + (f" (when {when})" if when else "")
            self._cache[key] = {name: self.table(timing, name, where) for name in TABLE_NAMES.values()}
        return self._cache[key]


    def sigma_tables(self, cell_name, pin, output, when=""):
        """Each ocv_sigma table of one arc by its sigma_type: early_and_late, or early and late."""
        timing = self.timing(cell_name, pin, output, when)
        where = f"cell {cell_name} timing from {pin}" + (f" (when {when})" if when else "")
        found = {}
        for name in SIGMA_NAMES:
            for group in timing.get_groups(name):
                kind = self.attribute(group, "sigma_type", f"{where} {name}")
                kind = "early_and_late" if kind is None else _text(kind).strip()
                if kind not in ("early", "late", "early_and_late"):
                    raise TableError(f"{self.path}: {where} {name} has sigma_type {kind!r}")
                tables = found.setdefault(name, {})
                if kind in tables:
                    raise TableError(f"{self.path}: {where} has more than one {name} of sigma_type {kind}")
                tables[kind] = self.table_group(group, f"{where} {name} ({kind})", name)
            sides = set(found.get(name, {}))
            if sides and sides not in ({"early_and_late"}, {"early", "late"}):
                raise TableError(f"{self.path}: {where} {name} has sigma types {', '.join(sorted(sides))}")
        return found


# the nldm stage's tables

def read_nldm(path):
    """One cell's tables at one corner, as the nldm stage wrote them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"nldm result missing: {path} (run 'abvar nldm')")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"nldm result {path} cannot be read: {error}") from None
    for key in ("cell", "corner", "slews", "loads", "arcs", "capacitance", "leakage"):
        if key not in data:
            raise TableError(f"nldm result {path} has no '{key}'")
    return data
