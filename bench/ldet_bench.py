"""ldet mode: the PFD's lock-detect sampler with REF ahead, FB ahead and both in step, and its threshold."""
import sys

import numpy as np

import measure
from common import ROOT, T_REF, BenchError, clock_pwl

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import ModelError  # noqa: E402

CELLS = ["pfd"]
PARENTS = []

STEP = 10e-12
FIRST_EDGE = 5e-9

# REF ahead of FB by this much in each read cycle; negative means FB leads
LDET_CASES = {"lag": -2e-9, "locked": 0.0, "lead": 2e-9}
LDET_CYCLES = 4
# Offsets reach past the 50 ps limit so that a wide threshold still switches. The sources'
# corners are breakpoints, so the 10 ps step still places every edge exactly
THRESHOLD_OFFSETS = (10e-12, 16e-12, 22e-12, 28e-12, 34e-12, 40e-12, 46e-12, 52e-12, 58e-12)


def cycle_offsets():
    """Offset of every cycle and the case each belongs to.

    With FB 2 ns ahead the next FB edge comes before the reading of the cycle before it, so the
    lag cases follow the unread warm-up cycle and nothing that is read comes before them.
    """
    cycles = [(0.0, "warm-up")]
    for case, offset in LDET_CASES.items():
        cycles += [(offset, case)] * LDET_CYCLES
    cycles += [(offset, "sweep_lead") for offset in THRESHOLD_OFFSETS]
    cycles += [(-offset, "sweep_lag") for offset in THRESHOLD_OFFSETS]
    return cycles



def threshold_lines(sweeps):
    """Figure lines of the thresholds and notes, one sweep a sign: {case: (gaps, faults)}.

    A sweep whose readings do not switch once from clean to fault has no threshold, and its
    figures read failed, so that their rows fail while the readings above are still judged.
    """
    found, lines, notes = {}, [], []
    for case, (gaps, faults) in sweeps.items():
        try:
            found[case] = fit.lock_threshold(gaps, faults)
        except ModelError as error:
            notes.append(f"note: {case}: {error}")
    for case, name in (("sweep_lead", "threshold_lead_ps"), ("sweep_lag", "threshold_lag_ps")):
        lines.append(f"{name} = {found[case] * 1e12:.1f}" if case in found else f"{name} = failed")
    if len(found) == 2:
        lines.append(f"threshold_ps = {max(found.values()) * 1e12:.1f}")
        lines.append(f"threshold_least_ps = {min(found.values()) * 1e12:.1f}")
    else:
        lines += ["threshold_ps = failed", "threshold_least_ps = failed"]
    return lines, notes


def run(setting, args):
    cycles = cycle_offsets()
    offsets = np.array([offset for offset, _ in cycles])
    cases = np.array([case for _, case in cycles])
    references = FIRST_EDGE + T_REF * np.arange(len(cycles))
    stop = references[-1] + T_REF
    body = f"""Vdd vdd 0 {setting.vdd}
Vbench vbench 0 {setting.vdd}
Vref refsrc 0 pwl({clock_pwl(references, setting.vdd)})
Vfb fbsrc 0 pwl({clock_pwl(references + offsets, setting.vdd)})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xpfd vdd 0 vdd ref fb up upb dn dnb ldet pfd
Cup up 0 8f
Cupb upb 0 8f
Cdn dn 0 8f
Cdnb dnb 0 8f
Cldet ldet 0 3f
* the PFD's dynamic nodes have no DC path, which leaves the operating point NaN at ss and -40 C
.options rshunt=1e12
.tran {STEP} {stop} 0 {STEP}
"""
    waves = setting.run("ldet_cases", body, ["v(xpfd.refck)", "v(xpfd.fbck)", "v(ldet)"], stop)

    # LDET as the logic reads it: just before the next REF edge
    levels = np.array(measure.sample_levels(waves["time"], waves["v(ldet)"],
                                            references + T_REF - 200e-12, setting.vdd))
    missed = 0
    for case in LDET_CASES:
        read = levels[cases == case]
        expected = 0 if case == "locked" else 1
        print(f"ldet_{case} = {int(sum(read))}")
        missed += int(sum(read != expected))
    print(f"ldet_missed = {missed}")

    # threshold from the gaps at the flops' clock pins
    half = setting.vdd / 2
    refck = measure.crossings(waves["time"], waves["v(xpfd.refck)"], half)
    fbck = measure.crossings(waves["time"], waves["v(xpfd.fbck)"], half)
    if refck.size != len(cycles) or fbck.size != len(cycles):
        raise BenchError(f"{refck.size} REF and {fbck.size} FB edges at the PFD's pins, "
                         f"expected {len(cycles)}")
    gaps = fbck - refck
    locked = np.nonzero(cases == "locked")[0][0]
    sweeps = {}
    for sign, case in ((1, "sweep_lead"), (-1, "sweep_lag")):
        chosen = np.concatenate([[locked], np.nonzero(cases == case)[0]])
        sweeps[case] = (sign * gaps[chosen], levels[chosen])
    lines, notes = threshold_lines(sweeps)
    print("\n".join(lines))
    for note in notes:
        print(note, file=sys.stderr)
