"""The power stage: energy per output toggle and leakage over supply and temperature."""

import datetime
import json
from pathlib import Path

import numpy as np

from . import arcdecks
from . import cells as cellmod
from . import laws, spice


class PowerError(Exception):
    pass


def energy_arcs(cell):
    """One arc for each input pin: its first sensitising side state."""
    chosen = {}
    for arc in cellmod.arcs(cell):
        chosen.setdefault(arc.pin, arc)
    return list(chosen.values())


def energy_load(cell, wire_load_pf):
    return round(laws.typical_point(cell)[1] + wire_load_pf, 6)


def energy_job(build, cell, corner, arc, wire_load_pf, transient):
    slew, _ = laws.typical_point(cell)
    return arcdecks.arc_job(build, cell, corner, arc, slew, transient, f"energy-{arc.label}",
                                load_list=[energy_load(cell, wire_load_pf)], stage="power")


def build_jobs(build, cell_names, wire_load_pf, transient):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        for corner in laws.conditions("train"):
            for arc in energy_arcs(cell):
                jobs.append(energy_job(build, cell, corner, arc, wire_load_pf, transient))
        for which in ("train", "unseen"):
            for corner in laws.conditions(which):
                jobs.append(arcdecks.leakage_job(build, cell, corner, transient, stage="power"))
    return jobs


def toggle_energy(edges, load_f, vdd):
    """Supply energy per output toggle: the mean of both edges, the load's C·Vdd² included."""
    rise = edges["rise"]["energy"] + load_f * vdd * vdd
    fall = edges["fall"]["energy"]
    return 0.5 * (rise + fall)


def leakage_current(cell, corner, values):
    rows = arcdecks.leakage_rows(cell, corner, values)
    return float(np.mean([row["power_pw"] for row in rows])) * 1e-12 / corner.vdd


def collect(build, cell_names, wire_load_pf, results, transient, vth):
    vth0, k = laws.leakage_line(vth)
    cells = {}
    for name in cell_names:
        cell = cellmod.cell(name)
        arcs = energy_arcs(cell)
        table = np.zeros((len(laws.TRAIN_VDD), len(laws.TRAIN_TEMP)))
        for row, vdd in enumerate(laws.TRAIN_VDD):
            for column, temp in enumerate(laws.TRAIN_TEMP):
                corner = laws.condition(vdd, temp)
                energies = []
                for arc in arcs:
                    job = energy_job(build, cell, corner, arc, wire_load_pf, transient)
                    point = job.context["points"][0]
                    first = "rise" if arc.positive else "fall"
                    try:
                        edges = arcdecks.arc_point_values(results[job.key], point, 0, vdd, first)
                    except arcdecks.CharacteriseError as error:
                        raise PowerError(f"{job.folder(build)}: {error}") from None
                    energies.append(toggle_energy(edges, point["load"], vdd))
                table[row, column] = float(np.mean(energies))
        if not np.all(table > 0):
            raise PowerError(f"{name}: an energy per toggle is not positive")

        leakage = {}
        for which in ("train", "unseen"):
            leakage[which] = []
            for corner in laws.conditions(which):
                job = arcdecks.leakage_job(build, cell, corner, transient, stage="power")
                try:
                    current = leakage_current(cell, corner, results[job.key])
                except arcdecks.CharacteriseError as error:
                    raise PowerError(f"{job.folder(build)}: {error}") from None
                leakage[which].append({"vdd": corner.vdd, "temp": corner.temp, "current": current})
        # The plain subthreshold law misses the cold end, where a temperature-independent part
        # (gate and junction leakage) dominates, so the loop uses the law with a floor added.
        plain = laws.fit_leakage(leakage["train"], vth0, k)
        params = laws.fit_leakage(leakage["train"], vth0, k, floor=True)
        cells[name] = {
            "pins": [arc.label for arc in arcs],
            "slew_ns": laws.typical_point(cell)[0],
            "load_pf": energy_load(cell, wire_load_pf),
            "energy": {"vdd": list(laws.TRAIN_VDD), "temp": list(laws.TRAIN_TEMP), "joules": table.tolist()},
            "leakage": {**leakage, "vth0": vth0, "k": k, "fit": params, "plain_fit": plain,
                        "worst_unseen": laws.worst_leakage(
                            laws.leakage_errors(params, leakage["unseen"])),
                        "plain_worst_unseen": laws.worst_leakage(
                            laws.leakage_errors(plain, leakage["unseen"]))},
        }
    return cells


