#!/usr/bin/env python3
"""core bench: the extracted core between its inductors, bias and tuning network, at the table's pins."""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, trim

# the blocks around the core, as schematics
AROUND = ("aegle_inductor", "aegle_bias", "aegle_tuning", "aegle_wires", "aegle_dac", "aegle_switch", "aegle_shifter_up",
          "aegle_shifter_down", "aegle_detector", "aegle_comparator")


def main():
    env = bench.Environment.from_signoff()
    if env.low_power:
        raise bench.BenchError("the core's row is in full mode")
    vcb, vcd = bench.tuning_point(env.corner, env.mode)

    # signoff hands this configuration the extracted core alone
    netlist = env.folder / "core_and_schematics.spice"
    parts = [env.netlist.read_text()] + [(bench.ROOT / "circuit" / f"{cell}.sp").read_text() for cell in AROUND]
    netlist.write_text("\n".join(parts))
    env = dataclasses.replace(env, netlist=netlist)

    # Each slow node is judged against the operating point, where the run starts.
    result = trim.Search(env).whole("core", vcb, vcd, bench.slow_probes(env.netlist))

    rejection = result.rejection
    bench.report({
        "rejection_db": rejection.worst_db,
        "rejection_2g4_db": rejection.db[1],
        "rejection_7g2_db": rejection.db[3],
        "rejection_9g6_db": rejection.db[4],
        "out_amplitude_mv": result.out_mv,
        "lo_p_mv": 1e3 * result.balance.amplitude_p,
        "lo_n_mv": 1e3 * result.balance.amplitude_n,
        "phase_error_deg": result.balance.phase_error_deg,
        "amplitude_error_pct": result.balance.amplitude_error_pct,
        "vgb_mv": 1e3 * result.vgb,
        "vgd_mv": 1e3 * result.vgd,
        "drift_mv": max(result.drift_mv.values()),
        **{f"drift_{node}_mv": value for node, value in result.drift_mv.items()},
        "cpu_s": bench.cpu_seconds,
    })


if __name__ == "__main__":
    bench.command("core", main)
