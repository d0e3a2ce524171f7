"""Tests of the chain decks: netlist, input windows, the checks on their measures and a run of one sample."""

import json
import re
from pathlib import Path

import pytest

from abvar import aocv, chaindecks, chains, corners, kit, libtables, sampledecks, spice
from abvar.chains import ChainError

BUILD = Path(__file__).parent.parent / "build"

BUF1, INV8, NAND3, NOR2B = "sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2b_1"
A21OI, MUX2, XOR2 = "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1"
MIXED = (NAND3, A21OI, BUF1, MUX2, INV8, NOR2B, XOR2, NAND3, BUF1, A21OI, INV8, MUX2, NOR2B, XOR2, BUF1, NAND3)
INVERTING = {INV8, NAND3, NOR2B, A21OI}

# chain arc of each cell by hand: input pin, output pin and the side pins' nets
ARCS = {
    BUF1: ("A", "X", {}),
    INV8: ("A", "Y", {}),
    NAND3: ("A", "Y", {"B": "HI", "C": "HI"}),
    NOR2B: ("A", "Y", {"B_N": "HI"}),
    A21OI: ("A1", "Y", {"A2": "HI", "B1": "LO"}),
    MUX2: ("A0", "X", {"A1": "LO", "S": "LO"}),
    XOR2: ("A", "X", {"B": "LO"}),
}

# The hand netlists take their ports in an order unlike the extracted ones, so a deck that
# wired instances in the kit's order would show.
PORTS = {
    BUF1: ("VSS", "A", "X", "VDD"),
    INV8: ("A", "VDD", "Y", "VSS"),
    NAND3: ("C", "VSS", "Y", "B", "VDD", "A"),
    NOR2B: ("B_N", "Y", "VSS", "A", "VDD"),
    A21OI: ("B1", "A2", "VDD", "Y", "A1", "VSS"),
    MUX2: ("S", "A1", "X", "VDD", "A0", "VSS"),
    XOR2: ("VDD", "B", "VSS", "A", "X"),
}

SLOW_HOT = kit.Corner("mission_slow_hot", "ss", 1.08, 116.2)
MODELS = ("/models/hand.lib", "mos_ss_mismatch")
WIRE_PF = 0.005


# hand model of a chain

def hand_edges(chain, launch):
    edges, edge = [], launch
    for name in chain:
        if name in INVERTING:
            edge = "fall" if edge == "rise" else "rise"
        edges.append(edge)
    return edges


def hand_nodes(cell_name, given, driven):
    pin, output, side = ARCS[cell_name]
    nets = {pin: given, output: driven, "VDD": "VDD", "VSS": "VSS", **side}
    return " ".join(nets[port] for port in PORTS[cell_name])


def hand_instances(chain):
    lines = []
    for depth, name in enumerate(chain, start=1):
        lines.append(f"Xu{depth} {hand_nodes(name, f'n{depth - 1}', f'n{depth}')} {name}")
        driven = chain[depth] if depth < chains.STAGES else name
        lines.append(f"Xd{depth} {hand_nodes(driven, f'n{depth}', f'd{depth}')} {driven}")
        if depth == chains.STAGES:
            lines.append(f"Xe{depth} {hand_nodes(driven, f'n{depth}', f'e{depth}')} {driven}")
    return lines


