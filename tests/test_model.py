import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import fit  # noqa: E402
import network  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 9, 101)

# Parameters near the typical corner's fit
KNOWN = {"vdd_ref": 1.2, "idd": 2.3e-3, "v_out": 0.86, "h_in": 0.77, "f_in": 0.54e6, "f_o1": 294e6,
         "kf_hf": 0.87, "f_f": 0.15e6, "f_out": 630e6, "cl": 2.0e-12, "g_src": 0.23e-3, "c_src": 50e-15,
         "g_bias": 0.61e-3, "cpar": 1.24e-12, "r_test": 330.0, "h_cm": 0.46, "h_test": 0.765, "h_test_cm": 0.457,
         "r_common": -0.10, "f_common": 6.0e6, "r_supply": 0.089, "f_supply": 4.8e6, "c_mos": 4.92e-12,
         "g_mos": 1.08e-7, "i_mos": 3.3e-8}
KNOWN |= {f"gain{code}": 6.5 + 0.3 * code for code in range(fit.CODES)}


def s_of(freq):
    return 2j * np.pi * freq


# Rational fits

def test_highpass_recovers_plateau_and_corner():
    response = 0.77 * s_of(FREQ) / (s_of(FREQ) + 2 * np.pi * 0.54e6)
    gain, corner = fit.fit_highpass(FREQ, response)
    assert gain == pytest.approx(0.77, rel=1e-6)
    assert corner == pytest.approx(0.54e6, rel=1e-6)


def test_lowpass_recovers_gain_and_pole():
    response = 8.05 / (1 + s_of(FREQ) / (2 * np.pi * 294e6))
    gain, pole = fit.fit_lowpass(FREQ, response)
    assert gain == pytest.approx(8.05, rel=1e-6)
    assert pole == pytest.approx(294e6, rel=1e-6)


def test_lowpass_keeps_the_sign():
    response = -8.05 / (1 + s_of(FREQ) / (2 * np.pi * 294e6))
    assert fit.fit_lowpass(FREQ, response)[0] == pytest.approx(-8.05, rel=1e-6)


def test_bandpass_recovers_gain_corner_and_pole():
    s = s_of(FREQ)
    response = 0.87 * s / (s + 2 * np.pi * 0.15e6) / (1 + s / (2 * np.pi * 630e6))
    gain, low, high = fit.fit_bandpass(FREQ, response)
    assert (gain, low, high) == pytest.approx((0.87, 0.15e6, 630e6), rel=1e-5)


def test_lowpass_rejects_a_right_half_plane_pole():
    response = 8.0 / (1 - s_of(FREQ) / (2 * np.pi * 300e6))
    with pytest.raises(fit.FitError):
        fit.fit_lowpass(FREQ, response)


def test_admittance_recovers_conductance_and_capacitance():
    freq = np.logspace(np.log10(5e6), 8, 20)
    g, c = fit.fit_admittance(freq, 0.61e-3 + s_of(freq) * 1.24e-12)
    assert g == pytest.approx(0.61e-3, rel=1e-9)
    assert c == pytest.approx(1.24e-12, rel=1e-9)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0])
def test_fit_rejects_bad_points(bad):
    response = 0.77 * s_of(FREQ) / (s_of(FREQ) + 2 * np.pi * 0.54e6)
    response[40] = bad
    with pytest.raises(fit.FitError):
        fit.fit_highpass(FREQ, response)


def test_fit_rejects_too_few_points():
    with pytest.raises(fit.FitError):
        fit.fit_bandpass(FREQ[:3], np.ones(3, dtype=complex))


# Whole block table, built from the model's own equations

def block_table(params):
    s = s_of(FREQ)
    table = {"frequency": FREQ}

    def put(name, value):
        table[f"{name}_re"], table[f"{name}_im"] = np.real(value) * np.ones_like(FREQ), np.imag(value) * np.ones_like(FREQ)

    coupling = s / (s + 2 * np.pi * params["f_in"])
    put("input", params["h_in"] * coupling)
    put("input_cm", params["h_cm"] * coupling)
    for code in range(fit.CODES):
        put(f"gain{code}_in", 0.98 + 0.01j)
        put(f"gain{code}_out", -(0.98 + 0.01j) * params[f"gain{code}"] / (1 + s / (2 * np.pi * params["f_o1"])))

    # common mode with a little difference left at the gates, and the supply with the gates nearly held
    differential = params["gain4"] / (1 + s / (2 * np.pi * params["f_o1"]))
    common = params["r_common"] * differential * s / (s + 2 * np.pi * params["f_common"])
    supply = params["r_supply"] * differential * s / (s + 2 * np.pi * params["f_supply"])
    put("common_diff", 0.02)
    put("common_cm", 0.9)
    put("common_out", -differential * 0.02 + common * 0.9)
    put("held_v", 1.0)
    put("held_diff", 1e-3)
    put("held_cm", 2e-3 + 1e-3j)
    put("held_out", -differential * 1e-3 + common * (2e-3 + 1e-3j) + supply)

    follower = params["kf_hf"] * s / (s + 2 * np.pi * params["f_f"]) / (1 + s / (2 * np.pi * params["f_out"]))
    put("follower_in", 1.0)
    put("follower_out", follower)
    gain = fit.loop_gain(params, FREQ)
    put("port_v", 1.0)
    put("port_out", -gain)
    put("cl_i", s * params["cl"] * (1 + gain))
    put("src_i", (params["g_src"] + s * params["c_src"]) * (1 + gain))
    put("port_i", fit.admittance(params, FREQ) - params["g_mos"] - s * params["c_mos"])
    put("decap_v", 1.0)
    put("decap_i", params["g_mos"] + s * params["c_mos"])
    pad = 1 / (1e-6 + s * 2e-12)
    put("test_out", -5.0)
    put("test_atest", -5.0 * pad / (pad + params["r_test"]))
    put("test_tin", 0.5)
    put("test_diff", 0.5 * params["h_test"] * coupling)
    put("test_cm", 0.5 * params["h_test_cm"] * coupling)
    return table


