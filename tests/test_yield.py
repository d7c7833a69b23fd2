import argparse
import importlib.util
import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from aegle import model
from tests.test_model import network_of, series

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("yield_tool", ROOT / "tools" / "yield.py")
yield_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_tool)

CORNERS = ["typical", "slow", "slow_hot", "fast"]
FIGURES = {"phase_error_deg": 0.3, "amplitude_error_pct": -3.5, "rejection_db": 29.0, "out_amplitude_mv": 200.0}


class Inductors(unittest.TestCase):
    def test_top_level_inductors(self):
        coils = yield_tool.inductors()
        self.assertEqual(coils["xld"][:2], ("lo_n", None))
        self.assertAlmostEqual(coils["xld"][2], 4.5e-9, delta=1e-18)
        self.assertAlmostEqual(coils["xld"][3], 2.4e9, delta=1)
        self.assertEqual(coils["xls"][:2], ("lo_p", None))
        self.assertAlmostEqual(coils["xls"][2], 4.8e-9, delta=1e-18)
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


class Limits(unittest.TestCase):
    def test_specification_rows(self):
        data = yield_tool.specification()
        self.assertEqual(yield_tool.corners(data), CORNERS)
        full = yield_tool.limits(data, "slow", "full")
        self.assertEqual(full, {"phase_error_deg": (-5, 5), "amplitude_error_pct": (-4, 4), "rejection_db": (25, None),
                                "out_mv": (150, None)})
        # low power has its own 4.8 GHz row and is held to the full-mode balance and rejection
        low = yield_tool.limits(data, "slow_hot", "low")
        self.assertEqual(low["out_mv"], (60, None))
        self.assertEqual(low["amplitude_error_pct"], (-4, 4))
        self.assertEqual(low["rejection_db"], (25, None))

    def test_missing_or_garbled_rows_fail(self):
        data = yield_tool.specification()
        without = {**data, "spec": [row for row in data["spec"] if row["name"] != "amplitude_imbalance"]}
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.limits(without, "slow", "full")
        garbled = {**data, "spec": [{**row, "max": "four"} if row["name"] == "amplitude_imbalance" else row
                                    for row in data["spec"]]}
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.limits(garbled, "slow", "full")
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.corners({"corner": []})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text("[[spec]\nname = ")
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.specification(path)


class Yields(unittest.TestCase):
    def test_gaussian_known_answers(self):
        self.assertAlmostEqual(yield_tool.gaussian_yield(0, 1, (-1.959964, 1.959964)), 0.95, places=6)
        self.assertAlmostEqual(yield_tool.gaussian_yield(0, 1, (None, 1.644854)), 0.95, places=6)
        self.assertAlmostEqual(yield_tool.gaussian_yield(200, 10, (150, None)), 1 - 2.8665e-7, places=9)
        # the slow record's amplitude error: -3.45% and 0.50% against 4%, and its mirror image
        self.assertAlmostEqual(yield_tool.gaussian_yield(-3.45, 0.50, (-4, 4)), 0.8643, places=4)
        self.assertAlmostEqual(yield_tool.gaussian_yield(3.45, 0.50, (-4, 4)), 0.8643, places=4)
        # a sigma twice as large, or a centre on the other side, must show
        self.assertAlmostEqual(yield_tool.gaussian_yield(-3.45, 1.00, (-4, 4)), 0.7088, places=4)
        self.assertAlmostEqual(yield_tool.gaussian_yield(-3.45, 0.50, (-4, 3)), 0.8643, places=4)
        self.assertEqual(yield_tool.gaussian_yield(4.5, 0, (-4, 4)), 0.0)
        self.assertEqual(yield_tool.gaussian_yield(3.5, 0, (-4, 4)), 1.0)

    def test_inside_counts_edges_and_open_bounds(self):
        values = np.array([-4.1, -4.0, 0.0, 4.0, 4.1])
        self.assertEqual(yield_tool.inside(values, (-4, 4)).tolist(), [False, True, True, True, False])
        self.assertEqual(yield_tool.inside(values, (0, None)).tolist(), [False, False, True, True, True])
        self.assertEqual(yield_tool.inside(values, (None, -4)).tolist(), [True, True, False, False, False])

    def test_needed_matching(self):
        # 1 deg of transistors and 1 deg per 0.1% about 0 within 5 deg: 99.9% needs a total of 5 / 3.2905
        found = yield_tool.needed_matching(0.0, 1.0, 1000.0, (-5, 5))
        expected = math.sqrt((5 / 3.290527) ** 2 - 1) / 1000
        self.assertAlmostEqual(found, expected, delta=1e-5)
        self.assertIsNone(yield_tool.needed_matching(-3.5, 0.24, 500.0, (-4, 4)))


