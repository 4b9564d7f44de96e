"""S-parameter tests"""

import numpy as np
import pytest

from meas import MeasError, sparams

Z0 = 50.0


def runs_from_y(frequency, admittance):
    """Drive each port in turn from a 1 V source behind Z0, the other port loaded by Z0."""
    runs = []
    for port in (0, 1):
        drive = np.zeros(2)
        drive[port] = 1.0 / Z0
        voltage = np.array([np.linalg.solve(y + np.eye(2) / Z0, drive) for y in admittance])
        current = np.array([y @ v for y, v in zip(admittance, voltage)])
        runs.append(sparams.Run(frequency, voltage[:, 0], voltage[:, 1], current[:, 0], current[:, 1]))
    return runs


def runs_from_s(frequency, s):
    runs = []
    for port in (0, 1):
        incident = np.zeros(2)
        incident[port] = 1.0
        reflected = s[:, :, port]
        voltage = np.sqrt(Z0) * (incident + reflected)
        current = (incident - reflected) / np.sqrt(Z0)
        runs.append(sparams.Run(frequency, voltage[:, 0], voltage[:, 1], current[:, 0], current[:, 1]))
    return runs


def series_resistor(resistance):
    resistance = np.atleast_1d(resistance)
    return np.array([[[1, -1], [-1, 1]] / value for value in resistance])


def db(value):
    return 20 * np.log10(np.abs(value))


def hand_stability(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def test_series_resistor():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    resistance = 30.0
    net = sparams.network(*runs_from_y(frequency, series_resistor(np.full(31, resistance))))
    print("series 30 ohm: s11", net.s[0, 0, 0], "s21", net.s[0, 1, 0])
    assert np.allclose(net.s[:, 0, 0], resistance / (resistance + 100), rtol=1e-12)
    assert np.allclose(net.s[:, 1, 1], resistance / (resistance + 100), rtol=1e-12)
    assert np.allclose(net.s[:, 1, 0], 100 / (resistance + 100), rtol=1e-12)
    assert np.allclose(net.s[:, 0, 1], 100 / (resistance + 100), rtol=1e-12)

    values = sparams.figures(net)
    assert values["s11_db"] == pytest.approx(db(30 / 130), abs=1e-9)
    assert values["s21_db"] == pytest.approx(db(100 / 130), abs=1e-9)


def test_current_sign_matters():
    # a sense source wired backwards must not pass as the same network
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    run_a, run_b = runs_from_y(frequency, series_resistor(np.full(31, 30.0)))
    for run in (run_a, run_b):
        run.i1, run.i2 = -run.i1, -run.i2
    net = sparams.network(run_a, run_b)
    assert not np.allclose(net.s[:, 0, 0], 30 / 130, rtol=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_worst_at_band_edge(rising):
    # steps of 7 MHz put neither band edge on a sweep point
    frequency = np.arange(2.30e9, 2.60e9, 7e6)
    ramp = (frequency - 2.30e9) / 0.30e9
    resistance = 10 + 150 * (ramp if rising else 1 - ramp)
    net = sparams.network(*runs_from_y(frequency, series_resistor(resistance)))
    edge = 2.48e9 if rising else 2.40e9
    edge_ramp = (edge - 2.30e9) / 0.30e9
    edge_resistance = 10 + 150 * (edge_ramp if rising else 1 - edge_ramp)
    expected = db(edge_resistance / (edge_resistance + 100))
    values = sparams.figures(net)
    print(f"rising {rising}: s11 {values['s11_db']:.4f} dB, expected {expected:.4f} dB at {edge / 1e9} GHz")
    assert values["s11_db"] == pytest.approx(expected, abs=0.02)
    assert values["s22_db"] == pytest.approx(expected, abs=0.02)

    # the nearest point inside the band is not the edge itself
    inside = frequency[(frequency >= 2.40e9) & (frequency <= 2.48e9)]
    nearest = inside[-1] if rising else inside[0]
    nearest_value = db(net.s[list(frequency).index(nearest), 0, 0])
    assert values["s11_db"] - nearest_value > 0.05


def test_attenuator_is_stable():
    # 6 dB tee pad in 50 ohm
    frequency = np.linspace(1e9, 4e9, 31)
    arm, shunt = 16.61, 66.93
    impedance = np.array([[arm + shunt, shunt], [shunt, arm + shunt]])
    admittance = np.array([np.linalg.inv(impedance)] * frequency.size)
    net = sparams.network(*runs_from_y(frequency, admittance))
    values = sparams.figures(net)
    print(f"pad: s21 {values['s21_db']:.3f} dB, s11 {values['s11_db']:.1f} dB, "
          f"K {values['k_min']:.4f}, delta {values['delta_max']:.4f}")
    assert values["s21_db"] == pytest.approx(-6.0, abs=0.02)
    assert values["s11_db"] < -40
    gain = 10 ** (-6.0 / 20)
    assert values["k_min"] == pytest.approx((1 + gain**4) / (2 * gain**2), rel=1e-3)
    assert values["k_min"] > 1
    assert values["delta_max"] == pytest.approx(gain**2, rel=1e-3)
    assert values["delta_max"] < 1


def amplifier(frequency, rising):
    ramp = (frequency - frequency[0]) / (frequency[-1] - frequency[0])
    gain = 2 + 4 * (ramp if rising else 1 - ramp)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.9 * np.exp(-1.0j)
    s[:, 0, 1] = 0.1 * np.exp(0.9j)
    s[:, 1, 0] = gain * np.exp(1.7j)
    s[:, 1, 1] = 0.8 * np.exp(-0.7j)
    return s


@pytest.mark.parametrize("rising", [True, False])
def test_unstable_amplifier(rising):
    frequency = np.linspace(1e9, 4e9, 31)
    s = amplifier(frequency, rising)
    net = sparams.network(*runs_from_s(frequency, s))
    assert np.allclose(net.s, s, rtol=1e-12, atol=1e-14)
    k, delta = hand_stability(s)
    values = sparams.figures(net)
    print(f"rising {rising}: K min {values['k_min']:.4f} (hand {k.min():.4f}), "
          f"delta max {values['delta_max']:.4f} (hand {delta.max():.4f})")
    assert values["k_min"] < 1
    assert values["k_min"] == pytest.approx(k.min(), rel=1e-9)
    assert values["delta_max"] == pytest.approx(delta.max(), rel=1e-9)

    # the least K lies inside the sweep, away from both ends
    assert k.min() < min(k[0], k[-1]) - 0.005
    assert np.argmax(delta) == (frequency.size - 1 if rising else 0)


def test_mismatched_sweeps_are_refused():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    run_a, run_b = runs_from_y(frequency, series_resistor(np.full(31, 30.0)))
    run_b.frequency = frequency * 1.001
    with pytest.raises(MeasError, match="frequency sweep"):
        sparams.network(run_a, run_b)


def test_sweep_missing_band_is_refused():
    frequency = np.linspace(2.3e9, 2.45e9, 31)
    net = sparams.network(*runs_from_y(frequency, series_resistor(np.full(31, 30.0))))
    with pytest.raises(MeasError, match="does not cover"):
        sparams.figures(net)
