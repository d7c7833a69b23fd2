#!/usr/bin/env python3
"""Datasheet curves from the records under build/curves (make curves)."""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aegle import bench, measure  # noqa: E402
from aegle.raw import RawFileError, read_raw  # noqa: E402

# parameters that the records sweep with --at, as signoff spells them in run folder names
PARAMETERS = ("drive_dbm", "lo_ghz", "lp")
CORNERS = ("typical", "slow", "slow_hot", "fast")
COLORS = {"typical": "tab:blue", "slow": "tab:green", "slow_hot": "tab:orange", "fast": "tab:red"}
FIGURE = re.compile(r"^\s*(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>[-+0-9.eE]+|nan|inf|-inf)\s*$", re.IGNORECASE)
TANKS = ("drain", "source", "doubler")
# highest harmonic of 2.4 GHz on the spectrum, when the window's steps allow it
HIGHEST_ORDER = 8


class CurveError(RuntimeError):
    pass


# Reading the records

def figures(log: Path) -> dict:
    """Every "name = number" line that a run printed, by name; a name printed twice keeps its last value."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {log}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match["value"])
            if not math.isfinite(value):
                raise CurveError(f"{log}: {match['name']} is {value}")
            found[match["name"]] = value
    return found


def run_point(name: str, parameters=PARAMETERS) -> tuple[str, dict]:
    """Corner and parameters of a run folder's name, such as slow_hot_lo_ghz_2.48_lp_0.0."""
    if not name:
        raise CurveError("a run folder has no name")
    if not parameters:
        return name, {}
    places = [(match.start(), parameter) for parameter in parameters
              for match in re.finditer(rf"_{parameter}_", name)]
    cut = min(places)[0] if places else len(name)
    corner, rest = name[:cut], name[cut:]
    if not corner:
        raise CurveError(f"run folder {name!r} has no corner")
    values = {}
    pattern = "|".join(re.escape(parameter) for parameter in parameters)
    for match in re.finditer(rf"_(?P<name>{pattern})_(?P<value>[^_]+)", rest):
        try:
            values[match["name"]] = float(match["value"])
        except ValueError:
            raise CurveError(f"run folder {name!r}: {match['name']} is {match['value']!r}") from None
    remainder = re.sub(rf"_(?:{pattern})_[^_]+", "", rest)
    if remainder:
        raise CurveError(f"run folder {name!r}: cannot read {remainder!r}")
    return corner, values


def corner_order(name: str) -> tuple:
    """Sort key that puts the corners in the specification's order, then by name."""
    ranks = [rank for rank, corner in enumerate(CORNERS) if name == corner or name.startswith(corner + "_")]
    return (max(ranks) if ranks else len(CORNERS), name)


