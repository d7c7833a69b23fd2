#!/usr/bin/env python3
"""model bench: the harmonic model fitted from block runs, against the whole circuit at the same corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aegle import bench, model, trim
from aegle.raw import read_raw

# DC sweeps about each device's bias, wider than any swing that the balance finds
SWEEP_V = 0.45
SWEEP_STEP_V = 2e-3
DRAIN_SWEEP_V = 0.8
DRAIN_STEP_V = 0.1
# M1's source against its bulk, with the drain at its bias
SOURCE_SWEEP_V = 0.5
SOURCE_STEP_V = 0.1
# tank sweeps, and the share of the resonance that each fit takes in
TANK_SWEEPS = {"lo_n": (1.9e9, 2.9e9), "lo_p": (1.9e9, 2.9e9), "lo2x": (3.9e9, 5.7e9)}
TANK_POINTS = 181
TANK_FIT_SPAN = 0.04
INJECTED = ("gm", "gate", "lo_p", "lo_n", "lo2x")
# The tuning network's charge curves come from a large sine on each tank node, read once settled.
CHARGE_SWING_V = 0.45
CHARGE_SETTLE_S = 250e-9
CHARGE_NODES = {"lo_n": 1, "lo_p": 1, "lo2x": 2}
# the fits follow the swings that the balance finds
FIT_ROUNDS = 4


def main():
    env = bench.Environment.from_signoff()
    vcb, vcd = bench.tuning_point(env.corner, env.mode)
    runs = Runs(env)

    # the bias of a power-up, which every run from the operating point must start in
    search = trim.Search(env)
    vgb, vgd = search.bias
    pair_sweep, m1_sweep, m1_source = runs.sweeps(vgb, vgd)
    network, tanks = runs.small_signal(vcb, vcd, search)
    curves = runs.charges(vcb, vcd)

    # First the linear circuit alone, then fits over the swings that each balance finds.
    phasors = np.zeros_like(network.source)
    phasors[0] = env.source_peak_v * network.source[0]
    for fit_round in range(FIT_ROUNDS):
        swing = swings(phasors)
        pair = model.fit_series(*pair_sweep, (vgd, env.vdd), swing["pair"])
        m1 = model.fit_series(*m1_sweep, (vgb, env.vdd), swing["m1"], source=(*m1_source, swing["lo_p"]))
        # The linear circuit alone leaves lo2x nearly still, and a series fitted over a few mV is
        # ill-conditioned, so the charges join once the pair has set the swings.
        charges = {node: model.fit_charge(*curves[node], swing[node]) for node in CHARGE_NODES} if fit_round else {}
        prediction = model.balance(network, env.source_peak_v, m1, pair, charges)
        phasors = prediction.phasors

    simulated = runs.whole_circuit(vcb, vcd, search)
    simulated_db = {1: simulated.rejection.db[1], 3: simulated.rejection.db[3], 4: simulated.rejection.db[4]}
    predicted_db = prediction.rejection_db

    # For make yield, which runs the model again with drawn inductors. Its samples are centred on the
    # whole circuit's figures, since the model reads the balance up to a degree and a percent off.
    circuit = {"phase_error_deg": simulated.balance.phase_error_deg,
               "amplitude_error_pct": simulated.balance.amplitude_error_pct,
               "rejection_db": simulated.rejection.worst_db, "out_mv": simulated.out_mv}
    circuit = {name: float(value) for name, value in circuit.items()}
    model.save(env.folder / "model.json", model.Fitted(network, env.source_peak_v, m1, pair, charges),
               corner=env.corner, mode=env.mode, vgb=vgb, vgd=vgd, circuit=circuit)

    lo2x = model.NODES.index("lo2x")
    figures = {
        "rejection_error_db": abs(prediction.worst_rejection_db - simulated.rejection.worst_db),
        "predicted_rejection_db": prediction.worst_rejection_db,
        "simulated_rejection_db": simulated.rejection.worst_db,
        **{f"predicted_rejection_{line}_db": predicted_db[k] for k, line in LINES.items()},
        **{f"simulated_rejection_{line}_db": simulated_db[k] for k, line in LINES.items()},
        **{f"error_{line}_db": predicted_db[k] - simulated_db[k] for k, line in LINES.items()},
        "predicted_out_mv": prediction.out_mv,
        "simulated_out_mv": simulated.out_mv,
        "predicted_phase_error_deg": prediction.phase_error_deg,
        "simulated_phase_error_deg": simulated.balance.phase_error_deg,
        "predicted_amplitude_error_pct": prediction.amplitude_error_pct,
        "simulated_amplitude_error_pct": simulated.balance.amplitude_error_pct,
        "predicted_lo_mv": 1e3 * (prediction.amplitude("lo_p", 1) + prediction.amplitude("lo_n", 1)) / 2,
        "simulated_lo_mv": simulated.lo_mv,
        "balance_iterations": prediction.iterations,
        **{f"{name}_{key}": value for name, series in (("pair", pair), ("m1", m1))
           for key, value in series_figures(series).items()},
        **{f"{name}_tank_{key}": value for name, tank in tanks.items() for key, value in tank_figures(tank).items()},
        **{f"lo2x_load_{LINES.get(k, '4g8')}_ohm": abs(network.impedance[k - 1, lo2x, lo2x]) for k in range(1, 5)},
        "vgb_mv": 1e3 * vgb,
        "vgd_mv": 1e3 * vgd,
        "cpu_s": bench.cpu_seconds,
    }
    bench.report(figures)


LINES = {1: "2g4", 3: "7g2", 4: "9g6"}
TANK_NAMES = {"lo_n": "drain", "lo_p": "source", "lo2x": "doubler"}


def wave(phasors, node: str, reference: str | None = None) -> np.ndarray:
    """One LO period of a node's AC voltage, against another node if given."""
    index = model.NODES.index
    across = phasors[:, index(node)] - (0 if reference is None else phasors[:, index(reference)])
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    return np.real(across @ np.exp(1j * np.outer(np.arange(1, model.HARMONICS + 1), theta)))


