import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("compression", ROOT / "benches/compression.py")
compression = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compression)

SUPPLY = 1.2
IDLE_CURRENT = 2.5e-3


def port_waveform(frequency, amplitude, capacitance, conductance=0.0, harmonic=0.0, steps_per_period=200):
    """Port voltage and current of a capacitance and conductance driven by the deck's ramped sine."""
    periods = compression.RAMP_PERIODS + compression.SETTLE_PERIODS + compression.WINDOW_PERIODS
    times = np.linspace(0, periods / frequency, periods * steps_per_period + 1)
    omega = 2 * math.pi * frequency
    ramp = 0.5 * (1 - np.cos(math.pi * np.minimum(frequency * times / compression.RAMP_PERIODS, 1)))
    voltage = SUPPLY + amplitude * ramp * np.sin(omega * times)
    # the ramp's slope is left out of the current, so the window alone must be exact
    current = (IDLE_CURRENT + amplitude * ramp * (capacitance * omega * np.cos(omega * times)
                                                  + conductance * np.sin(omega * times))
               + harmonic * np.cos(2 * omega * times))
    return times, voltage, current


def write_run(folder, capacitance, small_capacitance=None, amplitude_scale=1.0, skip=None):
    """A run folder as the deck leaves it: the AC table and one waveform a tone."""
    small_capacitance = capacitance if small_capacitance is None else small_capacitance
    lines = [" frequency hz ceff"]
    for hz in (20e6, 30e6, 40e6, 50e6):
        lines.append(f" {hz:.10e} {hz:.10e} {small_capacitance:.10e}")
    (folder / "small_signal.txt").write_text("\n".join(lines) + "\n")
    for _, megahertz, millivolts in compression.TONES:
        name = compression.waveform_name(megahertz, millivolts)
        if name == skip:
            continue
        times, voltage, current = port_waveform(megahertz * 1e6, millivolts * 1e-3 * amplitude_scale, capacitance)
        rows = [" time v(port) i(vsense)"]
        rows += [f" {t:.10e} {v:.10e} {i:.10e}" for t, v, i in zip(times, voltage, current)]
        (folder / name).write_text("\n".join(rows) + "\n")


# Known sine

@pytest.mark.parametrize("frequency", [20e6, 50e6])
def test_capacitance_read_from_fundamental(frequency):
    times, voltage, current = port_waveform(frequency, 30e-3, 12e-12, conductance=1e-3, harmonic=20e-6)
    ceff, amplitude = compression.fundamental_ceff(times, voltage, current, frequency)
    assert ceff == pytest.approx(12e-12, rel=1e-4)
    assert amplitude == pytest.approx(30e-3, rel=1e-4)


def test_factor_two_and_sign():
    times, voltage, current = port_waveform(50e6, 30e-3, 12e-12)
    ceff, _ = compression.fundamental_ceff(times, voltage, current, 50e6)
    assert abs(ceff / 6e-12 - 1) > 0.5
    assert abs(ceff / 24e-12 - 1) > 0.4
    negative, _ = compression.fundamental_ceff(times, voltage, -current, 50e6)
    assert negative == pytest.approx(-12e-12, rel=1e-4)


def test_voltage_taken_from_port():
    # an inductive port current has the opposite sign of Im(I/V)
    times, voltage, _ = port_waveform(20e6, 30e-3, 0.0)
    omega = 2 * math.pi * 20e6
    ramp = 0.5 * (1 - np.cos(math.pi * np.minimum(20e6 * times / compression.RAMP_PERIODS, 1)))
    current = -30e-3 * ramp * np.cos(omega * times) / (omega * 1e-6)
    ceff, _ = compression.fundamental_ceff(times, voltage, current, 20e6)
    assert ceff < 0


# Whole run folder

def test_run_folder_ratios(tmp_path):
    write_run(tmp_path, 11e-12, small_capacitance=12e-12)
    figures = compression.ratios(tmp_path)
    for name in ("ceff20_ratio", "ceff50_ratio", "small20_ratio", "small50_ratio"):
        assert figures[name] == pytest.approx(11 / 12, rel=1e-4)
    assert figures["droop50_mv"] == pytest.approx(30, rel=1e-4)
    assert figures["ceff20_small_pf"] == pytest.approx(12, rel=1e-6)


def test_ratio_not_inverted(tmp_path):
    write_run(tmp_path, 12e-12, small_capacitance=10e-12)
    assert compression.ratios(tmp_path)["ceff50_ratio"] == pytest.approx(1.2, rel=1e-4)


def test_wrong_drive_fails(tmp_path):
    write_run(tmp_path, 12e-12, amplitude_scale=2.0)
    with pytest.raises(ValueError, match="mV at the port"):
        compression.ratios(tmp_path)


# Missing or garbled input

def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path, 12e-12, skip=compression.waveform_name(50, 1))
    with pytest.raises(OSError):
        compression.ratios(tmp_path)


def test_short_waveform_fails(tmp_path):
    write_run(tmp_path, 12e-12)
    name = tmp_path / compression.waveform_name(20, 30)
    lines = name.read_text().splitlines()
    name.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="does not cover"):
        compression.ratios(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, 12e-12)
    name = tmp_path / compression.waveform_name(20, 1)
    lines = name.read_text().splitlines()
    lines[400] = " 1.0e-08 nan 2.5e-03"
    name.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        compression.ratios(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, 12e-12)
    name = tmp_path / compression.waveform_name(50, 30)
    name.write_text(name.read_text().replace("i(vsense)", "i(vother)", 1))
    with pytest.raises(ValueError, match="no column"):
        compression.ratios(tmp_path)


def test_small_signal_frequency_missing(tmp_path):
    write_run(tmp_path, 12e-12)
    table = tmp_path / "small_signal.txt"
    table.write_text(table.read_text().replace("5.0000000000e+07", "6.0000000000e+07"))
    with pytest.raises(ValueError, match="no single row"):
        compression.ratios(tmp_path)


def test_command_fails_without_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compression.main() == 1
