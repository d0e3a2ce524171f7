"""Monte Carlo sample decks: seeds, one instance per arc state, the repeat check and collection,
with the sigma grid, its checkpoints and the statistics of a sample set."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import arcdecks
from . import cells as cellmod
from . import corners, kit, libtables, resultfile, spice

class MonteCarloError(Exception):
    pass


def case_seeds(seeds):
    """The sample count of a study's seeds by case, which must be one count of distinct seeds at every case."""
    if not isinstance(seeds, dict) or sorted(seeds) != sorted(corners.CASES):
        raise MonteCarloError(f"seeds should be given at each of {', '.join(corners.CASES)}")
    counts = {len(seed_list) for seed_list in seeds.values()}
    if len(counts) != 1:
        raise MonteCarloError(f"the cases take {' and '.join(str(count) for count in sorted(counts))} seeds, "
                              "not one count")
    samples = counts.pop()
    if samples < 2:
        raise MonteCarloError(f"{samples} sample(s) give no spread")
    drawn = [seed for seed_list in seeds.values() for seed in seed_list]
    if len(set(drawn)) != len(drawn):
        raise MonteCarloError("a seed is drawn twice, at one case or at two, which ties those samples together")
    return samples


def tag(arc_index):
    return f"_{arc_index}"


def sample_job(build, cell, corner, point_list, seed, index, models, transient, stage="mc", settles=None,
               runs=None, repeat=True):
    """One sample of one cell: an instance for each arc state, every point, then the first transient again.

    The points are swept with `alter` only, which keeps the mismatch drawn when ngspice read the
    netlist. The repeated transient shows that nothing was drawn again on the way. With `runs`,
    the points of each run share one transient as a pulse train, and the repeat runs the whole
    first train again, because a pulse inside a train starts from the state the ones before left.
    With `repeat` false the deck runs its points once. Only a deck of one point, whose draw another
    deck shows to be the study's (the coverage stage's added samples), is built so.
    """
    arc_list = cellmod.arcs(cell)
    runs = [[number] for number in range(len(point_list))] if runs is None else [list(run) for run in runs]
    if not repeat and len(point_list) != 1:
        raise MonteCarloError(f"a sample deck of {len(point_list)} points runs its first point again")
    first = runs[0] if repeat else []
    again = [len(point_list) + number for number in range(len(first))]
    slew_loads = list(point_list) + [point_list[number] for number in first]
    windows = None if settles is None else list(settles) + [settles[number] for number in first]
    job = arcdecks.multi_arc_job(build, cell, corner, arc_list, slew_loads, transient, f"sample{index:03d}",
                                 stage=stage, tags=[tag(i) for i in range(len(arc_list))], settles=windows,
                                 runs=runs + ([again] if again else []))
    job.context["repeats"] = list(zip(first, again))
    job.context["repeated"] = repeat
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


def repeat_differs(values, repeats, tags):
    """Measures of the repeated points that differ from the first run's, for each (first, again) index pair."""
    if not repeats:
        raise MonteCarloError("a sample deck without a repeated point cannot show that its draws held")
    differing = []
    for name in arcdecks.arc_measures(1, ""):
        stem = name[:-len("0")]
        for first, again in repeats:
            for suffix in tags:
                before, after = values[f"{stem}{first}{suffix}"], values[f"{stem}{again}{suffix}"]
                if before != after:
                    differing.append(f"{stem}{first}{suffix} {before:.6g} then {after:.6g}")
    return differing


def collect(build, jobs, results, cases, point_sets, signed_delays=False):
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

        repeated = job.context.get("repeated", True)
        differing = repeat_differs(values, job.context["repeats"], tags) if repeated else []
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
                    edges = arcdecks.arc_point_values(values, context_points[point_index], point_index,
                                                          corner.vdd, first, tags[arc_index],
                                                          signed_delay=signed_delays)
                except arcdecks.CharacteriseError as error:
                    raise MonteCarloError(f"{job.folder(build)}: {arc.label} at slew {point['slew_ns']} ns, "
                                          f"load {point['load_pf']} pF: {error}") from None
                for edge, figures in edges.items():
                    point[edge]["delay_ns"].append(figures["delay"] * 1e9)
                    point[edge]["transition_ns"].append(figures["slew"] * 1e9)
    return [entries[key] for key in sorted(entries)]


