"""Tests of the timed-paths stage, with the installed Yosys and OpenSTA and without ngspice."""

import dataclasses
import fnmatch
import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from abvar import chaindecks, chains, corners, kit, libtables, paths, pathsearch
from abvar.cells import CI_SAMPLE
from abvar.libtables import Table
from abvar.paths import PathsError
from abvar.pathsearch import Candidate

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "chain_linear.lib"
FOUR_STAGES = CASES / "paths_four_stages.v"

BUILD = ROOT / "build"
CORNER = "typ_1p20V_25C"
BUILD_LIBERTY = BUILD / "lib" / f"abvar_sg13g2_{CORNER}.lib"

BUF1, INV8, NAND3, NOR2B = CI_SAMPLE


def built(path):
    """A file of the build that CI makes before the tests; a missing one fails."""
    assert path.is_file(), f"{path} is missing: run `abvar paths --sample ci` before the tests"
    return path


# waveforms

VDD = 1.2
TIMES = np.linspace(0, 1e-9, 1001)

# a rises, the inverter u1 makes n1 fall and the buffer u2 makes y fall
PATH = Candidate("a", "rise", "y", "fall", ("a", "n1", "y"), (("u1", INV8, "A"), ("u2", BUF1, "A")), 0, 1, 3,
                 ("rise", "fall", "fall"))


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "fall", "fall"), ("rise", "fall", "rise")],
                         ids=["one short", "wrong launch", "wrong end"])
def test_a_candidate_whose_edges_do_not_match_is_refused(edges):
    with pytest.raises(PathsError, match="edges do not match"):
        paths._expected_points(dataclasses.replace(PATH, edges=edges))


def ramp(start_ns, rising, width_ns=0.1):
    levels = [0.0, VDD] if rising else [VDD, 0.0]
    return np.interp(TIMES, [start_ns * 1e-9, (start_ns + width_ns) * 1e-9], levels)


def bump(peak, low=0.0):
    return np.interp(TIMES, [0.2e-9, 0.25e-9, 0.3e-9], [low, peak, low])


def clean_waves():
    # crossings at 0.15, 0.27 and 0.43 ns
    return {"a": ramp(0.1, True), "n1": ramp(0.22, False), "y": ramp(0.38, False), "s": np.zeros_like(TIMES)}


def test_a_clean_path_gives_the_delay_between_the_start_and_end_crossings():
    delay = paths.check_switching(PATH, ["s"], TIMES, clean_waves(), VDD)
    assert delay == pytest.approx(0.43 - 0.15, abs=1e-9)


def test_a_side_input_that_crosses_half_vdd_is_refused():
    waves = clean_waves()
    waves["s"] = ramp(0.3, True)
    with pytest.raises(PathsError, match="side input s crosses Vdd/2 1 times"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)


def test_a_side_glitch_just_past_half_vdd_is_refused_and_one_just_under_passes():
    waves = clean_waves()
    waves["s"] = bump(0.61)
    with pytest.raises(PathsError, match="side input s crosses Vdd/2 2 times"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)
    waves["s"] = bump(0.59)
    assert paths.check_switching(PATH, ["s"], TIMES, waves, VDD) == pytest.approx(0.28, abs=1e-9)


def test_a_path_net_that_crosses_twice_is_refused():
    waves = clean_waves()
    waves["n1"] = np.minimum(ramp(0.22, False) + ramp(0.5, True), VDD)
    with pytest.raises(PathsError, match="net n1 on the path crosses Vdd/2 2 times"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)


def test_a_path_net_that_never_crosses_is_refused():
    waves = clean_waves()
    waves["n1"] = np.full_like(TIMES, VDD)
    with pytest.raises(PathsError, match="net n1 on the path crosses Vdd/2 0 times"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)


@pytest.mark.parametrize("start_ns", [0.05, 0.1], ids=["before", "together"])
def test_a_net_that_crosses_no_later_than_the_one_ahead_is_refused(start_ns):
    waves = clean_waves()
    waves["n1"] = ramp(start_ns, False)
    with pytest.raises(PathsError, match="net n1 crosses .* before the net ahead of it"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)


def test_an_output_that_ends_at_the_wrong_level_is_refused():
    waves = clean_waves()
    waves["y"] = ramp(0.38, True)
    with pytest.raises(PathsError, match="ends high after a fall edge"):
        paths.check_switching(PATH, ["s"], TIMES, waves, VDD)


def test_crossings_interpolate_linearly_between_points():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert paths.crossings(times, np.array([0.0, 0.3, 1.1, 1.2]), 0.6) == pytest.approx([1.375])
    assert paths.crossings(times, np.array([1.2, 1.0, 0.4, 0.0]), 0.6) == pytest.approx([1 + 0.4 / 0.6])
    assert paths.crossings(times, np.array([0.0, 0.7, 0.1, 0.0]), 0.6) == pytest.approx([1 - 0.1 / 0.7, 1 + 0.1 / 0.6])
    assert paths.crossings(times, np.array([0.0, 0.59, 0.2, 0.0]), 0.6) == []


# wrdata files

