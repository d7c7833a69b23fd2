"""Stability checks: the least conductance seen at a node over frequency, and the ring after a kick."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .raw import RawFileError, read_raw

__all__ = [
    "StabilityError", "Conductance", "Ports", "Ring", "NodeRing", "RingReading",
    "least_conductance", "least", "window_ring", "largest_step", "check_trapezoidal",
]

# A run that rings is integrated by the trapezoidal rule, which adds no damping of its own.
TRAPEZOIDAL = ".option method=trap"
# The whole-circuit decks raise trtol for their own step pacers; the ring's pacer needs ngspice's
# truncation error at the value that it was sized for.
RING_TRTOL = ".option trtol=7"
_METHOD = re.compile(r"Integration Method\s*=\s*(\S+)")


class StabilityError(ValueError):
    """A sweep or ring that cannot be read as asked."""


# admittance

@dataclass(frozen=True)
class Conductance:
    """The least real part of a driving-point admittance, in S, and where it falls."""

    siemens: float
    hz: float
    node: str = ""
    source: str = ""

    @property
    def place(self):
        return "/".join(part for part in (self.node, self.source) if part)


def least_conductance(frequency, impedance, node: str = "", source: str = "") -> Conductance:
    """Least Re(1/Z) over a sweep, where Z is the voltage a unit AC current sets up at the node."""
    frequency = np.asarray(frequency)
    impedance = np.asarray(impedance)
    if frequency.ndim != 1 or impedance.shape != frequency.shape or len(frequency) < 2:
        raise StabilityError(f"a sweep needs matching 1-D frequency and impedance of at least 2 points, "
                             f"not {frequency.shape} and {impedance.shape}")
    if np.iscomplexobj(frequency):
        if np.any(np.imag(frequency) != 0):
            raise StabilityError("the sweep's frequencies are not real")
        frequency = np.real(frequency)
    frequency = frequency.astype(float)
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("the sweep's frequencies are not positive, finite and rising")
    if not np.iscomplexobj(impedance):
        raise StabilityError("the impedance is real: an AC sweep gives complex node voltages")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise StabilityError(f"the impedance at {node or 'the node'} has a zero or non-finite point")
    conductance = np.real(1 / impedance)
    index = int(np.argmin(conductance))
    return Conductance(float(conductance[index]), float(frequency[index]), node, source)


def least(readings) -> Conductance:
    """The reading with the least conductance; the first of equals."""
    readings = list(readings)
    if not readings:
        raise StabilityError("no conductance to choose from")
    return min(readings, key=lambda reading: reading.siemens)


@dataclass(frozen=True)
class Ports:
    """A unit AC current into each node in turn, over a log sweep, read as its node's voltage.

    nodes maps a short name, which names the current source and the raw file,
    to the node as the deck knows it.
    """

    nodes: dict
    start_hz: float = 0.1e9
    stop_hz: float = 20e9
    per_decade: int = 400

    def sources(self) -> str:
        return "".join(f"iport_{name} 0 {node} dc 0 ac 0\n" for name, node in self.nodes.items())

    def control(self, prefix: str) -> list[str]:
        steps = []
        for name, node in self.nodes.items():
            steps += [f"alter iport_{name} acmag = 1",
                      f"ac dec {self.per_decade} {self.start_hz:g} {self.stop_hz:g}",
                      f"write {prefix}_{name}.raw v({node})",
                      f"alter iport_{name} acmag = 0"]
        return steps

    def read(self, folder: Path, prefix: str, source: str = "") -> dict[str, Conductance]:
        found = {}
        for name, node in self.nodes.items():
            path = Path(folder) / f"{prefix}_{name}.raw"
            try:
                raw = read_raw(path, "AC Analysis")
                frequency, impedance = raw["frequency"], raw[f"v({node})"]
            except (OSError, RawFileError) as error:
                raise StabilityError(str(error)) from None
            found[name] = least_conductance(frequency, impedance, name, source)
            start, stop = np.real(frequency[0]), np.real(frequency[-1])
            if start > self.start_hz * (1 + 1e-6) or stop < self.stop_hz * (1 - 1e-6):
                raise StabilityError(f"{path.name} covers {start:g} to {stop:g} Hz, "
                                     f"not {self.start_hz:g} to {self.stop_hz:g}")
        return found


# ring after a kick

@dataclass(frozen=True)
class Ring:
    """A short current pulse into each kicked node, and the windows after it that are read.

    charges maps each kicked node to its charge in C. Times of windows are
    from the start of the kick. The decay is read from each node's ring in
    windows of window_s from first_s on, and the late swing as the
    peak-to-peak over late. The step pacer, a sine into a capacitor on a node
    of its own, holds the step small from pace_lead_s before the kick to the end.
    """

    kick_s: float
    charges: dict = field(default_factory=dict)
    width_s: float = 20e-12
    edge_s: float = 2e-12
    first_s: float = 1e-9
    window_s: float = 2e-9
    windows: int = 4
    late: tuple = (20e-9, 25e-9)
    max_step_s: float = 4e-12
    pace_hz: float = 40e9
    pace_f: float = 1e-12
    pace_lead_s: float = 2e-9

    def __post_init__(self):
        if not self.charges or not all(charge > 0 for charge in self.charges.values()):
            raise StabilityError("a ring needs at least one kick, each of a charge above zero")
        if self.windows < 2:
            raise StabilityError("the decay needs at least two windows")
        if not 0 < 2 * self.edge_s < self.width_s:
            raise StabilityError("the kick needs a flat top between its edges")
        if self.first_s < self.width_s or self.late[0] < self.first_s + self.windows * self.window_s - 1e-15:
            raise StabilityError("the windows must follow the kick and each other, and the late swing the decay")
        if self.late[1] <= self.late[0]:
            raise StabilityError("the late window is empty")

    @property
    def stop_s(self):
        return self.kick_s + self.late[1]

    @property
    def read_from_s(self):
        return self.kick_s - self.pace_lead_s

    def kick_current(self, node: str) -> float:
        # a trapezoid's charge is its height times the width between its half-height points
        return self.charges[node] / (self.width_s - self.edge_s)

    def body(self) -> str:
        lines = ["* trapezoidal integration, so that a ring is damped by the circuit alone", TRAPEZOIDAL, RING_TRTOL,
                 "* kick"]
        for node in self.charges:
            flat = self.width_s - 2 * self.edge_s
            lines.append(f"ikick_{node.replace('.', '_')} 0 {node} pulse(0 {self.kick_current(node):.6g} {self.kick_s:g} "
                         f"{self.edge_s:g} {self.edge_s:g} {flat:g} 1)")
        lines += ["* step pacer, on a node of its own",
                  f"vpace_ring pace_ring 0 sin(0 1 {self.pace_hz:g} {self.read_from_s:g})",
                  f"cpace_ring pace_ring 0 {self.pace_f:g}"]
        return "\n".join(lines) + "\n"

    def control(self, raw: str, saved, coarse_step_s: float = 1e-9) -> str:
        """The transient, then the options it ran with, into the log, so that the method can be checked.

        Before a first analysis ngspice prints its defaults, not the deck's options.
        """
        saved = " ".join(saved)
        return f"save {saved}\ntran {coarse_step_s:g} {self.stop_s:g}\noption\nwrite {raw} {saved}"

    def windows_s(self) -> list[tuple[float, float]]:
        start = self.kick_s + self.first_s
        return [(start + index * self.window_s, start + (index + 1) * self.window_s) for index in range(self.windows)]

    def read(self, raw_path: Path, log: str, probes: dict) -> RingReading:
        """Decay and late swing of each node; probes maps a name to the vector it is read from."""
        check_trapezoidal(log)
        try:
            raw = read_raw(raw_path)
            time = np.real(raw["time"])
            waves = {name: np.real(raw[vector]) for name, vector in probes.items()}
        except (OSError, RawFileError) as error:
            raise StabilityError(str(error)) from None
        if not np.all(np.diff(time) > 0):
            raise StabilityError(f"{Path(raw_path).name}: time does not rise")
        if time[0] > self.read_from_s or time[-1] < self.stop_s * (1 - 1e-9):
            raise StabilityError(f"{Path(raw_path).name} runs from {time[0]:g} to {time[-1]:g} s, "
                                 f"short of {self.read_from_s:g} to {self.stop_s:g} s")
        step = largest_step(time, self.kick_s, self.stop_s)
        if step > self.max_step_s:
            raise StabilityError(f"the largest step after the kick at {self.kick_s:g} s is {step * 1e12:.2f} ps, "
                                 f"over {self.max_step_s * 1e12:g} ps")
        reading = {}
        for name, wave in waves.items():
            if not np.all(np.isfinite(wave)):
                raise StabilityError(f"{name} has a non-finite point")
            windows = self.windows_s()
            rings = [window_ring(time, wave, start, stop) for start, stop in windows]
            late = (time >= self.kick_s + self.late[0]) & (time <= self.stop_s)
            first = (time >= windows[0][0]) & (time <= windows[0][1])
            reading[name] = NodeRing(tuple(level for level, _ in rings), rings[-1][1], float(np.ptp(wave[first])),
                                     float(np.ptp(wave[late])), self.window_s)
        return RingReading(reading, step)


@dataclass(frozen=True)
class NodeRing:
    """One node's ring: its amplitude in each window, the frequency of its tallest line in the
    last, and the peak-to-peak over the first and the late window, in V."""

    levels: tuple
    hz: float
    first_pp: float
    late_pp: float
    window_s: float

    @property
    def decays_db(self) -> list[float]:
        """Decay from each window to the next, in dB; positive for a ring that dies away."""
        return [decibels(first, second) for first, second in zip(self.levels, self.levels[1:])]

    @property
    def decay_db_per_ns(self) -> float:
        """The least of the decays, per ns."""
        return min(self.decays_db) / (1e9 * self.window_s)


@dataclass(frozen=True)
class RingReading:
    nodes: dict
    largest_step_s: float

    def slowest(self, names=None) -> tuple[str, float]:
        """The node whose ring dies away slowest, and its decay in dB/ns; the first of equals."""
        names = list(self.nodes) if names is None else list(names)
        if not names:
            raise StabilityError("no node to choose from")
        decays = [(name, self.nodes[name].decay_db_per_ns) for name in names]
        return min(decays, key=lambda pair: pair[1])

    def largest_swing(self, names) -> tuple[str, float]:
        """The node with the largest late peak-to-peak swing, and that swing in V; the first of equals."""
        names = list(names)
        if not names:
            raise StabilityError("no node to choose from")
        return max(((name, self.nodes[name].late_pp) for name in names), key=lambda pair: pair[1])


def decibels(first: float, second: float) -> float:
    if not (first > 0 and second > 0):
        raise StabilityError(f"a window's ring is {first:g} and the next {second:g}; both must be above zero")
    return 20 * math.log10(first / second)


def window_ring(time, values, start: float, stop: float, points: int = 4096) -> tuple[float, float]:
    """Peak amplitude of a ring over [start, stop] under a Hann taper, and the frequency of the
    tallest line of its spectrum above two bins of the window.

    The waveform is taken as linear between its points. Its parabola, by least
    squares under the same taper, is taken out first, since a kick leaves
    charge on a node that has no DC path but a bias resistor, and that charge
    leaks away over a few windows. Under a rectangular window a damped sine
    reads up to 4% off in decay, by where its periods fall, and the taper takes
    that below 0.1%.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise StabilityError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise StabilityError(f"window {start:g} to {stop:g} s holds fewer than 8 points of the run")
    grid = np.linspace(start, stop, points)
    wave = np.interp(grid, time, values)
    place = (grid - start) / (stop - start)
    taper = np.sin(np.pi * place) ** 2
    basis = np.column_stack([np.ones(points), place, place ** 2])
    weight = np.sqrt(taper)
    fit, *_ = np.linalg.lstsq(basis * weight[:, None], wave * weight, rcond=None)
    wave = wave - basis @ fit
    power = np.sum(taper * wave ** 2) / np.sum(taper)
    # a parabola leaves only rounding behind
    if not power > (1e-12 * np.max(np.abs(values[inside]))) ** 2:
        raise StabilityError(f"the ring is flat from {start:g} to {stop:g} s")

    # tallest line, zero-padded to an eighth of a bin and placed by a parabola through its log
    padded = 8 * points
    spectrum = np.abs(np.fft.rfft(taper * wave, padded))
    frequency = np.fft.rfftfreq(padded, grid[1] - grid[0])
    lowest = int(np.searchsorted(frequency, 2 / (stop - start)))
    peak = lowest + int(np.argmax(spectrum[lowest:-1]))
    if peak == lowest:
        raise StabilityError(f"the ring from {start:g} to {stop:g} s has no line above {frequency[lowest]:g} Hz")
    left, middle, right = np.log(spectrum[peak - 1:peak + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return float(np.sqrt(2 * power)), float(frequency[peak] + shift * (frequency[1] - frequency[0]))


def largest_step(time, start: float, stop: float) -> float:
    """The largest simulator step that ends after start and begins before stop."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    touching = (time[1:] > start) & (time[:-1] < stop)
    if not touching.any():
        raise StabilityError(f"no step lies between {start:g} and {stop:g} s")
    return float(steps[touching].max())


def check_trapezoidal(log: str):
    """The options printed after the run, in its log, must name the trapezoidal method, and only it.

    Options printed before a first analysis are ngspice's defaults, which name
    it too, so only what follows the transient's row count is read.
    """
    rows = log.rfind("No. of Data Rows")
    if rows < 0:
        raise StabilityError("the run's log has no transient row count, so its options cannot be read")
    methods = set(_METHOD.findall(log[rows:]))
    if methods != {"TRAPEZOIDAL"}:
        raise StabilityError(f"the run's log names the integration method {sorted(methods) or 'nowhere'} "
                             "after the transient, not TRAPEZOIDAL alone")
