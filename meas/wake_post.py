# ------------------------------------------------------------------------------------------
# wake_post.py : wake-up time and first-conversion error
# ------------------------------------------------------------------------------------------
"""Post of the wake bench. t_wake_us runs from power-down release (pd at the bias generator
falling through half the supply) to the first reset release. settle_err_pct is the first
conversion's read difference against the third's, in % of full scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion, ramp  # noqa: E402
from meas.wavefile import print_figure, read_table, run_post  # noqa: E402

CONVERSIONS = 3


def main(folder):
    path = folder / "wake.txt"
    table = read_table(path, ["time", "v(xdut.pd_h)", "v(xdut.rst_h)"], minimum_rows=100)
    time, supply = table["time"], float(max(table["v(xdut.pd_h)"]))
    wake = ramp.first_crossing(time, table["v(xdut.pd_h)"], supply / 2, -1, what="power-down release")
    runs, after = [], wake
    for _ in range(CONVERSIONS):
        runs.append(conversion.analyse(path, after=after))
        after = runs[-1].end_sample
    first, steady = (run.reset_level - run.end_level for run in (runs[0], runs[-1]))
    print_figure("t_wake_us", 1e6 * (runs[0].release - wake))
    print_figure("first_diff_v", first)
    print_figure("steady_diff_v", steady)
    print_figure("settle_err_pct", 100 * abs(first - steady) / ramp.FULL_SCALE)


if __name__ == "__main__":
    run_post(main, "wake_post")
