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
                                      for depth in chains.ALL_DEPTHS} for launch in chains.EDGES}
                     for study in studies}
            entry["nominal"] = {launch: {str(depth): 0.1 * depth for depth in chains.ALL_DEPTHS}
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
    (lambda data: data["delays"][SLOW_COLD]["mixed1"]["local"]["rise"].pop("5"),
     f"mixed1 at {SLOW_COLD} has no local rise delay at depth 5"),
    (lambda data: data["delays"][SLOW_HOT]["mixed1"]["nominal"]["rise"].pop("1"),
     "no nominal rise delay at depth 1"),
    (lambda data: data["delays"][SLOW_COLD]["mixed1"]["global"].pop("rise"), "no global rise delay at depth 1"),
], ids=["top key", "local depth", "depth between table depths", "nominal depth", "launch"])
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
    assert sorted(found) == list(range(1, 17))
    for index, depth in enumerate(chains.DEPTHS):
        assert found[depth] == {BUF1: {edge: TABLES[side][edge][index] for edge in chains.EDGES},
                                NAND3: 2 * WORSE[side][index]}


@pytest.mark.parametrize("side", ["late", "early"])
def test_playback_interpolates_between_table_depths(side):
    # depth 5 lies halfway between 4 and 6, depth 14 halfway between 12 and 16
    tables = {BUF1: {"side": side, "rf": TABLES[side]},
              NAND3: {"side": side, "rf": {"rise fall": WORSE[side]}}}
    found = aocv.stage_derates(tables, MIXED)
    for depth, low, high in ((5, 3, 4), (14, 6, 7)):
        for edge in chains.EDGES:
            expected = (TABLES[side][edge][low] + TABLES[side][edge][high]) / 2
            assert found[depth][BUF1][edge] == pytest.approx(expected, rel=1e-12)
        assert found[depth][NAND3] == pytest.approx((WORSE[side][low] + WORSE[side][high]) / 2, rel=1e-12)
    # a third of the way from 12 to 16
    assert found[13][NAND3] == pytest.approx(WORSE[side][6] + (WORSE[side][7] - WORSE[side][6]) / 4, rel=1e-12)


# design derates of the self-playback

def own_chain(first, second, nominal=0.1):
    """A single-cell chain's entry: the first sample set at the rising launch, the second at the falling one."""
    entry = {"local": {}, "nominal": {}}
    for launch, values in (("rise", first), ("fall", second)):
        entry["local"][launch] = {str(depth): [depth * value for value in values] for depth in chains.ALL_DEPTHS}
        entry["nominal"][launch] = {str(depth): depth * nominal for depth in chains.ALL_DEPTHS}
    return entry


RISING = [0.10, 0.11, 0.12]     # mu 0.11, sigma 0.01 a stage
FALLING = [0.10, 0.12, 0.14]    # mu 0.12, sigma 0.02 a stage


@pytest.mark.parametrize("cell_name, side, rise, fall", [
    (BUF1, "late", 1.4, 1.8),
    (BUF1, "early", 0.8, 0.6),
    (NAND3, "late", 1.8, 1.8),
    (NAND3, "early", 0.6, 0.6),
], ids=["edge-keeping late", "edge-keeping early", "alternating late", "alternating early"])
def test_design_derate_by_hand(cell_name, side, rise, fall):
    # on these samples mu and sigma grow with depth alike, so every depth has the derate of depth 1
    scale = {depth: 1.0 for depth in chains.ALL_DEPTHS}
    found = aocv.design_derates(own_chain(RISING, FALLING), cell_name, side, scale)
    for depth in chains.ALL_DEPTHS:
        assert found[("rise", depth)] == pytest.approx(rise, rel=1e-9)
        assert found[("fall", depth)] == pytest.approx(fall, rel=1e-9)


@pytest.mark.parametrize("order", ["rising worse", "falling worse"])
def test_design_derate_of_one_table_is_the_worse_edge_whichever_order(order):
    first, second = (FALLING, RISING) if order == "rising worse" else (RISING, FALLING)
    scale = {depth: 1.0 for depth in chains.ALL_DEPTHS}
    found = aocv.design_derates(own_chain(first, second), NAND3, "late", scale)
    assert found[("rise", 1)] == found[("fall", 1)] == pytest.approx(1.8, rel=1e-9)


