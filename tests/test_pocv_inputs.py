"""Tests of what the sigma tables are read from and checked against."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from abvar import corners, kit, liberty, libtables, pocv, sampledecks
from test_pocv import (MISSION_SLOW_HOT, ci_study, local_seeds, lumped_draws, missed_groups, pending_rows, study,
                       unit_draws, write_study)

CASES = Path(__file__).parent / "cases"

INV8 = "sg13g2_inv_8"
NAND3 = "sg13g2_nand3_1"


# inv_8 library at mission_slow_hot

def uneven_table(base):
    """A 3 by 3 table whose corners all differ."""
    return [[base * (1 + row + 2 * column + 0.5 * row * column) for column in range(3)] for row in range(3)]


def inv8_nldm():
    return {
        "cell": INV8, "corner": "mission_slow_hot",
        "slews": [0.0186, 0.174, 2.5074], "loads": [0.001, 0.3, 2.4],
        "arcs": [{"pin": "A", "output": "Y", "side": [], "when": "", "positive": False,
                  "delay_rise": uneven_table(0.011), "delay_fall": uneven_table(0.009),
                  "slew_rise": uneven_table(0.015), "slew_fall": uneven_table(0.012),
                  "energy_rise": uneven_table(0.21), "energy_fall": uneven_table(0.18)}],
        "capacitance": {"A": {"rise": 0.0215, "fall": 0.0235, "rise_range": [0.021, 0.022],
                              "fall_range": [0.023, 0.024]}},
        "leakage": [{"when": "!A", "power_pw": 41.0}, {"when": "A", "power_pw": 57.0}],
    }


@pytest.fixture(scope="module")
def inv8_library(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    folder = build / "nldm" / "mission_slow_hot"
    folder.mkdir(parents=True)
    (folder / f"{INV8}.json").write_text(json.dumps(inv8_nldm()))
    data = study(INV8, draws=lumped_draws())
    groups = pocv.build_groups(data)
    result = {"seeds": data["seeds"], "samples": data["samples"], "grids": data["grids"],
              "groups": groups, "models": data["models"], "mc_command": data["command"]}
    (build / "pocv.json").write_text(json.dumps(result))
    path = liberty.write(build, MISSION_SLOW_HOT, [INV8], "abvar liberty", pocv=build / "pocv.json")
    slow_hot = next(group for group in groups if group["corner"] == "mission_slow_hot")
    return path, data, slow_hot


def inv8_second(data, group, row, column):
    """The second simulation's figures at one grid point, taken from the study's own samples."""
    grid = data["grids"][INV8]
    states = [entry for entry in data["arcs"] if entry["label"] in group["states"] and entry["condition"] == "slow_hot"]
    index = row * len(grid["loads_pf"]) + column
    simulated = {name: pocv.point_sides(states, index, edge, kind) for name, (edge, kind) in pocv.TABLES.items()}
    return {"cell": INV8, "pin": group["pin"], "when": group["when"], "label": group["label"],
            "corner": group["corner"], "row": row, "column": column, "slew_ns": grid["slews_ns"][row],
            "load_pf": grid["loads_pf"][column], "simulated": simulated}


# compare_second on the inv_8 grid

def test_compare_second_inv8_matches_early_and_late(inv8_library):
    path, data, slow_hot = inv8_library
    rows = pocv.compare_second(inv8_second(data, slow_hot, 4, 2), path)
    assert len(rows) == 8
    assert {row["sigma_type"] for row in rows} == {"early", "late"}
    assert all(row["passed"] for row in rows)
    late = next(row for row in rows if row["table"] == "ocv_sigma_cell_fall" and row["sigma_type"] == "late")
    assert late["written_ns"] == pytest.approx(slow_hot["tables"]["ocv_sigma_cell_fall"]["late"][4][2], rel=1e-5)


@pytest.mark.parametrize("scale, passed", [(1 / 1.0199, True), (1 / 1.0201, False)], ids=["+1.99%", "+2.01%"])
def test_compare_second_inv8_late_side_alone(inv8_library, scale, passed):
    path, data, slow_hot = inv8_library
    second = inv8_second(data, slow_hot, 4, 2)
    second["simulated"]["ocv_sigma_rise_transition"]["late"] *= scale
    rows = pocv.compare_second(second, path)
    failed = [(row["table"], row["sigma_type"]) for row in rows if not row["passed"]]
    assert failed == ([] if passed else [("ocv_sigma_rise_transition", "late")])


@pytest.mark.parametrize("axis", ["slew_ns", "load_pf"])
def test_compare_second_refuses_a_point_off_the_written_grid(inv8_library, axis):
    path, data, slow_hot = inv8_library
    second = inv8_second(data, slow_hot, 4, 2)
    neighbour = inv8_second(data, slow_hot, 5, 3)
    second[axis] = neighbour[axis]
    with pytest.raises(pocv.PocvError, match="not on the sigma grid"):
        pocv.compare_second(second, path)


@pytest.mark.parametrize("factor, on_grid", [(1 + 0.9e-5, True), (1 + 1.1e-5, False), (1 - 1.1e-5, False)])
@pytest.mark.parametrize("axis", ["slew_ns", "load_pf"])
def test_compare_second_grid_match_just_past_its_tolerance(inv8_library, axis, factor, on_grid):
    path, data, slow_hot = inv8_library
    second = inv8_second(data, slow_hot, 4, 2)
    second[axis] *= factor
    if on_grid:
        assert len(pocv.compare_second(second, path)) == 8
    else:
        with pytest.raises(pocv.PocvError, match="not on the sigma grid"):
            pocv.compare_second(second, path)


@pytest.mark.parametrize("value", [0.0, -0.001, float("nan")], ids=["zero", "negative", "nan"])
def test_compare_second_refuses_no_simulated_spread(inv8_library, value):
    path, data, slow_hot = inv8_library
    second = inv8_second(data, slow_hot, 4, 2)
    second["simulated"]["ocv_sigma_cell_rise"]["early"] = value
    with pytest.raises(pocv.PocvError, match="no spread"):
        pocv.compare_second(second, path)


# second_check at every mission corner

MISSION = (kit.Corner("mission_slow_hot", "ss", 1.08, 116.2), kit.Corner("mission_slow_cold", "ss", 1.08, -55.0),
           kit.Corner("mission_fast_cold", "ff", 1.32, -55.0), kit.Corner("mission_fast_hot", "ff", 1.32, 127.7))
NAMES = [corner.name for corner in MISSION]
PLANNED = {"mission_slow_hot": NAND3, "mission_slow_cold": INV8, "mission_fast_cold": NAND3,
           "mission_fast_hot": INV8}


def second_build(folder, apart):
    """pocv.json of the CI plan and a library at each mission corner. At every grid point of a corner,
    fall delay sigma is rise delay sigma times 1 + apart[corner]."""
    data = ci_study()
    groups = pocv.build_groups(data)
    for group in groups:
        rise = group["tables"]["ocv_sigma_cell_rise"]["values"]
        group["tables"]["ocv_sigma_cell_fall"]["values"] = [[value * (1 + apart[group["corner"]]) for value in row]
                                                           for row in rise]
    result = {key: data[key] for key in ("seeds", "samples", "grids", "transient", "conditions", "pulse_trains",
                                         "models")}
    result.update(groups=groups, mc_command=data["command"])
    (folder / "pocv.json").write_text(json.dumps(result))

    for corner in MISSION:
        cell_name = PLANNED[corner.name]
        nldm = inv8_nldm() if cell_name == INV8 else json.loads((CASES / "nldm_nand3_1.json").read_text())
        nldm["corner"] = corner.name
        nldm_folder = folder / "nldm" / corner.name
        nldm_folder.mkdir(parents=True, exist_ok=True)
        (nldm_folder / f"{cell_name}.json").write_text(json.dumps(nldm))
        liberty.write(folder, corner, [cell_name], "abvar liberty", pocv=folder / "pocv.json")
    return folder


def written_sigma(table, side, row, column):
    return (table["values"] if table["sigma_type"] == "early_and_late" else table[side])[row][column]


def simulation_without_ngspice(scales=None):
    """A stand-in for second_simulation: the written sigma at the point, times the corner's scale."""
    scales = scales or {}

    def simulate(build, data, point, workers=None):
        group = point["group"]
        grid = data["grids"][group["cell"]]
        scale = scales.get(group["corner"], 1.0)
        simulated = {}
        for name in pocv.TABLES:
            early, late = (scale * written_sigma(group["tables"][name], side, point["row"], point["column"])
                           for side in ("early", "late"))
            simulated[name] = {"sigma": math.sqrt((early ** 2 + late ** 2) / 2), "early": early, "late": late}
        return {"cell": group["cell"], "pin": group["pin"], "when": group["when"], "label": group["label"],
                "corner": group["corner"], "slew_ns": grid["slews_ns"][point["row"]],
                "load_pf": grid["loads_pf"][point["column"]], "row": point["row"], "column": point["column"],
                "side": point["side"], "rise_ns": point["rise_ns"], "fall_ns": point["fall_ns"],
                "difference": point["difference"], "simulated": simulated}

    return simulate


