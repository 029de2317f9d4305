"""Edge-by-edge loop model and the linear loop figures."""
import dataclasses
import heapq
import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import interpolate, optimize, signal


class ModelError(ValueError):
    """Parameters or waveforms the model cannot use."""


# Gauss-Legendre nodes on [0, 1] for the phase integral
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)
_NODES = (_NODES + 1) / 2
_WEIGHTS = _WEIGHTS / 2

# longest stretch integrated with one set of nodes
MAX_CHUNK = 2e-9


# parameters

# How FB comes back after HOLD falls: "cnt" on the third CNT rising edge after the fall,
# "cnt_falling" on the third after the first CNT falling edge that follows it (the divider
# as built), "tank" with the whole chain started afresh.
RESTARTS = ("cnt", "cnt_falling", "tank")

@dataclass
class LoopParameters:
    controls: list
    bands: dict
    pump_up: list
    pump_down: list
    net_charge: float
    reset_pulse: float
    divider_delay: float
    r: float
    c1: float
    c2: float
    n: int = 24
    cnt_ratio: int = 8
    gain_lag: float = 0.0
    sampling_delay: float = 0.0
    ldet_strobe: float = 0.0
    vmid: float = 0.6
    vlo: float = 0.45
    vhi: float = 0.75
    hold_time_constant: float = 0.0
    hold_delay: float = 0.0
    fb_restart: str = "cnt"
    pump_controls: list = None
    curve_controls: list = field(default_factory=list)
    curve_offsets: list = field(default_factory=list)
    curve_charges: list = field(default_factory=list)
    curve_slopes: list = field(default_factory=list)
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.controls = [float(v) for v in self.controls]
        self.bands = {int(code): [float(f) for f in freqs] for code, freqs in self.bands.items()}
        self.pump_up = [float(i) for i in self.pump_up]
        self.pump_down = [float(i) for i in self.pump_down]
        if self.pump_controls is None:
            self.pump_controls = list(self.controls)
        self.pump_controls = [float(v) for v in self.pump_controls]

        controls = np.array(self.controls)
        if controls.size < 2 or np.any(np.diff(controls) <= 0):
            raise ModelError("the control points must rise, at least two of them")
        if not self.bands:
            raise ModelError("no oscillator band")
        for code, freqs in self.bands.items():
            if len(freqs) != controls.size or not np.all(np.isfinite(freqs)) or min(freqs) <= 0:
                raise ModelError(f"band {code} has no usable frequency at every control point")
        pump_controls = np.array(self.pump_controls)
        if pump_controls.size < 1 or np.any(np.diff(pump_controls) <= 0):
            raise ModelError("the pump's control points must rise")
        for name in ("pump_up", "pump_down"):
            values = getattr(self, name)
            if len(values) != pump_controls.size or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} needs one finite current at each pump control point")
        self._check_curve()
        scalars = ("net_charge", "reset_pulse", "divider_delay", "r", "c1", "c2", "gain_lag",
                   "sampling_delay", "ldet_strobe", "vmid", "vlo", "vhi", "hold_time_constant",
                   "hold_delay")
        for name in scalars:
            if not math.isfinite(float(getattr(self, name))):
                raise ModelError(f"{name} is not a number")
        if self.r <= 0 or self.c1 <= 0 or self.c2 < 0:
            raise ModelError("the filter needs R > 0, C1 > 0 and C2 >= 0")
        if self.hold_time_constant < 0:
            raise ModelError("the hold time constant can't be negative")
        if min(self.reset_pulse, self.divider_delay, self.gain_lag, self.sampling_delay,
               self.ldet_strobe, self.hold_delay) < 0:
            raise ModelError("delays cannot be negative")
        if self.fb_restart not in RESTARTS:
            raise ModelError(f"FB restarts on one of {RESTARTS}, not {self.fb_restart!r}")
        if self.n <= 0 or self.cnt_ratio <= 0 or self.n % self.cnt_ratio:
            raise ModelError("N must be a whole number of CNT periods")

    def _check_curve(self):
        self.curve_controls = [float(v) for v in self.curve_controls]
        self.curve_offsets = [[float(x) for x in row] for row in self.curve_offsets]
        self.curve_charges = [[float(q) for q in row] for row in self.curve_charges]
        self.curve_slopes = [float(k) for k in self.curve_slopes]
        count = len(self.curve_controls)
        if not count:
            if self.curve_offsets or self.curve_charges or self.curve_slopes:
                raise ModelError("a charge curve needs its control voltages")
            return
        if np.any(np.diff(self.curve_controls) <= 0):
            raise ModelError("the charge curves' control points must rise")
        if not (len(self.curve_offsets) == len(self.curve_charges) == len(self.curve_slopes) == count):
            raise ModelError("each charge curve needs its offsets, charges and slope near lock")
        for offsets, charges, slope in zip(self.curve_offsets, self.curve_charges, self.curve_slopes):
            if len(offsets) < 2 or len(offsets) != len(charges):
                raise ModelError("a charge curve needs one charge at each of two offsets or more")
            if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))
                    and math.isfinite(slope) and slope > 0):
                raise ModelError("a charge curve has a value that is not a number")
            if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) <= 0):
                raise ModelError("a charge curve's offsets and charges must rise together")

    def to_json(self):
        values = {f.name: getattr(self, f.name) for f in dataclasses.fields(self) if f.init}
        values["bands"] = {str(code): freqs for code, freqs in sorted(self.bands.items())}
        return json.dumps(values, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"loop parameters are not JSON: {error}") from error
        known = {f.name for f in dataclasses.fields(cls) if f.init}
        unknown = set(values) - known
        if unknown:
            raise ModelError(f"unknown loop parameters {sorted(unknown)}")
        try:
            return cls(**values)
        except TypeError as error:
            raise ModelError(str(error)) from error

    # oscillator table

    def _curve(self, band):
        if band not in self._curves:
            if band not in self.bands:
                raise ModelError(f"no band {band} in the oscillator table")
            self._curves[band] = interpolate.CubicSpline(self.controls, self.bands[band],
                                                         bc_type="natural")
        return self._curves[band]

    def frequency(self, band, vctrl):
        """Tank frequency, a natural spline through the table, straight beyond its ends."""
        curve = self._curve(band)
        v = np.asarray(vctrl, dtype=float)
        inside = np.clip(v, self.controls[0], self.controls[-1])
        f = curve(inside)
        outside = v != inside
        if np.any(outside):
            f = f + curve(inside, 1) * (v - inside)
        return float(f) if f.ndim == 0 else f

    def gain(self, band, vctrl):
        curve = self._curve(band)
        v = np.clip(np.asarray(vctrl, dtype=float), self.controls[0], self.controls[-1])
        k = curve(v, 1)
        return float(k) if k.ndim == 0 else k

    def lock_voltage(self, band, f_tank):
        """VCTRL at which band runs at f_tank."""
        low, high = -1.0, 2.5
        g = lambda v: self.frequency(band, v) - f_tank
        if g(low) * g(high) > 0:
            raise ModelError(f"band {band} never reaches {f_tank / 1e9:.4f} GHz")
        return optimize.brentq(g, low, high, xtol=1e-9)

    # pump table

    def up_current(self, vctrl):
        return float(np.interp(vctrl, self.pump_controls, self.pump_up))

    def down_current(self, vctrl):
        return float(np.interp(vctrl, self.pump_controls, self.pump_down))

    def pump_gain(self, vctrl):
        """Net charge per unit of phase near lock, the pump's gain in the linear loop."""
        if not self.curve_controls:
            return (self.up_current(vctrl) + self.down_current(vctrl)) / 2
        return float(np.interp(vctrl, self.curve_controls, self.curve_slopes))

    def switch_charge(self, error, vctrl):
        """Charge that ends a cycle of REF-to-FB error: the measured net charge less what the
        DC currents give over the UP and DN pulses.

        Each curve is held at its measured ends, so beyond them the pump's gain is its DC current.
        """
        up, down = self.up_current(vctrl), self.down_current(vctrl)
        mismatch = (up - down) * self.reset_pulse
        if not self.curve_controls:
            return self.net_charge - mismatch
        # charge below the DC currents' at each measured control
        shortfalls = []
        for control, offsets, charges in zip(self.curve_controls, self.curve_offsets,
                                             self.curve_charges):
            offsets, charges = np.array(offsets), np.array(charges)
            currents = np.where(offsets > 0, self.up_current(control), self.down_current(control))
            shortfalls.append(np.interp(error, offsets, charges - currents * offsets))
        return float(np.interp(vctrl, self.curve_controls, shortfalls)) - mismatch

    def preset(self, vset):
        try:
            return {"mid": self.vmid, "lo": self.vlo, "hi": self.vhi}[vset]
        except KeyError:
            raise ModelError(f"no preset {vset!r}") from None


