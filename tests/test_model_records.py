# ------------------------------------------------------------------------------------------
# test_model_records.py : transfer curve and burst figures with known answers
# ------------------------------------------------------------------------------------------
import re
import unittest
from pathlib import Path

from meas import conversion, model_bench, model_records
from meas.wavefile import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CF = 0.25e-12
FULL = 1.2 * CF * 0.97    # charge of full scale over the sampling window


def conversions(gain=1.0, bow=0.0, offset=0.0):
    reads = []
    for level in model_records.LEVELS:
        charge = level * FULL
        difference = offset + gain * charge / CF + bow * 1.2 * 4 * level * (1 - level)
        reads.append((0.0, 2.5, 2.5 - difference, charge))
    return reads


class Transfer(unittest.TestCase):
    def test_straight_line(self):
        figures = model_records.transfer_figures(conversions(gain=0.98, offset=2e-3), CF)
        self.assertLess(figures["transfer_inl_pct"], 1e-6)
        self.assertAlmostEqual(figures["transfer_gain"], 0.98, places=6)
        self.assertAlmostEqual(figures["dark_model_pct"], 100 * 2e-3 / 1.2, places=6)
        self.assertAlmostEqual(figures["over_range_pct"], 100 * (2e-3 + 0.98 * 1.2 * 0.97 * 1.2) / 1.2, places=4)

    def test_bow_found(self):
        # a bow of 1% FS at mid-scale leaves 19/30 % at the ends of the line fitted to the
        # 21 points from 0 to 100%, either sign
        for bow in (0.01, -0.01):
            figures = model_records.transfer_figures(conversions(bow=bow), CF)
            self.assertAlmostEqual(figures["transfer_inl_pct"], 0.6333, delta=0.005)

    def test_missing_conversion_fails(self):
        with self.assertRaises(MeasureError):
            model_records.transfer_figures(conversions()[:-1], CF)


class Timing(unittest.TestCase):
    def test_wake_count_is_the_benches(self):
        found = re.findall(r"^\.param\s+wake_clocks\s*=\s*(\d+)", (ROOT / "benches/rig_base.inc").read_text(), re.MULTILINE)
        self.assertEqual(found, [str(conversion.WAKE)])

    def test_channel_bench_timing(self):
        release = 2250.0 + 100.0 * conversion.WAKE
        self.assertAlmostEqual(model_bench.FIRST_RELEASE_NS, release)
        self.assertAlmostEqual(model_bench.run_us(0), (release + 16600.0 + 350.0) / 1000.0)
        self.assertAlmostEqual(model_bench.run_us(3), (release + 84500.0 + 350.0) / 1000.0)
        points = model_bench.stimulus_channel(1e-9, 2)
        self.assertAlmostEqual(points[-1][0], (release + 45700.0 + 350.0))

    def test_conversion_counts(self):
        self.assertEqual([conversion.end_sample_clocks(t) for t in range(4)], [100, 197, 391, 779])
        self.assertEqual([conversion.period_clocks(t) for t in range(4)], [166, 263, 457, 845])
        for tint in (-1, 4, 1.5):
            with self.assertRaises(MeasureError):
                conversion.end_sample_clocks(tint)

    def test_full_scale_at_the_end_sample(self):
        self.assertAlmostEqual(model_records.full_scale_current(CF, 0), 1.2 * CF / 10e-6, delta=1e-15)
        self.assertAlmostEqual(model_records.full_scale_current(CF, 3), 1.2 * CF / 77.9e-6, delta=1e-15)

    def test_transfer_levels_change_before_each_release(self):
        current = 1e-9
        points, stop_us = model_records.transfer_points(current, 3)
        release = model_bench.FIRST_RELEASE_NS
        self.assertAlmostEqual(points[3][0], release + 84500.0 - 5000.0)
        self.assertAlmostEqual(points[4][1], model_records.LEVELS[1] * current)
        self.assertAlmostEqual(points[5][0], release + 2 * 84500.0 - 5000.0)
        self.assertAlmostEqual(stop_us, (release + len(model_records.LEVELS) * 84500.0) / 1000.0)

    def test_burst_en_covers_one_conversion(self):
        release = model_bench.FIRST_RELEASE_NS - model_records.EN_AT_NS
        for tint in range(4):
            on = model_records.burst_on_ns(tint)
            end_read = release + 100.0 * (conversion.end_sample_clocks(tint) + 59)
            second_read = release + 100.0 * (conversion.period_clocks(tint) + conversion.end_sample_clocks(tint) + 49)
            self.assertGreater(on, end_read)
            self.assertLess(on, second_read)
        self.assertAlmostEqual(model_records.burst_on_ns(3) - model_records.burst_on_ns(0), 67900.0)


class Burst(unittest.TestCase):
    def reads(self, gains):
        return [(0.0, 2.5, 2.5 - gain * 1e-13 / CF, 1e-13) for gain in gains]

    def test_spread(self):
        gains = [1.0] * 98 + [1.002, 0.999]
        self.assertAlmostEqual(model_records.burst_spread(self.reads(gains), CF), 0.3, delta=0.001)
        self.assertAlmostEqual(model_records.burst_spread(self.reads(gains[::-1]), CF), 0.3, delta=0.001)

    def test_short_burst_fails(self):
        with self.assertRaises(MeasureError):
            model_records.burst_spread(self.reads([1.0] * 99), CF)

    def test_no_charge_fails(self):
        reads = [(0.0, 2.5, 2.5, 0.0)] * model_records.BURST
        with self.assertRaises(MeasureError):
            model_records.burst_spread(reads, CF)


if __name__ == "__main__":
    unittest.main()
