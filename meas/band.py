"""Band look-ups on swept data"""

import numpy as np

from meas import MeasError

BAND_LOW = 2.40e9
BAND_HIGH = 2.48e9
CENTER = 2.44e9


def _check(frequency, values):
    frequency = np.real(np.asarray(frequency)).astype(float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise MeasError("sweep and values must be equal-length 1-D records")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasError("sweep holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasError("sweep frequencies are not strictly increasing")
    return frequency, values


def value_at(frequency, values, target):
    frequency, values = _check(frequency, values)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {target:g} Hz")
    return float(np.interp(target, frequency, values))


def worst_in_band(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    """Highest value over [low, high], taking the band edges by linear interpolation."""
    frequency, values = _check(frequency, values)
    if not (frequency[0] <= low and frequency[-1] >= high):
        raise MeasError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                        f"{low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasError(f"no sweep point lies within {low:g} to {high:g} Hz")
    edges = np.interp([low, high], frequency, values)
    return float(max(values[inside].max(), edges.max()))
