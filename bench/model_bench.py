"""model mode: loop parameters from short block runs, the linear figures and the cold start."""
import concurrent.futures
import dataclasses
import re
import subprocess
import sys

import numpy as np

import measure
import pump_measure
import vco_bench
from common import N_DIV, ROOT, T_REF, WHOLE, BenchError, clock_pwl, mid_level

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import LoopParameters, ModelError, open_loop  # noqa: E402

# the splitter alone loads the TSPC in the oscillator decks
CELLS = WHOLE + ["splitter"]
PARENTS = []

REFERENCES = (97.5e6, 100e6, 102.5e6)
VMID = 0.6

# oscillator table: the bank from a few codes at VMID, the whole window on the bands in use
CONTROLS = (0.40, 0.50, 0.60, 0.70, 0.80)
BANK_CODES = (0, 1, 2, 4, 8, 15)
# a fifth of a band step
MISFIT_LIMIT = 5e6

# gate-network lag: VCTRL steps by LAG_STEP at LAG_AT, edges read from LAG_FIT on
LAG_STEP = 0.05
LAG_AT = 60e-9
LAG_FIT = 110e-9
LAG_STOP = 160e-9

# pump and detector
PUMP_CONTROLS = (0.40, 0.60, 0.80)
# Past the window the pump's sources run out of headroom. Pull-in after release swings VCTRL
# there, so the model takes the currents at these points and at VDD too.
COMPLIANCE_CONTROLS = (0.0, 0.15, 1.05)
DETECTOR_STEP = 2e-12
SWEEP_STEP = 10e-12
# The clock buffers' supply goes through a small resistor. Tied straight to its source, the
# PFD-only sweep stopped on clock edges with a time step too small on that source's branch.
BENCH_RESISTANCE = 0.1
EDGE = 50e-12
FIRST_EDGE = 2e-9
SAMPLING_LEAD = 1e-9
# In-phase cycles before the two that are read. At ss and -40 C the operating point leaves the
# pump's NMOS bias about 0.15 V high, and it settles with a time constant near 13 ns, so where
# the two read cycles differ the run is made again after more cycles.
WARM_CYCLES = (1, 16)
SETTLED_CHARGE = 0.02e-15
# 5 ps steps read a cycle's charge within 0.01 fC of 2 ps ones in half the time
CURVE_WARM = 2
CURVE_STEP = 5e-12
# 4 ps apart over the thresholds the corners and crossings give (about 20 to 45 ps), wider
# beyond, up to the 65 to 75 ps of a strobe that no longer follows the reset pulse
LDET_OFFSETS = (0.0, 10e-12, 18e-12, 24e-12, 28e-12, 32e-12, 36e-12, 40e-12, 44e-12, 48e-12,
                56e-12, 66e-12, 80e-12)

# divider chain
CHAIN_STEP = 4e-12
CHAIN_STOP = 26e-9
TANK = 2.4e9

FILTER_FREQUENCY = 3e6
LOGIC_BENCH = ROOT / "tb" / "logic_bench.py"

# at most two simulators at once
WORKERS = 2


def tag(value):
    return f"{round(value * 100):03d}"


def offset_tag(offset):
    """Nominal offset of a curve point in ps, p for REF ahead and m for FB ahead."""
    picoseconds = min((0.0,) + pump_measure.CURVE_OFFSETS, key=lambda x: abs(abs(offset) - x)) * 1e12
    return f"{'m' if offset < 0 else 'p'}{round(picoseconds):03d}"


# oscillator

def tank_points(setting, code, controls, name):
    """(code, control, f) of one band over controls, from one run with VCTRL stepped."""
    freqs = vco_bench.stepped_frequencies(setting, name, code, list(controls))
    return [(code, v, float(f)) for v, f in zip(controls, freqs)]


def lag_run(setting, name, code, low, high):
    """TSPC edges and VCTRL source current of the oscillator deck, VCTRL stepped at LAG_AT."""
    vctrl = (f"pwl(0 {low:.5f} {LAG_AT:.6e} {low:.5f} {LAG_AT + 10e-12:.6e} {high:.5f} "
             f"{LAG_STOP:.6e} {high:.5f})")
    waves = setting.run(name, vco_bench.vco_body(setting, code, vctrl, LAG_STOP),
                        ["v(ck2)", "i(vctrl)"], LAG_STOP)
    return vco_bench.ck2_edges(waves), waves["time"], -waves["i(vctrl)"]


# pump currents

