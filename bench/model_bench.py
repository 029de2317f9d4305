"""model mode: loop parameters from short block runs, the linear figures and the cold start."""
import concurrent.futures
import re
import subprocess
import sys

import numpy as np

import measure
import vco_bench
from common import N_DIV, ROOT, T_REF, WHOLE, BenchError, mid_level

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
SWEEP_STEP = 2.5e-12
# The clock buffers' supply goes through a small resistor. Tied straight to its source, the
# PFD-only sweep stopped on clock edges with a time step too small on that source's branch.
BENCH_RESISTANCE = 0.1
EDGE = 50e-12
FIRST_EDGE = 2e-9
SAMPLING_LEAD = 1e-9
LDET_OFFSETS = (0.0, 8e-12, 16e-12, 24e-12, 30e-12, 34e-12, 38e-12, 42e-12, 46e-12, 52e-12, 60e-12)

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

def clock_pwl(rises, high):
    points = [(0.0, 0.0)]
    for start in rises:
        points += [(start, 0.0), (start + EDGE, high),
                   (start + T_REF / 2, high), (start + T_REF / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pulse_body(setting, offsets, stop):
    """PFD, pump and buffer with VCTRL held at VMID, REF ahead of FB by offsets[k] in cycle k."""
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
Vhold hold 0 {VMID}
.tran {DETECTOR_STEP} {stop} 0 {DETECTOR_STEP}
"""


def pin_edges(setting, waves, count):
    half = setting.vdd / 2
    refck = measure.crossings(waves["time"], waves["v(xpfd.refck)"], half)
    fbck = measure.crossings(waves["time"], waves["v(xpfd.fbck)"], half)
    if refck.size != count or fbck.size != count:
        raise BenchError(f"{refck.size} REF and {fbck.size} FB edges at the PFD's pins, "
                         f"expected {count}")
    return refck, fbck


def pump_pulses(setting, up_current):
    """Reset pulse, net charge and the pump's delay behind REF.

    Cycles: a warm-up and a measured cycle with REF and FB in phase, then REF SAMPLING_LEAD ahead.
    """
    offsets = (0.0, 0.0, SAMPLING_LEAD)
    stop = FIRST_EDGE + len(offsets) * T_REF
    vectors = ["v(xpfd.refck)", "v(xpfd.fbck)", "v(up)", "v(dn)", "i(vprobe)"]
    waves = setting.run("pump_pulses", pulse_body(setting, offsets, stop), vectors, stop)
    time, half = waves["time"], setting.vdd / 2
    refck, fbck = pin_edges(setting, waves, len(offsets))
    skew = fbck[1] - refck[1]

    # UP and DN widths with REF and FB in phase
    widths = []
    for node in ("v(up)", "v(dn)"):
        rise = measure.crossings(time, waves[node], half, "rise")
        fall = measure.crossings(time, waves[node], half, "fall")
        start = measure.edges_between(rise, refck[1] - 1e-9, refck[1] + 1e-9)
        if start.size != 1:
            raise BenchError(f"{start.size} {node} pulses in the in-phase cycle")
        end = fall[fall > start[0]]
        if end.size == 0:
            raise BenchError(f"{node} never falls in the in-phase cycle")
        widths.append(end[0] - start[0])
    reset_pulse = float(np.mean(widths)) - abs(skew) / 2

    # charge over the in-phase cycle
    window = (refck[1] - 1e-9, refck[1] - 1e-9 + T_REF)
    charge = measure.window_mean(time, waves["i(vprobe)"], window) * T_REF

    # the current reaching half its DC value after the long UP's REF edge
    after = (time > refck[2]) & (time < refck[2] + SAMPLING_LEAD)
    rising = measure.crossings(time[after], waves["i(vprobe)"][after], up_current / 2, "rise")
    if rising.size == 0:
        raise BenchError("the pump current never reached half its DC value")
    return {"reset_pulse": reset_pulse, "net_charge": charge,
            "sampling_delay": float(rising[0] - refck[2]), "skew": skew}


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
Xdiv6 vdd 0 qb cnt fb div6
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
Xlpf vdd 0 vctrl vset 0 vdd lpf
Rbias vset vctrl 1G
Iprobe 0 vctrl dc 0 ac 1"""
    found = setting.run_ac("filter", body, ["vctrl", "xlpf.c1top"], FILTER_FREQUENCY)
    vctrl, c1top = found["vctrl"], found["xlpf.c1top"]
    admittance = 1 / vctrl - 1e-9
    return fit.filter_values(FILTER_FREQUENCY, admittance, c1top / vctrl)


# cold start under the logic

# presets in hold

PRESET_STOP = 4e-6
PRESET_START = 0.3


def preset_body(setting):
    return f"""Vdd vdd 0 {setting.vdd}
Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias
XLR ireg ireg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmid vdd 0 vmid vlo vhi 0 0 set_mid vsel
Xlo vdd 0 vmid vlo vhi vdd 0 set_lo vsel
Xhi vdd 0 vmid vlo vhi 0 vdd set_hi vsel
Xbias2 vdd 0 vdd ipump2 ivco2 iamp2 ireg2 vmid2 vlo2 vhi2 bias
XLR2 ireg2 ireg2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xheld vdd 0 vmid2 vlo2 vhi2 0 0 set_held vsel
Xlpf vdd 0 vctrl set_held vdd 0 lpf
.ic v(vctrl)={PRESET_START} v(xlpf.c1top)={PRESET_START}
.tran 1n {PRESET_STOP} 0 1n
"""


def preset_values(setting):
    """VMID, VLO and VHI through the selector, and the time constant of C1 charging to VMID
    in hold from PRESET_START."""
    vectors = ["v(set_mid)", "v(set_lo)", "v(set_hi)", "v(xlpf.c1top)"]
    waves = setting.run("presets", preset_body(setting), vectors, PRESET_STOP)
    vmid, vlo, vhi = (float(waves[v][-1]) for v in vectors[:3])
    if not vlo < vmid < vhi:
        raise BenchError(f"presets out of order: VLO {vlo:.3f}, VMID {vmid:.3f}, VHI {vhi:.3f} V")
    c1 = waves["v(xlpf.c1top)"]
    level = PRESET_START + (1 - np.exp(-1)) * (vmid - PRESET_START)
    crossed = measure.crossings(waves["time"], c1, level)
    if crossed.size == 0:
        raise BenchError("presets: C1 never came within 1/e of VMID in hold")
    return vmid, vlo, vhi, float(crossed[0])


def lock_time(setting, params_file, f_ref):
    if not LOGIC_BENCH.exists():
        raise BenchError(f"no logic bench at {LOGIC_BENCH}, so lock_time cannot be measured")
    folder = setting.folder / f"cold_{f_ref / 1e6:g}".replace(".", "p")
    result = subprocess.run([sys.executable, str(LOGIC_BENCH), "--params", str(params_file),
                             "--cold-start", repr(f_ref), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (setting.folder / f"{folder.name}.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^lock_time_us = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise BenchError(f"cold start at {f_ref / 1e6:g} MHz failed: {tail}")
    return float(found[0])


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


def fit_corner(setting):
    """The corner's LoopParameters from the block runs alone, for a bench that replays in the model."""
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        return fit_parameters(setting, pool)[0]
    except ModelError as error:
        raise BenchError(str(error)) from error
    finally:
        pool.shutdown(cancel_futures=True)


def fit_parameters(setting, pool):
    # block runs that need nothing else
    bank = {code: pool.submit(vco_bench.vco_frequency, setting, f"bank_{code}", code, VMID)
            for code in BANK_CODES}
    pumps = pool.submit(pump_currents, setting)
    chain = pool.submit(divider_delay, setting)
    sweep = pool.submit(ldet_threshold, setting)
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
    vmid, vlo, vhi, hold_tau = held.result()
    print(f"preset_vmid_v = {vmid:.4f}")
    print(f"preset_vlo_v = {vlo:.4f}")
    print(f"preset_vhi_v = {vhi:.4f}")
    print(f"hold_tau_ns = {hold_tau * 1e9:.1f}")
    thresholds = sweep.result()
    print(f"ldet_threshold_up_ps = {thresholds[0] * 1e12:.1f}")
    print(f"ldet_threshold_dn_ps = {thresholds[1] * 1e12:.1f}")
    for control, i_up, i_down in zip(pump_points(setting), up, down):
        print(f"pump_up_ua_{tag(control)} = {i_up * 1e6:.3f}")
        print(f"pump_down_ua_{tag(control)} = {i_down * 1e6:.3f}")

    params = LoopParameters(
        controls=list(CONTROLS), bands=bands, pump_up=up, pump_down=down,
        pump_controls=pump_points(setting), net_charge=sensed["net_charge"],
        reset_pulse=sensed["reset_pulse"], divider_delay=delay, r=r, c1=c1,
        c2=c2_drawn + cvar, n=N_DIV, gain_lag=gain_lag,
        sampling_delay=max(sensed["sampling_delay"], 0.0),
        ldet_strobe=sensed["reset_pulse"] + min(thresholds),
        vmid=vmid, vlo=vlo, vhi=vhi, hold_time_constant=hold_tau)
    params_file = setting.folder / "loop_parameters.json"
    params_file.write_text(params.to_json() + "\n")
    return params, picked, params_file


def fit_and_run(setting, pool):
    params, picked, params_file = fit_parameters(setting, pool)

    # linear figures with the band the search picks
    for f_ref in REFERENCES:
        code = picked[f_ref]
        name = f"{f_ref / 1e6:g}".replace(".", "p")
        vctrl = params.lock_voltage(code, N_DIV * f_ref)
        current = (params.up_current(vctrl) + params.down_current(vctrl)) / 2
        kvco = params.gain(code, vctrl)
        figures = open_loop(current, params.r, params.c1, params.c2, kvco, N_DIV, f_ref,
                            lag=params.gain_lag,
                            delay=params.sampling_delay + params.divider_delay)
        print(f"band_{name} = {code}")
        print(f"lock_vctrl_{name} = {vctrl:.4f}")
        print(f"gain_mhz_v_{name} = {kvco / 1e6:.2f}")
        print(f"crossover_mhz_{name} = {figures['crossover_hz'] / 1e6:.4f}")
        print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")

    for f_ref in REFERENCES:
        print(f"lock_time_us = {lock_time(setting, params_file, f_ref):.3f}")
