"""The alpha-power delay law and the leakage law: the grid they are fitted over, their fits,
and the fitted models read back from build/."""

import math
import numbers
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy import constants
from scipy.optimize import least_squares

from . import arcdecks, kit, resultfile

ZERO_CELSIUS = 273.15
TREF_C = 25.0
TREF = TREF_C + ZERO_CELSIUS
VDD_RANGE = (1.00, 1.40)
TEMP_RANGE = (-60.0, 160.0)

# fit bounds
MIN_POINTS = 5
ALPHA_BOUNDS = (1.0, 2.0)
M_BOUNDS = (-6.0, 6.0)
N_BOUNDS = (1.0, 3.0)
ETA_BOUNDS = (0.0, 0.5)
FLOOR_SLOPE_BOUNDS = (0.02, 2.0)
DIBL_VDD = 1.2
BOLTZMANN_PER_CHARGE = constants.k / constants.e

# A fitted value within this share of its bounds' span from a bound is taken to sit on it. The trf
# method keeps every step strictly inside the bounds, so a value held there ends a few ulp short.
BOUND_TOLERANCE = 1e-6

# Below 10 mV of overdrive we continue the log along its tangent. A trial Vth0 above Vdd then gives
# a large but finite residual, and the optimiser steps back instead of stopping on a NaN.
OVERDRIVE_FLOOR = 0.010

DEVICE_OF_EDGE = {"fall": "nmos", "rise": "pmos"}
TABLE_POINTS = ("light", "typical")

DELAY_PARAMETERS = ("k0", "m", "vth0", "alpha", "k")
LEAKAGE_PARAMETERS = ("i0", "n", "eta", "vth0", "k", "floor", "floor_slope")
ENTRY_NUMBERS = ("slew_ns", "load_pf", "k0", "m", "vth0", "alpha", "k", "train_rms", "train_worst")
ROW_NUMBERS = ("vdd", "temp", "sim", "fit", "relative", "difference")

# Training grid and the points the fit never sees, on the tt models
TRAIN_VDD = (1.00, 1.10, 1.20, 1.30, 1.40)
TRAIN_TEMP = (-60.0, -40.0, 0.0, 40.0, 80.0, 120.0, 160.0)
UNSEEN_VDD = (1.05, 1.15, 1.25, 1.35)
UNSEEN_TEMP = (-55.0, -20.0, 60.0, 100.0, 140.0)
PROCESS = "tt"
SECTION = f"mos_{PROCESS}"
LIGHT_LOAD_PF = 0.004

# the lv devices whose k the vth stage measures, and what it records for each
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
VTH_FIELDS = ("device", "temperatures", "vth", "k", "intercept", "vth_25", "worst_residual", "extrapolated")

Delay = namedtuple("Delay", "seconds extrapolated")


class FitError(Exception):
    pass


class OutOfRange(FitError):
    pass


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_range(vdd, temp):
    if not (is_number(vdd) and is_number(temp)):
        raise OutOfRange(f"Vdd {vdd!r} V, T {temp!r} °C is not a pair of finite numbers")
    if not (VDD_RANGE[0] <= vdd <= VDD_RANGE[1] and TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]):
        raise OutOfRange(f"Vdd {vdd:g} V, T {temp:g} °C lies outside the fitted range "
                         f"({VDD_RANGE[0]:.2f} to {VDD_RANGE[1]:.2f} V, {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} °C)")


def columns(points, where, value_key):
    """Vdd, T and value columns of a list of point dicts, every value finite and positive."""
    if not isinstance(points, list):
        raise FitError(f"{where}: points are not a list")
    columns = []
    for index, point in enumerate(points):
        if not isinstance(point, dict) or any(key not in point for key in ("vdd", "temp", value_key)):
            raise FitError(f"{where}: point {index} lacks one of vdd, temp, {value_key}")
        vdd, temp, value = point["vdd"], point["temp"], point[value_key]
        if not all(is_number(number) for number in (vdd, temp, value)):
            raise FitError(f"{where}: point {index} (Vdd {vdd!r}, T {temp!r}) holds a {value_key} "
                           f"{value!r} or a coordinate that is not a finite number")
        if value <= 0:
            raise FitError(f"{where}: {value_key} {value:g} at Vdd {vdd:g} V, T {temp:g} °C is not positive")
        try:
            check_range(vdd, temp)
        except OutOfRange as error:
            raise FitError(f"{where}: {error}") from None
        columns.append((vdd, temp, value))
    data = np.array(columns, dtype=float).reshape(-1, 3)
    return data[:, 0], data[:, 1], data[:, 2]


