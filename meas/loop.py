# ------------------------------------------------------------------------------------------
# loop.py : loop gain by double injection, phase margin
# ------------------------------------------------------------------------------------------
"""Return ratio of a loop broken at nodes a (driver) and b (feedback side).

Run 1 injects a series voltage (v(b) - v(a) = 1): Tv = -va/vb. Run 2 injects a current into a:
Ti = -ia/ib, where ib is the current from a to b through the series source and ia = ib - 1 the
driver's share. T = (Tv Ti - 1) / (Tv + Ti + 2) holds for a bilateral loop (Middlebrook's
double injection, in the form Tian gives for a simulator)."""

import numpy as np

from .wavefile import MeasureError


def return_ratio(va1, vb1, is2):
    if np.any(vb1 == 0) or np.any(is2 == 0):
        raise MeasureError("a probe is exactly zero, so the loop is not closed through the break")
    tv = -va1 / vb1
    ti = -(is2 - 1.0) / is2
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a negative-feedback return ratio.

    A loop may fall at low frequency too (a detector's shunt resistance puts a zero at DC in the
    integrating loop), so the phase is judged from where |T| peaks: there a working loop has a
    phase near 0, and the margin is taken at the first fall of |T| through 1 after the peak."""
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs at least 10 rising frequencies")
    magnitude = np.abs(loop)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"loop gain peaks at {magnitude[peak]:.3g}: no loop to judge")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 60:
        raise MeasureError(f"loop phase is {phase[peak]:.0f} deg where the gain peaks: positive feedback or a wrong break")
    below = np.nonzero(magnitude[peak:] <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the sweep")
    k = peak + below[0]
    # log-linear interpolation between the two points around the crossing
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(crossing), float(180.0 + phase_at)
