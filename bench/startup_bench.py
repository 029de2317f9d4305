"""startup mode: quiet rail, tank amplitude and count from EN rising with every block at rest."""
import numpy as np

import measure
import oscillator_measure
import run_block
from common import LOOP_STEP, BenchError, mid_level
from stress_bench import divider_line

CELLS = ["bias", "vreg", "coil", "vco", "tspc", "clkout", "div6"]
PARENTS = []

EN_AT = 10e-9
EN_EDGE = 100e-12
# the search's first trial band, with VCTRL where the hold will take it
BAND = 8

# the whole deck from rest, for the quiet rail's load at rest and the tank's start from rest,
# which the windows (started with the tank kicked) do not show
REST_RUN = 800e-9
REST_STARTED = 0.1
# The deck is so symmetric that LP and LN part by only 2e-8 V in 400 ns at typ, where a real tank
# starts from its own noise. A 0.1 fC kick into LP every 10 ns stands in for that noise: it
# seeds the tank whenever its gain has come up, about 1e-4 of the running tank's charge swing.
REST_SEED = "Iseed 0 lp pulse(0 1u 0 20p 20p 80p 10n)\n"
# the tank's growth needs no frequency accuracy, so 25 steps a cycle
REST_STEP = 2 * LOOP_STEP

# bias and quiet rail alone, from rest until settled
RAILS_STOP = 40e-6
RAILS_STEP = 5e-9
SETTLED = 1e-3

# whole-deck windows started from the rails at an instant, the tank kicked
WINDOW = 25e-9
READ = 8e-9

VDDQ_TOLERANCE = 0.01
AMPLITUDE_TOLERANCE = 0.02
COUNT_TOLERANCE = 1 / 384
CNT_RATIO = 8
DIVISION_TOLERANCE = 0.05

# instants judged: the last time the VDDQ error exceeds each of these shares of its final value
ERROR_GRID = np.geomspace(0.3, 2e-4, 16)


# raw file

def read_ascii_raw(path):
    """Every vector of an ASCII raw file of one real transient, by name."""
    text = path.read_text()
    try:
        head, values = text.split("Values:\n", 1)
        variables = head.split("Variables:\n", 1)[1].strip().splitlines()
        names = [line.split("\t")[2] for line in variables]
        numbers = values.split()
        table = np.array(numbers, dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    except (IndexError, ValueError) as error:
        raise BenchError(f"unreadable raw file {path}: {error}") from None
    return {name: table[:, k] for k, name in enumerate(names)}


# measures

def last_outside(time, value, final, tolerance):
    """First instant after which value stays within tolerance of final, by interpolation."""
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    k = outside[-1]
    if k + 1 >= time.size:
        raise BenchError("the waveform is still outside its tolerance at its end")
    # crossing of the tolerance band between the last sample outside and the next one
    error = np.abs(value - final) - tolerance
    share = error[k] / (error[k] - error[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]))


def envelope(time, wave, period=1e-9):
    """Half the peak-to-peak of wave in each period-long slice, at the slices' ends."""
    ends = np.arange(time[0] + period, time[-1] + period / 2, period)
    levels = []
    for end in ends:
        inside = (time > end - period) & (time <= end)
        levels.append(0.5 * (wave[inside].max() - wave[inside].min()) if inside.any() else 0.0)
    return ends, np.array(levels)


# decks

def enable_source(vdd):
    return f"pwl(0 0 {EN_AT:.6e} 0 {EN_AT + EN_EDGE:.6e} {vdd})"


