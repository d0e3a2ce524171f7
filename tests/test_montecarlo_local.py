"""Tests of the local study's windows, points and refusals, none of which runs ngspice."""

import json
from pathlib import Path

import pytest

from abvar import arcdecks, cells, characterise, corners, kit, montecarlo, sampledecks, sampleplan, spice
from test_characterise import POINT, VDD, measures
from window_tables import DELAY, LOADS, SLEWS, TRANSITION, scaled

BUILD = Path(__file__).parent.parent / "build"
INV8 = cells.cell("sg13g2_inv_8")
NAND3 = cells.cell("sg13g2_nand3_1")
MISSION_SLOW_HOT = kit.Corner("mission_slow_hot", "ss", 1.08, 116.2)


# settle windows from the corner's nldm tables



def arc(rise_delay, rise_transition, fall_factor=0.5):
    return {"pin": "A", "delay_rise": rise_delay, "slew_rise": rise_transition,
            "delay_fall": scaled(rise_delay, fall_factor), "slew_fall": scaled(rise_transition, fall_factor)}


def swapped(entry):
    """The same arc with its rising and falling tables exchanged."""
    return {**entry, "delay_rise": entry["delay_fall"], "delay_fall": entry["delay_rise"],
            "slew_rise": entry["slew_fall"], "slew_fall": entry["slew_rise"]}


def write_nldm(build, arcs, corner=MISSION_SLOW_HOT, cell=NAND3, **changes):
    folder = build / "nldm" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    content = {"cell": cell.name, "corner": corner.name, "slews": SLEWS, "loads": LOADS, "arcs": arcs, **changes}
    (folder / f"{cell.name}.json").write_text(json.dumps(content))


SLOW = arc(DELAY, TRANSITION)
FAST = arc(scaled(DELAY, 0.4), scaled(TRANSITION, 0.4))


@pytest.mark.parametrize("arcs", [[SLOW, FAST], [FAST, SLOW], [swapped(SLOW), FAST], [FAST, swapped(SLOW)]],
                         ids=["slow first", "slow last", "fall slowest first", "fall slowest last"])
def test_settle_windows_by_hand(tmp_path, arcs):
    write_nldm(tmp_path, arcs)
    # last interval, u = v = 1/3: delay 2.32 / 9, transition 4.18 / 9 ns
    # 1.0 + 1.25 * (0.257778 + 3 * 0.464444) + 0.05 = 3.113889 ns, up to 3.12
    # first interval, u = 1/3, v = 4/9: delay 0.97 / 27, transition 1.68 / 27 ns
    # 0.2 + 1.25 * (0.035926 + 3 * 0.062222) + 0.05 = 0.528241 ns, up to 0.53
    windows = sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4), (0.12, 0.05)])
    assert windows == pytest.approx([3.12, 0.53], abs=1e-12)


def test_settle_windows_ignore_a_negative_delay(tmp_path):
    write_nldm(tmp_path, [arc(scaled(DELAY, 1.0, -1.0), TRANSITION)])
    # 1.0 + 1.25 * 3 * 0.464444 + 0.05 = 2.791667 ns, up to 2.80
    windows = sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])
    assert windows == pytest.approx([2.80], abs=1e-12)


@pytest.mark.parametrize("transition, window", [(0.2, 1.80), (0.20001, 1.81)], ids=["on 10 ps", "just past"])
def test_settle_windows_round_up_to_10ps(tmp_path, transition, window):
    flat = [[0.0] * 3 for _ in range(3)]
    write_nldm(tmp_path, [arc(flat, scaled(flat, 1.0, transition))])
    # 1.0 + 1.25 * 3 * 0.2 + 0.05 = 1.8 ns
    windows = sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])
    assert windows == pytest.approx([window], abs=1e-12)


def test_settle_windows_missing_nldm(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match=r"mission_slow_hot/sg13g2_nand3_1.json missing"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])


@pytest.mark.parametrize("slew, load, axis", [(1.8, 0.4, "slew"), (0.018, 0.4, "slew"), (0.6, 1.2, "load")],
                         ids=["slew above", "slew below", "load above"])
