"""Behavioural model of the LNA"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import MeasError, cubic, phasors, raw, twotone
from meas.runner import report, table
from meas.text import columns, reporter
from meas.trim import FAILURES, decode, explicit_code, table_code, trim_corner

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "alolin_lna.osdi"
F_CENTER = 2.44e9
OMEGA = 2 * math.pi * F_CENTER
STOP = twotone.STOP
MODEL_STOP = 320e-9
# The gate swing only needs the tones' amplitude, which has settled within 20 ns; the
# bias drift that sets MODEL_STOP moves it by under 1e-4 of itself.
SWING_STOP = 120e-9
PARAMETER_FILE = "alolin_lna_params.spice"
CHECK_TOLERANCE_DB = 0.1

# fit windows of the device laws, about the two-tone swing at each node
GATE_SWING = cubic.SWING
X_SWING = 0.05
D_SWING = 0.2
FOLLOWER_SWING = 0.05
OUTPUT_SWING = 0.2
FOLLOWER_OUTPUTS = 9
FOLLOWER_STEP_V = 0.01
CV_STEP = 0.02
# The gate-source voltage follows each bias offset to within 3 %, so a 0.12 V span covers
# GATE_SWING and the two-tone swings (about 0.05 V) with room; a wider fit window fails.
OFFSET_SPAN = 0.12
OFFSET_STEP = 0.004
SWING_LIMITS = (0.02, 0.2)

CORE_PORTS = ("vcg", "vcga", "vcx", "vcs", "vcsa", "vcd")
NETWORK_PORTS = ("vng_ext", "vng", "vnga", "vns", "vnd")
BUFFER_PORTS = ("vbin", "vbout")
COIL_PORTS = {"gate": "vla", "source": "vlb", "drain": "vlc"}
PORTS = CORE_PORTS + NETWORK_PORTS + BUFFER_PORTS + tuple(COIL_PORTS.values())
BLOCKS = (CORE_PORTS, NETWORK_PORTS, BUFFER_PORTS) + tuple((port,) for port in COIL_PORTS.values())

NODES = {"g_ext": "v(xdut.g_ext)", "g": "v(xdut.g)", "ga": "v(xdut.ga)", "x": "v(xdut.x)",
         "s": "v(xdut.s)", "sa": "v(xdut.sa)", "d": "v(xdut.d)", "rfout": "v(rfout)",
         "vbn": "v(xdut.vbn)", "vbm": "v(vbm)", "vba": "v(vba)", "vrep": "v(xdut.vrep)", "vcas": "v(xdut.vcas)",
         "iref": "v(iref)", "ilad": "v(xdut.ilad)"}

TERMS = ("1", "2", "11", "12", "22", "111", "112", "122", "222")
CASCODE_NAMES = ("u", "v", "uu", "uv", "vv", "uuu", "uuv", "uvv", "vvv")
FOLLOWER_NAMES = ("w", "o", "ww", "wo", "oo", "www", "wwo", "woo", "ooo")
DRAIN_NAMES = ("d", "gd", "dd", "ggd", "gdd", "ddd")


progress = reporter("model")


# decks

def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise MeasError(f"{template} has no @{key}@")
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasError(f"{template}: {', '.join(sorted(set(left)))} not filled")
    return text


def conditions(temp=None, vdd=None):
    lines = []
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd = {vdd:g}")
    return "\n".join(lines)


def code_lines(code):
    return "" if code is None else f"alterparam code = {code}\nreset"


def simulate(folder, deck, text):
    """Write and run one deck in the run folder; its output goes to DECK.log."""
    program = shutil.which("ngspice")
    if not program:
        raise MeasError("ngspice is not on PATH")
    path = Path(folder) / deck
    path.write_text(text)
    log = path.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run([program, "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    progress(f"{deck}: {time.monotonic() - start:.1f} s")
    if status != 0:
        raise MeasError(f"ngspice exited with {status} on {deck}, see {log}")
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if failures:
        raise MeasError(f"ngspice reported '{failures[0][:120]}' on {deck}, see {log}")


def load(folder, name, kind, vectors):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasError(f"{path} does not exist")
    return raw.find_plot(raw.read(path), kind, vectors, path)


def scalar(folder, name, vector):
    """One value of an operating point; ngspice names a let of a device current either way."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasError(f"{path} does not exist")
    plot = raw.find_plot(raw.read(path), "Operating Point", [], path)
    for key in (vector, f"i({vector})"):
        if key in plot.vectors:
            return float(np.real(plot.vector(key)[0]))
    raise MeasError(f"{path} has no vector {vector}")


def real(plot, name):
    return np.real(plot.vector(name)).astype(float)


# bias point

def bias_point(folder, code=None, vdd=None, temp=None):
    """Node voltages of the operating point, after checking code, supply and temperature."""
    vectors = ["i(core)", "v(supply)", "v(temperature)"] + [f"v(b{bit})" for bit in range(4)] + list(NODES.values())
    plot = load(folder, "model_op.raw", "Operating Point", vectors)
    value = {name: float(np.real(plot.vector(name)[0])) for name in vectors}
    if vdd is not None and abs(value["v(supply)"] - vdd) > 1e-6:
        raise MeasError(f"supply is {value['v(supply)']:.6g} V, the run asked for {vdd:g} V")
    if temp is not None and abs(value["v(temperature)"] - temp) > 1e-6:
        raise MeasError(f"temperature is {value['v(temperature)']:.6g} C, the run asked for {temp:g} C")
    found = decode([value[f"v(b{bit})"] for bit in range(4)], value["v(supply)"])
    if code is not None and found != code:
        raise MeasError(f"the code pins read {found}, the run asked for code {code}")
    nodes = {name: value[vector] for name, vector in NODES.items()}
    nodes.update({"vdd": value["v(supply)"], "temp": value["v(temperature)"], "code": found,
                  "core": value["i(core)"], "follower": scalar(folder, "model_op.raw", "follower")})
    nodes.update({f"b{bit}": value[f"v(b{bit})"] for bit in range(4)})
    return nodes


