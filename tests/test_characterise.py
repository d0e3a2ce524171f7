"""Tests of the nldm stage arithmetic."""

import json
import types
from pathlib import Path

import pytest

from abvar import arcdecks, cells, characterise, kit, spice
from window_tables import DELAY, LOADS, SLEWS, TRANSITION, scaled

BUILD = Path(__file__).parent.parent / "build"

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


# windows of the mission corners from their reference kit corner

SLOW_KIT = kit.corner("slow_1p08V_125C")
MISSION_SLOW_HOT = kit.Corner("mission_slow_hot", "ss", 1.08, 116.2)
MISSION_FAST_HOT = kit.Corner("mission_fast_hot", "ff", 1.32, 127.7)
INV8 = cells.cell("sg13g2_inv_8")



def table(delay=DELAY, transition=TRANSITION, fall_factor=0.5, pin="A", side=()):
    return {"pin": pin, "side": [list(item) for item in side],
            "delay_rise": delay, "slew_rise": transition,
            "delay_fall": scaled(delay, fall_factor), "slew_fall": scaled(transition, fall_factor)}


def swapped(entry):
    return {**entry, "delay_rise": entry["delay_fall"], "delay_fall": entry["delay_rise"],
            "slew_rise": entry["slew_fall"], "slew_fall": entry["slew_rise"]}


@pytest.mark.parametrize("entry", [table(), swapped(table())], ids=["rise slower", "fall slower"])
@pytest.mark.parametrize("slew, load, window", [(0.6, 0.4, 3.89), (0.12, 0.05, 0.59)],
                         ids=["last interval", "first interval"])
def test_reference_window_by_hand(entry, slew, load, window):
    # last interval, u = v = 1/3: delay 2.32 / 9, transition 4.18 / 9 ns
    # 1.0 + 1.75 * (0.257778 + 3 * 0.464444) = 3.889444 ns, up to 3.89
    # first interval, u = 1/3, v = 4/9: delay 0.97 / 27, transition 1.68 / 27 ns
    # 0.2 + 1.75 * (0.035926 + 3 * 0.062222) = 0.589537 ns, up to 0.59
    tail = characterise.tail_ns(entry, SLEWS, LOADS, slew, load, "test")
    assert arcdecks.table_window_ns(slew, tail) == pytest.approx(window, abs=1e-12)


def test_reference_window_ignores_a_negative_delay():
    # 1.0 + 1.75 * 3 * 0.464444 = 3.438333 ns, up to 3.44
    tail = characterise.tail_ns(table(scaled(DELAY, 1.0, -1.0)), SLEWS, LOADS, 0.6, 0.4, "test")
    assert arcdecks.table_window_ns(0.6, tail) == pytest.approx(3.44, abs=1e-12)


@pytest.mark.parametrize("transition, window", [(0.2, 2.05), (0.20001, 2.06)], ids=["on 10 ps", "just past"])
def test_reference_window_rounds_up_to_10ps(transition, window):
    # 1.0 + 1.75 * 3 * 0.2 = 2.05 ns
    flat = [[0.0] * 3 for _ in range(3)]
    tail = characterise.tail_ns(table(flat, scaled(flat, 1.0, transition)), SLEWS, LOADS, 0.6, 0.4, "test")
    assert arcdecks.table_window_ns(0.6, tail) == pytest.approx(window, abs=1e-12)


@pytest.mark.parametrize("slew, load, axis", [(1.8, 0.4, "slew"), (0.018, 0.4, "slew"), (0.6, 1.2, "load")],
                         ids=["slew above", "slew below", "load above"])
def test_reference_window_refuses_a_point_outside(slew, load, axis):
    with pytest.raises(characterise.CharacteriseError, match=f"at slew {slew} ns, load {load} pF: {axis} .* outside"):
        characterise.tail_ns(table(), SLEWS, LOADS, slew, load, "test")


def test_reference_window_refuses_a_table_without_its_fall():
    entry = table()
    del entry["slew_fall"]
    with pytest.raises(characterise.CharacteriseError, match="no fall delay and transition"):
        characterise.tail_ns(entry, SLEWS, LOADS, 0.6, 0.4, "test")


