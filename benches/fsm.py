#!/usr/bin/env python3
"""Calibration logic in Icarus: the self-checking bench (check) or the reset test (reset)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FSM = ROOT / "rtl" / "aegle_cal_fsm.sv"
BENCH = ROOT / "tests" / "rtl" / "aegle_cal_fsm_tb.sv"
RESET = ROOT / "tests" / "rtl" / "aegle_cal_reset_tb.sv"

# The product's calibration, and two short ones from presets near the typical answers
# (zero at 49.5, peak at 41.9). A short window must hold the answer plus the offset's shift.
VARIANTS = {
    "full": {},
    "short": {"PRESET_B": 48, "PRESET_D": 33, "TOP_BIT_B": 2, "TOP_BIT_D": 2},
    "last": {"PRESET_B": 48, "PRESET_D": 33, "TOP_BIT_B": 0, "TOP_BIT_D": 0},
}


class BenchError(RuntimeError):
    pass


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {log}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


def simulate(folder, top, bench, name, parameters=None):
    """Compiles and runs one testbench; returns its 'name = number' lines."""
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    run(command + [str(bench), str(FSM)], folder, f"{name}.compile.log")
    output = run(["vvp", "-n", str(vvp)], folder, f"{name}.log")
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    if "failures" not in figures or "$finish called" not in output:
        raise BenchError(f"{name} did not finish, see {name}.log")
    return figures


def cell_count(folder):
    script = f"read_slang {FSM}; synth -top aegle_cal_fsm; stat"
    output = run(["yosys", "-p", script], folder, "yosys.log")
    counts = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    if not counts:
        raise BenchError("no cell count in yosys.log")
    return int(counts[-1])


def check(folder):
    failures = 0
    worst = None
    for name, parameters in VARIANTS.items():
        figures = simulate(folder, "aegle_cal_fsm_tb", BENCH, name, parameters)
        if figures.get("calibrations", 0) < 1:
            raise BenchError(f"{name}: no calibration finished")
        failures += int(figures["failures"])
        print(f"{name}_failures = {int(figures['failures'])}")
        print(f"{name}_calibrations = {int(figures['calibrations'])}")
        print(f"{name}_cal_time_us = {figures['cal_time_us']:.4f}")
        if name == "full":
            worst = figures["cal_time_us"]
    print(f"failures = {failures}")
    print(f"cal_time_us = {worst:.4f}")
    print(f"cells = {cell_count(folder)}")


def reset(folder):
    figures = simulate(folder, "aegle_cal_reset_tb", RESET, "reset")
    if figures.get("checks", 0) < 1000:
        raise BenchError("reset test made too few checks")
    print(f"failures = {int(figures['failures'])}")
    print(f"checks = {int(figures['checks'])}")


def main():
    benches = {"check": check, "reset": reset}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise BenchError(f"usage: fsm.py {'|'.join(benches)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    benches[sys.argv[1]](folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"Error: fsm bench: {error}", file=sys.stderr)
        sys.exit(1)
