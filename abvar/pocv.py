"""The pocv stage: sigma tables from the local Monte Carlo, and their check against direct runs."""

import datetime
import json
import math
from pathlib import Path

import numpy as np
from scipy.stats import norm

from . import cells as cellmod
from . import corners, libtables, pending, resultfile, sampledecks, sampleplan, spice


class PocvError(Exception):
    pass


# Early and late share one table unless a grid point's spread is asymmetric at this level,
# family-wise over the comparisons of the table.
SIDE_LEVEL = 0.01

# the second simulation against the written table
SECOND_LIMIT = 0.02

TABLES = {
    "ocv_sigma_cell_rise": ("rise", "delay_ns"),
    "ocv_sigma_cell_fall": ("fall", "delay_ns"),
    "ocv_sigma_rise_transition": ("rise", "transition_ns"),
    "ocv_sigma_fall_transition": ("fall", "transition_ns"),
}
STUDY_CELLS = ("sg13g2_inv_8", "sg13g2_nand3_1")
PENDING_PREFIX = "abvar:pocv:"


def asymmetry(samples):
    """z of late against early at one point, near 0 on a symmetric spread and positive where late is wider.

    The sum of d|d| over the deviations d is (n - 1)(late² - early²) / 2. Its spread comes from
    each sample's share d(|d| - 2·mean|d|), whose second term carries the sample mean's own scatter.
    """
    try:
        values = sampledecks.sample_values(samples)
    except sampledecks.MonteCarloError as problem:
        raise PocvError(f"early and late cannot be compared: {problem}") from None
    if np.ptp(values) == 0:
        raise PocvError(f"samples have no spread: every one is {values[0]}")
    deviation = values - values.mean()
    size = np.abs(deviation)
    share = deviation * (size - 2 * size.mean())
    spread = math.sqrt(np.sum(share ** 2))
    if not spread > 0:
        raise PocvError("samples lie at the mean and at exactly twice the mean distance from it, "
                        "so early and late cannot be compared")
    return float(np.sum(deviation * size) / spread)


def side_threshold(comparisons, level=SIDE_LEVEL):
    """The |z| a comparison must pass for the table to split, Bonferroni over `comparisons`."""
    if comparisons < 1:
        raise PocvError("no comparison of early and late to set a threshold for")
    return float(norm.ppf(1 - level / (2 * comparisons)))


def side_test(sample_sets, level=SIDE_LEVEL):
    """Early against late over every sample set of one table; it splits where any |z| passes the threshold."""
    found = [asymmetry(samples) for samples in sample_sets]
    threshold = side_threshold(len(found), level)
    largest = max(found, key=abs)
    return {"comparisons": len(found), "threshold": threshold, "z": largest, "split": abs(largest) > threshold}


def interpolate(slews, loads, values, slew, load):
    """Bilinear in the index values, as STA reads the table; a point outside is refused."""
    try:
        return libtables.interpolate(slews, loads, values, slew, load)
    except libtables.TableError as problem:
        raise PocvError(str(problem)) from None


# Monte Carlo result

def case_seeds(data, path):
    """Each mission corner's seeds of the local study, by case."""
    try:
        return sampleplan.recorded_cases(data["seeds"], data["samples"], path)
    except sampleplan.SamplePlanError as problem:
        raise PocvError(str(problem)) from None


