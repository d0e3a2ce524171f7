"""Tests of the coverage stage."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from abvar import corners, coverage, kit, libtables, sampledecks, sampleplan, spice

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "coverage_tables.lib"


@pytest.fixture(scope="module")
def tables():
    return libtables.Library(TABLES)


# reading tables

@pytest.mark.parametrize("pin, when, first", [
    ("A", "!B", 1201),
    ("A", "B", 2201),
    ("A", "", 3201),
    ("B", "!A", 4201),
    ("B", "A", 5201),
    ("B", "", 5201),
], ids=["A when !B", "A when B", "A plain", "B kit-style when", "B no matching when", "B plain"])
def test_timing_group_by_side_state(tables, pin, when, first):
    found = tables.tables("sg13g2_xor2_1", pin, "X", when)
    assert found["cell_fall"].values[0][0] == first


def test_table_names(tables):
    found = tables.tables("sg13g2_xor2_1", "A", "X", "B")
    assert [found[name].values[1][2] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")] \
        == [2013, 2113, 2213, 2313]


def test_indices_from_template_or_group(tables):
    from_template = tables.tables("sg13g2_xor2_1", "A", "X", "!B")["cell_rise"]
    assert (from_template.index_1, from_template.index_2) == ((0.1, 1.0), (0.01, 0.05, 0.2))
    from_group = tables.tables("sg13g2_xor2_1", "A", "X", "")["cell_rise"]
    assert (from_group.index_1, from_group.index_2) == ((0.2, 1.0, 2.0), (0.02, 0.4))
    assert np.shape(from_group.values) == (3, 2)


def test_library_condition(tables):
    assert tables.condition() == (1.2, 25.0)


@pytest.mark.parametrize("cell, pin, output, message", [
    ("sg13g2_inv_8", "A", "Y", "no cell sg13g2_inv_8"),
    ("sg13g2_xor2_1", "A", "Y", "has no pin Y"),
    ("sg13g2_xor2_1", "S", "X", "no timing from pin S"),
    ("sg13g2_nand3_1", "A", "Y", "has no fall_transition table"),
    ("sg13g2_nand3_1", "B", "Y", "do not form a 2 by 3 table"),
    ("sg13g2_nand3_1", "C", "Y", "template delay_swapped has variables total_output_net_capacitance"),
], ids=["cell", "pin", "related pin", "table", "shape", "variables"])
def test_reading_refuses(tables, cell, pin, output, message):
    with pytest.raises(libtables.TableError, match=message) as caught:
        tables.tables(cell, pin, output)
    assert str(TABLES) in str(caught.value)


def test_library_missing(tmp_path):
    with pytest.raises(libtables.TableError, match=f"Liberty file missing: {tmp_path / 'none.lib'}"):
        libtables.Library(tmp_path / "none.lib")


@pytest.mark.parametrize("content", [
    (CASES / "coverage_cut_short.lib").read_bytes(),
    b"\xff\xfe\x00\x01",
    b"",
], ids=["cut short", "binary", "empty"])
def test_library_garbled(tmp_path, content):
    path = tmp_path / "garbled.lib"
    path.write_bytes(content)
    with pytest.raises(libtables.TableError, match="garbled.lib cannot be read as Liberty"):
        libtables.Library(path)


@pytest.mark.parametrize("old, new, message", [
    ('"1011, 1012, 1013"', '"1011, 10x2, 1013"', "not a number: '1011, 10x2, 1013'"),
    ('when : "B";', 'when : "!B";', "2 timing groups from pin A with when !B"),
    ('index_1 ("0.1, 1");', 'index_1 ("1, 0.1");', "index_1 is not strictly increasing"),
    ("lu_table_template (delay_2x3)", "lu_table_template (delay_other)", "names template delay_2x3, which is not"),
    ("nom_voltage : 1.2;", "", "nom_voltage None is not a number"),
    ('related_pin : "A";\n        when : "!B";', 'when : "!B";', "has a timing group with no related_pin"),
], ids=["value", "two groups", "index order", "template", "condition", "no related pin"])
def test_reading_refuses_edited(tmp_path, old, new, message):
    path = tmp_path / "edited.lib"
    text = TABLES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    library = libtables.Library(path)
    with pytest.raises(libtables.TableError, match=message) as caught:
        library.condition()
        library.tables("sg13g2_xor2_1", "A", "X", "!B")
    assert str(path) in str(caught.value)


# interpolation, on a table whose corners all differ in every interval

INDEX_1 = (0.1, 0.5, 1.0)
INDEX_2 = (0.01, 0.05, 0.2)
VALUES = ((1.0, 2.0, 4.5),
          (1.5, 3.5, 7.0),
          (2.5, 5.0, 11.0))


@pytest.mark.parametrize("slew, load, expected", [
    # u = v = 0.25 in the first cell: 0.5625·1 + 0.1875·1.5 + 0.1875·2 + 0.0625·3.5
    (0.2, 0.02, 1.4375),
    # last slew interval, u = 0.8, v = 0.25: 0.15·1.5 + 0.6·2.5 + 0.05·3.5 + 0.2·5
    (0.9, 0.02, 2.9),
    # last load interval, u = 0.25, v = 1/3: 0.5·2 + (1/6)·3.5 + 0.25·4.5 + (1/12)·7
    (0.2, 0.1, 1 + 3.5 / 6 + 1.125 + 7 / 12),
    # last interval of both, u = v = 0.6: 0.16·3.5 + 0.24·5 + 0.24·7 + 0.36·11
    (0.8, 0.14, 7.4),
    (0.5, 0.05, 3.5),
    (1.0, 0.2, 11.0),
    (0.1, 0.01, 1.0),
], ids=["first cell", "last slew interval", "last load interval", "last of both", "grid", "top corner",
        "bottom corner"])
def test_interpolate(slew, load, expected):
    assert libtables.interpolate(INDEX_1, INDEX_2, VALUES, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load, axis", [
    (1.001, 0.1, "slew 1.001"),
    (0.099, 0.1, "slew 0.099"),
    (0.3, 0.201, "load 0.201"),
    (0.3, 0.0099, "load 0.0099"),
])
def test_interpolate_refuses_outside(slew, load, axis):
    with pytest.raises(libtables.TableError, match=f"{axis} is outside"):
        libtables.interpolate(INDEX_1, INDEX_2, VALUES, slew, load)


def test_table_outside_names_file(tables):
    table = tables.tables("sg13g2_xor2_1", "A", "X", "!B")["cell_rise"]
    with pytest.raises(libtables.TableError, match=r"coverage_tables.lib: .*cell_rise: load 0.3 is outside"):
        table.at(0.5, 0.3)


# statistics and the two checks

def test_spread_by_hand():
    # σ = √2.5, and χ²(4) has 0.4844 and 11.143 at 2.5% and 97.5%
    found = sampledecks.spread([2.0, 5.0, 1.0, 4.0, 3.0])
    assert (found.samples, found.mu) == (5, 3.0)
    assert found.sigma == pytest.approx(1.5811388, rel=1e-6)
    assert found.sigma_low == pytest.approx(1.5811388 * math.sqrt(4 / 11.143287), rel=1e-6)
    assert found.sigma_high == pytest.approx(1.5811388 * math.sqrt(4 / 0.4844186), rel=1e-6)


def test_spread_needs_two_samples():
    with pytest.raises(sampledecks.MonteCarloError, match="at least 2 samples"):
        sampledecks.spread([1.0])


@pytest.mark.parametrize("case, name, kit_corner, mission_corner", [
    ("slow_hot", "late", "slow_1p08V_125C", "mission_slow_hot"),
    ("slow_cold", "late", "slow_1p08V_125C", "mission_slow_cold"),
    ("fast_cold", "early", "fast_1p32V_m40C", "mission_fast_cold"),
    ("fast_hot", "early", "fast_1p32V_m40C", "mission_fast_hot"),
])
def test_check_of_each_case(case, name, kit_corner, mission_corner):
    check = coverage.CHECKS[case]
    assert (check.name, check.condition, check.kit_corner, check.mission_corner) == (
        name, case, kit_corner, mission_corner)


def test_checks_are_the_four_cases():
    assert list(coverage.CHECKS) == ["slow_hot", "slow_cold", "fast_cold", "fast_hot"]


@pytest.mark.parametrize("case, bound", [("slow_hot", 1.3), ("slow_cold", 1.3), ("fast_cold", 0.7),
                                         ("fast_hot", 0.7)])
def test_bounds(case, bound):
    assert coverage.CHECKS[case].bound(1.0, 0.1) == pytest.approx(bound)


@pytest.mark.parametrize("case, ratio, bounded", [
    ("slow_hot", 1.0001, False),
    ("slow_hot", 0.9999, True),
    ("slow_hot", 1.0, True),
    ("slow_cold", 1.0001, False),
    ("slow_cold", 0.9999, True),
    ("fast_cold", 0.9999, False),
    ("fast_cold", 1.0001, True),
    ("fast_cold", 1.0, True),
    ("fast_hot", 0.9999, False),
    ("fast_hot", 1.0001, True),
])
def test_bounded_either_side_of_one(case, ratio, bounded):
    assert coverage.CHECKS[case].bounded(ratio) is bounded


# generated libraries and Monte Carlo results for the comparison and the stage

POINTS = {
    "sg13g2_nand3_1": [(0.051, 0.015), (0.45, 0.09), (1.8, 0.24)],
    "sg13g2_inv_8": [(0.051, 0.12), (0.45, 0.72), (1.8, 1.92)],
}
LOAD_INDEX = {"sg13g2_nand3_1": "0.001, 0.1, 0.3", "sg13g2_inv_8": "0.001, 1, 2.4"}
SLEW_INDEX = (0.01, 0.5, 2.0)

# each table is bilinear in slew and load, so interpolation of it is exact
FORMULAS = {
    "cell_rise": (0.08, 0.15, 0.8),
    "cell_fall": (0.1, 0.2, 1.0),
    "rise_transition": (0.05, 0.1, 2.0),
    "fall_transition": (0.06, 0.12, 2.5),
}


def table_value(name, slew, load, scale=1.0):
    base, per_slew, per_load = FORMULAS[name]
    return scale * (base + per_slew * slew + per_load * load)


def write_library(path, vdd, temp, scale=1.0, constant=None, time_unit="1ns", load_unit="1, pf", command=True):
    lines = ["/*", " * Command: tables made up for the test", " */"] if command else []
    lines += [f"library (test_{path.stem}) {{", "  delay_model : table_lookup;",
             f'  time_unit : "{time_unit}";', f"  capacitive_load_unit ({load_unit});",
             f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};"]
    for cell_name, loads in LOAD_INDEX.items():
        lines += [f"  lu_table_template ({cell_name}_3x3) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(f"{value:g}" for value in SLEW_INDEX)}");',
                  f'    index_2 ("{loads}");', "  }"]
    for cell_name, pins, output in (("sg13g2_nand3_1", "ABC", "Y"), ("sg13g2_inv_8", "A", "Y")):
        load_values = [float(value) for value in LOAD_INDEX[cell_name].split(",")]
        lines += [f"  cell ({cell_name}) {{", f"    pin ({output}) {{", "      direction : output;"]
        for pin in pins:
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            for name in FORMULAS:
                rows = []
                for slew in SLEW_INDEX:
                    row = [constant if constant else table_value(name, slew, load, scale) for load in load_values]
                    rows.append('"' + ", ".join(f"{value:.12g}" for value in row) + '"')
                lines += [f"        {name} ({cell_name}_3x3) {{", f"          values ({', '.join(rows)});",
                          "        }"]
            lines.append("      }")
        lines += ["    }", "  }"]
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# five samples standardised to mean 0 and standard deviation 1, so μ and σ are set exactly
Z = np.array([-1.2, -0.4, 0.1, 0.5, 1.0])
Z = (Z - Z.mean()) / Z.std(ddof=1)


def samples(mean, relative):
    return [float(value) for value in mean * (1 + relative * Z)]


def arc_entry(cell_name, pin, when, label, condition, factors, relative=0.05, point_factors=(1.0, 0.97, 0.99)):
    """factors: (quantity, edge) -> mean over the scale-1 table at the point."""
    points = []
    for (slew, load), point_factor in zip(POINTS[cell_name], point_factors):
        point = {"slew_ns": slew, "load_pf": load}
        for edge in coverage.EDGES:
            point[edge] = {}
            for quantity in coverage.QUANTITIES:
                mean = factors[quantity, edge] * point_factor * table_value(
                    libtables.TABLE_NAMES[quantity, edge], slew, load)
                point[edge][f"{quantity}_ns"] = samples(mean, relative)
        points.append(point)
    return {"cell": cell_name, "pin": pin, "output": "Y", "when": when, "label": label, "positive": False,
            "condition": condition, "points": points}


CONDITIONS = {
    "slow_hot": {"vdd": 1.08, "temp": 116.2, "extrapolated": False},
    "slow_cold": {"vdd": 1.08, "temp": -55.0, "extrapolated": True},
    "fast_cold": {"vdd": 1.32, "temp": -55.0, "extrapolated": True},
    "fast_hot": {"vdd": 1.32, "temp": 127.7, "extrapolated": False},
}

# late at slow_hot: the fall delay of nand3_1 A reaches 0.9·1.15 = 1.035 of the kit's slow table
SLOW_HOT_NAND3 = {("delay", "rise"): 0.8, ("delay", "fall"): 0.9,
                  ("transition", "rise"): 2.0, ("transition", "fall"): 0.5}
SLOW_HOT_INV = {("delay", "rise"): 0.7, ("delay", "fall"): 0.75,
                ("transition", "rise"): 0.5, ("transition", "fall"): 0.5}
# late at slow_cold: the rise delay of inv_8 reaches 0.95·1.15 = 1.0925 of the kit's slow table
SLOW_COLD_INV = {("delay", "rise"): 0.95, ("delay", "fall"): 0.8,
                 ("transition", "rise"): 0.5, ("transition", "fall"): 0.5}
# early at fast_cold: the rise delay of nand3_1 A falls to 1.1·0.85 = 0.935 of the kit's fast table
FAST_COLD_NAND3 = {("delay", "rise"): 1.1, ("delay", "fall"): 1.25,
                   ("transition", "rise"): 1.5, ("transition", "fall"): 0.2}
FAST_COLD_INV = {("delay", "rise"): 1.3, ("delay", "fall"): 1.25,
                 ("transition", "rise"): 1.5, ("transition", "fall"): 1.5}
# early at fast_hot: the fall delay of inv_8 falls to 0.95·0.97·0.85 = 0.783275 of the kit's fast table
FAST_HOT_INV = {("delay", "rise"): 1.25, ("delay", "fall"): 0.95,
                ("transition", "rise"): 1.5, ("transition", "fall"): 1.5}


def study_seeds(samples):
    plan = sampleplan.plan("ci")
    return {case: [plan.first("global_local", case), plan.first("global_local", case) + samples - 1]
            for case in corners.CASES}


def mc_content(arcs=None):
    if arcs is None:
        arcs = [
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "slow_hot", SLOW_HOT_INV),
            arc_entry("sg13g2_nand3_1", "A", "B&C", "A-Y-B1C1", "slow_hot", SLOW_HOT_NAND3),
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "fast_cold", FAST_COLD_INV),
            arc_entry("sg13g2_nand3_1", "A", "B&C", "A-Y-B1C1", "fast_cold", FAST_COLD_NAND3),
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "slow_cold", SLOW_COLD_INV),
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "fast_hot", FAST_HOT_INV),
        ]
    return {
        "study": "global_local", "command": "abvar mc --sample ci", "date": "2026-12-20",
        "mission": "abvar/missions/reference.toml",
        "models": {"file": "build/models/global_local.lib", "section": "mos_tt_global_local"},
        "seeds": study_seeds(len(Z)), "samples": len(Z), "subset": "ci",
        "conditions": {case: dict(condition) for case, condition in CONDITIONS.items()},
        "plan": {"slow_hot": ["sg13g2_inv_8", "sg13g2_nand3_1"], "slow_cold": ["sg13g2_inv_8"],
                 "fast_cold": ["sg13g2_inv_8", "sg13g2_nand3_1"], "fast_hot": ["sg13g2_inv_8"]},
        "arcs": arcs,
    }


# Scale of each library's tables over the kit's. The mission corners show temperature inversion:
# slow_cold is slower than slow_hot, and fast_hot faster than fast_cold.
SCALES = {("late", "kit"): 1.0, ("late", "own"): 1.02, ("early", "kit"): 1.0, ("early", "own"): 0.98}
MISSION_SCALES = {"slow_hot": 0.95, "slow_cold": 1.05, "fast_cold": 0.9, "fast_hot": 0.85}


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    kit_folder = tmp_path / "kit"
    for case, check in coverage.CHECKS.items():
        corner = kit.corner(check.kit_corner)
        condition = CONDITIONS[case]
        write_library(kit_folder / f"{check.kit_corner}.lib", corner.vdd, corner.temp, SCALES[check.name, "kit"])
        write_library(folder / "lib" / f"abvar_sg13g2_{check.kit_corner}.lib", corner.vdd, corner.temp,
                      SCALES[check.name, "own"])
        write_library(folder / "lib" / f"abvar_sg13g2_{check.mission_corner}.lib", condition["vdd"],
                      condition["temp"], MISSION_SCALES[case])
    monkeypatch.setattr(kit, "kit_liberty", lambda name: kit_folder / f"{name}.lib")
    (folder / "mc.json").write_text(json.dumps(mc_content()))
    return folder


def libraries_of(build):
    return coverage.load_libraries(build)


def find(rows, **keys):
    found = [row for row in rows if all(row[key] == value for key, value in keys.items())]
    assert len(found) == 1, keys
    return found[0]


def test_compare_ratios(build):
    mc = coverage.read_mc(build / "mc.json")
    rows = coverage.compare(mc, libraries_of(build))
    assert len(rows) == 6 * 3 * 2 * 2

    row = find(rows, cell="sg13g2_nand3_1", condition="slow_hot", edge="fall", quantity="delay", point=0)
    table = table_value("cell_fall", 0.051, 0.015)
    assert row["mu_ns"] == pytest.approx(0.9 * table)
    assert row["sigma_ns"] == pytest.approx(0.045 * table)
    assert row["bound_ns"] == pytest.approx(1.035 * table)
    assert row["references"]["kit"]["table_ns"] == pytest.approx(table)
    assert row["references"]["kit"]["ratio"] == pytest.approx(1.035)
    assert row["references"]["own"]["ratio"] == pytest.approx(1.035 / 1.02)
    assert row["references"]["mission"]["ratio"] == pytest.approx(1.035 / 0.95)
    assert row["references"]["kit"]["bounded"] is False

    row = find(rows, cell="sg13g2_nand3_1", condition="fast_cold", edge="rise", quantity="delay", point=1)
    assert row["bound_ns"] == pytest.approx(1.1 * 0.97 * 0.85 * table_value("cell_rise", 0.45, 0.09))
    assert row["references"]["kit"]["ratio"] == pytest.approx(1.1 * 0.97 * 0.85)
    assert row["references"]["mission"]["ratio"] == pytest.approx(1.1 * 0.97 * 0.85 / 0.9)
    assert row["extrapolated"] is True

    row = find(rows, cell="sg13g2_nand3_1", condition="slow_hot", edge="rise", quantity="transition", point=2)
    assert row["references"]["kit"]["table_ns"] == pytest.approx(table_value("rise_transition", 1.8, 0.24))

    # the cases new to the mission: each against its own mission table
    row = find(rows, cell="sg13g2_inv_8", condition="slow_cold", edge="rise", quantity="delay", point=0)
    assert row["check"] == "late" and row["extrapolated"] is True
    assert row["references"]["kit"]["corner"] == "slow_1p08V_125C"
    assert row["references"]["mission"]["corner"] == "mission_slow_cold"
    assert row["references"]["kit"]["ratio"] == pytest.approx(0.95 * 1.15)
    assert row["references"]["mission"]["ratio"] == pytest.approx(0.95 * 1.15 / 1.05)

    row = find(rows, cell="sg13g2_inv_8", condition="fast_hot", edge="fall", quantity="delay", point=1)
    assert row["check"] == "early" and row["extrapolated"] is False
    assert row["references"]["own"]["corner"] == "fast_1p32V_m40C"
    assert row["references"]["mission"]["corner"] == "mission_fast_hot"
    assert row["references"]["own"]["ratio"] == pytest.approx(0.95 * 0.97 * 0.85 / 0.98)
    assert row["references"]["mission"]["ratio"] == pytest.approx(0.95 * 0.97 * 0.85 / 0.85)


@pytest.mark.parametrize("case, target, bounded", [
    ("slow_hot", 1.0001, False), ("slow_hot", 0.9999, True), ("slow_cold", 1.0001, False), ("slow_cold", 0.9999, True),
    ("fast_cold", 0.9999, False), ("fast_cold", 1.0001, True), ("fast_hot", 0.9999, False), ("fast_hot", 1.0001, True)])
def test_compare_just_past_one(tmp_path, case, target, bounded):
    # samples x and x + 0.02 give σ = 0.02/√2, so μ ± 3σ is set to target times the table
    table = 0.5
    step = 0.02
    sign = 1 if case.startswith("slow") else -1
    low = table * target - step / 2 - sign * 3 * step / math.sqrt(2)
    point = {"slew_ns": 0.45, "load_pf": 0.09}
    for edge in coverage.EDGES:
        point[edge] = {f"{quantity}_ns": [low, low + step] for quantity in coverage.QUANTITIES}
    arc = {"cell": "sg13g2_nand3_1", "pin": "A", "output": "Y", "when": "B&C", "label": "A-Y-B1C1",
           "condition": case, "points": [point]}
    library = libtables.Library(write_library(tmp_path / "constant.lib", 1.08, 125, constant=table))
    rows = coverage.compare({"arcs": [arc], "conditions": CONDITIONS}, {case: {"kit": library}})
    assert all(row["references"]["kit"]["ratio"] == pytest.approx(target, rel=1e-9) for row in rows)
    assert all(row["references"]["kit"]["bounded"] is bounded for row in rows)


def reference_row(case, point, ratio):
    check = coverage.CHECKS[case]
    return {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "condition": case, "check": check.name, "edge": "fall",
            "quantity": "delay", "point": point, "samples": 50, "slew_ns": 0.1 * (point + 1), "load_pf": 0.01,
            "references": {"mission": {"corner": check.mission_corner, "ratio": ratio,
                                       "bounded": check.bounded(ratio)}}}


@pytest.mark.parametrize("case, ratios, point", [
    ("slow_hot", (1.02, 1.05), 1), ("slow_hot", (1.05, 1.02), 0),
    ("slow_cold", (1.02, 1.05), 1), ("slow_cold", (1.05, 1.02), 0),
    ("fast_cold", (0.97, 0.93), 1), ("fast_cold", (0.93, 0.97), 0),
    ("fast_hot", (0.97, 0.93), 1), ("fast_hot", (0.93, 0.97), 0),
], ids=["slow_hot rising", "slow_hot falling", "slow_cold rising", "slow_cold falling",
        "fast_cold falling", "fast_cold rising", "fast_hot falling", "fast_hot rising"])
def test_worst_point_either_order(case, ratios, point):
    rows = [reference_row(case, index, ratio) for index, ratio in enumerate(ratios)]
    (entry,) = coverage.worst(rows)
    assert (entry["point"], entry["ratio"]) == (point, ratios[point])


def derate_rows(ratios):
    """Two arcs at each case, with the mission ratios given."""
    rows = []
    for case, pair in ratios.items():
        for index, ratio in enumerate(pair):
            row = reference_row(case, 0, ratio)
            row["label"] = f"arc{index}"
            rows.append(row)
    return rows


@pytest.mark.parametrize("ratios, expected", [
    ({"slow_hot": (0.98, 0.99), "slow_cold": (0.97, 0.995), "fast_cold": (1.01, 1.03), "fast_hot": (1.02, 1.005)},
     {"mission_slow_hot": 1.0, "mission_slow_cold": 1.0, "mission_fast_cold": 1.0, "mission_fast_hot": 1.0}),
    ({"slow_hot": (0.98, 1.04), "slow_cold": (1.06, 0.97), "fast_cold": (1.01, 0.96), "fast_hot": (0.95, 1.02)},
     {"mission_slow_hot": 1.04, "mission_slow_cold": 1.06, "mission_fast_cold": 0.96, "mission_fast_hot": 0.95}),
    ({"slow_hot": (1.04, 0.98), "slow_cold": (0.97, 1.06), "fast_cold": (0.96, 1.01), "fast_hot": (1.02, 0.95)},
     {"mission_slow_hot": 1.04, "mission_slow_cold": 1.06, "mission_fast_cold": 0.96, "mission_fast_hot": 0.95}),
], ids=["bounded", "unbounded", "unbounded, other order"])
def test_global_derates(ratios, expected):
    derates = coverage.global_derates(coverage.worst(derate_rows(ratios)))
    assert {corner: entry["derate"] for corner, entry in derates.items()} == expected
    for case, pair in ratios.items():
        worst_ratio = max(pair) if case.startswith("slow") else min(pair)
        assert derates[f"mission_{case}"]["worst_ratio"] == worst_ratio
        assert derates[f"mission_{case}"]["at"]["label"] == f"arc{pair.index(worst_ratio)}"


@pytest.mark.parametrize("case", ["slow_hot", "slow_cold", "fast_cold", "fast_hot"])
def test_global_derates_need_every_corner(case):
    ratios = {other: (1.0, 1.0) for other in ("slow_hot", "slow_cold", "fast_cold", "fast_hot") if other != case}
    with pytest.raises(coverage.CoverageError, match=f"no delay compared with mission_{case}"):
        coverage.global_derates(coverage.worst(derate_rows(ratios)))


def test_global_derates_take_only_mission_delays():
    rows = derate_rows({case: (1.0, 1.0) for case in ("slow_hot", "slow_cold", "fast_cold", "fast_hot")})
    for row in rows:
        if row["condition"] == "slow_cold":
            row["references"] = {"kit": dict(row["references"]["mission"], ratio=1.2, bounded=False)}
    with pytest.raises(coverage.CoverageError, match="no delay compared with mission_slow_cold"):
        coverage.global_derates(coverage.worst(rows))


def cell_rows(ratios):
    """One arc of each cell at each case, with the mission ratios given by case and cell."""
    rows = []
    for case, by_cell in ratios.items():
        for name, ratio in by_cell.items():
            row = reference_row(case, 0, ratio)
            row["cell"] = name
            rows.append(row)
    return rows


@pytest.mark.parametrize("first, second", [(1.04, 1.02), (1.02, 1.04)])
def test_cell_derates_each_cell_apart(first, second):
    ratios = {"slow_hot": {"sg13g2_buf_1": first, "sg13g2_nand3_1": second},
              "slow_cold": {"sg13g2_buf_1": 0.99, "sg13g2_nand3_1": second},
              "fast_cold": {"sg13g2_buf_1": 2 - first, "sg13g2_nand3_1": 2 - second},
              "fast_hot": {"sg13g2_buf_1": 1.01}}
    found = coverage.cell_derates(coverage.worst(cell_rows(ratios)))
    assert found["mission_slow_hot"] == {"sg13g2_buf_1": first, "sg13g2_nand3_1": second}
    assert found["mission_slow_cold"] == {"sg13g2_buf_1": 1.0, "sg13g2_nand3_1": second}
    assert found["mission_fast_cold"] == pytest.approx({"sg13g2_buf_1": 2 - first, "sg13g2_nand3_1": 2 - second})
    # a cell that did not run at a case has no derate there
    assert found["mission_fast_hot"] == {"sg13g2_buf_1": 1.0}


@pytest.mark.parametrize("ratios", [(1.03, 1.07), (1.07, 1.03)])
def test_cell_derates_take_the_worst_arc(ratios):
    rows = []
    for index, ratio in enumerate(ratios):
        row = reference_row("slow_cold", 0, ratio)
        row["label"] = f"arc{index}"
        rows.append(row)
    found = coverage.cell_derates(coverage.worst(rows))
    assert found["mission_slow_cold"] == {"sg13g2_nand3_1": 1.07}
    assert found["mission_slow_hot"] == {}


# Monte Carlo result

def test_read_mc_missing(tmp_path):
    with pytest.raises(coverage.CoverageError, match=r"mc.json missing \(run `abvar mc` first\)"):
        coverage.read_mc(tmp_path / "mc.json")


def edit_mc(content, change):
    change(content)
    return content


@pytest.mark.parametrize("change, message", [
    (lambda mc: mc["conditions"]["slow_hot"].update(temp="hot"),
     "slow_hot condition temp 'hot' is not a finite number"),
    (lambda mc: mc["conditions"]["fast_hot"].update(vdd=None), "fast_hot condition vdd None is not a finite number"),
    (lambda mc: mc["arcs"][0].update(condition="warm"), "is at condition 'warm'"),
    (lambda mc: mc["arcs"][0].update(condition="hot"), "is at condition 'hot'"),
    (lambda mc: mc["arcs"][1]["points"][2]["fall"]["delay_ns"].pop(), "point 2 fall delay_ns does not hold 5 samples"),
    (lambda mc: mc["arcs"][1]["points"][0]["rise"]["transition_ns"].__setitem__(3, None), "not a finite number"),
    (lambda mc: mc["arcs"][0]["points"][0].pop("rise"), "has no rise edge"),
    (lambda mc: mc["arcs"][0]["points"][1].update(load_pf=-0.1), "load_pf -0.1 is not a positive number"),
    (lambda mc: mc.update(samples=1), "samples 1 is not a whole number of at least 2"),
    (lambda mc: mc.pop("models"), "has no 'models'"),
    (lambda mc: mc["arcs"][3].pop("when"), "arc 3 has no 'when'"),
    (lambda mc: mc["arcs"][3].update(when=None), "arc 3 when None is not a string"),
    (lambda mc: mc["arcs"][3].update(when="B&&C"), "arc 3 .* when: cannot read function 'B&&C'"),
    (lambda mc: mc["arcs"].append(mc["arcs"][1]),
     r"arc 6 \(sg13g2_nand3_1 A-Y-B1C1\) appears twice at the slow_hot"),
    (lambda mc: mc.pop("subset"), "has no 'subset'"),
    (lambda mc: mc.pop("seeds"), "has no 'seeds'"),
    (lambda mc: mc["seeds"].pop("fast_cold"), "no seeds recorded at fast_cold"),
    (lambda mc: mc["seeds"]["slow_cold"].__setitem__(1, mc["seeds"]["slow_cold"][1] + 1),
     "seeds at slow_cold: seeds .* are not 5 samples"),
    (lambda mc: mc.update(seeds=1000), "seeds are not recorded by case"),
    (lambda mc: mc.update(subset="diagonal"), "subset 'diagonal' is not a known one"),
    (lambda mc: mc.update(subset=None), "subset None is not a known one"),
], ids=["slow_hot temp", "fast_hot vdd", "unknown condition", "old condition", "short", "null", "no edge",
        "negative load", "one sample", "no models", "no when", "when not text", "when garbled", "repeated arc",
        "no subset", "no seeds", "a case without seeds", "seeds past the count", "seeds not by case",
        "unknown subset", "null subset"])
def test_read_mc_refuses(tmp_path, change, message):
    path = tmp_path / "mc.json"
    path.write_text(json.dumps(edit_mc(mc_content(), change)))
    with pytest.raises(coverage.CoverageError, match=message) as caught:
        coverage.read_mc(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("case", ["slow_hot", "slow_cold", "fast_cold", "fast_hot"])
def test_read_mc_refuses_a_missing_condition(tmp_path, case):
    content = mc_content()
    del content["conditions"][case]
    path = tmp_path / "mc.json"
    path.write_text(json.dumps(content))
    with pytest.raises(coverage.CoverageError, match=f"has no {case} condition"):
        coverage.read_mc(path)


@pytest.mark.parametrize("case", ["slow_hot", "slow_cold", "fast_cold", "fast_hot"])
def test_read_mc_refuses_a_case_without_arcs(tmp_path, case):
    content = mc_content()
    content["arcs"] = [arc for arc in content["arcs"] if arc["condition"] != case]
    path = tmp_path / "mc.json"
    path.write_text(json.dumps(content))
    with pytest.raises(coverage.CoverageError, match=f"has no arc at the {case} condition"):
        coverage.read_mc(path)


@pytest.mark.parametrize("content", [b'{"arcs": [', b"\xff\xfe", b'{"samples": NaN}', b"[]"],
                         ids=["cut short", "binary", "not a result", "list"])
def test_read_mc_garbled(tmp_path, content):
    path = tmp_path / "mc.json"
    path.write_bytes(content)
    with pytest.raises(coverage.CoverageError, match="mc.json"):
        coverage.read_mc(path)


# the stage

def test_run(build, tmp_path):
    report = tmp_path / "coverage.md"
    content = coverage.run(build, report=report, command="abvar coverage --sample ci")
    assert content == json.loads((build / "coverage.json").read_text())

    assert content["mc"]["command"] == "abvar mc --sample ci"
    assert content["mc"]["seeds"] == study_seeds(5)
    assert {case: condition["extrapolated"] for case, condition in content["conditions"].items()} == {
        "slow_hot": False, "slow_cold": True, "fast_cold": True, "fast_hot": False}
    assert content["libraries"]["slow_cold"]["mission"].endswith("abvar_sg13g2_mission_slow_cold.lib")
    assert content["libraries"]["slow_cold"]["kit"].endswith("slow_1p08V_125C.lib")
    assert content["libraries"]["fast_hot"]["own"].endswith("abvar_sg13g2_fast_1p32V_m40C.lib")

    # G takes μ ± kσ, k of five samples (tested apart). Transitions stay out: nand3_1's rise transition
    # reaches 2.3/0.95 of mission_slow_hot and its fall transition at fast_cold 0.17/0.9 of
    # mission_fast_cold. The point value of the smallest early delay ratio at fast_cold is
    # 1.1·0.97·0.85/0.9 > 1, and its tolerance bound lies below 1.
    factor = coverage.tolerance_factor(len(Z))
    late, early = 1 + 0.05 * factor, 1 - 0.05 * factor
    assert content["global_derates"] == {
        "mission_slow_hot": pytest.approx(0.9 * late / 0.95),
        "mission_slow_cold": pytest.approx(0.95 * late / 1.05),
        "mission_fast_cold": pytest.approx(1.1 * 0.97 * early / 0.9),
        "mission_fast_hot": pytest.approx(0.95 * 0.97 * early / 0.85),
    }
    assert content["global_derate_sources"]["mission_fast_cold"]["point_ratio"] == pytest.approx(1.1 * 0.97 * 0.85 / 0.9)

    found = {(item["cell"], item["condition"], item["edge"], item["reference"]): item
             for item in content["findings"]}
    assert set(found) == {
        ("sg13g2_nand3_1", "slow_hot", "fall", "kit"),
        ("sg13g2_nand3_1", "slow_hot", "fall", "mission"),
        ("sg13g2_nand3_1", "fast_cold", "rise", "kit"),
        ("sg13g2_inv_8", "slow_cold", "rise", "kit"),
        ("sg13g2_inv_8", "slow_cold", "rise", "mission"),
        ("sg13g2_inv_8", "fast_hot", "fall", "kit"),
        ("sg13g2_inv_8", "fast_hot", "fall", "mission"),
    }
    kit_late = found["sg13g2_nand3_1", "slow_hot", "fall", "kit"]
    assert (kit_late["check"], kit_late["point"], kit_late["ratio"], kit_late["derate"]) == (
        "late", 0, pytest.approx(1.035), pytest.approx(1.035))
    assert kit_late["own"]["ratio"] == pytest.approx(1.035 / 1.02)
    kit_early = found["sg13g2_nand3_1", "fast_cold", "rise", "kit"]
    assert (kit_early["check"], kit_early["point"], kit_early["ratio"]) == ("early", 1, pytest.approx(1.1 * 0.97 * 0.85))
    assert "own" not in found["sg13g2_nand3_1", "slow_hot", "fall", "mission"]
    cold_late = found["sg13g2_inv_8", "slow_cold", "rise", "kit"]
    assert (cold_late["check"], cold_late["point"], cold_late["ratio"], cold_late["extrapolated"]) == (
        "late", 0, pytest.approx(0.95 * 1.15), True)
    assert cold_late["own"]["ratio"] == pytest.approx(0.95 * 1.15 / 1.02)
    hot_early = found["sg13g2_inv_8", "fast_hot", "fall", "mission"]
    assert (hot_early["check"], hot_early["point"], hot_early["corner"], hot_early["ratio"]) == (
        "early", 1, "mission_fast_hot", pytest.approx(0.95 * 0.97))

    # mission tables scaled 1.05 at slow_cold over 0.95 at slow_hot, 0.9 at fast_cold over 0.85 at fast_hot
    ends = content["span_ends"]
    assert len(ends) == 2 * (3 + 1) * 2
    assert {(row["check"], row["end"]) for row in ends} == {("late", "cold"), ("early", "hot")}
    assert all(point["ratio"] == pytest.approx(1.05 / 0.95 if row["check"] == "late" else 0.9 / 0.85)
               for row in ends for point in row["points"])

    text = report.read_text()
    first = text.splitlines()[0]
    seeds = ", ".join(f"{first} to {last} at {case}" for case, (first, last) in study_seeds(5).items())
    for part in ("abvar coverage --sample ci", "`abvar mc --sample ci` of 2026-12-20", f"seeds {seeds}",
                 "5 samples", "build/models/global_local.lib section mos_tt_global_local", "Generated"):
        assert part in first
    assert text.index("## Temperature inversion") < text.index("## Method") < text.index("## Findings")
    assert ("At Vdd min, between slow_cold (1.08 V, -55 °C, extrapolated) and slow_hot (1.08 V, 116.2 °C), the "
            "cold start is the late case of 8 of 8 arc edges at every point and of 0 more at some points, and the "
            "hot die of 0 at every point.") in text
    assert ("At Vdd max, between fast_cold (1.32 V, -55 °C, extrapolated) and fast_hot (1.32 V, 127.7 °C), the "
            "hot die is the early case of 8 of 8 arc edges at every point and of 0 more at some points, and the "
            "cold start of 0 at every point.") in text
    assert ("Late checks take μ + 3σ at both slow conditions, slow_hot (1.08 V, 116.2 °C) and slow_cold "
            "(1.08 V, -55 °C, extrapolated), against the slow_1p08V_125C table") in text
    assert ("Early checks take μ − 3σ at both fast conditions, fast_cold (1.32 V, -55 °C, extrapolated) and "
            "fast_hot (1.32 V, 127.7 °C), against fast_1p32V_m40C") in text

    findings_rows = [line for line in text.split("## Findings")[1].split("## Global derates")[0].splitlines()
                     if line.startswith("| sg13g2_")]
    assert len(findings_rows) == 7
    for line in findings_rows:
        edge = line.split(" | ")[2]
        assert ("lacks global pmos muew" in line) == (edge == "rise")
    assert [line.split(" | ")[3] for line in findings_rows] == [
        "late, slow_hot", "late, slow_hot", "early, fast_cold (extrapolated)", "late, slow_cold (extrapolated)",
        "late, slow_cold (extrapolated)", "early, fast_hot", "early, fast_hot"]
    factor = coverage.tolerance_factor(len(Z))
    late, early = 1 + 0.05 * factor, 1 - 0.05 * factor
    for line in (f"| mission_slow_hot | late | {0.9 * late / 0.95:.4f} | {0.9 * late / 0.95:.4f} | 1.0895 |",
                 f"| mission_slow_cold | late | {0.95 * late / 1.05:.4f} | {0.95 * late / 1.05:.4f} | 1.0405 |",
                 f"| mission_fast_cold | early | {1.1 * 0.97 * early / 0.9:.4f} | {1.1 * 0.97 * early / 0.9:.4f} "
                 "| 1.0077 |",
                 f"| mission_fast_hot | early | {0.95 * 0.97 * early / 0.85:.4f} | "
                 f"{0.95 * 0.97 * early / 0.85:.4f} | 0.9215 |"):
        assert line in text
    assert f"(k is {factor:.3f} at the study's 5 samples)" in text
    assert f"(k is {factor:.3f} at 5). " in text
    assert "No point took more samples than the study's." in text
    assert "| mission_slow_hot | late | " in text and " | 5 | sg13g2_nand3_1 A-Y-B1C1 fall, 0.051 ns, 0.015 pF |" in text
    # each cell's own derate is its tolerance bound too
    assert f"| mission_slow_hot | sg13g2_nand3_1 | {0.9 * late / 0.95:.4f} |" in text
    assert f"| mission_fast_hot | sg13g2_inv_8 | {0.95 * 0.97 * early / 0.85:.4f} |" in text
    every = [line for line in text.split("## Every arc")[1].splitlines() if line.startswith("| sg13g2_")]
    assert len(every) == 6 * 2


@pytest.mark.parametrize("corner", ["mission_slow_hot", "mission_slow_cold", "mission_fast_cold",
                                    "mission_fast_hot"])
def test_run_missing_liberty(build, corner):
    (build / "lib" / f"abvar_sg13g2_{corner}.lib").unlink()
    with pytest.raises(libtables.TableError, match=f"Liberty file missing: .*abvar_sg13g2_{corner}.lib"):
        coverage.run(build, report=None)
    assert not (build / "coverage.json").exists()


def test_run_missing_mc(build):
    (build / "mc.json").unlink()
    with pytest.raises(coverage.CoverageError, match="mc.json missing"):
        coverage.run(build, report=None)


@pytest.mark.parametrize("name, vdd, temp, message", [
    ("abvar_sg13g2_mission_slow_hot.lib", 1.08, 110.0,
     "but the slow_hot condition of .*mc.json is at 1.08 V, 116.2 C"),
    ("abvar_sg13g2_mission_slow_cold.lib", 1.08, 116.2,
     "but the slow_cold condition of .*mc.json is at 1.08 V, -55 C"),
    ("abvar_sg13g2_mission_fast_cold.lib", 1.32, 127.7,
     "but the fast_cold condition of .*mc.json is at 1.32 V, -55 C"),
    ("abvar_sg13g2_mission_fast_hot.lib", 1.08, 127.7,
     "but the fast_hot condition of .*mc.json is at 1.32 V, 127.7 C"),
    ("abvar_sg13g2_slow_1p08V_125C.lib", 1.32, -40.0, "but slow_1p08V_125C is at 1.08 V, 125 C"),
], ids=["mission slow_hot", "mission slow_cold", "mission fast_cold", "mission fast_hot", "own"])
def test_run_refuses_other_condition(build, name, vdd, temp, message):
    write_library(build / "lib" / name, vdd, temp)
    with pytest.raises(coverage.CoverageError, match=f"{name} is at .*{message}"):
        coverage.run(build, report=None)


def test_run_point_outside_table(build):
    mc = mc_content()
    mc["arcs"][0]["points"][2]["load_pf"] = 2.5
    (build / "mc.json").write_text(json.dumps(mc))
    with pytest.raises(libtables.TableError, match="sg13g2_inv_8 timing from A cell_rise: load 2.5 is outside"):
        coverage.run(build, report=None)


@pytest.mark.parametrize("time_unit, load_unit, message", [
    ("1ps", "1, pf", 'time_unit "1ps" is not 1ns'),
    ("1ns", "1, ff", "capacitive_load_unit .* is not \\(1, pf\\)"),
    ("1ns", "1000, ff", "capacitive_load_unit .* is not \\(1, pf\\)"),
])
def test_library_in_other_units_refused(tmp_path, time_unit, load_unit, message):
    path = write_library(tmp_path / "units.lib", 1.08, 125.0, time_unit=time_unit, load_unit=load_unit)
    with pytest.raises(libtables.TableError, match=message):
        libtables.Library(path)


# ends of the temperature span

@pytest.mark.parametrize("check, cold_ns, hot_ns, end", [
    ("late", 0.12, 0.1, "cold"),
    ("late", 0.1, 0.12, "hot"),
    ("late", 0.1000001, 0.1, "cold"),
    ("late", 0.1, 0.1000001, "hot"),
    ("early", 0.12, 0.1, "hot"),
    ("early", 0.1, 0.12, "cold"),
    ("early", 0.1000001, 0.1, "hot"),
    ("early", 0.1, 0.1000001, "cold"),
    ("late", 0.1, 0.1, "either"),
    ("early", 0.1, 0.1, "either"),
])
def test_span_end_both_orders(check, cold_ns, hot_ns, end):
    assert coverage.span_end(check, cold_ns, hot_ns) == end


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), float("inf"), None, "0.1", True, [0.1]],
                         ids=["zero", "negative", "nan", "inf", "none", "text", "bool", "list"])
@pytest.mark.parametrize("side", ["cold", "hot"])
@pytest.mark.parametrize("check", ["late", "early"])
def test_span_end_refuses_a_delay_that_is_not_a_positive_number(check, side, value):
    cold_ns, hot_ns = (value, 0.1) if side == "cold" else (0.1, value)
    with pytest.raises(coverage.CoverageError, match="is not a positive number"):
        coverage.span_end(check, cold_ns, hot_ns)


@pytest.mark.parametrize("check", ["slow_hot", "typical", "", None])
def test_span_end_refuses_an_unknown_check(check):
    with pytest.raises(coverage.CoverageError, match="unknown check"):
        coverage.span_end(check, 0.12, 0.1)


# Four mission libraries of inv_8 whose every table is a + b·slew + c·load + d·slew·load at its grid points,
# so a table read at any point is that formula. At Vdd min, rise is slower cold and fall slower hot. At Vdd
# max, fall is faster hot, and rise is faster hot at light loads and faster cold at heavy ones.
SPAN_LIBRARIES = {case: CASES / f"span_mission_{case}.lib" for case in ("slow_hot", "slow_cold", "fast_cold",
                                                                        "fast_hot")}
SPAN_TABLES = {
    "slow_hot": {"cell_rise": (0.025, 0.18, 0.45, 0.01), "cell_fall": (0.024, 0.16, 0.42, 0.03)},
    "slow_cold": {"cell_rise": (0.030, 0.20, 0.50, 0.02), "cell_fall": (0.020, 0.15, 0.40, 0.01)},
    "fast_cold": {"cell_rise": (0.016, 0.10, 0.258, 0.004), "cell_fall": (0.014, 0.09, 0.22, 0.006)},
    "fast_hot": {"cell_rise": (0.012, 0.11, 0.26, 0.004), "cell_fall": (0.011, 0.085, 0.21, 0.003)},
}
# the review's point, then the global-and-local study's diagonal for inv_8 (2.4 pF at most)
SPAN_POINTS = [(0.174, 0.1), (0.051, 0.12), (0.45, 0.72), (1.8, 1.92)]


def span_delay(case, name, slew, load):
    a, b, c, d = SPAN_TABLES[case][name]
    return a + b * slew + c * load + d * slew * load


def span_libraries(paths=None):
    paths = dict(SPAN_LIBRARIES, **(paths or {}))
    return {case: {"mission": libtables.Library(path)} for case, path in paths.items()}


def test_span_libraries_read_as_their_formulas():
    libraries = span_libraries()
    for case in SPAN_LIBRARIES:
        tables = libraries[case]["mission"].tables("sg13g2_inv_8", "A", "Y")
        for name in ("cell_rise", "cell_fall"):
            assert len(set(np.ravel(tables[name].values))) == 9
            for slew, load in SPAN_POINTS:
                assert tables[name].at(slew, load) == pytest.approx(span_delay(case, name, slew, load), rel=1e-9)


def test_span_ends_by_hand():
    rows = coverage.span_ends(span_libraries(), "ci")
    by_key = {(row["check"], row["edge"]): row for row in rows}
    assert len(rows) == 4 and set(by_key) == {("late", "rise"), ("late", "fall"), ("early", "rise"),
                                              ("early", "fall")}
    assert {key: row["end"] for key, row in by_key.items()} == {
        ("late", "rise"): "cold", ("late", "fall"): "hot", ("early", "rise"): "both", ("early", "fall"): "hot"}
    assert [point["end"] for point in by_key["early", "rise"]["points"]] == ["hot", "hot", "cold", "cold"]

    for (check, edge), row in by_key.items():
        cold_case, hot_case = ("slow_cold", "slow_hot") if check == "late" else ("fast_cold", "fast_hot")
        assert (row["cell"], row["label"], row["cold"], row["hot"]) == (
            "sg13g2_inv_8", "A-Y", f"mission_{cold_case}", f"mission_{hot_case}")
        assert [(point["slew_ns"], point["load_pf"]) for point in row["points"]] == SPAN_POINTS
        assert [point["review"] for point in row["points"]] == [True, False, False, False]
        for point, (slew, load) in zip(row["points"], SPAN_POINTS):
            cold_ns = span_delay(cold_case, f"cell_{edge}", slew, load)
            hot_ns = span_delay(hot_case, f"cell_{edge}", slew, load)
            assert (point["cold_ns"], point["hot_ns"]) == (pytest.approx(cold_ns, rel=1e-9),
                                                           pytest.approx(hot_ns, rel=1e-9))
            assert point["ratio"] == pytest.approx(cold_ns / hot_ns, rel=1e-9)


def test_span_ends_swapped_libraries_swap_the_ends():
    swapped = span_libraries({"slow_cold": SPAN_LIBRARIES["slow_hot"], "slow_hot": SPAN_LIBRARIES["slow_cold"],
                              "fast_cold": SPAN_LIBRARIES["fast_hot"], "fast_hot": SPAN_LIBRARIES["fast_cold"]})
    ends = {(row["check"], row["edge"]): row["end"] for row in coverage.span_ends(swapped, "ci")}
    assert ends == {("late", "rise"): "hot", ("late", "fall"): "cold", ("early", "rise"): "both",
                    ("early", "fall"): "cold"}


def test_span_ends_full_subset_takes_every_point():
    rows = coverage.span_ends(span_libraries(), "full")
    assert all(len(row["points"]) == 1 + 9 for row in rows)


def test_span_ends_refuse_other_cells(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(SPAN_LIBRARIES["fast_hot"].read_text().replace("cell (sg13g2_inv_8)", "cell (sg13g2_nand3_1)"))
    with pytest.raises(coverage.CoverageError, match="hold other cells"):
        coverage.span_ends(span_libraries({"fast_hot": path}), "ci")


def test_span_ends_refuse_a_point_outside_a_table(tmp_path):
    path = tmp_path / "short.lib"
    text = SPAN_LIBRARIES["slow_cold"].read_text()
    assert 'index_2 ("0.001, 0.5, 2.4");' in text
    path.write_text(text.replace('index_2 ("0.001, 0.5, 2.4");', 'index_2 ("0.001, 0.5, 1.9");'))
    with pytest.raises(libtables.TableError, match="load 1.92 is outside"):
        coverage.span_ends(span_libraries({"slow_cold": path}), "ci")


def test_span_ends_refuse_an_unknown_subset():
    with pytest.raises(sampledecks.MonteCarloError, match="unknown point subset"):
        coverage.span_ends(span_libraries(), "diagonal")


def test_inversion_lines_by_hand():
    libraries = span_libraries()
    ends = coverage.span_ends(libraries, "ci")
    mc = {"conditions": {case: dict(condition) for case, condition in CONDITIONS.items()}}
    lines = coverage.inversion_lines(ends, mc, libraries, "ci")
    text = "\n".join(lines)
    assert lines[0] == "## Temperature inversion"
    assert "written by `none, tables made up for the test`" in text
    assert ("At Vdd min, between slow_cold (1.08 V, -55 °C, extrapolated) and slow_hot (1.08 V, 116.2 °C), the "
            "cold start is the late case of 1 of 2 arc edges at every point and of 0 more at some points, and the "
            "hot die of 1 at every point.") in text
    assert ("At Vdd max, between fast_cold (1.32 V, -55 °C, extrapolated) and fast_hot (1.32 V, 127.7 °C), the "
            "hot die is the early case of 1 of 2 arc edges at every point and of 1 more at some points, and the "
            "cold start of 0 at every point.") in text
    assert "therefore do not stand for the slowest and fastest cases" in text

    review = [line for line in lines if line.startswith("| sg13g2_inv_8 | A-Y |") and "0.174 ns, 0.1 pF" in line]
    assert len(review) == 2
    for line, edge in zip(review, ("rise", "fall")):
        cells_of_row = [cell.strip() for cell in line.strip("|").split("|")]
        slow = [span_delay(case, f"cell_{edge}", 0.174, 0.1) for case in ("slow_cold", "slow_hot")]
        fast = [span_delay(case, f"cell_{edge}", 0.174, 0.1) for case in ("fast_cold", "fast_hot")]
        assert cells_of_row[2] == edge
        assert [float(value) for value in cells_of_row[4:]] == [
            pytest.approx(1000 * slow[0], abs=0.005), pytest.approx(1000 * slow[1], abs=0.005),
            pytest.approx(slow[0] / slow[1], abs=5e-5), pytest.approx(1000 * fast[0], abs=0.005),
            pytest.approx(1000 * fast[1], abs=0.005), pytest.approx(fast[0] / fast[1], abs=5e-5)]

    def ratio_range(cold_case, hot_case, edge):
        ratios = [span_delay(cold_case, f"cell_{edge}", *point) / span_delay(hot_case, f"cell_{edge}", *point)
                  for point in SPAN_POINTS]
        return f"{min(ratios):.3f} to {max(ratios):.3f}"

    ends_table = [line for line in lines if line.startswith("| sg13g2_inv_8 | A-Y |") and line not in review]
    assert ends_table == [
        f"| sg13g2_inv_8 | A-Y | {edge} | {late} | {ratio_range('slow_cold', 'slow_hot', edge)} | {early} | "
        f"{ratio_range('fast_cold', 'fast_hot', edge)} |"
        for edge, late, early in (("rise", "cold", "both"), ("fall", "hot", "hot"))]


@pytest.mark.parametrize("scales, inverted", [
    ({"slow_hot": 0.95, "slow_cold": 0.9, "fast_cold": 0.85, "fast_hot": 0.9}, False),
    ({"slow_hot": 0.95, "slow_cold": 0.9, "fast_cold": 0.9, "fast_hot": 0.85}, True),
    ({"slow_hot": 0.95, "slow_cold": 1.0, "fast_cold": 0.85, "fast_hot": 0.9}, True),
], ids=["none", "faster hot at Vdd max", "slower cold at Vdd min"])
def test_inversion_lines_claim_only_what_the_tables_show(tmp_path, scales, inverted):
    libraries = {case: {"mission": libtables.Library(write_library(tmp_path / f"{case}.lib",
                                                                   CONDITIONS[case]["vdd"], CONDITIONS[case]["temp"],
                                                                   scale))}
                 for case, scale in scales.items()}
    ends = coverage.span_ends(libraries, "ci")
    mc = {"conditions": {case: dict(condition) for case, condition in CONDITIONS.items()}}
    text = "\n".join(coverage.inversion_lines(ends, mc, libraries, "ci"))
    assert ("therefore do not stand for the slowest and fastest cases" in text) is inverted
    assert ("No arc edge is slower cold at Vdd min or faster hot at Vdd max" in text) is not inverted


# the library's cells and header

def test_library_cell_names(tables):
    assert tables.cell_names() == ["sg13g2_xor2_1", "sg13g2_nand3_1"]
    assert libtables.Library(SPAN_LIBRARIES["slow_hot"]).cell_names() == ["sg13g2_inv_8"]


def test_library_header():
    library = libtables.Library(SPAN_LIBRARIES["fast_cold"])
    assert library.header("Command") == "none, tables made up for the test"
    assert library.header("Seeds") is None


def test_library_header_without_the_key(tables):
    assert tables.header("Command") is None


def test_library_without_a_header(tmp_path):
    path = tmp_path / "bare.lib"
    text = SPAN_LIBRARIES["fast_cold"].read_text()
    path.write_text(text[text.index("library ("):])
    assert libtables.Library(path).header("Command") is None


def test_library_header_ends_with_its_comment(tmp_path):
    path = tmp_path / "later.lib"
    text = SPAN_LIBRARIES["fast_cold"].read_text().replace(" * Command: none, tables made up for the test\n", "")
    path.write_text(text.replace("  delay_model : table_lookup;", "  /* Command: not the header */\n"
                                                                  "  delay_model : table_lookup;"))
    assert libtables.Library(path).header("Command") is None


@pytest.mark.parametrize("unnamed", ["slow_hot", "fast_cold"])
def test_inversion_lines_need_the_command_of_every_mission_library(tmp_path, unnamed):
    libraries = {case: {"mission": libtables.Library(write_library(tmp_path / f"{case}.lib", condition["vdd"],
                                                                   condition["temp"], command=case != unnamed))}
                 for case, condition in CONDITIONS.items()}
    ends = coverage.span_ends(libraries, "ci")
    mc = {"conditions": {case: dict(condition) for case, condition in CONDITIONS.items()}}
    with pytest.raises(coverage.CoverageError, match=f"{unnamed}.lib names no command"):
        coverage.inversion_lines(ends, mc, libraries, "ci")


@pytest.mark.parametrize("left_out", ["slow_cold", "fast_hot"])
def test_span_ends_need_every_mission_library(tmp_path, left_out):
    libraries = {case: {"mission": libtables.Library(write_library(tmp_path / f"{case}.lib", condition["vdd"],
                                                                   condition["temp"]))}
                 for case, condition in CONDITIONS.items() if case != left_out}
    with pytest.raises(coverage.CoverageError, match=f"no mission library of the {left_out} case"):
        coverage.span_ends(libraries, "ci")


# G's tolerance bound

# the standard normal quantile of the 80% confidence
Z_80 = 0.8416212


def natrella(samples, share_sigmas=3.0, confidence_z=Z_80):
    """The closed-form approximation of the one-sided normal tolerance factor (Natrella)."""
    a = 1 - confidence_z ** 2 / (2 * (samples - 1))
    b = share_sigmas ** 2 - confidence_z ** 2 / samples
    return (share_sigmas + (share_sigmas ** 2 - a * b) ** 0.5) / a


@pytest.mark.parametrize("samples", [50, 200])
def test_tolerance_factor_against_the_closed_form(samples):
    assert coverage.tolerance_factor(samples) == pytest.approx(natrella(samples), rel=0.01)


def confidence_by_integral(samples, factor):
    """P(μ - kσ <= -3) for n standard normal samples, as an integral over the chi-square law of σ."""
    from scipy import integrate, stats

    dof = samples - 1

    def integrand(chi_square):
        sigma = math.sqrt(chi_square / dof)
        return stats.norm.cdf(math.sqrt(samples) * (factor * sigma - 3.0)) * stats.chi2.pdf(chi_square, dof)

    value, _ = integrate.quad(integrand, 0, stats.chi2.ppf(1 - 1e-12, dof), limit=200)
    return value


@pytest.mark.parametrize("samples", [30, 50, 200])
def test_tolerance_factor_reaches_its_confidence_by_integral(samples):
    assert confidence_by_integral(samples, coverage.tolerance_factor(samples)) == pytest.approx(
        coverage.COVER_CONFIDENCE, abs=1e-4)


def test_tolerance_factor_at_the_point_count_stands_for_five_percent_more_sigma():
    # at 200 samples G stands for 1.05 times the point's sigma, at 50 for about 1.11 times
    assert coverage.tolerance_factor(200) / 3 == pytest.approx(1.05, abs=0.001)
    assert coverage.tolerance_factor(50) / 3 == pytest.approx(1.108, abs=0.001)


def test_tolerance_factor_covers_the_three_sigma_point_at_its_confidence():
    # a second computation: how often μ - kσ of 50 normal samples lies at or below -3
    generator = np.random.default_rng(31)
    draws = generator.standard_normal((40000, 50))
    bounds = draws.mean(axis=1) - coverage.tolerance_factor(50) * draws.std(axis=1, ddof=1)
    share = float(np.mean(bounds <= -3.0))
    assert share == pytest.approx(coverage.COVER_CONFIDENCE, abs=0.006)
    # the point value covers it about half the time
    plain = float(np.mean(draws.mean(axis=1) - 3 * draws.std(axis=1, ddof=1) <= -3.0))
    assert plain < 0.6


def test_tolerance_factor_falls_with_the_count():
    assert coverage.tolerance_factor(50) > coverage.tolerance_factor(51) > coverage.tolerance_factor(200) > 3


@pytest.mark.parametrize("samples", [1, 0, 2.0, True, "50", None])
def test_tolerance_factor_refuses_a_bad_count(samples):
    with pytest.raises(coverage.CoverageError, match="no tolerance bound"):
        coverage.tolerance_factor(samples)


def covered_row(case, label, ratio, covered):
    row = reference_row(case, 0, ratio)
    row["label"] = label
    row["references"]["mission"]["covered_ratio"] = covered
    return row


@pytest.mark.parametrize("case", ["slow_hot", "slow_cold", "fast_cold", "fast_hot"])
@pytest.mark.parametrize("swap", [False, True], ids=["in order", "swapped"])
def test_global_derate_takes_the_tolerance_bound(case, swap):
    # arc0 has the worse point value, arc1 the worse tolerance bound (a wider spread)
    late = case.startswith("slow")
    first = covered_row(case, "arc0", 1.10 if late else 0.90, 1.15 if late else 0.85)
    second = covered_row(case, "arc1", 1.08 if late else 0.92, 1.20 if late else 0.80)
    rows = [second, first] if swap else [first, second]
    others = [covered_row(other, "arc0", 1.0, 1.0) for other in coverage.CHECKS if other != case]
    derates = coverage.global_derates(coverage.worst(rows + others, "covered_ratio"))
    entry = derates[coverage.CHECKS[case].mission_corner]
    assert entry["derate"] == (1.20 if late else 0.80)
    assert entry["at"]["label"] == "arc1"
    assert entry["point_ratio"] == (1.08 if late else 0.92)
    by_cell = coverage.cell_derates(coverage.worst(rows + others, "covered_ratio"))
    assert by_cell[coverage.CHECKS[case].mission_corner]["sg13g2_nand3_1"] == (1.20 if late else 0.80)
    # the findings still take the point value
    (found,) = [entry for entry in coverage.worst(rows) if entry["condition"] == case and entry["label"] == "arc0"]
    assert found["ratio"] == (1.10 if late else 0.90)


# the point that sets G, on the plan's point count

POINT_PLAN = sampleplan.plan("ci")
POINT_COUNT = POINT_PLAN.count("global_point")


def study_value(mc, case, cell_name, label, index, edge, quantity, sample):
    arc = next(arc for arc in mc["arcs"]
               if arc["condition"] == case and arc["cell"] == cell_name and arc["label"] == label)
    return arc["points"][index][edge][f"{quantity}_ns"][sample]


def added_value(first, seed):
    """A made-up figure of an added seed, spread around the study's first one."""
    return first * (1 + 0.02 * ((seed * 7) % 11 - 5))


