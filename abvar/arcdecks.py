"""Arc decks: the index grid, input ramps, windows, jobs and what they measure."""

import math
from pathlib import Path

from . import cells as cellmod
from . import kit, spice

# Index grids: the kit's ranges, with points added where `abvar grid` found interval
# midpoints more than 5% and 2 ps off straight interpolation (reports/budget.md).
SLEWS_NS = (0.0186, 0.0378, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074)
LOAD_FRACTIONS = (0.004, 0.01, 0.025, 0.045, 0.078, 0.13, 0.216, 0.36, 0.6, 1.0)
LOAD_MIN_PF = 0.001

# An input ramp runs 0 to 100% in slew/0.6, so its 20 to 80% time is the index.
SLEW_SPAN = 0.6
SLEW_FROM = {"rise": 0.2, "fall": 0.8}
SLEW_TO = {"rise": 0.8, "fall": 0.2}

# the output must sit this close to its rail when a window ends
SETTLE_FRACTION = 0.01
LEAD_NS = 0.02

# A mission corner's arc windows come from the tables of the kit corner with its models and supply:
# the ramp, then the margin times the slower edge's delay and three transitions. The margin covers
# the temperature between the two corners (Transient settings and CI budget, Parts over their budget).
REFERENCE_MARGIN = 1.75
REFERENCE_TAILS = 3.0

class CharacteriseError(Exception):
    pass


def slews(cell):
    return list(SLEWS_NS)


def loads(cell):
    """Load index in pF; a fraction that lands within twice the smallest load is dropped."""
    scaled = [round(cell.max_capacitance * fraction, 6) for fraction in LOAD_FRACTIONS]
    return [LOAD_MIN_PF] + [load for load in scaled if load >= 2 * LOAD_MIN_PF]


def settle_ns(cell, corner, slew_ns, load_pf):
    """Time allowed after an input ramp starts for the output to reach its rail."""
    ramp = slew_ns / SLEW_SPAN
    slow = corner.process == "ss" or corner.vdd < 1.15 or corner.temp > 100
    scale = 1.8 if slow else 1.0
    settle = 0.15 + 1.5 * ramp + scale * 12.0 * load_pf / cell.max_capacitance + scale * 0.3
    return math.ceil(settle * 100) / 100


def is_kit_corner(corner):
    return corner.name in {item.name for item in kit.KIT_CORNERS}


def reference_corner(corner):
    """The kit corner whose tables set a mission corner's windows: the same models and the same Vdd."""
    found = [item for item in kit.KIT_CORNERS if item.process == corner.process]
    if len(found) != 1:
        raise CharacteriseError(f"{corner.name}: {len(found)} kit corners with the {corner.section} models, "
                                "so no one of them can set its windows")
    reference = found[0]
    if abs(reference.vdd - corner.vdd) > 1e-9:
        raise CharacteriseError(f"{corner.name} runs at {corner.vdd:g} V but {reference.name}, whose tables would "
                                f"set its windows, at {reference.vdd:g} V; windows are not taken across supplies")
    return reference


def up_to_10ps(value_ns):
    """Up to the next 10 ps, which keeps every window's breakpoints on whole picoseconds."""
    return math.ceil(round(value_ns * 100, 6)) / 100


def table_window_ns(slew_ns, tail, margin=REFERENCE_MARGIN):
    """Window (ns) from tables: the ramp, then `margin` times the tail, up to the next 10 ps."""
    return up_to_10ps(ramp_ns(slew_ns) + margin * tail)


def ramp_ns(slew_ns):
    """Full input ramp for a 20 to 80% slew.

    Every breakpoint is kept on a whole picosecond: ngspice 45 stopped with 'timestep too
    small' at a PWL corner half-way between two 1 ps steps.
    """
    ramp = slew_ns / SLEW_SPAN
    if abs(ramp * 1000 - round(ramp * 1000)) > 1e-6:
        raise CharacteriseError(f"slew {slew_ns} ns gives a ramp of {ramp * 1000:.4f} ps, not whole picoseconds")
    return round(ramp * 1000) / 1000


def netlist_path(build, cell_name):
    return Path(build) / "extracted" / f"{cell_name}.spice"


def pwl(times, levels):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in zip(times, levels))


def deck_base(build, cell, corner, transient):
    path = netlist_path(build, cell.name)
    ports = cellmod.read_netlist(path, cell.name)
    cellmod.check_ports(cell, ports, path)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "mos_lib": str(kit.mos_lib()),
        "section": corner.section,
        "netlist": str(path.resolve()),
        "ports": ports,
        "temp": corner.temp,
        "vdd": corner.vdd,
        "output": cell.output,
        "options": transient.options,
        "step": transient.step,
        "max_step": transient.max_step,
    }