def read_local(path):
    data = resultfile.read_json(path, PocvError, "mc --study local")
    for key in ("study", "command", "seeds", "samples", "grids", "conditions", "arcs", "pulse_trains"):
        if key not in data:
            raise PocvError(f"{path} has no '{key}'")
    case_seeds(data, path)
    if not isinstance(data["pulse_trains"], bool):
        raise PocvError(f"{path}: pulse_trains {data['pulse_trains']!r} is not true or false")
    if data["study"] != "local":
        raise PocvError(f"{path} holds the {data['study']} study, not the local one")
    samples = data["samples"]
    for entry in data["arcs"]:
        where = f"{path}: {entry.get('cell')} {entry.get('label')} {entry.get('condition')}"
        cell_grid = data["grids"].get(entry.get("cell"))
        if cell_grid is None:
            raise PocvError(f"{where} has no sigma grid")
        if entry.get("condition") not in corners.MISSION:
            raise PocvError(f"{where}: unknown condition")
        expected = [(slew, load) for slew in cell_grid["slews_ns"] for load in cell_grid["loads_pf"]]
        expected += [(point["slew_ns"], point["load_pf"]) for point in cell_grid["checkpoints"]
                     if (point["slew_ns"], point["load_pf"]) not in expected]
        found = [(point.get("slew_ns"), point.get("load_pf")) for point in entry.get("points", [])]
        if found != expected:
            raise PocvError(f"{where}: its points are not the sigma grid and checkpoints")
        for point in entry["points"]:
            for edge, kind in TABLES.values():
                values = point.get(edge, {}).get(kind)
                if not isinstance(values, list) or len(values) != samples:
                    raise PocvError(f"{where}: {edge} {kind} at slew {point['slew_ns']} ns, load "
                                    f"{point['load_pf']} pF has {len(values) if isinstance(values, list) else 'no'} "
                                    f"samples, not {samples}")
                if len(set(values)) == 1:
                    raise PocvError(f"{where}: {edge} {kind} at slew {point['slew_ns']} ns, load "
                                    f"{point['load_pf']} pF has no spread: every sample is {values[0]}")
                # a delay may fall below zero at a slow ramp and a light load, a transition never
                if not all(isinstance(value, (int, float)) and math.isfinite(value)
                           and (kind == "delay_ns" or value > 0) for value in values):
                    raise PocvError(f"{where}: {edge} {kind} at slew {point['slew_ns']} ns, load "
                                    f"{point['load_pf']} pF holds a value that is not "
                                    f"{'a number' if kind == 'delay_ns' else 'a positive number'}")
    return data


# tables

def _group_name(cell, pin, when, states):
    if len(states) == 1:
        return states[0]["label"]
    return f"{pin}-{cell.output}" if not when else next(state["label"] for state in states if state["when"] == when)


def timing_groups(cell_name, entries):
    """The arc states behind each timing group the Liberty writer puts out for a cell.

    A pin with one sensitising state has one unconditioned group. A pin with several has a
    `when` group for each and an unconditioned one that stands for all of them.
    """
    cell = cellmod.cell(cell_name)
    by_pin = {}
    for entry in entries:
        by_pin.setdefault(entry["pin"], []).append(entry)
    groups = []
    for pin in cell.inputs:
        states = by_pin.get(pin)
        if not states:
            raise PocvError(f"{cell_name}: no local samples from pin {pin}")
        if len(states) > 1:
            for state in states:
                groups.append((pin, state["when"], [state]))
        groups.append((pin, "", states))
    return [(pin, when, _group_name(cell, pin, when, states), states) for pin, when, states in groups]


def point_sides(states, index, edge, kind):
    """Sides at one point for a timing group: each figure the greatest over its states."""
    found = [sampledecks.sides(state["points"][index][edge][kind]) for state in states]
    return {key: max(item[key] for item in found) for key in ("sigma", "early", "late")}


def group_tables(data, cell_name, states):
    """The written tables of one timing group, each early_and_late or early and late, with its side test."""
    cell_grid = data["grids"][cell_name]
    slews, loads = cell_grid["slews_ns"], cell_grid["loads_pf"]
    tables = {}
    for name, (edge, kind) in TABLES.items():
        figures = {key: np.zeros((len(slews), len(loads))) for key in ("sigma", "early", "late")}
        for row in range(len(slews)):
            for column in range(len(loads)):
                point = point_sides(states, row * len(loads) + column, edge, kind)
                for key in figures:
                    figures[key][row, column] = point[key]

        test = side_test([state["points"][index][edge][kind] for state in states
                          for index in range(len(slews) * len(loads))])
        if test["split"]:
            tables[name] = {"sigma_type": "separate", "early": figures["early"].tolist(),
                            "late": figures["late"].tolist()}
        else:
            tables[name] = {"sigma_type": "early_and_late", "values": figures["sigma"].tolist()}
        tables[name]["sides"] = test
    return tables


def written_sides(table):
    """(side, statistic, values) of each table a group writes."""
    if table["sigma_type"] == "early_and_late":
        return [("early_and_late", "sigma", table["values"])]
    return [("early", "early", table["early"]), ("late", "late", table["late"])]


