"""Bench post command tests"""

import shutil

import numpy as np
import pytest

from meas import raw

F1 = 2.43e9
F2 = 2.45e9


def tone_record(folder, name, g3, g1=10.0, amplitude=0.01):
    time = np.linspace(0, 110e-9, 27501)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    plot = raw.Plot("* two tones", "Transient Analysis", False,
                    {"time": time, "v(rfout)": g1 * x + g3 * x**3})
    raw.write(folder / name, [plot])


def intercept_dbm(g1, g3):
    return 10 * np.log10(4 / 3 * abs(g1 / g3) / 100 / 1e-3)


def port_runs(folder, resistance=30.0, drop=None):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    current = 1 / (resistance + 100)
    for name, sign in (("sp1.raw", 1), ("sp2.raw", -1)):
        near = 1 - 50 * current
        far = 50 * current
        vectors = {
            "frequency": frequency + 0j,
            "v(p1)": np.full(31, near if sign > 0 else far) + 0j,
            "v(p2)": np.full(31, far if sign > 0 else near) + 0j,
            "i(vm1)": np.full(31, sign * current) + 0j,
            "i(vm2)": np.full(31, -sign * current) + 0j,
        }
        if drop and name == "sp2.raw":
            del vectors[drop]
        raw.write(folder / name, [raw.Plot("* series resistor", "AC Analysis", True, vectors)])


def dc_sweep(folder):
    x = np.linspace(-0.1, 0.1, 201)
    plot = raw.Plot("* dc transfer", "DC transfer characteristic", False,
                    {"v(v-sweep)": x, "i(vdd)": 1e-3 + 2e-2 * x - 3e-2 * x**2 + 4e-1 * x**3})
    raw.write(folder / "dc.raw", [plot], binary=False)


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("meas ")


def test_iip3(post, figures, tmp_path):
    tone_record(tmp_path, "iip3.raw", -400.0)
    result = post("iip3", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert list(values) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "floor_db", "iip3_bounded",
                            "iip3_resolved_dbm"]
    assert values["iip3_dbm"] == pytest.approx(intercept_dbm(10, -400), abs=0.2)


def test_iip3_tone_power_option(post, figures, tmp_path):
    tone_record(tmp_path, "iip3.raw", -400.0)
    base = figures(post("iip3", tmp_path).stdout)["iip3_dbm"]
    moved = figures(post("iip3", tmp_path, "--p-in", "-33").stdout)["iip3_dbm"]
    assert moved - base == pytest.approx(-3.0, abs=1e-4)


@pytest.mark.parametrize("better", ["ds_code.raw", "ds_code0.raw"])
def test_ds(post, figures, tmp_path, better):
    worse = "ds_code0.raw" if better == "ds_code.raw" else "ds_code.raw"
    tone_record(tmp_path, better, -100.0)
    tone_record(tmp_path, worse, -400.0)
    result = post("ds", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    step = intercept_dbm(10, -100) - intercept_dbm(10, -400)
    expected = step if better == "ds_code.raw" else -step
    print(f"improvement {values['improvement_db']:.3f} dB, expected {expected:.3f} dB")
    assert values["improvement_db"] == pytest.approx(expected, abs=0.1)
    assert values["improvement_db"] == pytest.approx(values["iip3_code_dbm"] - values["iip3_code0_dbm"])


def test_sp(post, figures, tmp_path):
    port_runs(tmp_path)
    result = post("sp", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert list(values) == ["s11_db", "s22_db", "s21_db", "k_min", "delta_max"]
    assert values["s11_db"] == pytest.approx(20 * np.log10(30 / 130), abs=1e-4)
    assert values["s21_db"] == pytest.approx(20 * np.log10(100 / 130), abs=1e-4)
    # a single series element sits exactly on K = 1
    assert values["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert values["delta_max"] < 1


def test_cubic(post, figures, tmp_path):
    dc_sweep(tmp_path)
    result = post("cubic", tmp_path, "--vector", "i(vdd)")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values == pytest.approx({"g1": 2e-2, "g2": -3e-2, "g3": 4e-1}, rel=1e-5)


def test_unset_folder(post):
    refused(post("iip3", None))


def test_missing_file(post, tmp_path):
    tone_record(tmp_path, "ds_code.raw", -400.0)
    refused(post("ds", tmp_path))


def test_truncated_ngspice_file(post, probes, tmp_path):
    data = (probes / "raw_probe_bin.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:int(len(data) * 0.9)])
    refused(post("noise", tmp_path))


def test_whole_ngspice_file_reads(post, probes, tmp_path):
    # the probe's noise sweep misses the band, so the post must still refuse
    shutil.copy(probes / "raw_probe_bin.raw", tmp_path / "noise.raw")
    result = post("noise", tmp_path)
    refused(result)
    assert "does not cover" in result.stderr


def test_garbled_header(post, tmp_path):
    dc_sweep(tmp_path)
    path = tmp_path / "dc.raw"
    path.write_text(path.read_text().replace("No. Points: 201", "No. Points: two hundred"))
    refused(post("cubic", tmp_path, "--vector", "i(vdd)"))


def test_missing_vector(post, tmp_path):
    port_runs(tmp_path, drop="i(vm2)")
    result = post("sp", tmp_path)
    refused(result)
    assert "i(vm2)" in result.stderr


def test_missing_cubic_vector(post, tmp_path):
    dc_sweep(tmp_path)
    refused(post("cubic", tmp_path, "--vector", "i(vnothing)"))


def test_nan_is_refused(post, tmp_path):
    time = np.linspace(0, 110e-9, 27501)
    voltage = np.sin(2 * np.pi * F1 * time)
    voltage[100] = np.nan
    raw.write(tmp_path / "iip3.raw", [raw.Plot("* nan", "Transient Analysis", False,
                                                {"time": time, "v(rfout)": voltage})])
    refused(post("iip3", tmp_path))


def test_stale_run_is_refused(post, tmp_path):
    tone_record(tmp_path, "iip3.raw", -400.0)
    data = (tmp_path / "iip3.raw").read_bytes()
    (tmp_path / "iip3.raw").write_bytes(data + data)
    refused(post("iip3", tmp_path))


def test_unknown_bench(post, tmp_path):
    result = post("nokit", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
