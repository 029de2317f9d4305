"""pump mode: net charge per cycle, zero-charge phase and reference spur of PFD, pump, buffer and filter."""

import sys

import numpy as np

import measure
import oscillator_measure
import pump_measure
import vco_bench
from common import F_REF, N_DIV, ROOT, T_REF, BenchError, clock_pwl, mid_level

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import ModelError  # noqa: E402

CELLS = ["bias", "pfd", "cp", "cpbuf", "lpf", "vreg", "coil", "vco", "tspc", "splitter"]
PARENTS = []

CONTROLS = (0.40, 0.60, 0.80)
# 5 ps reads the charge within 0.01 fC of a 2 ps run in half the time
STEP = 5e-12
EDGE = 50e-12
ENABLE_AT = 1e-9
FIRST_EDGE = 2e-9
LEAD = 1e-9

# REF ahead of FB in each cycle of the probe run, of which cycles 1 and 3 are read
PROBE = 20e-12
PROBE_CYCLES = (0.0, 0.0, PROBE, PROBE)
PROBE_MEASURED = (1, 3)
ZERO_CYCLES = 2
CURVE_WARM = 2
# After the widest pulses VCTRL returns to its hold through the filter's R over tens of ns.
CURVE_SETTLE = 6
# A 300 ps pulse steps VCTRL by about 26 mV on C2 before C1 takes the charge over 18 ns.
CURVE_TOLERANCE = 40e-3

# the holding resistor sets VCTRL at DC only, so the filter sees the pump as in the loop
HOLD_RESISTANCE = 1e6
HOLD_TOLERANCE = 20e-3

TARGET = N_DIV * F_REF
DIVISION = 4
GAIN_CONTROLS = (0.55, 0.65)


def pump_body(setting, control, offsets, stop):
    """PFD, pump, buffer and filter, VCTRL held at control through a large resistor."""
    vdd = setting.vdd
    references = [FIRST_EDGE + k * T_REF for k in range(len(offsets))]
    feedbacks = [t + offset for t, offset in zip(references, offsets)]
    enable = f"0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {vdd}"
    return f"""Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref refsrc 0 pwl({clock_pwl(references, vdd)})
Vfb fbsrc 0 pwl({clock_pwl(feedbacks, vdd)})
Ven ensrc 0 pwl({enable})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xenbuf pfden ensrc vbench 0 sg13g2_buf_2
Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias
Rivco ivco vdd 5k
Rireg ireg vdd 10k
Xpfd vdd 0 pfden ref fb up upb dn dnb ldet pfd
Cldet ldet 0 3f
Xcp vdd 0 up upb dn dnb pumpout dump ipump cp
* ammeter
Vprobe pumpout vctrl 0
Xcpbuf vdd 0 vctrl dump iamp cpbuf
Xlpf vdd 0 vctrl vmid 0 lpf
Vhold hold 0 {control}
Rhold hold vctrl {HOLD_RESISTANCE:g}
.tran {STEP} {stop} 0 {STEP}
"""


def pump_cycles(setting, name, control, offsets, tolerance=HOLD_TOLERANCE):
    """Charge, fundamental and pin offset of each reference cycle of one run."""
    stop = FIRST_EDGE + len(offsets) * T_REF
    vectors = ["i(vprobe)", "v(ref)", "v(fb)", "v(vctrl)", "v(dump)"]
    waves = setting.run(name, pump_body(setting, control, offsets, stop), vectors, stop)
    time = waves["time"]
    level = setting.vdd / 2
    reference = measure.crossings(time, waves["v(ref)"], level)
    feedback = measure.crossings(time, waves["v(fb)"], level)
    if len(reference) != len(offsets) or len(feedback) != len(offsets):
        raise BenchError(f"{name}: {len(reference)} REF and {len(feedback)} FB edges "
                         f"at the pins, expected {len(offsets)}")
    drift = np.max(np.abs(waves["v(vctrl)"] - control))
    if drift > tolerance:
        raise BenchError(f"{name}: VCTRL moved {drift * 1e3:.1f} mV from {control} V")
    cycles = []
    for k, edge in enumerate(reference):
        start = FIRST_EDGE + k * T_REF - LEAD
        cycles.append({
            "charge": pump_measure.net_charge(time, waves["i(vprobe)"], start, start + T_REF),
            "fundamental": pump_measure.fundamental(time, waves["i(vprobe)"], start, T_REF),
            "offset": feedback[k] - edge,
            "dump": measure.window_mean(time, waves["v(dump)"] - waves["v(vctrl)"], (start, start + LEAD)),
        })
    return cycles


