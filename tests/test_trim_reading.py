"""The trim bench's in-use gain at the picked code, and its ratio to the test-mode reading."""

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from fake_ngspice import fake_ngspice  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# Ratio

def test_ratio_known_answer():
    # |2.35 at 3.4 degrees| over 2.42 is 0.971074, whichever sign the reading has
    use = 2.35 * complex(math.cos(math.radians(3.4)), math.sin(math.radians(3.4)))
    assert bench.reading_ratio(use, -2.42) == pytest.approx(0.971074, rel=1e-6)
    assert bench.reading_ratio(use, 2.42) == pytest.approx(0.971074, rel=1e-6)
    assert bench.reading_ratio(use, -4.84) == pytest.approx(0.485537, rel=1e-6)


@pytest.mark.parametrize("use", [-2.35, -2.35 + 0.3j, 2.35j, 1 - 2j, 0j, complex(math.nan, 0), complex(2.35, math.inf),
                                 None, "2.35", True])
def test_ratio_rejects_an_in_use_gain_not_against_the_supply(use):
    with pytest.raises(ValueError, match="in-use gain"):
        bench.reading_ratio(use, -2.42)


@pytest.mark.parametrize("reading", [0.0, math.nan, -math.inf, None, "-2.42", 2.42j, False])
def test_ratio_rejects_a_missing_or_garbled_reading(reading):
    with pytest.raises(ValueError, match="test-mode reading"):
        bench.reading_ratio(2.35 + 0.1j, reading)


# Deck of the in-use run

def element_names(deck):
    return [line.split()[0] for line in deck.split(".control")[0].splitlines()
            if line and line[0].isalpha() and not line.startswith(".")]


def test_use_deck_reads_out_against_the_supply_at_the_tone():
    deck = bench.ac_deck("/root", "/run/header.spice", "/run/cells.spice", 1.2, 27, [2], use_gain=True)
    assert "option temp=27" in deck
    assert "ac lin 1 1e+07 1e+07" in deck
    assert "let use_gain = -v(xdut.out)/(v(vdd)-v(vss))" in deck
    assert deck.count("print use_gain_re use_gain_im") == 1
    assert "alter vtrim0 dc = 0\nalter vtrim1 dc = 1.2\nalter vtrim2 dc = 0\n" in deck
    assert "ac lin 1 1e+07" not in bench.ac_deck("/root", "/run/header.spice", "/run/cells.spice", 1.2, 27, [2])


def test_use_deck_places_the_elements_as_the_other_decks():
    # The same order gives the macro the same mismatch draw from the run's seed
    use = bench.ac_deck("/root", "/run/header.spice", "/run/cells.spice", 1.2, 27, [5], use_gain=True)
    corner = bench.ac_deck("/root", "/run/header.spice", "/run/cells.spice", 1.08, -20, [4, 5])
    tran = bench.tran_deck("/root", "/run/header.spice", "/run/cells.spice")
    assert element_names(use) == element_names(corner)
    assert element_names(use)[-1] == element_names(tran)[-1] == "xdut"
    macro = [name for name in element_names(tran) if re.match(r"(?i)[vrc](sup|vss|tin|pad)|xdut", name)]
    assert macro == [name for name in element_names(use) if re.match(r"(?i)[vrc](sup|vss|tin|pad)|xdut", name)]


# In-use run's log

GOOD_LOG = """ceff50_pf = 1.234500000e+01
@vtrim0[dc] = 1.200000000e+00
@vtrim1[dc] = 1.200000000e+00
@vtrim2[dc] = 0.000000000e+00
@ven[dc] = 1.200000000e+00
use_gain_re = 2.345000000e+00
use_gain_im = 1.400000000e-01
"""


def test_use_gain_of_a_good_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    gain = bench.use_gain(tmp_path, "/root", "/run/header.spice", "/run/cells.spice", 3)
    assert gain == pytest.approx(2.345 + 0.14j)


@pytest.mark.parametrize("log, status", [
    ("", 0),
    (GOOD_LOG.replace("use_gain_im = 1.400000000e-01\n", ""), 0),
    (GOOD_LOG.replace("2.345000000e+00", "garbled"), 0),
    (GOOD_LOG.replace("2.345000000e+00", "nan"), 0),
    (GOOD_LOG + "use_gain_re = 2.3\n", 0),
    (GOOD_LOG, 1),
    (GOOD_LOG + "Error: no such vector xdut.out\n", 0),
])
def test_use_gain_fails_the_run(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status=status)
    with pytest.raises(SystemExit, match="in-use gain"):
        bench.use_gain(tmp_path, "/root", "/run/header.spice", "/run/cells.spice", 3)


def test_use_gain_at_another_code_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    with pytest.raises(SystemExit, match="not code 4"):
        bench.use_gain(tmp_path, "/root", "/run/header.spice", "/run/cells.spice", 4)


# The pick on a whole sequence

def sequence_columns(gains, step=0.5e-9):
    from trim import sequence
    times = np.arange(0, sequence.SEQUENCE_S + step, step)
    tone = 0.002 * np.sin(2 * math.pi * sequence.TONE_HZ * times)
    slot = np.clip(((times - sequence.OPENING_S) // sequence.SLOT_S).astype(int), 0, sequence.CODES - 1)
    return {"time": times, "v(tin)": 1.2 + tone, "v(atest)": 0.8 + np.array(gains)[slot] * tone}


def test_pick_on_a_live_sequence(tmp_path):
    gains = [-2.0 * 1.075 ** code for code in range(8)]
    read, picked = bench.pick(tmp_path, sequence_columns(gains), 1.0)
    assert read == pytest.approx(gains, rel=1e-3)
    assert picked["as_read"] == min(range(8), key=lambda code: abs(abs(gains[code]) - bench.trim.TARGET_GAIN))
    assert "trim_code = " in (tmp_path / bench.RESULT).read_text()


@pytest.mark.parametrize("gain", [-1e-3, 0.0])
def test_pick_on_a_dead_output_fails(tmp_path, gain):
    # a dead amplifier reads a gain far below the target, or no tone at all, and stops the run
    with pytest.raises(ValueError):
        bench.pick(tmp_path, sequence_columns([gain] * 8), 1.0)
