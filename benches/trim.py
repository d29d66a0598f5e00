#!/usr/bin/env python3
"""Production trim bench, run by signoff once for each corner and mismatch sample."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import trim  # noqa: E402
from trim import sequence  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
UNTRIMMED_CODE = 4
CEFF_HZ = 50e6
TONE_V = 2e-3
EDGE_S = 100e-12
MAX_STEP_S = 0.5e-9

# Control logic clock, 100 MHz with rising edges on multiples of its period. It runs in bursts,
# over the lead-in and over the TRIM load and CHG of each slot, and is held low while the gain
# is read, because a clocked transistor netlist costs about a second of CPU a cycle.
CLOCK_PERIOD_S = 10e-9
LEAD_BURST_S = 400e-9
SLOT_BURST_S = 250e-9
RESET_RELEASE_S = 15e-9
SYNC_EDGES = 3
PINS = ("en", "test", "chg", "trim0", "trim1", "trim2")

WAVEFORM = "sequence.txt"
SCRIPT = "pick.ngs"
RESULT = "pick.txt"
DECK = "trim.sp"
LOG = "trim.log"
ERRORS = "trim.err"

# Lines of an ngspice log that void the run
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|unable to open|could not open|cannot open|undefined parameter|too (few|many) parameters",
                     re.IGNORECASE)


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def clock_wave():
    """Bursts of the logic clock, a rising edge at every whole period inside a burst."""
    bursts = [(0, LEAD_BURST_S)] + [(sequence.slot_start(code), sequence.slot_start(code) + SLOT_BURST_S)
                                    for code in range(trim.CODES)]
    points = [(0, 0)]
    for start, stop in bursts:
        first = max(1, round(start / CLOCK_PERIOD_S))
        for index in range(first, round(stop / CLOCK_PERIOD_S)):
            edge, fall = index * CLOCK_PERIOD_S, (index + 0.5) * CLOCK_PERIOD_S
            points += [(edge - EDGE_S / 2, 0), (edge + EDGE_S / 2, TRIM_VDD), (fall - EDGE_S / 2, TRIM_VDD), (fall + EDGE_S / 2, 0)]
    return pwl(points + [(sequence.SEQUENCE_S, 0)])


def trim_in_wave(bit):
    """trim_in of one bit: the reset code over the lead-in, then each code early enough that the
    logic loads it on its third edge, CHARGE_DELAY_S into the slot."""
    lead = bits(UNTRIMMED_CODE)[bit]
    points = [(0, TRIM_VDD * lead)]
    level = lead
    for code in range(trim.CODES):
        new = bits(code)[bit]
        if new != level:
            change = sequence.slot_start(code) + sequence.CHARGE_DELAY_S - (SYNC_EDGES - 0.6) * CLOCK_PERIOD_S
            points += [(change, TRIM_VDD * level), (change + EDGE_S, TRIM_VDD * new)]
            level = new
    return pwl(points + [(sequence.SEQUENCE_S, TRIM_VDD * level)])


def no_blank(path):
    # ngspice's shell command splits on white space and drops quotes
    if re.search(r"\s|['\"\\]", str(path)):
        raise SystemExit(f"trim bench: the path {path} holds white space or quotes")
    return str(path)


def deck(root, header, netlist, cells, vdd, temp):
    """The whole bench as one ngspice deck. The logic runs the test-mode sequence in the transient,
    and DC levels hold the normal mode in the AC runs."""
    untrimmed = bits(UNTRIMMED_CODE)
    levels = {"en": "{vdd}", "test": "0", "chg": "0"} | {f"trim{bit}": f"{{{untrimmed[bit]}*vdd}}" for bit in range(3)}
    pick = f"{no_blank(sys.executable)} {no_blank(Path(__file__).resolve())} pick {WAVEFORM} {SCRIPT} {RESULT} {vdd}"
    ac = f"ac lin 1 {CEFF_HZ:g} {CEFF_HZ:g}"
    ceff = f"1e12*imag(-i(vsup)/(v(vdd)-v(vss)))/(2*pi*{CEFF_HZ:g})"
    printed_levels = " ".join(f"@vtrim{bit}[dc]" for bit in range(3))
    trim_in = "\n".join(f"vtrim_in{bit} trim_in{bit}_feed 0 dc 0 {trim_in_wave(bit)}\nrtrim_in{bit} trim_in{bit}_feed trim_in{bit} 1k"
                         for bit in range(3))
    pins = "\n".join(f"rlogic_{pin} logic_{pin} {pin} 1\nv{pin} {pin}_feed 0 dc {levels[pin]}\nr{pin} {pin}_feed {pin} 1e12"
                      for pin in PINS)
    normal = "\n".join(f"alter rlogic_{pin} = 1e12\nalter r{pin} = 1k" for pin in PINS)
    return f"""* Dincap production trim
.include {header}
.include {netlist}
.include {cells}
.include {root}/spice/dincap_core.spice
.include {root}/spice/dincap.spice
.include {root}/build/ctrl/dincap_ctrl.spice

