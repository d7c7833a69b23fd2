"""The stability measures: known answers on made-up sweeps and rings, and two tanks run in ngspice."""

import math
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np

from aegle import bench, stability
from aegle.raw import read_raw
from aegle.stability import Conductance, NodeRing, RingReading, StabilityError
from tests.support import ROOT, case, make_cases

CASES = make_cases()
DB = 20 / math.log(10)

# the tanks of tests/cases/tank_stable.sp and tank_negative.sp
L, R_COIL, C, R_TANK, R_NEGATIVE = 4.4e-9, 3.0, 1e-12, 2e3, -700.0


def tank(conductance: float) -> tuple[float, float]:
    """Decay rate in 1/s and ring frequency in Hz of the tank with this conductance across it.

    The roots of L C s^2 + (r C + G L) s + (G r + 1) = 0.
    """
    alpha = R_COIL / (2 * L) + conductance / (2 * C)
    omega = math.sqrt((conductance * R_COIL + 1) / (L * C) - alpha ** 2)
    return alpha, omega / (2 * math.pi)


def tank_conductance(frequency, conductance: float):
    """Real part of the tank's admittance: G and the lossy inductor's share."""
    reactance = 2 * np.pi * frequency * L
    return conductance + R_COIL / (R_COIL ** 2 + reactance ** 2)


def sweep(dip: float):
    """A node of 1 mS and 1 pF, less a dip of the given depth at 3 GHz."""
    frequency = np.logspace(8, math.log10(20e9), 921)
    conductance = 1e-3 - dip * np.exp(-((frequency - 3e9) / 0.2e9) ** 2)
    return frequency, 1 / (conductance + 2j * np.pi * frequency * 1e-12), conductance


class LeastConductance(unittest.TestCase):

    def test_known_least_both_signs(self):
        for dip, sign in ((1.5e-3, -1), (0.5e-3, 1)):
            frequency, impedance, conductance = sweep(dip)
            with self.subTest(dip=dip):
                reading = stability.least_conductance(frequency, impedance, "gate", "open")
                self.assertAlmostEqual(reading.siemens, conductance.min(), delta=1e-12)
                self.assertEqual(np.sign(reading.siemens), sign)
                self.assertAlmostEqual(reading.siemens, 1e-3 - dip, delta=2e-6)
                self.assertLess(abs(reading.hz / 3e9 - 1), 0.006)
                self.assertEqual(reading.place, "gate/open")

    def test_real_part_of_the_admittance_not_the_impedance(self):
        # 1 kohm in series with 1 nH: Re(1/Z) = R / (R^2 + X^2), least at the top
        frequency = np.array([1e9, 2e9, 4e9])
        impedance = 1e3 + 2j * np.pi * frequency * 1e-9
        reading = stability.least_conductance(frequency, impedance)
        expected = 1e3 / (1e6 + (2 * np.pi * 4e9 * 1e-9) ** 2)
        self.assertAlmostEqual(reading.siemens / expected, 1, delta=1e-12)
        self.assertEqual(reading.hz, 4e9)

    def test_complex_frequency_with_no_imaginary_part(self):
        frequency, impedance, conductance = sweep(1.5e-3)
        reading = stability.least_conductance(frequency + 0j, impedance)
        self.assertAlmostEqual(reading.siemens, conductance.min(), delta=1e-12)

    def test_garbled_sweeps_fail(self):
        frequency, impedance, _ = sweep(0.5e-3)
        bad = {
            "short impedance": (frequency, impedance[:-1]),
            "one point": (frequency[:1], impedance[:1]),
            "empty": (frequency[:0], impedance[:0]),
            "two-dimensional": (frequency.reshape(1, -1), impedance.reshape(1, -1)),
            "real impedance": (frequency, np.abs(impedance)),
            "nan": (frequency, np.where(np.arange(len(frequency)) == 5, np.nan, impedance)),
            "infinite": (frequency, np.where(np.arange(len(frequency)) == 5, np.inf, impedance)),
            "zero": (frequency, np.where(np.arange(len(frequency)) == 5, 0j, impedance)),
            "falling frequency": (frequency[::-1], impedance),
            "repeated frequency": (np.r_[frequency[:1], frequency[:-1]], impedance),
            "negative frequency": (frequency - 1e9, impedance),
            "complex frequency": (frequency + 1j, impedance),
        }
        for name, (f, z) in bad.items():
            with self.subTest(name), self.assertRaises(StabilityError):
                stability.least_conductance(f, z)


