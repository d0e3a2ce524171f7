"""The direct check of each mission corner's global derate."""

import json
from pathlib import Path

import pytest

from abvar import corners, derate_check, reports, sampledecks
from abvar.derate_check import DerateCheckError


def direct(mu_ns, sigma_ns, spread=0.08):
    return sampledecks.Spread(300, mu_ns, sigma_ns, (1 - spread) * sigma_ns, (1 + spread) * sigma_ns)


# the sigma G stands for

def test_sigma_behind_g_by_hand():
    # G 0.8749 of a 1544.8 ps table with a direct mean of 1768.0 ps stands for
    # (1768.0 - 0.8749 * 1544.8) / 3 = 138.81 ps, 20.5% under a direct sigma of 174.5 ps
    found = derate_check.judge("early", 0.8749, 1.5448, direct(1.768, 0.1745))
    assert found["stands_for_ns"] == pytest.approx(0.13881, abs=1e-5)
    assert found["error_pct"] == pytest.approx(-20.45, abs=0.01)
    assert found["direct_ratio"] == pytest.approx((1.768 - 3 * 0.1745) / 1.5448)
    assert (found["bounds"], found["matches"], found["passed"]) == (False, False, False)


def test_late_sense_by_hand():
    # 1.0742 of 3087.71 ps over a mean of 2588.1 ps stands for 242.9 ps, under 281.5 ps
    found = derate_check.judge("late", 1.0742, 3.08771, direct(2.5881, 0.2815))
    assert found["stands_for_ns"] == pytest.approx((1.0742 * 3.08771 - 2.5881) / 3)
    assert found["stands_for_ns"] == pytest.approx(0.24291, abs=1e-5)
    assert not found["bounds"]


@pytest.mark.parametrize("check", ["late", "early"])
@pytest.mark.parametrize("share, bounds, matches", [
    (1.001, True, True), (0.999, False, True), (1.099, True, True), (1.101, True, False), (0.899, False, False),
], ids=["just over", "just short", "just within 10%", "just past 10%", "past 10% short"])
def test_limits_relative(check, share, bounds, matches):
    sign = derate_check.SIGN[check]
    mu, sigma, table = 1.0, 0.05, 0.95
    derate = (mu + sign * 3 * share * sigma) / table
    found = derate_check.judge(check, derate, table, direct(mu, sigma))
    assert (found["bounds"], found["matches"]) == (bounds, matches)
    assert found["passed"] == (bounds and matches)


@pytest.mark.parametrize("extra_ps, matches", [(0.99, True), (1.01, False)])
def test_one_picosecond_below_ten_sigma(extra_ps, matches):
    # sigma of 5 ps: 10% is 0.5 ps, so the bound is 1 ps
    mu, sigma, table = 0.1, 0.005, 0.1
    derate = (mu + 3 * (sigma + extra_ps * 1e-3)) / table
    found = derate_check.judge("late", derate, table, direct(mu, sigma))
    assert found["bound_ns"] == pytest.approx(0.001)
    assert (found["bounds"], found["matches"]) == (True, matches)


@pytest.mark.parametrize("spread, resolved", [(0.099, True), (0.101, False)])
def test_the_draw_must_resolve_a_tenth_of_sigma(spread, resolved):
    found = derate_check.judge("late", 1.0 + 3 * 0.051, 1.0, direct(1.0, 0.05, spread))
    assert found["resolved"] == resolved
    assert found["passed"] == resolved


@pytest.mark.parametrize("check, derate, bounds", [
    ("late", 1.0, True), ("late", 1.0, False), ("early", 1.0, True), ("early", 1.0, False)])
def test_a_unit_derate_stands_for_no_sigma(check, derate, bounds):
    # the table alone bounds, or does not, the draw's mu +/- 3 sigma
    sign = derate_check.SIGN[check]
    mu, sigma = 1.0, 0.05
    table = (mu + sign * 3 * sigma) * (1 + sign * (0.2 if bounds else -0.01))
    found = derate_check.judge(check, derate, table, direct(mu, sigma))
    assert found["matches"] is None
    assert (found["bounds"], found["passed"]) == (bounds, bounds)