def test_reference_window_refuses_a_zero_transition():
    with pytest.raises(characterise.CharacteriseError, match="is unusable"):
        characterise.tail_ns(table(DELAY, scaled(TRANSITION, 0.0)), SLEWS, LOADS, 0.6, 0.4, "test")


# reference corners

@pytest.mark.parametrize("corner, reference", [(MISSION_SLOW_HOT, "slow_1p08V_125C"),
                                               (MISSION_FAST_HOT, "fast_1p32V_m40C")])
def test_reference_corner_by_models(corner, reference):
    assert arcdecks.reference_corner(corner).name == reference


@pytest.mark.parametrize("vdd, refused", [(1.08 + 0.5e-9, False), (1.08 + 2e-9, True), (1.08 - 2e-9, True),
                                          (1.2, True)], ids=["just inside", "just above", "just below", "typical"])
def test_reference_corner_refuses_another_vdd(vdd, refused):
    corner = kit.Corner("mission_slow_cold", "ss", vdd, -55.0)
    if refused:
        with pytest.raises(characterise.CharacteriseError, match="mission_slow_cold runs at .* slow_1p08V_125C"):
            arcdecks.reference_corner(corner)
    else:
        assert arcdecks.reference_corner(corner) == SLOW_KIT


def test_reference_corner_refuses_models_of_no_kit_corner():
    with pytest.raises(characterise.CharacteriseError, match="0 kit corners with the mos_sf models"):
        arcdecks.reference_corner(kit.Corner("mission_skew", "sf", 1.08, 25.0))


# windows of a cell's arc decks

def ramp_table(cell, scale):
    """Tables on the cell's own grid whose every point differs."""
    slew_count, load_count = len(arcdecks.slews(cell)), len(arcdecks.loads(cell))
    delay = [[scale * (0.02 * i + 0.05 * j + 0.01) for j in range(load_count)] for i in range(slew_count)]
    transition = [[scale * (0.01 * i + 0.03 * j + 0.02) for j in range(load_count)] for i in range(slew_count)]
    return delay, transition


def write_reference(build, cell, arcs, /, at=SLOW_KIT, slews=None, loads=None, **changes):
    folder = build / "nldm" / at.name
    folder.mkdir(parents=True, exist_ok=True)
    content = {"cell": cell.name, "corner": at.name,
               "slews": slews or arcdecks.slews(cell), "loads": loads or arcdecks.loads(cell),
               "arcs": arcs, "capacitance": {}, "leakage": [], **changes}
    (folder / f"{cell.name}.json").write_text(json.dumps(content))


def test_arc_windows_by_hand(tmp_path):
    write_reference(tmp_path, INV8, [table(*ramp_table(INV8, 1.0), fall_factor=0.9)])
    windows = characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)
    # slew 0.174 ns (ramp 0.29 ns), load index 5: delay 0.34 ns, transition 0.21 ns on the rising edge
    # 0.29 + 1.75 * (0.34 + 3 * 0.21) = 1.9875 ns, up to 1.99
    assert list(windows) == ["A-Y"]
    assert windows["A-Y"][4][5] == pytest.approx(1.99, abs=1e-12)
    assert len(windows["A-Y"]) == len(arcdecks.slews(INV8))
    assert all(len(row) == len(arcdecks.loads(INV8)) for row in windows["A-Y"])


def test_arc_windows_find_each_arc_by_its_side(tmp_path):
    arc_list = cells.arcs(NAND3)
    entries = [table(*ramp_table(NAND3, 1.0 + number), pin=arc.pin, side=arc.side)
               for number, arc in enumerate(arc_list)]
    write_reference(tmp_path, NAND3, entries)
    forward = characterise.arc_windows(tmp_path, NAND3, MISSION_SLOW_HOT)
    write_reference(tmp_path, NAND3, entries[::-1])
    backward = characterise.arc_windows(tmp_path, NAND3, MISSION_SLOW_HOT)
    assert forward == backward
    assert len({forward[arc.label][9][9] for arc in arc_list}) == len(arc_list)


