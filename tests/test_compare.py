import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))

spec = importlib.util.spec_from_file_location("compare", ROOT / "doc" / "plots" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def write_fine(path, network, centre=61e6, peak=61e6, points=401, step=5e3):
    frequency = centre + step * (np.arange(points) - points // 2)
    magnitude = 1e4 / (1 + ((frequency - peak) / 0.6e6) ** 2)
    rows = [f"frequency z_{network}"] + [f"{f:.6e} {z:.6e}" for f, z in zip(frequency, magnitude)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_peak_inside_the_sweep(tmp_path):
    frequency, peak = compare.read_peak(write_fine(tmp_path / "bare.dat", "bare"), "bare")
    assert frequency == pytest.approx(61e6)
    assert peak == pytest.approx(1e4)


def test_peak_at_the_sweep_end_fails(tmp_path):
    path = write_fine(tmp_path / "bare.dat", "bare", peak=65e6)
    with pytest.raises(compare.plots.RunError, match="end of its sweep"):
        compare.read_peak(path, "bare")


def test_coarse_sweep_fails(tmp_path):
    path = write_fine(tmp_path / "bare.dat", "bare", step=50e3)
    with pytest.raises(compare.plots.RunError, match="5 kHz or less"):
        compare.read_peak(path, "bare")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(compare.plots.RunError):
        compare.read_peak(tmp_path / "none.dat", "bare")