def pump_body(setting):
    """Bias, pump and buffer for each control voltage and side, the switches held by tie cells."""
    lines = [f"Vdd vdd 0 {setting.vdd}", "Xhi hi vdd 0 sg13g2_tiehi", "Xlo lo vdd 0 sg13g2_tielo"]
    for control in pump_points(setting):
        for side, gates in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            n = f"{side}{tag(control)}"
            lines += [
                f"Xbias{n} vdd 0 vdd ipump{n} ivco{n} iamp{n} ireg{n} vmid{n} vlo{n} vhi{n} bias",
                f"Rivco{n} ivco{n} vdd 5k",
                f"Rireg{n} ireg{n} vdd 10k",
                f"Xcp{n} vdd 0 {gates} out{n} dump{n} ipump{n} cp",
                f"Xcpbuf{n} vdd 0 out{n} dump{n} iamp{n} cpbuf",
                f"Vprobe{n} out{n} hold{n} 0",
                f"Vhold{n} hold{n} 0 {control}",
            ]
    lines.append(".tran 10p 20n 0 10p")
    return "\n".join(lines) + "\n"


def pump_currents(setting):
    """Up and down currents at every point of pump_points."""
    controls = pump_points(setting)
    vectors = [f"i(vprobe{side}{tag(v)})" for v in controls for side in ("up", "dn")]
    waves = setting.run("pump_dc", pump_body(setting), vectors, 20e-9)
    window = (15e-9, 20e-9)
    up = [measure.window_mean(waves["time"], waves[f"i(vprobeup{tag(v)})"], window)
          for v in controls]
    down = [-measure.window_mean(waves["time"], waves[f"i(vprobedn{tag(v)})"], window)
            for v in controls]
    for control, i_up, i_down in zip(controls, up, down):
        if control in PUMP_CONTROLS and not (10e-6 < i_up < 200e-6 and 10e-6 < i_down < 200e-6):
            raise BenchError(f"pump current {i_up * 1e6:.2f} / {i_down * 1e6:.2f} uA at "
                             f"{control} V: bias or switch not working")
        if not (-1e-6 < i_up < 200e-6 and -1e-6 < i_down < 200e-6):
            raise BenchError(f"pump current {i_up * 1e6:.2f} / {i_down * 1e6:.2f} uA at {control} V")
    return up, down


def pump_points(setting):
    return sorted(PUMP_CONTROLS + COMPLIANCE_CONTROLS + (setting.vdd,))


# detector: reset pulse, sampling delay, net charge and the lock-detect threshold

def pulse_body(setting, offsets, stop, control=VMID, step=DETECTOR_STEP):
    """PFD, pump and buffer with VCTRL held at control, REF ahead of FB by offsets[k] in cycle k."""
    vdd = setting.vdd
    references = [FIRST_EDGE + k * T_REF for k in range(len(offsets))]
    feedbacks = [t + offset for t, offset in zip(references, offsets)]
    return f"""Vdd vdd 0 {vdd}
Vbench benchsource 0 {vdd}
Rbench benchsource vbench {BENCH_RESISTANCE}
Vref refsrc 0 pwl({clock_pwl(references, vdd)})
Vfb fbsrc 0 pwl({clock_pwl(feedbacks, vdd)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias
Rivco ivco vdd 5k
Rireg ireg vdd 10k
Xpfd vdd 0 vdd ref fb up upb dn dnb ldet pfd
Cldet ldet 0 3f
Xcp vdd 0 up upb dn dnb pumpout dump ipump cp
Xcpbuf vdd 0 pumpout dump iamp cpbuf
Vprobe pumpout hold 0
Vhold hold 0 {control}
* The PFD's dynamic nodes have no DC path, which leaves the operating point NaN at ss and -40 C.
* At ss with bcs passives it fails even so, unless gmin is below its default.
.options rshunt=1e12 gmin=1e-15
.tran {step} {stop} 0 {step}
"""


def pin_edges(setting, waves, count):
    half = setting.vdd / 2
    refck = measure.crossings(waves["time"], waves["v(xpfd.refck)"], half)
    fbck = measure.crossings(waves["time"], waves["v(xpfd.fbck)"], half)
    if refck.size != count or fbck.size != count:
        raise BenchError(f"{refck.size} REF and {fbck.size} FB edges at the PFD's pins, "
                         f"expected {count}")
    return refck, fbck


def charge_change(charges):
    """Change of the net charge from the last cycle but one to the last."""
    if len(charges) < 2:
        raise BenchError("the settling check needs two in-phase cycles")
    return charges[-1] - charges[-2]


def pump_pulses(setting, up_current):
    """Reset pulse, net charge and the pump's delay behind REF, from the first run whose two
    read in-phase cycles agree within SETTLED_CHARGE."""
    for warm in WARM_CYCLES:
        name = "pump_pulses" if warm == WARM_CYCLES[0] else f"pump_pulses_{warm}"
        sensed, change = pulse_run(setting, up_current, warm, name)
        if abs(change) < SETTLED_CHARGE:
            return sensed
    raise BenchError(f"the net charge still moves {change * 1e15:.3f} fC a cycle "
                     f"after {warm} in-phase cycles")


