"""The fit stage: an alpha-power delay law for each arc and the leakage law for each cell."""

import datetime
import json
from pathlib import Path

from . import laws, pending, resultfile
from .laws import FitError

PENDING_PREFIX = "abvar:alpha_fit:"

# unseen-point gate, whichever is larger
RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT = 2e-12

SWEEP_KEYS = ("command", "date", "section", "train", "unseen", "arcs")
ARC_KEYS = ("name", "cell", "pin", "label", "edge", "point", "slew_ns", "load_pf", "train", "unseen")


def within_gate(fit, sim):
    return abs(fit - sim) <= max(RELATIVE_LIMIT * sim, ABSOLUTE_LIMIT)


def unseen_errors(params, points, name="unseen"):
    vdd, temp, seconds = laws.columns(points, name, "delay")
    rows = []
    for supply, celsius, sim in zip(vdd.tolist(), temp.tolist(), seconds.tolist()):
        fit, extrapolated = laws.delay(params, supply, celsius)
        rows.append({
            "vdd": supply,
            "temp": celsius,
            "sim": sim,
            "fit": fit,
            "relative": (fit - sim) / sim,
            "difference": fit - sim,
            "passed": within_gate(fit, sim),
            "extrapolated": extrapolated,
        })
    return rows


def fit_arc(arc, vth_result):
    """One arc fitted with the k of the device that drives its output edge, and its unseen errors."""
    device = laws.DEVICE_OF_EDGE.get(arc.get("edge"))
    if device is None:
        raise FitError(f"{arc.get('name')}: edge {arc.get('edge')!r} is neither rise nor fall")
    params = laws.fit_delay(arc["train"], vth_result[device]["k"], arc["name"])
    rows = unseen_errors(params, arc["unseen"], arc["name"])
    failed = sum(not row["passed"] for row in rows)

    entry = {key: arc[key] for key in ARC_KEYS if key not in ("train", "unseen")}
    entry["device"] = device
    entry.update(params)
    entry["worst"] = laws.worst(rows)
    entry["failed"] = failed
    entry["unseen_points"] = len(rows)
    entry["passed"] = failed == 0
    return entry


# sweep input

def _grid(sweep, part, path):
    grid = sweep[part]
    if not isinstance(grid, dict):
        raise FitError(f"{path}: {part} is not a table of vdd and temp")
    values = {}
    for axis in ("vdd", "temp"):
        column = grid.get(axis)
        if not (isinstance(column, list) and column and all(laws.is_number(value) for value in column)):
            raise FitError(f"{path}: {part}.{axis} is missing or not a list of finite numbers")
        if len(set(column)) != len(column):
            raise FitError(f"{path}: {part}.{axis} repeats a value")
        values[axis] = [float(value) for value in column]
    return values


def _check_grid(name, part, vdd, temp, grid):
    wanted = {(round(supply, 6), round(celsius, 6)) for supply in grid["vdd"] for celsius in grid["temp"]}
    seen = [(round(float(supply), 6), round(float(celsius), 6)) for supply, celsius in zip(vdd, temp)]
    if len(set(seen)) != len(seen):
        raise FitError(f"{name}: {part} repeats a point")
    missing = sorted(wanted - set(seen))
    extra = sorted(set(seen) - wanted)
    if missing or extra:
        problem = f"lacks {missing[0]}" if missing else f"has {extra[0]} off the grid"
        raise FitError(f"{name}: {part} {problem} (Vdd, T), {len(missing)} missing and {len(extra)} extra")


def read_sweep(build):
    path = Path(build) / "sweep.json"
    sweep = resultfile.read_json(path, FitError, "sweep")
    if not isinstance(sweep, dict):
        raise FitError(f"{path} does not hold a table")
    for key in SWEEP_KEYS:
        if key not in sweep:
            raise FitError(f"{path} lacks the key {key}")
    for key in ("command", "date", "section"):
        if not isinstance(sweep[key], str) or not sweep[key]:
            raise FitError(f"{path}: {key} is not a string")
    if sweep["section"] != laws.SECTION:
        raise FitError(f"{path}: sweep ran on {sweep['section']}, but k was measured on {laws.SECTION}")

    # grids
    grids = {part: _grid(sweep, part, path) for part in ("train", "unseen")}
    train = grids["train"]
    vdd_range, temp_range = laws.VDD_RANGE, laws.TEMP_RANGE
    if (min(train["vdd"]), max(train["vdd"])) != vdd_range or (min(train["temp"]), max(train["temp"])) != temp_range:
        raise FitError(f"{path}: the train grid spans {min(train['vdd']):g} to {max(train['vdd']):g} V and "
                       f"{min(train['temp']):g} to {max(train['temp']):g} °C, the model range is "
                       f"{vdd_range[0]:g} to {vdd_range[1]:g} V and {temp_range[0]:g} to {temp_range[1]:g} °C")

    # arcs
    arcs = sweep["arcs"]
    if not isinstance(arcs, list) or not arcs:
        raise FitError(f"{path}: arcs is not a list of one or more arcs")
    names = set()
    for index, arc in enumerate(arcs):
        if not isinstance(arc, dict):
            raise FitError(f"{path}: arc {index} is not a table")
        name = arc.get("name", f"arc {index}")
        for key in ARC_KEYS:
            if key not in arc:
                raise FitError(f"{path}: {name} lacks the key {key}")
        if not isinstance(name, str) or not name or name in names:
            raise FitError(f"{path}: arc name {name!r} is empty, not a string or repeated")
        names.add(name)
        if arc["edge"] not in laws.DEVICE_OF_EDGE or arc["point"] not in laws.TABLE_POINTS:
            raise FitError(f"{path}: {name} has edge {arc['edge']!r} and point {arc['point']!r}")
        if not (laws.is_number(arc["slew_ns"]) and laws.is_number(arc["load_pf"])):
            raise FitError(f"{path}: {name} slew_ns or load_pf is not a finite number")
        for part in ("train", "unseen"):
            vdd, temp, _ = laws.columns(arc[part], f"{path}: {name} {part}", "delay")
            _check_grid(f"{path}: {name}", part, vdd, temp, grids[part])
    return sweep