@pytest.mark.parametrize("corner_name", ["mission_slow_cold", "mission_fast_cold"])
def test_second_simulation_takes_the_seeds_of_its_corner(tmp_path, monkeypatch, corner_name):
    data = ci_study(draws=unit_draws(6))
    data["groups"] = pocv.build_groups(data)
    group = next(group for group in data["groups"] if group["corner"] == corner_name)
    point = {"group": group, "row": 1, "column": 2, "side": "late", "difference": 0.1, "rise_ns": 0.01,
             "fall_ns": 0.011}
    corner = kit.Corner(corner_name, "ss", 1.08, 25.0)
    seeds = []

    def sample_job(build, cell, job_corner, point_list, seed, index, models, transient, stage, **options):
        seeds.append(seed)
        return seed

    def stop(*args, **kwargs):
        raise AssertionError("stop before ngspice")

    monkeypatch.setattr(sampledecks, "local_cases", lambda build: {case: corner for case in data["seeds"]})
    monkeypatch.setattr(sampledecks, "settle_windows", lambda build, cell, job_corner, points: [1.0] * len(points))
    monkeypatch.setattr(sampledecks, "sample_job", sample_job)
    monkeypatch.setattr(pocv.spice, "run_jobs", stop)
    with pytest.raises(AssertionError, match="stop before ngspice"):
        pocv.second_simulation(tmp_path, data, point)
    first, last = data["seeds"][corners.case_of(corner_name)]
    assert seeds == list(range(first, last + 1)) and len(seeds) == 6