def netlist_kind(run: Path) -> str:
    """Whether a run simulated the extracted core or its schematic, from the cells that signoff gave it."""
    try:
        text = (run / "cells.spice").read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read the cells of {run}: {error}") from None
    if re.search(r"^\*\s*aegle_core, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\.subckt\s+aegle_core\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise CurveError(f"{run / 'cells.spice'} holds no aegle_core")


def runs(folder: Path, bench_name: str, needed=(), parameters=PARAMETERS) -> list[dict]:
    """Each run of one bench in a signoff sim folder, with its figures, or None where any needed one is missing."""
    spec = folder / "spec" / bench_name
    if not spec.is_dir():
        raise CurveError(f"{folder} holds no runs of bench {bench_name} ({spec} is missing)")
    found = []
    for run in sorted((path for path in spec.iterdir() if path.is_dir()), key=lambda path: corner_order(path.name)):
        corner, values = run_point(run.name, parameters)
        log = run / ("command.log" if (run / "command.log").exists() else "run.log")
        printed = figures(log) if log.exists() else {}
        complete = all(name in printed for name in needed) and bool(printed)
        found.append({"name": run.name, "corner": corner, "at": values, "kind": netlist_kind(run),
                      "figures": printed if complete else None})
    if not found:
        raise CurveError(f"{spec} holds no runs")
    return found


def kind_of(found: list[dict]) -> str:
    kinds = {run["kind"] for run in found}
    if len(kinds) != 1:
        raise CurveError(f"the runs mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


def failed(found: list[dict]) -> list[str]:
    return [run["name"] for run in found if run["figures"] is None]


def commit(folder: Path, given: str | None) -> str:
    if given:
        return given
    try:
        text = (folder / "commit").read_text().strip()
    except OSError:
        raise CurveError(f"{folder} has no commit file; run its record through make, or give --commit") from None
    if not text:
        raise CurveError(f"{folder / 'commit'} is empty")
    return text


def sweep(printed: dict, pattern: str) -> list[tuple[float, float]]:
    """(x, value) pairs of the figures whose names match pattern, with x as its one group, in order of x."""
    points = []
    for name, value in printed.items():
        match = re.fullmatch(pattern, name)
        if match:
            points.append((float(match[1]), value))
    if not points:
        raise CurveError(f"no figure matches {pattern}")
    return sorted(points)


def tank_curves(printed: dict) -> dict:
    """Each tank's resonance in GHz against its pin's share of vdd in %."""
    return {tank: sweep(printed, rf"{tank}_tank_at_([0-9.]+)pct_ghz") for tank in TANKS}


def doubler_curves(printed: dict) -> dict:
    """DC and 4.8 GHz current (uA) and their ratio against swing a gate (mV)."""
    curves = {"dc": sweep(printed, r"dc_at_([0-9.]+)mv_ua"), "second": sweep(printed, r"second_at_([0-9.]+)mv_ua"),
              "ratio": sweep(printed, r"second_over_dc_at_([0-9.]+)mv")}
    swings = {key: [x for x, _ in points] for key, points in curves.items()}
    if not swings["dc"] == swings["second"] == swings["ratio"]:
        raise CurveError(f"the doubler's swings differ between its figures: {swings}")
    return curves


def tune_scan(path: Path) -> dict:
    """The balun scan of a trim search's runs.csv: the runs at the search's first vcd, by vcb.

    The doubler's scans that follow move vcd at a fixed vcb and are left out.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    columns = {"vcb_share", "vcd_share", "settled", "phase_error_deg", "amplitude_error_pct"}
    if not rows or not columns <= set(rows[0]):
        raise CurveError(f"{path} lacks the columns {', '.join(sorted(columns))}")
    try:
        table = [{key: float(row[key]) for key in columns} for row in rows]
    except (TypeError, ValueError):
        raise CurveError(f"{path} has a line that is not numbers") from None
    if any(row["settled"] not in (0, 1) for row in table):
        raise CurveError(f"{path}: settled must be 0 or 1")
    vcd = table[0]["vcd_share"]
    scan = sorted((row for row in table if row["vcd_share"] == vcd), key=lambda row: row["vcb_share"])
    coarse = [row for row in scan if not row["settled"]]
    if len(coarse) < 2:
        raise CurveError(f"{path} holds {len(coarse)} scan run(s) at vcd {vcd}")
    return {"vcd": vcd, "coarse": coarse, "settled": [row for row in scan if row["settled"]]}


def window_orders(time, fundamental: float, start: float, stop: float, highest: int = HIGHEST_ORDER) -> int:
    """Highest harmonic whose period the window's largest step still divides into enough steps."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    if last <= first:
        raise CurveError(f"no simulator steps in the window [{start:g}, {stop:g}] s")
    largest = float(np.max(np.diff(time[first:last + 1])))
    order = min(highest, math.floor(1 / (measure.MIN_STEPS_PER_PERIOD * largest * fundamental) * (1 + 1e-9)))
    if order < 4:
        raise CurveError(f"a step of {largest:.3g} s in the window resolves only {order} harmonic(s) of {fundamental:g} Hz")
    return order


def spectrum(time, wave, fundamental: float, settle: float, highest: int = HIGHEST_ORDER) -> list[tuple[int, float]]:
    """Peak amplitude of each harmonic of fundamental over the last whole periods after settle."""
    try:
        start, stop = measure.last_periods(time, fundamental, settle)
        orders = list(range(1, window_orders(np.asarray(time, dtype=float), fundamental, start, stop, highest) + 1))
        amplitudes = measure.harmonics(time, wave, fundamental, orders, start, stop)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None
    return list(zip(orders, (float(value) for value in amplitudes)))


def lo_spectrum(run: Path, lo_hz: float = bench.LO_HZ) -> list[tuple[int, float]]:
    try:
        raw = read_raw(run / "lo.raw")
        return spectrum(raw["time"], raw["v(lo2x)"], lo_hz, bench.DRIVE_START_S + bench.SETTLE_S)
    except (OSError, RawFileError) as error:
        raise CurveError(f"cannot read the lo run in {run}: {error}") from None


def full_mode(run: dict) -> bool:
    return run["at"].get("lp", 0) == 0


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "legend.fontsize": 6,
                         "xtick.labelsize": 6, "ytick.labelsize": 6, "lines.linewidth": 1, "lines.markersize": 3})
    return plt