def pulse_run(setting, up_current, warm, name):
    """One run: warm in-phase cycles, two more that are read, then REF SAMPLING_LEAD ahead."""
    offsets = (0.0,) * (warm + 2) + (SAMPLING_LEAD,)
    read, lead = warm + 1, warm + 2
    stop = FIRST_EDGE + len(offsets) * T_REF
    vectors = ["v(xpfd.refck)", "v(xpfd.fbck)", "v(up)", "v(dn)", "i(vprobe)"]
    waves = setting.run(name, pulse_body(setting, offsets, stop), vectors, stop)
    time, half = waves["time"], setting.vdd / 2
    refck, fbck = pin_edges(setting, waves, len(offsets))
    skew = fbck[read] - refck[read]

    # UP and DN widths with REF and FB in phase
    widths = []
    for node in ("v(up)", "v(dn)"):
        rise = measure.crossings(time, waves[node], half, "rise")
        fall = measure.crossings(time, waves[node], half, "fall")
        start = measure.edges_between(rise, refck[read] - 1e-9, refck[read] + 1e-9)
        if start.size != 1:
            raise BenchError(f"{start.size} {node} pulses in the in-phase cycle")
        end = fall[fall > start[0]]
        if end.size == 0:
            raise BenchError(f"{node} never falls in the in-phase cycle")
        widths.append(end[0] - start[0])
    reset_pulse = float(np.mean(widths)) - abs(skew) / 2

    # charge over each read in-phase cycle
    charges = []
    for cycle in (read - 1, read):
        window = (refck[cycle] - 1e-9, refck[cycle] - 1e-9 + T_REF)
        charges.append(measure.window_mean(time, waves["i(vprobe)"], window) * T_REF)

    # the current reaching half its DC value after the long UP's REF edge
    after = (time > refck[lead]) & (time < refck[lead] + SAMPLING_LEAD)
    rising = measure.crossings(time[after], waves["i(vprobe)"][after], up_current / 2, "rise")
    if rising.size == 0:
        raise BenchError("the pump current never reached half its DC value")
    sensed = {"reset_pulse": reset_pulse, "net_charge": charges[-1],
              "sampling_delay": float(rising[0] - refck[lead]), "skew": skew}
    return sensed, charge_change(charges)


def pump_curve(setting, control):
    """Net charge per cycle against REF-to-FB offset at the pins, VCTRL held at control."""
    offsets, read = pump_measure.curve_cycles(warm=CURVE_WARM)
    stop = FIRST_EDGE + len(offsets) * T_REF
    name = f"pump_curve_{tag(control)}"
    waves = setting.run(name, pulse_body(setting, offsets, stop, control, CURVE_STEP),
                        ["v(xpfd.refck)", "v(xpfd.fbck)", "i(vprobe)"], stop)
    refck, fbck = pin_edges(setting, waves, len(offsets))
    charges = [pump_measure.net_charge(waves["time"], waves["i(vprobe)"], refck[k] - 1e-9,
                                       refck[k] - 1e-9 + T_REF) for k in read]
    return (fbck - refck)[read], np.array(charges)


def ldet_body(setting, offsets, stop):
    """The PFD alone with 8 fF on each output, REF ahead of FB by offsets[k] in cycle k."""
    vdd = setting.vdd
    references = [FIRST_EDGE + k * T_REF for k in range(len(offsets))]
    feedbacks = [t + offset for t, offset in zip(references, offsets)]
    return f"""Vdd vdd 0 {vdd}
Vbench benchsource 0 {vdd}
Rbench benchsource vbench {BENCH_RESISTANCE}
Vref refsrc 0 pwl({clock_pwl(references, vdd)})
Vfb fbsrc 0 pwl({clock_pwl(feedbacks, vdd)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xpfd vdd 0 vdd ref fb up upb dn dnb ldet pfd
Cup up 0 8f
Cupb upb 0 8f
Cdn dn 0 8f
Cdnb dnb 0 8f
Cldet ldet 0 3f
* the PFD's dynamic nodes have no DC path, which leaves the operating point NaN at ss and -40 C
.options rshunt=1e12
.tran {SWEEP_STEP} {stop} 0 {SWEEP_STEP}
"""


def ldet_threshold(setting):
    """Smallest REF-to-FB gap at the pins that LDET flags, REF ahead and FB ahead."""
    offsets = list(LDET_OFFSETS) + [-x for x in LDET_OFFSETS]
    stop = FIRST_EDGE + len(offsets) * T_REF
    vectors = ["v(xpfd.refck)", "v(xpfd.fbck)", "v(ldet)"]
    waves = setting.run("ldet_sweep", ldet_body(setting, offsets, stop), vectors, stop)
    refck, fbck = pin_edges(setting, waves, len(offsets))
    gaps = fbck - refck
    # LDET as the logic reads it, just before the next REF edge
    readings = np.interp(refck + T_REF - 200e-12, waves["time"], waves["v(ldet)"]) > setting.vdd / 2
    sweep = len(LDET_OFFSETS)
    return (fit.lock_threshold(gaps[:sweep], readings[:sweep]),
            fit.lock_threshold(-gaps[sweep:], readings[sweep:]))


