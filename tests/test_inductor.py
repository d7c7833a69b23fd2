import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DECK = """* inductor draws
.include {model}
.option seed={seed}
iprobe_a 0 a ac 1
iprobe_b 0 b ac 1
xa a 0 aegle_inductor l=4.5n f=2.4g sigma={sigma}
xb b 0 aegle_inductor l=4.5n f=2.4g sigma={sigma}
.control
ac lin 1 2.4g 2.4g
let la = imag(v(a)) / (2 * pi * 2.4e9)
let lb = imag(v(b)) / (2 * pi * 2.4e9)
let ra = real(v(a))
print la lb ra
.endc
.end
"""


def inductances(seed, sigma):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "draws.sp"
        deck.write_text(DECK.format(model=ROOT / "circuit" / "aegle_inductor.sp", seed=seed, sigma=sigma))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"(?m)^(la|lb|ra) = (\S+)", done.stdout))
    if done.returncode or len(values) != 3:
        raise RuntimeError(f"ngspice run of the inductor model failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return float(values["la"]), float(values["lb"]), float(values["ra"])


class InductorModel(unittest.TestCase):
    def test_series_loss_gives_q_of_10(self):
        inductance, _, resistance = inductances(seed=1, sigma=0)
        self.assertAlmostEqual(2 * 3.141592653589793 * 2.4e9 * inductance / resistance, 10, places=6)

    def test_nominal_run_draws_nothing(self):
        first, second, _ = inductances(seed=3, sigma=0)
        self.assertEqual(first, 4.5e-9)
        self.assertEqual(second, 4.5e-9)

    def test_two_instances_draw_apart(self):
        first, second, _ = inductances(seed=3, sigma=0.001)
        self.assertNotEqual(first, second)
        for value in (first, second):
            self.assertLess(abs(value / 4.5e-9 - 1), 0.005)

    def test_draws_follow_the_seed(self):
        self.assertEqual(inductances(seed=5, sigma=0.001), inductances(seed=5, sigma=0.001))
        self.assertNotEqual(inductances(seed=5, sigma=0.001)[0], inductances(seed=6, sigma=0.001)[0])

    def test_spread_is_one_tenth_percent(self):
        draws = [inductances(seed=seed, sigma=0.001)[0] / 4.5e-9 - 1 for seed in range(1, 41)]
        spread = (sum(value * value for value in draws) / len(draws)) ** 0.5
        self.assertGreater(spread, 0.0006)
        self.assertLess(spread, 0.0015)
