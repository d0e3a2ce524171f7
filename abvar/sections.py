"""The kit's statistical sections, the global-and-local section made from them and its composition check."""

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from . import kit, spice


class SectionError(Exception):
    pass


class CompositionFailed(SectionError):
    pass


GLOBAL_LOCAL = "mos_tt_global_local"
STAT = "mos_tt_stat"
MISMATCH = "mos_tt_mismatch"
NOMINAL = "mos_tt"


# reading the kit's sections

_LIB = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
_ENDL = re.compile(r"^\s*\.endl\b\s*(\S*)\s*$", re.I)
_INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+["']?([^"'\s]+)["']?$""", re.I)
_PARAM = re.compile(r"^\.param\b", re.I)


def mos_lib_path(section):
    try:
        return kit.mos_lib()
    except kit.KitError as error:
        raise SectionError(f"{error} (reading section {section})") from None


def read_sections(path):
    """Every `.LIB name` ... `.ENDL name` block of a model file, keyed by its lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"model file {path} missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SectionError(f"{path} is not text: {error}") from None

    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        start = _LIB.match(line)
        end = _ENDL.match(line)
        if start:
            name = start.group(1).lower()
            if current:
                raise SectionError(f"{path} line {number}: .LIB {name} opens inside section {current}")
            if name in sections:
                raise SectionError(f"{path} line {number}: section {name} defined twice")
            current = name
            sections[name] = []
        elif end:
            closed = end.group(1).lower()
            if current is None:
                raise SectionError(f"{path} line {number}: .ENDL {closed} outside any section")
            if closed and closed != current:
                raise SectionError(f"{path} line {number}: .ENDL {closed} closes section {current}")
            current = None
        elif current:
            sections[current].append(line)
    if current:
        raise SectionError(f"{path}: section {current} has no .ENDL")
    return sections


def find_section(name, path=None):
    """The lines of one section, looked up without regard to case."""
    path = Path(path) if path else mos_lib_path(name)
    if not path.is_file():
        raise SectionError(f"model file {path} missing (reading section {name})")
    sections = read_sections(path)
    if name.lower() not in sections:
        raise SectionError(f"section {name} not in {path}")
    return sections[name.lower()]


def statements(lines):
    """Statements with their continuation lines, comments and blank lines dropped, as (text, raw lines)."""
    result = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise SectionError(f"continuation line with nothing to continue: {stripped!r}")
            text, raw = result[-1]
            result[-1] = (f"{text} {stripped[1:].strip()}", raw + [line.rstrip()])
        else:
            result.append((stripped, [line.rstrip()]))
    return result


def includes(lines):
    names = []
    for text, _ in statements(lines):
        match = _INCLUDE.match(text)
        if match:
            names.append(match.group(1))
    return names


# the generated global-and-local section

@dataclass(frozen=True)
class SectionParts:
    params: list
    stat: Path
    mismatch: list
    replaced: Path


def global_local_parts(path=None):
    """The parts of the global-and-local section, read from the kit's mos_tt_stat and mos_tt_mismatch."""
    path = Path(path) if path else mos_lib_path(STAT)
    stat_lines = find_section(STAT, path)
    mismatch_lines = find_section(MISMATCH, path)

    params = []
    for text, raw in statements(stat_lines):
        if _PARAM.match(text):
            params += raw
        elif not _INCLUDE.match(text):
            raise SectionError(f"{path}: section {STAT} holds a statement other than .param and .include: {text!r}")
    if not any("_norm" in line.lower() for line in params):
        raise SectionError(f"{path}: section {STAT} sets no _norm parameter")

    stat_files = includes(stat_lines)
    stat_includes = [name for name in stat_files if Path(name).stem.lower().endswith("_stat")]
    if len(stat_files) != 2 or len(stat_includes) != 1:
        raise SectionError(f"{path}: section {STAT} should include one *_stat file and one model file, "
                           f"it includes {stat_files}")
    replaced = next(name for name in stat_files if name not in stat_includes)

    mismatch_files = includes(mismatch_lines)
    model_includes = [name for name in mismatch_files if Path(name).stem.lower().endswith("mod_mismatch")]
    if len(mismatch_files) != 2 or len(model_includes) != 1 or mismatch_files[-1] != model_includes[0]:
        raise SectionError(f"{path}: section {MISMATCH} should include a mismatch parameter file and then one "
                           f"*mod_mismatch model file, it includes {mismatch_files}")

    # The mismatch models must be the same cards as the plain ones they stand in for.
    if Path(model_includes[0]).stem.lower() != Path(replaced).stem.lower() + "_mismatch":
        raise SectionError(f"{path}: {model_includes[0]} in {MISMATCH} is not the mismatch form of "
                           f"{replaced} in {STAT}")

    def located(name, owner):
        file = Path(name) if Path(name).is_absolute() else path.parent / name
        if not file.is_file():
            raise SectionError(f"{file}, included by section {owner} of {path}, missing")
        return file

    return SectionParts(
        params=params,
        stat=located(stat_includes[0], STAT),
        mismatch=[located(name, MISMATCH) for name in mismatch_files],
        replaced=located(replaced, STAT),
    )


