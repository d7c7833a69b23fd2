"""The raw file reader: real ngspice files, generated files and faults."""

import os
import tempfile
import unittest

import numpy as np

from aegle.raw import RawData, RawFileError, read_raw
from tests.support import case


class NgspiceFiles(unittest.TestCase):
    """Files that ngspice 45 wrote from tests/cases/ngspice_lo.cir."""

    def test_last_plot_is_ac(self):
        data = read_raw(case("ngspice_lo.raw"))
        self.assertIsInstance(data, RawData)
        self.assertEqual(data.plotname, "AC Analysis")
        self.assertEqual(list(data), ["frequency", "v(mid)", "i(vvdd)"])
        np.testing.assert_array_equal(data["frequency"], [1e6, 2e6, 3e6, 4e6, 5e6])
        self.assertEqual(data["frequency"].dtype, np.float64)
        self.assertEqual(data["v(mid)"].dtype, np.complex128)
        np.testing.assert_allclose(data["v(mid)"], 0.5, rtol=1e-12)
        np.testing.assert_allclose(data["i(vvdd)"], -1 / 900, rtol=1e-12)

    def test_transient_by_name(self):
        data = read_raw(case("ngspice_lo.raw"), plot="transient analysis")
        self.assertEqual(data.plotname, "Transient Analysis")
        self.assertEqual(list(data), ["time", "v(lo_p)", "v(lo_n)", "v(mid)", "v(vdd)", "i(vvdd)"])
        time = data["time"]
        self.assertEqual(time[0], 0.0)
        self.assertAlmostEqual(time[-1], 60e-9, delta=1e-18)
        self.assertTrue(np.all(np.diff(time) > 0))
        for name in data:
            self.assertEqual(data[name].shape, time.shape)
        np.testing.assert_allclose(data["v(mid)"], (data["v(lo_p)"] + data["v(lo_n)"]) / 2, atol=1e-12)
        # The supply source delivers 1 mA, and ngspice gives its current as negative.
        np.testing.assert_allclose(data["i(vvdd)"], -1e-3, rtol=1e-9)
        np.testing.assert_allclose(data["v(vdd)"], 0.9, rtol=1e-12)
        # The sources' own equations, with ngspice's phase in degrees.
        expected = 0.45 + 0.204 * np.sin(2 * np.pi * 100e6 * time + np.radians(183))
        np.testing.assert_allclose(data["v(lo_p)"], expected, atol=1e-9)

    def test_binary_and_ascii_agree(self):
        for plot in ("Transient Analysis", "AC Analysis"):
            binary = read_raw(case("ngspice_lo.raw"), plot)
            ascii_ = read_raw(case("ngspice_lo_ascii.raw"), plot)
            self.assertEqual(list(binary), list(ascii_))
            for name in binary:
                np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-14, atol=1e-300, err_msg=name)

    def test_names_ignore_case(self):
        data = read_raw(case("ngspice_lo.raw"), "Transient Analysis")
        np.testing.assert_array_equal(data["V(LO_P)"], data["v(lo_p)"])

    def test_missing_vector(self):
        data = read_raw(case("ngspice_lo.raw"), "Transient Analysis")
        with self.assertRaises(RawFileError) as caught:
            data["v(lo2x)"]
        message = str(caught.exception)
        self.assertIn("ngspice_lo.raw", message)
        self.assertIn("v(lo2x)", message)
        self.assertIn("Transient Analysis", message)

    def test_missing_plot(self):
        with self.assertRaises(RawFileError) as caught:
            read_raw(case("ngspice_lo.raw"), "DC transfer characteristic")
        self.assertIn("ngspice_lo.raw", str(caught.exception))
        self.assertIn("no plot named", str(caught.exception))

    def test_ngspice_files_cut_short(self):
        """Real ngspice files cut anywhere in their data must not read."""
        with tempfile.TemporaryDirectory() as directory:
            for name in ("ngspice_lo.raw", "ngspice_lo_ascii.raw"):
                with open(case(name), "rb") as handle:
                    content = handle.read()
                data_start = content.index(b"Binary:\n" if "ascii" not in name else b"Values:\n") + 8
                for cut in (data_start, data_start + 1, (data_start + len(content)) // 2, len(content) - 3):
                    path = os.path.join(directory, f"cut_{cut}_{name}")
                    with open(path, "wb") as handle:
                        handle.write(content[:cut])
                    with self.subTest(name=name, cut=cut), self.assertRaises(RawFileError) as caught:
                        read_raw(path)
                    self.assertIn(path, str(caught.exception))
                    self.assertIn("cut off", str(caught.exception))


class GeneratedFiles(unittest.TestCase):
    """Files that tests/cases/make_cases.py wrote, with three plots each."""

    def test_multi_plot(self):
        for name in ("gen_multi_binary.raw", "gen_multi_ascii.raw"):
            with self.subTest(name=name):
                last = read_raw(case(name))
                self.assertEqual(last.plotname, "Transient Analysis")
                # The third plot, not the first of the same name.
                np.testing.assert_array_equal(last["v(a)"], 1.5 + 0.125 * np.arange(10))
                np.testing.assert_array_equal(last["v(b)"], -1.0 - 0.25 * np.arange(10))
                np.testing.assert_array_equal(last["time"], 1e-10 * np.arange(10))
                same = read_raw(case(name), "Transient Analysis")
                np.testing.assert_array_equal(same["v(a)"], last["v(a)"])
                ac = read_raw(case(name), "AC Analysis")
                np.testing.assert_array_equal(ac["frequency"], 1e6 * np.arange(1, 6))
                np.testing.assert_array_equal(ac["v(out)"], 0.5 - 0.25j * np.arange(5))
                np.testing.assert_array_equal(ac["i(vvdd)"], -0.001 + 0.0005j * np.arange(5))


class Faults(unittest.TestCase):
    """Each bad_ file must raise RawFileError that names the file and the fault."""

    FAULTS = {
        "bad_truncated_binary.raw": "7 whole points of the 10",
        "bad_truncated_ascii.raw": "ends before point 7 of the 10",
        "bad_cut_row_binary.raw": "the last point is cut off",
        "bad_cut_row_ascii.raw": "in the middle of a line",
        "bad_garbled_binary.raw": "'No. Points:' in plot 1 is '1O'",
        "bad_garbled_ascii.raw": "garbled header line",
        "bad_no_variables_binary.raw": "no 'Variables:' section",
        "bad_no_variables_ascii.raw": "no 'Variables:' section",
        "bad_flags_binary.raw": "unknown flag(s) ['forward']",
        "bad_non_numeric_ascii.raw": "non-numeric value",
        "bad_nan_ascii.raw": "non-finite value",
        "bad_index_ascii.raw": "expected the index 5",
        "bad_extra_binary.raw": "unexpected content after the data of plot 1",
        "bad_empty.raw": "the file is empty",
    }

    def test_every_bad_file_is_listed(self):
        on_disk = {name for name in os.listdir(case("")) if name.startswith("bad_")}
        self.assertEqual(on_disk, set(self.FAULTS))

    def test_faults(self):
        for name, fault in self.FAULTS.items():
            with self.subTest(name=name), self.assertRaises(RawFileError) as caught:
                read_raw(case(name))
            self.assertIn(case(name), str(caught.exception))
            self.assertIn(fault, str(caught.exception))

    def test_no_file(self):
        with self.assertRaises(RawFileError) as caught:
            read_raw(case("no_such_file.raw"))
        self.assertIn("no_such_file.raw", str(caught.exception))


class MadeFaults(unittest.TestCase):
    """Faults built here in a temporary directory from a good header."""

    HEADER = (
        "Title: test\nPlotname: Transient Analysis\nFlags: {flags}\n"
        "No. Variables: 2\nNo. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
    )

    def read(self, content: bytes):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "made.raw")
            with open(path, "wb") as handle:
                handle.write(content)
            return read_raw(path)

    def fails(self, content: bytes, fault: str):
        with self.assertRaises(RawFileError) as caught:
            self.read(content)
        self.assertIn("made.raw", str(caught.exception))
        self.assertIn(fault, str(caught.exception))

    def header(self, flags="real", points=2) -> bytes:
        return self.HEADER.format(flags=flags, points=points).encode()

    def test_good(self):
        data = self.read(self.header() + b"Binary:\n" + np.array([0, 1, 1e-9, 2], "<f8").tobytes())
        np.testing.assert_array_equal(data["v(a)"], [1, 2])
        data = self.read(self.header() + b"Values:\n0\t\t0\n\t1\n1\t\t1e-9\n\t2\n")
        np.testing.assert_array_equal(data["v(a)"], [1, 2])

    def test_binary_not_finite(self):
        self.fails(self.header() + b"Binary:\n" + np.array([0, 1, 1e-9, np.nan], "<f8").tobytes(),
                   "non-finite value at point 1, variable 1")

    def test_ascii_overflow(self):
        self.fails(self.header() + b"Values:\n 0\t0\n\t1\n\n 1\t1e-9\n\t1e999\n\n", "non-finite value")

    def test_real_value_in_complex_plot(self):
        self.fails(self.header("complex") + b"Values:\n 0\t0,0\n\t1\n\n 1\t1,0\n\t2,0\n\n", "real,imaginary pair")

    def test_complex_frequency(self):
        text = self.header("complex").replace(b"time\ttime", b"frequency\tfrequency")
        values = np.array([1, 0, 1, 0, 2, 0.5, 2, 0], "<f8").tobytes()
        self.fails(text + b"Binary:\n" + values, "non-zero imaginary part")

    def test_zero_points(self):
        self.fails(self.header(points=0) + b"Binary:\n", "not a whole number of at least 1")

    def test_no_flags(self):
        self.fails(self.header().replace(b"Flags: real\n", b""), "Variables:' comes before")

    def test_two_kinds(self):
        self.fails(self.header("real complex") + b"Binary:\n", "exactly one of real or complex")

    def test_second_header_line(self):
        self.fails(self.header().replace(b"Flags: real\n", b"Flags: real\nFlags: real\n"), "a second 'Flags:' line")

    def test_short_variable_list(self):
        self.fails(self.header().replace(b"\t1\tv(a)\tvoltage\n", b"") + b"Binary:\n", "variable 1 of plot 1")

    def test_shorter_vector(self):
        self.fails(self.header().replace(b"v(a)\tvoltage", b"v(a)\tvoltage dims=1") + b"Binary:\n",
                   "shorter than the plot")

    def test_header_cut_off(self):
        self.fails(self.header()[:-5], "cut off")

    def test_no_data_section(self):
        self.fails(self.header(), "cut off: the file ends before the header of plot 1")

    def test_header_lines_that_ngspice_writes(self):
        text = (b"Title: t\nDate: today\nCommand: ngspice-45\nPlotname: p\nFlags: real\nNo. Variables: 2\n"
                b"No. Points: 2      \nDimensions: 2\nOption: x = 1\nVariables:\n\t0\ttime\ttime\n"
                b"\t1\tv(a)\tvoltage grid=3\nValues:\n 0\t0\n\t1\n\n 1\t1e-9\n\t2\n\n")
        np.testing.assert_array_equal(self.read(text)["v(a)"], [1, 2])


if __name__ == "__main__":
    unittest.main()
