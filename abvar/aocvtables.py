"""AOCV derates from chain statistics, their playback checks and the AOCV table file."""

import functools
import math
import numbers
from pathlib import Path

import numpy as np
from scipy.stats import f as fisher


class AocvError(Exception):
    pass


SIDES = ("late", "early")
SIGN = {"late": +1.0, "early": -1.0}
SIGMAS = 3.0

# Two compositions whose ratios differ by less than this are a tie.
TIE = 1e-12

# worst_composition enumerates every composition, so a library and depth past this count is refused
MOST_COMPOSITIONS = 2_000_000


# checks of the inputs

def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise AocvError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise AocvError(f"{name} must be above 0, not {value}")
    return value


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise AocvError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _level(value, name):
    value = _real(value, name)
    if not 0 < value < 1:
        raise AocvError(f"{name} must lie between 0 and 1, not {value}")
    return value


def _side(side):
    if side not in SIDES:
        raise AocvError(f"unknown side {side!r}, expected late or early")
    return side


def _list(values, name):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) == 0:
        raise AocvError(f"{name} must be a non-empty list, not {values!r}")
    return list(values)


def _vector(values, name):
    return np.array([_real(value, name) for value in _list(values, name)])


# two-sample bound on a ratio of sigmas

def sigma_ratio_bound(count_a, count_b, level):
    """Bounds on sigma_A / sigma_B for two normal sample sets of the same true sigma.

    The ratio falls outside them with probability `level`, half on each side.
    """
    count_a = _count(count_a, "count_a", 2)
    count_b = _count(count_b, "count_b", 2)
    level = _level(level, "level")
    low = fisher.ppf(level / 2, count_a - 1, count_b - 1)
    high = fisher.ppf(1 - level / 2, count_a - 1, count_b - 1)
    return math.sqrt(low), math.sqrt(high)


def comparison_level(count, family=0.01):
    """The level of one comparison when `family` is split evenly over `count` of them."""
    count = _count(count, "count", 1)
    family = _level(family, "family")
    return family / count


# mixed paths

def composition_ratio(sigmas):
    """True margin over the margin single-cell tables give a path of these stage sigmas.

    It is 1 when every stage has the same sigma and grows with their spread.
    """
    found = _vector(sigmas, "sigmas")
    if np.any(found <= 0):
        raise AocvError(f"every stage sigma must be above 0, not {sigmas!r}")
    return float(math.sqrt(found.size) * math.sqrt(np.sum(found ** 2)) / np.sum(found))


@functools.lru_cache(maxsize=None)
def _count_vectors(parts, total):
    """Every way of putting `total` stages into `parts` cells, the first cell's count falling."""
    if parts == 1:
        return np.array([[total]], dtype=np.int64)
    blocks = []
    for first in range(total, -1, -1):
        rest = _count_vectors(parts - 1, total - first)
        blocks.append(np.column_stack([np.full(len(rest), first, dtype=np.int64), rest]))
    return np.vstack(blocks)


def worst_composition(cell_sigmas, depth):
    """s(N), the largest composition ratio of `depth` stages drawn from the cells, and its composition.

    `cell_sigmas` maps each cell to its single-stage sigma. Every multiset of stages is tried.
    Ratios within a relative 1e-12 of each other are a tie, and a tie goes to the composition
    that comes first among the sorted combinations with replacement of the sorted cell names,
    that is the one holding the most stages of the cell first in sorted order. The composition
    is returned as {cell: count} for the cells it holds.
    """
    if not isinstance(cell_sigmas, dict) or not cell_sigmas:
        raise AocvError(f"cell sigmas must be a non-empty mapping of cell to sigma, not {cell_sigmas!r}")
    depth = _count(depth, "depth", 1)
    names = sorted(cell_sigmas)
    if not all(isinstance(name, str) and name for name in names):
        raise AocvError(f"cell names must be non-empty strings, not {names!r}")
    sigmas = np.array([_positive(cell_sigmas[name], f"sigma of {name}") for name in names])
    if len(names) == 1:
        return 1.0, {names[0]: depth}

    total = math.comb(len(names) + depth - 1, depth)
    if total > MOST_COMPOSITIONS:
        raise AocvError(f"{len(names)} cells at depth {depth} make {total} compositions, "
                        f"more than the {MOST_COMPOSITIONS} enumerated")
    counts = _count_vectors(len(names), depth)
    ratios = np.sqrt(depth * (counts @ sigmas ** 2)) / (counts @ sigmas)
    largest = ratios.max()
    first = int(np.argmax(ratios >= largest * (1 - TIE)))
    composition = {name: int(count) for name, count in zip(names, counts[first]) if count}
    return float(ratios[first]), composition


# derates

