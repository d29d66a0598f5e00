#!/usr/bin/env python3
"""Control logic bench: reset test in Icarus, then dincap_ctrl driving the macro model in ngspice."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spicerun  # noqa: E402
import trim  # noqa: E402
from ctrl import cycle_reference, waves  # noqa: E402

PERIOD_S = 10e-9
FIRST_EDGE_S = 5e-9
STOP_S = 5.1e-6
EDGE_S = 100e-12
BRIDGE_EDGE_S = 200e-12
LOGIC_DELAY_S = 100e-12
WINDOW_S = 2e-9
MAX_STEP_S = 0.5e-9
TONE_HZ = 10e6
TONE_V = 10e-3
RESET_SEEDS = range(1, 9)

# Test-mode gain at ATEST at least this, and the isolated pad at most this share of the tone
MIN_TEST_GAIN = 1.0
MAX_ISOLATED_SHARE = 0.1

# Input changes (ns, input, level), each 4 ns ahead of a clock edge except the reset pulse,
# which falls 2 ns after an edge inside the CHG window of the second enable
STIMULUS_NS = [
    (0, "rst_n", 0), (0, "en_req", 0), (0, "test_req", 0), (0, "trim_in", 6),
    (41, "rst_n", 1),
    (201, "en_req", 1),
    (701, "test_req", 1),
    (1301, "trim_in", 2),
    (1901, "test_req", 0),
    (2501, "trim_in", 1),
    (2801, "en_req", 0),
    (3101, "en_req", 1), (3101, "test_req", 1),
    (3197, "rst_n", 0),
    (3253, "rst_n", 1),
    (4001, "trim_in", 5),
    (4601, "en_req", 0), (4601, "test_req", 0),
    (4901, "trim_in", 3),
]

# Logic outputs and the nodes that carry them; READY has no macro pin and drives a load of its own
NODES = {"EN": "en", "TEST": "test", "CHG": "chg", "TRIM0": "trim0", "TRIM1": "trim1", "TRIM2": "trim2", "READY": "ready"}

# d_cosim takes each vector most significant bit first
INPUT_BITS = ("trim_in2", "trim_in1", "trim_in0", "test_req", "en_req", "rst_n", "clk")
OUTPUT_BITS = ("READY", "TRIM2", "TRIM1", "TRIM0", "CHG", "TEST", "EN")

WAVEFORM = "logic.txt"


def run(command, cwd, log, env=None):
    """Run a tool with its output in a log, and stop the bench if it fails."""
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise SystemExit(f"logic bench: {' '.join(map(str, command[:2]))} failed (exit {done.returncode}); see {log}")
    return Path(log).read_text(errors="replace")


def stimulus():
    events = []
    for time_ns, name, level in STIMULUS_NS:
        if name == "trim_in":
            events += [(time_ns * 1e-9, f"trim_in{bit}", (level >> bit) & 1) for bit in range(3)]
        events.append((time_ns * 1e-9, name, level))
    return events


def clock_edges():
    return [FIRST_EDGE_S + index * PERIOD_S for index in range(int((STOP_S - FIRST_EDGE_S) / PERIOD_S) + 1)]


# Reset test

def reset_test(root, folder):
    """Outputs unknown after reset, summed over every starting state of the registers."""
    rtl = root / "rtl/dincap_ctrl.sv"
    bench = root / "benches/ctrl_reset_tb.sv"
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    work = folder / "reset"
    work.mkdir(exist_ok=True)

    # Registers start at x in the RTL and in the kit netlist, and at set values in Yosys's elaborated RTL
    run(["yosys", "-q", "-c", str(root / "rtl/synth.tcl")], root, work / "synth.log", os.environ | {"CTRL_OUT": str(work)})
    starts = {"x": [rtl], "netlist": [work / "dincap_ctrl.v", cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]}
    fills = {"ones": "-one"} | {f"random{seed}": f"-random {seed}" for seed in RESET_SEEDS}
    for name, fill in fills.items():
        source = work / f"{name}.v"
        script = f"read_slang {rtl} --top dincap_ctrl; proc; opt_clean; setundef -init {fill}; write_verilog -noattr {source}"
        run(["yosys", "-q", "-p", script], work, work / f"{name}_yosys.log")
        starts[name] = [source]

    unknown = 0
    for name, sources in starts.items():
        run(["iverilog", "-g2012", "-o", f"{name}.vvp", str(bench), *map(str, sources)], work, work / f"{name}_iverilog.log")
        text = run(["vvp", "-n", f"{name}.vvp"], work, work / f"{name}.log")
        found = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
        if len(found) != 1:
            raise SystemExit(f"logic bench: the reset test from {name} printed no count; see {work / name}.log")
        for line in re.findall(r"(?m)^unknown: .*$", text):
            print(f"reset from {name}: {line}", file=sys.stderr)
        unknown += int(found[0])
    return unknown


# Logic around the macro model

def pwl(events, name, vdd):
    points = []
    for time, event_name, level in events:
        if event_name != name:
            continue
        if not points:
            points.append((0.0, level * vdd))
        elif points[-1][1] != level * vdd:
            points += [(time, points[-1][1]), (time + EDGE_S, level * vdd)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points + [(STOP_S, points[-1][1])]) + ")"


def deck(events, vdd):
    inputs = [name for name in INPUT_BITS if name != "clk"]
    sources = "\n".join(f"v{name} {name} 0 {pwl(events, name, vdd)}" for name in inputs)
    digital = " ".join(f"d_{name}" for name in INPUT_BITS)
    logic_out = " ".join(f"d_{name.lower()}" for name in OUTPUT_BITS)
    pins = " ".join(f"pin_{NODES[name]}" for name in OUTPUT_BITS)
    series = "\n".join(f"r{node} pin_{node} {node} 100" for node in NODES.values())
    saved = " ".join(f"v({node})" for node in [*NODES.values(), "tin", "atest"])
    clock_delay = FIRST_EDGE_S - EDGE_S / 2
    return f"""* Dincap control logic driving the macro model
