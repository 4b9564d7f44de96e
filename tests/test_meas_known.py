"""Known-answer tests of the model's figures"""

import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from meas import model, raw, twotone

P_IN_DBM = -30.0


# gain from half the EMF

def test_gain_is_from_half_the_emf():
    half = model.amplitude(P_IN_DBM) / 2
    result = SimpleNamespace(amplitudes={"f1": 10 * half, "f2": 10 * half})
    print(f"EMF peak {model.amplitude(P_IN_DBM) * 1e3:.3f} mV, gain {model.gain_db(result, P_IN_DBM):.4f} dB")
    assert model.gain_db(result, P_IN_DBM) == pytest.approx(20.0, abs=1e-9)


def test_gain_is_the_mean_of_both_tones():
    half = model.amplitude(P_IN_DBM) / 2
    result = SimpleNamespace(amplitudes={"f1": 8 * half, "f2": 12 * half})
    assert model.gain_db(result, P_IN_DBM) == pytest.approx(20.0, abs=1e-9)


# phase of the worse side

@pytest.mark.parametrize("low, high, expected", [(1.5, 3.0, 30.0), (3.0, 1.5, 120.0)])
def test_worse_phase_is_of_the_lower_intercept(low, high, expected):
    result = SimpleNamespace(iip3_low_dbm=low, iip3_high_dbm=high)
    products = SimpleNamespace(low=np.exp(1j * math.radians(30.0)), high=np.exp(1j * math.radians(120.0)))
    assert model.worse_phase(result, products) == pytest.approx(expected, abs=1e-9)


# split of the core current at Raux

RAUX = 2.5
NODES = {"g": 0.62, "s": 0.004, "ga": 0.48, "sa": 0.0045, "x": 0.35}
M1_LAW = (1.5e-3, 14.8e-3, 36e-3, -29e-3)
M3_LAW = (0.2e-3, 2.5e-3, 26e-3, 146e-3)


def law(terms, offset):
    return terms[0] + terms[1] * offset + terms[2] * offset**2 + terms[3] * offset**3


def sweep_plot(folder, name, gate, m1_current, m3_current, m3_gate):
    """A vbm or vba sweep: Ls carries both currents, Raux M3's alone from sa to s."""
    s = np.full_like(gate, NODES["s"])
    sa = s + m3_current * RAUX
    vectors = {"i(core)": m1_current + m3_current, "v(xdut.g)": NODES["g"] + gate, "v(xdut.s)": s,
               "v(xdut.ga)": NODES["ga"] + m3_gate + (sa - NODES["sa"]), "v(xdut.sa)": sa,
               "v(xdut.x)": np.full_like(gate, NODES["x"])}
    raw.write(folder / name, [raw.Plot("sweep", "DC transfer characteristic", False, vectors)])


def test_raux_split_gives_each_device_its_own_current(tmp_path):
    offset = np.arange(-0.2, 0.2001, 0.004)

    # M1's sweep moves M3 too, through a current of its own shape, so that a wrong split shows
    sweep_plot(tmp_path, "model_m1.raw", offset, law(M1_LAW, offset), law(M3_LAW, 0.3 * offset**2), np.zeros_like(offset))
    sweep_plot(tmp_path, "model_m3.raw", np.zeros_like(offset), law(M1_LAW, 0.2 * offset**2), law(M3_LAW, offset), offset)
    p = {"raux": RAUX, **{f"{device}_{name}": 0.0 for device in ("m1", "m3") for name in model.DRAIN_NAMES}}
    nodes = dict(NODES)
    nodes["sa"] = NODES["s"] + M3_LAW[0] * RAUX
    terms = model.sweep_terms(tmp_path, nodes, p, (0.07, 0.07))
    print("terms", terms)
    for device, expected in (("m1", M1_LAW), ("m3", M3_LAW)):
        for order in (1, 2, 3):
            assert terms[f"{device}_g{order}"] == pytest.approx(expected[order], rel=1e-6)


# follower correction

FOLLOWER = {"sf_w": 20e-3, "sf_o": -3e-3, "sf_ww": 40e-3, "sf_wo": 0.0, "sf_oo": 0.0, "sf_www": 0.3,
            "sf_wwo": 0.0, "sf_woo": 0.0, "sf_ooo": 0.0, "cgs_sf": 91e-15, "c_out": 53e-15}


@pytest.fixture
def follower_target(tmp_path):
    """Two-tone record of a follower law with known cubic current and charge, as the buffer's."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    truth = dict(FOLLOWER, sf_www=0.45, sf_www_c=2e-12)
    model.follower_law_products(tmp_path, truth, "truth")

    # write it as the buffer's two-tone deck does, its output named out
    plot = raw.find_plot(raw.read(tmp_path / "model_follower_truth.raw"), "Transient Analysis", ["time", "v(out_truth)"])
    vectors = {"time": np.real(plot.vector("time")), "v(out)": np.real(plot.vector("v(out_truth)"))}
    raw.write(tmp_path / "model_follower_tran.raw", [raw.Plot("truth", "Transient Analysis", False, vectors)])
    return truth


def test_follower_correction_recovers_the_cubic_terms(follower_target, tmp_path):
    result = model.follower_correction(tmp_path, dict(FOLLOWER))
    print("correction", result)
    assert result["sf_www"] == pytest.approx(follower_target["sf_www"], rel=0.05)
    assert result["sf_www_c"] == pytest.approx(follower_target["sf_www_c"], rel=0.05)
    assert result["follower_im3_gap_db"] > 0
