"""Tests of cell functions, arcs, extracted netlists and the kit."""

import tomllib
from pathlib import Path

import pytest

from abvar import cells, kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# function parser

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, True),
    ("A'", {"A": 1}, False),
    ("A&B", {"A": 1, "B": 0}, False),
    ("A*B", {"A": 1, "B": 1}, True),
    ("A B", {"A": 1, "B": 0}, False),
    ("A|B", {"A": 0, "B": 1}, True),
    ("A+B", {"A": 0, "B": 0}, False),
    ("A^B", {"A": 1, "B": 1}, False),
    ("A^B", {"A": 0, "B": 1}, True),
    ("!(A&B&C)", {"A": 1, "B": 1, "C": 0}, True),
    ("(A+B)'", {"A": 0, "B": 0}, True),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("!A&B", {"A": 0, "B": 1}, True),
    ("!!A", {"A": 1}, True),
    ("A&1", {"A": 1}, True),
])
def test_function_evaluates(text, values, expected):
    assert cells.Function(text)(values) is expected


def test_function_xor_binds_before_and():
    # Liberty applies ^ before &, so A^B&C is (A^B)&C.
    assert cells.Function("A^B&C")({"A": 1, "B": 0, "C": 0}) is False


def test_function_pins():
    assert cells.Function("(!S&A0)|(S&A1)").pins == {"S", "A0", "A1"}


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A$B", "A||B", "", "A&2", "()"])
def test_function_garbled(text):
    with pytest.raises(cells.CellError, match="cannot read function"):
        cells.Function(text)


def test_function_unknown_pin():
    with pytest.raises(cells.CellError, match="pin C"):
        cells.Function("A&C")({"A": 1, "B": 1})


# arcs

def arc_summary(name):
    return sorted((arc.pin, arc.side, arc.positive) for arc in cells.arcs(cells.cell(name)))


@pytest.mark.parametrize("name, expected", [
    ("sg13g2_buf_1", [("A", (), True)]),
    ("sg13g2_buf_2", [("A", (), True)]),
    ("sg13g2_inv_8", [("A", (), False)]),
    ("sg13g2_nand3_1", [
        ("A", (("B", 1), ("C", 1)), False),
        ("B", (("A", 1), ("C", 1)), False),
        ("C", (("A", 1), ("B", 1)), False),
    ]),
    ("sg13g2_nor2b_1", [("A", (("B_N", 1),), False), ("B_N", (("A", 0),), True)]),
    ("sg13g2_a21oi_2", [
        ("A1", (("A2", 1), ("B1", 0)), False),
        ("A2", (("A1", 1), ("B1", 0)), False),
        ("B1", (("A1", 0), ("A2", 0)), False),
        ("B1", (("A1", 0), ("A2", 1)), False),
        ("B1", (("A1", 1), ("A2", 0)), False),
    ]),
    ("sg13g2_mux2_1", [
        ("A0", (("A1", 0), ("S", 0)), True),
        ("A0", (("A1", 1), ("S", 0)), True),
        ("A1", (("A0", 0), ("S", 1)), True),
        ("A1", (("A0", 1), ("S", 1)), True),
        ("S", (("A0", 0), ("A1", 1)), True),
        ("S", (("A0", 1), ("A1", 0)), False),
    ]),
    ("sg13g2_xor2_1", [
        ("A", (("B", 0),), True),
        ("A", (("B", 1),), False),
        ("B", (("A", 0),), True),
        ("B", (("A", 1),), False),
    ]),
])
def test_arcs(name, expected):
    assert arc_summary(name) == expected


def test_arc_names():
    arc = cells.arcs(cells.cell("sg13g2_nand3_1"))[0]
    assert (arc.label, arc.when, arc.sense) == ("A-Y-B1C1", "B&C", "negative_unate")
    assert cells.arcs(cells.cell("sg13g2_inv_8"))[0].label == "A-Y"


def test_unate_sense():
    arcs = cells.arcs(cells.cell("sg13g2_mux2_1"))
    assert cells.unate_sense([arc for arc in arcs if arc.pin == "S"]) == "non_unate"
    assert cells.unate_sense([arc for arc in arcs if arc.pin == "A0"]) == "positive_unate"
    assert cells.unate_sense(cells.arcs(cells.cell("sg13g2_inv_8"))) == "negative_unate"


def test_unknown_cell():
    with pytest.raises(cells.CellError, match="unknown cell"):
        cells.cell("sg13g2_nocell_1")


# extracted netlists

def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} missing, run `abvar extract`"
    return path


def test_read_netlist_extracted():
    path = extracted("sg13g2_nand3_1")
    ports = cells.read_netlist(path, "sg13g2_nand3_1")
    assert ports == ("Y", "A", "B", "C", "VDD", "VSS")
    cells.check_ports(cells.cell("sg13g2_nand3_1"), ports, path)


def test_read_netlist_continuation():
    assert cells.read_netlist(CASES / "netlist_continued.spice", "sg13g2_nand3_1") == (
        "Y", "A", "B", "C", "VDD", "VSS")


@pytest.mark.parametrize("file, message", [
    ("netlist_absent.spice", "missing.*abvar extract"),
    ("netlist_other_cell.spice", "no subcircuit sg13g2_inv_8"),
    ("netlist_no_ends.spice", "no .ends"),
    ("netlist_no_transistor.spice", "no transistor"),
])
def test_read_netlist_refuses(file, message):
    with pytest.raises(cells.CellError, match=message):
        cells.read_netlist(CASES / file, "sg13g2_inv_8")


def test_check_ports_mismatch():
    path = CASES / "netlist_wrong_ports.spice"
    ports = cells.read_netlist(path, "sg13g2_inv_8")
    with pytest.raises(cells.CellError, match="do not match"):
        cells.check_ports(cells.cell("sg13g2_inv_8"), ports, path)


@pytest.mark.parametrize("file", ["netlist_repeated_port.spice", "netlist_extra_repeat.spice"])
def test_check_ports_repeated(file):
    path = CASES / file
    ports = cells.read_netlist(path, "sg13g2_inv_8")
    with pytest.raises(cells.CellError, match="port A of sg13g2_inv_8 more than once"):
        cells.check_ports(cells.cell("sg13g2_inv_8"), ports, path)


# kit

def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit_corner'"):
        kit.corner("nokit_corner")


def test_unknown_kit(monkeypatch):
    monkeypatch.setattr(kit, "PDK", "nokit")
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.mos_lib()


@pytest.mark.parametrize("name, width, height", [
    ("sg13g2_nand3_1", 2.4, 3.78),
    ("sg13g2_inv_8", 4.8, 3.78),
])
def test_cell_area(name, width, height):
    assert kit.cell_area(name) == pytest.approx(width * height, rel=1e-9)


def test_cell_area_missing_cell():
    with pytest.raises(kit.KitError, match="sg13g2_nocell_1 not in"):
        kit.cell_area("sg13g2_nocell_1")


def test_cell_area_missing_lef(tmp_path):
    with pytest.raises(kit.KitError, match="LEF missing"):
        kit.cell_area("sg13g2_nand3_1", tmp_path / "sg13g2_stdcell.lef")


def test_cell_area_no_size():
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.cell_area("sg13g2_inv_8", CASES / "lef_no_size.lef")


def test_kit_corners_match_limits():
    limits = tomllib.loads((ROOT / "signoff" / "abvar.limits.toml").read_text())
    locked = [(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in limits["corner"]]
    assert [(c.name, c.process, c.vdd, c.temp) for c in kit.KIT_CORNERS] == locked
