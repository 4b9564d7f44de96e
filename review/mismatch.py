"""Mismatch distribution of IIP3"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, raw, twotone
from meas.text import columns, reporter

CONFIG = "signoff/alolin.toml"
CORNER = "ss_hot"
SAMPLES = 100
FIRST = 20
LIMIT_DBM = -8.0
EMF_PEAK = 20e-3
FIGURE = re.compile(r"^(iip3_dbm|iip3_resolved_dbm) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


progress = reporter("mismatch")


# run the iip3 bench over every sample

def simulate(out, corner, samples, cores):
    command = ["signoff", "sim", CONFIG, "iip3", "--corner", corner, "--samples", str(samples),
               "--out", str(out), "-j", str(cores)]
    progress(" ".join(command))
    done = subprocess.run(command, text=True, capture_output=True)
    (Path(out) / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode


# read one sample's intercept and gain

def sample_figures(folder):
    post = folder / "post.log"
    if not post.is_file():
        raise MeasError(f"{post} does not exist")
    found = {}
    for line in post.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))

    # a product under the floor leaves only the bound, which would flatter the statistics
    iip3 = found.get("iip3_resolved_dbm")
    if iip3 is None or not math.isfinite(iip3):
        raise MeasError(f"{post} holds no resolved intercept (iip3_resolved_dbm)")

    plot = raw.find_plot(raw.read(str(folder / "iip3.raw")), "Transient Analysis",
                         ["time", "v(rfout)"], str(folder / "iip3.raw"))
    result = twotone.measure(plot.vector("time"), plot.vector("v(rfout)"), bound=True)
    tone = 0.5 * (result.amplitudes["f1"] + result.amplitudes["f2"])
    gain = 20.0 * math.log10(tone / (EMF_PEAK / 2.0))
    return iip3, gain


def collect(out, corner, samples):
    bench = Path(out) / "spec" / "iip3"
    found = {}
    for folder in sorted(bench.glob(f"{corner}_sample_*")):
        match = SAMPLE.search(folder.name)
        if match:
            found[int(match.group(1))] = folder
    missing = [index for index in range(1, samples + 1) if index not in found]
    if missing:
        raise MeasError(f"no run folder for samples {missing[:10]} under {bench}")
    return {index: sample_figures(found[index]) for index in range(1, samples + 1)}


# describe a set of samples

def statistics(values):
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {
        "n": len(values),
        "min": float(np.min(values)),
        "p5": float(np.percentile(values, 5)),
        "median": float(np.median(values)),
        "mean": mean,
        "sigma": sigma,
        "3sigma": mean - 3.0 * sigma,
        "below": int(np.sum(values < LIMIT_DBM)),
    }


def lines(corner, figures):
    indices = sorted(figures)
    iip3 = [figures[index][0] for index in indices]
    gain = [figures[index][1] for index in indices]
    text = [f"IIP3 over fixed-seed mismatch samples at {corner} (extracted core as configured), "
            f"limit {LIMIT_DBM:g} dBm", ""]
    rows = []
    for label, chosen in ((f"1 to {min(FIRST, len(iip3))}", iip3[:FIRST]), (f"1 to {len(iip3)}", iip3)):
        stats = statistics(chosen)
        rows.append([label, stats["n"], f"{stats['min']:.2f}", f"{stats['p5']:.2f}", f"{stats['median']:.2f}",
                     f"{stats['mean']:.2f}", f"{stats['sigma']:.2f}", f"{stats['3sigma']:.2f}", stats["below"]])
    text += columns(["Seeds", "Samples", "Min (dBm)", "5th pct", "Median", "Mean", "Sigma", "Mean-3sigma",
                     "Below limit"], rows)
    text.append("")
    gains = np.asarray(gain)
    correlation = float(np.corrcoef(gains, np.asarray(iip3))[0, 1])
    text.append(f"Gain from the two-tone (EMF/2 to rfout): {gains.min():.2f} to {gains.max():.2f} dB, "
                f"sigma {np.std(gains, ddof=1):.2f} dB; correlation with IIP3 {correlation:+.2f}")
    worst = sorted(indices, key=lambda index: figures[index][0])[:5]
    text.append("Lowest samples: " + ", ".join(f"{index} ({figures[index][0]:.2f} dBm, "
                                                 f"{figures[index][1]:.2f} dB)" for index in worst))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m review.mismatch",
                                     description="IIP3 distribution over mismatch samples at one corner")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--out", default="build/review/mismatch")
    parser.add_argument("--table", default="build/review/mismatch.txt")
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    options = parser.parse_args(argv)

    if not options.reuse:
        code = simulate(options.out, options.corner, options.samples, options.cores)
        if code:
            progress(f"signoff sim exited {code}; tabulating what ran")
    try:
        figures = collect(options.out, options.corner, options.samples)
    except MeasError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines(options.corner, figures)) + "\n"
    print(text, end="")
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    Path(options.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
