"""Testbench posts"""

import argparse
import sys

import numpy as np

from meas import MeasError, cubic, noise, sparams, twotone
from meas.runner import add_tone_options, load_plot, report


def load(name, kind, vectors):
    plot = load_plot(name, kind, vectors)
    return [plot.vector(vector) for vector in vectors], plot


def intercept(name, options):
    (time, voltage), plot = load(name, "Transient Analysis", ["time", "v(rfout)"])
    if plot.complex:
        raise MeasError(f"{name}: transient plot is complex")
    try:
        return twotone.measure(time, voltage, options.p_in, options.f1, options.f2)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None


def post_iip3(options):
    result = intercept("iip3.raw", options)
    return {
        "iip3_dbm": result.iip3_dbm,
        "iip3_low_dbm": result.iip3_low_dbm,
        "iip3_high_dbm": result.iip3_high_dbm,
        "floor_db": result.floor_db,
    }


def post_ds(options):
    code = intercept("ds_code.raw", options).iip3_dbm
    code0 = intercept("ds_code0.raw", options).iip3_dbm
    return {
        "iip3_code_dbm": code,
        "iip3_code0_dbm": code0,
        "improvement_db": code - code0,
    }


def post_sp(options):
    names = ["frequency", "v(p1)", "v(p2)", "i(vm1)", "i(vm2)"]
    runs = []
    for name in ("sp1.raw", "sp2.raw"):
        vectors, plot = load(name, "AC Analysis", names)
        if not plot.complex:
            raise MeasError(f"{name}: AC plot is not complex")
        runs.append(sparams.Run(*vectors))
    net = sparams.network(runs[0], runs[1], options.z0)
    return sparams.figures(net)


def post_noise(options):
    (frequency, density), _ = load("noise.raw", "Noise Spectral Density", ["frequency", "inoise_spectrum"])
    return noise.figures(np.real(frequency), np.real(density), options.rs)


def post_cubic(options):
    plot = load_plot("dc.raw", "DC transfer", [options.vector])
    _, g1, g2, g3 = cubic.fit(plot.first(), plot.vector(options.vector), options.swing)
    return {"g1": g1, "g2": g2, "g3": g3}


def parser():
    top = argparse.ArgumentParser(prog="python -m meas.post",
                                  description="Compute sign-off figures from testbench raw files in $SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)

    for name, text in (("iip3", "two-tone IIP3 from iip3.raw"),
                       ("ds", "IIP3 with and without the auxiliary device, ds_code.raw and ds_code0.raw")):
        bench = benches.add_parser(name, help=text)
        add_tone_options(bench, twotone.F1, twotone.F2, twotone.P_IN_DBM)

    bench = benches.add_parser("sp", help="S-parameters and stability from sp1.raw and sp2.raw")
    bench.add_argument("--z0", type=float, default=sparams.Z0, help="reference impedance (default %(default)g)")

    bench = benches.add_parser("noise", help="noise figure from noise.raw")
    bench.add_argument("--rs", type=float, default=noise.RS, help="source resistance (default %(default)g)")

    bench = benches.add_parser("cubic", help="cubic fit of the DC transfer in dc.raw")
    bench.add_argument("--vector", required=True, help="current vector to fit, e.g. i(vdd)")
    bench.add_argument("--swing", type=float, default=cubic.SWING, help="fit range in V (default %(default)g)")
    return top


POSTS = {"iip3": post_iip3, "ds": post_ds, "sp": post_sp, "noise": post_noise, "cubic": post_cubic}


def main(argv=None):
    options = parser().parse_args(argv)
    return report(options.bench, lambda: POSTS[options.bench](options))


if __name__ == "__main__":
    sys.exit(main())
