"""Tests of the AOCV report and the chain decks' section of the budget report."""

import json

import pytest

from abvar import chains, reports
from abvar.reports import ReportError

CORNER = "mission_slow_hot"


def chain_result():
    return {
        "command": "abvar chains --sample ci",
        "seeds": {CORNER: {"table": [108000, 108007], "local": [112000, 112007], "global": [100000, 100007]}},
        "samples": 8,
        "transient": "max49.85ps-trtol1-reltol0.0001-trap", "wire_pf": 0.005, "slew_ns": 0.0576,
        "chains": {"sg13g2_nand3_1": {"kind": "table", "cells": ["sg13g2_nand3_1"] * 16}},
        "corners": {CORNER: {"vdd": 1.08, "temp": 116.2, "extrapolated": False,
                             "sections": {"local": "mos_ss_mismatch", "nominal": "mos_ss",
                                          "global": "mos_tt_global_local"}}},
        "cost": {"decks": 140, "workers": 4, "deck_seconds": 725.4,
                 "seconds_per_deck": {"mixed1/global": 6.02, "sg13g2_nand3_1/local": 6.03}},
    }


def check(passed, **figures):
    return dict(figures, passed=passed)


def aocv_result(margin_passed=True, arrival_passed=True):
    rows = [{"chain": "mixed1", "launch": launch, "depth": depth, "analysis": "max", "plain_ns": 0.102 * depth,
             "derated_ns": 0.105 * depth, "target_ns": 0.104 * depth, "nominal_ns": 0.1 * depth,
             "plain_error": 0.02, "removed_ns": 0.103 * depth,
             "margin": check(margin_passed, ratio=1.2, low=0.164, high=6.09),
             "baseline": check(True, error=-0.0096), "arrival": check(arrival_passed or depth != 4, error=0.125),
             "written_ns": 0.12 * depth, "global_target_ns": 0.11 * depth, "global": check(True, excess=0.09)}
            for launch in chains.EDGES for depth in chains.ALL_DEPTHS]
    own = [{"cell": "sg13g2_nand3_1", "launch": launch, "depth": depth, "check": check(True, error=-2e-7)}
           for launch in chains.EDGES for depth in chains.ALL_DEPTHS]
    tables = {"side": "late", "scale": {str(depth): 1.0 for depth in chains.ALL_DEPTHS},
              "sigmas_ns": {"sg13g2_nand3_1": 0.00235}, "absent": [],
              "cells": {"sg13g2_nand3_1": {"rf": {"rise fall": [1.04] * 8},
                                           "written": {"rf": {"rise fall": [1.2087] * 8}}}}}
    miss = None if margin_passed else [-100.0, "margin check of mixed1 rise at depth 1: -100.0%"]
    arrival = None if arrival_passed else [12.5, "arrival check of mixed1 rise at depth 4: +12.5%"]
    return {"command": "abvar aocv --sample ci", "chains_command": "abvar chains --sample ci", "samples": 8,
            "local_study_samples": 30, "comparisons": 192, "level": 5.21e-5, "margin_bound": [0.164, 6.09],
            "pocv_bound": [0.373, 5.53], "arrival_limit": 0.1, "self_limit": 0.01,
            "depths": list(chains.ALL_DEPTHS), "table_depths": list(chains.DEPTHS),
            "corners": {CORNER: {"tables": tables, "global_derate": 1.1615,
                                 "global_derates_by_cell": {"sg13g2_nand3_1": 1.1615}, "played": ["mixed1"],
                                 "unplayed": [], "playback": rows, "self": own, "pocv": [], "miss": miss,
                                 "arrival_miss": arrival,
                                 "file": "build/aocv/abvar_sg13g2_mission_slow_hot.aocv" if margin_passed else None}}}


