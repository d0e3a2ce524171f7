"""The reference mission's loop on this build's fit and power results."""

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


def test_reference_mission_converges(setup):
    profile, model = setup
    hot = thermal.solve(profile, model, "hot")
    assert profile.ambient_hot < hot.tj < model.temp_range[1]
    assert hot.loop_gain < 1
    assert hot.steps < profile.max_iterations

    cold = thermal.solve(profile, model, "cold")
    assert cold.extrapolated
    assert profile.ambient_cold <= cold.tj < profile.ambient_cold + 1.0


def test_converged_tj_against_logged_power(setup):
    # Tj = Tamb + theta_j * P, by hand from the final step's logged parts
    profile, model = setup
    hot = thermal.solve(profile, model, "hot")
    last = hot.log[-1]
    total = last.p_switching + last.p_leakage + last.p_other
    assert total == pytest.approx(hot.p_switching + hot.p_leakage + hot.p_other)
    assert hot.tj == pytest.approx(profile.ambient_hot + profile.theta_j * total, abs=1e-9)
    assert last.p_other == profile.other_power
