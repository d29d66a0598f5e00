"""Production trim of the Dincap amplifier gain."""

from .pick import (CMOS_PF, CPAR_PF, MIM_READING_ERROR, MIM_SIDE_UM, MIM_TYPICAL_PF, TARGET_GAIN, checked_gains,
                   checked_mim, mim_ratio, pick_code, reading_codes, target_gain)
from .sequence import CODES, TONE_HZ, code_gains, read_columns, signed_gain
from .tone import tone

__all__ = ["CMOS_PF", "CODES", "CPAR_PF", "MIM_READING_ERROR", "MIM_SIDE_UM", "MIM_TYPICAL_PF", "TARGET_GAIN", "TONE_HZ",
           "checked_gains", "checked_mim", "code_gains", "mim_ratio", "pick_code", "read_columns", "reading_codes",
           "signed_gain", "target_gain", "tone"]
