"""Each mission corner's global derate G against an independent global-and-local draw, at the point
that sets it and at every point of the cells with AOCV tables."""

import datetime
import json
from pathlib import Path

from . import cells as cellmod
from . import corners, libtables, pending, resultfile, sampledecks, sampleplan, spice

STUDY = "direct_global"
STAGE = "derate-check"
RESULT = "derate_check.json"
PENDING_PREFIX = "abvar:derate_check:"
BOUND_PREFIX = "abvar:derate_bound:"

# The draw must pin sigma down to a tenth: both ends of its 95% interval within 10% of it.
RESOLUTION = 0.10

SIGN = {"late": +1.0, "early": -1.0}
SIGMAS = 3.0


class DerateCheckError(Exception):
    pass


def _require(condition, path, text):
    if not condition:
        raise DerateCheckError(f"{path}: {text}")


def read_coverage(path):
    """G of every mission corner with the cell, arc, edge and point that set it, the mission table's
    value there, the study's own figures at that point and the study's models and conditions."""
    path = Path(path)
    content = resultfile.read_json(path, DerateCheckError, "coverage")
    _require(isinstance(content, dict), path, "is not a table of the coverage stage")
    for key in ("mc", "conditions", "global_derates", "global_derate_sources", "comparisons"):
        _require(key in content, path, f"has no '{key}'")
    study = content["mc"]
    _require(isinstance(study, dict), path, "mc is not a table")
    for key in ("models", "transient", "seeds", "samples"):
        _require(key in study, path, f"mc has no '{key}'")
    models = study["models"]
    _require(isinstance(models, dict) and isinstance(models.get("file"), str)
             and isinstance(models.get("section"), str), path, "mc models does not name a file and a section")

    found = {}
    for case in corners.CASES:
        corner_name = corners.MISSION[case]
        condition = content["conditions"].get(case)
        _require(isinstance(condition, dict) and libtables.finite(condition.get("vdd"))
                 and libtables.finite(condition.get("temp")), path, f"no supply and temperature of the {case} case")
        derate = content["global_derates"].get(corner_name)
        _require(libtables.finite(derate) and derate > 0, path, f"global derate {derate!r} of {corner_name} is no "
                                                      "positive number")
        source = content["global_derate_sources"].get(corner_name)
        _require(isinstance(source, dict) and isinstance(source.get("at"), dict), path,
                 f"no point that sets the global derate of {corner_name}")
        at = source["at"]
        for key in ("cell", "label", "edge", "point", "slew_ns", "load_pf"):
            _require(key in at, path, f"the point that sets G of {corner_name} has no '{key}'")
        rows = [row for row in content["comparisons"]
                if isinstance(row, dict) and row.get("condition") == case and row.get("quantity") == "delay"
                and all(row.get(key) == at[key] for key in ("cell", "label", "edge", "point"))]
        _require(len(rows) == 1, path, f"{len(rows)} comparisons at the point that sets G of {corner_name}, not one")
        row = rows[0]
        reference = row.get("references", {}).get("mission")
        _require(isinstance(reference, dict) and libtables.finite(reference.get("table_ns"))
                 and reference["table_ns"] > 0, path,
                 f"no mission table value at the point that sets G of {corner_name}")
        for key in ("mu_ns", "sigma_ns", "samples", "check"):
            _require(key in row, path, f"the comparison that sets G of {corner_name} has no '{key}'")
        _require(row["check"] == corners.CHECK[case], path,
                 f"the point that sets G of {corner_name} is a {row['check']!r} check, not {corners.CHECK[case]}")
        found[case] = {
            "corner": corner_name, "check": row["check"], "global_derate": derate,
            "cell": at["cell"], "label": at["label"], "edge": at["edge"], "point": at["point"],
            "slew_ns": at["slew_ns"], "load_pf": at["load_pf"],
            "table_ns": reference["table_ns"], "vdd": condition["vdd"], "temp": condition["temp"],
            "study": {"samples": row["samples"], "mu_ns": row["mu_ns"], "sigma_ns": row["sigma_ns"]},
        }
    return content, found


