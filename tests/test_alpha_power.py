"""Tests of the alpha-power delay fit and the leakage law fit."""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from abvar import alpha_power as ap, laws

CASES = Path(__file__).parent / "cases"
TRAIN_VDD = [1.0, 1.1, 1.2, 1.3, 1.4]
TRAIN_TEMP = [-60.0, -40.0, 0.0, 40.0, 80.0, 120.0, 160.0]
UNSEEN_VDD = [1.05, 1.15, 1.25, 1.35]
UNSEEN_TEMP = [-55.0, -20.0, 60.0, 100.0, 140.0]
VTH_RESULT = {"nmos": {"k": 0.0007, "intercept": 0.468}, "pmos": {"k": 0.0008, "intercept": 0.467}}
MISSED_ARC = "sg13g2_inv_8/A-Y/rise/typical"


def law(**changes):
    params = {"k0": 30e-12, "m": 1.5, "vth0": 0.45, "alpha": 1.3, "k": 0.0007}
    params.update(changes)
    return params


def grid_points(params, vdds=TRAIN_VDD, temps=TRAIN_TEMP, scale=1.0):
    return [{"vdd": vdd, "temp": temp, "delay": laws.delay(params, vdd, temp).seconds * scale}
            for vdd in vdds for temp in temps]


def law_arc(name, edge, params):
    return {"name": name, "cell": name.split("/")[0], "pin": "A", "label": "A-Y", "edge": edge, "point": "typical",
            "slew_ns": 0.174, "load_pf": 0.0234, "train": grid_points(params),
            "unseen": grid_points(params, UNSEEN_VDD, UNSEEN_TEMP)}


# delay fit

@pytest.mark.parametrize("edge, device", [("rise", "pmos"), ("fall", "nmos")])
def test_fit_recovers_law(edge, device):
    truth = law(k0=22e-12, m=1.1, vth0=0.47, alpha=1.4, k=VTH_RESULT[device]["k"])
    entry = ap.fit_arc(law_arc(f"sg13g2_nand3_1/A-Y/{edge}/typical", edge, truth), VTH_RESULT)

    assert entry["device"] == device
    assert entry["k"] == VTH_RESULT[device]["k"]
    for key in ("k0", "m", "vth0", "alpha"):
        assert entry[key] == pytest.approx(truth[key], rel=1e-3), key
    assert entry["on_bound"] == []
    assert entry["passed"] and entry["failed"] == 0


def test_fit_takes_k_by_device_name():
    # the data follow the pmos k, the table below holds it under nmos
    truth = law(k=VTH_RESULT["pmos"]["k"])
    swapped = {"nmos": VTH_RESULT["pmos"], "pmos": VTH_RESULT["nmos"]}
    arc = law_arc("sg13g2_nand3_1/A-Y/rise/typical", "rise", truth)

    right = ap.fit_arc(arc, VTH_RESULT)
    wrong = ap.fit_arc(arc, swapped)
    assert right["k"] == 0.0008 and right["train_worst"] < 1e-9
    assert wrong["device"] == "pmos" and wrong["k"] == 0.0007
    assert wrong["train_worst"] > 1e-3


def test_fit_with_high_threshold():
    truth = law(vth0=0.9, k=0.0007)
    params = laws.fit_delay(grid_points(truth), truth["k"], "high")
    for key in ("k0", "m", "vth0", "alpha"):
        assert params[key] == pytest.approx(truth[key], rel=1e-3), key


def test_fit_survives_start_without_overdrive(monkeypatch):
    # 1.00 V at -60 C against Vth0 0.99 V gives a negative overdrive at the start
    truth = law()
    monkeypatch.setattr(laws, "_start", lambda *args: [math.log(30e-12), 0.0, 0.99, 1.5])
    params = laws.fit_delay(grid_points(truth), truth["k"], "start")
    for key in ("k0", "m", "vth0", "alpha"):
        assert params[key] == pytest.approx(truth[key], rel=1e-3), key


@pytest.mark.parametrize("alpha, bound, side", [(2.4, 2.0, "upper"), (0.8, 1.0, "lower")])
def test_alpha_held_to_bounds(alpha, bound, side):
    params = laws.fit_delay(grid_points(law(alpha=alpha)), 0.0007, "bound")
    assert params["alpha"] == pytest.approx(bound, abs=1e-9)
    assert 0 < params["vth0"] < 1.0
    assert laws.M_BOUNDS[0] <= params["m"] <= laws.M_BOUNDS[1]
    assert params["on_bound"] == [{"parameter": "alpha", "bound": bound, "side": side}]


