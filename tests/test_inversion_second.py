"""The two slow mission corners against a plain ngspice deck of our own at each end of the temperature span.

inv_8 falls more slowly at the cold end than at the hot one at Vdd min (temperature inversion),
so a slow corner built at the other case's temperature fails here.
"""

import json
import re
from pathlib import Path

import pytest

import direct

from abvar import cells, corners, kit, libtables

BUILD = Path(__file__).parent.parent / "build"
CELL = cells.cell("sg13g2_inv_8")

# a grid point of the inv_8 tables next to the review's 0.174 ns and 100 fF
SLEW_NS = 0.174
LOAD_PF = 0.108

# The plain deck takes its own 1 ps step, so it may differ from the tables a little. The two
# ends differ by about 8%, so a swapped pair misses by far more than this.
TOLERANCE = 0.01


def thermal_case(case):
    """Vdd and Tj of one case straight from the thermal stage's result, rounded as the corners are."""
    path = BUILD / "thermal.json"
    assert path.is_file(), f"{path} missing (run `abvar thermal`)"
    entry = json.loads(path.read_text())[case]
    return entry["vdd"], round(entry["tj"], 1)


def hand_fall_delay(folder, vdd, temp):
    """Input rise at 50% to output fall at 50%, straight ramp of SLEW_NS from 20 to 80%."""
    netlist = BUILD / "extracted" / f"{CELL.name}.spice"
    assert netlist.is_file(), f"{netlist} missing (run `abvar extract`)"
    ramp = SLEW_NS / 0.6 * 1e-9
    start = 0.2e-9
    deck = f"""* inv_8 falling output at one end of the span
.lib "{kit.mos_lib()}" mos_ss
.include "{netlist}"
.temp {temp}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd})
X1 Y A VDD VSS {CELL.name}
CL Y 0 {LOAD_PF}p
.control
tran 1p 4n 0 1p
meas tran fall_delay TRIG v(A) VAL={vdd / 2} RISE=1 TARG v(Y) VAL={vdd / 2} FALL=1
.endc
.end
"""
    output = direct.run_deck(folder, deck)
    found = re.search(r"^fall_delay\s*=\s*([-+0-9.eE]+)", output, re.M)
    assert found, f"no fall_delay in the ngspice output:\n{output}"
    return float(found.group(1)) * 1e9


def table_value(corner_name):
    path = BUILD / "lib" / f"{corners.library_name(corner_name)}.lib"
    library = libtables.Library(path)
    table = library.tables(CELL.name, "A", "Y")["cell_fall"]
    assert SLEW_NS in table.index_1 and LOAD_PF in table.index_2, f"{path}: the point is off the inv_8 grid"
    return table.at(SLEW_NS, LOAD_PF)


def test_slow_corners_match_the_plain_deck_at_their_own_end(tmp_path):
    found = {}
    for case in ("slow_cold", "slow_hot"):
        vdd, temp = thermal_case(case)
        assert vdd == pytest.approx(1.08), f"{case} case at {vdd} V, not Vdd min"
        found[case] = (hand_fall_delay(tmp_path / case, vdd, temp), table_value(corners.MISSION[case]), temp)

    (cold_direct, _, _), (hot_direct, _, _) = found["slow_cold"], found["slow_hot"]
    assert abs(cold_direct / hot_direct - 1) > 4 * TOLERANCE, (
        f"the plain deck gives {cold_direct:.5f} ns cold and {hot_direct:.5f} ns hot, too close to tell the ends apart")

    for case, (direct_ns, table_ns, temp) in found.items():
        assert abs(table_ns / direct_ns - 1) <= TOLERANCE, (
            f"{corners.MISSION[case]} cell_fall of inv_8 at {SLEW_NS} ns, {LOAD_PF} pF is {table_ns:.5f} ns, "
            f"the direct deck gives {direct_ns:.5f} ns at {temp} C")
