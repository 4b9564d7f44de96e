"""IM3 phasor tests"""

import cmath
import math

import numpy as np
import pytest

from meas import MeasError, phasors, raw

F1 = 2.43e9
F2 = 2.45e9
AMPLITUDE = 0.01
G1 = 10.0


def record(g3, delay=0.0, phase_1=0.7, phase_2=-1.3, stop=120e-9, step=4e-12):
    """Two tones into g1 x + g3 x(t - delay)^3, on a simulator-like uneven time grid."""
    generator = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(step * generator.uniform(0.3, 1.0, int(stop / (0.3 * step))))))
    time = np.append(time[time < stop], stop)

    def tones(at):
        return AMPLITUDE * (np.cos(2 * np.pi * F1 * at + phase_1) + np.cos(2 * np.pi * F2 * at + phase_2))

    return time, G1 * tones(time) + g3 * tones(time - delay) ** 3


def delay_of(delay):
    return lambda frequency: cmath.exp(-2j * math.pi * frequency * delay)


def expected(g3, response=delay_of(0.0)):
    """Referred products when the cubic term passes the response; it also moves each fundamental by 9/4 g3 A^3."""
    cube = g3 * AMPLITUDE**3
    first = G1 * AMPLITUDE + 2.25 * cube * response(F1)
    second = G1 * AMPLITUDE + 2.25 * cube * response(F2)
    unit_1 = first / abs(first)
    unit_2 = second / abs(second)
    low = 0.75 * cube * response(2 * F1 - F2) / (unit_1**2 * unit_2.conjugate()) / abs(first)
    high = 0.75 * cube * response(2 * F2 - F1) / (unit_2**2 * unit_1.conjugate()) / abs(second)
    return {"low": low, "high": high}


@pytest.mark.parametrize("g3", [-400.0, 250.0])
def test_memoryless_cubic(g3):
    # a compressing cubic reads 180 degrees, an expanding one 0, whatever the tones' phases
    result = phasors.measure(*record(g3))
    target = expected(g3)
    print(f"g3 {g3}: low {result.low:.6g} high {result.high:.6g}, expected {target['low']:.6g}")
    for side in ("low", "high"):
        assert abs(target[side].imag) < 1e-12
        assert abs(getattr(result, side) - target[side]) < 1e-3 * abs(target[side])
    assert abs(result.fundamental_1) == pytest.approx(G1 * AMPLITUDE + 2.25 * g3 * AMPLITUDE**3, rel=1e-3)


@pytest.mark.parametrize("delay", [20e-12, -35e-12])
def test_delayed_cubic_keeps_its_phase(delay):
    # the cubic's delay turns each product by its own frequency, a known angle that catches
    # a doubled or missing fundamental phase and a conjugated product
    g3 = -400.0
    result = phasors.measure(*record(g3, delay))
    targets = expected(g3, delay_of(delay))
    for side in ("low", "high"):
        measured = getattr(result, side)
        target = targets[side]
        print(f"delay {delay * 1e12:g} ps, {side}: angle {phasors.degrees(measured):.3f} deg, "
              f"expected {phasors.degrees(target):.3f} deg")
        assert abs(phasors.wrap(phasors.degrees(measured) - phasors.degrees(target))) < 0.05
        assert abs(measured) == pytest.approx(abs(target), rel=1e-3)
    # the products sit 17 to 31 degrees from 180, and 0.4 to 0.6 degrees apart
    assert abs(phasors.wrap(phasors.degrees(result.low) - 180.0)) > 15.0
    assert abs(phasors.degrees(result.low) - phasors.degrees(result.high)) > 0.3


def test_tone_phases_drop_out():
    first = phasors.measure(*record(-400.0, 20e-12, 0.7, -1.3))
    second = phasors.measure(*record(-400.0, 20e-12, -2.1, 0.4))
    print(f"low {first.low:.5g} and {second.low:.5g}")
    assert abs(first.low - second.low) < 0.005 * abs(first.low)
    assert abs(first.high - second.high) < 0.005 * abs(first.high)


def test_intercept_matches_two_tone_formula():
    result = phasors.measure(*record(-400.0))
    target = -30.0 + 10 * math.log10(4.0 / 3.0 * G1 / 400.0 / AMPLITUDE**2)
    print(f"iip3 {result.iip3_dbm(-30.0):.3f} dBm, expected {target:.3f} dBm")
    assert result.iip3_dbm(-30.0) == pytest.approx(target, abs=0.05)


