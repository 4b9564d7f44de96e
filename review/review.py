"""alolin design-review runs"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasError, phasors  # noqa: E402
from meas.text import columns, reporter  # noqa: E402

CONFIG = "review/alolin_review.toml"
OUT = Path("build/review")
CORES = os.environ.get("REVIEW_CORES", "2")
TEMPS = (-20, 27, 85)
TRIM_AT = (("temp", 27), ("vdd", 1.8))
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}
PHASOR_PARTS = int(os.environ.get("REVIEW_PARTS", "2"))
NODES = ("d", "rfout")
SIDES = ("low", "high")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOG_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
RESULT = re.compile(r"^(\S+) (.+?): (.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(?:, [A-Za-z_]\w*=\S+)*(?: and \d+ more)?$")
SUMMARY = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")


class ReviewError(Exception):
    pass


@dataclass
class Run:
    spec: Path
    netlists: str
    problems: tuple = ()


progress = reporter()


# configuration

def load_config(path=CONFIG):
    """Corners and rows of a configuration and everything it includes.

    Each corner carries the file that defines it, so that the review's own crossings
    can be told from the sign-off's corners.
    """
    path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"cannot read {path}: {error}") from None
    corners, rows = [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = load_config(name)
        corners += more_corners
        rows += more_rows
    for corner in data.get("corner", []):
        corners.append({**corner, "file": str(path.relative_to(ROOT))})
    rows += data.get("spec", [])
    return corners, rows


def split_corners():
    corners, _ = load_config()
    signoff = [corner for corner in corners if corner["file"] != CONFIG]
    crossings = [corner for corner in corners if corner["file"] == CONFIG]
    if not signoff or not crossings:
        raise ReviewError(f"{CONFIG} needs both the sign-off's corners and its own crossings")
    return signoff, crossings


def row_limit(rows, name):
    """Figure, min and max of a row, from whichever file defines it."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise ReviewError(f"{len(found)} rows named {name} in {CONFIG} and its includes, needs exactly 1")
    row = found[0]
    if "min" not in row and "max" not in row:
        raise ReviewError(f"row {name} has no limit")
    return row["figure"], row.get("min"), row.get("max")


# simulation

def run_name(corner, settings=()):
    """Run folder of one corner under --at settings, which signoff names in alphabetical order."""
    return corner + "".join(f"_{name}_{float(value)}" for name, value in sorted(settings))


def simulate(name, benches, corners, at=(), tolerant=False):
    """Run signoff sim into build/review/NAME; every run must finish and print its figures.

    A tolerant caller gets the failed runs' lines in the result, to mark them in its table.
    """
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--out", str(folder), "-j", CORES, "--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    progress(f"review {name}: {' '.join(command)}")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReviewError("signoff is not on PATH") from None

    for line in (result.stdout + result.stderr).splitlines():
        progress(f"  {line}")
    netlists, problems = scan(result.stdout + result.stderr, benches, result.returncode, tolerant)
    progress(f"review {name}: runs done in {time.monotonic() - start:.0f} s")
    return Run(ROOT / folder / "spec", netlists, tuple(problems))


def scan(output, benches, returncode, tolerant=False):
    """Netlists named by signoff sim's output and the lines of runs that failed.

    A missed row exits 1 and is a result. A run or post that fails is an error unless
    the caller is tolerant.
    """
    problems, missed, netlists = [], 0, None
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("row "):
            missed += ", missed" in line
            continue
        summary = SUMMARY.match(line)
        if summary:
            netlists = summary.group(1)
            continue
        match = RESULT.match(line)
        if match and match.group(1) in benches and FIGURE_LIST.match(match.group(3)):
            continue
        problems.append(line)
    if problems and not tolerant:
        raise ReviewError(f"signoff sim reported: {problems[0]}"
                          + (f" (and {len(problems) - 1} more lines)" if len(problems) > 1 else ""))
    if returncode not in (0, 1) or (returncode == 1 and not missed and not problems):
        raise ReviewError(f"signoff sim exited with {returncode}")
    if netlists is None:
        raise ReviewError("signoff sim printed no summary line naming the netlists")
    return netlists, problems