def _enough(where, vdd, temp):
    if len(vdd) < MIN_POINTS:
        raise FitError(f"{where}: {len(vdd)} points, a fit needs {MIN_POINTS} or more")
    if len(np.unique(vdd)) < 2 or len(np.unique(temp)) < 2:
        raise FitError(f"{where}: points need two or more supplies and two or more temperatures")


def _parameters(params, keys, what):
    if not isinstance(params, dict) or any(key not in params or not is_number(params[key]) for key in keys):
        raise FitError(f"{what} parameters need finite numbers for {', '.join(keys)}")
    return [float(params[key]) for key in keys]


def on_bounds(values, bounds):
    """Parameter, bound and side of each value in `values` that sits on one of its `bounds`."""
    marks = []
    for name, (lower, upper) in bounds.items():
        margin = BOUND_TOLERANCE * (upper - lower)
        if values[name] - lower <= margin:
            marks.append({"parameter": name, "bound": float(lower), "side": "lower"})
        elif upper - values[name] <= margin:
            marks.append({"parameter": name, "bound": float(upper), "side": "upper"})
    return marks


def bound_note(marks, name):
    """The text that marks the named parameter in a report cell when it sits on a bound, or nothing."""
    sides = [mark["side"] for mark in marks if mark["parameter"] == name]
    return f" ({sides[0]} bound)" if sides else ""


def worst(rows):
    """The row with the largest relative error; the first one on a tie."""
    if not rows:
        raise FitError("no error rows to pick a worst from")
    return max(rows, key=lambda row: abs(row["relative"]))


# grid

def condition_name(vdd, temp):
    sign = "m" if temp < 0 else ""
    return f"{PROCESS}_{vdd:.2f}V_{sign}{abs(temp):g}C".replace(".", "p")


def condition(vdd, temp):
    return kit.Corner(condition_name(vdd, temp), PROCESS, vdd, temp)


def conditions(which):
    vdds, temps = (TRAIN_VDD, TRAIN_TEMP) if which == "train" else (UNSEEN_VDD, UNSEEN_TEMP)
    return [condition(vdd, temp) for vdd in vdds for temp in temps]


def typical_point(cell):
    """The grid's middle slew and load: index (n - 1) // 2 of each axis."""
    slews = arcdecks.slews(cell)
    loads = arcdecks.loads(cell)
    return slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]


def table_points(cell):
    return {"light": (arcdecks.SLEWS_NS[0], LIGHT_LOAD_PF), "typical": typical_point(cell)}


# delay law

def _log_overdrive(overdrive):
    above = overdrive > OVERDRIVE_FLOOR
    safe = np.where(above, overdrive, 1.0)
    value = np.where(above, np.log(safe), math.log(OVERDRIVE_FLOOR) + (overdrive - OVERDRIVE_FLOOR) / OVERDRIVE_FLOOR)
    slope = np.where(above, 1.0 / safe, 1.0 / OVERDRIVE_FLOOR)
    return value, slope


def _overdrive(vdd, kelvin, vth0, k):
    return vdd - (vth0 - k * (kelvin - TREF))


def _log_delay(x, vdd, kelvin, k):
    log_k0, m, vth0, alpha = x
    value, _ = _log_overdrive(_overdrive(vdd, kelvin, vth0, k))
    return log_k0 + m * np.log(kelvin / TREF) + np.log(vdd) - alpha * value


def _start(log_delay, vdd, kelvin, k, vdd_min):
    best = None
    for alpha in (1.1, 1.4, 1.7):
        for vth0 in (0.2, 0.35, 0.5, 0.65):
            if vth0 >= vdd_min:
                continue
            for m in (-1.0, 0.5, 2.0):
                rest = _log_delay((0.0, m, vth0, alpha), vdd, kelvin, k)
                log_k0 = float(np.mean(log_delay - rest))
                cost = float(np.sum((log_delay - rest - log_k0) ** 2))
                if best is None or cost < best[0]:
                    best = (cost, [log_k0, m, vth0, alpha])
    if best is None:
        raise FitError(f"lowest supply {vdd_min:g} V leaves no room for a starting Vth0")
    return best[1]


