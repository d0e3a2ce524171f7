"""Tests of the junction-temperature loop on synthetic power models."""

import datetime
import importlib.util
import json
import math
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from abvar import cells, corners, kit, mission, thermal

ROOT = Path(__file__).parent.parent
FAULT = Path(__file__).parent / "faults" / "theta_j_x1000.patch"
THETA_LINE = "    theta = mission.theta_j"


class Model:
    """Stands in for the power stage's model and fails the test when asked outside its range."""

    def __init__(self, leakage=None, energy=None, delay=None, powered=cells.FULL, temp_range=(-60.0, 160.0)):
        self.temp_range = temp_range
        self.cells = set(powered)
        self.laws = {
            "leakage": leakage or (lambda cell, vdd, temp: 1e-9),
            "energy": energy or (lambda cell, vdd, temp: 1e-14),
            "tg": delay or (lambda path, vdd, temp: 50e-12),
        }
        self.calls = []

    def _ask(self, kind, first, vdd, temp):
        low, high = self.temp_range
        assert low <= temp <= high, f"{kind} asked at {temp} C, outside {self.temp_range}"
        self.calls.append((kind, first, vdd, temp))
        return self.laws[kind](first, vdd, temp)

    def tg(self, path, vdd, temp):
        return self._ask("tg", path, vdd, temp), kit.extrapolated(temp)

    def energy(self, cell, vdd, temp):
        return self._ask("energy", cell, vdd, temp)

    def leakage(self, cell, vdd, temp):
        return self._ask("leakage", cell, vdd, temp)

    def kinds(self):
        return {call[0] for call in self.calls}


def make_mission(**changes):
    """A one-cell profile at exactly 1 V with nothing switching, changed as asked."""
    values = dict(vdd_nominal=1.0, vdd_tolerance=0.0, ambient_hot=85.0, ambient_cold=-55.0, theta_j=40.0,
                  logic_depth=10, activity=0.0, other_power=0.0, wire_load=5e-15, frequency=None,
                  tolerance=0.01, max_iterations=100, path_cells=("sg13g2_inv_8",), instances={"sg13g2_inv_8": 1})
    values.update(changes)
    return mission.Mission(**values)


def constant(value):
    return lambda first, vdd, temp: value


def die_model():
    """A made-up die of the reference mix: C·V² energies, leakage rising with T and a path that speeds up
    slightly when hot, as the fitted one does at 1.08 V, so the slow hot case has a small positive loop gain."""
    loads = {name: (4 + index) * 1e-15 for index, name in enumerate(cells.FULL)}
    return Model(
        leakage=lambda cell, vdd, temp: 1e-9 * vdd * math.exp((temp - 25) / 30),
        energy=lambda cell, vdd, temp: (loads[cell] + 5e-15) * vdd ** 2 * (1 + 1e-4 * (temp - 25)),
        delay=lambda path, vdd, temp: 200e-12 * (1.2 / vdd) * (1 - 5e-4 * (temp - 25)),
    )


# convergence tolerance

def test_converges_just_under_tolerance():
    current = 0.01 * (1 - 1e-6) / 40.0
    result = thermal.solve(make_mission(), Model(leakage=constant(current)), "slow_hot")
    assert result.steps == 1
    assert result.tj == 85.0 + 40.0 * current


def test_goes_on_just_over_tolerance():
    current = 0.01 * (1 + 1e-6) / 40.0
    result = thermal.solve(make_mission(), Model(leakage=constant(current)), "slow_hot")
    assert result.steps == 2
    assert [step.tj for step in result.log] == [85.0, 85.0 + 40.0 * current]


# iteration limit

def halving_model():
    # Loop gain 0.5 around a fixed point at 85.3 C, so the steps move 0.15, 0.075, 0.0375,
    # 0.01875 and 0.009375 K and the fifth is the first under 0.01 K.
    return Model(leakage=lambda cell, vdd, temp: 0.0075 + 0.0125 * (temp - 85.3))


def test_converges_at_the_last_allowed_step():
    result = thermal.solve(make_mission(max_iterations=5), halving_model(), "slow_hot")
    assert result.steps == 5
    assert len(result.log) == 5
    assert result.loop_gain == pytest.approx(0.5, rel=1e-9)
    assert abs(result.tj - result.log[-1].tj) < 0.01 <= abs(result.log[-1].tj - result.log[-2].tj)