def global_local(build, path=None):
    """Write build/models/global_local.lib with the section mos_tt_global_local; return (path, section name)."""
    path = Path(path) if path else mos_lib_path(GLOBAL_LOCAL)
    parts = global_local_parts(path)
    lines = [
        f"* Generated by abvar at run time from the kit's cornerMOSlv.lib ({path}). Do not commit.",
        f".LIB {GLOBAL_LOCAL}",
        *parts.params,
        "",
        f'.include "{parts.stat}"',
        *[f'.include "{file}"' for file in parts.mismatch],
        f".ENDL {GLOBAL_LOCAL}",
        "",
    ]
    # Decks run in their own folders, so they are given the file by its absolute path.
    target = Path(build).resolve() / "models" / "global_local.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target, GLOBAL_LOCAL


# composition check

@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float


# At 5 um by 1 um the mismatch part of the pair's mean is well under 1% of the global variance,
# so a generated section without its stat half leaves the mean almost without spread.
DEVICES = {
    "nmos": Device("sg13_lv_nmos", 5e-6, 1e-6),
    "pmos": Device("sg13_lv_pmos", 5e-6, 1e-6),
}
BIAS = 1.2
TEMP = 27.0
CORNER = "tt_27C"
CONFIDENCE = 0.99

# With the share under this, a section without global draws gives a mean ratio near the share,
# far under the interval's lower bound (0.47 at 50 seeds, 0.15 at 10).
SHARE_LIMIT = 0.05

# The deck prints eleven significant digits, so a smaller spread is no spread.
RESOLUTION = 1e-10

ROLES = ("global_local", "mismatch", "stat")
PAIR_MEASURES = tuple(f"{name}_{index}" for name in DEVICES for index in (1, 2))


def pair_job(library, section_name, seed, stage="composition"):
    context = {
        "library": str(library),
        "section": section_name,
        "seed": seed,
        "bias": BIAS,
        "temp": TEMP,
        "devices": {name: vars(device) for name, device in DEVICES.items()},
    }
    return spice.Job(stage, section_name, CORNER, f"seed_{seed}", "pair.sp", context, PAIR_MEASURES)


def check_seeds(seeds):
    seeds = list(seeds)
    if len(seeds) < 2:
        raise SectionError(f"a spread needs two or more seeds, got {seeds}")
    if not all(isinstance(seed, int) and not isinstance(seed, bool) and seed >= 0 for seed in seeds):
        raise SectionError(f"seeds must be whole numbers of zero or more: {seeds}")
    if len(set(seeds)) != len(seeds):
        raise SectionError(f"a seed is repeated: {seeds}")
    return seeds


