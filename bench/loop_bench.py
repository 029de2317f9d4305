"""loop mode: the whole transistor deck started in lock, and the settling from a 250 ps phase error
with the oscillator and dividers behavioural."""
import concurrent.futures
import dataclasses
import hashlib
import json
import os
import sys

import numpy as np

import held_band
import lock_states
import measure
import model_bench
import netlist
from common import (BLOCKS, F_REF, HERE, LOOP_STEP, N_DIV, PLL, WHOLE, BenchError,
                    mid_level, reference_pwl)
import coldstart_bench  # puts the project root on the path for the model package
from model import agreement, loop
from vco_bench import nearest_band

# the splitter alone loads the TSPC in the oscillator decks
CELLS = WHOLE + ["splitter"]
PARENTS = [PLL]

# loop run
PHASE_ERROR = 250e-12
PHASE_ERROR_TOLERANCE = 50e-12
# The transistor loop settles by about 1.5 us (the last 20 cycles read
# within 0.2 ps of a 2.0 us run at typ and fast), where the model's replay is within 10 ps by 1.2 us.
LOOP_RUN = 1.6e-6
LOCK_CYCLES = 20

# 1.6 us of the whole transistor deck took 57 minutes a corner beside the other benches here, so
# two runs serve in its place: the settling from the phase error with the oscillator and dividers
# behavioural, the oscillator tuned as the model's fit of the band at the corner, and the whole
# transistor deck started in lock for the lock window and a few cycles before it. The held band's
# run stays whole on transistors, because its rows judge a settling at the flat end of the
# varactors, which a fitted oscillator would not show.
SETTLING_BLOCKS = ("vco", "tspc", "splitter", "divsym", "outbuf", "div6")
CHAIN_FILE = HERE / "settling_chain.sp"
LOCKED_RUN = 0.3e-6
# With no tank in the settling run its step follows the detector's pulses. At typ, with 0.6 pF
# on VCTRL, 12.5 ps read model_error_pct 0.54% in 463 s, against 0.65% at 8.3 ps and 1.03% at
# 25 ps in 336 s.
SETTLING_STEP = 12.5e-12
# 10 mV steps over the whole supply for the fitted oscillator's table
FITTED_CONTROLS = np.round(np.arange(0.0, 1.2001, 0.01), 3)
SUPPLY_RESISTANCE = 0.1

# held runs
HELD_CONTROL = 0.6
# the held band's loop run: the reference whose band needs the lowest VCTRL at fast, cold
HELD_REFERENCE = 102.5e6
GAIN_GUESS = 150e6
# A band found at the other temperature end can need VCTRL under 0.3 V at fast.
HOLD_RANGE = (0.1, 1.1)
SETTLE_RUN = 250e-9
HELD_RUN = 60e-9
HELD_WINDOW = 20e-9
PRESET_TOLERANCE = 0.1e6
HELD_TRIES = 8
# Closer steps than this leave the secant to the drift of the chained held runs, which at
# slow moved the tank by 0.3 MHz after 250 ns while the runs still handed the quiet rail on
# (see tank_nodes), so the planned gain stands in.
SECANT_STEP = 10e-3

# start offset read over the tank cycles just before the first REF edge
START_WINDOW = 5e-9

# VCTRL of a cycle, averaged over two tank cycles
VCTRL_AVERAGE = 2 / (N_DIV * F_REF)

PRESETS_FILE = HERE / "loop_presets.txt"

# Lock states that earlier runs ended on, by corner, step and supply resistance. The held runs
# start from one where its band is the one the search picks, which skips the settling run from
# rest, and start from rest where it is missing or does not close in within WARM_TRIES.
STATES_FILE = HERE / "lock_states.json"
WARM_TRIES = 3

# Tank state handed from a held run to the next. The quiet rail and the tail's reference are not
# handed on: each run takes them from its own operating point, as it takes the bias (see
# tank_nodes).
TANK_NETS = ("lp", "ln", "ckv", "dump")
TANK_BLOCKS = ("vco", "coil", "cp", "cpbuf")


