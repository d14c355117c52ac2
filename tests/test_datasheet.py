# ------------------------------------------------------------------------------------------
# test_datasheet.py : datasheet tables from small result files
# ------------------------------------------------------------------------------------------
import contextlib
import io
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import make_datasheet as datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
CHANNEL = datasheet.load_config(datasheet.CHANNEL_CONFIG)
CORNERS = ["tt", "ss_cold", "ff_hot"]


def where(point):
    corner, setting, sample = point
    words = [corner]
    if setting is not None:
        words.append(f"csel={setting}.0")
    if sample is not None:
        words.append(f"sample {sample}")
    return " ".join(words)


def inside(row):
    """A value inside the row's limits."""
    spec = CHANNEL.rows[row]
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return (low + high) / 2
    if high is not None:
        return high / 2 if high > 0 else high
    return low + 1


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines, header=HEADER):
        (self.path / "values.csv").write_text(header + "".join(line + "\n" for line in lines))

    def run_of(self, not_run=None):
        return datasheet.Run(CHANNEL, self.path, not_run or {})

    def cells(self, row, setting=None, not_run=None):
        line = datasheet.row_line(self.run_of(not_run), row, "line", setting=setting)
        return dict(zip(["first", "second", "min", "typ", "max", "unit", "limit", "source", "result"],
                        datasheet.cells(line)))


