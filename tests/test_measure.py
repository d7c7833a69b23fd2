"""The measures, on generated waveforms of known content and on a real ngspice run."""

import itertools
import math
import unittest

import numpy as np

from aegle import measure
from aegle.measure import (
    MeasureError, balance, harmonics, last_periods, rejection, sine_fit, supply_power, uniform,
)
from aegle.raw import read_raw
from tests.support import case, make_cases

CASES = make_cases()
F_LO = CASES.F_LO


def db(ratio: float) -> float:
    return 20 * math.log10(ratio)


def settled(name: str):
    """Data of a generated case and its window: all whole LO periods after the settling time."""
    data = read_raw(case(name))
    return data, last_periods(data["time"], F_LO, CASES.SETTLE)


class Window(unittest.TestCase):

    def test_last_whole_periods_after_settling(self):
        data, (start, stop) = settled("gen_balance_plus.raw")
        time = data["time"]
        self.assertEqual(stop, time[-1])
        self.assertGreaterEqual(start, CASES.SETTLE)
        periods = (stop - start) * F_LO
        self.assertAlmostEqual(periods, round(periods), delta=1e-9)
        # One more period would start inside the settling time.
        self.assertLess(stop - (round(periods) + 1) / F_LO, CASES.SETTLE)
        self.assertEqual(round(periods), 9)

    def test_too_few_periods(self):
        time = np.linspace(0, 4.5 / F_LO, 400)
        self.assertEqual(last_periods(time, F_LO, 0.0), (time[-1] - 4 / F_LO, time[-1]))
        with self.assertRaisesRegex(MeasureError, "only 3 whole period"):
            last_periods(time, F_LO, 1.0 / F_LO)
        with self.assertRaisesRegex(MeasureError, "only 4 whole period"):
            last_periods(time, F_LO, 0.0, minimum=5)

    def test_bad_arguments(self):
        time = np.linspace(0, 10 / F_LO, 1000)
        for settle in (-1e-9, time[-1], 1.0, math.nan):
            with self.subTest(settle=settle), self.assertRaises(MeasureError):
                last_periods(time, F_LO, settle)
        for frequency in (0.0, -F_LO, math.inf, math.nan, "2.4e9"):
            with self.subTest(frequency=frequency), self.assertRaises(MeasureError):
                last_periods(time, frequency, 0.0)
        for minimum in (0, -1, 2.5, True):
            with self.subTest(minimum=minimum), self.assertRaises(MeasureError):
                last_periods(time, F_LO, 0.0, minimum)


