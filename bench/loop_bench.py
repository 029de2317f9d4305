"""loop mode: the whole transistor deck from its presets through settling and a phase step."""
import numpy as np

import measure
import netlist
from common import (BLOCKS, CLKOUT, F_REF, HERE, LOOP_STEP, N_DIV, PLL, T_REF, BenchError,
                    mid_level, reference_pwl)
from vco_bench import VCO_PERIODS, VCO_RUN, nearest_band

CELLS = BLOCKS
PARENTS = [CLKOUT, PLL]

# loop sequence
PHASE_ERROR = 250e-12
PHASE_ERROR_TOLERANCE = 50e-12
SETTLE = 2.0e-6
PHASE_STEP = 500e-12
RESPONSE = 1.0e-6
LOCK_CYCLES = 20

PRESETS_FILE = HERE / "loop_presets.txt"


def divider_presets(setting):
    """.ic lines for the transistor dividers' state, from the presets table."""
    levels = {"0": 0.0, "vdd": setting.vdd, "vddq": setting.vdd - 0.15}
    lines = []
    for row in PRESETS_FILE.read_text().splitlines():
        if not row.strip() or row.startswith("#"):
            continue
        block, node, level = row.split()
        if block not in BLOCKS or level not in levels:
            raise BenchError(f"bad preset row: {row}")
        if block not in setting.behavioural:
            lines.append(f".ic v({node})={levels[level]:.3f}")
    return "\n".join(lines)


def loop_body(setting, code, lock_voltage, first_edge, stop, step_at, held=False):
    """The whole deck. Held, the PFD is off and a source holds VCTRL, for oscillator runs."""
    hi_lo = ["hi" if code >> i & 1 else "lo" for i in range(4)]
    pfd_enable = "lo" if held else "hi"
    # held through a resistor, so the node keeps its own ripple from the varactors
    hold_source = (f"Vhold hold 0 {lock_voltage:.5f}\nRhold hold vctrl 5k") if held else ""
    return f"""Vsupply vsupply 0 {setting.vdd}
Rsupply vsupply vdd 0.1
Vbench vbench 0 {setting.vdd}
Vref refsrc 0 pwl({reference_pwl(first_edge, stop, step_at, setting.vdd, PHASE_STEP)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd 0 ref hi {pfd_enable} lo hi {' '.join(hi_lo)} clkout cnt fb ldet vctrl pll
Cload clkout 0 1p
Ccount cnt 0 5f
{hold_source}
.ic v(vctrl)={lock_voltage:.5f} v(xpll.xlpf.c1top)={lock_voltage:.5f}
.ic v(xpll.lp)=0.75 v(xpll.ln)=0.35
{divider_presets(setting)}
.tran {LOOP_STEP} {stop} 0 {LOOP_STEP}
"""


LOOP_VECTORS = ["v(xpll.xpfd.refck)", "v(xpll.xpfd.fbck)", "v(ref)", "v(fb)", "v(clkout)",
                "i(vsupply)", "v(vctrl)"]


def loop_edges(waves, vdd):
    time = waves["time"]
    return {name: measure.crossings(time, waves[vector], vdd / 2)
            for name, vector in (("refck", "v(xpll.xpfd.refck)"), ("fbck", "v(xpll.xpfd.fbck)"),
                                 ("ref", "v(ref)"), ("fb", "v(fb)"), ("clkout", "v(clkout)"))}


def held_frequency(setting, name, code, control):
    """Tank frequency and VCTRL's mean in the whole deck with the PFD off and VCTRL held.

    The varactors ripple VCTRL at twice the tank frequency and shift its mean, so
    the mean is taken over the same periods as the frequency.
    """
    body = loop_body(setting, code, control, 2e-9, VCO_RUN, VCO_RUN, held=True)
    waves = setting.run(name, body, ["v(xpll.ck2)", "v(vctrl)"], VCO_RUN)
    time, ck2 = waves["time"], waves["v(xpll.ck2)"]
    edges = measure.crossings(time, ck2, mid_level(ck2))
    frequency = 2 * measure.frequency(edges, VCO_PERIODS)
    mean = measure.window_mean(time, waves["v(vctrl)"], (edges[-1 - VCO_PERIODS], edges[-1]))
    return mean, frequency


