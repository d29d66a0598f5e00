"""The shared ngspice runner and value reader of the command benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spicerun  # noqa: E402
from fake_ngspice import fake_ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"

FAILURE_LINES = [
    "Error: no such vector v(atest)",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-19: trouble with node xdut.o1",
    "tran simulation(s) aborted",
    "ngspice.c: interrupted due to error",
    "wrdata: no such command",
    "Unable to open file dincap_model.inc",
    "could not open include file",
    "Cannot open ctrl.vvp",
    "Error on line 12: can't find model dincap_ctrl",
    "Unknown model type d_cosim",
    "Failed to load library ivlng.so",
    "Undefined parameter [vdd]",
    "Too few parameters for subcircuit type dincap",
    "Too many parameters for subcircuit type dincap",
    "Warning: source stepping failed",
    "Warning: Dynamic gmin stepping failed",
    "Warning: singular matrix:  check node xdut.o1",
]


def test_clean_log_passes():
    assert spicerun.failures((CASES / "clean.log").read_text()) == []


@pytest.mark.parametrize("line", FAILURE_LINES)
def test_each_failure_kind_fails(line):
    text = (CASES / "clean.log").read_text() + line + "\n"
    assert spicerun.failures(text) == [line.strip()]


def test_gmin_stepping_rescued_by_source_stepping_passes():
    assert spicerun.failures((CASES / "gmin_recovered.log").read_text()) == []


def test_transient_operating_point_fails():
    found = spicerun.failures((CASES / "transient_op.log").read_text())
    assert "Warning: source stepping failed" in found
    assert "Warning: Dynamic gmin stepping failed" in found


def test_rescue_counts_only_after_the_failure():
    text = "Note: Source stepping completed\nWarning: Dynamic gmin stepping failed\n"
    assert spicerun.failures(text) == ["Warning: Dynamic gmin stepping failed"]


def test_run_returns_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "clean.log").read_text())
    log = spicerun.run(tmp_path, "bench.sp", "bench.log", "* bench\n.end\n")
    assert (tmp_path / "bench.sp").read_text() == "* bench\n.end\n"
    assert spicerun.printed(log, "ceff50_trimmed_pf") == [pytest.approx(11.601)]


def test_run_fails_on_an_error_on_stderr(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "clean.log").read_text(), errors="Error: unknown subckt: xdut\n")
    with pytest.raises(spicerun.SpiceError, match="unknown subckt"):
        spicerun.run(tmp_path, "bench.sp", "bench.log", "* bench\n.end\n")
    assert (tmp_path / "bench.err").read_text() == "Error: unknown subckt: xdut\n"


def test_run_fails_on_exit_status(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "clean.log").read_text(), status=1)
    with pytest.raises(spicerun.SpiceError, match="exit 1"):
        spicerun.run(tmp_path, "bench.sp", "bench.log")


def test_printed_in_order_with_a_plot_prefix():
    text = "ceff = 1.25e+01\nac2.ceff = 1.16e+01\n"
    assert spicerun.printed(text, "ceff", 2) == [12.5, 11.6]
    assert spicerun.value("idd_a = 2.2697e-03\n", "idd_a") == pytest.approx(2.2697e-3)


@pytest.mark.parametrize("text, count, message", [
    ("", 1, "0 values"),
    ("ceff = 1\nceff = 2\n", 1, "2 values"),
    ("ceff = 1\n", 2, "1 values"),
    ("ceff = 1.2.3\n", 1, "not a number"),
    ("ceff = nan\n", 1, "nan"),
    ("ceff = inf\n", 1, "inf"),
    ("xceff = 1\n", 1, "0 values"),
])
def test_printed_missing_garbled_or_non_finite_fails(text, count, message):
    with pytest.raises(spicerun.SpiceError, match=message):
        spicerun.printed(text, "ceff", count)


def test_run_records_the_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "clean.log").read_text())
    spicerun.run(tmp_path, "bench.sp", "bench.log", "* bench\n.end\n")
    seconds = spicerun.printed((tmp_path / "bench.log").read_text(), spicerun.CPU_LINE)[0]
    assert 0 <= seconds < 5
