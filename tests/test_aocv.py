"""Tests of the aocv stage: the chain result, the worst picks and the derates recomputed by hand from the build."""

import json
import math
import statistics
from pathlib import Path

import pytest

from abvar import aocv, aocvtables, chaindecks, chains, chainsta, corners, libtables, spice
from abvar.chains import ChainError
from test_chaindecks import settled_values

BUILD = Path(__file__).parent.parent / "build"

BUF1, NAND3 = "sg13g2_buf_1", "sg13g2_nand3_1"
MIXED = (NAND3, BUF1, BUF1, NAND3, NAND3, BUF1, NAND3, BUF1, BUF1, BUF1, NAND3, NAND3, BUF1, NAND3, BUF1, NAND3)
SAMPLES = 3


def built(name):
    path = BUILD / name
    assert path.exists(), f"{path} missing: the hand checks need a build of the chains and aocv stages"
    return path


# a small chain result

def chain_result(samples=SAMPLES):
    """Two table chains and a playback chain at every mission corner, delays of 0.1 ns a stage."""
    names = {BUF1: ("table", chains.single(BUF1)), NAND3: ("table", chains.single(NAND3)),
             "mixed1": ("playback", MIXED)}
    delays = {}
    for corner_name in corners.MISSION_CORNERS:
        delays[corner_name] = {}
        for name, (kind, _) in names.items():
            studies = ("local", "global") if kind == "playback" else ("local",)
            entry = {study: {launch: {str(depth): [0.1 * depth + 0.001 * index for index in range(samples)]
                                      for depth in chains.DEPTHS} for launch in chains.EDGES}
                     for study in studies}
            entry["nominal"] = {launch: {str(depth): 0.1 * depth for depth in chains.DEPTHS}
                                for launch in chains.EDGES}
            delays[corner_name][name] = entry
    return {
        "command": "abvar chains --sample ci", "seeds": {}, "samples": samples, "wire_pf": 0.005,
        "slew_ns": chains.INPUT_SLEW_NS, "cells": [BUF1, NAND3],
        "chains": {name: {"kind": kind, "cells": list(chain)} for name, (kind, chain) in names.items()},
        "corners": {name: {"case": case} for case, name in corners.MISSION.items()},
        "delays": delays,
    }


def written(tmp_path, data):
    path = tmp_path / "chains.json"
    path.write_text(json.dumps(data))
    return path


def test_whole_result_reads(tmp_path):
    data = chain_result()
    assert aocv.read_chains(written(tmp_path, data)) == data


