"""Phase noise and random jitter: impulse sensitivity, cyclostationary noise, loop shaping, integration."""
import math
import re

import numpy as np
from scipy import interpolate

from model.loop import loop_gain

# the specification's integration band
BAND = (10e3, 50e6)


class NoiseError(ValueError):
    """Noise data or waveforms the estimate cannot use."""


def _finite(name, *arrays):
    for values in arrays:
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise NoiseError(f"{name}: non-finite value")


# integration

def band_grid(points_per_decade=100):
    """Offset frequencies (Hz) spanning the integration band, log spaced."""
    decades = math.log10(BAND[1] / BAND[0])
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]),
                       int(round(decades * points_per_decade)) + 1)


def power_law_integral(frequency, density):
    """Integral of a density given at rising frequencies, exact where it is a power law between points."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    _finite("density", f, s)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("the density needs two or more points at rising positive frequencies")
    if np.any(s < 0):
        raise NoiseError("negative noise density")
    total = 0.0
    for fa, fb, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if sa == 0 or sb == 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        slope = math.log(sb / sa) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def in_band(frequency, density):
    """The density cut to the integration band, its ends interpolated as power laws."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    _finite("density", f, s)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0):
        raise NoiseError("the density needs rising frequencies")
    low, high = BAND
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the density covers {f[0]:.4g} to {f[-1]:.4g} Hz, not the whole band")
    if np.any(s <= 0):
        raise NoiseError("the density must be positive to interpolate")
    inside = (f > low) & (f < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(f), np.log(s)))
    return (np.concatenate(([low], f[inside], [high])),
            np.concatenate(([ends[0]], s[inside], [ends[1]])))


