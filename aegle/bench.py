"""The whole-circuit testbench that the lo, tune and model benches share."""

from __future__ import annotations

import csv
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
TUNING_TABLE = ROOT / "circuit" / "tuning.csv"

LO_HZ = 2.4e9
DRIVE_DBM = -10
SOURCE_OHM = 50
PIN_OHM = 10e3
LP_OHM = 1e3
LO_LOAD_F = 50e-15
DIVIDER_F = 150e-15
DIVIDER_OHM = 40
INDUCTOR_SIGMA = 0.001

# power-up timing
RAMP_S = 20e-9
# At slow the bias is still rising 0.6 mV per 100 ns at 3 us after a 20 ns ramp, and by 6 us it
# has settled to well under 0.1 mV.
DRIVE_START_S = 6e-6
# The balun's varactor controls recover from the drive's start with a time constant of about
# 90 ns, set by the pin's 10 kohm, and need this long to sit well inside 1 mV of their undriven values.
SETTLE_S = 250e-9
WINDOW_PERIODS = 24
COARSE_STEP_S = 1e-9
# Nothing moves fast before the drive starts, so the power-up may take steps this long.
POWER_UP_STEP_S = 20e-9

# step pacers
# ngspice's maximum step holds for a whole run, so sines on nodes of their own set the step once
# the drive is on: SETTLE_STEP_S from the drive's start, and WINDOW_STEP_S from PACE_LEAD_S before
# the window. TRTOL is high so that the circuit's own truncation error stays out of their way.
TRTOL = 50
SETTLE_STEP_S = 8e-12
WINDOW_STEP_S = 1.8e-12
PACE_LEAD_S = 5e-9
PACE_POINTS = 10
PACE_PHASES_DEG = (0, 60, 120)
PACE_F = 1e-15
# ngspice's default chgtol, and gear's error constant at order 2
CHGTOL = 1e-14
GEAR2_ERROR = 2 / 9
# The pacers hold the step within a few percent; a longer step means that they have lost hold.
# ngspice picks the first steps of a run itself, so the check starts a little after the drive.
PACE_SLACK = 1.25
PACE_ONSET_S = 1e-9

# the top level's pins, as the benches name their nets
PORTS = ("vdd", "0", "vdd_dig", "rf_in", "lp", "vcb", "vcd", "clk", "rst_n", "cal_en", "cal_start", "cal_done", "lo_p",
         "lo_n", "lo2x")
# The table-mode benches hold the logic's outputs as they stand with cal_en low, because a co-simulated
# VVP runs only once in an ngspice process and XSPICE devices lower trtol for the whole run.
HELD_LOGIC = ROOT / "circuit" / "aegle_logic_held.sp"

SAVED = ("v(lo_p)", "v(lo_n)", "v(lo2x)", "i(vvdd)", "v(xdut.vgb)", "v(xdut.vgd)")

# nodes that recover slowly after the drive starts, with their place under the top level
SLOW_NODES = {
    "var_n": "xtuning.var_n",
    "var_p": "xtuning.var_p",
    "var_x": "xtuning.var_x",
    "vcb_f": "xtuning.vcb_f",
    "vcd_f": "xtuning.vcd_f",
    "gate_p": ("xcore", "xdoubler", "gate_p"),
    "gate_n": ("xcore", "xdoubler", "gate_n"),
    "gate": "gate",
}


cpu_seconds = 0.0


class BenchError(RuntimeError):
    """A run that did not finish, or a table entry that is missing."""


