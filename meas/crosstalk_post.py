# ------------------------------------------------------------------------------------------
# crosstalk_post.py : figures of the crosstalk bench
# ------------------------------------------------------------------------------------------
"""Post of the crosstalk bench. Reads crosstalk.txt: three dual conversions, numbered from 0, in
which the lit channel (the deck's aggressor: 0 for A, 1 for B, read from the marker node aggr_n)
carries 0, 1 and 2 times its full scale and the other channel stays dark, as benches/crosstalk.sp
lists them. The dark channel's read difference (reset read minus end read) in conversions 1 and
2 is compared with its value in conversion 0, in % of 1.2 V. With A lit it prints
  xt_b_by_a_fs_pct, xt_b_by_a_over_pct   B's, with A at full scale (conversion 1), over-ranged (2)
  xt_b_by_a_pct                          the worse of the two
and with B lit the same three figures as xt_a_by_b_*."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import dual, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table, run_post  # noqa: E402

CONVERSIONS = 3
REFERENCE = 0           # both dark
LIT = {0: "a", 1: "b"}  # the aggressor marker's value: the lit channel


def figures(differences, lit):
    """The crosstalk figures from each conversion's read differences {channel: [V] * 3}, with
    channel `lit` ("a" or "b") lit."""
    if lit not in ("a", "b"):
        raise MeasureError(f"the lit channel is {lit!r}, not a or b")
    victim = "b" if lit == "a" else "a"
    for name in ("a", "b"):
        if len(differences[name]) != CONVERSIONS:
            raise MeasureError(f"channel {name} has {len(differences[name])} conversions, not {CONVERSIONS}")
    # each channel's photocurrent must follow the deck's steps: the dark one's reads stay near
    # zero, the lit one's reach at least half of 1 and 2 times full scale
    for name in ("a", "b"):
        for index in range(CONVERSIONS):
            full = differences[name][index] / ramp.FULL_SCALE
            want = float(index) if name == lit else 0.0
            if want == 0.0 and abs(full) > 0.1 or want > 0.0 and full < 0.5 * min(want, 1.0):
                raise MeasureError(f"channel {name}, conversion {index}: difference {full:.3g} FS "
                                   f"where the deck gives {want:g} FS")
    stem = f"xt_{victim}_by_{lit}"
    reference = differences[victim][REFERENCE]
    result = {f"{stem}_fs_pct": dual.moved_pct(differences[victim][1], reference),
              f"{stem}_over_pct": dual.moved_pct(differences[victim][2], reference)}
    result[f"{stem}_pct"] = ramp.worst([result[f"{stem}_fs_pct"], result[f"{stem}_over_pct"]])
    return result


def main(folder):
    table = read_table(folder / "crosstalk.txt", dual.COLUMNS + ["v(aggr_n)"], minimum_rows=100)
    settings = {"a": dual.marker(table, "csel"), "b": dual.marker(table, "cselb")}
    aggressor = dual.marker(table, "aggr")
    if aggressor not in LIT:
        raise MeasureError(f"the aggressor marker reads {aggressor}, not 0 (A lit) or 1 (B lit)")
    found = [dual.conversion(table, index, settings) for index in range(CONVERSIONS)]
    if not all(item.dual for item in found):
        raise MeasureError("every conversion of the crosstalk run must be a dual one")
    differences = {name: [item.channels[name].difference for item in found] for name in ("a", "b")}
    for figure, value in figures(differences, LIT[aggressor]).items():
        print_figure(figure, value)


if __name__ == "__main__":
    run_post(main, "crosstalk_post")
