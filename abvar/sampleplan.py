"""The sample plan: the sample count and seeds of every Monte Carlo study, in CI and in the full run."""

from dataclasses import dataclass
from types import MappingProxyType

from . import corners


class SamplePlanError(Exception):
    pass


RUNS = ("ci", "full")

# studies with a range of seeds at each case or mission corner, and those with one range
FIRST_PER_CASE = ("global_local", "local", "table_chains", "playback_chains")
SINGLE = ("composition", "pocv_grid")

# The direct draw that checks each mission corner's global derate came later. Its ranges follow
# every earlier one, so that none of those moved.
LATER_PER_CASE = ("direct_global",)
PER_CASE = FIRST_PER_CASE + LATER_PER_CASE

# The global chains take no range of their own. At each case they run on the first seeds of
# the global-and-local study there, so that every chain sample has the global draw of a sample
# that the corner's global derate came from.
SHARED = {"global_chains": "global_local"}

# The point that sets a global derate takes its samples from the global-and-local study's own
# range at the case, on from the study's last seed, so its first seeds are the study's.
EXTENDS = {"global_point": "global_local"}

# the count each study takes; the pocv-grid study runs a few seeds given on the command line
COUNT_OF = {"global_local": "global_local", "local": "local", "table_chains": "chains",
            "playback_chains": "chains", "global_chains": "chains", "composition": "composition",
            "direct_global": "direct_global", "global_point": "global_point"}

# The point that sets a mission corner's global derate takes the first `global_point` seeds of the
# global-and-local study's range at its case, the specification's largest count, whose 95% interval
# of sigma lies within about 10% of it. The direct draw's 300 samples put both ends of sigma's 95%
# interval within 10% of it.
COUNTS = {
    "ci": {"global_local": 50, "local": 30, "chains": 8, "composition": 50, "direct_global": 300,
           "global_point": 200},
    "full": {"global_local": 200, "local": 200, "chains": 200, "composition": 200, "direct_global": 300,
             "global_point": 200},
}

# Ranges start STRIDE apart from the run's base, in the order of SLOTS, so no count up to
# MOST_SAMPLES lets two of them meet.
STRIDE = 1000
MOST_SAMPLES = STRIDE
FEWEST_SAMPLES = 2
BASES = {"ci": 100000, "full": 200000}
SLOTS = (tuple((study, case) for study in FIRST_PER_CASE for case in corners.CASES)
         + tuple((study, None) for study in SINGLE)
         + tuple((study, case) for study in LATER_PER_CASE for case in corners.CASES))

# A review drew these as fresh seeds. No range may take them, so that a later fresh draw on
# them is still fresh.
RESERVED = ((21000, 21007), (881000, 881199))


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class SamplePlan:
    run: str
    base: int
    counts: MappingProxyType

    def count(self, study):
        if study not in COUNT_OF:
            raise SamplePlanError(f"the {study} study has no sample count in the plan")
        return self.counts[COUNT_OF[study]]

    def first(self, study, case=None):
        """First seed of a study's range, at `case` for a study that runs at every case."""
        if study in EXTENDS:
            return self.first(EXTENDS[study], case)
        if study in SHARED:
            return self.first(SHARED[study], case)
        if study in PER_CASE:
            if case not in corners.CASES:
                raise SamplePlanError(f"the {study} study runs at each of {', '.join(corners.CASES)}, "
                                      f"not at {case!r}")
        elif study in SINGLE:
            if case is not None:
                raise SamplePlanError(f"the {study} study has one range of seeds, not one at {case}")
        else:
            raise SamplePlanError(f"unknown study {study!r}")
        return self.base + STRIDE * SLOTS.index((study, case))

    def seeds(self, study, case=None, samples=None):
        """The first `samples` seeds of a study's range, by default as many as the plan counts."""
        if samples is None:
            samples = self.count(study)
        if not _whole(samples) or not 1 <= samples <= MOST_SAMPLES:
            raise SamplePlanError(f"{samples!r} samples of the {study} study: a range holds 1 to "
                                  f"{MOST_SAMPLES}")
        if study in SHARED and samples > self.count(SHARED[study]):
            raise SamplePlanError(f"the {study} take {samples} seeds, more than the {self.count(SHARED[study])} "
                                  f"of the {SHARED[study]} study whose seeds they share")
        first = self.first(study, case)
        return list(range(first, first + samples))


