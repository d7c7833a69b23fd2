#!/usr/bin/env python3
"""cal bench: the whole circuit sets its own tuning pins, with the logic in Icarus inside ngspice."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, cosim, measure, trim
from aegle.raw import read_raw

CLOCK_HZ = 16e6
CLOCK_EDGE_S = 1e-9
# reset is released once the supply has ramped, and the clock runs from the start
RESET_RELEASE_S = 1e-6
# cal_start comes after the bias has settled, as the drive starts, off the clock's edges as the radio's
# strobe would be; the sense path's power-up wait covers the drive's first transient
CAL_START_S = bench.DRIVE_START_S + 17e-9
# the short calibration: each search makes its last decision from a preset code
SHORT = {"TOP_BIT_B": 0, "TOP_BIT_D": 0}
# The schedule puts cal_done 35 cycles after cal_start. vcb has its final code from the start of the
# vcd searches, and vcd's last move (16 codes to the chord's midpoint) settles to a tenth of a code in
# about 300 ns, so the window starts this long after cal_done at the latest.
DONE_BY_S = CAL_START_S + 2.3e-6
SETTLE_AFTER_S = 300e-9
# make calibrate: the product's logic from reset, mid-scale codes and all seven bits
FULL_S = 26e-6
DRIFT_LEAD_S = 100e-9
DRIFT_POINTS = 256
# nodes kept beside the outputs
LOOP_NODES = ("cal_done", "cal_start", "xdut.vcb_t", "xdut.vcd_t", "xdut.dec", "xdut.det_en", "xdut.latch",
              *(f"xdut.xlogic.{bus}{i}" for bus in cosim.CODES for i in range(7)))

# Each search's window is its preset and the code below it. At typical the amplitudes balance near
# code 46 and the chord's midpoint lies near code 35, from scans of the table-mode circuit at
# vcb 38% of vdd (doc/records.md); make calibrate will give the full calibration's answers.
PRESETS = {"typical": {"PRESET_B": 46, "PRESET_D": 35}}


def main():
    env = bench.Environment.from_signoff()
    full = bench.number("SIGNOFF_FULL", 0) == 1
    if full:
        parameters, done_by = {}, CAL_START_S + FULL_S
    elif env.corner in PRESETS:
        parameters, done_by = {**SHORT, **PRESETS[env.corner]}, DONE_BY_S
    else:
        raise bench.BenchError(f"no preset codes for {env.corner}")
    window = done_by + SETTLE_AFTER_S
    vvp = cosim.build(env.folder, parameters)

    stop = window + bench.WINDOW_PERIODS / env.lo_hz
    body = calibrated(env, window)
    probes = bench.slow_probes(env.netlist)
    saved = [*bench.SAVED, *(f"v({probe})" for probe in probes.values()), *(f"v({node})" for node in LOOP_NODES)]
    control = "\n".join([f"set xtrtol={bench.TRTOL}", f"save {' '.join(saved)}", bench.tran(stop),
                         f"write cal.raw {' '.join(saved)}"])
    path = env.folder / "cal.sp"
    # ngspice runs in the deck's folder and lowercases the netlist, so the logic is named from there
    path.write_text(bench.deck(env, "AEGLE calibrates itself", body, control, logic=logic(vvp.name)))
    text = bench.run_ngspice(path, env.folder / "cal.log")
    if cosim.failed(text):
        raise bench.BenchError(f"the logic did not run in ngspice: {cosim.failed(text)[0]}")

    raw = read_raw(env.folder / "cal.raw")
    time = raw["time"]
    half = lambda name: float(np.max(raw[f"v({name})"])) / 2
    started = crossing(time, raw["v(cal_start)"], half("cal_start"), "cal_start")
    done = crossing(time, raw["v(cal_done)"], half("cal_done"), "cal_done", after=started)
    if done > done_by:
        raise bench.BenchError(f"cal_done rose at {1e6 * done:.3f} us, after the window's settling began")
    result = bench.figures(env.folder / "cal.raw", env.vdd, window, lo_hz=env.lo_hz, drive_s=bench.DRIVE_START_S)

    # The slow nodes carry the drive, so each is judged by its mean over each LO period in the
    # window against its mean over one period DRIFT_LEAD_S earlier.
    start, stop_window = measure.last_periods(time, env.lo_hz, window)
    drift = {}
    for name, probe in probes.items():
        wave = raw[f"v({probe})"]
        earlier = start - DRIFT_LEAD_S
        reference = float(np.mean(np.interp(earlier + np.arange(DRIFT_POINTS) / (DRIFT_POINTS * env.lo_hz), time, wave)))
        drift[name] = bench.drift_mv(time, wave, reference, start, stop_window, env.lo_hz)

    # the lo2x tank at the codes that the loop holds, from a small-signal run at the same pins
    inside = (time >= start) & (time <= stop_window)
    vcb, vcd = (float(np.mean(raw[f"v(xdut.{net})"][inside])) / env.vdd for net in ("vcb_t", "vcd_t"))
    tank, _ = trim.Search(env).tank(vcb, vcd)
    balance = result.balance
    bench.report({
        "amplitude_error_pct": balance.amplitude_error_pct,
        "amplitude_imbalance_pct": balance.amplitude_imbalance_pct,
        "phase_error_deg": balance.phase_error_deg,
        "phase_imbalance_deg": balance.phase_imbalance_deg,
        "out_amplitude_mv": result.out_mv,
        "rejection_db": result.rejection.worst_db,
        "tank_error_pct": 100 * (tank.frequency / (2 * env.lo_hz) - 1),
        "tank_error_magnitude_pct": abs(100 * (tank.frequency / (2 * env.lo_hz) - 1)),
        "code_b": cosim.code(raw, "code_b", vdd_dig=2 * half("cal_done")),
        "code_d": cosim.code(raw, "code_d", vdd_dig=2 * half("cal_done")),
        "vcb_share": vcb,
        "vcd_share": vcd,
        "time_us": 1e6 * (done - started),
        "power_uw": 1e6 * result.power_w,
        "drift_mv": max(drift.values()),
        **{f"drift_{name}_mv": value for name, value in drift.items()},
        "drive_us": 1e6 * (stop - bench.DRIVE_START_S),
        "cpu_s": bench.cpu_seconds,
    })


def calibrated(env: bench.Environment, window: float) -> str:
    """The top level in calibrated mode: cal_en high, a real clock, reset, then cal_start."""
    period = 1 / CLOCK_HZ
    pins = "\n".join([
        "* calibrated mode",
        f"vclk clk 0 pulse(0 {{vdd_dig}} {period / 2:g} {CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} "
        f"{period / 2 - CLOCK_EDGE_S:g} {period:g})",
        f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + CLOCK_EDGE_S:g} {{vdd_dig}})",
        "vcal_en cal_en 0 {vdd_dig}",
        f"vcal_start cal_start 0 pwl(0 0 {CAL_START_S:g} 0 {CAL_START_S + CLOCK_EDGE_S:g} {{vdd_dig}})",
    ])
    return bench.circuit(env, 0.5, 0.5, window=window, pins=pins)


def logic(vvp: str) -> str:
    return "\n".join(cosim.subcircuit(vvp))


def crossing(time, wave, level: float, name: str, after: float = 0.0) -> float:
    rising = np.nonzero((wave[:-1] < level) & (wave[1:] >= level) & (time[1:] > after))[0]
    if not len(rising):
        raise bench.BenchError(f"{name} never rose")
    index = rising[0]
    return float(np.interp(level, wave[index:index + 2], time[index:index + 2]))


if __name__ == "__main__":
    bench.command("cal", main)
