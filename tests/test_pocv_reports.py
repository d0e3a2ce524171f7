"""Tests of the grid study's section of the POCV report and the local study's section of the budget report."""

import datetime
import json
from pathlib import Path

import pytest

from abvar import corners, reports, sampledecks, sampleplan, spice
from abvar.reports import ReportError
from test_reports import LEVERS, STUDY

CASES = Path(__file__).parent / "cases"


# grid study

def candidate(slews, loads, misses, share):
    shape = [4 + len(slews), 4 + len(loads)]
    return {"slews": slews, "loads": loads, "shape": shape, "scored": 49 - shape[0] * shape[1], "misses": misses,
            "worst": {"share": share, "cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "condition": "slow_hot",
                      "table": "ocv_sigma_cell_rise", "statistic": "late", "slew_ns": 1.2, "load_pf": 0.05,
                      "error_ns": 0.0004, "direct_ns": 0.003}}


BASE = candidate([], [], 3, 2.4)
SMALL = candidate([2], [2], 0, 0.7)
IN_USE = candidate([2], [1, 2], 0, 0.6)
LARGE = candidate([0, 1, 2], [2], 0, 0.3)


PLAN = sampleplan.plan("ci")
GRID_SEEDS = [PLAN.first("pocv_grid"), PLAN.first("pocv_grid") + 7]


def local_seeds(samples):
    return {case: [PLAN.first("local", case), PLAN.first("local", case) + samples - 1] for case in corners.CASES}


def grid_study(rows, gained=None):
    return {"cells": ["sg13g2_inv_8", "sg13g2_nand3_1"], "samples": 8, "seeds": GRID_SEEDS,
            "transient": sampledecks.LOCAL_TRANSIENT.label, "gained": gained or {"slews": [2], "loads": [1, 2]},
            "lattices": {}, "candidates": rows}


def test_pocv_grid_section_text():
    text = "\n".join(reports.pocv_grid_section(grid_study([BASE, SMALL, IN_USE, LARGE])))
    assert text.startswith(reports.GRID_HEADING + "\n")
    assert f"on seeds {GRID_SEEDS[0]} to {GRID_SEEDS[1]} at {sampledecks.LOCAL_TRANSIENT.label}" in text
    assert ("- log-spaced grid alone: 4 by 4, 3 of 33 lattice figures over the bound, worst 240% of its bound at "
            "sg13g2_nand3_1 A-Y-B1C1 slow_hot cell_rise late, slew 1.2 ns, load 0.05 pF") in text
    assert ("- first pass in use (slew intervals [2], load intervals [1, 2] gain their middles): 5 by 6, "
            "0 of 19 lattice figures over the bound, worst 60% of its bound") in text


def test_pocv_grid_section_smallest_passing_candidate():
    text = "\n".join(reports.pocv_grid_section(grid_study([BASE, SMALL, IN_USE, LARGE])))
    assert "smallest candidate with no figure over the bound: slew intervals [2], load intervals [2], 5 by 5" in text


def test_pocv_grid_section_smallest_passing_candidate_in_reverse():
    text = "\n".join(reports.pocv_grid_section(grid_study([LARGE, IN_USE, SMALL, BASE])))
    assert "smallest candidate with no figure over the bound: slew intervals [2], load intervals [2], 5 by 5" in text


def test_pocv_grid_section_no_passing_candidate():
    failing = candidate([2], [1, 2], 1, 1.2)
    text = "\n".join(reports.pocv_grid_section(grid_study([BASE, failing])))
    assert "- no candidate kept every figure within the bound" in text
    assert "smallest candidate" not in text


def test_pocv_grid_section_refuses_a_study_without_the_row_in_use():
    with pytest.raises(ReportError, match="no row for the gained points in use"):
        reports.pocv_grid_section(grid_study([BASE, SMALL, LARGE]))
    with pytest.raises(ReportError, match="no row for the gained points in use"):
        reports.pocv_grid_section(grid_study([BASE, SMALL, IN_USE], gained={"slews": [1], "loads": [1, 2]}))


def test_pocv_grid_section_refuses_a_study_without_the_log_spaced_row():
    with pytest.raises(ReportError):
        reports.pocv_grid_section(grid_study([SMALL, IN_USE]))


def write_grid_study(tmp_path, content):
    path = tmp_path / "pocv_grid.json"
    path.write_text(json.dumps(content))
    return path


def test_update_pocv_grid_starts_a_report(tmp_path):
    out = tmp_path / "pocv.md"
    reports.update_pocv_grid(out, write_grid_study(tmp_path, grid_study([BASE, SMALL, IN_USE])))
    assert out.read_text().startswith("# POCV sigma tables\n\n## Grid study\n\nThis section was written by "
                                      "`abvar report pocv-grid`")


