"""Intermodulation phasors"""

import cmath
import math
from dataclasses import dataclass

from meas import MeasError, twotone


@dataclass
class Phasors:
    fundamental_1: complex
    fundamental_2: complex
    low: complex
    high: complex

    def iip3_dbm(self, p_in_dbm=twotone.P_IN_DBM):
        """Input intercept of the worse side, as the two-tone post computes it."""
        return min(intercept_dbm(self.low, p_in_dbm), intercept_dbm(self.high, p_in_dbm))


def intercept_dbm(relative, p_in_dbm=twotone.P_IN_DBM):
    """Intercept from an IM3 product given relative to its fundamental."""
    if relative == 0 or not cmath.isfinite(relative):
        raise MeasError(f"relative IM3 product {relative} has no intercept")
    return p_in_dbm - 20.0 * math.log10(abs(relative)) / 2.0


def spectrum(time, voltage, f1=twotone.F1, f2=twotone.F2, window=twotone.WINDOW, stop=None):
    """Complex amplitudes at f1, f2, 2f1-f2 and 2f2-f1 from the two-tone fit."""
    fitted = twotone.fit(time, voltage, f1, f2, window, stop).phasors
    return {name: fitted[name] for name in ("f1", "f2", "low", "high")}


def refer(amplitudes):
    """IM3 products relative to their fundamentals, with the fundamentals' phases taken out.

    The 2f1-f2 product of a cubic carries the phase 2*phi1 - phi2 of the tones that make
    it, so dividing by that phase leaves (3/4) a3/a1 A^2 for a memoryless cubic: real,
    and negative (180 degrees) when the cubic compresses.
    """
    first = amplitudes["f1"]
    second = amplitudes["f2"]
    if first == 0 or second == 0:
        raise MeasError("a fundamental is zero, its phase is undefined")
    unit_1 = first / abs(first)
    unit_2 = second / abs(second)
    low = amplitudes["low"] / (unit_1**2 * unit_2.conjugate()) / abs(first)
    high = amplitudes["high"] / (unit_2**2 * unit_1.conjugate()) / abs(second)
    return Phasors(first, second, low, high)


def measure(time, voltage, f1=twotone.F1, f2=twotone.F2, window=twotone.WINDOW, stop=None):
    return refer(spectrum(time, voltage, f1, f2, window, stop))


def degrees(value):
    return math.degrees(cmath.phase(value))


def wrap(angle):
    """Angle in degrees folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def auxiliary(with_auxiliary, without):
    """Auxiliary's IM3 vector at one node, as its magnitude over the main term's and its angle from antiphase.

    Both inputs are referred IM3 products at the same node and side, the first at a code,
    the second at code 0. A positive angle means the auxiliary's vector leads the exact
    opposite of the main term.
    """
    if without == 0:
        raise MeasError("IM3 product at code 0 is zero")
    vector = with_auxiliary - without
    if vector == 0:
        raise MeasError("the code leaves the IM3 product unchanged, so the auxiliary has no vector")
    ratio = abs(vector) / abs(without)
    angle = wrap(degrees(vector) - degrees(without) - 180.0)
    return vector, ratio, angle


def best_code(intercepts):
    """Code with the highest intercept; the lower code wins a tie."""
    if not intercepts:
        raise MeasError("no codes to choose from")
    for code, value in intercepts.items():
        if not math.isfinite(value):
            raise MeasError(f"intercept at code {code} is {value}")
    return max(sorted(intercepts), key=lambda code: intercepts[code])
