"""The calibration logic in ngspice through d_cosim, against its own schedule."""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from aegle import cosim

PERIOD = 62.5e-9
FIRST_EDGE = 10e-9          # clk's first rising edge starts here, 1 ns long
START = 500e-9              # cal_start's rising edge
VDD_DIG = 1.2
PRESET_B, PRESET_D = 50, 42

# Rising clk edges from the first one after cal_start to cal_done, with TOP_BIT 0 and dec held high:
# 3 through the synchroniser, then each search's waits and its latch and apply cycles. The codes sit
# at their presets from reset, so no vcb trial moves the DAC.
#   vcb, first order:  POWER_WAIT 3 + DETECT_WAIT 2 + 1 + 1 = 7
#   vcb, second order: DETECT_WAIT 2 with no move + DETECT_WAIT 2 + 1 + 1 = 6
#   vcd, first order:  4 for 42 to 58, 5 for 58 to 26, + 1 + 1 = 11
#   vcd, second order: 1 with no move, 5 for 26 to 58, + 1 + 1 = 8
EDGES_TO_DONE = 3 + 7 + 6 + 11 + 8
CHORD = 16


def code(columns, names, at):
    value = 0
    for bit, name in enumerate(names):
        value |= int(columns[name](at) > VDD_DIG / 2) << bit
    return value


class Cosim(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="aegle_cosim_"))
        vvp = cosim.build(cls.folder, {"PRESET_B": PRESET_B, "PRESET_D": PRESET_D, "TOP_BIT_B": 0, "TOP_BIT_D": 0})
        cls.outputs = {
            "select_b": [f"sb{i}" for i in range(17)], "tap_b": [f"tb{i}" for i in range(9)],
            "select_d": [f"sd{i}" for i in range(17)], "tap_d": [f"td{i}" for i in range(9)],
            "code_b": [f"cb{i}" for i in range(7)], "code_d": [f"cd{i}" for i in range(7)],
            "det_en": "det_en", "sel_p": "sel_p", "sel_n": "sel_n", "sel_x": "sel_x", "sample": "sample",
            "latch": "latch", "cal_done": "cal_done", "pin_en": "pin_en",
        }
        nodes = [node for value in cls.outputs.values() for node in (value if isinstance(value, list) else [value])]
        cls.nodes = nodes
        data = cls.folder / "waves.txt"
        deck = [
            "calibration logic through d_cosim",
            f".param vdd_dig={VDD_DIG}",
            f"vclk clk_source 0 pulse(0 {{vdd_dig}} {FIRST_EDGE} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})",
            "rclk clk_source clk 50",
            "vrst rst_n 0 pwl(0 0 200n 0 201n {vdd_dig})",
            "ven cal_en 0 {vdd_dig}",
            f"vstart cal_start 0 pwl(0 0 {START} 0 {START + 1e-9} {{vdd_dig}})",
            "vdec dec 0 {vdd_dig}",
        ]
        deck += [f"c{node} {node} 0 5f" for node in nodes]
        deck += cosim.lines(vvp.name, {signal: signal for signal in cosim.INPUTS}, cls.outputs)
        deck += [
            ".control",
            "tran 0.1n 4u",
            f"wrdata {data} " + " ".join(f"v({node})" for node in nodes),
            "quit",
            ".endc",
            ".end",
        ]
        (cls.folder / "deck.cir").write_text("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=cls.folder, capture_output=True, text=True,
                             timeout=300)
        cls.log = run.stdout + run.stderr
        if run.returncode != 0 or not data.exists() or cosim.failed(cls.log):
            raise AssertionError(f"ngspice failed:\n{cls.log[-2000:]}")
        table = np.loadtxt(data)
        time = table[:, 0]
        cls.time = time
        cls.waves = {node: table[:, 2 * i + 1] for i, node in enumerate(nodes)}
        cls.columns = {node: (lambda at, wave=cls.waves[node]: np.interp(at, time, wave)) for node in nodes}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def rise(self, node, after=0.0):
        wave, time = self.waves[node], self.time
        high = wave > VDD_DIG / 2
        edges = np.nonzero(~high[:-1] & high[1:] & (time[1:] > after))[0]
        self.assertTrue(len(edges), f"{node} never rises")
        i = edges[0]
        return time[i] + (VDD_DIG / 2 - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])

    def test_done_on_schedule(self):
        first = FIRST_EDGE + PERIOD * np.ceil((START - FIRST_EDGE) / PERIOD)
        expected = first + (EDGES_TO_DONE - 1) * PERIOD
        done = self.rise("cal_done")
        # clk crosses half of vdd_dig 0.5 ns into its edge, then a bridge each way and the logic
        self.assertGreater(done, expected)
        self.assertLess(done, expected + 2e-9, f"cal_done at {done * 1e9:.2f} ns, schedule {expected * 1e9:.2f} ns")

    def test_codes_move(self):
        mid = self.columns
        self.assertEqual(code(mid, self.outputs["code_b"], START), PRESET_B)
        self.assertEqual(code(mid, self.outputs["code_d"], START), PRESET_D)
        samples = np.arange(START, 4e-6, PERIOD / 4)
        visited = {code(mid, self.outputs["code_d"], at) for at in samples}
        self.assertTrue({PRESET_D + CHORD, PRESET_D - CHORD} <= visited, visited)

        # dec high keeps the bit in the first order and clears it in the second: the mean is the preset
        end = 3.9e-6
        self.assertEqual(code(mid, self.outputs["code_b"], end), PRESET_B)
        self.assertEqual(code(mid, self.outputs["code_d"], end), PRESET_D)

    def test_selects(self):
        # each DAC's one-hot selects: the two nodes of the code's segment, and its tap, counted down on odd segments
        end = 3.9e-6
        for bank, value in (("b", PRESET_B), ("d", PRESET_D)):
            segment, step = divmod(value, 8)
            coarse = [i for i, node in enumerate(self.outputs[f"select_{bank}"]) if self.columns[node](end) > VDD_DIG / 2]
            fine = [i for i, node in enumerate(self.outputs[f"tap_{bank}"]) if self.columns[node](end) > VDD_DIG / 2]
            self.assertEqual(coarse, [segment, segment + 1])
            self.assertEqual(fine, [8 - step if segment % 2 else step])

    def test_controls(self):
        latches = 0
        after = 0.0
        while True:
            try:
                after = self.rise("latch", after) + 1e-9
            except AssertionError:
                break
            latches += 1
        self.assertEqual(latches, 4)
        self.assertLess(self.rise("det_en"), self.rise("latch"))
        self.assertLess(self.columns["det_en"](3.9e-6), VDD_DIG / 2)
        self.assertLess(self.columns["pin_en"](3.9e-6), VDD_DIG / 2)
        self.assertGreater(self.columns["cal_done"](3.9e-6), VDD_DIG / 2)


