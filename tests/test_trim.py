import unittest

import numpy as np

from aegle.bench import BenchError
from aegle.trim import (
    COARSE, Fit, Point, balun, candidates, doubler, least_magnitude, local_fit, parabola_peak, quadratic, ranked,
    real_roots,
)


def point(vcb=0.5, vcd=0.5, phase=0.0, amplitude=0.0, out=100.0):
    return Point(vcb, vcd, phase, amplitude, out)


class Circuit:
    """A made-up circuit for the search to tune.

    Settled runs see phase(vcb), amplitude(vcb) and out(vcd). Scans see them as
    if the pins sat a little off and the measure read a little off, as the slow
    nodes and the coarser steps make them do.
    """

    def __init__(self, phase, amplitude, out=lambda vcd: 240 - 285 * (vcd - 0.41) ** 2, shift=0.0005,
                 phase_offset=0.15, out_offset=-0.8, scan_amplitude=None, across=lambda vcb: 0.0):
        self.phase, self.amplitude = phase, amplitude
        self.out = lambda vcb, vcd: out(vcd) + across(vcb)
        self.scan_amplitude = scan_amplitude or (lambda vcb: amplitude(vcb - shift) + 0.2)
        self.shift, self.phase_offset, self.out_offset = shift, phase_offset, out_offset
        self.scans = self.settled = 0

    def evaluate(self, settings, settled):
        found = []
        for vcb, vcd in settings:
            if settled:
                self.settled += 1
                found.append(Point(vcb, vcd, self.phase(vcb), self.amplitude(vcb), self.out(vcb, vcd), True))
            else:
                self.scans += 1
                found.append(Point(vcb, vcd, self.phase(vcb - self.shift) + self.phase_offset,
                                   self.scan_amplitude(vcb), self.out(vcb - self.shift, vcd - self.shift) + self.out_offset))
        return found


def two_zeros(vcb):
    """Zeros at 0.45 and 0.67, phase error falling through the first and rising through the second."""
    return 600 * (vcb - 0.45) * (vcb - 0.67) * (1.1 - vcb)


class TwoZeros(unittest.TestCase):
    def test_the_zero_nearer_the_middle(self):
        circuit = Circuit(two_zeros, lambda vcb: -25 * (vcb - 0.45))
        found = balun(circuit.evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.45, delta=5e-4)
        self.assertLess(abs(found.phase_error_deg), 0.01)
        self.assertLess(abs(found.amplitude_error_pct), 0.1)

    def test_amplitude_takes_no_part(self):
        # The zero at 0.45 has 5.5% of amplitude error and the one at 0.67 none, and 0.45 is still taken.
        for amplitude in (lambda vcb: 25 * (vcb - 0.67), lambda vcb: -25 * (vcb - 0.67), lambda vcb: 9.0):
            circuit = Circuit(two_zeros, amplitude)
            found = balun(circuit.evaluate, 0.4)
            self.assertAlmostEqual(found.vcb, 0.45, delta=5e-4)
            self.assertAlmostEqual(found.amplitude_error_pct, amplitude(0.45), delta=0.05)

    def test_either_order(self):
        mirrored = lambda vcb: two_zeros(1.12 - vcb)
        found = balun(Circuit(mirrored, lambda vcb: 0.0).evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.45, delta=5e-4)
        shifted = lambda vcb: two_zeros(vcb + 0.12)
        found = balun(Circuit(shifted, lambda vcb: 0.0).evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.55, delta=5e-4)

    def test_slopes_at_the_zero(self):
        circuit = Circuit(two_zeros, lambda vcb: -25 * (vcb - 0.45))
        found = balun(circuit.evaluate, 0.4)
        exact = 600 * (0.45 - 0.67) * (1.1 - 0.45)
        self.assertAlmostEqual(found.phase.slope, exact, delta=0.02 * abs(exact))
        self.assertAlmostEqual(found.amplitude.slope, -25, delta=0.5)
        self.assertEqual(circuit.settled, 1)