def judge(check, derate, table_ns, direct):
    """The sigma that G stands for at its point, given the direct mean, against the direct sigma.

    G bounds the draw when the sigma it stands for is at least the draw's, and matches it when
    the two lie within 10% or 1 ps. A late G of exactly 1 or an early one of exactly 1 comes from
    a table that already bounds the spread, so it stands for no sigma and only the bound is judged.
    """
    if check not in SIGN:
        raise DerateCheckError(f"unknown check {check!r}")
    for name, value in (("global derate", derate), ("table value", table_ns), ("direct sigma", direct.sigma),
                        ("direct mean", direct.mu)):
        if not (libtables.finite(value) and value > 0):
            raise DerateCheckError(f"{name} {value!r} is no positive number")
    sign = SIGN[check]
    stands_for = sign * (derate * table_ns - direct.mu) / SIGMAS
    error, bound = sampledecks.within(stands_for, direct.sigma)
    ratio = (direct.mu + sign * SIGMAS * direct.sigma) / table_ns
    resolved = (direct.sigma_high <= (1 + RESOLUTION) * direct.sigma
                and direct.sigma_low >= (1 - RESOLUTION) * direct.sigma)
    unit = derate == 1.0
    matches = None if unit else abs(error) <= bound
    bounds = stands_for >= direct.sigma
    return {
        "direct_ratio": ratio, "stands_for_ns": stands_for, "error_ns": error, "bound_ns": bound,
        "error_pct": 100 * error / direct.sigma, "resolved": resolved, "bounds": bounds, "matches": matches,
        "passed": resolved and bounds and matches is not False,
    }


def miss(entry):
    """(percent, text) of a corner whose check fails, else None."""
    if entry["passed"]:
        return None
    value = entry["error_pct"]
    parts = []
    if not entry["resolved"]:
        parts.append("the draw does not resolve 10% of sigma")
    if not entry["bounds"]:
        parts.append("G does not bound the direct mu +/- 3 sigma")
    if entry["matches"] is False:
        parts.append("the sigma behind G misses the direct sigma by more than 10% or 1 ps")
    return value, f"{value:+.1f}% ({', '.join(parts)})"


def read_table_cells(path):
    """The cells that have a table in each mission corner's AOCV derates, from build/aocv.json."""
    path = Path(path)
    content = resultfile.read_json(path, DerateCheckError, "aocv")
    entries = content.get("corners") if isinstance(content, dict) else None
    _require(isinstance(entries, dict), path, "holds no corners")
    found = {}
    for corner_name in corners.MISSION_CORNERS:
        tables = entries.get(corner_name, {}).get("tables") if isinstance(entries.get(corner_name), dict) else None
        cells = tables.get("cells") if isinstance(tables, dict) else None
        _require(isinstance(cells, dict) and cells and all(isinstance(name, str) for name in cells), path,
                 f"names no table cell at {corner_name}")
        found[corner_name] = sorted(cells)
    return found


def delay_rows(content, case, cell_name):
    """The study's mission delay comparisons of one cell at one case, by (label, edge, point)."""
    rows = {}
    for row in content["comparisons"]:
        if not (isinstance(row, dict) and row.get("condition") == case and row.get("cell") == cell_name
                and row.get("quantity") == "delay"):
            continue
        reference = row.get("references", {}).get("mission")
        if not (isinstance(reference, dict) and libtables.finite(reference.get("table_ns"))
                and reference["table_ns"] > 0 and libtables.finite(row.get("slew_ns"))
                and libtables.finite(row.get("load_pf"))):
            raise DerateCheckError(f"no mission table value of {cell_name} {row.get('label')} at {case}")
        rows[(row["label"], row["edge"], row["point"])] = row
    if not rows:
        raise DerateCheckError(f"the study compared no delay of {cell_name} at {case}")
    return rows