class Lines(unittest.TestCase):

    def test_path_in_lower_case(self):
        with self.assertRaises(cosim.CosimError):
            cosim.lines("/tmp/Run/x.vvp", {signal: signal for signal in cosim.INPUTS}, {})

    def test_missing_input(self):
        with self.assertRaises(cosim.CosimError):
            cosim.lines("x.vvp", {"clk": "clk"}, {})

    def test_bus_width(self):
        inputs = {signal: signal for signal in cosim.INPUTS}
        with self.assertRaises(cosim.CosimError):
            cosim.lines("x.vvp", inputs, {"code_b": ["a", "b"]})

    def test_node_order(self):
        inputs = {signal: signal for signal in cosim.INPUTS}
        text = cosim.lines("x.vvp", inputs, {"pin_en": "pin"}, name="u")
        instance = next(line for line in text if line.startswith("au "))
        inputs, nodes = (group.split() for group in re.findall(r"\[([^]]*)\]", instance))
        self.assertEqual(inputs, ["u_dec", "u_cal_start", "u_cal_en", "u_rst_n", "u_clk"])
        self.assertEqual(nodes[0], "u_latch")
        self.assertEqual(nodes[31], "u_select_b_0")
        self.assertEqual(nodes[32], "u_pin_en")
        self.assertEqual(nodes[59], "u_select_d_0")
        self.assertEqual(nodes[60], "u_code_d_6")
        self.assertEqual(nodes[73], "u_code_b_0")


if __name__ == "__main__":
    unittest.main()
