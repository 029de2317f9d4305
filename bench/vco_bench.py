"""vco mode: every band at both window ends, then drift, gain lag, gain, pushing and VCTRL capacitance."""
import measure
import oscillator_measure
from common import F_REF, LOOP_STEP, N_DIV, BenchError, mid_level

CELLS = ["bias", "vreg", "coil", "vco", "tspc", "splitter"]
PARENTS = []

# first dwell from rest, and the periods a held run of the whole deck is read over
VCO_RUN = 50e-9
VCO_PERIODS = 30

WINDOW = (0.40, 0.80)

# stepped runs: the first control from rest, each later one after a step
STEP_DWELL = 50e-9
STEP_EDGE = 0.1e-9
READ = 10e-9
# band runs
# These dwells read every band within 0.2 MHz and the overlap within 0.2 points of 50 ns
# dwells at typ and slow. The overlap moves first, by 0.3 points at 40 and 35 ns.
BAND_RUN = 45e-9
BAND_DWELL = 40e-9
# a skipped tank cycle in the read window moves the ratio by at least 1/12
DIVISION_TOLERANCE = 0.05
# CK2 high fraction (%) of each stepped run, one a control
CK2_HIGH = {}

# lock-band run
LOCK_CONTROL = 0.6
DRIFT_RUN = 450e-9
EARLY = (150e-9, 200e-9)
LATE = (400e-9, 450e-9)
LAG_STEP = 0.02
LAG_DELAY = 100e-9
LAG_READ = 20e-9
FINAL = (150e-9, 200e-9)
GAIN_CONTROLS = (0.55, 0.65)
GAIN_DWELL = 50e-9


# oscillator runs

def oscillator_lines(setting, code, vctrl, vdd=None):
    """The oscillator with its bias, quiet rail, TSPC and splitter load, VCTRL from a source."""
    vdd = setting.vdd if vdd is None else vdd
    bits = "\n".join(f"Vb{i} b{i} 0 {vdd if code >> i & 1 else 0}" for i in range(4))
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{bits}
Vctrl vctrl 0 {vctrl}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Xvreg vdd 0 ireg vddq vreg
Xcoil lp ln 0 coil
Xvco vdd vddq 0 lp ln vctrl b0 b1 b2 b3 ivco ckv vco
Xtspc vddq 0 ckv ck2 tspc
Xsplitter vddq 0 ck2 clkn clkp splitter
"""


def vco_body(setting, code, vctrl, stop, vdd=None):
    return oscillator_lines(setting, code, vctrl, vdd) + f""".ic v(lp)=0.75 v(ln)=0.35
.tran {LOOP_STEP} {stop} 0 {LOOP_STEP}
"""


def control_pwl(levels):
    """PWL text for VCTRL holding each (control, until) level, with fast steps between them."""
    points = [(0.0, levels[0][0])]
    for (control, until), (following, _) in zip(levels, levels[1:]):
        points += [(until, control), (until + STEP_EDGE, following)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def ck2_edges(waves):
    ck2 = waves["v(ck2)"]
    return measure.crossings(waves["time"], ck2, mid_level(ck2))


def stepped_run(setting, name, code, controls, vectors=(), vdd=None, first=VCO_RUN, dwell=STEP_DWELL):
    """Waveforms of one run with VCTRL stepped by a source, and the end of each control's dwell.

    The first control runs from rest for first and each later one for dwell after its step.
    A TSPC that skips a cycle would read as a lower band, so its ratio is checked in the last
    READ of each dwell.
    """
    if not controls:
        raise BenchError("no control voltages to step through")
    ends = [first + k * dwell for k in range(len(controls))]
    vctrl = control_pwl(list(zip(controls, ends)))
    waves = setting.run(name, vco_body(setting, code, vctrl, ends[-1], vdd),
                        ["v(ck2)", "v(ckv)", *vectors], ends[-1])
    edges = ck2_edges(waves)
    tank = measure.crossings(waves["time"], waves["v(ckv)"], mid_level(waves["v(ckv)"]))
    ck2 = waves["v(ck2)"]
    falls = measure.crossings(waves["time"], ck2, mid_level(ck2), "fall")
    CK2_HIGH[name] = []
    for end in ends:
        ratio = oscillator_measure.division(tank, edges, end - READ, end)
        if abs(ratio - 2) > DIVISION_TOLERANCE:
            raise BenchError(f"{name}: the TSPC divides by {ratio:.3f} before {end * 1e9:.0f} ns")
        CK2_HIGH[name].append(oscillator_measure.high_fraction_pct(edges, falls, end - READ, end))
    return waves, ends


def stepped_frequencies(setting, name, code, controls, vdd=None, first=VCO_RUN, dwell=STEP_DWELL):
    """Tank frequencies (Hz) at each control in turn, from one stepped run, each read over the
    last READ of its dwell as twice the TSPC output's frequency."""
    waves, ends = stepped_run(setting, name, code, controls, vdd=vdd, first=first, dwell=dwell)
    edges = ck2_edges(waves)
    return [2 * oscillator_measure.window_frequency(edges, end - READ, end) for end in ends]


def vco_frequency(setting, name, code, control, vdd=None):
    """Tank frequency at one control voltage, from rest."""
    return stepped_frequencies(setting, name, code, [control], vdd)[0]


