# ------------------------------------------------------------------------------------------
# conversion.py : one conversion read from a channel waveform
# ------------------------------------------------------------------------------------------
"""Finds the release, the two sampling instants and the two read levels in a channel waveform,
and measures the ramp between them.

Instants are taken at the avdd-level switch controls. Release is where rst has fallen to 10% of
the supply, so the reset switch is open and the ramp has begun; the reset and end samples are
where top_r and top_e fall through half the supply after it. The read levels are vout
at the rising edges of held[0] and held[1], where the MCU would take them. The input charge is
the current into din integrated between the two sampling instants, which is what the sampled
difference holds. The supply current is averaged from the release to the next one, wherever the
integration-time setting puts it."""

import dataclasses

import numpy as np

from . import ramp
from .wavefile import MeasureError, read_table

READ_COLUMNS = ["time", "v(vout)", "v(xdut.rst_h)", "v(xdut.top_r_h)", "v(xdut.top_e_h)", "v(held0)", "v(held1)"]
COLUMNS = READ_COLUMNS + ["v(xdut.xcore.out)", "v(din)", "v(vdet)", "i(vmeas)", "i(vavdd)", "v(csel_n)"]
UNIT_CF = 0.25e-12      # F, csel 0
PERIOD = 100e-9         # s, clk

# dhow_seq's counts in clocks; WAKE must equal benches/rig_base.inc's wake_clocks
WAKE = 80               # pd release to reset release
RESET_SAMPLE = 3        # reset release to the reset sample
WINDOW = 97             # reset sample to the end sample at tint 0
READS = 66              # end sample to the next reset release
B_READS = 68            # channel B's re-zero and two reads, added in dual mode
DECIDE = 61             # end sample to the next conversion's mode decision (B_READS later in dual mode)
MODE_WAIT = WAKE        # added before the next release when that conversion's mode differs

# End sample to the rise of held for each read; B's are A's moved by B_READS
HELD_RISE = {"a_reset": 15, "a_end": 49, "b_reset": 15 + B_READS, "b_end": 49 + B_READS}


@dataclasses.dataclass
class Reads:
    release: float
    reset_sample: float
    end_sample: float
    reset_level: float
    end_level: float


@dataclasses.dataclass
class Conversion:
    release: float
    reset_sample: float
    end_sample: float
    reset_level: float
    end_level: float
    charge: float
    capacitance: float
    slope: float
    inl_pct: float
    gain: float
    debias_mv: float
    i_avdd_ua: float
    out_min_v: float
    next_release: float


def end_sample_clocks(tint):
    """Clocks from reset release to the end sample at an integration-time setting."""
    if tint not in (0, 1, 2, 3):
        raise MeasureError(f"tint {tint!r} is not a setting of 0 to 3")
    return RESET_SAMPLE + WINDOW * 2 ** tint


def period_clocks(tint, dual=False, mode_change=False):
    """Clocks from one reset release to the next at an integration-time setting and mode. When
    the next conversion's mode differs, pd_b moves at the decision and the release waits
    MODE_WAIT clocks more, a whole wake of the bias."""
    if dual not in (False, True):
        raise MeasureError(f"dual {dual!r} is not a mode of 0 or 1")
    if mode_change not in (False, True):
        raise MeasureError(f"mode_change {mode_change!r} is not 0 or 1")
    return end_sample_clocks(tint) + READS + (B_READS if dual else 0) + (MODE_WAIT if mode_change else 0)


def decision_clocks(tint, dual=False):
    """Clocks from reset release to the edge where az turns on after the last read: there dual
    sets the next conversion's mode, and pd_b moves if that mode differs."""
    if dual not in (False, True):
        raise MeasureError(f"dual {dual!r} is not a mode of 0 or 1")
    return end_sample_clocks(tint) + DECIDE + (B_READS if dual else 0)


def held_clocks(tint, read):
    """Clocks from reset release to the rise of held for a read (a_reset, a_end, b_reset or
    b_end; B's in dual conversions only)."""
    if read not in HELD_RISE:
        raise MeasureError(f"{read!r} is not a read of {', '.join(HELD_RISE)}")
    return end_sample_clocks(tint) + HELD_RISE[read]


