"""Tests of the mapped netlist reader and the search for sensitised paths."""

import pytest

from abvar import pathsearch
from abvar.cells import CI_SAMPLE
from abvar.pathsearch import Candidate, PathError

BUF1, INV8, NAND3, NOR2B = CI_SAMPLE

# Without the cone rule the longest path would be a u0 u1 u3 u4 u5 (five stages, with b low and c
# high). u3 has n1 and n2 in a's cone, so the longest allowed path is b u2 u3 u4 u5.
REJOIN = """/* written by hand for tests/test_pathsearch.py */
module rejoin(a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n0;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  sg13g2_buf_1 u0 (.A(a), .X(n0));
  sg13g2_buf_1 u1 (.A(n0), .X(n1));
  sg13g2_nand3_1 u2 (.A(a), .B(b), .C(c), .Y(n2));
  sg13g2_nand3_1 u3 (.A(n1), .B(n2), .C(c), .Y(n3));
  sg13g2_buf_1 u4 (.A(n3), .X(n4));
  sg13g2_inv_8 u5 (.A(n4), .Y(y));
  sg13g2_inv_8 u6 (.A(n2), .Y(z));
endmodule
"""

CHAIN = """module chain(a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_nor2b_1 u2 (.A(n1), .B_N(b), .Y(y));
endmodule
"""


def read(text, cell_names=CI_SAMPLE):
    return pathsearch.read_verilog(text, "case.v", cell_names)


# reading

def test_hand_netlist_reads_with_its_ports_and_pin_order():
    netlist = read(REJOIN)
    assert netlist.module == "rejoin"
    assert netlist.inputs == ("a", "b", "c") and netlist.outputs == ("y", "z")
    u3 = next(instance for instance in netlist.instances if instance.name == "u3")
    assert u3.pins == (("Y", "n3"), ("A", "n1"), ("B", "n2"), ("C", "c"))
    order = [instance.name for instance in netlist.ordered()]
    assert order.index("u1") < order.index("u3") and order.index("u2") < order.index("u3")


def test_bus_ports_read_most_significant_bit_first():
    text = CHAIN.replace("input a;", "input [1:0] a;").replace(".A(a)", ".A(a[0])")
    text = text.replace("u2 (.A(n1), .B_N(b)", "u2 (.A(n1), .B_N(a[1])").replace("input b;\n", "")
    assert read(text).inputs == ("a[1]", "a[0]")


@pytest.mark.parametrize("text, message", [
    (CHAIN.replace(".B_N(b)", ".B_N(b) garbage"), "unparsed connection"),
    (CHAIN.replace("wire n1;", "wire n1 = a;"), "unparsed statement"),
    (CHAIN.replace("sg13g2_inv_8 u1", "sg13g2_xor2_1 u1"), "not in the library"),
    (CHAIN.replace("sg13g2_inv_8 u1", "nokit_inv u1"), "not in the library"),
    (CHAIN.replace(".B_N(b)", ".B(b)"), "not the pins of"),
    (CHAIN.replace(".B_N(b)", ".A(b)"), "connects pin A twice"),
    (CHAIN.replace("endmodule", "sg13g2_buf_1 u3 (.A(b), .X(n1));\nendmodule"), "more than one driver"),
    (CHAIN.replace("endmodule", "sg13g2_buf_1 u3 (.A(n1), .X(b));\nendmodule"), "more than one driver"),
    (CHAIN.replace(".A(a), .Y(n1)", ".A(n9), .Y(n1)"), "net n9 has no driver"),
    (CHAIN.replace(".A(a), .Y(n1)", ".A(y), .Y(n1)"), "loop"),
    (CHAIN.replace("u2 (.A(n1), .B_N(b), .Y(y))", "u2 (.A(n1), .B_N(b), .Y(n2))"), "output y has no driver"),
    (CHAIN.replace("endmodule", ""), "no whole module"),
    (CHAIN + "module other(a);\n", "after endmodule"),
    (CHAIN.replace("endmodule", "module other(a);\nendmodule"), "more than one module"),
    ("", "no whole module"),
])
def test_garbled_netlists_are_refused(text, message):
    with pytest.raises(PathError, match=message):
        read(text)


@pytest.mark.parametrize("tail", ["sg13g2_buf_1 u9 (.A(a), .X(q));\n", "wire w;\n"], ids=["instance", "wire"])
def test_a_statement_after_endmodule_is_refused(tail):
    with pytest.raises(PathError, match="after endmodule"):
        read(CHAIN + tail)


def test_simulation_follows_the_cell_functions():
    netlist = read(CHAIN)
    levels = pathsearch.simulate(netlist, [0, 1, 2, 3])
    # y = !(!a | !b) = a & b, with bit 0 for a and bit 1 for b
    assert levels["n1"].tolist() == [True, False, True, False]
    assert levels["y"].tolist() == [False, False, False, True]


# search

def test_search_finds_the_longest_allowed_path_by_hand():
    found = pathsearch.search(read(REJOIN))
    best = pathsearch.longest(found, "fall")[0]
    assert (best.start, best.launch, best.end, best.edge) == ("b", "rise", "y", "fall")
    assert best.nets == ("b", "n2", "n3", "n4", "y")
    assert best.stages == (("u2", NAND3, "B"), ("u3", NAND3, "B"), ("u4", BUF1, "A"), ("u5", INV8, "A"))
    # a and c high (bits 0 and 2), b switches (bit 1)
    assert (best.before, best.after) == (0b101, 0b111)
    # b, n2, n3, n4 and y, and z off the path
    assert best.switching == 6
    rising = pathsearch.longest(found, "rise")[0]
    assert rising.nets == best.nets and (rising.launch, rising.before, rising.after) == ("fall", 0b111, 0b101)


