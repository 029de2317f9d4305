"""ripple mode: the whole deck in lock with 20 mV peak-to-peak on VDD through 1 Ohm."""
import dataclasses

import measure
from common import PLL, T_REF, WHOLE
from loop_bench import (Deck, aligned_first_edge, device_count, lock_presets,
                        loop_body, loop_edges, start_offset)

# the splitter alone loads the TSPC in the oscillator decks
CELLS = WHOLE + ["splitter"]
PARENTS = [PLL]

# 100 steps a cycle at 2.4 GHz, from the held runs to the end. At typ they read sij_ps 5.56 and
# quiet_ps 0.78 ps against 5.80 and 0.67 ps at 200 steps, in 60% of the time.
RIPPLE_STEP = 1 / (100 * 2.4e9)

# In this deck the pins settle about 20 ps apart at typ from the in-step start, with a time
# constant near 140 ns, so 0.1 us left the quiet window on the tail of that walk.
SETTLE = 0.2e-6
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
    # From the stored lock state (0.08 MHz below target) the slow corner read sij_ps 12.58 and
    # quiet_ps 1.08 against 11.01 and 0.91 from rest (0.06 MHz above), because both windows still
    # carry the loop's pull-in, so this bench starts from rest.
    code, held = lock_presets(setting, RIPPLE_STEP, "preset", SUPPLY_RESISTANCE, stored_start=False)
    print(f"band = {code}")
    print(f"preset_vctrl_v = {held.control:.4f}")

    quiet = (SETTLE, SETTLE + QUIET)
    ripple = (quiet[1], quiet[1] + length)
    supply = f"sin({setting.vdd} {RIPPLE_PP / 2} {frequency:.6e} {ripple[0]:.6e} 0)"
    deck = Deck(code, held.control, ripple[1], step=RIPPLE_STEP, tank=held.tank,
                vctrl_ripple=held.vctrl_ripple, supply=supply,
                supply_resistance=SUPPLY_RESISTANCE)

    # REF and FB in step at the pins from the first edge
    quiet_deck = dataclasses.replace(deck, supply=None)
    deck.first_edge = aligned_first_edge(setting, quiet_deck, 0.0, "ripple_align")
    body = loop_body(setting, deck)
    print(f"devices = {device_count(setting, body)}")
    waves = setting.run("ripple", body, RIPPLE_VECTORS, deck.stop)
    edges = loop_edges(waves, setting.vdd)
    print(f"start_offset_mhz = {start_offset(waves, edges, held) / 1e6:.3f}")

    reference = measure.edges_between(edges["refck"], *quiet)
    print(f"quiet_gap_ps = {measure.largest_gap(reference, edges['fbck']) * 1e12:.2f}")
    print(f"ripple_mhz = {frequency / 1e6:g}")

    # The loop is still pulling in the start's small frequency offset over the quiet window, which
    # the ideal clock reads as a drift of a few ps, so the floor is read about a line and the
    # drift is printed beside it.
    clkout = edges["clkout"]
    print(f"quiet_ps = {measure.line_error_pp(clkout, quiet) * 1e12:.3f}")
    print(f"quiet_ideal_ps = {measure.interval_error_pp(clkout, quiet, CLKOUT_PERIOD) * 1e12:.3f}")
    print(f"quiet_drift_ppm = {measure.frequency_offset_ppm(clkout, quiet, CLKOUT_PERIOD):.2f}")
    print(f"sij_ps = {measure.interval_error_pp(clkout, ripple, CLKOUT_PERIOD) * 1e12:.3f}")