def test_design_derate_takes_s_and_interpolates():
    scale = {depth: 1.0 + 0.01 * depth for depth in chains.ALL_DEPTHS}
    found = aocv.design_derates(own_chain(RISING, RISING), BUF1, "late", scale)
    # the margin is 0.4 of dN at every depth, scaled by s(N) at table depths only
    assert found[("rise", 4)] == pytest.approx(1 + 1.04 * 0.4, rel=1e-9)
    assert found[("rise", 5)] == pytest.approx(1 + 1.05 * 0.4, rel=1e-9)
    assert found[("rise", 14)] == pytest.approx(1 + 1.14 * 0.4, rel=1e-9)
    assert found[("rise", 12)] == pytest.approx(1 + 1.12 * 0.4, rel=1e-9)


# the corner's tables and their global derate

def test_tables_hold_only_the_cells_with_a_global_derate():
    data = chain_result()
    tables = aocv.corner_tables(data, SLOW_HOT, {NAND3: 1.2, "sg13g2_inv_8": 1.3})
    assert sorted(tables["cells"]) == [NAND3] and tables["absent"] == [BUF1]
    # inv_8 has no chain, so it sets no G
    assert tables["global_derate"] == 1.2
    assert aocv.playable(data, tables) == []
    assert aocv.unplayed(data, tables["absent"]) == ["mixed1"]


@pytest.mark.parametrize("corner_name, derates, expected", [
    (SLOW_HOT, {BUF1: 1.1, NAND3: 1.2}, 1.2),
    (SLOW_HOT, {NAND3: 1.2, BUF1: 1.1}, 1.2),
    (FAST_COLD, {BUF1: 0.8, NAND3: 0.9}, 0.8),
    (FAST_COLD, {NAND3: 0.9, BUF1: 0.8}, 0.8),
], ids=["late", "late swapped", "early", "early swapped"])
def test_g_is_the_worst_over_the_files_cells(corner_name, derates, expected):
    data = chain_result()
    tables = aocv.corner_tables(data, corner_name, derates)
    assert tables["global_derate"] == expected and tables["absent"] == []
    assert aocv.playable(data, tables) == ["mixed1"]
    for cell_name, entry in tables["cells"].items():
        for rf_type, values in entry["written"]["rf"].items():
            assert values == pytest.approx([expected * value for value in entry["rf"][rf_type]], rel=1e-12)


def test_no_cell_no_g():
    tables = aocv.corner_tables(chain_result(), SLOW_COLD, {"sg13g2_inv_8": 1.1})
    assert tables["cells"] == {} and tables["global_derate"] is None and tables["absent"] == [BUF1, NAND3]
    assert sorted(int(depth) for depth in tables["scale"]) == list(range(1, 17))


# global derates by cell

CASES = Path(__file__).parent / "cases"


def coverage_build(tmp_path, spoil=None):
    content = json.loads((CASES / "coverage_by_cell.json").read_text())
    if spoil:
        spoil(content)
    (tmp_path / "coverage.json").write_text(json.dumps(content))
    return tmp_path


def test_derates_by_cell_read(tmp_path):
    found = aocv.read_cell_derates(coverage_build(tmp_path))
    assert found[SLOW_HOT] == {BUF1: 1.15, NAND3: 1.2}
    assert found[FAST_COLD] == {BUF1: 0.8, NAND3: 0.9}
    assert found[FAST_HOT] == {"sg13g2_inv_8": 0.85}


