# ============================================================================
# sbq/measure.py                   biquad figures from AC and transient data
# ============================================================================
"""Pole frequency, pole Q, notch, mode shape errors and THD of shelfbiquad responses.

Every function raises MeasureError on data that cannot give its figure (missing file,
garbled line, a sweep that does not cover the band it needs) rather than returning a guess.
"""

import math
from pathlib import Path

import numpy as np

# Gains [B1a B2b B3a] of each mode, as the MODE pins set them
MODES = {"lp": (0, 0, 1), "hp": (1, 0, 0), "ibp": (0, 1, 0), "br": (1, 0, 1), "ap": (1, 1, 1)}

# Shape points, as multiples of fp (the notch itself is left out of BR)
SHAPE_AT = (0.25, 0.5, 1.0, 2.0, 4.0)

# The common level of all modes is read from LP at fp over this
LEVEL_AT = 10.0


class MeasureError(ValueError):
    pass


# ---- input ------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of a whitespace table written by ngspice's wrdata, as an array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def read_ac(path):
    """(f, H) from `wrdata FILE re(v) im(v)`: columns f re f im."""
    data = read_columns(path, 4)
    f = data[:, 0]
    if not np.allclose(f, data[:, 2]):
        raise MeasureError(f"{path}: the two frequency columns differ")
    return check_sweep(f, data[:, 1] + 1j * data[:, 3])


def read_tran(path):
    """(t, v) from `wrdata FILE v`: columns t v."""
    data = read_columns(path, 2)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, data[:, 1]


