"""duty mode: TSPC driven at 2.4 GHz, then the core-clock chain into 1 pF."""
import sys

import measure
from common import ROOT

sys.path.insert(0, str(ROOT))
from model import pulse_width  # noqa: E402

CELLS = ["bias", "vreg", "tspc", "clkout", "div6"]
PARENTS = []

# 4 ps reads the duty within 0.001% of a 2 ps run at typ in half the time
DUTY_STEP = 4e-12
CYCLES = 20
# The output settles within its first cycle, so the run holds one cycle of start-up before
# the cycles read, and a quarter period after them for the stages' last edges.
DUTY_STOP = 40e-9
SETTLE = 1

# divider output and the buffer's stages, as paths into the schematic
PROBES = {"q": "xclkout.q", "o1": "xclkout.xoutbuf.o1", "o2": "xclkout.xoutbuf.o2",
          "o3": "xclkout.xoutbuf.o3", "out": "out"}


def run(setting, args):
    stop = DUTY_STOP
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
Xdiv6 vdd 0 qb cnt fb 0 div6
Cload out 0 1p
Ccount cnt 0 5f
Cfb fb 0 5f
* One mismatch sample at ss and -40 C found no operating point (NaN from the bias's folded node),
* with the TSPC's and the divider's dynamic nodes floating at the start.
.options rshunt=1e12
.tran {DUTY_STEP} {stop} 0 {DUTY_STEP}
"""
    vectors = {name: f"v({setting.net(path)})" for name, path in PROBES.items()}
    waves = setting.run("duty", body, list(vectors.values()), stop)
    time, out = waves["time"], waves[vectors["out"]]
    rise = measure.crossings(time, out, setting.vdd / 2, "rise")
    fall = measure.crossings(time, out, setting.vdd / 2, "fall")
    rise = rise[rise < stop - 0.25 * 4 * period]
    if rise.size < CYCLES + 1 + SETTLE:
        raise measure.MeasureError(f"{rise.size} output rising edges, need {CYCLES + 1 + SETTLE} "
                                   "with the start-up cycle")
    duty = measure.duty(rise, fall, CYCLES)
    frequency = measure.frequency(rise, CYCLES)

    # stages over the cycles of duty_pct
    quarter = 0.25 / frequency
    window = (rise[-CYCLES - 1] - quarter, rise[-1] + quarter)
    nodes = {name: waves[vector] for name, vector in vectors.items()}
    try:
        chain = pulse_width.measure_chain(time, nodes, pulse_width.BUFFER, window)
        estimate = pulse_width.propagate(chain.width, chain.period, chain.stages,
                                         chain=pulse_width.BUFFER[1:])
    except pulse_width.PulseWidthError as error:
        raise measure.MeasureError(f"pulse width: {error}") from None
    if chain.cycles != CYCLES:
        raise measure.MeasureError(f"the stages were read over {chain.cycles} cycles, not {CYCLES}")

    last = chain.stages["out"]
    print(f"duty_pct = {duty:.3f}")
    print(f"duty_estimate_pct = {estimate.duty_pct:.3f}")
    print(f"q_duty_pct = {chain.input_duty_pct:.3f}")
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"delay_q_out_ps = {chain.delay * 1e12:.2f}")
    print(f"out_rise_ps = {last.rise_edge * 1e12:.2f}")
    print(f"out_fall_ps = {last.fall_edge * 1e12:.2f}")
