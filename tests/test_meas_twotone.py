"""Two-tone intercept tests"""

import numpy as np
import pytest

from meas import MeasError, twotone

F1 = 2.43e9
F2 = 2.45e9
R = 50.0
TOLERANCE_DB = 0.2


def amplitude_of(dbm):
    return np.sqrt(2 * R * 1e-3 * 10 ** (dbm / 10))


def dbm_of(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * R) / 1e-3)


def uneven_time(start, stop, step=4e-12, seed=1):
    # jitter the steps the way a variable-step simulator would
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int((stop - start) / (0.3 * step)) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def cubic_output(time, amplitude, g1, g3, g2=0.0):
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return g1 * x + g2 * x**2 + g3 * x**3


def within(measured, expected):
    return abs(measured - expected) <= TOLERANCE_DB


@pytest.mark.parametrize("iip3_dbm", [-10.0, -5.0, 5.0])
def test_cubic_intercept(iip3_dbm):
    g1 = 10.0
    g3 = -4.0 / 3.0 * g1 / amplitude_of(iip3_dbm) ** 2
    time = uneven_time(0, 120e-9)
    result = twotone.measure(time, cubic_output(time, amplitude_of(-30), g1, g3), -30.0)
    print(f"expected {iip3_dbm} dBm, read {result.iip3_dbm:.4f} dBm "
          f"(low {result.iip3_low_dbm:.4f}, high {result.iip3_high_dbm:.4f}), floor {result.floor_db:.1f} dBc")
    assert within(result.iip3_dbm, iip3_dbm)
    assert within(result.iip3_low_dbm, iip3_dbm)
    assert within(result.iip3_high_dbm, iip3_dbm)
    assert result.floor_db < -100

    # the tolerance must reject an intercept read 3 dB or 6 dB off
    for error in (-6.0, -3.0, 3.0, 6.0):
        assert not within(result.iip3_dbm + error, iip3_dbm)


def test_expanding_cubic_matches_too():
    g1 = 4.0
    g3 = 4.0 / 3.0 * g1 / amplitude_of(0.0) ** 2
    time = uneven_time(0, 101e-9)
    result = twotone.measure(time, cubic_output(time, amplitude_of(-30), g1, g3), -30.0)
    print(f"expanding cubic: read {result.iip3_dbm:.4f} dBm, expected 0")
    assert within(result.iip3_dbm, 0.0)


def test_tone_power_shifts_intercept():
    g1 = 10.0
    g3 = -4.0 / 3.0 * g1 / amplitude_of(-5) ** 2
    time = uneven_time(0, 110e-9)
    voltage = cubic_output(time, amplitude_of(-30), g1, g3)
    base = twotone.measure(time, voltage, -30.0).iip3_dbm
    shifted = twotone.measure(time, voltage, -27.0).iip3_dbm
    assert shifted - base == pytest.approx(3.0, abs=1e-9)


def tone_sum(time, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
               for frequency, amplitude, phase in parts)


