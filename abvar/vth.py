"""The vth stage: threshold voltage against temperature and its slope k for the lv devices."""

import datetime
import json
import math
import re
from pathlib import Path

import numpy as np

from . import kit, laws, spice

POLARITY = {"nmos": "n", "pmos": "p"}
TEMPERATURES = (-60.0, -40.0, -20.0, 0.0, 25.0, 40.0, 60.0, 80.0, 100.0, 120.0, 125.0, 140.0, 160.0)

# bias and current criterion
WIDTH = 1e-6
LENGTH = 0.13e-6
VDS = 0.05
VGS_MAX = 1.2
VGS_STEP = 1e-3
CURRENT_PER_SQUARE = 100e-9
TARGET_CURRENT = CURRENT_PER_SQUARE * WIDTH / LENGTH

# 10 mV is about 2% of Vth at 25 C, the most bend we let one straight line hide.
RESIDUAL_LIMIT = 0.010

class VthError(Exception):
    pass


def crossing(vgs, current, target):
    """|Vgs| where |Id| first reaches target, interpolating log|Id| linearly in Vgs."""
    try:
        vgs = np.asarray(vgs, dtype=float)
        magnitude = np.abs(np.asarray(current, dtype=float))
    except (TypeError, ValueError) as error:
        raise VthError(f"sweep is not numeric: {error}") from None
    if vgs.ndim != 1 or vgs.shape != magnitude.shape or len(vgs) < 2:
        raise VthError(f"sweep needs two equal columns of two or more points, got {vgs.shape} and {magnitude.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(magnitude))):
        raise VthError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise VthError("sweep voltages do not rise from point to point")
    if not (math.isfinite(target) and target > 0):
        raise VthError(f"target current {target!r} is not a positive number")

    reached = np.flatnonzero(magnitude >= target)
    if len(reached) == 0:
        raise VthError(f"|Id| never reaches {target:.4g} A (largest {magnitude.max():.4g} A "
                       f"at {vgs[np.argmax(magnitude)]:.4g} V)")
    index = reached[0]
    if magnitude[index] == target:
        return float(vgs[index])
    if index == 0:
        raise VthError(f"|Id| is already {magnitude[0]:.4g} A at the start of the sweep, above {target:.4g} A")
    low, high = magnitude[index - 1], magnitude[index]
    if low <= 0:
        raise VthError(f"|Id| is zero at {vgs[index - 1]:.4g} V, just below the crossing")

    fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def fit_k(temps, vths):
    """k (V/K, positive when Vth falls), intercept at 0 C and worst residual of a least-squares line."""
    try:
        temps = np.asarray(temps, dtype=float)
        vths = np.asarray(vths, dtype=float)
    except (TypeError, ValueError) as error:
        raise VthError(f"temperatures or Vth not numeric: {error}") from None
    if temps.ndim != 1 or vths.ndim != 1 or len(temps) != len(vths):
        raise VthError(f"{temps.size} temperatures against {vths.size} Vth values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vths))):
        raise VthError("temperatures or Vth hold a value that is not finite")
    if len(np.unique(temps)) < 3:
        raise VthError("a line and its residual need three or more distinct temperatures")

    centre = temps.mean()
    offsets = temps - centre
    slope = float(np.sum(offsets * (vths - vths.mean())) / np.sum(offsets * offsets))
    intercept = float(vths.mean() - slope * centre)
    residuals = vths - (intercept + slope * temps)
    worst = float(np.max(np.abs(residuals)))

    if worst > RESIDUAL_LIMIT:
        at = temps[np.argmax(np.abs(residuals))]
        raise VthError(f"Vth(T) is {worst * 1e3:.2f} mV off its straight line at {at:g} C, "
                       f"over the {RESIDUAL_LIMIT * 1e3:g} mV limit")
    if slope >= 0:
        raise VthError(f"Vth does not fall with temperature (slope {slope * 1e3:+.4g} mV/K)")
    k = -slope
    return k, intercept, worst


# jobs and their output

def jobs():
    result = []
    for name, device in laws.DEVICES.items():
        context = {
            "device": device,
            "polarity": POLARITY[name],
            "mos_lib": str(kit.mos_lib()),
            "section": laws.SECTION,
            "vds": VDS,
            "vgs_max": VGS_MAX,
            "vgs_step": VGS_STEP,
            "width": WIDTH,
            "length": LENGTH,
            "temps": list(TEMPERATURES),
        }
        result.append(spice.Job("vth", device, laws.SECTION, "sweep", "vth.sp", context, ()))
    return result


def sweep_points():
    return round(VGS_MAX / VGS_STEP) + 1


def read_sweep(path):
    """Vgs and Id columns of one wrdata file, checked against the sweep grid."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} missing")
    lines = path.read_text().splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != ["v-sweep", "i(vd)"]:
        raise ValueError(f"{path.name} has no 'v-sweep i(vd)' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path.name} line {number} is garbled: {line.strip()!r}")
        rows.append(row)
    data = np.array(rows).reshape(-1, 2)
    if len(data) != sweep_points():
        raise ValueError(f"{path.name} has {len(data)} points, expected {sweep_points()}")
    grid = np.arange(sweep_points()) * VGS_STEP
    if np.max(np.abs(data[:, 0] - grid)) > 1e-9:
        raise ValueError(f"{path.name} sweep voltages are off the 0 to {VGS_MAX:g} V grid")
    return data[:, 0], data[:, 1]


def analysis_temperatures(log_text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", log_text)]


def device_vth(job, build):
    folder = job.folder(build)

    # ngspice accepts a misspelt option without complaint, so we check the temperature it reports for each sweep
    log = folder / "ngspice.log"
    reported = analysis_temperatures(log.read_text()) if log.is_file() else []
    if len(reported) != len(TEMPERATURES) or any(
            abs(seen - wanted) > 1e-6 for seen, wanted in zip(reported, TEMPERATURES)):
        raise spice.JobFailed(folder, f"ngspice ran at {reported} C, expected {list(TEMPERATURES)}")

    vths = []
    for index, temp in enumerate(TEMPERATURES):
        try:
            vgs, current = read_sweep(folder / f"sweep_{index}.dat")
            vths.append(crossing(vgs, current, TARGET_CURRENT))
        except (ValueError, VthError) as error:
            raise spice.JobFailed(folder, f"{temp:g} C: {error}") from None
    return vths


# stage

def run(build, workers=None, report="reports/vth.md"):
    stage_jobs = jobs()
    spice.run_jobs("vth", stage_jobs, build, workers)

    result = {}
    for name, job in zip(laws.DEVICES, stage_jobs):
        vths = device_vth(job, build)
        try:
            k, intercept, worst = fit_k(TEMPERATURES, vths)
        except VthError as error:
            raise VthError(f"{job.cell}: {error}") from None
        result[name] = {
            "device": job.cell,
            "temperatures": list(TEMPERATURES),
            "vth": vths,
            "k": k,
            "intercept": intercept,
            "vth_25": vths[TEMPERATURES.index(25.0)],
            "worst_residual": worst,
            "extrapolated": [temp for temp in TEMPERATURES if kit.extrapolated(temp)],
        }

    path = Path(build) / "vth.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(result, datetime.date.today()))
    return result


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# report

def markdown(result, date):
    target_na = TARGET_CURRENT * 1e9
    lines = [
        f"Generated by `abvar vth` on {date.isoformat()}. Edits are lost when the stage runs again.",
        "",
        "# Threshold voltage against temperature",
        "",
        f"We take Vth as |Vgs| where |Id| reaches 100 nA·W/L, which is {target_na:.1f} nA for "
        f"W = {WIDTH * 1e6:g} µm and L = {LENGTH * 1e6:g} µm. The drain sits at |Vds| = {VDS * 1e3:g} mV and "
        f"the gate sweeps 0 to {VGS_MAX:g} V in {VGS_STEP * 1e3:g} mV steps, with the {laws.SECTION} section "
        "of the kit. "
        "Between sweep points we interpolate log|Id| linearly in Vgs. For the pmos we give magnitudes.",
        "",
        f"Rows below {kit.KIT_TEMP_MIN:g} °C lie outside the range the kit's cards were fitted on and are "
        "marked extrapolated. The line fit uses every row, extrapolated ones included.",
        "",
        "| Temperature (°C) | nmos Vth (V) | pmos Vth (V) | Model |",
        "|---:|---:|---:|---|",
    ]
    temps = result["nmos"]["temperatures"]
    for index, temp in enumerate(temps):
        note = "extrapolated" if kit.extrapolated(temp) else "fitted"
        lines.append(f"| {temp:g} | {result['nmos']['vth'][index]:.4f} | {result['pmos']['vth'][index]:.4f} | {note} |")
    lines += [
        "",
        "## Temperature coefficient",
        "",
        "k is the negative slope of a least-squares straight line through Vth(T), so it is positive when Vth "
        f"falls as the device warms. The stage fails when k is not positive or when any point lies more than "
        f"{RESIDUAL_LIMIT * 1e3:g} mV off the line.",
        "",
        "For comparison we also give the chord between 25 and 125 °C.",
        "",
        "| Device | k (mV/K) | Vth at 25 °C (V) | Worst residual (mV) | Chord 25 to 125 °C (mV/K) |",
        "|---|---:|---:|---:|---:|",
    ]
    for entry in result.values():
        vths = dict(zip(entry["temperatures"], entry["vth"]))
        chord = (vths[25.0] - vths[125.0]) / 100.0
        lines.append(f"| {entry['device']} | {entry['k'] * 1e3:.4f} | {entry['vth_25']:.4f} | "
                     f"{entry['worst_residual'] * 1e3:.2f} | {chord * 1e3:.4f} |")
    lines.append("")
    return "\n".join(lines)
