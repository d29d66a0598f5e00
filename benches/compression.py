"""Large-signal Ceff of the compression bench's tones over the small-signal Ceff at the same frequency."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.sequence import read_columns  # noqa: E402
from trim.tone import tone  # noqa: E402

# Tone timing of benches/compression.sp, in periods of the tone
RAMP_PERIODS = 4
SETTLE_PERIODS = 2
WINDOW_PERIODS = 4

# A port amplitude this far from the deck's drive means the bench did not run as written
AMPLITUDE_TOLERANCE = 0.05

# (figure, frequency in MHz, droop amplitude in mV)
TONES = [
    ("ceff20_ratio", 20, 30),
    ("ceff50_ratio", 50, 30),
    ("small20_ratio", 20, 1),
    ("small50_ratio", 50, 1),
]


def waveform_name(megahertz, millivolts):
    return f"tone_{megahertz}mhz_{millivolts}mv.txt"


def fundamental_ceff(times, port_voltage, port_current, frequency):
    """Ceff = Im(I/V)/omega from the port's own voltage and current fundamentals, and |V|."""
    start = (RAMP_PERIODS + SETTLE_PERIODS) / frequency
    voltage = tone(times, port_voltage, frequency, start, WINDOW_PERIODS)
    current = tone(times, port_current, frequency, start, WINDOW_PERIODS)
    if abs(voltage) == 0:
        raise ValueError("the port voltage holds no tone")
    return (current / voltage).imag / (2 * math.pi * frequency), abs(voltage)


def small_signal_ceff(table, frequency):
    """Ceff at frequency from the deck's AC table (columns hz and ceff)."""
    for name in ("hz", "ceff"):
        if name not in table:
            raise ValueError(f"the small-signal table has no column {name}")
    matches = [index for index, hz in enumerate(table["hz"]) if abs(hz - frequency) <= 1e-6 * frequency]
    if len(matches) != 1:
        raise ValueError(f"the small-signal table has no single row at {frequency:g} Hz")
    ceff = float(table["ceff"][matches[0]])
    if not (math.isfinite(ceff) and ceff > 0):
        raise ValueError(f"small-signal Ceff at {frequency:g} Hz is {ceff:g} F")
    return ceff


def ratios(folder):
    """Figures of one run folder, in print order."""
    folder = Path(folder)
    small = read_columns(folder / "small_signal.txt")
    figures = {}
    for figure, megahertz, millivolts in TONES:
        frequency = megahertz * 1e6
        table = read_columns(folder / waveform_name(megahertz, millivolts))
        for name in ("time", "v(port)", "i(vsense)"):
            if name not in table:
                raise ValueError(f"{waveform_name(megahertz, millivolts)} has no column {name}")
        ceff, amplitude = fundamental_ceff(table["time"], table["v(port)"], table["i(vsense)"], frequency)
        if abs(amplitude / (millivolts * 1e-3) - 1) > AMPLITUDE_TOLERANCE:
            raise ValueError(f"the {megahertz} MHz tone reached {amplitude * 1e3:.4g} mV at the port, "
                             f"not {millivolts} mV")
        reference = small_signal_ceff(small, frequency)
        figures[figure] = ceff / reference
        if millivolts == 30:
            figures[f"ceff{megahertz}_pf"] = ceff * 1e12
            figures[f"ceff{megahertz}_small_pf"] = reference * 1e12
            figures[f"droop{megahertz}_mv"] = amplitude * 1e3
    return figures


def main():
    try:
        figures = ratios(os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