@dataclasses.dataclass
class Deck:
    """What a run of the whole deck starts from and how it is driven."""
    code: int
    control: float
    stop: float
    step: float = LOOP_STEP
    first_edge: float = 2e-9
    hold: float | None = None
    tank: dict | None = None
    vctrl_ripple: float = 0.0
    supply: str | None = None
    supply_resistance: float = SUPPLY_RESISTANCE
    f_ref: float = F_REF


@dataclasses.dataclass
class HeldBand:
    """A band found by the search at another temperature, held at the corner's own: the
    reference, and the VCTRL and gain where the oscillator deck reaches it."""
    code: int
    f_ref: float
    control: float
    gain: float


@dataclasses.dataclass
class Held:
    """One held run: VCTRL's mean and the tank frequency over its last window, and its tank state."""
    hold: float
    control: float
    frequency: float
    drift: float
    tank: dict | None
    vctrl_ripple: float


# presets

def divider_presets(setting):
    """.ic lines for the transistor dividers' state, from the presets table."""
    levels = {"0": 0.0, "vdd": setting.vdd, "vddq": setting.vdd - 0.15}
    presets = []
    for row in PRESETS_FILE.read_text().splitlines():
        if not row.strip() or row.startswith("#"):
            continue
        block, node, level = row.split()
        if block not in BLOCKS or level not in levels:
            raise BenchError(f"bad preset row: {row}")
        if block not in setting.behavioural:
            presets.append((setting.net(node), level))

    inside = [node[5:] for node, _ in presets if node.startswith("xpll.")]
    missing = netlist.missing_nodes(setting.library(), "pll", inside)
    if missing:
        raise BenchError(f"no node xpll.{missing[0]} for its preset row")
    return "\n".join(f".ic v({node})={levels[level]:.3f}" for node, level in presets)


def tank_nodes(setting):
    """Nodes whose state a held run hands to the next run: the tank and its coil, the oscillator's
    internal nodes (varactor gates, their bias, band switches, tail), and the pump and its buffer,
    which follow VCTRL's ripple.

    The coil's series node is left out, because the inductor is a short in the operating point.
    The quiet rail and its regulator are left out too. The regulator's source gate rides on VDD
    and ripples by 11.5 mV at CK2 on 1 Ohm at slow, in step with the tank, so the instant that
    suits the tank caught it near the bottom of its ripple, and each held run of a chain started
    it about 10 mV lower, which only its microsecond filter takes back: the ripple run then
    followed the rail's recovery for over 1 us. Taken from each run's operating point, VDDQ moved
    by 0.2 mV over the whole ripple run at slow (doc/failures.md, ripple bench).

    IVCO and the tail's filtered gate (inside the oscillator's tail subcircuit, which this list
    does not reach) are left out for the same reason. IVCO ripples by about a millivolt with
    the dividers, and the gate's 0.22 us low-pass takes over a microsecond to forget a level
    handed on from any instant or window: about 0.8 MHz of tank a millivolt.
    """
    if {"vco", "coil"} & setting.behavioural:
        return []
    nodes = [f"xpll.{net}" for net in TANK_NETS]
    for block in TANK_BLOCKS:
        if block not in setting.behavioural:
            _, internal = netlist.block_nodes(setting.cells, block)
            nodes += [f"xpll.x{block}.{n}" for n in internal if (block, n) != ("coil", "mid")]
    return nodes


def tank_state(time, waves, nodes, window, control):
    """Every tank node, and VCTRL's ripple about its mean, at the last instant in the window
    where the coil's inductor voltage crosses zero rising, so the coil current is at its peak.

    There v(lp) equals the series node, so v(lp) - v(ln) across the series resistor gives the
    coil current in the next run's operating point. VCTRL ripples by tens of mV at twice the
    tank frequency, and a preset at its mean alone puts a 20 mV step on it.
    """
    if not nodes:
        return None, 0.0
    inductor = waves["v(xpll.lp)"] - waves["v(xpll.xcoil.mid)"]
    instants = measure.edges_between(measure.crossings(time, inductor, 0.0), *window)
    if instants.size == 0:
        raise BenchError("the tank does not swing in the held run")
    instant = instants[-1]
    tank = {node: float(np.interp(instant, time, waves[f"v({node})"])) for node in nodes}
    return tank, float(np.interp(instant, time, waves["v(vctrl)"])) - control


