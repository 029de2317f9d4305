"""stress mode: the kit's safe-operating check over the oscillator, divider chain and pump."""
import collections
import re

import measure
import pump_bench
import run_block
import vco_bench
from common import LOOP_STEP, T_REF, BenchError, mid_level

CELLS = ["bias", "vreg", "coil", "vco", "tspc", "clkout", "div6", "pfd", "cp", "cpbuf", "lpf"]
PARENTS = []

# every switch off with the tank's largest swing, and every switch on with its smallest
CODES = (0, 15)
CONTROLS = (0.40, 0.80)

# oscillator runs: the check is read once the tank has settled from its kick
SETTLE = 20e-9
OSCILLATOR_STOP = 35e-9

# The divider is held from rest, as in the band search, and released well before the window.
# HOLD low never refreshes the node between the PMOS pair of its release latch, so with HOLD
# low from rest that node kept whatever charge the operating point left, and at skew_sf one
# start swung it down to -0.42 V.
RELEASE = 5e-9
RELEASE_EDGE = 50e-12

# pump runs: REF and FB in phase, then each ahead by half a nanosecond
PUMP_OFFSETS = (0.0, 0.5e-9, -0.5e-9, 0.0)
PUMP_MARK = 1.5e-9

# The sentinel is a bench device outside the IP, driven past the kit's gate-bulk limit over the
# last 50 ps of each window. Its lines prove the check was on, so a run with SWSOA at its
# default of 0 cannot read as free of stress.
SENTINEL = "xsentinel"
SENTINEL_GATE = 1.7
SENTINEL_RAMP = 50e-12

MARK = "STRESS_WINDOW_OPENS"
END = "STRESS_WINDOW_ENDS"

LINE = re.compile(r"^OSDI\(debug\) n\.(?P<instance>\S+)\.n[\w]+: PSP103VA: "
                  r"(?P<quantity>V[gdsb]{2})=(?P<value>\S+) has exceeded "
                  r"(?P<limit_name>V[gdsb]{2})_max=(?P<limit>\S+)$")


class StressReport:
    """Exceedances read from one log: worst value of each device and limit, and the line count."""

    def __init__(self):
        self.worst = {}
        self.lines = 0
        self.sentinel = 0

    @property
    def exceedances(self):
        return len(self.worst)


def read_exceedances(log, sentinel=SENTINEL):
    """Exceedances that the kit printed between the window's two marks of an ngspice log.

    Fails when a mark is missing, when a line of the check cannot be read, or when the
    sentinel printed nothing, because then the check was off.
    """
    if log.count(MARK) != 1 or log.count(END) != 1:
        raise BenchError(f"the log holds {log.count(MARK)} window marks and {log.count(END)} end marks, not one each")
    window = log.split(MARK, 1)[1].split(END, 1)[0]
    report = StressReport()
    worst = collections.defaultdict(float)
    for line in window.splitlines():
        if "exceeded" not in line and "_max=" not in line:
            continue
        found = LINE.match(line.strip())
        if not found or found["quantity"] != found["limit_name"]:
            raise BenchError(f"unreadable line of the safe-operating check: {line.strip()!r}")
        try:
            value, limit = abs(float(found["value"])), float(found["limit"])
        except ValueError:
            raise BenchError(f"unreadable value in {line.strip()!r}") from None
        if value <= limit:
            raise BenchError(f"a line of the check reads inside its limit: {line.strip()!r}")
        instance = found["instance"].lower()
        if instance == sentinel:
            report.sentinel += 1
            continue
        report.lines += 1
        key = (instance, found["quantity"])
        worst[key] = max(worst[key], value)
    if report.sentinel == 0:
        raise BenchError("the sentinel device printed no exceedance, so the safe-operating check was off")
    report.worst = dict(worst)
    return report


def merge(reports):
    total = StressReport()
    for report in reports:
        total.lines += report.lines
        total.sentinel += report.sentinel
        for key, value in report.worst.items():
            total.worst[key] = max(total.worst.get(key, 0.0), value)
    return total


# decks

def sentinel_lines(stop):
    start = stop - 2 * SENTINEL_RAMP
    return f"""Vsentinel_gate sentinel_gate 0 pwl(0 0 {start:.6e} 0 {start + SENTINEL_RAMP:.6e} {SENTINEL_GATE})
Vsentinel_mid sentinel_mid 0 {SENTINEL_GATE / 2}
Xsentinel sentinel_mid sentinel_gate sentinel_mid 0 sg13_lv_nmos w=0.5u l=0.13u
"""


def stress_deck(name, body, mark_at, stop, probes):
    """A transient with SWSOA on, its window marked in the log from mark_at to the end."""
    saved = " ".join(probes)
    return f"""* voltquietclock {name}
.include header.spice
.param SWSOA=1
.include cells.spice
.include {run_block.STDCELLS}
.options method=trap
* 1 TOhm from every node: at ss and -40 C, or with bcs passives, no operating point converges
* without it, and ngspice's fallback, a transient from rest, did not finish in an hour
.options rshunt=1e12
{body}
{sentinel_lines(stop)}
.save {saved}
.control
set wr_singlescale
set wr_vecnames=false
stop when time > {mark_at:.6e}
run
echo {MARK}
delete all
resume
echo {END}
wrdata waves.txt {saved}
.endc
.end
"""