@dataclass(frozen=True)
class Environment:
    """What signoff hands a command bench."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    seed: str
    low_power: bool
    # records only: drive level, LO frequency and inductor matching other than the specification's
    drive_dbm: float = DRIVE_DBM
    lo_hz: float = LO_HZ
    inductor_sigma: float = INDUCTOR_SIGMA

    @classmethod
    def from_signoff(cls):
        try:
            values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        return cls(Path(values["header"]), Path(values["netlist"]), Path(values["dir"]), values["corner"],
                   float(values["vdd"]), os.environ.get("SIGNOFF_SEED", ""), low_power(os.environ.get("SIGNOFF_LP", "")),
                   number("SIGNOFF_DRIVE_DBM", DRIVE_DBM), 1e9 * number("SIGNOFF_LO_GHZ", LO_HZ / 1e9),
                   number("SIGNOFF_INDUCTOR_SIGMA", INDUCTOR_SIGMA))

    @property
    def source_peak_v(self):
        """Open-circuit peak of the 50-ohm source for its available power."""
        return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (self.drive_dbm / 10))

    @property
    def mode(self):
        return "low" if self.low_power else "full"


def number(variable: str, default: float) -> float:
    setting = os.environ.get(variable, "").strip()
    if setting == "":
        return default
    try:
        return float(setting)
    except ValueError:
        raise BenchError(f"{variable} is {setting!r}, not a number") from None


def low_power(setting: str) -> bool:
    """SIGNOFF_LP as signoff gives it: unset or empty in full mode, else a number (1, 1.0, 0.0)."""
    if setting.strip() == "":
        return False
    try:
        value = float(setting)
    except ValueError:
        raise BenchError(f"SIGNOFF_LP is {setting!r}, not a number") from None
    if value not in (0, 1):
        raise BenchError(f"SIGNOFF_LP is {setting!r}; the lp pin is static, 0 or 1")
    return value == 1


def tuning_point(corner: str, mode: str, table: Path = TUNING_TABLE, missing_ok: bool = False) -> tuple[float, float] | None:
    """vcb and vcd of the tuning table, as shares of vdd; None for a corner and mode that the table
    lacks, where missing_ok allows it."""
    try:
        with open(table, newline="") as handle:
            rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise BenchError(f"cannot read the tuning table: {error}") from None
    found = [row for row in rows if row.get("corner") == corner and row.get("mode") == mode]
    if not found and missing_ok:
        return None
    if len(found) != 1:
        raise BenchError(f"{table.name} has {len(found)} rows for corner {corner}, mode {mode}")
    try:
        return float(found[0]["vcb_share"]), float(found[0]["vcd_share"])
    except (TypeError, ValueError):
        raise BenchError(f"{table.name}: unreadable row for corner {corner}, mode {mode}: {found[0]}") from None


def circuit(env: Environment, vcb: float | str, vcd: float | str, power_up: bool = True, drive: bool = True,
            window: float | None = None, lead: float = PACE_LEAD_S, flat: bool = False, ac: bool = False,
            source_ohm: float = SOURCE_OHM, ramp_s: float = RAMP_S, pins: str | None = None) -> str:
    """The top level between a 50-ohm source and its real loads.

    vcb and vcd are shares of vdd, as numbers or parameter names. From power-up
    the supply ramps from 0 V so that the bias starts by itself, and the drive
    starts once the bias has settled. Otherwise the supply and drive are on
    from the operating point. Given the start of a window, the step pacers
    hold the step from the drive's start and from lead before the window. A
    flat top level places the aegle cell's own instances here, so that a
    small-signal run can reach its inner nets, and ac gives the source a unit
    AC magnitude. The stability runs, which hold the drive at 0 V, set the
    source's impedance and the ramp's length. pins drives the loop's pins, table mode unless given.
    """
    sigma = env.inductor_sigma if env.seed else 0
    lp = "{vdd}" if env.low_power else "0"
    supply = f"pwl(0 0 {ramp_s:g} {{vdd}})" if power_up else "{vdd}"
    delay = DRIVE_START_S if power_up else 0
    source = f"sin(0 {env.source_peak_v:.6g} {env.lo_hz:g} {delay:g})" if drive else "0"
    if ac:
        source = "dc 0 ac 1"
    dut = flat_top(sigma) if flat else f"xdut {' '.join(PORTS)} aegle lsigma={sigma}"
    text = f"""
vvdd vdd 0 {supply}
vvdd_dig vdd_dig 0 {{vdd_dig}}
{table_mode() if pins is None else pins}
vrf source 0 {source}
rsource source rf_in {source_ohm:g}
vcb_pin vcb_source 0 {{{vcb}*vdd}}
rcb vcb_source vcb {PIN_OHM:g}
vcd_pin vcd_source 0 {{{vcd}*vdd}}
rcd vcd_source vcd {PIN_OHM:g}
vlp_pin lp_source 0 {lp}
rlp lp_source lp {LP_OHM:g}

{dut}

