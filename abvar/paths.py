"""Whole timed paths: the adder mapped by Yosys on each written library, timed by OpenSTA with its SDF read
back, and its longest sensitised paths simulated whole in ngspice. Single-cell chains of nand3_1 and buf_1
are held to their nominal ngspice decks the same way."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import arcdecks, cells, chaindecks, chains, chainsta, corners, kit, libtables, pathsearch, resultfile
from . import spice, stascript
from .chains import ChainError
from .pathsearch import PathError

PACKAGE = Path(__file__).parent
DESIGN = PACKAGE / "synth" / "adder_parity.v"
TOP = "adder_parity"
MAP_SCRIPT = PACKAGE / "synth" / "map.tcl"
STA_SCRIPT = PACKAGE / "sta" / "paths.tcl"
RESULT = "paths.json"

# boundary of every timing, in STA and in the decks
SLEW_NS = 0.06
LOAD_PF = 0.005

# ABC buffers by the library's own delays against this driver and load (fF)
ABC_DRIVER = "sg13g2_buf_1"
ABC_LOAD_FF = 5.0
ABC_DELAY_PS = 1000

LIMIT = 0.10
MIN_STAGES = 15
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")

# single-cell chains, each arrival at these depths held to the chain's nominal deck
CHAIN_CELLS = ("sg13g2_nand3_1", "sg13g2_buf_1")
CHAIN_DEPTHS = (1, 4, 8, 16)
CHAIN_JOB = "chain_nominal"

# candidates tried for each corner and end edge, best first, when the simulation refuses one
TRIES = 3

SDF_DIGITS = 4

# The decks step as the chain decks do. One path is run again at a four times smaller step
# (the `fine` run) and must agree within FINE_LIMIT, so the step is shown to be fine enough.
TRANSIENT = spice.Transient(max_step=5 * spice.TRANSIENT.max_step, trtol=1, method="trap")
FINE_FACTOR = 4
FINE_LIMIT = 0.005
FINE_CORNER = "fast_1p32V_m40C"

WINDOW_MARGIN = 1.5
WINDOW_PAD_NS = 0.2

# the tables against STA's own lookup and the SDF's printed delays
LOOKUP_TOLERANCE_NS = 2e-6

# Yosys lines that carry 'warning' and are expected: ABC names the kinds of two-input gate
# that a four-cell library lacks, and its retiming step notes a network with no flip-flops.
EXPECTED_WARNINGS = (
    re.compile(r"^ABC: Warnings: genlib library reader cannot detect the "
               r"(?:[A-Z0-9]+(?:, | and |, and ))*[A-Z0-9]+ gates?\.$"),
    re.compile(r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$"),
)


class PathsError(Exception):
    pass


# mapping

def yosys_problems(text):
    """Lines of a Yosys log that warn or fail, other than the expected ones."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not re.search(r"warning|error", stripped, re.I):
            continue
        if any(pattern.match(stripped) for pattern in EXPECTED_WARNINGS):
            continue
        found.append(stripped)
    return found


