#!/usr/bin/env python3
"""lo bench: the whole circuit from power-up, pins at the tuning table's values."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench


def main():
    env = bench.Environment.from_signoff()
    vcb, vcd = bench.tuning_point(env.corner, env.mode)
    result = bench.power_up(env, "lo", vcb, vcd)

    balance, rejection, devices = result.balance, result.rejection, result.devices
    bench.report({
        "phase_imbalance_deg": balance.phase_imbalance_deg,
        "phase_error_deg": balance.phase_error_deg,
        "amplitude_imbalance_pct": balance.amplitude_imbalance_pct,
        "amplitude_error_pct": balance.amplitude_error_pct,
        "lo_amplitude_mv": result.lo_mv,
        "out_amplitude_mv": result.out_mv,
        "rejection_db": rejection.worst_db,
        "rejection_2g4_db": rejection.db[1],
        "rejection_7g2_db": rejection.db[3],
        "rejection_9g6_db": rejection.db[4],
        "power_uw": 1e6 * result.power_w,
        "vgb_mv": 1e3 * result.vgb,
        "vgd_mv": 1e3 * result.vgd,
        "drift_mv": max(result.drift_mv.values()),
        **{f"drift_{name}_mv": value for name, value in result.drift_mv.items()},
        "gate_oxide_v": max(value for name, value in devices.items() if name.endswith(("_vgs_v", "_vgd_v"))),
        "drain_source_v": max(value for name, value in devices.items() if name.endswith("_vds_v")),
        "junction_forward_v": max(value for name, value in devices.items() if name.endswith("_forward_v")),
        **devices,
        "cpu_s": bench.cpu_seconds,
    })


if __name__ == "__main__":
    bench.command("lo", main)
