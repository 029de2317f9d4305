"""jitter mode: random jitter of the core clock, an estimate from device noise and simulated sensitivities."""
import concurrent.futures
import math

import numpy as np

import coldstart_bench
import measure
import model_bench  # puts the project root on the path for the model package
import oscillator_measure
import run_block
import vco_bench
from common import F_REF, N_DIV, WHOLE, BenchError
from model import phase_noise as pn
from model.loop import ModelError

CELLS = WHOLE + ["splitter"]
PARENTS = []

F_TANK = N_DIV * F_REF
F_CORE = F_TANK / 4
STEP = 1 / (200 * 2.4e9)
WORKERS = 2

# Trap slows an LC tank by (2 pi / steps)^2 / 12, so the fitted table, read at 50 steps a
# cycle, is 0.12% slow for these runs. The kick plan uses the corrected period so that its
# phases spread evenly and the extra kicks land on the phases of the kicks they copy.
TRAP_SHIFT = (1 - (2 * math.pi / 200) ** 2 / 12) / (1 - (2 * math.pi / 50) ** 2 / 12)

# kicked runs: warm-up, then one kick every KICK_PERIODS tank cycles, spread over the cycle
WARM = 60e-9
KICKS = 32
KICK_PERIODS = 14
KICK_WIDTH = 10e-12
KICK_CHARGE = 10e-15
SETTLE = 3.5e-9
READ = 2e-9
# A second kicked run repeats every kick at minus twice its charge. Each kick leaves a slow tail
# (up to 3% of its step, returning over tens of ns) that the next kicks are read on top of, so
# a kick is only compared with its own repeat, whose tails scale with it.
REPEAT = -2
# largest move of the ISF between a kick and its repeat, and departure of the DC step from the
# ISF's DC term, as a share of the ISF's rms
LINEARITY = 0.05

# after the kicks: a current step into both varactor gates in the reference run for the gate
# gain, and a DC current into LP in the kicked run to check the ISF's DC term
GATE_CURRENT = 2.5e-6
DC_CURRENT = 20e-6
GATE_SETTLE = 45e-9
GATE_READ = 20e-9

# frozen tank: phases of one cycle, and the frequencies of its .noise points
FROZEN = 16
FLICKER_POINTS = (1e4, 1e6)
CARRIER_POINT = F_TANK
# narrow .noise spans read as a density at their lower end
SPAN = 1e-3
OFFSETS = (1e4, 3.16e4, 1e5, 3.16e5, 1e6, 3.16e6, 1e7, 3.16e7, 5e7)

# white noise of the held buffer stages
WHITE_POINT = 1e9

# groups of the printed shares
SOURCES = ["tank", "pump", "resistor", "vddq", "bias", "gate", "reference", "dividers"]


def noise_tag(value):
    return f"{value:.3e}".replace(".", "p").replace("+", "")


# oscillator decks

def oscillator_lines(setting, code, vctrl):
    return vco_bench.oscillator_lines(setting, code, f"{vctrl:.6f}")


def kick_plan(period):
    """(time, node, charge) of every kick: the ISF set, then the mirror checks."""
    spacing = KICK_PERIODS * period
    offsets = [((k * 11) % KICKS) / KICKS for k in range(KICKS)]
    extra = [("ln", KICK_CHARGE, offsets[8]), ("ln", KICK_CHARGE, offsets[24])]
    plan = [(WARM + k * spacing + offsets[k] * period, "lp", KICK_CHARGE) for k in range(KICKS)]
    for k, (node, charge, offset) in enumerate(extra, KICKS):
        plan.append((WARM + k * spacing + offset * period, node, charge))
    return plan, WARM + len(plan) * spacing


def kick_pwl(plan, node, scale):
    points = ["0 0"]
    for t, target, charge in plan:
        if target != node:
            continue
        peak = scale * 2 * charge / KICK_WIDTH
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}",
                   f"{t + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def step_pwl(at, value):
    return f"pwl(0 0 {at:.6e} 0 {at + 0.1e-9:.6e} {value:.3e})"


def kicked_body(setting, code, vctrl, plan, stop, scale, step_at, reference):
    """The oscillator with its kicks (scale 0 for the reference run, same breakpoints) and the
    step after them: into the varactor gates in the reference run, into LP in the kicked run,
    none without step_at."""
    lines = oscillator_lines(setting, code, vctrl)
    lines += f"Ikickp 0 lp {kick_pwl(plan, 'lp', scale)}\n"
    lines += f"Ikickn 0 ln {kick_pwl(plan, 'ln', scale)}\n"
    if reference:
        # the gates are inner nets of the vco; ngspice joins a top-level net of the same name
        step = step_pwl(step_at, GATE_CURRENT)
        lines += f"Igatep 0 xvco.vgp {step}\nIgaten 0 xvco.vgn {step}\n"
    elif step_at is not None:
        lines += f"Idc 0 lp {step_pwl(step_at, DC_CURRENT)}\n"
    return lines + f".ic v(lp)=0.75 v(ln)=0.35\n.tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}\n"


