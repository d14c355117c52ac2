# ------------------------------------------------------------------------------------------
# plot_ramp.py : ramp and nonlinearity plot of the channel runs
# ------------------------------------------------------------------------------------------
"""Plots out against time from reset release and its residual from the least-squares line,
one curve for each setting found under the given folder (tt_csel_N/channel.txt, tint 0). The
title names the run that made the waveforms."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion, ramp  # noqa: E402
from meas.wavefile import MeasureError, read_table  # noqa: E402


def main(folder, target, run):
    runs = sorted(path for path in Path(folder).glob("tt_csel_*/channel.txt")
                  if re.fullmatch(r"tt_csel_\d", path.parent.name))
    if not runs:
        raise MeasureError(f"{folder}: no channel runs at tt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for path in runs:
        result = conversion.analyse(path)
        table = read_table(path, ["time", "v(xdut.xcore.out)", "v(csel_n)"], minimum_rows=100)
        grid, values = ramp.uniform(table["time"], table["v(xdut.xcore.out)"], result.release, result.end_sample)
        _, _, residual = ramp.line_fit(table["time"], table["v(xdut.xcore.out)"], result.release, result.end_sample)
        label = f"csel {conversion.setting(table)} ({result.capacitance * 1e12:g} pF)"
        top.plot(1e6 * (grid - grid[0]), values, label=label)
        bottom.plot(1e6 * (grid - grid[0]), 100 * residual / ramp.FULL_SCALE, label=label)
    top.set_ylabel("out (V)")
    top.legend(fontsize=8)
    top.set_title(f"CTIA ramp at full scale, tt, extracted core\n(channel bench, {run})", fontsize=10)
    bottom.set_ylabel("residual (% FS)")
    bottom.set_xlabel("time from reset release (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="ramp and residual plot of the channel runs at tt")
    parser.add_argument("folder", help="the channel bench's folder of a sign-off run")
    parser.add_argument("target", help="the PNG to write")
    parser.add_argument("--run", required=True, help="the run's name, for the title")
    arguments = parser.parse_args()
    try:
        main(arguments.folder, arguments.target, arguments.run)
    except MeasureError as error:
        sys.exit(f"plot_ramp: {error}")