@pytest.fixture
def fake_decks(monkeypatch):
    """Point decks that give the study's own figures at its first seed and made-up ones at the rest.
    `state["off"]` makes the deck at the study's first seed give another figure."""
    state = {"ran": [], "off": False}

    def sample_job(build, cell, corner, point_list, seed, index, models, transient, stage="mc", repeat=True, **options):
        assert repeat is False and len(point_list) == 1 and transient == sampledecks.GLOBAL_TRANSIENT
        return spice.Job(stage, cell.name, corner.name, f"sample{index:03d}", "arc.sp",
                         {"seed": seed, "point": point_list[0], "models": models}, ())

    def run_jobs(stage, jobs, build, workers=None, progress=True, seconds=None):
        state["ran"] += jobs
        for job in jobs:
            seconds[job.key] = 0.5
        return {job.key: {"seed": job.context["seed"]} for job in jobs}

    def collect(build, jobs, results, cases, point_sets, signed_delays=False):
        (case,) = cases
        mc = json.loads((build / "mc.json").read_text())
        first_seed = mc["seeds"][case][0]
        entries = []
        for arc in mc["arcs"]:
            if arc["condition"] != case or arc["cell"] != jobs[0].cell:
                continue
            (point,) = point_sets[arc["cell"]]
            index = [(item["slew_ns"], item["load_pf"]) for item in arc["points"]].index(point)
            found = {"slew_ns": point[0], "load_pf": point[1]}
            for edge in coverage.EDGES:
                found[edge] = {}
                for quantity in coverage.QUANTITIES:
                    first = study_value(mc, case, arc["cell"], arc["label"], index, edge, quantity, 0)
                    values = []
                    for job in jobs:
                        seed = results[job.key]["seed"]
                        if seed == first_seed:
                            values.append(first * (1.001 if state["off"] else 1.0))
                        else:
                            values.append(added_value(first, seed))
                    found[edge][f"{quantity}_ns"] = values
            entries.append({"cell": arc["cell"], "label": arc["label"], "condition": case, "points": [found]})
        return entries

    monkeypatch.setattr(sampledecks, "sample_job", sample_job)
    monkeypatch.setattr(spice, "run_jobs", run_jobs)
    monkeypatch.setattr(sampledecks, "collect", collect)
    return state


