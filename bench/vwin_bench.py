"""vwin mode: the window comparator's trip points, its charge into VCTRL and its supply current."""
import numpy as np

import measure
from common import T_REF, clock_pwl

CELLS = ["bias", "vwin"]
PARENTS = []

# A 20 ps step stopped at a REF edge at skew_fs (timestep too small), with or without rshunt
STEP = 10e-12
FIRST_EDGE = 5e-9

# VCTRL through the filter's zero resistor, with C2 and the varactors on the node
SOURCE_OHMS = 24e3
NODE_FARADS = 1.4e-12

# each ramp crosses its threshold at about 1 mV a cycle
RAMP_SPAN = 0.02
RAMP_CYCLES = 40
JUMP_CYCLES = 3

# held levels with the decisions expected there, (VLOW, VHIGH)
HOLDS = ((0.30, (1, 0)), (0.60, (0, 0)), (0.90, (0, 1)))
HOLD_CYCLES = 12
READ_CYCLES = 4


def schedule(vdd):
    """PWL points of the VCTRL source and the span of cycles of each part of the run.

    Each jump starts with the source past its level for three cycles, which brings the node
    there through the RC at once.
    """
    low, high = 3 / 8 * vdd, 5 / 8 * vdd
    edge = lambda k: FIRST_EDGE + k * T_REF  # noqa: E731
    boost = 1 / (1 - np.exp(-JUMP_CYCLES * T_REF / (SOURCE_OHMS * NODE_FARADS)))
    points = [(0.0, low - RAMP_SPAN), (edge(0), low - RAMP_SPAN), (edge(RAMP_CYCLES), low + RAMP_SPAN)]
    parts = {"low": (0, RAMP_CYCLES + 1)}
    k = RAMP_CYCLES + 1

    def jump(k, level):
        start = edge(k) - 0.4e-9
        before = points[-1][1]
        past = before + (level - before) * boost
        points.extend([(start, before), (start + 1e-9, past), (start + JUMP_CYCLES * T_REF - 1e-9, past),
                       (start + JUMP_CYCLES * T_REF, level)])
        return k + JUMP_CYCLES

    k = jump(k, high + RAMP_SPAN)
    points += [(edge(k), high + RAMP_SPAN), (edge(k + RAMP_CYCLES), high - RAMP_SPAN)]
    parts["high"] = (k, k + RAMP_CYCLES + 1)
    k += RAMP_CYCLES + 1
    for level, _ in HOLDS:
        k = jump(k, level)
        parts[f"hold_{level:.2f}"] = (k, k + HOLD_CYCLES)
        k += HOLD_CYCLES
    return points, parts, k


def trip_point(inputs, decisions):
    """Input at which the decisions switch, and the width of the band where they chatter.

    The readings may come in any order. The trip is midway between the highest input that
    reads as the lowest input does and the lowest input that reads otherwise, and where these
    overlap their distance is the band.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size != decisions.size or inputs.size < 2:
        raise measure.MeasureError("inputs and decisions must be equal lists of two or more")
    if not np.all(np.isfinite(inputs)):
        raise measure.MeasureError("non-finite input")
    if not set(decisions.tolist()) <= {0, 1}:
        raise measure.MeasureError("decisions must be 0 or 1")
    below = decisions[np.argmin(inputs)]
    if decisions[np.argmax(inputs)] == below:
        raise measure.MeasureError("the decisions at both ends of the inputs agree")
    top_below = inputs[decisions == below].max()
    bottom_above = inputs[decisions != below].min()
    return float(0.5 * (top_below + bottom_above)), float(max(0.0, top_below - bottom_above))


def net_charge(charges, steps):
    """Charge a cycle at a steady input, from charges a cycle taken while the input settles.

    Each cycle's charge is the net charge plus the input capacitance times the cycle's step, so
    a straight line through them gives both. Returns the net charge and the capacitance.
    """
    charges = np.asarray(charges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if charges.size != steps.size or charges.size < 3:
        raise measure.MeasureError("charges and steps must be equal lists of three or more")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(steps))):
        raise measure.MeasureError("non-finite charge or step")
    if np.ptp(steps) <= 0:
        raise measure.MeasureError("the steps do not vary, so the capacitance cannot be told apart")
    capacitance, net = np.polyfit(steps, charges, 1)
    return float(net), float(capacitance)


def charge_per_cycle(time, current, start, cycles):
    """Mean charge a cycle, and the largest swing of charge within one, over cycles from start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("non-finite sample")
    if cycles < 1:
        raise measure.MeasureError("at least one cycle")
    stop = start + cycles * T_REF
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the cycles lie outside the waveform")
    grid = np.unique(np.concatenate([time[(time > start) & (time < stop)], [start, stop]]))
    flow = np.interp(grid, time, current)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(grid))])
    swing = 0.0
    for k in range(cycles):
        inside = (grid >= start + k * T_REF) & (grid <= start + (k + 1) * T_REF)
        swing = max(swing, float(charge[inside].max() - charge[inside].min()))
    return float(charge[-1] / cycles), swing


