"""Tests of the nldm stage arithmetic."""

import pytest

from abvar import arcdecks, cells, characterise, kit

NAND3 = cells.cell("sg13g2_nand3_1")
VDD = 1.2


# input ramps

@pytest.mark.parametrize("slew, ramp", [(0.0186, 0.031), (2.5074, 4.179)])
def test_ramp_ns(slew, ramp):
    assert arcdecks.ramp_ns(slew) == ramp


def test_ramp_ns_whole_grid():
    for slew in arcdecks.SLEWS_NS + (characterise.PINCAP_SLEW_NS,):
        ramp = arcdecks.ramp_ns(slew)
        assert ramp * 1000 == round(ramp * 1000)


def test_ramp_ns_just_inside():
    assert arcdecks.ramp_ns(0.6 * 0.0310000005) == 0.031


@pytest.mark.parametrize("slew", [0.6 * 0.031000002, 0.0187])
def test_ramp_ns_refuses_part_picosecond(slew):
    with pytest.raises(characterise.CharacteriseError, match="not whole picoseconds"):
        arcdecks.ramp_ns(slew)


# settling time

def test_settle_ns_by_hand():
    # 0.15 + 1.5 * 0.29 + 12 * 0.039 / 0.3 + 0.3 = 2.445 ns, up to 2.45
    assert arcdecks.settle_ns(NAND3, kit.corner("typ_1p20V_25C"), 0.174, 0.039) == pytest.approx(2.45)
    # 0.15 + 0.435 + 1.8 * (1.56 + 0.3) = 3.933 ns, up to 3.94
    assert arcdecks.settle_ns(NAND3, kit.corner("slow_1p08V_125C"), 0.174, 0.039) == pytest.approx(3.94)


@pytest.mark.parametrize("corner", kit.KIT_CORNERS, ids=lambda corner: corner.name)
def test_settle_ns_on_10ps(corner):
    for slew in arcdecks.slews(NAND3):
        for load in arcdecks.loads(NAND3):
            settle = arcdecks.settle_ns(NAND3, corner, slew, load)
            assert settle * 100 == pytest.approx(round(settle * 100), abs=1e-9)


# one load point

POINT = {"load": 10e-15, "t_rise": 0.02e-9, "t_fall": 2.02e-9, "t_end": 5.02e-9}


def measures(first_settle=VDD, second_settle=0.0):
    return {
        "d_first_0": 30e-12, "s_first_0": 40e-12, "d_second_0": 25e-12, "s_second_0": 35e-12,
        "q_first_0": -30e-15, "q_second_0": -20e-15,
        "i_start_0": -1e-6, "i_first_0": -3e-6, "i_second_0": -2e-6,
        "v_first_0": first_settle, "v_second_0": second_settle,
    }


def test_energy_rising_first():
    # first window: 1.2 * 30 fC = 36 fJ, less 1.2 V * 2 uA * 2 ns = 4.8 fJ, less 10 fF * 1.44 V2 = 14.4 fJ
    # second window: 1.2 * 20 fC = 24 fJ, less 1.2 V * 2.5 uA * 3 ns = 9 fJ
    result = arcdecks.arc_point_values(measures(), POINT, 0, VDD, "rise")
    assert result["rise"]["energy"] == pytest.approx(16.8e-15, rel=1e-9)
    assert result["fall"]["energy"] == pytest.approx(15.0e-15, rel=1e-9)
    assert (result["rise"]["delay"], result["rise"]["slew"]) == (30e-12, 40e-12)
    assert (result["fall"]["delay"], result["fall"]["slew"]) == (25e-12, 35e-12)


def test_energy_falling_first():
    # 36 - 4.8 = 31.2 fJ falling, 24 - 9 - 14.4 = 0.6 fJ rising
    result = arcdecks.arc_point_values(measures(0.0, VDD), POINT, 0, VDD, "fall")
    assert result["fall"]["energy"] == pytest.approx(31.2e-15, rel=1e-9)
    assert result["rise"]["energy"] == pytest.approx(0.6e-15, rel=1e-6)
    assert result["fall"]["delay"] == 30e-12


@pytest.mark.parametrize("first, second", [
    (VDD * (1 - 0.0099), 0.0),
    (VDD, VDD * 0.0099),
])
def test_settled_just_inside(first, second):
    arcdecks.arc_point_values(measures(first, second), POINT, 0, VDD, "rise")


