"""Reader for ngspice raw files, binary and ASCII."""

from __future__ import annotations

import os
import re

import numpy as np

__all__ = ["RawFileError", "RawData", "read_raw"]


class RawFileError(ValueError):
    """A raw file cannot be read in full, or holds no vector of the name asked for."""


class RawData(dict):
    """The vectors of one plot, by lower-case name, as NumPy arrays.

    `path` and `plotname` say where the vectors came from. Asking for a name
    that the plot does not hold raises RawFileError; names are matched
    without regard to case.
    """

    def __init__(self, path: str, plotname: str, vectors: dict[str, np.ndarray]):
        super().__init__(vectors)
        self.path = path
        self.plotname = plotname

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() != name and name.lower() in self:
            return self[name.lower()]
        raise RawFileError(
            f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
            f"(it has {', '.join(self)})"
        )


# Header keys that ngspice writes, in lower case.
_KEYS = {
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables", "binary", "values",
}
_ONCE = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions"}
_NEEDED = ("plotname", "flags", "no. variables", "no. points")
# Options that may follow the type on a variable line.
_VARIABLE_OPTIONS = {"min", "max", "color", "grid", "plot", "scale"}

_NUMBER = re.compile(rb"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(rb"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
_COUNT = re.compile(r"\d+")


def read_raw(path: str | os.PathLike, plot: str | None = None) -> RawData:
    """Read an ngspice raw file and return the vectors of one plot.

    The file is checked in full. Without `plot` the last plot in the file is
    returned; with it, the last plot of that name (for example "Transient
    Analysis" or "AC Analysis", without regard to case).
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror or error})") from error
    plots = _Reader(path, data).plots()
    if plot is None:
        name, vectors = plots[-1]
    else:
        chosen = [item for item in plots if item[0].lower() == plot.lower()]
        if not chosen:
            names = ", ".join(f"'{item[0]}'" for item in plots)
            raise RawFileError(f"{path}: no plot named '{plot}' (the file holds {names})")
        name, vectors = chosen[-1]
    return RawData(path, name, vectors)


class _Reader:
    """One pass over the bytes of a raw file; every fault raises RawFileError."""

    def __init__(self, path: str, data: bytes):
        self.path = path
        self.data = data
        self.pos = 0
        # Where the first binary data start; beyond them a line count means nothing.
        self.binary_from: int | None = None

    def fail(self, what: str, at: int | None = None):
        where = ""
        if at is not None and self.binary_from is not None and at >= self.binary_from:
            where = f", byte {at}"
        elif at is not None:
            line = self.data.count(b"\n", 0, at) + 1
            where = f", line {line}"
        raise RawFileError(f"{self.path}{where}: {what}")

    def plots(self) -> list[tuple[str, dict[str, np.ndarray]]]:
        if not self.data.strip():
            self.fail("the file is empty")
        plots = []
        while True:
            self.skip_space()
            if self.pos >= len(self.data):
                return plots
            if plots and not self.at_header():
                name = plots[-1][0]
                self.fail(
                    f"unexpected content after the data of plot {len(plots)} ('{name}'): "
                    "more data than 'No. Points:' gives, or a garbled header",
                    self.pos,
                )
            plots.append(self.plot(len(plots) + 1))

    def skip_space(self):
        while self.pos < len(self.data) and self.data[self.pos] in b" \t\r\n":
            self.pos += 1

    def at_header(self) -> bool:
        end = self.data.find(b"\n", self.pos, self.pos + 200)
        if end < 0:
            return False
        key, colon, _ = self.data[self.pos:end].decode("latin-1").partition(":")
        return bool(colon) and key.strip().lower() in _KEYS

    def line(self, what: str) -> tuple[bytes, int]:
        """Return the next line without its newline, and where it starts."""
        start = self.pos
        end = self.data.find(b"\n", start)
        if end < 0:
            if start >= len(self.data):
                self.fail(f"cut off: the file ends before {what}")
            self.fail(f"cut off: the file ends in the middle of a line, in {what}", start)
        self.pos = end + 1
        return self.data[start:end].rstrip(b"\r"), start

    # Header

    def plot(self, number: int) -> tuple[str, dict[str, np.ndarray]]:
        fields: dict[str, str] = {}
        variables: list[tuple[str, str]] | None = None
        while True:
            raw, at = self.line(f"the header of plot {number}")
            text = raw.decode("latin-1")
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not colon or key not in _KEYS:
                self.fail(f"garbled header line in plot {number}: {text[:60]!r}", at)
            value = value.strip()
            if key in ("command", "option"):
                continue
            if key in _ONCE:
                if key in fields:
                    self.fail(f"a second '{key.title()}:' line in the header of plot {number}", at)
                fields[key] = value
                continue
            missing = [name.title() + ":" for name in _NEEDED if name not in fields]
            if key == "variables":
                if variables is not None:
                    self.fail(f"a second 'Variables:' section in plot {number}", at)
                if missing:
                    self.fail(f"'Variables:' comes before the header line(s) {missing} in plot {number}", at)
                if value:
                    self.fail(f"garbled 'Variables:' line in plot {number}: {text[:60]!r}", at)
                count = self.count(fields, "no. variables", number, at)
                variables = [self.variable(index, number) for index in range(count)]
                continue
            # key is "binary" or "values": the data follow.
            if missing:
                self.fail(f"plot {number} has no header line(s) {missing} before its data", at)
            if variables is None:
                self.fail(f"plot {number} ('{fields['plotname']}') has no 'Variables:' section", at)
            if value:
                self.fail(f"garbled '{key.title()}:' line in plot {number}: {text[:60]!r}", at)
            break

        name = fields["plotname"]
        complex_data = self.flags(fields["flags"], number)
        points = self.count(fields, "no. points", number, at)
        if "dimensions" in fields:
            self.dimensions(fields["dimensions"], points, number)
        label = f"plot {number} ('{name}')"
        if key == "binary":
            table = self.binary(len(variables), points, complex_data, label)
        else:
            table = self.ascii(len(variables), points, complex_data, label)

        vectors: dict[str, np.ndarray] = {}
        for column, (vector, kind) in enumerate(variables):
            values = np.array(table[:, column])
            if complex_data and kind == "frequency":
                if np.any(values.imag != 0):
                    self.fail(f"{label}: the frequency vector '{vector}' has a non-zero imaginary part")
                values = np.array(values.real)
            vectors[vector] = values
        return name, vectors

    def count(self, fields: dict[str, str], key: str, number: int, at: int) -> int:
        text = fields[key]
        if not _COUNT.fullmatch(text) or int(text) < 1:
            self.fail(f"'{key.title()}:' in plot {number} is {text!r}, not a whole number of at least 1", at)
        return int(text)

    def flags(self, text: str, number: int) -> bool:
        words = text.lower().split()
        unknown = [word for word in words if word not in ("real", "complex", "padded")]
        if unknown:
            self.fail(f"unknown flag(s) {unknown} in 'Flags: {text}' of plot {number}")
        kinds = [word for word in words if word in ("real", "complex")]
        if len(kinds) != 1:
            self.fail(f"'Flags: {text}' of plot {number} must say exactly one of real or complex")
        return kinds[0] == "complex"

    def dimensions(self, text: str, points: int, number: int):
        sizes = [part.strip() for part in text.split(",")]
        if not all(_COUNT.fullmatch(size) for size in sizes):
            self.fail(f"garbled 'Dimensions: {text}' in plot {number}")
        if int(np.prod([int(size) for size in sizes])) != points:
            self.fail(f"'Dimensions: {text}' in plot {number} does not match {points} points")

    def variable(self, index: int, number: int) -> tuple[str, str]:
        raw, at = self.line(f"the 'Variables:' section of plot {number}")
        words = raw.decode("latin-1").split()
        if len(words) < 3 or words[0] != str(index):
            self.fail(
                f"variable {index} of plot {number}: expected index, name and type, "
                f"found {raw.decode('latin-1')[:60]!r}",
                at,
            )
        name, kind = words[1].lower(), words[2].lower()
        for option in words[3:]:
            key, equals, _ = option.partition("=")
            if key.lower() == "dims":
                self.fail(f"vector '{name}' of plot {number} is shorter than the plot ({option}); not supported", at)
            if not equals or key.lower() not in _VARIABLE_OPTIONS:
                self.fail(f"garbled option {option!r} on variable '{name}' of plot {number}", at)
        return name, kind

    # Data

    def binary(self, width: int, points: int, complex_data: bool, label: str) -> np.ndarray:
        parts = 2 if complex_data else 1
        size = 8 * parts * width
        if self.binary_from is None:
            self.binary_from = self.pos
        have = len(self.data) - self.pos
        if have < size * points:
            self.fail(
                f"{label}: binary data cut off: {have} bytes hold {have // size} whole points "
                f"of the {points} that 'No. Points:' gives"
                + ("" if have % size == 0 else ", and the last point is cut off"),
                self.pos,
            )
        values = np.frombuffer(self.data, dtype="<f8", count=points * width * parts, offset=self.pos)
        self.pos += size * points
        values = values.reshape(points, width, parts)
        bad = np.argwhere(~np.isfinite(values))
        if len(bad):
            self.fail(f"{label}: non-finite value at point {bad[0][0]}, variable {bad[0][1]}")
        if complex_data:
            return values[:, :, 0] + 1j * values[:, :, 1]
        return values[:, :, 0]

    def ascii(self, width: int, points: int, complex_data: bool, label: str) -> np.ndarray:
        table = np.empty((points, width), dtype=complex if complex_data else float)
        for point in range(points):
            for column in range(width):
                while self.pos < len(self.data) and self.data[self.pos] in b" \t\r\n":
                    self.pos += 1
                where = f"point {point} of the {points} that 'No. Points:' gives, variable {column}"
                raw, at = self.line(f"{where}, of {label}")
                words = raw.split()
                if column == 0:
                    if len(words) != 2 or words[0] != str(point).encode():
                        self.fail(
                            f"{label}: expected the index {point} and a value, "
                            f"found {raw.decode('latin-1')[:60]!r}",
                            at,
                        )
                    word = words[1]
                elif len(words) != 1:
                    self.fail(f"{label}, {where}: expected one value, found {raw.decode('latin-1')[:60]!r}", at)
                else:
                    word = words[0]
                table[point, column] = self.number(word, complex_data, f"{label}, {where}", at)
        return table

    def number(self, word: bytes, complex_data: bool, where: str, at: int) -> float | complex:
        parts = word.split(b",")
        if len(parts) != (2 if complex_data else 1):
            kind = "a real,imaginary pair" if complex_data else "one real value"
            self.fail(f"{where}: expected {kind}, found {word.decode('latin-1')[:60]!r}", at)
        values = []
        for part in parts:
            if _NOT_FINITE.fullmatch(part):
                self.fail(f"{where}: non-finite value {part.decode('latin-1')!r}", at)
            if not _NUMBER.fullmatch(part):
                self.fail(f"{where}: non-numeric value {part.decode('latin-1')[:60]!r}", at)
            value = float(part)
            if not np.isfinite(value):
                self.fail(f"{where}: non-finite value {part.decode('latin-1')!r}", at)
            values.append(value)
        return complex(values[0], values[1]) if complex_data else values[0]