@pytest.mark.parametrize("arguments, message", [
    (("middle", 1.1, 1.0, direct(1.0, 0.05)), "unknown check"),
    (("late", 0.0, 1.0, direct(1.0, 0.05)), "global derate"),
    (("late", float("nan"), 1.0, direct(1.0, 0.05)), "global derate"),
    (("late", 1.1, -1.0, direct(1.0, 0.05)), "table value"),
    (("late", 1.1, 1.0, direct(1.0, 0.0)), "direct sigma"),
    (("late", 1.1, 1.0, direct(float("inf"), 0.05)), "direct mean"),
])
def test_judge_refuses_garbled_figures(arguments, message):
    with pytest.raises(DerateCheckError, match=message):
        derate_check.judge(*arguments)


def test_miss_names_each_part():
    entry = {"passed": False, "error_pct": -20.45, "resolved": True, "bounds": False, "matches": False}
    value, text = derate_check.miss(entry)
    assert value == -20.45
    assert text.startswith("-20.4%") or text.startswith("-20.5%")
    assert "does not bound" in text and "more than 10% or 1 ps" in text
    assert derate_check.miss(dict(entry, passed=True)) is None


# coverage.json

LABELS = ("A-Y-B1C1", "B-Y-A1C1", "C-Y-A1B1")


def coverage_content():
    comparisons, derates, sources, conditions = [], {}, {}, {}
    for case in corners.CASES:
        check = corners.CHECK[case]
        corner = corners.MISSION[case]
        conditions[case] = {"vdd": 1.08 if check == "late" else 1.32, "temp": 25.0}
        derates[corner] = 1.1 if check == "late" else 0.9
        at = {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "edge": "fall", "point": 1, "slew_ns": 0.45,
              "load_pf": 0.09}
        sources[corner] = {"derate": derates[corner], "at": at}
        for cell_name, labels, points in (("sg13g2_nand3_1", LABELS, ((0.051, 0.015), (0.45, 0.09))),
                                          ("sg13g2_buf_1", ("A-X",), ((0.051, 0.015),))):
            for label in labels:
                for edge in ("rise", "fall"):
                    for point, (slew, load) in enumerate(points):
                        comparisons.append({
                            "cell": cell_name, "label": label, "condition": case, "check": check, "edge": edge,
                            "quantity": "delay", "point": point, "slew_ns": slew, "load_pf": load,
                            "samples": 200 if cell_name == "sg13g2_nand3_1" and point == 1 else 50,
                            "mu_ns": 0.5, "sigma_ns": 0.04,
                            "references": {"mission": {"table_ns": 0.4 + 0.1 * point}}})
    return {"mc": {"models": {"file": "build/models/global_local.lib", "section": "mos_tt_global_local"},
                   "transient": "x", "seeds": {}, "samples": 50},
            "conditions": conditions, "global_derates": derates, "global_derate_sources": sources,
            "comparisons": comparisons}


def test_read_coverage_finds_the_point_that_sets_g(tmp_path):
    path = tmp_path / "coverage.json"
    path.write_text(json.dumps(coverage_content()))
    _, found = derate_check.read_coverage(path)
    assert sorted(found) == sorted(corners.CASES)
    assert found["fast_hot"]["table_ns"] == pytest.approx(0.5)
    assert found["slow_hot"]["global_derate"] == 1.1
    assert found["fast_cold"]["corner"] == "mission_fast_cold"


def spoil_point(content):
    content["global_derate_sources"]["mission_slow_cold"]["at"]["point"] = 7


def spoil_twice(content):
    source = next(row for row in content["comparisons"] if row["condition"] == "fast_hot"
                  and row["label"] == "A-Y-B1C1" and row["edge"] == "fall" and row["point"] == 1)
    content["comparisons"].append(dict(source))