def tank_frequency(time, ckv, window):
    """Mean tank frequency over an even number of whole CKV cycles inside a window.

    The TSPC loads CKV differently on alternate cycles, so its periods alternate by up to
    7 ps at fast, and an odd count would bias a 5 ns window by 1.7 MHz.
    """
    edges = measure.edges_between(measure.crossings(time, ckv, mid_level(ckv)), *window)
    periods = (edges.size - 1) // 2 * 2
    return measure.frequency(edges, periods)


# decks

def loop_body(setting, deck):
    """The whole deck. Held, the PFD is off and a source holds VCTRL, for oscillator runs."""
    hi_lo = ["hi" if deck.code >> i & 1 else "lo" for i in range(4)]
    pfd_enable = "lo" if deck.hold is not None else "hi"
    supply = deck.supply or f"{setting.vdd}"
    # held through a resistor, so the node keeps its own ripple from the varactors
    hold = (f"Vhold hold 0 {deck.hold:.5f}\nRhold hold vctrl 5k") if deck.hold is not None else ""
    if deck.tank:
        tank = "\n".join(f".ic v({node})={value:.6f}" for node, value in deck.tank.items())
    else:
        tank = ".ic v(xpll.lp)=0.75 v(xpll.ln)=0.35"
    return f"""Vsupply vsupply 0 {supply}
Rsupply vsupply vdd {deck.supply_resistance}
Vbench vbench 0 {setting.vdd}
Vref refsrc 0 pwl({reference_pwl(deck.first_edge, deck.stop, deck.stop, setting.vdd,
                                  period=1 / deck.f_ref)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd 0 ref hi {pfd_enable} lo lo lo {' '.join(hi_lo)} clkout cnt fb ldet vctrl pll
Cload clkout 0 1p
Ccount cnt 0 5f
{hold}
.ic v(vctrl)={deck.control + deck.vctrl_ripple:.5f} v(xpll.xlpf.c1top)={deck.control:.5f}
{tank}
{divider_presets(setting)}
.tran {deck.step} {tran_stop(setting, deck)} 0 {deck.step}
"""


def tran_stop(setting, deck):
    """Stop time of a run. XSPICE blocks refuse the last step of about 1e-23 s that ngspice
    leaves where the stop is a whole number of steps, so behavioural runs go half a step on."""
    return deck.stop + deck.step / 2 if setting.behavioural else deck.stop


def device_count(setting, body):
    top = [line for line in body.splitlines() if line.startswith(("x", "X"))]
    return netlist.count_devices(setting.library(), top)


# held runs

def held_run(setting, name, deck):
    """Tank frequency, VCTRL's mean and drift over the last windows of a held run.

    The varactors ripple VCTRL at twice the tank frequency and shift its mean, so
    the mean is taken over the same window as the frequency.
    """
    nodes = tank_nodes(setting)
    extra = ["v(xpll.xcoil.mid)"] if nodes else []
    vectors = ["v(xpll.ckv)", "v(vctrl)"] + [f"v({n})" for n in nodes] + extra
    waves = setting.run(name, loop_body(setting, deck), vectors, deck.stop)
    time, ckv = waves["time"], waves["v(xpll.ckv)"]
    last = (deck.stop - HELD_WINDOW, deck.stop)
    before = (deck.stop - 2 * HELD_WINDOW, deck.stop - HELD_WINDOW)
    frequency = tank_frequency(time, ckv, last)
    drift = frequency - tank_frequency(time, ckv, before)
    control = measure.window_mean(time, waves["v(vctrl)"], last)
    tank, vctrl_ripple = tank_state(time, waves, nodes, last, control)
    return Held(deck.hold, control, frequency, drift, tank, vctrl_ripple)


def under_delivered(before, after, target, planned=GAIN_GUESS):
    """True where a step toward the target moved the tank less than half as far as the
    planned gain says, and the error kept its sign."""
    stepped = after.control - before.control
    if stepped == 0 or (before.frequency - target) * (after.frequency - target) <= 0:
        return False
    return (after.frequency - before.frequency) / stepped < planned / 2