def point_build(build, **changes):
    models = build / "models.lib"
    models.write_text("* made up\n")
    content = mc_content()
    content.update({"transient": sampledecks.GLOBAL_TRANSIENT.label,
                    "models": {"file": str(models), "section": "mos_tt_global_local"}})
    content.update(changes)
    (build / "mc.json").write_text(json.dumps(content))
    return build


def test_run_values_each_G_on_the_point_count(build, fake_decks, tmp_path):
    point_build(build)
    report = tmp_path / "coverage.md"
    content = coverage.run(build, report=report, command="abvar coverage --sample ci", seeding=POINT_PLAN)
    mc = json.loads((build / "mc.json").read_text())

    # the chosen point of each corner, its deck at the study's first seed and the added seeds
    assert [(item["case"], item["cell"], item["point"]) for item in content["points"]] == [
        ("slow_hot", "sg13g2_nand3_1", 0), ("slow_cold", "sg13g2_inv_8", 0), ("fast_cold", "sg13g2_nand3_1", 1),
        ("fast_hot", "sg13g2_inv_8", 1)]
    assert len(fake_decks["ran"]) == 4 * (POINT_COUNT - len(Z) + 1)
    for item in content["points"]:
        first = POINT_PLAN.first("global_local", item["case"])
        assert item["seeds"] == [first + len(Z), first + POINT_COUNT - 1]
        assert (item["check_seed"], item["samples"], item["decks"]) == (first, POINT_COUNT, POINT_COUNT - len(Z) + 1)

    # G of mission_slow_hot by hand: nand3_1 A falling at point 0 over its 200 samples
    source = content["global_derate_sources"]["mission_slow_hot"]
    assert (source["at"]["cell"], source["at"]["edge"], source["at"]["point"], source["samples"]) == (
        "sg13g2_nand3_1", "fall", 0, POINT_COUNT)
    studied = study_value(mc, "slow_hot", "sg13g2_nand3_1", "A-Y-B1C1", 0, "fall", "delay", slice(None))
    seeds = POINT_PLAN.seeds("global_local", "slow_hot", POINT_COUNT)[len(Z):]
    values = np.array(studied + [added_value(studied[0], seed) for seed in seeds])
    slew, load = POINTS["sg13g2_nand3_1"][0]
    table = table_value("cell_fall", slew, load, MISSION_SCALES["slow_hot"])
    mu, sigma = values.mean(), values.std(ddof=1)
    assert content["global_derates"]["mission_slow_hot"] == pytest.approx(
        max(1.0, (mu + coverage.tolerance_factor(POINT_COUNT) * sigma) / table), rel=1e-9)
    assert source["point_ratio"] == pytest.approx((mu + 3 * sigma) / table, rel=1e-9)
    # the cell that sets G takes G
    assert content["global_derates_by_cell"]["mission_slow_hot"]["sg13g2_nand3_1"] == content["global_derates"][
        "mission_slow_hot"]
    # every arc of the cell at that point holds the point count, and no other point does
    rows = [row for row in content["comparisons"] if row["condition"] == "slow_hot" and row["cell"] == "sg13g2_nand3_1"]
    assert {row["samples"] for row in rows if row["point"] == 0} == {POINT_COUNT}
    assert {row["samples"] for row in rows if row["point"] != 0} == {len(Z)}

    added = json.loads((build / coverage.POINT_RESULT).read_text())
    assert added["transient"] == sampledecks.GLOBAL_TRANSIENT.label
    assert [len(arc["fall"]["delay_ns"]) for item in added["points"] for arc in item["arcs"]] == [
        POINT_COUNT - len(Z)] * 4
    text = report.read_text()
    assert "The points that set G took more samples: sg13g2_nand3_1 at slow_hot at 0.051 ns, 0.015 pF" in text
    assert "(k is 3.150 at 200)" in text


