# ------------------------------------------------------------------------------------------
# loop_post.py : phase margin of every loop a bench wrote
# ------------------------------------------------------------------------------------------
"""Post of the loop benches. Reads loop_<label>.txt (double injection) and the operating-point
lines op_err_<label>_mv of run.log, and prints pm_<label>_deg, fc_<label>_mhz and pm_deg, the
worst loop. No pm_deg is given if an operating point is off by more than 10 mV or missing."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import margin, return_ratio  # noqa: E402
from meas.wavefile import MeasureError, print_figure, read_table, run_post  # noqa: E402

OP_LIMIT_MV = 10.0


def operating_errors(log_text):
    found = {}
    for label, value in re.findall(r"(?m)^\s*op_err_(\w+?)_mv\s*=\s*(\S+)", log_text):
        try:
            found[label] = abs(float(value))
        except ValueError:
            raise MeasureError(f"op_err_{label}_mv is not a number: {value}") from None
    return found


def main(folder):
    files = sorted(folder.glob("loop_*.txt"))
    if not files:
        raise MeasureError(f"{folder}: no loop_*.txt written")
    log = folder / "run.log"
    errors = operating_errors(log.read_text(errors="replace") if log.is_file() else "")
    margins = {}
    for path in files:
        label = path.stem[len("loop_"):]
        table = read_table(path, ["frequency", "va1", "vb1", "is2"], minimum_rows=10)
        crossing, phase_margin = margin(table["frequency"].real, return_ratio(table["va1"], table["vb1"], table["is2"]))
        margins[label] = phase_margin
        print_figure(f"fc_{label}_mhz", crossing / 1e6)
        print_figure(f"pm_{label}_deg", phase_margin)
        print_figure(f"tau_{label}_ns", 1e9 / (2 * math.pi * crossing))
    missing = sorted(set(margins) - set(errors))
    if missing:
        raise MeasureError(f"no operating-point check for loop {', '.join(missing)}")
    off = {label: value for label, value in errors.items() if value > OP_LIMIT_MV}
    if off:
        raise MeasureError("operating point off by more than 10 mV: " + ", ".join(f"{k} {v:.3g} mV" for k, v in off.items()))
    print_figure("pm_deg", min(margins.values()))


if __name__ == "__main__":
    run_post(main, "loop_post")
