"""alolin design-review runs"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "review/alolin_review.toml"
SIGNOFF_CONFIG = "signoff/alolin.toml"
OUT = Path("build/review")
CORES = "3"
TIMEOUT = 300
TEMPS = (-20, 27, 85)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class ReviewError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def simulate(name, config, benches, corners, at=(), schematic=True):
    """Run signoff sim into build/review/NAME and return the spec folder."""
    folder = OUT / name
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--out", str(folder), "-j", CORES]
    if schematic:
        command.append("--schematic")
    for setting in at:
        command += ["--at", setting]
    progress(f"review {name}: {' '.join(command)}")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ReviewError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReviewError(f"signoff sim took over {TIMEOUT} s") from None
    for line in (result.stdout + result.stderr).splitlines():
        progress(f"  {line}")
    if result.returncode != 0:
        raise ReviewError(f"signoff sim exited with {result.returncode}")
    progress(f"review {name}: runs done in {time.monotonic() - start:.0f} s")
    return ROOT / folder / "spec"


def read_figures(path, names):
    """Named figures from a post log, every one present and finite."""
    if not path.is_file():
        raise ReviewError(f"{path} does not exist")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ReviewError(f"{path}: unparsed line '{line.strip()[:80]}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReviewError(f"{path}: {match.group(1)} is not a number ('{match.group(2)}')") from None
    for name in names:
        if name not in figures:
            raise ReviewError(f"{path}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise ReviewError(f"{path}: {name} is {figures[name]}")
    return figures


def post_figures(spec, bench, run, names):
    return read_figures(spec / bench / run / "post.log", names)


def log_value(path, name):
    """The one 'name = number' line that a deck printed in its run log."""
    if not path.is_file():
        raise ReviewError(f"{path} does not exist")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for line in path.read_text().splitlines()
              if (match := pattern.match(line.strip()))]
    if len(values) != 1:
        raise ReviewError(f"{path}: {len(values)} lines of {name}, needs exactly 1")
    try:
        value = float(values[0])
    except ValueError:
        raise ReviewError(f"{path}: {name} is not a number ('{values[0]}')") from None
    if not math.isfinite(value):
        raise ReviewError(f"{path}: {name} is {value}")
    return value


def held_codes():
    """Trim codes per process from spice/trim.spice."""
    path = ROOT / "spice" / "trim.spice"
    codes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\.param\s+CODE_(TT|SS|FF)\s*=\s*(\d+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            codes[match.group(1).lower()] = int(match.group(2))
    if set(codes) != {"tt", "ss", "ff"}:
        raise ReviewError(f"{path}: found codes for {', '.join(sorted(codes)) or 'no process'}, "
                          "needs tt, ss and ff")
    return codes


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def number(value, digits=4):
    return f"{value:.{digits}g}"


def milli(value):
    return number(value * 1e3)


TERMS = ["m1_id_ma", "m1_g1", "m1_g2", "m1_g3", "m3_id_ma", "m3_g1", "m3_g2", "m3_g3", "k", "balance"]


def review_gterms():
    code = held_codes()["tt"]
    spec = simulate("gterms", CONFIG, ["gterms"], ["tt"])
    figures = post_figures(spec, "gterms", "tt", TERMS)

    rows = [[device.upper(), number(figures[f"{device}_id_ma"]), milli(figures[f"{device}_g1"]),
             milli(figures[f"{device}_g2"]), milli(figures[f"{device}_g3"])] for device in ("m1", "m3")]
    lines = [f"Device terms at tt, code {code}, cubic fit over +/-0.07 V of gate offset", ""]
    lines += table(["Device", "Id (mA)", "g1 (mA/V)", "g2 (mA/V^2)", "g3 (mA/V^3)"], rows)
    lines += ["", f"Cc divider k at 2.44 GHz: {number(figures['k'])}",
              f"Balance |g3 M3| k^3 / |g3 M1|: {number(figures['balance'])}"]
    return lines


def code_figures(spec):
    names = [f"{term}_c{code}" for code in range(16) for term in ("m1_g3", "m3_g3", "k", "balance")]
    return post_figures(spec, "codes", "tt", names + ["cancel_code", "closest_code"])


def review_r6():
    code = held_codes()["tt"]
    spec = simulate("r6", CONFIG, ["codes"], ["tt"])
    figures = code_figures(spec)

    rows = []
    for index in range(16):
        m1_g3 = figures[f"m1_g3_c{index}"]
        k = figures[f"k_c{index}"]
        rows.append([index, milli(m1_g3), milli(figures[f"m3_g3_c{index}"]), number(k),
                     milli(abs(m1_g3) / k**3), number(figures[f"balance_c{index}"])])
    lines = ["Third-order terms over the code at tt, cubic fit over +/-0.07 V of gate offset", ""]
    lines += table(["Code", "M1 g3 (mA/V^3)", "M3 g3 (mA/V^3)", "k", "|g3 M1| k^-3 (mA/V^3)", "Balance"], rows)
    lines += ["", f"|g3 M3| = |g3 M1| k^-3 at code {figures['cancel_code']:.2f} "
                  f"(closest code {int(figures['closest_code'])}, held tt code {code})"]
    return lines


def review_r2():
    code = held_codes()["tt"]
    spec = simulate("r2", CONFIG, ["codes", "twotone"], ["tt"])
    balance = code_figures(spec)
    codes = [0, *range(6, 12)]
    tones = post_figures(spec, "twotone", "tt", [f"iip3_c{index}" for index in codes] + ["best_code"])

    best = int(tones["best_code"])
    rows = [[index, f"{tones[f'iip3_c{index}']:.2f}", "best" if index == best else ""] for index in codes]
    lines = ["Two-tone IIP3 at tt, -30 dBm tones at 2.43 and 2.45 GHz", ""]
    lines += table(["Code", "IIP3 (dBm)", ""], rows)
    lines += ["",
              f"DC-predicted cancellation: code {balance['cancel_code']:.2f} "
              f"(closest code {int(balance['closest_code'])})",
              f"Two-tone optimum: code {best} at {tones[f'iip3_c{best}']:.2f} dBm (held tt code {code})",
              f"Optimum less DC prediction: {best - balance['cancel_code']:.2f} codes"]
    return lines


def review_r8():
    codes = held_codes()
    corners = {"tt": "tt", "ss_hot": "ss", "ff_hot": "ff"}
    spec = simulate("r8", CONFIG, ["gterms"], list(corners),
                    at=[f"temp={','.join(str(temp) for temp in TEMPS)}", "vdd=1.8"])

    rows = []
    for corner, process in corners.items():
        for temp in TEMPS:
            run = f"{corner}_temp_{float(temp)}_vdd_1.8"
            figures = post_figures(spec, "gterms", run, TERMS)
            rows.append([process, temp, codes[process], number(figures["m1_id_ma"]),
                         number(figures["m3_id_ma"]), milli(figures["m1_g3"]), milli(figures["m3_g3"]),
                         number(figures["k"]), number(figures["balance"])])
    lines = ["Third-order terms at the held code over temperature, 1.8 V, cubic fit over +/-0.07 V", ""]
    lines += table(["Process", "Temp (C)", "Code", "M1 Id (mA)", "M3 Id (mA)", "M1 g3 (mA/V^3)",
                    "M3 g3 (mA/V^3)", "k", "Balance"], rows)
    lines += ["", "Balance is |g3 M3| k^3 / |g3 M1|, 1 where the DC terms cancel."]
    return lines


def review_r7():
    code = held_codes()["tt"]
    spec = simulate("r7", CONFIG, ["stages"], ["tt"])
    figures = post_figures(spec, "stages", "tt",
                           ["iip3_rfout_dbm", "iip3_d_dbm", "iip3_x_dbm", "follower_share_db"])

    rows = [["x", "cascode node", f"{figures['iip3_x_dbm']:.2f}"],
            ["d", "tank, follower input", f"{figures['iip3_d_dbm']:.2f}"],
            ["rfout", "follower output", f"{figures['iip3_rfout_dbm']:.2f}"]]
    share = figures["follower_share_db"]
    # in-phase IM3 from core and follower: 3 dB means equal shares
    limit = "follower" if share > 10 * math.log10(2) else "core"
    lines = [f"Input-referred two-tone IIP3 per node at tt, code {code}", ""]
    lines += table(["Node", "Stage", "IIP3 (dBm)"], rows)
    lines += ["", f"Follower share (IIP3 at d less IIP3 at rfout): {share:.2f} dB",
              f"Limiting stage: {limit}"]
    return lines


def review_r4():
    spec = simulate("r4", SIGNOFF_CONFIG, ["sp", "power"], ["tt"], schematic=False)
    current = {bench: log_value(spec / bench / "tt" / "run.log", "follower_ma") for bench in ("sp", "power")}

    difference = 100 * (current["sp"] - current["power"]) / current["power"]
    verdict = "met" if abs(difference) <= 5 else "not met"
    rows = [["sp", "operating point", f"{current['sp']:.4f}"],
            ["power", "transient after power-up", f"{current['power']:.4f}"]]
    lines = ["Follower current at tt", ""]
    lines += table(["Bench", "Analysis", "Follower (mA)"], rows)
    lines += ["", f"Difference (sp less power): {difference:+.3f} % of power, limit 5 %, {verdict}"]
    return lines, verdict == "met"


REVIEWS = {"gterms": review_gterms, "r6": review_r6, "r2": review_r2, "r8": review_r8,
           "r7": review_r7, "r4": review_r4}


def main(argv=None):
    top = argparse.ArgumentParser(prog="python review/review.py", description="Run one alolin review.")
    top.add_argument("review", choices=list(REVIEWS))
    options = top.parse_args(argv)

    report = ROOT / OUT / f"{options.review}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        result = REVIEWS[options.review]()
    except ReviewError as error:
        print(f"review {options.review}: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    lines, passed = result if isinstance(result, tuple) else (result, True)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    report.write_text(text)
    progress(f"review {options.review}: {time.monotonic() - start:.0f} s, table in {OUT / report.name}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