# admittances

def admittance_runs():
    """Ports driven together in each AC run: at most one port of each block."""
    return [tuple(ports[index] for ports in BLOCKS if index < len(ports))
            for index in range(max(len(ports) for ports in BLOCKS))]


def admittance_lines():
    currents = " ".join(f"i({port})" for port in PORTS)
    lines = []
    for index, ports in enumerate(admittance_runs()):
        lines += [f"alter @{port}[acmag] = 1" for port in ports]
        lines += ["ac lin 1 2.44e9 2.44e9", f"write model_y_{index}.raw {currents}"]
        lines += [f"alter @{port}[acmag] = 0" for port in ports]
    return "\n".join(lines)


def admittances(folder):
    """Y[(i, j)]: current into the block at port i per volt at port j, at 2.44 GHz.

    The blocks share only ideal sources, so a port of one block sees nothing of another's
    and those entries are zero.
    """
    currents = [f"i({port})" for port in PORTS]
    result = {(row, column): 0j for row in PORTS for column in PORTS}
    for index, ports in enumerate(admittance_runs()):
        name = f"model_y_{index}.raw"
        plot = load(folder, name, "AC Analysis", ["frequency", *currents])
        frequency = float(np.real(plot.vector("frequency")[0]))
        if not math.isclose(frequency, F_CENTER, rel_tol=1e-9):
            raise MeasError(f"{name} is at {frequency:g} Hz, not {F_CENTER:g} Hz")
        for column in ports:
            block = next(block for block in BLOCKS if column in block)
            for row in block:
                result[(row, column)] = -complex(plot.vector(f"i({row})")[0])
    return result


def mutual(y, first, second):
    """Capacitance between two ports, seen from the first port's row."""
    return -y[(first, second)].imag / OMEGA


def own(y, port):
    return y[(port, port)].imag / OMEGA


def coil(y, port):
    impedance = 1.0 / y[(port, port)]
    if not impedance.imag > 0:
        raise MeasError(f"coil at {port} reads {impedance:.4g} ohm, not inductive")
    return impedance.imag / OMEGA, impedance.real


def linear_parameters(y):
    """Coils, network, device capacitances and Raux from the admittance runs."""
    p = {}
    for name, port in COIL_PORTS.items():
        p[f"l{name}"], p[f"r{name}"] = coil(y, port)

    p["cdc"] = mutual(y, "vng_ext", "vng")
    p["cc"] = mutual(y, "vng", "vnga")
    p["rb"] = 1.0 / y[("vng", "vng")].real
    p["rba"] = 1.0 / y[("vnga", "vnga")].real
    p["rsh"] = 1.0 / y[("vnd", "vnd")].real

    # gate rows hold the gate's own capacitances; the x-d pair is averaged over both rows
    p["cgs1"] = mutual(y, "vcg", "vcs")
    p["cgd1"] = mutual(y, "vcg", "vcx")
    p["cgs3"] = mutual(y, "vcga", "vcsa")
    p["cgd3"] = mutual(y, "vcga", "vcx")
    p["cxd"] = max(0.0, 0.5 * (mutual(y, "vcx", "vcd") + mutual(y, "vcd", "vcx")))
    p["cgs_sf"] = mutual(y, "vbin", "vbout")
    p["raux"] = -1.0 / y[("vcs", "vcsa")].real

    # the drain row lags the gate by more than Cgd: a transcapacitance from gate to channel
    p["cm1"] = mutual(y, "vcx", "vcg") - p["cgd1"]
    p["cm3"] = mutual(y, "vcx", "vcga") - p["cgd3"]

    # each node keeps its own capacitance; what the named elements do not take goes to ground
    p["c_ext"] = own(y, "vng_ext") - p["cdc"]
    p["c_g"] = own(y, "vcg") - p["cgs1"] - p["cgd1"] + own(y, "vng") - p["cdc"] - p["cc"]
    p["c_ga"] = own(y, "vcga") - p["cgs3"] - p["cgd3"] + own(y, "vnga") - p["cc"]
    p["c_s"] = own(y, "vcs") - p["cgs1"] + own(y, "vns") + p["cm1"]
    p["c_sa"] = own(y, "vcsa") - p["cgs3"] + p["cm3"]
    p["c_x"] = own(y, "vcx") - p["cgd1"] - p["cgd3"] - p["cxd"]
    p["c_d"] = own(y, "vcd") - p["cxd"] + own(y, "vnd") + own(y, "vbin") - p["cgs_sf"]
    p["c_out"] = own(y, "vbout") - p["cgs_sf"]

    for name, value in p.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasError(f"{name} reads {value:.4g}, not a finite non-negative value")
    return p


