"""Waveform measurements for the voltquietclock benches."""
import math
import pathlib

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


# ngspice wrdata files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    columns = 1 + len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes back")
    # XSPICE events can repeat a time point; keep the last value written there
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: too few points")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        waves[name] = data[:, index]
    return waves


# edges

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_between(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]


def frequency(edges, count):
    """Mean frequency from the last count periods of a list of rising edges."""
    edges = np.asarray(edges)
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"{edges.size} edges, need {count + 1}")
    span = edges[-1] - edges[-1 - count]
    return count / span


def duty(rise, fall, cycles):
    """Mean fraction of the period spent high over the last whole cycles.

    A cycle runs from one rising edge to the next; the falling edge inside
    it ends the high part.
    """
    rise = np.asarray(rise)
    fall = np.asarray(fall)
    if rise.size < cycles + 1:
        raise MeasureError(f"{rise.size} rising edges, need {cycles + 1}")
    starts = rise[-1 - cycles:-1]
    stops = rise[-cycles:]
    fractions = []
    for start, stop in zip(starts, stops):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {start:.4e} s")
        fractions.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(fractions))


def edge_gaps(reference, feedback):
    """Signed gap from each reference edge to its nearest feedback edge.

    Positive means the feedback edge comes later, so the reference leads.
    """
    reference = np.asarray(reference)
    feedback = np.asarray(feedback)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    nearest = np.searchsorted(feedback, reference)
    gaps = []
    for edge, index in zip(reference, nearest):
        candidates = feedback[max(index - 1, 0):index + 1]
        gaps.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    return np.array(gaps)


def largest_gap(reference, feedback):
    """Largest magnitude of the reference-to-feedback gap."""
    return float(np.max(np.abs(edge_gaps(reference, feedback))))


def gap_drift(reference, feedback):
    """How far the reference-to-feedback gap moves over the reference edges given, from the
    least-squares line through the gaps: its slope times the span from the first edge to the
    last, as a magnitude. A loop still pulling in can pass through zero inside the lock window,
    where the largest gap alone reads small."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 3:
        raise MeasureError("the drift of the gap needs three reference edges or more")
    gaps = edge_gaps(reference, feedback)
    if not np.all(np.isfinite(gaps)):
        raise MeasureError("a gap is not a number")
    slope = np.polyfit(reference - reference[0], gaps, 1)[0]
    return float(abs(slope * (reference[-1] - reference[0])))


def count_error(edges, start, stop, expected):
    """Magnitude of the edge count in [start, stop) against the expected count."""
    return abs(int(edges_between(edges, start, stop).size) - expected)


# oscillator bands

def overlap_pct(bands):
    """Least overlap of adjacent codes over the tuning window.

    bands maps code to (f_at_low_control, f_at_high_control). The shared
    span of two adjacent codes is divided by the larger of their spans.
    """
    codes = sorted(bands)
    if len(codes) < 2:
        raise MeasureError("need two bands or more")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"codes are not adjacent: {codes}")
    worst = math.inf
    for low_code, high_code in zip(codes, codes[1:]):
        spans = []
        for code in (low_code, high_code):
            lo, hi = sorted(bands[code])
            if not (math.isfinite(lo) and math.isfinite(hi)) or hi <= lo:
                raise MeasureError(f"band {code} does not tune upwards: {bands[code]}")
            spans.append((lo, hi))
        shared = min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])
        larger = max(hi - lo for lo, hi in spans)
        worst = min(worst, 100.0 * shared / larger)
    return worst


def range_ends(bands):
    """Lowest and highest frequency over every band and both window ends."""
    if not bands:
        raise MeasureError("no bands")
    values = [f for pair in bands.values() for f in pair]
    if not all(math.isfinite(f) and f > 0 for f in values):
        raise MeasureError("a band frequency is missing")
    return min(values), max(values)


def interpolate_control(points, target):
    """Control voltage at which a band reaches target, from (control, frequency) points."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("need two control points")
    controls = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequency does not rise with control voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"target {target:.4e} outside {freqs[0]:.4e} to {freqs[-1]:.4e}")
    return float(np.interp(target, freqs, controls))


