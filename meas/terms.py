"""Device terms and stage intercepts"""

import argparse
import math
import os
import re
import sys

import numpy as np

from meas import MeasError, cubic, phasors, twotone
from meas.runner import add_tone_options, load_plot as load, report, signoff_dir

CORE = "i(core)"
RAUX_TOP = "v(xdut.sa)"
RAUX_FOOT = "v(xdut.s)"
M1_GATE = "v(xdut.g)"
M3_GATE = "v(xdut.ga)"
F_CENTER = 2.44e9
STAGE_NODES = {"rfout": "v(rfout)", "d": "v(xdut.xwiring.d)", "x": "v(xdut.xwiring.x)"}
PHASOR_NODES = {"d": "v(xdut.xwiring.d)", "rfout": "v(rfout)"}
PHASOR_FILE = re.compile(r"^phasors_c(\d+)\.raw$")
AUX_ALONE_MIN = 1e-6


def terms(name, vector=CORE, swing=cubic.SWING):
    """Fitted g1, g2, g3 of the core current against one gate offset."""
    plot = load(name, "DC transfer", [vector])
    try:
        _, g1, g2, g3 = cubic.fit(plot.first(), plot.vector(vector), swing)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None
    return {"g1": g1, "g2": g2, "g3": g3}


def operating_point(name):
    plot = load(name, "Operating Point", [CORE, RAUX_TOP, RAUX_FOOT])
    if len(plot) != 1:
        raise MeasError(f"{name}: operating point holds {len(plot)} points")
    current = float(np.real(plot.vector(CORE)[0]))
    drop = float(np.real(plot.vector(RAUX_TOP)[0] - plot.vector(RAUX_FOOT)[0]))
    return current, drop


def bias(name="bias.raw", alone="alone.raw"):
    """M1's and M3's currents from Ls's current and Raux's drop.

    Raux is read from the second operating point, where M1 is off and Ls carries M3's
    current alone.
    """
    core, drop = operating_point(name)
    aux_alone, drop_alone = operating_point(alone)
    if not aux_alone >= AUX_ALONE_MIN:
        raise MeasError(f"{alone}: M3 alone carries {aux_alone * 1e6:.4g} uA, "
                        f"needs {AUX_ALONE_MIN * 1e6:g} uA to read Raux")
    raux = drop_alone / aux_alone
    if not raux > 0:
        raise MeasError(f"{alone}: Raux reads {raux:.4g} ohm")
    aux = drop / raux
    return {"core_ma": core * 1e3, "m1_ma": (core - aux) * 1e3, "m3_ma": aux * 1e3, "raux_ohm": raux}


def divider(name, frequency=F_CENTER):
    """Gate voltage ratio |v(M3 gate) / v(M1 gate)| at one frequency."""
    plot = load(name, "AC Analysis", ["frequency", M1_GATE, M3_GATE])
    grid = np.real(plot.vector("frequency"))
    ratio = np.abs(plot.vector(M3_GATE) / plot.vector(M1_GATE))
    if grid.size == 1:
        if not math.isclose(grid[0], frequency, rel_tol=1e-6):
            raise MeasError(f"{name}: one point at {grid[0]:g} Hz, needs {frequency:g} Hz")
        return float(ratio[0])
    if not grid.min() <= frequency <= grid.max():
        raise MeasError(f"{name}: sweep {grid.min():g} to {grid.max():g} Hz misses {frequency:g} Hz")
    return float(np.interp(frequency, grid, ratio))


def balance(m1_g3, m3_g3, k):
    """M3's third-order term at M1's gate over M1's own, both as magnitudes."""
    if m1_g3 == 0:
        raise MeasError("M1's g3 is zero")
    return abs(m3_g3) * k**3 / abs(m1_g3)


