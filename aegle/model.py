"""Harmonic model of the balun and doubler.

The linear circuit at its operating point is held as transimpedances at the
first four LO harmonics, taken from small-signal runs. M1 and the doubler pair
add the nonlinear part of their drain currents, each a power series fitted to
a DC sweep of the device, and a harmonic balance over one LO period finds the
node voltages. The 4.8 GHz output and its 2.4, 7.2 and 9.6 GHz lines at lo2x,
and the balun's phase and amplitude errors, follow from those voltages.
"""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

HARMONICS = 4
ORDER = 4
# time points per LO period, enough for the fourth power of a fourth harmonic
POINTS = 128
NODES = ("gm", "gate", "lo_p", "lo_n", "gate_p", "gate_n", "lo2x")


class ModelError(ValueError):
    """Data that the model can't be fitted to, or a balance that doesn't converge."""


# drain-current power series

@dataclass(frozen=True)
class PowerSeries:
    """i(v, w, u) = sum of (a_k + w b_k + u c_k) v^k for k = 0..4 about the bias, in A and V.

    v is the gate-source, w the drain-source and u the source-bulk voltage away
    from the bias. The series is fitted over the swings that the device sees,
    with the gate sampled evenly in phase (v = swing cos theta), so that its
    first four harmonics at that swing are those of the device. The drain terms
    carry the output conductance, which grows with the current over the cycle
    and loads the tank far more than at the bias. The body terms carry the
    threshold's rise with the source, which matters for M1: its source swings
    about 0.3 V against its bulk and takes away a third of the second harmonic
    that its gate-source swing alone would give. gm, gds and gmb are the
    small-signal values at the bias, which the linear circuit already holds, so
    only the rest is added.
    """

    gate: tuple
    drain: tuple
    gm: float
    gds: float
    gate_swing: float
    drain_swing: float
    body: tuple = (0.0,) * (ORDER + 1)
    gmb: float = 0.0
    source_swing: float = 0.0

    def current(self, v, w=0.0, u=0.0):
        v, w, u = np.asarray(v), np.asarray(w), np.asarray(u)
        return sum((a + w * b + u * c) * v ** k for k, (a, b, c) in enumerate(zip(self.gate, self.drain, self.body)))

    def excess(self, v, w=0.0, u=0.0):
        return (self.current(v, w, u) - self.gate[0] - self.gm * np.asarray(v) - self.gds * np.asarray(w)
                - self.gmb * np.asarray(u))