def study_points(rows):
    """(slew ns, load pF) of each point index of a cell's comparisons, in index order."""
    points = {}
    for (_, _, index), row in rows.items():
        points.setdefault(index, (row["slew_ns"], row["load_pf"]))
    if sorted(points) != list(range(len(points))):
        raise DerateCheckError(f"the study's points run {sorted(points)}, not from 0 without a gap")
    return [points[index] for index in range(len(points))]


def bounded(check, ratio, derate):
    """G bounds a direct μ ± 3σ over the table when it lies at or beyond it on its own side."""
    if check not in SIGN:
        raise DerateCheckError(f"unknown check {check!r}")
    return ratio <= derate if check == "late" else ratio >= derate


def every_point(check, derate, rows, arcs):
    """The direct μ ± 3σ over the mission table at every arc, edge and point of a cell, with G's verdict."""
    sign = SIGN[check]
    found = []
    for arc in arcs:
        for index, point in enumerate(arc["points"]):
            for edge in ("rise", "fall"):
                row = rows.get((arc["label"], edge, index))
                if row is None:
                    raise DerateCheckError(f"the study compared no {arc['cell']} {arc['label']} {edge} delay at "
                                           f"point {index}")
                spread = sampledecks.spread(point[edge]["delay_ns"])
                table = row["references"]["mission"]["table_ns"]
                ratio = (spread.mu + sign * SIGMAS * spread.sigma) / table
                found.append({"cell": arc["cell"], "label": arc["label"], "edge": edge, "point": index,
                              "slew_ns": point["slew_ns"], "load_pf": point["load_pf"], "table_ns": table,
                              "mu_ns": spread.mu, "sigma_ns": spread.sigma, "ratio": ratio,
                              "bounded": bounded(check, ratio, derate)})
    return found


def worst_point(check, points):
    """The point whose direct μ ± 3σ lies furthest out: the largest late ratio or the smallest early one."""
    if not points:
        raise DerateCheckError("no point to judge")
    pick = max if check == "late" else min
    return pick(points, key=lambda point: point["ratio"])


def bound_miss(check, derate, points):
    """(percent, text) when G fails to bound some point, the worst one's ratio over G less 1, else None."""
    worst = worst_point(check, points)
    if bounded(check, worst["ratio"], derate):
        return None
    value = 100 * (worst["ratio"] / derate - 1)
    short = sum(not point["bounded"] for point in points)
    return value, (f"{value:+.1f}% at {worst['cell']} {worst['label']} {worst['edge']}, {worst['slew_ns']:g} ns, "
                   f"{worst['load_pf']:g} pF ({short} of {len(points)} points not bounded)")


