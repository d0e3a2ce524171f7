"""The mc stage: fixed-seed Monte Carlo of arc delays and transitions, one deck per sample."""

import datetime
import json
from pathlib import Path

from . import cells as cellmod
from . import characterise, kit, resultfile, spice, thermal


class MonteCarloError(Exception):
    pass


# Points of the global-and-local study, as slews (ns) and fractions of the cell's
# max_capacitance. Each lies off the kit's index grid, and the largest of each axis in its
# last interval, so the coverage comparison interpolates the tables as STA would.
SLEWS_NS = (0.051, 0.45, 1.8)
LOAD_FRACTIONS = (0.05, 0.3, 0.8)

# (slew index, load index) of each point. CI takes the diagonal, which has every slew and
# every load once at a third of the cost.
SUBSETS = {
    "full": tuple((slew, load) for slew in range(3) for load in range(3)),
    "ci": ((0, 0), (1, 1), (2, 2)),
}
CELLS = {"ci": ("sg13g2_inv_8", "sg13g2_nand3_1"), "full": cellmod.FULL}

STUDY = "global_local"
CASES = ("hot", "cold")


def points(cell, subset):
    """(slew ns, load pF) of each point of a subset."""
    if subset not in SUBSETS:
        raise MonteCarloError(f"unknown point subset '{subset}' (known: {', '.join(SUBSETS)})")
    return [(SLEWS_NS[slew], round(cell.max_capacitance * LOAD_FRACTIONS[load], 6))
            for slew, load in SUBSETS[subset]]


def conditions(build):
    """Vdd min at Tj hot and Vdd max at Tj cold, at the mission corners' rounded temperatures."""
    hot, cold = thermal.mission_corners(build)
    return {
        "hot": kit.Corner(f"{STUDY}_hot", "tt", hot.vdd, hot.temp),
        "cold": kit.Corner(f"{STUDY}_cold", "tt", cold.vdd, cold.temp),
    }


def seeds(seed_base, samples):
    return [seed_base + index for index in range(samples)]


def tag(arc_index):
    return f"_{arc_index}"


def sample_job(build, cell, corner, point_list, seed, index, models, transient, stage="mc"):
    """One sample of one cell: an instance for each arc state, every point, then the first again.

    The points are swept with `alter` only, which keeps the mismatch drawn when ngspice read the
    netlist. The repeated first point shows that nothing was drawn again on the way.
    """
    arc_list = cellmod.arcs(cell)
    job = characterise.multi_arc_job(build, cell, corner, arc_list, point_list + point_list[:1], transient,
                                     f"sample{index:03d}", stage=stage, tags=[tag(i) for i in range(len(arc_list))])
    return seeded(job, models, seed)


def seeded(job, models, seed):
    """Point an arc deck at a statistical section and seed it in the netlist."""
    models_file, section = models
    job.context.update({
        "mos_lib": str(Path(models_file).resolve()),
        "section": section,
        "options": f"{job.context['options']} seed={seed}",
    })
    return job


def repeat_differs(values, count, tags):
    """Measures of the repeated first point that differ from the first point's."""
    last = count - 1
    differing = []
    for name in characterise.arc_measures(1, ""):
        stem = name[:-len("0")]
        for suffix in tags:
            first, again = values[f"{stem}0{suffix}"], values[f"{stem}{last}{suffix}"]
            if first != again:
                differing.append(f"{stem}0{suffix} {first:.6g} then {again:.6g}")
    return differing


