"""Cases of the logic bench, each a cocotb test of vqc_ctrl."""
import dataclasses
import functools
import json
import math
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from closed_loop import (ADDR_BAND, ADDR_BAND_OVR, ADDR_COUNT_HIGH, ADDR_COUNT_LOW, ADDR_CTRL,
                         ADDR_STATUS, CTRL_ENABLE, CTRL_OVERRIDE, CTRL_RESTART, OUTPUTS,
                         STATE_FAIL, STATE_LOCKED, VSET_NAMES, ClosedLoop, assert_close,
                         load_params, nearest_bands, scaled_gain, shifted, startup_cycles)
from model.drift import Ramp, RoundTrip
from temperature_ramp import DRIFT_BOUND, RAMP_TIME, core_clock_error, picked_band

LOCK_LIMIT = 20e-6
CONFIRM_CYCLES = 500
SEED = 2400

# counts of the long window (768 nominal) between a band end and the target, 5 MHz at 2.4 GHz
REACH_COUNTS = 1.6
LONG_NOMINAL = 768

# The logic's end-band counts: the first one starts soon after the preset moves, the settled
# one EDGE_SETTLE_CYCLES after it.
EDGE_SETTLE_CYCLES = 320
LONG_WINDOW = 256
PRESETS = {name: code for code, name in VSET_NAMES.items()}

# the core clock's error against the ideal clock over the temperature ramp (ps peak to peak)
RAMP_ERROR_LIMIT_PS = 12

# the specification's window for VCTRL from release on
RELEASE_LOW, RELEASE_HIGH = 0.40, 0.80

# The nominal table has no hold path of its own, so a cold start against it takes the slowest
# fitted one (1.18 us at slow) to charge C1.
NOMINAL_HOLD_TIME_CONSTANT = 1.2e-6

benches = []


def case(function):
    """A cocotb test that leaves its bench's figures in +vqc_results."""
    @functools.wraps(function)
    async def run(dut):
        benches.clear()
        try:
            await function(dut)
        finally:
            folder = cocotb.plusargs.get("vqc_results")
            if folder and benches and benches[-1].records:
                figures = benches[-1].summary()
                pathlib.Path(folder, f"{function.__name__}.json").write_text(json.dumps(figures))
                pathlib.Path(folder, f"{function.__name__}_trace.csv").write_text(benches[-1].trace())
    return cocotb.test()(run)


def new_bench(dut, params, f_ref, seed=SEED, **options):
    bench = ClosedLoop(dut, params, f_ref, seed=seed, **options)
    benches.append(bench)
    return bench


def limit_cycles(f_ref, seconds):
    return int(seconds * f_ref)


async def enable(bench):
    await bench.start()
    await bench.write(ADDR_CTRL, CTRL_ENABLE)


async def check_registers(bench):
    band = bench.records[-1].band
    status = await bench.read(ADDR_STATUS)
    assert status & 1 and (status >> 4) & 7 == STATE_LOCKED, f"STATUS reads {status:#04x}"
    assert status & 6 == 0, f"STATUS reads {status:#04x} with lock_lost or search_fail"
    assert await bench.read(ADDR_BAND) == band, "BAND register differs from the band port"
    count = await bench.read(ADDR_COUNT_LOW) | await bench.read(ADDR_COUNT_HIGH) << 8
    assert_close(count, 383, 385, "COUNT in lock")
    assert await bench.read(ADDR_CTRL) == CTRL_ENABLE, "CTRL does not read back enable alone"


async def lock_from_cold(bench, params, f_ref, start=0, bands=None):
    """Runs to a confirmed lock and checks the band, the lock voltage and the lock time."""
    settled = await bench.settle_in_lock(CONFIRM_CYCLES, limit_cycles(f_ref, 2 * LOCK_LIMIT))
    last = bench.records[-1]
    assert settled, "no confirmed lock within twice the lock-time limit"
    assert not bench.ever("lock_lost", start), "lock_lost rose on the way to lock"
    assert not bench.ever("search_fail", start), "search_fail rose for a reachable target"
    bands = bands or nearest_bands(params, f_ref)
    assert last.band in bands, f"band {last.band}, expected one of {bands}"
    records = bench.records[start:]
    release = next((k for k in range(1, len(records))
                    if records[k].pfd_en and not records[k - 1].pfd_en), None)
    assert release is not None, "the PFD was never enabled"
    assert records[release - 1].hold and not records[release].hold, \
        "HOLD did not fall on the REF edge that enabled the PFD"
    assert_close(last.vctrl, params.vlo, params.vhi, "lock voltage (V)")
    lock_time = bench.lock_time(start)
    assert lock_time is not None, "no lock time"
    return lock_time