def test_run_with_every_G_point_at_the_count_adds_no_deck(build, fake_decks):
    point_build(build)
    content = coverage.run(build, report=None, seeding=sampleplan.plan("full", samples=len(Z)))
    assert content["points"] == [] and fake_decks["ran"] == []
    assert not (build / coverage.POINT_RESULT).exists()


def test_run_refuses_a_point_deck_that_draws_otherwise(build, fake_decks):
    point_build(build)
    fake_decks["off"] = True
    with pytest.raises(coverage.CoverageError, match="alone gives .* at seed 100000, where the study gave"):
        coverage.run(build, report=None, seeding=POINT_PLAN)
    assert not (build / "coverage.json").exists()


def test_run_refuses_study_seeds_off_the_start_of_the_range(build, fake_decks):
    seeds = study_seeds(len(Z))
    seeds["fast_cold"] = [seeds["fast_cold"][0] + 1, seeds["fast_cold"][1] + 1]
    point_build(build, seeds=seeds)
    with pytest.raises(coverage.CoverageError, match="seeds at fast_cold .* are not the first of the plan's range"):
        coverage.run(build, report=None, seeding=POINT_PLAN)


@pytest.mark.parametrize("transient", [spice.TRANSIENT.label, None], ids=["nldm step", "none"])
def test_run_refuses_a_study_at_another_step(build, fake_decks, transient):
    point_build(build, transient=transient)
    with pytest.raises(coverage.CoverageError, match="so its points cannot take more samples"):
        coverage.run(build, report=None, seeding=POINT_PLAN)


