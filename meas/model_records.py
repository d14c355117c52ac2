# ------------------------------------------------------------------------------------------
# model_records.py : long records of the real-number model, one corner
# ------------------------------------------------------------------------------------------
"""Command bench of the long records, run outside CI by `make records`. At the corner, setting and
integration time (SIGNOFF_TINT, 0 where the row sets none) that signoff sets, it takes the model's
parameters from the same block runs as the model bench, then runs the sequencer with the model
through
  - the transfer curve: one conversion at each input from 0 to 120% of full scale in 5% steps,
    back to back; its INL is taken against the least-squares line of the read difference over
    the input charge from 0 to 100%, full scale being reached at the end sample;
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

from meas import conversion, model_bench, ramp  # noqa: E402
from meas.wavefile import MeasureError, print_figure  # noqa: E402

PERIOD_NS = model_bench.CLOCK_NS
EN_AT_NS = 2000.0               # en rising, as in the channel bench
LEVELS = [0.05 * step for step in range(25)]      # share of full scale, 0 to 1.2
BURST = 100
BURST_PERIOD_NS = 10e6          # 100 Hz
HEART_HZ = 1.2                  # 72 beats a minute
AMBIENT = 0.5                   # share of full scale under the pulse
PULSE = 0.02                    # pulsatile share of the ambient


def full_scale_current(capacitance, tint):
    """Photocurrent (A) that reaches full scale at the end sample, as in the channel bench."""
    return ramp.FULL_SCALE * capacitance / (conversion.end_sample_clocks(tint) * conversion.PERIOD)


def burst_on_ns(tint):
    """en high from its rise: the wake and one conversion with its reads, and 1.15 us more."""
    return model_bench.FIRST_RELEASE_NS - EN_AT_NS + conversion.period_clocks(tint) * PERIOD_NS + 1150.0


def transfer_points(current, tint=0):
    """Stimulus of the transfer curve: each level held from 50 clocks before its release."""
    period_ns = conversion.period_clocks(tint) * PERIOD_NS
    points = [(0.0, 0.0, 0), (model_bench.AVDD_RAMP_NS, LEVELS[0] * current, 0),
              (model_bench.EN_RISE_NS, LEVELS[0] * current, 1)]
    for index in range(1, len(LEVELS)):
        change = model_bench.FIRST_RELEASE_NS + index * period_ns - 50 * PERIOD_NS
        points += [(change, LEVELS[index - 1] * current, 1), (change + 1.0, LEVELS[index] * current, 1)]
    stop = model_bench.FIRST_RELEASE_NS + len(LEVELS) * period_ns
    points.append((stop, LEVELS[-1] * current, 1))
    return points, stop / 1000.0


def pulse_wave(seconds):
    """Photoplethysmogram-like share of full scale: systolic peak and dicrotic wave."""
    phase = (seconds * HEART_HZ) % 1.0
    shape = math.exp(-((phase - 0.2) / 0.07) ** 2) + 0.4 * math.exp(-((phase - 0.45) / 0.1) ** 2)
    return AMBIENT * (1.0 + PULSE * shape)


def burst_points(current, tint=0):
    """Stimulus of the burst: en high for one conversion every 10 ms, the pulse wave sampled
    every 10 us while en is high (the input moves under 0.1% in that time)."""
    on_ns = burst_on_ns(tint)
    points = [(0.0, 0.0, 0), (model_bench.AVDD_RAMP_NS, pulse_wave(1e-6) * current, 0)]
    for index in range(BURST):
        start = model_bench.EN_RISE_NS + index * BURST_PERIOD_NS
        for step in range(int(on_ns / 10000) + 2):
            instant = start + step * 10000.0
            en = 1 if instant < start + on_ns else 0
            points.append((instant, pulse_wave(instant * 1e-9) * current, en))
        points.append((start + on_ns, pulse_wave((start + on_ns) * 1e-9) * current, 0))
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
    tint = int(float(os.environ.get("SIGNOFF_TINT", "0")))
    capacitance = model_bench.UNIT_CF * 2 ** setting
    current = full_scale_current(capacitance, tint)

    parameters = model_bench.block_parameters(folder, header, netlist, setting)

    points, stop_us = transfer_points(current, tint)
    reads, _ = model_bench.run_model(parameters, setting, points, stop_us, folder, "transfer", tint)
    figures = transfer_figures(reads, capacitance)
    with open(folder / "transfer.csv", "w") as table:
        table.write("level,charge_c,reset_v,end_v\n")
        for level, read in zip(LEVELS, reads):
            table.write(f"{level:.3f},{read[3]:.6e},{read[1]:.6f},{read[2]:.6f}\n")

    points, stop_us = burst_points(current, tint)
    reads, _ = model_bench.run_model(parameters, setting, points, stop_us, folder, "burst", tint)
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
