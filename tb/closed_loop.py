"""The control logic in Icarus with the loop model closing its loops."""
import dataclasses
import heapq
import json
import math
import pathlib
import sys

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from model.loop import Loop, LoopParameters  # noqa: E402
from model.drift import TankDrift  # noqa: E402

NOMINAL_PARAMS = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "loop_nominal.json"

VSET_NAMES = {0: "mid", 1: "lo", 2: "hi"}
ADDR_CTRL, ADDR_BAND_OVR, ADDR_STATUS, ADDR_BAND, ADDR_COUNT_LOW, ADDR_COUNT_HIGH = range(6)
CTRL_ENABLE, CTRL_RESTART, CTRL_OVERRIDE = 1, 2, 4
STATE_LOCKED, STATE_FAIL = 6, 7

OUTPUTS = ("en", "hold", "vset", "band", "pfd_en", "locked", "lock_lost", "search_fail", "reg_rdata")

# CNT high time; the fastest band gives a CNT period near 3.1 ns
CNT_HIGH_PS = 1000
LOCK_ERROR = 25e-12


class BenchError(RuntimeError):
    pass


def load_params(path=None):
    path = pathlib.Path(path or cocotb.plusargs.get("vqc_params") or NOMINAL_PARAMS)
    text = path.read_text()
    params = LoopParameters.from_json(text)
    # parameters that name no restart follow the divider as built
    if "fb_restart" not in json.loads(text):
        params = dataclasses.replace(params, fb_restart="cnt_falling")
    return params


def shifted(params, offset):
    """The same parameters with every band moved by offset (Hz)."""
    values = json.loads(params.to_json())
    values["bands"] = {code: [f + offset for f in freqs] for code, freqs in values["bands"].items()}
    return LoopParameters.from_json(json.dumps(values))


def scaled_gain(params, factor):
    """The same parameters with each band's tuning scaled about VMID."""
    values = json.loads(params.to_json())
    for code, freqs in values["bands"].items():
        middle = params.frequency(int(code), params.vmid)
        values["bands"][code] = [middle + factor * (f - middle) for f in freqs]
    return LoopParameters.from_json(json.dumps(values))


def to_ps(seconds):
    return int(round(seconds * 1e12))


class Record:
    __slots__ = ("ref_time", "error", "vctrl", "ldet", "cnt_edges", "en", "hold", "vset", "band", "pfd_en",
                 "locked", "lock_lost", "search_fail")


