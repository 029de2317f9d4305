"""coldstart mode: the whole model from short block runs, the cold starts with the logic under
cocotb and the logic's cases against the fit."""
import concurrent.futures
import dataclasses
import re
import subprocess
import sys

import numpy as np

import measure
import model_bench
import temperature_ramp
from common import ROOT, T_REF, BenchError, clock_pwl
from model_bench import (BENCH_RESISTANCE, DETECTOR_STEP, EDGE, FIRST_EDGE, SWEEP_STEP,
                         WORKERS, pin_edges)

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import ModelError  # noqa: E402

CELLS = model_bench.CELLS
PARENTS = []

REFERENCES = model_bench.REFERENCES
LOGIC_BENCH = ROOT / "tb" / "logic_bench.py"

# 4 ps apart over the thresholds the corners and crossings give (about 20 to 45 ps), wider
# beyond, up to the 65 to 75 ps of a strobe that no longer follows the reset pulse
LDET_OFFSETS = (0.0, 10e-12, 18e-12, 24e-12, 28e-12, 32e-12, 36e-12, 40e-12, 44e-12, 48e-12,
                56e-12, 66e-12, 80e-12)


# lock detector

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

def ramp_case(setting, params_file):
    """The temperature ramp in lock at each reference, band held, against the same fit."""
    try:
        result = temperature_ramp.ramp_error(params_file)
    except temperature_ramp.RampError as error:
        raise BenchError(f"temperature ramp: {error}") from error
    temperature_ramp.print_figures(result)


# Model cases run after the cold starts against the same fit. Each is called with the setting
# and the parameters' file and prints its own figures.
CASES_AFTER_COLD_START = [ramp_case]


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
    """The linear loop's fit over the whole window and charge curve, with the pump's DC currents
    past the window, the presets and hold path, and the lock detector's threshold."""
    sweep = pool.submit(ldet_threshold, setting) if detector else None
    held = pool.submit(preset_values, setting)
    params, picked = model_bench.fit_runs(setting, pool)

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

    params = dataclasses.replace(params, ldet_strobe=params.reset_pulse + min(thresholds),
                                 vmid=vmid, vlo=vlo, vhi=vhi, hold_time_constant=hold_tau)
    params_file = setting.folder / "loop_parameters.json"
    params_file.write_text(params.to_json() + "\n")
    return params, picked, params_file


def fit_and_run(setting, pool):
    flop = pool.submit(hold_flop_delay, setting)
    restart = pool.submit(release_delay, setting)
    params, _, params_file = fit_parameters(setting, pool)
    params = dataclasses.replace(params, hold_delay=flop.result(), fb_restart="cnt_falling")
    print(f"hold_flop_delay_ps = {params.hold_delay * 1e12:.1f}")
    print(restart.result())
    params_file.write_text(params.to_json() + "\n")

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

    for case in CASES_AFTER_COLD_START:
        case(setting, params_file)