# one interval of constant pump current

class _Stretch:
    """VCTRL, the C1 node and the lagged control over one interval of constant current.

    VCTRL is p0 + p1 t + p2 exp(-t / tau) and the varactors see it through a
    first-order lag, both solved in closed form.
    """

    def __init__(self, params, band, vctrl, c1_voltage, lagged, current, held=None):
        self.params, self.band = params, band
        r, c1, c2 = params.r, params.c1, params.c2
        if held is not None:
            self.p0, self.p1, self.p2, self.tau = held, 0.0, 0.0, 1.0
            self.d0 = self.d_inf = 0.0
        elif c2 > 0:
            total = c1 + c2
            self.tau = r * c1 * c2 / total
            self.d0 = vctrl - c1_voltage
            self.d_inf = current * r * c1 / total
            charge = c2 * vctrl + c1 * c1_voltage
            self.p0 = (charge + c1 * self.d_inf) / total
            self.p1 = current / total
            self.p2 = c1 * (self.d0 - self.d_inf) / total
        else:
            self.tau = 1.0
            self.d0 = self.d_inf = current * r
            self.p0, self.p1, self.p2 = c1_voltage + current * r, current / c1, 0.0

        self.lag = params.gain_lag
        if self.lag > 0:
            # a lag equal to the filter's time constant has a repeated root, so nudge it
            if abs(self.tau - self.lag) < 1e-6 * self.lag:
                self.lag *= 1 + 1e-5
            self.a = self.p2 * self.tau / (self.tau - self.lag)
            self.k = lagged - (self.p0 - self.p1 * self.lag + self.a)

    def vctrl(self, t):
        return self.p0 + self.p1 * t + self.p2 * np.exp(-t / self.tau)

    def c1_voltage(self, t):
        return self.vctrl(t) - (self.d_inf + (self.d0 - self.d_inf) * np.exp(-t / self.tau))

    def lagged(self, t):
        if self.lag <= 0:
            return self.vctrl(t)
        return (self.p0 + self.p1 * (t - self.lag) + self.a * np.exp(-t / self.tau)
                + self.k * np.exp(-t / self.lag))

    def cycles(self, t):
        """Tank cycles over [0, t], and the tank frequency at t."""
        points = np.append(_NODES * t, t)
        f = self.params.frequency(self.band, self.lagged(points))
        return t * float(np.dot(_WEIGHTS, f[:-1])), float(f[-1])

    def crossing(self, cycles, limit):
        """Time at which the tank has run the given cycles, within [0, limit]."""
        t = cycles / self.params.frequency(self.band, self.lagged(0.0))
        for _ in range(8):
            t = min(max(t, 0.0), limit)
            done, f = self.cycles(t)
            step = (cycles - done) / f
            t += step
            if abs(step) < 1e-18:
                break
        return min(max(t, 0.0), limit)