def check_group(data, cell_name, states, tables):
    """Interpolated sigma against the direct samples at every checkpoint."""
    cell_grid = data["grids"][cell_name]
    slews, loads = cell_grid["slews_ns"], cell_grid["loads_pf"]
    where = [(point["slew_ns"], point["load_pf"]) for point in states[0]["points"]]
    rows = []
    for point in cell_grid["checkpoints"]:
        index = where.index((point["slew_ns"], point["load_pf"]))
        for name, (edge, kind) in TABLES.items():
            direct = point_sides(states, index, edge, kind)
            for side, statistic, values in written_sides(tables[name]):
                interpolated = interpolate(slews, loads, values, point["slew_ns"], point["load_pf"])
                error, bound = sampledecks.within(interpolated, direct[statistic])
                rows.append({
                    "checkpoint": point["name"], "slew_ns": point["slew_ns"], "load_pf": point["load_pf"],
                    "table": name, "side": side, "interpolated_ns": interpolated, "direct_ns": direct[statistic],
                    "error_ns": error, "bound_ns": bound, "passed": abs(error) <= bound,
                })
    return rows


def worst(rows):
    """The check row that uses the largest share of its bound; ties keep the first."""
    if not rows:
        raise PocvError("no checkpoint rows to take the worst of")
    found = rows[0]
    for row in rows[1:]:
        if abs(row["error_ns"]) / row["bound_ns"] > abs(found["error_ns"]) / found["bound_ns"]:
            found = row
    return found


def tables_range(tables):
    values = [value for table in tables.values() for _, _, grid_values in written_sides(table)
              for row in grid_values for value in row]
    return [min(values), max(values)]


def build_groups(data):
    groups = []
    by_cell = {}
    for entry in data["arcs"]:
        by_cell.setdefault((entry["cell"], entry["condition"]), []).append(entry)
    for (cell_name, condition), entries in sorted(by_cell.items()):
        for pin, when, label, states in timing_groups(cell_name, entries):
            tables = group_tables(data, cell_name, states)
            rows = check_group(data, cell_name, states, tables)
            found = worst(rows)
            groups.append({
                "cell": cell_name, "pin": pin, "when": when, "label": label, "corner": corners.MISSION[condition],
                "states": [state["label"] for state in states], "passed": all(row["passed"] for row in rows),
                "range_ns": tables_range(tables), "worst": found, "checks": rows, "tables": tables,
            })
    return groups


def pending_name(group):
    return f"{group['cell']}/{group['label']}/{group['corner']}"


def worst_text(row):
    relative = 100 * row["error_ns"] / row["direct_ns"]
    return f"{relative:+.1f}% ({1000 * row['error_ns']:+.2f} ps)"


def check_pending(groups, pending_path):
    """Every group that misses has its row naming its worst error, and every such row names a miss."""
    results = {}
    for group in groups:
        row = group["worst"]
        results[pending_name(group)] = None if group["passed"] else (100 * row["error_ns"] / row["direct_ns"],
                                                                     worst_text(row))
    pending.check(pending_path, PENDING_PREFIX, results, PocvError, "the sigma check",
                  "timing group of the local study")


