"""Post runner"""

import math
import os
import sys
from pathlib import Path

from meas import MeasError, raw


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load_plot(name, kind, vectors):
    path = os.path.join(signoff_dir(), name)
    if not os.path.isfile(path):
        raise MeasError(f"{path} does not exist")
    return raw.find_plot(raw.read(path), kind, vectors, path)


def one_line(error):
    return " ".join(str(error).split())


def report(label, compute):
    """Print the figures of one post, or one error line and no figure at all."""
    try:
        figures = compute()
        # print nothing unless every figure is a finite number
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is not finite ({value})")
    except MeasError as error:
        print(f"meas {label}: error: {one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"meas {label}: failed: {type(error).__name__}: {one_line(error)}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def add_tone_options(parser, f1, f2, p_in):
    parser.add_argument("--p-in", type=float, default=p_in, metavar="DBM",
                        help="available power of each tone (default %(default)g)")
    parser.add_argument("--f1", type=float, default=f1, help="lower tone in Hz (default %(default)g)")
    parser.add_argument("--f2", type=float, default=f2, help="upper tone in Hz (default %(default)g)")


def table(label, compute, out=None):
    """Print the lines of a table, also into out, or one error line and no table."""
    if out:
        Path(out).unlink(missing_ok=True)
    try:
        lines = compute()
    except MeasError as error:
        print(f"meas {label}: error: {one_line(error)}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return 0