def test_worse_side_sets_the_intercept():
    for low, high in ((-0.002, 0.001j), (0.001, -0.002j)):
        products = phasors.Phasors(1.0, 1.0, low, high)
        worse = max(abs(low), abs(high))
        assert products.iip3_dbm(-30.0) == pytest.approx(-30.0 - 10 * math.log10(worse))


@pytest.mark.parametrize("lead", [12.0, -12.0])
def test_auxiliary_vector(lead):
    main = 0.004 * cmath.exp(1j * math.radians(170.0))
    aux = 0.8 * abs(main) * cmath.exp(1j * math.radians(170.0 - 180.0 + lead))
    vector, ratio, angle = phasors.auxiliary(main + aux, main)
    print(f"lead {lead}: ratio {ratio:.4f}, angle from antiphase {angle:+.3f}")
    assert vector == pytest.approx(aux)
    assert ratio == pytest.approx(0.8)
    assert angle == pytest.approx(lead)


def test_auxiliary_refuses_no_vector():
    with pytest.raises(MeasError, match="no vector"):
        phasors.auxiliary(0.003 + 0.001j, 0.003 + 0.001j)
    with pytest.raises(MeasError, match="code 0"):
        phasors.auxiliary(0.003, 0.0)


@pytest.mark.parametrize("angle, folded", [(190.0, -170.0), (-190.0, 170.0), (180.0, 180.0), (-180.0, 180.0),
                                           (540.0, 180.0), (12.5, 12.5)])
def test_wrap(angle, folded):
    assert phasors.wrap(angle) == pytest.approx(folded)


def test_best_code_both_orders():
    assert phasors.best_code({0: -6.0, 7: 1.5, 9: 0.5}) == 7
    assert phasors.best_code({0: -6.0, 7: 0.5, 9: 1.5}) == 9
    assert phasors.best_code({9: 1.0, 3: 1.0}) == 3
    with pytest.raises(MeasError):
        phasors.best_code({})
    with pytest.raises(MeasError, match="code 4"):
        phasors.best_code({3: 1.0, 4: float("nan")})


def test_short_record_is_refused():
    time, voltage = record(-400.0, stop=60e-9)
    with pytest.raises(MeasError, match="settling"):
        phasors.measure(time, voltage)


@pytest.mark.parametrize("stop", [70e-9, 120e-9])
def test_phase_is_counted_from_the_record_start(stop):
    # phases that followed the window would turn the follower's products between decks
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    voltage = 0.3 * np.cos(2 * np.pi * F1 * time + 0.9) + 0.2 * np.cos(2 * np.pi * F2 * time - 2.2) \
        + 1e-3 * np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.4)
    result = phasors.spectrum(time, voltage)
    assert result["f1"] == pytest.approx(0.3 * cmath.exp(0.9j), abs=1e-7)
    assert result["f2"] == pytest.approx(0.2 * cmath.exp(-2.2j), abs=1e-7)
    assert result["low"] == pytest.approx(1e-3 * cmath.exp(0.4j), abs=1e-7)
    assert abs(result["high"]) < 1e-8


def test_missing_tone_is_refused():
    time = np.linspace(0, 120e-9, 60001)
    voltage = 0.1 * np.cos(2 * np.pi * F1 * time)
    with pytest.raises(MeasError, match="fundamental is zero"):
        phasors.refer({"f1": 0.1, "f2": 0j, "low": 1e-4, "high": 1e-4})
    result = phasors.measure(time, voltage)
    assert abs(result.fundamental_2) < 1e-6


def test_ngspice_cubic_through_rc(ngspice, tmp_path):
    # the cubic term passes an RC low-pass, so each product lags by atan(2 pi f R C)
    ngspice("phasors_rc.sp", tmp_path)
    plot = raw.find_plot(raw.read(tmp_path / "phasors.raw"), "Transient Analysis", ["time", "v(out)"])
    result = phasors.measure(np.real(plot.vector("time")), np.real(plot.vector("v(out)")))
    targets = expected(-400.0, lambda frequency: 1.0 / (1.0 + 2j * math.pi * frequency * 1e3 * 38e-15))
    for side in ("low", "high"):
        measured = getattr(result, side)
        target = targets[side]
        print(f"ngspice {side}: {abs(measured):.5g} at {phasors.degrees(measured):.2f} deg, "
              f"expected {abs(target):.5g} at {phasors.degrees(target):.2f} deg")
        assert abs(phasors.wrap(phasors.degrees(measured) - phasors.degrees(target))) < 0.2
        assert abs(measured) == pytest.approx(abs(target), rel=2e-3)
