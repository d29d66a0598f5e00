"""The trim bench's logic: clock bursts, the d_cosim netlist and the sequence check."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim_logic as logic  # noqa: E402
from trim import sequence  # noqa: E402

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
    assert logic.check(columns, VDD) == ["the waveform has no column v(test)"]


def test_short_waveform_is_found():
    columns = ideal_outputs()
    short = columns["time"] < sequence.SEQUENCE_S / 2
    findings = logic.check({key: value[short] for key, value in columns.items()}, VDD)
    assert len(findings) == 1 and "before the sequence ends" in findings[0]


def test_output_stuck_low_is_found():
    columns = ideal_outputs()
    columns["v(en)"] = np.zeros_like(columns["time"])
    findings = logic.check(columns, VDD)
    assert sum("en=0" in finding for finding in findings) == 2 * sequence.CODES


def test_swapped_trim_bits_are_found():
    columns = ideal_outputs()
    columns["v(trim0)"], columns["v(trim2)"] = columns["v(trim2)"], columns["v(trim0)"]
    findings = logic.check(columns, VDD)
    # codes 1, 3, 4 and 6 differ in their outer bits, at both ends of each window
    assert len(findings) == 8
    assert {finding.split(":")[0] for finding in findings} == {"code 1", "code 3", "code 4", "code 6"}


def test_late_charge_is_found():
    columns = ideal_outputs()
    columns["time"] = columns["time"] + np.where(columns["time"] > 1e-6, 5e-9, 0)
    findings = logic.check(columns, VDD)
    assert any("did not rise within 2 ns" in finding for finding in findings)


def test_netlist_maps_the_vectors_top_bit_first():
    text = logic.netlist(VDD)
    cosim = next(line for line in text.splitlines() if line.startswith("alogic"))
    assert cosim.split("] [")[0] == "alogic [d_trim_in2 d_trim_in1 d_trim_in0 d_test_req d_en_req d_rst_n d_clk"
    assert cosim.split("] [")[1].startswith("d_ready d_trim2 d_trim1 d_trim0 d_chg d_test d_en]")
    # ctrl_cosim.sv: inputs[0] is the clock and outputs[0] is EN
    source = (Path(__file__).resolve().parents[1] / "benches" / "ctrl_cosim.sv").read_text()
    assert ".clk(inputs[0])" in source and ".EN(outputs[0])" in source and ".trim_in(inputs[6:4])" in source
    assert "in_low=0.6 in_high=0.6" in text


def test_netlist_drives_each_pin_through_a_cell_resistance_only():
    text = logic.netlist(VDD)
    for name in logic.OUTPUTS:
        assert f"rlogic_{name} logic_{name} {name} 1000" in text
        assert f"{name}_feed" not in text


def test_pwl_wraps_and_rejects_unordered_times():
    text = logic.pwl([(index * 1e-9, 0.0) for index in range(20)], per_line=8)
    assert text.count("\n+ ") == 2
    with pytest.raises(ValueError, match="rise"):
        logic.pwl([(0, 0), (1e-9, 1), (1e-9, 0)])