class Least(unittest.TestCase):

    def test_least_in_either_order(self):
        low = Conductance(-2e-4, 3e9, "gate", "open")
        high = Conductance(5e-4, 8e9, "lo_n", "source")
        for readings in ((low, high), (high, low)):
            with self.subTest(first=readings[0].node):
                self.assertIs(stability.least(readings), low)

    def test_first_of_equals_and_nothing(self):
        first, second = Conductance(1e-4, 1e9, "a"), Conductance(1e-4, 2e9, "b")
        self.assertIs(stability.least([first, second]), first)
        with self.assertRaises(StabilityError):
            stability.least([])


def uneven(start, stop, largest, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(2 * (stop - start) / largest)) * largest
    time = start + np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


class Windows(unittest.TestCase):

    def test_sine_on_a_line(self):
        time = uneven(0, 5e-9, 3e-12)
        sine = 0.03 * np.sin(2 * np.pi * 2.4e9 * time + 0.4)
        for offset in (0.0, 0.9 + 2e6 * time):
            with self.subTest(line=np.ndim(offset)):
                level, hz = stability.window_ring(time, sine + offset, 1e-9, 3.1e-9)
                self.assertAlmostEqual(level / 0.03, 1, delta=1e-3)
                self.assertAlmostEqual(hz / 2.4e9, 1, delta=1e-3)

    def test_damped_sine_whatever_its_phase(self):
        time = uneven(0, 12e-9, 3e-12)
        for phase in np.linspace(0, np.pi, 7):
            wave = 0.9 + 1e6 * time + 0.02 * np.exp(-5e8 * time) * np.sin(2 * np.pi * 2.4e9 * time + phase)
            first, hz = stability.window_ring(time, wave, 2e-9, 4e-9)
            second, _ = stability.window_ring(time, wave, 4e-9, 6e-9)
            with self.subTest(phase=phase):
                self.assertAlmostEqual(20 * math.log10(first / second) / (DB * 5e8 * 2e-9), 1, delta=2e-3)
                self.assertAlmostEqual(hz / 2.4e9, 1, delta=2e-3)

    def test_level_scales_and_frequency_follows(self):
        time = uneven(0, 5e-9, 2e-12)
        for hz in (1.1e9, 4.8e9, 9.6e9):
            sine = np.sin(2 * np.pi * hz * time)
            one, read = stability.window_ring(time, sine, 0.5e-9, 4.5e-9)
            two, _ = stability.window_ring(time, 2 * sine, 0.5e-9, 4.5e-9)
            with self.subTest(hz=hz):
                self.assertAlmostEqual(two / one, 2, delta=1e-9)
                self.assertAlmostEqual(read / hz, 1, delta=3e-3)

    def test_tallest_line_of_two(self):
        time = uneven(0, 5e-9, 2e-12)
        for low, high in ((0.02, 0.01), (0.01, 0.02)):
            wave = low * np.sin(2 * np.pi * 2.47e9 * time) + high * np.sin(2 * np.pi * 8.4e9 * time + 1)
            _, hz = stability.window_ring(time, wave, 1e-9, 3e-9)
            with self.subTest(low=low, high=high):
                self.assertAlmostEqual(hz / (2.47e9 if low > high else 8.4e9), 1, delta=5e-3)

    def test_no_line_above_two_bins(self):
        time = uneven(0, 12e-9, 3e-12)
        with self.assertRaisesRegex(StabilityError, "no line"):
            stability.window_ring(time, np.sin(2 * np.pi * 0.2e9 * time), 2e-9, 4e-9)

    def test_window_outside_empty_or_flat(self):
        time = uneven(0, 5e-9, 3e-12)
        wave = np.sin(2 * np.pi * 2.4e9 * time)
        for start, stop in ((-1e-9, 2e-9), (4e-9, 6e-9), (2e-9, 2e-9), (3e-9, 2e-9), (2e-9, 2.005e-9)):
            with self.subTest(start=start, stop=stop), self.assertRaises(StabilityError):
                stability.window_ring(time, wave, start, stop)
        with self.assertRaisesRegex(StabilityError, "flat"):
            stability.window_ring(time, 0.5 + 1e6 * time, 1e-9, 3e-9)

    def test_largest_step(self):
        time = np.r_[np.arange(0, 5e-9, 1e-12), 5e-9 + 10e-12 + np.arange(0, 5e-9, 1e-12)]
        self.assertAlmostEqual(stability.largest_step(time, 4e-9, 6e-9), 11e-12, delta=1e-15)
        self.assertAlmostEqual(stability.largest_step(time, 5.005e-9, 6e-9), 11e-12, delta=1e-15)
        self.assertAlmostEqual(stability.largest_step(time, 6e-9, 8e-9), 1e-12, delta=1e-15)
        with self.assertRaises(StabilityError):
            stability.largest_step(time, 20e-9, 30e-9)


