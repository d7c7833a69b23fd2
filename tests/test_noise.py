import importlib.util
import math
import os
import tempfile
import unittest

from aegle.bench import BenchError
from aegle.noise import (
    DOUBLER_RISE_DB, NoiseError, input_phase_noise_at_floor_dbc, phase_noise_floor_dbc, read_noise, share_pct,
)
from tests.support import ROOT

# a made noise plot: one MOS device with two sources, a resistor, and a one-source device
NAMES = ["frequency", "inoise_spectrum", "onoise_n.xm.nmos", "onoise_n.xm.nmos_idid", "onoise_n.xm.nmos_flicker",
         "onoise_r.xr.r1_body thermal noise", "onoise_r.xr.r1", "onoise_rl", "onoise_spectrum"]


def densities(mos, resistor, load):
    return [1e-6, mos, mos, 0.0, resistor, resistor, load, math.sqrt(mos ** 2 + resistor ** 2 + load ** 2)]


POINTS = [[4.7e9, *densities(3e-9, 4e-9, 0.0)], [4.8e9, *densities(3e-9, 0.0, 4e-9)]]


def listing(names=NAMES, points=POINTS, plotname="Noise Spectral Density Curves"):
    lines = ["Title: * made for this test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]!r}")
        lines += [f"\t{value!r}" if isinstance(value, float) else f"\t{value}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


class PhaseNoiseFloor(unittest.TestCase):
    def test_known_floor(self):
        # 1e-17 V^2/Hz on a 100 mV carrier: (S_v / 2) / (A^2 / 2) = 1e-15
        self.assertAlmostEqual(phase_noise_floor_dbc(1e-17, 0.1), -150.0, places=9)

    def test_floor_follows_carrier_power(self):
        self.assertAlmostEqual(phase_noise_floor_dbc(1e-17, 0.2) - phase_noise_floor_dbc(1e-17, 0.1),
                               -20 * math.log10(2), places=9)

    def test_bad_inputs_fail(self):
        for density, amplitude in ((-1e-17, 0.1), (0.0, 0.1), (1e-17, 0.0), (1e-17, -0.1),
                                   (math.nan, 0.1), (1e-17, math.inf), ("x", 0.1), (None, 0.1)):
            with self.assertRaises(NoiseError, msg=(density, amplitude)):
                phase_noise_floor_dbc(density, amplitude)


class DoublerRise(unittest.TestCase):
    def test_rise_is_twice_the_phase(self):
        # doubling the phase quadruples its power
        self.assertAlmostEqual(DOUBLER_RISE_DB, 10 * math.log10(2 ** 2), places=12)
        self.assertAlmostEqual(DOUBLER_RISE_DB, 6.0206, places=4)

    def test_input_at_floor(self):
        self.assertAlmostEqual(input_phase_noise_at_floor_dbc(-150.0), -156.0206, places=4)
        self.assertAlmostEqual(input_phase_noise_at_floor_dbc(-150.0) + DOUBLER_RISE_DB, -150.0, places=12)

    def test_not_finite_fails(self):
        with self.assertRaises(NoiseError):
            input_phase_noise_at_floor_dbc(math.nan)


class NoiseListing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "noise.raw")

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)
        return read_noise(self.path)

    def test_values_and_devices(self):
        plot = self.read(listing())
        self.assertAlmostEqual(plot.at("onoise_spectrum", 4.8e9), 5e-9, places=20)
        self.assertEqual(sorted(plot.devices()), ["n.xm.nmos", "r.xr.r1", "rl"])
        self.assertAlmostEqual(share_pct(plot, ["n.xm.nmos"], 4.8e9), 36.0, places=9)
        self.assertAlmostEqual(share_pct(plot, ["rl"], 4.8e9), 64.0, places=9)
        self.assertAlmostEqual(share_pct(plot, ["r.xr.r1"], 4.7e9), 64.0, places=9)

    def test_frequency_off_the_grid_fails(self):
        with self.assertRaises(NoiseError):
            self.read(listing()).at("onoise_spectrum", 4.75e9)

    def test_missing_total_fails(self):
        names = NAMES[:-1]
        plot = self.read(listing(names, [values[:-1] for values in POINTS]))
        with self.assertRaisesRegex(NoiseError, "onoise_spectrum"):
            plot.at("onoise_spectrum", 4.8e9)
        with self.assertRaisesRegex(NoiseError, "onoise_spectrum"):
            plot.devices()

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(NoiseError, "xq"):
            share_pct(self.read(listing()), ["n.xq.nmos"], 4.8e9)

    def test_devices_that_do_not_add_up_fail(self):
        points = [values[:-1] + [2 * values[-1]] for values in POINTS]
        with self.assertRaisesRegex(NoiseError, "add up"):
            self.read(listing(points=points)).devices()

    def test_garbled_value_fails(self):
        points = [POINTS[0], POINTS[1][:3] + ["3.0e-9x"] + POINTS[1][4:]]
        with self.assertRaisesRegex(NoiseError, "garbled value"):
            self.read(listing(points=points))

    def test_negative_density_fails(self):
        points = [POINTS[0], POINTS[1][:-1] + [-5e-9]]
        with self.assertRaisesRegex(NoiseError, "negative"):
            self.read(listing(points=points))

    def test_cut_short_fails(self):
        text = listing()
        with self.assertRaisesRegex(NoiseError, "value lines"):
            self.read(text[:text.rindex("\t")])

    def test_other_plot_fails(self):
        with self.assertRaisesRegex(NoiseError, "not a noise plot"):
            self.read(listing(plotname="AC Analysis"))

    def test_empty_or_absent_fails(self):
        with self.assertRaises(NoiseError):
            self.read("")
        with self.assertRaises(NoiseError):
            read_noise(os.path.join(self.folder.name, "absent.raw"))


def noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FLAT = """* flat core
.subckt aegle_core vss rf_in gm gate vgb vgd lo_p lo_n lo2x
X2 lo_p gate lo_n vss sg13_lv_nmos w=5u l=0.13u
X3 xdoubler_gate_p vgd vss rppd l=38.5u w=0.5u b=0
X8 lo2x xdoubler_gate_n vss vss sg13_lv_nmos w=4.375u l=0.13u
X17 vss xdoubler_gate_p lo2x vss sg13_lv_nmos w=4.375u l=0.13u
X38 lo2x vss cap_cmim l=6.2u w=6.2u
Cw11 lo2x vss 1.3e-14
.ends aegle_core
"""

SCHEMATIC = """* cells
.subckt aegle_doubler vss vgd lo_p lo_n lo2x
xccp lo_p gate_p cap_cmim w=20u l=20u
xm2a lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3a lo2x gate_n vss vss sg13_lv_nmos w=8.75u
+ l=0.13u ng=2
xcm lo2x vss cap_cmim w=6.2u l=6.2u
.ends aegle_doubler
.subckt aegle_core vss rf_in gm gate vgb vgd lo_p lo_n lo2x
xdoubler vss vgd lo_p lo_n lo2x aegle_doubler
.ends aegle_core
"""


class CoreDevices(unittest.TestCase):
    def setUp(self):
        self.core_devices = noise_bench().core_devices

    def test_extracted_core(self):
        self.assertEqual(self.core_devices(FLAT), (["x8", "x17"], ["x38"]))

    def test_schematic(self):
        self.assertEqual(self.core_devices(SCHEMATIC), (["xdoubler.xm2a", "xdoubler.xm3a"], ["xdoubler.xcm"]))

    def test_no_core_fails(self):
        with self.assertRaises(BenchError):
            self.core_devices("* nothing\n")


if __name__ == "__main__":
    unittest.main()
