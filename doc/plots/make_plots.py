#!/usr/bin/env python3
"""Datasheet curves of the extracted core, from signoff sim runs of doc/plots/plots.toml."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from trim import read_columns  # noqa: E402

CONFIG = "doc/plots/plots.toml"
RUNS = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
JOBS = 2

CODES = 8
AC_POINTS = 151
CEFF_LIMIT_PF = 8.0
CEFF_BAND_HZ = (5e6, 100e6)
CONDUCTANCE_LIMIT_MS = -0.2
TRIMMED_WINDOW_PF = (10.2, 13.8)
ENABLE_LIMIT_NS = 500
LFSR_SPAN_S = (1.0e-6, 1.4e-6)

# Two signoff sim runs: the AC benches at every corner, the long transients at tt alone
RUNS_AT = {
    "corners": (("ac_curves", "codes"), CORNERS),
    "transients": (("lfsr_wave", "enable_wave"), ("tt",)),
}
LEFT = {
    "ac_curves": ["ac.dat"],
    "codes": ["run.log"],
    "lfsr_wave": ["lfsr.dat"],
    "enable_wave": ["enable_pins.dat", "enable_ceff.dat", "run.log"],
}


class RunError(Exception):
    pass


def revision():
    """Short commit of the design, marked when anything but the pictures and the datasheet differs from it."""
    def git(*args):
        return subprocess.run(["git", "--no-optional-locks", "-C", str(ROOT), *args],
                              capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain", "--", ".", ":!doc/img", ":!doc/datasheet.md")
    except (OSError, subprocess.CalledProcessError):
        raise RunError("cannot read the commit of the working tree") from None
    return f"{head} with uncommitted changes" if changes else head


def simulate(run):
    benches, corners = RUNS_AT[run]
    folder = RUNS / run
    shown = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners)]
    command = shown + ["-j", str(JOBS), "--out", str(folder.relative_to(ROOT))]
    stamp = {"command": " ".join(shown), "commit": revision()}
    print("make_plots: " + " ".join(command), flush=True)

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{run}.json").unlink(missing_ok=True)
    with open(RUNS / f"{run}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise RunError(f"signoff sim exited {done.returncode}, see build/plots/{run}.log")
    (RUNS / f"{run}.json").write_text(json.dumps(stamp) + "\n")


def run_of(bench):
    return next(run for run, (benches, _) in RUNS_AT.items() if bench in benches)


def run_folder(bench, corner):
    """Folder of one finished run of a bench, with the files that its deck leaves."""
    run = run_of(bench)
    if not (RUNS / f"{run}.json").is_file():
        raise RunError(f"build/plots holds no finished {run} run, run make plots")
    folder = RUNS / run / "spec" / bench / corner
    missing = [name for name in LEFT[bench] if not (folder / name).is_file()]
    if missing:
        raise RunError(f"{bench} at {corner} left no {', '.join(missing)} in {folder.relative_to(ROOT)}")
    return folder


def caption(bench):
    stamp = json.loads((RUNS / f"{run_of(bench)}.json").read_text())
    return f"extracted core, {stamp['command']}, commit {stamp['commit']}"


def table(path, names, rows=None):
    try:
        columns = read_columns(path)
    except ValueError as problem:
        raise RunError(str(problem)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise RunError(f"{path} has no column {', '.join(missing)}")
    if rows is not None and len(columns[names[0]]) != rows:
        raise RunError(f"{path} holds {len(columns[names[0]])} rows, not {rows}")
    if not all(np.all(np.isfinite(columns[name])) for name in names):
        raise RunError(f"{path} holds a value that is not a finite number")
    return columns


def read_ac(path):
    columns = table(path, ["frequency", "ceff_pf", "g_ms", "za_ohm", "zb_ohm"], AC_POINTS)
    frequency = columns["frequency"]
    if not (np.isclose(frequency[0], 1e6) and np.isclose(frequency[-1], 1e9)):
        raise RunError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 MHz to 1 GHz")
    return columns


def printed(path, name):
    """Value of NAME as ngspice printed it ("name = value"), found exactly once in a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(Path(path).read_text(errors="replace"))
    if len(found) != 1:
        raise RunError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{path} prints {name} as {found[0]}") from None
    if not np.isfinite(value):
        raise RunError(f"{path} prints {name} as {found[0]}")
    return value


def read_codes(path):
    return np.array([printed(path, f"ceff50_code{code}") for code in range(CODES)])


def read_lfsr(path):
    columns = table(path, ["time", "v(vdd_with)", "v(vdd_without)"])
    time = columns["time"]
    if time[-1] < LFSR_SPAN_S[1] or np.any(np.diff(time) <= 0):
        raise RunError(f"{path} does not run forward past {LFSR_SPAN_S[1] * 1e6:g} us")
    return columns


def read_enable(pins_path, ceff_path, log_path):
    pins = table(pins_path, ["time", "v(en_tone)", "v(chg_tone)"])
    ceff = table(ceff_path, ["centre", "ceff_window_pf"])
    t_on_ns = printed(log_path, "t_on_ns")
    final_pf = printed(log_path, "ceff_final_pf")
    return pins, ceff, t_on_ns, final_pf


def figure(title, xlabel, ylabel, height=3.2):
    fig, axes = plt.subplots(figsize=(6.4, height), dpi=90)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="major", color="0.85")
    return fig, axes


