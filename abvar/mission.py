"""Mission profiles: supply, mounting, activity and the die's cell mix, read from TOML."""

import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path
from types import MappingProxyType

from . import cells, sampleplan


class MissionError(Exception):
    pass


# decimal exponents of the prefixes we read
PREFIXES = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "µ": -6, "μ": -6, "m": -3, "k": 3, "M": 6, "G": 9}

# key: (unit spellings, prefixes allowed, decimal exponent of the unit)
QUANTITIES = {
    "vdd_nominal": (("V",), ("", "m"), 0),
    "vdd_tolerance": (("%",), ("",), -2),
    "ambient_hot": (("C", "°C"), ("",), 0),
    "ambient_cold": (("C", "°C"), ("",), 0),
    "theta_j": (("K/W",), ("",), 0),
    "other_power": (("W",), ("", "m", "u", "µ", "μ"), 0),
    "wire_load": (("F",), ("", "f", "p"), 0),
    "frequency": (("Hz",), ("", "k", "M", "G"), 0),
    "tolerance": (("K",), ("", "m"), 0),
}
INTEGERS = ("logic_depth", "max_iterations")
REQUIRED = ("vdd_nominal", "vdd_tolerance", "ambient_hot", "ambient_cold", "theta_j", "logic_depth",
            "activity", "other_power", "wire_load", "tolerance", "max_iterations", "path_cells", "instances")
# the full run's sample count and seed base, over the sample plan's
OVERRIDES = ("samples", "seed_base")
OPTIONAL = ("frequency",) + OVERRIDES
FROM_DELAY = "from_delay"

_QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([^\d\s.+-].*?)\s*$")


@dataclass(frozen=True)
class Mission:
    vdd_nominal: float          # V
    vdd_tolerance: float        # fraction of vdd_nominal
    ambient_hot: float          # °C
    ambient_cold: float         # °C
    theta_j: float              # K/W
    logic_depth: int
    activity: float             # toggles per gate per cycle
    other_power: float          # W
    wire_load: float            # F
    frequency: float | None     # Hz, None when set by the path delay
    tolerance: float            # K
    max_iterations: int
    path_cells: tuple
    instances: MappingProxyType  # cell name to count
    samples: int | None = None   # the full run's, None for the plan's
    seed_base: int | None = None

    # Rounded to 1 nV so that 1.2 V less 10% reads as 1.08 in corner names and Liberty headers.
    @property
    def vdd_min(self):
        return round(self.vdd_nominal * (1 - self.vdd_tolerance), 9)

    @property
    def vdd_max(self):
        return round(self.vdd_nominal * (1 + self.vdd_tolerance), 9)


def reference_path():
    return Path(__file__).parent / "missions" / "reference.toml"


def quantity(path, key, value):
    """A string such as "500 mW" in the SI unit of key."""
    spellings, prefixes, unit_exponent = QUANTITIES[key]
    expected = " or ".join(prefix + spelling for spelling in spellings for prefix in prefixes)
    if not isinstance(value, str):
        raise MissionError(f"{path}: {key} = {value!r} should be a string with a number and a unit ({expected})")
    match = _QUANTITY.match(value)
    if not match:
        raise MissionError(f"{path}: {key} = {value!r} is not a number with a unit ({expected})")
    number, unit = match.groups()

    exponent = None
    for prefix in prefixes:
        if unit in (prefix + spelling for spelling in spellings):
            exponent = PREFIXES[prefix] + unit_exponent
    if exponent is None:
        raise MissionError(f"{path}: {key} = {value!r} has unit {unit!r}, expected {expected}")

    # Decimal scaling keeps "0.005 pF" exactly as close to 5 fF as the float "5e-15".
    try:
        result = float(Decimal(number).scaleb(exponent))
    except InvalidOperation:
        result = math.nan
    if not math.isfinite(result):
        raise MissionError(f"{path}: {key} = {value!r} is not a finite number")
    return result


