import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import trim  # noqa: E402
from trim import sequence  # noqa: E402

CASES = Path(__file__).parent / "cases"

# Gain curve rising in size with code, about 3.5 % of G per code, target between codes 4 and 5
RISING = [-4.02, -4.16, -4.31, -4.46, -4.62, -4.78, -4.95, -5.12]
TARGET = 4.72


# Code pick

def test_pick_rising_curve():
    # -4.72 is 0.10 from code 4 and 0.06 from code 5
    assert trim.pick_code(RISING, target=TARGET) == 5


def test_pick_falling_curve():
    falling = RISING[::-1]
    assert trim.pick_code(falling, target=TARGET) == 2


def test_pick_nearest_not_first_past_target():
    # Code 3 is the first beyond the target, code 2 is nearer
    gains = [-4.40, -4.55, -4.70, -4.78, -4.90, -5.00, -5.10, -5.20]
    assert trim.pick_code(gains, target=TARGET) == 2
    assert trim.pick_code(gains[::-1], target=TARGET) == 5


def test_pick_other_target():
    assert trim.pick_code(RISING, target=4.05) == 0
    assert trim.pick_code(RISING, target=5.00) == 6


def test_pick_readings_in_phase():
    # A test tone on INN's coupling gives readings in phase with it, and the same pick
    in_phase = [-gain for gain in RISING]
    assert trim.pick_code(in_phase, target=TARGET) == 5
    assert trim.pick_code(in_phase[::-1], target=TARGET) == 2


def test_pick_from_mapping_in_any_order():
    shuffled = {code: RISING[code] for code in (7, 2, 5, 0, 3, 6, 1, 4)}
    assert trim.pick_code(shuffled, target=TARGET) == 5


def test_pick_exact_tie_takes_lower_code():
    # Halves and quarters are exact in binary, so the two distances are equal
    gains = [-3.50, -3.75, -4.00, -4.25, -4.75, -5.00, -5.25, -5.50]
    assert trim.pick_code(gains, target=4.5) == 3
    assert trim.pick_code(gains[::-1], target=4.5) == 3


@pytest.mark.parametrize("count", [0, 7, 9])
def test_pick_rejects_wrong_count(count):
    with pytest.raises(ValueError, match="expected 8"):
        trim.pick_code((RISING * 2)[:count], target=TARGET)


def test_pick_rejects_missing_code():
    gains = {code: RISING[code] for code in range(8) if code != 3}
    with pytest.raises(ValueError, match="a gain for each code"):
        trim.pick_code(gains, target=TARGET)


@pytest.mark.parametrize("bad", [None, "-4.5", "garbled", True, [-4.5], complex(-4.5, 0)])
def test_pick_rejects_non_numeric(bad):
    gains = list(RISING)
    gains[6] = bad
    with pytest.raises(ValueError, match="code 6"):
        trim.pick_code(gains, target=TARGET)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_pick_rejects_non_finite(bad):
    gains = list(RISING)
    gains[1] = bad
    with pytest.raises(ValueError, match="code 1"):
        trim.pick_code(gains, target=TARGET)


@pytest.mark.parametrize("flipped", [0, 4, 7])
def test_pick_rejects_a_reading_of_the_other_sign(flipped):
    for curve in (RISING, [-gain for gain in RISING]):
        gains = list(curve)
        gains[flipped] = -gains[flipped]
        with pytest.raises(ValueError, match="change sign"):
            trim.pick_code(gains, target=TARGET)


@pytest.mark.parametrize("bad", [-4.72, 0.0, math.nan, math.inf, None, "4.72", True])
def test_pick_rejects_a_target_that_is_no_size(bad):
    with pytest.raises(ValueError, match="positive size"):
        trim.pick_code(RISING, target=bad)


@pytest.mark.parametrize("bad", [-0.3, -60.0, -1e-9])
def test_pick_rejects_dead_or_saturated_output(bad):
    gains = list(RISING)
    gains[0] = bad
    with pytest.raises(ValueError, match="implausible"):
        trim.pick_code(gains, target=TARGET)


def test_target_is_a_size():
    assert trim.TARGET_GAIN > 0


# Tone reader

