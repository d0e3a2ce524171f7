"""Index grid study: each interval's midpoint against straight interpolation of the table."""

import bisect
import json
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import characterise, liberty, spice

# room left under sign-off's 5% or 2 ps between points
MARGIN_PCT = 3.0
MARGIN_PS = 1.5


class GridError(Exception):
    pass


def bilinear(index_1, index_2, table, x, y):
    """Liberty-style bilinear interpolation; refuses points outside the table."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise GridError(f"table of shape {table.shape} does not match indices of {len(index_1)} and {len(index_2)}")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise GridError("index values must rise")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise GridError(f"point ({x:g}, {y:g}) lies outside the table")
    i = min(bisect.bisect_right(index_1, x) - 1, len(index_1) - 2)
    j = min(bisect.bisect_right(index_2, y) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def whole_ps_slew(slew_ns):
    """The slew nearest to slew_ns whose full ramp is a whole number of picoseconds."""
    ramp_ps = round(slew_ns / characterise.SLEW_SPAN * 1000)
    return round(ramp_ps * characterise.SLEW_SPAN / 1000, 7)


def midpoints(values):
    return [0.5 * (low + high) for low, high in zip(values[:-1], values[1:])]


def study(build, cell_names, corners, workers=None, transient=None):
    """Simulate every interval midpoint and compare it with the nldm stage's tables."""
    transient = transient or spice.TRANSIENT
    jobs = []
    plan = []
    for name in cell_names:
        cell = cellmod.cell(name)
        slew_list = characterise.slews(cell)
        load_list = characterise.loads(cell)
        mid_slews = [whole_ps_slew(value) for value in midpoints(slew_list)]
        mid_loads = [round(value, 7) for value in midpoints(load_list)]
        for corner in corners:
            result = liberty.read_result(Path(build) / "nldm" / corner.name / f"{name}.json")
            if result["slews"] != slew_list or result["loads"] != load_list:
                raise GridError(f"{name} at {corner.name}: nldm tables were made on another grid")
            for arc_index, arc in enumerate(cellmod.arcs(cell)):
                for slew_index, slew in enumerate(mid_slews):
                    job = characterise.arc_job(build, cell, corner, arc, slew, transient,
                                               f"{arc.label}-m{slew_index}", load_list=mid_loads, stage="grid")
                    jobs.append(job)
                    plan.append((job, cell, corner, arc_index, slew, mid_loads, result))
    results = spice.run_jobs("grid", jobs, build, workers)

    rows = []
    for job, cell, corner, arc_index, slew, mid_loads, result in plan:
        values = results[job.key]
        arc_table = result["arcs"][arc_index]
        for load_index, point in enumerate(job.context["points"]):
            edges = characterise.arc_point_values(values, point, load_index, corner.vdd,
                                                  job.context["first_edge"])
            for edge, figures in edges.items():
                for kind in ("delay", "slew"):
                    simulated = figures[kind] * 1e9
                    table = arc_table[f"{kind}_{edge}"]
                    interpolated = bilinear(result["slews"], result["loads"], table, slew, mid_loads[load_index])
                    error_ps = (interpolated - simulated) * 1000
                    rows.append({
                        "cell": cell.name, "corner": corner.name, "pin": arc_table["pin"], "edge": edge,
                        "kind": kind, "slew": slew, "load": mid_loads[load_index],
                        "error_pct": 100 * (interpolated / simulated - 1), "error_ps": error_ps,
                        "over": abs(error_ps) > MARGIN_PS and abs(interpolated / simulated - 1) * 100 > MARGIN_PCT,
                    })
    path = Path(build) / "grid.json"
    path.write_text(json.dumps(rows, indent=0))
    return rows


def worst_intervals(rows):
    """Worst relative error in each slew and load interval, among the points past the margin."""
    by_slew = {}
    by_load = {}
    for row in rows:
        if not row["over"]:
            continue
        key = (row["cell"], row["slew"])
        by_slew[key] = max(by_slew.get(key, 0.0), abs(row["error_pct"]))
        key = (row["cell"], row["load"])
        by_load[key] = max(by_load.get(key, 0.0), abs(row["error_pct"]))
    return by_slew, by_load
