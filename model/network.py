"""Bench supply network and the decoupling transfer of a macro placed on it."""

import re
from pathlib import Path

import numpy as np


def network_values(deck):
    """Series R, series L and port C0 of the ac bench's network with the macro (RSA, LSA, C0A)."""
    text = Path(deck).read_text()
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    values = []
    for name in ("RSA", "LSA", "C0A"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([0-9.eE+-]+)(meg|[fpnumkg])?\s*$", text)
        if not found:
            raise ValueError(f"{deck} has no plain {name} line")
        values.append(float(found.group(1)) * units.get((found.group(2) or "").lower(), 1.0))
    return tuple(values)


def decoupling_transfer(freq, cd, r, l, c0):
    """(1 + R C0 jw - L C0 w^2) / (1 + R (C0 + Cd) jw - L (C0 + Cd) w^2), with Cd complex."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    total = c0 + np.asarray(cd, dtype=complex)
    return (1 + 1j * omega * r * c0 - omega ** 2 * l * c0) / (1 + 1j * omega * r * total - omega ** 2 * l * total)


def port_impedance(freq, admittance, r, l, c0):
    """Impedance at the port of the network carrying a macro of this admittance, from the transfer."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    bare = (r + 1j * omega * l) / (1 + 1j * omega * r * c0 - omega ** 2 * l * c0)
    return bare * decoupling_transfer(freq, np.asarray(admittance, dtype=complex) / (1j * omega), r, l, c0)


def transfer_error_pct(freq, admittance, impedance, r, l, c0):
    """Worst relative difference, in percent, between a simulated port impedance and the formula's."""
    freq = np.asarray(freq, dtype=float)
    admittance, impedance = np.asarray(admittance, dtype=complex), np.asarray(impedance, dtype=complex)
    if freq.size == 0 or freq.shape != admittance.shape or freq.shape != impedance.shape:
        raise ValueError("frequency, admittance and impedance differ in length or are empty")
    if not all(np.all(np.isfinite(array)) for array in (freq, admittance, impedance)) or np.any(freq <= 0):
        raise ValueError("a frequency, admittance or impedance is not finite, or a frequency is not positive")
    formula = port_impedance(freq, admittance, r, l, c0)
    return float(100 * np.max(np.abs(impedance / formula - 1)))


def ceff_at(freq, admittance, at):
    """Im(Y)/w at one frequency, interpolated on log frequency between the sweep's points, in farad."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or not freq[0] <= at <= freq[-1]:
        raise ValueError(f"the sweep does not rise through {at:g} Hz")
    ceff = np.imag(np.asarray(admittance, dtype=complex)) / (2 * np.pi * freq)
    return float(np.interp(np.log(at), np.log(freq), ceff))
