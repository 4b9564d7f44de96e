"""Two-tone intercept"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from meas import MeasError

F1 = 2.43e9
F2 = 2.45e9
P_IN_DBM = -30.0
WINDOW = 100e-9
POINTS = 8192
FLOOR_MARGIN_DB = 10.0


@dataclass
class TwoTone:
    iip3_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float
    floor_db: float
    amplitudes: dict
    bounded: tuple = ()


def _bin(frequency, window):
    position = frequency * window
    index = int(round(position))
    if index < 1 or abs(position - index) > 1e-6:
        raise MeasError(f"{frequency:g} Hz is not on a bin of the {window * 1e9:g} ns window")
    return index


def _db(ratio):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def resample(time, voltage, window, points, f_highest):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 4:
        raise MeasError("time and voltage must be equal-length 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasError("time record is not monotonic")

    end = time[-1]
    start = end - window
    if time[0] > start + 1e-9 * window:
        raise MeasError(f"time record covers {(end - time[0]) * 1e9:.4g} ns, "
                        f"the window needs {window * 1e9:g} ns")

    # keep the last sample before the window so the spline spans it
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    time = time[first:]
    voltage = voltage[first:]

    # drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    voltage = voltage[keep]

    # refuse steps too coarse to follow the highest product
    step = np.max(np.diff(time))
    if step > 1.0 / (8.0 * f_highest):
        raise MeasError(f"largest time step {step * 1e12:.4g} ps is too coarse for "
                        f"{f_highest / 1e9:g} GHz (limit {1e12 / (8.0 * f_highest):.4g} ps)")

    grid = start + window * np.arange(points) / points
    return CubicSpline(time, voltage)(grid)


def measure(time, voltage, p_in_dbm=P_IN_DBM, f1=F1, f2=F2, window=WINDOW, points=POINTS, bound=False):
    """Worse-side IIP3 of a two-tone record.

    A product that does not stand clear of the floor stops the measurement, or with bound
    set is taken at the least level that would have stood clear, which gives a lower bound
    on that side's intercept; the sides so taken are listed in bounded.
    """
    if not f2 > f1 > 0:
        raise MeasError("tones must satisfy 0 < f1 < f2")
    bin_f1 = _bin(f1, window)
    bin_f2 = _bin(f2, window)
    spacing = bin_f2 - bin_f1
    if spacing < 2 or spacing % 2:
        raise MeasError("tone spacing must be an even number of bins, so one bin sits between them")
    bin_low = bin_f1 - spacing
    bin_high = bin_f2 + spacing
    bin_floor = (bin_f1 + bin_f2) // 2
    if bin_low < 1 or 2 * bin_high >= points:
        raise MeasError("intermodulation products fall outside the resampled spectrum")

    uniform = resample(time, voltage, window, points, bin_high / window)
    spectrum = np.abs(np.fft.rfft(uniform)) * 2.0 / points
    amplitude = {
        "f1": spectrum[bin_f1],
        "f2": spectrum[bin_f2],
        "low": spectrum[bin_low],
        "high": spectrum[bin_high],
        "floor": spectrum[bin_floor],
    }

    # refuse products that do not stand clear of the floor, or bound them
    product = {}
    bounded = []
    for side in ("low", "high"):
        margin = _db(amplitude[side] / amplitude["floor"]) if amplitude["floor"] > 0 else np.inf
        product[side] = amplitude[side]
        if margin >= FLOOR_MARGIN_DB:
            continue
        if not bound:
            raise MeasError(f"IM3 {side} product is {margin:.1f} dB above the floor, "
                            f"needs {FLOOR_MARGIN_DB:g} dB")
        product[side] = amplitude["floor"] * 10 ** (FLOOR_MARGIN_DB / 20.0)
        bounded.append(side)

    iip3_low = p_in_dbm + _db(amplitude["f1"] / product["low"]) / 2.0
    iip3_high = p_in_dbm + _db(amplitude["f2"] / product["high"]) / 2.0
    floor = _db(amplitude["floor"] / min(amplitude["f1"], amplitude["f2"]))
    result = TwoTone(
        iip3_dbm=min(iip3_low, iip3_high),
        iip3_low_dbm=iip3_low,
        iip3_high_dbm=iip3_high,
        floor_db=floor,
        amplitudes=amplitude,
        bounded=tuple(bounded),
    )
    if not np.isfinite([result.iip3_low_dbm, result.iip3_high_dbm, result.floor_db]).all():
        raise MeasError("intercept is not finite")
    return result