class Summaries(Folder):
    def test_min_typ_max_in_both_orders(self):
        self.write(["slope_ratio,ss_cold,7.90,,schematic", "slope_ratio,tt,7.96,,schematic",
                    "slope_ratio,ff_hot,8.05,,schematic"])
        first = self.cells("slope_ratio")
        self.write(["slope_ratio,ff_hot,7.90,,schematic", "slope_ratio,tt,7.96,,schematic",
                    "slope_ratio,ss_cold,8.05,,schematic"][::-1])
        second = self.cells("slope_ratio")
        for cells in (first, second):
            self.assertEqual((cells["min"], cells["typ"], cells["max"]), ("7.90", "7.96", "8.05"))
            self.assertEqual(cells["result"], "met")
            self.assertEqual(cells["source"], "extracted core")

    def test_places_follow_the_values(self):
        lines = [f"inl,{corner} csel={setting}.0,0.1,% FS,schematic" for corner in CORNERS for setting in range(1, 4)]
        self.write(lines + ["inl,ss_cold csel=0.0,0.30,% FS,schematic", "inl,tt csel=0.0,0.20,% FS,schematic",
                            "inl,ff_hot csel=0.0,0.10,% FS,schematic"])
        cells = self.cells("inl", setting=0)
        self.assertEqual((cells["min"], cells["typ"], cells["max"]), ("0.100 (ff_hot)", "0.200", "0.300 (ss_cold)"))
        self.write(lines + ["inl,ff_hot csel=0.0,0.30,% FS,schematic", "inl,tt csel=0.0,0.20,% FS,schematic",
                            "inl,ss_cold csel=0.0,0.10,% FS,schematic"])
        cells = self.cells("inl", setting=0)
        self.assertEqual((cells["min"], cells["typ"], cells["max"]), ("0.100 (ss_cold)", "0.200", "0.300 (ff_hot)"))

    def test_settings_at_tt_give_a_range(self):
        self.write([f"gain_tt,tt csel={setting}.0,{value},,schematic" for setting, value in enumerate([0.99, 0.98, 1.01, 1.0])])
        cells = self.cells("gain_tt")
        self.assertEqual((cells["min"], cells["typ"], cells["max"]), ("-", "0.980 to 1.01", "-"))

    def test_samples_give_their_mean(self):
        self.write([f"slope_ratio_mismatch,tt sample {sample},{8.0 + 0.02 * (sample - 10.5)},,schematic"
                    for sample in range(1, 21)])
        cells = self.cells("slope_ratio_mismatch")
        self.assertEqual((cells["min"], cells["typ"], cells["max"]), ("7.81", "8.00 (mean)", "8.19"))

    def test_one_corner_goes_on_the_limit_side(self):
        self.write(["pd_current,ff_hot,15.5,nA,schematic"])
        cells = self.cells("pd_current")
        self.assertEqual((cells["min"], cells["typ"], cells["max"], cells["unit"]), ("-", "-", "15.5", "nA"))

    def test_conditions_name_what_the_bench_measures(self):
        self.write(["pd_current,ff_hot,15.5,nA,schematic"]
                   + [f"startup,{corner},2.3,us,schematic" for corner in CORNERS]
                   + [f"slope_ratio,{corner},7.96,,schematic" for corner in CORNERS])
        self.assertEqual(self.cells("pd_current")["second"], "avdd only, ff_hot")
        self.assertEqual(self.cells("startup")["second"], "10 us avdd ramp, every corner")
        self.assertEqual(self.cells("slope_ratio")["second"], "every corner")

    def test_measured_conditions_follow_the_benches(self):
        """The startup cell and section 12 name startup.sp's ramp; pd.sp measures avdd alone."""
        ramp = re.search(r"^\.param t_ramp=(\d+)u\s*$", (ROOT / "benches/startup.sp").read_text(), re.M)
        self.assertIsNotNone(ramp, "benches/startup.sp has no t_ramp in us")
        self.assertEqual(datasheet.MEASURED["startup"], f"{ramp.group(1)} us avdd ramp")
        self.assertIn(f"90% of a {ramp.group(1)} us ramp", (ROOT / "doc/datasheet.md.in").read_text())
        reads = re.findall(r"^meas tran \w+ avg (\S+)", (ROOT / "benches/pd.sp").read_text(), re.M)
        self.assertEqual(len(reads), 3, "benches/pd.sp: one average for each supply order")
        self.assertEqual(set(reads), {"i(vavdd)"})
        self.assertEqual(datasheet.MEASURED["pd_current"], "avdd only")

    def test_one_only_in_a_conditions_cell(self):
        points = [("ff_hot", None, None)]
        self.assertEqual(datasheet.conditions(CHANNEL, points, False), "ff_hot only")
        self.assertEqual(datasheet.conditions(CHANNEL, points, False, "dvdd only"), "dvdd only, ff_hot")
        self.assertEqual(datasheet.conditions(CHANNEL, points, False, "1 us ramp"), "1 us ramp, ff_hot only")
        points = [("tt", None, None), ("ss_cold", None, None)]
        self.assertEqual(datasheet.conditions(CHANNEL, points, False, "1 us ramp"), "1 us ramp, tt, ss_cold only")

    def test_bench_worst_goes_on_the_limit_side(self):
        self.write(["seq_setup,tt,9.22,ns,configured"])
        line = datasheet.row_line(self.run_of(), "seq_setup", "line", "flow corners", worst=True)
        self.assertEqual(datasheet.cells(line)[2:5], ["9.22", "-", "-"])

    def test_missed_limit_is_named(self):
        self.write(["ctia_noise,tt,46.5,nV/rtHz,schematic", "ctia_noise,ss_cold,40.8,nV/rtHz,schematic",
                    "ctia_noise,ff_hot,120,nV/rtHz,schematic"])
        cells = self.cells("ctia_noise")
        self.assertEqual(cells["result"], "missed at ff_hot (120)")
        self.assertEqual(cells["source"], "schematic")

    def test_not_run_row(self):
        self.write(["slope_ratio,tt,7.96,,schematic"])
        cells = self.cells("model_agree", not_run={"model_agree": "not built"})
        self.assertEqual(cells["typ"], "not run")
        self.assertEqual(cells["result"], "not run: not built")


