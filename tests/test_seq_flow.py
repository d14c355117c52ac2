# ------------------------------------------------------------------------------------------
# test_seq_flow.py : figures of the sequencer's flow script from known reports
# ------------------------------------------------------------------------------------------
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import seq_figures  # noqa: E402

# Three markers, as the detailed router writes them
DRC = """violation type: Metal Spacing
\tsrcs: net:_061_
\tbbox = (95.9000, 62.7250) - (96.1000, 62.9000) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_000_ net:_076_
\tbbox = (95.9350, 74.0400) - (96.1000, 74.1950) on Layer Metal2
violation type: Short
\tsrcs: net:_143_ net:clknet_0_clk
\tbbox = (59.9000, 81.5800) - (60.1000, 81.7550) on Layer Metal3
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 56, "detailedroute__route__drc_errors": count})


def session(setup, hold, antenna=0, unrouted=0):
    return ("Startpoint: en (input port clocked by clk)\n                                  0.13   slack (MET)\n"
            f"figure setup_slack_ns {setup}\nfigure hold_slack_ns {hold}\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            f"figure antenna_violations {antenna}\nfigure unrouted_nets {unrouted}\n")


class Session(unittest.TestCase):
    def test_known_answer(self):
        found = seq_figures.read_session(session(9.2477, 0.383, antenna=2))
        self.assertEqual(found, {"setup_slack_ns": 9.2477, "hold_slack_ns": 0.383,
                                 "antenna_violations": 2, "unrouted_nets": 0})

    def test_missing_figure_fails(self):
        text = session(9.2, 0.38).replace("figure hold_slack_ns 0.38\n", "")
        with self.assertRaisesRegex(ValueError, "hold_slack_ns"):
            seq_figures.read_session(text)

    def test_nothing_timed_fails(self):
        for value in ("1e+30", "-1e+30", "inf", "nan"):
            with self.subTest(value=value), self.assertRaises(ValueError):
                seq_figures.read_session(session(value, 0.38))

    def test_garbled_lines_fail(self):
        for text in (session(9.2, 0.38) + "figure hold_slack_ns 0.5\n",
                     session(9.2, 0.38).replace("figure unrouted_nets 0", "figure unrouted_nets"),
                     session(9.2, 0.38).replace("antenna_violations 0", "antenna_violations 1.5"),
                     session(9.2, "0.38ns"), ""):
            with self.subTest(text=text[-40:]), self.assertRaises(ValueError):
                seq_figures.read_session(text)


class Drc(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(seq_figures.count_drc(DRC), 3)

    def test_clean_report_is_empty(self):
        self.assertEqual(seq_figures.route_drc("", metrics(0)), 0)

    def test_garbled_report_fails(self):
        for text in ("\tsrcs: net:_061_\n", "Number of violations = 3\n", DRC + "truncated bbox = (95.9\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                seq_figures.count_drc(text)

    def test_report_must_agree_with_router(self):
        self.assertEqual(seq_figures.route_drc(DRC, metrics(3)), 3)
        with self.assertRaisesRegex(ValueError, "router counted 0"):
            seq_figures.route_drc(DRC, metrics(0))
        with self.assertRaisesRegex(ValueError, "router counted 3"):
            seq_figures.route_drc("", metrics(3))

    def test_missing_or_garbled_metrics_fail(self):
        with self.assertRaises(KeyError):
            seq_figures.route_drc("", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
        with self.assertRaises(ValueError):
            seq_figures.route_drc("", metrics(0)[:-7])


class Figures(unittest.TestCase):
    def test_worst_corner_in_both_orders(self):
        for slow, fast in (((9.25, 0.38), (9.57, 0.13)), ((9.57, 0.13), (9.25, 0.38))):
            with self.subTest(slow=slow):
                out = seq_figures.figures("", metrics(0), {"slow": session(*slow), "fast": session(*fast)})
                self.assertEqual(out["setup_slack_ns"], 9.25)
                self.assertEqual(out["hold_slack_ns"], 0.13)
                self.assertEqual(out["setup_slack_slow_ns"], slow[0])
                self.assertEqual(out["hold_slack_fast_ns"], fast[1])

    def test_negative_slack_is_kept(self):
        out = seq_figures.figures("", metrics(0), {"slow": session(-0.4, 0.38), "fast": session(9.5, -0.02)})
        self.assertEqual((out["setup_slack_ns"], out["hold_slack_ns"]), (-0.4, -0.02))

    def test_violations_add_up(self):
        out = seq_figures.figures(DRC, metrics(3), {"slow": session(9.2, 0.38, antenna=2, unrouted=1),
                                                    "fast": session(9.5, 0.13, antenna=2, unrouted=1)})
        self.assertEqual((out["violations"], out["drc_violations"], out["antenna_violations"],
                          out["unrouted_nets"]), (6, 3, 2, 1))


class Script(unittest.TestCase):
    def run_script(self, folder, drc=DRC, count=3, fast=True):
        folder = Path(folder)
        (folder / "drc.rpt").write_text(drc)
        (folder / "route.json").write_text(metrics(count))
        (folder / "slow.log").write_text(session(9.25, 0.38))
        args = [sys.executable, str(ROOT / "flow" / "seq_figures.py"), str(folder / "drc.rpt"),
                str(folder / "route.json"), f"slow={folder / 'slow.log'}", f"fast={folder / 'fast.log'}"]
        if fast:
            (folder / "fast.log").write_text(session(9.57, 0.13))
        return subprocess.run(args, capture_output=True, text=True)

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("setup_slack_ns = 9.2500\n", result.stdout)
            self.assertIn("hold_slack_ns = 0.1300\n", result.stdout)
            self.assertIn("violations = 3\n", result.stdout)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder, fast=False)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_disagreeing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder, drc="", count=3)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("violations =", result.stdout)


if __name__ == "__main__":
    unittest.main()
