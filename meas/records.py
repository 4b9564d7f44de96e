"""Model records"""

import argparse
import csv
import hashlib
import math
import os
import shutil
import sys
import time
from pathlib import Path

from meas import MeasError, model
from meas.runner import one_line
from meas.text import reporter
from meas.trim import CODES, best_code, table_code, trim_corner

ROOT = Path(__file__).resolve().parent.parent
TEMP = 27.0
VDD = 1.8
POWERS = tuple(range(-40, -8, 2))
TEMPERATURES = (-20, 0, 27, 50, 85)
PIECE = "record.csv"
FAILURES = "failures.csv"

COLUMNS = {
    "code": ["corner", "code", "iip3_dbm"],
    "power": ["corner", "p_in_dbm", "fund_dbv", "im3_dbv", "iip3_dbm"],
    "temp": ["process", "code", "temp_c", "vdd", "iip3_dbm"],
}
KEYS = {"code": "code", "power": "p_in_dbm", "temp": "temp_c"}
FIGURES = {"code": ["iip3_dbm"], "power": ["fund_dbv", "im3_dbv", "iip3_dbm"], "temp": ["iip3_dbm"]}
LABELS = {"corner", "process"}
FAILURE_COLUMNS = ["record", "corner", "code", "p_in_dbm", "temp_c", "vdd", "error"]


progress = reporter("records")


def record_name(record):
    return f"iip3_{record}"


def fingerprint():
    """Short hash of the model, its extraction and its decks, to tell runs of different models apart."""
    digest = hashlib.sha256()
    for path in [model.OSDI, Path(model.__file__), *sorted(model.BENCHES.glob("model_*.sp"))]:
        digest.update(path.name.encode())
        digest.update(path.read_bytes() if path.is_file() else b"missing")
    return digest.hexdigest()[:12]


# points

def attempt(label, compute):
    """One point: its result and no error, or no result and the error, never an exception."""
    start = time.monotonic()
    try:
        result = compute()
    except MeasError as error:
        message = one_line(error)
    except Exception as error:
        message = f"{type(error).__name__}: {one_line(error)}"
    else:
        iip3 = result.get("iip3_dbm") if isinstance(result, dict) else result
        shown = f"IIP3 {iip3:+.2f} dBm" if isinstance(iip3, float) else "done"
        progress(f"{label}: {shown}, {time.monotonic() - start:.0f} s")
        return result, ""
    progress(f"{label}: FAILED after {time.monotonic() - start:.0f} s: {message}")
    return None, message


def db(volts):
    if not volts > 0:
        raise MeasError(f"amplitude {volts:g} V has no level in dBV")
    return 20.0 * math.log10(volts)


def tone_figures(result):
    """Mean fundamental, worse IM3 side and intercept of one two-tone run."""
    side = "low" if result.iip3_low_dbm <= result.iip3_high_dbm else "high"
    fundamental = 0.5 * (result.amplitudes["f1"] + result.amplitudes["f2"])
    return {"fund_dbv": db(fundamental), "im3_dbv": db(result.amplitudes[side]), "iip3_dbm": result.iip3_dbm}


def fresh(folder):
    # clear an earlier run's raw files, so that none stands in for a failed one
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def code_sweep(corner, measure, codes=CODES):
    rows = []
    for code in codes:
        iip3, error = attempt(f"{corner} code {code}", lambda: measure(code))
        rows.append({"corner": corner, "code": code, "iip3_dbm": iip3, "error": error})
    return rows


def power_sweep(corner, extract, measure, powers=POWERS):
    """One extraction, then a two-tone per input power; a failed extraction fails every power."""
    params, error = attempt(f"{corner} extraction", extract)
    rows = []
    for p_in in powers:
        if params is None:
            figures, reason = None, f"extraction failed: {error}"
        else:
            figures, reason = attempt(f"{corner} {p_in:g} dBm", lambda: measure(params, p_in))
        row = {"corner": corner, "p_in_dbm": p_in, "error": reason}
        row.update(figures or {"fund_dbv": None, "im3_dbv": None, "iip3_dbm": None})
        rows.append(row)
    return rows


def temp_sweep(process, code, measure, temperatures=TEMPERATURES, vdd=VDD):
    rows = []
    for temp in temperatures:
        iip3, error = attempt(f"{process} {temp:g} C", lambda: measure(temp))
        rows.append({"process": process, "code": code, "temp_c": temp, "vdd": vdd, "iip3_dbm": iip3,
                     "error": error})
    return rows


# one corner under signoff

def folder_name(value):
    return f"m{-value:g}" if value < 0 else f"{value:g}"


def setting(name):
    text = model.environment(name)
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"{name} is '{text}', not a number") from None


