#!/usr/bin/env python3
"""quiet bench: the whole circuit from a 1 ns supply ramp with no drive, kicked once its bias has settled."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, stability
from aegle.raw import read_raw

RAMP_S = 1e-9
# At slow the bias is still rising at 3 us after the ramp, 0.5 to 0.8 mV per 100 ns on the RF
# gates (doc/failures.md), and has settled by 5.5 us.
KICK_S = 5.5e-6
BIAS_WINDOW_S = (5.3e-6, 5.5e-6)

# Charge of each kick, in C. A 2.4 GHz ring loses about 6.5 dB a ns, and these leave every output
# ringing at 15 mV or more from 1 to 3 ns after the kick.
KICKS = {"lo_p": 120e-15, "lo_n": 40e-15, "lo2x": 100e-15, "gate": 12e-15}
NODES = {"lo_p": "lo_p", "lo_n": "lo_n", "lo2x": "lo2x", "gate": "xdut.gate"}
SWING_NODES = ("lo_p", "lo_n", "lo2x")
# An undamped ring must fail the stability row by a wide margin, so every output must start
# its ring at least ten times the row's 1 mV.
KICK_LEAST_MV = 10

# one PSP device in each replica, and the name under which ngspice writes its drain current
REPLICAS = {"ib": "@n.xdut.xbias.xmrb1.nsg13_lv_nmos[ids]", "id": "@n.xdut.xbias.xmrd1.nsg13_lv_nmos[ids]"}
SAVED = ("i(vvdd)", "v(xdut.vgb)", "v(xdut.vgd)", *REPLICAS.values())


def main():
    env = bench.Environment.from_signoff()
    source_ohm = bench.number("SIGNOFF_SOURCE_OHM", bench.SOURCE_OHM)
    vcb, vcd = bench.tuning_point(env.corner, env.mode)
    ring = stability.Ring(KICK_S, {NODES[name]: charge for name, charge in KICKS.items()})

    forced = forced_start(env, vcb, vcd, source_ohm)
    powered, reading = kicked(env, vcb, vcd, source_ohm, ring)

    ratios = {name: powered[name] / forced[name] for name in ("ib", "id", "supply")}
    worst = max(ratios, key=lambda name: abs(ratios[name] - 1))
    swing_node, swing_v = reading.largest_swing(SWING_NODES)
    slow_node, decay = reading.slowest()
    short = {name: 1e3 * reading.nodes[name].first_pp for name in SWING_NODES
             if 1e3 * reading.nodes[name].first_pp < KICK_LEAST_MV}
    if short:
        raise bench.BenchError(f"the kick starts a ring below {KICK_LEAST_MV} mV at {short}")

    figures = {"swing_mv": 1e3 * swing_v, "swing_node": SWING_NODES.index(swing_node)}
    figures |= {f"swing_{name}_mv": 1e3 * reading.nodes[name].late_pp for name in SWING_NODES}
    figures |= {"decay_db_ns": decay, "decay_node": list(reading.nodes).index(slow_node),
                "ring_ghz": reading.nodes[slow_node].hz / 1e9}
    for name, node in reading.nodes.items():
        figures[f"decay_{name}_db_ns"] = node.decay_db_per_ns
        figures |= {f"decay_{name}_{index + 1}_db": value for index, value in enumerate(node.decays_db)}
        figures[f"ring_{name}_ghz"] = node.hz / 1e9
        figures[f"kick_{name}_mv"] = 1e3 * node.first_pp
    figures |= {
        "window_step_ps": 1e12 * reading.largest_step_s,
        "bias_ratio": ratios[worst],
        **{f"{name}_ratio": value for name, value in ratios.items()},
        "source_ohm": source_ohm,
        "supply_ua": 1e6 * powered["supply"],
        "vgb_mv": 1e3 * powered["vgb"],
        "vgd_mv": 1e3 * powered["vgd"],
        "cpu_s": bench.cpu_seconds,
    }
    bench.report(figures)


def means(raw_path: Path, window) -> dict[str, float]:
    """Replica currents, supply current and bias voltages, averaged over a window."""
    raw = read_raw(raw_path)
    time = np.real(raw["time"])
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise bench.BenchError(f"{raw_path.name} does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])

    def mean(vector):
        return float(np.trapezoid(np.interp(grid, time, np.real(raw[vector])), grid) / (stop - start))

    # ngspice writes a saved device current as i(@device[ids])
    found = {name: mean(f"i({probe})") for name, probe in REPLICAS.items()}
    found |= {"supply": -mean("i(vvdd)"), "vgb": mean("v(xdut.vgb)"), "vgd": mean("v(xdut.vgd)")}
    return found


def forced_start(env, vcb: float, vcd: float, source_ohm: float) -> dict[str, float]:
    """A copy with its supply on from the start and its loop nodes held near the operating point
    while ngspice finds the initial state, so that its start-up never acts."""
    name = "forced"
    body = bench.circuit(env, vcb, vcd, power_up=False, drive=False, source_ohm=source_ohm)
    body += f".ic v(xdut.xbias.vgn)=0.2 v(xdut.xbias.vgp)={env.vdd - 0.4:.4f}\n"
    vectors = " ".join(SAVED)
    control = f"save {vectors}\ntran 10n {BIAS_WINDOW_S[1]:g}\nwrite {name}.raw {vectors}"
    path = env.folder / f"{name}.sp"
    path.write_text(bench.deck(env, "AEGLE quiet, forced start", body, control))
    bench.run_ngspice(path, env.folder / f"{name}.log")
    found = means(env.folder / f"{name}.raw", BIAS_WINDOW_S)
    if min(found["ib"], found["id"], found["supply"]) < 1e-9:
        raise bench.BenchError("the forced start carries no current")
    return found


def kicked(env, vcb: float, vcd: float, source_ohm: float, ring: stability.Ring):
    """Power-up from the ramp, then the kick and its ring, integrated by the trapezoidal rule."""
    name = "quiet"
    body = bench.circuit(env, vcb, vcd, power_up=True, drive=False, source_ohm=source_ohm, ramp_s=RAMP_S)
    body += ring.body()
    probes = {short: f"v({node})" for short, node in NODES.items()}
    vectors = [*probes.values(), *SAVED]
    path = env.folder / f"{name}.sp"
    path.write_text(bench.deck(env, "AEGLE quiet: power-up, kick and ring", body, ring.control(f"{name}.raw", vectors)))
    log = bench.run_ngspice(path, env.folder / f"{name}.log")
    try:
        reading = ring.read(env.folder / f"{name}.raw", log, probes)
    except stability.StabilityError as error:
        raise bench.BenchError(str(error)) from None
    return means(env.folder / f"{name}.raw", BIAS_WINDOW_S), reading


if __name__ == "__main__":
    bench.command("quiet", main)
