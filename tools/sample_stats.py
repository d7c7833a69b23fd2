#!/usr/bin/env python3
"""Statistics of the mismatch samples that signoff lists in spec/values.csv."""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<where>.+) sample (?P<number>\d+)$")


class StatsError(RuntimeError):
    pass


def samples(path: Path) -> dict[str, dict]:
    """Each row's sample values, unit and place, from a values.csv; rows without samples are left out."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StatsError(f"cannot read {path}: {error}") from None
    found = {}
    for row in rows:
        if not {"row", "where", "value", "unit"} <= set(row) or None in row.values():
            raise StatsError(f"{path}: unreadable line {row}")
        match = SAMPLE.match(row["where"])
        if not match:
            continue
        try:
            value = float(row["value"])
        except ValueError:
            raise StatsError(f"{path}: {row['row']} has the value {row['value']!r}") from None
        if not math.isfinite(value):
            raise StatsError(f"{path}: {row['row']} has the value {value}")
        entry = found.setdefault(row["row"], {"where": match["where"], "unit": row["unit"], "values": {}})
        if match["where"] != entry["where"] or match["number"] in entry["values"]:
            raise StatsError(f"{path}: {row['row']} mixes places or repeats sample {match['number']}")
        entry["values"][match["number"]] = value
    return found


def summary(values: list[float]) -> dict[str, float]:
    if len(values) < 2:
        raise StatsError(f"statistics need at least 2 samples, not {len(values)}")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"samples": len(values), "mean": mean, "sigma": sigma, "mean_less_3sigma": mean - 3 * sigma,
            "mean_plus_3sigma": mean + 3 * sigma, "least": min(values), "greatest": max(values)}


def main(arguments: list[str]) -> int:
    if not arguments:
        print("usage: sample_stats.py VALUES_CSV [ROW ...]", file=sys.stderr)
        return 2
    try:
        found = samples(Path(arguments[0]))
        names = arguments[1:] or sorted(found)
        if not names:
            raise StatsError(f"{arguments[0]} lists no samples")
        missing = [name for name in names if name not in found]
        if missing:
            raise StatsError(f"{arguments[0]} has no samples of {', '.join(missing)}")
        print("| Row | Where | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest | Unit |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        for name in names:
            entry = found[name]
            figures = summary(list(entry["values"].values()))
            numbers = " | ".join(f"{figures[key]:.4g}" for key in
                                 ("mean", "sigma", "mean_less_3sigma", "mean_plus_3sigma", "least", "greatest"))
            print(f"| {name} | {entry['where']} | {figures['samples']} | {numbers} | {entry['unit']} |")
    except StatsError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