def test_arc_windows_leave_a_kit_corner_alone(tmp_path):
    assert characterise.arc_windows(tmp_path, INV8, SLOW_KIT) is None


def test_arc_windows_missing_reference(tmp_path):
    write_reference(tmp_path, INV8, [table(*ramp_table(INV8, 1.0))], at=kit.corner("fast_1p32V_m40C"))
    with pytest.raises(characterise.CharacteriseError,
                       match=r"mission_slow_hot takes its windows from slow_1p08V_125C, but .* is missing; run "
                             r"`abvar nldm --corners slow_1p08V_125C` first"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)


@pytest.mark.parametrize("entries, found", [([], 0), ([table(pin="B")], 0), ([table(), table()], 2)],
                         ids=["no arc", "another pin", "twice"])
def test_arc_windows_need_exactly_one_table_an_arc(tmp_path, entries, found):
    write_reference(tmp_path, INV8, entries, slews=SLEWS, loads=LOADS)
    with pytest.raises(characterise.CharacteriseError, match=f"{found} tables for arc A-Y"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)


def test_arc_windows_refuse_a_point_outside_the_reference(tmp_path):
    # the reference grid stops at 1.2 ns where the cell's runs to 2.5074 ns
    write_reference(tmp_path, INV8, [table()], slews=[0.0186, 0.3, 1.2], loads=[0.001, 0.1, 2.4])
    with pytest.raises(characterise.CharacteriseError, match="at slew 1.263 ns, load 0.001 pF: slew .* outside"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)


@pytest.mark.parametrize("changes, message", [
    ({"cell": "sg13g2_buf_1"}, "names sg13g2_buf_1 at slow_1p08V_125C, not sg13g2_inv_8"),
    ({"corner": "typ_1p20V_25C"}, "names sg13g2_inv_8 at typ_1p20V_25C"),
    ({"arcs": {"A": 1}}, "'arcs' is not a list"),
])
def test_arc_windows_refuse_a_reference_of_something_else(tmp_path, changes, message):
    write_reference(tmp_path, INV8, [table(*ramp_table(INV8, 1.0))], **changes)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)


def test_arc_windows_refuse_a_garbled_reference(tmp_path):
    write_reference(tmp_path, INV8, [])
    path = tmp_path / "nldm" / SLOW_KIT.name / f"{INV8.name}.json"
    path.write_text('{"slews": [0.03,')
    with pytest.raises(characterise.CharacteriseError, match="cannot be read"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)
    path.write_text(json.dumps({"cell": INV8.name}))
    with pytest.raises(characterise.CharacteriseError, match="has no 'corner'"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)
    path.write_text("5")
    with pytest.raises(characterise.CharacteriseError, match="holds no table of results"):
        characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)


# order of the stage's runs

@pytest.fixture
def stage_stubs(monkeypatch):
    """The nldm stage with every run and table recorded, and no ngspice."""
    calls = []

    def build_jobs(build, cell_names, corners, transient):
        calls.append([corner.name for corner in corners])
        for corner in corners:
            if not arcdecks.is_kit_corner(corner):
                for name in cell_names:
                    characterise.reference_tables(build, cells.cell(name), corner)
        return []

    class Written:
        def __init__(self, cell, corner):
            self.content = {"cell": cell.name, "corner": corner.name, "slews": arcdecks.slews(cell),
                            "loads": arcdecks.loads(cell), "arcs": [table(*ramp_table(cell, 1.0))],
                            "capacitance": {}, "leakage": []}

        def to_json(self):
            return json.dumps(self.content)

    monkeypatch.setattr(characterise, "build_jobs", build_jobs)
    monkeypatch.setattr(characterise.spice, "run_jobs", lambda *args, **kwargs: {})
    monkeypatch.setattr(characterise, "collect", lambda build, cell, corner, results, jobs: Written(cell, corner))
    monkeypatch.setattr(characterise, "window_use", lambda *args: {"window": (0.5, "x"), "tail": (0.5, "x")})
    return calls


