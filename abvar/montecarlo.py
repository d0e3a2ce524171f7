"""The mc stage: fixed-seed Monte Carlo of arc delays and transitions, one deck per sample."""

import datetime
import json
from pathlib import Path

from . import cells as cellmod
from . import arcdecks, corners, kit, resultfile, sampledecks, sampleplan, spice
from .sampledecks import MonteCarloError

SLEWS_NS = sampledecks.STUDY_SLEWS_NS
LOAD_FRACTIONS = sampledecks.STUDY_LOAD_FRACTIONS
SUBSETS = sampledecks.SUBSETS
points = sampledecks.study_points

# The cells of each study at each case. The local study in CI takes one cell a mission corner,
# inv_8 at the two where the lv devices' temperature inversion shows most in it (slowest cold at
# Vdd min, fastest hot at Vdd max) and nand3_1 at the other two. An AOCV file's global derate
# must bound every cell that has a table in it, so CI's global-and-local study also runs both
# chain cells (buf_1 and nand3_1) at every case. The full run takes every cell everywhere.
LOCAL_PLANS = {
    "ci": {"slow_hot": ("sg13g2_nand3_1",), "slow_cold": ("sg13g2_inv_8",),
           "fast_cold": ("sg13g2_nand3_1",), "fast_hot": ("sg13g2_inv_8",)},
    "full": {case: cellmod.FULL for case in corners.CASES},
}
PLANS = {
    "ci": {"slow_hot": ("sg13g2_buf_1", "sg13g2_nand3_1"),
           "slow_cold": ("sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1"),
           "fast_cold": ("sg13g2_buf_1", "sg13g2_nand3_1"),
           "fast_hot": ("sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1")},
    "full": {case: cellmod.FULL for case in corners.CASES},
}

# CI runs buf_1 only at the point of its subset nearest a chain stage, which keeps the added
# cell cheap (reports/budget.md).
CELL_SUBSETS = {"ci": {"sg13g2_buf_1": "chain"}}


def cell_subset(subset, cell_name):
    """The point subset a cell runs on in a study of `subset`."""
    return CELL_SUBSETS.get(subset, {}).get(cell_name, subset)


def cell_points(cell, subset):
    return points(cell, cell_subset(subset, cell.name))


STUDY = "global_local"


def plan_of(cell_names):
    """Every cell at every case."""
    return {case: tuple(cell_names) for case in corners.CASES}


def conditions(build):
    """Each case's Vdd and Tj, at the mission corners' rounded temperatures, on the tt models."""
    return {case: sampledecks.study_corner(case, corner.vdd, corner.temp)
            for case, corner in corners.mission_cases(build).items()}


def build_jobs(build, plan, cases, subset, seeds, models, transient, stage="mc"):
    jobs = []
    for case, name in sampledecks.plan_pairs(plan):
        cell = cellmod.cell(name)
        point_list = cell_points(cell, subset)
        for index, seed in enumerate(seeds[case]):
            jobs.append(sampledecks.sample_job(build, cell, cases[case], point_list, seed, index, models,
                                               transient, stage))
    return jobs


