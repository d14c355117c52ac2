# ------------------------------------------------------------------------------------------
# test_model_bench.py : the model bench's deck assembly
# ------------------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from meas import model_bench


class Assemble(unittest.TestCase):
    def deck(self, folder, text):
        root = Path(folder)
        (root / "benches").mkdir()
        (root / "benches" / "t.sp").write_text(text)
        header = root / "header.spice"
        header.write_text("* corner\n.param vdd=3.3\n.param csel=0\n")
        return root, header

    def test_overrides_come_last_and_params_first(self):
        with tempfile.TemporaryDirectory() as folder:
            root, header = self.deck(folder, "title\n.param conversions=2\n.param csel=3\n.tran 1n 1u\n.end\n")
            with mock.patch.object(model_bench, "ROOT", root):
                path = model_bench.assemble("benches/t.sp", folder, header, root / "cells.spice",
                                            params={"v1a": 2.5}, overrides={"conversions": 1})
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], "title")
        self.assertLess(lines.index(".param v1a=2.5"), lines.index(".param conversions=2"))
        self.assertEqual(lines[-2:], [".param conversions=1", ".end"])
        self.assertNotIn(".param csel=3", lines)        # the header's setting holds

    def test_missing_end_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root, header = self.deck(folder, "title\n.param conversions=2\n")
            with mock.patch.object(model_bench, "ROOT", root):
                with self.assertRaises(model_bench.SimulationError):
                    model_bench.assemble("benches/t.sp", folder, header, root / "cells.spice",
                                         overrides={"conversions": 1})


if __name__ == "__main__":
    unittest.main()
