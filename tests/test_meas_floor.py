"""IM3 products under the measurement floor"""

import shutil

import numpy as np
import pytest

from meas import MeasError, raw, twotone

F1 = 2.43e9
F2 = 2.45e9
NULL_DBM = 10.0


def null_record(folder, floor=1e-4, product=2e-4, name="iip3.raw"):
    """Two 1 V tones, both products and the empty bin between the tones at the given levels."""
    time = np.linspace(0, 120e-9, 30001)
    voltage = (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
               + product * np.cos(2 * np.pi * (2 * F1 - F2) * time) + product * np.cos(2 * np.pi * (2 * F2 - F1) * time)
               + floor * np.cos(2 * np.pi * (F1 + F2) / 2 * time))
    raw.write(folder / name, [raw.Plot("* two tones", "Transient Analysis", False, {"time": time, "v(rfout)": voltage})])
    return time, voltage


def test_bound_is_the_least_product_that_would_clear_the_floor(tmp_path):
    time, voltage = null_record(tmp_path)
    with pytest.raises(MeasError, match="above the floor"):
        twotone.measure(time, voltage)
    result = twotone.measure(time, voltage, bound=True)
    resolved = -30.0 - 20 * np.log10(2e-4) / 2
    bound = -30.0 - 20 * np.log10(1e-4 * 10 ** 0.5) / 2
    print(f"bound {result.iip3_dbm:.3f} dBm, product's own reading {resolved:.3f} dBm")
    assert result.bounded == ("low", "high")
    assert result.iip3_dbm == pytest.approx(bound, abs=0.01)
    assert result.iip3_dbm < resolved


def test_clear_products_are_not_bounded(tmp_path):
    time, voltage = null_record(tmp_path, floor=1e-6)
    result = twotone.measure(time, voltage, bound=True)
    assert result.bounded == ()
    assert result.iip3_dbm == pytest.approx(-30.0 - 20 * np.log10(2e-4) / 2, abs=0.01)


def test_clear_run_resolves_both_rows(post, figures, tmp_path):
    null_record(tmp_path, floor=1e-6)
    values = figures(post("iip3", tmp_path).stdout)
    assert values["iip3_bounded"] == 0
    assert values["iip3_resolved_dbm"] == values["iip3_dbm"]


def test_null_gives_a_bound_and_a_resolved_value_from_a_longer_run(post, figures, cases, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    null_record(tmp_path)
    shutil.copy(cases / "iip3_null.sp", tmp_path / "run.sp")
    result = post("iip3", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert "under the floor" in result.stderr

    # the worst-sample row takes the bound, which sits under the resolved value
    assert values["iip3_bounded"] == 1
    assert values["iip3_dbm"] < values["iip3_resolved_dbm"]

    # the three-sigma row takes the longer run's value
    assert values["iip3_resolved_dbm"] == pytest.approx(NULL_DBM, abs=0.05)
    assert values["iip3_long_floor_db"] < -100
    assert (tmp_path / "iip3_long.raw").is_file()


def test_unresolved_null_leaves_the_three_sigma_figure_out(post, figures, cases, tmp_path):
    null_record(tmp_path)
    deck = (cases / "iip3_null.sp").read_text().replace("- 13.333333*v(in)*v(in)*v(in)", "")
    (tmp_path / "run.sp").write_text(deck)
    result = post("iip3", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["iip3_bounded"] == 1
    assert "iip3_dbm" in values
    assert "iip3_resolved_dbm" not in values
    assert "left out" in result.stderr


def test_failed_rerun_leaves_the_three_sigma_figure_out(post, figures, tmp_path):
    null_record(tmp_path)
    result = post("iip3", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert "iip3_dbm" in values and "iip3_resolved_dbm" not in values
    assert "run.sp does not exist" in result.stderr


def test_a_bound_would_flatter_the_three_sigma_row():
    # 19 samples of mean +1.0 dBm and sigma 2.0 dB, and one deep null
    rng = np.random.default_rng(7)
    samples = rng.standard_normal(19)
    samples = 1.0 + 2.0 * (samples - samples.mean()) / samples.std(ddof=1)

    def three_sigma(null):
        values = np.append(samples, null)
        return values.mean() - 3 * values.std(ddof=1)

    resolved, bound = three_sigma(15.0), three_sigma(10.7)
    print(f"mean less three sigma: {resolved:.2f} dBm with the null resolved, {bound:.2f} dBm with its bound")
    assert bound > -8.0 > resolved