class FailedRuns(Folder):
    def logs(self, figures, error_at=None):
        """One run folder for each point of ctia_pm, with pm_deg in its post.log unless None."""
        for point, value in figures.items():
            folder = self.path / "ctia_loop" / f"{point[0]}_csel_{point[1]}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("" if value is None else f"tau_int_v08_ns = 20\npm_deg = {value}\n")
            (folder / "run.log").write_text("Error: timestep too small\n" if point == error_at else "Note: done\n")

    def test_a_failed_corner_shows_as_failed(self):
        self.write(["slope_ratio,tt,7.96,,schematic"])
        figures = {(corner, setting, None): 80.0 + setting for corner in CORNERS for setting in range(4)}
        figures[("ff_hot", 2, None)] = None
        self.logs(figures, error_at=("ss_cold", 1, None))
        cells = self.cells("ctia_pm")
        self.assertEqual(cells["result"], "failed at ss_cold csel 1, ff_hot csel 2 (no figure)")
        self.assertEqual((cells["min"], cells["max"]), ("80.0", "83.0"))
        cells = self.cells("ctia_pm", setting=2)
        self.assertEqual(cells["typ"], "82.0")
        self.assertEqual(cells["result"], "failed at ff_hot csel 2 (no figure)")

    def test_a_failed_tt_shows_in_typ(self):
        self.write(["slope_ratio,tt,7.96,,schematic"])
        figures = {(corner, setting, None): 80.0 for corner in CORNERS for setting in range(4)}
        figures[("tt", 0, None)] = None
        self.logs(figures)
        self.assertEqual(self.cells("ctia_pm", setting=0)["typ"], "failed")

    def test_folders_of_a_row_with_other_settings(self):
        # signoff names a run by its settings in order, each as N or N.0
        for name in ("ff_hot_aggressor_1_csel_0", "ff_hot_aggressor_1.0_csel_0.0"):
            folder = self.path / "crosstalk" / name
            folder.mkdir(parents=True)
            found = self.run_of().folder_of("crosstalk", "ff_hot", 0, fixed={"aggressor": 1})
            self.assertEqual(found, folder)
            folder.rmdir()
        (self.path / "crosstalk" / "ff_hot_aggressor_0_csel_0").mkdir()
        self.assertIsNone(self.run_of().folder_of("crosstalk", "ff_hot", 0, must=False, fixed={"aggressor": 1}))
        (self.path / "channel" / "tt_csel_0_tint_3").mkdir(parents=True)
        self.assertEqual(self.run_of().folder_of("channel", "tt", 0, fixed={"tint": 3}),
                         self.path / "channel" / "tt_csel_0_tint_3")

    def test_missing_row_fails(self):
        self.write(["slope_ratio,tt,7.96,,schematic"])
        with self.assertRaisesRegex(datasheet.DatasheetError, "no row ctia_pm"):
            self.cells("ctia_pm")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "no such file"):
            self.cells("slope_ratio")


class Garbled(Folder):
    def expect_failure(self, lines, header=HEADER):
        self.write(lines, header)
        with self.assertRaises(datasheet.DatasheetError):
            self.cells("slope_ratio")

    def test_value_not_a_number(self):
        self.expect_failure(["slope_ratio,tt,7.9x6,,schematic"])

    def test_value_not_finite(self):
        self.expect_failure(["slope_ratio,tt,nan,,schematic"])

    def test_short_line(self):
        self.expect_failure(["slope_ratio,tt,7.96,schematic"])

    def test_blank_line(self):
        self.expect_failure(["slope_ratio,tt,7.96,,schematic", "", "slope_ratio,ff_hot,7.93,,schematic"])

    def test_unknown_corner(self):
        self.expect_failure(["slope_ratio,ss_hot,7.96,,schematic"])

    def test_other_settings_are_read(self):
        self.write(["crosstalk_b_by_a,tt aggressor=0 csel=0,0.003,% FS,schematic"])
        values, _ = datasheet.read_values(self.path / "values.csv", CORNERS)
        self.assertEqual(values["crosstalk_b_by_a"], {("tt", 0, None): 0.003})
        self.write(["crosstalk_b_by_a,tt aggressor=x csel=0,0.003,% FS,schematic"])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(self.path / "values.csv", CORNERS)

    def test_unreadable_setting(self):
        self.expect_failure(["slope_ratio,tt csel=0.5,7.96,,schematic"])

    def test_twice(self):
        self.expect_failure(["slope_ratio,tt,7.96,,schematic", "slope_ratio,tt,7.95,,schematic"])

    def test_header(self):
        self.expect_failure(["slope_ratio,tt,7.96,,schematic"], header="row,where,value\n")

    def test_point_the_row_does_not_run(self):
        self.expect_failure(["slope_ratio,tt csel=0.0,7.96,,schematic"])