@pytest.mark.parametrize("first, second, edge", [
    (VDD * (1 - 0.0101), 0.0, "first"),
    (VDD * (1 + 0.0101), 0.0, "first"),
    (VDD, VDD * 0.0101, "second"),
    (VDD, -VDD * 0.0101, "second"),
])
def test_not_settled(first, second, edge):
    with pytest.raises(characterise.CharacteriseError, match=f"not settled at the end of the {edge} window"):
        arcdecks.arc_point_values(measures(first, second), POINT, 0, VDD, "rise")


@pytest.mark.parametrize("name", ["d_first_0", "s_second_0"])
def test_non_positive_delay_or_slew(name):
    values = measures()
    values[name] = -1e-12
    with pytest.raises(characterise.CharacteriseError, match="non-positive"):
        arcdecks.arc_point_values(values, POINT, 0, VDD, "rise")


# a delay below zero: the output cannot cross before the input ramp starts

@pytest.mark.parametrize("name, direction", [("d_first_0", "rise"), ("d_second_0", "fall")])
@pytest.mark.parametrize("delay, kept", [(-0.999e-10, True), (-1.001e-10, False), (-1e-10, False)],
                         ids=["just after", "just before", "at the ramp start"])
def test_negative_delay_kept_only_after_the_earliest(name, direction, delay, kept):
    values = measures()
    values[name] = delay
    if kept:
        found = arcdecks.arc_point_values(values, POINT, 0, VDD, "rise", earliest=-1e-10)
        assert found[direction]["delay"] == delay
    else:
        with pytest.raises(characterise.CharacteriseError, match=f"non-positive {direction} delay"):
            arcdecks.arc_point_values(values, POINT, 0, VDD, "rise", earliest=-1e-10)


def test_loads_top_at_max_capacitance():
    assert arcdecks.loads(NAND3) == [0.001, 0.003, 0.0075, 0.0135, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert arcdecks.loads(cells.cell("sg13g2_inv_8"))[:3] == [0.001, 0.0096, 0.024]


def test_loads_drop_a_point_within_twice_the_smallest():
    kept = cells.Cell("nokit_cell", ("A",), "Y", "!A", 0.5)
    dropped = cells.Cell("nokit_cell", ("A",), "Y", "!A", 0.49)
    assert arcdecks.loads(kept)[:2] == [0.001, 0.002]
    assert arcdecks.loads(dropped)[:2] == [0.001, 0.0049]


# leakage states

def leakage_values(outputs, powers):
    values = {f"out_{index}": out for index, out in enumerate(outputs)}
    values.update({f"power_{index}": power for index, power in enumerate(powers)})
    return values


def test_leakage_when_names_inputs_only():
    typ = kit.corner("typ_1p20V_25C")
    states = list(NAND3.states())
    outputs = [typ.vdd * NAND3.logic(state) for state in states]
    powers = [1e-12 * (index + 1) for index in range(len(states))]
    rows = arcdecks.leakage_rows(NAND3, typ, leakage_values(outputs, powers))
    assert [row["when"] for row in rows] == [
        "!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]
    assert [row["power_pw"] for row in rows] == pytest.approx([1, 2, 3, 4, 5, 6, 7, 8])


def test_leakage_wrong_output_refused():
    typ = kit.corner("typ_1p20V_25C")
    states = list(NAND3.states())
    outputs = [typ.vdd * NAND3.logic(state) for state in states]
    outputs[-1] = 0.2 * typ.vdd
    with pytest.raises(characterise.CharacteriseError, match="A&B&C, function gives 0"):
        arcdecks.leakage_rows(NAND3, typ, leakage_values(outputs, [1e-12] * len(states)))


def test_leakage_not_positive_refused():
    typ = kit.corner("typ_1p20V_25C")
    states = list(NAND3.states())
    outputs = [typ.vdd * NAND3.logic(state) for state in states]
    powers = [1e-12] * len(states)
    powers[2] = -1e-15
    with pytest.raises(characterise.CharacteriseError, match="!A&B&!C is not positive"):
        arcdecks.leakage_rows(NAND3, typ, leakage_values(outputs, powers))