@pytest.mark.parametrize("spoil, message", [
    (lambda content: content.pop("global_derates_by_cell"), "no global derates by cell"),
    (lambda content: content.update(global_derates_by_cell=[1.2]), "no global derates by cell"),
    (lambda content: content["global_derates_by_cell"].pop(SLOW_COLD), f"no global derates by cell at {SLOW_COLD}"),
    (lambda content: content["global_derates_by_cell"].update({SLOW_COLD: {}}),
     f"no global derates by cell at {SLOW_COLD}"),
    (lambda content: content["global_derates_by_cell"].update(typ_1p20V_25C={BUF1: 1.0}), "no mission corner"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].update({"sg13g2_nokit_1": 1.1}), "unknown cell"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].update({BUF1: "1.15"}), "is no late derate"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].update({BUF1: None}), "is no late derate"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].update({BUF1: float("nan")}), "is no late derate"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].update({BUF1: 0.99}), "is no late derate"),
    (lambda content: content["global_derates_by_cell"][FAST_COLD].update({BUF1: 1.01}), "is no early derate"),
    (lambda content: content["global_derates_by_cell"][FAST_COLD].update({BUF1: 0.0}), "is no early derate"),
    (lambda content: content["global_derates_by_cell"][SLOW_HOT].pop(NAND3), "is 1.15, but the corner's is 1.2"),
    (lambda content: content["global_derates"].pop(FAST_HOT), "but the corner's is None"),
], ids=["missing", "not a mapping", "corner missing", "corner empty", "other corner", "unknown cell", "text",
        "null", "nan", "late below 1", "early above 1", "zero", "worst cell lost", "corner's derate lost"])
def test_garbled_derates_by_cell_fail(tmp_path, spoil, message):
    with pytest.raises(ChainError, match=message):
        aocv.read_cell_derates(coverage_build(tmp_path, spoil))


def test_derates_by_cell_missing_file(tmp_path):
    with pytest.raises(ChainError, match="coverage.json missing"):
        aocv.read_cell_derates(tmp_path)


# the corner's worst miss

def check(passed, **figures):
    return dict(figures, passed=passed)


def playback_row(depth=4, launch="rise", ratio=1.0, baseline_error=0.0, error=0.0, excess=0.0, margin=True,
                 baseline=True, arrival=True, reach=True):
    return {"chain": "mixed1", "launch": launch, "depth": depth, "margin": check(margin, ratio=ratio),
            "baseline": check(baseline, error=baseline_error), "arrival": check(arrival, error=error),
            "global": check(reach, excess=excess)}


def self_row(error, passed, depth=3, launch="rise"):
    return {"cell": BUF1, "launch": launch, "depth": depth, "check": check(passed, error=error)}


def pocv_row(ratio, passed, depth=2, launch="fall"):
    return {"cell": NAND3, "launch": launch, "depth": depth, "ratio": ratio, "passed": passed}


def rows_of(playback=(), own=(), pocv=()):
    return {"playback": list(playback), "self": list(own), "pocv": list(pocv)}


def test_no_miss_when_every_check_passed():
    rows = rows_of([playback_row(ratio=7.0, baseline_error=0.09, error=0.3, excess=-0.2)], [self_row(0.05, True)],
                   [pocv_row(9.0, True)])
    assert aocv.corner_miss(rows) is None and aocv.arrival_miss(rows) is None


@pytest.mark.parametrize("rows, value, text", [
    (rows_of([playback_row(ratio=7.0, margin=False)]), 600.0, "margin check of mixed1 rise at depth 4: +600.0%"),
    (rows_of([playback_row(ratio=None, margin=False)]), -100.0, "margin check of mixed1 rise at depth 4: -100.0%"),
    (rows_of([playback_row(baseline_error=-0.105, baseline=False)]), -10.5,
     "baseline-removed check of mixed1 rise at depth 4: -10.5%"),
    (rows_of([playback_row(excess=-0.034, reach=False)]), -3.4, "global check of mixed1 rise at depth 4: -3.4%"),
    (rows_of([playback_row()], [self_row(0.022, False)]), 2.2, "self-playback of sg13g2_buf_1 rise at depth 3: +2.2%"),
    (rows_of([playback_row()], [], [pocv_row(0.3, False)]), -70.0,
     "POCV chain check of sg13g2_nand3_1 fall at depth 2: -70.0%"),
], ids=["margin", "margin without ratio", "baseline", "global", "self-playback", "pocv"])
def test_one_miss(rows, value, text):
    found = aocv.corner_miss(rows)
    assert found[0] == pytest.approx(value) and found[1] == text


