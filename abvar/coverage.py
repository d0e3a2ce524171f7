"""The coverage stage: μ ± 3σ of the global-and-local Monte Carlo against the corner tables."""

import datetime
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString
from scipy.stats import chi2

from . import cells, kit, liberty, resultfile


class CoverageError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    condition: str
    sign: float
    kit_corner: str
    mission_corner: str

    def bound(self, mu, sigma):
        return mu + self.sign * SIGMAS * sigma

    def bounded(self, ratio):
        return ratio <= 1 if self.name == "late" else ratio >= 1

    def worse(self, ratio, other):
        return ratio > other if self.name == "late" else ratio < other


SIGMAS = 3.0
CONFIDENCE = 0.95

LATE = Check("late", "hot", +1.0, "slow_1p08V_125C", "mission_hot")
EARLY = Check("early", "cold", -1.0, "fast_1p32V_m40C", "mission_cold")
CHECKS = {check.name: check for check in (LATE, EARLY)}
CHECK_AT = {check.condition: check for check in CHECKS.values()}

# the kit's Liberty, our own ngspice run of the kit's corner, our mission corner
COLUMNS = ("kit", "own", "mission")

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
TABLE_NAMES = {
    ("delay", "rise"): "cell_rise",
    ("delay", "fall"): "cell_fall",
    ("transition", "rise"): "rise_transition",
    ("transition", "fall"): "fall_transition",
}

SIGMA_NAMES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

VDD_TOLERANCE = 1e-6
TEMP_TOLERANCE = 0.05


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


# interpolation

def _interval(index, value, axis):
    if not index[0] <= value <= index[-1]:
        raise CoverageError(f"{axis} {value:g} is outside the table's range {index[0]:g} to {index[-1]:g}")
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(position, len(index) - 2)


