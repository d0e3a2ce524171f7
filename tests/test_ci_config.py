"""The sign-off configuration's mission corners against the thermal stage's result."""

import tomllib
from pathlib import Path

import pytest

from abvar import corners

ROOT = Path(__file__).parent.parent


def configured_corners():
    config = tomllib.loads((ROOT / "signoff" / "ci.toml").read_text())
    return {corner["name"]: corner for corner in config["corner"]}


def test_mission_corners_match_the_loop():
    assert (ROOT / "build" / "thermal.json").is_file(), "run `abvar thermal` first"
    configured = configured_corners()
    for corner in corners.mission_corners(ROOT / "build"):
        entry = configured[corner.name]
        assert entry["process"] == corner.process
        assert entry["vdd"] == pytest.approx(corner.vdd, abs=1e-9)
        assert entry["temp"] == pytest.approx(corner.temp, abs=0.05), \
            f"{corner.name}: signoff/ci.toml says {entry['temp']} C, the loop gives {corner.temp} C"
        assert entry["lib"] == [f"build/lib/abvar_sg13g2_{corner.name}.lib"]


def test_every_mission_corner_is_configured():
    configured = configured_corners()
    assert [name for name in configured if name.startswith("mission")] == list(corners.MISSION_CORNERS)
    for name in corners.MISSION_CORNERS:
        assert configured[name]["process"] == corners.PROCESS[corners.case_of(name)]
