"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.variables)}")
        return self.data[key]


def read_raw(path):
    """Return the plots of a raw file, in the order they were written."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_plot(path, name=None):
    """The one plot of a file, or the last one whose name starts with name."""
    plots = read_raw(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
        if not plots:
            raise RawFileError(f"{path}: no plot named {name!r}")
    return plots[-1]


# HEADER

def _read_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header cut off at byte {position}")
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: garbled header at byte {position}") from error
    return text, end + 1


def _read_plot(blob, position, path):
    header = {}
    while True:
        line, position = _read_line(blob, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        if key == "variables":
            break
        header[key] = value.strip()

    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawFileError(f"{path}: header has no {needed!r} line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: bad variable or point count")

    names = []
    for index in range(count):
        line, position = _read_line(blob, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())

    line, position = _read_line(blob, position, path)
    kind = line.strip().lower()
    complex_values = "complex" in header["flags"].lower()
    width = 2 if complex_values else 1

    if kind == "binary:":
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawFileError(f"{path}: data cut off, {len(blob) - position} of {size} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
    elif kind == "values:":
        values, position = _read_ascii(blob, position, points, count, width, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")

    plot = Plot(header.get("title", ""), header["plotname"], header["flags"], names)
    for index, name in enumerate(names):
        column = values[:, index, :]
        plot.data[name] = column[:, 0] + 1j * column[:, 1] if complex_values else column[:, 0].copy()
    if "time" in plot.data and points > 1 and np.any(np.diff(plot.data["time"]) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return plot, position


def _read_ascii(blob, position, points, count, width, path):
    values = np.empty((points, count, width))
    for point in range(points):
        for index in range(count):
            line, position = _read_line(blob, position, path)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad value line {line!r}")
                fields = fields[1:]
            try:
                numbers = [float(text) for text in fields[0].split(",")]
            except (ValueError, IndexError) as error:
                raise RawFileError(f"{path}: bad value line {line!r}") from error
            if len(numbers) != width:
                raise RawFileError(f"{path}: bad value line {line!r}")
            values[point, index, :] = numbers
    return values, position