def fit_series(gate, drain, current, bias: tuple, swing: tuple, order: int = ORDER,
               source: tuple | None = None) -> PowerSeries:
    """The series from a DC sweep: current[j, i] at gate[i] and drain[j], about bias (gate, drain).

    The drain levels used are those within the drain swing of its bias, and at
    least the two on either side of it. source, for a device whose source moves
    against its bulk, is a second sweep (levels, current[m, i], swing): the
    current at each source-bulk level with the drain at its bias, over the same
    gate-source points. Its levels are taken in the same way about 0 V.
    """
    gate = _finite_array(gate, "sweep gate voltage")
    drain = _finite_array(drain, "sweep drain voltage")
    current = _current_grid(current, len(drain), len(gate), "drain levels")
    if len(gate) < 4 * order:
        raise ModelError(f"a sweep of {len(gate)} gate points is too short for a series of order {order}")
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0):
        raise ModelError("the sweep voltages must rise at every step")
    gate_bias, drain_bias = bias
    gate_swing, drain_swing = swing
    if not gate_swing > 0 or not drain_swing >= 0:
        raise ModelError(f"the swings must be positive, not {gate_swing} and {drain_swing}")
    if gate_bias - gate_swing < gate[0] or gate_bias + gate_swing > gate[-1]:
        raise ModelError(f"the gate swing {gate_bias - gate_swing:.3f} to {gate_bias + gate_swing:.3f} V lies outside "
                         f"the sweep {gate[0]:.3f} to {gate[-1]:.3f} V")
    centre = _levels(drain, drain_bias, drain_swing, "drain")[0]
    if np.ptp(current[centre]) <= 1e-12 * max(1.0, np.max(np.abs(current))):
        raise ModelError("the sweep current does not change with gate voltage")

    theta = (np.arange(POINTS) + 0.5) * 2 * np.pi / POINTS
    v = gate_swing * np.cos(theta)
    powers = np.vander(v, order + 1, increasing=True)
    body = source is not None
    blank = np.zeros_like(powers)
    rows, values = [], []
    for j in _levels(drain, drain_bias, drain_swing, "drain")[1]:
        w = drain[j] - drain_bias
        rows.append(np.hstack([powers, w * powers, blank] if body else [powers, w * powers]))
        values.append(np.interp(gate_bias + v, gate, current[j]))
    if body:
        levels, source_current, source_swing = source
        levels = _finite_array(levels, "source level voltage")
        source_current = _current_grid(source_current, len(levels), len(gate), "source levels")
        if np.any(np.diff(levels) <= 0):
            raise ModelError("the source levels must rise at every step")
        if not source_swing > 0:
            raise ModelError(f"the source swing must be positive, not {source_swing}")
        middle, used = _levels(levels, 0.0, source_swing, "source")
        if not np.allclose(source_current[middle], current[centre], rtol=1e-3, atol=1e-9):
            raise ModelError("the source sweep at 0 V does not match the drain sweep at its bias")
        for m in used:
            u = levels[m]
            rows.append(np.hstack([powers, blank, u * powers]))
            values.append(np.interp(gate_bias + v, gate, source_current[m]))
    coefficients, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(values), rcond=None)
    coefficients = [tuple(float(c) for c in coefficients[n * (order + 1):(n + 1) * (order + 1)]) for n in range(2 + body)]

    gm = float(np.interp(gate_bias, gate, np.gradient(current[centre], gate)))
    step = drain[centre + 1] - drain[centre - 1]
    gds = float((np.interp(gate_bias, gate, current[centre + 1]) - np.interp(gate_bias, gate, current[centre - 1])) / step)
    if not body:
        return PowerSeries(*coefficients, gm, gds, float(gate_swing), float(drain_swing))
    step = levels[middle + 1] - levels[middle - 1]
    gmb = float((np.interp(gate_bias, gate, source_current[middle + 1])
                 - np.interp(gate_bias, gate, source_current[middle - 1])) / step)
    return PowerSeries(coefficients[0], coefficients[1], gm, gds, float(gate_swing), float(drain_swing),
                       coefficients[2], gmb, float(source_swing))


def _current_grid(current, levels: int, points: int, name: str) -> np.ndarray:
    try:
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the sweep current is not numeric") from None
    if current.shape != (levels, points):
        raise ModelError(f"the sweep current is {current.shape}, not {levels} {name} by {points} gate points")
    if not np.all(np.isfinite(current)):
        raise ModelError("the sweep current holds a value that is not finite")
    return current


def _levels(levels: np.ndarray, bias: float, swing: float, name: str) -> tuple[int, list]:
    """The level at the bias, and those within the swing of it with at least the two either side."""
    centre = int(np.argmin(np.abs(levels - bias)))
    if abs(levels[centre] - bias) > 1e-6 or centre in (0, len(levels) - 1):
        raise ModelError(f"the {name} bias {bias:.3f} V must be an inner level of the sweep")
    if bias - swing < levels[0] - 1e-9 or bias + swing > levels[-1] + 1e-9:
        raise ModelError(f"the {name} swing of {swing:.3f} V reaches outside the sweep")
    used = [j for j in range(len(levels)) if abs(levels[j] - bias) <= swing + 1e-9]
    return centre, sorted(set(used) | {centre - 1, centre, centre + 1})


