#!/usr/bin/env python3
"""Yield with the calibration loop's rule against the tuning table's, on the model across the band."""

import argparse
import importlib
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from aegle import model  # noqa: E402

sweep = importlib.import_module("yield")

RULES = ("table", "loop")
# the DACs: 128 codes from 20 to 70% of vdd (circuit/aegle_dac.sp)
DAC_LOW = 0.2
DAC_STEP = 0.5 / 128
# the chord's half width, in codes of the vcd DAC
CHORD_CODES = 16
NEWTON_STEPS = 4
# the source bank's capacitance change per volt against the drain bank's (units 0.4% narrower, and the
# 0.9 pF tap scaled with them)
SOURCE_SHARE = 0.996


# The lo2x varactor branch's small-signal capacitance against vcd (share of vdd), full mode, from `make varactor`
# at commit 8683c5d (doc/records.md, "The lo2x varactor branch").
BRANCH_SHARES = (0.0, 0.10, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.60, 0.80, 1.00)
BRANCH_FF = {
    "typical": (92.7, 92.5, 97.4, 107.3, 119.7, 128.0, 132.5, 134.9, 136.3, 138.0, 139.5, 140.3),
    "slow": (96.1, 95.6, 95.3, 95.6, 97.3, 104.0, 118.4, 132.2, 139.8, 145.7, 149.1, 150.3),
    "slow_hot": (96.7, 96.6, 100.5, 107.3, 117.8, 128.2, 135.5, 139.9, 142.7, 145.8, 148.5, 149.7),
    "fast": (89.2, 96.0, 114.3, 119.9, 122.9, 124.7, 125.9, 126.7, 127.2, 128.0, 128.9, 129.4),
}
HILL_POINTS = 13
# how far the chord's midpoint may move from the table's vcd, in codes
HILL_REACH = 24
# the lo2x tank's capacitance, for the tank's move with vcd (a change dC moves it by -dC / 2C)
TANK_FF = 324
# the LO that the table's tank error is read against
TABLE_HZ = 2.4e9
BRACKET_CODES = 8
BRACKET_STEPS = 16
ROOT_STEPS = 3


@dataclass
class Band:
    frequency: float
    fitted: model.Fitted
    circuit: dict
    nominal: dict
    source: Path


@dataclass
class Loop:
    """The loop's resolution and errors, in the units of the figures."""

    vcb_code_ff: float
    branch: tuple
    table_vcd: float
    chord_codes: int
    table_tank_pct: float
    tank_f: float
    vcd_code: int | None
    detector_sigma_pct: float
    noise_sigma_pct: float
    offset_sigma_pct: float


def balun(network: model.Network, change: float) -> model.Network:
    """The balun tanks with vcb moved, as a capacitance change on lo_n and the source bank's share on lo_p."""
    omega = 2j * np.pi * network.lo_hz * np.arange(1, model.HARMONICS + 1)
    return network.with_admittance("lo_n", None, omega * change).with_admittance("lo_p", None, omega * SOURCE_SHARE * change)


def doubler(network: model.Network, change: float) -> model.Network:
    omega = 2j * np.pi * network.lo_hz * np.arange(1, model.HARMONICS + 1)
    return network.with_admittance("lo2x", None, omega * change)


def predicted(band: Band, network: model.Network, balun_change: float = 0.0, doubler_change: float = 0.0) -> dict:
    """A sample's figures on the model, moved from the model's own nominal onto the circuit's centre."""
    found = sweep.figures(band.fitted.predict(doubler(balun(network, balun_change), doubler_change)))
    return {name: band.circuit[name] + found[name] - band.nominal[name] for name in sweep.FIGURES}


def amplitude_slope(band: Band, step: float = 1e-15) -> float:
    """Amplitude error per farad of vcb change at the table's point, on the model."""
    up = predicted(band, band.fitted.network, step)["amplitude_error_pct"]
    down = predicted(band, band.fitted.network, -step)["amplitude_error_pct"]
    return (up - down) / (2 * step)