def spoil_table(content):
    for row in content["comparisons"]:
        if row["label"] == "A-Y-B1C1" and row["edge"] == "fall" and row["point"] == 1:
            row["references"]["mission"]["table_ns"] = 0


def spoil_derate(content):
    content["global_derates"]["mission_fast_cold"] = "0.9"


def spoil_condition(content):
    del content["conditions"]["fast_hot"]


def spoil_check(content):
    for row in content["comparisons"]:
        row["check"] = "early"


@pytest.mark.parametrize("spoil, message", [
    (spoil_point, "0 comparisons at the point that sets G of mission_slow_cold"),
    (spoil_twice, "2 comparisons at the point that sets G of mission_fast_hot"),
    (spoil_table, "no mission table value"),
    (spoil_derate, "global derate '0.9' of mission_fast_cold"),
    (spoil_condition, "no supply and temperature of the fast_hot case"),
    (spoil_check, "is a 'early' check, not late"),
])
def test_read_coverage_refuses(tmp_path, spoil, message):
    content = coverage_content()
    spoil(content)
    path = tmp_path / "coverage.json"
    path.write_text(json.dumps(content))
    with pytest.raises(DerateCheckError, match=message):
        derate_check.read_coverage(path)


@pytest.mark.parametrize("name, read, text", [
    ("coverage.json", derate_check.read_coverage, None), ("coverage.json", derate_check.read_coverage, "{"),
    ("coverage.json", derate_check.read_coverage, "[]"), ("coverage.json", derate_check.read_coverage, '{"mc": {}}'),
    ("aocv.json", derate_check.read_table_cells, None), ("aocv.json", derate_check.read_table_cells, "{"),
    ("aocv.json", derate_check.read_table_cells, '{"corners": {}}'),
    ("aocv.json", derate_check.read_table_cells, '{"corners": {"mission_slow_hot": {"tables": {"cells": {}}}}}'),
], ids=["coverage missing", "coverage cut short", "coverage a list", "coverage without keys", "aocv missing",
        "aocv cut short", "aocv without a corner", "aocv without a cell"])
def test_inputs_missing_or_garbled(tmp_path, name, read, text):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(DerateCheckError, match=name):
        read(path)


# the pending rows and the report

def result(tmp_path, misses):
    entries = {}
    for case in corners.CASES:
        corner = corners.MISSION[case]
        miss = misses.get(corner)
        entries[corner] = {
            "check": corners.CHECK[case], "global_derate": 1.1, "cell": "sg13g2_nand3_1", "label": "A-Y-B1C1",
            "edge": "fall", "slew_ns": 0.45, "load_pf": 0.09, "table_ns": 0.5,
            "study": {"samples": 50, "mu_ns": 0.5, "sigma_ns": 0.04}, "seeds": [118000, 118299],
            "direct": {"samples": 300, "mu_ns": 0.5, "sigma_ns": 0.04, "sigma_interval_ns": [0.037, 0.043]},
            "direct_ratio": 1.2, "stands_for_ns": 0.044, "error_pct": miss if miss is not None else 2.0,
            "resolved": True, "bounds": True, "matches": miss is None, "passed": miss is None,
            "miss": None if miss is None else [miss, f"{miss:+.1f}% (the sigma behind G misses)"],
            "points": [dict(point(1.0), bounded=True)], "worst_point": dict(point(1.0), bounded=True),
            "bound_miss": None, "table_cells": ["sg13g2_buf_1", "sg13g2_nand3_1"]}
    path = tmp_path / "derate_check.json"
    path.write_text(json.dumps({"command": "abvar derate-check", "date": "2026-12-21", "coverage_command": "c",
                                "mc_command": "m", "models": {"file": "f", "section": "s"}, "transient": "t",
                                "workers": 2, "decks": 2400, "deck_seconds": 10.0, "corners": entries}))
    return path


