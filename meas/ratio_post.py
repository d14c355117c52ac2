# ------------------------------------------------------------------------------------------
# ratio_post.py : slope ratio of the smallest to the largest Cf
# ------------------------------------------------------------------------------------------
"""Post of the ratio bench. Each file holds one core's ramp; its slope per unit input current is
the least-squares slope of out from reset release to the end of the window over the mean current
into din in that window. Prints slope_ratio, csel 0 over csel 3 (ideally 8)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table, run_post  # noqa: E402

CORES = {"ratio_small.txt": ("out", "vmeas", "xsmall", "csel_n", 0),
         "ratio_large.txt": ("out3", "vmeas3", "xlarge", "csel3_n", 3)}
END_MARKER = "v(end_n)"    # bench-only, 0 to 1 V at the end of the window
WINDOW = (9e-6, 11e-6)     # s, release to end: 10 us in the channel


def transimpedance(path):
    """Slope of out over mean input current (V/s per A, i.e. 1/F) of one core's ramp."""
    out, meter, unit, marker, expected_setting = CORES[path.name]
    columns = ["time", f"v({out})", f"i({meter})", f"v({unit}.rst_h)", END_MARKER, f"v({marker})"]
    table = read_table(path, columns, minimum_rows=100)
    setting = round(float(table[columns[5]][-1]))
    if setting != expected_setting:
        raise MeasureError(f"{path.name} was run at csel {setting}, not {expected_setting}")
    time, supply = table["time"], float(max(table[columns[3]]))
    release = ramp.first_crossing(time, table[columns[3]], 0.1 * supply, -1, what="reset release")
    end = ramp.first_crossing(time, table[END_MARKER], 0.5, +1, release, "end of the window")
    if not WINDOW[0] <= end - release <= WINDOW[1]:
        raise MeasureError(f"{path.name}: window of {1e6 * (end - release):.4g} us, not about 10 us")
    slope, _, _ = ramp.line_fit(time, table[columns[1]], release, end)
    if slope >= 0:
        raise MeasureError(f"{path.name}: out does not ramp down")
    margin = 0.1 * (end - release)
    current = ramp.charge(time, table[columns[2]], release + margin, end - margin) / (end - release - 2 * margin)
    if current <= 0:
        raise MeasureError(f"{path.name}: no input current")
    return -slope / current


def main(folder):
    small = transimpedance(folder / "ratio_small.txt")
    large = transimpedance(folder / "ratio_large.txt")
    print_figure("cf_small_pf", 1e12 / small)
    print_figure("cf_large_pf", 1e12 / large)
    print_figure("slope_ratio", small / large)


if __name__ == "__main__":
    run_post(main, "ratio_post")
