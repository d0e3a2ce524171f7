"""Tests of the mission profile reader."""

import dataclasses
import re
from pathlib import Path

import pytest

from abvar import cells, mission, sampleplan

CASES = Path(__file__).parent / "cases"


def profile(tmp_path, changes):
    """The reference profile with some lines replaced, dropped (None) or added."""
    lines = mission.reference_path().read_text().splitlines()
    top, instances = [], []
    for key, value in changes.items():
        pattern = re.compile(rf"^{re.escape(key.removeprefix('instances.'))}\s*=")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        assert len(found) <= 1, key
        if found and value is None:
            del lines[found[0]]
        elif found:
            lines[found[0]] = f"{key.removeprefix('instances.')} = {value}"
        elif key.startswith("instances."):
            instances.append(f"{key.removeprefix('instances.')} = {value}")
        else:
            assert value is not None, f"{key} is not in the reference profile"
            top.append(f"{key} = {value}")
    path = tmp_path / "mission.toml"
    path.write_text("\n".join(top + lines + instances) + "\n")
    return path


# reference profile

def test_reference_reads():
    result = mission.read(mission.reference_path())
    assert result.vdd_nominal == 1.2
    assert (result.vdd_min, result.vdd_max) == (1.08, 1.32)
    assert (result.ambient_hot, result.ambient_cold) == (85.0, -55.0)
    assert result.theta_j == 40.0
    assert result.logic_depth == 23
    assert result.activity == 0.15
    assert result.other_power == 0.5
    assert result.wire_load == pytest.approx(5e-15, rel=1e-15)
    assert result.frequency is None
    assert result.tolerance == 0.01
    assert result.max_iterations == 100
    assert (result.samples, result.seed_base) == (None, None)
    assert result.path_cells == cells.CI_SAMPLE


def test_reference_counts_every_cell():
    instances = mission.read(mission.reference_path()).instances
    assert sorted(instances) == sorted(cells.FULL)
    assert len(instances) == 8
    assert all(isinstance(count, int) and count > 0 for count in instances.values())


def test_reference_says_it_is_an_example():
    first = mission.reference_path().read_text().splitlines()[0]
    assert first.startswith("#") and "example" in first.lower() and "not a measured one" in first


def test_mission_is_frozen():
    result = mission.read(mission.reference_path())
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.theta_j = 400.0
    with pytest.raises(TypeError):
        result.instances["sg13g2_buf_1"] = 1


# prefixes and spellings

def test_prefixes_file():
    result = mission.read(CASES / "mission_prefixes.toml")
    reference = mission.read(mission.reference_path())
    assert result.vdd_nominal == 1.2
    assert result.vdd_tolerance == 0.1
    assert (result.ambient_hot, result.ambient_cold) == (85.0, -55.0)
    assert result.other_power == 0.5
    assert result.wire_load == 5e-15
    assert result.frequency == 2.5e8
    assert result.tolerance == 0.01
    assert dataclasses.replace(result, frequency=None) == reference


@pytest.mark.parametrize("key, text, value", [
    ("other_power", "500 mW", 0.5),
    ("other_power", "250 uW", 2.5e-4),
    ("other_power", "250 µW", 2.5e-4),
    ("other_power", "2 W", 2.0),
    ("wire_load", "0.005 pF", 5e-15),
    ("wire_load", "5 fF", 5e-15),
    ("wire_load", "5e-15 F", 5e-15),
    ("vdd_nominal", "1080 mV", 1.08),
    ("vdd_nominal", "+1.2V", 1.2),
    ("frequency", "250 MHz", 2.5e8),
    ("frequency", "1.2 GHz", 1.2e9),
    ("frequency", "800 kHz", 8e5),
    ("ambient_hot", "85 °C", 85.0),
    ("ambient_cold", "-55 C", -55.0),
    ("vdd_tolerance", "10%", 0.1),
    ("tolerance", "10 mK", 0.01),
    ("theta_j", ".5e2 K/W", 50.0),
])
def test_quantity_reads_prefix(key, text, value):
    assert mission.quantity("profile.toml", key, text) == value


def test_frequency_absent_is_from_delay(tmp_path):
    assert mission.read(profile(tmp_path, {"frequency": None})).frequency is None


def test_frequency_fixed(tmp_path):
    assert mission.read(profile(tmp_path, {"frequency": '"250 MHz"'})).frequency == 2.5e8


# files that cannot be read