APART = {"mission_slow_hot": 0.05, "mission_slow_cold": 0.3, "mission_fast_cold": 0.1, "mission_fast_hot": 0.2}


@pytest.fixture(scope="module")
def second_folder(tmp_path_factory):
    return second_build(tmp_path_factory.mktemp("second"), APART)


def test_second_check_takes_each_corner_at_its_own_widest_point(second_folder, monkeypatch):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    path = pocv.second_check(second_folder, second_folder / "lib")
    content = pocv.read_second(path)
    assert [second["corner"] for second in content["corners"]] == NAMES
    assert content["widest"] == "mission_slow_cold"
    groups = pocv.read_pocv(second_folder / "pocv.json")["groups"]
    for second in content["corners"]:
        own = [group for group in groups if group["corner"] == second["corner"]]
        found = pocv.widest_point({"groups": own, "grids": ci_study()["grids"]})
        assert (second["cell"], second["label"], second["row"], second["column"]) == (
            PLANNED[second["corner"]], found["group"]["label"], found["row"], found["column"])
        assert second["difference"] == pytest.approx(APART[second["corner"]], rel=1e-9)
        assert len(second["rows"]) == 4 and all(row["passed"] for row in second["rows"])


@pytest.mark.parametrize("widest", NAMES)
def test_second_check_names_the_widest_corner_wherever_it_is(tmp_path, monkeypatch, widest):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    apart = {name: 0.05 + 0.01 * number for number, name in enumerate(NAMES)}
    apart[widest] = 0.2
    path = pocv.second_check(second_build(tmp_path, apart), tmp_path / "lib")
    assert pocv.read_second(path)["widest"] == widest


@pytest.mark.parametrize("difference, passed", [(0.0399, False), (0.0401, True)])
@pytest.mark.parametrize("widest", ["mission_slow_hot", "mission_fast_hot"])
def test_second_check_needs_rise_and_fall_apart_just_past_twice_its_limit(tmp_path, monkeypatch, widest, difference,
                                                                         passed):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    apart = dict.fromkeys(NAMES, 0.02)
    apart[widest] = difference
    second_build(tmp_path, apart)
    if passed:
        pocv.second_check(tmp_path, tmp_path / "lib")
    else:
        with pytest.raises(pocv.PocvError, match="at most 4.0% at every mission corner"):
            pocv.second_check(tmp_path, tmp_path / "lib")
    assert pocv.read_second(tmp_path / "pocv_second.json")["widest"] == widest


@pytest.mark.parametrize("scale, passed", [(1 / 1.0199, True), (1 / 1.0201, False)], ids=["+1.99%", "+2.01%"])
@pytest.mark.parametrize("corner", NAMES)
def test_second_check_fails_on_a_miss_at_any_corner(second_folder, monkeypatch, corner, scale, passed):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice({corner: scale}))
    if passed:
        pocv.second_check(second_folder, second_folder / "lib")
    else:
        with pytest.raises(pocv.PocvError, match=f"{PLANNED[corner]} .* at {corner}, .* second simulation gives"):
            pocv.second_check(second_folder, second_folder / "lib")
    rows = {second["corner"]: second["rows"] for second in pocv.read_second(second_folder / "pocv_second.json")["corners"]}
    assert all(all(row["passed"] for row in found) is (passed or name != corner) for name, found in rows.items())


