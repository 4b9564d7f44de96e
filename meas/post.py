"""Testbench posts"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, cubic, noise, sparams, twotone
from meas.runner import add_tone_options, load_plot, report, signoff_dir
from meas.text import reporter

progress = reporter("post")

# longer two-tone for a product under the floor: more settling and four times the window
LONG_STOP = 420e-9
LONG_WINDOW = 200e-9
FAILURES = re.compile(r"error|timestep too small|aborted|singular matrix|fatal", re.IGNORECASE)


def load(name, kind, vectors):
    plot = load_plot(name, kind, vectors)
    return [plot.vector(vector) for vector in vectors], plot


def intercept(name, options, window=twotone.WINDOW, bound=False):
    (time, voltage), plot = load(name, "Transient Analysis", ["time", "v(rfout)"])
    if plot.complex:
        raise MeasError(f"{name}: transient plot is complex")
    try:
        return twotone.measure(time, voltage, options.p_in, options.f1, options.f2, window, bound=bound)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None


def longer_deck(text):
    """The run's own deck with a longer transient, writing iip3_long.raw."""
    tran = re.findall(r"(?im)^\s*tran\s.*$", text)
    writes = re.findall(r"(?im)^\s*write\s+iip3\.raw\b.*$", text)
    if len(tran) != 1 or len(writes) != 1:
        raise MeasError(f"the deck holds {len(tran)} tran and {len(writes)} iip3.raw write lines, needs one of each")
    fields = tran[0].split()
    if len(fields) < 3:
        raise MeasError(f"tran line '{tran[0].strip()}' gives no stop time")
    fields[2] = f"{LONG_STOP * 1e9:g}n"
    text = text.replace(tran[0], " ".join(fields))
    return text.replace(writes[0], writes[0].replace("iip3.raw", "iip3_long.raw"))


def longer_run(options):
    """Rerun the sample's deck, same seed and netlist, over a longer transient."""
    folder = Path(signoff_dir())
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasError(f"{deck} does not exist, so the sample cannot be rerun")
    program = shutil.which("ngspice")
    if not program:
        raise MeasError("ngspice is not on PATH")
    (folder / "iip3_long.raw").unlink(missing_ok=True)
    (folder / "iip3_long.sp").write_text(longer_deck(deck.read_text()))
    log = folder / "iip3_long.log"
    with open(log, "w") as handle:
        status = subprocess.run([program, "-b", "iip3_long.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    failures = [line for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if status != 0 or failures:
        raise MeasError(f"the longer run failed ({failures[0].strip()[:100] if failures else status}), see {log}")
    return intercept("iip3_long.raw", options, LONG_WINDOW, bound=True)


def post_iip3(options):
    """IIP3 of the run; a product under the floor gives a bound and a longer run.

    iip3_dbm is a lower bound where iip3_bounded is 1, which serves a worst-sample row.
    A bound would raise a mean less three sigma, so iip3_resolved_dbm holds only a
    resolved value, from the longer run when needed, and is left out when that fails.
    """
    result = intercept("iip3.raw", options, bound=True)
    figures = {
        "iip3_dbm": result.iip3_dbm,
        "iip3_low_dbm": result.iip3_low_dbm,
        "iip3_high_dbm": result.iip3_high_dbm,
        "floor_db": result.floor_db,
        "iip3_bounded": 1.0 if result.bounded else 0.0,
    }
    if not result.bounded:
        figures["iip3_resolved_dbm"] = result.iip3_dbm
        return figures

    progress(f"IM3 {' and '.join(result.bounded)} under the floor, IIP3 at least {result.iip3_dbm:.2f} dBm; "
             f"rerunning to {LONG_STOP * 1e9:g} ns")
    try:
        longer = longer_run(options)
    except MeasError as error:
        progress(f"{error}: iip3_resolved_dbm left out, so a row on it fails")
        return figures
    figures["iip3_long_floor_db"] = longer.floor_db
    if longer.bounded:
        progress(f"still under the floor after {LONG_STOP * 1e9:g} ns (at least {longer.iip3_dbm:.2f} dBm): "
                 f"iip3_resolved_dbm left out, so a row on it fails")
    else:
        figures["iip3_resolved_dbm"] = longer.iip3_dbm
        progress(f"resolved at {longer.iip3_dbm:.2f} dBm")
    return figures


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
