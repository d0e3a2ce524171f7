"""Tests of the coverage stage."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from abvar import coverage, kit, libtables, sampledecks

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


def test_bounds():
    assert coverage.LATE.bound(1.0, 0.1) == pytest.approx(1.3)
    assert coverage.EARLY.bound(1.0, 0.1) == pytest.approx(0.7)


@pytest.mark.parametrize("check, ratio, bounded", [
    (coverage.LATE, 1.0001, False),
    (coverage.LATE, 0.9999, True),
    (coverage.LATE, 1.0, True),
    (coverage.EARLY, 0.9999, False),
    (coverage.EARLY, 1.0001, True),
    (coverage.EARLY, 1.0, True),
])
def test_bounded_either_side_of_one(check, ratio, bounded):
    assert check.bounded(ratio) is bounded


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


def write_library(path, vdd, temp, scale=1.0, constant=None, time_unit="1ns", load_unit="1, pf"):
    lines = [f"library (test_{path.stem}) {{", "  delay_model : table_lookup;",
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


HOT = {"vdd": 1.08, "temp": 116.2, "extrapolated": False}
COLD = {"vdd": 1.32, "temp": -55.0, "extrapolated": True}

# late: the fall delay of nand3_1 A reaches 0.9·1.15 = 1.035 of the kit's slow table
HOT_NAND3 = {("delay", "rise"): 0.8, ("delay", "fall"): 0.9,
             ("transition", "rise"): 2.0, ("transition", "fall"): 0.5}
HOT_INV = {("delay", "rise"): 0.7, ("delay", "fall"): 0.75,
           ("transition", "rise"): 0.5, ("transition", "fall"): 0.5}
# early: the rise delay of nand3_1 A falls to 1.1·0.85 = 0.935 of the kit's fast table
COLD_NAND3 = {("delay", "rise"): 1.1, ("delay", "fall"): 1.25,
              ("transition", "rise"): 1.5, ("transition", "fall"): 0.2}
COLD_INV = {("delay", "rise"): 1.3, ("delay", "fall"): 1.25,
            ("transition", "rise"): 1.5, ("transition", "fall"): 1.5}


def mc_content(arcs=None):
    if arcs is None:
        arcs = [
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "hot", HOT_INV),
            arc_entry("sg13g2_nand3_1", "A", "B&C", "A-Y-B1C1", "hot", HOT_NAND3),
            arc_entry("sg13g2_inv_8", "A", "", "A-Y", "cold", COLD_INV),
            arc_entry("sg13g2_nand3_1", "A", "B&C", "A-Y-B1C1", "cold", COLD_NAND3),
        ]
    return {
        "study": "global_local", "command": "abvar mc --sample ci", "date": "2026-12-20",
        "mission": "abvar/missions/reference.toml",
        "models": {"file": "build/models/global_local.lib", "section": "mos_tt_global_local"},
        "seed_base": 1000, "samples": len(Z), "subset": "ci",
        "conditions": {"hot": dict(HOT), "cold": dict(COLD)},
        "arcs": arcs,
    }


# scale of each library's tables over the kit's
SCALES = {("late", "kit"): 1.0, ("late", "own"): 1.02, ("late", "mission"): 0.95,
          ("early", "kit"): 1.0, ("early", "own"): 0.98, ("early", "mission"): 0.9}


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    kit_folder = tmp_path / "kit"
    for check in coverage.CHECKS.values():
        corner = kit.corner(check.kit_corner)
        condition = HOT if check.name == "late" else COLD
        write_library(kit_folder / f"{check.kit_corner}.lib", corner.vdd, corner.temp, SCALES[check.name, "kit"])
        write_library(folder / "lib" / f"abvar_sg13g2_{check.kit_corner}.lib", corner.vdd, corner.temp,
                      SCALES[check.name, "own"])
        write_library(folder / "lib" / f"abvar_sg13g2_{check.mission_corner}.lib", condition["vdd"],
                      condition["temp"], SCALES[check.name, "mission"])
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
    assert len(rows) == 4 * 3 * 2 * 2

    row = find(rows, cell="sg13g2_nand3_1", check="late", edge="fall", quantity="delay", point=0)
    table = table_value("cell_fall", 0.051, 0.015)
    assert row["mu_ns"] == pytest.approx(0.9 * table)
    assert row["sigma_ns"] == pytest.approx(0.045 * table)
    assert row["bound_ns"] == pytest.approx(1.035 * table)
    assert row["references"]["kit"]["table_ns"] == pytest.approx(table)
    assert row["references"]["kit"]["ratio"] == pytest.approx(1.035)
    assert row["references"]["own"]["ratio"] == pytest.approx(1.035 / 1.02)
    assert row["references"]["mission"]["ratio"] == pytest.approx(1.035 / 0.95)
    assert row["references"]["kit"]["bounded"] is False

    row = find(rows, cell="sg13g2_nand3_1", check="early", edge="rise", quantity="delay", point=1)
    assert row["bound_ns"] == pytest.approx(1.1 * 0.97 * 0.85 * table_value("cell_rise", 0.45, 0.09))
    assert row["references"]["kit"]["ratio"] == pytest.approx(1.1 * 0.97 * 0.85)
    assert row["references"]["mission"]["ratio"] == pytest.approx(1.1 * 0.97 * 0.85 / 0.9)
    assert row["extrapolated"] is True

    row = find(rows, cell="sg13g2_nand3_1", check="late", edge="rise", quantity="transition", point=2)
    assert row["references"]["kit"]["table_ns"] == pytest.approx(table_value("rise_transition", 1.8, 0.24))


@pytest.mark.parametrize("check, target, bounded", [
    ("late", 1.0001, False), ("late", 0.9999, True), ("early", 0.9999, False), ("early", 1.0001, True)])
def test_compare_just_past_one(tmp_path, check, target, bounded):
    # samples x and x + 0.02 give σ = 0.02/√2, so μ ± 3σ is set to target times the table
    table = 0.5
    step = 0.02
    sign = 1 if check == "late" else -1
    low = table * target - step / 2 - sign * 3 * step / math.sqrt(2)
    point = {"slew_ns": 0.45, "load_pf": 0.09}
    for edge in coverage.EDGES:
        point[edge] = {f"{quantity}_ns": [low, low + step] for quantity in coverage.QUANTITIES}
    arc = {"cell": "sg13g2_nand3_1", "pin": "A", "output": "Y", "when": "B&C", "label": "A-Y-B1C1",
           "condition": coverage.CHECKS[check].condition, "points": [point]}
    library = libtables.Library(write_library(tmp_path / "constant.lib", 1.08, 125, constant=table))
    rows = coverage.compare({"arcs": [arc], "conditions": {"hot": HOT, "cold": COLD}},
                            {check: {"kit": library}})
    assert all(row["references"]["kit"]["ratio"] == pytest.approx(target, rel=1e-9) for row in rows)
    assert all(row["references"]["kit"]["bounded"] is bounded for row in rows)


def reference_row(check, point, ratio):
    return {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "condition": coverage.CHECKS[check].condition,
            "check": check, "edge": "fall", "quantity": "delay", "point": point, "slew_ns": 0.1 * (point + 1),
            "load_pf": 0.01, "references": {"mission": {"corner": "x", "ratio": ratio,
                                                        "bounded": coverage.CHECKS[check].bounded(ratio)}}}


@pytest.mark.parametrize("check, ratios, point", [
    ("late", (1.02, 1.05), 1), ("late", (1.05, 1.02), 0),
    ("early", (0.97, 0.93), 1), ("early", (0.93, 0.97), 0),
], ids=["late rising", "late falling", "early falling", "early rising"])
def test_worst_point_either_order(check, ratios, point):
    rows = [reference_row(check, index, ratio) for index, ratio in enumerate(ratios)]
    (entry,) = coverage.worst(rows)
    assert (entry["point"], entry["ratio"]) == (point, ratios[point])


@pytest.mark.parametrize("late, early, expected", [
    ((0.98, 0.99), (1.01, 1.03), (1.0, 1.0)),
    ((0.98, 1.04), (1.01, 0.96), (1.04, 0.96)),
    ((1.04, 0.98), (0.96, 1.01), (1.04, 0.96)),
], ids=["bounded", "unbounded", "unbounded, other order"])
def test_global_derates(late, early, expected):
    rows = []
    for check, ratios in (("late", late), ("early", early)):
        for index, ratio in enumerate(ratios):
            row = reference_row(check, 0, ratio)
            row["label"] = f"arc{index}"
            rows.append(row)
    derates = coverage.global_derates(coverage.worst(rows))
    assert (derates["mission_hot"]["derate"], derates["mission_cold"]["derate"]) == expected


def test_global_derates_need_both_corners():
    with pytest.raises(coverage.CoverageError, match="mission_cold"):
        coverage.global_derates(coverage.worst([reference_row("late", 0, 1.0)]))


# Monte Carlo result

def test_read_mc_missing(tmp_path):
    with pytest.raises(coverage.CoverageError, match=r"mc.json missing \(run `abvar mc` first\)"):
        coverage.read_mc(tmp_path / "mc.json")


def edit_mc(content, change):
    change(content)
    return content


@pytest.mark.parametrize("change, message", [
    (lambda mc: mc["conditions"].pop("cold"), "has no cold condition"),
    (lambda mc: mc["conditions"]["hot"].update(temp="hot"), "hot condition temp 'hot' is not a finite number"),
    (lambda mc: mc["arcs"][0].update(condition="warm"), "is at condition 'warm'"),
    (lambda mc: mc["arcs"][1]["points"][2]["fall"]["delay_ns"].pop(), "point 2 fall delay_ns does not hold 5 samples"),
    (lambda mc: mc["arcs"][1]["points"][0]["rise"]["transition_ns"].__setitem__(3, None), "not a finite number"),
    (lambda mc: mc["arcs"][0]["points"][0].pop("rise"), "has no rise edge"),
    (lambda mc: mc["arcs"][0]["points"][1].update(load_pf=-0.1), "load_pf -0.1 is not a positive number"),
    (lambda mc: mc.update(arcs=mc["arcs"][:2]), "has no arc at the cold condition"),
    (lambda mc: mc.update(samples=1), "samples 1 is not a whole number of at least 2"),
    (lambda mc: mc.pop("models"), "has no 'models'"),
    (lambda mc: mc["arcs"][3].pop("when"), "arc 3 has no 'when'"),
    (lambda mc: mc["arcs"][3].update(when=None), "arc 3 when None is not a string"),
    (lambda mc: mc["arcs"][3].update(when="B&&C"), "arc 3 .* when: cannot read function 'B&&C'"),
    (lambda mc: mc["arcs"].append(mc["arcs"][1]), r"arc 4 \(sg13g2_nand3_1 A-Y-B1C1\) appears twice at the hot"),
], ids=["no cold", "hot temp", "unknown condition", "short", "null", "no edge", "negative load", "no cold arc",
        "one sample", "no models", "no when", "when not text", "when garbled", "repeated arc"])
def test_read_mc_refuses(tmp_path, change, message):
    path = tmp_path / "mc.json"
    path.write_text(json.dumps(edit_mc(mc_content(), change)))
    with pytest.raises(coverage.CoverageError, match=message) as caught:
        coverage.read_mc(path)
    assert str(path) in str(caught.value)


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
    assert content["mc"]["seeds"] == [1000, 1004]
    assert content["conditions"]["cold"]["extrapolated"] is True
    assert content["conditions"]["hot"]["extrapolated"] is False

    # Transitions stay out: nand3_1's rise transition reaches 2.3/0.95 of mission_hot and its cold fall
    # transition 0.17/0.9 of mission_cold. The smallest early delay ratio is 1.1·0.97·0.85/0.9 > 1.
    assert content["global_derates"]["mission_hot"] == pytest.approx(0.9 * 1.15 / 0.95)
    assert content["global_derates"]["mission_cold"] == 1.0

    found = {(item["cell"], item["check"], item["edge"], item["reference"]): item for item in content["findings"]}
    assert set(found) == {
        ("sg13g2_nand3_1", "late", "fall", "kit"),
        ("sg13g2_nand3_1", "late", "fall", "mission"),
        ("sg13g2_nand3_1", "early", "rise", "kit"),
    }
    kit_late = found["sg13g2_nand3_1", "late", "fall", "kit"]
    assert (kit_late["point"], kit_late["ratio"], kit_late["derate"]) == (0, pytest.approx(1.035),
                                                                         pytest.approx(1.035))
    assert kit_late["own"]["ratio"] == pytest.approx(1.035 / 1.02)
    kit_early = found["sg13g2_nand3_1", "early", "rise", "kit"]
    assert (kit_early["point"], kit_early["ratio"]) == (1, pytest.approx(1.1 * 0.97 * 0.85))
    assert "own" not in found["sg13g2_nand3_1", "late", "fall", "mission"]

    text = report.read_text()
    first = text.splitlines()[0]
    for part in ("abvar coverage --sample ci", "`abvar mc --sample ci` of 2026-12-20", "seeds 1000 to 1004",
                 "5 samples", "build/models/global_local.lib section mos_tt_global_local", "Generated"):
        assert part in first
    findings_rows = [line for line in text.splitlines() if line.startswith("| sg13g2_nand3_1 | A-Y-B1C1 |")]
    assert len(findings_rows) == 3 + 4
    for line in findings_rows[:3]:
        edge = line.split(" | ")[2]
        assert ("lacks global pmos muew" in line) == (edge == "rise")
    assert "early, cold (extrapolated)" in findings_rows[2]
    assert "| mission_hot | late | 1.0895 |" in text
    assert "| mission_cold | early | 1.0000 |" in text
    every = [line for line in text.split("## Every arc")[1].splitlines() if line.startswith("| sg13g2_")]
    assert len(every) == 4 * 2


def test_run_missing_liberty(build):
    (build / "lib" / "abvar_sg13g2_mission_cold.lib").unlink()
    with pytest.raises(libtables.TableError, match="Liberty file missing: .*abvar_sg13g2_mission_cold.lib"):
        coverage.run(build, report=None)
    assert not (build / "coverage.json").exists()


def test_run_missing_mc(build):
    (build / "mc.json").unlink()
    with pytest.raises(coverage.CoverageError, match="mc.json missing"):
        coverage.run(build, report=None)


@pytest.mark.parametrize("name, vdd, temp, message", [
    ("abvar_sg13g2_mission_hot.lib", 1.08, 110.0, "but the hot condition of .*mc.json is at 1.08 V, 116.2 C"),
    ("abvar_sg13g2_slow_1p08V_125C.lib", 1.32, -40.0, "but slow_1p08V_125C is at 1.08 V, 125 C"),
], ids=["mission", "own"])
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