def fit_delay(points, k, name):
    """K0, m, Vth0 and alpha of one arc with k held, fitted on log delay."""
    vdd, temp, seconds = columns(points, name, "delay")
    _enough(name, vdd, temp)
    if not (is_number(k) and k > 0):
        raise FitError(f"{name}: k {k!r} V/K is not a positive number")
    kelvin = temp + ZERO_CELSIUS
    log_delay = np.log(seconds)
    vdd_min = float(vdd.min())
    log_kelvin = np.log(kelvin / TREF)

    def residuals(x):
        return _log_delay(x, vdd, kelvin, k) - log_delay

    def jacobian(x):
        _, _, vth0, alpha = x
        value, slope = _log_overdrive(_overdrive(vdd, kelvin, vth0, k))
        return np.column_stack([np.ones_like(vdd), log_kelvin, alpha * slope, -value])

    start = _start(log_delay, vdd, kelvin, k, vdd_min)
    bounds = {"m": M_BOUNDS, "vth0": (0.0, vdd_min), "alpha": ALPHA_BOUNDS}
    lower = [-np.inf] + [low for low, _ in bounds.values()]
    upper = [np.inf] + [high for _, high in bounds.values()]
    try:
        result = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), method="trf",
                               xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=5000)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise FitError(f"{name}: least squares failed: {error}") from None
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise FitError(f"{name}: fit did not converge ({result.message})")

    log_k0, m, vth0, alpha = (float(value) for value in result.x)
    if np.any(_overdrive(vdd, kelvin, vth0, k) <= OVERDRIVE_FLOOR):
        raise FitError(f"{name}: fitted Vth0 {vth0:.4g} V leaves no overdrive at some training points")
    errors = residuals(result.x)
    params = {
        "k0": math.exp(log_k0),
        "m": m,
        "vth0": vth0,
        "alpha": alpha,
        "k": float(k),
        "train_rms": float(np.sqrt(np.mean(errors ** 2))),
        "train_worst": float(np.max(np.abs(errors))),
    }
    params["on_bound"] = on_bounds(params, bounds)
    return params


def delay(params, vdd, temp):
    """Fitted delay in seconds, flagged when T lies below the kit's fitted range."""
    k0, m, vth0, alpha, k = _parameters(params, DELAY_PARAMETERS, "delay")
    check_range(vdd, temp)
    kelvin = temp + ZERO_CELSIUS
    overdrive = _overdrive(vdd, kelvin, vth0, k)
    if overdrive <= 0:
        raise FitError(f"Vdd {vdd:g} V, T {temp:g} °C is at or below the fitted Vth ({vdd - overdrive:.4g} V)")
    seconds = k0 * (kelvin / TREF) ** m * vdd / overdrive ** alpha
    return Delay(float(seconds), kit.extrapolated(temp))


class ModelSet:
    """The arcs that passed the gate, read back from the fit stage."""

    def __init__(self, result):
        self.date = result["date"]
        self.sweep = result["sweep"]
        self.arcs = {entry["name"]: entry for entry in result["arcs"] if entry["passed"]}
        self.missing = [entry["name"] for entry in result["arcs"] if not entry["passed"]]

    def tg(self, cells, vdd, temp):
        """Mean fitted delay over the passing typical-point arcs of the cells."""
        check_range(vdd, temp)
        if isinstance(cells, str):
            cells = [cells]
        cells = list(dict.fromkeys(cells))
        if not cells:
            raise FitError("Tg needs one or more cells")
        chosen = []
        for cell in cells:
            arcs = [entry for entry in self.arcs.values() if entry["cell"] == cell and entry["point"] == "typical"]
            if not arcs:
                raise FitError(f"{cell} has no arc at the typical point that passed the fit's gate")
            chosen += arcs
        seconds = [delay(entry, vdd, temp).seconds for entry in chosen]
        return Delay(float(np.mean(seconds)), kit.extrapolated(temp))


