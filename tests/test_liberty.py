"""Tests of the Liberty writer."""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from abvar import kit, liberty, libtables

CASES = Path(__file__).parent / "cases"
TYP = kit.corner("typ_1p20V_25C")


# slowest state

def test_slowest_point_by_point():
    state_a = [[1.0, 5.0], [3.0, 2.0]]
    state_b = [[4.0, 2.0], [3.0, 6.0]]
    assert liberty.slowest([state_a, state_b]) == [[4.0, 5.0], [3.0, 6.0]]
    assert liberty.slowest([state_b, state_a]) == [[4.0, 5.0], [3.0, 6.0]]


def test_slowest_empty():
    with pytest.raises(liberty.LibertyError, match="no side state"):
        liberty.slowest([])


@pytest.mark.parametrize("tables", [
    [[1.0, 2.0], [3.0, 4.0]],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0]]],
], ids=["one-dimensional", "more columns", "fewer rows"])
def test_slowest_mismatched_shapes(tables):
    with pytest.raises(liberty.LibertyError, match="shape"):
        liberty.slowest(tables)


# nldm results

def test_read_result_missing(tmp_path):
    with pytest.raises(libtables.TableError, match="missing"):
        libtables.read_nldm(tmp_path / "sg13g2_nand3_1.json")


@pytest.mark.parametrize("content", [
    (CASES / "nldm_cut_short.json").read_bytes(),
    b"\xff\xfe\x00",
    b'{"cell": "sg13g2_nand3_1"}',
], ids=["cut short", "binary", "no tables"])
def test_read_result_garbled(tmp_path, content):
    (tmp_path / "sg13g2_nand3_1.json").write_bytes(content)
    with pytest.raises(libtables.TableError, match="sg13g2_nand3_1.json"):
        libtables.read_nldm(tmp_path / "sg13g2_nand3_1.json")


# written library

def write_library(build, names, corner=TYP, data=None):
    folder = build / "nldm" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        text = json.dumps(data) if data else (CASES / f"nldm_{name.removeprefix('sg13g2_')}.json").read_text()
        (folder / f"{name}.json").write_text(text)
    return liberty.write(build, corner, names, "abvar liberty")


def text(value):
    return str(value).strip('"')


def timings(library, cell_name):
    output = [pin for pin in library.get_group("cell", cell_name).get_groups("pin") if "function" in pin][0]
    return output.get_groups("timing")


def read_by_sta(path, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs read_liberty_done\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert "read_liberty_done" in result.stdout, result.stdout
    assert "warning" not in result.stdout.lower() and "error" not in result.stdout.lower(), result.stdout


@pytest.fixture(scope="module")
def nand3(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    path = write_library(build, ["sg13g2_nand3_1"])
    return path, parse_liberty(path.read_text()), json.loads((CASES / "nldm_nand3_1.json").read_text())


def test_write_names_corner(nand3):
    path, library, _ = nand3
    assert path.name == "abvar_sg13g2_typ_1p20V_25C.lib"
    assert library.args == ["abvar_sg13g2_typ_1p20V_25C"]
    assert "at typ_1p20V_25C" in path.read_text().splitlines()[1]
    assert library.get_group("operating_conditions").args == ["typ_1p20V_25C"]
    assert (library["nom_voltage"], library["nom_temperature"]) == (1.2, 25)


@pytest.mark.parametrize("group, key", sorted(liberty.TIMING_GROUPS.items()))
def test_write_timing_tables(nand3, group, key):
    _, library, data = nand3
    groups = timings(library, "sg13g2_nand3_1")
    assert [text(timing["related_pin"]) for timing in groups] == ["A", "B", "C"]
    for timing, arc in zip(groups, data["arcs"]):
        assert timing["timing_sense"] == "negative_unate"
        assert "when" not in timing
        assert timing.get_group(group).get_array("values").tolist() == arc[key]


def test_write_power_tables(nand3):
    _, library, data = nand3
    cell = library.get_group("cell", "sg13g2_nand3_1")
    powers = cell.get_group("pin", "Y").get_groups("internal_power")
    for power, arc in zip(powers, data["arcs"]):
        assert text(power["related_pin"]) == arc["pin"]
        assert power.get_group("rise_power").get_array("values").tolist() == arc["energy_rise"]
        assert power.get_group("fall_power").get_array("values").tolist() == arc["energy_fall"]


def test_write_leakage(nand3):
    _, library, data = nand3
    cell = library.get_group("cell", "sg13g2_nand3_1")
    states = [(text(group["when"]), group["value"]) for group in cell.get_groups("leakage_power")]
    assert states[0] == ("!A&!B&!C", 11)
    assert states[-1] == ("A&B&C", 30)
    assert states == [(state["when"], state["power_pw"]) for state in data["leakage"]]
    assert cell["cell_leakage_power"] == pytest.approx((11 + 12 + 13 + 14 + 15 + 16 + 17 + 30) / 8)


def test_write_capacitance_and_area(nand3):
    _, library, _ = nand3
    cell = library.get_group("cell", "sg13g2_nand3_1")
    pin = cell.get_group("pin", "B")
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0022, 0.0026)
    assert pin["capacitance"] == pytest.approx(0.0024)
    assert cell["area"] == pytest.approx(2.4 * 3.78)


def test_write_read_by_sta(nand3, tmp_path):
    read_by_sta(nand3[0], tmp_path)


def test_write_side_states(tmp_path):
    path = write_library(tmp_path, ["sg13g2_xor2_1"])
    data = json.loads((CASES / "nldm_xor2_1.json").read_text())
    groups = timings(parse_liberty(path.read_text()), "sg13g2_xor2_1")
    assert [(text(t["related_pin"]), text(t.get("when", ""))) for t in groups] == [
        ("A", "!B"), ("A", "B"), ("A", ""), ("B", "!A"), ("B", "A"), ("B", "")]
    assert [t["timing_sense"] for t in groups[:3]] == ["positive_unate", "negative_unate", "non_unate"]
    for group, key in liberty.TIMING_GROUPS.items():
        first, second = data["arcs"][0][key], data["arcs"][1][key]
        assert groups[0].get_group(group).get_array("values").tolist() == first
        assert groups[1].get_group(group).get_array("values").tolist() == second
        slowest = groups[2].get_group(group).get_array("values")
        assert slowest.tolist() == np.maximum(first, second).tolist()
        assert slowest.tolist() not in (first, second)
    read_by_sta(path, tmp_path)


def test_write_refuses_other_corner(tmp_path):
    with pytest.raises(liberty.LibertyError, match="names sg13g2_nand3_1 at typ_1p20V_25C"):
        write_library(tmp_path, ["sg13g2_nand3_1"], corner=kit.corner("slow_1p08V_125C"))


def test_write_refuses_table_off_grid(tmp_path):
    data = json.loads((CASES / "nldm_nand3_1.json").read_text())
    data["arcs"][1]["delay_rise"] = data["arcs"][1]["delay_rise"][:2]
    with pytest.raises(liberty.LibertyError):
        write_library(tmp_path, ["sg13g2_nand3_1"], data=data)


def test_write_refuses_missing_arc(tmp_path):
    data = json.loads((CASES / "nldm_nand3_1.json").read_text())
    del data["arcs"][1]
    with pytest.raises(liberty.LibertyError):
        write_library(tmp_path, ["sg13g2_nand3_1"], data=data)
