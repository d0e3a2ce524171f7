"""The coverage stage: μ ± 3σ of the global-and-local Monte Carlo against the corner tables."""

import datetime
import json
import math
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import nct

from . import cells, corners, kit, libtables, resultfile, sampledecks, sampleplan, spice


class CoverageError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    condition: str
    sign: float
    kit_corner: str
    mission_corner: str

    def bound(self, mu, sigma, factor=None):
        return mu + self.sign * (SIGMAS if factor is None else factor) * sigma

    def bounded(self, ratio):
        return ratio <= 1 if self.name == "late" else ratio >= 1

    def worse(self, ratio, other):
        return ratio > other if self.name == "late" else ratio < other


SIGMAS = 3.0

# G covers its own sampling error. It rests on μ ± kσ, the one-sided normal tolerance bound that
# lies beyond the delay's 3σ point (a share Φ(3) of the spread) with this confidence, rather than
# on the point value μ ± 3σ. The point that sets G is valued on 200 samples (below), where k is
# 3.150, so that G stands for 1.05 times the σ of its point: the middle of the window between
# bounding the spread and the specification's 10% on σ. At the study's 50 samples k is 3.325.
COVER_CONFIDENCE = 0.80


def tolerance_factor(samples):
    """k of the one-sided tolerance bound μ ± kσ on the 3σ point of a normal spread, from `samples`."""
    if not (isinstance(samples, int) and not isinstance(samples, bool) and samples >= 2):
        raise CoverageError(f"{samples!r} samples give no tolerance bound")
    root = math.sqrt(samples)
    return float(nct.ppf(COVER_CONFIDENCE, samples - 1, SIGMAS * root) / root)

# Late checks at both slow cases against the kit's slow corner, early checks at both fast cases
# against its fast corner, each also against the mission table of its own case.
KIT_CORNER = {"late": "slow_1p08V_125C", "early": "fast_1p32V_m40C"}
SIGN = {"late": +1.0, "early": -1.0}
CHECKS = {case: Check(corners.CHECK[case], case, SIGN[corners.CHECK[case]], KIT_CORNER[corners.CHECK[case]],
                      corners.MISSION[case])
          for case in corners.CASES}
CHECK_AT = CHECKS

# the kit's Liberty, our own ngspice run of the kit's corner, our mission corner
COLUMNS = ("kit", "own", "mission")

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
VDD_TOLERANCE = 1e-6
TEMP_TOLERANCE = 0.05


def library_paths(build):
    """The Liberty file of every check and column, by case."""
    lib = Path(build) / "lib"
    return {
        check.condition: {
            "kit": kit.kit_liberty(check.kit_corner),
            "own": lib / f"{corners.library_name(check.kit_corner)}.lib",
            "mission": lib / f"{corners.library_name(check.mission_corner)}.lib",
        }
        for check in CHECKS.values()
    }


def load_libraries(build):
    return {name: {column: libtables.Library(path) for column, path in paths.items()}
            for name, paths in library_paths(build).items()}


def corner_of(check, column):
    return check.mission_corner if column == "mission" else check.kit_corner


# Monte Carlo result

def _require(condition, path, text):
    if not condition:
        raise CoverageError(f"{path}: {text}")


def _samples(values, count, path, where):
    _require(isinstance(values, list) and len(values) == count, path,
             f"{where} does not hold {count} samples")
    _require(all(libtables.finite(value) for value in values), path,
             f"{where} holds a value that is not a finite number")
    return values


