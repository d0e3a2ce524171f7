"""Tests of the mc stage: points, plans, sample decks, seeds, deck times and the repeated first point."""

import json
from pathlib import Path

import pytest

from abvar import aocv, arcdecks, cells, characterise, corners, kit, montecarlo, sampledecks, sampleplan, spice

BUILD = Path(__file__).parent.parent / "build"
INV8 = cells.cell("sg13g2_inv_8")
NAND3 = cells.cell("sg13g2_nand3_1")

# the kit's index, from its Liberty templates
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOAD_FRACTIONS = (0.001 / 0.3, 0.078, 0.13, 0.216, 0.36, 0.6, 1.0)


# the reference mission's Tj of each case
REFERENCE_TJ = {"slow_hot": 116.21, "slow_cold": -55.0, "fast_cold": -55.0, "fast_hot": 127.71}
VDD = {"slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}


def write_thermal(build, tj=REFERENCE_TJ):
    content = {"mission": "abvar/missions/reference.toml"}
    content.update({case: {"case": case, "vdd": VDD[case], "tj": tj[case]} for case in corners.CASES})
    (build / "thermal.json").write_text(json.dumps(content))


# points

def test_points_off_the_kit_grid():
    for slew in montecarlo.SLEWS_NS:
        assert all(abs(slew - index) > 1e-3 for index in KIT_SLEWS)
        arcdecks.ramp_ns(slew)
    for fraction in montecarlo.LOAD_FRACTIONS:
        assert all(abs(fraction - index) > 1e-3 for index in KIT_LOAD_FRACTIONS)
    # the largest of each axis lies in the last interval
    assert KIT_SLEWS[-2] < max(montecarlo.SLEWS_NS) < KIT_SLEWS[-1]
    assert KIT_LOAD_FRACTIONS[-2] < max(montecarlo.LOAD_FRACTIONS) < KIT_LOAD_FRACTIONS[-1]


def test_ci_subset_is_the_diagonal():
    assert montecarlo.points(NAND3, "ci") == [(0.051, 0.015), (0.45, 0.09), (1.8, 0.24)]
    assert montecarlo.points(INV8, "ci") == [(0.051, 0.12), (0.45, 0.72), (1.8, 1.92)]
    full = montecarlo.points(NAND3, "full")
    assert len(full) == 9 and len(set(full)) == 9
    assert set(montecarlo.points(NAND3, "ci")) < set(full)


def test_unknown_subset():
    with pytest.raises(montecarlo.MonteCarloError, match="unknown point subset 'some'"):
        montecarlo.points(NAND3, "some")


# seeds by case

PLAN = sampleplan.plan("ci")


def plan_seeds(study="global_local", samples=None):
    return {case: PLAN.seeds(study, case, samples) for case in corners.CASES}


def test_case_seeds_count():
    assert sampledecks.case_seeds(plan_seeds()) == 50
    assert sampledecks.case_seeds(plan_seeds(samples=2)) == 2


@pytest.mark.parametrize("change, message", [
    (lambda seeds: seeds.pop("fast_hot"), "at each of slow_hot, slow_cold, fast_cold, fast_hot"),
    (lambda seeds: seeds.update(typical=[5, 6]), "at each of"),
    (lambda seeds: seeds["slow_cold"].pop(), "the cases take 49 and 50 seeds"),
    (lambda seeds: seeds["fast_cold"].append(7), "the cases take 50 and 51 seeds"),
    (lambda seeds: seeds.update(fast_hot=list(seeds["slow_hot"])), "a seed is drawn twice"),
    (lambda seeds: seeds["fast_cold"].__setitem__(1, seeds["fast_cold"][0]), "a seed is drawn twice"),
])
def test_case_seeds_refused(change, message):
    seeds = plan_seeds()
    change(seeds)
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        sampledecks.case_seeds(seeds)


def test_case_seeds_need_two():
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample"):
        sampledecks.case_seeds(plan_seeds(samples=1))


# conditions

def test_conditions_from_the_thermal_stage(tmp_path):
    write_thermal(tmp_path, {"slow_hot": 116.249, "slow_cold": -54.96, "fast_cold": -54.94, "fast_hot": 127.751})
    cases = montecarlo.conditions(tmp_path)
    assert cases == {
        "slow_hot": kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2),
        "slow_cold": kit.Corner("global_local_slow_cold", "tt", 1.08, -55.0),
        "fast_cold": kit.Corner("global_local_fast_cold", "tt", 1.32, -54.9),
        "fast_hot": kit.Corner("global_local_fast_hot", "tt", 1.32, 127.8),
    }
    assert list(cases) == list(corners.CASES)
    assert [corner.extrapolated for corner in cases.values()] == [False, True, True, False]