def test_pending_rows_stand_for_each_miss(tmp_path):
    path = result(tmp_path, {"mission_slow_cold": 37.2})
    pending = tmp_path / "pending"
    pending.write_text("abvar:derate_check:mission_slow_cold the sigma behind G is 37.2% over the direct one\n")
    derate_check.check_pending(path, pending)

    pending.write_text("")
    with pytest.raises(DerateCheckError, match="has no row abvar:derate_check:mission_slow_cold"):
        derate_check.check_pending(path, pending)
    pending.write_text("abvar:derate_check:mission_slow_cold 30.0% over\n")
    with pytest.raises(DerateCheckError, match="must state its worst error, 37.2%"):
        derate_check.check_pending(path, pending)
    pending.write_text("abvar:derate_check:mission_slow_cold 37.2%\nabvar:derate_check:mission_fast_hot 1.0%\n")
    with pytest.raises(DerateCheckError, match="mission_fast_hot passes"):
        derate_check.check_pending(path, pending)


def test_pending_rows_stand_for_each_unbounded_point(tmp_path):
    path = result(tmp_path, {})
    content = json.loads(path.read_text())
    content["corners"]["mission_slow_hot"]["bound_miss"] = [2.389, "+2.4% at sg13g2_nand3_1 A-Y-B1C1 fall"]
    path.write_text(json.dumps(content))
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(DerateCheckError, match="has no row abvar:derate_bound:mission_slow_hot"):
        derate_check.check_pending(path, pending)
    pending.write_text("abvar:derate_bound:mission_slow_hot G falls 2.4% short of the direct mu + 3 sigma\n")
    derate_check.check_pending(path, pending)


def test_pending_refuses_a_result_without_every_corner(tmp_path):
    path = result(tmp_path, {})
    content = json.loads(path.read_text())
    del content["corners"]["mission_fast_hot"]
    path.write_text(json.dumps(content))
    with pytest.raises(DerateCheckError, match="does not hold every mission corner"):
        derate_check.check_pending(path, tmp_path / "pending")


def test_report_gives_a_row_a_corner(tmp_path):
    path = result(tmp_path, {"mission_fast_hot": -4.0})
    text = reports.derate_check_report(path, tmp_path / "report.md").read_text()
    rows = [line for line in text.split("## Every point")[0].splitlines() if line.startswith("| mission_")]
    assert [row.split(" | ")[0] for row in rows] == [f"| {corner}" for corner in corners.MISSION_CORNERS]
    assert "| misses: the sigma behind G misses |" in rows[-1]
    assert rows[0].endswith("| passes |")
    assert "CI does not run it" in text
    every = text.split("## Every point of the table cells")[1]
    assert every.count("| mission_") == 4 and "| bounded |" in every


def test_report_refuses_a_result_without_a_figure(tmp_path):
    path = result(tmp_path, {})
    content = json.loads(path.read_text())
    del content["corners"]["mission_slow_hot"]["direct"]
    path.write_text(json.dumps(content))
    with pytest.raises(reports.ReportError, match="no 'direct' at mission_slow_hot"):
        reports.derate_check_report(path, tmp_path / "report.md")


# the run, with ngspice replaced

def fake_collect(build, jobs, results, cases, point_sets):
    """Every arc of the cell, delays set apart by arc, edge and point so that a wrong pick shows."""
    (case,) = cases
    (cell_name, points), = point_sets.items()
    count = len(jobs)
    labels = LABELS if cell_name == "sg13g2_nand3_1" else ("A-X",)
    arcs = []
    for offset, label in enumerate(labels):
        entry = {"cell": cell_name, "label": label, "condition": case, "points": []}
        for index, (slew, load) in enumerate(points):
            rise = [0.1 + offset + index + 0.001 * (number % 7) for number in range(count)]
            fall = [0.5 + offset + index + 0.002 * (number % 5) for number in range(count)]
            entry["points"].append({"slew_ns": slew, "load_pf": load, "rise": {"delay_ns": rise},
                                    "fall": {"delay_ns": fall}})
        arcs.append(entry)
    return arcs


