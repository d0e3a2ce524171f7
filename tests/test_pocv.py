"""Tests of the sigma tables, their checkpoint check and the second simulation's comparison."""

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import expon, norm

from abvar import arcdecks, cells, corners, liberty, libtables, pocv, sampledecks, sampleplan, thermal
from abvar.corners import MISSION_CORNERS

CASES = Path(__file__).parent / "cases"
NAND3 = "sg13g2_nand3_1"
INV8 = "sg13g2_inv_8"


# synthetic local study

def unit_draws(count=40):
    """Symmetric draws with mean 0 and sample standard deviation exactly 1."""
    draws = norm.ppf((np.arange(count) + 0.5) / count)
    return draws / np.std(draws, ddof=1)


def lumped_draws(count=40, jump=6.0):
    """Normal draws with every fifth one moved `jump` up; z rises with `jump` up to 8 at least."""
    draws = unit_draws(count)
    draws[::5] += jump
    return draws


def surface(slew, load, corner_factor=1.0):
    """A sigma (ns) that bilinear interpolation reproduces exactly."""
    return corner_factor * (0.0004 + 0.003 * slew + 0.05 * load + 0.02 * slew * load)


# each case's condition and mismatch section, as the mc stage records them
CONDITIONS = {
    "slow_hot": {"corner": "mission_slow_hot", "vdd": 1.08, "temp": 116.2, "extrapolated": False},
    "slow_cold": {"corner": "mission_slow_cold", "vdd": 1.08, "temp": -55.0, "extrapolated": True},
    "fast_cold": {"corner": "mission_fast_cold", "vdd": 1.32, "temp": -55.0, "extrapolated": True},
    "fast_hot": {"corner": "mission_fast_hot", "vdd": 1.32, "temp": 127.7, "extrapolated": False},
}
SECTIONS = {"slow_hot": "mos_ss_mismatch", "slow_cold": "mos_ss_mismatch", "fast_cold": "mos_ff_mismatch",
            "fast_hot": "mos_ff_mismatch"}

# the local study's first seed at each corner, as CI's sample plan lays them out
FIRST = {case: sampleplan.plan("ci").first("local", case) for case in corners.CASES}


def local_seeds(samples):
    return {case: [FIRST[case], FIRST[case] + samples - 1] for case in corners.CASES}


def study(cell_name=NAND3, sigma=surface, draws=None, cases=("fast_cold", "slow_hot")):
    """mc_local.json as the mc stage writes it, from a sigma surface and the shape of the draws."""
    cell = cells.cell(cell_name)
    draws = unit_draws() if draws is None else np.asarray(draws)
    slews, loads = sampledecks.grid(cell)
    checkpoints = sampledecks.checkpoints(slews, loads)
    point_list = [(slew, load) for slew in slews for load in loads]
    point_list += [(point["slew_ns"], point["load_pf"]) for point in checkpoints
                   if (point["slew_ns"], point["load_pf"]) not in point_list]
    arcs = []
    for case in cases:
        for number, arc in enumerate(cells.arcs(cell)):
            points = []
            for slew, load in point_list:
                figures = {}
                for edge_number, edge in enumerate(("rise", "fall")):
                    figures[edge] = {}
                    for kind_number, kind in enumerate(("delay_ns", "transition_ns")):
                        spread = sigma(slew, load, 1 + 0.1 * number + 0.2 * edge_number + 0.3 * kind_number)
                        values = 0.1 + slew + 2 * load + spread * draws
                        figures[edge][kind] = [float(value) for value in values]
                points.append({"slew_ns": slew, "load_pf": load, **figures})
            arcs.append({"cell": cell_name, "pin": arc.pin, "output": arc.output, "when": arc.when,
                         "label": arc.label, "positive": arc.positive, "condition": case, "points": points})
    return {
        "study": "local", "command": "abvar mc --study local --sample ci", "date": "2026-12-20",
        "models": {"file": "cornerMOSlv.lib", "sections": {case: SECTIONS[case] for case in cases}},
        "seeds": local_seeds(len(draws)), "samples": len(draws), "transient": "max49.85ps-trtol0.02-reltol0.0001",
        "pulse_trains": False,
        "conditions": {case: dict(CONDITIONS[case]) for case in cases},
        "plan": {case: [cell_name] if case in cases else [] for case in CONDITIONS},
        "grids": {cell_name: {"slews_ns": slews, "loads_pf": loads, "checkpoints": checkpoints}},
        "arcs": arcs,
    }


def ci_study(draws=None):
    """The local study of the CI plan: nand3_1 at slow_hot and fast_cold, inv_8 at slow_cold and fast_hot."""
    data = study(NAND3, draws=draws, cases=("slow_hot", "fast_cold"))
    other = study(INV8, draws=draws, cases=("slow_cold", "fast_hot"))
    data["arcs"] += other["arcs"]
    for key in ("grids", "conditions"):
        data[key].update(other[key])
    data["models"]["sections"].update(other["models"]["sections"])
    data["plan"] = {"slow_hot": [NAND3], "slow_cold": [INV8], "fast_cold": [NAND3], "fast_hot": [INV8]}
    return data


def write_study(folder, data):
    path = Path(folder) / "mc_local.json"
    path.write_text(json.dumps(data))
    return path


# grid

