"""The trim bench's logic step: clock bursts, waveform replay and the sequence check."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import logic, sequence  # noqa: E402

VDD = 1.2


def ideal_outputs(charge_cycles=16, codes=range(sequence.CODES), step=0.05e-9, edge=0.1e-9):
    """Outputs as the RTL times them: EN on the edge at 60 ns, TEST at 70 ns, and each code loaded with CHG."""
    times = np.arange(0, sequence.SEQUENCE_S + step / 2, step)

    def ramp(start, level_from, level_to):
        fraction = np.clip((times - start) / edge, 0, 1)
        return level_from + (level_to - level_from) * fraction

    columns = {"time": times, "v(en)": ramp(60e-9, 0, VDD), "v(test)": ramp(70e-9, 0, VDD)}
    chg = ramp(60e-9, 0, VDD) - ramp(230e-9, 0, VDD)
    trim = {bit: np.full_like(times, logic.bits(logic.TRIM_RESET)[bit] * VDD) for bit in range(3)}
    previous = logic.TRIM_RESET
    for code in codes:
        load = logic.load_edge(code)
        chg += ramp(load, 0, VDD) - ramp(load + charge_cycles * logic.CLOCK_S, 0, VDD)
        for bit in range(3):
            trim[bit] += ramp(load, 0, (logic.bits(code)[bit] - logic.bits(previous)[bit]) * VDD)
        previous = code
    columns["v(chg)"] = chg
    columns.update({f"v(trim{bit})": trim[bit] for bit in range(3)})
    return columns


def test_clock_bursts_cover_the_opening_and_each_load():
    edges = logic.clock_edges()
    assert len(edges) == 22 + sequence.CODES * 19
    assert np.all(np.diff(edges) >= logic.CLOCK_S * 0.999)
    for code in range(sequence.CODES):
        load = logic.load_edge(code)
        assert np.min(np.abs(edges - load)) < 1e-15
        # two synchroniser edges before the load and the edge that drops CHG after it
        assert np.min(np.abs(edges - (load - 2 * logic.CLOCK_S))) < 1e-15
        assert np.min(np.abs(edges - (load + 16 * logic.CLOCK_S))) < 1e-15
        assert load - logic.TRIM_IN_AHEAD_S < load - 2 * logic.CLOCK_S


def test_trim_in_steps_through_the_codes():
    for bit in range(3):
        points = logic.trim_in_points(bit, VDD)
        times = [time for time, _ in points]
        levels = [level for _, level in points]
        assert times == sorted(times)
        for code in range(sequence.CODES):
            at = logic.load_edge(code) - logic.CLOCK_S
            assert np.interp(at, times, levels) == pytest.approx(logic.bits(code)[bit] * VDD)


def test_ideal_sequence_passes_the_check():
    assert logic.check(ideal_outputs(), VDD) == []


def test_short_charge_pulse_is_found():
    findings = logic.check(ideal_outputs(charge_cycles=15), VDD)
    assert len(findings) == sequence.CODES
    assert "150.0 ns" in findings[0]


def test_missing_load_is_found():
    findings = logic.check(ideal_outputs(codes=[0, 1, 2, 4, 5, 6, 7]), VDD)
    assert any(finding.startswith("code 3:") and "trim0=0" in finding for finding in findings)


def test_missing_column_is_found():
    columns = ideal_outputs()
    del columns["v(test)"]
    assert logic.check(columns, VDD) == ["the logic's waveform has no column v(test)"]


def test_replay_stays_within_tolerance_with_few_points():
    columns = ideal_outputs()
    times = columns["time"]
    for name in logic.OUTPUTS:
        points = logic.replay(columns, name)
        assert len(points) < 100
        replayed = np.interp(times, [time for time, _ in points], [level for _, level in points])
        assert np.max(np.abs(replayed - columns[f"v({name})"])) <= logic.REPLAY_TOLERANCE_V


def test_replay_keeps_a_ripple_larger_than_the_tolerance():
    times = np.linspace(0, sequence.SEQUENCE_S, 20001)
    values = np.where(np.abs(times - 5e-6) < 1e-9, 0.01, 0.0)
    points = logic.replay({"time": times, "v(en)": values}, "en")
    assert max(level for _, level in points) == pytest.approx(0.01)


def test_replay_needs_the_whole_sequence():
    columns = ideal_outputs()
    short = columns["time"] < sequence.SEQUENCE_S / 2
    with pytest.raises(ValueError, match="not over the sequence"):
        logic.replay({key: value[short] for key, value in columns.items()}, "en")


def test_pwl_wraps_and_rejects_unordered_times():
    text = logic.pwl([(index * 1e-9, 0.0) for index in range(20)], per_line=8)
    assert text.count("\n+ ") == 2
    with pytest.raises(ValueError, match="rise"):
        logic.pwl([(0, 0), (1e-9, 1), (1e-9, 0)])
