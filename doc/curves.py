"""Datasheet curves and S-parameter files"""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# find meas when run as doc/curves.py
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from meas import MeasError, noise, raw, sparams
from meas.band import BAND_HIGH, BAND_LOW
from meas.text import reporter
from meas.trim import CODES, best_code, corner_results, swept_codes

SP_VECTORS = ["frequency", "v(p1)", "v(p2)", "i(vm1)", "i(vm2)"]
NOISE_VECTORS = ["frequency", "inoise_spectrum"]
RECORDS = {
    "iip3_code": ["corner", "code", "iip3_dbm"],
    "iip3_temp": ["process", "code", "temp_c", "vdd", "iip3_dbm"],
    "iip3_power": ["corner", "p_in_dbm", "fund_dbv", "im3_dbv", "iip3_dbm"],
}
TEXT_COLUMNS = {"corner", "process"}
PLOT_SPAN = (1.0e9, 4.0e9)
FIT_SPAN_DB = 10.0
BAND_STEP = 5e6
SIZE = (8.0, 5.0)
DPI = 100
PARASITICS = {"c": "capacitance only", "r": "resistance only", "rc": "resistance and capacitance"}


progress = reporter("curves")


# run and netlist

def load_config(path):
    """Name, corners and extracted cells of a sign-off configuration."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    try:
        own = tomllib.loads(path.read_text())
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{path}: {error}") from None

    parts = [own]
    if "include" in own:
        included = ROOT / own["include"]
        try:
            parts.insert(0, tomllib.loads(included.read_text()))
        except OSError as error:
            raise MeasError(f"cannot read {included}: {error.strerror}") from None

    corners = {}
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
    if not corners:
        raise MeasError(f"{path} names no corner")
    cells = {cell["name"]: cell for part in parts for cell in part.get("cell", [])}
    return {"path": path, "name": own.get("name", path.stem), "corners": corners, "cells": cells}


def run_label(folder, config):
    """The command, signoff's version and the date of the run's report."""
    report = Path(folder) / "report.json"
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise MeasError(f"cannot read {report}: {error.strerror}; run the sign-off first") from None
    except json.JSONDecodeError as error:
        raise MeasError(f"{report}: not JSON ({error})") from None
    for key in ("name", "version"):
        if key not in data:
            raise MeasError(f"{report} has no '{key}'")
    if data["name"] != config["name"]:
        raise MeasError(f"{report} is a run of '{data['name']}', not of '{config['name']}'")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    command = config["path"].relative_to(ROOT) if config["path"].is_relative_to(ROOT) else config["path"]
    return f"signoff run {command} (signoff {data['version']}, {date:%Y-%m-%d})"


def netlist_label(folder, config):
    """Which cells of a bench run were extracted, from the comment above each subcircuit."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None

    extracted = []
    cells = 0
    for index, line in enumerate(lines):
        match = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        cells += 1
        name = match.group(1)
        comment = lines[index - 1].strip() if index else ""
        if comment == f"* {name}":
            continue
        if re.fullmatch(rf"\* {re.escape(name)}, extracted by \w+", comment):
            extracted.append(name)
            continue
        raise MeasError(f"{path}: cannot tell whether {name} is schematic or extracted "
                        f"(line above it: '{comment[:60]}')")
    if not cells:
        raise MeasError(f"{path} holds no subcircuit")
    if not extracted:
        return "schematic"

    parts = []
    for name in extracted:
        kind = config["cells"].get(name, {}).get("parasitics")
        parts.append(f"{name} extracted layout ({PARASITICS.get(kind, 'parasitics ' + str(kind))})"
                     if kind else f"{name} extracted layout")
    return ", ".join(parts) + ", other cells schematic"


def bench_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise MeasError(f"{folder} is missing: the run has no {bench} bench at {corner}")
    return folder


# figures

def read_runs(folder, names):
    runs = []
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            raise MeasError(f"{path} is missing")
        plot = raw.find_plot(raw.read(path), "AC Analysis", SP_VECTORS, path)
        if not plot.complex:
            raise MeasError(f"{path}: AC plot is not complex")
        runs.append(sparams.Run(*[plot.vector(vector) for vector in SP_VECTORS]))
    return runs


