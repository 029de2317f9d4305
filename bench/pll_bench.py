#!/usr/bin/env python3
"""voltquietclock command benches: vco, loop and duty.

Under signoff the corner comes from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST and the run folder from $SIGNOFF_DIR. Run by hand, --corner
and --out stand in for them.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import netlist  # noqa: E402
import run_block  # noqa: E402

BLOCKS = ["bias", "vreg", "pfd", "cp", "cpbuf", "lpf", "coil", "vco", "tspc",
          "splitter", "divsym", "outbuf", "div6"]
CLKOUT = ROOT / "spice" / "clkout.sp"
PLL = ROOT / "spice" / "pll.sp"

# cells and parent subcircuits that each bench's decks reach
MODE_CELLS = {
    "vco": (["bias", "vreg", "coil", "vco", "tspc", "splitter"], []),
    "duty": (["bias", "vreg", "tspc", "splitter", "divsym", "outbuf", "div6"], [CLKOUT]),
    "loop": (BLOCKS, [CLKOUT, PLL]),
    "ldet": (["pfd"], []),
}

F_REF = 100e6
N_DIV = 24
T_REF = 1 / F_REF

# one maximum step for every run of a deck: 50 a cycle at 2.4 GHz
LOOP_STEP = 1 / (50 * 2.4e9)
DUTY_STEP = 2e-12

# loop sequence
PHASE_ERROR = 250e-12
PHASE_ERROR_TOLERANCE = 50e-12
SETTLE = 2.0e-6
PHASE_STEP = 500e-12
RESPONSE = 1.0e-6
LOCK_CYCLES = 20

VCO_RUN = 50e-9
VCO_PERIODS = 30
WINDOW = (0.40, 0.80)


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


# setting

class Setting:
    """Corner, cells and run folder of one bench run."""

    def __init__(self, args):
        self.behavioural = set(args.behavioural or [])
        needed, self.parents = MODE_CELLS[args.mode]
        unknown = self.behavioural - set(BLOCKS)
        if unknown:
            raise BenchError(f"no block {sorted(unknown)}")
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        else:
            corner = run_block.corner_table()[args.corner]
            self.header = run_block.header(corner, args.seed)
            cells = "\n".join((ROOT / "spice" / f"{name}.sp").read_text()
                              for name in needed if name not in self.behavioural)
            self.folder = pathlib.Path(args.out or ROOT / "build" / "bench" / args.mode / args.corner)
            self.vdd = corner["vdd"]
            self.corner = args.corner
        cells = netlist.strip_subckts(cells, self.behavioural)
        cells += "\n".join((HERE / "behavioural" / f"{name}.sp").read_text()
                           for name in sorted(self.behavioural))
        missing = set(needed) - set(netlist.subckts(cells))
        if missing:
            raise BenchError(f"the cells lack {sorted(missing)}")
        self.cells = cells
        self.folder.mkdir(parents=True, exist_ok=True)

    def library(self):
        """All subcircuit text a deck can reach, for device counts."""
        parts = [self.cells, run_block.STDCELLS.read_text()]
        parts += [p.read_text() for p in self.parents]
        return "\n".join(parts)

    def run(self, name, body, vectors, stop):
        """Run one deck in its own folder and return its waveforms."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(run_block.spiceinit())
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        includes = "\n".join(f".include {p}" for p in self.parents)
        probes = " ".join(vectors)
        deck = f"""* voltquietclock {name}
.include header.spice
.include cells.spice
.include {run_block.STDCELLS}
{includes}
.options method=trap
{body}
.save {probes}
.control
set wr_singlescale
set wr_vecnames=false
run
wrdata waves.txt {probes}
.endc
.end
"""
        (folder / "deck.sp").write_text(deck)
        (folder / "waves.txt").unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "deck.log").write_text(log)
        failed = [line for line in log.splitlines()
                  if line.lower().startswith("error") or "aborted" in line
                  or "timestep too small" in line]
        if result.returncode != 0 or failed:
            raise BenchError(f"ngspice failed in {folder}: {failed[:3] or result.returncode}")
        waves = measure.read_wrdata(folder / "waves.txt", list(vectors))
        if waves["time"][-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
        return waves


def mid_level(wave):
    tail = wave[len(wave) // 2:]
    return 0.5 * (tail.max() + tail.min())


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


def mode_vco(setting, args):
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


# closed loop

def reference_pwl(first_edge, stop, step_at, high):
    """REF source: 100 MHz, 50 ps edges, delayed by PHASE_STEP from the first edge after step_at."""
    points = [(0.0, 0.0)]
    edge = 50e-12
    k = 0
    while True:
        start = first_edge + k * T_REF
        if start >= step_at:
            start += PHASE_STEP
        if start > stop:
            break
        for t, v in ((start, 0.0), (start + edge, high),
                     (start + T_REF / 2, high), (start + T_REF / 2 + edge, 0.0)):
            points.append((t, v))
        k += 1
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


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
Vref refsrc 0 pwl({reference_pwl(first_edge, stop, step_at, setting.vdd)})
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


def mode_loop(setting, args):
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


# core-clock duty

def mode_duty(setting, args):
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


# lock detector, both signs of phase error

# REF ahead of FB by this much; negative means FB leads
LDET_CASES = {"lead": 2e-9, "lag": -2e-9, "locked": 0.0}
LDET_STOP = 60e-9
LDET_CYCLES = 4


def mode_ldet(setting, args):
    missed = 0
    for case, offset in LDET_CASES.items():
        reference = 5e-9
        feedback = reference + offset
        body = f"""Vdd vdd 0 {setting.vdd}
Vbench vbench 0 {setting.vdd}
Vref refsrc 0 pwl({reference_pwl(reference, LDET_STOP, 2 * LDET_STOP, setting.vdd)})
Vfb fbsrc 0 pwl({reference_pwl(feedback, LDET_STOP, 2 * LDET_STOP, setting.vdd)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xpfd vdd 0 vdd ref fb up upb dn dnb ldet pfd
Cup up 0 8f
Cupb upb 0 8f
Cdn dn 0 8f
Cdnb dnb 0 8f
Cldet ldet 0 3f
.tran {DUTY_STEP} {LDET_STOP} 0 {DUTY_STEP}
"""
        waves = setting.run(f"ldet_{case}", body, ["v(ldet)"], LDET_STOP)
        # LDET as the logic reads it: just before each of the last REF edges
        instants = reference + T_REF * np.arange(2, LDET_CYCLES + 2) - 200e-12
        levels = measure.sample_levels(waves["time"], waves["v(ldet)"], instants, setting.vdd)
        expected = 0 if case == "locked" else 1
        print(f"ldet_{case} = {sum(levels)}")
        missed += sum(level != expected for level in levels)
    print(f"ldet_missed = {missed}")


MODES = {"vco": mode_vco, "loop": mode_loop, "duty": mode_duty, "ldet": mode_ldet}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default="typ", help="run by hand: the corner")
    parser.add_argument("--seed", type=int, help="run by hand: a mismatch sample")
    parser.add_argument("--out", help="run by hand: the run folder")
    parser.add_argument("--behavioural", nargs="*", help="blocks to replace by their behavioural models")
    args = parser.parse_args()
    start = time.monotonic()
    try:
        setting = Setting(args)
        MODES[args.mode](setting, args)
        print(f"wall_s = {time.monotonic() - start:.0f}")
    except (BenchError, measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"{args.mode}: {error}")


if __name__ == "__main__":
    main()
