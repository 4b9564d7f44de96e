"""IIP3 against supply"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from meas.text import columns, reporter

CONFIG = "signoff/alolin.toml"
PROCESS_CORNERS = ("tt", "ss_cold", "ff_cold")
SUPPLIES = (1.62, 1.8, 1.98)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


progress = reporter("supply")


def simulate(bench, corners, at, out, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(out), "-j", str(cores)]
    for setting in at:
        command += ["--at", setting]
    progress(" ".join(command))
    done = subprocess.run(command, text=True, capture_output=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        progress(f"signoff sim exited {done.returncode}; see {out}/{bench}.log")


# read the figures of one run folder, post before deck

def figures(folder):
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return values


def need(folder, values, name):
    if name not in values:
        raise SystemExit(f"supply: error: {folder} has no figure {name}")
    return values[name]


def supply_table(out):
    rows = []
    for corner in PROCESS_CORNERS:
        cells = [corner]
        for vdd in SUPPLIES:
            folder = Path(out) / "spec" / "iip3" / f"{corner}_temp_27.0_vdd_{vdd}"
            cells.append(f"{need(folder, figures(folder), 'iip3_dbm'):+.2f}")
        rows.append(cells)
    return (["IIP3 (dBm) at the held code of each process, 27 C, against supply (extracted core as configured)", ""]
            + columns(["Process corner"] + [f"{vdd:.2f} V" for vdd in SUPPLIES], rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m review.supply")
    parser.add_argument("--out", default="build/review/supply")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    options = parser.parse_args(argv)

    if not options.reuse:
        simulate("iip3", PROCESS_CORNERS, ["temp=27", "vdd=" + ",".join(map(str, SUPPLIES))], options.out, options.cores)
    text = "\n".join(supply_table(options.out)) + "\n"
    print(text, end="")
    table = Path("build/review/supply.txt")
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