def gate_rows(folder, side):
    port = {"g": "vcg", "ga": "vcga"}[side]
    currents = [f"i({name})" for name in CORE_PORTS]
    rows = []
    for level in ("low", "high"):
        plot = load(folder, f"model_cv_{side}_{level}.raw", "AC Analysis", ["frequency", *currents])
        rows.append({name: -complex(plot.vector(f"i({name})")[0]).imag / OMEGA for name in CORE_PORTS})
    low, high = rows
    slope = {name: (high[name] - low[name]) / (2 * CV_STEP) for name in CORE_PORTS}
    if not abs(slope[port]) < 1e-9:
        raise MeasError(f"gate capacitance slope at {side} reads {slope[port]:.4g} F/V")
    return slope


def capacitance_slopes(folder):
    """Slopes of the gate capacitances against each device's own gate voltage, in F/V."""
    m1 = gate_rows(folder, "g")
    m3 = gate_rows(folder, "ga")
    return {"cgs1_v": -m1["vcs"], "cgd1_v": -m1["vcx"], "cg_v": m1["vcg"] + m1["vcs"] + m1["vcx"],
            "cgs3_v": -m3["vcsa"], "cgd3_v": -m3["vcx"], "cga_v": m3["vcga"] + m3["vcsa"] + m3["vcx"]}


# device laws

def bivariate(first, second, current, first_swing, second_swing):
    """Least-squares cubic in two offsets over a rectangle; the nine terms in TERMS order."""
    first, second, current = (np.asarray(value, dtype=float) for value in (first, second, current))
    tolerance = 1e-6
    inside = (np.abs(first) <= first_swing + tolerance) & (np.abs(second) <= second_swing + tolerance)
    if np.count_nonzero(inside) < 4 * len(TERMS):
        raise MeasError(f"only {np.count_nonzero(inside)} sweep points inside the fit window")
    for values, swing in ((first, first_swing), (second, second_swing)):
        if values[inside].min() > -swing + 1e-3 * swing or values[inside].max() < swing - 1e-3 * swing:
            raise MeasError(f"sweep {values.min():.4g} to {values.max():.4g} V does not cover +/-{swing:g} V")
    a, b = first[inside], second[inside]
    columns = [np.ones_like(a), a, b, a * a, a * b, b * b, a**3, a * a * b, a * b * b, b**3]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), current[inside], rcond=None)
    return dict(zip(TERMS, (float(value) for value in coefficients[1:])))


def block_laws(folder, nodes):
    """Drain terms of M1 and M3, M2's law and the follower's law from the block sweeps."""
    p = {}
    for device, name, gate, port, source in (("m1", "model_m1_block.raw", "v(cg)", "i(vcs)", "s"),
                                              ("m3", "model_m3_block.raw", "v(cga)", "i(vcsa)", "sa")):
        plot = load(folder, name, "DC transfer", [gate, "v(cx)", port])
        gate_node = "g" if device == "m1" else "ga"
        # the source port sinks the device's current, so its source current is the drain current
        law = bivariate(real(plot, gate) - nodes[gate_node], real(plot, "v(cx)") - nodes["x"],
                        real(plot, port), GATE_SWING, X_SWING)
        for term, label in zip(("2", "12", "22", "112", "122", "222"), DRAIN_NAMES):
            p[f"{device}_{label}"] = law[term]

    plot = load(folder, "model_cascode.raw", "DC transfer", ["i(vcd)", "v(cx)", "v(cd)"])
    law = bivariate(-(real(plot, "v(cx)") - nodes["x"]), real(plot, "v(cd)") - nodes["d"],
                    -real(plot, "i(vcd)"), X_SWING, D_SWING)
    p.update({f"m2_{label}": law[term] for term, label in zip(TERMS, CASCODE_NAMES)})

    traces = {"i(vbout)": [], "v(bin)": [], "v(bout)": []}
    for index in range(FOLLOWER_OUTPUTS):
        plot = load(folder, f"model_follower_{index}.raw", "DC transfer", list(traces))
        for name, values in traces.items():
            values.append(real(plot, name))
    sweep = {name: np.concatenate(values) for name, values in traces.items()}
    gate_source = sweep["v(bin)"] - sweep["v(bout)"] - (nodes["d"] - nodes["rfout"])
    law = bivariate(gate_source, sweep["v(bout)"] - nodes["rfout"], sweep["i(vbout)"],
                    FOLLOWER_SWING, OUTPUT_SWING)
    p.update({f"sf_{label}": law[term] for term, label in zip(TERMS, FOLLOWER_NAMES)})

    if not p["m2_u"] > 0 or not p["sf_w"] > 0 or not p["m1_d"] >= 0:
        raise MeasError(f"device laws have the wrong sign: m2_u {p['m2_u']:.4g}, sf_w {p['sf_w']:.4g}, "
                        f"m1_d {p['m1_d']:.4g}")
    return p


def drain_part(p, device, gate, drain):
    return (p[f"{device}_d"] * drain + p[f"{device}_gd"] * gate * drain + p[f"{device}_dd"] * drain**2
            + p[f"{device}_ggd"] * gate**2 * drain + p[f"{device}_gdd"] * gate * drain**2
            + p[f"{device}_ddd"] * drain**3)


def gate_terms(gate, drain, current, p, device, swing=GATE_SWING):
    """g1, g2, g3 of a device's own current against its gate-source offset, its drain terms taken out."""
    own_current = current - drain_part(p, device, gate, drain)
    try:
        _, g1, g2, g3 = cubic.fit(gate, own_current, swing)
    except MeasError as error:
        raise MeasError(f"{device}: {error}") from None
    return {f"{device}_g1": g1, f"{device}_g2": g2, f"{device}_g3": g3}