def write_waves(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_waves_read_back_by_node(tmp_path):
    path = write_waves(tmp_path / "waves.txt", [[0, 0.0, 0, 1.2], [1e-12, 0.1, 1e-12, 1.1], [2e-12, 0.2, 2e-12, 1.0]])
    times, waves = paths.read_waves(path, ["a", "y"])
    assert times.tolist() == [0, 1e-12, 2e-12]
    assert waves["a"].tolist() == [0.0, 0.1, 0.2] and waves["y"].tolist() == [1.2, 1.1, 1.0]


@pytest.mark.parametrize("rows, message", [
    ([[0, 0.0, 0], [1e-12, 0.1, 1e-12]], "3 columns for 2 nodes"),
    ([[0, 0.0], [1e-12, 0.1]], "2 columns for 2 nodes"),
    ([[0, 0.0, 0, 1.2]], "fewer than two"),
    ([[0, 0.0, 0, 1.2], [1e-12, 0.1, 2e-12, 1.1]], "not on one time axis"),
    ([[0, 0.0, 0, 1.2], [2e-12, 0.1, 2e-12, 1.1], [1e-12, 0.2, 1e-12, 1.0]], "time does not rise"),
    ([[0, 0.0, 0, 1.2], [0, 0.1, 0, 1.1]], "time does not rise"),
    ([[0, 0.0, 0, 1.2], [1e-12, float("nan"), 1e-12, 1.1]], "not finite"),
])
def test_garbled_waves_are_refused(tmp_path, rows, message):
    path = write_waves(tmp_path / "waves.txt", rows)
    with pytest.raises(PathsError, match=message):
        paths.read_waves(path, ["a", "y"])


def test_a_missing_or_unreadable_wave_file_is_refused(tmp_path):
    with pytest.raises(PathsError, match="no waveform file"):
        paths.read_waves(tmp_path / "waves.txt", ["a"])
    (tmp_path / "waves.txt").write_text("0 0.0\n1e-12 x\n")
    with pytest.raises(PathsError, match="waves.txt"):
        paths.read_waves(tmp_path / "waves.txt", ["a"])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_an_empty_wave_file_is_refused(tmp_path):
    (tmp_path / "waves.txt").write_text("")
    with pytest.raises(PathsError):
        paths.read_waves(tmp_path / "waves.txt", ["a"])


# the gate

def test_relative_error_is_sta_over_ngspice_less_one():
    assert paths.relative_error(1.05, 1.0) == pytest.approx(0.05)
    assert paths.relative_error(0.45, 0.5) == pytest.approx(-0.1)
    for sta, spice in ((1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("nan")), (float("inf"), 1.0)):
        with pytest.raises(PathsError, match="cannot be compared"):
            paths.relative_error(sta, spice)


@pytest.mark.parametrize("error, passes", [(0.1001, False), (0.0999, True), (-0.1001, False), (-0.0999, True),
                                           (float("nan"), False)])
def test_within_holds_both_signs_to_ten_percent(error, passes):
    assert paths.within(error) is passes


def result_rows(sta=None):
    rows = [{"path": "rise0", "edge": "rise", "sta_max_ns": 1.02, "sta_min_ns": 0.98, "ngspice_ns": 1.0},
            {"path": "fall0", "edge": "fall", "sta_max_ns": 2.1, "sta_min_ns": 1.9, "ngspice_ns": 2.0}]
    for (edge, analysis), value in (sta or {}).items():
        rows[0 if edge == "rise" else 1][f"sta_{analysis}_ns"] = value
    return rows


def chain_result_rows(source="paths"):
    """Chain rows inside the limit: the max analysis 2% over ngspice, the min analysis 3% under."""
    rows = []
    for cell_name in paths.CHAIN_CELLS:
        for launch in chains.EDGES:
            for depth in paths.CHAIN_DEPTHS:
                spice = 0.05 * depth + (0.01 if launch == "fall" else 0.0)
                rows.append({"chain": cell_name, "launch": launch, "depth": depth, "ngspice_ns": spice,
                             "sta_max_ns": spice * 1.02, "sta_min_ns": spice * 0.97, "error_max": 0.02,
                             "error_min": -0.03, "source": source})
    return rows


def chain_row(rows, cell_name, launch, depth):
    found = [row for row in rows if (row["chain"], row["launch"], row["depth"]) == (cell_name, launch, depth)]
    assert len(found) == 1
    return found[0]


def write_result(tmp_path, corners):
    """paths.json with the given corners, each given passing chain rows unless it has its own."""
    path = tmp_path / "paths.json"
    corners = {name: {"chains": chain_result_rows(), **corner} for name, corner in corners.items()}
    path.write_text(json.dumps({"generated_by": "abvar.paths", "corners": corners}))
    return path


def test_check_passes_paths_inside_ten_percent(tmp_path):
    paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows()}, "slow_1p08V_125C": {"paths": result_rows()}}))


@pytest.mark.parametrize("edge, analysis, spice", [("rise", "max", 1.0), ("rise", "min", 1.0), ("fall", "max", 2.0),
                                                   ("fall", "min", 2.0)])
@pytest.mark.parametrize("sign", [1, -1], ids=["over", "under"])
def test_check_fails_an_arrival_just_past_ten_percent(tmp_path, edge, analysis, spice, sign):
    inside = write_result(tmp_path, {CORNER: {"paths": result_rows({(edge, analysis): spice * (1 + sign * 0.0999)})}})
    paths.check(inside)
    past = write_result(tmp_path, {CORNER: {"paths": result_rows({(edge, analysis): spice * (1 + sign * 0.1001)})}})
    with pytest.raises(PathsError, match=f"1 path arrival.* {CORNER} {edge} {analysis} [+-]10.01%"):
        paths.check(past)


def test_check_fails_a_missing_or_garbled_result(tmp_path):
    with pytest.raises(PathsError, match="missing"):
        paths.check(tmp_path / "paths.json")
    (tmp_path / "paths.json").write_text('{"corners": {')
    with pytest.raises(PathsError, match="not readable JSON"):
        paths.check(tmp_path / "paths.json")
    with pytest.raises(PathsError, match="no corner"):
        paths.check(write_result(tmp_path, {}))
    rows = result_rows()
    rows[1]["ngspice_ns"] = 0.0
    with pytest.raises(PathsError, match="cannot be compared"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": rows}}))
    rows = result_rows()
    del rows[1]["sta_min_ns"]
    with pytest.raises(PathsError, match="garbled path row"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": rows}}))
    (tmp_path / "paths.json").write_text("[]")
    with pytest.raises(PathsError, match="no corner"):
        paths.check(tmp_path / "paths.json")


@pytest.mark.parametrize("rows", [[], result_rows()[:1]], ids=["no paths", "no falling path"])
def test_check_fails_a_corner_without_both_paths(tmp_path, rows):
    with pytest.raises(PathsError):
        paths.check(write_result(tmp_path, {CORNER: {"paths": rows}, "slow_1p08V_125C": {"paths": result_rows()}}))


# the gate on the chains

@pytest.mark.parametrize("analysis", paths.ANALYSES)
@pytest.mark.parametrize("sign", [1, -1], ids=["over", "under"])
def test_check_fails_a_chain_arrival_just_past_ten_percent(tmp_path, analysis, sign):
    rows = chain_result_rows()
    row = chain_row(rows, NAND3, "fall", 8)
    row[f"sta_{analysis}_ns"] = row["ngspice_ns"] * (1 + sign * 0.0999)
    paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))
    row[f"sta_{analysis}_ns"] = row["ngspice_ns"] * (1 + sign * 0.1001)
    with pytest.raises(PathsError, match=f"1 path arrival.* {CORNER} chain {NAND3} fall depth 8 {analysis} "
                                         f"[+-]10.01%"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))