def whole_lines(setting, enable):
    vdd = setting.vdd
    bits = "\n".join(f"Vb{i} b{i} 0 {vdd if BAND >> i & 1 else 0}" for i in range(4))
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {enable}
{bits}
Vctrl vctrl 0 {vdd / 2}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Xvreg vdd 0 ireg vddq vreg
* ammeter of the quiet rail's load
Vload vddq vddql 0
Xcoil lp ln 0 coil
Xvco vdd vddql 0 lp ln vctrl b0 b1 b2 b3 ivco ckv vco
Xtspc vddql 0 ckv ck2 tspc
Xclkout vdd vddql 0 ck2 out qb clkout
Cout out 0 1p
{divider_line(setting, held=False)}
Ccount cnt 0 5f
Cfb fb 0 5f
"""


# the tail's drain held near its running level (0.92 V at typ) while the tank is left out
TAIL_DROP = 0.28
# the tank counts as started when the tail draws this share of its final current
TAIL_SHARE = 0.5


def rails_lines(setting, loads):
    """Bias, quiet rail and the oscillator's tail with its filtered gate. Resistors stand in for
    the oscillator and dividers on VDDQ: their leakage at rest, and their load once running from
    the instant the tank starts."""
    vdd = setting.vdd
    rest, running, running_at = loads
    lines = f"""Vdd vdd 0 {vdd}
Ven en 0 {enable_source(vdd)}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Xtail vdd 0 ivco tail vcotail
Vtail tail 0 {vdd - TAIL_DROP}
Xvreg vdd 0 ireg vddq vreg
Rstandin_rest vddq 0 {rest:.4g}
"""
    if running is not None:
        lines += f"""Rstandin vddq standin {running:.4g}
Vstandin_gate standin_gate 0 pwl(0 0 {running_at:.6e} 0 {running_at + 1e-9:.6e} {vdd})
Xstandin standin standin_gate 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
"""
    return lines


def raw_deck(name, body):
    return f"""* voltquietclock {name}
.include header.spice
.include cells.spice
.include {run_block.STDCELLS}
.options method=trap
{body}
.control
set filetype=ascii
run
write {name}.raw
.endc
.end
"""


def run_raw(setting, name, body, stop):
    (setting.folder / name / f"{name}.raw").unlink(missing_ok=True)
    folder, _ = setting.simulate(name, raw_deck(name, body))
    waves = read_ascii_raw(folder / f"{name}.raw")
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
    return waves


def rising(waves, node, start):
    wave = waves[node]
    return measure.edges_between(measure.crossings(waves["time"], wave, mid_level(wave)),
                                 start, waves["time"][-1])


# runs

def from_rest(setting):
    """The whole deck from rest: the quiet rail's load at rest, before EN, and the tank's
    amplitude at the run's end, which must show that it starts."""
    # At slow and -40 C the operating point of the chain at rest ends in NaN in the bias's
    # folded branch without a shunt on every node, and at slow and 125 C it found no operating
    # point with the widened divider at 1e12 Ohm. 1e10 Ohm leaks 0.1 nA a node, against the
    # 2 uA that charges the quiet rail's start-up timer.
    # With the tail's low-pass no shunt and gmin alone served every corner: slow failed at 1e10
    # Ohm with gmin at 1e-11, and slow at -40 C at 1e9. A nodeset of IVCO at VDD, where it rests
    # with the bias off, and gmin at 1e-11 converge every corner.
    body = whole_lines(setting, enable_source(setting.vdd)) + REST_SEED + \
        f".nodeset v(ivco)={setting.vdd}\n.options rshunt=1e10 gmin=1e-11\n" + \
        f".tran {REST_STEP} {REST_RUN} 0 {REST_STEP}\n"
    vectors = ["v(lp)", "v(ln)", "v(vddq)", "i(vload)"]
    waves = setting.run("rest", body, vectors, REST_RUN)
    time = waves["time"]
    ends, level = envelope(time, waves["v(lp)"] - waves["v(ln)"])
    final = level[-3:].mean()
    if final < REST_STARTED:
        raise BenchError(f"the tank did not start from rest ({final:.3f} V at {REST_RUN * 1e9:.0f} ns)")
    print(f"rest_tank_half_us = {(ends[np.argmax(level >= final / 2)] - EN_AT) * 1e6:.4f}")
    before = (EN_AT / 2, EN_AT)
    current = measure.window_mean(time, waves["i(vload)"], before)
    vddq = measure.window_mean(time, waves["v(vddq)"], before)
    if current <= 0:
        raise BenchError(f"the oscillator and dividers at rest draw {current * 1e9:.3f} nA from VDDQ")
    return {"rest_load": vddq / current, "amplitude": final}


