"""Tests of the chain playback with OpenSTA, against the installed OpenSTA."""

import math
import subprocess
from pathlib import Path

import pytest

from abvar import chains, chainsta, stascript

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "chain_linear.lib"
RANGES = CASES / "chain_ranges.lib"
BUILD_LIB = Path(__file__).parent.parent / "build" / "lib"

INV8, NAND3, BUF1, NOR2B = "sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_buf_1", "sg13g2_nor2b_1"
WIRE = 0.005

# chain_linear.lib by hand: delay = start + slope * load (ns, pF), flat in slew
PIN_CAP = {INV8: 0.004, NAND3: 0.002, BUF1: 0.001, NOR2B: 0.0015}
RANGE_CAP = {"max": {"rise": 0.003, "fall": 0.0028}, "min": {"rise": 0.0015, "fall": 0.0016}}
DELAY = {
    INV8: {"rise": (0.010, 0.1), "fall": (0.020, 0.2)},
    NAND3: {"rise": (0.015, 0.3), "fall": (0.025, 0.4)},
    BUF1: {"rise": (0.030, 0.5), "fall": (0.040, 0.6)},
    NOR2B: {"rise": (0.035, 0.7), "fall": (0.012, 0.8)},
}
SIGMA = {
    INV8: {"late": {"rise": 0.001, "fall": 0.002}, "early": {"rise": 0.001, "fall": 0.002}},
    NAND3: {"late": {"rise": 0.003, "fall": 0.004}, "early": {"rise": 0.0015, "fall": 0.0025}},
}
INVERTING = {INV8, NAND3, NOR2B}

MIXED = (NAND3, NOR2B, BUF1, INV8, BUF1, BUF1, NOR2B, NAND3, INV8, INV8, NOR2B, BUF1, NAND3, NAND3, INV8, NOR2B)
SIGMA_CHAIN = (INV8, NAND3, NAND3, INV8, INV8, INV8, NAND3, INV8, NAND3, NAND3, NAND3, INV8, INV8, NAND3, INV8, INV8)


# hand model

def hand_edges(chain, launch):
    edges = []
    edge = launch
    for name in chain:
        if name in INVERTING:
            edge = "fall" if edge == "rise" else "rise"
        edges.append(edge)
    return edges


def hand_loads(chain, wire, pin_cap=PIN_CAP):
    """A stage drives the next stage and a dummy of the next cell, the last stage two dummies of its own."""
    driven = list(chain[1:]) + [chain[-1]]
    return [wire + 2 * pin_cap[name] for name in driven]


def hand_delays(chain, launch, wire, loads=None):
    loads = loads or hand_loads(chain, wire)
    found = []
    for name, edge, load in zip(chain, hand_edges(chain, launch), loads):
        start, slope = DELAY[name][edge]
        found.append(start + slope * load)
    return found


def hand_arrivals(delays):
    return {depth: sum(delays[:depth]) for depth in chains.ALL_DEPTHS}


def case_run(tmp_path, chain, liberty=LINEAR, wire=WIRE, **options):
    return chainsta.run(liberty, chain, tmp_path / "sta", wire, **options)


# netlist

def test_verilog_ties_side_pins_and_names_outputs():
    text = chainsta.verilog(MIXED)
    assert "sg13g2_nand3_1 u1 (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));" in text
    assert "sg13g2_nor2b_1 d1 (.A(n1), .B_N(1'b1), .Y(open_d1));" in text
    assert "sg13g2_buf_1 u3 (.A(n2), .X(n3));" in text
    assert "sg13g2_nor2b_1 e16 (.A(n16), .B_N(1'b1), .Y(open_e16));" in text
    assert "assign n0 = in;" in text and "assign out = n16;" in text


def test_verilog_refuses_a_short_chain_and_a_bad_module_name():
    with pytest.raises(chainsta.ChainStaError, match="16 stages, not 15"):
        chainsta.verilog((INV8,) * 15)
    with pytest.raises(chainsta.ChainStaError, match="not a Verilog module name"):
        chainsta.verilog(chains.single(INV8), module="1chain")


