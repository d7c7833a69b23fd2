#!/usr/bin/env python3
"""Yield against inductor matching: the whole circuit's figures, spread by the model's inductor draws and the
transistor records."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, model

MATCHING = (0.001, 0.002, 0.005)
# the lo bench's own draw in a mismatch sample
RECORD_MATCHING = 0.001
TARGET = 0.999
FIGURES = ("phase_error_deg", "amplitude_error_pct", "rejection_db", "out_mv")
PRINTED = {"phase_error_deg": "phase_error_deg", "amplitude_error_pct": "amplitude_error_pct",
           "rejection_db": "rejection_db", "out_mv": "out_amplitude_mv"}
# The signed errors are held to the imbalance rows, which bound their size after tuning.
SPEC_FIGURES = {"phase_error_deg": "lo.phase_imbalance_deg", "amplitude_error_pct": "lo.amplitude_imbalance_pct",
                "rejection_db": "lo.rejection_db", "out_mv": "lo.out_amplitude_mv"}
SIGNED = ("phase_error_deg", "amplitude_error_pct")
NAMES = {"phase_error_deg": "phase error", "amplitude_error_pct": "amplitude error", "rejection_db": "rejection",
         "out_mv": "4.8 GHz amplitude"}
UNITS = {"phase_error_deg": " deg", "amplitude_error_pct": "%", "rejection_db": " dB", "out_mv": " mV"}
LIMITS = bench.ROOT / "signoff" / "aegle.limits.toml"
MODES = ("full", "low")
MIN_SAMPLES = 10
# MIM density and matching of the kit's cap_cmim, as the mismatch library draws it
MIM_F_PER_UM2 = 1.5e-15
MIM_SIGMA_UM = 0.01
QUALITY = 10
SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
LOW_POWER = re.compile(r"(?:^|_)lp_(?P<value>[0-9.]+)(?=_|$)")
PRINTED_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class YieldError(RuntimeError):
    pass


# the circuit and the specification

def inductors(path: Path = bench.ROOT / "circuit" / "aegle.sp") -> dict:
    """Each inductor's model nodes, inductance and the frequency of its loss, from the top level."""
    found = {}
    for line in bench.subcircuit(bench.spice_lines(path.read_text()), "aegle") or []:
        words = line.split()
        if "aegle_inductor" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        ends = [None if node in ("vdd", "vss") else node for node in words[1:3]]
        if ends[0] is None:
            ends.reverse()
        found[words[0]] = (ends[0], ends[1], spice_number(values["l"]), spice_number(values["f"]))
    if len(found) != 4:
        raise YieldError(f"{path} has {len(found)} inductors, not the four of the design")
    return found


def tank_units(path: Path = bench.ROOT / "circuit" / "aegle_balun.sp") -> dict:
    """Capacitance and its one-sigma mismatch on lo_p and lo_n, from the MIM units of the tanks."""
    sigma = {"lo_p": 0.0, "lo_n": 0.0}
    for line in bench.spice_lines(path.read_text()):
        words = line.split()
        if "cap_cmim" in words and words[1] in sigma and words[2] == "vss":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            area = 1e12 * spice_number(values["w"]) * spice_number(values["l"])
            capacitance = MIM_F_PER_UM2 * area
            sigma[words[1]] = math.hypot(sigma[words[1]], capacitance * MIM_SIGMA_UM / math.sqrt(area))
    return sigma


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise YieldError(f"{text!r} is not a SPICE number")
    suffix = match[2].lower()[:1]
    return float(match[1]) * scale.get(suffix, 1.0)


def specification(path: Path = LIMITS) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"cannot read the limits: {error}") from None


def corners(data: dict) -> list:
    names = [entry.get("name") for entry in data.get("corner", []) if isinstance(entry, dict)]
    if not names or not all(isinstance(name, str) for name in names):
        raise YieldError("the limits name no corners")
    return names