def test_search_does_not_extend_through_an_instance_with_two_inputs_in_the_cone():
    found = pathsearch.search(read(REJOIN))
    assert max(candidate.length for candidate in found) == 4
    from_a = [candidate for candidate in found if candidate.start == "a"]
    assert from_a and all("u3" not in [name for name, _, _ in candidate.stages] for candidate in from_a)
    assert {candidate.nets for candidate in from_a} == {("a", "n2", "z")}
    with pytest.raises(PathError, match="5 stages or more"):
        pathsearch.search(read(REJOIN), minimum=5)


def test_side_inputs_of_a_path():
    netlist = read(REJOIN)
    best = pathsearch.longest(pathsearch.search(netlist), "fall")[0]
    assert pathsearch.side_inputs(netlist, best) == (("u2", "A", "a"), ("u2", "C", "c"), ("u3", "A", "n1"),
                                                     ("u3", "C", "c"))


def test_search_refuses_more_inputs_than_it_can_hold():
    count = pathsearch.MAX_INPUTS + 1
    ports = ", ".join(f"i{bit}" for bit in range(count))
    declarations = "".join(f"  input i{bit};\n" for bit in range(count))
    text = f"module wide({ports}, y);\n{declarations}  output y;\n  sg13g2_buf_1 u1 (.A(i0), .X(y));\nendmodule\n"
    with pytest.raises(PathError, match="too many"):
        pathsearch.search(read(text))


# ranking

def candidate(cell_list, switching, start="a", edge="rise", before=0):
    stages = tuple((f"u{number}", cell, "A") for number, cell in enumerate(cell_list))
    nets = (start,) + tuple(f"n{number}" for number in range(len(cell_list)))
    edges = ("rise",) * (len(nets) - 1) + (edge,)
    return Candidate(start, "rise", nets[-1], edge, nets, stages, before, before + 1, switching, edges)


def both_orders(first, second):
    return [[first, second], [second, first]]


def test_the_longest_path_is_picked_in_both_orders():
    # the shorter one has more kinds of cell, fewer switching nets and the earlier start
    longer = candidate([BUF1] * 5, switching=40, start="z")
    shorter = candidate([BUF1, INV8, NAND3, NOR2B], switching=5, start="a")
    for order in both_orders(longer, shorter):
        assert pathsearch.longest(order, "rise") == [longer, shorter]


def test_more_kinds_of_cell_win_a_tie_of_length_in_both_orders():
    varied = candidate([BUF1, INV8, NAND3], switching=20, start="z")
    plain = candidate([BUF1, BUF1, INV8], switching=3, start="a")
    for order in both_orders(varied, plain):
        assert pathsearch.longest(order, "rise") == [varied, plain]


def test_fewer_switching_nets_win_a_tie_of_length_and_kinds_in_both_orders():
    quiet = candidate([BUF1, INV8, INV8], switching=6, start="z")
    busy = candidate([INV8, BUF1, BUF1], switching=7, start="a")
    for order in both_orders(quiet, busy):
        assert pathsearch.longest(order, "rise") == [quiet, busy]


def test_longest_keeps_only_the_edge_asked_for():
    rising = candidate([BUF1] * 2, switching=3)
    falling = candidate([BUF1] * 6, switching=3, edge="fall")
    assert pathsearch.longest([falling, rising], "rise") == [rising]
    assert pathsearch.longest([falling, rising], "fall") == [falling]


# A non-unate stage keeps or turns the edge by its side level, so the search records each net's edge
# under the pair and the report parser expects those, not an edge through a fixed side state.
XOR = """module xorpath(a, s, y);
  input a;
  input s;
  output y;
  wire n1;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_xor2_1 u2 (.A(n1), .B(s), .X(y));
endmodule
"""


def test_edges_follow_the_side_level_of_a_non_unate_stage():
    from abvar import cells, paths

    netlist = pathsearch.read_verilog(XOR, "xor.v", cells.FULL)
    found = [candidate for candidate in pathsearch.search(netlist, 2) if candidate.nets == ("a", "n1", "y")]
    assert sorted(candidate.launch for candidate in found) == ["fall", "rise"]
    turn = {"rise": "fall", "fall": "rise"}
    for candidate in found:
        side = (candidate.before >> netlist.inputs.index("s")) & 1
        middle = turn[candidate.launch]
        edges = (candidate.launch, middle, turn[middle] if side else middle)
        assert candidate.edges == edges and candidate.edge == edges[-1]
        points = paths._expected_points(candidate)
        assert [edge for _, _, edge in points] == [edges[0], edges[0], edges[0], edges[1], edges[1], edges[2],
                                                   edges[2]]

    # the same path under the other side level turns the last edge the other way
    last = turn[found[0].edges[2]]
    flipped = pathsearch.Candidate(found[0].start, found[0].launch, found[0].end, last, found[0].nets,
                                   found[0].stages, found[0].before ^ 2, found[0].after ^ 2, 0,
                                   found[0].edges[:2] + (last,))
    assert [edge for _, _, edge in paths._expected_points(flipped)][-1] == turn[found[0].edges[2]]