# plain arrivals by hand

@pytest.mark.parametrize("chain", [chains.single(INV8), chains.single(BUF1), MIXED], ids=["inv_8", "buf_1", "mixed"])
@pytest.mark.parametrize("wire", [0.0, WIRE])
def test_plain_arrivals_are_the_hand_sums(tmp_path, chain, wire):
    result = case_run(tmp_path, chain, wire=wire)
    for launch in chains.EDGES:
        expected = hand_arrivals(hand_delays(chain, launch, wire))
        loads = hand_loads(chain, wire)
        for analysis in chainsta.ANALYSES:
            for depth in chains.ALL_DEPTHS:
                assert result["plain"][analysis][launch][depth] == pytest.approx(expected[depth], abs=1e-6)
                assert result["load"][analysis][launch][depth] == pytest.approx(loads[depth - 1], abs=1e-9)
    assert result["derated"] == {} and result["pocv"] is None and result["pocv_mode"] == "scalar"
    assert Path(result["log"]).is_file() and Path(result["report"]).is_file()


def test_inverter_chain_alternates_edges(tmp_path):
    # a swapped edge would give the rise delay at depth 1 instead of the fall delay
    result = case_run(tmp_path, chains.single(INV8))
    load = WIRE + 2 * PIN_CAP[INV8]
    assert result["plain"]["max"]["rise"][1] == pytest.approx(0.020 + 0.2 * load, abs=1e-6)
    assert result["plain"]["max"]["fall"][1] == pytest.approx(0.010 + 0.1 * load, abs=1e-6)


def test_capacitance_ranges_load_each_analysis_with_its_own_end(tmp_path):
    chain = chains.single(NAND3)
    result = case_run(tmp_path, chain, liberty=RANGES)
    for analysis in chainsta.ANALYSES:
        for launch in chains.EDGES:
            # each load pin sees the edge of the stage that drives it
            loads = [WIRE + 2 * RANGE_CAP[analysis][edge] for edge in hand_edges(chain, launch)]
            expected = hand_arrivals(hand_delays(chain, launch, WIRE, loads))
            for depth in chains.ALL_DEPTHS:
                assert result["plain"][analysis][launch][depth] == pytest.approx(expected[depth], abs=1e-6)
    assert result["plain"]["max"]["rise"][16] > result["plain"]["min"]["rise"][16]


# derates

def test_uniform_derates_scale_the_plain_arrival(tmp_path):
    chain = MIXED
    late = {depth: 1 + 0.01 * depth for depth in chains.ALL_DEPTHS}
    early = {depth: 1 - 0.01 * depth for depth in chains.ALL_DEPTHS}
    derates = {"late": {depth: {name: late[depth] for name in set(chain)} for depth in chains.ALL_DEPTHS},
               "early": {depth: {name: early[depth] for name in set(chain)} for depth in chains.ALL_DEPTHS}}
    result = case_run(tmp_path, chain, derates=derates)
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            assert result["derated"]["late"][launch][depth] == pytest.approx(
                result["plain"]["max"][launch][depth] * late[depth], abs=1e-6)
            assert result["derated"]["early"][launch][depth] == pytest.approx(
                result["plain"]["min"][launch][depth] * early[depth], abs=1e-6)


def test_two_cells_with_their_own_factors_give_the_hand_sum(tmp_path):
    chain = SIGMA_CHAIN
    factors = {"late": {INV8: 1.1, NAND3: 1.3}, "early": {INV8: 0.8, NAND3: 0.95}}
    derates = {side: {depth: dict(table) for depth in (1, 3, 8, 16)} for side, table in factors.items()}
    result = case_run(tmp_path, chain, derates=derates)
    for launch in chains.EDGES:
        delays = hand_delays(chain, launch, WIRE)
        for side, table in factors.items():
            for depth in (1, 3, 8, 16):
                expected = sum(delay * table[name] for name, delay in zip(chain[:depth], delays[:depth]))
                assert result["derated"][side][launch][depth] == pytest.approx(expected, abs=1e-6)
        assert set(result["derated"]["late"][launch]) == {1, 3, 8, 16}