class Sources(unittest.TestCase):
    def test_benches_of_the_channel(self):
        self.assertEqual(datasheet.bench_source(CHANNEL, "channel"), "extracted core")
        self.assertEqual(datasheet.bench_source(CHANNEL, "startup"), "extracted core")
        self.assertEqual(datasheet.bench_source(CHANNEL, "ctia_noise"), "schematic")
        self.assertEqual(datasheet.bench_source(CHANNEL, "sh_loop"), "schematic")
        self.assertEqual(datasheet.bench_source(CHANNEL, "model"), "model against extracted core")
        self.assertIn("gain_shift_a_pct", datasheet.TRANSISTOR_FIGURES["model"][1])
        self.assertNotIn("end_err_pct", datasheet.TRANSISTOR_FIGURES["model"][1])

    def test_instances_through_includes_and_definitions(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "cells.inc").write_text(".subckt wrap a b\nXc a b\n+ ctia_core w=1u\n.ends wrap\n"
                                              ".subckt ctia_core a b\n.ends ctia_core\n")
            (folder / "used.sp").write_text("title\n.include cells.inc\nXw n1 n2 wrap\n.end\n")
            (folder / "unused.sp").write_text("title\n.include cells.inc\n* Xw n1 n2 wrap\n"
                                              ".control\nxw n1 n2 wrap\n.endc\n.end\n")
            self.assertIn("ctia_core", datasheet.instantiated(folder / "used.sp"))
            self.assertNotIn("ctia_core", datasheet.instantiated(folder / "unused.sp"))
            (folder / "broken.sp").write_text("title\n.include missing.inc\n.end\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.instantiated(folder / "broken.sp")

    def test_recordings_are_skipped_where_missing(self):
        deck = datasheet.ROOT / "benches" / "rig.inc"
        self.assertIn("../build/rtl/replay/dual_drop.inc", deck.read_text())
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "rec.sp").write_text(f"title\n.include {datasheet.ROOT}/build/rtl/none/rec.inc\n.end\n")
            self.assertEqual(datasheet.instantiated(folder / "rec.sp"), set())


class Noise(unittest.TestCase):
    def test_kt_c_of_two_samples(self):
        self.assertAlmostEqual(datasheet.kt_c_difference(26.85) * 1e6, 203.5, delta=0.1)

    def test_noise_gain(self):
        self.assertAlmostEqual(datasheet.noise_gain(0), (2.25 + 0.29 * 12.25 / 10) / 0.25, places=9)
        self.assertAlmostEqual(datasheet.noise_gain(3), (4 + 0.29 * 14 / 10) / 2, places=9)

    def test_spectrum_through_two_points(self):
        flicker, white = datasheet.spectrum(math.sqrt(2e-15 / 1e3 + 1e-16), math.sqrt(2e-15 / 1e4 + 1e-16))
        self.assertAlmostEqual(flicker / 2e-15, 1.0, places=6)
        self.assertAlmostEqual(white / 1e-16, 1.0, places=6)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.spectrum(50e-9, 50e-9 / math.sqrt(10))

    def test_double_sample_against_the_integral(self):
        tau, gap = 20e-9, 9.7e-6
        self.assertAlmostEqual(datasheet.cds_variance(0.0, 1.0, tau, gap) * 2 * tau, 1.0, places=6)
        # flicker alone: 4 sin^2(pi f gap) / f through the loop, integrated in x = 2 pi f gap
        ratio, step, total = tau / gap, 0.05, 0.0
        for index in range(1, 40001):
            x = index * step
            total += (1 - math.cos(x)) / (x * (1 + (ratio * x) ** 2)) * (0.5 if index == 40000 else 1.0)
        total = 2 * (total * step + 0.5 * math.log(1 + 1 / (ratio * 2000) ** 2))
        self.assertAlmostEqual(datasheet.cds_variance(1.0, 0.0, tau, gap) / total, 1.0, delta=1e-3)