def preset_cycles(bench, end_band):
    """Cycles with VCTRL held at the preset that end_band tunes towards."""
    preset = PRESETS["hi" if end_band == 0 else "lo"]
    return sum(r.vset == preset for r in bench.records)


async def search_fails(dut, params, f_ref, end_band):
    bench = new_bench(dut, params, f_ref)
    await enable(bench)
    found = await bench.run_until(lambda r: r.search_fail, limit_cycles(f_ref, 2 * LOCK_LIMIT))
    assert found, "search_fail never rose"
    held = preset_cycles(bench, end_band)
    assert held >= EDGE_SETTLE_CYCLES + LONG_WINDOW, \
        f"search_fail rose {held} cycles after the preset moved, before the settled count"
    await bench.run(300)
    assert not bench.ever("locked"), "locked rose for an unreachable target"
    assert not bench.ever("pfd_en"), "the PFD was enabled after a failed search"
    last = bench.records[-1]
    assert last.search_fail and last.hold, "search_fail or HOLD fell after the failure"
    assert last.band == end_band, f"search ended on band {last.band}, not {end_band}"
    status = await bench.read(ADDR_STATUS)
    assert status & 4 and (status >> 4) & 7 == STATE_FAIL, f"STATUS reads {status:#04x}"


# reset

