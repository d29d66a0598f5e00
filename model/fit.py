#!/usr/bin/env python3
"""Fit of the Dincap Verilog-A model to block simulations of the macro at the run's corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from trim import read_columns  # noqa: E402

CODES = 8
PORT_CODE = 4
VERILOG_A = ROOT / "model" / "dincap.va"
MODEL_NAME = "dincap_model"
INCLUDE = "dincap_model.inc"
OSDI = "dincap.osdi"

# Frequency bands of each fit, Hz
INPUT_BAND = (100e3, 300e6)
GAIN_BAND = (1e6, 300e6)
FOLLOWER_BAND = (10e3, 1e9)
PORT_BAND = (5e6, 100e6)
LEAK_BAND = (10e3, 100e3)

# Bench capacitors that hold the gain stage's gates in the held copy, 16 ohm at 10 kHz
HOLD_F = 1e-6

# Enable transient: tone on the supply, EN and CHG edges, Ceff read over each tone cycle
TONE_HZ = 50e6
TONE_V = 10e-3
STEP_S = 0.1e-9
ENABLE_S = 100e-9
CHARGE_S = 160e-9
STOP_S = 1.4e-6
SETTLED = 0.8

# One thread, full precision, and wrdata with one time column and named columns
CONTROL_SETTINGS = [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]

class FitError(Exception):
    pass


# Rational fits

def rational_fit(freq, response, numerator, denominator, fixed, iterations=6):
    """Least-squares fit of sum(b s^n) / sum(a s^d) with the denominator's s^fixed term at 1.

    Levy's linearised form, reweighted by the last denominator (Sanathanan-Koerner) and by the
    response itself, so the fit is even in relative error over the band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < len(numerator) + len(denominator) + 1:
        raise FitError("too few points to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise FitError("the response holds a zero or a value that is not finite")
    # Frequency scaled to the band's centre, and columns to unit length, for conditioning
    centre = 2 * np.pi * math.sqrt(freq.min() * freq.max())
    s = 2j * np.pi * freq / centre
    free = [power for power in denominator if power != fixed]
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [s ** power for power in numerator] + [-response * s ** power for power in free]
        matrix = np.array(columns).T * weight[:, None]
        target = response * s ** fixed * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
        solution = solution / scale
        b = dict(zip(numerator, solution[:len(numerator)]))
        a = dict(zip(free, solution[len(numerator):])) | {fixed: 1.0}
        denominator_value = sum(value * s ** power for power, value in a.items())
        weight = 1 / np.abs(response * denominator_value)
    b = {power: value * centre ** (fixed - power) for power, value in b.items()}
    a = {power: value * centre ** (fixed - power) for power, value in a.items()}
    return b, a


def fit_highpass(freq, response):
    """h s / (s + wc): plateau and corner in Hz."""
    b, a = rational_fit(freq, response, [1], [0, 1], fixed=1)
    if a[0] <= 0:
        raise FitError(f"high-pass fit has no positive corner ({a[0]:g} rad/s)")
    return b[1], a[0] / (2 * np.pi)


def fit_lowpass(freq, response):
    """g / (1 + s / wp): gain and pole in Hz."""
    b, a = rational_fit(freq, response, [0], [0, 1], fixed=0)
    if a[1] <= 0:
        raise FitError(f"low-pass fit has no pole in the left half-plane ({a[1]:g} s)")
    return b[0], 1 / (2 * np.pi * a[1])


def fit_bandpass(freq, response):
    """k s / ((s + wl) (1 + s / wh)): gain, low corner and high pole in Hz."""
    b, a = rational_fit(freq, response, [1], [0, 1, 2], fixed=1)
    if a[2] <= 0 or a[0] <= 0 or 1 - 4 * a[0] * a[2] <= 0:
        raise FitError("band-pass fit has no two real corners")
    root = math.sqrt(1 - 4 * a[0] * a[2])
    low, high = (1 - root) / (2 * a[2]), (1 + root) / (2 * a[2])
    return b[1] / (a[2] * high), low / (2 * np.pi), high / (2 * np.pi)


def fit_admittance(freq, admittance):
    """g + jwc over the band: conductance and capacitance."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 2 or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise FitError("admittance has too few points or a value that is not finite")
    omega = 2 * np.pi * freq
    return float(np.mean(admittance.real)), float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))


def falling_steps(values):
    """Steps from one code to the next that do not rise."""
    return sum(1 for low, high in zip(values, values[1:]) if not high > low)


def band(freq, low_high):
    low, high = low_high
    return (freq >= low * 0.999) & (freq <= high * 1.001)


# The model's own equations

def highpass(freq, corner):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s / (s + 2 * np.pi * corner)


def stage_input(params, freq, test=False):
    """What the gain stage amplifies per volt of supply (or of TIN in test mode): the difference at
    its gates, less its response to their common mode and to the supply, each over its differential
    gain."""
    coupling = highpass(freq, params["f_in"])
    difference, common = (params["h_test"], params["h_test_cm"]) if test else (params["h_in"], params["h_cm"])
    drive = coupling * (difference - params["r_common"] * common * highpass(freq, params["f_common"]))
    if not test:
        drive = drive - params["r_supply"] * highpass(freq, params["f_supply"])
    return drive


def loop_gain(params, freq, code=PORT_CODE, test=False):
    """G(s) of dincap.va with the amplifier on: OUT against the supply, or against TIN in test mode."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w_o1 = 2 * np.pi * params["f_o1"]
    w_f, w_out = 2 * np.pi * params["f_f"], 2 * np.pi * params["f_out"]
    stage = params[f"gain{code}"] / (1 + s / w_o1)
    follower = params["kf_hf"] * s / (s + w_f) / (1 + s / w_out)
    return stage_input(params, freq, test) * stage * follower


def admittance(params, freq, code=PORT_CODE):
    """Port admittance of dincap.va with the amplifier on."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = loop_gain(params, freq, code)
    return (s * (params["cpar"] + params["c_mos"]) + params["g_mos"]
            + (s * (params["cl"] + params["c_src"]) + params["g_src"]) * (1 + gain) + params["g_bias"])


def enable_constant(t_on, ceff_on, ceff_off):
    """Time constant of the model's enable state, so that Ceff reaches 80% when the transistors' does.

    Ceff runs linearly from ceff_off to ceff_on with the state, which starts at the EN edge.
    """
    if not ceff_on > ceff_off > 0:
        raise FitError(f"Ceff on ({ceff_on:g}) is not above Ceff off ({ceff_off:g})")
    if not t_on > 0:
        raise FitError(f"enable time {t_on:g} s is not positive")
    share = (SETTLED * ceff_on - ceff_off) / (ceff_on - ceff_off)
    if share <= 0:
        raise FitError("Ceff with the amplifier off is already above the 80% point")
    return t_on / -math.log(1 - share)


def window_ceff(time, voltage, current, freq, per_window):
    """Ceff of each tone cycle, from the quadrature part of I over V."""
    time, voltage, current = (np.asarray(column, dtype=float) for column in (time, voltage, current))
    windows = time.size // per_window
    if windows < 2:
        raise FitError("the transient holds fewer than two tone cycles")
    omega = 2 * np.pi * freq
    cosine, sine = np.cos(omega * time), np.sin(omega * time)
    ceff, centre = [], []
    for index in range(windows):
        part = slice(index * per_window, (index + 1) * per_window)
        vc, vs = np.mean(voltage[part] * cosine[part]), np.mean(voltage[part] * sine[part])
        ic, is_ = np.mean(current[part] * cosine[part]), np.mean(current[part] * sine[part])
        ceff.append((ic * vs - is_ * vc) / (vc * vc + vs * vs) / omega)
        centre.append(np.mean(time[part]))
    return np.array(centre), np.array(ceff)


def settle_time(centre, ceff, start, final_windows=10):
    """Time from start to the first window after which every window stays above 80% of the final Ceff."""
    if ceff.size < final_windows + 1:
        raise FitError("too few tone cycles to take a final value")
    final = np.mean(ceff[-final_windows:])
    after = centre > start
    if not np.any(after) or final <= 0:
        raise FitError("no settled Ceff after the enable edge")
    below = np.nonzero(after & (ceff < SETTLED * final))[0]
    first = below[-1] + 1 if below.size else np.nonzero(after)[0][0]
    if first >= ceff.size:
        raise FitError("Ceff never stays above 80% of its final value")
    return centre[first] - start, final


# Simulation decks

def macro_geometry(root=ROOT):
    """The MIM load's geometry, as the macro's netlist gives it."""
    found = re.search(r"(?im)^XCL\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)", (root / "spice" / "dincap.spice").read_text())
    if not found:
        raise FitError("spice/dincap.spice has no XCL cap_cmim line")
    return found.group(1)


def pins(name, code, test=False, tin_drive=""):
    high = [bool((code >> bit) & 1) for bit in range(3)]
    lines = [f"ren_{name} high en_{name} 1k",
             f"rtest_{name} {'high' if test else 'low'} test_{name} 1k",
             f"rchg_{name} low chg_{name} 1k"]
    lines += [f"rtrim{bit}_{name} {'high' if level else 'low'} trim{bit}_{name} 1k" for bit, level in enumerate(high)]
    if tin_drive:
        lines += [f"vtin_{name} tinx_{name} 0 dc 0 {tin_drive}", f"rtin_{name} tinx_{name} tin_{name} 50"]
    else:
        lines += [f"rtin_{name} low tin_{name} 50"]
    lines += [f"cpad_{name} atest_{name} 0 2p", f"rpad_{name} atest_{name} 0 1meg"]
    return lines


def leaf_copy(name, code, geometry, supply="", cut="", test=False, tin_drive=""):
    """The macro wired from its leaf cells, with zero-volt links where a block may be driven or sensed.

    The cut "input" drives the input network's own supply pin (C1's lower plate and the charge
    switches' wells) with the rest of the copy quiet. The cut "held" ties the gain stage's gates to the copy's VSS through HOLD_F, so that a driven
    supply reaches O1 only through the stage's own source and bias lines."""
    links = {"input": "", "inp": "", "inn": "", "o1": ""}
    if cut == "input":
        links["input"] = "ac 1"
    elif cut == "inp":
        links["inp"], links["inn"] = "ac 0.5", "ac 0.5"
    elif cut == "common":
        links["inp"], links["inn"] = "ac 1", "ac 1 180"
    elif cut == "o1":
        links["o1"] = "ac 1"
    n = name
    held = [f"chold_inp_{n} inpg_{n} 0 {HOLD_F:g}", f"chold_inn_{n} inng_{n} 0 {HOLD_F:g}"] if cut == "held" else []
    return "\n".join([
        f"* copy {n}",
        f"vsup_{n} vdd_{n} 0 dc {{vdd}} {supply}",
        *pins(n, code, test, tin_drive),
        f"xswitches_{n} vdd_{n} 0 en_{n} test_{n} chg_{n} tin_{n} top_{n} out_{n} atest_{n} eni_{n} enb_{n} chgi_{n} chgb_{n} dincap_switches",
        f"xref_{n} vdd_{n} 0 eni_{n} enb_{n} chgi_{n} chgb_{n} trim0_{n} trim1_{n} trim2_{n} vpt_{n} vpf_{n} vb_{n} vcas_{n} vbf_{n} dincap_ref",
        f"vin_{n} vddi_{n} vdd_{n} dc 0 {links['input']}",
        f"xinput_{n} vddi_{n} 0 top_{n} inpn_{n} innn_{n} vb_{n} chgi_{n} chgb_{n} dincap_input",
        f"vinp_{n} inpg_{n} inpn_{n} dc 0 {links['inp']}",
        f"vinn_{n} innn_{n} inng_{n} dc 0 {links['inn']}",
        *held,
        f"xgain_{n} vdd_{n} 0 inpg_{n} inng_{n} o1_{n} vpt_{n} vcas_{n} ish_{n} chgi_{n} dincap_gain",
        f"vo1_{n} o1f_{n} o1_{n} dc 0 {links['o1']}",
        f"vsrc_{n} vdd_{n} vddf_{n} dc 0",
        f"xfollower_{n} vddf_{n} 0 o1f_{n} out_{n} vpf_{n} vbf_{n} chgi_{n} chgb_{n} dincap_follower",
        f"vcl_{n} vdd_{n} vddc_{n} dc 0",
        f"xcl_{n} vddc_{n} out_{n} cap_cmim {geometry}",
        ""])


def blocks_deck(header, netlist, root=ROOT):
    """Every block at once: the supply is quiet except in the port, held and decap copies, and each
    block is driven at its own input."""
    geometry = macro_geometry(root)
    copies = [leaf_copy("input", PORT_CODE, geometry, cut="input"),
              leaf_copy("follower", PORT_CODE, geometry, cut="o1"),
              leaf_copy("port", PORT_CODE, geometry, supply="ac 1"),
              leaf_copy("test", PORT_CODE, geometry, test=True, tin_drive="ac 1"),
              leaf_copy("common", PORT_CODE, geometry, cut="common"),
              leaf_copy("held", PORT_CODE, geometry, supply="ac 1", cut="held")]
    copies += [leaf_copy(f"gain{code}", code, geometry, cut="inp") for code in range(CODES)]
    copies += ["* copy decap", "vsup_decap vdd_decap 0 dc {vdd} ac 1", "xdecap_decap vdd_decap 0 dincap_decap", ""]

    def parts(name, expression):
        return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]

    def gates(name):
        return (parts(f"{name}_diff", f"v(inpg_{name}) - v(inng_{name})")
                + parts(f"{name}_cm", f"(v(inpg_{name}) + v(inng_{name})) / 2"))

    lets = parts("input", "v(inpn_input) - v(innn_input)") + parts("input_cm", "(v(inpn_input) + v(innn_input)) / 2")
    lets += parts("follower_in", "v(o1f_follower)") + parts("follower_out", "v(out_follower)")
    lets += parts("port_v", "v(vdd_port)") + parts("port_out", "v(out_port)")
    lets += parts("port_i", "-i(vsup_port)") + parts("cl_i", "i(vcl_port)") + parts("src_i", "i(vsrc_port)")
    lets += parts("test_out", "v(out_test)") + parts("test_atest", "v(atest_test)") + parts("test_tin", "v(tin_test)")
    lets += gates("test") + gates("common") + gates("held")
    lets += parts("common_out", "v(o1_common)") + parts("held_out", "v(o1_held)") + parts("held_v", "v(vdd_held)")
    lets += parts("decap_i", "-i(vsup_decap)") + parts("decap_v", "v(vdd_decap)")
    for code in range(CODES):
        lets += parts(f"gain{code}_in", f"v(inpg_gain{code}) - v(inng_gain{code})") + parts(f"gain{code}_out", f"v(o1_gain{code})")
    vectors = " ".join(line.split()[1] for line in lets)
    return "\n".join([
        *deck_head("* Dincap model fit: block simulations", header, netlist, root),
        "",
        *copies,
        *CONTROL_SETTINGS,
        "op",
        "let idd_a = -i(vsup_port)",
        "let out_dc_v = v(out_port)",
        "let decap_a = -i(vsup_decap)",
        "print idd_a out_dc_v decap_a",
        "ac dec 20 10k 1g",
        *lets,
        f"wrdata blocks.txt {vectors}",
        ".endc",
        ".end",
        ""])


