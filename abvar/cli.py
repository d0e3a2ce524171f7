"""The abvar command."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cells as cellmod
from . import corners, kit

SAMPLES = {"ci": cellmod.CI_SAMPLE, "full": cellmod.FULL}
CONFIGS = {"ci": "signoff/ci.toml", "full": "signoff/abvar.toml"}


class AbvarError(Exception):
    pass


def _cells(args):
    if getattr(args, "cells", None):
        for name in args.cells:
            cellmod.cell(name)
        return tuple(args.cells)
    return SAMPLES[args.sample]


MISSION_CORNERS = corners.MISSION_CORNERS
REPORTS = {"vth": "reports/vth.md", "fit": "reports/alpha_power.md", "power": "reports/power.md",
           "thermal": "reports/thermal.md", "coverage": "reports/coverage.md", "pocv": "reports/pocv.md",
           "aocv": "reports/aocv.md", "paths": "reports/paths.md"}


def _mission_corners(args):
    return dict((corner.name, corner) for corner in corners.mission_corners(args.build))


def _corners(args):
    """Kit corners by name, and the mission corners from the thermal stage's result."""
    names = getattr(args, "corners", None) or [corner.name for corner in kit.KIT_CORNERS] + list(MISSION_CORNERS)
    missions = _mission_corners(args) if any(name in MISSION_CORNERS for name in names) else {}
    return tuple(missions[name] if name in MISSION_CORNERS else kit.corner(name) for name in names)


def _power_cells(args):
    """Every cell of the library: the loop needs the power of each counted cell."""
    if getattr(args, "cells", None):
        return _cells(args)
    return cellmod.FULL


def _mission(args):
    from . import mission

    return mission.read(args.mission) if args.mission else mission.read(mission.reference_path())


def _command_line(argv):
    """The command as records name it; the worker count and the report's path change no result,
    so they are left out, and a record built locally equals the one CI builds."""
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word in ("-j", "--jobs", "--report"):
            skip = True
        elif not (word.startswith(("--jobs=", "--report=")) or (word.startswith("-j") and word[2:].isdigit())):
            words.append(word)
    return "abvar " + " ".join(words)


def extract(args):
    config = CONFIGS[args.sample]
    if not Path(config).is_file():
        raise AbvarError(f"sign-off configuration {config} missing (run from the project's root)")
    command = ["signoff", "extract", config, *_power_cells(args)]
    try:
        result = subprocess.run(command)
    except FileNotFoundError:
        raise AbvarError("signoff not found on PATH; it is needed for extraction") from None
    if result.returncode != 0:
        raise AbvarError(f"{' '.join(command)} exited {result.returncode}")
    for name in _power_cells(args):
        path = Path(args.build) / "extracted" / f"{name}.spice"
        cellmod.check_ports(cellmod.cell(name), cellmod.read_netlist(path, name), path)


def vth(args):
    from . import vth as vthmod

    vthmod.run(args.build, workers=args.jobs, report=args.vth_report)


def sweep(args):
    from . import sweep as sweepmod

    sweepmod.run(args.build, _cells(args), _command_line(args.argv), workers=args.jobs)


def fit(args):
    from . import alpha_power

    alpha_power.run(args.build, report=args.fit_report, pending_path=args.pending)


def power(args):
    from . import power as powermod

    powermod.run(args.build, _power_cells(args), _mission(args), _command_line(args.argv), workers=args.jobs,
                 report=args.power_report)


def thermal(args):
    from . import thermal as thermalmod

    thermalmod.run(args.build, args.mission, report=args.thermal_report)


def nldm(args):
    from . import characterise

    characterise.run(args.build, _cells(args), _corners(args), workers=args.jobs)


def liberty(args):
    from . import liberty as libmod

    for corner in _corners(args):
        origin = pocv = None
        if corner.name in MISSION_CORNERS:
            origin = corners.corner_origin(args.build, corner.name)
            pocv = Path(args.build) / "pocv.json"
        path = libmod.write(args.build, corner, _cells(args), _command_line(args.argv), origin=origin, pocv=pocv)
        print(f"wrote {path}")


def mc(args):
    _monte_carlo(args, getattr(args, "study", "global_local"))


def mc_local(args):
    _monte_carlo(args, "local")


def _monte_carlo(args, study):
    from . import mission, montecarlo, sampleplan, sections

    # the profile that set Tj may also override the full run's count and seeds
    mission_path = corners.mission_path(args.build)
    seeding = sampleplan.of(args.sample, mission.read(mission_path))
    plans = montecarlo.LOCAL_PLANS if study == "local" else montecarlo.PLANS
    plan = montecarlo.plan_of(_cells(args)) if args.cells else plans[args.sample]
    seeds = {case: seeding.seeds(study, case) for case in corners.CASES}
    if study == "local":
        path = montecarlo.run_local(args.build, plan, mission_path, seeds, _command_line(args.argv),
                                    workers=args.jobs)
        print(f"wrote {path}")
        return
    models = sections.global_local(args.build)
    sections.composition_check(args.build, seeding.seeds("composition"), section=models, workers=args.jobs)
    path = montecarlo.run(args.build, plan, mission_path, args.sample, seeds, _command_line(args.argv), models,
                          workers=args.jobs)
    print(f"wrote {path}")


