"""The nldm stage: delay, transition, energy, pin capacitance and leakage tables from ngspice."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import arcdecks, libtables, spice
from .arcdecks import CharacteriseError

# pin capacitance conditions: a mid-grid slew and load
PINCAP_SLEW_NS = 0.174
PINCAP_LOAD_FRACTION = 0.13

# A pin is measured in the states of its arcs, where it switches the output. Its charge is taken
# from the start of the input ramp until the output crosses 50%, or until the ramp ends if that is
# later. The Miller charge drawn after the output has crossed loads only the tail of the driving
# edge, not its delay.


def pincap_cases(cell, corner, t_rise, t_fall, ramp):
    """One case for each arc: its pin ramps up and down while the other inputs hold the arc's state."""
    cases = []
    for arc in cellmod.arcs(cell):
        side = arc.side_values
        sources = []
        for name in cell.inputs:
            if name == arc.pin:
                times = (0, t_rise, t_rise + ramp, t_fall, t_fall + ramp)
                levels = (0, 0, corner.vdd, corner.vdd, 0)
            else:
                times, levels = (0, 1), (side[name] * corner.vdd,) * 2
            sources.append((name, arcdecks.pwl(times, levels)))
        cases.append({"pin": arc.pin, "label": arc.when or "no side input", "sources": sources})
    return cases


def pincap_plan(cell, corner):
    """Load, window times and cases of the pin capacitance deck."""
    load = round(cell.max_capacitance * PINCAP_LOAD_FRACTION, 6)
    settle = arcdecks.settle_ns(cell, corner, PINCAP_SLEW_NS, load) * 1e-9
    t_rise = arcdecks.LEAD_NS * 1e-9
    t_fall = t_rise + settle
    t_end = t_fall + settle
    ramp = arcdecks.ramp_ns(PINCAP_SLEW_NS) * 1e-9
    cases = pincap_cases(cell, corner, t_rise, t_fall, ramp)
    return {
        "cases": cases, "slew_ns": PINCAP_SLEW_NS, "load": load * 1e-12, "ramp": ramp,
        "t_rise": t_rise, "t_fall": t_fall, "t_end": t_end, "t_stop": t_end + arcdecks.LEAD_NS * 1e-9,
    }


def pincap_job(build, cell, corner, transient):
    context = arcdecks.deck_base(build, cell, corner, transient)
    plan = pincap_plan(cell, corner)
    context.update({"inputs": cell.inputs, **plan})
    cases = plan["cases"]
    measures = tuple(f"{kind}_{edge}_{i}" for i in range(len(cases)) for edge in ("rise", "fall")
                     for kind in ("tout", "qin"))
    job = spice.Job("nldm", cell.name, corner.name, "pincap", "pincap.sp", context, measures)
    return job, cases


@dataclass
class CellResult:
    cell: str
    corner: str
    slews: list
    loads: list
    arcs: list          # one dict per arc with tables
    capacitance: dict   # pin -> {"rise": pF, "fall": pF, "rise_range": (lo, hi), "fall_range": ...}
    leakage: list       # [{"when": ..., "power_pw": ...}]

    def to_json(self):
        return json.dumps(self.__dict__, indent=1)


# windows of the mission corners

def tail_ns(table, slews, loads, slew_ns, load_pf, where):
    """The slower edge's delay and three transitions (ns) at one point of an arc's tables."""
    longest = 0.0
    for edge in ("rise", "fall"):
        try:
            delay = libtables.interpolate(slews, loads, table[f"delay_{edge}"], slew_ns, load_pf)
            transition = libtables.interpolate(slews, loads, table[f"slew_{edge}"], slew_ns, load_pf)
        except (KeyError, IndexError, TypeError, ValueError, libtables.TableError) as problem:
            raise CharacteriseError(f"{where}: no {edge} delay and transition at slew {slew_ns} ns, "
                                    f"load {load_pf} pF: {problem}") from None
        if not (math.isfinite(delay) and math.isfinite(transition) and transition > 0):
            raise CharacteriseError(f"{where}: {edge} delay {delay} ns or transition {transition} ns at slew "
                                    f"{slew_ns} ns, load {load_pf} pF is unusable")
        longest = max(longest, max(delay, 0.0) + arcdecks.REFERENCE_TAILS * transition)
    return longest