.include dincap_model.inc

* Supply, test tone and pad
vsup vdd_feed 0 {vdd}
rsup vdd_feed vdd 10m
vtin tin_feed 0 dc 0 sin(0 {TONE_V:g} {TONE_HZ:g})
rtin tin_feed tin 50
cpad atest 0 2p
rpad atest 0 1meg

* Clock and requests with real edges. The bridges switch at one threshold, because a band
* between in_low and in_high gives x, and 0-x-1 is two rising edges to the logic.
vclk clk 0 pulse(0 {vdd} {clock_delay:g} {EDGE_S:g} {EDGE_S:g} {PERIOD_S / 2 - EDGE_S:g} {PERIOD_S:g})
{sources}
ainputs [{' '.join(INPUT_BITS)}] [{digital}] threshold
.model threshold adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p

* dincap_ctrl in Icarus
alogic [{digital}] [{logic_out}] dincap_ctrl
.model dincap_ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={LOGIC_DELAY_S:g}

* Output drivers with real edges, then the macro pins
aoutputs [{logic_out}] [{pins}] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE_S:g} t_fall={BRIDGE_EDGE_S:g}
{series}
cready ready 0 20f

ndut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap_model

.control
pre_osdi dincap.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
save {saved}
tran {MAX_STEP_S / 5:g} {STOP_S:g} 0 {MAX_STEP_S:g}
wrdata {WAVEFORM} {saved}
.endc
.end
"""


def check_logic(columns, events, vdd):
    """Failed checks of every output's edges and levels, against the cycle model."""
    changes = cycle_reference.transitions(events, clock_edges())
    samples = [edge + PERIOD_S / 2 for edge in clock_edges() if edge + PERIOD_S / 2 < STOP_S]
    failures = []
    for name, node in NODES.items():
        # The output bridges start low until the logic's first evaluation
        failures += waves.check_output(name, columns["time"], columns[f"v({node})"], changes[name], samples, vdd, WINDOW_S,
                                       start=FIRST_EDGE_S)
    return failures, changes


