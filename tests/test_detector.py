# ------------------------------------------------------------------------------------------
# test_detector.py : largest detector for 1% FS INL, from a synthetic record
# ------------------------------------------------------------------------------------------
import math
import tempfile
import unittest
from pathlib import Path

from meas import detector
from meas.wavefile import MeasureError

NAMES = {2.0: "2p", 10.0: "10p", 50.0: "50p"}


def inl_line(corner, setting, capacitance):
    """INL growing with the detector: 1% FS at 30 pF at tt, 20 pF at ff_hot, 40 pF at ss_cold."""
    crossing = {"tt": 30.0, "ff_hot": 20.0, "ss_cold": 40.0}[corner] * (1 + setting)
    return 0.1 + 0.9 * capacitance / crossing


class Record:
    """A spec folder as the detector run leaves it: values.csv with the rows that passed, and the
    channel and noise runs' folders with their logs."""

    def __init__(self, folder, inl=inl_line, in_csv=("gain_cdet", "noise_cdet"), failed=()):
        self.folder = Path(folder)
        lines = [",".join(detector.values_file.HEADER)]
        for corner in detector.CORNERS:
            for setting in detector.SETTINGS:
                for capacitance in detector.DETECTORS:
                    name = NAMES[capacitance]
                    point = (corner, setting, capacitance)
                    figures = {"inl_cdet": inl(corner, setting, capacitance), "gain_cdet": 0.98 - 1e-4 * capacitance,
                               "noise_cdet": 4 + 0.25 * capacitance}
                    for row in in_csv:
                        unit = "fA/rtHz" if row == "noise_cdet" else ""
                        lines.append(f"{row},{corner} cdet={name} csel={setting},{figures[row]:.6g},{unit},schematic")
                    run = self.folder / "channel" / f"{corner}_cdet_{name}_csel_{setting}"
                    run.mkdir(parents=True)
                    if point in failed:
                        (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n")
                        continue
                    (run / "run.log").write_text("Using KLU as Direct Linear Solver\n")
                    difference = detector.PHOTO_READ * (0.97 - 2e-4 * capacitance)
                    (run / "post.log").write_text(f"inl_pct = {figures['inl_cdet']:.6g}\ngain = {figures['gain_cdet']:.6g}\n"
                                                  f"reset_level_v = 2.7\nend_level_v = {2.7 - difference:.9g}\n")
                    noise = self.folder / "detector_noise" / f"{corner}_cdet_{name}_csel_{setting}"
                    noise.mkdir(parents=True)
                    (noise / "run.log").write_text(f"in_1k_fa = {figures['noise_cdet']:.6g}\n")
        (self.folder / "values.csv").write_text("\n".join(lines) + "\n")


class Largest(unittest.TestCase):
    def test_interpolated(self):
        found = detector.largest_detector([(2, 0.2), (10, 0.5), (50, 1.5)])
        self.assertAlmostEqual(found.capacitance, 30.0, places=9)
        self.assertEqual(found.how, "interpolated")

    def test_order_of_points(self):
        found = detector.largest_detector([(50, 1.5), (2, 0.2), (10, 0.5)])
        self.assertAlmostEqual(found.capacitance, 30.0, places=9)

    def test_first_crossing(self):
        # a later point back under the limit does not lift the crossing at 6 pF
        found = detector.largest_detector([(2, 0.5), (10, 1.5), (50, 0.8)])
        self.assertAlmostEqual(found.capacitance, 6.0, places=9)

    def test_extrapolated_above(self):
        found = detector.largest_detector([(2, 0.1), (10, 0.3), (50, 0.7)])
        self.assertAlmostEqual(found.capacitance, 80.0, places=9)
        self.assertEqual(found.how, "extrapolated above 50 pF")

    def test_extrapolated_below(self):
        found = detector.largest_detector([(2, 1.1), (10, 1.9), (50, 4.0)])
        self.assertAlmostEqual(found.capacitance, 1.0, places=9)
        self.assertEqual(found.how, "extrapolated below 2 pF")

    def test_none(self):
        found = detector.largest_detector([(2, 1.4), (10, 1.6), (50, 2.0)])
        self.assertEqual((found.capacitance, found.how), (0.0, "none"))

    def test_not_bounded(self):
        found = detector.largest_detector([(2, 0.5), (10, 0.4), (50, 0.3)])
        self.assertTrue(math.isinf(found.capacitance))
        self.assertEqual(found.how, "not bounded")

    def test_unusable_points_fail(self):
        for points in ([(2, 0.5)], [(2, 0.5), (2, 0.7)], [(2, 0.5), (10, math.nan)]):
            with self.assertRaises(MeasureError):
                detector.largest_detector(points)


class Reading(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name) / "spec"

    def tearDown(self):
        self.temporary.cleanup()

    def test_where_either_order(self):
        self.assertEqual(detector.parse_where("tt cdet=50p csel=0.0"), ("tt", 0, 50.0))
        self.assertEqual(detector.parse_where("ss_cold csel=3 cdet=2e-12"), ("ss_cold", 3, 2.0))
        self.assertEqual(detector.parse_folder("ff_hot_cdet_10p_csel_2.0"), ("ff_hot", 2, 10.0))

    def test_garbled_where_fails(self):
        for text in ("tt cdet=7p csel=0", "tt cdet=50p", "nokit cdet=50p csel=0", "tt cdet=50p csel=5",
                     "tt cdet=50x csel=0", "tt cdet=50p csel=0 csel=1"):
            with self.assertRaises(MeasureError, msg=text):
                detector.parse_where(text)

    def test_record_from_csv_and_logs(self):
        # inl failed at 50 pF, so signoff left it out of values.csv: it comes from the logs
        Record(self.folder)
        record = detector.read_record(self.folder)
        self.assertAlmostEqual(record["inl_cdet"][("tt", 0, 50.0)], 0.1 + 0.9 * 50 / 30, places=5)
        self.assertAlmostEqual(record["noise_cdet"][("ff_hot", 3, 10.0)], 6.5, places=5)
        self.assertAlmostEqual(record["gain_photo"][("ss_cold", 1, 50.0)], 0.96, places=6)

    def test_corners_and_settings_kept_apart(self):
        Record(self.folder)
        largest = detector.largest_table(detector.read_record(self.folder))
        self.assertAlmostEqual(largest[("tt", 0)].capacitance, 30.0, places=3)
        self.assertAlmostEqual(largest[("ff_hot", 0)].capacitance, 20.0, places=3)
        self.assertAlmostEqual(largest[("ss_cold", 1)].capacitance, 80.0, places=3)
        self.assertEqual(largest[("ss_cold", 1)].how, "extrapolated above 50 pF")

    def test_every_corner_takes_the_smallest(self):
        def record(tt, ff_hot):
            return {(corner, 0): detector.Largest(value, "interpolated")
                    for corner, value in (("ss_cold", 45.0), ("tt", tt), ("ff_hot", ff_hot))}
        self.assertEqual(detector.every_corner(record(30.0, 20.0), 0).capacitance, 20.0)
        self.assertEqual(detector.every_corner(record(20.0, 30.0), 0).capacitance, 20.0)

    def test_failed_run_below_the_crossing_is_unknown(self):
        Record(self.folder, failed=[("tt", 0, 10.0)])
        record = detector.read_record(self.folder)
        self.assertIsNone(record["inl_cdet"][("tt", 0, 10.0)])
        largest = detector.largest_table(record)
        self.assertIsNone(largest[("tt", 0)])
        self.assertIsNone(detector.every_corner(largest, 0))
        self.assertIn("run failed", detector.tables(record, largest, "test run"))

    def test_failed_run_above_the_crossing_keeps_it(self):
        Record(self.folder, inl=lambda corner, setting, capacitance: 0.1 + 0.9 * capacitance / 6,
               failed=[("ff_hot", 0, 50.0)])
        largest = detector.largest_table(detector.read_record(self.folder))
        self.assertAlmostEqual(largest[("ff_hot", 0)].capacitance, 6.0, places=3)

    def test_failed_run_above_an_extrapolation_is_unknown(self):
        Record(self.folder, failed=[("ff_hot", 0, 50.0)])
        self.assertIsNone(detector.largest_table(detector.read_record(self.folder))[("ff_hot", 0)])

    def test_post_without_figures_is_a_failed_run(self):
        Record(self.folder)
        (self.folder / "channel" / "tt_cdet_2p_csel_1" / "post.log").write_text("channel_post: no release found\n")
        record = detector.read_record(self.folder)
        self.assertIsNone(record["inl_cdet"][("tt", 1, 2.0)])
        self.assertIsNone(record["gain_photo"][("tt", 1, 2.0)])
        self.assertIsNone(detector.largest_table(record)[("tt", 1)])

    def test_missing_run_fails(self):
        Record(self.folder)
        for path in sorted((self.folder / "channel" / "tt_cdet_50p_csel_2").iterdir()):
            path.unlink()
        (self.folder / "channel" / "tt_cdet_50p_csel_2").rmdir()
        with self.assertRaises(MeasureError):
            detector.read_record(self.folder)

    def test_missing_values_fail(self):
        Record(self.folder)
        (self.folder / "values.csv").unlink()
        with self.assertRaises(MeasureError):
            detector.read_record(self.folder)

    def test_garbled_values_fail(self):
        Record(self.folder)
        path = self.folder / "values.csv"
        text = path.read_text()
        for garbled in (text.replace("row,where", "row,place"), text.replace(",4.5,", ",4.5x,"),
                        text.replace("tt cdet=2p csel=0,", "tt cdet=2p,")):
            path.write_text(garbled)
            with self.assertRaises(MeasureError):
                detector.read_record(self.folder)

    def test_garbled_log_fails(self):
        Record(self.folder)
        (self.folder / "channel" / "tt_cdet_50p_csel_0" / "post.log").write_text("inl_pct = 1.5x\n")
        with self.assertRaises(MeasureError):
            detector.read_record(self.folder)

    def test_run_without_figure_fails(self):
        Record(self.folder)
        (self.folder / "channel" / "tt_cdet_50p_csel_0" / "post.log").write_text("gain = 0.98\n")
        with self.assertRaises(MeasureError):
            detector.read_record(self.folder)


class Outputs(unittest.TestCase):
    def test_table_csv_and_plot(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            Record(folder / "spec")
            status = detector.main([str(folder / "spec"), str(folder / "detector.png"), str(folder / "detector.md"),
                                    "--run", "test run"])
            self.assertEqual(status, 0)
            table = (folder / "detector.md").read_text()
            self.assertRegex(table, r"\| csel 0 \(0\.25 pF\) +\| 40 pF +\| 30 pF +\| 20 pF +\| 20 pF +\|")
            self.assertIn("1.6*", table)
            rows = (folder / "detector.csv").read_text().splitlines()
            self.assertEqual(len(rows), 1 + 36)
            self.assertGreater((folder / "detector.png").stat().st_size, 5000)

    def test_missing_folder_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            status = detector.main([str(folder / "none"), str(folder / "p.png"), str(folder / "t.md"), "--run", "x"])
            self.assertEqual(status, 1)
            self.assertFalse((folder / "t.md").exists())


if __name__ == "__main__":
    unittest.main()