class ClosedLoop:
    """Drives clk_ref, clk_cnt and ldet from the model and feeds the logic's controls back.

    The controls read after a REF edge steer the model from the next edge on,
    so the model sees the logic one reference cycle late.
    """

    def __init__(self, dut, params, f_ref, vctrl=0.0, pump_scale=1.0, seed=None):
        self.dut = dut
        self.params = params
        self.f_ref = f_ref
        self.period = 1 / f_ref
        # a cold start: VCTRL and C1 at rest
        self.loop = Loop(params, f_ref, band=0, vctrl=vctrl, c1_voltage=vctrl, seed=seed)
        self.loop.pump_scale = pump_scale
        self.loop.hold = False
        self.loop.pfd_en = False
        self.band_offset = 0
        self.forced_ldet = set()
        self.cnt_drop = 0
        self.cnt_seen = 0
        self.records = []
        self.events = []
        self.sequence = 0
        self.now_ps = 0
        self.offset_ps = 0
        self.bus = (0, 0, 0)
        self.drift = TankDrift(self.loop)

    # low level

    def _push(self, time_ps, signal, value):
        self.sequence += 1
        heapq.heappush(self.events, (time_ps, self.sequence, signal, value))

    async def _run_events(self, until_ps):
        while self.events and self.events[0][0] <= until_ps:
            time_ps, _, signal, value = heapq.heappop(self.events)
            if time_ps < self.now_ps:
                raise BenchError(f"an event at {time_ps} ps lies in the past")
            if time_ps > self.now_ps:
                await Timer(time_ps - self.now_ps, unit="ps")
                self.now_ps = time_ps
            signal.value = value

    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is {value} at {self.now_ps} ps")
        return int(value)

    async def start(self):
        dut = self.dut
        for name, value in (("clk_ref", 0), ("clk_cnt", 0), ("ldet", 0), ("rst_n", 0),
                            ("reg_we", 0), ("reg_addr", 0), ("reg_wdata", 0)):
            getattr(dut, name).value = value
        await Timer(1, unit="ns")
        self.now_ps = int(get_sim_time(unit="ps"))
        self.offset_ps = self.now_ps + 1000
        for _ in range(4):
            await self.step()
        dut.rst_n.value = 1
        for _ in range(4):
            await self.step()

    async def step(self):
        """One reference cycle: model, then the logic up to the REF falling edge."""
        dut, loop = self.dut, self.loop
        if self.records:
            last = self.records[-1]
            loop.band = min(15, max(0, last.band + self.band_offset))
            loop.hold = bool(last.hold)
            if last.vset not in VSET_NAMES:
                raise AssertionError(f"vset {last.vset} selects no preset")
            loop.vset = VSET_NAMES[last.vset]
            loop.pfd_en = bool(last.pfd_en)
        self.drift.before_edge()
        cycle = loop.advance()

        edge = self.offset_ps + to_ps(cycle.ref_time)
        fall = edge + to_ps(self.period / 2)
        self._push(edge, dut.clk_ref, 1)
        self._push(fall, dut.clk_ref, 0)
        ldet = cycle.ldet or len(self.records) in self.forced_ldet
        self._push(fall, dut.ldet, int(ldet))
        previous = None
        for time in cycle.cnt_edges:
            self.cnt_seen += 1
            if self.cnt_drop and self.cnt_seen % self.cnt_drop == 0:
                continue
            rise = self.offset_ps + to_ps(time)
            if previous is not None and rise - previous <= CNT_HIGH_PS:
                raise BenchError(f"CNT edges {rise - previous} ps apart")
            self._push(rise, dut.clk_cnt, 1)
            self._push(rise + CNT_HIGH_PS, dut.clk_cnt, 0)
            previous = rise
        await self._run_events(fall)

        # register port, sampled at the next REF edge
        dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = self.bus

        record = Record()
        record.ref_time = cycle.ref_time
        record.error = cycle.error
        record.vctrl = cycle.vctrl
        record.ldet = ldet
        record.cnt_edges = cycle.cnt_edges
        for name in Record.__slots__[5:]:
            setattr(record, name, self._read(name))
        self._read("reg_rdata")
        previous = self.records[-1] if self.records else None
        self.records.append(record)

        # invariants of every cycle
        if previous and record.band != previous.band and not (previous.hold and record.hold):
            raise AssertionError(f"band {previous.band} to {record.band} with HOLD low on either side")
        if record.pfd_en and record.hold:
            raise AssertionError("PFD enabled while HOLD is high")
        if (record.hold or record.pfd_en) and not record.en:
            raise AssertionError("HOLD or PFD enabled with en low")
        if record.locked and (record.search_fail or not record.pfd_en):
            raise AssertionError("locked with search_fail or with the PFD off")
        return record

    # register port

    async def write(self, address, data):
        self.bus = (1, address, data)
        await self.step()
        self.bus = (0, address, 0)
        await self.step()

    async def read(self, address):
        self.bus = (0, address, 0)
        await self.step()
        await self.step()
        return self._read("reg_rdata")

    # runs

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, done, limit):
        """Steps until done(record) holds; returns the number of cycles run or None."""
        for count in range(1, limit + 1):
            if done(await self.step()):
                return count
        return None

    async def settle_in_lock(self, confirm, limit):
        """Steps until locked and within LOCK_ERROR for the last confirm cycles."""
        streak = 0
        for _ in range(limit):
            record = await self.step()
            streak = streak + 1 if record.locked and abs(record.error) <= LOCK_ERROR else 0
            if streak >= confirm:
                return True
        return False

    # figures

    def first_time(self, test, start=0):
        for record in self.records[start:]:
            if test(record):
                return record.ref_time
        return None

    def lock_time(self, start=0):
        """From EN, the later of locked rising and the error settling within 25 ps for good."""
        records = self.records[start:]
        enabled = self.first_time(lambda r: r.en, start)
        rise = None
        for previous, record in zip(records, records[1:]):
            if record.locked and not previous.locked:
                rise = record.ref_time
        if enabled is None or rise is None or not records[-1].locked:
            return None
        settled = None
        for record in reversed(records):
            # a cycle without an FB edge (NaN) is not settled
            if not abs(record.error) <= LOCK_ERROR:
                break
            settled = record.ref_time
        if settled is None:
            return None
        return max(rise, settled) - enabled

    def trials(self, start=0):
        """Bands counted with VCTRL held, in order, from the end of the start-up wait on."""
        records = self.records[start:]
        enabled = next((k for k, r in enumerate(records) if r.en), None)
        if enabled is None:
            return []
        bands = []
        for record in records[enabled + startup_cycles(self.dut):]:
            if record.hold and (not bands or bands[-1] != record.band):
                bands.append(record.band)
        return bands

    def release_vctrl(self, start=0):
        """VCTRL on the REF edge that first enables the PFD, or None."""
        records = self.records[start:]
        first = next((k for k, r in enumerate(records) if r.pfd_en), None)
        return None if first is None else records[first].vctrl

    def summary(self):
        last = self.records[-1]
        enabled = self.first_time(lambda r: r.en)
        released = self.first_time(lambda r: r.pfd_en)
        locked = self.first_time(lambda r: r.locked)
        lock_time = self.lock_time()
        after = self.after_release()

        def since(time):
            return None if time is None or enabled is None else round((time - enabled) * 1e6, 3)

        return {"f_ref_mhz": self.f_ref / 1e6, "trials": self.trials(), "band": last.band,
                "release_us": since(released), "locked_us": since(locked),
                "lock_time_us": None if lock_time is None else round(lock_time * 1e6, 3),
                "locked_at_end": bool(last.locked), "lock_lost": bool(last.lock_lost),
                "search_fail": bool(last.search_fail), "vctrl": round(last.vctrl, 4),
                "release_vctrl_max_v": max(after) if after else None,
                "release_vctrl_min_v": min(after) if after else None,
                "release_vctrl_v": self.release_vctrl(),
                "landing_steps": landing_steps(self.params, last.band, last.vctrl)
                if last.locked else None,
                "cycles": len(self.records)}

    def after_release(self, start=0):
        """VCTRL of every cycle from the first release of the loop on."""
        records = self.records[start:]
        first = next((k for k, r in enumerate(records) if r.pfd_en), None)
        return [] if first is None else [r.vctrl for r in records[first:]]

    def trace(self):
        """One line a reference cycle, for plots."""
        lines = ["ref_time_us,error_ps,vctrl_v,band,hold,pfd_en,locked"]
        for r in self.records:
            lines.append(f"{r.ref_time * 1e6:.5f},{r.error * 1e12:.2f},{r.vctrl:.5f},"
                         f"{r.band},{r.hold},{r.pfd_en},{r.locked}")
        return "\n".join(lines) + "\n"

    def ever(self, name, start=0):
        return any(getattr(r, name) for r in self.records[start:])


