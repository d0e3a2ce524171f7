"""The reference mission's loop on this build's fit and power results."""

import dataclasses
import re
from pathlib import Path

import pytest

from abvar import mission, thermal

BUILD = Path(__file__).parent.parent / "build"


@pytest.fixture(scope="module")
def setup():
    for name in ("alpha_power.json", "power.json"):
        assert (BUILD / name).is_file(), f"{BUILD / name} missing, run `abvar fit` and `abvar power` first"
    profile = mission.read(mission.reference_path())
    return profile, thermal.load_model(BUILD, profile)


@pytest.mark.parametrize("case", ["slow_hot", "fast_hot"])
def test_reference_mission_hot_case_converges(setup, case):
    profile, model = setup
    hot = thermal.solve(profile, model, case)
    assert profile.ambient_hot < hot.tj < model.temp_range[1]
    assert hot.loop_gain < 1
    assert hot.steps < profile.max_iterations
    assert not hot.extrapolated


@pytest.mark.parametrize("case", ["slow_cold", "fast_cold"])
def test_reference_mission_cold_case_converges(setup, case):
    profile, model = setup
    cold = thermal.solve(profile, model, case)
    assert cold.extrapolated
    assert profile.ambient_cold <= cold.tj < profile.ambient_cold + 1.0


@pytest.mark.parametrize("case", ["slow_hot", "fast_hot"])
def test_converged_tj_against_logged_power(setup, case):
    # Tj = Tamb + theta_j * P, by hand from the final step's logged parts
    profile, model = setup
    hot = thermal.solve(profile, model, case)
    last = hot.log[-1]
    total = last.p_switching + last.p_leakage + last.p_other
    assert total == pytest.approx(hot.p_switching + hot.p_leakage + hot.p_other)
    assert hot.tj == pytest.approx(profile.ambient_hot + profile.theta_j * total, abs=1e-9)
    assert last.p_other == profile.other_power


# loop failures on this build's model

CASES = Path(__file__).parent / "cases"


def numbers(pattern, text):
    found = re.search(pattern, text)
    assert found, f"{pattern!r} not in {text!r}"
    return [float(value) for value in found.groups()]


@pytest.mark.parametrize("case", ["slow_hot", "fast_hot"])
def test_leaky_mission_runs_away_inside_the_range(setup, case):
    _, model = setup
    profile = mission.read(CASES / "mission_leaky.toml")

    # a first step that stays in range and below gain 1
    with pytest.raises(thermal.NoConvergence, match=f"{case} case: .*after 1 steps"):
        thermal.solve(dataclasses.replace(profile, max_iterations=1), model, case)

    with pytest.raises(thermal.ThermalRunaway, match=f"{case} case") as error:
        thermal.solve(profile, model, case)
    gain, step, tj = numbers(r"loop gain (\S+) reaches 1 at step (\d+) \((\S+) C,", str(error.value))
    assert gain >= 1 and step >= 2
    assert profile.ambient_hot < tj < model.temp_range[1]

    vdd, _, activity, other = thermal.conditions(profile, case)
    _, switching, leakage, _ = thermal.power(profile, model, vdd, tj, activity, other)
    assert leakage > switching + other


def test_theta_j_95_leaves_the_range_without_running_away(setup):
    reference, model = setup
    profile = mission.read(CASES / "mission_theta_j_95.toml")
    assert profile == dataclasses.replace(reference, theta_j=95.0)

    with pytest.raises(thermal.OutOfFittedRange, match="slow_hot case") as error:
        thermal.solve(profile, model, "slow_hot")
    message = str(error.value)
    implied, gain = numbers(r"implies Tj (\S+) C, above the fitted range top 160 C, at a loop gain of (\S+) ",
                            message)
    power_at, tj = numbers(r"\(P (\S+) W at (\S+) C\)", message)
    assert implied > model.temp_range[1]
    assert implied == pytest.approx(profile.ambient_hot + 95.0 * power_at, rel=1e-6)
    assert 0 < gain < 0.1
    assert tj < model.temp_range[1]
    assert not isinstance(error.value, thermal.ThermalRunaway)
    assert not re.search("runaway|run away|rise|stab", message, re.IGNORECASE)
