"""The lo2x tank's resonance, small-signal and under drive, on tanks of known frequency."""

import math
import unittest

import numpy as np

from aegle.measure import MeasureError, Resonance, driven_tank, resonance

F_LO = 2.4e9


def parallel_tank(frequency, resonant: float, quality: float, resistance: float = 500.0):
    """Impedance of a parallel RLC tank."""
    detuning = frequency / resonant - resonant / frequency
    return resistance / (1 + 1j * quality * detuning)


def series_loss_tank(frequency, resonant: float, quality: float):
    """L with a series loss set for its Q at 1/sqrt(LC), in parallel with C, as aegle_inductor is;
    its impedance is real a little below 1/sqrt(LC)."""
    inductance = 3.3e-9
    capacitance = 1 / ((2 * math.pi * resonant) ** 2 * inductance)
    omega = 2 * math.pi * frequency
    coil = 1j * omega * inductance + 2 * math.pi * resonant * inductance / quality
    return 1 / (1 / coil + 1j * omega * capacitance)


class SmallSignal(unittest.TestCase):
    FREQUENCY = np.linspace(4.32e9, 5.28e9, 801)

    def test_above_and_below(self):
        for resonant in (4.85e9, 4.75e9):
            with self.subTest(resonant=resonant):
                found = resonance(self.FREQUENCY, parallel_tank(self.FREQUENCY, resonant, 5.0))
                self.assertAlmostEqual(found.frequency / resonant, 1.0, delta=2e-5)
                # d(phase)/df = -2Q/f0 rad/Hz at resonance
                self.assertAlmostEqual(found.slope_deg_per_hz / math.degrees(-2 * 5.0 / resonant), 1.0, delta=2e-3)

    def test_zero_phase_not_the_magnitude_peak(self):
        # With loss in series with L the impedance is real at f0 sqrt(1 - 1/Q^2), 0.5% below f0 for
        # Q of 10, while |Z| peaks nearer f0.
        resonant, quality = 4.8e9, 10.0
        impedance = series_loss_tank(self.FREQUENCY, resonant, quality)
        found = resonance(self.FREQUENCY, impedance)
        self.assertAlmostEqual(found.frequency / (resonant * math.sqrt(1 - 1 / quality ** 2)), 1.0, delta=2e-5)
        peak = self.FREQUENCY[int(np.argmax(np.abs(impedance)))]
        self.assertGreater(peak, found.frequency * 1.003)

    def test_no_crossing(self):
        frequency = np.linspace(4.32e9, 4.7e9, 101)
        with self.assertRaisesRegex(MeasureError, "0 times"):
            resonance(frequency, parallel_tank(frequency, 4.8e9, 5.0))

    def test_series_resonance_is_not_a_tank(self):
        # A series LC's phase rises through zero; it has no falling crossing.
        omega = 2 * math.pi * self.FREQUENCY
        impedance = 10 + 1j * (omega * 3.3e-9 - 1 / (omega * 333e-15))
        with self.assertRaisesRegex(MeasureError, "0 times"):
            resonance(self.FREQUENCY, impedance)

    def test_bad_input(self):
        impedance = parallel_tank(self.FREQUENCY, 4.8e9, 5.0)
        with self.assertRaises(MeasureError):
            resonance(self.FREQUENCY, np.abs(impedance))
        with self.assertRaises(MeasureError):
            resonance(self.FREQUENCY[:-1], impedance)
        with self.assertRaises(MeasureError):
            resonance(self.FREQUENCY[::-1], impedance)
        broken = impedance.copy()
        broken[400] = complex("nan")
        with self.assertRaises(MeasureError):
            resonance(self.FREQUENCY, broken)


def drive(theta_deg: float, phase_deg: float = 30.0, periods: int = 16, steps: int = 200):
    """Gate drives of phase phi and an output in antiphase with their square, turned by theta."""
    time = np.linspace(0, periods / F_LO, periods * steps + 1)
    angle = 2 * math.pi * F_LO * time + math.radians(phase_deg)
    gate_p = 0.35 + 0.28 * np.cos(angle) + 0.02 * np.cos(2 * angle + 1.0)
    gate_n = 0.35 - 0.28 * np.cos(angle) - 0.02 * np.cos(2 * angle + 1.0)
    output = 0.9 - 0.2 * np.cos(2 * angle + math.radians(theta_deg)) + 0.005 * np.cos(angle) + 0.006 * np.cos(4 * angle)
    return time, output, gate_p, gate_n


class UnderDrive(unittest.TestCase):
    TANK = Resonance(4.8e9, math.degrees(-2 * 5.0 / 4.8e9))

    def test_both_signs(self):
        for theta in (6.0, -6.0, 0.0):
            with self.subTest(theta=theta):
                time, output, gate_p, gate_n = drive(theta)
                found = driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1], self.TANK)
                self.assertAlmostEqual(found.phase_deg, theta, delta=0.01)
                # a positive phase is an inductive tank, so the tank lies above 4.8 GHz
                expected = 2 * F_LO - theta / self.TANK.slope_deg_per_hz
                self.assertAlmostEqual(found.frequency, expected, delta=1e3)
                self.assertEqual(found.frequency > 2 * F_LO, theta > 0)

    def test_drive_phase_cancels(self):
        for phase in (-150.0, 0.0, 95.0):
            with self.subTest(phase=phase):
                time, output, gate_p, gate_n = drive(4.0, phase)
                found = driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1], self.TANK)
                self.assertAlmostEqual(found.phase_deg, 4.0, delta=0.01)

    def test_swapped_gates_read_the_same(self):
        # The pair's current follows the square of either gate, so the order of the gates is immaterial.
        time, output, gate_p, gate_n = drive(5.0)
        one = driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1], self.TANK)
        other = driven_tank(time, output, gate_n, gate_p, F_LO, 0.0, time[-1], self.TANK)
        self.assertAlmostEqual(one.phase_deg, other.phase_deg, delta=1e-9)

    def test_in_phase_output_is_refused(self):
        time, output, gate_p, gate_n = drive(180.0)
        with self.assertRaisesRegex(MeasureError, "too far"):
            driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1], self.TANK)

    def test_bad_input(self):
        time, output, gate_p, gate_n = drive(3.0)
        with self.assertRaises(MeasureError):
            driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1], Resonance(4.8e9, 1e-8))
        with self.assertRaises(MeasureError):
            driven_tank(time, output[:-1], gate_p, gate_n, F_LO, 0.0, time[-1], self.TANK)
        with self.assertRaises(MeasureError):
            driven_tank(time, output, gate_p, gate_n, F_LO, 0.0, time[-1] + 1e-9, self.TANK)
        with self.assertRaises(MeasureError):
            driven_tank(time, output, gate_p, gate_p, F_LO, 0.0, time[-1], self.TANK)


if __name__ == "__main__":
    unittest.main()