@pytest.mark.parametrize("name, value, bound, side", [
    ("m", 7.0, 6.0, "upper"), ("m", -7.0, -6.0, "lower"), ("vth0", -0.1, 0.0, "lower"),
])
def test_m_and_vth0_held_to_bounds(name, value, bound, side):
    params = laws.fit_delay(grid_points(law(**{name: value})), 0.0007, "bound")
    assert params["on_bound"] == [{"parameter": name, "bound": bound, "side": side}]


# alpha spans 1 and m spans 12, so the tolerance is 1e-6 and 1.2e-5 from either end
@pytest.mark.parametrize("name, value, side", [
    ("alpha", 1.0, "lower"), ("alpha", 1.0 + 0.99e-6, "lower"), ("alpha", 1.0 + 1.01e-6, None),
    ("alpha", 2.0, "upper"), ("alpha", 2.0 - 0.99e-6, "upper"), ("alpha", 2.0 - 1.01e-6, None),
    ("m", -6.0 + 1.19e-5, "lower"), ("m", -6.0 + 1.21e-5, None),
    ("m", 6.0 - 1.19e-5, "upper"), ("m", 6.0 - 1.21e-5, None),
])
def test_on_bounds_just_past_tolerance(name, value, side):
    bounds = {"alpha": laws.ALPHA_BOUNDS, "m": laws.M_BOUNDS}
    values = {"alpha": 1.5, "m": 0.0, name: value}
    expected = [] if side is None else [{"parameter": name, "bound": bounds[name][side == "upper"], "side": side}]
    assert laws.on_bounds(values, bounds) == expected


def test_on_bounds_marks_each_parameter():
    bounds = {"m": laws.M_BOUNDS, "vth0": (0.0, 1.0), "alpha": laws.ALPHA_BOUNDS}
    marks = laws.on_bounds({"m": 0.5, "vth0": 1e-9, "alpha": 2.0}, bounds)
    assert marks == [{"parameter": "vth0", "bound": 0.0, "side": "lower"},
                     {"parameter": "alpha", "bound": 2.0, "side": "upper"}]
    assert laws.bound_note(marks, "alpha") == " (upper bound)"
    assert laws.bound_note(marks, "vth0") == " (lower bound)"
    assert laws.bound_note(marks, "m") == ""


def test_fit_needs_five_points():
    points = grid_points(law(), [1.0, 1.4], [-60.0, 160.0])
    with pytest.raises(ap.FitError, match="short arc: 4 points"):
        laws.fit_delay(points, 0.0007, "short arc")


@pytest.mark.parametrize("damage", ["zero", "negative", "nan", "inf", "text", "no delay"])
def test_fit_rejects_garbled_delay(damage):
    points = grid_points(law())
    points[9] = dict(points[9])
    if damage == "no delay":
        del points[9]["delay"]
    else:
        points[9]["delay"] = {"zero": 0.0, "negative": -1e-11, "nan": math.nan, "inf": math.inf, "text": "1e-11"}[damage]
    with pytest.raises(ap.FitError, match="garbled arc"):
        laws.fit_delay(points, 0.0007, "garbled arc")


def test_fit_reports_no_convergence(monkeypatch):
    real = laws.least_squares

    def stopped(*args, **kwargs):
        result = real(*args, **kwargs)
        result.status = 0
        result.message = "The maximum number of function evaluations is exceeded."
        return result

    monkeypatch.setattr(laws, "least_squares", stopped)
    with pytest.raises(ap.FitError, match="stubborn arc: fit did not converge"):
        laws.fit_delay(grid_points(law()), 0.0007, "stubborn arc")


def test_delay_by_hand():
    # T = 140 + 273.15 = 413.15 K, T/Tref = 413.15 / 298.15 = 1.385712, 1.385712^1.5 = 1.631208
    # Vth = 0.45 - 0.0007 * 115 = 0.3695 V, overdrive 1.1 - 0.3695 = 0.7305 V, 0.7305^1.3 = 0.664823
    # Tg = 20 ps * 1.631208 * 1.1 / 0.664823 = 53.979 ps
    seconds, extrapolated = laws.delay(law(k0=20e-12, m=1.5, vth0=0.45, alpha=1.3, k=0.0007), 1.1, 140.0)
    assert seconds == pytest.approx(53.979e-12, rel=2e-5)
    assert not extrapolated