def save(fig, axes, name, footer):
    axes.legend(loc="best", fontsize=7)
    fig.text(0.01, 0.01, footer, fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = IMAGES / name
    fig.savefig(path, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = path.stat().st_size
    print(f"make_plots: wrote {path.relative_to(ROOT)} ({size // 1024} kB)")
    if size > 100_000:
        raise RunError(f"{path.relative_to(ROOT)} is {size // 1024} kB, over 100 kB")


def plot_ac(ac, footer):
    fig, axes = figure("Effective capacitance, trim code 4", "Frequency (Hz)", "Ceff (pF)")
    for corner, columns in ac.items():
        axes.semilogx(columns["frequency"], columns["ceff_pf"], color=COLORS[corner], label=corner)
    axes.hlines(CEFF_LIMIT_PF, *CEFF_BAND_HZ, colors="black", linestyles="--", label="limit, 5 to 100 MHz")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_ylim(-5, 40)
    save(fig, axes, "ceff.png", footer)

    fig, axes = figure("Port conductance Re(Y), trim code 4", "Frequency (Hz)", "Re(Y) (mS)")
    for corner, columns in ac.items():
        axes.semilogx(columns["frequency"], columns["g_ms"], color=COLORS[corner], label=corner)
    axes.axhline(CONDUCTANCE_LIMIT_MS, color="black", linestyle="--", label="limit")
    save(fig, axes, "conductance.png", footer)

    fig, axes = figure("Bench supply network impedance, tt", "Frequency (Hz)", "|Z| (ohm)")
    tt = ac["tt"]
    axes.loglog(tt["frequency"], tt["zb_ohm"], color="0.4", label="without the macro")
    axes.loglog(tt["frequency"], tt["za_ohm"], color=COLORS["tt"], label="with the macro, trim code 4")
    save(fig, axes, "impedance.png", footer)


def plot_codes(codes, footer):
    fig, axes = figure("Effective capacitance at 50 MHz against trim code", "Trim code", "Ceff (pF)")
    for corner, values in codes.items():
        axes.plot(range(CODES), values, marker="o", markersize=4, color=COLORS[corner], label=corner)
    axes.axhspan(*TRIMMED_WINDOW_PF, color="0.92", zorder=0, label="window after trim")
    axes.set_xticks(range(CODES))
    save(fig, axes, "trim.png", footer)


def plot_lfsr(columns, footer):
    fig, axes = figure("VDD-VSS under the LFSR load, tt, trim code 4", "Time (us)", "VDD-VSS (V)")
    inside = (columns["time"] >= LFSR_SPAN_S[0]) & (columns["time"] <= LFSR_SPAN_S[1])
    time_us = columns["time"][inside] * 1e6
    axes.plot(time_us, columns["v(vdd_without)"][inside], color="0.55", linewidth=0.7, label="without the macro")
    axes.plot(time_us, columns["v(vdd_with)"][inside], color=COLORS["tt"], linewidth=0.7, label="with the macro")
    save(fig, axes, "lfsr.png", footer)


def plot_enable(pins, ceff, t_on_ns, final_pf, footer):
    edge = pins["time"][np.argmax(pins["v(en_tone)"] > 0.5 * pins["v(en_tone)"].max())]
    fig, axes = figure("Effective capacitance at 50 MHz after enable, tt", "Time after EN rises (ns)", "Ceff (pF)")
    after = (ceff["centre"] >= edge - 100e-9)
    axes.plot((ceff["centre"][after] - edge) * 1e9, ceff["ceff_window_pf"][after], color=COLORS["tt"],
              marker=".", markersize=3, label="Ceff, one 20 ns tone cycle a point")
    axes.axhline(0.8 * final_pf, color="black", linestyle="--", linewidth=0.8, label="80% of final")
    axes.axvline(t_on_ns, color="tab:orange", linewidth=0.8, label=f"t_on = {t_on_ns:.0f} ns")
    axes.axvline(ENABLE_LIMIT_NS, color="black", linestyle=":", linewidth=0.8, label="limit")

    # CHG drawn on its own scale below the curve
    charge = pins["v(chg_tone)"]
    shown = (pins["time"] >= edge - 100e-9)
    level = charge[shown] / max(charge.max(), 1e-9)
    axes.fill_between((pins["time"][shown] - edge) * 1e9, 0, level * 0.15 * final_pf, color="0.8",
                      step="post", label="CHG (high)")
    save(fig, axes, "enable.png", footer)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draw", action="store_true", help="draw from the runs already in build/plots")
    options = parser.parse_args()
    if not options.draw:
        for run in RUNS_AT:
            simulate(run)

    IMAGES.mkdir(parents=True, exist_ok=True)
    ac = {corner: read_ac(run_folder("ac_curves", corner) / "ac.dat") for corner in CORNERS}
    plot_ac(ac, caption("ac_curves"))

    codes = {corner: read_codes(run_folder("codes", corner) / "run.log") for corner in CORNERS}
    plot_codes(codes, caption("codes"))

    plot_lfsr(read_lfsr(run_folder("lfsr_wave", "tt") / "lfsr.dat"), caption("lfsr_wave"))

    folder = run_folder("enable_wave", "tt")
    plot_enable(*read_enable(folder / "enable_pins.dat", folder / "enable_ceff.dat", folder / "run.log"),
                caption("enable_wave"))


if __name__ == "__main__":
    try:
        main()
    except RunError as problem:
        sys.exit(f"make_plots: {problem}")
