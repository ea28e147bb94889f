"""Reader for ngspice raw files, binary or ASCII, one or more plots a file."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    date: str
    plotname: str
    flags: str
    variables: list[tuple[str, str]]
    points: int
    data: dict[str, numpy.ndarray] = field(default_factory=dict)


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not blob.strip():
        raise RawError(f"{path}: empty raw file")

    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(path, blob, offset, len(plots) + 1)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
            offset += 1
    return plots


def _read_line(blob: bytes, offset: int) -> tuple[str, int]:
    end = blob.find(b"\n", offset)
    if end < 0:
        end = len(blob)
    line = blob[offset:end].decode("utf-8", errors="replace").rstrip("\r")
    return line, end + 1


def _read_plot(path: Path, blob: bytes, offset: int, number: int) -> tuple[Plot, int]:
    where = f"{path}: plot {number}"
    header: dict[str, str] = {}
    variables: list[tuple[str, str]] = []
    in_variables = False

    # header lines up to Binary: or Values:
    while True:
        if offset >= len(blob):
            raise RawError(f"{where}: header ends without a 'Binary:' or 'Values:' line")
        line, offset = _read_line(blob, offset)
        if not line.strip():
            continue
        if in_variables and line[:1] in (" ", "\t"):
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{where}: garbled variable line {line.strip()!r}")
            variables.append((fields[1].lower(), fields[2]))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{where}: expected a header line, found {line.strip()[:60]!r}")
        key = key.strip().lower()
        in_variables = False
        if key == "variables":
            in_variables = True
            if value.strip():
                raise RawError(f"{where}: unexpected text after 'Variables:'")
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    missing = [name for name in HEADER_KEYS if name not in header]
    if missing:
        raise RawError(f"{where}: missing header line(s) {', '.join(missing)}")
    count = _header_int(where, header, "no. variables")
    points = _header_int(where, header, "no. points")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{where}: complex data (Flags: {header['flags']}) is not supported, only real")
    if "real" not in flags:
        raise RawError(f"{where}: unknown data type (Flags: {header['flags']})")
    if count != len(variables):
        raise RawError(f"{where}: header says {count} variables, {len(variables)} are listed")
    names = [name for name, _ in variables]

    if key == "binary":
        size = 8 * count * points
        if offset + size > len(blob):
            raise RawError(
                f"{where}: truncated, {points} points of {count} variables need {size} bytes, "
                f"{len(blob) - offset} remain"
            )
        table = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=offset)
        offset += size
    else:
        table, offset = _read_values(where, blob, offset, count, points)

    table = table.reshape(points, count)
    data: dict[str, numpy.ndarray] = {}
    for column, name in enumerate(names):
        # ngspice repeats the scale of a plot that has none (an operating point) as its first column
        if name in data:
            if not numpy.array_equal(data[name], table[:, column], equal_nan=True):
                raise RawError(f"{where}: variable {name} is listed twice with different values")
            continue
        data[name] = table[:, column].copy()
    plot = Plot(
        title=header["title"],
        date=header["date"],
        plotname=header["plotname"],
        flags=header["flags"],
        variables=variables,
        points=points,
        data=data,
    )
    return plot, offset


def _header_int(where: str, header: dict[str, str], key: str) -> int:
    try:
        value = int(header[key])
    except ValueError:
        raise RawError(f"{where}: garbled '{key}' value {header[key]!r}") from None
    if value < 0:
        raise RawError(f"{where}: negative '{key}' value {value}")
    return value


def _read_values(where: str, blob: bytes, offset: int, count: int, points: int):
    # ASCII values: an index line holding the first variable, then one line a variable
    table = numpy.empty(count * points)
    position = 0
    for point in range(points):
        for column in range(count):
            line = ""
            while not line.strip():
                if offset >= len(blob):
                    raise RawError(f"{where}: truncated at point {point} of {points}")
                line, offset = _read_line(blob, offset)
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{where}: expected point index {point}, found {line.strip()[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{where}: point {point}: garbled value line {line.strip()[:60]!r}")
                text = fields[0]
            if "," in text:
                raise RawError(f"{where}: point {point}: complex value {text!r}, only real is supported")
            try:
                table[position] = float(text)
            except ValueError:
                raise RawError(f"{where}: point {point}: garbled number {text!r}") from None
            position += 1
    return table, offset
