"""Progress and plain-text tables"""

import sys

from meas import MeasError


def reporter(label=None):
    """A progress printer whose lines go to stderr, each led by the label."""
    def progress(text):
        print(f"{label}: {text}" if label else text, file=sys.stderr, flush=True)
    return progress


def columns(headers, rows):
    """Lines of a table whose cells are left-aligned under a dashed rule."""
    if any(len(row) != len(headers) for row in rows):
        raise MeasError(f"a table row does not have the {len(headers)} cells of its header")
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines
