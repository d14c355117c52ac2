# ------------------------------------------------------------------------------------------
# test_conversion.py : one conversion from a synthetic channel waveform
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from meas import conversion
from meas.wavefile import MeasureError
from tests import synthetic

ROOT = Path(__file__).resolve().parent.parent
RELEASE = 2e-6
PERIOD = synthetic.PERIOD


class Analyse(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "channel.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, **options):
        columns, ideal = synthetic.conversions([None], first_release=RELEASE, **options)
        synthetic.write(self.path, columns)
        return columns, ideal

    def post(self):
        return subprocess.run([sys.executable, str(ROOT / "meas/channel_post.py")], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": self.folder.name})

    def test_known_gain_every_setting(self):
        for csel in range(4):
            self.write(csel=csel, gain=0.98)
            result = conversion.analyse(self.path)
            self.assertAlmostEqual(result.gain, 0.98, delta=0.002)
            self.assertAlmostEqual(result.capacitance, 0.25e-12 * 2 ** csel)

    def test_half_gain_seen(self):
        self.write(gain=0.5)
        self.assertAlmostEqual(conversion.analyse(self.path).gain, 0.5, delta=0.002)

    def test_instants_levels_and_current(self):
        _, ideal = self.write(bow=0.006)
        result = conversion.analyse(self.path)
        self.assertAlmostEqual(result.release, RELEASE, delta=5e-9)
        self.assertAlmostEqual(result.reset_sample, RELEASE + 3 * PERIOD, delta=5e-9)
        self.assertAlmostEqual(result.end_sample, RELEASE + 100 * PERIOD, delta=5e-9)
        self.assertAlmostEqual(result.reset_level - result.end_level, ideal, delta=1e-6)
        self.assertAlmostEqual(result.inl_pct, 100 * 0.006 * 2 / 3 / 1.2, delta=0.01)
        self.assertAlmostEqual(result.i_avdd_ua, 40.0, delta=0.01)
        self.assertAlmostEqual(result.debias_mv, 0.5, delta=0.01)
        self.assertLess(result.slope, 0)

    def test_swapped_held_fails(self):
        self.write(swap_held=True)
        with self.assertRaises(MeasureError):
            conversion.analyse(self.path)

    def test_truncated_run_fails(self):
        self.write()
        lines = self.path.read_text().splitlines()
        self.path.write_text("\n".join(lines[:2200]) + "\n")
        with self.assertRaises(MeasureError):
            conversion.analyse(self.path)

    def test_garbled_file_fails_in_post(self):
        self.write()
        lines = self.path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "#", 1)
        self.path.write_text("\n".join(lines) + "\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("gain =", result.stdout)

    def test_post_prints_figures(self):
        self.write(gain=1.01)
        result = self.post()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["gain"]), 1.01, delta=0.002)
        self.assertEqual(float(figures["overlap_ns"]), 0.0)
        self.assertAlmostEqual(float(figures["top_min_v"]), 1.6, delta=1e-6)
        self.assertAlmostEqual(float(figures["top_max_v"]), 1.7, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