def interval(samples, confidence=CONFIDENCE):
    """Bounds of the ratio of two sample variances of equal-variance normal data."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return float(stats.f.ppf(tail, freedom, freedom)), float(stats.f.ppf(1 - tail, freedom, freedom))


def _pairs(currents, role, name, samples):
    try:
        data = np.asarray(currents[role][name], dtype=float)
    except KeyError as missing:
        raise SectionError(f"no currents for {missing} under {role}") from None
    except (TypeError, ValueError) as error:
        raise SectionError(f"{name} currents under {role} are not numeric: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise SectionError(f"{name} currents under {role} are not pairs, shape {data.shape}")
    if len(data) != samples:
        raise SectionError(f"{name} has {len(data)} pairs under {role}, expected {samples}")
    if not np.all(np.isfinite(data)):
        raise SectionError(f"{name} currents under {role} hold a value that is not finite")
    if np.any(data <= 0):
        raise SectionError(f"{name} currents under {role} hold a value that is not positive")
    return data


def evaluate(currents, samples):
    """Spreads, ratios and verdicts from the drain currents of each role, device and seed."""
    if samples < 2:
        raise SectionError(f"a spread needs two or more samples, got {samples}")
    low, high = interval(samples)
    result = {}
    for name in DEVICES:
        pairs = {role: _pairs(currents, role, name, samples) for role in ROLES}
        difference = {role: float(np.std(data[:, 0] - data[:, 1], ddof=1)) for role, data in pairs.items()}
        mean = {role: float(np.std(data.mean(axis=1), ddof=1)) for role, data in pairs.items()}
        if difference["mismatch"] <= RESOLUTION * pairs["mismatch"].mean():
            raise CompositionFailed(f"{name}: the pair's difference has no spread under {MISMATCH}, so there is no ratio")
        if mean["stat"] <= RESOLUTION * pairs["stat"].mean():
            raise CompositionFailed(f"{name}: the pair's mean has no spread under {STAT}, so there is no ratio")

        ratio = {
            "difference": (difference["global_local"] / difference["mismatch"]) ** 2,
            "mean": (mean["global_local"] / mean["stat"]) ** 2,
        }
        local = difference["mismatch"] ** 2 / 4
        share = local / (mean["stat"] ** 2 + local)
        verdict = {part: low <= value <= high for part, value in ratio.items()}
        verdict["share"] = share <= SHARE_LIMIT
        result[name] = {
            "current": float(pairs["global_local"].mean()),
            "difference_spread": difference,
            "mean_spread": mean,
            "ratio": ratio,
            "interval": [low, high],
            "share": share,
            "pass": verdict,
        }
    return result


def failures(result):
    lines = []
    for name, entry in result.items():
        low, high = entry["interval"]
        for part, role, reference in (("difference", "mismatch", MISMATCH), ("mean", "stat", STAT)):
            if not entry["pass"][part]:
                spread = entry[f"{part}_spread"]
                lines.append(f"{name} {part} ratio {entry['ratio'][part]:.4g} outside its "
                             f"{CONFIDENCE:.0%} interval {low:.4g} to {high:.4g} (spread "
                             f"{spread['global_local']:.4g} A against {spread[role]:.4g} A under {reference})")
        if not entry["pass"]["share"]:
            lines.append(f"{name} mismatch share of the mean's variance {entry['share']:.4g} is over "
                         f"{SHARE_LIMIT:g}, so a missing global half would not show")
    return lines


def composition_check(build, seeds, section=None, workers=None):
    """Run the pair deck over seeds under the section (default the generated one) and both kit sections."""
    seeds = check_seeds(seeds)
    library, name = section if section else global_local(build)
    library = Path(library).resolve()
    find_section(name, library)
    kit_lib = mos_lib_path(MISMATCH)
    for reference in (MISMATCH, STAT):
        find_section(reference, kit_lib)

    sources = {"global_local": (library, name), "mismatch": (kit_lib, MISMATCH), "stat": (kit_lib, STAT)}
    jobs = {(role, seed): pair_job(path, section_name, seed)
            for role, (path, section_name) in sources.items() for seed in seeds}
    if len({job.key for job in jobs.values()}) != len(jobs):
        raise SectionError(f"section {name} under test has the name of a kit reference section")
    values = spice.run_jobs("composition", list(jobs.values()), build, workers)

    currents = {role: {device: [] for device in DEVICES} for role in ROLES}
    for (role, seed), job in jobs.items():
        measured = values[job.key]
        for device in DEVICES:
            currents[role][device].append([measured[f"{device}_1"], measured[f"{device}_2"]])
    result = evaluate(currents, len(seeds))
    problems = failures(result)

    record = {
        "seeds": seeds,
        "sections": {role: {"file": str(path), "section": section_name}
                     for role, (path, section_name) in sources.items()},
        "bias": {"vgs": BIAS, "vds": BIAS, "temp": TEMP},
        "confidence": CONFIDENCE,
        "share_limit": SHARE_LIMIT,
        "devices": {device: {"model": DEVICES[device].model, "width": DEVICES[device].width,
                             "length": DEVICES[device].length, **entry}
                    for device, entry in result.items()},
        "failures": problems,
        "pass": not problems,
    }
    target = Path(build) / "composition.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1))
    if problems:
        raise CompositionFailed("composition check failed:\n  " + "\n  ".join(problems))
    return record


# kit probe

PROBE_SEEDS = tuple(range(1000, 1005))
PROBE_MEASURES = ("nmos_muew", "pmos_muew")


def probe_job(section_name, seed):
    context = {"mos_lib": str(mos_lib_path(section_name)), "section": section_name, "seed": seed}
    return spice.Job("kit_probe", section_name, CORNER, f"seed_{seed}", "muew_probe.sp", context, PROBE_MEASURES)


def kit_probe(build, seeds=PROBE_SEEDS, workers=None):
    """muew of both lv devices as the kit's mos_tt_stat draws it for each seed, and the mos_tt nominal."""
    seeds = check_seeds(seeds)
    for name in (STAT, NOMINAL):
        find_section(name, mos_lib_path(name))
    jobs = [probe_job(STAT, seed) for seed in seeds] + [probe_job(NOMINAL, seeds[0])]
    values = spice.run_jobs("kit_probe", jobs, build, workers)

    drawn = {seed: values[job.key] for seed, job in zip(seeds, jobs)}
    nominal = values[jobs[-1].key]
    record = {
        "seeds": seeds,
        "nominal": nominal,
        "drawn": {str(seed): entry for seed, entry in drawn.items()},
        "varies": {name: len({entry[name] for entry in drawn.values()}) > 1 for name in PROBE_MEASURES},
        "logs": [str(job.folder(build) / "ngspice.log") for job in jobs],
    }
    target = Path(build) / "kit_probe.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1))
    return record
