import importlib.util
import io
import statistics
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tests.support import ROOT

SPEC = importlib.util.spec_from_file_location("sample_stats", Path(ROOT) / "tools" / "sample_stats.py")
sample_stats = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sample_stats)

VALUES = """row,where,value,unit,netlist
amplitude_full,slow_hot,157.8,mV,schematic
mismatch_out_amplitude,slow_hot sample 1,150.0,mV,schematic
mismatch_out_amplitude,slow_hot sample 2,160.0,mV,schematic
mismatch_out_amplitude,slow_hot sample 3,170.0,mV,schematic
mismatch_phase_error,slow_hot sample 1,-1.5,deg,schematic
mismatch_phase_error,slow_hot sample 2,0.5,deg,schematic
phase_imbalance_mismatch,"slow_hot, 3sigma of 3 samples",1.2,deg,schematic
"""


class SampleStats(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "values.csv"
        self.path.write_text(VALUES)

    def tearDown(self):
        self.folder.cleanup()

    def run_tool(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = sample_stats.main([str(self.path), *arguments])
        return code, out.getvalue(), err.getvalue()

    def test_samples_only(self):
        found = sample_stats.samples(self.path)
        self.assertEqual(sorted(found), ["mismatch_out_amplitude", "mismatch_phase_error"])
        self.assertEqual(found["mismatch_out_amplitude"]["where"], "slow_hot")

    def test_known_statistics(self):
        figures = sample_stats.summary([150.0, 160.0, 170.0])
        self.assertEqual(figures["mean"], 160.0)
        self.assertAlmostEqual(figures["sigma"], 10.0)
        self.assertAlmostEqual(figures["mean_less_3sigma"], 130.0)
        self.assertEqual((figures["least"], figures["greatest"]), (150.0, 170.0))
        figures = sample_stats.summary([0.5, -1.5])
        self.assertEqual((figures["least"], figures["greatest"]), (-1.5, 0.5))
        self.assertAlmostEqual(figures["sigma"], statistics.stdev([0.5, -1.5]))

    def test_table(self):
        code, out, _ = self.run_tool("mismatch_out_amplitude")
        self.assertEqual(code, 0)
        self.assertIn("| mismatch_out_amplitude | slow_hot | 3 | 160 | 10 | 130 | 190 | 150 | 170 | mV |", out)

    def test_missing_row_or_file_fails(self):
        code, _, err = self.run_tool("mismatch_amplitude_error")
        self.assertEqual(code, 1)
        self.assertIn("no samples of mismatch_amplitude_error", err)
        self.path.unlink()
        self.assertEqual(self.run_tool()[0], 1)

    def test_garbled_value_or_one_sample_fails(self):
        self.path.write_text(VALUES.replace("160.0", "x"))
        self.assertEqual(self.run_tool()[0], 1)
        self.path.write_text(VALUES.replace("sample 2,160.0", "sample 1,160.0"))
        self.assertEqual(self.run_tool()[0], 1)
        self.path.write_text("row,where,value,unit,netlist\nr,typical sample 1,1.0,mV,schematic\n")
        self.assertEqual(self.run_tool()[0], 1)
