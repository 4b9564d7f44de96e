"""Large-signal record tests"""

import pytest

from review import large
from review.review import ReviewError, Run


def write_cells(folder, text):
    place = folder / "spec" / "p1db" / "tt_pin_-10.0"
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(text)
    return Run(folder / "spec", "")


def test_netlist_names_the_extracted_core(tmp_path):
    run = write_cells(tmp_path, "* cells\n* alolin_rfcore, extracted by Magic\n.subckt alolin_rfcore g d\n.ends\n"
                                "* alolin_buffer\n.subckt alolin_buffer in out\n.ends\n")
    label = large.netlist(run, "p1db", "tt_pin_-10.0")
    print(label)
    assert label == ("alolin_rfcore from its extracted layout (capacitance only) and "
                     "alolin_buffer from their schematics")


def test_netlist_without_cells_fails(tmp_path):
    run = write_cells(tmp_path, "* nothing here\n")
    with pytest.raises(ReviewError, match="no subcircuit"):
        large.netlist(run, "p1db", "tt_pin_-10.0")
    with pytest.raises(ReviewError, match="does not exist"):
        large.netlist(run, "p1db", "tt_pin_-20.0")


def test_reuse_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(large, "STAMP", tmp_path / "none.txt")
    with pytest.raises(ReviewError, match="does not exist"):
        large.record(reuse=True)


def test_tables_hold_every_level():
    values = {(corner, level): {"iip3_dbm": 1.0 - 0.1 * index, "iip3_bounded": 0.0, "gain_db": 17.0}
              for corner in large.CORNERS for index, level in enumerate(large.IIP3_LEVELS)}
    lines = large.iip3_lines(values)
    print("\n".join(lines))
    assert len(lines) == 2 + len(large.IIP3_LEVELS)
    # a level step of 10 dB with 0.1 dB less IIP3 gives 3.02 dB/dB
    assert "| -30 | 0.90 | 17.00 | 3.0 |" in lines[3]


def test_plot_writes_a_png(tmp_path):
    iip3 = {(corner, level): {"iip3_dbm": 2.0 - 0.1 * index}
            for corner in large.CORNERS for index, level in enumerate(large.IIP3_LEVELS)}
    p1db = {(corner, level): {"compression_db": 0.1 * index}
            for corner in large.CORNERS for index, level in enumerate(large.P1DB_LEVELS)}
    path = tmp_path / "large.png"
    large.plot(iip3, p1db, "test run", path)
    print(f"plot: {path.stat().st_size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_a_level_fails(tmp_path):
    iip3 = {("tt", -40): {"iip3_dbm": 1.0}}
    with pytest.raises(KeyError):
        large.plot(iip3, {}, "test run", tmp_path / "large.png")
