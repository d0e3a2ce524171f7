"""Tests of the power stage's arithmetic, its result file and the loop's model."""

import json

import pytest

from abvar import arcdecks, cells, laws, power, spice, thermal

BUILD = "build"
NAND3 = cells.cell("sg13g2_nand3_1")
MUX2 = cells.cell("sg13g2_mux2_1")


# arcs and jobs

def test_energy_arcs_one_per_pin():
    assert [arc.pin for arc in power.energy_arcs(NAND3)] == ["A", "B", "C"]
    assert [arc.pin for arc in power.energy_arcs(MUX2)] == ["A0", "A1", "S"]
    first_of_each = {}
    for arc in cells.arcs(MUX2):
        first_of_each.setdefault(arc.pin, arc)
    assert power.energy_arcs(MUX2) == list(first_of_each.values())


def test_energy_load_adds_wire():
    # nand3_1: middle load 23.4 fF plus a 5 fF wire
    assert power.energy_load(NAND3, 0.005) == pytest.approx(0.0284)
    job = power.energy_job(BUILD, NAND3, laws.condition(1.1, 120.0), cells.arcs(NAND3)[0], 0.005,
                           spice.TRANSIENT)
    assert job.context["points"][0]["load"] == pytest.approx(28.4e-15)
    assert job.stage == "power" and job.context["section"] == "mos_tt"


def test_ci_power_job_count():
    # energy at 35 training conditions for each pin, leakage at all 55 conditions
    jobs = power.build_jobs(BUILD, cells.FULL, 0.005, spice.TRANSIENT)
    pins = sum(len(power.energy_arcs(cells.cell(name))) for name in cells.FULL)
    assert pins == 16
    assert len(jobs) == 16 * 35 + 8 * 55


# energy per toggle

def test_toggle_energy_includes_load():
    # 28.4 fF at 1.1 V is 34.364 fJ on the rising edge; (34.364 + 2 + 3) / 2 = 19.682 fJ
    edges = {"rise": {"energy": 2e-15}, "fall": {"energy": 3e-15}}
    assert power.toggle_energy(edges, 28.4e-15, 1.1) == pytest.approx(19.682e-15, rel=1e-9)


def test_toggle_energy_negative_fall_part():
    edges = {"rise": {"energy": 26.6e-15}, "fall": {"energy": -6.9e-15}}
    assert power.toggle_energy(edges, 1e-15, 1.2) == pytest.approx((26.6 + 1.44 - 6.9) / 2 * 1e-15)


# leakage

def test_leakage_current_is_state_mean_over_vdd():
    corner = laws.condition(1.2, 40.0)
    inv = cells.cell("sg13g2_inv_8")
    values = {"power_0": 300e-12, "out_0": 1.2, "power_1": 600e-12, "out_1": 0.0}
    assert power.leakage_current(inv, corner, values) == pytest.approx(450e-12 / 1.2)


def test_leakage_current_refuses_wrong_state():
    corner = laws.condition(1.2, 40.0)
    inv = cells.cell("sg13g2_inv_8")
    values = {"power_0": 300e-12, "out_0": 0.0, "power_1": 600e-12, "out_1": 0.0}
    with pytest.raises(arcdecks.CharacteriseError, match="function gives 1"):
        power.leakage_current(inv, corner, values)


# result file and model

def energy_table():
    # every entry differs: 1 fJ per 0.1 V row step plus 0.01 fJ per column
    return [[(10 + row + 0.01 * column) * 1e-15 for column in range(len(laws.TRAIN_TEMP))]
            for row in range(len(laws.TRAIN_VDD))]


def write_power(tmp_path, **changes):
    result = {
        "command": "test", "date": "2026-12-20", "section": "mos_tt", "wire_load_pf": 0.005,
        "cells": {"sg13g2_nand3_1": {
            "pins": ["A-Y-B1C1"], "slew_ns": 0.174, "load_pf": 0.0284,
            "energy": {"vdd": list(laws.TRAIN_VDD), "temp": list(laws.TRAIN_TEMP), "joules": energy_table()},
            "leakage": {"fit": {"i0": 1e-9, "n": 1.5, "eta": 0.1, "vth0": 0.43, "k": 0.0008, "floor": 1e-11, "floor_slope": 0.25}},
        }},
    }
    result.update(changes)
    (tmp_path / "power.json").write_text(json.dumps(result))
    return result


def test_model_energy_interpolates_off_grid(tmp_path):
    write_power(tmp_path)
    model = thermal.Model(thermal.read_power(tmp_path), delays=None)
    # 1.08 V: 80% of the way from row 0 to row 1; 85 C: an eighth of the way from 80 to 120 C
    assert model.energy("sg13g2_nand3_1", 1.08, 85.0) == pytest.approx((10.8 + 0.01 * (4 + 0.125)) * 1e-15)
    # last interval of both axes
    assert model.energy("sg13g2_nand3_1", 1.35, 150.0) == pytest.approx((13.5 + 0.01 * 5.75) * 1e-15)
    assert model.energy("sg13g2_nand3_1", 1.4, 160.0) == pytest.approx(14.06e-15)