@pytest.mark.parametrize("name", ["sg13g2_inv_8", NAND3])
def test_grid_spans_the_delay_grid(name):
    cell = cells.cell(name)
    slews, loads = sampledecks.grid(cell)
    assert (slews[0], slews[-1]) == (arcdecks.slews(cell)[0], arcdecks.slews(cell)[-1])
    assert (loads[0], loads[-1]) == (arcdecks.loads(cell)[0], arcdecks.loads(cell)[-1])
    assert slews == sorted(set(slews)) and loads == sorted(set(loads))
    assert len(slews) == sampledecks.GRID_POINTS + sum(len(intervals) for intervals in sampledecks.GAINED["slews"])
    assert len(loads) == sampledecks.GRID_POINTS + sum(len(intervals) for intervals in sampledecks.GAINED["loads"])
    for slew in slews:
        arcdecks.ramp_ns(slew)
    base_slews, base_loads = sampledecks.base_grid(cell)
    assert set(base_slews) <= set(slews) and set(base_loads) <= set(loads)
    ratios = np.diff(np.log(base_slews))
    assert np.allclose(ratios, ratios[0], rtol=0.01)


def test_checkpoints_lie_where_the_check_needs_them():
    slews, loads = sampledecks.grid(cells.cell(NAND3))
    found = {point["name"]: (point["slew_ns"], point["load_pf"]) for point in sampledecks.checkpoints(slews, loads)}
    off_slew, off_load = found["off_grid"]
    assert off_slew not in slews and off_load not in loads
    assert slews[1] < off_slew < slews[2] and loads[1] < off_load < loads[2]
    last_slew, last_load = found["last_interval"]
    assert slews[-2] < last_slew < slews[-1] and loads[-2] < last_load < loads[-1]
    assert found["grid_point"][0] in slews and found["grid_point"][1] in loads


def test_checkpoints_need_three_points():
    with pytest.raises(sampledecks.MonteCarloError, match="three points"):
        sampledecks.checkpoints([0.1, 1.0], [0.01, 0.1, 0.3])


# statistics

def test_sides_by_hand():
    # mean 0.75, deviations -0.75 three times and 2.25, over n - 1 = 3
    found = sampledecks.sides([0.0, 0.0, 0.0, 3.0])
    assert found["mu"] == pytest.approx(0.75)
    assert found["sigma"] == pytest.approx(1.5)
    assert found["early"] == pytest.approx(math.sqrt(2 * 3 * 0.5625 / 3))
    assert found["late"] == pytest.approx(math.sqrt(2 * 5.0625 / 3))
    assert (found["early"] ** 2 + found["late"] ** 2) / 2 == pytest.approx(found["sigma"] ** 2)


def test_sides_equal_on_a_symmetric_spread():
    found = sampledecks.sides(5 + 0.2 * unit_draws())
    assert found["sigma"] == pytest.approx(0.2)
    assert found["early"] == pytest.approx(0.2) and found["late"] == pytest.approx(0.2)


@pytest.mark.parametrize("samples", [[1.0], [], [1.0, float("nan"), 2.0], [1.0, "x"], [[1.0, 2.0], [3.0, 4.0]]],
                         ids=["one", "none", "nan", "text", "nested"])
def test_sides_refuses_garbled_samples(samples):
    with pytest.raises(sampledecks.MonteCarloError):
        sampledecks.sides(samples)


def test_asymmetry_by_hand():
    # mean 0.75, deviations -0.75 three times and 2.25: d|d| sums to 5.0625 - 3 * 0.5625 = 3.375,
    # mean |d| is 1.125, shares d(|d| - 2.25) are 1.125 three times and 0, so z = 3.375 / sqrt(3.796875)
    assert pocv.asymmetry([0.0, 0.0, 0.0, 3.0]) == pytest.approx(math.sqrt(3))
    # mean 4, deviations -3, -2, 0, 5: 25 - 9 - 4 = 12, mean |d| 2.5, shares 6, 6, 0, 0, so z = 12 / sqrt(72)
    assert pocv.asymmetry([1.0, 2.0, 4.0, 9.0]) == pytest.approx(math.sqrt(2))
    assert pocv.asymmetry([-9.0, -4.0, -2.0, -1.0]) == pytest.approx(-math.sqrt(2))


def test_asymmetry_ignores_offset_and_scale():
    draws = lumped_draws(50)
    assert pocv.asymmetry(0.3 + 0.002 * draws) == pytest.approx(pocv.asymmetry(draws), rel=1e-9)


@pytest.mark.parametrize("draw, size", [("normal", 50), ("laplace", 50), ("normal", 30)])
def test_asymmetry_has_unit_spread_on_symmetric_samples(draw, size):
    generator = np.random.default_rng(1000)
    found = np.array([pocv.asymmetry(getattr(generator, draw)(size=size)) for _ in range(4000)])
    assert abs(found.mean()) < 0.05
    assert 0.95 < found.std() < 1.1
    assert np.mean(np.abs(found) > pocv.side_threshold(1)) < 0.02


# the figures of the method's early and late section, at CI's 30 samples

def test_early_and_late_figures_at_30_samples():
    found = [sampledecks.sides(values) for values in np.random.default_rng(1000).normal(size=(4000, 30))]
    early = np.array([entry["early"] for entry in found])
    late = np.array([entry["late"] for entry in found])
    assert early.std() == pytest.approx(0.144, abs=0.001)
    assert np.mean(np.abs(late / early - 1) > 0.1) == pytest.approx(0.41, abs=0.005)

    exponential = expon.ppf((np.arange(30) + 0.5) / 30)
    sides = sampledecks.sides(exponential)
    assert sides["late"] / sides["early"] == pytest.approx(1.58, abs=0.005)
    assert pocv.asymmetry(exponential) == pytest.approx(2.00, abs=0.005)
    assert not pocv.side_test([exponential])["split"]

    lumped = []
    for seed in range(1000):
        values = np.random.default_rng(seed).normal(0.0, 1.0, 30)
        values[:6] += 6.0
        lumped.append(pocv.asymmetry(values))
    assert np.median(lumped) == pytest.approx(3.93, abs=0.005)
    assert np.mean(np.array(lumped) > pocv.side_threshold(42)) == pytest.approx(0.72, abs=0.005)


