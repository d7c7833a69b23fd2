"""Trim search for vcb and vcd, from the operating point."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench
from .raw import read_raw

COARSE = tuple(np.round(np.arange(0.1, 0.901, 0.1), 3))
RESOLUTION = 0.005
# Phase imbalances closer than this are taken as equal, and amplitude balance decides.
PHASE_TIE_DEG = 0.2
PHASE_CLOSE_DEG = 0.02
MAX_REFINE = 5
BIAS_TOLERANCE_V = 2e-3
TANK_SPAN = 0.1
# Trim runs measure only the 2.4 and 4.8 GHz lines, so they can take coarser steps than the lo bench.
SETTLE_S = 15e-9
PERIODS = 8
TRTOL = 1


@dataclass(frozen=True)
class Point:
    vcb: float
    vcd: float
    phase_error_deg: float
    amplitude_error_pct: float
    out_mv: float


def least_phase(points: list[Point]) -> Point:
    """The point of least phase imbalance; of those within PHASE_TIE_DEG, the best amplitude balance."""
    if not points:
        raise bench.BenchError("no trim run to choose from")
    best = min(abs(point.phase_error_deg) for point in points)
    tied = [point for point in points if abs(point.phase_error_deg) <= best + PHASE_TIE_DEG]
    return min(tied, key=lambda point: (abs(point.amplitude_error_pct), abs(point.phase_error_deg)))


def zero_crossings(points: list[Point]) -> list[tuple[float, float]]:
    """Neighbouring vcb of a scan between which the phase error changes sign."""
    points = sorted(points, key=lambda point: point.vcb)
    return [(left.vcb, right.vcb) for left, right in zip(points, points[1:])
            if np.sign(left.phase_error_deg) != np.sign(right.phase_error_deg)]


def parabola_peak(points: list[Point]) -> float:
    """vcd at the vertex of a parabola through the largest amplitude and its neighbours in vcd."""
    points = sorted(points, key=lambda point: point.vcd)
    index = int(np.argmax([point.out_mv for point in points]))
    if index in (0, len(points) - 1):
        return points[index].vcd
    (x0, y0), (x1, y1), (x2, y2) = ((point.vcd, point.out_mv) for point in points[index - 1:index + 2])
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
        self.bias = self._settled_bias()

    def _settled_bias(self) -> tuple[float, float]:
        """vgb and vgd after a power-up with no drive, the state every trim run must start in."""
        name = "bias"
        body = bench.circuit(self.env, "vcb_share", "vcd_share", power_up=True, drive=False)
        control = f"save v(xdut.vgb) v(xdut.vgd)\ntran 1n {bench.DRIVE_START_S:g}\nwrite {name}.raw v(xdut.vgb) v(xdut.vgd)"
        self._run(name, ".param vcb_share=0.5 vcd_share=0.5\n" + body, control)
        raw = read_raw(self.env.folder / f"{name}.raw")
        return float(raw["v(xdut.vgb)"][-1]), float(raw["v(xdut.vgd)"][-1])

    def _run(self, name: str, body: str, control: str):
        path = self.env.folder / f"{name}.sp"
        path.write_text(bench.deck(self.env, f"AEGLE trim {name}", body, control, TRTOL))
        bench.run_ngspice(path, self.env.folder / f"{name}.log")

    def evaluate(self, settings: list[tuple[float, float]]) -> list[Point]:
        """One transient from the operating point for each (vcb, vcd), as shares of vdd."""
        self.batches += 1
        name = f"trim{self.batches}"
        stop = SETTLE_S + PERIODS / bench.LO_HZ
        steps = [f"save {' '.join(bench.SAVED)}"]
        for index, (vcb, vcd) in enumerate(settings):
            steps += [f"alterparam vcb_share={vcb:.6f}", f"alterparam vcd_share={vcd:.6f}", "reset",
                      f"tran {bench.COARSE_STEP_S:g} {stop:g}", f"write {name}_{index}.raw {' '.join(bench.SAVED)}"]
        body = bench.circuit(self.env, "vcb_share", "vcd_share", power_up=False)
        self._run(name, ".param vcb_share=0.5 vcd_share=0.5\n" + body, "\n".join(steps))

        found = []
        for index, (vcb, vcd) in enumerate(settings):
            raw_path = self.env.folder / f"{name}_{index}.raw"
            self._check_bias(raw_path, vcb, vcd)
            figures = bench.figures(raw_path, self.env.vdd, SETTLE_S, orders=(1, 2))
            found.append(Point(vcb, vcd, figures.balance.phase_error_deg, figures.balance.amplitude_error_pct, figures.out_mv))
        self.runs += found
        return found

    def _check_bias(self, raw_path: Path, vcb: float, vcd: float):
        raw = read_raw(raw_path)
        for node, settled in zip(("vgb", "vgd"), self.bias):
            start = float(raw[f"v(xdut.{node})"][0])
            if abs(start - settled) > BIAS_TOLERANCE_V:
                raise bench.BenchError(f"run at vcb {vcb:.3f}, vcd {vcd:.3f} started with {node} at {start:.4f} V, "
                                       f"not the {settled:.4f} V of a power-up: the operating point found another bias state")

    def vcb(self, vcd: float) -> Point:
        """Least phase imbalance over vcb: a coarse scan, then each zero crossing refined by regula falsi."""
        points = self.evaluate([(share, vcd) for share in COARSE])
        by_share = {point.vcb: point for point in points}
        for low, high in zero_crossings(points):
            left, right = by_share[low], by_share[high]
            for _ in range(MAX_REFINE):
                share = left.vcb - left.phase_error_deg * (right.vcb - left.vcb) / (right.phase_error_deg - left.phase_error_deg)
                share = min(max(share, left.vcb + RESOLUTION / 4), right.vcb - RESOLUTION / 4)
                (point,) = self.evaluate([(round(share, 4), vcd)])
                points.append(point)
                if abs(point.phase_error_deg) < PHASE_CLOSE_DEG or right.vcb - left.vcb < RESOLUTION:
                    break
                if np.sign(point.phase_error_deg) != np.sign(left.phase_error_deg):
                    right = point
                else:
                    left = point
        return least_phase(points)

    def vcd(self, vcb: float) -> Point:
        """Largest 4.8 GHz amplitude over vcd: a coarse scan, then parabolic steps to the peak."""
        points = self.evaluate([(vcb, share) for share in COARSE])
        for _ in range(MAX_REFINE):
            share = parabola_peak(points)
            if min(abs(point.vcd - share) for point in points) < RESOLUTION:
                break
            points += self.evaluate([(vcb, round(share, 4))])
        return max(points, key=lambda point: point.out_mv)

    def tank_error_pct(self, vcb: float, vcd: float) -> float:
        """Resonance of the lo2x tank at the operating point against 4.8 GHz, from |Z| at lo2x."""
        name = "tank"
        body = bench.circuit(self.env, f"{vcb:.6f}", f"{vcd:.6f}", power_up=False, drive=False)
        body += "\niprobe 0 lo2x dc 0 ac 1\n"
        center = 2 * bench.LO_HZ
        control = (f"op\nwrite {name}_op.raw v(xdut.vgb) v(xdut.vgd)\n"
                   f"ac lin 801 {center * (1 - TANK_SPAN):g} {center * (1 + TANK_SPAN):g}\nwrite {name}.raw v(lo2x)")
        self._run(name, body, control)
        self._check_bias(self.env.folder / f"{name}_op.raw", vcb, vcd)
        raw = read_raw(self.env.folder / f"{name}.raw")
        magnitude = np.abs(raw["v(lo2x)"])
        peak = int(np.argmax(magnitude))
        if peak in (0, len(magnitude) - 1):
            raise bench.BenchError(f"the lo2x tank resonates outside 4.8 GHz +-{100 * TANK_SPAN:g}%")
        frequency = np.real(raw["frequency"])
        return 100 * (frequency[peak] / center - 1)
