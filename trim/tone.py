"""Amplitude and phase of one tone in a sampled waveform."""

import math

import numpy as np

# Fewer samples per period than this and the trapezoid error reaches the size of a trim step.
MIN_SAMPLES_PER_PERIOD = 16


def tone(times, values, frequency, start, periods):
    """Complex amplitude A*exp(j*phase) of values = offset + A*cos(2*pi*frequency*t + phase).

    The window runs from start over a whole number of periods, so the offset and the harmonics
    fall out. The samples may be unevenly spaced, as a simulator writes them.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be two lists of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the sample times do not rise")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"the tone frequency must be positive, not {frequency}")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"the window must hold a whole number of periods, not {periods}")

    period = 1.0 / frequency
    stop = start + periods * period
    if len(times) < 2 or start < times[0] or stop > times[-1]:
        raise ValueError(f"the waveform does not cover the window {start:.4g} s to {stop:.4g} s")

    # Cut exactly at the window edges
    inside = (times > start) & (times < stop)
    window_times = np.concatenate(([start], times[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    if np.max(np.diff(window_times)) > period / MIN_SAMPLES_PER_PERIOD:
        raise ValueError(f"the waveform has a step longer than 1/{MIN_SAMPLES_PER_PERIOD} of the tone period")

    # Single-bin DFT by the trapezoid rule
    product = window_values * np.exp(-2j * math.pi * frequency * window_times)
    integral = np.sum(np.diff(window_times) * (product[1:] + product[:-1])) / 2
    return complex(2 * integral / (stop - start))