def read_mc(path):
    """build/mc.json, checked through every arc and point."""
    path = Path(path)
    content = resultfile.read_json(path, CoverageError, "mc")
    _require(isinstance(content, dict), path, "is not a table of the mc run")
    for key in ("command", "date", "seeds", "samples", "models", "conditions", "arcs", "subset"):
        _require(key in content, path, f"has no '{key}'")
    _require(content["subset"] in sampledecks.SUBSETS, path, f"subset {content['subset']!r} is not a known one")
    count = content["samples"]
    _require(isinstance(count, int) and not isinstance(count, bool) and count >= 2, path,
             f"samples {count!r} is not a whole number of at least 2")
    try:
        sampleplan.recorded_cases(content["seeds"], count, "seeds")
    except sampleplan.SamplePlanError as problem:
        raise CoverageError(f"{path}: {problem}") from None
    models = content["models"]
    _require(isinstance(models, dict) and "file" in models and "section" in models, path,
             "models does not name a file and a section")

    conditions = content["conditions"]
    _require(isinstance(conditions, dict), path, "conditions is not a table")
    for name in CHECK_AT:
        _require(isinstance(conditions.get(name), dict), path, f"has no {name} condition")
        for key in ("vdd", "temp"):
            _require(libtables.finite(conditions[name].get(key)), path,
                     f"{name} condition {key} {conditions[name].get(key)!r} is not a finite number")

    arcs = content["arcs"]
    _require(isinstance(arcs, list), path, "arcs is not a list")
    seen = set()
    for number, arc in enumerate(arcs):
        where = f"arc {number}"
        _require(isinstance(arc, dict), path, f"{where} is not a table")
        for key in ("cell", "pin", "output", "when", "label", "condition", "points"):
            _require(key in arc, path, f"{where} has no '{key}'")
        for key in ("cell", "pin", "output", "when", "label"):
            _require(isinstance(arc[key], str), path, f"{where} {key} {arc[key]!r} is not a string")
        where = f"arc {number} ({arc['cell']} {arc['label']})"
        if arc["when"].strip():
            try:
                cells.Function(arc["when"])
            except cells.CellError as problem:
                raise CoverageError(f"{path}: {where} when: {problem}") from None
        _require(isinstance(arc["condition"], str) and arc["condition"] in CHECK_AT, path,
                 f"{where} is at condition {arc['condition']!r}, not {' or '.join(CHECK_AT)}")
        _require((arc["cell"], arc["label"], arc["condition"]) not in seen, path,
                 f"{where} appears twice at the {arc['condition']} condition")
        seen.add((arc["cell"], arc["label"], arc["condition"]))
        _require(isinstance(arc["points"], list) and arc["points"], path, f"{where} has no points")
        for index, point in enumerate(arc["points"]):
            at = f"{where} point {index}"
            _require(isinstance(point, dict), path, f"{at} is not a table")
            for key in ("slew_ns", "load_pf"):
                _require(libtables.finite(point.get(key)) and point[key] > 0, path,
                         f"{at} {key} {point.get(key)!r} is not a positive number")
            for edge in EDGES:
                _require(isinstance(point.get(edge), dict), path, f"{at} has no {edge} edge")
                for quantity in QUANTITIES:
                    _samples(point[edge].get(f"{quantity}_ns"), count, path, f"{at} {edge} {quantity}_ns")
    for name in CHECK_AT:
        _require(any(arc["condition"] == name for arc in arcs), path, f"has no arc at the {name} condition")
    return content


def check_conditions(mc, mc_path, libraries):
    """Every library must be at the supply and temperature that its column stands for."""
    for check in CHECKS.values():
        condition = mc["conditions"][check.condition]
        corner = kit.corner(check.kit_corner)
        expected = {"kit": (corner.vdd, corner.temp), "own": (corner.vdd, corner.temp),
                    "mission": (condition["vdd"], condition["temp"])}
        for column, library in libraries[check.condition].items():
            vdd, temp = library.condition()
            want_vdd, want_temp = expected[column]
            if abs(vdd - want_vdd) > VDD_TOLERANCE or abs(temp - want_temp) > TEMP_TOLERANCE:
                source = f"the {check.condition} condition of {mc_path}" if column == "mission" else check.kit_corner
                raise CoverageError(f"{library.path} is at {vdd:g} V, {temp:g} C, but {source} is at "
                                    f"{want_vdd:g} V, {want_temp:g} C")


# comparison

def compare(mc, libraries):
    """Every arc, point, output edge and quantity of the mc run against the libraries given for its check."""
    rows = []
    for arc in mc["arcs"]:
        check = CHECK_AT[arc["condition"]]
        condition = mc["conditions"][arc["condition"]]
        arc_tables = {column: library.tables(arc["cell"], arc["pin"], arc["output"], arc["when"])
                      for column, library in libraries[check.condition].items()}
        for index, point in enumerate(arc["points"]):
            slew, load = point["slew_ns"], point["load_pf"]
            for edge in EDGES:
                for quantity in QUANTITIES:
                    name = libtables.TABLE_NAMES[quantity, edge]
                    result = sampledecks.spread(point[edge][f"{quantity}_ns"])
                    bound = check.bound(result.mu, result.sigma)
                    factor = tolerance_factor(result.samples)
                    covered = check.bound(result.mu, result.sigma, factor)
                    references = {}
                    for column, found in arc_tables.items():
                        table_value = found[name].at(slew, load)
                        ratio = bound / table_value
                        references[column] = {"corner": corner_of(check, column), "table_ns": table_value,
                                              "ratio": ratio, "bounded": check.bounded(ratio),
                                              "covered_ratio": covered / table_value}
                    rows.append({
                        "cell": arc["cell"], "pin": arc["pin"], "output": arc["output"], "when": arc["when"],
                        "label": arc["label"], "condition": arc["condition"], "check": check.name,
                        "extrapolated": kit.extrapolated(condition["temp"]),
                        "edge": edge, "quantity": quantity, "point": index, "slew_ns": slew, "load_pf": load,
                        "samples": result.samples, "mu_ns": result.mu, "sigma_ns": result.sigma,
                        "sigma_interval_ns": [result.sigma_low, result.sigma_high],
                        "bound_ns": bound,
                        "tolerance_factor": factor,
                        "covered_ns": covered,
                        "references": references,
                    })
    return rows