def test_arrival_miss_does_not_withhold_the_file():
    rows = rows_of([playback_row(error=-0.126, arrival=False, depth=4, launch="fall")])
    assert aocv.corner_miss(rows) is None
    found = aocv.arrival_miss(rows)
    assert found[0] == pytest.approx(-12.6) and found[1] == "arrival check of mixed1 fall at depth 4: -12.6%"


@pytest.mark.parametrize("first, second, expected", [(-0.126, 0.11, -12.6), (0.11, -0.126, -12.6),
                                                     (0.13, -0.126, 13.0), (-0.126, 0.13, 13.0)])
def test_worst_arrival_whichever_order(first, second, expected):
    rows = rows_of([playback_row(error=first, arrival=False, depth=2), playback_row(error=second, arrival=False)])
    assert aocv.arrival_miss(rows)[0] == pytest.approx(expected)


MISSES = {
    "baseline 12%": ("playback", playback_row(depth=8, baseline_error=0.12, baseline=False)),
    "global -20%": ("playback", playback_row(depth=12, excess=-0.20, reach=False)),
    "margin -15%": ("playback", playback_row(depth=6, ratio=0.85, margin=False)),
    "self -3%": ("self", self_row(-0.03, False)),
    "pocv +30%": ("pocv", pocv_row(1.30, False)),
}


@pytest.mark.parametrize("first, second, expected", [
    ("baseline 12%", "global -20%", -20.0),
    ("global -20%", "baseline 12%", -20.0),
    ("margin -15%", "baseline 12%", -15.0),
    ("baseline 12%", "margin -15%", -15.0),
    ("pocv +30%", "global -20%", 30.0),
    ("global -20%", "pocv +30%", 30.0),
    ("self -3%", "baseline 12%", 12.0),
    ("baseline 12%", "self -3%", 12.0),
])
def test_largest_miss_whichever_order(first, second, expected):
    rows = rows_of()
    for label in (first, second):
        kind, row = MISSES[label]
        rows[kind].append(row)
    assert aocv.corner_miss(rows)[0] == pytest.approx(expected)


def test_largest_miss_within_one_row():
    # the baseline and the global check of one row both fail, the global one by more
    row = playback_row(baseline_error=0.11, baseline=False, excess=-0.15, reach=False)
    assert aocv.corner_miss(rows_of([row]))[0] == pytest.approx(-15.0)
    row = playback_row(baseline_error=0.16, baseline=False, excess=-0.15, reach=False)
    assert aocv.corner_miss(rows_of([row]))[0] == pytest.approx(16.0)


# pending rows

def aocv_result(tmp_path, miss=None, arrival=None, absent=(), unplayed=()):
    corners_found = {name: {"miss": None, "arrival_miss": None, "tables": {"absent": []}, "unplayed": []}
                     for name in corners.MISSION_CORNERS}
    corners_found[FAST_COLD].update(miss=miss, arrival_miss=arrival, unplayed=list(unplayed))
    corners_found[FAST_COLD]["tables"]["absent"] = list(absent)
    path = tmp_path / "aocv.json"
    path.write_text(json.dumps({"corners": corners_found}))
    return path


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nabvar:paths  not built yet\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_no_rows_when_every_corner_passes(tmp_path):
    aocv.check_pending(aocv_result(tmp_path), pending_list(tmp_path))


def test_rows_of_every_kind_stand(tmp_path):
    result = aocv_result(tmp_path, miss=(-3.8, "global check: -3.8%"), arrival=(-12.6, "arrival: -12.6%"),
                         absent=[BUF1], unplayed=["mixed1"])
    aocv.check_pending(result, pending_list(
        tmp_path, f"abvar:aocv:{FAST_COLD}  global check -3.8% at depth 4",
        f"abvar:aocv_arrival:{FAST_COLD}  the min analysis's baseline puts the arrival -12.6% off",
        f"abvar:aocv_cells:{FAST_COLD}  buf_1 has no global-and-local study here, so mixed1 is not played back"))