@pytest.mark.parametrize("after", ["", "\n## Sampling\n\nsampling\n"], ids=["last", "in the middle"])
def test_update_pocv_grid_replaces_its_section_and_keeps_the_rest(tmp_path, after):
    out = tmp_path / "pocv.md"
    head = "# POCV sigma tables\n\nintro\n\n## Second simulation\n\nsecond\n"
    out.write_text(head + "\n## Grid study\n\nold figures\n" + after)
    study = write_grid_study(tmp_path, grid_study([BASE, SMALL, IN_USE]))
    reports.update_pocv_grid(out, study)
    text = out.read_text()
    assert text.startswith(head + "\n## Grid study\n\nThis section was written by ")
    assert text.endswith(after or "(doc/method.rst, POCV sigma tables).\n")
    assert "old figures" not in text and text.count(reports.GRID_HEADING) == 1

    reports.update_pocv_grid(out, study)
    assert out.read_text() == text


def test_update_pocv_grid_adds_its_section_at_the_end(tmp_path):
    out = tmp_path / "pocv.md"
    out.write_text("# POCV sigma tables\n\n## Sampling\n\nsampling\n")
    reports.update_pocv_grid(out, write_grid_study(tmp_path, grid_study([BASE, SMALL, IN_USE])))
    text = out.read_text()
    assert text.startswith("# POCV sigma tables\n\n## Sampling\n\nsampling\n\n## Grid study\n")


@pytest.mark.parametrize("key", ["candidates", "gained", "cells", "samples", "seeds", "transient"])
def test_update_pocv_grid_refuses_a_study_without_its_key(tmp_path, key):
    content = grid_study([BASE, SMALL, IN_USE])
    del content[key]
    out = tmp_path / "pocv.md"
    with pytest.raises(ReportError, match=f"has no '{key}'"):
        reports.update_pocv_grid(out, write_grid_study(tmp_path, content))
    assert not out.exists()


def test_update_pocv_grid_missing_or_garbled_study(tmp_path):
    out = tmp_path / "pocv.md"
    with pytest.raises(ReportError, match="grid study missing"):
        reports.update_pocv_grid(out, tmp_path / "pocv_grid.json")
    (tmp_path / "pocv_grid.json").write_text('{"candidates": [')
    with pytest.raises(ReportError, match="cannot be read"):
        reports.update_pocv_grid(out, tmp_path / "pocv_grid.json")
    assert not out.exists()


# local study's section of the budget report

LOCAL_LEVERS = {
    "mc": "build/mc_local.json", "mc_command": "abvar mc --study local --sample ci", "samples": 8, "seeds": local_seeds(8),
    "study_transient": sampledecks.LOCAL_TRANSIENT.label, "nldm_transient": spice.TRANSIENT.label,
    "study_s_per_deck": {"sg13g2_inv_8": 4.0, "sg13g2_nand3_1": 6.5},
    "nldm_s_per_deck": {"sg13g2_inv_8": 11.25, "sg13g2_nand3_1": 19.0}, "workers": 2,
    "worst": {"share": 0.234, "cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "condition": "slow_hot", "edge": "fall",
              "kind": "delay_ns", "statistic": "late", "slew_ns": 0.6408, "load_pf": 0.0512,
              "nldm_step_ns": 0.0123, "study_ns": 0.01245},
    "date": "2026-12-20",
}


def write_local_levers(tmp_path, content=None):
    path = tmp_path / "mc_local_levers.json"
    path.write_text(json.dumps(content or LOCAL_LEVERS))
    return path


def test_local_levers_section_text():
    lines = reports.local_levers_section(LOCAL_LEVERS)
    text = "\n".join(lines)
    assert lines[0] == reports.LOCAL_HEADING
    assert f"on {datetime.date.today().isoformat()} from `abvar levers --study local`" in text
    assert "the study that `abvar mc --study local --sample ci` made" in text
    assert f"at {sampledecks.LOCAL_TRANSIENT.label}. The first 8 seeds ran again at the nldm step, " \
           f"{spice.TRANSIENT.label}, with 2 ngspice runs sharing the machine." in text
    assert "| sg13g2_inv_8 | 4.00 | 11.25 |" in lines and "| sg13g2_nand3_1 | 6.50 | 19.00 |" in lines
    assert ("at most 23.4% of the sigma check's bound (10% or 1 ps): sg13g2_nand3_1 A-Y-B1C1 slow_hot fall delay late "
            "at slew 0.6408 ns, load 0.0512 pF, 12.4500 ps against 12.3000 ps at the nldm step.") in text