def worst(rows, figure="ratio"):
    """For every arc, condition, edge, quantity and column, the point with the largest late or smallest early
    ratio: μ ± 3σ over the table, or with `figure="covered_ratio"` the tolerance bound over it."""
    found = {}
    for row in rows:
        check = CHECK_AT[row["condition"]]
        for column, reference in row["references"].items():
            key = (row["cell"], row["label"], row["condition"], row["edge"], row["quantity"], column)
            if key not in found or check.worse(reference[figure], found[key][1][figure]):
                found[key] = (row, reference)
    return [{"cell": row["cell"], "label": row["label"], "condition": row["condition"], "check": row["check"],
             "edge": row["edge"], "quantity": row["quantity"], "column": column, "corner": reference["corner"],
             "point": row["point"], "slew_ns": row["slew_ns"], "load_pf": row["load_pf"],
             "ratio": reference[figure], "bounded": CHECK_AT[row["condition"]].bounded(reference[figure]),
             "row": row}
            for (*_, column), (row, reference) in found.items()]


def findings(worst_points):
    """Delay results that the kit's corner or our mission corner fails to bound, at their worst point."""
    found = []
    for entry in worst_points:
        if entry["quantity"] != "delay" or entry["column"] == "own" or entry["bounded"]:
            continue
        row = entry["row"]
        item = {key: row[key] for key in ("cell", "pin", "output", "when", "label", "condition", "check",
                                          "extrapolated", "edge", "point", "slew_ns", "load_pf", "samples",
                                          "mu_ns", "sigma_ns", "sigma_interval_ns", "bound_ns")}
        reference = row["references"][entry["column"]]
        item.update(reference=entry["column"], corner=reference["corner"], table_ns=reference["table_ns"],
                    ratio=reference["ratio"], derate=reference["ratio"])
        if entry["column"] == "kit" and "own" in row["references"]:
            own = row["references"]["own"]
            item["own"] = {"corner": own["corner"], "table_ns": own["table_ns"], "ratio": own["ratio"],
                           "bounded": own["bounded"]}
        found.append(item)
    return found


def global_derates(worst_points):
    """Each mission corner's derate: at a slow case at least 1, the largest late delay ratio against that
    corner's table; at a fast case at most 1, the smallest early one. The stage gives it the worst
    points of the tolerance bound."""
    derates = {}
    for check in CHECKS.values():
        entries = [entry for entry in worst_points
                   if entry["condition"] == check.condition and entry["column"] == "mission"
                   and entry["quantity"] == "delay"]
        if not entries:
            raise CoverageError(f"no delay compared with {check.mission_corner}, so its derate is unknown")
        extreme = entries[0]
        for entry in entries[1:]:
            if check.worse(entry["ratio"], extreme["ratio"]):
                extreme = entry
        derate = max(1.0, extreme["ratio"]) if check.name == "late" else min(1.0, extreme["ratio"])
        derates[check.mission_corner] = {
            "derate": derate,
            "worst_ratio": extreme["ratio"],
            "point_ratio": extreme["row"]["references"]["mission"]["ratio"],
            "samples": extreme["row"]["samples"],
            "at": {key: extreme[key] for key in ("cell", "label", "edge", "point", "slew_ns", "load_pf")},
        }
    return derates


def cell_derates(worst_points):
    """The derate each cell alone would need at each mission corner, over its mission delay ratios.

    An AOCV file's G must bound every cell that has a table in it, so the aocv stage takes the
    worst of these over its table cells. A cell the study did not run at a case has no entry there.
    Like global_derates, the stage gives it the worst points of the tolerance bound.
    """
    found = {check.mission_corner: {} for check in CHECKS.values()}
    for check in CHECKS.values():
        extremes = {}
        for entry in worst_points:
            if entry["condition"] != check.condition or entry["column"] != "mission" or entry["quantity"] != "delay":
                continue
            name = entry["cell"]
            if name not in extremes or check.worse(entry["ratio"], extremes[name]):
                extremes[name] = entry["ratio"]
        for name, ratio in sorted(extremes.items()):
            found[check.mission_corner][name] = max(1.0, ratio) if check.name == "late" else min(1.0, ratio)
    return found


# the point that sets G, on more samples

# At the study's 50 samples in CI, σ's 95% interval runs from 0.84 to 1.25 times its value, too
# wide for a G that must stand for σ within 10%. So the study's figures choose the cell and point
# that set each mission corner's G, and that point is then valued on the first `global_point` seeds
# of the study's range at its case (200, the specification's largest count), over every arc state
# and edge of the cell there. The first seeds are the study's own. The added ones run a deck of
# that point alone, every arc state of the cell in it, at the study's step. One more such deck
# runs the study's first seed, and it must give the study's figures at that point exactly, which
# shows that the added decks draw as the study's did.
POINT_STUDY = "global_point"
POINT_STAGE = "coverage-point"
POINT_RESULT = "mc_points.json"


def point_targets(derates, count):
    """(case, cell, point index, slew, load) of each mission corner's G point that holds fewer than `count`
    samples, once each."""
    found = []
    for check in CHECKS.values():
        entry = derates[check.mission_corner]
        at = entry["at"]
        target = (check.condition, at["cell"], at["point"], at["slew_ns"], at["load_pf"])
        if entry["samples"] < count and target not in found:
            found.append(target)
    return found


