"""A fitted delay and an energy per toggle against plain ngspice runs of our own."""

from pathlib import Path

import numpy as np
import pytest

import direct

from abvar import alpha_power, arcdecks, cells, kit, laws, power, spice

BUILD = Path(__file__).parent.parent / "build"


def netlist(cell):
    path = BUILD / "extracted" / f"{cell.name}.spice"
    assert path.is_file(), f"{path} missing, run `abvar extract` first"
    return path


# Fitted delay at a point the fit never saw: nor2b_1 pin A falling with B_N high, so Y rises.
# Rise and fall differ by 1.6 times there, so a swapped edge fails as well as a factor of 2.

def test_fitted_delay_against_direct_run(tmp_path):
    cell = cells.cell("sg13g2_nor2b_1")
    assert (BUILD / "alpha_power.json").is_file(), "run `abvar fit` first"
    models = laws.read_fit(BUILD)
    entry = models.arcs["sg13g2_nor2b_1/A-Y-B_N1/rise/typical"]
    vdd, temp = 1.15, 100.0
    assert vdd in laws.UNSEEN_VDD and temp in laws.UNSEEN_TEMP
    fitted = laws.delay(entry, vdd, temp).seconds

    slew, load = laws.typical_point(cell)
    assert (slew, load) == (entry["slew_ns"], entry["load_pf"])
    ramp = slew / 0.6 * 1e-9
    deck = f"""* hand delay of nor2b_1 A to Y, Y rising
.lib "{kit.mos_lib()}" mos_tt
.include "{netlist(cell)}"
.temp {temp}
.option reltol=1e-4
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VB B_N 0 {vdd}
VA A 0 PWL(0 {vdd} 100p {vdd} {100e-12 + ramp:.6g} 0)
XDUT Y A B_N VDD VSS {cell.name}
CL Y 0 {load}p
.control
tran 0.5p 2.5n 0 0.5p
meas tran delay trig v(A) val={vdd / 2} fall=1 targ v(Y) val={vdd / 2} rise=1
.endc
.end
"""
    log = direct.run_deck(tmp_path / "hand", deck)
    measured = float(spice.parse_measures(log, ("delay",))["delay"])

    assert 100e-12 < measured < 500e-12
    assert fitted == pytest.approx(measured, rel=alpha_power.RELATIVE_LIMIT)


# Energy per toggle of inv_8 at 1.2 V and 40 C: C·Vdd² of its load and wire, plus the internal
# energy of both edges measured here, halved. The load's part is most of it, so a dropped load or
# a missing half fails.

def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def test_energy_per_toggle_against_direct_run(tmp_path):
    cell = cells.cell("sg13g2_inv_8")
    corner = laws.condition(1.2, 40.0)
    arc = power.energy_arcs(cell)[0]
    job = power.energy_job(BUILD, cell, corner, arc, 0.005, spice.TRANSIENT)
    values = spice.run_job(job, tmp_path / "product")
    point = job.context["points"][0]
    edges = arcdecks.arc_point_values(values, point, 0, corner.vdd, "fall")
    product = power.toggle_energy(edges, point["load"], corner.vdd)

    load = point["load"]
    assert load == pytest.approx((0.1872 + 0.005) * 1e-12)
    deck = f"""* hand supply charge of inv_8
.lib "{kit.mos_lib()}" mos_tt
.include "{netlist(cell)}"
.temp 40
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL({point["pwl"]})
XDUT Y A VDD VSS {cell.name}
CL Y 0 {load:.6g}
.control
set wr_singlescale
set wr_vecnames
tran 1p {point["t_stop"]:.6g} 0 1p
wrdata hand.dat i(VVDD) v(Y)
.endc
.end
"""
    direct.run_deck(tmp_path / "hand", deck)
    data = np.loadtxt(tmp_path / "hand" / "hand.dat", skiprows=1)
    time, current, output = data[:, 0], data[:, 1], data[:, 2]
    assert output[np.searchsorted(time, point["t_fall"]) - 1] < 0.012
    assert output[-1] > 1.188

    # input rises in the first window (Y falls), falls in the second (Y rises and charges the load)
    leak_start, leak_middle, leak_end = (-np.interp(at, time, current)
                                         for at in (point["t_rise"], point["t_fall"], point["t_end"]))
    width = point["t_fall"] - point["t_rise"]
    fall_internal = -1.2 * charge(time, current, point["t_rise"], point["t_fall"]) \
        - 1.2 * 0.5 * (leak_start + leak_middle) * width
    load_energy = load * 1.2 ** 2
    rise_internal = -1.2 * charge(time, current, point["t_fall"], point["t_end"]) \
        - 1.2 * 0.5 * (leak_middle + leak_end) * width - load_energy
    hand = 0.5 * (load_energy + rise_internal + fall_internal)

    assert load_energy > hand
    assert product == pytest.approx(hand, rel=0.02)