def test_missing_result(tmp_path):
    with pytest.raises(ChainError, match="chains.json missing"):
        aocv.read_chains(tmp_path / "chains.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "chains.json"
    path.write_text('{"samples": 3,')
    with pytest.raises(ChainError, match="not readable JSON"):
        aocv.read_chains(path)


SLOW_HOT, SLOW_COLD, FAST_COLD, FAST_HOT = corners.MISSION_CORNERS


def samples_of(data, corner_name, name, launch, depth, study="local"):
    return data["delays"][corner_name][name][study][launch][str(depth)]


@pytest.mark.parametrize("spoil, message", [
    (lambda data: data.pop("samples"), "has no 'samples'"),
    (lambda data: data["delays"][FAST_HOT][NAND3]["local"]["fall"].pop("12"),
     f"{NAND3} at {FAST_HOT} has no local fall delay at depth 12"),
    (lambda data: data["delays"][SLOW_HOT]["mixed1"]["nominal"]["rise"].pop("1"),
     "no nominal rise delay at depth 1"),
    (lambda data: data["delays"][SLOW_COLD]["mixed1"]["global"].pop("rise"), "no global rise delay at depth 1"),
], ids=["top key", "local depth", "nominal depth", "launch"])
def test_missing_entry(tmp_path, spoil, message):
    data = chain_result()
    spoil(data)
    with pytest.raises(ChainError, match=message):
        aocv.read_chains(written(tmp_path, data))


@pytest.mark.parametrize("value", ["0.2", None, True, -0.1, 0.0, float("nan"), float("inf")],
                         ids=["text", "null", "boolean", "negative", "zero", "nan", "infinite"])
@pytest.mark.parametrize("study", ["local", "global", "nominal"])
def test_garbled_measure(tmp_path, study, value):
    data = chain_result()
    if study == "nominal":
        data["delays"][FAST_COLD]["mixed1"]["nominal"]["fall"]["6"] = value
    else:
        samples_of(data, FAST_COLD, "mixed1", "fall", 6, study)[1] = value
    with pytest.raises(ChainError, match=f"mixed1 at {FAST_COLD}, {study} fall depth 6 holds a delay that is not"):
        aocv.read_chains(written(tmp_path, data))


@pytest.mark.parametrize("name, study", [(BUF1, "local"), ("mixed1", "local"), ("mixed1", "global")])
def test_sample_set_one_short(tmp_path, name, study):
    data = chain_result()
    samples_of(data, SLOW_COLD, name, "rise", 4, study).pop()
    with pytest.raises(ChainError, match=f"{study} rise depth 4: 2 samples, not 3"):
        aocv.read_chains(written(tmp_path, data))


def test_sample_set_one_long(tmp_path):
    data = chain_result()
    samples_of(data, SLOW_COLD, NAND3, "rise", 16).append(1.7)
    with pytest.raises(ChainError, match="local rise depth 16: 4 samples, not 3"):
        aocv.read_chains(written(tmp_path, data))


def test_sample_set_not_a_list(tmp_path):
    data = chain_result()
    data["delays"][SLOW_COLD][NAND3]["local"]["rise"]["16"] = 1.6
    with pytest.raises(ChainError, match="local rise depth 16: no samples, not 3"):
        aocv.read_chains(written(tmp_path, data))


@pytest.mark.parametrize("part", ["corners", "delays"])
@pytest.mark.parametrize("corner_name", corners.MISSION_CORNERS)
def test_missing_corner(tmp_path, part, corner_name):
    data = chain_result()
    del data[part][corner_name]
    with pytest.raises(ChainError, match=f"holds no chains at {corner_name}"):
        aocv.read_chains(written(tmp_path, data))


def test_missing_chain(tmp_path):
    data = chain_result()
    del data["delays"][FAST_HOT]["mixed1"]
    with pytest.raises(ChainError, match=f"no chain mixed1 at {FAST_HOT}"):
        aocv.read_chains(written(tmp_path, data))


@pytest.mark.parametrize("name, study", [(BUF1, "local"), (NAND3, "nominal"), ("mixed1", "local"),
                                         ("mixed1", "global"), ("mixed1", "nominal")])
def test_missing_study(tmp_path, name, study):
    data = chain_result()
    del data["delays"][SLOW_HOT][name][study]
    with pytest.raises(ChainError, match=f"chain {name} at {SLOW_HOT} has no {study} result"):
        aocv.read_chains(written(tmp_path, data))


# collecting the decks

def chain_job(name, chain, study):
    context = {"vdd": 1.08, "chain": list(chain)}
    return spice.Job("chains", name, SLOW_HOT, study, "chain.sp", context, chaindecks.measures(study != "nominal"))


def chain_jobs():
    jobs = [chain_job("mixed1", MIXED, name) for name in ("local/sample000", "local/sample001", "nominal")]
    results = {job.key: settled_values(MIXED, repeat=job.name != "nominal") for job in jobs}
    results[jobs[1].key]["d_fall_8"] = 0.9e-9
    return jobs, results


def test_collect_sorts_the_decks_by_study():
    jobs, results = chain_jobs()
    found = aocv.collect(jobs, results)[SLOW_HOT]["mixed1"]
    assert found["local"]["fall"]["8"] == pytest.approx([0.88, 0.9])
    assert found["local"]["rise"]["16"] == pytest.approx([1.6, 1.6])
    assert found["nominal"]["rise"]["1"] == pytest.approx(0.1)
    assert set(found) == {"local", "nominal"}


@pytest.mark.parametrize("lost", [0, 2], ids=["sample", "nominal"])
def test_collect_refuses_a_deck_without_result(lost):
    jobs, results = chain_jobs()
    del results[jobs[lost].key]
    with pytest.raises(ChainError, match=f"{jobs[lost].name}: the deck gave no result"):
        aocv.collect(jobs, results)


def test_collect_names_the_deck_that_did_not_settle():
    jobs, results = chain_jobs()
    results[jobs[1].key]["end_3"] = 0.5
    with pytest.raises(ChainError, match="local/sample001: stage 3 sat at 0.5 V at the end"):
        aocv.collect(jobs, results)


# worst picks

@pytest.mark.parametrize("side, values, expected", [
    ("late", [1.10, 1.20], 1.20),
    ("late", [1.20, 1.10], 1.20),
    ("early", [0.90, 0.80], 0.80),
    ("early", [0.80, 0.90], 0.80),
])
def test_worse(side, values, expected):
    assert aocv.worse(side, values) == expected


# rise is the worse edge at depths 1, 3, 6 and 16 on both sides, fall at the others
LATE = {"rise": [1.20, 1.10, 1.15, 1.05, 1.08, 1.02, 1.04, 1.01],
        "fall": [1.18, 1.12, 1.13, 1.07, 1.06, 1.03, 1.05, 1.00]}
EARLY = {"rise": [0.80, 0.90, 0.85, 0.95, 0.92, 0.98, 0.96, 0.99],
         "fall": [0.82, 0.88, 0.87, 0.93, 0.94, 0.97, 0.95, 1.00]}
WORSE = {"late": [1.20, 1.12, 1.15, 1.07, 1.08, 1.03, 1.05, 1.01],
         "early": [0.80, 0.88, 0.85, 0.93, 0.92, 0.97, 0.95, 0.99]}
TABLES = {"late": LATE, "early": EARLY}


def by_key(tables):
    return {(launch, depth): tables[launch][index] for launch in chains.EDGES
            for index, depth in enumerate(chains.DEPTHS)}


@pytest.mark.parametrize("side", ["late", "early"])
def test_alternating_cell_writes_the_worse_edge(side):
    assert aocv.rf_tables(NAND3, by_key(TABLES[side]), side) == {"rise fall": WORSE[side]}


@pytest.mark.parametrize("side", ["late", "early"])
def test_edge_keeping_cell_writes_both_edges(side):
    assert aocv.rf_tables(BUF1, by_key(TABLES[side]), side) == TABLES[side]


@pytest.mark.parametrize("side", ["late", "early"])
def test_playback_takes_each_edge_of_a_cells_tables(side):
    # buf_1's rise and fall tables go to OpenSTA apart, nand3_1's rise fall table as one factor
    tables = {BUF1: {"side": side, "rf": TABLES[side]},
              NAND3: {"side": side, "rf": {"rise fall": [2 * value for value in WORSE[side]]}}}
    found = aocv.stage_derates(tables, MIXED)
    for index, depth in enumerate(chains.DEPTHS):
        assert found[depth] == {BUF1: {edge: TABLES[side][edge][index] for edge in chains.EDGES},
                                NAND3: 2 * WORSE[side][index]}


# the corner's worst miss

def playback_row(depth=4, launch="rise", ratio=1.0, error=0.0, excess=0.0, margin=True, arrival=True,
                 reach=True):
    return {"chain": "mixed1", "launch": launch, "depth": depth,
            "margin": {"ratio": ratio, "passed": margin}, "arrival": {"error": error, "passed": arrival},
            "global": {"excess": excess, "passed": reach}}


def pocv_row(ratio, passed, depth=2, launch="fall"):
    return {"cell": NAND3, "launch": launch, "depth": depth, "ratio": ratio, "passed": passed}


def test_no_miss_when_every_check_passed():
    rows = {"playback": [playback_row(ratio=7.0, error=0.3, excess=-0.2)], "pocv": [pocv_row(9.0, True)]}
    assert aocv.corner_miss(rows) is None


@pytest.mark.parametrize("row, value, text", [
    (playback_row(ratio=7.0, margin=False), 600.0, "margin check of mixed1 rise at depth 4: +600.0%"),
    (playback_row(ratio=None, margin=False), -100.0, "margin check of mixed1 rise at depth 4: -100.0%"),
    (playback_row(error=0.125, arrival=False), 12.5, "arrival check of mixed1 rise at depth 4: +12.5%"),
    (playback_row(excess=-0.034, reach=False), -3.4, "global check of mixed1 rise at depth 4: -3.4%"),
], ids=["margin", "margin without ratio", "arrival", "global"])
def test_one_miss(row, value, text):
    found = aocv.corner_miss({"playback": [row], "pocv": []})
    assert found[0] == pytest.approx(value) and found[1] == text


def test_pocv_miss():
    found = aocv.corner_miss({"playback": [playback_row()], "pocv": [pocv_row(0.3, False)]})
    assert found[0] == pytest.approx(-70.0)
    assert found[1] == "POCV chain check of sg13g2_nand3_1 fall at depth 2: -70.0%"


MISSES = {
    "arrival 12%": ("playback", playback_row(depth=8, error=0.12, arrival=False)),
    "global -20%": ("playback", playback_row(depth=12, excess=-0.20, reach=False)),
    "margin -15%": ("playback", playback_row(depth=6, ratio=0.85, margin=False)),
    "pocv +30%": ("pocv", pocv_row(1.30, False)),
}


@pytest.mark.parametrize("first, second, expected", [
    ("arrival 12%", "global -20%", -20.0),
    ("global -20%", "arrival 12%", -20.0),
    ("margin -15%", "arrival 12%", -15.0),
    ("arrival 12%", "margin -15%", -15.0),
    ("pocv +30%", "global -20%", 30.0),
    ("global -20%", "pocv +30%", 30.0),
])
def test_largest_miss_whichever_order(first, second, expected):
    rows = {"playback": [], "pocv": []}
    for label in (first, second):
        kind, row = MISSES[label]
        rows[kind].append(row)
    assert aocv.corner_miss(rows)[0] == pytest.approx(expected)


def test_largest_miss_within_one_row():
    # the arrival and the global check of one row both fail, the global one by more
    row = playback_row(error=0.11, arrival=False, excess=-0.15, reach=False)
    assert aocv.corner_miss({"playback": [row], "pocv": []})[0] == pytest.approx(-15.0)
    row = playback_row(error=0.16, arrival=False, excess=-0.15, reach=False)
    assert aocv.corner_miss({"playback": [row], "pocv": []})[0] == pytest.approx(16.0)


# comparisons

# every margin check of each playback chain at four corners, and the POCV checks only where a
# corner has cells with sigma tables, each at 2 edges and 8 depths
@pytest.mark.parametrize("playback, checked, expected", [
    (1, {"mission_slow_hot": [NAND3], "mission_fast_cold": [NAND3]}, (4 + 2) * 16),
    (1, {name: [NAND3] for name in corners.MISSION_CORNERS}, (4 + 4) * 16),
    (2, {"mission_slow_hot": [NAND3]}, (8 + 1) * 16),
    (1, {}, 4 * 16),
    (0, {"mission_slow_hot": [NAND3, BUF1]}, 2 * 16),
    (4, {name: [NAND3, BUF1] for name in corners.MISSION_CORNERS}, (16 + 8) * 16),
])
def test_comparisons(playback, checked, expected):
    data = chain_result()
    data["chains"] = {BUF1: {"kind": "table"}, NAND3: {"kind": "table"}}
    data["chains"].update({f"mixed{number}": {"kind": "playback"} for number in range(1, playback + 1)})
    assert aocv.comparisons(data, checked) == expected


# hand checks against the build

def build_chains():
    return json.loads(built("chains.json").read_text())


def hand_sigma(entry):
    """Single-stage sigma of a table chain: root mean square of its depth-1 sigma at both edges."""
    sigmas = [statistics.stdev(entry["local"][launch]["1"]) for launch in chains.EDGES]
    return math.sqrt((sigmas[0] ** 2 + sigmas[1] ** 2) / 2)


def hand_scale(first, second, depth):
    """Largest ratio of every mix of `depth` stages of two cells: k of sigma a and depth - k of sigma b."""
    return max(math.sqrt(depth * (count * first ** 2 + (depth - count) * second ** 2))
               / (count * first + (depth - count) * second) for count in range(depth + 1))


@pytest.mark.parametrize("corner_name", corners.MISSION_CORNERS)
@pytest.mark.parametrize("cell_name, rf_type, depth", [(BUF1, "rise", 8), (NAND3, "rise fall", 2)])
def test_derate_by_hand(corner_name, cell_name, rf_type, depth):
    data = build_chains()
    result = json.loads(built("aocv.json").read_text())
    global_derates = json.loads(built("coverage.json").read_text())["global_derates"]
    side = corners.CHECK[data["corners"][corner_name]["case"]]
    entries = data["delays"][corner_name]
    scale = hand_scale(hand_sigma(entries[BUF1]), hand_sigma(entries[NAND3]), depth)
    launches = chains.EDGES if rf_type == "rise fall" else (rf_type,)
    sign = 1 if side == "late" else -1
    found = []
    for launch in launches:
        samples = entries[cell_name]["local"][launch][str(depth)]
        nominal = entries[cell_name]["nominal"][launch][str(depth)]
        margin = statistics.mean(samples) + sign * 3 * statistics.stdev(samples) - nominal
        found.append(global_derates[corner_name] * (1 + scale * margin / nominal))
    expected = max(found) if side == "late" else min(found)

    entry = result["corners"][corner_name]
    assert entry["global_derate"] == global_derates[corner_name]
    index = chains.DEPTHS.index(depth)
    written_value = entry["tables"]["cells"][cell_name]["written"]["rf"][rf_type][index]
    assert written_value == pytest.approx(expected, abs=1e-6), (
        f"{cell_name} {rf_type} at depth {depth}, {corner_name}: aocv gives {written_value:.7f}, "
        f"the hand calculation {expected:.7f}")
    if entry.get("file"):
        _, tables = aocvtables.read_tables(BUILD / "aocv" / Path(entry["file"]).name)
        (table,) = [table for table in tables if table["object_spec"].endswith(f"/{cell_name}")
                    and table["rf_type"] == rf_type]
        assert table["values"][index] == round(expected, 4)


def test_written_files_are_the_corners_that_passed():
    result = json.loads(built("aocv.json").read_text())
    files = sorted(path.name for path in built("aocv").glob("*.aocv"))
    passed = sorted(f"{corners.library_name(name)}.aocv" for name, entry in result["corners"].items()
                    if entry["miss"] is None)
    assert files == passed and files, "no corner's derates were written"


@pytest.mark.parametrize("corner_name", corners.MISSION_CORNERS)
def test_two_stage_scale_by_hand(corner_name):
    data = build_chains()
    entries = data["delays"][corner_name]
    first, second = hand_sigma(entries[BUF1]), hand_sigma(entries[NAND3])

    def ratio(one, other):
        return math.sqrt(2 * (one ** 2 + other ** 2)) / (one + other)

    assert ratio(first, second) == ratio(second, first)
    assert aocvtables.composition_ratio([first, second]) == pytest.approx(ratio(first, second), rel=1e-12)
    assert aocvtables.composition_ratio([second, first]) == pytest.approx(ratio(first, second), rel=1e-12)
    expected = max(ratio(first, first), ratio(first, second), ratio(second, second))
    assert aocv.scales({BUF1: first, NAND3: second})[2] == pytest.approx(expected, rel=1e-12)
    tables = json.loads(built("aocv.json").read_text())["corners"][corner_name]["tables"]
    assert tables["scale"]["2"] == pytest.approx(expected, rel=1e-9)
    assert tables["sigmas_ns"] == pytest.approx({BUF1: first, NAND3: second}, rel=1e-9)


def slow_hot_library():
    return built(f"lib/{corners.library_name(SLOW_HOT)}.lib")


def test_derated_arrival_is_the_plain_one_times_the_derate(tmp_path):
    factor = 1.23
    result = chainsta.run(slow_hot_library(), chains.single(NAND3), tmp_path, 0.005,
                          derates={"late": {4: {NAND3: factor}}})
    for launch in chains.EDGES:
        plain = result["plain"]["max"][launch][4]
        assert result["derated"]["late"][launch][4] == pytest.approx(plain * factor, abs=1e-6)


def bilinear(table, slew, load):
    first, second, values = table.index_1, table.index_2, table.values
    i = max(k for k in range(len(first) - 1) if first[k] <= slew)
    j = max(k for k in range(len(second) - 1) if second[k] <= load)
    along = (load - second[j]) / (second[j + 1] - second[j])
    lower = values[i][j] + (values[i][j + 1] - values[i][j]) * along
    upper = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * along
    return lower + (upper - lower) * (slew - first[i]) / (first[i + 1] - first[i])


def held(slew, index):
    return min(max(slew, index[0]), index[-1])


@pytest.mark.parametrize("launch", chains.EDGES)
def test_predicted_sigma_at_depth_two_by_hand(launch):
    library = libtables.Library(slow_hot_library())
    nldm = json.loads(built(f"nldm/{SLOW_HOT}/{NAND3}.json").read_text())
    wire = 0.005
    # every stage of a nand3_1 chain drives two A pins of nand3_1
    load = 2 * max(nldm["capacitance"]["A"]["rise"], nldm["capacitance"]["A"]["fall"]) + wire
    tables = library.tables(NAND3, "A", "Y", "B&C")
    sigmas = library.sigma_tables(NAND3, "A", "Y", "B&C")

    def sigma(name):
        found = sigmas[name]
        return found.get("early_and_late") or found["late"]

    # the chain inverts, so stage 1 makes the other edge and stage 2 the launch edge
    first = "fall" if launch == "rise" else "rise"
    second = launch
    slew = held(chains.INPUT_SLEW_NS, tables[f"cell_{first}"].index_1)
    next_slew = bilinear(tables[f"{first}_transition"], slew, load)

    delay_1 = sigma(f"ocv_sigma_cell_{first}")
    transition_1 = sigma(f"ocv_sigma_{first}_transition")
    own_1 = bilinear(delay_1, held(chains.INPUT_SLEW_NS, delay_1.index_1), load)
    spread_1 = bilinear(transition_1, held(chains.INPUT_SLEW_NS, delay_1.index_1), load)
    delay_2 = sigma(f"ocv_sigma_cell_{second}")
    own_2 = bilinear(delay_2, held(next_slew, delay_2.index_1), load)

    table = tables[f"cell_{second}"]
    at = held(next_slew, table.index_1)
    low = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= at)
    slope = ((bilinear(table, table.index_1[low + 1], load) - bilinear(table, table.index_1[low], load))
             / (table.index_1[low + 1] - table.index_1[low]))
    expected = math.hypot(own_1 + slope * spread_1, own_2)

    capacitances = aocv.capacitances(BUILD, corners.mission_cases(BUILD)["slow_hot"], [NAND3])
    found = aocv.predicted(library, chains.single(NAND3), capacitances, wire, "late")
    assert found[(launch, 2)] == pytest.approx(expected, abs=1e-9, rel=0)
