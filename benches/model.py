#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model at the run's corner and hold it against the transistor macro."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import fit  # noqa: E402
import spicerun  # noqa: E402
import network  # noqa: E402

AC_BENCH = ROOT / "benches" / "ac.sp"
SWEEP = "ac dec 50 1meg 1g"
CHECK_BAND = (1e6, 1e9)


def network_lines(r, l, c0):
    return [f"vsa supa 0 {{vdd}}", f"rsa supa na {r:g}", f"lsa na porta {l:g}", f"c0a porta 0 {c0:g}",
            "iaca 0 porta dc 0 ac 1", "vim porta pvdd 0",
            f"vsb supb 0 {{vdd}}", f"rsb supb nb {r:g}", f"lsb nb portb {l:g}", f"c0b portb 0 {c0:g}",
            "iacb 0 portb dc 0 ac 1",
            "ven enx 0 {vdd}", "ren enx en 1k", "vchg chgx 0 0", "rchg chgx chg 1k"]


def control_lines(extra_vectors=""):
    # The port, not the source, is held at the corner supply, as in the ac bench
    return [".csparam vset = {vdd}",
            *fit.CONTROL_SETTINGS,
            "op",
            "let vsource = vset + vset - v(porta)",
            "alter vsa dc = $&vsource",
            "let vsource_b = vset + vset - v(portb)",
            "alter vsb dc = $&vsource_b",
            SWEEP,
            "let y = i(vim) / v(porta)",
            "let y_re = real(y)", "let y_im = imag(y)",
            "let za_re = real(v(porta))", "let za_im = imag(v(porta))",
            "let zb_re = real(v(portb))", "let zb_im = imag(v(portb))",
            f"wrdata network.txt y_re y_im za_re za_im zb_re zb_im {extra_vectors}",
            ".endc",
            ".end",
            ""]


def transistor_deck(header, netlist, values):
    return "\n".join([
        "* Dincap model bench: transistor macro in the ac bench network",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/dincap_core.spice",
        f".include {ROOT}/spice/dincap.spice",
        f".include {ROOT}/benches/pins.inc",
        "",
        *network_lines(*values),
        "xdut pvdd 0 en test chg trim0 trim1 trim2 tin atest dincap",
        "",
        *control_lines()])


def model_deck(folder, vdd, values):
    codes, vectors = [], []
    for code in range(fit.CODES):
        levels = ["high" if (code >> bit) & 1 else "low" for bit in range(3)]
        codes += [f"vcode{code} port{code} 0 dc {{vdd}} ac 1",
                  f"ncode{code} port{code} 0 en low low {levels[0]} {levels[1]} {levels[2]} port{code} open{code} {fit.MODEL_NAME}",
                  f"ropen{code} open{code} 0 1meg"]
        codes += [f"let code{code}_re = real(-i(vcode{code}))", f"let code{code}_im = imag(-i(vcode{code}))"]
        vectors += [f"code{code}_re", f"code{code}_im"]
    # test mode: tone on TIN through 50 ohm, ATEST into the pad
    codes += ["vtone tone 0 dc 0 ac 1", "rtone tone tintest 50", "vtestport porttest 0 {vdd}",
              f"ntest porttest 0 en high low low low high tintest atesttest {fit.MODEL_NAME}",
              "cpadtest atesttest 0 2p", "rpadtest atesttest 0 1meg",
              "let test_re = real(v(atesttest) / v(tintest))", "let test_im = imag(v(atesttest) / v(tintest))"]
    vectors += ["test_re", "test_im"]
    elements = [line for line in codes if not line.startswith("let ")]
    lets = [line for line in codes if line.startswith("let ")]
    control = control_lines(" ".join(vectors))
    control.insert(control.index(SWEEP) + 1, "\n".join(lets))
    control.insert(control.index(".control") + 1, f"pre_osdi {folder / fit.OSDI}")
    return "\n".join([
        "* Dincap model bench: Verilog-A model in the ac bench network",
        f".param vdd={vdd:g}",
        f".include {folder / fit.INCLUDE}",
        f".include {ROOT}/benches/pins.inc",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "",
        *network_lines(*values),
        f"ndut pvdd 0 en test chg trim0 trim1 trim2 tin atest {fit.MODEL_NAME}",
        *elements,
        "",
        *control])


