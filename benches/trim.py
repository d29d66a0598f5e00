#!/usr/bin/env python3
"""Production trim bench, run by signoff once for each corner and mismatch sample."""

import cmath
import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spicerun  # noqa: E402
import trim  # noqa: E402
import trim_logic as logic  # noqa: E402
from trim import sequence  # noqa: E402
from trim_logic import bits  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
UNTRIMMED_CODE = 4
CEFF_HZ = 50e6
TONE_V = 2e-3
# At least 25 steps a tone period. Against a 0.5 ns limit the gains move by at most 0.003%, in 38% of the CPU time.
MAX_STEP_S = 4e-9

VVP = "ctrl.vvp"
WAVEFORM = "sequence.txt"
RESULT = "pick.txt"
TRAN_DECK, TRAN_LOG = "trim.sp", "trim.log"
AC_DECK, AC_LOG = "trim_ac.sp", "trim_ac.log"
USE_DECK, USE_LOG = "trim_use.sp", "trim_use.log"
MIM_DECK, MIM_LOG = "mim.sp", "mim.log"
MIM_HZ = 1e6


def no_blank(path):
    # ngspice splits an .include line on white space
    if re.search(r"\s|['\"\\]", str(path)):
        raise SystemExit(f"trim bench: the path {path} holds white space or quotes")
    return str(path)


def circuit(root, header, netlist, supply, pins, tin_level):
    """The macro with its supply, pins, tone and pad. Both decks place the elements in this order,
    so the header's seed gives the macro the same mismatch draw in each."""
    return f"""* Dincap production trim
.include {header}
.include {netlist}
.include {root}/spice/dincap_core.spice
.include {root}/spice/dincap.spice

* Supply, port driven for the AC runs
vsup vdd_feed 0 dc {supply:g} ac 1
rsup vdd_feed vdd 10m
rvss vss 0 10m

{pins}

* Test tone and pad
vtin tin_feed 0 dc {tin_level:g} sin({tin_level:g} {TONE_V:g} {trim.TONE_HZ:g} 0 0 0)
rtin tin_feed tin 50
cpad atest vss 2p
rpad atest vss 1meg

xdut vdd vss en test chg trim0 trim1 trim2 tin atest dincap
"""


def tran_deck(root, header, netlist):
    """dincap_ctrl drives the macro's pins through the test-mode transient from reset, at the trim
    supply and temperature."""
    pins = " ".join(f"v({name})" for name in logic.OUTPUTS)
    return f"""{circuit(root, header, netlist, TRIM_VDD, logic.netlist(TRIM_VDD, VVP), 0)}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(tin) v(atest) {pins}
option temp={TRIM_TEMP}
tran 0.1n {sequence.SEQUENCE_S:.9g} 0 {MAX_STEP_S:g}
wrdata {WAVEFORM} v(tin) v(atest) {pins}
.endc
.end
"""


def mim_deck(header):
    """The MIM test structure alone, at the run's corner and seed and at 27 C, as a wafer's
    process-control structure is read. The macro's decks do not hold it, so their mismatch draw
    does not move."""
    return f"""* Dincap MIM test structure
.include {header}

vmim mim_feed 0 dc 0 ac 1
rmim mim_feed mim 1
xmim mim 0 cap_cmim w={trim.MIM_SIDE_UM:g}u l={trim.MIM_SIDE_UM:g}u

.control
set num_threads=1
set numdgt=10
option temp={TRIM_TEMP}
ac lin 1 {MIM_HZ:g} {MIM_HZ:g}
let mim_pf = 1e12*imag(-i(vmim)/v(mim))/(2*pi*{MIM_HZ:g})
print mim_pf
.endc
.end
"""