def test_conditions_without_thermal_result(tmp_path):
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        montecarlo.conditions(tmp_path)


# plans

BUF1 = cells.cell("sg13g2_buf_1")
CI_PAIRS = [("slow_hot", BUF1.name), ("slow_hot", NAND3.name),
            ("slow_cold", BUF1.name), ("slow_cold", INV8.name), ("slow_cold", NAND3.name),
            ("fast_cold", BUF1.name), ("fast_cold", NAND3.name),
            ("fast_hot", BUF1.name), ("fast_hot", INV8.name), ("fast_hot", NAND3.name)]


def test_ci_plan_holds_every_chain_cell_at_every_case():
    assert sampledecks.plan_pairs(montecarlo.PLANS["ci"]) == CI_PAIRS
    assert sampledecks.plan_cells(montecarlo.PLANS["ci"]) == [BUF1.name, NAND3.name, INV8.name]
    for case in corners.CASES:
        assert set(aocv.PLANS["ci"]["cells"]) <= set(montecarlo.PLANS["ci"][case])


def test_ci_local_plan_takes_one_cell_a_corner():
    assert sampledecks.plan_pairs(montecarlo.LOCAL_PLANS["ci"]) == [
        ("slow_hot", NAND3.name), ("slow_cold", INV8.name), ("fast_cold", NAND3.name), ("fast_hot", INV8.name)]
    assert montecarlo.LOCAL_PLANS["full"] == montecarlo.plan_of(cells.FULL)


def test_ci_subset_of_each_cell():
    assert montecarlo.cell_subset("ci", BUF1.name) == "chain"
    assert montecarlo.cell_subset("ci", NAND3.name) == "ci"
    assert montecarlo.cell_subset("full", BUF1.name) == "full"
    assert montecarlo.cell_points(BUF1, "ci") == [(0.051, 0.015)]
    assert montecarlo.cell_points(NAND3, "ci") == sampledecks.study_points(NAND3, "ci")


def test_full_plan_takes_every_cell_at_every_case():
    assert montecarlo.PLANS["full"] == montecarlo.plan_of(cells.FULL)
    assert sampledecks.plan_pairs(montecarlo.PLANS["full"]) == [(case, name) for case in corners.CASES
                                                                for name in cells.FULL]


def test_plan_pairs_keep_case_order():
    plan = {"fast_hot": (INV8.name,), "fast_cold": (), "slow_cold": ("sg13g2_xor2_1", INV8.name)}
    assert sampledecks.plan_pairs(plan) == [("slow_cold", "sg13g2_xor2_1"), ("slow_cold", INV8.name),
                                            ("fast_hot", INV8.name)]


@pytest.mark.parametrize("case", ["hot", "cold", "slow", "global_local_slow_hot", "mission_fast_hot"])
def test_plan_pairs_refuse_an_unknown_case(case):
    with pytest.raises(montecarlo.MonteCarloError, match=f"unknown case '{case}' in the plan"):
        sampledecks.plan_pairs({"slow_hot": (NAND3.name,), case: (INV8.name,)})


@pytest.mark.parametrize("plan", [[INV8.name], 4, {"slow_hot": 4}, {"slow_hot": INV8.name},
                                  {"slow_hot": [INV8.name, 7]}, None],
                         ids=["cell list", "number", "case to number", "case to text", "name not text", "none"])
def test_garbled_plan_is_refused(plan):
    with pytest.raises(montecarlo.MonteCarloError, match="does not map each case to a list of cell names"):
        sampledecks.plan_pairs(plan)


def test_plan_cells_first_seen_without_repeats():
    plan = {"fast_hot": (INV8.name, "sg13g2_xor2_1"), "slow_hot": ("sg13g2_buf_1", INV8.name),
            "fast_cold": ("sg13g2_xor2_1", "sg13g2_buf_1", NAND3.name)}
    assert sampledecks.plan_cells(plan) == ["sg13g2_buf_1", INV8.name, "sg13g2_xor2_1", NAND3.name]


# deck times: inv_8 ran four decks and nand3_1 two