def test_check_lists_every_miss_of_the_paths_and_the_chains(tmp_path):
    typ = chain_result_rows()
    chain_row(typ, BUF1, "rise", 16)["sta_min_ns"] *= 0.8
    chain_row(typ, NAND3, "rise", 1)["sta_max_ns"] *= 1.2
    slow = chain_result_rows()
    chain_row(slow, NAND3, "fall", 4)["sta_min_ns"] *= 0.8
    path = write_result(tmp_path, {CORNER: {"paths": result_rows({("fall", "max"): 2.5}), "chains": typ},
                                   "slow_1p08V_125C": {"paths": result_rows(), "chains": slow}})
    with pytest.raises(PathsError, match="4 path arrival") as raised:
        paths.check(path)
    for shown in (f"{CORNER} fall max +25.00%", f"{CORNER} chain {BUF1} rise depth 16 min -22.40%",
                  f"{CORNER} chain {NAND3} rise depth 1 max +22.40%",
                  f"slow_1p08V_125C chain {NAND3} fall depth 4 min -22.40%"):
        assert shown in str(raised.value)


def test_check_takes_the_chain_error_from_the_arrivals_not_the_stored_one(tmp_path):
    rows = chain_result_rows()
    row = chain_row(rows, BUF1, "fall", 1)
    row["sta_max_ns"] = row["ngspice_ns"] * 1.3
    with pytest.raises(PathsError, match=f"chain {BUF1} fall depth 1 max \\+30.00%"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))
    rows = chain_result_rows()
    chain_row(rows, BUF1, "fall", 1)["error_min"] = -0.5
    paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))


def test_check_fails_a_missing_chain_row(tmp_path):
    rows = [row for row in chain_result_rows() if (row["chain"], row["launch"], row["depth"]) != (BUF1, "rise", 4)]
    with pytest.raises(PathsError, match=f"{CORNER} has no chain row {BUF1} rise depth 4 \\(1 missing\\)"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))
    with pytest.raises(PathsError, match="no chain row .*\\(16 missing\\)"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": []}}))


def test_check_fails_a_chain_row_given_twice(tmp_path):
    rows = chain_result_rows()
    rows.append(dict(chain_row(rows, NAND3, "fall", 16)))
    with pytest.raises(PathsError, match=f"holds the chain row {NAND3} fall depth 16 twice"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))


@pytest.mark.parametrize("change, message", [
    (("depth", 2), f"unexpected chain row {NAND3} rise depth 2"),
    (("chain", INV8), f"unexpected chain row {INV8} rise depth 8"),
    (("launch", "up"), f"unexpected chain row {NAND3} up depth 8"),
    (("sta_max_ns", "0.41"), "garbled chain row \\(TypeError: sta_max_ns is '0.41'"),
    (("ngspice_ns", None), "garbled chain row \\(TypeError: ngspice_ns is None"),
    (("sta_min_ns", True), "garbled chain row \\(TypeError: sta_min_ns is True"),
    (("depth", "8"), "garbled chain row \\(TypeError: depth is '8'"),
    (("depth", 8.0), "garbled chain row \\(TypeError: depth is 8.0"),
    (("ngspice_ns", 0.0), "cannot be compared"),
    (("sta_min_ns", float("nan")), "cannot be compared"),
])
def test_check_fails_an_unexpected_or_garbled_chain_row(tmp_path, change, message):
    rows = chain_result_rows()
    key, value = change
    chain_row(rows, NAND3, "rise", 8)[key] = value
    with pytest.raises(PathsError, match=message):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))


@pytest.mark.parametrize("key", ["chain", "launch", "depth", "ngspice_ns", "sta_max_ns", "sta_min_ns"])
def test_check_fails_a_chain_row_without_a_key(tmp_path, key):
    rows = chain_result_rows()
    del chain_row(rows, BUF1, "fall", 8)[key]
    with pytest.raises(PathsError, match=f"garbled chain row \\(KeyError: '{key}'\\)"):
        paths.check(write_result(tmp_path, {CORNER: {"paths": result_rows(), "chains": rows}}))


@pytest.mark.parametrize("chains_value, message", [(None, "KeyError: 'chains'"), ({}, "not a list")],
                         ids=["absent", "not a list"])
def test_check_fails_a_corner_without_its_chain_rows(tmp_path, chains_value, message):
    path = write_result(tmp_path, {CORNER: {"paths": result_rows()}})
    data = json.loads(path.read_text())
    if chains_value is None:
        del data["corners"][CORNER]["chains"]
    else:
        data["corners"][CORNER]["chains"] = chains_value
    path.write_text(json.dumps(data))
    with pytest.raises(PathsError, match=f"{CORNER} has a garbled chain row .*{message}"):
        paths.check(path)


def test_chain_rows_give_both_errors_of_each_depth():
    arrivals = {cell_name: {analysis: {launch: {depth: 0.1 * depth * (1.05 if analysis == "max" else 0.9)
                                                for depth in chains.ALL_DEPTHS} for launch in chains.EDGES}
                            for analysis in paths.ANALYSES} for cell_name in paths.CHAIN_CELLS}
    delays = {cell_name: {launch: {depth: 0.1 * depth for depth in paths.CHAIN_DEPTHS} for launch in chains.EDGES}
              for cell_name in paths.CHAIN_CELLS}
    rows = paths.chain_rows(arrivals, delays, "paths")
    assert len(rows) == 16
    row = chain_row(rows, BUF1, "fall", 16)
    assert row["ngspice_ns"] == pytest.approx(1.6) and row["sta_max_ns"] == pytest.approx(1.68)
    assert row["error_max"] == pytest.approx(0.05) and row["error_min"] == pytest.approx(-0.1)
    assert row["source"] == "paths"