def swings(phasors) -> dict:
    """Gate swings (the LO line) and drain swings (the whole wave's peak) of the pair and of M1."""
    index = model.NODES.index
    pair_gate = np.mean([abs(phasors[0, index(node)]) for node in ("gate_p", "gate_n")])
    m1_gate = abs(phasors[0, index("gate")] - phasors[0, index("lo_p")])
    return {"pair": (float(pair_gate), float(np.max(np.abs(wave(phasors, "lo2x"))))),
            "m1": (float(m1_gate), float(np.max(np.abs(wave(phasors, "lo_n", "lo_p"))))),
            **{node: float(np.max(np.abs(wave(phasors, node)))) for node in CHARGE_NODES}}


def series_figures(series: model.PowerSeries) -> dict:
    figures = {**{f"a{k}": a for k, a in enumerate(series.gate)}, **{f"b{k}": b for k, b in enumerate(series.drain)},
               "gm_ms": 1e3 * series.gm, "gds_ms": 1e3 * series.gds,
               "gate_swing_mv": 1e3 * series.gate_swing, "drain_swing_mv": 1e3 * series.drain_swing}
    if series.source_swing:
        figures.update({**{f"c{k}": c for k, c in enumerate(series.body)}, "gmb_ms": 1e3 * series.gmb,
                        "source_swing_mv": 1e3 * series.source_swing})
    return figures


def tank_figures(tank: model.Tank) -> dict:
    return {"l_nh": 1e9 * tank.inductance, "c_ff": 1e15 * tank.capacitance, "r_ohm": 1 / tank.conductance,
            "q": tank.quality, "ghz": tank.resonance_hz / 1e9}


