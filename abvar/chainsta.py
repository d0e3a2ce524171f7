"""OpenSTA playback of the AOCV chains: plain, derated and POCV arrivals at every depth."""

import math
import re
import shutil
from pathlib import Path

from . import cells, chains, libtables, stascript

PACKAGE = Path(__file__).parent
SCRIPT = PACKAGE / "sta" / "chain.tcl"

TIMEOUT = stascript.TIMEOUT
LOG = "sta.log"
REPORT = "chain_report.txt"
NETLIST = "chain.v"
SETTINGS = "chain_settings.tcl"

ANALYSES = ("max", "min")
SIDES = {"late": "max", "early": "min"}

# ns; the report gives 9 decimals of OpenSTA's single-precision arrivals
TOLERANCE = 1e-6

DELAY_SIGMA_TABLES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall")


class ChainStaError(Exception):
    pass


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _stages(chain):
    try:
        return chains.stages(chain)
    except (chains.ChainError, cells.CellError) as problem:
        raise ChainStaError(f"chain {chain!r}: {problem}") from None


# netlist

def verilog(chain, module="chain"):
    """The chain as a Verilog module with input port `in` on n0 and output port `out` on n16."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", module):
        raise ChainStaError(f"{module!r} is not a Verilog module name")
    stages = _stages(chain)
    nodes = [chains.node(depth) for depth in range(chains.STAGES + 1)]
    open_wires = [f"open_{load.output}" for stage in stages for load in stage.dummies]

    def instance(cell_name, name, pin, side, given, driven):
        connections = [f".{pin}({given})"]
        connections += [f".{side_pin}(1'b{level})" for side_pin, level in side]
        connections.append(f".{cells.cell(cell_name).output}({driven})")
        return f"  {cell_name} {name} ({', '.join(connections)});"

    lines = [f"module {module} (in, out);", "  input in;", "  output out;",
             f"  wire {', '.join(nodes)};", f"  wire {', '.join(open_wires)};", "",
             f"  assign {nodes[0]} = in;", f"  assign out = {nodes[-1]};", ""]
    for stage in stages:
        lines.append(instance(stage.cell, stage.instance, stage.pin, stage.side, stage.input, stage.output))
        for load in stage.dummies:
            lines.append(instance(load.cell, load.instance, load.pin, load.side, stage.output,
                                  f"open_{load.output}"))
    lines += ["endmodule", ""]
    return "\n".join(lines)


# derates

def derate_plan(chain, derates):
    """(side, depth, ((instance, rise factor, fall factor), ...)) for each side and depth, every factor checked.

    A cell's factor is one number for both edges, or a mapping of "rise" and "fall" to one each.
    OpenSTA 3.1.0 applies a -rise or -fall cell delay derate by the edge at the arc's input, so
    only a cell whose arc keeps its edge should be given two.
    """
    if derates is None:
        return []
    stages = _stages(chain)
    if not isinstance(derates, dict):
        raise ChainStaError(f"derates must map late or early to tables by depth, not {type(derates).__name__}")
    plan = []
    for side, tables in derates.items():
        if side not in SIDES:
            raise ChainStaError(f"unknown derate side {side!r} (late or early)")
        if not isinstance(tables, dict):
            raise ChainStaError(f"{side} derates must map depths to factors by cell")
        for depth, factors in tables.items():
            where = f"{side} derate at depth {depth!r}"
            if not isinstance(depth, int) or isinstance(depth, bool) or depth not in chains.ALL_DEPTHS:
                raise ChainStaError(f"{where}: the depth must be a whole number from 1 to {chains.STAGES}")
            if not isinstance(factors, dict):
                raise ChainStaError(f"{where}: factors must be given by cell name")
            edges = {}
            for cell_name, factor in factors.items():
                if cell_name not in cells.CELLS:
                    raise ChainStaError(f"{where}: unknown cell {cell_name!r}")
                given = factor if isinstance(factor, dict) else {"rise": factor, "fall": factor}
                if sorted(given) != ["fall", "rise"]:
                    raise ChainStaError(f"{where}: factors of {cell_name} by edge must give rise and fall, "
                                        f"not {sorted(given)}")
                for edge, value in given.items():
                    if not _finite(value) or not value > 0:
                        raise ChainStaError(f"{where}: factor {value!r} of {cell_name} ({edge}) is not a positive "
                                            "finite number")
                edges[cell_name] = (float(given["rise"]), float(given["fall"]))
            missing = sorted({stage.cell for stage in stages[:depth]} - set(factors))
            if missing:
                raise ChainStaError(f"{where}: no factor for {', '.join(missing)}")
            pairs = tuple((stage.instance, *edges[stage.cell]) for stage in stages if stage.cell in factors)
            plan.append((side, depth, pairs))
    plan.sort(key=lambda entry: (entry[0] != "late", entry[1]))
    return plan


def _settings(module, pocv, wire_pf, slew_ns, plan):
    entries = []
    for side, depth, pairs in plan:
        factors = " ".join(f"{instance} {rise!r} {fall!r}" for instance, rise, fall in pairs)
        entries.append(f"  {{{side} {depth} {{{factors}}}}}")
    nets = " ".join(chains.node(depth) for depth in range(1, chains.STAGES + 1))
    return "\n".join([
        f"set module {module}",
        f"set pocv {int(bool(pocv))}",
        f"set wire_pf {float(wire_pf)!r}",
        f"set slew_ns {float(slew_ns)!r}",
        f"set nets {{{nets}}}",
        "set derates {", *entries, "}", ""])


# POCV tables

def check_sigma_tables(liberty, chain):
    """Every cell of the chain must carry delay sigma tables on its chain arc, else OpenSTA takes 0."""
    try:
        library = libtables.Library(liberty)
        for name in sorted(set(chain)):
            arc = chains.chain_arc(name)
            found = library.sigma_tables(name, arc.pin, arc.output, arc.when)
            missing = [table for table in DELAY_SIGMA_TABLES if table not in found]
            if missing:
                raise ChainStaError(f"{liberty}: cell {name} has no {' or '.join(missing)} on arc {arc.label}, "
                                    "so OpenSTA would time it with sigma 0")
    except libtables.TableError as problem:
        raise ChainStaError(str(problem)) from None


# the report

_MARK = re.compile(r"^path (plain|mean|(?:late|early) \d+) (max|min) (rise|fall)$")
_HEADERS = {"Startpoint": "in (input port)", "Endpoint": "out (output port)", "Path Group": "unconstrained"}


def _expected_points(chain, launch):
    """(description, columns, edge) of every point of the path from `in` to `out`."""
    found = [("input external delay", 2, launch), ("in (in)", 4, launch)]
    for stage in _stages(chain):
        pin = cells.cell(stage.cell).output
        found.append((f"{stage.instance}/{pin} ({stage.cell})", 4, chains.output_edge(chain, stage.depth, launch)))
    found.append(("out (out)", 3, found[-1][2]))
    return found


def _read_path(lines, chain, key, where):
    label, analysis, launch = key
    name = f"{where}: path {label} {analysis} {launch}"
    headers = dict(_HEADERS, **{"Path Type": analysis})
    read, arrival = stascript.read_path(lines, name, where, ChainStaError, headers, _expected_points(chain, launch))

    if read[0]["time"] != 0 or read[1]["time"] != 0:
        raise ChainStaError(f"{name}: the input arrives at {read[1]['time']:g} ns, not 0")
    if read[-1]["time"] != read[-2]["time"] or arrival != read[-1]["time"]:
        raise ChainStaError(f"{name}: out arrives at {read[-1]['time']:g} ns and the path ends at {arrival:g} ns, "
                            f"but stage {chains.STAGES} arrives at {read[-2]['time']:g} ns")
    stages = read[2:-1]
    return {"arrival": {depth: point["time"] for depth, point in enumerate(stages, start=1)},
            "load": {depth: point["cap"] for depth, point in enumerate(stages, start=1)}}


def expected_paths(plan, pocv):
    keys = [("plain", analysis, launch) for analysis in ANALYSES for launch in chains.EDGES]
    keys += [(f"{side} {depth}", SIDES[side], launch) for side, depth, _ in plan for launch in chains.EDGES]
    if pocv:
        keys += [("mean", analysis, launch) for analysis in ANALYSES for launch in chains.EDGES]
    return keys


def parse_report(text, chain, keys, where):
    """Arrival and load at every stage output of each path in `keys` (label, analysis, launch)."""
    problems = stascript.problems(text)
    if problems:
        raise ChainStaError(f"{where}: OpenSTA reported: {problems[0]}")
    sections = stascript.sections(text, _MARK, where, ChainStaError)
    missing = [" ".join(key) for key in keys if key not in sections]
    if missing:
        raise ChainStaError(f"{where}: no path {missing[0]} in the report")
    extra = [" ".join(key) for key in sections if key not in keys]
    if extra:
        raise ChainStaError(f"{where}: unexpected path {extra[0]} in the report")
    return {key: _read_path(sections[key], chain, key, where) for key in keys}


def parse_settings(text, where):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^pocv_(mode|quantile) (\S+)$", line.strip())
        if match:
            if match.group(1) in found:
                raise ChainStaError(f"{where}: pocv_{match.group(1)} printed twice")
            found[match.group(1)] = match.group(2)
    if found.get("mode") not in ("scalar", "normal"):
        raise ChainStaError(f"{where}: POCV mode is {found.get('mode')!r}")
    try:
        quantile = float(found["quantile"])
    except (KeyError, ValueError):
        raise ChainStaError(f"{where}: no POCV quantile printed") from None
    if not math.isfinite(quantile) or quantile <= 0:
        raise ChainStaError(f"{where}: POCV quantile {quantile:g} is not positive")
    return found["mode"], quantile


# checks between paths

def compare_analyses(longest, shortest, label):
    """Max against min analysis of one launch edge without derates or sigma.

    Where both analyses see the same load at every stage up to a depth, their arrivals there must
    agree within TOLERANCE. A Liberty pin with capacitance ranges gives the max analysis the top of
    the range and the min analysis the bottom, so there the max analysis must see at least the load
    of the min analysis at every stage and arrive no earlier.
    """
    same = True
    for depth in sorted(longest["arrival"]):
        top, bottom = longest["load"][depth], shortest["load"][depth]
        if top < bottom:
            raise ChainStaError(f"{label}: the min analysis sees {bottom:g} pF at stage {depth}, "
                                f"more than the max analysis ({top:g} pF)")
        same = same and top == bottom
        late, early = longest["arrival"][depth], shortest["arrival"][depth]
        if same and abs(late - early) > TOLERANCE:
            raise ChainStaError(f"{label}: at depth {depth} the max analysis arrives at {late:.9f} ns and the min "
                                f"analysis at {early:.9f} ns with the same loads")
        if not same and late < early:
            raise ChainStaError(f"{label}: at depth {depth} the max analysis arrives at {late:.9f} ns, before the "
                                f"min analysis ({early:.9f} ns)")


def check_spread(mean, bound, side, label):
    """The POCV margin over the mean must be positive and grow at every stage."""
    previous = 0.0
    for depth in sorted(mean):
        margin = bound[depth] - mean[depth] if side == "late" else mean[depth] - bound[depth]
        if not margin > previous:
            raise ChainStaError(f"{label}: the {side} POCV margin is {margin:.9f} ns at depth {depth} after "
                                f"{previous:.9f} ns, so a stage up to there has no {side} sigma")
        previous = margin


# running

def _by_depth(values, depths=chains.ALL_DEPTHS):
    return {depth: values[depth] for depth in depths}


def run(liberty, chain, folder, wire_pf, slew_ns=chains.INPUT_SLEW_NS, derates=None, pocv=False, timeout=TIMEOUT):
    """OpenSTA on one chain with one Liberty file, in `folder`, in a single sta process."""
    chain = tuple(chain)
    _stages(chain)
    liberty = Path(liberty).resolve()
    folder = Path(folder)
    if not liberty.is_file():
        raise ChainStaError(f"Liberty file missing: {liberty}")
    if not _finite(wire_pf) or wire_pf < 0:
        raise ChainStaError(f"wire capacitance {wire_pf!r} pF is not a finite number of zero or more")
    if not _finite(slew_ns) or not slew_ns > 0:
        raise ChainStaError(f"input slew {slew_ns!r} ns is not a positive finite number")
    if not _finite(timeout) or not timeout > 0:
        raise ChainStaError(f"timeout {timeout!r} s is not a positive finite number")
    plan = derate_plan(chain, derates)
    if pocv:
        check_sigma_tables(liberty, chain)
    sta = shutil.which("sta")
    if sta is None:
        raise ChainStaError("sta (OpenSTA) not found on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    log, report, netlist, settings = (folder / name for name in (LOG, REPORT, NETLIST, SETTINGS))
    for stale in (log, report, netlist, settings):
        stale.unlink(missing_ok=True)
    netlist.write_text(verilog(chain))
    settings.write_text(_settings("chain", pocv, wire_pf, slew_ns, plan))

    variables = {"ABVAR_STA_LIBERTY": str(liberty), "ABVAR_STA_NETLIST": str(netlist.resolve()),
                 "ABVAR_STA_SETTINGS": str(settings.resolve()), "ABVAR_STA_REPORT": str(report.resolve())}
    command, output = stascript.run(SCRIPT, folder, log, variables, ChainStaError, timeout)
    if not report.is_file():
        raise ChainStaError(f"{log}: sta wrote no report {report}")
    mode, quantile = parse_settings(output, log)
    if mode != ("normal" if pocv else "scalar"):
        raise ChainStaError(f"{log}: POCV mode {mode} in a run with pocv={pocv}")
    paths = parse_report(report.read_text(errors="replace"), chain, expected_paths(plan, pocv), report)

    # max against min
    reference = "mean" if pocv else "plain"
    for launch in chains.EDGES:
        compare_analyses(paths[(reference, "max", launch)], paths[(reference, "min", launch)],
                         f"{report}: {reference} {launch}")

    result = {
        "liberty": str(liberty),
        "netlist": str(netlist),
        "log": str(log),
        "report": str(report),
        "command": command,
        "chain": list(chain),
        "wire_pf": float(wire_pf),
        "slew_ns": float(slew_ns),
        "pocv_mode": mode,
        "plain": {analysis: {launch: _by_depth(paths[("plain", analysis, launch)]["arrival"])
                             for launch in chains.EDGES} for analysis in ANALYSES},
        "load": {analysis: {launch: _by_depth(paths[("plain", analysis, launch)]["load"])
                            for launch in chains.EDGES} for analysis in ANALYSES},
        "derated": {},
        "pocv": None,
        "quantile": quantile if pocv else None,
    }
    for side, depth, _ in plan:
        for launch in chains.EDGES:
            arrival = paths[(f"{side} {depth}", SIDES[side], launch)]["arrival"][depth]
            result["derated"].setdefault(side, {}).setdefault(launch, {})[depth] = arrival
    if pocv:
        result["pocv"] = {}
        for launch in chains.EDGES:
            mean = {analysis: paths[("mean", analysis, launch)]["arrival"] for analysis in ANALYSES}
            bound = {analysis: paths[("plain", analysis, launch)]["arrival"] for analysis in ANALYSES}
            check_spread(mean["max"], bound["max"], "late", f"{report}: {launch}")
            check_spread(mean["min"], bound["min"], "early", f"{report}: {launch}")
            result["pocv"][launch] = {depth: {"mean": mean["max"][depth], "early_mean": mean["min"][depth],
                                              "late": bound["max"][depth], "early": bound["min"][depth]}
                                      for depth in chains.ALL_DEPTHS}
    return result
