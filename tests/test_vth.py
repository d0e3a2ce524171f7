"""Tests of the vth stage."""

import json
import math

import numpy as np
import pytest

import direct

from abvar import kit, laws, vth

HAND_CURRENT = 100e-9 * 1.0 / 0.13

# The stage fits all thirteen temperatures and Vth(T) bends, so its k sits about 5% under
# the 25 to 125 C chord. 10% still fails a sign flip or a factor of two.
K_TOLERANCE = 0.10
VTH_TOLERANCE = 0.5e-3


# interpolation

def exponential_sweep(step=0.1, points=13, swing=0.08, start_current=1e-12):
    vgs = np.arange(points) * step
    return vgs, start_current * np.exp(vgs / swing)


def exact_vgs(target, swing=0.08, start_current=1e-12):
    return swing * math.log(target / start_current)


def test_crossing_off_grid():
    vgs, current = exponential_sweep()
    target = 3.7e-9
    assert vth.crossing(vgs, current, target) == pytest.approx(exact_vgs(target), rel=1e-12)


def test_crossing_in_last_interval():
    vgs, current = exponential_sweep()
    target = math.sqrt(current[-2] * current[-1])
    assert vth.crossing(vgs, current, target) == pytest.approx(0.5 * (vgs[-2] + vgs[-1]), rel=1e-12)


def test_crossing_exactly_on_a_point():
    vgs, current = exponential_sweep()
    assert vth.crossing(vgs, current, current[5]) == vgs[5]
    assert vth.crossing(vgs, current, current[0]) == vgs[0]


def test_crossing_uses_magnitude_of_pmos_current():
    vgs, current = exponential_sweep()
    target = 3.7e-9
    assert vth.crossing(vgs, -current, target) == vth.crossing(vgs, current, target)


def test_crossing_takes_first_reach():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([1e-9, 1e-7, 1e-9, 1e-7, 1e-5])
    assert vth.crossing(vgs, current, 1e-8) == pytest.approx(0.05, rel=1e-12)


def test_crossing_never_reached():
    vgs, current = exponential_sweep()
    with pytest.raises(vth.VthError, match="never reaches"):
        vth.crossing(vgs, current, current[-1] * 1.001)


def test_crossing_above_target_at_start():
    vgs, current = exponential_sweep()
    with pytest.raises(vth.VthError, match="start of the sweep"):
        vth.crossing(vgs, current, current[0] / 2)


def garbled_sweeps():
    vgs, current = exponential_sweep()
    nan_current = current.copy()
    nan_current[7] = math.nan
    nan_vgs = vgs.copy()
    nan_vgs[3] = math.nan
    infinite = current.copy()
    infinite[2] = math.inf
    falling = vgs[::-1].copy()
    return {
        "nan current": (vgs, nan_current),
        "nan vgs": (nan_vgs, current),
        "infinite current": (vgs, infinite),
        "text": (vgs, ["1e-12"] * 12 + ["garbage"]),
        "short current": (vgs, current[:-1]),
        "falling vgs": (falling, current),
        "one point": (vgs[:1], current[:1]),
        "zero below crossing": (vgs, np.where(np.arange(len(vgs)) == 4, 0.0, current)),
    }


@pytest.mark.parametrize("label", list(garbled_sweeps()))
def test_crossing_rejects_garbled_sweep(label):
    vgs, current = garbled_sweeps()[label]
    with pytest.raises(vth.VthError):
        vth.crossing(vgs, current, 4e-10 if label == "zero below crossing" else 3.7e-9)


# line fit

TEMPS = [-60.0, -40.0, 0.0, 25.0, 60.0, 125.0, 160.0]


def test_fit_k_straight_line():
    vths = [0.45 - 0.0007 * (temp - 25.0) for temp in TEMPS]
    k, intercept, worst = vth.fit_k(TEMPS, vths)
    assert k == pytest.approx(0.0007, rel=1e-12)
    assert intercept == pytest.approx(0.45 + 0.0007 * 25.0, rel=1e-12)
    assert worst == pytest.approx(0.0, abs=1e-15)