@pytest.mark.parametrize("arrival, rows, message", [
    ((-12.6, "arrival check of mixed1 fall at depth 4: -12.6%"), [],
     f"{FAST_COLD} misses the AOCV arrival check"),
    ((-12.6, "x"), [f"abvar:aocv_arrival:{FAST_COLD}  -12.4% at depth 4"], "must state its worst error, 12.6%"),
    (None, [f"abvar:aocv_arrival:{FAST_COLD}  -12.6% at depth 4"], "passes the AOCV arrival check"),
    (None, [f"abvar:aocv_arrival:{SLOW_COLD}x  -12.6%"], "names no mission corner"),
], ids=["row missing", "stale figure", "row of a pass", "unknown corner"])
def test_arrival_rows(tmp_path, arrival, rows, message):
    with pytest.raises(ChainError, match=message):
        aocv.check_pending(aocv_result(tmp_path, arrival=arrival), pending_list(tmp_path, *rows))


def test_a_derate_miss_without_a_row_says_it_misses_the_playback(tmp_path):
    with pytest.raises(ChainError, match=f"{FAST_COLD} misses the AOCV playback"):
        aocv.check_pending(aocv_result(tmp_path, miss=(-3.8, "global check: -3.8%")), pending_list(tmp_path))


@pytest.mark.parametrize("absent, unplayed, rows, message", [
    ([BUF1], ["mixed1"], [], f"{FAST_COLD} lacks a global derate for every table cell"),
    ([BUF1], ["mixed1"], [f"abvar:aocv_cells:{FAST_COLD}  buf_1 has no global derate here"], "must name mixed1"),
    ([BUF1, NAND3], [], [f"abvar:aocv_cells:{FAST_COLD}  sg13g2_nand3_1 only"], "must name sg13g2_buf_1"),
    ([], [], [f"abvar:aocv_cells:{FAST_COLD}  buf_1 and mixed1"], "so its row must be removed"),
], ids=["row missing", "chain not named", "cell not named", "stale row"])
def test_cell_rows(tmp_path, absent, unplayed, rows, message):
    with pytest.raises(ChainError, match=message):
        aocv.check_pending(aocv_result(tmp_path, absent=absent, unplayed=unplayed), pending_list(tmp_path, *rows))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ChainError, match="pending list .* missing"):
        aocv.check_pending(aocv_result(tmp_path), tmp_path / "pending")


# comparisons

# every margin check of each played chain and the POCV checks where a corner has cells with sigma
# tables, each at 2 edges and 16 depths
@pytest.mark.parametrize("played, checked, expected", [
    ({name: ["mixed1"] for name in corners.MISSION_CORNERS}, {SLOW_HOT: [NAND3], FAST_COLD: [NAND3]}, (4 + 2) * 32),
    ({name: ["mixed1"] for name in corners.MISSION_CORNERS}, {name: [NAND3] for name in corners.MISSION_CORNERS},
     (4 + 4) * 32),
    ({SLOW_HOT: ["mixed1", "mixed2"]}, {SLOW_HOT: [NAND3]}, (2 + 1) * 32),
    ({name: ["mixed1"] for name in corners.MISSION_CORNERS}, {}, 4 * 32),
    ({}, {SLOW_HOT: [NAND3, BUF1]}, 2 * 32),
    ({SLOW_HOT: [], FAST_HOT: ["mixed1"]}, {}, 32),
    ({}, {}, 0),
])
def test_comparisons(played, checked, expected):
    assert aocv.comparisons(played, checked) == expected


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
    by_cell = json.loads(built("coverage.json").read_text())["global_derates_by_cell"][corner_name]
    if cell_name not in by_cell:
        # a cell without a global derate at the corner must have no table there
        tables = result["corners"][corner_name]["tables"]
        assert cell_name not in tables["cells"] and cell_name in tables["absent"]
        return
    side = corners.CHECK[data["corners"][corner_name]["case"]]
    present = [by_cell[name] for name in (BUF1, NAND3) if name in by_cell]
    global_derate = max(present) if side == "late" else min(present)
    entries = data["delays"][corner_name]
    scale = hand_scale(hand_sigma(entries[BUF1]), hand_sigma(entries[NAND3]), depth)
    launches = chains.EDGES if rf_type == "rise fall" else (rf_type,)
    sign = 1 if side == "late" else -1
    found = []
    for launch in launches:
        samples = entries[cell_name]["local"][launch][str(depth)]
        nominal = entries[cell_name]["nominal"][launch][str(depth)]
        margin = statistics.mean(samples) + sign * 3 * statistics.stdev(samples) - nominal
        found.append(global_derate * (1 + scale * margin / nominal))
    expected = max(found) if side == "late" else min(found)

    entry = result["corners"][corner_name]
    assert entry["global_derate"] == global_derate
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
                    if entry["miss"] is None and entry["tables"]["cells"])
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


