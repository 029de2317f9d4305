"""drift mode: the band the search lands on at one temperature end, and its VCTRL at the other."""
import copy
import math
import re
import sys

import measure
import model_bench
import vco_bench
from common import N_DIV, ROOT, BenchError

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import ModelError  # noqa: E402

CELLS = ["bias", "vreg", "coil", "vco", "tspc", "splitter"]
PARENTS = []

TEMPERATURE_ENDS = (-40.0, 125.0)
REFERENCES = model_bench.REFERENCES
BANK_CODES = model_bench.BANK_CODES
BANK_CONTROL = 0.6
# The landing lies within half a band step (about 0.07 V) of VMID, so the window's middle
# fixes it and the fit picks the band.
CONTROLS = (0.50, 0.60, 0.70)

# The tank runs 21 to 26 MHz faster cold, about 0.15 V of VCTRL, so the other end's run
# steps from the landing by 0.08 V towards the needed VCTRL, reading the shift at the landing
# itself. A needed VCTRL past the last step is found again over the wide sets.
OTHER_STEP = 0.08
OTHER_STEPS = 4
COLDER_CONTROLS = (0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
HOTTER_CONTROLS = (0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10)
# the other end's tank must move by more than this, or its temperature never reached the deck
LEAST_SHIFT = 2e6


class DriftError(BenchError):
    """A tuning curve or header that the drift measurement cannot use."""


# temperature in the header

TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def header_temperature(header):
    found = TEMP_LINE.findall(header)
    if len(found) != 1:
        raise DriftError(f"the header sets the temperature {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise DriftError(f"the header's temperature {found[0]!r} is not a number") from None


def with_temperature(header, temp):
    header_temperature(header)
    return TEMP_LINE.sub(f".temp {temp:g}", header)


def other_end(temp, ends=TEMPERATURE_ENDS):
    """The end of the temperature range farther from temp."""
    low, high = ends
    return high if abs(high - temp) >= abs(temp - low) else low


# tuning curves

def lock_voltage(controls, freqs, target):
    """VCTRL at which a band's measured curve reaches target, by linear interpolation.

    The curve must rise and cover target, so a band that cannot reach it fails rather than
    reading a window end.
    """
    if len(controls) != len(freqs):
        raise DriftError("one frequency a control voltage")
    if not all(math.isfinite(x) for x in [*controls, *freqs, target]):
        raise DriftError("a tuning point or the target is not a number")
    try:
        return measure.interpolate_control(list(zip(controls, freqs)), target)
    except measure.MeasureError as error:
        raise DriftError(str(error)) from None


def landing_band(table, controls, target, vmid):
    """Band whose lock voltage is nearest vmid and that voltage, over the bands of table
    (code to frequencies at controls) that reach target inside controls."""
    reached = {}
    for code, freqs in table.items():
        if freqs[0] <= target <= freqs[-1]:
            reached[code] = lock_voltage(controls, freqs, target)
    if not reached:
        raise DriftError(f"no band reaches {target / 1e9:.4f} GHz within "
                         f"{min(controls):.2f} to {max(controls):.2f} V")
    code = min(reached, key=lambda c: (abs(reached[c] - vmid), c))
    return code, reached[code]


def other_controls(landing, colder):
    """Control voltages of the other end's run, from the landing towards the needed VCTRL."""
    sign = -1 if colder else 1
    return [round(landing + sign * k * OTHER_STEP, 4) for k in range(OTHER_STEPS)]


def vctrl_shifts(needed, landings):
    """VCTRL needed at the other end less the landing, for each reference."""
    if not needed or set(needed) != set(landings):
        raise DriftError("one needed VCTRL and one landing a reference")
    shifts = {f_ref: needed[f_ref] - landings[f_ref] for f_ref in needed}
    if not all(math.isfinite(v) for v in shifts.values()):
        raise DriftError("a needed VCTRL or a landing is not a number")
    return shifts


def largest_shift(shifts):
    """Reference and shift of the largest magnitude."""
    if not shifts:
        raise DriftError("no VCTRL shift to judge")
    f_ref = max(shifts, key=lambda f: (abs(shifts[f]), f))
    return f_ref, shifts[f_ref]


def drift_extremes(needed):
    """Highest and lowest needed VCTRL over the references."""
    values = list(needed.values())
    if not values:
        raise DriftError("no needed VCTRL to judge")
    return max(values), min(values)


def tag(f_ref):
    return f"{f_ref / 1e6:g}".replace(".", "p")


# runs

def bias_ladder(setting):
    """VMID, VLO and VHI from the bias ladder at its operating point, in the oscillator deck."""
    deck = f"""* voltquietclock ladder
.include header.spice
.include cells.spice
{vco_bench.oscillator_lines(setting, 0, BANK_CONTROL)}
.op
.control
run
print v(vmid)
print v(vlo)
print v(vhi)
.endc
.end
"""
    _, log = setting.simulate("ladder", deck)
    return ladder_levels(log)


def ladder_levels(log):
    """VMID, VLO and VHI printed by the ladder's operating point, in rising order."""
    levels = {}
    for name in ("vmid", "vlo", "vhi"):
        values = [line.split("=")[1] for line in log.splitlines()
                  if line.strip().startswith(f"v({name})")]
        if len(values) != 1:
            raise DriftError(f"the operating point printed {len(values)} values of {name.upper()}, not one")
        try:
            levels[name] = float(values[0])
        except ValueError:
            raise DriftError(f"{name.upper()} reads {values[0].strip()!r}") from None
    vmid, vlo, vhi = levels["vmid"], levels["vlo"], levels["vhi"]
    if not 0.2 < vlo < vmid < vhi < 1.0:
        raise DriftError(f"the ladder reads VLO {vlo:.3f}, VMID {vmid:.3f} and VHI {vhi:.3f} V, "
                         "not rising inside 0.20 to 1.00 V")
    return vmid, vlo, vhi


def curve(setting, name, code, controls):
    return vco_bench.stepped_frequencies(setting, name, code, list(controls),
                                         first=vco_bench.BAND_RUN, dwell=vco_bench.BAND_DWELL)


def landings(setting, vmid):
    """Band, landing VCTRL and measured curve for each reference at this end.

    The bank at one control and the fit pick the bands, each picked band is run over the
    window, and the fit is redone until every band it picks has been run.
    """
    bank = [(code, BANK_CONTROL, curve(setting, f"bank_{code}", code, [BANK_CONTROL])[0])
            for code in BANK_CODES]
    try:
        coarse, _ = fit.bank_fit(bank, [BANK_CONTROL])
    except ModelError as error:
        raise DriftError(str(error)) from None
    picked = {min(coarse, key=lambda c: abs(coarse[c][0] - N_DIV * f)) for f in REFERENCES}
    measured = {}
    for _ in range(3):
        for code in sorted(picked - set(measured)):
            measured[code] = curve(setting, f"band_{code}", code, CONTROLS)
        points = [p for p in bank if p[0] not in measured]
        points += [(code, v, f) for code, freqs in measured.items() for v, f in zip(CONTROLS, freqs)]
        try:
            table, misfit = fit.bank_fit(points, CONTROLS)
        except ModelError as error:
            raise DriftError(str(error)) from None
        found = {f: landing_band(table, CONTROLS, N_DIV * f, vmid) for f in REFERENCES}
        picked = {code for code, _ in found.values()}
        if picked <= set(measured):
            if misfit > model_bench.MISFIT_LIMIT:
                raise DriftError(f"the bank fit misses a measured tank frequency by {misfit / 1e6:.2f} MHz")
            return found, measured, misfit
    raise DriftError(f"the fit still picks unmeasured bands {sorted(picked - set(measured))}")


def run(setting, args):
    temp = header_temperature(setting.header)
    other = other_end(temp)
    print(f"temp_c = {temp:g}")
    print(f"other_temp_c = {other:g}")
    vmid, vlo, vhi = bias_ladder(setting)
    print(f"vmid_v = {vmid:.4f}")
    print(f"vlo_v = {vlo:.4f}")
    print(f"vhi_v = {vhi:.4f}")

    found, measured, misfit = landings(setting, vmid)
    print(f"tank_misfit_mhz = {misfit / 1e6:.3f}")

    # the landed bands at the other end, same supply and passives
    there = copy.copy(setting)
    there.header = with_temperature(setting.header, other)
    colder = other < temp
    needed = {}
    for f_ref, (code, landing) in found.items():
        target = N_DIV * f_ref
        controls = other_controls(landing, colder)
        freqs = curve(there, f"other_{tag(f_ref)}", code, controls)
        shift = freqs[0] - target
        print(f"shift_mhz_{tag(f_ref)} = {shift / 1e6:.2f}")
        if abs(shift) < LEAST_SHIFT:
            raise DriftError(f"band {code} moved {shift / 1e6:.2f} MHz from {temp:g} to {other:g} C, "
                             "so the other end's temperature did not reach the deck")
        if not min(freqs) <= target <= max(freqs):
            controls = COLDER_CONTROLS if colder else HOTTER_CONTROLS
            freqs = curve(there, f"other_wide_{tag(f_ref)}", code, controls)
        needed[f_ref] = lock_voltage(controls, freqs, target)
        print(f"band_{tag(f_ref)} = {code}")
        print(f"landing_v_{tag(f_ref)} = {landing:.4f}")
        print(f"needed_v_{tag(f_ref)} = {needed[f_ref]:.4f}")

    # the band stays held, so the row judges how far VCTRL moves from its landing
    shifts = vctrl_shifts(needed, {f_ref: landing for f_ref, (_, landing) in found.items()})
    for f_ref, shift in shifts.items():
        print(f"vctrl_shift_v_{tag(f_ref)} = {shift:.4f}")
    highest, lowest = drift_extremes(needed)
    print(f"needed_vctrl_max_v = {highest:.4f}")
    print(f"needed_vctrl_min_v = {lowest:.4f}")
    _, shift = largest_shift(shifts)
    print(f"drift_shift_signed_v = {shift:.4f}")
    print(f"drift_shift_v = {abs(shift):.4f}")