class Method(unittest.TestCase):

    def test_trapezoidal_alone(self):
        after = "No. of Data Rows : 20727\n\nIntegration method summary:\nIntegration Method = {}\nMaxOrder = 2\n"
        stability.check_trapezoidal(after.format("TRAPEZOIDAL"))
        stability.check_trapezoidal("Integration Method = GEAR\n" + after.format("TRAPEZOIDAL"))
        for log in (after.format("GEAR"), "No. of Data Rows : 5\nno options printed\n", "",
                    "Integration Method = TRAPEZOIDAL\nNo. of Data Rows : 5\n",
                    after.format("TRAPEZOIDAL") + "Integration Method = GEAR\n"):
            with self.subTest(log=log), self.assertRaises(StabilityError):
                stability.check_trapezoidal(log)


class Rings(unittest.TestCase):

    def test_decays(self):
        node = NodeRing((1.0, 0.1, 0.01, 0.02), 2.5e9, 0.05, 1e-4, 2e-9)
        np.testing.assert_allclose(node.decays_db, [20, 20, -20 * math.log10(2)], atol=1e-12)
        self.assertAlmostEqual(node.decay_db_per_ns, -10 * math.log10(2), delta=1e-12)

    def test_dead_window_fails(self):
        for levels in ((1.0, 0.0), (0.0, 1.0), (1.0, math.nan)):
            with self.subTest(levels=levels), self.assertRaises(StabilityError):
                NodeRing(levels, 2.4e9, 0.1, 0.0, 2e-9).decays_db

    def test_slowest_and_largest_in_either_order(self):
        fast = NodeRing((1.0, 0.01), 2.4e9, 0.05, 1e-6, 2e-9)
        slow = NodeRing((1.0, 0.5), 2.4e9, 0.05, 2e-3, 2e-9)
        for order in (("a", "b"), ("b", "a")):
            nodes = dict(zip(order, (fast, slow)))
            reading = RingReading(nodes, 3e-12)
            with self.subTest(order=order):
                self.assertEqual(reading.slowest()[0], order[1])
                self.assertEqual(reading.largest_swing(order)[0], order[1])
                self.assertEqual(reading.largest_swing([order[0]])[0], order[0])
        with self.assertRaises(StabilityError):
            RingReading({"a": fast}, 3e-12).slowest([])


KICK_S = 5e-9
ALPHA, RING_HZ = 5e8, 2.4e9