def reference_tables(build, cell, corner):
    """Path and tables of a cell at the kit corner that sets a mission corner's windows."""
    reference = arcdecks.reference_corner(corner)
    path = Path(build) / "nldm" / reference.name / f"{cell.name}.json"
    if not path.is_file():
        raise CharacteriseError(f"{corner.name} takes its windows from {reference.name}, but {path} is missing; "
                                f"run `abvar nldm --corners {reference.name}` first, or both corners in one command")
    try:
        data = libtables.read_nldm(path)
    except libtables.TableError as problem:
        raise CharacteriseError(str(problem)) from None
    except TypeError:
        raise CharacteriseError(f"{path} holds no table of results") from None
    if (data["cell"], data["corner"]) != (cell.name, reference.name):
        raise CharacteriseError(f"{path} names {data['cell']} at {data['corner']}, not {cell.name} at "
                                f"{reference.name}")
    if not isinstance(data["arcs"], list):
        raise CharacteriseError(f"{path}: 'arcs' is not a list")
    return path, data


def reference_table(path, data, arc):
    """An arc's tables in a reference result, found by its pin and side state."""
    side = [list(item) for item in arc.side]
    found = [table for table in data["arcs"]
             if isinstance(table, dict) and table.get("pin") == arc.pin and table.get("side") == side]
    if len(found) != 1:
        raise CharacteriseError(f"{path}: {len(found)} tables for arc {arc.label}, where one was expected")
    return found[0]


def arc_windows(build, cell, corner):
    """Windows (ns) of a mission corner's arc decks by arc label, one list over the loads for each slew.

    A kit corner keeps the default rule and gets None.
    """
    if arcdecks.is_kit_corner(corner):
        return None
    path, data = reference_tables(build, cell, corner)
    windows = {}
    for arc in cellmod.arcs(cell):
        table = reference_table(path, data, arc)
        where = f"{path}, arc {arc.label}"
        windows[arc.label] = [
            [arcdecks.table_window_ns(slew, tail_ns(table, data["slews"], data["loads"], slew, load, where))
             for load in arcdecks.loads(cell)]
            for slew in arcdecks.slews(cell)]
    return windows


def corner_groups(corners):
    """The corners in the order they run: the kit corners, then the mission corners, whose windows
    come from the kit corners' tables."""
    kit_corners = [corner for corner in corners if arcdecks.is_kit_corner(corner)]
    others = [corner for corner in corners if not arcdecks.is_kit_corner(corner)]
    return [group for group in (kit_corners, others) if group]


def check_references(build, cell_names, corners):
    """Refuse, before any run, a mission corner whose reference tables neither exist nor are run first."""
    running = {corner.name for corner in corners if arcdecks.is_kit_corner(corner)}
    for corner in corners:
        if arcdecks.is_kit_corner(corner):
            continue
        if arcdecks.reference_corner(corner).name in running:
            continue
        for name in cell_names:
            reference_tables(build, cellmod.cell(name), corner)


def window_use(cell, corner, result, jobs):
    """Largest share of a window that the corner's own tables need, over every point of a cell.

    Own need is the ramp, then the slower edge's delay and three transitions. Both the share of the
    whole window and of its time after the ramp are given, each as (share, point).
    """
    worst = {"window": (0.0, None), "tail": (0.0, None)}
    for arc, table in zip(cellmod.arcs(cell), result.arcs, strict=True):
        for slew_index, slew in enumerate(result.slews):
            job = jobs[("nldm", cell.name, corner.name, arcdecks.arc_job_name(arc, slew_index))]
            ramp = arcdecks.ramp_ns(slew)
            for load, point in zip(result.loads, job.context["points"], strict=True):
                where = f"{cell.name} {arc.label}, slew {slew} ns, load {load} pF"
                window = (point["t_fall"] - point["t_rise"]) * 1e9
                if not window > ramp:
                    raise CharacteriseError(f"{corner.name}: window {window:.4g} ns at {where} ends within the ramp")
                tail = tail_ns(table, result.slews, result.loads, slew, load, f"{corner.name} {where}")
                for kind, share in (("window", (ramp + tail) / window), ("tail", tail / (window - ramp))):
                    if share > worst[kind][0]:
                        worst[kind] = (share, where)
    return worst


# stage

def build_jobs(build, cell_names, corners, transient):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        for corner in corners:
            windows = arc_windows(build, cell, corner)
            for arc in cellmod.arcs(cell):
                for slew_index, slew in enumerate(arcdecks.slews(cell)):
                    settles = windows[arc.label][slew_index] if windows else None
                    jobs.append(arcdecks.arc_job(build, cell, corner, arc, slew, transient,
                                                 arcdecks.arc_job_name(arc, slew_index), settles=settles))
            jobs.append(arcdecks.leakage_job(build, cell, corner, transient))
            jobs.append(pincap_job(build, cell, corner, transient)[0])
    return jobs