* mixer switch gates on each LO output, divider pump port at lo2x
clo_p lo_p 0 {LO_LOAD_F:g}
clo_n lo_n 0 {LO_LOAD_F:g}
cdivider lo2x divider {DIVIDER_F:g}
rdivider divider 0 {DIVIDER_OHM}
"""
    if drive and delay > 0:
        text += drive_start(delay)
    if window is not None:
        text += pacers(env, delay, window, lead)
    return text


def table_mode() -> str:
    """The loop's pins in table mode: cal_en low, reset released, no clock and no calibration."""
    return """* table mode
vclk clk 0 0
vrst_n rst_n 0 {vdd_dig}
vcal_en cal_en 0 0
vcal_start cal_start 0 0
"""


def drive_start(delay: float) -> str:
    """A breakpoint where the drive starts.

    A sine's delay is no breakpoint in ngspice, so the power-up's long steps
    would stride over the drive's first periods. The corners of a PWL are
    breakpoints, and a second one 10 ps later keeps the first step short.
    """
    return f"""
* the drive's start as a breakpoint
vdrive_start drive_start 0 pwl(0 0 {delay:.12g} 0 {delay + 10e-12:.12g} 0)
rdrive_start drive_start 0 1k
"""


def flat_top(sigma: float) -> str:
    """The aegle cell's instances at the top level, its pins as top-level nets and vss as ground."""
    lines = spice_lines((ROOT / "circuit" / "aegle.sp").read_text())
    body = subcircuit(lines, "aegle")
    if not body:
        raise BenchError("circuit/aegle.sp has no subcircuit aegle")
    flat = []
    for line in body:
        words = ["0" if word == "vss" else word.replace("{lsigma}", f"{sigma:g}") for word in line.split()]
        flat.append(" ".join(words))
    return "\n".join(flat)


def pacers(env: Environment, start: float, window: float, lead: float = PACE_LEAD_S) -> str:
    """Step pacers: SETTLE_STEP_S from start, and WINDOW_STEP_S from lead before the window."""
    reltol = integration(env.header)
    return ("\n* step pacers, on nodes of their own\n" + pacer("settle", SETTLE_STEP_S, start, reltol)
            + pacer("window", WINDOW_STEP_S, window - lead, reltol))


def pacer(name: str, step: float, start: float, reltol: float) -> str:
    """Three sines 60 deg apart, each into a capacitor of its own, that hold the step near step.

    While a capacitor's charge stays under chgtol, its truncation tolerance is
    reltol chgtol / h, and gear at order 2 takes the h for which
    h^3 = 6 trtol reltol chgtol / (2/9 |q'''|). Sampled every h, a sine of
    PACE_POINTS steps a period has a third difference of
    (2 sin(pi / PACE_POINTS) / h)^3 times its charge, so one charge serves
    every step. The largest |q'''| of the three never falls below cos 30 deg
    of its peak, so the step stays within a few percent of step and ngspice
    rejects almost none.
    """
    charge = 6 * TRTOL * reltol * CHGTOL / (GEAR2_ERROR * (2 * math.sin(math.pi / PACE_POINTS)) ** 3)
    if not charge < CHGTOL:
        raise BenchError(f"a step pacer needs {charge:.3g} C at trtol {TRTOL:g} and reltol {reltol:g}, "
                         f"over the {CHGTOL:g} C below which its tolerance is fixed")
    frequency = 1 / (PACE_POINTS * step)
    lines = []
    for index, phase in enumerate(PACE_PHASES_DEG):
        node = f"pace_{name}_{index}"
        lines += [f"v{node} {node} 0 sin(0 {charge / PACE_F:.6g} {frequency:.6g} {start:.12g} 0 {phase:g})",
                  f"c{node} {node} 0 {PACE_F:g}"]
    return "\n".join(lines) + "\n"


