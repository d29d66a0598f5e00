"""Choice of the trim code from the measured gains and the die's MIM reading."""

import math
import numbers
from collections.abc import Mapping

from .sequence import CODES

# Target
#
# Ceff = CPAR_PF + CMOS_PF + m * CL_PF * (1 + G), where G is the amplifier's in-use gain, m the die's
# MIM ratio and the test-mode reading is proportional to G. Only CL follows the MIM reading, since
# Cmos is a MOS gate capacitance. TARGET_GAIN is the size of the test-mode
# reading at 10 MHz, 27 C and 1.2 V that gives TARGET_CEFF_PF at 50 MHz on the typical die (m = 1),
# so a die with ratio m needs
#     1 + G(m) = (TARGET_CEFF_PF - CPAR_PF - CMOS_PF) / (m * CL_PF)
# and its target is TARGET_GAIN * G(m) / G(1). The readings may be inverted or not, so the target
# is a magnitude.
#
# These three are the constants to take again from the extracted core at tt whenever the circuit
# changes. Run `signoff sim -j 2 signoff/dincap.toml trim codes --corner tt --samples 0 --at vdd=1.2
# --at temp=27` and fit a straight line through the codes bench's Ceff at 50 MHz against the trim
# bench's |gain_codeN| over the eight codes. TARGET_GAIN is the line's |g| at TARGET_CEFF_PF. Its
# intercept is CPAR_PF + CMOS_PF + CL_PF, and CMOS_PF is the model bench's fit_c_mos at tt
# (`signoff sim -j 2 signoff/dincap.toml model --corner tt`), so CPAR_PF is what is left.
#
# Taken at commit 64cb305, on the gain stage of the hybrid port with the test tone on C2's lower
# plate, the core extracted. The trim bench's readings at tt are 1.2579 (code 0) to 2.663 (code 7),
# and the line through the eight codes is 7.5834 pF + 2.2076 pF * |g| within 0.028 pF, so 12.0 pF
# lies at |g| = 2.0007, between codes 3 (1.991, 11.988 pF) and 4 (2.1858, 12.413 pF). The model
# bench's fit_c_mos at tt is 4.9487 pF at the same commit, so Cpar is 7.5834 - 2.0042 - 4.9487 =
# 0.6304 pF. The line's slope over CL (1.10) is the in-use gain at 50 MHz over the reading at
# 10 MHz, which is about 1.01 at 10 MHz (reading bench).
TARGET_GAIN = 2.0007
TARGET_CEFF_PF = 12.0
CPAR_PF = 0.6304
CMOS_PF = 4.9487

# A reading further than this factor from the target is a dead or saturated output, not a gain
PLAUSIBLE_FACTOR = 10

# MIM reading
#
# The test structure is a cap_cmim drawn like CL (36.5 x 36.5 um), read at 27 C. Its reading over
# MIM_TYPICAL_PF, its value at tt (2.004215 pF in the trim bench's MIM deck, `signoff sim
# signoff/dincap.toml trim --corner tt --samples 0` at commit d7e4fdc), is the die's MIM ratio m.
# The kit's MIM corners are +-10%, so a ratio outside MIM_RANGE is a broken structure or a wrong
# value. The trim is budgeted for a 2% reading error. CL_PF is the load's typical value.
MIM_SIDE_UM = 36.5
MIM_TYPICAL_PF = 2.0042
MIM_RANGE = (0.7, 1.3)
MIM_READING_ERROR = 0.02
CL_PF = MIM_TYPICAL_PF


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
    """The size of the test-mode reading that gives TARGET_CEFF_PF on a die whose MIM ratio is mim."""
    mim = checked_mim(mim)
    active = TARGET_CEFF_PF - CPAR_PF - CMOS_PF
    typical_gain = active / CL_PF - 1
    if not typical_gain > 0:
        raise ValueError(f"Cpar {CPAR_PF:g} pF and Cmos {CMOS_PF:g} pF leave no gain for {TARGET_CEFF_PF:g} pF")
    die_gain = active / (mim * CL_PF) - 1
    if not die_gain > 0:
        raise ValueError(f"a die with MIM ratio {mim:.4g} reaches {TARGET_CEFF_PF:g} pF with no gain")
    return TARGET_GAIN * die_gain / typical_gain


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
    """The code whose reading is nearest the target in size. On an exact tie the lower code wins.

    Every code's reading must have one sign, either inverted or not, and the target is a size."""
    gains = checked_gains(gains)
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target) or target <= 0:
        raise ValueError(f"the target must be a positive size, not {target!r}")
    signs = {math.copysign(1, gain) for gain in gains}
    if len(signs) != 1:
        codes = ", ".join(f"{code}: {gain:.4g}" for code, gain in enumerate(gains))
        raise ValueError(f"the readings change sign from code to code ({codes})")
    sizes = [abs(gain) for gain in gains]
    for code, size in enumerate(sizes):
        if not 1 / PLAUSIBLE_FACTOR < size / target < PLAUSIBLE_FACTOR:
            raise ValueError(f"the gain of code {code} is {gains[code]:.4g}, implausible for a target of {target:.4g}")
    return min(range(CODES), key=lambda code: (abs(sizes[code] - target), code))


def reading_codes(gains, mim):
    """The codes picked with the MIM reading as taken, and taken MIM_READING_ERROR high and low."""
    factors = {"as_read": 1.0, "high": 1 + MIM_READING_ERROR, "low": 1 - MIM_READING_ERROR}
    return {reading: pick_code(gains, target_gain(mim * factor)) for reading, factor in factors.items()}