def differential_edges(waves):
    diff = waves["v(lp)"] - waves["v(ln)"]
    rise = measure.crossings(waves["time"], diff, 0.0, "rise")
    fall = measure.crossings(waves["time"], diff, 0.0, "fall")
    return rise, np.sort(np.concatenate((rise, fall)))


def kick_runs(setting, pool, code, vctrl, period):
    plan, end = kick_plan(period)
    gate_at = end
    stop = gate_at + GATE_SETTLE + GATE_READ
    vectors = ["v(lp)", "v(ln)"]
    kicked = pool.submit(setting.run, "kicked",
                         kicked_body(setting, code, vctrl, plan, stop, 1.0, gate_at, False),
                         vectors, stop)
    reference = pool.submit(setting.run, "kick_reference",
                            kicked_body(setting, code, vctrl, plan, stop, 0.0, gate_at, True),
                            vectors + ["v(xvco.vgp)", "v(xvco.vgn)"], stop)
    repeated = pool.submit(setting.run, "kick_repeat",
                           kicked_body(setting, code, vctrl, plan, gate_at, REPEAT, None, False),
                           vectors, gate_at)
    return plan, gate_at, kicked, reference, repeated


def sensitivity(plan, reference, kicked, repeated, until):
    """ISF of LP (rad/C) from the kicks, its move against the repeated kicks, and the mirror checks.

    Each kick's phase is where it landed in its own run, the reference run's phase plus the lead
    that the kicks before it gave that run (about 35 mrad by the last kick at slow_cold). The
    mirror kicks land near, not at, the phase of the kick they copy, because the fitted tank
    frequency is read at 50 steps a cycle. Each is compared with the ISF at its own phase.
    """
    rises, ref_edges = differential_edges(reference)
    _, kick_edges = differential_edges(kicked)
    _, repeat_edges = differential_edges(repeated)
    ref_edges = ref_edges[ref_edges < until]
    kick_edges, repeat_edges = kick_edges[kick_edges < until], repeat_edges[repeat_edges < until]
    frequency = oscillator_measure.window_frequency(rises, WARM - 10e-9, WARM)
    times = np.array([t for t, _, _ in plan])
    charges = np.array([q for _, _, q in plan])
    steps = pn.kick_phase_shifts(ref_edges, kick_edges, times, frequency, SETTLE, READ)
    again = pn.kick_phase_shifts(ref_edges, repeat_edges, times, frequency, SETTLE, READ)
    landed = pn.phase_of(times, rises)
    phases = np.mod(landed + pn.kick_leads(ref_edges, kick_edges, times, frequency, READ),
                    2 * math.pi)
    repeat_phases = landed + pn.kick_leads(ref_edges, repeat_edges, times, frequency, READ)
    moves = pn.linearity_deviation(phases[:KICKS], steps[:KICKS], repeat_phases[:KICKS],
                                   again[:KICKS], charges[:KICKS], REPEAT)
    isf = steps / charges
    curve = pn.periodic(phases[:KICKS], isf[:KICKS])
    rms = math.sqrt(np.mean(isf[:KICKS] ** 2))
    checks = {}
    for k, name in enumerate(("mirror_a", "mirror_b")):
        value = curve(phases[KICKS + k] + math.pi)
        checks[name] = (isf[KICKS + k] / value, abs(isf[KICKS + k] - value) / rms)
    worst = int(np.argmax(moves))
    ratio = again[worst] / (REPEAT * charges[worst]) / curve(repeat_phases[worst])
    repeat = (moves[worst], float(np.mod(repeat_phases[worst], 2 * math.pi)), float(ratio))
    return phases[:KICKS], isf[:KICKS], curve, checks, repeat, rises


def gate_gain(reference, gate_at):
    """Tank frequency change per volt of both varactor gates together (Hz/V)."""
    rises, _ = differential_edges(reference)
    time = reference["time"]
    before = (gate_at - GATE_READ, gate_at)
    after = (gate_at + GATE_SETTLE, gate_at + GATE_SETTLE + GATE_READ)
    gates = (reference["v(xvco.vgp)"] + reference["v(xvco.vgn)"]) / 2
    change = (measure.window_mean(time, gates, after) - measure.window_mean(time, gates, before))
    if abs(change) < 1e-3:
        raise BenchError(f"the gate step moved the gates by only {change * 1e3:.3f} mV")
    shift = (oscillator_measure.window_frequency(rises, *after)
             - oscillator_measure.carried_frequency(rises, gate_at, GATE_READ, sum(after) / 2))
    return shift / change, change