def run(setting, args):
    vdd = setting.vdd
    points, parts, count = schedule(vdd)
    edges = FIRST_EDGE + T_REF * np.arange(count)
    stop = edges[-1] + T_REF
    source = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    body = f"""Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Xbias vbench 0 vbench ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vbench 10k
Rvco ivco vbench 10k
Ramplifier iamp vbench 10k
Rregulator ireg vbench 10k
Vref refsrc 0 pwl({clock_pwl(edges, vdd)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Cref ref 0 5f
Vset vset 0 pwl({source})
Rsource vset vctrl {SOURCE_OHMS}
Cnode vctrl 0 {NODE_FARADS}
Vsense vctrl vpin 0
Xwin vdd 0 ref vpin vlo vhi vlow vhigh vwin
Clow vlow 0 5f
Chigh vhigh 0 5f
.tran {STEP} {stop} 0 {STEP}
"""
    vectors = ["v(vctrl)", "v(vlo)", "v(vhi)", "v(vlow)", "v(vhigh)", "i(Vsense)", "i(Vdd)"]
    waves = setting.run("vwin", body, vectors, stop)
    time = waves["time"]

    # decisions read just before the next edge, inputs at the sampling edge
    reads = measure.sample_levels(time, waves["v(vlow)"], edges + T_REF - 200e-12, vdd)
    highs = measure.sample_levels(time, waves["v(vhigh)"], edges + T_REF - 200e-12, vdd)
    vctrl = np.interp(edges, time, waves["v(vctrl)"])
    references = {"low": (np.interp(edges, time, waves["v(vlo)"]), reads),
                  "high": (np.interp(edges, time, waves["v(vhi)"]), highs)}
    for name, (reference, decisions) in references.items():
        first, last = parts[name]
        span = slice(first, last)
        try:
            offset, band = trip_point(vctrl[span] - reference[span], np.array(decisions)[span])
            print(f"{name}_trip_v = {float(np.mean(reference[span])) + offset:.4f}")
            print(f"{name}_offset_mv = {offset * 1e3:.2f}")
            print(f"{name}_band_mv = {band * 1e3:.2f}")
        except measure.MeasureError as error:
            for figure in ("trip_v", "offset_mv", "band_mv"):
                print(f"{name}_{figure} = failed")
            print(f"note: {name}: {error}")
        print(f"{name}_reference_v = {float(np.mean(reference[span])):.4f}")

    # held levels, each cycle's charge from just before its edge
    wrong, charges, swings, currents = 0, [], [], []
    for level, expected in HOLDS:
        first, last = parts[f"hold_{level:.2f}"]
        wrong += sum(int(reads[k] != expected[0]) + int(highs[k] != expected[1])
                     for k in range(last - READ_CYCLES, last))
        starts = edges[first:last - 1] - 0.2e-9
        cycles = [charge_per_cycle(time, waves["i(Vsense)"], start, 1) for start in starts]
        levels = np.interp(np.append(starts, starts[-1] + T_REF), time, waves["v(vctrl)"])
        charge, capacitance = net_charge([q for q, _ in cycles], np.diff(levels))
        swing = max(s for _, s in cycles[-READ_CYCLES:])
        supply, _ = charge_per_cycle(time, -waves["i(Vdd)"], starts[-READ_CYCLES], READ_CYCLES)
        tag = f"{level:.2f}".replace(".", "p")
        print(f"net_charge_{tag}_fc = {charge * 1e15:.4f}")
        print(f"input_{tag}_ff = {capacitance * 1e15:.1f}")
        print(f"kick_{tag}_fc = {swing * 1e15:.2f}")
        print(f"supply_{tag}_ua = {supply / T_REF * 1e6:.2f}")
        charges.append(charge)
        swings.append(swing)
        currents.append(supply / T_REF)
    print(f"wrong_decisions = {wrong}")
    print(f"net_charge_fc = {max(abs(c) for c in charges) * 1e15:.4f}")
    print(f"kick_fc = {max(swings) * 1e15:.2f}")
    print(f"supply_ua = {max(currents) * 1e6:.2f}")