def fitted(table):
    return fit.fit_blocks(table, KNOWN["idd"], KNOWN["v_out"], KNOWN["vdd_ref"], KNOWN["i_mos"])


def test_blocks_round_trip():
    params = fitted(block_table(KNOWN))
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-4), name


def test_blocks_see_a_doubled_gain():
    table = block_table(KNOWN | {"gain4": 2 * KNOWN["gain4"]})
    assert fitted(table)["gain4"] == pytest.approx(2 * KNOWN["gain4"], rel=1e-4)


def test_blocks_gain_sign_error_fails():
    # O1 in phase with INP is a stage that does not invert
    table = block_table(KNOWN)
    table["gain4_out_re"], table["gain4_out_im"] = -table["gain4_out_re"], -table["gain4_out_im"]
    assert fitted(table)["gain4"] < 0


@pytest.mark.parametrize("name, value", [("r_common", 0.10), ("r_supply", -0.089), ("r_supply", 0.178),
                                         ("c_mos", 9.84e-12), ("h_test", -0.765), ("h_cm", 0.92)])
def test_blocks_see_a_changed_term(name, value):
    # a swapped sign or a factor of 2 in one term reaches its parameter alone
    params = fitted(block_table(KNOWN | {name: value}))
    assert params[name] == pytest.approx(value, rel=1e-4)
    for other in ("r_common", "r_supply", "c_mos", "h_test", "h_cm", "gain4"):
        if other != name:
            assert params[other] == pytest.approx(KNOWN[other], rel=1e-4), other


def test_blocks_decap_that_makes_current_fails():
    table = block_table(KNOWN)
    with pytest.raises(fit.FitError, match="decap"):
        fit.fit_blocks(table, KNOWN["idd"], KNOWN["v_out"], KNOWN["vdd_ref"], -3.3e-8)
    table["decap_i_re"] = -table["decap_i_re"]
    with pytest.raises(fit.FitError, match="decap"):
        fitted(table)


# Common-mode terms and the decap in the model's equations

FLAT = KNOWN | {"f_in": 1.0, "f_f": 1.0, "f_common": 1.0, "f_supply": 1.0, "f_o1": 1e15, "f_out": 1e15, "gain4": 8.0,
                "kf_hf": 0.86}


def test_loop_gain_by_hand():
    # With every corner far from 10 MHz, G = 8 * 0.86 * (0.77 - (-0.10) * 0.46 - 0.089) = 6.88 * 0.727 = 5.00176
    # in use, and 6.88 * (0.765 + 0.10 * 0.457) = 5.577616 in test mode, where the supply is quiet
    assert fit.loop_gain(FLAT, [10e6])[0] == pytest.approx(5.00176, rel=1e-6)
    assert fit.loop_gain(FLAT, [10e6], test=True)[0] == pytest.approx(5.577616, rel=1e-6)


def test_admittance_holds_the_decap():
    # With the amplifier's gain at zero, Ceff is Cpar + Cmos + CL + Csrc = 8.29 pF, and Re(Y) holds g_mos
    params = FLAT | {"gain4": 0.0}
    y = fit.admittance(params, [50e6])[0]
    assert y.imag / (2 * np.pi * 50e6) == pytest.approx(1.24e-12 + 4.92e-12 + 2.0e-12 + 50e-15, rel=1e-9)
    assert y.real == pytest.approx(0.61e-3 + 0.23e-3 + 1.08e-7, rel=1e-9)


@pytest.mark.parametrize("missing", ["frequency", "input_re", "gain7_out_im", "follower_in_re", "src_i_im", "input_cm_re",
                                     "common_out_im", "held_cm_re", "test_diff_im", "decap_i_re"])
def test_blocks_missing_column_fails(missing):
    table = block_table(KNOWN)
    del table[missing]
    with pytest.raises(fit.FitError):
        fitted(table)


@pytest.mark.parametrize("column", ["follower_out_re", "held_out_im", "decap_i_im"])
def test_blocks_not_finite_fails(column):
    table = block_table(KNOWN)
    table[column][70] = np.nan
    with pytest.raises(fit.FitError):
        fitted(table)


def test_read_table_garbled_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "model_blocks_garbled.txt")


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "blocks.txt")