def read_network(folder):
    """The wide sweep with its points in band replaced by the band sweep's."""
    wide = sparams.network(*read_runs(folder, ("sp1.raw", "sp2.raw")))
    band = sparams.network(*read_runs(folder, ("sp1_band.raw", "sp2_band.raw")))
    check_band_grid(band.f)
    outside = (wide.f < BAND_LOW * (1 - 1e-9)) | (wide.f > BAND_HIGH * (1 + 1e-9))
    frequency = np.concatenate((wide.f[outside], band.f))
    s = np.concatenate((wide.s[outside], band.s))
    order = np.argsort(frequency)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency[order], unit="hz"), s=s[order], z0=sparams.Z0)


def check_band_grid(frequency, step=BAND_STEP):
    """The band's edges and every step of at most 5 MHz between them must be points of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    inside = frequency[(frequency >= BAND_LOW * (1 - 1e-9)) & (frequency <= BAND_HIGH * (1 + 1e-9))]
    if inside.size < 2 or abs(inside[0] - BAND_LOW) > 1e3 or abs(inside[-1] - BAND_HIGH) > 1e3:
        raise MeasError(f"the sweep does not hold both band edges, {BAND_LOW / 1e9:g} and {BAND_HIGH / 1e9:g} GHz")
    if np.max(np.diff(inside)) > step * (1 + 1e-6):
        raise MeasError(f"the sweep steps {np.max(np.diff(inside)) / 1e6:.3g} MHz in band, at most {step / 1e6:g} MHz allowed")


def voltage_gain(net):
    """Gain from half the source EMF to port 2 left open, as the ac bench takes it."""
    # an open port 2 leaves the bench DC block floating, so only the 150 fF loads rfout
    s21 = net.s[:, 1, 0]
    s22 = net.s[:, 1, 1]
    return 2.0 * s21 / (1.0 - s22)


def db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def read_noise(folder):
    path = Path(folder) / "noise.raw"
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    plot = raw.find_plot(raw.read(path), "Noise Spectral Density", NOISE_VECTORS, path)
    frequency = np.real(plot.vector("frequency")).astype(float)
    return frequency, noise.noise_figure_db(np.real(plot.vector("inoise_spectrum")))


def read_record(path):
    """Rows of a model record, numbers checked, with the header it must have."""
    path = Path(path)
    columns = RECORDS[path.stem]
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in columns if column not in header]
        if missing:
            raise MeasError(f"{path}: no column {', '.join(missing)} (header: {','.join(header)})")
        rows = []
        for line, record in enumerate(reader, start=2):
            row = {}
            for column in columns:
                text = (record.get(column) or "").strip()
                if column in TEXT_COLUMNS:
                    if not text:
                        raise MeasError(f"{path}: line {line}: {column} is empty")
                    row[column] = text
                    continue
                try:
                    row[column] = float(text)
                except ValueError:
                    raise MeasError(f"{path}: line {line}: {column} is '{text}', not a number") from None
                if not math.isfinite(row[column]):
                    raise MeasError(f"{path}: line {line}: {column} is {text}")
            rows.append(row)
    if not rows:
        raise MeasError(f"{path} holds no rows")
    return rows


def record_label(path):
    date = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    shown = Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else Path(path)
    return f"model (Verilog-A): {shown} ({date:%Y-%m-%d})"


def intercept_lines(p_in, fundamental, im3, span=FIT_SPAN_DB):
    """Offsets of the 1:1 and 3:1 lines over the lowest span of input power, and their crossing."""
    p_in, fundamental, im3 = (np.asarray(values, dtype=float) for values in (p_in, fundamental, im3))
    low = p_in <= p_in.min() + span
    if np.count_nonzero(low) < 2:
        raise MeasError(f"fewer than two points lie in the lowest {span:g} dB of the power sweep")
    offset1 = float(np.mean(fundamental[low] - p_in[low]))
    offset3 = float(np.mean(im3[low] - 3.0 * p_in[low]))
    return offset1, offset3, (offset1 - offset3) / 2.0


# plots

def figure(title, source):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.35", ha="left", va="bottom", wrap=True)
    axes.grid(True, color="0.88")
    return fig, axes


def finish(fig, axes, path):
    # keep the legend beside the axes, so that no run's curves can hide under it
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    progress(f"wrote {path}")


def shade_band(axes):
    axes.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="0.92", zorder=0)


def limit_line(axes, value, text):
    axes.axhline(value, color="0.3", linestyle=":", linewidth=1)
    axes.annotate(text, (0.995, value), xycoords=("axes fraction", "data"), ha="right",
                  va="bottom", fontsize=8, color="0.3")


def plot_frequency(curves, corners, key, title, limit, ylabel, source, path, span=True):
    """One figure of a frequency curve at every corner, with its row's limit."""
    fig, axes = figure(title, source)
    if span:
        shade_band(axes)
    for corner in corners:
        frequency, value = curves[corner][key]
        inside = (frequency >= PLOT_SPAN[0]) & (frequency <= PLOT_SPAN[1]) if span else slice(None)
        axes.plot(frequency[inside] / 1e9, value[inside], color=corners[corner],
                  marker=None if span else ".", label=corner)
    limit_line(axes, limit, f"limit {limit:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    finish(fig, axes, path)


def plot_gain(curves, corners, source, path):
    plot_frequency(curves, corners, "gain", "Voltage gain, half the source EMF to the 150 fF mixer load",
                   11.0, "Gain (dB)", source, path)


def plot_s11(curves, corners, source, path):
    plot_frequency(curves, corners, "s11", "Input reflection S11 in 50 ohm", -7.0, "S11 (dB)", source, path)


def plot_nf(curves, corners, source, path):
    # the noise run covers the band only, so its points are marked and nothing is shaded
    plot_frequency(curves, corners, "nf", "Noise figure from .noise, source at 290 K", 5.0,
                   "Noise figure (dB)", source, path, span=False)


def plot_code(sweeps, model, corners, source, path):
    fig, axes = figure("Two-tone IIP3 against code at 27 C and 1.8 V, -30 dBm tones", source)
    for corner, (iip3, table) in sweeps.items():
        codes = sorted(iip3)
        axes.plot(codes, [iip3[code] for code in codes], color=corners[corner], marker="o",
                  markersize=4, label=f"transistors, {corner} models")
        axes.plot([table], [iip3[table]], color=corners[corner], marker="s", markersize=9,
                  fillstyle="none", linestyle="none")
    for corner in (model or {}):
        points = sorted(model[corner].items())
        axes.plot([code for code, _ in points], [value for _, value in points],
                  color=corners.get(corner, "0.5"), linestyle="--", label=f"model, {corner} models")
    limit_line(axes, -8.0, "limit -8 dBm")
    axes.set_xticks(list(CODES))
    axes.set_xlabel("Code b3..b0 (square: trim table's code)")
    axes.set_ylabel("IIP3 (dBm)")
    finish(fig, axes, path)


def plot_temperature(rows, colors, source, path):
    fig, axes = figure("Model IIP3 against temperature at the held code", source)
    groups = {}
    for row in rows:
        key = (row["process"], int(row["code"]), row["vdd"])
        groups.setdefault(key, []).append((row["temp_c"], row["iip3_dbm"]))

    # colour by process, line style by supply
    order = list(colors) + sorted({key[0] for key in groups} - set(colors))
    supplies = sorted({key[2] for key in groups})
    styles = ["-", "--", ":", "-."]
    for process, code, vdd in sorted(groups, key=lambda key: (order.index(key[0]), key[2], key[1])):
        points = sorted(groups[(process, code, vdd)])
        axes.plot([point[0] for point in points], [point[1] for point in points], marker=".",
                  color=colors.get(process, "0.5"), linestyle=styles[supplies.index(vdd) % len(styles)],
                  label=f"{process}, code {code}, {vdd:g} V")
    limit_line(axes, -8.0, "limit -8 dBm")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("IIP3 (dBm)")
    finish(fig, axes, path)


def plot_power(rows, corner, source, path):
    chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["p_in_dbm"])
    if not chosen:
        found = ", ".join(sorted({row["corner"] for row in rows}))
        raise MeasError(f"iip3_power.csv has no rows at {corner} (corners: {found})")
    p_in = np.array([row["p_in_dbm"] for row in chosen])
    fundamental = np.array([row["fund_dbv"] for row in chosen])
    im3 = np.array([row["im3_dbv"] for row in chosen])
    offset1, offset3, crossing = intercept_lines(p_in, fundamental, im3)
    progress(f"{corner}: 1:1 and 3:1 lines cross at {crossing:+.2f} dBm, "
             f"record gives {chosen[0]['iip3_dbm']:+.2f} dBm at {p_in[0]:g} dBm")

    fig, axes = figure(f"Model output tones against input power at {corner}, two tones", source)
    line = np.linspace(p_in.min(), max(p_in.max(), crossing + 3.0), 50)
    axes.plot(p_in, fundamental, marker="o", markersize=4, label="fundamental")
    axes.plot(p_in, im3, marker="o", markersize=4, label="IM3, worse side")
    axes.plot(line, line + offset1, color="C0", linestyle=":", linewidth=1, label="1:1")
    axes.plot(line, 3.0 * line + offset3, color="C1", linestyle=":", linewidth=1, label="3:1")
    axes.axvline(crossing, color="0.3", linestyle="--", linewidth=1)
    axes.annotate(f"IIP3 {crossing:+.1f} dBm", (crossing, 0.02), xycoords=("data", "axes fraction"),
                  ha="right", va="bottom", rotation=90, fontsize=8, color="0.3")
    axes.set_ylim(im3.min() - 10.0, crossing + offset1 + 10.0)
    axes.set_xlabel("Available power of each tone (dBm)")
    axes.set_ylabel("Output amplitude at rfout (dB re 1 V peak)")
    finish(fig, axes, path)


