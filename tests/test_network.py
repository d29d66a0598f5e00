import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import network  # noqa: E402

R, L, C0 = 5.0, 680e-9, 10e-12
FREQ = np.logspace(6, 9, 61)


def direct_impedance(freq, admittance):
    """Port impedance by plain circuit algebra: R + jwL from the ideal source, C0 and the macro at the port."""
    omega = 2 * np.pi * freq
    return 1 / (1j * omega * C0 + admittance + 1 / (R + 1j * omega * L))


def test_network_values_of_the_ac_bench():
    assert network.network_values(ROOT / "benches" / "ac.sp") == pytest.approx((5.0, 680e-9, 10e-12))


def test_network_values_missing_line_fails(tmp_path):
    deck = tmp_path / "ac.sp"
    deck.write_text("* no network\nRSA supa na 5\nC0A porta 0 10p\n")
    with pytest.raises(ValueError, match="LSA"):
        network.network_values(deck)


def test_ideal_capacitor_gives_the_textbook_transfer():
    # 12 pF: the transfer is the ratio of the port impedance with and without it
    omega = 2 * np.pi * FREQ
    transfer = network.decoupling_transfer(FREQ, np.full(FREQ.shape, 12e-12), R, L, C0)
    expected = direct_impedance(FREQ, 1j * omega * 12e-12) / direct_impedance(FREQ, 0)
    assert transfer == pytest.approx(expected, rel=1e-12)
    # at DC it is 1, and the series resonance moves from 61 to 40 MHz
    assert network.decoupling_transfer([1.0], [12e-12], R, L, C0)[0] == pytest.approx(1, abs=1e-6)
    peak = FREQ[np.argmax(np.abs(direct_impedance(FREQ, 1j * omega * 12e-12)))]
    assert peak == pytest.approx(1 / (2 * np.pi * np.sqrt(L * 22e-12)), rel=0.06)


def test_ideal_capacitor_has_no_transfer_error():
    admittance = 2j * np.pi * FREQ * 12e-12
    assert network.transfer_error_pct(FREQ, admittance, direct_impedance(FREQ, admittance), R, L, C0) < 1e-9


def test_lossy_macro_has_no_transfer_error():
    admittance = 2j * np.pi * FREQ * 12e-12 + 2e-3
    assert network.transfer_error_pct(FREQ, admittance, direct_impedance(FREQ, admittance), R, L, C0) < 1e-9


def test_doubled_cd_fails():
    admittance = 2j * np.pi * FREQ * 12e-12
    error = network.transfer_error_pct(FREQ, 2 * admittance, direct_impedance(FREQ, admittance), R, L, C0)
    assert error > 10


def test_cd_sign_error_fails():
    admittance = 2j * np.pi * FREQ * 12e-12 + 2e-3
    error = network.transfer_error_pct(FREQ, np.conj(admittance), direct_impedance(FREQ, admittance), R, L, C0)
    assert error > 10
    error = network.transfer_error_pct(FREQ, -admittance, direct_impedance(FREQ, admittance), R, L, C0)
    assert error > 10


@pytest.mark.parametrize("case", ["empty", "short", "nan", "zero frequency"])
def test_missing_or_garbled_input_fails(case):
    admittance = 2j * np.pi * FREQ * 12e-12
    impedance = direct_impedance(FREQ, admittance)
    freq = FREQ.copy()
    if case == "empty":
        freq, admittance, impedance = [], [], []
    elif case == "short":
        impedance = impedance[:-1]
    elif case == "nan":
        impedance[10] = np.nan
    else:
        freq[0] = 0
    with pytest.raises(ValueError):
        network.transfer_error_pct(freq, admittance, impedance, R, L, C0)


def test_ceff_at_interpolates_on_log_frequency():
    admittance = 2j * np.pi * FREQ * (10e-12 + 2e-12 * np.log10(FREQ / 1e6))
    assert network.ceff_at(FREQ, admittance, 50e6) == pytest.approx(10e-12 + 2e-12 * np.log10(50), rel=1e-9)


def test_ceff_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        network.ceff_at(FREQ, 2j * np.pi * FREQ * 12e-12, 2e9)