def test_one_step_short_of_converging():
    with pytest.raises(thermal.NoConvergence, match="slow_hot case.*after 4 steps"):
        thermal.solve(make_mission(max_iterations=4), halving_model(), "slow_hot")


# top of the fitted range

def test_tj_just_above_range_top():
    current = (75.0 + 1e-6) / 40.0
    with pytest.raises(thermal.OutOfFittedRange, match="step 1 implies Tj 160.000001 C, above the fitted range "
                                                       "top 160 C, at a loop gain of 0 ") as error:
        thermal.solve(make_mission(), Model(leakage=constant(current)), "slow_hot")
    assert not isinstance(error.value, thermal.ThermalRunaway)


def test_tj_just_below_range_top():
    current = (75.0 - 1e-6) / 40.0
    model = Model(leakage=constant(current))
    result = thermal.solve(make_mission(), model, "slow_hot")
    assert result.steps == 2
    assert 160.0 - 2e-6 < result.tj < 160.0
    assert max(call[3] for call in model.calls) <= 160.0


# The reader refuses a negative other_power, so only a profile built by hand can pull Tj below
# the ambient and reach the bottom of the range.

def test_tj_just_below_range_bottom():
    profile = make_mission(ambient_hot=-55.0, ambient_cold=-58.0, other_power=-(5.0 + 1e-6) / 40.0)
    with pytest.raises(thermal.OutOfFittedRange, match="implies Tj -60.000001 C, below the fitted range bottom -60 C"):
        thermal.solve(profile, Model(leakage=constant(1e-12)), "slow_hot")


def test_tj_just_above_range_bottom():
    profile = make_mission(ambient_hot=-55.0, ambient_cold=-58.0, other_power=-(5.0 - 1e-6) / 40.0)
    model = Model(leakage=constant(1e-12))
    result = thermal.solve(profile, model, "slow_hot")
    assert result.steps == 2
    assert -60.0 < result.tj < -60.0 + 2e-6
    assert min(call[3] for call in model.calls) >= -60.0


# loop gain

def linear_model(gain, theta):
    # P = s·(T - 84.94) with s a power of two for gain 1, so the difference quotient is exact.
    return Model(leakage=lambda cell, vdd, temp: gain / theta * (temp - 84.94))


def test_loop_gain_just_under_one():
    result = thermal.solve(make_mission(theta_j=32.0, max_iterations=5000), linear_model(0.999, 32.0), "slow_hot")
    assert result.loop_gain == pytest.approx(0.999, rel=1e-9)
    assert all(step.loop_gain == pytest.approx(0.999, rel=1e-9) for step in result.log)


def test_loop_gain_of_one():
    with pytest.raises(thermal.ThermalRunaway, match="loop gain 1 reaches 1 at step 1"):
        thermal.solve(make_mission(theta_j=32.0, max_iterations=5000), linear_model(1.0, 32.0), "slow_hot")


def test_loop_gain_just_over_one():
    with pytest.raises(thermal.ThermalRunaway, match="loop gain 1.001 reaches 1 at step 1"):
        thermal.solve(make_mission(theta_j=32.0, max_iterations=5000), linear_model(1.001, 32.0), "slow_hot")


def falling_model(gain, theta, fixed=117.0):
    # Tamb + θj·P = fixed + gain·(Tj - fixed). The fixed point sits 32 K above the ambient so that
    # P stays positive at the far end of the plain swing (149 C) and its 0.05 K probe down to -0.999.
    return Model(leakage=lambda cell, vdd, temp: (fixed - 85.0) / theta + gain / theta * (temp - fixed))


def plain_steps(model, theta, count):
    tj = [85.0]
    for _ in range(count):
        tj.append(85.0 + theta * model.laws["leakage"]("sg13g2_inv_8", 1.0, tj[-1]))
    return tj


def test_loop_gain_of_minus_one_is_damped():
    model = falling_model(-1.0, 32.0)
    assert plain_steps(model, 32.0, 20)[-4:] == [149.0, 85.0, 149.0, 85.0]

    result = thermal.solve(make_mission(theta_j=32.0), model, "slow_hot")
    assert [step.loop_gain for step in result.log] == [-1.0, -1.0]
    assert [step.tj for step in result.log] == [85.0, 117.0]
    assert result.tj == 117.0