def read_fit(build):
    path = Path(build) / "alpha_power.json"
    result = resultfile.read_json(path, FitError, "fit")
    if not isinstance(result, dict):
        raise FitError(f"{path} does not hold a table")
    for key in ("date", "sweep", "arcs"):
        if key not in result:
            raise FitError(f"{path} lacks the key {key}")
    if not isinstance(result["arcs"], list) or not result["arcs"]:
        raise FitError(f"{path}: arcs is not a list of one or more arcs")
    if not isinstance(result["sweep"], dict):
        raise FitError(f"{path}: sweep is not a table")

    names = set()
    for index, entry in enumerate(result["arcs"]):
        if not isinstance(entry, dict):
            raise FitError(f"{path}: arc {index} is not a table")
        name = entry.get("name", f"arc {index}")
        for key in ("name", "cell", "edge", "point", "device", "passed", "worst") + ENTRY_NUMBERS:
            if key not in entry:
                raise FitError(f"{path}: {name} lacks the key {key}")
        if name in names:
            raise FitError(f"{path}: {name} appears twice")
        names.add(name)
        if not all(is_number(entry[key]) for key in ENTRY_NUMBERS):
            raise FitError(f"{path}: {name} holds a value that is not a finite number")
        if entry["point"] not in TABLE_POINTS or DEVICE_OF_EDGE.get(entry["edge"]) != entry["device"]:
            raise FitError(f"{path}: {name} has point {entry['point']!r}, edge {entry['edge']!r} "
                           f"and device {entry['device']!r}")
        if not isinstance(entry["passed"], bool):
            raise FitError(f"{path}: {name} passed is not true or false")
        row = entry["worst"]
        if not isinstance(row, dict) or not all(is_number(row.get(key)) for key in ROW_NUMBERS):
            raise FitError(f"{path}: {name} worst row lacks a finite {', '.join(ROW_NUMBERS)}")
        if not (entry["k0"] > 0 and entry["k"] > 0 and 0 < entry["vth0"] < VDD_RANGE[0]
                and ALPHA_BOUNDS[0] <= entry["alpha"] <= ALPHA_BOUNDS[1]):
            raise FitError(f"{path}: {name} has K0, k, Vth0 or alpha outside its bounds")

        # Files written before the marks were recorded lack on_bound and are read as they are.
        # The train grid starts at the lowest supply of the range, which is the fit's ceiling on Vth0.
        bounds = {"m": M_BOUNDS, "vth0": (0.0, VDD_RANGE[0]), "alpha": ALPHA_BOUNDS}
        if "on_bound" in entry and entry["on_bound"] != on_bounds(entry, bounds):
            raise FitError(f"{path}: {name} on_bound {entry['on_bound']!r} does not match its m, Vth0 and alpha")
    return ModelSet(result)


# vth lines

def read_vth(build):
    """The vth stage's lines, each device with a positive k."""
    path = Path(build) / "vth.json"
    result = resultfile.read_json(path, FitError, "vth")
    if not isinstance(result, dict) or set(result) != set(DEVICES):
        raise FitError(f"{path} should hold exactly the devices {', '.join(DEVICES)}")
    for name, entry in result.items():
        if not isinstance(entry, dict) or any(field not in entry for field in VTH_FIELDS):
            raise FitError(f"{path}: {name} lacks one of {', '.join(VTH_FIELDS)}")
        temps, vths = entry["temperatures"], entry["vth"]
        figures = [entry["k"], entry["intercept"], entry["vth_25"], entry["worst_residual"]]
        if not (isinstance(temps, list) and isinstance(vths, list) and len(temps) == len(vths) and temps):
            raise FitError(f"{path}: {name} temperatures and vth are not lists of one length")
        if not all(is_number(value) for value in temps + vths + figures):
            raise FitError(f"{path}: {name} holds a value that is not a finite number")
        if entry["k"] <= 0:
            raise FitError(f"{path}: {name} k {entry['k']} is not positive")
    return result


# leakage law

def leakage_line(vth_result):
    """Vth at Tref and k, each the mean of the nmos and pmos lines."""
    entries = [vth_result[device] for device in ("nmos", "pmos")]
    vth0 = sum(entry["intercept"] - entry["k"] * TREF_C for entry in entries) / 2
    k = sum(entry["k"] for entry in entries) / 2
    return vth0, k


def _leakage_vth(vth0, k, eta, vdd, kelvin):
    # The plain law has no supply term, so the DIBL term eta carries the whole Vdd dependence.
    return vth0 - k * (kelvin - TREF) - eta * (vdd - DIBL_VDD)