DECK_SECONDS = {
    ("mc", INV8.name, "global_local_slow_cold", "sample000"): 2.0,
    ("mc", INV8.name, "global_local_slow_cold", "sample001"): 4.0,
    ("mc", INV8.name, "global_local_fast_hot", "sample000"): 3.0,
    ("mc", INV8.name, "global_local_fast_hot", "sample001"): 7.0,
    ("mc", NAND3.name, "global_local_slow_hot", "sample000"): 5.0,
    ("mc", NAND3.name, "global_local_slow_hot", "sample001"): 6.0,
}


@pytest.mark.parametrize("order", [[INV8.name, NAND3.name], [NAND3.name, INV8.name]])
def test_per_deck_means_over_the_decks_a_cell_ran(order):
    assert sampledecks.per_deck(DECK_SECONDS, order) == {INV8.name: 4.0, NAND3.name: 5.5}


def test_per_deck_fails_for_a_cell_without_a_deck():
    with pytest.raises(montecarlo.MonteCarloError, match="no deck time of sg13g2_xor2_1"):
        sampledecks.per_deck(DECK_SECONDS, [INV8.name, "sg13g2_xor2_1"])
    with pytest.raises(montecarlo.MonteCarloError, match="no deck time of sg13g2_inv_8"):
        sampledecks.per_deck({}, [INV8.name])


# jobs of the CI plan

MODELS = ("/tmp/models.lib", "mos_tt_global_local")
REFERENCE_CONDITIONS = {"slow_hot": (1.08, 116.2), "slow_cold": (1.08, -55.0), "fast_cold": (1.32, -55.0),
                        "fast_hot": (1.32, 127.7)}


def test_build_jobs_of_the_ci_plan(tmp_path):
    write_thermal(tmp_path)
    cases = montecarlo.conditions(tmp_path)
    seeds = plan_seeds(samples=2)
    jobs = montecarlo.build_jobs(BUILD, montecarlo.PLANS["ci"], cases, "ci", seeds, MODELS, spice.TRANSIENT)

    assert [(job.corner, job.cell, job.name) for job in jobs] == [
        (f"global_local_{case}", name, f"sample{index:03d}") for case, name in CI_PAIRS for index in range(2)]
    for job in jobs:
        case = job.corner.removeprefix("global_local_")
        assert (job.context["vdd"], job.context["temp"]) == REFERENCE_CONDITIONS[case]
        assert job.context["section"] == "mos_tt_global_local"
        # the points and the first one again
        assert len(job.context["points"]) == (2 if job.cell == BUF1.name else 4)
        assert job.context["options"].endswith(f" seed={seeds[case][int(job.name[-3:])]}")
    # the cells of one case share its seeds
    for name in (BUF1.name, NAND3.name):
        own = [job for job in jobs if job.cell == name]
        assert len({job.context["options"] for job in own}) == len(own)


def copy_netlists(build, names):
    (build / "extracted").mkdir()
    for name in names:
        netlist = BUILD / "extracted" / f"{name}.spice"
        assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
        (build / "extracted" / netlist.name).write_text(netlist.read_text())


def test_run_records_its_plan(tmp_path, monkeypatch):
    # every deck "runs" in 2 s and collects nothing, so no ngspice is started
    copy_netlists(tmp_path, [BUF1.name, INV8.name, NAND3.name])
    write_thermal(tmp_path)
    ran = []

    def run_jobs(stage, jobs, build, workers=None, seconds=None, **options):
        ran.extend(jobs)
        seconds.update({job.key: 2.0 for job in jobs})
        return {}

    monkeypatch.setattr(spice, "run_jobs", run_jobs)
    monkeypatch.setattr(sampledecks, "collect", lambda *args, **options: [])
    path = montecarlo.run(tmp_path, montecarlo.PLANS["ci"], "reference.toml", "ci", plan_seeds(samples=3), "abvar mc",
                          MODELS)

    result = json.loads(path.read_text())
    assert result["plan"] == {case: [name for other, name in CI_PAIRS if other == case] for case in corners.CASES}
    assert result["cell_subsets"] == {BUF1.name: "chain", NAND3.name: "ci", INV8.name: "ci"}
    assert result["conditions"] == {case: {"vdd": vdd, "temp": temp, "extrapolated": temp < -40}
                                    for case, (vdd, temp) in REFERENCE_CONDITIONS.items()}
    assert result["cost"]["decks"] == len(ran) == 30
    assert result["cost"]["seconds_per_deck"] == {BUF1.name: 2.0, NAND3.name: 2.0, INV8.name: 2.0}
    assert result["samples"] == 3
    assert result["seeds"] == {case: [PLAN.first("global_local", case), PLAN.first("global_local", case) + 2]
                               for case in corners.CASES}
    assert "seed_base" not in result


