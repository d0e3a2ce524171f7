"""Corner names: the mission corners that the thermal stage solved, and each corner's Liberty file."""

import math
from pathlib import Path

from . import kit, resultfile

# thermal case of each mission corner: the slow cases at Vdd min, the fast ones at Vdd max, each at
# both ends of the temperature span, because the lv devices show temperature inversion
MISSION = {
    "slow_hot": "mission_slow_hot",
    "slow_cold": "mission_slow_cold",
    "fast_cold": "mission_fast_cold",
    "fast_hot": "mission_fast_hot",
}
MISSION_CORNERS = tuple(MISSION.values())
CASES = tuple(MISSION)

# late timing on the slow models, early on the fast
PROCESS = {case: "ss" if case.startswith("slow") else "ff" for case in CASES}
CHECK = {case: "late" if PROCESS[case] == "ss" else "early" for case in CASES}


class CornerError(Exception):
    pass


def library_name(corner_name):
    return f"abvar_sg13g2_{corner_name}"


def case_of(corner_name):
    """The thermal case whose junction temperature a mission corner takes."""
    found = [case for case, name in MISSION.items() if name == corner_name]
    if not found:
        raise CornerError(f"{corner_name} is not a mission corner")
    return found[0]


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def mission_corners(build):
    path = Path(build) / "thermal.json"
    content = resultfile.read_json(path, CornerError, "thermal")
    if not isinstance(content, dict):
        raise CornerError(f"{path} should hold a table with the cases {', '.join(CASES)}")

    found = {}
    for case in CASES:
        entry = content.get(case)
        if not isinstance(entry, dict) or entry.get("case") != case:
            raise CornerError(f"{path}: no result for the {case} case")
        for key in ("vdd", "tj"):
            if not _finite(entry.get(key)):
                raise CornerError(f"{path}: {case}.{key} = {entry.get(key)!r} is not a finite number")
        if entry["vdd"] <= 0:
            raise CornerError(f"{path}: {case}.vdd = {entry['vdd']!r} is not positive")
        found[case] = entry

    return tuple(kit.Corner(MISSION[case], PROCESS[case], found[case]["vdd"], kit.corner_temp(found[case]["tj"]))
                 for case in CASES)


def mission_cases(build):
    """Each case's mission corner, by case."""
    return dict(zip(CASES, mission_corners(build)))


def mission_path(build):
    """The mission profile that the thermal stage solved, as it recorded it."""
    path = Path(build) / "thermal.json"
    content = resultfile.read_json(path, CornerError, "thermal")
    recorded = content.get("mission") if isinstance(content, dict) else None
    if not isinstance(recorded, str) or not recorded:
        raise CornerError(f"{path} names no mission profile")
    return Path(recorded)


def corner_origin(build, corner_name):
    """Header line of a mission corner's Liberty: which case of which mission set its temperature."""
    corners = {corner.name: corner for corner in mission_corners(build)}
    if corner_name not in corners:
        raise CornerError(f"{corner_name} is not a mission corner")
    mission_path = resultfile.read_json(Path(build) / "thermal.json", CornerError, "thermal").get("mission")
    case = case_of(corner_name)
    return (f"junction temperature of the {case} case, {corners[corner_name].temp:g} C, "
            f"from `abvar thermal` on {mission_path}")