def interpolate(index_1, index_2, values, slew, load):
    """Bilinear value at (slew, load); a point outside the indices is refused."""
    i = _interval(index_1, slew, "slew")
    j = _interval(index_2, load, "load")
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                 + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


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
        except CoverageError as problem:
            raise CoverageError(f"{self.where}: {problem}") from None
        if not value > 0:
            raise CoverageError(f"{self.where}: value {value:g} at slew {slew:g} ns, load {load:g} pF "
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
            raise CoverageError(f"Liberty file missing: {self.path}")
        try:
            self.group = parse_liberty(self.path.read_text())
        except Exception as problem:
            detail = str(problem).splitlines()[0] if str(problem) else type(problem).__name__
            raise CoverageError(f"{self.path} cannot be read as Liberty: {detail}") from None
        if self.group.group_name != "library":
            raise CoverageError(f"{self.path} holds no library group")
        self._cache = {}

        # samples are in ns and pF
        time_unit = self.attribute(self.group, "time_unit", "the library")
        load_unit = self.attribute(self.group, "capacitive_load_unit", "the library")
        if time_unit is None or _text(time_unit).strip() != "1ns":
            raise CoverageError(f"{self.path}: time_unit {time_unit!r} is not 1ns")
        if not isinstance(load_unit, list) or [str(item).strip().lower() for item in load_unit] != ["1", "pf"]:
            raise CoverageError(f"{self.path}: capacitive_load_unit {load_unit!r} is not (1, pf)")

    def attribute(self, group, key, where):
        try:
            return group.get_attribute(key)
        except AssertionError:
            raise CoverageError(f"{self.path}: {where} gives {key} more than once") from None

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
                raise CoverageError(f"{self.path}: {where} {key} has a value that is not a number: "
                                    f"{text.strip()!r}") from None
        return rows

    def condition(self):
        found = []
        for key in ("nom_voltage", "nom_temperature"):
            value = self.attribute(self.group, key, "the library")
            if not _finite(value):
                raise CoverageError(f"{self.path}: {key} {value!r} is not a number")
            found.append(float(value))
        return tuple(found)

    def timing(self, cell_name, pin, output, when):
        """The pin's timing group whose `when` is the arc's side condition, else its unconditioned one."""
        where = f"cell {cell_name}"
        found = self.group.get_groups("cell", cell_name)
        if len(found) != 1:
            raise CoverageError(f"{self.path}: {'no' if not found else 'more than one'} {where}")
        pins = found[0].get_groups("pin", output)
        if len(pins) != 1:
            raise CoverageError(f"{self.path}: {where} has {'no' if not pins else 'more than one'} pin {output}")

        groups = []
        for group in pins[0].get_groups("timing"):
            related = self.attribute(group, "related_pin", f"{where} pin {output} timing")
            if related is None:
                raise CoverageError(f"{self.path}: {where} pin {output} has a timing group with no related_pin")
            if _text(related) == pin:
                groups.append(group)
        if not groups:
            raise CoverageError(f"{self.path}: {where} has no timing from pin {pin} to {output}")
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
                raise CoverageError(f"{self.path}: {where} timing from {pin}: {problem}") from None
        for candidates, what in ((conditioned, f"when {when}"), (plain, "no when")):
            if len(candidates) > 1:
                raise CoverageError(f"{self.path}: {where} has {len(candidates)} timing groups from pin {pin} "
                                    f"with {what}")
            if candidates:
                return candidates[0]
        raise CoverageError(f"{self.path}: {where} has no timing from pin {pin} with when {when} "
                            "and no unconditioned one")

    def template(self, name, where):
        found = self.group.get_groups("lu_table_template", name)
        if len(found) != 1:
            raise CoverageError(f"{self.path}: {where} names template {name}, which is "
                                f"{'not defined' if not found else 'defined more than once'}")
        template = found[0]
        variables = [_text(self.attribute(template, key, f"template {name}")) for key in ("variable_1", "variable_2")]
        if variables != [SLEW_VARIABLE, LOAD_VARIABLE]:
            raise CoverageError(f"{self.path}: template {name} has variables {', '.join(variables)}, "
                                f"not {SLEW_VARIABLE}, {LOAD_VARIABLE}")
        return template

    def table(self, timing, name, where):
        found = timing.get_groups(name)
        if len(found) != 1:
            raise CoverageError(f"{self.path}: {where} has {'no' if not found else 'more than one'} {name} table")
        return self.table_group(found[0], f"{where} {name}", name)

    def table_group(self, group, where, name):
        if not group.args:
            raise CoverageError(f"{self.path}: {where} names no template")
        template = self.template(_text(group.args[0]), where)

        indices = []
        for key in ("index_1", "index_2"):
            rows = self.numbers(group, key, where)
            if rows is None:
                rows = self.numbers(template, key, f"template {_text(group.args[0])}")
            if rows is None:
                raise CoverageError(f"{self.path}: {where} has no {key}, nor has its template")
            if len(rows) != 1 or len(rows[0]) < 2:
                raise CoverageError(f"{self.path}: {where} {key} is not a list of two or more numbers")
            index = rows[0]
            if not all(math.isfinite(value) for value in index) or any(b <= a for a, b in zip(index, index[1:])):
                raise CoverageError(f"{self.path}: {where} {key} is not strictly increasing")
            indices.append(tuple(index))

        values = self.numbers(group, "values", where)
        shape = (len(indices[0]), len(indices[1]))
        if values is None or len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            raise CoverageError(f"{self.path}: {where} values do not form a {shape[0]} by {shape[1]} table "
                                "as its indices give")
        if not all(math.isfinite(value) for row in values for value in row):
            raise CoverageError(f"{self.path}: {where} values are not all finite")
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
                    raise CoverageError(f"{self.path}: {where} {name} has sigma_type {kind!r}")
                tables = found.setdefault(name, {})
                if kind in tables:
                    raise CoverageError(f"{self.path}: {where} has more than one {name} of sigma_type {kind}")
                tables[kind] = self.table_group(group, f"{where} {name} ({kind})", name)
            sides = set(found.get(name, {}))
            if sides and sides not in ({"early_and_late"}, {"early", "late"}):
                raise CoverageError(f"{self.path}: {where} {name} has sigma types {', '.join(sorted(sides))}")
        return found


def library_paths(build):
    """The Liberty file of every check and column."""
    lib = Path(build) / "lib"
    return {
        check.name: {
            "kit": kit.kit_liberty(check.kit_corner),
            "own": lib / f"{liberty.library_name(check.kit_corner)}.lib",
            "mission": lib / f"{liberty.library_name(check.mission_corner)}.lib",
        }
        for check in CHECKS.values()
    }


def load_libraries(build):
    return {name: {column: Library(path) for column, path in paths.items()}
            for name, paths in library_paths(build).items()}


def corner_of(check, column):
    return check.mission_corner if column == "mission" else check.kit_corner


# Monte Carlo result

def _require(condition, path, text):
    if not condition:
        raise CoverageError(f"{path}: {text}")


def _samples(values, count, path, where):
    _require(isinstance(values, list) and len(values) == count, path,
             f"{where} does not hold {count} samples")
    _require(all(_finite(value) for value in values), path, f"{where} holds a value that is not a finite number")
    return values


def read_mc(path):
    """build/mc.json, checked through every arc and point."""
    path = Path(path)
    content = resultfile.read_json(path, CoverageError, "mc")
    _require(isinstance(content, dict), path, "is not a table of the mc run")
    for key in ("command", "date", "seed_base", "samples", "models", "conditions", "arcs"):
        _require(key in content, path, f"has no '{key}'")
    count = content["samples"]
    _require(isinstance(count, int) and not isinstance(count, bool) and count >= 2, path,
             f"samples {count!r} is not a whole number of at least 2")
    _require(isinstance(content["seed_base"], int) and not isinstance(content["seed_base"], bool), path,
             f"seed_base {content['seed_base']!r} is not a whole number")
    models = content["models"]
    _require(isinstance(models, dict) and "file" in models and "section" in models, path,
             "models does not name a file and a section")

    conditions = content["conditions"]
    _require(isinstance(conditions, dict), path, "conditions is not a table")
    for name in CHECK_AT:
        _require(isinstance(conditions.get(name), dict), path, f"has no {name} condition")
        for key in ("vdd", "temp"):
            _require(_finite(conditions[name].get(key)), path,
                     f"{name} condition {key} {conditions[name].get(key)!r} is not a finite number")

    arcs = content["arcs"]
    _require(isinstance(arcs, list), path, "arcs is not a list")
    seen = set()
    for number, arc in enumerate(arcs):
        where = f"arc {number}"
        _require(isinstance(arc, dict), path, f"{where} is not a table")
        for key in ("cell", "pin", "output", "when", "label", "condition", "points"):
            _require(key in arc, path, f"{where} has no '{key}'")
        for key in ("cell", "pin", "output", "when", "label"):
            _require(isinstance(arc[key], str), path, f"{where} {key} {arc[key]!r} is not a string")
        where = f"arc {number} ({arc['cell']} {arc['label']})"
        if arc["when"].strip():
            try:
                cells.Function(arc["when"])
            except cells.CellError as problem:
                raise CoverageError(f"{path}: {where} when: {problem}") from None
        _require(isinstance(arc["condition"], str) and arc["condition"] in CHECK_AT, path,
                 f"{where} is at condition {arc['condition']!r}, not {' or '.join(CHECK_AT)}")
        _require((arc["cell"], arc["label"], arc["condition"]) not in seen, path,
                 f"{where} appears twice at the {arc['condition']} condition")
        seen.add((arc["cell"], arc["label"], arc["condition"]))
        _require(isinstance(arc["points"], list) and arc["points"], path, f"{where} has no points")
        for index, point in enumerate(arc["points"]):
            at = f"{where} point {index}"
            _require(isinstance(point, dict), path, f"{at} is not a table")
            for key in ("slew_ns", "load_pf"):
                _require(_finite(point.get(key)) and point[key] > 0, path,
                         f"{at} {key} {point.get(key)!r} is not a positive number")
            for edge in EDGES:
                _require(isinstance(point.get(edge), dict), path, f"{at} has no {edge} edge")
                for quantity in QUANTITIES:
                    _samples(point[edge].get(f"{quantity}_ns"), count, path, f"{at} {edge} {quantity}_ns")
    for name in CHECK_AT:
        _require(any(arc["condition"] == name for arc in arcs), path, f"has no arc at the {name} condition")
    return content


def check_conditions(mc, mc_path, libraries):
    """Every library must be at the supply and temperature that its column stands for."""
    for check in CHECKS.values():
        condition = mc["conditions"][check.condition]
        corner = kit.corner(check.kit_corner)
        expected = {"kit": (corner.vdd, corner.temp), "own": (corner.vdd, corner.temp),
                    "mission": (condition["vdd"], condition["temp"])}
        for column, library in libraries[check.name].items():
            vdd, temp = library.condition()
            want_vdd, want_temp = expected[column]
            if abs(vdd - want_vdd) > VDD_TOLERANCE or abs(temp - want_temp) > TEMP_TOLERANCE:
                source = f"the {check.condition} condition of {mc_path}" if column == "mission" else check.kit_corner
                raise CoverageError(f"{library.path} is at {vdd:g} V, {temp:g} C, but {source} is at "
                                    f"{want_vdd:g} V, {want_temp:g} C")


# statistics

@dataclass(frozen=True)
class Spread:
    samples: int
    mu: float
    sigma: float
    sigma_low: float
    sigma_high: float


def spread(samples):
    """Mean, sample standard deviation and its chi-square interval."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise CoverageError(f"need at least 2 samples for a standard deviation, got {values.size}")
    count = len(values)
    sigma = float(np.std(values, ddof=1))
    tail = (1 - CONFIDENCE) / 2
    low = sigma * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return Spread(count, float(np.mean(values)), sigma, low, high)


# comparison

def compare(mc, libraries):
    """Every arc, point, output edge and quantity of the mc run against the libraries given for its check."""
    rows = []
    for arc in mc["arcs"]:
        check = CHECK_AT[arc["condition"]]
        condition = mc["conditions"][arc["condition"]]
        tables = {column: library.tables(arc["cell"], arc["pin"], arc["output"], arc["when"])
                  for column, library in libraries[check.name].items()}
        for index, point in enumerate(arc["points"]):
            slew, load = point["slew_ns"], point["load_pf"]
            for edge in EDGES:
                for quantity in QUANTITIES:
                    name = TABLE_NAMES[quantity, edge]
                    result = spread(point[edge][f"{quantity}_ns"])
                    bound = check.bound(result.mu, result.sigma)
                    references = {}
                    for column, found in tables.items():
                        table_value = found[name].at(slew, load)
                        ratio = bound / table_value
                        references[column] = {"corner": corner_of(check, column), "table_ns": table_value,
                                              "ratio": ratio, "bounded": check.bounded(ratio)}
                    rows.append({
                        "cell": arc["cell"], "pin": arc["pin"], "output": arc["output"], "when": arc["when"],
                        "label": arc["label"], "condition": arc["condition"], "check": check.name,
                        "extrapolated": condition["temp"] < kit.KIT_TEMP_MIN,
                        "edge": edge, "quantity": quantity, "point": index, "slew_ns": slew, "load_pf": load,
                        "samples": result.samples, "mu_ns": result.mu, "sigma_ns": result.sigma,
                        "sigma_interval_ns": [result.sigma_low, result.sigma_high],
                        "bound_ns": bound,
                        "references": references,
                    })
    return rows


def worst(rows):
    """For every arc, condition, edge, quantity and column, the point with the largest late or smallest early ratio."""
    found = {}
    for row in rows:
        check = CHECKS[row["check"]]
        for column, reference in row["references"].items():
            key = (row["cell"], row["label"], row["condition"], row["edge"], row["quantity"], column)
            if key not in found or check.worse(reference["ratio"], found[key][1]["ratio"]):
                found[key] = (row, reference)
    return [{"cell": row["cell"], "label": row["label"], "condition": row["condition"], "check": row["check"],
             "edge": row["edge"], "quantity": row["quantity"], "column": column, "corner": reference["corner"],
             "point": row["point"], "slew_ns": row["slew_ns"], "load_pf": row["load_pf"],
             "ratio": reference["ratio"], "bounded": reference["bounded"], "row": row}
            for (*_, column), (row, reference) in found.items()]


def findings(worst_points):
    """Delay results that the kit's corner or our mission corner fails to bound, at their worst point."""
    found = []
    for entry in worst_points:
        if entry["quantity"] != "delay" or entry["column"] == "own" or entry["bounded"]:
            continue
        row = entry["row"]
        item = {key: row[key] for key in ("cell", "pin", "output", "when", "label", "condition", "check",
                                          "extrapolated", "edge", "point", "slew_ns", "load_pf", "samples",
                                          "mu_ns", "sigma_ns", "sigma_interval_ns", "bound_ns")}
        reference = row["references"][entry["column"]]
        item.update(reference=entry["column"], corner=reference["corner"], table_ns=reference["table_ns"],
                    ratio=reference["ratio"], derate=reference["ratio"])
        if entry["column"] == "kit" and "own" in row["references"]:
            own = row["references"]["own"]
            item["own"] = {"corner": own["corner"], "table_ns": own["table_ns"], "ratio": own["ratio"],
                           "bounded": own["bounded"]}
        found.append(item)
    return found


def global_derates(worst_points):
    """mission_hot: at least 1, the largest late delay ratio; mission_cold: at most 1, the smallest early one."""
    derates = {}
    for check in CHECKS.values():
        entries = [entry for entry in worst_points
                   if entry["check"] == check.name and entry["column"] == "mission" and entry["quantity"] == "delay"]
        if not entries:
            raise CoverageError(f"no delay compared with {check.mission_corner}, so its derate is unknown")
        extreme = entries[0]
        for entry in entries[1:]:
            if check.worse(entry["ratio"], extreme["ratio"]):
                extreme = entry
        derate = max(1.0, extreme["ratio"]) if check.name == "late" else min(1.0, extreme["ratio"])
        derates[check.mission_corner] = {
            "derate": derate,
            "worst_ratio": extreme["ratio"],
            "at": {key: extreme[key] for key in ("cell", "label", "edge", "point", "slew_ns", "load_pf")},
        }
    return derates


# report

def _ps(value_ns):
    return f"{value_ns * 1e3:.2f}"


def _point(entry):
    return f"{entry['slew_ns']:g} ns, {entry['load_pf']:g} pF"


def _check_text(item):
    text = f"{item['check']}, {item['condition']}"
    return text + " (extrapolated)" if item["extrapolated"] else text


def _sigma_text(item):
    low, high = item["sigma_interval_ns"]
    text = f"{_ps(item['sigma_ns'])} ({_ps(low)} to {_ps(high)})"
    return text + ", lacks global pmos muew" if item["edge"] == "rise" else text


def _seeds(mc):
    return f"seeds {mc['seed_base']} to {mc['seed_base'] + mc['samples'] - 1}"


def markdown(mc, command, date, found, derates, worst_points):
    models = mc["models"]
    hot, cold = mc["conditions"]["hot"], mc["conditions"]["cold"]
    lines = [
        f"Generated by `{command}` on {date.isoformat()} from the mc run `{mc['command']}` of {mc['date']} "
        f"({_seeds(mc)}, {mc['samples']} samples, models {models['file']} section {models['section']}). "
        "Edits are lost when the stage runs again.",
        "",
        "# Corner coverage",
        "",
        f"The global-and-local Monte Carlo gives μ and σ of every arc's delay and output transition at each point. "
        f"At the hot condition ({hot['vdd']:g} V, {hot['temp']:g} °C) we check μ + 3σ against the "
        f"{LATE.kit_corner} and {LATE.mission_corner} tables, and at the cold condition ({cold['vdd']:g} V, "
        f"{cold['temp']:g} °C) μ − 3σ against {EARLY.kit_corner} and {EARLY.mission_corner}. "
        "Each table is interpolated bilinearly at the sample point. The ratio is μ ± 3σ over the table value, so a "
        "late ratio above 1 or an early ratio below 1 is not bounded, and that ratio is the derate that would bound it. "
        "The own columns compare with our ngspice run of the kit's corner condition. A gap against the kit's table "
        "that does not show against our own run comes from a difference between our netlists and the kit's "
        "characterisation, not from the spread.",
        "",
        "The kit has global statistics only at tt, so μ ± 3σ here stands for the whole process spread around tt. "
        "The kit's stat file never varies the global pmos mobility (its muew line draws the same value for every seed), "
        "so σ of a rising output lacks that part and is marked so.",
        "",
    ]
    if cold["temp"] < kit.KIT_TEMP_MIN or hot["temp"] < kit.KIT_TEMP_MIN:
        lines += [f"Results below {kit.KIT_TEMP_MIN:g} °C are outside the range the kit's cards were fitted on "
                  "and are marked extrapolated.", ""]

    lines += ["## Findings", ""]
    if found:
        lines += [
            "Delays only, at the worst point of each arc and edge. Times in ps.",
            "",
            "| cell | arc | edge | check | worst point | μ | σ (95%) | μ ± 3σ | table | table value | ratio "
            "| derate | own run of the kit's corner | own ratio |",
            "|---|---|---|---|---|---:|---|---:|---|---:|---:|---:|---:|---:|",
        ]
        for item in found:
            own = item.get("own")
            own_cells = f"{_ps(own['table_ns'])} | {own['ratio']:.4f}" if own else "n/a | n/a"
            lines.append(
                f"| {item['cell']} | {item['label']} | {item['edge']} | {_check_text(item)} | {_point(item)} "
                f"| {_ps(item['mu_ns'])} | {_sigma_text(item)} | {_ps(item['bound_ns'])} | {item['corner']} "
                f"| {_ps(item['table_ns'])} | {item['ratio']:.4f} | {item['derate']:.4f} | {own_cells} |")
    else:
        lines.append("Every delay is bounded by the kit's corners and by our mission corners.")
    lines.append("")

    lines += [
        "## Global derates",
        "",
        "Each mission corner's AOCV derates are multiplied by its global derate.",
        "",
        "| mission corner | check | derate | worst ratio | at |",
        "|---|---|---:|---:|---|",
    ]
    for check in CHECKS.values():
        entry = derates[check.mission_corner]
        at = entry["at"]
        lines.append(f"| {check.mission_corner} | {check.name} | {entry['derate']:.4f} | {entry['worst_ratio']:.4f} "
                     f"| {at['cell']} {at['label']} {at['edge']}, {_point(at)} |")
    lines.append("")

    lines += [
        "## Every arc",
        "",
        "Worst ratio of each arc and output edge over its points, bounded or not. Transitions are reported "
        "and do not enter the derates.",
        "",
        "| cell | arc | edge | check | delay kit | delay own | delay mission | transition kit | transition own "
        "| transition mission |",
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    table = {}
    for entry in worst_points:
        key = (entry["cell"], entry["label"], entry["condition"], entry["edge"])
        table.setdefault(key, {"row": entry["row"]})[entry["quantity"], entry["column"]] = entry
    for (cell_name, label, _, edge), ratios in table.items():
        values = []
        for quantity in QUANTITIES:
            for column in COLUMNS:
                entry = ratios.get((quantity, column))
                if entry is None:
                    values.append("n/a")
                else:
                    values.append(f"{entry['ratio']:.4f}" + ("" if entry["bounded"] else " (not bounded)"))
        lines.append(f"| {cell_name} | {label} | {edge} | {_check_text(ratios['row'])} | {' | '.join(values)} |")
    lines.append("")
    return "\n".join(lines)


# stage

def _mc_summary(mc, path):
    summary = {"path": str(path)}
    for key in ("study", "command", "date", "mission", "models", "seed_base", "samples", "subset", "transient"):
        if key in mc:
            summary[key] = mc[key]
    summary["seeds"] = [mc["seed_base"], mc["seed_base"] + mc["samples"] - 1]
    return summary


def run(build, report="reports/coverage.md", command="abvar coverage"):
    build = Path(build)
    out = build / "coverage.json"
    out.unlink(missing_ok=True)

    mc_path = build / "mc.json"
    mc = read_mc(mc_path)
    libraries = load_libraries(build)
    check_conditions(mc, mc_path, libraries)

    rows = compare(mc, libraries)
    worst_points = worst(rows)
    found = findings(worst_points)
    derates = global_derates(worst_points)

    date = datetime.date.today()
    content = {
        "command": command,
        "date": date.isoformat(),
        "mc": _mc_summary(mc, mc_path),
        "conditions": {name: {"vdd": condition["vdd"], "temp": condition["temp"],
                              "extrapolated": condition["temp"] < kit.KIT_TEMP_MIN}
                       for name, condition in mc["conditions"].items() if name in CHECK_AT},
        "libraries": {name: {column: str(path) for column, path in paths.items()}
                      for name, paths in library_paths(build).items()},
        "global_derates": {corner: entry["derate"] for corner, entry in derates.items()},
        "global_derate_sources": derates,
        "findings": found,
        "worst": [{key: value for key, value in entry.items() if key != "row"} for entry in worst_points],
        "comparisons": rows,
    }
    out.write_text(json.dumps(content, indent=1, allow_nan=False))
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(mc, command, date, found, derates, worst_points))
    return content
