#!/usr/bin/env python3
"""noise bench: output noise at lo2x from .noise at the operating point, and the doubler's added phase noise."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, noise, trim

OUT_HZ = 2 * bench.LO_HZ
BAND_HZ = (4.0e9, 5.6e9)
BAND_POINTS = 81

# What sits on lo2x outside the core, as noise paths below the bench's top level. These blocks
# are always schematics, so their names are stable; the core's are read from its netlist.
TANK = {
    "inductor": r"xdut\.xlr\..*",
    "varactor": r"xdut\.xtuning\.(xccx|xvx\d+|xrgx|xrfd|xcfd)\..*|rcd",
    "divider": r"rdivider",
}


def main():
    env = bench.Environment.from_signoff()
    vcb, vcd = bench.tuning_point(env.corner, env.mode)

    # carrier from a settled run with the drive on, checked against a power-up's bias
    search = trim.Search(env)
    (point,) = search.evaluate([(vcb, vcd)], True)
    carrier_v = 1e-3 * point.out_mv

    plot = small_signal(env, vcb, vcd, search)
    groups = device_groups(plot, env.netlist)

    total_v = plot.at("onoise_spectrum", OUT_HZ)
    shares = {name: noise.share_pct(plot, devices, OUT_HZ) for name, devices in groups.items()}
    floor_dbc = noise.phase_noise_floor_dbc(total_v ** 2, carrier_v)
    peak = int(np.argmax(plot.total))

    bench.report({
        "out_noise_nv": 1e9 * total_v,
        "noise_peak_nv": 1e9 * float(plot.total[peak]),
        "noise_peak_ghz": 1e-9 * float(plot.frequency[peak]),
        "pair_share_pct": shares["pair"],
        "tank_share_pct": sum(shares.get(name, 0.0) for name in ("inductor", "varactor", "core_lo2x", "divider")),
        "inductor_share_pct": shares["inductor"],
        "varactor_share_pct": shares["varactor"],
        **({"core_lo2x_share_pct": shares["core_lo2x"]} if "core_lo2x" in shares else {}),
        "divider_share_pct": shares["divider"],
        "other_share_pct": shares["other"],
        "pair_devices": len(groups["pair"]),
        "carrier_mv": 1e3 * carrier_v,
        "added_floor_dbc": floor_dbc,
        "input_at_floor_dbc": noise.input_phase_noise_at_floor_dbc(floor_dbc),
        "cpu_s": bench.cpu_seconds,
    })


def small_signal(env: bench.Environment, vcb: float, vcd: float, search: trim.Search) -> noise.NoisePlot:
    """.noise at lo2x over the band, with per-device contributions, from the operating point."""
    name = "noise"
    body = bench.circuit(env, vcb, vcd, power_up=False, drive=False)
    # .noise aborts under KLU in this ngspice. Neither signoff's options nor its start-up file nor
    # ngspice's spinit turn KLU on, and Sparse is asked for here as well, so that a later default can't.
    start, stop = BAND_HZ
    control = "\n".join([
        "op", f"write {name}_op.raw v(xdut.vgb) v(xdut.vgd)",
        "alter vrf acmag=1",
        f"noise v(lo2x) vrf lin {BAND_POINTS} {start:g} {stop:g} 1",
        "setplot noise1", "set filetype=ascii", f"write {name}.raw all",
    ])
    path = env.folder / f"{name}.sp"
    path.write_text(bench.deck(env, "AEGLE noise at lo2x", ".option sparse\n" + body, control))
    log = bench.run_ngspice(path, env.folder / f"{name}.log")
    solvers = set(re.findall(r"Using (\S+) .*as Direct Linear Solver", log))
    if solvers != {"SPARSE"}:
        raise bench.BenchError(f"the noise run used {sorted(solvers) or 'no reported'} solver(s), not Sparse alone")

    search.check_bias(env.folder / f"{name}_op.raw", "the noise run")
    return noise.read_noise(env.folder / f"{name}.raw")


def device_groups(plot: noise.NoisePlot, netlist: Path) -> dict[str, list[str]]:
    """Noisy devices by group: the doubler pair, what sits on lo2x, and the rest."""
    pair, on_lo2x = core_devices(netlist.read_text())
    devices = plot.devices()

    def path(device):
        # ngspice prefixes a device inside a subcircuit with its type letter (n.xdut..., r.xdut...)
        return device.split(".", 1)[1] if re.match(r"[a-z]\.", device) else device

    def below(instances):
        return [device for device in devices if any(path(device).startswith(f"xdut.xcore.{instance}.") for instance in instances)]

    # The core holds no device on lo2x but the pair since C_M left it; a listing that misses one the
    # netlist has still stops the bench.
    groups = {"pair": below(pair)} | ({"core_lo2x": below(on_lo2x)} if on_lo2x else {})
    for name, pattern in TANK.items():
        groups[name] = [device for device in devices if re.fullmatch(pattern, path(device))]
    for name, found in groups.items():
        if not found:
            raise bench.BenchError(f"no noisy device of group {name} in the noise listing")
    if len(groups["pair"]) != len(pair):
        raise bench.BenchError(f"{len(pair)} pair devices in the core's netlist, {len(groups['pair'])} in the noise listing")
    grouped = {device for found in groups.values() for device in found}
    if len(grouped) != sum(map(len, groups.values())):
        raise bench.BenchError("a device falls in two noise groups")
    groups["other"] = [device for device in devices if device not in grouped]
    return groups


def core_devices(text: str) -> tuple[list[str], list[str]]:
    """The doubler pair's devices and the other devices on lo2x, as instance paths below aegle_core.

    Extraction flattens the core and numbers its devices, and names the pair's gate nets
    xdoubler_gate_p and xdoubler_gate_n; the schematic keeps the doubler as a subcircuit.
    """
    lines = bench.spice_lines(text)
    core = bench.subcircuit(lines, "aegle_core")
    if core is None:
        raise bench.BenchError("the netlist has no subcircuit aegle_core")
    flat = any("xdoubler_gate_p" in line.split() for line in core)
    if flat:
        body, prefix, gates = core, "", {"xdoubler_gate_p", "xdoubler_gate_n"}
    else:
        body = bench.subcircuit(lines, "aegle_doubler")
        if body is None:
            raise bench.BenchError("the netlist has neither a flat core nor a subcircuit aegle_doubler")
        prefix, gates = "xdoubler.", {"gate_p", "gate_n"}

    pair, on_lo2x = [], []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].startswith("x") or "lo2x" not in words[1:-1]:
            continue
        nodes, model = words[1:-1], words[-1]
        if model == "sg13_lv_nmos" and len(nodes) == 4 and nodes[1] in gates:
            pair.append(prefix + words[0])
        else:
            on_lo2x.append(prefix + words[0])
    if not pair:
        raise bench.BenchError("no doubler pair device on lo2x in aegle_core")
    return pair, on_lo2x


if __name__ == "__main__":
    bench.command("noise", main)