def run(setting, args):
    # band from the oscillator deck, lock voltage from the whole deck held at the
    # loop's own step, so the quiet rail carries the whole divider chain as in lock
    target = N_DIV * F_REF
    code, _ = nearest_band(setting, target, prefix="preset_band")
    points = [held_frequency(setting, f"preset_{int(v * 100):03d}", code, v) for v in (0.45, 0.75)]
    points.append(held_frequency(setting, "preset_refined", code,
                                 measure.interpolate_control(points, target)))
    lock_voltage = measure.interpolate_control(points, target)
    print(f"band = {code}")
    print(f"preset_vctrl_v = {lock_voltage:.4f}")

    # align the first REF edge at the pins PHASE_ERROR ahead of the first FB edge;
    # the alignment run's REF comes after that FB edge, so no pump pulse moves it
    guess = 20e-9
    probe_stop = 24e-9
    waves = setting.run("loop_align", loop_body(setting, code, lock_voltage, guess, probe_stop,
                                                 probe_stop), LOOP_VECTORS, probe_stop)
    edges = loop_edges(waves, setting.vdd)
    if edges["refck"].size == 0 or edges["fbck"].size == 0:
        raise BenchError("no REF or FB edge at the pins in the alignment run")
    if edges["fbck"][0] >= edges["refck"][0]:
        raise BenchError("the first FB edge comes after the alignment run's REF edge")
    first_edge = guess + (edges["fbck"][0] - PHASE_ERROR) - edges["refck"][0]
    if first_edge < 1e-9:
        raise BenchError(f"the first FB edge at {edges['fbck'][0]:.3e} s leaves no room for REF")

    stop = SETTLE + RESPONSE
    step_at = SETTLE
    body = loop_body(setting, code, lock_voltage, first_edge, stop, step_at)
    top = [line for line in body.splitlines() if line.startswith(("x", "X"))]
    print(f"devices = {netlist.count_devices(setting.library(), top)}")
    waves = setting.run("loop", body, LOOP_VECTORS, stop)
    edges = loop_edges(waves, setting.vdd)

    first_gap = measure.edge_gaps(edges["refck"][:1], edges["fbck"])[0]
    print(f"first_gap_ps = {first_gap * 1e12:.2f}")
    if abs(first_gap - PHASE_ERROR) > PHASE_ERROR_TOLERANCE:
        raise BenchError(f"first gap {first_gap * 1e12:.1f} ps, not {PHASE_ERROR * 1e12:.0f} ps")

    window, start, end = measure.lock_window(edges["refck"], step_at, LOCK_CYCLES)
    print(f"lock_error_ps = {measure.largest_gap(window, edges['fbck']) * 1e12:.2f}")
    ports = measure.edges_between(edges["ref"], start - T_REF / 2, end - T_REF / 2)
    print(f"port_error_ps = {measure.largest_gap(ports, edges['fb']) * 1e12:.2f}")
    print(f"count_error = {measure.count_error(edges['clkout'], start, end, 6 * LOCK_CYCLES)}")
    time = waves["time"]
    current = -measure.window_mean(time, waves["i(vsupply)"], (start, end))
    print(f"power_mw = {setting.vdd * current * 1e3:.3f}")

    after = edges["refck"][edges["refck"] > step_at]
    gaps = measure.edge_gaps(after, edges["fbck"])
    print(f"step_peak_ps = {np.max(np.abs(gaps)) * 1e12:.1f}")
    print(f"step_final_ps = {np.max(np.abs(gaps[-10:])) * 1e12:.2f}")
    vctrl = np.interp(after - 50e-12, time, waves["v(vctrl)"])
    np.savetxt(setting.folder / "step_response.txt",
               np.column_stack([after - step_at, gaps, vctrl]),
               header="time_after_step_s gap_s vctrl_v")
