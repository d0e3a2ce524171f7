"""The written sigma tables against the second simulation, at each mission corner's point where rise and fall differ most."""

from pathlib import Path

import pytest

from abvar import cli, corners, liberty, pocv

BUILD = Path(__file__).parent.parent / "build"


def second_simulations():
    path = BUILD / "pocv_second.json"
    assert path.is_file(), f"{path} missing (run `abvar pocv-check`)"
    return pocv.read_second(path)


def test_written_tables_match_the_second_simulation(tmp_path):
    mission = {corner.name: corner for corner in corners.mission_corners(BUILD)}
    missed = []
    for second in second_simulations()["corners"]:
        corner = mission[second["corner"]]

        # the library is written again here, so that this test reads what the writer puts out now
        written = liberty.write(BUILD, corner, [second["cell"]], "abvar liberty", out=tmp_path / f"{corner.name}.lib",
                                origin=corners.corner_origin(BUILD, corner.name), pocv=BUILD / "pocv.json")
        rows = pocv.compare_second(second, written)
        assert {row["table"] for row in rows} == set(pocv.TABLES), corner.name
        missed += [
            f"{second['cell']} {second['label']} at {second['corner']}, slew {second['slew_ns']} ns, load "
            f"{second['load_pf']} pF: written {row['table']} ({row['sigma_type']}) {1000 * row['written_ns']:.4f} ps, "
            f"second simulation gives {1000 * row['simulated_ns']:.4f} ps"
            for row in rows if not row["passed"]]
    assert not missed, "\n".join(missed)


def test_second_simulation_point_is_where_rise_and_fall_differ_most():
    content = second_simulations()
    data = pocv.read_pocv(BUILD / "pocv.json")
    for second in content["corners"]:
        groups = [group for group in data["groups"] if group["corner"] == second["corner"]]
        found = pocv.widest_point(dict(data, groups=groups))
        assert (found["group"]["label"], found["group"]["corner"], found["row"], found["column"]) == (
            second["label"], second["corner"], second["row"], second["column"])
        assert second["difference"] == pytest.approx(found["difference"], rel=1e-12)
        assert second["cell"] in cli.SAMPLES["ci"]

    widest = max(content["corners"], key=lambda second: second["difference"])
    assert content["widest"] == widest["corner"]
    assert widest["difference"] > 2 * pocv.SECOND_LIMIT