* Supply, port driven for the AC run
vsup vdd_feed 0 dc {{vdd}} ac 1 {pwl([(0, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
rsup vdd_feed vdd 10m
rvss vss 0 10m

* Control logic on its own supply. Reset is released at once, en_req and test_req are high,
* and trim_in steps through the codes. Its DC levels hold it in reset.
vlogic logic_vdd 0 {TRIM_VDD}
vclock clock_feed 0 dc 0 {clock_wave()}
rclock clock_feed clock 50
vreset reset_feed 0 dc 0 {pwl([(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + EDGE_S, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
rreset reset_feed reset_n 1k
vrequest request_feed 0 dc 0 {pwl([(0, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
rrequest request_feed request 1k
{trim_in}
xctrl clock reset_n request request trim_in0 trim_in1 trim_in2 logic_en logic_test logic_chg logic_trim0 logic_trim1 logic_trim2
+ ready logic_vdd 0 dincap_ctrl

* Macro pins from the logic in the transient. The AC runs swap the two resistors of each pin,
* so the pins take the DC levels of normal mode and the code, and the logic's own operating
* point (in reset) plays no part.
{pins}

* Test tone and pad
vtin tin_feed 0 dc {{vdd}} sin({TRIM_VDD:g} {TONE_V:g} {trim.TONE_HZ:g} 0 0 0)
rtin tin_feed tin 50
cpad atest vss 2p
rpad atest vss 1meg

xdut vdd vss en test chg trim0 trim1 trim2 tin atest dincap

.control
set num_threads=1
set numdgt=10
set norefvalue
set wr_singlescale
set wr_vecnames
save v(tin) v(atest) vsup#branch v(vdd) v(vss)

* Test mode at the trim conditions
option temp={TRIM_TEMP}
tran 0.1n {sequence.SEQUENCE_S:g} 0 {MAX_STEP_S:g}
wrdata {WAVEFORM} v(tin) v(atest)
shell {pick}

* Normal mode at the corner, code {UNTRIMMED_CODE} then the picked code
{normal}
option temp={temp}
{ac}
let ceff50_untrimmed_pf = {ceff}
print ceff50_untrimmed_pf {printed_levels}
source {SCRIPT}
{ac}
let ceff50_trimmed_pf = {ceff}
print ceff50_trimmed_pf {printed_levels}
.endc
.end
"""


def pick(waveform, script, result, vdd):
    """Run from the deck: read the gains, pick the code, and write the script that applies it."""
    columns = trim.read_columns(waveform)
    for name in ("time", "v(tin)", "v(atest)"):
        if name not in columns:
            raise SystemExit(f"trim bench: {waveform} has no column {name}")
    gains = trim.code_gains(columns["time"], columns["v(tin)"], columns["v(atest)"])
    code = trim.pick_code(gains)

    lines = ["*ng_script", ".control"]
    lines += [f"alter vtrim{bit} dc = {level * float(vdd):g}" for bit, level in enumerate(bits(code))]
    Path(script).write_text("\n".join(lines + [".endc", ""]))
    figures = [f"gain_code{index} = {gain:.6g}" for index, gain in enumerate(gains)] + [f"trim_code = {code}"]
    Path(result).write_text("\n".join(figures) + "\n")


def printed(text, name, count=1):
    """The values that ngspice printed under a name, in order."""
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != count:
        raise SystemExit(f"trim bench: the log shows {len(found)} values of {name}, not {count}")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise SystemExit(f"trim bench: {name} = {found} is not a number") from None
    if not all(map(math.isfinite, values)):
        raise SystemExit(f"trim bench: {name} = {values}")
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"trim bench: {missing} is not set")
    for stale in (WAVEFORM, SCRIPT, RESULT, LOG, ERRORS):
        (folder / stale).unlink(missing_ok=True)

    root = Path.cwd()
    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for needed in (cells, root / "build/ctrl/dincap_ctrl.spice"):
        if not needed.is_file():
            raise SystemExit(f"trim bench: {needed} is missing (make views builds the logic netlist)")
    (folder / DECK).write_text(deck(no_blank(root), no_blank(header), no_blank(netlist), no_blank(cells), vdd, temp))
    single = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    # ngspice's notes on stderr can land inside a buffered stdout line, so the two go to separate files
    with open(folder / LOG, "w") as log, open(folder / ERRORS, "w") as errors:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=single, stdout=log, stderr=errors, stdin=subprocess.DEVNULL)
    text = (folder / LOG).read_text(errors="replace")
    error_text = (folder / ERRORS).read_text(errors="replace")

    failures = [line.strip() for line in (text + error_text).splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        raise SystemExit(f"trim bench: ngspice failed (exit {done.returncode}): {failures[:2]}; see {folder / LOG}")
    if not (folder / RESULT).exists():
        raise SystemExit(f"trim bench: the code pick wrote no result; see {folder / LOG}")

    # Each AC run must have held its own code on the TRIM pins
    picked = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (folder / RESULT).read_text()))
    if "trim_code" not in picked:
        raise SystemExit(f"trim bench: {folder / RESULT} names no code")
    held = zip(*(printed(text, f"@vtrim{bit}[dc]", 2) for bit in range(3)))
    for code, levels in zip((UNTRIMMED_CODE, int(picked["trim_code"])), held):
        if any(abs(level - bit * vdd) > 1e-6 for level, bit in zip(levels, bits(code))):
            raise SystemExit(f"trim bench: an AC run held TRIM at {levels} V, not code {code}")
    (untrimmed,), (trimmed,) = printed(text, "ceff50_untrimmed_pf"), printed(text, "ceff50_trimmed_pf")

    print(f"ceff50_trimmed_pf = {trimmed:.5g}")
    print(f"ceff50_untrimmed_pf = {untrimmed:.5g}")
    print((folder / RESULT).read_text(), end="")


if __name__ == "__main__":
    if sys.argv[1:2] == ["pick"] and len(sys.argv) == 6:
        pick(*sys.argv[2:])
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: trim.py, or trim.py pick WAVEFORM SCRIPT RESULT VDD from the deck")