def check_sweep(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape or f.size < 10:
        raise MeasureError("an AC sweep needs at least ten points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("AC frequencies must be positive and increasing")
    if np.any(h == 0) or not np.all(np.isfinite(h)):
        raise MeasureError("an AC response is zero or not finite")
    return f, h


def covers(f, low, high):
    if f[0] > low * 1.0001 or f[-1] < high * 0.9999:
        raise MeasureError(f"the sweep {f[0]:.4g}-{f[-1]:.4g} Hz does not cover {low:.4g}-{high:.4g} Hz")


# ---- pole -------------------------------------------------------------------

def _fit_denominator(f, h, numerator):
    """Least-squares w0 and Q of N(s)/(s^2 + s w0/Q + w0^2) times a gain, N known."""
    s = 2j * math.pi * f
    # N/H = (s^2 + b s + c)/k: linear in 1/k, b/k, c/k
    y = numerator(s) / h
    a = np.column_stack([s ** 2, s, np.ones_like(s)])
    stacked = np.vstack([a.real, a.imag])
    target = np.concatenate([y.real, y.imag])
    weight = 1.0 / np.abs(np.concatenate([y, y]))
    solution, *_ = np.linalg.lstsq(stacked * weight[:, None], target * weight, rcond=None)
    inverse_k, b_over_k, c_over_k = solution
    if inverse_k == 0 or c_over_k / inverse_k <= 0 or b_over_k / inverse_k <= 0:
        raise MeasureError("the response has no stable second-order pole pair")
    w0 = math.sqrt(c_over_k / inverse_k)
    q = w0 / (b_over_k / inverse_k)
    return w0 / (2 * math.pi), q


def lowpass_pole(f, h):
    """(fp in Hz, Qp) of a low-pass response, fitted from fp/4 to 4 fp."""
    f, h = check_sweep(f, h)
    fp, q = _fit_denominator(f, h, lambda s: np.ones_like(s))
    for _ in range(3):
        covers(f, fp / 4, fp * 4)
        band = (f >= fp / 4) & (f <= fp * 4)
        fp, q = _fit_denominator(f[band], h[band], lambda s: np.ones_like(s))
    return fp, q


# ---- notch ------------------------------------------------------------------

def notch(f, h, fp):
    """(depth in dB, notch frequency in Hz) of a band-reject response around fp.

    Depth is the gain at fp/10 over the least gain; the least gain is placed by a parabola
    through the three points around the sampled minimum, in log frequency.
    """
    f, h = check_sweep(f, h)
    covers(f, fp / 10, fp * 2)
    db = 20 * np.log10(np.abs(h))
    band = np.flatnonzero((f >= fp / 2) & (f <= fp * 2))
    if band.size < 3:
        raise MeasureError("too few points around the notch")
    i = band[np.argmin(db[band])]
    if i in (band[0], band[-1]):
        raise MeasureError("the least gain lies at the edge of fp/2 to 2 fp: no notch there")
    x = np.log10(f[i - 1:i + 2])
    y = db[i - 1:i + 2]
    curve = np.polyfit(x, y, 2)
    if curve[0] <= 0:
        x_min, y_min = x[1], y[1]
    else:
        x_min = -curve[1] / (2 * curve[0])
        y_min = np.polyval(curve, x_min)
    passband = gain_db(f, h, fp / 10)
    return passband - y_min, 10 ** x_min


# ---- shape ------------------------------------------------------------------

def gain_db(f, h, at):
    """Gain in dB at one frequency, interpolated linearly in log frequency."""
    covers(f, at, at)
    return float(np.interp(math.log10(at), np.log10(f), 20 * np.log10(np.abs(h))))


def response_at(f, h, at):
    """Complex response at one frequency: log gain and phase interpolated in log frequency.

    Only the two neighbouring points are used, and the phase step between them is taken
    as the shorter way round, so no unwrapping across a notch is needed.
    """
    covers(f, at, at)
    i = int(np.clip(np.searchsorted(f, at), 1, f.size - 1))
    x = (math.log10(at) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
    step = complex(h[i] / h[i - 1])
    return complex(h[i - 1]) * np.exp(x * (math.log(abs(step)) + 1j * np.angle(step)))


def ideal(mode, fp, q, f):
    """The ideal second-order response of a mode: iBP inverts, every passband gain is 1."""
    if mode not in MODES:
        raise MeasureError(f"unknown mode {mode}")
    if not (fp > 0 and q > 0):
        raise MeasureError(f"no ideal response for fp = {fp}, Qp = {q}")
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w0 = 2 * math.pi * fp
    numerator = {"lp": w0 * w0 + 0 * s, "hp": s * s, "ibp": -s * w0 / q, "br": s * s + w0 * w0,
                 "ap": s * s - s * w0 / q + w0 * w0}[mode]
    return numerator / (s * s + s * w0 / q + w0 * w0)


def common_level(f, h_lp, fp, q):
    """The one level G that scales every ideal mode: |H_LP(fp/10)| over the ideal LP's there."""
    f, h_lp = check_sweep(f, h_lp)
    at = fp / LEVEL_AT
    return abs(response_at(f, h_lp, at)) / abs(complex(ideal("lp", fp, q, at)))


def shape_error(mode, f, h, fp, q, level):
    """(worst gain error in dB, worst phase error in degrees) of a mode against level x ideal."""
    f, h = check_sweep(f, h)
    if not level > 0:
        raise MeasureError(f"the common level must be positive, not {level}")
    gains, phases = [], []
    for x in SHAPE_AT:
        if mode == "br" and x == 1.0:
            continue
        ratio = response_at(f, h, x * fp) / (level * complex(ideal(mode, fp, q, x * fp)))
        gains.append(20 * math.log10(abs(ratio)))
        phases.append(math.degrees(np.angle(ratio)))
    return max(abs(e) for e in gains), max(abs(e) for e in phases)


def mode_errors(responses, fp, q):
    """{mode: (gain error dB, phase error deg)} of every mode given, one level from LP."""
    unknown = sorted(set(responses) - set(MODES))
    if unknown:
        raise MeasureError(f"unknown mode {', '.join(unknown)}")
    if "lp" not in responses:
        raise MeasureError("the common level needs the low-pass response")
    level = common_level(*responses["lp"], fp, q)
    return {mode: shape_error(mode, f, h, fp, q, level) for mode, (f, h) in responses.items()}


def worst(values):
    """The largest of named figures, as (name, value); needs at least one."""
    if not values:
        raise MeasureError("no figure to pick the worst of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ---- distortion -------------------------------------------------------------

def thd_pct(t, v, f0, periods, harmonics=9):
    """THD in % over the last whole periods of a transient, from a coherent DFT.

    The record is resampled uniformly over exactly `periods` periods ending at its last time.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = periods / f0
    if t[-1] - t[0] < span * 0.9999:
        raise MeasureError(f"the record is {t[-1] - t[0]:.4g} s, shorter than {periods} periods")
    points = 64 * periods * (harmonics + 1)
    grid = t[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    return 100 * distortion / fundamental
