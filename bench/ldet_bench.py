"""ldet mode: the PFD's lock-detect sampler with REF ahead, FB ahead and both in step."""
import numpy as np

import measure
from common import T_REF, reference_pwl

CELLS = ["pfd"]
PARENTS = []

STEP = 2e-12

# REF ahead of FB by this much; negative means FB leads
LDET_CASES = {"lead": 2e-9, "lag": -2e-9, "locked": 0.0}
LDET_STOP = 60e-9
LDET_CYCLES = 4


def run(setting, args):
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
* the PFD's dynamic nodes have no DC path, which leaves the operating point NaN at ss and -40 C
.options rshunt=1e12
.tran {STEP} {LDET_STOP} 0 {STEP}
"""
        waves = setting.run(f"ldet_{case}", body, ["v(ldet)"], LDET_STOP)
        # LDET as the logic reads it: just before each of the last REF edges
        instants = reference + T_REF * np.arange(2, LDET_CYCLES + 2) - 200e-12
        levels = measure.sample_levels(waves["time"], waves["v(ldet)"], instants, setting.vdd)
        expected = 0 if case == "locked" else 1
        print(f"ldet_{case} = {sum(levels)}")
        missed += sum(level != expected for level in levels)
    print(f"ldet_missed = {missed}")
