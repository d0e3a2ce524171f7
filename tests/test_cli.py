"""Tests of the abvar command's wiring, without running a stage."""

import json

import pytest

from abvar import aocv, cli, corners, coverage, mission, montecarlo, pocv, sampleplan, sections


def test_run_has_every_stage_option():
    args = cli.parser().parse_args(["run", "--sample", "ci"])
    assert (args.vth_report, args.fit_report, args.power_report, args.thermal_report, args.coverage_report,
            args.pocv_report, args.aocv_report, args.paths_report) == (
        "reports/vth.md", "reports/alpha_power.md", "reports/power.md", "reports/thermal.md",
        "reports/coverage.md", "reports/pocv.md", "reports/aocv.md", "reports/paths.md")
    assert args.mission is None and args.pending == "signoff/pending"
    assert [step.__name__ for step in cli.RUN_STEPS] == [
        "extract", "vth", "sweep", "fit", "power", "thermal", "nldm", "mc_local", "pocv", "liberty", "pocv_check",
        "mc", "coverage", "chains", "aocv", "paths"]


def test_paths_needs_the_libraries(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "paths", "--corners", "typ_1p20V_25C",
                     "--report", str(tmp_path / "paths.md")]) == 1
    assert "Liberty file missing" in capsys.readouterr().err
    assert not (tmp_path / "paths.md").exists()


def test_mc_needs_the_thermal_result(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "mc", "--sample", "ci"]) == 1
    assert "thermal.json missing" in capsys.readouterr().err


def test_local_mc_needs_the_thermal_result(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "mc", "--study", "local", "--sample", "ci"]) == 1
    assert "thermal.json missing" in capsys.readouterr().err


def test_pocv_needs_the_local_study(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "pocv", "--pending", str(tmp_path / "pending")]) == 1
    assert "mc_local.json missing" in capsys.readouterr().err


def test_pocv_check_needs_the_tables(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "pocv-check", "--report", str(tmp_path / "pocv.md")]) == 1
    assert "pocv.json missing" in capsys.readouterr().err
    assert not (tmp_path / "pocv.md").exists()


def test_coverage_needs_the_mc_result(tmp_path, capsys):
    solved(tmp_path)
    assert cli.main(["--build", str(tmp_path), "coverage", "--report", str(tmp_path / "coverage.md")]) == 1
    assert "mc.json" in capsys.readouterr().err
    assert not (tmp_path / "coverage.md").exists()


def test_coverage_needs_the_thermal_result_for_its_sample_plan(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "coverage", "--report", str(tmp_path / "coverage.md")]) == 1
    assert "thermal.json missing" in capsys.readouterr().err
    assert not (tmp_path / "coverage.md").exists()


@pytest.mark.parametrize("sample, count", [("ci", 200), ("full", 120)])
def test_coverage_takes_the_sample_plan(tmp_path, monkeypatch, sample, count):
    solved(tmp_path, overriding(tmp_path))
    calls = []
    monkeypatch.setattr(coverage, "run", lambda build, report, command, seeding, workers: calls.append(seeding))
    assert cli.main(["--build", str(tmp_path), "coverage", "--sample", sample]) == 0
    (seeding,) = calls
    assert seeding.count("global_point") == count


def test_chains_need_the_thermal_result(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "chains", "--sample", "ci"]) == 1
    assert "thermal.json missing" in capsys.readouterr().err
    assert not (tmp_path / aocv.RESULT).exists()


def solved(tmp_path, profile=None):
    """A build whose thermal stage solved `profile`, by default the reference one."""
    (tmp_path / "thermal.json").write_text(json.dumps({"mission": str(profile or mission.reference_path())}))


def overriding(tmp_path):
    path = tmp_path / "mission.toml"
    path.write_text("samples = 120\nseed_base = 400000\n" + mission.reference_path().read_text())
    return path


@pytest.mark.parametrize("sample, count", [("ci", 8), ("full", 200)])
def test_chains_take_the_sample_plan(tmp_path, monkeypatch, sample, count):
    solved(tmp_path)
    calls = []

    def run_chains(build, plan, profile, mission_path, seeding, command, workers=None):
        calls.append((plan, seeding, command))
        return tmp_path / aocv.RESULT

    monkeypatch.setattr(aocv, "run_chains", run_chains)
    assert cli.main(["--build", str(tmp_path), "chains", "--sample", sample]) == 0
    command = f"abvar --build {tmp_path} chains --sample {sample}"
    assert calls == [(aocv.PLANS[sample], sampleplan.plan(sample), command)]
    assert calls[0][1].count("table_chains") == count


@pytest.mark.parametrize("sample, base, count", [("ci", sampleplan.BASES["ci"], 8), ("full", 400000, 120)])
def test_chains_take_the_overrides_in_the_full_run_only(tmp_path, monkeypatch, sample, base, count):
    solved(tmp_path, overriding(tmp_path))
    calls = []
    monkeypatch.setattr(aocv, "run_chains", lambda *args, **kwargs: calls.append(args[4]) or tmp_path / aocv.RESULT)
    assert cli.main(["--build", str(tmp_path), "chains", "--sample", sample]) == 0
    assert (calls[0].base, calls[0].count("table_chains")) == (base, count)