@pytest.mark.parametrize("names", [
    ["mission_slow_hot", "typ_1p20V_25C", "mission_fast_hot", "slow_1p08V_125C", "fast_1p32V_m40C"],
    ["slow_1p08V_125C", "fast_1p32V_m40C", "mission_fast_hot", "typ_1p20V_25C", "mission_slow_hot"],
], ids=["missions first", "kit first"])
def test_run_takes_the_kit_corners_first(tmp_path, stage_stubs, names):
    # the stubbed build_jobs reads each mission corner's reference, as the real one does
    corner_of = {corner.name: corner for corner in (*kit.KIT_CORNERS, MISSION_SLOW_HOT, MISSION_FAST_HOT)}
    written = characterise.run(tmp_path, [INV8.name], [corner_of[name] for name in names])
    kit_names = [name for name in names if name in corner_of and arcdecks.is_kit_corner(corner_of[name])]
    assert stage_stubs == [kit_names, [name for name in names if name not in kit_names]]
    assert len(written) == len(names)


def test_run_of_mission_corners_alone_needs_their_references(tmp_path, stage_stubs):
    with pytest.raises(characterise.CharacteriseError, match="takes its windows from slow_1p08V_125C"):
        characterise.run(tmp_path, [INV8.name], [MISSION_SLOW_HOT])
    assert stage_stubs == []
    write_reference(tmp_path, INV8, [table(*ramp_table(INV8, 1.0))])
    characterise.run(tmp_path, [INV8.name], [MISSION_SLOW_HOT])
    assert stage_stubs == [["mission_slow_hot"]]


def test_run_refuses_another_vdd_before_any_run(tmp_path, stage_stubs):
    corner = kit.Corner("mission_fast_hot", "ff", 1.2, 127.7)
    with pytest.raises(characterise.CharacteriseError, match="mission_fast_hot runs at 1.2 V"):
        characterise.run(tmp_path, [INV8.name], [kit.corner("fast_1p32V_m40C"), corner])
    assert stage_stubs == []


# how much of each window the corner's own tables need

def use_jobs(corner, windows):
    """Jobs of inv_8 on the 3 by 3 grid holding only the window times of each point."""
    jobs = {}
    for slew_index, row in enumerate(windows):
        points = [{"t_rise": 0.02e-9, "t_fall": (0.02 + window) * 1e-9} for window in row]
        name = arcdecks.arc_job_name(cells.arcs(INV8)[0], slew_index)
        jobs[("nldm", INV8.name, corner.name, name)] = types.SimpleNamespace(context={"points": points})
    return jobs


def use_result(entry):
    return characterise.CellResult(INV8.name, MISSION_SLOW_HOT.name, SLEWS, LOADS, [entry], {}, [])


def loose_windows(entry, tight=None):
    """Ramp and ten times the tail at every grid point, and 1.25 times it at `tight`."""
    ramps = [arcdecks.ramp_ns(slew) for slew in SLEWS]
    windows = []
    for i, slew in enumerate(SLEWS):
        row = []
        for j, load in enumerate(LOADS):
            margin = 1.25 if (i, j) == tight else 10.0
            row.append(ramps[i] + margin * characterise.tail_ns(entry, SLEWS, LOADS, slew, load, "test"))
        windows.append(row)
    return windows


@pytest.mark.parametrize("tight", [(0, 0), (2, 2)], ids=["first point", "last point"])
def test_window_use_finds_the_tightest_point(tight):
    entry = table()
    result = characterise.window_use(INV8, MISSION_SLOW_HOT, use_result(entry),
                                                  use_jobs(MISSION_SLOW_HOT, loose_windows(entry, tight)))
    slew, load = SLEWS[tight[0]], LOADS[tight[1]]
    # (0, 0): tail 0.01 + 3 * 0.02 = 0.07 ns, ramp 0.05 ns; (2, 2): tail 0.7 + 3 * 1.3 = 4.6 ns, ramp 2 ns
    tail = {(0, 0): 0.07, (2, 2): 4.6}[tight]
    ramp = arcdecks.ramp_ns(slew)
    assert result["tail"][0] == pytest.approx(0.8)
    assert result["tail"][1] == f"sg13g2_inv_8 A-Y, slew {slew} ns, load {load} pF"
    assert result["window"][0] == pytest.approx((ramp + tail) / (ramp + 1.25 * tail))
    assert result["window"][1] == result["tail"][1]


