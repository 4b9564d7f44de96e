"""Large-signal record"""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasError, large  # noqa: E402
from review.review import OUT, ReviewError, Run, figures, progress, run_name, simulate  # noqa: E402

CORNERS = ("tt", "ss_hot")
IIP3_LEVELS = (-40, -30, -25, -20, -17, -14)
P1DB_LEVELS = (-20, -14, -12, -10, -8, -6, -4, -2)
BLOCKER_LEVELS = (-25, -20, -15, -10)
RECORD = Path("review/large.md")
PLOT = Path("doc/alolin_large.png")
STAMP = OUT / "large_commit.txt"
SIGNOFF = Path("signoff/alolin.toml")
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance", "r": "resistance only"}


def cell(value, digits=2):
    return f"{value:.{digits}f}"


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    return lines + ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]


def commit():
    """Short commit of the checkout, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReviewError(f"cannot read the commit: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def sweep(name, bench, parameter, levels, needed, reuse=False):
    """One bench at every corner and level; figures per corner and level."""
    if reuse:
        run = Run(ROOT / OUT / name / "spec", "")
    else:
        run = simulate(name, [bench], list(CORNERS), at=[f"{parameter}={','.join(str(level) for level in levels)}"])
    values = {}
    for corner in CORNERS:
        for level in levels:
            values[corner, level] = figures(run, bench, run_name(corner, [(parameter, level)]), needed)
    return run, values


def netlist(run, bench, folder):
    """Which cells the run simulated from an extraction, from the comments of its cells.spice."""
    path = run.spec / bench / folder / "cells.spice"
    if not path.is_file():
        raise ReviewError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    extracted, drawn = [], []
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt "):
            continue
        name = line.split()[1]
        comment = lines[index - 1].strip() if index else ""
        (extracted if comment.startswith(f"* {name}, extracted by") else drawn).append(name)
    if not drawn and not extracted:
        raise ReviewError(f"{path} holds no subcircuit")
    kinds = sorted({parasitics(name) for name in extracted})
    return (f"{', '.join(extracted) or 'no cell'} from its extracted layout ({', '.join(kinds)}) and "
            f"{', '.join(drawn) or 'no cell'} from their schematics")


def parasitics(cell_name):
    """What the sign-off configuration extracts for a drawn cell."""
    try:
        cells = tomllib.loads((ROOT / SIGNOFF).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"cannot read {SIGNOFF}: {error}") from None
    found = [entry.get("parasitics") for entry in cells if entry.get("name") == cell_name]
    if len(found) != 1 or found[0] not in PARASITICS:
        raise ReviewError(f"{SIGNOFF} gives no known parasitics for {cell_name}")
    return PARASITICS[found[0]]


# tables

def iip3_lines(values):
    rows = []
    for index, level in enumerate(IIP3_LEVELS):
        row = [f"{level:g}"]
        for corner in CORNERS:
            here = values[corner, level]
            text = cell(here["iip3_dbm"]) + (" (bound)" if here["iip3_bounded"] else "")
            slope = ""
            if index > 0:
                # IM3 at rfout is the gain plus 3 Pin less 2 IIP3
                before = values[corner, IIP3_LEVELS[index - 1]]
                step = level - IIP3_LEVELS[index - 1]
                slope = cell((here["gain_db"] - before["gain_db"] + 3 * step
                              - 2 * (here["iip3_dbm"] - before["iip3_dbm"])) / step, 1)
            row += [text, cell(here["gain_db"]), slope]
        rows.append(row)
    headers = ["Level per tone (dBm)"]
    for corner in CORNERS:
        headers += [f"{corner} IIP3 (dBm)", f"{corner} gain (dB)", f"{corner} IM3 slope (dB/dB)"]
    return table(headers, rows)


def p1db_lines(values):
    rows = []
    for level in P1DB_LEVELS:
        row = [f"{level:g}"]
        for corner in CORNERS:
            here = values[corner, level]
            row += [cell(here["compression_db"]), cell(here["harmonic2_dbc"], 1)]
        rows.append(row)
    headers = ["Level (dBm)"]
    for corner in CORNERS:
        headers += [f"{corner} compression (dB)", f"{corner} 2nd harmonic (dBc)"]
    lines = table(headers, rows)

    points = []
    for corner in CORNERS:
        compressions = [values[corner, level]["compression_db"] for level in P1DB_LEVELS]
        try:
            point = large.p1db_from_levels(P1DB_LEVELS, compressions)
        except MeasError as error:
            raise ReviewError(f"P1dB at {corner}: {error}") from None
        gain = values[corner, P1DB_LEVELS[0]]["gain_ss_db"]
        points.append([corner, cell(gain), cell(point, 1)])
    return lines + [""] + table(["Corner", "Small-signal gain (dB)", "P1dB (dBm)"], points)


def desense_lines(values):
    rows = []
    for level in BLOCKER_LEVELS:
        row = [f"{level:g}"]
        for corner in CORNERS:
            here = values[corner, level]
            row += [cell(here["desense_db"]), cell(here["floor_db"], 0)]
        rows.append(row)
    headers = ["Blockers, each (dBm)"]
    for corner in CORNERS:
        headers += [f"{corner} desensitisation (dB)", f"{corner} floor (dB)"]
    lines = table(headers, rows)

    gains = []
    for corner in CORNERS:
        here = values[corner, BLOCKER_LEVELS[0]]
        gains.append([corner, cell(here["gain_low_blocker_db"]), cell(here["gain_ss_db"]),
                      cell(here["gain_high_blocker_db"])])
    return lines + [""] + table(["Corner", "Gain at 2.35 GHz (dB)", "at 2.44 GHz", "at 2.55 GHz"], gains)


def codes(values):
    found = {}
    for corner in CORNERS:
        code = {values[corner, level]["code"] for level in IIP3_LEVELS}
        if len(code) != 1 or min(code) != int(min(code)):
            raise ReviewError(f"the runs at {corner} did not hold one code ({sorted(code)})")
        found[corner] = int(min(code))
    return ", ".join(f"{code} at {corner}" for corner, code in found.items())


def plot(iip3, p1db, caption, path):
    """IIP3 and gain compression against the level per tone, one line per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        left.plot(IIP3_LEVELS, [iip3[corner, level]["iip3_dbm"] for level in IIP3_LEVELS], "o-", label=corner)
        right.plot(P1DB_LEVELS, [p1db[corner, level]["compression_db"] for level in P1DB_LEVELS], "o-", label=corner)
    left.set_xlabel("Level per tone (dBm)")
    left.set_ylabel("Two-tone IIP3 (dBm)")
    right.axhline(1.0, color="grey", linewidth=0.8, linestyle="--")
    right.set_xlabel("Level of one tone (dBm)")
    right.set_ylabel("Gain compression (dB)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.4)
        axis.legend()
    import textwrap
    fig.text(0.01, 0.01, textwrap.fill(caption, 150), fontsize=7)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def record(reuse=False, picture=None):
    if reuse:
        if not (ROOT / STAMP).is_file():
            raise ReviewError(f"{STAMP} does not exist, so the runs to reuse are not known")
        stamp = (ROOT / STAMP).read_text().strip()
    else:
        stamp = commit()
        (ROOT / STAMP).unlink(missing_ok=True)
    iip3_run, iip3 = sweep("large_iip3", "large_iip3", "pin", IIP3_LEVELS,
                           ["code", "pin_dbm", "iip3_dbm", "iip3_bounded", "gain_db"], reuse)
    p1db_run, p1db = sweep("large_p1db", "p1db", "pin", P1DB_LEVELS,
                           ["compression_db", "gain_ss_db", "harmonic2_dbc"], reuse)
    desense_run, desense = sweep("large_desense", "desense", "pblock", BLOCKER_LEVELS,
                                 ["desense_db", "gain_ss_db", "floor_db", "gain_low_blocker_db",
                                  "gain_high_blocker_db"], reuse)
    if not reuse:
        (ROOT / STAMP).write_text(stamp + "\n")

    # every run must hold the same netlist
    labels = {netlist(run, bench, run_name(corner, [(parameter, level)]))
              for run, bench, parameter, levels in ((iip3_run, "large_iip3", "pin", IIP3_LEVELS),
                                                    (p1db_run, "p1db", "pin", P1DB_LEVELS),
                                                    (desense_run, "desense", "pblock", BLOCKER_LEVELS))
              for corner in CORNERS for level in levels}
    if len(labels) != 1:
        raise ReviewError(f"the runs hold different netlists: {'; '.join(sorted(labels))}")

    netlist_label = labels.pop()
    if picture is not None:
        plot(iip3, p1db, f"make review-large on commit {stamp}: transistors, {netlist_label}", picture)
        progress(f"review large: plot in {picture}")

    lines = [
        "# Large-signal record",
        "",
        f"Written by `make review-large`, simulated on commit {stamp}, with {netlist_label}. "
        f"Each corner ran at the trim table's code ({codes(iip3)}). Every level is the available power "
        "of one tone at the 50 ohm source, read from the source's own waveform, and every gain runs "
        "from EMF/2 to rfout with the 150 fF load.",
        "",
        "## IIP3 against level",
        "",
        "Two tones at 2.43 and 2.45 GHz, fitted over 20 to 70 ns as in the iip3 bench. The slope is that "
        "of the IM3 product at rfout from the level above it in the table. A bound marks an IM3 product "
        "under the floor of the fit, where the intercept is at least the value given.",
        "",
        *iip3_lines(iip3),
        "",
        "## Gain compression",
        "",
        "One tone at 2.44 GHz (`benches/p1db.sp`), with the gain over 20 to 40 ns taken against the "
        "small-signal gain of the AC run. P1dB is interpolated linearly between the two levels "
        "whose compression brackets 1 dB.",
        "",
        *p1db_lines(p1db),
        "",
        "## Desensitisation",
        "",
        "A -60 dBm tone at 2.44 GHz with two blockers at 2.35 and 2.55 GHz (`benches/desense.sp`). "
        "The figure is the fall of the weak tone's gain against the small-signal gain of the AC run. "
        "The floor is the fit's residual at 2.45 GHz, where no product falls, against the weak tone. "
        "The small-signal gain at the blockers' frequencies is given below it.",
        "",
        *desense_lines(desense),
    ]
    return lines


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m review.large", description="Run the large-signal record.")
    top.add_argument("--out", default=str(RECORD), help="record to write (default %(default)s)")
    top.add_argument("--reuse", action="store_true", help="write the record from the last runs without simulating")
    top.add_argument("--plot", default=str(PLOT), help="plot of IIP3 and compression against level (default %(default)s)")
    options = top.parse_args(argv)
    start = time.monotonic()
    try:
        lines = record(options.reuse, ROOT / options.plot)
    except (ReviewError, MeasError) as error:
        print(f"review large: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(ROOT / options.out).write_text(text)
    progress(f"review large: {time.monotonic() - start:.0f} s, record in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
