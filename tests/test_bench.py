import tempfile
import unittest
from pathlib import Path

import numpy as np

from aegle import bench
from aegle.bench import (
    LO_HZ, BenchError, check_steps, device_peaks, drift_mv, inner_net, integration, low_power, slow_probes, tuning_point,
)

TABLE = """# made for this test
corner,mode,vcb_share,vcd_share
typical,full,0.45,0.38
typical,low,0.41,0.36
"""


class LowPowerSetting(unittest.TestCase):
    def test_spellings(self):
        for text, expected in (("", False), ("0", False), ("0.0", False), ("1", True), ("1.0", True)):
            self.assertIs(low_power(text), expected, text)

    def test_other_values_fail(self):
        for text in ("2", "yes", "0.5"):
            with self.assertRaises(BenchError):
                low_power(text)


class TuningTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.table = Path(self.folder.name) / "tuning.csv"
        self.table.write_text(TABLE)

    def tearDown(self):
        self.folder.cleanup()

    def test_rows_by_mode(self):
        self.assertEqual(tuning_point("typical", "full", self.table), (0.45, 0.38))
        self.assertEqual(tuning_point("typical", "low", self.table), (0.41, 0.36))

    def test_missing_corner_fails(self):
        with self.assertRaises(BenchError):
            tuning_point("slow", "full", self.table)

    def test_missing_corner_allowed(self):
        self.assertIsNone(tuning_point("slow", "full", self.table, missing_ok=True))
        self.assertEqual(tuning_point("typical", "low", self.table, missing_ok=True), (0.41, 0.36))
        with self.assertRaises(BenchError):
            tuning_point("typical", "full", self.table.with_name("absent.csv"), missing_ok=True)

    def test_missing_table_fails(self):
        with self.assertRaises(BenchError):
            tuning_point("typical", "full", self.table.with_name("absent.csv"))

    def test_duplicate_row_fails(self):
        self.table.write_text(TABLE + "typical,full,0.5,0.4\n")
        with self.assertRaises(BenchError):
            tuning_point("typical", "full", self.table)

    def test_garbled_value_fails(self):
        self.table.write_text(TABLE.replace("0.38", "x"))
        with self.assertRaises(BenchError):
            tuning_point("typical", "full", self.table)


SCHEMATIC = """* cells
.subckt aegle_doubler vss vgd lo_p lo_n lo2x
xccp lo_p gate_p cap_cmim w=20u l=20u
xccn lo_n gate_n cap_cmim w=20u l=20u
xm2a lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
+ m=1
.ends aegle_doubler
.subckt aegle_core vss rf_in gm gate vgb vgd lo_p lo_n lo2x
xbalun vss rf_in gm gate vgb lo_p lo_n aegle_balun
XDOUBLER vss vgd lo_p lo_n
+ lo2x aegle_doubler
.ends aegle_core
"""

EXTRACTED = """* flat core
.subckt aegle_core vss rf_in gm gate vgb vgd lo_p lo_n lo2x
xm1 lo_n gate lo_p vss sg13_lv_nmos w=20u l=0.13u ng=4
xdoubler_xm2a lo2x xdoubler_gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xdoubler_xm3a lo2x xdoubler_gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
c1 xdoubler_gate_p vss 1f $ gate_p in a comment
.ends aegle_core
"""


