"""Two-port S-parameters from two driven AC runs"""

from dataclasses import dataclass

import numpy as np
import skrf

from meas import MeasError
from meas.band import CENTER, value_at, worst_in_band

Z0 = 50.0


@dataclass
class Run:
    """One AC run: port voltages and currents into the device."""
    frequency: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    i1: np.ndarray
    i2: np.ndarray


def waves(voltage, current, z0=Z0):
    scale = 2.0 * np.sqrt(z0)
    return (voltage + z0 * current) / scale, (voltage - z0 * current) / scale


def network(run_a, run_b, z0=Z0):
    frequency = np.real(np.asarray(run_a.frequency)).astype(float)
    other = np.real(np.asarray(run_b.frequency)).astype(float)
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-12, atol=0):
        raise MeasError("the two driven runs do not share one frequency sweep")

    columns = []
    for run in (run_a, run_b):
        data = [np.asarray(vector, dtype=complex) for vector in (run.v1, run.v2, run.i1, run.i2)]
        if any(vector.shape != frequency.shape for vector in data):
            raise MeasError("run vectors differ in length from the sweep")
        if not all(np.all(np.isfinite(vector)) for vector in data):
            raise MeasError("run vectors hold NaN or infinite values")
        a1, b1 = waves(data[0], data[2], z0)
        a2, b2 = waves(data[1], data[3], z0)
        columns.append((a1, a2, b1, b2))

    # stack incident and reflected waves as matrices, one column per run
    incident = np.empty((frequency.size, 2, 2), dtype=complex)
    reflected = np.empty_like(incident)
    for column, (a1, a2, b1, b2) in enumerate(columns):
        incident[:, 0, column] = a1
        incident[:, 1, column] = a2
        reflected[:, 0, column] = b1
        reflected[:, 1, column] = b2

    condition = np.linalg.cond(incident)
    if not np.all(condition < 1e12):
        raise MeasError("incident waves of the two runs are not independent")
    s = reflected @ np.linalg.inv(incident)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def delta(net):
    s = net.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def figures(net, center=CENTER):
    frequency = net.f
    with np.errstate(divide="ignore"):
        s11 = 20.0 * np.log10(np.abs(net.s[:, 0, 0]))
        s21 = 20.0 * np.log10(np.abs(net.s[:, 1, 0]))
        s22 = 20.0 * np.log10(np.abs(net.s[:, 1, 1]))
    return {
        "s11_db": worst_in_band(frequency, s11),
        "s22_db": worst_in_band(frequency, s22),
        "s21_db": value_at(frequency, s21, center),
        "k_min": float(np.min(net.stability)),
        "delta_max": float(np.max(np.abs(delta(net)))),
    }