def collect(build, jobs, results, cases, point_sets):
    """Sample lists of delay and transition (ns) for every arc, condition and point."""
    entries = {}
    for job in jobs:
        cell = cellmod.cell(job.cell)
        case = next(name for name, corner in cases.items() if corner.name == job.corner)
        corner = cases[case]
        values = results[job.key]
        context_points = job.context["points"]
        arc_list = cellmod.arcs(cell)
        tags = [tag(i) for i in range(len(arc_list))]

        differing = repeat_differs(values, len(context_points), tags)
        if differing:
            raise MonteCarloError(f"{job.folder(build)}: the repeated first point differs: {differing[0]}")

        for arc_index, arc in enumerate(arc_list):
            first = "rise" if arc.positive else "fall"
            entry = entries.setdefault((cell.name, arc.label, case), {
                "cell": cell.name, "pin": arc.pin, "output": arc.output, "when": arc.when, "label": arc.label,
                "positive": arc.positive, "condition": case,
                "points": [{"slew_ns": slew, "load_pf": load,
                            "rise": {"delay_ns": [], "transition_ns": []},
                            "fall": {"delay_ns": [], "transition_ns": []}}
                           for slew, load in point_sets[cell.name]],
            })
            for point_index, point in enumerate(entry["points"]):
                try:
                    edges = characterise.arc_point_values(values, context_points[point_index], point_index,
                                                          corner.vdd, first, tags[arc_index])
                except characterise.CharacteriseError as error:
                    raise MonteCarloError(f"{job.folder(build)}: {arc.label} at slew {point['slew_ns']} ns, "
                                          f"load {point['load_pf']} pF: {error}") from None
                for edge, figures in edges.items():
                    point[edge]["delay_ns"].append(figures["delay"] * 1e9)
                    point[edge]["transition_ns"].append(figures["slew"] * 1e9)
    return [entries[key] for key in sorted(entries)]


def build_jobs(build, cell_names, cases, subset, seed_list, models, transient, stage="mc"):
    jobs = []
    for name in cell_names:
        cell = cellmod.cell(name)
        point_list = points(cell, subset)
        for case in CASES:
            for index, seed in enumerate(seed_list):
                jobs.append(sample_job(build, cell, cases[case], point_list, seed, index, models, transient, stage))
    return jobs


