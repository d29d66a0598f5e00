import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ctrl import cycle_reference, netlist, waves  # noqa: E402

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow/figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

NS = 1e-9
EDGES = [(5 + 10 * index) * NS for index in range(120)]


def events(*changes):
    start = [(0.0, "rst_n", 0), (0.0, "en_req", 0), (0.0, "test_req", 0), (0.0, "trim_in", 4)]
    return start + [(time * NS, name, level) for time, name, level in changes]


def times_ns(changes):
    return [(round(time / NS, 3), level) for time, level in changes]


# Cycle model

def test_enable_timing():
    # Reset released at 21 ns: the reset synchroniser takes the edges at 25 and 35 ns
    changes = cycle_reference.transitions(events((21, "rst_n", 1), (101, "en_req", 1)), EDGES)
    assert times_ns(changes["EN"]) == [(0, 0), (125, 1)]
    assert times_ns(changes["CHG"]) == [(0, 0), (125, 1), (285, 0)]
    assert times_ns(changes["READY"]) == [(0, 0), (445, 1)]
    assert times_ns(changes["TRIM2"]) == [(0, 1)]


def test_disable_within_three_edges():
    changes = cycle_reference.transitions(events((21, "rst_n", 1), (101, "en_req", 1), (601, "en_req", 0)), EDGES)
    assert times_ns(changes["EN"])[-1] == (625, 0)
    assert times_ns(changes["READY"])[-1] == (625, 0)


def test_test_entry_charges_a_cycle_ahead():
    changes = cycle_reference.transitions(events((21, "rst_n", 1), (101, "en_req", 1), (601, "test_req", 1)), EDGES)
    assert times_ns(changes["CHG"])[-2:] == [(625, 1), (795, 0)]
    assert times_ns(changes["TEST"]) == [(0, 0), (635, 1)]
    assert times_ns(changes["READY"])[-2:] == [(625, 0), (955, 1)]


def test_trim_loads_only_when_disabled_or_in_test_mode():
    stimulus = events((21, "rst_n", 1), (61, "trim_in", 6), (101, "en_req", 1), (501, "trim_in", 1),
                      (601, "test_req", 1), (1001, "trim_in", 3))
    changes = cycle_reference.transitions(stimulus, EDGES)
    # 6 loads while disabled, 1 waits for test mode, 3 loads in test mode with a new CHG
    assert times_ns(changes["TRIM1"]) == [(0, 0), (85, 1), (645, 0), (1025, 1)]
    assert times_ns(changes["CHG"])[-4:] == [(625, 1), (805, 0), (1025, 1), (1185, 0)]


def test_reset_in_a_sequence():
    stimulus = events((21, "rst_n", 1), (101, "en_req", 1), (197, "rst_n", 0), (253, "rst_n", 1))
    changes = cycle_reference.transitions(stimulus, EDGES)
    assert times_ns(changes["CHG"]) == [(0, 0), (125, 1), (197, 0), (295, 1), (455, 0)]
    assert times_ns(changes["EN"]) == [(0, 0), (125, 1), (197, 0), (295, 1)]


def test_stimulus_must_start_in_reset():
    with pytest.raises(ValueError):
        cycle_reference.transitions([(0.0, "rst_n", 1), (0.0, "en_req", 0), (0.0, "test_req", 0), (0.0, "trim_in", 4)], EDGES)


def test_missing_input_fails():
    with pytest.raises(ValueError):
        cycle_reference.transitions([(0.0, "rst_n", 0), (30 * NS, "rst_n", 1)], EDGES)


# Waveform checks

def square(edges, stop=200 * NS, vdd=1.2, rise=0.2 * NS):
    """A waveform starting low that toggles at each edge, with linear edges."""
    times, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        times += [edge, edge + rise]
        values += [level, vdd - level]
        level = vdd - level
    return times + [stop], values + [level]


def test_crossing_times_and_directions():
    times, values = square([50 * NS, 120 * NS])
    found = waves.crossings(times, values, 0.6)
    assert found[0][1] and not found[1][1]
    assert found[0][0] == pytest.approx(50.1 * NS)
    assert found[1][0] == pytest.approx(120.1 * NS)


def test_crossings_reject_garbled_waveforms():
    with pytest.raises(ValueError):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        waves.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_output_on_time_passes():
    times, values = square([50 * NS, 120 * NS])
    changes = [(0.0, 0), (50 * NS, 1), (120 * NS, 0)]
    samples = [(15 + 10 * index) * NS for index in range(18)]
    assert waves.check_output("CHG", times, values, changes, samples, 1.2, 2 * NS) == []


def test_output_a_cycle_late_fails():
    times, values = square([60 * NS, 120 * NS])
    changes = [(0.0, 0), (50 * NS, 1), (120 * NS, 0)]
    samples = [(15 + 10 * index) * NS for index in range(18)]
    failures = waves.check_output("CHG", times, values, changes, samples, 1.2, 2 * NS)
    assert any("no rise" in failure for failure in failures)
    assert any("unexpected rise" in failure for failure in failures)
    assert any("55.00 ns" in failure for failure in failures)


