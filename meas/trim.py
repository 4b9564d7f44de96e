"""Trim sweep"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from meas import MeasError, raw, twotone
from meas.phasors import best_code
from meas.runner import report, table
from meas.text import columns, reporter

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim.sp"
TABLE = ROOT / "spice" / "trim.spice"

CODES = tuple(range(16))
PROCESSES = {0: "tt", 1: "ss", 2: "ff"}
TEMP = 27.0
VDD = 1.8
STOP = twotone.STOP
REACH = 4
CHECKS = ["v(vdd)", "v(temperature)", "v(b0)", "v(b1)", "v(b2)", "v(b3)"]
DRAW = ["v(rfout)", "i(vdd)"]
DRAW_TOLERANCE = 1e-6
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# ngspice keeps going after these, so its log is searched for them
FAILURES = re.compile(r"error|timestep too small|aborted|singular matrix|fatal|cannot|can't",
                      re.IGNORECASE)


progress = reporter("trim")


# trim table

def table_codes(path=TABLE):
    """Codes of the trim table by process, each given exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasError(f"cannot read trim table {path}: {error.strerror}") from None

    codes = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+code_(\w+)\s*=\s*(.*?)\s*$", line.strip(), re.IGNORECASE)
        if not match:
            continue
        process, value = match.group(1).lower(), match.group(2)
        if process in codes:
            raise MeasError(f"{path}: code of {process} is given twice")
        if not re.fullmatch(r"\d+", value) or int(value) not in CODES:
            raise MeasError(f"{path}: code of {process} is '{value}', not a code from 0 to {CODES[-1]}")
        codes[process] = int(value)

    missing = [process for process in PROCESSES.values() if process not in codes]
    if missing:
        raise MeasError(f"{path}: no code for {', '.join(missing)}")
    return codes


