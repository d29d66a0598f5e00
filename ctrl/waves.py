"""Edges and levels of the logic outputs, read from sampled waveforms."""

import numpy as np


def crossings(times, values, threshold):
    """Times at which a waveform crosses a threshold, as (time, rising), linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("times and values must be two lists of the same length, at least two long")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(times) < 0):
        raise ValueError("the sample times fall back")

    above = values > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = values[index], values[index + 1]
        share = (threshold - before) / (after - before)
        found.append((float(times[index] + share * (times[index + 1] - times[index])), bool(above[index + 1])))
    return found


def check_output(name, times, values, changes, samples, vdd, window, start=0.0):
    """Failed checks of one output against its expected changes, as a list of messages.

    Every expected change needs a crossing of vdd/2 in its direction within window after it,
    every crossing after start needs an expected change, and at every sample time the level must
    lie within 10% of its rail, except within window after a change.
    """
    failures = []
    found = [(time, rising) for time, rising in crossings(times, values, vdd / 2) if time >= start]
    matched = set()
    for time, level in changes[1:]:
        hits = [index for index, (edge, rising) in enumerate(found)
                if rising == bool(level) and 0 <= edge - time <= window and index not in matched]
        if hits:
            matched.add(hits[0])
        else:
            failures.append(f"{name}: no {'rise' if level else 'fall'} within {window * 1e9:g} ns after {time * 1e9:.2f} ns")
    for index, (edge, rising) in enumerate(found):
        if index not in matched:
            failures.append(f"{name}: unexpected {'rise' if rising else 'fall'} at {edge * 1e9:.2f} ns")

    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    for sample in samples:
        if sample < times[0] or sample > times[-1]:
            failures.append(f"{name}: the waveform does not reach {sample * 1e9:.2f} ns")
            continue
        if any(0 <= sample - time < window for time, _ in changes[1:]):
            continue
        level = changes[0][1]
        for time, change_level in changes:
            if time <= sample:
                level = change_level
        value = float(np.interp(sample, times, values))
        if (level and value < 0.9 * vdd) or (not level and value > 0.1 * vdd):
            failures.append(f"{name}: {value:.3f} V at {sample * 1e9:.2f} ns, expected {'high' if level else 'low'}")
    return failures