def test_output_inverted_fails():
    times, values = square([50 * NS, 120 * NS])
    changes = [(0.0, 1), (50 * NS, 0), (120 * NS, 1)]
    failures = waves.check_output("EN", times, values, changes, [], 1.2, 2 * NS)
    assert len(failures) == 4


def test_weak_level_fails():
    times, values = square([50 * NS])
    values = [value * 0.85 for value in values]
    changes = [(0.0, 0), (50 * NS, 1)]
    failures = waves.check_output("TEST", times, values, changes, [100 * NS], 1.2, 2 * NS)
    assert failures == ["TEST: 1.020 V at 100.00 ns, expected high"]


def test_sample_past_the_waveform_fails():
    times, values = square([50 * NS])
    failures = waves.check_output("TEST", times, values, [(0.0, 0), (50 * NS, 1)], [300 * NS], 1.2, 2 * NS)
    assert len(failures) == 1


# Netlist conversion

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_tiehi": ["L_HI", "VDD", "VSS"]}


def inverter_netlist(cell="sg13g2_inv_1", connections=None):
    return {"modules": {"top": {
        "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": cell, "connections": connections or {"A": [2], "Y": [3]}}},
    }}}


def test_netlist_pin_order_and_supplies():
    text = netlist.subcircuit(inverter_netlist(), PINS, "top", order=("A", "Y"))
    assert text.splitlines() == [".subckt top A Y VDD VSS", "x1 Y A VDD VSS sg13g2_inv_1", ".ends top"]


def test_netlist_library_pins():
    pins = netlist.cell_pins("* cells\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.SUBCKT other B VDD VSS w=1\n")
    assert pins == {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "other": ["B", "VDD", "VSS"]}
    with pytest.raises(ValueError):
        netlist.cell_pins("* no cells\n")


@pytest.mark.parametrize("cell, connections", [
    ("sg13g2_nand2_1", None),
    ("sg13g2_inv_1", {"A": ["1"], "Y": [3]}),
    ("sg13g2_inv_1", {"Y": [3]}),
    ("sg13g2_inv_1", {"A": [2], "Y": [3], "B": [2]}),
])
def test_netlist_faults(cell, connections):
    with pytest.raises(ValueError):
        netlist.subcircuit(inverter_netlist(cell, connections), PINS, "top", order=("A", "Y"))


def test_netlist_port_list_must_match():
    with pytest.raises(ValueError):
        netlist.subcircuit(inverter_netlist(), PINS, "top", order=("A", "Y", "Z"))
    with pytest.raises(ValueError):
        netlist.subcircuit(inverter_netlist(), PINS, "other")


# Flow figures

def test_corner_slack_known_report():
    worst = figures.corner_slack((CASES / "corner_slack.rpt").read_text())
    assert worst == {"slow": pytest.approx(0.39), "fast": pytest.approx(-0.025)}


def test_corner_slack_either_order():
    text = (CASES / "corner_slack.rpt").read_text()
    sections = text.split("\ncorner ")
    reordered = "corner " + "\ncorner ".join(reversed([sections[0][len("corner "):]] + sections[1:]))
    assert figures.corner_slack(reordered) == figures.corner_slack(text)


def test_corner_slack_missing_corner_fails():
    text = (CASES / "corner_slack.rpt").read_text()
    with pytest.raises(ValueError):
        figures.corner_slack(text.split("corner fast max")[0])


def test_corner_slack_garbled_fails():
    text = (CASES / "corner_slack.rpt").read_text()
    with pytest.raises(ValueError):
        figures.corner_slack(text.replace("-0.0250 (VIOLATED)", "-0.0250 (MET)"))
    with pytest.raises(ValueError):
        figures.corner_slack(text.replace("corner slow min", "corner slow max"))
    with pytest.raises(ValueError):
        figures.corner_slack("")


def metrics(**changes):
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
             "detailedroute__antenna__violating__pins": 0}
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 0}
    for name, value in changes.items():
        (route if name.startswith("detailedroute") else final)[name] = value
    return {"5_2_route.json": route, "6_report.json": final}


def test_violations_sum():
    assert figures.violations(metrics()) == 0
    assert figures.violations(metrics(detailedroute__route__drc_errors=3, finish__timing__drv__max_cap=2)) == 5


@pytest.mark.parametrize("value", [None, "3", float("nan"), -1, True])
def test_violations_garbled_fails(value):
    with pytest.raises(ValueError):
        figures.violations(metrics(detailedroute__route__drc_errors=value))


def test_violations_missing_report_fails():
    reports = metrics()
    del reports["6_report.json"]
    with pytest.raises(ValueError):
        figures.violations(reports)
    reports = metrics()
    del reports["5_2_route.json"]["detailedroute__antenna__violating__pins"]
    with pytest.raises(ValueError):
        figures.violations(reports)


def test_flow_main_fails_without_reports(tmp_path):
    with pytest.raises(SystemExit):
        figures.main(tmp_path)