def test_side_threshold_is_bonferroni_at_one_percent():
    assert pocv.side_threshold(1) == pytest.approx(norm.ppf(0.995))
    assert pocv.side_threshold(42) == pytest.approx(norm.ppf(1 - 0.01 / 84))
    assert pocv.side_threshold(1) < pocv.side_threshold(42) < pocv.side_threshold(84)


@pytest.mark.parametrize("sign", [1, -1], ids=["late larger", "early larger"])
def test_side_test_just_past_the_threshold_both_orders(sign):
    threshold = norm.ppf(0.995)
    step = brentq(lambda value: pocv.asymmetry(lumped_draws(50, value)) - threshold, 1.0, 8.0, xtol=1e-12)
    inside = pocv.side_test([sign * lumped_draws(50, 0.999 * step)])
    past = pocv.side_test([sign * lumped_draws(50, 1.001 * step)])
    assert not inside["split"] and past["split"]
    assert np.sign(past["z"]) == sign
    found = sampledecks.sides(sign * lumped_draws(50, 1.001 * step))
    assert (found["late"] > found["early"]) is (sign == 1)


def test_side_test_normal_draw_does_not_split_and_a_lumped_one_does():
    generator = np.random.default_rng(1000)
    normal = generator.normal(0.0, 1.0, 50)
    lumped = generator.normal(0.0, 1.0, 50)
    lumped[:10] += 6.0
    assert not pocv.side_test([normal])["split"]
    assert not pocv.side_test([normal] * 42)["split"]
    assert pocv.side_test([lumped])["split"]
    assert pocv.side_test([lumped] * 42)["split"]


def test_side_test_threshold_rises_with_the_count():
    # z of about 3.1, past the threshold for one comparison but not for 42
    samples = lumped_draws(50, 3.5)
    assert pocv.side_threshold(1) < pocv.asymmetry(samples) < pocv.side_threshold(42)
    assert pocv.side_test([samples])["split"]
    found = pocv.side_test([samples] * 42)
    assert not found["split"] and found["comparisons"] == 42


def test_side_test_takes_the_largest_z_both_orders():
    small, large = lumped_draws(50, 2.0), -lumped_draws(50, 4.0)
    for order in ([small, large], [large, small]):
        assert pocv.side_test(order)["z"] == pytest.approx(pocv.asymmetry(large))


@pytest.mark.parametrize("samples", [[1.0], [], [1.0, float("inf"), 2.0], [1.0, "x"], [[1.0, 2.0], [3.0, 4.0]],
                                     [0.02] * 50, [-1.0, 0.0, 0.0, 1.0]],
                         ids=["one", "none", "inf", "text", "nested", "all equal", "no spread to test"])
def test_asymmetry_refuses_garbled_samples(samples):
    with pytest.raises(pocv.PocvError):
        pocv.asymmetry(samples)


def test_side_test_of_nothing():
    with pytest.raises(pocv.PocvError):
        pocv.side_test([])


@pytest.mark.parametrize("interpolated, direct, passed", [
    (0.02199, 0.02, True), (0.02201, 0.02, False), (0.01801, 0.02, True), (0.01799, 0.02, False),
    (0.00599, 0.005, True), (0.00601, 0.005, False), (0.00401, 0.005, True), (0.00399, 0.005, False),
], ids=["10% under", "10% over", "-10% under", "-10% over", "1ps under", "1ps over", "-1ps under", "-1ps over"])
def test_within_just_past_each_limit(interpolated, direct, passed):
    error, bound = sampledecks.within(interpolated, direct)
    assert (abs(error) <= bound) is passed


# interpolation, on a table whose corners all differ

SLEWS = [0.1, 0.5, 2.0]
LOADS = [0.01, 0.05, 0.3]
VALUES = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 9.0, 20.0]]


def by_hand(slew, load):
    i = 0 if slew <= SLEWS[1] else 1
    j = 0 if load <= LOADS[1] else 1
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = VALUES[i][j] + v * (VALUES[i][j + 1] - VALUES[i][j])
    high = VALUES[i + 1][j] + v * (VALUES[i + 1][j + 1] - VALUES[i + 1][j])
    return low + u * (high - low)


@pytest.mark.parametrize("slew, load", [(0.3, 0.02), (1.5, 0.2), (0.5, 0.05), (2.0, 0.3), (0.1, 0.25)],
                         ids=["off grid", "last interval", "grid point", "last corner", "first slew, last load"])
def test_interpolate_against_hand(slew, load):
    assert pocv.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(slew, load), rel=1e-12)


def test_interpolate_last_interval_value():
    # u = 2/3 along 0.5..2.0, v = 0.6 along 0.05..0.3
    assert pocv.interpolate(SLEWS, LOADS, VALUES, 1.5, 0.2) == pytest.approx(
        (1 / 3) * (5 + 0.6 * 6) + (2 / 3) * (9 + 0.6 * 11))


@pytest.mark.parametrize("slew, load", [(2.1, 0.1), (0.3, 0.005)], ids=["slew", "load"])
def test_interpolate_refuses_outside(slew, load):
    with pytest.raises(pocv.PocvError):
        pocv.interpolate(SLEWS, LOADS, VALUES, slew, load)


# worst and greatest

def row(error, bound):
    return {"error_ns": error, "bound_ns": bound}