def test_run_refuses_a_study_whose_models_are_gone(build, fake_decks):
    point_build(build, models={"file": str(build / "gone.lib"), "section": "mos_tt_global_local"})
    with pytest.raises(coverage.CoverageError, match="gone.lib are gone"):
        coverage.run(build, report=None, seeding=POINT_PLAN)


def point_derates(samples):
    return {check.mission_corner: {"samples": samples, "at": {"cell": "sg13g2_nand3_1", "point": 1, "slew_ns": 0.45,
                                                              "load_pf": 0.09}}
            for check in coverage.CHECKS.values()}


@pytest.mark.parametrize("samples, targets", [(199, 4), (200, 0), (201, 0), (50, 4)])
def test_point_targets_below_the_count(samples, targets):
    assert len(coverage.point_targets(point_derates(samples), 200)) == targets


def settle_rows(case_values):
    """Rows of nand3_1 at every case: A and B falling at point 0 with the given covered ratios, and a
    further-out ratio at point 1."""
    rows = []
    for check in coverage.CHECKS.values():
        values = case_values.get(check.condition, (1.0, 1.0))
        for label, value in zip(("A-Y-B1C1", "B-Y-A1C1"), values):
            row = covered_row(check.condition, label, 1.0, value)
            row["samples"] = 200
            rows.append(row)
        row = covered_row(check.condition, "C-Y-A1B1", 1.0, 5.0 if check.name == "late" else 0.2)
        row["point"] = 1
        rows.append(row)
    return rows


