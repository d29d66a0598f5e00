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


def trim_wave(bit):
    level = [TRIM_VDD * bits(code)[bit] for code in range(trim.CODES)]
    points = [(0, level[0])]
    for code in range(1, trim.CODES):
        if level[code] != level[code - 1]:
            start = sequence.slot_start(code)
            points += [(start, level[code - 1]), (start + EDGE_S, level[code])]
    return pwl(points + [(sequence.SEQUENCE_S, level[-1])])


def charge_wave():
    points = [(0, 0)]
    for code in range(trim.CODES):
        rise = sequence.slot_start(code) + sequence.CHARGE_DELAY_S
        fall = rise + sequence.CHARGE_S
        points += [(rise, 0), (rise + EDGE_S, TRIM_VDD), (fall, TRIM_VDD), (fall + EDGE_S, 0)]
    return pwl(points)


def no_blank(path):
    # ngspice's shell command splits on white space and drops quotes
    if re.search(r"\s|['\"\\]", str(path)):
        raise SystemExit(f"trim bench: the path {path} holds white space or quotes")
    return str(path)


def deck(root, header, netlist, vdd, temp):
    """The whole bench as one ngspice deck. DC values hold the normal mode, waveforms the test-mode sequence."""
    untrimmed = bits(UNTRIMMED_CODE)
    pick = f"{no_blank(sys.executable)} {no_blank(Path(__file__).resolve())} pick {WAVEFORM} {SCRIPT} {RESULT} {vdd}"
    ac = f"ac lin 1 {CEFF_HZ:g} {CEFF_HZ:g}"
    ceff = f"1e12*imag(-i(vsup)/(v(vdd)-v(vss)))/(2*pi*{CEFF_HZ:g})"
    levels = " ".join(f"@vtrim{bit}[dc]" for bit in range(3))
    return f"""* Dincap production trim
.include {header}
.include {netlist}
.include {root}/spice/dincap_core.spice
.include {root}/spice/dincap.spice

* Supply, port driven for the AC run
vsup vdd_feed 0 dc {{vdd}} ac 1 {pwl([(0, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
rsup vdd_feed vdd 10m
rvss vss 0 10m

* Logic pins
ven en_feed 0 dc {{vdd}} {pwl([(0, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
ren en_feed en 1k
vtest test_feed 0 dc 0 {pwl([(0, TRIM_VDD), (sequence.SEQUENCE_S, TRIM_VDD)])}
rtest test_feed test 1k
vchg chg_feed 0 dc 0 {charge_wave()}
rchg chg_feed chg 1k
vtrim0 trim0_feed 0 dc {{{untrimmed[0]}*vdd}} {trim_wave(0)}
rtrim0 trim0_feed trim0 1k
vtrim1 trim1_feed 0 dc {{{untrimmed[1]}*vdd}} {trim_wave(1)}
rtrim1 trim1_feed trim1 1k
vtrim2 trim2_feed 0 dc {{{untrimmed[2]}*vdd}} {trim_wave(2)}
rtrim2 trim2_feed trim2 1k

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
option temp={temp}
{ac}
let ceff50_untrimmed_pf = {ceff}
print ceff50_untrimmed_pf {levels}
source {SCRIPT}
{ac}
let ceff50_trimmed_pf = {ceff}
print ceff50_trimmed_pf {levels}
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
    (folder / DECK).write_text(deck(no_blank(root), no_blank(header), no_blank(netlist), vdd, temp))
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