def close_in(setting, code, start, step, name, supply_resistance, tries, f_ref=F_REF,
             planned=GAIN_GUESS):
    """Held runs at one step from a start point, closing in on the target frequency by secants."""
    target = N_DIV * f_ref
    points = []
    point, hold = start, start.hold
    for attempt in range(tries):
        deck = Deck(code, hold, HELD_RUN, step=step, hold=hold, tank=point.tank,
                    vctrl_ripple=point.vctrl_ripple, supply_resistance=supply_resistance,
                    f_ref=f_ref)
        point = held_run(setting, f"{name}_{attempt}", deck)
        points.append(point)
        if abs(point.frequency - target) < PRESET_TOLERANCE:
            break
        gain = planned
        if len(points) > 1 and abs(points[-1].control - points[-2].control) > SECANT_STEP:
            secant = ((points[-1].frequency - points[-2].frequency)
                      / (points[-1].control - points[-2].control))
            if not secant > 0:
                raise BenchError(f"the tank does not tune upwards in band {code}: {secant:.3e} Hz/V")
            gain = min(max(secant, planned / 2), 2 * planned)
        elif len(points) > 1 and under_delivered(points[-2], points[-1], target, planned):
            # At slow VDDQ crept by 1 to 2 mV from one chained run to the next while the runs
            # handed the quiet rail on (see tank_nodes), and the pushing took back most of a
            # small step, so the steps are doubled.
            gain = planned / 2
        hold = point.hold + (target - point.frequency) / gain
        if not HOLD_RANGE[0] < hold < HOLD_RANGE[1]:
            raise BenchError(f"band {code} needs VCTRL {hold:.3f} V for {target:.4e} Hz")
    else:
        raise BenchError(f"held runs stayed {(point.frequency - target) / 1e6:.3f} MHz off target")
    return point, len(points)


def state_key(setting, step, supply_resistance, held=None):
    """Name of a held-run search in the lock-states table: the corner's label, a digest of its
    header with the kit's path taken out, the step and the supply resistance, and for a band
    found elsewhere (held, a HeldBand) its reference and code."""
    lines = setting.header.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the corner's header has no label line")
    header = setting.header.replace(os.environ.get("PDK_ROOT", "/opt/pdk"), "$PDK_ROOT")
    digest = hashlib.sha256(header.encode()).hexdigest()[:12]
    key = f"{lines[0][1:].strip()} {digest} step {step:.4e} supply {supply_resistance:g}"
    return key + (f" held {held.f_ref / 1e6:g} MHz band {held.code}" if held else "")


def stored_state(key, nodes, states_file=STATES_FILE):
    """(band, Held) of the key from the lock-states table, or None where it has no usable row.

    A row whose tank nodes are not this netlist's is of an earlier oscillator and is not used.
    """
    if not states_file.exists():
        print(f"note: no {states_file.name}, so the held runs start from rest", file=sys.stderr)
        return None
    try:
        state = json.loads(states_file.read_text())["states"].get(key)
        if state is None:
            return None
        row = lock_states.row_of(state)
    except (ValueError, KeyError, TypeError, AttributeError, lock_states.StateError) as error:
        raise BenchError(f"{states_file.name} is not a lock-states table: {error!r}") from None
    tank = row["tank"] or None
    held = Held(row["hold"], row["control"], row["frequency"], 0.0, tank, row["vctrl_ripple"])
    band = row["band"]
    if sorted(tank or []) != sorted(nodes):
        print(f"note: the stored lock state of {key} has other tank nodes", file=sys.stderr)
        return None
    return band, held


def state_row(code, point):
    return {"band": code, "hold": round(point.hold, 6), "control": round(point.control, 6),
            "frequency": round(point.frequency, 1), "vctrl_ripple": round(point.vctrl_ripple, 6),
            "tank": point.tank or {}}