# S-parameter files

def write_s2p(net, corner, settings, run, netlist, folder):
    conditions = f"{settings.get('process', '?')} process, {settings.get('vdd', '?')} V, {settings.get('temp', '?')} C"
    for key in ("res", "cap"):
        if key in settings:
            conditions += f", {key} {settings[key]}"
    check_band_grid(net.f)
    out = skrf.Network(frequency=net.frequency, s=net.s, z0=sparams.Z0, name=f"alolin_{corner}")
    out.comments = "\n".join([
        f" alolin at {corner} ({conditions}), trim table's code",
        f" {run}, sp bench (sp1.raw and sp2.raw, in band sp1_band.raw and sp2_band.raw at 5 MHz steps)",
        f" netlist: {netlist}",
        " port 1 rfin; port 2 rfout through the bench's 100 nF DC block, 150 fF mixer load in place",
    ])
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"alolin_{corner}.s2p"
    path.write_text(out.write_touchstone(return_string=True, skrf_comment=False, form="ri"))
    progress(f"wrote {path} ({len(net.f)} points, {net.f[0] / 1e6:.4g} MHz to {net.f[-1] / 1e9:.4g} GHz)")
    return path


# command line

def parser():
    top = argparse.ArgumentParser(
        prog="doc/curves.py",
        description="Draw the datasheet's curves and write one .s2p file a corner from a sign-off run.")
    top.add_argument("--config", default="signoff/alolin.toml", help="sign-off configuration (default %(default)s)")
    top.add_argument("--run", default="build/signoff/alolin", help="the run's folder (default %(default)s)")
    top.add_argument("--records", default="build/records", help="folder of the model records (default %(default)s)")
    top.add_argument("--no-records", action="store_true",
                     help="leave out the model records and the plots that need them")
    top.add_argument("--trim-corners", default="tt,ss_cold,ff_cold",
                     help="corners of the trim bench (default %(default)s)")
    top.add_argument("--power-corner", default="tt", help="corner of the input-power plot (default %(default)s)")
    top.add_argument("--figures", default="doc", help="folder of the PNG files (default %(default)s)")
    top.add_argument("--s2p", default="build/s2p", help="folder of the .s2p files (default %(default)s)")
    top.add_argument("--only", choices=("png", "s2p"), help="write only the PNG files or only the .s2p files")
    return top


