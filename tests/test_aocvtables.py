"""Tests of the AOCV statistics, derates, playback checks and table file."""

import math
from pathlib import Path

import pytest

from abvar import aocvtables
from abvar.aocvtables import AocvError

CASES = Path(__file__).parent / "cases"
NAND = "sg13g2_nand3_1"
INV = "sg13g2_inv_8"
NAN = float("nan")
INF = float("inf")


# two-sample bound

def test_bound_at_fifty_a_side():
    low, high = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    assert low == pytest.approx(0.69, abs=0.005)
    assert high == pytest.approx(1.45, abs=0.005)
    assert low * high == pytest.approx(1.0, rel=1e-9)


def test_bound_narrows_with_more_samples():
    low_50, high_50 = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    low_200, high_200 = aocvtables.sigma_ratio_bound(200, 200, 0.01)
    assert low_50 < low_200 < 1 < high_200 < high_50


@pytest.mark.parametrize("step, passed", [
    (1 + 1e-6, True),
    (1 - 1e-6, False),
], ids=["inside", "past"])
def test_ratio_at_the_low_bound(step, passed):
    low, high = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    own = 0.020
    found = aocvtables.margin_check(own * low * step, own, low, high, side="late")
    assert found["passed"] is passed


@pytest.mark.parametrize("step, passed", [
    (1 - 1e-6, True),
    (1 + 1e-6, False),
], ids=["inside", "past"])
def test_ratio_at_the_high_bound(step, passed):
    low, high = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    own = -0.020
    found = aocvtables.margin_check(own * high * step, own, low, high, side="early")
    assert found["passed"] is passed


@pytest.mark.parametrize("count_a, count_b, level", [
    (1, 50, 0.01),
    (50, 50.0, 0.01),
    (True, 50, 0.01),
    (50, 50, 0.0),
    (50, 50, 1.0),
    (50, 50, NAN),
    (50, 50, "0.01"),
])
def test_bound_refuses_garbled(count_a, count_b, level):
    with pytest.raises(AocvError):
        aocvtables.sigma_ratio_bound(count_a, count_b, level)


def test_comparison_level():
    assert aocvtables.comparison_level(64) == pytest.approx(0.01 / 64)
    assert aocvtables.comparison_level(4, family=0.02) == pytest.approx(0.005)


@pytest.mark.parametrize("count, family", [(0, 0.01), (2.5, 0.01), (10, 0.0), (10, 1.5), (10, INF)])
def test_comparison_level_refuses_garbled(count, family):
    with pytest.raises(AocvError):
        aocvtables.comparison_level(count, family)


# composition ratio and s(N)

def test_composition_ratio():
    assert aocvtables.composition_ratio([0.4] * 16) == pytest.approx(1.0, rel=1e-12)
    # √2 · √(1.0² + 0.1²) / (1.0 + 0.1) = 1.2921
    assert aocvtables.composition_ratio([1.0, 0.1]) == pytest.approx(1.2921, abs=1e-4)
    assert aocvtables.composition_ratio([0.1, 1.0]) == aocvtables.composition_ratio([1.0, 0.1])


@pytest.mark.parametrize("sigmas", [[], [1.0, 0.0], [1.0, -0.1], [1.0, NAN], "0.1", 0.1, [1.0, True]])
def test_composition_ratio_refuses_garbled(sigmas):
    with pytest.raises(AocvError):
        aocvtables.composition_ratio(sigmas)


def test_hand_figure_at_depth_16():
    # The architecture gives s(16) of about 1.72 for nand3_1 with inv_8, which needs a sigma
    # ratio near 10, as in the review's 1.0 ps against 0.1 ps. At that ratio the worst is
    # 2 nand3_1 and 14 inv_8: 4 · √(2 + 14 · 0.01) / (2 + 1.4) = 1.7210. One nand3_1 gives
    # 4 · √1.15 / 2.5 = 1.7158 and three 4 · √3.13 / 4.3 = 1.6458.
    found, composition = aocvtables.worst_composition({NAND: 1.0, INV: 0.1}, 16)
    assert found == pytest.approx(1.72, abs=0.01)
    assert found == pytest.approx(4 * math.sqrt(2.14) / 3.4, rel=1e-12)
    assert composition == {NAND: 2, INV: 14}


