#!/usr/bin/env python3
"""Datasheet plots of the Dincap schematic, simulated with ngspice at the three corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from trim import read_columns  # noqa: E402

DECKS = Path(__file__).resolve().parent
SCRATCH = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
SCRIPT = "doc/plots/make_plots.py"
KIT = "ihp-sg13g2"
LEAF_CELLS = ["dincap_input", "dincap_ref", "dincap_gain", "dincap_follower", "dincap_switches"]

JOBS = 3
CODES = 8
AC_POINTS = 151
CEFF_LIMIT_PF = 8.0
CEFF_BAND_HZ = (5e6, 100e6)
CONDUCTANCE_LIMIT_MS = -0.2


@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "slow": Corner("mos_ss", "res_wcs", "cap_wcs", -20, 1.08),
    "fast": Corner("mos_ff", "res_bcs", "cap_bcs", 105, 1.32),
}
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# ngspice exits 0 after most errors in a control block, so its log is read as well
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such (command|vector)|unable to open|could not open|cannot open|could not find|"
                     r"undefined parameter|too (few|many) parameters|not possible|no data written",
                     re.IGNORECASE)


class RunError(Exception):
    pass


def no_blank(path):
    # ngspice splits sourcepath and osdi paths on white space
    if re.search(r"\s|['\"]", str(path)):
        raise RunError(f"the path {path} holds white space or quotes")
    return str(path)


def models(pdk_root, corner):
    folder = no_blank(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models")
    return [
        f".lib {folder}/cornerMOSlv.lib {corner.mos}",
        f".lib {folder}/cornerRES.lib {corner.res}",
        f".lib {folder}/cornerCAP.lib {corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".options method=gear reltol=1e-4 seed=1",
    ]


def simulate(deck, name, pdk_root):
    """Run one deck at one corner in its own scratch folder and return the path of its data file."""
    folder = SCRATCH / f"{deck}-{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The kit's init file loads the OSDI models, and the extra search path finds the project netlists
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    text = spiceinit.read_text() + f"\nsetcs sourcepath = ( $sourcepath {no_blank(ROOT)} )\n"
    (folder / ".spiceinit").write_text(text)

    title, *body = (DECKS / f"{deck}.sp").read_text().splitlines()
    lines = [title] + models(pdk_root, CORNERS[name]) + body
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    environment = os.environ | {"PDK": KIT, "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
                if FAILURE.search(line)]
    if done.returncode or failures:
        raise RunError(f"{deck} at {name}: ngspice failed (exit {done.returncode}) {failures[:2]}, "
                       f"see {os.path.relpath(folder / 'run.log', ROOT)}")
    data = folder / f"{deck}.dat"
    if not data.is_file():
        raise RunError(f"{deck} at {name}: ngspice wrote no {os.path.relpath(data, ROOT)}")
    return data


def table(path, names, rows):
    try:
        columns = read_columns(path)
    except ValueError as problem:
        raise RunError(str(problem)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise RunError(f"{path} has no column {', '.join(missing)}")
    if len(columns[names[0]]) != rows:
        raise RunError(f"{path} holds {len(columns[names[0]])} rows, not {rows}")
    if not all(np.all(np.isfinite(columns[name])) for name in names):
        raise RunError(f"{path} holds a value that is not a finite number")
    return columns


def read_ac(path):
    columns = table(path, ["frequency", "ceff_pf", "g_ms", "za_ohm", "zb_ohm"], AC_POINTS)
    frequency = columns["frequency"]
    if not (math.isclose(frequency[0], 1e6, rel_tol=1e-6) and math.isclose(frequency[-1], 1e9, rel_tol=1e-6)):
        raise RunError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 MHz to 1 GHz")
    return columns


def read_trim(path, vdd):
    columns = table(path, ["code", "ceff50_pf", "trim0_v", "trim1_v", "trim2_v"], CODES)
    if not np.array_equal(columns["code"], np.arange(CODES)):
        raise RunError(f"{path} does not list the codes 0 to {CODES - 1}")

    # A failed alterparam leaves every run at the same code
    for code in range(CODES):
        levels = [float(columns[f"trim{bit}_v"][code]) for bit in range(3)]
        if any(abs(level - vdd * ((code >> bit) & 1)) > 1e-6 for bit, level in enumerate(levels)):
            raise RunError(f"{path}: code {code} ran with TRIM at {levels} V")
    return columns


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    except OSError:
        raise RunError("ngspice is not on the PATH") from None
    found = re.search(r"ngspice-(\S+)", text)
    return f"ngspice {found.group(1)}" if found else "ngspice"


def revision():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "--no-optional-locks", "-C", str(ROOT), "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "working tree"
    return "working tree" if changes else head


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", color="0.85")
    axes.grid(True, which="minor", color="0.93", linewidth=0.5)
    return fig, axes


def save(fig, axes, name, footer):
    axes.legend(loc="best", fontsize="small")
    fig.text(0.01, 0.01, footer, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = IMAGES / name
    fig.savefig(path, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"make_plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def plot_ceff(ac, footer):
    fig, axes = figure("Effective capacitance, trim code 4 (schematic)", "Frequency (Hz)", "Ceff (pF)")
    for name, columns in ac.items():
        axes.semilogx(columns["frequency"], columns["ceff_pf"], color=COLORS[name], label=name)
    axes.hlines(CEFF_LIMIT_PF, *CEFF_BAND_HZ, colors="black", linestyles="--", label=f"limit {CEFF_LIMIT_PF:g} pF, 5 to 100 MHz")
    axes.axhline(0, color="0.5", linewidth=0.8)
    save(fig, axes, "ceff.png", footer)


def plot_conductance(ac, footer):
    fig, axes = figure("Port conductance Re(Y), trim code 4 (schematic)", "Frequency (Hz)", "Re(Y) (mS)")
    for name, columns in ac.items():
        axes.semilogx(columns["frequency"], columns["g_ms"], color=COLORS[name], label=name)
    axes.axhline(CONDUCTANCE_LIMIT_MS, color="black", linestyle="--", label=f"limit {CONDUCTANCE_LIMIT_MS:g} mS")
    save(fig, axes, "conductance.png", footer)


def plot_impedance(columns, footer):
    fig, axes = figure("Bench supply network impedance at tt (schematic)", "Frequency (Hz)", "|Z| (ohm)")
    axes.loglog(columns["frequency"], columns["zb_ohm"], color="0.4", label="without the macro")
    axes.loglog(columns["frequency"], columns["za_ohm"], color=COLORS["tt"], label="with the macro, trim code 4")
    save(fig, axes, "impedance.png", footer)


def plot_trim(trim, footer):
    fig, axes = figure("Effective capacitance at 50 MHz against trim code (schematic)", "Trim code", "Ceff (pF)")
    for name, columns in trim.items():
        axes.plot(columns["code"], columns["ceff50_pf"], marker="o", color=COLORS[name], label=name)
    axes.set_xticks(range(CODES))
    save(fig, axes, "trim.png", footer)


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    if not (Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise RunError(f"no {KIT} kit with an ngspice init file under {pdk_root}")
    missing = [cell for cell in LEAF_CELLS if not (ROOT / "build" / "xschem" / f"{cell}.spice").is_file()]
    if missing:
        raise RunError(f"no netlist of {', '.join(missing)}, run: bash xschem/netlist.sh {' '.join(LEAF_CELLS)}")
    stamp = f"{ngspice_version()}, {SCRIPT}, {revision()}"

    runs = [(deck, name) for deck in ("ac", "trim") for name in CORNERS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {run: pool.submit(simulate, *run, pdk_root) for run in runs}
    problems = [str(future.exception()) for future in futures.values() if future.exception()]
    if problems:
        raise RunError("\n".join(problems))

    ac = {name: read_ac(futures["ac", name].result()) for name in CORNERS}
    trim = {name: read_trim(futures["trim", name].result(), CORNERS[name].vdd) for name in CORNERS}

    IMAGES.mkdir(parents=True, exist_ok=True)
    every = "/".join(CORNERS)
    plot_ceff(ac, f"schematic, {every}, {stamp}")
    plot_conductance(ac, f"schematic, {every}, {stamp}")
    plot_impedance(ac["tt"], f"schematic, tt, {stamp}")
    plot_trim(trim, f"schematic, {every}, {stamp}")


if __name__ == "__main__":
    try:
        main()
    except RunError as problem:
        sys.exit(f"make_plots: {problem}")
