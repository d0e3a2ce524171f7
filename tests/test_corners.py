"""Mission corners: their names, thermal cases and Liberty names, and how they are read from the thermal result."""

import json

import pytest

from abvar import corners, kit

NAMES = [("mission_slow_hot", "slow_hot"), ("mission_slow_cold", "slow_cold"), ("mission_fast_cold", "fast_cold"),
         ("mission_fast_hot", "fast_hot")]


@pytest.mark.parametrize("name, case", NAMES)
def test_case_of_each_mission_corner(name, case):
    assert corners.case_of(name) == case
    assert corners.MISSION[case] == name


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "mission_warm", "mission_hot", "mission_cold", ""])
def test_case_of_refuses_other_corners(name):
    with pytest.raises(corners.CornerError, match="is not a mission corner"):
        corners.case_of(name)


def test_library_name():
    assert corners.library_name("mission_slow_hot") == "abvar_sg13g2_mission_slow_hot"


def test_mission_processes():
    # late timing on the slow models at Vdd min, early on the fast ones at Vdd max
    assert corners.CASES == ("slow_hot", "slow_cold", "fast_cold", "fast_hot")
    assert corners.MISSION_CORNERS == ("mission_slow_hot", "mission_slow_cold", "mission_fast_cold",
                                       "mission_fast_hot")
    assert corners.PROCESS == {"slow_hot": "ss", "slow_cold": "ss", "fast_cold": "ff", "fast_hot": "ff"}
    assert corners.CHECK == {"slow_hot": "late", "slow_cold": "late", "fast_cold": "early", "fast_hot": "early"}


# the thermal stage's result

VDD = {"slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}
TJ = {"slow_hot": 116.21, "slow_cold": -54.96, "fast_cold": -54.94, "fast_hot": 127.71}


def entries():
    return {case: {"case": case, "vdd": VDD[case], "tj": TJ[case]} for case in corners.CASES}


def write_result(build, content):
    (build / "thermal.json").write_text(json.dumps({"mission": "reference.toml", **content}))


def test_mission_cases_map_every_case(tmp_path):
    write_result(tmp_path, entries())
    found = corners.mission_cases(tmp_path)
    assert list(found) == list(corners.CASES)
    assert found == {
        "slow_hot": kit.Corner("mission_slow_hot", "ss", 1.08, 116.2),
        "slow_cold": kit.Corner("mission_slow_cold", "ss", 1.08, -55.0),
        "fast_cold": kit.Corner("mission_fast_cold", "ff", 1.32, -54.9),
        "fast_hot": kit.Corner("mission_fast_hot", "ff", 1.32, 127.7),
    }
    assert tuple(found.values()) == corners.mission_corners(tmp_path)


def test_mission_corners_keep_case_order(tmp_path):
    write_result(tmp_path, dict(reversed(entries().items())))
    assert [corner.name for corner in corners.mission_corners(tmp_path)] == list(corners.MISSION_CORNERS)


@pytest.mark.parametrize("missing", corners.CASES)
def test_mission_corners_need_every_case(tmp_path, missing):
    content = entries()
    del content[missing]
    write_result(tmp_path, content)
    with pytest.raises(corners.CornerError, match=f"no result for the {missing} case"):
        corners.mission_corners(tmp_path)
    with pytest.raises(corners.CornerError, match=f"no result for the {missing} case"):
        corners.mission_cases(tmp_path)


@pytest.mark.parametrize("case", corners.CASES)
@pytest.mark.parametrize("change, message", [
    ({"tj": True}, "tj = True is not a finite number"),
    ({"tj": None}, "tj = None is not a finite number"),
    ({"vdd": -1.08}, "vdd = -1.08 is not positive"),
    ({"case": "hot"}, "no result for the"),
], ids=["boolean tj", "null tj", "negative vdd", "old case name"])
def test_mission_corners_garbled_case(tmp_path, case, change, message):
    content = entries()
    content[case].update(change)
    write_result(tmp_path, content)
    with pytest.raises(corners.CornerError, match=message):
        corners.mission_corners(tmp_path)


@pytest.mark.parametrize("case", corners.CASES)
def test_mission_corners_refuse_a_case_that_is_not_a_table(tmp_path, case):
    write_result(tmp_path, {**entries(), case: [VDD[case], TJ[case]]})
    with pytest.raises(corners.CornerError, match=f"no result for the {case} case"):
        corners.mission_corners(tmp_path)


# A corner takes Tj to 0.1 K, and its flag follows the rounded temperature.

@pytest.mark.parametrize("case", corners.CASES)
@pytest.mark.parametrize("tj, temp, flagged", [(-40.06, -40.1, True), (-40.04, -40.0, False), (-40.0, -40.0, False),
                                                (-39.96, -40.0, False)],
                         ids=["-40.06", "-40.04", "-40.0", "-39.96"])
def test_mission_corner_flag_at_the_kit_range_bottom(tmp_path, case, tj, temp, flagged):
    content = entries()
    content[case]["tj"] = tj
    write_result(tmp_path, content)
    corner = corners.mission_cases(tmp_path)[case]
    assert corner.temp == temp
    assert corner.extrapolated == flagged
