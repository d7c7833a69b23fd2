#!/usr/bin/env python3
"""varactor bench: the lo2x varactor branch alone over vcd, for the records."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, varactor

SHARES = (0.0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.8, 1.0)
# Peak drive at lo2x, a little above the largest 4.8 GHz amplitude of each mode
DRIVE_V = {"full": 0.30, "low": 0.15}


def main():
    env = bench.Environment.from_signoff()
    drive = bench.number("SIGNOFF_DRIVE_MV", 1e3 * DRIVE_V[env.mode]) / 1e3
    figures = {"drive_mv": 1e3 * drive}
    for share in SHARES:
        found = varactor.branch(env, share, drive, name=f"branch_{round(100 * share)}")
        key = f"{round(100 * share)}pct"
        figures |= {f"small_signal_at_{key}_ff": 1e15 * found.small_signal_f, f"driven_at_{key}_ff": 1e15 * found.driven_f,
                    f"shift_at_{key}_ff": 1e15 * found.shift_f}
    figures["cpu_s"] = bench.cpu_seconds
    bench.report(figures)


if __name__ == "__main__":
    bench.command("varactor", main)