def integer(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MissionError(f"{path}: {key} = {value!r} is not an integer")
    return value


def number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MissionError(f"{path}: {key} = {value!r} is not a finite number")
    return float(value)


def known_cell(path, key, name):
    try:
        cells.cell(name)
    except cells.CellError:
        raise MissionError(f"{path}: {key} names unknown cell {name!r}") from None
    return name


def read_path_cells(path, value):
    if not isinstance(value, list) or not value:
        raise MissionError(f"{path}: path_cells should be a list of one or more cell names")
    for name in value:
        if not isinstance(name, str):
            raise MissionError(f"{path}: path_cells entry {name!r} is not a cell name")
        known_cell(path, "path_cells", name)
    repeated = sorted({name for name in value if value.count(name) > 1})
    if repeated:
        raise MissionError(f"{path}: path_cells lists {', '.join(repeated)} more than once")
    return tuple(value)


def read_instances(path, value):
    if not isinstance(value, dict):
        raise MissionError(f"{path}: instances should be a table of cell name = count")
    for name, count in value.items():
        known_cell(path, "instances", name)
        integer(path, f"instances.{name}", count)
        if count < 0:
            raise MissionError(f"{path}: instances.{name} = {count} is negative")

    # A cell left out would count as zero instances without anyone saying so.
    absent = [name for name in cells.FULL if name not in value]
    if absent:
        raise MissionError(f"{path}: instances lacks a count for {', '.join(absent)}")
    return MappingProxyType(dict(value))


def read_frequency(path, value):
    if value == FROM_DELAY:
        return None
    return quantity(path, "frequency", value)


def limit(path, key, value, text, ok):
    if not ok:
        raise MissionError(f"{path}: {key} = {value:g} {text}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MissionError(f"mission profile missing: {path}")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MissionError(f"{path} is not readable TOML: {error}") from None

    # keys
    unknown = sorted(set(table) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise MissionError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [key for key in REQUIRED if key not in table]
    if missing:
        raise MissionError(f"{path}: missing key {', '.join(missing)}")

    # values
    values = {key: quantity(path, key, table[key]) for key in QUANTITIES if key != "frequency"}
    values.update({key: integer(path, key, table[key]) for key in INTEGERS})
    values["activity"] = number(path, "activity", table["activity"])
    values["frequency"] = read_frequency(path, table["frequency"]) if "frequency" in table else None
    values["path_cells"] = read_path_cells(path, table["path_cells"])
    values["instances"] = read_instances(path, table["instances"])
    values.update({key: integer(path, key, table[key]) for key in OVERRIDES if key in table})
    mission = Mission(**values)

    # limits
    limit(path, "vdd_nominal", mission.vdd_nominal, "V is not positive", mission.vdd_nominal > 0)
    limit(path, "vdd_tolerance", mission.vdd_tolerance * 100, "% should be at least 0 and below 100 %",
          0 <= mission.vdd_tolerance < 1)
    limit(path, "ambient_cold", mission.ambient_cold, f"C is not below ambient_hot ({mission.ambient_hot:g} C)",
          mission.ambient_cold < mission.ambient_hot)
    limit(path, "theta_j", mission.theta_j, "K/W is not positive", mission.theta_j > 0)
    limit(path, "logic_depth", mission.logic_depth, "is below 1", mission.logic_depth >= 1)
    limit(path, "activity", mission.activity, "is outside 0 to 1", 0 <= mission.activity <= 1)
    limit(path, "other_power", mission.other_power, "W is negative", mission.other_power >= 0)
    limit(path, "wire_load", mission.wire_load, "F is negative", mission.wire_load >= 0)
    if mission.frequency is not None:
        limit(path, "frequency", mission.frequency, "Hz is not positive", mission.frequency > 0)
    limit(path, "tolerance", mission.tolerance, "K is not positive", mission.tolerance > 0)
    limit(path, "max_iterations", mission.max_iterations, "is below 1", mission.max_iterations >= 1)
    if mission.seed_base is not None:
        limit(path, "seed_base", mission.seed_base, "is negative", mission.seed_base >= 0)
    if mission.samples is not None:
        limit(path, "samples", mission.samples, "is below 2, too few for a spread", mission.samples >= 2)
    try:
        sampleplan.of("full", mission)
    except sampleplan.SamplePlanError as problem:
        raise MissionError(f"{path}: {problem}") from None
    return mission
