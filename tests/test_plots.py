import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "plots"

spec = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)

SHUFFLED = [10.5, 11.1, 11.6, 12.05, 12.49, 12.65, 12.9, 13.1]


def write_ac(path, frequency=None, drop=None):
    frequency = np.logspace(6, 9, make_plots.AC_POINTS) if frequency is None else frequency
    names = ["frequency", "ceff_pf", "g_ms", "za_ohm", "zb_ohm"]
    columns = [frequency, 12 + 0 * frequency, 1.3 + 0 * frequency, 40 + 0 * frequency, 900 + 0 * frequency]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    rows = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


# Trim codes from a log

def test_codes_by_index_in_any_order():
    values = make_plots.read_codes(CASES / "codes_shuffled.log")
    assert list(values) == SHUFFLED


@pytest.mark.parametrize("case", ["codes_missing.log", "codes_garbled.log", "codes_twice.log"])
def test_codes_bad_log_fails(case):
    with pytest.raises(make_plots.RunError):
        make_plots.read_codes(CASES / case)


def test_codes_no_log_fails(tmp_path):
    with pytest.raises(OSError):
        make_plots.read_codes(tmp_path / "run.log")


# AC table

def test_ac_reads(tmp_path):
    columns = make_plots.read_ac(write_ac(tmp_path / "ac.dat"))
    assert columns["ceff_pf"][0] == pytest.approx(12)
    assert columns["frequency"][-1] == pytest.approx(1e9)


def test_ac_wrong_span_fails(tmp_path):
    path = write_ac(tmp_path / "ac.dat", frequency=np.logspace(6, 8, make_plots.AC_POINTS))
    with pytest.raises(make_plots.RunError, match="not 1 MHz to 1 GHz"):
        make_plots.read_ac(path)


def test_ac_short_or_missing_column_fails(tmp_path):
    with pytest.raises(make_plots.RunError, match="rows"):
        make_plots.read_ac(write_ac(tmp_path / "short.dat", frequency=np.logspace(6, 9, 50)))
    with pytest.raises(make_plots.RunError, match="zb_ohm"):
        make_plots.read_ac(write_ac(tmp_path / "column.dat", drop="zb_ohm"))


def test_ac_garbled_fails(tmp_path):
    path = write_ac(tmp_path / "ac.dat")
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("1.200000e+01", "garbled", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(make_plots.RunError):
        make_plots.read_ac(path)