def deck_head(title, header, netlist, root):
    """Title, the run's models and netlist, the macro's levels above the leaves, and the rails."""
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".include {root}/spice/dincap_core.spice",
            f".include {root}/spice/dincap.spice",
            "",
            "vhigh high 0 {vdd}",
            "vlow low 0 0"]


def enable_deck(header, netlist, root=ROOT):
    """Two macros, one with a tone on its supply, enabled with CHG held for its pulse."""
    rise = "100p"
    period = f"{STOP_S * 2:g}"
    lines = [*deck_head("* Dincap model fit: enable transient", header, netlist, root),
             f"venable enable 0 pulse(0 {{vdd}} {ENABLE_S:g} {rise} {rise} {STOP_S:g} {period})",
             f"vcharge charge 0 pulse(0 {{vdd}} {ENABLE_S:g} {rise} {rise} {CHARGE_S:g} {period})",
             ""]
    for name, source in (("tone", f"sin({{vdd}} {TONE_V:g} {TONE_HZ:g})"), ("quiet", "")):
        lines += [f"vsup_{name} feed_{name} 0 dc {{vdd}} {source}",
                  f"rsup_{name} feed_{name} port_{name} 1",
                  f"vsense_{name} port_{name} vdd_{name} 0",
                  f"ren_{name} enable en_{name} 1k",
                  f"rchg_{name} charge chg_{name} 1k",
                  f"rtest_{name} low test_{name} 1k"]
        lines += [f"rtrim{bit}_{name} {'high' if (PORT_CODE >> bit) & 1 else 'low'} trim{bit}_{name} 1k" for bit in range(3)]
        lines += [f"rtin_{name} high tin_{name} 50", f"cpad_{name} atest_{name} 0 2p", f"rpad_{name} atest_{name} 0 1meg",
                  f"xdut_{name} vdd_{name} 0 en_{name} test_{name} chg_{name} trim0_{name} trim1_{name} trim2_{name} "
                  f"tin_{name} atest_{name} dincap", ""]
    lines += [*CONTROL_SETTINGS,
              "save port_tone port_quiet vsense_tone#branch vsense_quiet#branch",
              f"tran {STEP_S:g} {STOP_S:g} 0 1n",
              f"linearize v(port_tone) v(port_quiet) i(vsense_tone) i(vsense_quiet)",
              "let v_tone = v(port_tone) - v(port_quiet)",
              "let i_tone = i(vsense_tone) - i(vsense_quiet)",
              "wrdata enable.txt v_tone i_tone",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def complex_column(columns, name):
    try:
        return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    except KeyError:
        raise FitError(f"the block simulation wrote no {name}") from None


def read_table(path):
    try:
        columns = read_columns(path)
    except (OSError, ValueError) as problem:
        raise FitError(str(problem)) from None
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise FitError(f"{path} holds a value that is not finite")
    return columns


# Fit

def fit_blocks(columns, idd, out_dc, vdd, decap_dc):
    """Model parameters from the block table."""
    freq = columns.get("frequency")
    if freq is None:
        raise FitError("the block table has no frequency column")
    params = {"vdd_ref": vdd, "idd": idd, "v_out": out_dc, "i_mos": decap_dc}

    # input network, onto the biased gain stage: difference and common mode at the gates
    part = band(freq, INPUT_BAND)
    params["h_in"], params["f_in"] = fit_highpass(freq[part], complex_column(columns, "input")[part])
    params["h_cm"], _ = fit_highpass(freq[part], complex_column(columns, "input_cm")[part])

    # the same in test mode, per volt of TIN, since TIN may drive either coupling
    tin = complex_column(columns, "test_tin")
    params["h_test"], _ = fit_highpass(freq[part], (complex_column(columns, "test_diff") / tin)[part])
    params["h_test_cm"], _ = fit_highpass(freq[part], (complex_column(columns, "test_cm") / tin)[part])

    # gain stage at every code, loaded by the follower (O1 falls as INP rises)
    part = band(freq, GAIN_BAND)
    for code in range(CODES):
        response = -complex_column(columns, f"gain{code}_out") / complex_column(columns, f"gain{code}_in")
        params[f"gain{code}"], pole = fit_lowpass(freq[part], response[part])
        if code == PORT_CODE:
            params["f_o1"] = pole
            differential = response

    # the stage's common mode: O1 per volt of common mode at the gates, and per volt of supply with the
    # gates held, each less the differential part and over the differential gain. Both fall away
    # below a few MHz, so each is fitted as a high-pass.
    common = (complex_column(columns, "common_out") + differential * complex_column(columns, "common_diff"))
    common = common / complex_column(columns, "common_cm")
    params["r_common"], params["f_common"] = fit_highpass(freq[part], (common / differential)[part])
    supply_response = (complex_column(columns, "held_out") + differential * complex_column(columns, "held_diff")
                       - common * complex_column(columns, "held_cm")) / complex_column(columns, "held_v")
    params["r_supply"], params["f_supply"] = fit_highpass(freq[part], (supply_response / differential)[part])

    # follower and its coupling, loaded by CL and the T-gate
    part = band(freq, FOLLOWER_BAND)
    response = complex_column(columns, "follower_out") / complex_column(columns, "follower_in")
    params["kf_hf"], params["f_f"], params["f_out"] = fit_bandpass(freq[part], response[part])

    # port terms with the supply driven: the CL branch, Isrc across VDD-OUT, and the rest
    part = band(freq, PORT_BAND)
    supply = complex_column(columns, "port_v")
    across = supply - complex_column(columns, "port_out")
    load, source = complex_column(columns, "cl_i"), complex_column(columns, "src_i")
    _, params["cl"] = fit_admittance(freq[part], (load / across)[part])
    params["g_src"], params["c_src"] = fit_admittance(freq[part], (source / across)[part])
    rest = (complex_column(columns, "port_i") - load - source) / supply
    params["g_bias"], params["cpar"] = fit_admittance(freq[part], rest[part])

    # decap cell alone: its capacitance over the port band, and its gate leakage well below it
    decap = complex_column(columns, "decap_i") / complex_column(columns, "decap_v")
    _, params["c_mos"] = fit_admittance(freq[part], decap[part])
    params["g_mos"], _ = fit_admittance(freq[band(freq, LEAK_BAND)], decap[band(freq, LEAK_BAND)])

    # T-gate, from the pad's divider in test mode at 10 MHz
    index = int(np.argmin(np.abs(freq - 10e6)))
    pad = 1 / (1 / 1e6 + 2j * np.pi * freq[index] * 2e-12)
    ratio = complex_column(columns, "test_out")[index] / complex_column(columns, "test_atest")[index]
    params["r_test"] = float(abs(pad * (ratio - 1)))

    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"fitted {name} = {value}")
    for name in ("cl", "c_mos", "h_in", "f_in", "f_o1", "kf_hf", "f_f", "f_out", "r_test"):
        if params[name] <= 0:
            raise FitError(f"fitted {name} = {params[name]:g} is not positive")
    if params["g_mos"] < 0 or params["i_mos"] < 0:
        raise FitError(f"the decap cell draws {params['i_mos']:g} A with a conductance of {params['g_mos']:g} S")
    return params