def test_tone_known_sine():
    times = np.linspace(0, 1e-6, 2001)
    values = 0.8 + 0.003 * np.cos(2 * math.pi * 10e6 * times + 0.7)
    phasor = trim.tone(times, values, 10e6, 200e-9, 5)
    assert abs(phasor) == pytest.approx(0.003, rel=1e-4)
    assert math.atan2(phasor.imag, phasor.real) == pytest.approx(0.7, abs=1e-3)


def test_tone_uneven_steps_and_window_between_samples():
    rng = np.random.default_rng(3)
    times = np.cumsum(rng.uniform(0.1e-9, 1.0e-9, 4000))
    values = -0.2 + 0.01 * np.sin(2 * math.pi * 10e6 * times)
    phasor = trim.tone(times, values, 10e6, 123.4e-9, 10)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)
    assert math.atan2(phasor.imag, phasor.real) == pytest.approx(-math.pi / 2, abs=2e-3)


def test_signed_gain_of_inverted_output():
    times = np.linspace(0, 2e-6, 8001)
    stimulus = 1.2 + 0.002 * np.sin(2 * math.pi * 10e6 * times)
    inverted = 0.8 - 4.7 * 0.002 * np.sin(2 * math.pi * 10e6 * times - 0.1)
    ratio = [trim.tone(times, wave, 10e6, 0.5e-6, 10) for wave in (inverted, stimulus)]
    assert trim.signed_gain(*ratio) == pytest.approx(-4.7, rel=1e-3)
    assert trim.signed_gain(ratio[1], ratio[0]) == pytest.approx(-1 / 4.7, rel=1e-3)
    assert trim.signed_gain(-ratio[0], ratio[1]) == pytest.approx(4.7, rel=1e-3)


def test_signed_gain_rejects_quadrature_and_no_tone():
    with pytest.raises(ValueError, match="neither"):
        trim.signed_gain(0.01j, 0.002)
    with pytest.raises(ValueError, match="too small"):
        trim.signed_gain(0.01, 1e-6)


@pytest.mark.parametrize("start, periods", [(-1e-9, 5), (0.6e-6, 5), (0, 2.5)])
def test_tone_rejects_window_outside_or_partial(start, periods):
    times = np.linspace(0, 1e-6, 2001)
    with pytest.raises(ValueError):
        trim.tone(times, np.sin(2 * math.pi * 10e6 * times), 10e6, start, periods)


def test_tone_rejects_coarse_or_garbled_samples():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="step"):
        trim.tone(times, np.sin(2 * math.pi * 10e6 * times), 10e6, 0, 5)
    times = np.linspace(0, 1e-6, 2001)
    values = np.sin(2 * math.pi * 10e6 * times)
    values[700] = math.nan
    with pytest.raises(ValueError, match="finite"):
        trim.tone(times, values, 10e6, 0, 5)


# Gains of the whole sequence

def sequence_waveform(gains, step=0.5e-9):
    times = np.arange(0, sequence.SEQUENCE_S + step, step)
    tone = 0.002 * np.sin(2 * math.pi * trim.TONE_HZ * times)
    slot = (times - sequence.OPENING_S) // sequence.SLOT_S
    gain = np.array(gains)[np.clip(slot.astype(int), 0, trim.CODES - 1)]
    return times, 1.2 + tone, 0.8 + gain * tone


def test_code_gains_reads_each_slot():
    times, stimulus, output = sequence_waveform(RISING)
    assert trim.code_gains(times, stimulus, output) == pytest.approx(RISING, rel=1e-4)
    assert trim.pick_code(trim.code_gains(times, stimulus, output), target=TARGET) == 5


def test_code_gains_needs_the_whole_sequence():
    times, stimulus, output = sequence_waveform(RISING)
    short = times < sequence.window_start(7)
    with pytest.raises(ValueError, match="cover"):
        trim.code_gains(times[short], stimulus[short], output[short])


# Waveform file

def test_read_columns(tmp_path):
    columns = trim.read_columns(CASES / "wrdata_short.txt")
    assert list(columns) == ["time", "v(tin)", "v(atest)"]
    assert columns["v(atest)"][2] == pytest.approx(0.7981)


@pytest.mark.parametrize("text", ["", "time v(tin)\n", "time v(tin)\n0 1.2\n1e-9\n", "time v(tin)\n0 1.2\n1e-9 x\n"])
def test_read_columns_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.read_columns(path)