def finish(plt, figure, title: str, caption: str, png: Path):
    figure.suptitle(title, fontsize=8)
    lines = textwrap.wrap(caption, 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.3")
    figure.tight_layout(rect=(0, 0.02 + 0.022 * len(lines), 1, 0.95))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    plt.close(figure)

    # a palette of 64 colors keeps each plot under 30 kB with no visible loss
    from PIL import Image
    with Image.open(png) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(png, optimize=True)
    print(f"{png}: {title}")


def caption(record: str, revision: str, kind: str, missing: list[str]) -> str:
    text = f"{record} at commit {revision}, {kind}" + (", the rest schematic" if kind == "extracted core" else "")
    if missing:
        text += f". Failed, not drawn: {', '.join(missing)}"
    return text


def report_failures(missing: list[str]):
    for name in missing:
        print(f"failed run, drawn as missing: {name}")


def draw_tanks(folder: Path, png: Path, revision: str):
    found = runs(folder, "tanks", needed=[f"{tank}_tank_at_{share}pct_ghz" for tank in TANKS for share in (0, 50, 100)],
                 parameters=())
    plt = pyplot()
    figure, (balun, doubler) = plt.subplots(1, 2, figsize=(5, 3.5))
    for run in found:
        if run["figures"] is None:
            continue
        curves = tank_curves(run["figures"])
        color = COLORS.get(run["corner"])
        for tank, axes, style in (("drain", balun, "-o"), ("source", balun, "--s"), ("doubler", doubler, "-o")):
            share, ghz = zip(*curves[tank])
            label = run["corner"] if tank != "source" else None
            axes.plot(share, ghz, style, color=color, label=label, markerfacecolor="none" if tank == "source" else color)
            print(f"{run['corner']} {tank}: {min(ghz):.3f} to {max(ghz):.3f} GHz")
    balun.axhline(2.4, color="0.4", linestyle=":")
    doubler.axhline(4.8, color="0.4", linestyle=":")
    balun.set_title("Balun tanks (drain solid, source dashed)")
    doubler.set_title("Doubler tank (lo2x)")
    for axes in (balun, doubler):
        axes.set_xlabel("Pin (vcb or vcd), % of vdd")
        axes.set_ylabel("Resonance, GHz")
        axes.grid(alpha=0.3)
    balun.legend(loc="upper right")
    missing = failed(found)
    report_failures(missing)
    finish(plt, figure, "Tank resonances over their pins, small-signal, no drive",
           caption("make record-tanks", revision, kind_of(found), missing), png)


def draw_tuning(folder: Path, png: Path, revision: str, table: Path):
    paths = sorted(folder.glob("*/runs.csv"))
    if not paths:
        raise CurveError(f"{folder} holds no */runs.csv")
    scans, kinds = {}, set()
    for path in paths:
        corner, values = run_point(path.parent.name)
        # the CI corners only; make tune also searches the others of the specification's ranges
        if values.get("lp", 0) == 0 and corner in COLORS:
            scans[corner] = tune_scan(path)
            kinds.add(netlist_kind(path.parent))
    if not scans:
        raise CurveError(f"{folder} holds no full-mode search")
    if len(kinds) != 1:
        raise CurveError(f"the searches mix {' and '.join(sorted(kinds))}")
    plt = pyplot()
    figure, (phase, amplitude) = plt.subplots(1, 2, figsize=(5, 3.5))
    for corner in sorted(scans, key=corner_order):
        scan, color = scans[corner], COLORS.get(corner)
        try:
            vcb, _ = bench.tuning_point(corner, "full", table)
        except bench.BenchError as error:
            raise CurveError(str(error)) from None
        for axes, key in ((phase, "phase_error_deg"), (amplitude, "amplitude_error_pct")):
            axes.plot([100 * row["vcb_share"] for row in scan["coarse"]], [row[key] for row in scan["coarse"]],
                      "-o", color=color, label=corner if axes is amplitude else None)
            axes.plot([100 * row["vcb_share"] for row in scan["settled"]], [row[key] for row in scan["settled"]],
                      "D", color=color, markerfacecolor="none", markersize=5)
            axes.axvline(100 * vcb, color=color, linestyle=":", linewidth=0.8)
        print(f"{corner}: table vcb {100 * vcb:.2f}%, {len(scan['coarse'])} scan and {len(scan['settled'])} settled runs at vcd {scan['vcd']}")
    phase.set_ylabel("Phase error, deg")
    amplitude.set_ylabel("Amplitude error, %")
    for axes in (phase, amplitude):
        axes.axhline(0, color="0.4", linewidth=0.6)
        axes.set_xlabel("vcb, % of vdd")
        axes.grid(alpha=0.3)
    amplitude.axhspan(-4, 4, color="0.9", zorder=0)
    amplitude.legend(loc="upper right", title="dots: 15 ns scan\ndiamonds: settled runs\ndotted: table's vcb\ngrey: the 4% row",
                 title_fontsize=5.5)
    finish(plt, figure, "Phase and amplitude error over vcb, full mode (lo_p against lo_n)",
           caption("make tune (trim search runs.csv)", revision, kinds.pop(), []), png)


def draw_doubler(folder: Path, png: Path, revision: str):
    found = runs(folder, "doubler", needed=["second_over_dc_at_100mv", "second_over_dc_at_300mv"], parameters=())
    plt = pyplot()
    figure, (current, ratio) = plt.subplots(1, 2, figsize=(5, 3.5))
    for run in found:
        if run["figures"] is None:
            continue
        curves, color = doubler_curves(run["figures"]), COLORS.get(run["corner"])
        swing = [x for x, _ in curves["second"]]
        current.plot(swing, [y for _, y in curves["second"]], "-o", color=color, label=run["corner"])
        current.plot(swing, [y for _, y in curves["dc"]], "--", color=color)
        ratio.plot(swing, [y for _, y in curves["ratio"]], "-o", color=color)
        print(f"{run['corner']}: ratio " + ", ".join(f"{y:.2f}" for _, y in curves["ratio"]) + " at "
              + ", ".join(f"{x:g}" for x in swing) + " mV")
    current.set_title("4.8 GHz current (solid), DC current (dashed)")
    current.set_ylabel("Drain current, uA")
    ratio.set_title("4.8 GHz current over DC current")
    ratio.set_ylabel("Ratio")
    for axes in (current, ratio):
        axes.set_xlabel("Swing a gate, mV peak")
        axes.grid(alpha=0.3)
    current.legend(loc="upper left")
    missing = failed(found)
    report_failures(missing)
    finish(plt, figure, "Doubler pair conversion over gate swing, full-mode bias",
           caption("make record-doubler", revision, kind_of(found), missing), png)


def draw_spectrum(folder: Path, png: Path, revision: str):
    found = [run for run in runs(folder, "lo", needed=["out_amplitude_mv"]) if run["corner"] == "typical" and full_mode(run)]
    if len(found) != 1 or found[0]["figures"] is None:
        raise CurveError(f"{folder} holds no finished lo run at typical in full mode")
    run = found[0]
    lines = lo_spectrum(folder / "spec" / "lo" / run["name"])
    second = dict(lines)[2]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.5))
    ghz = [order * bench.LO_HZ / 1e9 for order, _ in lines]
    relative = [20 * math.log10(value / second) for _, value in lines]
    axes.bar(ghz, [level + 80 for level in relative], bottom=-80, width=0.5,
             color=["tab:blue" if order == 2 else "tab:gray" for order, _ in lines])
    for x, level, (order, value) in zip(ghz, relative, lines):
        axes.annotate(f"{level:.1f} dB\n{1e3 * value:.3g} mV", (x + 0.25, level), textcoords="offset points", xytext=(2, 0),
                      ha="left", va="top", fontsize=5.5)
        print(f"{x:.1f} GHz: {1e3 * value:.4g} mV, {level:.2f} dB against 4.8 GHz")
    axes.axhline(-25, color="tab:red", linestyle="--", linewidth=0.8)
    axes.text(ghz[0] - 1.1, -24, "rejection limit, 25 dB", color="tab:red", fontsize=6, va="bottom")
    axes.set_xticks(ghz)
    axes.set_xlim(ghz[0] - 1.2, ghz[-1] + 1.6)
    axes.set_ylim(-80, 12)
    axes.set_xlabel("Frequency, GHz")
    axes.set_ylabel("Level against the 4.8 GHz line, dB")
    axes.grid(alpha=0.3, axis="y")
    finish(plt, figure, f"lo2x spectrum at typical, full mode, -10 dBm drive (rejection {run['figures']['rejection_db']:.1f} dB)",
           caption("make record-spectrum", revision, run["kind"], []), png)


