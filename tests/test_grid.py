"""Tests of the index grid study's helpers."""

import pytest

from abvar import arcdecks, grid, libtables

# x² + 3y + x·y on unevenly spaced indices; every entry differs
SLEWS = [1.0, 2.0, 4.0]
LOADS = [0.0, 1.0, 3.0, 6.0]
TABLE = [[x * x + 3 * y + x * y for y in LOADS] for x in SLEWS]


def interpolate(x, y, table=TABLE):
    return libtables.interpolate(SLEWS, LOADS, table, x, y)


# bilinear

def test_table_entries_all_differ():
    values = [value for row in TABLE for value in row]
    assert len(set(values)) == len(values) == 12


def test_bilinear_off_grid_first_interval():
    # corners 1, 5, 4, 9 at u = v = 0.5; the surface itself gives 4.5
    assert interpolate(1.5, 0.5) == pytest.approx(4.75, abs=1e-12)


def test_bilinear_off_grid_last_interval():
    # u = 0.75, v = 2/3 over corners 19, 34, 37, 58
    expected = 19 / 12 + 37 / 4 + 34 / 6 + 58 / 2
    assert expected == pytest.approx(45.5)
    assert interpolate(3.5, 5.0) == pytest.approx(45.5, abs=1e-12)


def test_bilinear_off_grid_mixed_intervals():
    # first x interval, last y interval: u = 0.25, v = 1/3 over corners 13, 25, 19, 34
    expected = 0.75 * (2 / 3) * 13 + 0.25 * (2 / 3) * 19 + 0.75 * (1 / 3) * 25 + 0.25 * (1 / 3) * 34
    assert interpolate(1.25, 4.0) == pytest.approx(expected, abs=1e-12)

    # last x interval, first y interval: u = 0.5, v = 0.25 over corners 4, 9, 16, 23
    expected = 0.5 * 0.75 * 4 + 0.5 * 0.75 * 16 + 0.5 * 0.25 * 9 + 0.5 * 0.25 * 23
    assert interpolate(3.0, 0.25) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(4))
def test_bilinear_on_grid_points(i, j):
    assert interpolate(SLEWS[i], LOADS[j]) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_bilinear_last_corner():
    assert interpolate(4.0, 6.0) == 58.0


def test_bilinear_on_edges():
    # x on its index: straight along y, where the surface is linear
    assert interpolate(1.0, 2.0) == pytest.approx(1 + 6 + 2)
    assert interpolate(4.0, 4.5) == pytest.approx(16 + 13.5 + 18)

    # y on its index: x² is drawn as a chord
    assert interpolate(3.0, 6.0) == pytest.approx(4 + 6 * 1 + 18 + 18)
    assert interpolate(1.5, 0.0) == pytest.approx(1 + 3 * 0.5)


def test_bilinear_reproduces_a_plane():
    plane = [[2.0 + 0.5 * x - 1.25 * y for y in LOADS] for x in SLEWS]
    for x, y in [(1.0, 0.0), (1.3, 0.7), (2.0, 2.2), (3.9, 5.9), (4.0, 6.0), (2.7, 1.0)]:
        assert interpolate(x, y, plane) == pytest.approx(2.0 + 0.5 * x - 1.25 * y, abs=1e-12)


@pytest.mark.parametrize("x, y", [
    (1.0 - 1e-9, 2.0),
    (4.0 + 1e-9, 2.0),
    (2.0, -1e-9),
    (2.0, 6.0 + 1e-9),
    (float("nan"), 2.0),
])
def test_bilinear_refuses_points_outside(x, y):
    with pytest.raises(libtables.TableError, match="outside"):
        interpolate(x, y)


def test_bilinear_refuses_transposed_table():
    transposed = [list(column) for column in zip(*TABLE)]
    with pytest.raises(libtables.TableError, match="shape"):
        interpolate(2.0, 2.0, transposed)


