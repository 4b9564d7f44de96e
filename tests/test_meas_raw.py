"""Raw file reader tests"""

import shutil

import numpy as np
import pytest

from meas import raw

PLOTS = ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves",
         "DC transfer characteristic"]


def check_probe(plots):
    ac = plots[0]
    assert ac.complex
    frequency = ac.vector("frequency").real
    assert np.allclose(frequency, np.linspace(1e9, 2e9, 5))

    # check the rc divider and the sense current against hand values
    omega = 2 * np.pi * frequency
    expected = 1 / (1 + 1j * omega * 100 * 1e-12)
    assert np.allclose(ac.vector("v(out)"), expected, rtol=1e-9)
    assert np.allclose(ac.vector("i(vm1)"), (1 - expected) / 100, rtol=1e-9)

    transient = plots[1]
    assert not transient.complex
    time = transient.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)


def test_binary_plots(probes):
    plots = raw.read(probes / "raw_probe_bin.raw")
    print("binary plots:", [plot.name for plot in plots])
    assert [plot.name for plot in plots] == PLOTS
    check_probe(plots)

    density = plots[2].vector("inoise_spectrum")
    # 100 ohm at 27 C referred to the source
    assert np.allclose(density, np.sqrt(4 * 1.380649e-23 * 300.15 * 100), rtol=1e-4)

    dc = plots[3]
    assert dc.names()[0] == "v(v-sweep)"
    assert np.allclose(dc.first(), [-0.1, -0.05, 0, 0.05, 0.1])
    assert np.allclose(dc.vector("v(out)"), dc.first())


def test_ascii_plots(probes):
    plots = raw.read(probes / "raw_probe_ascii.raw")
    print("ascii plots:", [plot.name for plot in plots])
    assert [plot.name for plot in plots] == PLOTS[:2]
    check_probe(plots)


def test_formats_agree(probes):
    binary = raw.read(probes / "raw_probe_bin.raw")
    ascii = raw.read(probes / "raw_probe_ascii.raw")
    for name in ("v(in)", "v(out)", "i(vm1)"):
        assert np.allclose(binary[0].vector(name), ascii[0].vector(name), rtol=1e-12)


@pytest.mark.parametrize("name", ["raw_probe_bin.raw", "raw_probe_ascii.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.6, 0.95, 0.995])
def test_truncated_file_fails(probes, tmp_path, name, keep):
    data = (probes / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[:int(len(data) * keep)])
    print(f"{name} cut to {int(len(data) * keep)} of {len(data)} bytes")
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_missing_last_point_fails(probes, tmp_path):
    data = (probes / "raw_probe_bin.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(raw.RawError, match="header needs"):
        raw.read(cut)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 5", b"No. Points: 5x"),
    (b"No. Variables: 4", b"No. Variables: 9"),
    (b"Flags: complex", b"Flags: fuzzy"),
    (b"Plotname: AC Analysis", b"Plotname AC Analysis"),
    (b"\t1\tv(in)\tvoltage", b"\tv(in)"),
])
def test_garbled_header_fails(probes, tmp_path, old, new):
    data = (probes / "raw_probe_bin.raw").read_bytes()
    assert old in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old, new, 1))
    print("garbled", old, "->", new)
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_vector(probes):
    plot = raw.read(probes / "raw_probe_bin.raw")[0]
    with pytest.raises(raw.RawError, match="v\\(rfout\\)"):
        plot.vector("v(rfout)")


def test_round_trip(tmp_path):
    frequency = np.linspace(1e9, 3e9, 7)
    ac = raw.Plot("* round trip", "AC Analysis", True,
                  {"frequency": frequency + 0j, "v(p1)": np.exp(1j * frequency / 1e9)})
    transient = raw.Plot("* round trip", "Transient Analysis", False,
                         {"time": np.linspace(0, 1e-9, 11), "v(rfout)": np.arange(11.0)})
    for binary in (True, False):
        path = tmp_path / f"trip_{binary}.raw"
        raw.write(path, [ac, transient], binary=binary)
        plots = raw.read(path)
        assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
        assert np.allclose(plots[0].vector("v(p1)"), ac.vectors["v(p1)"], rtol=1e-14)
        assert np.array_equal(plots[1].vector("v(rfout)"), transient.vectors["v(rfout)"])


def test_find_plot_refuses_two_runs(probes, tmp_path):
    doubled = tmp_path / "doubled.raw"
    shutil.copy(probes / "raw_probe_bin.raw", doubled)
    with open(doubled, "ab") as handle:
        handle.write((probes / "raw_probe_bin.raw").read_bytes())
    plots = raw.read(doubled)
    assert len(plots) == 8
    with pytest.raises(raw.RawError, match="cannot tell"):
        raw.find_plot(plots, "Transient Analysis", ["time", "v(out)"])


def test_ascii_cut_inside_last_value_fails(probes, tmp_path):
    data = (probes / "raw_probe_ascii.raw").read_bytes().rstrip(b"\n")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-3])
    print("last line now", data[:-3].splitlines()[-1])
    with pytest.raises(raw.RawError, match="ends inside"):
        raw.read(cut)
