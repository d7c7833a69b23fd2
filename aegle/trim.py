"""Trim search for vcb and vcd, from the operating point."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from . import bench, measure
from .raw import read_raw

# scans
COARSE = tuple(np.round(np.arange(0.1, 0.901, 0.1), 3))
# Local fits take five scans this far apart, and one settled run sets the fit's level.
VCB_STEP = 0.01
VCD_STEP = 0.025
LOCAL_STEPS = (-2, -1, 0, 1, 2)
MAX_ROUNDS = 3
# A fit made again after a settled run moves at most this many steps past its old span.
RECENTRE_STEPS = 4
# The balun's search refines at most this many candidates.
MAX_REFINES = 4
# Zero crossings and minima whose phase imbalances lie closer than this are taken as equal, and the
# one nearest the middle of the pin's range wins, since it leaves the most range for drift.
PHASE_TIE_DEG = 0.2
MIDDLE = 0.5
BIAS_TOLERANCE_V = 2e-3
TANK_SPAN = 0.1

# run lengths
# Scans only place the optimum, and the settled runs correct them for what the slow nodes
# still owe, so scans are read over four periods from 15 ns after the drive starts. Their pacer
# starts only 2 ns before, which reads the phase about 0.1 deg low, alike over a fit's span, so
# the settled run's level takes that up too.
SCAN_SETTLE_S = 15e-9
SCAN_LEAD_S = 2e-9
SCAN_PERIODS = 4
PERIODS = 8


@dataclass(frozen=True)
class Point:
    vcb: float
    vcd: float
    phase_error_deg: float
    amplitude_error_pct: float
    out_mv: float
    settled: bool = False
    drift_mv: dict = field(default_factory=dict, compare=False)
    raw: Path | None = field(default=None, compare=False)


Evaluate = Callable[[list[tuple[float, float]], bool], list[Point]]


@dataclass(frozen=True)
class Candidate:
    """A place in the coarse scan where the phase imbalance is least: a zero crossing or a minimum."""

    kind: str
    vcb: float
    phase_deg: float
    amplitude_pct: float


def candidates(scan: list[Point]) -> list[Candidate]:
    """Zero crossings of the phase error, and interior minima of its magnitude where it keeps its sign."""
    points = sorted(scan, key=lambda point: point.vcb)
    found = []
    for point in points:
        if point.phase_error_deg == 0:
            found.append(Candidate("zero", point.vcb, 0.0, point.amplitude_error_pct))
    for left, right in zip(points, points[1:]):
        if left.phase_error_deg * right.phase_error_deg < 0:
            weight = left.phase_error_deg / (left.phase_error_deg - right.phase_error_deg)
            found.append(Candidate("zero", left.vcb + weight * (right.vcb - left.vcb), 0.0,
                                   left.amplitude_error_pct + weight * (right.amplitude_error_pct - left.amplitude_error_pct)))
    for before, point, after in zip(points, points[1:], points[2:]):
        signs = {np.sign(each.phase_error_deg) for each in (before, point, after)}
        magnitude = abs(point.phase_error_deg)
        if len(signs) == 1 and 0 not in signs and magnitude <= abs(before.phase_error_deg) and magnitude <= abs(after.phase_error_deg):
            # a flat minimum lies where the parabola through the three scans turns
            place, least = turn(before, point, after)
            found.append(Candidate("minimum", place, least,
                                   float(np.interp(place, [before.vcb, point.vcb, after.vcb],
                                                   [each.amplitude_error_pct for each in (before, point, after)]))))
    return found


def turn(before: Point, point: Point, after: Point) -> tuple[float, float]:
    """Where the parabola through three scans' phase imbalances turns, kept between the outer two, and its value there."""
    xs = [each.vcb for each in (before, point, after)]
    ys = [abs(each.phase_error_deg) for each in (before, point, after)]
    model = np.polynomial.Polynomial.fit(xs, ys, 2).convert()
    place = vertex(model) if len(model.coef) == 3 and model.coef[2] > 0 else None
    if place is None or not xs[0] <= place <= xs[2]:
        return point.vcb, ys[1]
    return float(place), float(model(place))