def lock_presets(setting, step, prefix, supply_resistance=SUPPLY_RESISTANCE, stored_start=True,
                 held=None, say=print):
    """Band, lock voltage and tank state from held runs of the whole deck at one step.

    The band comes from the oscillator deck's search. The held runs start from the stored lock
    state of the same corner and step where it is of that band, and otherwise from a run from rest
    at the loop's step, which settles the varactor gates and their bias first. Either way they
    close in on the target frequency at the bench's own step. held, a HeldBand, gives instead a
    band found elsewhere, the reference and where its held runs start.
    """
    f_ref = held.f_ref if held else F_REF
    if held:
        code, start, planned = held.code, held.control, held.gain
    else:
        code, _ = nearest_band(setting, N_DIV * F_REF, prefix=f"{prefix}_band")
        start, planned = HELD_CONTROL, GAIN_GUESS
    key = state_key(setting, step, supply_resistance, held)
    stored = stored_state(key, tank_nodes(setting)) if stored_start else None
    point = None
    if stored is not None and stored[0] == code:
        try:
            point, runs = close_in(setting, code, stored[1], step, f"{prefix}_stored",
                                   supply_resistance, WARM_TRIES, f_ref, planned)
        except BenchError as error:
            print(f"note: held runs from the stored lock state: {error}", file=sys.stderr)
    elif stored is not None:
        print(f"note: the stored lock state is of band {stored[0]}, the search picks {code}",
              file=sys.stderr)
    say(f"{prefix}_from_stored = {int(point is not None)}")
    if point is None:
        settle = held_run(setting, f"{prefix}_settle",
                          Deck(code, start, SETTLE_RUN, hold=start,
                               supply_resistance=supply_resistance, f_ref=f_ref))
        say(f"{prefix}_settle_drift_mhz = {settle.drift / 1e6:.3f}")
        point, runs = close_in(setting, code, settle, step, prefix, supply_resistance, HELD_TRIES,
                               f_ref, planned)

    target = N_DIV * f_ref
    say(f"{prefix}_held_runs = {runs}")
    say(f"{prefix}_offset_mhz = {(point.frequency - target) / 1e6:.3f}")
    say(f"{prefix}_drift_mhz = {point.drift / 1e6:.3f}")
    state = {"key": key} | state_row(code, point)
    (setting.folder / f"{prefix}_state.json").write_text(json.dumps(state, indent=1) + "\n")
    return code, point


def presets_only():
    """True where a run is to stop after its presets, for bench/lock_states.py."""
    return os.environ.get("VQC_PRESETS_ONLY") == "1"


# loop runs

LOOP_VECTORS = ["v(xpll.xpfd.refck)", "v(xpll.xpfd.fbck)", "v(ref)", "v(fb)", "v(clkout)",
                "i(vsupply)", "v(vctrl)", "v(xpll.ckv)"]
ALIGN_VECTORS = ["v(xpll.xpfd.refck)", "v(xpll.xpfd.fbck)"]
# the settling run's chain has digital nets inside
SETTLING_VECTORS = ["v(xpll.xpfd.refck)", "v(xpll.xpfd.fbck)", "v(ref)", "v(fb)", "v(vctrl)"]


def loop_edges(waves, vdd):
    """Rising edges of every clock that the run saved."""
    time = waves["time"]
    return {name: measure.crossings(time, waves[vector], vdd / 2)
            for name, vector in (("refck", "v(xpll.xpfd.refck)"), ("fbck", "v(xpll.xpfd.fbck)"),
                                 ("ref", "v(ref)"), ("fb", "v(fb)"), ("clkout", "v(clkout)"))
            if vector in waves}


def aligned_first_edge(setting, deck, phase_error, name):
    """REF source's first edge that puts REF at the pins phase_error ahead of the first FB edge.

    The alignment run's REF comes after that FB edge, so no pump pulse moves it.
    """
    guess = 20e-9
    probe = dataclasses.replace(deck, first_edge=guess, stop=24e-9)
    waves = setting.run(name, loop_body(setting, probe), ALIGN_VECTORS, probe.stop)
    edges = loop_edges(waves, setting.vdd)
    if edges["refck"].size == 0 or edges["fbck"].size == 0:
        raise BenchError("no REF or FB edge at the pins in the alignment run")
    if edges["fbck"][0] >= edges["refck"][0]:
        raise BenchError("the first FB edge comes after the alignment run's REF edge")
    first_edge = guess + (edges["fbck"][0] - phase_error) - edges["refck"][0]
    if first_edge < 1e-9:
        raise BenchError(f"the first FB edge at {edges['fbck'][0]:.3e} s leaves no room for REF")
    return first_edge


