"""ngspice raw files, binary or ASCII."""

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Return the plots of a raw file as a list of {name: array} dicts, in file order."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error
    if not data:
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def last_plot(path, plotname="transient"):
    """The last plot whose name contains plotname (case-insensitive)."""
    chosen = [p for p in read(path) if plotname.lower() in p["__plotname__"].lower()]
    if not chosen:
        raise RawFileError(f"{path} holds no {plotname} plot")
    return chosen[-1]


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends early")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                line, position = _header_line(data, position, path)
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawFileError(f"{path}: bad variable line {line!r}")
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not _:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        fields[key] = value.strip()

    variables = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
    flags = fields.get("flags", "real").lower()
    width = 2 if "complex" in flags else 1

    if key == "binary":
        size = points * variables * width * 8
        block = data[position:position + size]
        if len(block) != size:
            raise RawFileError(f"{path}: {len(block)} of {size} data bytes")
        values = np.frombuffer(block, dtype="<f8").reshape(points, variables * width)
        position += size
    else:
        values = np.empty((points, variables * width))
        for row in range(points):
            for column in range(variables):
                line, position = _header_line(data, position, path)
                while not line.strip():
                    line, position = _header_line(data, position, path)
                parts = line.split()
                if column == 0:
                    if len(parts) != 2 or int(parts[0]) != row:
                        raise RawFileError(f"{path}: bad data line {line!r}")
                    parts = parts[1:]
                text = parts[0] if parts else ""
                try:
                    numbers = [float(v) for v in text.split(",")]
                except ValueError as error:
                    raise RawFileError(f"{path}: bad value {text!r}") from error
                if len(numbers) != width:
                    raise RawFileError(f"{path}: bad value {text!r}")
                values[row, column * width:(column + 1) * width] = numbers

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds a value that is not finite")
    plot = {"__plotname__": fields.get("plotname", "")}
    for index, name in enumerate(names):
        if width == 2:
            plot[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            plot[name] = values[:, index].copy()
    return plot, position


def _count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a valid '{key}'") from error
