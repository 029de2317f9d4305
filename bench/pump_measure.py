"""Pump current measurements: charge per cycle, zero-charge phase and reference spur."""
import math

import numpy as np

from measure import MeasureError


def _window(time, current, start, stop):
    """Samples of current over [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    return points, values


def net_charge(time, current, start, stop):
    """Charge (C) carried by current between start and stop."""
    points, values = _window(time, current, start, stop)
    return float(np.trapezoid(values, points))


def fundamental(time, current, start, period):
    """Complex peak amplitude (A) of the component at 1/period, over one period from start."""
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be positive")
    points, values = _window(time, current, start, start + period)
    phasor = np.exp(-2j * math.pi * (points - start) / period)
    return complex(2 / period * np.trapezoid(values * phasor, points))


def zero_charge(offsets, charges):
    """Straight line through (offset, charge) pairs: charge at zero offset, offset of zero charge, slope.

    Offsets are REF ahead of FB, so a working pump gives a positive slope near its current.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("need two or more (offset, charge) pairs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite offset or charge")
    if np.ptp(offsets) <= 0:
        raise MeasureError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as REF leads ({slope:.3e} A): UP and DN swapped or no pump current")
    return float(intercept), float(-intercept / slope), float(slope)


def spur_dbc(current, impedance, gain, reference, division=4):
    """Sideband (dBc) of the divided clock from a pump current fundamental.

    current is the peak amplitude (A) at the reference frequency, impedance the filter's (Ohm, complex
    allowed), gain the tank's tuning gain (Hz/V). The tank's FM sideband is beta/2 with beta the peak
    deviation over the reference frequency, and the divider takes 20 log10(division) off it.
    """
    values = {"current": abs(current), "impedance": abs(impedance), "gain": gain,
              "reference": reference, "division": division}
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} must be a positive number")
    deviation = gain * abs(impedance) * abs(current)
    beta = deviation / reference
    return 20 * math.log10(beta / 2) - 20 * math.log10(division)


def worst_spur(spurs):
    """Key and value of the highest spur in a mapping."""
    if not spurs:
        raise MeasureError("no spur to compare")
    key = max(spurs, key=lambda k: spurs[k])
    return key, spurs[key]


def worst_charge(charges):
    """Key and signed value of the charge largest in magnitude in a mapping."""
    if not charges:
        raise MeasureError("no charge to compare")
    key = max(charges, key=lambda k: abs(charges[k]))
    return key, charges[key]


# charge curve from near lock out past the largest error the loop bench starts from (250 ps)
CURVE_OFFSETS = (10e-12, 25e-12, 60e-12, 150e-12, 300e-12)


def curve_cycles(offsets=CURVE_OFFSETS, warm=1, settle=2):
    """REF-ahead offsets of a charge-curve run, cycle by cycle, and the cycles to read.

    Each offset runs for two cycles and the second is read, because part of a cycle's charge
    arrives in the next one and the loop, whose error moves slowly, sees it there. The curve
    starts in phase, goes out through offsets and settles in phase before their negatives.
    """
    offsets = [float(x) for x in offsets]
    if not offsets or min(offsets) <= 0 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("the curve's offsets must be positive and rise")
    if warm < 0 or settle < 0:
        raise MeasureError("warm and settling cycles can't be negative")
    cycles, read = [0.0] * warm, []
    for group in ([0.0], offsets, None, [-x for x in offsets]):
        if group is None:
            cycles += [0.0] * settle
            continue
        for offset in group:
            cycles += [offset, offset]
            read.append(len(cycles) - 1)
    return cycles, read