def read_log(path, strict):
    """Figures of one log. A post log holds nothing else; a run log holds ngspice's own lines too."""
    figures = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        match = (FIGURE if strict else LOG_FIGURE).match(line)
        if not match:
            if strict:
                raise ReviewError(f"{path}: unparsed line '{line[:80]}'")
            continue
        name, text = match.groups()
        if name in figures:
            raise ReviewError(f"{path}: {name} is printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ReviewError(f"{path}: {name} is not a number ('{text}')") from None
    return figures


def figures(run, bench, name, needed):
    """Figures of one run, from its run log and any post log, every needed one finite."""
    folder = run.spec / bench / name
    log = folder / "run.log"
    if not log.is_file():
        runs = sorted(path.name for path in (run.spec / bench).glob("*")) if (run.spec / bench).is_dir() else []
        raise ReviewError(f"{log} does not exist (runs of {bench}: {', '.join(runs) or 'none'})")
    values = read_log(log, strict=False)
    post = folder / "post.log"
    if post.is_file():
        values.update(read_log(post, strict=True))
    for figure in needed:
        if figure not in values:
            raise ReviewError(f"{folder}: no figure {figure}")
        if not math.isfinite(values[figure]):
            raise ReviewError(f"{folder}: {figure} is {values[figure]}")
    return values


def table_code(values):
    code = values["table_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise ReviewError(f"table code {code} is not a code from 0 to 15")
    return int(code)


# formatting

def number(value, digits=4):
    return f"{value:.{digits}g}"


def milli(value):
    return number(value * 1e3)


def source(run):
    return f"Netlists: {run.netlists}."


def corner_label(corner):
    rc = f"{corner['res']}/{corner['cap']}" if "res" in corner else "typical"
    return [corner["name"], corner["process"], rc, f"{corner['temp']:g}", f"{corner['vdd']:g}"]


# device terms

BIAS = ["core_ma", "m1_ma", "m3_ma", "raux_ohm"]
TERMS = ["table_code", *BIAS, "m1_g1", "m1_g2", "m1_g3", "m3_g1", "m3_g2", "m3_g3", "k", "balance"]


def review_gterms():
    run = simulate("gterms", ["gterms"], ["tt"])
    values = figures(run, "gterms", "tt", TERMS)

    rows = [[device.upper(), number(values[f"{device}_ma"]), milli(values[f"{device}_g1"]),
             milli(values[f"{device}_g2"]), milli(values[f"{device}_g3"])] for device in ("m1", "m3")]
    lines = [f"Device terms at tt, code {table_code(values)}, cubic fit over +/-0.07 V of gate offset", ""]
    lines += columns(["Device", "Id (mA)", "g1 (mA/V)", "g2 (mA/V^2)", "g3 (mA/V^3)"], rows)
    lines += ["",
              f"Core current through Ls: {number(values['core_ma'])} mA, Raux {number(values['raux_ohm'])} ohm",
              f"Cc divider k at 2.44 GHz: {number(values['k'])}",
              f"Balance |g3 M3| k^3 / |g3 M1|: {number(values['balance'])}",
              source(run)]
    return lines


def code_figures(run):
    names = [f"{term}_c{code}" for code in range(16) for term in ("m1_g3", "m3_g3", "k", "balance")]
    return figures(run, "codes", "tt", ["table_code", *names, "cancel_code", "closest_code"])


def review_r6():
    run = simulate("r6", ["codes"], ["tt"])
    values = code_figures(run)

    rows = []
    for code in range(16):
        m1_g3 = values[f"m1_g3_c{code}"]
        k = values[f"k_c{code}"]
        rows.append([code, milli(m1_g3), milli(values[f"m3_g3_c{code}"]), number(k),
                     milli(abs(m1_g3) / k**3), number(values[f"balance_c{code}"])])
    lines = ["Third-order terms over the code at tt, cubic fit over +/-0.07 V of gate offset", ""]
    lines += columns(["Code", "M1 g3 (mA/V^3)", "M3 g3 (mA/V^3)", "k", "|g3 M1| k^-3 (mA/V^3)", "Balance"], rows)
    lines += ["", f"|g3 M3| = |g3 M1| k^-3 at code {values['cancel_code']:.2f} "
                  f"(closest code {int(values['closest_code'])}, table code {table_code(values)})",
              source(run)]
    return lines


def review_r8():
    corners = PROCESS_CORNERS
    run = simulate("r8", ["gterms"], list(corners.values()),
                   at=[f"temp={','.join(str(temp) for temp in TEMPS)}", "vdd=1.8"])

    rows = []
    for process, corner in corners.items():
        for temp in TEMPS:
            values = figures(run, "gterms", run_name(corner, [("temp", temp), ("vdd", 1.8)]), TERMS)
            rows.append([process, temp, table_code(values), number(values["m1_ma"]), number(values["m3_ma"]),
                         milli(values["m1_g3"]), milli(values["m3_g3"]), number(values["k"]),
                         number(values["balance"])])
    lines = ["Third-order terms at the table code over temperature, 1.8 V, cubic fit over +/-0.07 V", ""]
    lines += columns(["Process", "Temp (C)", "Code", "M1 Id (mA)", "M3 Id (mA)", "M1 g3 (mA/V^3)",
                    "M3 g3 (mA/V^3)", "k", "Balance"], rows)
    lines += ["", "Balance is |g3 M3| k^3 / |g3 M1|, 1 where the DC terms cancel.",
              "ss and ff use the resistors and capacitors of ss_hot and ff_hot.", source(run)]
    return lines


# two-tone runs

def stage_figures(run):
    names = ["table_code"] + [f"{figure}{suffix}" for suffix in ("", "_c0")
                              for figure in ("iip3_rfout_dbm", "iip3_d_dbm", "iip3_x_dbm", "follower_share_db")]
    return figures(run, "stages", "tt", names)


def review_r7():
    run = simulate("r7", ["stages"], ["tt"])
    values = stage_figures(run)
    code = table_code(values)

    stages = [("x", "cascode node"), ("d", "tank, follower input"), ("rfout", "follower output")]
    rows = [[node, stage, f"{values[f'iip3_{node}_dbm']:.2f}", f"{values[f'iip3_{node}_dbm_c0']:.2f}"]
            for node, stage in stages]
    lines = ["Input-referred two-tone IIP3 per node at tt", ""]
    lines += columns(["Node", "Stage", f"Code {code} (dBm)", "Code 0 (dBm)"], rows)
    lines.append("")
    # in-phase IM3 from core and follower: 3 dB means equal shares
    for label, suffix in ((f"code {code}", ""), ("code 0", "_c0")):
        share = values[f"follower_share_db{suffix}"]
        limit = "follower" if share > 10 * math.log10(2) else "core"
        lines.append(f"Follower share at {label} (IIP3 at d less IIP3 at rfout): {share:.2f} dB, "
                     f"limiting stage {limit}")
    lines.append(source(run))
    return lines


def review_r4():
    run = simulate("r4", ["sp", "power"], ["tt"])
    current = {bench: figures(run, bench, "tt", ["follower_ma"])["follower_ma"] for bench in ("sp", "power")}

    difference = 100 * (current["sp"] - current["power"]) / current["power"]
    verdict = "met" if abs(difference) <= 5 else "not met"
    rows = [["sp", "operating point", f"{current['sp']:.4f}"],
            ["power", "transient after power-up", f"{current['power']:.4f}"]]
    lines = ["Follower current at tt", ""]
    lines += columns(["Bench", "Analysis", "Follower (mA)"], rows)
    lines += ["", f"Difference (sp less power): {difference:+.3f} % of power, limit 5 %, {verdict}", source(run)]
    return lines, verdict == "met"


def phasor_runs(name, corners):
    """Phasor runs split over the cores; returns the run and a code-to-figures map per corner."""
    parts = ",".join(str(part) for part in range(PHASOR_PARTS))
    at = [f"parts={PHASOR_PARTS}", f"part={parts}"] + [f"{key}={value}" for key, value in TRIM_AT]
    run = simulate(name, ["phasors"], corners, at=at)

    merged = {}
    for corner in corners:
        values = {}
        for part in range(PHASOR_PARTS):
            settings = [("parts", PHASOR_PARTS), ("part", part), *TRIM_AT]
            part_values = figures(run, "phasors", run_name(corner, settings), ["table_code"])
            values.update(part_values)
        needed = [f"iip3_{node}_c{code}" for code in range(16) for node in NODES]
        needed += [f"im3_{side}_{node}_{part}_c{code}" for code in range(16) for node in NODES
                   for side in SIDES for part in ("re", "im")]
        missing = [figure for figure in needed if figure not in values]
        if missing:
            raise ReviewError(f"phasors at {corner}: no figure {missing[0]} ({len(missing)} missing)")
        merged[corner] = values
    return run, merged


def product(values, code, node, side):
    return complex(values[f"im3_{side}_{node}_re_c{code}"], values[f"im3_{side}_{node}_im_c{code}"])


def best_of(values):
    try:
        return phasors.best_code({code: values[f"iip3_rfout_c{code}"] for code in range(16)})
    except MeasError as error:
        raise ReviewError(str(error)) from None


def phasor_lines(corner, values):
    code = table_code(values)
    best = best_of(values)

    rows = []
    for index in range(16):
        mark = " ".join(label for label, chosen in (("table", index == code), ("best", index == best)) if chosen)
        rows.append([index, f"{values[f'iip3_d_c{index}']:.2f}", f"{values[f'iip3_rfout_c{index}']:.2f}", mark])
    process = corner.split("_")[0]
    lines = [f"Two-tone IIP3 against code, {process} at 27 C and 1.8 V ({corner} models)", ""]
    lines += columns(["Code", "d (dBm)", "rfout (dBm)", ""], rows)

    roles = {}
    for index, role in ((0, "off"), (code, "table"), (best, "best")):
        roles[index] = f"{roles[index]}, {role}" if index in roles else role
    rows = []
    for node in NODES:
        for side in SIDES:
            reference = product(values, 0, node, side)
            for index, role in roles.items():
                value = product(values, index, node, side)
                row = [index, role, node, side, f"{20 * math.log10(abs(value)):.2f}", f"{phasors.degrees(value):.1f}"]
                if index:
                    try:
                        _, ratio, angle = phasors.auxiliary(value, reference)
                    except MeasError as error:
                        raise ReviewError(f"{corner}, code {index}, {node} {side}: {error}") from None
                    row += [f"{ratio:.3f}", f"{angle:+.1f}"]
                else:
                    row += ["", ""]
                rows.append(row)
    lines += ["", f"IM3 phasors, {process}: relative to the fundamental, phase referred to the tones", ""]
    lines += columns(["Code", "Code is", "Node", "Side", "IM3 (dBc)", "Angle (deg)", "Aux / code 0",
                    "Aux from antiphase (deg)"], rows)
    return lines


def review_phasors():
    corners = list(PROCESS_CORNERS.values())
    run, merged = phasor_runs("phasors", corners)

    lines = []
    for corner in corners:
        lines += phasor_lines(corner, merged[corner]) + [""]
    lines += ["Low is 2f1-f2 and high 2f2-f1. The auxiliary's vector is the product at the code less the",
              "product at code 0; its angle is measured from the exact opposite of the code-0 product,",
              "positive where it leads.", source(run)]
    return lines


def review_r2():
    # the codes deck takes no --at settings, so it runs on its own
    balance = code_figures(simulate("r2_codes", ["codes"], ["tt"]))
    run, merged = phasor_runs("r2", ["tt"])
    values = merged["tt"]
    best = best_of(values)

    rows = [[code, f"{values[f'iip3_rfout_c{code}']:.2f}", "best" if code == best else ""] for code in range(16)]
    lines = ["Two-tone IIP3 at tt, -30 dBm tones at 2.43 and 2.45 GHz", ""]
    lines += columns(["Code", "IIP3 (dBm)", ""], rows)
    lines += ["",
              f"DC-predicted cancellation: code {balance['cancel_code']:.2f} "
              f"(closest code {int(balance['closest_code'])})",
              f"Two-tone optimum: code {best} at {values[f'iip3_rfout_c{best}']:.2f} dBm "
              f"(table code {table_code(values)})",
              f"Optimum less DC prediction: {best - balance['cancel_code']:.2f} codes", source(run)]
    return lines


# corners

def review_currents():
    signoff, crossings = split_corners()
    corners = signoff + crossings
    run = simulate("currents", ["gterms", "power"], [corner["name"] for corner in corners])
    _, rows_of_config = load_config()
    _, _, power_max = row_limit(rows_of_config, "power")

    measured = {}
    for corner in corners:
        values = figures(run, "gterms", corner["name"], ["table_code", *BIAS])
        values.update(figures(run, "power", corner["name"], ["p_mw", "follower_ma"]))
        measured[corner["name"]] = values
    if "tt" not in measured:
        raise ReviewError("no tt corner to compare M1's current with")
    typical = measured["tt"]["m1_ma"]

    rows, spread = [], {}
    for corner in corners:
        values = measured[corner["name"]]
        spread[corner["name"]] = 100 * (values["m1_ma"] / typical - 1)
        over = power_max is not None and values["p_mw"] > power_max
        rows.append(corner_label(corner) + [
            table_code(values), f"{values['m1_ma']:.3f}", f"{spread[corner['name']]:+.1f}",
            f"{values['m3_ma']:.3f}", f"{values['follower_ma']:.3f}",
            f"{values['p_mw']:.2f}" + (" *" if over else "")])
    low = min(spread, key=spread.get)
    high = max(spread, key=spread.get)
    hungriest = max(measured, key=lambda name: measured[name]["p_mw"])
    lines = ["Currents at the table code, at the sign-off's corners and then at the crossings", ""]
    lines += columns(["Corner", "Process", "R/C", "Temp (C)", "Vdd (V)", "Code", "M1 (mA)", "M1 vs tt (%)",
                    "M3 (mA)", "Follower (mA)", "Supply (mW)"], rows)
    lines += ["",
              f"M1 from {spread[low]:+.1f} % ({low}) to {spread[high]:+.1f} % ({high}) of tt",
              f"Highest supply power: {measured[hungriest]['p_mw']:.2f} mW at {hungriest}"
              + (f", limit {power_max:g} mW at tt (* marks a corner above it)" if power_max is not None else ""),
              "M1 and M3 are read from Ls's current and Raux's drop, the follower and supply from the power bench.",
              source(run)]
    return lines


CROSSED_ROWS = [
    ("gain", "gain (dB)", 2),
    ("nf", "nf (dB)", 2),
    ("s11", "s11 (dB)", 2),
    ("iip3", "iip3 (dBm)", 2),
    ("k", "K", 3),
    ("delta", "delta", 3),
    ("power", "power (mW)", 2),
    ("aux_degeneration", "aux loop gain", 4),
]
CROSSED_BENCHES = ["ac", "noise", "sp", "iip3", "power", "aux"]


def worst_corner(results, row, has_min):
    """Corner of the lowest value of a row with a lower limit, else of the highest; the first on a tie."""
    pick = min if has_min else max
    return pick(results, key=lambda corner: results[corner][row])


def review_crossed():
    _, crossings = split_corners()
    _, rows_of_config = load_config()
    limits = {}
    for row, _, _ in CROSSED_ROWS:
        figure, low, high = row_limit(rows_of_config, row)
        bench, _, name = figure.partition(".")
        if bench not in CROSSED_BENCHES:
            raise ReviewError(f"row {row} reads bench {bench}, which the crossed run does not simulate")
        limits[row] = (bench, name, low, high)
    run = simulate("crossed", CROSSED_BENCHES, [corner["name"] for corner in crossings], tolerant=True)

    # a figure that a failed run lacks stays out of the table and fails the target
    results, absent = {}, []
    for corner in crossings:
        values = {}
        for row, (bench, name, _, _) in limits.items():
            try:
                values[row] = figures(run, bench, corner["name"], [name])[name]
            except ReviewError:
                absent.append(f"{row} at {corner['name']}")
        results[corner["name"]] = values

    def missed(row, value):
        _, _, low, high = limits[row]
        return (low is not None and value < low) or (high is not None and value > high)

    rows, misses = [], []
    for corner in crossings:
        values = results[corner["name"]]
        cells = corner_label(corner)
        for row, _, digits in CROSSED_ROWS:
            if row not in values:
                cells.append("none")
                continue
            text = f"{values[row]:.{digits}f}" if digits <= 2 else number(values[row], digits)
            if missed(row, values[row]):
                text += " *"
                misses.append(f"{row} at {corner['name']}")
            cells.append(text)
        rows.append(cells)

    worst = []
    for row, label, _ in CROSSED_ROWS:
        _, _, low, high = limits[row]
        measured = {corner: values for corner, values in results.items() if row in values}
        bound = f">= {low:g}" if low is not None else f"<= {high:g}"
        if not measured:
            worst.append([label, bound, "none", "", "not measured"])
            continue
        name = worst_corner(measured, row, low is not None)
        worst.append([label, bound, number(measured[name][row]), name,
                      "missed" if missed(row, measured[name][row]) else "met"])

    lines = ["Sign-off benches at the crossed corners, each at its process's table code", ""]
    lines += columns(["Crossing", "Process", "R/C", "Temp (C)", "Vdd (V)", *(label for _, label, _ in CROSSED_ROWS)],
                   rows)
    lines += ["", "Worst crossing of each row", ""]
    lines += columns(["Row", "Limit", "Worst", "Crossing", "Status"], worst)
    measured = {corner: values for corner, values in results.items() if "iip3" in values}
    lines.append("")
    if measured:
        iip3_worst = worst_corner(measured, "iip3", True)
        lines.append(f"Worst crossing for IIP3: {iip3_worst} at {measured[iip3_worst]['iip3']:.2f} dBm"
                     + (" (among the crossings where it was measured)" if len(measured) < len(results) else ""))
    lines += ["Misses (* in the table): " + (", ".join(misses) if misses else "none"),
              "Power is judged at tt alone by the specification; here it is held to the same limit."]
    if absent or run.problems:
        lines += ["Not measured: " + (", ".join(absent) if absent else "none")]
        lines += [f"Failed run: {problem}" for problem in run.problems]
    lines.append(source(run))
    return lines, not absent and not run.problems


REVIEWS = {"gterms": review_gterms, "r6": review_r6, "r2": review_r2, "r8": review_r8, "r7": review_r7,
           "r4": review_r4, "phasors": review_phasors, "currents": review_currents, "crossed": review_crossed}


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