def per_deck(seconds, cell_names):
    """Mean deck time of each cell over the decks it ran, from run_jobs' times by job key."""
    found = {}
    for name in cell_names:
        times = [time for key, time in seconds.items() if key[1] == name]
        if not times:
            raise MonteCarloError(f"no deck time of {name}")
        found[name] = sum(times) / len(times)
    return found


# Points of the global-and-local study, as slews (ns) and fractions of the cell's
# max_capacitance. Each lies off the kit's index grid, and the largest of each axis in its
# last interval, so the coverage comparison interpolates the tables as STA would.
STUDY_SLEWS_NS = (0.051, 0.45, 1.8)
STUDY_LOAD_FRACTIONS = (0.05, 0.3, 0.8)

# The global-and-local study steps at twice the nldm stage's largest step, a row of the timestep
# study. `abvar levers` holds its mean and sigma to the nldm step on the same seeds
# (reports/budget.md, Monte Carlo sample decks).
GLOBAL_TRANSIENT = spice.Transient(max_step=19.93e-12)


def study_corner(case, vdd, temp):
    """The corner of the global-and-local study at a case: the tt models at the case's Vdd and Tj. Its
    name enters the deck, so the study, the coverage stage's point decks and the direct draw share it."""
    return kit.Corner(f"global_local_{case}", "tt", vdd, temp)

# (slew index, load index) of each point. CI takes the diagonal, which has every slew and
# every load once at a third of the cost.
SUBSETS = {
    "full": tuple((slew, load) for slew in range(3) for load in range(3)),
    "ci": ((0, 0), (1, 1), (2, 2)),
    # the CI point nearest a chain stage (fastest slew, lightest load)
    "chain": ((0, 0),),
}


def study_points(cell, subset):
    """(slew ns, load pF) of each point of a subset of the global-and-local study."""
    if subset not in SUBSETS:
        raise MonteCarloError(f"unknown point subset '{subset}' (known: {', '.join(SUBSETS)})")
    return [(STUDY_SLEWS_NS[slew], round(cell.max_capacitance * STUDY_LOAD_FRACTIONS[load], 6))
            for slew, load in SUBSETS[subset]]


def plan_pairs(plan):
    """(case, cell name) of every deck set of a plan that maps each case to its cells, in case order."""
    if not isinstance(plan, dict) or not all(isinstance(names, (list, tuple))
                                             and all(isinstance(name, str) for name in names)
                                             for names in plan.values()):
        raise MonteCarloError(f"plan {plan!r} does not map each case to a list of cell names")
    unknown = [case for case in plan if case not in corners.CASES]
    if unknown:
        raise MonteCarloError(f"unknown case {unknown[0]!r} in the plan (known: {', '.join(corners.CASES)})")
    return [(case, name) for case in corners.CASES for name in plan.get(case, ())]


def plan_cells(plan):
    """Every cell of a plan once, in the order they first appear."""
    return list(dict.fromkeys(name for _, name in plan_pairs(plan)))


# local study

LOCAL_SECTIONS = {corners.MISSION[case]: f"mos_{process}_mismatch" for case, process in corners.PROCESS.items()}

# Windows of the local sample decks come from the corner's own nldm tables rather than the
# nldm stage's generous rule. A window that proves too short fails the sample, because every
# point checks that both edges settled within 1% of the rail.
WINDOW_MARGIN = 1.25
WINDOW_TAILS = 3.0
WINDOW_PAD_NS = 0.05

# The local study steps at five times the nldm stage's largest step. `abvar levers --study
# local` holds its sigma to sigma at the nldm step on the same seeds (reports/budget.md).
LOCAL_TRANSIENT = spice.Transient(max_step=5 * spice.TRANSIENT.max_step)

# Every slew of one load in one transient, as a pulse train. `abvar levers --study local --lever
# trains` holds it to a transient a point on the same seeds (reports/budget.md).
PULSE_TRAINS = False

def local_cases(build):
    return corners.mission_cases(build)


def local_models(corner):
    if corner.name not in LOCAL_SECTIONS:
        raise MonteCarloError(f"no mismatch section for corner {corner.name}")
    return str(kit.mos_lib()), LOCAL_SECTIONS[corner.name]


