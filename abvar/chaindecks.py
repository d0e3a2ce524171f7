"""Chain decks: the netlist of a chain, its input pulse, windows from the corner's tables and what it measures,
and the reader of the chains stage's result."""

import math
from pathlib import Path

from . import arcdecks, chains, corners, kit, libtables, resultfile, spice
from . import cells as cellmod
from .chains import ChainError

# The chain decks step with the trapezoidal rule at trtol 1 and five times the nldm stage's
# largest step. `abvar levers --study chains` ran them 2.2 to 2.5 times faster than the nldm
# setting and holds their sigma to sigma at that setting on the same seeds (reports/budget.md).
TRANSIENT = spice.Transient(max_step=5 * spice.TRANSIENT.max_step, trtol=1, method="trap")

RESULT = "chains.json"

# Both input edges run in one transient. The falling edge leaves once every stage has settled
# from the rising one, by the corner's tables with this margin, so the two waves travel down
# the chain together and the deck is about a third shorter than one edge after the other.
WINDOW_MARGIN = 1.25
WINDOW_TAILS = 3.0
WINDOW_PAD_NS = 0.05

# the global-and-local spread runs well past the mission corner's tables
GLOBAL_WINDOW_SCALE = 2.0

# a node is settled within this share of Vdd of its rail
SETTLE_FRACTION = arcdecks.SETTLE_FRACTION


def pin_capacitance(nldm, pin):
    """The larger of a pin's rise and fall capacitance (pF) from the nldm stage's result."""
    try:
        entry = nldm["capacitance"][pin]
        value = max(float(entry["rise"]), float(entry["fall"]))
    except (KeyError, TypeError, ValueError):
        raise ChainError(f"no capacitance of pin {pin} of {nldm.get('cell')} at {nldm.get('corner')}") from None
    if not (math.isfinite(value) and value > 0):
        raise ChainError(f"capacitance {value!r} of pin {pin} of {nldm.get('cell')} is not positive")
    return value


def stage_loads(chain, capacitances, wire_pf):
    """Load (pF) on each stage's output: the inputs it drives and the wire."""
    loads = []
    for stage in chains.stages(chain):
        driven = [(load.cell, load.pin) for load in stage.dummies]
        if stage.depth < chains.STAGES:
            following = chains.stages(chain)[stage.depth]
            driven.append((following.cell, following.pin))
        loads.append(sum(capacitances[key] for key in driven) + wire_pf)
    return loads


def clamp(slew_ns, index):
    """A slew held inside a table's index. A strong stage driving a light one can ramp faster
    than the index's smallest slew, and the tables are then read at that slew."""
    return min(max(slew_ns, index[0]), index[-1])


def propagate(library, chain, capacitances, wire_pf, slew_ns=chains.INPUT_SLEW_NS):
    """Mean delay, transition, input slew and load of every stage for both input edges, by the tables.

    `library` is a libtables.Library of the corner and `capacitances` maps (cell, pin) to pF.
    """
    loads = stage_loads(chain, capacitances, wire_pf)
    found = {}
    for launch in chains.EDGES:
        slew, edge, rows = slew_ns, launch, []
        for stage, load in zip(chains.stages(chain), loads):
            edge = edge if stage.positive else ("fall" if edge == "rise" else "rise")
            arc = chains.chain_arc(stage.cell)
            tables = library.tables(stage.cell, arc.pin, arc.output, arc.when)
            delay_table = tables[libtables.TABLE_NAMES[("delay", edge)]]
            looked_up = clamp(slew, delay_table.index_1)
            try:
                delay = delay_table.at(looked_up, load)
                transition = tables[libtables.TABLE_NAMES[("transition", edge)]].at(looked_up, load)
            except libtables.TableError as problem:
                raise ChainError(f"stage {stage.depth} ({stage.cell}): {problem}") from None
            rows.append({"depth": stage.depth, "cell": stage.cell, "edge": edge, "input_slew_ns": slew,
                         "looked_up_slew_ns": looked_up, "load_pf": load, "delay_ns": delay,
                         "transition_ns": transition})
            slew = transition
        found[launch] = rows
    return found


# the corner's tables

def library_path(build, corner_name):
    return Path(build) / "lib" / f"{corners.library_name(corner_name)}.lib"


def capacitances(build, corner, cell_names):
    found = {}
    for name in cell_names:
        data = libtables.read_nldm(Path(build) / "nldm" / corner.name / f"{name}.json")
        for pin in data["capacitance"]:
            found[(name, pin)] = pin_capacitance(data, pin)
    return found


def estimates(library, build, corner, chain, wire_pf):
    return propagate(library, chain, capacitances(build, corner, set(chain)), wire_pf)