@pytest.mark.parametrize("low, high", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worse_side_is_picked(low, high):
    # unequal fundamentals catch a product paired with the wrong tone
    fundamental_1, fundamental_2 = 1.0, 0.5
    time = uneven_time(0, 105e-9)
    voltage = tone_sum(time, [(F1, fundamental_1, 0.3), (F2, fundamental_2, 1.1),
                              (2 * F1 - F2, low, 2.0), (2 * F2 - F1, high, -0.7)])
    result = twotone.measure(time, voltage, -30.0)
    expected_low = -30 + 10 * np.log10(fundamental_1 / low)
    expected_high = -30 + 10 * np.log10(fundamental_2 / high)
    print(f"low side {result.iip3_low_dbm:.3f} (expected {expected_low:.3f}), "
          f"high side {result.iip3_high_dbm:.3f} (expected {expected_high:.3f}), worst {result.iip3_dbm:.3f}")
    assert result.iip3_low_dbm == pytest.approx(expected_low, abs=0.01)
    assert result.iip3_high_dbm == pytest.approx(expected_high, abs=0.01)
    assert result.iip3_dbm == pytest.approx(min(expected_low, expected_high), abs=0.01)


@pytest.mark.parametrize("weight, worse", [(300.0, "low"), (-300.0, "high")])
def test_cubic_with_memory(weight, worse):
    # a cubic term on a delayed copy of the input makes the two sides differ
    g1 = 10.0
    g3 = -4.0 / 3.0 * g1 / amplitude_of(-5) ** 2
    time = uneven_time(0, 110e-9)
    amplitude = amplitude_of(-30)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    delayed = amplitude * (np.cos(2 * np.pi * F1 * (time - 3e-9)) + np.cos(2 * np.pi * F2 * (time - 3e-9)))
    voltage = g1 * x + g3 * x**3 + weight * x * delayed**2
    result = twotone.measure(time, voltage, -30.0)
    print(f"weight {weight}: low {result.iip3_low_dbm:.3f}, high {result.iip3_high_dbm:.3f}")
    sides = {"low": result.iip3_low_dbm, "high": result.iip3_high_dbm}
    assert abs(sides["low"] - sides["high"]) > 0.3
    assert min(sides, key=sides.get) == worse
    assert result.iip3_dbm == sides[worse]


def test_product_under_floor_is_refused():
    time = uneven_time(0, 105e-9)
    voltage = tone_sum(time, [(F1, 1.0, 0), (F2, 1.0, 0), (2 * F1 - F2, 1e-4, 0),
                              (2 * F2 - F1, 1e-3, 0), ((F1 + F2) / 2, 5e-5, 0)])
    with pytest.raises(MeasError, match="above the floor"):
        twotone.measure(time, voltage, -30.0)


def test_noise_floor_reported():
    time = uneven_time(0, 105e-9)
    voltage = tone_sum(time, [(F1, 1.0, 0), (F2, 1.0, 0), (2 * F1 - F2, 1e-3, 0),
                              (2 * F2 - F1, 1e-3, 0), ((F1 + F2) / 2, 1e-5, 0)])
    result = twotone.measure(time, voltage, -30.0)
    print(f"floor {result.floor_db:.2f} dBc")
    assert result.floor_db == pytest.approx(-100.0, abs=0.05)


@pytest.mark.parametrize("stop", [40e-9, 69e-9])
def test_short_record_is_refused(stop):
    time = uneven_time(0, stop)
    voltage = cubic_output(time, 0.01, 10.0, -400.0)
    with pytest.raises(MeasError, match="settling"):
        twotone.measure(time, voltage, -30.0)


def test_record_late_start_is_refused():
    time = uneven_time(30e-9, 70e-9)
    voltage = cubic_output(time, 0.01, 10.0, -400.0)
    with pytest.raises(MeasError, match="time record covers"):
        twotone.measure(time, voltage, -30.0)


def test_coarse_steps_are_refused():
    time = np.linspace(0, 110e-9, 1001)
    voltage = cubic_output(time, 0.01, 10.0, -400.0)
    with pytest.raises(MeasError, match="too coarse"):
        twotone.measure(time, voltage, -30.0)


def test_window_under_one_beat_is_refused():
    time = uneven_time(0, 110e-9)
    voltage = cubic_output(time, 0.01, 10.0, -400.0)
    with pytest.raises(MeasError, match="one period"):
        twotone.measure(time, voltage, -30.0, window=40e-9)


def test_nan_is_refused():
    time = uneven_time(0, 110e-9)
    voltage = cubic_output(time, 0.01, 10.0, -400.0)
    voltage[len(voltage) // 2] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        twotone.measure(time, voltage, -30.0)


def test_ngspice_cubic(ngspice, post, figures, tmp_path):
    ngspice("iip3_cubic.sp", tmp_path)
    result = post("iip3", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    expected = dbm_of(np.sqrt(4.0 / 3.0 * 10.0 / 421.6965))
    print(f"ngspice cubic: read {values['iip3_dbm']:.4f} dBm, expected {expected:.4f} dBm")
    assert set(values) == {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "floor_db", "iip3_bounded",
                           "iip3_resolved_dbm"}
    assert within(values["iip3_dbm"], expected)