def test_bilinear_refuses_short_row():
    with pytest.raises(libtables.TableError):
        libtables.interpolate(SLEWS, LOADS, [row[:3] for row in TABLE], 2.0, 2.0)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0], LOADS),
    ([1.0, 4.0, 2.0], LOADS),
    (SLEWS, [0.0, 1.0, 1.0, 6.0]),
    (SLEWS, [6.0, 3.0, 1.0, 0.0]),
])
def test_bilinear_refuses_indices_that_do_not_rise(index_1, index_2):
    with pytest.raises(libtables.TableError, match="rise"):
        libtables.interpolate(index_1, index_2, TABLE, 2.0, 2.0)


def test_bilinear_refuses_single_point_index():
    with pytest.raises(libtables.TableError):
        libtables.interpolate([2.0], LOADS, [TABLE[1]], 2.0, 2.0)
    with pytest.raises(libtables.TableError):
        libtables.interpolate(SLEWS, [1.0], [[row[1]] for row in TABLE], 2.0, 1.0)


# whole_ps_slew and midpoints

def ramp_ps(slew_ns):
    return slew_ns / arcdecks.SLEW_SPAN * 1000


@pytest.mark.parametrize("slew, expected", [
    (0.0576, 0.0576),
    (0.05785, 0.0576),
    (0.05795, 0.0582),
    (0.1734, 0.1734),
    (0.48062, 0.4806),
])
def test_whole_ps_slew_hand_values(slew, expected):
    assert grid.whole_ps_slew(slew) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slew", [0.0123, 0.0576, 0.11555, 0.2718, 0.64083, 1.9999])
def test_whole_ps_slew_is_nearest_whole_ramp(slew):
    result = grid.whole_ps_slew(slew)
    ramp = ramp_ps(result)
    assert ramp == pytest.approx(round(ramp), abs=1e-6)

    # neither neighbouring whole ramp is closer
    step = arcdecks.SLEW_SPAN / 1000
    for neighbour in (result - step, result + step):
        assert abs(result - slew) <= abs(neighbour - slew)


def test_midpoints_uneven():
    assert grid.midpoints([0.01, 0.02, 0.08, 0.32]) == pytest.approx([0.015, 0.05, 0.2])


def test_midpoints_two_values():
    assert grid.midpoints([1.0, 3.0]) == [2.0]


# worst_intervals

def row(error_pct, over=True, cell="sg13g2_inv_1", slew=0.05, load=0.01):
    return {"cell": cell, "slew": slew, "load": load, "error_pct": error_pct, "over": over}


@pytest.mark.parametrize("first, second", [(3.2, 4.7), (4.7, 3.2), (-4.7, 3.2), (3.2, -4.7)])
def test_worst_intervals_largest_magnitude_either_order(first, second):
    by_slew, by_load = grid.worst_intervals([row(first), row(second)])
    assert by_slew == {("sg13g2_inv_1", 0.05): 4.7}
    assert by_load == {("sg13g2_inv_1", 0.01): 4.7}


def test_worst_intervals_ignores_rows_within_margin():
    rows = [row(3.4), row(12.0, over=False), row(-9.0, over=False, slew=0.2, load=0.04)]
    by_slew, by_load = grid.worst_intervals(rows)
    assert by_slew == {("sg13g2_inv_1", 0.05): 3.4}
    assert by_load == {("sg13g2_inv_1", 0.01): 3.4}


def test_worst_intervals_keeps_slews_and_loads_apart():
    rows = [
        row(3.5, slew=0.05, load=0.01),
        row(6.0, slew=0.05, load=0.04),
        row(4.0, slew=0.20, load=0.01),
        row(8.0, cell="sg13g2_nand2_1", slew=0.05, load=0.01),
    ]
    by_slew, by_load = grid.worst_intervals(rows)
    assert by_slew == {("sg13g2_inv_1", 0.05): 6.0, ("sg13g2_inv_1", 0.20): 4.0, ("sg13g2_nand2_1", 0.05): 8.0}
    assert by_load == {("sg13g2_inv_1", 0.01): 4.0, ("sg13g2_inv_1", 0.04): 6.0, ("sg13g2_nand2_1", 0.01): 8.0}


def test_worst_intervals_nothing_over():
    assert grid.worst_intervals([row(9.0, over=False)]) == ({}, {})
