"""Cubic fit of a DC transfer"""

import numpy as np

from meas import MeasError

SWING = 0.07
MIN_POINTS = 9


def fit(x, y, swing=SWING):
    """Least-squares cubic over |x| <= swing; returns (a0, g1, g2, g3)."""
    x = np.real(np.asarray(x)).astype(float)
    y = np.real(np.asarray(y)).astype(float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasError("sweep and response must be equal-length 1-D records")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("sweep holds NaN or infinite values")
    if not swing > 0:
        raise MeasError("swing must be positive")

    # allow a rounding error on the sweep ends
    tolerance = 1e-9 * swing
    if x.min() > -swing + tolerance or x.max() < swing - tolerance:
        raise MeasError(f"sweep {x.min():g} to {x.max():g} V does not cover +/-{swing:g} V")
    inside = np.abs(x) <= swing + tolerance
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasError(f"only {np.count_nonzero(inside)} sweep points within +/-{swing:g} V, "
                        f"needs {MIN_POINTS}")

    g3, g2, g1, a0 = np.polyfit(x[inside], y[inside], 3)
    return float(a0), float(g1), float(g2), float(g3)


def im3_amplitude(g3, amplitude):
    """2f1-f2 output amplitude of the cubic term for two tones of the given amplitude."""
    return 0.75 * g3 * amplitude**3


def iip3_amplitude(g1, g3):
    """Tone amplitude at which the extrapolated IM3 meets the fundamental."""
    if g3 == 0:
        raise MeasError("g3 is zero, the intercept is unbounded")
    return float(np.sqrt(4.0 / 3.0 * abs(g1 / g3)))
