"""model mode: the linear loop's figures at the landing and 50 mV either side, from short block runs."""
import concurrent.futures
import sys

import numpy as np

import held_band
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

# oscillator table: the bank from a few codes at VMID, the whole window on the bands in use.
# The linear figures read the gain 50 mV either side of the landing, where the varactors'
# curvature needs a point every 50 mV. A landing within 0.14 V of VMID keeps inside the table.
TUNING_CONTROLS = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80)
RESTING_OFFSETS = {"minus50": -0.05, "landing": 0.0, "plus50": 0.05}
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
# Away from the corner's temperature, at typ and -40 C near 0.42 V, the first in-phase cycle
# after two warm ones read -1.35 fC against -0.12 fC settled, so the held curves warm for eight,
# six of the pump bias's 13 ns time constant.
HELD_CURVE_WARM = 8
CURVE_STEP = 5e-12
# the linear loop takes the curve's slope through the points within 30 ps of lock
NEAR_LOCK_OFFSETS = (10e-12, 25e-12)

# divider chain
CHAIN_STEP = 4e-12
CHAIN_STOP = 26e-9
TANK = 2.4e9

FILTER_FREQUENCY = 3e6

# at most two simulators at once
WORKERS = 2
# The model bench's own runs, four at once: the held places double its runs, and the planted
# filter fault reruns it alone at typ after the spec check.
MODEL_WORKERS = 4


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

def pump_body(setting, controls):
    """Bias, pump and buffer for each control voltage and side, the switches held by tie cells."""
    lines = [f"Vdd vdd 0 {setting.vdd}", "Xhi hi vdd 0 sg13g2_tiehi", "Xlo lo vdd 0 sg13g2_tielo"]
    for control in controls:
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


def pump_currents(setting, controls):
    """Up and down currents at each control voltage."""
    vectors = [f"i(vprobe{side}{tag(v)})" for v in controls for side in ("up", "dn")]
    waves = setting.run("pump_dc", pump_body(setting, controls), vectors, 20e-9)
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


def pump_curve(setting, control, offsets=pump_measure.CURVE_OFFSETS, name=None, warm=CURVE_WARM):
    """Net charge per cycle against REF-to-FB offset at the pins, VCTRL held at control."""
    offsets, read = pump_measure.curve_cycles(offsets, warm=warm)
    stop = FIRST_EDGE + len(offsets) * T_REF
    name = name or f"pump_curve_{tag(control)}"
    waves = setting.run(name, pulse_body(setting, offsets, stop, control, CURVE_STEP),
                        ["v(xpfd.refck)", "v(xpfd.fbck)", "i(vprobe)"], stop)
    refck, fbck = pin_edges(setting, waves, len(offsets))
    charges = [pump_measure.net_charge(waves["time"], waves["i(vprobe)"], refck[k] - 1e-9,
                                       refck[k] - 1e-9 + T_REF) for k in read]
    return (fbck - refck)[read], np.array(charges)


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

def filter_values(setting, name="filter"):
    """R, C1 and C2 of the drawn filter from one small-signal point, hold switches off."""
    body = f"""Vdd vdd 0 {setting.vdd}
Vset vset 0 {VMID}
Xlpf vdd 0 vctrl vset 0 lpf
Rbias vset vctrl 1G
Iprobe 0 vctrl dc 0 ac 1"""
    found = setting.run_ac(name, body, ["vctrl", "xlpf.c1top"], FILTER_FREQUENCY)
    vctrl, c1top = found["vctrl"], found["xlpf.c1top"]
    admittance = 1 / vctrl - 1e-9
    return fit.filter_values(FILTER_FREQUENCY, admittance, c1top / vctrl)




# the fit

def table_points(bank, runs):
    """Points of the bank fit: every point of each band's own run, and the bank's points of the
    bands not run.

    A band run over the window keeps its own point at VMID as well. A bank run from rest read
    it about 2 MHz apart (band 4 at typ on the oscillator biased from VVAR), which the gain
    50 mV either side showed as a kink of 30%.
    """
    return [p for p in bank if p[0] not in runs] + [p for code in sorted(runs) for p in runs[code]]