def limits(data: dict, corner: str, mode: str) -> dict:
    """Each figure's bounds (low, high, None where open) at a corner and mode, from the specification's rows.

    The specification holds the balance and the rejection in full mode only, and low-power mode is held
    to the same rows, as the trim search holds it.
    """
    rows = [row for row in data.get("spec", []) if isinstance(row, dict)]
    bounds = {}
    for name, figure in SPEC_FIGURES.items():
        def held(low_power):
            return [row for row in rows if row.get("figure") == figure and not row.get("stretch")
                    and not row.get("samples") and corner in row.get("corners", [corner])
                    and bool(row.get("at", {}).get("lp", 0)) == low_power]

        found = held(mode == "low") or held(False)
        lows = [row["min"] for row in found if "min" in row]
        highs = [row["max"] for row in found if "max" in row]
        if not found or not all(isinstance(value, (int, float)) for value in lows + highs):
            raise YieldError(f"the limits hold {figure} at {corner} in {mode} mode in no row with numbers")
        low, high = (max(lows) if lows else None), (min(highs) if highs else None)
        if name in SIGNED:
            if high is None or high <= 0 or low is not None:
                raise YieldError(f"the limits bound {figure} other than by a positive max")
            low = -high
        bounds[name] = (low, high)
    return bounds


# inputs

def fitted_model(path: Path):
    """A model bench's fit, with its corner, mode and the whole circuit's figures from the same run."""
    fitted, notes = model.load(path)
    corner, mode, circuit = notes.get("corner"), notes.get("mode"), notes.get("circuit")
    if mode not in MODES or not isinstance(corner, str):
        raise YieldError(f"{path} names no corner and mode")
    if not isinstance(circuit, dict) or set(circuit) != set(FIGURES):
        raise YieldError(f"{path} holds no whole-circuit figures; it was written by an older model bench")
    for name, value in circuit.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise YieldError(f"{path}: the whole circuit's {name} is {value!r}")
    return fitted, corner, mode, {name: float(circuit[name]) for name in FIGURES}


def place(where: str, known: list) -> tuple:
    """Corner and mode of a run folder's name as signoff writes it (slow_hot_lp_1.0_sample_10001)."""
    matches = [corner for corner in known if where == corner or where.startswith(corner + "_")]
    if not matches:
        raise YieldError(f"{where} is at none of the corners {', '.join(known)}")
    low_power = LOW_POWER.search(where[len(max(matches, key=len)):])
    try:
        mode = "low" if low_power and float(low_power["value"]) == 1 else "full"
    except ValueError:
        raise YieldError(f"{where}: unreadable lp setting") from None
    return max(matches, key=len), mode


def printout(log: Path) -> dict:
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED_LINE.match(line.strip())
        if match:
            found.setdefault(match["name"], []).append(match["value"])
    return found


def record(folder: Path, corner: str, mode: str, known: list) -> dict:
    """Figures of each mismatch sample of a lo run at a corner and mode, from the samples' own printouts."""
    values = {name: {} for name in FIGURES}
    logs = sorted(folder.glob("*_sample_*/command.log"))
    for log in logs:
        match = SAMPLE.match(log.parent.name)
        if not match:
            raise YieldError(f"{log.parent} is not named as a sample")
        where = place(match["where"], known)
        if where != (corner, mode):
            raise YieldError(f"{log.parent} is a sample at {where[0]} in {where[1]} mode, not at {corner} in {mode} mode")
        printed = printout(log)
        for name, key in PRINTED.items():
            if len(printed.get(key, [])) != 1:
                raise YieldError(f"{log} prints {key} {len(printed.get(key, []))} times, not once")
            try:
                value = float(printed[key][0])
            except ValueError:
                raise YieldError(f"{log}: {key} is {printed[key][0]!r}") from None
            if not math.isfinite(value):
                raise YieldError(f"{log}: {key} is {value}")
            values[name][match["number"]] = value
    if len(logs) < MIN_SAMPLES:
        raise YieldError(f"{folder} holds {len(logs)} mismatch samples, too few for a spread")
    return values