def sweep_terms(folder, nodes, p, swings=(GATE_SWING, GATE_SWING)):
    """M1's and M3's g1, g2, g3 from the vbm and vba sweeps of the whole circuit.

    Ls carries both devices' current and Raux's drop gives M3's share, so each device is
    fitted against its own gate-source voltage as the sweep moved it, over its own swing.
    """
    result = {}
    columns = ["i(core)", "v(xdut.g)", "v(xdut.s)", "v(xdut.ga)", "v(xdut.sa)", "v(xdut.x)"]
    bias = {"g": nodes["g"] - nodes["s"], "ga": nodes["ga"] - nodes["sa"],
            "x1": nodes["x"] - nodes["s"], "x3": nodes["x"] - nodes["sa"]}
    for device, name, swing in (("m1", "model_m1.raw", swings[0]), ("m3", "model_m3.raw", swings[1])):
        plot = load(folder, name, "DC transfer", columns)
        aux = (real(plot, "v(xdut.sa)") - real(plot, "v(xdut.s)")) / p["raux"]
        if device == "m1":
            current = real(plot, "i(core)") - aux
            gate = real(plot, "v(xdut.g)") - real(plot, "v(xdut.s)") - bias["g"]
            drain = real(plot, "v(xdut.x)") - real(plot, "v(xdut.s)") - bias["x1"]
        else:
            current = aux
            gate = real(plot, "v(xdut.ga)") - real(plot, "v(xdut.sa)") - bias["ga"]
            drain = real(plot, "v(xdut.x)") - real(plot, "v(xdut.sa)") - bias["x3"]
        result.update(gate_terms(gate, drain, current, p, device, swing))
    return result


def gate_swings(folder, name):
    """Peak two-tone swing of M1's and M3's gate-source voltage in a model run: twice a tone."""
    vectors = ["time", "v(nlna#g)", "v(nlna#s)", "v(nlna#ga)", "v(nlna#sa)"]
    plot = load(folder, name, "Transient Analysis", vectors)
    swings = []
    for gate, source in (("v(nlna#g)", "v(nlna#s)"), ("v(nlna#ga)", "v(nlna#sa)")):
        tones = phasors.spectrum(real(plot, "time"), real(plot, gate) - real(plot, source))
        swings.append(abs(tones["f1"]) + abs(tones["f2"]))
    return swings


def swing_fit(folder, p, nodes, p_in_dbm=twotone.P_IN_DBM):
    """Refit M1's and M3's terms over the gate swing that the model's own two-tone makes.

    A cubic fitted over the two-tone's peak swing gives the exponential's IM3 within a few
    percent, where a wider window misses it by tens of percent in weak inversion and cold.
    """
    run_model(folder, p, p_in_dbm, "model_swing.raw", SWING_STOP)
    swings = [min(max(swing, SWING_LIMITS[0]), SWING_LIMITS[1])
              for swing in gate_swings(folder, "model_swing.raw")]
    fitted = dict(p)
    fitted.update(sweep_terms(folder, nodes, p, swings))
    return fitted, swings


# follower at 2.44 GHz

FOLLOWER_TONE = 0.09
FOLLOWER_STEP = {"sf_www": 0.02, "sf_www_c": 1e-12}


def follower_law(p, out="out"):
    """The follower's current into its output as a B-source expression of v(in) and v(out)."""
    w = f"(v(in)-v({out}))"
    o = f"v({out})"
    powers = {"w": (1, 0), "o": (0, 1), "ww": (2, 0), "wo": (1, 1), "oo": (0, 2),
              "www": (3, 0), "wwo": (2, 1), "woo": (1, 2), "ooo": (0, 3)}
    terms = [f"({p['sf_' + name]:.10g})" + "".join([f"*{w}"] * i + [f"*{o}"] * j)
             for name, (i, j) in powers.items()]
    terms.append(f"ddt(({p.get('sf_www_c', 0.0):.10g})*{w}*{w}*{w})")
    return " + ".join(terms)


def follower_products(folder, name, vector="v(out)"):
    plot = load(folder, name, "Transient Analysis", ["time", vector])
    try:
        spectrum = phasors.spectrum(real(plot, "time"), real(plot, vector))
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None
    return np.array([spectrum["low"], spectrum["high"]])


def follower_laws(folder, laws, deck):
    """IM3 products of several follower laws, run side by side in one deck from the same tones."""
    lines, outputs = [], []
    for tag, p in laws.items():
        out = f"out_{tag}"
        lines += [f"b{tag} 0 {out} i={follower_law(p, out)}", f"cgs_{tag} in {out} {p['cgs_sf']:.10g}",
                  f"cout_{tag} {out} 0 {p['c_out']:.10g}", f"cload_{tag} {out} 0 150f"]
        outputs.append(f"v({out})")
    name = f"{deck}.raw"
    text = fill(BENCHES / "model_follower_law.sp", {
        "AMPLITUDE": FOLLOWER_TONE, "LAWS": "\n".join(lines), "OUTPUTS": " ".join(outputs), "RAW": name})
    simulate(folder, f"{deck}.sp", text)
    return {tag: follower_products(folder, name, f"v(out_{tag})") for tag in laws}


def follower_law_products(folder, p, tag):
    return follower_laws(folder, {tag: p}, f"model_follower_{tag}")[tag]


