"""The sweep stage: arc delays over supply and temperature on the tt models, for the alpha-power fit."""

import datetime
import json
from pathlib import Path

from . import cells as cellmod
from . import arcdecks, laws, spice


class SweepError(Exception):
    pass


def sweep_job(build, cell, corner, arc, transient):
    """One deck per arc state and condition, holding both table points."""
    points = laws.table_points(cell)
    job = arcdecks.arc_job(build, cell, corner, arc, points["light"][0], transient, arc.label,
                           load_list=[points["light"][1]], stage="sweep")
    slew, load = points["typical"]
    typical = arcdecks.arc_points(cell, corner, slew, [load])
    context = dict(job.context)
    context["points"] = job.context["points"] + typical
    context["runs"] = arcdecks.single_runs(context["points"])
    context["slews"] = [points["light"][0], slew]
    return spice.Job("sweep", cell.name, corner.name, arc.label, "arc.sp", context,
                     arcdecks.arc_measures(len(context["points"])))


def build_jobs(build, cell_names, transient):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        for which in ("train", "unseen"):
            for corner in laws.conditions(which):
                for arc in cellmod.arcs(cell):
                    jobs.append(sweep_job(build, cell, corner, arc, transient))
    return jobs


def arc_name(cell_name, arc, edge, point):
    return f"{cell_name}/{arc.label}/{edge}/{point}"


def collect(build, cell_names, results, transient):
    arcs = {}
    for name in cell_names:
        cell = cellmod.cell(name)
        points = laws.table_points(cell)
        for arc in cellmod.arcs(cell):
            first = "rise" if arc.positive else "fall"
            for which in ("train", "unseen"):
                for corner in laws.conditions(which):
                    job = sweep_job(build, cell, corner, arc, transient)
                    values = results[job.key]
                    for index, point_name in enumerate(points):
                        try:
                            edges = arcdecks.arc_point_values(values, job.context["points"][index], index,
                                                                  corner.vdd, first)
                        except arcdecks.CharacteriseError as error:
                            raise SweepError(f"{job.folder(build)}: {point_name} point: {error}") from None
                        for edge, figures in edges.items():
                            key = arc_name(name, arc, edge, point_name)
                            slew, load = points[point_name]
                            entry = arcs.setdefault(key, {
                                "name": key, "cell": name, "pin": arc.pin, "label": arc.label,
                                "edge": edge, "point": point_name, "slew_ns": slew, "load_pf": load,
                                "train": [], "unseen": [],
                            })
                            entry[which].append({"vdd": corner.vdd, "temp": corner.temp,
                                                 "delay": figures["delay"]})
    return list(arcs.values())


def run(build, cell_names, command, transient=None, workers=None):
    transient = transient or spice.TRANSIENT
    jobs = build_jobs(build, cell_names, transient)
    results = spice.run_jobs("sweep", jobs, build, workers)
    result = {
        "command": command,
        "date": datetime.date.today().isoformat(),
        "section": f"mos_{laws.PROCESS}",
        "cells": list(cell_names),
        "train": {"vdd": list(laws.TRAIN_VDD), "temp": list(laws.TRAIN_TEMP)},
        "unseen": {"vdd": list(laws.UNSEEN_VDD), "temp": list(laws.UNSEEN_TEMP)},
        "arcs": collect(build, cell_names, results, transient),
    }
    path = Path(build) / "sweep.json"
    path.write_text(json.dumps(result, indent=1))
    return path