def test_update_local_levers_goes_before_the_ci_section(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## Index grid\n\ngrid\n\n## CI on two cores\n\nci\n")
    reports.update_local_levers(budget, write_local_levers(tmp_path))
    text = budget.read_text()
    assert text.index("## Index grid") < text.index(reports.LOCAL_HEADING) < text.index(reports.CI_HEADING)
    assert text.startswith("# Budget\n\n## Index grid\n\ngrid\n\n" + reports.LOCAL_HEADING + "\n")
    assert text.endswith("at the nldm step.\n\n## CI on two cores\n\nci\n")

    # a second call replaces the section
    changed = dict(LOCAL_LEVERS, worst=dict(LOCAL_LEVERS["worst"], share=0.311))
    reports.update_local_levers(budget, write_local_levers(tmp_path, changed))
    again = budget.read_text()
    assert again.count(reports.LOCAL_HEADING) == 1
    assert "at most 31.1%" in again and "at most 23.4%" not in again
    assert again == text.replace("at most 23.4%", "at most 31.1%")


def test_update_local_levers_without_a_ci_section_goes_at_the_end(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## Index grid\n\ngrid\n")
    reports.update_local_levers(budget, write_local_levers(tmp_path))
    assert budget.read_text().startswith("# Budget\n\n## Index grid\n\ngrid\n\n" + reports.LOCAL_HEADING + "\n")


def test_update_local_levers_refuses_a_doubled_section(tmp_path):
    budget = tmp_path / "budget.md"
    original = f"# Budget\n\n{reports.LOCAL_HEADING}\n\na\n\n{reports.LOCAL_HEADING}\n\nb\n"
    budget.write_text(original)
    with pytest.raises(ReportError, match="more than once"):
        reports.update_local_levers(budget, write_local_levers(tmp_path))
    assert budget.read_text() == original


@pytest.mark.parametrize("key", ["worst", "study_s_per_deck", "nldm_s_per_deck", "samples", "mc_command"])
def test_update_local_levers_refuses_a_study_without_its_key(tmp_path, key):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## CI on two cores\n\nci\n")
    content = dict(LOCAL_LEVERS)
    del content[key]
    with pytest.raises(ReportError, match=f"has no '{key}'"):
        reports.update_local_levers(budget, write_local_levers(tmp_path, content))
    assert budget.read_text() == "# Budget\n\n## CI on two cores\n\nci\n"


@pytest.mark.parametrize("key", ["study_transient", "nldm_transient", "workers"])
def test_update_local_levers_refuses_a_study_without_a_key_of_its_text(tmp_path, key):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## CI on two cores\n\nci\n")
    content = dict(LOCAL_LEVERS)
    del content[key]
    with pytest.raises(ReportError, match=f"'{key}'"):
        reports.update_local_levers(budget, write_local_levers(tmp_path, content))


def test_update_local_levers_missing_inputs(tmp_path):
    with pytest.raises(ReportError, match="budget report missing"):
        reports.update_local_levers(tmp_path / "budget.md", write_local_levers(tmp_path))
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n")
    with pytest.raises(ReportError, match="local lever study missing"):
        reports.update_local_levers(budget, tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text('{"worst": {')
    with pytest.raises(ReportError, match="cannot be read"):
        reports.update_local_levers(budget, tmp_path / "garbled.json")


def test_budget_report_keeps_the_local_section(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## CI on two cores\n\nci\n")
    reports.update_local_levers(budget, write_local_levers(tmp_path))
    section = reports._section(budget, reports.LOCAL_HEADING)
    reports.budget_report(CASES / "timestep.json", CASES / "grid.json", CASES / "ci_times.tsv", budget)
    text = budget.read_text()
    assert section.rstrip("\n") in text
    assert text.index("## Index grid") < text.index(reports.LOCAL_HEADING) < text.index(reports.CI_HEADING)


def test_budget_report_keeps_both_monte_carlo_sections_in_order(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## CI on two cores\n\nci\n")
    (tmp_path / "levers.json").write_text(json.dumps(LEVERS))
    (tmp_path / "mc.json").write_text(json.dumps(STUDY))
    reports.update_local_levers(budget, write_local_levers(tmp_path))
    reports.update_mc_levers(budget, tmp_path / "levers.json", tmp_path / "mc.json")
    kept = [reports._section(budget, heading).rstrip("\n") for heading in (reports.MC_HEADING, reports.LOCAL_HEADING)]
    reports.budget_report(CASES / "timestep.json", None, CASES / "ci_times.tsv", budget)
    text = budget.read_text()
    assert all(section in text for section in kept)
    assert text.index(reports.MC_HEADING) < text.index(reports.LOCAL_HEADING) < text.index(reports.CI_HEADING)


# pulse trains' section of the budget report

TRAINS = {
    "mc": "build/mc_local.json", "mc_command": "abvar mc --study local --sample ci", "samples": 10, "seeds": local_seeds(10),
    "transient": sampledecks.LOCAL_TRANSIENT.label,
    "transients_per_deck": {"sg13g2_inv_8": {"single": 45, "trains": 10}},
    "single_s_per_deck": {"sg13g2_inv_8": 9.0}, "trains_s_per_deck": {"sg13g2_inv_8": 5.5}, "workers": 2,
    "share_limit": 0.2,
    "worst": {"share": 0.15, "cell": "sg13g2_inv_8", "label": "A-Y", "condition": "fast_cold", "edge": "rise",
              "kind": "transition_ns", "statistic": "sigma", "slew_ns": 0.174, "load_pf": 0.0223,
              "single_ns": 0.0021, "trains_ns": 0.00225},
    "date": "2026-12-20",
}
TRAINS["worst_by_deck"] = {"sg13g2_inv_8": {
    "fast_cold": TRAINS["worst"],
    "slow_hot": dict(TRAINS["worst"], condition="slow_hot", share=0.21, label="A-Y", edge="fall", kind="delay_ns",
                statistic="late", single_ns=0.0123, trains_ns=0.01251)}}


def write_trains(tmp_path, content=None):
    path = tmp_path / "mc_local_trains.json"
    path.write_text(json.dumps(content or TRAINS))
    return path


def test_train_lever_section_by_hand():
    lines = reports.train_lever_section(TRAINS)
    text = "\n".join(lines)
    assert lines[0] == reports.TRAINS_HEADING
    # (9.0 - 5.5) s over 45 - 10 transients
    assert "| sg13g2_inv_8 | 45 | 9.00 | 10 | 5.50 | 0.100 |" in lines
    assert ("| sg13g2_inv_8 | fast_cold | 15.0% | A-Y rise transition sigma at slew 0.174 ns, load 0.0223 pF, 2.2500 ps "
            "against 2.1000 ps | yes |") in lines
    assert ("| sg13g2_inv_8 | slow_hot | 21.0% | A-Y fall delay late at slew 0.174 ns, load 0.0223 pF, 12.5100 ps "
            "against 12.3000 ps | no |") in lines
    assert ("Over every deck, the trains moved a sigma by at most 15.0% of the bound: sg13g2_inv_8 fast_cold A-Y rise transition sigma at slew 0.174 ns, load "
            "0.0223 pF, 2.2500 ps against 2.1000 ps with a transient a point, so the lever holds.") in text


@pytest.mark.parametrize("share, verdict", [(0.2, "holds"), (0.2001, "does not hold")])
def test_train_lever_section_at_its_limit(share, verdict):
    content = dict(TRAINS, worst=dict(TRAINS["worst"], share=share))
    assert f"so the lever {verdict}." in "\n".join(reports.train_lever_section(content))


def test_train_lever_section_costlier_trains_give_a_negative_saving():
    content = dict(TRAINS, trains_s_per_deck={"sg13g2_inv_8": 10.4})
    assert "| sg13g2_inv_8 | 45 | 9.00 | 10 | 10.40 | -0.040 |" in reports.train_lever_section(content)


@pytest.mark.parametrize("key", ["worst", "worst_by_deck", "single_s_per_deck", "trains_s_per_deck",
                                 "transients_per_deck", "share_limit"])
def test_update_train_lever_refuses_a_study_without_its_key(tmp_path, key):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## CI on two cores\n\nci\n")
    content = dict(TRAINS)
    del content[key]
    with pytest.raises(ReportError, match=f"has no '{key}'"):
        reports.update_train_lever(budget, write_trains(tmp_path, content))
    assert budget.read_text() == "# Budget\n\n## CI on two cores\n\nci\n"


def test_update_train_lever_refuses_trains_with_no_fewer_transients(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n")
    content = dict(TRAINS, transients_per_deck={"sg13g2_inv_8": {"single": 10, "trains": 10}})
    with pytest.raises(ReportError, match="no fewer transients"):
        reports.update_train_lever(budget, write_trains(tmp_path, content))


def test_update_train_lever_goes_before_the_ci_section(tmp_path):
    budget = tmp_path / "budget.md"
    budget.write_text("# Budget\n\n## Index grid\n\ngrid\n\n## CI on two cores\n\nci\n")
    reports.update_train_lever(budget, write_trains(tmp_path))
    text = budget.read_text()
    assert text.index("## Index grid") < text.index(reports.TRAINS_HEADING) < text.index(reports.CI_HEADING)
