# ------------------------------------------------------------------------------------------
# test_posts.py : ratio and wake posts on synthetic waveforms
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import synthetic

ROOT = Path(__file__).resolve().parent.parent


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / script)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figure(result, name):
    return float(result.stdout.split(f"{name} = ")[1].split()[0])


class Ratio(unittest.TestCase):
    RELEASE, WINDOW, AVDD = 0.2e-6, 10e-6, 3.3

    def ramp(self, cf, gain=1.0, current_scale=1.0, window=WINDOW, kick=0.0):
        """One core's ramp: reset level before release, the ramp to the end, then reset again."""
        time = np.linspace(0, self.RELEASE + 10.3e-6, 20601)
        current = current_scale * 1.2 * cf / 10e-6
        end = self.RELEASE + window
        ramping = np.clip(time - self.RELEASE, 0, window)
        out = 2.7 - gain * current * ramping / cf
        out[time > end + 20e-9] = 2.7    # reset closes after the window
        rst = self.AVDD - synthetic.pulse(time, self.RELEASE, end + 20e-9, self.AVDD)
        meter = np.full_like(time, current) + kick * ((time > self.RELEASE) & (time < self.RELEASE + 20e-9))
        marker = synthetic.step(time, end, 1.0, edge=1e-9)
        return time, out, meter, rst, marker

    def write_pair(self, folder, small=None, large=None, small_csel=0, large_csel=3):
        for name, out, meter, unit, marker, csel, cf, options in (
                ("ratio_small.txt", "out", "vmeas", "xsmall", "csel_n", small_csel, 0.25e-12, small or {}),
                ("ratio_large.txt", "out3", "vmeas3", "xlarge", "csel3_n", large_csel, 2e-12, large or {})):
            time, ramp, current, rst, end = self.ramp(cf, **options)
            columns = {"time": time, f"v({out})": ramp, f"i({meter})": current, f"v({unit}.rst_h)": rst,
                       "v(end_n)": end, f"v({marker})": np.full_like(time, float(csel))}
            synthetic.write(Path(folder) / name, columns)

    def ratio(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder, **options)
            result = run("ratio_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            return figure(result, "slope_ratio"), figure(result, "cf_small_pf"), figure(result, "cf_large_pf")

    def fails(self, spoil=None, **options):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder, **options)
            if spoil:
                spoil(Path(folder))
            result = run("ratio_post.py", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("slope_ratio =", result.stdout)

    def test_ideal_is_eight(self):
        ratio, small, large = self.ratio()
        self.assertAlmostEqual(ratio, 8.0, delta=0.005)
        self.assertAlmostEqual(small, 0.25, delta=0.0005)
        self.assertAlmostEqual(large, 2.0, delta=0.002)

    def test_release_kick_current_left_out(self):
        self.assertAlmostEqual(self.ratio(small={"kick": 20e-6}, large={"kick": 20e-6})[0], 8.0, delta=0.005)

    def test_slope_error_is_seen(self):
        self.assertAlmostEqual(self.ratio(small={"gain": 0.97})[0], 8 * 0.97, delta=0.005)
        self.assertAlmostEqual(self.ratio(large={"gain": 0.97})[0], 8 / 0.97, delta=0.005)

    def test_current_is_divided_out(self):
        ratio, small, _ = self.ratio(small={"current_scale": 2.0})
        self.assertAlmostEqual(ratio, 8.0, delta=0.005)
        self.assertAlmostEqual(small, 0.25, delta=0.0005)

    def test_reset_outside_window_left_out(self):
        # out returns to its reset level 20 ns after the window; a fit past the end would see it
        self.assertAlmostEqual(self.ratio(small={"window": 9.5e-6}, large={"window": 9.5e-6})[0], 8.0, delta=0.005)

    def test_swapped_settings_fail(self):
        self.fails(small_csel=3, large_csel=0)

    def test_window_far_from_ten_us_fails(self):
        self.fails(small={"window": 5e-6})

    def test_reversed_current_fails(self):
        self.fails(small={"current_scale": -1.0, "gain": -1.0})

    def test_rising_out_fails(self):
        # both signs swapped would give a positive ratio of about 8
        self.fails(small={"gain": -1.0}, large={"gain": -1.0})

    def test_missing_file_fails(self):
        self.fails(lambda folder: (folder / "ratio_large.txt").unlink())

    def test_missing_end_marker_fails(self):
        def spoil(folder):
            path = folder / "ratio_small.txt"
            lines = path.read_text().splitlines()
            path.write_text("\n".join(" ".join(line.split()[:4] + line.split()[5:]) for line in lines) + "\n")
        self.fails(spoil)

    def test_no_end_fails(self):
        def spoil(folder):
            path = folder / "ratio_large.txt"
            lines = path.read_text().splitlines()
            rows = [lines[0]] + [" ".join(line.split()[:4] + ["0"] + line.split()[5:]) for line in lines[1:]]
            path.write_text("\n".join(rows) + "\n")
        self.fails(spoil)

    def test_garbled_file_fails(self):
        def spoil(folder):
            path = folder / "ratio_small.txt"
            path.write_text(path.read_text().replace("e-", "x-", 50))
        self.fails(spoil)


class Wake(unittest.TestCase):
    def check(self, differences, wake, expected_error):
        with tempfile.TemporaryDirectory() as folder:
            columns, ideal = synthetic.conversions(differences, wake=wake)
            synthetic.write(Path(folder) / "wake.txt", columns)
            result = run("wake_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result, "t_wake_us"), (2e-6 - wake) * 1e6, delta=0.01)
            self.assertAlmostEqual(figure(result, "settle_err_pct"), expected_error, delta=0.005)

    def test_first_conversion_low(self):
        self.check([1.16, 1.19, 1.2], 0.5e-6, 100 * 0.04 / 1.2)

    def test_first_conversion_high(self):
        self.check([1.23, 1.21, 1.2], 1.0e-6, 100 * 0.03 / 1.2)

    def test_steady(self):
        self.check([1.2, 1.2, 1.2], 0.5e-6, 0.0)

    def test_two_conversions_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            columns, _ = synthetic.conversions([1.2, 1.2])
            synthetic.write(Path(folder) / "wake.txt", columns)
            result = run("wake_post.py", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_err_pct =", result.stdout)


if __name__ == "__main__":
    unittest.main()