@pytest.mark.parametrize("case, covered, derate, label", [
    ("slow_hot", (1.02, 1.03), 1.03, "B-Y-A1C1"), ("slow_hot", (1.03, 1.02), 1.03, "A-Y-B1C1"),
    ("slow_cold", (0.98, 0.99), 1.0, "B-Y-A1C1"),
    ("fast_cold", (0.98, 0.97), 0.97, "B-Y-A1C1"), ("fast_cold", (0.97, 0.98), 0.97, "A-Y-B1C1"),
    ("fast_hot", (1.01, 1.02), 1.0, "A-Y-B1C1")])
def test_settle_takes_the_worst_arc_at_the_chosen_point(case, covered, derate, label):
    check = coverage.CHECKS[case]
    derates = {other.mission_corner: {"derate": 9.0, "samples": 50,
                                      "at": {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "edge": "fall",
                                             "point": 0}}
               for other in coverage.CHECKS.values()}
    by_cell = {other.mission_corner: {"sg13g2_nand3_1": 9.0, "sg13g2_buf_1": 1.0} for other in coverage.CHECKS.values()}
    coverage.settle(derates, by_cell, settle_rows({case: covered}))
    entry = derates[check.mission_corner]
    # the worst arc at the chosen point, not the further one at another point
    worst = max(covered) if check.name == "late" else min(covered)
    assert (entry["derate"], entry["worst_ratio"], entry["samples"]) == (derate, worst, 200)
    assert (entry["at"]["label"], entry["at"]["point"]) == (label, 0)
    assert by_cell[check.mission_corner] == {"sg13g2_nand3_1": derate, "sg13g2_buf_1": 1.0}


def test_settle_needs_the_chosen_point():
    derates = {check.mission_corner: {"samples": 50, "at": {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1",
                                                            "edge": "fall", "point": 2}}
               for check in coverage.CHECKS.values()}
    rows = [covered_row(check.condition, "A-Y-B1C1", 1.0, 1.0) for check in coverage.CHECKS.values()]
    with pytest.raises(coverage.CoverageError, match="no comparison at the point that sets G of mission_slow_hot"):
        coverage.settle(derates, {}, rows)
