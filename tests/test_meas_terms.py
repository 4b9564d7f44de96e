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


def operating_point(folder, name, core, top, foot):
    plot = raw.Plot("* op", "Operating Point", False,
                    {terms.CORE: np.array([core]), terms.RAUX_TOP: np.array([top]),
                     terms.RAUX_FOOT: np.array([foot])})
    raw.write(folder / name, [plot])


def bias_files(folder, core=1.75e-3, aux=0.15e-3, raux=2.4, aux_alone=0.17e-3):
    operating_point(folder, "bias.raw", core, 2e-3 + aux * raux, 2e-3)
    operating_point(folder, "alone.raw", aux_alone, 1e-3 + aux_alone * raux, 1e-3)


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
    sweep(tmp_path, "m1.raw", terms.CORE, 1.4e-2, -5e-2)
    values = terms.terms("m1.raw")
    print("terms", values)
    assert values == pytest.approx({"g1": 1.4e-2, "g2": 2e-2, "g3": -5e-2}, rel=1e-6)


def test_bias_splits_core_current(tmp_path, monkeypatch):
    # M3 carries 0.15 mA of the 1.75 mA core current, Raux is 2.4 ohm
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias_files(tmp_path)
    values = terms.bias()
    print("bias", values)
    assert values == pytest.approx({"core_ma": 1.75, "m1_ma": 1.6, "m3_ma": 0.15, "raux_ohm": 2.4}, rel=1e-9)


def test_bias_needs_the_auxiliary_on(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias_files(tmp_path, aux=0.0, aux_alone=5e-12)
    with pytest.raises(MeasError, match="M3 alone"):
        terms.bias()


def test_bias_missing_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    operating_point(tmp_path, "bias.raw", 1.75e-3, 2.36e-3, 2e-3)
    with pytest.raises(MeasError, match="alone.raw does not exist"):
        terms.bias()


def test_short_sweep_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    x = np.linspace(-0.05, 0.05, 51)
    raw.write(tmp_path / "m1.raw", [raw.Plot("* dc", "DC transfer characteristic", False,
                                             {"v(v-sweep)": x, terms.CORE: x})])
    with pytest.raises(MeasError, match="does not cover"):
        terms.terms("m1.raw")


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
    sweep(tmp_path, "m1.raw", terms.CORE, 1.4e-2, -5e-2, a0=1.75e-3)
    sweep(tmp_path, "m3.raw", terms.CORE, 5e-3, 1.5e-1, a0=1.75e-3)
    divider(tmp_path, "divider.raw", 0.9)
    bias_files(tmp_path)
    result = run_terms("gterms", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["m1_ma"] == pytest.approx(1.6, rel=1e-5)
    assert values["m3_ma"] == pytest.approx(0.15, rel=1e-5)
    assert values["m1_g3"] == pytest.approx(-0.05, rel=1e-5)
    assert values["m3_g3"] == pytest.approx(0.15, rel=1e-5)
    assert values["k"] == pytest.approx(0.9, rel=1e-5)
    assert values["balance"] == pytest.approx(0.15 * 0.9**3 / 0.05, rel=1e-5)


def test_codes_post(run_terms, figures, tmp_path):
    for code in range(4):
        sweep(tmp_path, f"m1_c{code}.raw", terms.CORE, 1.4e-2, -5e-2)
        sweep(tmp_path, f"m3_c{code}.raw", terms.CORE, 5e-3, 0.05 * code)
        divider(tmp_path, f"divider_c{code}.raw", 1.0)
    result = run_terms("codes", tmp_path, "--codes", "0-3")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["balance_c2"] == pytest.approx(2.0, rel=1e-5)
    assert values["cancel_code"] == pytest.approx(1.0, abs=1e-4)
    assert values["closest_code"] == 1


def test_codes_post_missing_code(run_terms, tmp_path):
    sweep(tmp_path, "m1_c0.raw", terms.CORE, 1.4e-2, -5e-2)
    result = run_terms("codes", tmp_path, "--codes", "0-1")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("meas codes: error:")


def test_stages_post(run_terms, figures, tmp_path):
    tones(tmp_path, "stages.raw", {"v(rfout)": -400.0, "v(xdut.xwiring.d)": -100.0,
                                   "v(xdut.xwiring.x)": -200.0})
    tones(tmp_path, "stages_c0.raw", {"v(rfout)": -1600.0, "v(xdut.xwiring.d)": -800.0,
                                      "v(xdut.xwiring.x)": -900.0})
    result = run_terms("stages", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    expected = intercept_dbm(10, -100) - intercept_dbm(10, -400)
    expected_c0 = intercept_dbm(10, -800) - intercept_dbm(10, -1600)
    print(f"follower share {values['follower_share_db']:.3f} dB, expected {expected:.3f} dB; "
          f"at code 0 {values['follower_share_db_c0']:.3f} dB, expected {expected_c0:.3f} dB")
    assert values["follower_share_db"] == pytest.approx(expected, abs=0.1)
    assert values["follower_share_db_c0"] == pytest.approx(expected_c0, abs=0.1)
    assert values["iip3_x_dbm_c0"] == pytest.approx(intercept_dbm(10, -900), abs=0.2)


def test_stages_post_missing_node(run_terms, tmp_path):
    tones(tmp_path, "stages.raw", {"v(rfout)": -400.0})
    result = run_terms("stages", tmp_path)
    assert result.returncode == 1
    assert "v(xdut.xwiring.d)" in result.stderr


def test_stages_post_missing_code0(run_terms, tmp_path):
    tones(tmp_path, "stages.raw", {"v(rfout)": -400.0, "v(xdut.xwiring.d)": -100.0,
                                   "v(xdut.xwiring.x)": -200.0})
    result = run_terms("stages", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "stages_c0.raw does not exist" in result.stderr


def test_phasors_post(run_terms, figures, tmp_path):
    # code 0 compresses at both nodes, code 5 expands at d
    tones(tmp_path, "phasors_c0.raw", {"v(rfout)": -400.0, "v(xdut.xwiring.d)": -100.0})
    tones(tmp_path, "phasors_c5.raw", {"v(rfout)": -200.0, "v(xdut.xwiring.d)": 50.0})
    result = run_terms("phasors", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert len(values) == 2 * 2 * 5
    amplitude = 0.01
    for code, node, g3 in ((0, "rfout", -400.0), (0, "d", -100.0), (5, "rfout", -200.0), (5, "d", 50.0)):
        expected = 0.75 * g3 / 10.0 * amplitude**2
        for side in ("low", "high"):
            real = values[f"im3_{side}_{node}_re_c{code}"]
            imag = values[f"im3_{side}_{node}_im_c{code}"]
            print(f"code {code} {node} {side}: {real:.5g} {imag:+.5g}j, expected {expected:.5g}")
            assert real == pytest.approx(expected, rel=0.01)
            assert abs(imag) < 0.01 * abs(expected)
        assert values[f"iip3_{node}_c{code}"] == pytest.approx(intercept_dbm(10, g3), abs=0.2)


def test_phasors_post_without_files(run_terms, tmp_path):
    result = run_terms("phasors", tmp_path)
    assert result.returncode == 1
    assert "no phasors_cN.raw" in result.stderr


def test_phasors_post_missing_node(run_terms, tmp_path):
    tones(tmp_path, "phasors_c0.raw", {"v(rfout)": -400.0})
    result = run_terms("phasors", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "v(xdut.xwiring.d)" in result.stderr