# stage

def run(build, report="reports/alpha_power.md", pending_path="signoff/pending"):
    sweep = read_sweep(build)
    vth_result = laws.read_vth(build)
    result = {
        "date": datetime.date.today().isoformat(),
        "sweep": {key: sweep[key] for key in ("command", "date", "section")},
        "gate": {"relative": RELATIVE_LIMIT, "absolute_s": ABSOLUTE_LIMIT},
        "tref_k": laws.TREF,
        "vdd_range": list(laws.VDD_RANGE),
        "temp_range": list(laws.TEMP_RANGE),
        "arcs": [fit_arc(arc, vth_result) for arc in sweep["arcs"]],
    }

    path = Path(build) / "alpha_power.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(result))

    check_pending(result, pending_path)
    return result


def check_pending(result, pending_path):
    """Every missing arc must have its pending row, and every such row must name a missing arc."""
    results = {}
    for entry in result["arcs"]:
        percent = entry["worst"]["relative"] * 100
        results[entry["name"]] = None if entry["passed"] else (percent, f"{percent:+.1f}%")
    pending.check(pending_path, PENDING_PREFIX, results, FitError, "the gate", "arc of the fit")


# report

def markdown(result):
    sweep = result["sweep"]
    lines = [
        f"Generated by `abvar fit` on {result['date']} from the sweep run `{sweep['command']}` of {sweep['date']}. "
        "Edits are lost when the stage runs again.",
        "",
        "# Alpha-power delay fit",
        "",
        "Each arc is fitted with Tg = K0·(T/Tref)^m·Vdd/(Vdd − Vth(T))^α and Vth(T) = Vth0 − k·(T − Tref), "
        "T in kelvin and Tref at 25 °C. k comes from the vth stage, the nmos one for falling outputs and the "
        "pmos one for rising outputs. The worst error is the largest relative error over the points the fit "
        "never saw.",
        "",
        "| Arc | K0 (ps) | m | Vth0 (V) | α | k (mV/K) | Worst error (%) | Worst error (ps) | Vdd (V) | T (°C) | Result |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for entry in result["arcs"]:
        row = entry["worst"]
        temp = f"{row['temp']:g}" + (" (extrapolated)" if row["extrapolated"] else "")
        verdict = "pass" if entry["passed"] else f"miss ({entry['failed']} of {entry['unseen_points']} points)"
        marks = entry["on_bound"]
        lines.append(
            f"| {entry['name']} | {entry['k0'] * 1e12:.3f} | {entry['m']:.3f}{laws.bound_note(marks, 'm')} | "
            f"{entry['vth0']:.4f}{laws.bound_note(marks, 'vth0')} | "
            f"{entry['alpha']:.3f}{laws.bound_note(marks, 'alpha')} | "
            f"{entry['k'] * 1e3:.4f} | {row['relative'] * 100:+.2f} | "
            f"{row['difference'] * 1e12:+.2f} | {row['vdd']:.2f} | {temp} | {verdict} |")
    lines += [
        "",
        f"An arc passes when every unseen point lies within {RELATIVE_LIMIT * 100:g}% or "
        f"{ABSOLUTE_LIMIT * 1e12:g} ps of ngspice, whichever is larger. Missing arcs are left out of the model.",
        "",
        f"A value marked lower or upper bound lies within {laws.BOUND_TOLERANCE * 100:g}% of its range from a limit "
        f"of the fit (α from {laws.ALPHA_BOUNDS[0]:g} to {laws.ALPHA_BOUNDS[1]:g}, m from {laws.M_BOUNDS[0]:g} to "
        f"{laws.M_BOUNDS[1]:g}, Vth0 above 0 V and below the lowest supply). There the bound holds the parameter "
        "and not the data, so the law of that arc is constrained. The gate on the unseen points still judges the "
        "arc like any other.",
        "",
    ]
    return "\n".join(lines)