def test_worst_both_orders():
    small, large = row(0.0005, 0.001), row(-0.003, 0.004)
    assert pocv.worst([small, large]) is large
    assert pocv.worst([large, small]) is large


def test_worst_of_nothing():
    with pytest.raises(pocv.PocvError):
        pocv.worst([])


def test_unconditioned_group_takes_the_greatest_state_both_orders():
    wide = {"points": [{"rise": {"delay_ns": list(1 + 0.3 * unit_draws())}}]}
    narrow = {"points": [{"rise": {"delay_ns": list(1 + 0.1 * unit_draws())}}]}
    for states in ([wide, narrow], [narrow, wide]):
        assert pocv.point_sides(states, 0, "rise", "delay_ns")["sigma"] == pytest.approx(0.3)


# tables and checkpoints

def test_symmetric_study_gives_joint_tables_that_pass():
    groups = pocv.build_groups(study())
    assert len(groups) == 6
    for group in groups:
        assert group["passed"]
        assert {table["sigma_type"] for table in group["tables"].values()} == {"early_and_late"}
        names = {row["checkpoint"] for row in group["checks"]}
        assert names == {"off_grid", "last_interval", "grid_point"}
        assert all(abs(row["error_ns"]) < 1e-9 for row in group["checks"])


def test_grid_values_are_the_samples_sigma():
    data = study()
    group = pocv.build_groups(data)[0]
    slews, loads = data["grids"][NAND3]["slews_ns"], data["grids"][NAND3]["loads_pf"]
    table = group["tables"]["ocv_sigma_cell_fall"]["values"]
    # first arc state, falling edge, delay: corner factor 1 + 0.2
    assert table[2][3] == pytest.approx(surface(slews[2], loads[3], 1.2))
    assert table[-1][-1] == pytest.approx(surface(slews[-1], loads[-1], 1.2))


def test_skewed_study_gives_early_and_late_tables():
    groups = pocv.build_groups(study(draws=lumped_draws()))
    table = groups[0]["tables"]["ocv_sigma_cell_rise"]
    assert table["sigma_type"] == "separate"
    assert table["late"][0][0] > 1.1 * table["early"][0][0]
    assert table["sides"]["comparisons"] == 42 and table["sides"]["z"] > table["sides"]["threshold"]
    assert all(group["passed"] for group in groups)


def test_normal_draw_study_gives_joint_tables():
    draws = np.random.default_rng(1000).normal(0.0, 1.0, 50)
    for group in pocv.build_groups(study(draws=draws)):
        assert {table["sigma_type"] for table in group["tables"].values()} == {"early_and_late"}


def bent(slew, load, factor):
    """A sigma surface with a fold at 2 ns, inside the last slew interval."""
    return factor * (0.0004 + 0.1 * abs(slew - 2.0) * load)


def test_bent_surface_misses_at_the_last_interval():
    groups = pocv.build_groups(study(sigma=bent))
    slow_hot = [group for group in groups if group["corner"] == "mission_slow_hot"]
    assert all(not group["passed"] for group in slow_hot)
    assert all(group["worst"]["checkpoint"] == "last_interval" for group in slow_hot)


def test_check_catches_a_table_written_at_the_wrong_point():
    data = study()
    entry = data["arcs"][0]
    states = [entry]
    tables = pocv.group_tables(data, NAND3, states)
    values = tables["ocv_sigma_cell_rise"]["values"]
    values[-1][-1], values[0][0] = values[0][0], values[-1][-1]
    rows = pocv.check_group(data, NAND3, states, tables)
    assert not all(row["passed"] for row in rows if row["table"] == "ocv_sigma_cell_rise")


def test_multi_state_pin_gets_when_groups_and_an_unconditioned_one():
    data = study("sg13g2_xor2_1", draws=unit_draws(8))
    groups = [group for group in pocv.build_groups(data) if group["corner"] == "mission_slow_hot"]
    assert [(group["pin"], group["when"]) for group in groups] == [
        ("A", "!B"), ("A", "B"), ("A", ""), ("B", "!A"), ("B", "A"), ("B", "")]
    assert groups[2]["label"] == "A-X" and groups[2]["states"] == ["A-X-B0", "A-X-B1"]
    second = groups[1]["tables"]["ocv_sigma_cell_rise"]["values"]
    assert groups[2]["tables"]["ocv_sigma_cell_rise"]["values"] == second
    assert [group["tables"]["ocv_sigma_cell_rise"]["sides"]["comparisons"] for group in groups] == [42, 42, 84] * 2


@pytest.mark.parametrize("skewed_state, expected", [(0, ["separate", "early_and_late", "separate"]),
                                                     (1, ["early_and_late", "separate", "separate"])])
def test_one_skewed_state_splits_the_unconditioned_group_both_orders(skewed_state, expected):
    data = study("sg13g2_xor2_1", draws=unit_draws(40))
    data["arcs"][skewed_state] = study("sg13g2_xor2_1", draws=lumped_draws())["arcs"][skewed_state]
    groups = [group for group in pocv.build_groups(data) if group["corner"] == "mission_fast_cold"]
    assert groups[2]["states"] == [data["arcs"][0]["label"], data["arcs"][1]["label"]]
    assert [group["tables"]["ocv_sigma_cell_rise"]["sigma_type"] for group in groups[:3]] == expected


# reading the study

def test_read_local_missing(tmp_path):
    with pytest.raises(pocv.PocvError, match="missing"):
        pocv.read_local(tmp_path / "mc_local.json")


def test_read_local_garbled(tmp_path):
    path = tmp_path / "mc_local.json"
    path.write_text('{"study": "local", "arcs": [')
    with pytest.raises(pocv.PocvError, match="not readable"):
        pocv.read_local(path)


