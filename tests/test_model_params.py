# ------------------------------------------------------------------------------------------
# test_model_params.py : model parameters from synthetic block waveforms
# ------------------------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import model_bench, model_params
from meas.wavefile import MeasureError
from tests import synthetic

AVDD = 3.3


def ctia_waveform(v_pd=1.1, v_reset=2.7, tau_wake=0.5e-6, step=-5e-3, leak=50e-12, cf=0.256e-12,
                  current=30e-9, tau=20e-9, floor=0.05, soft=0.1):
    """The CTIA block run: pd release at 2 us, release at 10 us, full scale at 13 us, ten times
    full scale at 15 us, as benches/model_ctia.sp drives it."""
    time = np.arange(0, 18e-6, 2e-9)
    pd = AVDD - synthetic.step(time, 2e-6, AVDD, 10e-9)
    rst = AVDD - synthetic.step(time, 10e-6, AVDD, 10e-9)
    drive = synthetic.step(time, 13e-6, current, 10e-9) + synthetic.step(time, 15e-6, 9 * current, 10e-9)
    out = np.where(time < 2e-6, v_pd, v_reset + (v_pd - v_reset) * np.exp(-(time - 2e-6) / tau_wake))

    after = time >= 10e-6 + 5e-9
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(time))])
    charge -= np.interp(10e-6, time, charge)
    ideal = v_reset + step - (charge + leak * (time - 10e-6)) / cf
    lagged = ideal.copy()
    for index in np.nonzero(after)[0]:
        previous = lagged[index - 1] if after[index - 1] else v_reset + step
        lagged[index] = ideal[index] + (previous - ideal[index]) * math.exp(-2e-9 / tau)
    bent = floor + soft * np.log1p(np.exp(np.minimum((lagged - floor) / soft, 50.0)))
    out = np.where(after, np.where(lagged - floor > 50 * soft, lagged, bent), out)
    return {"time": time, "v(out)": out, "v(pd)": pd, "v(rst)": rst, "i(vmeas)": -drive}


def sh_waveform(levels, gains=(0.999, 0.998), offsets=(6e-3, -4e-3), kept=0.0, tau_read=60e-9,
                slew=2.5e6):
    """The S/H block run: reset sample at 8 us, end sample at 10 us, az off at 10.3 us, reset
    read from 10.5 us, end read from 13.9 us. vout keeps its level while az is on (0 V after
    power-down, `kept` once the pins are up); each read moves toward its level first order with
    time constant tau_read, falling no faster than `slew` V/s, as the model's reads do."""
    time = np.arange(0, 16.3e-6, 5e-9)
    columns = {"time": time,
               "v(pd)": AVDD - synthetic.step(time, 2e-6, AVDD, 5e-9),
               "v(az)": AVDD - synthetic.pulse(time, 10.3e-6, 12.7e-6, AVDD) - synthetic.pulse(time, 13.7e-6, 16.1e-6, AVDD),
               "v(top_r)": synthetic.pulse(time, 2.3e-6, 8e-6, AVDD) + synthetic.pulse(time, 10.5e-6, 12.5e-6, AVDD),
               "v(top_e)": synthetic.pulse(time, 2.1e-6, 10e-6, AVDD) + synthetic.pulse(time, 13.9e-6, 15.9e-6, AVDD)}
    for copy in ("a", "b"):
        reset = gains[0] * levels[f"v1{copy}"] + offsets[0]
        end = gains[1] * levels[f"v2{copy}"] + offsets[1]
        vout = np.where(time < 2e-6, 0.0, kept)
        for index in range(1, time.size):
            step = time[index] - time[index - 1]
            if time[index] >= 13.9e-6:
                level = end
            elif time[index] >= 10.5e-6:
                level = reset
            else:
                continue
            move = (level - vout[index - 1]) * (1.0 - np.exp(-step / tau_read))
            vout[index] = vout[index - 1] + max(move, -slew * step)
        columns[f"v(vout_{copy})"] = vout
    return columns


class Ctia(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "model_ctia.txt"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, **options):
        synthetic.write(self.path, ctia_waveform(**options))
        return model_params.ctia(self.path)

    def test_known_parameters(self):
        found = self.measure()
        self.assertAlmostEqual(found["V_PD"], 1.1, delta=1e-4)
        self.assertAlmostEqual(found["V_RESET"], 2.7, delta=1e-4)
        self.assertAlmostEqual(found["TAU_WAKE"], 0.5e-6, delta=0.02e-6)
        self.assertAlmostEqual(found["STEP"], -5e-3, delta=0.1e-3)
        self.assertAlmostEqual(found["I_LEAK"], 50e-12, delta=3e-12)
        self.assertAlmostEqual(found["CF"], 0.256e-12, delta=0.001e-12)
        self.assertAlmostEqual(found["TAU"], 20e-9, delta=2e-9)
        self.assertAlmostEqual(found["V_LOW"], 0.05, delta=1e-3)
        self.assertAlmostEqual(found["V_SOFT"], 0.1, delta=0.01)

    def test_signs_and_doubling(self):
        found = self.measure(step=+8e-3, leak=-40e-12, cf=0.512e-12, current=60e-9, tau=40e-9)
        self.assertAlmostEqual(found["STEP"], 8e-3, delta=0.1e-3)
        self.assertAlmostEqual(found["I_LEAK"], -40e-12, delta=3e-12)
        self.assertAlmostEqual(found["CF"], 0.512e-12, delta=0.002e-12)
        self.assertAlmostEqual(found["TAU"], 40e-9, delta=3e-9)

    def test_wider_bend(self):
        self.assertAlmostEqual(self.measure(soft=0.2)["V_SOFT"], 0.2, delta=0.02)

    def test_no_photocurrent_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(current=0.0)

    def test_missing_column_fails(self):
        columns = ctia_waveform()
        del columns["v(rst)"]
        synthetic.write(self.path, columns)
        with self.assertRaises(MeasureError):
            model_params.ctia(self.path)

    def test_no_floor_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(floor=-100.0, soft=0.01)