def pulse_train(cell, corner, pulses, load):
    """Window times of one transient on one load: the input rises and falls once for each (slew ns,
    window ns) of `pulses`, each pulse starting where the one before ends."""
    points = []
    times, levels = [0], [0]
    start = LEAD_NS * 1e-9
    for slew_ns, window_ns in pulses:
        ramp = ramp_ns(slew_ns) * 1e-9
        settle = window_ns * 1e-9
        t_rise = start
        t_fall = t_rise + settle
        t_end = t_fall + settle
        times += [t_rise, t_rise + ramp, t_fall, t_fall + ramp]
        levels += [0, corner.vdd, corner.vdd, 0]
        points.append({"load": load * 1e-12, "t_rise": t_rise, "t_fall": t_fall, "t_end": t_end})
        start = t_end
    if not points:
        raise CharacteriseError(f"{cell.name}: a transient needs one input pulse or more")
    run = {"t_stop": start + LEAD_NS * 1e-9, "pwl": pwl(times, levels)}
    for point in points:
        point.update(run)
    return points


def arc_points(cell, corner, slew_ns, load_list, settles=None):
    """Window times and input ramp of each load; `settles` (ns), one a load, replaces the default window."""
    if settles is not None and len(settles) != len(load_list):
        raise CharacteriseError(f"{cell.name}: {len(settles)} windows for {len(load_list)} loads")
    points = []
    for number, load in enumerate(load_list):
        settle = settles[number] if settles is not None else settle_ns(cell, corner, slew_ns, load)
        points += pulse_train(cell, corner, [(slew_ns, settle)], load)
    return points


def single_runs(points):
    """One transient for each point, as every deck but the pulse trains has."""
    return [[index] for index in range(len(points))]


def arc_measures(count, tag=""):
    names = []
    for index in range(count):
        for kind in ("d", "s", "q", "qin", "i", "v"):
            edges = ("start", "first", "second") if kind == "i" else ("first", "second")
            names += [f"{kind}_{edge}_{index}{tag}" for edge in edges]
    return tuple(names)


def instance(arc, ports, tag=""):
    """One arc state's instance in an arc deck; `tag` suffixes its nodes and sources."""
    first = "rise" if arc.positive else "fall"
    return {
        "tag": tag,
        "pin": arc.pin,
        "side": list(arc.side),
        "first_edge": first,
        "second_edge": "fall" if first == "rise" else "rise",
        "nodes": [port if port == "VSS" else f"{port}{tag}" for port in ports],
    }


def arc_job_name(arc, slew_index):
    return f"{arc.label}-s{slew_index}"


def arc_job(build, cell, corner, arc, slew_ns, transient, name, load_list=None, stage="nldm", settles=None):
    load_list = load_list if load_list is not None else loads(cell)
    context = deck_base(build, cell, corner, transient)
    dut = instance(arc, context["ports"])
    context.update({
        "arc_label": arc.label,
        "pin": arc.pin,
        "side": arc.side,
        "slews": [slew_ns],
        "first_edge": dut["first_edge"],
        "second_edge": dut["second_edge"],
        "slew_from": SLEW_FROM,
        "slew_to": SLEW_TO,
        "points": arc_points(cell, corner, slew_ns, load_list, settles),
        "instances": [dut],
    })
    context["runs"] = single_runs(context["points"])
    return spice.Job(stage, cell.name, corner.name, name, "arc.sp", context, arc_measures(len(load_list)))