def _log_subthreshold(log_i0, n, eta, vth0, k, vdd, kelvin):
    return log_i0 + 2 * np.log(kelvin / TREF) - _leakage_vth(vth0, k, eta, vdd, kelvin) / (
        n * BOLTZMANN_PER_CHARGE * kelvin)


def _log_leakage(x, vth0, k, vdd, kelvin):
    if len(x) == 3:
        return _log_subthreshold(*x, vth0, k, vdd, kelvin)
    log_i0, n, eta, log_floor, floor_slope = x
    return np.logaddexp(_log_subthreshold(log_i0, n, eta, vth0, k, vdd, kelvin),
                        log_floor + (vdd - DIBL_VDD) / floor_slope)


def fit_leakage(points, vth0, k, floor=False):
    """State-averaged leakage law of one cell with Vth0 and k held, fitted on log current.

    With `floor`, a part that does not depend on temperature, floor·exp((Vdd − 1.2 V)/floor_slope),
    is added to the subthreshold law.
    """
    vdd, temp, current = columns(points, "leakage", "current")
    _enough("leakage", vdd, temp)
    if not (is_number(vth0) and is_number(k) and vth0 > 0 and k > 0):
        raise FitError(f"leakage: Vth0 {vth0!r} V and k {k!r} V/K must be positive numbers")
    kelvin = temp + ZERO_CELSIUS
    log_current = np.log(current)

    def residuals(x):
        return _log_leakage(x, vth0, k, vdd, kelvin) - log_current

    start = [0.0, 1.5, 0.1]
    start[0] = float(np.mean(-residuals(start)))
    lower = [-np.inf, N_BOUNDS[0], ETA_BOUNDS[0]]
    upper = [np.inf, N_BOUNDS[1], ETA_BOUNDS[1]]
    if floor:
        # the floor starts at a tenth of the smallest current, where the subthreshold part is weakest
        start += [float(np.min(log_current)) - math.log(10), 0.25]
        lower += [-np.inf, FLOOR_SLOPE_BOUNDS[0]]
        upper += [np.inf, FLOOR_SLOPE_BOUNDS[1]]
    try:
        result = least_squares(residuals, start, bounds=(lower, upper), method="trf",
                               xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise FitError(f"leakage: least squares failed: {error}") from None
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise FitError(f"leakage: fit did not converge ({result.message})")

    values = [float(value) for value in result.x]
    errors = residuals(result.x)
    params = {
        "i0": math.exp(values[0]),
        "n": values[1],
        "eta": values[2],
        "vth0": float(vth0),
        "k": float(k),
        "floor": math.exp(values[3]) if floor else 0.0,
        "floor_slope": values[4] if floor else 1.0,
        "train_rms": float(np.sqrt(np.mean(errors ** 2))),
        "train_worst": float(np.max(np.abs(errors))),
    }
    bounds = {"n": N_BOUNDS, "eta": ETA_BOUNDS}
    if floor:
        bounds["floor_slope"] = FLOOR_SLOPE_BOUNDS
    params["on_bound"] = on_bounds(params, bounds)
    return params


def leakage(params, vdd, temp):
    """Fitted state-averaged leakage current in amperes."""
    i0, n, eta, vth0, k, floor, floor_slope = _parameters(params, LEAKAGE_PARAMETERS, "leakage")
    if floor < 0 or floor_slope <= 0:
        raise FitError(f"leakage floor {floor!r} A and slope {floor_slope!r} V must not be negative")
    check_range(vdd, temp)
    kelvin = temp + ZERO_CELSIUS
    vth = _leakage_vth(vth0, k, eta, vdd, kelvin)
    subthreshold = i0 * (kelvin / TREF) ** 2 * math.exp(-vth / (n * BOLTZMANN_PER_CHARGE * kelvin))
    return float(subthreshold + floor * math.exp((vdd - DIBL_VDD) / floor_slope))


# the power stage picks its worst leakage row by this name
worst_leakage = worst


def leakage_errors(params, points):
    vdd, temp, current = columns(points, "leakage", "current")
    rows = []
    for supply, celsius, measured in zip(vdd.tolist(), temp.tolist(), current.tolist()):
        fit = leakage(params, supply, celsius)
        rows.append({
            "vdd": supply,
            "temp": celsius,
            "current": measured,
            "fit": fit,
            "relative": (fit - measured) / measured,
        })
    return rows
