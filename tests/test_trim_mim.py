"""The trim target against the die's MIM reading, and the trim bench's use of it."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import trim  # noqa: E402
from fake_ngspice import fake_ngspice  # noqa: E402
from trim import pick  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Constants of a hybrid port for the hand-worked cases, so that they hold when the measured
# constants are taken again: 12.0 = 0.3 + 5.0 + 2.0 * (1 + 2.35), with a reading of 2.5 at G = 2.35
HYBRID = {"TARGET_GAIN": 2.5, "CPAR_PF": 0.3, "CMOS_PF": 5.0, "CL_PF": 2.0}

# Test-mode readings of the eight codes, about 7.5% of G a step
HYBRID_GAINS = [-1.95, -2.10, -2.26, -2.43, -2.61, -2.81, -3.02, -3.25]


@pytest.fixture
def hybrid(monkeypatch):
    for name, value in HYBRID.items():
        monkeypatch.setattr(pick, name, value)


def ceff_pf(mim, reading):
    """Ceff of a die with MIM ratio mim and a test-mode reading of this size, by the equation that the
    target assumes: Cpar and Cmos fixed, CL scaled by m, G proportional to the reading."""
    typical_gain = (pick.TARGET_CEFF_PF - pick.CPAR_PF - pick.CMOS_PF) / pick.CL_PF - 1
    amplifier_gain = typical_gain * reading / pick.TARGET_GAIN
    return pick.CPAR_PF + pick.CMOS_PF + mim * pick.CL_PF * (1 + amplifier_gain)


# Target equation

def test_typical_mim_gives_the_typical_target():
    assert trim.target_gain(1.0) == pytest.approx(pick.TARGET_GAIN, rel=1e-12)


def test_small_mim_by_hand(hybrid):
    # 12.0 - 0.3 - 5.0 = 6.7 pF rides on CL. At m = 1, 1 + G = 6.7 / 2.0 = 3.35, so G = 2.35. At m = 0.9,
    # 1 + G = 6.7 / 1.8 = 3.722222, so G = 2.722222 and the target is 2.5 * 2.722222 / 2.35 = 2.895981.
    # Cmos scaled with m would give 3.191, Cmos left out 2.835, and a doubled reading 5.79.
    assert trim.target_gain(0.9) == pytest.approx(2.895981, rel=2e-6)


def test_large_mim_by_hand(hybrid):
    # At m = 1.1, 1 + G = 6.7 / 2.2 = 3.045455, so the target is 2.5 * 2.045455 / 2.35 = 2.176015
    assert trim.target_gain(1.1) == pytest.approx(2.176015, rel=2e-6)


@pytest.mark.parametrize("mim", [0.72, 0.9, 0.98, 1.0, 1.02, 1.1, 1.28])
def test_target_gives_the_target_ceff(hybrid, mim):
    assert ceff_pf(mim, trim.target_gain(mim)) == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("mim", [0.72, 0.9, 0.98, 1.0, 1.02, 1.1, 1.28])
def test_measured_constants_give_the_target_ceff(mim):
    assert ceff_pf(mim, trim.target_gain(mim)) == pytest.approx(12.0, rel=1e-9)


def test_target_is_not_scaled_by_m_alone(hybrid):
    # Scaling the reading by 1/m would also leave the typical target at m = 1, and misses by 6% at m = 0.9
    assert trim.target_gain(0.9) != pytest.approx(trim.TARGET_GAIN / 0.9, rel=0.01)


def test_cmos_does_not_follow_the_mim(hybrid, monkeypatch):
    # With all of Cpar in Cmos the target is the same; Cmos is fixed like Cpar
    same = trim.target_gain(0.9)
    monkeypatch.setattr(pick, "CPAR_PF", 0.0)
    monkeypatch.setattr(pick, "CMOS_PF", 5.3)
    assert trim.target_gain(0.9) == pytest.approx(same, rel=1e-12)


def test_passive_part_above_the_target_fails(hybrid, monkeypatch):
    # Cpar + Cmos + CL above 12 pF leaves the amplifier nothing to do at m = 1
    monkeypatch.setattr(pick, "CMOS_PF", 9.8)
    with pytest.raises(ValueError, match="no gain"):
        trim.target_gain(1.0)


def test_constants_are_the_typical_load():
    assert pick.CL_PF == pytest.approx(2.0042, rel=1e-4)
    assert pick.MIM_SIDE_UM == 36.5
    assert 0 < pick.CPAR_PF < 2
    assert 4.0 < pick.CMOS_PF < 6.0
    assert pick.TARGET_GAIN > 0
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

@pytest.mark.parametrize("mim, code", [(1.0, 3), (0.9, 5), (0.95, 4), (1.1, 1)])
def test_pick_with_mim_in_both_orders(hybrid, mim, code):
    # targets 2.500, 2.896, 2.688 and 2.176
    for gains in (HYBRID_GAINS, [-gain for gain in HYBRID_GAINS]):
        assert trim.pick_code(gains, trim.target_gain(mim)) == code
        assert trim.pick_code(gains[::-1], trim.target_gain(mim)) == 7 - code


def test_reading_codes_move_against_the_reading(hybrid):
    # At m = 0.98 the target is 2.573, nearest code 4. Read 2% high it is 2.501, nearest code 3,
    # and read 2% low 2.647, still nearest code 4.
    assert trim.reading_codes(HYBRID_GAINS, 0.98) == {"as_read": 4, "high": 3, "low": 4}
    assert trim.reading_codes(HYBRID_GAINS[::-1], 0.98) == {"as_read": 3, "high": 4, "low": 3}


def test_reading_codes_reject_a_bad_reading():
    with pytest.raises(ValueError):
        trim.reading_codes(HYBRID_GAINS, math.nan)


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