def test_read_local_refuses_other_study(tmp_path):
    data = study(draws=unit_draws(4))
    data["study"] = "global_local"
    with pytest.raises(pocv.PocvError, match="not the local one"):
        pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_a_short_sample_list(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][1]["points"][5]["fall"]["transition_ns"].pop()
    with pytest.raises(pocv.PocvError, match="has 3 samples, not 4"):
        pocv.read_local(write_study(tmp_path, data))


@pytest.mark.parametrize("kind, value, message", [
    ("transition_ns", -0.01, "not a positive number"), ("delay_ns", "nan", "not a number"),
    ("transition_ns", None, "not a positive number"),
], ids=["negative transition", "nan delay", "null transition"])
def test_read_local_refuses_bad_values(tmp_path, kind, value, message):
    data = study(draws=unit_draws(4))
    data["arcs"][0]["points"][3]["rise"][kind][2] = value
    path = tmp_path / "mc_local.json"
    path.write_text(json.dumps(data).replace('"nan"', "NaN"))
    with pytest.raises(pocv.PocvError, match=message):
        pocv.read_local(path)


def test_read_local_keeps_a_negative_delay(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][0]["points"][3]["rise"]["delay_ns"][2] = -0.004
    pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_points_off_the_grid(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][2]["points"][0]["load_pf"] = 0.0011
    with pytest.raises(pocv.PocvError, match="not the sigma grid"):
        pocv.read_local(write_study(tmp_path, data))


# pending rows

def missed_groups():
    """The mission_slow_hot groups miss on a bent surface, the mission_fast_cold ones pass on a flat one."""
    data = study(sigma=bent)
    data["arcs"] = [entry for entry in data["arcs"] if entry["condition"] == "slow_hot"]
    data["arcs"] += [entry for entry in study()["arcs"] if entry["condition"] == "fast_cold"]
    groups = pocv.build_groups(data)
    return groups, [group for group in groups if not group["passed"]]


def pending_rows(tmp_path, lines):
    path = tmp_path / "pending"
    path.write_text("# open items\nabvar:paths   not built\n" + "".join(line + "\n" for line in lines))
    return path


def row_for(group):
    row = group["worst"]
    return f"{pocv.PENDING_PREFIX}{pocv.pending_name(group)}  misses by {100 * row['error_ns'] / row['direct_ns']:+.1f}%"


def test_pending_holds_every_miss(tmp_path):
    groups, missed = missed_groups()
    pocv.check_pending(groups, pending_rows(tmp_path, [row_for(group) for group in missed]))


def test_pending_lacks_a_miss(tmp_path):
    groups, missed = missed_groups()
    with pytest.raises(pocv.PocvError, match="has no row"):
        pocv.check_pending(groups, pending_rows(tmp_path, [row_for(group) for group in missed[1:]]))


def test_pending_row_for_a_pass(tmp_path):
    groups, missed = missed_groups()
    passed = next(group for group in groups if group["passed"])
    lines = [row_for(group) for group in missed] + [f"{pocv.PENDING_PREFIX}{pocv.pending_name(passed)}  was +12%"]
    with pytest.raises(pocv.PocvError, match="must be removed"):
        pocv.check_pending(groups, pending_rows(tmp_path, lines))


def test_pending_row_without_its_error(tmp_path):
    groups, missed = missed_groups()
    lines = [row_for(group) for group in missed[1:]] + [f"{pocv.PENDING_PREFIX}{pocv.pending_name(missed[0])}  misses"]
    with pytest.raises(pocv.PocvError, match="must state its worst error"):
        pocv.check_pending(groups, pending_rows(tmp_path, lines))


def test_pending_file_missing(tmp_path):
    with pytest.raises(pocv.PocvError, match="missing"):
        pocv.check_pending([], tmp_path / "pending")


# the written library

MISSION_SLOW_HOT = thermal.kit.Corner("mission_slow_hot", "ss", 1.08, 116.2)


def write_mission(build, data, pocv_data=None, corner=MISSION_SLOW_HOT):
    nldm = json.loads((CASES / "nldm_nand3_1.json").read_text())
    nldm["corner"] = corner.name
    folder = build / "nldm" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{NAND3}.json").write_text(json.dumps(nldm))
    groups = pocv.build_groups(data)
    result = pocv_data or {"seeds": data["seeds"], "samples": data["samples"], "grids": data["grids"],
                           "groups": groups, "models": data["models"], "mc_command": data["command"]}
    path = build / "pocv.json"
    path.write_text(json.dumps(result))
    return liberty.write(build, corner, [NAND3], "abvar liberty", pocv=path), groups


def test_liberty_carries_the_tables_and_names_the_seeds(tmp_path):
    from abvar import coverage

    data = study(draws=lumped_draws())
    path, groups = write_mission(tmp_path, data)
    text = path.read_text()
    assert f"seeds {FIRST['slow_hot']} to {FIRST['slow_hot'] + 39} (40 samples)" in text
    assert "mos_ss_mismatch" in text
    library = libtables.Library(path)
    written = library.sigma_tables(NAND3, "B", "Y")
    group = next(group for group in groups if group["corner"] == "mission_slow_hot" and group["pin"] == "B")
    for name, table in group["tables"].items():
        assert set(written[name]) == {"early", "late"}
        for side in ("early", "late"):
            assert np.allclose(written[name][side].values, table[side], rtol=1e-5, atol=0)
    assert written["ocv_sigma_cell_rise"]["late"].index_1 == tuple(data["grids"][NAND3]["slews_ns"])