class RingFromRaw(unittest.TestCase):
    """Ring.read on made-up raw files: a ring of known decay after the kick."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.ring = stability.Ring(KICK_S, {"tank": 20e-15})
        self.log = "No. of Data Rows : 9000\nIntegration Method = TRAPEZOIDAL\n"

    def write(self, time, alpha=ALPHA, name="ring.raw"):
        after = np.clip(time - KICK_S, 0, None)
        wave = 0.9 + 0.02 * np.exp(-alpha * after) * np.sin(2 * np.pi * RING_HZ * after)
        data = np.column_stack([time, wave])
        content = CASES.plot_bytes("Transient Analysis", [("time", "time"), ("v(tank)", "voltage")], data, True, "ring")
        (self.folder / name).write_bytes(content)
        return self.folder / name

    def grid(self, largest=3e-12):
        coarse = np.arange(0, self.ring.read_from_s, 0.5e-9)
        fine = uneven(self.ring.read_from_s, self.ring.stop_s, largest)
        return np.r_[coarse, fine[fine < self.ring.stop_s], self.ring.stop_s]

    def test_known_decay_both_signs(self):
        for alpha in (ALPHA, -1e8):
            with self.subTest(alpha=alpha):
                reading = self.ring.read(self.write(self.grid(), alpha), self.log, {"tank": "v(tank)"})
                node = reading.nodes["tank"]
                self.assertAlmostEqual(node.decay_db_per_ns / (DB * alpha * 1e-9), 1, delta=0.01)
                self.assertAlmostEqual(node.hz / RING_HZ, 1, delta=2e-3)
                self.assertLess(reading.largest_step_s, 3e-12 + 1e-18)
                # the ring's peak-to-peak where the late window starts
                start = 0.04 * math.exp(-alpha * self.ring.late[0])
                if alpha > 0:
                    self.assertLess(node.late_pp, start)
                    self.assertGreater(node.late_pp, 0.5 * start)
                else:
                    self.assertGreater(node.late_pp, 0.9 * start)

    def test_coarse_step_refused(self):
        with self.assertRaisesRegex(StabilityError, "largest step"):
            self.ring.read(self.write(self.grid(largest=6e-12)), self.log, {"tank": "v(tank)"})

    def test_short_run_refused(self):
        time = self.grid()
        with self.assertRaisesRegex(StabilityError, "short of"):
            self.ring.read(self.write(time[time < self.ring.stop_s - 1e-9]), self.log, {"tank": "v(tank)"})

    def test_gear_refused(self):
        with self.assertRaisesRegex(StabilityError, "TRAPEZOIDAL"):
            self.ring.read(self.write(self.grid()), "No. of Data Rows : 9000\nIntegration Method = GEAR\n",
                           {"tank": "v(tank)"})

    def test_missing_or_garbled_input(self):
        path = self.write(self.grid())
        with self.assertRaises(StabilityError):
            self.ring.read(path, self.log, {"tank": "v(lo_p)"})
        with self.assertRaises(StabilityError):
            self.ring.read(self.folder / "none.raw", self.log, {"tank": "v(tank)"})
        for name in ("bad_garbled_binary.raw", "bad_truncated_ascii.raw", "bad_empty.raw"):
            with self.subTest(name), self.assertRaises(StabilityError):
                self.ring.read(Path(case(name)), self.log, {"a": "v(a)"})

    def test_ring_settings(self):
        for settings in ({"windows": 1}, {"width_s": 3e-12}, {"first_s": 10e-12}, {"late": (5e-9, 25e-9)},
                         {"late": (25e-9, 20e-9)}):
            with self.subTest(settings=settings), self.assertRaises(StabilityError):
                stability.Ring(KICK_S, {"tank": 20e-15}, **settings)
        for charges in ({}, {"tank": 0.0}, {"tank": 20e-15, "gate": -1e-15}):
            with self.subTest(charges=charges), self.assertRaises(StabilityError):
                stability.Ring(KICK_S, charges)

    def test_kick_carries_its_charge(self):
        ring = stability.Ring(KICK_S, {"tank": 20e-15, "xdut.gate": 5e-15})
        lines = [line.split() for line in ring.body().splitlines() if line.startswith("ikick_")]
        self.assertEqual([line[:3] for line in lines], [["ikick_tank", "0", "tank"], ["ikick_xdut_gate", "0", "xdut.gate"]])
        for line, charge in zip(lines, (20e-15, 5e-15)):
            height, delay, rise, fall, flat = map(float, line[4:9])
            self.assertEqual(delay, KICK_S)
            self.assertAlmostEqual(height * (flat + (rise + fall) / 2) / charge, 1, delta=1e-5)


class Tanks(unittest.TestCase):
    """Both checks on two tanks in ngspice, through the benches' own deck, run and reading code.

    The header carries signoff's [spice] options, method=gear among them, as a
    bench's does.
    """

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on the PATH, so the tanks cannot be run")
        cls.folder = Path(tempfile.mkdtemp())
        with open(ROOT + "/signoff/aegle.toml", "rb") as handle:
            options = tomllib.load(handle)["spice"]["options"]
        (cls.folder / "header.spice").write_text(f".option {options}\n")
        (cls.folder / "netlist.spice").write_text("* no cells\n")
        cls.env = bench.Environment(cls.folder / "header.spice", cls.folder / "netlist.spice", cls.folder,
                                    "typical", 0.9, "", False)
        cls.ring = stability.Ring(KICK_S, {"tank": 20e-15})
        cls.ports = stability.Ports({"tank": "tank"})
        cls.rings, cls.sweeps = {}, {}
        for name in ("stable", "negative"):
            body = Path(case(f"tank_{name}.sp")).read_text()
            deck = cls.folder / f"ring_{name}.sp"
            deck.write_text(bench.deck(cls.env, f"ring of the {name} tank", body + cls.ring.body(),
                                       cls.ring.control(f"ring_{name}.raw", ["v(tank)"])))
            log = bench.run_ngspice(deck, cls.folder / f"ring_{name}.log")
            cls.rings[name] = cls.ring.read(cls.folder / f"ring_{name}.raw", log, {"tank": "v(tank)"})
            deck = cls.folder / f"sweep_{name}.sp"
            deck.write_text(bench.deck(cls.env, f"admittance of the {name} tank", body + cls.ports.sources(),
                                       "\n".join(cls.ports.control(f"sweep_{name}"))))
            bench.run_ngspice(deck, cls.folder / f"sweep_{name}.log")
            cls.sweeps[name] = cls.ports.read(cls.folder, f"sweep_{name}", "open")["tank"]

        # the same ring without the deck's own method line
        body = Path(case("tank_stable.sp")).read_text() + cls.ring.body().replace(stability.TRAPEZOIDAL, "")
        deck = cls.folder / "ring_gear.sp"
        deck.write_text(bench.deck(cls.env, "ring of the stable tank under the header's method",
                                   body, cls.ring.control("ring_gear.raw", ["v(tank)"])))
        cls.gear_log = bench.run_ngspice(deck, cls.folder / "ring_gear.log")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_deck_overrides_the_header(self):
        self.assertIn("method=gear", (self.folder / "header.spice").read_text())
        self.assertIn("Integration Method = TRAPEZOIDAL", (self.folder / "ring_stable.log").read_text())
        self.assertIn("Integration Method = GEAR", self.gear_log)
        with self.assertRaisesRegex(StabilityError, "GEAR"):
            self.ring.read(self.folder / "ring_gear.raw", self.gear_log, {"tank": "v(tank)"})

    def test_stable_tank_decays_at_its_rate(self):
        alpha, hz = tank(1 / R_TANK)
        node = self.rings["stable"].nodes["tank"]
        self.assertAlmostEqual(node.decay_db_per_ns / (DB * alpha * 1e-9), 1, delta=0.01)
        self.assertAlmostEqual(node.hz / hz, 1, delta=0.005)
        self.assertLess(node.late_pp, 1e-3 * 1e-3)
        self.assertGreater(node.first_pp, 10e-3)
        self.assertLessEqual(self.rings["stable"].largest_step_s, self.ring.max_step_s)

    def test_negative_tank_grows(self):
        alpha, hz = tank(1 / R_TANK + 1 / R_NEGATIVE)
        self.assertLess(alpha, 0)
        node = self.rings["negative"].nodes["tank"]
        self.assertLess(node.decay_db_per_ns, 0)
        self.assertAlmostEqual(node.decay_db_per_ns / (DB * alpha * 1e-9), 1, delta=0.02)
        self.assertGreater(node.late_pp, 1e-3)
        self.assertGreater(node.late_pp, node.first_pp)

    def test_least_conductance_of_each_tank(self):
        for name, conductance in (("stable", 1 / R_TANK), ("negative", 1 / R_TANK + 1 / R_NEGATIVE)):
            frequency = np.real(read_raw(self.folder / f"sweep_{name}_tank.raw")["frequency"])
            expected = tank_conductance(frequency, conductance)
            reading = self.sweeps[name]
            with self.subTest(name):
                self.assertAlmostEqual(reading.siemens / expected.min(), 1, delta=1e-6)
                self.assertEqual(reading.hz, frequency[int(np.argmin(expected))])
                self.assertEqual(np.sign(reading.siemens), np.sign(conductance))
                self.assertAlmostEqual(frequency[0], self.ports.start_hz, delta=1)
                self.assertAlmostEqual(frequency[-1], self.ports.stop_hz, delta=1e3)


if __name__ == "__main__":
    unittest.main()