def start_offset(waves, edges, held):
    """Tank frequency over the cycles just before the first REF edge at the pins, less the held run's."""
    first = edges["refck"][0]
    window = (max(first - START_WINDOW, 1e-9), first)
    return tank_frequency(waves["time"], waves["v(xpll.ckv)"], window) - held.frequency


def whole_deck_run(setting, deck, phase_error, name, vectors, held, prefix="", say=print,
                   align=None):
    """The whole deck with REF placed phase_error ahead of the first FB edge at the pins, its
    device count and the tank's start offset printed under prefix. align, a deck, stands in for
    the run's own in the alignment run. Returns the waveforms and their edges."""
    deck.first_edge = aligned_first_edge(setting, align or deck, phase_error, f"{name}_align")
    body = loop_body(setting, deck)
    say(f"{prefix}devices = {device_count(setting, body)}")
    waves = setting.run(name, body, vectors, deck.stop)
    edges = loop_edges(waves, setting.vdd)
    say(f"{prefix}start_offset_mhz = {start_offset(waves, edges, held) / 1e6:.3f}")
    return waves, edges


def check_first_gap(edges, expected, prefix="", say=print):
    """Print the REF-to-FB gap at the pins on the first REF edge, and fail where it is more than
    PHASE_ERROR_TOLERANCE from what the run was aligned to."""
    first_gap = measure.edge_gaps(edges["refck"][:1], edges["fbck"])[0]
    say(f"{prefix}first_gap_ps = {first_gap * 1e12:.2f}")
    if abs(first_gap - expected) > PHASE_ERROR_TOLERANCE:
        raise BenchError(f"first gap {first_gap * 1e12:.1f} ps, not {expected * 1e12:.0f} ps")


def cycle_arrays(waves, edges):
    """REF edge at the pins, REF-to-FB error and VCTRL just before each REF edge.

    VCTRL carries tens of mV of ripple at twice the tank frequency, whose phase at the REF
    edge moves as the loop settles, so it is averaged over the two tank cycles before the edge.
    """
    reference = edges["refck"]
    error = measure.edge_gaps(reference, edges["fbck"])
    time, vctrl = waves["time"], waves["v(vctrl)"]
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (vctrl[1:] + vctrl[:-1]) / 2)])
    end = reference - 50e-12
    start = end - VCTRL_AVERAGE
    if start[0] < time[0]:
        raise BenchError("the first REF edge comes before VCTRL can be averaged")
    mean = (np.interp(end, time, area) - np.interp(start, time, area)) / VCTRL_AVERAGE
    return {"ref_time": reference, "error": error, "vctrl": mean}


def model_error(cycles, parameters, band):
    """model_error_pct of the run's cycles against the loop model's replay of the same start.

    parameters is the model's LoopParameters for this corner. The replay starts at the model's
    own lock voltage for the band, as the run starts at the whole deck's. The model's band table
    comes from the oscillator deck, whose lock voltage lies about 25 mV from the whole deck's, so
    a replay from the run's VCTRL would compare a 4 MHz frequency error instead of the settling.
    """
    if not isinstance(parameters, loop.LoopParameters):
        raise BenchError("the replay needs the model's LoopParameters")
    run = {key: np.asarray(value, dtype=float) for key, value in cycles.items()}
    try:
        vctrl = parameters.lock_voltage(band, N_DIV * F_REF)
        replayed = loop.replay(parameters, F_REF, band, vctrl, vctrl, PHASE_ERROR,
                               len(run["ref_time"]))
        return float(agreement.model_error_pct(run, replayed))
    except loop.ModelError as error:
        raise BenchError(f"model replay: {error}") from None