@pytest.mark.parametrize("vdd, temp", [(0.99, 25.0), (1.41, 25.0), (1.2, -60.01), (1.2, 160.01)])
def test_model_energy_refuses_outside(tmp_path, vdd, temp):
    write_power(tmp_path)
    model = thermal.Model(thermal.read_power(tmp_path), delays=None)
    with pytest.raises(thermal.ThermalError, match="outside the table"):
        model.energy("sg13g2_nand3_1", vdd, temp)


def test_model_cell_without_power(tmp_path):
    write_power(tmp_path)
    model = thermal.Model(thermal.read_power(tmp_path), delays=None)
    assert model.cells == {"sg13g2_nand3_1"}
    with pytest.raises(thermal.ThermalError, match="no power data for sg13g2_xor2_1"):
        model.energy("sg13g2_xor2_1", 1.2, 25.0)


def test_read_missing(tmp_path):
    with pytest.raises(thermal.ThermalError, match="missing"):
        thermal.read_power(tmp_path)


def test_read_garbled(tmp_path):
    (tmp_path / "power.json").write_text('{"cells": {')
    with pytest.raises(thermal.ThermalError, match="not readable JSON"):
        thermal.read_power(tmp_path)


def test_read_short_table(tmp_path):
    result = write_power(tmp_path)
    result["cells"]["sg13g2_nand3_1"]["energy"]["joules"].pop()
    (tmp_path / "power.json").write_text(json.dumps(result))
    with pytest.raises(thermal.ThermalError, match="does not match its axes"):
        thermal.read_power(tmp_path)


def test_read_missing_field(tmp_path):
    result = write_power(tmp_path)
    del result["cells"]["sg13g2_nand3_1"]["leakage"]
    (tmp_path / "power.json").write_text(json.dumps(result))
    with pytest.raises(thermal.ThermalError, match="lacks a field"):
        thermal.read_power(tmp_path)


def test_read_no_cell(tmp_path):
    write_power(tmp_path, cells={})
    with pytest.raises(thermal.ThermalError, match="holds no cell"):
        thermal.read_power(tmp_path)


@pytest.mark.parametrize("wire", [float("nan"), -0.001])
def test_read_garbled_wire_load(tmp_path, wire):
    write_power(tmp_path, wire_load_pf=wire)
    with pytest.raises(thermal.ThermalError, match="wire load"):
        thermal.read_power(tmp_path)


def test_model_refuses_other_wire_load(tmp_path):
    write_power(tmp_path)

    class Mission:
        wire_load = 6e-15

    with pytest.raises(thermal.ThermalError, match="0.005 pF wire load, the mission gives 0.006 pF"):
        thermal.load_model(tmp_path, Mission())


# report

def report_cell(fit_changes):
    fit = {"i0": 1e-6, "n": 1.8, "eta": 0.05, "vth0": 0.43, "k": 0.0008, "floor": 2e-11, "floor_slope": 0.23,
           "on_bound": []}
    fit.update(fit_changes)
    worst = {"vdd": 1.05, "temp": -20.0, "relative": -0.15}
    return {"pins": ["A-Y"], "load_pf": 0.0284,
            "energy": {"vdd": list(laws.TRAIN_VDD), "temp": list(laws.TRAIN_TEMP), "joules": energy_table()},
            "leakage": {"fit": fit, "worst_unseen": worst, "plain_worst_unseen": dict(worst, relative=1.67)}}


def test_report_marks_leakage_parameter_on_bound():
    marks = [{"parameter": "eta", "bound": 0.0, "side": "lower"},
             {"parameter": "floor_slope", "bound": 2.0, "side": "upper"}]
    result = {"command": "test", "date": "2026-12-20", "section": "mos_tt", "wire_load_pf": 0.005,
              "cells": {"sg13g2_buf_1": report_cell({"eta": 1e-30, "floor_slope": 2.0, "on_bound": marks}),
                        "sg13g2_inv_8": report_cell({})}}
    lines = power.markdown(result).splitlines()
    rows = {line.split(" | ")[0][2:]: line.split(" | ") for line in lines if line.startswith("| sg13g2_") and "%" in line}

    assert rows["sg13g2_buf_1"][4:8] == ["1.800", "0.000 (lower bound)", "20", "2.000 (upper bound)"]
    assert "bound" not in " | ".join(rows["sg13g2_inv_8"])
    assert any("n from 1 to 3, η from 0 to 0.5, slope from 0.02 to 2 V" in line for line in lines)