@pytest.mark.parametrize("cell_sigmas", [
    {NAND: 0.1, INV: 1.0},
    {INV: 1.0, NAND: 0.1},
], ids=["nand first", "inv first"])
def test_larger_sigma_swapped(cell_sigmas):
    found, composition = aocvtables.worst_composition(cell_sigmas, 16)
    assert found == pytest.approx(4 * math.sqrt(2.14) / 3.4, rel=1e-12)
    assert composition == {INV: 2, NAND: 14}


@pytest.mark.parametrize("cell_sigmas", [
    {NAND: 1.0, INV: 0.1},
    {INV: 0.1, NAND: 1.0},
], ids=["nand first", "inv first"])
def test_larger_sigma_either_order(cell_sigmas):
    found, composition = aocvtables.worst_composition(cell_sigmas, 16)
    assert found == pytest.approx(4 * math.sqrt(2.14) / 3.4, rel=1e-12)
    assert composition == {NAND: 2, INV: 14}


@pytest.mark.parametrize("large, small", [("a", "b"), ("b", "a")])
def test_worst_of_two_close_compositions(large, small):
    # With the large cell named first it is met at two stages before one; named second, after.
    # Either way the two-stage composition (1.7210) wins over the one-stage one (1.7158).
    found, composition = aocvtables.worst_composition({large: 1.0, small: 0.1}, 16)
    assert composition == {large: 2, small: 14}
    assert found > aocvtables.composition_ratio([1.0] + [0.1] * 15)


def test_depth_one_and_one_cell():
    assert aocvtables.worst_composition({NAND: 1.0, INV: 0.1}, 1) == (1.0, {INV: 1})
    assert aocvtables.worst_composition({NAND: 1.0}, 16) == (1.0, {NAND: 16})


def test_tie_goes_to_first_cell():
    found, composition = aocvtables.worst_composition({"b": 0.3, "a": 0.3, "c": 0.3}, 8)
    assert found == pytest.approx(1.0, rel=1e-12)
    assert composition == {"a": 8}


def test_three_cells_against_every_stage_list():
    sigmas = {"a": 0.5, "b": 0.05, "c": 0.2}
    best = max(aocvtables.composition_ratio([sigmas["a"]] * i + [sigmas["b"]] * j + [sigmas["c"]] * (6 - i - j))
               for i in range(7) for j in range(7 - i))
    found, composition = aocvtables.worst_composition(sigmas, 6)
    assert found == pytest.approx(best, rel=1e-12)
    assert sum(composition.values()) == 6


@pytest.mark.parametrize("cell_sigmas, depth", [
    ({}, 4),
    ([(NAND, 1.0)], 4),
    ({NAND: 0.0, INV: 0.1}, 4),
    ({NAND: NAN, INV: 0.1}, 4),
    ({NAND: 1.0, INV: 0.1}, 0),
    ({NAND: 1.0, INV: 0.1}, 2.0),
    ({f"cell{index}": 1.0 + index for index in range(30)}, 16),
], ids=["empty", "not a mapping", "zero sigma", "nan sigma", "depth 0", "depth not integer", "too many"])
def test_worst_composition_refuses_garbled(cell_sigmas, depth):
    with pytest.raises(AocvError):
        aocvtables.worst_composition(cell_sigmas, depth)


# derates

