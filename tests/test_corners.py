"""Mission corner names, their thermal cases and their Liberty names."""

import pytest

from abvar import corners


@pytest.mark.parametrize("name, case", [("mission_hot", "hot"), ("mission_cold", "cold")])
def test_case_of_each_mission_corner(name, case):
    assert corners.case_of(name) == case
    assert corners.MISSION[case] == name


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "mission_warm", ""])
def test_case_of_refuses_other_corners(name):
    with pytest.raises(corners.CornerError, match="is not a mission corner"):
        corners.case_of(name)


def test_library_name():
    assert corners.library_name("mission_hot") == "abvar_sg13g2_mission_hot"


def test_mission_processes():
    # late timing on the slow models at Vdd min, early on the fast ones at Vdd max
    assert corners.PROCESS == {"hot": "ss", "cold": "ff"}
    assert corners.MISSION_CORNERS == ("mission_hot", "mission_cold")