def run(build, plan, mission_path, subset, seeds, command, models, transient=None, workers=None):
    """The global-and-local study on each case's seeds; writes build/mc.json."""
    transient = transient or sampledecks.GLOBAL_TRANSIENT
    path = Path(build) / "mc.json"
    path.unlink(missing_ok=True)
    samples = sampledecks.case_seeds(seeds)

    cases = conditions(build)
    jobs = build_jobs(build, plan, cases, subset, seeds, models, transient)
    cell_names = sampledecks.plan_cells(plan)
    seconds = {}
    results = spice.run_jobs("mc", jobs, build, workers, seconds=seconds)
    point_sets = {name: cell_points(cellmod.cell(name), subset) for name in cell_names}
    arcs = sampledecks.collect(build, jobs, results, cases, point_sets)

    models_file, section = models
    result = {
        "study": STUDY,
        "command": command,
        "date": datetime.date.today().isoformat(),
        "mission": str(mission_path),
        "models": {"file": str(resultfile.project_path(models_file)), "section": section},
        "seeds": {case: sampleplan.record(seeds[case]) for case in corners.CASES},
        "samples": samples,
        "subset": subset,
        "cell_subsets": {name: cell_subset(subset, name) for name in cell_names},
        "transient": transient.label,
        "conditions": {case: {"vdd": corner.vdd, "temp": corner.temp, "extrapolated": corner.extrapolated}
                       for case, corner in cases.items()},
        "plan": {case: list(plan.get(case, ())) for case in corners.CASES},
        "cost": {"decks": len(jobs), "deck_seconds": round(sum(seconds.values()), 1),
                 "seconds_per_deck": {name: round(time, 3)
                                      for name, time in sampledecks.per_deck(seconds, cell_names).items()}},
        "arcs": arcs,
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path


# local study

LOCAL = "local"

# the step may use at most this share of the sigma check's bound (10% or 1 ps), pulse trains this
LEVER_SHARE = 0.5
TRAIN_SHARE = 0.2


def run_local(build, plan, mission_path, seeds, command, transient=None, workers=None):
    """The local study at the mission corners on each corner's seeds; writes build/mc_local.json."""
    transient = transient or sampledecks.LOCAL_TRANSIENT
    path = Path(build) / "mc_local.json"
    path.unlink(missing_ok=True)
    samples = sampledecks.case_seeds(seeds)

    cases = sampledecks.local_cases(build)
    jobs = sampledecks.local_jobs(build, plan, cases, seeds, transient)
    cell_names = sampledecks.plan_cells(plan)
    seconds = {}
    results = spice.run_jobs("mc-local", jobs, build, workers, seconds=seconds)
    planned = {name: sampledecks.local_points(cellmod.cell(name)) for name in cell_names}
    point_sets = {name: [(slew, load) for slew, load, _ in found] for name, found in planned.items()}
    arcs = sampledecks.collect(build, jobs, results, cases, point_sets, signed_delays=True)
    for entry in arcs:
        for point, (_, _, kind) in zip(entry["points"], planned[entry["cell"]]):
            point["kind"] = kind

    grids = {}
    for name in cell_names:
        slews, loads = sampledecks.grid(cellmod.cell(name))
        grids[name] = {"slews_ns": slews, "loads_pf": loads, "checkpoints": sampledecks.checkpoints(slews, loads)}
    result = {
        "study": LOCAL,
        "command": command,
        "date": datetime.date.today().isoformat(),
        "mission": str(mission_path),
        "models": {"file": str(resultfile.project_path(kit.mos_lib())),
                   "sections": {case: sampledecks.LOCAL_SECTIONS[corner.name] for case, corner in cases.items()}},
        "seeds": {case: sampleplan.record(seeds[case]) for case in corners.CASES},
        "samples": samples,
        "transient": transient.label,
        "pulse_trains": sampledecks.PULSE_TRAINS,
        "conditions": {case: {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                              "extrapolated": corner.extrapolated} for case, corner in cases.items()},
        "plan": {case: list(plan.get(case, ())) for case in corners.CASES},
        "grids": grids,
        "cost": {"decks": len(jobs), "deck_seconds": round(sum(seconds.values()), 1),
                 "seconds_per_deck": {name: round(time, 3)
                                      for name, time in sampledecks.per_deck(seconds, cell_names).items()}},
        "arcs": arcs,
    }
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    return path


# levers

def study_seeds(study, where):
    """Each case's seeds as a study recorded them."""
    try:
        return sampleplan.recorded_cases(study.get("seeds"), study.get("samples"), where)
    except sampleplan.SamplePlanError as problem:
        raise MonteCarloError(str(problem)) from None


def first_seeds(study, samples, where):
    """[first, last] of each case's first `samples` seeds of a study."""
    return {case: sampleplan.record(seed_list[:samples]) for case, seed_list in study_seeds(study, where).items()}


def levers(build, mc_path, cell_name, case, split_samples, workers=None):
    """What the sample decks gain from one instance per arc state, and what the study's step costs in
    accuracy.

    Both run `cell_name` at `case` on the seeds of the study in `mc_path`. The split run puts
    each arc state in a deck of its own for the first `split_samples` seeds. The fine run repeats
    every seed at the nldm step, and the study's mean, sigma and mean + 3 sigma are compared with
    it. The study's step may move a sigma, early or late figure by at most LEVER_SHARE of the sigma
    check's bound (10% or 1 ps), as the local study's may.
    """
    study = resultfile.read_json(mc_path, MonteCarloError, "mc")
    cell = cellmod.cell(cell_name)
    cases = conditions(build)
    models = (study["models"]["file"], study["models"]["section"])
    seed_list = study_seeds(study, mc_path)[case]
    point_list = cell_points(cell, study["subset"])
    step = sampledecks.GLOBAL_TRANSIENT
    if study["transient"] != step.label:
        raise MonteCarloError(f"{mc_path} ran at {study['transient']}, not at the study's step {step.label}")

    # The CI plan runs each cell at only some cases, so a pair outside it is refused here
    # rather than after every lever deck has run.
    reference = {(entry["label"], entry["condition"]): entry for entry in study["arcs"] if entry["cell"] == cell.name}
    if not any(condition == case for _, condition in reference):
        raise MonteCarloError(f"{mc_path} holds no {cell.name} at the {case} case")

    # one deck per arc state
    together, split = {}, {}
    joined = [sampledecks.sample_job(build, cell, cases[case], point_list, seed, index, models, step, "levers")
              for index, seed in enumerate(seed_list[:split_samples])]
    spice.run_jobs("levers", joined, build, workers, seconds=together)
    single = []
    for arc in cellmod.arcs(cell):
        for index, seed in enumerate(seed_list[:split_samples]):
            job = arcdecks.multi_arc_job(build, cell, cases[case], [arc], point_list + point_list[:1],
                                             step, f"{arc.label}/sample{index:03d}", "levers", ["_0"])
            single.append(sampledecks.seeded(job, models, seed))
    spice.run_jobs("levers", single, build, workers, seconds=split)

    # the nldm step on the same seeds
    fine_seconds = {}
    fine_jobs = [sampledecks.sample_job(build, cell, cases[case], point_list, seed, index, models, spice.TRANSIENT,
                                        "levers-fine")
                 for index, seed in enumerate(seed_list)]
    fine_results = spice.run_jobs("levers-fine", fine_jobs, build, workers, seconds=fine_seconds)
    fine = sampledecks.collect(build, fine_jobs, fine_results, {case: cases[case]}, {cell.name: point_list})

    worst = {"sigma_pct": 0.0, "mean_pct": 0.0, "bound_pct": 0.0}
    where = {}
    sign = 1 if corners.CHECK[case] == "late" else -1
    for entry in fine:
        studied = reference[(entry["label"], entry["condition"])]
        for point, study_point in zip(entry["points"], studied["points"]):
            for edge in ("rise", "fall"):
                for kind in ("delay_ns", "transition_ns"):
                    nldm, found = sampledecks.spread(point[edge][kind]), sampledecks.spread(study_point[edge][kind])
                    differences = {
                        "sigma_pct": 100 * (found.sigma / nldm.sigma - 1),
                        "mean_pct": 100 * (found.mu / nldm.mu - 1),
                        "bound_pct": 100 * ((found.mu + sign * 3 * found.sigma)
                                            / (nldm.mu + sign * 3 * nldm.sigma) - 1),
                    }
                    for name, value in differences.items():
                        if abs(value) > abs(worst[name]):
                            worst[name] = value
                            where[name] = (f"{entry['label']} {edge} {kind.split('_')[0]} at slew "
                                           f"{point['slew_ns']} ns, load {point['load_pf']} pF")
    share = worst_share(fine, [entry for entry in study["arcs"] if entry["cell"] == cell.name], len(seed_list),
                        mc_path)
    share["nldm_step_ns"], share["study_ns"] = share.pop("reference_ns"), share.pop("compared_ns")

    result = {
        "cell": cell.name, "case": case, "mc": str(mc_path), "seeds": sampleplan.record(seed_list),
        "split_samples": split_samples, "samples": study["samples"],
        "together_s_per_sample": sum(together.values()) / split_samples,
        "split_s_per_sample": sum(split.values()) / split_samples,
        "study_transient": step.label, "nldm_transient": spice.TRANSIENT.label,
        "nldm_s_per_sample": sum(fine_seconds.values()) / len(fine_jobs),
        "study_worst": worst, "study_worst_at": where, "share": share, "share_limit": LEVER_SHARE,
        "workers": workers or spice.default_workers(),
    }
    path = Path(build) / "mc_levers.json"
    path.write_text(json.dumps(result, indent=1))
    if share["share"] > LEVER_SHARE:
        raise MonteCarloError(past_share("the study's step", share, LEVER_SHARE))
    return path


def _read_local(mc_path, samples):
    study = resultfile.read_json(mc_path, MonteCarloError, "mc --study local")
    if study.get("study") != LOCAL:
        raise MonteCarloError(f"{mc_path} does not hold the local study")
    for key in ("transient", "samples", "seeds", "grids", "arcs", "cost", "command", "pulse_trains", "plan"):
        if key not in study:
            raise MonteCarloError(f"{mc_path} has no '{key}'")
    study_seeds(study, mc_path)
    if study["transient"] != sampledecks.LOCAL_TRANSIENT.label:
        raise MonteCarloError(f"{mc_path} ran at {study['transient']}, not at {sampledecks.LOCAL_TRANSIENT.label}")
    if not 2 <= samples <= study["samples"]:
        raise MonteCarloError(f"{samples} samples: the study has {study['samples']}, and a spread needs 2")
    return study


def _local_run(build, study, samples, transient, trains, stage, workers):
    """The study's cells and corners again on its first `samples` seeds: sample entries and seconds by job."""
    cell_names = sampledecks.plan_cells(study["plan"])
    cases = sampledecks.local_cases(build)
    seconds = {}
    seeds = {case: seed_list[:samples] for case, seed_list in study_seeds(study, "the local study").items()}
    jobs = sampledecks.local_jobs(build, study["plan"], cases, seeds, transient, stage=stage, trains=trains)
    results = spice.run_jobs(stage, jobs, build, workers, seconds=seconds)
    point_sets = {name: [(slew, load) for slew, load, _ in sampledecks.local_points(cellmod.cell(name))]
                  for name in cell_names}
    return sampledecks.collect(build, jobs, results, cases, point_sets, signed_delays=True), seconds


def worst_share(entries, reference, samples, where):
    """The sigma, early or late figure of `entries` furthest from the same figure of `reference`, on
    the first `samples` of each, in units of the sigma check's bound (10% or 1 ps) of the entry's figure."""
    by_key = {(entry["cell"], entry["label"], entry["condition"]): entry for entry in reference}
    worst = None
    for entry in entries:
        base = by_key.get((entry["cell"], entry["label"], entry["condition"]))
        if base is None or [(point["slew_ns"], point["load_pf"]) for point in entry["points"]] != [
                (point["slew_ns"], point["load_pf"]) for point in base["points"]]:
            raise MonteCarloError(f"{where}: {entry['cell']} {entry['label']} {entry['condition']} ran other points "
                                  "than the sigma grid and checkpoints of now")
        for point, base_point in zip(entry["points"], base["points"]):
            for edge in ("rise", "fall"):
                for kind in ("delay_ns", "transition_ns"):
                    found = sampledecks.sides(point[edge][kind][:samples])
                    other = sampledecks.sides(base_point[edge][kind][:samples])
                    for statistic in ("sigma", "early", "late"):
                        error, bound = sampledecks.within(other[statistic], found[statistic])
                        share = abs(error) / bound
                        if worst is None or share > worst["share"]:
                            worst = {"share": share, "cell": entry["cell"], "label": entry["label"],
                                     "condition": entry["condition"], "edge": edge, "kind": kind,
                                     "statistic": statistic, "slew_ns": point["slew_ns"],
                                     "load_pf": point["load_pf"], "reference_ns": found[statistic],
                                     "compared_ns": other[statistic]}
    if worst is None:
        raise MonteCarloError(f"{where}: no figure to compare")
    return worst


def past_share(lever, worst, limit):
    return (f"{lever} moved {worst['cell']} {worst['label']} {worst['condition']} {worst['edge']} {worst['kind']} "
            f"{worst['statistic']} by {100 * worst['share']:.0f}% of the sigma check's bound, more than the "
            f"{100 * limit:g}% allowed")


def local_levers(build, mc_path, samples, workers=None):
    """The local study's step held to the nldm step on its first `samples` seeds.

    Each sigma, early and late figure of every point is compared in units of the sigma check's
    bound (10% or 1 ps). The decks take the study's form, pulse trains or a transient a point.
    Writes build/mc_local_levers.json.
    """
    study = _read_local(mc_path, samples)
    fine, seconds = _local_run(build, study, samples, spice.TRANSIENT, study["pulse_trains"], "levers-local",
                               workers)
    worst = worst_share(fine, study["arcs"], samples, mc_path)
    worst["nldm_step_ns"], worst["study_ns"] = worst.pop("reference_ns"), worst.pop("compared_ns")

    result = {
        "mc": str(mc_path), "mc_command": study["command"], "samples": samples,
        "seeds": first_seeds(study, samples, mc_path),
        "study_transient": study["transient"], "nldm_transient": spice.TRANSIENT.label,
        "pulse_trains": study["pulse_trains"],
        "study_s_per_deck": study["cost"]["seconds_per_deck"],
        "nldm_s_per_deck": sampledecks.per_deck(seconds, sampledecks.plan_cells(study["plan"])),
        "workers": workers or spice.default_workers(), "worst": worst,
        "date": datetime.date.today().isoformat(),
    }
    path = Path(build) / "mc_local_levers.json"
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    if worst["share"] > LEVER_SHARE:
        raise MonteCarloError(past_share("the study's step", worst, LEVER_SHARE))
    return path


def train_lever(build, mc_path, samples, workers=None):
    """Pulse trains against a transient a point, both at the study's step on its first `samples` seeds.

    Each sigma, early and late figure of every point is compared in units of the sigma check's
    bound, and each form's deck time is taken in the same run. Writes build/mc_local_trains.json.
    """
    study = _read_local(mc_path, samples)
    cell_names = sampledecks.plan_cells(study["plan"])
    single, single_seconds = _local_run(build, study, samples, sampledecks.LOCAL_TRANSIENT, False,
                                        "levers-single", workers)
    trains, train_seconds = _local_run(build, study, samples, sampledecks.LOCAL_TRANSIENT, True,
                                       "levers-trains", workers)
    by_deck = {}
    for case, name in sampledecks.plan_pairs(study["plan"]):
        found = worst_share([entry for entry in single if (entry["cell"], entry["condition"]) == (name, case)],
                            trains, samples, mc_path)
        found["single_ns"], found["trains_ns"] = found.pop("reference_ns"), found.pop("compared_ns")
        by_deck.setdefault(name, {})[case] = found
    worst = max((found for cases in by_deck.values() for found in cases.values()), key=lambda found: found["share"])
    transients = {}
    for name in cell_names:
        found = sampledecks.local_points(cellmod.cell(name))
        transients[name] = {"single": len(found) + 1, "trains": len(sampledecks.local_runs(found)) + 1}

    result = {
        "mc": str(mc_path), "mc_command": study["command"], "samples": samples,
        "seeds": first_seeds(study, samples, mc_path),
        "transient": study["transient"], "transients_per_deck": transients,
        "single_s_per_deck": sampledecks.per_deck(single_seconds, cell_names),
        "trains_s_per_deck": sampledecks.per_deck(train_seconds, cell_names),
        "workers": workers or spice.default_workers(), "share_limit": TRAIN_SHARE, "worst": worst,
        "worst_by_deck": by_deck, "date": datetime.date.today().isoformat(),
    }
    path = Path(build) / "mc_local_trains.json"
    path.write_text(json.dumps(result, indent=1, allow_nan=False))
    if worst["share"] > TRAIN_SHARE:
        raise MonteCarloError(past_share("pulse trains", worst, TRAIN_SHARE))
    return path
