import importlib.util
import io
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

import numpy as np

from tests.support import ROOT

SPEC = importlib.util.spec_from_file_location("curves", Path(ROOT) / "tools" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

TANKS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
drain_tank_at_50pct_ghz = 2.37
drain_tank_at_0pct_ghz = 2.614
source_tank_at_0pct_ghz = 2.642
source_tank_at_50pct_ghz = 2.414
doubler_tank_at_0pct_ghz = 5.008
doubler_tank_at_50pct_ghz = 4.624
"""

DOUBLER_LOG = """dc_avg              =  9.918680e-05 from=  2.500000e-08 to=  3.125000e-08
dc_at_100mv_ua = 100
second_at_100mv_ua = 50
second_over_dc_at_100mv = 0.5
dc_at_200mv_ua = 300
second_at_200mv_ua = 270
second_over_dc_at_200mv = 0.9
"""

RUNS = """vcb_share,vcd_share,settled,phase_error_deg,amplitude_error_pct,out_mv
0.3000,0.3806,0,0.96,4.45,233.6
0.1000,0.3806,0,3.78,7.70,237.7
0.3496,0.3806,1,0.08,1.65,240.5
0.3540,0.1000,0,-0.04,1.95,233.4
0.3540,0.3094,1,-0.01,1.47,243.2
"""

EXTRACTED = "* The cells of bench lo\n* aegle_core, extracted by Magic\n.subckt aegle_core vss rf_in\n.ends\n"
SCHEMATIC = "* The cells of bench lo\n* aegle_core\n.subckt aegle_core vss rf_in\n.ends\n"


def lo_log(out_mv, lo_mv=300.0, phase=0.1, amplitude=1.5):
    return (f"phase_imbalance_deg = {phase}\namplitude_imbalance_pct = {amplitude}\n"
            f"lo_amplitude_mv = {lo_mv}\nout_amplitude_mv = {out_mv}\ncpu_s = 120\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_folder(self, bench, name, log_name, text, cells=EXTRACTED):
        run = self.root / "spec" / bench / name
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(cells)
        if text is not None:
            (run / log_name).write_text(text)
        return run


class Figures(Folder):
    def test_names_and_values(self):
        path = self.root / "run.log"
        path.write_text(DOUBLER_LOG)
        found = curves.figures(path)
        self.assertEqual(found["second_at_200mv_ua"], 270)
        self.assertNotIn("dc_avg", found)

    def test_missing_or_garbled_log_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "cannot read"):
            curves.figures(self.root / "absent.log")
        path = self.root / "run.log"
        path.write_text("out_amplitude_mv = nan\n")
        with self.assertRaisesRegex(curves.CurveError, "out_amplitude_mv is nan"):
            curves.figures(path)


class RunPoint(unittest.TestCase):
    def test_corners_and_parameters(self):
        self.assertEqual(curves.run_point("slow_hot"), ("slow_hot", {}))
        self.assertEqual(curves.run_point("slow_hot_lo_ghz_2.48_lp_0.0"), ("slow_hot", {"lo_ghz": 2.48, "lp": 0.0}))
        self.assertEqual(curves.run_point("typical_drive_dbm_-16.0_lp_1.0"), ("typical", {"drive_dbm": -16.0, "lp": 1.0}))
        self.assertEqual(curves.run_point("slow_hot", parameters=()), ("slow_hot", {}))

    def test_garbled_names_fail(self):
        for name in ("typical_lp_x", "_lp_1.0", "typical_lp_1.0_extra", ""):
            with self.assertRaises(curves.CurveError, msg=name):
                curves.run_point(name)


class Runs(Folder):
    def test_finished_failed_and_kind(self):
        self.run_folder("tanks", "slow", "run.log", TANKS_LOG)
        self.run_folder("tanks", "typical", "run.log", "Error: no convergence\n")
        found = curves.runs(self.root, "tanks", needed=["drain_tank_at_0pct_ghz"], parameters=())
        self.assertEqual([run["corner"] for run in found], ["typical", "slow"])
        self.assertIsNone(found[0]["figures"])
        self.assertEqual(curves.failed(found), ["typical"])
        self.assertEqual(curves.kind_of(found), "extracted core")
        curves_found = curves.tank_curves(found[1]["figures"])
        self.assertEqual(curves_found["drain"], [(0.0, 2.614), (50.0, 2.37)])

    def test_mixed_netlists_and_missing_folder_fail(self):
        self.run_folder("lo", "typical_lp_0.0", "command.log", lo_log(243.3))
        self.run_folder("lo", "typical_lp_1.0", "command.log", lo_log(109.3), cells=SCHEMATIC)
        found = curves.runs(self.root, "lo")
        with self.assertRaisesRegex(curves.CurveError, "mix"):
            curves.kind_of(found)
        with self.assertRaisesRegex(curves.CurveError, "no runs of bench tanks"):
            curves.runs(self.root, "tanks")

    def test_cells_without_core_fail(self):
        run = self.run_folder("lo", "typical", "command.log", lo_log(243.3), cells="* nothing\n")
        with self.assertRaisesRegex(curves.CurveError, "no aegle_core"):
            curves.netlist_kind(run)

    def test_lo_series_over_drive(self):
        self.run_folder("lo", "typical_drive_dbm_-10.0_lp_0.0", "command.log", lo_log(243.3))
        self.run_folder("lo", "typical_drive_dbm_-16.0_lp_0.0", "command.log", lo_log(150.0))
        self.run_folder("lo", "typical_drive_dbm_-16.0_lp_1.0", "command.log", lo_log(60.0))
        self.run_folder("lo", "typical_drive_dbm_-10.0_lp_1.0", "command.log", None)
        found = curves.runs(self.root, "lo", needed=curves.LO_FIGURES)
        series = curves.lo_series(found, lambda run: run["at"]["lp"], "drive_dbm")
        self.assertEqual(series[0.0]["out_amplitude_mv"], [(-16.0, 150.0), (-10.0, 243.3)])
        self.assertEqual(series[1.0]["out_amplitude_mv"], [(-16.0, 60.0)])
        self.assertEqual(curves.failed(found), ["typical_drive_dbm_-10.0_lp_1.0"])
        with self.assertRaisesRegex(curves.CurveError, "has no lo_ghz"):
            curves.lo_series(found, lambda run: 0, "lo_ghz")

    def test_commit(self):
        with self.assertRaisesRegex(curves.CurveError, "no commit file"):
            curves.commit(self.root, None)
        (self.root / "commit").write_text("e6cc9b7\n")
        self.assertEqual(curves.commit(self.root, None), "e6cc9b7")
        self.assertEqual(curves.commit(self.root, "483f508"), "483f508")


class Sweeps(Folder):
    def test_doubler(self):
        path = self.root / "run.log"
        path.write_text(DOUBLER_LOG)
        found = curves.doubler_curves(curves.figures(path))
        self.assertEqual(found["ratio"], [(100.0, 0.5), (200.0, 0.9)])
        self.assertEqual(found["dc"], [(100.0, 100.0), (200.0, 300.0)])

    def test_doubler_with_a_swing_missing_fails(self):
        path = self.root / "run.log"
        path.write_text(DOUBLER_LOG.replace("second_at_200mv_ua = 270\n", ""))
        with self.assertRaisesRegex(curves.CurveError, "swings differ"):
            curves.doubler_curves(curves.figures(path))
        with self.assertRaisesRegex(curves.CurveError, "no figure matches"):
            curves.tank_curves({"cpu_s": 1.0})


class TuneScan(Folder):
    def test_balun_scan_only(self):
        path = self.root / "runs.csv"
        path.write_text(RUNS)
        scan = curves.tune_scan(path)
        self.assertEqual(scan["vcd"], 0.3806)
        self.assertEqual([row["vcb_share"] for row in scan["coarse"]], [0.1, 0.3])
        self.assertEqual([row["phase_error_deg"] for row in scan["settled"]], [0.08])

    def test_missing_or_garbled_file_fails(self):
        path = self.root / "runs.csv"
        with self.assertRaisesRegex(curves.CurveError, "cannot read"):
            curves.tune_scan(path)
        path.write_text(RUNS.replace("0.96", "x"))
        with self.assertRaisesRegex(curves.CurveError, "not numbers"):
            curves.tune_scan(path)
        path.write_text("vcb_share,phase_error_deg\n0.1,3.0\n")
        with self.assertRaisesRegex(curves.CurveError, "lacks the columns"):
            curves.tune_scan(path)
        path.write_text(RUNS.replace(",0,3.78", ",2,3.78"))
        with self.assertRaisesRegex(curves.CurveError, "settled"):
            curves.tune_scan(path)


class Spectrum(unittest.TestCase):
    def wave(self, step):
        time = np.arange(0, 20e-9 + step / 2, step)
        angle = 2 * np.pi * 2.4e9 * time
        return time, 0.01 * np.cos(angle) + 0.25 * np.cos(2 * angle) + 0.005 * np.cos(4 * angle)

    def test_known_lines(self):
        time, wave = self.wave(1e-12)
        lines = dict(curves.spectrum(time, wave, 2.4e9, 10e-9))
        self.assertEqual(sorted(lines), list(range(1, curves.HIGHEST_ORDER + 1)))
        self.assertAlmostEqual(lines[2], 0.25, places=4)
        self.assertAlmostEqual(lines[4], 0.005, places=4)
        self.assertLess(lines[3], 1e-5)

    def test_orders_follow_the_step(self):
        time, wave = self.wave(4e-12)
        self.assertEqual(len(curves.spectrum(time, wave, 2.4e9, 10e-9)), 5)
        time, wave = self.wave(6e-12)
        with self.assertRaisesRegex(curves.CurveError, "resolves only 3"):
            curves.spectrum(time, wave, 2.4e9, 10e-9)

    def test_short_run_fails(self):
        time, wave = self.wave(1e-12)
        with self.assertRaisesRegex(curves.CurveError, "whole period"):
            curves.spectrum(time, wave, 2.4e9, 19.5e-9)


class Command(Folder):
    def test_missing_record_fails_with_a_message(self):
        error = io.StringIO()
        with redirect_stderr(error):
            code = curves.main(["tanks", str(self.root), str(self.root / "tanks.png"), "--commit", "e6cc9b7"])
        self.assertEqual(code, 1)
        self.assertIn("no runs of bench tanks", error.getvalue())


if __name__ == "__main__":
    unittest.main()