class SettledLevel(unittest.TestCase):
    """Scans that read the phase 0.5 deg high put their zero 0.033 past the settled one, beyond
    the local fit's span of +-0.02."""

    def test_fit_is_made_again_around_the_settled_zero(self):
        circuit = Circuit(lambda vcb: -15 * (vcb - 0.45), lambda vcb: -2 * (vcb - 0.45), phase_offset=0.5)
        found = balun(circuit.evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.45, delta=1e-3)
        self.assertLess(abs(found.phase_error_deg), 0.02)
        self.assertEqual(circuit.settled, 2)

    def test_a_level_that_keeps_moving_fails(self):
        class Drifting(Circuit):
            def evaluate(self, settings, settled):
                found = super().evaluate(settings, settled)
                if settled:
                    found = [Point(each.vcb, each.vcd, each.phase_error_deg + 0.6 * self.settled, each.amplitude_error_pct,
                                   each.out_mv, True) for each in found]
                return found

        circuit = Drifting(lambda vcb: -15 * (vcb - 0.45), lambda vcb: -2 * (vcb - 0.45), phase_offset=0.0)
        with self.assertRaisesRegex(BenchError, "after 4 settled fits"):
            balun(circuit.evaluate, 0.4)
        self.assertEqual(circuit.settled, 4)


class Minimum(unittest.TestCase):
    def test_smooth_minimum_without_a_zero(self):
        circuit = Circuit(lambda vcb: 1.5 + 40 * (vcb - 0.52) ** 2, lambda vcb: 10 * (vcb - 0.5))
        found = balun(circuit.evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.52, delta=1e-3)
        self.assertAlmostEqual(found.phase_error_deg, 1.5, delta=0.01)
        self.assertAlmostEqual(found.phase.slope, 0, delta=0.1)

    def test_a_larger_shift_costs_little(self):
        circuit = Circuit(lambda vcb: 1.5 + 40 * (vcb - 0.52) ** 2, lambda vcb: 10 * (vcb - 0.5), shift=0.003)
        self.assertAlmostEqual(balun(circuit.evaluate, 0.4).vcb, 0.52, delta=3.5e-3)

    def test_negative_minimum(self):
        circuit = Circuit(lambda vcb: -2 - 30 * (vcb - 0.38) ** 2, lambda vcb: 1.0)
        self.assertAlmostEqual(balun(circuit.evaluate, 0.4).vcb, 0.38, delta=1e-3)

    def test_zero_beats_a_shallower_minimum(self):
        # |phase| has a minimum of 1 deg near 0.25 and a zero near 0.7
        phase = lambda vcb: 1 + 80 * (vcb - 0.25) ** 2 - 40 * max(vcb - 0.45, 0) ** 1.5 * 10
        scan = [point(vcb=share, phase=phase(share)) for share in COARSE]
        kinds = [candidate.kind for candidate in ranked(scan)]
        self.assertEqual(kinds[0], "zero")
        self.assertIn("minimum", kinds)


class AnUnbalancedOptimum(unittest.TestCase):
    """The least phase imbalance is taken whatever the amplitude error there."""

    def test_zero_far_past_the_row(self):
        amplitude = lambda vcb: -7 + 40 * (vcb - 0.45)
        circuit = Circuit(lambda vcb: -15 * (vcb - 0.45), amplitude, scan_amplitude=lambda vcb: amplitude(vcb) + 2)
        found = balun(circuit.evaluate, 0.4)
        self.assertAlmostEqual(found.vcb, 0.45, delta=1e-3)
        self.assertAlmostEqual(found.amplitude_error_pct, -7, delta=0.05)
        self.assertEqual(circuit.settled, 1)

    def test_minimum_unbalanced_in_either_sign(self):
        for amplitude in (-4.5, 4.5):
            circuit = Circuit(lambda vcb: 1.5 + 40 * (vcb - 0.52) ** 2, lambda vcb, a=amplitude: a)
            with self.subTest(amplitude=amplitude):
                found = balun(circuit.evaluate, 0.4)
                self.assertAlmostEqual(found.vcb, 0.52, delta=1e-3)
                self.assertAlmostEqual(found.amplitude_error_pct, amplitude, delta=1e-6)

    def test_monotonic_phase_fails(self):
        circuit = Circuit(lambda vcb: 5 - 3 * vcb, lambda vcb: 0.0)
        with self.assertRaisesRegex(BenchError, "no zero crossing and no interior minimum"):
            balun(circuit.evaluate, 0.4)