def at_depth(depths, values, depth):
    """A table's value at `depth`, linear in depth between its entries and held at its first and last.

    This is how readers of the AOCV format take a depth that the table does not list.
    """
    depths = [_count(item, "table depth", 1) for item in _list(depths, "table depths")]
    if any(later <= earlier for earlier, later in zip(depths, depths[1:])):
        raise AocvError(f"table depths must rise, not {depths}")
    values = [_positive(item, "derate") for item in _list(values, "table values")]
    if len(values) != len(depths):
        raise AocvError(f"{len(depths)} table depths but {len(values)} values")
    depth = _count(depth, "depth", 1)

    if depth <= depths[0]:
        return values[0]
    if depth >= depths[-1]:
        return values[-1]
    upper = next(number for number, item in enumerate(depths) if item >= depth)
    low, high = depths[upper - 1], depths[upper]
    return values[upper - 1] + (values[upper] - values[upper - 1]) * (depth - low) / (high - low)


def derate(mu, sigma, nominal, side, scale=1.0, global_derate=1.0):
    """The written derate of one depth: the chain's margin mu ± 3 sigma − nominal scaled, times G."""
    side = _side(side)
    mu = _positive(mu, "mu")
    sigma = _real(sigma, "sigma")
    if sigma < 0:
        raise AocvError(f"sigma must not be negative, not {sigma}")
    nominal = _positive(nominal, "nominal")
    scale = _real(scale, "scale")
    if scale < 1:
        raise AocvError(f"scale must be at least 1, not {scale}")
    global_derate = _positive(global_derate, "global derate")
    if side == "late" and global_derate < 1:
        raise AocvError(f"a late global derate must be at least 1, not {global_derate}")
    if side == "early" and global_derate > 1:
        raise AocvError(f"an early global derate must be at most 1, not {global_derate}")

    margin = mu + SIGN[side] * SIGMAS * sigma - nominal
    found = global_derate * (1 + scale * margin / nominal)
    if found <= 0:
        raise AocvError(f"{side} derate comes out at {found}, from mu {mu}, sigma {sigma}, nominal {nominal} "
                        f"and scale {scale}")
    return found


# playback checks

def margin_check(added, own, low, high, widen=1.0, *, side):
    """The margin the derates add in STA over the chain's own Monte Carlo margin, held to [low, high·widen].

    The ratio is reported as None when the chain's own margin is zero or of the wrong sign for
    its side, and the check then fails.
    """
    side = _side(side)
    added = _real(added, "added margin")
    own = _real(own, "own margin")
    low = _positive(low, "low")
    high = _positive(high, "high")
    if low >= high:
        raise AocvError(f"low {low} must lie below high {high}")
    widen = _real(widen, "widen")
    if widen < 1:
        raise AocvError(f"widen must be at least 1, not {widen}")

    top = high * widen
    found = {"ratio": None, "low": low, "high": top, "passed": False, "reason": ""}
    if own == 0:
        found["reason"] = "the chain's own margin is zero"
    elif own * SIGN[side] < 0:
        found["reason"] = f"the chain's own margin {own} has the wrong sign for the {side} side"
    else:
        ratio = added / own
        found["ratio"] = ratio
        if ratio < low:
            found["reason"] = f"ratio {ratio:.4g} below {low:.4g}"
        elif ratio > top:
            found["reason"] = f"ratio {ratio:.4g} above {top:.4g}"
        else:
            found["passed"] = True
    return found


def relative_check(found, target, limit):
    """An arrival against its target, within `limit` of it either way; the error keeps its sign."""
    found = _positive(found, "arrival")
    target = _positive(target, "target arrival")
    limit = _positive(limit, "limit")
    error = found / target - 1
    return {"error": error, "limit": limit, "passed": abs(error) <= limit}


def global_check(derated, target, side):
    """The written derates, G included, must reach the global-and-local target late and stay under it early."""
    side = _side(side)
    derated = _positive(derated, "derated arrival")
    target = _positive(target, "target arrival")
    passed = derated >= target if side == "late" else derated <= target
    return {"excess": derated / target - 1, "passed": passed}


def predicted_sigma(delay_sigmas, transition_sigmas, slopes):
    """Sigma of a chain's delay to its last listed stage from the per-stage tables.

    A stage's own mismatch moves its delay and its output transition together, and the
    transition moves the next stage's delay by that stage's slope to input slew. The first
    slope is not used because the chain input is an ideal ramp.
    """
    delays = _vector(delay_sigmas, "delay sigmas")
    transitions = _vector(transition_sigmas, "transition sigmas")
    slopes = _vector(slopes, "slopes")
    if not delays.size == transitions.size == slopes.size:
        raise AocvError(f"{delays.size} delay sigmas, {transitions.size} transition sigmas and "
                        f"{slopes.size} slopes must have the same length")
    if np.any(delays < 0) or np.any(transitions < 0):
        raise AocvError("a sigma must not be negative")
    shares = delays.copy()
    shares[:-1] += slopes[1:] * transitions[:-1]
    return float(math.sqrt(np.sum(shares ** 2)))


# AOCV table file