def test_a_chain_timed_without_its_liberty_names_the_corner(tmp_path):
    with pytest.raises(PathsError, match=f"{CORNER}: chain {NAND3}: Liberty file missing"):
        paths.time_chains(tmp_path, kit.corner(CORNER))


# the chains stage's nominal decks at the mission corners

MISSION = tuple(kit.Corner(name, "ss" if "slow" in name else "ff", 1.08 if "slow" in name else 1.32, temp)
                for name, temp in zip(corners.MISSION_CORNERS, (116.2, -55.0, -55.0, 127.7)))


def nominal_ns(number, cell_name, launch, depth):
    return 0.04 * depth + 0.001 * number + (0.002 if cell_name == NAND3 else 0.0) + (0.003 if launch == "fall" else 0)


def write_chains(build, **changes):
    """A chains.json as `chaindecks.read_chains` takes it, one sample a set, with the given top-level changes."""
    delays = {}
    for number, corner in enumerate(MISSION):
        delays[corner.name] = {}
        for cell_name in paths.CHAIN_CELLS:
            nominal = {launch: {str(depth): nominal_ns(number, cell_name, launch, depth)
                                for depth in chains.ALL_DEPTHS} for launch in chains.EDGES}
            local = {launch: {str(depth): [value] for depth, value in by_depth.items()}
                     for launch, by_depth in nominal.items()}
            delays[corner.name][cell_name] = {"nominal": nominal, "local": local}
    data = {"command": "abvar chains --sample ci", "samples": 1, "seeds": {}, "cells": list(paths.CHAIN_CELLS),
            "chains": {name: {"kind": "table", "cells": list(chains.single(name))} for name in paths.CHAIN_CELLS},
            "corners": {corner.name: {"vdd": corner.vdd, "temp": corner.temp,
                                      "sections": {"nominal": corner.section}} for corner in MISSION},
            "delays": delays, "wire_pf": 0.005, "slew_ns": chains.INPUT_SLEW_NS,
            "transient": chaindecks.TRANSIENT.label}
    data.update(changes)
    path = Path(build) / chaindecks.RESULT
    path.write_text(json.dumps(data))
    return path


def test_the_mission_corners_take_the_chains_stage_nominal_delays(tmp_path):
    written = write_chains(tmp_path)
    found, path = paths.chain_reference(tmp_path, (kit.corner(CORNER),) + MISSION)
    assert path == written and list(found) == list(corners.MISSION_CORNERS)
    for number, corner in enumerate(MISSION):
        for cell_name in paths.CHAIN_CELLS:
            for launch in chains.EDGES:
                assert found[corner.name][cell_name][launch] == {
                    depth: nominal_ns(number, cell_name, launch, depth) for depth in paths.CHAIN_DEPTHS}


def test_kit_corners_alone_need_no_chains_result(tmp_path):
    assert paths.chain_reference(tmp_path, kit.KIT_CORNERS) == ({}, None)
    with pytest.raises(PathsError, match="chains.json missing"):
        paths.chain_reference(tmp_path, kit.KIT_CORNERS + MISSION[:1])


def drop_corner(build, name):
    path = write_chains(build)
    data = json.loads(path.read_text())
    del data["corners"][name], data["delays"][name]
    path.write_text(json.dumps(data))


def drop_chain(build, name):
    path = write_chains(build)
    data = json.loads(path.read_text())
    del data["chains"][name]
    for entry in data["delays"].values():
        del entry[name]
    path.write_text(json.dumps(data))


def change_corner(build, name, key, value):
    path = write_chains(build)
    data = json.loads(path.read_text())
    data["corners"][name][key] = value
    path.write_text(json.dumps(data))


def change_nominal(build, name, value):
    path = write_chains(build)
    data = json.loads(path.read_text())
    data["delays"][name][NAND3]["nominal"]["fall"]["8"] = value
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("make, message", [
    (lambda build: write_chains(build, wire_pf=0.01), "the chains ran with wire_pf 0.01, the paths stage's decks "
                                                      "with 0.005"),
    (lambda build: write_chains(build, slew_ns=0.06), "the chains ran with slew_ns 0.06, the paths stage's decks "
                                                      "with 0.0576"),
    (lambda build: write_chains(build, transient="max_step 1e-11"), "the chains ran with transient"),
    (lambda build: write_chains(build, transient=None), "the chains ran with transient None"),
    (lambda build: drop_corner(build, "mission_fast_hot"), "holds no chains at mission_fast_hot"),
    (lambda build: drop_chain(build, NAND3), f"holds no chain {NAND3} of 16 {NAND3}"),
    (lambda build: write_chains(build, chains={name: {"kind": "table", "cells": [BUF1] * 16}
                                               for name in paths.CHAIN_CELLS}), f"holds no chain {NAND3} of 16"),
    (lambda build: change_corner(build, "mission_slow_cold", "vdd", 1.2), "mission_slow_cold ran with vdd 1.2"),
    (lambda build: change_corner(build, "mission_fast_cold", "temp", -40.0), "mission_fast_cold ran with temp -40"),
    (lambda build: change_corner(build, "mission_slow_hot", "sections", {"nominal": "mos_tt"}),
     "mission_slow_hot ran with nominal section 'mos_tt'"),
    (lambda build: change_nominal(build, "mission_fast_hot", -0.1), "not a positive number"),
    (lambda build: change_nominal(build, "mission_fast_hot", "0.3"), "not a positive number"),
])
def test_a_chains_result_that_does_not_match_the_decks_is_refused(tmp_path, make, message):
    make(tmp_path)
    with pytest.raises(PathsError, match=message) as raised:
        paths.chain_reference(tmp_path, (kit.corner(CORNER),) + MISSION)
    assert str(tmp_path / chaindecks.RESULT) in str(raised.value)


def test_a_chains_result_without_a_setting_is_refused(tmp_path):
    path = write_chains(tmp_path)
    data = json.loads(path.read_text())
    del data["transient"]
    path.write_text(json.dumps(data))
    with pytest.raises(PathsError, match="chains.json has no 'transient'"):
        paths.chain_reference(tmp_path, MISSION)


