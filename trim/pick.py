"""Choice of the trim code from the measured gains."""

import math
import numbers
from collections.abc import Mapping

from .sequence import CODES

# Test-mode gain at 10 MHz, 27 C and 1.2 V that gives Ceff = 12.0 pF at 50 MHz at the typical corner.
# The output is inverted, so the gain is negative. Taken from the extracted core at tt: the trim
# bench of the CI run of commit b1f6a28 read -4.847 at code 2 and -5.052 at code 3, the codes bench
# (make plots at commit 28ba830) gave 11.601 and 11.99 pF for them, and 12.0 pF interpolates to -5.057.
TARGET_GAIN = -5.057

# A reading further than this factor from the target is a dead or saturated output, not a gain
PLAUSIBLE_FACTOR = 10


def checked_gains(gains):
    """The gains as a list indexed by code. A mapping from code to gain may come in any order."""
    if isinstance(gains, Mapping):
        if set(gains) != set(range(CODES)) or len(gains) != CODES:
            raise ValueError(f"expected a gain for each code 0 to {CODES - 1}, got codes {sorted(gains, key=str)}")
        gains = [gains[code] for code in range(CODES)]
    else:
        gains = list(gains)
        if len(gains) != CODES:
            raise ValueError(f"expected {CODES} gains, got {len(gains)}")

    for code, gain in enumerate(gains):
        if isinstance(gain, bool) or not isinstance(gain, numbers.Real):
            raise ValueError(f"the gain of code {code} is not a number: {gain!r}")
        if not math.isfinite(gain):
            raise ValueError(f"the gain of code {code} is {gain}")
    return [float(gain) for gain in gains]


def pick_code(gains, target=TARGET_GAIN):
    """The code whose gain is nearest the target. On an exact tie the lower code wins."""
    gains = checked_gains(gains)
    for code, gain in enumerate(gains):
        if gain * target <= 0:
            raise ValueError(f"the gain of code {code} is {gain:.4g}, of the wrong sign for a target of {target:.4g}")
        if not 1 / PLAUSIBLE_FACTOR < gain / target < PLAUSIBLE_FACTOR:
            raise ValueError(f"the gain of code {code} is {gain:.4g}, implausible for a target of {target:.4g}")
    return min(range(CODES), key=lambda code: (abs(gains[code] - target), code))
