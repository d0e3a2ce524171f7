"""The sweep stage: arc delays over supply and temperature on the tt models, for the alpha-power fit."""

import datetime
import json
from pathlib import Path

from . import cells as cellmod
from . import characterise, kit, spice

TRAIN_VDD = (1.00, 1.10, 1.20, 1.30, 1.40)
TRAIN_TEMP = (-60.0, -40.0, 0.0, 40.0, 80.0, 120.0, 160.0)
UNSEEN_VDD = (1.05, 1.15, 1.25, 1.35)
UNSEEN_TEMP = (-55.0, -20.0, 60.0, 100.0, 140.0)

PROCESS = "tt"
LIGHT_LOAD_PF = 0.004


class SweepError(Exception):
    pass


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
    slews = characterise.slews(cell)
    loads = characterise.loads(cell)
    return slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]


def table_points(cell):
    return {"light": (characterise.SLEWS_NS[0], LIGHT_LOAD_PF), "typical": typical_point(cell)}


def sweep_job(build, cell, corner, arc, transient):
    """One deck per arc state and condition, holding both table points."""
    points = table_points(cell)
    job = characterise.arc_job(build, cell, corner, arc, points["light"][0], transient, arc.label,
                               load_list=[points["light"][1]], stage="sweep")
    slew, load = points["typical"]
    typical = characterise.arc_points(cell, corner, slew, [load])
    context = dict(job.context)
    context["points"] = job.context["points"] + typical
    context["slews"] = [points["light"][0], slew]
    return spice.Job("sweep", cell.name, corner.name, arc.label, "arc.sp", context,
                     characterise.arc_measures(len(context["points"])))


def build_jobs(build, cell_names, transient):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        for which in ("train", "unseen"):
            for corner in conditions(which):
                for arc in cellmod.arcs(cell):
                    jobs.append(sweep_job(build, cell, corner, arc, transient))
    return jobs


def arc_name(cell_name, arc, edge, point):
    return f"{cell_name}/{arc.label}/{edge}/{point}"


def collect(build, cell_names, results, transient):
    arcs = {}
    for name in cell_names:
        cell = cellmod.cell(name)
        points = table_points(cell)
        for arc in cellmod.arcs(cell):
            first = "rise" if arc.positive else "fall"
            for which in ("train", "unseen"):
                for corner in conditions(which):
                    job = sweep_job(build, cell, corner, arc, transient)
                    values = results[job.key]
                    for index, point_name in enumerate(points):
                        try:
                            edges = characterise.arc_point_values(values, job.context["points"][index], index,
                                                                  corner.vdd, first)
                        except characterise.CharacteriseError as error:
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
        "section": f"mos_{PROCESS}",
        "cells": list(cell_names),
        "train": {"vdd": list(TRAIN_VDD), "temp": list(TRAIN_TEMP)},
        "unseen": {"vdd": list(UNSEEN_VDD), "temp": list(UNSEEN_TEMP)},
        "arcs": collect(build, cell_names, results, transient),
    }
    path = Path(build) / "sweep.json"
    path.write_text(json.dumps(result, indent=1))
    return path