NETLISTS = {"sg13g2_nand3_1": ".subckt sg13g2_nand3_1 Y A B C VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n",
            "sg13g2_buf_1": ".subckt sg13g2_buf_1 X A VDD VSS\nX0 X A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n"}


def run_build(tmp_path, content=None):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    for name, text in NETLISTS.items():
        (build / "extracted" / f"{name}.spice").write_text(text)
    models = tmp_path / "global_local.lib"
    models.write_text("* models\n")
    content = content or coverage_content()
    content["mc"].update({"models": {"file": str(models), "section": "mos_tt_global_local"},
                          "transient": derate_check.sampledecks.GLOBAL_TRANSIENT.label,
                          "seeds": {case: [100000 + 1000 * number, 100000 + 1000 * number + 49]
                                    for number, case in enumerate(corners.CASES)}})
    content.setdefault("points", [{"case": case, "cell": "sg13g2_nand3_1", "point": 1, "samples": 200,
                                   "seeds": [100050 + 1000 * number, 100199 + 1000 * number]}
                                  for number, case in enumerate(corners.CASES)])
    (build / "coverage.json").write_text(json.dumps(content))
    (build / "aocv.json").write_text(json.dumps({"corners": {
        corner: {"tables": {"cells": {"sg13g2_buf_1": {}, "sg13g2_nand3_1": {}}}}
        for corner in corners.MISSION_CORNERS}}))
    return build


def test_run_draws_every_point_of_the_table_cells_on_seeds_of_its_own(tmp_path, monkeypatch):
    content = coverage_content()
    content["global_derate_sources"]["mission_fast_hot"]["at"]["label"] = "B-Y-A1C1"
    build = run_build(tmp_path, content)
    drawn = {}

    def fake_run_jobs(stage, jobs, build, workers=None, seconds=None):
        for job in jobs:
            drawn.setdefault((job.corner, job.cell), []).append(job)
        return {job.key: {} for job in jobs}

    monkeypatch.setattr(derate_check.spice, "run_jobs", fake_run_jobs)
    monkeypatch.setattr(derate_check.sampledecks, "collect", fake_collect)
    from abvar import sampleplan
    path = derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")
    found = json.loads(path.read_text())["corners"]

    assert len(drawn) == 8 and all(len(jobs) == 300 for jobs in drawn.values())
    assert found["mission_slow_hot"]["seeds"] == [118000, 118299]
    # fall delays of A at point 1 at three corners, of B at fast_hot
    assert found["mission_slow_hot"]["direct"]["mu_ns"] == pytest.approx(1.504, abs=1e-3)
    assert found["mission_fast_hot"]["direct"]["mu_ns"] == pytest.approx(2.504, abs=1e-3)
    # nand3_1: 3 arcs, 2 edges, 2 points; buf_1: 1 arc, 2 edges, 1 point
    assert len(found["mission_fast_cold"]["points"]) == 12 + 2
    job = drawn[("global_local_fast_hot", "sg13g2_nand3_1")][0]
    assert "seed=121000" in job.context["options"]
    # both points, then the first again to show the draw held
    assert job.context["slews"] == [0.051, 0.45]
    assert [point["load"] for point in job.context["points"]] == [
        pytest.approx(0.015e-12), pytest.approx(0.09e-12), pytest.approx(0.015e-12)]
    assert drawn[("global_local_slow_cold", "sg13g2_buf_1")][5].context["options"].endswith("seed=119005")
    # the late ratio at C falling point 1 is (2.5 + 3 sigma + a little) / 0.5, far past G = 1.1
    assert found["mission_slow_hot"]["worst_point"]["label"] == "C-Y-A1B1"
    assert found["mission_slow_hot"]["bound_miss"][0] > 0
    assert found["mission_fast_hot"]["worst_point"]["cell"] == "sg13g2_buf_1"


