"""dincap_ctrl's part of the trim sequence: its RTL in Icarus through ngspice's d_cosim, in the
macro's own transient, and the check of what it drove onto the macro's pins."""

import numpy as np

from trim import sequence

CLOCK_S = 10e-9
CLOCK_EDGE_S = 200e-12

# TRIM after reset (RTL of dincap_ctrl)
TRIM_RESET = 4

# Opening slot: rst_n rises, en_req and test_req rise together, EN and CHG follow on the third edge
# and TEST on the next, and CHG falls 16 cycles later (RTL of dincap_ctrl). The clock then stops.
RESET_RELEASE_S = 15e-9
REQUEST_S = 35e-9
OPENING_LAST_EDGE_S = 230e-9

# In each code slot trim_in moves 25 ns before the loading edge, which comes on the third clock
# edge (two synchroniser stages), and the clock runs until the edge that drops CHG
TRIM_IN_AHEAD_S = 25e-9
SYNC_EDGES = 2
CHARGE_CYCLES = 16

# Bridges around the logic. The inputs switch at one threshold, because a band between in_low
# and in_high gives x, and 0-x-1 is two rising edges to the logic.
LOGIC_DELAY_S = 100e-12
BRIDGE_EDGE_S = 200e-12

# Output resistance of a drive-1 kit cell, between each bridge and its macro pin
PIN_R_OHM = 1e3

OUTPUTS = ("en", "test", "chg", "trim0", "trim1", "trim2")

# d_cosim takes each vector most significant bit first (ctrl_cosim's inputs[6:0] and outputs[6:0])
COSIM_INPUTS = ("trim_in2", "trim_in1", "trim_in0", "test_req", "en_req", "rst_n", "clk")
COSIM_OUTPUTS = ("ready", "trim2", "trim1", "trim0", "chg", "test", "en")

# At the gain windows an output counts as high above 90% of the supply and low below 10%
LEVEL_FRACTION = 0.1

# CHG must rise within this of the loading edge and stay high for the 16 cycles
CHARGE_TIMING_S = 2e-9


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def load_edge(code):
    """The clock edge that loads a code into TRIM and raises CHG: CHARGE_DELAY_S into its slot."""
    return sequence.slot_start(code) + sequence.CHARGE_DELAY_S


def clock_edges():
    """Rising-edge times of the clock bursts: the opening, then one burst a code slot."""
    edges = list(np.arange(2 * CLOCK_S, OPENING_LAST_EDGE_S + CLOCK_S / 2, CLOCK_S))
    for code in range(sequence.CODES):
        first = load_edge(code) - SYNC_EDGES * CLOCK_S
        edges += list(first + CLOCK_S * np.arange(SYNC_EDGES + CHARGE_CYCLES + 1))
    edges = np.array(edges)
    if np.any(np.diff(edges) < CLOCK_S * 0.999):
        raise ValueError("the clock bursts overlap")
    return edges


