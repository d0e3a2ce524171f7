"""The chains and aocv stages: Monte Carlo of cell chains, AOCV derates against depth and their playback."""

import datetime
import json
import math
from pathlib import Path

import numpy as np

from . import aocvtables, chaindecks, chains, chainsta, corners, kit, libtables, pending, resultfile, sampledecks, spice
from . import cells as cellmod
from .chaindecks import RESULT, capacitances, estimates, library_path, read_chains, table_name
from .chains import ChainError

# An inv_8 chain deck took 15.3 s where nand3_1's took 5.8 s and buf_1's 4.7 s (reports/budget.md),
# so CI chains nand3_1 with buf_1, which also gives CI a cell whose chain keeps its edge.
PLANS = {
    "ci": {"cells": ("sg13g2_buf_1", "sg13g2_nand3_1"), "mixed": 1},
    "full": {"cells": cellmod.FULL, "mixed": 4},
}

# numpy seed of the mixed chains' compositions, not an ngspice seed, so outside the sample plan
MIXED_DRAW = 1000

STUDIES = ("local", "global")
FAMILY_LEVEL = 0.01
ARRIVAL_LIMIT = 0.10
SELF_LIMIT = 0.01
PENDING_PREFIX = "abvar:aocv:"
ARRIVAL_PREFIX = "abvar:aocv_arrival:"
CELLS_PREFIX = "abvar:aocv_cells:"


def mixed_name(number):
    return f"mixed{number}"


def mixed_chains(plan, seed_base):
    return chains.draw(plan["cells"], seed_base, plan["mixed"])


def global_models(build):
    """The generated global-and-local section, as the global-and-local study recorded it."""
    path = Path(build) / "mc.json"
    study = resultfile.read_json(path, ChainError, "mc")
    models = study.get("models") if isinstance(study, dict) else None
    if not isinstance(models, dict) or not isinstance(models.get("file"), str) or not models.get("section"):
        raise ChainError(f"{path} names no model file and section")
    return str(Path(models["file"]).resolve()), models["section"]


def chain_sets(plan, seed_base):
    """(kind, name, chain) of every chain of a plan: single-cell chains for the tables, mixed ones for playback."""
    found = [("table", table_name(name), chains.single(name)) for name in plan["cells"]]
    found += [("playback", mixed_name(number), chain)
              for number, chain in enumerate(mixed_chains(plan, seed_base), start=1)]
    return found


def planned_seeds(seeding):
    """Seeds of each case's table, playback and global chains in a sample plan."""
    return {case: {"table": seeding.seeds("table_chains", case), "local": seeding.seeds("playback_chains", case),
                   "global": seeding.seeds("global_chains", case)} for case in corners.CASES}


def chain_seeds(build, seeding):
    """The plan's chain seeds, once build/mc.json shows the global-and-local study ran on the seeds
    that the global chains share at each case."""
    path = Path(build) / "mc.json"
    study = resultfile.read_json(path, ChainError, "mc")
    recorded = study.get("seeds") if isinstance(study, dict) else None
    found = planned_seeds(seeding)
    for case in corners.CASES:
        global_seeds = found[case]["global"]
        ran = recorded.get(case) if isinstance(recorded, dict) else None
        whole = isinstance(ran, list) and len(ran) == 2 and all(isinstance(seed, int) for seed in ran)
        if not whole or ran[0] != global_seeds[0] or ran[1] < global_seeds[-1]:
            shown = f"seeds {ran[0]} to {ran[1]}" if whole else "no seeds"
            raise ChainError(f"{path} records {shown} at {case}, but the global chains there take seeds "
                             f"{global_seeds[0]} to {global_seeds[-1]} of the global-and-local study of the "
                             f"{seeding.run} run; run 'abvar mc --sample {seeding.run}' again")
    return found


def build_jobs(build, plan, profile, seeding, stage="chains"):
    cases = corners.mission_cases(build)
    wire_pf = profile.wire_load * 1e12
    global_section = global_models(build)
    seeds = chain_seeds(build, seeding)
    jobs = []
    for case, corner in cases.items():
        local_section = sampledecks.local_models(corner)
        tt = kit.Corner(corner.name, "tt", corner.vdd, corner.temp)
        library = libtables.Library(library_path(build, corner.name))
        for kind, name, chain in chain_sets(plan, MIXED_DRAW):
            rows = estimates(library, build, corner, chain, wire_pf)
            studies = [("local", "table" if kind == "table" else "local", corner, local_section, 1.0)]
            if kind == "playback":
                studies.append(("global", "global", tt, global_section, chaindecks.GLOBAL_WINDOW_SCALE))
            for study, seed_set, deck_corner, models, scale in studies:
                for index, seed in enumerate(seeds[case][seed_set]):
                    jobs.append(chaindecks.chain_job(build, deck_corner, chain, name, rows, wire_pf, models,
                                                     f"{study}/sample{index:03d}", stage, seed=seed, scale=scale))
            jobs.append(chaindecks.chain_job(build, corner, chain, name, rows, wire_pf,
                                             chaindecks.nominal_models(corner), "nominal", stage))
    return jobs


