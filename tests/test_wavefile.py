# ------------------------------------------------------------------------------------------
# test_wavefile.py : strict waveform reader
# ------------------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas.wavefile import MeasureError, print_figure, read_table


class ReadTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "w.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_reads_real_and_complex(self):
        self.path.write_text(" time v(out) z z\n 0 1 2 3\n 1 2 4 5\n 2 3 6 7\n")
        table = read_table(self.path, ["time", "v(out)", "z"])
        np.testing.assert_array_equal(table["v(out)"], [1, 2, 3])
        self.assertEqual(table["z"][1], 4 + 5j)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time"])

    def test_truncated_row(self):
        self.path.write_text(" time a\n 0 1\n 1 2\n 2\n")
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time", "a"])

    def test_garbled_number(self):
        self.path.write_text(" time a\n 0 1\n 1 x2\n 2 3\n")
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time", "a"])

    def test_not_finite(self):
        self.path.write_text(" time a\n 0 1\n 1 nan\n 2 3\n")
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time", "a"])

    def test_missing_column(self):
        self.path.write_text(" time a\n 0 1\n 1 2\n 2 3\n")
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time", "b"])

    def test_too_few_rows(self):
        self.path.write_text(" time a\n 0 1\n")
        with self.assertRaises(MeasureError):
            read_table(self.path, ["time", "a"])

    def test_print_refuses_nan(self):
        with self.assertRaises(MeasureError):
            print_figure("x", float("nan"))


if __name__ == "__main__":
    unittest.main()
