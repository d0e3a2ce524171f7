"""The thermal stage: the self-consistent junction temperature of the four mission cases."""

import dataclasses
import datetime
import json
import math
from pathlib import Path

import numpy as np

from . import corners, kit, laws, libtables, resultfile
from .mission import read as read_mission, reference_path


# half width of the central difference for dP/dTj
DELTA = 0.05


class ThermalError(Exception):
    pass


class AmbientOutOfRange(ThermalError):
    pass


class MissingPower(ThermalError):
    pass


class ThermalRunaway(ThermalError):
    pass


class OutOfFittedRange(ThermalError):
    pass


class NoConvergence(ThermalError):
    pass


@dataclasses.dataclass
class Step:
    tj: float
    frequency: float | None
    p_switching: float
    p_leakage: float
    p_other: float
    loop_gain: float


@dataclasses.dataclass
class Result:
    case: str
    vdd: float
    ambient: float
    tj: float
    steps: int
    log: list
    p_switching: float
    p_leakage: float
    p_other: float
    loop_gain: float
    frequency: float | None
    extrapolated: bool

    @property
    def p_total(self):
        return self.p_switching + self.p_leakage + self.p_other

    def as_dict(self):
        result = dataclasses.asdict(self)
        result["p_total"] = self.p_total
        return result


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def fitted_range(model):
    try:
        low, high = (float(value) for value in model.temp_range)
    except (TypeError, ValueError):
        raise ThermalError(f"model temp_range {model.temp_range!r} is not a pair of numbers") from None
    if not (math.isfinite(low) and math.isfinite(high) and high - low >= 2 * DELTA):
        raise ThermalError(f"model temp_range {model.temp_range!r} is not a range of {2 * DELTA:g} K or more")
    return low, high


def conditions(mission, case):
    """Vdd, ambient, activity and other power of one case."""
    if case not in corners.CASES:
        raise ThermalError(f"unknown case {case!r} (known: {', '.join(corners.CASES)})")
    vdd = mission.vdd_min if corners.PROCESS[case] == "ss" else mission.vdd_max
    if case.endswith("_hot"):
        return vdd, mission.ambient_hot, mission.activity, mission.other_power

    # A cold case is a die just powered or idling, so it neither switches nor runs the rest of
    # the chip, whatever the profile says. Self-heating would warm the cold corners, and with
    # temperature inversion that hides the slowest case at Vdd min.
    return vdd, mission.ambient_cold, 0.0, 0.0


def _model_value(value, what, point):
    if not _finite(value) or value <= 0:
        raise ThermalError(f"model gives {what} = {value!r} at {point}, not a positive finite number")
    return float(value)


def power(mission, model, vdd, temp, activity, other):
    """Clock frequency and the switching, leakage and other parts of P at one junction temperature."""
    point = f"Vdd {vdd:g} V, {temp:g} C"

    frequency = None
    switching = 0.0
    if activity > 0:
        if mission.frequency is not None:
            frequency = mission.frequency
        else:
            answer = model.tg(mission.path_cells, vdd, temp)
            try:
                delay, _ = answer
            except (TypeError, ValueError):
                raise ThermalError(f"model tg at {point} is not a (seconds, extrapolated) pair") from None
            delay = _model_value(delay, "Tg of the path cells", point)
            frequency = 1.0 / (mission.logic_depth * delay)
        energy = sum(count * _model_value(model.energy(cell, vdd, temp), f"energy of {cell}", point)
                     for cell, count in mission.instances.items())
        switching = activity * frequency * energy

    current = sum(count * _model_value(model.leakage(cell, vdd, temp), f"leakage of {cell}", point)
                  for cell, count in mission.instances.items())
    leakage = vdd * current
    return frequency, switching, leakage, other


def total(parts):
    return parts[1] + parts[2] + parts[3]