# loop

@dataclass
class Cycle:
    ref_time: float
    fb_time: float
    error: float
    cnt_edges: list
    ldet: bool
    vctrl: float


class Loop:
    """Edge-by-edge loop. The controls come from the logic (or a bench) between reference cycles."""

    def __init__(self, params, f_ref, band, vctrl, c1_voltage=None, phase_error=0.0, seed=None):
        if not (f_ref > 0 and math.isfinite(f_ref)):
            raise ModelError("the reference frequency must be positive")
        self.params = params
        self.period = 1 / f_ref
        self.band = band
        self.hold = False
        self.vset = "mid"
        self.pfd_en = True
        self.pump_scale = 1.0
        self.fb_held = False

        self.vctrl = float(vctrl)
        self.c1_voltage = self.vctrl if c1_voltage is None else float(c1_voltage)
        self.lagged = self.vctrl

        # A seed draws the dividers' starting phase, as after a cold start.
        if seed is not None:
            rng = np.random.default_rng(seed)
            phase_error += rng.uniform(-0.5, 0.5) * self.period

        # detector and pump
        self.up = self.dn = False
        self.up_at = self.dn_at = 0.0
        self.pump_on = {"up": False, "dn": False}
        self.reset_pending = False
        self.sampled_fault = False

        # dividers: the tank reaches its FB count phase_error - divider_delay after REF 0
        crossing = phase_error - params.divider_delay
        self.time = min(0.0, crossing)
        self.count = -1
        self.cycles_since = params.cnt_ratio - params.frequency(band, self.vctrl) * (crossing - self.time)
        self.last_count = -math.inf
        self.skip_count = False
        self.next_ref = 0.0
        self.fb_edges = []
        self.cnt_edges = []
        self.events = []
        self._sequence = 0

    # events

    def _push(self, time, kind, value=None):
        self._sequence += 1
        heapq.heappush(self.events, (time, self._sequence, kind, value))

    def _steer(self, time, side, state):
        self._push(time + self.params.sampling_delay, "pump", (side, state))

    def _handle(self, time, kind, value):
        p = self.params
        if kind == "ref":
            if self.pfd_en:
                if not self.up:
                    self.up, self.up_at = True, time
                    self._steer(time, "up", True)
                    if self.dn:
                        self._arm_reset(time)
                self._push(time + p.ldet_strobe, "strobe", "up")
        elif kind == "fb":
            self.fb_edges.append(time)
            if self.pfd_en:
                if not self.dn:
                    self.dn, self.dn_at = True, time
                    self._steer(time, "dn", True)
                    if self.up:
                        self._arm_reset(time)
                self._push(time + p.ldet_strobe, "strobe", "dn")
        elif kind == "cnt":
            self.cnt_edges.append(time)
        elif kind == "restart":
            self._restart(time)
        elif kind == "reset":
            self.reset_pending = False
            if self.up and self.dn:
                self.up = self.dn = False
                self._steer(time, "up", False)
                self._steer(time, "dn", False)
                self._push(time + p.sampling_delay, "switch_charge", self.dn_at - self.up_at)
        elif kind == "pump":
            side, state = value
            self.pump_on[side] = state
        elif kind == "switch_charge":
            self._switch_charge(value)
        elif kind == "strobe":
            if (self.up if value == "up" else self.dn):
                self.sampled_fault = True

    def _restart(self, time):
        self.fb_held = False
        self.fb_edges = []
        p = self.params
        if p.fb_restart == "tank":
            # the whole chain starts afresh, CNT with it
            self.count = 0
            self.cycles_since = 0.0
        elif p.fb_restart == "cnt":
            self.count = 1 if self.last_count > time else 0
        else:
            # CNT falls half a CNT period of tank cycles after each count. The first count
            # after that falling edge is the first that counts.
            half = p.cnt_ratio / 2
            cnt_period = p.cnt_ratio / p.frequency(self.band, self.vctrl)
            self.skip_count = False
            if self.last_count > time:
                self.count = 1 if self.last_count - time > cnt_period / 2 else 0
            else:
                phase = self.cycles_since - (self.time - time) * p.cnt_ratio / cnt_period
                self.count = 0
                self.skip_count = phase >= half

    def _arm_reset(self, time):
        if not self.reset_pending:
            self.reset_pending = True
            self._push(time + self.params.reset_pulse, "reset")

    def _switch_charge(self, error):
        if self.hold:
            return
        p = self.params
        charge = self.pump_scale * p.switch_charge(error, self.vctrl)
        if p.c2 > 0:
            self.vctrl += charge / p.c2
        else:
            self.c1_voltage += charge / p.c1
            self.vctrl += charge / p.c1

    def _current(self):
        p = self.params
        current = 0.0
        if self.pump_on["up"]:
            current += p.up_current(self.vctrl)
        if self.pump_on["dn"]:
            current -= p.down_current(self.vctrl)
        return self.pump_scale * current

    # continuous part

    def _integrate(self, stop):
        """Run the filter and tank towards stop, halting at the next divider count."""
        p = self.params
        span = min(stop - self.time, MAX_CHUNK)
        held = self.c1_voltage if self.hold else None
        stretch = _Stretch(p, self.band, self.vctrl, self.c1_voltage, self.lagged,
                           self._current(), held)
        cycles, _ = stretch.cycles(span)
        needed = p.cnt_ratio - self.cycles_since
        counted = self.cycles_since + cycles >= p.cnt_ratio
        if counted:
            span = stretch.crossing(needed, span)
        self.vctrl = float(stretch.vctrl(span))
        self.c1_voltage = float(stretch.c1_voltage(span))
        self.lagged = float(stretch.lagged(span))
        # land exactly on the next event so that it is handled at its own time
        self.time = stop if not counted and span == stop - self.time else self.time + span
        if counted:
            self.cycles_since = 0.0
            skipped, self.skip_count = self.skip_count, False
            if not skipped:
                self.count += 1
            self.last_count = self.time
            edge = self.time + p.divider_delay
            self._push(edge, "cnt")
            if not skipped and (self.count * p.cnt_ratio) % p.n == 0 and not self.fb_held:
                self._push(edge, "fb")
        else:
            self.cycles_since += cycles

    def advance(self):
        p = self.params
        ref_time = self.next_ref
        next_ref = ref_time + self.period
        self.next_ref = next_ref

        # In hold, C1 charges towards the preset through the ladder, the selector and its switch,
        # and VCTRL follows it on its own much smaller capacitance.
        if self.hold:
            target = p.preset(self.vset)
            tau = p.hold_time_constant
            settled = 1.0 if tau == 0 else -math.expm1(-self.period / tau)
            self.c1_voltage += (target - self.c1_voltage) * settled
            self.vctrl = self.c1_voltage
        if not self.pfd_en:
            self.up = self.dn = False
            self.pump_on = {"up": False, "dn": False}

        # HOLD holds FB's counter in reset while CNT runs on. HOLD falls on this edge, so the
        # PFD, enabled by the same edge, first compares the next one.
        quiet = self.fb_held
        if self.hold and not self.fb_held:
            self.fb_held = quiet = True
        releasing = self.fb_held and not self.hold
        # With fb_restart "cnt" CNT runs on and FB rises on the n / cnt_ratio-th CNT edge after
        # the release. A CNT edge counts if it leaves the divider after HOLD falls, and the
        # divider delay stands for CNT's own, so the count is released that much earlier in
        # the tank's time. With "cnt_falling" the same holds for the CNT falling edge that takes
        # the release. With "tank" FB comes n tank cycles and the divider delay after it.
        if releasing:
            release = ref_time + p.hold_delay
            if p.fb_restart != "tank":
                release -= p.divider_delay
            if release > self.time:
                self._push(release, "restart")
            else:
                self._restart(release)
        else:
            self._push(ref_time, "ref")
        self.cnt_edges = []
        self.sampled_fault = False
        self.fb_edges = self.fb_edges[-2:]
        while True:
            while self.events and self.events[0][0] <= self.time and self.events[0][0] < next_ref:
                time, _, kind, value = heapq.heappop(self.events)
                self._handle(time, kind, value)
            if self.time >= next_ref:
                break
            stop = min(next_ref, self.events[0][0]) if self.events else next_ref
            if stop <= self.time:
                stop = next_ref
            self._integrate(stop)

        cnt = [t for t in self.cnt_edges if t >= ref_time]
        if quiet:
            # no FB edge belongs to this REF edge
            return Cycle(ref_time, math.nan, math.nan, cnt, self.sampled_fault, self.vctrl)
        if not self.fb_edges:
            raise ModelError(f"no FB edge by {next_ref:.4e} s")
        fb_time = min(self.fb_edges, key=lambda t: abs(t - ref_time))
        return Cycle(ref_time, fb_time, fb_time - ref_time, cnt, self.sampled_fault, self.vctrl)


