"""Tests of the sweep stage's conditions, decks and reader."""

import pytest

from abvar import arcdecks, cells, laws, spice, sweep

BUILD = "build"
INV8 = cells.cell("sg13g2_inv_8")
NAND3 = cells.cell("sg13g2_nand3_1")


# conditions

def test_condition_names():
    assert laws.condition_name(1.0, -60.0) == "tt_1p00V_m60C"
    assert laws.condition_name(1.35, 140.0) == "tt_1p35V_140C"
    assert laws.condition_name(1.2, 0.0) == "tt_1p20V_0C"


def test_conditions_count_and_tt():
    train = laws.conditions("train")
    unseen = laws.conditions("unseen")
    assert len(train) == 35 and len(unseen) == 20
    assert all(corner.section == "mos_tt" for corner in train + unseen)
    assert not {(c.vdd, c.temp) for c in train} & {(c.vdd, c.temp) for c in unseen}
    assert min(c.temp for c in train) == -60.0 and max(c.temp for c in train) == 160.0


# table points

def test_typical_point_is_grid_middle():
    # ten slews and ten loads: index 4 of each; inv_8 has eleven loads, so index 5
    assert laws.typical_point(NAND3) == (0.174, 0.0234)
    assert laws.typical_point(INV8) == (0.174, 0.1872)


def test_sweep_job_holds_both_points():
    arc = cells.arcs(NAND3)[0]
    job = sweep.sweep_job(BUILD, NAND3, laws.condition(1.0, 160.0), arc, spice.TRANSIENT)
    light, typical = job.context["points"]
    assert light["load"] == pytest.approx(4e-15)
    assert typical["load"] == pytest.approx(23.4e-15)
    # ramps of slew / 0.6: 31 ps for 0.0186 ns, 290 ps for 0.174 ns
    for point, ramp in ((light, 31e-12), (typical, 290e-12)):
        times = [float(word) for word in point["pwl"].split()[0::2]]
        assert times[2] - times[1] == pytest.approx(ramp)
    assert job.context["temp"] == 160.0 and job.context["vdd"] == 1.0
    assert job.key == ("sweep", NAND3.name, "tt_1p00V_160C", arc.label)
    assert len(job.measures) == 2 * len(arcdecks.arc_measures(1))


def test_ci_job_count():
    # seven arc states of the CI sample at 55 conditions
    jobs = sweep.build_jobs(BUILD, cells.CI_SAMPLE, spice.TRANSIENT)
    assert len(jobs) == 7 * 55
    assert len({job.key for job in jobs}) == len(jobs)


# reader

def fake_values(count, vdd, first, delays):
    values = {}
    for index in range(count):
        high, low = (vdd, 0.0) if first == "rise" else (0.0, vdd)
        values.update({
            f"d_first_{index}": delays[index][0], f"d_second_{index}": delays[index][1],
            f"s_first_{index}": 20e-12, f"s_second_{index}": 20e-12,
            f"q_first_{index}": -1e-14, f"q_second_{index}": -1e-14,
            f"qin_first_{index}": 0.0, f"qin_second_{index}": 0.0,
            f"i_start_{index}": 0.0, f"i_first_{index}": 0.0, f"i_second_{index}": 0.0,
            f"v_first_{index}": high, f"v_second_{index}": low,
        })
    return values


def fake_results(cell, delay_of):
    results = {}
    for which in ("train", "unseen"):
        for corner in laws.conditions(which):
            for arc in cells.arcs(cell):
                job = sweep.sweep_job(BUILD, cell, corner, arc, spice.TRANSIENT)
                first = "rise" if arc.positive else "fall"
                results[job.key] = fake_values(2, corner.vdd, first, delay_of(corner))
    return results


def test_collect_edges_and_points():
    # the first edge of inv_8 is a falling output; light point first
    results = fake_results(INV8, lambda c: [(10e-12 * c.vdd, 11e-12), (100e-12, 120e-12 + c.temp * 1e-14)])
    arcs = {arc["name"]: arc for arc in sweep.collect(BUILD, [INV8.name], results, spice.TRANSIENT)}
    assert sorted(arcs) == ["sg13g2_inv_8/A-Y/fall/light", "sg13g2_inv_8/A-Y/fall/typical",
                            "sg13g2_inv_8/A-Y/rise/light", "sg13g2_inv_8/A-Y/rise/typical"]
    fall_light = arcs["sg13g2_inv_8/A-Y/fall/light"]
    assert len(fall_light["train"]) == 35 and len(fall_light["unseen"]) == 20
    assert fall_light["train"][0] == {"vdd": 1.0, "temp": -60.0, "delay": pytest.approx(10e-12)}
    rise_typical = arcs["sg13g2_inv_8/A-Y/rise/typical"]
    assert rise_typical["unseen"][-1]["delay"] == pytest.approx(120e-12 + 140 * 1e-14)
    assert (rise_typical["slew_ns"], rise_typical["load_pf"]) == (0.174, 0.1872)


def test_collect_unsettled_names_folder():
    results = fake_results(INV8, lambda c: [(10e-12, 11e-12), (100e-12, 120e-12)])
    key = ("sweep", INV8.name, "tt_1p40V_m40C", "A-Y")
    results[key]["v_second_1"] = 0.5
    with pytest.raises(sweep.SweepError, match="runs/sweep/sg13g2_inv_8/tt_1p40V_m40C/A-Y: typical point"):
        sweep.collect(BUILD, [INV8.name], results, spice.TRANSIENT)


def test_collect_missing_result_fails():
    results = fake_results(INV8, lambda c: [(10e-12, 11e-12), (100e-12, 120e-12)])
    del results[("sweep", INV8.name, "tt_1p05V_m55C", "A-Y")]
    with pytest.raises(KeyError):
        sweep.collect(BUILD, [INV8.name], results, spice.TRANSIENT)
