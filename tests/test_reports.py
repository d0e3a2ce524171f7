"""Tests of the sign-off and budget reports."""

import datetime
import json
from pathlib import Path

import pytest

from abvar import corners, reports, sampleplan
from abvar.reports import ReportError

CASES = Path(__file__).parent / "cases"
TYP = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def item(name, table_ps, ngspice_ps, status="pass"):
    return {"name": name, "status": status, "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def arcs_report(*items):
    return {"checks": {"arcs": {"items": list(items)}}}


# arc_errors

def test_arc_errors_hand_value():
    rows = reports.arc_errors(arcs_report(item("sg13g2_buf_1/typ/delay/A-X/fall", 232.6, [232.3, 232.3])))
    assert len(rows) == 1
    name, status, table, simulated, error = rows[0]
    assert (name, status, table, simulated) == ("sg13g2_buf_1/typ/delay/A-X/fall", "pass", 232.6, 232.3)
    assert error == pytest.approx(100 * 0.3 / 232.3)


def test_arc_errors_negative_error():
    rows = reports.arc_errors(arcs_report(item("a/typ/slew/A-X/rise", 85.0, [88.6])))
    assert rows[0][-1] == pytest.approx(-4.0632054, abs=1e-6)


def test_arc_errors_skips_items_without_table():
    report = arcs_report({"name": "a/typ/leakage/mean", "status": "pass", "text": "100.9 pW"},
                         item("a/typ/delay/A-X/rise", 50.0, [40.0]))
    rows = reports.arc_errors(report)
    assert [row[0] for row in rows] == ["a/typ/delay/A-X/rise"]
    assert rows[0][-1] == pytest.approx(25.0)


def test_arc_errors_without_arcs_check():
    with pytest.raises(ReportError, match="no arcs check"):
        reports.arc_errors({"checks": {"liberty": {"items": []}}})
    with pytest.raises(ReportError, match="no arcs check"):
        reports.arc_errors({})


def test_arc_errors_without_delay_or_slew_item():
    with pytest.raises(ReportError, match="no delay or slew item"):
        reports.arc_errors(arcs_report({"name": "a/typ/leakage/mean", "status": "pass", "text": "x"}))
    with pytest.raises(ReportError, match="no delay or slew item"):
        reports.arc_errors({"checks": {"arcs": {}}})


@pytest.mark.parametrize("ngspice_ps", [[], [0.0], [-12.0], 0.0, None, ["232.3"], [float("nan")]])
def test_arc_errors_refuses_unusable_ngspice(ngspice_ps):
    report = arcs_report(item("a/typ/delay/A-X/rise", 50.0, [40.0]), item("a/typ/delay/A-X/fall", 50.0, ngspice_ps))
    with pytest.raises(ReportError, match="a/typ/delay/A-X/fall"):
        reports.arc_errors(report)


def test_arc_errors_refuses_missing_ngspice():
    report = arcs_report({"name": "a/typ/delay/A-X/fall", "status": "pass", "table_ps": 50.0})
    with pytest.raises(ReportError, match="a/typ/delay/A-X/fall"):
        reports.arc_errors(report)


def test_arc_errors_smallest_positive_ngspice():
    rows = reports.arc_errors(arcs_report(item("a/typ/delay/A-X/fall", 1e-3, [1e-3])))
    assert rows[0][-1] == pytest.approx(0.0)


@pytest.mark.parametrize("table_ps", [None, "232.6", float("nan")])
def test_arc_errors_refuses_unusable_table(table_ps):
    with pytest.raises(ReportError, match="a/typ/delay/A-X/fall"):
        reports.arc_errors(arcs_report(item("a/typ/delay/A-X/fall", table_ps, [232.3])))


# worst

def test_worst_either_order():
    small = ("a", "pass", 1.0, 1.0, 1.5)
    large = ("b", "pass", 1.0, 1.0, 2.5)
    assert reports.worst([small, large]) is large
    assert reports.worst([large, small]) is large


def test_worst_negative_larger_than_positive():
    positive = ("a", "pass", 1.0, 1.0, 3.4)
    negative = ("b", "pass", 1.0, 1.0, -4.1)
    assert reports.worst([positive, negative]) is negative
    assert reports.worst([negative, positive]) is negative


def test_worst_positive_larger_than_negative():
    positive = ("a", "pass", 1.0, 1.0, 4.1)
    negative = ("b", "pass", 1.0, 1.0, -3.4)
    assert reports.worst([positive, negative]) is positive
    assert reports.worst([negative, positive]) is positive


# signoff_report

def test_signoff_report(tmp_path):
    out = tmp_path / "signoff.md"
    reports.signoff_report(CASES / "signoff_report.json", out, [TYP, SLOW])
    text = out.read_text()

    assert "`signoff run signoff/ci.toml`" in text
    assert "The verdict of that run was SIGNOFF OPEN." in text
    assert (f"| {TYP} | 2.79 | 3 | sg13g2_buf_1/{TYP}/slew/A-X/fall (pass) | 85 | 88.6 | -4.06 |") in text
    assert (f"| {SLOW} | 3.14 | 2 | sg13g2_buf_1/{SLOW}/delay/A-X/fall (fail) | 410 | 400 | +2.50 |") in text
    assert "1 of 5 delay and slew items missed" in text
    assert f"- sg13g2_buf_1/{SLOW}/delay/A-X/fall: 410 ps against 400 ps (+2.50%)" in text


def test_signoff_report_missing_median(tmp_path):
    with pytest.raises(ReportError, match="kit_median_error_fast_1p32V_m40C_extracted_pct"):
        reports.signoff_report(CASES / "signoff_report.json", tmp_path / "signoff.md", [TYP, "fast_1p32V_m40C"])


def test_signoff_report_corner_without_items(tmp_path):
    report = json.loads((CASES / "signoff_report.json").read_text())
    report["figures"]["kit_median_error_fast_1p32V_m40C_extracted_pct"] = 2.0
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(ReportError, match="no arc item at fast_1p32V_m40C"):
        reports.signoff_report(path, tmp_path / "signoff.md", ["fast_1p32V_m40C"])


def mission_report(tmp_path, median=None):
    report = json.loads((CASES / "signoff_report.json").read_text())
    item = dict(report["checks"]["arcs"]["items"][1], name="sg13g2_buf_1/mission_slow_hot/delay/A-X/fall",
                table_ps=120.0, ngspice_ps=[118.0])
    report["checks"]["arcs"]["items"].append(item)
    if median is not None:
        report["figures"]["kit_median_error_mission_slow_hot_extracted_pct"] = median
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_signoff_report_mission_corner_has_no_median(tmp_path):
    out = tmp_path / "signoff.md"
    reports.signoff_report(mission_report(tmp_path), out, [TYP, "mission_slow_hot"], unlike_kit=("mission_slow_hot",))
    assert "| mission_slow_hot | no kit tables | 1 | sg13g2_buf_1/mission_slow_hot/delay/A-X/fall (pass) | 120 | 118 | +1.69 |" \
        in out.read_text()


def test_signoff_report_mission_corner_needs_its_flag(tmp_path):
    with pytest.raises(ReportError, match="kit_median_error_mission_slow_hot_extracted_pct"):
        reports.signoff_report(mission_report(tmp_path), tmp_path / "signoff.md", ["mission_slow_hot"])


def test_signoff_report_unexpected_median(tmp_path):
    with pytest.raises(ReportError, match="mission_slow_hot should have no kit tables"):
        reports.signoff_report(mission_report(tmp_path, median=4.0), tmp_path / "signoff.md", ["mission_slow_hot"],
                               unlike_kit=("mission_slow_hot",))


def test_signoff_report_missing_file(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reports.signoff_report(tmp_path / "report.json", tmp_path / "signoff.md", [TYP])
    assert not (tmp_path / "signoff.md").exists()


def test_signoff_report_garbled(tmp_path):
    with pytest.raises(ReportError, match="cannot be read"):
        reports.signoff_report(CASES / "signoff_garbled.json", tmp_path / "signoff.md", [TYP])
    assert not (tmp_path / "signoff.md").exists()


# read_times

def test_read_times():
    assert reports.read_times(CASES / "ci_times.tsv") == [
        ("extract", 12.0), ("vth", 95.0), ("nldm", 1310.0), ("signoff", 480.0)]


@pytest.mark.parametrize("text", [
    "extract 12\n",
    "extract\t12\textra\n",
    "extract\t12.5\n",
    "extract\t-3\n",
    "extract\t\n",
    "\t12\n",
    "  \t12\n",
    "extract\t12\n\t95\n",
    "extract\t12\n\nvth\t95\n",
])
def test_read_times_refuses_garbled(tmp_path, text):
    path = tmp_path / "ci_times.tsv"
    path.write_text(text)
    with pytest.raises(ReportError, match="cannot read"):
        reports.read_times(path)


def test_read_times_empty(tmp_path):
    path = tmp_path / "ci_times.tsv"
    path.write_text("")
    with pytest.raises(ReportError, match="empty"):
        reports.read_times(path)


def test_read_times_missing(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reports.read_times(tmp_path / "ci_times.tsv")


# budget_report

def budget(tmp_path, grid="grid.json", times="ci_times.tsv"):
    out = tmp_path / "budget.md"
    reports.budget_report(CASES / "timestep.json", grid and CASES / grid, times and CASES / times, out,
                          "ran on the CI runner")
    return out.read_text()


def test_budget_report_table(tmp_path):
    text = budget(tmp_path)
    assert "sg13g2_inv_8, sg13g2_nand3_1, sg13g2_nor2b_1" in text
    assert "reference of 0.997 ps maximum step, trtol 0.05 and reltol 0.0001" in text
    assert "| 9.97 | 0.05 | 0.0001 | -0.210 | +0.430 | 0.750 | yes |" in text
    assert "| 19.93 | 0.05 | 0.0001 | -0.380 | +0.470 | 0.500 | yes |" in text
    assert "| 39.89 | 0.2 | 0.001 | -2.600 | +9.100 | 0.250 | no |" in text
    assert "| 39.89 | 0.2 | 0.0001 | 3 jobs failed | | | no |" in text
    assert "The reference took 3.50 s a transient" in text


def test_budget_report_chosen(tmp_path):
    text = budget(tmp_path)
    assert "coarsest passing row: 19.93 ps maximum step, trtol 0.05, reltol 0.0001." in text
    assert "sg13g2_nand3_1 typ_1p20V_25C A-Y-B1C1-s0 0 rise delay for delay" in text
    assert "sg13g2_nor2b_1 typ_1p20V_25C A-Y-B_N1-s0 0 fall slew for slew" in text


def test_budget_report_none_chosen(tmp_path):
    study = json.loads((CASES / "timestep.json").read_text())
    study["chosen"] = None
    path = tmp_path / "timestep.json"
    path.write_text(json.dumps(study))
    out = tmp_path / "budget.md"
    reports.budget_report(path, None, None, out)
    assert "No candidate passed." in out.read_text()


def test_budget_report_times(tmp_path):
    text = budget(tmp_path)
    assert "`tests/ci.sh` ran on the CI runner, each part timed by the script." in text
    assert "| nldm | 1310 |" in text
    assert "| total | 1897 |" in text
    assert "took 31.6 minutes against the 60 minutes allowed" in text


def test_update_ci_times_keeps_the_studies(tmp_path):
    text = budget(tmp_path, times=None)
    path = tmp_path / "budget.md"
    path.write_text(text + "\n## CI on two cores\n\nold figures\n")
    reports.update_ci_times(path, CASES / "ci_times.tsv", "ran again")
    updated = path.read_text()
    assert updated.startswith(text)
    assert "old figures" not in updated
    assert "`tests/ci.sh` ran again, each part timed by the script." in updated
    assert f"rewritten by `abvar report ci-times` on {datetime.date.today().isoformat()}." in updated
    assert "| total | 1897 |" in updated


@pytest.mark.parametrize("sections", [0, 2])
def test_update_ci_times_needs_one_section(tmp_path, sections):
    path = tmp_path / "budget.md"
    path.write_text("# Budget\n" + "## CI on two cores\n\nfigures\n" * sections)
    with pytest.raises(ReportError, match="one '## CI on two cores' section"):
        reports.update_ci_times(path, CASES / "ci_times.tsv", "ran again")


def test_update_ci_times_missing_report(tmp_path):
    with pytest.raises(ReportError, match="budget report missing"):
        reports.update_ci_times(tmp_path / "budget.md", CASES / "ci_times.tsv", "ran again")


def test_budget_report_without_times_or_grid(tmp_path):
    text = budget(tmp_path, grid=None, times=None)
    assert "## CI on two cores" not in text
    assert "## Index grid" not in text


def test_budget_report_grid(tmp_path):
    text = budget(tmp_path)
    assert "4 comparisons were made, and 2 lay more than 3% and 1.5 ps off" in text
    assert ("The worst was sg13g2_inv_8 A fall slew at fast_1p32V_m40C, slew 0.1734 ns and load 0.0512 pF, "
            "-4.25% (-2.31 ps).") in text


def write_grid(tmp_path, rows):
    path = tmp_path / "grid.json"
    path.write_text(json.dumps(rows))
    return path


def grid_row(cell, error_pct, error_ps):
    return {"cell": cell, "corner": TYP, "pin": "A", "edge": "rise", "kind": "delay", "slew": 0.0576,
            "load": 0.002, "error_pct": error_pct, "error_ps": error_ps, "over": False}


@pytest.mark.parametrize("reverse", [False, True])
def test_budget_report_grid_worst_either_order(tmp_path, reverse):
    rows = [grid_row("sg13g2_inv_1", 3.2, 1.6), grid_row("sg13g2_inv_2", -3.9, -1.8), grid_row("sg13g2_inv_4", 8.0, 1.5)]
    rows = rows[::-1] if reverse else rows
    out = tmp_path / "budget.md"
    reports.budget_report(CASES / "timestep.json", write_grid(tmp_path, rows), None, out)
    assert "The worst was sg13g2_inv_2 " in out.read_text()


@pytest.mark.parametrize("reverse", [False, True])
def test_budget_report_grid_worst_all_within_ps(tmp_path, reverse):
    rows = [grid_row("sg13g2_inv_1", 2.0, 0.4), grid_row("sg13g2_inv_2", -6.0, -1.2)]
    rows = rows[::-1] if reverse else rows
    out = tmp_path / "budget.md"
    reports.budget_report(CASES / "timestep.json", write_grid(tmp_path, rows), None, out)
    assert "The worst was sg13g2_inv_2 " in out.read_text()


def test_budget_report_missing_inputs(tmp_path):
    out = tmp_path / "budget.md"
    with pytest.raises(ReportError, match="timestep study missing"):
        reports.budget_report(tmp_path / "timestep.json", None, None, out)
    with pytest.raises(ReportError, match="grid study missing"):
        reports.budget_report(CASES / "timestep.json", tmp_path / "grid.json", None, out)
    with pytest.raises(ReportError, match="CI times missing"):
        reports.budget_report(CASES / "timestep.json", None, tmp_path / "ci_times.tsv", out)
    assert not out.exists()


def test_budget_report_garbled_timestep(tmp_path):
    path = tmp_path / "timestep.json"
    path.write_text((CASES / "timestep.json").read_text()[:200])
    with pytest.raises(ReportError, match="cannot be read"):
        reports.budget_report(path, None, None, tmp_path / "budget.md")


# Monte Carlo section of the budget report

PLAN = sampleplan.plan("ci")
LEVERS = {"cell": "sg13g2_nand3_1", "case": "slow_hot", "samples": 50, "workers": 2,
          "seeds": [PLAN.first("global_local", "slow_hot"), PLAN.first("global_local", "slow_hot") + 49],
          "together_s_per_sample": 2.0, "split_s_per_sample": 3.0, "study_transient": "max19.93ps",
          "nldm_transient": "max9.97ps", "nldm_s_per_sample": 1.5,
          "study_worst": {"sigma_pct": 0.5, "mean_pct": -0.1, "bound_pct": 0.2},
          "study_worst_at": {"sigma_pct": "A", "mean_pct": "B", "bound_pct": "C"},
          "share": {"share": 0.02, "label": "A-Y-B1C1", "edge": "fall", "kind": "delay_ns", "statistic": "late",
                    "slew_ns": 0.45, "load_pf": 0.09, "study_ns": 1.0002, "nldm_step_ns": 1.0},
          "share_limit": 0.5}
STUDY = {"command": "abvar mc --sample ci", "date": "2026-12-20", "samples": 50,
         "seeds": {case: [PLAN.first("global_local", case), PLAN.first("global_local", case) + 49]
                   for case in corners.CASES},
         "subset": "ci", "transient": "max9.97ps", "cost": {"decks": 200, "deck_seconds": 600.0,
                                                             "seconds_per_deck": {"sg13g2_inv_8": 2.5}}}


def budget_files(tmp_path, text):
    budget = tmp_path / "budget.md"
    budget.write_text(text)
    (tmp_path / "levers.json").write_text(json.dumps(LEVERS))
    (tmp_path / "mc.json").write_text(json.dumps(STUDY))
    return budget, tmp_path / "levers.json", tmp_path / "mc.json"


def test_mc_levers_section_goes_before_the_ci_section(tmp_path):
    budget, levers, study = budget_files(tmp_path, "# Budget\n\n## Index grid\n\ntext\n\n## CI on two cores\n\nci\n")
    reports.update_mc_levers(budget, levers, study)
    text = budget.read_text()
    assert text.index("## Index grid") < text.index(reports.MC_HEADING) < text.index(reports.CI_HEADING)
    # 3.0 / 2.0 and 1.5 / 2.0 of the joined deck's cost
    assert "| 1.50 times the cost |" in text and "| 0.75 times the cost |" in text
    assert text.endswith("## CI on two cores\n\nci\n")

    # written again, it replaces itself
    reports.update_mc_levers(budget, levers, study)
    assert budget.read_text() == text


def test_mc_levers_needs_the_ci_section(tmp_path):
    budget, levers, study = budget_files(tmp_path, "# Budget\n")
    with pytest.raises(ReportError, match="should hold one"):
        reports.update_mc_levers(budget, levers, study)


def test_mc_levers_needs_its_study(tmp_path):
    budget, levers, study = budget_files(tmp_path, "## CI on two cores\n")
    study.unlink()
    with pytest.raises(ReportError, match="Monte Carlo study missing"):
        reports.update_mc_levers(budget, levers, study)
    study.write_text("{not json")
    with pytest.raises(ReportError, match="cannot be read"):
        reports.update_mc_levers(budget, levers, study)


def test_budget_report_keeps_the_mc_section(tmp_path):
    budget, levers, study = budget_files(tmp_path, "# Budget\n\n## CI on two cores\n\nci\n")
    reports.update_mc_levers(budget, levers, study)
    section = reports._section(budget, reports.MC_HEADING)
    reports.budget_report(CASES / "timestep.json", CASES / "grid.json", CASES / "ci_times.tsv", budget)
    text = budget.read_text()
    assert section in text
    assert text.index("## Index grid") < text.index(reports.MC_HEADING) < text.index(reports.CI_HEADING)