def test_loop_gain_just_above_minus_one_is_plain():
    model = falling_model(-0.999, 32.0)
    result = thermal.solve(make_mission(theta_j=32.0, max_iterations=10000), model, "slow_hot")
    assert all(step.loop_gain == pytest.approx(-0.999, rel=1e-9) for step in result.log)

    # every step lands on the far side of 117 C, 0.999 times as far out
    tj = [step.tj for step in result.log]
    assert tj[:4] == pytest.approx(plain_steps(model, 32.0, 3), rel=1e-12)
    assert all((before - 117.0) * (after - 117.0) < 0 for before, after in zip(tj, tj[1:]))
    assert result.steps > 8000
    assert result.tj == pytest.approx(117.0, abs=0.01)


def test_loop_gain_is_central_at_the_step_temperature():
    # The central difference of a parabola is its exact slope, and a one-sided one is off by 0.05 K times q.
    q = 5e-5
    model = Model(leakage=lambda cell, vdd, temp: 0.5 + q * (temp - 60.0) ** 2)
    result = thermal.solve(make_mission(), model, "slow_hot")
    for step in result.log:
        assert step.loop_gain == pytest.approx(40.0 * 2 * q * (step.tj - 60.0), rel=1e-6)


@pytest.mark.parametrize("ambient", [-60.0, 159.99])
def test_loop_gain_one_sided_at_range_ends(ambient):
    model = Model(leakage=lambda cell, vdd, temp: 1e-7 * (temp + 100.0))
    result = thermal.solve(make_mission(ambient_hot=ambient, ambient_cold=-100.0), model, "slow_hot")
    assert result.loop_gain == pytest.approx(40.0 * 1e-7, rel=1e-6)
    assert min(call[3] for call in model.calls) >= -60.0
    assert max(call[3] for call in model.calls) <= 160.0


def steep_die():
    # 1 W of switching at 85 C that falls e-fold every 2.5 K, because the path slows that fast
    return Model(energy=constant(1e-8), delay=lambda path, vdd, temp: 1e-10 * math.exp((temp - 85.0) / 2.5))


def test_steep_negative_gain_converges_damped():
    profile, model = make_mission(activity=0.1), steep_die()

    def implied(tj):
        switching = 0.1 / (10 * model.laws["tg"](None, 1.0, tj)) * 1e-8
        return 85.0 + 40.0 * (switching + 1e-9)

    # plain steps end up swinging between 85 C and 125 C
    plain = [85.0]
    for _ in range(40):
        plain.append(implied(plain[-1]))
    assert all(abs(after - before) > 39.0 for before, after in zip(plain[-10:], plain[-9:]))

    result = thermal.solve(profile, model, "slow_hot")
    assert result.log[0].loop_gain == pytest.approx(-16.0, rel=1e-3)
    assert all(step.loop_gain <= -1 for step in result.log)
    for step, following in zip(result.log, result.log[1:]):
        damped = step.tj + (implied(step.tj) - step.tj) / (1 - step.loop_gain)
        assert following.tj == pytest.approx(damped, rel=1e-12)
    assert 90.0 < result.tj < 90.3
    assert abs(implied(result.tj) - result.tj) < profile.tolerance


# the four cases

@pytest.mark.parametrize("case, vdd, ambient, activity, other", [
    ("slow_hot", 1.08, 85.0, 0.15, 0.5),
    ("slow_cold", 1.08, -55.0, 0.0, 0.0),
    ("fast_cold", 1.32, -55.0, 0.0, 0.0),
    ("fast_hot", 1.32, 85.0, 0.15, 0.5),
])
def test_conditions_of_each_case(case, vdd, ambient, activity, other):
    profile = make_mission(vdd_nominal=1.2, vdd_tolerance=0.1, activity=0.15, other_power=0.5)
    assert thermal.conditions(profile, case) == (vdd, ambient, activity, other)


@pytest.mark.parametrize("case", ["hot", "cold", "warm", "slow", "Slow_hot", "slow_hot ", ""])
def test_conditions_refuse_another_case(case):
    with pytest.raises(thermal.ThermalError, match=f"unknown case {case!r}"):
        thermal.conditions(make_mission(), case)