def test_derate_by_hand():
    # mu 0.1030 ns, sigma 0.0020 ns, nominal 0.1000 ns.
    # late:  margin 0.1030 + 0.0060 - 0.1000 = 0.0090, 0.090 of nominal, 0.135 at scale 1.5,
    #        (1 + 0.135) · 1.02 = 1.1577
    # early: margin 0.1030 - 0.0060 - 0.1000 = -0.0030, -0.030 of nominal, -0.045 at scale 1.5,
    #        (1 - 0.045) · 0.98 = 0.9359
    # plain: (0.1030 + 0.0060) / 0.1000 = 1.09
    assert aocvtables.derate(0.1030, 0.0020, 0.1000, "late", 1.5, 1.02) == pytest.approx(1.1577, abs=1e-9)
    assert aocvtables.derate(0.1030, 0.0020, 0.1000, "early", 1.5, 0.98) == pytest.approx(0.9359, abs=1e-9)
    assert aocvtables.derate(0.1030, 0.0020, 0.1000, "late") == pytest.approx(1.09, abs=1e-12)
    assert aocvtables.derate(0.1030, 0.0020, 0.1000, "early") == pytest.approx(0.97, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.103, 0.002, 0.1, "typical"),
    (0.103, 0.002, 0.0, "late"),
    (0.103, -0.002, 0.1, "late"),
    (-0.103, 0.002, 0.1, "late"),
    (NAN, 0.002, 0.1, "late"),
    (0.103, INF, 0.1, "late"),
    (0.103, 0.002, 0.1, "late", 0.9),
    (0.103, 0.002, 0.1, "late", 1.0, 0.99),
    (0.103, 0.002, 0.1, "early", 1.0, 1.01),
    (0.103, 0.002, 0.1, "early", 1.0, 0.0),
    (0.103, 0.020, 0.1, "early", 20.0),
], ids=["unknown side", "zero nominal", "negative sigma", "negative mu", "nan mu", "infinite sigma",
        "scale below 1", "late G below 1", "early G above 1", "zero G", "negative derate"])
def test_derate_refuses_garbled(arguments):
    with pytest.raises(AocvError):
        aocvtables.derate(*arguments)


# playback checks

@pytest.mark.parametrize("side, own", [("late", 0.020), ("early", -0.020)])
def test_unity_derates_fail(side, own):
    low, high = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    found = aocvtables.margin_check(0.0, own, low, high, side=side)
    assert found["ratio"] == 0
    assert not found["passed"]


@pytest.mark.parametrize("side, own, added", [("late", 0.020, -0.018), ("early", -0.020, 0.021)])
def test_swapped_tables_fail(side, own, added):
    low, high = aocvtables.sigma_ratio_bound(50, 50, 0.01)
    found = aocvtables.margin_check(added, own, low, high, side=side)
    assert found["ratio"] < 0
    assert not found["passed"]


@pytest.mark.parametrize("side, own", [
    ("late", 0.0),
    ("early", 0.0),
    ("late", -0.020),
    ("early", 0.020),
], ids=["late zero", "early zero", "late negative", "early positive"])
def test_own_margin_of_no_use_fails(side, own):
    found = aocvtables.margin_check(0.020, own, 0.69, 1.45, side=side)
    assert found["ratio"] is None
    assert not found["passed"]
    assert "own margin" in found["reason"]


@pytest.mark.parametrize("ratio, widen, passed", [
    (1.60, 1.0, False),
    (1.60, 1.3, True),
    (1.45 * 1.3 * 1.001, 1.3, False),
    (1.45 * 1.3 * 0.999, 1.3, True),
    (0.60, 3.0, False),
], ids=["above high", "widened", "past widened", "inside widened", "low not widened"])
def test_widened_side(ratio, widen, passed):
    own = 0.020
    found = aocvtables.margin_check(ratio * own, own, 0.69, 1.45, widen, side="late")
    assert found["high"] == pytest.approx(1.45 * widen)
    assert found["low"] == 0.69
    assert found["passed"] is passed


@pytest.mark.parametrize("arguments, side", [
    ((0.01, 0.02, 0.69, 1.45), "typical"),
    ((0.01, 0.02, 0.69, 1.45, 0.9), "late"),
    ((0.01, 0.02, 1.45, 0.69), "late"),
    ((0.01, 0.02, 0.0, 1.45), "late"),
    ((NAN, 0.02, 0.69, 1.45), "late"),
    ((0.01, INF, 0.69, 1.45), "late"),
], ids=["unknown side", "widen below 1", "low above high", "zero low", "nan added", "infinite own"])
def test_margin_check_refuses_garbled(arguments, side):
    with pytest.raises(AocvError):
        aocvtables.margin_check(*arguments, side=side)


@pytest.mark.parametrize("limit, found, passed", [
    (0.10, 1.0999, True),
    (0.10, 1.1001, False),
    (0.10, 0.9001, True),
    (0.10, 0.8999, False),
    (0.01, 1.0099, True),
    (0.01, 1.0101, False),
    (0.01, 0.9901, True),
    (0.01, 0.9899, False),
], ids=["10% above inside", "10% above past", "10% below inside", "10% below past",
        "1% above inside", "1% above past", "1% below inside", "1% below past"])