def test_settle_windows_refuse_a_point_outside(tmp_path, slew, load, axis):
    write_nldm(tmp_path, [SLOW])
    with pytest.raises(montecarlo.MonteCarloError, match=f"at slew {slew} ns, load {load} pF: {axis} .* outside"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4), (slew, load)])


def test_settle_windows_refuse_a_garbled_result(tmp_path):
    write_nldm(tmp_path, [SLOW])
    path = tmp_path / "nldm" / "mission_slow_hot" / f"{NAND3.name}.json"
    content = json.loads(path.read_text())
    del content["arcs"]
    path.write_text(json.dumps(content))
    with pytest.raises(montecarlo.MonteCarloError, match="has no 'arcs'"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])
    path.write_text('{"slews": [0.03,')
    with pytest.raises(montecarlo.MonteCarloError, match="not readable JSON"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])


def test_settle_windows_refuse_a_table_without_its_fall(tmp_path):
    entry = dict(SLOW)
    del entry["slew_fall"]
    write_nldm(tmp_path, [entry])
    with pytest.raises(montecarlo.MonteCarloError, match="no fall delay and transition"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])


def test_settle_windows_refuse_a_zero_transition(tmp_path):
    write_nldm(tmp_path, [arc(DELAY, scaled(TRANSITION, 0.0))])
    with pytest.raises(montecarlo.MonteCarloError, match="is unusable"):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])


def test_settle_windows_refuse_a_result_with_no_arcs(tmp_path):
    write_nldm(tmp_path, [])
    with pytest.raises(montecarlo.MonteCarloError):
        sampledecks.settle_windows(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.6, 0.4)])


# points of the local study

@pytest.mark.parametrize("cell", [INV8, NAND3], ids=lambda cell: cell.name)
def test_local_points_drop_the_checkpoint_on_the_grid(cell):
    slews, loads = sampledecks.grid(cell)
    found = sampledecks.local_points(cell)
    grid = [(slew, load) for slew in slews for load in loads]
    assert [(slew, load) for slew, load, _ in found[:len(grid)]] == grid
    assert {kind for _, _, kind in found[:len(grid)]} == {"grid"}
    checkpoints = {point["name"]: (point["slew_ns"], point["load_pf"]) for point in sampledecks.checkpoints(slews, loads)}
    assert found[len(grid):] == [(*checkpoints["off_grid"], "off_grid"),
                                 (*checkpoints["last_interval"], "last_interval")]
    assert checkpoints["grid_point"] in grid


# windows handed to the decks

def test_arc_points_take_one_window_a_load():
    found = arcdecks.arc_points(NAND3, MISSION_SLOW_HOT, 0.174, [0.01, 0.1, 0.3], settles=[0.5, 1.25, 2.0])
    assert [point["t_fall"] - point["t_rise"] for point in found] == pytest.approx([0.5e-9, 1.25e-9, 2.0e-9])


@pytest.mark.parametrize("settles", [[0.5, 1.25], [0.5, 1.25, 2.0, 2.5]], ids=["one short", "one over"])
def test_arc_points_refuse_windows_of_the_wrong_length(settles):
    with pytest.raises(characterise.CharacteriseError, match=f"{len(settles)} windows for 3 loads"):
        arcdecks.arc_points(NAND3, MISSION_SLOW_HOT, 0.174, [0.01, 0.1, 0.3], settles=settles)


@pytest.mark.parametrize("settles", [[0.5, 1.25], [0.5, 1.25, 2.0, 2.5]], ids=["one short", "one over"])
def test_multi_arc_job_refuses_windows_of_the_wrong_length(tmp_path, settles):
    arc_list = cells.arcs(NAND3)
    with pytest.raises(characterise.CharacteriseError, match=f"{len(settles)} windows for 3 points"):
        arcdecks.multi_arc_job(tmp_path, NAND3, MISSION_SLOW_HOT, arc_list, [(0.174, 0.01), (0.6, 0.1), (1.2, 0.3)],
                                   sampledecks.LOCAL_TRANSIENT, "sample000", "mc-local", ["_0", "_1", "_2"],
                                   settles=settles)