def steady_windows(changes, test):
    """Start and end of each interval in which the macro is enabled and READY, in test mode or not."""
    times = sorted({time for entries in changes.values() for time, _ in entries} | {STOP_S})
    windows = []
    for start, stop in zip(times, times[1:]):
        levels = {name: cycle_reference.level_between(changes[name], start) for name in ("EN", "TEST", "READY")}
        if levels == {"EN": 1, "TEST": int(test), "READY": 1}:
            windows.append((start, stop))
    return windows


def check_model(columns, changes):
    """Failed checks of ATEST: the tone must reach it in test mode, and not otherwise."""
    failures = []
    period = 1 / TONE_HZ
    for test in (True, False):
        windows = [(start, stop) for start, stop in steady_windows(changes, test) if stop - start >= period + WINDOW_S]
        if not windows:
            failures.append(f"ATEST: the stimulus holds no steady {'test' if test else 'normal'} window of a tone period")
            continue
        start = windows[0][0] + WINDOW_S
        stimulus_tone = trim.tone(columns["time"], columns["v(tin)"], TONE_HZ, start, 1)
        output_tone = trim.tone(columns["time"], columns["v(atest)"], TONE_HZ, start, 1)
        share = abs(output_tone) / abs(stimulus_tone)
        print(f"atest_{'test' if test else 'normal'}_gain = {share:.4g}")
        if test and share < MIN_TEST_GAIN:
            failures.append(f"ATEST: test-mode gain {share:.3g} from {start * 1e9:.0f} ns, below {MIN_TEST_GAIN}")
        if not test and share > MAX_ISOLATED_SHARE:
            failures.append(f"ATEST: {share:.3g} of the tone outside test mode from {start * 1e9:.0f} ns")
    return failures


def cosim(root, folder, vdd):
    env = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    run([sys.executable, str(root / "model/fit.py"), str(folder)], root, folder / "fit.log", env)
    for built in ("dincap_model.inc", "dincap.osdi"):
        if not (folder / built).is_file():
            raise SystemExit(f"logic bench: model/fit.py wrote no {built}")
    run(["iverilog", "-g2012", "-o", "ctrl.vvp", str(root / "benches/ctrl_cosim.sv"), str(root / "rtl/dincap_ctrl.sv")],
        folder, folder / "iverilog.log")

    events = stimulus()
    (folder / WAVEFORM).unlink(missing_ok=True)
    try:
        spicerun.run(folder, "logic.sp", "logic.log", deck(events, vdd))
    except spicerun.SpiceError as problem:
        raise SystemExit(f"logic bench: {problem}") from None
    try:
        columns = trim.read_columns(folder / WAVEFORM)
    except (OSError, ValueError) as error:
        raise SystemExit(f"logic bench: {error}") from None
    for name in ["time", *(f"v({node})" for node in [*NODES.values(), "tin", "atest"])]:
        if name not in columns:
            raise SystemExit(f"logic bench: {WAVEFORM} has no column {name}")
    if columns["time"][-1] < STOP_S * (1 - 1e-6):
        raise SystemExit(f"logic bench: the transient stopped at {columns['time'][-1]:.4g} s")

    failures, changes = check_logic(columns, events, vdd)
    failures += check_model(columns, changes)
    for failure in failures:
        print(failure, file=sys.stderr)
    return len(failures)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT"):
            os.environ[name]
    except KeyError as missing:
        raise SystemExit(f"logic bench: {missing} is not set")
    if not (math.isfinite(vdd) and vdd > 0):
        raise SystemExit(f"logic bench: SIGNOFF_VDD = {vdd}")
    root = Path.cwd()

    unknown = reset_test(root, folder)
    failures = cosim(root, folder, vdd)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