LO_FIGURES = ("out_amplitude_mv", "lo_amplitude_mv", "phase_imbalance_deg", "amplitude_imbalance_pct")
LO_LABELS = ("4.8 GHz at lo2x, mV", "LO swing (mean of lo_p, lo_n), mV", "Phase imbalance, deg", "Amplitude imbalance, %")


def lo_series(found: list[dict], key: str, across: str) -> dict:
    """Each figure of LO_FIGURES against parameter across, one series for each value of key, finished runs only."""
    series = {}
    for run in found:
        if run["figures"] is None:
            continue
        if across not in run["at"]:
            raise CurveError(f"run {run['name']} has no {across}")
        group = series.setdefault(key(run), {name: [] for name in LO_FIGURES})
        for name in LO_FIGURES:
            group[name].append((run["at"][across], run["figures"][name]))
    if not series:
        raise CurveError("no lo run finished")
    return {group: {name: sorted(points) for name, points in figures.items()} for group, figures in series.items()}


def draw_lo_panels(plt, series, styles, xlabel, marker_x=None, panels=LO_FIGURES, ticks=None):
    figure, grid = plt.subplots(2, 2, figsize=(5, 3.5)) if len(panels) == 4 else plt.subplots(1, len(panels), figsize=(5, 3.5))
    for index, (axes, name) in enumerate(zip(np.ravel(grid), panels)):
        for group, figures in series.items():
            x, y = zip(*figures[name])
            axes.plot(x, y, "-o", label=group, **styles[group])
        if marker_x is not None:
            axes.axvline(marker_x, color="0.5", linestyle=":", linewidth=0.8)
        axes.set_title(LO_LABELS[LO_FIGURES.index(name)])
        if ticks is not None:
            axes.set_xticks(ticks)
        if len(panels) != 4 or index >= 2:
            axes.set_xlabel(xlabel)
        axes.grid(alpha=0.3)
    np.ravel(grid)[0].legend()
    return figure