def test_sample_job_repeats_the_first_window(tmp_path):
    # three points and two windows: the repeated first point makes it four against three
    with pytest.raises(characterise.CharacteriseError, match="3 windows for 4 points"):
        sampledecks.sample_job(tmp_path, NAND3, MISSION_SLOW_HOT, [(0.174, 0.01), (0.6, 0.1), (1.2, 0.3)], 1000, 0,
                              ("/tmp/models.lib", "mos_ss_mismatch"), sampledecks.LOCAL_TRANSIENT, "mc-local",
                              settles=[0.5, 1.25])


# sample decks of a plan at the mission corners

MISSION_CORNERS = {"slow_hot": (1.08, 116.2), "slow_cold": (1.08, -55.0), "fast_cold": (1.32, -55.0),
                   "fast_hot": (1.32, 127.7)}


def test_local_jobs_of_the_ci_plan(monkeypatch):
    monkeypatch.setattr(sampledecks, "settle_windows", lambda build, cell, corner, points: [1.0] * len(points))
    cases = {case: kit.Corner(corners.MISSION[case], corners.PROCESS[case], *MISSION_CORNERS[case])
             for case in corners.CASES}
    seeds = {case: PLAN.seeds("local", case, 2) for case in corners.CASES}
    jobs = sampledecks.local_jobs(BUILD, montecarlo.LOCAL_PLANS["ci"], cases, seeds, sampledecks.LOCAL_TRANSIENT)

    assert [(job.corner, job.cell, job.name) for job in jobs] == [
        (f"mission_{case}", name, f"sample{index:03d}")
        for case, name in (("slow_hot", NAND3.name), ("slow_cold", INV8.name), ("fast_cold", NAND3.name),
                           ("fast_hot", INV8.name))
        for index in range(2)]
    for job in jobs:
        case = corners.case_of(job.corner)
        assert (job.context["vdd"], job.context["temp"]) == MISSION_CORNERS[case]
        assert job.context["section"] == ("mos_ss_mismatch" if case.startswith("slow") else "mos_ff_mismatch")
        assert job.context["options"].endswith(f" seed={seeds[case][int(job.name[-3:])]}")


# signed delays

@pytest.mark.parametrize("name, direction", [("d_first_0", "rise"), ("d_second_0", "fall")])
@pytest.mark.parametrize("delay", [0.0, -1e-15, -4e-12], ids=["zero", "just below zero", "negative"])
def test_arc_point_values_signed_delay(name, direction, delay):
    values = measures()
    values[name] = delay
    with pytest.raises(characterise.CharacteriseError, match=f"non-positive {direction} delay"):
        arcdecks.arc_point_values(values, POINT, 0, VDD, "rise")
    found = arcdecks.arc_point_values(values, POINT, 0, VDD, "rise", signed_delay=True)
    assert found[direction]["delay"] == delay


def test_arc_point_values_smallest_positive_delay_unsigned():
    values = measures()
    values["d_first_0"] = 1e-15
    assert arcdecks.arc_point_values(values, POINT, 0, VDD, "rise")["rise"]["delay"] == 1e-15


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_arc_point_values_signed_delay_still_refuses_a_bad_slew(slew):
    values = measures()
    values["s_second_0"] = slew
    with pytest.raises(characterise.CharacteriseError, match="non-positive fall delay or slew"):
        arcdecks.arc_point_values(values, POINT, 0, VDD, "rise", signed_delay=True)


# local_levers and run_local refuse before any deck is built

@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a job was built or run")

    monkeypatch.setattr(spice, "run_jobs", refuse)
    monkeypatch.setattr(sampledecks, "local_jobs", refuse)
    monkeypatch.setattr(sampledecks, "sample_job", refuse)


PLAN = sampleplan.plan("ci")
SEEDS = {case: [PLAN.first("local", case), PLAN.first("local", case) + 3] for case in corners.CASES}


def local_study(tmp_path, **changes):
    content = {"study": "local", "command": "abvar mc --study local --sample ci", "seeds": SEEDS, "samples": 4,
               "transient": sampledecks.LOCAL_TRANSIENT.label, "pulse_trains": False,
               "grids": {NAND3.name: {"slews_ns": [], "loads_pf": [], "checkpoints": []}},
               "plan": {case: [NAND3.name] for case in corners.CASES},
               "cost": {"seconds_per_deck": {NAND3.name: 2.0}}, "arcs": []}
    content.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del content[key]
    path = tmp_path / "mc_local.json"
    path.write_text(json.dumps(content))
    return path