def collect(jobs, results):
    """Delays of every chain deck by corner, chain and study; the nominal deck gives one value a depth."""
    found = {}
    for job in jobs:
        study, _, _ = job.name.partition("/")
        if job.key not in results:
            raise ChainError(f"{job.folder('build')}: the deck gave no result")
        try:
            values = chaindecks.delays(job, results[job.key])
        except ChainError as problem:
            raise ChainError(f"{job.folder('build')}: {problem}") from None
        entry = found.setdefault(job.corner, {}).setdefault(job.cell, {})
        if study == "nominal":
            entry["nominal"] = {launch: {str(depth): value for depth, value in values[launch].items()}
                                for launch in chains.EDGES}
            continue
        samples = entry.setdefault(study, {launch: {str(depth): [] for depth in chains.ALL_DEPTHS}
                                           for launch in chains.EDGES})
        for launch in chains.EDGES:
            for depth in chains.ALL_DEPTHS:
                samples[launch][str(depth)].append(values[launch][depth])
    return found


def seconds_per_deck(jobs, seconds):
    found = {}
    for job in jobs:
        kind = "nominal" if job.name == "nominal" else job.name.partition("/")[0]
        found.setdefault(f"{job.cell}/{kind}", []).append(seconds[job.key])
    return {key: round(sum(times) / len(times), 2) for key, times in sorted(found.items())}


