# ------------------------------------------------------------------------------------------
# test_posts.py : ratio and wake posts on synthetic waveforms
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tests import synthetic

ROOT = Path(__file__).resolve().parent.parent


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / script)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figure(result, name):
    return float(result.stdout.split(f"{name} = ")[1].split()[0])


class Ratio(unittest.TestCase):
    def write_pair(self, folder, small_gain=1.0, large_gain=1.0, small_csel=0, large_csel=3, kick=0.0):
        for name, unit, meter, marker, csel, gain in (("ratio_small.txt", "xdut", "vmeas", "csel_n", small_csel, small_gain),
                                                      ("ratio_large.txt", "xdut3", "vmeas3", "csel3_n", large_csel, large_gain)):
            columns, _ = synthetic.conversions([None], csel=csel)
            columns["v(xdut.out)"] = 2.6 - gain * (2.6 - columns["v(xdut.out)"])
            time = columns["time"]
            columns["i(vmeas)"] = columns["i(vmeas)"] + kick * ((time > 2e-6) & (time < 2.02e-6))
            renamed = {"time": columns["time"], f"v({unit}.out)": columns["v(xdut.out)"], f"i({meter})": columns["i(vmeas)"],
                       f"v({unit}.rst_h)": columns["v(xdut.rst_h)"], f"v({unit}.top_e_h)": columns["v(xdut.top_e_h)"],
                       f"v({marker})": columns["v(csel_n)"]}
            synthetic.write(Path(folder) / name, renamed)

    def test_ideal_is_eight(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder)
            result = run("ratio_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result, "slope_ratio"), 8.0, delta=0.01)

    def test_release_kick_current_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder, kick=20e-6)
            self.assertAlmostEqual(figure(run("ratio_post.py", folder), "slope_ratio"), 8.0, delta=0.01)

    def test_slope_error_is_seen(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder, small_gain=0.97)
            self.assertAlmostEqual(figure(run("ratio_post.py", folder), "slope_ratio"), 8 * 0.97, delta=0.01)

    def test_swapped_settings_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder, small_csel=3, large_csel=0)
            result = run("ratio_post.py", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("slope_ratio =", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_pair(folder)
            (Path(folder) / "ratio_large.txt").unlink()
            self.assertNotEqual(run("ratio_post.py", folder).returncode, 0)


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