def test_local_levers_missing_study(tmp_path, no_ngspice):
    with pytest.raises(montecarlo.MonteCarloError, match=r"missing \(run `abvar mc --study local` first\)"):
        montecarlo.local_levers(tmp_path, tmp_path / "mc_local.json", 2)


def test_local_levers_garbled_study(tmp_path, no_ngspice):
    path = tmp_path / "mc_local.json"
    path.write_text('{"study": "local", "samples": ')
    with pytest.raises(montecarlo.MonteCarloError, match="not readable JSON"):
        montecarlo.local_levers(tmp_path, path, 2)


@pytest.mark.parametrize("study", ["global_local", None], ids=["global and local", "no study"])
def test_local_levers_refuses_another_study(tmp_path, no_ngspice, study):
    with pytest.raises(montecarlo.MonteCarloError, match="does not hold the local study"):
        montecarlo.local_levers(tmp_path, local_study(tmp_path, study=study), 2)


def test_local_levers_refuses_another_step(tmp_path, no_ngspice):
    path = local_study(tmp_path, transient=spice.TRANSIENT.label)
    with pytest.raises(montecarlo.MonteCarloError,
                       match=f"ran at {spice.TRANSIENT.label}, not at {sampledecks.LOCAL_TRANSIENT.label}"):
        montecarlo.local_levers(tmp_path, path, 2)


@pytest.mark.parametrize("samples", [1, 5, 0])
def test_local_levers_refuses_a_sample_count_outside_the_study(tmp_path, no_ngspice, samples):
    with pytest.raises(montecarlo.MonteCarloError, match=f"{samples} samples: the study has 4, and a spread needs 2"):
        montecarlo.local_levers(tmp_path, local_study(tmp_path), samples)


@pytest.mark.parametrize("samples", [2, 4])
def test_local_levers_sample_count_just_inside_goes_on_to_the_conditions(tmp_path, no_ngspice, samples):
    # with no thermal result the next step, reading the mission corners, is the one to refuse
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        montecarlo.local_levers(tmp_path, local_study(tmp_path), samples)


@pytest.mark.parametrize("key", ["transient", "samples", "plan", "seeds"])
def test_local_levers_refuses_a_study_without_its_key(tmp_path, no_ngspice, key):
    with pytest.raises(montecarlo.MonteCarloError, match=f"'{key}'"):
        montecarlo.local_levers(tmp_path, local_study(tmp_path, **{key: None}), 2)