def nearest_band(setting, target, control=0.6, prefix="band"):
    """Band whose frequency at control is nearest target, by a binary search as the logic does."""
    measured = {}

    def f(code):
        if code not in measured:
            measured[code] = vco_frequency(setting, f"{prefix}_{code}", code, control)
        return measured[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if f(code | bit) > target:
            code |= bit
    # code is now the slowest band still above target, or 0
    candidates = [c for c in (code, code + 1) if 0 <= c <= 15]
    best = min(candidates, key=lambda c: abs(f(c) - target))
    return best, measured


def lock_band_run(setting, code):
    """Drift from rest, the response to a small step, gain and VCTRL capacitance, in one run."""
    step_at = DRIFT_RUN
    gain_at = step_at + FINAL[1]
    low, high = GAIN_CONTROLS
    stop = gain_at + 2 * GAIN_DWELL
    levels = [(LOCK_CONTROL, step_at), (LOCK_CONTROL + LAG_STEP, gain_at),
              (low, gain_at + GAIN_DWELL), (high, stop)]
    body = vco_body(setting, code, control_pwl(levels), stop)
    waves = setting.run("lock_band", body, ["v(ck2)", "i(vctrl)"], stop)
    edges = ck2_edges(waves)

    def tank(start, stop):
        return 2 * oscillator_measure.window_frequency(edges, start, stop)

    figures = {"drift": 2 * oscillator_measure.drift(edges, EARLY, LATE)}
    before = tank(*LATE)
    at = tank(step_at + LAG_DELAY - LAG_READ / 2, step_at + LAG_DELAY + LAG_READ / 2)
    final = tank(step_at + FINAL[0], step_at + FINAL[1])
    figures["lag_pct"] = oscillator_measure.lag_pct(before, at, final)

    # gain and capacitance across the settled step from low to high
    low_end, high_end = gain_at + GAIN_DWELL, stop
    f_low = tank(low_end - READ, low_end)
    f_high = tank(high_end - READ, high_end)
    figures["gain"] = (f_high - f_low) / (high - low)
    figures["cvctrl"] = settled_step_capacitance(waves, edges, low_end, high_end, high - low)
    return figures


def vctrl_capacitance(setting, code, control, swing=0.1):
    """Capacitance that the varactors put on VCTRL, from a settled step of swing centred on control."""
    low, high = control - swing / 2, control + swing / 2
    stop = VCO_RUN + STEP_DWELL
    body = vco_body(setting, code, control_pwl([(low, VCO_RUN), (high, stop)]), stop)
    waves = setting.run("vco_cvctrl", body, ["v(ck2)", "i(vctrl)"], stop)
    return settled_step_capacitance(waves, ck2_edges(waves), VCO_RUN, stop, high - low)


def settled_step_capacitance(waves, edges, step_at, stop, change):
    """Charge drawn from the VCTRL source across a step at step_at, settled by stop, over the step.

    The gates are back at VDDQ by then, so this is the capacitance the loop filter sees.
    """
    baseline = whole_periods(edges, step_at - READ, step_at)
    span = (baseline[1], whole_periods(edges, stop - READ, stop)[1])
    return oscillator_measure.step_capacitance(waves["time"], -waves["i(vctrl)"], span, baseline,
                                               change)


def whole_periods(edges, start, stop):
    """First and last TSPC edge inside a window, so the carrier's ripple integrates out."""
    inside = measure.edges_between(edges, start, stop)
    if inside.size < 2:
        raise BenchError(f"no whole period in {start:.4e} to {stop:.4e} s")
    return float(inside[0]), float(inside[-1])


def run(setting, args):
    bands = {}
    for code in range(16):
        low, high = stepped_frequencies(setting, f"b{code}", code, WINDOW,
                                        first=BAND_RUN, dwell=BAND_DWELL)
        bands[code] = (low, high)
        print(f"f_b{code}_low_ghz = {low / 1e9:.5f}")
        print(f"f_b{code}_high_ghz = {high / 1e9:.5f}")
    f_low, f_high = measure.range_ends(bands)
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"overlap_pct = {measure.overlap_pct(bands):.2f}")
    duties = [d for code in range(16) for d in CK2_HIGH[f"b{code}"]]
    print(f"ck2_duty_low_pct = {min(duties):.2f}")
    print(f"ck2_duty_high_pct = {max(duties):.2f}")

    target = N_DIV * F_REF
    centre = {code: (lo + hi) / 2 for code, (lo, hi) in bands.items()}
    code = min(centre, key=lambda c: abs(centre[c] - target))
    print(f"lock_band = {code}")
    figures = lock_band_run(setting, code)
    print(f"gain_mhz_v = {figures['gain'] / 1e6:.2f}")
    pushing = (vco_frequency(setting, "push_up", code, LOCK_CONTROL, setting.vdd + 0.01)
               - vco_frequency(setting, "push_down", code, LOCK_CONTROL, setting.vdd - 0.01)) / 0.02
    print(f"pushing_mhz_v = {pushing / 1e6:.2f}")
    print(f"cvctrl_pf = {figures['cvctrl'] * 1e12:.4f}")
    print(f"drift_mhz = {figures['drift'] / 1e6:.3f}")
    print(f"gain_lag_pct = {figures['lag_pct']:.2f}")