def corner_sweep(record):
    """Rows of one record at the corner that signoff set."""
    folder, header, netlist = model.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER") or "?"
    code = table_code(trim_corner(model.environment("SIGNOFF_TRIM_CORNER")))

    if record == "code":
        progress(f"{corner}: codes 0 to {CODES[-1]} at {TEMP:g} C and {VDD:g} V")

        def measure(point):
            place = fresh(folder / f"code{point}")
            params, _ = model.extract(place, header, netlist, code=point, temp=TEMP, vdd=VDD)
            return model.model_tones(place, params)[0].iip3_dbm

        return code_sweep(corner, measure), code

    if record == "power":
        temp = setting("SIGNOFF_TEMP")
        vdd = setting("SIGNOFF_VDD")
        progress(f"{corner}: table code {code} at {temp:g} C and {vdd:g} V, {POWERS[0]} to {POWERS[-1]} dBm")
        place = fresh(folder / "power")

        def extract():
            return model.extract(place, header, netlist, code=code, temp=temp, vdd=vdd)[0]

        def measure(params, p_in):
            result, _ = model.model_tones(place, params, p_in, f"tones_{folder_name(p_in)}.raw")
            return tone_figures(result)

        return power_sweep(corner, extract, measure), code

    process = model.environment("SIGNOFF_PROCESS")
    progress(f"{corner}: {process} process at table code {code} and {VDD:g} V, "
             f"{', '.join(f'{temp:g}' for temp in TEMPERATURES)} C")

    def measure(temp):
        place = fresh(folder / f"temp_{folder_name(temp)}")
        params, _ = model.extract(place, header, netlist, code=code, temp=temp, vdd=VDD)
        return model.model_tones(place, params)[0].iip3_dbm

    return temp_sweep(process, code, measure), code


def text(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4f}" if math.isfinite(value) else repr(value)
    return str(value)


def point_text(value):
    if value is None:
        return ""
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def fields(record, row, columns):
    return [text(row[name]) if name in FIGURES[record] else point_text(row[name]) for name in columns]


def write_piece(path, record, rows):
    write_record(path, record, rows, COLUMNS[record] + ["error"])


def corner_figures(record, rows, code):
    """Figures for the command log: every point that ran and, for the code record, its best code."""
    done = [row for row in rows if not row["error"]]
    figures = {}
    if record == "code":
        iip3 = {row["code"]: row["iip3_dbm"] for row in done}
        figures.update({f"iip3_c{point}": value for point, value in iip3.items()})
        if iip3:
            best = best_code(iip3)
            figures.update({"best_code": best, "best_iip3_dbm": iip3[best]})
            progress(f"best code {best} ({iip3[best]:+.2f} dBm) of the {len(iip3)} codes that ran, "
                     f"table code {code}" + (f" ({iip3[code]:+.2f} dBm)" if code in iip3 else " (failed)"))
        figures["table_code"] = code
        if code in iip3:
            figures["table_iip3_dbm"] = iip3[code]
    elif record == "power":
        figures.update({f"iip3_{folder_name(row['p_in_dbm'])}dbm": row["iip3_dbm"] for row in done})
        figures["table_code"] = code
    else:
        figures.update({f"iip3_{folder_name(row['temp_c'])}c": row["iip3_dbm"] for row in done})
        figures["table_code"] = code
    figures["failed_points"] = len(rows) - len(done)
    return figures


def command(record):
    """Sweep one record at the signoff corner; exit 1 when any point failed, after writing all."""
    start = time.monotonic()
    before = fingerprint()
    progress(f"model inputs {before}")
    try:
        rows, code = corner_sweep(record)
    except MeasError as error:
        print(f"meas records {record}: error: {one_line(error)}", file=sys.stderr)
        return 1

    # fail every point when the model was edited during the sweep, because the points would mix two models
    after = fingerprint()
    if after != before:
        for row in rows:
            row.update({name: None for name in FIGURES[record]})
            row["error"] = f"model inputs changed during the run ({before} to {after})"

    folder = Path(os.environ["SIGNOFF_DIR"])
    write_piece(folder / PIECE, record, rows)
    progress(f"wrote {folder / PIECE} in {time.monotonic() - start:.0f} s")

    for name, value in corner_figures(record, rows, code).items():
        print(f"{name} = {value:.6g}")
    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"meas records {record}: failed point {KEYS[record]} {row[KEYS[record]]}: {row['error']}",
              file=sys.stderr)
    return 1 if failed else 0


# collection

def number(value, where):
    try:
        result = float(value)
    except ValueError:
        raise MeasError(f"{where} is '{value}', not a number") from None
    if not math.isfinite(result):
        raise MeasError(f"{where} is {value}")
    return result