def map_design(liberty, folder, timeout=300):
    """The adder mapped on one library in `folder`; any Yosys warning but the expected ones fails."""
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise PathsError(f"Liberty file missing: {liberty}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise PathsError("yosys not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    constraints = folder / "abc.constr"
    constraints.write_text(f"set_driving_cell {ABC_DRIVER}\nset_load {ABC_LOAD_FF}\n")
    mapped = folder / "mapped.v"
    log = folder / "yosys.log"
    for stale in (mapped, log):
        stale.unlink(missing_ok=True)
    variables = {"ABVAR_LIBERTY": str(liberty), "ABVAR_DESIGN": str(DESIGN), "ABVAR_TOP": TOP,
                 "ABVAR_CONSTR": str(constraints.resolve()), "ABVAR_MAPPED": str(mapped.resolve()),
                 "ABVAR_DELAY": str(ABC_DELAY_PS)}
    try:
        done = subprocess.run([yosys, "-q", "-l", str(log.resolve()), "-c", str(MAP_SCRIPT)], cwd=folder,
                              env=dict(os.environ, **variables), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PathsError(f"{folder}: yosys did not finish within {timeout} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    problems = yosys_problems(text + "\n" + done.stdout)
    if done.returncode != 0:
        detail = f": {problems[0]}" if problems else ""
        raise PathsError(f"{log}: yosys exit {done.returncode}{detail}")
    if problems:
        raise PathsError(f"{log}: Yosys reported: {problems[0]}")
    if not mapped.is_file():
        raise PathsError(f"{log}: yosys wrote no {mapped.name}")
    return mapped


def read_mapped(path, cell_names):
    try:
        return pathsearch.read_verilog(Path(path).read_text(), str(path), cell_names)
    except (OSError, PathError, cells.CellError) as problem:
        raise PathsError(str(problem)) from None


_SEARCHES = {}


def candidates(netlist, text):
    """Candidates for each end edge, best first; one search for each distinct netlist."""
    key = hashlib.sha256(text.encode()).hexdigest()
    if key not in _SEARCHES:
        try:
            found = pathsearch.search(netlist, MIN_STAGES)
        except PathError as problem:
            raise PathsError(str(problem)) from None
        _SEARCHES[key] = {edge: pathsearch.longest(found, edge)[:TRIES] for edge in EDGES}
    chosen = _SEARCHES[key]
    for edge in EDGES:
        if not chosen[edge]:
            raise PathsError(f"no sensitised path of {MIN_STAGES} stages or more ends on a {edge} edge")
    return chosen


# STA

def label_of(edge, attempt):
    return f"{edge}{attempt}"


def _tcl_path(label, candidate):
    pins = " ".join(f"{instance}/{pin}" for instance, _, pin in candidate.stages)
    return f"{{{label} {candidate.launch} {{{candidate.start}}} {{{pins}}} {{{candidate.end}}}}}"


def sta_settings(chosen, sdf_in="", sdf_out=""):
    paths = " ".join(_tcl_path(label_of(edge, attempt), candidate)
                     for edge in EDGES for attempt, candidate in enumerate(chosen[edge]))
    return (f"set module {TOP}\nset slew_ns {SLEW_NS}\nset load_pf {LOAD_PF}\n"
            f"set sdf_in {{{sdf_in}}}\nset sdf_out {{{sdf_out}}}\nset sdf_digits {SDF_DIGITS}\n"
            f"set paths [list {paths}]\n")


_MARK = re.compile(r"^path (\S+) (max|min)$")


def _expected_points(candidate):
    """(description, columns, edge) of every point of a candidate's path, by the edges the search
    recorded under its vector pair."""
    edges = candidate.edges
    if len(edges) != len(candidate.nets) or edges[0] != candidate.launch or edges[-1] != candidate.edge:
        raise PathsError(f"path from {candidate.start}: its edges do not match its nets")
    found = [("input external delay", 2, edges[0]), (f"{candidate.start} (in)", 4, edges[0])]
    for position, (instance, cell_name, pin) in enumerate(candidate.stages):
        found.append((f"{instance}/{pin} ({cell_name})", 3, edges[position]))
        found.append((f"{instance}/{cells.cell(cell_name).output} ({cell_name})", 4, edges[position + 1]))
    found.append((f"{candidate.end} (out)", 3, edges[-1]))
    return found


def read_path(lines, candidate, key, where):
    """Stages and arrival of one reported path, point by point against the candidate."""
    label, analysis = key
    name = f"{where}: path {label} {analysis}"
    headers = {"Startpoint": f"{candidate.start} (input port)", "Endpoint": f"{candidate.end} (output port)",
               "Path Group": "unconstrained", "Path Type": analysis}
    read, arrival = stascript.read_path(lines, name, where, PathsError, headers, _expected_points(candidate))
    if read[-1]["edge"] != candidate.edge:
        raise PathsError(f"{name}: the path ends on a {read[-1]['edge']} edge, not {candidate.edge}")
    if abs(read[-1]["time"] - arrival) > 1e-9:
        raise PathsError(f"{name}: the output arrives at {read[-1]['time']:g} ns, the path at {arrival:g} ns")
    stages = []
    for number, (instance, cell_name, pin) in enumerate(candidate.stages):
        given, driven = read[2 + 2 * number], read[3 + 2 * number]
        stages.append({"instance": instance, "cell": cell_name, "pin": pin, "input_edge": given["edge"],
                       "output_edge": driven["edge"], "input_slew_ns": given["slew"], "load_pf": driven["cap"],
                       "delay_ns": driven["delay"], "arrival_ns": driven["time"]})
    return {"arrival_ns": arrival, "stages": stages}


def parse_report(text, chosen, where):
    """Every candidate's max and min path; a missing, extra or unparsed one fails."""
    problems = stascript.problems(text)
    if problems:
        raise PathsError(f"{where}: OpenSTA reported: {problems[0]}")
    sections = stascript.sections(text, _MARK, where, PathsError)
    wanted = {}
    for edge in EDGES:
        for attempt, candidate in enumerate(chosen[edge]):
            for analysis in ANALYSES:
                wanted[(label_of(edge, attempt), analysis)] = candidate
    missing = [" ".join(key) for key in wanted if key not in sections]
    if missing:
        raise PathsError(f"{where}: no path {missing[0]} in the report")
    extra = [" ".join(key) for key in sections if key not in wanted]
    if extra:
        raise PathsError(f"{where}: unexpected path {extra[0]} in the report")
    return {key: read_path(sections[key], candidate, key, where) for key, candidate in wanted.items()}


def run_sta(liberty, netlist, folder, chosen, sdf_in=None, sdf_out=None, timeout=stascript.TIMEOUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder / "settings.tcl"
    report = folder / "report.txt"
    log = folder / "sta.log"
    for stale in (report, log) + ((Path(sdf_out),) if sdf_out else ()):
        stale.unlink(missing_ok=True)
    settings.write_text(sta_settings(chosen, str(Path(sdf_in).resolve()) if sdf_in else "",
                                     str(Path(sdf_out).resolve()) if sdf_out else ""))
    variables = {"ABVAR_STA_LIBERTY": str(Path(liberty).resolve()), "ABVAR_STA_NETLIST": str(Path(netlist).resolve()),
                 "ABVAR_STA_SETTINGS": str(settings.resolve()), "ABVAR_STA_REPORT": str(report.resolve())}
    stascript.run(STA_SCRIPT, folder, log, variables, PathsError, timeout)
    if not report.is_file():
        raise PathsError(f"{log}: sta wrote no report {report}")
    if sdf_out and not Path(sdf_out).is_file():
        raise PathsError(f"{log}: sta wrote no SDF {sdf_out}")
    return parse_report(report.read_text(errors="replace"), chosen, report)


def half_digit(digits=SDF_DIGITS):
    """Half the SDF's last printed digit (ns), with room for the binary rounding of a value exactly on it."""
    return 0.5 * 10 ** -digits + 1e-9


def compare_sdf(plain, annotated, where, digits=SDF_DIGITS):
    """Each stage delay with the SDF read back within half the SDF's last printed digit."""
    half = half_digit(digits)
    worst = 0.0
    for key, path in plain.items():
        again = annotated[key]
        for stage, other in zip(path["stages"], again["stages"]):
            gap = abs(stage["delay_ns"] - other["delay_ns"])
            worst = max(worst, gap)
            if gap > half:
                raise PathsError(f"{where}: path {' '.join(key)} stage {stage['instance']}: {stage['delay_ns']:.6f} ns "
                                 f"from the library, {other['delay_ns']:.6f} ns with the SDF")
        bound = half * len(path["stages"])
        if abs(path["arrival_ns"] - again["arrival_ns"]) > bound:
            raise PathsError(f"{where}: path {' '.join(key)} arrives at {path['arrival_ns']:.6f} ns from the library "
                             f"and {again['arrival_ns']:.6f} ns with the SDF")
    return worst


# SDF

_NUMBER = stascript.NUMBER
_IOPATH = re.compile(rf"^\(IOPATH (\S+) (\S+) \(({_NUMBER})?::({_NUMBER})?\) \(({_NUMBER})?::({_NUMBER})?\)\)$")


def sdf_iopath(text, instance, pin, output, where):
    """{edge: (min, max)} of one IOPATH of an instance, by the output's edge."""
    blocks = re.findall(r"\(CELL\s*\(CELLTYPE \"([^\"]+)\"\)\s*\(INSTANCE ([^)\s]*)\)(.*?)\n \)", text, re.S)
    found = [body for _, name, body in blocks if name == instance]
    if len(found) != 1:
        raise PathsError(f"{where}: {len(found)} CELL entries for instance {instance}")
    hits = []
    for line in found[0].splitlines():
        match = _IOPATH.match(line.strip())
        if line.strip().startswith("(IOPATH") and not match:
            raise PathsError(f"{where}: unparsed IOPATH line {line.strip()!r}")
        if match and match.group(1) == pin and match.group(2) == output:
            hits.append(match)
    if len(hits) != 1:
        raise PathsError(f"{where}: {len(hits)} IOPATH {pin} {output} entries for instance {instance}")
    values = [float(value) if value is not None else None for value in hits[0].groups()[2:]]
    if None in values:
        raise PathsError(f"{where}: IOPATH {pin} {output} of {instance} leaves a value out")
    return {"rise": (values[0], values[1]), "fall": (values[2], values[3])}


def lookup(table, slew, load):
    """A table's value at (slew, load) as OpenSTA reads it, past either end of an index too, because
    a fast stage can ramp quicker than the smallest slew."""
    try:
        return libtables.interpolate(table.index_1, table.index_2, table.values, slew, load, extend=True)
    except libtables.TableError as problem:
        raise PathsError(f"{table.where}: {problem}") from None


def table_delay(library, stage):
    """The Liberty's delay of one reported stage at its reported slew and load."""
    arcs = [arc for arc in cells.arcs(cells.cell(stage["cell"])) if arc.pin == stage["pin"]]
    if len(arcs) != 1:
        raise PathsError(f"{stage['cell']} has {len(arcs)} arcs from {stage['pin']}")
    tables = library.tables(stage["cell"], stage["pin"], cells.cell(stage["cell"]).output, "")
    table = tables[libtables.TABLE_NAMES[("delay", stage["output_edge"])]]
    return lookup(table, stage["input_slew_ns"], stage["load_pf"])


def hand_checks(library, path, sdf_text, where, analysis="max"):
    """The sum of table lookups along a path against its arrival, and one IOPATH against its lookup.

    OpenSTA writes each IOPATH as (min::max), the min analysis's delay first.
    """
    total = sum(table_delay(library, stage) for stage in path["stages"])
    bound = LOOKUP_TOLERANCE_NS * len(path["stages"])
    if abs(total - path["arrival_ns"]) > bound:
        raise PathsError(f"{where}: the tables sum to {total:.6f} ns along the path, STA arrives at "
                         f"{path['arrival_ns']:.6f} ns")
    stage = max(path["stages"], key=lambda row: row["delay_ns"])
    looked_up = table_delay(library, stage)
    iopath = sdf_iopath(sdf_text, stage["instance"], stage["pin"], cells.cell(stage["cell"]).output, where)
    printed = iopath[stage["output_edge"]][{"min": 0, "max": 1}[analysis]]
    half = 0.5 * 10 ** -SDF_DIGITS + LOOKUP_TOLERANCE_NS
    if abs(printed - looked_up) > half:
        raise PathsError(f"{where}: IOPATH {stage['pin']} {cells.cell(stage['cell']).output} of {stage['instance']} "
                         f"prints {printed:.4f} ns for a {stage['output_edge']} output, the table gives "
                         f"{looked_up:.6f} ns at {stage['input_slew_ns']:g} ns and {stage['load_pf']:g} pF")
    return {"analysis": analysis, "path_sum_ns": total, "path_arrival_ns": path["arrival_ns"],
            "instance": stage["instance"],
            "cell": stage["cell"], "pin": stage["pin"], "edge": stage["output_edge"],
            "slew_ns": stage["input_slew_ns"], "load_pf": stage["load_pf"], "table_ns": looked_up,
            "sdf_ns": printed}


# decks

def node(net):
    """A SPICE node for a Verilog net, one for one.

    ngspice folds case and reads brackets as its own syntax, so every character but a lower-case
    letter or a digit is written as an underscore and two hex digits (a[3] becomes na_5b3_5d).
    """
    if not net or not net.isascii():
        raise PathsError(f"net {net!r} has no SPICE node")
    return "n" + "".join(char if char.islower() or char.isdigit() else f"_{ord(char):02x}" for char in net)


def deck_instances(build, netlist):
    ports = {}
    rows = []
    for instance in netlist.instances:
        if instance.cell not in ports:
            path = arcdecks.netlist_path(build, instance.cell)
            try:
                ports[instance.cell] = cells.read_netlist(path, instance.cell)
                cells.check_ports(cells.cell(instance.cell), ports[instance.cell], path)
            except cells.CellError as problem:
                raise PathsError(str(problem)) from None
        pins = dict(instance.pins)
        nodes = [port if port in ("VDD", "VSS") else node(pins[port]) for port in ports[instance.cell]]
        rows.append({"name": instance.name.strip("_") or instance.name, "nodes": nodes, "cell": instance.cell})
    names = [row["name"].lower() for row in rows]
    if len(set(names)) != len(names):
        raise PathsError("two instances share a name in the deck, as ngspice folds case")
    return rows


def window_ns(arrival_ns):
    return arcdecks.up_to_10ps(arcdecks.LEAD_NS + arcdecks.ramp_ns(SLEW_NS) + WINDOW_MARGIN * arrival_ns + WINDOW_PAD_NS)


def path_job(build, corner, netlist, candidate, arrival_ns, name, transient=TRANSIENT):
    """One ngspice deck: the whole netlist at `before`, then the path's input switched to `after`."""
    vdd = corner.vdd
    start = arcdecks.LEAD_NS * 1e-9
    ramp = arcdecks.ramp_ns(SLEW_NS) * 1e-9
    sources = []
    for bit, net in enumerate(netlist.inputs):
        level = vdd * ((candidate.before >> bit) & 1)
        if net == candidate.start:
            final = vdd * ((candidate.after >> bit) & 1)
            value = f"PWL({arcdecks.pwl([0, start, start + ramp], [level, level, final])})"
        else:
            value = f"{level:.6g}"
        sources.append({"node": node(net), "value": value})
    sides = pathsearch.side_inputs(netlist, candidate)
    saved = [f"v({node(net)})" for net in candidate.nets]
    saved += [f"v({node(net)})" for net in sorted({net for _, _, net in sides} - set(candidate.nets))]
    options = transient.options
    context = {
        "label": name, "module": netlist.module, "corner": corner.name, "stages": candidate.length,
        "start": candidate.start, "launch": candidate.launch, "end": candidate.end, "edge": candidate.edge,
        "mos_lib": str(kit.mos_lib()), "section": corner.section,
        "netlists": sorted({str(arcdecks.netlist_path(build, instance.cell).resolve())
                            for instance in netlist.instances}),
        "temp": corner.temp, "options": options, "vdd": vdd, "sources": sources,
        "instances": deck_instances(build, netlist), "outputs": [node(net) for net in netlist.outputs],
        "load": LOAD_PF * 1e-12, "saved": saved, "waves": "waves.txt",
        "step": transient.step, "max_step": transient.max_step, "t_stop": window_ns(arrival_ns) * 1e-9,
    }
    return spice.Job("paths", TOP, corner.name, name, "paths.sp", context, ())


def read_waves(path, names):
    """Time and each saved node's voltage from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise PathsError(f"{path}: {problem}") from None
    if data.shape[0] < 2:
        raise PathsError(f"{path}: {data.shape[0]} time points, fewer than two")
    if data.shape[1] != 2 * len(names):
        raise PathsError(f"{path}: {data.shape[1]} columns for {len(names)} nodes")
    times = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], times):
            raise PathsError(f"{path}: the nodes are not on one time axis")
    if not np.all(np.isfinite(data)) or np.any(np.diff(times) <= 0):
        raise PathsError(f"{path}: a value is not finite or time does not rise")
    return times, {name: data[:, 2 * number + 1] for number, name in enumerate(names)}


def crossings(times, values, level):
    """Times at which a waveform crosses `level`, by linear interpolation between points."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = times[index], times[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def check_switching(candidate, side_nets, times, waves, vdd):
    """The path's delay (ns) in the simulation, or PathsError naming why the pair does not sensitise it.

    Every net on the path must cross Vdd/2 exactly once, each after the one before it, and no side
    input may cross at all.
    """
    level = vdd / 2
    previous = None
    at = []
    for net in candidate.nets:
        found = crossings(times, waves[net], level)
        if len(found) != 1:
            raise PathsError(f"net {net} on the path crosses Vdd/2 {len(found)} times, not once")
        if previous is not None and found[0] <= previous:
            raise PathsError(f"net {net} crosses Vdd/2 at {found[0] * 1e9:.4f} ns, before the net ahead of it")
        previous = found[0]
        at.append(found[0])
    for net in side_nets:
        found = crossings(times, waves[net], level)
        if found:
            raise PathsError(f"side input {net} crosses Vdd/2 {len(found)} times")
    final = waves[candidate.end][-1] > level
    if final != (candidate.edge == "rise"):
        raise PathsError(f"the output {candidate.end} ends {'high' if final else 'low'} after a {candidate.edge} edge")
    return (at[-1] - at[0]) * 1e9


def relative_error(sta_ns, spice_ns):
    if not (spice_ns > 0 and math.isfinite(sta_ns)):
        raise PathsError(f"delays {sta_ns!r} ns (STA) and {spice_ns!r} ns (ngspice) cannot be compared")
    return sta_ns / spice_ns - 1


def within(error, limit=LIMIT):
    return abs(error) <= limit


def simulated(build, job, netlist, candidate, corner):
    """The delay of a finished job, or the reason its pair was refused."""
    sides = pathsearch.side_inputs(netlist, candidate)
    side_nets = sorted({net for _, _, net in sides} - set(candidate.nets))
    names = list(candidate.nets) + side_nets
    times, waves = read_waves(job.folder(build) / "waves.txt", names)
    try:
        return check_switching(candidate, side_nets, times, waves, corner.vdd), None
    except PathsError as problem:
        return None, str(problem)


# chains

def time_chains(build, corner):
    """OpenSTA's plain arrivals of each chain at one corner, {cell: {analysis: {launch: {depth: ns}}}}."""
    liberty = chaindecks.library_path(build, corner.name)
    found = {}
    for cell_name in CHAIN_CELLS:
        folder = Path(build) / "paths" / corner.name / f"chain_{cell_name}"
        try:
            result = chainsta.run(liberty, chains.single(cell_name), folder, LOAD_PF, derates=None, pocv=False)
        except (chainsta.ChainStaError, ChainError) as problem:
            raise PathsError(f"{corner.name}: chain {cell_name}: {problem}") from None
        found[cell_name] = result["plain"]
    return found


def chain_jobs(build, corner):
    """The nominal deck of each chain at one corner, its windows from the corner's own tables."""
    jobs = {}
    try:
        library = libtables.Library(chaindecks.library_path(build, corner.name))
        for cell_name in CHAIN_CELLS:
            chain = chains.single(cell_name)
            rows = chaindecks.estimates(library, build, corner, chain, LOAD_PF)
            jobs[cell_name] = chaindecks.chain_job(build, corner, chain, chaindecks.table_name(cell_name), rows,
                                                   LOAD_PF, chaindecks.nominal_models(corner), CHAIN_JOB,
                                                   stage="paths")
    except (ChainError, libtables.TableError, cells.CellError) as problem:
        raise PathsError(f"{corner.name}: chain deck: {problem}") from None
    return jobs


def chain_delays(build, job, results):
    """Delays (ns) of a finished chain deck at CHAIN_DEPTHS, {launch: {depth: ns}}."""
    try:
        if job.key not in results:
            raise ChainError("the deck gave no result")
        values = chaindecks.delays(job, results[job.key])
    except ChainError as problem:
        raise PathsError(f"{job.corner}: chain {job.cell}: {job.folder(build)}: {problem}") from None
    return {launch: {depth: values[launch][depth] for depth in CHAIN_DEPTHS} for launch in chains.EDGES}


def _same(given, expected):
    if isinstance(expected, str):
        return given == expected
    return libtables.finite(given) and math.isclose(given, expected, rel_tol=1e-9, abs_tol=1e-12)


def chain_reference(build, corner_list):
    """The chains stage's nominal delays at the mission corners, {corner: {cell: {launch: {depth: ns}}}},
    and the file they came from (None when every corner is a kit corner).

    Those decks are the ones that the kit corners run here, so a file whose chains saw another wire
    load, input slew, step, supply, temperature or models is refused.
    """
    wanted = [corner for corner in corner_list if not arcdecks.is_kit_corner(corner)]
    if not wanted:
        return {}, None
    path = Path(build) / chaindecks.RESULT
    try:
        data = chaindecks.read_chains(path)
    except ChainError as problem:
        raise PathsError(str(problem)) from None
    except (AttributeError, KeyError, TypeError) as problem:
        raise PathsError(f"{path} is garbled ({type(problem).__name__}: {problem})") from None

    settings = {"wire_pf": LOAD_PF, "slew_ns": chains.INPUT_SLEW_NS, "transient": chaindecks.TRANSIENT.label}
    for key, expected in settings.items():
        if key not in data:
            raise PathsError(f"{path} has no '{key}'")
        if not _same(data[key], expected):
            raise PathsError(f"{path}: the chains ran with {key} {data[key]!r}, the paths stage's decks with "
                             f"{expected!r}")

    found = {}
    for corner in wanted:
        recorded = data["corners"].get(corner.name) if isinstance(data["corners"], dict) else None
        if not isinstance(recorded, dict):
            raise PathsError(f"{path} holds no chains at {corner.name}")
        sections = recorded.get("sections")
        conditions = {"vdd": (recorded.get("vdd"), corner.vdd), "temp": (recorded.get("temp"), corner.temp),
                      "nominal section": (sections.get("nominal") if isinstance(sections, dict) else None,
                                          corner.section)}
        for key, (given, expected) in conditions.items():
            if not _same(given, expected):
                raise PathsError(f"{path}: the chains at {corner.name} ran with {key} {given!r}, the corner has "
                                 f"{expected!r}")
        found[corner.name] = {}
        for cell_name in CHAIN_CELLS:
            name = chaindecks.table_name(cell_name)
            chain = data["chains"].get(name) if isinstance(data["chains"], dict) else None
            if not isinstance(chain, dict) or chain.get("cells") != list(chains.single(cell_name)):
                raise PathsError(f"{path} holds no chain {name} of {chains.STAGES} {cell_name}")
            # read_chains has held every chain's nominal delays at every mission corner to positive numbers
            nominal = data["delays"][corner.name][name]["nominal"]
            found[corner.name][cell_name] = {launch: {depth: nominal[launch][str(depth)] for depth in CHAIN_DEPTHS}
                                             for launch in chains.EDGES}
    return found, path


def chain_rows(arrivals, delays, source):
    """One row for each chain, launch edge and depth, with both analyses' errors against ngspice."""
    rows = []
    for cell_name in CHAIN_CELLS:
        for launch in chains.EDGES:
            for depth in CHAIN_DEPTHS:
                spice_ns = delays[cell_name][launch][depth]
                row = {"chain": cell_name, "launch": launch, "depth": depth, "ngspice_ns": spice_ns}
                for analysis in ANALYSES:
                    row[f"sta_{analysis}_ns"] = arrivals[cell_name][analysis][launch][depth]
                for analysis in ANALYSES:
                    row[f"error_{analysis}"] = relative_error(row[f"sta_{analysis}_ns"], spice_ns)
                row["source"] = source
                rows.append(row)
    return rows


# the stage

def fine_transient(transient=TRANSIENT):
    return spice.Transient(max_step=transient.max_step / FINE_FACTOR, trtol=transient.trtol,
                           reltol=transient.reltol, step=transient.step / FINE_FACTOR, method=transient.method)


def _candidate_record(candidate):
    return {"start": candidate.start, "launch": candidate.launch, "end": candidate.end, "edge": candidate.edge,
            "stages": candidate.length, "cells": list(candidate.cells),
            "instances": [f"{instance}/{pin}" for instance, _, pin in candidate.stages],
            "before": candidate.before, "after": candidate.after, "switching": candidate.switching}


def time_corner(build, corner, cell_names):
    """Mapping, STA with its SDF read back and the hand checks of one corner."""
    liberty = Path(build) / "lib" / f"{corners.library_name(corner.name)}.lib"
    folder = Path(build) / "paths" / corner.name
    mapped = map_design(liberty, folder / "yosys")
    netlist = read_mapped(mapped, cell_names)
    chosen = candidates(netlist, mapped.read_text())
    covered = set(chosen["rise"][0].cells) | set(chosen["fall"][0].cells)
    if covered != set(cell_names):
        absent = sorted(set(cell_names) - covered)
        raise PathsError(f"{corner.name}: the longest sensitised paths pass no {', '.join(absent)}")
    sdf = folder / f"{TOP}.sdf"
    plain = run_sta(liberty, mapped, folder / "sta", chosen, sdf_out=sdf)
    annotated = run_sta(liberty, mapped, folder / "sta_sdf", chosen, sdf_in=sdf)
    gap = compare_sdf(plain, annotated, f"{corner.name} SDF")
    checks = hand_checks(libtables.Library(liberty), plain[(label_of("rise", 0), "max")], sdf.read_text(),
                         f"{corner.name} hand check")
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    return {"liberty": liberty, "mapped": mapped, "netlist": netlist, "chosen": chosen, "plain": plain,
            "annotated": annotated, "sdf": sdf, "sdf_gap_ns": gap, "hand": checks, "counts": counts}


def run(build, corner_list, cell_names, command, workers=None):
    """Every corner's mapping and timing, then its sensitised paths in ngspice, and the chains against
    their nominal decks; paths.json in `build`."""
    build = Path(build)
    chain_ngspice, reference = chain_reference(build, corner_list)
    timed = {corner.name: time_corner(build, corner, cell_names) for corner in corner_list}
    by_name = {corner.name: corner for corner in corner_list}

    # The mission corners reuse the chains stage's nominal decks, so only the kit corners run their own.
    chain_sta = {corner.name: time_chains(build, corner) for corner in corner_list}
    chained = {corner.name: chain_jobs(build, corner) for corner in corner_list if arcdecks.is_kit_corner(corner)}
    chain_list = [job for found in chained.values() for job in found.values()]
    fine_corner = FINE_CORNER if FINE_CORNER in by_name else corner_list[0].name

    def job(corner_name, edge, attempt, transient=TRANSIENT, suffix=""):
        found = timed[corner_name]
        candidate = found["chosen"][edge][attempt]
        arrival = found["plain"][(label_of(edge, attempt), "max")]["arrival_ns"]
        return path_job(build, by_name[corner_name], found["netlist"], candidate, arrival,
                        f"{label_of(edge, attempt)}{suffix}", transient)

    # The fine run goes with the first round, on the first candidate, and again only if the
    # simulation refused that one.
    attempts = {(name, edge): 0 for name in timed for edge in EDGES}
    accepted, refused, seconds = {}, [], {}
    fine = job(fine_corner, "rise", 0, fine_transient(), "_fine")
    extra = [fine]
    while attempts:
        jobs = {key: job(key[0], key[1], attempt) for key, attempt in attempts.items()}
        # the fine deck starts first, so that it does not run alone at the end, and the short chain
        # decks go with the first round last
        results = spice.run_jobs("paths", extra + list(jobs.values()) + chain_list, build, workers=workers,
                                 seconds=seconds)
        for corner_name, found in chained.items():
            chain_ngspice[corner_name] = {cell_name: chain_delays(build, chain_job, results)
                                          for cell_name, chain_job in found.items()}
        extra, chained, chain_list = [], {}, []
        following = {}
        for key, attempt in attempts.items():
            corner_name, edge = key
            chosen = timed[corner_name]["chosen"][edge]
            delay, reason = simulated(build, jobs[key], timed[corner_name]["netlist"], chosen[attempt],
                                      by_name[corner_name])
            if delay is not None:
                accepted[key] = {"attempt": attempt, "ngspice_ns": delay}
                continue
            refused.append({"corner": corner_name, "edge": edge, "attempt": attempt, "reason": reason})
            if attempt + 1 >= len(chosen):
                raise PathsError(f"{corner_name}: no candidate path ending on a {edge} edge switches cleanly in "
                                 f"ngspice ({len(chosen)} tried); the last: {reason}")
            following[key] = attempt + 1
        attempts = following
    attempt = accepted[(fine_corner, "rise")]["attempt"]
    if attempt:
        fine = job(fine_corner, "rise", attempt, fine_transient(), "_fine")
        spice.run_jobs("paths", [fine], build, workers=workers, seconds=seconds)

    # the step against one at a quarter of it
    candidate = timed[fine_corner]["chosen"]["rise"][attempt]
    fine_delay, reason = simulated(build, fine, timed[fine_corner]["netlist"], candidate, by_name[fine_corner])
    if fine_delay is None:
        raise PathsError(f"{fine_corner}: the path run at a {FINE_FACTOR} times smaller step does not switch "
                         f"cleanly: {reason}")
    coarse = accepted[(fine_corner, "rise")]["ngspice_ns"]
    step_error = coarse / fine_delay - 1
    if abs(step_error) > FINE_LIMIT:
        raise PathsError(f"{fine_corner}: the path takes {coarse:.5f} ns at the deck's step and {fine_delay:.5f} ns "
                         f"at a {FINE_FACTOR} times smaller one ({step_error:+.2%}, limit {FINE_LIMIT:.1%})")

    corners_out = {}
    for name, found in timed.items():
        rows = []
        for edge in EDGES:
            outcome = accepted[(name, edge)]
            label = label_of(edge, outcome["attempt"])
            candidate = found["chosen"][edge][outcome["attempt"]]
            row = {"path": label, "edge": edge, **_candidate_record(candidate),
                   "ngspice_ns": outcome["ngspice_ns"]}
            for analysis in ANALYSES:
                arrival = found["plain"][(label, analysis)]["arrival_ns"]
                error = relative_error(arrival, outcome["ngspice_ns"])
                row[f"sta_{analysis}_ns"] = arrival
                row[f"sdf_{analysis}_ns"] = found["annotated"][(label, analysis)]["arrival_ns"]
                row[f"error_{analysis}"] = error
            rows.append(row)
        corners_out[name] = {
            "liberty": str(resultfile.project_path(found["liberty"])),
            "mapped": str(resultfile.project_path(found["mapped"])),
            "sdf": str(resultfile.project_path(found["sdf"])),
            "cells": found["counts"], "sdf_gap_ns": found["sdf_gap_ns"], "hand_check": found["hand"],
            "paths": rows,
            "chains": chain_rows(chain_sta[name], chain_ngspice[name],
                                 "paths" if arcdecks.is_kit_corner(by_name[name]) else chaindecks.RESULT),
        }
    adder_seconds = {key: value for key, value in seconds.items() if key[1] == TOP}
    chain_seconds = {key: value for key, value in seconds.items() if key[1] != TOP}
    result = {
        "generated_by": "abvar.paths",
        "command": command,
        "commit": _commit(),
        "design": str(resultfile.project_path(DESIGN)),
        "slew_ns": SLEW_NS, "load_pf": LOAD_PF, "limit": LIMIT, "min_stages": MIN_STAGES,
        "sdf_digits": SDF_DIGITS, "transient": TRANSIENT.label,
        "fine": {"corner": fine_corner, "transient": fine_transient().label, "ngspice_ns": fine_delay,
                 "coarse_ns": coarse, "error": step_error, "limit": FINE_LIMIT, "stages": candidate.length},
        "refused": refused,
        "deck_seconds": round(sum(adder_seconds.values()), 1), "decks": len(adder_seconds),
        "seconds_by_deck": {"/".join(key[2:]): round(value, 1) for key, value in sorted(adder_seconds.items())},
        "chain_cells": list(CHAIN_CELLS), "chain_depths": list(CHAIN_DEPTHS), "chain_stages": chains.STAGES,
        "chain_slew_ns": chains.INPUT_SLEW_NS, "chain_wire_pf": LOAD_PF, "chain_transient": chaindecks.TRANSIENT.label,
        "chain_reference": str(resultfile.project_path(reference)) if reference else None,
        "chain_deck_seconds": round(sum(chain_seconds.values()), 1), "chain_decks": len(chain_seconds),
        "corners": corners_out,
    }
    path = build / RESULT
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path


def _number(row, key):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{key} is {value!r}, not a number")
    return float(value)


def chain_misses(path, name, corner):
    """The chain arrivals of one corner that miss ngspice; a missing, repeated, unexpected or garbled row fails."""
    wanted = [(cell_name, launch, depth) for cell_name in CHAIN_CELLS for launch in chains.EDGES
              for depth in CHAIN_DEPTHS]
    seen = set()
    misses = []
    try:
        rows = corner["chains"]
        if not isinstance(rows, list):
            raise TypeError(f"chains is a {type(rows).__name__}, not a list")
        for row in rows:
            depth = row["depth"]
            if isinstance(depth, bool) or not isinstance(depth, int):
                raise TypeError(f"depth is {depth!r}, not a whole number")
            key = (row["chain"], row["launch"], depth)
            shown = f"{key[0]} {key[1]} depth {depth}"
            if key not in wanted:
                raise PathsError(f"{path}: {name} holds an unexpected chain row {shown}")
            if key in seen:
                raise PathsError(f"{path}: {name} holds the chain row {shown} twice")
            seen.add(key)
            spice_ns = _number(row, "ngspice_ns")
            for analysis in ANALYSES:
                error = relative_error(_number(row, f"sta_{analysis}_ns"), spice_ns)
                if not within(error):
                    misses.append(f"{name} chain {shown} {analysis} {error:+.2%}")
    except (KeyError, TypeError, ValueError) as problem:
        raise PathsError(f"{path}: {name} has a garbled chain row ({type(problem).__name__}: {problem})") from None
    missing = [key for key in wanted if key not in seen]
    if missing:
        cell_name, launch, depth = missing[0]
        raise PathsError(f"{path}: {name} has no chain row {cell_name} {launch} depth {depth} "
                         f"({len(missing)} missing)")
    return misses


def check(path):
    """The accuracy gate: every path and chain arrival of both analyses within LIMIT of ngspice."""
    data = resultfile.read_json(path, PathsError, "paths")
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise PathsError(f"{path}: no corner was timed")
    misses = []
    for name, corner in data["corners"].items():
        try:
            rows = corner["paths"]
            edges = sorted(row["edge"] for row in rows)
            if edges != sorted(EDGES):
                raise PathsError(f"{path}: {name} holds paths ending on {edges or 'no edge'}, not one on each edge")
            for row in rows:
                for analysis in ANALYSES:
                    error = relative_error(float(row[f"sta_{analysis}_ns"]), float(row["ngspice_ns"]))
                    if not within(error):
                        misses.append(f"{name} {row['edge']} {analysis} {error:+.2%}")
        except (KeyError, TypeError, ValueError) as problem:
            raise PathsError(f"{path}: {name} has a garbled path row ({type(problem).__name__}: {problem})") from None
    for name, corner in data["corners"].items():
        misses += chain_misses(path, name, corner)
    if misses:
        raise PathsError(f"{len(misses)} path arrival(s) miss ngspice by more than {LIMIT:.0%}: {'; '.join(misses)}")


def _commit():
    """The checked-out commit the stage ran on, for the report."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=PACKAGE, stdout=subprocess.PIPE,
                              stderr=subprocess.DEVNULL, text=True, timeout=30)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=PACKAGE,
                                 stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "no git checkout"
    if done.returncode != 0 or not done.stdout.strip():
        return "no git checkout"
    return done.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def _percent(value):
    return f"{value * 100:+.2f}%"


def chain_section(data, path):
    """The report's table of chain errors, a row for each corner, chain and launch edge."""
    depths = data["chain_depths"]

    def source(kind):
        return [name for name, corner in data["corners"].items()
                if any(row.get("source") == kind for row in corner.get("chains", []))]

    kit_run, reused = source("paths"), source(chaindecks.RESULT)
    sources = []
    if kit_run:
        sources.append(f"The paths stage ran the decks at {', '.join(kit_run)}.")
    if reused:
        sources.append(f"At {', '.join(reused)} the delays are the chains stage's own nominal decks, read from "
                       f"{data['chain_reference']}.")
    cells_shown = " and ".join(name.removeprefix("sg13g2_") for name in data["chain_cells"])
    lines = [
        "", "## Chains", "",
        f"Each chain holds {data['chain_stages']} stages of one cell ({cells_shown}). Every stage drives the next "
        f"stage's input and one more input of the same cell with its output left open, the last stage two such "
        f"inputs, and every stage output carries {data['chain_wire_pf'] * 1000:g} fF of wire as well. The chain "
        f"input has a transition of {data['chain_slew_ns']:g} ns. OpenSTA timed each chain with the corner's "
        f"library at the same input slew and wire load, and ngspice ran it on each corner's nominal models at "
        f"transient {data['chain_transient']}. " + " ".join(sources),
        "",
        f"Each entry gives the error of the max and the min analysis at one depth, STA over ngspice less one, and "
        f"both must lie within {data['limit']:.0%}.",
        "",
        "| corner | chain | launch | " + " | ".join(f"depth {depth}" for depth in depths) + " |",
        "|---|---|---|" + "---:|" * len(depths),
    ]
    for name, corner in data["corners"].items():
        found = {}
        for row in corner.get("chains", []):
            found[(row["chain"], row["launch"], row["depth"])] = row
        for cell_name in data["chain_cells"]:
            for launch in chains.EDGES:
                entries = []
                for depth in depths:
                    row = found.get((cell_name, launch, depth))
                    if row is None:
                        raise PathsError(f"{path}: {name} has no chain row {cell_name} {launch} depth {depth}")
                    entries.append(f"{row['error_max'] * 100:+.2f} / {row['error_min'] * 100:+.2f}%")
                lines.append(f"| {name} | {cell_name.removeprefix('sg13g2_')} | {launch} | " + " | ".join(entries)
                             + " |")
    return lines


def report(path, out):
    """reports/paths.md from build/paths.json."""
    data = resultfile.read_json(path, PathsError, "paths")
    for key in ("command", "commit", "design", "slew_ns", "load_pf", "limit", "transient", "fine", "refused",
                "corners", "deck_seconds", "decks", "sdf_digits", "chain_cells", "chain_depths", "chain_stages",
                "chain_slew_ns", "chain_wire_pf", "chain_transient", "chain_reference"):
        if key not in data:
            raise PathsError(f"{path} has no '{key}'")
    fine = data["fine"]
    lines = [
        f"Generated by `abvar paths` from {path}.",
        "",
        "# Timed paths",
        "",
        f"The run was `{data['command']}` on {data['commit']}. Yosys mapped `{data['design']}` onto each corner's "
        f"library, OpenSTA timed "
        f"it with an input transition of {data['slew_ns']:g} ns and {data['load_pf'] * 1000:g} fF on every output, "
        f"wrote SDF with {data['sdf_digits']} digits and timed it again with the SDF read back. ngspice ran the whole "
        f"mapped netlist on the extracted cells at transient {data['transient']}, {data['decks']} decks taking "
        f"{data['deck_seconds']:g} s in all.",
        "",
        f"Each row is the longest path that a vector pair sensitises, ending on the edge given. Error is STA over "
        f"ngspice less one, and both analyses must lie within {data['limit']:.0%}.",
        "",
        "| corner | path | edge | stages | ngspice (ns) | STA max (ns) | error | STA min (ns) | error |",
        "|---|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for name, corner in data["corners"].items():
        for row in corner["paths"]:
            lines.append(f"| {name} | {row['start']} {row['launch']} to {row['end']} | {row['edge']} | {row['stages']} "
                         f"| {row['ngspice_ns']:.4f} | {row['sta_max_ns']:.4f} | {_percent(row['error_max'])} "
                         f"| {row['sta_min_ns']:.4f} | {_percent(row['error_min'])} |")
    lines += chain_section(data, path)
    lines += ["", "## Mapping and SDF", "",
              "| corner | buf_1 | inv_8 | nand3_1 | nor2b_1 | worst stage, SDF against library (ns) |",
              "|---|---:|---:|---:|---:|---:|"]
    for name, corner in data["corners"].items():
        counts = corner["cells"]
        lines.append(f"| {name} | " + " | ".join(str(counts.get(f"sg13g2_{cell}", 0))
                                                 for cell in ("buf_1", "inv_8", "nand3_1", "nor2b_1"))
                     + f" | {corner['sdf_gap_ns']:.6f} |")
    lines += ["", "## Hand checks", "",
              "The Liberty tables, read at the slews and loads that STA reports, are summed along the rising path's "
              "max analysis and compared with its arrival. The stage with the largest delay is looked up alone and "
              "compared with its IOPATH in the SDF.", "",
              "| corner | table sum (ns) | STA arrival (ns) | instance | table (ns) | SDF IOPATH (ns) |",
              "|---|---:|---:|---|---:|---:|"]
    for name, corner in data["corners"].items():
        hand = corner["hand_check"]
        lines.append(f"| {name} | {hand['path_sum_ns']:.6f} | {hand['path_arrival_ns']:.6f} | {hand['instance']} "
                     f"({hand['cell'].removeprefix('sg13g2_')} {hand['pin']}, {hand['edge']}) | {hand['table_ns']:.6f} "
                     f"| {hand['sdf_ns']:.4f} |")
    lines += ["", "## Step", "",
              f"The rising path at {fine['corner']} ({fine['stages']} stages) ran again at transient "
              f"{fine['transient']}: "
              f"{fine['ngspice_ns']:.5f} ns against {fine['coarse_ns']:.5f} ns at the deck's step "
              f"({_percent(fine['error'])}, limit {fine['limit']:.1%})."]
    lines += ["", "## Refused pairs", ""]
    if data["refused"]:
        lines += ["| corner | edge | candidate | reason |", "|---|---|---:|---|"]
        for row in data["refused"]:
            lines.append(f"| {row['corner']} | {row['edge']} | {row['attempt']} | {row['reason']} |")
    else:
        lines.append("The simulation refused no candidate's vector pair.")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
