"""duty mode: TSPC driven at 2.4 GHz, then the core-clock chain into 1 pF."""
import measure
from common import CLKOUT

CELLS = ["bias", "vreg", "tspc", "splitter", "divsym", "outbuf", "div6"]
PARENTS = [CLKOUT]

DUTY_STEP = 2e-12


def run(setting, args):
    stop = 45e-9
    period = 1 / 2.4e9
    edge = 30e-12
    points = ["0 0"]
    t = 0.5e-9
    while t < stop:
        points += [f"{t:.5e} 0", f"{t + edge:.5e} 1", f"{t + period / 2:.5e} 1",
                   f"{t + period / 2 + edge:.5e} 0"]
        t += period
    body = f"""Vdd vdd 0 {setting.vdd}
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
Cload out 0 1p
Ccount cnt 0 5f
Cfb fb 0 5f
.tran {DUTY_STEP} {stop} 0 {DUTY_STEP}
"""
    waves = setting.run("duty", body, ["v(out)"], stop)
    time, out = waves["time"], waves["v(out)"]
    rise = measure.crossings(time, out, setting.vdd / 2, "rise")
    fall = measure.crossings(time, out, setting.vdd / 2, "fall")
    print(f"duty_pct = {measure.duty(rise, fall, 20):.3f}")
    print(f"frequency_mhz = {measure.frequency(rise, 20) / 1e6:.3f}")