def ranked(scan: list[Point]) -> list[Candidate]:
    """Zeros and minima of the phase error, least phase imbalance first.

    Those within PHASE_TIE_DEG of the least come first, nearest the middle of
    the pin's range first, and the rest follow in order of phase imbalance.
    The amplitude error takes no part.
    """
    found = candidates(scan)
    if not found:
        raise bench.BenchError("the phase error has no zero crossing and no interior minimum over the vcb scan: "
                               + describe(scan))
    best = min(candidate.phase_deg for candidate in found)

    def order(candidate):
        tied = candidate.phase_deg <= best + PHASE_TIE_DEG
        return (not tied, abs(candidate.vcb - MIDDLE) if tied else candidate.phase_deg)

    return sorted(found, key=order)


def describe(points: list[Point]) -> str:
    return ", ".join(f"{point.vcb:.3f}: {point.phase_error_deg:+.2f} deg {point.amplitude_error_pct:+.2f}%"
                     for point in sorted(points, key=lambda point: point.vcb))


def quadratic(xs, ys) -> np.polynomial.Polynomial:
    """Least-squares parabola; it needs a point more than it has coefficients."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 4 or len(set(xs.tolist())) < 3:
        raise bench.BenchError(f"a least-squares parabola needs at least 4 points at 3 places, not {len(xs)}")
    return np.polynomial.Polynomial.fit(xs, ys, 2).convert()


def real_roots(model: np.polynomial.Polynomial) -> list[float]:
    """Real roots of a polynomial of degree two at most, by the quadratic formula in the form that
    keeps the small root exact when the square term is all but zero, as in a fit of a straight line."""
    c, b, a = (list(model.coef) + [0.0, 0.0, 0.0])[:3]
    if abs(a) <= 1e-12 * max(abs(b), abs(c), 1e-300):
        return [] if b == 0 else [float(-c / b)]
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return []
    q = -0.5 * (b + np.copysign(np.sqrt(discriminant), b))
    return [float(q / a)] + ([float(c / q)] if q != 0 else [])


def vertex(model: np.polynomial.Polynomial) -> float | None:
    """Where a parabola turns, or None for a polynomial of lower degree."""
    if model.degree() != 2:
        return None
    return float(-model.coef[1] / (2 * model.coef[2]))


def nearest_root(model: np.polynomial.Polynomial, place: float, low: float = -np.inf, high: float = np.inf) -> float | None:
    """The real root within [low, high] nearest to place, or None."""
    roots = [root for root in real_roots(model) if low <= root <= high]
    return min(roots, key=lambda root: abs(root - place)) if roots else None


def least_magnitude(model: np.polynomial.Polynomial, low: float, high: float) -> float | None:
    """Where |model| is least inside [low, high]: a root if there is one, else the vertex; None at an edge."""
    root = nearest_root(model, (low + high) / 2, low, high)
    if root is not None:
        return root
    places = [low, high]
    turn = vertex(model)
    if turn is not None and low < turn < high:
        places.append(turn)
    best = min(places, key=lambda place: abs(model(place)))
    return None if best in (low, high) else float(best)


def peak(model: np.polynomial.Polynomial, low: float, high: float) -> float | None:
    """Vertex of a downward parabola strictly inside [low, high], else None."""
    turn = vertex(model)
    if turn is None or model.coef[2] >= 0:
        return None
    return turn if low < turn < high else None


# what a local fit seeks: the optimum of its parabola, and a score that is lower nearer to it
SEEK = {"least": (least_magnitude, abs), "peak": (peak, lambda value: -value)}


@dataclass(frozen=True)
class Fit:
    """A figure over one pin near its optimum: a parabola over the scans, set to the level of
    the settled run at its optimum (level, the settled run less the scans' parabola there)."""

    optimum: float
    model: np.polynomial.Polynomial
    span: tuple[float, float]
    level: float

    def at(self, pin: float) -> float | None:
        """The figure at a pin setting, where the setting lies within the fitted span."""
        if not self.span[0] <= pin <= self.span[1]:
            return None
        return float(self.model(pin))

    @property
    def value(self):
        return float(self.model(self.optimum))

    @property
    def slope(self):
        return float(self.model.deriv()(self.optimum))


def local_fit(evaluate: Evaluate, axis: str, fixed: float, figure, seek: str, center: float, step: float):
    """Five scans around center, fitted by a parabola and moved until its optimum lies within a
    step of the middle. Scans of earlier rounds inside the span join the fit.

    Returns the scans of the fit, the parabola, its span and its optimum.
    """
    optimum, score = SEEK[seek]
    points = []
    for _ in range(MAX_ROUNDS):
        shares = local(center, step)
        points += evaluate([(share, fixed) if axis == "vcb" else (fixed, share) for share in shares], False)
        inside = [point for point in points if shares[0] - 1e-9 <= getattr(point, axis) <= shares[-1] + 1e-9]
        model = quadratic([getattr(point, axis) for point in inside], [figure(point) for point in inside])
        span = (shares[0], shares[-1])
        estimate = optimum(model, *span)
        if estimate is not None and abs(estimate - center) <= step:
            return inside, model, span, estimate
        if estimate is None:
            # Past the better edge, a flat least magnitude may lie further than one span away, so the
            # fit follows its parabola's own optimum there, up to RECENTRE_STEPS steps past the span.
            edge = min(span, key=lambda place: score(model(place)))
            estimate = edge
            if seek == "least":
                reach = RECENTRE_STEPS * step
                toward = min(max(unbounded_optimum(model, seek, span), span[0] - reach), span[1] + reach)
                if (toward - center) * (edge - center) > 0 and abs(toward - center) > abs(edge - center):
                    estimate = toward
        center = round(estimate, 6)
    raise bench.BenchError(f"the {axis} fit found no optimum near its middle within {MAX_ROUNDS} rounds, last near {center:.3f}")


class OutsideSpan(bench.BenchError):
    """A settled run whose level moves the fit's optimum out of its span.

    levels holds what the settled run adds to each figure's scans (the sought
    figure first, as read with its offset), and toward the place where the
    levelled parabola has its optimum, span or not.
    """

    def __init__(self, message: str, levels: list[float], toward: float):
        super().__init__(message)
        self.levels, self.toward = levels, toward


def unbounded_optimum(model: np.polynomial.Polynomial, seek: str, span) -> float:
    """Where the parabola has its optimum on the whole line: the root nearest the span for the
    least magnitude, else the vertex."""
    root = nearest_root(model, (span[0] + span[1]) / 2) if seek == "least" else None
    if root is not None:
        return root
    turn = vertex(model)
    if turn is not None:
        return turn
    return min(span, key=lambda place: SEEK[seek][1](model(place)))


def settle(evaluate: Evaluate, axis: str, fixed: float, figures, models, estimate: float, seek: str, span):
    """One settled run at the scans' optimum, which sets the level of each parabola.

    The scans keep the shape, because over a fit's span the slow nodes move
    them by close to the same amount.
    """
    (run,) = evaluate([(estimate, fixed) if axis == "vcb" else (fixed, estimate)], True)
    levels = [figure(run) - model(estimate) for model, figure in zip(models, figures)]
    models = [model + level for model, level in zip(models, levels)]
    optimum = SEEK[seek][0](models[0], *span)
    if optimum is None:
        raise OutsideSpan(f"the settled run at {axis} {estimate:.4f} leaves no optimum inside "
                          f"{span[0]:.3f} to {span[1]:.3f}: {describe([run])}",
                          levels, unbounded_optimum(models[0], seek, span))
    return run, [Fit(optimum, model, span, level) for model, level in zip(models, levels)]


def settled_fit(evaluate: Evaluate, axis: str, fixed: float, sought, figures, seek: str, center: float, step: float,
                offset: float = 0.0, rounds: int = MAX_ROUNDS):
    """A local fit of the sought figure and one settled run at its optimum, with the fits of the other
    figures set to the same run's level.

    The scans are read with offset added to the sought figure, the settled
    run's level as far as it is known. Where the settled run moves the optimum
    out of the span, that level is added too and the fit is made again around
    where the levelled parabola puts the optimum, up to rounds times in all.
    """
    for round_ in range(rounds):
        shifted = lambda point, offset=offset: sought(point) + offset
        points, _, span, estimate = local_fit(evaluate, axis, fixed, shifted, seek, center, step)
        places = [getattr(point, axis) for point in points]
        models = [quadratic(places, [figure(point) for point in points]) for figure in (shifted, *figures)]
        try:
            return settle(evaluate, axis, fixed, (sought, *figures), models, estimate, seek, span)
        except OutsideSpan as error:
            if round_ == rounds - 1:
                raise
            offset += error.levels[0]
            reach = RECENTRE_STEPS * step
            center = round(min(max(error.toward, span[0] - reach, 0.0), span[1] + reach, 1.0), 6)
    raise AssertionError("unreachable")


@dataclass(frozen=True)
class Balun:
    """The vcb of least phase imbalance, with the phase and amplitude errors and the 4.8 GHz
    output around it."""

    phase: Fit
    amplitude: Fit
    settled: Point
    out: Fit

    @property
    def vcb(self):
        return self.phase.optimum

    @property
    def phase_error_deg(self):
        return self.phase.value

    @property
    def amplitude_error_pct(self):
        return self.amplitude.value

    def phase_offset(self, vcb: float) -> float | None:
        """How far the phase error at a vcb setting lies from that at the optimum, in either
        direction, where the setting lies within the fit."""
        value = self.phase.at(vcb)
        return None if value is None else abs(value - self.phase_error_deg)


@dataclass(frozen=True)
class Doubler:
    """The vcd of the largest 4.8 GHz output, with that output around it."""

    out: Fit
    settled: Point

    @property
    def vcd(self):
        return self.out.optimum

    @property
    def out_mv(self):
        return self.out.value

    def amplitude_loss(self, vcd: float) -> float | None:
        """4.8 GHz amplitude lost at a vcd setting against the peak, in %, where it lies within the fit."""
        value = self.out.at(vcd)
        return None if value is None else 100 * (1 - value / self.out_mv)


def local(center: float, step: float) -> list[float]:
    return [round(center + index * step, 6) for index in LOCAL_STEPS]


def balun(evaluate: Evaluate, vcd: float) -> Balun:
    """Least phase imbalance over vcb: the zero of the phase error, or its minimum where it has none.

    A coarse scan finds the zero crossings and minima, and the best is refined
    by a local fit and one settled run. Each settled run tells how far the scans
    read the phase error off (its level), and where the optimum leaves the fit's
    span, the coarse scan is ranked again with that level added.
    """
    scan = evaluate([(share, vcd) for share in COARSE], False)
    phase_figure = lambda point: point.phase_error_deg
    amplitude_figure = lambda point: point.amplitude_error_pct
    out_figure = lambda point: point.out_mv
    level = 0.0
    notes = []
    for _ in range(MAX_REFINES):
        corrected = [Point(point.vcb, point.vcd, point.phase_error_deg + level, point.amplitude_error_pct, point.out_mv)
                     for point in scan]
        candidate = ranked(corrected)[0]
        try:
            run, (_, phase, amplitude, out) = settled_fit(evaluate, "vcb", vcd, phase_figure, (phase_figure, amplitude_figure, out_figure),
                                                          "least", candidate.vcb, VCB_STEP, level, rounds=1)
        except OutsideSpan as error:
            level = error.levels[1]
            notes.append(f"{candidate.kind} near vcb {candidate.vcb:.4f} settles outside its fit")
            continue
        return Balun(phase, amplitude, run, out)
    raise bench.BenchError(f"no vcb of least phase imbalance settled inside its fit after {len(notes)} settled fits: "
                           + "; ".join(notes))


def doubler(evaluate: Evaluate, vcb: float, balun: Balun | None = None) -> Doubler:
    """Largest 4.8 GHz output over vcd: a coarse scan, a parabola over five scans around its top,
    and a settled run to set its level.

    Where the balun's settled run lies within the parabola's span of vcd, it
    sets the level, and the balun's own fit of the output over vcb carries
    the scans from its vcb to this one. Otherwise a settled run of its own at
    the parabola's peak sets it.
    """
    scan = sorted(evaluate([(vcb, share) for share in COARSE], False), key=lambda point: point.vcd)
    top = int(np.argmax([point.out_mv for point in scan]))
    if top in (0, len(scan) - 1):
        raise bench.BenchError(f"the 4.8 GHz output is largest at the edge of the vcd scan, {scan[top].vcd:.3f}")
    center = parabola_peak(scan[top - 1:top + 2])
    out = lambda point: point.out_mv
    _, model, span, estimate = local_fit(evaluate, "vcd", vcb, out, "peak", center, VCD_STEP)
    if balun is not None:
        shared = balun.settled
        across = [balun.out.at(place) for place in (shared.vcb, vcb)]
        if span[0] <= shared.vcd <= span[1] and None not in across:
            level = shared.out_mv - model(shared.vcd) - (across[0] - across[1])
            return Doubler(Fit(estimate, model + level, span, level), shared)
    run, (fit,) = settle(evaluate, "vcd", vcb, (out,), [model], estimate, "peak", span)
    return Doubler(fit, run)


def parabola_peak(points: list[Point]) -> float:
    """vcd at the vertex of a parabola through three points, kept between the outer two."""
    (x0, y0), (x1, y1), (x2, y2) = ((point.vcd, point.out_mv) for point in sorted(points, key=lambda point: point.vcd))
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        return x1
    vertex = x1 - 0.5 * ((x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)) / denominator
    return float(min(max(vertex, x0), x2))


class Search:
    """Runs batches of trim transients in one ngspice session each."""

    def __init__(self, env: bench.Environment):
        self.env = env
        self.batches = 0
        self.runs: list[Point] = []
        self.probes = bench.slow_probes(env.netlist)
        self.bias = self._settled_bias()

    def _settled_bias(self) -> tuple[float, float]:
        """vgb and vgd after a power-up with no drive, the state every trim run must start in."""
        name = "bias"
        body = bench.circuit(self.env, "vcb_share", "vcd_share", power_up=True, drive=False)
        control = f"save v(xdut.vgb) v(xdut.vgd)\n{bench.tran(bench.DRIVE_START_S)}\nwrite {name}.raw v(xdut.vgb) v(xdut.vgd)"
        self._run(name, ".param vcb_share=0.5 vcd_share=0.5\n" + body, control)
        raw = read_raw(self.env.folder / f"{name}.raw")
        return float(raw["v(xdut.vgb)"][-1]), float(raw["v(xdut.vgd)"][-1])

    def _run(self, name: str, body: str, control: str):
        path = self.env.folder / f"{name}.sp"
        path.write_text(bench.deck(self.env, f"AEGLE trim {name}", body, control))
        bench.run_ngspice(path, self.env.folder / f"{name}.log")

    def evaluate(self, settings: list[tuple[float, float]], settled: bool = False) -> list[Point]:
        """One transient from the operating point for each (vcb, vcd), as shares of vdd.

        A scan is measured SCAN_SETTLE_S after the drive starts, a settled run
        bench.SETTLE_S after it, when the slow nodes have recovered.
        """
        self.batches += 1
        name = f"trim{self.batches}"
        window, lead, periods = (bench.SETTLE_S, bench.PACE_LEAD_S, PERIODS) if settled else (SCAN_SETTLE_S, SCAN_LEAD_S, SCAN_PERIODS)
        saved = " ".join([*bench.SAVED, *(f"v({probe})" for probe in self.probes.values())])
        steps = [f"save {saved}"]
        for index, (vcb, vcd) in enumerate(settings):
            steps += [f"alterparam vcb_share={vcb:.6f}", f"alterparam vcd_share={vcd:.6f}", "reset",
                      bench.tran(window + periods / bench.LO_HZ), f"write {name}_{index}.raw {saved}"]
        params = ".param vcb_share=0.5 vcd_share=0.5\n"
        body = bench.circuit(self.env, "vcb_share", "vcd_share", power_up=False, window=window, lead=lead)
        self._run(name, params + body, "\n".join(steps))

        found = []
        for index, (vcb, vcd) in enumerate(settings):
            raw_path = self.env.folder / f"{name}_{index}.raw"
            self.check_bias(raw_path, f"run at vcb {vcb:.3f}, vcd {vcd:.3f}")
            figures = bench.figures(raw_path, self.env.vdd, window, orders=(1, 2), probes=self.probes)
            found.append(Point(vcb, vcd, figures.balance.phase_error_deg, figures.balance.amplitude_error_pct,
                               figures.out_mv, settled, figures.drift_mv, raw_path))
        self.runs += found
        return found

    def whole(self, name: str, vcb: float, vcd: float, probes: dict) -> bench.Figures:
        """The whole circuit from the operating point at vcb and vcd, read over the lo window's periods
        SETTLE_S after the drive starts, with each probe saved and judged for drift against the
        operating point."""
        window = bench.SETTLE_S
        body = bench.circuit(self.env, f"{vcb:.6f}", f"{vcd:.6f}", power_up=False, window=window)
        stop = window + bench.WINDOW_PERIODS / self.env.lo_hz
        self._run(name, body, bench.transient(f"{name}.raw", stop, probes.values()))
        self.check_bias(self.env.folder / f"{name}.raw", f"the {name} run")
        return bench.figures(self.env.folder / f"{name}.raw", self.env.vdd, window, probes=probes, reference_s=0.0,
                             lo_hz=self.env.lo_hz)

    def check_bias(self, raw_path: Path, run: str, prefix: str = "xdut."):
        """Stop where a run from the operating point starts in another bias state than a power-up's."""
        raw = read_raw(raw_path)
        for node, settled in zip(("vgb", "vgd"), self.bias):
            start = float(raw[f"v({prefix}{node})"][0])
            if abs(start - settled) > BIAS_TOLERANCE_V:
                raise bench.BenchError(f"{run} started with {node} at {start:.4f} V, "
                                       f"not the {settled:.4f} V of a power-up: the operating point found another bias state")

    def drift_mv(self) -> dict[str, float]:
        """Worst distance of each slow node from its operating point over the settled runs."""
        settled = [point for point in self.runs if point.settled]
        if not settled:
            raise bench.BenchError("no settled trim run to judge the slow nodes by")
        return {name: max(point.drift_mv[name] for point in settled) for name in self.probes}

    def tank(self, vcb: float, vcd: float) -> tuple[measure.Resonance, float]:
        """The lo2x tank at the operating point: where its small-signal impedance is real, and
        where its magnitude peaks."""
        name = "tank"
        body = bench.circuit(self.env, f"{vcb:.6f}", f"{vcd:.6f}", power_up=False, drive=False)
        body += "\niprobe 0 lo2x dc 0 ac 1\n"
        center = 2 * bench.LO_HZ
        control = (f"op\nwrite {name}_op.raw v(xdut.vgb) v(xdut.vgd)\n"
                   f"ac lin 801 {center * (1 - TANK_SPAN):g} {center * (1 + TANK_SPAN):g}\nwrite {name}.raw v(lo2x)")
        self._run(name, body, control)
        self.check_bias(self.env.folder / f"{name}_op.raw", f"run at vcb {vcb:.3f}, vcd {vcd:.3f}")
        raw = read_raw(self.env.folder / f"{name}.raw")
        frequency, impedance = np.real(raw["frequency"]), raw["v(lo2x)"]
        try:
            resonance = measure.resonance(frequency, impedance)
        except measure.MeasureError as error:
            raise bench.BenchError(f"the lo2x tank has no resonance within 4.8 GHz +-{100 * TANK_SPAN:g}%: {error}") from None
        return resonance, float(frequency[int(np.argmax(np.abs(impedance)))])

    def driven_tank(self, run: Point, tank: measure.Resonance) -> measure.DrivenTank:
        """The lo2x tank under drive in a settled run, from the phase of lo2x against the pair's drive."""
        if not run.settled or run.raw is None:
            raise bench.BenchError("the tank under drive is read from a settled run")
        raw = read_raw(run.raw)
        time = raw["time"]
        start, stop = measure.last_periods(time, bench.LO_HZ, bench.SETTLE_S)
        gates = [raw[f"v({self.probes[name]})"] for name in ("gate_p", "gate_n")]
        return measure.driven_tank(time, raw["v(lo2x)"], *gates, bench.LO_HZ, start, stop, tank)