def pair(text: str) -> tuple:
    """CORNER:MODE=FOLDER."""
    match = re.fullmatch(r"(?P<corner>\w+):(?P<mode>\w+)=(?P<folder>.+)", text)
    if not match or match["mode"] not in MODES:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:MODE=FOLDER with MODE full or low")
    return (match["corner"], match["mode"]), Path(match["folder"])


# the sweep

def figures(prediction: model.Prediction) -> dict:
    return {"phase_error_deg": prediction.phase_error_deg, "amplitude_error_pct": prediction.amplitude_error_pct,
            "rejection_db": prediction.worst_rejection_db, "out_mv": prediction.out_mv}


def drawn(fitted: model.Fitted, coils: dict, shares: dict, capacitors: dict | None = None) -> model.Network:
    network = fitted.network
    orders = np.arange(1, model.HARMONICS + 1)
    for name, share in shares.items():
        first, second, inductance, frequency = coils[name]
        network = network.with_admittance(first, second, model.inductor_change(inductance, frequency, QUALITY, share,
                                                                               network.lo_hz))
    for node, change in (capacitors or {}).items():
        network = network.with_admittance(node, None, 1j * orders * 2 * np.pi * network.lo_hz * change)
    return network


def changes(fitted: model.Fitted, coils: dict, draws: np.ndarray, matching: float) -> dict:
    """The model's change in each figure, from its own nominal, for each draw of the four inductors."""
    nominal = figures(fitted.predict())
    moved = {name: np.empty(len(draws)) for name in FIGURES}
    for index, draw in enumerate(draws):
        found = figures(fitted.predict(drawn(fitted, coils, {coil: matching * z for coil, z in zip(coils, draw)})))
        for name in FIGURES:
            moved[name][index] = found[name] - nominal[name]
    return moved


def centred(circuit: dict, moved: dict, transistor: dict, normal: np.ndarray) -> dict:
    """Samples about the whole circuit's figures, with the model's inductor changes and a transistor draw each.

    The model reads the balance up to a degree and a percent away from the circuit, so it gives only
    the spread and never the centre.
    """
    return {name: circuit[name] + moved[name] + transistor[name] * normal[:, index] for index, name in enumerate(FIGURES)}


def transistor_spread(record_values: dict, bare: dict | None, inductor_sigma: dict) -> tuple:
    """One-sigma transistor and capacitor spread of each figure, and where it came from.

    With no record of matched inductors, the record's variance less the model's inductor variance at the
    record's own matching stands in, floored at zero.
    """
    if bare is not None:
        return {name: sigma(bare[name]) for name in FIGURES}, f"record with matched inductors, {len(bare[FIGURES[0]])} samples"
    spread = {name: math.sqrt(max(sigma(record_values[name]) ** 2 - inductor_sigma[name] ** 2, 0.0)) for name in FIGURES}
    floored = [NAMES[name] for name in FIGURES if spread[name] == 0]
    note = (f"0.1% record less the model's inductor part, {len(record_values[FIGURES[0]])} samples"
            + (f" (the model's inductor part alone exceeds the record for the {', '.join(floored)}, taken as 0)"
               if floored else ""))
    return spread, note


def sigma(values) -> float:
    return float(np.std(list(values.values()) if isinstance(values, dict) else values, ddof=1))


def inside(values: np.ndarray, bounds: tuple) -> np.ndarray:
    low, high = bounds
    passed = np.ones(len(values), dtype=bool)
    if low is not None:
        passed &= values >= low
    if high is not None:
        passed &= values <= high
    return passed


def gaussian_yield(mean: float, spread: float, bounds: tuple) -> float:
    low, high = bounds
    if spread <= 0:
        return float(inside(np.array([mean]), bounds)[0])

    def below(limit):
        return 0.5 * (1 + math.erf((limit - mean) / (spread * math.sqrt(2))))

    return (1.0 if high is None else below(high)) - (0.0 if low is None else below(low))


def needed_matching(mean: float, transistor: float, per_matching: float, bounds: tuple) -> float | None:
    """Largest inductor matching, one sigma, with a Gaussian yield of TARGET; None where even 0 misses it."""
    found = None
    for matching in np.linspace(0, 0.01, 2001):
        if gaussian_yield(mean, math.hypot(transistor, per_matching * matching), bounds) < TARGET:
            break
        found = float(matching)
    return found