@pytest.mark.parametrize("case, vdd", [("slow_cold", 1.08), ("fast_cold", 1.32)])
def test_cold_case_is_leakage_only_and_extrapolated(case, vdd):
    profile = make_mission(vdd_nominal=1.2, vdd_tolerance=0.1, activity=0.5, other_power=10.0,
                           instances={"sg13g2_inv_8": 3, "sg13g2_xor2_1": 5})
    leakage = {"sg13g2_inv_8": 2e-9, "sg13g2_xor2_1": 7e-9}
    model = Model(leakage=lambda cell, vdd, temp: leakage[cell], energy=constant(1.0))
    result = thermal.solve(profile, model, case)

    assert result.tj == -55.0 + 40.0 * (vdd * (3 * 2e-9 + 5 * 7e-9))
    assert result.extrapolated
    assert (result.case, result.vdd, result.ambient) == (case, vdd, -55.0)
    assert (result.p_switching, result.p_other, result.frequency) == (0.0, 0.0, None)
    assert model.kinds() == {"leakage"}
    assert {call[2] for call in model.calls} == {vdd}


@pytest.mark.parametrize("case", ["slow_hot", "fast_hot"])
def test_hot_case_is_not_flagged(case):
    result = thermal.solve(make_mission(), Model(), case)
    assert not result.extrapolated


# A corner is simulated at Tj to 0.1 K, so the flag follows the rounded temperature.

RANGE_BOTTOM = [(-40.06, -40.1, True), (-40.04, -40.0, False), (-40.0, -40.0, False), (-39.96, -40.0, False)]
RANGE_BOTTOM_IDS = ["-40.06", "-40.04", "-40.0", "-39.96"]


@pytest.mark.parametrize("tj, temp, flagged", RANGE_BOTTOM, ids=RANGE_BOTTOM_IDS)
def test_flag_follows_the_corner_temperature(tj, temp, flagged):
    assert kit.corner_temp(tj) == temp
    assert kit.extrapolated(tj) is flagged
    assert kit.Corner("edge", "ff", 1.32, tj).extrapolated is flagged


@pytest.mark.parametrize("tj", [math.nan, math.inf, None, "-40.0", True])
def test_corner_temperature_refuses_garbled_tj(tj):
    with pytest.raises(kit.KitError, match="not a finite number"):
        kit.corner_temp(tj)
    with pytest.raises(kit.KitError, match="not a finite number"):
        kit.extrapolated(tj)


# One counted cell leaking 1 nA at 1 V puts Tj 4e-8 K above the ambient.

@pytest.mark.parametrize("case", corners.CASES)
@pytest.mark.parametrize("ambient, temp, flagged", RANGE_BOTTOM, ids=RANGE_BOTTOM_IDS)
def test_tj_near_kit_range_bottom(case, ambient, temp, flagged):
    profile = make_mission(ambient_hot=ambient, ambient_cold=ambient)
    result = thermal.solve(profile, Model(leakage=constant(1e-9)), case)
    assert 0 < result.tj - ambient < 1e-7
    assert kit.corner_temp(result.tj) == temp
    assert result.extrapolated == flagged


# refusals before the loop

@pytest.mark.parametrize("case, ambient", [("slow_hot", 160.001), ("fast_hot", 160.001), ("slow_cold", -60.001),
                                           ("fast_cold", -60.001)])
def test_ambient_outside_range_refused(case, ambient):
    model = Model()
    profile = make_mission(ambient_hot=max(ambient, 100.0), ambient_cold=min(ambient, 0.0))
    with pytest.raises(thermal.AmbientOutOfRange, match=f"{case} case: ambient {ambient:g} C"):
        thermal.solve(profile, model, case)
    assert model.calls == []


def test_counted_cell_without_power():
    model = Model(powered=set(cells.FULL) - {"sg13g2_xor2_1"})
    profile = make_mission(instances={"sg13g2_inv_8": 10, "sg13g2_xor2_1": 4})
    with pytest.raises(thermal.MissingPower, match="counted cell sg13g2_xor2_1$"):
        thermal.solve(profile, model, "slow_hot")
    assert model.calls == []


