import unittest

from aegle.trim import Point, least_phase, parabola_peak, zero_crossings


def point(vcb=0.5, vcd=0.5, phase=0.0, amplitude=0.0, out=100.0):
    return Point(vcb, vcd, phase, amplitude, out)


class LeastPhase(unittest.TestCase):
    def test_smallest_magnitude_wins_in_either_order(self):
        low, high = point(vcb=0.3, phase=-0.9), point(vcb=0.6, phase=1.5)
        self.assertEqual(least_phase([low, high]), low)
        self.assertEqual(least_phase([high, low]), low)
        self.assertEqual(least_phase([point(vcb=0.3, phase=2.0), point(vcb=0.6, phase=-1.0)]).vcb, 0.6)

    def test_tie_goes_to_amplitude_balance_in_either_order(self):
        flat_bad = point(vcb=0.2, phase=0.05, amplitude=-6.0)
        flat_good = point(vcb=0.4, phase=0.15, amplitude=1.0)
        self.assertEqual(least_phase([flat_bad, flat_good]), flat_good)
        self.assertEqual(least_phase([flat_good, flat_bad]), flat_good)

    def test_no_tie_beyond_the_margin(self):
        sharp = point(vcb=0.2, phase=0.0, amplitude=-6.0)
        other = point(vcb=0.4, phase=0.5, amplitude=0.0)
        self.assertEqual(least_phase([other, sharp]), sharp)

    def test_empty_scan_fails(self):
        with self.assertRaises(RuntimeError):
            least_phase([])


class Brackets(unittest.TestCase):
    def test_sign_changes_found_whatever_the_order(self):
        scan = [point(vcb=share, phase=phase) for share, phase in ((0.1, 3.0), (0.3, 1.0), (0.5, -1.0), (0.7, -0.5), (0.9, 0.4))]
        self.assertEqual(zero_crossings(scan), [(0.3, 0.5), (0.7, 0.9)])
        self.assertEqual(zero_crossings(list(reversed(scan))), [(0.3, 0.5), (0.7, 0.9)])

    def test_no_crossing(self):
        self.assertEqual(zero_crossings([point(vcb=0.1, phase=1.0), point(vcb=0.2, phase=0.5)]), [])


class ParabolaPeak(unittest.TestCase):
    def test_vertex_of_an_exact_parabola(self):
        scan = [point(vcd=x, out=200 - 1000 * (x - 0.37) ** 2) for x in (0.15, 0.25, 0.35, 0.45, 0.55)]
        self.assertAlmostEqual(parabola_peak(scan), 0.37, places=6)
        self.assertAlmostEqual(parabola_peak(list(reversed(scan))), 0.37, places=6)

    def test_edge_peak_stays_at_the_edge(self):
        scan = [point(vcd=x, out=100 - 50 * x) for x in (0.05, 0.15, 0.25)]
        self.assertEqual(parabola_peak(scan), 0.05)