def test_a_cell_beyond_the_depth_needs_no_factor(tmp_path):
    # depth 1 of SIGMA_CHAIN holds only inv_8
    result = case_run(tmp_path, SIGMA_CHAIN, derates={"late": {1: {INV8: 1.2}}})
    for launch in chains.EDGES:
        assert result["derated"]["late"][launch][1] == pytest.approx(1.2 * result["plain"]["max"][launch][1],
                                                                    abs=1e-6)


@pytest.mark.parametrize("factor", [0, -1.05, 0.0, math.nan, math.inf, -math.inf, True, "1.1", None])
def test_a_factor_that_is_not_positive_and_finite_fails(tmp_path, factor):
    derates = {"late": {4: {INV8: 1.05, NAND3: factor}}}
    with pytest.raises(chainsta.ChainStaError, match="not a positive finite number"):
        case_run(tmp_path, SIGMA_CHAIN, derates=derates)
    assert not (tmp_path / "sta").exists()


def test_a_tiny_positive_factor_is_taken():
    plan = chainsta.derate_plan(chains.single(INV8), {"early": {1: {INV8: 1e-9}}})
    assert plan[0][2][0] == ("u1", 1e-9, 1e-9)


def test_factors_by_edge_derate_rising_and_falling_delays_apart(tmp_path):
    # Rise and fall factors apart on a chain of both kinds of cell. OpenSTA 3.1.0 applies a
    # -rise or -fall cell delay derate by the edge at the arc's input, which this hand sum
    # follows, and a swap of the two factors fails it.
    chain = MIXED
    factors = {"late": {name: {"rise": 1.2, "fall": 1.05} for name in set(chain)},
               "early": {name: {"rise": 0.9, "fall": 0.7} for name in set(chain)}}
    derates = {side: {depth: dict(table) for depth in (2, 16)} for side, table in factors.items()}
    result = case_run(tmp_path, chain, derates=derates)
    for launch in chains.EDGES:
        for side, table in factors.items():
            loads = None if side == "late" else hand_loads(chain, WIRE)
            delays = hand_delays(chain, launch, WIRE, loads)
            inputs = [launch] + hand_edges(chain, launch)[:-1]
            for depth in (2, 16):
                expected = sum(delay * table[name][edge] for name, edge, delay
                               in zip(chain[:depth], inputs[:depth], delays[:depth]))
                assert result["derated"][side][launch][depth] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("factor, message", [
    ({"rise": 1.1}, "must give rise and fall"),
    ({"rise": 1.1, "fall": 1.2, "both": 1.0}, "must give rise and fall"),
    ({"rise": 1.1, "fall": -1.0}, r"\(fall\) is not a positive finite number"),
])
def test_factors_by_edge_that_are_garbled_fail(factor, message):
    with pytest.raises(chainsta.ChainStaError, match=message):
        chainsta.derate_plan(chains.single(BUF1), {"late": {1: {BUF1: factor}}})


@pytest.mark.parametrize("derates, message", [
    ({"late": {4: {INV8: 1.05}}}, "no factor for sg13g2_nand3_1"),
    ({"typical": {4: {INV8: 1.05, NAND3: 1.05}}}, "unknown derate side"),
    ({"late": {0: {INV8: 1.05, NAND3: 1.05}}}, "from 1 to 16"),
    ({"late": {17: {INV8: 1.05, NAND3: 1.05}}}, "from 1 to 16"),
    ({"late": {"4": {INV8: 1.05, NAND3: 1.05}}}, "from 1 to 16"),
    ({"late": {4.0: {INV8: 1.05, NAND3: 1.05}}}, "from 1 to 16"),
    ({"late": {4: {INV8: 1.05, NAND3: 1.05, "sg13g2_nokit_1": 1.0}}}, "unknown cell"),
    ({"late": [1.05]}, "must map depths"),
    ([1.05], "must map late or early"),
])
def test_a_garbled_derate_table_fails(derates, message):
    with pytest.raises(chainsta.ChainStaError, match=message):
        chainsta.derate_plan(SIGMA_CHAIN, derates)


