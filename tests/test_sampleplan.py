"""Tests of the sample plan."""

import pytest

from abvar import corners, sampleplan
from abvar.sampleplan import MOST_SAMPLES, SamplePlanError


def every_range(plan):
    """(name, seeds) of every range of a plan at the largest count, the global chains left out."""
    found = []
    for study in sampleplan.PER_CASE:
        for case in corners.CASES:
            found.append((f"{plan.run} {study} {case}", plan.seeds(study, case, MOST_SAMPLES)))
    for study in sampleplan.SINGLE:
        found.append((f"{plan.run} {study}", plan.seeds(study, samples=MOST_SAMPLES)))
    return found


# layout

def test_no_two_ranges_meet():
    ranges = every_range(sampleplan.plan("ci")) + every_range(sampleplan.plan("full"))
    assert len(ranges) == 2 * (5 * len(corners.CASES) + 2)
    owner = {}
    for name, seeds in ranges:
        assert len(seeds) == MOST_SAMPLES
        for seed in seeds:
            assert seed not in owner, f"seed {seed} of {name} is also in {owner.get(seed)}"
            owner[seed] = name


def test_reserved_seeds_stay_unused():
    reserved = set(range(21000, 21008)) | set(range(881000, 881200))
    for run in sampleplan.RUNS:
        for name, seeds in every_range(sampleplan.plan(run)):
            assert not reserved & set(seeds), name


def test_full_run_apart_from_ci():
    ci = {seed for _, seeds in every_range(sampleplan.plan("ci")) for seed in seeds}
    full = {seed for _, seeds in every_range(sampleplan.plan("full")) for seed in seeds}
    assert max(ci) < min(full)


# the one shared range

@pytest.mark.parametrize("run", sampleplan.RUNS)
@pytest.mark.parametrize("case", corners.CASES)
def test_global_chains_reuse_the_global_local_seeds_of_their_case(run, case):
    plan = sampleplan.plan(run)
    chains = plan.seeds("global_chains", case)
    assert len(chains) == plan.count("table_chains")
    assert chains == plan.seeds("global_local", case)[:len(chains)]


@pytest.mark.parametrize("run", sampleplan.RUNS)
@pytest.mark.parametrize("case", corners.CASES)
def test_the_point_that_sets_g_takes_the_global_local_range_on_from_the_study(run, case):
    plan = sampleplan.plan(run)
    point = plan.seeds("global_point", case)
    assert len(point) == plan.count("global_point") == 200
    assert point[:plan.count("global_local")] == plan.seeds("global_local", case)
    assert point == list(range(plan.first("global_local", case), plan.first("global_local", case) + 200))


def test_global_chains_past_the_study_refused():
    plan = sampleplan.plan("ci")
    assert len(plan.seeds("global_chains", "slow_hot", 50)) == 50
    with pytest.raises(SamplePlanError, match="51 seeds, more than the 50"):
        plan.seeds("global_chains", "slow_hot", 51)


def test_the_cases_take_different_seeds():
    plan = sampleplan.plan("ci")
    for study in sampleplan.PER_CASE + tuple(sampleplan.SHARED):
        firsts = [plan.first(study, case) for case in corners.CASES]
        assert len(set(firsts)) == len(corners.CASES), study


# counts

def test_counts_of_ci_and_the_full_run():
    ci, full = sampleplan.plan("ci"), sampleplan.plan("full")
    assert [ci.count(study) for study in ("global_local", "local", "table_chains", "playback_chains",
                                          "global_chains", "composition")] == [50, 30, 8, 8, 8, 50]
    assert {full.count(study) for study in sampleplan.COUNT_OF if study != "direct_global"} == {200}
    assert ci.count("direct_global") == full.count("direct_global") == 300
    assert len(ci.seeds("local", "fast_hot")) == 30


def test_pocv_grid_takes_its_count_from_the_caller():
    plan = sampleplan.plan("ci")
    with pytest.raises(SamplePlanError, match="pocv_grid study has no sample count"):
        plan.seeds("pocv_grid")
    assert len(plan.seeds("pocv_grid", samples=10)) == 10


def test_count_past_the_limit_refused():
    plan = sampleplan.plan("full")
    assert len(plan.seeds("local", "slow_hot", MOST_SAMPLES)) == MOST_SAMPLES
    with pytest.raises(SamplePlanError, match=f"{MOST_SAMPLES + 1} samples"):
        plan.seeds("local", "slow_hot", MOST_SAMPLES + 1)
    with pytest.raises(SamplePlanError, match="0 samples"):
        plan.seeds("local", "slow_hot", 0)
    assert sampleplan.plan("full", samples=MOST_SAMPLES).count("local") == MOST_SAMPLES
    with pytest.raises(SamplePlanError, match=f"samples = {MOST_SAMPLES + 1}"):
        sampleplan.plan("full", samples=MOST_SAMPLES + 1)


# overrides

def test_full_overrides_move_every_range():
    plan = sampleplan.plan("full", samples=120, seed_base=400000)
    default = sampleplan.plan("full")
    assert {plan.count(study) for study in sampleplan.COUNT_OF} == {120}
    for key, span in sampleplan.spans(plan).items():
        assert span[0] - sampleplan.spans(default)[key][0] == 400000 - sampleplan.BASES["full"]