def test_liberty_leaves_a_missed_group_out(tmp_path):
    from abvar import coverage

    data = study()
    groups = pocv.build_groups(data)
    for group in groups:
        group["passed"] = group["pin"] != "C"
    result = {"seeds": data["seeds"], "samples": data["samples"], "grids": data["grids"], "groups": groups,
              "models": data["models"], "mc_command": data["command"]}
    path, _ = write_mission(tmp_path, data, pocv_data=result)
    assert "Left out for missing the sigma check: sg13g2_nand3_1 C-Y-A1B1" in path.read_text()
    library = libtables.Library(path)
    assert library.sigma_tables(NAND3, "C", "Y") == {}
    assert set(library.sigma_tables(NAND3, "A", "Y")) == set(pocv.TABLES)


def test_liberty_refuses_missing_sigma_tables(tmp_path):
    nldm = json.loads((CASES / "nldm_nand3_1.json").read_text())
    nldm["corner"] = "mission_slow_hot"
    (tmp_path / "nldm" / "mission_slow_hot").mkdir(parents=True)
    (tmp_path / "nldm" / "mission_slow_hot" / f"{NAND3}.json").write_text(json.dumps(nldm))
    with pytest.raises(liberty.LibertyError, match="run 'abvar pocv'"):
        liberty.write(tmp_path, MISSION_SLOW_HOT, [NAND3], "abvar liberty", pocv=tmp_path / "pocv.json")


def test_liberty_refuses_a_garbled_sigma_table(tmp_path):
    data = study()
    groups = pocv.build_groups(data)
    slow_hot = next(group for group in groups if group["corner"] == "mission_slow_hot")
    slow_hot["tables"]["ocv_sigma_cell_fall"]["values"][1] = [0.001]
    result = {"seeds": data["seeds"], "samples": data["samples"], "grids": data["grids"], "groups": groups,
              "models": data["models"], "mc_command": data["command"]}
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_cell_fall"):
        write_mission(tmp_path, data, pocv_data=result)


# second simulation against the written table

def second_for(data, groups, scale=1.0):
    result = {"groups": groups, "grids": data["grids"]}
    point = pocv.widest_point(result)
    group = point["group"]
    states = [entry for entry in data["arcs"] if entry["label"] in group["states"] and entry["condition"] == "slow_hot"]
    index = point["row"] * len(data["grids"][NAND3]["loads_pf"]) + point["column"]
    simulated = {name: {key: scale * value for key, value in pocv.point_sides(states, index, edge, kind).items()}
                 for name, (edge, kind) in pocv.TABLES.items()}
    return {"cell": NAND3, "pin": group["pin"], "when": group["when"], "label": group["label"],
            "corner": group["corner"], "row": point["row"], "column": point["column"],
            "slew_ns": data["grids"][NAND3]["slews_ns"][point["row"]],
            "load_pf": data["grids"][NAND3]["loads_pf"][point["column"]], "simulated": simulated}


@pytest.mark.parametrize("scale, passed", [(1.0, True), (1 / 1.0199, True), (1 / 1.0201, False),
                                           (1 / 0.9801, True), (1 / 0.9799, False)],
                         ids=["same", "+1.99%", "+2.01%", "-1.99%", "-2.01%"])
def test_compare_second_just_past_two_percent(tmp_path, scale, passed):
    data = study()
    path, groups = write_mission(tmp_path, data)
    slow_hot = [group for group in groups if group["corner"] == "mission_slow_hot"]
    rows = pocv.compare_second(second_for(data, slow_hot, scale), path)
    assert len(rows) == 4
    assert all(row["passed"] for row in rows) is passed


def test_compare_second_catches_swapped_rise_and_fall(tmp_path):
    data = study()
    path, groups = write_mission(tmp_path, data)
    slow_hot = [group for group in groups if group["corner"] == "mission_slow_hot"]
    second = second_for(data, slow_hot)
    second["simulated"]["ocv_sigma_cell_rise"], second["simulated"]["ocv_sigma_cell_fall"] = (
        second["simulated"]["ocv_sigma_cell_fall"], second["simulated"]["ocv_sigma_cell_rise"])
    rows = pocv.compare_second(second, path)
    assert [row["passed"] for row in rows if "cell_" in row["table"]] == [False, False]


def test_compare_second_missing_library(tmp_path):
    data = study()
    _, groups = write_mission(tmp_path, data)
    with pytest.raises(pocv.PocvError, match="missing"):
        pocv.compare_second(second_for(data, [g for g in groups if g["corner"] == "mission_slow_hot"]),
                            tmp_path / "none.lib")


def test_widest_point_both_orders():
    def group(rise, fall):
        return {"passed": True, "cell": NAND3, "tables": {
            "ocv_sigma_cell_rise": {"sigma_type": "early_and_late", "values": rise},
            "ocv_sigma_cell_fall": {"sigma_type": "early_and_late", "values": fall}}}

    grids = {NAND3: {"slews_ns": [0.1, 1.0], "loads_pf": [0.01, 0.1]}}
    near = group([[1.0, 1.0], [1.0, 1.0]], [[1.05, 1.0], [1.0, 1.0]])
    wide = group([[1.0, 1.0], [2.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]])
    for order in ([near, wide], [wide, near]):
        found = pocv.widest_point({"groups": order, "grids": grids})
        assert found["group"] is wide and (found["row"], found["column"]) == (1, 0)
        assert found["difference"] == pytest.approx(1.0)


# gained points and the grid study's scoring