class Candidates(unittest.TestCase):
    def test_zeros_in_either_order(self):
        scan = [point(vcb=share, phase=phase, amplitude=amplitude) for share, phase, amplitude in
                ((0.3, 2.0, 1.0), (0.4, -2.0, -1.0), (0.5, -1.0, -8.0), (0.6, 1.0, -10.0))]
        for order in (scan, list(reversed(scan))):
            found = candidates(order)
            zeros = [(round(candidate.vcb, 6), round(candidate.amplitude_pct, 6)) for candidate in found if candidate.kind == "zero"]
            self.assertEqual(zeros, [(0.35, 0.0), (0.55, -9.0)])
            self.assertAlmostEqual(ranked(order)[0].vcb, 0.55)

    def test_tie_goes_to_the_middle(self):
        # zeros at 0.25 and 0.55, the nearer one to the middle with the worse amplitude error
        scan = [point(vcb=share, phase=phase, amplitude=amplitude) for share, phase, amplitude in
                ((0.2, 1.0, 0.0), (0.3, -1.0, 0.0), (0.5, -0.5, -9.0), (0.6, 0.5, -9.0))]
        self.assertAlmostEqual(ranked(scan)[0].vcb, 0.55)
        self.assertAlmostEqual(ranked(list(reversed(scan)))[0].vcb, 0.55)
        # zeros at 0.35 and 0.75
        scan = [point(vcb=share, phase=phase) for share, phase in ((0.3, 1.0), (0.4, -1.0), (0.7, -0.5), (0.8, 0.5))]
        self.assertAlmostEqual(ranked(scan)[0].vcb, 0.35)
        self.assertAlmostEqual(ranked(list(reversed(scan)))[0].vcb, 0.35)

    def test_a_clear_least_beats_the_middle(self):
        scan = [point(vcb=share, phase=phase) for share, phase in
                ((0.1, 2.0), (0.2, 0.5), (0.3, 1.0), (0.5, 2.5), (0.6, 2.0), (0.7, 3.0))]
        # the minimum at 0.2 sits where the parabola through the three scans turns
        self.assertAlmostEqual(ranked(scan)[0].vcb, 0.225)

    def test_a_flat_minimum_sits_between_the_scans(self):
        scan = [point(vcb=share, phase=3.6 + 5 * (share - 0.47) ** 2, amplitude=-10 * share) for share in COARSE]
        (found,) = candidates(scan)
        self.assertEqual(found.kind, "minimum")
        self.assertAlmostEqual(found.vcb, 0.47, places=6)
        self.assertAlmostEqual(found.phase_deg, 3.6, places=6)
        self.assertAlmostEqual(found.amplitude_pct, -4.7, places=6)


class Fits(unittest.TestCase):
    def test_a_minimum_far_past_the_span_is_followed(self):
        # The least magnitude lies 0.07 from the first centre, past the span and its edge's next
        # span; one move along the parabola, at most four steps, reaches it.
        circuit = Circuit(lambda vcb: 3.6 + 40 * (vcb - 0.47) ** 2, lambda vcb: 0.0, shift=0.0, phase_offset=0.0)
        _, _, span, estimate = local_fit(circuit.evaluate, "vcb", 0.4, lambda each: each.phase_error_deg, "least", 0.40, 0.01)
        self.assertAlmostEqual(estimate, 0.47, delta=1e-6)
        self.assertLessEqual(span[0], 0.47)
        self.assertGreaterEqual(span[1], 0.47)
        self.assertLessEqual(circuit.scans, 15)

    def test_quadratic_is_least_squares(self):
        xs = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
        model = quadratic(xs, 3 - 2 * xs + 5 * xs ** 2 + np.array([0.01, -0.02, 0.0, 0.02, -0.01]))
        self.assertTrue(np.allclose(model.coef, [3, -2, 5], atol=0.2))
        with self.assertRaises(BenchError):
            quadratic(xs[:3], xs[:3])

    def test_fit_within_its_span(self):
        fit = Fit(0.45, np.polynomial.Polynomial([9, -20]), (0.43, 0.47), 0.1)
        self.assertAlmostEqual(fit.value, 0.0)
        self.assertAlmostEqual(fit.at(0.46), -0.2)
        self.assertIsNone(fit.at(0.48))
        self.assertAlmostEqual(fit.slope, -20)

    def test_roots_of_a_fitted_line(self):
        # A parabola fitted to a straight line keeps a square term of about 1e-13, which puts numpy's
        # companion-matrix root 0.003 off.
        line = np.polynomial.Polynomial([-19.5, 40, 3.8e-13])
        self.assertTrue(any(abs(root - 0.4875) < 1e-12 for root in real_roots(line)))
        self.assertEqual(real_roots(np.polynomial.Polynomial([1.0, 0.0, 1.0])), [])
        self.assertEqual(sorted(real_roots(np.polynomial.Polynomial([-2.0, 1.0, 1.0]))), [-2.0, 1.0])

    def test_least_magnitude(self):
        line = np.polynomial.Polynomial([-1, 2])
        self.assertAlmostEqual(least_magnitude(line, 0, 1), 0.5)
        self.assertIsNone(least_magnitude(line, 0.6, 1))
        bowl = np.polynomial.Polynomial([1, -1, 1])
        self.assertAlmostEqual(least_magnitude(bowl, 0, 1), 0.5)