class InnerNet(unittest.TestCase):
    def test_schematic_and_extracted_names(self):
        self.assertEqual(inner_net(SCHEMATIC, "aegle_core", "xdoubler", "gate_p"), "xdoubler.gate_p")
        self.assertEqual(inner_net(EXTRACTED, "aegle_core", "xdoubler", "gate_n"), "xdoubler_gate_n")

    def test_missing_net_or_cell_fails(self):
        with self.assertRaisesRegex(BenchError, "neither xdoubler.gate_x nor xdoubler_gate_x"):
            inner_net(SCHEMATIC, "aegle_core", "xdoubler", "gate_x")
        with self.assertRaisesRegex(BenchError, "neither"):
            inner_net(EXTRACTED.replace("xdoubler_gate_n", "net7"), "aegle_core", "xdoubler", "gate_n")
        with self.assertRaisesRegex(BenchError, "no subcircuit aegle_core"):
            inner_net(SCHEMATIC.replace("aegle_core", "other"), "aegle_core", "xdoubler", "gate_p")

    def test_probes_from_a_netlist_file(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(EXTRACTED)
            probes = slow_probes(netlist)
            self.assertEqual(probes["gate_p"], "xdut.xcore.xdoubler_gate_p")
            self.assertEqual(probes["var_n"], "xdut.xtuning.var_n")
            self.assertEqual(probes["gate"], "xdut.gate")
            with self.assertRaises(BenchError):
                slow_probes(Path(folder) / "absent.spice")


class Drift(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 40 / LO_HZ, 40 * 200 + 1)
        self.ripple = 0.3 * np.sin(2 * np.pi * LO_HZ * self.time) + 0.05 * np.cos(4 * np.pi * LO_HZ * self.time)

    def test_ripple_alone_is_no_drift(self):
        self.assertLess(drift_mv(self.time, 0.4 + self.ripple, 0.4, 8 / LO_HZ, 40 / LO_HZ), 1e-3)

    def test_recovery_worst_at_the_start_of_the_window(self):
        # mean 4 mV low at 8 periods, recovering with a time constant of 10 periods
        values = 0.4 + self.ripple - 4e-3 * np.exp(-(self.time - 8 / LO_HZ) * LO_HZ / 10)
        expected = 4 * 10 * (1 - np.exp(-0.1))
        self.assertAlmostEqual(drift_mv(self.time, values, 0.4, 8 / LO_HZ, 40 / LO_HZ), expected, delta=0.01)
        self.assertAlmostEqual(drift_mv(self.time, 0.8 - values, 0.4, 8 / LO_HZ, 40 / LO_HZ), expected, delta=0.01)

    def test_part_period_fails(self):
        with self.assertRaises(BenchError):
            drift_mv(self.time, self.ripple, 0.0, 8 / LO_HZ, 20.5 / LO_HZ)


class DevicePeaks(unittest.TestCase):
    def test_known_swings(self):
        time = np.linspace(0, 4 / LO_HZ, 4001)
        wave = np.sin(2 * np.pi * LO_HZ * time)
        raw = {"v(lo_n)": 0.9 - 0.3 * wave, "v(lo_p)": 0.3 * wave, "v(xdut.gate)": 0.5 + 0.55 * wave,
               "v(lo2x)": 0.8 + 0.2 * np.cos(4 * np.pi * LO_HZ * time),
               "v(xdut.xcore.xdoubler.gate_p)": 0.35 + 0.28 * wave, "v(xdut.xcore.xdoubler.gate_n)": 0.35 - 0.28 * wave}
        probes = {"gate": "xdut.gate", "gate_p": "xdut.xcore.xdoubler.gate_p", "gate_n": "xdut.xcore.xdoubler.gate_n"}
        peaks = device_peaks(time, raw, probes, 0, time[-1])
        self.assertAlmostEqual(peaks["m1_vgs_v"], 0.5 + 0.25, places=3)
        self.assertAlmostEqual(peaks["m1_vgd_v"], 0.4 + 0.85, places=3)
        self.assertAlmostEqual(peaks["m1_vds_v"], 1.5, places=3)
        self.assertAlmostEqual(peaks["m1_source_forward_v"], 0.3, places=3)
        self.assertAlmostEqual(peaks["m1_drain_forward_v"], -0.6, places=3)
        self.assertAlmostEqual(peaks["m2_vgs_v"], 0.63, places=3)
        self.assertAlmostEqual(peaks["m3_vgs_v"], 0.63, places=3)
        self.assertAlmostEqual(peaks["m2_vds_v"], 1.0, places=3)
        self.assertAlmostEqual(peaks["m2_drain_forward_v"], -0.6, places=3)
        self.assertNotIn("m2_source_forward_v", peaks)


HEADER = """* typical
.lib /pdk/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4
+ method=gear
.temp 27
.param vdd=0.9
"""


def sines(text: str) -> list[tuple[float, float, float, float]]:
    """Amplitude, frequency, delay and phase of each pacer source in a deck's text."""
    found = []
    for line in text.splitlines():
        if line.startswith("vpace_"):
            inside = line[line.index("sin(") + 4:line.index(")")].split()
            found.append(tuple(float(word) for word in inside[1:4] + inside[5:6]))
    return found


class Pacer(unittest.TestCase):
    def test_each_pacer_holds_its_step(self):
        # ngspice's step for a capacitor's charge at gear order 2: the third divided difference over
        # the last four points against a tolerance of reltol chgtol / h
        for step in (bench.SETTLE_STEP_S, bench.WINDOW_STEP_S):
            found = sines(bench.pacer("test", step, 0.0, 1e-4))
            self.assertEqual(len(found), 3)
            self.assertEqual([phase for *_, phase in found], [0, 60, 120])
            time = np.arange(400) * step
            allowed = []
            for amplitude, frequency, _, phase in found:
                self.assertAlmostEqual(frequency * bench.PACE_POINTS * step, 1, places=4)
                charge = amplitude * bench.PACE_F * np.sin(2 * np.pi * frequency * time + np.radians(phase))
                self.assertLess(np.max(np.abs(charge)), bench.CHGTOL)
                third = np.abs(np.diff(charge, 3)) / (6 * step ** 3)
                tolerance = 1e-4 * bench.CHGTOL / step
                allowed.append(np.sqrt(bench.TRTOL * tolerance / (bench.GEAR2_ERROR * third)))
            ratio = np.min(allowed, axis=0) / step
            self.assertGreater(ratio.min(), 0.99)
            self.assertLess(ratio.max(), 1.08)

    def test_a_charge_over_chgtol_fails(self):
        with self.assertRaisesRegex(BenchError, "chgtol|below which"):
            bench.pacer("test", bench.SETTLE_STEP_S, 0.0, 1e-3)

    def test_pacers_start_at_the_drive_and_before_the_window(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(HEADER)
            env = bench.Environment(header, Path(folder) / "cells.spice", Path(folder), "typical", 0.9, "", False)
            window = bench.DRIVE_START_S + bench.SETTLE_S
            text = bench.circuit(env, 0.4, 0.3, window=window)
            starts = sorted({delay for _, _, delay, _ in sines(text)})
            self.assertEqual(len(starts), 2)
            self.assertAlmostEqual(starts[0], bench.DRIVE_START_S, delta=1e-15)
            self.assertAlmostEqual(starts[1], window - bench.PACE_LEAD_S, delta=1e-15)
            self.assertIn(f"pwl(0 0 {bench.DRIVE_START_S:.12g} 0 {bench.DRIVE_START_S + 10e-12:.12g} 0)", text)

            text = bench.circuit(env, 0.4, 0.3, power_up=False, window=bench.SETTLE_S, lead=2e-9)
            self.assertEqual(sorted({delay for _, _, delay, _ in sines(text)}), [0.0, rounded(bench.SETTLE_S - 2e-9)])
            self.assertNotIn("drive_start", text)
            self.assertNotIn("vpace", bench.circuit(env, 0.4, 0.3, power_up=True, drive=False))


def rounded(value: float) -> float:
    return float(f"{value:.12g}")


class Integration(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(text)
            return integration(header)

    def test_reltol_across_a_continuation(self):
        self.assertEqual(self.read(HEADER), 1e-4)

    def test_other_integration_fails(self):
        for text in (HEADER.replace("method=gear", ""), HEADER.replace("method=gear", "method=trap"),
                     HEADER.replace("method=gear", "method=gear maxord=3")):
            with self.assertRaisesRegex(BenchError, "gear"):
                self.read(text)

    def test_garbled_or_missing_header_fails(self):
        with self.assertRaisesRegex(BenchError, "not a number"):
            self.read(HEADER.replace("1e-4", "tight"))
        with self.assertRaises(BenchError):
            integration(Path("/nonexistent/header.spice"))


class Steps(unittest.TestCase):
    def test_steps_within_the_pacer_pass(self):
        time = np.arange(0, 1001) * 8e-12
        check_steps(time, 0, time[-1], 8e-12, "settling")

    def test_one_long_step_fails(self):
        time = np.delete(np.arange(0, 1001) * 8e-12, 300)
        with self.assertRaisesRegex(BenchError, "16.00 ps"):
            check_steps(time, 0, time[-1], 8e-12, "settling")
        check_steps(time, 0, time[-1], 16e-12, "settling")

    def test_no_steps_fails(self):
        with self.assertRaisesRegex(BenchError, "no steps"):
            check_steps(np.arange(10) * 1e-9, 20e-9, 30e-9, 8e-12, "window")