def test_window_use_refuses_a_window_within_the_ramp():
    entry = table()
    windows = loose_windows(entry)
    windows[1][2] = arcdecks.ramp_ns(SLEWS[1])
    with pytest.raises(characterise.CharacteriseError, match="ends within the ramp"):
        characterise.window_use(INV8, MISSION_SLOW_HOT, use_result(entry), use_jobs(MISSION_SLOW_HOT, windows))


def test_window_use_refuses_a_job_short_of_a_point():
    entry = table()
    windows = loose_windows(entry)
    windows[2] = windows[2][:2]
    with pytest.raises(ValueError):
        characterise.window_use(INV8, MISSION_SLOW_HOT, use_result(entry), use_jobs(MISSION_SLOW_HOT, windows))


def test_build_jobs_take_reference_windows_at_mission_corners_only(tmp_path):
    (tmp_path / "extracted").mkdir()
    netlist = BUILD / "extracted" / f"{INV8.name}.spice"
    assert netlist.is_file(), f"{netlist} missing, run `abvar extract` first"
    (tmp_path / "extracted" / netlist.name).write_text(netlist.read_text())
    write_reference(tmp_path, INV8, [table(*ramp_table(INV8, 1.0))])
    windows = characterise.arc_windows(tmp_path, INV8, MISSION_SLOW_HOT)["A-Y"]
    jobs = characterise.build_jobs(tmp_path, [INV8.name], [SLOW_KIT, MISSION_SLOW_HOT], spice.TRANSIENT)

    load_list = arcdecks.loads(INV8)
    pincap_load = round(INV8.max_capacitance * characterise.PINCAP_LOAD_FRACTION, 6)
    names = [f"A-Y-s{index}" for index in range(10)] + ["leakage", "pincap"]
    assert [(job.corner, job.name) for job in jobs] == [(corner.name, name) for corner in (SLOW_KIT, MISSION_SLOW_HOT)
                                                        for name in names]
    for job in jobs:
        corner = SLOW_KIT if job.corner == SLOW_KIT.name else MISSION_SLOW_HOT
        if job.name == "leakage":
            continue
        if job.name == "pincap":
            found = job.context["t_fall"] - job.context["t_rise"]
            expected = arcdecks.settle_ns(INV8, corner, characterise.PINCAP_SLEW_NS, pincap_load)
            assert found == pytest.approx(expected * 1e-9, rel=1e-12)
            continue
        slew_index = int(job.name.rsplit("-s", 1)[1])
        found = [(point["t_fall"] - point["t_rise"]) * 1e9 for point in job.context["points"]]
        if corner is SLOW_KIT:
            slew = arcdecks.slews(INV8)[slew_index]
            expected = [arcdecks.settle_ns(INV8, corner, slew, load) for load in load_list]
        else:
            expected = windows[slew_index]
        assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value, rounded", [
    (0.12, 0.12),                 # on a 10 ps mark
    (0.12 + 1e-6, 0.13),          # 1 fs past it
    (0.12 + 1e-9, 0.12),          # below the rounding to 1e-8 ns, noise stays on the mark
    (0.1 + 0.2, 0.30),            # 0.30000000000000004 in floating point stays on its mark
    (0.001, 0.01),
])
def test_windows_round_up_to_10_ps(value, rounded):
    assert arcdecks.up_to_10ps(value) == pytest.approx(rounded, abs=1e-12)


# pin capacitance

TYP = kit.corner("typ_1p20V_25C")


def sides_of(cases):
    return [(case["pin"], case["label"]) for case in cases]


