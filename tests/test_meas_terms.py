"""Device term and stage intercept tests"""

import argparse
from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, raw, terms

ROOT = Path(__file__).resolve().parent.parent

F1 = 2.43e9
F2 = 2.45e9


@pytest.fixture
def run_terms(post):
    """Run one terms post through the command line and return the finished process."""
    return lambda name, folder, *options: post(name, folder, *options, module="meas.terms")


def sweep(folder, name, vector, g1, g3, a0=1e-3, g2=2e-2):
    x = np.arange(-0.09, 0.0901, 0.002)
    plot = raw.Plot("* dc sweep", "DC transfer characteristic", False,
                    {"v(v-sweep)": x, vector: a0 + g1 * x + g2 * x**2 + g3 * x**3})
    raw.write(folder / name, [plot])


def divider(folder, name, k, frequency=(2.44e9,)):
    frequency = np.asarray(frequency, dtype=float)
    gate = np.full(frequency.size, 0.3 + 0.4j)
    plot = raw.Plot("* divider", "AC Analysis", True,
                    {"frequency": frequency + 0j, terms.M1_GATE: gate, terms.M3_GATE: k * gate * 1j})
    raw.write(folder / name, [plot])


def tones(folder, name, g3_by_node, g1=10.0, amplitude=0.01):
    time = np.linspace(0, 110e-9, 27501)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    vectors = {"time": time}
    for vector, g3 in g3_by_node.items():
        vectors[vector] = g1 * x + g3 * x**3
    raw.write(folder / name, [raw.Plot("* two tones", "Transient Analysis", False, vectors)])


def intercept_dbm(g1, g3):
    return 10 * np.log10(4 / 3 * abs(g1 / g3) / 100 / 1e-3)


def test_terms_recover_cubic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sweep(tmp_path, "m1.raw", terms.M1_ID, 1.4e-2, -5e-2)
    values = terms.terms("m1.raw", terms.M1_ID)
    print("terms", values)
    assert values == pytest.approx({"id_ma": 1.0, "g1": 1.4e-2, "g2": 2e-2, "g3": -5e-2}, rel=1e-6)


def test_short_sweep_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    x = np.linspace(-0.05, 0.05, 51)
    raw.write(tmp_path / "m1.raw", [raw.Plot("* dc", "DC transfer characteristic", False,
                                             {"v(v-sweep)": x, terms.M1_ID: x})])
    with pytest.raises(MeasError, match="does not cover"):
        terms.terms("m1.raw", terms.M1_ID)


def test_divider_one_point_and_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    divider(tmp_path, "one.raw", 0.9)
    divider(tmp_path, "sweep.raw", 0.9, np.linspace(2.0e9, 2.8e9, 9))
    divider(tmp_path, "off.raw", 0.9, (2.0e9,))
    assert terms.divider("one.raw") == pytest.approx(0.9, rel=1e-12)
    assert terms.divider("sweep.raw") == pytest.approx(0.9, rel=1e-12)
    with pytest.raises(MeasError, match="needs"):
        terms.divider("off.raw")


def test_balance():
    assert terms.balance(-0.05, 0.1, 0.5) == pytest.approx(0.25)
    with pytest.raises(MeasError):
        terms.balance(0.0, 0.1, 0.9)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 0.5, 1.5, 2.0], 1.5),
    ([0.0, 1.0, 2.0], 1.0),
    ([2.0, 1.5, 0.5], 1.5),
])
def test_crossing(values, expected):
    assert terms.crossing(range(len(values)), values) == pytest.approx(expected)


def test_crossing_absent():
    with pytest.raises(MeasError, match="never cross"):
        terms.crossing([0, 1, 2], [1.2, 1.5, 1.9])


def test_code_list():
    assert terms.code_list("0,6-11") == [0, 6, 7, 8, 9, 10, 11]
    assert terms.code_list("3") == [3]
    for text in ("6-16", "8,6", "a-b", "2,2"):
        with pytest.raises(argparse.ArgumentTypeError):
            terms.code_list(text)


def test_gterms_post(run_terms, figures, tmp_path):
    sweep(tmp_path, "m1.raw", terms.M1_ID, 1.4e-2, -5e-2, a0=1.6e-3)
    sweep(tmp_path, "m3.raw", terms.M3_ID, 5e-3, 1.5e-1, a0=0.3e-3)
    divider(tmp_path, "divider.raw", 0.9)
    result = run_terms("gterms", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["m1_id_ma"] == pytest.approx(1.6, rel=1e-5)
    assert values["m3_g3"] == pytest.approx(0.15, rel=1e-5)
    assert values["k"] == pytest.approx(0.9, rel=1e-5)
    assert values["balance"] == pytest.approx(0.15 * 0.9**3 / 0.05, rel=1e-5)


def test_codes_post(run_terms, figures, tmp_path):
    for code in range(4):
        sweep(tmp_path, f"m1_c{code}.raw", terms.M1_ID, 1.4e-2, -5e-2)
        sweep(tmp_path, f"m3_c{code}.raw", terms.M3_ID, 5e-3, 0.05 * code)
        divider(tmp_path, f"divider_c{code}.raw", 1.0)
    result = run_terms("codes", tmp_path, "--codes", "0-3")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["balance_c2"] == pytest.approx(2.0, rel=1e-5)
    assert values["cancel_code"] == pytest.approx(1.0, abs=1e-4)
    assert values["closest_code"] == 1


def test_codes_post_missing_code(run_terms, tmp_path):
    sweep(tmp_path, "m1_c0.raw", terms.M1_ID, 1.4e-2, -5e-2)
    result = run_terms("codes", tmp_path, "--codes", "0-1")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("meas codes: error:")


def test_twotone_post(run_terms, figures, tmp_path):
    for code, g3 in ((0, -400.0), (6, -100.0), (7, -50.0), (8, -200.0)):
        tones(tmp_path, f"iip3_c{code}.raw", {"v(rfout)": g3})
    result = run_terms("twotone", tmp_path, "--codes", "0,6-8")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["best_code"] == 7
    assert values["iip3_c7"] == pytest.approx(intercept_dbm(10, -50), abs=0.2)
    assert values["best_iip3_dbm"] == values["iip3_c7"]


def test_stages_post(run_terms, figures, tmp_path):
    tones(tmp_path, "stages.raw", {"v(rfout)": -400.0, "v(xdut.xwiring.d)": -100.0,
                                   "v(xdut.xwiring.x)": -200.0})
    result = run_terms("stages", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    expected = intercept_dbm(10, -100) - intercept_dbm(10, -400)
    print(f"follower share {values['follower_share_db']:.3f} dB, expected {expected:.3f} dB")
    assert values["follower_share_db"] == pytest.approx(expected, abs=0.1)


def test_stages_post_missing_node(run_terms, tmp_path):
    tones(tmp_path, "stages.raw", {"v(rfout)": -400.0})
    result = run_terms("stages", tmp_path)
    assert result.returncode == 1
    assert "v(xdut.xwiring.d)" in result.stderr