class Centre(unittest.TestCase):
    def test_samples_sit_on_the_circuit_not_the_model(self):
        circuit = {"phase_error_deg": 0.26, "amplitude_error_pct": -3.46, "rejection_db": 29.5, "out_mv": 207.0}
        # the model's own changes about its nominal, which reads -2.60% at slow
        moved = {name: np.array([-0.5, 0.5, 0.0, 0.0]) for name in circuit}
        transistor = {"phase_error_deg": 0.0, "amplitude_error_pct": 1.0, "rejection_db": 0.0, "out_mv": 2.0}
        normal = np.array([[0, 0, 0, 0], [0, 0, 0, 0], [0, 1, 0, 1], [0, -1, 0, -1]], dtype=float)
        values = yield_tool.centred(circuit, moved, transistor, normal)
        self.assertEqual(values["amplitude_error_pct"].tolist(), [-3.96, -2.96, -2.46, -4.46])
        self.assertAlmostEqual(float(values["amplitude_error_pct"].mean()), -3.46)
        self.assertEqual(values["out_mv"].tolist(), [206.5, 207.5, 209.0, 205.0])
        self.assertEqual(values["phase_error_deg"].tolist(), [-0.24, 0.76, 0.26, 0.26])

    def test_transistor_spread(self):
        record = {name: {str(n): v for n, v in enumerate(values)} for name, values in
                  (("phase_error_deg", [0.0, 1.0, 2.0]), ("amplitude_error_pct", [0.0, 0.5, 1.0]),
                   ("rejection_db", [29.0, 29.0, 29.0]), ("out_mv", [190.0, 200.0, 210.0]))}
        inductor = {"phase_error_deg": 0.6, "amplitude_error_pct": 0.8, "rejection_db": 0.1, "out_mv": 6.0}
        spread, note = yield_tool.transistor_spread(record, None, inductor)
        self.assertAlmostEqual(spread["phase_error_deg"], 0.8)
        self.assertAlmostEqual(spread["out_mv"], 8.0)
        # the model's inductor part larger than the whole record's spread
        self.assertEqual(spread["amplitude_error_pct"], 0.0)
        self.assertEqual(spread["rejection_db"], 0.0)
        self.assertIn("amplitude error", note)
        bare, note = yield_tool.transistor_spread(record, record, inductor)
        self.assertAlmostEqual(bare["phase_error_deg"], 1.0)
        self.assertAlmostEqual(bare["amplitude_error_pct"], 0.5)
        self.assertIn("matched inductors", note)