# one corner and mode

@dataclass
class Case:
    corner: str
    mode: str
    source: Path
    fitted: model.Fitted
    circuit: dict
    bounds: dict
    record: dict
    bare: dict | None


def run(case: Case, coils: dict, samples: int, seed: int, known: list) -> dict:
    fitted, circuit, bounds = case.fitted, case.circuit, case.bounds
    nominal = figures(fitted.predict())
    print(f"## {case.corner}, {case.mode} mode\n")
    print(f"Model ({case.source}): " + ", ".join(show(name, nominal[name]) for name in FIGURES) + ".")
    print("Whole circuit in the same run, the centre of the samples: "
          + ", ".join(show(name, circuit[name]) for name in FIGURES) + ".")
    print("Limits: " + ", ".join(f"{NAMES[name]} {bound_text(bounds[name], UNITS[name])}" for name in FIGURES) + ".")

    # Every case draws from its own stream, so that its figures don't hang on the order of the inputs.
    rng = np.random.default_rng([seed, known.index(case.corner), MODES.index(case.mode)])
    draws = rng.standard_normal((samples, len(coils)))
    normal = rng.standard_normal((samples, len(FIGURES)))
    moved = {matching: changes(fitted, coils, draws, matching) for matching in MATCHING}
    inductor_sigma = {name: sigma(moved[RECORD_MATCHING][name]) for name in FIGURES}
    transistor, basis = transistor_spread(case.record, case.bare, inductor_sigma)
    print(f"Transistor and capacitor spread: {basis}: "
          + ", ".join(show(name, transistor[name], signed=False) for name in FIGURES) + ".\n")

    # each source alone, by its one-sigma draw on the model
    print("| Source at 0.1% inductor matching | Phase sigma | Amplitude sigma | Share of phase variance | "
          "Share of amplitude variance |\n|---|---|---|---|---|")
    sources = {}
    for name in coils:
        found = figures(fitted.predict(drawn(fitted, coils, {name: RECORD_MATCHING})))
        sources[f"inductor {name[1:]}"] = {figure: abs(found[figure] - nominal[figure]) for figure in SIGNED}
    mim = {}
    for node, capacitance in tank_units().items():
        found = figures(fitted.predict(drawn(fitted, coils, {}, {node: capacitance})))
        mim[node] = {figure: abs(found[figure] - nominal[figure]) for figure in SIGNED}
    sources["tank MIM units"] = {figure: math.hypot(*(entry[figure] for entry in mim.values())) for figure in SIGNED}
    sources["transistors (spread less MIM units)"] = {
        figure: math.sqrt(max(transistor[figure] ** 2 - sources["tank MIM units"][figure] ** 2, 0)) for figure in SIGNED}
    totals = {figure: math.sqrt(sum(entry[figure] ** 2 for entry in sources.values())) for figure in SIGNED}
    for name, entry in sources.items():
        shares = [100 * entry[figure] ** 2 / totals[figure] ** 2 if totals[figure] else 0.0 for figure in SIGNED]
        print(f"| {name} | {entry[SIGNED[0]]:.3f} deg | {entry[SIGNED[1]]:.3f}% | {shares[0]:.1f}% | {shares[1]:.1f}% |")
    print(f"| all | {totals[SIGNED[0]]:.3f} deg | {totals[SIGNED[1]]:.3f}% | | |\n")

    results = {}
    print(f"| Inductor matching | Figure | Mean | Sigma | Yield ({samples} samples, seed {seed}) |\n|---|---|---|---|---|")
    for matching in MATCHING:
        values = centred(circuit, moved[matching], transistor, normal)
        passed = np.ones(samples, dtype=bool)
        for name in FIGURES:
            within = inside(values[name], bounds[name])
            passed &= within
            results[matching, name] = (float(values[name].mean()), sigma(values[name]), float(within.mean()))
            print(f"| {100 * matching:.1f}% | {NAMES[name]} | {values[name].mean():.3f} | {sigma(values[name]):.3f} | "
                  f"{100 * within.mean():.1f}% |")
        results[matching, "all"] = (math.nan, math.nan, float(passed.mean()))
        print(f"| {100 * matching:.1f}% | all four | | | {100 * passed.mean():.1f}% |")

    # the sweep's 0.1% point beside the transistor record, which drew its inductors at 0.1%
    print(f"\n| Figure at 0.1% | Sweep: mean, sigma, yield | Record ({len(case.record[FIGURES[0]])} samples): mean, "
          "sigma, Gaussian yield, samples inside |\n|---|---|---|")
    counted = {}
    for name in FIGURES:
        numbers = np.array(list(case.record[name].values()))
        mean, spread = float(numbers.mean()), sigma(numbers)
        counted[name] = (mean, spread, gaussian_yield(mean, spread, bounds[name]), int(inside(numbers, bounds[name]).sum()),
                         len(numbers))
        swept = results[RECORD_MATCHING, name]
        print(f"| {NAMES[name]} | {swept[0]:.3f}, {swept[1]:.3f}, {100 * swept[2]:.1f}% | {mean:.3f}, {spread:.3f}, "
              f"{100 * counted[name][2]:.1f}%, {counted[name][3]} of {len(numbers)} |")

    print()
    needed = {}
    for name in SIGNED:
        per_matching = inductor_sigma[name] / RECORD_MATCHING
        needed[name] = needed_matching(circuit[name], transistor[name], per_matching, bounds[name])
        if needed[name] is None:
            print(f"{NAMES[name].capitalize()} at {100 * TARGET:.1f}%: not reached at any matching; with matched "
                  f"inductors the Gaussian yield is {100 * gaussian_yield(circuit[name], transistor[name], bounds[name]):.2f}% "
                  f"(centre {circuit[name]:+.2f}{UNITS[name]}, {transistor[name]:.2f}{UNITS[name]} from transistors).")
        else:
            print(f"{NAMES[name].capitalize()} at {100 * TARGET:.1f}%: inductor matching of at most {100 * needed[name]:.3f}% "
                  f"one sigma (Gaussian, centre {circuit[name]:+.2f}{UNITS[name]}, {transistor[name]:.2f}{UNITS[name]} from "
                  f"transistors, {inductor_sigma[name]:.2f}{UNITS[name]} per 0.1%).")

    # what the inductors add on the same transistor samples, where both records exist
    if case.bare is not None:
        common = sorted(set(case.bare[FIGURES[0]]) & set(case.record[FIGURES[0]]))
        if len(common) < MIN_SAMPLES:
            raise YieldError(f"the records at {case.corner} in {case.mode} mode share {len(common)} samples, too few")
        for name in SIGNED:
            moved_by = sigma([case.record[name][number] - case.bare[name][number] for number in common])
            print(f"Check at 0.1%: the inductor draws move the {NAMES[name]} of {len(common)} transistor samples by "
                  f"{moved_by:.3f}{UNITS[name]} one sigma (model {inductor_sigma[name]:.3f}{UNITS[name]}), and those "
                  f"samples' sigma is {sigma([case.record[name][number] for number in common]):.3f}{UNITS[name]} "
                  f"(sweep {results[RECORD_MATCHING, name][1]:.3f}{UNITS[name]}).")
    print()
    return {"results": results, "record": counted, "needed": needed}


