# ngspice raw file reader

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option")
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
FLAGS = ("real", "complex", "padded", "unpadded")
VARIABLE_OPTIONS = ("min", "max", "color", "grid", "plot", "dims", "scale")
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)", re.IGNORECASE)


@dataclass(frozen=True)
class Plot:
    title: str
    date: str
    name: str
    flags: tuple
    variables: tuple
    types: tuple
    arrays: tuple

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.arrays[0].real if self.is_complex else self.arrays[0]

    def __getitem__(self, name):
        wanted = name.lower()
        for variable, array in zip(self.variables, self.arrays):
            if variable.lower() == wanted:
                return array
        raise KeyError(f"plot '{self.name}' has no vector '{name}' (it has {', '.join(self.variables)})")

    def trace(self, name):
        return self.scale, self[name]


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    reader = _Reader(path, data)
    plots = []
    while not reader.at_end():
        plots.append(reader.plot(len(plots) + 1))
    return plots


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0

    def at_end(self):
        while self.data.startswith(b"\n", self.position):
            self.position += 1
        return self.position >= len(self.data)

    def line(self, where, truncated=None):
        end = self.data.find(b"\n", self.position)
        if end < 0:
            raise RawFileError(truncated or f"{where}: truncated, the file ends inside a line")
        raw = self.data[self.position:end]
        self.position = end + 1
        try:
            return raw.decode("utf-8")
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: garbled line {raw[:40]!r}") from None

    def plot(self, number):
        where = f"{self.path}: plot {number}"
        fields = self.header(where)

        # check counts and flags
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except ValueError:
            raise RawFileError(f"{where}: garbled counts in the header") from None
        if count < 1 or points < 0:
            raise RawFileError(f"{where}: {count} variables and {points} points make no plot")
        flags = tuple(fields["flags"].lower().split())
        if any(flag not in FLAGS for flag in flags) or ("real" in flags) == ("complex" in flags):
            raise RawFileError(f"{where}: garbled flags '{fields['flags']}'")
        if "unpadded" in flags:
            raise RawFileError(f"{where}: unpadded raw files are not supported")
        where = f"{where} ('{fields['plotname']}')"

        variables, types = self.variable_list(where, count)
        marker = self.line(where).strip().lower()
        if marker not in ("binary:", "values:"):
            tokens = marker.split()
            if tokens and tokens[0] == str(count):
                raise RawFileError(f"{where}: the header declares {count} variables but lists more")
            raise RawFileError(f"{where}: garbled line '{marker[:40]}' where 'Binary:' or 'Values:' belongs")

        complex_data = "complex" in flags
        if marker == "binary:":
            arrays = self.binary_values(where, count, points, complex_data)
        else:
            arrays = self.ascii_values(where, count, points, complex_data)
        return Plot(fields["title"], fields.get("date", ""), fields["plotname"], flags,
                    tuple(variables), tuple(types), tuple(arrays))

    def header(self, where):
        fields = {}
        first = True
        while True:
            line = self.line(where)
            key, colon, value = line.partition(":")
            key = key.strip().lower()
            if first and key != "title":
                raise RawFileError(f"{where}: garbled header, '{line[:40]}' where 'Title:' belongs")
            first = False
            if not colon:
                raise RawFileError(f"{where}: garbled header line '{line[:40]}'")
            if key == "variables":
                if value.strip():
                    raise RawFileError(f"{where}: garbled header line '{line[:40]}'")
                break
            if key not in HEADER_KEYS:
                raise RawFileError(f"{where}: garbled header line '{line[:40]}'")
            if key in ("command", "option"):
                continue
            if key in fields:
                raise RawFileError(f"{where}: garbled header, '{key}' appears twice")
            fields[key] = value.strip()

        missing = [key for key in REQUIRED_KEYS if key not in fields]
        if missing:
            raise RawFileError(f"{where}: garbled header, no {', '.join(missing)}")
        return fields

    def variable_list(self, where, count):
        variables = []
        types = []
        for index in range(count):
            line = self.line(where)
            if line.strip().lower() in ("binary:", "values:"):
                raise RawFileError(f"{where}: the header declares {count} variables but lists {index}")
            tokens = line.split()
            if len(tokens) < 3 or tokens[0] != str(index):
                raise RawFileError(f"{where}: garbled variable line '{line[:40]}'")
            for option in tokens[3:]:
                name, equals, _ = option.partition("=")
                if not equals or name.lower() not in VARIABLE_OPTIONS:
                    raise RawFileError(f"{where}: garbled variable line '{line[:40]}'")
            variables.append(tokens[1])
            types.append(tokens[2])
        return variables, types

    def binary_values(self, where, count, points, complex_data):
        width = 16 if complex_data else 8
        point_size = count * width
        available = len(self.data) - self.position
        if available < points * point_size:
            whole, rest = divmod(available, point_size)
            partial = " and part of another" if rest else ""
            raise RawFileError(f"{where}: truncated, {whole} of {points} points{partial}")

        # read doubles in little-endian order, which ngspice writes on every host in use
        block = np.frombuffer(self.data, dtype="<f8", count=points * point_size // 8, offset=self.position)
        self.position += points * point_size
        if complex_data:
            block = block.reshape(points, count, 2)
            return [block[:, index, 0] + 1j * block[:, index, 1] for index in range(count)]
        block = block.reshape(points, count)
        return [block[:, index].copy() for index in range(count)]

    def ascii_values(self, where, count, points, complex_data):
        values = np.zeros((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            truncated = f"{where}: truncated, {point} of {points} points"

            # find the point index line
            while True:
                line = self.line(where, truncated)
                if line.strip():
                    break
            tokens = line.split()
            if tokens[0].lower() == "title:":
                raise RawFileError(truncated)
            if len(tokens) != 2 or tokens[0] != str(point):
                raise RawFileError(f"{where}: garbled line '{line[:40]}' where point {point} begins")
            values[point, 0] = self.number(where, tokens[1], complex_data)

            # read the other variables
            for index in range(1, count):
                line = self.line(where, f"{truncated} and part of another")
                tokens = line.split()
                if len(tokens) != 1:
                    raise RawFileError(f"{where}: garbled value line '{line[:40]}' in point {point}")
                values[point, index] = self.number(where, tokens[0], complex_data)
        return [values[:, index].copy() for index in range(count)]

    @staticmethod
    def number(where, text, complex_data):
        parts = text.split(",")
        if len(parts) != (2 if complex_data else 1) or not all(NUMBER.fullmatch(part) for part in parts):
            raise RawFileError(f"{where}: garbled value '{text[:40]}'")
        if complex_data:
            return complex(float(parts[0]), float(parts[1]))
        return float(parts[0])