def solve(mission, model, case):
    vdd, ambient, activity, other = conditions(mission, case)
    low, high = fitted_range(model)

    # checks before the first model call
    if not low <= ambient <= high:
        raise AmbientOutOfRange(f"{case} case: ambient {ambient:g} C is outside the fitted range "
                                f"{low:g} to {high:g} C")
    missing = [cell for cell in mission.instances if cell not in model.cells]
    if missing:
        raise MissingPower(f"{case} case: no power data for counted cell {', '.join(missing)}")

    theta = mission.theta_j

    tj = ambient
    log = []
    for step in range(1, mission.max_iterations + 1):
        parts = power(mission, model, vdd, tj, activity, other)
        frequency, switching, leakage, _ = parts
        p_tj = total(parts)

        # loop gain, one-sided at the ends of the fitted range
        upper = tj + DELTA if tj + DELTA <= high else tj
        lower = tj - DELTA if tj - DELTA >= low else tj
        p_upper = total(power(mission, model, vdd, upper, activity, other)) if upper != tj else p_tj
        p_lower = total(power(mission, model, vdd, lower, activity, other)) if lower != tj else p_tj
        gain = theta * (p_upper - p_lower) / (upper - lower)

        log.append(Step(tj, frequency, switching, leakage, other, gain))
        implied = ambient + theta * p_tj

        if not (math.isfinite(implied) and math.isfinite(gain)):
            raise ThermalError(f"{case} case: Tj {implied!r} C or loop gain {gain!r} is not finite at step {step}")
        if gain >= 1:
            raise ThermalRunaway(f"{case} case: loop gain {gain:.6g} reaches 1 at step {step} "
                                 f"({tj:.6g} C, P {p_tj:.6g} W)")

        # At a gain of -1 or less the plain step swings about the fixed point without settling,
        # so we damp it there.
        tj_next = tj + (implied - tj) / (1 - gain) if gain <= -1 else implied

        if not low <= tj_next <= high:
            side = f"above the fitted range top {high:g} C" if tj_next > high else \
                f"below the fitted range bottom {low:g} C"
            raise OutOfFittedRange(f"{case} case: step {step} implies Tj {tj_next:.10g} C, {side}, "
                                   f"at a loop gain of {gain:.6g} (P {p_tj:.6g} W at {tj:.10g} C)")

        if abs(tj_next - tj) < mission.tolerance:
            return Result(case, vdd, ambient, tj_next, step, log, switching, leakage, other, gain,
                          frequency, kit.extrapolated(tj_next))
        tj = tj_next

    raise NoConvergence(f"{case} case: Tj has not settled within {mission.tolerance:g} K after "
                        f"{mission.max_iterations} steps (last {log[-1].tj:.6g} C, then {tj:.6g} C)")


# the loop's model, from the fit and power stages' results

def read_power(build):
    path = Path(build) / "power.json"
    result = resultfile.read_json(path, ThermalError, "power")
    try:
        cells = result["cells"]
        wire = float(result["wire_load_pf"])
        for name, entry in cells.items():
            energy = entry["energy"]
            table = np.asarray(energy["joules"], dtype=float)
            if table.shape != (len(energy["vdd"]), len(energy["temp"])) or not np.all(np.isfinite(table)):
                raise ThermalError(f"{path}: {name} energy table does not match its axes")
            if not isinstance(entry["leakage"]["fit"], dict):
                raise ThermalError(f"{path}: {name} leakage fit is not a table")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ThermalError(f"{path} lacks a field or holds a garbled one: {error!r}") from None
    if not cells:
        raise ThermalError(f"{path} holds no cell")
    if not math.isfinite(wire) or wire < 0:
        raise ThermalError(f"{path}: wire load {wire!r} pF is not a number of zero or more")
    return result


