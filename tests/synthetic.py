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
        "time": time, "v(xdut.out)": out, "v(vout)": vout, "v(din)": np.full_like(time, 1.0005),
        "v(vdet)": np.full_like(time, 1.0), "i(vmeas)": np.full_like(time, current),
        "i(vavdd)": supply, "v(xdut.rst_h)": rst, "v(xdut.top_r_h)": top_r,
        "v(xdut.top_e_h)": top_e, "v(held0)": held0, "v(held1)": held1,
        "v(csel_n)": np.full_like(time, float(csel)), "v(xdut.pd_h)": pd,
        "v(tint_n)": np.full_like(time, float(tint if tint_marker is None else tint_marker)),
        "v(xdut.xsh.xnet.g_az)": np.zeros_like(time), "v(xdut.xsh.xnet.g_or)": np.zeros_like(time),
        "v(xdut.xsh.xnet.g_oe)": np.zeros_like(time), "v(xdut.xsh.xnet.g_ir)": np.zeros_like(time),
        "v(xdut.xsh.xnet.g_ie)": np.zeros_like(time), "v(xdut.xsh.xnet.tr)": np.full_like(time, 1.6),
        "v(xdut.xsh.xnet.te)": np.full_like(time, 1.7),
    }
    return columns, ideal


def write(path, columns, names=None):
    names = list(columns) if names is None else names
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*(columns[name] for name in names))]
    path.write_text("\n".join(rows) + "\n")
