"""The test-mode trim sequence: one transient steps TRIM through every code."""

import math
from pathlib import Path

import numpy as np

from .tone import tone

TONE_HZ = 10e6
CODES = 8

# An opening slot brings the macro out of reset into test mode. Each code then gets one slot of
# whole tone periods. Within a slot the logic loads TRIM and raises CHG together, releases CHG
# on a tone zero crossing, and the gain is read over the last whole periods.
OPENING_S = 600e-9
SLOT_S = 1.6e-6
CHARGE_DELAY_S = 40e-9
CHARGE_S = 160e-9
WINDOW_DELAY_S = 500e-9
WINDOW_PERIODS = 10

SEQUENCE_S = OPENING_S + CODES * SLOT_S

# Below this the tone is taken as absent, and the ratio would be noise over noise
MIN_TONE_V = 1e-4

# The output must lie within 60 degrees of inverted (or of in phase) for its sign to mean anything
MIN_SIGN_COSINE = 0.5


def slot_start(code):
    return OPENING_S + code * SLOT_S


def window_start(code):
    return slot_start(code) + WINDOW_DELAY_S


def signed_gain(output, stimulus):
    """Gain as an amplitude ratio with the sign of the phase: negative for an inverted output."""
    if abs(stimulus) < MIN_TONE_V:
        raise ValueError(f"the stimulus tone is {abs(stimulus):.3g} V, too small to read a gain from")
    ratio = output / stimulus
    cosine = ratio.real / abs(ratio) if ratio else 0.0
    if abs(cosine) < MIN_SIGN_COSINE:
        raise ValueError(f"the output is {math.degrees(math.atan2(ratio.imag, ratio.real)):.0f} degrees from the "
                         "stimulus, neither in phase nor inverted")
    return math.copysign(abs(ratio), cosine)


def code_gains(times, stimulus, output):
    """Signed gain of every trim code, read from one transient of the whole sequence."""
    gains = []
    for code in range(CODES):
        start = window_start(code)
        gains.append(signed_gain(tone(times, output, TONE_HZ, start, WINDOW_PERIODS),
                                 tone(times, stimulus, TONE_HZ, start, WINDOW_PERIODS)))
    return gains


def read_columns(path):
    """Columns of a whitespace table with a header line of names, as ngspice's wrdata writes it."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has a row whose length differs from its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    return {name.lower(): table[:, index] for index, name in enumerate(names)}