@pytest.mark.parametrize("case", ["hot", "warm"])
def test_unknown_case(case):
    model = Model()
    with pytest.raises(thermal.ThermalError, match=f"unknown case '{case}'"):
        thermal.solve(make_mission(), model, case)
    assert model.calls == []


@pytest.mark.parametrize("temp_range", [(160.0, -60.0), (math.nan, 160.0), (0.0, 0.05), "hot", (0.0,)])
def test_garbled_temp_range(temp_range):
    with pytest.raises(thermal.ThermalError, match="temp_range"):
        thermal.solve(make_mission(), Model(temp_range=temp_range), "slow_hot")


# garbled model answers

@pytest.mark.parametrize("law, value, message", [
    ("leakage", math.nan, "leakage of sg13g2_inv_8"),
    ("leakage", math.inf, "leakage of sg13g2_inv_8"),
    ("leakage", -1e-9, "leakage of sg13g2_inv_8"),
    ("leakage", 0.0, "leakage of sg13g2_inv_8"),
    ("energy", math.nan, "energy of sg13g2_inv_8"),
    ("energy", -1e-14, "energy of sg13g2_inv_8"),
    ("energy", "1e-14", "energy of sg13g2_inv_8"),
    ("tg", math.nan, "Tg of the path cells"),
    ("tg", 0.0, "Tg of the path cells"),
])
def test_garbled_model_value(law, value, message):
    model = Model(**{{"tg": "delay"}.get(law, law): constant(value)})
    with pytest.raises(thermal.ThermalError, match=f"{message} = .* at Vdd 1 V, 85 C"):
        thermal.solve(make_mission(activity=0.1), model, "slow_hot")


def test_power_overflow_is_not_a_result():
    profile = make_mission(instances={"sg13g2_inv_8": 2})
    with pytest.raises(thermal.ThermalError, match="not finite at step 1"):
        thermal.solve(profile, Model(leakage=constant(1e308)), "slow_hot")


def test_tg_not_a_pair():
    model = Model()
    model.tg = lambda path, vdd, temp: 50e-12
    with pytest.raises(thermal.ThermalError, match="tg at Vdd 1 V, 85 C is not a"):
        thermal.solve(make_mission(activity=0.1), model, "slow_hot")


# power

def mixed_model():
    energies = {"sg13g2_inv_8": 3e-14, "sg13g2_nand3_1": 1.1e-14, "sg13g2_xor2_1": 1.7e-14}
    currents = {"sg13g2_inv_8": 4e-9, "sg13g2_nand3_1": 1e-9, "sg13g2_xor2_1": 2e-9}
    return Model(
        leakage=lambda cell, vdd, temp: currents[cell] * 2 ** ((temp - 25) / 20),
        energy=lambda cell, vdd, temp: energies[cell] * (1 + 1e-3 * (temp - 25)),
        delay=lambda path, vdd, temp: 40e-12 * (1 + 2e-3 * (temp - 25)),
    )


def mixed_mission(**changes):
    values = dict(vdd_nominal=1.2, vdd_tolerance=0.1, activity=0.15, other_power=0.5, logic_depth=23,
                  path_cells=("sg13g2_inv_8", "sg13g2_nand3_1"),
                  instances={"sg13g2_inv_8": 20000, "sg13g2_nand3_1": 90000, "sg13g2_xor2_1": 50000})
    values.update(changes)
    return make_mission(**values)


def hand_power(profile, model, temp, frequency=None, vdd=None):
    vdd = profile.vdd_min if vdd is None else vdd
    if frequency is None:
        frequency = 1 / (profile.logic_depth * model.laws["tg"](profile.path_cells, vdd, temp))
    energy = sum(count * model.laws["energy"](cell, vdd, temp) for cell, count in profile.instances.items())
    current = sum(count * model.laws["leakage"](cell, vdd, temp) for cell, count in profile.instances.items())
    return frequency, profile.activity * frequency * energy, vdd * current


