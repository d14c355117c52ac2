# ------------------------------------------------------------------------------------------
# test_dual.py : two-channel conversions and the crosstalk figures on known waveforms
# ------------------------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import crosstalk_post, dual
from meas.wavefile import MeasureError
from tests import synthetic

ROOT = Path(__file__).resolve().parent.parent
IDEAL = 1.2 * 97 / 100      # V, full-scale current over the 97-clock window


class DualConversion(unittest.TestCase):
    def table(self, plan, **options):
        return synthetic.dual_run(plan, **options)

    def test_known_gains_both_channels(self):
        table = self.table([(True, IDEAL, 0.5 * IDEAL), (False, IDEAL, None)], csel=0, csel_b=3)
        both = dual.conversion(table, 0, {"a": 0, "b": 3})
        self.assertTrue(both.dual)
        self.assertAlmostEqual(dual.gain(both.channels["a"], 0), 1.0, delta=0.002)
        self.assertAlmostEqual(dual.gain(both.channels["b"], 3), 0.5, delta=0.002)
        alone = dual.conversion(table, 1, {"a": 0, "b": 3})
        self.assertFalse(alone.dual)
        self.assertEqual(set(alone.channels), {"a"})

    def test_samples_and_levels(self):
        table = self.table([(True, 1.0, 0.3)])
        both = dual.conversion(table, 0, {"a": 0, "b": 0})
        self.assertAlmostEqual(both.channels["a"].end_sample - both.channels["a"].reset_sample, 97e-7, delta=5e-9)
        self.assertAlmostEqual(both.channels["a"].difference, 1.0, places=6)
        self.assertAlmostEqual(both.channels["b"].difference, 0.3, places=6)
        self.assertLess(both.channels["a"].inl_pct, 0.01)
        self.assertAlmostEqual(both.i_avdd_ua, 70.0, places=3)

    def test_a_read_marked_as_b_fails(self):
        table = self.table([(True, 1.0, 0.3)])
        table["v(held2)"] = np.maximum(table["v(held2)"], table["v(held1)"])   # every end read as B's
        with self.assertRaises(MeasureError):
            dual.conversion(table, 0, {"a": 0, "b": 0})

    def test_ramp_fit_from_each_channels_release(self):
        table = self.table([(True, 1.0, 0.3)])
        time = table["time"]
        table["v(xdut.xcore.rst_b_h)"] = np.interp(time - 50e-9, time, table["v(xdut.rst_h)"])
        both = dual.conversion(table, 0, {"a": 0, "b": 0})
        self.assertLess(both.channels["b"].inl_pct, 0.01)
        table["v(xdut.xcore.rst_b_h)"] = np.interp(time - 300e-9, time, table["v(xdut.rst_h)"])
        with self.assertRaises(MeasureError):
            dual.conversion(table, 0, {"a": 0, "b": 0})

    def test_missing_conversion_fails(self):
        table = self.table([(True, 1.0, 0.3)])
        with self.assertRaises(MeasureError):
            dual.conversion(table, 1, {"a": 0, "b": 0})

    def test_shift(self):
        self.assertAlmostEqual(dual.shift_pct(1.002, 1.0), 0.2, places=9)
        self.assertAlmostEqual(dual.shift_pct(0.998, 1.0), 0.2, places=9)
        with self.assertRaises(MeasureError):
            dual.shift_pct(1.0, 0.0)


