"""Model record tests"""

import csv
import math
import shutil
import sys

import numpy as np
import pytest

from meas import MeasError, model, records, trim, twotone
from meas.twotone import TwoTone

sys.path.insert(0, str(records.ROOT / "doc"))
import curves  # noqa: E402


def cubic_tones(p_in_dbm, iip3_dbm, g1=10.0, stop=120e-9):
    """A memoryless cubic driven by two tones whose amplitude and intercept follow the two-tone post."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (p_in_dbm / 10))
    intercept = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    g3 = -4.0 / 3.0 * g1 / intercept**2
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    x = amplitude * (np.cos(2 * np.pi * twotone.F1 * time) + np.cos(2 * np.pi * twotone.F2 * time))
    return time, g1 * x + g3 * x**3, amplitude, intercept


def two_tone(iip3_low, iip3_high, f1=0.1, f2=0.3, low=1e-4, high=1e-3):
    amplitudes = {"f1": f1, "f2": f2, "low": low, "high": high, "floor": 1e-9}
    return TwoTone(min(iip3_low, iip3_high), iip3_low, iip3_high, -100.0, amplitudes)


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.reader(handle))


# tone figures

@pytest.mark.parametrize("p_in, iip3", [(-30.0, 2.0), (-20.0, 6.0)])
def test_tone_figures_known_answer(p_in, iip3):
    time, voltage, amplitude, intercept = cubic_tones(p_in, iip3)
    figures = records.tone_figures(twotone.measure(time, voltage, p_in))
    fundamental = 20 * math.log10(10.0 * amplitude)
    im3 = 20 * math.log10(10.0 * amplitude**3 / intercept**2)
    print(f"{p_in} dBm: {figures}, expected fundamental {fundamental:.3f}, IM3 {im3:.3f} dBV")
    assert figures["fund_dbv"] == pytest.approx(fundamental, abs=0.2)
    assert figures["im3_dbv"] == pytest.approx(im3, abs=0.2)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.2)


def test_tone_figures_take_worse_side_either_order():
    worse_low = records.tone_figures(two_tone(-1.0, 2.0))
    worse_high = records.tone_figures(two_tone(2.0, -1.0))
    assert worse_low["im3_dbv"] == pytest.approx(-80.0)
    assert worse_high["im3_dbv"] == pytest.approx(-60.0)
    assert worse_low["fund_dbv"] == pytest.approx(20 * math.log10(0.2))
    assert worse_low["iip3_dbm"] == worse_high["iip3_dbm"] == -1.0


def test_tone_figures_refuse_zero_product():
    with pytest.raises(MeasError):
        records.tone_figures(two_tone(-1.0, 2.0, low=0.0))


# sweeps keep failed points

def test_code_sweep_keeps_failures_and_goes_on():
    def measure(code):
        if code == 2:
            raise MeasError("ngspice exited with 1 on model_core.sp")
        if code == 5:
            raise ZeroDivisionError("division by zero")
        return -float(code)

    rows = records.code_sweep("tt", measure, codes=range(8))
    assert [row["code"] for row in rows] == list(range(8))
    assert rows[2]["iip3_dbm"] is None and "model_core.sp" in rows[2]["error"]
    assert rows[5]["iip3_dbm"] is None and rows[5]["error"].startswith("ZeroDivisionError")
    assert rows[7] == {"corner": "tt", "code": 7, "iip3_dbm": -7.0, "error": ""}


def test_power_sweep_failed_extraction_fails_every_power():
    def extract():
        raise MeasError("supply is 1.62 V, the run asked for 1.8 V")

    rows = records.power_sweep("tt", extract, lambda params, p_in: {}, powers=(-30, -20))
    assert [row["p_in_dbm"] for row in rows] == [-30, -20]
    for row in rows:
        assert row["error"].startswith("extraction failed: supply is 1.62 V")
        assert row["iip3_dbm"] is None and row["fund_dbv"] is None


def test_power_sweep_one_power_fails():
    def measure(params, p_in):
        if p_in == -40:
            raise MeasError("IM3 low product is 3.7 dB above the floor, needs 10 dB")
        return {"fund_dbv": p_in + params, "im3_dbv": 3 * p_in, "iip3_dbm": 1.0}

    rows = records.power_sweep("tt", lambda: 8.0, measure, powers=(-40, -30))
    assert rows[0]["error"] and rows[0]["fund_dbv"] is None
    assert rows[1]["error"] == "" and rows[1]["fund_dbv"] == -22.0


def test_temp_sweep_rows():
    rows = records.temp_sweep("ss", 11, lambda temp: temp / 10.0, temperatures=(-20, 85))
    assert rows == [{"process": "ss", "code": 11, "temp_c": -20, "vdd": 1.8, "iip3_dbm": -2.0, "error": ""},
                    {"process": "ss", "code": 11, "temp_c": 85, "vdd": 1.8, "iip3_dbm": 8.5, "error": ""}]


def test_record_points():
    assert records.POWERS[0] == -40 and records.POWERS[-1] == -10 and len(records.POWERS) == 16
    assert records.TEMPERATURES == (-20, 0, 27, 50, 85)


# code figures

@pytest.mark.parametrize("values, best", [({8: 1.0, 9: 2.0, 10: 0.5}, 9), ({8: 2.0, 9: 1.0, 10: 0.5}, 8)])
def test_corner_figures_best_code_either_order(values, best):
    rows = [{"code": code, "iip3_dbm": value, "error": ""} for code, value in values.items()]
    figures = records.corner_figures("code", rows, 10)
    assert figures["best_code"] == best and figures["best_iip3_dbm"] == 2.0
    assert figures["table_code"] == 10 and figures["table_iip3_dbm"] == 0.5
    assert figures["failed_points"] == 0


def test_corner_figures_count_failures():
    rows = [{"code": 3, "iip3_dbm": 1.0, "error": ""}, {"code": 4, "iip3_dbm": None, "error": "failed"}]
    figures = records.corner_figures("code", rows, 4)
    assert figures["failed_points"] == 1 and "table_iip3_dbm" not in figures and "iip3_c4" not in figures


# the command under signoff, with the model stubbed

@pytest.fixture
def signoff(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "trim_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "trim_cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_TRIM_CORNER", "1")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    calls = []

    def extract(folder, header, netlist, code=None, temp=None, vdd=None):
        calls.append({"folder": folder.name, "code": code, "temp": temp, "vdd": vdd})
        if code == 3:
            raise MeasError("the code pins read 2, the run asked for code 3")
        return {"code": code, "temp": temp}, {}

    def model_tones(folder, params, p_in_dbm=-30.0, name="model_tran.raw"):
        calls[-1].update({"p_in": p_in_dbm, "name": name})
        iip3 = 0.1 * params["code"] + 0.01 * params["temp"]
        return two_tone(iip3, iip3 + 1.0, f1=0.5, f2=0.5, low=1e-3), None

    monkeypatch.setattr(model, "extract", extract)
    monkeypatch.setattr(model, "model_tones", model_tones)
    return tmp_path, calls


def test_code_command_writes_every_point(signoff, capsys):
    folder, calls = signoff
    assert records.main(["code"]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    assert [call["code"] for call in calls] == list(trim.CODES)
    assert all(call["temp"] == 27.0 and call["vdd"] == 1.8 for call in calls)
    assert len({call["folder"] for call in calls}) == 16

    rows = read_rows(folder / "record.csv")
    assert rows[0] == ["corner", "code", "iip3_dbm", "error"]
    assert len(rows) == 17
    assert rows[4][:3] == ["ss_hot", "3", ""] and "code 3" in rows[4][3]
    assert rows[16] == ["ss_hot", "15", "1.7700", ""]
    assert "best_code = 15" in output.out and "failed_points = 1" in output.out
    assert f"table_code = {trim.table_code(1)}" in output.out
    assert "failed point code 3" in output.err


def test_power_command_at_corner_conditions(signoff):
    folder, calls = signoff
    assert records.main(["power"]) == 0
    assert len(calls) == 1 and calls[0]["temp"] == 85.0 and calls[0]["vdd"] == 1.62
    assert calls[0]["code"] == trim.table_code(1)
    rows = read_rows(folder / "record.csv")
    assert rows[0] == ["corner", "p_in_dbm", "fund_dbv", "im3_dbv", "iip3_dbm", "error"]
    assert [row[1] for row in rows[1:]] == [str(power) for power in records.POWERS]
    assert rows[1][2:4] == ["-6.0206", "-60.0000"]


def test_temp_command_holds_code_and_supply(signoff):
    folder, calls = signoff
    code = trim.table_code(1)
    assert records.main(["temp"]) == (1 if code == 3 else 0)
    assert [call["temp"] for call in calls] == list(records.TEMPERATURES)
    assert all(call["code"] == code and call["vdd"] == 1.8 for call in calls)
    rows = read_rows(folder / "record.csv")
    assert rows[0] == ["process", "code", "temp_c", "vdd", "iip3_dbm", "error"]
    assert rows[1][:4] == ["ss", str(code), "-20", "1.8"]


def test_command_without_signoff_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert records.main(["code"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# collection

@pytest.fixture
def run(tmp_path, cases):
    shutil.copytree(cases / "records" / "run", tmp_path / "run")
    return tmp_path / "run"


def test_collect_code_keeps_failures_apart(run, tmp_path):
    out = tmp_path / "records"
    assert records.main(["code", "--collect", str(run), "--corners", "tt,ss_cold", "--out", str(out)]) == 1
    rows = curves.read_record(out / "iip3_code.csv")
    assert len(rows) == 16 + 14
    assert rows[9] == {"corner": "tt", "code": 9.0, "iip3_dbm": 3.0}
    assert rows[16] == {"corner": "ss_cold", "code": 1.0, "iip3_dbm": -1.5}
    assert read_rows(out / "iip3_code.csv")[0] == ["corner", "code", "iip3_dbm"]

    failures = read_rows(out / "failures.csv")
    assert failures[0] == records.FAILURE_COLUMNS
    assert [row[:3] for row in failures[1:]] == [["iip3_code", "ss_cold", "0"], ["iip3_code", "ss_cold", "15"]]
    assert "singular matrix" in failures[1][-1] and "no result" in failures[2][-1]


def test_collect_power_and_temp_read_by_curves(run, tmp_path):
    out = tmp_path / "records"
    assert records.main(["power", "--collect", str(run), "--corners", "tt", "--out", str(out)]) == 0
    assert records.main(["temp", "--collect", str(run), "--corners", "tt", "--out", str(out)]) == 0
    power = curves.read_record(out / "iip3_power.csv")
    *_, crossing = curves.intercept_lines([row["p_in_dbm"] for row in power], [row["fund_dbv"] for row in power],
                                          [row["im3_dbv"] for row in power])
    assert crossing == pytest.approx(10.0)
    temp = curves.read_record(out / "iip3_temp.csv")
    assert [row["temp_c"] for row in temp] == [-20.0, 0.0, 27.0, 50.0, 85.0]
    assert temp[0] == {"process": "tt", "code": 10.0, "temp_c": -20.0, "vdd": 1.8, "iip3_dbm": 2.47}
    assert read_rows(out / "failures.csv") == [records.FAILURE_COLUMNS]


def test_collect_keeps_other_records_failures(run, tmp_path):
    out = tmp_path / "records"
    records.main(["code", "--collect", str(run), "--corners", "tt,ss_cold", "--out", str(out)])
    assert records.main(["temp", "--collect", str(run), "--corners", "tt", "--out", str(out)]) == 0
    assert len(read_rows(out / "failures.csv")) == 3
    assert records.main(["code", "--collect", str(run), "--corners", "tt", "--out", str(out)]) == 0
    assert read_rows(out / "failures.csv") == [records.FAILURE_COLUMNS]


def test_collect_missing_corner_fails(run, tmp_path, capsys):
    out = tmp_path / "records"
    assert records.main(["temp", "--collect", str(run), "--corners", "tt,ff_cold", "--out", str(out)]) == 1
    failures = read_rows(out / "failures.csv")
    assert failures[1][:2] == ["iip3_temp", "ff_cold"] and "cannot read" in failures[1][-1]
    assert "ff_cold" in capsys.readouterr().err


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("corner,code,iip3_dbm,error", "corner,code,iip3_dbm"),
    lambda text: text.replace("tt,4,0.5000,", "tt,4,0.5o00,"),
    lambda text: text.replace("tt,4,0.5000,", "tt,4,0.5000,ngspice exited with 1"),
    lambda text: text.replace("tt,4,0.5000,", "tt,4,nan,"),
    lambda text: text.replace("tt,5,1.0000,", "tt,4,1.0000,"),
    lambda text: text.replace("tt,4,0.5000,", "tt,4,0.5000"),
    lambda text: text.replace("tt,4,0.5000,", ",4,0.5000,"),
    lambda text: "",
])
def test_collect_garbled_piece_fails(run, tmp_path, edit):
    piece = run / "spec" / "iip3_code" / "tt" / "record.csv"
    piece.write_text(edit(piece.read_text()))
    out = tmp_path / "records"
    assert records.main(["code", "--collect", str(run), "--corners", "tt", "--out", str(out)]) == 1
    failures = read_rows(out / "failures.csv")
    print("refused:", failures[1][-1])
    assert len(failures) == 2 and failures[1][:2] == ["iip3_code", "tt"]
    assert read_rows(out / "iip3_code.csv") == [["corner", "code", "iip3_dbm"]]


def test_collect_needs_corners(run, tmp_path):
    assert records.main(["code", "--collect", str(run), "--out", str(tmp_path)]) == 1


def test_model_edited_during_run_fails_every_point(signoff, monkeypatch):
    folder, _ = signoff
    prints = iter(["aaaaaaaaaaaa", "bbbbbbbbbbbb"])
    monkeypatch.setattr(records, "fingerprint", lambda: next(prints))
    assert records.main(["temp"]) == 1
    rows = read_rows(folder / "record.csv")[1:]
    assert len(rows) == 5
    assert all(row[4] == "" and "model inputs changed" in row[5] for row in rows)


def test_fingerprint_follows_the_model():
    assert len(records.fingerprint()) == 12
    assert records.fingerprint() == records.fingerprint()


def test_garbled_corner_supply_fails(signoff, monkeypatch, capsys):
    folder, calls = signoff
    monkeypatch.setenv("SIGNOFF_VDD", "1.62V")
    assert records.main(["power"]) == 1
    assert "SIGNOFF_VDD is '1.62V'" in capsys.readouterr().err
    assert not calls and not (folder / "record.csv").exists()
