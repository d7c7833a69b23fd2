import tempfile
import unittest
from pathlib import Path

import numpy as np

from aegle.bench import (
    LO_HZ, BenchError, device_peaks, drift_mv, inner_net, low_power, slow_probes, tuning_point,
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
