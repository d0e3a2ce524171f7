"""Tests of the chains' seeds: each corner's own table and playback seeds, and the global chains on
the global-and-local study's first seeds of their case."""

import json

import pytest

from abvar import aocv, chaindecks, chains, corners, libtables, reports, sampleplan, spice
from abvar.chains import ChainError
from test_montecarlo import write_thermal
from test_reports_aocv import aocv_result, chain_result

PLAN = sampleplan.plan("ci")
PROFILE = type("Profile", (), {"wire_load": 5e-15})


def write_study(build, seeds=None, samples=50):
    """mc.json as the global-and-local study records its models and seeds."""
    if seeds is None:
        seeds = {case: sampleplan.record(PLAN.seeds("global_local", case, samples)) for case in corners.CASES}
    content = {"models": {"file": str(build / "global_local.lib"), "section": "mos_tt_global_local"},
               "seeds": seeds, "samples": samples}
    (build / "mc.json").write_text(json.dumps(content))


@pytest.fixture
def decks(monkeypatch):
    """Chain decks as (corner, chain, study, seed), built without libraries, netlists or ngspice."""
    found = []

    def chain_job(build, corner, chain, chain_name, estimates, wire_pf, models, name, stage="chains", seed=None,
                  transient=None, scale=1.0):
        found.append((corner.name, chain_name, name.partition("/")[0], seed))
        return found[-1]

    monkeypatch.setattr(aocv, "estimates", lambda *args: None)
    monkeypatch.setattr(libtables, "Library", lambda path: None)
    monkeypatch.setattr(chaindecks, "chain_job", chain_job)
    return found


def test_each_corner_takes_its_seeds_and_the_global_chains_share_the_study(tmp_path, decks):
    write_thermal(tmp_path)
    write_study(tmp_path)
    aocv.build_jobs(tmp_path, aocv.PLANS["ci"], PROFILE, PLAN)

    seeds = {}
    for corner_name, chain_name, study, seed in decks:
        seeds.setdefault((corner_name, chain_name, study), []).append(seed)
    for case, corner_name in corners.MISSION.items():
        for cell_name in aocv.PLANS["ci"]["cells"]:
            assert seeds[(corner_name, cell_name, "local")] == PLAN.seeds("table_chains", case)
        assert seeds[(corner_name, "mixed1", "local")] == PLAN.seeds("playback_chains", case)
        assert seeds[(corner_name, "mixed1", "global")] == PLAN.seeds("global_local", case)[:8]
        assert seeds[(corner_name, cell_name, "nominal")] == [None]

    # apart from the global chains and the table chains' cells, no two sets share a seed
    drawn = {}
    for (corner_name, chain_name, study), found in seeds.items():
        if study == "local" and chain_name in aocv.PLANS["ci"]["cells"]:
            chain_name = "tables"
        if study != "nominal":
            drawn.setdefault((corner_name, chain_name, study), set()).update(found)
    sets = list(drawn.values())
    assert all(not sets[first] & sets[second] for first in range(len(sets)) for second in range(first))
    assert len(sets) == 3 * len(corners.MISSION_CORNERS)


@pytest.mark.parametrize("seeds, case", [
    ({case: [1000, 1049] for case in corners.CASES}, "slow_hot"),
    ({**{case: sampleplan.record(PLAN.seeds("global_local", case)) for case in corners.CASES},
      "fast_cold": sampleplan.record(PLAN.seeds("global_local", "fast_cold", 7))}, "fast_cold"),
    ({**{case: sampleplan.record(PLAN.seeds("global_local", case)) for case in corners.CASES},
      "fast_hot": sampleplan.record(PLAN.seeds("global_local", "slow_hot"))}, "fast_hot"),
    ({case: sampleplan.record(PLAN.seeds("global_local", case)) for case in corners.CASES[:3]}, "fast_hot"),
    ({**{case: sampleplan.record(PLAN.seeds("global_local", case)) for case in corners.CASES},
      "slow_cold": "all"}, "slow_cold"),
], ids=["old seeds", "one short", "another case's seeds", "no seeds at a case", "garbled"])
def test_global_chains_refuse_a_study_on_other_seeds(tmp_path, decks, seeds, case):
    write_thermal(tmp_path)
    write_study(tmp_path, seeds)
    expected = (f"mc.json records (no seeds|seeds [0-9]+ to [0-9]+) at {case}, but the global chains there take "
                "seeds .* run 'abvar mc --sample ci' again")
    with pytest.raises(ChainError, match=expected):
        aocv.build_jobs(tmp_path, aocv.PLANS["ci"], PROFILE, PLAN)
    assert decks == []


