# ------------------------------------------------------------------------------------------
# channel_post.py : figures of one conversion of the whole channel
# ------------------------------------------------------------------------------------------
"""Post of the channel bench. Reads channel.txt and prints inl_pct, gain, debias_mv, i_avdd_ua
and, for the design review, out_min_v."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion  # noqa: E402
from meas.wavefile import MeasureError, print_figure  # noqa: E402


def main(folder):
    result = conversion.analyse(folder / "channel.txt")
    print_figure("inl_pct", result.inl_pct)
    print_figure("gain", result.gain)
    print_figure("debias_mv", result.debias_mv)
    print_figure("i_avdd_ua", result.i_avdd_ua)
    print_figure("out_min_v", result.out_min_v)
    print_figure("slope_v_per_us", result.slope * 1e-6)
    print_figure("reset_level_v", result.reset_level)
    print_figure("end_level_v", result.end_level)


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