OBJECT_TYPES = ("lib_cell",)
RF_TYPES = ("rise", "fall", "rise fall")
DELAY_TYPES = ("cell",)
DERATE_TYPES = ("late", "early")
PATH_TYPES = ("data", "clock", "clock data")

# The playback applies the derates to every cell delay, clock paths included.
PATH_TYPE = "clock data"

CHOICES = {
    "object_type": OBJECT_TYPES,
    "rf_type": RF_TYPES,
    "delay_type": DELAY_TYPES,
    "derate_type": DERATE_TYPES,
    "path_type": PATH_TYPES,
}
# file keys in the order they are written, and the name of each in a table
KEYS = ("object_type", "rf_type", "delay_type", "derate_type", "path_type", "object_spec", "depth", "table")
FIELDS = {"depth": "depths", "table": "values"}
COMMENT = "#"


def _spec(value):
    if not isinstance(value, str) or not value or value.split() != [value]:
        raise AocvError(f"object_spec must be one word such as library/cell, not {value!r}")
    return value


def _table(table):
    """One table checked and put in the form read_tables returns."""
    if not isinstance(table, dict):
        raise AocvError(f"a table must be a mapping, not {table!r}")
    known = {FIELDS.get(key, key) for key in KEYS}
    unknown = sorted(set(table) - known)
    if unknown:
        raise AocvError(f"unknown table fields {unknown}")
    missing = sorted(known - set(table) - {"path_type"})
    if missing:
        raise AocvError(f"table misses {missing}")

    found = {}
    for key, choices in CHOICES.items():
        value = table.get(key, PATH_TYPE) if key == "path_type" else table[key]
        if value not in choices:
            raise AocvError(f"{key} must be one of {list(choices)}, not {value!r}")
        found[key] = value
    found["object_spec"] = _spec(table["object_spec"])

    depths = [_count(depth, "depth", 1) for depth in _list(table["depths"], "depths")]
    if any(later <= earlier for earlier, later in zip(depths, depths[1:])):
        raise AocvError(f"depths must rise, not {depths}")
    values = [_positive(value, "derate") for value in _list(table["values"], "values")]
    if len(values) != len(depths):
        raise AocvError(f"{found['object_spec']}: {len(depths)} depths but {len(values)} values")
    found["depths"] = depths
    found["values"] = values
    return found


def write_tables(path, header_lines, tables):
    """Write `tables` in the AOCV table format, after `header_lines` as comments."""
    header = _list(header_lines, "header lines") if header_lines else []
    for line in header:
        if not isinstance(line, str) or line.splitlines() not in ([], [line]):
            raise AocvError(f"a header line must be one line of text, not {line!r}")
    checked = [_table(table) for table in _list(tables, "tables")]

    lines = [f"{COMMENT} {line}" if line else COMMENT for line in header]
    for table in checked:
        lines.append("")
        for key in KEYS:
            if key == "depth":
                value = " ".join(str(depth) for depth in table["depths"])
            elif key == "table":
                value = " ".join(f"{number:.4f}" for number in table["values"])
            else:
                value = table[key]
            lines.append(f"{key}: {value}")
    try:
        Path(path).write_text("\n".join(lines).lstrip("\n") + "\n")
    except OSError as problem:
        raise AocvError(f"{path}: cannot be written: {problem}") from None


def read_tables(path):
    """The header lines and tables of an AOCV file that write_tables wrote, read strictly."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise AocvError(f"{path}: cannot be read: {problem}") from None

    header = []
    tables = []
    current = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if line.startswith(COMMENT):
            if tables or current:
                raise AocvError(f"{where}: comments belong before the first table")
            comment = line[len(COMMENT):]
            header.append(comment[1:] if comment.startswith(" ") else comment)
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        value = value.strip()
        if not colon or key not in KEYS:
            raise AocvError(f"{where}: unknown key in {line!r}")
        if key in current:
            raise AocvError(f"{where}: {key} given twice in one table")
        if not value:
            raise AocvError(f"{where}: {key} has no value")
        current[key] = value
        if key == "table":
            tables.append(_parsed(current, where))
            current = {}
    if current:
        raise AocvError(f"{path}: the last table has no table line")
    if not tables:
        raise AocvError(f"{path}: holds no table")
    return header, tables


def _parsed(fields, where):
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise AocvError(f"{where}: table misses {missing}")
    table = {key: fields[key] for key in KEYS if key not in FIELDS}
    table["path_type"] = " ".join(table["path_type"].split())
    table["rf_type"] = " ".join(table["rf_type"].split())
    try:
        table["depths"] = [int(word) for word in fields["depth"].split()]
    except ValueError:
        raise AocvError(f"{where}: depth {fields['depth']!r} is not a list of integers") from None
    try:
        table["values"] = [float(word) for word in fields["table"].split()]
    except ValueError:
        raise AocvError(f"{where}: table {fields['table']!r} is not a list of numbers") from None
    try:
        return _table(table)
    except AocvError as problem:
        raise AocvError(f"{where}: {problem}") from None