def run(build, cell_names, mission, mission_path, subset, samples, command, models, transient=None,
        workers=None):
    """The global-and-local study; writes build/mc.json."""
    transient = transient or spice.TRANSIENT
    path = Path(build) / "mc.json"
    path.unlink(missing_ok=True)
    if samples < 2:
        raise MonteCarloError(f"{samples} sample(s) give no spread")

    cases = conditions(build)
    seed_list = seeds(mission.seed_base, samples)
    jobs = build_jobs(build, cell_names, cases, subset, seed_list, models, transient)
    seconds = {}
    results = spice.run_jobs("mc", jobs, build, workers, seconds=seconds)
    point_sets = {name: points(cellmod.cell(name), subset) for name in cell_names}
    arcs = collect(build, jobs, results, cases, point_sets)

    models_file, section = models
    result = {
        "study": STUDY,
        "command": command,
        "date": datetime.date.today().isoformat(),
        "mission": str(mission_path),
        "models": {"file": str(resultfile.project_path(models_file)), "section": section},
        "seed_base": mission.seed_base,
        "samples": samples,
        "subset": subset,
        "transient": transient.label,
        "conditions": {case: {"vdd": corner.vdd, "temp": corner.temp, "extrapolated": corner.extrapolated}
                       for case, corner in cases.items()},
        "cost": {"decks": len(jobs), "deck_seconds": round(sum(seconds.values()), 1),
                 "seconds_per_deck": {name: round(sum(time for key, time in seconds.items() if key[1] == name) /
                                         (len(CASES) * samples), 3) for name in cell_names}},
        "arcs": arcs,
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path


# levers

COARSE = spice.Transient(max_step=19.93e-12, trtol=0.02, reltol=1e-4)


def levers(build, mc_path, cell_name, case, split_samples, workers=None):
    """What the sample decks gain from one instance per arc state and from a coarser step.

    Both run `cell_name` at `case` on the seeds of the study in `mc_path`. The split run puts
    each arc state in a deck of its own for the first `split_samples` seeds. The coarse run
    repeats every seed at COARSE and compares mean, sigma and mean + 3 sigma with the study,
    which ran at the nldm step.
    """
    from . import coverage

    study = resultfile.read_json(mc_path, MonteCarloError, "mc")
    cell = cellmod.cell(cell_name)
    cases = conditions(build)
    models = (study["models"]["file"], study["models"]["section"])
    seed_list = seeds(study["seed_base"], study["samples"])
    point_list = points(cell, study["subset"])
    if study["transient"] != spice.TRANSIENT.label:
        raise MonteCarloError(f"{mc_path} ran at {study['transient']}, not at the nldm step")

    # one deck per arc state
    together, split = {}, {}
    joined = [sample_job(build, cell, cases[case], point_list, seed, index, models, spice.TRANSIENT, "levers")
              for index, seed in enumerate(seed_list[:split_samples])]
    spice.run_jobs("levers", joined, build, workers, seconds=together)
    single = []
    for arc in cellmod.arcs(cell):
        for index, seed in enumerate(seed_list[:split_samples]):
            job = characterise.multi_arc_job(build, cell, cases[case], [arc], point_list + point_list[:1],
                                             spice.TRANSIENT, f"{arc.label}/sample{index:03d}", "levers", ["_0"])
            single.append(seeded(job, models, seed))
    spice.run_jobs("levers", single, build, workers, seconds=split)

    # coarser step on the same seeds
    coarse_seconds = {}
    coarse_jobs = [sample_job(build, cell, cases[case], point_list, seed, index, models, COARSE, "levers-coarse")
                   for index, seed in enumerate(seed_list)]
    coarse_results = spice.run_jobs("levers-coarse", coarse_jobs, build, workers, seconds=coarse_seconds)
    coarse = collect(build, coarse_jobs, coarse_results, {case: cases[case]},
                     {cell.name: point_list})
    reference = {(entry["label"], entry["condition"]): entry for entry in study["arcs"] if entry["cell"] == cell.name}

    worst = {"sigma_pct": 0.0, "mean_pct": 0.0, "bound_pct": 0.0}
    where = {}
    for entry in coarse:
        base = reference[(entry["label"], entry["condition"])]
        for point, base_point in zip(entry["points"], base["points"]):
            for edge in ("rise", "fall"):
                for kind in ("delay_ns", "transition_ns"):
                    found, base = coverage.spread(point[edge][kind]), coverage.spread(base_point[edge][kind])
                    mean, sigma, base_mean, base_sigma = found.mu, found.sigma, base.mu, base.sigma
                    sign = 1 if case == "hot" else -1
                    differences = {
                        "sigma_pct": 100 * (sigma / base_sigma - 1),
                        "mean_pct": 100 * (mean / base_mean - 1),
                        "bound_pct": 100 * ((mean + sign * 3 * sigma) / (base_mean + sign * 3 * base_sigma) - 1),
                    }
                    for name, value in differences.items():
                        if abs(value) > abs(worst[name]):
                            worst[name] = value
                            where[name] = (f"{entry['label']} {edge} {kind.split('_')[0]} at slew "
                                           f"{point['slew_ns']} ns, load {point['load_pf']} pF")

    result = {
        "cell": cell.name, "case": case, "mc": str(mc_path), "seed_base": study["seed_base"],
        "split_samples": split_samples, "samples": study["samples"],
        "together_s_per_sample": sum(together.values()) / split_samples,
        "split_s_per_sample": sum(split.values()) / split_samples,
        "coarse": COARSE.label, "coarse_s_per_sample": sum(coarse_seconds.values()) / len(coarse_jobs),
        "coarse_worst": worst, "coarse_worst_at": where,
        "workers": workers or spice.default_workers(),
    }
    path = Path(build) / "mc_levers.json"
    path.write_text(json.dumps(result, indent=1))
    return path