def follower_correction(folder, p):
    """Cubic terms added to the follower's DC law so that its IM3 alone matches the buffer's.

    Both IM3 products of the buffer under two 90 mV tones, loaded by the mixer, are matched
    by a cubic current and a cubic charge of w, solved by least squares from their effects.
    """
    target = follower_products(folder, "model_follower_tran.raw")

    # the law and each term stepped, in one run
    p = dict(p, sf_www_c=0.0)
    laws = {"law": p, **{name: dict(p, **{name: p[name] + step}) for name, step in FOLLOWER_STEP.items()}}
    products = follower_laws(folder, laws, "model_follower_law")
    base = products["law"]
    columns = [(products[name] - base) / step for name, step in FOLLOWER_STEP.items()]
    effect = np.array(columns).T
    matrix = np.vstack([effect.real, effect.imag])
    miss = np.concatenate([(target - base).real, (target - base).imag])
    solution, *_ = np.linalg.lstsq(matrix, miss, rcond=None)
    corrected = dict(p, sf_www=p["sf_www"] + solution[0], sf_www_c=solution[1])

    # check the corrected law against the buffer, since the terms were solved as linear
    check = follower_law_products(folder, corrected, "check")
    error = np.max(np.abs(check - target) / np.abs(target))
    if not error < 0.1:
        raise MeasError(f"the corrected follower law misses the buffer's IM3 by {error * 100:.0f} %")
    return {"sf_www": corrected["sf_www"], "sf_www_c": corrected["sf_www_c"],
            "follower_im3_gap_db": 20 * math.log10(np.mean(np.abs(target)) / np.mean(np.abs(base)))}


# buffer's transistors

BUFFER = "alolin_buffer"
KIT_TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
INSTANCE = re.compile(r"x\w+")


def netlist_cards(text):
    """Lines of a netlist in lower case, continuations joined, comments left out."""
    cards = []
    for line in text.splitlines():
        card = line.strip().lower()
        if not card or card.startswith("*"):
            continue
        if card.startswith("+"):
            if not cards:
                raise MeasError("the netlist starts with a continuation line")
            cards[-1] += " " + card[1:].strip()
        else:
            cards.append(card)
    return cards


def buffer_transistors(netlist):
    """(instance, device) of every kit transistor in the netlist's alolin_buffer.

    ngspice keeps the first definition of a subcircuit, so only the first one is read.
    """
    path = Path(netlist)
    if not path.is_file():
        raise MeasError(f"{path} does not exist")
    body = None
    for card in netlist_cards(path.read_text(errors="replace")):
        words = card.split()
        if body is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == BUFFER:
                body = []
        elif words[0] == ".ends":
            break
        else:
            body.append(words)
    else:
        if body is None:
            raise MeasError(f"{path} holds no .subckt {BUFFER}")
        raise MeasError(f"{path}: .subckt {BUFFER} has no .ends")

    transistors = []
    for words in body:
        name = words[0]
        if name.startswith("."):
            raise MeasError(f"{path}: {BUFFER} holds '{name}', which the benches cannot follow")
        if name[0] not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1]
        if name[0] == "m" or not INSTANCE.fullmatch(name):
            raise MeasError(f"{path}: {BUFFER} holds device '{name}', not a kit device the benches can name")
        if KIT_TRANSISTOR.fullmatch(model):
            transistors.append((name, f"m{model}"))
        elif not model.startswith("sky130_fd_pr__"):
            raise MeasError(f"{path}: {BUFFER} holds {name} of subcircuit {model}, whose transistors the "
                            f"follower deck would not reach")
    if not transistors:
        raise MeasError(f"{path}: {BUFFER} holds no transistor")
    return transistors


def threshold(instance, device):
    return f"@m.xbuffer.{instance}.{device}[delvto]"


def shift_lines(transistors):
    """Control lines that write the follower current and every buffer transistor's threshold shift."""
    names = [f"shift_{index}" for index in range(len(transistors))]
    lines = [f"let {name} = {threshold(*transistor)}" for name, transistor in zip(names, transistors)]
    lines.append(f"write model_blocks_op.raw follower {' '.join(names)}")
    return "\n".join(lines)


def shift_alters(folder, transistors):
    shifts = [scalar(folder, "model_blocks_op.raw", f"shift_{index}") for index in range(len(transistors))]
    return "\n".join(f"alter {threshold(*transistor)} = {shift:.12g}"
                     for transistor, shift in zip(transistors, shifts))


# extraction

def span(center, swing, step):
    """A DC sweep whose end points sit on the fit window, half a step of margin on the stop."""
    return f"{center - swing:.9f} {center + swing + step / 2:.9f} {step:g}"


def block_values(nodes, transistors):
    values = {key.upper(): f"{nodes[key]:.9f}" for key in ("g_ext", "g", "ga", "x", "s", "sa", "d", "rfout",
                                                           "vbn", "vbm", "vba", "vrep", "vcas", "iref", "ilad",
                                                           "b0", "b1", "b2", "b3")}
    values.update({
        "G_LOW": f"{nodes['g'] - CV_STEP:.9f}", "G_HIGH": f"{nodes['g'] + CV_STEP:.9f}",
        "GA_LOW": f"{nodes['ga'] - CV_STEP:.9f}", "GA_HIGH": f"{nodes['ga'] + CV_STEP:.9f}",
        "SWEEP_G": span(nodes["g"], GATE_SWING, GATE_SWING / 2), "SWEEP_GA": span(nodes["ga"], GATE_SWING, GATE_SWING / 2),
        "SWEEP_X": span(nodes["x"], X_SWING, 0.01), "SWEEP_X_CASCODE": span(nodes["x"], X_SWING, X_SWING / 2),
        "SWEEP_D": span(nodes["d"], D_SWING, 0.04),
        "ADMITTANCE_RUNS": admittance_lines(),
        "FOLLOWER_SWEEPS": follower_sweeps(nodes),
        "BUFFER_SHIFTS": shift_lines(transistors)})
    return values