def marker(table, name):
    values = np.unique(np.round(table[f"v({name}_n)"]))
    if values.size != 1 or values[0] not in (0, 1, 2, 3):
        raise MeasureError(f"{name} marker reads {values}, not one setting of 0 to 3")
    return int(values[0])


def setting(table):
    return marker(table, "csel")


def check_window(result, tint):
    """The sampling window of a conversion against the setting's 97 x 2^tint clocks."""
    want = WINDOW * 2 ** tint * PERIOD
    window = result.end_sample - result.reset_sample
    if abs(window - want) > PERIOD / 2:
        raise MeasureError(f"samples {1e6 * window:.4g} us apart, tint {tint} gives {1e6 * want:.4g} us")
    return window


def reads(table, after=0.0):
    """The instants and the two read levels of the first conversion after `after`."""
    time = table["time"]
    supply = float(np.max(table["v(xdut.rst_h)"]))
    logic = float(np.max(table["v(held0)"]))
    if supply < 2.5 or logic < 0.9:
        raise MeasureError(f"controls never reach their levels (rst {supply:.3g} V, held {logic:.3g} V)")

    release = ramp.first_crossing(time, table["v(xdut.rst_h)"], 0.1 * supply, -1, after, "reset release")
    reset_sample = ramp.first_crossing(time, table["v(xdut.top_r_h)"], supply / 2, -1, release, "reset sample")
    end_sample = ramp.first_crossing(time, table["v(xdut.top_e_h)"], supply / 2, -1, reset_sample, "end sample")
    reset_read = ramp.first_crossing(time, table["v(held0)"], logic / 2, +1, end_sample, "held[0] rise")
    end_read = ramp.first_crossing(time, table["v(held1)"], logic / 2, +1, reset_read, "held[1] rise")
    return Reads(release=release, reset_sample=reset_sample, end_sample=end_sample,
                 reset_level=ramp.value_at(time, table["v(vout)"], reset_read),
                 end_level=ramp.value_at(time, table["v(vout)"], end_read))


def analyse(path, after=0.0):
    table = read_table(path, COLUMNS, minimum_rows=100)
    time = table["time"]
    instants = reads(table, after)
    release, reset_sample, end_sample = instants.release, instants.reset_sample, instants.end_sample
    reset_level, end_level = instants.reset_level, instants.end_level

    capacitance = UNIT_CF * 2 ** setting(table)
    charge = ramp.charge(time, table["i(vmeas)"], reset_sample, end_sample)
    out = table["v(xdut.xcore.out)"]
    slope, _, residual = ramp.line_fit(time, out, release, end_sample)
    inl = 100.0 * float(np.max(np.abs(residual))) / ramp.FULL_SCALE

    # the next release, READS clocks after the end sample; a run that stops before it fails
    stop = ramp.first_crossing(time, table["v(xdut.rst_h)"], 0.1 * float(np.max(table["v(xdut.rst_h)"])), -1,
                               end_sample, "next reset release")
    if abs(stop - end_sample - READS * PERIOD) > PERIOD / 2:
        raise MeasureError(f"next release {1e6 * (stop - end_sample):.4g} us after the end sample, "
                           f"not {READS} clocks")
    supply_current = -ramp.charge(time, table["i(vavdd)"], release, stop) / (stop - release)
    _, window = ramp.uniform(time, out, release, end_sample)

    return Conversion(
        release=release, reset_sample=reset_sample, end_sample=end_sample,
        reset_level=reset_level, end_level=end_level, charge=charge, capacitance=capacitance,
        slope=slope, inl_pct=inl, gain=ramp.gain(reset_level, end_level, charge, capacitance),
        debias_mv=ramp.debias_mv(time, table["v(din)"], table["v(vdet)"], release, end_sample),
        i_avdd_ua=1e6 * supply_current, out_min_v=float(np.min(window)), next_release=stop)
