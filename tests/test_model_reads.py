# ------------------------------------------------------------------------------------------
# test_model_reads.py : both channels' model reads and the dual-mode timing
# ------------------------------------------------------------------------------------------
import tempfile
import unittest

from meas import conversion, model_bench
from meas.wavefile import MeasureError

# Two dual conversions as the model's testbench prints them, A and B on unequal levels
DUAL_RUN = """read 0 21751.000 2.679129523 1.578995057 2.813000e-13
read_b 0 28551.000 2.706774082 2.420903718 1.455000e-13
read 1 45151.000 2.679131847 1.578997380 2.813000e-13
read_b 1 51951.000 2.706776406 2.420906041 1.455000e-13
conversions 2
conversions_b 2
"""

# Defaults of model/dhow_ramp_rnm.sv: CF0, CF2 and the reads' gain and offsets
CF0, CF2 = 0.2557e-12, 1.019e-12
GAIN_E, OFFSET = 0.9999, 6.39e-3 - 6.60e-3


class Parse(unittest.TestCase):
    def test_both_channels_known_answer(self):
        reads, reads_b = model_bench.parse_reads(DUAL_RUN)
        self.assertEqual((len(reads), len(reads_b)), (2, 2))
        self.assertAlmostEqual(reads[1][0], 45.151e-6)
        self.assertAlmostEqual(reads_b[0][0], 28.551e-6)
        self.assertAlmostEqual(reads[0][1] - reads[0][2], 1.100134466, places=9)
        self.assertAlmostEqual(reads_b[0][1] - reads_b[0][2], 0.285870364, places=9)
        self.assertAlmostEqual(reads_b[1][3], 1.455e-13)

    def test_single_run_has_no_b_reads(self):
        text = "read 0 21751.000 2.679 1.579 2.813e-13\nconversions 1\nconversions_b 0\n"
        reads, reads_b = model_bench.parse_reads(text)
        self.assertEqual((len(reads), reads_b), (1, []))

    def test_garbled_b_line_fails(self):
        for bad in ("read_b 0 28551.000 2.706 2.420", "read_b 0 28551.000 2.706 2.42x 1.4e-13",
                    "read_b 0 28551.000 nan 2.420 1.4e-13", "read_b x 28551.000 2.706 2.420 1.4e-13",
                    "read_b 1 28551.000 2.706 2.420 1.4e-13"):
            text = DUAL_RUN.replace("read_b 0 28551.000 2.706774082 2.420903718 1.455000e-13", bad)
            with self.subTest(line=bad), self.assertRaises(MeasureError):
                model_bench.parse_reads(text)

    def test_garbled_count_fails(self):
        for bad in ("conversions_b two", "conversions_b 2 2", "conversions_b -2"):
            with self.subTest(line=bad), self.assertRaises(MeasureError):
                model_bench.parse_reads(DUAL_RUN.replace("conversions_b 2", bad))

    def test_count_mismatch_fails(self):
        for text in (DUAL_RUN.replace("conversions_b 2", "conversions_b 3"),
                     DUAL_RUN.replace("conversions_b 2\n", ""),
                     DUAL_RUN + "conversions_b 2\n",
                     DUAL_RUN.replace("read_b 1 51951.000 2.706776406 2.420906041 1.455000e-13\n", ""),
                     ""):
            with self.subTest(text=text[-40:]), self.assertRaises(MeasureError):
                model_bench.parse_reads(text)


