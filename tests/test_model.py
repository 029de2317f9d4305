import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import (Loop, LoopParameters, ModelError, _Stretch, open_loop,  # noqa: E402
                        replay, step_response)

NOMINAL = ROOT / "tests" / "cases" / "model_planned.json"
FITTED_TYP = ROOT / "tests" / "cases" / "model_fit_typ.json"
F_REF = 100e6
F_TANK = 24 * F_REF
STEP = 250e-12


def planned():
    return LoopParameters.from_json(NOMINAL.read_text())


def scaled_gain(params, factor):
    """The same table with every band's slope scaled about 0.6 V."""
    bands = {code: [f0 + factor * (f - f0) for f in freqs]
             for code, freqs in params.bands.items()
             for f0 in [params.frequency(code, 0.6)]}
    return dataclasses.replace(params, bands=bands)


def settled(params, band=7, phase_error=STEP, cycles=200):
    vctrl = params.lock_voltage(band, F_TANK)
    return replay(params, F_REF, band, vctrl, vctrl, phase_error, cycles)


# linear loop

def second_order(i_cp, r, c1, kvco, n):
    omega_n = math.sqrt(i_cp * kvco / (n * c1))
    zeta = r * c1 * omega_n / 2
    crossover = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(r * c1 * crossover))
    a = 1 + 2 * zeta ** 2
    bandwidth = omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi), omega_n, zeta


@pytest.mark.parametrize("r", [12e3, 24e3, 48e3])
def test_second_order_figures_match_closed_form(r):
    crossover, margin, bandwidth, _, _ = second_order(50e-6, r, 22e-12, 150e6, 24)
    figures = open_loop(50e-6, r, 22e-12, 0.0, 150e6, 24, F_REF)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, rel=1e-6)
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-6)


def test_second_order_step_matches_closed_form():
    r = 12e3
    _, _, _, omega_n, zeta = second_order(50e-6, r, 22e-12, 150e6, 24)
    time, error = step_response(50e-6, r, 22e-12, 0.0, 150e6, 24, F_REF, STEP, 2e-6)
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    expected = STEP * np.exp(-zeta * omega_n * time) * (
        np.cos(omega_d * time) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * time))
    assert np.max(np.abs(error - expected)) < 1e-3 * STEP


