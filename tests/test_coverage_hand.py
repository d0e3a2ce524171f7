"""One late and one early coverage ratio recomputed by hand from the samples and the kit's own tables."""

import json
import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from abvar import corners, coverage, kit, libtables, sampleplan

BUILD = Path(__file__).parent.parent / "build"

# The rule: the first arc of the case's cell at the condition, falling output, delay, its worst
# point. nand3_1 falls about twice as slowly as it rises in the kit's tables, and inv_8 falls
# faster than it rises, so a swapped edge fails too. The cold late case holds μ + 3σ at Vdd min
# and the junction of the cold start against the kit's 125 °C table.
EDGE = "fall"
TOLERANCE = 0.005

LATE = {"check": "late", "condition": "slow_hot", "sign": +1, "corner": "slow_1p08V_125C", "pick": max,
        "cell": "sg13g2_nand3_1"}
COLD_LATE = {"check": "late", "condition": "slow_cold", "sign": +1, "corner": "slow_1p08V_125C", "pick": max,
             "cell": "sg13g2_inv_8"}
EARLY = {"check": "early", "condition": "fast_cold", "sign": -1, "corner": "fast_1p32V_m40C", "pick": min,
         "cell": "sg13g2_nand3_1"}
HAND_CASES = [LATE, COLD_LATE, EARLY]
HAND_IDS = ["late", "cold late", "early"]


def kit_table(corner_name, cell_name, pin):
    """index_1, index_2 and values of the kit's cell_fall table of a cell from `pin`, by plain text matching."""
    return liberty_table(kit.kit_liberty(corner_name), cell_name, pin)


def liberty_table(path, cell_name, pin):
    """index_1, index_2 and values of a Liberty file's cell_fall table of a cell from `pin`, by plain text matching."""
    assert path.is_file(), f"Liberty {path} missing"
    text = path.read_text()
    start = text.index(f"  cell ({cell_name}) {{")
    block = text[start:text.index("\n  cell (", start + 1)]
    for chunk in block.split("timing () {")[1:]:
        head = chunk[:chunk.index(f"cell_")]
        if f'related_pin : "{pin}";' not in head or "when" in head:
            continue
        group = re.search(rf"cell_{EDGE} \(\w+\) \{{(.*?)\}}", chunk, re.S).group(1)
        index_1, index_2 = ([float(word) for word in re.search(rf'{key} \("([^"]*)"\)', group).group(1).split(",")]
                            for key in ("index_1", "index_2"))
        values = [[float(word) for word in row.split(",")]
                  for row in re.findall(r'"([^"]*)"', group[group.index("values"):])]
        return index_1, index_2, values
    raise AssertionError(f"{path}: no unconditioned timing of {cell_name} from pin {pin}")