def calibrated(band: Band, network: model.Network, transistor: dict, loop: Loop, rng, slope: float,
               at_table: dict | None = None) -> dict:
    """The loop's two searches on the amplitude error as the detector reads it, then the chord on lo2x."""
    reading = rng.normal(0, loop.detector_sigma_pct)
    grid = rng.uniform(0, 1)

    def read(figures):
        return figures["amplitude_error_pct"] + transistor["amplitude_error_pct"] + reading

    # continuous zero of the reading, in codes from the table's point: bracketed by steps of a few codes
    # in the direction that the slope gives, then by regula falsi (Illinois)
    def reading_at(change):
        return read(predicted(band, network, change))

    first, first_value = 0.0, read(at_table or predicted(band, network))
    direction = -math.copysign(1.0, first_value * slope)
    second = first
    for _ in range(BRACKET_STEPS):
        second += direction * BRACKET_CODES * abs(loop.vcb_code_ff)
        second_value = reading_at(second)
        if second_value * first_value <= 0:
            break
        first, first_value = second, second_value
    else:
        # no zero within reach: the searches run to the end of the range
        second_value = 0.0
    side = 0
    for _ in range(ROOT_STEPS if second_value else 0):
        change = (first * second_value - second * first_value) / (second_value - first_value)
        value = reading_at(change)
        if value * second_value < 0:
            first, first_value = second, second_value
            side = 0
        else:
            first_value = first_value / 2 if side == 1 else first_value
            side = 1
        second, second_value = change, value
    zero = second / loop.vcb_code_ff + grid
    per_code = abs(slope * loop.vcb_code_ff)

    # Each search ends on the code below its own threshold, which the comparator's offset shifts one way in
    # the first order and the other way in the second; the mean is rounded half up.
    offset = rng.normal(0, loop.offset_sigma_pct) / per_code
    results = [math.floor(zero + sign * offset + rng.normal(0, loop.noise_sigma_pct) / per_code) for sign in (1, -1)]
    code = math.floor(sum(results) / 2 + 0.5)
    balun_change = (code - grid) * loop.vcb_code_ff

    # The chord's midpoint on the hill of the 4.8 GHz output against the vcd code, whose capacitance
    # follows the branch's C-V; the hill is sampled on the model and interpolated between.
    def capacitance(code):
        share = DAC_LOW + code * DAC_STEP
        return 1e-15 * (np.interp(share, BRANCH_SHARES, loop.branch) - np.interp(loop.table_vcd, BRANCH_SHARES, loop.branch))

    if loop.vcd_code is not None:
        figures = predicted(band, network, balun_change, capacitance(loop.vcd_code))
        return {**{name: figures[name] + transistor[name] for name in sweep.FIGURES}, "vcd_share": DAC_LOW + loop.vcd_code * DAC_STEP}

    start = (loop.table_vcd - DAC_LOW) / DAC_STEP
    span = np.linspace(start - loop.chord_codes - HILL_REACH, start + loop.chord_codes + HILL_REACH, HILL_POINTS)
    hill = [predicted(band, network, balun_change, capacitance(code))["out_mv"] for code in span]

    def chord(k):
        return np.interp(k + loop.chord_codes, span, hill) - np.interp(k - loop.chord_codes, span, hill)

    # binary search on k over the sampled span, as the logic searches its codes
    low, high = span[0] + loop.chord_codes, span[-1] - loop.chord_codes
    for _ in range(30):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if chord(middle) > 0 else (low, middle)
    doubler_code = math.floor(0.5 * (low + high) + rng.uniform(-0.5, 0.5) + 0.5)
    figures = predicted(band, network, balun_change, capacitance(doubler_code))
    moved = capacitance(doubler_code)
    return {**{name: figures[name] + transistor[name] for name in sweep.FIGURES}, "vcd_share": DAC_LOW + doubler_code * DAC_STEP,
            "tank_pct": (1 + loop.table_tank_pct / 100) * (1 - 0.5 * moved / loop.tank_f) * TABLE_HZ / band.frequency * 100 - 100}