def test_run_refuses_a_study_at_another_step(tmp_path):
    build = run_build(tmp_path)
    content = json.loads((build / "coverage.json").read_text())
    content["mc"]["transient"] = "x"
    (build / "coverage.json").write_text(json.dumps(content))
    from abvar import sampleplan
    with pytest.raises(DerateCheckError, match="the study ran at x"):
        derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")


@pytest.mark.parametrize("samples, refused", [(199, True), (200, False), (50, True)])
def test_run_refuses_a_g_point_under_the_point_count(tmp_path, monkeypatch, samples, refused):
    content = coverage_content()
    for row in content["comparisons"]:
        if row["condition"] == "fast_cold" and row["cell"] == "sg13g2_nand3_1" and row["point"] == 1:
            row["samples"] = samples
    build = run_build(tmp_path, content)
    monkeypatch.setattr(derate_check.spice, "run_jobs", lambda stage, jobs, *args, **options: {})
    from abvar import sampleplan
    if refused:
        with pytest.raises(DerateCheckError, match=f"sets G of mission_fast_cold holds {samples} samples, not the 200"):
            derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")
    else:
        # past the count check, the made-up decks give no results
        with pytest.raises(KeyError):
            derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")


def test_run_refuses_a_draw_on_the_seeds_of_a_g_point(tmp_path, monkeypatch):
    content = coverage_content()
    content["points"] = [{"case": "slow_hot", "cell": "sg13g2_nand3_1", "point": 1, "samples": 200,
                          "seeds": [118000, 118149]}]
    build = run_build(tmp_path, content)
    monkeypatch.setattr(derate_check.spice, "run_jobs", lambda *args, **options: pytest.fail("decks ran"))
    from abvar import sampleplan
    with pytest.raises(DerateCheckError, match="the draw at slow_hot shares seeds with the study it checks"):
        derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")


def test_run_refuses_a_g_from_a_cell_without_a_table(tmp_path):
    build = run_build(tmp_path)
    (build / "aocv.json").write_text(json.dumps({"corners": {
        corner: {"tables": {"cells": {"sg13g2_buf_1": {}}}} for corner in corners.MISSION_CORNERS}}))
    from abvar import sampleplan
    with pytest.raises(DerateCheckError, match="comes from sg13g2_nand3_1, which has no table there"):
        derate_check.run(build, sampleplan.plan("ci"), "abvar derate-check")


# G at every point

def point(ratio, label="A-Y-B1C1"):
    return {"cell": "sg13g2_nand3_1", "label": label, "edge": "fall", "slew_ns": 0.45, "load_pf": 0.09,
            "ratio": ratio}


@pytest.mark.parametrize("check, ratios, worst", [
    ("late", (1.2, 1.3), 1), ("late", (1.3, 1.2), 0), ("early", (0.8, 0.7), 1), ("early", (0.7, 0.8), 0)])
def test_worst_point_either_order(check, ratios, worst):
    points = [point(ratio, f"arc{index}") for index, ratio in enumerate(ratios)]
    assert derate_check.worst_point(check, points)["label"] == f"arc{worst}"


@pytest.mark.parametrize("check, ratio, derate, expected", [
    ("late", 1.2501, 1.25, False), ("late", 1.2499, 1.25, True),
    ("early", 0.7999, 0.8, False), ("early", 0.8001, 0.8, True)])
def test_bounded_just_past_g(check, ratio, derate, expected):
    assert derate_check.bounded(check, ratio, derate) == expected
    points = [dict(point(ratio), bounded=expected), dict(point(1.0), bounded=True)]
    found = derate_check.bound_miss(check, derate, points)
    if expected:
        assert found is None
    else:
        assert found[0] == pytest.approx(100 * (ratio / derate - 1))
        assert "(1 of 2 points not bounded)" in found[1]


