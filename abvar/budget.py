"""Timestep study: the coarsest transient settings that stay within 0.5% of a 1 ps reference."""

import json
from pathlib import Path

from . import cells as cellmod
from . import arcdecks, kit, spice

# The reference keeps the 1 ps step and also tightens the truncation error bound: with
# ngspice's default trtol of 7 a 1 ps run still moved a 6 ps slew by 1.9% against 0.1 ps.
REFERENCE = spice.Transient(max_step=0.997e-12, trtol=0.05, reltol=1e-4)
CANDIDATES = tuple(
    spice.Transient(max_step=max_step, trtol=trtol, reltol=reltol)
    for max_step in (4.99e-12, 9.97e-12, 19.93e-12)
    for trtol in (0.01, 0.02, 0.05)
    for reltol in (1e-4,)
)
BOUND = 0.005


def _jobs(build, cell_names, corners, transient):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        slew_list = arcdecks.slews(cell)
        load_list = arcdecks.loads(cell)
        corner_loads = [load_list[0], load_list[-1]]
        for corner in corners:
            for arc in cellmod.arcs(cell):
                for slew_index in (0, len(slew_list) - 1):
                    name = f"{transient.label}/{arcdecks.arc_job_name(arc, slew_index)}"
                    jobs.append(arcdecks.arc_job(build, cell, corner, arc, slew_list[slew_index], transient,
                                                     name, load_list=corner_loads, stage="timestep"))
    return jobs


def _figures(jobs, results):
    figures = {}
    for job in jobs:
        values = results[job.key]
        corner = kit.corner(job.corner)
        first = job.context["first_edge"]
        for index, point in enumerate(job.context["points"]):
            edges = arcdecks.arc_point_values(values, point, index, corner.vdd, first)
            for edge, data in edges.items():
                label = job.name.split("/", 1)[1]
                for kind in ("delay", "slew"):
                    figures[(job.cell, job.corner, label, index, edge, kind)] = data[kind]
    return figures


def study(build, cell_names, corners, workers=None):
    timings = {}
    reference_jobs = _jobs(build, cell_names, corners, REFERENCE)
    reference = _figures(reference_jobs,
                         spice.run_jobs("timestep", reference_jobs, build, workers, seconds=timings))
    rows = []
    for transient in CANDIDATES:
        jobs = _jobs(build, cell_names, corners, transient)
        try:
            figures = _figures(jobs, spice.run_jobs("timestep", jobs, build, workers, seconds=timings))
        except spice.StageFailed as failure:
            rows.append({
                "max_step_ps": transient.max_step * 1e12, "trtol": transient.trtol,
                "reltol": transient.reltol, "failed": len(failure.failures), "first_failure": failure.failures[0], "pass": False,
            })
            continue
        worst = {"delay": (0.0, None), "slew": (0.0, None)}
        for key, value in figures.items():
            error = value / reference[key] - 1.0
            kind = key[-1]
            if abs(error) > abs(worst[kind][0]):
                worst[kind] = (error, key)
        job_seconds = sum(timings[job.key] for job in jobs)
        transients = sum(len(job.context["points"]) for job in jobs)
        rows.append({
            "max_step_ps": transient.max_step * 1e12,
            "trtol": transient.trtol,
            "reltol": transient.reltol,
            "worst_delay_pct": 100 * worst["delay"][0],
            "worst_delay_at": " ".join(str(part) for part in worst["delay"][1]),
            "worst_slew_pct": 100 * worst["slew"][0],
            "worst_slew_at": " ".join(str(part) for part in worst["slew"][1]),
            "job_seconds": job_seconds,
            "transients": transients,
            "decks": len(jobs),
            "pass": max(abs(worst["delay"][0]), abs(worst["slew"][0])) <= BOUND,
        })
    passing = [row for row in rows if row["pass"]]
    chosen = max(passing, key=lambda row: (row["max_step_ps"], row["trtol"], row["reltol"])) if passing else None
    reference_seconds = sum(timings[job.key] for job in reference_jobs)
    reference_transients = sum(len(job.context["points"]) for job in reference_jobs)
    result = {
        "reference": {"max_step_ps": REFERENCE.max_step * 1e12, "trtol": REFERENCE.trtol,
                      "reltol": REFERENCE.reltol, "job_seconds": reference_seconds,
                      "transients": reference_transients, "decks": len(reference_jobs)},
        "rows": rows,
        "chosen": chosen,
        "cells": list(cell_names),
        "corners": [corner.name for corner in corners],
    }
    path = Path(build) / "timestep.json"
    path.write_text(json.dumps(result, indent=1))
    return result


def deck_start(build, cell_names, corner):
    """Wall time of one leakage deck, which is little more than loading the models and netlist."""
    timings = {}
    jobs = []
    for name in cell_names:
        job = arcdecks.leakage_job(build, cellmod.cell(name), corner, REFERENCE)
        job.stage = "timestep"
        job.name = "start/leakage"
        jobs.append(job)
    spice.run_jobs("deck start", jobs, build, workers=1, seconds=timings)
    values = sorted(timings.values())
    return values[len(values) // 2]