# levers on a cell and case outside the study's plan

@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a lever deck was built or run")

    monkeypatch.setattr(spice, "run_jobs", refuse)
    monkeypatch.setattr(sampledecks, "sample_job", refuse)


def ci_study(build):
    arcs = [{"cell": name, "label": "A-Y", "condition": case, "points": []} for case, name in CI_PAIRS]
    content = {"study": "global_local", "models": {"file": MODELS[0], "section": MODELS[1]},
               "seeds": {case: [first, first + 1] for case, first in ((case, PLAN.first("global_local", case))
                                                                       for case in corners.CASES)},
               "samples": 2, "subset": "ci", "transient": sampledecks.GLOBAL_TRANSIENT.label, "arcs": arcs}
    path = build / "mc.json"
    path.write_text(json.dumps(content))
    return path


@pytest.mark.parametrize("case, name", [("slow_hot", INV8.name), ("fast_cold", INV8.name)])
def test_levers_refuse_a_pair_outside_the_study(tmp_path, no_decks, case, name):
    write_thermal(tmp_path)
    with pytest.raises(montecarlo.MonteCarloError, match=f"holds no {name} at the {case} case"):
        montecarlo.levers(tmp_path, ci_study(tmp_path), name, case, 2)


def test_levers_refuse_a_study_at_the_nldm_step(tmp_path, no_decks):
    write_thermal(tmp_path)
    path = ci_study(tmp_path)
    content = json.loads(path.read_text())
    content["transient"] = spice.TRANSIENT.label
    path.write_text(json.dumps(content))
    with pytest.raises(montecarlo.MonteCarloError, match="not at the study's step max19.93ps"):
        montecarlo.levers(tmp_path, path, NAND3.name, "slow_hot", 2)


def lever_study(build, samples=4):
    """A study of nand3_1 at slow_hot at the study's step, delays and transitions near 500 ps with a 50 ps spread."""
    offsets = [-1.2, -0.3, 0.4, 1.1][:samples]
    arcs = []
    for label in ("A-Y-B1C1", "B-Y-A1C1", "C-Y-A1B1"):
        points = []
        for slew, load in montecarlo.cell_points(NAND3, "ci"):
            values = [0.5 + 0.05 * offset for offset in offsets]
            points.append({"slew_ns": slew, "load_pf": load,
                           **{edge: {"delay_ns": list(values), "transition_ns": list(values)}
                              for edge in ("rise", "fall")}})
        arcs.append({"cell": NAND3.name, "label": label, "condition": "slow_hot", "points": points})
    first = PLAN.first("global_local", "slow_hot")
    content = {"study": "global_local", "models": {"file": MODELS[0], "section": MODELS[1]},
               "seeds": {case: [PLAN.first("global_local", case), PLAN.first("global_local", case) + samples - 1]
                         for case in corners.CASES},
               "samples": samples, "subset": "ci", "transient": sampledecks.GLOBAL_TRANSIENT.label, "arcs": arcs}
    assert content["seeds"]["slow_hot"][0] == first
    path = build / "mc.json"
    path.write_text(json.dumps(content))
    return path