# divider chain

def chain_body(setting):
    period = 1 / TANK
    points, t = ["0 0"], 0.5e-9
    while t < CHAIN_STOP:
        points += [f"{t:.5e} 0", f"{t + 30e-12:.5e} 1", f"{t + period / 2:.5e} 1",
                   f"{t + period / 2 + 30e-12:.5e} 0"]
        t += period
    return f"""Vdd vdd 0 {setting.vdd}
Ven en 0 {setting.vdd}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Rvco ivco vdd 10k
Xvreg vdd 0 ireg vddq vreg
Vclock clocksrc 0 pwl({' '.join(points)})
Xdrive ckv clocksrc vddq 0 sg13g2_buf_2
Xtspc vddq 0 ckv ck2 tspc
Xclkout vdd vddq 0 ck2 out qb clkout
Xdiv6 vdd 0 qb cnt fb 0 div6
Xlo lo vdd 0 sg13g2_tielo
Xpfd vdd 0 vdd lo fb up upb dn dnb ldet pfd
Cload out 0 1p
Ccount cnt 0 5f
Cldet ldet 0 3f
.tran {CHAIN_STEP} {CHAIN_STOP} 0 {CHAIN_STEP}
"""


def divider_delay(setting):
    """Tank edge to FB at the PFD's pins, stage by stage, each stage on its input's rising edge."""
    stages = ["v(ckv)", "v(ck2)", "v(qb)", "v(fb)", "v(xpfd.fbck)"]
    waves = setting.run("divider", chain_body(setting), stages, CHAIN_STOP)
    edges = [measure.crossings(waves["time"], waves[node], mid_level(waves[node]))
             for node in stages]
    if edges[-1].size == 0:
        raise BenchError("divider: no FB edge at the PFD's pins")
    edge, total = edges[-1][-1], 0.0
    for inputs in reversed(edges[:-1]):
        before = inputs[inputs < edge]
        if before.size == 0:
            raise BenchError("divider: a stage's output comes before any input edge")
        total += edge - before[-1]
        edge = before[-1]
    return total


# filter

def filter_values(setting):
    """R, C1 and C2 of the drawn filter from one small-signal point, hold switches off."""
    body = f"""Vdd vdd 0 {setting.vdd}
Vset vset 0 {VMID}
Xlpf vdd 0 vctrl vset 0 lpf
Rbias vset vctrl 1G
Iprobe 0 vctrl dc 0 ac 1"""
    found = setting.run_ac("filter", body, ["vctrl", "xlpf.c1top"], FILTER_FREQUENCY)
    vctrl, c1top = found["vctrl"], found["xlpf.c1top"]
    admittance = 1 / vctrl - 1e-9
    return fit.filter_values(FILTER_FREQUENCY, admittance, c1top / vctrl)


# cold start under the logic

# presets in hold

PRESET_STOP = 10e-6
PRESET_START = 0.3
HOLD_AT = 20e-9
# select codes S1 S0 of each preset
PRESET_CODES = {"mid": ("0", "0"), "lo": ("0", "vdd"), "hi": ("vdd", "0")}


def preset_body(setting):
    """Unloaded selectors give the presets. From a second bias, each preset reaches a filter
    through its own selector and the filter's hold switches, with HOLD rising from a kit
    buffer at HOLD_AT."""
    lines = [f"Vdd vdd 0 {setting.vdd}",
             "Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias",
             "XLR ireg ireg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "Xbias2 vdd 0 vdd ipump2 ivco2 iamp2 ireg2 vmid2 vlo2 vhi2 bias",
             "XLR2 ireg2 ireg2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             f"Vholdsrc holdsrc 0 pwl(0 0 {HOLD_AT:.4e} 0 {HOLD_AT + EDGE:.4e} {setting.vdd})",
             "Xholdbuf hold holdsrc vdd 0 sg13g2_buf_2"]
    for name, (s1, s0) in PRESET_CODES.items():
        lines += [f"Xsel{name} vdd 0 vmid vlo vhi {s0} {s1} set_{name} vsel",
                  f"Xheld{name} vdd 0 vmid2 vlo2 vhi2 {s0} {s1} held_{name} vsel",
                  f"Xlpf{name} vdd 0 vctrl_{name} held_{name} hold lpf",
                  f".ic v(vctrl_{name})={PRESET_START} v(xlpf{name}.c1top)={PRESET_START}"]
    lines.append(f".tran 1n {PRESET_STOP} 0 1n")
    return "\n".join(lines) + "\n"


def hold_error(presets, held):
    """Largest difference between a held VCTRL and the preset its code selects."""
    if set(presets) != set(PRESET_CODES) or set(held) != set(PRESET_CODES):
        raise BenchError(f"hold error needs the presets {sorted(PRESET_CODES)}")
    errors = [abs(held[name] - presets[name]) for name in PRESET_CODES]
    if not np.all(np.isfinite(errors)):
        raise BenchError("hold error: a held or preset voltage is not finite")
    return max(errors)