def pocv(args):
    from . import pocv as pocvmod

    path = pocvmod.run(args.build, _command_line(args.argv), pending_path=args.pending)
    print(f"wrote {path}")


def pocv_check(args):
    from . import opensta, pocv as pocvmod, reports

    second = pocvmod.second_check(args.build, Path(args.build) / "lib", workers=args.jobs)
    print(f"wrote {second}")
    paths = {}
    tables = pocvmod.read_pocv(Path(args.build) / "pocv.json")
    for corner in MISSION_CORNERS:
        folder = Path(args.build) / "sta" / corner
        netlist = opensta.netlist_for({group["cell"] for group in tables["groups"]
                                       if group["corner"] == corner and group["passed"]})
        opensta.run(Path(args.build) / "lib" / f"{corners.library_name(corner)}.lib", folder, netlist=netlist)
        paths[corner] = folder / opensta.RESULT
        print(f"wrote {paths[corner]}")
    path = reports.pocv_report(Path(args.build) / "pocv.json", second, args.pocv_report, sta=paths)
    print(f"wrote {path}")


def coverage(args):
    from . import coverage as coveragemod, mission, sampleplan

    seeding = sampleplan.of(args.sample, mission.read(corners.mission_path(args.build)))
    coveragemod.run(args.build, report=args.coverage_report, command=_command_line(args.argv), seeding=seeding,
                    workers=args.jobs)


def derate_check(args):
    from . import derate_check as checkmod, mission, reports, sampleplan

    seeding = sampleplan.of(args.sample, mission.read(corners.mission_path(args.build)))
    path = checkmod.run(args.build, seeding, _command_line(args.argv), workers=args.jobs)
    print(f"wrote {path}")
    print(f"wrote {reports.derate_check_report(path, args.derate_check_report)}")
    checkmod.check_pending(path, args.pending)


def chains(args):
    from . import aocv, mission, sampleplan

    mission_path = corners.mission_path(args.build)
    profile = mission.read(mission_path)
    plan = aocv.PLANS[args.sample] if not args.cells else {"cells": _cells(args), "mixed": aocv.PLANS[args.sample]["mixed"]}
    path = aocv.run_chains(args.build, plan, profile, mission_path, sampleplan.of(args.sample, profile),
                           _command_line(args.argv), workers=args.jobs)
    print(f"wrote {path}")


def aocv(args):
    from . import aocv as aocvmod

    from . import reports

    path = aocvmod.run(args.build, _command_line(args.argv))
    print(f"wrote {path}")
    print(f"wrote {reports.aocv_report(path, Path(args.build) / aocvmod.RESULT, args.aocv_report)}")
    aocvmod.check_pending(path, args.pending)


def paths(args):
    from . import paths as pathsmod

    path = pathsmod.run(args.build, _corners(args), _cells(args), _command_line(args.argv), workers=args.jobs)
    print(f"wrote {path}")
    print(f"wrote {pathsmod.report(path, args.paths_report)}")
    pathsmod.check(path)


def levers(args):
    from . import montecarlo

    if args.study == "chains":
        from . import aocv, mission, sampleplan

        profile = mission.read(corners.mission_path(args.build))
        plan = {"cells": _cells(args)} if args.cells else aocv.PLANS[args.sample]
        path = aocv.lever(args.build, plan, profile, sampleplan.of(args.sample, profile), args.samples, args.case,
                          workers=args.jobs)
    elif args.study == "local" and args.lever == "trains":
        path = montecarlo.train_lever(args.build, Path(args.build) / "mc_local.json", args.samples,
                                      workers=args.jobs)
    elif args.study == "local":
        path = montecarlo.local_levers(args.build, Path(args.build) / "mc_local.json", args.samples,
                                       workers=args.jobs)
    else:
        path = montecarlo.levers(args.build, Path(args.build) / "mc.json", args.cell, args.case, args.split_samples,
                                 workers=args.jobs)
    print(f"wrote {path}")


def pocv_grid(args):
    from . import mission, pocv as pocvmod, sampleplan

    cell_names = _cells(args) if args.cells else pocvmod.STUDY_CELLS
    seeding = sampleplan.of(args.sample, mission.read(corners.mission_path(args.build)))
    path = pocvmod.grid_study(args.build, cell_names, seeding.seeds("pocv_grid", samples=args.samples),
                              workers=args.jobs)
    print(f"wrote {path}")