def multi_arc_job(build, cell, corner, arc_list, slew_loads, transient, name, stage, tags, settles=None, runs=None):
    """Several arc states of one cell in one deck, one instance each, over (slew ns, load pF) points.

    `runs` groups the points into transients, each a list of indices into `slew_loads` that share
    one load, taken as a pulse train in that order. By default every point has its own transient.
    """
    if len(tags) != len(arc_list) or len(set(tags)) != len(tags):
        raise CharacteriseError(f"{cell.name}: {len(arc_list)} arc states need as many distinct tags, got {tags}")
    if settles is not None and len(settles) != len(slew_loads):
        raise CharacteriseError(f"{cell.name}: {len(settles)} windows for {len(slew_loads)} points")
    runs = single_runs(slew_loads) if runs is None else [list(run) for run in runs]
    if sorted(index for run in runs for index in run) != list(range(len(slew_loads))):
        raise CharacteriseError(f"{cell.name}: the transients {runs} do not take each of {len(slew_loads)} "
                                "points once")
    context = deck_base(build, cell, corner, transient)
    point_list = [None] * len(slew_loads)
    for run in runs:
        loads_of_run = {slew_loads[index][1] for index in run}
        if not run or len(loads_of_run) != 1:
            raise CharacteriseError(f"{cell.name}: a transient must hold one point or more, all on one load, "
                                    f"not loads {sorted(loads_of_run)}")
        windows = [settles[index] if settles is not None else settle_ns(cell, corner, *slew_loads[index])
                   for index in run]
        pulses = [(slew_loads[index][0], window) for index, window in zip(run, windows)]
        for index, point in zip(run, pulse_train(cell, corner, pulses, slew_loads[run[0]][1])):
            point_list[index] = point
    context.update({
        "arc_label": " ".join(arc.label for arc in arc_list),
        "slews": sorted(set(slew for slew, _ in slew_loads)),
        "slew_from": SLEW_FROM,
        "slew_to": SLEW_TO,
        "points": point_list,
        "runs": runs,
        "instances": [instance(arc, context["ports"], tag) for arc, tag in zip(arc_list, tags)],
    })
    measures = sum((arc_measures(len(point_list), tag) for tag in tags), ())
    return spice.Job(stage, cell.name, corner.name, name, "arc.sp", context, measures)


def arc_point_values(values, point, index, vdd, first_edge, tag="", signed_delay=False, earliest=None):
    """Delay, transition and internal energy of both output edges at one load.

    A delay at or below zero fails unless `signed_delay` allows it, or unless it lies after
    `earliest` (s). At a slow input ramp and a light load the output can cross 50% before the
    input does, and a mismatch sample near such a point may do so where the nominal cell does not.
    """
    values = {name[:-len(tag)] if tag else name: value for name, value in values.items()
              if not tag or name.endswith(f"_{index}{tag}")}
    result = {}
    load = point["load"]
    for edge in ("first", "second"):
        direction = first_edge if edge == "first" else ("fall" if first_edge == "rise" else "rise")
        rail = vdd if direction == "rise" else 0.0
        settled = values[f"v_{edge}_{index}"]
        if abs(settled - rail) > SETTLE_FRACTION * vdd:
            raise CharacteriseError(
                f"output not settled at the end of the {edge} window: {settled:.4g} V, rail {rail:g} V")
        start, stop = ("t_rise", "t_fall") if edge == "first" else ("t_fall", "t_end")
        window = point[stop] - point[start]
        before = "start" if edge == "first" else "first"
        leakage = -0.5 * (values[f"i_{before}_{index}"] + values[f"i_{edge}_{index}"])
        supplied = -vdd * values[f"q_{edge}_{index}"]
        internal = supplied - vdd * leakage * window
        if direction == "rise":
            internal -= load * vdd * vdd
        delay = values[f"d_{edge}_{index}"]
        slew = values[f"s_{edge}_{index}"]
        allowed = signed_delay or (earliest is not None and delay > earliest)
        if (delay <= 0 and not allowed) or slew <= 0:
            raise CharacteriseError(f"non-positive {direction} delay or slew ({delay:.4g}, {slew:.4g})")
        result[direction] = {"delay": delay, "slew": slew, "energy": internal}
    return result


def leakage_job(build, cell, corner, transient, stage="nldm"):
    context = deck_base(build, cell, corner, transient)
    states = []
    for values in cell.states():
        states.append({"label": cellmod.condition(values), "levels": list(values.items())})
    context.update({"inputs": cell.inputs, "states": states})
    count = len(states)
    measures = tuple(f"power_{i}" for i in range(count)) + tuple(f"out_{i}" for i in range(count))
    return spice.Job(stage, cell.name, corner.name, "leakage", "leakage.sp", context, measures)



def leakage_rows(cell, corner, values):
    """Leakage power of each input state, with its `when` over the inputs."""
    rows = []
    for index, state in enumerate(cell.states()):
        power = values[f"power_{index}"]
        out = values[f"out_{index}"]
        expected = cell.logic(state)
        if abs(out - expected * corner.vdd) > 0.1 * corner.vdd:
            raise CharacteriseError(
                f"{cell.name} at {corner.name}: output {out:.3g} V in state {cellmod.condition(state)}, "
                f"function gives {int(expected)}")
        if power <= 0:
            raise CharacteriseError(f"{cell.name} at {corner.name}: leakage {power:g} W in state "
                                    f"{cellmod.condition(state)} is not positive")
        rows.append({"when": cellmod.condition(state), "power_pw": power * 1e12})
    return rows
