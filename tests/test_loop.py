# ------------------------------------------------------------------------------------------
# test_loop.py : loop-gain and phase-margin extraction
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas.loop import margin, return_ratio
from meas.wavefile import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probes(loop, driver=2e3, load=None, frequency=None):
    """The double-injection probes of a loop whose driver has output resistance `driver` and
    whose feedback side loads it with `load`; the true return ratio is `loop`."""
    load = 50e3 / (1 + 2j * np.pi * frequency * 50e3 * 1e-12) if load is None else load
    gain = loop * (driver + load) / load       # open-circuit gain that gives this return ratio
    # run 1: vb - va = 1, va = -gain vb - ia driver, ia = vb / load
    vb1 = 1 / (1 + gain + driver / load)
    va1 = vb1 - 1
    # run 2: a and b joined, 1 A into the node
    node = driver * load / (driver + load * (1 + gain))
    is2 = node / load
    return va1, vb1, is2


def analytic_margin(gain, first, second):
    frequency = np.logspace(0, 10, 200001)
    loop = two_pole(frequency, gain, first, second)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return frequency[k], 180 + np.degrees(np.angle(loop[k]))


class ReturnRatio(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(0, 10, 201)

    def test_recovers_known_loop(self):
        loop = two_pole(self.frequency, 3000, 1e3, 5e6)
        va1, vb1, is2 = probes(loop, frequency=self.frequency)
        np.testing.assert_allclose(return_ratio(va1, vb1, is2), loop, rtol=1e-6)

    def test_known_margin(self):
        loop = two_pole(self.frequency, 3000, 1e3, 5e6)
        crossing, phase_margin = margin(self.frequency, return_ratio(*probes(loop, frequency=self.frequency)))
        expected_crossing, expected_margin = analytic_margin(3000, 1e3, 5e6)
        self.assertAlmostEqual(phase_margin, expected_margin, delta=0.5)
        self.assertAlmostEqual(crossing / expected_crossing, 1.0, delta=0.02)

    def test_zero_at_dc(self):
        s = 2j * np.pi * self.frequency
        shunt = s / (s + 2 * np.pi * 40)        # a detector shunt's zero at DC, corner 40 Hz
        loop = two_pole(self.frequency, 3000, 1e3, 5e6) * shunt
        _, phase_margin = margin(self.frequency, return_ratio(*probes(loop, frequency=self.frequency)))
        self.assertAlmostEqual(phase_margin, analytic_margin(3000, 1e3, 5e6)[1], delta=0.5)
        with self.assertRaises(MeasureError):
            margin(self.frequency, -loop)

    def test_second_pole_halved_is_seen(self):
        near = margin(self.frequency, two_pole(self.frequency, 3000, 1e3, 2.5e6))[1]
        far = margin(self.frequency, two_pole(self.frequency, 3000, 1e3, 5e6))[1]
        self.assertGreater(far - near, 8)

    def test_positive_feedback_fails(self):
        loop = -two_pole(self.frequency, 3000, 1e3, 5e6)
        with self.assertRaises(MeasureError):
            margin(self.frequency, loop)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            margin(self.frequency[:50], two_pole(self.frequency[:50], 3000, 1e3, 5e6))

    def test_open_loop_fails(self):
        with self.assertRaises(MeasureError):
            margin(self.frequency, 0.5 * np.ones_like(self.frequency, dtype=complex))


class LoopPost(unittest.TestCase):
    def run_post(self, folder):
        return subprocess.run([sys.executable, str(ROOT / "meas/loop_post.py")], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)})

    def write_loop(self, folder, label, second):
        frequency = np.logspace(0, 10, 201)
        va1, vb1, is2 = probes(two_pole(frequency, 3000, 1e3, second), frequency=frequency)
        rows = [" frequency va1 va1 vb1 vb1 is2 is2"]
        for f, a, b, i in zip(frequency, va1, vb1, is2):
            rows.append(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e} {i.real:.8e} {i.imag:.8e}")
        (Path(folder) / f"loop_{label}.txt").write_text("\n".join(rows) + "\n")

    def test_worst_in_both_orders(self):
        expected = analytic_margin(3000, 1e3, 2e6)[1]
        for labels in (("alpha", "beta"), ("beta", "alpha")):
            with tempfile.TemporaryDirectory() as folder:
                self.write_loop(folder, labels[0], 2e6)
                self.write_loop(folder, labels[1], 2e7)
                (Path(folder) / "run.log").write_text(f"op_err_{labels[0]}_mv = 0.5\nop_err_{labels[1]}_mv = 1.2\n")
                result = self.run_post(folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                worst = float(result.stdout.split("pm_deg = ")[1].split()[0])
                self.assertAlmostEqual(worst, expected, delta=0.5)

    def test_operating_point_off_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_loop(folder, "alpha", 5e6)
            (Path(folder) / "run.log").write_text("op_err_alpha_mv = 12.5\n")
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("pm_deg =", result.stdout)

    def test_operating_point_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_loop(folder, "alpha", 5e6)
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("pm_deg =", result.stdout)

    def test_no_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_loop(folder, "alpha", 5e6)
            path = Path(folder) / "loop_alpha.txt"
            text = path.read_text()
            path.write_text(text[: len(text) // 2].rsplit(" ", 3)[0] + "\n")
            (Path(folder) / "run.log").write_text("op_err_alpha_mv = 0.5\n")
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("pm_deg =", result.stdout)


if __name__ == "__main__":
    unittest.main()