def write(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


def report(tmp_path, content):
    out = tmp_path / "aocv.md"
    reports.aocv_report(write(tmp_path, "aocv.json", content), write(tmp_path, "chains.json", chain_result()), out)
    return out.read_text()


def test_aocv_report_gives_tables_checks_and_run(tmp_path):
    text = report(tmp_path, aocv_result())
    assert "`abvar chains --sample ci`" in text and "`abvar aocv --sample ci`" in text
    assert "| sg13g2_nand3_1 rise fall | 1.2087 |" in text
    assert "### mission_slow_hot (late, G = 1.1615)" in text
    assert "0.164 to 6.090" in text
    assert "**miss**" not in text
    assert "### mission_slow_hot (late, max analysis), mixed1, input rising" in text
    assert "| 5 | +2.0% | -1.0% | +12.5% | 1.20 (0.16 to 6.09) | +9.0% | +0.00% |" in text
    table = text.split("mixed1, input falling")[1].split("###")[0]
    assert [line.split("|")[1].strip() for line in table.splitlines() if line.startswith("| ") and
            line.split("|")[1].strip().isdigit()] == [str(depth) for depth in range(1, 17)]


def test_aocv_report_marks_a_miss_and_the_file_left_out(tmp_path):
    text = report(tmp_path, aocv_result(margin_passed=False))
    assert "1.20 (0.16 to 6.09) **miss**" in text
    assert "File not written: margin check of mixed1 rise at depth 1: -100.0%." in text


def test_aocv_report_gives_the_arrival_miss(tmp_path):
    text = report(tmp_path, aocv_result(arrival_passed=False))
    assert "| 4 | +2.0% | -1.0% | +12.5% **miss** |" in text
    assert "Arrival check: arrival check of mixed1 rise at depth 4: +12.5%." in text
    assert "File written to `abvar_sg13g2_mission_slow_hot.aocv`." in text


def test_aocv_report_of_a_corner_without_played_chain(tmp_path):
    content = aocv_result()
    corner = content["corners"][CORNER]
    corner.update(played=[], unplayed=["mixed1"], playback=[])
    corner["tables"]["absent"] = ["sg13g2_buf_1"]
    text = report(tmp_path, content)
    assert "No table for sg13g2_buf_1, which has no global derate here, so mixed1 is not played back." in text
    assert "single-cell chains, input rising" in text
    assert "| 3 | not played |  |  |  |  | +0.00% |" in text


@pytest.mark.parametrize("key", ["margin_bound", "corners", "chains_command", "self_limit"])
def test_aocv_report_without_a_key_fails(tmp_path, key):
    content = aocv_result()
    del content[key]
    with pytest.raises(ReportError, match=key):
        report(tmp_path, content)


@pytest.mark.parametrize("key", ["self", "arrival_miss", "played"])
def test_aocv_report_without_a_corner_key_fails(tmp_path, key):
    content = aocv_result()
    del content["corners"][CORNER][key]
    with pytest.raises(ReportError, match=f"'{key}' at {CORNER}"):
        report(tmp_path, content)


def test_aocv_report_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "aocv.json"
    path.write_text("{not json")
    with pytest.raises(ReportError, match="cannot be read"):
        reports.aocv_report(path, write(tmp_path, "chains.json", chain_result()), tmp_path / "aocv.md")


# chain decks in the budget report

def lever():
    return {"corner": CORNER, "samples": 10, "cells": ["sg13g2_nand3_1"],
            "settings": {"chain": "max49.85ps-trtol1-reltol0.0001-trap", "nldm": "max9.97ps-trtol0.02-reltol0.0001"},
            "seconds_per_deck": {"chain": {"sg13g2_nand3_1": 5.76}, "nldm": {"sg13g2_nand3_1": 12.92}},
            "startup_seconds": {"sg13g2_nand3_1": 1.22}, "share_limit": 0.5,
            "rows": [{"cell": "sg13g2_nand3_1", "launch": "rise", "depth": 4, "mu_chain_ns": 0.6903,
                      "mu_nldm_ns": 0.69, "sigma_chain_ns": 0.0062, "sigma_nldm_ns": 0.0061, "share": 0.051,
                      "passed": True},
                     {"cell": "sg13g2_nand3_1", "launch": "fall", "depth": 1, "mu_chain_ns": 0.0899,
                      "mu_nldm_ns": 0.09, "sigma_chain_ns": 0.0013, "sigma_nldm_ns": 0.0013, "share": 0.01,
                      "passed": True}]}


def budget(tmp_path):
    path = tmp_path / "budget.md"
    path.write_text("# Budget\n\n## Parts over their budget\n\nrows\n")
    return path


def test_chain_section_goes_before_the_parts_over_budget(tmp_path):
    path = budget(tmp_path)
    reports.update_chain_lever(path, [write(tmp_path, "lever.json", lever())],
                               write(tmp_path, "chains.json", chain_result()))
    text = path.read_text()
    assert text.index("## Chain decks") < text.index("## Parts over their budget")
    assert "| sg13g2_nand3_1 | 10 | 5.76 | 12.92 | 1.22 |" in text
    # the largest share and the largest move of the mean, each where it is
    assert "at most 5.1% of the sigma check's bound (sg13g2_nand3_1 rise at depth 4)" in text
    assert "the mean by at most -0.11% (sg13g2_nand3_1 fall at depth 1)" in text
    assert "with 4 ngspice runs sharing the machine" in text


def test_chain_section_without_the_workers_fails(tmp_path):
    content = chain_result()
    del content["cost"]["workers"]
    with pytest.raises(ReportError, match="workers"):
        reports.update_chain_lever(budget(tmp_path), [write(tmp_path, "lever.json", lever())],
                                   write(tmp_path, "chains.json", content))


@pytest.mark.parametrize("key", ["startup_seconds", "rows"])
def test_chain_section_of_a_garbled_lever_fails(tmp_path, key):
    content = lever()
    if key == "rows":
        content["rows"] = []
    else:
        del content[key]
    with pytest.raises(ReportError, match="startup_seconds" if key != "rows" else "no figure"):
        reports.update_chain_lever(budget(tmp_path), [write(tmp_path, "lever.json", content)],
                                   write(tmp_path, "chains.json", chain_result()))


def test_chain_section_without_a_lever_fails(tmp_path):
    with pytest.raises(ReportError, match="no chain lever study"):
        reports.update_chain_lever(budget(tmp_path), [], write(tmp_path, "chains.json", chain_result()))