@pytest.mark.parametrize("seeds, message", [
    ({**SEEDS, "fast_hot": [SEEDS["fast_hot"][0], SEEDS["fast_hot"][0] + 4]}, "fast_hot: seeds .* are not 4 samples"),
    ({case: SEEDS[case] for case in corners.CASES[:3]}, "no seeds recorded at fast_hot"),
    ({**SEEDS, "slow_cold": "all"}, "slow_cold: seeds 'all' are not a first and a last seed"),
    ([100000, 100003], "not recorded by case"),
])
def test_local_levers_refuses_garbled_seeds(tmp_path, no_ngspice, seeds, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.local_levers(tmp_path, local_study(tmp_path, seeds=seeds), 2)


def test_local_levers_rerun_each_corner_on_its_first_seeds(tmp_path, monkeypatch):
    ran = {}

    def local_jobs(build, plan, cases, seeds, transient, stage="mc-local", trains=None):
        ran[stage] = seeds
        raise AssertionError("stop before the decks")

    monkeypatch.setattr(sampledecks, "local_cases", lambda build: {})
    monkeypatch.setattr(sampledecks, "local_jobs", local_jobs)
    with pytest.raises(AssertionError, match="stop before the decks"):
        montecarlo.local_levers(tmp_path, local_study(tmp_path), 3)
    with pytest.raises(AssertionError, match="stop before the decks"):
        montecarlo.train_lever(tmp_path, local_study(tmp_path), 2)
    assert ran["levers-local"] == {case: PLAN.seeds("local", case, 3) for case in corners.CASES}
    assert ran["levers-single"] == {case: PLAN.seeds("local", case, 2) for case in corners.CASES}


def run_local_seeds(samples):
    return {case: PLAN.seeds("local", case, samples) for case in corners.CASES}


def test_run_local_refuses_one_sample(tmp_path, no_ngspice):
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample"):
        montecarlo.run_local(tmp_path, montecarlo.LOCAL_PLANS["ci"], tmp_path / "mission.toml", run_local_seeds(1),
                             "abvar mc --study local")
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        montecarlo.run_local(tmp_path, montecarlo.LOCAL_PLANS["ci"], tmp_path / "mission.toml", run_local_seeds(2),
                             "abvar mc --study local")


def test_run_local_refuses_one_seed_list_at_every_corner(tmp_path, no_ngspice):
    seeds = {case: PLAN.seeds("local", "slow_hot", 2) for case in corners.CASES}
    with pytest.raises(montecarlo.MonteCarloError, match="a seed is drawn twice"):
        montecarlo.run_local(tmp_path, montecarlo.LOCAL_PLANS["ci"], tmp_path / "mission.toml", seeds,
                             "abvar mc --study local")


# the pulse-train lever

def test_train_lever_missing_study(tmp_path, no_ngspice):
    with pytest.raises(montecarlo.MonteCarloError, match=r"missing \(run `abvar mc --study local` first\)"):
        montecarlo.train_lever(tmp_path, tmp_path / "mc_local.json", 2)


@pytest.mark.parametrize("key", ["pulse_trains", "transient", "samples", "plan"])
def test_train_lever_refuses_a_study_without_its_key(tmp_path, no_ngspice, key):
    with pytest.raises(montecarlo.MonteCarloError, match=f"'{key}'"):
        montecarlo.train_lever(tmp_path, local_study(tmp_path, **{key: None}), 2)


@pytest.mark.parametrize("samples", [1, 5])
def test_train_lever_refuses_a_sample_count_outside_the_study(tmp_path, no_ngspice, samples):
    with pytest.raises(montecarlo.MonteCarloError, match=f"{samples} samples: the study has 4"):
        montecarlo.train_lever(tmp_path, local_study(tmp_path), samples)


def test_train_lever_just_inside_goes_on_to_the_conditions(tmp_path, no_ngspice):
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        montecarlo.train_lever(tmp_path, local_study(tmp_path), 4)


def share_entry(late_shift=0.0, load=0.05):
    # four samples: sigma 1.29 ps, late side widened by late_shift ps on the largest sample
    delays = [0.100, 0.101, 0.102, 0.103 + late_shift * 1e-3]
    point = {"slew_ns": 0.174, "load_pf": load,
             "rise": {"delay_ns": delays, "transition_ns": [0.05, 0.051, 0.052, 0.053]},
             "fall": {"delay_ns": delays, "transition_ns": [0.05, 0.051, 0.052, 0.053]}}
    return [{"cell": NAND3.name, "label": "A-Y-B1C1", "condition": "slow_hot", "points": [point]}]


def test_worst_share_of_equal_sets_is_zero():
    assert montecarlo.worst_share(share_entry(), share_entry(), 4, "here")["share"] == 0.0


@pytest.mark.parametrize("order", ["moved second", "moved first"])
def test_worst_share_takes_the_bound_of_the_reference(order):
    plain, moved = share_entry(), share_entry(late_shift=0.4)
    reference, compared = (plain, moved) if order == "moved second" else (moved, plain)
    found = montecarlo.worst_share(reference, compared, 4, "here")
    # every sigma here is under 10 ps, so the bound is 1 ps and the share is the difference in ps
    expected = abs(sampledecks.sides(compared[0]["points"][0]["rise"]["delay_ns"])["late"]
                   - sampledecks.sides(reference[0]["points"][0]["rise"]["delay_ns"])["late"]) / 0.001
    assert found["share"] == pytest.approx(expected)
    assert found["statistic"] == "late" and found["kind"] == "delay_ns"


def test_worst_share_refuses_other_points():
    with pytest.raises(montecarlo.MonteCarloError, match="ran other points"):
        montecarlo.worst_share(share_entry(), share_entry(load=0.06), 4, "here")
