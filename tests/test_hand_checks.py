"""Pin capacitance, leakage and internal energy of sg13g2_inv_8 against plain ngspice runs of our own."""

import re
from pathlib import Path

import numpy as np
import pytest

import direct

from abvar import arcdecks, cells, characterise, kit, spice

BUILD = Path(__file__).parent.parent / "build"
CELL = cells.cell("sg13g2_inv_8")
TYP = kit.corner("typ_1p20V_25C")

# The hand runs use their own step and integrator, so allow 2% on capacitance.
# Leakage comes from the same operating point both ways, so 1% is plenty.
CAP_TOLERANCE = 0.02
LEAKAGE_TOLERANCE = 0.01


def netlist():
    path = BUILD / "extracted" / f"{CELL.name}.spice"
    assert path.is_file(), f"{path} missing, run `abvar extract` first"
    assert f".subckt {CELL.name} Y A VDD VSS" in path.read_text()
    return path


def run_hand(folder, deck):
    return direct.run_deck(folder, deck)


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def hand_input_charge(folder, load_line, t_rise, t_fall, t_end):
    ramp = 0.174e-9 / 0.6
    deck = f"""* hand pin capacitance
.lib "{kit.mos_lib()}" mos_tt
.include "{netlist()}"
.temp 25
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL(0 0 {t_rise:.6g} 0 {t_rise + ramp:.6g} 1.2 {t_fall:.6g} 1.2 {t_fall + ramp:.6g} 0)
{load_line}
.control
set wr_singlescale
set wr_vecnames
tran 1p {t_end:.6g} 0 1p
wrdata hand.dat i(VA)
.endc
.end
"""
    run_hand(folder, deck)
    data = np.loadtxt(folder / "hand.dat", skiprows=1)
    assert data[-1, 0] == pytest.approx(t_end, rel=1e-6)
    return charge(data[:, 0], data[:, 1], t_rise, t_fall), charge(data[:, 0], data[:, 1], t_fall, t_end)


def test_hand_method_on_plain_capacitor(tmp_path):
    rise, fall = hand_input_charge(tmp_path / "hand", "C1 A 0 10f", 20e-12, 3e-9, 6e-9)
    assert -rise / 1.2 == pytest.approx(10e-15, rel=0.01)
    assert fall / 1.2 == pytest.approx(10e-15, rel=0.01)


def test_pin_capacitance_against_hand(tmp_path):
    job, cases = characterise.pincap_job(BUILD, CELL, TYP, spice.TRANSIENT)
    assert [case["pin"] for case in cases] == ["A"]
    values = spice.run_job(job, tmp_path / "product")
    product_rise = -values["qin_rise_0"] / TYP.vdd
    product_fall = values["qin_fall_0"] / TYP.vdd

    context = job.context
    load_line = f"XDUT Y A VDD VSS {CELL.name}\nCL Y 0 {context['load']:.6g}"
    rise, fall = hand_input_charge(tmp_path / "hand", load_line, context["t_rise"], context["t_fall"],
                                   context["t_end"])
    assert product_rise == pytest.approx(-rise / 1.2, rel=CAP_TOLERANCE)
    assert product_fall == pytest.approx(fall / 1.2, rel=CAP_TOLERANCE)
    assert 1e-15 < product_rise < 100e-15


def test_leakage_against_hand(tmp_path):
    job = arcdecks.leakage_job(BUILD, CELL, TYP, spice.TRANSIENT)
    values = spice.run_job(job, tmp_path / "product")

    deck = f"""* hand leakage with A high
.lib "{kit.mos_lib()}" mos_tt
.include "{netlist()}"
.temp 25
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 1.2
XDUT Y A VDD VSS {CELL.name}
.control
op
print i(VVDD) i(VA) v(Y)
.endc
.end
"""
    log = run_hand(tmp_path / "hand", deck)
    printed = dict(re.findall(r"^(i\(\w+\)|v\(\w+\))\s*=\s*(\S+)", log, re.M))
    assert float(printed["v(y)"]) < 0.01
    power = -1.2 * (float(printed["i(vvdd)"]) + float(printed["i(va)"]))

    assert power > 0
    assert values["power_1"] == pytest.approx(power, rel=LEAKAGE_TOLERANCE)


# The fall_power of inv_8 is below zero at short slews. A rising input pushes the charge of the
# pmos gate capacitance back into VDD, and at short slews that outweighs the short-circuit charge.
# The second run holds the cell's eight pmos alone, source and bulk on VDD and drain on its own
# source, and gives that charge. It was 88% of the cell's returned charge when this was written.
GATE_SHARE = (0.75, 1.0)


def pmos_lines():
    lines = [line for line in netlist().read_text().splitlines() if " sg13_lv_pmos " in line]
    assert len(lines) == 8
    devices = []
    for line in lines:
        name, first, gate, second, bulk, *rest = line.split()
        assert gate == "A" and bulk == "VDD" and {first, second} == {"Y", "VDD"}
        devices.append(" ".join([f"XP{name[1:]}", "VD", "A", "VDD", "VDD", *rest]))
    return "\n".join(devices)


def test_negative_fall_energy_is_gate_charge(tmp_path):
    slew = arcdecks.SLEWS_NS[0]
    load = 0.001
    arc = cells.arcs(CELL)[0]
    job = arcdecks.arc_job(BUILD, CELL, TYP, arc, slew, spice.TRANSIENT, "energy", load_list=[load])
    values = spice.run_job(job, tmp_path / "product")
    point = job.context["points"][0]
    edges = arcdecks.arc_point_values(values, point, 0, TYP.vdd, "rise" if arc.positive else "fall")
    fall = edges["fall"]["energy"]
    rise = edges["rise"]["energy"]

    deck = f"""* hand gate charge of the inv_8 pmos
.lib "{kit.mos_lib()}" mos_tt
.temp 25
VVDD VDD 0 1.2
VVD VD 0 1.2
VA A 0 PWL({point["pwl"]})
{pmos_lines()}
.control
set wr_singlescale
set wr_vecnames
tran 1p {point["t_end"]:.6g} 0 1p
wrdata hand.dat i(VVDD)
.endc
.end
"""
    run_hand(tmp_path / "hand", deck)
    data = np.loadtxt(tmp_path / "hand" / "hand.dat", skiprows=1)
    returned = charge(data[:, 0], data[:, 1], point["t_rise"], point["t_fall"])
    gate_energy = 1.2 * returned

    assert returned > 0
    assert fall < 0
    assert GATE_SHARE[0] < gate_energy / -fall < GATE_SHARE[1]

    # the same charge is drawn again when the input falls, so it sits in rise_power too
    assert rise - gate_energy > 0
    assert abs(fall + gate_energy) < 0.1 * (rise - gate_energy)
