"""Two-tone fit tests"""

import math

import numpy as np
import pytest

from meas import MeasError, raw, twotone

F1 = 2.43e9
F2 = 2.45e9
LOW = 2 * F1 - F2
HIGH = 2 * F2 - F1
MIDDLE = (F1 + F2) / 2


def grid(stop=twotone.STOP, step=4e-12, seed=3):
    # jitter the steps the way a variable-step simulator would
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(stop / (0.3 * step)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tones(time, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


def side_intercept(fundamental, product, p_in_dbm=-30.0):
    return p_in_dbm + 10 * math.log10(fundamental / product)


# every product of the third order, so that a missing one would pull a neighbour
def full_record(time, low=2e-4, high=5e-4, floor=0.0):
    return tones(time, [
        (F1, 0.8, 0.4), (F2, 0.6, -1.0), (LOW, low, 2.1), (HIGH, high, -0.3),
        (F2 - F1, 3e-3, 0.2), (2 * (F2 - F1), 1e-3, 1.0), (2 * F1, 0.02, 0.5), (2 * F2, 0.015, -0.5),
        (F1 + F2, 0.03, 1.3), (3 * F1, 2e-3, 0.0), (3 * F2, 1.5e-3, 0.7), (2 * F1 + F2, 4e-3, -2.0),
        (F1 + 2 * F2, 3e-3, 2.5), (MIDDLE, floor, 0.0),
    ])


@pytest.mark.parametrize("low, high", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_unequal_sides_in_both_orders(low, high):
    time = grid()
    result = twotone.measure(time, full_record(time, low, high))
    expected_low = side_intercept(0.8, low)
    expected_high = side_intercept(0.6, high)
    print(f"low {result.iip3_low_dbm:.4f} (expected {expected_low:.4f}), "
          f"high {result.iip3_high_dbm:.4f} (expected {expected_high:.4f}), worse {result.iip3_dbm:.4f}")
    assert result.iip3_low_dbm == pytest.approx(expected_low, abs=0.005)
    assert result.iip3_high_dbm == pytest.approx(expected_high, abs=0.005)
    assert result.iip3_dbm == pytest.approx(min(expected_low, expected_high), abs=0.005)
    assert result.bounded == ()


def test_amplitudes_and_phases_are_exact():
    time = grid()
    fitted = twotone.fit(time, full_record(time))
    assert fitted.phasors["f1"] == pytest.approx(0.8 * np.exp(0.4j), abs=1e-6)
    assert fitted.phasors["f2"] == pytest.approx(0.6 * np.exp(-1.0j), abs=1e-6)
    assert fitted.phasors["low"] == pytest.approx(2e-4 * np.exp(2.1j), abs=1e-7)
    assert fitted.phasors["f1+f2"] == pytest.approx(0.03 * np.exp(1.3j), abs=1e-6)
    assert (fitted.start, fitted.stop) == pytest.approx((20e-9, 70e-9), abs=1e-15)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_tone_off_by_two_is_caught(scale):
    # a fit that lost or doubled a factor of 2 must miss the known answer by 3 dB
    time = grid()
    voltage = full_record(time)
    good = twotone.measure(time, voltage)
    scaled = voltage + (scale - 1.0) * tones(time, [(F1, 0.8, 0.4)])
    wrong = twotone.measure(time, scaled)
    print(f"f1 x{scale}: low side {good.iip3_low_dbm:.3f} -> {wrong.iip3_low_dbm:.3f} dBm")
    assert wrong.amplitudes["f1"] == pytest.approx(0.8 * scale, rel=1e-5)
    assert wrong.iip3_low_dbm - good.iip3_low_dbm == pytest.approx(10 * math.log10(scale), abs=0.01)
    assert abs(wrong.iip3_low_dbm - side_intercept(0.8, 2e-4)) > 2.9
    assert wrong.iip3_high_dbm == pytest.approx(good.iip3_high_dbm, abs=1e-4)


def test_product_under_the_floor():
    time = grid()
    voltage = full_record(time, low=2e-4, high=5e-4, floor=1e-4)
    with pytest.raises(MeasError, match="low product is 6.0 dB above the floor"):
        twotone.measure(time, voltage)
    result = twotone.measure(time, voltage, bound=True)
    print(f"bound {result.iip3_dbm:.3f} dBm, floor {result.floor_db:.2f} dBc")
    assert result.bounded == ("low",)
    assert result.amplitudes["floor"] == pytest.approx(1e-4, rel=1e-4)
    assert result.floor_db == pytest.approx(20 * math.log10(1e-4 / 0.6), abs=0.01)
    assert result.iip3_low_dbm == pytest.approx(side_intercept(0.8, 1e-4 * 10 ** 0.5), abs=0.005)
    assert result.iip3_high_dbm == pytest.approx(side_intercept(0.6, 5e-4), abs=0.005)


def test_clear_products_against_a_set_floor():
    time = grid()
    result = twotone.measure(time, full_record(time, floor=6e-5))
    assert result.bounded == ()
    assert result.amplitudes["floor"] == pytest.approx(6e-5, rel=1e-3)


def test_drifting_dc():
    time = grid()
    voltage = full_record(time)
    drifting = voltage + 0.9 - 2e5 * time
    result = twotone.measure(time, drifting)
    fitted = twotone.fit(time, drifting)
    print(f"drift read {fitted.drift:.4g} V/s, dc {fitted.dc:.6f} V")
    assert fitted.drift == pytest.approx(-2e5, rel=1e-4)
    assert fitted.dc == pytest.approx(0.9 - 2e5 * 45e-9, abs=1e-6)
    assert result.iip3_dbm == pytest.approx(twotone.measure(time, voltage).iip3_dbm, abs=1e-3)
    assert result.floor_db < -100


def test_stop_sets_the_window():
    time = grid(120e-9)
    voltage = full_record(time)
    short = twotone.measure(time, voltage, stop=70e-9)
    full = twotone.measure(time, voltage, window=100e-9)
    assert short.iip3_dbm == pytest.approx(full.iip3_dbm, abs=1e-3)
    with pytest.raises(MeasError, match="covers"):
        twotone.measure(time, voltage, stop=130e-9)


@pytest.mark.parametrize("stop", [50e-9, 69.9e-9])
def test_too_short_record_fails(stop):
    time = grid(stop)
    with pytest.raises(MeasError) as error:
        twotone.measure(time, full_record(time))
    print("refused:", error.value)


@pytest.mark.parametrize("garble", ["nan", "backwards", "coarse", "length", "silent"])
def test_garbled_record_fails(garble):
    time = grid()
    voltage = full_record(time)
    if garble == "nan":
        voltage[len(voltage) // 2] = np.inf
    elif garble == "backwards":
        time[len(time) // 2] = time[len(time) // 2 - 5]
    elif garble == "coarse":
        time = np.linspace(0, twotone.STOP, 2001)
        voltage = full_record(time)
    elif garble == "length":
        voltage = voltage[:-3]
    else:
        voltage = np.zeros_like(time)
    with pytest.raises(MeasError) as error:
        twotone.measure(time, voltage)
    print(f"{garble}: {error.value}")


def test_truncated_raw_file_fails(post, tmp_path):
    time = grid()
    plot = raw.Plot("two tones", "Transient Analysis", False, {"time": time, "v(rfout)": full_record(time)})
    raw.write(tmp_path / "iip3.raw", [plot])
    whole = post("iip3", tmp_path)
    assert whole.returncode == 0
    path = tmp_path / "iip3.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    result = post("iip3", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("stop, refused", [(twotone.STOP, False), (120e-9, False), (60e-9, True)])
def test_transistor_tones_need_the_whole_run(stop, refused, tmp_path):
    from meas import model
    time = grid(stop)
    plot = raw.Plot("two tones", "Transient Analysis", False, {"time": time, "v(rfout)": full_record(time)})
    raw.write(tmp_path / "transistor_tran.raw", [plot])
    if refused:
        with pytest.raises(MeasError, match="before 70 ns"):
            model.measure_tones(tmp_path, "transistor_tran.raw", -30.0)
        return
    result, products = model.measure_tones(tmp_path, "transistor_tran.raw", -30.0)
    assert result.iip3_low_dbm == pytest.approx(side_intercept(0.8, 2e-4), abs=0.005)
    assert abs(products.low) == pytest.approx(2e-4 / 0.8, rel=1e-3)
