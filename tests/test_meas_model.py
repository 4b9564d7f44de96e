"""Behavioural model tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, model, raw

ROOT = model.ROOT
CASES = Path(__file__).resolve().parent / "cases" / "model"
P_IN_DBM = -30.0

# Comparisons set abs=0 because pytest.approx otherwise allows 1e-12 absolute,
# which is more than the femtofarad values compared here.

# cubic in two offsets, terms in model.TERMS order
LAW = {"1": 2.1e-2, "2": -3.4e-3, "11": 4.6e-2, "12": -7.2e-3, "22": 1.3e-3,
       "111": -5.5e-2, "112": 9.1e-3, "122": -2.3e-2, "222": 6.4e-4}
SWAPPED = {"1": "2", "2": "1", "11": "22", "12": "12", "22": "11",
           "111": "222", "112": "122", "122": "112", "222": "111"}


def cubic_law(first, second, terms, offset=1.2e-3):
    a, b = first, second
    products = {"1": a, "2": b, "11": a * a, "12": a * b, "22": b * b,
                "111": a**3, "112": a * a * b, "122": a * b * b, "222": b**3}
    return offset + sum(terms[key] * products[key] for key in products)


def grid(first, second):
    first, second = np.meshgrid(first, second, indexing="ij")
    return first.ravel(), second.ravel()


def test_bivariate_recovers_all_nine_terms():
    first, second = grid(np.arange(-0.08, 0.0801, 0.005), np.arange(-0.06, 0.0601, 0.01))
    result = model.bivariate(first, second, cubic_law(first, second, LAW), 0.07, 0.05)
    print("bivariate", result)
    assert result == pytest.approx(LAW, rel=1e-6, abs=0)


def test_bivariate_keeps_the_order_of_its_offsets():
    first, second = grid(np.arange(-0.06, 0.0601, 0.01), np.arange(-0.08, 0.0801, 0.005))
    result = model.bivariate(first, second, cubic_law(second, first, LAW), 0.05, 0.07)
    print("bivariate, offsets swapped", result)
    assert result == pytest.approx({SWAPPED[key]: value for key, value in LAW.items()}, rel=1e-6, abs=0)


def test_bivariate_ignores_points_outside_the_window():
    first, second = grid(np.arange(-0.08, 0.0801, 0.005), np.arange(-0.06, 0.0601, 0.01))
    current = cubic_law(first, second, LAW)
    clean = model.bivariate(first, second, current, 0.07, 0.05)

    # put wild values on points beyond each swing
    wild = current.copy()
    wild[np.isclose(first, 0.08) & np.isclose(second, 0.0)] = 10.0
    wild[np.isclose(first, 0.0) & np.isclose(second, -0.06)] = -10.0
    result = model.bivariate(first, second, wild, 0.07, 0.05)
    print("bivariate with wild points outside", result)
    assert result == pytest.approx(clean, rel=1e-9, abs=0)


@pytest.mark.parametrize("first_range, second_range", [
    ((-0.05, 0.08), (-0.06, 0.06)),
    ((-0.08, 0.08), (-0.06, 0.03)),
])
def test_bivariate_refuses_a_grid_short_of_the_window(first_range, second_range):
    first, second = grid(np.linspace(*first_range, 27), np.linspace(*second_range, 13))
    with pytest.raises(MeasError, match="does not cover"):
        model.bivariate(first, second, cubic_law(first, second, LAW), 0.07, 0.05)


# drain terms of both devices, unequal so that a mixed-up device shows
DRAIN = {"m1_d": 8.7e-4, "m1_gd": 5.7e-3, "m1_dd": -2.2e-5, "m1_ggd": 2.3e-3, "m1_gdd": -3.2e-4, "m1_ddd": 2.0e-5,
         "m3_d": 2.5e-4, "m3_gd": -1.7e-3, "m3_dd": 6.3e-5, "m3_ggd": 1.4e-2, "m3_gdd": 6.2e-5, "m3_ddd": -2.3e-6}
GATE = {"m1": (1.57e-2, 4.22e-2, -2.78e-2), "m3": (2.66e-3, 2.97e-2, 1.73e-1)}


def device_current(device, gate, drain, p):
    g1, g2, g3 = GATE[device]
    d, gd, dd, ggd, gdd, ddd = (p[f"{device}_{term}"] for term in ("d", "gd", "dd", "ggd", "gdd", "ddd"))
    return (1.6e-3 + g1 * gate + g2 * gate**2 + g3 * gate**3 + d * drain + gd * gate * drain
            + dd * drain**2 + ggd * gate**2 * drain + gdd * gate * drain**2 + ddd * drain**3)


@pytest.mark.parametrize("device", ["m1", "m3"])
def test_gate_terms_take_out_the_drain_part(device):
    # the drain moves with the gate, as in the whole-circuit sweep
    gate = np.linspace(-0.09, 0.09, 181)
    drain = -0.8 * gate + 0.5 * gate**2 + 0.02
    current = device_current(device, gate, drain, DRAIN)
    expected = dict(zip((f"{device}_g1", f"{device}_g2", f"{device}_g3"), GATE[device]))

    result = model.gate_terms(gate, drain, current, DRAIN, device)
    print(device, "with the drain part taken out", result)
    assert result == pytest.approx(expected, rel=1e-6, abs=0)

    kept = model.gate_terms(gate, drain, current, {key: 0.0 for key in DRAIN}, device)
    print(device, "with the drain part kept", kept)
    for key, value in expected.items():
        assert kept[key] != pytest.approx(value, rel=1e-2, abs=0), key


# linear elements, each value different
ELEMENTS = {
    "lgate": 7.9e-9, "rgate": 15.3, "lsource": 0.82e-9, "rsource": 1.61, "ldrain": 3.1e-9, "rdrain": 5.74,
    "cdc": 3.64e-12, "cc": 4.63e-12, "rb": 20.9e3, "rba": 40.8e3, "rsh": 688.0,
    "cgs1": 61e-15, "cgd1": 24e-15, "cgs3": 226e-15, "cgd3": 83e-15, "cxd": 12e-15, "cgs_sf": 91e-15,
    "raux": 2.42, "cm1": 4.5e-15, "cm3": 13e-15,
    "c_ext": 10e-15, "c_g": 37e-15, "c_ga": 104e-15, "c_s": 93e-15, "c_sa": 204e-15, "c_x": 370e-15,
    "c_d": 1.16e-12, "c_out": 53e-15,
}
TRANSCONDUCTANCES = {"m1_g1": 15.7e-3, "m1_d": 0.87e-3, "m3_g1": 2.66e-3, "m3_d": 0.075e-3,
                     "m2_u": 28.4e-3, "m2_v": 1.44e-3, "sf_w": 20.7e-3, "sf_o": -3.1e-3}
# share of each node capacitance held by the core and the buffer, the rest is in the network
CORE_SHARE = {"c_g": 22e-15, "c_ga": 70e-15, "c_s": 41e-15, "c_d": 31e-15}
BUFFER_SHARE = {"c_d": 29e-15}


def element(y, first, second, admittance):
    """Stamp a two-terminal element; None is ground."""
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row is not None and column is not None:
            y[(row, column)] += sign * admittance


def controlled(y, out_plus, out_minus, control_plus, control_minus, gain):
    """Stamp a current gain*(V+ - V-) flowing through the block from out_plus to out_minus."""
    for row, row_sign in ((out_plus, 1), (out_minus, -1)):
        for column, column_sign in ((control_plus, 1), (control_minus, -1)):
            if row is not None and column is not None:
                y[(row, column)] += row_sign * column_sign * gain


def block_admittances(e=ELEMENTS, t=TRANSCONDUCTANCES):
    """Y at 2.44 GHz of the core, network, buffer and coils, built as the model connects them."""
    y = {(row, column): 0j for row in model.PORTS for column in model.PORTS}
    jw = 1j * model.OMEGA

    # core
    g, ga, x, s, sa, d = model.CORE_PORTS
    for first, second, name in ((g, s, "cgs1"), (g, x, "cgd1"), (ga, sa, "cgs3"), (ga, x, "cgd3"), (x, d, "cxd")):
        element(y, first, second, jw * e[name])
    element(y, s, sa, 1 / e["raux"])
    for port, value in ((g, CORE_SHARE["c_g"]), (ga, CORE_SHARE["c_ga"]), (s, CORE_SHARE["c_s"]),
                        (sa, e["c_sa"]), (x, e["c_x"]), (d, CORE_SHARE["c_d"])):
        element(y, port, None, jw * value)
    controlled(y, x, s, g, s, t["m1_g1"])
    controlled(y, x, s, x, s, t["m1_d"])
    controlled(y, x, sa, ga, sa, t["m3_g1"])
    controlled(y, x, sa, x, sa, t["m3_d"])
    controlled(y, s, x, g, s, jw * e["cm1"])
    controlled(y, sa, x, ga, sa, jw * e["cm3"])
    controlled(y, d, x, None, x, t["m2_u"])
    controlled(y, d, x, d, None, t["m2_v"])

    # network
    ext, ng, nga, ns, nd = model.NETWORK_PORTS
    element(y, ext, ng, jw * e["cdc"])
    element(y, ng, nga, jw * e["cc"])
    element(y, ng, None, 1 / e["rb"])
    element(y, nga, None, 1 / e["rba"])
    element(y, nd, None, 1 / e["rsh"])
    element(y, ext, None, jw * e["c_ext"])
    for port, name in ((ng, "c_g"), (nga, "c_ga"), (ns, "c_s")):
        element(y, port, None, jw * (e[name] - CORE_SHARE[name]))
    element(y, nd, None, jw * (e["c_d"] - CORE_SHARE["c_d"] - BUFFER_SHARE["c_d"]))

    # buffer
    bin_port, bout = model.BUFFER_PORTS
    element(y, bin_port, bout, jw * e["cgs_sf"])
    element(y, bin_port, None, jw * BUFFER_SHARE["c_d"])
    element(y, bout, None, jw * e["c_out"])
    controlled(y, None, bout, bin_port, bout, t["sf_w"])
    controlled(y, None, bout, bout, None, t["sf_o"])

    # coils
    for name, port in model.COIL_PORTS.items():
        y[(port, port)] = 1 / (e[f"r{name}"] + jw * e[f"l{name}"])
    return y


def without_transcapacitance():
    return {**ELEMENTS, "cm1": 0.0, "cm3": 0.0}


def test_linear_parameters_recover_every_element():
    # the transcapacitances are off here, see the next test
    elements = without_transcapacitance()
    result = model.linear_parameters(block_admittances(elements))
    print("linear parameters", result)
    assert result == pytest.approx(elements, rel=1e-9, abs=0)


def test_linear_parameters_recover_the_transcapacitances():
    result = model.linear_parameters(block_admittances())
    print("linear parameters with Cm", result)
    other = {key: value for key, value in ELEMENTS.items() if key not in ("c_s", "c_sa")}
    assert {key: result[key] for key in other} == pytest.approx(other, rel=1e-9, abs=0)


def test_linear_parameters_source_capacitance_with_transcapacitance():
    result = model.linear_parameters(block_admittances())
    print(f"c_s {result['c_s']:.4g} F (expected {ELEMENTS['c_s']:.4g} F), "
          f"c_sa {result['c_sa']:.4g} F (expected {ELEMENTS['c_sa']:.4g} F)")
    assert result["c_s"] == pytest.approx(ELEMENTS["c_s"], rel=1e-9, abs=0)
    assert result["c_sa"] == pytest.approx(ELEMENTS["c_sa"], rel=1e-9, abs=0)


def test_linear_parameters_refuse_a_capacitive_coil():
    y = block_admittances(without_transcapacitance())
    port = model.COIL_PORTS["source"]
    y[(port, port)] = 1 / (ELEMENTS["rsource"] - 1j * model.OMEGA * ELEMENTS["lsource"])
    with pytest.raises(MeasError, match="not inductive"):
        model.linear_parameters(y)


@pytest.mark.parametrize("entry, change, name", [
    (("vcx", "vcx"), -1j * model.OMEGA * 400e-15, "c_x"),
    (("vng", "vng"), -2 / ELEMENTS["rb"], "rb"),
    (("vbin", "vbout"), 2j * model.OMEGA * ELEMENTS["cgs_sf"], "cgs_sf"),
])
def test_linear_parameters_refuse_a_negative_value(entry, change, name):
    y = block_admittances(without_transcapacitance())
    y[entry] += change
    with pytest.raises(MeasError, match=f"^{name} reads -"):
        model.linear_parameters(y)


def test_amplitude_of_minus_30_dbm():
    # 1 uW available into 50 ohm is 10 mV peak across the load, so 20 mV EMF
    assert model.amplitude(-30) == pytest.approx(0.02, rel=1e-12, abs=0)
    assert model.amplitude(-20) == pytest.approx(0.02 * math.sqrt(10), rel=1e-12, abs=0)


def test_fill_replaces_every_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("fill check\n@FIRST@ @SECOND_PART@ @FIRST@\n.end\n")
    assert model.fill(template, {"FIRST": 1, "SECOND_PART": "x"}) == "fill check\n1 x 1\n.end\n"


def test_fill_refuses_an_unknown_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("fill check\n@FIRST@\n.end\n")
    with pytest.raises(MeasError, match="has no @THIRD@"):
        model.fill(template, {"FIRST": 1, "THIRD": 3})


def test_fill_refuses_a_placeholder_left_over(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("fill check\n@FIRST@ @SECOND@\n.end\n")
    with pytest.raises(MeasError, match="@SECOND@ not filled"):
        model.fill(template, {"FIRST": 1})


NODE_VALUES = {"g_ext": 0.0, "g": 0.62, "ga": 0.48, "x": 0.35, "s": 0.004, "sa": 0.0043, "d": 1.31,
               "rfout": 0.71, "vbn": 0.55, "vbm": 0.61, "vba": 0.47, "vrep": 0.66, "vcas": 1.27, "iref": 1.21,
               "ilad": 0.93}


def operating_point(folder, code=5, vdd=1.8, temperature=27.0, bits=None):
    vectors = {"i(core)": [1.75e-3], "follower": [1.62e-3], "v(supply)": [vdd], "v(temperature)": [temperature]}
    for bit in range(4):
        level = vdd * ((code >> bit) & 1) if bits is None else bits[bit]
        vectors[f"v(b{bit})"] = [level]
    for name, vector in model.NODES.items():
        vectors[vector] = [NODE_VALUES[name]]
    raw.write(folder / "model_op.raw", [raw.Plot("model op", "Operating Point", False, vectors)])


def test_bias_point_reads_nodes_and_conditions(tmp_path):
    operating_point(tmp_path, code=5, vdd=1.8, temperature=27.0)
    nodes = model.bias_point(tmp_path, code=5, vdd=1.8, temp=27.0)
    print("bias point", nodes)
    assert {name: nodes[name] for name in NODE_VALUES} == pytest.approx(NODE_VALUES, rel=1e-12, abs=0)
    assert nodes["code"] == 5
    assert nodes["vdd"] == pytest.approx(1.8)
    assert nodes["temp"] == pytest.approx(27.0)
    assert nodes["core"] == pytest.approx(1.75e-3, rel=1e-9, abs=0)
    assert nodes["follower"] == pytest.approx(1.62e-3, rel=1e-9, abs=0)
    assert [nodes[f"b{bit}"] for bit in range(4)] == pytest.approx([1.8, 0, 1.8, 0])


@pytest.mark.parametrize("asked, message", [
    ({"code": 10}, "code pins read 5"),
    ({"code": 4}, "code pins read 5"),
    ({"vdd": 1.62}, "supply is 1.8"),
    ({"vdd": 1.98}, "supply is 1.8"),
    ({"temp": 85.0}, "temperature is 27"),
    ({"temp": -40.0}, "temperature is 27"),
])
def test_bias_point_refuses_other_conditions(tmp_path, asked, message):
    operating_point(tmp_path, code=5, vdd=1.8, temperature=27.0)
    with pytest.raises(MeasError, match=message):
        model.bias_point(tmp_path, **{"code": 5, "vdd": 1.8, "temp": 27.0, **asked})


def test_bias_point_refuses_a_pin_between_levels(tmp_path):
    operating_point(tmp_path, bits=[1.8, 0.0, 0.9, 0.0])
    with pytest.raises(MeasError, match="pin b2"):
        model.bias_point(tmp_path, code=5)


def test_bias_point_needs_its_raw_file(tmp_path):
    with pytest.raises(MeasError, match="does not exist"):
        model.bias_point(tmp_path)


# compiled model against the same equations written in plain SPICE

def read_parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, text = line.partition("=")
        assert equals and name.isidentifier(), f"{path.name}:{number}: unparsed line '{line}'"
        values[name] = float(text)
    return values


def model_parameters():
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", (ROOT / "model" / "alolin_lna.va").read_text(), re.M)
    assert names, "no parameters found in the Verilog-A model"
    return set(names)


@pytest.fixture(scope="module")
def parameters():
    values = read_parameters(CASES / "params_tt.txt")
    declared = model_parameters()
    assert set(values) == declared, (f"params_tt.txt lacks {sorted(declared - set(values))}, "
                                     f"has extra {sorted(set(values) - declared)}")
    # every term non-zero, so that each one is compared
    assert all(math.isfinite(value) and value != 0 for value in values.values())
    return values


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    program = shutil.which("openvaf")
    assert program, "openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "alolin_lna.osdi"
    print("compiling alolin_lna.va into", folder)
    result = subprocess.run([program, str(ROOT / "model" / "alolin_lna.va"), "-o", str(target)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and target.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return target


@pytest.fixture(scope="module")
def equations(tmp_path_factory, parameters):
    """Two-tone and AC runs of the plain SPICE rendering."""
    folder = tmp_path_factory.mktemp("equations")
    lines = "\n".join(f".param {name} = {value:.10g}" for name, value in parameters.items())
    text = model.fill(CASES / "equations_lna.sp", {"PARAMS": lines, "AMPLITUDE": f"{model.amplitude(P_IN_DBM):.8g}"})
    print("simulating equations_lna.sp in", folder)
    model.simulate(folder, "equations_lna.sp", text)
    return folder


def decibels(first, second):
    return 20 * math.log10(first / second)


def test_model_two_tone_matches_the_equations(compiled, equations, parameters, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    print("simulating model_lna.sp in", tmp_path)
    compiled_result, _ = model.model_tones(tmp_path, parameters, P_IN_DBM)
    reference, _ = model.measure_tones(equations, "equations_tran.raw", P_IN_DBM)
    for key in ("f1", "f2", "low", "high"):
        print(f"{key}: model {compiled_result.amplitudes[key]:.6g} V, equations {reference.amplitudes[key]:.6g} V")

    for key in ("f1", "f2"):
        assert compiled_result.amplitudes[key] == pytest.approx(reference.amplitudes[key], rel=5e-3, abs=0), key
    for key in ("low", "high"):
        assert abs(decibels(compiled_result.amplitudes[key], reference.amplitudes[key])) <= 0.3, key


def test_model_ac_matches_the_equations(compiled, equations, parameters, tmp_path):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    print("simulating model_ac.sp in", tmp_path)
    model.simulate(tmp_path, "model_ac.sp", model.fill(CASES / "model_ac.sp", {"OSDI": compiled, "PARAMS": values}))
    vectors = ["frequency", "v(rfout)", "v(rfin)"]
    compiled_plot = model.load(tmp_path, "model_ac.raw", "AC Analysis", vectors)
    reference = model.load(equations, "equations_ac.raw", "AC Analysis", vectors)
    assert compiled_plot.vector("frequency")[0].real == pytest.approx(model.F_CENTER, rel=1e-12, abs=0)

    for name in ("v(rfout)", "v(rfin)"):
        first = complex(compiled_plot.vector(name)[0])
        second = complex(reference.vector(name)[0])
        print(f"{name}: model {first:.8g}, equations {second:.8g}")
        assert abs(first - second) <= 1e-6 * abs(second), name


# recorded comparison of predictions

def write_sample(spec, corner, sample, predicted, transistor=None):
    folder = spec / "yield_two_tone" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    lines = ["model: progress line", f"pass = 1", f"iip3_pred_dbm = {predicted}"]
    if transistor is not None:
        lines.append(f"iip3_transistor_dbm = {transistor}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_comparison_gives_mean_sigma_and_signed_worst(tmp_path):
    for sample, (predicted, transistor) in enumerate([(1.0, 0.5), (2.0, 2.9), (0.0, -0.2)], start=1):
        write_sample(tmp_path, "ss_cold", sample, predicted, transistor)
    write_sample(tmp_path, "ss_hot", 1, -1.0, -1.0)
    lines = model.comparison(tmp_path, "yield_two_tone")
    start = next(index for index, line in enumerate(lines) if "Samples" in line)
    summary = [line.split() for line in lines[start:] if line.startswith("ss_cold")]
    print("\n".join(lines))
    assert len(summary) == 1
    _, count, mean, sigma, worst, slope, correlation = summary[0]
    errors = np.array([0.5, -0.9, 0.2])
    transistors = np.array([0.5, 2.9, -0.2])
    assert int(count) == 3
    assert float(mean) == pytest.approx(errors.mean(), abs=0.006)
    assert float(sigma) == pytest.approx(errors.std(ddof=1), abs=0.006)
    assert float(worst) == pytest.approx(-0.9, abs=1e-9)
    assert float(slope) == pytest.approx(np.polyfit(transistors, transistors + errors, 1)[0], abs=0.006)
    assert float(correlation) == pytest.approx(np.corrcoef(transistors, transistors + errors)[0, 1], abs=0.006)


def test_agreement_terms_of_a_compressed_prediction():
    transistors = np.array([-3.0, -1.0, 1.0, 3.0])
    terms = model.agreement_terms(0.5 * transistors + 1.0, transistors)
    assert terms["slope"] == pytest.approx(0.5)
    assert terms["correlation"] == pytest.approx(1.0)
    assert terms["mean"] == pytest.approx(1.0)


def test_comparison_fails_without_the_transistor_figure(tmp_path):
    write_sample(tmp_path, "ss_cold", 1, 1.0, 0.5)
    write_sample(tmp_path, "ss_cold", 2, 1.0)
    with pytest.raises(MeasError, match="iip3_transistor_dbm"):
        model.comparison(tmp_path, "yield_two_tone")


def test_comparison_fails_on_an_empty_run(tmp_path):
    (tmp_path / "yield_two_tone").mkdir()
    with pytest.raises(MeasError, match="no sample folders"):
        model.comparison(tmp_path, "yield_two_tone")


# gate swing of the model's own two-tone

def test_gate_swings_are_twice_a_tone(tmp_path):
    time = np.linspace(0.0, model.MODEL_STOP, 40001)
    tones = lambda amplitude: amplitude * (np.sin(2 * np.pi * 2.43e9 * time) + np.sin(2 * np.pi * 2.45e9 * time))
    vectors = {"time": time, "v(nlna#g)": tones(0.026) + 0.004 * np.sin(2 * np.pi * 2.44e9 * time),
               "v(nlna#s)": tones(0.001), "v(nlna#ga)": tones(0.020), "v(nlna#sa)": tones(-0.004)}
    raw.write(tmp_path / "swing.raw", [raw.Plot("model", "Transient Analysis", False, vectors)])
    m1, m3 = model.gate_swings(tmp_path, "swing.raw")
    print(f"swings {m1 * 1e3:.3f} and {m3 * 1e3:.3f} mV")
    assert m1 == pytest.approx(2 * 0.025, rel=1e-3)
    assert m3 == pytest.approx(2 * 0.024, rel=1e-3)


def test_gate_swings_need_the_source_nodes(tmp_path):
    time = np.linspace(0.0, model.MODEL_STOP, 4001)
    vectors = {"time": time, "v(nlna#g)": np.sin(2 * np.pi * 2.43e9 * time)}
    raw.write(tmp_path / "swing.raw", [raw.Plot("model", "Transient Analysis", False, vectors)])
    with pytest.raises(MeasError):
        model.gate_swings(tmp_path, "swing.raw")


# threshold shifts of the buffer's transistors

NFET = "msky130_fd_pr__nfet_01v8"


def test_buffer_transistors_of_an_extraction():
    # one-finger devices in Magic's order, a continued line kept, the MIM capacitor and
    # the schematic's later definition left out
    result = model.buffer_transistors(CASES / "buffer_extracted.spice")
    print("extracted buffer", result)
    assert result == [(f"x{index}", NFET) for index in (0, 1, 2, 3, 4, 6, 7)]


def test_buffer_transistors_of_the_schematic():
    result = model.buffer_transistors(CASES / "buffer_schematic.spice")
    print("schematic buffer", result)
    assert result == [("xmsf", NFET), ("xmsk", NFET)]


@pytest.mark.parametrize("case, message", [
    ("buffer_missing.spice", "holds no .subckt alolin_buffer"),
    ("buffer_without_transistors.spice", "holds no transistor"),
    ("buffer_nested.spice", "subcircuit alolin_follower"),
    ("no_such_netlist.spice", "does not exist"),
])
def test_buffer_transistors_refuse(case, message):
    with pytest.raises(MeasError, match=message):
        model.buffer_transistors(CASES / case)


def test_shift_lines_name_every_transistor():
    transistors = [("x0", NFET), ("x7", NFET), ("xmsk", NFET)]
    lines = model.shift_lines(transistors).splitlines()
    print("\n".join(lines))
    assert lines == [f"let shift_0 = @m.xbuffer.x0.{NFET}[delvto]",
                     f"let shift_1 = @m.xbuffer.x7.{NFET}[delvto]",
                     f"let shift_2 = @m.xbuffer.xmsk.{NFET}[delvto]",
                     "write model_blocks_op.raw follower shift_0 shift_1 shift_2"]


def kit_header(mismatch, seed=7):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not root.is_dir():
        pytest.fail(f"{root} does not exist")
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_capacitors.spice", "corners/tt.spice"]
    lines += [f".include {root / name}" for name in files]
    lines.append(f".option seed={seed}")
    return "\n".join(lines)


def shifted_buffer(folder, mismatch, alters=""):
    transistors = model.buffer_transistors(CASES / "buffer_extracted.spice")
    folder.mkdir()
    text = model.fill(CASES / "buffer_shifts.sp", {
        "HEADER": kit_header(mismatch), "NETLIST": CASES / "buffer_extracted.spice",
        "ALTERS": alters, "SHIFTS": model.shift_lines(transistors)})
    model.simulate(folder, "buffer_shifts.sp", text)
    shifts = [model.scalar(folder, "model_blocks_op.raw", f"shift_{index}") for index in range(len(transistors))]
    return transistors, shifts, model.scalar(folder, "model_blocks_op.raw", "follower")


def test_every_finger_takes_its_own_shift_into_the_follower_deck(tmp_path):
    # a drawn sample, then the buffer without mismatch given that sample's shifts
    transistors, drawn, current = shifted_buffer(tmp_path / "drawn", 1)
    print("drawn shifts (mV)", [round(value * 1e3, 3) for value in drawn], "follower", current)
    assert all(value != 0 for value in drawn)
    assert len(set(drawn)) == len(drawn)

    alters = model.shift_alters(tmp_path / "drawn", transistors)
    _, carried, carried_current = shifted_buffer(tmp_path / "carried", 0, alters)
    print("carried shifts (mV)", [round(value * 1e3, 3) for value in carried], "follower", carried_current)
    assert carried == pytest.approx(drawn, rel=1e-9, abs=0)
    assert carried_current == pytest.approx(current, rel=1e-6, abs=0)

    # without the shifts the current moves, so the comparison above can tell
    _, _, plain_current = shifted_buffer(tmp_path / "plain", 0)
    print("follower without shifts", plain_current)
    assert plain_current != pytest.approx(current, rel=1e-4, abs=0)