def point(arguments: tuple) -> tuple:
    """Both rules at one LO frequency and inductor matching, with a random stream of its own."""
    band, index, coils, loop, spread, bounds, samples, seed, matching = arguments
    slope = amplitude_slope(band)
    rng = np.random.default_rng([seed, index, int(round(1e4 * matching))])
    values = {rule: {name: np.empty(samples) for name in sweep.FIGURES} for rule in RULES}
    for number in range(samples):
        draw = rng.standard_normal(len(coils))
        network = sweep.drawn(band.fitted, coils, {coil: matching * z for coil, z in zip(coils, draw)})
        transistor = {name: spread[name] * rng.standard_normal() for name in sweep.FIGURES}
        at_table = predicted(band, network)
        figures = {"table": {name: at_table[name] + transistor[name] for name in sweep.FIGURES},
                   "loop": calibrated(band, network, transistor, loop, rng, slope, at_table)}
        for rule in RULES:
            for name in sweep.FIGURES:
                values[rule][name][number] = figures[rule][name]
    found = {}
    for rule in RULES:
        passed = np.ones(samples, dtype=bool)
        entry = {}
        for name in sweep.FIGURES:
            within = sweep.inside(values[rule][name], bounds[name])
            passed &= within
            entry[name] = (float(values[rule][name].mean()), float(values[rule][name].std(ddof=1)), float(within.mean()))
        entry["all"] = float(passed.mean())
        found[band.frequency, matching, rule] = entry
    return found


def run(bands: list, coils: dict, loop: Loop, spread: dict, bounds: dict, samples: int, seed: int, jobs: int) -> dict:
    found = {}
    quiet = replace(loop, detector_sigma_pct=0, noise_sigma_pct=0, offset_sigma_pct=0, vcd_code=None)
    work = []
    for index, band in enumerate(bands):
        nominal = calibrated(band, band.fitted.network, {name: 0.0 for name in sweep.FIGURES}, quiet,
                             np.random.default_rng(seed), amplitude_slope(band))
        found[band.frequency, "nominal"] = {"table": band.circuit, "loop": nominal}
        # The samples keep the chord's code of the nominal circuit at each LO: a 0.5% draw of L_R moves the
        # lo2x hill by under one code, and the output and rejection rows hold with margin either way.
        placed = replace(loop, vcd_code=round((nominal["vcd_share"] - DAC_LOW) / DAC_STEP))
        work += [(band, index, coils, placed, spread, bounds, samples, seed, matching) for matching in sweep.MATCHING]
    if jobs > 1:
        import multiprocessing
        with multiprocessing.Pool(jobs) as pool:
            parts = pool.map(point, work)
    else:
        parts = [point(item) for item in work]
    for part in parts:
        found.update(part)
    return found


def report(found: dict, bands: list, samples: int, seed: int):
    print("## Nominal, no mismatch\n")
    print("| LO | Rule | Phase error | Amplitude error | Rejection | 4.8 GHz | vcd | lo2x tank |\n|---|---|---|---|---|---|---|---|")
    for band in bands:
        for rule in RULES:
            figures = found[band.frequency, "nominal"][rule]
            print(f"| {band.frequency / 1e9:.3f} GHz | {rule} | {figures['phase_error_deg']:+.2f} deg | "
                  f"{figures['amplitude_error_pct']:+.2f}% | {figures['rejection_db']:.1f} dB | {figures['out_mv']:.1f} mV | "
                  + (f"{100 * figures['vcd_share']:.2f}% | {figures['tank_pct']:+.2f}% |" if "vcd_share" in figures
                     else "table | |"))
    print(f"\n## Yield, {samples} samples a point, seed {seed}\n")
    print("| LO | Inductor matching | Phase, table | Phase, loop | Amplitude, table | Amplitude, loop | "
          "All four, table | All four, loop | Phase sigma, table and loop |\n|---|---|---|---|---|---|---|---|---|")
    for band in bands:
        for matching in sweep.MATCHING:
            rows = [found[band.frequency, matching, rule] for rule in RULES]
            cells = [f"{100 * row[name][2]:.1f}%" for name in sweep.SIGNED for row in rows]
            cells += [f"{100 * row['all']:.1f}%" for row in rows]
            cells.append(" and ".join(f"{row['phase_error_deg'][1]:.2f}" for row in rows) + " deg")
            print(f"| {band.frequency / 1e9:.3f} GHz | {100 * matching:.1f}% | {' | '.join(cells)} |")
    print("\n| LO | Inductor matching | Rule | Phase error, mean and sigma | Amplitude error, mean and sigma | "
          "Rejection, mean | 4.8 GHz, mean |\n|---|---|---|---|---|---|---|")
    for band in bands:
        for matching in sweep.MATCHING:
            for rule in RULES:
                row = found[band.frequency, matching, rule]
                print(f"| {band.frequency / 1e9:.3f} GHz | {100 * matching:.1f}% | {rule} | "
                      f"{row['phase_error_deg'][0]:+.2f}, {row['phase_error_deg'][1]:.2f} deg | "
                      f"{row['amplitude_error_pct'][0]:+.2f}, {row['amplitude_error_pct'][1]:.2f}% | "
                      f"{row['rejection_db'][0]:.1f} dB | {row['out_mv'][0]:.1f} mV |")