def fit_charge(voltage, charge, swing: float, order: int = ORDER) -> PowerSeries:
    """A charge series q(v) about v = 0 from a charge curve, fitted over the swing like a current.

    The varactors hold most of the tanks' capacitance, and their charge grows
    faster or slower than v over a large swing. That shifts a tank from its
    small-signal resonance and makes harmonics of the tank's own voltage. gm
    holds the small-signal capacitance at v = 0.
    """
    voltage = _finite_array(voltage, "charge curve voltage")
    charge = _finite_array(charge, "charge curve")
    if len(voltage) != len(charge) or len(voltage) < 4 * order:
        raise ModelError("a charge curve needs as many charges as voltages, and enough of them for the series")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("the charge curve's voltage must rise at every step")
    if not swing > 0 or -swing < voltage[0] or swing > voltage[-1]:
        raise ModelError(f"the swing of {swing:.3f} V must be positive and lie inside the charge curve, "
                         f"{voltage[0]:.3f} to {voltage[-1]:.3f} V")
    theta = (np.arange(POINTS) + 0.5) * 2 * np.pi / POINTS
    v = swing * np.cos(theta)
    coefficients, *_ = np.linalg.lstsq(np.vander(v, order + 1, increasing=True), np.interp(v, voltage, charge), rcond=None)
    capacitance = float(np.interp(0.0, voltage, np.gradient(charge, voltage)))
    if not capacitance > 0:
        raise ModelError(f"the charge curve has a small-signal capacitance of {capacitance:.3g} F at its bias")
    return PowerSeries(tuple(float(c) for c in coefficients), (0.0,) * (order + 1), capacitance, 0.0, float(swing), 0.0)


# tanks

@dataclass(frozen=True)
class Tank:
    """A parallel L, C and loss conductance G seen at a tank node."""

    inductance: float
    capacitance: float
    conductance: float

    @property
    def resonance_hz(self):
        return 1 / (2 * np.pi * np.sqrt(self.inductance * self.capacitance))

    @property
    def quality(self):
        return np.sqrt(self.capacitance / self.inductance) / self.conductance

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency)
        return 1 / (self.conductance + 1j * omega * self.capacitance + 1 / (1j * omega * self.inductance))


def fit_tank(frequency, impedance) -> Tank:
    """Y = G + j(wC - 1/(wL)) by least squares over a sweep around the resonance."""
    frequency = _finite_array(frequency, "tank frequency")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or len(frequency) < 5:
        raise ModelError("a tank fit needs at least five frequencies, each with its impedance")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ModelError("the tank impedance has a zero, infinite or missing value")
    admittance = 1 / impedance
    # in terms of w / w_mid, so that both columns are near one
    middle = 2 * np.pi * np.mean(frequency)
    ratio = 2 * np.pi * frequency / middle
    terms = np.column_stack([ratio, -1 / ratio])
    (susceptance, reactive), *_ = np.linalg.lstsq(terms, admittance.imag, rcond=None)
    capacitance, inverse_inductance = susceptance / middle, reactive * middle
    conductance = float(np.mean(admittance.real))
    if capacitance <= 0 or inverse_inductance <= 0 or conductance <= 0:
        raise ModelError(f"the sweep is not a lossy parallel tank (C {capacitance:.3g} F, 1/L {inverse_inductance:.3g}/H, "
                         f"G {conductance:.3g} S)")
    tank = Tank(1 / inverse_inductance, float(capacitance), conductance)
    if not frequency[0] < tank.resonance_hz < frequency[-1]:
        raise ModelError(f"the fitted tank resonates at {tank.resonance_hz / 1e9:.3f} GHz, outside the sweep")
    return tank


# linear circuit