def test_gain_in_passes():
    index = [1.0, 4.0, 16.0, 64.0]
    assert sampledecks.gain(index, [(2,)], float) == [1.0, 4.0, 16.0, 32.0, 64.0]
    assert sampledecks.gain(index, [(2,), (3,)], float) == pytest.approx([1.0, 4.0, 16.0, 32.0, math.sqrt(32 * 64), 64.0])
    assert sampledecks.gain(index, [(0, 1)], float) == [1.0, 2.0, 4.0, 8.0, 16.0, 64.0]


def test_gain_refuses_an_interval_it_lacks():
    with pytest.raises(sampledecks.MonteCarloError, match="no interval"):
        sampledecks.gain([1.0, 4.0, 16.0], [(2,)], float)


def test_candidates_leave_out_the_lattice():
    found = [(slews, loads) for slews in pocv._candidates(4) for loads in pocv._candidates(4)
             if not pocv._is_lattice(slews, loads)]
    assert len(found) == 63 and ((), ()) in found and ((0, 1, 2), (0, 1, 2)) not in found


def lattice_figures(bend_row, bend_column):
    """Sides on a 7 by 7 lattice from a bilinear surface with one bent point."""
    slews = [0.01 * 2 ** index for index in range(7)]
    loads = [0.001 * 2 ** index for index in range(7)]
    rows = []
    for row, slew in enumerate(slews):
        rows.append([])
        for column, load in enumerate(loads):
            sigma = 0.001 + 0.01 * slew + 0.1 * load
            if (row, column) == (bend_row, bend_column):
                sigma *= 3
            rows[-1].append({"sigma": sigma, "early": sigma, "late": sigma})
    lattices = {NAND3: {"slews_ns": slews, "loads_pf": loads}}
    return {(NAND3, "A-Y-B1C1", "slow_hot", "ocv_sigma_cell_rise"): rows}, lattices


def test_scoring_finds_the_middle_that_is_needed():
    figures, lattices = lattice_figures(5, 5)
    rows = pocv.score_candidates(figures, lattices)
    by_choice = {(tuple(row["slews"]), tuple(row["loads"])): row for row in rows}
    base = by_choice[((), ())]
    assert base["misses"] == 3 and base["worst"]["slew_ns"] == lattices[NAND3]["slews_ns"][5]
    assert by_choice[((2,), (2,))]["misses"] == 0
    assert by_choice[((2,), ())]["misses"] > 0
    smallest = next(row for row in rows if row["misses"] == 0)
    assert (smallest["slews"], smallest["loads"]) == ([2], [2])


# the report

def second_corner(corner, cell_name, label, difference):
    """One corner's entry of pocv_second.json; the corner's name sets its figures apart."""
    number = 1 + MISSION_CORNERS.index(corner)
    rows = [{"table": name, "sigma_type": "early_and_late", "written_ns": 0.001 * (number + index),
             "simulated_ns": 0.001 * (number + index) * (1 + 0.001 * number), "error": 0.001 * number,
             "passed": True} for index, name in enumerate(pocv.TABLES)]
    return {"cell": cell_name, "label": label, "corner": corner, "slew_ns": 0.1 * number, "load_pf": 0.01 * number,
            "rise_ns": 0.01 * number, "fall_ns": 0.01 * number * (1 + difference), "difference": difference,
            "side": "late" if number % 2 else "early", "rows": rows}


SECONDS = {"corners": [second_corner("mission_slow_hot", NAND3, "A-Y-B1C1", 0.25),
                       second_corner("mission_slow_cold", INV8, "A-Y", 0.5),
                       second_corner("mission_fast_cold", NAND3, "C-Y-A1B1", 0.125),
                       second_corner("mission_fast_hot", INV8, "A-Y", 0.75)],
           "widest": "mission_fast_hot"}


def report_inputs(tmp_path, seconds=None):
    from abvar import reports  # noqa: F401

    data = ci_study()
    groups = pocv.build_groups(data)
    result = {"command": "abvar pocv", "mc_command": data["command"], "seeds": data["seeds"],
              "samples": data["samples"],
              "transient": data["transient"], "pulse_trains": data["pulse_trains"], "conditions": data["conditions"],
              "grids": data["grids"], "groups": groups, "models": data["models"],
              "limits": {"relative": sampledecks.RELATIVE_LIMIT, "absolute_ns": sampledecks.ABSOLUTE_LIMIT_NS,
                         "side_level": pocv.SIDE_LEVEL}}
    (tmp_path / "pocv.json").write_text(json.dumps(result))
    (tmp_path / "second.json").write_text(json.dumps(SECONDS if seconds is None else seconds))
    stages = [{"mean": 0.1, "sigma": 0.003}, {"mean": 0.3, "sigma": 0.004}]
    sta = {"pocv_quantile": 3.0, "netlist": "abvar/sta/three_stage.v",
           "paths": {"max": {"arrival": 0.4 + 3 * 0.005, "stages": stages},
                     "min": {"arrival": 0.4 - 3 * 0.005, "stages": stages}}}
    (tmp_path / "sta.json").write_text(json.dumps(sta))
    return tmp_path / "pocv.json", tmp_path / "second.json", {"mission_slow_hot": tmp_path / "sta.json"}


def test_report_sums_the_stage_sigmas_both_ways(tmp_path):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    out = reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta)
    text = out.read_text()
    # 3 * sqrt(0.003^2 + 0.004^2) = 0.015, 3 * (0.003 + 0.004) = 0.021
    assert "| mission_slow_hot | three_stage.v | max | 3 | 0.400000 | 0.415000 | 0.415000 | 0.421000 |" in text
    assert "| mission_slow_hot | three_stage.v | min | 3 | 0.400000 | 0.385000 | 0.385000 | 0.379000 |" in text
    assert "40 samples on seeds of each corner's own" in text
    for case, corner in zip(corners.CASES, MISSION_CORNERS):
        assert f" | {FIRST[case]} to {FIRST[case] + 39} |" in next(line for line in text.splitlines()
                                                                  if line.startswith(f"| {corner} |"))