def preset_values(setting):
    """VMID, VLO and VHI through the selector, the time constant of C1 charging to VMID in
    hold from PRESET_START, and the largest hold error of the three held filters."""
    vectors = ["v(hold)"] + [f"v({node}_{name})" for name in PRESET_CODES
                             for node in ("set", "vctrl")] + ["v(xlpfmid.c1top)"]
    waves = setting.run("presets", preset_body(setting), vectors, PRESET_STOP)
    presets = {name: float(waves[f"v(set_{name})"][-1]) for name in PRESET_CODES}
    held = {name: float(waves[f"v(vctrl_{name})"][-1]) for name in PRESET_CODES}
    vmid, vlo, vhi = presets["mid"], presets["lo"], presets["hi"]
    if not vlo < vmid < vhi:
        raise BenchError(f"presets out of order: VLO {vlo:.3f}, VMID {vmid:.3f}, VHI {vhi:.3f} V")

    time = waves["time"]
    closed = measure.crossings(time, waves["v(hold)"], setting.vdd / 2, "rise")
    if closed.size != 1:
        raise BenchError(f"presets: HOLD rose {closed.size} times, expected once")
    level = PRESET_START + (1 - np.exp(-1)) * (vmid - PRESET_START)
    crossed = measure.crossings(time, waves["v(xlpfmid.c1top)"], level)
    crossed = crossed[crossed > closed[0]]
    if crossed.size == 0:
        raise BenchError("presets: C1 never came within 1/e of VMID in hold")
    return vmid, vlo, vhi, float(crossed[0] - closed[0]), hold_error(presets, held)


# divider restart

RELEASE_STEP = 5e-12
RELEASE_FIRST = 12e-9
# Each release falls a fifth of a CNT period later in CNT's phase than the one before, and HOLD
# stays low over two FB periods and high over three CNT edges, enough to reach the held state.
RELEASES = 5
CNT_PERIOD = T_REF / 3
RELEASE_CYCLE = 10.2 * CNT_PERIOD
RELEASE_LOW = 7.0 * CNT_PERIOD
RELEASE_EDGES = 3
# HOLD falling closer than this before a CNT falling edge may miss it
RELEASE_SETUP = 0.5e-9