def collect(build, cell, corner, results, jobs):
    """One cell's tables at one corner from its jobs (by key) and their results."""
    key = lambda name: ("nldm", cell.name, corner.name, name)
    slew_list = arcdecks.slews(cell)
    load_list = arcdecks.loads(cell)
    arc_tables = []
    for arc in cellmod.arcs(cell):
        shape = (len(slew_list), len(load_list))
        tables = {f"{kind}_{edge}": np.zeros(shape) for kind in ("delay", "slew", "energy") for edge in ("rise", "fall")}
        for slew_index in range(len(slew_list)):
            job_name = arcdecks.arc_job_name(arc, slew_index)
            values = results[key(job_name)]
            points = jobs[key(job_name)].context["points"]
            first = "rise" if arc.positive else "fall"
            # The output may cross 50% before the input does at a slow ramp and a light load, as
            # nand3_1 does at the fast hot corner. It cannot move before the input ramp starts.
            earliest = -0.5 * arcdecks.ramp_ns(slew_list[slew_index]) * 1e-9
            for load_index, point in enumerate(points):
                try:
                    edges = arcdecks.arc_point_values(values, point, load_index, corner.vdd, first,
                                                      earliest=earliest)
                except CharacteriseError as error:
                    folder = Path(build) / "runs" / "nldm" / cell.name / corner.name / job_name
                    raise CharacteriseError(f"{folder}: load {load_list[load_index]} pF: {error}") from None
                for edge, figures in edges.items():
                    tables[f"delay_{edge}"][slew_index, load_index] = figures["delay"] * 1e9
                    tables[f"slew_{edge}"][slew_index, load_index] = figures["slew"] * 1e9
                    tables[f"energy_{edge}"][slew_index, load_index] = figures["energy"] * 1e12
        arc_tables.append({
            "pin": arc.pin, "output": arc.output, "side": [list(item) for item in arc.side],
            "when": arc.when, "positive": arc.positive,
            **{name: table.tolist() for name, table in tables.items()},
        })

    leakage = arcdecks.leakage_rows(cell, corner, results[key("leakage")])

    capacitance = pin_capacitances(pincap_plan(cell, corner)["cases"], results[key("pincap")], corner.vdd,
                                   f"{cell.name} at {corner.name}")
    return CellResult(cell.name, corner.name, slew_list, load_list, arc_tables, capacitance, leakage)


def pin_capacitances(cases, values, vdd, where):
    """Rise and fall capacitance (pF) of each pin: the mean over its arcs' states, and the range."""
    per_pin = {}
    for index, case in enumerate(cases):
        try:
            rise = -values[f"qin_rise_{index}"] / vdd * 1e12
            fall = values[f"qin_fall_{index}"] / vdd * 1e12
        except (KeyError, TypeError) as problem:
            raise CharacteriseError(f"{where}: no input charge of pin {case['pin']} with {case['label']} "
                                    f"({problem})") from None
        if not (math.isfinite(rise) and math.isfinite(fall) and rise > 0 and fall > 0):
            raise CharacteriseError(f"{where}: pin {case['pin']} capacitance not positive with {case['label']}")
        per_pin.setdefault(case["pin"], []).append((rise, fall))
    capacitance = {}
    for pin, pairs in per_pin.items():
        rises = [pair[0] for pair in pairs]
        falls = [pair[1] for pair in pairs]
        capacitance[pin] = {
            "rise": float(np.mean(rises)), "fall": float(np.mean(falls)),
            "rise_range": [min(rises), max(rises)], "fall_range": [min(falls), max(falls)],
        }
    return capacitance


def run(build, cell_names, corners, transient=None, workers=None):
    transient = transient or spice.TRANSIENT
    check_references(build, cell_names, corners)
    written = []
    for group in corner_groups(corners):
        jobs = build_jobs(build, cell_names, group, transient)
        results = spice.run_jobs("nldm", jobs, build, workers)
        by_key = {job.key: job for job in jobs}
        for corner in group:
            worst = {"window": (0.0, None), "tail": (0.0, None)}
            for name in cell_names:
                cell = cellmod.cell(name)
                result = collect(build, cell, corner, results, by_key)
                path = Path(build) / "nldm" / corner.name / f"{name}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(result.to_json())
                written.append(path)
                if not arcdecks.is_kit_corner(corner):
                    for kind, found in window_use(cell, corner, result, by_key).items():
                        worst[kind] = max(worst[kind], found, key=lambda item: item[0])
            if not arcdecks.is_kit_corner(corner):
                print(f"{corner.name}: windows from {arcdecks.reference_corner(corner).name} at "
                      f"{arcdecks.REFERENCE_MARGIN:g} times; its own tables need at most "
                      f"{100 * worst['window'][0]:.1f}% of a window ({worst['window'][1]}) and "
                      f"{100 * worst['tail'][0]:.1f}% of its time after the ramp ({worst['tail'][1]})")
    return written