def test_pin_capacitance_runs_in_the_states_that_switch_the_output():
    cases = characterise.pincap_cases(NAND3, TYP, 1e-9, 3e-9, 0.29e-9)
    assert sides_of(cases) == [("A", "B&C"), ("B", "A&C"), ("C", "A&B")]
    nor2b = characterise.pincap_cases(cells.cell("sg13g2_nor2b_1"), TYP, 1e-9, 3e-9, 0.29e-9)
    assert sides_of(nor2b) == [("A", "B_N"), ("B_N", "!A")]
    xor2 = characterise.pincap_cases(cells.cell("sg13g2_xor2_1"), TYP, 1e-9, 3e-9, 0.29e-9)
    assert sides_of(xor2) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]


def test_pin_capacitance_sources_hold_the_side_state():
    case = characterise.pincap_cases(NAND3, TYP, 1e-9, 3e-9, 0.29e-9)[0]
    sources = dict(case["sources"])
    assert sources["B"] == sources["C"] == arcdecks.pwl((0, 1), (VDD, VDD))
    assert sources["A"] == arcdecks.pwl((0, 1e-9, 1.29e-9, 3e-9, 3.29e-9), (0, 0, VDD, VDD, 0))


def test_pin_capacitance_deck_integrates_to_the_output_crossing_or_the_ramp_end(tmp_path):
    plan = characterise.pincap_plan(NAND3, TYP)
    context = {"cell": NAND3.name, "corner": TYP.name, "mos_lib": "models.lib", "section": "mos_tt",
               "netlist": "cell.spice", "ports": ["Y", "A", "B", "C", "VDD", "VSS"], "temp": 25, "vdd": VDD,
               "output": "Y", "options": "", "step": 1e-12, "max_step": 1e-11, "inputs": NAND3.inputs, **plan}
    deck = spice.render("pincap.sp", **context)
    for number in range(3):
        for edge, start in (("rise", plan["t_rise"]), ("fall", plan["t_fall"])):
            assert f"meas tran tout_{edge}_{number} when v(Y)=0.6 cross=1 td={start:.6g}" in deck
            block = deck.split(f"tout_{edge}_{number} when")[1]
            assert block.split("\n")[1] == f"let qend = {start + plan['ramp']:.6g}"
            assert f"meas tran qin_{edge}_{number} integ i(V{'ABC'[number]}) from={start:.6g} to=$&qend" in block


CAP_CASES = [{"pin": "A", "label": "!B"}, {"pin": "A", "label": "B"}, {"pin": "B", "label": "A"}]


def charges(pairs):
    values = {}
    for index, (rise, fall) in enumerate(pairs):
        values[f"qin_rise_{index}"] = -rise * VDD * 1e-12
        values[f"qin_fall_{index}"] = fall * VDD * 1e-12
    return values


@pytest.mark.parametrize("order", [(0.0031, 0.0025), (0.0025, 0.0031)])
def test_pin_capacitance_is_the_mean_over_the_states_and_its_range_their_ends(order):
    low, high = sorted(order)
    pairs = [(order[0], order[1] + 0.0001), (order[1], order[0] + 0.0001), (0.002, 0.0021)]
    found = characterise.pin_capacitances(CAP_CASES, charges(pairs), VDD, "here")
    assert found["A"]["rise"] == pytest.approx((low + high) / 2)
    assert found["A"]["rise_range"] == pytest.approx([low, high])
    assert found["A"]["fall_range"] == pytest.approx([low + 0.0001, high + 0.0001])
    assert found["B"]["rise_range"] == pytest.approx([0.002, 0.002])


@pytest.mark.parametrize("pairs", [[(0.003, 0.003), (0.0, 0.003), (0.002, 0.002)],
                                   [(0.003, 0.003), (0.003, -1e-9), (0.002, 0.002)]])
def test_pin_capacitance_refuses_a_charge_that_is_not_positive(pairs):
    with pytest.raises(characterise.CharacteriseError, match="not positive with B"):
        characterise.pin_capacitances(CAP_CASES, charges(pairs), VDD, "here")


def test_pin_capacitance_refuses_a_missing_charge():
    values = charges([(0.003, 0.003), (0.003, 0.003), (0.002, 0.002)])
    del values["qin_fall_2"]
    with pytest.raises(characterise.CharacteriseError, match="no input charge of pin B with A"):
        characterise.pin_capacitances(CAP_CASES, values, VDD, "here")
