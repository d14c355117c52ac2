# ------------------------------------------------------------------------------------------
# synthetic.py : channel waveforms with known answers
# ------------------------------------------------------------------------------------------
import numpy as np

AVDD, DVDD = 3.3, 1.2
PERIOD = 100e-9


def step(time, at, high, edge=2e-9):
    return high * np.clip((time - at) / edge, 0, 1)


def pulse(time, start, stop, high):
    return step(time, start, high) - step(time, stop, high)


def conversions(differences, csel=0, wake=0.5e-6, first_release=2e-6, bow=0.0, swap_held=False, gain=1.0,
                tint=0, tint_marker=None, avdd_ua=(40.0, 40.0, 40.0)):
    """Columns of a channel waveform with one conversion per entry of differences (read level
    difference in V; None for the ideal one at this gain), at an integration-time setting with
    full scale at the end sample, and the next release after the last. avdd_ua is the supply
    current from release to end sample, from end sample to the next release, and outside the
    conversions. Returns (columns, ideal)."""
    cf = 0.25e-12 * 2 ** csel
    ramp_clocks = 3 + 97 * 2 ** tint
    period = (ramp_clocks + 66) * PERIOD
    current = 1.2 * cf / (ramp_clocks * PERIOD)
    ideal = gain * current * 97 * 2 ** tint * PERIOD / cf
    stop = first_release + period * len(differences) + 0.5e-6
    time = np.unique(np.concatenate([np.linspace(0, stop, int(stop / 5e-9) + 1)]))
    out = np.full_like(time, 2.6)
    vout = np.full_like(time, 2.6)
    rst = np.full_like(time, AVDD)
    top_r = np.full_like(time, AVDD)
    top_e = np.full_like(time, AVDD)
    held0 = np.zeros_like(time)
    held1 = np.zeros_like(time)
    supply = np.full_like(time, -1e-6 * avdd_ua[2])
    for index, difference in enumerate(differences):
        difference = ideal if difference is None else difference
        release = first_release + period * index
        end = release + ramp_clocks * PERIOD
        supply[(time >= release) & (time < end)] = -1e-6 * avdd_ua[0]
        supply[(time >= end) & (time < release + period)] = -1e-6 * avdd_ua[1]
        inside = (time >= release) & (time <= end)
        x = (time[inside] - release) / (end - release)
        out[inside] = 2.6 - 1.2 * x + 4 * bow * x * (1 - x)
        out[(time > end) & (time < end + 2 * PERIOD)] = 1.4    # held until the reset closes
        rst -= pulse(time, release, end + 2 * PERIOD, AVDD)
        top_r -= pulse(time, release + 3 * PERIOD, end + 5 * PERIOD, AVDD)
        top_e -= pulse(time, end, end + 39 * PERIOD, AVDD)
        reset_read, end_read = end + 15 * PERIOD, end + 49 * PERIOD
        if swap_held:
            reset_read, end_read = end_read, reset_read
        held0 += pulse(time, reset_read, reset_read + 10 * PERIOD, DVDD)
        held1 += pulse(time, end_read, end_read + 10 * PERIOD, DVDD)
        vout = np.where((time > end + 38 * PERIOD) & (time < end + 60 * PERIOD), 2.6 - difference, vout)
    rst -= step(time, first_release + period * len(differences), AVDD)
    pd = AVDD - step(time, wake, AVDD)
    columns = {
        "time": time, "v(xdut.xcore.out)": out, "v(vout)": vout, "v(din)": np.full_like(time, 1.0005),
        "v(vdet)": np.full_like(time, 1.0), "i(vmeas)": np.full_like(time, current),
        "i(vavdd)": supply, "v(xdut.rst_h)": rst, "v(xdut.top_r_h)": top_r,
        "v(xdut.top_e_h)": top_e, "v(held0)": held0, "v(held1)": held1,
        "v(csel_n)": np.full_like(time, float(csel)), "v(xdut.pd_h)": pd,
        "v(tint_n)": np.full_like(time, float(tint if tint_marker is None else tint_marker)),
        "v(xdut.xcore.xhold.g_az)": np.zeros_like(time), "v(xdut.xcore.xsh_a.g_or)": np.zeros_like(time),
        "v(xdut.xcore.xsh_a.g_oe)": np.zeros_like(time), "v(xdut.xcore.xsh_a.g_ir)": np.zeros_like(time),
        "v(xdut.xcore.xsh_a.g_ie)": np.zeros_like(time), "v(xdut.xcore.xsh_a.tr)": np.full_like(time, 1.6),
        "v(xdut.xcore.xsh_a.te)": np.full_like(time, 1.7),
    }
    return columns, ideal