def by_hand(index_1, index_2, values, slew, load):
    """Straight lines along the load at the two neighbouring slews, then one along the slew between them."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
    assert slew <= index_1[-1] and load <= index_2[-1]
    along = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    lower = values[i][j] + (values[i][j + 1] - values[i][j]) * along
    upper = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * along
    return lower + (upper - lower) * (slew - index_1[i]) / (index_1[i + 1] - index_1[i])


def closed_form_factor(samples, z_confidence=0.8416212):
    """k of μ ± kσ beyond the 3σ point at 80% confidence, by the closed-form approximation (Natrella)."""
    a = 1 - z_confidence ** 2 / (2 * (samples - 1))
    b = 9 - z_confidence ** 2 / samples
    return (3 + (9 - a * b) ** 0.5) / a


@pytest.fixture(scope="module")
def kit_libraries():
    return {case: {"kit": libtables.Library(kit.kit_liberty(check.kit_corner))}
            for case, check in coverage.CHECKS.items()}


def check_by_hand(mc_path, libraries, case):
    raw = json.loads(Path(mc_path).read_text())
    cell_name = case["cell"]
    arc = next(arc for arc in raw["arcs"] if arc["cell"] == cell_name and arc["condition"] == case["condition"])
    index_1, index_2, values = kit_table(case["corner"], cell_name, arc["pin"])
    hand, covered = [], []
    for point in arc["points"]:
        delays = point[EDGE]["delay_ns"]
        table = by_hand(index_1, index_2, values, point["slew_ns"], point["load_pf"])
        bound = statistics.fmean(delays) + case["sign"] * 3 * statistics.stdev(delays)
        hand.append(bound / table)
        factor = closed_form_factor(len(delays))
        covered.append((statistics.fmean(delays) + case["sign"] * factor * statistics.stdev(delays)) / table)
    point = case["pick"](range(len(hand)), key=hand.__getitem__)

    rows = coverage.compare(coverage.read_mc(mc_path), libraries)
    (row,) = [row for row in rows if row["cell"] == cell_name and row["label"] == arc["label"]
              and row["condition"] == case["condition"] and row["edge"] == EDGE and row["quantity"] == "delay"
              and row["point"] == point]
    assert row["references"]["kit"]["covered_ratio"] == pytest.approx(covered[point], rel=TOLERANCE), (
        f"{case['check']} tolerance bound of {cell_name} {arc['label']} at point {point}: coverage gives "
        f"{row['references']['kit']['covered_ratio']:.5f}, the closed form {covered[point]:.5f}")
    ratio = row["references"]["kit"]["ratio"]
    assert ratio == pytest.approx(hand[point], rel=TOLERANCE), (
        f"{case['check']} ratio of {cell_name} {arc['label']} {EDGE} delay at {case['condition']} at point {point} against {case['corner']}: "
        f"coverage gives {ratio:.5f}, the hand calculation {hand[point]:.5f}")

    (worst,) = [entry for entry in coverage.worst(rows) if entry["cell"] == cell_name and entry["label"] == arc["label"]
                and entry["condition"] == case["condition"] and entry["edge"] == EDGE
                and entry["quantity"] == "delay" and entry["column"] == "kit"]
    assert worst["point"] == point, (
        f"{case['check']} worst point of {cell_name} {arc['label']} {EDGE}: coverage gives {worst['point']}, "
        f"the hand calculation {point}")


# a synthetic run on the real kit tables, for as long as build/mc.json does not exist

POINTS = {
    "sg13g2_inv_8": [(0.051, 0.12), (0.45, 0.72), (1.8, 1.92)],
    "sg13g2_nand3_1": [(0.051, 0.015), (0.45, 0.09), (1.8, 0.24)],
}
MEANS = {"rise": (0.05, 0.3, 0.8), "fall": (0.08, 0.45, 1.3)}


def synthetic_mc(path, count=50, spread=0.1):
    generator = np.random.default_rng(7)
    arcs = []
    for condition, scale in (("slow_hot", 1.0), ("slow_cold", 1.07), ("fast_cold", 0.45), ("fast_hot", 0.5)):
        for cell_name, pin, when, label in (("sg13g2_inv_8", "A", "", "A-Y"),
                                            ("sg13g2_nand3_1", "A", "B&C", "A-Y-B1C1"),
                                            ("sg13g2_nand3_1", "B", "A&C", "B-Y-A1C1")):
            points = []
            for index, (slew, load) in enumerate(POINTS[cell_name]):
                point = {"slew_ns": slew, "load_pf": load}
                for edge in ("rise", "fall"):
                    mean = scale * MEANS[edge][index]
                    point[edge] = {key: generator.normal(mean, spread * mean, count).tolist()
                                   for key in ("delay_ns", "transition_ns")}
                points.append(point)
            arcs.append({"cell": cell_name, "pin": pin, "output": "Y", "when": when, "label": label,
                         "positive": False, "condition": condition, "points": points})
    path.write_text(json.dumps({
        "study": "global_local", "command": "synthetic", "date": "none",
        "models": {"file": "none", "section": "none"}, "samples": count,
        "seeds": {case: sampleplan.record(sampleplan.plan("ci").seeds("global_local", case, count))
                  for case in corners.CASES},
        "conditions": {"slow_hot": {"vdd": 1.08, "temp": 116.2}, "slow_cold": {"vdd": 1.08, "temp": -55.0},
                       "fast_cold": {"vdd": 1.32, "temp": -55.0}, "fast_hot": {"vdd": 1.32, "temp": 127.7}},
        "subset": "ci",
        "arcs": arcs,
    }))
    return path


@pytest.mark.parametrize("case", HAND_CASES, ids=HAND_IDS)
def test_ratio_by_hand_synthetic(tmp_path, kit_libraries, case):
    check_by_hand(synthetic_mc(tmp_path / "mc.json"), kit_libraries, case)


@pytest.mark.parametrize("case", HAND_CASES, ids=HAND_IDS)
def test_ratio_by_hand_on_build(kit_libraries, case):
    path = BUILD / "mc.json"
    assert path.is_file(), f"{path} missing, run abvar mc first"
    check_by_hand(path, kit_libraries, case)


# G of a mission corner by hand, from the samples of its point and the mission table

G_CASES = [("mission_slow_hot", "slow_hot", +1, max), ("mission_fast_cold", "fast_cold", -1, min)]


@pytest.mark.parametrize("corner_name, condition, sign, clamp", G_CASES, ids=["late", "early"])
def test_global_derate_by_hand_on_build(corner_name, condition, sign, clamp):
    content = json.loads((BUILD / "coverage.json").read_text())
    source = content["global_derate_sources"][corner_name]
    at = source["at"]
    assert at["edge"] == EDGE, f"G of {corner_name} is set on a {at['edge']} delay; the hand check reads cell_{EDGE}"
    raw = json.loads((BUILD / "mc.json").read_text())
    arc = next(arc for arc in raw["arcs"] if arc["cell"] == at["cell"] and arc["label"] == at["label"]
               and arc["condition"] == condition)
    delays = list(arc["points"][at["point"]][EDGE]["delay_ns"])
    added = json.loads((BUILD / coverage.POINT_RESULT).read_text())
    for item in added["points"]:
        if (item["case"], item["cell"], item["point"]) == (condition, at["cell"], at["point"]):
            delays += next(entry for entry in item["arcs"] if entry["label"] == at["label"])[EDGE]["delay_ns"]
    assert len(delays) == source["samples"] == sampleplan.plan("ci").count("global_point")

    index_1, index_2, values = liberty_table(BUILD / "lib" / f"abvar_sg13g2_{corner_name}.lib", at["cell"], arc["pin"])
    table = by_hand(index_1, index_2, values, at["slew_ns"], at["load_pf"])
    bound = statistics.fmean(delays) + sign * closed_form_factor(len(delays)) * statistics.stdev(delays)
    by_hand_derate = clamp(1.0, bound / table)
    assert content["global_derates"][corner_name] == pytest.approx(by_hand_derate, rel=TOLERANCE), (
        f"G of {corner_name}: coverage gives {content['global_derates'][corner_name]:.5f}, the hand calculation "
        f"{by_hand_derate:.5f}")

