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

    def test_every_tint(self):
        for tint in range(4):
            self.write(tint=tint, gain=0.98)
            result = conversion.analyse(self.path)
            window = 97 * 2 ** tint * PERIOD
            self.assertAlmostEqual(result.gain, 0.98, delta=0.002)
            self.assertAlmostEqual(result.end_sample - result.reset_sample, window, delta=5e-9)
            self.assertAlmostEqual(result.next_release - result.release, (69 + 97 * 2 ** tint) * PERIOD, delta=5e-9)
            self.assertAlmostEqual(conversion.check_window(result, tint), window, delta=5e-9)

    def test_window_of_another_tint_fails(self):
        self.write(tint=1)
        result = conversion.analyse(self.path)
        for tint in (0, 2, 4):
            with self.assertRaises(MeasureError):
                conversion.check_window(result, tint)

    def test_supply_current_from_release_to_next_release(self):
        # 40 uA on the ramp, 80 uA over the reads, 100 uA outside the conversion
        for tint in (0, 3):
            self.write(tint=tint, avdd_ua=(40.0, 80.0, 100.0))
            ramp_clocks = 3 + 97 * 2 ** tint
            want = (40.0 * ramp_clocks + 80.0 * 66) / (ramp_clocks + 66)
            self.assertAlmostEqual(conversion.analyse(self.path).i_avdd_ua, want, delta=0.1)

    def test_run_stopped_before_next_release_fails(self):
        columns, _ = synthetic.conversions([None], first_release=RELEASE, tint=2)
        kept = columns["time"] < RELEASE + 450 * PERIOD
        synthetic.write(self.path, {name: values[kept] for name, values in columns.items()})
        with self.assertRaises(MeasureError):
            conversion.analyse(self.path)

    def test_overlap_counted_from_power_down_release(self):
        columns, _ = synthetic.conversions([None], first_release=RELEASE, wake=1e-6)
        time = columns["time"]
        before = (time >= 0.6e-6) & (time < 0.7e-6)
        after = (time >= 1.2e-6) & (time < 1.25e-6)
        columns["v(xdut.xcore.xhold.g_az)"] = 3.3 * (before | after)
        columns["v(xdut.xcore.xsh_a.g_or)"] = 3.3 * (before | after)
        synthetic.write(self.path, columns)
        result = self.post()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["overlap_ns"]), 45.0, delta=5.0)

    def test_post_prints_window_and_period(self):
        self.write(tint=2)
        result = self.post()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(float(figures["tint"]), 2.0)
        self.assertAlmostEqual(float(figures["window_us"]), 38.8, delta=0.005)
        self.assertAlmostEqual(float(figures["period_us"]), 45.7, delta=0.005)

    def test_tint_marker_against_window_fails_in_post(self):
        for tint, marker in ((1, 2), (2, 1), (3, 0)):
            self.write(tint=tint, tint_marker=marker)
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