def test_planned_loop_figures():
    # the planned loop's linear figures as the architecture gives them
    figures = open_loop(50e-6, 24e3, 22e-12, 1.4e-12, 150e6, 24, F_REF)
    assert figures["crossover_hz"] == pytest.approx(1.13e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(62.4, abs=0.3)
    assert figures["bandwidth_hz"] == pytest.approx(1.72e6, rel=0.01)


def test_lag_and_delay_take_margin():
    plain = open_loop(50e-6, 24e3, 22e-12, 1.4e-12, 150e6, 24, F_REF)
    lagged = open_loop(50e-6, 24e3, 22e-12, 1.4e-12, 150e6, 24, F_REF, lag=10e-9, delay=1e-9)
    omega = 2 * math.pi * lagged["crossover_hz"]
    taken = math.degrees(math.atan(omega * 10e-9) + omega * 1e-9)
    assert lagged["crossover_hz"] < plain["crossover_hz"]
    assert 4 < taken < 5
    lost = plain["phase_margin_deg"] - lagged["phase_margin_deg"]
    assert lost == pytest.approx(taken, abs=0.3)


def test_doubled_gain_moves_bandwidth():
    nominal = open_loop(50e-6, 24e3, 22e-12, 1.4e-12, 150e6, 24, F_REF)
    doubled = open_loop(50e-6, 24e3, 22e-12, 1.4e-12, 300e6, 24, F_REF)
    assert doubled["bandwidth_hz"] / nominal["bandwidth_hz"] > 1.6


def test_linear_loop_rejects_bad_values():
    with pytest.raises(ModelError):
        open_loop(0.0, 24e3, 22e-12, 1.4e-12, 150e6, 24, F_REF)
    with pytest.raises(ModelError):
        open_loop(50e-6, 24e3, 22e-12, -1e-12, 150e6, 24, F_REF)
    with pytest.raises(ModelError):
        step_response(50e-6, 24e3, -22e-12, 1.4e-12, 150e6, 24, F_REF, STEP, 2e-6)


# edge-by-edge model against the linear loop

def test_edge_model_follows_linear_step():
    params = planned()
    response = settled(params)
    kvco = params.gain(7, params.lock_voltage(7, F_TANK))
    time, error = step_response(50e-6, params.r, params.c1, params.c2, kvco, 24, F_REF, STEP,
                                2.5e-6, lag=params.gain_lag)
    # The pump puts each cycle's charge in right after REF, so the sampled loop leads the
    # continuous one by half a reference period.
    linear = np.interp(response["ref_time"] + 0.5 / F_REF, time, error)
    assert np.max(np.abs(response["error"] - linear)) < 0.01 * STEP
    assert response["error"][0] == pytest.approx(STEP, abs=0.5e-12)


def test_edge_model_without_lag_follows_linear_step():
    params = dataclasses.replace(planned(), gain_lag=0.0, c2=2.0e-12)
    response = settled(params)
    kvco = params.gain(7, params.lock_voltage(7, F_TANK))
    time, error = step_response(50e-6, params.r, params.c1, params.c2, kvco, 24, F_REF, STEP, 2.5e-6)
    linear = np.interp(response["ref_time"] + 0.5 / F_REF, time, error)
    assert np.max(np.abs(response["error"] - linear)) < 0.01 * STEP


@pytest.mark.parametrize("factor", [0.6, 1.0, 1.6])
def test_loop_bench_sequence_settles(factor):
    # 250 ps from the presets, 2.0 us, largest gap over the last 20 cycles
    params = scaled_gain(planned(), factor)
    response = settled(params)
    assert np.max(np.abs(response["error"][-20:])) < 10e-12


def test_sign_of_phase_error():
    params = planned()
    early = settled(params, phase_error=STEP, cycles=5)
    late = settled(params, phase_error=-STEP, cycles=5)
    # REF ahead: UP pulses raise VCTRL, the tank speeds up and the error shrinks
    assert early["vctrl"][1] > early["vctrl"][0]
    assert late["vctrl"][1] < late["vctrl"][0]
    assert 0 < early["error"][4] < STEP
    assert -STEP < late["error"][4] < 0


# filter, oscillator and pump pieces

def test_filter_stretch_is_exact():
    params = planned()
    current, span = 50e-6, 300e-9
    stretch = _Stretch(params, 7, 0.55, 0.6, 0.5, current)
    r, c1, c2, lag = params.r, params.c1, params.c2, params.gain_lag

    def rates(_, state):
        vctrl, c1_voltage, lagged = state
        through = (vctrl - c1_voltage) / r
        return [(current - through) / c2, through / c1, (vctrl - lagged) / lag]

    solution = integrate.solve_ivp(rates, (0, span), [0.55, 0.6, 0.5], rtol=1e-10, atol=1e-12)
    vctrl, c1_voltage, lagged = solution.y[:, -1]
    assert stretch.vctrl(span) == pytest.approx(vctrl, abs=1e-8)
    assert stretch.c1_voltage(span) == pytest.approx(c1_voltage, abs=1e-8)
    assert stretch.lagged(span) == pytest.approx(lagged, abs=1e-8)


def test_tank_cycles_are_the_integral_of_frequency():
    params = dataclasses.replace(planned(), gain_lag=0.0)
    stretch = _Stretch(params, 7, 0.6, 0.6, 0.6, 50e-6)
    span = 10e-9
    time = np.linspace(0, span, 20001)
    expected = integrate.trapezoid(params.frequency(7, stretch.vctrl(time)), time)
    cycles, _ = stretch.cycles(span)
    assert cycles == pytest.approx(expected, abs=1e-6)
    assert stretch.cycles(stretch.crossing(8.0, span))[0] == pytest.approx(8.0, abs=1e-9)


def test_counts_in_lock():
    params = planned()
    vctrl = params.lock_voltage(7, F_TANK)
    loop = Loop(params, F_REF, 7, vctrl)
    for _ in range(3):
        cycle = loop.advance()
    assert len(cycle.cnt_edges) == 3
    assert np.diff(cycle.cnt_edges) == pytest.approx([8 / F_TANK] * 2, rel=1e-6)
    assert cycle.error == pytest.approx(0, abs=0.1e-12)
    assert not cycle.ldet


def test_frequency_table_and_gain():
    params = planned()
    assert params.frequency(7, 0.6) == pytest.approx(2.412e9)
    assert params.gain(7, 0.55) == pytest.approx(150e6)
    # straight beyond the table's ends
    assert params.frequency(7, 0.9) == pytest.approx(2.412e9 + 0.3 * 150e6)
    assert params.lock_voltage(7, F_TANK) == pytest.approx(0.52)
    with pytest.raises(ModelError):
        params.frequency(16, 0.6)


def test_net_charge_sets_static_offset():
    # 0.5 fC a cycle raising VCTRL must be cancelled by DN, so FB settles ahead of REF
    params = dataclasses.replace(planned(), net_charge=0.5e-15)
    response = settled(params, cycles=400)
    assert response["error"][-1] == pytest.approx(-0.5e-15 / 50e-6, rel=0.05)


def test_lock_detect_both_signs():
    params = dataclasses.replace(planned(), pump_up=[0.0] * 5, pump_down=[0.0] * 5)
    vctrl = params.lock_voltage(7, F_TANK)
    for offset, expected in ((2e-9, True), (-2e-9, True), (0.0, False)):
        loop = Loop(params, F_REF, 7, vctrl, phase_error=offset)
        readings = [loop.advance().ldet for _ in range(4)]
        assert readings[1:] == [expected] * 3, offset


def test_hold_ties_vctrl_to_its_preset():
    params = planned()
    loop = Loop(params, F_REF, 3, 0.6, phase_error=1e-9)
    loop.hold, loop.pfd_en, loop.vset = True, False, "hi"
    for _ in range(5):
        cycle = loop.advance()
    assert cycle.vctrl == pytest.approx(params.vhi)
    assert not cycle.ldet
    # band 3 at 0.75 V runs at 2.5305 GHz, so CNT comes 25.305 times in 3 cycles
    edges = []
    for _ in range(3):
        edges += loop.advance().cnt_edges
    assert len(edges) == pytest.approx(3 * 2.5305e9 / 8 / F_REF, abs=1)


@pytest.mark.parametrize("preset, start", [("hi", 0.6), ("lo", 0.6)])
def test_hold_settles_with_its_time_constant(preset, start):
    params = dataclasses.replace(planned(), hold_time_constant=10 / F_REF)
    loop = Loop(params, F_REF, 7, start, phase_error=1e-9)
    loop.hold, loop.pfd_en, loop.vset = True, False, preset
    target = params.preset(preset)
    for cycle_count in range(1, 21):
        cycle = loop.advance()
        expected = target + (start - target) * math.exp(-cycle_count / 10)
        assert cycle.vctrl == pytest.approx(expected, abs=1e-6), cycle_count
    assert loop.c1_voltage == pytest.approx(cycle.vctrl, abs=1e-9)


def test_cold_start_in_hold_from_zero_volts():
    """VCTRL and C1 from 0 V, below the fitted window, follow the hold path to VMID, and the
    tank runs on the table's straight continuation below 0.40 V."""
    params = LoopParameters.from_json(FITTED_TYP.read_text())
    params = dataclasses.replace(params, hold_time_constant=20 / F_REF)
    low = params.controls[0]
    below = params.frequency(7, low) - params.gain(7, low) * low
    assert params.frequency(7, 0.0) == pytest.approx(below)
    assert 0 < below < params.frequency(7, low)

    loop = Loop(params, F_REF, 7, 0.0, c1_voltage=0.0)
    loop.hold, loop.pfd_en, loop.vset = True, False, "mid"
    first = loop.advance()
    assert first.vctrl == pytest.approx(params.vmid * -math.expm1(-1 / 20), rel=1e-6)
    for _ in range(19):
        cycle = loop.advance()
    assert cycle.vctrl == pytest.approx(params.vmid * -math.expm1(-1), rel=1e-6)
    assert loop.c1_voltage == pytest.approx(cycle.vctrl, abs=1e-9)
    assert not cycle.ldet and math.isnan(cycle.error)


def test_negative_hold_time_constant_fails():
    with pytest.raises(ModelError):
        dataclasses.replace(planned(), hold_time_constant=-1e-9)


def test_dead_pump_never_settles():
    params = planned()
    loop = Loop(params, F_REF, 7, 0.6, phase_error=STEP)
    loop.pump_scale = 0.0
    errors = [loop.advance().error for _ in range(50)]
    assert loop.vctrl == pytest.approx(0.6)
    assert np.ptp(errors) > 1e-9


def test_pull_in_from_a_band_step_away():
    params = planned()
    loop = Loop(params, F_REF, 8, 0.6, seed=11)
    errors = [loop.advance().error for _ in range(600)]
    assert max(abs(e) for e in errors[-20:]) < 1e-12
    assert loop.vctrl == pytest.approx(params.lock_voltage(8, F_TANK), abs=1e-4)


def test_seed_fixes_the_start():
    params = planned()
    first = [Loop(params, F_REF, 7, 0.52, seed=5).advance().error for _ in range(2)]
    other = Loop(params, F_REF, 7, 0.52, seed=6).advance().error
    assert first[0] == first[1] != other


# parameter files

def test_json_round_trip():
    params = planned()
    again = LoopParameters.from_json(params.to_json())
    assert again == params
    assert again.bands[7] == params.bands[7]


@pytest.mark.parametrize("text", [
    "{not json",
    '{"controls": [0.4, 0.8]}',
    NOMINAL.read_text().replace('"r":', '"resistor":'),
    NOMINAL.read_text().replace('0.4,', '0.9,', 1),
    NOMINAL.read_text().replace('"c1": 2.2e-11', '"c1": -2.2e-11'),
    NOMINAL.read_text().replace('"reset_pulse": 2e-10', '"reset_pulse": NaN'),
])
def test_garbled_parameters_fail(text):
    with pytest.raises(ModelError):
        LoopParameters.from_json(text)


def test_missing_band_fails():
    params = planned()
    with pytest.raises(ModelError):
        Loop(params, F_REF, 16, 0.6)
    with pytest.raises(ModelError):
        Loop(params, 0.0, 7, 0.6)


# fits from block runs

def tank(code, control):
    """A 2.5 nH tank with a binary bank and a varactor falling with VCTRL."""
    capacitance = 3.0e-12 + sum((code >> bit & 1) * 0.04e-12 * 2 ** bit for bit in range(4))
    capacitance += 0.5e-12 - 0.3e-12 * (control - 0.4)
    return 1 / (2 * math.pi * math.sqrt(2.5e-9 * capacitance))


def test_bank_fit_predicts_every_band():
    controls = [0.4, 0.5, 0.6, 0.7, 0.8]
    points = [(code, 0.6, tank(code, 0.6)) for code in (0, 1, 2, 4, 8, 15)]
    points += [(7, v, tank(7, v)) for v in controls]
    table, misfit = fit.bank_fit(points, controls)
    assert misfit < 1.0
    for code in (3, 5, 12):
        assert table[code] == pytest.approx([tank(code, v) for v in controls], rel=1e-9)


def test_bank_fit_needs_every_bit_and_control():
    controls = [0.4, 0.6, 0.8]
    points = [(code, 0.6, tank(code, 0.6)) for code in (0, 1, 2, 4)]
    points += [(2, v, tank(2, v)) for v in controls]
    with pytest.raises(ModelError):
        fit.bank_fit(points, controls)
    points = [(code, 0.6, tank(code, 0.6)) for code in (0, 1, 2, 4, 8)] + [(2, 0.4, tank(2, 0.4))]
    with pytest.raises(ModelError):
        fit.bank_fit(points, controls)
    with pytest.raises(ModelError):
        fit.bank_fit([(0, 0.6, float("nan"))], [0.6])


def lag_edges(tau, change, step_at=60e-9, stop=160e-9, f0=1.2e9):
    """Rising edges of a clock whose frequency follows a step through a first-order lag."""
    time = np.arange(0, stop, 1e-12)
    late = np.clip(time - step_at, 0, None)
    frequency = f0 + change * (1 - np.exp(-late / tau)) * (time >= step_at)
    cycles = integrate.cumulative_trapezoid(frequency, time, initial=0)
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
@pytest.mark.parametrize("change", [3e6, -3e6])
def test_gate_lag_from_two_runs(tau, change):
    plain = lag_edges(tau, 0.0)
    stepped = lag_edges(tau, change)
    found, slope = fit.gate_lag(stepped, plain, 60e-9, 110e-9)
    assert found == pytest.approx(tau, rel=0.01)
    assert slope == pytest.approx(change, rel=0.01)


def test_gate_lag_rejects_runs_that_differ_early():
    plain = lag_edges(10e-9, 0.0)
    with pytest.raises(ModelError):
        fit.gate_lag(lag_edges(10e-9, 3e6) + 2e-12, plain, 60e-9, 110e-9)
    with pytest.raises(ModelError):
        fit.gate_lag(plain, plain, 60e-9, 110e-9)
    with pytest.raises(ModelError):
        fit.gate_lag(lag_edges(10e-9, 3e6)[:5], plain, 60e-9, 110e-9)


def test_filter_values_from_one_point():
    r, c1, c2, f = 24e3, 22e-12, 0.8e-12, 3e6
    s = 2j * math.pi * f
    branch = r + 1 / (s * c1)
    admittance = s * c2 + 1 / branch
    ratio = (1 / (s * c1)) / branch
    assert fit.filter_values(f, admittance, ratio) == pytest.approx((r, c1, c2), rel=1e-9)
    # C1 drawn at a quarter
    admittance = s * c2 + 1 / (r + 4 / (s * c1))
    ratio = (4 / (s * c1)) / (r + 4 / (s * c1))
    assert fit.filter_values(f, admittance, ratio)[1] == pytest.approx(c1 / 4, rel=1e-9)
    with pytest.raises(ModelError):
        fit.filter_values(f, s * c2, 1.0 + 0j)
    with pytest.raises(ModelError):
        fit.filter_values(f, complex("nan"), ratio)


def test_lock_threshold():
    offsets = [0.0, 20e-12, 35e-12, 50e-12]
    assert fit.lock_threshold(offsets, [0, 0, 1, 1]) == pytest.approx(27.5e-12)
    assert fit.lock_threshold(offsets, [0, 1, 1, 1]) == pytest.approx(10e-12)
    for readings in ([0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0, 1]):
        with pytest.raises(ModelError):
            fit.lock_threshold(offsets, readings)
    with pytest.raises(ModelError):
        fit.lock_threshold(offsets[::-1], [0, 0, 1, 1])


def charge_run(capacitance, change, ripple_phase=0.0):
    """Edges and source current of a node stepped by change at 60 ns, with start-up drift and ripple."""
    time = np.arange(0, 160e-9, 1e-12)
    edges = np.arange(0.3e-9, 160e-9, 1 / 1.2e9)
    step = change * 0.5 * (1 + np.tanh((time - 60e-9) / 20e-12))
    current = capacitance * np.gradient(step, time)
    current += 2e-6 * np.exp(-time / 40e-9)
    current += 300e-6 * np.sin(2 * np.pi * 4.8e9 * (time - 0.3e-9) + ripple_phase)
    return edges, time, current


def test_step_capacitance_takes_out_start_up_and_ripple():
    found = fit.step_capacitance(charge_run(0.65e-12, 0.05), charge_run(0.0, 0.0), 58e-9, 159e-9, 0.05)
    assert found == pytest.approx(0.65e-12, rel=0.01)
    found = fit.step_capacitance(charge_run(0.65e-12, -0.05), charge_run(0.0, 0.0), 58e-9, 159e-9,
                                 -0.05)
    assert found == pytest.approx(0.65e-12, rel=0.01)
    with pytest.raises(ModelError):
        fit.step_capacitance(charge_run(0.65e-12, 0.05), charge_run(0.0, 0.0), 58e-9, 170e-9, 0.05)
    with pytest.raises(ModelError):
        fit.step_capacitance(charge_run(0.65e-12, 0.05), charge_run(0.0, 0.0), 58e-9, 159e-9, 0.0)


def test_bank_fit_keeps_measured_bands():
    controls = [0.4, 0.6, 0.8]
    points = [(code, 0.6, tank(code, 0.6) + 1e6 * (code == 8)) for code in (0, 1, 2, 4, 8, 15)]
    points += [(7, v, tank(7, v) + 0.5e6) for v in controls]
    table, misfit = fit.bank_fit(points, controls)
    assert misfit > 0.3e6
    assert table[7] == pytest.approx([tank(7, v) + 0.5e6 for v in controls], abs=1.0)
    assert table[8][1] == pytest.approx(tank(8, 0.6) + 1e6, abs=1.0)
    # a band run at one control keeps the fitted slope through its own point
    assert table[8][2] - table[8][0] == pytest.approx(table[9][2] - table[9][0], rel=0.05)


@pytest.mark.parametrize("factor", [0.6, 1.0, 1.6])
def test_loop_bench_sequence_settles_with_fitted_typ(factor):
    # parameters the model bench fitted at typ, net charge included, band 7 as the loop bench picks
    params = scaled_gain(LoopParameters.from_json(FITTED_TYP.read_text()), factor)
    response = settled(params)
    assert np.max(np.abs(response["error"][-20:])) < 10e-12


# release from hold

def held_then_released(params, cycles=40, band=7, seed=3):
    loop = Loop(params, F_REF, band, 0.6, seed=seed)
    loop.hold, loop.pfd_en = True, False
    held = [loop.advance() for _ in range(cycles)]
    loop.hold, loop.pfd_en = False, True
    return loop, held


def test_hold_stops_feedback_but_not_cnt():
    _, held = held_then_released(planned())
    assert all(math.isnan(cycle.error) for cycle in held[1:])
    assert all(len(cycle.cnt_edges) >= 3 for cycle in held)


@pytest.mark.parametrize("delay", [0.0, 150e-12])
def test_release_restarts_feedback_on_the_tank(delay):
    # the whole chain restarts: FB comes 24 tank cycles and the divider delay after HOLD falls
    params = dataclasses.replace(planned(), fb_restart="tank", divider_delay=300e-12,
                                 hold_delay=delay)
    loop, _ = held_then_released(params)
    release = loop.advance()
    assert math.isnan(release.error)
    first = loop.advance()
    f = params.frequency(7, 0.6)
    expected = delay + 24 / f + 300e-12 - 1 / F_REF
    assert first.error == pytest.approx(expected, abs=2e-12)


def test_release_edge_is_not_compared():
    # the PFD, enabled on the release edge, first sees the next one, so nothing is pumped before it
    params = dataclasses.replace(planned(), fb_restart="tank", divider_delay=300e-12)
    loop, held = held_then_released(params)
    release = loop.advance()
    assert release.vctrl == pytest.approx(held[-1].vctrl, abs=1e-9)
    assert not release.ldet


@pytest.mark.parametrize("seed", [3, 4, 5, 6, 7, 8])
def test_release_on_cnt_comes_on_the_third_cnt_edge(seed):
    params = dataclasses.replace(planned(), divider_delay=300e-12, hold_delay=100e-12)
    loop, _ = held_then_released(params, cycles=40 + seed, seed=seed)
    release = loop.advance()
    first = loop.advance()
    falls = release.ref_time + 100e-12
    cnt = [t for t in release.cnt_edges + first.cnt_edges if t > falls]
    assert first.fb_time == pytest.approx(cnt[2], abs=1e-15)
    # early by at most one CNT period, never late past the hold flop
    assert -1 / (3 * F_REF) - 5e-12 < first.error <= 100e-12 + 5e-12


def test_unknown_restart_fails():
    with pytest.raises(ModelError):
        dataclasses.replace(planned(), fb_restart="nokind")
    with pytest.raises(ModelError):
        dataclasses.replace(planned(), hold_delay=-1e-12)


def flat_tank(restart, hold_delay=100e-12, divider_delay=300e-12):
    """Planned parameters with band 7 at exactly 24 REF periods at every control."""
    params = planned()
    bands = {7: [F_TANK] * len(params.controls)}
    return dataclasses.replace(params, bands=bands, fb_restart=restart, hold_delay=hold_delay,
                               divider_delay=divider_delay)


def released_at_phase(params, phase, cycles=20):
    """The first compared cycle after a release, CNT rising phase after each REF edge."""
    loop = Loop(params, F_REF, 7, 0.6, phase_error=phase)
    loop.hold, loop.pfd_en = True, False
    for _ in range(cycles):
        loop.advance()
    loop.hold, loop.pfd_en = False, True
    release = loop.advance()
    return release, loop.advance()


@pytest.mark.parametrize("phase, expected", [(1.0e-9, 1.0e-9), (-1.0e-9, -1.0e-9),
                                             (0.2e-9, 0.2e-9), (0.0, 0.0)])
def test_release_on_cnt_falling_gives_a_known_first_error(phase, expected):
    # HOLD falls 0.1 ns after REF; CNT falls half a CNT period after each rise, and FB comes
    # 2.5 CNT periods after the first of those falls that follows HOLD
    _, first = released_at_phase(flat_tank("cnt_falling"), phase)
    assert first.error == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("phase, expected", [(1.0e-9, 1.0e-9 - 1 / (3 * F_REF)),
                                             (-1.0e-9, -1.0e-9)])
def test_release_on_cnt_rising_differs_from_cnt_falling(phase, expected):
    # taken straight, the same phases put FB on the third CNT rising edge after HOLD's fall
    _, first = released_at_phase(flat_tank("cnt"), phase)
    assert first.error == pytest.approx(expected, abs=2e-12)


def test_release_on_cnt_falling_with_the_hold_flop_later_than_the_divider():
    # the restart falls before the model's time, after a count that left the divider too early
    params = flat_tank("cnt_falling", hold_delay=400e-12, divider_delay=100e-12)
    _, early = released_at_phase(params, -1.0e-9)
    _, late = released_at_phase(params, 1.0e-9)
    assert early.error == pytest.approx(-1.0e-9, abs=2e-12)
    assert late.error == pytest.approx(1.0e-9, abs=2e-12)


@pytest.mark.parametrize("seed", [3, 4, 5, 6, 7, 8])
def test_release_on_cnt_falling_comes_on_the_third_edge_after_the_fall(seed):
    params = dataclasses.replace(planned(), fb_restart="cnt_falling", divider_delay=300e-12,
                                 hold_delay=100e-12)
    loop, _ = held_then_released(params, cycles=40 + seed, seed=seed)
    release = loop.advance()
    first = loop.advance()
    falls = release.ref_time + 100e-12
    cnt = np.array(release.cnt_edges + first.cnt_edges)
    cnt_falls = cnt - np.mean(np.diff(cnt)) / 2
    taken = cnt_falls[cnt_falls > falls][0]
    assert first.fb_time == pytest.approx(cnt[cnt > taken][2], abs=1e-15)
    # within half a CNT period of the REF edge, shifted by the hold flop
    half = 1 / (6 * F_REF)
    assert -half + 100e-12 - 5e-12 < first.error <= half + 100e-12 + 5e-12


def test_restart_kinds_are_known():
    for kind in ("cnt", "cnt_falling", "tank"):
        assert dataclasses.replace(planned(), fb_restart=kind).fb_restart == kind
    with pytest.raises(ModelError):
        dataclasses.replace(planned(), fb_restart="falling")