def _study_transient(mc, mc_path):
    label = mc.get("transient")
    if label != sampledecks.GLOBAL_TRANSIENT.label:
        raise CoverageError(f"{mc_path}: the study ran at {label!r}, not at {sampledecks.GLOBAL_TRANSIENT.label}, "
                            "so its points cannot take more samples")
    return sampledecks.GLOBAL_TRANSIENT


def _point_values(entries, label, index):
    """{(edge, quantity): samples} of one arc at one point of collected entries."""
    entry = next((item for item in entries if item["label"] == label), None)
    if entry is None:
        raise CoverageError(f"the added decks hold no {label}")
    point = entry["points"][index]
    return {(edge, quantity): point[edge][f"{quantity}_ns"] for edge in EDGES for quantity in QUANTITIES}


def extend_points(build, mc, mc_path, targets, seeding, command, workers=None):
    """Run the added samples of each target point; return the study with them added and their record.

    Writes build/mc_points.json with the added samples.
    """
    build = Path(build)
    count = seeding.count(POINT_STUDY)
    studied = mc["samples"]
    if count < studied:
        raise CoverageError(f"the plan gives a point {count} samples, fewer than the study's {studied}")
    transient = _study_transient(mc, mc_path)
    models_file = Path(mc["models"]["file"])
    if not models_file.is_file():
        raise CoverageError(f"{mc_path}: the study's models {models_file} are gone; run `abvar mc` again")
    models = (str(models_file), mc["models"]["section"])

    planned = []
    for case, cell_name, index, slew, load in targets:
        wanted = seeding.seeds(POINT_STUDY, case, count)
        have = sampleplan.recorded(mc["seeds"][case], studied, f"{mc_path} seeds at {case}")
        if wanted[:studied] != have:
            raise CoverageError(f"{mc_path}: the study's seeds at {case} ({have[0]} to {have[-1]}) are not the first "
                                f"of the plan's range there, so its point cannot take the next ones")
        condition = mc["conditions"][case]
        corner = sampledecks.study_corner(case, condition["vdd"], condition["temp"])
        cell = cells.cell(cell_name)
        stage = f"{POINT_STAGE}{index}"
        check_job = sampledecks.sample_job(build, cell, corner, [(slew, load)], wanted[0], 0, models, transient,
                                           stage, repeat=False)
        added = [sampledecks.sample_job(build, cell, corner, [(slew, load)], seed, number, models, transient, stage,
                                        repeat=False)
                 for number, seed in enumerate(wanted[studied:], start=studied)]
        planned.append((case, cell, index, slew, load, corner, wanted, check_job, added))

    seconds = {}
    results = spice.run_jobs(POINT_STAGE, [job for *_, check_job, added in planned for job in [check_job] + added],
                             build, workers, seconds=seconds)

    merged = json.loads(json.dumps(mc))
    records, raw = [], []
    for case, cell, index, slew, load, corner, wanted, check_job, added in planned:
        point_sets = {cell.name: [(slew, load)]}
        checked = sampledecks.collect(build, [check_job], {check_job.key: results[check_job.key]}, {case: corner},
                                      point_sets)
        entries = sampledecks.collect(build, added, {job.key: results[job.key] for job in added}, {case: corner},
                                      point_sets)
        arcs = [arc for arc in merged["arcs"] if arc["cell"] == cell.name and arc["condition"] == case]
        if not arcs:
            raise CoverageError(f"{mc_path} holds no {cell.name} at {case}")
        for arc in arcs:
            point = arc["points"][index]
            if (point["slew_ns"], point["load_pf"]) != (slew, load):
                raise CoverageError(f"{mc_path}: {cell.name} {arc['label']} point {index} is not at {slew} ns, "
                                    f"{load} pF")
            again = _point_values(checked, arc["label"], 0)
            for (edge, quantity), values in again.items():
                first = point[edge][f"{quantity}_ns"][0]
                if values[0] != first:
                    raise CoverageError(
                        f"{check_job.folder(build)}: the deck of {cell.name} at {slew:g} ns, {load:g} pF alone gives "
                        f"{arc['label']} {edge} {quantity} {values[0]:.9g} ns at seed {wanted[0]}, where the study "
                        f"gave {first:.9g} ns")
            for (edge, quantity), values in _point_values(entries, arc["label"], 0).items():
                if len(point[edge][f"{quantity}_ns"]) != studied:
                    raise CoverageError(f"{mc_path}: {cell.name} {arc['label']} point {index} does not hold "
                                        f"{studied} samples")
                point[edge][f"{quantity}_ns"] = point[edge][f"{quantity}_ns"] + values
        deck_seconds = sum(seconds[job.key] for job in [check_job] + added)
        records.append({"case": case, "cell": cell.name, "point": index, "slew_ns": slew, "load_pf": load,
                        "samples": count, "seeds": sampleplan.record(wanted[studied:]), "check_seed": wanted[0],
                        "decks": len(added) + 1, "deck_seconds": round(deck_seconds, 1)})
        raw.append({key: records[-1][key] for key in ("case", "cell", "point", "slew_ns", "load_pf", "seeds")}
                   | {"arcs": [{"label": entry["label"], **entry["points"][0]} for entry in entries]})

    (build / POINT_RESULT).write_text(json.dumps({
        "study": POINT_STUDY, "command": command, "date": datetime.date.today().isoformat(),
        "mc": str(mc_path), "transient": transient.label, "models": mc["models"], "points": raw,
    }, indent=1, allow_nan=False))
    return merged, records


