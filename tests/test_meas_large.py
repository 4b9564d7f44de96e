"""Large-signal post tests"""

import numpy as np
import pytest

from meas import MeasError, large, raw

F0 = 2.44e9
BLOCKERS = (2.35e9, 2.55e9)


def emf_of(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven_time(stop, step=4e-12, seed=2):
    # jitter the steps the way a variable-step simulator would
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(stop / (0.3 * step)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def cubic(x, g1, g3):
    return g1 * x + g3 * x**3


def single_tone(dbm, g1, g3, stop=40e-9):
    time = uneven_time(stop)
    emf = emf_of(dbm) * np.cos(2 * np.pi * F0 * time + 0.3)
    return time, emf, 0.9 + cubic(0.5 * emf, g1, g3)


def three_tones(weak_dbm, blocker_dbm, g1, g3, stop=70e-9):
    time = uneven_time(stop)
    emf = emf_of(weak_dbm) * np.cos(2 * np.pi * F0 * time + 1.1)
    for frequency, phase in zip(BLOCKERS, (0.2, -0.7)):
        emf = emf + emf_of(blocker_dbm) * np.cos(2 * np.pi * frequency * time + phase)
    return time, emf, 0.9 + cubic(0.5 * emf, g1, g3)


# compression

@pytest.mark.parametrize("expected_db", [0.25, 1.0, 2.0])
def test_cubic_compression(expected_db):
    g1 = 7.0
    amplitude = 0.5 * emf_of(-10)
    # 3/4 g3 a^2 / g1 sets the fall of the fundamental's gain
    g3 = (10 ** (-expected_db / 20) - 1) * g1 / (0.75 * amplitude**2)
    time, emf, rfout = single_tone(-10, g1, g3)
    figures = large.compression(time, emf, rfout, 20 * np.log10(g1))
    print(f"expected {expected_db} dB, read {figures['compression_db']:.4f} dB")
    assert figures["pin_dbm"] == pytest.approx(-10, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(expected_db, abs=0.01)
    assert figures["harmonic2_dbc"] < -100


def test_expansion_reads_negative():
    g1 = 7.0
    amplitude = 0.5 * emf_of(-10)
    g3 = (10 ** (0.5 / 20) - 1) * g1 / (0.75 * amplitude**2)
    figures = large.compression(*single_tone(-10, g1, g3), 20 * np.log10(g1))
    assert figures["compression_db"] == pytest.approx(-0.5, abs=0.01)


def test_linear_stage_has_no_compression():
    figures = large.compression(*single_tone(-30, 5.0, 0.0), 20 * np.log10(5.0))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-3)
    assert abs(figures["compression_db"]) < 1e-3


def test_short_transient_is_refused():
    with pytest.raises(MeasError, match="too short"):
        large.compression(*single_tone(-10, 5.0, 0.0, stop=22e-9), 14.0)


def test_missing_tone_is_refused():
    time, emf, rfout = single_tone(-10, 5.0, 0.0)
    with pytest.raises(MeasError):
        large.compression(time, 0 * emf, rfout, 14.0)


# desensitisation

@pytest.mark.parametrize("blocker_dbm", [-25.0, -20.0, -15.0])
def test_cubic_desensitisation(blocker_dbm):
    g1 = 7.0
    g3 = -200.0
    weak = 0.5 * emf_of(-60)
    blocker = 0.5 * emf_of(blocker_dbm)
    # each blocker adds 3/2 g3 a_b^2 to the weak tone's gain
    expected = -20 * np.log10(1 + g3 / g1 * (0.75 * weak**2 + 3 * blocker**2))
    figures = large.desensitisation(*three_tones(-60, blocker_dbm, g1, g3), 20 * np.log10(g1))
    print(f"blockers {blocker_dbm} dBm: expected {expected:.4f} dB, read {figures['desense_db']:.4f} dB")
    assert figures["weak_dbm"] == pytest.approx(-60, abs=1e-3)
    assert figures["blocker_dbm"] == pytest.approx(blocker_dbm, abs=1e-3)
    assert figures["desense_db"] == pytest.approx(expected, abs=0.02)
    assert expected > 0.1


def test_no_blockers_no_desensitisation():
    figures = large.desensitisation(*three_tones(-60, -200, 7.0, -40.0), 20 * np.log10(7.0))
    assert abs(figures["desense_db"]) < 1e-3


def test_cross_modulation_is_fitted_apart():
    frequencies = large.blocker_products(F0, BLOCKERS)
    assert any(abs(frequency - 2.46e9) < 1e3 for frequency in frequencies)
    assert not any(abs(frequency - 2.45e9) < 1e3 for frequency in frequencies)
    assert len(frequencies) == len(set(round(frequency / 1e3) for frequency in frequencies))


def test_short_desense_window_is_refused():
    with pytest.raises(MeasError, match="cross-modulation"):
        large.desensitisation(*three_tones(-60, -20, 7.0, -40.0, stop=60e-9), 17.0)


# P1dB from a level sweep

def test_p1db_interpolates():
    assert large.p1db_from_levels([-20, -14, -10, -6], [0.05, 0.3, 0.6, 1.4]) == pytest.approx(-8.0)
    assert large.p1db_from_levels([-6, -20, -10], [1.4, 0.05, 0.6]) == pytest.approx(-8.0)


@pytest.mark.parametrize("compressions", [[1.2, 1.5], [0.2, 0.4], [0.2, np.nan]])
def test_p1db_out_of_range_is_refused(compressions):
    with pytest.raises(MeasError):
        large.p1db_from_levels([-20, -10], compressions)


# the posts on raw files

def write_runs(folder, bench, time, emf, rfout, gain_db, frequencies):
    vectors = {"time": time, "v(emf)": emf, "v(rfout)": rfout}
    raw.write(folder / f"{bench}.raw", [raw.Plot(f"* {bench}", "Transient Analysis", False, vectors)])
    source = np.ones(len(frequencies), dtype=complex)
    ac = {"frequency": np.asarray(frequencies, dtype=complex), "v(emf)": source,
          "v(rfout)": 0.5 * 10 ** (gain_db / 20) * source * np.exp(-0.4j)}
    raw.write(folder / f"{bench}_ac.raw", [raw.Plot(f"* {bench}", "AC Analysis", True, ac)])


def read_figures(result):
    assert result.returncode == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_p1db_post(post, tmp_path):
    g1 = 7.0
    amplitude = 0.5 * emf_of(-10)
    g3 = (10 ** (-1.0 / 20) - 1) * g1 / (0.75 * amplitude**2)
    write_runs(tmp_path, "p1db", *single_tone(-10, g1, g3), 20 * np.log10(g1), [F0])
    figures = read_figures(post("p1db", tmp_path, module="meas.large"))
    assert figures["compression_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(-10, abs=1e-3)


def test_desense_post(post, tmp_path):
    grid = 2.35e9 + 10e6 * np.arange(21)
    write_runs(tmp_path, "desense", *three_tones(-60, -20, 7.0, -40.0), 20 * np.log10(7.0), grid)
    figures = read_figures(post("desense", tmp_path, module="meas.large"))
    assert figures["desense_db"] > 0.1
    assert figures["gain_high_blocker_db"] == pytest.approx(20 * np.log10(7.0), abs=1e-3)


def test_post_without_ac_point(post, tmp_path):
    write_runs(tmp_path, "p1db", *single_tone(-10, 7.0, 0.0), 17.0, [2.45e9])
    result = post("p1db", tmp_path, module="meas.large")
    assert result.returncode == 1 and result.stdout == ""
    assert "no point at 2.44 GHz" in result.stderr


def test_post_missing_file(post, tmp_path):
    result = post("desense", tmp_path, module="meas.large")
    assert result.returncode == 1 and result.stdout == ""
    assert "does not exist" in result.stderr


def test_post_garbled_file(post, tmp_path):
    write_runs(tmp_path, "p1db", *single_tone(-10, 7.0, 0.0), 17.0, [F0])
    data = (tmp_path / "p1db.raw").read_bytes()
    (tmp_path / "p1db.raw").write_bytes(data[: len(data) // 3])
    result = post("p1db", tmp_path, module="meas.large")
    assert result.returncode == 1 and result.stdout == ""
    assert "error" in result.stderr


def test_post_missing_source_vector(post, tmp_path):
    time, emf, rfout = single_tone(-10, 7.0, 0.0)
    vectors = {"time": time, "v(rfout)": rfout}
    raw.write(tmp_path / "p1db.raw", [raw.Plot("* p1db", "Transient Analysis", False, vectors)])
    ac = {"frequency": np.array([F0], dtype=complex), "v(emf)": np.ones(1, dtype=complex),
          "v(rfout)": np.ones(1, dtype=complex)}
    raw.write(tmp_path / "p1db_ac.raw", [raw.Plot("* p1db", "AC Analysis", True, ac)])
    result = post("p1db", tmp_path, module="meas.large")
    assert result.returncode == 1 and result.stdout == ""
    assert "v(emf)" in result.stderr


def test_post_nan_is_refused(post, tmp_path):
    time, emf, rfout = single_tone(-10, 7.0, 0.0)
    rfout[len(rfout) // 2] = np.nan
    write_runs(tmp_path, "p1db", time, emf, rfout, 17.0, [F0])
    result = post("p1db", tmp_path, module="meas.large")
    assert result.returncode == 1 and result.stdout == ""
