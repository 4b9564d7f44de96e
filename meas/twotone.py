"""Two-tone intercept"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from meas import MeasError

F1 = 2.43e9
F2 = 2.45e9
P_IN_DBM = -30.0
SETTLE = 20e-9
WINDOW = 50e-9
STOP = SETTLE + WINDOW
STEP = 10e-12
BEATS = 3
FLOOR_MARGIN_DB = 10.0

# the worst conditioning a fit may have before its amplitudes are refused
CONDITION_LIMIT = 1e3


@dataclass
class TwoTone:
    iip3_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float
    floor_db: float
    amplitudes: dict
    bounded: tuple = ()


@dataclass
class Fit:
    phasors: dict
    floor: float
    dc: float
    drift: float
    start: float
    stop: float


def products(f1, f2):
    """Every product frequency up to the third order, with the low multiples of f2 - f1."""
    if not f2 > f1 > 0:
        raise MeasError("tones must satisfy 0 < f1 < f2")
    beat = f2 - f1
    if 2 * f1 - f2 <= BEATS * beat:
        raise MeasError("the tones are too far apart for their low products to stay apart")
    frequencies = {
        "f1": f1, "f2": f2, "low": 2 * f1 - f2, "high": 2 * f2 - f1,
        "2f1": 2 * f1, "2f2": 2 * f2, "f1+f2": f1 + f2,
        "3f1": 3 * f1, "3f2": 3 * f2, "2f1+f2": 2 * f1 + f2, "f1+2f2": f1 + 2 * f2,
    }
    frequencies.update({f"beat{multiple}": multiple * beat for multiple in range(1, BEATS + 1)})
    return frequencies


def floor_frequency(f1, f2):
    """Midway between the tones, where no product of any order falls."""
    return 0.5 * (f1 + f2)


def _db(ratio):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def resample(time, voltage, start, stop, f_highest, step=STEP):
    """The record on a uniform grid from start up to stop."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 4:
        raise MeasError("time and voltage must be equal-length 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasError("time record is not monotonic")
    if not stop > start >= 0:
        raise MeasError(f"fit window {start * 1e9:g} to {stop * 1e9:g} ns is empty")

    window = stop - start
    if time[0] > start + 1e-9 * window or time[-1] < stop - 1e-9 * window:
        raise MeasError(f"time record covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                        f"the fit needs {start * 1e9:.4g} to {stop * 1e9:.4g} ns")

    # keep one sample either side of the window so the spline spans it
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
    time = time[first:last]
    voltage = voltage[first:last]

    # drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    voltage = voltage[keep]
    if time.size < 4:
        raise MeasError("fewer than four time points in the fit window")

    # refuse steps too coarse to follow the highest product
    largest = np.max(np.diff(time))
    if largest > 1.0 / (8.0 * f_highest):
        raise MeasError(f"largest time step {largest * 1e12:.4g} ps is too coarse for "
                        f"{f_highest / 1e9:g} GHz (limit {1e12 / (8.0 * f_highest):.4g} ps)")

    points = int(round(window / step))
    grid = start + window * np.arange(points) / points
    return grid, CubicSpline(time, voltage)(grid)


def _solve(grid, values, frequencies, middle, scale):
    """Least squares of DC, a drift and a cosine and sine at each frequency."""
    columns = [np.ones_like(grid), (grid - middle) / scale]
    for frequency in frequencies:
        phase = 2.0 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    solution, _, rank, singular = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1] or singular[0] > CONDITION_LIMIT * singular[-1]:
        raise MeasError(f"a fit over {(grid[-1] - grid[0]) * 1e9:.3g} ns cannot separate the "
                        "product frequencies")
    return solution


def fit(time, voltage, f1=F1, f2=F2, window=WINDOW, stop=None):
    """Complex amplitudes of every product over the window that ends at stop.

    stop defaults to the record's end. A phasor reads exp(j phi) for cos(2 pi f t + phi)
    with t counted from the record's zero, so phases do not depend on the window.
    """
    frequencies = products(f1, f2)
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasError("time record must be 1-D with at least four points")
    if stop is None:
        stop = float(time[-1])
    start = stop - window
    if start < SETTLE * (1 - 1e-6):
        raise MeasError(f"the fit window starts at {start * 1e9:.4g} ns, inside the first "
                        f"{SETTLE * 1e9:g} ns of settling")
    if window * (f2 - f1) < 0.999:
        raise MeasError(f"a {window * 1e9:g} ns window holds less than one period of f2 - f1")

    grid, values = resample(time, voltage, start, stop, max(frequencies.values()))
    middle = 0.5 * (start + stop)

    # fit the empty frequency beside the products, so that its amplitude is the floor
    solution = _solve(grid, values, [*frequencies.values(), floor_frequency(f1, f2)], middle, window)
    phasors = {}
    for index, name in enumerate(frequencies):
        cosine, sine = solution[2 + 2 * index], solution[3 + 2 * index]
        phasors[name] = complex(cosine, -sine)
    floor = float(np.hypot(solution[-2], solution[-1]))

    return Fit(phasors=phasors, floor=floor, dc=float(solution[0]), drift=float(solution[1] / window),
               start=start, stop=stop)


def measure(time, voltage, p_in_dbm=P_IN_DBM, f1=F1, f2=F2, window=WINDOW, bound=False, stop=None):
    """Worse-side IIP3 of a two-tone record, fitted over the window that ends at stop.

    A product that does not stand clear of the floor stops the measurement, or with bound
    set is taken at the least level that would have stood clear, which gives a lower bound
    on that side's intercept; the sides so taken are listed in bounded.
    """
    result = fit(time, voltage, f1, f2, window, stop)
    amplitude = {name: abs(result.phasors[name]) for name in ("f1", "f2", "low", "high")}
    amplitude["floor"] = result.floor
    if not min(amplitude["f1"], amplitude["f2"]) > 0:
        raise MeasError("a tone is missing from the record")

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
