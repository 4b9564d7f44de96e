"""Noise figure from source-referred noise"""

import numpy as np

from meas import MeasError
from meas.band import CENTER, value_at, worst_in_band

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def noise_figure_db(inoise, rs=RS):
    """NF of a source-EMF-referred noise density, the source resistor itself noiseless."""
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasError("input noise density holds NaN, infinite or negative values")
    # use 290 K as the reference, never the circuit temperature
    factor = 1.0 + inoise**2 / (4.0 * BOLTZMANN * T0 * rs)
    return 10.0 * np.log10(factor)


def figures(frequency, inoise, rs=RS, center=CENTER):
    nf = noise_figure_db(inoise, rs)
    return {
        "nf_db": worst_in_band(frequency, nf),
        "nf_center_db": value_at(frequency, nf, center),
    }
