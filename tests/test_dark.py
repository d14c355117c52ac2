# ------------------------------------------------------------------------------------------
# test_dark.py : dark pedestal from synthetic waveforms
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tests import synthetic

ROOT = Path(__file__).resolve().parent.parent


class Pedestal(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "dark.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, difference, **options):
        columns, _ = synthetic.conversions([difference], **options)
        columns["i(vmeas)"] = 0.0 * columns["i(vmeas)"]
        synthetic.write(self.path, columns)

    def post(self):
        return subprocess.run([sys.executable, str(ROOT / "meas/dark_post.py")], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": self.folder.name})

    def figures(self):
        result = self.post()
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    def test_known_pedestal(self):
        self.write(0.006)
        figures = self.figures()
        self.assertAlmostEqual(figures["pedestal_pct"], 0.5, delta=0.001)
        self.assertEqual(figures["dark_charge_fc"], 0.0)

    def test_known_pedestal_at_tint_3(self):
        self.write(-0.03, tint=3)
        self.assertAlmostEqual(self.figures()["pedestal_pct"], -2.5, delta=0.001)

    def test_sign_kept(self):
        self.write(-0.0018)
        self.assertAlmostEqual(self.figures()["pedestal_pct"], -0.15, delta=0.001)

    def test_swapped_reads_fail(self):
        self.write(0.006, swap_held=True)
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pedestal_pct =", result.stdout)

    def test_missing_file_fails(self):
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such waveform file", result.stderr)

    def test_garbled_file_fails(self):
        self.write(0.006)
        lines = self.path.read_text().splitlines()
        lines[700] = lines[700].replace("e", "#", 1)
        self.path.write_text("\n".join(lines) + "\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pedestal_pct =", result.stdout)


if __name__ == "__main__":
    unittest.main()