def test_report_keeps_the_grid_study(tmp_path):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    out = tmp_path / "pocv.md"
    out.write_text("# POCV sigma tables\n\nstale line\n\n## Grid study\n\nthe lattice said so\n")
    reports.pocv_report(tables, second, out, sta=sta)
    assert out.read_text().endswith("## Grid study\n\nthe lattice said so\n")
    assert "stale line" not in out.read_text()


@pytest.mark.parametrize("missing", ["second", "sta", "tables"])
def test_report_refuses_a_missing_input(tmp_path, missing):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    if missing == "second":
        second.unlink()
    elif missing == "tables":
        tables.write_text('{"command": "abvar pocv"}')
    else:
        sta["mission_slow_hot"].unlink()
    with pytest.raises(reports.ReportError):
        reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta)


def test_report_lists_the_second_simulation_of_every_corner(tmp_path):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    lines = reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta).read_text().splitlines()
    for line in ("| mission_slow_hot | sg13g2_nand3_1 | A-Y-B1C1 | 0.1 | 0.01 | late | 10.0000 | 12.5000 | 25.0 |",
                 "| mission_slow_cold | sg13g2_inv_8 | A-Y | 0.2 | 0.02 | early | 20.0000 | 30.0000 | 50.0 |",
                 "| mission_fast_cold | sg13g2_nand3_1 | C-Y-A1B1 | 0.3 | 0.03 | late | 30.0000 | 33.7500 | 12.5 |",
                 "| mission_fast_hot | sg13g2_inv_8 | A-Y | 0.4 | 0.04 | early | 40.0000 | 70.0000 | 75.0 |"):
        assert line in lines

    # written 1 ps plus one for each table after the first, scaled by the corner's number
    rows = [line for line in lines if line.startswith("| mission_") and "| ocv_sigma_" in line]
    assert len(rows) == 4 * 4
    assert "| mission_slow_hot | ocv_sigma_cell_rise | early_and_late | 1.0000 | 1.0010 | +0.100 |" in rows
    assert "| mission_fast_hot | ocv_sigma_cell_fall | early_and_late | 5.0000 | 5.0200 | +0.400 |" in rows


@pytest.mark.parametrize("key", ["cell", "label", "slew_ns", "load_pf", "rise_ns", "fall_ns", "difference", "side",
                                 "rows"])
def test_report_refuses_a_corner_of_the_second_simulation_without_a_key(tmp_path, key):
    from abvar import reports

    seconds = json.loads(json.dumps(SECONDS))
    del seconds["corners"][2][key]
    tables, second, sta = report_inputs(tmp_path, seconds)
    with pytest.raises(reports.ReportError, match=f"has no '{key}' at mission_fast_cold"):
        reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta)
    assert not (tmp_path / "pocv.md").exists()


def drop_corner(seconds, corner):
    seconds["corners"] = [entry for entry in seconds["corners"] if entry["corner"] != corner]


@pytest.mark.parametrize("change", [
    *[lambda seconds, corner=corner: drop_corner(seconds, corner) for corner in MISSION_CORNERS],
    lambda seconds: seconds["corners"].append(dict(seconds["corners"][1])),
    lambda seconds: seconds["corners"][3].update(corner="mission_fast_cold"),
    lambda seconds: seconds["corners"][0].pop("corner"),
    lambda seconds: seconds.pop("corners"),
], ids=[*[f"no {corner}" for corner in MISSION_CORNERS], "a corner twice", "a corner in place of another",
        "a corner unnamed", "one corner's old form"])
def test_report_refuses_a_second_simulation_that_lacks_a_corner(tmp_path, change):
    from abvar import reports

    seconds = json.loads(json.dumps(SECONDS))
    change(seconds)
    if "corners" not in seconds:
        seconds = SECONDS["corners"][0]
    tables, second, sta = report_inputs(tmp_path, seconds)
    with pytest.raises(reports.ReportError, match="second simulation"):
        reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta)
    assert not (tmp_path / "pocv.md").exists()


def test_report_names_the_path_of_each_corner(tmp_path):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    result = json.loads(sta["mission_slow_hot"].read_text())
    for corner, netlist in (("mission_slow_cold", "three_stage_inv_8.v"), ("mission_fast_cold", "three_stage_nand3_1.v")):
        sta[corner] = tmp_path / f"{corner}.json"
        sta[corner].write_text(json.dumps(dict(result, netlist=f"abvar/sta/{netlist}")))
    lines = reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta).read_text().splitlines()
    rows = [line for line in lines if line.startswith("| mission_") and "| max |" in line]
    assert [row.split(" | ")[:2] for row in rows] == [["| mission_fast_cold", "three_stage_nand3_1.v"],
                                                       ["| mission_slow_cold", "three_stage_inv_8.v"],
                                                       ["| mission_slow_hot", "three_stage.v"]]


def test_report_refuses_a_path_without_its_netlist(tmp_path):
    from abvar import reports

    tables, second, sta = report_inputs(tmp_path)
    result = json.loads(sta["mission_slow_hot"].read_text())
    del result["netlist"]
    sta["mission_slow_hot"].write_text(json.dumps(result))
    with pytest.raises(reports.ReportError, match="has no paths, quantile or netlist"):
        reports.pocv_report(tables, second, tmp_path / "pocv.md", sta=sta)
