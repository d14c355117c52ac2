# ------------------------------------------------------------------------------------------
# crosstalk_post.py : figures of the crosstalk bench
# ------------------------------------------------------------------------------------------
"""Post of the crosstalk bench. Reads crosstalk.txt: six dual conversions, numbered from 0, with
photocurrents (A, B) of (0, 0), (1, 0), (2, 0), (0, 0), (0, 1), (0, 2) in units of full scale, as
benches/crosstalk.sp lists them. Each
channel's read difference (reset read minus end read) is compared with its value in conversion
3 (both dark), in % of 1.2 V:
  xt_b_by_a_fs_pct, xt_b_by_a_over_pct   B's, with A at full scale (conversion 1), over-ranged (2)
  xt_a_by_b_fs_pct, xt_a_by_b_over_pct   A's, with B at full scale (conversion 4), over-ranged (5)
xt_b_by_a_pct and xt_a_by_b_pct are the worse of each pair; drift_pct is how far either channel's
dark read moved from conversion 0 to conversion 3 with nothing changed, the method's own floor."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import dual, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table, run_post  # noqa: E402

CONVERSIONS = 6
REFERENCE = 3           # both dark
CASES = {"xt_b_by_a_fs_pct": ("b", 1), "xt_b_by_a_over_pct": ("b", 2),
         "xt_a_by_b_fs_pct": ("a", 4), "xt_a_by_b_over_pct": ("a", 5)}


def figures(differences):
    """The crosstalk figures from each conversion's read differences {channel: [V] * 6}."""
    for name in ("a", "b"):
        if len(differences[name]) != CONVERSIONS:
            raise MeasureError(f"channel {name} has {len(differences[name])} conversions, not {CONVERSIONS}")
    result = {figure: dual.moved_pct(differences[channel][index], differences[channel][REFERENCE])
              for figure, (channel, index) in CASES.items()}
    result["xt_b_by_a_pct"] = ramp.worst([result["xt_b_by_a_fs_pct"], result["xt_b_by_a_over_pct"]])
    result["xt_a_by_b_pct"] = ramp.worst([result["xt_a_by_b_fs_pct"], result["xt_a_by_b_over_pct"]])
    result["drift_pct"] = ramp.worst(dual.moved_pct(differences[name][0], differences[name][REFERENCE])
                                     for name in ("a", "b"))
    return result


def main(folder):
    table = read_table(folder / "crosstalk.txt", dual.COLUMNS, minimum_rows=100)
    settings = {"a": dual.marker(table, "csel"), "b": dual.marker(table, "cselb")}
    found = [dual.conversion(table, index, settings) for index in range(CONVERSIONS)]
    if not all(item.dual for item in found):
        raise MeasureError("every conversion of the crosstalk run must be a dual one")
    differences = {name: [item.channels[name].difference for item in found] for name in ("a", "b")}
    for figure, value in figures(differences).items():
        print_figure(figure, value)
    # each channel's photocurrent must follow the deck's steps: dark reads stay near zero
    for name, lit in (("a", (1, 2)), ("b", (4, 5))):
        for index in range(CONVERSIONS):
            full = differences[name][index] / ramp.FULL_SCALE
            want = {lit[0]: 1.0, lit[1]: 2.0}.get(index, 0.0)
            if want == 0.0 and abs(full) > 0.1 or want > 0.0 and full < 0.5:
                raise MeasureError(f"channel {name}, conversion {index}: difference {full:.3g} FS "
                                   f"where the deck gives {want:g} FS")


if __name__ == "__main__":
    run_post(main, "crosstalk_post")