def test_relative_check(limit, found, passed):
    result = aocvtables.relative_check(found, 1.0, limit)
    assert result["passed"] is passed
    assert result["error"] == pytest.approx(found - 1.0)
    assert result["limit"] == limit


@pytest.mark.parametrize("found, target, limit", [(1.0, 0.0, 0.1), (NAN, 1.0, 0.1), (1.0, 1.0, -0.1),
                                                   (-1.0, 1.0, 0.1), (1.0, 1.0, 0.0), (1.0, INF, 0.1)])
def test_relative_check_refuses_garbled(found, target, limit):
    with pytest.raises(AocvError):
        aocvtables.relative_check(found, target, limit)


# derates between table depths

# every entry differs, so a wrong interval or a swapped end shows
DEPTHS = [1, 2, 3, 4, 6, 8, 12, 16]
VALUES = [1.30, 1.22, 1.17, 1.14, 1.11, 1.09, 1.06, 1.04]


@pytest.mark.parametrize("depth, expected", [
    (1, 1.30),
    (4, 1.14),
    (5, 1.125),
    (7, 1.10),
    (9, 1.09 - 0.03 / 4),
    (14, 1.05),
    (15, 1.045),
    (16, 1.04),
    (17, 1.04),
    (40, 1.04),
], ids=["first", "on a table depth", "between 4 and 6", "between 6 and 8", "first of 8 to 12",
        "last interval, middle", "last interval, three quarters", "last", "past the last", "far past"])
def test_value_at_depth(depth, expected):
    assert aocvtables.at_depth(DEPTHS, VALUES, depth) == pytest.approx(expected, rel=1e-12)


def test_value_below_the_first_depth_is_the_first():
    assert aocvtables.at_depth([2, 4], [1.2, 1.1], 1) == 1.2


def test_early_table_between_depths():
    assert aocvtables.at_depth([1, 4], [0.85, 0.94], 2) == pytest.approx(0.88, rel=1e-12)


@pytest.mark.parametrize("depths, values, depth", [
    ([1, 3, 2], [1.3, 1.2, 1.1], 2),
    ([1, 2, 2], [1.3, 1.2, 1.1], 2),
    ([0, 2, 4], [1.3, 1.2, 1.1], 2),
    ([1, 2, 4], [1.3, 1.2], 2),
    ([1, 2], [1.3, 1.2, 1.1], 2),
    ([1, 2, 4], [1.3, 1.2, 1.1], 0),
    ([1, 2, 4], [1.3, 1.2, 1.1], 2.5),
    ([1, 2, 4], [1.3, 1.2, 1.1], True),
    ([1, 2.0, 4], [1.3, 1.2, 1.1], 3),
    ([1, 2, 4], [1.3, NAN, 1.1], 3),
    ([1, 2, 4], [1.3, -1.2, 1.1], 3),
    ([], [], 1),
    ("124", [1.3, 1.2, 1.1], 2),
], ids=["unsorted", "repeated", "depth 0 in the table", "fewer values", "more values", "depth 0 asked",
        "depth not whole", "depth boolean", "table depth not whole", "value nan", "value negative", "empty",
        "text"])
def test_value_at_depth_refuses_garbled(depths, values, depth):
    with pytest.raises(AocvError):
        aocvtables.at_depth(depths, values, depth)


@pytest.mark.parametrize("derated, side, passed", [
    (1.0001, "late", True),
    (1.0, "late", True),
    (0.9999, "late", False),
    (0.9999, "early", True),
    (1.0, "early", True),
    (1.0001, "early", False),
])
def test_global_check(derated, side, passed):
    found = aocvtables.global_check(derated, 1.0, side)
    assert found["passed"] is passed
    assert found["excess"] == pytest.approx(derated - 1.0)


@pytest.mark.parametrize("derated, target, side", [(1.0, 1.0, "typical"), (1.0, 0.0, "late"),
                                                   (INF, 1.0, "early")])
