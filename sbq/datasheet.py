# ============================================================================
# sbq/datasheet.py                 datasheet figures from a cal run's sweeps
# ============================================================================
"""Passband level of each mode and the output noise density, as the datasheet gives them."""

import math
import re

import numpy as np

from sbq import measure

# Where each mode's passband level is read, as multiples of fp
PASSBAND_AT = {"lp": 0.1, "hp": 10.0, "ibp": 1.0, "br": 0.1, "ap": 0.1}


def printed(text, name):
    """The number printed once as 'NAME = number' in a log's text."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"{name} printed {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise measure.MeasureError(f"{name} = {values[0]} is not a number") from None


def passband_db(mode, f, h, fp):
    """Gain in dB of one mode in its passband (LP, BR and AP at fp/10, HP at 10 fp, iBP at fp)."""
    if mode not in PASSBAND_AT:
        raise measure.MeasureError(f"unknown mode {mode}")
    if not fp > 0:
        raise measure.MeasureError("fp must be positive")
    f, h = measure.check_sweep(f, h)
    return measure.gain_db(f, h, PASSBAND_AT[mode] * fp)


def read_density(path):
    """(f, V/sqrt(Hz)) from `wrdata FILE onoise_spectrum`: columns f v."""
    data = measure.read_columns(path, 2)
    f, v = data[:, 0], data[:, 1]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError(f"{path}: frequencies must be positive and increasing")
    if np.any(v <= 0) or not np.all(np.isfinite(v)):
        raise measure.MeasureError(f"{path}: a noise density is not positive")
    return f, v


def density_nv(f, v, at):
    """Noise density in nV/sqrt(Hz) at one frequency, interpolated in log-log."""
    measure.covers(f, at, at)
    return 1e9 * 10 ** float(np.interp(math.log10(at), np.log10(f), np.log10(v)))


def integrated_uvrms(f, v, low, high):
    """Noise in uVrms from low to high, by the trapezoid rule on the density squared."""
    measure.covers(f, low, high)
    band = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = f[band], v[band] ** 2
    return 1e6 * math.sqrt(float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))