def startup_cycles(dut):
    """The logic's start-up wait in reference cycles, as built."""
    return int(dut.STARTUP_CYCLES.value)


def nearest_bands(params, f_ref, margin_counts=2):
    """Bands the search may rightly pick: nearest at VMID, and any within two long-window counts of it."""
    target = params.n * f_ref
    distance = {b: abs(params.frequency(b, params.vmid) - target) for b in params.bands}
    best = min(distance.values())
    resolution = target / 768
    return sorted(b for b, d in distance.items() if d <= best + margin_counts * resolution)


def landing_steps(params, band, vctrl):
    """How far a lock at vctrl in band lies from VMID, in band steps.

    A band step in volts is the frequency between band and its neighbour at vctrl over the
    band's gain there. The neighbour is the one that would lock on the other side of VMID (the
    faster band, one code lower, for a lock above VMID), or the other one at a bank end.
    """
    if band not in params.bands or not math.isfinite(vctrl):
        raise ValueError(f"no landing figure for band {band} at {vctrl} V")
    offset = vctrl - params.vmid
    neighbour = band - 1 if offset > 0 else band + 1
    if neighbour not in params.bands:
        neighbour = 2 * band - neighbour
    if neighbour not in params.bands:
        raise ValueError(f"band {band} has no neighbour in the table")
    spacing = abs(params.frequency(neighbour, vctrl) - params.frequency(band, vctrl))
    gain = params.gain(band, vctrl)
    if not (spacing > 0 and gain > 0):
        raise ValueError(f"band {band} at {vctrl:.3f} V has no band step ({spacing:.4g} Hz, "
                         f"{gain:.4g} Hz/V)")
    return abs(offset) * gain / spacing


def assert_close(value, low, high, what):
    if not (low <= value <= high) or math.isnan(value):
        raise AssertionError(f"{what} = {value} outside {low} to {high}")