@dataclass(frozen=True)
class Network:
    """Small-signal transimpedances at the harmonics k = 1..HARMONICS of the LO.

    source[k - 1, node] is a node's voltage for 1 V at the drive source, and
    impedance[k - 1, node, into] its voltage for 1 A into node `into`. Both
    index nodes in the order of NODES.
    """

    lo_hz: float
    source: np.ndarray
    impedance: np.ndarray

    def node(self, name: str) -> int:
        return NODES.index(name)

    def with_admittance(self, first: str, second: str | None, admittance) -> Network:
        """The same circuit with a branch of admittance admittance[k - 1] added between two nodes
        (second None for ground), by the Sherman-Morrison update of each harmonic's matrix."""
        a = self.node(first)
        b = None if second is None else self.node(second)
        source = self.source.copy()
        impedance = self.impedance.copy()
        for k in range(HARMONICS):
            z = self.impedance[k]
            column = z[:, a] - (0 if b is None else z[:, b])
            row_source = self.source[k, a] - (0 if b is None else self.source[k, b])
            row = z[a, :] - (0 if b is None else z[b, :])
            across = column[a] - (0 if b is None else column[b])
            scale = admittance[k] / (1 + admittance[k] * across)
            impedance[k] = z - scale * np.outer(column, row)
            source[k] = self.source[k] - scale * column * row_source
        return replace(self, source=source, impedance=impedance)


def inductor_change(inductance: float, quality_hz: float, quality: float, share: float, lo_hz: float) -> np.ndarray:
    """Admittance added at each harmonic when an inductor of the series-loss model draws L (1 + share)."""
    loss = 2 * np.pi * quality_hz * inductance / quality
    omega = 2 * np.pi * lo_hz * np.arange(1, HARMONICS + 1)
    return 1 / (loss + 1j * omega * inductance * (1 + share)) - 1 / (loss + 1j * omega * inductance)


# harmonic balance

@dataclass(frozen=True)
class Prediction:
    """Node phasors (peak volts) at the harmonics, and the figures that follow from them."""

    phasors: np.ndarray
    iterations: int

    def amplitude(self, node: str, k: int) -> float:
        return float(abs(self.phasors[k - 1, NODES.index(node)]))

    @property
    def lo2x(self) -> np.ndarray:
        return np.abs(self.phasors[:, NODES.index("lo2x")])

    @property
    def out_mv(self) -> float:
        return 1e3 * self.lo2x[1]

    @property
    def rejection_db(self) -> dict:
        """4.8 GHz against each other line at lo2x, by harmonic order."""
        return {k: float(20 * np.log10(self.lo2x[1] / self.lo2x[k - 1])) for k in (1, 3, 4)}

    @property
    def worst_rejection_db(self) -> float:
        return min(self.rejection_db.values())

    @property
    def phase_error_deg(self) -> float:
        p, n = self.phasors[0, NODES.index("lo_p")], self.phasors[0, NODES.index("lo_n")]
        return float((np.degrees(np.angle(p / n)) % 360) - 180)

    @property
    def amplitude_error_pct(self) -> float:
        return 100 * (self.amplitude("lo_p", 1) / self.amplitude("lo_n", 1) - 1)


