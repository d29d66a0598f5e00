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
from trim import logic, sequence  # noqa: E402
from trim.logic import bits, pwl  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
UNTRIMMED_CODE = 4
CEFF_HZ = 50e6
TONE_V = 2e-3
# Series resistance of each replayed logic output, about that of a drive-1 kit cell
PIN_R_OHM = 1e3
MAX_STEP_S = 0.5e-9

LOGIC_DECK = "logic.sp"
LOGIC_WAVEFORM = "logic.txt"
LOGIC_LOG = "logic.log"
LOGIC_ERRORS = "logic.err"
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


def no_blank(path):
    # ngspice's shell command splits on white space and drops quotes
    if re.search(r"\s|['\"\\]", str(path)):
        raise SystemExit(f"trim bench: the path {path} holds white space or quotes")
    return str(path)


def deck(root, header, netlist, vdd, temp, replays):
    """The whole bench as one ngspice deck. The logic's replayed outputs drive the test-mode
    transient from reset; DC values then hold the normal mode for the AC runs."""
    untrimmed = bits(UNTRIMMED_CODE)
    reset = bits(logic.TRIM_RESET)
    pick = f"{no_blank(sys.executable)} {no_blank(Path(__file__).resolve())} pick {WAVEFORM} {SCRIPT} {RESULT} {vdd}"
    ac = f"ac lin 1 {CEFF_HZ:g} {CEFF_HZ:g}"
    ceff = f"1e12*imag(-i(vsup)/(v(vdd)-v(vss)))/(2*pi*{CEFF_HZ:g})"
    levels = " ".join(f"@vtrim{bit}[dc]" for bit in range(3)) + " @ven[dc] @vtest[dc] @vchg[dc] @vsup[dc]"
    normal = [f"alter vsup dc = {vdd:g}", f"alter ven dc = {vdd:g}", "alter vtest dc = 0", "alter vchg dc = 0"]
    normal += [f"alter vtrim{bit} dc = {level * vdd:g}" for bit, level in enumerate(untrimmed)]
    pins = "\n".join(f"v{name} {name}_feed 0 dc {level * TRIM_VDD:g} {pwl(replays[name])}\nr{name} {name}_feed {name} {PIN_R_OHM:g}"
                     for name, level in zip(logic.OUTPUTS, [0, 0, 0] + reset))
    normal_mode = "\n".join(normal)
    return f"""* Dincap production trim
.include {header}
.include {netlist}
.include {root}/spice/dincap_core.spice
.include {root}/spice/dincap.spice

* Supply, port driven for the AC run
vsup vdd_feed 0 dc {TRIM_VDD:g} ac 1
rsup vdd_feed vdd 10m
rvss vss 0 10m

* Logic pins: dincap_ctrl's outputs from its own transistor run, replayed through about the
* output resistance of its drive-1 cells. The DC values are its reset state for the transient.
{pins}

* Test tone and pad
vtin tin_feed 0 dc {TRIM_VDD:g} sin({TRIM_VDD:g} {TONE_V:g} {trim.TONE_HZ:g} 0 0 0)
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

* Test mode at the trim conditions, from reset
option temp={TRIM_TEMP}
tran 0.1n {sequence.SEQUENCE_S:.9g} 0 {MAX_STEP_S:g}
wrdata {WAVEFORM} v(tin) v(atest)
shell {pick}

* Normal mode at the corner, code {UNTRIMMED_CODE} then the picked code
{normal_mode}
alter vtin dc = {vdd:g}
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


def ngspice(folder, deck_name, log_name, errors_name):
    """Run one deck in batch mode on one thread; the log and stderr go to separate files, because
    ngspice's notes on stderr can land inside a buffered stdout line."""
    single = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / log_name, "w") as log, open(folder / errors_name, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=single, stdout=log, stderr=errors,
                              stdin=subprocess.DEVNULL)
    return done, (folder / log_name).read_text(errors="replace"), (folder / errors_name).read_text(errors="replace")


def logic_outputs(folder, root, header):
    """Step one: dincap_ctrl alone through the sequence at the corner; its outputs as pwl points."""
    netlist = root / "build" / "ctrl" / "dincap_ctrl.spice"
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for needed in (netlist, stdcells):
        if not needed.is_file():
            raise SystemExit(f"trim bench: {needed} is missing (make ctrl writes the logic's netlist)")
    for reltol in (logic.FAST_RELTOL, None):
        (folder / LOGIC_DECK).write_text(logic.deck(header, no_blank(stdcells), no_blank(netlist), TRIM_VDD, TRIM_TEMP,
                                                    LOGIC_WAVEFORM, reltol))
        done, text, error_text = ngspice(folder, LOGIC_DECK, LOGIC_LOG, LOGIC_ERRORS)
        failures = [line.strip() for line in (text + error_text).splitlines() if FAILURE.search(line)]
        if not (done.returncode or failures):
            break
        if reltol and any("timestep too small" in line.lower() for line in failures):
            print(f"note: the logic's run at reltol {reltol:g} stopped on a time step too small; "
                  "run again at the header's tolerance", file=sys.stderr)
            continue
        raise SystemExit(f"trim bench: the logic's run failed (exit {done.returncode}): {failures[:2]}; "
                         f"see {folder / LOGIC_LOG}")
    try:
        columns = trim.read_columns(folder / LOGIC_WAVEFORM)
        findings = logic.check(columns, TRIM_VDD)
        if findings:
            raise SystemExit("trim bench: dincap_ctrl did not run the sequence: " + "; ".join(findings[:3]))
        return {name: logic.replay(columns, name) for name in logic.OUTPUTS}
    except ValueError as problem:
        raise SystemExit(f"trim bench: the logic's waveform: {problem}") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"trim bench: {missing} is not set")
    for stale in (WAVEFORM, SCRIPT, RESULT, LOG, ERRORS, LOGIC_WAVEFORM, LOGIC_LOG, LOGIC_ERRORS):
        (folder / stale).unlink(missing_ok=True)

    root = Path.cwd()
    replays = logic_outputs(folder, root, no_blank(header))
    (folder / DECK).write_text(deck(no_blank(root), no_blank(header), no_blank(netlist), vdd, temp, replays))
    done, text, error_text = ngspice(folder, DECK, LOG, ERRORS)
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
    for name, level in (("@ven[dc]", vdd), ("@vtest[dc]", 0), ("@vchg[dc]", 0), ("@vsup[dc]", vdd)):
        if any(abs(value - level) > 1e-6 for value in printed(text, name, 2)):
            raise SystemExit(f"trim bench: an AC run held {name} away from {level:g} V, not in normal mode")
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