class Doubler(unittest.TestCase):
    def test_peak_of_a_lopsided_curve(self):
        out = lambda vcd: 240 - 285 * (vcd - 0.41) ** 2 - 300 * (vcd - 0.41) ** 3
        exact = min(np.linspace(0.3, 0.5, 200001), key=lambda x: -out(x))
        circuit = Circuit(two_zeros, lambda vcb: 0.0, out=out)
        found = doubler(circuit.evaluate, 0.45)
        # The parabola takes the cubic term as a lean, which costs nothing measurable at the peak.
        self.assertAlmostEqual(found.vcd, exact, delta=2e-3)
        self.assertLess(1 - out(found.vcd) / out(exact), 1e-4)
        self.assertAlmostEqual(found.out_mv, out(exact), delta=0.01)
        self.assertAlmostEqual(found.amplitude_loss(found.vcd), 0, places=9)
        loss = found.amplitude_loss(found.vcd + 0.03)
        self.assertAlmostEqual(loss, 100 * (1 - out(found.vcd + 0.03) / out(exact)), delta=0.01)
        self.assertIsNone(found.amplitude_loss(0.9))

    def test_measurement_noise_moves_the_peak_little(self):
        out = lambda vcd: 240 - 285 * (vcd - 0.41) ** 2
        results = []
        for seed in range(5):
            generator = np.random.default_rng(seed)
            noisy = Circuit(two_zeros, lambda vcb: 0.0, out=lambda vcd: out(vcd) + generator.normal(0, 0.02))
            results.append(doubler(noisy.evaluate, 0.45).vcd)
        self.assertLess(max(results) - min(results), 0.004)

    def test_peak_at_the_scan_edge_fails(self):
        circuit = Circuit(two_zeros, lambda vcb: 0.0, out=lambda vcd: 200 - 50 * vcd)
        with self.assertRaisesRegex(BenchError, "edge of the vcd scan"):
            doubler(circuit.evaluate, 0.45)

    def test_the_balun_settled_run_sets_the_level(self):
        # The output rises 60 mV per share of vcb, and the balun's settled run sits off its optimum,
        # so a level taken without the carry over vcb would be off by about 0.2 mV.
        out = lambda vcd: 240 - 285 * (vcd - 0.41) ** 2
        across = lambda vcb: 60 * (vcb - 0.45)
        circuit = Circuit(lambda vcb: -15 * (vcb - 0.45), lambda vcb: -2 * (vcb - 0.45), phase_offset=0.2, across=across)
        found = balun(circuit.evaluate, 0.4)
        self.assertEqual(circuit.settled, 1)
        self.assertGreater(abs(found.settled.vcb - found.vcb), 0.003)
        result = doubler(circuit.evaluate, found.vcb, found)
        self.assertEqual(circuit.settled, 1)
        self.assertIs(result.settled, found.settled)
        self.assertAlmostEqual(result.vcd, 0.41, delta=1e-3)
        self.assertAlmostEqual(result.out_mv, out(0.41) + across(found.vcb), delta=0.02)
        self.assertAlmostEqual(doubler(circuit.evaluate, found.vcb).out_mv, result.out_mv, delta=0.02)
        self.assertEqual(circuit.settled, 2)

    def test_a_balun_run_outside_the_span_takes_a_run_of_its_own(self):
        circuit = Circuit(lambda vcb: -15 * (vcb - 0.45), lambda vcb: -2 * (vcb - 0.45))
        found = balun(circuit.evaluate, 0.25)
        result = doubler(circuit.evaluate, found.vcb, found)
        self.assertEqual(circuit.settled, 2)
        self.assertTrue(result.settled.settled)
        self.assertAlmostEqual(result.settled.vcd, 0.41, delta=1e-3)
        self.assertAlmostEqual(result.out_mv, 240, delta=0.02)

    def test_parabola_through_three(self):
        scan = [point(vcd=x, out=200 - 1000 * (x - 0.37) ** 2) for x in (0.3, 0.5, 0.7)]
        self.assertAlmostEqual(parabola_peak(scan), 0.37, places=6)
        self.assertAlmostEqual(parabola_peak(list(reversed(scan))), 0.37, places=6)