def follower_sweeps(nodes):
    """Control lines for the follower's law: only points near its gate-source bias are swept."""
    lines = []
    gate_source = nodes["d"] - nodes["rfout"]
    outputs = np.linspace(-OUTPUT_SWING, OUTPUT_SWING, FOLLOWER_OUTPUTS)
    for index, offset in enumerate(outputs):
        output = nodes["rfout"] + offset
        lines += [f"alter @vbout[dc] = {output:.9f}",
                  f"dc vbin {span(output + gate_source, FOLLOWER_SWING, FOLLOWER_STEP_V)}",
                  f"write model_follower_{index}.raw i(vbout) v(bin) v(bout)"]
    lines.append(f"alter @vbout[dc] = {nodes['rfout']:.9f}")
    return "\n".join(lines)


def extract(folder, header, netlist, code=None, temp=None, vdd=None):
    """Model parameters from block simulations of the netlist under test."""
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CONDITIONS": conditions(temp, vdd)}
    sweep = f"{-OFFSET_SPAN:g} {OFFSET_SPAN:g} {OFFSET_STEP:g}"
    simulate(folder, "model_core.sp", fill(BENCHES / "model_core.sp", {**common, "CODE": code_lines(code),
                                                                      "SWEEP_OFFSET": sweep}))
    nodes = bias_point(folder, code, vdd, temp)
    transistors = buffer_transistors(netlist)
    values = block_values(nodes, transistors)
    simulate(folder, "model_blocks.sp", fill(BENCHES / "model_blocks.sp", {**common, **values}))
    simulate(folder, "model_follower.sp", fill(BENCHES / "model_follower.sp", {
        key: common[key] for key in ("HEADER", "NETLIST", "CONDITIONS")} | {
        "SHIFTS": shift_alters(folder, transistors), "D": values["D"], "VBN": values["VBN"],
        "AMPLITUDE": FOLLOWER_TONE, "STOP": f"{STOP * 1e9:g}n"}))
    nodes["follower_block"] = scalar(folder, "model_blocks_op.raw", "follower")
    nodes["follower_tone"] = scalar(folder, "model_follower_op.raw", "follower")

    p = linear_parameters(admittances(folder))
    p.update(capacitance_slopes(folder))
    p.update(block_laws(folder, nodes))
    p.update(sweep_terms(folder, nodes, p))
    correction = follower_correction(folder, p)
    p["sf_www"] = correction["sf_www"]
    p["sf_www_c"] = correction["sf_www_c"]
    nodes["follower_im3_gap_db"] = correction["follower_im3_gap_db"]
    p, swings = swing_fit(folder, p, nodes)
    nodes["m1_swing"], nodes["m3_swing"] = swings
    return p, nodes


# two-tone runs

def amplitude(p_in_dbm):
    """EMF peak of one tone of the given available power into 50 ohm."""
    return math.sqrt(8 * 50.0 * 10 ** (p_in_dbm / 10) * 1e-3)


def measure_tones(folder, name, p_in_dbm, stop=STOP):
    plot = load(folder, name, "Transient Analysis", ["time", "v(rfout)"])
    if plot.complex:
        raise MeasError(f"{name}: transient plot is complex")
    time_axis = real(plot, "time")

    # a longer record is fitted over its own last window
    if time_axis[-1] < stop * (1 - 1e-3):
        raise MeasError(f"{name}: transient ends at {time_axis[-1] * 1e9:.4g} ns, before {stop * 1e9:g} ns")
    voltage = real(plot, "v(rfout)")
    try:
        result = twotone.measure(time_axis, voltage, p_in_dbm)
        products = phasors.measure(time_axis, voltage)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None
    return result, products


def run_model(folder, p, p_in_dbm, name, stop=MODEL_STOP):
    if not OSDI.is_file():
        raise MeasError(f"{OSDI} does not exist: run make")
    values = " ".join(f"{key}={value:.10g}" for key, value in p.items())
    text = fill(BENCHES / "model_lna.sp", {"OSDI": OSDI, "AMPLITUDE": f"{amplitude(p_in_dbm):.8g}",
                                           "PARAMS": values, "RAW": name, "STOP": f"{stop * 1e9:g}n"})
    simulate(folder, Path(name).with_suffix(".sp").name, text)


def model_tones(folder, p, p_in_dbm=twotone.P_IN_DBM, name="model_tran.raw"):
    run_model(folder, p, p_in_dbm, name)
    return measure_tones(folder, name, p_in_dbm, MODEL_STOP)


def transistor_tones(folder, header, netlist, code=None, temp=None, vdd=None, p_in_dbm=twotone.P_IN_DBM):
    text = fill(BENCHES / "model_transistor.sp", {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CONDITIONS": conditions(temp, vdd),
        "CODE": code_lines(code), "AMPLITUDE": f"{amplitude(p_in_dbm):.8g}"})
    simulate(folder, "model_transistor.sp", text)
    return measure_tones(folder, "transistor_tran.raw", p_in_dbm)


def gain_db(result, p_in_dbm=twotone.P_IN_DBM):
    """Voltage gain from half the EMF to rfout, the mean of both tones."""
    fundamental = 0.5 * (result.amplitudes["f1"] + result.amplitudes["f2"])
    return 20 * math.log10(fundamental / (amplitude(p_in_dbm) / 2))


