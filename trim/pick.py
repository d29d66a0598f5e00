"""Choice of the trim code from the measured gains and the die's MIM reading."""

import math
import numbers
from collections.abc import Mapping

from .sequence import CODES

# Test-mode gain at 10 MHz, 27 C and 1.2 V that gives Ceff = 12.0 pF at 50 MHz at the typical corner.
# The output is inverted, so the gain is negative. Taken from the extracted core of the four-high
# gain stage at tt, commit 503ec6b (`signoff sim -j 4 signoff/dincap.toml trim codes --corner tt
# --samples 0 --at vdd=1.2 --at temp=27`): the trim bench read -4.924 at code 1 and -5.171 at code 2,
# the codes bench 11.879 and 12.363 pF for them, and 12.0 pF interpolates to -4.985.
TARGET_GAIN = -4.985
TARGET_CEFF_PF = 12.0

# A reading further than this factor from the target is a dead or saturated output, not a gain
PLAUSIBLE_FACTOR = 10

# MIM reading
#
# The test structure is a cap_cmim drawn like CL (36.5 x 36.5 um), read at 27 C. Its reading over
# MIM_TYPICAL_PF, its value at tt (2.004215 pF in the trim bench's MIM deck, `signoff sim
# signoff/dincap.toml trim --corner tt --samples 0` at commit d7e4fdc), is the die's MIM ratio m.
# The kit's MIM corners are +-10%, so a ratio outside MIM_RANGE is a broken structure or a wrong
# value. The trim is budgeted for a 2% reading error.
MIM_SIDE_UM = 36.5
MIM_TYPICAL_PF = 2.0042
MIM_RANGE = (0.7, 1.3)
MIM_READING_ERROR = 0.02

# Target against the MIM
#
# Ceff = CPAR_PF + m * CL_PF * (1 + G), where G is the amplifier's gain and the test-mode gain is
# proportional to it. TARGET_GAIN gives TARGET_CEFF_PF at m = 1, so a die with ratio m needs
#     1 + G(m) = (TARGET_CEFF_PF - CPAR_PF) / (m * CL_PF)
# and its target gain is TARGET_GAIN * G(m) / G(1). CL_PF is the load's typical value. CPAR_PF
# comes from the same two runs: a straight line through Ceff at 50 MHz (codes bench) against the
# test-mode gain (trim bench) of the eight codes is Ceff = 2.278 pF + 1.9498 pF * |g| within
# 0.006 pF, and its intercept is CPAR_PF + CL_PF.
# When the gain stage changes, TARGET_GAIN is the constant to take again. The target at m = 0.9
# moves by only 0.05% for 0.1 pF of CPAR_PF.
CL_PF = MIM_TYPICAL_PF
CPAR_PF = 0.27


def checked_mim(ratio):
    """The MIM ratio m as a float, or ValueError for a missing, garbled or implausible one."""
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real):
        raise ValueError(f"the MIM reading is not a number: {ratio!r}")
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"the MIM reading is {ratio}")
    low, high = MIM_RANGE
    if not low <= ratio <= high:
        raise ValueError(f"the MIM reading is {ratio:.4g} of its typical value, outside {low:g} to {high:g}")
    return float(ratio)


def mim_ratio(capacitance_pf):
    """The MIM ratio m from the test structure's capacitance at 27 C."""
    if isinstance(capacitance_pf, bool) or not isinstance(capacitance_pf, numbers.Real):
        raise ValueError(f"the MIM structure's capacitance is not a number: {capacitance_pf!r}")
    return checked_mim(capacitance_pf / MIM_TYPICAL_PF)


def target_gain(mim):
    """The test-mode gain that gives TARGET_CEFF_PF on a die whose MIM ratio is mim."""
    mim = checked_mim(mim)
    load_gain = (TARGET_CEFF_PF - CPAR_PF) / CL_PF
    return TARGET_GAIN * (load_gain / mim - 1) / (load_gain - 1)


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


def pick_code(gains, target):
    """The code whose gain is nearest the target. On an exact tie the lower code wins."""
    gains = checked_gains(gains)
    for code, gain in enumerate(gains):
        if gain * target <= 0:
            raise ValueError(f"the gain of code {code} is {gain:.4g}, of the wrong sign for a target of {target:.4g}")
        if not 1 / PLAUSIBLE_FACTOR < gain / target < PLAUSIBLE_FACTOR:
            raise ValueError(f"the gain of code {code} is {gain:.4g}, implausible for a target of {target:.4g}")
    return min(range(CODES), key=lambda code: (abs(gains[code] - target), code))


def reading_codes(gains, mim):
    """The codes picked with the MIM reading as taken, and taken MIM_READING_ERROR high and low."""
    factors = {"as_read": 1.0, "high": 1 + MIM_READING_ERROR, "low": 1 - MIM_READING_ERROR}
    return {reading: pick_code(gains, target_gain(mim * factor)) for reading, factor in factors.items()}
