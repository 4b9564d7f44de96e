"""Wake-up measurement tests"""

import numpy as np
import pytest

from meas import MeasError, raw, wakeup

TONE = 2.44e9
TONE_START = 1.93e-6
STOP = 2e-6
REFERENCE_START = 5e-9
FINAL = {"iref": 0.75, "vbm": 0.9, "g": 0.9, "vcas": 1.25, "vrep": 0.7, "vba": 0.63, "ga": 0.63}


def settling(time, final, amplitude, tau, start=10e-9):
    """final less amplitude decaying with tau from start."""
    return final - amplitude * np.exp(-np.clip(time - start, 0, None) / tau) * (time >= start)


def tone_time(start, stop, coarse=5e-9):
    """Coarse steps up to the tone, then 10 ps steps."""
    return np.concatenate([np.arange(0, start, coarse), np.arange(start, stop + 1e-15, 10e-12)])


def wake_records(taus, tone_scale=1.0, ripple=0.0):
    time = tone_time(TONE_START, STOP)
    records = {"time": time}
    for net, vector in wakeup.NETS.items():
        records[vector] = settling(time, FINAL[net], FINAL[net], taus.get(net, 50e-9))
    tone = np.sin(2 * np.pi * TONE * (time - TONE_START)) * (time >= TONE_START)
    records["v(rfout)"] = 0.9 + 0.04 * tone_scale * tone
    records["v(xdut.ga)"] = records["v(xdut.ga)"] + ripple * tone
    return records


def reference_records():
    time = tone_time(REFERENCE_START, 75e-9)
    tone = np.sin(2 * np.pi * TONE * (time - REFERENCE_START)) * (time >= REFERENCE_START)
    return {"time": time, "v(rfout)": 0.9 + 0.04 * tone}


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 3e-6, 30001)
    values = settling(time, 0.63, 0.3, 300e-9)
    expected = 300e-9 * np.log(0.3 / 2e-3)
    assert wakeup.settle_time(time, values, 0.63, start=10e-9) == pytest.approx(expected, abs=1e-9)


def test_settle_time_counts_an_overshoot_from_either_side():
    time = np.linspace(0, 3e-6, 30001)
    above = settling(time, 0.63, -0.1, 200e-9)
    below = settling(time, 0.63, 0.1, 200e-9)
    assert wakeup.settle_time(time, above, 0.63) == pytest.approx(wakeup.settle_time(time, below, 0.63))
    assert wakeup.settle_time(time, above, 0.63) == pytest.approx(10e-9 + 200e-9 * np.log(50), abs=1e-9)


def test_settle_time_of_a_record_inside_the_band_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert wakeup.settle_time(time, np.full(101, 0.631), 0.63, start=10e-9) == 0.0


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasError, match="still"):
        wakeup.settle_time(time, settling(time, 0.63, 0.3, 1e-6), 0.63)


@pytest.mark.parametrize("bad", ["nan", "backwards", "short"])
def test_garbled_record_fails(bad):
    time = np.linspace(0, 1e-6, 101)
    values = settling(time, 0.63, 0.3, 50e-9)
    if bad == "nan":
        values[50] = np.nan
    elif bad == "backwards":
        time = time[::-1]
    else:
        time, values = time[:1], values[:1]
    with pytest.raises(MeasError):
        wakeup.settle_time(time, values, 0.63)


def test_tone_fit_reads_amplitude_and_dc():
    time = np.arange(0, 40e-9, 5e-12)
    values = 0.5 + 0.02 * np.cos(2 * np.pi * TONE * time + 0.3)
    dc, amplitude = wakeup.tone_fit(time, values, 10e-9, 20e-9)
    assert dc == pytest.approx(0.5, abs=1e-6)
    assert amplitude == pytest.approx(0.02, rel=1e-4)


def test_tone_fit_refuses_coarse_steps():
    time = np.arange(0, 40e-9, 100e-12)
    with pytest.raises(MeasError, match="too coarse"):
        wakeup.tone_fit(time, np.cos(2 * np.pi * TONE * time), 10e-9, 20e-9)


def test_figures_take_the_slower_of_vba_and_ga():
    reference = reference_records()
    slow_ga = wakeup.figures(wake_records({"ga": 300e-9, "vba": 100e-9}), FINAL, reference)
    slow_vba = wakeup.figures(wake_records({"ga": 100e-9, "vba": 300e-9}), FINAL, reference)
    expected = (10e-9 + 300e-9 * np.log(0.63 / 2e-3)) * 1e6
    assert slow_ga["wake_up_us"] == pytest.approx(expected, abs=0.01)
    assert slow_vba["wake_up_us"] == pytest.approx(expected, abs=0.01)
    assert slow_ga["ga_settle_us"] > slow_ga["vba_settle_us"]
    assert slow_vba["vba_settle_us"] > slow_vba["ga_settle_us"]


def test_figures_read_ga_through_the_tone():
    result = wakeup.figures(wake_records({"ga": 100e-9}, ripple=0.02), FINAL, reference_records())
    assert result["ga_settle_us"] == pytest.approx((10e-9 + 100e-9 * np.log(0.63 / 2e-3)) * 1e6, abs=0.01)


def test_tone_error_in_db():
    result = wakeup.figures(wake_records({}, tone_scale=0.95), FINAL, reference_records())
    assert result["tone_error_db"] == pytest.approx(20 * np.log10(0.95), abs=1e-3)
    assert "wake_up_us" in result


def test_tone_off_its_amplitude_leaves_the_figure_out():
    result = wakeup.figures(wake_records({}, tone_scale=0.8), FINAL, reference_records())
    assert result["tone_error_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)
    assert "wake_up_us" not in result


def test_ga_unsettled_at_the_end_leaves_the_figure_out():
    result = wakeup.figures(wake_records({"ga": 1e-6}), FINAL, reference_records())
    assert "ga_settle_us" not in result
    assert "wake_up_us" not in result


def test_post_reads_the_run_files(tmp_path, monkeypatch, capsys):
    wake = wake_records({"ga": 300e-9})
    raw.write(tmp_path / "wake_up.raw", [raw.Plot("* wake", "Transient Analysis", False, wake)])
    raw.write(tmp_path / "wake_up_ref.raw", [raw.Plot("* ref", "Transient Analysis", False, reference_records())])
    point = {vector: np.array([FINAL[net]]) for net, vector in wakeup.NETS.items()}
    raw.write(tmp_path / "wake_up_op.raw", [raw.Plot("* op", "Operating Point", False, point)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 0
    printed = capsys.readouterr().out
    assert "wake_up_us = " in printed
    figure = float(printed.split("wake_up_us = ")[1].split()[0])
    assert figure == pytest.approx((10e-9 + 300e-9 * np.log(0.63 / 2e-3)) * 1e6, abs=0.01)


def test_post_without_the_reference_fails(tmp_path, monkeypatch, capsys):
    raw.write(tmp_path / "wake_up.raw", [raw.Plot("* wake", "Transient Analysis", False, wake_records({}))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 1
    captured = capsys.readouterr()
    assert "wake_up_ref.raw" in captured.err
    assert "wake_up_us" not in captured.out