class Record(unittest.TestCase):
    def write(self, folder, name, **figures):
        run = Path(folder) / name
        run.mkdir()
        (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))

    def samples(self, folder, where="slow", count=12, **changed):
        for number in range(10001, 10001 + count):
            self.write(folder, f"{where}_sample_{number}", **{**FIGURES, "phase_error_deg": number - 10000, **changed})

    def test_reads_each_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            self.samples(folder)
            values = yield_tool.record(Path(folder), "slow", "full", CORNERS)
        self.assertEqual(values["phase_error_deg"]["10003"], 3.0)
        self.assertEqual(values["out_mv"]["10012"], 200.0)
        self.assertEqual(len(values["amplitude_error_pct"]), 12)

    def test_place_of_a_sample(self):
        self.assertEqual(yield_tool.place("slow", CORNERS), ("slow", "full"))
        self.assertEqual(yield_tool.place("slow_hot", CORNERS), ("slow_hot", "full"))
        self.assertEqual(yield_tool.place("slow_lp_1.0", CORNERS), ("slow", "low"))
        self.assertEqual(yield_tool.place("slow_hot_lp_1", CORNERS), ("slow_hot", "low"))
        self.assertEqual(yield_tool.place("slow_lp_0.0", CORNERS), ("slow", "full"))
        self.assertEqual(yield_tool.place("slow_inductor_sigma_0", CORNERS), ("slow", "full"))
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.place("ss_cold", CORNERS)

    def test_samples_of_another_corner_or_mode_fail(self):
        for where in ("slow_hot", "slow_lp_1.0"):
            with tempfile.TemporaryDirectory() as folder:
                self.samples(folder, where)
                with self.assertRaises(yield_tool.YieldError):
                    yield_tool.record(Path(folder), "slow", "full", CORNERS)
        with tempfile.TemporaryDirectory() as folder:
            self.samples(folder, "slow_hot_lp_1.0")
            self.assertEqual(len(yield_tool.record(Path(folder), "slow_hot", "low", CORNERS)["out_mv"]), 12)

    def test_missing_garbled_or_few_samples_fail(self):
        cases = [
            {"count": 12, "rejection_db": "nan"},
            {"count": 12, "out_amplitude_mv": "2OO"},
            {"count": 9},
        ]
        for case in cases:
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                self.samples(folder, **case)
                with self.assertRaises(yield_tool.YieldError):
                    yield_tool.record(Path(folder), "slow", "full", CORNERS)
        with tempfile.TemporaryDirectory() as folder:
            for number in range(10001, 10013):
                self.write(folder, f"slow_sample_{number}", phase_error_deg=1.0)
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.record(Path(folder), "slow", "full", CORNERS)
        with tempfile.TemporaryDirectory() as folder:
            self.samples(folder)
            log = Path(folder) / "slow_sample_10004" / "command.log"
            log.write_text(log.read_text() + "rejection_db = 28.0\n")
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.record(Path(folder), "slow", "full", CORNERS)

    def test_pairs(self):
        self.assertEqual(yield_tool.pair("slow_hot:low=build/mismatch/low/spec/lo"),
                         (("slow_hot", "low"), Path("build/mismatch/low/spec/lo")))
        for text in ("slow=build/x", "slow:half=build/x", "slow:full"):
            with self.assertRaises(argparse.ArgumentTypeError):
                yield_tool.pair(text)


class FittedModel(unittest.TestCase):
    def fitted(self):
        return model.Fitted(network_of(), 0.2, series(0.0, 1e-3, 1e-3), series(0.0, 0.0, 5e-3), {})

    def test_reads_the_circuit_figures(self):
        circuit = {"phase_error_deg": 0.26, "amplitude_error_pct": -3.46, "rejection_db": 29.5, "out_mv": 207.0}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.json"
            model.save(path, self.fitted(), corner="slow", mode="full", circuit=circuit)
            _, corner, mode, found = yield_tool.fitted_model(path)
        self.assertEqual((corner, mode), ("slow", "full"))
        self.assertEqual(found, circuit)

    def test_fit_without_circuit_figures_fails(self):
        circuit = {"phase_error_deg": 0.26, "amplitude_error_pct": -3.46, "rejection_db": 29.5, "out_mv": 207.0}
        notes = [{"corner": "slow", "mode": "full"},
                 {"corner": "slow", "mode": "full", "circuit": {**circuit, "out_mv": None}},
                 {"corner": "slow", "mode": "full", "circuit": {key: circuit[key] for key in list(circuit)[:3]}},
                 {"corner": "slow", "mode": "half", "circuit": circuit}]
        for entry in notes:
            with self.subTest(notes=entry), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "model.json"
                model.save(path, self.fitted(), **entry)
                with self.assertRaises(yield_tool.YieldError):
                    yield_tool.fitted_model(path)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.json"
            path.write_text(json.dumps({"corner": "slow"}))
            with self.assertRaises(model.ModelError):
                yield_tool.fitted_model(path)


if __name__ == "__main__":
    unittest.main()