@pytest.mark.parametrize("corner", NAMES)
def test_second_check_needs_groups_at_every_corner(tmp_path, monkeypatch, corner):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    second_build(tmp_path, APART)
    result = json.loads((tmp_path / "pocv.json").read_text())
    result["groups"] = [group for group in result["groups"] if group["corner"] != corner]
    (tmp_path / "pocv.json").write_text(json.dumps(result))
    (tmp_path / "pocv_second.json").write_text(json.dumps({"corners": [], "widest": corner}))
    with pytest.raises(pocv.PocvError, match=f"no timing group at {corner}"):
        pocv.second_check(tmp_path, tmp_path / "lib")
    assert not (tmp_path / "pocv_second.json").exists()


def test_second_check_needs_a_passed_group_at_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    second_build(tmp_path, APART)
    result = json.loads((tmp_path / "pocv.json").read_text())
    for group in result["groups"]:
        group["passed"] = group["corner"] != "mission_fast_cold"
    (tmp_path / "pocv.json").write_text(json.dumps(result))
    with pytest.raises(pocv.PocvError, match="no timing group passed"):
        pocv.second_check(tmp_path, tmp_path / "lib")


def test_second_check_missing_library(second_folder, monkeypatch, tmp_path):
    monkeypatch.setattr(pocv, "second_simulation", simulation_without_ngspice())
    with pytest.raises(pocv.PocvError, match="abvar_sg13g2_mission_slow_hot.lib"):
        pocv.second_check(second_folder, tmp_path)


def test_second_check_missing_tables(tmp_path):
    with pytest.raises(pocv.PocvError, match="pocv.json missing"):
        pocv.second_check(tmp_path, tmp_path / "lib")


# read_second

def seconds_at(names):
    return {"corners": [{"corner": name, "cell": PLANNED.get(name, NAND3), "rows": []} for name in names],
            "widest": names[0] if names else None}


def write_seconds(tmp_path, content):
    path = tmp_path / "pocv_second.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(json.dumps(content))
    return path


def test_read_second_takes_every_corner_in_any_order(tmp_path):
    for names in (NAMES, NAMES[::-1]):
        content = pocv.read_second(write_seconds(tmp_path, seconds_at(names)))
        assert [second["corner"] for second in content["corners"]] == names


@pytest.mark.parametrize("names", [
    *[[other for other in NAMES if other != name] for name in NAMES],
    NAMES + ["mission_slow_cold"],
    ["mission_slow_hot", "mission_slow_cold", "mission_fast_cold", "mission_fast_cold"],
    NAMES[:3] + ["mission_hot"],
    [],
], ids=[*[f"no {name}" for name in NAMES], "a corner twice", "a corner in place of another", "the old corner",
        "none"])
def test_read_second_refuses_other_corners(tmp_path, names):
    with pytest.raises(pocv.PocvError, match="not at every mission corner once"):
        pocv.read_second(write_seconds(tmp_path, seconds_at(names)))


@pytest.mark.parametrize("content, message", [
    (b'{"corners": [', "not readable JSON"),
    (b"\xff\xfe\x00", "not readable JSON"),
    ([], "holds no list of second simulations"),
    ({"corners": {"mission_slow_hot": {}}}, "holds no list of second simulations"),
    ({"corners": ["mission_slow_hot"] * 4}, "holds no list of second simulations"),
    (dict(seconds_at(NAMES)["corners"][0], widest="mission_slow_hot"), "holds no list of second simulations"),
    ({"corners": [{"cell": NAND3}] + seconds_at(NAMES[1:])["corners"]}, "not at every mission corner once"),
    ({"corners": [{"corner": [name]} for name in NAMES]}, "not at every mission corner once"),
], ids=["cut short", "binary", "list", "corners by name", "corners as text", "one corner's old form",
        "a corner unnamed", "names in lists"])
def test_read_second_refuses_a_garbled_file(tmp_path, content, message):
    with pytest.raises(pocv.PocvError, match=message):
        pocv.read_second(write_seconds(tmp_path, content))


def test_read_second_missing(tmp_path):
    with pytest.raises(pocv.PocvError, match=r"pocv_second.json missing \(run `abvar pocv-check` first\)"):
        pocv.read_second(tmp_path / "pocv_second.json")


# widest_point

GRIDS = {NAND3: {"slews_ns": [0.1, 1.0], "loads_pf": [0.01, 0.1]}}


