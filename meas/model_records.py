# ------------------------------------------------------------------------------------------
# model_records.py : long records of the real-number model, one corner
# ------------------------------------------------------------------------------------------
"""Command bench of the long records, run outside CI by `make records`. At the corner and setting
that signoff sets, it takes the model's parameters from the same block runs as the model bench,
then runs the sequencer with the model through
  - the transfer curve: one conversion at each input from 0 to 120% of full scale in 5% steps,
    back to back; its INL is taken against the least-squares line of the read difference over
    the input charge from 0 to 100%;
  - a burst of 100 conversions of a heart-rate-like input: one conversion every 10 ms (100 Hz),
    en dropped between them, the photocurrent a pulse wave at 72 beats a minute.
It prints transfer_inl_pct, transfer_gain, over_range_pct, dark_model_pct and burst_spread_pct,
and writes transfer.csv and burst.csv in the run folder for the datasheet's plots."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model_bench, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure  # noqa: E402

PERIOD_NS = 100.0
CONVERSION_NS = 166 * PERIOD_NS
FIRST_RELEASE_NS = 17250.0      # the first release for en at 2 us, as in the channel bench
LEVELS = [0.05 * step for step in range(25)]      # share of full scale, 0 to 1.2
BURST = 100
BURST_PERIOD_NS = 10e6          # 100 Hz
BURST_ON_NS = 33000.0           # en high: wake and one conversion with its reads
HEART_HZ = 1.2                  # 72 beats a minute
AMBIENT = 0.5                   # share of full scale under the pulse
PULSE = 0.02                    # pulsatile share of the ambient


def transfer_points(current):
    """Stimulus of the transfer curve: each level held from 50 clocks before its release."""
    points = [(0.0, 0.0, 0), (model_bench.AVDD_RAMP_NS, LEVELS[0] * current, 0),
              (model_bench.EN_RISE_NS, LEVELS[0] * current, 1)]
    for index in range(1, len(LEVELS)):
        change = FIRST_RELEASE_NS + index * CONVERSION_NS - 50 * PERIOD_NS
        points += [(change, LEVELS[index - 1] * current, 1), (change + 1.0, LEVELS[index] * current, 1)]
    stop = FIRST_RELEASE_NS + len(LEVELS) * CONVERSION_NS
    points.append((stop, LEVELS[-1] * current, 1))
    return points, stop / 1000.0


def pulse_wave(seconds):
    """Photoplethysmogram-like share of full scale: systolic peak and dicrotic wave."""
    phase = (seconds * HEART_HZ) % 1.0
    shape = math.exp(-((phase - 0.2) / 0.07) ** 2) + 0.4 * math.exp(-((phase - 0.45) / 0.1) ** 2)
    return AMBIENT * (1.0 + PULSE * shape)


def burst_points(current):
    """Stimulus of the burst: en high for one conversion every 10 ms, the pulse wave sampled
    every 10 us while en is high (the input moves under 0.1% in that time)."""
    points = [(0.0, 0.0, 0), (model_bench.AVDD_RAMP_NS, pulse_wave(1e-6) * current, 0)]
    for index in range(BURST):
        start = model_bench.EN_RISE_NS + index * BURST_PERIOD_NS
        for step in range(int(BURST_ON_NS / 10000) + 2):
            instant = start + step * 10000.0
            en = 1 if instant < start + BURST_ON_NS else 0
            points.append((instant, pulse_wave(instant * 1e-9) * current, en))
        points.append((start + BURST_ON_NS, pulse_wave((start + BURST_ON_NS) * 1e-9) * current, 0))
    points.sort(key=lambda point: point[0])
    stop = model_bench.EN_RISE_NS + BURST * BURST_PERIOD_NS
    return points, stop / 1000.0


def transfer_figures(reads, capacitance):
    """INL (% FS) over 0 to 100%, gain, the 120% read (% of 1.2 V) and the dark read (% FS)."""
    if len(reads) != len(LEVELS):
        raise MeasureError(f"the transfer run made {len(reads)} conversions, not {len(LEVELS)}")
    charge = np.array([read[3] for read in reads])
    difference = np.array([read[1] - read[2] for read in reads])
    inside = np.array(LEVELS) <= 1.0 + 1e-9
    slope, intercept = np.polyfit(charge[inside], difference[inside], 1)
    residual = difference[inside] - (intercept + slope * charge[inside])
    return {
        "transfer_inl_pct": 100.0 * float(np.max(np.abs(residual))) / ramp.FULL_SCALE,
        "transfer_gain": float(slope * capacitance),
        "over_range_pct": 100.0 * float(difference[-1]) / ramp.FULL_SCALE,
        "dark_model_pct": 100.0 * float(difference[0]) / ramp.FULL_SCALE,
    }


def burst_spread(reads, capacitance):
    """Spread (max - min over the mean, %) of the gain of each conversion of the burst."""
    if len(reads) != BURST:
        raise MeasureError(f"the burst made {len(reads)} conversions, not {BURST}")
    if min(abs(read[3]) for read in reads) == 0.0:
        raise MeasureError("a conversion of the burst integrated no charge")
    gains = np.array([(read[1] - read[2]) * capacitance / read[3] for read in reads])
    return 100.0 * float(np.max(gains) - np.min(gains)) / float(np.mean(gains))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    setting = int(float(os.environ["SIGNOFF_CSEL"]))
    capacitance = model_bench.UNIT_CF * 2 ** setting
    current = ramp.FULL_SCALE * capacitance / 10e-6

    parameters = model_bench.block_parameters(folder, header, netlist, setting)

    points, stop_us = transfer_points(current)
    reads = model_bench.run_model(parameters, setting, points, stop_us, folder, "transfer")
    figures = transfer_figures(reads, capacitance)
    with open(folder / "transfer.csv", "w") as table:
        table.write("level,charge_c,reset_v,end_v\n")
        for level, read in zip(LEVELS, reads):
            table.write(f"{level:.3f},{read[3]:.6e},{read[1]:.6f},{read[2]:.6f}\n")

    points, stop_us = burst_points(current)
    reads = model_bench.run_model(parameters, setting, points, stop_us, folder, "burst")
    figures["burst_spread_pct"] = burst_spread(reads, capacitance)
    with open(folder / "burst.csv", "w") as table:
        table.write("reset_time_s,charge_c,reset_v,end_v\n")
        for read in reads:
            table.write(f"{read[0]:.9e},{read[3]:.6e},{read[1]:.6f},{read[2]:.6f}\n")

    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_bench.SimulationError, OSError, KeyError, ValueError,
            subprocess.SubprocessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