def unknown_outputs(dut):
    return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS
            if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 in reset, with all other inputs left floating, and after it."""
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bad = unknown_outputs(dut)
    assert not bad, f"unknown in reset with floating inputs: {bad}"
    for name in ("en", "hold", "pfd_en", "locked", "lock_lost", "search_fail"):
        assert int(getattr(dut, name).value) == 0, f"{name} is not low in reset"

    for name in ("ldet", "reg_we", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    clocks = [Clock(dut.clk_ref, 10000, unit="ps"), Clock(dut.clk_cnt, 3334, unit="ps")]
    for clock in clocks:
        clock.start()
    for _ in range(8):
        await FallingEdge(dut.clk_ref)
        bad = unknown_outputs(dut)
        assert not bad, f"unknown in reset with clocks running: {bad}"

    dut.rst_n.value = 1
    for cycle in range(100):
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = ADDR_CTRL if cycle == 10 else cycle % 8
        dut.reg_we.value = int(cycle == 10)
        dut.reg_wdata.value = CTRL_ENABLE
        bad = unknown_outputs(dut)
        assert not bad, f"unknown {cycle} cycles after reset: {bad}"
    assert int(dut.en.value) == 1, "enable written after reset did not reach en"

    # asynchronous assertion in the middle of a run
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bad = unknown_outputs(dut)
    assert not bad, f"unknown after a second reset: {bad}"
    assert int(dut.en.value) == 0, "en stayed high through reset"
    await ClockCycles(dut.clk_ref, 4)
    assert not unknown_outputs(dut)
    for clock in clocks:
        clock.stop()


# cold start

async def cold_start(dut, f_ref, seed=SEED):
    params = load_params()
    bench = new_bench(dut, params, f_ref, seed=seed)
    await enable(bench)
    lock_time = await lock_from_cold(bench, params, f_ref)
    assert lock_time <= LOCK_LIMIT, f"lock took {lock_time * 1e6:.2f} us"
    await check_registers(bench)


@case
async def cold_start_97p5(dut):
    await cold_start(dut, 97.5e6)


@case
async def cold_start_100(dut):
    await cold_start(dut, 100e6)


@case
async def cold_start_102p5(dut):
    await cold_start(dut, 102.5e6)


@case
async def cold_start_given(dut):
    """The cold start alone, at the reference frequency of +vqc_f_ref."""
    await cold_start(dut, float(cocotb.plusargs["vqc_f_ref"]),
                     int(cocotb.plusargs.get("vqc_seed", SEED)))


# targets 0.8% beyond the bank

@case
async def beyond_top_band(dut):
    params = load_params()
    await search_fails(dut, params, params.frequency(0, params.vhi) * 1.008 / params.n, 0)


@case
async def beyond_bottom_band(dut):
    params = load_params()
    await search_fails(dut, params, params.frequency(15, params.vlo) * 0.992 / params.n, 15)


# End band reach 5 MHz either side of 2.4 GHz at 100 MHz, with the bands
# moved and the tuning gain scaled about VMID.

def reach_case(end, offset, gain):
    async def run(dut):
        params = scaled_gain(load_params(), gain)
        target = params.n * 100e6
        if end == "top":
            params = shifted(params, target + offset - params.frequency(0, params.vhi))
        else:
            params = shifted(params, target - offset - params.frequency(15, params.vlo))
        end_band = 0 if end == "top" else 15
        if offset < 0:
            await search_fails(dut, params, 100e6, end_band)
            return
        bench = new_bench(dut, params, 100e6)
        await enable(bench)
        await lock_from_cold(bench, params, 100e6, bands=[end_band])

    side = "short" if offset < 0 else "beyond"
    level = {0.6: "_low_gain", 1.0: "", 1.6: "_high_gain"}[gain]
    run.__name__ = run.__qualname__ = f"reach_{end}_{side}{level}"
    globals()[run.__name__] = case(run)


for _end in ("top", "bottom"):
    for _gain in (1.0, 0.6, 1.6):
        for _offset in (-5e6, 5e6):
            reach_case(_end, _offset, _gain)


# End band reach on the bank as given (the fitted one in the model bench): the reference is
# placed REACH_COUNTS long-window counts inside or outside the end band's frequency at the
# lock-range end, with the tuning gain as it is.

def reach_given_case(end, side):
    async def run(dut):
        params = load_params()
        end_band, preset, outward = (0, params.vhi, 1) if end == "top" else (15, params.vlo, -1)
        edge = params.frequency(end_band, preset)
        offset = REACH_COUNTS * edge / LONG_NOMINAL
        inward = -1 if side == "beyond" else 1
        f_ref = (edge + outward * inward * offset) / params.n
        if side == "short":
            await search_fails(dut, params, f_ref, end_band)
            return
        bench = new_bench(dut, params, f_ref)
        await enable(bench)
        await lock_from_cold(bench, params, f_ref, bands=[end_band])

    run.__name__ = run.__qualname__ = f"reach_{end}_{side}_given"
    globals()[run.__name__] = case(run)


for _end in ("top", "bottom"):
    for _side in ("short", "beyond"):
        reach_given_case(_end, _side)


# End band with C1 slow to follow the preset (2 us) and twice the tuning gain, the target at
# 100 MHz placed at the band's frequency some cycles after the preset moved. At 60 cycles the
# first count already reaches it, at 280 only the settled count from 320 cycles on does.

def end_count_case(end, cycles):
    async def run(dut):
        params = dataclasses.replace(scaled_gain(load_params(), 2.0), hold_time_constant=2e-6)
        end_band, preset = (0, params.vhi) if end == "top" else (15, params.vlo)
        moved = math.exp(-cycles / 100e6 / params.hold_time_constant)
        control = preset + (params.vmid - preset) * moved
        params = shifted(params, params.n * 100e6 - params.frequency(end_band, control))
        bench = new_bench(dut, params, 100e6)
        await enable(bench)
        await lock_from_cold(bench, params, 100e6, bands=[end_band])
        held = preset_cycles(bench, end_band)
        if cycles < EDGE_SETTLE_CYCLES - LONG_WINDOW:
            assert held < EDGE_SETTLE_CYCLES + LONG_WINDOW // 2, \
                f"the preset was held {held} cycles, past the first count"
        else:
            assert held >= EDGE_SETTLE_CYCLES + LONG_WINDOW, \
                f"the preset was held {held} cycles, short of the settled count"

    count = "first" if cycles < EDGE_SETTLE_CYCLES - LONG_WINDOW else "second"
    run.__name__ = run.__qualname__ = f"reach_{end}_{count}_count"
    globals()[run.__name__] = case(run)


for _end in ("top", "bottom"):
    for _cycles in (60, 280):
        end_count_case(_end, _cycles)


# fifth step

async def fifth_step(dut, band, neighbour):
    """Target 0.3 of a step from band towards neighbour, so band is the closer of the pair."""
    params = load_params()
    near = params.frequency(band, params.vmid)
    far = params.frequency(neighbour, params.vmid)
    f_ref = (near + 0.3 * (far - near)) / params.n
    assert nearest_bands(params, f_ref) == [band], "the case does not single out one band"
    bench = new_bench(dut, params, f_ref)
    await enable(bench)
    await lock_from_cold(bench, params, f_ref, bands=[band])
    pair = set(bench.trials()[-2:])
    assert pair == {neighbour, band}, f"the last two counts were bands {sorted(pair)}"
    # an end band on the target's side at VMID reaches it without the count at a preset
    assert all(r.vset == PRESETS["mid"] for r in bench.records), "VCTRL was held at VHI or VLO"


@case
async def fifth_step_above_even_band(dut):
    await fifth_step(dut, 8, 7)


@case
async def fifth_step_above_odd_band(dut):
    await fifth_step(dut, 7, 6)


@case
async def fifth_step_below_top_band(dut):
    await fifth_step(dut, 0, 1)


@case
async def fifth_step_above_bottom_band(dut):
    await fifth_step(dut, 15, 14)


# lock detection

@case
async def dead_pump(dut):
    params = load_params()
    bench = new_bench(dut, params, 100e6, pump_scale=0.0)
    await enable(bench)
    await bench.run(limit_cycles(100e6, 2 * LOCK_LIMIT))
    assert bench.records[-1].pfd_en, "the search never released the loop"
    assert not bench.ever("locked"), "locked rose with a dead pump"
    assert not bench.ever("lock_lost"), "lock_lost rose before any lock"
    assert not bench.ever("search_fail"), "search_fail rose for a reachable target"
    assert_close(bench.records[-1].vctrl, params.vmid - 1e-3, params.vmid + 1e-3,
                 "VCTRL with a dead pump (V)")


@case
async def lock_lost_after_lock(dut):
    """After lock the oscillator's bank code is upset by two steps behind the logic's back."""
    params = load_params()
    bench = new_bench(dut, params, 100e6)
    await enable(bench)
    await lock_from_cold(bench, params, 100e6)
    upset = len(bench.records)
    bench.band_offset = 2
    lost = await bench.run_until(lambda r: r.lock_lost, 64)
    assert lost, "lock_lost did not rise within 64 cycles of the upset"
    assert not bench.records[-1].locked, "locked stayed high with lock_lost"
    await bench.run(300)
    assert all(r.lock_lost for r in bench.records[upset + lost:]), "lock_lost is not sticky"
    status = await bench.read(ADDR_STATUS)
    assert status & 2, f"STATUS reads {status:#04x} without lock_lost"


@case
async def lock_lost_by_count(dut):
    """After lock one CNT edge in 100 goes missing while LDET stays clean."""
    params = load_params()
    bench = new_bench(dut, params, 100e6)
    await enable(bench)
    await lock_from_cold(bench, params, 100e6)
    upset = len(bench.records)
    bench.cnt_drop = 100
    lost = await bench.run_until(lambda r: r.lock_lost, 300)
    assert lost, "lock_lost did not rise within 300 cycles of the missing edges"
    assert not any(r.ldet for r in bench.records[upset:]), "LDET was not clean"
    assert not bench.records[-1].locked, "locked stayed high with lock_lost"


@case
async def lock_lost_ldet_threshold(dut):
    """Three LDET faults in 16 cycles keep lock, four lose it."""
    params = load_params()
    bench = new_bench(dut, params, 100e6)
    await enable(bench)
    await lock_from_cold(bench, params, 100e6)
    now = len(bench.records)
    bench.forced_ldet = {now + 5, now + 12, now + 20}
    await bench.run(60)
    assert bench.records[-1].locked and not bench.ever("lock_lost"), "three faults lost lock"
    now = len(bench.records)
    bench.forced_ldet = {now + 5, now + 9, now + 13, now + 20}
    await bench.run(20)
    assert not any(r.lock_lost for r in bench.records[now:]), "lock_lost rose before the fourth fault"
    lost = await bench.run_until(lambda r: r.lock_lost, 10)
    assert lost, "four faults in 16 cycles did not raise lock_lost"


# registers

@case
async def band_override(dut):
    """The second-nearest band forced through BAND_OVR, which skips the search."""
    params = load_params()
    target = params.n * 100e6
    order = sorted(params.bands, key=lambda b: abs(params.frequency(b, params.vmid) - target))
    forced = order[1]
    bench = new_bench(dut, params, 100e6)
    await bench.start()
    await bench.write(ADDR_BAND_OVR, forced)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_OVERRIDE)
    settled = await bench.settle_in_lock(CONFIRM_CYCLES, limit_cycles(100e6, 2 * LOCK_LIMIT))
    assert settled, "no lock in the override band"
    released = next(k for k, r in enumerate(bench.records) if r.pfd_en)
    assert all(r.band == forced for r in bench.records[released:]), "band left the override"
    held = sum(r.hold for r in bench.records)
    assert held <= startup_cycles(dut) + 20, f"HOLD was high {held} cycles, as for a search"
    assert await bench.read(ADDR_CTRL) == CTRL_ENABLE | CTRL_OVERRIDE
    assert await bench.read(ADDR_BAND_OVR) == forced


@case
async def band_override_cold_start(dut):
    """The band nearest the target forced from 0 V, so that only the start-up wait charges C1."""
    params = load_params()
    if not params.hold_time_constant:
        params = dataclasses.replace(params, hold_time_constant=NOMINAL_HOLD_TIME_CONSTANT)
    f_ref = 100e6
    forced = nearest_bands(params, f_ref)[0]
    bench = new_bench(dut, params, f_ref)
    await bench.start()
    await bench.write(ADDR_BAND_OVR, forced)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_OVERRIDE)
    lock_time = await lock_from_cold(bench, params, f_ref, bands=[forced])
    assert lock_time <= LOCK_LIMIT, f"lock took {lock_time * 1e6:.2f} us"

    records = bench.records
    enabled = next(k for k, r in enumerate(records) if r.en)
    released = next(k for k, r in enumerate(records) if r.pfd_en)
    assert all(r.hold for r in records[enabled:released]), "HOLD fell between en and release"
    assert all(r.band == forced for r in records[released:]), "band left the override"
    assert_close(bench.release_vctrl(), RELEASE_LOW, RELEASE_HIGH, "VCTRL at release (V)")
    after = bench.after_release()
    assert_close(min(after), RELEASE_LOW, RELEASE_HIGH, "lowest VCTRL after release (V)")
    assert_close(max(after), RELEASE_LOW, RELEASE_HIGH, "highest VCTRL after release (V)")


@case
async def restart(dut):
    params = load_params()
    bench = new_bench(dut, params, 100e6)
    await enable(bench)
    await lock_from_cold(bench, params, 100e6)
    start = len(bench.records)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RESTART)
    await bench.run(2)
    assert not bench.records[-1].locked, "locked stayed high after restart"
    assert await bench.read(ADDR_CTRL) == CTRL_ENABLE, "restart did not clear itself"
    found = await bench.run_until(lambda r: r.hold, startup_cycles(dut) + 36)
    assert found, "no search after restart"
    lock_time = await lock_from_cold(bench, params, 100e6, start)
    assert lock_time <= LOCK_LIMIT, f"relock took {lock_time * 1e6:.2f} us"


# band override while the loop runs

def second_band(params, f_ref):
    """The band second nearest the target at VMID, which the override can still lock."""
    target = params.n * f_ref
    return sorted(params.bands, key=lambda b: abs(params.frequency(b, params.vmid) - target))[1]


async def override_from_cold(bench, params, f_ref, forced):
    await bench.start()
    await bench.write(ADDR_BAND_OVR, forced)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_OVERRIDE)
    await lock_from_cold(bench, params, f_ref, bands=[forced])


async def relock(bench, params, f_ref, start, bands):
    """After a write at start: HOLD, the band applied in hold, release, and lock within the limit.

    The band moving only while HOLD is high is checked on every cycle by the bench.
    """
    lock_time = await lock_from_cold(bench, params, f_ref, start, bands)
    records = bench.records[start:]
    held = next((k for k, r in enumerate(records) if r.hold), None)
    assert held is not None and held <= 3, f"HOLD rose {held} cycles after the write"
    released = next(k for k in range(held, len(records)) if not records[k].hold)
    assert not any(r.locked for r in records[held:released]), "locked high in hold"
    moves = [k for k in range(1, len(records)) if records[k].band != records[k - 1].band]
    assert all(held < k < released for k in moves), f"band moved at cycles {moves}, hold {held} to {released}"
    after = bench.after_release(start + released)
    assert_close(min(after), RELEASE_LOW, RELEASE_HIGH, "lowest VCTRL after release (V)")
    assert_close(max(after), RELEASE_LOW, RELEASE_HIGH, "highest VCTRL after release (V)")
    print(f"relock: band {records[0].band} to {records[-1].band}, held {released - held} cycles, "
          f"lock {lock_time * 1e6:.2f} us after the write")
    assert lock_time <= LOCK_LIMIT, f"lock came back {lock_time * 1e6:.2f} us after the write"


@case
async def override_write_by_one(dut):
    """BAND_OVR moved from the nearest band to the next one while locked in the override."""
    params = load_params()
    nearest, other = picked_band(params, 100e6), second_band(params, 100e6)
    bench = new_bench(dut, params, 100e6)
    await override_from_cold(bench, params, 100e6, nearest)
    start = len(bench.records)
    await bench.write(ADDR_BAND_OVR, other)
    await relock(bench, params, 100e6, start, [other])


@case
async def override_write_zero(dut):
    """BAND_OVR written to 0, its reset value, while locked in band 1, the target between the two."""
    params = load_params()
    f_ref = (params.frequency(0, params.vmid) + params.frequency(1, params.vmid)) / 2 / params.n
    bench = new_bench(dut, params, f_ref)
    await override_from_cold(bench, params, f_ref, 1)
    start = len(bench.records)
    await bench.write(ADDR_BAND_OVR, 0)
    await relock(bench, params, f_ref, start, [0])
    assert await bench.read(ADDR_BAND_OVR) == 0


@case
async def override_enable_on(dut):
    """BAND_OVR written with the override off changes nothing; setting the enable relocks."""
    params = load_params()
    other = second_band(params, 100e6)
    bench = new_bench(dut, params, 100e6)
    await enable(bench)
    await lock_from_cold(bench, params, 100e6)
    searched = bench.records[-1].band
    start = len(bench.records)
    await bench.write(ADDR_BAND_OVR, other)
    await bench.run(200)
    records = bench.records[start:]
    assert all(r.locked and not r.hold and r.band == searched for r in records), \
        "a write of BAND_OVR with the override off disturbed the loop"
    start = len(bench.records)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_OVERRIDE)
    await relock(bench, params, 100e6, start, [other])
    assert await bench.read(ADDR_BAND) == searched, "BAND no longer reads the search's band"


@case
async def override_enable_off(dut):
    """The override cleared while locked in it: the search runs again from hold."""
    params = load_params()
    bench = new_bench(dut, params, 100e6)
    await override_from_cold(bench, params, 100e6, second_band(params, 100e6))
    start = len(bench.records)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    await relock(bench, params, 100e6, start, nearest_bands(params, 100e6))
    await check_registers(bench)


# temperature in lock, the band held

def drift_of(params, bench):
    """Tank change from -40 to 125 C: the landing's gain over the drift rows' bound."""
    last = bench.records[-1]
    return params.gain(last.band, last.vctrl) * DRIFT_BOUND


async def ramp_locked(bench, ramp, cycles):
    start = len(bench.records)
    bench.drift.ramp = ramp
    await bench.run(cycles)
    records = bench.records[start:]
    assert all(r.locked for r in records), "locked fell during the ramp"
    assert not any(r.lock_lost for r in records), "lock_lost rose during the ramp"
    assert len({r.band for r in records}) == 1, "the band moved during the ramp"
    return records


@case
async def override_cooling_ramp(dut):
    """The override at 102.5 MHz through a cooling ramp: the tank rises by the drift bound."""
    params = load_params()
    f_ref = 102.5e6
    forced = picked_band(params, f_ref)
    bench = new_bench(dut, params, f_ref)
    await override_from_cold(bench, params, f_ref, forced)
    rise = drift_of(params, bench)
    records = await ramp_locked(bench, Ramp(bench.loop.next_ref, RAMP_TIME, rise),
                                limit_cycles(f_ref, RAMP_TIME) + 300)
    low, high = min(r.vctrl for r in records), max(r.vctrl for r in records)
    print(f"override_cooling_ramp: band {forced}, tank up {rise / 1e6:.2f} MHz, "
          f"VCTRL {high:.4f} to {low:.4f} V")
    assert_close(low, RELEASE_LOW, RELEASE_HIGH, "lowest VCTRL in the ramp (V)")


@case
async def temperature_ramp(dut):
    """Search lock at 100 MHz, then -40 to 125 C and back with the band held."""
    params = load_params()
    f_ref = 100e6
    bench = new_bench(dut, params, f_ref)
    await enable(bench)
    await lock_from_cold(bench, params, f_ref)
    start = bench.loop.next_ref
    records = await ramp_locked(bench, RoundTrip(start, RAMP_TIME, -drift_of(params, bench)),
                                limit_cycles(f_ref, 2 * RAMP_TIME) + 2)
    edges = [t for r in records for t in r.cnt_edges]
    error = core_clock_error(edges, (start, start + 2 * RAMP_TIME), params, f_ref) * 1e12
    print(f"temperature_ramp: ramp_error_ps = {error:.3f}, VCTRL "
          f"{min(r.vctrl for r in records):.4f} to {max(r.vctrl for r in records):.4f} V")
    assert error < RAMP_ERROR_LIMIT_PS, f"core clock error {error:.2f} ps over the ramp"