def tail_start(waves):
    """The instant the tail first draws TAIL_SHARE of its current at the rails run's end.

    The tail's gate follows IVCO through a 0.22 us low-pass, so the tank starts well after the
    bias. The windows read its growth from the rails' state. This instant bounds them below and
    switches the running load onto the quiet rail.
    """
    time, current = waves["time"], waves["i(vtail)"]
    final = float(current[-1])
    if not final > 0:
        raise BenchError(f"the tail draws {final * 1e3:.3f} mA at the rails run's end")
    level = TAIL_SHARE * final
    if current[0] >= level:
        raise BenchError("the tail draws its current before EN")
    try:
        return float(measure.crossings(time, current, level)[0])
    except measure.MeasureError as error:
        raise BenchError(f"the tail current in the rails run: {error}") from None


def rails(setting, name, loads):
    body = rails_lines(setting, loads) + f".tran {RAILS_STEP} {RAILS_STOP} 0 {RAILS_STEP}\n"
    waves = run_raw(setting, name, body, RAILS_STOP)
    time, vddq = waves["time"], waves["v(vddq)"]
    tail = vddq[time > RAILS_STOP - 5e-6]
    if tail.max() - tail.min() > SETTLED * vddq[-1]:
        raise BenchError(f"VDDQ still moves {(tail.max() - tail.min()) * 1e3:.2f} mV "
                         f"over the last 5 us of {RAILS_STOP * 1e6:.0f} us")
    return waves


def preset(waves, instant):
    """.ic of every node of the bias and quiet rail at an instant of the rails run."""
    kept = []
    for name, wave in waves.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node.startswith(("xbias.", "xvreg.")) or node in ("vddq", "ireg", "ivco", "ipump", "iamp",
                                                            "vmid", "vlo", "vhi"):
            kept.append(f"v({node})={np.interp(instant, waves['time'], wave):.6f}")
        elif node.startswith("xtail."):
            kept.append(f"v(xvco.{node})={np.interp(instant, waves['time'], wave):.6f}")
    lines = [" ".join(kept[k:k + 6]) for k in range(0, len(kept), 6)]
    return "\n".join(".ic " + line for line in lines)


def window(setting, waves, instant, name, length=WINDOW):
    """The whole deck for length from the rails' state at instant, EN high, the tank kicked."""
    body = whole_lines(setting, f"dc {setting.vdd}") + preset(waves, instant) + f"""
.ic v(lp)=0.75 v(ln)=0.35
.tran {LOOP_STEP} {length} 0 {LOOP_STEP}
"""
    result = setting.run(name, body, ["v(lp)", "v(ln)", "v(ckv)", "v(cnt)", "v(vddq)", "i(vload)"], length)
    start = length - READ
    inside = result["time"] >= start
    differential = result["v(lp)"] - result["v(ln)"]
    tank = rising(result, "v(ckv)", start)
    # CNT is read over twice as long, for enough of its edges
    cnt_start = length - 2 * READ
    cnt = rising(result, "v(cnt)", cnt_start)
    figures = {"amplitude": 0.5 * (differential[inside].max() - differential[inside].min()),
               "vddq": measure.window_mean(result["time"], result["v(vddq)"], (start, length)),
               "current": measure.window_mean(result["time"], result["i(vload)"], (start, length)),
               "frequency": None}
    # a window whose tank or CNT has not covered the read counts nothing
    try:
        figures["frequency"] = oscillator_measure.window_frequency(tank, start, length)
        figures["ratio"] = (oscillator_measure.window_frequency(rising(result, "v(ckv)", cnt_start),
                                                                cnt_start, length)
                            / oscillator_measure.window_frequency(cnt, cnt_start, length))
    except measure.MeasureError:
        figures["frequency"] = None
    return figures