def window_mean(time, value, window):
    """Time average of value over [start, stop]."""
    time = np.asarray(time)
    value = np.asarray(value)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points in {window}")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ramp_capacitance(time, current, up, down, slope):
    """Capacitance from the mean current on a rising and an equal falling ramp.

    A conductance or a steady current adds the same to both means and cancels.
    """
    if slope <= 0:
        raise MeasureError("the ramp slope must be positive")
    return (window_mean(time, current, up) - window_mean(time, current, down)) / (2 * slope)


def sample_levels(time, value, instants, vdd):
    """1 or 0 for each instant, as value is above or below vdd/2 there."""
    time = np.asarray(time)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the waveform")
    return [int(v > vdd / 2) for v in np.interp(instants, time, value)]


def lock_window(reference, before, cycles):
    """The last `cycles` reference cycles that end before a time.

    Returns the reference edges that open each cycle, and the window's start and end.
    """
    reference = np.asarray(reference)
    edges = reference[reference < before][-cycles - 1:]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} reference edges before {before:.4e} s, need {cycles + 1}")
    return edges[:-1], float(edges[0]), float(edges[-1])



# supply jitter

def interval_error_pp(edges, window, period, least=8):
    """Peak-to-peak time-interval error of the edges in [start, stop) against an ideal clock.

    The ideal clock runs at the given period, which in lock is the reference's period over the
    division, and only its mean phase is fitted. A frequency offset is therefore error, as a line
    fit would hide it. A missing or extra edge, or a period that is not the clock's, moves a
    cycle by a large part of a period, so any cycle off the period by more than a quarter fails.
    """
    period = _ideal_period(period)
    inside = _edges_inside(edges, window, least)
    cycles = np.diff(inside) / period
    if np.any(np.abs(cycles - 1) > 0.25):
        worst = cycles[np.argmax(np.abs(cycles - 1))]
        raise MeasureError(f"a cycle in {window} lasts {worst:.3f} ideal periods: "
                           "a missing or extra edge, or the wrong period")
    error = inside - inside[0] - period * np.arange(inside.size)
    return float(np.ptp(error - error.mean()))


def line_error_pp(edges, window, least=8):
    """Peak-to-peak error of the edges in [start, stop) about their least-squares line.

    The line takes out the clock's own frequency, so a loop still pulling in reads only its
    wander. Uneven periods, from a missing or extra edge, fail.
    """
    inside, _ = _line(edges, window, least)
    index = np.arange(inside.size)
    offset = inside - inside[0]
    slope, intercept = np.polyfit(index, offset, 1)
    return float(np.ptp(offset - (intercept + slope * index)))


def frequency_offset_ppm(edges, window, period, least=8):
    """Frequency of the edges in [start, stop) from their least-squares line, against 1 / period (ppm)."""
    period = _ideal_period(period)
    inside, typical = _line(edges, window, least)
    if abs(typical / period - 1) > 0.25:
        raise MeasureError(f"the edges' period {typical:.4e} s is not near {period:.4e} s")
    slope = np.polyfit(np.arange(inside.size), inside - inside[0], 1)[0]
    return float((period / slope - 1) * 1e6)


def _line(edges, window, least):
    """Edges inside the window, checked for even periods, and their median period."""
    inside = _edges_inside(edges, window, least)
    periods = np.diff(inside)
    typical = float(np.median(periods))
    if np.any(np.abs(periods - typical) > 0.25 * typical):
        raise MeasureError(f"uneven periods in {window}: a missing or extra edge")
    return inside, typical


def _ideal_period(period):
    try:
        period = float(period)
    except (TypeError, ValueError):
        raise MeasureError(f"no ideal period: {period!r}") from None
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"the ideal period must be positive: {period}")
    return period


def _edges_inside(edges, window, least):
    """Finite, increasing edge times inside [start, stop), at least least of them."""
    if not window[0] < window[1]:
        raise MeasureError(f"empty window {window}")
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise MeasureError("non-finite edge time")
    inside = edges_between(edges, *window)
    if inside.size < least:
        raise MeasureError(f"{inside.size} edges in {window}, need {least}")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("edge times do not increase")
    return inside