def run(build, seeding, command, workers=None):
    """The independent draw at each mission corner, every point of its table cells; writes build/derate_check.json."""
    build = Path(build)
    out = build / RESULT
    out.unlink(missing_ok=True)
    coverage_path = build / "coverage.json"
    content, sources = read_coverage(coverage_path)
    table_cells = read_table_cells(build / "aocv.json")
    study = content["mc"]
    step = sampledecks.GLOBAL_TRANSIENT
    if study["transient"] != step.label:
        raise DerateCheckError(f"{coverage_path}: the study ran at {study['transient']}, not at {step.label}")
    models_file = Path(study["models"]["file"])
    if not models_file.is_file():
        raise DerateCheckError(f"{coverage_path}: the study's models {models_file} are gone; run `abvar mc` again")
    models = (str(models_file), study["models"]["section"])

    studied = sampleplan.recorded_cases(study["seeds"], study["samples"], f"{coverage_path} mc")
    for item in content.get("points", []):
        studied[item["case"]] = studied[item["case"]] + sampleplan.recorded(
            item["seeds"], item["samples"] - study["samples"], f"{coverage_path} points at {item['case']}")
    wanted = seeding.count("global_point")
    planned = {}
    for case in corners.CASES:
        source = sources[case]
        if source["study"]["samples"] < wanted:
            raise DerateCheckError(f"the point that sets G of {source['corner']} holds {source['study']['samples']} "
                                   f"samples, not the {wanted} that the plan gives it; run `abvar coverage` again")
        names = table_cells[source["corner"]]
        if source["cell"] not in names:
            raise DerateCheckError(f"G of {source['corner']} comes from {source['cell']}, which has no table there")
        seeds = seeding.seeds(STUDY, case)
        if set(seeds) & set(studied[case]):
            raise DerateCheckError(f"the draw at {case} shares seeds with the study it checks")
        corner = sampledecks.study_corner(case, source["vdd"], source["temp"])
        for name in names:
            rows = delay_rows(content, case, name)
            points = study_points(rows)
            cell = cellmod.cell(name)
            jobs = [sampledecks.sample_job(build, cell, corner, points, seed, index, models, step, STAGE)
                    for index, seed in enumerate(seeds)]
            planned[(case, name)] = (seeds, corner, rows, points, jobs)
    seconds = {}
    results = spice.run_jobs(STAGE, [job for *_, jobs in planned.values() for job in jobs], build, workers,
                             seconds=seconds)

    entries = {}
    for case in corners.CASES:
        source = sources[case]
        check = source["check"]
        found = []
        for name in table_cells[source["corner"]]:
            seeds, corner, rows, points, jobs = planned[(case, name)]
            arcs = sampledecks.collect(build, jobs, {job.key: results[job.key] for job in jobs}, {case: corner},
                                       {name: points})
            found += every_point(check, source["global_derate"], rows, arcs)
            if name == source["cell"]:
                arc = next((entry for entry in arcs if entry["label"] == source["label"]), None)
                if arc is None:
                    raise DerateCheckError(f"the draw at {case} holds no {name} {source['label']}")
                direct = sampledecks.spread(arc["points"][source["point"]][source["edge"]]["delay_ns"])
        entry = dict(source)
        entry.update({"seeds": sampleplan.record(seeds), "table_cells": table_cells[source["corner"]],
                      "direct": {"samples": direct.samples, "mu_ns": direct.mu, "sigma_ns": direct.sigma,
                                 "sigma_interval_ns": [direct.sigma_low, direct.sigma_high]}})
        entry.update(judge(check, source["global_derate"], source["table_ns"], direct))
        entry["miss"] = miss(entry)
        entry["points"] = found
        entry["worst_point"] = worst_point(check, found)
        entry["bound_miss"] = bound_miss(check, source["global_derate"], found)
        entries[source["corner"]] = entry

    result = {
        "command": command, "date": datetime.date.today().isoformat(), "coverage": str(coverage_path),
        "coverage_command": content.get("command"), "mc_command": study.get("command"),
        "models": {"file": study["models"]["file"], "section": study["models"]["section"]},
        "transient": study["transient"], "workers": workers or spice.default_workers(),
        "decks": len(results), "deck_seconds": round(sum(seconds.values()), 1), "corners": entries,
    }
    out.write_text(json.dumps(result, indent=1, allow_nan=False))
    return out


def check_pending(path, pending_path):
    """Every mission corner whose G point misses, or whose G leaves a point of its table cells unbounded,
    stands in the pending list with its figure under its own prefix, and no other."""
    result = resultfile.read_json(path, DerateCheckError, "derate-check")
    entries = result.get("corners") if isinstance(result, dict) else None
    if not isinstance(entries, dict) or sorted(entries) != sorted(corners.MISSION_CORNERS):
        raise DerateCheckError(f"{path} does not hold every mission corner")
    for name, entry in entries.items():
        if not (isinstance(entry, dict) and "miss" in entry and "bound_miss" in entry):
            raise DerateCheckError(f"{path} gives no verdict at {name}")
    pending.check(pending_path, PENDING_PREFIX, {name: entry["miss"] and tuple(entry["miss"])
                                                 for name, entry in entries.items()},
                  DerateCheckError, "the direct check of its global derate", "mission corner")
    pending.check(pending_path, BOUND_PREFIX, {name: entry["bound_miss"] and tuple(entry["bound_miss"])
                                               for name, entry in entries.items()},
                  DerateCheckError, "the direct bound at every point of its table cells", "mission corner")
