"""Loop parameters from block runs: the tank table, the gate-network lag, the filter, the detector."""
import math

import numpy as np

from model.loop import ModelError

CODES = range(16)


# oscillator table

def bank_fit(points, controls, reference=0.6, codes=CODES):
    """Every band's tank frequency at every control point from a few measured (code, control, f).

    The tank obeys 1/f^2 = a + sum of the bank bits' terms + h(VCTRL), with h(reference) = 0,
    because the bank and the varactors add capacitance across one coil. Returns the table and
    the largest misfit (Hz) of the fit at a measured point.
    """
    controls = [float(v) for v in controls]
    if reference not in controls:
        raise ModelError("the reference control must be one of the control points")
    others = [v for v in controls if v != reference]
    columns = 1 + 4 + len(others)
    rows, values = [], []
    for code, control, f in points:
        if not (f > 0 and math.isfinite(f)):
            raise ModelError(f"band {code} at {control} V has no usable frequency")
        if control not in controls:
            raise ModelError(f"{control} V is not a control point")
        row = np.zeros(columns)
        row[0] = 1.0
        for bit in range(4):
            row[1 + bit] = code >> bit & 1
        if control != reference:
            row[5 + others.index(control)] = 1.0
        rows.append(row)
        values.append(1 / f ** 2)
    rows = np.array(rows)
    if rows.size == 0 or np.linalg.matrix_rank(rows) < columns:
        raise ModelError("the measured points do not fix every bank bit and control point")
    solution, *_ = np.linalg.lstsq(rows, np.array(values), rcond=None)

    def predict(code, control):
        row = np.zeros(columns)
        row[0] = 1.0
        for bit in range(4):
            row[1 + bit] = code >> bit & 1
        if control != reference:
            row[5 + others.index(control)] = 1.0
        inverse = float(row @ solution)
        if inverse <= 0:
            raise ModelError(f"band {code} at {control} V fits no real frequency")
        return 1 / math.sqrt(inverse)

    misfit = max(abs(predict(code, control) - f) for code, control, f in points)
    table = {code: [predict(code, v) for v in controls] for code in codes}

    # A band measured at every control keeps its own values, and a band measured at some
    # has its fitted curve moved through them, so the fit only fills what was not run.
    measured = {}
    for code, control, f in points:
        measured.setdefault(code, {}).setdefault(control, []).append(f)
    for code, found in measured.items():
        if code not in table:
            continue
        found = {v: float(np.mean(fs)) for v, fs in found.items()}
        if len(found) == len(controls):
            table[code] = [found[v] for v in controls]
        else:
            shift = np.mean([f - table[code][controls.index(v)] for v, f in found.items()])
            table[code] = [f + shift for f in table[code]]
    return table, misfit


def gate_lag(stepped, plain, step_at, fit_from):
    """Time constant of the control seen by the varactors, from two runs' rising edges.

    The runs are the same until step_at, where one steps VCTRL. After settling the stepped
    run's extra cycles grow as df (t - step_at - tau), so the line fitted to them from
    fit_from on meets zero tau after the step. Returns tau and df.
    """
    stepped, plain = np.asarray(stepped, dtype=float), np.asarray(plain, dtype=float)
    if stepped.size < 10 or plain.size < 10:
        raise ModelError("too few edges to read the lag")
    before = stepped[stepped < step_at]
    if before.size < 3 or plain[:before.size].size < before.size:
        raise ModelError("no edges before the step")
    if np.max(np.abs(before - plain[:before.size])) > 1e-12:
        raise ModelError("the two runs differ before the step")
    late = np.nonzero(stepped >= fit_from)[0]
    late = late[stepped[late] <= plain[-1]]
    if late.size < 5:
        raise ModelError("too few settled edges to read the lag")
    times = stepped[late]
    extra = late - np.interp(times, plain, np.arange(plain.size))
    slope, intercept = np.polyfit(times - step_at, extra, 1)
    if slope == 0:
        raise ModelError("the step did not move the tank")
    tau = -intercept / slope
    if not (0 <= tau < fit_from - step_at):
        raise ModelError(f"gate-network lag {tau:.3e} s is negative or not settled by {fit_from:.3e} s")
    return float(tau), float(slope)