def trim_corner(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasError(f"trim_corner is '{text}', not a number") from None
    if value not in PROCESSES:
        raise MeasError(f"trim_corner is {text}, needs one of {', '.join(map(str, PROCESSES))}")
    return int(value)


def table_code(corner, path=TABLE):
    return table_codes(path)[PROCESSES[corner]]


def explicit_code():
    """The code given with signoff's --at code=N, or None to follow the trim table."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None or not text.strip():
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"code is '{text}', not a number") from None
    if value != int(value) or int(value) not in CODES:
        raise MeasError(f"code is {text}, not a code from 0 to {CODES[-1]}")
    return int(value)


# figures


def deficit(iip3, code):
    """How far the given code falls below the best code, in dB."""
    if code not in iip3:
        raise MeasError(f"code {code} was not measured")
    return iip3[best_code(iip3)] - iip3[code]


def figures(iip3, table):
    best = best_code(iip3)
    shortfall = deficit(iip3, table)
    result = {f"iip3_c{code}": iip3[code] for code in sorted(iip3)}
    result.update({
        "best_code": best,
        "table_code": table,
        "table_iip3_dbm": iip3[table],
        "best_iip3_dbm": iip3[best],
        "deficit_db": shortfall,
    })
    return result


def drops(iip3, reach=REACH):
    """IIP3 lost from the best code to the codes reach steps away, clipped to the range."""
    best = best_code(iip3)
    codes = sorted(iip3)
    below = max(best - reach, codes[0])
    above = min(best + reach, codes[-1])
    for code in (below, above):
        if code not in iip3:
            raise MeasError(f"code {code} was not measured")
    return {below: iip3[best] - iip3[below], above: iip3[best] - iip3[above]}


# raw files

def decode(values, vdd=VDD):
    """Code from the bit pin voltages, each near 0 or near vdd."""
    code = 0
    for bit, value in enumerate(values):
        if abs(value) < 0.05 * vdd:
            level = 0
        elif abs(value - vdd) < 0.05 * vdd:
            level = 1
        else:
            raise MeasError(f"pin b{bit} is at {value:.4g} V, neither 0 nor {vdd:g} V")
        code += level << bit
    return code


def conditions(path):
    """Supply, temperature and code read from an operating-point raw file."""
    plot = raw.find_plot(raw.read(path), "Operating Point", CHECKS, path)
    value = {name: float(plot.vector(name)[0].real) for name in CHECKS}
    if abs(value["v(vdd)"] - VDD) > 1e-6:
        raise MeasError(f"{path}: supply is {value['v(vdd)']:.6g} V, the trim needs {VDD:g} V")
    if abs(value["v(temperature)"] - TEMP) > 1e-6:
        raise MeasError(f"{path}: temperature is {value['v(temperature)']:.6g} C, "
                        f"the trim needs {TEMP:g} C")
    return decode([value[f"v(b{bit})"] for bit in range(4)], value["v(vdd)"])


def draw(path):
    """Operating point at the table code, which shows the mismatch that a run drew."""
    plot = raw.find_plot(raw.read(path), "Operating Point", DRAW, path)
    return {name: float(plot.vector(name)[0].real) for name in DRAW}


def same_draw(folders):
    """Refuse runs of one sweep whose operating points at the table code differ."""
    points = [draw(Path(folder) / "trim_table.raw") for folder in folders]
    for folder, point in zip(folders[1:], points[1:]):
        for name in DRAW:
            first, other = points[0][name], point[name]
            if abs(other - first) > DRAW_TOLERANCE * max(abs(first), abs(other)) + 1e-15:
                raise MeasError(f"{folder} reads {name} = {other:.9g} at the table code, {folders[0]} "
                                f"{first:.9g}: the runs did not draw the same mismatch")
    return points[0]


def intercept(path):
    plot = raw.find_plot(raw.read(path), "Transient Analysis", ["time", "v(rfout)"], path)
    if plot.complex:
        raise MeasError(f"{path}: transient plot is complex")
    time_axis = plot.vector("time")
    if abs(time_axis[-1] - STOP) > 1e-3 * STOP:
        raise MeasError(f"{path}: transient ends at {time_axis[-1] * 1e9:.4g} ns, "
                        f"not {STOP * 1e9:g} ns")
    try:
        return twotone.measure(time_axis, plot.vector("v(rfout)")).iip3_dbm
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def measure(folders, shares, table):
    """IIP3 per code, after checking that each run had the trim conditions."""
    folders = [Path(folder) for folder in folders]
    iip3 = {}
    for folder, codes in zip(folders, shares):
        decoded = conditions(folder / "trim_table.raw")
        if decoded != table:
            raise MeasError(f"{folder}: the deck decodes table code {decoded}, the trim table reads {table}")
        for code in codes:
            decoded = conditions(folder / f"trim_op_c{code}.raw")
            if decoded != code:
                raise MeasError(f"run of code {code} has code {decoded} on its pins")
            iip3[code] = intercept(folder / f"trim_c{code}.raw")
            progress(f"code {code}: IIP3 {iip3[code]:+.3f} dBm")
    same_draw(folders)
    return dict(sorted(iip3.items()))


def split(codes, runs):
    """Codes dealt into runs of consecutive codes, the earlier runs taking any extra."""
    if runs < 1:
        raise MeasError(f"{runs} runs cannot sweep the codes")
    runs = min(runs, len(codes))
    size, extra = divmod(len(codes), runs)
    shares = []
    first = 0
    for index in range(runs):
        last = first + size + (1 if index < extra else 0)
        shares.append(list(codes[first:last]))
        first = last
    return shares


# deck

def write_deck(folder, header, netlist, table, codes, template=TEMPLATE):
    text = Path(template).read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@TABLE@", table),
                       ("@ROOT@", ROOT), ("@CODES@", " ".join(str(code) for code in codes))):
        if key not in text:
            raise MeasError(f"{template} has no {key}")
        text = text.replace(key, str(value))
    check_deck(text, header)
    path = Path(folder) / "trim.sp"
    path.write_text(text)
    return path


def check_deck(text, header):
    """The deck must set 27 C and 1.8 V after the corner's header and nowhere else."""
    lines = [line.strip().lower() for line in text.splitlines()]
    include = f".include {str(header).lower()}"
    if lines.count(include) != 1:
        raise MeasError("the deck must include the corner's header exactly once")
    after = lines[lines.index(include) + 1:]

    temps = [line for line in after if re.match(r"^\.temp\b", line)]
    supplies = [line for line in after if re.match(r"^\.param\b.*\bvdd\s*=", line)]
    if temps != [f".temp {TEMP:g}"]:
        raise MeasError(f"the deck must set .temp {TEMP:g} once after the header, has {temps}")
    if len(supplies) != 1 or not re.search(rf"\bvdd\s*=\s*{re.escape(f'{VDD:g}')}(\s|$)", supplies[0]):
        raise MeasError(f"the deck must set vdd = {VDD:g} once after the header, has {supplies}")
    if any(re.match(r"^\.(temp|param)\b", line) for line in lines[:lines.index(include)]):
        raise MeasError("the deck sets .temp or .param ahead of the corner's header")


def simulate(decks, codes):
    """Run ngspice once in each deck's folder, all at once, each output to its trim.log."""
    program = shutil.which("ngspice")
    if not program:
        raise MeasError("ngspice is not on PATH")

    start = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    processes = []
    for deck in decks:
        with open(deck.parent / "trim.log", "w") as handle:
            processes.append(subprocess.Popen([program, "-b", deck.name], cwd=deck.parent,
                                              stdout=handle, stderr=subprocess.STDOUT))

    # report each finished code as its raw file appears
    written = 0
    while any(process.poll() is None for process in processes):
        time.sleep(2)
        count = sum(len(list(deck.parent.glob("trim_c*.raw"))) for deck in decks)
        if count != written:
            written = count
            progress(f"{written} of {len(codes)} codes simulated, {time.monotonic() - start:.0f} s")

    for deck, process in zip(decks, processes):
        log = deck.parent / "trim.log"
        if process.returncode != 0:
            raise MeasError(f"ngspice exited with {process.returncode}, see {log}")
        failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
        if failures:
            raise MeasError(f"ngspice reported '{failures[0][:120]}' ({len(failures)} such lines), see {log}")
    return time.monotonic() - start, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"{name} is not set")
    return value