def local_points(cell):
    """The sigma grid, row by row, then the checkpoints off it: (slew ns, load pF) and what each is.

    A checkpoint on a grid point is read from that point's own measurement.
    """
    slews, loads = grid(cell)
    found = [(slew, load, "grid") for slew in slews for load in loads]
    on_grid = {(slew, load) for slew, load, _ in found}
    found += [(point["slew_ns"], point["load_pf"], point["name"]) for point in checkpoints(slews, loads)
              if (point["slew_ns"], point["load_pf"]) not in on_grid]
    return found


def settle_windows(build, cell, corner, point_list):
    """Window (ns) of each point: the ramp, then the slowest state's delay and three of its
    transitions, with margin, from the corner's nldm tables."""
    path = Path(build) / "nldm" / corner.name / f"{cell.name}.json"
    data = resultfile.read_json(path, MonteCarloError, "nldm")
    for key in ("slews", "loads", "arcs"):
        if key not in data:
            raise MonteCarloError(f"{path} has no '{key}'")
    if not data["arcs"]:
        raise MonteCarloError(f"{path} holds no arc")
    if (data.get("cell"), data.get("corner")) != (cell.name, corner.name):
        raise MonteCarloError(f"{path} names {data.get('cell')} at {data.get('corner')}, not {cell.name} at "
                              f"{corner.name}")
    windows = []
    for slew, load in point_list:
        longest = 0.0
        for arc in data["arcs"]:
            for edge in ("rise", "fall"):
                try:
                    delay = libtables.interpolate(data["slews"], data["loads"], arc[f"delay_{edge}"], slew, load)
                    transition = libtables.interpolate(data["slews"], data["loads"], arc[f"slew_{edge}"], slew, load)
                except (KeyError, IndexError, TypeError, libtables.TableError) as problem:
                    raise MonteCarloError(f"{path}: no {edge} delay and transition at slew {slew} ns, "
                                          f"load {load} pF: {problem}") from None
                if not (math.isfinite(delay) and math.isfinite(transition) and transition > 0):
                    raise MonteCarloError(f"{path}: {edge} delay {delay} ns or transition {transition} ns "
                                          f"at slew {slew} ns, load {load} pF is unusable")
                longest = max(longest, max(delay, 0.0) + WINDOW_TAILS * transition)
        settle = arcdecks.ramp_ns(slew) + WINDOW_MARGIN * longest + WINDOW_PAD_NS
        windows.append(arcdecks.up_to_10ps(settle))
    return windows


def local_runs(found):
    """Transients of a local sample deck: every slew of one grid load in one pulse train, load by
    load, then each checkpoint off the grid alone."""
    trains = {}
    for number, (_, load, kind) in enumerate(found):
        if kind == "grid":
            trains.setdefault(load, []).append(number)
    alone = [[number] for number, (_, _, kind) in enumerate(found) if kind != "grid"]
    return [trains[load] for load in sorted(trains)] + alone


def local_jobs(build, plan, cases, seeds, transient, stage="mc-local", trains=None):
    """Sample decks of every (case, cell) of the plan at the case's mission corner, on the case's seeds."""
    trains = PULSE_TRAINS if trains is None else trains
    jobs = []
    for case, name in plan_pairs(plan):
        cell = cellmod.cell(name)
        found = local_points(cell)
        point_list = [(slew, load) for slew, load, _ in found]
        runs = local_runs(found) if trains else None
        corner = cases[case]
        windows = settle_windows(build, cell, corner, point_list)
        for index, seed in enumerate(seeds[case]):
            jobs.append(sample_job(build, cell, corner, point_list, seed, index, local_models(corner),
                                   transient, stage, settles=windows, runs=runs))
    return jobs


# sigma grid, log-spaced over the nldm grid's range

GRID_POINTS = 4


def whole_ramp(slew_ns):
    """The nearest slew whose input ramp lasts whole picoseconds."""
    ramp_ps = round(slew_ns / arcdecks.SLEW_SPAN * 1000)
    return round(ramp_ps * arcdecks.SLEW_SPAN / 1000, 6)


def log_points(low, high, count):
    if not (0 < low < high) or count < 2:
        raise MonteCarloError(f"no log-spaced grid of {count} points from {low} to {high}")
    return [low * (high / low) ** (number / (count - 1)) for number in range(count)]


# Points the log-spaced grid gains, in passes. Each pass adds the geometric middle of the
# named intervals of the grid as the pass before left it. `abvar pocv-grid` and the checkpoint
# check found bilinear sigma off the direct sigma by more than the bound without them
# (reports/pocv.md). The sigma surfaces bend most where slow ramps meet middling and large loads.
GAINED = {"slews": ((2,), (3,)), "loads": ((1, 2), (4,))}