def run(build, cell_names, mission, command, transient=None, workers=None, report="reports/power.md"):
    transient = transient or spice.TRANSIENT
    vth = laws.read_vth(build)
    wire_load_pf = mission.wire_load * 1e12
    jobs = build_jobs(build, cell_names, wire_load_pf, transient)
    results = spice.run_jobs("power", jobs, build, workers)
    result = {
        "command": command,
        "date": datetime.date.today().isoformat(),
        "section": f"mos_{laws.PROCESS}",
        "wire_load_pf": wire_load_pf,
        "cells": collect(build, cell_names, wire_load_pf, results, transient, vth),
    }
    path = Path(build) / "power.json"
    path.write_text(json.dumps(result, indent=1))
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(markdown(result))
    return path


# report

def markdown(result):
    vdd, temp = 1.20, 40.0
    lines = [
        f"Generated by `abvar power` on {result['date']} ({result['command']}). Edits are lost when the stage runs again.",
        "",
        "# Energy per toggle and leakage",
        "",
        f"Energy per output toggle is the mean supply energy of a rising and a falling output edge, with the cell "
        f"driving its typical load plus a {result['wire_load_pf'] * 1000:g} fF wire, at the grid's middle slew, "
        f"averaged over the input pins. The table gives it at {vdd:.2f} V and {temp:g} °C, a training point, "
        f"beside the load's own share, C·Vdd²/2 a toggle. Models: {result['section']}.",
        "",
        "| cell | pins | load (fF) | energy (fJ) | C·Vdd²/2 (fJ) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for name, entry in result["cells"].items():
        energy = entry["energy"]
        row = energy["vdd"].index(vdd)
        column = energy["temp"].index(temp)
        lines.append(f"| {name} | {len(entry['pins'])} | {entry['load_pf'] * 1000:.1f} | "
                     f"{energy['joules'][row][column] * 1e15:.2f} | {entry['load_pf'] * vdd * vdd * 500:.2f} |")
    lines += [
        "",
        "Leakage is the state-averaged current, fitted on the training grid. The plain law "
        "I0·(T/Tref)²·exp(−Vth(T)/(n·kB·T/q)), with Vth(T) from the vth stage and a DIBL term η for the supply, "
        "misses the cold end by a wide margin, because there a part that hardly changes with temperature "
        "dominates. The loop therefore uses the law plus a floor, floor·exp((Vdd − 1.2 V)/slope). Worst errors "
        "are over the unseen supplies and temperatures (−55, −20, 60, 100 and 140 °C).",
        "",
        "| cell | plain law: worst unseen error | at | with floor: I0 (nA) | n | η | floor at 1.2 V (pA) | slope (V) "
        "| worst unseen error | at |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, entry in result["cells"].items():
        leakage = entry["leakage"]
        fit = leakage["fit"]
        plain = leakage["plain_worst_unseen"]
        worst = leakage["worst_unseen"]
        marks = fit["on_bound"]
        lines.append(
            f"| {name} | {plain['relative'] * 100:+.0f}% | {plain['vdd']:.2f} V, {plain['temp']:g} °C | "
            f"{fit['i0'] * 1e9:.3g} | {fit['n']:.3f}{laws.bound_note(marks, 'n')} | "
            f"{fit['eta']:.3f}{laws.bound_note(marks, 'eta')} | {fit['floor'] * 1e12:.3g} | "
            f"{fit['floor_slope']:.3f}{laws.bound_note(marks, 'floor_slope')} | "
            f"{worst['relative'] * 100:+.1f}% | {worst['vdd']:.2f} V, {worst['temp']:g} °C |")
    lines += [
        "",
        f"An n, η or slope marked lower or upper bound lies within {laws.BOUND_TOLERANCE * 100:g}% of its "
        f"range from a limit of the fit (n from {laws.N_BOUNDS[0]:g} to {laws.N_BOUNDS[1]:g}, "
        f"η from {laws.ETA_BOUNDS[0]:g} to {laws.ETA_BOUNDS[1]:g}, slope from "
        f"{laws.FLOOR_SLOPE_BOUNDS[0]:g} to {laws.FLOOR_SLOPE_BOUNDS[1]:g} V). There the bound holds "
        "the parameter and not the data, so the law of that cell is constrained.",
        "",
    ]
    return "\n".join(lines)
