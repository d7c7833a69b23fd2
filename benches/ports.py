#!/usr/bin/env python3
"""ports bench: the least conductance seen at each port and inner node, from the operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, stability, trim

# Figures name the node and the source by their place in these lists.
NODES = {"rf_in": "rf_in", "gate": "xdut.gate", "lo_p": "lo_p", "lo_n": "lo_n", "lo2x": "lo2x"}
# 1 Tohm stands for an open input, as in make stability.
SOURCES = {"source": bench.SOURCE_OHM, "open": 1e12}


def main():
    env = bench.Environment.from_signoff()
    vcb, vcd = bench.tuning_point(env.corner, env.mode)
    search = trim.Search(env)
    ports = stability.Ports(NODES)

    name = "ports"
    body = bench.circuit(env, f"{vcb:.6f}", f"{vcd:.6f}", power_up=False, drive=False)
    body += "\n* unit test currents\n" + ports.sources()
    steps = []
    for source, ohm in SOURCES.items():
        steps += [f"alter rsource resistance = {ohm:g}", "op", f"write {source}_op.raw v(xdut.vgb) v(xdut.vgd)"]
        steps += ports.control(source)
    path = env.folder / f"{name}.sp"
    path.write_text(bench.deck(env, "AEGLE driving-point admittance at the ports", body, "\n".join(steps)))
    bench.run_ngspice(path, env.folder / f"{name}.log")

    readings = {}
    for source in SOURCES:
        search.check_bias(env.folder / f"{source}_op.raw", f"the operating point with the {source} at rf_in")
        try:
            readings[source] = ports.read(env.folder, source, source)
        except stability.StabilityError as error:
            raise bench.BenchError(str(error)) from None

    worst = stability.least(reading for found in readings.values() for reading in found.values())
    print(f"least conductance {1e6 * worst.siemens:.4g} uS at {worst.node} with the {worst.source} at rf_in, "
          f"{worst.hz / 1e9:.3f} GHz", file=sys.stderr)
    figures = {
        "admittance_us": 1e6 * worst.siemens,
        "admittance_ghz": worst.hz / 1e9,
        "admittance_node": list(NODES).index(worst.node),
        "admittance_source": list(SOURCES).index(worst.source),
    }
    for source, found in readings.items():
        for node, reading in found.items():
            figures[f"{node}_{source}_us"] = 1e6 * reading.siemens
            figures[f"{node}_{source}_ghz"] = reading.hz / 1e9
    figures["cpu_s"] = bench.cpu_seconds
    bench.report(figures)


if __name__ == "__main__":
    bench.command("ports", main)