def integration(header: Path) -> float:
    """reltol from the header's options, which must choose gear at order 2, as the pacers assume."""
    try:
        lines = spice_lines(header.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None
    options = {}
    for line in lines:
        words = line.split()
        if words[0] in (".option", ".options"):
            options.update(word.partition("=")[::2] for word in words[1:])
    method, order = options.get("method", "trap"), options.get("maxord", "2")
    if method != "gear" or order != "2":
        raise BenchError(f"the step pacers are sized for gear integration at order 2, and {header.name} "
                         f"sets method={method} maxord={order}")
    try:
        return float(options.get("reltol", "1e-3"))
    except ValueError:
        raise BenchError(f"{header.name} sets reltol={options['reltol']!r}, not a number") from None


def deck(env: Environment, title: str, body: str, control: str, trtol: float = TRTOL, logic: str | None = None) -> str:
    """A deck of the whole circuit; logic is the logic's own view, else its held outputs."""
    logic = logic if logic is not None else f'.include "{HELD_LOGIC}"'
    return "\n".join([f"* {title}", f'.include "{env.header}"', f'.include "{env.netlist}"',
                      f'.include "{ROOT / "circuit" / "aegle.sp"}"', logic, f".option trtol={trtol:g}", body, ".control",
                      control, ".endc", ".end", ""])


def power_up(env: Environment, name: str, vcb: float, vcd: float) -> Figures:
    """One whole-circuit run from a supply ramp, measured over its last periods.

    Each slow node is judged against its value just before the drive starts.
    """
    window = DRIVE_START_S + SETTLE_S
    body = circuit(env, vcb, vcd, window=window)
    probes = slow_probes(env.netlist)
    (env.folder / f"{name}.sp").write_text(deck(env, f"AEGLE {name} from power-up", body,
                                                  transient(f"{name}.raw", window + WINDOW_PERIODS / env.lo_hz, probes.values())))
    run_ngspice(env.folder / f"{name}.sp", env.folder / f"{name}.log")
    return figures(env.folder / f"{name}.raw", env.vdd, window, probes=probes, reference_s=DRIVE_START_S - 1 / env.lo_hz,
                   devices=True, lo_hz=env.lo_hz, drive_s=DRIVE_START_S)


def transient(raw: str, stop: float, probes=()) -> str:
    """A transient whose steps are long while nothing moves fast, and held by the pacers once the drive is on."""
    saved = " ".join([*SAVED, *(f"v({probe})" for probe in probes)])
    return f"save {saved}\n{tran(stop)}\nwrite {raw} {saved}"


def tran(stop: float) -> str:
    # the stop in full, or the run ends short of its last whole period
    return f"tran {COARSE_STEP_S:g} {stop:.12g} 0 {POWER_UP_STEP_S:g}"


def slow_probes(netlist: Path) -> dict[str, str]:
    """Probe names of the slow nodes, by short name, for the netlist that signoff hands the bench."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    probes = {}
    for name, place in SLOW_NODES.items():
        if isinstance(place, tuple):
            cell, instance, net = place
            place = f"{cell}.{inner_net(text, 'aegle_core', instance, net)}"
        probes[name] = f"xdut.{place}"
    return probes


def spice_lines(text: str) -> list[str]:
    """Lines of a SPICE netlist in lower case, with continuations joined and comments dropped."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(lines: list[str], name: str) -> list[str] | None:
    """The lines inside .subckt name, or None where the netlist has no such subcircuit."""
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0] == ".ends":
                    return body
                body.append(inner)
            raise BenchError(f"subcircuit {name} has no .ends")
    return None


def inner_net(text: str, cell: str, instance: str, net: str) -> str:
    """A net inside an instance of cell, as a probe below the cell.

    In the schematic the instance is a subcircuit of its own (instance.net).
    Extraction flattens the cell and names the net instance_net.
    """
    lines = spice_lines(text)
    body = subcircuit(lines, cell)
    if body is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    flat = f"{instance}_{net}"
    if any(flat in line.split() for line in body):
        return flat
    for line in body:
        words = line.split()
        if words[0] == instance:
            model = [word for word in words[1:] if "=" not in word][-1]
            inner = subcircuit(lines, model)
            if inner is not None and any(net in line.split()[1:] for line in inner):
                return f"{instance}.{net}"
    raise BenchError(f"neither {instance}.{net} nor {flat} is a net of {cell} in the netlist")


def run_ngspice(path: Path, log: Path) -> str:
    """Run one deck in its own folder; any error fails the run."""
    global cpu_seconds
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    errors = [line for line in text.splitlines() if re.match(r"(?i)\s*(error|fatal)", line)]
    if done.returncode or errors or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {errors[:2]}; see {log}")
    return text


@dataclass(frozen=True)
class Figures:
    balance: measure.Balance
    harmonics: tuple
    rejection: measure.Rejection
    power_w: float
    vgb: float
    vgd: float
    drift_mv: dict
    devices: dict

    @property
    def out_mv(self):
        return 1e3 * self.harmonics[1]

    @property
    def lo_mv(self):
        return 1e3 * (self.balance.amplitude_p + self.balance.amplitude_n) / 2


