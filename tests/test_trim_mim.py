"""The trim target against the die's MIM reading, and the trim bench's use of it."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import trim  # noqa: E402
from fake_ngspice import fake_ngspice  # noqa: E402
from trim import pick  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Gains of the eight codes at tt, extracted core of the four-high gain stage (trim bench at 27 C, 1.2 V,
# commit 503ec6b)
TT_GAINS = [-4.6418, -4.9237, -5.1705, -5.387, -5.6674, -5.8322, -5.982, -6.118]


def ceff_pf(mim, gain):
    """Ceff of a die with MIM ratio mim and test-mode gain gain, by the model that the target assumes."""
    load_gain = (pick.TARGET_CEFF_PF - pick.CPAR_PF) / pick.CL_PF
    amplifier_gain = (load_gain - 1) * gain / pick.TARGET_GAIN
    return pick.CPAR_PF + mim * pick.CL_PF * (1 + amplifier_gain)


# Target equation

def test_typical_mim_gives_the_old_target():
    assert trim.target_gain(1.0) == pytest.approx(-4.985, rel=1e-12)


def test_small_mim_by_hand():
    # (12.0 - 0.27) / 2.0042 = 5.852709 is 1 + G at m = 1. At m = 0.9 it is 6.503010, so G rises by
    # 5.503010 / 4.852709 = 1.134008 and the target is -4.985 * 1.134008 = -5.65303.
    assert trim.target_gain(0.9) == pytest.approx(-5.65303, rel=2e-5)


def test_large_mim_lowers_the_target():
    # At m = 1.1, 1 + G = 5.320645, so the target is -4.985 * 4.320645 / 4.852709 = -4.43843
    assert trim.target_gain(1.1) == pytest.approx(-4.43843, rel=2e-5)


@pytest.mark.parametrize("mim", [0.72, 0.9, 0.98, 1.0, 1.02, 1.1, 1.28])
def test_target_gives_the_target_ceff(mim):
    assert ceff_pf(mim, trim.target_gain(mim)) == pytest.approx(12.0, rel=1e-9)


def test_target_is_not_scaled_by_m_alone():
    # Scaling the gain by 1/m would also leave the old target at m = 1, and misses by 2% at m = 0.9
    assert trim.target_gain(0.9) != pytest.approx(trim.TARGET_GAIN / 0.9, rel=0.01)


def test_constants_are_the_typical_load():
    assert pick.CL_PF == pytest.approx(2.0042, rel=1e-4)
    assert pick.MIM_SIDE_UM == 36.5
    assert 0 < pick.CPAR_PF < 2
    assert pick.MIM_READING_ERROR == 0.02


# MIM reading

@pytest.mark.parametrize("bad", [None, "1.0", "garbled", True, [1.0], complex(1, 0)])
def test_mim_rejects_non_numeric(bad):
    with pytest.raises(ValueError, match="not a number"):
        trim.target_gain(bad)
    with pytest.raises(ValueError, match="not a number"):
        trim.mim_ratio(bad)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, -1.0, 0.0])
def test_mim_rejects_non_finite_negative_and_zero(bad):
    with pytest.raises(ValueError, match="MIM reading is"):
        trim.target_gain(bad)
    with pytest.raises(ValueError, match="MIM reading is"):
        trim.mim_ratio(bad)


@pytest.mark.parametrize("bad", [0.5, 0.69, 1.31, 2.0])
def test_mim_rejects_implausible_ratio(bad):
    with pytest.raises(ValueError, match="outside 0.7 to 1.3"):
        trim.target_gain(bad)


def test_mim_ratio_from_the_structure():
    assert trim.mim_ratio(0.9 * 2.0042) == pytest.approx(0.9, rel=1e-4)
    assert trim.mim_ratio(2.0042) == pytest.approx(1.0, rel=1e-4)
    # a reading in farads, or of a structure a quarter the size, is not a MIM corner
    for bad in (2.0042e-12, 2.0042 / 4):
        with pytest.raises(ValueError, match="outside"):
            trim.mim_ratio(bad)


# Pick with a scaled target

@pytest.mark.parametrize("mim, code", [(1.0, 1), (0.9, 4), (0.95, 3), (1.1, 0)])
def test_pick_with_mim_in_both_orders(mim, code):
    # targets -4.985, -5.653, -5.301 and -4.438
    assert trim.pick_code(TT_GAINS, trim.target_gain(mim)) == code
    assert trim.pick_code(TT_GAINS[::-1], trim.target_gain(mim)) == 7 - code


def test_reading_codes_move_against_the_reading():
    # At m = 0.98 the target is -5.108, nearest code 2. Read 2% high it is -4.987, nearest code 1,
    # and read 2% low -5.233, still nearest code 2.
    assert trim.reading_codes(TT_GAINS, 0.98) == {"as_read": 2, "high": 1, "low": 2}
    assert trim.reading_codes(TT_GAINS[::-1], 0.98) == {"as_read": 5, "high": 6, "low": 5}


def test_reading_codes_reject_a_bad_reading():
    with pytest.raises(ValueError):
        trim.reading_codes(TT_GAINS, math.nan)


# Bench figures

CEFF = {2: 11.60, 3: 11.99, 4: 12.49}


def test_figures_take_the_worse_reading_in_both_orders():
    low_first = bench.figures(CEFF, {"as_read": 3, "high": 2, "low": 4})
    high_first = bench.figures(CEFF, {"as_read": 3, "high": 4, "low": 2})
    for figures in (low_first, high_first):
        assert figures["ceff50_trimmed_pf"] == 11.99
        assert figures["ceff50_untrimmed_pf"] == 12.49
        assert figures["ceff50_trimmed_mim_least_pf"] == 11.60
        assert figures["ceff50_trimmed_mim_most_pf"] == 12.49
    assert (low_first["ceff50_trimmed_mim_high_pf"], low_first["ceff50_trimmed_mim_low_pf"]) == (11.60, 12.49)
    assert (high_first["ceff50_trimmed_mim_high_pf"], high_first["ceff50_trimmed_mim_low_pf"]) == (12.49, 11.60)


def test_ac_runs_once_a_code_starting_untrimmed():
    assert bench.ac_codes({"as_read": 3, "high": 2, "low": 3}) == [4, 2, 3]
    assert bench.ac_codes({"as_read": 4, "high": 4, "low": 5}) == [4, 5]
    deck = bench.ac_deck("/root", "/run/header.spice", "/run/cells.spice", 1.2, 27, [4, 2, 3])
    assert deck.count("ac lin 1 5e+07 5e+07") == 3
    assert deck.count("print ceff50_pf") == 3
    # code 4 is TRIM2 alone, code 2 TRIM1 alone and code 3 TRIM0 and TRIM1
    before = deck.split("ac lin")[:3]
    assert before[0].endswith("alter vtrim0 dc = 0\nalter vtrim1 dc = 0\nalter vtrim2 dc = 1.2\n")
    assert before[1].endswith("alter vtrim0 dc = 0\nalter vtrim1 dc = 1.2\nalter vtrim2 dc = 0\n")
    assert before[2].endswith("alter vtrim0 dc = 1.2\nalter vtrim1 dc = 1.2\nalter vtrim2 dc = 0\n")


def test_mim_deck_reads_the_structure_at_27c():
    deck = bench.mim_deck("/run/header.spice")
    assert ".include /run/header.spice" in deck
    assert "cap_cmim w=36.5u l=36.5u" in deck
    assert "option temp=27" in deck


# Bench failure on the MIM reading



def test_mim_reading_of_a_good_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "mim_pf = 1.803780000e+00\n")
    capacitance, mim = bench.mim_reading(tmp_path, "/run/header.spice")
    assert capacitance == pytest.approx(1.80378)
    assert mim == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize("log, status", [("", 0), ("mim_pf = nan\n", 0), ("mim_pf = garbled\n", 0),
                                         ("mim_pf = -2.0\n", 0), ("mim_pf = 0\n", 0), ("mim_pf = 2.004e-12\n", 0),
                                         ("mim_pf = 2.0042\n", 1), ("Error: unknown subckt: xmim\n", 0)])
def test_mim_reading_fails_the_run(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status=status)
    with pytest.raises(SystemExit, match="MIM reading"):
        bench.mim_reading(tmp_path, "/run/header.spice")