def run_stress(setting, name, body, mark_at, stop, probes):
    (setting.folder / name / "waves.txt").unlink(missing_ok=True)
    folder, log = setting.simulate(name, stress_deck(name, body, mark_at, stop, probes))
    waves = measure.read_wrdata(folder / "waves.txt", list(probes))
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
    return read_exceedances(log), waves


BANK_NODES = [f"v(xvco.{side}{bit})" for bit in range(4) for side in ("sp", "sn")]


def divider_line(setting, held=True):
    """div6 on QB, held by its sixth port (the restart hold) until RELEASE, any later port tied low.

    Unheld, every port past the first five is tied low, as the start-up bench runs it.
    """
    found = re.search(r"^\.subckt\s+div6\s+(.+)$", setting.cells, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BenchError("the cells hold no div6")
    ports = len(found[1].split())
    if not held:
        return "Xdiv6 vdd 0 qb cnt fb" + " 0" * (ports - 5) + " div6"
    extra = ports - 6
    if extra < 0:
        raise BenchError("the div6 has no restart hold")
    hold = f"0 {setting.vdd} {RELEASE:.6e} {setting.vdd} {RELEASE + RELEASE_EDGE:.6e} 0"
    return f"Vrelease hold 0 pwl({hold})\nXdiv6 vdd 0 qb cnt fb hold" + " 0" * extra + " div6"


def oscillator_body(setting, code, control):
    """The oscillator, TSPC, clkout into 1 pF and div6 on QB, from the vco bench's lines."""
    lines = [line for line in vco_bench.oscillator_lines(setting, code, control).splitlines()
             if not line.lower().startswith("xsplitter")]
    return "\n".join(lines) + f"""
Xclkout vdd vddq 0 ck2 out qb clkout
Cload out 0 1p
{divider_line(setting)}
Ccount cnt 0 5f
Cfb fb 0 5f
.ic v(lp)=0.75 v(ln)=0.35
.tran {LOOP_STEP} {OSCILLATOR_STOP} 0 {LOOP_STEP}
"""


def edge_count(waves, node, start):
    time, wave = waves["time"], waves[node]
    return int(measure.edges_between(measure.crossings(time, wave, mid_level(wave)), start, time[-1]).size)


def oscillator_run(setting, code, control):
    name = f"oscillator_{code}_{round(control * 100):03d}"
    probes = ["v(lp)", "v(ln)", "v(ck2)", "v(fb)"] + BANK_NODES
    report, waves = run_stress(setting, name, oscillator_body(setting, code, control),
                               SETTLE, OSCILLATOR_STOP, probes)

    # the window must hold a running chain, or its devices were never stressed
    if edge_count(waves, "v(ck2)", SETTLE) < 10 or edge_count(waves, "v(fb)", SETTLE) < 1:
        raise BenchError(f"{name}: the divider chain is not running in the window")
    inside = waves["time"] > SETTLE
    tank = max(waves[n][inside].max() for n in ("v(lp)", "v(ln)"))
    off = [BANK_NODES[2 * bit + k] for bit in range(4) if not code >> bit & 1 for k in (0, 1)]
    peak = max((waves[n][inside].max() for n in off), default=None)
    trough = min((waves[n][inside].min() for n in off), default=None)
    return report, tank, peak, trough


def pump_run(setting, control):
    name = f"pump_{round(control * 100):03d}"
    stop = pump_bench.FIRST_EDGE + len(PUMP_OFFSETS) * T_REF
    body = pump_bench.pump_body(setting, control, PUMP_OFFSETS, stop)
    report, waves = run_stress(setting, name, body, PUMP_MARK, stop, ["v(up)", "v(dn)", "v(vctrl)"])
    if edge_count(waves, "v(up)", PUMP_MARK) < 2 or edge_count(waves, "v(dn)", PUMP_MARK) < 2:
        raise BenchError(f"{name}: the PFD did not pulse in the window")
    return report


def run(setting, args):
    reports = []
    peaks, troughs, tanks = [], [], []
    for code in CODES:
        for control in CONTROLS:
            report, tank, peak, trough = oscillator_run(setting, code, control)
            reports.append(report)
            tanks.append(tank)
            if peak is not None:
                peaks.append(peak)
                troughs.append(trough)
            print(f"exceedances_b{code}_{round(control * 100):03d} = {report.exceedances}")
    for control in CONTROLS:
        report = pump_run(setting, control)
        reports.append(report)
        print(f"exceedances_pump_{round(control * 100):03d} = {report.exceedances}")

    total = merge(reports)
    for (instance, quantity), value in sorted(total.worst.items()):
        print(f"# past the limit: {instance} {quantity} {value:.3f} V")
    print(f"tank_peak_v = {max(tanks):.3f}")
    print(f"bank_off_peak_v = {max(peaks):.3f}")
    print(f"bank_off_trough_v = {min(troughs):.3f}")
    print(f"sentinel_lines = {total.sentinel}")
    print(f"exceedance_lines = {total.lines}")
    print(f"exceedances = {total.exceedances}")
