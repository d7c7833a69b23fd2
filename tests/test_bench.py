import tempfile
import unittest
from pathlib import Path

from aegle.bench import BenchError, low_power, tuning_point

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
