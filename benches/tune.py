#!/usr/bin/env python3
"""tune bench: trim search of vcb for least phase imbalance and of vcd for the largest 4.8 GHz output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, trim


def main():
    env = bench.Environment.from_signoff()
    table_vcb, table_vcd = bench.tuning_point(env.corner, env.mode)

    search = trim.Search(env)
    balun = search.vcb(table_vcd)
    doubler = search.vcd(balun.vcb)
    tank_error = search.tank_error_pct(balun.vcb, doubler.vcd)

    # make tune collects these from the run folder into circuit/tuning.csv
    (env.folder / "optimum.csv").write_text(f"corner,mode,vcb_share,vcd_share\n{env.corner},{env.mode},{balun.vcb:.4f},{doubler.vcd:.4f}\n")

    bench.report({
        "vcb_optimum_pct": 100 * balun.vcb,
        "vcd_optimum_pct": 100 * doubler.vcd,
        "phase_error_deg": balun.phase_error_deg,
        "amplitude_imbalance_pct": abs(balun.amplitude_error_pct),
        "out_amplitude_mv": doubler.out_mv,
        "tank_error_pct": abs(tank_error),
        "tank_offset_pct": tank_error,
        "table_distance_mv": 1e3 * env.vdd * max(abs(balun.vcb - table_vcb), abs(doubler.vcd - table_vcd)),
        "runs": len(search.runs),
        "cpu_s": bench.cpu_seconds,
    })


if __name__ == "__main__":
    bench.command("tune", main)