class Crosstalk(unittest.TestCase):
    def differences(self, lit, moves):
        """Three conversions with channel `lit` at 0, 1 and 2 times full scale; the dark one's
        read moved by moves[0] and moves[1] in conversions 1 and 2."""
        dark = [0.010, 0.010 + moves[0], 0.010 + moves[1]]
        bright = [0.020, 1.164, 1.17]
        return {"a": bright, "b": dark} if lit == "a" else {"a": dark, "b": bright}

    def test_known_answer_a_lit(self):
        result = crosstalk_post.figures(self.differences("a", (0.0012, -0.0024)), "a")
        self.assertEqual(set(result), {"xt_b_by_a_fs_pct", "xt_b_by_a_over_pct", "xt_b_by_a_pct"})
        self.assertAlmostEqual(result["xt_b_by_a_fs_pct"], 0.1, places=9)
        self.assertAlmostEqual(result["xt_b_by_a_over_pct"], 0.2, places=9)
        self.assertAlmostEqual(result["xt_b_by_a_pct"], 0.2, places=9)

    def test_known_answer_b_lit(self):
        result = crosstalk_post.figures(self.differences("b", (0.0006, 0.0)), "b")
        self.assertEqual(set(result), {"xt_a_by_b_fs_pct", "xt_a_by_b_over_pct", "xt_a_by_b_pct"})
        self.assertAlmostEqual(result["xt_a_by_b_fs_pct"], 0.05, places=9)
        self.assertAlmostEqual(result["xt_a_by_b_pct"], 0.05, places=9)

    def test_worst_in_both_orders(self):
        first = crosstalk_post.figures(self.differences("a", (0.0024, 0.0012)), "a")
        second = crosstalk_post.figures(self.differences("a", (0.0012, 0.0024)), "a")
        for result in (first, second):
            self.assertAlmostEqual(result["xt_b_by_a_pct"], 0.2, places=9)

    def test_wrong_lit_channel_fails(self):
        # the deck lit A, but the post is told B: B's bright reads are not dark
        with self.assertRaises(MeasureError):
            crosstalk_post.figures(self.differences("a", (0.0, 0.0)), "b")
        with self.assertRaises(MeasureError):
            crosstalk_post.figures(self.differences("a", (0.0, 0.0)), "c")

    def test_short_run_fails(self):
        moved = self.differences("a", (0.0, 0.0))
        moved["a"] = moved["a"][:2]
        with self.assertRaises(MeasureError):
            crosstalk_post.figures(moved, "a")


class DualThenSingle(unittest.TestCase):
    def table(self, plan):
        columns = synthetic.dual_run(plan)
        for column in dual.GATES.values():
            columns[column] = np.zeros_like(columns["time"])
        return columns

    def test_figures(self):
        result = dual.dual_then_single(self.table([(True, IDEAL, IDEAL * 1.001), (False, IDEAL, None)]))
        self.assertAlmostEqual(result["gain_shift_b_pct"], 0.1, delta=0.002)
        self.assertAlmostEqual(result["gain_shift_a_pct"], 0.0, delta=0.002)
        self.assertAlmostEqual(result["gain_single"], 1.0, delta=0.002)
        self.assertAlmostEqual(result["period_dual_us"], 23.4, delta=0.01)
        self.assertAlmostEqual(result["period_single_us"], 16.6, delta=0.01)
        self.assertEqual(result["overlap_ns"], 0.0)

    def test_order_fails(self):
        with self.assertRaises(MeasureError):
            dual.dual_then_single(self.table([(False, IDEAL, None), (True, IDEAL, IDEAL)]))

    def test_mode_change_wait_kept_apart(self):
        columns = synthetic.dual_run([(True, IDEAL, IDEAL), (False, IDEAL, None)], wait=80)
        for column in dual.GATES.values():
            columns[column] = np.zeros_like(columns["time"])
        result = dual.dual_then_single(columns)
        self.assertAlmostEqual(result["period_dual_us"], 23.4, delta=0.01)
        self.assertAlmostEqual(result["mode_wait_us"], 8.0, delta=0.01)
        self.assertAlmostEqual(result["i_avdd_ua"], 70.0, places=3)

    def test_overlap_seen(self):
        columns = self.table([(True, IDEAL, IDEAL), (False, IDEAL, None)])
        time = columns["time"]
        columns["v(xdut.xcore.xsh_a.g_or)"] = 3.3 * ((time > 30e-6) & (time < 30.5e-6))
        columns["v(xdut.xcore.xsh_b.g_oe)"] = 3.3 * ((time > 30.2e-6) & (time < 31e-6))
        self.assertAlmostEqual(dual.dual_then_single(columns)["overlap_ns"], 300.0, delta=10.0)

    def test_missing_marker_fails(self):
        columns = self.table([(True, IDEAL, IDEAL), (False, IDEAL, None)])
        columns["v(cselb_n)"] = np.where(columns["time"] > 10e-6, 1.0, 0.0)
        with self.assertRaises(MeasureError):
            dual.dual_then_single(columns)


class CrosstalkPost(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "meas" / "crosstalk_post.py")], cwd=ROOT,
                                    env={"SIGNOFF_DIR": folder, "PATH": "/usr/bin:/bin"},
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