def test_global_check_refuses_garbled(derated, target, side):
    with pytest.raises(AocvError):
        aocvtables.global_check(derated, target, side)


# predicted chain sigma

def test_predicted_sigma_two_stages():
    # stage 0: 0.010 + 0.35 · 0.012 = 0.0142, stage 1: 0.008
    found = aocvtables.predicted_sigma([0.010, 0.008], [0.012, 0.009], [0.9, 0.35])
    assert found == pytest.approx(math.sqrt(0.0142 ** 2 + 0.008 ** 2), rel=1e-12)


def test_predicted_sigma_three_stages():
    # stage 0: 0.010 + 0.35 · 0.012 = 0.0142, stage 1: 0.008 + 0.25 · 0.009 = 0.01025, stage 2: 0.006
    found = aocvtables.predicted_sigma([0.010, 0.008, 0.006], [0.012, 0.009, 0.005], [0.9, 0.35, 0.25])
    assert found == pytest.approx(math.sqrt(0.0142 ** 2 + 0.01025 ** 2 + 0.006 ** 2), rel=1e-12)
    assert found == aocvtables.predicted_sigma([0.010, 0.008, 0.006], [0.012, 0.009, 0.005], [-4.0, 0.35, 0.25])


def test_predicted_sigma_without_slopes():
    found = aocvtables.predicted_sigma([0.010, 0.008, 0.006], [0.012, 0.009, 0.005], [0.0, 0.0, 0.0])
    assert found == pytest.approx(math.sqrt(0.010 ** 2 + 0.008 ** 2 + 0.006 ** 2), rel=1e-12)


@pytest.mark.parametrize("delays, transitions, slopes", [
    ([0.01, 0.02], [0.01], [0.0, 0.3]),
    ([0.01, 0.02], [0.01, 0.02], [0.3]),
    ([], [], []),
    ([0.01, -0.02], [0.01, 0.02], [0.0, 0.3]),
    ([0.01, 0.02], [0.01, NAN], [0.0, 0.3]),
    ([0.01, 0.02], [0.01, 0.02], [0.0, INF]),
], ids=["short transitions", "short slopes", "empty", "negative sigma", "nan sigma", "infinite slope"])
def test_predicted_sigma_refuses_garbled(delays, transitions, slopes):
    with pytest.raises(AocvError):
        aocvtables.predicted_sigma(delays, transitions, slopes)


# AOCV table file

def table(**changes):
    found = {
        "object_type": "lib_cell",
        "rf_type": "rise",
        "delay_type": "cell",
        "derate_type": "late",
        "path_type": "clock data",
        "object_spec": f"abvar_sg13g2_mission_slow_hot/{NAND}",
        "depths": [1, 2, 3, 4, 6, 8, 12, 16],
        "values": [1.0712, 1.0518, 1.0433, 1.0381, 1.0315, 1.0274, 1.0226, 1.0197],
    }
    found.update(changes)
    return found


def test_round_trip(tmp_path):
    header = ["abvar AOCV derates", "corner mission_slow_hot", "", "  indented"]
    tables = [
        table(),
        table(rf_type="fall", derate_type="early", object_spec=f"abvar_sg13g2_mission_slow_hot/{INV}",
              values=[0.9301, 0.9457, 0.9534, 0.9582, 0.9640, 0.9676, 0.9718, 0.9744]),
        table(rf_type="rise fall", path_type="data", depths=[1, 2, 16], values=[1.0811, 1.0603, 1.0222]),
    ]
    values = [value for found in tables for value in found["values"]]
    assert len(set(values)) == len(values)
    path = tmp_path / "mission_slow_hot.aocv"
    aocvtables.write_tables(path, header, tables)
    assert aocvtables.read_tables(path) == (header, tables)


def test_written_lines(tmp_path):
    path = tmp_path / "one.aocv"
    aocvtables.write_tables(path, ["abvar AOCV derates"], [table(values=[1.07116, 1, 1.04, 1.0381, 1.0315,
                                                                         1.0274, 1.0226, 1.0197])])
    assert path.read_text().splitlines() == [
        "# abvar AOCV derates",
        "",
        "object_type: lib_cell",
        "rf_type: rise",
        "delay_type: cell",
        "derate_type: late",
        "path_type: clock data",
        f"object_spec: abvar_sg13g2_mission_slow_hot/{NAND}",
        "depth: 1 2 3 4 6 8 12 16",
        "table: 1.0712 1.0000 1.0400 1.0381 1.0315 1.0274 1.0226 1.0197",
    ]