def grid(raw, gate: str, drain: str, current: str):
    """A nested DC sweep as gate points, drain levels and current[level, point]."""
    gate_values, drain_values = np.real(raw[gate]), np.real(raw[drain])
    points = int(np.argmax(np.diff(gate_values) < 0)) + 1 if np.any(np.diff(gate_values) < 0) else len(gate_values)
    if len(gate_values) % points:
        raise bench.BenchError(f"the sweep of {gate} has {len(gate_values)} points, not a whole number of {points}")
    shape = (len(gate_values) // points, points)
    levels = drain_values.reshape(shape)[:, 0]
    return gate_values[:points], levels, np.real(raw[current]).reshape(shape)


def charge_curve(voltage, charge):
    """q(v) on an even grid, the mean of the rising and falling halves of a sine's periods."""
    span = 0.98 * CHARGE_SWING_V
    grid = np.linspace(-span, span, 181)
    rising = np.gradient(voltage) > 0
    halves = []
    for part in (rising, ~rising):
        order_of = np.argsort(voltage[part])
        halves.append(np.interp(grid, voltage[part][order_of], charge[part][order_of]))
    return grid, 0.5 * (halves[0] + halves[1])


class Runs:
    """The block runs, each a deck of its own in the run folder."""

    def __init__(self, env: bench.Environment):
        self.env = env
        text = env.netlist.read_text()
        self.gates = {name: bench.inner_net(text, "aegle_core", "xdoubler", name) for name in ("gate_p", "gate_n")}

    def probes(self) -> dict:
        """The model's inner nodes as probes below the whole circuit's top level."""
        return {"gm": "xdut.gm", "gate": "xdut.gate",
                **{name: f"xdut.xcore.{net}" for name, net in self.gates.items()}}

    def run(self, name: str, body: str, control: str):
        path = self.env.folder / f"{name}.sp"
        path.write_text(bench.deck(self.env, f"AEGLE model {name}", body, control))
        bench.run_ngspice(path, self.env.folder / f"{name}.log")
        return self.env.folder

    def sweeps(self, vgb: float, vgd: float):
        """DC sweeps of the pair's current against vgd and of M1's against its gate.

        The core is held at its DC operating point (lo_n and lo2x at vdd, lo_p
        at ground) with the other device off. The pair's gates take vgd through
        their bias resistors, and the sweep reads both devices, so each has half.
        M1's gate and drain sources stand on lo_p, so a second sweep moves its
        source against the bulk at a fixed gate-source and drain-source voltage.
        """
        body = f"""
vvdd vdd 0 {{vdd}}
xcore 0 rf_in gm gate vgb vgd lo_p lo_n lo2x aegle_core
rsource rf_in 0 {bench.SOURCE_OHM}
vgm gm 0 0
vgate gate lo_p 0
vgate_bias vgb gate 0
vsource lo_p 0 0
vdrain lo_n lo_p {{vdd}}
vpair_drain lo2x 0 {{vdd}}
vpair vgd 0 0
"""
        vdd = self.env.vdd
        drain = f"{vdd - DRAIN_SWEEP_V:.4f} {vdd + DRAIN_SWEEP_V + DRAIN_STEP_V / 2:.4f} {DRAIN_STEP_V:g}"
        source = f"{-SOURCE_SWEEP_V:.4f} {SOURCE_SWEEP_V + SOURCE_STEP_V / 2:.4f} {SOURCE_STEP_V:g}"
        gate = f"{vgb - SWEEP_V:.4f} {vgb + SWEEP_V:.4f} {SWEEP_STEP_V:g}"
        control = f"""
dc vpair {vgd - SWEEP_V:.4f} {vgd + SWEEP_V:.4f} {SWEEP_STEP_V:g} vpair_drain {drain}
write pair_sweep.raw v(vgd) v(lo2x) i(vpair_drain)
alter vpair dc = 0
dc vgate {gate} vdrain {drain}
write m1_sweep.raw v(gate) v(lo_n) i(vdrain)
alter vdrain dc = {vdd:.6f}
dc vgate {gate} vsource {source}
write m1_source.raw v(gate) v(lo_p) i(vdrain)
"""
        self.run("sweeps", body, control)
        pair = grid(read_raw(self.env.folder / "pair_sweep.raw"), "v(vgd)", "v(lo2x)", "i(vpair_drain)")
        m1 = grid(read_raw(self.env.folder / "m1_sweep.raw"), "v(gate)", "v(lo_n)", "i(vdrain)")
        source_raw = read_raw(self.env.folder / "m1_source.raw")
        source_raw["vgs"] = source_raw["v(gate)"] - source_raw["v(lo_p)"]
        m1_source = grid(source_raw, "vgs", "v(lo_p)", "i(vdrain)")
        # both pair devices carry the sweep's current, and each source delivers what its device draws
        pair = (pair[0], pair[1], -0.5 * pair[2])
        m1 = (m1[0], m1[1], -m1[2])
        if not np.allclose(m1_source[0], m1[0], atol=1e-6):
            raise bench.BenchError("M1's source sweep does not take the gate points of its drain sweep")
        m1_source = (m1_source[1], -m1_source[2])
        for name, (_, drain_levels, current) in (("pair", pair), ("M1", m1)):
            middle = current[int(np.argmin(np.abs(drain_levels - vdd)))]
            if not middle[-1] > middle[0] > -1e-6:
                raise bench.BenchError(f"the {name} sweep does not rise from off: {middle[0]:.3g} to {middle[-1]:.3g} A")
        return pair, m1, m1_source

    def small_signal(self, vcb: float, vcd: float, search: trim.Search):
        """Transimpedances at the LO harmonics and the tanks' impedances, at the operating point."""
        body = bench.circuit(self.env, f"{vcb:.6f}", f"{vcd:.6f}", power_up=False, drive=False, flat=True, ac=True)
        body += "\n* unit test currents\n" + "\n".join(f"iinject_{node} 0 {node} dc 0 ac 0" for node in INJECTED) + "\n"
        probes = {"gate_p": f"xcore.{self.gates['gate_p']}", "gate_n": f"xcore.{self.gates['gate_n']}"}
        saved = " ".join(f"v({probes.get(node, node)})" for node in model.NODES)
        lo_hz = self.env.lo_hz
        harmonics = f"ac lin {model.HARMONICS} {lo_hz:g} {model.HARMONICS * lo_hz:g}"
        steps = ["op", "write operating.raw v(vgb) v(vgd)", harmonics, f"write ac_source.raw {saved}", "alter vrf acmag = 0"]
        for node in INJECTED:
            steps += [f"alter iinject_{node} acmag = 1", harmonics, f"write ac_{node}.raw {saved}"]
            if node in TANK_SWEEPS:
                low, high = TANK_SWEEPS[node]
                steps += [f"ac lin {TANK_POINTS} {low:g} {high:g}", f"write tank_{node}.raw v({node})"]
            steps.append(f"alter iinject_{node} acmag = 0")
        self.run("small_signal", body, "\n".join(steps))

        # the small-signal top level is flat, so vgb and vgd are top-level nets
        search.check_bias(self.env.folder / "operating.raw", "the small-signal run", prefix="")

        def responses(name):
            raw = read_raw(self.env.folder / f"ac_{name}.raw")
            frequency = np.real(raw["frequency"])
            expected = lo_hz * np.arange(1, model.HARMONICS + 1)
            if not np.allclose(frequency, expected, rtol=1e-9):
                raise bench.BenchError(f"ac_{name}.raw holds {frequency} Hz, not the LO harmonics")
            return np.column_stack([raw[f"v({probes.get(node, node)})"] for node in model.NODES])

        source = responses("source")
        impedance = np.full((model.HARMONICS, len(model.NODES), len(model.NODES)), np.nan, dtype=complex)
        for node in INJECTED:
            impedance[:, :, model.NODES.index(node)] = responses(node)
        network = model.Network(lo_hz, source, impedance)

        tanks = {}
        for node in TANK_SWEEPS:
            raw = read_raw(self.env.folder / f"tank_{node}.raw")
            frequency, impedance_node = np.real(raw["frequency"]), raw[f"v({node})"]
            peak = frequency[int(np.argmax(np.abs(impedance_node)))]
            near = np.abs(frequency / peak - 1) <= TANK_FIT_SPAN
            try:
                tanks[node] = model.fit_tank(frequency[near], impedance_node[near])
            except model.ModelError as error:
                raise bench.BenchError(f"{TANK_NAMES[node]} tank: {error}") from None
        return network, tanks

    def charges(self, vcb: float, vcd: float) -> dict:
        """Charge curves of the tuning network at each tank node, from a large sine on the node.

        Each node is held at its DC operating point plus a sine at its tank's
        frequency, and the charge is the integral of the current into the
        network over one period, once the varactor controls have settled. The
        mean of the rising and falling halves leaves out the losses.
        """
        vdd, lo_hz = self.env.vdd, self.env.lo_hz
        dc = {"lo_n": vdd, "lo_p": 0.0, "lo2x": vdd}
        body = f"""
vvdd vdd 0 {{vdd}}
vcb_pin vcb_source 0 {vcb * vdd:.6f}
rcb vcb_source vcb {bench.PIN_OHM:g}
vcd_pin vcd_source 0 {vcd * vdd:.6f}
rcd vcd_source vcd {bench.PIN_OHM:g}
xtuning vdd 0 vcb vcd lo_p lo_n lo2x aegle_tuning
""" + "\n".join(f"vdrive_{node} {node} 0 sin({dc[node]:.6f} {CHARGE_SWING_V:g} {order * lo_hz:g})"
                for node, order in CHARGE_NODES.items()) + "\n"
        stop = CHARGE_SETTLE_S + 1 / lo_hz
        body += bench.pacers(self.env, 0, CHARGE_SETTLE_S)
        saved = " ".join(f"v({node}) i(vdrive_{node})" for node in CHARGE_NODES)
        control = f"save {saved}\n{bench.tran(stop)}\nwrite charges.raw {saved}"
        self.run("charges", body, control)
        raw = read_raw(self.env.folder / "charges.raw")
        time = raw["time"]
        curves = {}
        for node, order in CHARGE_NODES.items():
            # the last whole period of the node's own sine
            grid = np.linspace(stop - 1 / (order * lo_hz), stop, 1024, endpoint=False)
            voltage = np.interp(grid, time, raw[f"v({node})"]) - dc[node]
            current = -np.interp(grid, time, raw[f"i(vdrive_{node})"])
            current -= current.mean()
            charge = np.cumsum(current) * (grid[1] - grid[0])
            curves[node] = charge_curve(voltage, charge - charge.mean())
        return curves

    def whole_circuit(self, vcb: float, vcd: float, search: trim.Search) -> bench.Figures:
        """The whole circuit from its operating point at the table's pins, measured once settled."""
        return search.whole("whole", vcb, vcd, self.probes())

if __name__ == "__main__":
    bench.command("model", main)
