# ------------------------------------------------------------------------------------------
# channel_post.py : figures of one conversion of the whole channel
# ------------------------------------------------------------------------------------------
"""Post of the channel bench. Reads channel.txt and prints inl_pct, gain, debias_mv, i_avdd_ua
and, for the design review, out_min_v, the hold capacitors' top-plate extremes and the longest
overlap of two sample-and-hold switches that must never conduct together, from power-down release
on. The sampling window must be the one that the bench's tint marker sets."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table, run_post  # noqa: E402

GATES = {"az": "v(xdut.xcore.xhold.g_az)", "out_r": "v(xdut.xcore.xsh_a.g_or)", "out_e": "v(xdut.xcore.xsh_a.g_oe)",
         "in_r": "v(xdut.xcore.xsh_a.g_ir)", "in_e": "v(xdut.xcore.xsh_a.g_ie)"}
CONFLICTS = [("az", "out_r"), ("az", "out_e"), ("out_r", "out_e"), ("in_r", "out_r"), ("in_e", "out_e")]
PLATES = ["v(xdut.xcore.xsh_a.tr)", "v(xdut.xcore.xsh_a.te)"]


def main(folder):
    result = conversion.analyse(folder / "channel.txt")
    tint = conversion.marker(read_table(folder / "channel.txt", ["time", "v(tint_n)"], minimum_rows=100), "tint")
    window = conversion.check_window(result, tint)
    print_figure("inl_pct", result.inl_pct)
    print_figure("gain", result.gain)
    print_figure("debias_mv", result.debias_mv)
    print_figure("i_avdd_ua", result.i_avdd_ua)
    print_figure("out_min_v", result.out_min_v)
    print_figure("slope_v_per_us", result.slope * 1e-6)
    print_figure("reset_level_v", result.reset_level)
    print_figure("end_level_v", result.end_level)
    print_figure("tint", tint)
    print_figure("window_us", 1e6 * window)
    print_figure("period_us", 1e6 * (result.next_release - result.release))

    table = read_table(folder / "channel.txt", ["time", "v(xdut.rst_h)", "v(xdut.pd_h)", *GATES.values(), *PLATES],
                       minimum_rows=100)
    time, supply = table["time"], float(max(table["v(xdut.rst_h)"]))
    start = ramp.first_crossing(time, table["v(xdut.pd_h)"], supply / 2, -1, what="power-down release")
    if start >= result.release:
        raise MeasureError("power-down released after the reset release")
    inside = time >= start
    worst = ramp.worst(ramp.overlap(time[inside], table[GATES[a]][inside], table[GATES[b]][inside], supply / 2)
                       for a, b in CONFLICTS)
    print_figure("overlap_ns", 1e9 * worst)
    # plates from the end of the wake on: while the biases start they follow vcm up from 0 V
    held = time >= result.release - conversion.PERIOD * 20
    plates = [table[name][held] for name in PLATES]
    print_figure("top_min_v", min(float(plate.min()) for plate in plates))
    print_figure("top_max_v", max(float(plate.max()) for plate in plates))


if __name__ == "__main__":
    run_post(main, "channel_post")
