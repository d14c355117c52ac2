# ------------------------------------------------------------------------------------------
# dark_post.py : read difference of a conversion without light
# ------------------------------------------------------------------------------------------
"""Post of the dark bench. Reads dark.txt and prints pedestal_pct, the reset read minus the end
read at the rising edges of held[0] and held[1], in % of full scale, and dark_charge_fc, the
charge into din between the two sampling instants."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion, ramp  # noqa: E402
from meas.wavefile import print_figure, read_table, run_post  # noqa: E402


def pedestal(path):
    """Read difference (V) and input charge (C) of the first conversion in a dark waveform."""
    table = read_table(path, conversion.READ_COLUMNS + ["i(vmeas)"], minimum_rows=100)
    instants = conversion.reads(table)
    charge = ramp.charge(table["time"], table["i(vmeas)"], instants.reset_sample, instants.end_sample)
    return instants.reset_level - instants.end_level, charge


def main(folder):
    difference, charge = pedestal(folder / "dark.txt")
    print_figure("pedestal_pct", 100.0 * difference / ramp.FULL_SCALE)
    print_figure("dark_charge_fc", 1e15 * charge)


if __name__ == "__main__":
    run_post(main, "dark_post")