def test_bound_miss_by_hand():
    # a direct mu + 3 sigma of 1.1531 of the table against G = 1.1262 lies 2.39% past it
    value, text = derate_check.bound_miss("late", 1.1262, [dict(point(1.1531), bounded=False)])
    assert value == pytest.approx(2.389, abs=0.001)
    assert text.startswith("+2.4% at sg13g2_nand3_1 A-Y-B1C1 fall, 0.45 ns, 0.09 pF")


def test_every_point_refuses_a_point_the_study_did_not_compare():
    rows = {("A-Y-B1C1", "rise", 0): {"references": {"mission": {"table_ns": 0.5}}}}
    arcs = [{"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1",
             "points": [{"slew_ns": 0.05, "load_pf": 0.01, "rise": {"delay_ns": [0.1, 0.2]},
                         "fall": {"delay_ns": [0.1, 0.2]}}]}]
    with pytest.raises(DerateCheckError, match="compared no sg13g2_nand3_1 A-Y-B1C1 fall delay at point 0"):
        derate_check.every_point("late", 1.1, rows, arcs)


def test_every_point_by_hand():
    rows = {("A-Y-B1C1", edge, 0): {"references": {"mission": {"table_ns": 0.5}}} for edge in ("rise", "fall")}
    arcs = [{"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1",
             "points": [{"slew_ns": 0.05, "load_pf": 0.01, "rise": {"delay_ns": [0.4, 0.6]},
                         "fall": {"delay_ns": [0.5, 0.5, 0.8]}}]}]
    found = {item["edge"]: item for item in derate_check.every_point("early", 0.2, rows, arcs)}
    # rise: mean 0.5, sigma 0.14142; fall: mean 0.6, sigma 0.17321
    assert found["rise"]["ratio"] == pytest.approx((0.5 - 3 * 0.141421) / 0.5, abs=1e-5)
    assert found["fall"]["ratio"] == pytest.approx((0.6 - 3 * 0.173205) / 0.5, abs=1e-5)
    assert found["rise"]["bounded"] is False and found["fall"]["bounded"] is False


# the committed report against signoff/pending

ROOT = Path(__file__).parent.parent


