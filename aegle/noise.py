"""Added phase noise of the doubler, estimated from a small-signal .noise run at the operating point."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass

import numpy as np

# The ideal doubler multiplies the phase by 2, so it raises phase noise by 20 log10 2.
DOUBLER_RISE_DB = 20 * math.log10(2)


class NoiseError(ValueError):
    """A noise listing that can't be read, or a density or amplitude that makes no sense."""


def phase_noise_floor_dbc(density_v2_per_hz: float, amplitude_v: float) -> float:
    """Single-sideband phase noise floor L = S_v / A^2, in dBc/Hz.

    Additive noise of one-sided density S_v splits equally into amplitude and
    phase noise. Its phase half, S_v / 2, sits in one sideband per hertz against
    the carrier's power A^2 / 2.
    """
    density = _positive(density_v2_per_hz, "noise density")
    amplitude = _positive(amplitude_v, "carrier amplitude")
    phase_part = density / 2
    carrier_power = amplitude ** 2 / 2
    return 10 * math.log10(phase_part / carrier_power)


def input_phase_noise_at_floor_dbc(floor_dbc: float) -> float:
    """Input phase noise whose ideal doubling equals the added floor, in dBc/Hz.

    An input quieter than this leaves the output dominated by what the doubler adds.
    """
    if not math.isfinite(floor_dbc):
        raise NoiseError(f"phase noise floor is {floor_dbc!r}, not a finite number")
    return floor_dbc - DOUBLER_RISE_DB


def _positive(value: float, what: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} is {value!r}; it must be a positive, finite number")
    return value


@dataclass(frozen=True)
class NoisePlot:
    """Output noise densities (V/sqrt(Hz)) of one .noise run, by vector name."""

    path: str
    frequency: np.ndarray
    vectors: dict[str, np.ndarray]

    def at(self, name: str, frequency_hz: float) -> float:
        """A vector's value at one of the run's frequencies."""
        if name not in self.vectors:
            raise NoiseError(f"{self.path}: no vector {name!r} in the noise listing")
        return float(self.vectors[name][self.point(frequency_hz)])

    def point(self, frequency_hz: float) -> int:
        matches = np.flatnonzero(np.isclose(self.frequency, frequency_hz, rtol=1e-9, atol=0))
        if len(matches) != 1:
            raise NoiseError(f"{self.path}: {frequency_hz:g} Hz is not one of the run's frequencies")
        return int(matches[0])

    @property
    def total(self) -> np.ndarray:
        if "onoise_spectrum" not in self.vectors:
            raise NoiseError(f"{self.path}: no onoise_spectrum in the noise listing")
        return self.vectors["onoise_spectrum"]

    def devices(self) -> dict[str, np.ndarray]:
        """Each noisy device's own output density, by instance name.

        ngspice lists a device's total as onoise_NAME and each of its sources
        as onoise_NAME_SOURCE, so a vector is a device's total when other vectors
        extend its name. A device with one source has no such vectors and is
        taken whole.
        """
        names = [name[len("onoise_"):] for name in self.vectors
                 if name.startswith("onoise_") and name != "onoise_spectrum"]
        totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
        found = {}
        for name in names:
            if name in totals or not any(name.startswith(total + "_") for total in totals):
                found[name] = self.vectors["onoise_" + name]

        # The devices' powers must add up to the total, or the names were split wrongly.
        power = sum((values ** 2 for values in found.values()), np.zeros_like(self.frequency))
        if not np.allclose(power, self.total ** 2, rtol=1e-6, atol=0):
            raise NoiseError(f"{self.path}: the devices' noise does not add up to onoise_spectrum")
        return found


def read_noise(path: str | os.PathLike) -> NoisePlot:
    """The noise plot of an ASCII raw file written by ngspice after .noise.

    The names of the noise sources hold spaces ("body thermal noise"), so
    fields are split at tabs alone. A name listed twice (the PSP model has two
    flicker sources) keeps its first vector.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: cannot be read ({error.strerror or error})") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip().lower() != "variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise NoiseError(f"{path}: no 'Variables:' line, so this is no ASCII raw file")
    if "noise" not in header.get("plotname", "").lower():
        raise NoiseError(f"{path}: the plot is {header.get('plotname')!r}, not a noise plot")
    if header.get("flags", "").lower() != "real":
        raise NoiseError(f"{path}: flags {header.get('flags')!r}; a noise plot is real")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: missing or garbled 'No. Variables:' or 'No. Points:'") from None

    # variable list
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip().lower() != "values:":
        raise NoiseError(f"{path}: the variable list is cut short or not followed by 'Values:'")
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first vector is {names[0]!r}, not frequency")

    # values, one line each, the first of a point led by its index
    values = np.empty((points, count))
    text = [line for line in lines[index + 1:] if line.strip()]
    if len(text) != points * count:
        raise NoiseError(f"{path}: {len(text)} value lines for {points} points of {count} vectors")
    for position, line in enumerate(text):
        point, column = divmod(position, count)
        fields = line.split()
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise NoiseError(f"{path}: garbled start of point {point}: {line!r}")
            fields = fields[1:]
        try:
            (value,) = map(float, fields)
        except ValueError:
            raise NoiseError(f"{path}: garbled value {line.strip()!r} of {names[column]!r} at point {point}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {names[column]!r} is {value!r} at point {point}; a density is finite and not negative")
        values[point, column] = value

    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        vectors.setdefault(name, values[:, column])
    return NoisePlot(path, values[:, 0], vectors)


def share_pct(plot: NoisePlot, names, frequency_hz: float) -> float:
    """Share of the output noise power that the named devices make, in percent."""
    devices = plot.devices()
    missing = [name for name in names if name not in devices]
    if missing:
        raise NoiseError(f"{plot.path}: no noise of {', '.join(missing)} in the listing")
    point = plot.point(frequency_hz)
    return 100 * sum(float(devices[name][point]) ** 2 for name in names) / float(plot.total[point]) ** 2
