"""Hand checks of the timed paths at typ_1p20V_25C on the build that CI has just made."""

from pathlib import Path

import pytest

from abvar import cells, libtables, paths

BUILD = Path(__file__).parent.parent / "build"
CORNER = "typ_1p20V_25C"


def _timed():
    folder = BUILD / "paths" / CORNER
    mapped = folder / "yosys" / "mapped.v"
    report = folder / "sta" / "report.txt"
    sdf = folder / f"{paths.TOP}.sdf"
    for needed in (mapped, report, sdf):
        assert needed.is_file(), f"{needed} missing (run `abvar paths` first)"
    netlist = paths.read_mapped(mapped, cells.CI_SAMPLE)
    chosen = paths.candidates(netlist, mapped.read_text())
    return chosen, paths.parse_report(report.read_text(), chosen, report), sdf.read_text()


@pytest.mark.parametrize("edge", paths.EDGES)
@pytest.mark.parametrize("analysis", paths.ANALYSES)
def test_hand_tables_sum_to_the_arrival(edge, analysis):
    _, report, sdf_text = _timed()
    library = libtables.Library(BUILD / "lib" / f"abvar_sg13g2_{CORNER}.lib")
    found = paths.hand_checks(library, report[(paths.label_of(edge, 0), analysis)], sdf_text, "hand", analysis)

    # the figures themselves, not only the absence of an error
    assert found["path_sum_ns"] == pytest.approx(found["path_arrival_ns"], abs=1e-4)
    assert found["table_ns"] == pytest.approx(found["sdf_ns"], abs=0.5e-4 + 2e-6)
    assert found["path_arrival_ns"] > 0.5


def test_hand_min_and_max_iopaths_differ():
    """The SDF's min and max values of the hand-checked IOPATH differ, so reading the wrong one shows."""
    _, report, sdf_text = _timed()
    stage = max(report[("rise0", "max")]["stages"], key=lambda row: row["delay_ns"])
    iopath = paths.sdf_iopath(sdf_text, stage["instance"], stage["pin"], cells.cell(stage["cell"]).output, "sdf")
    low, high = iopath[stage["output_edge"]]
    assert high - low > 1e-4