def run(setting, args):
    rest = from_rest(setting)
    print(f"rest_amplitude_v = {rest['amplitude']:.4f}")

    # The running load comes from a window on the rails of a first pass without it.
    first_pass = rails(setting, "rails_first", (rest["rest_load"], None, None))
    started = tail_start(first_pass)
    print(f"tail_half_us = {(started - EN_AT) * 1e6:.4f}")
    running = window(setting, first_pass, RAILS_STOP - WINDOW, "load")
    if running["frequency"] is None or abs(running["ratio"] - CNT_RATIO) > DIVISION_TOLERANCE:
        raise BenchError("the load window's tank and dividers are not running, so their load is unknown")
    if running["current"] <= 0:
        raise BenchError(f"the running oscillator and dividers draw {running['current'] * 1e3:.3f} mA")
    print(f"vddq_load_ma = {running['current'] * 1e3:.3f}")
    waves = rails(setting, "rails", (rest["rest_load"], running["vddq"] / running["current"],
                                     started))
    time = waves["time"]
    vddq = waves["v(vddq)"]
    final_vddq = float(vddq[-1])
    vddq_ready = last_outside(time, vddq, final_vddq, VDDQ_TOLERANCE * final_vddq)
    print(f"vddq_final_v = {final_vddq:.4f}")
    print(f"vddq_95_us = {(last_outside(time, vddq, final_vddq, 0.05 * final_vddq) - EN_AT) * 1e6:.3f}")
    print(f"vddq_ready_us = {(vddq_ready - EN_AT) * 1e6:.3f}")

    final = window(setting, waves, RAILS_STOP - WINDOW, "final")
    if final["frequency"] is None or abs(final["ratio"] - CNT_RATIO) > DIVISION_TOLERANCE:
        raise BenchError(f"with settled rails CNT is not the tank over {CNT_RATIO}")
    print(f"f_final_ghz = {final['frequency'] / 1e9:.5f}")
    print(f"amplitude_final_v = {final['amplitude']:.4f}")

    # Instants judged: the last time the VDDQ error exceeds each share of the grid, so that
    # after each the rail only comes closer to its final value.
    error = np.abs(vddq - final_vddq)
    instants = sorted({last_outside(time, vddq, final_vddq, share * final_vddq)
                       for share in ERROR_GRID if share * final_vddq < error.max()})
    instants = [t for t in instants if t >= EN_AT + WINDOW]
    judged = {}

    def judge(k):
        if k not in judged:
            judged[k] = window(setting, waves, instants[k] - WINDOW, f"window_{k:02d}")
        return judged[k]

    def counts(k):
        figures = judge(k)
        return (figures["frequency"] is not None
                and abs(figures["ratio"] - CNT_RATIO) <= DIVISION_TOLERANCE
                and abs(figures["frequency"] - final["frequency"]) <= COUNT_TOLERANCE * final["frequency"])

    def settled(k):
        return abs(judge(k)["amplitude"] - final["amplitude"]) <= AMPLITUDE_TOLERANCE * final["amplitude"]

    def first(predicate):
        low, high = -1, len(instants)
        # the settled end of the rails run always passes
        while high - low > 1:
            middle = (low + high) // 2
            if predicate(middle):
                high = middle
            else:
                low = middle
        return RAILS_STOP if high == len(instants) else instants[high]

    count_ready = max(first(counts), started)
    tank_ready = max(first(settled), started)
    for k in sorted(judged):
        figures = judged[k]
        frequency = "none" if figures["frequency"] is None else f"{figures['frequency'] / 1e9:.5f} GHz"
        print(f"# window at {(instants[k] - EN_AT) * 1e6:.3f} us: {frequency}, "
              f"amplitude {figures['amplitude']:.4f} V, VDDQ {figures['vddq']:.4f} V "
              f"(rails run {np.interp(instants[k], time, vddq):.4f} V)")
    # how closely the stand-in loads give the rail that the whole deck sees
    offsets = [abs(judged[k]["vddq"] - np.interp(instants[k], time, vddq)) for k in judged]
    offsets.append(abs(final["vddq"] - final_vddq))
    print(f"standin_vddq_error_mv = {max(offsets) * 1e3:.2f}")
    print(f"windows = {len(judged) + 2}")
    print(f"tank_ready_us = {(tank_ready - EN_AT) * 1e6:.3f}")
    print(f"count_ready_us = {(count_ready - EN_AT) * 1e6:.3f}")
    ready = max(vddq_ready, tank_ready, count_ready)
    print(f"ready_us = {(ready - EN_AT) * 1e6:.3f}")
