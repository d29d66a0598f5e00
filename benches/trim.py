#!/usr/bin/env python3
"""Production trim bench, run by signoff once for each corner and mismatch sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spicerun  # noqa: E402
import trim  # noqa: E402
from trim import logic, sequence  # noqa: E402
from trim.logic import bits  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
UNTRIMMED_CODE = 4
CEFF_HZ = 50e6
TONE_V = 2e-3
# At least 50 steps a tone period. Against a 0.5 ns limit the gains move by at most 0.004%, in 45% of the CPU time.
MAX_STEP_S = 2e-9

VVP = "ctrl.vvp"
WAVEFORM = "sequence.txt"
SCRIPT = "pick.ngs"
RESULT = "pick.txt"
DECK = "trim.sp"
LOG = "trim.log"


def no_blank(path):
    # ngspice's shell command splits on white space and drops quotes
    if re.search(r"\s|['\"\\]", str(path)):
        raise SystemExit(f"trim bench: the path {path} holds white space or quotes")
    return str(path)


def deck(root, header, netlist, vdd, temp):
    """The whole bench as one ngspice deck. dincap_ctrl drives the macro's pins through the
    test-mode transient from reset; DC sources then hold the normal mode for the AC runs."""
    untrimmed = bits(UNTRIMMED_CODE)
    normal_levels = dict(zip(logic.OUTPUTS, [vdd, 0, 0] + [level * vdd for level in untrimmed]))
    pick = f"{no_blank(sys.executable)} {no_blank(Path(__file__).resolve())} pick {WAVEFORM} {SCRIPT} {RESULT} {vdd}"
    ac = f"ac lin 1 {CEFF_HZ:g} {CEFF_HZ:g}"
    ceff = f"1e12*imag(-i(vsup)/(v(vdd)-v(vss)))/(2*pi*{CEFF_HZ:g})"
    levels = " ".join(f"@vtrim{bit}[dc]" for bit in range(3)) + " @ven[dc] @vtest[dc] @vchg[dc] @vsup[dc]"
    paths = " ".join(f"@rlogic_{name}[resistance] @r{name}[resistance]" for name in logic.OUTPUTS)
    pins = " ".join(f"v({name})" for name in logic.OUTPUTS)
    return f"""* Dincap production trim
.include {header}
.include {netlist}
.include {root}/spice/dincap_core.spice
.include {root}/spice/dincap.spice

* Supply, port driven for the AC run
vsup vdd_feed 0 dc {TRIM_VDD:g} ac 1
rsup vdd_feed vdd 10m
rvss vss 0 10m

{logic.netlist(TRIM_VDD, normal_levels, VVP)}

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
save v(tin) v(atest) {pins} vsup#branch v(vdd) v(vss)

* Test mode at the trim conditions, from reset
option temp={TRIM_TEMP}
tran 0.1n {sequence.SEQUENCE_S:.9g} 0 {MAX_STEP_S:g}
wrdata {WAVEFORM} v(tin) v(atest) {pins}
shell {pick}

* Normal mode at the corner, code {UNTRIMMED_CODE} then the picked code
{logic.normal_mode()}
alter vsup dc = {vdd:g}
alter vtin dc = {vdd:g}
option temp={temp}
{ac}
let ceff50_untrimmed_pf = {ceff}
print ceff50_untrimmed_pf {levels} {paths}
source {SCRIPT}
{ac}
let ceff50_trimmed_pf = {ceff}
print ceff50_trimmed_pf {levels} {paths}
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


def compile_logic(folder, root):
    command = ["iverilog", "-g2012", "-o", VVP, str(root / "benches" / "ctrl_cosim.sv"), str(root / "rtl" / "dincap_ctrl.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / VVP).is_file():
        raise SystemExit(f"trim bench: iverilog failed (exit {done.returncode}); see {folder / 'iverilog.log'}")


def checked_logic(folder):
    """dincap_ctrl's outputs on the macro's pins over the test-mode transient; any miss fails the run."""
    try:
        columns = trim.read_columns(folder / WAVEFORM)
    except (OSError, ValueError) as problem:
        raise SystemExit(f"trim bench: the transient's waveform: {problem}") from None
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
    for stale in (VVP, WAVEFORM, SCRIPT, RESULT, LOG):
        (folder / stale).unlink(missing_ok=True)

    root = Path.cwd()
    compile_logic(folder, root)
    text = deck(no_blank(root), no_blank(header), no_blank(netlist), vdd, temp)
    try:
        log = spicerun.run(folder, DECK, LOG, text)
    except spicerun.SpiceError as problem:
        raise SystemExit(f"trim bench: {problem}") from None
    checked_logic(folder)
    if not (folder / RESULT).exists():
        raise SystemExit(f"trim bench: the code pick wrote no result; see {folder / LOG}")

    # Each AC run must have held normal mode and its own code on the pins, from the DC sources
    picked = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (folder / RESULT).read_text()))
    if "trim_code" not in picked:
        raise SystemExit(f"trim bench: {folder / RESULT} names no code")
    try:
        held = list(zip(*(spicerun.printed(log, f"@vtrim{bit}[dc]", 2) for bit in range(3))))
        normal = {name: spicerun.printed(log, name, 2) for name in ("@ven[dc]", "@vtest[dc]", "@vchg[dc]", "@vsup[dc]")}
        paths = {name: spicerun.printed(log, f"@r{name}[resistance]", 2) for name in logic.OUTPUTS}
        cut = {name: spicerun.printed(log, f"@rlogic_{name}[resistance]", 2) for name in logic.OUTPUTS}
        (untrimmed,), (trimmed,) = spicerun.printed(log, "ceff50_untrimmed_pf"), spicerun.printed(log, "ceff50_trimmed_pf")
    except spicerun.SpiceError as problem:
        raise SystemExit(f"trim bench: {problem}") from None
    for code, levels in zip((UNTRIMMED_CODE, int(picked["trim_code"])), held):
        if any(abs(level - bit * vdd) > 1e-6 for level, bit in zip(levels, bits(code))):
            raise SystemExit(f"trim bench: an AC run held TRIM at {levels} V, not code {code}")
    for name, level in (("@ven[dc]", vdd), ("@vtest[dc]", 0), ("@vchg[dc]", 0), ("@vsup[dc]", vdd)):
        if any(abs(value - level) > 1e-6 for value in normal[name]):
            raise SystemExit(f"trim bench: an AC run held {name} away from {level:g} V, not in normal mode")
    for name in logic.OUTPUTS:
        if any(value != logic.PIN_R_OHM for value in paths[name]) or any(value != logic.OPEN_OHM for value in cut[name]):
            raise SystemExit(f"trim bench: an AC run left {name} on the logic ({cut[name]} ohm) "
                             f"rather than its DC source ({paths[name]} ohm)")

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