def publish(args):
    target = Path(args.to)
    target.mkdir(parents=True, exist_ok=True)
    sources = sorted((Path(args.build) / "lib").glob("*.lib"))
    if not sources:
        raise AbvarError(f"no Liberty under {args.build}/lib to publish")
    sources += sorted((Path(args.build) / "aocv").glob("*.aocv"))
    for source in sources:
        shutil.copy(source, target / source.name)
        print(f"copied {source} to {target / source.name}")


def timestep(args):
    import json

    from . import budget

    result = budget.study(args.build, _cells(args), _corners(args), workers=args.jobs)
    result["deck_start_s"] = budget.deck_start(args.build, _cells(args), _corners(args)[0])
    (Path(args.build) / "timestep.json").write_text(json.dumps(result, indent=1))


def grid(args):
    from . import grid as gridmod

    gridmod.study(args.build, _cells(args), _corners(args), workers=args.jobs)


def report(args):
    from . import reports

    if args.which == "signoff":
        path = reports.signoff_report(Path(args.build) / "signoff" / "ci" / "report.json", "reports/signoff.md",
                                      [corner.name for corner in _corners(args)], unlike_kit=MISSION_CORNERS)
    elif args.which == "mc-levers":
        path = reports.update_mc_levers("reports/budget.md", Path(args.build) / "mc_levers.json",
                                        Path(args.build) / "mc.json")
    elif args.which == "local-levers":
        path = reports.update_local_levers("reports/budget.md", Path(args.build) / "mc_local_levers.json")
    elif args.which == "local-trains":
        path = reports.update_train_lever("reports/budget.md", Path(args.build) / "mc_local_trains.json")
    elif args.which == "chain-lever":
        path = reports.update_chain_lever("reports/budget.md", sorted(Path(args.build).glob("chain_lever_*.json")),
                                          Path(args.build) / "chains.json")
    elif args.which == "pocv-grid":
        path = reports.update_pocv_grid(REPORTS["pocv"], Path(args.build) / "pocv_grid.json")
    elif args.which == "ci-times":
        path = reports.update_ci_times("reports/budget.md", Path(args.build) / "ci_times.tsv", args.how)
    else:
        times = Path(args.build) / "ci_times.tsv"
        path = reports.budget_report(Path(args.build) / "timestep.json", Path(args.build) / "grid.json",
                                     times if times.is_file() else None, "reports/budget.md", args.how)
    print(f"wrote {path}")


RUN_STEPS = (extract, vth, sweep, fit, power, thermal, nldm, mc_local, pocv, liberty, pocv_check, mc, coverage,
             chains, aocv, paths)


def run(args):
    started = time.perf_counter()
    for step in RUN_STEPS:
        begun = time.perf_counter()
        step(args)
        print(f"{step.__name__}: {time.perf_counter() - begun:.0f} s", file=sys.stderr)
    print(f"run: {time.perf_counter() - started:.0f} s", file=sys.stderr)