def pwl(points, per_line=8):
    """ngspice pwl() of (time, level) points, wrapped onto continuation lines."""
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    times = [float(pair.split()[0]) for pair in pairs]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("pwl times must rise from point to point")
    lines = [" ".join(pairs[first:first + per_line]) for first in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def clock_points(vdd):
    points = [(0, 0)]
    for edge in clock_edges():
        rise = edge - CLOCK_EDGE_S / 2
        fall = rise + CLOCK_S / 2
        points += [(rise, 0), (rise + CLOCK_EDGE_S, vdd), (fall, vdd), (fall + CLOCK_EDGE_S, 0)]
    return points + [(sequence.SEQUENCE_S, 0)]


def step_points(changes, start, vdd):
    """Points of a logic input that steps to each (time, level) in turn, from level start."""
    points, level = [(0, start * vdd)], start
    for time, new in changes:
        if new != level:
            points += [(time, level * vdd), (time + CLOCK_EDGE_S, new * vdd)]
            level = new
    return points + [(sequence.SEQUENCE_S, level * vdd)]


def trim_in_points(bit, vdd):
    reset = bits(TRIM_RESET)[bit]
    changes = [(load_edge(code) - TRIM_IN_AHEAD_S, bits(code)[bit]) for code in range(sequence.CODES)]
    return step_points(changes, reset, vdd)


def netlist(vdd, vvp="ctrl.vvp"):
    """Deck lines from the logic's input sources, through d_cosim, to the macro's pins."""
    sources = {"clk": clock_points(vdd), "rst_n": step_points([(RESET_RELEASE_S, 1)], 0, vdd),
               "en_req": step_points([(REQUEST_S, 1)], 0, vdd), "test_req": step_points([(REQUEST_S, 1)], 0, vdd)}
    sources |= {f"trim_in{bit}": trim_in_points(bit, vdd) for bit in range(3)}
    inputs = "\n".join(f"v{name} {name} 0 {pwl(sources[name])}" for name in COSIM_INPUTS)
    digital_in = " ".join(f"d_{name}" for name in COSIM_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    bridged = " ".join(f"logic_{name}" for name in COSIM_OUTPUTS)
    pins = "\n".join(f"rlogic_{name} logic_{name} {name} {PIN_R_OHM:g}" for name in OUTPUTS)
    return f"""* Logic inputs, the clock in bursts around each load
{inputs}
ainputs [{' '.join(COSIM_INPUTS)}] [{digital_in}] threshold
.model threshold adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p

* dincap_ctrl's RTL in Icarus
alogic [{digital_in}] [{digital_out}] dincap_ctrl
.model dincap_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY_S:g}

* Outputs with real edges, each through about a drive-1 cell's output resistance onto its pin
aoutputs [{digital_out}] [{bridged}] driver
.model driver dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise={BRIDGE_EDGE_S:g} t_fall={BRIDGE_EDGE_S:g}
{pins}
cready logic_ready 0 20f"""


def level_at(columns, name, time, vdd):
    """The logic level of an output at a time: 0, 1, or None between the two."""
    value = np.interp(time, columns["time"], columns[f"v({name})"])
    if value > (1 - LEVEL_FRACTION) * vdd:
        return 1
    if value < LEVEL_FRACTION * vdd:
        return 0
    return None


def crossing(columns, name, after, vdd):
    """The first time after a given one at which an output crosses half the supply, or None."""
    times, values = columns["time"], columns[f"v({name})"]
    high = values > vdd / 2
    moves = np.flatnonzero((high[1:] != high[:-1]) & (times[1:] > after))
    if not len(moves):
        return None
    index = moves[0]
    fraction = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def check(columns, vdd):
    """What the logic did wrong in the trim sequence, as a list of findings (empty when right)."""
    findings = []
    for name in ("time", *(f"v({name})" for name in OUTPUTS)):
        if name not in columns:
            return [f"the waveform has no column {name}"]
    if columns["time"][-1] < sequence.SEQUENCE_S * (1 - 1e-9):
        return [f"the waveform stops at {columns['time'][-1]:.4g} s, before the sequence ends"]
    for code in range(sequence.CODES):
        start, window = load_edge(code), sequence.window_start(code)
        window_end = window + sequence.WINDOW_PERIODS / sequence.TONE_HZ
        for time in (window, window_end):
            held = {name: level_at(columns, name, time, vdd) for name in OUTPUTS}
            wanted = dict(zip(OUTPUTS, [1, 1, 0] + bits(code)))
            wrong = [f"{name}={held[name]}" for name in OUTPUTS if held[name] != wanted[name]]
            if wrong:
                findings.append(f"code {code}: at {time * 1e6:.3f} us the logic held {', '.join(wrong)}")
        rise = crossing(columns, "chg", start - CHARGE_TIMING_S, vdd)
        fall = crossing(columns, "chg", start + CHARGE_TIMING_S, vdd) if rise is not None else None
        if rise is None or fall is None or abs(rise - start) > CHARGE_TIMING_S:
            findings.append(f"code {code}: CHG did not rise within {CHARGE_TIMING_S * 1e9:g} ns of the load at "
                            f"{start * 1e6:.3f} us")
        elif abs(fall - rise - sequence.CHARGE_S) > CHARGE_TIMING_S:
            findings.append(f"code {code}: CHG was high for {(fall - rise) * 1e9:.1f} ns, not "
                            f"{sequence.CHARGE_S * 1e9:g} ns")
    return findings
