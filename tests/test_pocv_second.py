"""The written sigma tables against the second simulation, at the grid point where rise and fall differ most."""

import json
from pathlib import Path

from abvar import cli, corners, liberty, pocv

BUILD = Path(__file__).parent.parent / "build"


def test_written_tables_match_the_second_simulation(tmp_path):
    path = BUILD / "pocv_second.json"
    assert path.is_file(), f"{path} missing (run `abvar pocv-check`)"
    second = json.loads(path.read_text())
    corner = next(corner for corner in corners.mission_corners(BUILD) if corner.name == second["corner"])

    # the library is written again here, so that this test reads what the writer puts out now
    written = liberty.write(BUILD, corner, [second["cell"]], "abvar liberty", out=tmp_path / "mission.lib",
                            origin=corners.corner_origin(BUILD, corner.name), pocv=BUILD / "pocv.json")
    rows = pocv.compare_second(second, written)
    assert {row["table"] for row in rows} == set(pocv.TABLES)
    for row in rows:
        assert row["passed"], (
            f"{second['cell']} {second['label']} at {second['corner']}, slew {second['slew_ns']} ns, load "
            f"{second['load_pf']} pF: written {row['table']} ({row['sigma_type']}) {1000 * row['written_ns']:.4f} ps, "
            f"second simulation gives {1000 * row['simulated_ns']:.4f} ps")


def test_second_simulation_point_is_where_rise_and_fall_differ_most():
    second = json.loads((BUILD / "pocv_second.json").read_text())
    found = pocv.widest_point(pocv.read_pocv(BUILD / "pocv.json"))
    assert (found["group"]["label"], found["group"]["corner"], found["row"], found["column"]) == (
        second["label"], second["corner"], second["row"], second["column"])
    assert second["cell"] in cli.SAMPLES["ci"]