def parser():
    top = argparse.ArgumentParser(prog="abvar", description="Cell-variation characteriser for SG13G2")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: one a core)")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, function, text):
        sub = commands.add_parser(name, help=text)
        sub.set_defaults(function=function)
        sub.add_argument("--sample", choices=sorted(SAMPLES), default="ci")
        sub.add_argument("--cells", nargs="+")
        sub.add_argument("--corners", nargs="+")
        return sub

    sub = command("run", run, "every stage on a sample, from extraction to Liberty")
    sub.add_argument("--mission", help="mission profile (default: the reference one)")
    sub.add_argument("--pending", default="signoff/pending")
    for stage in REPORTS:
        sub.add_argument(f"--{stage}-report", dest=f"{stage}_report", default=REPORTS[stage])
    command("extract", extract, "extracted netlists through signoff extract")
    command("vth", vth, "Vth(T) and k of the lv devices").add_argument(
        "--report", dest="vth_report", default=REPORTS["vth"])
    command("sweep", sweep, "arc delays over supply and temperature")
    sub = command("fit", fit, "alpha-power fit per arc and its unseen-point gate")
    sub.add_argument("--report", dest="fit_report", default=REPORTS["fit"])
    sub.add_argument("--pending", default="signoff/pending")
    sub = command("power", power, "energy per toggle and leakage of every cell over supply and temperature")
    sub.add_argument("--mission", help="mission profile (default: the reference one)")
    sub.add_argument("--report", dest="power_report", default=REPORTS["power"])
    sub = command("thermal", thermal, "junction temperature of the four mission cases")
    sub.add_argument("--mission", help="mission profile (default: the reference one)")
    sub.add_argument("--report", dest="thermal_report", default=REPORTS["thermal"])
    command("nldm", nldm, "delay, slew, energy, capacitance and leakage tables")
    command("liberty", liberty, "write one Liberty file per corner")
    sub = command("mc", mc, "Monte Carlo: global and local at the thermal stage's four cases, "
                            "or local at the mission corners")
    sub.add_argument("--study", choices=("global_local", "local"), default="global_local")
    sub = command("pocv", pocv, "sigma tables from the local study and their check at the checkpoints")
    sub.add_argument("--pending", default="signoff/pending")
    sub = command("pocv-check", pocv_check, "second simulation of the written sigma tables and OpenSTA's path "
                                            "through every mission library, report in reports/pocv.md")
    sub.add_argument("--report", dest="pocv_report", default=REPORTS["pocv"])
    sub = command("coverage", coverage, "mu +/- 3 sigma against the kit's and the mission corners' tables")
    sub.add_argument("--report", dest="coverage_report", default=REPORTS["coverage"])
    sub = command("derate-check", derate_check, "each mission corner's global derate against a global-and-local "
                                                "draw of its own, where G is set and at every point (outside CI)")
    sub.add_argument("--report", dest="derate_check_report", default="reports/derate_check.md")
    sub.add_argument("--pending", default="signoff/pending")
    command("chains", chains, "Monte Carlo of single-cell and mixed chains at the four mission corners")
    sub = command("aocv", aocv, "AOCV derates against depth, their playback in OpenSTA and the POCV chain check")
    sub.add_argument("--report", dest="aocv_report", default=REPORTS["aocv"])
    sub.add_argument("--pending", default="signoff/pending")
    sub = command("paths", paths, "the adder mapped by Yosys on every library, timed with its SDF, and its "
                                  "sensitised paths against ngspice")
    sub.add_argument("--report", dest="paths_report", default=REPORTS["paths"])
    sub = command("levers", levers, "cost of the Monte Carlo sample decks split by arc state, and the study's "
                                    "step against the nldm step")
    sub.add_argument("--cell", default="sg13g2_nand3_1")
    sub.add_argument("--case", choices=corners.CASES, default="slow_hot")
    sub.add_argument("--split-samples", dest="split_samples", type=int, default=10)
    sub.add_argument("--study", choices=("global_local", "local", "chains"), default="global_local")
    sub.add_argument("--samples", type=int, default=10, help="seeds run again (local study, chains)")
    sub.add_argument("--lever", choices=("step", "trains"), default="step",
                     help="local study: the step against the nldm step, or pulse trains against a transient a point")
    sub = command("pocv-grid", pocv_grid, "sigma grids against a lattice twice as dense, on a few seeds")
    sub.add_argument("--samples", type=int, default=10)
    command("publish", publish, "copy build/lib/*.lib and build/aocv/*.aocv to the committed samples").add_argument("--to", default="lib")
    command("timestep", timestep, "timestep study against a 1 ps reference")
    command("grid", grid, "interval midpoints against interpolation of the nldm tables")
    sub = command("report", report, "write reports/signoff.md, reports/budget.md or only its CI section")
    sub.add_argument("which", choices=("signoff", "budget", "ci-times", "mc-levers", "local-levers", "local-trains",
                                        "pocv-grid", "chain-lever"))
    sub.add_argument("--how", default="on two cores", help="how the CI times were taken")
    return top


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parser().parse_args(argv)
    args.argv = argv
    try:
        args.function(args)
    except Exception as error:
        known = (AbvarError, kit.KitError, cellmod.CellError, corners.CornerError)
        from . import arcdecks, grid as gridmod, laws, liberty as libmod, libtables, mission, power as powermod
        from . import coverage as coveragemod, opensta, pocv as pocvmod, reports, sampledecks, sampleplan, sections
        from . import spice
        from . import sweep as sweepmod
        from . import aocvtables, chains as chainsmod, chainsta, derate_check, paths as pathsmod
        from . import thermal as thermalmod, vth as vthmod

        known += (arcdecks.CharacteriseError, libmod.LibertyError, spice.StageFailed, spice.JobFailed,
                  vthmod.VthError, reports.ReportError, gridmod.GridError, sweepmod.SweepError,
                  laws.FitError, powermod.PowerError, mission.MissionError, thermalmod.ThermalError,
                  sampledecks.MonteCarloError, sections.SectionError, sections.CompositionFailed,
                  coveragemod.CoverageError, pocvmod.PocvError, opensta.OpenstaError, libtables.TableError,
                  chainsmod.ChainError, aocvtables.AocvError, chainsta.ChainStaError, sampleplan.SamplePlanError,
                  pathsmod.PathsError, derate_check.DerateCheckError)
        if isinstance(error, known):
            print(f"abvar: {error}", file=sys.stderr)
            return 1
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
