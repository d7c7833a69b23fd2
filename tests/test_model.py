import unittest

import numpy as np

from aegle import model


def network_of(lo2x_ohm=(50.0, 300.0, 40.0, 20.0), lo_swing=0.3, phase_deg=0.0, ratio=1.0):
    """A made-up linear circuit: the source sets lo_n and lo_p (and the pair gates at 0.9 of them),
    lo2x is a plain impedance at each harmonic, and nothing else couples."""
    nodes = len(model.NODES)
    source = np.zeros((model.HARMONICS, nodes), dtype=complex)
    index = model.NODES.index
    n = -lo_swing / 0.2
    p = -n * ratio * np.exp(1j * np.radians(phase_deg))
    source[0, index("lo_n")], source[0, index("lo_p")] = n, p
    source[0, index("gate_n")], source[0, index("gate_p")] = 0.9 * n, 0.9 * p
    impedance = np.zeros((model.HARMONICS, nodes, nodes), dtype=complex)
    for k in range(model.HARMONICS):
        impedance[k, index("lo2x"), index("lo2x")] = lo2x_ohm[k]
    return model.Network(2.4e9, source, impedance)


def series(*coefficients, swing=0.3):
    """A series with no drain terms, whose small-signal gm is its a1."""
    gate = tuple(coefficients) + (0.0,) * (model.ORDER + 1 - len(coefficients))
    return model.PowerSeries(gate, (0.0,) * (model.ORDER + 1), gate[1], 0.0, swing, 0.0)


ZERO = series(0.0, 0.0)


DRAIN = np.round(np.arange(0.1, 1.71, 0.1), 6)


def sweep(function, gate=np.linspace(0.0, 1.0, 1001)):
    return gate, DRAIN, np.array([function(gate, level) for level in DRAIN])