# the playback's figures by hand from the build

def hand_target(samples, side):
    sign = 1 if side == "late" else -1
    return statistics.mean(samples) + sign * 3 * statistics.stdev(samples)


@pytest.mark.parametrize("corner_name", corners.MISSION_CORNERS)
@pytest.mark.parametrize("depth", [3, 5, 14])
def test_baseline_removed_by_hand(corner_name, depth):
    data = build_chains()
    entry = json.loads(built("aocv.json").read_text())["corners"][corner_name]
    side = entry["tables"]["side"]
    for launch in chains.EDGES:
        rows = [row for row in entry["playback"] if row["launch"] == launch and row["depth"] == depth]
        if not rows:
            assert "mixed1" in entry["unplayed"]
            continue
        (row,) = rows
        chain = data["delays"][corner_name]["mixed1"]
        nominal = chain["nominal"][launch][str(depth)]
        expected = hand_target(chain["local"][launch][str(depth)], side)
        removed = row["derated_ns"] / row["plain_ns"] * nominal
        assert row["baseline"]["error"] == pytest.approx(removed / expected - 1, abs=1e-9)
        assert row["arrival"]["error"] == pytest.approx(row["derated_ns"] / expected - 1, abs=1e-9)
        assert row["plain_error"] == pytest.approx(row["plain_ns"] / nominal - 1, abs=1e-9)
        assert row["analysis"] == ("max" if side == "late" else "min")


@pytest.mark.parametrize("corner_name", corners.MISSION_CORNERS)
@pytest.mark.parametrize("cell_name, launch, depth", [(BUF1, "rise", 4), (BUF1, "fall", 14), (NAND3, "rise", 5),
                                                      (NAND3, "fall", 16)])
def test_self_playback_design_by_hand(corner_name, cell_name, launch, depth):
    data = build_chains()
    entry = json.loads(built("aocv.json").read_text())["corners"][corner_name]
    if cell_name not in entry["tables"]["cells"]:
        assert not [row for row in entry["self"] if row["cell"] == cell_name]
        return
    side = entry["tables"]["side"]
    chain = data["delays"][corner_name][cell_name]
    scale = entry["tables"]["scale"]

    def design(depth_of_table, edge):
        nominal = chain["nominal"][edge][str(depth_of_table)]
        target = hand_target(chain["local"][edge][str(depth_of_table)], side)
        return 1 + scale[str(depth_of_table)] * (target - nominal) / nominal

    def table_value(depth_of_table):
        edges = chains.EDGES if cell_name == NAND3 else (launch,)
        values = [design(depth_of_table, edge) for edge in edges]
        return max(values) if side == "late" else min(values)

    low = max(item for item in chains.DEPTHS if item <= depth)
    high = min(item for item in chains.DEPTHS if item >= depth)
    value = table_value(low) if low == high else \
        table_value(low) + (table_value(high) - table_value(low)) * (depth - low) / (high - low)
    (row,) = [row for row in entry["self"] if row["cell"] == cell_name and row["launch"] == launch
              and row["depth"] == depth]
    assert row["design_ns"] == pytest.approx(value * chain["nominal"][launch][str(depth)], rel=1e-9)
    assert row["check"]["passed"] and abs(row["check"]["error"]) < 1e-5