def rj_seconds(frequency, l_dbc, f_carrier):
    """RMS jitter of a carrier from its single-sideband phase noise L(f) (dBc/Hz) over the band."""
    f = np.asarray(frequency, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    _finite("phase noise", f, level)
    f, density = in_band(f, 10 ** (level / 10))
    return math.sqrt(2 * power_law_integral(f, density)) / (2 * math.pi * f_carrier)


def phase_to_dbc(phase_density):
    """L(f) in dBc/Hz from a single-sided phase density (rad^2/Hz)."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# impulse sensitivity

def phase_of(instants, rises):
    """Phase (rad, 0 to 2 pi) of each instant within the cycle that starts at the last rising edge."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for t in np.atleast_1d(instants):
        k = np.searchsorted(rises, t, side="right") - 1
        if k < 0 or k + 1 >= rises.size:
            raise NoiseError(f"no whole cycle around {t:.4e} s")
        phases.append(2 * math.pi * (t - rises[k]) / (rises[k + 1] - rises[k]))
    return np.array(phases)


def edge_shift(reference, kicked):
    """Kicked edge time less the matching reference edge time, at each reference edge."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    _finite("edges", reference, kicked)
    if reference.size < 4 or kicked.size < 4:
        raise NoiseError("too few edges to compare")
    count = min(reference.size, kicked.size)
    shift = kicked[:count] - reference[:count]
    spacing = np.median(np.diff(reference))
    if np.any(np.abs(shift) > spacing / 4):
        raise NoiseError("the kicked run lost or gained an edge against the reference run")
    return reference[:count], shift


def kick_phase_shifts(reference, kicked, kicks, frequency, settle, window):
    """Phase step (rad, positive when the kicked run leads) across each kick.

    reference and kicked are the same run's edges without and with the kicks. Each step is the
    mean edge shift over window after settle, less that over window just before the kick.
    """
    times, shift = edge_shift(reference, kicked)
    steps = []
    for t in np.atleast_1d(kicks):
        before = (times > t - window) & (times < t)
        after = (times > t + settle) & (times < t + settle + window)
        if before.sum() < 2 or after.sum() < 2:
            raise NoiseError(f"no edges to read the kick at {t:.4e} s")
        steps.append(-2 * math.pi * frequency * (shift[after].mean() - shift[before].mean()))
    return np.array(steps)


def kick_leads(reference, kicked, kicks, frequency, window):
    """Phase lead (rad) of the kicked run over the reference run just before each kick.

    The kicks land at fixed times, so each lands this much later in the kicked run's own cycle
    than in the reference run's. It is the mean over window before the kick, as in
    kick_phase_shifts.
    """
    times, shift = edge_shift(reference, kicked)
    leads = []
    for t in np.atleast_1d(kicks):
        before = (times > t - window) & (times < t)
        if before.sum() < 2:
            raise NoiseError(f"no edges before the kick at {t:.4e} s")
        leads.append(-2 * math.pi * frequency * shift[before].mean())
    return np.array(leads)


def linearity_deviation(phases, steps, repeat_phases, repeated, charges, scale):
    """How far each kick's sensitivity moves when the kick is repeated at scale times its charge.

    steps and repeated are the phase steps of the same kicks in two runs read against one
    reference run, the second with every charge times scale, and phases and repeat_phases are
    where each kick landed in its own run. Each repeat is compared with the first run's
    sensitivity at its own phase, and each move is a share of that sensitivity's rms. Whatever
    earlier kicks leave behind in a run scales with its charges as well, so it drops out and only
    a response that is not linear in the charge stays.
    """
    steps, repeated, charges = (np.asarray(x, dtype=float) for x in (steps, repeated, charges))
    _finite("kick steps", steps, repeated, charges, scale, phases, repeat_phases)
    if steps.ndim != 1 or repeated.shape != steps.shape or np.shape(repeat_phases) != steps.shape:
        raise NoiseError("the two runs need the same kicks")
    if charges.shape != steps.shape:
        raise NoiseError("one charge for every kick")
    if np.any(charges == 0) or scale == 0 or scale == 1:
        raise NoiseError("the kicks and their repeats need different nonzero charges")
    sensitivity = steps / charges
    rms = math.sqrt(np.mean(sensitivity ** 2))
    if rms == 0:
        raise NoiseError("the kicks moved no phase")
    curve = periodic(phases, sensitivity)
    return np.abs(repeated / (scale * charges) - curve(repeat_phases)) / rms


def impulse_sensitivity(rises, reference, kicked, kicks, charges, frequency, settle, window):
    """Phase (rad) and sensitivity (rad/C) of each kick, sorted by phase."""
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(np.atleast_1d(kicks)))
    if np.any(charges == 0):
        raise NoiseError("a kick without charge")
    phases = phase_of(kicks, rises)
    steps = kick_phase_shifts(reference, kicked, kicks, frequency, settle, window)
    order = np.argsort(phases)
    return phases[order], (steps / charges)[order]


def periodic(phases, values):
    """Function of phase, a periodic cubic spline through the points."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    _finite("sensitivity", phases, values)
    if phases.size < 4:
        raise NoiseError("too few phases")
    order = np.argsort(np.mod(phases, 2 * math.pi))
    x, y = np.mod(phases, 2 * math.pi)[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two kicks at one phase")
    spline = interpolate.CubicSpline(np.append(x, x[0] + 2 * math.pi), np.append(y, y[0]),
                                     bc_type="periodic")

    def curve(phase):
        return spline(x[0] + np.mod(np.asarray(phase, dtype=float) - x[0], 2 * math.pi))
    return curve


# cyclostationary tank noise, in the impulse-sensitivity form of "A General Theory of Phase
# Noise in Electrical Oscillators"

def signed_amplitudes(plus, minus, both):
    """Amplitudes into the two tank nodes from PSDs into each node and into both together.

    The relative sign comes from the PSD of the sum. The larger amplitude is taken positive.
    """
    plus, minus, both = (np.asarray(x, dtype=float) for x in (plus, minus, both))
    _finite("tank noise", plus, minus, both)
    if np.any(plus < 0) or np.any(minus < 0) or np.any(both < 0):
        raise NoiseError("negative noise density")
    a, b = np.sqrt(plus), np.sqrt(minus)
    sign = np.where(both >= plus + minus, 1.0, -1.0)
    b = b * sign
    flip = np.abs(b) > a
    return np.where(flip, a * sign, a), np.where(flip, np.abs(b), b)


def tank_rate_density(sensitivity, phases, plus, minus, both, coherent):
    """Density (rad^2/s^2/Hz) of the phase rate from one noise source sampled at phases.

    sensitivity is the ISF of the plus node (rad/C); the minus node's is the same half a cycle
    later. plus, minus and both are the source's PSDs (A^2/Hz) at each frozen phase. White noise
    adds as the mean square over the cycle, slow (flicker) noise as the square of the mean.
    """
    a, b = signed_amplitudes(plus, minus, both)
    phases = np.asarray(phases, dtype=float)
    rate = sensitivity(phases) * a + sensitivity(phases + math.pi) * b
    return float(np.mean(rate) ** 2) if coherent else float(np.mean(rate ** 2))


def tank_rate_split(sensitivity, phases, baseband, carrier):
    """DC-term density at each offset and the other harmonics' density of one tank noise source.

    baseband holds the source's whole (plus, minus, both) PSDs at each offset, white and flicker
    alike, which only the ISF's DC term carries to the carrier. carrier holds its white PSDs near
    the carrier, which the other harmonics carry: their share is the mean square over the cycle
    less the square of the mean, the DC term's own.
    """
    dc = np.array([tank_rate_density(sensitivity, phases, *densities, coherent=True)
                   for densities in baseband])
    whole = tank_rate_density(sensitivity, phases, *carrier, coherent=False)
    mean = tank_rate_density(sensitivity, phases, *carrier, coherent=True)
    return dc, max(whole - mean, 0.0)


def free_running_density(rate_density, frequency):
    """Single-sided phase density (rad^2/Hz) of a free-running oscillator from its phase-rate density."""
    f = np.asarray(frequency, dtype=float)
    return np.asarray(rate_density, dtype=float) / (2 * math.pi * f) ** 2


# loop shaping

def loop_transfers(frequency, params, band, vctrl):
    """Open-loop gain and the tuning gain (Hz/V) of the loop at its lock point."""
    kvco = params.gain(band, vctrl)
    current = params.pump_gain(vctrl)
    gain = loop_gain(frequency, current, params.r, params.c1, params.c2, kvco, params.n,
                     params.gain_lag, params.sampling_delay + params.divider_delay)
    return gain, kvco, current


def high_pass(gain):
    return np.abs(1 / (1 + gain)) ** 2


def low_pass(gain):
    return np.abs(gain / (1 + gain)) ** 2


def tuning_voltage_phase(voltage_density, kvco, gain, frequency):
    """Tank phase density from voltage noise at the tuning node (V^2/Hz), high-passed by the loop."""
    f = np.asarray(frequency, dtype=float)
    return np.asarray(voltage_density) * (kvco / f) ** 2 * high_pass(gain)


def pump_current_phase(current_density, pump_current, n, gain):
    """Tank phase density from pump current noise (A^2/Hz), low-passed by the closed loop."""
    return np.asarray(current_density) * (2 * math.pi * n / pump_current) ** 2 * low_pass(gain)


def timing_phase(timing_density, f_tank, gain=None):
    """Tank phase density from timing noise (s^2/Hz), low-passed when it is inside the loop."""
    density = np.asarray(timing_density) * (2 * math.pi * f_tank) ** 2
    return density if gain is None else density * low_pass(gain)


def sampled_timing_density(sigma, rate):
    """Single-sided density (s^2/Hz) of white edge jitter sigma (s rms) sampled at rate (Hz)."""
    return 2 * sigma ** 2 / rate


def switched_density(white, flicker, duty):
    """Low-frequency density of a source connected for a fraction duty of each cycle."""
    if not 0 < duty <= 1:
        raise NoiseError(f"on-time fraction {duty} outside (0, 1]")
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


# ngspice noise summaries

_ENTRY = re.compile(r"^(onoise_total\S*(?: [^=]*?)?) = (\S+)$")


def read_noise_points(text, names):
    """Integrated output noise (V rms) of every source, one dict for each named point.

    Each point's block starts with a line 'noise_point NAME' and holds ngspice's 'print all' of
    the integrated plot. A missing point, an empty block or a non-number fails.
    """
    blocks, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("noise_point "):
            current = line.split(maxsplit=1)[1]
            blocks[current] = {}
            continue
        found = _ENTRY.match(line)
        if found and current is not None:
            try:
                value = float(found.group(2))
            except ValueError:
                raise NoiseError(f"point {current}: {line!r} is not a number") from None
            if not math.isfinite(value):
                raise NoiseError(f"point {current}: {line!r} is not finite")
            name = found.group(1)[len("onoise_total"):].lstrip("_")
            blocks[current][name] = blocks[current].get(name, 0.0) + value ** 2
    for name in names:
        if name not in blocks:
            raise NoiseError(f"no noise summary for point {name}")
        if "" not in blocks[name]:
            raise NoiseError(f"point {name} has no total output noise")
    return blocks


def _owner(name, names):
    """The longest other name that name extends by '_' and a source's tag, or None."""
    cut = name.rfind("_")
    while cut > 0:
        if name[:cut] in names:
            return name[:cut]
        cut = name.rfind("_", 0, cut)
    return None


def device_densities(summary, bandwidth):
    """Total and flicker PSD (V^2/Hz) of each device from one point's integrated summary.

    A device's total is the sum of its own sources. ngspice's line for the whole device is not
    used, because for the kit's compiled models it does not hold that sum.
    """
    if bandwidth <= 0:
        raise NoiseError("the noise bandwidth must be positive")
    names = set(summary) - {""}
    owners = {name: _owner(name, names) for name in names}
    parents = set(owners.values()) - {None}
    devices = {}
    for name in names:
        owner = owners[name]
        if name in parents:
            continue
        device = owner or name
        total, flicker = devices.get(device, (0.0, 0.0))
        slow = summary[name] if owner and re.search(r"flicker|1overf|1/f", name) else 0.0
        devices[device] = (total + summary[name], flicker + slow)
    total = sum(value for value, _ in devices.values())
    if not math.isclose(total, summary[""], rel_tol=0.02, abs_tol=1e-40):
        raise NoiseError(f"the sources add up to {total:.4e}, not the total {summary['']:.4e}")
    return {device: (value / bandwidth, slow / bandwidth) for device, (value, slow) in devices.items()}


def block_of(device):
    """Instance of the top deck a device belongs to (xvco, xbias, ...), or 'bench'."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 and parts[1].startswith("x") else "bench"