def test_ci_takes_no_override():
    with pytest.raises(SamplePlanError, match="not the ci run's"):
        sampleplan.plan("ci", samples=60)
    with pytest.raises(SamplePlanError, match="not the ci run's"):
        sampleplan.plan("ci", seed_base=500000)


@pytest.mark.parametrize("changes, message", [
    ({"seed_base": -1}, "seed_base = -1"),
    ({"seed_base": 1000.0}, "seed_base = 1000.0"),
    ({"seed_base": True}, "seed_base = True"),
    ({"samples": 120.5}, "samples = 120.5"),
    ({"samples": "120"}, "samples = '120'"),
    ({"samples": True}, "samples = True"),
    ({"samples": 1}, "samples = 1 "),
])
def test_garbled_override_refused(changes, message):
    with pytest.raises(SamplePlanError, match=message):
        sampleplan.plan("full", **changes)


def test_override_of_two_samples_kept():
    assert sampleplan.plan("full", samples=2).count("global_local") == 2


# A base of 21008 starts the full run's first range next to the reserved 21007; one less takes
# it. The same holds at the ci run's base, 22 ranges above and below it.
@pytest.mark.parametrize("inside, past", [
    (21008, 21007),
    (sampleplan.BASES["ci"] + len(sampleplan.SLOTS) * sampleplan.STRIDE,
     sampleplan.BASES["ci"] + len(sampleplan.SLOTS) * sampleplan.STRIDE - 1),
    (sampleplan.BASES["ci"] - len(sampleplan.SLOTS) * sampleplan.STRIDE,
     sampleplan.BASES["ci"] - len(sampleplan.SLOTS) * sampleplan.STRIDE + 1),
])
def test_override_base_next_to_other_seeds(inside, past):
    sampleplan.plan("full", seed_base=inside)
    with pytest.raises(SamplePlanError, match=f"seed_base = {past}: seeds .* meet seeds"):
        sampleplan.plan("full", seed_base=past)


def test_override_from_a_profile():
    profile = type("Profile", (), {"samples": 100, "seed_base": None})
    assert sampleplan.of("full", profile).count("local") == 100
    assert sampleplan.of("full", profile).base == sampleplan.BASES["full"]
    assert sampleplan.of("ci", profile) == sampleplan.plan("ci")


# names

@pytest.mark.parametrize("study, case, message", [
    ("global_local", None, "runs at each of"),
    ("local", "typical", "not at 'typical'"),
    ("composition", "slow_hot", "one range of seeds"),
    ("chain", "slow_hot", "unknown study 'chain'"),
])
def test_unknown_study_or_case(study, case, message):
    with pytest.raises(SamplePlanError, match=message):
        sampleplan.plan("ci").first(study, case)


def test_unknown_run():
    with pytest.raises(SamplePlanError, match="unknown run 'nightly'"):
        sampleplan.plan("nightly")


# records

def test_record_and_read_back():
    seeds = sampleplan.plan("ci").seeds("local", "slow_cold")
    assert sampleplan.recorded(sampleplan.record(seeds), 30, "mc_local.json") == seeds


@pytest.mark.parametrize("seeds", [[], [5, 7], [7, 6]])
def test_record_refuses_a_broken_run(seeds):
    with pytest.raises(SamplePlanError, match="not one run of consecutive seeds"):
        sampleplan.record(seeds)


@pytest.mark.parametrize("value, message", [
    ([100000, 100028], "are not 30 samples"),
    ([100000, 100030], "are not 30 samples"),
    ([100000], "not a first and a last seed"),
    ("100000 to 100029", "not a first and a last seed"),
    ([100000.0, 100029], "not a first and a last seed"),
    ([-1, 28], "not a first and a last seed"),
])
def test_garbled_record_refused(value, message):
    with pytest.raises(SamplePlanError, match=f"mc_local.json: .*{message}"):
        sampleplan.recorded(value, 30, "mc_local.json")


def test_record_by_case_needs_every_case():
    plan = sampleplan.plan("ci")
    value = {case: sampleplan.record(plan.seeds("local", case)) for case in corners.CASES}
    assert sampleplan.recorded_cases(value, 30, "mc_local.json")["fast_hot"] == plan.seeds("local", "fast_hot")
    del value["slow_cold"]
    with pytest.raises(SamplePlanError, match="no seeds recorded at slow_cold"):
        sampleplan.recorded_cases(value, 30, "mc_local.json")
    with pytest.raises(SamplePlanError, match="not recorded by case"):
        sampleplan.recorded_cases([100000, 100029], 30, "mc_local.json")


def test_the_direct_draw_moved_no_earlier_range():
    plan = sampleplan.plan("ci")
    assert [plan.first("global_local", case) for case in corners.CASES] == [100000, 101000, 102000, 103000]
    assert plan.first("composition") == 116000
    assert [plan.first("direct_global", case) for case in corners.CASES] == [118000, 119000, 120000, 121000]


def test_a_full_base_under_the_reserved_seeds_no_longer_fits():
    # 22 ranges from a base of 3000 reach past the reserved 21000
    with pytest.raises(SamplePlanError, match="seed_base = 3000: seeds .* meet seeds 21000 to 21007"):
        sampleplan.plan("full", seed_base=3000)
