"""Noise figure tests"""

import numpy as np
import pytest

from meas import MeasError, noise

BOLTZMANN = 1.380649e-23


def series_density(resistance, temperature):
    return np.sqrt(4 * BOLTZMANN * temperature * resistance)


def hand_nf(resistance, temperature):
    return 10 * np.log10(1 + resistance * temperature / (50 * 290))


@pytest.mark.parametrize("temperature", [290.0, 358.15])
def test_series_resistor(temperature):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    density = np.full(31, series_density(50.0, temperature))
    values = noise.figures(frequency, density)
    expected = hand_nf(50.0, temperature)
    print(f"{temperature} K: nf {values['nf_db']:.4f} dB, hand {expected:.4f} dB")
    assert values["nf_db"] == pytest.approx(expected, abs=1e-6)
    assert values["nf_center_db"] == pytest.approx(expected, abs=1e-6)


def test_hot_resistor_reads_higher():
    # a post that took the circuit temperature as reference would read 3.01 dB at both
    cold = noise.figures([2.3e9, 2.44e9, 2.6e9], [series_density(50.0, 290.0)] * 3)["nf_db"]
    hot = noise.figures([2.3e9, 2.44e9, 2.6e9], [series_density(50.0, 358.15)] * 3)["nf_db"]
    assert cold == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert hot - cold == pytest.approx(0.4819, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_at_band_edge(rising):
    frequency = np.arange(2.30e9, 2.60e9, 7e6)
    ramp = (frequency - 2.30e9) / 0.30e9
    resistance = 20 + 200 * (ramp if rising else 1 - ramp)
    values = noise.figures(frequency, series_density(resistance, 290.0))
    edge = 2.48e9 if rising else 2.40e9
    edge_ramp = (edge - 2.30e9) / 0.30e9
    expected = hand_nf(20 + 200 * (edge_ramp if rising else 1 - edge_ramp), 290.0)
    center = hand_nf(20 + 200 * (0.14 / 0.30 if rising else 0.16 / 0.30), 290.0)
    print(f"rising {rising}: nf {values['nf_db']:.4f} dB, expected {expected:.4f} dB, "
          f"center {values['nf_center_db']:.4f} dB")
    assert values["nf_db"] == pytest.approx(expected, abs=0.01)
    assert values["nf_center_db"] == pytest.approx(center, abs=0.01)


def test_negative_density_is_refused():
    with pytest.raises(MeasError):
        noise.figures([2.3e9, 2.6e9], [1e-9, -1e-9])


def test_band_outside_sweep_is_refused():
    with pytest.raises(MeasError, match="does not cover"):
        noise.figures([2.42e9, 2.6e9], [1e-9, 1e-9])


@pytest.mark.parametrize("celsius, kelvin", [("85", 358.15), ("16.85", 290.0)])
def test_ngspice_series_resistor(ngspice, post, figures, tmp_path, celsius, kelvin):
    ngspice("noise_rseries.sp", tmp_path, lambda text: text.replace(".temp 85", f".temp {celsius}"))
    result = post("noise", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    expected = hand_nf(50.0, kelvin)
    print(f"ngspice at {celsius} C: nf {values['nf_db']:.4f} dB, hand {expected:.4f} dB")
    assert values["nf_db"] == pytest.approx(expected, abs=0.005)
    assert values["nf_center_db"] == pytest.approx(expected, abs=0.005)