def joint(values):
    return {"sigma_type": "early_and_late", "values": values}


def timing_group(rise, fall, passed=True, label="A-Y-B1C1"):
    return {"passed": passed, "cell": NAND3, "label": label, "corner": "mission_slow_hot",
            "tables": {"ocv_sigma_cell_rise": rise, "ocv_sigma_cell_fall": fall}}


FLAT = [[1.0, 1.0], [1.0, 1.0]]


def test_widest_point_fall_above_rise_both_orders():
    near = timing_group(joint(FLAT), joint([[1.05, 1.0], [1.0, 1.0]]))
    wide = timing_group(joint(FLAT), joint([[1.0, 1.0], [1.0, 1.8]]))
    for order in ([near, wide], [wide, near]):
        found = pocv.widest_point({"groups": order, "grids": GRIDS})
        assert found["group"] is wide and (found["row"], found["column"]) == (1, 1)
        assert (found["rise_ns"], found["fall_ns"]) == (1.0, 1.8)
        assert found["difference"] == pytest.approx(0.8)


def test_widest_point_skips_failed_groups():
    failed = timing_group(joint(FLAT), joint([[4.0, 1.0], [1.0, 0.0]]), passed=False)
    passed = timing_group(joint([[1.0, 1.3], [1.0, 1.0]]), joint(FLAT))
    for order in ([failed, passed], [passed, failed]):
        found = pocv.widest_point({"groups": order, "grids": GRIDS})
        assert found["group"] is passed and (found["row"], found["column"]) == (0, 1)