# POCV

def test_pocv_margins_are_three_root_sum_squares(tmp_path):
    chain = SIGMA_CHAIN
    result = case_run(tmp_path, chain, pocv=True)
    assert result["quantile"] == 3.0 and result["pocv_mode"] == "normal"
    scalar = case_run(tmp_path / "scalar", chain)
    for launch in chains.EDGES:
        mean = hand_arrivals(hand_delays(chain, launch, WIRE))
        edges = hand_edges(chain, launch)
        for depth in chains.ALL_DEPTHS:
            figures = result["pocv"][launch][depth]
            late = 3 * math.sqrt(sum(SIGMA[name]["late"][edge] ** 2 for name, edge in zip(chain[:depth], edges)))
            early = 3 * math.sqrt(sum(SIGMA[name]["early"][edge] ** 2 for name, edge in zip(chain[:depth], edges)))
            assert figures["mean"] == pytest.approx(mean[depth], abs=1e-6)
            assert figures["early_mean"] == pytest.approx(mean[depth], abs=1e-6)
            assert figures["mean"] == pytest.approx(scalar["plain"]["max"][launch][depth], abs=1e-6)
            assert figures["late"] - figures["mean"] == pytest.approx(late, abs=1e-6)
            assert figures["early_mean"] - figures["early"] == pytest.approx(early, abs=1e-6)
            assert result["plain"]["max"][launch][depth] == figures["late"]


def test_pocv_on_a_cell_without_sigma_tables_fails_naming_it(tmp_path):
    chain = SIGMA_CHAIN[:15] + (BUF1,)
    with pytest.raises(chainsta.ChainStaError, match="cell sg13g2_buf_1 has no ocv_sigma_cell_rise or "
                                                     "ocv_sigma_cell_fall"):
        case_run(tmp_path, chain, pocv=True)
    assert not (tmp_path / "sta").exists()


def test_pocv_margin_that_does_not_grow_fails():
    mean = {1: 0.1, 2: 0.2, 3: 0.3}
    chainsta.check_spread(mean, {1: 0.11, 2: 0.215, 3: 0.317}, "late", "case")
    chainsta.check_spread(mean, {1: 0.09, 2: 0.185, 3: 0.283}, "early", "case")
    with pytest.raises(chainsta.ChainStaError, match="late POCV margin is 0.000000000 ns at depth 1"):
        chainsta.check_spread(mean, {1: 0.1, 2: 0.215, 3: 0.317}, "late", "case")
    with pytest.raises(chainsta.ChainStaError, match="early POCV margin is 0.015000000 ns at depth 3"):
        chainsta.check_spread(mean, {1: 0.09, 2: 0.185, 3: 0.285}, "early", "case")
    with pytest.raises(chainsta.ChainStaError, match="late POCV margin is -0.010000000 ns at depth 1"):
        chainsta.check_spread(mean, {1: 0.09, 2: 0.215, 3: 0.317}, "late", "case")


# max against min

def paths(late, early, top=(0.01, 0.01), bottom=(0.01, 0.01)):
    return ({"arrival": {1: 0.1, 2: late}, "load": {1: top[0], 2: top[1]}},
            {"arrival": {1: 0.1, 2: early}, "load": {1: bottom[0], 2: bottom[1]}})