def draw_drive(folder: Path, png: Path, revision: str):
    found = runs(folder, "lo", needed=LO_FIGURES)
    series = lo_series(found, lambda run: "full" if full_mode(run) else "low power", "drive_dbm")
    for group, figures in series.items():
        for name in LO_FIGURES:
            print(f"{group} {name}: " + ", ".join(f"{x:g} dBm {y:.4g}" for x, y in figures[name]))
    plt = pyplot()
    styles = {"full": {"color": "tab:blue"}, "low power": {"color": "tab:purple"}}
    figure = draw_lo_panels(plt, series, styles, "Available drive power, dBm", marker_x=bench.DRIVE_DBM)
    missing = failed(found)
    report_failures(missing)
    finish(plt, figure, "Outputs over drive level at typical, both modes (dotted: -10 dBm)",
           caption("make record-drive", revision, kind_of(found), missing), png)


def draw_band(folder: Path, png: Path, revision: str):
    found = runs(folder, "lo", needed=LO_FIGURES)
    series = lo_series(found, lambda run: run["corner"], "lo_ghz")
    for group, figures in series.items():
        for name in LO_FIGURES:
            print(f"{group} {name}: " + ", ".join(f"{x:g} GHz {y:.4g}" for x, y in figures[name]))
    plt = pyplot()
    styles = {corner: {"color": COLORS.get(corner)} for corner in series}
    figure = draw_lo_panels(plt, series, styles, "LO frequency, GHz",
                            panels=("phase_imbalance_deg", "amplitude_imbalance_pct", "out_amplitude_mv"),
                            ticks=sorted({run["at"]["lo_ghz"] for run in found if run["figures"] is not None}))
    missing = failed(found)
    report_failures(missing)
    finish(plt, figure, "Balance and 4.8 GHz amplitude across the band at the table's tuning, full mode",
           caption("make record-band", revision, kind_of(found), missing), png)


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Draw a datasheet curve from its record.")
    parser.add_argument("curve", choices=("tanks", "tuning", "doubler", "spectrum", "drive", "band"))
    parser.add_argument("folder", type=Path, help="the record's signoff sim folder (for tuning, the tune bench's spec/tune)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--commit", help="commit of the record, in place of the folder's commit file")
    parser.add_argument("--table", type=Path, default=bench.TUNING_TABLE, help="tuning table to mark (tuning only)")
    options = parser.parse_args(arguments)
    try:
        revision = commit(options.folder, options.commit)
        if options.curve == "tuning":
            draw_tuning(options.folder, options.png, revision, options.table)
        else:
            {"tanks": draw_tanks, "doubler": draw_doubler, "spectrum": draw_spectrum, "drive": draw_drive,
             "band": draw_band}[options.curve](options.folder, options.png, revision)
    except CurveError as error:
        print(f"Error: {options.curve}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