def write(path, columns, names=None):
    names = list(columns) if names is None else names
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*(columns[name] for name in names))]
    path.write_text("\n".join(rows) + "\n")


def dual_run(plan, csel=0, csel_b=0, first_release=2e-6, wait=0):
    """Columns of a two-channel waveform, one conversion per entry of plan: (dual, difference_a,
    difference_b), read differences in V (difference_b ignored in a single conversion). Each
    channel's photocurrent is its full scale at its csel, and both ramps are straight; wait clocks
    are added after every conversion, as a mode change adds them. Returns the columns."""
    clocks = {"ramp": 100, "single": 166, "dual": 234}
    stop = first_release + sum(clocks["dual" if dual else "single"] + wait for dual, _, _ in plan) * PERIOD + 0.5e-6
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    flat = {name: np.zeros_like(time) for name in ("vout", "held0", "held1", "held2")}
    rst = np.full_like(time, AVDD)
    tops = {name: np.full_like(time, AVDD) for name in ("r_a", "e_a", "r_b", "e_b")}
    out = {"a": np.full_like(time, 2.6), "b": np.full_like(time, 2.6)}
    current = {"a": 1.2 * 0.25e-12 * 2 ** csel / (100 * PERIOD), "b": 1.2 * 0.25e-12 * 2 ** csel_b / (100 * PERIOD)}
    vout = np.full_like(time, 1.65)
    release = first_release
    for dual, difference_a, difference_b in plan:
        end = release + clocks["ramp"] * PERIOD
        rst -= pulse(time, release, end + 2 * PERIOD, AVDD)
        for name in ("a", "b") if dual else ("a",):
            inside = (time >= release) & (time <= end)
            out[name][inside] = 2.6 - 1.2 * (time[inside] - release) / (end - release)
            out[name][(time > end) & (time < end + 2 * PERIOD)] = 1.4    # held until the reset closes
            tops["r_" + name] -= pulse(time, release + 3 * PERIOD, end + (5 if name == "a" else 73) * PERIOD, AVDD)
            tops["e_" + name] -= pulse(time, end, end + (39 if name == "a" else 107) * PERIOD, AVDD)
        reads = [("a", 0, 15, difference_a), ("a", 1, 49, difference_a)]
        if dual:
            reads += [("b", 0, 83, difference_b), ("b", 1, 117, difference_b)]
        for name, kind, at, difference in reads:
            start = end + at * PERIOD
            flat["held%d" % kind] += pulse(time, start, start + 10 * PERIOD, DVDD)
            if name == "b":
                flat["held2"] += pulse(time, start, start + 10 * PERIOD, DVDD)
            window = (time > start - 11 * PERIOD) & (time < start + 10 * PERIOD)
            vout = np.where(window, 2.6 if kind == 0 else 2.6 - difference, vout)
        release += (clocks["dual" if dual else "single"] + wait) * PERIOD
    rst -= step(time, release, AVDD)
    return {
        "time": time, "v(vout)": vout, "v(xdut.rst_h)": rst, "v(xdut.xcore.rst_b_h)": np.interp(time - 1e-9, time, rst),
        "v(held0)": flat["held0"],
        "v(held1)": flat["held1"], "v(held2)": flat["held2"], "v(xdut.top_r_h)": tops["r_a"],
        "v(xdut.top_e_h)": tops["e_a"], "v(xdut.top_r_b_h)": tops["r_b"], "v(xdut.top_e_b_h)": tops["e_b"],
        "v(xdut.xcore.out)": out["a"], "v(xdut.xcore.out_b)": out["b"], "i(vmeas)": np.full_like(time, current["a"]),
        "i(vmeas_b)": np.full_like(time, current["b"]), "i(vavdd)": np.full_like(time, -70e-6),
        "v(csel_n)": np.full_like(time, float(csel)), "v(cselb_n)": np.full_like(time, float(csel_b)),
    }