def run_chains(build, plan, profile, mission_path, seeding, command, workers=None):
    """Monte Carlo of every chain at every mission corner on the sample plan's seeds; writes build/chains.json."""
    path = Path(build) / RESULT
    path.unlink(missing_ok=True)
    samples = seeding.count("table_chains")
    jobs = build_jobs(build, plan, profile, seeding)
    seeds = planned_seeds(seeding)
    seconds = {}
    results = spice.run_jobs("chains", jobs, build, workers, seconds=seconds)
    cases = corners.mission_cases(build)
    result = {
        "command": command,
        "date": datetime.date.today().isoformat(),
        "mission": str(mission_path),
        "seeds": {corner.name: {kind: [found[0], found[-1]] for kind, found in seeds[case].items()}
                  for case, corner in cases.items()},
        "samples": samples,
        "transient": chaindecks.TRANSIENT.label,
        "wire_pf": profile.wire_load * 1e12,
        "slew_ns": chains.INPUT_SLEW_NS,
        "cells": list(plan["cells"]),
        "chains": {name: {"kind": kind, "cells": list(chain)} for kind, name, chain in chain_sets(plan, MIXED_DRAW)},
        "corners": {corner.name: {"case": case, "vdd": corner.vdd, "temp": corner.temp,
                                  "extrapolated": corner.extrapolated,
                                  "sections": {"local": sampledecks.local_models(corner)[1],
                                               "nominal": corner.section, "global": global_models(build)[1]}}
                    for case, corner in cases.items()},
        "cost": {"decks": len(jobs), "workers": workers or spice.default_workers(),
                 "deck_seconds": round(sum(seconds.values()), 1), "seconds_per_deck": seconds_per_deck(jobs, seconds)},
        "delays": collect(jobs, results),
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path


# reading the chain result

def depth_stats(entry, study):
    """mu and sigma (ns) of a chain's sample set at every launch edge and depth."""
    found = {}
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            values = sampledecks.sample_values(entry[study][launch][str(depth)])
            found[(launch, depth)] = (float(np.mean(values)), float(np.std(values, ddof=1)))
    return found


def single_stage_sigma(entry):
    """A cell's single-stage sigma: the root mean square of its depth-1 sigma at both input edges."""
    stats = depth_stats(entry, "local")
    return math.sqrt(sum(stats[(launch, 1)][1] ** 2 for launch in chains.EDGES) / len(chains.EDGES))


def scales(sigmas):
    """s(N) at every depth from the cells' single-stage sigma."""
    return {depth: aocvtables.worst_composition(sigmas, depth)[0] for depth in chains.ALL_DEPTHS}


def cell_derates(entry, side, scale, global_derate):
    """Derate of each launch edge and depth of one single-cell chain."""
    stats = depth_stats(entry, "local")
    found = {}
    for launch in chains.EDGES:
        for depth in chains.DEPTHS:
            mu, sigma = stats[(launch, depth)]
            nominal = entry["nominal"][launch][str(depth)]
            found[(launch, depth)] = aocvtables.derate(mu, sigma, nominal, side, scale[depth], global_derate)
    return found


def worse(side, values):
    return max(values) if side == "late" else min(values)


def rf_tables(cell_name, derates, side):
    """Tables by rf_type: one 'rise fall' table, the worse launch edge at each depth, for a cell whose
    chain alternates edges, and a table of each edge for one that does not."""
    if not chains.chain_arc(cell_name).positive:
        return {"rise fall": [worse(side, [derates[(launch, depth)] for launch in chains.EDGES])
                              for depth in chains.DEPTHS]}
    return {launch: [derates[(launch, depth)] for depth in chains.DEPTHS] for launch in chains.EDGES}


def stage_derates(tables, chain):
    """Factor of each cell at every depth 1 to 16 as the playback applies it, from a cell's rf tables.

    A depth between the table's entries takes the table interpolated linearly in depth, as a
    reader of the file does. A "rise fall" table gives one factor, and a cell with a rise and a
    fall table one for each edge. Such a cell keeps its edge through its arc, so its input edge,
    which OpenSTA's -rise and -fall derates follow, is its output edge too.
    """
    found = {}
    for depth in chains.ALL_DEPTHS:
        found[depth] = {}
        for name in set(chain):
            rf = tables[name]["rf"]
            if "rise fall" in rf:
                found[depth][name] = aocvtables.at_depth(chains.DEPTHS, rf["rise fall"], depth)
            else:
                found[depth][name] = {edge: aocvtables.at_depth(chains.DEPTHS, rf[edge], depth)
                                      for edge in chains.EDGES}
    return found


# tables

def corner_tables(data, corner_name, cell_derates_by_name):
    """Derates of the table cells that have a global derate at one corner, local (before G) and written.

    G of the corner is the worst global derate over those cells. s(N) comes from every chained
    cell, whether or not it has a table here.
    """
    case = data["corners"][corner_name]["case"]
    side = corners.CHECK[case]
    entries = data["delays"][corner_name]
    cells = [name for name, chain in data["chains"].items() if chain["kind"] == "table"]
    owners = {name: data["chains"][name]["cells"][0] for name in cells}
    sigmas = {owners[name]: single_stage_sigma(entries[name]) for name in cells}
    scale = scales(sigmas)
    present = [name for name in cells if owners[name] in cell_derates_by_name]
    absent = sorted(owners[name] for name in cells if name not in present)
    global_derate = worse(side, [cell_derates_by_name[owners[name]] for name in present]) if present else None
    found = {}
    for name in present:
        cell_name = owners[name]
        local = cell_derates(entries[name], side, scale, 1.0)
        written = cell_derates(entries[name], side, scale, global_derate)
        found[cell_name] = {"side": side, "rf": rf_tables(cell_name, local, side),
                            "written": {"side": side, "rf": rf_tables(cell_name, written, side)},
                            "single_stage_sigma_ns": sigmas[cell_name]}
    return {"side": side, "scale": {str(depth): value for depth, value in scale.items()},
            "sigmas_ns": sigmas, "cells": found, "absent": absent, "global_derate": global_derate}


def design_derates(entry, cell_name, side, scale):
    """The derate a cell's table must give its own chain, before G, at every launch edge and depth 1 to 16.

    At a table depth it is 1 + s(N)(muN ± 3 sigmaN - dN)/dN from the chain's own samples, the worse
    of the two launch edges where the cell has one "rise fall" table. Between table depths it is
    that derate interpolated linearly in depth, as a reader of the file takes it.
    """
    stats = depth_stats(entry, "local")
    own = {}
    for launch in chains.EDGES:
        for depth in chains.DEPTHS:
            nominal = entry["nominal"][launch][str(depth)]
            own[(launch, depth)] = 1 + scale[depth] * (target(stats, launch, depth, side) - nominal) / nominal
    if not chains.chain_arc(cell_name).positive:
        shared = [worse(side, [own[(launch, depth)] for launch in chains.EDGES]) for depth in chains.DEPTHS]
        table = {launch: shared for launch in chains.EDGES}
    else:
        table = {launch: [own[(launch, depth)] for depth in chains.DEPTHS] for launch in chains.EDGES}
    return {(launch, depth): aocvtables.at_depth(chains.DEPTHS, table[launch], depth)
            for launch in chains.EDGES for depth in chains.ALL_DEPTHS}


def aocv_path(build, corner_name):
    return Path(build) / "aocv" / f"{corners.library_name(corner_name)}.aocv"


def header(data, corner_name, tables, global_derate, command):
    entry = data["corners"][corner_name]
    first, last = data["seeds"][corner_name]["table"]
    scale = " ".join(f"{tables['scale'][str(depth)]:.4f}" for depth in chains.DEPTHS)
    lines = [
        f"AOCV derates of {corner_name} ({tables['side']}), generated by abvar; do not edit",
        f"Corner: {corner_name}, Vdd {entry['vdd']:g} V, Tj {entry['temp']:g} C"
        + (", below the kit's fitted range" if entry["extrapolated"] else ""),
        f"Section: {entry['sections']['local']} (nominal {entry['sections']['nominal']})",
        f"Seeds: {first} to {last}, {data['samples']} samples a chain",
        f"Global derate G: {global_derate:.4f}",
        f"s(N) at depths {' '.join(str(depth) for depth in chains.DEPTHS)}: {scale}",
        f"Chains: {chains.STAGES} stages, input slew {data['slew_ns']:g} ns, wire {data['wire_pf'] * 1000:g} fF",
        f"Command: {command}",
    ]
    return lines


def write_file(build, data, corner_name, tables, global_derate, command):
    path = aocv_path(build, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = corners.library_name(corner_name)
    rows = []
    for cell_name, entry in sorted(tables["cells"].items()):
        for rf_type, values in entry["written"]["rf"].items():
            rows.append({"object_type": "lib_cell", "rf_type": rf_type, "delay_type": "cell",
                         "derate_type": tables["side"], "object_spec": f"{library}/{cell_name}",
                         "depths": list(chains.DEPTHS), "values": values})
    aocvtables.write_tables(path, header(data, corner_name, tables, global_derate, command), rows)
    return path


# playback

def comparisons(played, checked):
    """Every comparison of the run that shares the family-wise level: the margin checks of the
    playback chains `played` maps each corner to and the POCV chain checks of the cells `checked`
    maps each corner to, at every launch edge and at every depth from 1 to 16."""
    chain_sets = sum(len(names) for names in played.values()) + sum(len(cells) for cells in checked.values())
    return chain_sets * len(chains.EDGES) * len(chains.ALL_DEPTHS)


def target(stats, launch, depth, side):
    mu, sigma = stats[(launch, depth)]
    return mu + aocvtables.SIGN[side] * aocvtables.SIGMAS * sigma


def analysis(side):
    return "max" if side == "late" else "min"


def written_view(tables):
    return {name: entry["written"] for name, entry in tables["cells"].items()}


def playable(data, tables):
    """The playback chains whose every cell has a table at the corner."""
    return [name for name, chain in data["chains"].items()
            if chain["kind"] == "playback" and set(chain["cells"]) <= set(tables["cells"])]


def play_chain(build, data, corner_name, name, tables, bound, folder):
    """Local and global playback of one mixed chain at one corner, at every depth."""
    chain = tuple(data["chains"][name]["cells"])
    side = tables["side"]
    library = library_path(build, corner_name)
    wire_pf = data["wire_pf"]
    # every run reports the plain arrivals too, so the local run gives them
    local = chainsta.run(library, chain, folder / name / "local", wire_pf,
                         derates={side: stage_derates(tables["cells"], chain)})
    written = chainsta.run(library, chain, folder / name / "written", wire_pf,
                           derates={side: stage_derates(written_view(tables), chain)})
    entry = data["delays"][corner_name][name]
    local_stats, global_stats = depth_stats(entry, "local"), depth_stats(entry, "global")
    rows = []
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            plain_ns = local["plain"][analysis(side)][launch][depth]
            derated_ns = local["derated"][side][launch][depth]
            nominal_ns = entry["nominal"][launch][str(depth)]
            local_target = target(local_stats, launch, depth, side)
            ratio = aocvtables.composition_ratio([tables["sigmas_ns"][cell] for cell in chain[:depth]])
            # a chain whose first N stages are the worst composition has r = s(N), which the two
            # computations may round apart by an ulp
            widen = tables_scale(tables, depth) / ratio
            widen = 1.0 if 1 - aocvtables.TIE < widen < 1 else widen
            margin = aocvtables.margin_check(derated_ns - plain_ns, local_target - nominal_ns, *bound, widen,
                                             side=side)
            # the analysis's own baseline taken out: what the derates add, on the nominal chain
            removed_ns = derated_ns / plain_ns * nominal_ns
            baseline = aocvtables.relative_check(removed_ns, local_target, ARRIVAL_LIMIT)
            arrival = aocvtables.relative_check(derated_ns, local_target, ARRIVAL_LIMIT)
            global_target = target(global_stats, launch, depth, side)
            written_ns = written["derated"][side][launch][depth]
            covered = aocvtables.global_check(written_ns, global_target, side)
            rows.append({
                "chain": name, "launch": launch, "depth": depth, "analysis": analysis(side),
                "plain_ns": plain_ns, "derated_ns": derated_ns, "nominal_ns": nominal_ns,
                "plain_error": plain_ns / nominal_ns - 1, "target_ns": local_target, "removed_ns": removed_ns,
                "added_ns": derated_ns - plain_ns, "own_ns": local_target - nominal_ns, "r": ratio,
                "widen": widen, "margin": margin, "baseline": baseline, "arrival": arrival,
                "written_ns": written_ns, "global_target_ns": global_target, "global": covered,
            })
    return rows


def self_play(build, data, corner_name, cell_name, tables, folder):
    """The local tables of one cell played back on its own chain, held to the design derate within SELF_LIMIT."""
    chain = chains.single(cell_name)
    side = tables["side"]
    entry = data["delays"][corner_name][table_name(cell_name)]
    timed = chainsta.run(library_path(build, corner_name), chain, folder / f"self-{cell_name}", data["wire_pf"],
                         derates={side: stage_derates(tables["cells"], chain)})
    design = design_derates(entry, cell_name, side, {int(depth): value for depth, value in tables["scale"].items()})
    stats = depth_stats(entry, "local")
    rows = []
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            plain_ns = timed["plain"][analysis(side)][launch][depth]
            derated_ns = timed["derated"][side][launch][depth]
            nominal_ns = entry["nominal"][launch][str(depth)]
            removed_ns = derated_ns / plain_ns * nominal_ns
            design_ns = design[(launch, depth)] * nominal_ns
            rows.append({"cell": cell_name, "launch": launch, "depth": depth, "plain_ns": plain_ns,
                         "derated_ns": derated_ns, "nominal_ns": nominal_ns, "removed_ns": removed_ns,
                         "design_ns": design_ns, "target_ns": target(stats, launch, depth, side),
                         "check": aocvtables.relative_check(removed_ns, design_ns, SELF_LIMIT)})
    return rows


def tables_scale(tables, depth):
    return tables["scale"][str(depth)]


def slew_slope(table, slew, load):
    """Slope of a delay table to input slew (ns/ns) in the slew interval that holds `slew`."""
    index = table.index_1
    slew = chaindecks.clamp(slew, index)
    number = min(max(int(np.searchsorted(index, slew, side="right")) - 1, 0), len(index) - 2)
    low, high = index[number], index[number + 1]
    values = [libtables.interpolate(table.index_1, table.index_2, table.values, point, load) for point in (low, high)]
    return (values[1] - values[0]) / (high - low)


def sigma_table(tables, name, side):
    found = tables.get(name, {})
    table = found.get("early_and_late") or found.get(side)
    if table is None:
        raise ChainError(f"no {name} table for the {side} side")
    return table


def pocv_cells(library, cell_names):
    """The cells whose chain arc carries sigma tables in a mission library."""
    found = []
    for name in cell_names:
        arc = chains.chain_arc(name)
        if library.sigma_tables(name, arc.pin, arc.output, arc.when):
            found.append(name)
    return found


def predicted(library, chain, capacitances_pf, wire_pf, side):
    """sigma_N of a chain at each launch edge and depth from the mission library's own tables."""
    rows = chaindecks.propagate(library, chain, capacitances_pf, wire_pf)
    found = {}
    for launch in chains.EDGES:
        delay_sigmas, transition_sigmas, slopes = [], [], []
        for row in rows[launch]:
            arc = chains.chain_arc(row["cell"])
            sigmas = library.sigma_tables(row["cell"], arc.pin, arc.output, arc.when)
            edge = row["edge"]
            delay_table = sigma_table(sigmas, f"ocv_sigma_cell_{edge}", side)
            transition_table = sigma_table(sigmas, f"ocv_sigma_{edge}_transition", side)
            slew = chaindecks.clamp(row["input_slew_ns"], delay_table.index_1)
            delay_sigmas.append(delay_table.at(slew, row["load_pf"]))
            transition_sigmas.append(transition_table.at(slew, row["load_pf"]))
            nominal = library.tables(row["cell"], arc.pin, arc.output, arc.when)
            slopes.append(slew_slope(nominal[libtables.TABLE_NAMES[("delay", edge)]], row["input_slew_ns"],
                                     row["load_pf"]))
        for depth in chains.ALL_DEPTHS:
            found[(launch, depth)] = aocvtables.predicted_sigma(delay_sigmas[:depth], transition_sigmas[:depth],
                                                                slopes[:depth])
    return found


def pocv_chain(build, data, library, corner_name, cell_name, side, bound, folder):
    """sigma_N predicted from the sigma tables against the chain Monte Carlo, and OpenSTA's POCV path."""
    library_file = library.path
    chain = chains.single(cell_name)
    corner = corners.mission_cases(build)[data["corners"][corner_name]["case"]]
    expected = predicted(library, chain, capacitances(build, corner, [cell_name]), data["wire_pf"], side)
    measured = depth_stats(data["delays"][corner_name][table_name(cell_name)], "local")
    timed = chainsta.run(library_file, chain, folder / f"pocv-{cell_name}", data["wire_pf"], pocv=True)
    rows = []
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            sigma_ns = measured[(launch, depth)][1]
            figures = timed["pocv"][launch][depth]
            # each analysis has its own mean, because OpenSTA loads pins with the top of their
            # capacitance range in the max analysis and the bottom in the min one
            spread = (figures["late"] - figures["mean"]) if side == "late" else (figures["early_mean"] - figures["early"])
            path_sigma = spread / timed["quantile"]
            ratio = expected[(launch, depth)] / sigma_ns
            rows.append({"cell": cell_name, "launch": launch, "depth": depth, "predicted_ns": expected[(launch, depth)],
                         "sigma_ns": sigma_ns, "ratio": ratio, "low": bound[0], "high": bound[1],
                         "passed": bound[0] <= ratio <= bound[1], "sta_sigma_ns": path_sigma,
                         "sigma_over_sta": sigma_ns / path_sigma if path_sigma > 0 else None})
    return rows


def read_cell_derates(build):
    """Each mission corner's global derate of every cell the global-and-local study ran at its case.

    Late derates must be at least 1 and early ones at most 1, and the worst of a corner's cells
    must be the corner's own global derate.
    """
    path = Path(build) / "coverage.json"
    content = resultfile.read_json(path, ChainError, "coverage")
    by_cell = content.get("global_derates_by_cell") if isinstance(content, dict) else None
    overall = content.get("global_derates") if isinstance(content, dict) else None
    if not isinstance(by_cell, dict) or not isinstance(overall, dict):
        raise ChainError(f"{path} holds no global derates by cell")
    unknown = sorted(set(by_cell) - set(corners.MISSION_CORNERS))
    if unknown:
        raise ChainError(f"{path}: global derates by cell of {', '.join(unknown)}, which is no mission corner")
    found = {}
    for corner_name, case in ((name, case) for case, name in corners.MISSION.items()):
        side = corners.CHECK[case]
        derates = by_cell.get(corner_name)
        if not isinstance(derates, dict) or not derates:
            raise ChainError(f"{path}: no global derates by cell at {corner_name}")
        for cell_name, value in derates.items():
            if cell_name not in cellmod.CELLS:
                raise ChainError(f"{path}: global derate of an unknown cell {cell_name!r} at {corner_name}")
            usable = libtables.finite(value) and value > 0 and (value >= 1 if side == "late" else value <= 1)
            if not usable:
                raise ChainError(f"{path}: global derate {value!r} of {cell_name} at {corner_name} is no "
                                 f"{side} derate")
        worst = worse(side, list(derates.values()))
        if not libtables.finite(overall.get(corner_name)) or abs(worst - overall[corner_name]) > 1e-12:
            raise ChainError(f"{path}: the worst global derate by cell at {corner_name} is {worst!r}, but the "
                             f"corner's is {overall.get(corner_name)!r}")
        found[corner_name] = {cell_name: float(value) for cell_name, value in derates.items()}
    return found


def study_samples(build):
    path = Path(build) / "pocv.json"
    content = resultfile.read_json(path, ChainError, "pocv")
    samples = content.get("samples") if isinstance(content, dict) else None
    if not isinstance(samples, int) or samples < 2:
        raise ChainError(f"{path} gives no sample count of the local study")
    return samples


def _worst(found, value, text):
    if found is None or abs(value) > abs(found[0]):
        return (value, text)
    return found


def corner_miss(rows):
    """The worst failing figure in percent of the checks that withhold a corner's file, with its text,
    or None when every one passed. The arrival check is not among them."""
    worst = None
    figures = (("margin", "margin check", lambda item: 100 * ((item["ratio"] or 0) - 1)),
               ("baseline", "baseline-removed check", lambda item: 100 * item["error"]),
               ("global", "global check", lambda item: 100 * item["excess"]))
    for row in rows["playback"]:
        for key, name, figure in figures:
            if not row[key]["passed"]:
                value = figure(row[key])
                worst = _worst(worst, value, f"{name} of {row['chain']} {row['launch']} at depth {row['depth']}: "
                                             f"{value:+.1f}%")
    for row in rows["self"]:
        if not row["check"]["passed"]:
            value = 100 * row["check"]["error"]
            worst = _worst(worst, value, f"self-playback of {row['cell']} {row['launch']} at depth {row['depth']}: "
                                         f"{value:+.1f}%")
    for row in rows["pocv"]:
        if not row["passed"]:
            value = 100 * (row["ratio"] - 1)
            worst = _worst(worst, value, f"POCV chain check of {row['cell']} {row['launch']} at depth "
                                         f"{row['depth']}: {value:+.1f}%")
    return worst


def arrival_miss(rows):
    """The worst arrival error in percent with its text when a derated arrival misses, else None."""
    worst = None
    for row in rows["playback"]:
        if not row["arrival"]["passed"]:
            value = 100 * row["arrival"]["error"]
            worst = _worst(worst, value, f"arrival check of {row['chain']} {row['launch']} at depth "
                                         f"{row['depth']}: {value:+.1f}%")
    return worst


def unplayed(data, absent):
    """The playback chains that hold a cell without a table."""
    return [name for name, chain in data["chains"].items()
            if chain["kind"] == "playback" and set(chain["cells"]) & set(absent)]


def run(build, command):
    """Derate tables at every mission corner, their playback and the POCV chain check; writes build/aocv.json."""
    source = Path(build) / RESULT
    path = Path(build) / "aocv.json"
    path.unlink(missing_ok=True)
    for stale in (Path(build) / "aocv").glob("*.aocv"):
        stale.unlink()
    data = read_chains(source)
    by_cell = read_cell_derates(build)
    table_cells = [chain["cells"][0] for chain in data["chains"].values() if chain["kind"] == "table"]
    libraries = {name: libtables.Library(library_path(build, name)) for name in corners.MISSION_CORNERS}
    checked = {name: pocv_cells(libraries[name], table_cells) for name in corners.MISSION_CORNERS}
    tables = {name: corner_tables(data, name, by_cell[name]) for name in corners.MISSION_CORNERS}
    played = {name: playable(data, tables[name]) for name in corners.MISSION_CORNERS}
    count = comparisons(played, checked)
    level = aocvtables.comparison_level(count, FAMILY_LEVEL) if count else None
    margin_bound = aocvtables.sigma_ratio_bound(data["samples"], data["samples"], level) if count else None
    local_samples = study_samples(build)
    pocv_bound = aocvtables.sigma_ratio_bound(local_samples, data["samples"], level) if count else None
    folder = Path(build) / "sta" / "aocv"

    results = {}
    for corner_name in corners.MISSION_CORNERS:
        corner = tables[corner_name]
        playback = []
        for name in played[corner_name]:
            playback += play_chain(build, data, corner_name, name, corner, margin_bound, folder / corner_name)
        own = []
        for cell_name in sorted(corner["cells"]):
            own += self_play(build, data, corner_name, cell_name, corner, folder / corner_name)
        pocv_rows = []
        for cell_name in checked[corner_name]:
            pocv_rows += pocv_chain(build, data, libraries[corner_name], corner_name, cell_name, corner["side"],
                                    pocv_bound, folder / corner_name)
        entry = {"tables": corner, "global_derate": corner["global_derate"],
                 "global_derates_by_cell": by_cell[corner_name], "played": played[corner_name],
                 "unplayed": unplayed(data, corner["absent"]), "playback": playback, "self": own,
                 "pocv": pocv_rows}
        entry["miss"] = corner_miss(entry)
        entry["arrival_miss"] = arrival_miss(entry)
        if entry["miss"] is None and corner["cells"]:
            entry["file"] = str(write_file(build, data, corner_name, corner, corner["global_derate"], command))
        results[corner_name] = entry

    result = {
        "command": command,
        "date": datetime.date.today().isoformat(),
        "chains": str(resultfile.project_path(source)),
        "chains_command": data["command"],
        "samples": data["samples"],
        "local_study_samples": local_samples,
        "comparisons": count,
        "level": level,
        "margin_bound": list(margin_bound) if margin_bound else None,
        "pocv_bound": list(pocv_bound) if pocv_bound else None,
        "arrival_limit": ARRIVAL_LIMIT,
        "self_limit": SELF_LIMIT,
        "depths": list(chains.ALL_DEPTHS),
        "table_depths": list(chains.DEPTHS),
        "corners": results,
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path


def check_pending(path, pending_path):
    """Every corner whose derates miss, whose arrival misses or whose cells lack a table stands in the
    pending list under its own prefix, and no other."""
    result = resultfile.read_json(path, ChainError, "aocv")
    entries = result["corners"]
    pending.check(pending_path, PENDING_PREFIX, {name: entry["miss"] for name, entry in entries.items()},
                  ChainError, "the AOCV playback", "mission corner")
    pending.check(pending_path, ARRIVAL_PREFIX, {name: entry["arrival_miss"] for name, entry in entries.items()},
                  ChainError, "the AOCV arrival check", "mission corner")
    pending.check_named(pending_path, CELLS_PREFIX,
                        {name: (entry["tables"]["absent"] + entry["unplayed"]) or None
                         for name, entry in entries.items()},
                        ChainError, "a global derate for every table cell", "mission corner")


# the chain decks' step against the nldm setting

LEVER_SHARE = 0.5


def lever(build, plan, profile, seeding, samples, case="slow_hot", workers=None):
    """Table chains of a plan at one case on the first `samples` of their seeds, at the chain setting and the
    nldm setting.

    sigma_N at the chain setting must lie within LEVER_SHARE of the sigma check's bound (10% or
    1 ps) of sigma_N at the nldm setting, at every cell, edge and depth. Writes build/chain_lever.json.
    """
    corner = corners.mission_cases(build)[case]
    wire_pf = profile.wire_load * 1e12
    seed_list = seeding.seeds("table_chains", case, samples)
    settings = {"chain": chaindecks.TRANSIENT, "nldm": spice.TRANSIENT}
    library = libtables.Library(library_path(build, corner.name))
    figures, cost, decks = {}, {}, {}
    for label, transient in settings.items():
        jobs = []
        for name in plan["cells"]:
            chain = chains.single(name)
            rows = estimates(library, build, corner, chain, wire_pf)
            for index, seed in enumerate(seed_list):
                jobs.append(chaindecks.chain_job(build, corner, chain, name, rows, wire_pf,
                                                 sampledecks.local_models(corner), f"{label}/sample{index:03d}",
                                                 "chain-lever", seed=seed, transient=transient))
        decks[label] = jobs
        seconds = {}
        results = spice.run_jobs(f"chain-lever {label}", jobs, build, workers, seconds=seconds)
        cost[label] = {name: round(sum(time for key, time in seconds.items() if key[1] == name)
                                   / sum(1 for key in seconds if key[1] == name), 2) for name in plan["cells"]}
        for job in jobs:
            values = chaindecks.delays(job, results[job.key])
            for launch in chains.EDGES:
                for depth in chains.DEPTHS:
                    figures.setdefault((job.cell, launch, depth), {}).setdefault(label, []).append(values[launch][depth])
    # start-up of each cell's chain deck, run one at a time
    starts = {}
    first = {job.cell: job for job in reversed(decks["chain"])}
    for name, job in first.items():
        seconds = {}
        spice.run_jobs("chain-lever start-up", [chaindecks.startup_job(job)], build, 1, seconds=seconds)
        starts[name] = round(next(iter(seconds.values())), 2)

    rows = []
    for (name, launch, depth), found in sorted(figures.items()):
        chain_sigma = float(np.std(found["chain"], ddof=1))
        reference = float(np.std(found["nldm"], ddof=1))
        _, bound = sampledecks.within(chain_sigma, reference)
        rows.append({"cell": name, "launch": launch, "depth": depth,
                     "mu_chain_ns": float(np.mean(found["chain"])), "mu_nldm_ns": float(np.mean(found["nldm"])),
                     "sigma_chain_ns": chain_sigma, "sigma_nldm_ns": reference,
                     "share": abs(chain_sigma - reference) / bound,
                     "passed": abs(chain_sigma - reference) <= LEVER_SHARE * bound})
    result = {"corner": corner.name, "samples": samples, "seeds": [seed_list[0], seed_list[-1]],
              "cells": list(plan["cells"]),
              "settings": {label: transient.label for label, transient in settings.items()},
              "seconds_per_deck": cost, "startup_seconds": starts, "share_limit": LEVER_SHARE,
              "rows": rows}
    path = Path(build) / f"chain_lever_{'_'.join(name.removeprefix('sg13g2_') for name in plan['cells'])}.json"
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path
