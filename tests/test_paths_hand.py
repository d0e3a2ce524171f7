"""Hand checks of the timed paths at typ_1p20V_25C, and the report, on the build that CI has just made."""

import copy
import json
from pathlib import Path

import pytest

from abvar import cells, chaindecks, chains, corners, kit, libtables, paths
from abvar.paths import PathsError

BUILD = Path(__file__).parent.parent / "build"
CORNER = "typ_1p20V_25C"
FOLDER = BUILD / "paths" / CORNER
HALF_DIGIT = 0.5 * 10 ** -paths.SDF_DIGITS


def built(path):
    """A file of the build that CI makes before the tests; a missing one fails."""
    assert path.is_file(), f"{path} is missing: run `abvar paths --sample ci` before the tests"
    return path


@pytest.fixture(scope="module")
def typ_build():
    mapped = built(FOLDER / "yosys" / "mapped.v")
    netlist = paths.read_mapped(mapped, cells.CI_SAMPLE)
    chosen = paths.candidates(netlist, mapped.read_text())
    report = built(FOLDER / "sta" / "report.txt")
    again = built(FOLDER / "sta_sdf" / "report.txt")
    return {"library": libtables.Library(built(BUILD / "lib" / f"abvar_sg13g2_{CORNER}.lib")),
            "plain": paths.parse_report(report.read_text(), chosen, report),
            "annotated": paths.parse_report(again.read_text(), chosen, again),
            "sdf": built(FOLDER / f"{paths.TOP}.sdf").read_text()}


@pytest.mark.parametrize("edge", paths.EDGES)
@pytest.mark.parametrize("analysis", paths.ANALYSES)
def test_hand_tables_sum_to_the_arrival(typ_build, edge, analysis):
    path = typ_build["plain"][(paths.label_of(edge, 0), analysis)]
    found = paths.hand_checks(typ_build["library"], path, typ_build["sdf"], "hand", analysis)

    # the figures themselves, not only the absence of an error
    assert len(path["stages"]) >= paths.MIN_STAGES
    assert found["path_sum_ns"] == pytest.approx(path["arrival_ns"], abs=paths.LOOKUP_TOLERANCE_NS * len(path["stages"]))
    assert found["table_ns"] == pytest.approx(found["sdf_ns"], abs=HALF_DIGIT + paths.LOOKUP_TOLERANCE_NS)
    assert found["instance"] == max(path["stages"], key=lambda stage: stage["delay_ns"])["instance"]
    assert found["path_arrival_ns"] > 0.5


def test_hand_min_and_max_iopaths_differ(typ_build):
    """The SDF's min and max values of the hand-checked IOPATH differ, so reading the wrong one shows."""
    stage = max(typ_build["plain"][("rise0", "max")]["stages"], key=lambda row: row["delay_ns"])
    iopath = paths.sdf_iopath(typ_build["sdf"], stage["instance"], stage["pin"], cells.cell(stage["cell"]).output,
                              "sdf")
    low, high = iopath[stage["output_edge"]]
    assert high - low > 1e-4


def test_the_built_sdf_reads_back_within_half_a_digit(typ_build):
    assert paths.compare_sdf(typ_build["plain"], typ_build["annotated"], "typ") <= paths.half_digit()


def test_hand_checks_fail_a_doubled_arrival(typ_build):
    path = copy.deepcopy(typ_build["plain"][("rise0", "max")])
    path["arrival_ns"] *= 2
    with pytest.raises(PathsError, match="the tables sum to"):
        paths.hand_checks(typ_build["library"], path, typ_build["sdf"], "typ")


def test_hand_checks_fail_swapped_output_edges(typ_build):
    path = copy.deepcopy(typ_build["plain"][("rise0", "max")])
    for stage in path["stages"]:
        stage["output_edge"] = "fall" if stage["output_edge"] == "rise" else "rise"
    with pytest.raises(PathsError, match="the tables sum to"):
        paths.hand_checks(typ_build["library"], path, typ_build["sdf"], "typ")


# chains

NAND3 = "sg13g2_nand3_1"


def chain_row(data, corner_name, cell_name, launch, depth):
    found = [row for row in data["corners"][corner_name]["chains"]
             if (row["chain"], row["launch"], row["depth"]) == (cell_name, launch, depth)]
    assert len(found) == 1
    return found[0]