# gate

@pytest.mark.parametrize("fit_ps, sim_ps, passed", [
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False), (95.01, 100.0, True),
    (22.01, 20.0, False), (21.99, 20.0, True), (17.99, 20.0, False), (18.01, 20.0, True),
])
def test_gate_just_past_each_limit(fit_ps, sim_ps, passed):
    assert ap.within_gate(fit_ps * 1e-12, sim_ps * 1e-12) is passed


@pytest.mark.parametrize("scale, passed", [(1.0501, False), (1.0499, True)])
def test_one_point_past_the_gate_misses_the_arc(scale, passed):
    # the law gives 62 ps at this point, so the 5% limit is the larger one
    truth = law()
    arc = law_arc("sg13g2_nand3_1/A-Y/fall/typical", "fall", truth)
    assert arc["unseen"][7]["delay"] > 40e-12
    arc["unseen"][7] = dict(arc["unseen"][7], delay=arc["unseen"][7]["delay"] / scale)
    entry = ap.fit_arc(arc, VTH_RESULT)
    assert entry["passed"] is passed
    assert entry["failed"] == (0 if passed else 1)
    assert entry["worst"]["vdd"] == arc["unseen"][7]["vdd"] and entry["worst"]["temp"] == arc["unseen"][7]["temp"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_picks_largest_relative_error(order):
    rows = [{"relative": 0.01, "at": 0}, {"relative": -0.031, "at": 1}, {"relative": 0.03, "at": 2},
            {"relative": 0.0, "at": 3}][::order]
    assert laws.worst(rows)["at"] == 1


def test_worst_needs_rows():
    with pytest.raises(ap.FitError):
        laws.worst([])


# range

@pytest.mark.parametrize("vdd, temp, text", [
    (1.2, 160.01, "160.01"), (1.2, -60.01, "-60.01"), (0.99, 25.0, "0.99"), (1.41, 25.0, "1.41"),
    (1.2, math.nan, "nan"), (math.inf, 25.0, "inf"),
])
def test_range_refused(vdd, temp, text):
    with pytest.raises(laws.OutOfRange, match=re.escape(text)):
        laws.delay(law(), vdd, temp)
    with pytest.raises(laws.OutOfRange, match=re.escape(text)):
        laws.leakage(leakage_law(), vdd, temp)


@pytest.mark.parametrize("vdd, temp, extrapolated", [
    (1.2, -55.0, True), (1.2, -40.0, False), (1.2, -40.04, False), (1.2, -40.06, True), (1.0, -60.0, True),
    (1.4, 160.0, False),
])
def test_range_edges_and_extrapolation_flag(vdd, temp, extrapolated):
    result = laws.delay(law(), vdd, temp)
    assert result.seconds > 0
    assert result.extrapolated is extrapolated


def test_range_error_is_a_fit_error():
    assert issubclass(laws.OutOfRange, ap.FitError)


# pending list

def result_with(passed_worst=0.01, missed_worst=-0.0909):
    def entry(name, relative):
        return {"name": name, "passed": abs(relative) <= ap.RELATIVE_LIMIT,
                "worst": {"vdd": 1.05, "temp": -55.0, "relative": relative}}
    return {"arcs": [entry("sg13g2_inv_8/A-Y/fall/typical", passed_worst), entry(MISSED_ARC, missed_worst)]}


OTHER_ROWS = """# Open items of the specification, one row each.

abvar:alpha_fit                 the general row of the stage
abvar:cells:sg13g2_mux2_1       not characterised yet
"""
MISSED_ROW = f"abvar:alpha_fit:{MISSED_ARC}   worst unseen error -9.1% at 1.05 V and -55 C\n"


def write_pending(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return path


def test_pending_miss_with_row_passes(tmp_path):
    ap.check_pending(result_with(), write_pending(tmp_path, OTHER_ROWS + MISSED_ROW))


def test_pending_miss_without_row_fails(tmp_path):
    with pytest.raises(ap.FitError, match=re.escape(MISSED_ARC)):
        ap.check_pending(result_with(), write_pending(tmp_path, OTHER_ROWS))


def test_pending_row_for_passing_arc_fails(tmp_path):
    text = OTHER_ROWS + MISSED_ROW + "abvar:alpha_fit:sg13g2_inv_8/A-Y/fall/typical  worst 1.0%\n"
    with pytest.raises(ap.FitError, match="passes the gate"):
        ap.check_pending(result_with(), write_pending(tmp_path, text))


def test_pending_row_for_unknown_arc_fails(tmp_path):
    text = OTHER_ROWS + MISSED_ROW + "abvar:alpha_fit:sg13g2_nokit_1/A-Y/fall/typical  worst 9.0%\n"
    with pytest.raises(ap.FitError, match="names no arc"):
        ap.check_pending(result_with(), write_pending(tmp_path, text))


@pytest.mark.parametrize("reason", ["", "the unseen points are off", "worst unseen error 12.0%"],
                         ids=["no reason", "no figure", "other figure"])
def test_pending_row_must_state_worst_error(tmp_path, reason):
    text = OTHER_ROWS + f"abvar:alpha_fit:{MISSED_ARC} {reason}\n"
    with pytest.raises(ap.FitError, match="9.1%"):
        ap.check_pending(result_with(), write_pending(tmp_path, text))


def test_pending_repeated_row_fails(tmp_path):
    with pytest.raises(ap.FitError, match="repeats"):
        ap.check_pending(result_with(), write_pending(tmp_path, OTHER_ROWS + MISSED_ROW + MISSED_ROW))


def test_pending_file_missing(tmp_path):
    with pytest.raises(ap.FitError, match="missing"):
        ap.check_pending(result_with(), tmp_path / "pending")


# stage

def case_build(folder, sweep="sweep_small.json"):
    build = folder / "build"
    build.mkdir()
    shutil.copy(CASES / sweep, build / "sweep.json")
    shutil.copy(CASES / "alpha_vth.json", build / "vth.json")
    return build


def case_law():
    return json.loads((CASES / "alpha_law.json").read_text())


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    build = case_build(folder)
    pending = write_pending(folder, OTHER_ROWS + MISSED_ROW)
    result = ap.run(build, report=folder / "alpha_power.md", pending_path=pending)
    return folder, build, result


def test_run_passes_law_arcs_and_misses_the_shifted_one(stage):
    _, build, result = stage
    truth = case_law()
    entries = {entry["name"]: entry for entry in result["arcs"]}
    assert set(entries) == set(truth["arcs"])

    for name, entry in entries.items():
        expected = truth["arcs"][name]
        assert entry["k"] == (truth["nmos_k"] if entry["edge"] == "fall" else truth["pmos_k"])
        for key in ("k0", "m", "vth0", "alpha"):
            assert entry[key] == pytest.approx(expected[key], rel=1e-3), (name, key)
        assert entry["passed"] is (name != MISSED_ARC)

    # 10% on top of the law is 9.1% of the simulated delay, which only passes under 22 ps on the 2 ps limit
    missed = entries[MISSED_ARC]
    sweep = json.loads((CASES / "sweep_small.json").read_text())
    simulated = [point["delay"] for arc in sweep["arcs"] if arc["name"] == MISSED_ARC for point in arc["unseen"]]
    assert missed["failed"] == sum(seconds * (1 - 1 / 1.1) > 2e-12 for seconds in simulated)
    assert 0 < missed["failed"] < len(simulated)
    assert missed["worst"]["relative"] == pytest.approx(1 / 1.1 - 1, abs=1e-4)
    assert json.loads((build / "alpha_power.json").read_text()) == result
    assert result["sweep"] == {"command": "abvar sweep --sample ci", "date": "2026-12-20", "section": "mos_tt"}


def test_run_report(stage):
    folder, _, result = stage
    lines = (folder / "alpha_power.md").read_text().splitlines()
    assert "`abvar fit`" in lines[0] and result["date"] in lines[0]
    assert "`abvar sweep --sample ci`" in lines[0] and "2026-12-20" in lines[0]
    rows = [line for line in lines if line.startswith("| sg13g2_")]
    assert len(rows) == 6
    verdicts = {row.split(" | ")[0][2:]: row.rstrip(" |").rsplit("| ", 1)[1] for row in rows}
    missed = result["arcs"][4]
    assert missed["name"] == MISSED_ARC
    assert verdicts.pop(MISSED_ARC) == f"miss ({missed['failed']} of 20 points)"
    assert set(verdicts.values()) == {"pass"}
    assert any("5% or 2 ps" in line for line in lines)


def test_run_marks_nothing_on_law_arcs(stage):
    _, _, result = stage
    assert all(entry["on_bound"] == [] for entry in result["arcs"])


def test_report_marks_parameter_on_bound():
    arcs = [law_arc("sg13g2_buf_1/A-X/rise/typical", "rise", law(alpha=2.4, k=0.0008)),
            law_arc("sg13g2_buf_1/A-X/fall/typical", "fall", law(alpha=0.8)),
            law_arc("sg13g2_inv_8/A-Y/fall/typical", "fall", law())]
    result = {"date": "2026-12-20", "sweep": {"command": "abvar sweep --sample ci", "date": "2026-12-20"},
              "arcs": [ap.fit_arc(arc, VTH_RESULT) for arc in arcs]}
    lines = ap.markdown(result).splitlines()
    rows = {line.split(" | ")[0][2:]: line.split(" | ") for line in lines if line.startswith("| sg13g2_")}

    assert rows["sg13g2_buf_1/A-X/rise/typical"][4] == "2.000 (upper bound)"
    assert rows["sg13g2_buf_1/A-X/fall/typical"][4] == "1.000 (lower bound)"
    assert "bound" not in " | ".join(rows["sg13g2_inv_8/A-Y/fall/typical"])
    assert sum("bound" in " | ".join(row) for row in rows.values()) == 2
    assert any("within 0.0001% of its range" in line and "constrained" in line for line in lines)


def test_run_without_pending_row_fails_after_writing(tmp_path):
    build = case_build(tmp_path)
    report = tmp_path / "alpha_power.md"
    with pytest.raises(ap.FitError, match=re.escape(MISSED_ARC)):
        ap.run(build, report=report, pending_path=write_pending(tmp_path, OTHER_ROWS))
    assert (build / "alpha_power.json").is_file()
    assert "| miss (" in report.read_text()


def test_run_sweep_missing(tmp_path):
    build = case_build(tmp_path)
    (build / "sweep.json").unlink()
    with pytest.raises(ap.FitError, match="sweep.json missing"):
        ap.run(build, report=None, pending_path=write_pending(tmp_path, MISSED_ROW))


def damaged_sweep(damage):
    sweep = json.loads((CASES / "sweep_small.json").read_text())
    arc = sweep["arcs"][2]
    if damage == "no unseen":
        del sweep["unseen"]
    elif damage == "arc without label":
        del arc["label"]
    elif damage == "train point missing":
        del arc["train"][11]
    elif damage == "unseen point missing":
        del arc["unseen"][-1]
    elif damage == "train point repeated":
        arc["train"][11] = dict(arc["train"][12])
    elif damage == "zero delay":
        arc["unseen"][3]["delay"] = 0.0
    elif damage == "text delay":
        arc["train"][3]["delay"] = "5e-11"
    elif damage == "edge":
        arc["edge"] = "both"
    elif damage == "repeated name":
        arc["name"] = sweep["arcs"][1]["name"]
    elif damage == "short grid":
        sweep["train"]["temp"] = sweep["train"]["temp"][:-1]
        for entry in sweep["arcs"]:
            entry["train"] = [point for point in entry["train"] if point["temp"] != 160.0]
    elif damage == "section":
        sweep["section"] = "mos_ss"
    return json.dumps(sweep)


@pytest.mark.parametrize("damage, message", [
    ("no unseen", "lacks the key unseen"),
    ("arc without label", "lacks the key label"),
    ("train point missing", "train lacks"),
    ("unseen point missing", "unseen lacks"),
    ("train point repeated", "repeats a point"),
    ("zero delay", "not positive"),
    ("text delay", "not a finite number"),
    ("edge", "edge 'both'"),
    ("repeated name", "repeated"),
    ("short grid", "model range"),
    ("section", "mos_ss"),
])
def test_run_rejects_damaged_sweep(tmp_path, damage, message):
    build = case_build(tmp_path)
    (build / "sweep.json").write_text(damaged_sweep(damage))
    with pytest.raises(ap.FitError, match=re.escape(message)):
        ap.run(build, report=None, pending_path=write_pending(tmp_path, MISSED_ROW))
    assert not (build / "alpha_power.json").exists()


@pytest.mark.parametrize("content", [b'{"arcs": [', b"\x00\xff\xfe", b"[]"], ids=["cut short", "binary", "list"])
def test_run_rejects_garbled_sweep(tmp_path, content):
    build = case_build(tmp_path)
    (build / "sweep.json").write_bytes(content)
    with pytest.raises(ap.FitError, match="sweep.json"):
        ap.run(build, report=None, pending_path=write_pending(tmp_path, MISSED_ROW))


# stored model

def test_load_missing(tmp_path):
    with pytest.raises(ap.FitError, match="missing"):
        laws.read_fit(tmp_path)


@pytest.mark.parametrize("content", [b'{"arcs": [', b"\x00\xff\xfe", b"[]", b'{"date": "2026-12-20", "arcs": []}'],
                         ids=["cut short", "binary", "list", "no sweep"])
def test_load_garbled(tmp_path, content):
    (tmp_path / "alpha_power.json").write_bytes(content)
    with pytest.raises(ap.FitError):
        laws.read_fit(tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("no alpha", "lacks the key alpha"),
    ("nan k0", "not a finite number"),
    ("passed text", "true or false"),
    ("device", "device 'nmos'"),
    ("alpha", "outside its bounds"),
    ("worst", "worst row"),
    ("on_bound text", "does not match"),
    ("on_bound interior", "does not match"),
    ("on_bound side", "does not match"),
    ("on_bound missing", "does not match"),
])
def test_load_rejects_damaged_entry(stage, tmp_path, damage, message):
    _, build, _ = stage
    result = json.loads((build / "alpha_power.json").read_text())
    entry = result["arcs"][1]
    if damage == "no alpha":
        del entry["alpha"]
    elif damage == "nan k0":
        entry["k0"] = math.nan
    elif damage == "passed text":
        entry["passed"] = "yes"
    elif damage == "device":
        entry["device"] = "nmos"
    elif damage == "alpha":
        entry["alpha"] = 2.5
    elif damage == "worst":
        del entry["worst"]["fit"]
    elif damage == "on_bound text":
        entry["on_bound"] = "upper"
    elif damage == "on_bound interior":
        entry["on_bound"] = [{"parameter": "alpha", "bound": 2.0, "side": "upper"}]
    elif damage == "on_bound side":
        entry["alpha"] = 2.0
        entry["on_bound"] = [{"parameter": "alpha", "bound": 2.0, "side": "lower"}]
    elif damage == "on_bound missing":
        entry["alpha"] = 2.0 - 2e-16
    (tmp_path / "alpha_power.json").write_text(json.dumps(result))
    with pytest.raises(ap.FitError, match=re.escape(message)):
        laws.read_fit(tmp_path)


def test_load_reads_marks_and_older_files(stage, tmp_path):
    _, build, _ = stage
    result = json.loads((build / "alpha_power.json").read_text())
    mark = {"parameter": "alpha", "bound": 2.0, "side": "upper"}
    result["arcs"][1].update(alpha=2.0 - 2e-16, on_bound=[mark])
    (tmp_path / "alpha_power.json").write_text(json.dumps(result))
    name = result["arcs"][1]["name"]
    assert laws.read_fit(tmp_path).arcs[name]["on_bound"] == [mark]

    # a file from before the marks has no on_bound at all
    for entry in result["arcs"]:
        del entry["on_bound"]
    (tmp_path / "alpha_power.json").write_text(json.dumps(result))
    assert name in laws.read_fit(tmp_path).arcs


def law_delay(name, vdd, temp):
    truth = case_law()
    params = dict(truth["arcs"][name], k=truth["nmos_k"] if "/fall/" in name else truth["pmos_k"])
    return laws.delay(params, vdd, temp).seconds


def test_tg_means_passing_typical_arcs(stage):
    _, build, _ = stage
    model = laws.read_fit(build)
    assert model.missing == [MISSED_ARC]
    nand = ["sg13g2_nand3_1/A-Y-B1C1/fall/typical", "sg13g2_nand3_1/A-Y-B1C1/rise/typical"]
    inverter = ["sg13g2_inv_8/A-Y/fall/typical"]

    seconds, extrapolated = model.tg(["sg13g2_nand3_1"], 1.08, 112.5)
    assert seconds == pytest.approx(sum(law_delay(name, 1.08, 112.5) for name in nand) / 2, rel=1e-4)
    assert not extrapolated

    seconds, extrapolated = model.tg(["sg13g2_nand3_1", "sg13g2_inv_8"], 1.32, -55.0)
    expected = sum(law_delay(name, 1.32, -55.0) for name in nand + inverter) / 3
    assert seconds == pytest.approx(expected, rel=1e-4)
    assert extrapolated


@pytest.mark.parametrize("cells", [["sg13g2_buf_1"], ["sg13g2_nand3_1", "sg13g2_buf_1"], ["sg13g2_nokit_1"], []],
                         ids=["light only", "one of two", "unknown", "none"])
def test_tg_refuses_cell_without_passing_typical_arc(stage, cells):
    _, build, _ = stage
    with pytest.raises(ap.FitError, match=cells[-1] if cells else "one or more"):
        laws.read_fit(build).tg(cells, 1.2, 25.0)


def test_tg_refuses_out_of_range(stage):
    _, build, _ = stage
    with pytest.raises(laws.OutOfRange, match="160.01"):
        laws.read_fit(build).tg(["sg13g2_nand3_1"], 1.2, 160.01)


# leakage

def leakage_law(**changes):
    params = {"i0": 3e-4, "n": 1.4, "eta": 0.08, "vth0": 0.45, "k": 0.00075, "floor": 0.0, "floor_slope": 1.0}
    params.update(changes)
    return params


def leakage_points(params, vdds=TRAIN_VDD, temps=TRAIN_TEMP):
    return [{"vdd": vdd, "temp": temp, "current": laws.leakage(params, vdd, temp)} for vdd in vdds for temp in temps]


@pytest.mark.parametrize("n, eta", [(1.4, 0.08), (1.9, 0.0), (1.1, 0.3)])
def test_leakage_fit_recovers_law(n, eta):
    truth = leakage_law(n=n, eta=eta)
    params = laws.fit_leakage(leakage_points(truth), truth["vth0"], truth["k"])
    assert params["i0"] == pytest.approx(truth["i0"], rel=1e-3)
    assert params["n"] == pytest.approx(n, rel=1e-3)
    assert params["eta"] == pytest.approx(eta, abs=1e-4)
    assert params["on_bound"] == ([{"parameter": "eta", "bound": 0.0, "side": "lower"}] if eta == 0.0 else [])

    rows = laws.leakage_errors(params, leakage_points(truth, UNSEEN_VDD, UNSEEN_TEMP))
    assert abs(laws.worst(rows)["relative"]) < 1e-6


@pytest.mark.parametrize("changes, mark", [
    ({"eta": 0.6}, ("eta", 0.5, "upper")), ({"eta": -0.05}, ("eta", 0.0, "lower")),
    ({"n": 3.3}, ("n", 3.0, "upper")), ({"n": 0.9}, ("n", 1.0, "lower")),
])
def test_leakage_held_to_bounds(changes, mark):
    truth = leakage_law(**changes)
    params = laws.fit_leakage(leakage_points(truth), truth["vth0"], truth["k"])
    assert params["on_bound"] == [dict(zip(("parameter", "bound", "side"), mark))]


def test_leakage_floor_slope_held_to_bound():
    truth = leakage_law(floor=2e-11, floor_slope=3.0, i0=3e-6)
    params = laws.fit_leakage(leakage_points(truth), truth["vth0"], truth["k"], floor=True)
    assert params["on_bound"] == [{"parameter": "floor_slope", "bound": 2.0, "side": "upper"}]


def test_leakage_fit_recovers_floor():
    # a floor of 20 pA at 1.2 V that grows e-fold every 0.25 V, under the law of leakage_law()
    truth = leakage_law(floor=2e-11, floor_slope=0.25, i0=3e-6)
    params = laws.fit_leakage(leakage_points(truth), truth["vth0"], truth["k"], floor=True)
    for key in ("i0", "n", "floor", "floor_slope"):
        assert params[key] == pytest.approx(truth[key], rel=1e-3)
    assert params["on_bound"] == []
    rows = laws.leakage_errors(params, leakage_points(truth, UNSEEN_VDD, UNSEEN_TEMP))
    assert abs(laws.worst(rows)["relative"]) < 1e-6

    # the plain law cannot follow the floor at the cold end
    plain = laws.fit_leakage(leakage_points(truth), truth["vth0"], truth["k"])
    assert plain["floor"] == 0.0
    assert plain["on_bound"] == [{"parameter": "n", "bound": 3.0, "side": "upper"}]
    assert abs(laws.worst(laws.leakage_errors(plain, leakage_points(truth, UNSEEN_VDD, UNSEEN_TEMP)))["relative"]) > 0.1


def test_leakage_floor_by_hand():
    # 20 pA * exp((1.3 - 1.2) / 0.25) = 20 pA * 1.4918247 = 29.836494 pA on top of the law's 8.925296e-8 A
    params = leakage_law(floor=2e-11, floor_slope=0.25)
    assert laws.leakage(params, 1.3, 100.0) == pytest.approx(8.925296e-8 + 2.9836494e-11, rel=1e-5)


@pytest.mark.parametrize("floor, slope", [(-1e-12, 0.25), (1e-11, 0.0)])
def test_leakage_floor_refuses_garbled(floor, slope):
    with pytest.raises(ap.FitError, match="floor"):
        laws.leakage(leakage_law(floor=floor, floor_slope=slope), 1.2, 25.0)


def test_leakage_by_hand():
    # T = 373.15 K, kT/q = 8.617333e-5 * 373.15 = 0.0321556 V, (T/Tref)^2 = 1.251551^2 = 1.566380
    # Vth = 0.45 - 0.00075 * 75 - 0.08 * (1.3 - 1.2) = 0.38575 V, exponent -0.38575 / (1.4 * 0.0321556) = -8.568831
    # I = 3e-4 A * 1.566380 * exp(-8.568831) = 3e-4 * 1.566380 * 1.899346e-4 = 8.925296e-8 A
    assert laws.leakage(leakage_law(), 1.3, 100.0) == pytest.approx(8.925296e-8, rel=1e-5)


def test_leakage_errors_are_relative():
    points = leakage_points(leakage_law(), [1.2], [25.0, 80.0])
    points[1]["current"] *= 1.25
    rows = laws.leakage_errors(leakage_law(), points)
    assert rows[0]["relative"] == pytest.approx(0.0, abs=1e-12)
    assert rows[1]["relative"] == pytest.approx(1 / 1.25 - 1, rel=1e-9)
    assert laws.worst(rows) is rows[1]
    assert laws.worst_leakage(rows[::-1]) is rows[1]


def test_leakage_line_means_both_devices():
    vth0, k = laws.leakage_line(json.loads((CASES / "alpha_vth.json").read_text()))
    # (0.468 - 25 * 0.0007 + 0.467 - 25 * 0.0008) / 2 = (0.4505 + 0.447) / 2
    assert vth0 == pytest.approx(0.44875, rel=1e-12)
    assert k == pytest.approx(0.00075, rel=1e-12)


@pytest.mark.parametrize("damage", ["zero", "negative", "nan", "text", "no current", "out of range"])
def test_leakage_fit_rejects_garbled_points(damage):
    points = leakage_points(leakage_law())
    if damage == "no current":
        del points[4]["current"]
    elif damage == "out of range":
        points[4]["temp"] = 170.0
    else:
        points[4]["current"] = {"zero": 0.0, "negative": -1e-9, "nan": math.nan, "text": "1e-9"}[damage]
    with pytest.raises(ap.FitError, match="leakage"):
        laws.fit_leakage(points, 0.45, 0.00075)


def test_leakage_fit_needs_five_points():
    with pytest.raises(ap.FitError, match="4 points"):
        laws.fit_leakage(leakage_points(leakage_law(), [1.0, 1.4], [0.0, 80.0]), 0.45, 0.00075)


@pytest.mark.parametrize("vth0, k", [(0.45, -0.00075), (math.nan, 0.00075), (0.0, 0.00075)])
def test_leakage_fit_rejects_bad_line(vth0, k):
    with pytest.raises(ap.FitError, match="Vth0"):
        laws.fit_leakage(leakage_points(leakage_law()), vth0, k)
