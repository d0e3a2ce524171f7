"""Pulse trains in the sample decks: their times, their grouping, the repeat and a run against single transients."""

import re
from pathlib import Path

import pytest

from abvar import arcdecks, cells, corners, kit, sampledecks, sampleplan, spice
from abvar.arcdecks import CharacteriseError
from test_montecarlo import measure_values

BUILD = Path(__file__).parent.parent / "build"
INV8 = cells.cell("sg13g2_inv_8")
NAND3 = cells.cell("sg13g2_nand3_1")
MISSION_SLOW_HOT = kit.Corner("mission_slow_hot", "ss", 1.08, 116.2)
TT = kit.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
LEAD = arcdecks.LEAD_NS * 1e-9


# times

def test_train_times_by_hand():
    # ramps of 0.06 and 0.3 ns (slews 0.036 and 0.18 ns) in windows of 0.5 and 1.25 ns
    first, second = arcdecks.pulse_train(NAND3, MISSION_SLOW_HOT, [(0.036, 0.5), (0.18, 1.25)], 0.02)
    assert (first["t_rise"], first["t_fall"], first["t_end"]) == pytest.approx((LEAD, LEAD + 0.5e-9, LEAD + 1e-9))
    assert second["t_rise"] == first["t_end"]
    assert (second["t_fall"], second["t_end"]) == pytest.approx((LEAD + 2.25e-9, LEAD + 3.5e-9))
    assert first["t_stop"] == second["t_stop"] == pytest.approx(LEAD + 3.5e-9 + LEAD)
    assert first["pwl"] == second["pwl"]
    times = [float(word) for word in first["pwl"].split()[::2]]
    levels = [float(word) for word in first["pwl"].split()[1::2]]
    assert times == pytest.approx([0, 2e-11, 8e-11, 5.2e-10, 5.8e-10, 1.02e-9, 1.32e-9, 2.27e-9, 2.57e-9])
    assert levels == [0, 0, 1.08, 1.08, 0, 0, 1.08, 1.08, 0]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert first["load"] == second["load"] == pytest.approx(2e-14)


def test_one_pulse_is_the_single_point():
    alone = arcdecks.pulse_train(NAND3, MISSION_SLOW_HOT, [(0.174, 0.9)], 0.05)
    assert alone == arcdecks.arc_points(NAND3, MISSION_SLOW_HOT, 0.174, [0.05], settles=[0.9])


def test_train_needs_a_pulse():
    with pytest.raises(CharacteriseError, match="one input pulse or more"):
        arcdecks.pulse_train(NAND3, MISSION_SLOW_HOT, [], 0.05)


# jobs

POINTS = [(0.0186, 0.01), (0.174, 0.01), (0.0186, 0.05), (0.174, 0.05)]


def job(tmp_path, runs, cell=NAND3):
    return arcdecks.multi_arc_job(BUILD, cell, MISSION_SLOW_HOT, cells.arcs(cell), POINTS, sampledecks.LOCAL_TRANSIENT,
                                  "sample000", "mc-local", [f"_{i}" for i in range(len(cells.arcs(cell)))],
                                  settles=[0.5, 0.8, 0.6, 0.9], runs=runs)


@pytest.mark.parametrize("runs, message", [
    ([[0, 2], [1, 3]], "one load"),
    ([[0, 1], [2]], "each of 4 points once"),
    ([[0, 1], [2, 3], [3]], "each of 4 points once"),
    ([[0, 1], [], [2, 3]], "one load"),
], ids=["two loads", "a point left out", "a point twice", "an empty run"])
def test_runs_are_refused(tmp_path, runs, message):
    with pytest.raises(CharacteriseError, match=message):
        job(tmp_path, runs)


def test_train_deck_text(tmp_path):
    found = job(tmp_path, [[0, 1], [2, 3]])
    deck = spice.render(found.template, **found.context)
    assert sum(line.startswith("tran ") for line in deck.splitlines()) == 2
    assert "* load 1e-14 F, 2 pulses" in deck
    # the second pulse of a train counts its crossings from its own edges
    second = found.context["points"][1]
    assert f"td={second['t_rise']:.6g} rise=1" in deck and f"td={second['t_fall']:.6g} fall=1" in deck
    assert re.search(r"meas tran d_first_1_0 trig v\(A_0\) val=0\.54 td=\S+ rise=1", deck)


def test_single_runs_have_no_delay_before_counting(tmp_path):
    found = job(tmp_path, None)
    deck = spice.render(found.template, **found.context)
    assert sum(line.startswith("tran ") for line in deck.splitlines()) == 4
    assert "td=" not in deck


# the local study's trains

def test_local_runs_group_each_grid_load():
    found = sampledecks.local_points(NAND3)
    runs = sampledecks.local_runs(found)
    slews, loads = sampledecks.grid(NAND3)
    assert len(runs) == len(loads) + len(found) - len(slews) * len(loads)
    assert runs[0][0] == 0
    for run, load in zip(runs, loads):
        assert [found[number][:2] for number in run] == [(slew, load) for slew in slews]
    for run in runs[len(loads):]:
        assert len(run) == 1 and found[run[0]][2] != "grid"
    assert sorted(number for run in runs for number in run) == list(range(len(found)))


