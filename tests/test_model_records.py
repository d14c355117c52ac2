# ------------------------------------------------------------------------------------------
# test_model_records.py : transfer curve and burst figures with known answers
# ------------------------------------------------------------------------------------------
import unittest

from meas import model_records
from meas.wavefile import MeasureError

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