def fit_enable(columns, params):
    """Adds the enable time constant from the enable transient."""
    for name in ("time", "v_tone", "i_tone"):
        if name not in columns:
            raise FitError(f"the enable transient wrote no {name}")
    per_window = round(1 / TONE_HZ / STEP_S)
    centre, ceff = window_ceff(columns["time"], columns["v_tone"], columns["i_tone"], TONE_HZ, per_window)
    t_on, final = settle_time(centre, ceff, ENABLE_S)
    ceff_on = float(admittance(params, [TONE_HZ]).imag[0] / (2 * np.pi * TONE_HZ))
    ceff_off = params["cpar"] + params["c_mos"] + params["cl"] + params["c_src"]
    params["t_en"] = enable_constant(t_on, ceff_on, ceff_off)
    params["t_on_transistor"] = t_on
    return params


def model_card(params):
    names = ["cpar", "cl", "g_bias", "g_src", "c_src", "idd", "vdd_ref", "c_mos", "g_mos", "i_mos"]
    names += ["h_in", "h_cm", "h_test", "h_test_cm", "f_in"]
    names += [f"gain{code}" for code in range(CODES)]
    names += ["f_o1", "r_common", "f_common", "r_supply", "f_supply", "kf_hf", "f_f", "f_out", "v_out", "t_en", "r_test"]
    lines = [f"* Dincap model card, written by model/fit.py from block simulations at {params['vdd_ref']:g} V",
             f".model {MODEL_NAME} dincap_va"]
    lines += [f"+ {name}={params[name]:.9g}" for name in names]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: fit.py FOLDER")
    folder = Path(argv[1]).resolve()
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"fit: {missing} is not set")
    except ValueError as problem:
        raise SystemExit(f"fit: {problem}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("blocks.txt", "enable.txt", INCLUDE, OSDI):
        (folder / stale).unlink(missing_ok=True)

    try:
        log = spicerun.run(folder, "blocks.sp", "blocks.log", blocks_deck(header, netlist))
        idd, out_dc = spicerun.value(log, "idd_a"), spicerun.value(log, "out_dc_v")
        params = fit_blocks(read_table(folder / "blocks.txt"), idd, out_dc, vdd, spicerun.value(log, "decap_a"))
        spicerun.run(folder, "enable.sp", "enable.log", enable_deck(header, netlist))
        params = fit_enable(read_table(folder / "enable.txt"), params)
    except (FitError, spicerun.SpiceError) as problem:
        raise SystemExit(f"fit: {problem}")

    (folder / INCLUDE).write_text(model_card(params))
    done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(folder / OSDI)], capture_output=True, text=True)
    if done.returncode or not (folder / OSDI).is_file():
        raise SystemExit(f"fit: openvaf failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    (folder / "fit.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in params.items()))
    print((folder / "fit.txt").read_text(), end="")


if __name__ == "__main__":
    main(sys.argv)