# Enable transient

def test_window_ceff_of_a_capacitor():
    step = 0.1e-9
    time = np.arange(0, 400e-9, step)
    omega = 2 * np.pi * 50e6
    voltage = 10e-3 * np.sin(omega * time)
    current = 12e-12 * 10e-3 * omega * np.cos(omega * time)
    _, ceff = fit.window_ceff(time, voltage, current, 50e6, 200)
    assert ceff == pytest.approx(np.full(20, 12e-12), rel=1e-3)
    # the same current with its sign turned is a negative capacitance
    _, ceff = fit.window_ceff(time, voltage, -current, 50e6, 200)
    assert ceff == pytest.approx(np.full(20, -12e-12), rel=1e-3)


def test_settle_time_takes_the_last_dip():
    centre = np.arange(40) * 20e-9 + 10e-9
    ceff = np.full(40, 12e-12)
    ceff[:10] = 2e-12
    ceff[12] = 9e-12
    t_on, final = fit.settle_time(centre, ceff, 100e-9)
    assert final == pytest.approx(12e-12)
    assert t_on == pytest.approx(centre[13] - 100e-9)


def test_settle_time_without_a_final_value_fails():
    with pytest.raises(fit.FitError):
        fit.settle_time(np.arange(5) * 20e-9, np.ones(5), 0)


def test_enable_constant_known_answer():
    # off at 3 pF and on at 13 pF: the 80% point is at 0.74 of the swing
    tau = fit.enable_constant(300e-9, 13e-12, 3e-12)
    assert tau == pytest.approx(300e-9 / -math.log(1 - 0.74), rel=1e-9)


@pytest.mark.parametrize("t_on, ceff_on, ceff_off", [(300e-9, 3e-12, 13e-12), (0.0, 13e-12, 3e-12), (300e-9, 13e-12, 11e-12)])
def test_enable_constant_rejects_bad_readings(t_on, ceff_on, ceff_off):
    with pytest.raises(fit.FitError):
        fit.enable_constant(t_on, ceff_on, ceff_off)


# Trim steps, in either order

def test_falling_steps():
    rising = [11.1, 11.6, 12.1, 12.5, 13.0, 13.3, 13.6, 13.8]
    assert fit.falling_steps(rising) == 0
    assert fit.falling_steps(rising[::-1]) == 7
    assert fit.falling_steps([11.1, 11.6, 12.1, 12.5, 11.9, 12.3, 12.6, 12.9]) == 1
    assert fit.falling_steps([11.1, 11.6, 11.6, 12.5, 13.0, 13.3, 13.6, 13.8]) == 1


# The Verilog-A model against its equations

def test_verilog_a_matches_its_equations(tmp_path):
    osdi = tmp_path / "dincap.osdi"
    subprocess.run(["openvaf", str(fit.VERILOG_A), "-o", str(osdi)], check=True, capture_output=True)
    params = KNOWN | {"t_en": 20e-9}
    (tmp_path / fit.INCLUDE).write_text(fit.model_card(params))
    deck = f"""* model against its equations
.include {tmp_path / fit.INCLUDE}
vdd vdd 0 dc 1.2 ac 1
vhigh high 0 1.2
vlow low 0 0
ndut vdd 0 high low low low low high vdd atest {fit.MODEL_NAME}
ratest atest 0 1meg
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
set numdgt=10
ac dec 10 1meg 1g
let y_re = real(-i(vdd))
let y_im = imag(-i(vdd))
wrdata {tmp_path / 'y.txt'} y_re y_im
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    columns = fit.read_table(tmp_path / "y.txt")
    simulated = fit.complex_column(columns, "y")
    assert simulated == pytest.approx(fit.admittance(params, columns["frequency"], code=4), rel=1e-6)


def test_verilog_a_test_mode_matches_its_equations(tmp_path):
    # ATEST against TIN is minus the test-mode G through the T-gate into the pad
    osdi = tmp_path / "dincap.osdi"
    subprocess.run(["openvaf", str(fit.VERILOG_A), "-o", str(osdi)], check=True, capture_output=True)
    params = KNOWN | {"t_en": 20e-9}
    (tmp_path / fit.INCLUDE).write_text(fit.model_card(params))
    deck = f"""* model in test mode against its equations
.include {tmp_path / fit.INCLUDE}
vdd vdd 0 dc 1.2
vtin tin 0 dc 1.2 ac 1
vhigh high 0 1.2
vlow low 0 0
ndut vdd 0 high high low low low high tin atest {fit.MODEL_NAME}
cpad atest 0 2p
rpad atest 0 1meg
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
set numdgt=10
ac dec 10 1meg 100meg
let t_re = real(v(atest))
let t_im = imag(v(atest))
wrdata {tmp_path / 't.txt'} t_re t_im
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    columns = fit.read_table(tmp_path / "t.txt")
    freq = columns["frequency"]
    pad = 1 / (1e-6 + 2j * np.pi * freq * 2e-12)
    expected = -fit.loop_gain(params, freq, code=4, test=True) * pad / (pad + params["r_test"])
    assert fit.complex_column(columns, "t") == pytest.approx(expected, rel=1e-4)