class NoiseTable(Folder):
    def test_white_amplifier_at_csel_0(self):
        lines = [f"ctia_noise,{corner},20,nV/rtHz,schematic" for corner in CORNERS]
        lines += [f"ctia_pm,{corner} csel={setting}.0,80,deg,schematic" for corner in CORNERS for setting in range(4)]
        self.write(lines)
        for corner in CORNERS:
            (self.path / "ctia_noise" / corner).mkdir(parents=True)
            (self.path / "ctia_noise" / corner / "run.log").write_text("vn_1k_nv = 20\nvn_10k_nv = 20\n")
            for setting in range(4):
                folder = self.path / "ctia_loop" / f"{corner}_csel_{setting}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text("tau_int_v08_ns = 20\ntau_int_v14_ns = 30\npm_deg = 80\n")
        table = {(line.first, line.second): datasheet.cells(line) for line in datasheet.noise_lines(self.run_of())}
        # 20 nV/rtHz white over 1/(2 tau) of 20 ns: 100 uV at g, times the noise gain of 10.42
        self.assertEqual(table[("csel 0 (0.25 pF)", "CTIA, after the difference")][3], "1,042")
        self.assertEqual(table[("hold capacitors, kT/C of two samples", "every setting")][3], "204")
        self.assertEqual(table[("csel 0 (0.25 pF)", "total at vout")][3], "1,062")


class Generation(Folder):
    def generate(self, template):
        (self.path / "page.md.in").write_text(template)
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            code = datasheet.main([str(self.path), "--run", "test run", "--template", str(self.path / "page.md.in"),
                                   "--output", str(self.path / "page.md"), "--not-run", "seq_bench=not built",
                                   "--not-run", "seq_reset=not built"])
        return code, errors.getvalue()

    def every_row(self, leave_out=()):
        lines = []
        for row in CHANNEL.rows:
            if row not in leave_out and row not in ("seq_bench", "seq_reset"):
                spec = CHANNEL.rows[row]
                lines += [f"{row},{where(point)},{inside(row)},{spec.get('unit', '')},schematic"
                          for point in datasheet.expected(CHANNEL, row)]
        self.write(lines)

    def test_tables_are_written(self):
        self.every_row()
        code, errors = self.generate("Made from {{run}}.\n\n{{table:electrical}}\n\n{{table:sequencer}}\n")
        self.assertEqual(code, 0, errors)
        text = (self.path / "page.md").read_text()
        self.assertIn("Made from test run.", text)
        self.assertIn("| Slope ratio, csel 0 over csel 3 (slope_ratio)", text)
        self.assertIn("not run: not built", text)
        self.assertEqual(text.count("| met"), len(datasheet.ELECTRICAL) + len(datasheet.SEQUENCER) - 2)

    def test_missing_row_stops_the_script(self):
        self.every_row(leave_out=("debias",))
        code, errors = self.generate("{{table:electrical}}\n")
        self.assertEqual(code, 1)
        self.assertIn("no row debias", errors)
        self.assertFalse((self.path / "page.md").exists())

    def test_unknown_placeholder_stops_the_script(self):
        self.every_row()
        code, errors = self.generate("{{table:electrical}}\n{{table:spectra}}\n")
        self.assertEqual(code, 1)
        self.assertIn("unknown table spectra", errors)


