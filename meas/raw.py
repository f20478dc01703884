"""Reading and writing ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    """A raw file that can't be read, or a vector that it doesn't hold."""


@dataclass
class Plot:
    title: str
    plotname: str
    complex: bool
    names: list
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __len__(self):
        return len(self.scale)

    def vector(self, name):
        """Look a vector up by name, case-insensitively; v(x) and x are the same node."""
        wanted = canonical(name)
        for stored in self.names:
            if canonical(stored) == wanted:
                return self.vectors[stored]
        raise RawFileError(
            f"vector {name!r} not found in plot {self.plotname!r}; "
            f"it holds {', '.join(self.names)}"
        )


def canonical(name):
    """Vector name in lower case, without the v(...) around a node voltage."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        name = name[2:-1]
    return name


def read_raw(path):
    """Read the first plot of a raw file."""
    return read_plots(path)[0]


def read_plots(path):
    """Read every plot of a raw file, in file order."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from error

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def _read_line(content, position, path):
    if position >= len(content):
        raise RawFileError(f"{path}: file ends early")
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    line = content[position:end].decode("utf-8", errors="replace")
    return line.rstrip("\r"), end + 1


def _read_plot(content, position, path):
    header = {}
    names = []

    # header lines up to Variables
    while True:
        line, position = _read_line(content, position, path)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: bad variable or point count")
    flags = header["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")

    # variable table
    for index in range(count):
        line, position = _read_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names")

    line, position = _read_line(content, position, path)
    kind = line.strip().lower()
    if kind == "binary:":
        data, position = _read_binary(content, position, count, points, is_complex, path)
    elif kind == "values:":
        data, position = _read_ascii(content, position, count, points, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected Binary: or Values:, found {line!r}")

    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds values that are not finite")

    plot = Plot(
        title=header.get("title", ""),
        plotname=header["plotname"],
        complex=is_complex,
        names=names,
    )
    for index, name in enumerate(names):
        plot.vectors[name] = data[:, index]
    if is_complex:
        plot.vectors[names[0]] = data[:, 0].real
    return plot, position


def _read_binary(content, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(content) - position < size:
        raise RawFileError(
            f"{path}: binary data truncated ({len(content) - position} of {size} bytes)"
        )
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


def _read_ascii(content, position, count, points, is_complex, path):
    dtype = complex if is_complex else float
    data = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            line, position = _skip_blank(content, position, path, point)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad point line {line!r} at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: bad value line {line!r} at point {point}")
                text = fields[0]
            data[point, index] = _parse_value(text, is_complex, path, point)
    return data, position


def _skip_blank(content, position, path, point):
    while True:
        if position >= len(content):
            raise RawFileError(f"{path}: ASCII data truncated at point {point}")
        line, position = _read_line(content, position, path)
        if line.strip():
            return line, position


def _parse_value(text, is_complex, path, point):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: bad number {text!r} at point {point}") from error


def write_raw(path, plotname, names, vectors, title="", binary=True):
    """Write one plot the way ngspice's write command does; the first name is the scale."""
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise ValueError("vectors differ in length")
    is_complex = any(np.iscomplexobj(column) for column in columns)
    kinds = {"time": "time", "frequency": "frequency"}

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    text = "\n".join(lines) + "\n"

    dtype = complex if is_complex else float
    data = np.column_stack([column.astype(dtype) for column in columns])
    with open(path, "wb") as stream:
        stream.write(text.encode("ascii"))
        if binary:
            if is_complex:
                pairs = np.empty((points, len(names), 2))
                pairs[..., 0] = data.real
                pairs[..., 1] = data.imag
                stream.write(pairs.astype("<f8").tobytes())
            else:
                stream.write(data.astype("<f8").tobytes())
            return
        for point in range(points):
            for index in range(len(names)):
                value = data[point, index]
                if is_complex:
                    number = f"{value.real:.15e},{value.imag:.15e}"
                else:
                    number = f"{value:.15e}"
                prefix = f" {point}" if index == 0 else ""
                stream.write(f"{prefix}\t{number}\n".encode("ascii"))
            stream.write(b"\n")