def crossing(codes, values, level=1.0):
    """Fractional code where the values first cross the level, by linear interpolation."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if codes.size < 2 or codes.shape != values.shape:
        raise MeasError("needs at least two codes with one value each")
    for index in range(codes.size - 1):
        low, high = values[index], values[index + 1]
        if low == 0:
            return float(codes[index])
        if low * high < 0:
            return float(codes[index] + (codes[index + 1] - codes[index]) * low / (low - high))
    if values[-1] == 0:
        return float(codes[-1])
    raise MeasError(f"values {values.min() + level:.4g} to {values.max() + level:.4g} "
                    f"never cross {level:g} over codes {codes[0]:g} to {codes[-1]:g}")


def code_list(text):
    """Codes from a list such as 0,6-11."""
    codes = []
    for part in text.split(","):
        first, dash, last = part.strip().partition("-")
        try:
            first = int(first)
            last = int(last) if dash else first
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a code list such as 0,6-11") from None
        if not 0 <= first <= last <= 15:
            raise argparse.ArgumentTypeError(f"'{part}' is outside codes 0 to 15")
        codes.extend(range(first, last + 1))
    if len(set(codes)) != len(codes) or codes != sorted(codes):
        raise argparse.ArgumentTypeError(f"'{text}' must list each code once, in rising order")
    return codes


def intercept(name, vector, options):
    plot = load(name, "Transient Analysis", ["time", vector])
    if plot.complex:
        raise MeasError(f"{name}: transient plot is complex")
    try:
        return twotone.measure(plot.vector("time"), plot.vector(vector), options.p_in,
                               options.f1, options.f2).iip3_dbm
    except MeasError as error:
        raise MeasError(f"{name}: {vector}: {error}") from None


def post_gterms(options):
    m1 = terms("m1.raw", CORE, options.swing)
    m3 = terms("m3.raw", CORE, options.swing)
    k = divider("divider.raw")
    figures = bias()
    figures.update({f"m1_{name}": value for name, value in m1.items()})
    figures.update({f"m3_{name}": value for name, value in m3.items()})
    figures["k"] = k
    figures["balance"] = balance(m1["g3"], m3["g3"], k)
    return figures


def post_codes(options):
    figures = {}
    ratios = []
    for code in options.codes:
        m1 = terms(f"m1_c{code}.raw", CORE, options.swing)
        m3 = terms(f"m3_c{code}.raw", CORE, options.swing)
        k = divider(f"divider_c{code}.raw")
        ratio = balance(m1["g3"], m3["g3"], k)
        ratios.append(ratio)
        figures[f"m1_g3_c{code}"] = m1["g3"]
        figures[f"m3_g3_c{code}"] = m3["g3"]
        figures[f"k_c{code}"] = k
        figures[f"balance_c{code}"] = ratio
    figures["cancel_code"] = crossing(options.codes, ratios)
    figures["closest_code"] = options.codes[int(np.argmin(np.abs(np.asarray(ratios) - 1.0)))]
    return figures


def post_stages(options):
    figures = {}
    for name, suffix in (("stages.raw", ""), ("stages_c0.raw", "_c0")):
        for stage, vector in STAGE_NODES.items():
            figures[f"iip3_{stage}_dbm{suffix}"] = intercept(name, vector, options)
        figures[f"follower_share_db{suffix}"] = figures[f"iip3_d_dbm{suffix}"] - figures[f"iip3_rfout_dbm{suffix}"]
    return figures


def phasor_codes(folder):
    """Codes of the phasors_cN.raw files in a run folder."""
    codes = sorted(int(match.group(1)) for name in os.listdir(folder) if (match := PHASOR_FILE.match(name)))
    if not codes:
        raise MeasError(f"{folder} holds no phasors_cN.raw file")
    if codes[-1] > 15:
        raise MeasError(f"{folder}: code {codes[-1]} is outside 0 to 15")
    return codes


def post_phasors(options):
    figures = {}
    for code in phasor_codes(signoff_dir()):
        name = f"phasors_c{code}.raw"
        plot = load(name, "Transient Analysis", ["time", *PHASOR_NODES.values()])
        if plot.complex:
            raise MeasError(f"{name}: transient plot is complex")
        for node, vector in PHASOR_NODES.items():
            try:
                # the two-tone post's checks (floor, step, window) come first
                iip3 = twotone.measure(plot.vector("time"), plot.vector(vector), options.p_in,
                                       options.f1, options.f2).iip3_dbm
                products = phasors.measure(plot.vector("time"), plot.vector(vector), options.f1, options.f2)
            except MeasError as error:
                raise MeasError(f"{name}: {vector}: {error}") from None
            figures[f"iip3_{node}_c{code}"] = iip3
            for side in ("low", "high"):
                value = getattr(products, side)
                figures[f"im3_{side}_{node}_re_c{code}"] = value.real
                figures[f"im3_{side}_{node}_im_c{code}"] = value.imag
    return figures


POSTS = {"gterms": post_gterms, "codes": post_codes, "stages": post_stages, "phasors": post_phasors}


def parser():
    top = argparse.ArgumentParser(prog="python -m meas.terms",
                                  description="Device terms and stage intercepts from raw files in $SIGNOFF_DIR.")
    posts = top.add_subparsers(dest="post", required=True)

    post = posts.add_parser("gterms", help="bias from bias.raw and alone.raw, terms from m1.raw and m3.raw, "
                                          "k from divider.raw")
    post.add_argument("--swing", type=float, default=cubic.SWING, help="fit range in V (default %(default)g)")

    post = posts.add_parser("codes", help="g3 balance over the codes from m1_cN.raw, m3_cN.raw, divider_cN.raw")
    post.add_argument("--swing", type=float, default=cubic.SWING, help="fit range in V (default %(default)g)")
    post.add_argument("--codes", type=code_list, default=list(range(16)), help="codes (default 0-15)")

    for name, text in (("stages", "two-tone IIP3 at rfout, d and x from stages.raw and stages_c0.raw"),
                       ("phasors", "IM3 phasors at d and rfout from every phasors_cN.raw")):
        post = posts.add_parser(name, help=text)
        add_tone_options(post, twotone.F1, twotone.F2, twotone.P_IN_DBM)
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    return report(options.post, lambda: POSTS[options.post](options))


if __name__ == "__main__":
    sys.exit(main())
