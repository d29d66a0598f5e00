"""dincap_ctrl's part of the trim sequence: the logic alone, as transistors, and its outputs replayed.

The trim bench runs in two steps. First dincap_ctrl's netlist of kit cells runs alone at the
corner, at the trim supply and temperature, through reset, enable, test-mode entry and a TRIM
load in each code slot. Its outputs are then replayed as piecewise-linear sources on the macro's
pins in the trim transient. Simulated together, the logic's clock edges set the time step of the
whole macro and the macro's steps set those of the logic, which cost ten times the bench alone.
"""

import numpy as np

from . import sequence

CLOCK_S = 10e-9
# Clock edges as a clock tree gives them; with 100 ps edges the logic's run stopped on a time step
# too small at tt once (code 7's loading edge, relative tolerance 1e-3)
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

# Each logic output drives gates of the switches' input stage (EN the most, 11 um of 0.13 um
# gates, about 15 fF with overlap and wiring), so each is loaded with 20 fF here
PIN_LOAD_F = 20e-15

OUTPUTS = ("en", "test", "chg", "trim0", "trim1", "trim2")

# A replayed waveform stays within this of the logic's own
REPLAY_TOLERANCE_V = 2e-3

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


# Levels and edge times are all that is read from the logic's run. At ngspice's own relative
# tolerance the edges land within 7 ps of those at the header's 1e-4 (tt), in half the time.
# Where that run stops on a time step too small, the bench runs it again at the header's tolerance.
FAST_RELTOL = 1e-3


def deck(header, stdcells, netlist, vdd, temp, waveform, reltol=FAST_RELTOL):
    """ngspice deck of the logic alone through the trim sequence; wrdata writes its outputs.
    reltol None keeps the header's tolerance."""
    tolerance = f"option reltol={reltol:g}" if reltol else "* relative tolerance as the header sets it"
    requests = step_points([(REQUEST_S, 1)], 0, vdd)
    reset = step_points([(RESET_RELEASE_S, 1)], 0, vdd)
    loads = "\n".join(f"cload_{name} {name} 0 {PIN_LOAD_F:g}" for name in OUTPUTS)
    trim_in = "\n".join(f"vtrim_in{bit} trim_in{bit} 0 {pwl(trim_in_points(bit, vdd))}" for bit in range(3))
    return f"""* dincap_ctrl through the trim sequence, as transistors
.include {header}
.include {stdcells}
.include {netlist}

vlogic logic_vdd 0 {vdd:g}
vclock clock_source 0 {pwl(clock_points(vdd))}
rclock clock_source clock 50
vreset reset_n 0 {pwl(reset)}
vrequest request 0 {pwl(requests)}
{trim_in}
xctrl clock reset_n request request trim_in0 trim_in1 trim_in2 en test chg trim0 trim1 trim2 ready logic_vdd 0 dincap_ctrl
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp:g}
{tolerance}
save {" ".join(f"v({name})" for name in OUTPUTS)}
tran 0.1n {sequence.SEQUENCE_S:.9g} 0 {sequence.SLOT_S:g}
wrdata {waveform} {" ".join(f"v({name})" for name in OUTPUTS)}
.endc
.end
"""


def simplified(times, values, tolerance=REPLAY_TOLERANCE_V):
    """Indices of the points that keep a waveform within tolerance under linear interpolation."""
    keep = np.zeros(len(times), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], times[[first, last]], values[[first, last]])
        error = np.abs(values[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def replay(columns, name):
    """A logic output as ngspice pwl points, within REPLAY_TOLERANCE_V of the logic's waveform."""
    times, values = columns["time"], columns[f"v({name})"]
    if times[0] != 0 or times[-1] < sequence.SEQUENCE_S * (1 - 1e-9):
        raise ValueError(f"the logic's waveform runs from {times[0]:.4g} to {times[-1]:.4g} s, not over the sequence")
    points = [(times[index], values[index]) for index in simplified(times, values)]
    # wrdata's times can lie closer than the deck's 1 fs print resolution; such a pair keeps its first point
    return [point for index, point in enumerate(points) if index == 0 or point[0] - points[index - 1][0] > 1e-14]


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
    for name in OUTPUTS:
        if f"v({name})" not in columns:
            return [f"the logic's waveform has no column v({name})"]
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