def step_capacitance(stepped, plain, start, stop, change):
    """Capacitance on a node stepped by change, from the charge its source delivered, less the
    charge of the same run without the step.

    Each run is (edges, time, current), current flowing out of the source into the node. Each
    run is integrated between its own edges nearest inside [start, stop], so the tank's ripple
    on the node integrates out over whole periods, and the plain run takes out the start-up.
    """
    if not change or not math.isfinite(change):
        raise ModelError("the step must be a nonzero voltage")
    charges = []
    for edges, time, current in (stepped, plain):
        edges, time, current = (np.asarray(x, dtype=float) for x in (edges, time, current))
        if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
            raise ModelError("the current waveform is not usable")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2 or start < time[0] or stop > time[-1]:
            raise ModelError(f"no whole period between {start:.4e} and {stop:.4e} s")
        first, last = inside[0], inside[-1]
        keep = (time > first) & (time < last)
        t = np.concatenate(([first], time[keep], [last]))
        i = np.concatenate(([np.interp(first, time, current)], current[keep],
                            [np.interp(last, time, current)]))
        charges.append(float(np.trapezoid(i, t)))
    return (charges[0] - charges[1]) / change


# filter

def filter_values(frequency, admittance, ratio):
    """R, C1 and C2 from one small-signal point: the admittance into VCTRL and V(C1 node)/V(VCTRL)."""
    omega = 2 * math.pi * frequency
    if not (omega > 0) or ratio == 0 or not (np.isfinite(admittance) and np.isfinite(ratio)):
        raise ModelError("the filter measurement is not usable")
    # V(C1 node)/V(VCTRL) = 1/(1 + j w R C1) and Y = j w (C2 + C1 ratio)
    capacitance = admittance / (1j * omega)
    if ratio.imag == 0:
        raise ModelError("the C1 node follows VCTRL without phase, so R or C1 is missing")
    c1 = capacitance.imag / ratio.imag
    c2 = capacitance.real - c1 * ratio.real
    r = ((1 / ratio - 1) / (1j * omega)).real / c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"the filter reads R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return float(r), float(c1), float(c2)


# detector

def lock_threshold(offsets, faults):
    """Smallest offset at which the sampler flags a fault, midway between the last clean reading
    and the first faulted one. Offsets must rise and the readings switch once."""
    offsets = np.asarray(offsets, dtype=float)
    faults = np.asarray(faults, dtype=bool)
    if offsets.size != faults.size or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ModelError("lock-detect offsets must rise, one reading each")
    switches = np.nonzero(np.diff(faults.astype(int)))[0]
    if switches.size != 1 or faults[0]:
        raise ModelError(f"lock-detect readings {faults.astype(int).tolist()} do not switch once "
                         "from clean to fault")
    k = switches[0]
    return float((offsets[k] + offsets[k + 1]) / 2)


# pump

# offsets that count as near lock for the pump's linear gain
NEAR_LOCK = 30e-12
# fewest points in a charge curve
CURVE_POINTS = 5


def charge_curves(curves, controls, near=NEAR_LOCK):
    """The pump's net charge per cycle against REF-to-FB offset, one curve at each control.

    curves maps a control voltage to (offsets, charges), offsets REF ahead of FB at the PFD's
    pins. Returns the controls, each curve sorted by offset, and each curve's slope near lock:
    the least-squares line through the points within near of zero.
    """
    offsets_out, charges_out, slopes = [], [], []
    controls = sorted(float(v) for v in controls)
    if not controls:
        raise ModelError("no control voltage for the charge curves")
    for control in controls:
        found = [pair for v, pair in curves.items() if abs(float(v) - control) < 1e-9]
        if len(found) != 1:
            raise ModelError(f"no charge curve at {control} V")
        offsets, charges = (np.asarray(x, dtype=float) for x in found[0])
        if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < CURVE_POINTS:
            raise ModelError(f"the charge curve at {control} V needs {CURVE_POINTS} points or more")
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
            raise ModelError(f"the charge curve at {control} V has a value that is not a number")
        order = np.argsort(offsets)
        offsets, charges = offsets[order], charges[order]
        if np.any(np.diff(offsets) <= 0):
            raise ModelError(f"the charge curve at {control} V repeats an offset")
        if np.any(np.diff(charges) <= 0):
            raise ModelError(f"the charge at {control} V does not rise with the offset: "
                             "UP and DN swapped, a dead side or a garbled run")
        close = np.abs(offsets) <= near
        if not (np.any(close & (offsets < 0)) and np.any(close & (offsets > 0))):
            raise ModelError(f"the charge curve at {control} V has no point within "
                             f"{near * 1e12:.0f} ps on each side of lock")
        slope = np.polyfit(offsets[close], charges[close], 1)[0]
        offsets_out.append(offsets.tolist())
        charges_out.append(charges.tolist())
        slopes.append(float(slope))
    return controls, offsets_out, charges_out, slopes