def balance(network: Network, source_peak: float, m1: PowerSeries, pair: PowerSeries, charges: dict | None = None,
            damping: float = 0.3, tolerance: float = 1e-9, limit: int = 1000) -> Prediction:
    """Node voltages with M1's and the pair's nonlinear currents in the linear circuit.

    M1's channel current leaves lo_n and enters lo_p, and is set by the AC part
    of its gate-source and drain-source voltages and of lo_p against its bulk.
    Each pair device draws its current out of lo2x, set by its gate and by
    lo2x. charges holds a charge series for each tank node, whose current dq/dt
    leaves the node. The DC is held by the inductors and the bias, so only the
    harmonics are balanced.
    """
    theta = 2 * np.pi * np.arange(POINTS) / POINTS
    orders = np.arange(1, HARMONICS + 1)
    basis = np.exp(1j * np.outer(orders, theta))
    # the source drives the LO line alone
    # Each charge's describing capacitance at its swing goes into the linear circuit, so that
    # the balance adds only its harmonics; a varactor's swing moves its tank by a loop gain near one.
    charges = dict(charges or {})
    for node, charge in charges.items():
        describing = charge.gate[1] + 0.75 * charge.gate[3] * charge.gate_swing ** 2
        network = network.with_admittance(node, None, 1j * orders * 2 * np.pi * network.lo_hz * (describing - charge.gm))
        charges[node] = replace(charge, gm=describing)

    linear = np.zeros_like(network.source)
    linear[0] = source_peak * network.source[0]
    index = {name: NODES.index(name) for name in NODES}
    z = network.impedance

    def target(phasors):
        waves = np.real(phasors.T @ basis)
        m1_current = m1.excess(waves[index["gate"]] - waves[index["lo_p"]], waves[index["lo_n"]] - waves[index["lo_p"]],
                               waves[index["lo_p"]])
        pair_current = (pair.excess(waves[index["gate_p"]], waves[index["lo2x"]])
                        + pair.excess(waves[index["gate_n"]], waves[index["lo2x"]]))
        m1_phasor = 2 * (basis.conj() @ m1_current) / POINTS
        pair_phasor = 2 * (basis.conj() @ pair_current) / POINTS
        found = (linear + m1_phasor[:, None] * (z[:, :, index["lo_p"]] - z[:, :, index["lo_n"]])
                 - pair_phasor[:, None] * z[:, :, index["lo2x"]])
        for node, charge in charges.items():
            charge_phasor = 2 * (basis.conj() @ charge.excess(waves[index[node]])) / POINTS
            current = 1j * orders * 2 * np.pi * network.lo_hz * charge_phasor
            found = found - current[:, None] * z[:, :, index[node]]
        return found

    # A swing that overshoots can run away, so a balance that fails starts again with a third of the step.
    for step_share in (damping, damping / 3):
        phasors = linear.copy()
        for iteration in range(1, limit + 1):
            step = target(phasors) - phasors
            phasors = phasors + step_share * step
            if np.max(np.abs(step)) < tolerance:
                return Prediction(phasors, iteration)
            if not np.all(np.isfinite(phasors)) or np.max(np.abs(phasors)) > 100:
                break
    raise ModelError(f"the harmonic balance did not settle in {limit} iterations, with steps of {damping:g} "
                     f"and {damping / 3:g}")


# fitted model

@dataclass(frozen=True)
class Fitted:
    """Everything that a balance needs."""

    network: Network
    source_peak: float
    m1: PowerSeries
    pair: PowerSeries
    charges: dict

    def predict(self, network: Network | None = None) -> Prediction:
        return balance(network or self.network, self.source_peak, self.m1, self.pair, self.charges)


def save(path: Path, fitted: Fitted, **notes):
    def complex_list(array):
        return {"real": np.real(array).tolist(), "imag": np.imag(array).tolist()}

    data = {**notes, "nodes": list(NODES), "lo_hz": fitted.network.lo_hz, "source_peak_v": fitted.source_peak,
            "source": complex_list(fitted.network.source), "impedance": complex_list(fitted.network.impedance),
            "m1": asdict(fitted.m1), "pair": asdict(fitted.pair),
            "charges": {node: asdict(charge) for node, charge in fitted.charges.items()}}
    Path(path).write_text(json.dumps(data, indent=1))


def load(path: Path) -> tuple[Fitted, dict]:
    """A fitted model written by save, and the notes written with it."""
    try:
        data = json.loads(Path(path).read_text())
        if data.pop("nodes") != list(NODES):
            raise ModelError(f"{path} was written for other nodes")

        def array(entry):
            return np.array(entry["real"]) + 1j * np.array(entry["imag"])

        def series(entry):
            return PowerSeries(**{key: tuple(value) if isinstance(value, list) else value for key, value in entry.items()})

        network = Network(float(data.pop("lo_hz")), array(data.pop("source")), array(data.pop("impedance")))
        fitted = Fitted(network, float(data.pop("source_peak_v")), series(data.pop("m1")), series(data.pop("pair")),
                        {node: series(entry) for node, entry in data.pop("charges").items()})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read the fitted model {path}: {error}") from None
    return fitted, data


# helpers

def _finite_array(values, name: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the {name} is not numeric") from None
    if array.ndim != 1 or len(array) == 0:
        raise ModelError(f"the {name} must be a list of numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"the {name} holds a value that is not finite")
    return array