def figure_list(text: str) -> dict:
    """phase=0.47,amplitude=0.24,rejection=0.15,out=6.0"""
    keys = {"phase": "phase_error_deg", "amplitude": "amplitude_error_pct", "rejection": "rejection_db", "out": "out_mv"}
    found = {}
    for item in text.split(","):
        key, _, value = item.partition("=")
        if key not in keys:
            raise argparse.ArgumentTypeError(f"{key!r} is not one of {', '.join(keys)}")
        found[keys[key]] = float(value)
    if set(found) != set(keys.values()):
        raise argparse.ArgumentTypeError("give phase, amplitude, rejection and out")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fitted", type=Path, nargs="+", help="model.json of each model bench run, one LO frequency each")
    parser.add_argument("--spread", type=figure_list, required=True,
                        help="transistor and capacitor spread, one sigma: phase=DEG,amplitude=PCT,rejection=DB,out=MV")
    parser.add_argument("--amplitude-slope", type=float, required=True,
                        help="the circuit's amplitude error against vcb at the table's point, in %%/mV")
    parser.add_argument("--vcd", type=float, required=True, help="the tuning table's vcd, as a share of vdd")
    parser.add_argument("--tank", type=float, required=True,
                        help="the lo2x tank's error at the table's vcd, %% (zero-phase, the tune bench's vcd_tank figure)")
    parser.add_argument("--chord", type=int, default=CHORD_CODES, help="the chord's half width in vcd codes")
    parser.add_argument("--detector", type=float, default=0.5, help="shared detector path mismatch, %% at 3 sigma")
    parser.add_argument("--noise", type=float, default=0.1, help="comparator noise a decision, %% of amplitude rms")
    parser.add_argument("--offset", type=float, default=2.0, help="comparator offset, %% of amplitude, one sigma")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    data = sweep.specification()
    bands, places = [], set()
    for path in arguments.fitted:
        fitted, corner, mode, circuit = sweep.fitted_model(path)
        bands.append(Band(fitted.network.lo_hz, fitted, circuit, sweep.figures(fitted.predict()), path))
        places.add((corner, mode))
    if len(places) != 1:
        raise sweep.YieldError("the fits are at more than one corner or mode")
    corner, mode = places.pop()
    bands.sort(key=lambda band: band.frequency)
    vdd = dict((entry["name"], entry["vdd"]) for entry in data["corner"])[corner]

    # one vcb code in farads, from the model's amplitude slope and the circuit's
    code_mv = 1e3 * vdd * DAC_STEP
    middle = bands[len(bands) // 2]
    vcb_code_ff = arguments.amplitude_slope * code_mv / amplitude_slope(middle)
    loop = Loop(vcb_code_ff, BRANCH_FF[corner], arguments.vcd, arguments.chord, arguments.tank, 1e-15 * TANK_FF,
                None, arguments.detector / 3, arguments.noise, arguments.offset)
    print(f"Corner {corner}, {mode} mode. One vcb code ({code_mv:.2f} mV) is {1e15 * vcb_code_ff:+.3f} fF on lo_n on the "
          f"model, from the circuit's {arguments.amplitude_slope:+.3f} %/mV. The table's vcd is {100 * arguments.vcd:.2f}% of vdd "
          f"and the chord spans {arguments.chord} codes either side. Detector path {arguments.detector:.2f}% at 3 sigma, comparator noise {arguments.noise:.2f}% a decision "
          f"and offset {arguments.offset:.2f}% one sigma. Transistor spread: "
          + ", ".join(f"{sweep.NAMES[name]} {value:g}{sweep.UNITS[name]}" for name, value in arguments.spread.items())
          + ".\n")
    found = run(bands, sweep.inductors(), loop, arguments.spread, sweep.limits(data, corner, mode), arguments.samples,
                arguments.seed, arguments.jobs)
    report(found, bands, arguments.samples, arguments.seed)


if __name__ == "__main__":
    try:
        main()
    except (sweep.YieldError, model.ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