def dc_shift(kicked, reference, step_at):
    """Tank frequency change (Hz) from the DC current stepped into LP after the kicks.

    The frequency without the step is read in the reference run before it and carried to the
    window after it with the reference's own drift, so that a slow node still settling from the
    tank's start does not count as the step (the tail gate's low-pass drifts the reference about
    1 kHz/ns at typ, 65 kHz over the step's wait). The same window of the kicked
    run holds the last three kicks, whose phase steps moved its mean frequency by 56 and 67 kHz
    at slow_cold and fast_hot_low.
    """
    rises, _ = differential_edges(kicked)
    quiet, _ = differential_edges(reference)
    after = (step_at + GATE_SETTLE, step_at + GATE_SETTLE + GATE_READ)
    return (oscillator_measure.window_frequency(rises, *after)
            - oscillator_measure.carried_frequency(quiet, step_at, GATE_READ, sum(after) / 2))


def frozen_points(reference, rises):
    """LP and LN at FROZEN phases of the last whole cycle before the kicks, and their means."""
    time = reference["time"]
    cycle = rises[rises < WARM - 1e-9][-2:]
    if cycle.size != 2:
        raise BenchError("no whole tank cycle before the kicks")
    phases = 2 * math.pi * np.arange(FROZEN) / FROZEN
    instants = cycle[0] + (cycle[1] - cycle[0]) * phases / (2 * math.pi)
    lp = np.interp(instants, time, reference["v(lp)"])
    ln = np.interp(instants, time, reference["v(ln)"])
    inside = (time >= cycle[0]) & (time <= cycle[1])
    means = (float(np.trapezoid(reference["v(lp)"][inside], time[inside]) / (cycle[1] - cycle[0])),
             float(np.trapezoid(reference["v(ln)"][inside], time[inside]) / (cycle[1] - cycle[0])))
    return phases, lp, ln, means


# .noise decks

def noise_deck(name, body, points):
    """A deck of .noise points: (point name, alter lines, output, input source, frequency)."""
    control = []
    for index, (point, alters, output, source, frequency) in enumerate(points):
        control += alters
        control.append(f"noise v({output}) {source} lin 2 {frequency:.6e} "
                       f"{frequency * (1 + SPAN):.6e} 1")
        control.append(f"setplot noise{2 * index + 2}")
        control.append(f"echo noise_point {point}")
        control.append("print all")
    return f"""* voltquietclock {name}
.include header.spice
.include cells.spice
.include {run_block.STDCELLS}
{body}
.control
{chr(10).join(control)}
.endc
.end
"""


def run_noise(setting, name, body, points):
    deck = noise_deck(name, body, points)
    _, log = setting.simulate(name, deck)
    # KLU gives wrong .noise results in this ngspice
    if "Using KLU" in log:
        raise BenchError(f"{name} ran .noise with KLU")
    summaries = pn.read_noise_points(log, [p[0] for p in points])
    return {point: pn.device_densities(summaries[point], frequency * SPAN)
            for point, _, _, _, frequency in points}


def tank_noise_body(setting, code, vctrl):
    return oscillator_lines(setting, code, vctrl) + """Vholdp lp 0 dc 0.4 ac 1
Vholdn ln 0 dc 0.4
Hplus plus 0 Vholdp 1
Hminus minus 0 Vholdn 1
Eboth bothhalf 0 plus 0 1
Eboth2 both bothhalf minus 0 1
Egate gatehalf 0 xvco.vgp 0 1
Egate2 gatesum gatehalf xvco.vgn 0 1
"""