def show(name: str, value: float, signed: bool = True) -> str:
    digits = 1 if name in ("rejection_db", "out_mv") else 2
    return f"{NAMES[name]} {value:{'+' if signed and name in SIGNED else ''}.{digits}f}{UNITS[name]}"


def bound_text(bounds: tuple, unit: str) -> str:
    low, high = bounds
    if low is not None and high is not None:
        return f"within {low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if high is None else f"at most {high:g}{unit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fitted", type=Path, nargs="+", help="model.json of each model bench run")
    parser.add_argument("--record", type=pair, action="append", default=[], metavar="CORNER:MODE=FOLDER",
                        help="the lo mismatch samples with 0.1%% inductor draws at a corner and mode")
    parser.add_argument("--bare", type=pair, action="append", default=[], metavar="CORNER:MODE=FOLDER",
                        help="the same samples with the inductors matched")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--png", type=Path)
    parser.add_argument("--run", default="", help="the run that made the plot, for its caption")
    arguments = parser.parse_args()
    if arguments.samples < MIN_SAMPLES:
        raise YieldError(f"{arguments.samples} samples a point are too few")

    data = specification()
    known = corners(data)
    records, bares = (dict_of(entries, option) for entries, option in ((arguments.record, "--record"),
                                                                        (arguments.bare, "--bare")))
    cases = []
    for path in arguments.fitted:
        fitted, corner, mode, circuit = fitted_model(path)
        if corner not in known:
            raise YieldError(f"{path} was fitted at {corner}, which the limits don't name")
        if any((case.corner, case.mode) == (corner, mode) for case in cases):
            raise YieldError(f"two fits at {corner} in {mode} mode")
        if (corner, mode) not in records:
            raise YieldError(f"no transistor record at {corner} in {mode} mode (--record {corner}:{mode}=FOLDER)")
        bare = bares.get((corner, mode))
        cases.append(Case(corner, mode, path, fitted, circuit, limits(data, corner, mode),
                          record(records[corner, mode], corner, mode, known),
                          None if bare is None else record(bare, corner, mode, known)))
    unused = (set(records) | set(bares)) - {(case.corner, case.mode) for case in cases}
    if unused:
        raise YieldError("records with no fit: " + ", ".join(f"{corner}:{mode}" for corner, mode in sorted(unused)))
    cases.sort(key=lambda case: (known.index(case.corner), MODES.index(case.mode)))

    coils = inductors()
    found = {(case.corner, case.mode): run(case, coils, arguments.samples, arguments.seed, known) for case in cases}

    print("## Amplitude and phase yield at 0.1% inductor matching\n")
    print("| Corner | Mode | Amplitude, sweep | Amplitude, record (Gaussian, inside) | Phase, sweep | "
          "Phase, record (Gaussian, inside) | All four, sweep |\n|---|---|---|---|---|---|---|")
    for (corner, mode), entry in found.items():
        cells = []
        for name in reversed(SIGNED):
            counted = entry["record"][name]
            cells += [f"{100 * entry['results'][RECORD_MATCHING, name][2]:.1f}%",
                      f"{100 * counted[2]:.1f}%, {counted[3]} of {counted[4]}"]
        print(f"| {corner} | {mode} | {' | '.join(cells)} | {100 * entry['results'][RECORD_MATCHING, 'all'][2]:.1f}% |")

    if arguments.png:
        plot(arguments.png, found, f"{arguments.run}, {arguments.samples} samples a point, seed {arguments.seed}")


def dict_of(entries: list, option: str) -> dict:
    found = {}
    for key, folder in entries:
        if key in found:
            raise YieldError(f"{option} names {key[0]}:{key[1]} twice")
        found[key] = folder
    return found


def plot(path: Path, found: dict, caption: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.5), dpi=100, sharey=True)
    for axes, name in zip(panels, SIGNED):
        for number, ((corner, mode), entry) in enumerate(found.items()):
            colour = f"C{number}"
            axes.plot([100 * matching for matching in MATCHING],
                      [100 * entry["results"][matching, name][2] for matching in MATCHING],
                      marker="o", color=colour, label=f"{corner}, {mode}")
            axes.plot([100 * RECORD_MATCHING], [100 * entry["record"][name][2]], marker="x", markersize=8,
                      linestyle="none", color=colour)
        axes.set_title(f"{NAMES[name].capitalize()} (x: transistor record, Gaussian)", fontsize=9)
        axes.set_xlabel("inductor matching, one sigma (%)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("yield (%)")
    panels[0].legend(fontsize=7)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, model.ModelError, OSError, ImportError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