def ac_deck(root, header, netlist, vdd, temp, codes, use_gain=False):
    """Normal mode: Ceff at 50 MHz at each code in turn, and with use_gain the in-use gain
    G = -OUT/(VDD-VSS) at the tone frequency too. The pins are held by DC sources through the same
    resistance as the logic's, because d_cosim cannot run more than one analysis in a process
    (ngspice restarts the co-simulation, and the run can hang)."""
    levels = dict(zip(logic.OUTPUTS, [vdd, 0, 0] + [level * vdd for level in bits(UNTRIMMED_CODE)]))
    pins = "\n".join(f"v{name} {name}_feed 0 dc {levels[name]:g}\nr{name} {name}_feed {name} {logic.PIN_R_OHM:g}"
                     for name in logic.OUTPUTS)
    ceff = f"1e12*imag(-i(vsup)/(v(vdd)-v(vss)))/(2*pi*{CEFF_HZ:g})"
    held = " ".join(f"@vtrim{bit}[dc]" for bit in range(3)) + " @ven[dc] @vtest[dc] @vchg[dc] @vsup[dc]"
    runs = []
    for code in codes:
        runs += [f"alter vtrim{bit} dc = {level * vdd:g}" for bit, level in enumerate(bits(code))]
        runs += [f"ac lin 1 {CEFF_HZ:g} {CEFF_HZ:g}", f"let ceff50_pf = {ceff}", f"print ceff50_pf {held}"]
        if use_gain:
            runs += [f"ac lin 1 {trim.TONE_HZ:g} {trim.TONE_HZ:g}", "let use_gain = -v(xdut.out)/(v(vdd)-v(vss))",
                     "let use_gain_re = real(use_gain)", "let use_gain_im = imag(use_gain)", "print use_gain_re use_gain_im"]
    analyses = "\n".join(runs)
    return f"""{circuit(root, header, netlist, vdd, pins, 0)}
.control
set num_threads=1
set numdgt=10
option temp={temp}
{analyses}
.endc
.end
"""


def ac_codes(picked):
    """The codes of the AC runs: code 4, then every other picked code once."""
    return [UNTRIMMED_CODE] + sorted(set(picked.values()) - {UNTRIMMED_CODE})


def figures(ceff, picked):
    """The bench's Ceff figures from Ceff at each code and the codes picked for each reading."""
    misread = [ceff[picked["high"]], ceff[picked["low"]]]
    return {"ceff50_trimmed_pf": ceff[picked["as_read"]],
            "ceff50_untrimmed_pf": ceff[UNTRIMMED_CODE],
            "ceff50_trimmed_mim_high_pf": misread[0],
            "ceff50_trimmed_mim_low_pf": misread[1],
            "ceff50_trimmed_mim_least_pf": min(misread),
            "ceff50_trimmed_mim_most_pf": max(misread)}


def pick(folder, columns, mim):
    """The gains of the eight codes from the transient, and the codes the production trim picks with
    the MIM reading as taken and with it taken high and low by the reading error."""
    for name in ("time", "v(tin)", "v(atest)"):
        if name not in columns:
            raise SystemExit(f"trim bench: {WAVEFORM} has no column {name}")
    gains = trim.code_gains(columns["time"], columns["v(tin)"], columns["v(atest)"])
    picked = trim.reading_codes(gains, mim)
    lines = [f"gain_code{index} = {gain:.6g}" for index, gain in enumerate(gains)]
    lines += [f"target_gain = {trim.target_gain(mim):.6g}", f"trim_code = {picked['as_read']}",
              f"trim_code_mim_high = {picked['high']}", f"trim_code_mim_low = {picked['low']}"]
    (folder / RESULT).write_text("\n".join(lines) + "\n")
    return gains, picked


def reading_ratio(use_gain, reading):
    """The in-use gain's size over the test-mode reading's, at one code.

    In use OUT must move against the supply, so G must lie within 60 degrees of in phase; the
    reading may have either sign."""
    if isinstance(use_gain, bool) or not isinstance(use_gain, numbers.Complex) or not cmath.isfinite(use_gain):
        raise ValueError(f"the in-use gain is not a finite number: {use_gain!r}")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real) or not math.isfinite(reading) or not reading:
        raise ValueError(f"the test-mode reading is not a finite number other than zero: {reading!r}")
    if not use_gain or use_gain.real < sequence.MIN_SIGN_COSINE * abs(use_gain):
        raise ValueError(f"the in-use gain is {use_gain:.4g}: OUT does not move against the supply")
    return abs(use_gain) / abs(reading)


def use_gain(folder, root, header, netlist, code):
    """The in-use gain of this die at a code, at the trim supply and temperature."""
    try:
        log = spicerun.run(folder, USE_DECK, USE_LOG, ac_deck(root, header, netlist, TRIM_VDD, TRIM_TEMP, [code],
                                                              use_gain=True))
        held = [spicerun.value(log, f"@vtrim{bit}[dc]") for bit in range(3)]
        gain = complex(spicerun.value(log, "use_gain_re"), spicerun.value(log, "use_gain_im"))
    except spicerun.SpiceError as problem:
        raise SystemExit(f"trim bench: in-use gain: {problem}") from None
    if any(abs(level - bit * TRIM_VDD) > 1e-6 for level, bit in zip(held, bits(code))):
        raise SystemExit(f"trim bench: the in-use run held TRIM at {held} V, not code {code}")
    return gain


