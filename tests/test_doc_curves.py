"""Datasheet curve and table tests"""

import importlib.util
import json
import shutil
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest
import skrf

from meas import MeasError, raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "doc"
CONFIG = CASES / "doc_case.toml"
CORNERS = ("tt", "ss_cold", "ff_cold")
Z0 = 50.0


def load(name):
    spec = importlib.util.spec_from_file_location(f"doc_{name}", ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


curves = load("curves")
results_table = load("results_table")


def attenuator(series, shunt):
    """Series resistor from port 1, then a shunt resistor at port 2, as S in 50 ohm."""
    z = np.array([[series + shunt, shunt], [shunt, shunt]], dtype=complex)
    return skrf.network.z2s(z[np.newaxis], z0=Z0)[0]


def sweep(corner, frequency=None):
    """A made-up two-port per corner, each with its own S11."""
    if frequency is None:
        frequency = np.linspace(1e9, 4e9, 31)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s11 = 0.1 + 0.05 * CORNERS.index(corner)
    s[:, 0, 0] = s11 * np.exp(-1j * frequency / 1e9)
    s[:, 1, 0] = 3.0 * np.exp(-2j * frequency / 1e9)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.2
    return frequency, s


def band_sweep(corner, points=17):
    return sweep(corner, np.linspace(2.40e9, 2.48e9, points))


def merged_sweep(corner):
    """The wide sweep's points outside the band and the band sweep's points."""
    wide, _ = sweep(corner)
    band, _ = band_sweep(corner)
    frequency = np.sort(np.concatenate((wide[(wide < 2.40e9) | (wide > 2.48e9)], band)))
    return sweep(corner, frequency)


def write_sp(folder, frequency, s, drop=None, names=("sp1.raw", "sp2.raw")):
    for port, name in enumerate(names):
        incident = np.zeros(2)
        incident[port] = 1.0
        reflected = s[:, :, port]
        voltage = np.sqrt(Z0) * (incident + reflected)
        current = (incident - reflected) / np.sqrt(Z0)
        vectors = {"frequency": frequency.astype(complex), "v(p1)": voltage[:, 0], "v(p2)": voltage[:, 1],
                   "i(vm1)": current[:, 0], "i(vm2)": current[:, 1]}
        if drop:
            vectors.pop(drop)
        raw.write(folder / name, [raw.Plot("sp", "AC Analysis", True, vectors)])


def write_band(folder, frequency, s):
    write_sp(folder, frequency, s, names=("sp1_band.raw", "sp2_band.raw"))


def write_noise(folder):
    frequency = np.linspace(2.40e9, 2.48e9, 17)
    # twice the source's own noise power gives 3.01 dB
    density = np.full(frequency.size, np.sqrt(4 * 1.380649e-23 * 290 * Z0))
    vectors = {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density}
    raw.write(folder / "noise.raw", [raw.Plot("noise", "Noise Spectral Density Curves", False, vectors)])


@pytest.fixture
def run(tmp_path):
    """A made-up sign-off run folder with the sp, noise and trim benches at every corner."""
    folder = tmp_path / "run"
    for corner in CORNERS:
        for bench in ("sp", "noise", "trim"):
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(CASES / "cells_extracted.spice", place / "cells.spice")
        write_sp(folder / "spec/sp" / corner, *sweep(corner))
        write_band(folder / "spec/sp" / corner, *band_sweep(corner))
        write_noise(folder / "spec/noise" / corner)
        shutil.copy(CASES / "trim_command.log", folder / "spec/trim" / corner / "command.log")
    (folder / "report.json").write_text(json.dumps({"name": "doc_case", "version": "test"}))
    records = tmp_path / "records"
    records.mkdir()
    for name in ("iip3_code", "iip3_temp", "iip3_power"):
        shutil.copy(CASES / f"{name}.csv", records)
    print("made-up run in", folder)
    return tmp_path


def make(base, *options):
    argv = ["--config", str(CONFIG), "--run", str(base / "run"), "--records", str(base / "records"),
            "--figures", str(base / "png"), "--s2p", str(base / "s2p"), *options]
    print("curves", " ".join(argv))
    return curves.main(argv)


def test_voltage_gain_of_attenuator():
    s = attenuator(30.0, 70.0)[np.newaxis]
    net = skrf.Network(frequency=skrf.Frequency.from_f([2.44e9], unit="hz"), s=s, z0=Z0)
    gain = curves.voltage_gain(net)[0]
    print("attenuator gain", gain)
    # port 2 open: 70 / (50 + 30 + 70) of the EMF, against half the EMF
    assert gain == pytest.approx(2 * 70 / 150, rel=1e-9)


def test_intercept_lines_in_both_orders():
    rows = curves.read_record(CASES / "iip3_power.csv")
    for order in (rows, rows[::-1]):
        p_in = [row["p_in_dbm"] for row in order]
        offset1, offset3, crossing = curves.intercept_lines(
            p_in, [row["fund_dbv"] for row in order], [row["im3_dbv"] for row in order])
        print("1:1 offset", offset1, "3:1 offset", offset3, "crossing", crossing)
        assert offset1 == pytest.approx(10.0)
        assert offset3 == pytest.approx(14.0)
        assert crossing == pytest.approx(-2.0)


def test_intercept_needs_two_points():
    with pytest.raises(MeasError, match="fewer than two"):
        curves.intercept_lines([-40.0, -20.0], [-30.0, -10.0], [-106.0, -46.0])


def test_s2p_reads_back(run, capsys):
    assert make(run, "--only", "s2p") == 0
    for corner in CORNERS:
        path = run / "s2p" / f"alolin_{corner}.s2p"
        net = skrf.Network(str(path))
        frequency, s = merged_sweep(corner)
        print(corner, "S11 read back", net.s[0, 0, 0], "given", s[0, 0, 0])
        assert np.allclose(net.f, frequency, rtol=1e-12)
        assert np.allclose(net.s, s, rtol=1e-9, atol=1e-12)
        assert np.allclose(net.z0, Z0)
        head = path.read_text().splitlines()[:4]
        assert any("signoff run" in line and "signoff test" in line for line in head)
        assert any("alolin_rfcore extracted layout (capacitance only)" in line for line in head)
    assert not (run / "png").exists()


def test_every_plot_is_drawn(run):
    assert make(run) == 0
    names = ["gain", "s11", "nf", "iip3_code", "iip3_temp", "im3"]
    for name in names:
        image = matplotlib.image.imread(run / "png" / f"alolin_{name}.png")
        print(name, image.shape)
        assert image.shape[:2] == (500, 800)


def test_records_left_out_only_when_told(run, capsys):
    shutil.rmtree(run / "records")
    assert make(run) == 1
    assert "iip3_code.csv" in capsys.readouterr().err

    assert make(run, "--no-records") == 0
    assert "left out" in capsys.readouterr().err
    assert (run / "png/alolin_iip3_code.png").is_file()
    assert not (run / "png/alolin_iip3_temp.png").exists()
    assert not (run / "png/alolin_im3.png").exists()


def test_missing_raw_fails(run, capsys):
    (run / "run/spec/sp/ss_cold/sp2.raw").unlink()
    assert make(run, "--only", "s2p") == 1
    assert "ss_cold/sp2.raw is missing" in capsys.readouterr().err


def test_s2p_holds_the_band_at_5_mhz(run):
    assert make(run, "--only", "s2p") == 0
    net = skrf.Network(str(run / "s2p" / "alolin_tt.s2p"))
    inside = net.f[(net.f >= 2.40e9 - 1) & (net.f <= 2.48e9 + 1)]
    print("in-band points", inside / 1e9)
    assert inside[0] == pytest.approx(2.40e9, abs=1) and inside[-1] == pytest.approx(2.48e9, abs=1)
    assert np.max(np.diff(inside)) == pytest.approx(5e6, rel=1e-9)
    assert inside.size == 17


def test_missing_band_run_fails(run, capsys):
    (run / "run/spec/sp/tt/sp1_band.raw").unlink()
    assert make(run, "--only", "s2p") == 1
    assert "tt/sp1_band.raw is missing" in capsys.readouterr().err


@pytest.mark.parametrize("points", [9, 2])
def test_coarse_band_run_fails(run, capsys, points):
    write_band(run / "run/spec/sp/ff_cold", *band_sweep("ff_cold", points))
    assert make(run, "--only", "s2p") == 1
    assert "at most 5 MHz" in capsys.readouterr().err


def test_band_run_without_edges_fails(run, capsys):
    write_band(run / "run/spec/sp/tt", *sweep("tt", np.linspace(2.405e9, 2.475e9, 15)))
    assert make(run, "--only", "s2p") == 1
    assert "band edges" in capsys.readouterr().err


def test_missing_vector_fails(run, capsys):
    write_sp(run / "run/spec/sp/tt", *sweep("tt"), drop="i(vm2)")
    assert make(run, "--only", "s2p") == 1
    assert "i(vm2)" in capsys.readouterr().err


def test_missing_trim_figure_fails(run, capsys):
    log = run / "run/spec/trim/ff_cold/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("iip3_c4 ")))
    assert make(run, "--no-records") == 1
    assert "iip3_c4" in capsys.readouterr().err


def test_record_missing_column_fails(tmp_path):
    text = (CASES / "iip3_temp.csv").read_text().replace("vdd,", "supply,", 1)
    (tmp_path / "iip3_temp.csv").write_text(text)
    with pytest.raises(MeasError, match="no column vdd"):
        curves.read_record(tmp_path / "iip3_temp.csv")


def test_record_garbled_number_fails(tmp_path):
    lines = (CASES / "iip3_code.csv").read_text().splitlines()
    lines[3] = lines[3].rsplit(",", 1)[0] + ",nan-ish"
    (tmp_path / "iip3_code.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="line 4"):
        curves.read_record(tmp_path / "iip3_code.csv")


def test_report_of_another_configuration_fails(run, capsys):
    (run / "run/report.json").write_text(json.dumps({"name": "alolin", "version": "test"}))
    assert make(run, "--only", "s2p") == 1
    assert "not of 'doc_case'" in capsys.readouterr().err


def test_netlist_label(tmp_path):
    config = curves.load_config(CONFIG)
    for case, expected in (("cells_extracted.spice", "alolin_rfcore extracted layout (capacitance only), "
                                                     "other cells schematic"),
                           ("cells_schematic.spice", "schematic")):
        shutil.copy(CASES / case, tmp_path / "cells.spice")
        assert curves.netlist_label(tmp_path, config) == expected
    shutil.copy(CASES / "cells_unknown.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasError, match="cannot tell"):
        curves.netlist_label(tmp_path, config)


def test_table_worst_in_both_orders():
    low = {"name": "iip3", "figure": "iip3.iip3_dbm", "min": -8}
    high = {"name": "nf", "figure": "noise.nf_db", "max": 5}
    found = [("tt", 2.0), ("ss_hot", -1.0)]
    for order in (found, found[::-1]):
        assert results_table.worst(low, order) == ("ss_hot", -1.0)
        assert results_table.worst(high, order) == ("tt", 2.0)


def test_table_marks_model_rows():
    assert results_table.row_netlist({"figure": "yield.pass"}, ["alolin_rfcore"]) == "model"
    assert results_table.row_netlist({"figure": "model.iip3_error_db"}, []) == "model"
    assert results_table.row_netlist({"figure": "iip3.iip3_dbm"}, ["alolin_rfcore"]) == "extracted layout"
    assert results_table.row_netlist({"figure": "iip3.iip3_dbm"}, []) == "schematic"


def test_table_block_needs_its_markers():
    with pytest.raises(ValueError, match="'trim' markers"):
        results_table.replace_block("no markers here\n", "trim", ["| a |"], "datasheet.md")