@pytest.mark.parametrize("sample, count", [("ci", 30), ("full", 200)])
def test_local_study_takes_each_corner_its_seeds(tmp_path, monkeypatch, sample, count):
    solved(tmp_path)
    calls = []

    def run_local(build, plan, mission_path, seeds, command, workers=None):
        calls.append(seeds)
        plans.append(plan)
        return tmp_path / "mc_local.json"

    plans = []
    monkeypatch.setattr(montecarlo, "run_local", run_local)
    assert cli.main(["--build", str(tmp_path), "mc", "--study", "local", "--sample", sample]) == 0
    plan = sampleplan.plan(sample)
    assert calls == [{case: plan.seeds("local", case) for case in corners.CASES}]
    assert plans == [montecarlo.LOCAL_PLANS[sample]]
    assert {len(seeds) for seeds in calls[0].values()} == {count}


@pytest.mark.parametrize("sample, count", [("ci", 50), ("full", 200)])
def test_global_local_study_and_its_check_take_their_seeds(tmp_path, monkeypatch, sample, count):
    solved(tmp_path)
    calls = {}
    monkeypatch.setattr(sections, "global_local", lambda build: ("global_local.lib", sections.GLOBAL_LOCAL))
    monkeypatch.setattr(sections, "composition_check",
                        lambda build, seeds, section=None, workers=None: calls.setdefault("composition", seeds))

    def run(build, plan, mission_path, subset, seeds, command, models, transient=None, workers=None):
        calls["study"] = seeds
        calls["plan"] = plan
        return tmp_path / "mc.json"

    monkeypatch.setattr(montecarlo, "run", run)
    assert cli.main(["--build", str(tmp_path), "mc", "--sample", sample]) == 0
    plan = sampleplan.plan(sample)
    assert calls["composition"] == plan.seeds("composition") and len(calls["composition"]) == count
    assert calls["study"] == {case: plan.seeds("global_local", case) for case in corners.CASES}
    assert {len(seeds) for seeds in calls["study"].values()} == {count}
    assert calls["plan"] == montecarlo.PLANS[sample]


def test_pocv_grid_takes_its_own_range(tmp_path, monkeypatch):
    solved(tmp_path)
    calls = []
    monkeypatch.setattr(pocv, "grid_study", lambda build, cells, seeds, workers=None: calls.append(seeds) or tmp_path)
    assert cli.main(["--build", str(tmp_path), "pocv-grid", "--samples", "6"]) == 0
    assert calls == [sampleplan.plan("ci").seeds("pocv_grid", samples=6)]


def test_chain_lever_takes_the_table_chains_seeds(tmp_path, monkeypatch):
    solved(tmp_path)
    calls = []

    def lever(build, plan, profile, seeding, samples, case="slow_hot", workers=None):
        calls.append(seeding.seeds("table_chains", case, samples))
        return tmp_path

    monkeypatch.setattr(aocv, "lever", lever)
    assert cli.main(["--build", str(tmp_path), "levers", "--study", "chains", "--case", "fast_cold"]) == 0
    assert calls == [sampleplan.plan("ci").seeds("table_chains", "fast_cold", 10)]


def test_aocv_needs_the_chain_result(tmp_path, capsys):
    report = tmp_path / "aocv.md"
    assert cli.main(["--build", str(tmp_path), "aocv", "--report", str(report),
                     "--pending", str(tmp_path / "pending")]) == 1
    assert "chains.json missing" in capsys.readouterr().err
    assert not report.exists() and not (tmp_path / "aocv.json").exists()


def test_stage_report_option():
    assert cli.parser().parse_args(["fit", "--report", "build/alpha_power.md"]).fit_report == "build/alpha_power.md"
    assert cli.parser().parse_args(["vth", "--report", "build/vth.md"]).vth_report == "build/vth.md"


def test_power_cells_default_to_the_library():
    args = cli.parser().parse_args(["power", "--sample", "ci"])
    assert len(cli._power_cells(args)) == 8
    args = cli.parser().parse_args(["power", "--cells", "sg13g2_inv_8"])
    assert cli._power_cells(args) == ("sg13g2_inv_8",)


def test_kit_corners_need_no_thermal_result(tmp_path):
    args = cli.parser().parse_args(["--build", str(tmp_path), "nldm", "--corners", "typ_1p20V_25C"])
    assert [corner.name for corner in cli._corners(args)] == ["typ_1p20V_25C"]


def test_mission_corners_need_the_thermal_result(tmp_path):
    args = cli.parser().parse_args(["--build", str(tmp_path), "nldm"])
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        cli._corners(args)


def test_unknown_corner_refused(tmp_path):
    assert cli.main(["--build", str(tmp_path), "nldm", "--corners", "nokit_corner"]) == 1


@pytest.mark.parametrize("argv", [["-j", "2", "mc", "--sample", "ci"], ["--jobs", "4", "mc", "--sample", "ci"],
                                  ["--jobs=4", "mc", "--sample", "ci"], ["-j2", "mc", "--sample", "ci"],
                                  ["mc", "--sample", "ci"]])
def test_command_line_leaves_out_the_worker_count(argv):
    assert cli._command_line(argv) == "abvar mc --sample ci"


@pytest.mark.parametrize("case", corners.CASES)
def test_levers_take_each_mission_case(case):
    assert cli.parser().parse_args(["levers", "--case", case]).case == case


def test_levers_take_the_chain_study():
    args = cli.parser().parse_args(["levers", "--study", "chains", "--samples", "4"])
    assert (args.study, args.samples, args.case) == ("chains", 4, "slow_hot")


def test_levers_default_to_the_slow_hot_case():
    assert cli.parser().parse_args(["levers"]).case == "slow_hot"


@pytest.mark.parametrize("case", ["hot", "cold", "mission_slow_hot"])
def test_levers_refuse_another_case(case, capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["levers", "--case", case])
    assert "invalid choice" in capsys.readouterr().err