def mim_reading(folder, header):
    """The MIM structure's capacitance in pF and the ratio m to its typical value."""
    try:
        log = spicerun.run(folder, MIM_DECK, MIM_LOG, mim_deck(header))
        capacitance = spicerun.value(log, "mim_pf")
        return capacitance, trim.mim_ratio(capacitance)
    except (spicerun.SpiceError, ValueError) as problem:
        raise SystemExit(f"trim bench: MIM reading: {problem}") from None


def compile_logic(folder, root):
    command = ["iverilog", "-g2012", "-o", VVP, str(root / "benches" / "ctrl_cosim.sv"), str(root / "rtl" / "dincap_ctrl.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / VVP).is_file():
        raise SystemExit(f"trim bench: iverilog failed (exit {done.returncode}); see {folder / 'iverilog.log'}")


def transient_columns(folder):
    try:
        return trim.read_columns(folder / WAVEFORM)
    except (OSError, ValueError) as problem:
        raise SystemExit(f"trim bench: the transient's waveform: {problem}") from None


def checked_logic(columns):
    """dincap_ctrl's outputs on the macro's pins over the test-mode transient; any miss fails the run."""
    findings = logic.check(columns, TRIM_VDD)
    if findings:
        raise SystemExit("trim bench: dincap_ctrl did not run the sequence: " + "; ".join(findings[:3]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"trim bench: {missing} is not set")
    for stale in (VVP, WAVEFORM, RESULT, TRAN_LOG, AC_LOG, MIM_LOG, USE_LOG):
        (folder / stale).unlink(missing_ok=True)
    root, header, netlist = no_blank(Path.cwd()), no_blank(header), no_blank(netlist)

    # MIM test structure at 27 C
    capacitance, mim = mim_reading(folder, header)

    # Test mode at the trim conditions, with the logic
    compile_logic(folder, Path(root))
    try:
        spicerun.run(folder, TRAN_DECK, TRAN_LOG, tran_deck(root, header, netlist))
    except spicerun.SpiceError as problem:
        raise SystemExit(f"trim bench: {problem}") from None
    columns = transient_columns(folder)
    checked_logic(columns)
    try:
        gains, picked = pick(folder, columns, mim)
    except ValueError as problem:
        raise SystemExit(f"trim bench: {problem}") from None

    # Normal mode at the trim conditions, at the picked code
    code = picked["as_read"]
    gain = use_gain(folder, root, header, netlist, code)
    try:
        ratio = reading_ratio(gain, gains[code])
    except ValueError as problem:
        raise SystemExit(f"trim bench: {problem}") from None

    # Normal mode at the corner, at code 4 and each picked code
    codes = ac_codes(picked)
    try:
        log = spicerun.run(folder, AC_DECK, AC_LOG, ac_deck(root, header, netlist, vdd, temp, codes))
        ceff = dict(zip(codes, spicerun.printed(log, "ceff50_pf", len(codes))))
        held = list(zip(*(spicerun.printed(log, f"@vtrim{bit}[dc]", len(codes)) for bit in range(3))))
        normal = {name: spicerun.printed(log, name, len(codes)) for name in ("@ven[dc]", "@vtest[dc]", "@vchg[dc]", "@vsup[dc]")}
    except spicerun.SpiceError as problem:
        raise SystemExit(f"trim bench: {problem}") from None
    for wanted, levels in zip(codes, held):
        if any(abs(level - bit * vdd) > 1e-6 for level, bit in zip(levels, bits(wanted))):
            raise SystemExit(f"trim bench: an AC run held TRIM at {levels} V, not code {wanted}")
    for name, level in (("@ven[dc]", vdd), ("@vtest[dc]", 0), ("@vchg[dc]", 0), ("@vsup[dc]", vdd)):
        if any(abs(value - level) > 1e-6 for value in normal[name]):
            raise SystemExit(f"trim bench: an AC run held {name} away from {level:g} V, not in normal mode")

    for name, value in figures(ceff, picked).items():
        print(f"{name} = {value:.5g}")
    print(f"mim_structure_pf = {capacitance:.6g}")
    print(f"mim_ratio = {mim:.6g}")
    print(f"use_gain = {abs(gain):.6g}")
    print(f"reading_ratio = {ratio:.5g}")
    print((folder / RESULT).read_text(), end="")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: trim.py, run by signoff with its SIGNOFF_ variables set")
    main()