# linear loop

def loop_gain(frequency, i_cp, r, c1, c2, kvco, n, lag=0.0, delay=0.0):
    """Open-loop gain Icp/(2 pi) Z(s) 2 pi Kvco/(N s) at frequency (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = (r + 1 / (s * c1)) / (1 + s * c2 * (r + 1 / (s * c1)))
    return i_cp * impedance * kvco / (n * s) * np.exp(-s * delay) / (1 + s * lag)


def open_loop(i_cp, r, c1, c2, kvco, n, f_ref, lag=0.0, delay=0.0):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the linear loop."""
    if min(i_cp, r, c1, kvco, n, f_ref) <= 0 or c2 < 0 or lag < 0 or delay < 0:
        raise ModelError("the linear loop needs positive current, filter, gain, N and reference")

    def gain(f):
        return loop_gain(f, i_cp, r, c1, c2, kvco, n, lag, delay)

    low, high = 1e2, f_ref
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise ModelError("no crossover between 100 Hz and the reference frequency")
    crossover = 10 ** optimize.brentq(lambda x: abs(gain(10 ** x)) - 1,
                                      math.log10(low), math.log10(high), xtol=1e-12)

    omega = 2 * math.pi * crossover
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    phase = (math.atan(omega * tau_zero) - math.atan(omega * tau_pole)
             - math.atan(omega * lag) - omega * delay)
    margin = math.degrees(phase)

    def closed(f):
        g = gain(f)
        return abs(g / (1 + g))

    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    above = np.nonzero(closed(grid) >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ModelError("no closed-loop -3 dB frequency below the reference frequency")
    last = above[-1]
    bandwidth = 10 ** optimize.brentq(lambda x: closed(10 ** x) - 1 / math.sqrt(2),
                                      math.log10(grid[last]), math.log10(grid[last + 1]),
                                      xtol=1e-12)
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def step_response(i_cp, r, c1, c2, kvco, n, f_ref, step, duration, lag=0.0, delay=0.0,
                  points=2001):
    """REF-to-FB error after REF steps ahead by step from lock, from the linear loop.

    The delay enters as a third-order Pade approximant.
    """
    if min(i_cp, r, c1, kvco, n, f_ref, duration) <= 0 or c2 < 0:
        raise ModelError("the linear loop needs positive current, filter, gain, N and time")
    total = c1 + c2
    tau_pole = r * c1 * c2 / total
    k = i_cp * kvco / (n * total)
    numerator = np.poly1d([k * r * c1, k])
    denominator = np.poly1d([tau_pole, 1, 0, 0])
    if lag > 0:
        denominator = denominator * np.poly1d([lag, 1])
    if delay > 0:
        # approximant in s * delay, then scaled to s, to keep the fit well conditioned
        taylor = [(-1) ** j / math.factorial(j) for j in range(7)]
        pade_num, pade_den = interpolate.pade(taylor, 3)
        scale = delay ** np.arange(3, -1, -1)
        numerator = numerator * np.poly1d(pade_num.coeffs * scale)
        denominator = denominator * np.poly1d(pade_den.coeffs * scale)
    # E / X = 1 / (1 + G)
    system = signal.lti(denominator.coeffs, (denominator + numerator).coeffs)
    time = np.linspace(0.0, duration, points)
    _, response = signal.step(system, T=time)
    return time, step * response


def replay(params, f_ref, band, vctrl, c1_voltage, phase_error, cycles):
    """The loop bench's settling run in the model, one entry a reference cycle.

    vctrl[k] is VCTRL just before REF edge k, as the bench samples it.
    """
    loop = Loop(params, f_ref, band, vctrl, c1_voltage, phase_error)
    ref_time, error, before = [], [], [float(vctrl)]
    for _ in range(cycles):
        cycle = loop.advance()
        ref_time.append(cycle.ref_time)
        error.append(cycle.error)
        before.append(cycle.vctrl)
    return {"ref_time": np.array(ref_time), "error": np.array(error),
            "vctrl": np.array(before[:-1])}
