# ------------------------------------------------------------------------------------------
# test_values.py : reader of signoff's values.csv
# ------------------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

from meas import values


class Lines(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "values.csv"

    def tearDown(self):
        self.folder.cleanup()

    def test_lines_in_order(self):
        self.path.write_text("row,where,value,unit,netlist\ninl,tt csel=0.0,0.2,% FS,schematic\n"
                             "gain,ff_hot csel=3.0,1.09,,schematic\n")
        read = list(values.lines(self.path))
        self.assertEqual([line[1:] for line in read],
                         [("inl", "tt csel=0.0", "0.2", "% FS"), ("gain", "ff_hot csel=3.0", "1.09", "")])
        self.assertTrue(read[1][0].endswith("values.csv:3"))

    def test_missing_header_short_line_fail(self):
        for text in ["", "row,where,value\ninl,tt,1\n", "row,where,value,unit,netlist\ninl,tt,1\n",
                     "row,where,value,unit,netlist\n,tt,1,,schematic\n"]:
            self.path.write_text(text)
            with self.assertRaises(values.ValuesError):
                list(values.lines(self.path))
        with self.assertRaises(values.ValuesError):
            list(values.lines(self.path.parent / "none.csv"))


if __name__ == "__main__":
    unittest.main()
