import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("yield_tool", ROOT / "tools" / "yield.py")
yield_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_tool)


class Inductors(unittest.TestCase):
    def test_top_level_inductors(self):
        coils = yield_tool.inductors()
        self.assertEqual(coils["xld"][:2], ("lo_n", None))
        self.assertAlmostEqual(coils["xld"][2], 4.5e-9, delta=1e-18)
        self.assertAlmostEqual(coils["xld"][3], 2.4e9, delta=1)
        self.assertEqual(coils["xls"][:2], ("lo_p", None))
        self.assertAlmostEqual(coils["xls"][2], 4.7e-9, delta=1e-18)
        self.assertEqual(coils["xlr"][:2], ("lo2x", None))
        self.assertEqual(coils["xlg"][:2], ("gm", "gate"))

    def test_spice_numbers(self):
        self.assertAlmostEqual(yield_tool.spice_number("4.5n"), 4.5e-9)
        self.assertAlmostEqual(yield_tool.spice_number("7.95u"), 7.95e-6)
        self.assertAlmostEqual(yield_tool.spice_number("2.4g"), 2.4e9)
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.spice_number("four")

    def test_tank_units(self):
        # four 7.95 um units a side: 1% / sqrt(area) each, adding in quadrature
        sigma = yield_tool.tank_units()
        unit = 1.5e-15 * 7.95 ** 2 * 0.01 / 7.95
        self.assertAlmostEqual(sigma["lo_n"], 2 * unit, delta=1e-21)
        self.assertAlmostEqual(sigma["lo_p"], 2 * unit, delta=1e-21)


class Record(unittest.TestCase):
    def write(self, folder, number, **figures):
        run = Path(folder) / f"slow_sample_{number}"
        run.mkdir()
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))

    def test_reads_each_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            for number in range(10001, 10013):
                self.write(folder, number, phase_error_deg=number - 10000, amplitude_error_pct=-3.5,
                           rejection_db=29.0, out_amplitude_mv=200.0)
            values = yield_tool.record(Path(folder))
        self.assertEqual(values["phase_error_deg"]["10003"], 3.0)
        self.assertEqual(values["out_mv"]["10012"], 200.0)

    def test_missing_figure_or_few_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for number in range(10001, 10013):
                self.write(folder, number, phase_error_deg=1.0)
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.record(Path(folder))
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 10001, phase_error_deg=1.0, amplitude_error_pct=-3.5, rejection_db=29.0,
                       out_amplitude_mv=200.0)
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.record(Path(folder))


if __name__ == "__main__":
    unittest.main()