def bent_line(size):
    # This pattern is orthogonal to 1 and T, so the fitted line stays put and every
    # point's residual is exactly size.
    temps = [0.0, 50.0, 100.0, 150.0]
    pattern = [1.0, -1.0, -1.0, 1.0]
    return temps, [0.45 - 0.0007 * temp + size * sign for temp, sign in zip(temps, pattern)]


def test_fit_k_just_inside_residual_limit():
    k, _, worst = vth.fit_k(*bent_line(vth.RESIDUAL_LIMIT * (1 - 1e-6)))
    assert k == pytest.approx(0.0007, rel=1e-9)
    assert worst == pytest.approx(vth.RESIDUAL_LIMIT, rel=1e-5)


def test_fit_k_just_past_residual_limit():
    with pytest.raises(vth.VthError, match="off its straight line"):
        vth.fit_k(*bent_line(vth.RESIDUAL_LIMIT * (1 + 1e-6)))


@pytest.mark.parametrize("slope", [0.0007, 1e-7])
def test_fit_k_rejects_vth_not_falling(slope):
    vths = [0.45 + slope * temp for temp in TEMPS]
    with pytest.raises(vth.VthError, match="does not fall"):
        vth.fit_k(TEMPS, vths)


@pytest.mark.parametrize("temps, vths", [
    (TEMPS, [0.45 - 0.0007 * temp for temp in TEMPS[:-1]]),
    (TEMPS[:-1], [0.45 - 0.0007 * temp for temp in TEMPS]),
], ids=["more temperatures", "more vth"])
def test_fit_k_rejects_unequal_lengths(temps, vths):
    with pytest.raises(vth.VthError, match="against"):
        vth.fit_k(temps, vths)