def test_sample_job_repeats_the_whole_first_train():
    point_list = POINTS
    runs = [[0, 1], [2, 3]]
    found = sampledecks.sample_job(BUILD, NAND3, MISSION_SLOW_HOT, point_list, 1000, 0,
                                   ("/tmp/models.lib", "mos_ss_mismatch"), sampledecks.LOCAL_TRANSIENT, "mc-local",
                                   settles=[0.5, 0.8, 0.6, 0.9], runs=runs)
    assert found.context["repeats"] == [(0, 4), (1, 5)]
    assert found.context["runs"] == [[0, 1], [2, 3], [4, 5]]
    repeated = found.context["points"]
    assert [(point["t_rise"], point["t_end"]) for point in repeated[4:]] == [
        (point["t_rise"], point["t_end"]) for point in repeated[:2]]


def test_repeat_of_a_train_checks_every_pulse():
    values = measure_values(6, ["_0", "_1"])
    assert sampledecks.repeat_differs(values, [(0, 4), (1, 5)], ["_0", "_1"]) == []
    changed = dict(values, d_second_5_1=values["d_second_5_1"] * (1 + 1e-9))
    found = sampledecks.repeat_differs(changed, [(0, 4), (1, 5)], ["_0", "_1"])
    assert len(found) == 1 and found[0].startswith("d_second_1_1 ")


def test_repeat_needs_a_pair():
    with pytest.raises(sampledecks.MonteCarloError, match="without a repeated point"):
        sampledecks.repeat_differs(measure_values(2, ["_0"]), [], ["_0"])


# a train against single transients, nominal tt models

def test_train_measures_each_pulse_as_its_own_transient(tmp_path):
    netlist = BUILD / "extracted" / "sg13g2_inv_8.spice"
    assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / netlist.name).write_text(netlist.read_text())
    point_list = [(0.0186, 0.05), (0.6408, 0.05), (0.174, 0.05)]
    arc_list = cells.arcs(INV8)
    tags = ["_0"]
    jobs = [arcdecks.multi_arc_job(tmp_path, INV8, TT, arc_list, point_list, spice.TRANSIENT, name, "trains", tags,
                                   settles=[1.0, 1.6, 1.2], runs=runs)
            for name, runs in (("single", None), ("train", [[0, 1, 2]]))]
    results = spice.run_jobs("trains", jobs, tmp_path, workers=2, progress=False)
    single, train = (results[found.key] for found in jobs)
    for index, point in enumerate(jobs[0].context["points"]):
        alone = arcdecks.arc_point_values(single, point, index, TT.vdd, "fall", "_0")
        pulsed = arcdecks.arc_point_values(train, jobs[1].context["points"][index], index, TT.vdd, "fall", "_0")
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew"):
                assert pulsed[edge][kind] == pytest.approx(alone[edge][kind], rel=0.01, abs=0.2e-12), (
                    f"point {index} {edge} {kind}")


# the second simulation of a written point takes the study's deck form

@pytest.mark.parametrize("trains, expected", [(False, [[0]]), (True, [[0, 1, 2]])], ids=["single", "trains"])
def test_second_simulation_runs_the_study_form(monkeypatch, trains, expected):
    from abvar import pocv

    slews, loads = [0.0186, 0.489, 2.5074], [0.001, 0.0448, 0.3]
    monkeypatch.setattr(sampledecks, "local_cases", lambda build: {"slow_hot": MISSION_SLOW_HOT})
    monkeypatch.setattr(sampledecks, "settle_windows", lambda build, cell, corner, points: [1.0] * len(points))
    seen = []

    def stop(stage, jobs, build, workers=None, **options):
        seen.extend(jobs)
        raise RuntimeError("stopped before ngspice")

    monkeypatch.setattr(spice, "run_jobs", stop)
    data = {"grids": {NAND3.name: {"slews_ns": slews, "loads_pf": loads}},
            "transient": sampledecks.LOCAL_TRANSIENT.label, "samples": 2, "pulse_trains": trains,
            "seeds": {case: sampleplan.record(sampleplan.plan("ci").seeds("local", case, 2)) for case in corners.CASES}}
    group = {"cell": NAND3.name, "corner": "mission_slow_hot", "states": ["A-Y-B1C1"]}
    point = {"group": group, "row": 1, "column": 1}
    with pytest.raises(RuntimeError, match="stopped before ngspice"):
        pocv.second_simulation(BUILD, data, point)
    assert len(seen) == 2
    runs = seen[0].context["runs"]
    assert runs[:-1] == expected
    points = seen[0].context["points"]
    assert {point["load"] for point in points} == {0.0448 * 1e-12}
    assert len(points) == 2 * len(expected[0])