def pump_point(setting, control):
    """Net charge with REF and FB in phase at the pins, the zero-charge offset, and the current there."""
    tag = f"{round(control * 100):03d}"
    probe = pump_cycles(setting, f"pump_{tag}", control, PROBE_CYCLES)
    pairs = [probe[k] for k in PROBE_MEASURED]
    charge, zero, slope = pump_measure.zero_charge([c["offset"] for c in pairs],
                                                   [c["charge"] for c in pairs])
    # the buffers' skew carries over, so aim the sources at the zero-charge offset at the pins
    skew = np.mean([c["offset"] - o for c, o in zip(probe, PROBE_CYCLES)])
    held = pump_cycles(setting, f"pump_{tag}_zero", control, (zero - skew,) * ZERO_CYCLES)[-1]
    return {"charge": charge, "zero": zero, "slope": slope, "held": held}


def charge_curve(setting, control):
    """Net charge per cycle against REF-to-FB offset at the pins, out to 300 ps of each sign."""
    offsets, read = pump_measure.curve_cycles(warm=CURVE_WARM, settle=CURVE_SETTLE)
    cycles = pump_cycles(setting, f"curve_{round(control * 100):03d}", control, offsets,
                         CURVE_TOLERANCE)
    return (np.array([cycles[k]["offset"] for k in read]),
            np.array([cycles[k]["charge"] for k in read]))


def print_curves(setting):
    """The charge curve at each control voltage, its slope near lock and its gain end to end."""
    found = {control: charge_curve(setting, control) for control in CONTROLS}
    try:
        curves = fit.charge_curves(found, CONTROLS)
    except ModelError as error:
        raise BenchError(f"charge curve: {error}") from None
    for control, offsets, charges, slope in zip(*curves):
        tag = f"{round(control * 100):03d}"
        print(f"curve_slope_{tag}_ua = {slope * 1e6:.2f}")
        print(f"curve_gain_{tag}_ua = {(charges[-1] - charges[0]) / (offsets[-1] - offsets[0]) * 1e6:.2f}")
        for offset, charge in zip(offsets, charges):
            print(f"curve_{tag}_{curve_tag(offset)}_fc = {charge * 1e15:.3f}")


def curve_tag(offset):
    """Nominal offset of a curve point in ps, p for REF ahead and m for FB ahead."""
    picoseconds = min((0.0,) + pump_measure.CURVE_OFFSETS, key=lambda x: abs(abs(offset) - x))
    return f"{'m' if offset < 0 else 'p'}{round(picoseconds * 1e12):03d}"


# filter impedance at the reference frequency

def filter_impedance(setting, control, varactors):
    """Impedance of the filter with the varactors' capacitance on VCTRL, from an AC run."""
    body = f"""Vdd vdd 0 {setting.vdd}
Vset vset 0 {control}
Xlpf vdd 0 vctrl vset 0 lpf
Cvaractors vctrl 0 {varactors:.6e}
Rhold vset vctrl {HOLD_RESISTANCE:g}
Iprobe 0 vctrl dc 0 ac 1"""
    name = f"filter_{round(control * 100):03d}"
    return setting.run_ac(name, body, ["vctrl"], F_REF)["vctrl"]


# oscillator