def admittance_of(columns, name):
    return fit.complex_column(columns, name)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"model bench: {missing} is not set")
    for stale in ("network.txt", "transistor.txt", "model.txt"):
        (folder / stale).unlink(missing_ok=True)

    # Fit at this corner
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(folder)], capture_output=True, text=True)
    (folder / "fit.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"model bench: the fit failed: {(done.stdout + done.stderr).strip()[-600:]}")
    params = {}
    for line in (folder / "fit.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        params[name] = float(value)

    # Transistors and model in the same network
    values = network.network_values(AC_BENCH)
    results = {}
    try:
        for name, text in (("transistor", transistor_deck(header, netlist, values)), ("model", model_deck(folder, vdd, values))):
            spicerun.run(folder, f"{name}.sp", f"{name}.log", text)
            (folder / "network.txt").rename(folder / f"{name}.txt")
            results[name] = fit.read_table(folder / f"{name}.txt")
    except (fit.FitError, spicerun.SpiceError) as problem:
        raise SystemExit(f"model bench: {problem}")

    figures = {}
    try:
        for name, columns in results.items():
            freq = columns["frequency"]
            admittance = fit.complex_column(columns, "y")
            impedance = fit.complex_column(columns, "za")
            inside = fit.band(freq, CHECK_BAND)
            figures[f"{name}_transfer_error_pct"] = network.transfer_error_pct(
                freq[inside], admittance[inside], impedance[inside], *values)
            for mhz in (5, 50, 100):
                figures[f"{name}_ceff{mhz}_pf"] = 1e12 * network.ceff_at(freq, admittance, mhz * 1e6)
        freq = results["model"]["frequency"]
        codes = [1e12 * network.ceff_at(freq, fit.complex_column(results["model"], f"code{code}"), 50e6)
                 for code in range(fit.CODES)]
        test_gain = abs(np.interp(10e6, freq, fit.complex_column(results["model"], "test")))
        blocks = fit.read_table(folder / "blocks.txt")
        transistor_test = fit.complex_column(blocks, "test_atest") / fit.complex_column(blocks, "test_tin")
        transistor_test_gain = abs(np.interp(10e6, blocks["frequency"], transistor_test))
        transistor_use = -fit.complex_column(blocks, "port_out") / fit.complex_column(blocks, "port_v")
        transistor_use_gain = abs(np.interp(10e6, blocks["frequency"], transistor_use))
        use_gain = abs(fit.loop_gain(params, [10e6])[0])
    except (KeyError, ValueError, fit.FitError) as problem:
        raise SystemExit(f"model bench: {problem}")

    error = abs(figures["model_ceff50_pf"] / figures["transistor_ceff50_pf"] - 1) * 100
    falling = fit.falling_steps(codes)
    if not all(np.isfinite(list(figures.values()) + codes + [error, use_gain, transistor_use_gain])):
        raise SystemExit(f"model bench: a figure is not finite: {figures}")

    print(f"ceff50_error_pct = {error:.4g}")
    for mhz in (5, 50, 100):
        print(f"ceff{mhz}_pf = {figures[f'model_ceff{mhz}_pf']:.5g}")
        print(f"transistor_ceff{mhz}_pf = {figures[f'transistor_ceff{mhz}_pf']:.5g}")
    print(f"transfer_model_error_pct = {figures['model_transfer_error_pct']:.3g}")
    print(f"transfer_macro_error_pct = {figures['transistor_transfer_error_pct']:.3g}")
    for code, value in enumerate(codes):
        print(f"ceff50_code{code}_pf = {value:.5g}")
    print(f"code_steps_falling = {falling}")
    print(f"test_gain10 = {test_gain:.4g}")
    print(f"transistor_test_gain10 = {transistor_test_gain:.4g}")
    print(f"use_gain10 = {use_gain:.4g}")
    print(f"transistor_use_gain10 = {transistor_use_gain:.4g}")
    for name in ("h_in", "h_cm", "h_test", "h_test_cm", "f_in", "f_o1", "r_common", "f_common", "r_supply", "f_supply",
                 "kf_hf", "f_f", "f_out", "cl", "cpar", "c_mos", "g_mos", "i_mos", "g_src", "c_src", "g_bias", "t_en"):
        print(f"fit_{name} = {params[name]:.5g}")
    for code in range(fit.CODES):
        print(f"fit_gain{code} = {params[f'gain{code}']:.5g}")


if __name__ == "__main__":
    main()