def test_equal_loads_need_arrivals_within_the_tolerance():
    chainsta.compare_analyses(*paths(0.2 + 0.9e-6, 0.2), "case")
    chainsta.compare_analyses(*paths(0.2, 0.2 + 0.9e-6), "case")
    with pytest.raises(chainsta.ChainStaError, match="at depth 2 the max analysis arrives at 0.200001100"):
        chainsta.compare_analyses(*paths(0.2 + 1.1e-6, 0.2), "case")
    with pytest.raises(chainsta.ChainStaError, match="at depth 2 the max analysis arrives at 0.200000000"):
        chainsta.compare_analyses(*paths(0.2, 0.2 + 1.1e-6), "case")


def test_a_range_lets_the_max_analysis_arrive_later_only():
    chainsta.compare_analyses(*paths(0.25, 0.2, top=(0.012, 0.01)), "case")
    with pytest.raises(chainsta.ChainStaError, match="before the min analysis"):
        chainsta.compare_analyses(*paths(0.2, 0.25, top=(0.012, 0.01)), "case")
    with pytest.raises(chainsta.ChainStaError, match="the min analysis sees 0.012 pF at stage 1"):
        chainsta.compare_analyses(*paths(0.2, 0.2, bottom=(0.012, 0.01)), "case")


# garbled input and a failing sta

def test_a_short_chain_fails(tmp_path):
    with pytest.raises(chainsta.ChainStaError, match="16 stages, not 15"):
        case_run(tmp_path, (INV8,) * 15)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(chainsta.ChainStaError, match="Liberty file missing"):
        case_run(tmp_path, chains.single(INV8), liberty=CASES / "chain_missing.lib")


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chainsta.shutil, "which", lambda name: None)
    with pytest.raises(chainsta.ChainStaError, match="sta \\(OpenSTA\\) not found on PATH"):
        case_run(tmp_path, chains.single(INV8))