def test_global_chains_take_a_study_of_just_their_count(tmp_path, decks):
    write_thermal(tmp_path)
    write_study(tmp_path, samples=8)
    aocv.build_jobs(tmp_path, aocv.PLANS["ci"], PROFILE, PLAN)
    assert sorted(seed for _, _, study, seed in decks if study == "global") == sorted(
        seed for case in corners.CASES for seed in PLAN.seeds("global_local", case, 8))


def test_global_chains_need_the_study(tmp_path, decks):
    write_thermal(tmp_path)
    with pytest.raises(ChainError, match="mc.json missing"):
        aocv.build_jobs(tmp_path, aocv.PLANS["ci"], PROFILE, PLAN)


def test_run_chains_records_each_corners_seeds(tmp_path, monkeypatch, decks):
    write_thermal(tmp_path)
    write_study(tmp_path)
    monkeypatch.setattr(spice, "run_jobs", lambda *args, **kwargs: {})
    monkeypatch.setattr(aocv, "collect", lambda jobs, results: {})
    monkeypatch.setattr(aocv, "seconds_per_deck", lambda jobs, seconds: {})
    path = aocv.run_chains(tmp_path, aocv.PLANS["ci"], PROFILE, "reference.toml", PLAN, "abvar chains")
    result = json.loads(path.read_text())
    assert result["samples"] == 8 and "seed_base" not in result
    for case, corner_name in corners.MISSION.items():
        assert result["seeds"][corner_name] == {
            "table": sampleplan.record(PLAN.seeds("table_chains", case)),
            "local": sampleplan.record(PLAN.seeds("playback_chains", case)),
            "global": sampleplan.record(PLAN.seeds("global_local", case, 8))}


def test_mixed_chains_keep_their_draw():
    drawn = chains.draw(aocv.PLANS["ci"]["cells"], aocv.MIXED_DRAW, 1)
    assert aocv.chain_sets(aocv.PLANS["ci"], aocv.MIXED_DRAW)[-1] == ("playback", "mixed1", drawn[0])


# the chain lever reruns the table chains' own seeds

def test_lever_takes_the_table_chains_seeds(tmp_path, monkeypatch, decks):
    write_thermal(tmp_path)

    def stop(*args, **kwargs):
        raise AssertionError("stop before ngspice")

    monkeypatch.setattr(spice, "run_jobs", stop)
    with pytest.raises(AssertionError, match="stop before ngspice"):
        aocv.lever(tmp_path, {"cells": ("sg13g2_nand3_1",)}, PROFILE, PLAN, 10, "fast_hot")
    assert [seed for _, _, _, seed in decks] == PLAN.seeds("table_chains", "fast_hot", 10)


# the seeds as the AOCV file and report name them

def test_header_names_the_corners_table_seeds():
    data = chain_result()
    data["corners"]["mission_slow_hot"]["temp"] = 116.2
    tables = {"side": "late", "scale": {str(depth): 1.0 for depth in chains.DEPTHS}}
    lines = aocv.header(data, "mission_slow_hot", tables, 1.05, "abvar aocv")
    assert "Seeds: 108000 to 108007, 8 samples a chain" in lines


def test_report_names_each_corners_seeds(tmp_path):
    (tmp_path / "aocv.json").write_text(json.dumps(aocv_result()))
    (tmp_path / "chains.json").write_text(json.dumps(chain_result()))
    text = reports.aocv_report(tmp_path / "aocv.json", tmp_path / "chains.json", tmp_path / "aocv.md").read_text()
    assert ("- mission_slow_hot: tables 108000 to 108007, playback chains 112000 to 112007, their "
            "global-and-local runs 100000 to 100007") in text


def test_report_refuses_a_chain_result_without_seeds(tmp_path):
    content = chain_result()
    del content["seeds"]
    (tmp_path / "aocv.json").write_text(json.dumps(aocv_result()))
    (tmp_path / "chains.json").write_text(json.dumps(content))
    with pytest.raises(reports.ReportError, match="has no 'seeds'"):
        reports.aocv_report(tmp_path / "aocv.json", tmp_path / "chains.json", tmp_path / "aocv.md")