# the report's chain section

def fake_result(tmp_path):
    """A small paths.json with every key the report reads, at one kit and one mission corner."""
    path_row = {"start": "cin", "launch": "rise", "end": "cout", "edge": "rise", "stages": 17, "ngspice_ns": 1.0,
                "sta_max_ns": 1.05, "error_max": 0.05, "sta_min_ns": 0.99, "error_min": -0.01}
    hand = {"path_sum_ns": 1.05, "path_arrival_ns": 1.05, "instance": "u1", "cell": NAND3, "pin": "A",
            "edge": "fall", "table_ns": 0.1, "sdf_ns": 0.1}
    typ = chain_result_rows()
    row = chain_row(typ, NAND3, "rise", 8)
    row["error_max"], row["error_min"] = 0.0123, -0.0456
    mission = chain_result_rows(chaindecks.RESULT)
    row = chain_row(mission, BUF1, "fall", 16)
    row["error_max"], row["error_min"] = -0.0789, 0.1011
    data = {"command": "abvar paths --sample ci", "commit": "abc1234", "design": "abvar/synth/adder_parity.v",
            "slew_ns": 0.06, "load_pf": 0.005, "limit": 0.1, "transient": "trap", "sdf_digits": 4,
            "fine": {"corner": CORNER, "transient": "fine", "ngspice_ns": 1.0, "coarse_ns": 1.0, "error": 0.0,
                     "limit": 0.005, "stages": 17},
            "refused": [], "deck_seconds": 10.0, "decks": 4, "chain_cells": list(paths.CHAIN_CELLS),
            "chain_depths": list(paths.CHAIN_DEPTHS), "chain_stages": 16, "chain_slew_ns": chains.INPUT_SLEW_NS,
            "chain_wire_pf": 0.005, "chain_transient": "chain step", "chain_reference": "build/chains.json",
            "corners": {name: {"paths": [path_row], "cells": {}, "sdf_gap_ns": 0.0, "hand_check": hand,
                               "chains": rows}
                        for name, rows in ((CORNER, typ), ("mission_fast_hot", mission))}}
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(data))
    return path, data


def test_the_report_gives_each_chain_error_by_corner_edge_and_depth(tmp_path):
    path, _ = fake_result(tmp_path)
    text = paths.report(path, tmp_path / "paths.md").read_text()
    section = text[text.index("## Chains"):text.index("## Mapping and SDF")]
    assert text.index("| corner | path | edge |") < text.index("## Chains")
    assert "| corner | chain | launch | depth 1 | depth 4 | depth 8 | depth 16 |" in section
    assert ("| typ_1p20V_25C | nand3_1 | rise | +2.00 / -3.00% | +2.00 / -3.00% | +1.23 / -4.56% "
            "| +2.00 / -3.00% |") in section
    assert ("| mission_fast_hot | buf_1 | fall | +2.00 / -3.00% | +2.00 / -3.00% | +2.00 / -3.00% "
            "| -7.89 / +10.11% |") in section
    assert len([line for line in section.splitlines() if line.startswith("| typ_1p20V_25C |")]) == 4
    assert "16 stages of one cell (nand3_1 and buf_1)" in section
    assert "5 fF of wire" in section and "transition of 0.0576 ns" in section
    assert "The paths stage ran the decks at typ_1p20V_25C." in section
    assert "At mission_fast_hot the delays are the chains stage's own nominal decks, read from build/chains.json." \
        in section
    assert "within 10%" in section
    assert paths.report(path, tmp_path / "again.md").read_text() == text


def test_the_report_refuses_a_result_without_its_chains(tmp_path):
    path, data = fake_result(tmp_path)
    data["corners"][CORNER]["chains"].pop()
    path.write_text(json.dumps(data))
    with pytest.raises(PathsError, match=f"{CORNER} has no chain row {BUF1} fall depth 16"):
        paths.report(path, tmp_path / "paths.md")
    del data["chain_depths"]
    path.write_text(json.dumps(data))
    with pytest.raises(PathsError, match="no 'chain_depths'"):
        paths.report(path, tmp_path / "paths.md")


# table lookup

INDEX_1 = (0.01, 0.05, 0.2)
INDEX_2 = (0.001, 0.01, 0.05)
VALUES = ((0.010, 0.020, 0.060),
          (0.015, 0.030, 0.080),
          (0.030, 0.050, 0.150))


def table(index_1=INDEX_1, index_2=INDEX_2, values=VALUES):
    return Table("cell_rise", "case table", index_1, index_2, values)


@pytest.mark.parametrize("slew, load, expected", [
    # last interval of both, u = 1/3 and v = 1/2
    (0.1, 0.03, (2 / 3) * 0.5 * 0.030 + (1 / 3) * 0.5 * 0.050 + (2 / 3) * 0.5 * 0.080 + (1 / 3) * 0.5 * 0.150),
    # first interval of both, u = 1/4 and v = 1/3
    (0.02, 0.004, 0.75 * (2 / 3) * 0.010 + 0.25 * (2 / 3) * 0.015 + 0.75 * (1 / 3) * 0.020 + 0.25 * (1 / 3) * 0.030),
    (0.2, 0.05, 0.150),
    (0.01, 0.001, 0.010),
])
def test_lookup_is_bilinear_on_the_grid_and_off_it(slew, load, expected):
    assert paths.lookup(table(), slew, load) == pytest.approx(expected, abs=1e-12)


def test_the_hand_values_of_lookup():
    assert paths.lookup(table(), 0.1, 0.03) == pytest.approx(0.07, abs=1e-12)
    assert paths.lookup(table(), 0.02, 0.004) == pytest.approx(0.015, abs=1e-12)