def _middle(index, interval):
    return math.sqrt(index[interval] * index[interval + 1])


def load_value(value):
    """A load (pF) as the Liberty index prints it, six significant digits and no finer than 1 aF."""
    return float(f"{round(value, 6):.6g}")


def base_grid(cell, count=GRID_POINTS):
    """Log-spaced slews (ns) and loads (pF) over the cell's delay grid."""
    slew_range = arcdecks.slews(cell)
    load_range = arcdecks.loads(cell)
    slews = [whole_ramp(value) for value in log_points(slew_range[0], slew_range[-1], count)]
    loads = [load_value(value) for value in log_points(load_range[0], load_range[-1], count)]
    return slews, loads


def gain(index, passes, rounding):
    """The index with the geometric middle of each named interval added, pass by pass."""
    index = list(index)
    for intervals in passes:
        if any(not 0 <= interval < len(index) - 1 for interval in intervals):
            raise MonteCarloError(f"an index of {len(index)} points has no interval {intervals}")
        index = sorted(set(index) | {rounding(_middle(index, interval)) for interval in intervals})
    return index


def grid(cell, gained=None):
    """Slews (ns) and loads (pF) of a cell's sigma tables: the log-spaced grid and its gained points."""
    gained = GAINED if gained is None else gained
    slews, loads = base_grid(cell)
    return (gain(slews, gained["slews"], whole_ramp),
            gain(loads, gained["loads"], load_value))


def checkpoints(slews, loads):
    """Points where the interpolated table meets a direct run: off the grid in both axes, in the
    last interval of both, and on a grid point."""
    if len(slews) < 3 or len(loads) < 3:
        raise MonteCarloError("a sigma grid needs three points or more on each axis for its checkpoints")
    return [
        {"name": "off_grid", "slew_ns": whole_ramp(_middle(slews, 1)), "load_pf": load_value(_middle(loads, 1))},
        {"name": "last_interval", "slew_ns": whole_ramp(_middle(slews, len(slews) - 2)),
         "load_pf": load_value(_middle(loads, len(loads) - 2))},
        {"name": "grid_point", "slew_ns": slews[-2], "load_pf": loads[1]},
    ]


# statistics

def sample_values(samples):
    """A sample set as an array of two or more finite numbers."""
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MonteCarloError("samples are not numbers") from None
    if values.ndim != 1 or len(values) < 2:
        raise MonteCarloError(f"need at least 2 samples for a spread, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError("samples are not all finite")
    return values


def sides(samples):
    """Sample sigma and its early and late halves.

    Each half is the root mean square of the deviations below (early) or above (late) the mean,
    doubled, over n - 1, so that both equal sigma for a symmetric spread and their squares
    average to sigma squared.
    """
    values = sample_values(samples)
    deviation = values - values.mean()
    count = len(values) - 1
    return {
        "mu": float(values.mean()),
        "sigma": float(math.sqrt(np.sum(deviation ** 2) / count)),
        "early": float(math.sqrt(2 * np.sum(deviation[deviation < 0] ** 2) / count)),
        "late": float(math.sqrt(2 * np.sum(deviation[deviation > 0] ** 2) / count)),
    }


# Interpolated sigma against the direct Monte Carlo at each checkpoint: 10% or 1 ps, whichever
# is larger.
RELATIVE_LIMIT = 0.10
ABSOLUTE_LIMIT_NS = 0.001


def within(interpolated, direct):
    """Error of the interpolated sigma against the direct one, and the bound it must meet (ns)."""
    bound = max(RELATIVE_LIMIT * abs(direct), ABSOLUTE_LIMIT_NS)
    return interpolated - direct, bound


# the interval that reports give with sigma
CONFIDENCE = 0.95


@dataclass(frozen=True)
class Spread:
    samples: int
    mu: float
    sigma: float
    sigma_low: float
    sigma_high: float


def spread(samples):
    """Mean, sample standard deviation and its chi-square interval."""
    values = sample_values(samples)
    count = len(values)
    sigma = float(np.std(values, ddof=1))
    tail = (1 - CONFIDENCE) / 2
    low = sigma * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return Spread(count, float(np.mean(values)), sigma, low, high)