@pytest.mark.parametrize("case, vdd", [("slow_hot", 1.08), ("fast_hot", 1.32)])
def test_switching_power_against_hand_sum(case, vdd):
    profile, model = mixed_mission(), mixed_model()
    result = thermal.solve(profile, model, case)
    frequency, switching, leakage = hand_power(profile, model, result.log[-1].tj, vdd=vdd)

    assert result.frequency == pytest.approx(frequency, rel=1e-12)
    assert result.p_switching == pytest.approx(switching, rel=1e-12)
    assert result.p_leakage == pytest.approx(leakage, rel=1e-12)
    assert result.p_other == 0.5
    assert 0.3 < result.p_switching < 2.0
    assert {call[1] for call in model.calls if call[0] == "tg"} == {("sg13g2_inv_8", "sg13g2_nand3_1")}
    assert {call[2] for call in model.calls} == {vdd}


def test_fixed_frequency_used():
    profile = mixed_mission(frequency=2.5e8)
    model = mixed_model()
    model.laws["tg"] = None
    result = thermal.solve(profile, model, "slow_hot")
    _, switching, _ = hand_power(profile, model, result.log[-1].tj, frequency=2.5e8)

    assert "tg" not in model.kinds()
    assert result.frequency == 2.5e8
    assert all(step.frequency == 2.5e8 for step in result.log)
    assert result.p_switching == pytest.approx(switching, rel=1e-12)


def test_converged_tj_by_hand():
    profile, model = mixed_mission(), mixed_model()
    result = thermal.solve(profile, model, "slow_hot")
    last = result.log[-1]
    assert result.tj == pytest.approx(85.0 + 40.0 * (last.p_switching + last.p_leakage + last.p_other), rel=1e-12)

    _, switching, leakage = hand_power(profile, model, result.tj)
    assert abs(85.0 + 40.0 * (switching + leakage + 0.5) - result.tj) < profile.tolerance
    assert result.log[0].tj == 85.0
    assert result.steps == len(result.log)


def test_result_as_dict():
    result = thermal.solve(mixed_mission(), mixed_model(), "slow_hot")
    content = json.loads(json.dumps(result.as_dict()))
    assert content["case"] == "slow_hot"
    assert content["p_total"] == pytest.approx(result.p_switching + result.p_leakage + result.p_other)
    assert len(content["log"]) == result.steps
    assert set(content["log"][0]) == {"tj", "frequency", "p_switching", "p_leakage", "p_other", "loop_gain"}


# mission corners

