#!/usr/bin/env python3
"""Yield against inductor matching, on the harmonic model."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, model

MATCHING = (0.001, 0.002, 0.005)
# the specification's limits at the corner, full mode
LIMITS = {"phase_error_deg": (-5, 5), "amplitude_error_pct": (-4, 4), "rejection_db": (25, None), "out_mv": (150, None)}
RECORD_FIGURES = {"phase_error_deg": "phase_error_deg", "amplitude_error_pct": "amplitude_error_pct",
                  "rejection_db": "rejection_db", "out_mv": "out_amplitude_mv"}
# MIM density and matching of the kit's cap_cmim, as the mismatch library draws it
MIM_F_PER_UM2 = 1.5e-15
MIM_SIGMA_UM = 0.01
QUALITY = 10
SAMPLE = re.compile(r"sample_(\d+)$")


class YieldError(RuntimeError):
    pass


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


def figures(prediction: model.Prediction) -> dict:
    return {"phase_error_deg": prediction.phase_error_deg, "amplitude_error_pct": prediction.amplitude_error_pct,
            "rejection_db": prediction.worst_rejection_db, "out_mv": prediction.out_mv}


def record(folder: Path) -> dict:
    """Figures of each mismatch sample of a lo run, from the samples' own printouts."""
    values = {name: {} for name in RECORD_FIGURES}
    for log in sorted(folder.glob("*sample_*/command.log")):
        number = SAMPLE.search(log.parent.name)[1]
        printed = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        for name, key in RECORD_FIGURES.items():
            if key not in printed:
                raise YieldError(f"{log} prints no {key}")
            values[name][number] = float(printed[key])
    if len(values["phase_error_deg"]) < 10:
        raise YieldError(f"{folder} holds {len(values['phase_error_deg'])} mismatch samples, too few for a spread")
    return values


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fitted", type=Path, help="model.json of a model bench run")
    parser.add_argument("bare", type=Path, help="run folder of the lo samples with matched inductors")
    parser.add_argument("matched", type=Path, help="run folder of the same samples with 0.1%% inductor draws")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--png", type=Path)
    parser.add_argument("--run", default="", help="the run that made the plot, for its caption")
    arguments = parser.parse_args()

    fitted, notes = model.load(arguments.fitted)
    coils = inductors()
    nominal = figures(fitted.predict())
    bare = record(arguments.bare)
    spread = {name: float(np.std(list(values.values()), ddof=1)) for name, values in bare.items()}

    # phase sigma of each source alone, by one-sigma draws of the model at 0.1%
    print(f"Model fitted at {notes['corner']}, {notes['mode']} mode: phase error {nominal['phase_error_deg']:+.2f} deg, "
          f"amplitude error {nominal['amplitude_error_pct']:+.2f}%, rejection {nominal['rejection_db']:.1f} dB, "
          f"4.8 GHz {nominal['out_mv']:.1f} mV\n")
    sources = {}
    for name in coils:
        moved = figures(fitted.predict(drawn(fitted, coils, {name: 0.001})))
        sources[f"inductor {name[1:]}"] = abs(moved["phase_error_deg"] - nominal["phase_error_deg"])
    capacitors = tank_units()
    sources["tank MIM units"] = math.hypot(*(abs(figures(fitted.predict(drawn(fitted, coils, {}, {node: sigma})))
                                                 ["phase_error_deg"] - nominal["phase_error_deg"])
                                             for node, sigma in capacitors.items()))
    transistors = math.sqrt(max(spread["phase_error_deg"] ** 2 - sources["tank MIM units"] ** 2, 0))
    total = math.sqrt(sum(value ** 2 for value in sources.values()) + transistors ** 2)
    print("| Source of phase spread at 0.1% inductor matching | Sigma | Share of variance |\n|---|---|---|")
    for name, value in {**sources, "transistors (record less MIM units)": transistors}.items():
        print(f"| {name} | {value:.3f} deg | {100 * value ** 2 / total ** 2:.1f}% |")
    print(f"| all | {total:.3f} deg | |\n")

    rng = np.random.default_rng(arguments.seed)
    rows, curves = [], {}
    for matching in MATCHING:
        samples = {name: [] for name in LIMITS}
        for _ in range(arguments.samples):
            shares = {name: matching * draw for name, draw in zip(coils, rng.standard_normal(len(coils)))}
            moved = figures(fitted.predict(drawn(fitted, coils, shares)))
            for name in LIMITS:
                samples[name].append(moved[name] + spread[name] * rng.standard_normal())
        passed = np.ones(arguments.samples, dtype=bool)
        for name, (low, high) in LIMITS.items():
            values = np.array(samples[name])
            inside = np.ones_like(passed)
            if low is not None:
                inside &= values >= low
            if high is not None:
                inside &= values <= high
            passed &= inside
            curves.setdefault(name, []).append(100 * inside.mean())
            rows.append((matching, name, values.mean(), values.std(ddof=1), 100 * inside.mean()))
        curves.setdefault("all", []).append(100 * passed.mean())
        rows.append((matching, "all four", math.nan, math.nan, 100 * passed.mean()))

    print(f"| Inductor matching | Figure | Mean | Sigma | Yield ({arguments.samples} samples, seed {arguments.seed}) |")
    print("|---|---|---|---|---|")
    for matching, name, mean, sigma, share in rows:
        stats = "| |" if math.isnan(mean) else f"| {mean:.3f} | {sigma:.3f} |"
        print(f"| {100 * matching:.1f}% | {name} {stats} {share:.1f}% |")

    # matching for 99.9% on the phase row, with the inductor part of the phase sigma linear in the matching
    per_matching = math.sqrt(sum(value ** 2 for key, value in sources.items() if key.startswith("inductor"))) / 0.001
    mean = nominal["phase_error_deg"]
    needed = None
    for matching in np.linspace(1e-5, 0.01, 2000):
        sigma = math.hypot(spread["phase_error_deg"], per_matching * matching)
        inside = 0.5 * (math.erf((5 - mean) / (sigma * math.sqrt(2))) - math.erf((-5 - mean) / (sigma * math.sqrt(2))))
        if inside < 0.999:
            break
        needed = matching
    print(f"\nPhase row at 99.9%: inductor matching of at most {100 * needed:.3f}% one sigma (Gaussian, mean "
          f"{mean:+.2f} deg, {spread['phase_error_deg']:.2f} deg from transistors, {per_matching * 0.001:.2f} deg per 0.1%)")

    # the 0.1% point against the record: the same samples with and without inductor draws
    matched = record(arguments.matched)
    common = sorted(set(bare["phase_error_deg"]) & set(matched["phase_error_deg"]))
    differences = [matched["phase_error_deg"][number] - bare["phase_error_deg"][number] for number in common]
    measured = float(np.std(differences, ddof=1))
    with_draws = float(np.std([matched["phase_error_deg"][number] for number in common], ddof=1))
    print(f"Check at 0.1%: the inductor draws move the phase error of {len(common)} transistor samples by "
          f"{measured:.3f} deg one sigma (model {per_matching * 0.001:.3f} deg), and those samples' phase sigma is "
          f"{with_draws:.3f} deg (sweep {rows[0][3]:.3f} deg)")

    if arguments.png:
        plot(arguments.png, curves, notes, f"{arguments.run}, {arguments.samples} samples a point, seed {arguments.seed}")


def plot(path: Path, curves: dict, notes: dict, caption: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    labels = {"phase_error_deg": "phase imbalance", "amplitude_error_pct": "amplitude imbalance",
              "rejection_db": "rejection", "out_mv": "4.8 GHz amplitude", "all": "all four"}
    for name, values in curves.items():
        axes.plot([100 * matching for matching in MATCHING], values, marker="o", label=labels[name])
    axes.set_xlabel("inductor matching, one sigma (%)")
    axes.set_ylabel("yield (%)")
    axes.set_title(f"Yield on the model, {notes['corner']}, fitted on the extracted core", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, model.ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
