"""Oscillator measurements: frequency over a window, start-up drift, gain lag, step capacitance."""
import math

import numpy as np

from measure import MeasureError


# frequency over a window

def window_frequency(edges, start, stop):
    """Mean frequency of a rising-edge train over [start, stop], from its first to its last edge there.

    The edges must cover the window, so a window past the end of the run or an
    oscillator that stopped inside it fails instead of reading a wrong number.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not increase")
    if not stop > start:
        raise MeasureError(f"empty window {start:.4e} to {stop:.4e} s")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges in {start:.4e} to {stop:.4e} s, need 3")
    periods = np.diff(inside)
    period = (inside[-1] - inside[0]) / periods.size
    if periods.max() > 1.5 * period:
        raise MeasureError(f"a gap of {periods.max():.3e} s in the edges from {start:.4e} s")
    if inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise MeasureError(f"the edges do not cover {start:.4e} to {stop:.4e} s")
    return 1.0 / period


def carried_frequency(edges, end, read, at):
    """Frequency of a rising-edge train carried from its last window to the time at.

    The mean frequency over [end - read, end] is carried forward with the run's own drift: the
    change from the window [end - 2 read, end - read] to it, over read, times the time from the
    middle of the last window to at, so a run whose slow nodes are still settling from its start
    is compared with what it would have read without the step.
    """
    if not read > 0:
        raise MeasureError(f"read window {read:.4e} s is not positive")
    if at < end:
        raise MeasureError(f"carried to {at:.4e} s, before the end of its window at {end:.4e} s")
    early = window_frequency(edges, end - 2 * read, end - read)
    late = window_frequency(edges, end - read, end)
    return late + (late - early) / read * (at - (end - read / 2))


def division(fast_edges, slow_edges, start, stop):
    """Frequency of the fast train over that of the slow one, over the same window."""
    return window_frequency(fast_edges, start, stop) / window_frequency(slow_edges, start, stop)


# start-up drift and gain lag

def drift(edges, early, late):
    """Magnitude of the frequency over the early window less that over the late one."""
    return abs(window_frequency(edges, *early) - window_frequency(edges, *late))


def lag_pct(before, at, final):
    """How far short of its final change a frequency is, as a share of that change.

    Positive while the response still lags, negative once it overshoots. The
    sign of the step does not matter.
    """
    values = (before, at, final)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"non-finite frequency in {values}")
    change = final - before
    if change == 0 or abs(change) < 1e-9 * abs(final):
        raise MeasureError("the step did not change the frequency")
    return 100.0 * (final - at) / change


# capacitance from the charge of a settled step

def step_capacitance(time, current, span, baseline, change):
    """Capacitance from the charge that a source delivers across a settled step.

    current flows out of the source into the node. The charge over span, less
    the mean current over baseline times the span, divided by the step. Both
    windows should hold whole carrier periods, so that the ripple integrates out.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not math.isfinite(change) or change == 0:
        raise MeasureError("the step must be a nonzero voltage")
    for start, stop in (span, baseline):
        if not stop > start:
            raise MeasureError(f"empty window {start:.4e} to {stop:.4e} s")
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    # Charge at the window ends is interpolated from the running integral over the simulator's own
    # points. Trap makes a source current ring from point to point, and that ringing integrates to
    # nothing over whole steps but not over the part of a step that an interpolated current covers.
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    def delivered(start, stop):
        return float(np.interp(stop, time, charge) - np.interp(start, time, charge))

    mean = delivered(*baseline) / (baseline[1] - baseline[0])
    return (delivered(*span) - mean * (span[1] - span[0])) / change


# high fraction of a divided clock

def high_fraction_pct(rise, fall, start, stop):
    """Mean share of each whole period spent high, over the cycles inside [start, stop].

    A cycle runs from one rising edge to the next and must hold exactly one
    falling edge. The rising edges must cover the window as in window_frequency.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    for name, edges in (("rising", rise), ("falling", fall)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise MeasureError(f"{name} edges must be a list of finite times")
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges do not increase")
    window_frequency(rise, start, stop)
    inside = rise[(rise >= start) & (rise <= stop)]
    fractions = []
    for begin, end in zip(inside[:-1], inside[1:]):
        falls = fall[(fall > begin) & (fall < end)]
        if falls.size != 1:
            raise MeasureError(f"{falls.size} falling edges in the cycle at {begin:.4e} s")
        fractions.append((falls[0] - begin) / (end - begin))
    return 100.0 * float(np.mean(fractions))