def tuning(setting):
    """Band nearest 2.4 GHz, its gain over 0.55 to 0.65 V and the varactors' capacitance on VCTRL.

    One run steps VCTRL from 0.55 to 0.65 V. The tank frequency at the end of each dwell gives
    the gain, and the charge drawn across the step gives the capacitance.
    """
    code, _ = vco_bench.nearest_band(setting, TARGET)
    low, high = GAIN_CONTROLS
    ends = (vco_bench.VCO_RUN, vco_bench.VCO_RUN + vco_bench.STEP_DWELL)
    vctrl = vco_bench.control_pwl([(low, ends[0]), (high, ends[1])])
    body = vco_bench.vco_body(setting, code, vctrl, ends[1])
    waves = setting.run("vco_step", body, ["v(ck2)", "v(ckv)", "i(vctrl)"], ends[1])
    edges = vco_bench.ck2_edges(waves)
    tank = measure.crossings(waves["time"], waves["v(ckv)"], mid_level(waves["v(ckv)"]))

    frequencies = []
    for end in ends:
        window = (end - vco_bench.READ, end)
        ratio = oscillator_measure.division(tank, edges, *window)
        if abs(ratio - 2) > vco_bench.DIVISION_TOLERANCE:
            raise BenchError(f"vco_step: the TSPC divides by {ratio:.3f} before {end * 1e9:.0f} ns")
        frequencies.append(2 * oscillator_measure.window_frequency(edges, *window))
    gain = (frequencies[1] - frequencies[0]) / (high - low)
    if gain <= 0:
        raise BenchError(f"tuning gain {gain / 1e6:.1f} MHz/V at band {code}")
    varactors = vco_bench.settled_step_capacitance(waves, edges, ends[0], ends[1], high - low)
    return code, gain, varactors


def run(setting, args):
    points = {}
    for control in CONTROLS:
        tag = f"{round(control * 100):03d}"
        point = pump_point(setting, control)
        points[tag] = point
        print(f"net_charge_{tag}_fc = {point['charge'] * 1e15:.4f}")
        print(f"zero_offset_{tag}_ps = {point['zero'] * 1e12:.2f}")
        print(f"charge_slope_{tag}_ua = {point['slope'] * 1e6:.2f}")
        print(f"residual_{tag}_fc = {point['held']['charge'] * 1e15:.4f}")
        print(f"fundamental_{tag}_na = {abs(point['held']['fundamental']) * 1e9:.3f}")
        print(f"buffer_offset_{tag}_mv = {point['held']['dump'] * 1e3:.3f}")

    # The charge curve describes the corner's pump; no row reads it in a mismatch sample, where
    # it took 7.7 of each sample's 10.6 minutes, so the samples run the spur's decks alone.
    if setting.mismatch:
        print("note: mismatch sample, so the charge curve is not run (it is read at the corners)",
              file=sys.stderr)
    else:
        print_curves(setting)

    code, gain, varactors = tuning(setting)
    print(f"lock_band = {code}")
    print(f"gain_mhz_v = {gain / 1e6:.2f}")
    print(f"cvctrl_pf = {varactors * 1e12:.4f}")

    spurs = {}
    for tag, point in points.items():
        impedance = filter_impedance(setting, int(tag) / 100, varactors)
        spurs[tag] = pump_measure.spur_dbc(point["held"]["fundamental"], impedance, gain, F_REF, DIVISION)
        print(f"impedance_{tag}_ohm = {abs(impedance):.1f}")
        print(f"spur_{tag}_dbc = {spurs[tag]:.2f}")

    _, charge = pump_measure.worst_charge({tag: p["charge"] for tag, p in points.items()})
    _, zero = pump_measure.worst_charge({tag: p["zero"] for tag, p in points.items()})
    _, spur = pump_measure.worst_spur(spurs)
    print(f"net_charge_fc = {charge * 1e15:.4f}")
    print(f"zero_offset_ps = {zero * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