@pytest.mark.parametrize("table", ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall"])
def test_widest_point_refuses_a_zero_sigma(table):
    group = timing_group(joint(FLAT), joint(FLAT))
    group["tables"][table] = joint([[1.0, 1.0], [0.0, 1.0]])
    with pytest.raises(pocv.PocvError, match=r"grid point \(1, 0\) is not positive"):
        pocv.widest_point({"groups": [group], "grids": GRIDS})


@pytest.mark.parametrize("side", ["early", "late"])
def test_widest_point_reads_early_and_late_tables_apart(side):
    other = "late" if side == "early" else "early"
    rise = {"sigma_type": "separate", side: [[1.0, 1.0], [1.5, 1.0]], other: [[1.0, 1.1], [1.0, 1.0]]}
    found = pocv.widest_point({"groups": [timing_group(rise, joint(FLAT))], "grids": GRIDS})
    assert (found["side"], found["row"], found["column"]) == (side, 1, 0)
    assert (found["rise_ns"], found["fall_ns"]) == (1.5, 1.0)


def test_widest_point_needs_a_passed_group():
    with pytest.raises(pocv.PocvError, match="no timing group passed"):
        pocv.widest_point({"groups": [timing_group(joint(FLAT), joint(FLAT), passed=False)], "grids": GRIDS})


# point_sides

def test_point_sides_takes_early_and_late_from_different_states_both_orders():
    # a long upper tail (late) in one state and a long lower tail (early) in the other
    late_state = {"points": [{"fall": {"delay_ns": [0.0, 0.0, 0.0, 3.0]}}]}
    early_state = {"points": [{"fall": {"delay_ns": [3.6, 3.6, 3.6, 0.0]}}]}
    late_sides, early_sides = sampledecks.sides([0.0, 0.0, 0.0, 3.0]), sampledecks.sides([3.6, 3.6, 3.6, 0.0])
    assert late_sides["late"] > early_sides["late"] and early_sides["early"] > late_sides["early"]
    for states in ([late_state, early_state], [early_state, late_state]):
        found = pocv.point_sides(states, 0, "fall", "delay_ns")
        assert found["late"] == pytest.approx(late_sides["late"])
        assert found["early"] == pytest.approx(early_sides["early"])
        assert found["sigma"] == pytest.approx(1.8)


# pending rows

@pytest.mark.parametrize("offset, passed", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_pending_percentage_against_its_tolerance(tmp_path, offset, passed):
    groups, missed = missed_groups()

    def percent(group):
        return abs(100 * group["worst"]["error_ns"] / group["worst"]["direct_ns"])

    def line(group, stated):
        return f"{pocv.PENDING_PREFIX}{pocv.pending_name(group)}  misses by {stated}%"

    lines = [line(group, f"{percent(group):.4f}") for group in missed[1:]]
    lines.append(line(missed[0], f"-{percent(missed[0]) + offset:.4f}"))
    path = pending_rows(tmp_path, lines)
    if passed:
        pocv.check_pending(groups, path)
    else:
        with pytest.raises(pocv.PocvError, match="must state its worst error"):
            pocv.check_pending(groups, path)


# reading the local study

@pytest.mark.parametrize("key", ["study", "command", "seeds", "samples", "grids", "conditions", "arcs"])
def test_read_local_refuses_a_missing_key(tmp_path, key):
    data = study(draws=unit_draws(4))
    del data[key]
    with pytest.raises(pocv.PocvError, match=f"has no '{key}'"):
        pocv.read_local(write_study(tmp_path, data))


@pytest.mark.parametrize("change, message", [
    (lambda seeds: seeds.pop("slow_cold"), "no seeds recorded at slow_cold"),
    (lambda seeds: seeds.update(fast_hot=[seeds["fast_hot"][0], seeds["fast_hot"][0] + 4]),
     "at fast_hot: seeds .* are not 4 samples"),
    (lambda seeds: seeds.update(slow_hot=1000), "at slow_hot: seeds 1000 are not a first and a last seed"),
])
def test_read_local_refuses_garbled_seeds(tmp_path, change, message):
    data = study(draws=unit_draws(4))
    change(data["seeds"])
    with pytest.raises(pocv.PocvError, match=message):
        pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_an_unknown_condition(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][3]["condition"] = "warm"
    with pytest.raises(pocv.PocvError, match="unknown condition"):
        pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_a_cell_with_no_grid(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][0]["cell"] = INV8
    with pytest.raises(pocv.PocvError, match="sg13g2_inv_8 .* has no sigma grid"):
        pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_one_sample_too_many(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][1]["points"][2]["rise"]["delay_ns"].append(0.2)
    with pytest.raises(pocv.PocvError, match="has 5 samples, not 4"):
        pocv.read_local(write_study(tmp_path, data))


def test_read_local_refuses_a_point_with_no_spread(tmp_path):
    data = study(draws=unit_draws(4))
    data["arcs"][2]["points"][7]["fall"]["transition_ns"] = [0.25] * 4
    with pytest.raises(pocv.PocvError, match="no spread: every sample is 0.25"):
        pocv.read_local(write_study(tmp_path, data))


# liberty.read_pocv

def pocv_group(pin, corner="mission_slow_hot", when=""):
    return {"cell": NAND3, "pin": pin, "when": when, "label": f"{pin}-Y", "corner": corner, "passed": True, "tables": {}}


def pocv_result(groups):
    return {"seeds": local_seeds(4), "samples": 4, "grids": {}, "groups": groups,
            "models": {"sections": {"slow_hot": "mos_ss_mismatch"}}, "mc_command": "abvar mc --study local --sample ci"}


def write_pocv(tmp_path, content):
    path = tmp_path / "pocv.json"
    path.write_text(json.dumps(content))
    return path


def test_read_pocv_keeps_its_corner(tmp_path):
    groups = [pocv_group("A"), pocv_group("A", "mission_fast_cold"), pocv_group("B", when="A")]
    _, found = liberty.read_pocv(write_pocv(tmp_path, pocv_result(groups)), "mission_slow_hot")
    assert set(found) == {(NAND3, "A", ""), (NAND3, "B", "A")}
    assert found[(NAND3, "A", "")]["corner"] == "mission_slow_hot"


def test_read_pocv_missing(tmp_path):
    with pytest.raises(liberty.LibertyError, match="sigma tables missing: .*run 'abvar pocv'"):
        liberty.read_pocv(tmp_path / "pocv.json", "mission_slow_hot")


@pytest.mark.parametrize("content", [b'{"groups": [', b"\xff\xfe\x00"], ids=["cut short", "binary"])
def test_read_pocv_garbled(tmp_path, content):
    path = tmp_path / "pocv.json"
    path.write_bytes(content)
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.read_pocv(path, "mission_slow_hot")


@pytest.mark.parametrize("key", ["seeds", "samples", "grids", "groups", "models", "mc_command"])
def test_read_pocv_missing_key(tmp_path, key):
    content = pocv_result([pocv_group("A")])
    del content[key]
    with pytest.raises(liberty.LibertyError, match=f"have no '{key}'"):
        liberty.read_pocv(write_pocv(tmp_path, content), "mission_slow_hot")


@pytest.mark.parametrize("seeds", [{}, {"slow_hot": [104000, 104004]}, {"slow_hot": None}, [104000, 104003]])
def test_liberty_refuses_garbled_seeds_of_its_corner(tmp_path, seeds):
    content = pocv_result([pocv_group("A")])
    content["seeds"] = seeds
    with pytest.raises(liberty.LibertyError, match="mission_slow_hot"):
        liberty.corner_seeds(content, write_pocv(tmp_path, content), "mission_slow_hot")


def test_read_pocv_no_group_for_the_corner(tmp_path):
    path = write_pocv(tmp_path, pocv_result([pocv_group("A", "mission_fast_cold")]))
    with pytest.raises(liberty.LibertyError, match="no sigma tables for mission_slow_hot"):
        liberty.read_pocv(path, "mission_slow_hot")


def test_read_pocv_duplicate_group(tmp_path):
    path = write_pocv(tmp_path, pocv_result([pocv_group("A"), pocv_group("B"), pocv_group("A")]))
    with pytest.raises(liberty.LibertyError, match="from A when '' appears twice at mission_slow_hot"):
        liberty.read_pocv(path, "mission_slow_hot")


def test_read_pocv_group_without_its_pin(tmp_path):
    group = pocv_group("A")
    del group["pin"]
    with pytest.raises(liberty.LibertyError, match="pin"):
        liberty.read_pocv(write_pocv(tmp_path, pocv_result([group])), "mission_slow_hot")


# liberty._ocv_tables

SIGMA_GRID = {"slews_ns": [0.1, 1.0], "loads_pf": [0.01, 0.1, 0.5]}
SIGMAS = [[0.001, 0.002, 0.004], [0.003, 0.005, 0.009]]


def ocv_group(**tables):
    found = {name: joint([list(row) for row in SIGMAS]) for name in liberty.OCV_GROUPS}
    found.update(tables)
    return {"cell": NAND3, "label": "A-Y-B1C1", "tables": found}


def test_ocv_tables_joint_and_separate():
    separate = {"sigma_type": "separate", "early": SIGMAS, "late": [[2 * value for value in row] for row in SIGMAS]}
    written = liberty._ocv_tables(ocv_group(ocv_sigma_cell_fall=separate), SIGMA_GRID)
    assert [(item["group"], item["sigma_type"]) for item in written] == [
        ("ocv_sigma_cell_rise", "early_and_late"), ("ocv_sigma_rise_transition", "early_and_late"),
        ("ocv_sigma_cell_fall", "early"), ("ocv_sigma_cell_fall", "late"),
        ("ocv_sigma_fall_transition", "early_and_late")]
    assert written[3]["values"] == liberty.table([[0.002, 0.004, 0.008], [0.006, 0.01, 0.018]])


def test_ocv_tables_accept_a_zero_sigma():
    liberty._ocv_tables(ocv_group(ocv_sigma_cell_rise=joint([[0.0, 0.002, 0.004], [0.003, 0.005, 0.009]])),
                        SIGMA_GRID)


@pytest.mark.parametrize("sigma_type", ["both", "early", None])
def test_ocv_tables_refuse_an_unknown_sigma_type(sigma_type):
    found = {"sigma_type": sigma_type, "values": SIGMAS}
    with pytest.raises(liberty.LibertyError, match=f"ocv_sigma_rise_transition has sigma_type {sigma_type!r}"):
        liberty._ocv_tables(ocv_group(ocv_sigma_rise_transition=found), SIGMA_GRID)


@pytest.mark.parametrize("values", [
    [[0.001, float("nan"), 0.004], [0.003, 0.005, 0.009]],
    [[0.001, 0.002, 0.004], [0.003, -1e-9, 0.009]],
    [[0.001, 0.003], [0.002, 0.005], [0.004, 0.009]],
    [[0.001, 0.002, 0.004]],
    [[0.001, 0.002, "x"], [0.003, 0.005, 0.009]],
    None,
], ids=["nan", "negative", "transposed", "one row", "text", "none"])
def test_ocv_tables_refuse_a_garbled_table(values):
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_cell_fall early_and_late is not a 2 by 3 table"):
        liberty._ocv_tables(ocv_group(ocv_sigma_cell_fall=joint(values)), SIGMA_GRID)


def test_ocv_tables_refuse_a_separate_table_without_its_late_side():
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_cell_rise late is not a 2 by 3 table"):
        liberty._ocv_tables(ocv_group(ocv_sigma_cell_rise={"sigma_type": "separate", "early": SIGMAS}), SIGMA_GRID)


def test_ocv_tables_refuse_a_missing_table():
    group = ocv_group()
    del group["tables"]["ocv_sigma_fall_transition"]
    with pytest.raises(liberty.LibertyError, match="no ocv_sigma_fall_transition"):
        liberty._ocv_tables(group, SIGMA_GRID)


# libtables.Library.sigma_tables

SIGMA_LIBRARY = """/*
 * Hand-written test input for tests/test_pocv_inputs.py, values made up. Every table's corners differ.
 */
library (pocv_sigma_types) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_temperature : 116.2;
  nom_voltage : 1.08;
  lu_table_template (sigma_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.9");
    index_2 ("0.002, 0.05, 0.4");
  }

  cell (sg13g2_inv_8) {
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
GROUPS
      }
    }
  }
}
"""


def sigma_group(name, sigma_type=None, scale=1.0):
    rows = [", ".join(f"{scale * value:g}" for value in row) for row in SIGMAS]
    kind = f"          sigma_type : {sigma_type};\n" if sigma_type else ""
    return (f"        {name} (sigma_2x3) {{\n{kind}"
            f"          values ( \"{rows[0]}\", \\\n                   \"{rows[1]}\" );\n        }}")


def sigma_library(tmp_path, *groups):
    path = tmp_path / "sigma.lib"
    path.write_text(SIGMA_LIBRARY.replace("GROUPS", "\n".join(groups)))
    return libtables.Library(path)


def test_sigma_tables_without_sigma_type_read_as_early_and_late(tmp_path):
    library = sigma_library(tmp_path, sigma_group("ocv_sigma_cell_rise"))
    found = library.sigma_tables(INV8, "A", "Y")
    assert list(found) == ["ocv_sigma_cell_rise"] and list(found["ocv_sigma_cell_rise"]) == ["early_and_late"]
    table_found = found["ocv_sigma_cell_rise"]["early_and_late"]
    assert table_found.values == tuple(tuple(row) for row in SIGMAS)
    assert (table_found.index_1, table_found.index_2) == ((0.02, 0.9), (0.002, 0.05, 0.4))


def test_sigma_tables_early_and_late_apart(tmp_path):
    library = sigma_library(tmp_path, sigma_group("ocv_sigma_cell_fall", "late", 2.0),
                            sigma_group("ocv_sigma_cell_fall", "early"))
    found = library.sigma_tables(INV8, "A", "Y")["ocv_sigma_cell_fall"]
    assert set(found) == {"early", "late"}
    assert np.allclose(found["late"].values, 2 * np.array(found["early"].values))


def test_sigma_tables_refuse_an_unknown_sigma_type(tmp_path):
    library = sigma_library(tmp_path, sigma_group("ocv_sigma_cell_rise", "both"))
    with pytest.raises(libtables.TableError, match="ocv_sigma_cell_rise has sigma_type 'both'"):
        library.sigma_tables(INV8, "A", "Y")


@pytest.mark.parametrize("sigma_type, shown", [("early", "early"), (None, "early_and_late")])
def test_sigma_tables_refuse_two_tables_of_one_type(tmp_path, sigma_type, shown):
    library = sigma_library(tmp_path, sigma_group("ocv_sigma_rise_transition", sigma_type),
                            sigma_group("ocv_sigma_rise_transition", sigma_type, 1.5))
    with pytest.raises(libtables.TableError, match=f"more than one ocv_sigma_rise_transition of sigma_type {shown}"):
        library.sigma_tables(INV8, "A", "Y")


@pytest.mark.parametrize("sigma_types, shown", [
    (["early"], "early"), (["late"], "late"), (["early_and_late", "late"], "early_and_late, late"),
], ids=["early alone", "late alone", "joint and late"])
def test_sigma_tables_refuse_an_unpaired_side(tmp_path, sigma_types, shown):
    library = sigma_library(tmp_path, *[sigma_group("ocv_sigma_cell_rise", kind) for kind in sigma_types])
    with pytest.raises(libtables.TableError, match=f"ocv_sigma_cell_rise has sigma types {shown}$"):
        library.sigma_tables(INV8, "A", "Y")


def test_sigma_tables_value_is_the_written_one(tmp_path):
    library = sigma_library(tmp_path, sigma_group("ocv_sigma_cell_rise"))
    found = library.sigma_tables(INV8, "A", "Y")["ocv_sigma_cell_rise"]["early_and_late"]
    # u = (0.46 - 0.02) / 0.88 = 0.5, v = (0.225 - 0.05) / 0.35 = 0.5, last load interval
    assert found.at(0.46, 0.225) == pytest.approx((0.002 + 0.004 + 0.005 + 0.009) / 4)


def test_second_simulation_refuses_a_corner_that_is_not_a_mission_corner(tmp_path):
    point = {"group": {"cell": "sg13g2_inv_8", "label": "A-Y", "corner": "nokit_hot"}, "row": 0, "column": 0}
    data = {"grids": {"sg13g2_inv_8": {"slews_ns": [0.1], "loads_pf": [0.01]}}}
    with pytest.raises(pocv.PocvError, match="nokit_hot is not a mission corner"):
        pocv.second_simulation(tmp_path, data, point)
