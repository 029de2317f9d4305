"""A band found at one end of -40 to 125 C and held at the other: its VCTRL, gain and load there."""
import copy
import math
import re

import numpy as np
from scipy import interpolate, optimize

import measure
import oscillator_measure
import vco_bench
from common import BenchError

ENDS = (-40.0, 125.0)
# the search at the first end, the band held at the second, both ways
DIRECTIONS = ((-40.0, 125.0), (125.0, -40.0))
# The landing at the search's end, over the landing table's window at 0.1 V steps: on the
# nine-point runs at 50 mV of the CI run of 6efec63, every corner's eighteen landings read from
# the five points of 0.1 V within 0.72 mV of all nine, in 250 ns of run against 450.
LANDING_CONTROLS = (0.40, 0.50, 0.60, 0.70, 0.80)

# The held band runs from 50 mV past its landing in 50 mV steps towards the side it moves to, the
# spacing of the landing's own table, so both gains come from the same kind of spline. Nine
# points reach 0.35 V from the landing, past the 0.26 V that the drift needs at fast on the
# present bias.
GRID_STEP = 0.05
GRID_POINTS = 9
GRID_LIMITS = (0.05, 1.15)


class HeldError(BenchError):
    """A tuning curve, capacitance or header that the held-band measurement cannot use."""


# temperature in the header

TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def header_temperature(header):
    found = TEMP_LINE.findall(header)
    if len(found) != 1:
        raise HeldError(f"the header sets the temperature {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise HeldError(f"the header's temperature {found[0]!r} is not a number") from None


def with_temperature(header, temp):
    header_temperature(header)
    return TEMP_LINE.sub(f".temp {temp:g}", header)


def at_temperature(setting, temp):
    """The same corner, supply and passives at another temperature."""
    if temp == header_temperature(setting.header):
        return setting
    there = copy.copy(setting)
    there.header = with_temperature(setting.header, temp)
    return there


def end_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# tuning curves

def lock_voltage(controls, freqs, target):
    """VCTRL at which a band's measured curve reaches target, by linear interpolation.

    The curve must rise and cover target, so a band that cannot reach it fails rather than
    reading a window end.
    """
    if len(controls) != len(freqs):
        raise HeldError("one frequency a control voltage")
    if not all(math.isfinite(x) for x in [*controls, *freqs, target]):
        raise HeldError("a tuning point or the target is not a number")
    try:
        return measure.interpolate_control(list(zip(controls, freqs)), target)
    except measure.MeasureError as error:
        raise HeldError(str(error)) from None


def grid(landing, colder):
    """Control voltages of the held band's run: from 50 mV past the landing towards the side the
    tank moves it to, inside GRID_LIMITS."""
    sign = -1 if colder else 1
    points = [round(landing + sign * (k - 1) * GRID_STEP, 4) for k in range(GRID_POINTS)]
    low, high = GRID_LIMITS
    return [v for v in points if low <= v <= high]


def smooth_curve(controls, freqs):
    """The band through its measured points, a natural spline as in the landing's table."""
    if len(controls) != len(freqs) or len(controls) < 4:
        raise HeldError("a band's curve needs four tuning points or more, one frequency each")
    if not all(math.isfinite(x) for x in [*controls, *freqs]):
        raise HeldError("a tuning point is not a number")
    order = np.argsort(controls)
    controls, freqs = np.asarray(controls, float)[order], np.asarray(freqs, float)[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(freqs) <= 0):
        raise HeldError("the band's frequency does not rise with VCTRL")
    return controls, interpolate.CubicSpline(controls, freqs, bc_type="natural")


def curve_voltage(controls, freqs, target):
    """VCTRL at which the band's smooth curve reaches target, inside its measured points."""
    controls, curve = smooth_curve(controls, freqs)
    guess = lock_voltage(list(controls), list(curve(controls)), target)
    k = min(max(int(np.searchsorted(controls, guess)), 1), controls.size - 1)
    low, high = controls[k - 1], controls[k]
    if (curve(low) - target) * (curve(high) - target) > 0:
        low, high = controls[0], controls[-1]
    return float(optimize.brentq(lambda v: curve(v) - target, low, high, xtol=1e-9)), curve


def reaches(controls, freqs, target):
    """True where the held band's rising run covers target, False where the whole run lies on
    one side of it, so the loop cannot settle anywhere the run reaches."""
    smooth_curve(controls, freqs)
    return min(freqs) <= target <= max(freqs)


def resting_point(controls, freqs, target):
    """VCTRL at which the held band reaches target and its gain there."""
    vctrl, curve = curve_voltage(controls, freqs, target)
    gain = float(curve.derivative()(vctrl))
    if not gain > 0:
        raise HeldError(f"the held band's gain at {vctrl:.3f} V is {gain / 1e6:.1f} MHz/V")
    return vctrl, gain


def capacitance_at(midpoints, capacitances, vctrl, span):
    """VCTRL's capacitance at vctrl from the steps of the held band's run, each at its midpoint.

    Inside the run's first or last half step the end step's value holds.
    """
    order = np.argsort(midpoints)
    midpoints = np.asarray(midpoints, float)[order]
    capacitances = np.asarray(capacitances, float)[order]
    if midpoints.size < 2 or not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise HeldError("the held band's steps give no usable capacitance")
    if not min(span) <= vctrl <= max(span):
        raise HeldError(f"{vctrl:.3f} V lies outside the run's {min(span):.3f} to "
                        f"{max(span):.3f} V")
    return float(np.interp(vctrl, midpoints, capacitances))


# worst over the references

def vctrl_shifts(needed, landings):
    """VCTRL needed at the other end less the landing, by place."""
    if not needed or set(needed) != set(landings):
        raise HeldError("one needed VCTRL and one landing a place")
    shifts = {place: needed[place] - landings[place] for place in needed}
    if not all(math.isfinite(v) for v in shifts.values()):
        raise HeldError("a needed VCTRL or a landing is not a number")
    return shifts


def largest_shift(shifts):
    """Place and shift of the largest magnitude."""
    if not shifts:
        raise HeldError("no VCTRL shift to judge")
    place = max(shifts, key=lambda p: (abs(shifts[p]), p))
    return place, shifts[place]


def drift_extremes(needed):
    """Highest and lowest needed VCTRL over the places."""
    values = list(needed.values())
    if not values:
        raise HeldError("no needed VCTRL to judge")
    return max(values), min(values)


# runs

def held_curve(setting, name, code, controls):
    """Tank frequency at each control and VCTRL's capacitance across each step, from one run.

    Returns the frequencies and, for each step, its midpoint and capacitance.
    """
    waves, ends = vco_bench.stepped_run(setting, name, code, list(controls), ["i(vctrl)"],
                                        first=vco_bench.BAND_RUN, dwell=vco_bench.BAND_DWELL)
    edges = vco_bench.ck2_edges(waves)
    freqs = [2 * oscillator_measure.window_frequency(edges, end - vco_bench.READ, end)
             for end in ends]
    midpoints, capacitances = [], []
    for k in range(1, len(controls)):
        change = controls[k] - controls[k - 1]
        capacitances.append(vco_bench.settled_step_capacitance(waves, edges, ends[k - 1], ends[k],
                                                               change))
        midpoints.append((controls[k] + controls[k - 1]) / 2)
    return freqs, midpoints, capacitances