def windows(estimates, scale=1.0):
    """Input pulse width, stop time and the repeat's stop time (ns) of a chain deck.

    The falling wave reaches stage k's input after stage k settled from the rising one when
    width + F(k-1) - tF(k-1) >= R(k) + 3 tR(k), with R and F the arrivals of the rising and
    falling waves from the input's 50% point and tR and tF their transitions (none at the input).
    """
    rising, falling = estimates["rise"], estimates["fall"]

    def arrivals(rows):
        total, found = 0.0, [0.0]
        for row in rows:
            total += max(row["delay_ns"], 0.0)
            found.append(total)
        return found

    rise_at, fall_at = arrivals(rising), arrivals(falling)
    needed = 0.0
    for number, row in enumerate(rising):
        leaves = fall_at[number] - (falling[number - 1]["transition_ns"] if number else 0.0)
        settled = rise_at[number + 1] + WINDOW_TAILS * row["transition_ns"]
        needed = max(needed, settled - leaves)
    ramp = arcdecks.ramp_ns(chains.INPUT_SLEW_NS)
    width = arcdecks.up_to_10ps(scale * WINDOW_MARGIN * needed + WINDOW_PAD_NS)
    last = fall_at[-1] + WINDOW_TAILS * falling[-1]["transition_ns"]
    stop = arcdecks.up_to_10ps(arcdecks.LEAD_NS + width + ramp + scale * WINDOW_MARGIN * last + WINDOW_PAD_NS)
    first = rise_at[1] + WINDOW_TAILS * rising[0]["transition_ns"]
    repeat = arcdecks.up_to_10ps(arcdecks.LEAD_NS + ramp + scale * WINDOW_MARGIN * first + WINDOW_PAD_NS)
    return width, stop, repeat


def input_pulse(vdd, width_ns):
    """PWL of the chain input: a rise after LEAD_NS, a fall `width_ns` later, both full ramps."""
    ramp = arcdecks.ramp_ns(chains.INPUT_SLEW_NS) * 1e-9
    start = arcdecks.LEAD_NS * 1e-9
    fall = start + width_ns * 1e-9
    return arcdecks.pwl([0, start, start + ramp, fall, fall + ramp], [0, 0, vdd, vdd, 0])


def _nodes(ports, pins, side, output):
    """Subcircuit nodes of one instance in the order of the extracted netlist's ports."""
    levels = {pin: "HI" if level else "LO" for pin, level in side}
    found = []
    for port in ports:
        if port in pins:
            found.append(pins[port])
        elif port in levels:
            found.append(levels[port])
        elif port in ("VDD", "VSS"):
            found.append(port)
        else:
            raise ChainError(f"port {port} of the extracted netlist is neither input, output, side nor supply")
    return found


def deck_stages(build, chain, vdd):
    """The stages as the deck template takes them, with their dummies."""
    ports = {}
    for name in set(chain):
        path = arcdecks.netlist_path(build, name)
        ports[name] = cellmod.read_netlist(path, name)
        cellmod.check_ports(cellmod.cell(name), ports[name], path)
    rows = []
    for stage in chains.stages(chain):
        output = cellmod.cell(stage.cell).output
        dummies = []
        for load in stage.dummies:
            dummy_output = cellmod.cell(load.cell).output
            dummies.append({"instance": load.instance, "cell": load.cell,
                            "nodes": _nodes(ports[load.cell], {load.pin: stage.output, dummy_output: load.output},
                                            load.side, dummy_output)})
        first = chains.output_edge(chain, stage.depth, "rise")
        second = chains.output_edge(chain, stage.depth, "fall")
        input_second = "fall" if stage.depth == 1 else chains.output_edge(chain, stage.depth - 1, "fall")
        rows.append({
            "depth": stage.depth, "instance": stage.instance, "cell": stage.cell, "input": stage.input,
            "output": stage.output,
            "nodes": _nodes(ports[stage.cell], {stage.pin: stage.input, output: stage.output}, stage.side, output),
            "dummies": dummies,
            "edge_rise": first, "edge_fall": second, "input_second": input_second,
            "leave_level": (1 - SETTLE_FRACTION) * vdd if input_second == "fall" else SETTLE_FRACTION * vdd,
        })
    return rows


def measures(repeat=True):
    names = []
    for depth in range(1, chains.STAGES + 1):
        names += [f"leave_{depth}", f"hold_{depth}", f"end_{depth}", f"d_rise_{depth}", f"d_fall_{depth}"]
    if repeat:
        names.append("again_rise_1")
    return tuple(names)