class Uniform(unittest.TestCase):

    def test_linear_between_steps(self):
        time = np.array([0.0, 1.0, 1.5, 4.0])
        values = np.array([0.0, 2.0, 1.0, 6.0])
        grid, resampled = uniform(time, values, 0.5, 3.5, 6)
        np.testing.assert_array_equal(grid, [0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
        np.testing.assert_allclose(resampled, [1.0, 2.0, 1.0, 2.0, 3.0, 4.0], rtol=1e-15)

    def test_window_outside(self):
        time, values = np.arange(5.0), np.arange(5.0)
        for start, stop in ((-0.1, 2), (1, 4.1), (2, 2), (3, 2), (math.nan, 2)):
            with self.subTest(start=start, stop=stop), self.assertRaises(MeasureError):
                uniform(time, values, start, stop, 10)

    def test_points(self):
        time, values = np.arange(5.0), np.arange(5.0)
        for points in (0, 1, 2.5, True, "10"):
            with self.subTest(points=points), self.assertRaises(MeasureError):
                uniform(time, values, 0, 4, points)


class SineFit(unittest.TestCase):

    def wave(self, phase_deg, amplitude=0.3, offset=0.7):
        time = np.sort(np.random.default_rng(5).uniform(0, 6 / F_LO, 2000))
        time[0], time[-1] = 0.0, 6 / F_LO
        return time, offset + amplitude * np.cos(2 * np.pi * F_LO * time + np.radians(phase_deg))

    def test_cosine_phase(self):
        for phase in (0.0, 30.0, -90.0, 135.0, -179.0, 180.0):
            time, values = self.wave(phase)
            fit = sine_fit(time, values, F_LO, time[0], time[-1])
            with self.subTest(phase=phase):
                self.assertAlmostEqual(fit.phase_deg, phase, delta=0.05)
                self.assertAlmostEqual(fit.amplitude, 0.3, delta=0.3e-3)
                self.assertAlmostEqual(fit.offset, 0.7, delta=1e-4)
        # A phase of exactly 180 degrees is reported as +180, never -180.
        time = np.linspace(0, 4 / F_LO, 401)
        fit = sine_fit(time, -np.cos(2 * np.pi * F_LO * time), F_LO, time[0], time[-1])
        self.assertEqual(fit.phase_deg, 180.0)

    def test_sine_is_cosine_at_minus_90(self):
        time = np.linspace(0, 4 / F_LO, 401)
        fit = sine_fit(time, np.sin(2 * np.pi * F_LO * time), F_LO, time[0], time[-1])
        self.assertAlmostEqual(fit.phase_deg, -90.0, delta=1e-9)
        # Linear interpolation over 100 steps a period reads (pi / 100)^2 / 3 = 0.033 % low.
        self.assertAlmostEqual(fit.amplitude, 1.0 - (math.pi / 100) ** 2 / 3, delta=1e-5)

    def test_not_whole_periods(self):
        time, values = self.wave(0.0)
        with self.assertRaisesRegex(MeasureError, "not a whole number"):
            sine_fit(time, values, F_LO, time[0], time[0] + 4.5 / F_LO)
        with self.assertRaisesRegex(MeasureError, "at least 4"):
            sine_fit(time, values, F_LO, time[0], time[0] + 3 / F_LO)

    def test_coarse_steps(self):
        time = np.linspace(0, 8 / F_LO, 8 * 15 + 1)
        values = np.cos(2 * np.pi * F_LO * time)
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            sine_fit(time, values, F_LO, time[0], time[-1])
        time = np.linspace(0, 8 / F_LO, 8 * 20 + 1)
        sine_fit(time, np.cos(2 * np.pi * F_LO * time), F_LO, time[0], time[-1])


class BalanceCases(unittest.TestCase):
    """Generated pairs of known error in both signs, after a start-up transient."""

    def check(self, result, phase_error, amplitude_error):
        self.assertAlmostEqual(result.phase_error_deg, phase_error, delta=0.05)
        self.assertAlmostEqual(result.phase_imbalance_deg, abs(phase_error), delta=0.05)
        self.assertAlmostEqual(result.amplitude_error_pct, amplitude_error, delta=0.05)
        self.assertAlmostEqual(result.amplitude_imbalance_pct, abs(amplitude_error), delta=0.05)
        self.assertEqual(result.phase_imbalance_deg, abs(result.phase_error_deg))
        self.assertEqual(result.amplitude_imbalance_pct, abs(result.amplitude_error_pct))

    def measure(self, name, swap=False):
        data, window = settled(name)
        lo_p, lo_n = data["v(lo_p)"], data["v(lo_n)"]
        if swap:
            lo_p, lo_n = lo_n, lo_p
        return balance(data["time"], lo_p, lo_n, F_LO, *window)

    def test_plus(self):
        result = self.measure("gen_balance_plus.raw")
        self.check(result, +3.0, +2.0)
        self.assertAlmostEqual(result.amplitude_n, CASES.BALANCE_AMPLITUDE_N, delta=0.25e-3)
        self.assertAlmostEqual(result.amplitude_p, 1.02 * CASES.BALANCE_AMPLITUDE_N, delta=0.25e-3)

    def test_minus(self):
        result = self.measure("gen_balance_minus.raw")
        self.check(result, -3.0, -2.0)
        self.assertAlmostEqual(result.amplitude_p, 0.98 * CASES.BALANCE_AMPLITUDE_N, delta=0.25e-3)

    def test_swapped_edges(self):
        self.check(self.measure("gen_balance_plus.raw", swap=True), -3.0, 100 * (1 / 1.02 - 1))
        self.check(self.measure("gen_balance_minus.raw", swap=True), +3.0, 100 * (1 / 0.98 - 1))

    def test_window_in_start_up_reads_otherwise(self):
        """The cases carry a real start-up transient: a window over it is off."""
        data = read_raw(case("gen_balance_plus.raw"))
        time = data["time"]
        result = balance(time, data["v(lo_p)"], data["v(lo_n)"], F_LO, time[-1] - 14 / F_LO, time[-1])
        self.assertGreater(abs(result.amplitude_error_pct - 2.0), 0.5)

    def test_ngspice_run(self):
        """ngspice's own sources: lo_p is 183 degrees ahead with 1.02 times the amplitude."""
        data = read_raw(case("ngspice_lo.raw"), "Transient Analysis")
        window = last_periods(data["time"], 100e6, 5e-9)
        self.check(balance(data["time"], data["v(lo_p)"], data["v(lo_n)"], 100e6, *window), +3.0, +2.0)

    def test_wrapping(self):
        time = np.linspace(0, 4 / F_LO, 801)
        angle = 2 * np.pi * F_LO * time
        for difference, error in ((183.0, 3.0), (-177.0, 3.0), (177.0, -3.0), (-183.0, -3.0),
                                  (0.0, 180.0), (360.0, 180.0), (180.0, 0.0), (-180.0, 0.0), (1.0, -179.0)):
            lo_p = np.cos(angle + np.radians(40.0 + difference))
            lo_n = np.cos(angle + np.radians(40.0))
            result = balance(time, lo_p, lo_n, F_LO, time[0], time[-1])
            with self.subTest(difference=difference):
                self.assertAlmostEqual(result.phase_error_deg, error, delta=1e-9)
                self.assertGreater(result.phase_error_deg, -180.0)
                self.assertLessEqual(result.phase_error_deg, 180.0)

    def test_dead_output(self):
        time = np.linspace(0, 4 / F_LO, 801)
        with self.assertRaisesRegex(MeasureError, "phase is undefined"):
            balance(time, np.cos(2 * np.pi * F_LO * time), np.full_like(time, 0.6), F_LO, time[0], time[-1])


class HarmonicCase(unittest.TestCase):
    """A generated doubler output of known harmonic content, after a start-up transient."""

    def setUp(self):
        data, self.window = settled("gen_harmonics.raw")
        self.time, self.lo2x = data["time"], data["v(lo2x)"]

    def test_amplitudes(self):
        orders = [1, 2, 3, 4, 5]
        amplitudes = harmonics(self.time, self.lo2x, F_LO, orders, *self.window)
        self.assertEqual(amplitudes.shape, (5,))
        for order, amplitude in zip(orders, amplitudes):
            with self.subTest(order=order):
                self.assertAlmostEqual(db(amplitude / CASES.HARMONICS[order][0]), 0.0, delta=0.05)

    def test_order_of_orders(self):
        forward = harmonics(self.time, self.lo2x, F_LO, [1, 4], *self.window)
        backward = harmonics(self.time, self.lo2x, F_LO, [4, 1], *self.window)
        np.testing.assert_array_equal(forward, backward[::-1])

    def test_rejection(self):
        amplitudes = harmonics(self.time, self.lo2x, F_LO, [1, 2, 3, 4], *self.window)
        result = rejection(amplitudes)
        expected = {order: db(CASES.HARMONICS[2][0] / CASES.HARMONICS[order][0]) for order in (1, 3, 4)}
        self.assertEqual(set(result.db), {1, 3, 4})
        for order in (1, 3, 4):
            with self.subTest(order=order):
                self.assertAlmostEqual(result.db[order], expected[order], delta=0.1)
        self.assertEqual(result.worst_order, 3)
        self.assertAlmostEqual(result.worst_db, db(0.2 / 0.006), delta=0.1)

    def test_exact_on_the_grid(self):
        """Whole periods on a uniform grid: no leakage between harmonics, to rounding."""
        time = np.linspace(0, 5 / F_LO, 5 * 200 + 1)
        wave = 0.3 + sum(CASES.HARMONICS[k][0] * np.cos(2 * np.pi * k * F_LO * time + np.radians(CASES.HARMONICS[k][1]))
                         for k in CASES.HARMONICS)
        amplitudes = harmonics(time, wave, F_LO, [1, 2, 3, 4, 5, 6], time[0], time[-1])
        expected = [CASES.HARMONICS[k][0] for k in range(1, 6)] + [0.0]
        np.testing.assert_allclose(amplitudes, expected, rtol=2e-3, atol=1e-6)

    def test_bad_orders(self):
        for orders in ([], [0], [64], [2.0], [True], 3, [-1]):
            with self.subTest(orders=orders), self.assertRaises(MeasureError):
                harmonics(self.time, self.lo2x, F_LO, orders, *self.window)

    def test_steps_too_coarse_for_the_highest_order(self):
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            harmonics(self.time, self.lo2x, F_LO, [1, 2, 3, 4, 20], *self.window)


class Rejection(unittest.TestCase):

    def test_each_spur_worst_once(self):
        """Every arrangement of three unequal spurs: the largest one is the worst."""
        for spurs in itertools.permutations((0.02, 0.01, 0.005)):
            amplitudes = [spurs[0], 1.0, spurs[1], spurs[2]]
            result = rejection(amplitudes)
            worst = (1, 3, 4)[spurs.index(0.02)]
            with self.subTest(amplitudes=amplitudes):
                self.assertEqual(result.worst_order, worst)
                self.assertAlmostEqual(result.worst_db, db(1 / 0.02), delta=1e-9)
                self.assertEqual(result.worst_db, min(result.db.values()))
                for order, spur in zip((1, 3, 4), spurs):
                    self.assertAlmostEqual(result.db[order], db(1 / spur), delta=1e-9)

    def test_tie_names_the_lowest_order(self):
        self.assertEqual(rejection([0.01, 1.0, 0.01, 0.01]).worst_order, 1)
        self.assertEqual(rejection([0.001, 1.0, 0.01, 0.01]).worst_order, 3)

    def test_spur_above_the_wanted(self):
        result = rejection([0.5, 0.1, 0.01, 0.01])
        self.assertEqual(result.worst_order, 1)
        self.assertAlmostEqual(result.worst_db, db(0.2), delta=1e-9)

    def test_bad_amplitudes(self):
        for amplitudes in ([], [1, 2, 3], [1, 2, 3, 4, 5], [0.01, 1, 0, 0.01], [0.01, 0, 0.01, 0.01],
                           [0.01, 1, -0.01, 0.01], [0.01, 1, math.nan, 0.01], [0.01, 1, math.inf, 0.01],
                           [[0.01, 1, 0.01, 0.01]], ["a", 1, 1, 1]):
            with self.subTest(amplitudes=amplitudes), self.assertRaises(MeasureError):
                rejection(amplitudes)


class SupplyPower(unittest.TestCase):
    """A generated supply current and voltage of known mean power, after an inrush."""

    def setUp(self):
        data, self.window = settled("gen_power.raw")
        self.time, self.current, self.voltage = data["time"], data["i(vvdd)"], data["v(vdd)"]

    def test_with_voltage_waveform(self):
        power = supply_power(self.time, self.current, self.voltage, *self.window)
        self.assertAlmostEqual(power / CASES.power_expected(True), 1.0, delta=1e-3)
        # The ripple term is there and is larger than the tolerance.
        self.assertGreater(CASES.power_expected(True) / CASES.power_expected(False) - 1, 1e-3)

    def test_with_constant_voltage(self):
        power = supply_power(self.time, self.current, CASES.POWER_V0, *self.window)
        self.assertAlmostEqual(power / CASES.power_expected(False), 1.0, delta=1e-3)

    def test_sign(self):
        with self.assertRaisesRegex(MeasureError, "not above zero"):
            supply_power(self.time, -self.current, self.voltage, *self.window)
        with self.assertRaisesRegex(MeasureError, "not above zero"):
            supply_power(self.time, np.zeros_like(self.current), self.voltage, *self.window)

    def test_ngspice_run(self):
        """ngspice gives the current of a source that delivers 0.9 mW as negative."""
        data = read_raw(case("ngspice_lo.raw"), "Transient Analysis")
        window = last_periods(data["time"], 100e6, 5e-9)
        power = supply_power(data["time"], data["i(vvdd)"], data["v(vdd)"], *window)
        self.assertAlmostEqual(power / 0.9e-3, 1.0, delta=1e-3)

    def test_bad_voltage(self):
        for voltage in (math.nan, math.inf, "0.9", self.voltage[:-1], np.array([0.9, 0.9])):
            with self.subTest(voltage=voltage if np.ndim(voltage) == 0 else "array"), self.assertRaises(MeasureError):
                supply_power(self.time, self.current, voltage, *self.window)


class BadInput(unittest.TestCase):
    """Every measure rejects input it cannot measure honestly."""

    def setUp(self):
        self.time = np.linspace(0, 8 / F_LO, 8 * 64 + 1)
        self.wave = 0.5 + 0.2 * np.cos(2 * np.pi * F_LO * self.time)
        self.start, self.stop = self.time[0], self.time[-1]

    def calls(self, time, wave):
        """Each measure, called on (time, wave) over the whole run."""
        start, stop = self.start, self.stop
        return {
            "uniform": lambda: uniform(time, wave, start, stop, 64),
            "sine_fit": lambda: sine_fit(time, wave, F_LO, start, stop),
            "balance p": lambda: balance(time, wave, self.wave, F_LO, start, stop),
            "balance n": lambda: balance(time, self.wave, wave, F_LO, start, stop),
            "harmonics": lambda: harmonics(time, wave, F_LO, [1, 2], start, stop),
            "supply_power": lambda: supply_power(time, wave, -0.9, start, stop),
            "supply_power voltage": lambda: supply_power(time, -self.wave, wave, start, stop),
        }

    def test_good_input_passes(self):
        for name, call in self.calls(self.time, self.wave).items():
            with self.subTest(name=name):
                call()

    def bad(self, time, wave, what, time_fault=False):
        for name, call in self.calls(time, wave).items():
            if name == "supply_power voltage" and np.ndim(wave) == 0:
                continue  # a number is a valid supply voltage
            with self.subTest(what=what, name=name), self.assertRaises(MeasureError):
                call()
        if time_fault:
            with self.subTest(what=what, name="last_periods"), self.assertRaises(MeasureError):
                last_periods(time, F_LO, 0.0)

    def test_empty(self):
        self.bad(np.array([]), np.array([]), "empty", time_fault=True)

    def test_one_sample(self):
        self.bad(self.time[:1], self.wave[:1], "one sample", time_fault=True)

    def test_mismatched(self):
        self.bad(self.time, self.wave[:-1], "wave shorter")
        self.bad(self.time[:-1], self.wave, "time shorter")

    def test_not_finite(self):
        for value in (math.nan, math.inf, -math.inf):
            wave = self.wave.copy()
            wave[100] = value
            self.bad(self.time, wave, f"wave {value}")
            time = self.time.copy()
            time[100] = value
            self.bad(time, self.wave, f"time {value}", time_fault=True)

    def test_time_not_increasing(self):
        time = self.time.copy()
        time[100] = time[99]
        self.bad(time, self.wave, "repeated time", time_fault=True)
        self.bad(self.time[::-1], self.wave, "time backwards", time_fault=True)

    def test_wrong_shapes_and_types(self):
        self.bad(self.time, self.wave.reshape(1, -1), "2-D wave")
        self.bad(self.time, self.wave + 0j, "complex wave")
        self.bad(self.time, ["x"] * len(self.time), "text wave")
        self.bad(self.time, 0.5, "scalar wave")

    def test_window_outside_the_data(self):
        later = self.time + 1 / F_LO
        self.bad(later, self.wave, "window starts before the data", time_fault=True)
        wave = self.wave[:-2]
        for name, call in self.calls(self.time[:-2], wave).items():
            with self.subTest(what="window ends after the data", name=name), self.assertRaises(MeasureError):
                call()


if __name__ == "__main__":
    unittest.main()