def tank_noise(setting, code, vctrl, lp, ln, means, half):
    """The frozen tank's .noise points of one half of the phases, the second half with the
    varactor gates' points. The halves run as two decks side by side."""
    count = len(lp)
    phases = range(count // 2) if half == 1 else range(count // 2, count)
    points = []
    for j in phases:
        alters = [f"alter vholdp dc = {lp[j]:.6f}", f"alter vholdn dc = {ln[j]:.6f}"]
        for output in ("plus", "minus", "both"):
            for frequency in OFFSETS + (CARRIER_POINT,):
                points.append((f"x{j:02d}_{output}_{noise_tag(frequency)}", alters, output,
                               "vholdp", frequency))
                alters = []
    if half == 2:
        alters = [f"alter vholdp dc = {means[0]:.6f}", f"alter vholdn dc = {means[1]:.6f}"]
        for frequency in OFFSETS:
            points.append((f"gate_{noise_tag(frequency)}", alters, "gatesum", "vholdp", frequency))
            alters = []
    return run_noise(setting, f"tank_noise_{half}", tank_noise_body(setting, code, vctrl), points)


def loop_noise_body(setting, vctrl, c_varactor):
    vdd = setting.vdd
    lines = [f"Vdd vdd 0 {vdd}", "Xhi hi vdd 0 sg13g2_tiehi", "Xlo lo vdd 0 sg13g2_tielo"]
    for state, gates in (("on", "hi lo hi lo"), ("off", "lo hi lo hi")):
        lines += [
            f"Xbias{state} vdd 0 vdd ipump{state} ivco{state} iamp{state} ireg{state} "
            f"vmid{state} vlo{state} vhi{state} bias",
            f"Rivco{state} ivco{state} vdd 5k",
            f"Rireg{state} ireg{state} vdd 10k",
            f"Xcp{state} vdd 0 {gates} out{state} dump{state} ipump{state} cp",
            f"Xcpbuf{state} vdd 0 out{state} dump{state} iamp{state} cpbuf",
            f"Vhold{state} out{state} 0 dc {vctrl:.6f} ac 1",
            f"Hsense{state} sense{state} 0 Vhold{state} 1",
        ]
    lines += [
        f"Vset vset 0 dc {vctrl:.6f} ac 1",
        "Xlpf vdd 0 vctrlf vset 0 lpf",
        "Rbias vset vctrlf 1G",
        f"Cvaractor vctrlf 0 {c_varactor:.6e}",
    ]
    return "\n".join(lines) + "\n"


def loop_noise(setting, vctrl, c_varactor):
    points = []
    for frequency in OFFSETS:
        tag = noise_tag(frequency)
        points.append((f"pump_on_{tag}", [], "senseon", "vholdon", frequency))
        points.append((f"pump_off_{tag}", [], "senseoff", "vholdoff", frequency))
        points.append((f"filter_{tag}", [], "vctrlf", "vset", frequency))
    return run_noise(setting, "loop_noise", loop_noise_body(setting, vctrl, c_varactor), points)


# reference buffer and divider chain

def chain_run(setting):
    """The divider chain from a driven tank clock, with the PFD's FB buffer and CLKOUT."""
    vectors = ["v(ckv)", "v(out)", "v(fb)", "v(xpfd.fbbar)", "v(xpfd.fbck)"]
    return setting.run("chain", model_bench.chain_body(setting), vectors, model_bench.CHAIN_STOP)


def held_stage_body(setting):
    """The PFD with its FB buffer's input and both stage outputs held by sources."""
    half = setting.vdd / 2
    return f"""Vdd vdd 0 {setting.vdd}
Xlo lo vdd 0 sg13g2_tielo
Xpfd vdd 0 vdd lo fb up upb dn dnb ldet pfd
Vfb fb 0 dc 0 ac 1
Vbar xpfd.fbbar 0 dc {half:.4f}
Vck xpfd.fbck 0 dc {half:.4f}
Hbar sensebar 0 Vbar 1
Hck senseck 0 Vck 1
"""


# each stage edge: alters that put its input at a rail and its output at mid-rail, the held
# output's source, and the input and output edges of the chain run
HELD_STATES = {
    "bar_fall": ("1 half half", "vbar", ("v(fb)", "rise", "v(xpfd.fbbar)", "fall")),
    "bar_rise": ("0 half half", "vbar", ("v(fb)", "fall", "v(xpfd.fbbar)", "rise")),
    "ck_rise": ("0 0 half", "vck", ("v(xpfd.fbbar)", "fall", "v(xpfd.fbck)", "rise")),
    "ck_fall": ("0 1 half", "vck", ("v(xpfd.fbbar)", "rise", "v(xpfd.fbck)", "fall")),
}


def held_alters(setting, levels):
    value = {"0": 0.0, "1": setting.vdd, "half": setting.vdd / 2}
    return [f"alter {source} dc = {value[level]:.4f}"
            for source, level in zip(("vfb", "vbar", "vck"), levels.split())]


def held_stages(setting):
    """Each stage's output current at mid-rail with its input at a rail, and that current's white noise."""
    body = held_stage_body(setting)
    points = [(name, held_alters(setting, levels), f"sense{source[1:]}", "vfb", WHITE_POINT)
              for name, (levels, source, _) in HELD_STATES.items()]
    noise = run_noise(setting, "held_noise", body, points)
    white = {name: sum(total - flicker for total, flicker in devices.values())
             for name, devices in noise.items()}

    lines = []
    for name, (levels, source, _) in HELD_STATES.items():
        lines += held_alters(setting, levels) + ["op", f"echo held_current {name}",
                                                 f"print i({source})"]
    deck = f"""* voltquietclock held_currents
.include header.spice
.include cells.spice
.include {run_block.STDCELLS}
{body}
.control
{chr(10).join(lines)}
.endc
.end
"""
    _, log = setting.simulate("held_currents", deck)
    currents, name = {}, None
    for line in log.splitlines():
        if line.startswith("held_current "):
            name = line.split()[1]
        elif name and line.strip().startswith("i(v"):
            try:
                currents[name] = abs(float(line.split("=")[1]))
            except (IndexError, ValueError):
                raise BenchError(f"held current of {name}: {line.strip()!r}") from None
            name = None
    missing = set(HELD_STATES) - set(currents)
    if missing or min(currents.values(), default=0) <= 0:
        raise BenchError(f"no held current for {sorted(missing) or 'a stage'}")
    return white, currents


def stage_jitter(setting, waves, white, currents):
    """Sigma (s) of each stage edge as S_i t / (2 I^2), with t the full edge from its 20-80% time."""
    time, vdd = waves["time"], setting.vdd
    results = {}
    for name, (_, _, (source, source_edge, node, edge)) in HELD_STATES.items():
        outputs = measure.crossings(time, waves[node], vdd / 2, edge)
        inputs = measure.crossings(time, waves[source], vdd / 2, source_edge)
        lows = measure.crossings(time, waves[node], 0.2 * vdd, edge)
        highs = measure.crossings(time, waves[node], 0.8 * vdd, edge)
        if outputs.size < 2 or inputs.size < 2 or lows.size < 2 or highs.size < 2:
            raise BenchError(f"the chain run has too few edges for {name}")
        last = outputs[-1]
        delay = last - inputs[inputs < last][-1]
        edge_time = abs(highs[np.argmin(np.abs(highs - last))]
                        - lows[np.argmin(np.abs(lows - last))]) / 0.6
        sigma = math.sqrt(white[name] * edge_time / 2) / currents[name]
        results[name] = (sigma, delay, edge_time)
    return results


def output_delay(setting, waves):
    """Tank clock edge to CLKOUT rising edge at the 1 pF load (s)."""
    time, half = waves["time"], setting.vdd / 2
    out = measure.crossings(time, waves["v(out)"], half, "rise")
    ckv = measure.crossings(time, waves["v(ckv)"], half, "rise")
    if out.size < 2:
        raise BenchError("no CLKOUT edges in the chain run")
    last = out[-1]
    return last - ckv[ckv < last][-1]


# shaping and sums

def interpolated(offsets, density, grid):
    """Log-log interpolation of a density from the .noise offsets onto the band grid."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))


def grouped(points, tags, groups):
    """Sum of white and flicker densities by group at each point of tags."""
    white = {g: np.zeros(len(tags)) for g in set(groups.values())}
    flicker = {g: np.zeros(len(tags)) for g in set(groups.values())}
    for k, tag in enumerate(tags):
        for device, (total, slow) in points[tag].items():
            group = groups.get(pn.block_of(device))
            if group is None:
                continue
            white[group][k] += max(total - slow, 0.0)
            flicker[group][k] += slow
    return white, flicker


def tank_rates(points, phases, curve, groups):
    """Phase-rate densities by group from the frozen tank points.

    Each source's whole noise at each offset reaches the carrier through the ISF's DC term, and
    its white noise near the carrier through the other harmonics. A source filtered before the
    tank, such as the bias through the tail mirror, is far noisier at the offset than near the
    carrier. The white noise's whole mean square near the carrier and the flicker at
    FLICKER_POINTS are kept for the tank's own printed figures.
    """
    devices = set()
    for tag, found in points.items():
        if tag.startswith("x"):
            devices |= set(found)
    names = set(groups.values())
    baseband = {g: np.zeros(len(OFFSETS)) for g in names}
    harmonics = {g: 0.0 for g in names}
    white = {g: 0.0 for g in names}
    flicker = {g: np.zeros(len(FLICKER_POINTS)) for g in names}
    by_device = {}

    def densities(output, frequency, device):
        result = []
        for j in range(len(phases)):
            tag = f"x{j:02d}_{output}_{noise_tag(frequency)}"
            if tag not in points:
                raise BenchError(f"no tank noise point {tag}")
            result.append(points[tag].get(device, (0.0, 0.0)))
        return np.array(result)

    outputs = ("plus", "minus", "both")
    for device in devices:
        group = groups.get(pn.block_of(device))
        if group is None:
            continue
        carrier = [densities(o, CARRIER_POINT, device) for o in outputs]
        carrier_white = [np.maximum(d[:, 0] - d[:, 1], 0) for d in carrier]
        offsets = {f: [densities(o, f, device) for o in outputs] for f in OFFSETS}
        dc, rest = pn.tank_rate_split(curve, phases,
                                      [[d[:, 0] for d in offsets[f]] for f in OFFSETS],
                                      carrier_white)
        baseband[group] += dc
        harmonics[group] += rest
        white[group] += pn.tank_rate_density(curve, phases, *carrier_white, coherent=False)
        for k, frequency in enumerate(FLICKER_POINTS):
            rate = pn.tank_rate_density(curve, phases, *[d[:, 1] for d in offsets[frequency]],
                                        coherent=True)
            flicker[group][k] += rate
            if k == 0:
                by_device[device] = rate
    return baseband, harmonics, white, flicker, by_device


TANK_GROUPS = {"xvco": "tank", "xcoil": "tank", "xtspc": "tank", "xsplitter": "tank",
               "xbias": "bias", "xvreg": "vddq"}
GATE_GROUPS = {"xvco": "gate", "xcoil": "gate", "xtspc": "gate", "xsplitter": "gate",
               "xbias": "bias", "xvreg": "vddq"}
PUMP_GROUPS = {"xcpon": "pump", "xcpbufon": "pump", "xcpoff": "pump", "xcpbufoff": "pump",
               "xbiason": "bias", "xbiasoff": "bias"}
FILTER_GROUPS = {"xlpf": "resistor"}


def kick_figures(setting, runs):
    """ISF, its checks and the gate gain from the kicked, repeated and reference runs."""
    plan, step_at, kicked_job, reference_job, repeat_job = runs
    reference, kicked, repeated = reference_job.result(), kicked_job.result(), repeat_job.result()
    phases, isf, curve, checks, repeat, rises = sensitivity(plan, reference, kicked, repeated,
                                                            step_at)
    order = np.argsort(phases)
    np.savetxt(setting.folder / "isf.csv", np.column_stack([phases[order], isf[order]]), delimiter=",",
               header="phase_rad,isf_rad_per_c", comments="", fmt="%.6e")
    print(f"isf_kicks = {len(phases)}")
    print(f"isf_rms_rad_per_fc = {math.sqrt(np.mean(isf ** 2)) * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {np.mean(isf) * 1e-15:.5f}")
    print(f"isf_peak_rad_per_fc = {np.max(np.abs(isf)) * 1e-15:.5f}")
    for name, (ratio, deviation) in checks.items():
        print(f"isf_{name}_ratio = {ratio:.4f}")
        print(f"isf_{name}_deviation_pct = {deviation * 100:.2f}")
    linear, worst_phase, worst_ratio = repeat
    print(f"isf_repeat_deviation_pct = {linear * 100:.2f}")
    print(f"isf_repeat_worst_phase_rad = {worst_phase:.3f}")
    print(f"isf_repeat_worst_ratio = {worst_ratio:.4f}")
    verdict = "linear" if linear < LINEARITY else "NOT linear"
    print(f"# the kicks are {verdict}: repeated at {REPEAT:g} times their charge, they move the ISF "
          f"by {linear * 100:.1f}% of its rms at most ({worst_ratio:.3f} times at "
          f"{worst_phase:.2f} rad), and kicks into LN read {checks['mirror_a'][0]:.3f} and "
          f"{checks['mirror_b'][0]:.3f} times LP's half a cycle on")
    if linear >= LINEARITY:
        raise BenchError(f"the kicks are not small: the ISF moves {linear * 100:.1f}% of its rms "
                         f"with kick size and sign")

    predicted = np.mean(isf) * DC_CURRENT / (2 * math.pi)
    measured = dc_shift(kicked, reference, step_at)
    print(f"isf_dc_predicted_khz = {predicted / 1e3:.2f}")
    print(f"isf_dc_measured_khz = {measured / 1e3:.2f}")
    print(f"# the ISF's DC term, which sets the flicker upconversion, predicts "
          f"{predicted / 1e3:.1f} kHz for {DC_CURRENT * 1e6:g} uA of DC into LP, and the run "
          f"moved {measured / 1e3:.1f} kHz")
    scale = math.sqrt(np.mean(isf ** 2)) * DC_CURRENT / (2 * math.pi)
    if abs(measured - predicted) > LINEARITY * scale:
        raise BenchError(f"the ISF's DC term misses the DC step by {(measured - predicted) / 1e3:.1f} "
                         f"kHz, so its flicker upconversion cannot be trusted")

    gate_hz_v, gate_step = gate_gain(reference, step_at)
    print(f"gate_gain_mhz_v = {gate_hz_v / 1e6:.2f}")
    print(f"gate_step_mv = {gate_step * 1e3:.3f}")
    return curve, gate_hz_v, frozen_points(reference, rises)


def oscillator_curves(grid, gain, tank_points, curve, phases, gate_hz_v):
    """Tank phase densities by group: free-running, and high-passed by the loop."""
    omega2 = (2 * math.pi * grid) ** 2
    baseband, harmonics, white, flicker, by_device = tank_rates(tank_points, phases, curve,
                                                                TANK_GROUPS)
    slow_total = sum(by_device.values())
    if slow_total <= 0:
        raise BenchError("no flicker noise into the tank")
    leaders = sorted(by_device, key=by_device.get, reverse=True)[:4]
    print("# flicker into the tank at 10 kHz by device: " + ", ".join(
        f"{'.'.join(d.split('.')[1:3])} {100 * by_device[d] / slow_total:.0f}%" for d in leaders))
    free = {group: (harmonics[group] + interpolated(OFFSETS, baseband[group], grid)) / omega2
            for group in baseband}

    # gate network: voltage at the varactor gates times half the gain of both gates together
    tags = [f"gate_{noise_tag(f)}" for f in OFFSETS]
    gate_white, gate_flicker = grouped(tank_points, tags, GATE_GROUPS)
    for group in gate_white:
        volts = interpolated(OFFSETS, gate_white[group] + gate_flicker[group], grid)
        free[group] = free.get(group, 0) + volts * (gate_hz_v / 2 / grid) ** 2

    free_total = sum(free.values())
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        density = np.exp(np.interp(math.log(offset), np.log(grid), np.log(free_total)))
        print(f"tank_pn_{label}_dbc = {pn.phase_to_dbc(density):.2f}")
    print(f"tank_white_pn_1mhz_dbc = {pn.phase_to_dbc(white['tank'] / (2 * math.pi * 1e6) ** 2):.2f}")
    low, high = flicker["tank"]
    slope = math.log(high / low) / math.log(FLICKER_POINTS[1] / FLICKER_POINTS[0])
    corner = FLICKER_POINTS[0] * (white["tank"] / low) ** (1 / slope)
    print(f"tank_flicker_corner_mhz = {corner / 1e6:.2f}")
    white_core = pn.phase_to_dbc(white["tank"] / omega2 * pn.high_pass(gain) / 16)
    print(f"rj_tank_white_ps = {pn.rj_seconds(grid, white_core, F_CORE) * 1e12:.4f}")
    return {group: density * pn.high_pass(gain) for group, density in free.items()}, free_total


def loop_curves(grid, gain, kvco, pump_current, params, loop_points):
    """Tank phase densities of the pump, its bias and the filter, shaped by the loop."""
    curves = {}

    # pump: both sources on VCTRL for the reset overlap, steered to DUMP otherwise
    duty = params.reset_pulse * F_REF
    print(f"pump_on_fraction = {duty:.4f}")
    on_white, on_flicker = grouped(loop_points, [f"pump_on_{noise_tag(f)}" for f in OFFSETS],
                                   PUMP_GROUPS)
    off_white, off_flicker = grouped(loop_points, [f"pump_off_{noise_tag(f)}" for f in OFFSETS],
                                     PUMP_GROUPS)
    for group in on_white:
        amps = (pn.switched_density(on_white[group], on_flicker[group], duty)
                + pn.switched_density(off_white[group], off_flicker[group], 1 - duty))
        curves[group] = pn.pump_current_phase(interpolated(OFFSETS, amps, grid), pump_current,
                                              params.n, gain)

    # filter resistor and hold switches
    tags = [f"filter_{noise_tag(f)}" for f in OFFSETS]
    filter_white, filter_flicker = grouped(loop_points, tags, FILTER_GROUPS)
    volts = interpolated(OFFSETS, filter_white["resistor"] + filter_flicker["resistor"], grid)
    curves["resistor"] = pn.tuning_voltage_phase(volts, kvco, gain, grid)
    return curves


def timing_curves(setting, grid, gain, params, chain, white_held, currents):
    """Tank phase densities of the reference buffer and the dividers as sampled edge jitter.

    Every stage adds variance in proportion to its delay at the rate of the PFD's buffer stages.
    The feedback path is inside the loop, the path from the tank to CLKOUT outside it.
    """
    stages = stage_jitter(setting, chain, white_held, currents)
    for name, (sigma, _, _) in stages.items():
        print(f"stage_{name}_fs = {sigma * 1e15:.2f}")
    rate = np.mean([sigma ** 2 / delay for sigma, delay, _ in stages.values()])
    sigma_ref = math.hypot(stages["bar_fall"][0], stages["ck_rise"][0])
    sigma_fb = math.sqrt(rate * params.divider_delay)
    sigma_out = math.sqrt(rate * output_delay(setting, chain))
    print(f"edge_reference_fs = {sigma_ref * 1e15:.2f}")
    print(f"edge_feedback_fs = {sigma_fb * 1e15:.2f}")
    print(f"edge_output_fs = {sigma_out * 1e15:.2f}")
    inside = pn.timing_phase(pn.sampled_timing_density(sigma_fb, F_REF), F_TANK, gain)
    outside = pn.timing_phase(pn.sampled_timing_density(sigma_out, F_CORE), F_TANK) * np.ones_like(grid)
    return {"reference": pn.timing_phase(pn.sampled_timing_density(sigma_ref, F_REF), F_TANK, gain),
            "dividers": inside + outside}


def report(setting, grid, curves, free_total):
    core = {name: pn.phase_to_dbc(curves[name] / 16) for name in SOURCES}
    total = pn.phase_to_dbc(sum(curves[name] for name in SOURCES) / 16)
    rj = {name: pn.rj_seconds(grid, core[name], F_CORE) for name in SOURCES}
    rj_total = pn.rj_seconds(grid, total, F_CORE)
    print("# every jitter below is an estimate from device noise and simulated sensitivities, "
          "not a measurement; shares are of the variance")
    print(f"rj_ps = {rj_total * 1e12:.4f}")
    for name in SOURCES:
        print(f"rj_{name}_ps = {rj[name] * 1e12:.4f}")
    for name in SOURCES:
        print(f"share_{name}_pct = {100 * rj[name] ** 2 / rj_total ** 2:.2f}")

    columns = ["frequency_hz", "tank_free_dbc"] + [f"{name}_dbc" for name in SOURCES] + ["total_dbc"]
    rows = np.column_stack([grid, pn.phase_to_dbc(free_total)] + [core[n] for n in SOURCES]
                           + [total])
    np.savetxt(setting.folder / "phase_noise.csv", rows, delimiter=",", header=",".join(columns),
               comments="", fmt="%.6e")


def estimate(setting, pool):
    params = coldstart_bench.fit_corner(setting, detector=False)
    code = min(params.bands, key=lambda c: abs(params.frequency(c, params.vmid) - F_TANK))
    vctrl = params.lock_voltage(code, F_TANK)
    print(f"lock_band = {code}")
    print(f"lock_vctrl_v = {vctrl:.4f}")

    # kick runs and the loop's noise, two decks at a time
    _, _, c2_drawn = model_bench.filter_values(setting)
    runs = kick_runs(setting, pool, code, vctrl, 1 / (F_TANK * TRAP_SHIFT))
    loop_job = pool.submit(loop_noise, setting, vctrl, params.c2 - c2_drawn)
    curve, gate_hz_v, (phases, lp, ln, means) = kick_figures(setting, runs)
    tank_jobs = [pool.submit(tank_noise, setting, code, vctrl, lp, ln, means, half)
                 for half in (1, 2)]
    tank_points = {}
    for job in tank_jobs:
        tank_points.update(job.result())
    loop_points = loop_job.result()
    chain_job = pool.submit(chain_run, setting)
    held_job = pool.submit(held_stages, setting)
    chain, (white_held, currents) = chain_job.result(), held_job.result()

    grid = pn.band_grid()
    gain, kvco, pump_current = pn.loop_transfers(grid, params, code, vctrl)
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"pump_current_ua = {pump_current * 1e6:.2f}")
    curves, free_total = oscillator_curves(grid, gain, tank_points, curve, phases, gate_hz_v)
    for group, density in loop_curves(grid, gain, kvco, pump_current, params, loop_points).items():
        curves[group] = curves.get(group, 0) + density
    curves.update(timing_curves(setting, grid, gain, params, chain, white_held, currents))
    report(setting, grid, curves, free_total)


def run(setting, args):
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        estimate(setting, pool)
    except (ModelError, pn.NoiseError) as error:
        raise BenchError(str(error)) from error
    finally:
        pool.shutdown(cancel_futures=True)