@pytest.mark.parametrize("slew, load, expected", [
    # below the first slew, u = -0.2 in the first interval
    (0.002, 0.004, 1.2 * (2 / 3) * 0.010 - 0.2 * (2 / 3) * 0.015 + 1.2 * (1 / 3) * 0.020 - 0.2 * (1 / 3) * 0.030),
    # below the first load, v = -1/9
    (0.02, 0.0, 0.75 * (10 / 9) * 0.010 + 0.25 * (10 / 9) * 0.015 - 0.75 * (1 / 9) * 0.020 - 0.25 * (1 / 9) * 0.030),
    # past both ends, u = 2 and v = 3/2 in the last intervals
    (0.35, 0.07, (-1) * (-0.5) * 0.030 + 2 * (-0.5) * 0.050 + (-1) * 1.5 * 0.080 + 2 * 1.5 * 0.150),
])
def test_lookup_extends_the_end_intervals(slew, load, expected):
    assert paths.lookup(table(), slew, load) == pytest.approx(expected, abs=1e-12)


def test_the_hand_values_past_the_ends():
    assert paths.lookup(table(), 0.002, 0.004) == pytest.approx(0.012, abs=1e-12)
    assert paths.lookup(table(), 0.02, 0.0) == pytest.approx(0.010, abs=1e-12)
    assert paths.lookup(table(), 0.35, 0.07) == pytest.approx(0.295, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    (dict(index_1=(0.2, 0.05, 0.01)), "index values must rise"),
    (dict(index_2=(0.001, 0.05, 0.01)), "index values must rise"),
    (dict(index_1=(0.01, 0.01, 0.2)), "index values must rise"),
    (dict(values=VALUES[:2]), "does not match"),
    (dict(index_1=(0.01,), index_2=(0.001,), values=((0.01,),)), "does not match"),
])
def test_lookup_refuses_a_bad_table(case, message):
    with pytest.raises(PathsError, match=message):
        paths.lookup(table(**case), 0.1, 0.03)


def test_lookup_refuses_a_point_that_is_not_a_number():
    with pytest.raises(PathsError, match="not a number"):
        paths.lookup(table(), float("nan"), 0.03)


# SDF

def sdf_cell(cell, instance, *iopaths):
    lines = "".join(f"    (IOPATH {line})\n" for line in iopaths)
    return f' (CELL\n  (CELLTYPE "{cell}")\n  (INSTANCE {instance})\n  (DELAY\n   (ABSOLUTE\n{lines}   )\n  )\n )\n'


def sdf(*cells):
    top = (' (CELL\n  (CELLTYPE "adder_parity")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n'
           '    (INTERCONNECT a u1/A (0.0000::0.0000))\n   )\n  )\n )\n')
    return '(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "adder_parity")\n' + top + "".join(cells) + ")\n"


NAND_ENTRY = sdf_cell(NAND3, "u2", "A Y (0.0100::0.0200) (0.0300::0.0400)", "B Y (0.0500::0.0600) (0.0700::0.0800)",
                      "C Y (0.0900::0.1000) (0.1100::0.1200)")


def test_iopath_reads_rise_then_fall():
    text = sdf(sdf_cell(INV8, "u1", "A Y (0.0010::0.0020) (0.0030::0.0040)"), NAND_ENTRY)
    assert paths.sdf_iopath(text, "u2", "B", "Y", "case") == {"rise": (0.05, 0.06), "fall": (0.07, 0.08)}
    assert paths.sdf_iopath(text, "u1", "A", "Y", "case") == {"rise": (0.001, 0.002), "fall": (0.003, 0.004)}


@pytest.mark.parametrize("text, instance, message", [
    (sdf(sdf_cell(NAND3, "u2", "B Y (0.0500::0.0600) (0.0700:0.0800)")), "u2", "unparsed IOPATH line"),
    (sdf(sdf_cell(NAND3, "u2", "B Y (0.0500::0.0600)")), "u2", "unparsed IOPATH line"),
    (sdf(sdf_cell(NAND3, "u2", "B Y (0.0500::0.0600) (0.07OO::0.0800)")), "u2", "unparsed IOPATH line"),
    (sdf(sdf_cell(NAND3, "u2", "B Y (::0.0600) (0.0700::0.0800)")), "u2", "leaves a value out"),
    (sdf(NAND_ENTRY), "u3", "0 CELL entries for instance u3"),
    (sdf(NAND_ENTRY, NAND_ENTRY), "u2", "2 CELL entries for instance u2"),
    (sdf(sdf_cell(NAND3, "u2", "A Y (0.0100::0.0200) (0.0300::0.0400)")), "u2", "0 IOPATH B Y entries"),
    (sdf(sdf_cell(NAND3, "u2", "B Y (0.05::0.06) (0.07::0.08)", "B Y (0.05::0.06) (0.07::0.08)")), "u2",
     "2 IOPATH B Y entries"),
])
def test_iopath_refuses_a_garbled_or_missing_entry(text, instance, message):
    with pytest.raises(PathsError, match=message):
        paths.sdf_iopath(text, instance, "B", "Y", "case")


HALF_DIGIT = 0.5 * 10 ** -paths.SDF_DIGITS


def timed(first, second, arrival=None):
    stages = [{"instance": "u1", "delay_ns": first}, {"instance": "u2", "delay_ns": second}]
    return {("rise0", "max"): {"arrival_ns": first + second if arrival is None else arrival, "stages": stages}}


@pytest.mark.parametrize("sign", [1, -1])
def test_an_sdf_stage_just_past_half_the_last_digit_fails(sign):
    plain = timed(0.1, 0.2)
    paths.compare_sdf(plain, timed(0.1, 0.2 + sign * 0.98 * HALF_DIGIT), "case")
    with pytest.raises(PathsError, match="stage u2"):
        paths.compare_sdf(plain, timed(0.1, 0.2 + sign * 1.02 * HALF_DIGIT), "case")


@pytest.mark.parametrize("sign", [1, -1])
def test_an_sdf_arrival_just_past_its_bound_fails(sign):
    plain = timed(0.1, 0.2)
    paths.compare_sdf(plain, timed(0.1, 0.2, 0.3 + sign * 2 * 0.98 * HALF_DIGIT), "case")
    with pytest.raises(PathsError, match="arrives at"):
        paths.compare_sdf(plain, timed(0.1, 0.2, 0.3 + sign * 2 * 1.02 * HALF_DIGIT), "case")