def settle(derates, by_cell, rows):
    """Value each mission corner's G at the point the study chose, on the samples that point now holds.

    Every arc state of the cell gained those samples at that point, so G is the worst ratio of μ ± kσ
    over the mission table among all of them there: the largest late, the smallest early."""
    for check in CHECKS.values():
        entry = derates[check.mission_corner]
        at = entry["at"]
        found = [row for row in rows if row["condition"] == check.condition and row["quantity"] == "delay"
                 and row["cell"] == at["cell"] and row["point"] == at["point"]]
        if not found:
            raise CoverageError(f"no comparison at the point that sets G of {check.mission_corner}")
        extreme = found[0]
        for row in found[1:]:
            if check.worse(row["references"]["mission"]["covered_ratio"],
                           extreme["references"]["mission"]["covered_ratio"]):
                extreme = row
        reference = extreme["references"]["mission"]
        ratio = reference["covered_ratio"]
        derate = max(1.0, ratio) if check.name == "late" else min(1.0, ratio)
        entry.update(derate=derate, worst_ratio=ratio, point_ratio=reference["ratio"], samples=extreme["samples"],
                     at={key: extreme[key] for key in ("cell", "label", "edge", "point", "slew_ns", "load_pf")})
        by_cell[check.mission_corner][at["cell"]] = derate


# ends of the temperature span

# the cold and the hot case at each supply
SPAN = {"late": ("slow_cold", "slow_hot"), "early": ("fast_cold", "fast_hot")}

# The points of the review that found the inversion (a 0.174 ns input), ns and pF.
REVIEW_POINTS = {"sg13g2_inv_8": (0.174, 0.1), "sg13g2_nand3_1": (0.174, 0.01)}


def span_end(check_name, cold_ns, hot_ns):
    """The end of the temperature span that is one delay's late case (the slower) or early case (the faster)."""
    if check_name not in SIGN:
        raise CoverageError(f"unknown check {check_name!r}")
    for value in (cold_ns, hot_ns):
        if not (libtables.finite(value) and value > 0):
            raise CoverageError(f"delay {value!r} ns is not a positive number")
    if cold_ns == hot_ns:
        return "either"
    slower = "cold" if cold_ns > hot_ns else "hot"
    if check_name == "late":
        return slower
    return "hot" if slower == "cold" else "cold"


def span_ends(libraries, subset):
    """For every cell, arc and output edge of the mission libraries, which end of the temperature span is
    its late case at Vdd min and its early case at Vdd max, at each point of the global-and-local study."""
    rows = []
    for check_name, (cold_case, hot_case) in SPAN.items():
        missing = [case for case in (cold_case, hot_case) if "mission" not in libraries.get(case, {})]
        if missing:
            raise CoverageError(f"no mission library of the {' or '.join(missing)} case")
        cold_library, hot_library = libraries[cold_case]["mission"], libraries[hot_case]["mission"]
        if sorted(cold_library.cell_names()) != sorted(hot_library.cell_names()):
            raise CoverageError(f"{cold_library.path} and {hot_library.path} hold other cells")
        for cell_name in cold_library.cell_names():
            cell = cells.cell(cell_name)
            point_list = sampledecks.study_points(cell, subset)
            if cell_name in REVIEW_POINTS:
                point_list = [REVIEW_POINTS[cell_name]] + point_list
            for arc in cells.arcs(cell):
                cold_tables = cold_library.tables(cell_name, arc.pin, arc.output, arc.when)
                hot_tables = hot_library.tables(cell_name, arc.pin, arc.output, arc.when)
                for edge in EDGES:
                    name = libtables.TABLE_NAMES["delay", edge]
                    found = []
                    for slew, load in point_list:
                        cold_ns, hot_ns = cold_tables[name].at(slew, load), hot_tables[name].at(slew, load)
                        found.append({"slew_ns": slew, "load_pf": load, "cold_ns": cold_ns, "hot_ns": hot_ns,
                                      "ratio": cold_ns / hot_ns, "end": span_end(check_name, cold_ns, hot_ns),
                                      "review": cell_name in REVIEW_POINTS and (slew, load) == REVIEW_POINTS[cell_name]})
                    ends = {point["end"] for point in found}
                    rows.append({"check": check_name, "cell": cell_name, "label": arc.label, "edge": edge,
                                 "cold": corners.MISSION[cold_case], "hot": corners.MISSION[hot_case],
                                 "end": ends.pop() if len(ends) == 1 else "both", "points": found})
    return rows


# report

def _ps(value_ns):
    return f"{value_ns * 1e3:.2f}"


def _point(entry):
    return f"{entry['slew_ns']:g} ns, {entry['load_pf']:g} pF"