def verdicts(text):
    """The two verdicts of every mission corner in a derate check report, as the pending check takes them."""
    head, every = text.split("## Every point of the table cells")
    at_g, at_every = {}, {}
    for line in head.splitlines():
        if line.startswith("| mission_"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == 14, f"unparsed row: {line}"
            figure = float(cells[10].rstrip("%"))
            at_g[cells[0]] = None if cells[13] == "passes" else (figure, cells[13])
    for line in every.splitlines():
        if line.startswith("| mission_"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == 8, f"unparsed row: {line}"
            if cells[7] == "bounded":
                at_every[cells[0]] = None
            else:
                assert cells[7].startswith("not bounded, "), f"unparsed verdict: {line}"
                at_every[cells[0]] = (float(cells[7].removeprefix("not bounded, ").rstrip("%")), cells[7])
    assert sorted(at_g) == sorted(at_every) == sorted(corners.MISSION_CORNERS)
    return at_g, at_every


def test_committed_report_and_pending_agree():
    report = ROOT / "reports" / "derate_check.md"
    assert report.is_file(), f"{report} missing: run `abvar derate-check`"
    at_g, at_every = verdicts(report.read_text())
    pending = ROOT / "signoff" / "pending"
    derate_check.pending.check(pending, derate_check.PENDING_PREFIX, at_g, DerateCheckError,
                               "the direct check of its global derate", "mission corner")
    derate_check.pending.check(pending, derate_check.BOUND_PREFIX, at_every, DerateCheckError,
                               "the direct bound at every point of its table cells", "mission corner")


def test_verdicts_refuse_a_garbled_row(tmp_path):
    path = result(tmp_path, {"mission_fast_hot": -4.0})
    text = reports.derate_check_report(path, tmp_path / "report.md").read_text()
    at_g, at_every = verdicts(text)
    assert at_g["mission_fast_hot"][0] == -4.0 and at_g["mission_slow_hot"] is None
    assert all(value is None for value in at_every.values())
    with pytest.raises(AssertionError, match="unparsed row"):
        verdicts(text.replace("| passes |", "| passes | extra |", 1))
    with pytest.raises(ValueError):
        verdicts(text.replace("| -4.0% |", "| four |"))


def test_study_points_in_index_order_and_without_a_gap():
    content = coverage_content()
    rows = derate_check.delay_rows(content, "slow_cold", "sg13g2_nand3_1")
    assert derate_check.study_points(rows) == [(0.051, 0.015), (0.45, 0.09)]
    gapped = {key: row for key, row in rows.items() if key[2] != 0}
    with pytest.raises(DerateCheckError, match=r"points run \[1\], not from 0 without a gap"):
        derate_check.study_points(gapped)


def test_delay_rows_refuse_a_cell_without_comparisons_or_tables():
    content = coverage_content()
    with pytest.raises(DerateCheckError, match="compared no delay of sg13g2_inv_8 at fast_hot"):
        derate_check.delay_rows(content, "fast_hot", "sg13g2_inv_8")
    content["comparisons"][0]["references"] = {}
    with pytest.raises(DerateCheckError, match="no mission table value of sg13g2_nand3_1"):
        derate_check.delay_rows(content, content["comparisons"][0]["condition"], "sg13g2_nand3_1")


def report_rows(text):
    """G and its point of every mission corner from a derate check report's first table."""
    found = {}
    for line in text.split("## Every point of the table cells")[0].splitlines():
        if line.startswith("| mission_"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == 14, f"unparsed row: {line}"
            found[cells[0]] = (float(cells[2]), cells[3])
    return found


def stale(text, content):
    """Mission corners whose G or point in a derate check report differ from a coverage result's."""
    found = report_rows(text)
    wrong = []
    for corner, source in content["global_derate_sources"].items():
        at = source["at"]
        point = f"{at['cell']} {at['label']} {at['edge']}, {at['slew_ns']:g} ns, {at['load_pf']:g} pF"
        if found.get(corner) != (round(content["global_derates"][corner], 4), point):
            wrong.append(f"{corner}: the report checked {found.get(corner)}, the build has "
                         f"{content['global_derates'][corner]:.4f} at {point}")
    return wrong


def test_committed_report_checks_the_g_that_was_built():
    # The draw runs outside CI, so a G that moves in CI must fail here until the check runs again.
    report = ROOT / "reports" / "derate_check.md"
    built = ROOT / "build" / "coverage.json"
    assert report.is_file(), f"{report} missing: run `abvar derate-check`"
    assert built.is_file(), f"{built} missing: run `abvar coverage`"
    assert stale(report.read_text(), json.loads(built.read_text())) == [], "run `abvar derate-check` again"


@pytest.mark.parametrize("change", [0.0, 0.00006], ids=["same G", "G moved in its fourth digit"])
def test_a_moved_g_makes_the_report_stale(tmp_path, change):
    path = result(tmp_path, {})
    text = reports.derate_check_report(path, tmp_path / "report.md").read_text()
    content = {"global_derates": {corner: 1.1 for corner in corners.MISSION_CORNERS},
               "global_derate_sources": {corner: {"at": {"cell": "sg13g2_nand3_1", "label": "A-Y-B1C1", "edge": "fall",
                                                         "slew_ns": 0.45, "load_pf": 0.09}}
                                         for corner in corners.MISSION_CORNERS}}
    content["global_derates"]["mission_fast_cold"] += change
    assert len(stale(text, content)) == (1 if change else 0)
    content["global_derate_sources"]["mission_slow_hot"]["at"]["edge"] = "rise"
    assert any(problem.startswith("mission_slow_hot") for problem in stale(text, content))
