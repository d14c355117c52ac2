# ------------------------------------------------------------------------------------------
# model_params.py : real-number model parameters from block waveforms
# ------------------------------------------------------------------------------------------
"""Reads the parameters of model/dhow_ramp_rnm.sv from the two block runs of the model bench,
benches/model_ctia.sp and benches/model_sh.sp. Every instant is found in the waveform itself
(control edges and current steps), never taken from the deck's numbers."""

import math

import numpy as np

from . import ramp
from .wavefile import MeasureError, read_table

CTIA_COLUMNS = ["time", "v(out)", "v(pd)", "v(rst)", "i(vmeas)"]
SH_COLUMNS = ["time", "v(vout_a)", "v(vout_b)", "v(pd)", "v(az)", "v(top_r)", "v(top_e)"]
SETTLE = 300e-9         # s, left out of each fit window after its step
GUARD = 20e-9           # s, left out before the next step
DARK_FIT = 1.5e-6       # s, the dark window's end that is fitted, past the release's tail
READ_AT = 1.0e-6        # s, top_x on to the rising edge of held (10 clocks)
WAKE_BAND = 0.01        # share of the wake step that counts as settled
BEND = 0.01 * ramp.FULL_SCALE   # V, departure that marks the bend into the floor
FLOOR_SLOPE = 0.1       # floor reached: slope under this share of the overdrive slope


def _mean(time, signal, start, stop):
    _, values = ramp.uniform(time, signal, start, stop)
    return float(np.mean(values))


def _line(time, signal, start, stop):
    slope, intercept, _ = ramp.line_fit(time, signal, start, stop)
    return slope, lambda instant: intercept + slope * (instant - start)


def softplus_width(height, departure):
    """Width w of w ln(1 + exp(x / w)) that stands departure above x at x = height > 0."""
    low, high = 1e-6, 10.0
    for _ in range(200):
        width = math.sqrt(low * high)
        if width * math.log1p(math.exp(-height / width)) > departure:
            high = width
        else:
            low = width
    return math.sqrt(low * high)


def ctia(path):
    """CTIA parameters: V_PD, V_RESET, TAU_WAKE, STEP, I_LEAK, CF, TAU, V_LOW, V_SOFT (SI units).

    The output's bend into its floor is taken as a softplus whose width V_SOFT puts the first
    1% FS departure from the overdrive ramp's straight start where the transistors have it."""
    table = read_table(path, CTIA_COLUMNS, minimum_rows=100)
    time, out = table["time"], table["v(out)"]
    current = np.abs(table["i(vmeas)"])
    supply = float(np.max(table["v(rst)"]))
    if supply < 2.5:
        raise MeasureError(f"reset gate reaches only {supply:.3g} V")

    wake = ramp.first_crossing(time, table["v(pd)"], supply / 2, -1, what="pd release")
    release = ramp.first_crossing(time, table["v(rst)"], 0.1 * supply, -1, wake, "reset release")
    late = time > release + SETTLE
    full = float(np.max(current[late]))
    if full <= 0.0:
        raise MeasureError("no photocurrent after release")
    start = ramp.first_crossing(time, current, full / 20, +1, release + SETTLE, "full-scale current step")
    level = _mean(time, current, start + SETTLE, start + 2 * SETTLE)
    overdrive = ramp.first_crossing(time, current, 3 * level, +1, start, "overdrive current step")

    v_pd = ramp.value_at(time, out, wake - 50e-9)
    v_reset = _mean(time, out, release - 500e-9, release - 50e-9)
    step = v_reset - v_pd
    if abs(step) < 0.1:
        raise MeasureError(f"the output moves only {step:.3g} V from power-down to reset")
    band = WAKE_BAND * abs(step)
    waking = (time > wake) & (time < release)
    outside = time[waking][np.abs(out[waking] - v_reset) > band]
    if outside.size == 0:
        raise MeasureError("no wake-up transient after pd release")
    tau_wake = (float(outside[-1]) - wake) / math.log(1.0 / WAKE_BAND)

    dark_slope, dark = _line(time, out, max(release + SETTLE, start - DARK_FIT), start - GUARD)
    ramp_slope, lit = _line(time, out, start + SETTLE, overdrive - GUARD)
    level = _mean(time, current, start + SETTLE, overdrive - GUARD)
    fall = dark_slope - ramp_slope
    if fall <= 0.0:
        raise MeasureError(f"the output does not fall faster with the current ({ramp_slope:.3g} V/s)")
    capacitance = level / fall

    tail = time >= overdrive
    overdrive_level = _mean(time, current, overdrive + SETTLE, time[-1])
    final_slope, _ = _line(time, out, time[-1] - SETTLE, time[-1])
    if abs(final_slope) > FLOOR_SLOPE * fall * overdrive_level / level:
        raise MeasureError(f"the output has not reached its floor at the end ({final_slope:.3g} V/s)")

    v_low = float(np.min(out[tail]))
    _, early = _line(time, out, overdrive + SETTLE, overdrive + 2 * SETTLE)
    bending = (time > overdrive + 2 * SETTLE) & (out - early(time) > BEND)
    if not np.any(bending):
        raise MeasureError("the overdrive ramp never bends into the floor")
    knee = float(time[bending][0])
    height = early(knee) - v_low
    if height <= 0.0:
        raise MeasureError("the overdrive ramp bends only below its floor")
    v_soft = softplus_width(height, BEND)

    return {
        "V_PD": v_pd,
        "V_RESET": v_reset,
        "TAU_WAKE": tau_wake,
        "STEP": dark(release) - v_reset,
        "I_LEAK": -dark_slope * capacitance,
        "CF": capacitance,
        "TAU": (lit(start) - dark(start)) / fall,
        "V_LOW": v_low,
        "V_SOFT": v_soft,
    }


