# ------------------------------------------------------------------------------
# raw.py
# Strict reader of ngspice raw files
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from duilex import DuilexError


class RawError(DuilexError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)
    source: str = "raw data"

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors)
            raise RawError(f"{self.source}: plot '{self.name}' has no vector {key} (it has {known})")
        return self.vectors[key]


# ------------------------------------------------------------------------------
# header

class _Cursor:
    def __init__(self, data, source):
        self.data = data
        self.pos = 0
        self.source = source

    def at_end(self):
        return self.pos >= len(self.data)

    def line(self, what):
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            raise RawError(f"{self.source}: file ends inside the {what}")
        raw = self.data[self.pos:end]
        self.pos = end + 1
        try:
            return raw.decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{self.source}: bytes that are not text in the {what}") from None


def _field(line, key, source):
    prefix = key + ":"
    if not line.startswith(prefix):
        raise RawError(f"{source}: expected '{prefix}', found '{line[:40]}'")
    return line[len(prefix):].strip()


def _count(text, key, source):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{source}: {key} is not an integer ('{text}')") from None
    if value < 1:
        raise RawError(f"{source}: {key} is {value}")
    return value


# The header of one plot, in the order ngspice 45 writes it. Command and Option
# lines may repeat and carry nothing the measurements use.
def _header(cursor):
    source = cursor.source
    title = _field(cursor.line("header"), "Title", source)
    _field(cursor.line("header"), "Date", source)

    required = ["Plotname", "Flags", "No. Variables", "No. Points"]
    found = {}
    while True:
        line = cursor.line("header")
        if line == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{source}: header line without a key: '{line[:40]}'")
        if key in ("Command", "Option"):
            continue
        if key == "Dimensions":
            raise RawError(f"{source}: multi-dimensional plots are not read")
        if key not in required:
            raise RawError(f"{source}: unknown header line '{line[:40]}'")
        if key in found or required.index(key) != len(found):
            raise RawError(f"{source}: header field '{key}' out of order or repeated")
        found[key] = value.strip()
    if len(found) != len(required):
        missing = ", ".join(key for key in required if key not in found)
        raise RawError(f"{source}: header lacks {missing}")

    flags = found["Flags"]
    if flags not in ("real", "complex"):
        raise RawError(f"{source}: unsupported flags '{flags}'")
    variables = _count(found["No. Variables"], "No. Variables", source)
    points = _count(found["No. Points"], "No. Points", source)

    names = []
    lengths = []
    for index in range(variables):
        line = cursor.line("variable list")
        tokens = line.split()
        if not line.startswith("\t") or len(tokens) < 3 or tokens[0] != str(index):
            raise RawError(f"{source}: bad variable line {index}: '{line[:60]}'")
        name = tokens[1].lower()
        if name in names:
            raise RawError(f"{source}: vector {name} listed twice")
        length = points
        for attribute in tokens[3:]:
            key, equals, value = attribute.partition("=")
            if not equals:
                raise RawError(f"{source}: bad attribute '{attribute}' of {name}")
            if key == "dims":
                # ngspice pads a shorter vector with zeros up to No. Points and
                # gives its own length here
                try:
                    length = int(value)
                except ValueError:
                    raise RawError(f"{source}: {name} has dims={value}, not one length") from None
                if not 1 <= length <= points:
                    raise RawError(f"{source}: {name} has dims={length} with {points} points")
        names.append(name)
        lengths.append(length)

    marker = cursor.line("header")
    if marker not in ("Binary:", "Values:"):
        raise RawError(f"{source}: expected 'Binary:' or 'Values:', found '{marker[:40]}'")
    return title, found["Plotname"], flags, points, names, lengths, marker == "Binary:"


# ------------------------------------------------------------------------------
# values

def _binary(cursor, points, width):
    count = points * width
    size = 8 * count
    available = len(cursor.data) - cursor.pos
    if available < size:
        raise RawError(
            f"{cursor.source}: binary data truncated ({available} of {size} bytes)")
    values = np.frombuffer(cursor.data, dtype="<f8", count=count, offset=cursor.pos)
    cursor.pos += size
    return values.reshape(points, width).copy()


def _number(text, complex_values, where):
    try:
        if complex_values:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return [float(real), float(imag)]
        return [float(text)]
    except ValueError:
        raise RawError(f"{where}: value '{text[:40]}' does not parse") from None


def _ascii(cursor, points, variables, complex_values):
    width = 2 if complex_values else 1
    table = np.empty((points, variables * width))
    for point in range(points):
        where = f"{cursor.source}: point {point}"
        line = cursor.line("values")
        tokens = line.split()
        if not line.startswith(" ") or len(tokens) != 2 or tokens[0] != str(point):
            raise RawError(f"{where}: bad first line '{line[:60]}'")
        row = _number(tokens[1], complex_values, where)
        for _ in range(variables - 1):
            line = cursor.line("values")
            if not line.startswith("\t") or len(line.split()) != 1:
                raise RawError(f"{where}: bad value line '{line[:60]}'")
            row += _number(line.strip(), complex_values, where)
        if cursor.line("values") != "":
            raise RawError(f"{where}: more values than No. Variables")
        table[point] = row
    return table


# ------------------------------------------------------------------------------
# file

def parse(data, source="raw data"):
    """Every plot in the bytes of an ngspice raw file, in file order."""
    cursor = _Cursor(data, source)
    plots = []
    if not data:
        raise RawError(f"{source}: empty file")
    while not cursor.at_end():
        if not data.startswith(b"Title:", cursor.pos):
            raise RawError(f"{source}: unexpected bytes at offset {cursor.pos}")
        title, name, flags, points, names, lengths, binary = _header(cursor)
        complex_values = flags == "complex"
        width = 2 if complex_values else 1
        if binary:
            table = _binary(cursor, points, len(names) * width)
        else:
            table = _ascii(cursor, points, len(names), complex_values)

        plot = Plot(title=title, name=name, flags=flags, source=source)
        for column, (vector, length) in enumerate(zip(names, lengths)):
            if complex_values:
                values = table[:length, 2 * column] + 1j * table[:length, 2 * column + 1]
            else:
                values = table[:length, column]
            if not np.all(np.isfinite(values)):
                raise RawError(f"{source}: vector {vector} of plot '{name}' holds NaN or inf")
            plot.vectors[vector] = values
        plots.append(plot)
    return plots


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    return parse(data, str(path))