def hand_build(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for name, ports in PORTS.items():
        (folder / f"{name}.spice").write_text(
            f"* {name} by hand\n.subckt {name} {' '.join(ports)}\n"
            f"X0 {ports[0]} {ports[1]} VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    return tmp_path / "build"


def flat_estimates(rise=(0.02, 0.03), fall=(0.01, 0.02)):
    """Hand estimates of a chain deck: every stage with the same delay and transition (ns) at each edge."""
    return {launch: [{"delay_ns": delay, "transition_ns": transition} for _ in range(chains.STAGES)]
            for launch, (delay, transition) in (("rise", rise), ("fall", fall))}


def deck(tmp_path, seed, chain=MIXED):
    build = hand_build(tmp_path)
    job = chaindecks.chain_job(build, SLOW_HOT, chain, "mixed1", flat_estimates(), WIRE_PF, MODELS, "deck",
                               seed=seed)
    return job, spice.render(job.template, **job.context)


# the deck

def test_instances_follow_the_netlist_port_order(tmp_path):
    _, text = deck(tmp_path, seed=11000)
    found = [line for line in text.splitlines() if line.startswith("X")]
    assert found == hand_instances(MIXED)
    assert len(found) == 2 * chains.STAGES + 1


def test_side_pins_sit_on_the_rails(tmp_path):
    _, text = deck(tmp_path, seed=None)
    lines = text.splitlines()
    assert "VHI HI 0 1.08" in lines and "VLO LO 0 0" in lines
    assert "Xu2 LO HI VDD n2 n1 VSS sg13g2_a21oi_2" in lines
    assert "Xd1 LO HI VDD d1 n1 VSS sg13g2_a21oi_2" in lines
    assert "Xu4 LO LO n4 VDD n3 VSS sg13g2_mux2_1" in lines


def test_every_node_carries_the_wire(tmp_path):
    _, text = deck(tmp_path, seed=None)
    found = [line for line in text.splitlines() if line.startswith("CW")]
    assert found == [f"CW{depth} n{depth} 0 5e-15" for depth in range(1, chains.STAGES + 1)]


def test_deck_includes_each_netlist_once(tmp_path):
    _, text = deck(tmp_path, seed=None)
    found = [line for line in text.splitlines() if line.startswith(".include")]
    folder = (tmp_path / "build" / "extracted").resolve()
    assert found == [f'.include "{folder / name}.spice"' for name in sorted(PORTS)]
    assert '.lib "/models/hand.lib" mos_ss_mismatch' in text.splitlines()


def measured(text):
    return [re.match(r"meas tran (\w+) ", line).group(1) for line in text.splitlines() if line.startswith("meas ")]


@pytest.mark.parametrize("seed", [11000, None], ids=["seeded", "nominal"])
def test_delays_are_measured_at_every_depth(tmp_path, seed):
    job, text = deck(tmp_path, seed)
    names = measured(text)
    assert len(names) == len(set(names)) and set(names) == set(job.measures)
    delays = {name for name in names if name.startswith("d_")}
    assert delays == {f"d_{launch}_{depth}" for launch in chains.EDGES for depth in range(1, chains.STAGES + 1)}
    for depth in range(1, chains.STAGES + 1):
        assert {f"leave_{depth}", f"hold_{depth}", f"end_{depth}"} <= set(names)


def test_delay_measures_target_the_edge_of_each_depth(tmp_path):
    _, text = deck(tmp_path, seed=None)
    for launch in chains.EDGES:
        edges = hand_edges(MIXED, launch)
        for depth in range(1, chains.STAGES + 1):
            (line,) = [line for line in text.splitlines() if line.startswith(f"meas tran d_{launch}_{depth} ")]
            assert line.endswith(f"targ v(n{depth}) val=0.54 {edges[depth - 1]}=1"), line
            assert f"trig v(n0) val=0.54 {launch}=1" in line


def leave(text, depth):
    """Node, level (V) and edge at which the second wave reaches stage `depth`."""
    (found,) = re.findall(rf"^meas tran leave_{depth} when v\((\w+)\)=(\S+) (rise|fall)=1$", text, re.M)
    return found[0], float(found[1]), found[2]


def test_stages_settle_before_the_second_wave(tmp_path):
    _, text = deck(tmp_path, seed=None)
    # on the second wave stage 1 sees a fall, stage 2 a rise and stage 4 a fall
    assert leave(text, 1) == ("n0", pytest.approx(0.99 * VDD, rel=1e-12), "fall")
    assert leave(text, 2) == ("n1", pytest.approx(0.01 * VDD, rel=1e-12), "rise")
    assert leave(text, 4) == ("n3", pytest.approx(0.99 * VDD, rel=1e-12), "fall")
    assert "meas tran hold_2 find v(n2) at=$&leave_2" in text.splitlines()


def test_repeat_runs_only_with_a_seed(tmp_path):
    _, seeded = deck(tmp_path / "seeded", seed=11000)
    _, nominal = deck(tmp_path / "nominal", seed=None)
    transients = [[line for line in text.splitlines() if line.startswith("tran ")] for text in (seeded, nominal)]
    assert (len(transients[0]), len(transients[1])) == (2, 1)
    assert "again_rise_1" in seeded and "again_rise_1" not in nominal
    assert "seed=11000" in seeded and "seed=" not in nominal


# windows by hand

def test_windows_by_hand():
    estimates = flat_estimates()
    estimates["rise"][4]["transition_ns"] = 0.20
    estimates["fall"][3]["transition_ns"] = 0.03
    # stage 5 settles last: 5 * 0.02 + 3 * 0.20 = 0.70 ns from the rise, while the fall reaches
    # its input at 4 * 0.01 - 0.03 = 0.01 ns, so the pulse needs 0.69 ns
    width, stop, repeat = chaindecks.windows(estimates)
    assert width == pytest.approx(0.92, abs=1e-12)     # 1.25 * 0.69 + 0.05 = 0.9125
    assert stop == pytest.approx(1.37, abs=1e-12)      # 0.02 + 0.92 + 0.096 + 1.25 * (0.16 + 0.06) + 0.05 = 1.361
    assert repeat == pytest.approx(0.31, abs=1e-12)    # 0.02 + 0.096 + 1.25 * (0.02 + 0.09) + 0.05 = 0.3035


def test_windows_scale_by_hand():
    estimates = flat_estimates()
    estimates["rise"][4]["transition_ns"] = 0.20
    estimates["fall"][3]["transition_ns"] = 0.03
    width, stop, repeat = chaindecks.windows(estimates, scale=2.0)
    assert width == pytest.approx(1.78, abs=1e-12)     # 2.5 * 0.69 + 0.05 = 1.775
    assert stop == pytest.approx(2.50, abs=1e-12)      # 0.02 + 1.78 + 0.096 + 2.5 * 0.22 + 0.05 = 2.496
    assert repeat == pytest.approx(0.45, abs=1e-12)    # 0.02 + 0.096 + 2.5 * 0.11 + 0.05 = 0.441


def test_windows_of_a_flat_chain_end_at_the_last_stage():
    # rise 0.02 a stage and fall 0.01: stage 16 needs 16 * 0.02 + 0.09 - (15 * 0.01 - 0.02) = 0.28 ns
    width, _, _ = chaindecks.windows(flat_estimates())
    assert width == pytest.approx(0.40, abs=1e-12)     # 1.25 * 0.28 + 0.05


def test_windows_count_no_negative_delay():
    estimates = flat_estimates()
    estimates["fall"][0]["delay_ns"] = -0.01
    # the falling wave then counts stage 1 as 0 and reaches stage 16 at 14 * 0.01 - 0.02 = 0.12 ns
    width, stop, _ = chaindecks.windows(estimates)
    assert width == pytest.approx(0.42, abs=1e-12)     # 1.25 * (0.41 - 0.12) + 0.05 = 0.4125
    assert stop == pytest.approx(0.85, abs=1e-12)      # 0.02 + 0.42 + 0.096 + 1.25 * (0.15 + 0.06) + 0.05 = 0.8485


# clamp

INDEX = (0.0186, 0.0576, 0.174, 0.5)


@pytest.mark.parametrize("slew, expected", [
    (0.001, 0.0186),
    (0.0186, 0.0186),
    (0.1, 0.1),
    (0.5, 0.5),
    (0.9, 0.5),
], ids=["below", "first", "inside", "last", "above"])
def test_clamp(slew, expected):
    assert chaindecks.clamp(slew, INDEX) == expected


# the checks on a deck's measures

VDD = 1.08
LIMIT = chaindecks.SETTLE_FRACTION * VDD


def job_of(chain=MIXED, repeat=True):
    context = {"vdd": VDD, "chain": list(chain)}
    return spice.Job("chains", "mixed1", SLOW_HOT.name, "local/sample000", "chain.sp", context,
                     chaindecks.measures(repeat))


def rail(chain, depth, launch):
    return VDD if hand_edges(chain, launch)[depth - 1] == "rise" else 0.0


def settled_values(chain=MIXED, repeat=True):
    """Measures of a deck whose stages all settled, with delays of 0.1 ns a stage."""
    values = {}
    for depth in range(1, chains.STAGES + 1):
        values[f"leave_{depth}"] = 1e-9 + depth * 1e-10
        values[f"hold_{depth}"] = rail(chain, depth, "rise")
        values[f"end_{depth}"] = rail(chain, depth, "fall")
        values[f"d_rise_{depth}"] = depth * 1e-10
        values[f"d_fall_{depth}"] = depth * 1.1e-10
    if repeat:
        values["again_rise_1"] = values["d_rise_1"]
    return values


def test_settled_deck_gives_its_delays_in_ns():
    found = chaindecks.delays(job_of(), settled_values())
    assert sorted(found["rise"]) == sorted(found["fall"]) == list(range(1, chains.STAGES + 1))
    for depth in range(1, chains.STAGES + 1):
        assert found["rise"][depth] == pytest.approx(depth * 0.1, rel=1e-12)
        assert found["fall"][depth] == pytest.approx(depth * 0.11, rel=1e-12)


# stage 1 (nand3_1) falls after the first wave and stage 3 (buf_1) rises
@pytest.mark.parametrize("key, depth", [("hold", 1), ("hold", 3), ("end", 1), ("end", 3), ("end", 16)])
@pytest.mark.parametrize("step, passed", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
def test_stage_off_its_rail(key, depth, step, passed):
    values = settled_values()
    level = values[f"{key}_{depth}"]
    values[f"{key}_{depth}"] = level + (LIMIT * step if level == 0 else -LIMIT * step)
    if passed:
        chaindecks.delays(job_of(), values)
    else:
        with pytest.raises(ChainError, match=f"stage {depth} sat at"):
            chaindecks.delays(job_of(), values)


def test_rails_are_the_hand_ones():
    assert [rail(MIXED, depth, "rise") for depth in (1, 2, 3)] == [0.0, VDD, VDD]
    assert [rail(MIXED, depth, "fall") for depth in (1, 2, 3, 16)] == [VDD, 0.0, 0.0, VDD]


@pytest.mark.parametrize("shift", [1e-15, -1e-15])
def test_repeated_first_point_that_differs(shift):
    values = settled_values()
    values["again_rise_1"] = values["d_rise_1"] + shift
    with pytest.raises(ChainError, match="repeated first point differs"):
        chaindecks.delays(job_of(), values)


def test_nominal_deck_has_no_repeat():
    values = settled_values(repeat=False)
    assert chaindecks.delays(job_of(repeat=False), values)["rise"][1] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["d_rise_1", "d_fall_16", "d_rise_6"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_delay_not_positive(name, value):
    values = settled_values()
    values[name] = value
    if name == "d_rise_1":
        values["again_rise_1"] = value
    with pytest.raises(ChainError, match="not positive"):
        chaindecks.delays(job_of(), values)


@pytest.mark.parametrize("name", ["hold_5", "end_16", "d_fall_12", "d_rise_5", "d_rise_1", "again_rise_1", "leave_3"])
def test_missing_measure(name):
    values = settled_values()
    del values[name]
    with pytest.raises(ChainError, match=f"missing.*{name}"):
        chaindecks.delays(job_of(), values)


@pytest.mark.parametrize("name", ["hold_5", "end_16", "d_fall_12", "again_rise_1"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.5", None])
def test_garbled_measure(name, value):
    values = settled_values()
    values[name] = value
    with pytest.raises(ChainError, match=name):
        chaindecks.delays(job_of(), values)


# one sample of the build's nand3_1 chain run again

def test_sample_runs_again_to_the_same_delays(tmp_path):
    path = BUILD / "chains.json"
    assert path.is_file(), f"{path} missing, run abvar chains first"
    data = json.loads(path.read_text())
    corner = corners.mission_cases(BUILD)["slow_hot"]
    chain = chains.single(NAND3)
    library = libtables.Library(aocv.library_path(BUILD, corner.name))
    estimates = aocv.estimates(library, BUILD, corner, chain, data["wire_pf"])
    seed = data["seeds"][corner.name]["table"][0]
    job = chaindecks.chain_job(BUILD, corner, chain, NAND3, estimates, data["wire_pf"],
                               sampledecks.local_models(corner), "local/sample000", seed=seed)
    results = spice.run_jobs("chains", [job], tmp_path, workers=1, progress=False)
    found = chaindecks.delays(job, results[job.key])
    stored = data["delays"][corner.name][NAND3]["local"]
    for launch in chains.EDGES:
        for depth in chains.ALL_DEPTHS:
            assert found[launch][depth] == pytest.approx(stored[launch][str(depth)][0], rel=1e-6), (launch, depth)