def fit_loop(setting, pool, controls, pump_controls, curve_offsets):
    """Oscillator, pump, divider and filter parameters from block runs, and the band that the
    search picks at each reference.

    The picked bands run at every point of controls and the pump's charge curves at
    curve_offsets. The DC currents are read at pump_controls. The presets, hold path and lock
    detector keep their defaults, with the strobe at the reset pulse's end.
    """
    bank = {code: pool.submit(vco_bench.vco_frequency, setting, f"bank_{code}", code, VMID)
            for code in BANK_CODES}
    pumps = pool.submit(pump_currents, setting, pump_controls)
    chain = pool.submit(divider_delay, setting)
    drawn = pool.submit(filter_values, setting)
    points = [(code, VMID, job.result()) for code, job in bank.items()]

    # bands the search picks, from the bank alone
    coarse, _ = fit.bank_fit(points, [VMID])
    picked = {f_ref: min(coarse, key=lambda c: abs(coarse[c][0] - N_DIV * f_ref))
              for f_ref in REFERENCES}
    used = sorted(set(picked.values()))
    middle = picked[100e6]
    window = {code: pool.submit(tank_points, setting, code, controls, f"band_{code}")
              for code in used}
    low = VMID - LAG_STEP / 2
    lag_jobs = [pool.submit(lag_run, setting, name, middle, low, low + step)
                for name, step in (("lag_step", LAG_STEP), ("lag_plain", 0.0))]
    up, down = pumps.result()
    pulses = pool.submit(pump_pulses, setting, float(np.interp(VMID, pump_controls, up)))
    curve_jobs = {control: pool.submit(pump_curve, setting, control, curve_offsets)
                  for control in PUMP_CONTROLS}

    points = table_points(points, {code: window[code].result() for code in used})
    bands, misfit = fit.bank_fit(points, controls)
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
    for control, i_up, i_down in zip(pump_controls, up, down):
        print(f"pump_up_ua_{tag(control)} = {i_up * 1e6:.3f}")
        print(f"pump_down_ua_{tag(control)} = {i_down * 1e6:.3f}")
    curves = fit.charge_curves({v: job.result() for v, job in curve_jobs.items()}, PUMP_CONTROLS)
    for control, offsets, charges, slope in zip(*curves):
        print(f"charge_slope_{tag(control)}_ua = {slope * 1e6:.2f}")
        for offset, charge in zip(offsets, charges):
            print(f"pump_curve_{tag(control)}_{offset_tag(offset)}_fc = {charge * 1e15:.3f}")

    params = LoopParameters(
        controls=list(controls), bands=bands, pump_up=up, pump_down=down,
        pump_controls=list(pump_controls), net_charge=sensed["net_charge"],
        reset_pulse=sensed["reset_pulse"], divider_delay=delay, r=r, c1=c1,
        c2=c2_drawn + cvar, n=N_DIV, gain_lag=gain_lag,
        sampling_delay=max(sensed["sampling_delay"], 0.0), ldet_strobe=sensed["reset_pulse"],
        curve_controls=curves[0], curve_offsets=curves[1], curve_charges=curves[2],
        curve_slopes=curves[3])
    return params, picked


def fit_runs(setting, pool):
    """fit_loop with the runs that every bench fitting the loop at a corner shares: the whole
    window at 50 mV steps, the pump's currents past the window and its whole charge curve. The
    model, cold-start, loop and jitter benches thus ask for the same decks, which the deck
    cache runs once a corner."""
    return fit_loop(setting, pool, TUNING_CONTROLS, pump_points(setting),
                    pump_measure.CURVE_OFFSETS)


# linear figures where the loop can rest

def reference_name(f_ref):
    return f"{f_ref / 1e6:g}".replace(".", "p")


