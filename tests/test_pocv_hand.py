"""One checkpoint of the sigma check recomputed by hand from the samples and the written Liberty."""

import json
import math
import statistics
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

BUILD = Path(__file__).parent.parent / "build"

# The rule: nand3_1 from A at mission_slow_hot, falling delay, the checkpoint in the last interval.
# nand3_1 falls about twice as slowly as it rises, so a swapped edge shows as well as a factor of 2.
CELL = "sg13g2_nand3_1"
PIN = "A"
CORNER = "mission_slow_hot"
TABLE = "ocv_sigma_cell_fall"
CHECKPOINT = "last_interval"
TOLERANCE = 1e-4


def by_hand_sides(values):
    mean = statistics.fmean(values)
    below = sum((value - mean) ** 2 for value in values if value < mean)
    above = sum((value - mean) ** 2 for value in values if value > mean)
    count = len(values) - 1
    return {"early_and_late": statistics.stdev(values), "early": math.sqrt(2 * below / count),
            "late": math.sqrt(2 * above / count)}


def written_tables():
    """index_1, index_2 and values of each TABLE group of the pin's timing, by sigma_type."""
    path = BUILD / "lib" / f"abvar_sg13g2_{CORNER}.lib"
    assert path.is_file(), f"{path} missing"
    library = parse_liberty(path.read_text())
    cell = library.get_group("cell", CELL)
    output = next(pin for pin in cell.get_groups("pin") if "function" in pin)
    timing = next(group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == PIN)
    found = {}
    for group in timing.get_groups(TABLE):
        kind = str(group["sigma_type"]).strip('"')
        index_1, index_2 = ([float(word) for word in str(group[key][0]).strip('"').split(",")]
                            for key in ("index_1", "index_2"))
        found[kind] = (index_1, index_2, group.get_array("values").tolist())
    assert found, f"{path}: {CELL} from {PIN} has no {TABLE}"
    return found


def bilinear(index_1, index_2, values, slew, load):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
    along = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    lower = values[i][j] + (values[i][j + 1] - values[i][j]) * along
    upper = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * along
    return lower + (upper - lower) * (slew - index_1[i]) / (index_1[i + 1] - index_1[i])


def test_checkpoint_by_hand():
    study = json.loads((BUILD / "mc_local.json").read_text())
    result = json.loads((BUILD / "pocv.json").read_text())
    (entry,) = [entry for entry in study["arcs"] if entry["cell"] == CELL and entry["pin"] == PIN
                and entry["condition"] == "slow_hot"]
    point = next(point for point in study["grids"][CELL]["checkpoints"] if point["name"] == CHECKPOINT)
    samples = next(item for item in entry["points"]
                   if (item["slew_ns"], item["load_pf"]) == (point["slew_ns"], point["load_pf"]))["fall"]["delay_ns"]
    direct = by_hand_sides(samples)

    (group,) = [group for group in result["groups"] if group["cell"] == CELL and group["pin"] == PIN
                and group["corner"] == CORNER]
    for kind, (index_1, index_2, values) in written_tables().items():
        interpolated = bilinear(index_1, index_2, values, point["slew_ns"], point["load_pf"])
        (row,) = [row for row in group["checks"] if row["checkpoint"] == CHECKPOINT and row["table"] == TABLE
                  and row["side"] == kind]
        assert row["direct_ns"] == pytest.approx(direct[kind], rel=TOLERANCE), (
            f"{kind} sigma at {CHECKPOINT}: pocv gives {row['direct_ns']:.6g} ns, the hand calculation "
            f"{direct[kind]:.6g} ns")
        assert row["interpolated_ns"] == pytest.approx(interpolated, rel=TOLERANCE), (
            f"{kind} interpolated sigma at {CHECKPOINT}: pocv gives {row['interpolated_ns']:.6g} ns, the hand "
            f"calculation from the written table {interpolated:.6g} ns")
        assert row["error_ns"] == pytest.approx(interpolated - direct[kind], rel=1e-3, abs=1e-7)