@pytest.mark.parametrize("stretch, refused", [(0.0537, True), (0.0515, False)], ids=["past half", "inside half"])
def test_levers_refuse_a_step_past_half_the_sigma_bound(tmp_path, monkeypatch, stretch, refused):
    # the nldm step's spread is the study's stretched by 1 + stretch about its mean: the study's sigma then lies
    # stretch/(1 + stretch) under it, 51% of the 10% bound for 0.0537 and 49% for 0.0515
    write_thermal(tmp_path)
    path = lever_study(tmp_path)
    study = json.loads(path.read_text())
    monkeypatch.setattr(sampledecks, "sample_job", lambda build, cell, corner, points, seed, index, models, transient,
                        stage="mc", **options: spice.Job(stage, cell.name, corner.name, f"sample{index:03d}", "arc.sp"))
    monkeypatch.setattr(arcdecks, "multi_arc_job", lambda build, cell, corner, arcs, points, transient, name, stage,
                        tags, **options: spice.Job(stage, cell.name, corner.name, name, "arc.sp", {"options": ""}))

    def run_jobs(stage, jobs, build, workers=None, progress=True, seconds=None):
        for job in jobs:
            seconds[job.key] = 1.0
        return {job.key: {} for job in jobs}

    def collect(build, jobs, results, cases, point_sets, signed_delays=False):
        entries = []
        for arc in study["arcs"]:
            points = []
            for point in arc["points"]:
                stretched = {}
                for edge in ("rise", "fall"):
                    stretched[edge] = {}
                    for kind, values in point[edge].items():
                        mean = sum(values) / len(values)
                        stretched[edge][kind] = [mean + (1 + stretch) * (value - mean) for value in values]
                points.append({"slew_ns": point["slew_ns"], "load_pf": point["load_pf"], **stretched})
            entries.append({"cell": arc["cell"], "label": arc["label"], "condition": arc["condition"],
                            "points": points})
        return entries

    monkeypatch.setattr(spice, "run_jobs", run_jobs)
    monkeypatch.setattr(sampledecks, "collect", collect)
    if refused:
        with pytest.raises(montecarlo.MonteCarloError, match="the study's step moved .* by 51% of the sigma check's "
                                                              "bound, more than the 50% allowed"):
            montecarlo.levers(tmp_path, path, NAND3.name, "slow_hot", 2)
    else:
        found = json.loads(montecarlo.levers(tmp_path, path, NAND3.name, "slow_hot", 2).read_text())
        assert found["share"]["share"] == pytest.approx(0.0515 / 1.0515 / 0.1, rel=1e-6)
        assert found["study_worst"]["sigma_pct"] == pytest.approx(100 * (1 / 1.0515 - 1), rel=1e-6)
    assert (tmp_path / "mc_levers.json").is_file()


@pytest.mark.parametrize("case, name", CI_PAIRS)
def test_levers_go_on_for_a_pair_of_the_study(tmp_path, no_decks, case, name):
    write_thermal(tmp_path)
    with pytest.raises(AssertionError, match="a lever deck was built"):
        montecarlo.levers(tmp_path, ci_study(tmp_path), name, case, 2)


# sample decks

def measure_values(count, tags, change=None):
    values = {}
    for tag_index, tag in enumerate(tags):
        for name in arcdecks.arc_measures(count, tag):
            values[name] = 1e-10 * (1 + tag_index) + 1e-12 * len(name)
    for name, value in (change or {}).items():
        values[name] = value
    return values


def test_repeat_agrees():
    assert sampledecks.repeat_differs(measure_values(4, ["_0", "_1"]), [(0, 3)], ["_0", "_1"]) == []


@pytest.mark.parametrize("name", ["d_first_3_1", "v_second_3_0", "d_first_0_0"])
def test_repeat_differs(name):
    values = measure_values(4, ["_0", "_1"])
    changed = dict(values)
    changed[name] = values[name] * (1 + 1e-6)
    found = sampledecks.repeat_differs(changed, [(0, 3)], ["_0", "_1"])
    assert len(found) == 1 and found[0].startswith(name.replace("_3_", "_0_"))


def test_tagged_values_pick_their_instance():
    # two instances with different delays, in both orders
    point = {"load": 1e-14, "t_rise": 2e-11, "t_fall": 2e-9, "t_end": 4e-9}
    for first, second in ((1e-10, 2e-10), (2e-10, 1e-10)):
        values = {}
        for tag, delay in (("_0", first), ("_1", second)):
            values.update({f"d_first_0{tag}": delay, f"s_first_0{tag}": 3e-11, f"d_second_0{tag}": delay / 2,
                           f"s_second_0{tag}": 3e-11, f"q_first_0{tag}": -1e-14, f"q_second_0{tag}": -1e-14,
                           f"qin_first_0{tag}": 0.0, f"qin_second_0{tag}": 0.0, f"i_start_0{tag}": 0.0,
                           f"i_first_0{tag}": 0.0, f"i_second_0{tag}": 0.0,
                           f"v_first_0{tag}": 0.0, f"v_second_0{tag}": 1.2})
        assert arcdecks.arc_point_values(values, point, 0, 1.2, "fall", "_0")["fall"]["delay"] == first
        assert arcdecks.arc_point_values(values, point, 0, 1.2, "fall", "_1")["fall"]["delay"] == second


def test_multi_arc_job_needs_a_tag_per_arc():
    corner = kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2)
    arc_list = cells.arcs(NAND3)
    with pytest.raises(characterise.CharacteriseError, match="distinct tags"):
        arcdecks.multi_arc_job(BUILD, NAND3, corner, arc_list, [(0.051, 0.015)], spice.TRANSIENT, "x", "mc",
                                   ["_0", "_0", "_1"])


