"""Run profile tests"""

import importlib.util
import os

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("profile_runs", ROOT / "review" / "profile.py")
profile = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(profile)

START = 1_700_000_000.0


def write(path, seconds):
    """A file whose time is the given seconds after the start."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (START + seconds, START + seconds))


@pytest.fixture
def run(tmp_path):
    """Two plain-deck benches and a command bench with its decks, timed by hand."""
    write(tmp_path / "spec/iip3/tt/run.sp", 0)
    write(tmp_path / "spec/iip3/tt/run.log", 60)
    write(tmp_path / "spec/iip3/ss_hot_sample_1/run.sp", 10)
    write(tmp_path / "spec/iip3/ss_hot_sample_1/iip3.raw", 100)
    write(tmp_path / "spec/ac/tt/run.sp", 5)
    write(tmp_path / "spec/ac/tt/run.log", 7)
    yield_folder = tmp_path / "spec/yield/ss_cold_sample_3"
    write(yield_folder / "model_core.sp", 0)
    write(yield_folder / "model_core.log", 4)
    write(yield_folder / "model_blocks.sp", 4)
    write(yield_folder / "model_blocks.log", 10)
    write(yield_folder / "model_follower_0.sp", 10)
    write(yield_folder / "model_follower_0.log", 11)
    write(yield_folder / "model_follower_1.sp", 11)
    write(yield_folder / "model_follower_1.log", 14)
    write(tmp_path / ".signoff", 500)
    return tmp_path


def test_profile_sums_each_bench(run):
    benches, inner = profile.profile(run)
    assert sorted(benches) == ["spec/ac", "spec/iip3", "spec/yield"]
    assert sorted(benches["spec/iip3"]) == [60.0, 90.0]
    assert benches["spec/ac"] == [2.0]
    assert benches["spec/yield"] == [14.0]


def test_profile_groups_repeated_decks(run):
    _, inner = profile.profile(run)
    assert inner[("spec/yield", "model_core")] == [4.0]
    assert inner[("spec/yield", "model_blocks")] == [6.0]
    assert sorted(inner[("spec/yield", "model_follower")]) == [1.0, 3.0]


def test_tables_order_by_share(run):
    lines = profile.tables(*profile.profile(run))
    assert lines[2].startswith("| spec/iip3 | 2 | 2.5 | 90 |")
    assert lines[3].startswith("| spec/yield | 1 | 0.2 | 8 |")
    assert "| all | 4 | 2.8 | 100 | | |" in lines


@pytest.mark.parametrize("stem, kind", [("model_follower_12", "model_follower"), ("trim_c11", "trim"),
                                        ("model_core", "model_core"), ("iip3_long", "iip3_long")])
def test_deck_kind(stem, kind):
    assert profile.deck_kind(stem) == kind


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(profile.ProfileError, match="not a folder"):
        profile.profile(tmp_path / "absent")
    (tmp_path / "spec/ac/tt").mkdir(parents=True)
    with pytest.raises(profile.ProfileError, match="no run folder"):
        profile.profile(tmp_path)
    assert profile.main([str(tmp_path / "absent")]) == 1
