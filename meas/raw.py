"""ngspice raw files"""

from dataclasses import dataclass, field

import numpy as np

from meas import MeasError


class RawError(MeasError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def names(self):
        return list(self.vectors)

    def vector(self, name):
        key = name.lower()
        if key in self.vectors:
            return self.vectors[key]
        # ngspice can name a source current either way, depending on how it was written
        if key.startswith("i(") and key.endswith(")"):
            alias = key[2:-1] + "#branch"
            if alias in self.vectors:
                return self.vectors[alias]
        raise RawError(f"plot '{self.name}' has no vector '{name}' (has: {', '.join(self.vectors)})")

    def first(self):
        return next(iter(self.vectors.values()))

    def __len__(self):
        return len(self.first()) if self.vectors else 0


def read(path):
    """Return every plot in an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    if not data:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        # skip blank lines between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position >= len(data):
            break
        try:
            plot, position = _read_plot(data, position)
        except RawError as error:
            raise RawError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)
    return plots


def _header_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("header ends without a newline")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError("header is not text") from None
    return line, end + 1


def _read_plot(data, position):
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"unparsed header line '{line[:60]}'")
        if key == "variables":
            names = _read_variables(data, position, fields)
            for _ in names:
                _, position = _header_line(data, position)
        elif key in ("binary", "values"):
            break
        else:
            fields[key] = value.strip()

    for required in ("title", "plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawError(f"header has no '{required}' line")
    if not names:
        raise RawError("header has no variables")

    flags = fields["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawError(f"unknown flags '{fields['flags']}'")
    points = _count(fields["no. points"], "no. points")

    if key == "binary":
        columns, position = _binary_values(data, position, len(names), points, is_complex)
    else:
        columns, position = _ascii_values(data, position, len(names), points, is_complex)

    plot = Plot(title=fields["title"], name=fields["plotname"], complex=is_complex)
    for name, column in zip(names, columns):
        if name in plot.vectors:
            raise RawError(f"vector '{name}' appears twice")
        plot.vectors[name] = column
    return plot, position


def _count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"'{what}' is not a number: '{text}'") from None
    if value < 0:
        raise RawError(f"'{what}' is negative")
    return value


def _read_variables(data, position, fields):
    count = _count(fields.get("no. variables", ""), "no. variables")
    if count < 1:
        raise RawError("no. variables is zero")
    names = []
    for index in range(count):
        line, position = _header_line(data, position)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"bad variable line '{line[:60]}'")
        names.append(parts[1].lower())
    return names


def _binary_values(data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - position < size:
        raise RawError(f"binary data holds {len(data) - position} bytes, header needs {size} "
                       f"({points} points of {count} variables)")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, count)
    position += size

    # check that any next plot starts right after the data
    rest = data[position:].lstrip(b"\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawError("unexpected bytes after the binary data")
    return [table[:, column].copy() for column in range(count)], position


def _ascii_values(data, position, count, points, is_complex):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(count):
            line, position = _value_line(data, position, point, column)
            parts = line.split()
            if column == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawError(f"point {point}: bad line '{line[:60]}'")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"point {point}: bad line '{line[:60]}'")
                text = parts[0]
            table[point, column] = _number(text, is_complex, point)
    return [table[:, column].copy() for column in range(count)], position


def _value_line(data, position, point, column):
    while True:
        if position >= len(data):
            raise RawError(f"data ends at point {point} of the header's count")
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"data ends inside point {point}")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line:
            break
        # allow blank lines only between points
        if column != 0:
            raise RawError(f"point {point}: blank line inside a point")
    if line.startswith("Title:"):
        raise RawError(f"data ends at point {point} of the header's count")
    return line, position


def _number(text, is_complex, point):
    try:
        if is_complex:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"point {point}: unparsed value '{text}'") from None


def write(path, plots, binary=True):
    """Write plots in the ngspice raw format."""
    with open(path, "wb") as handle:
        for plot in plots:
            names = list(plot.vectors)
            points = len(plot.vectors[names[0]])
            lines = [
                f"Title: {plot.title}",
                "Date: -",
                f"Plotname: {plot.name}",
                f"Flags: {'complex' if plot.complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            lines += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
            lines.append("Binary:" if binary else "Values:")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))

            dtype = complex if plot.complex else float
            table = np.column_stack([np.asarray(plot.vectors[name], dtype=dtype) for name in names])
            if binary:
                if plot.complex:
                    table = np.stack([table.real, table.imag], axis=-1).reshape(points, -1)
                handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
            else:
                text = []
                for point, row in enumerate(table):
                    for column, value in enumerate(row):
                        if plot.complex:
                            cell = f"{value.real:.15e},{value.imag:.15e}"
                        else:
                            cell = f"{value:.15e}"
                        text.append(f" {point}\t{cell}" if column == 0 else f"\t{cell}")
                    text.append("")
                handle.write(("\n".join(text) + "\n").encode("ascii"))


def _kind(name):
    if name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") else "voltage"


def find_plot(plots, kind, vectors, path="raw file"):
    """Return the one plot whose name starts with kind and that holds every vector."""
    matches = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
    if not matches:
        found = ", ".join(sorted({plot.name for plot in plots})) or "none"
        raise RawError(f"{path}: no '{kind}' plot (plots: {found})")
    holding = []
    for plot in matches:
        try:
            for name in vectors:
                plot.vector(name)
        except RawError:
            continue
        holding.append(plot)
    if not holding:
        try:
            for name in vectors:
                matches[0].vector(name)
        except RawError as error:
            raise RawError(f"{path}: {error}") from None
    if len(holding) > 1:
        raise RawError(f"{path}: {len(holding)} '{kind}' plots hold {', '.join(vectors)}, "
                       "cannot tell which run is current")
    plot = holding[0]
    if len(plot) == 0:
        raise RawError(f"{path}: plot '{plot.name}' has no points")
    return plot