def _check_text(item):
    text = f"{item['check']}, {item['condition']}"
    return text + " (extrapolated)" if item["extrapolated"] else text


def _sigma_text(item):
    low, high = item["sigma_interval_ns"]
    text = f"{_ps(item['sigma_ns'])} ({_ps(low)} to {_ps(high)})"
    return text + ", lacks global pmos muew" if item["edge"] == "rise" else text


def _seeds(mc):
    return "seeds " + ", ".join(f"{mc['seeds'][case][0]} to {mc['seeds'][case][1]} at {case}" for case in corners.CASES)


def _condition_text(case, condition):
    flag = ", extrapolated" if kit.extrapolated(condition["temp"]) else ""
    return f"{case} ({condition['vdd']:g} V, {condition['temp']:g} °C{flag})"


def _ratio_range(points):
    ratios = [point["ratio"] for point in points]
    return f"{min(ratios):.3f} to {max(ratios):.3f}" if len(ratios) > 1 else f"{ratios[0]:.3f}"


def inversion_lines(ends, mc, libraries, subset):
    """The report's opening: which end of the temperature span is each arc's late and early case."""
    cold_slow, hot_slow = (libraries[case]["mission"] for case in SPAN["late"])
    cold_fast, hot_fast = (libraries[case]["mission"] for case in SPAN["early"])
    made = set()
    for library in (cold_slow, hot_slow, cold_fast, hot_fast):
        command = library.header("Command")
        if not command:
            raise CoverageError(f"{library.path} names no command in its header, so the run behind the "
                                "inversion finding is unknown")
        made.add(command)
    made = sorted(made)
    conditions = mc["conditions"]

    def counted(check_name):
        rows = [row for row in ends if row["check"] == check_name]
        found = {end: sum(row["end"] == end for row in rows) for end in ("cold", "hot", "both", "either")}
        return len(rows), found

    late_count, late = counted("late")
    early_count, early = counted("early")
    slow_cold, slow_hot = SPAN["late"]
    fast_cold, fast_hot = SPAN["early"]

    # the kit's corners are called short only where our own tables show it, at some point at least
    inverted = any(point["end"] == {"late": "cold", "early": "hot"}[row["check"]]
                   for row in ends for point in row["points"])
    if inverted:
        closing = ("The kit's slow corner at 125 °C and fast corner at −40 °C therefore do not stand for the "
                   "slowest and fastest cases over the span, which is why late timing signs off at both slow "
                   "mission corners and early timing at both fast ones.")
    else:
        closing = ("No arc edge is slower cold at Vdd min or faster hot at Vdd max at any of these points. Late "
                   "timing still signs off at both slow mission corners and early timing at both fast ones.")
    lines = [
        "## Temperature inversion",
        "",
        f"The kit's lv devices show temperature inversion. The nominal tables of our four mission corners "
        f"(the nldm stage's ngspice runs, written by `{'`, `'.join(made)}`) were compared at each end of the "
        f"mission's temperature span, at the points of the global-and-local study (subset {subset}) and, for "
        f"inv_8 and nand3_1, at the review's points (0.174 ns input; 100 fF and 10 fF). "
        f"At Vdd min, between {_condition_text(slow_cold, conditions[slow_cold])} and "
        f"{_condition_text(slow_hot, conditions[slow_hot])}, the cold start is the late case of {late['cold']} "
        f"of {late_count} arc edges at every point and of {late['both']} more at some points, and the hot die "
        f"of {late['hot']} at every point. "
        f"At Vdd max, between {_condition_text(fast_cold, conditions[fast_cold])} and "
        f"{_condition_text(fast_hot, conditions[fast_hot])}, the hot die is the early case of {early['hot']} "
        f"of {early_count} arc edges at every point and of {early['both']} more at some points, and the cold "
        f"start of {early['cold']} at every point. "
        + closing,
        "",
        "At the review's points, delay in ps:",
        "",
        "| cell | arc | edge | point | Vdd min cold | Vdd min hot | cold/hot | Vdd max cold | Vdd max hot | cold/hot |",
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    by_key = {(row["check"], row["cell"], row["label"], row["edge"]): row for row in ends}
    for (check_name, cell_name, label, edge), row in by_key.items():
        if check_name != "late":
            continue
        other = by_key[("early", cell_name, label, edge)]
        slow = next((point for point in row["points"] if point["review"]), None)
        fast = next((point for point in other["points"] if point["review"]), None)
        if slow is None or fast is None:
            continue
        lines.append(f"| {cell_name} | {label} | {edge} | {_point(slow)} | {_ps(slow['cold_ns'])} | "
                     f"{_ps(slow['hot_ns'])} | {slow['ratio']:.4f} | {_ps(fast['cold_ns'])} | {_ps(fast['hot_ns'])} "
                     f"| {fast['ratio']:.4f} |")
    lines += [
        "",
        "Late case at Vdd min (the slower end) and early case at Vdd max (the faster end) of each arc and output "
        "edge, with the range of delay cold over delay hot over the points. 'both' means the end changes "
        "between points.",
        "",
        "| cell | arc | edge | late case | cold/hot at Vdd min | early case | cold/hot at Vdd max |",
        "|---|---|---|---|---:|---|---:|",
    ]
    for (check_name, cell_name, label, edge), row in by_key.items():
        if check_name != "late":
            continue
        other = by_key[("early", cell_name, label, edge)]
        lines.append(f"| {cell_name} | {label} | {edge} | {row['end']} | {_ratio_range(row['points'])} | "
                     f"{other['end']} | {_ratio_range(other['points'])} |")
    lines.append("")
    return lines


def _points_text(points):
    if not points:
        return "No point took more samples than the study's."
    parts = [f"{item['cell']} at {item['case']} at {item['slew_ns']:g} ns, {item['load_pf']:g} pF took seeds "
             f"{item['seeds'][0]} to {item['seeds'][1]} ({item['decks']} decks with the check of seed "
             f"{item['check_seed']}, {item['deck_seconds']:.0f} s of ngspice)" for item in points]
    return ("The points that set G took more samples: " + "; ".join(parts) + ". Each deck of the check gave "
            "the study's figures at its point exactly.")


def markdown(mc, command, date, found, derates, by_cell, worst_points, ends, libraries, points=()):
    models = mc["models"]
    conditions = mc["conditions"]
    studied = ", ".join(f"{case}: {', '.join(cells_at)}" for case, cells_at in mc.get("plan", {}).items())
    lines = [
        f"Generated by `{command}` on {date.isoformat()} from the mc run `{mc['command']}` of {mc['date']} "
        f"({_seeds(mc)}, {mc['samples']} samples, models {models['file']} section {models['section']}). "
        "Edits are lost when the stage runs again.",
        "",
        "# Corner coverage",
        "",
    ]
    lines += inversion_lines(ends, mc, libraries, mc["subset"])
    lines += [
        "## Method",
        "",
        "The global-and-local Monte Carlo gives μ and σ of every arc's delay and output transition at each point"
        + (f" ({studied})" if studied else "") + ". "
        "Late checks take μ + 3σ at both slow conditions, "
        + " and ".join(_condition_text(check.condition, conditions[check.condition])
                       for check in CHECKS.values() if check.name == "late")
        + f", against the {KIT_CORNER['late']} table, our own run of that corner and the mission table of the "
        "same condition. Early checks take μ − 3σ at both fast conditions, "
        + " and ".join(_condition_text(check.condition, conditions[check.condition])
                       for check in CHECKS.values() if check.name == "early")
        + f", against {KIT_CORNER['early']}, our own run of it and the mission table of the same condition. "
        "Each table is interpolated bilinearly at the sample point. The ratio is μ ± 3σ over the table value, so a "
        "late ratio above 1 or an early ratio below 1 is not bounded, and that ratio is the derate that would bound it. "
        "The own columns compare with our ngspice run of the kit's corner condition. A gap against the kit's table "
        "that does not show against our own run comes from a difference between our netlists and the kit's "
        "characterisation, not from the spread.",
        "",
        "The kit has global statistics only at tt, so μ ± 3σ here stands for the whole process spread around tt. "
        "The kit's stat file never varies the global pmos mobility (its muew line draws the same value for every seed), "
        "so σ of a rising output lacks that part and is marked so.",
        "",
    ]
    if any(kit.extrapolated(condition["temp"]) for condition in conditions.values()):
        lines += [f"Results below {kit.KIT_TEMP_MIN:g} °C are outside the range the kit's cards were fitted on "
                  "and are marked extrapolated.", ""]

    lines += ["## Findings", ""]
    if found:
        lines += [
            "Delays only, at the worst point of each arc and edge. Times in ps.",
            "",
            "| cell | arc | edge | check | worst point | μ | σ (95%) | μ ± 3σ | table | table value | ratio "
            "| derate | own run of the kit's corner | own ratio |",
            "|---|---|---|---|---|---:|---|---:|---|---:|---:|---:|---:|---:|",
        ]
        for item in found:
            own = item.get("own")
            own_cells = f"{_ps(own['table_ns'])} | {own['ratio']:.4f}" if own else "n/a | n/a"
            lines.append(
                f"| {item['cell']} | {item['label']} | {item['edge']} | {_check_text(item)} | {_point(item)} "
                f"| {_ps(item['mu_ns'])} | {_sigma_text(item)} | {_ps(item['bound_ns'])} | {item['corner']} "
                f"| {_ps(item['table_ns'])} | {item['ratio']:.4f} | {item['derate']:.4f} | {own_cells} |")
    else:
        lines.append("Every delay is bounded by the kit's corners and by our mission corners.")
    lines.append("")

    shown = max(entry["samples"] for entry in derates.values())
    lines += [
        "## Global derates",
        "",
        "Each mission corner's AOCV derates are multiplied by its global derate G. G covers the sampling error "
        "of its own figures. It rests on μ ± kσ, the one-sided normal tolerance bound that lies beyond the 3σ "
        f"point of the spread with {100 * COVER_CONFIDENCE:g}% confidence. The study's figures choose the cell and "
        f"point where the ratio of μ ± kσ over the mission table lies furthest out (k is "
        f"{tolerance_factor(mc['samples']):.3f} at the study's {mc['samples']} samples). G is the furthest such "
        "ratio over every arc and edge of that cell at that point, on the samples the point holds at the end (k is "
        f"{tolerance_factor(shown):.3f} at {shown}). The ratio of μ ± 3σ of the same arc and edge is given beside "
        "it. " + _points_text(points),
        "",
        "| mission corner | check | G | ratio of μ ± kσ | μ ± 3σ there | samples | at |",
        "|---|---|---:|---:|---:|---:|---|",
    ]
    for check in CHECKS.values():
        entry = derates[check.mission_corner]
        at = entry["at"]
        lines.append(f"| {check.mission_corner} | {check.name} | {entry['derate']:.4f} | {entry['worst_ratio']:.4f} "
                     f"| {entry['point_ratio']:.4f} | {entry['samples']} | {at['cell']} {at['label']} {at['edge']}, "
                     f"{_point(at)} |")
    lines.append("")

    lines += [
        "An AOCV file takes the worst derate of the cells that have a table in it, so each cell's own derate, "
        "from its own tolerance bounds, is given too. The cell that sets G takes G. Every other cell's derate "
        "rests on the study's samples. A cell that the study did not run at a case has none there.",
        "",
        "| mission corner | cell | derate |",
        "|---|---|---:|",
    ]
    for check in CHECKS.values():
        for name, value in by_cell[check.mission_corner].items():
            lines.append(f"| {check.mission_corner} | {name} | {value:.4f} |")
    lines.append("")

    lines += [
        "## Every arc",
        "",
        "Worst ratio of each arc and output edge over its points, bounded or not. Transitions are reported "
        "and do not enter the derates.",
        "",
        "| cell | arc | edge | check | delay kit | delay own | delay mission | transition kit | transition own "
        "| transition mission |",
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    table = {}
    for entry in worst_points:
        key = (entry["cell"], entry["label"], entry["condition"], entry["edge"])
        table.setdefault(key, {"row": entry["row"]})[entry["quantity"], entry["column"]] = entry
    for (cell_name, label, _, edge), ratios in table.items():
        values = []
        for quantity in QUANTITIES:
            for column in COLUMNS:
                entry = ratios.get((quantity, column))
                if entry is None:
                    values.append("n/a")
                else:
                    values.append(f"{entry['ratio']:.4f}" + ("" if entry["bounded"] else " (not bounded)"))
        lines.append(f"| {cell_name} | {label} | {edge} | {_check_text(ratios['row'])} | {' | '.join(values)} |")
    lines.append("")
    return "\n".join(lines)


# stage

def _mc_summary(mc, path):
    summary = {"path": str(path)}
    for key in ("study", "command", "date", "mission", "models", "seeds", "samples", "subset", "transient"):
        if key in mc:
            summary[key] = mc[key]
    return summary


def run(build, report="reports/coverage.md", command="abvar coverage", seeding=None, workers=None):
    """The comparison, the global derates and the report. With `seeding`, the sample plan, the point
    that sets each G takes the plan's point count first (extend_points)."""
    build = Path(build)
    out = build / "coverage.json"
    out.unlink(missing_ok=True)
    (build / POINT_RESULT).unlink(missing_ok=True)

    mc_path = build / "mc.json"
    mc = read_mc(mc_path)
    libraries = load_libraries(build)
    check_conditions(mc, mc_path, libraries)

    rows = compare(mc, libraries)
    covered_points = worst(rows, "covered_ratio")
    derates = global_derates(covered_points)
    by_cell = cell_derates(covered_points)
    points = []
    if seeding is not None:
        targets = point_targets(derates, seeding.count(POINT_STUDY))
        if targets:
            mc, points = extend_points(build, mc, mc_path, targets, seeding, command, workers)
            rows = compare(mc, libraries)
            settle(derates, by_cell, rows)
    worst_points = worst(rows)
    found = findings(worst_points)
    ends = span_ends(libraries, mc["subset"])

    date = datetime.date.today()
    content = {
        "command": command,
        "date": date.isoformat(),
        "mc": _mc_summary(mc, mc_path),
        "conditions": {name: {"vdd": condition["vdd"], "temp": condition["temp"],
                              "extrapolated": kit.extrapolated(condition["temp"])}
                       for name, condition in mc["conditions"].items() if name in CHECK_AT},
        "libraries": {name: {column: str(path) for column, path in paths.items()}
                      for name, paths in library_paths(build).items()},
        "points": points,
        "global_derates": {corner: entry["derate"] for corner, entry in derates.items()},
        "global_derate_sources": derates,
        "global_derates_by_cell": by_cell,
        "findings": found,
        "span_ends": ends,
        "worst": [{key: value for key, value in entry.items() if key != "row"} for entry in worst_points],
        "comparisons": rows,
    }
    out.write_text(json.dumps(content, indent=1, allow_nan=False))
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(mc, command, date, found, derates, by_cell, worst_points, ends, libraries,
                                   points))
    return content