def sh(path, levels):
    """S/H parameters: GAIN_R, OFFS_R, GAIN_E, OFFS_E, TAU_READ, SLEW_READ, V_OFF (SI units).
    While az is on the output switch is open and vout keeps its last level (V_OFF after
    power-down). Both are timed on copy a's end read, which falls from the reset read's level:
    SLEW_READ between 80% and 20% of its step, where the output stage sinks its bias current from
    the pin's 10 pF, and TAU_READ where the loop settles: from the deepest point of an overshoot
    back to 1/e of its error, or, where the fall does not overshoot by 2.5% of its step, between
    10% and 2.5% of the step left. The model's read is first order with its fall limited to the
    slew rate, and leaves the overshoot out.

    levels maps v1a, v2a, v1b, v2b to the two copies' reset and end levels (V)."""
    table = read_table(path, SH_COLUMNS, minimum_rows=100)
    time = table["time"]
    supply = float(np.max(table["v(pd)"]))
    if supply < 2.5:
        raise MeasureError(f"pd reaches only {supply:.3g} V")

    wake = ramp.first_crossing(time, table["v(pd)"], supply / 2, -1, what="pd release")
    reset_sample = ramp.first_crossing(time, table["v(top_r)"], supply / 2, -1, wake, "reset sample")
    end_sample = ramp.first_crossing(time, table["v(top_e)"], supply / 2, -1, reset_sample, "end sample")
    idle_end = ramp.first_crossing(time, table["v(az)"], supply / 2, -1, end_sample, "az off")
    reset_flip = ramp.first_crossing(time, table["v(top_r)"], supply / 2, +1, idle_end, "reset read")
    end_flip = ramp.first_crossing(time, table["v(top_e)"], supply / 2, +1, reset_flip, "end read")

    reads = {}
    for copy in ("a", "b"):
        vout = table[f"v(vout_{copy})"]
        reads[copy] = (ramp.value_at(time, vout, reset_flip + READ_AT),
                       ramp.value_at(time, vout, end_flip + READ_AT))
    spans = (levels["v1a"] - levels["v1b"], levels["v2a"] - levels["v2b"])
    if min(abs(span) for span in spans) < 0.1:
        raise MeasureError(f"the two copies' levels are too close ({spans[0]:.3g}, {spans[1]:.3g} V)")
    gain_r = (reads["a"][0] - reads["b"][0]) / spans[0]
    gain_e = (reads["a"][1] - reads["b"][1]) / spans[1]

    vout = table["v(vout_a)"]
    # the end read falls from the reset read's level: at the output stage's slew rate between 80%
    # and 20% of its step, then settling, timed between 10% and 2.5% of the step left
    high = ramp.value_at(time, vout, end_flip)
    low = reads["a"][1]
    if high - low < 0.2:
        raise MeasureError(f"copy a's end read falls only {high - low:.3g} V, too little to time it")
    t80 = ramp.first_crossing(time, vout, low + 0.8 * (high - low), -1, end_flip, "end read slew start")
    t20 = ramp.first_crossing(time, vout, low + 0.2 * (high - low), -1, t80, "end read slew end")
    # settling: where the fall overshoots its level (the loop rings back from below), from the
    # deepest point to 1/e of its error; else between 10% and 2.5% of the step left
    window = (time >= t20) & (time <= end_flip + READ_AT)
    deepest = int(np.argmin(np.where(window, vout, np.inf)))
    under = low - float(vout[deepest])
    if under > 0.025 * (high - low):
        back = ramp.first_crossing(time, vout, low - under / math.e, +1, float(time[deepest]), "end read settling")
        tau = back - float(time[deepest])
    else:
        t10 = ramp.first_crossing(time, vout, low + 0.1 * (high - low), -1, t20, "end read settling")
        t2 = ramp.first_crossing(time, vout, low + 0.025 * (high - low), -1, t10, "end read settled")
        tau = (t2 - t10) / math.log(4.0)
    return {
        "GAIN_R": gain_r,
        "OFFS_R": reads["a"][0] - gain_r * levels["v1a"],
        "GAIN_E": gain_e,
        "OFFS_E": reads["a"][1] - gain_e * levels["v2a"],
        "TAU_READ": tau,
        "SLEW_READ": 0.6 * (high - low) / (t20 - t80),
        "V_OFF": ramp.value_at(time, vout, wake - 50e-9),
    }
