"""vco mode: every band at both window ends, gain, pushing and VCTRL capacitance."""
import measure
from common import F_REF, LOOP_STEP, N_DIV, mid_level

CELLS = ["bias", "vreg", "coil", "vco", "tspc", "splitter"]
PARENTS = []

VCO_RUN = 50e-9
VCO_PERIODS = 30
WINDOW = (0.40, 0.80)


# oscillator runs

def vco_body(setting, code, control, vdd=None, step=LOOP_STEP):
    vdd = setting.vdd if vdd is None else vdd
    bits = "\n".join(f"Vb{i} b{i} 0 {vdd if code >> i & 1 else 0}" for i in range(4))
    vctrl = f"Vctrl vctrl 0 {control}"
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{bits}
{vctrl}
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Xvreg vdd 0 ireg vddq vreg
Xcoil lp ln 0 coil
Xvco vdd vddq 0 lp ln vctrl b0 b1 b2 b3 ivco ckv vco
Xtspc vddq 0 ckv ck2 tspc
Xsplitter vddq 0 ck2 clkn clkp splitter
.ic v(lp)=0.75 v(ln)=0.35
.tran {step} {VCO_RUN} 0 {step}
"""


def vco_frequency(setting, name, code, control, vdd=None):
    """Tank frequency, read as twice the TSPC output's."""
    waves = setting.run(name, vco_body(setting, code, control, vdd), ["v(ck2)"], VCO_RUN)
    ck2 = waves["v(ck2)"]
    edges = measure.crossings(waves["time"], ck2, mid_level(ck2))
    return 2 * measure.frequency(edges, VCO_PERIODS)


def vctrl_capacitance(setting, code, control):
    """Capacitance on VCTRL from its current on a ramp up and an equal ramp down."""
    swing = 0.1
    up = (20e-9, 35e-9)
    down = (35e-9, 50e-9)
    low, high = control - swing / 2, control + swing / 2
    vctrl = f"Vctrl vctrl 0 pwl(0 {low} {up[0]} {low} {up[1]} {high} {down[1]} {low})"
    body = vco_body(setting, code, control).replace(f"Vctrl vctrl 0 {control}", vctrl)
    waves = setting.run("vco_cvctrl", body, ["i(vctrl)"], VCO_RUN)
    slope = swing / (up[1] - up[0])
    return measure.ramp_capacitance(waves["time"], -waves["i(vctrl)"], up, down, slope)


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


def run(setting, args):
    bands = {}
    for code in range(16):
        low, high = (vco_frequency(setting, f"b{code}_{int(v * 100):03d}", code, v)
                     for v in WINDOW)
        bands[code] = (low, high)
        print(f"f_b{code}_low_ghz = {low / 1e9:.5f}")
        print(f"f_b{code}_high_ghz = {high / 1e9:.5f}")
    f_low, f_high = measure.range_ends(bands)
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"overlap_pct = {measure.overlap_pct(bands):.2f}")

    target = N_DIV * F_REF
    centre = {code: (lo + hi) / 2 for code, (lo, hi) in bands.items()}
    code = min(centre, key=lambda c: abs(centre[c] - target))
    print(f"lock_band = {code}")
    gain = (vco_frequency(setting, "gain_065", code, 0.65)
            - vco_frequency(setting, "gain_055", code, 0.55)) / 0.10
    print(f"gain_mhz_v = {gain / 1e6:.2f}")
    pushing = (vco_frequency(setting, "push_up", code, 0.6, setting.vdd + 0.01)
               - vco_frequency(setting, "push_down", code, 0.6, setting.vdd - 0.01)) / 0.02
    print(f"pushing_mhz_v = {pushing / 1e6:.2f}")
    print(f"cvctrl_pf = {vctrl_capacitance(setting, code, 0.6) * 1e12:.4f}")
