"""The whole-circuit testbench that the lo, tune and model benches share."""

from __future__ import annotations

import csv
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
TUNING_TABLE = ROOT / "circuit" / "tuning.csv"

LO_HZ = 2.4e9
SOURCE_PEAK_V = 0.2
SOURCE_OHM = 50
PIN_OHM = 10e3
LP_OHM = 1e3
LO_LOAD_F = 50e-15
DIVIDER_F = 150e-15
DIVIDER_OHM = 40
INDUCTOR_SIGMA = 0.001

# power-up timing
RAMP_S = 20e-9
DRIVE_START_S = 3e-6
SETTLE_S = 40e-9
WINDOW_PERIODS = 24
COARSE_STEP_S = 1e-9
TRTOL = 0.15

SAVED = ("v(lo_p)", "v(lo_n)", "v(lo2x)", "i(vvdd)", "v(xdut.vgb)", "v(xdut.vgd)")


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

    @classmethod
    def from_signoff(cls):
        try:
            values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        return cls(Path(values["header"]), Path(values["netlist"]), Path(values["dir"]), values["corner"],
                   float(values["vdd"]), os.environ.get("SIGNOFF_SEED", ""), low_power(os.environ.get("SIGNOFF_LP", "")))

    @property
    def mode(self):
        return "low" if self.low_power else "full"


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


def tuning_point(corner: str, mode: str, table: Path = TUNING_TABLE) -> tuple[float, float]:
    """vcb and vcd of the tuning table, as shares of vdd."""
    try:
        with open(table, newline="") as handle:
            rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise BenchError(f"cannot read the tuning table: {error}") from None
    found = [row for row in rows if row.get("corner") == corner and row.get("mode") == mode]
    if len(found) != 1:
        raise BenchError(f"{table.name} has {len(found)} rows for corner {corner}, mode {mode}")
    try:
        return float(found[0]["vcb_share"]), float(found[0]["vcd_share"])
    except (TypeError, ValueError):
        raise BenchError(f"{table.name}: unreadable row for corner {corner}, mode {mode}: {found[0]}") from None


def circuit(env: Environment, vcb: float | str, vcd: float | str, power_up: bool = True, drive: bool = True) -> str:
    """The top level between a 50-ohm source and its real loads.

    vcb and vcd are shares of vdd, as numbers or parameter names. From power-up
    the supply ramps from 0 V so that the bias starts by itself, and the drive
    starts once the bias has settled. Otherwise the supply and drive are on
    from the operating point.
    """
    sigma = INDUCTOR_SIGMA if env.seed else 0
    lp = "{vdd}" if env.low_power else "0"
    supply = f"pwl(0 0 {RAMP_S:g} {{vdd}})" if power_up else "{vdd}"
    delay = DRIVE_START_S if power_up else 0
    source = f"sin(0 {SOURCE_PEAK_V} {LO_HZ:g} {delay:g})" if drive else "0"
    return f"""
vvdd vdd 0 {supply}
vrf source 0 {source}
rsource source rf_in {SOURCE_OHM}
vcb_pin vcb_source 0 {{{vcb}*vdd}}
rcb vcb_source vcb {PIN_OHM:g}
vcd_pin vcd_source 0 {{{vcd}*vdd}}
rcd vcd_source vcd {PIN_OHM:g}
vlp_pin lp_source 0 {lp}
rlp lp_source lp {LP_OHM:g}

xdut vdd 0 rf_in lp vcb vcd lo_p lo_n lo2x aegle lsigma={sigma}

* mixer switch gates on each LO output, divider pump port at lo2x
clo_p lo_p 0 {LO_LOAD_F:g}
clo_n lo_n 0 {LO_LOAD_F:g}
cdivider lo2x divider {DIVIDER_F:g}
rdivider divider 0 {DIVIDER_OHM}
"""


def deck(env: Environment, title: str, body: str, control: str, trtol: float = TRTOL) -> str:
    return "\n".join([f"* {title}", f'.include "{env.header}"', f'.include "{env.netlist}"',
                      f'.include "{ROOT / "circuit" / "aegle.sp"}"', f".option trtol={trtol:g}", body, ".control", control, ".endc", ".end", ""])


def power_up(env: Environment, name: str, vcb: float, vcd: float) -> Figures:
    """One whole-circuit run from a supply ramp, measured over its last periods."""
    (env.folder / f"{name}.sp").write_text(deck(env, f"AEGLE {name} from power-up", circuit(env, vcb, vcd),
                                                  transient(f"{name}.raw", DRIVE_START_S + SETTLE_S + WINDOW_PERIODS / LO_HZ)))
    run_ngspice(env.folder / f"{name}.sp", env.folder / f"{name}.log")
    return figures(env.folder / f"{name}.raw", env.vdd, DRIVE_START_S + SETTLE_S)


def transient(raw: str, stop: float) -> str:
    """A transient with free steps while nothing moves fast.

    The step is held by ngspice's truncation error alone, tightened by the
    deck's trtol, because a fixed maximum step of a few ps would cost a million
    steps over the power-up. The measures refuse a window whose steps are too coarse.
    """
    return f"save {' '.join(SAVED)}\ntran {COARSE_STEP_S:g} {stop:g}\nwrite {raw} {' '.join(SAVED)}"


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

    @property
    def out_mv(self):
        return 1e3 * self.harmonics[1]

    @property
    def lo_mv(self):
        return 1e3 * (self.balance.amplitude_p + self.balance.amplitude_n) / 2


def figures(raw_path: Path, vdd: float, settle: float, orders=(1, 2, 3, 4)) -> Figures:
    """Balance, harmonics and power over the last whole periods of a run."""
    raw = read_raw(raw_path)
    time = raw["time"]
    start, stop = measure.last_periods(time, LO_HZ, settle)
    balance = measure.balance(time, raw["v(lo_p)"], raw["v(lo_n)"], LO_HZ, start, stop)
    amplitudes = measure.harmonics(time, raw["v(lo2x)"], LO_HZ, orders, start, stop)
    power = measure.supply_power(time, raw["i(vvdd)"], vdd, start, stop)
    rejection = measure.rejection(amplitudes) if len(amplitudes) == 4 else None
    return Figures(balance, tuple(amplitudes), rejection, power,
                   float(raw["v(xdut.vgb)"][-1]), float(raw["v(xdut.vgd)"][-1]))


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
