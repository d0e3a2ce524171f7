"""Pin capacitance, leakage and internal energy against plain ngspice runs of our own."""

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


def netlist(name=CELL.name):
    path = BUILD / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} missing, run `abvar extract` first"
    assert f".subckt {name} " in path.read_text()
    return path


def run_hand(folder, deck):
    return direct.run_deck(folder, deck)


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def crossing(time, voltage, level, after):
    """First time after `after` at which a waveform crosses `level`, by linear interpolation."""
    inside = time > after
    t, v = time[inside], voltage[inside]
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0][0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def hand_input_charge(folder, cell_lines, pin, sides, t_rise, t_fall, t_end, output=None):
    """Charge through the pin's source over each edge, to the output's 50% crossing or the ramp's end."""
    ramp = 0.174e-9 / 0.6
    held = "\n".join(f"V{name} {name} 0 {level}" for name, level in sides.items())
    saved = f"i(V{pin})" + (f" v({output})" if output else "")
    deck = f"""* hand pin capacitance
.lib "{kit.mos_lib()}" mos_tt
.include "{netlist()}"
.include "{netlist('sg13g2_nand3_1')}"
.temp 25
VVDD VDD 0 1.2
VVSS VSS 0 0
V{pin} {pin} 0 PWL(0 0 {t_rise:.6g} 0 {t_rise + ramp:.6g} 1.2 {t_fall:.6g} 1.2 {t_fall + ramp:.6g} 0)
{held}
{cell_lines}
.control
set wr_singlescale
set wr_vecnames
tran 1p {t_end:.6g} 0 1p
wrdata hand.dat {saved}
.endc
.end
"""
    run_hand(folder, deck)
    data = np.loadtxt(folder / "hand.dat", skiprows=1)
    assert data[-1, 0] == pytest.approx(t_end, rel=1e-6)
    time, current = data[:, 0], data[:, 1]
    ends = []
    for start in (t_rise, t_fall):
        end = start + ramp
        if output:
            end = max(end, crossing(time, data[:, 2], 0.6, start))
        ends.append(end)
    return charge(time, current, t_rise, ends[0]), charge(time, current, t_fall, ends[1])


def test_hand_method_on_plain_capacitor(tmp_path):
    rise, fall = hand_input_charge(tmp_path / "hand", "C1 A 0 10f", "A", {}, 20e-12, 3e-9, 6e-9)
    assert -rise / 1.2 == pytest.approx(10e-15, rel=0.01)
    assert fall / 1.2 == pytest.approx(10e-15, rel=0.01)


def test_hand_window_ends_at_the_output_crossing(tmp_path):
    # A 10 fF pin coupled by 1 fF to an output that moves after each ramp and crosses 0.6 V at
    # 0.8 and 3.8 ns. Up to each crossing the source delivers (10 + 1 + 0.5 fF) times 1.2 V,
    # where the ramp's end alone gives 11 fF and the whole window 12 fF.
    lines = "C1 A 0 10f\nC2 A Y 1f\nVY Y 0 PWL(0 1.2 0.6n 1.2 1n 0 3.6n 0 4n 1.2)"
    rise, fall = hand_input_charge(tmp_path / "hand", lines, "A", {}, 20e-12, 3e-9, 6e-9, output="Y")
    assert -rise / 1.2 == pytest.approx(11.5e-15, rel=0.005)
    assert fall / 1.2 == pytest.approx(11.5e-15, rel=0.005)


@pytest.mark.parametrize("cell_name, pin, sides", [("sg13g2_inv_8", "A", {}),
                                                   ("sg13g2_nand3_1", "A", {"B": 1.2, "C": 1.2})],
                         ids=["inv_8", "nand3_1 A with B and C high"])
def test_pin_capacitance_against_hand(tmp_path, cell_name, pin, sides):
    cell = cells.cell(cell_name)
    job, cases = characterise.pincap_job(BUILD, cell, TYP, spice.TRANSIENT)
    index = [case["pin"] for case in cases].index(pin)
    assert cases[index]["label"] == (cells.condition({name: 1 for name in sides}) or "no side input")
    values = spice.run_job(job, tmp_path / "product")
    product_rise = -values[f"qin_rise_{index}"] / TYP.vdd
    product_fall = values[f"qin_fall_{index}"] / TYP.vdd

    context = job.context
    ports = " ".join(context["ports"])
    cell_lines = f"XDUT {ports} {cell.name}\nCL {cell.output} 0 {context['load']:.6g}"
    rise, fall = hand_input_charge(tmp_path / "hand", cell_lines, pin, sides, context["t_rise"], context["t_fall"],
                                   context["t_end"], output=cell.output)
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


def test_pin_capacitance_past_the_ramp_hardly_depends_on_the_load(tmp_path, monkeypatch):
    # nand3_1 A rising with B and C high: its output crosses 50% after the ramp has ended at both
    # loads, so the charge up to the crossing holds the same share of the Miller charge
    cell = cells.cell("sg13g2_nand3_1")
    found = []
    for fraction in (0.13, 0.04):
        monkeypatch.setattr(characterise, "PINCAP_LOAD_FRACTION", fraction)
        job, cases = characterise.pincap_job(BUILD, cell, TYP, spice.TRANSIENT)
        values = spice.run_job(job, tmp_path / f"load{fraction}")
        assert values["tout_rise_0"] > job.context["t_rise"] + job.context["ramp"]
        found.append(-values["qin_rise_0"] / TYP.vdd)
    assert found[1] == pytest.approx(found[0], rel=0.01)


def test_pin_capacitance_window_ends_at_the_ramp_when_the_output_crosses_first(tmp_path, monkeypatch):
    # at 4% of the largest load nand3_1's output rises past 50% before A's falling ramp ends, so
    # that edge is taken to the ramp's end, and the rising edge to the crossing
    cell = cells.cell("sg13g2_nand3_1")
    monkeypatch.setattr(characterise, "PINCAP_LOAD_FRACTION", 0.04)
    job, cases = characterise.pincap_job(BUILD, cell, TYP, spice.TRANSIENT)
    values = spice.run_job(job, tmp_path / "product")
    context = job.context
    assert values["tout_fall_0"] < context["t_fall"] + context["ramp"]
    assert values["tout_rise_0"] > context["t_rise"] + context["ramp"]

    cell_lines = f"XDUT {' '.join(context['ports'])} {cell.name}\nCL Y 0 {context['load']:.6g}"
    rise, fall = hand_input_charge(tmp_path / "hand", cell_lines, "A", {"B": 1.2, "C": 1.2}, context["t_rise"],
                                   context["t_fall"], context["t_end"], output="Y")
    assert -values["qin_rise_0"] == pytest.approx(-rise, rel=CAP_TOLERANCE)
    assert values["qin_fall_0"] == pytest.approx(fall, rel=CAP_TOLERANCE)