def test_missing_file(tmp_path):
    with pytest.raises(mission.MissionError, match="missing.*absent.toml"):
        mission.read(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(mission.MissionError, match="mission_garbled.toml is not readable TOML"):
        mission.read(CASES / "mission_garbled.toml")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b'theta_j = "\xff\xfe"\n')
    with pytest.raises(mission.MissionError, match="binary.toml is not readable TOML"):
        mission.read(path)


# keys

def test_profile_without_other_power():
    with pytest.raises(mission.MissionError, match="missing key other_power"):
        mission.read(CASES / "mission_no_other_power.toml")


@pytest.mark.parametrize("key", mission.REQUIRED)
def test_missing_key(tmp_path, key):
    if key == "instances":
        path = tmp_path / "mission.toml"
        text = mission.reference_path().read_text()
        path.write_text(text[:text.index("[instances]")])
    else:
        path = profile(tmp_path, {key: None})
    with pytest.raises(mission.MissionError, match=f"missing key {key}$"):
        mission.read(path)


def test_unknown_key(tmp_path):
    with pytest.raises(mission.MissionError, match="unknown key vdd_typical"):
        mission.read(profile(tmp_path, {"vdd_typical": '"1.2 V"'}))


def test_misspelt_key(tmp_path):
    with pytest.raises(mission.MissionError, match="unknown key samples_ci_locl$"):
        mission.read(profile(tmp_path, {"samples_ci_locl": "30"}))


# CI's counts live in the sample plan now
@pytest.mark.parametrize("key", ["samples_ci", "samples_ci_local", "samples_ci_chain"])
def test_old_ci_key_refused(tmp_path, key):
    with pytest.raises(mission.MissionError, match=f"unknown key {key}$"):
        mission.read(profile(tmp_path, {key: "8"}))


# the full run's overrides

def test_overrides_reach_the_full_plan_only(tmp_path):
    result = mission.read(profile(tmp_path, {"samples": "120", "seed_base": "300000"}))
    assert (result.samples, result.seed_base) == (120, 300000)
    full, default = sampleplan.of("full", result), sampleplan.plan("full")
    assert [full.count(study) for study in sampleplan.COUNT_OF] == [120] * len(sampleplan.COUNT_OF)
    moved = {span[0] - default_span[0] for span, default_span in zip(sampleplan.spans(full).values(),
                                                                     sampleplan.spans(default).values())}
    assert moved == {300000 - sampleplan.BASES["full"]}
    assert sampleplan.of("ci", result) == sampleplan.plan("ci")


def test_override_over_ci_seeds(tmp_path):
    with pytest.raises(mission.MissionError, match=f"seed_base = {sampleplan.BASES['ci'] + 500}: seeds .* meet seeds"):
        mission.read(profile(tmp_path, {"seed_base": str(sampleplan.BASES["ci"] + 500)}))


@pytest.mark.parametrize("key, value", [
    ("seed_base", "-1"),
    ("seed_base", "1000.5"),
    ("seed_base", '"1000"'),
    ("samples", "120.0"),
    ("samples", "inf"),
    ("samples", "1"),
    ("samples", str(sampleplan.MOST_SAMPLES + 1)),
])
def test_garbled_override(tmp_path, key, value):
    with pytest.raises(mission.MissionError, match=key):
        mission.read(profile(tmp_path, {key: value}))


# values

@pytest.mark.parametrize("key, value, message", [
    ("theta_j", '"40 W"', "theta_j.*unit 'W', expected K/W"),
    ("theta_j", '"40 K/mW"', "theta_j.*unit 'K/mW'"),
    ("vdd_nominal", '"1.2 A"', "vdd_nominal.*unit 'A'"),
    ("vdd_nominal", '"1.2 kV"', "vdd_nominal.*unit 'kV'"),
    ("ambient_hot", '"358 K"', "ambient_hot.*unit 'K'"),
    ("other_power", '"0.5 J"', "other_power.*unit 'J'"),
    ("wire_load", '"5 nH"', "wire_load.*unit 'nH'"),
    ("frequency", '"4 ns"', "frequency.*unit 'ns'"),
    ("tolerance", '"0.01 C"', "tolerance.*unit 'C'"),
    ("vdd_tolerance", '"0.1"', "vdd_tolerance.*not a number with a unit"),
])
def test_wrong_unit(tmp_path, key, value, message):
    with pytest.raises(mission.MissionError, match=message):
        mission.read(profile(tmp_path, {key: value}))


