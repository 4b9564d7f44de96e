"""Trim sweep tests"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError, raw, trim

ROOT = trim.ROOT
TABLE = """* trim table
.param CODE_TT = 7
.param CODE_SS = 3
.param CODE_FF = 12
.param code = {trim_corner == 1 ? CODE_SS : trim_corner == 2 ? CODE_FF : CODE_TT}
"""


def write_table(folder, text):
    path = folder / "trim.spice"
    path.write_text(text)
    return path


def write_conditions(path, vdd=1.8, temperature=27.0, code=7, rfout=0.9, supply=-4.2e-3):
    vectors = {"v(rfout)": [rfout], "i(vdd)": [supply], "v(vdd)": [vdd], "v(temperature)": [temperature]}
    for bit in range(4):
        vectors[f"v(b{bit})"] = [vdd * ((code >> bit) & 1)]
    raw.write(path, [raw.Plot("trim", "Operating Point", False, vectors)])


def write_twotone(path, iip3_dbm, stop=trim.STOP):
    # cubic stage driven by two -30 dBm tones in 50 ohm
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    intercept = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    g1 = 10.0
    g3 = -4.0 / 3.0 * g1 / intercept**2
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    x = amplitude * (np.cos(2 * np.pi * 2.43e9 * time) + np.cos(2 * np.pi * 2.45e9 * time))
    vectors = {"time": time, "v(rfout)": g1 * x + g3 * x**3}
    raw.write(path, [raw.Plot("trim", "Transient Analysis", False, vectors)])


def run_trim(folder, *options, netlist="trim_cells.spice", corner="1", cases=None):
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(cases / "trim_header.spice"),
        "SIGNOFF_NETLIST": str(folder / netlist if (folder / netlist).exists() else cases / netlist),
        "SIGNOFF_TRIM_CORNER": corner,
    })
    command = [sys.executable, "-m", "meas.trim", *options]
    print("running", " ".join(command), "in", folder)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=600)
    print(result.stdout + result.stderr, end="")
    return result


# trim table

def test_table_by_trim_corner(tmp_path):
    path = write_table(tmp_path, TABLE)
    assert trim.table_codes(path) == {"tt": 7, "ss": 3, "ff": 12}
    assert [trim.table_code(corner, path) for corner in (0, 1, 2)] == [7, 3, 12]


def test_project_table_reads():
    codes = trim.table_codes()
    print("project trim table:", codes)
    assert set(codes) == {"tt", "ss", "ff"}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("CODE_SS = 3", "CODE_SS = 16"),
    lambda text: text.replace("CODE_SS = 3", "CODE_SS = 3.5"),
    lambda text: text.replace("CODE_SS = 3", "CODE_SS = {CODE_TT}"),
    lambda text: text.replace(".param CODE_FF = 12\n", ""),
    lambda text: text + ".param CODE_TT = 8\n",
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, edit):
    path = write_table(tmp_path, edit(TABLE))
    with pytest.raises(MeasError) as error:
        trim.table_codes(path)
    print("refused:", error.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasError):
        trim.table_codes(tmp_path / "nowhere.spice")


@pytest.mark.parametrize("text, corner", [("0", 0), ("1", 1), ("2.0", 2)])
def test_trim_corner(text, corner):
    assert trim.trim_corner(text) == corner


@pytest.mark.parametrize("text", ["3", "-1", "0.5", "ss", "", None])
def test_bad_trim_corner_fails(text):
    with pytest.raises(MeasError):
        trim.trim_corner(text)


# best code and deficit

def test_best_code_either_order():
    assert trim.best_code({3: -1.0, 4: 2.0}) == 4
    assert trim.best_code({3: 2.0, 4: -1.0}) == 3
    assert trim.best_code({9: 0.4, 2: 0.1, 5: -3.0}) == 9
    assert trim.best_code({9: 0.1, 2: 0.4, 5: -3.0}) == 2


def test_best_code_tie_takes_lowest():
    assert trim.best_code({6: 1.0, 4: 1.0, 8: 0.5}) == 4


@pytest.mark.parametrize("iip3", [{}, {1: 0.0, 2: math.nan}, {1: math.inf}])
def test_best_code_refuses(iip3):
    with pytest.raises(MeasError):
        trim.best_code(iip3)


def test_deficit_sign_and_size():
    iip3 = {5: 1.25, 6: 1.75, 7: -0.25}
    assert trim.deficit(iip3, 6) == 0.0
    assert trim.deficit(iip3, 5) == pytest.approx(0.5)
    assert trim.deficit(iip3, 7) == pytest.approx(2.0)
    with pytest.raises(MeasError):
        trim.deficit(iip3, 8)


def test_figures_names_and_values():
    iip3 = {code: -abs(code - 9) * 0.5 for code in range(16)}
    result = trim.figures(iip3, 7)
    assert [name for name in result][:16] == [f"iip3_c{code}" for code in range(16)]
    assert result["best_code"] == 9
    assert result["table_code"] == 7
    assert result["best_iip3_dbm"] == 0.0
    assert result["table_iip3_dbm"] == -1.0
    assert result["deficit_db"] == pytest.approx(1.0)


def test_drops_clip_to_range():
    iip3 = {code: -0.5 * abs(code - 2) for code in range(16)}
    assert trim.drops(iip3) == {0: pytest.approx(1.0), 6: pytest.approx(2.0)}
    iip3 = {code: -0.25 * abs(code - 13) for code in range(16)}
    assert trim.drops(iip3) == {9: pytest.approx(1.0), 15: pytest.approx(0.5)}
    iip3 = {code: -0.1 * (code - 7) ** 2 for code in range(16)}
    assert trim.drops(iip3) == {3: pytest.approx(1.6), 11: pytest.approx(1.6)}


# raw files

@pytest.mark.parametrize("code", [0, 1, 6, 9, 15])
def test_decode(code):
    assert trim.decode([1.8 * ((code >> bit) & 1) for bit in range(4)]) == code


def test_decode_refuses_middle_level():
    with pytest.raises(MeasError):
        trim.decode([0.0, 0.9, 1.8, 0.0])


def test_conditions(tmp_path):
    path = tmp_path / "op.raw"
    write_conditions(path, code=11)
    assert trim.conditions(path) == 11


@pytest.mark.parametrize("setting", [{"vdd": 1.62}, {"temperature": -20.0}, {"temperature": 85.0}])
def test_conditions_refuse_corner_setting(tmp_path, setting):
    path = tmp_path / "op.raw"
    write_conditions(path, **setting)
    with pytest.raises(MeasError) as error:
        trim.conditions(path)
    print("refused:", error.value)


@pytest.mark.parametrize("iip3_dbm", [-6.0, 2.0])
def test_intercept_known_answer(tmp_path, iip3_dbm):
    path = tmp_path / "trim_c3.raw"
    write_twotone(path, iip3_dbm)
    read = trim.intercept(path)
    print(f"expected {iip3_dbm} dBm, read {read:.4f} dBm")
    assert abs(read - iip3_dbm) < 0.2


def test_intercept_refuses_short_run(tmp_path):
    path = tmp_path / "trim_c3.raw"
    write_twotone(path, 0.0, stop=60e-9)
    with pytest.raises(MeasError):
        trim.intercept(path)
    write_twotone(path, 0.0, stop=120e-9)
    with pytest.raises(MeasError, match="not 70 ns"):
        trim.intercept(path)


def test_intercept_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(MeasError):
        trim.intercept(tmp_path / "trim_c3.raw")
    path = tmp_path / "trim_c4.raw"
    write_twotone(path, 0.0)
    path.write_bytes(path.read_bytes()[:-5000])
    with pytest.raises(MeasError) as error:
        trim.intercept(path)
    print("refused:", error.value)
    path.write_text("Title: trim\nno header here\n")
    with pytest.raises(MeasError):
        trim.intercept(path)


def sweep_folder(folder, table=7, shares=((6, 7, 8),), rfout=0.9):
    folders = []
    for index, codes in enumerate(shares, start=1):
        run = folder / f"run{index}"
        run.mkdir()
        write_conditions(run / "trim_table.raw", code=table, rfout=rfout if index == 1 else 0.9)
        for code in codes:
            write_conditions(run / f"trim_op_c{code}.raw", code=code)
            write_twotone(run / f"trim_c{code}.raw", -abs(code - 8) - 2.0)
        folders.append(run)
    return folders, [list(codes) for codes in shares]


def test_measure_folder(tmp_path):
    folders, shares = sweep_folder(tmp_path)
    iip3 = trim.measure(folders, shares, 7)
    assert trim.best_code(iip3) == 8
    assert trim.deficit(iip3, 7) == pytest.approx(1.0, abs=0.1)


def test_measure_split_runs(tmp_path):
    folders, shares = sweep_folder(tmp_path, shares=((6, 7), (8, 9), (10,)))
    iip3 = trim.measure(folders, shares, 7)
    assert list(iip3) == [6, 7, 8, 9, 10]
    assert trim.best_code(iip3) == 8
    assert iip3[10] == pytest.approx(-4.0, abs=0.1)


def test_measure_refuses_runs_of_another_draw(tmp_path):
    folders, shares = sweep_folder(tmp_path, shares=((6, 7), (8,)), rfout=0.9001)
    with pytest.raises(MeasError, match="same mismatch") as error:
        trim.measure(folders, shares, 7)
    print("refused:", error.value)


def test_measure_refuses_a_missing_run(tmp_path):
    folders, shares = sweep_folder(tmp_path)
    (folders[0] / "trim_c8.raw").unlink()
    with pytest.raises(MeasError):
        trim.measure(folders, shares, 7)


def test_measure_refuses_wrong_codes(tmp_path):
    folders, shares = sweep_folder(tmp_path)
    with pytest.raises(MeasError):
        trim.measure(folders, shares, 8)
    write_conditions(folders[0] / "trim_op_c6.raw", code=7)
    with pytest.raises(MeasError):
        trim.measure(folders, shares, 7)


@pytest.mark.parametrize("codes, runs, shares", [
    ([6, 7, 8, 9, 10, 11, 12, 13, 14], 3, [[6, 7, 8], [9, 10, 11], [12, 13, 14]]),
    ([6, 7, 8, 9, 10], 3, [[6, 7], [8, 9], [10]]),
    ([4, 5], 3, [[4], [5]]),
    ([1, 2, 3], 1, [[1, 2, 3]]),
])
def test_split(codes, runs, shares):
    assert trim.split(codes, runs) == shares


def test_split_refuses_no_runs():
    with pytest.raises(MeasError):
        trim.split([1, 2], 0)


# deck

def test_deck_overrides_after_header(tmp_path):
    header = tmp_path / "header.spice"
    path = trim.write_deck(tmp_path, header, tmp_path / "cells.spice", tmp_path / "trim.spice",
                           [0, 1, 2])
    text = path.read_text()
    assert "@" not in text
    assert "foreach code 0 1 2" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".temp 27\n", ""),
    lambda text: text.replace(".param vdd = 1.8\n", ".param vdd = 1.62\n"),
    lambda text: text.replace(".param vdd = 1.8\n", ""),
    lambda text: text.replace("* two -30 dBm", ".temp 85\n* two -30 dBm"),
    lambda text: text.replace(".include @HEADER@\n.temp 27\n", ".temp 27\n.include @HEADER@\n"),
    lambda text: text.replace(".include @HEADER@\n", ""),
])
def test_deck_without_override_fails(tmp_path, edit):
    template = tmp_path / "trim.sp"
    template.write_text(edit(trim.TEMPLATE.read_text()))
    with pytest.raises(MeasError) as error:
        trim.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path / "trim.spice", [0], template)
    print("refused:", error.value)


def circuit(path):
    """Element, option and analysis lines of a deck, without includes and parameters."""
    keep = []
    for line in path.read_text().splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("*") or re.match(r"^\.(include|param|temp|end)\b", line):
            continue
        if re.match(r"^(\.control|\.endc|save|write|op|destroy|foreach|end|alterparam|reset|set|unset|source)\b", line):
            continue
        # read-backs of temperature and code, which each deck writes its own way
        if line.startswith(("btemp ", "bcode ", "meas tran code ")):
            continue
        keep.append(line)
    return keep


def test_deck_matches_iip3_bench():
    # the sweep must drive and load the amplifier exactly as the iip3 bench does
    assert circuit(trim.TEMPLATE) == circuit(ROOT / "benches" / "iip3.sp")


# whole bench on stand-in cells

def test_sweep_known_answer(tmp_path, cases, figures):
    result = run_trim(tmp_path, cases=cases)
    assert result.returncode == 0
    values = figures(result.stdout)
    table = trim.table_code(1)

    # the stand-in's third-order term is 0.5 + |code - 5|, the fundamental is the same at every code
    def expected(code):
        return values["iip3_c5"] - 10 * math.log10((0.5 + abs(code - 5)) / 0.5)

    for code in range(16):
        assert values[f"iip3_c{code}"] == pytest.approx(expected(code), abs=0.05)
    assert values["best_code"] == 5
    assert values["table_code"] == table
    assert values["table_iip3_dbm"] == values[f"iip3_c{table}"]
    assert values["deficit_db"] == pytest.approx(values["iip3_c5"] - expected(table), abs=0.05)
    assert (tmp_path / "trim_table.spice").is_file()
    for name in ("trim_table.raw", "trim_op_c15.raw", "trim_c15.raw"):
        assert (tmp_path / "run1" / name).is_file()


def test_split_sweep_matches_one_run(tmp_path, cases, figures):
    one = tmp_path / "one"
    split = tmp_path / "split"
    one.mkdir()
    split.mkdir()
    codes = "8-13"
    serial = figures(run_trim(one, "--codes", codes, cases=cases).stdout)
    result = run_trim(split, "--codes", codes, "--runs", "3", cases=cases)
    assert result.returncode == 0
    assert "in 3 runs" in result.stderr
    parallel = figures(result.stdout)
    assert set(parallel) == set(serial)
    for name, value in serial.items():
        assert parallel[name] == pytest.approx(value, abs=1e-9), name
    for index, share in enumerate(([8, 9], [10, 11], [12, 13]), start=1):
        for code in share:
            assert (split / f"run{index}" / f"trim_c{code}.raw").is_file()


def test_sweep_refuses_late_temperature(tmp_path, cases):
    # a temperature set after the override must show in the read-back
    netlist = tmp_path / "trim_cells.spice"
    netlist.write_text((cases / "trim_cells.spice").read_text() + ".temp 85\n")
    table = trim.table_code(1)
    result = run_trim(tmp_path, "--codes", ",".join(str(code) for code in sorted({table, 5})), cases=cases)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "temperature is 85" in result.stderr


def test_sweep_refuses_failed_simulation(tmp_path, cases):
    netlist = tmp_path / "trim_cells.spice"
    text = (cases / "trim_cells.spice").read_text()
    netlist.write_text(text.replace(".subckt alolin_buffer", ".subckt alolin_other"))
    result = run_trim(tmp_path, "--codes", str(trim.table_code(0)), corner="0", cases=cases)
    assert result.returncode == 1
    assert result.stdout == ""


def test_sweep_refuses_missing_setting(tmp_path, cases):
    result = run_trim(tmp_path, corner="4", cases=cases)
    assert result.returncode == 1
    assert result.stdout == ""


# review table

def write_log(folder, corner, iip3, table):
    path = folder / "trim" / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = ["trim: progress line"] + [f"iip3_c{code} = {value}" for code, value in iip3.items()]
    best = trim.best_code(iip3)
    lines += [f"best_code = {best}", f"table_code = {table}",
              f"deficit_db = {iip3[best] - iip3[table]}"]
    path.write_text("\n".join(lines) + "\n")


def test_review_table(tmp_path):
    write_log(tmp_path, "tt", {code: -0.5 * abs(code - 7) for code in range(16)}, 8)
    write_log(tmp_path, "ss_cold", {code: -0.25 * abs(code - 2) for code in range(16)}, 2)
    write_log(tmp_path, "ff_cold", {code: -0.1 * abs(code - 14) for code in range(16)}, 12)
    lines = trim.review(tmp_path, ["tt", "ss_cold", "ff_cold"])
    print("\n".join(lines))
    text = "\n".join(lines)
    assert re.search(r"^7 +\+0\.00 \* +-1\.25 +-0\.70$", text, re.MULTILINE)
    assert re.search(r"^8 +-0\.50 t +-1\.50 +-0\.60$", text, re.MULTILINE)
    assert re.search(r"^tt +7 +\+0\.00 +8 +-0\.50 +0\.50 +2\.00 \(code 3\) +2\.00 \(code 11\)$", text, re.MULTILINE)
    assert re.search(r"^ss_cold +2 +\+0\.00 +2 +\+0\.00 +0\.00 +0\.50 \(code 0\) +1\.00 \(code 6\)$", text, re.MULTILINE)
    assert re.search(r"^ff_cold +14 .*0\.40 \(code 10\) +0\.10 \(code 15\)$", text, re.MULTILINE)


def test_review_refuses_missing_figure(tmp_path):
    write_log(tmp_path, "tt", {code: -0.5 * abs(code - 7) for code in range(16)}, 8)
    path = tmp_path / "trim" / "tt" / "command.log"
    path.write_text(path.read_text().replace("iip3_c12 = ", "iip3_c12 =  "))
    with pytest.raises(MeasError):
        trim.review(tmp_path, ["tt"])
    with pytest.raises(MeasError):
        trim.review(tmp_path, ["ss_cold"])


def write_partial_log(spec, codes):
    folder = spec / "trim" / "tt"
    folder.mkdir(parents=True)
    lines = ["trim: progress"] + [f"iip3_c{code} = {0.1 * code - 1:.3f}" for code in codes]
    lines += ["best_code = 14", "table_code = 10", "deficit_db = 0.4"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_partial_sweep_reads_its_own_codes(tmp_path):
    write_partial_log(tmp_path, range(6, 15))
    values = trim.corner_results(tmp_path, "tt", codes=None)
    assert trim.swept_codes(values) == list(range(6, 15))
    assert values["iip3_c6"] == pytest.approx(-0.4)
    with pytest.raises(MeasError, match="iip3_c0"):
        trim.corner_results(tmp_path, "tt")


def test_partial_sweep_with_a_gap_fails(tmp_path):
    write_partial_log(tmp_path, [6, 7, 8, 10, 11])
    with pytest.raises(MeasError, match="iip3_c9"):
        trim.corner_results(tmp_path, "tt", codes=None)