def pin_range(library, cell_name, pin, key):
    groups = library.group.get_groups("cell", cell_name)[0].get_groups("pin", pin)
    assert len(groups) == 1
    rows = library.numbers(groups[0], key, f"{cell_name} pin {pin}")
    assert rows is not None, f"{cell_name} pin {pin} has no {key}"
    values = [value for row in rows for value in row]
    assert len(values) == 2 and values[0] <= values[1], f"{cell_name} pin {pin}: {key} is {values}"
    return values


def test_hand_the_first_chain_stage_is_the_library_table():
    """nand3_1 chain, rising launch, depth 1, max analysis: the output falls, so the two receiving
    pins see a falling input and the max analysis loads each with the top of its fall range."""
    data = json.loads(built(BUILD / paths.RESULT).read_text())
    row = chain_row(data, CORNER, NAND3, "rise", 1)
    library = libtables.Library(built(BUILD / "lib" / f"abvar_sg13g2_{CORNER}.lib"))
    arc = chains.chain_arc(NAND3)
    assert (arc.pin, arc.output, arc.positive) == ("A", "Y", False)
    tables = library.tables(NAND3, arc.pin, arc.output, arc.when)

    def read(table_name, load):
        table = tables[table_name]
        return libtables.interpolate(table.index_1, table.index_2, table.values, chains.INPUT_SLEW_NS, load,
                                     extend=True)

    fall_top = pin_range(library, NAND3, arc.pin, "fall_capacitance_range")[1]
    load = 2 * fall_top + paths.LOAD_PF
    expected = read("cell_fall", load)
    assert row["sta_max_ns"] == pytest.approx(expected, abs=paths.LOOKUP_TOLERANCE_NS)

    # the rising table or one pin's load would be caught
    assert abs(read("cell_rise", load) - expected) > 10 * paths.LOOKUP_TOLERANCE_NS
    assert abs(read("cell_fall", fall_top + paths.LOAD_PF) - expected) > 10 * paths.LOOKUP_TOLERANCE_NS
    assert abs(read("cell_fall", 4 * fall_top + paths.LOAD_PF) - expected) > 10 * paths.LOOKUP_TOLERANCE_NS


def test_the_kit_corner_chain_decks_run_beside_the_adder_without_a_clash():
    jobs = paths.chain_jobs(BUILD, kit.corner(CORNER))
    assert [job.key for job in jobs.values()] == [("paths", name, CORNER, paths.CHAIN_JOB)
                                                  for name in paths.CHAIN_CELLS]
    for name, job in jobs.items():
        assert job.cell != paths.TOP and job.context["chain"] == list(chains.single(name))
        assert job.context["wire"] == pytest.approx(paths.LOAD_PF * 1e-12, rel=1e-12)
        assert job.context["slew_ns"] == chains.INPUT_SLEW_NS and job.context["section"] == "mos_tt"
        assert job.context["options"] == chaindecks.TRANSIENT.options


def test_the_mission_chains_are_the_chains_stage_nominal_decks():
    data = json.loads(built(BUILD / paths.RESULT).read_text())
    reference = chaindecks.read_chains(built(BUILD / chaindecks.RESULT))
    assert data["chain_reference"].endswith(f"build/{chaindecks.RESULT}")
    for corner_name in corners.MISSION_CORNERS:
        for cell_name in paths.CHAIN_CELLS:
            for launch in chains.EDGES:
                for depth in paths.CHAIN_DEPTHS:
                    row = chain_row(data, corner_name, cell_name, launch, depth)
                    nominal = reference["delays"][corner_name][chaindecks.table_name(cell_name)]["nominal"]
                    assert row["source"] == chaindecks.RESULT
                    assert row["ngspice_ns"] == nominal[launch][str(depth)]
    for corner_name in set(data["corners"]) - set(corners.MISSION_CORNERS):
        assert {row["source"] for row in data["corners"][corner_name]["chains"]} == {"paths"}


# report

def test_the_report_gives_the_result_and_needs_every_field(tmp_path):
    data = json.loads(built(BUILD / paths.RESULT).read_text())
    row = data["corners"][CORNER]["paths"][0]
    out = paths.report(BUILD / paths.RESULT, tmp_path / "paths.md")
    text = out.read_text()
    assert f"on {data['commit']}." in text
    assert (f"| {CORNER} | {row['start']} {row['launch']} to {row['end']} | {row['edge']} | {row['stages']} "
            f"| {row['ngspice_ns']:.4f} | {row['sta_max_ns']:.4f} | {row['error_max'] * 100:+.2f}% ") in text

    del data["commit"]
    (tmp_path / "garbled.json").write_text(json.dumps(data))
    with pytest.raises(PathsError, match="no 'commit'"):
        paths.report(tmp_path / "garbled.json", tmp_path / "again.md")