class SampleHold(unittest.TestCase):
    LEVELS = {"v1a": 2.7, "v2a": 1.5, "v1b": 2.4, "v2b": 2.4}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "model_sh.txt"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, levels=None, **options):
        levels = levels or self.LEVELS
        synthetic.write(self.path, sh_waveform(levels, **options))
        return model_params.sh(self.path, levels)

    def test_known_parameters(self):
        found = self.measure()
        self.assertAlmostEqual(found["GAIN_R"], 0.999, delta=1e-4)
        self.assertAlmostEqual(found["GAIN_E"], 0.998, delta=1e-4)
        self.assertAlmostEqual(found["OFFS_R"], 6e-3, delta=0.1e-3)
        self.assertAlmostEqual(found["OFFS_E"], -4e-3, delta=0.1e-3)
        self.assertNotIn("V_IDLE", found)
        self.assertAlmostEqual(found["TAU_READ"], 60e-9, delta=6e-9)
        self.assertAlmostEqual(found["SLEW_READ"], 2.5e6, delta=0.1e6)
        self.assertAlmostEqual(found["V_OFF"], 0.0, delta=1e-4)

    def test_read_slew_and_settling_apart(self):
        # the reset read's time constant and the end read's slew, each in two sizes
        for tau, slew in ((30e-9, 5e6), (60e-9, 2e6)):
            found = self.measure(tau_read=tau, slew=slew)
            self.assertAlmostEqual(found["TAU_READ"], tau, delta=0.1 * tau)
            self.assertAlmostEqual(found["SLEW_READ"], slew, delta=0.05 * slew)

    def test_settling_timed_from_an_overshoot(self):
        # the end read falls at the slew rate 120 mV past its level, then rings back with tau
        for tau in (40e-9, 90e-9):
            columns = sh_waveform(self.LEVELS, slew=2.5e6)
            time = columns["time"]
            for copy in ("a", "b"):
                vout = columns[f"v(vout_{copy})"]
                start, level = vout[np.searchsorted(time, 13.9e-6)], 0.998 * self.LEVELS[f"v2{copy}"] - 4e-3
                bottom = 13.9e-6 + (start - (level - 0.12)) / 2.5e6
                fall = (time >= 13.9e-6) & (time < bottom)
                vout[fall] = start - 2.5e6 * (time[fall] - 13.9e-6)
                rise = time >= bottom
                vout[rise] = level - 0.12 * np.exp(-(time[rise] - bottom) / tau)
            synthetic.write(self.path, columns)
            found = model_params.sh(self.path, self.LEVELS)
            self.assertAlmostEqual(found["TAU_READ"], tau, delta=0.1 * tau)
            self.assertAlmostEqual(found["SLEW_READ"], 2.5e6, delta=0.1e6)

    def test_end_read_without_fall_fails(self):
        levels = {"v1a": 2.0, "v2a": 2.05, "v1b": 2.4, "v2b": 2.4}
        with self.assertRaises(MeasureError):
            self.measure(levels)

    def test_reads_kept_apart(self):
        found = self.measure(gains=(0.98, 1.01), offsets=(-2e-3, 9e-3), tau_read=80e-9, slew=10e6)
        self.assertAlmostEqual(found["GAIN_R"], 0.98, delta=1e-4)
        self.assertAlmostEqual(found["GAIN_E"], 1.01, delta=1e-4)
        self.assertAlmostEqual(found["OFFS_R"], -2e-3, delta=0.1e-3)
        self.assertAlmostEqual(found["OFFS_E"], 9e-3, delta=0.1e-3)
        self.assertAlmostEqual(found["TAU_READ"], 80e-9, delta=8e-9)

    def test_equal_levels_fail(self):
        with self.assertRaises(MeasureError):
            self.measure(levels={"v1a": 2.7, "v2a": 1.5, "v1b": 2.7, "v2b": 1.5})

    def test_empty_file_fails(self):
        self.path.write_text("")
        with self.assertRaises(MeasureError):
            model_params.sh(self.path, self.LEVELS)


class ModelRun(unittest.TestCase):
    def test_reads_parsed(self):
        reads, reads_b = model_bench.parse_reads("read 0 28751.000 2.436 1.272 2.91e-13\nconversions 1\n"
                                                 "conversions_b 0\n")
        self.assertEqual((len(reads), len(reads_b)), (1, 0))
        self.assertAlmostEqual(reads[0][0], 28.751e-6)
        self.assertAlmostEqual(reads[0][1] - reads[0][2], 1.164)

    def test_garbled_read_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.parse_reads("read 0 28751.000 2.436\nconversions 1\nconversions_b 0\n")

    def test_unfinished_run_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.parse_reads("read 0 28751.000 2.436 1.272 2.91e-13\n")

    def test_setting_names_its_parameters(self):
        text = model_bench.overrides({"CF": 1e-12, "STEP": -1e-3, "TAU": 2e-8, "V_RESET": 2.5}, 2)
        self.assertIn(".CF2(1.000000000e-12)", text)
        self.assertIn(".STEP2(", text)
        self.assertIn(".TAU2(", text)
        self.assertIn(".V_RESET(2.5", text)
        self.assertNotIn(".CF(", text)


if __name__ == "__main__":
    unittest.main()
