"""Cubic fit tests"""

import numpy as np
import pytest
from scipy.special import iv

from meas import MeasError, cubic

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE = 1.3 * BOLTZMANN * 300.0 / CHARGE
SCALE = 1e-3


def exponential(x):
    return SCALE * np.exp(x / SLOPE)


def bessel_im3(amplitude):
    """2f1-f2 amplitude of the exponential for two tones of equal amplitude."""
    a = amplitude / SLOPE
    return SCALE * 2 * iv(1, a) * iv(2, a)


def test_exact_cubic_is_recovered():
    x = np.linspace(-0.1, 0.1, 201)
    y = 1e-3 + 2e-2 * x - 3e-2 * x**2 + 4e-1 * x**3
    a0, g1, g2, g3 = cubic.fit(x, y, 0.07)
    print("fit", a0, g1, g2, g3)
    assert (a0, g1, g2, g3) == pytest.approx((1e-3, 2e-2, -3e-2, 4e-1), rel=1e-9)


def test_points_outside_swing_are_ignored():
    x = np.linspace(-0.2, 0.2, 401)
    y = 2e-2 * x + 4e-1 * x**3
    y[np.abs(x) > 0.0701] = 1.0
    _, g1, _, g3 = cubic.fit(x, y, 0.07)
    assert g1 == pytest.approx(2e-2, rel=1e-9)
    assert g3 == pytest.approx(4e-1, rel=1e-9)


def test_bessel_answer_matches_fft():
    amplitude = 0.03
    points = 4096
    phase = 2 * np.pi * np.arange(points) / points
    signal = exponential(amplitude * np.cos(41 * phase) + amplitude * np.cos(43 * phase))
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / points
    print(f"2f1-f2 by fft {spectrum[39]:.6e}, by Bessel {bessel_im3(amplitude):.6e}")
    assert spectrum[39] == pytest.approx(bessel_im3(amplitude), rel=1e-9)
    assert spectrum[45] == pytest.approx(bessel_im3(amplitude), rel=1e-9)


@pytest.mark.parametrize("amplitude", [0.01, 0.02, 0.03])
def test_fit_beats_taylor(amplitude):
    x = np.linspace(-0.1, 0.1, 2001)
    _, _, _, g3 = cubic.fit(x, exponential(x), 2 * amplitude)
    fitted = cubic.im3_amplitude(g3, amplitude)
    taylor = cubic.im3_amplitude(SCALE / (6 * SLOPE**3), amplitude)
    exact = bessel_im3(amplitude)
    print(f"A = {amplitude * 1e3:g} mV: Bessel {exact:.4e}, fit {fitted:.4e} "
          f"({fitted / exact - 1:+.2%}), Taylor {taylor:.4e} ({taylor / exact - 1:+.2%})")
    assert abs(fitted - exact) < abs(taylor - exact)
    if amplitude == 0.03:
        assert fitted == pytest.approx(exact, rel=0.10)


def test_intercept_helpers():
    g1, g3 = 10.0, -400.0
    intercept = cubic.iip3_amplitude(g1, g3)
    assert intercept == pytest.approx(np.sqrt(4 / 3 * 10 / 400))
    # IM3 of the cubic term equals the linear output at the intercept
    assert abs(cubic.im3_amplitude(g3, intercept)) == pytest.approx(g1 * intercept)
    assert cubic.im3_amplitude(g3, 0.01) == pytest.approx(-0.75 * 400 * 1e-6)


def test_narrow_sweep_is_refused():
    x = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasError, match="does not cover"):
        cubic.fit(x, exponential(x), 0.07)


def test_sparse_sweep_is_refused():
    x = np.linspace(-0.07, 0.07, 5)
    with pytest.raises(MeasError, match="sweep points"):
        cubic.fit(x, exponential(x), 0.07)


def test_zero_g3_has_no_intercept():
    with pytest.raises(MeasError):
        cubic.iip3_amplitude(1.0, 0.0)