def release_body(setting, stop):
    """div6 from a 600 MHz clock on the quiet rail, HOLD from a kit buffer falling RELEASES times."""
    period = T_REF / 6
    points, t = ["0 0"], 0.5e-9
    while t < stop:
        points += [f"{t:.5e} 0", f"{t + 30e-12:.5e} 1", f"{t + period / 2:.5e} 1",
                   f"{t + period / 2 + 30e-12:.5e} 0"]
        t += period
    vdd = setting.vdd
    hold = [f"0 {vdd}"]
    for k in range(RELEASES):
        fall = RELEASE_FIRST + k * RELEASE_CYCLE
        rise = fall + RELEASE_LOW
        hold += [f"{fall:.5e} {vdd}", f"{fall + EDGE:.5e} 0", f"{rise:.5e} 0",
                 f"{rise + EDGE:.5e} {vdd}"]
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Rvco ivco vdd 10k
Xvreg vdd 0 ireg vddq vreg
Vclock clocksrc 0 pwl({' '.join(points)})
Xdrive qb clocksrc vddq 0 sg13g2_buf_2
Vholdsrc holdsrc 0 pwl({' '.join(hold)})
Xholdbuf hold holdsrc vdd 0 sg13g2_buf_2
Xdiv6 vdd 0 qb cnt fb hold div6
Ccount cnt 0 5f
Xfbbuf fbbuf fb vdd 0 sg13g2_inv_1
.tran {RELEASE_STEP} {stop} 0 {RELEASE_STEP}
"""


def release_edges(hold_falls, cnt_rises, cnt_falls, fb_rises):
    """For each fall of HOLD: the lead of the next CNT falling edge over it, the count of CNT
    rising edges after that falling edge up to FB's first rising edge, the time from HOLD's fall
    to that FB edge, and from the last of those CNT edges to it.

    The divider takes HOLD on CNT's falling edge, so FB must come on the RELEASE_EDGES-th CNT
    rising edge after the first CNT falling edge that follows the fall, or on the one after
    when that falling edge follows the fall by less than RELEASE_SETUP, and must then divide
    by 3.
    """
    hold_falls, cnt_rises, cnt_falls, fb_rises = (
        np.asarray(x, dtype=float) for x in (hold_falls, cnt_rises, cnt_falls, fb_rises))
    if hold_falls.size == 0:
        raise BenchError("release: HOLD never fell")
    leads, first, residual = [], [], []
    for fall in hold_falls:
        after = fb_rises[fb_rises > fall]
        if after.size < 2:
            raise BenchError(f"release at {fall * 1e9:.3f} ns: fewer than two FB edges after it")
        taken = cnt_falls[(cnt_falls > fall) & (cnt_falls < after[0])]
        if taken.size == 0:
            raise BenchError(f"release at {fall * 1e9:.3f} ns: FB rose before any CNT falling edge")
        lead = taken[0] - fall
        edges = cnt_rises[(cnt_rises > taken[0]) & (cnt_rises < after[0])]
        allowed = {RELEASE_EDGES, RELEASE_EDGES + 1} if lead < RELEASE_SETUP else {RELEASE_EDGES}
        if edges.size not in allowed:
            raise BenchError(f"release at {fall * 1e9:.3f} ns: FB came on CNT edge {edges.size}, "
                             f"the next CNT falling edge {lead * 1e12:.0f} ps after the fall")
        cycle = after[1] - after[0]
        if abs(cycle - T_REF) > 0.05 * T_REF:
            raise BenchError(f"release at {fall * 1e9:.3f} ns: FB period {cycle * 1e9:.3f} ns "
                             f"after it, not {T_REF * 1e9:.0f} ns")
        leads.append(lead)
        first.append(after[0] - fall)
        residual.append(after[0] - edges[-1])
    return np.array(leads), np.array(first), np.array(residual)


def release_delay(setting):
    """Figure lines for FB's first rising edge after HOLD falls, at RELEASES phases of CNT.

    release_delay_ns and release_delay_min_ns are the latest and earliest of that edge less the
    nominal RELEASE_EDGES CNT periods (10 ns). Taken on CNT's falling edge, the release puts it
    between half a CNT period early and half a period late, plus the CNT-to-FB delay.
    """
    stop = RELEASE_FIRST + RELEASES * RELEASE_CYCLE
    vectors = ["v(hold)", "v(cnt)", "v(fb)"]
    waves = setting.run("release", release_body(setting, stop), vectors, stop)
    time, half = waves["time"], setting.vdd / 2
    falls = measure.crossings(time, waves["v(hold)"], half, "fall")
    cnt = measure.crossings(time, waves["v(cnt)"], half, "rise")
    cnt_falls = measure.crossings(time, waves["v(cnt)"], half, "fall")
    fb = measure.crossings(time, waves["v(fb)"], half, "rise")
    if falls.size != RELEASES:
        raise BenchError(f"release: HOLD fell {falls.size} times, expected {RELEASES}")
    if cnt.size < 2 or np.max(np.diff(cnt)) > 1.1 * CNT_PERIOD:
        raise BenchError("release: CNT stopped or slowed while HOLD was high")
    _, first, residual = release_edges(falls, cnt, cnt_falls, fb)
    late = first - RELEASE_EDGES * CNT_PERIOD
    return (f"release_delay_ns = {late.max() * 1e9:.3f}\n"
            f"release_delay_min_ns = {late.min() * 1e9:.3f}\n"
            f"release_cnt_fb_ps = {residual.max() * 1e12:.1f}")


# release of the loop

# the hold net: wire to the IP, the hold switches' gates and the divider's restart
HOLD_LOAD = 20e-15


def hold_flop_body(setting, stop):
    """The logic's HOLD flop, a kit flip-flop clocked through the PFD's REF buffer, falling on
    the second REF edge."""
    vdd = setting.vdd
    rises = [FIRST_EDGE, FIRST_EDGE + T_REF]
    falls = FIRST_EDGE + T_REF / 2
    return f"""Vdd vdd 0 {vdd}
Vref refsrc 0 pwl({clock_pwl(rises, vdd)})
Vdata datasrc 0 pwl(0 {vdd} {falls:.6e} {vdd} {falls + EDGE:.6e} 0)
Xrefbuf ref refsrc vdd 0 sg13g2_buf_2
Xdatabuf data datasrc vdd 0 sg13g2_buf_2
Xhi hi vdd 0 sg13g2_tiehi
Xhold hold holdn ref data hi vdd 0 sg13g2_dfrbp_1
Chold hold 0 {HOLD_LOAD}
.tran {DETECTOR_STEP} {stop} 0 {DETECTOR_STEP}
"""


def hold_flop_delay(setting):
    """REF at the flop's clock pin to HOLD falling."""
    stop = FIRST_EDGE + 1.5 * T_REF
    waves = setting.run("hold_flop", hold_flop_body(setting, stop), ["v(ref)", "v(hold)"], stop)
    half = setting.vdd / 2
    clock = measure.crossings(waves["time"], waves["v(ref)"], half, "rise")
    falls = measure.crossings(waves["time"], waves["v(hold)"], half, "fall")
    if clock.size != 2:
        raise BenchError(f"hold flop: {clock.size} REF edges at its clock, expected 2")
    after = falls[falls > clock[1]]
    if after.size != 1 or falls.size != 1:
        raise BenchError(f"hold flop: HOLD fell {falls.size} times, expected once after the second edge")
    return float(after[0] - clock[1])


# the logic against the fit

FIGURES = ("lock_time_us", "release_vctrl_max_v", "release_vctrl_min_v", "landing_offset_steps",
           "override_release_vctrl_v", "fit_case_failures", "fit_cases")