def test_sample_deck_text():
    corner = kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2)
    job = sampledecks.sample_job(BUILD, NAND3, corner, montecarlo.points(NAND3, "ci"), 1007, 7,
                                ("/tmp/models.lib", "mos_tt_global_local"), spice.TRANSIENT)
    deck = spice.render(job.template, **job.context)
    lines = deck.splitlines()
    assert lines[0].startswith("* abvar arc sg13g2_nand3_1")
    assert '.lib "/tmp/models.lib" mos_tt_global_local' in lines
    assert any(line.startswith(".option ") and line.endswith(" seed=1007") for line in lines)
    assert "set rndseed" not in deck
    # three instances, four transients (the three points and the first again), no reset
    assert sum(line.startswith("XDUT_") for line in lines) == 3
    assert sum(line.startswith("tran ") for line in lines) == 4
    assert "reset" not in deck and "alterparam" not in deck
    assert job.folder(BUILD) == BUILD / "runs" / "mc" / "sg13g2_nand3_1" / "global_local_slow_hot" / "sample007"


def test_sample_deck_of_one_point_without_its_repeat():
    corner = kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2)
    point = montecarlo.points(NAND3, "ci")[1:2]
    job = sampledecks.sample_job(BUILD, NAND3, corner, point, 1057, 57, ("/tmp/models.lib", "mos_tt_global_local"),
                                 sampledecks.GLOBAL_TRANSIENT, "coverage-point1", repeat=False)
    lines = spice.render(job.template, **job.context).splitlines()
    assert sum(line.startswith("XDUT_") for line in lines) == 3
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert any(line.startswith(".option ") and line.endswith(" seed=1057") for line in lines)
    assert job.context["repeats"] == [] and job.context["repeated"] is False
    # the same deck with its repeat runs the point twice
    again = sampledecks.sample_job(BUILD, NAND3, corner, point, 1057, 57, ("/tmp/models.lib", "mos_tt_global_local"),
                                   sampledecks.GLOBAL_TRANSIENT, "coverage-point1")
    assert sum(line.startswith("tran ") for line in spice.render(again.template, **again.context).splitlines()) == 2


def test_sample_deck_of_two_points_keeps_its_repeat():
    corner = kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2)
    with pytest.raises(montecarlo.MonteCarloError, match="a sample deck of 2 points runs its first point again"):
        sampledecks.sample_job(BUILD, NAND3, corner, montecarlo.points(NAND3, "ci")[:2], 1057, 57,
                               ("/tmp/models.lib", "mos_tt_global_local"), sampledecks.GLOBAL_TRANSIENT, repeat=False)


def test_one_sample_is_repeatable(tmp_path):
    # the same sample deck twice gives identical measures, seed + 1 different ones
    netlist = BUILD / "extracted" / "sg13g2_inv_8.spice"
    assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / netlist.name).write_text(netlist.read_text())
    from abvar import sections

    models = sections.global_local(tmp_path)
    corner = kit.Corner("global_local_slow_hot", "tt", 1.08, 116.2)
    point_list = [(0.051, 0.12)]
    jobs = [sampledecks.sample_job(tmp_path, INV8, corner, point_list, seed, index, models, spice.TRANSIENT)
            for index, seed in enumerate((1000, 1000, 1001))]
    results = spice.run_jobs("mc", jobs, tmp_path, workers=2, progress=False)
    first, again, next_seed = (results[job.key] for job in jobs)
    assert first == again
    assert first["d_first_0_0"] != next_seed["d_first_0_0"]
    assert sampledecks.repeat_differs(first, [(0, 1)], ["_0"]) == []


def test_failed_sample_names_its_folder(tmp_path):
    netlist = BUILD / "extracted" / "sg13g2_inv_8.spice"
    assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / netlist.name).write_text(netlist.read_text())
    write_thermal(tmp_path)
    models = (tmp_path / "no_such_models.lib", "mos_tt_global_local")
    with pytest.raises(spice.StageFailed, match="runs/mc/sg13g2_inv_8/global_local_fast_hot/sample000"):
        montecarlo.run(tmp_path, {"fast_hot": ("sg13g2_inv_8",)}, "reference.toml", "ci", plan_seeds(samples=2),
                       "abvar mc", models, workers=2)
    assert not (tmp_path / "mc.json").exists()


def test_too_few_samples(tmp_path):
    write_thermal(tmp_path)
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample"):
        montecarlo.run(tmp_path, montecarlo.PLANS["ci"], "reference.toml", "ci", plan_seeds(samples=1), "abvar mc",
                       ("x.lib", "x"))
