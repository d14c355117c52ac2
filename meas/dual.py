# ------------------------------------------------------------------------------------------
# dual.py : conversions of both channels read from a two-channel waveform
# ------------------------------------------------------------------------------------------
"""Finds each conversion of a run that may mix dual and single conversions, and each channel's
samples, reads and ramp in it.

A conversion starts where the shared rst falls to 10% of the supply (the reset release);
channel B's own reset, the shared one through its gate, falls a gate delay later. Each channel's
reset and end samples are where its top_r and top_e controls fall through half the supply after
the release. The reads are vout at the rising edges of held[0] (reset read) and
held[1] (end read) before the next release; held[2], taken 50 ns after the edge, says whose
level it is (0: channel A, 1: channel B). A dual conversion has four reads in the order A reset,
A end, B reset, B end; a single one has A's two. Anything else fails. Each channel's input charge
is its detector current integrated between its two samples; its INL is its CTIA output against a
least-squares line from its own release to its end sample."""

import dataclasses

import numpy as np

from . import ramp
from .wavefile import MeasureError

PERIOD = 100e-9         # s, clk
UNIT_CF = 0.25e-12      # F, csel 0
HELD_SETTLE = 50e-9     # s, after a held edge, where held[2] is read
READ_TO_RELEASE = 17    # clocks from the last read's held edge to the next release

# The columns a two-channel bench writes, one list for the deck's .save and wrdata
COLUMNS = ["time", "v(vout)", "v(xdut.rst_h)", "v(xdut.xcore.rst_b_h)", "v(held0)", "v(held1)", "v(held2)",
           "v(xdut.top_r_h)", "v(xdut.top_e_h)", "v(xdut.top_r_b_h)", "v(xdut.top_e_b_h)",
           "v(xdut.xcore.out)", "v(xdut.xcore.out_b)", "i(vmeas)", "i(vmeas_b)", "i(vavdd)",
           "v(csel_n)", "v(cselb_n)"]

CHANNELS = {"a": {"rst": "v(xdut.rst_h)", "top_r": "v(xdut.top_r_h)", "top_e": "v(xdut.top_e_h)", "out": "v(xdut.xcore.out)",
                  "current": "i(vmeas)"},
            "b": {"rst": "v(xdut.xcore.rst_b_h)", "top_r": "v(xdut.top_r_b_h)", "top_e": "v(xdut.top_e_b_h)", "out": "v(xdut.xcore.out_b)",
                  "current": "i(vmeas_b)"}}


@dataclasses.dataclass
class Channel:
    reset_sample: float
    end_sample: float
    reset_level: float
    end_level: float
    charge: float
    inl_pct: float

    @property
    def difference(self):
        return self.reset_level - self.end_level


@dataclasses.dataclass
class Conversion:
    release: float
    end: float              # where the next release comes unless a mode change waits a wake
    next_release: float
    dual: bool
    channels: dict          # "a" and, in a dual conversion, "b": Channel
    i_avdd_ua: float


def levels(table):
    """The avdd-level and core-level highs of the controls; fails if they never come up."""
    supply = float(np.max(table["v(xdut.rst_h)"]))
    logic = float(np.max(table["v(held0)"]))
    if supply < 2.5 or logic < 0.9:
        raise MeasureError(f"controls never reach their levels (rst {supply:.3g} V, held {logic:.3g} V)")
    return supply, logic


def releases(table):
    """Every reset release in the waveform."""
    supply, _ = levels(table)
    return [float(t) for t in ramp.crossings(table["time"], table["v(xdut.rst_h)"], 0.1 * supply, -1)]


def read_order(table, start, stop):
    """The reads between two releases: [(channel, kind, instant)] in time order."""
    time = table["time"]
    _, logic = levels(table)
    reads = []
    for kind, column in (("reset", "v(held0)"), ("end", "v(held1)")):
        for instant in ramp.crossings(time, table[column], logic / 2, +1):
            if start < instant < stop:
                owner = ramp.value_at(time, table["v(held2)"], instant + HELD_SETTLE) > logic / 2
                reads.append(("b" if owner else "a", kind, float(instant)))
    return sorted(reads, key=lambda read: read[2])