# printed as they come, one a reference
LANDINGS = ("landing_vctrl", "landing_steps")


def lock_time(setting, params_file):
    """The logic's cases that depend on the loop against the corner's fit, in one simulator.

    Returns the figures the logic bench printed, the cold starts' lock times among them.
    """
    if not LOGIC_BENCH.exists():
        raise BenchError(f"no logic bench at {LOGIC_BENCH}, so lock_time cannot be measured")
    folder = setting.folder / "logic_fitted"
    result = subprocess.run([sys.executable, str(LOGIC_BENCH), "--params", str(params_file),
                             "--fitted", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (setting.folder / "logic_fitted.log").write_text(result.stdout + result.stderr)
    found = {name: [float(v) for v in re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)]
             for name in FIGURES}
    cases = re.findall(r"^(\w+): (pass|FAIL.*) \(", result.stdout, re.M)
    landings = re.findall(rf"^((?:{'|'.join(LANDINGS)})_\w+) = (\S+)$", result.stdout, re.M)
    found["landings"] = [(name, float(value)) for name, value in landings]
    if result.returncode != 0 or len(found["lock_time_us"]) != len(REFERENCES) \
            or len(found["landings"]) != len(LANDINGS) * len(REFERENCES) \
            or any(len(found[name]) != 1 for name in FIGURES[1:]):
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise BenchError(f"the logic against the fit failed: {tail}")
    return found, cases


# bench

def run(setting, args):
    # a failed run drops the queued ones instead of simulating them for nothing
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        fit_and_run(setting, pool)
    except ModelError as error:
        raise BenchError(str(error)) from error
    finally:
        pool.shutdown(cancel_futures=True)


def fit_corner(setting, detector=True):
    """The corner's LoopParameters from the block runs alone, for a bench that replays in the model.

    A replay of the loop's settling never reads LDET, so detector=False leaves out the
    detector's threshold sweep and the strobe then sits at the reset pulse's end.
    """
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        return fit_parameters(setting, pool, detector)[0]
    except ModelError as error:
        raise BenchError(str(error)) from error
    finally:
        pool.shutdown(cancel_futures=True)


def fit_parameters(setting, pool, detector=True):
    # block runs that need nothing else
    bank = {code: pool.submit(vco_bench.vco_frequency, setting, f"bank_{code}", code, VMID)
            for code in BANK_CODES}
    pumps = pool.submit(pump_currents, setting)
    chain = pool.submit(divider_delay, setting)
    sweep = pool.submit(ldet_threshold, setting) if detector else None
    drawn = pool.submit(filter_values, setting)
    held = pool.submit(preset_values, setting)
    points = [(code, VMID, job.result()) for code, job in bank.items()]

    # bands the search picks, from the bank alone
    coarse, _ = fit.bank_fit(points, [VMID])
    picked = {f_ref: min(coarse, key=lambda c: abs(coarse[c][0] - N_DIV * f_ref))
              for f_ref in REFERENCES}
    used = sorted(set(picked.values()))
    middle = picked[100e6]
    window = {code: pool.submit(tank_points, setting, code, CONTROLS, f"band_{code}")
              for code in used}
    low = VMID - LAG_STEP / 2
    lag_jobs = [pool.submit(lag_run, setting, name, middle, low, low + step)
                for name, step in (("lag_step", LAG_STEP), ("lag_plain", 0.0))]
    up, down = pumps.result()
    pulses = pool.submit(pump_pulses, setting, float(np.interp(VMID, pump_points(setting), up)))
    curve_jobs = {control: pool.submit(pump_curve, setting, control) for control in PUMP_CONTROLS}

    for code in used:
        points += [p for p in window[code].result() if p[1] != VMID or p[0] not in BANK_CODES]
    bands, misfit = fit.bank_fit(points, CONTROLS)
    print(f"tank_misfit_mhz = {misfit / 1e6:.3f}")
    if misfit > MISFIT_LIMIT:
        raise BenchError(f"the bank fit misses a measured tank frequency by {misfit / 1e6:.2f} MHz")
    stepped, plain = (job.result() for job in lag_jobs)
    gain_lag, tank_step = fit.gate_lag(stepped[0], plain[0], LAG_AT, LAG_FIT)
    cvar = fit.step_capacitance(stepped, plain, LAG_AT - 2e-9, LAG_STOP - 1e-9, LAG_STEP)
    print(f"gain_lag_ns = {gain_lag * 1e9:.2f}")
    print(f"lag_step_gain_mhz_v = {2 * tank_step / LAG_STEP / 1e6:.1f}")
    r, c1, c2_drawn = drawn.result()
    print(f"filter_r_kohm = {r / 1e3:.3f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_drawn_pf = {c2_drawn * 1e12:.4f}")
    print(f"cvctrl_pf = {cvar * 1e12:.4f}")
    delay = chain.result()
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    sensed = pulses.result()
    print(f"reset_pulse_ps = {sensed['reset_pulse'] * 1e12:.1f}")
    print(f"sampling_delay_ps = {sensed['sampling_delay'] * 1e12:.1f}")
    print(f"net_charge_fc = {sensed['net_charge'] * 1e15:.3f}")
    vmid, vlo, vhi, hold_tau, hold_offset = held.result()
    print(f"preset_vmid_v = {vmid:.4f}")
    print(f"preset_vlo_v = {vlo:.4f}")
    print(f"preset_vhi_v = {vhi:.4f}")
    print(f"hold_tau_ns = {hold_tau * 1e9:.1f}")
    print(f"hold_error_mv = {hold_offset * 1e3:.3f}")
    thresholds = (0.0, 0.0)
    if sweep is not None:
        thresholds = sweep.result()
        print(f"ldet_threshold_up_ps = {thresholds[0] * 1e12:.1f}")
        print(f"ldet_threshold_dn_ps = {thresholds[1] * 1e12:.1f}")
    for control, i_up, i_down in zip(pump_points(setting), up, down):
        print(f"pump_up_ua_{tag(control)} = {i_up * 1e6:.3f}")
        print(f"pump_down_ua_{tag(control)} = {i_down * 1e6:.3f}")
    curves = fit.charge_curves({v: job.result() for v, job in curve_jobs.items()}, PUMP_CONTROLS)
    for control, offsets, charges, slope in zip(*curves):
        print(f"charge_slope_{tag(control)}_ua = {slope * 1e6:.2f}")
        for offset, charge in zip(offsets, charges):
            print(f"pump_curve_{tag(control)}_{offset_tag(offset)}_fc = {charge * 1e15:.3f}")

    params = LoopParameters(
        controls=list(CONTROLS), bands=bands, pump_up=up, pump_down=down,
        pump_controls=pump_points(setting), net_charge=sensed["net_charge"],
        reset_pulse=sensed["reset_pulse"], divider_delay=delay, r=r, c1=c1,
        c2=c2_drawn + cvar, n=N_DIV, gain_lag=gain_lag,
        sampling_delay=max(sensed["sampling_delay"], 0.0),
        ldet_strobe=sensed["reset_pulse"] + min(thresholds),
        vmid=vmid, vlo=vlo, vhi=vhi, hold_time_constant=hold_tau,
        curve_controls=curves[0], curve_offsets=curves[1], curve_charges=curves[2],
        curve_slopes=curves[3])
    params_file = setting.folder / "loop_parameters.json"
    params_file.write_text(params.to_json() + "\n")
    return params, picked, params_file


def fit_and_run(setting, pool):
    flop = pool.submit(hold_flop_delay, setting)
    restart = pool.submit(release_delay, setting)
    params, picked, params_file = fit_parameters(setting, pool)
    params = dataclasses.replace(params, hold_delay=flop.result(), fb_restart="cnt_falling")
    print(f"hold_flop_delay_ps = {params.hold_delay * 1e12:.1f}")
    print(restart.result())
    params_file.write_text(params.to_json() + "\n")

    # linear figures with the band the search picks
    for f_ref in REFERENCES:
        code = picked[f_ref]
        name = f"{f_ref / 1e6:g}".replace(".", "p")
        vctrl = params.lock_voltage(code, N_DIV * f_ref)
        current = params.pump_gain(vctrl)
        kvco = params.gain(code, vctrl)
        figures = open_loop(current, params.r, params.c1, params.c2, kvco, N_DIV, f_ref,
                            lag=params.gain_lag,
                            delay=params.sampling_delay + params.divider_delay)
        print(f"band_{name} = {code}")
        print(f"lock_vctrl_{name} = {vctrl:.4f}")
        print(f"gain_mhz_v_{name} = {kvco / 1e6:.2f}")
        print(f"pump_gain_ua_{name} = {current * 1e6:.2f}")
        print(f"crossover_mhz_{name} = {figures['crossover_hz'] / 1e6:.4f}")
        print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")

    found, cases = lock_time(setting, params_file)
    for case, outcome in cases:
        if outcome != "pass":
            print(f"note: fitted case {case}: {outcome}", file=sys.stderr)
    for value in found["lock_time_us"]:
        print(f"lock_time_us = {value:.3f}")
    print(f"release_vctrl_max_v = {found['release_vctrl_max_v'][0]:.4f}")
    print(f"release_vctrl_min_v = {found['release_vctrl_min_v'][0]:.4f}")
    for name, value in found["landings"]:
        print(f"{name} = {value:.4f}")
    print(f"landing_offset_steps = {found['landing_offset_steps'][0]:.3f}")
    print(f"override_release_vctrl_v = {found['override_release_vctrl_v'][0]:.4f}")
    print(f"fit_case_failures = {found['fit_case_failures'][0]:.0f}")
    print(f"fit_cases = {found['fit_cases'][0]:.0f}")