def figures(raw_path: Path, vdd: float, settle: float, orders=(1, 2, 3, 4), probes: dict | None = None,
            reference_s: float = 0.0, devices: bool = False, lo_hz: float = LO_HZ, drive_s: float = 0.0) -> Figures:
    """Balance, harmonics and power over the last whole periods of a run.

    Each slow node in probes is judged against its value at reference_s by
    its mean over each LO period, and with devices the peak voltages across M1
    and the doubler pair are taken too. The steps from the drive's start at
    drive_s must be those that the pacers set.
    """
    raw = read_raw(raw_path)
    time = raw["time"]
    start, stop = measure.last_periods(time, lo_hz, settle)
    check_steps(time, drive_s + PACE_ONSET_S, settle - PACE_LEAD_S, SETTLE_STEP_S, "settling")
    check_steps(time, start, stop, WINDOW_STEP_S, "window")
    balance = measure.balance(time, raw["v(lo_p)"], raw["v(lo_n)"], lo_hz, start, stop)
    amplitudes = measure.harmonics(time, raw["v(lo2x)"], lo_hz, orders, start, stop)
    power = measure.supply_power(time, raw["i(vvdd)"], vdd, start, stop)
    rejection = measure.rejection(amplitudes) if len(amplitudes) == 4 else None
    drift = {}
    for name, probe in (probes or {}).items():
        wave = raw[f"v({probe})"]
        drift[name] = drift_mv(time, wave, float(np.interp(reference_s, time, wave)), start, stop, lo_hz)
    peaks = device_peaks(time, raw, probes, start, stop) if devices else {}
    return Figures(balance, tuple(amplitudes), rejection, power,
                   float(raw["v(xdut.vgb)"][-1]), float(raw["v(xdut.vgd)"][-1]), drift, peaks)


def check_steps(time, start: float, stop: float, step: float, part: str):
    """Stop where a part of a run took longer steps than its pacer allows."""
    inside = np.asarray(time)[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise BenchError(f"the run has no steps in its {part}, {start:g} to {stop:g} s")
    longest = float(np.max(np.diff(inside)))
    if longest > PACE_SLACK * step:
        raise BenchError(f"the {part} took steps of up to {1e12 * longest:.2f} ps against the pacer's "
                         f"{1e12 * step:.2f} ps: the step pacers have lost hold")


def drift_mv(time, values, reference: float, start: float, stop: float, lo_hz: float = LO_HZ) -> float:
    """Largest distance, in mV, of a node's mean over each whole LO period in [start, stop) from reference."""
    periods = round((stop - start) * lo_hz)
    if periods < 1 or abs((stop - start) * lo_hz - periods) > 1e-6:
        raise BenchError(f"window [{start:g}, {stop:g}] s is not a whole number of LO periods")
    _, grid = measure.uniform(time, values, start, stop, periods * measure.SAMPLES_PER_PERIOD)
    means = grid.reshape(periods, measure.SAMPLES_PER_PERIOD).mean(axis=1)
    return float(1e3 * np.max(np.abs(means - reference)))


def device_peaks(time, raw, probes: dict, start: float, stop: float) -> dict:
    """Peak voltages across M1 and the doubler pair over [start, stop), in V.

    Every bulk is on vss, so a junction is forward-biased by as much as its
    source or drain goes below vss.
    """
    inside = (time >= start) & (time <= stop)

    def node(name):
        return np.zeros(inside.sum()) if name is None else raw[f"v({name})"][inside]

    devices = {"m1": ("lo_n", probes["gate"], "lo_p"), "m2": ("lo2x", probes["gate_p"], None),
               "m3": ("lo2x", probes["gate_n"], None)}
    peaks = {}
    for device, (drain, gate, source) in devices.items():
        vd, vg, vs = node(drain), node(gate), node(source)
        peaks[f"{device}_vgs_v"] = float(np.max(np.abs(vg - vs)))
        peaks[f"{device}_vgd_v"] = float(np.max(np.abs(vg - vd)))
        peaks[f"{device}_vds_v"] = float(np.max(np.abs(vd - vs)))
        peaks[f"{device}_drain_forward_v"] = float(np.max(-vd))
        if source is not None:
            peaks[f"{device}_source_forward_v"] = float(np.max(-vs))
    return peaks


def report(values: dict):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def command(name: str, main):
    """Run a command bench; any fault prints an error and exits non-zero, so signoff sees the run fail."""
    try:
        main()
    except Exception as error:
        print(f"Error: {name} bench: {error}", file=sys.stderr)
        sys.exit(1)