class PowerSeriesFit(unittest.TestCase):
    def test_known_coefficients(self):
        gate_terms = (1e-4, 2e-3, 4e-3, -3e-3, 5e-3)
        drain_terms = (2e-6, 1e-4, 3e-4, 0.0, -1e-4)

        def device(gate, drain):
            v, w = gate - 0.45, drain - 0.9
            return sum((a + w * b) * v ** k for k, (a, b) in enumerate(zip(gate_terms, drain_terms)))

        fit = model.fit_series(*sweep(device), (0.45, 0.9), (0.3, 0.4))
        for found, expected in zip(fit.gate + fit.drain, gate_terms + drain_terms):
            self.assertAlmostEqual(found, expected, delta=1e-3 * abs(expected) + 1e-9)
        self.assertAlmostEqual(fit.gm, gate_terms[1], delta=1e-3 * gate_terms[1])
        self.assertAlmostEqual(fit.gds, drain_terms[0], delta=1e-3 * drain_terms[0])
        v, w = np.array([0.1, -0.2]), np.array([0.3, -0.1])
        self.assertTrue(np.allclose(fit.excess(v, w), fit.current(v, w) - gate_terms[0] - fit.gm * v - fit.gds * w))

    def test_harmonics_of_an_exponential_at_its_swing(self):
        # a device of every order: the fit's first four harmonics at its own swing still hold
        fit = model.fit_series(*sweep(lambda gate, drain: 1e-4 * np.exp((gate - 0.5) / 0.08),
                                      np.linspace(0.0, 1.0, 4001)), (0.5, 0.9), (0.2, 0.2))
        theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
        for k in (2, 4):
            exact = 2 * np.mean(1e-4 * np.exp(0.2 * np.cos(theta) / 0.08) * np.cos(k * theta))
            fitted = 2 * np.mean(fit.current(0.2 * np.cos(theta)) * np.cos(k * theta))
            self.assertAlmostEqual(fitted / exact, 1, delta=1e-3)
        self.assertTrue(np.allclose(fit.drain, 0, atol=1e-12))

    def test_garbage_fails(self):
        gate, drain, good = sweep(lambda gate, drain: gate ** 2 * drain, np.linspace(0, 1, 101))
        cases = {
            "not numeric": (["a"] * 101, drain, good, (0.5, 0.9), (0.2, 0.2)),
            "nan": (gate, drain, np.where(good > 0.5, np.nan, good), (0.5, 0.9), (0.2, 0.2)),
            "falling": (gate[::-1], drain, good, (0.5, 0.9), (0.2, 0.2)),
            "short": (gate[:5], drain, good[:, :5], (0.5, 0.9), (0.2, 0.2)),
            "shape": (gate, drain, good[:, :-1], (0.5, 0.9), (0.2, 0.2)),
            "gate outside": (gate, drain, good, (0.9, 0.9), (0.2, 0.2)),
            "drain off the grid": (gate, drain, good, (0.5, 0.95), (0.2, 0.2)),
            "drain outside": (gate, drain, good, (0.5, 0.9), (0.2, 0.9)),
            "flat": (gate, drain, np.ones_like(good), (0.5, 0.9), (0.2, 0.2)),
            "no swing": (gate, drain, good, (0.5, 0.9), (0.0, 0.2)),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.fit_series(*arguments)


SOURCE = np.round(np.arange(-0.5, 0.51, 0.1), 6)


def source_sweep(function, gate=np.linspace(0.0, 1.0, 1001)):
    """A device of gate-source, drain-source and source-bulk voltage, swept as the model bench sweeps M1."""
    drain = sweep(lambda gate, drain: function(gate, drain, 0.0), gate)
    return drain, (SOURCE, np.array([function(gate, 0.9, level) for level in SOURCE]))


class BodyTerms(unittest.TestCase):
    gate_terms = (1e-4, 2e-3, 4e-3, -3e-3, 5e-3)
    drain_terms = (2e-6, 1e-4, 3e-4, 0.0, -1e-4)
    body_terms = (-3e-5, -2.5e-3, -8e-3, 1e-3, 2e-2)

    def device(self, gate, drain, source):
        v, w, u = gate - 0.45, drain - 0.9, source
        return sum((a + w * b + u * c) * v ** k
                   for k, (a, b, c) in enumerate(zip(self.gate_terms, self.drain_terms, self.body_terms)))

    def test_known_coefficients(self):
        drain, (levels, current) = source_sweep(self.device)
        fit = model.fit_series(*drain, (0.45, 0.9), (0.25, 0.6), source=(levels, current, 0.32))
        for found, expected in zip(fit.gate + fit.drain + fit.body, self.gate_terms + self.drain_terms + self.body_terms):
            self.assertAlmostEqual(found, expected, delta=1e-3 * abs(expected) + 1e-9)
        self.assertAlmostEqual(fit.gmb, self.body_terms[0], delta=1e-3 * abs(self.body_terms[0]))
        self.assertAlmostEqual(fit.source_swing, 0.32)
        v, w, u = np.array([0.1, -0.2]), np.array([0.3, -0.1]), np.array([-0.25, 0.3])
        self.assertTrue(np.allclose(fit.excess(v, w, u), fit.current(v, w, u) - fit.gate[0] - fit.gm * v
                                    - fit.gds * w - fit.gmb * u, rtol=0, atol=1e-12))

    def test_without_a_source_sweep_the_body_is_zero(self):
        drain, _ = source_sweep(self.device)
        fit = model.fit_series(*drain, (0.45, 0.9), (0.25, 0.6))
        self.assertEqual(fit.body, (0.0,) * (model.ORDER + 1))
        self.assertEqual((fit.gmb, fit.source_swing), (0.0, 0.0))

    def test_source_in_phase_with_the_gate_takes_away_second_harmonic(self):
        # M1 as a source follower: gate G cos, lo_p S cos, and i = a2 v^2 + c1 u v,
        # so the second harmonic is (a2 (G - S)^2 + c1 S (G - S)) / 2 into lo_n's impedance
        a2, c1, z = 1e-2, -2.5e-3, 40.0
        gate, source = 0.55, 0.32
        network = network_of(lo_swing=0.0)
        index = model.NODES.index
        network.source[0, index("gate")], network.source[0, index("lo_p")] = gate / 0.2, source / 0.2
        network.impedance[1, index("lo_n"), index("lo_n")] = z
        for sign in (1, -1):
            with self.subTest(sign=sign):
                m1 = model.PowerSeries((0.0, 0.0, a2, 0.0, 0.0), (0.0,) * 5, 0.0, 0.0, 0.23, 0.0,
                                       (0.0, sign * c1, 0.0, 0.0, 0.0), 0.0, 0.32)
                result = model.balance(network, 0.2, m1, ZERO)
                expected = z * (a2 * (gate - source) ** 2 + sign * c1 * source * (gate - source)) / 2
                self.assertAlmostEqual(result.amplitude("lo_n", 2), expected, delta=1e-9)

    def test_garbage_fails(self):
        drain, (levels, current) = source_sweep(self.device)
        shifted = np.round(levels + 0.05, 6)
        hole = current.copy()
        hole[3, 500] = np.nan
        cases = {
            "no zero level": (shifted, current, 0.3),
            "zero at the edge": (levels[5:], current[5:], 0.0001),
            "swing outside": (levels, current, 0.6),
            "no swing": (levels, current, 0.0),
            "falling": (levels[::-1], current[::-1], 0.3),
            "shape": (levels, current[:, :-1], 0.3),
            "nan": (levels, hole, 0.3),
            "not numeric": (["a"] * len(levels), current, 0.3),
            "other device": (levels, 2 * current, 0.3),
        }
        for name, source in cases.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.fit_series(*drain, (0.45, 0.9), (0.25, 0.6), source=source)


class TankFit(unittest.TestCase):
    def test_known_tank(self):
        tank = model.Tank(4.5e-9, 0.95e-12, 1 / 600)
        frequency = np.linspace(2.2e9, 2.6e9, 41)
        fit = model.fit_tank(frequency, tank.impedance(frequency))
        self.assertAlmostEqual(fit.inductance / tank.inductance, 1, delta=1e-9)
        self.assertAlmostEqual(fit.capacitance / tank.capacitance, 1, delta=1e-9)
        self.assertAlmostEqual(fit.quality / tank.quality, 1, delta=1e-9)

    def test_garbage_fails(self):
        frequency = np.linspace(2.2e9, 2.6e9, 41)
        capacitor = 1 / (1j * 2 * np.pi * frequency * 1e-12)
        for name, impedance in {"capacitor": capacitor, "zero": np.zeros(41), "nan": np.full(41, np.nan),
                                "short": capacitor[:3]}.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.fit_tank(frequency[:len(impedance)], impedance)


class Leakage(unittest.TestCase):
    def test_square_law_pair_gives_only_the_second(self):
        a2 = 5e-3
        result = model.balance(network_of(), 0.2, ZERO, series(0.0, 1e-3, a2))
        swing = 0.9 * 0.3
        # two devices, each a2 swing^2 / 2 at twice the LO, into 300 ohm
        self.assertAlmostEqual(result.out_mv, 1e3 * 300 * 2 * a2 * swing ** 2 / 2, delta=1e-6)
        self.assertLess(result.lo2x[0], 1e-12)
        self.assertLess(result.lo2x[3], 1e-12)

    def test_fourth_power_gives_the_ninth_six_line(self):
        a4 = 2e-2
        result = model.balance(network_of(), 0.2, ZERO, series(0.0, 0.0, 0.0, 0.0, a4))
        swing = 0.9 * 0.3
        # cos^4 = 3/8 + cos(2x)/2 + cos(4x)/8
        self.assertAlmostEqual(result.lo2x[3], 20 * 2 * a4 * swing ** 4 / 8, delta=1e-9)
        self.assertAlmostEqual(result.lo2x[1], 300 * 2 * a4 * swing ** 4 / 2, delta=1e-9)

    def test_imbalance_leaks_the_fundamental(self):
        # The fitted slope over the swing exceeds the small-signal gm that the AC circuit holds,
        # and that excess leaks at 2.4 GHz in proportion to the gates' sum.
        pair = model.PowerSeries((0.0, 5e-3, 5e-3, 0.0, 0.0), (0.0,) * 5, 4e-3, 0.0, 0.27, 0.0)
        for ratio, phase in ((1.05, 0.0), (1.0, 3.0), (0.95, -3.0)):
            with self.subTest(ratio=ratio, phase=phase):
                result = model.balance(network_of(ratio=ratio, phase_deg=phase), 0.2, ZERO, pair)
                gates = 0.27 * abs(1 - ratio * np.exp(1j * np.radians(phase)))
                self.assertAlmostEqual(result.lo2x[0], 50 * 1e-3 * gates, delta=1e-6 * 50 * 1e-3 * gates)
                self.assertAlmostEqual(result.phase_error_deg, phase, delta=1e-9)
                self.assertAlmostEqual(result.amplitude_error_pct, 100 * (ratio - 1), delta=1e-9)

    def test_cubic_term_leaks_with_imbalance(self):
        a3 = 3e-2
        pair = series(0.0, 0.0, 0.0, a3)
        balanced = model.balance(network_of(), 0.2, ZERO, pair)
        self.assertLess(balanced.lo2x[0], 1e-12)
        self.assertLess(balanced.lo2x[2], 1e-12)
        unbalanced = model.balance(network_of(ratio=1.1), 0.2, ZERO, pair)
        swing_p, swing_n = 0.27 * 1.1, 0.27
        # cos^3 = 3 cos(x)/4 + cos(3x)/4, the two gates in antiphase
        self.assertAlmostEqual(unbalanced.lo2x[0], 50 * a3 * 0.75 * (swing_p ** 3 - swing_n ** 3), delta=1e-9)
        self.assertAlmostEqual(unbalanced.lo2x[2], 40 * a3 * 0.25 * (swing_p ** 3 - swing_n ** 3), delta=1e-9)
        self.assertAlmostEqual(unbalanced.rejection_db[1],
                               20 * np.log10(unbalanced.lo2x[1] / unbalanced.lo2x[0]), delta=1e-9)

    def test_diverging_balance_fails(self):
        # M1's excess current into lo_p, which drives M1 harder: a loop gain far above one
        nodes = len(model.NODES)
        network = network_of()
        impedance = network.impedance.copy()
        index = model.NODES.index
        impedance[:, index("lo_p"), index("lo_p")] = -1e4
        broken = model.Network(2.4e9, network.source, impedance)
        with self.assertRaises(model.ModelError):
            model.balance(broken, 0.2, series(0.0, 0.0, 1.0, 1.0), ZERO)
        self.assertEqual(nodes, 7)


class Perturbation(unittest.TestCase):
    def test_sherman_morrison_matches_a_solved_circuit(self):
        # three nodes with admittances between them; compare the update with a fresh inverse
        rng = np.random.default_rng(3)
        base = rng.normal(size=(3, 3)) + 1j * rng.normal(size=(3, 3)) + 5 * np.eye(3)
        nodes = len(model.NODES)
        impedance = np.full((model.HARMONICS, nodes, nodes), np.nan, dtype=complex)
        source = np.zeros((model.HARMONICS, nodes), dtype=complex)
        picked = [model.NODES.index(name) for name in ("lo_p", "lo_n", "lo2x")]
        drive = np.array([1.0, -0.5, 0.2])
        for k in range(model.HARMONICS):
            inverse = np.linalg.inv(base)
            for row, i in enumerate(picked):
                for column, j in enumerate(picked):
                    impedance[k, i, j] = inverse[row, column]
                source[k, i] = (inverse @ drive)[row]
        network = model.Network(2.4e9, source, impedance)
        added = np.full(model.HARMONICS, 0.3 - 0.2j)
        changed = network.with_admittance("lo_p", "lo_n", added)
        branch = np.zeros((3, 3), dtype=complex)
        branch[0, 0] = branch[1, 1] = added[0]
        branch[0, 1] = branch[1, 0] = -added[0]
        solved = np.linalg.inv(base + branch)
        found = changed.impedance[0][np.ix_(picked, picked)]
        self.assertTrue(np.allclose(found, solved))
        self.assertTrue(np.allclose(changed.source[0, picked], solved @ drive))

    def test_inductor_change_is_zero_without_a_draw(self):
        self.assertTrue(np.allclose(model.inductor_change(4.5e-9, 2.4e9, 10, 0.0, 2.4e9), 0))
        grown = model.inductor_change(4.5e-9, 2.4e9, 10, 0.01, 2.4e9)
        self.assertTrue(np.all(np.imag(grown) > 0))


if __name__ == "__main__":
    unittest.main()


class Charges(unittest.TestCase):
    def test_known_charge_series(self):
        voltage = np.linspace(-0.45, 0.45, 901)
        known = (0.0, 400e-15, 200e-15, -100e-15, 50e-15)
        charge = sum(c * voltage ** k for k, c in enumerate(known))
        fit = model.fit_charge(voltage, charge, 0.3)
        for found, expected in zip(fit.gate[1:], known[1:]):
            self.assertAlmostEqual(found, expected, delta=1e-3 * abs(expected))
        self.assertAlmostEqual(fit.gm, known[1], delta=1e-3 * known[1])

    def test_varactor_on_lo2x_makes_the_ninth_six_line(self):
        # q = c2 v^2 on lo2x: a 4.8 GHz wave of peak V draws j 2w c2 V^2 / 2 at 9.6 GHz, and the
        # product of that line with the 4.8 GHz one moves the 4.8 GHz line by under 1%
        c2 = 200e-15
        charge = model.PowerSeries((0.0, 100e-15, c2, 0.0, 0.0), (0.0,) * 5, 100e-15, 0.0, 0.3, 0.0)
        pair = series(0.0, 1e-3, 5e-3)
        plain = model.balance(network_of(), 0.2, ZERO, pair)
        loaded = model.balance(network_of(), 0.2, ZERO, pair, {"lo2x": charge})
        swing = plain.lo2x[1]
        self.assertAlmostEqual(loaded.lo2x[1], swing, delta=0.01 * swing)
        self.assertAlmostEqual(loaded.lo2x[3], 20 * 2 * np.pi * 9.6e9 * c2 * swing ** 2 / 2, delta=0.02 * loaded.lo2x[3])

    def test_garbage_fails(self):
        voltage = np.linspace(-0.45, 0.45, 901)
        for name, (v, q, swing) in {"falling": (voltage[::-1], voltage, 0.3), "outside": (voltage, voltage, 0.5),
                                    "negative capacitance": (voltage, -voltage, 0.3),
                                    "nan": (voltage, np.full(901, np.nan), 0.3)}.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.fit_charge(v, q, swing)


class Saved(unittest.TestCase):
    def test_save_and_load_give_the_same_prediction(self):
        import tempfile
        from pathlib import Path
        fitted = model.Fitted(network_of(ratio=1.03), 0.2, ZERO, series(0.0, 1e-3, 5e-3, 1e-2, 2e-2), {})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.json"
            model.save(path, fitted, corner="slow")
            loaded, notes = model.load(path)
            path.write_text("{")
            with self.assertRaises(model.ModelError):
                model.load(path)
        self.assertEqual(notes, {"corner": "slow"})
        self.assertTrue(np.allclose(loaded.predict().phasors, fitted.predict().phasors))

    def test_body_terms_survive_saving(self):
        import tempfile
        from pathlib import Path
        network = network_of()
        index = model.NODES.index
        network.source[0, index("gate")] = 2.75
        network.impedance[1, index("lo_n"), index("lo_n")] = 40.0
        m1 = model.PowerSeries((0.0, 2e-3, 1e-2, 0.0, 0.0), (0.0,) * 5, 2e-3, 0.0, 0.23, 0.0,
                               (0.0, -2.5e-3, -8e-3, 0.0, 0.0), -2e-4, 0.32)
        fitted = model.Fitted(network, 0.2, m1, ZERO, {})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.json"
            model.save(path, fitted)
            loaded, _ = model.load(path)
        self.assertEqual(loaded.m1, m1)
        plain = model.Fitted(network, 0.2, model.PowerSeries(m1.gate, m1.drain, m1.gm, m1.gds, 0.23, 0.0), ZERO, {})
        self.assertGreater(abs(loaded.predict().amplitude("lo_n", 2) / plain.predict().amplitude("lo_n", 2) - 1), 0.1)
