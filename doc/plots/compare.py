#!/usr/bin/env python3
"""Impedance peaks of the bench network with the macro, with 338 kit decap cells and bare, from a signoff sim run of
doc/plots/compare.sp at tt, and the macro's Ceff with EN high and low."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_plots as plots  # noqa: E402

BENCH = "compare"
CORNER = "tt"
FOLDER = plots.RUNS / BENCH
STAMP = plots.RUNS / f"{BENCH}.json"
LOG_POINTS = 601
STEP_HZ = 5e3

# Networks in the order drawn, with their labels
NETWORKS = {
    "bare": "bare network",
    "kit": "338 sg13g2_decap_8, 12 pF",
    "macro": "with the macro, trim code 4",
}
RATIOS = ("macro", "passive", "kit")


def simulate():
    shown = ["signoff", "sim", plots.CONFIG, BENCH, "--corner", CORNER]
    command = shown + ["-j", "1", "--out", str(FOLDER.relative_to(plots.ROOT))]
    stamp = {"command": " ".join(shown), "commit": plots.revision()}
    print("compare: " + " ".join(command), flush=True)

    plots.RUNS.mkdir(parents=True, exist_ok=True)
    STAMP.unlink(missing_ok=True)
    with open(plots.RUNS / f"{BENCH}.log", "w") as log:
        done = subprocess.run(command, cwd=plots.ROOT, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise plots.RunError(f"signoff sim exited {done.returncode}, see build/plots/{BENCH}.log")
    STAMP.write_text(json.dumps(stamp) + "\n")


def run_folder():
    if not STAMP.is_file():
        raise plots.RunError(f"build/plots holds no finished {BENCH} run, run make compare")
    return FOLDER / "spec" / BENCH / CORNER


def read_peak(path, network):
    """Peak of one network's fine sweep, which must step by 5 kHz or less and lie inside the sweep."""
    name = f"z_{network}"
    if not Path(path).is_file():
        raise plots.RunError(f"{path} is missing")
    columns = plots.table(path, ["frequency", name])
    frequency, magnitude = columns["frequency"], columns[name]
    steps = np.diff(frequency)
    if len(frequency) < 3 or np.any(steps <= 0) or np.any(steps > STEP_HZ * (1 + 1e-6)):
        raise plots.RunError(f"{path} is not a rising sweep in steps of {STEP_HZ / 1e3:g} kHz or less")
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise plots.RunError(f"{path} peaks at the end of its sweep, {frequency[index] / 1e6:.3f} MHz")
    return frequency[index], magnitude[index]


def read_run(folder):
    names = ["frequency", "ceff_on_pf", "ceff_off_pf", "z_macro", "z_passive", "z_kit", "z_bare"]
    curves = plots.table(folder / "compare_log.dat", names, LOG_POINTS)
    peaks = {network: read_peak(folder / f"compare_fine_{network}.dat", network)
             for network in ("macro", "passive", "kit", "bare")}

    # the deck's own figures must agree with the tables
    log = folder / "run.log"
    for network, (_, peak) in peaks.items():
        if not np.isclose(plots.printed(log, f"z_peak_{network}_ohm"), peak, rtol=1e-5):
            raise plots.RunError(f"{log} prints a {network} peak that its table does not hold")
    for network in RATIOS:
        ratio = peaks[network][1] / peaks["bare"][1]
        if not np.isclose(plots.printed(log, f"z_ratio_{network}"), ratio, rtol=1e-5):
            raise plots.RunError(f"{log} prints a {network} ratio that the peaks do not give")
    return curves, peaks


def report(peaks):
    bare_hz, bare = peaks["bare"]
    print(f"compare: bare network peak {bare:.0f} ohm at {bare_hz / 1e6:.2f} MHz")
    words = {"macro": "with the macro", "passive": "with the macro disabled", "kit": "with 338 kit decap cells"}
    for network in RATIOS:
        frequency, peak = peaks[network]
        print(f"compare: {words[network]} peak {peak:.1f} ohm at {frequency / 1e6:.2f} MHz, "
              f"ratio {peak / bare:.4f}")


def merged(curves, folder, network):
    """Log sweep and fine sweep of one network as one curve, in frequency order."""
    fine = plots.table(folder / f"compare_fine_{network}.dat", ["frequency", f"z_{network}"])
    frequency = np.concatenate([curves["frequency"], fine["frequency"]])
    magnitude = np.concatenate([curves[f"z_{network}"], fine[f"z_{network}"]])
    order = np.argsort(frequency)
    return frequency[order], magnitude[order]


def draw(curves, peaks, folder, footer):
    colors = {"bare": "0.4", "kit": "tab:orange", "macro": plots.COLORS["tt"]}
    fig, axes = plots.figure("Bench supply network impedance, tt", "Frequency (Hz)", "|Z| (ohm)")
    for network, label in NETWORKS.items():
        frequency, magnitude = merged(curves, folder, network)
        ratio = "" if network == "bare" else f", peak ratio {peaks[network][1] / peaks['bare'][1]:.3f}"
        axes.loglog(frequency, magnitude, color=colors[network], linewidth=1.0, label=label + ratio)
    axes.set_xlim(1e6, 1e9)
    plots.save(fig, axes, "compare.png", footer)

    fig, axes = plots.figure("Effective capacitance, tt, trim code 4", "Frequency (Hz)", "Ceff (pF)")
    axes.semilogx(curves["frequency"], curves["ceff_on_pf"], color=plots.COLORS["tt"], label="enabled")
    axes.semilogx(curves["frequency"], curves["ceff_off_pf"], color="0.4", label="disabled (EN low), passive part")
    axes.hlines(plots.CEFF_LIMIT_PF, *plots.CEFF_BAND_HZ, colors="black", linestyles="--", label="limit, 5 to 100 MHz")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_ylim(-5, 40)
    plots.save(fig, axes, "ceff_enable.png", footer)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draw", action="store_true", help="draw from the run already in build/plots")
    options = parser.parse_args()
    if not options.draw:
        simulate()

    folder = run_folder()
    curves, peaks = read_run(folder)
    report(peaks)
    stamp = json.loads(STAMP.read_text())
    plots.IMAGES.mkdir(parents=True, exist_ok=True)
    draw(curves, peaks, folder, f"extracted core, {stamp['command']}, commit {stamp['commit']}")


if __name__ == "__main__":
    try:
        main()
    except plots.RunError as problem:
        sys.exit(f"compare: {problem}")