def sweep(codes, runs=1):
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = trim_corner(environment("SIGNOFF_TRIM_CORNER"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasError(f"{path} does not exist")

    # copy the trim table, so that the deck and the check read the same codes during edits
    copy = folder / "trim_table.spice"
    try:
        shutil.copyfile(TABLE, copy)
    except OSError as error:
        raise MeasError(f"cannot copy trim table {TABLE}: {error.strerror}") from None
    table = table_code(corner, copy)
    given = explicit_code()
    if given is not None:
        # a code after the table's own line wins for the whole deck
        with open(copy, "a") as handle:
            handle.write(f"\n* explicit code from the run\n.param code = {given}\n")
        table = given
    if table not in codes:
        raise MeasError(f"the table code {table} is not among the codes swept")

    # Every run of one mismatch sample reads the same header, seed and netlist, so ngspice
    # draws the same mismatch in each. same_draw compares their operating points to hold it.
    shares = split(codes, runs)
    decks = []
    for index, share in enumerate(shares, start=1):
        run = folder / f"run{index}"
        if run.exists():
            shutil.rmtree(run)
        run.mkdir()
        decks.append(write_deck(run, header, netlist, copy, share))

    progress(f"{PROCESSES[corner]} process, {'explicit' if given is not None else 'table'} code {table}, {len(codes)} codes at "
             f"{TEMP:g} C and {VDD:g} V in {len(decks)} runs, decks {', '.join(str(deck) for deck in decks)}")
    seconds, cpu = simulate(decks, codes)
    progress(f"simulated in {seconds:.0f} s, {cpu:.0f} s of CPU")
    return figures(measure([deck.parent for deck in decks], shares, table), table)


# review table

def read_figures(path):
    """Figures from a command log; other lines there are progress."""
    if not Path(path).is_file():
        raise MeasError(f"{path} does not exist")
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasError(f"{path}: {match.group(1)} is not a number ('{match.group(2)}')") from None
    return values


def swept_codes(values):
    """Codes that a trim log holds an IIP3 for."""
    return sorted(int(match.group(1)) for name in values if (match := re.fullmatch(r"iip3_c(\d+)", name)))


def corner_results(spec, corner, bench="trim", codes=CODES):
    """Figures of one trim run; codes=None takes the codes the run swept, at least three."""
    path = Path(spec) / bench / corner / "command.log"
    values = read_figures(path)
    if codes is None:
        swept = swept_codes(values)
        if len(swept) < 3:
            raise MeasError(f"{path}: only {len(swept)} codes swept")
        # a sweep covers a range, so a code missing inside it is a missing figure
        codes = range(swept[0], swept[-1] + 1)
    names = [f"iip3_c{code}" for code in codes] + ["best_code", "table_code", "deficit_db"]
    for name in names:
        if name not in values:
            raise MeasError(f"{path}: no figure {name}")
        if not math.isfinite(values[name]):
            raise MeasError(f"{path}: {name} is {values[name]}")
    return values


def signed(value):
    # add zero to print -0.0 as +0.00
    return f"{value + 0.0:+.2f}"


def review(spec, corners, bench="trim"):
    results = {corner: corner_results(spec, corner, bench) for corner in corners}
    sweeps = {corner: {code: values[f"iip3_c{code}"] for code in CODES}
              for corner, values in results.items()}

    # mark the best code with * and the table code with t
    rows = []
    for code in CODES:
        row = [code]
        for corner, values in results.items():
            marks = ("*" if code == best_code(sweeps[corner]) else "") + \
                    ("t" if code == int(values["table_code"]) else "")
            row.append(f"{signed(sweeps[corner][code])} {marks}".rstrip())
        rows.append(row)
    lines = ["Two-tone IIP3 against code at 27 C and 1.8 V, -30 dBm tones at 2.43 and 2.45 GHz", ""]
    lines += columns(["Code", *[f"{corner} (dBm)" for corner in corners]], rows)
    lines += ["", "* best code, t table code", ""]

    rows = []
    for corner, values in results.items():
        iip3 = sweeps[corner]
        best = best_code(iip3)
        table = int(values["table_code"])
        fall = drops(iip3)
        below, above = sorted(fall)
        rows.append([corner, best, signed(iip3[best]), table, signed(iip3[table]),
                     f"{deficit(iip3, table):.2f}", f"{fall[below]:.2f} (code {below})",
                     f"{fall[above]:.2f} (code {above})"])
    lines += columns(["Corner", "Best", "Best (dBm)", "Table", "Table (dBm)", "Deficit (dB)",
                     f"Drop at best-{REACH} (dB)", f"Drop at best+{REACH} (dB)"], rows)
    return lines


# command line

def code_list(text):
    codes = []
    for part in text.split(","):
        first, dash, last = part.strip().partition("-")
        try:
            span = range(int(first), int(last if dash else first) + 1)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{part}' is not a code or a range of codes") from None
        codes.extend(span)
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"'{text}' must name distinct codes from 0 to {CODES[-1]}")
    return sorted(codes)


def parser():
    top = argparse.ArgumentParser(
        prog="python -m meas.trim",
        description="Sweep the auxiliary code by two-tone IIP3 at 27 C and 1.8 V at a sign-off corner, "
                    "or tabulate such sweeps.")
    top.add_argument("--codes", type=code_list, default=list(CODES),
                     help="codes to sweep, such as 0-15 or 5,7,9 (default: every code)")
    top.add_argument("--runs", type=int, default=1,
                     help="parallel ngspice runs that share the codes, one thread each (default %(default)s)")
    top.add_argument("--review", metavar="SPEC",
                     help="tabulate the sweeps under SPEC/trim/CORNER/command.log instead")
    top.add_argument("--corners", default="tt,ss_cold,ff_cold", help="corners of --review")
    top.add_argument("--bench", default="trim", help="bench whose run folders --review reads (default %(default)s)")
    top.add_argument("--out", help="file that --review also writes its table to")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    if not options.review:
        return report("trim", lambda: sweep(options.codes, options.runs))

    corners = [corner.strip() for corner in options.corners.split(",")]
    return table("trim", lambda: review(options.review, corners, options.bench), options.out)


if __name__ == "__main__":
    sys.exit(main())
