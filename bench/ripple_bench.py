"""ripple mode: the whole deck in lock with 20 mV peak-to-peak on VDD through 1 Ohm."""
import dataclasses
import os

import numpy as np

import measure
from common import PLL, T_REF, WHOLE
from loop_bench import Deck, lock_presets, presets_only, whole_deck_run

# the splitter alone loads the TSPC in the oscillator decks
CELLS = WHOLE + ["splitter"]
PARENTS = [PLL]

# The loop's step from the held runs to the end, as in the loop run. VQC_RIPPLE_STEPS=100 runs
# the same bench at twice the steps: at typ it read sij_ps 6.716 and quiet_ps 0.137 there against
# 7.157 and 0.182 at 50 steps, in 42 minutes against 26 (tree of ed9f263, 1.2 us of settling).
STEPS = int(os.environ.get("VQC_RIPPLE_STEPS", "50"))
RIPPLE_STEP = 1 / (STEPS * 2.4e9)

# The whole deck starts 0.1 to 0.45 MHz off its held run, and after 0.2 us of settling the
# loop still pulled that in at 35 to 54 ppm over the quiet window, so the windows come later.
# With the quiet rail taken from each held run's operating point and the REF edges kept to 1 fs,
# runs with 1.2 us of settling read the quiet window started at 0.6 us at 0.137 / 0.198 /
# 0.138 ps at typ / slow / fast, and every start from 0.6 to 1.2 us within 0.214 / 0.198 /
# 0.341 ps (doc/failures.md, ripple bench). VQC_RIPPLE_SETTLE_US sets another settling time.
SETTLE = float(os.environ.get("VQC_RIPPLE_SETTLE_US", "0.6")) * 1e-6
QUIET = 100e-9
RIPPLE_PP = 20e-3
SUPPLY_RESISTANCE = 1.0

# the ideal core clock: the REF source's period over six
CLKOUT_PERIOD = T_REF / 6

# ripple frequency and length by mode, two whole periods each
RIPPLES = {"ripple": (20e6, 100e-9), "ripple-2mhz": (2e6, 1000e-9)}

# the main run saves only what it reads
RIPPLE_VECTORS = ["v(xpll.xpfd.refck)", "v(xpll.xpfd.fbck)", "v(clkout)", "v(xpll.ckv)"]


def run(setting, args):
    frequency, length = RIPPLES[args.mode]
    code, held = lock_presets(setting, RIPPLE_STEP, "preset", SUPPLY_RESISTANCE)
    print(f"band = {code}")
    print(f"preset_vctrl_v = {held.control:.4f}")
    if presets_only():
        return

    quiet = (SETTLE, SETTLE + QUIET)
    ripple = (quiet[1], quiet[1] + length)
    supply = f"sin({setting.vdd} {RIPPLE_PP / 2} {frequency:.6e} {ripple[0]:.6e} 0)"
    deck = Deck(code, held.control, ripple[1], step=RIPPLE_STEP, tank=held.tank,
                vctrl_ripple=held.vctrl_ripple, supply=supply,
                supply_resistance=SUPPLY_RESISTANCE)

    # REF and FB in step at the pins from the first edge
    quiet_deck = dataclasses.replace(deck, supply=None)
    waves, edges = whole_deck_run(setting, deck, 0.0, "ripple", RIPPLE_VECTORS, held,
                                  align=quiet_deck)

    # REF-to-FB gap at the pins a cycle, for the settling
    gaps = measure.edge_gaps(edges["refck"], edges["fbck"])
    np.savetxt(setting.folder / "gaps.txt", np.column_stack([edges["refck"], gaps]),
               header="ref_time_s gap_s")

    reference = measure.edges_between(edges["refck"], *quiet)
    print(f"quiet_gap_ps = {measure.largest_gap(reference, edges['fbck']) * 1e12:.2f}")
    print(f"ripple_mhz = {frequency / 1e6:g}")

    clkout = edges["clkout"]
    print(f"quiet_ps = {measure.interval_error_pp(clkout, quiet, CLKOUT_PERIOD) * 1e12:.3f}")
    print(f"quiet_line_ps = {measure.line_error_pp(clkout, quiet) * 1e12:.3f}")
    print(f"quiet_drift_ppm = {measure.frequency_offset_ppm(clkout, quiet, CLKOUT_PERIOD):.2f}")
    print(f"sij_ps = {measure.interval_error_pp(clkout, ripple, CLKOUT_PERIOD) * 1e12:.3f}")
