"""Production trim of the Dincap amplifier gain."""

from .pick import TARGET_GAIN, checked_gains, pick_code
from .sequence import CODES, TONE_HZ, code_gains, read_columns, signed_gain
from .tone import tone

__all__ = ["CODES", "TARGET_GAIN", "TONE_HZ", "checked_gains", "code_gains", "pick_code", "read_columns", "signed_gain", "tone"]