def run(build, command, pending_path="signoff/pending"):
    """Sigma tables and their checkpoint check; writes build/pocv.json."""
    source = Path(build) / "mc_local.json"
    path = Path(build) / "pocv.json"
    path.unlink(missing_ok=True)
    data = read_local(source)
    groups = build_groups(data)
    result = {
        "command": command,
        "date": datetime.date.today().isoformat(),
        "mc": str(resultfile.project_path(source)),
        "mc_command": data["command"],
        "models": data.get("models"),
        "seeds": data["seeds"],
        "samples": data["samples"],
        "transient": data.get("transient"),
        "pulse_trains": data["pulse_trains"],
        "conditions": data["conditions"],
        "limits": {"relative": sampledecks.RELATIVE_LIMIT, "absolute_ns": sampledecks.ABSOLUTE_LIMIT_NS,
                   "side_level": SIDE_LEVEL},
        "grids": data["grids"],
        "groups": groups,
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    check_pending(groups, pending_path)
    return path


# second simulation

def _side_values(table, side, row, column):
    if table["sigma_type"] == "early_and_late":
        return table["values"][row][column]
    return table[side][row][column]


def widest_point(data):
    """Passed group and grid point where written rise and fall delay sigma differ most, relatively."""
    found = None
    for group in data["groups"]:
        if not group["passed"]:
            continue
        rise, fall = group["tables"]["ocv_sigma_cell_rise"], group["tables"]["ocv_sigma_cell_fall"]
        grid_data = data["grids"][group["cell"]]
        for row in range(len(grid_data["slews_ns"])):
            for column in range(len(grid_data["loads_pf"])):
                for side in ("early", "late"):
                    high, low = sorted((_side_values(rise, side, row, column), _side_values(fall, side, row, column)),
                                       reverse=True)
                    if not low > 0:
                        raise PocvError(f"{group['cell']} {group['label']} at {group['corner']}: a written delay "
                                        f"sigma at grid point ({row}, {column}) is not positive")
                    difference = (high - low) / low
                    if found is None or difference > found["difference"]:
                        found = {"group": group, "row": row, "column": column, "side": side,
                                 "difference": difference,
                                 "rise_ns": _side_values(rise, side, row, column),
                                 "fall_ns": _side_values(fall, side, row, column)}
    if found is None:
        raise PocvError("no timing group passed the sigma check, so there is no point for the second simulation")
    return found


def read_pocv(path):
    data = resultfile.read_json(path, PocvError, "pocv")
    for key in ("groups", "grids", "seeds", "samples", "transient", "conditions", "pulse_trains"):
        if key not in data:
            raise PocvError(f"{path} has no '{key}'")
    case_seeds(data, path)
    return data


def second_simulation(build, data, point, workers=None):
    """The written point that `widest_point` found, again, in sample decks of its own on the same seeds and step.

    Where the study ran pulse trains, the deck holds the whole train of the point's load, so that
    the point starts from the state the pulses before it left, as it did in the study.
    """
    group = point["group"]
    cell = cellmod.cell(group["cell"])
    grid_data = data["grids"][cell.name]
    slew, load = grid_data["slews_ns"][point["row"]], grid_data["loads_pf"][point["column"]]
    try:
        condition = corners.case_of(group["corner"])
    except corners.CornerError as problem:
        raise PocvError(f"second simulation of {group.get('cell')} {group.get('label')}: {problem}") from None
    corner = sampledecks.local_cases(build)[condition]
    transient = next((setting for setting in (spice.TRANSIENT, sampledecks.LOCAL_TRANSIENT)
                      if setting.label == data["transient"]), None)
    if transient is None:
        raise PocvError(f"the local study ran at {data['transient']}, which abvar does not know")
    point_list = [(row_slew, load) for row_slew in grid_data["slews_ns"]] if data["pulse_trains"] else [(slew, load)]
    where = point_list.index((slew, load))
    runs = [list(range(len(point_list)))]
    windows = sampledecks.settle_windows(build, cell, corner, point_list)
    seed_list = case_seeds(data, "the sigma tables")[condition]
    jobs = [sampledecks.sample_job(build, cell, corner, point_list, seed, index, sampledecks.local_models(corner),
                                   transient, "pocv-second", settles=windows, runs=runs)
            for index, seed in enumerate(seed_list)]
    results = spice.run_jobs("pocv-second", jobs, build, workers)
    entries = sampledecks.collect(build, jobs, results, {condition: corner}, {cell.name: point_list},
                                  signed_delays=True)
    states = [entry for entry in entries if entry["label"] in group["states"]]
    if len(states) != len(group["states"]):
        raise PocvError(f"the second simulation of {cell.name} lacks states of {group['label']}")
    simulated = {name: point_sides(states, where, edge, kind) for name, (edge, kind) in TABLES.items()}
    return {
        "cell": cell.name, "pin": group["pin"], "when": group["when"], "label": group["label"],
        "corner": group["corner"], "slew_ns": slew, "load_pf": load, "row": point["row"], "column": point["column"],
        "side": point["side"], "rise_ns": point["rise_ns"], "fall_ns": point["fall_ns"],
        "difference": point["difference"], "seeds": sampleplan.record(seed_list), "samples": data["samples"],
        "transient": data["transient"], "simulated": simulated,
    }


def compare_second(second, liberty_path):
    """The written sigma tables at the second simulation's point against its figures."""
    try:
        library = libtables.Library(liberty_path)
        cell = cellmod.cell(second["cell"])
        written = library.sigma_tables(second["cell"], second["pin"], cell.output, second["when"])
    except (libtables.TableError, cellmod.CellError, KeyError) as problem:
        raise PocvError(f"{liberty_path}: {problem}") from None
    rows = []
    for name in TABLES:
        if name not in written:
            raise PocvError(f"{liberty_path}: {second['cell']} {second['label']} has no {name}")
        for sigma_type, table_found in written[name].items():
            statistic = "sigma" if sigma_type == "early_and_late" else sigma_type
            value = table_found.values[second["row"]][second["column"]]
            if not (math.isclose(table_found.index_1[second["row"]], second["slew_ns"], rel_tol=1e-5)
                    and math.isclose(table_found.index_2[second["column"]], second["load_pf"], rel_tol=1e-5)):
                raise PocvError(f"{liberty_path}: {name} {sigma_type} of {second['cell']} {second['label']} "
                                f"is not on the sigma grid of the second simulation")
            simulated = second["simulated"][name][statistic]
            if not simulated > 0:
                raise PocvError(f"the second simulation gives {name} {statistic} {simulated}, which is no spread")
            error = value / simulated - 1
            rows.append({"table": name, "sigma_type": sigma_type, "written_ns": value, "simulated_ns": simulated,
                         "error": error, "passed": abs(error) <= SECOND_LIMIT})
    return rows


def second_check(build, liberty_dir, workers=None):
    """Second simulation at every mission corner, its comparison with the written Liberty, and
    build/pocv_second.json.

    Each corner is simulated again at its own widest point. The widest of them all must have rise
    and fall sigma far enough apart for the comparison to tell a swapped edge.
    """
    path = Path(build) / "pocv_second.json"
    path.unlink(missing_ok=True)
    data = read_pocv(Path(build) / "pocv.json")
    found = []
    for corner_name in corners.MISSION_CORNERS:
        groups = [group for group in data["groups"] if group["corner"] == corner_name]
        if not groups:
            raise PocvError(f"no timing group at {corner_name}, so it has no second simulation")
        point = widest_point(dict(data, groups=groups))
        second = second_simulation(build, data, point, workers)
        second["rows"] = compare_second(second, Path(liberty_dir) / f"{corners.library_name(corner_name)}.lib")
        found.append(second)
    widest = max(found, key=lambda second: second["difference"])
    path.write_text(json.dumps({"corners": found, "widest": widest["corner"]}, indent=1, allow_nan=False))
    if widest["difference"] <= 2 * SECOND_LIMIT:
        raise PocvError(f"rise and fall delay sigma differ by at most {100 * widest['difference']:.1f}% at every "
                        f"mission corner, too little for a {100 * SECOND_LIMIT:g}% comparison to tell them apart")
    for second in found:
        missed = [row for row in second["rows"] if not row["passed"]]
        if missed:
            row = missed[0]
            raise PocvError(f"{second['cell']} {second['label']} at {second['corner']}, slew {second['slew_ns']} ns, "
                            f"load {second['load_pf']} pF: written {row['table']} ({row['sigma_type']}) "
                            f"{row['written_ns'] * 1000:.4f} ps, second simulation gives "
                            f"{row['simulated_ns'] * 1000:.4f} ps")
    return path


def read_second(path):
    """build/pocv_second.json: one second simulation for each mission corner."""
    content = resultfile.read_json(path, PocvError, "pocv-check")
    found = content.get("corners") if isinstance(content, dict) else None
    if not isinstance(found, list) or not all(isinstance(second, dict) for second in found):
        raise PocvError(f"{path} holds no list of second simulations by corner")
    names = [second.get("corner") for second in found]
    if not all(isinstance(name, str) for name in names) or sorted(names) != sorted(corners.MISSION_CORNERS):
        raise PocvError(f"{path} holds second simulations at {', '.join(map(str, names))}, not at every "
                        f"mission corner once")
    return content


# grid study

def _candidates(count):
    """Every choice of interval middles to add to a log-spaced grid of `count` points."""
    intervals = range(count - 1)
    return [tuple(interval for interval in intervals if mask >> interval & 1) for mask in range(2 ** (count - 1))]


def _is_lattice(gained_slews, gained_loads):
    """The candidate that adds every middle is the lattice itself and has no point to be scored at."""
    return len(gained_slews) == len(gained_loads) == sampledecks.GRID_POINTS - 1


def score_candidates(figures, lattices):
    """Each candidate grid's misses and worst share of the bound at the lattice points off it.

    `figures` maps (cell, arc label, condition, table) to the lattice's sides, row by row.
    Rows come smallest grid first, then fewest misses, then least worst share.
    """
    rows = []
    for gained_slews in _candidates(sampledecks.GRID_POINTS):
        for gained_loads in _candidates(sampledecks.GRID_POINTS):
            if _is_lattice(gained_slews, gained_loads):
                continue
            base = {2 * index for index in range(sampledecks.GRID_POINTS)}
            slew_rows = sorted(base | {2 * i + 1 for i in gained_slews})
            load_columns = sorted(base | {2 * i + 1 for i in gained_loads})
            worst_found, misses, scored = None, 0, 0
            for (name, label, case, table), grid_figures in figures.items():
                slews, loads = lattices[name]["slews_ns"], lattices[name]["loads_pf"]
                for statistic in ("sigma", "early", "late"):
                    values = [[grid_figures[row][column][statistic] for column in load_columns] for row in slew_rows]
                    for row in range(len(slews)):
                        for column in range(len(loads)):
                            if row in slew_rows and column in load_columns:
                                continue
                            direct = grid_figures[row][column][statistic]
                            error, bound = sampledecks.within(interpolate([slews[i] for i in slew_rows],
                                                              [loads[j] for j in load_columns], values,
                                                              slews[row], loads[column]), direct)
                            scored += 1
                            misses += abs(error) > bound
                            share = abs(error) / bound
                            if worst_found is None or share > worst_found["share"]:
                                worst_found = {"share": share, "cell": name, "label": label, "condition": case,
                                               "table": table, "statistic": statistic, "slew_ns": slews[row],
                                               "load_pf": loads[column], "error_ns": error, "direct_ns": direct}
            rows.append({"slews": list(gained_slews), "loads": list(gained_loads),
                         "shape": [len(slew_rows), len(load_columns)], "scored": scored, "misses": misses,
                         "worst": worst_found})
    rows.sort(key=lambda row: (row["shape"][0] * row["shape"][1], row["misses"], row["worst"]["share"]))
    return rows


def grid_study(build, cell_names, seed_list, workers=None):
    """Bilinear sigma of each candidate grid against direct sigma on a lattice twice as dense.

    The lattice holds the log-spaced grid and the geometric middle of each of its intervals,
    so every candidate (the grid and some of those middles) is a part of it. Each candidate is
    scored at every lattice point off it. Every corner runs on the same seeds. Writes build/pocv_grid.json.
    """
    cases = sampledecks.local_cases(build)
    samples = len(seed_list)
    transient = sampledecks.LOCAL_TRANSIENT
    lattices, figures = {}, {}
    for name in cell_names:
        cell = cellmod.cell(name)
        slews, loads = sampledecks.base_grid(cell, 2 * sampledecks.GRID_POINTS - 1)
        base_slews, base_loads = sampledecks.base_grid(cell)
        if slews[::2] != base_slews or loads[::2] != base_loads:
            raise PocvError(f"{name}: the study lattice does not hold the log-spaced grid")
        lattices[name] = {"slews_ns": slews, "loads_pf": loads}
        point_list = [(slew, load) for slew in slews for load in loads]
        for case in corners.CASES:
            corner = cases[case]
            windows = sampledecks.settle_windows(build, cell, corner, point_list)
            jobs = [sampledecks.sample_job(build, cell, corner, point_list, seed, index,
                                          sampledecks.local_models(corner), transient, "pocv-grid", settles=windows)
                    for index, seed in enumerate(seed_list)]
            results = spice.run_jobs("pocv-grid", jobs, build, workers)
            for entry in sampledecks.collect(build, jobs, results, {case: corner}, {name: point_list},
                                            signed_delays=True):
                for table, (edge, kind) in TABLES.items():
                    figures[(name, entry["label"], case, table)] = [
                        [sampledecks.sides(entry["points"][row * len(loads) + column][edge][kind])
                         for column in range(len(loads))]
                        for row in range(len(slews))]

    rows = score_candidates(figures, lattices)
    result = {"cells": list(cell_names), "samples": samples, "seeds": sampleplan.record(seed_list),
              "transient": transient.label,
              "lattices": lattices, "gained": {key: list(value[0]) for key, value in sampledecks.GAINED.items()},
              "date": datetime.date.today().isoformat(), "candidates": rows}
    path = Path(build) / "pocv_grid.json"
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path
