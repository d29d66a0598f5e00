#!/usr/bin/env python3
"""LFSR noise record over the whole 65535-cycle pattern, with the fitted model in place of the macro."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import fit  # noqa: E402
import spicerun  # noqa: E402

LFSR_BENCH = ROOT / "benches" / "lfsr.sp"
SETTLE_S = 1e-6
CLOCK_S = 10e-9
PATTERN = 65535


def replace_once(text, old, new):
    count = len(re.findall(old, text, flags=re.MULTILINE))
    if count != 1:
        raise SystemExit(f"model lfsr: benches/lfsr.sp holds {count} lines matching {old!r}, not 1")
    return re.sub(old, new, text, flags=re.MULTILINE)


def deck(folder, header, cycles=PATTERN):
    """The lfsr bench with the model card in place of the macro and its window stretched over the pattern."""
    stop = SETTLE_S + cycles * CLOCK_S
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = LFSR_BENCH.read_text()
    text = replace_once(text, r"^\.include spice/dincap\.spice$",
                        f".include {header}\n.include {stdcells}\n.include {folder / fit.INCLUDE}")
    text = replace_once(text, r"^xdut (.*) dincap$", r"ndut \1 " + fit.MODEL_NAME)
    text = replace_once(text, r"^\.tran 20p 3u 0 100p$", f".tran 20p {stop:.9g} 0 100p")
    # one CHG pulse after power-up, as in the 3 us bench, not one every 10 us
    text = replace_once(text, r"^(Vcharge charge 0 pulse\(0 \{vdd\} 10n 100p 100p 200n) 10u\)$", rf"\1 {2 * stop:.9g})")
    text = replace_once(text, r"^\.control$", f".control\npre_osdi {folder / fit.OSDI}")
    text = replace_once(text, r"^meas tran vpp_off pp v\(vdd_without\) from=1u to=3u$",
                        f"meas tran vpp_off pp v(vdd_without) from={SETTLE_S:g} to={stop:.9g}")
    text = replace_once(text, r"^meas tran vpp_on pp v\(vdd_with\) from=1u to=3u$",
                        f"meas tran vpp_on pp v(vdd_with) from={SETTLE_S:g} to={stop:.9g}")
    return text


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        # a shorter window may be asked for with --at cycles=N while trying the bench out
        cycles = round(float(os.environ.get("SIGNOFF_CYCLES", PATTERN)))
    except KeyError as missing:
        raise SystemExit(f"model lfsr: {missing} is not set")
    except ValueError as problem:
        raise SystemExit(f"model lfsr: {problem}")
    if not 0 < cycles <= PATTERN:
        raise SystemExit(f"model lfsr: {cycles} cycles is outside 1 to {PATTERN}")

    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(folder)], capture_output=True, text=True)
    (folder / "fit.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"model lfsr: the fit failed: {(done.stdout + done.stderr).strip()[-600:]}")

    try:
        log = spicerun.run(folder, "lfsr.sp", "lfsr.log", deck(folder, header, cycles))
        figures = {name: spicerun.value(log, name) for name in ("vpp_off_mv", "vpp_on_mv", "noise_ratio")}
    except (fit.FitError, spicerun.SpiceError) as problem:
        raise SystemExit(f"model lfsr: {problem}")
    print(f"lfsr_cycles = {cycles}")
    for name, value in figures.items():
        print(f"lfsr_{name} = {value:.5g}")


if __name__ == "__main__":
    main()