class OwnRows(Folder):
    def test_tint_is_read_and_own_bounds_say_so(self):
        self.write(["inl_tint3,tt csel=0.0 tint=3.0,0.2,% FS,schematic"])
        locked = datasheet.load_config(datasheet.LOCKED_LIMITS)
        line = datasheet.row_line(self.run_of(), "inl_tint3", "line", locked=locked)
        cells = datasheet.cells(line)
        self.assertIn("own bound", cells[6])
        self.assertNotIn("stretch", cells[6])
        self.assertEqual(cells[8], "met")
        self.assertEqual(datasheet.own_rows(self.run_of(), locked),
                         ["crosstalk_b_by_a", "crosstalk_a_by_b", "inl_tint3", "gain_tint3", "dual_gain_a",
                          "dual_gain_b", "dual_inl_a", "dual_inl_b", "active_current_dual", "interlock"])

    def test_locked_row_keeps_its_limit(self):
        self.write([f"inl,{where(point)},0.2,% FS,schematic" for point in datasheet.expected(CHANNEL, "inl")])
        locked = datasheet.load_config(datasheet.LOCKED_LIMITS)
        cells = datasheet.cells(datasheet.row_line(self.run_of(), "inl", "line", locked=locked))
        self.assertEqual(cells[6], "at most 1")

    def test_unreadable_tint_fails(self):
        for text in ["tt csel=0.0 tint=4.0", "tt csel=0.0 tint=x"]:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.parse_where(text, CORNERS, "here")

    def test_rows_over_several_tints_are_refused(self):
        rows = {"r": {"figure": "channel.inl_pct", "at": {"csel": 0, "tint": [0, 3]}}}
        config = datasheet.Config(name="x", corners=CHANNEL.corners, rows=rows, benches=CHANNEL.benches,
                                  drawn=CHANNEL.drawn)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.expected(config, "r")


class WakeSweep(Folder):
    def log(self, corner, count, value):
        run = self.path / f"{corner}_wake_sweep_{count}"
        run.mkdir()
        (run / "post.log").write_text(f"t_wake_us = {count / 10}\nsettle_err_pct = {value}\n")

    def test_known_values_and_the_worst_in_both_orders(self):
        values = {50: [0.7, 0.2, 0.008], 80: [0.04, 0.017, 0.012], 100: [0.01, 0.007, 0.2]}
        for count, row in values.items():
            for corner, value in zip(CORNERS, row):
                self.log(corner, count, value)
        text = datasheet.wake_sweep(self.path, CORNERS)
        lines = text.splitlines()
        self.assertIn("missed (0.700)", lines[2])
        self.assertIn("| met", lines[3])
        self.assertIn("missed (0.200)", lines[4])
        self.assertIn("50 (5 us)", lines[2])

    def test_missing_or_garbled_run_fails(self):
        for count in (50, 80, 100):
            for corner in CORNERS:
                if (count, corner) != (80, "ff_hot"):
                    self.log(corner, count, 0.01)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.wake_sweep(self.path, CORNERS)
        self.log("ff_hot", 80, "nan")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.wake_sweep(self.path, CORNERS)


class Included(Folder):
    def test_table_is_taken_as_it_stands(self):
        (self.path / "t.md").write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
        self.assertEqual(datasheet.included(self.path / "t.md"), "| a | b |\n|---|---|\n| 1 | 2 |")

    def test_missing_or_empty_fails(self):
        (self.path / "t.md").write_text("no table here\n")
        for path in [self.path / "none.md", self.path / "t.md"]:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.included(path)


if __name__ == "__main__":
    unittest.main()


class ReadmeBlock(unittest.TestCase):
    MAKERS = {"electrical": lambda: "| e |", "model": lambda: "| m |", "sequencer": lambda: "| s |",
              "own": lambda: "| o |"}

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "README.md"
        path.write_text(text)
        return path

    def test_block_replaced(self):
        path = self.write(f"# x\n\n{datasheet.RESULTS_BEGIN}\nold table\n{datasheet.RESULTS_END}\n\nafter\n")
        text = datasheet.results_block(path, self.MAKERS, "run of commit abc1234")
        self.assertNotIn("old table", text)
        self.assertIn("run of commit abc1234", text)
        self.assertLess(text.index("| e |"), text.index("| s |"))
        self.assertLess(text.index("| s |"), text.index("| o |"))
        self.assertTrue(text.endswith(f"{datasheet.RESULTS_END}\n\nafter\n"))

    def test_missing_or_swapped_markers_fail(self):
        for text in ["# x\nno markers\n", f"{datasheet.RESULTS_END}\n{datasheet.RESULTS_BEGIN}\n",
                     f"{datasheet.RESULTS_BEGIN}\n{datasheet.RESULTS_BEGIN}\n{datasheet.RESULTS_END}\n"]:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.results_block(self.write(text), self.MAKERS, "run")
