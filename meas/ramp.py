# ------------------------------------------------------------------------------------------
# ramp.py : ramp fit, nonlinearity, gain and debiasing
# ------------------------------------------------------------------------------------------
"""The integrator's ramp against a least-squares line from reset release to the end sample.

ngspice's time points crowd where the circuit moves fast (the release), so the ramp is first
put on a uniform grid; a line through the raw points would weigh the release too little."""

import numpy as np

from .wavefile import MeasureError

FULL_SCALE = 1.2    # V, the ramp's full scale
GRID_STEP = 1e-9    # s, uniform grid for the fit


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def first_crossing(time, signal, level, direction, after=-np.inf, what="edge"):
    found = crossings(time, signal, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {what} found after {after:.4g} s")
    return float(found[0])


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def uniform(time, signal, start, stop, step=GRID_STEP):
    """The signal on a uniform grid from start to stop (both included)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    count = int(np.ceil((stop - start) / step)) + 1
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, signal)


def line_fit(time, signal, start, stop):
    """Least-squares line over the uniform grid: slope (V/s), intercept at start, residual (V)."""
    grid, values = uniform(time, signal, start, stop)
    if grid.size < 10:
        raise MeasureError("fewer than 10 grid points in the fit window")
    offset = grid - start
    slope, intercept = np.polyfit(offset, values, 1)
    residual = values - (intercept + slope * offset)
    return slope, intercept, residual


def inl_pct(time, signal, start, stop, full_scale=FULL_SCALE):
    """Largest departure from the least-squares line, in % of full scale."""
    _, _, residual = line_fit(time, signal, start, stop)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def charge(time, current, start, stop):
    """Integral of current from start to stop, by trapezoids on the simulator's own points.

    The points crowd where the current spikes (switch charge at din), so a uniform grid would
    misread those spikes; the two ends are interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(values, points))


def gain(reset_level, end_level, input_charge, capacitance):
    """Output difference over the ideal one, input charge over nominal feedback capacitance."""
    if input_charge == 0 or capacitance <= 0:
        raise MeasureError("no input charge or no capacitance for the gain")
    return (reset_level - end_level) / (input_charge / capacitance)


def debias_mv(time, detector, bias, start, stop):
    """Largest departure of the detector node from the detector bias over the window, mV."""
    grid, node = uniform(time, detector, start, stop)
    _, reference = uniform(time, bias, start, stop)
    return 1e3 * float(np.max(np.abs(node - reference)))


def worst(values, highest=True):
    """The worst of several figures: the highest, or the lowest where a larger value is better."""
    values = list(values)
    if not values:
        raise MeasureError("no figure to pick the worst from")
    return max(values) if highest else min(values)


def overlap(time, first, second, level):
    """Longest stretch (s) in which both signals stand above level."""
    both = (first > level) & (second > level)
    if not np.any(both):
        return 0.0
    # intervals of both-high, with their ends interpolated on the sampled time axis
    edges = np.diff(both.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if both[0]:
        starts.insert(0, 0)
    if both[-1]:
        stops.append(both.size - 1)
    return float(max(time[stop] - time[start] for start, stop in zip(starts, stops)))
