"""ngspice raw files."""

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, unreadable or inconsistent."""

    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = str(path)
        self.fault = fault


@dataclass
class Plot:
    """One plot of a raw file, with one row of values per vector."""

    title: str
    date: str
    plotname: str
    flags: list
    names: list
    kinds: list
    values: np.ndarray
    _index: dict = field(init=False, repr=False)

    def __post_init__(self):
        self._index = {}
        for position, name in enumerate(self.names):
            self._index.setdefault(name.lower(), position)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return self.values.shape[1]

    @property
    def scale(self):
        return self.values[0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        try:
            return self.values[self._index[name.lower()]]
        except KeyError:
            raise KeyError(f"no vector {name} in plot '{self.plotname}'") from None


HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
HEADER_START = re.compile(rb"[A-Za-z][A-Za-z. ]*:")
NEXT_HEADER = re.compile(rb"^[A-Za-z][A-Za-z. ]*:", re.MULTILINE)
SPACE = re.compile(rb"\s*")


def _count(path, header, key, plot_number):
    text = header.get(key)
    if text is None:
        raise RawFileError(path, f"plot {plot_number} has no '{key}:' line")
    try:
        number = int(text)
    except ValueError:
        raise RawFileError(path, f"plot {plot_number} has a bad count in '{key}: {text}'") from None
    if number < 0:
        raise RawFileError(path, f"plot {plot_number} has a negative count in '{key}: {text}'")
    return number


def _read_header(path, data, position, plot_number):
    header = {}
    variables = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, f"plot {plot_number} header ends without a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        # Collect variable lines
        if variables is not None and line[:1] in (" ", "\t") and line.strip():
            variables.append(line.split())
            continue
        if not line.strip():
            continue

        match = HEADER_LINE.match(line)
        if match is None:
            number = data.count(b"\n", 0, end) + 1
            if not line.isprintable():
                fault = f"line {number} holds binary bytes where a header line belongs, so this is not a raw file"
            else:
                shown = line if len(line) <= 40 else line[:40] + "..."
                fault = f"line {number} is not a raw file header line: {shown!r}"
            raise RawFileError(path, f"plot {plot_number} {fault}")
        key, text = match.group(1).strip(), match.group(2).strip()
        if key in ("Binary", "Values"):
            return header, variables, key, position
        if key == "Variables":
            variables = [text.split()] if text else []
        else:
            header[key] = text


def _parse_variables(path, variables, count, plot_number):
    if variables is None:
        raise RawFileError(path, f"plot {plot_number} header has no Variables section")
    if count == 0 or not variables:
        raise RawFileError(path, f"plot {plot_number} header lists no variables")
    if len(variables) != count:
        raise RawFileError(
            path, f"plot {plot_number} lists {len(variables)} variables but No. Variables says {count}"
        )
    names = []
    kinds = []
    for expected, fields in enumerate(variables):
        if len(fields) < 3 or fields[0] != str(expected):
            raise RawFileError(path, f"plot {plot_number} has a bad variable line: {' '.join(fields)!r}")
        names.append(fields[1])
        kinds.append(fields[2])
    return names, kinds


def _read_binary(path, data, position, variables, points, is_complex, plot_number):
    width = 16 if is_complex else 8
    size = variables * points * width
    available = len(data) - position
    if available < size:
        raise RawFileError(
            path,
            f"plot {plot_number} is truncated: the header gives {points} points of {variables} vectors "
            f"({size} bytes), but only {available} bytes follow",
        )
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    values = raw.reshape(points, variables).T.copy()
    return values, position + size


def _read_ascii(path, data, position, variables, points, is_complex, plot_number):
    match = NEXT_HEADER.search(data, position)
    end = match.start() if match else len(data)
    text = data[position:end].decode("latin-1")
    if is_complex:
        text = text.replace(",", " ")
    tokens = text.split()
    per_point = 1 + variables * (2 if is_complex else 1)
    expected = points * per_point
    if len(tokens) < expected:
        raise RawFileError(
            path,
            f"plot {plot_number} is truncated: the header gives {points} points of {variables} vectors, "
            f"but only {len(tokens) // per_point} complete points follow",
        )
    if len(tokens) > expected:
        raise RawFileError(
            path, f"plot {plot_number} has more values than the {points} points its header gives"
        )
    try:
        table = np.array(tokens, dtype=float).reshape(points, per_point)
    except ValueError:
        raise RawFileError(path, f"plot {plot_number} has a value that is not a number") from None
    if points and not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(path, f"plot {plot_number} has point indices out of sequence")
    table = table[:, 1:]
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table.T.copy(), end


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "file not found") from None
    except IsADirectoryError:
        raise RawFileError(path, "is a directory, not a raw file") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    position = SPACE.match(data).end()
    if position == len(data):
        raise RawFileError(path, "file is empty")

    plots = []
    while position < len(data):
        plot_number = len(plots) + 1
        if plots and not HEADER_START.match(data, position):
            raise RawFileError(
                path,
                f"{len(data) - position} bytes after plot {len(plots)} do not start another plot, "
                "so its No. Points may be too small",
            )
        header, variables, kind, position = _read_header(path, data, position, plot_number)
        count = _count(path, header, "No. Variables", plot_number)
        points = _count(path, header, "No. Points", plot_number)
        names, kinds = _parse_variables(path, variables, count, plot_number)
        flags = header.get("Flags", "real").lower().split()
        is_complex = "complex" in flags

        # Read the values
        reader = _read_binary if kind == "Binary" else _read_ascii
        values, position = reader(path, data, position, count, points, is_complex, plot_number)
        position = SPACE.match(data, position).end()
        plots.append(
            Plot(
                title=header.get("Title", ""),
                date=header.get("Date", ""),
                plotname=header.get("Plotname", ""),
                flags=flags,
                names=names,
                kinds=kinds,
                values=values,
            )
        )
    return plots


def _kind_of(name):
    lowered = name.lower()
    if lowered == "time":
        return "time"
    if lowered.startswith("i(") or lowered.endswith("#branch"):
        return "current"
    return "voltage"


def write_raw(path, vectors, title="measure.rawfile", plotname="Transient Analysis"):
    """Write real vectors as a binary ngspice raw file, with the first vector as the scale."""
    names = list(vectors)
    if not names:
        raise ValueError("no vectors to write")
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    points = len(columns[0])
    for name, column in zip(names, columns):
        if column.ndim != 1 or len(column) != points:
            raise ValueError(f"vector {name} does not have {points} points")

    # Write the header as ngspice does
    lines = [
        f"Title: {title}",
        f"Date: {time.strftime('%a %b %d %H:%M:%S  %Y')}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{_kind_of(name)}" for index, name in enumerate(names)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    body = np.column_stack(columns).astype("<f8").tobytes()
    Path(path).write_bytes(header + body)