def resting_points(params, code, f_ref, offsets=RESTING_OFFSETS):
    """{label: (VCTRL, tuning gain)} of the landed band at its landing and at each offset from it.

    The gain is the slope of the fitted table. Beyond the table's ends it would be held at the
    end's slope, so a point outside the table fails instead.
    """
    landing = params.lock_voltage(code, N_DIV * f_ref)
    low, high = params.controls[0], params.controls[-1]
    points = {}
    for label, offset in offsets.items():
        vctrl = landing + offset
        if not low - 1e-9 <= vctrl <= high + 1e-9:
            raise BenchError(f"band {code} at {f_ref / 1e6:g} MHz lands at {landing:.3f} V, so "
                             f"{vctrl:.3f} V lies outside the fitted table ({low} to {high} V)")
        gain = params.gain(code, vctrl)
        if not gain > 0:
            raise BenchError(f"band {code} at {vctrl:.3f} V has a tuning gain of "
                             f"{gain / 1e6:.1f} MHz/V")
        points[label] = (vctrl, gain)
    return points


def linear_figures(params, code, f_ref):
    """Open-loop figures at each resting point of the landed band, by label."""
    found = {}
    for label, (vctrl, gain) in resting_points(params, code, f_ref).items():
        current = params.pump_gain(vctrl)
        figures = open_loop(current, params.r, params.c1, params.c2, gain, params.n, f_ref,
                            lag=params.gain_lag,
                            delay=params.sampling_delay + params.divider_delay)
        found[label] = dict(figures, vctrl=vctrl, gain=gain, pump_gain=current)
    return found


def extremes(found):
    """Lowest and highest bandwidth and lowest phase margin over every place, each with its
    place, from {place: figures}."""
    if not found:
        raise BenchError("no linear figures to judge")
    for place, figures in found.items():
        values = (figures["bandwidth_hz"], figures["phase_margin_deg"])
        if not all(np.isfinite(values)):
            raise BenchError(f"the linear figures at {place} are not numbers")
    least = min(found, key=lambda p: found[p]["bandwidth_hz"])
    most = max(found, key=lambda p: found[p]["bandwidth_hz"])
    margin = min(found, key=lambda p: found[p]["phase_margin_deg"])
    return {"bandwidth_least": (least, found[least]["bandwidth_hz"]),
            "bandwidth_most": (most, found[most]["bandwidth_hz"]),
            "phase_margin_least": (margin, found[margin]["phase_margin_deg"])}


def print_linear_figures(params, picked):
    """Every reference's band and landing, and bandwidth and phase margin at each resting point,
    returned by place."""
    found = {}
    for f_ref in REFERENCES:
        code, name = picked[f_ref], reference_name(f_ref)
        figures = linear_figures(params, code, f_ref)
        print(f"band_{name} = {code}")
        print(f"lock_vctrl_{name} = {figures['landing']['vctrl']:.4f}")
        for label, values in figures.items():
            place = f"{name}_{label}"
            found[place] = values
            print(f"gain_mhz_v_{place} = {values['gain'] / 1e6:.2f}")
            print(f"pump_gain_ua_{place} = {values['pump_gain'] * 1e6:.2f}")
            print(f"crossover_mhz_{place} = {values['crossover_hz'] / 1e6:.4f}")
            print(f"bandwidth_mhz_{place} = {values['bandwidth_hz'] / 1e6:.4f}")
            print(f"phase_margin_deg_{place} = {values['phase_margin_deg']:.2f}")
            # the rows judge every value printed under these names
            print(f"bandwidth_mhz = {values['bandwidth_hz'] / 1e6:.4f}")
            print(f"phase_margin_deg = {values['phase_margin_deg']:.2f}")
            print(f"phase_margin_landing_deg = {values['phase_margin_deg']:.2f}")
    return found


# a band found at one end of -40 to 125 C and held at the other