def chain_job(build, corner, chain, chain_name, estimates, wire_pf, models, name, stage="chains", seed=None,
              transient=TRANSIENT, scale=1.0):
    """One ngspice deck of a chain at a corner; with a seed, on a statistical section and repeated."""
    width, stop, repeat = windows(estimates, scale)
    models_file, section = models
    options = transient.options + (f" seed={seed}" if seed is not None else "")
    netlists = sorted({str(arcdecks.netlist_path(build, cell).resolve()) for cell in chain})
    context = {
        "chain_name": chain_name, "corner": corner.name, "slew_ns": chains.INPUT_SLEW_NS,
        "mos_lib": str(models_file), "section": section, "netlists": netlists, "temp": corner.temp,
        "options": options, "vdd": corner.vdd, "pwl": input_pulse(corner.vdd, width),
        "stages": deck_stages(build, chain, corner.vdd), "wire": wire_pf * 1e-12,
        "step": transient.step, "max_step": transient.max_step, "t_stop": stop * 1e-9,
        "repeat_stop": repeat * 1e-9 if seed is not None else None,
        "chain": list(chain), "width_ns": width, "startup_only": False,
    }
    return spice.Job(stage, chain_name, corner.name, name, "chain.sp", context, measures(seed is not None))


def startup_job(job):
    """The same deck cut to its start-up, which measures what a `tran` costs before its first step."""
    context = dict(job.context, startup_only=True)
    return spice.Job(job.stage, job.cell, job.corner, f"{job.name}-startup", job.template, context, ("start",))


def nominal_models(corner):
    return str(kit.mos_lib()), corner.section


def delays(job, values):
    """Delay (ns) from the chain input to every stage output for both input edges, after its checks.

    Every stage must sit within 1% of Vdd of its rail when the second wave reaches its input and
    at the end, and a seeded deck's repeated first point must equal the first run's.
    """
    vdd = job.context["vdd"]
    chain = job.context["chain"]
    wanted = measures("again_rise_1" in job.measures)
    missing = [name for name in wanted if name not in values]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise ChainError(f"{len(missing)} measure(s) missing: {shown}")
    # a NaN would pass the rail checks below, because every comparison with it is false
    for name in wanted:
        if not libtables.finite(values[name]):
            raise ChainError(f"measure {name} is not a finite number: {values[name]!r}")
    for depth in range(1, chains.STAGES + 1):
        for key, launch in (("hold", "rise"), ("end", "fall")):
            rail = vdd if chains.output_edge(chain, depth, launch) == "rise" else 0.0
            value = values[f"{key}_{depth}"]
            if abs(value - rail) > SETTLE_FRACTION * vdd:
                when = "when the second wave reached its input" if key == "hold" else "at the end"
                raise ChainError(f"stage {depth} sat at {value:.4g} V {when}, its rail is {rail:g} V")
    if "again_rise_1" in job.measures and values["again_rise_1"] != values["d_rise_1"]:
        raise ChainError(f"the repeated first point differs: {values['d_rise_1']:.6g} then "
                         f"{values['again_rise_1']:.6g}")
    found = {}
    for launch in chains.EDGES:
        found[launch] = {}
        for depth in chains.ALL_DEPTHS:
            value = values[f"d_{launch}_{depth}"]
            if not value > 0:
                raise ChainError(f"{launch} delay to depth {depth} is {value:.4g} s, not positive")
            found[launch][depth] = value * 1e9
    return found


# the chains stage's result

def table_name(cell_name):
    return cell_name


def read_chains(path):
    data = resultfile.read_json(path, ChainError, "chains")
    for key in ("samples", "seeds", "chains", "corners", "delays", "wire_pf", "slew_ns", "cells", "command"):
        if key not in data:
            raise ChainError(f"{path} has no '{key}'")
    samples = data["samples"]
    for corner_name in corners.MISSION_CORNERS:
        if corner_name not in data["corners"] or corner_name not in data["delays"]:
            raise ChainError(f"{path} holds no chains at {corner_name}")
        for name, chain in data["chains"].items():
            entry = data["delays"][corner_name].get(name)
            if entry is None:
                raise ChainError(f"{path}: no chain {name} at {corner_name}")
            wanted = ("local", "nominal") + (("global",) if chain["kind"] == "playback" else ())
            for study in wanted:
                if study not in entry:
                    raise ChainError(f"{path}: chain {name} at {corner_name} has no {study} result")
                for launch in chains.EDGES:
                    for depth in chains.ALL_DEPTHS:
                        try:
                            value = entry[study][launch][str(depth)]
                        except (KeyError, TypeError):
                            raise ChainError(f"{path}: chain {name} at {corner_name} has no {study} {launch} "
                                             f"delay at depth {depth}") from None
                        values = [value] if study == "nominal" else value
                        if study != "nominal" and (not isinstance(value, list) or len(value) != samples):
                            raise ChainError(f"{path}: chain {name} at {corner_name}, {study} {launch} depth "
                                             f"{depth}: {len(value) if isinstance(value, list) else 'no'} "
                                             f"samples, not {samples}")
                        if not all(libtables.finite(item) and item > 0 for item in values):
                            raise ChainError(f"{path}: chain {name} at {corner_name}, {study} {launch} depth "
                                             f"{depth} holds a delay that is not a positive number")
    return data