def conversion(table, index, settings):
    """Conversion number `index` (from 0); settings maps each channel to its csel."""
    found = releases(table)
    if index + 1 >= len(found):
        raise MeasureError(f"conversion {index} needs releases {index} and {index + 1}; "
                           f"the run has {len(found)}")
    release, stop = found[index], found[index + 1]
    time = table["time"]
    supply, _ = levels(table)
    reads = read_order(table, release, stop)
    order = [(channel, kind) for channel, kind, _ in reads]
    if order == [("a", "reset"), ("a", "end")]:
        dual = False
    elif order == [("a", "reset"), ("a", "end"), ("b", "reset"), ("b", "end")]:
        dual = True
    else:
        raise MeasureError(f"conversion {index}: reads {order} are neither a single nor a dual conversion")

    channels = {}
    for name in ("a", "b") if dual else ("a",):
        nodes = CHANNELS[name]
        # channel B's reset is the shared one through its own gate: its ramp starts a gate later
        start = ramp.first_crossing(time, table[nodes["rst"]], 0.1 * supply, -1, release - 5 * PERIOD,
                                    f"channel {name} reset release")
        if start > release + PERIOD:
            raise MeasureError(f"conversion {index}: channel {name} released {1e9 * (start - release):.3g} ns "
                               "after the shared reset")
        reset_sample = ramp.first_crossing(time, table[nodes["top_r"]], supply / 2, -1, release,
                                           f"channel {name} reset sample")
        end_sample = ramp.first_crossing(time, table[nodes["top_e"]], supply / 2, -1, reset_sample,
                                         f"channel {name} end sample")
        if end_sample > stop:
            raise MeasureError(f"conversion {index}: channel {name} has no end sample before the next release")
        at = {kind: instant for channel, kind, instant in reads if channel == name}
        channels[name] = Channel(
            reset_sample=reset_sample, end_sample=end_sample,
            reset_level=ramp.value_at(time, table["v(vout)"], at["reset"]),
            end_level=ramp.value_at(time, table["v(vout)"], at["end"]),
            charge=ramp.charge(time, table[nodes["current"]], reset_sample, end_sample),
            inl_pct=ramp.inl_pct(time, table[nodes["out"]], start, end_sample))
    # supply current over the conversion's own period: its last read starts 17 clocks before the
    # next release would come, a mode change's wait left out
    until = min(stop, reads[-1][2] + READ_TO_RELEASE * PERIOD)
    current = -ramp.charge(time, table["i(vavdd)"], release, until) / (until - release)
    return Conversion(release=release, end=until, next_release=stop, dual=dual, channels=channels,
                      i_avdd_ua=1e6 * current)


def gain(channel, setting):
    """Read difference over (input charge / nominal Cf) of a channel at its csel."""
    return ramp.gain(channel.reset_level, channel.end_level, channel.charge, UNIT_CF * 2 ** setting)


def shift_pct(value, reference):
    """How far value lies from reference, in % of reference."""
    if reference == 0:
        raise MeasureError("no reference to compare with")
    return 100.0 * abs(value / reference - 1.0)


def moved_pct(difference, reference):
    """How far a read difference moved from a reference difference, in % of full scale."""
    return 100.0 * abs(difference - reference) / ramp.FULL_SCALE


# ------------------------------------------------------------------------------------------
# benches/dual.sp: a dual conversion, then a single one
# ------------------------------------------------------------------------------------------
# The hold stage's gates, and the pairs that must never conduct together across both S/H pairs
GATES = {"az": "v(xdut.xcore.xhold.g_az)",
         "out_r_a": "v(xdut.xcore.xsh_a.g_or)", "out_e_a": "v(xdut.xcore.xsh_a.g_oe)",
         "in_r_a": "v(xdut.xcore.xsh_a.g_ir)", "in_e_a": "v(xdut.xcore.xsh_a.g_ie)",
         "out_r_b": "v(xdut.xcore.xsh_b.g_or)", "out_e_b": "v(xdut.xcore.xsh_b.g_oe)",
         "in_r_b": "v(xdut.xcore.xsh_b.g_ir)", "in_e_b": "v(xdut.xcore.xsh_b.g_ie)"}
OUTS = ["out_r_a", "out_e_a", "out_r_b", "out_e_b"]
CONFLICTS = ([("az", name) for name in OUTS]
             + [(first, second) for i, first in enumerate(OUTS) for second in OUTS[i + 1:]]
             + [("in_r_a", "out_r_a"), ("in_e_a", "out_e_a"), ("in_r_b", "out_r_b"), ("in_e_b", "out_e_b")])


def dual_then_single(table):
    """Figures of a run whose conversion 0 is dual and conversion 1 single, both channels at full
    scale: each channel's gain and INL in the dual conversion, channel A's single-mode gain and
    INL, how far each channel's dual gain lies from that single-mode gain (%), the supply current
    over each conversion, and the longest overlap of two switches that must never conduct
    together, from the first release on. Returns {name: value} in print order."""
    settings = {"a": marker(table, "csel"), "b": marker(table, "cselb")}
    both, alone = conversion(table, 0, settings), conversion(table, 1, settings)
    if not both.dual or alone.dual:
        raise MeasureError("the run must hold a dual conversion, then a single one")
    single = gain(alone.channels["a"], settings["a"])
    result = {"gain_single": single}
    for name in ("a", "b"):
        value = gain(both.channels[name], settings[name])
        result[f"gain_{name}"] = value
        result[f"gain_shift_{name}_pct"] = shift_pct(value, single)
        result[f"inl_{name}_pct"] = both.channels[name].inl_pct
    result["inl_single_pct"] = alone.channels["a"].inl_pct
    result["i_avdd_ua"] = both.i_avdd_ua
    result["i_avdd_single_ua"] = alone.i_avdd_ua
    result["period_dual_us"] = 1e6 * (both.end - both.release)
    result["period_single_us"] = 1e6 * (alone.end - alone.release)
    result["mode_wait_us"] = 1e6 * (both.next_release - both.end)
    time = table["time"]
    supply, _ = levels(table)
    inside = time >= both.release
    result["overlap_ns"] = 1e9 * ramp.worst(
        ramp.overlap(time[inside], table[GATES[a]][inside], table[GATES[b]][inside], supply / 2)
        for a, b in CONFLICTS)
    return result


def marker(table, name):
    """A bench-only setting marker (node <name>_n) that holds one setting of 0 to 3."""
    values = np.unique(np.round(table[f"v({name}_n)"]))
    if values.size != 1 or values[0] not in (0, 1, 2, 3):
        raise MeasureError(f"{name} marker reads {values}, not one setting of 0 to 3")
    return int(values[0])