def searches(setting, pool, params, picked, here):
    """{end: {f_ref: (band, landing)}} of the search at each temperature end. At the corner's own
    temperature the fit gives them; elsewhere the bank at VMID picks the bands as the fit does, and
    each picked band runs over LANDING_CONTROLS for its landing."""
    banks = {}
    for end in held_band.ENDS:
        if end != here:
            there, label = held_band.at_temperature(setting, end), held_band.end_tag(end)
            banks[end] = {code: pool.submit(vco_bench.vco_frequency, there,
                                            f"held_{label}_bank_{code}", code, VMID)
                          for code in BANK_CODES}
    found = {}
    for end in held_band.ENDS:
        if end == here:
            found[end] = {f: (picked[f], params.lock_voltage(picked[f], N_DIV * f))
                          for f in REFERENCES}
            continue
        there, label = held_band.at_temperature(setting, end), held_band.end_tag(end)
        coarse, _ = fit.bank_fit([(code, VMID, job.result()) for code, job in banks[end].items()],
                                 [VMID])
        codes = {f: min(coarse, key=lambda c: abs(coarse[c][0] - N_DIV * f)) for f in REFERENCES}
        curves = {code: pool.submit(vco_bench.stepped_frequencies, there,
                                    f"held_{label}_band_{code}", code,
                                    list(held_band.LANDING_CONTROLS))
                  for code in sorted(set(codes.values()))}
        found[end] = {f: (code, held_band.curve_voltage(held_band.LANDING_CONTROLS,
                                                         curves[code].result(), N_DIV * f)[0])
                      for f, code in codes.items()}
    return found


def held_figures(setting, pool, params, picked):
    """Linear figures, by place, where each reference's landed band rests at the other end, and
    the places whose band cannot reach its target anywhere in its run there.

    The tuning gain, the pump's slope near lock, VCTRL's capacitance and the filter are read at
    the resting point and temperature. The gate lag and the delays stay the corner's own, a few
    degrees at most.
    """
    here = held_band.header_temperature(setting.header)
    filters = {end: pool.submit(filter_values, held_band.at_temperature(setting, end),
                                f"held_{held_band.end_tag(end)}_filter") for end in held_band.ENDS}
    landed = searches(setting, pool, params, picked, here)

    curves = {}
    for search, rest in held_band.DIRECTIONS:
        there = held_band.at_temperature(setting, rest)
        for f_ref in REFERENCES:
            code, landing = landed[search][f_ref]
            place = (f"{reference_name(f_ref)}_held_{held_band.end_tag(search)}_"
                     f"{held_band.end_tag(rest)}")
            controls = held_band.grid(landing, colder=rest < search)
            curves[place] = (f_ref, code, landing, rest, controls,
                             pool.submit(held_band.held_curve, there, place, code, controls))

    points, pumps, unreached = {}, {}, {}
    for place, (f_ref, code, landing, rest, controls, job) in curves.items():
        freqs, midpoints, capacitances = job.result()
        target = N_DIV * f_ref
        if not held_band.reaches(controls, freqs, target):
            # the loop cannot settle anywhere the run reaches, so VCTRL moves by more than it spans
            far = controls[-1]
            unreached[place] = dict(band=code, landing=landing, beyond=far, reference=f_ref,
                                    shift=freqs[1] - target)
            continue
        needed, gain = held_band.resting_point(controls, freqs, target)
        cvar = held_band.capacitance_at(midpoints, capacitances, needed, controls)
        points[place] = dict(band=code, landing=landing, vctrl=needed, gain=gain, cvar=cvar,
                             reference=f_ref, shift=freqs[1] - target)
        pumps[place] = pool.submit(pump_curve, held_band.at_temperature(setting, rest), needed,
                                   NEAR_LOCK_OFFSETS, f"{place}_pump", HELD_CURVE_WARM)

    found = {}
    for place, point in points.items():
        _, _, _, rest, _, _ = curves[place]
        curve = fit.charge_curves({point["vctrl"]: pumps[place].result()}, [point["vctrl"]])
        slope = curve[3][0]
        r, c1, c2_drawn = filters[rest].result()
        figures = open_loop(slope, r, c1, c2_drawn + point["cvar"], point["gain"], N_DIV,
                            point["reference"], lag=params.gain_lag,
                            delay=params.sampling_delay + params.divider_delay)
        found[place] = dict(figures, pump_gain=slope, **point)
    return found, unreached