def test_compare_sdf_gives_the_worst_stage_in_both_orders():
    plain = timed(0.1, 0.2)
    assert paths.compare_sdf(plain, timed(0.1 + 1e-5, 0.2 - 3e-5), "case") == pytest.approx(3e-5, abs=1e-12)
    assert paths.compare_sdf(plain, timed(0.1 - 3e-5, 0.2 + 1e-5), "case") == pytest.approx(3e-5, abs=1e-12)


# STA report, generated here with OpenSTA on the hand library

# chain_linear.lib by hand: delay = start + slope * load, flat in slew. Each stage drives the next
# stage's pin (2, 1 and 1.5 fF) and the output 5 fF.
LOADS = (0.002, 0.001, 0.0015, 0.005)
HAND_DELAYS = {
    "rise0": (0.01 + 0.1 * 0.002, 0.025 + 0.4 * 0.001, 0.04 + 0.6 * 0.0015, 0.035 + 0.7 * 0.005),
    "fall0": (0.02 + 0.2 * 0.002, 0.015 + 0.3 * 0.001, 0.03 + 0.5 * 0.0015, 0.012 + 0.8 * 0.005),
}


@pytest.fixture(scope="module")
def four_stages(tmp_path_factory):
    netlist = pathsearch.read_verilog(FOUR_STAGES.read_text(), str(FOUR_STAGES), CI_SAMPLE)
    found = pathsearch.search(netlist)
    chosen = {edge: pathsearch.longest(found, edge)[:1] for edge in paths.EDGES}
    folder = tmp_path_factory.mktemp("sta")
    parsed = paths.run_sta(LINEAR, FOUR_STAGES, folder, chosen)
    return {"chosen": chosen, "parsed": parsed, "text": (folder / "report.txt").read_text()}


def parse(text, four_stages):
    return paths.parse_report(text, four_stages["chosen"], "report.txt")


def sections(text):
    """The report cut at each path mark, keyed by the mark."""
    parts = re.split(r"(?m)^(?=path )", text)
    assert parts[0] == ""
    return {part.splitlines()[0]: part for part in parts[1:]}


def test_the_report_gives_the_hand_delays(four_stages):
    parsed = four_stages["parsed"]
    assert set(parsed) == {("rise0", "max"), ("rise0", "min"), ("fall0", "max"), ("fall0", "min")}
    assert four_stages["chosen"]["rise"][0].launch == "fall"
    for (label, analysis), path in parsed.items():
        assert [stage["delay_ns"] for stage in path["stages"]] == pytest.approx(HAND_DELAYS[label], abs=1e-6)
        assert [stage["load_pf"] for stage in path["stages"]] == pytest.approx(LOADS, abs=1e-9)
        assert path["arrival_ns"] == pytest.approx(sum(HAND_DELAYS[label]), abs=1e-6)
    rising = parsed[("rise0", "max")]["stages"]
    assert [(stage["input_edge"], stage["output_edge"]) for stage in rising] == [
        ("fall", "rise"), ("rise", "fall"), ("fall", "fall"), ("fall", "rise")]
    assert rising[0]["input_slew_ns"] == pytest.approx(paths.SLEW_NS)


def test_a_report_missing_a_path_fails(four_stages):
    cut = "".join(part for mark, part in sections(four_stages["text"]).items() if mark != "path fall0 min")
    with pytest.raises(PathsError, match="no path fall0 min in the report"):
        parse(cut, four_stages)


def test_a_report_with_an_extra_path_fails(four_stages):
    extra = sections(four_stages["text"])["path rise0 max"].replace("path rise0 max", "path rise1 max")
    with pytest.raises(PathsError, match="unexpected path rise1 max"):
        parse(four_stages["text"] + extra, four_stages)


def test_a_path_given_twice_fails(four_stages):
    again = sections(four_stages["text"])["path rise0 max"]
    with pytest.raises(PathsError, match="path rise0 max given twice"):
        parse(four_stages["text"] + again, four_stages)


@pytest.mark.parametrize("old, new, message", [
    ("Path Type: max\n", "Path Type: max\nsome other line\n", "unparsed line: 'some other line'"),
    ("Path Type: max\n", "Path Type: max\nWarning: a made-up warning\n", "OpenSTA reported"),
    ("path rise0 max\n", "Report of the adder\npath rise0 max\n", "unparsed line before the first path"),
    ("^ u1/Y (sg13g2_inv_8)", "v u1/Y (sg13g2_inv_8)", "u1/Y \\(sg13g2_inv_8\\) makes a fall edge, not a rise edge"),
    ("v u2/A (sg13g2_nand3_1)", "^ u2/A (sg13g2_nand3_1)", "u2/A \\(sg13g2_nand3_1\\) makes a rise edge, not a fall edge"),
    ("u2/A (sg13g2_nand3_1)", "u2/B (sg13g2_nand3_1)", "'u2/B \\(sg13g2_nand3_1\\)' with 3 columns where "
                                                      "'u2/A \\(sg13g2_nand3_1\\)'"),
    ("Path Type: max", "Path Type: min", "Path Type is 'min', not 'max'"),
    ("Startpoint: a (input port)", "Startpoint: b (input port)", "Startpoint is 'b \\(input port\\)'"),
    ("0.115000   data arrival time", "0.115100   data arrival time", "the path at 0.1151 ns"),
    ("(Path is unconstrained)\n", "", "not one path"),
])
def test_a_changed_report_line_fails(four_stages, old, new, message):
    text = four_stages["text"]
    assert old in text
    with pytest.raises(PathsError, match=message):
        parse(text.replace(old, new, 1), four_stages)


def test_a_report_of_a_path_with_one_point_less_fails(four_stages):
    text = four_stages["text"]
    line = next(line for line in text.splitlines() if "u3/A (sg13g2_buf_1)" in line)
    with pytest.raises(PathsError, match="path points, not"):
        parse(text.replace(line + "\n", "", 1), four_stages)


def test_sta_missing_from_the_path_fails(tmp_path, monkeypatch, four_stages):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathsError, match="sta \\(OpenSTA\\) not found"):
        paths.run_sta(LINEAR, FOUR_STAGES, tmp_path / "sta", four_stages["chosen"])


# hand checks (on the build: tests/test_paths_hand.py)