@pytest.mark.parametrize("key, value", [
    ("theta_j", '"forty K/W"'),
    ("theta_j", "40"),
    ("theta_j", '"K/W"'),
    ("vdd_nominal", '"1.2.0 V"'),
    ("vdd_nominal", '"1e999 V"'),
    ("vdd_nominal", '""'),
    ("activity", '"0.15"'),
    ("activity", "nan"),
    ("activity", "true"),
    ("logic_depth", "23.0"),
    ("logic_depth", '"23"'),
    ("max_iterations", "true"),
    ("frequency", '"fast"'),
    ("frequency", "250e6"),
    ("path_cells", '"sg13g2_buf_1"'),
    ("path_cells", "[]"),
    ("path_cells", "[1, 2]"),
    ("instances.sg13g2_buf_1", "60000.5"),
    ("instances.sg13g2_buf_1", '"60000"'),
    ("instances.sg13g2_buf_1", "true"),
])
def test_garbled_value(tmp_path, key, value):
    with pytest.raises(mission.MissionError, match=re.escape(key)):
        mission.read(profile(tmp_path, {key: value}))


def test_instances_not_a_table(tmp_path):
    path = tmp_path / "mission.toml"
    text = mission.reference_path().read_text()
    path.write_text(text[:text.index("[instances]")] + "instances = 340000\n")
    with pytest.raises(mission.MissionError, match="instances should be a table"):
        mission.read(path)


def test_non_integer_count(tmp_path):
    with pytest.raises(mission.MissionError, match="instances.sg13g2_inv_8 = 10000.0 is not an integer"):
        mission.read(profile(tmp_path, {"instances.sg13g2_inv_8": "10000.0"}))


def test_unknown_cell_in_instances(tmp_path):
    with pytest.raises(mission.MissionError, match="instances names unknown cell 'sg13g2_nand2_1'"):
        mission.read(profile(tmp_path, {"instances.sg13g2_nand2_1": "100"}))


def test_unknown_path_cell(tmp_path):
    with pytest.raises(mission.MissionError, match="path_cells names unknown cell 'sg13g2_inv_9'"):
        mission.read(profile(tmp_path, {"path_cells": '["sg13g2_buf_1", "sg13g2_inv_9"]'}))


def test_repeated_path_cell(tmp_path):
    with pytest.raises(mission.MissionError, match="path_cells lists sg13g2_inv_8 more than once"):
        mission.read(profile(tmp_path, {"path_cells": '["sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_inv_8"]'}))


def test_cell_without_count(tmp_path):
    with pytest.raises(mission.MissionError, match="lacks a count for sg13g2_xor2_1$"):
        mission.read(profile(tmp_path, {"instances.sg13g2_xor2_1": None}))


# limits, each just inside and just past

@pytest.mark.parametrize("key, inside, past", [
    ("vdd_nominal", '"1 mV"', '"0 V"'),
    ("vdd_tolerance", '"0 %"', '"-0.1 %"'),
    ("vdd_tolerance", '"99.9 %"', '"100 %"'),
    ("ambient_cold", '"84.9 C"', '"85 C"'),
    ("theta_j", '"0.001 K/W"', '"0 K/W"'),
    ("logic_depth", "1", "0"),
    ("activity", "0", "-0.01"),
    ("activity", "1", "1.01"),
    ("other_power", '"0 W"', '"-1 mW"'),
    ("wire_load", '"0 fF"', '"-1 fF"'),
    ("frequency", '"1 Hz"', '"0 MHz"'),
    ("tolerance", '"1 mK"', '"0 K"'),
    ("max_iterations", "1", "0"),
    ("seed_base", "21008", "21007"),
    ("samples", "2", "1"),
    ("samples", str(sampleplan.MOST_SAMPLES), str(sampleplan.MOST_SAMPLES + 1)),
    ("instances.sg13g2_mux2_1", "0", "-1"),
])
def test_limit(tmp_path, key, inside, past):
    mission.read(profile(tmp_path, {key: inside}))
    with pytest.raises(mission.MissionError, match=re.escape(key)):
        mission.read(profile(tmp_path, {key: past}))


def test_ambients_swapped(tmp_path):
    swapped = profile(tmp_path, {"ambient_hot": '"-55 C"', "ambient_cold": '"85 C"'})
    with pytest.raises(mission.MissionError, match="ambient_cold = 85 C is not below ambient_hot"):
        mission.read(swapped)