def under_root(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def palette(names):
    colors = plt.get_cmap("tab10").colors
    return {name: colors[index % len(colors)] for index, name in enumerate(names)}


def make(options):
    config = load_config(options.config)
    folder = under_root(options.run)
    spec = folder / "spec"
    run = run_label(folder, config)
    corners = palette(config["corners"])
    progress(f"run {folder}: {run}, corners {', '.join(corners)}")

    # read every corner's S-parameters and noise
    curves = {}
    netlists = set()
    for corner in corners:
        sp = bench_folder(spec, "sp", corner)
        net = read_network(sp)
        netlist = netlist_label(sp, config)
        netlists.add(netlist)
        entry = {"net": net, "netlist": netlist,
                 "gain": (net.f, db(voltage_gain(net))), "s11": (net.f, db(net.s[:, 0, 0]))}
        if options.only != "s2p":
            entry["nf"] = read_noise(bench_folder(spec, "noise", corner))
            netlists.add(netlist_label(bench_folder(spec, "noise", corner), config))
        curves[corner] = entry
        progress(f"{corner}: read the sp and noise runs ({netlist})")
    if len(netlists) != 1:
        raise MeasError(f"the benches ran on different netlists: {'; '.join(sorted(netlists))}")
    netlist = netlists.pop()

    if options.only != "png":
        for corner in corners:
            write_s2p(curves[corner]["net"], corner, config["corners"][corner], run, netlist,
                      under_root(options.s2p))
    if options.only == "s2p":
        return

    figures = under_root(options.figures)
    figures.mkdir(parents=True, exist_ok=True)
    source = f"{run}; netlist: {netlist}"
    plot_gain(curves, corners, source, figures / "alolin_gain.png")
    plot_s11(curves, corners, source, figures / "alolin_s11.png")
    plot_nf(curves, corners, source, figures / "alolin_nf.png")

    # transistor IIP3 against code from the trim bench
    sweeps = {}
    for corner in (name.strip() for name in options.trim_corners.split(",")):
        if corner not in corners:
            raise MeasError(f"trim corner {corner} is not a corner of {config['path'].name}")
        trim = bench_folder(spec, "trim", corner)
        values = corner_results(spec, corner, codes=None)
        iip3 = {code: values[f"iip3_c{code}"] for code in swept_codes(values)}
        sweeps[corner] = (iip3, int(values["table_code"]))
        if netlist_label(trim, config) != netlist:
            raise MeasError(f"the trim bench at {corner} ran on another netlist than the sp bench")
        progress(f"{corner}: trim sweep, best code {best_code(iip3)}, table code {int(values['table_code'])}")

    if options.no_records:
        progress("model records left out (--no-records): the IIP3-against-code plot shows the "
                 "transistors alone, and the temperature and input-power plots are not drawn")
        plot_code(sweeps, None, corners, source, figures / "alolin_iip3_code.png")
        return

    records = under_root(options.records)
    code_rows = read_record(records / "iip3_code.csv")
    temp_rows = read_record(records / "iip3_temp.csv")
    power_rows = read_record(records / "iip3_power.csv")
    model = {}
    for row in code_rows:
        model.setdefault(row["corner"], {})[int(row["code"])] = row["iip3_dbm"]
    unknown = sorted(set(model) - set(corners))
    if unknown:
        raise MeasError(f"iip3_code.csv names corners that the configuration lacks: {', '.join(unknown)}")
    plot_code(sweeps, model, corners, f"transistors: {source}\n{record_label(records / 'iip3_code.csv')}",
              figures / "alolin_iip3_code.png")
    process_colors = {}
    for corner, color in corners.items():
        process_colors.setdefault(config["corners"][corner].get("process", corner), color)
    plot_temperature(temp_rows, process_colors, record_label(records / "iip3_temp.csv"),
                     figures / "alolin_iip3_temp.png")
    plot_power(power_rows, options.power_corner, record_label(records / "iip3_power.csv"),
               figures / "alolin_im3.png")


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        make(options)
    except MeasError as error:
        print(f"curves: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