def worse_phase(result, products):
    side = "low" if result.iip3_low_dbm <= result.iip3_high_dbm else "high"
    return phasors.degrees(getattr(products, side))


# commands

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"{name} is not set")
    return value


def signoff_inputs():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasError(f"{path} does not exist")
    return folder, header, netlist


def corner_code():
    """The run's code and whether it was given explicitly rather than read from the trim table."""
    given = explicit_code()
    if given is not None:
        return given, True
    return table_code(trim_corner(environment("SIGNOFF_TRIM_CORNER"))), False


def parameter_text(p, corner, code):
    """A model card that a user's deck includes beside the compiled model."""
    lines = [f"* alolin_lna parameters at {corner}, code {code}, extracted by the model bench", "",
             ".model alolin alolin_lna"]
    lines += [f"+ {name}={value:.10g}" for name, value in sorted(p.items())]
    return "\n".join(lines) + "\n"


def start_run(label):
    """Run inputs and code; an explicit code is passed to every deck of the run."""
    folder, header, netlist = signoff_inputs()
    code, given = corner_code()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    source = "explicit" if given else "trim table"
    progress(f"corner {corner}, {label}code {code} ({source}): block simulations")
    return folder, header, netlist, code, (code if given else None), corner


def checked_extract(folder, header, netlist, code, given):
    p, nodes = extract(folder, header, netlist, given)
    if nodes["code"] != code:
        raise MeasError(f"the circuit runs at code {nodes['code']}, the run asked for code {code}")
    return p, nodes


def agreement(options):
    start = time.monotonic()
    folder, header, netlist, code, given, corner = start_run("")
    p, nodes = checked_extract(folder, header, netlist, code, given)

    # write the parameters first, so that a user gets exactly what the comparison ran
    (folder / PARAMETER_FILE).write_text(parameter_text(p, corner, code))
    progress(f"model two-tone, parameters in {folder / PARAMETER_FILE}, {time.monotonic() - start:.0f} s")
    model, model_products = model_tones(folder, p)
    progress(f"transistor two-tone, {time.monotonic() - start:.0f} s")
    transistor, transistor_products = transistor_tones(folder, header, netlist, given)
    progress(f"done in {time.monotonic() - start:.0f} s")
    return {
        "iip3_model_dbm": model.iip3_dbm,
        "iip3_transistor_dbm": transistor.iip3_dbm,
        "iip3_error_db": abs(model.iip3_dbm - transistor.iip3_dbm),
        "gain_model_db": gain_db(model),
        "gain_transistor_db": gain_db(transistor),
        "im3_phase_model_deg": worse_phase(model, model_products),
        "im3_phase_transistor_deg": worse_phase(transistor, transistor_products),
        "code": nodes["code"],
        "m1_g3": p["m1_g3"],
        "m3_g3": p["m3_g3"],
        "follower_im3_gap_db": nodes["follower_im3_gap_db"],
        "m1_swing_mv": nodes["m1_swing"] * 1e3,
        "m3_swing_mv": nodes["m3_swing"] * 1e3,
    }


YIELD_LIMIT_DBM = -10.0


def prediction(options):
    start = time.monotonic()
    folder, header, netlist, code, given, _ = start_run(f"seed {os.environ.get('SIGNOFF_SEED', '?')}, ")
    p, nodes = checked_extract(folder, header, netlist, code, given)
    model, _ = model_tones(folder, p)
    figures = {"pass": 1.0 if model.iip3_dbm > YIELD_LIMIT_DBM else 0.0, "iip3_pred_dbm": model.iip3_dbm,
               "code": nodes["code"],
               "m1_g1": p["m1_g1"], "m1_g3": p["m1_g3"], "m3_g1": p["m3_g1"], "m3_g3": p["m3_g3"],
               "follower_circuit_ua": nodes["follower"] * 1e6,
               "follower_block_ua": nodes["follower_block"] * 1e6,
               "follower_tone_ua": nodes["follower_tone"] * 1e6}
    if options.two_tone:
        progress(f"transistor two-tone, {time.monotonic() - start:.0f} s")
        transistor, _ = transistor_tones(folder, header, netlist, given)
        figures["iip3_transistor_dbm"] = transistor.iip3_dbm
        figures["iip3_pred_error_db"] = model.iip3_dbm - transistor.iip3_dbm
    progress(f"done in {time.monotonic() - start:.0f} s")
    return figures


# recorded comparison

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def sample_results(spec, bench):
    """Prediction and transistor IIP3 of every sample folder under SPEC/BENCH."""
    from meas.trim import read_figures
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MeasError(f"{folder} does not exist")
    results = {}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(entry.name)
        if not match:
            continue
        values = read_figures(entry / "command.log")
        for name in ("iip3_pred_dbm", "iip3_transistor_dbm"):
            if name not in values or not math.isfinite(values[name]):
                raise MeasError(f"{entry / 'command.log'}: no finite figure {name}")
        key = (match.group("corner"), int(match.group("sample")))
        results[key] = (values["iip3_pred_dbm"], values["iip3_transistor_dbm"])
    if not results:
        raise MeasError(f"{folder} holds no sample folders")
    return results


