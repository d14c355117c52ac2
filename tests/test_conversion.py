# ------------------------------------------------------------------------------------------
# test_conversion.py : one conversion from a synthetic channel waveform
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import conversion
from meas.wavefile import MeasureError

ROOT = Path(__file__).resolve().parent.parent
AVDD, DVDD = 3.3, 1.2


def step(time, at, high, rising=True, edge=2e-9):
    share = np.clip((time - at) / edge, 0, 1)
    return high * (share if rising else 1 - share)


def synthetic(csel=0, gain=1.0, bow=0.0, swap_held=False):
    """A channel waveform with a known gain and bow; release at 2 us, samples at +0.3 and +10 us."""
    release, reset_sample, end_sample = 2e-6, 2.3e-6, 12e-6
    time = np.unique(np.concatenate([np.linspace(0, 20e-6, 4001), np.linspace(release, release + 200e-9, 101)]))
    cf = 0.25e-12 * 2 ** csel
    current = 1.2 * cf / 10e-6
    x = np.clip((time - release) / (end_sample - release), 0, 1)
    out = 2.6 - 1.2 * x + 4 * bow * x * (1 - x)
    sampled_difference = gain * current * (end_sample - reset_sample) / cf
    reset_read, end_read = 14e-6, 16e-6
    if swap_held:
        reset_read, end_read = end_read, reset_read
    vout = np.where(time < 15e-6, 2.6, 2.6 - sampled_difference)
    rst = AVDD - step(time, release, AVDD) + step(time, 12.2e-6, AVDD)
    top_r = AVDD - step(time, reset_sample, AVDD) + step(time, 13e-6, AVDD)
    top_e = AVDD - step(time, end_sample, AVDD)
    held0 = step(time, reset_read, DVDD) - step(time, reset_read + 0.9e-6, DVDD)
    held1 = step(time, end_read, DVDD) - step(time, end_read + 0.9e-6, DVDD)
    columns = [time, out, vout, np.full_like(time, 1.0005), np.full_like(time, 1.0), np.full_like(time, current),
               np.full_like(time, -40e-6), rst, top_r, top_e, held0, held1, np.full_like(time, csel)]
    return columns, sampled_difference


def write(path, columns):
    rows = [" " + " ".join(conversion.COLUMNS)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


class Analyse(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "channel.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_gain_every_setting(self):
        for csel in range(4):
            write(self.path, synthetic(csel=csel, gain=0.98)[0])
            result = conversion.analyse(self.path)
            self.assertAlmostEqual(result.gain, 0.98, delta=0.002)
            self.assertAlmostEqual(result.capacitance, 0.25e-12 * 2 ** csel)

    def test_half_gain_seen(self):
        write(self.path, synthetic(gain=0.5)[0])
        self.assertAlmostEqual(conversion.analyse(self.path).gain, 0.5, delta=0.002)

    def test_instants_levels_and_current(self):
        columns, difference = synthetic(bow=0.006)
        write(self.path, columns)
        result = conversion.analyse(self.path)
        self.assertAlmostEqual(result.release, 2e-6, delta=5e-9)
        self.assertAlmostEqual(result.reset_sample, 2.3e-6, delta=5e-9)
        self.assertAlmostEqual(result.end_sample, 12e-6, delta=5e-9)
        self.assertAlmostEqual(result.reset_level - result.end_level, difference, delta=1e-6)
        self.assertAlmostEqual(result.inl_pct, 100 * 0.006 * 2 / 3 / 1.2, delta=0.01)
        self.assertAlmostEqual(result.i_avdd_ua, 40.0, delta=0.01)
        self.assertAlmostEqual(result.debias_mv, 0.5, delta=0.01)
        self.assertLess(result.slope, 0)

    def test_swapped_held_gives_wrong_sign(self):
        write(self.path, synthetic(swap_held=True)[0])
        with self.assertRaises(MeasureError):
            conversion.analyse(self.path)

    def test_truncated_run_fails(self):
        columns, _ = synthetic()
        cut = [column[:2200] for column in columns]
        write(self.path, cut)
        with self.assertRaises(MeasureError):
            conversion.analyse(self.path)

    def test_garbled_file_fails_in_post(self):
        write(self.path, synthetic()[0])
        text = self.path.read_text().splitlines()
        text[500] = text[500].replace("e", "#", 1)
        self.path.write_text("\n".join(text) + "\n")
        result = subprocess.run([sys.executable, str(ROOT / "meas/channel_post.py")], cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": self.folder.name})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("gain =", result.stdout)

    def test_post_prints_figures(self):
        write(self.path, synthetic(gain=1.01)[0])
        result = subprocess.run([sys.executable, str(ROOT / "meas/channel_post.py")], cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": self.folder.name})
        self.assertEqual(result.returncode, 0, result.stderr)
        gain = float(result.stdout.split("gain = ")[1].split()[0])
        self.assertAlmostEqual(gain, 1.01, delta=0.002)


if __name__ == "__main__":
    unittest.main()