def test_a_timeout_fails(tmp_path, monkeypatch):
    def late(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"], output="pocv_mode scalar\n")
    monkeypatch.setattr(stascript.subprocess, "run", late)
    with pytest.raises(chainsta.ChainStaError, match="sta did not finish within 7 s"):
        case_run(tmp_path, chains.single(INV8), timeout=7)
    assert (tmp_path / "sta" / chainsta.LOG).read_text() == "pocv_mode scalar\n"


def test_a_cell_missing_from_the_liberty_fails(tmp_path):
    # a21oi_2 is a known cell that chain_linear.lib does not hold
    with pytest.raises(chainsta.ChainStaError, match="sta.log: (sta exit 1|OpenSTA reported)"):
        case_run(tmp_path, chains.single("sg13g2_a21oi_2"))


@pytest.mark.parametrize("value, message", [(math.nan, "wire capacitance"), (-0.001, "wire capacitance"),
                                            (None, "wire capacitance")])
def test_a_garbled_wire_load_fails(tmp_path, value, message):
    with pytest.raises(chainsta.ChainStaError, match=message):
        case_run(tmp_path, chains.single(INV8), wire=value)


@pytest.mark.parametrize("slew", [0.0, -0.05, math.inf])
def test_a_garbled_input_slew_fails(tmp_path, slew):
    with pytest.raises(chainsta.ChainStaError, match="input slew"):
        case_run(tmp_path, chains.single(INV8), slew_ns=slew)


# the report parser

@pytest.fixture(scope="module")
def report(tmp_path_factory):
    result = chainsta.run(LINEAR, MIXED, tmp_path_factory.mktemp("report"), WIRE,
                          derates={"late": {4: {name: 1.1 for name in set(MIXED)}}})
    return Path(result["report"]).read_text()


KEYS = chainsta.expected_paths([("late", 4, ())], False)


def parse(text):
    return chainsta.parse_report(text, MIXED, KEYS, "case.txt")


def test_the_report_parses(report):
    found = parse(report)
    assert set(found) == set(KEYS)
    assert found[("late 4", "max", "rise")]["arrival"][4] > found[("plain", "max", "rise")]["arrival"][4]


def test_an_unparsed_line_fails(report):
    garbled = report.replace("u2/Y (sg13g2_nor2b_1)", "u2/Y (sg13g2_nor2b_1) extra", 1)
    with pytest.raises(chainsta.ChainStaError, match="'u2/Y \\(sg13g2_nor2b_1\\) extra' with 4 columns where"):
        parse(garbled)
    lines = report.splitlines()
    position = next(number for number, line in enumerate(lines) if "u5/X" in line)
    lines[position] = lines[position].replace(".", "O", 1)
    with pytest.raises(chainsta.ChainStaError, match=f"case.txt line {position + 1}: unparsed line"):
        parse("\n".join(lines))


@pytest.mark.parametrize("old, new, message", [
    ("^ u1/Y (sg13g2_nand3_1)", "v u1/Y (sg13g2_nand3_1)", "makes a fall edge, not a rise edge"),
    ("v u1/Y (sg13g2_nand3_1)", "^ u1/Y (sg13g2_nand3_1)", "makes a rise edge, not a fall edge"),
    ("Path Type: min", "Path Type: max", "Path Type is 'max', not 'min'"),
    ("path late 4 max rise", "path late 8 max rise", "no path late 4 max rise"),
    ("path plain min fall", "path plain max rise", "path plain max rise given twice"),
    ("(Path is unconstrained)", "No paths found.", "OpenSTA found no path"),
    ("Path Group: unconstrained", "Warning: chain.v line 3, something", "OpenSTA reported: Warning"),
])
def test_a_garbled_report_fails(report, old, new, message):
    assert old in report
    with pytest.raises(chainsta.ChainStaError, match=message.replace("(", "\\(").replace(")", "\\)")):
        parse(report.replace(old, new, 1))


def test_a_missing_stage_fails(report):
    lines = [line for line in report.splitlines() if "u5/X" not in line]
    with pytest.raises(chainsta.ChainStaError, match="18 path points, not 19"):
        parse("\n".join(lines))


def test_an_unexpected_path_fails(report):
    with pytest.raises(chainsta.ChainStaError, match="unexpected path late 4 max rise"):
        chainsta.parse_report(report, MIXED, chainsta.expected_paths([], False), "case.txt")


def test_garbled_settings_fail():
    assert chainsta.parse_settings("pocv_mode normal\npocv_quantile 3.0\n", "log") == ("normal", 3.0)
    for text in ("pocv_mode normal\n", "pocv_mode other\npocv_quantile 3\n", "pocv_mode normal\npocv_quantile 0\n",
                 "pocv_mode normal\npocv_quantile nan\n", "pocv_mode normal\npocv_mode normal\npocv_quantile 3\n"):
        with pytest.raises(chainsta.ChainStaError):
            chainsta.parse_settings(text, "log")


# the mission libraries

def mission_library(corner):
    path = BUILD_LIB / f"abvar_sg13g2_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} missing: build the libraries with `abvar liberty` first")
    return path


def test_mission_slow_hot_nand3_chain(tmp_path):
    library = mission_library("mission_slow_hot")
    chain = chains.single(NAND3)
    scalar = chainsta.run(library, chain, tmp_path / "scalar", WIRE)
    timed = chainsta.run(library, chain, tmp_path / "pocv", WIRE, pocv=True)
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            figures = timed["pocv"][launch][depth]
            assert figures["mean"] == pytest.approx(scalar["plain"]["max"][launch][depth], abs=1e-6)
            assert figures["early_mean"] == pytest.approx(scalar["plain"]["min"][launch][depth], abs=1e-6)
            assert figures["early"] < figures["early_mean"] and figures["late"] > figures["mean"]
            # nand3_1 A has one sensitising state, so its range is one value and both analyses load it alike
            assert scalar["plain"]["max"][launch][depth] == pytest.approx(scalar["plain"]["min"][launch][depth],
                                                                          abs=1e-9)


def test_mission_slow_hot_inv8_chain_has_no_sigma(tmp_path):
    with pytest.raises(chainsta.ChainStaError, match="cell sg13g2_inv_8 has no"):
        chainsta.run(mission_library("mission_slow_hot"), chains.single(INV8), tmp_path, WIRE, pocv=True)