class DualRun(unittest.TestCase):
    """The sequencer and the model at their defaults, A at 0.25 pF and 90% of full scale, B at
    1 pF and 40%: each channel's read gives its own charge over its own Cf."""

    def test_each_channel_reads_its_own_charge(self):
        current_a = 0.9 * 1.2 * CF0 / 10e-6
        current_b = 0.4 * 1.2 * CF2 / 10e-6
        points = [(0.0, 0.0, 0, 0.0), (1000.0, current_a, 0, current_b), (2001.0, current_a, 1, current_b),
                  (45000.0, current_a, 1, current_b)]
        with tempfile.TemporaryDirectory() as folder:
            reads, reads_b = model_bench.run_model({}, 0, points, 45.0, folder, "dual", dual=True, csel_b=2)
        self.assertEqual((len(reads), len(reads_b)), (1, 1))
        for (_, reset, end, charge), cf in ((reads[0], CF0), (reads_b[0], CF2)):
            self.assertAlmostEqual(reset - end, GAIN_E * charge / cf + OFFSET, delta=1.2e-3)
        self.assertAlmostEqual(reads_b[0][3] / reads[0][3], 0.4 * CF2 / (0.9 * CF0), delta=1e-3)
        self.assertAlmostEqual(reads_b[0][0] - reads[0][0], conversion.B_READS * conversion.PERIOD, delta=1e-9)

    def test_single_run_reads_a_only(self):
        points = [(0.0, 0.0, 0), (1000.0, 2e-8, 0), (2001.0, 2e-8, 1), (45000.0, 2e-8, 1)]
        with tempfile.TemporaryDirectory() as folder:
            reads, reads_b = model_bench.run_model({}, 0, points, 45.0, folder, "single")
        self.assertEqual((len(reads), len(reads_b)), (2, 0))


class DualTiming(unittest.TestCase):
    def test_periods(self):
        self.assertEqual([conversion.period_clocks(t) for t in range(4)], [166, 263, 457, 845])
        self.assertEqual([conversion.period_clocks(t, True) for t in range(4)], [234, 331, 525, 913])
        self.assertEqual(conversion.period_clocks(2, False), 457)

    def test_held_rises(self):
        self.assertEqual([conversion.held_clocks(0, read) for read in ("a_reset", "a_end", "b_reset", "b_end")],
                         [115, 149, 183, 217])
        self.assertEqual(conversion.held_clocks(3, "b_end") - conversion.held_clocks(3, "a_end"), 68)

    def test_mode_change_waits_a_wake(self):
        self.assertEqual(conversion.MODE_WAIT, conversion.WAKE)
        self.assertEqual([conversion.period_clocks(t, False, True) for t in range(4)], [246, 343, 537, 925])
        self.assertEqual([conversion.period_clocks(t, True, True) for t in range(4)], [314, 411, 605, 993])
        self.assertEqual(conversion.period_clocks(1, True, False), 331)

    def test_decision_after_the_last_read(self):
        self.assertEqual([conversion.decision_clocks(t) for t in range(4)], [161, 258, 452, 840])
        self.assertEqual([conversion.decision_clocks(t, True) for t in range(4)], [229, 326, 520, 908])
        for tint in range(4):
            for dual in (False, True):
                # the re-track's four edges, then the release, after the decision
                self.assertEqual(conversion.period_clocks(tint, dual) - conversion.decision_clocks(tint, dual), 5)
                # B's end read is the last one in dual mode, A's in single mode
                last = conversion.held_clocks(tint, "b_end" if dual else "a_end")
                self.assertEqual(conversion.decision_clocks(tint, dual) - last, 12)

    def test_bad_mode_or_read_fails(self):
        for dual in (2, "dual", None):
            with self.subTest(dual=dual), self.assertRaises(MeasureError):
                conversion.period_clocks(0, dual)
            with self.subTest(dual=dual), self.assertRaises(MeasureError):
                conversion.decision_clocks(0, dual)
        for change in (2, "yes", None):
            with self.subTest(mode_change=change), self.assertRaises(MeasureError):
                conversion.period_clocks(0, False, change)
        with self.assertRaises(MeasureError):
            conversion.decision_clocks(4, True)
        for read in ("b", "A_reset", ""):
            with self.subTest(read=read), self.assertRaises(MeasureError):
                conversion.held_clocks(0, read)
        with self.assertRaises(MeasureError):
            conversion.held_clocks(4, "a_end")


if __name__ == "__main__":
    unittest.main()
