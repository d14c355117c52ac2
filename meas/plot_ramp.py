# ------------------------------------------------------------------------------------------
# plot_ramp.py : ramp and nonlinearity plot of the channel runs
# ------------------------------------------------------------------------------------------
"""Plots out against time from reset release and its residual from the least-squares line,
one curve for each setting found under the given folder (tt_csel_N/channel.txt)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import conversion, ramp  # noqa: E402
from meas.wavefile import MeasureError, read_table  # noqa: E402


def main(folder, target):
    runs = sorted(Path(folder).glob("tt_csel_*/channel.txt"))
    if not runs:
        raise MeasureError(f"{folder}: no channel runs at tt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for path in runs:
        result = conversion.analyse(path)
        table = read_table(path, ["time", "v(xdut.out)", "v(csel_n)"], minimum_rows=100)
        grid, values = ramp.uniform(table["time"], table["v(xdut.out)"], result.release, result.end_sample)
        _, _, residual = ramp.line_fit(table["time"], table["v(xdut.out)"], result.release, result.end_sample)
        label = f"csel {conversion.setting(table)} ({result.capacitance * 1e12:g} pF)"
        top.plot(1e6 * (grid - grid[0]), values, label=label)
        bottom.plot(1e6 * (grid - grid[0]), 100 * residual / ramp.FULL_SCALE, label=label)
    top.set_ylabel("out (V)")
    top.legend(fontsize=8)
    top.set_title("CTIA ramp at full scale, tt, extracted core (channel bench)")
    bottom.set_ylabel("residual (% FS)")
    bottom.set_xlabel("time from reset release (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ramp.py RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot_ramp: {error}")