def run(setting, args):
    # the model's fit runs beside the locked run, for the settling run and its replay
    if setting.behavioural:
        print("behavioural blocks: the model's fit needs transistor blocks, so model_error_pct "
              "is not measured", file=sys.stderr)
    if setting.behavioural or presets_only():
        run_loop(setting, None)
        if presets_only() and not setting.behavioural and holds_cold_band(setting):
            for line in run_held(setting):
                print(line)
        return
    cold = holds_cold_band(setting)
    beside = concurrent.futures.ThreadPoolExecutor(2 if cold else 1)
    fitted = beside.submit(coldstart_bench.fit_corner, setting, detector=False)
    held = beside.submit(run_held, setting) if cold else None
    try:
        code = run_locked(setting)
        run_settling(setting, fitted.result(), code)
        if held is not None:
            for line in held.result():
                print(line)
    finally:
        beside.shutdown(cancel_futures=True)


def run_locked(setting):
    """The whole transistor deck from its presets with REF and FB in step at the flops' pins:
    the lock window, count and power. Returns the band."""
    code, held = lock_presets(setting, LOOP_STEP, "preset")
    print(f"band = {code}")
    print(f"preset_vctrl_v = {held.control:.4f}")
    deck = Deck(code, held.control, LOCKED_RUN, tank=held.tank, vctrl_ripple=held.vctrl_ripple)
    waves, edges = whole_deck_run(setting, deck, 0.0, "locked", LOOP_VECTORS, held)
    check_first_gap(edges, 0.0, "locked_")
    lock_figures(waves, edges, deck, setting.vdd, "", print)
    return code


def run_settling(setting, params, code):
    """The settling from the phase error with the oscillator and dividers behavioural, started
    at the model's lock voltage for the band as the replay is: the figures named settling_ and
    model_error_pct."""
    vctrl = params.lock_voltage(code, N_DIV * F_REF)
    _, _, c2_drawn = model_bench.filter_values(setting)
    chain = settling_chain(params, code, params.c2 - c2_drawn)
    settling = setting.with_behavioural(SETTLING_BLOCKS, chain)
    print(f"settling_vctrl_v = {vctrl:.4f}")
    deck = Deck(code, vctrl, LOOP_RUN, step=SETTLING_STEP)
    deck.first_edge = aligned_first_edge(settling, deck, PHASE_ERROR, "settling_align")
    waves = settling.run("settling", loop_body(settling, deck), SETTLING_VECTORS, deck.stop)
    edges = loop_edges(waves, setting.vdd)
    check_first_gap(edges, PHASE_ERROR, "settling_")
    cycles = cycle_arrays(waves, edges)
    save_cycles(setting, "cycles.txt", cycles, code, vctrl,
                "settling run, oscillator and dividers behavioural")
    window, _, _ = measure.lock_window(edges["refck"], deck.stop, LOCK_CYCLES)
    print(f"settling_lock_error_ps = {measure.largest_gap(window, edges['fbck']) * 1e12:.2f}")
    print(f"model_error_pct = {model_error(cycles, params, code):.2f}")