def print_held_figures(found, unreached):
    """Each held place's band, landing, resting VCTRL and linear figures, the places that cannot
    settle, and the drift rows."""
    for place, values in found.items():
        print(f"band_{place} = {values['band']}")
        print(f"landing_v_{place} = {values['landing']:.4f}")
        print(f"needed_v_{place} = {values['vctrl']:.4f}")
        print(f"shift_mhz_{place} = {values['shift'] / 1e6:.2f}")
        print(f"gain_mhz_v_{place} = {values['gain'] / 1e6:.2f}")
        print(f"pump_gain_ua_{place} = {values['pump_gain'] * 1e6:.2f}")
        print(f"cvctrl_pf_{place} = {values['cvar'] * 1e12:.4f}")
        print(f"crossover_mhz_{place} = {values['crossover_hz'] / 1e6:.4f}")
        print(f"bandwidth_mhz_{place} = {values['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg_{place} = {values['phase_margin_deg']:.2f}")
        # the rows judge every value printed under these two names
        print(f"bandwidth_mhz = {values['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {values['phase_margin_deg']:.2f}")
    for place, values in unreached.items():
        print(f"band_{place} = {values['band']}")
        print(f"landing_v_{place} = {values['landing']:.4f}")
        print(f"shift_mhz_{place} = {values['shift'] / 1e6:.2f}")
        print(f"needed_beyond_v_{place} = {values['beyond']:.4f}")
    print(f"held_unreached = {len(unreached)}")

    # The band stays held, so the drift row judges how far VCTRL moves from its landing. Where
    # the band cannot reach its target the move is at least the run's span.
    needed = {place: values["vctrl"] for place, values in found.items()}
    needed |= {place: values["beyond"] for place, values in unreached.items()}
    landings = {p: v["landing"] for p, v in (found | unreached).items()}
    shifts = held_band.vctrl_shifts(needed, landings)
    for place, shift in shifts.items():
        print(f"vctrl_shift_v_{place} = {shift:.4f}")
    highest, lowest = held_band.drift_extremes(needed)
    print(f"needed_vctrl_max_v = {highest:.4f}")
    print(f"needed_vctrl_min_v = {lowest:.4f}")
    _, shift = held_band.largest_shift(shifts)
    print(f"drift_shift_signed_v = {shift:.4f}")
    print(f"drift_shift_v = {abs(shift):.4f}")


# bench

def run(setting, args):
    # a failed run drops the queued ones instead of simulating them for nothing
    pool = concurrent.futures.ThreadPoolExecutor(MODEL_WORKERS)
    try:
        params, picked = fit_runs(setting, pool)
        (setting.folder / "linear_parameters.json").write_text(params.to_json() + "\n")
        found = print_linear_figures(params, picked)
        held, unreached = held_figures(setting, pool, params, picked)
        print_held_figures(held, unreached)
        worst = extremes(found | held)
    except ModelError as error:
        raise BenchError(str(error)) from error
    finally:
        pool.shutdown(cancel_futures=True)
    print(f"bandwidth_least_mhz = {worst['bandwidth_least'][1] / 1e6:.4f}")
    print(f"bandwidth_most_mhz = {worst['bandwidth_most'][1] / 1e6:.4f}")
    print(f"phase_margin_least_deg = {worst['phase_margin_least'][1]:.2f}")
    for key, (place, _) in worst.items():
        print(f"note: {key.replace('_', ' ')} at {place}", file=sys.stderr)