def test_path_type_defaults(tmp_path):
    path = tmp_path / "default.aocv"
    given = table()
    del given["path_type"]
    aocvtables.write_tables(path, [], [given])
    assert aocvtables.read_tables(path) == ([], [table(path_type="clock data")])


def test_read_case():
    header, tables = aocvtables.read_tables(CASES / "aocv_two_tables.aocv")
    assert header == ["abvar AOCV derates", "mission_slow_hot"]
    assert [found["object_spec"] for found in tables] == [f"abvar_sg13g2_mission_slow_hot/{NAND}",
                                                          f"abvar_sg13g2_mission_slow_hot/{INV}"]
    assert tables[0] == table()
    assert tables[1]["rf_type"] == "fall"
    assert tables[1]["values"][-1] == 1.0168


@pytest.mark.parametrize("name, message", [
    ("aocv_unknown_key.aocv", "unknown key"),
    ("aocv_length_mismatch.aocv", "8 depths but 7 values"),
    ("aocv_not_a_number.aocv", "not a list of numbers"),
    ("aocv_not_finite.aocv", "finite"),
    ("aocv_depth_not_integer.aocv", "not a list of integers"),
    ("aocv_missing_key.aocv", "misses ['delay_type']"),
    ("aocv_unknown_side.aocv", "derate_type"),
    ("aocv_cut_short.aocv", "no table line"),
    ("aocv_header_only.aocv", "no table"),
    ("aocv_empty.aocv", "no table"),
    ("aocv_absent.aocv", "cannot be read"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(AocvError) as raised:
        aocvtables.read_tables(CASES / name)
    assert message in str(raised.value)


def test_comment_among_tables_fails(tmp_path):
    path = tmp_path / "comment.aocv"
    aocvtables.write_tables(path, ["abvar AOCV derates"], [table(), table(rf_type="fall")])
    lines = path.read_text().splitlines()
    lines.insert(5, "# a note")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AocvError):
        aocvtables.read_tables(path)


def test_repeated_key_fails(tmp_path):
    path = tmp_path / "repeated.aocv"
    aocvtables.write_tables(path, [], [table()])
    lines = path.read_text().splitlines()
    lines.insert(3, "rf_type: fall")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AocvError):
        aocvtables.read_tables(path)


@pytest.mark.parametrize("header, tables", [
    ([], []),
    ([], [table(derate_type="typical")]),
    ([], [table(rf_type="both")]),
    ([], [table(values=[1.07, 1.05])]),
    ([], [table(values=[1.07, NAN, 1.04, 1.03, 1.03, 1.02, 1.02, 1.01])]),
    ([], [table(values=[1.07, -1.05, 1.04, 1.03, 1.03, 1.02, 1.02, 1.01])]),
    ([], [table(depths=[1, 2, 3, 4, 6, 8, 16, 12])]),
    ([], [table(depths=[1, 2, 3, 4, 6, 8, 12, 16.0])]),
    ([], [table(object_spec="two words")]),
    ([], [table(distance=[100, 200])]),
    ([], [{key: value for key, value in table().items() if key != "object_spec"}]),
    (["two\nlines"], [table()]),
    (["page\x0cbreak"], [table()]),
    ([7], [table()]),
], ids=["no tables", "unknown side", "unknown edge", "length mismatch", "nan value", "negative value",
        "depths not rising", "depth not integer", "spec with space", "unknown field", "missing field",
        "header of two lines", "header with a page break", "header not text"])
def test_write_refuses_garbled(tmp_path, header, tables):
    path = tmp_path / "refused.aocv"
    with pytest.raises(AocvError):
        aocvtables.write_tables(path, header, tables)
    assert not path.exists()


def test_write_to_missing_folder_fails(tmp_path):
    with pytest.raises(AocvError):
        aocvtables.write_tables(tmp_path / "absent" / "one.aocv", [], [table()])
