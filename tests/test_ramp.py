# ------------------------------------------------------------------------------------------
# test_ramp.py : ramp fit, gain, debiasing and edges
# ------------------------------------------------------------------------------------------
import unittest

import numpy as np

from meas import ramp
from meas.wavefile import MeasureError

SLOPE = -1.2 / 10e-6    # V/s, full scale in 10 us


def uneven_time(start, stop, release):
    """ngspice-like points: 0.5 ns steps for 200 ns after release, 100 ns afterwards."""
    fine = np.arange(release, release + 200e-9, 0.5e-9)
    coarse = np.arange(release + 200e-9, stop, 100e-9)
    return np.unique(np.concatenate([[start], np.arange(start, release, 100e-9), fine, coarse, [stop]]))


class LineFit(unittest.TestCase):
    def test_planted_slope_and_bow(self):
        time = np.linspace(0, 10e-6, 2001)
        bow = 0.006      # V, a parabola with this sag at the middle
        x = time / 10e-6
        out = 2.5 + SLOPE * time + 4 * bow * x * (1 - x)
        slope, _, residual = ramp.line_fit(time, out, 0, 10e-6)
        self.assertAlmostEqual(slope / SLOPE, 1.0, delta=1e-3)
        # a parabola's peak residual from its own least-squares line is 2/3 of its sag
        self.assertAlmostEqual(100 * np.max(np.abs(residual)) / 1.2, 100 * bow * 2 / 3 / 1.2, delta=0.005)
        self.assertAlmostEqual(ramp.inl_pct(time, out, 0, 10e-6), 100 * bow * 2 / 3 / 1.2, delta=0.005)

    def test_sign_of_bow_and_slope(self):
        time = np.linspace(0, 10e-6, 2001)
        x = time / 10e-6
        up = 2.5 - SLOPE * time + 4 * 0.006 * x * (1 - x)
        slope, _, residual = ramp.line_fit(time, up, 0, 10e-6)
        self.assertGreater(slope, 0)
        self.assertGreater(residual[residual.size // 2], 0)    # bulge above the line in the middle

    def test_uneven_points_with_early_error(self):
        release = 1e-6
        time = uneven_time(0, release + 10e-6, release)
        offset = np.clip(time - release, 0, None)
        error = -0.0108 * 1.2 * np.exp(-offset / 20e-9)    # 1.08% FS release error, 20 ns
        out = 2.5 + SLOPE * offset + error
        figure = ramp.inl_pct(time, out, release, release + 10e-6)
        self.assertGreater(figure, 1.0)                   # the raw points would give about 0.99
        self.assertAlmostEqual(figure, 1.07, delta=0.03)

    def test_window_outside_fails(self):
        time = np.linspace(0, 1e-6, 100)
        with self.assertRaises(MeasureError):
            ramp.line_fit(time, time, 0, 2e-6)


class Edges(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-6, 10001)
        self.pulse = np.where((self.time > 2e-6) & (self.time < 5e-6), 3.3, 0.0)

    def test_rising_and_falling(self):
        rise = ramp.first_crossing(self.time, self.pulse, 1.65, +1)
        fall = ramp.first_crossing(self.time, self.pulse, 1.65, -1)
        self.assertAlmostEqual(rise, 2e-6, delta=2e-9)
        self.assertAlmostEqual(fall, 5e-6, delta=2e-9)

    def test_none_after_fails(self):
        with self.assertRaises(MeasureError):
            ramp.first_crossing(self.time, self.pulse, 1.65, -1, after=6e-6)


class Overlap(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 1e-6, 100001)

    def pulse(self, start, stop):
        return np.where((self.time >= start) & (self.time < stop), 3.3, 0.0)

    def test_known_overlap_both_orders(self):
        first, second = self.pulse(100e-9, 300e-9), self.pulse(295e-9, 500e-9)
        self.assertAlmostEqual(ramp.overlap(self.time, first, second, 1.65), 5e-9, delta=2e-11)
        self.assertAlmostEqual(ramp.overlap(self.time, second, first, 1.65), 5e-9, delta=2e-11)

    def test_break_before_make_is_zero(self):
        first, second = self.pulse(100e-9, 300e-9), self.pulse(306e-9, 500e-9)
        self.assertEqual(ramp.overlap(self.time, first, second, 1.65), 0.0)

    def test_longest_of_two(self):
        first = self.pulse(100e-9, 300e-9) + self.pulse(600e-9, 800e-9)
        second = self.pulse(298e-9, 500e-9) + self.pulse(790e-9, 900e-9)
        self.assertAlmostEqual(ramp.overlap(self.time, first, second, 1.65), 10e-9, delta=2e-11)


class Gain(unittest.TestCase):
    def test_known_gain(self):
        time = np.linspace(0, 10e-6, 1001)
        current = np.full_like(time, 30e-9)
        charge = ramp.charge(time, current, 0, 10e-6)
        self.assertAlmostEqual(charge, 300e-15, delta=1e-18)
        self.assertAlmostEqual(ramp.gain(2.5, 1.3, charge, 0.25e-12), 1.0, delta=1e-6)
        self.assertAlmostEqual(ramp.gain(2.5, 1.9, charge, 0.25e-12), 0.5, delta=1e-6)
        self.assertLess(ramp.gain(1.3, 2.5, charge, 0.25e-12), 0)

    def test_charge_of_a_narrow_spike(self):
        spike = np.linspace(500e-9, 500.4e-9, 41)
        time = np.unique(np.concatenate([np.linspace(0, 1e-6, 101), spike, [499.999e-9, 500.401e-9]]))
        current = np.where((time >= 500e-9) & (time <= 500.4e-9), 1e-6, 0.0)     # 0.4 fC in 0.4 ns
        self.assertAlmostEqual(ramp.charge(time, current, 0, 1e-6) / 0.4e-15, 1.0, delta=0.05)
        self.assertAlmostEqual(ramp.charge(time, current, 0, 0.4e-6), 0.0)

    def test_no_charge_fails(self):
        with self.assertRaises(MeasureError):
            ramp.gain(2.5, 1.3, 0.0, 0.25e-12)

    def test_debias(self):
        time = np.linspace(0, 10e-6, 1001)
        bias = np.full_like(time, 1.0)
        node = bias + 0.002 * np.sin(2 * np.pi * time / 10e-6)
        node[500] = 1.0 - 0.0031
        self.assertAlmostEqual(ramp.debias_mv(time, node, bias, 0, 10e-6), 3.1, delta=0.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(ramp.worst([0.4, 0.9]), 0.9)
        self.assertEqual(ramp.worst([0.9, 0.4]), 0.9)
        self.assertEqual(ramp.worst([61.0, 57.0], highest=False), 57.0)
        self.assertEqual(ramp.worst([57.0, 61.0], highest=False), 57.0)

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            ramp.worst([])


if __name__ == "__main__":
    unittest.main()
