"""Tests of the mc stage: points, sample decks, seeds and the repeated first point."""

import json
from pathlib import Path

import pytest

from abvar import arcdecks, cells, characterise, corners, kit, montecarlo, sampledecks, spice

BUILD = Path(__file__).parent.parent / "build"
INV8 = cells.cell("sg13g2_inv_8")
NAND3 = cells.cell("sg13g2_nand3_1")

# the kit's index, from its Liberty templates
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOAD_FRACTIONS = (0.001 / 0.3, 0.078, 0.13, 0.216, 0.36, 0.6, 1.0)


def write_thermal(build, hot_tj=116.21, cold_tj=-55.0):
    content = {"mission": "abvar/missions/reference.toml",
               "hot": {"case": "hot", "vdd": 1.08, "tj": hot_tj},
               "cold": {"case": "cold", "vdd": 1.32, "tj": cold_tj}}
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


def test_seeds():
    assert sampledecks.seeds(1000, 3) == [1000, 1001, 1002]


# conditions

def test_conditions_from_the_thermal_stage(tmp_path):
    write_thermal(tmp_path, hot_tj=116.249, cold_tj=-54.96)
    cases = montecarlo.conditions(tmp_path)
    assert cases["hot"] == kit.Corner("global_local_hot", "tt", 1.08, 116.2)
    assert cases["cold"] == kit.Corner("global_local_cold", "tt", 1.32, -55.0)
    assert cases["cold"].extrapolated and not cases["hot"].extrapolated


def test_conditions_without_thermal_result(tmp_path):
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        montecarlo.conditions(tmp_path)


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
    corner = kit.Corner("global_local_hot", "tt", 1.08, 116.2)
    arc_list = cells.arcs(NAND3)
    with pytest.raises(characterise.CharacteriseError, match="distinct tags"):
        arcdecks.multi_arc_job(BUILD, NAND3, corner, arc_list, [(0.051, 0.015)], spice.TRANSIENT, "x", "mc",
                                   ["_0", "_0", "_1"])


def test_sample_deck_text():
    corner = kit.Corner("global_local_hot", "tt", 1.08, 116.2)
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
    assert job.folder(BUILD) == BUILD / "runs" / "mc" / "sg13g2_nand3_1" / "global_local_hot" / "sample007"


def test_one_sample_is_repeatable(tmp_path):
    # the same sample deck twice gives identical measures, seed + 1 different ones
    netlist = BUILD / "extracted" / "sg13g2_inv_8.spice"
    assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / netlist.name).write_text(netlist.read_text())
    from abvar import sections

    models = sections.global_local(tmp_path)
    corner = kit.Corner("global_local_hot", "tt", 1.08, 116.2)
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
    profile = type("Profile", (), {"seed_base": 1000})
    with pytest.raises(spice.StageFailed, match="runs/mc/sg13g2_inv_8/global_local_hot/sample000"):
        montecarlo.run(tmp_path, ["sg13g2_inv_8"], profile, "reference.toml", "ci", 2, "abvar mc", models,
                       workers=2)
    assert not (tmp_path / "mc.json").exists()


def test_too_few_samples(tmp_path):
    write_thermal(tmp_path)
    profile = type("Profile", (), {"seed_base": 1000})
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample"):
        montecarlo.run(tmp_path, ["sg13g2_inv_8"], profile, "reference.toml", "ci", 1, "abvar mc",
                       ("x.lib", "x"))