def read_piece(path, record):
    """Rows of one corner's piece: each point once, figures numbers unless the point failed."""
    columns = COLUMNS[record] + ["error"]
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise MeasError(f"{path}: header is {','.join(header or [])}, expected {','.join(columns)}")
        rows = []
        seen = set()
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise MeasError(f"{path}: line {line} has {len(fields)} fields, expected {len(columns)}")
            row = dict(zip(columns, fields))
            for name in COLUMNS[record]:
                where = f"{path}: line {line}: {name}"
                if name in LABELS:
                    if not row[name]:
                        raise MeasError(f"{where} is empty")
                elif name not in FIGURES[record] or not row["error"]:
                    row[name] = number(row[name], where)
                elif row[name]:
                    raise MeasError(f"{path}: line {line} has both an error and a {name}")
                else:
                    row[name] = None
            key = row[KEYS[record]]
            if key in seen:
                raise MeasError(f"{path}: line {line} repeats {KEYS[record]} {key:g}")
            seen.add(key)
            rows.append(row)
    return rows


def expected_points(record):
    return {"code": [float(code) for code in CODES], "power": [float(p) for p in POWERS],
            "temp": [float(temp) for temp in TEMPERATURES]}[record]


def collect_corner(run, record, corner):
    """Points of one corner, and a failure row for each point that failed or is missing."""
    folder = Path(run) / "spec" / record_name(record) / corner
    path = folder / PIECE
    failures = []
    try:
        rows = read_piece(path, record)
    except MeasError as error:
        log = folder / "command.log"
        last = ""
        if log.is_file():
            lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
            last = f"; command.log ends '{lines[-1][:200]}'" if lines else "; command.log is empty"
        return [], [{"record": record_name(record), "corner": corner, "error": f"{one_line(error)}{last}"}]

    done = []
    key = KEYS[record]
    found = {row[key] for row in rows}
    for row in rows:
        if row["error"]:
            failures.append(failure_row(record, corner, row, row["error"]))
        else:
            done.append(row)
    for point in expected_points(record):
        if point not in found:
            failures.append(failure_row(record, corner, {key: point}, f"no result in {path}"))
    return done, failures


def failure_row(record, corner, row, error):
    result = {"record": record_name(record), "corner": corner, "error": error}
    for name in ("code", "p_in_dbm", "temp_c", "vdd"):
        if row.get(name) is not None:
            result[name] = row[name]
    return result


def write_record(path, record, rows, columns=None):
    columns = columns or COLUMNS[record]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(fields(record, row, columns))


def write_failures(path, record, failures):
    """Replace this record's rows in the failure list and keep the other records' rows."""
    kept = []
    if path.is_file():
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != FAILURE_COLUMNS:
                raise MeasError(f"{path}: header is {','.join(reader.fieldnames or [])}, "
                                f"expected {','.join(FAILURE_COLUMNS)}")
            kept = [row for row in reader if row["record"] != record_name(record)]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FAILURE_COLUMNS)
        for row in kept + failures:
            writer.writerow([point_text(row.get(name)) for name in FAILURE_COLUMNS])


def collect(record, run, corners, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rows, failures = [], []
    for corner in corners:
        done, failed = collect_corner(run, record, corner)
        rows += done
        failures += failed
        progress(f"{record_name(record)} at {corner}: {len(done)} points, {len(failed)} failed")

    path = out / f"{record_name(record)}.csv"
    write_record(path, record, rows)
    write_failures(out / FAILURES, record, failures)
    progress(f"wrote {path} ({len(rows)} points) and {len(failures)} failures to {out / FAILURES}")
    for row in failures:
        point = ", ".join(f"{name} {point_text(row[name])}" for name in ("code", "p_in_dbm", "temp_c")
                          if row.get(name) is not None)
        print(f"meas records {record}: {row['corner']}{' ' + point if point else ''}: {row['error']}",
              file=sys.stderr)
    return 1 if failures or not rows else 0


# command line

def parser():
    top = argparse.ArgumentParser(
        prog="python -m meas.records",
        description="Model IIP3 against code, input power or temperature at one signoff corner, "
                    "or gather such runs into one CSV file.")
    top.add_argument("record", choices=sorted(COLUMNS), help="the record to sweep or collect")
    top.add_argument("--collect", metavar="RUN", help="gather RUN/spec/iip3_RECORD/CORNER/record.csv instead")
    top.add_argument("--corners", help="corners to gather, with commas between them (needed with --collect)")
    top.add_argument("--out", default="build/records", help="folder of the CSV files (default %(default)s)")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    if not options.collect:
        return command(options.record)
    if not options.corners:
        print("meas records: error: --collect needs --corners", file=sys.stderr)
        return 1
    corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
    try:
        return collect(options.record, options.collect, corners, options.out)
    except (MeasError, OSError) as error:
        print(f"meas records {options.record}: error: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
