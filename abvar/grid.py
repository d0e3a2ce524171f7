"""Index grid study: each interval's midpoint against straight interpolation of the table."""

import json
from pathlib import Path

from . import cells as cellmod
from . import arcdecks, libtables, spice

# room left under sign-off's 5% or 2 ps between points
MARGIN_PCT = 3.0
MARGIN_PS = 1.5


class GridError(Exception):
    pass


def whole_ps_slew(slew_ns):
    """The slew nearest to slew_ns whose full ramp is a whole number of picoseconds."""
    ramp_ps = round(slew_ns / arcdecks.SLEW_SPAN * 1000)
    return round(ramp_ps * arcdecks.SLEW_SPAN / 1000, 7)


def midpoints(values):
    return [0.5 * (low + high) for low, high in zip(values[:-1], values[1:])]


def study(build, cell_names, corners, workers=None, transient=None):
    """Simulate every interval midpoint and compare it with the nldm stage's tables."""
    transient = transient or spice.TRANSIENT
    jobs = []
    plan = []
    for name in cell_names:
        cell = cellmod.cell(name)
        slew_list = arcdecks.slews(cell)
        load_list = arcdecks.loads(cell)
        mid_slews = [whole_ps_slew(value) for value in midpoints(slew_list)]
        mid_loads = [round(value, 7) for value in midpoints(load_list)]
        for corner in corners:
            result = libtables.read_nldm(Path(build) / "nldm" / corner.name / f"{name}.json")
            if result["slews"] != slew_list or result["loads"] != load_list:
                raise GridError(f"{name} at {corner.name}: nldm tables were made on another grid")
            for arc_index, arc in enumerate(cellmod.arcs(cell)):
                for slew_index, slew in enumerate(mid_slews):
                    job = arcdecks.arc_job(build, cell, corner, arc, slew, transient,
                                               f"{arc.label}-m{slew_index}", load_list=mid_loads, stage="grid")
                    jobs.append(job)
                    plan.append((job, cell, corner, arc_index, slew, mid_loads, result))
    results = spice.run_jobs("grid", jobs, build, workers)

    rows = []
    for job, cell, corner, arc_index, slew, mid_loads, result in plan:
        values = results[job.key]
        arc_table = result["arcs"][arc_index]
        for load_index, point in enumerate(job.context["points"]):
            edges = arcdecks.arc_point_values(values, point, load_index, corner.vdd,
                                                  job.context["first_edge"])
            for edge, figures in edges.items():
                for kind in ("delay", "slew"):
                    simulated = figures[kind] * 1e9
                    table = arc_table[f"{kind}_{edge}"]
                    interpolated = libtables.interpolate(result["slews"], result["loads"], table, slew,
                                                         mid_loads[load_index])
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