@pytest.mark.parametrize("position", range(len(TEMPS)))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_k_worst_residual_anywhere(position, sign):
    vths = np.array([0.45 - 0.0007 * temp for temp in TEMPS])
    vths[position] += sign * 0.004
    slope, intercept = np.polyfit(TEMPS, vths, 1)
    expected = np.max(np.abs(vths - (slope * np.array(TEMPS) + intercept)))

    forward = vth.fit_k(TEMPS, vths)
    backward = vth.fit_k(TEMPS[::-1], vths[::-1])
    assert forward[0] == pytest.approx(-slope, rel=1e-9)
    assert forward[2] == pytest.approx(expected, rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_fit_k_rejects_too_few_temperatures():
    with pytest.raises(vth.VthError, match="three or more"):
        vth.fit_k([25.0, 125.0, 125.0], [0.45, 0.38, 0.38])


# sweep files

def write_sweep(path, rows, header="v-sweep i(VD)"):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows():
    return [(index * vth.VGS_STEP, -1e-12 * (index + 1)) for index in range(vth.sweep_points())]


def test_read_sweep_good(tmp_path):
    write_sweep(tmp_path / "sweep_0.dat", good_rows())
    vgs, current = vth.read_sweep(tmp_path / "sweep_0.dat")
    assert len(vgs) == vth.sweep_points()
    assert vgs[-1] == pytest.approx(vth.VGS_MAX)
    assert current[0] == -1e-12


def test_read_sweep_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        vth.read_sweep(tmp_path / "sweep_0.dat")


@pytest.mark.parametrize("damage", ["nan", "text", "short", "header", "column", "grid"])
def test_read_sweep_garbled(tmp_path, damage):
    rows = good_rows()
    header = "v-sweep i(VD)"
    if damage == "nan":
        rows[300] = (rows[300][0], "nan")
    elif damage == "text":
        rows[300] = (rows[300][0], "1.2e-0x")
    elif damage == "short":
        rows = rows[:-1]
    elif damage == "header":
        header = "v-sweep v(d)"
    elif damage == "column":
        rows[300] = (rows[300][0],)
    elif damage == "grid":
        rows[300] = (rows[300][0] + 2e-4, rows[300][1])
    write_sweep(tmp_path / "sweep_0.dat", rows, header)
    with pytest.raises(ValueError):
        vth.read_sweep(tmp_path / "sweep_0.dat")


# stored result

def test_load_missing(tmp_path):
    with pytest.raises(laws.FitError, match="missing"):
        laws.read_vth(tmp_path)


@pytest.mark.parametrize("content", [
    b'{"nmos": {',
    b"[]",
    b'{"nmos": {}}',
    b"\x00\xff\xfe",
], ids=["cut short", "list", "no pmos", "binary"])
def test_load_garbled(tmp_path, content):
    (tmp_path / "vth.json").write_bytes(content)
    with pytest.raises(laws.FitError):
        laws.read_vth(tmp_path)


# ngspice runs

@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    result = vth.run(build, workers=2, report=build / "vth.md")
    return build, result


def hand_sweep(folder, device, temp):
    """|Vgs| and Id from a plain DC sweep, pmos source and bulk at 1.2 V."""
    source, drain = (0.0, 0.05) if device == "sg13_lv_nmos" else (1.2, 1.15)
    deck = f"""* hand check {device} at {temp} C
.lib "{kit.mos_lib()}" mos_tt
.temp {temp}
VS s 0 {source}
VD d 0 {drain}
VG g 0 0
X1 d g s s {device} w=1u l=0.13u
.dc VG 0 1.2 1m
.control
run
wrdata hand.dat i(VD)
.endc
.end
"""
    output = direct.run_deck(folder, deck)
    assert f"TEMP = {temp:.6f}" in output
    data = np.loadtxt(folder / "hand.dat")
    assert data.shape == (1201, 2)
    return np.abs(data[:, 0] - source), data[:, 1]


def hand_vth(vgs, current):
    magnitude = np.abs(current)
    near = (magnitude > HAND_CURRENT / 3) & (magnitude < HAND_CURRENT * 3)
    order = np.argsort(vgs[near])
    voltages = vgs[near][order]
    logs = np.log(magnitude[near][order])
    assert len(voltages) > 4 and np.all(np.diff(logs) > 0)
    return float(np.interp(math.log(HAND_CURRENT), logs, voltages))


@pytest.mark.parametrize("name", ["nmos", "pmos"])
def test_k_matches_hand_value(stage, tmp_path, name):
    _, result = stage
    entry = result[name]
    device = laws.DEVICES[name]
    hand = {temp: hand_vth(*hand_sweep(tmp_path / f"{temp:g}", device, temp)) for temp in (25.0, 125.0)}
    hand_k = -(hand[125.0] - hand[25.0]) / 100.0

    assert hand_k > 0, f"{device}: hand value of k is {hand_k:.4g} V/K, not positive"
    assert entry["k"] > 0, f"{device}: k is {entry['k']:.4g} V/K against the hand value {hand_k:.4g} V/K"
    assert entry["k"] == pytest.approx(hand_k, rel=K_TOLERANCE), \
        f"{device}: k is {entry['k']:.4g} V/K against the hand value {hand_k:.4g} V/K"
    for temp, value in hand.items():
        assert entry["vth"][entry["temperatures"].index(temp)] == pytest.approx(value, abs=VTH_TOLERANCE)


def test_load_reads_stage_output(stage):
    build, result = stage
    assert laws.read_vth(build) == result
    for entry in result.values():
        assert entry["temperatures"] == list(vth.TEMPERATURES)
        assert entry["vth_25"] == entry["vth"][vth.TEMPERATURES.index(25.0)]
        assert 0 <= entry["worst_residual"] <= vth.RESIDUAL_LIMIT


def test_load_rejects_non_finite_value(stage, tmp_path):
    build, result = stage
    broken = json.loads((build / "vth.json").read_text())
    broken["pmos"]["vth"][3] = math.nan
    (tmp_path / "vth.json").write_text(json.dumps(broken))
    with pytest.raises(laws.FitError, match="finite"):
        laws.read_vth(tmp_path)


def test_report_marks_extrapolated_rows(stage):
    build, _ = stage
    lines = (build / "vth.md").read_text().splitlines()
    assert "`abvar vth`" in lines[0]
    rows = [line for line in lines if line.startswith("| -60 ")]
    assert len(rows) == 1 and "extrapolated" in rows[0]
    assert all("extrapolated" not in line for line in lines if line.startswith("| -40 "))