VDD = {"slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}
REFERENCE_TJ = {"slow_hot": 116.21, "slow_cold": -55.0, "fast_cold": -55.0, "fast_hot": 127.71}


def result_text(tj=REFERENCE_TJ, **entries):
    content = {"mission": "reference.toml"}
    content.update({case: {"case": case, "vdd": VDD[case], "tj": tj[case]} for case in corners.CASES})
    content.update(entries)
    return json.dumps(content).encode()


@pytest.mark.parametrize("tj, temps", [
    ((97.349, -54.951, -54.949, 127.751), (97.3, -55.0, -54.9, 127.8)),
    ((97.351, -54.949, -54.951, 127.749), (97.4, -54.9, -55.0, 127.7)),
])
def test_mission_corners_round(tmp_path, tj, temps):
    (tmp_path / "thermal.json").write_bytes(result_text(dict(zip(corners.CASES, tj))))
    found = corners.mission_corners(tmp_path)
    assert found == (kit.Corner("mission_slow_hot", "ss", 1.08, temps[0]),
                     kit.Corner("mission_slow_cold", "ss", 1.08, temps[1]),
                     kit.Corner("mission_fast_cold", "ff", 1.32, temps[2]),
                     kit.Corner("mission_fast_hot", "ff", 1.32, temps[3]))
    assert [corner.extrapolated for corner in found] == [False, True, True, False]


def test_mission_corners_missing(tmp_path):
    with pytest.raises(corners.CornerError, match="thermal.json missing"):
        corners.mission_corners(tmp_path)


SLOW_HOT = {"case": "slow_hot", "vdd": 1.08, "tj": 116.21}


@pytest.mark.parametrize("content", [
    b'{"slow_hot": {',
    b"[]",
    b"\x00\xff\xfe",
    json.dumps({"slow_hot": SLOW_HOT}).encode(),
    json.dumps({"hot": {"case": "hot", "vdd": 1.08, "tj": 116.2},
                "cold": {"case": "cold", "vdd": 1.32, "tj": -55.0}}).encode(),
    result_text(slow_hot={**SLOW_HOT, "tj": math.nan}),
    result_text(slow_hot={**SLOW_HOT, "tj": "116.21"}),
    result_text(slow_hot={**SLOW_HOT, "vdd": 0}),
    result_text(slow_hot={**SLOW_HOT, "case": "slow_cold"}),
], ids=["cut short", "list", "binary", "slow hot only", "old two cases", "nan", "text", "zero vdd", "wrong case"])
def test_mission_corners_garbled(tmp_path, content):
    (tmp_path / "thermal.json").write_bytes(content)
    with pytest.raises(corners.CornerError, match="thermal.json"):
        corners.mission_corners(tmp_path)


# stage

@pytest.fixture
def power_stage(monkeypatch):
    """thermal.load_model handing back the model set on the returned stand-in."""
    stand_in = types.SimpleNamespace(model=die_model())
    monkeypatch.setattr(thermal, "load_model", lambda build, profile: stand_in.model)
    return stand_in


def shown_path(path):
    """A profile inside the working folder is named relative to it, any other by its path as given."""
    path = Path(path).resolve()
    here = Path.cwd().resolve()
    return str(path.relative_to(here)) if path.is_relative_to(here) else str(path)


def test_run_names_an_outside_profile_as_given(tmp_path, power_stage, monkeypatch):
    profile = tmp_path / "elsewhere.toml"
    shutil.copy(mission.reference_path(), profile)
    monkeypatch.chdir(ROOT)
    thermal.run(tmp_path, mission_path=profile, report=None)
    assert json.loads((tmp_path / "thermal.json").read_text())["mission"] == str(profile)

    monkeypatch.chdir(ROOT / "abvar")
    thermal.run(tmp_path, report=None)
    assert json.loads((tmp_path / "thermal.json").read_text())["mission"] == "missions/reference.toml"


def test_run_writes_result_and_report(tmp_path, power_stage):
    report = tmp_path / "thermal.md"
    results = thermal.run(tmp_path, report=report)
    content = json.loads((tmp_path / "thermal.json").read_text())

    assert content["mission"] == shown_path(mission.reference_path())
    assert list(content) == ["mission", *corners.CASES]
    for case in corners.CASES:
        assert content[case]["case"] == case
        assert content[case]["tj"] == results[case].tj
        assert (results[case].vdd, results[case].ambient) == ((1.08, 1.32)[case.startswith("fast")],
                                                              (-55.0, 85.0)[case.endswith("hot")])
    for case in ("slow_hot", "fast_hot"):
        assert 85.0 < results[case].tj < 160.0
        assert not results[case].extrapolated
    for case in ("slow_cold", "fast_cold"):
        assert content[case]["frequency"] is None
        assert results[case].extrapolated

    for case, corner in corners.mission_cases(tmp_path).items():
        assert corner == kit.Corner(corners.MISSION[case], corners.PROCESS[case], results[case].vdd,
                                    kit.corner_temp(results[case].tj))

    lines = report.read_text().splitlines()
    assert "`abvar thermal`" in lines[0]
    assert datetime.date.today().isoformat() in lines[0]
    assert shown_path(mission.reference_path()) in lines[0]
    rows = {line.split()[1]: line for line in lines if line.startswith("| ") and line.split()[1] in corners.CASES}
    assert list(rows) == list(corners.CASES)
    assert ["extrapolated" in row for row in rows.values()] == [False, True, True, False]


# On the made-up die both cold cases settle 2 to 3 mK above a plate near -40 C.

@pytest.mark.parametrize("case", ["slow_cold", "fast_cold"])
@pytest.mark.parametrize("ambient, temp, flagged", [("-40.07", -40.1, True), ("-39.97", -40.0, False)],
                         ids=["just below", "just above"])
def test_run_flags_a_cold_corner_below_the_kit_range(tmp_path, power_stage, case, ambient, temp, flagged):
    text = mission.reference_path().read_text()
    profile = tmp_path / "cold_plate.toml"
    profile.write_text(text.replace('ambient_cold = "-55 C"', f'ambient_cold = "{ambient} C"'))
    assert profile.read_text() != text

    results = thermal.run(tmp_path, mission_path=profile, report=None)
    assert kit.corner_temp(results[case].tj) == temp
    assert results[case].extrapolated == flagged

    corner = corners.mission_cases(tmp_path)[case]
    assert corner.temp == temp
    assert corner.extrapolated == flagged


# With 1e-30 A of leakage a cold case settles at its ambient to the last bit, so the written Tj is
# exactly the plate's temperature.

@pytest.mark.parametrize("tj, temp, flagged", RANGE_BOTTOM, ids=RANGE_BOTTOM_IDS)
def test_written_result_flags_the_corner_temperature(tmp_path, power_stage, tj, temp, flagged):
    text = mission.reference_path().read_text()
    profile = tmp_path / "cold_plate.toml"
    profile.write_text(text.replace('ambient_cold = "-55 C"', f'ambient_cold = "{tj} C"'))
    assert profile.read_text() != text
    power_stage.model = Model(leakage=constant(1e-30))

    report = tmp_path / "thermal.md"
    thermal.run(tmp_path, mission_path=profile, report=report)
    content = json.loads((tmp_path / "thermal.json").read_text())
    found = corners.mission_cases(tmp_path)
    rows = {line.split()[1]: line for line in report.read_text().splitlines()
            if line.startswith("| ") and line.split()[1] in corners.CASES}
    for case in ("slow_cold", "fast_cold"):
        assert content[case]["tj"] == tj
        assert content[case]["extrapolated"] is flagged
        assert (found[case].temp, found[case].extrapolated) == (temp, flagged)
        assert rows[case].endswith("| extrapolated |" if flagged else "| fitted |")


@pytest.mark.parametrize("leakage, error", [
    (lambda cell, vdd, temp: 1e-3 * (temp + 100.0), thermal.ThermalRunaway),
    (constant(1.0), thermal.OutOfFittedRange),
], ids=["runaway", "out of range"])
def test_run_failure_leaves_no_result(tmp_path, power_stage, leakage, error):
    (tmp_path / "thermal.json").write_text('{"stale": true}')
    power_stage.model = Model(leakage=leakage)
    with pytest.raises(error, match="slow_hot case"):
        thermal.run(tmp_path, report=tmp_path / "thermal.md")
    assert not (tmp_path / "thermal.json").exists()


def test_run_bad_mission_leaves_no_result(tmp_path, power_stage):
    (tmp_path / "thermal.json").write_text('{"stale": true}')
    with pytest.raises(mission.MissionError, match="missing key other_power"):
        thermal.run(tmp_path, ROOT / "tests" / "cases" / "mission_no_other_power.toml", report=None)
    assert not (tmp_path / "thermal.json").exists()


# planted fault

def fault_text():
    return FAULT.read_text()


def test_fault_says_it_is_deliberate():
    head = fault_text().split("\n--- ")[0]
    assert head.lower().startswith("deliberate test bug")
    assert "1000" in head and "θj" in head


def test_fault_touches_only_the_theta_line():
    lines = fault_text().splitlines()
    assert [line for line in lines if line.startswith("--- ") or line.startswith("+++ ")] == [
        "--- a/abvar/thermal.py", "+++ b/abvar/thermal.py"]
    body = lines[lines.index("+++ b/abvar/thermal.py") + 1:]
    assert [line for line in body if line.startswith("-")] == ["-" + THETA_LINE]
    assert [line for line in body if line.startswith("+")] == ["+" + THETA_LINE + " * 1000"]
    source = (ROOT / "abvar" / "thermal.py").read_text().splitlines()
    assert source.count(THETA_LINE) == 1
    assert sum("theta_j" in line for line in source) == 1


def load_patched(tmp_path, monkeypatch):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is needed to apply the planted fault")
    copy = tmp_path / "abvar" / "thermal.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "abvar" / "thermal.py", copy)
    applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert applied.returncode == 0, applied.stdout

    spec = importlib.util.spec_from_file_location("abvar._thermal_fault", copy)
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, spec.name, module)
    spec.loader.exec_module(module)
    return module


def test_fault_makes_reference_mission_run_away(tmp_path, monkeypatch):
    profile = mission.read(mission.reference_path())
    clean = thermal.solve(profile, die_model(), "slow_hot")
    assert clean.tj < 160.0

    faulty = load_patched(tmp_path, monkeypatch)
    with pytest.raises(faulty.ThermalRunaway):
        faulty.solve(profile, die_model(), "slow_hot")
