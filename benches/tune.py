#!/usr/bin/env python3
"""tune bench: trim search of vcb for least phase imbalance and of vcd for the largest 4.8 GHz output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, trim, varactor

UNTABLED_VCD = 0.35


def main():
    env = bench.Environment.from_signoff()
    # make tune searches corners that the table may not hold yet, and there the balun is scanned at a vcd
    # in the middle of the table's
    table = bench.tuning_point(env.corner, env.mode, missing_ok=True)
    table_vcb, table_vcd = table if table is not None else (None, UNTABLED_VCD)

    search = trim.Search(env)
    balun = trim.balun(search.evaluate, table_vcd)
    doubler = trim.doubler(search.evaluate, balun.vcb, balun)
    # The row takes the tank's small-signal resonance at the vcd of peak output; the same tank under
    # drive comes from the doubler's settled run beside it.
    tank, tank_peak_hz = search.tank(balun.vcb, doubler.vcd)
    driven = search.driven_tank(doubler.settled, tank)
    center = 2 * bench.LO_HZ
    # the lo2x varactor branch alone at that vcd, under the settled run's own 4.8 GHz swing
    branch = varactor.branch(env, doubler.vcd, doubler.settled.out_mv / 1e3)

    # What the table's values cost comes from the fits where its values lie inside them, else from settled runs there.
    table_figures = {}
    if table is not None:
        phase_offset = balun.phase_offset(table_vcb)
        if phase_offset is None:
            (point,) = search.evaluate([(table_vcb, table_vcd)], True)
            phase_offset = abs(point.phase_error_deg - balun.phase_error_deg)
        amplitude_loss = doubler.amplitude_loss(table_vcd)
        if amplitude_loss is None:
            (point,) = search.evaluate([(balun.vcb, table_vcd)], True)
            amplitude_loss = 100 * (1 - point.out_mv / doubler.out_mv)
        table_figures = {
            "table_phase_offset_deg": phase_offset,
            "table_amplitude_loss_pct": amplitude_loss,
            "table_distance_mv": 1e3 * env.vdd * max(abs(balun.vcb - table_vcb), abs(doubler.vcd - table_vcd)),
        }

    # every run of the search, for the records
    lines = ["vcb_share,vcd_share,settled,phase_error_deg,amplitude_error_pct,out_mv"]
    lines += [f"{point.vcb:.4f},{point.vcd:.4f},{int(point.settled)},{point.phase_error_deg:.4f},"
              f"{point.amplitude_error_pct:.4f},{point.out_mv:.3f}" for point in search.runs]
    (env.folder / "runs.csv").write_text("\n".join(lines) + "\n")

    # make tune collects these from the run folder into circuit/tuning.csv
    (env.folder / "optimum.csv").write_text(f"corner,mode,vcb_share,vcd_share\n{env.corner},{env.mode},{balun.vcb:.4f},{doubler.vcd:.4f}\n")

    drift = search.drift_mv()
    bench.report({
        "vcb_optimum_pct": 100 * balun.vcb,
        "vcd_optimum_pct": 100 * doubler.vcd,
        "phase_error_deg": balun.phase_error_deg,
        "amplitude_error_pct": balun.amplitude_error_pct,
        "amplitude_imbalance_pct": abs(balun.amplitude_error_pct),
        "phase_slope_deg_per_v": balun.phase.slope / env.vdd,
        "amplitude_slope_pct_per_mv": balun.amplitude.slope / (1e3 * env.vdd),
        "out_amplitude_mv": doubler.out_mv,
        "tank_error_pct": abs(100 * (tank.frequency / center - 1)),
        "tank_offset_pct": 100 * (tank.frequency / center - 1),
        "tank_peak_offset_pct": 100 * (tank_peak_hz / center - 1),
        "tank_drive_offset_pct": 100 * (driven.frequency / center - 1),
        "tank_drive_phase_deg": driven.phase_deg,
        "tank_drive_vcd_pct": 100 * doubler.settled.vcd,
        "lo2x_branch_small_signal_ff": 1e15 * branch.small_signal_f,
        "lo2x_branch_driven_ff": 1e15 * branch.driven_f,
        "lo2x_branch_shift_ff": 1e15 * branch.shift_f,
        "lo2x_branch_shift_magnitude_ff": 1e15 * abs(branch.shift_f),
        **table_figures,
        "scan_phase_offset_deg": balun.phase.level,
        "scan_out_offset_pct": 100 * doubler.out.level / doubler.out_mv,
        "drift_mv": max(drift.values()),
        **{f"drift_{name}_mv": value for name, value in drift.items()},
        "runs": len(search.runs),
        "settled_runs": sum(point.settled for point in search.runs),
        "cpu_s": bench.cpu_seconds,
    })


if __name__ == "__main__":
    bench.command("tune", main)