# On chain_linear.lib, inv_8 falls in 0.0202 ns at 1 fF and buf_1 rises in 0.031 ns at 2 fF.
SMALL = {"instance": "u1", "cell": INV8, "pin": "A", "input_edge": "rise", "output_edge": "fall",
         "input_slew_ns": 0.06, "load_pf": 0.001, "delay_ns": 0.0202}
LARGE = {"instance": "u3", "cell": BUF1, "pin": "A", "input_edge": "rise", "output_edge": "rise",
         "input_slew_ns": 0.05, "load_pf": 0.002, "delay_ns": 0.031}


def small_path(order, arrival=0.0512):
    return {"arrival_ns": arrival, "stages": [dict(stage) for stage in order]}


@pytest.fixture(scope="module")
def linear_library():
    return libtables.Library(LINEAR)


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)], ids=["small first", "large first"])
def test_hand_checks_compare_the_largest_stage_with_its_iopath(linear_library, order):
    wrong_small = sdf(sdf_cell(INV8, "u1", "A Y (0.0999::0.0999) (0.0999::0.0999)"),
                      sdf_cell(BUF1, "u3", "A X (0.0310::0.0310) (0.0412::0.0412)"))
    found = paths.hand_checks(linear_library, small_path(order), wrong_small, "case")
    assert (found["instance"], found["edge"], found["sdf_ns"]) == ("u3", "rise", 0.031)
    assert found["table_ns"] == pytest.approx(0.031, abs=1e-12)
    wrong_large = sdf(sdf_cell(INV8, "u1", "A Y (0.0101::0.0101) (0.0202::0.0202)"),
                      sdf_cell(BUF1, "u3", "A X (0.0320::0.0320) (0.0412::0.0412)"))
    with pytest.raises(PathsError, match="IOPATH A X of u3 prints 0.0320 ns"):
        paths.hand_checks(linear_library, small_path(order), wrong_large, "case")


def test_hand_checks_read_the_iopath_of_the_output_edge(linear_library):
    swapped = sdf(sdf_cell(BUF1, "u3", "A X (0.0412::0.0412) (0.0310::0.0310)"))
    with pytest.raises(PathsError, match="for a rise output"):
        paths.hand_checks(linear_library, small_path((SMALL, LARGE)), swapped, "case")


@pytest.mark.parametrize("sign", [1, -1])
def test_hand_checks_hold_the_sum_and_the_print_to_their_bounds(linear_library, sign):
    bound = 2 * paths.LOOKUP_TOLERANCE_NS
    text = sdf(sdf_cell(BUF1, "u3", "A X (0.0310::0.0310) (0.0412::0.0412)"))
    paths.hand_checks(linear_library, small_path((SMALL, LARGE), 0.0512 + sign * 0.99 * bound), text, "case")
    with pytest.raises(PathsError, match="the tables sum to"):
        paths.hand_checks(linear_library, small_path((SMALL, LARGE), 0.0512 + sign * 1.01 * bound), text, "case")
    printed = HALF_DIGIT + paths.LOOKUP_TOLERANCE_NS
    inside = sdf(sdf_cell(BUF1, "u3", f"A X (0.0310::{0.031 + sign * 0.99 * printed:.7f}) (0.0412::0.0412)"))
    paths.hand_checks(linear_library, small_path((SMALL, LARGE)), inside, "case")
    past = sdf(sdf_cell(BUF1, "u3", f"A X (0.0310::{0.031 + sign * 1.01 * printed:.7f}) (0.0412::0.0412)"))
    with pytest.raises(PathsError, match="IOPATH A X of u3"):
        paths.hand_checks(linear_library, small_path((SMALL, LARGE)), past, "case")


# mapping

EXPECTED_YOSYS = [
    "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.",
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
]


def test_the_expected_abc_warnings_pass():
    log = "\n".join(["2. Executing ABC pass.", *EXPECTED_YOSYS, "   " + EXPECTED_YOSYS[1], "End of script."])
    assert paths.yosys_problems(log) == []


@pytest.mark.parametrize("line", [
    "Warning: Liberty file nokit.lib: cell sg13g2_buf_1 has no area.",
    "ERROR: Can't open input file `nokit.lib' for reading: No such file or directory",
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). Retrying.',
    "ABC: Warnings: genlib library reader cannot detect the AND2 gate and more.",
    "ABC: Warning: Detected 2 multi-output gates.",
    "Warning: Resizing cell port adder_parity.u1.A from 2 bits to 1 bits.",
])
def test_any_other_warning_line_is_flagged(line):
    log = "\n".join([EXPECTED_YOSYS[0], line, EXPECTED_YOSYS[1]])
    assert paths.yosys_problems(log) == [line]


def test_the_adder_maps_onto_the_built_library(tmp_path):
    mapped = paths.map_design(built(BUILD_LIBERTY), tmp_path / "yosys")
    assert mapped == tmp_path / "yosys" / "mapped.v"
    netlist = paths.read_mapped(mapped, CI_SAMPLE)
    assert {instance.cell for instance in netlist.instances} == set(CI_SAMPLE)
    assert paths.yosys_problems((tmp_path / "yosys" / "yosys.log").read_text()) == []


def test_mapping_fails_without_its_liberty_or_yosys(tmp_path, monkeypatch):
    with pytest.raises(PathsError, match="Liberty file missing"):
        paths.map_design(tmp_path / "nokit.lib", tmp_path / "yosys")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathsError, match="yosys not found"):
        paths.map_design(LINEAR, tmp_path / "yosys")


def test_the_stage_files_are_package_data():
    patterns = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["package-data"]["abvar"]
    package = ROOT / "abvar"
    for path in (paths.STA_SCRIPT, package / "decks" / "paths.sp", paths.MAP_SCRIPT, paths.DESIGN):
        relative = path.relative_to(package).as_posix()
        assert any(fnmatch.fnmatch(relative, pattern) for pattern in patterns), relative


# deck nodes

@pytest.mark.parametrize("first, second", [("a[3]", "a_3"), ("A", "a")])
def test_distinct_nets_get_distinct_nodes(first, second):
    assert paths.node(first).lower() != paths.node(second).lower()