def spans(plan):
    """(study, case): (first, last) of every range of a plan at the largest count allowed."""
    return {(study, case): (plan.first(study, case), plan.first(study, case) + MOST_SAMPLES - 1)
            for study, case in SLOTS}


def _meet(span, other):
    return span[0] <= other[1] and other[0] <= span[1]


def check_apart(plans):
    """Refuse plans whose ranges meet one another or a reserved seed."""
    found = [(f"the {plan.run} run's {study} study" + (f" at {case}" if case else ""), span)
             for plan in plans for (study, case), span in spans(plan).items()]
    found += [("the reserved seeds", span) for span in RESERVED]
    for number, (name, span) in enumerate(found):
        for other, other_span in found[number + 1:]:
            if _meet(span, other_span):
                raise SamplePlanError(f"seeds {span[0]} to {span[1]} of {name} meet seeds {other_span[0]} to "
                                      f"{other_span[1]} of {other}")


def plan(run, samples=None, seed_base=None):
    """The plan of a run. The full run's count and base can be overridden, and its base then
    moves every one of its ranges."""
    if run not in RUNS:
        raise SamplePlanError(f"unknown run {run!r}, expected {' or '.join(RUNS)}")
    counts = dict(COUNTS[run])
    base = BASES[run]
    if run != "full" and (samples is not None or seed_base is not None):
        raise SamplePlanError(f"only the full run's count and seed base can be overridden, not the {run} run's")
    if samples is not None:
        if not _whole(samples) or not FEWEST_SAMPLES <= samples <= MOST_SAMPLES:
            raise SamplePlanError(f"samples = {samples!r} should be a whole number from {FEWEST_SAMPLES} "
                                  f"to {MOST_SAMPLES}")
        counts = {key: samples for key in counts}
    if seed_base is not None:
        if not _whole(seed_base) or seed_base < 0:
            raise SamplePlanError(f"seed_base = {seed_base!r} should be a whole number of 0 or more")
        base = seed_base

    found = SamplePlan(run, base, MappingProxyType(counts))
    others = [SamplePlan(other, BASES[other], MappingProxyType(COUNTS[other])) for other in RUNS if other != run]
    try:
        check_apart([found] + others)
    except SamplePlanError as problem:
        if seed_base is None:
            raise
        raise SamplePlanError(f"seed_base = {seed_base}: {problem}") from None
    return found


def of(run, profile=None):
    """The plan of a run, with the full run's overrides from a mission profile."""
    if run == "full" and profile is not None:
        return plan(run, profile.samples, profile.seed_base)
    return plan(run)


# seeds as results record them

def record(seed_list):
    """[first, last] of a run of consecutive seeds."""
    seed_list = list(seed_list)
    if not seed_list or seed_list != list(range(seed_list[0], seed_list[0] + len(seed_list))):
        raise SamplePlanError(f"seeds {seed_list} are not one run of consecutive seeds")
    return [seed_list[0], seed_list[-1]]


def recorded(value, samples, where):
    """The seeds of a recorded [first, last] that should hold `samples` seeds."""
    if not isinstance(value, list) or len(value) != 2 or not all(_whole(item) and item >= 0 for item in value):
        raise SamplePlanError(f"{where}: seeds {value!r} are not a first and a last seed")
    first, last = value
    if last - first + 1 != samples:
        raise SamplePlanError(f"{where}: seeds {first} to {last} are not {samples} samples")
    return list(range(first, last + 1))


def recorded_cases(value, samples, where):
    """Seeds by case from a record's {case: [first, last]}, for every case."""
    if not isinstance(value, dict):
        raise SamplePlanError(f"{where}: seeds are not recorded by case")
    missing = [case for case in corners.CASES if case not in value]
    if missing:
        raise SamplePlanError(f"{where}: no seeds recorded at {', '.join(missing)}")
    return {case: recorded(value[case], samples, f"{where} at {case}") for case in corners.CASES}