def agreement_terms(model, transistor):
    """Slope and correlation of prediction against transistors, and the error's mean, sigma and worst."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    errors = model - transistor
    result = {"mean": errors.mean(), "worst": errors[np.argmax(np.abs(errors))],
              "sigma": errors.std(ddof=1) if errors.size > 1 else math.nan,
              "slope": math.nan, "correlation": math.nan}
    if errors.size > 1 and np.ptp(transistor) > 0:
        result["slope"] = float(np.polyfit(transistor, model, 1)[0])
        if np.ptp(model) > 0:
            result["correlation"] = float(np.corrcoef(transistor, model)[0, 1])
    return result


def comparison(spec, bench):
    results = sample_results(spec, bench)
    rows = [[corner, sample, f"{model:.2f}", f"{transistor:.2f}", f"{model - transistor:+.2f}"]
            for (corner, sample), (model, transistor) in sorted(results.items())]
    lines = ["Model prediction against the transistors' two-tone IIP3, per mismatch sample", ""]
    lines += columns(["Corner", "Sample", "Model (dBm)", "Transistors (dBm)", "Difference (dB)"], rows)

    def shown(value, form):
        return "-" if not math.isfinite(value) else format(value, form)

    rows = []
    for corner in sorted({corner for corner, _ in results}):
        pairs = [value for (name, _), value in sorted(results.items()) if name == corner]
        terms = agreement_terms([model for model, _ in pairs], [transistor for _, transistor in pairs])
        rows.append([corner, len(pairs), shown(terms["mean"], "+.2f"), shown(terms["sigma"], ".2f"),
                     shown(terms["worst"], "+.2f"), shown(terms["slope"], ".2f"), shown(terms["correlation"], ".2f")])
    lines += ["", "Slope is the least-squares slope of the model's IIP3 against the transistors' (1 for a faithful model).", ""]
    lines += columns(["Corner", "Samples", "Mean error (dB)", "Error sigma (dB)", "Worst error (dB)", "Slope",
                      "Correlation"], rows)
    return lines


# parameter files

def collect(spec, corners, out, bench="model"):
    """Copy each corner's parameter file of a model run into the build folder."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = []
    for corner in corners:
        source = Path(spec) / bench / corner / PARAMETER_FILE
        if not source.is_file():
            raise MeasError(f"{source} does not exist: the model bench did not finish at {corner}")
        target = out / f"alolin_lna_{corner}.spice"
        shutil.copyfile(source, target)
        lines.append(f"{corner}: {target}")
    return lines


def check(deck, log, raw_name):
    """Gain and IIP3 of a user's deck against the model bench's own figures."""
    from meas.trim import read_figures
    program = shutil.which("ngspice")
    if not program:
        raise MeasError("ngspice is not on PATH")
    expected = read_figures(log)
    for name in ("gain_model_db", "iip3_model_dbm"):
        if name not in expected:
            raise MeasError(f"{log}: no figure {name}")
    result = Path(raw_name)
    result.unlink(missing_ok=True)
    progress(f"running {deck}")
    status = subprocess.run([program, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise MeasError(f"ngspice exited with {status.returncode} on {deck}: {status.stdout[-300:]}")
    tones, _ = measure_tones(result.parent, result.name, twotone.P_IN_DBM, MODEL_STOP)
    figures = {"gain_db": gain_db(tones), "iip3_dbm": tones.iip3_dbm,
               "gain_bench_db": expected["gain_model_db"], "iip3_bench_dbm": expected["iip3_model_dbm"]}
    figures["gain_difference_db"] = figures["gain_db"] - figures["gain_bench_db"]
    figures["iip3_difference_db"] = figures["iip3_dbm"] - figures["iip3_bench_dbm"]
    for name in ("gain_difference_db", "iip3_difference_db"):
        if not abs(figures[name]) <= CHECK_TOLERANCE_DB:
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
            raise MeasError(f"{name} is {figures[name]:.3f} dB, over {CHECK_TOLERANCE_DB:g} dB")
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python -m meas.model",
                                  description="Block simulations, the Verilog-A model's two-tone, and its comparison "
                                              "with the transistors, as signoff command benches.")
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("agree", help="model and transistor IIP3 at the corner's code")
    command = commands.add_parser("yield", help="model IIP3 of one mismatch sample from its own block simulations")
    command.add_argument("--two-tone", action="store_true", help="also run the transistors' two-tone")
    command = commands.add_parser("compare", help="tabulate prediction against transistors over sample folders")
    command.add_argument("spec", help="the spec folder of a signoff sim run")
    command.add_argument("--bench", default="yield_two_tone", help="bench of the sample folders (default %(default)s)")
    command.add_argument("--out", help="file the table is also written to")
    command = commands.add_parser("collect", help="copy each corner's parameter file out of a model run")
    command.add_argument("spec", help="the spec folder of a signoff sim run of the model bench")
    command.add_argument("--corners", required=True, help="comma-separated corners, every one needed")
    command.add_argument("--out", required=True, help="folder for alolin_lna_CORNER.spice")
    command = commands.add_parser("check", help="gain and IIP3 of a plain deck against the model bench's")
    command.add_argument("deck", help="deck run from the project root")
    command.add_argument("log", help="command.log of the model bench at the deck's corner")
    command.add_argument("--raw", default="build/model/alolin_lna_tt.raw", help="raw file the deck writes")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    if options.command == "compare":
        return table("model compare", lambda: comparison(options.spec, options.bench), options.out)
    if options.command == "collect":
        corners = [corner.strip() for corner in options.corners.split(",")]
        return table("model collect", lambda: collect(options.spec, corners, options.out))
    if options.command == "check":
        return report("model check", lambda: check(options.deck, options.log, ROOT / options.raw))
    compute = {"agree": agreement, "yield": prediction}[options.command]
    return report(f"model {options.command}", lambda: compute(options))


if __name__ == "__main__":
    sys.exit(main())
