"""Tests of the ngspice output reader and job runner."""

import io
from pathlib import Path

import jinja2
import pytest

from abvar import spice

CASES = Path(__file__).parent / "cases"

GOOD_LOG = """\
Note: No compatibility mode selected!

Circuit: * abvar arc sg13g2_nand3_1 A-Y-B1C1 at typ_1p20v_25c, input slew 0.174 ns

Initial Transient Solution
--------------------------
 Reference value :  5.36250e-09
No. of Data Rows : 1424
d_first_0           =  3.311946e-11 targ=  1.486195e-10 trig=  1.155000e-10
q_first_0           =  -2.34675e-15 from=  2.00000e-11 to=  3.50500e-09
power_0 = 4.212e-11
"""


# measures

def test_parse_measures_good():
    values = spice.parse_measures(GOOD_LOG, ("d_first_0", "q_first_0", "power_0"))
    assert values == {"d_first_0": 3.311946e-11, "q_first_0": -2.34675e-15, "power_0": 4.212e-11}


@pytest.mark.parametrize("line", [
    "x = failed",
    "x = abc",
    "x                   =  nan",
    "x                   =  inf",
    "x                   =  -inf targ=  1.0e-10 trig=  1.0e-10",
])
def test_parse_measures_rejects_bad_value(line):
    with pytest.raises(ValueError, match="measure x"):
        spice.parse_measures(GOOD_LOG + line + "\n", ("x", "d_first_0"))


def test_parse_measures_missing():
    with pytest.raises(ValueError, match="missing: s_first_0"):
        spice.parse_measures(GOOD_LOG, ("d_first_0", "s_first_0"))


def test_parse_measures_printed_twice():
    text = GOOD_LOG + "d_first_0           =  3.4e-11 targ=  1.5e-10 trig=  1.155e-10\n"
    with pytest.raises(ValueError, match="twice"):
        spice.parse_measures(text, ("d_first_0",))


# errors

@pytest.mark.parametrize("line", [
    "Error: measure  nope  trig(TRIG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"y\"",
    "tran simulation(s) aborted",
    "ERROR: fatal error in ngspice, exit(1)",
    " meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!",
    "could not find a valid modelname",
])
def test_scan_errors_finds_error(line):
    assert spice.scan_errors(GOOD_LOG + line + "\n") == [line.strip()]


def test_scan_errors_passes_ordinary_log():
    assert spice.scan_errors(GOOD_LOG) == []


# runner

@pytest.fixture
def cases_loader(monkeypatch):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    monkeypatch.setattr(spice, "_environment", environment)


def rc_job(name, resistance=1000, target=0.5, template="rc_step.sp"):
    context = {"resistance": resistance, "target": target}
    return spice.Job("test", "rc", "typ_1p20V_25C", name, template, context, ("delay", "final"))


def test_run_job_good(cases_loader, tmp_path):
    values = spice.run_job(rc_job("fast"), tmp_path)
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.02)
    assert values["final"] == pytest.approx(1 - 2.718281828 ** -4.985, rel=0.002)
    assert (tmp_path / "runs" / "test" / "rc" / "typ_1p20V_25C" / "fast" / "ngspice.log").is_file()


@pytest.mark.parametrize("job, reason", [
    (rc_job("out_of_interval", target=2.0), "out of interval"),
    (rc_job("no_model", template="unknown_model.sp"), "ngspice (exit|reported)"),
], ids=["failed meas", "unknown model"])
def test_run_job_ngspice_error(cases_loader, tmp_path, job, reason):
    with pytest.raises(spice.JobFailed, match=reason) as failure:
        spice.run_job(job, tmp_path)
    assert failure.value.folder == job.folder(tmp_path)
    assert str(job.folder(tmp_path)) in str(failure.value)


def test_run_jobs_names_failed_job(cases_loader, tmp_path):
    jobs = [rc_job("fast"), rc_job("out_of_interval", target=2.0)]
    with pytest.raises(spice.StageFailed, match="1 job") as failure:
        spice.run_jobs("test", jobs, tmp_path, workers=2, progress=False)
    assert len(failure.value.failures) == 1
    assert str(jobs[1].folder(tmp_path)) in failure.value.failures[0]


def test_run_jobs_same_for_one_and_two_workers(cases_loader, tmp_path):
    jobs = [rc_job("slow", resistance=2000), rc_job("fast")]
    single = spice.run_jobs("test", jobs, tmp_path / "one", workers=1, progress=False)
    double = spice.run_jobs("test", jobs, tmp_path / "two", workers=2, progress=False)
    assert single == double
    assert list(single) == sorted(job.key for job in jobs)
    assert single[jobs[0].key]["delay"] == pytest.approx(2 * single[jobs[1].key]["delay"], rel=0.02)


def test_run_jobs_refuses_repeated_key(cases_loader, tmp_path):
    with pytest.raises(ValueError, match="share a key"):
        spice.run_jobs("test", [rc_job("fast"), rc_job("fast", resistance=2000)], tmp_path, workers=1,
                       progress=False)
    assert not (tmp_path / "runs").exists()


# progress

def test_progress_plain_lines_off_a_terminal():
    stream = io.StringIO()
    bar = spice.progress_bar("nldm", 25, stream)
    for _ in range(25):
        bar.update()
    bar.close()
    text = stream.getvalue()
    assert "\r" not in text
    lines = text.splitlines()
    assert lines[0] == "nldm: 3/25 jobs"
    assert lines[-1] == "nldm: 25/25 jobs"
    assert len(lines) == 10


def test_progress_fewer_jobs_than_steps():
    stream = io.StringIO()
    bar = spice.progress_bar("vth", 3, stream)
    for _ in range(3):
        bar.update()
    assert stream.getvalue().splitlines() == ["vth: 1/3 jobs", "vth: 2/3 jobs", "vth: 3/3 jobs"]