class Model:
    """Delay, energy and leakage of the counted cells at any supply and temperature in the fitted range."""

    temp_range = laws.TEMP_RANGE

    def __init__(self, power, delays):
        self.power = power
        self.delays = delays
        self.cells = set(power["cells"])

    def tg(self, cells, vdd, temp):
        return self.delays.tg(cells, vdd, temp)

    def energy(self, cell, vdd, temp):
        entry = self._entry(cell)["energy"]
        try:
            return libtables.interpolate(entry["vdd"], entry["temp"], entry["joules"], vdd, temp, axes=("Vdd", "T"))
        except libtables.TableError as error:
            raise ThermalError(f"{cell} energy at {vdd:g} V, {temp:g} C: {error}") from None

    def leakage(self, cell, vdd, temp):
        return laws.leakage(self._entry(cell)["leakage"]["fit"], vdd, temp)

    def _entry(self, cell):
        if cell not in self.power["cells"]:
            raise ThermalError(f"no power data for {cell}")
        return self.power["cells"][cell]


def load_model(build, mission):
    power = read_power(build)
    wire = mission.wire_load * 1e12
    if abs(power["wire_load_pf"] - wire) > 1e-9:
        raise ThermalError(f"power was measured with a {power['wire_load_pf']:g} pF wire load, "
                         f"the mission gives {wire:g} pF (run `abvar power` again)")
    return Model(power, laws.read_fit(build))


# stage

def run(build, mission_path=None, report="reports/thermal.md"):
    path = Path(build) / "thermal.json"
    path.unlink(missing_ok=True)

    mission_path = resultfile.project_path(mission_path if mission_path is not None else reference_path())
    mission = read_mission(mission_path)
    model = load_model(build, mission)
    results = {case: solve(mission, model, case) for case in corners.CASES}

    path.parent.mkdir(parents=True, exist_ok=True)
    content = {"mission": str(mission_path)}
    content.update({case: result.as_dict() for case, result in results.items()})
    path.write_text(json.dumps(content, indent=1, allow_nan=False))
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(results, mission_path, datetime.date.today()))
    return results


# report

def markdown(results, mission_path, date):
    lines = [
        f"Generated by `abvar thermal` on {date.isoformat()} from the mission profile {mission_path}. "
        "Edits are lost when the stage runs again.",
        "",
        "# Junction temperature",
        "",
        "We iterate Tj = Tamb + θj·P(Tj) from Tj = Tamb, as in the electrothermal energy-delay paper "
        "(section 3, Fig. 3), until two steps differ by less than the profile's tolerance. "
        "The slow cases run at Vdd min and the fast cases at Vdd max. The hot cases take ambient_hot with the "
        "profile's activity and other power. The cold cases take ambient_cold with leakage only, because they "
        "stand for a die that has just been powered or is idling. Both ends of the temperature span are solved "
        "at each supply, because the kit's lv devices show temperature inversion: at Vdd min some arcs are "
        "slowest cold, and at Vdd max some are fastest hot.",
        "",
        "The loop gain G = θj·dP/dTj is taken with its sign at every step. A gain of 1 or more is a thermal "
        "runaway and stops the loop. A negative gain is a stable die whose power falls as it warms, but at "
        "−1 or less the plain step would swing about the answer, so there we step to Tj + r/(1 − G) with "
        "r = Tamb + θj·P − Tj. A Tj outside the fitted range at a gain below 1 stops the loop with its own "
        "error. The table gives G at the last step.",
        "",
        "Each case's corner is simulated at its Tj rounded to 0.1 °C. A case whose corner lies below "
        f"{kit.KIT_TEMP_MIN:g} °C is outside the range the kit's cards were fitted on and is marked extrapolated.",
        "",
        "| Case | Vdd (V) | Ambient (°C) | Tj (°C) | Steps | P switching (W) | P leakage (W) | P other (W) "
        "| P total (W) | Loop gain | Frequency (MHz) | Model |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for case, result in results.items():
        frequency = "idle" if result.frequency is None else f"{result.frequency / 1e6:.1f}"
        note = "extrapolated" if result.extrapolated else "fitted"
        lines.append(f"| {case} | {result.vdd:.3f} | {result.ambient:g} | {result.tj:.2f} | {result.steps} | "
                     f"{result.p_switching:.4g} | {result.p_leakage:.4g} | {result.p_other:.4g} | "
                     f"{result.p_total:.4g} | {result.loop_gain:.4f} | {frequency} | {note} |")
    lines.append("")
    return "\n".join(lines)
