"""The lo2x varactor branch alone, small-signal and under a 4.8 GHz drive."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import bench, measure
from .raw import read_raw

SETTLE_S = 12e-9
PERIODS = 20
# Trapezoidal steps of 2 ps put no numerical loss on the branch, which would read as capacitance.
STEP_S = 2e-12


@dataclass(frozen=True)
class Branch:
    vcd: float
    drive_v: float
    small_signal_f: float
    driven_f: float

    @property
    def shift_f(self):
        return self.driven_f - self.small_signal_f


def branch(env: bench.Environment, vcd: float, drive_v: float, name: str = "varactor") -> Branch:
    """Capacitance of the lo2x branch of aegle_tuning at vcd (a share of vdd), small-signal and at
    the fundamental of a drive of drive_v peak at twice the LO frequency, with lo2x at vdd."""
    frequency = 2 * env.lo_hz
    stop = SETTLE_S + PERIODS / frequency
    body = f"""
.option method=trap
vvdd vdd 0 {{vdd}}
vcb_pin vcb 0 {{0.5*vdd}}
vcd_pin vcd_source 0 {{{vcd:.6f}*vdd}}
rcd vcd_source vcd {bench.PIN_OHM:g}
vlo_p lo_p 0 0
vlo_n lo_n 0 {{vdd}}
vdrive lo2x_source 0 dc {{vdd}} ac 1 sin({{vdd}} {drive_v:.6g} {frequency:g})
vsense lo2x_source lo2x 0
xtuning vdd 0 vcb vcd lo_p lo_n lo2x aegle_tuning
"""
    control = (f"ac lin 1 {frequency:g} {frequency:g}\nwrite {name}_small.raw i(vsense)\n"
               f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}\nwrite {name}_driven.raw v(lo2x) i(vsense)")
    path = env.folder / f"{name}.sp"
    path.write_text("\n".join([f"* AEGLE lo2x varactor branch at vcd {vcd:.4f} of vdd", f'.include "{env.header}"',
                               f'.include "{env.netlist}"', body, ".control", control, ".endc", ".end", ""]))
    bench.run_ngspice(path, env.folder / f"{name}.log")

    omega = 2 * math.pi * frequency
    small = read_raw(env.folder / f"{name}_small.raw")
    small_f = float(np.imag(small["i(vsense)"][0])) / omega
    driven = read_raw(env.folder / f"{name}_driven.raw")
    time = driven["time"]
    voltage = measure.sine_fit(time, driven["v(lo2x)"], frequency, SETTLE_S, stop)
    current = measure.sine_fit(time, driven["i(vsense)"], frequency, SETTLE_S, stop)
    admittance = current.amplitude / voltage.amplitude * np.exp(1j * math.radians(current.phase_deg - voltage.phase_deg))
    driven_f = float(np.imag(admittance)) / omega
    if not (small_f > 0 and driven_f > 0):
        raise bench.BenchError(f"the lo2x branch reads {small_f:g} F small-signal and {driven_f:g} F driven, not a capacitance")
    return Branch(vcd, voltage.amplitude, small_f, driven_f)