def settling_chain(params, code, cvar):
    """The behavioural oscillator and dividers of the settling run, the oscillator tuned as the
    model's fit of one band, in GHz, for any code on its band pins, and loading VCTRL with the
    varactors' capacitance cvar."""
    text = CHAIN_FILE.read_text()
    if sorted(netlist.subckts(text)) != sorted(SETTLING_BLOCKS):
        raise BenchError(f"{CHAIN_FILE.name} holds {sorted(netlist.subckts(text))}")
    if not 0 < cvar < 10e-12:
        raise BenchError(f"the varactors' capacitance on VCTRL, {cvar:.3e} F, is not a fit")

    ghz = [params.frequency(code, v) / 1e9 for v in FITTED_CONTROLS]
    pairs = [f"{v:.3f},{f:.6f}" for v, f in zip(FITTED_CONTROLS, ghz)]
    rows = [", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    table = "Bcontrol control VSS V = pwl(v(VCTRL),\n+ " + ",\n+ ".join(rows) + ")"
    lines = text.splitlines()
    for start, line in (("Bcontrol ", table), ("Cvar ", f"Cvar VCTRL VSS {cvar:.4e}")):
        found = [i for i, old in enumerate(lines) if old.startswith(start)]
        if len(found) != 1:
            raise BenchError(f"the behavioural oscillator has no single {start.strip()} line")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def save_cycles(setting, name, cycles, code, vctrl, run_name):
    np.savetxt(setting.folder / name,
               np.column_stack([cycles["ref_time"], cycles["error"], cycles["vctrl"]]),
               header=f"band {code} vctrl_v {vctrl:.5f} c1_v {vctrl:.5f} "
                      f"phase_error_s {PHASE_ERROR:.3e} {run_name}\nref_time_s error_s vctrl_v")


def lock_figures(waves, edges, deck, vdd, name, say):
    """Lock error, drift, port error, count and power over the last LOCK_CYCLES of a run."""
    window, start, end = measure.lock_window(edges["refck"], deck.stop, LOCK_CYCLES)
    say(f"{name}lock_error_ps = {measure.largest_gap(window, edges['fbck']) * 1e12:.2f}")
    say(f"{name}lock_drift_ps = {measure.gap_drift(window, edges['fbck']) * 1e12:.2f}")
    ports = measure.edges_between(edges["ref"], start - 0.5 / deck.f_ref, end - 0.5 / deck.f_ref)
    say(f"{name}port_error_ps = {measure.largest_gap(ports, edges['fb']) * 1e12:.2f}")
    say(f"{name}count_error = {measure.count_error(edges['clkout'], start, end, 6 * LOCK_CYCLES)}")
    current = -measure.window_mean(waves["time"], waves["i(vsupply)"], (start, end))
    say(f"{name}power_mw = {vdd * current * 1e3:.3f}")


def holds_cold_band(setting):
    """True at the cold end of the range, where a band held from the hot end needs the lowest
    VCTRL, so the held-band run goes beside the loop run."""
    return held_band.header_temperature(setting.header) == min(held_band.ENDS)


def run_held(setting):
    """The held-band loop run, its figures named held_ and returned as lines, because it runs in
    a thread beside the loop run's own printing."""
    lines = []
    band = held_band_at_other_end(setting, say=lines.append)
    run_loop(setting, None, band, name="held_", say=lines.append)
    return lines


def held_band_at_other_end(setting, f_ref=HELD_REFERENCE, say=print):
    """The band that the search finds for f_ref at the temperature end farther from the corner's,
    and where the oscillator deck at the corner's own temperature reaches it."""
    here = held_band.header_temperature(setting.header)
    search = max(held_band.ENDS, key=lambda end: (abs(end - here), end))
    code, _ = nearest_band(held_band.at_temperature(setting, search), N_DIV * f_ref,
                           prefix=f"held_{held_band.end_tag(search)}_band")
    target = N_DIV * f_ref
    controls = held_band.grid(HELD_CONTROL, colder=here < search)
    freqs, _, _ = held_band.held_curve(setting, "held_curve", code, controls)
    control, gain = held_band.resting_point(controls, freqs, target)
    say(f"held_search_temp_c = {search:g}")
    say(f"held_reference_mhz = {f_ref / 1e6:g}")
    say(f"held_oscillator_vctrl_v = {control:.4f}")
    say(f"held_oscillator_gain_mhz_v = {gain / 1e6:.2f}")
    return HeldBand(code, f_ref, control, gain)


def run_loop(setting, fitted, band=None, name="", say=print):
    # band from the oscillator deck, lock voltage and tank state from the whole deck held
    # at the loop's own step, so the quiet rail carries the whole divider chain as in lock
    f_ref = band.f_ref if band else F_REF
    code, held = lock_presets(setting, LOOP_STEP, f"{name}preset", held=band, say=say)
    say(f"{name}band = {code}")
    say(f"{name}preset_vctrl_v = {held.control:.4f}")
    if presets_only():
        return

    deck = Deck(code, held.control, LOOP_RUN, tank=held.tank,
                vctrl_ripple=held.vctrl_ripple, f_ref=f_ref)
    waves, edges = whole_deck_run(setting, deck, PHASE_ERROR, f"{name}loop", LOOP_VECTORS, held,
                                  name, say)
    check_first_gap(edges, PHASE_ERROR, name, say)

    cycles = cycle_arrays(waves, edges)
    save_cycles(setting, f"{name}cycles.txt", cycles, code, held.control, "whole deck")
    lock_figures(waves, edges, deck, setting.vdd, name, say)
    if fitted is not None:
        say(f"{name}model_error_pct = {model_error(cycles, fitted.result(), code):.2f}")
