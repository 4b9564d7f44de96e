"""Design-review script tests"""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("review", ROOT / "review" / "review.py")
review = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(review)

SUMMARY = ("Not a sign-off. Schematic of alolin_rfcore, alolin_network; "
           "runs in build/review/crossed/spec")


def test_scan_passes_figures_and_missed_rows():
    output = "\n".join([
        "ac tt: gain_db=18.8, peak_db=19.1",
        "phasors tt part=0.0 temp=27.0: table_code=7, iip3_d_c0=-1.38 and 37 more",
        "row nf, missed on the schematic: 5.96 dB (at most 5) at tt",
        SUMMARY,
    ])
    assert review.scan(output, ["ac", "phasors"], 1) == ("Schematic of alolin_rfcore, alolin_network", [])


@pytest.mark.parametrize("line", [
    "iip3 tt: ngspice: Error: incomplete or empty netlist; see run.log",
    "noise ss_cold: the post of bench noise exited with 1: meas noise: error: noise.raw does not exist",
    "SIGNOFF ERROR: the deck of bench codes never uses {part}",
])
def test_scan_refuses_a_failed_run(line):
    with pytest.raises(review.ReviewError, match="reported"):
        review.scan(f"ac tt: gain_db=18.8\n{line}\n{SUMMARY}", ["ac", "iip3", "noise", "codes"], 1)


def test_scan_refuses_exit_without_a_miss():
    with pytest.raises(review.ReviewError, match="exited with 1"):
        review.scan(f"ac tt: gain_db=18.8\nrow gain, met on the schematic: 18.8 dB\n{SUMMARY}", ["ac"], 1)
    with pytest.raises(review.ReviewError, match="exited with 2"):
        review.scan(f"ac tt: gain_db=18.8\n{SUMMARY}", ["ac"], 2)


def test_scan_needs_the_summary():
    with pytest.raises(review.ReviewError, match="summary"):
        review.scan("ac tt: gain_db=18.8", ["ac"], 0)


def test_run_name_sorts_settings():
    settings = [("parts", 2), ("part", 1), ("vdd", 1.8), ("temp", 27)]
    assert review.run_name("ss_hot", settings) == "ss_hot_part_1.0_parts_2.0_temp_27.0_vdd_1.8"
    assert review.run_name("tt") == "tt"


@pytest.mark.parametrize("values, has_min, worst", [
    ({"a": -1.0, "b": 2.0}, True, "a"),
    ({"a": 2.0, "b": -1.0}, True, "b"),
    ({"a": 4.2, "b": 7.3}, False, "b"),
    ({"a": 7.3, "b": 4.2}, False, "a"),
])
def test_worst_corner_both_orders(values, has_min, worst):
    results = {corner: {"iip3": value} for corner, value in values.items()}
    assert review.worst_corner(results, "iip3", has_min) == worst


def test_figures_need_every_name(tmp_path):
    folder = tmp_path / "spec" / "gterms" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000\ntable_code = 7.0e+00\n"
                                    "peak_db             =  1.447006e+01 at=  2.520000e+09\n")
    (folder / "post.log").write_text("m1_ma = 1.6\n")
    run = review.Run(tmp_path / "spec", "schematic")
    values = review.figures(run, "gterms", "tt", ["table_code", "m1_ma", "peak_db"])
    assert values == {"table_code": 7.0, "peak_db": 14.47006, "m1_ma": 1.6}
    with pytest.raises(review.ReviewError, match="no figure m3_ma"):
        review.figures(run, "gterms", "tt", ["m3_ma"])
    with pytest.raises(review.ReviewError, match="does not exist"):
        review.figures(run, "gterms", "ss_hot", [])


def test_garbled_post_log_is_refused(tmp_path):
    folder = tmp_path / "spec" / "gterms" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("table_code = 7\n")
    (folder / "post.log").write_text("m1_ma = 1.6\nmeas gterms: error: m1.raw does not exist\n")
    with pytest.raises(review.ReviewError, match="unparsed"):
        review.figures(review.Run(tmp_path / "spec", "schematic"), "gterms", "tt", [])


def test_configuration_splits_corners():
    signoff_corners, crossings = review.split_corners()
    names = {corner["name"] for corner in signoff_corners}
    print("sign-off corners", sorted(names), "crossings", [corner["name"] for corner in crossings])
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_rchigh_cold", "ff_rchigh_hot"} <= names
    assert len(crossings) == 8
    assert not names & {corner["name"] for corner in crossings}
    _, rows = review.load_config()
    assert review.row_limit(rows, "iip3")[1:] == (-8, None)


def test_scan_tolerant_returns_failed_runs():
    line = "iip3 sf_hot: the post of bench iip3 exited with 1: meas iip3: error: IM3 low product is 7.4 dB"
    netlists, problems = review.scan(f"ac tt: gain_db=18.8\n{line}\n{SUMMARY}", ["ac", "iip3"], 1, tolerant=True)
    assert problems == [line]
    with pytest.raises(review.ReviewError, match="exited with 3"):
        review.scan(f"{line}\n{SUMMARY}", ["iip3"], 3, tolerant=True)
