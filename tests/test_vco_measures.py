import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import oscillator_measure as om  # noqa: E402
import vco_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def edges_of(frequency, stop, step=10e-12):
    """Rising edges of a clock whose frequency follows frequency(t), from its integrated phase."""
    time = np.arange(0.0, stop, step)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency(time[1:]) + frequency(time[:-1])) * step)))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def settling(f0, change, lag, tau, step_at):
    """Frequency that steps by change at step_at, first by (1 - lag) of it, the rest with tau."""
    def frequency(t):
        after = np.clip(t - step_at, 0.0, None)
        response = np.where(t < step_at, 0.0, 1.0 - lag * np.exp(-after / tau))
        return f0 + change * response
    return frequency


# frequency over a window

def test_window_frequency_of_known_clock():
    for f in (1.2e9, 0.6e9):
        edges = edges_of(lambda t: np.full_like(t, f), 60e-9)
        assert om.window_frequency(edges, 20e-9, 50e-9) == pytest.approx(f, rel=1e-5)


def test_window_frequency_reads_only_its_window():
    edges = edges_of(lambda t: np.where(t < 30e-9, 1.0e9, 1.1e9), 80e-9)
    assert om.window_frequency(edges, 5e-9, 25e-9) == pytest.approx(1.0e9, rel=1e-4)
    assert om.window_frequency(edges, 40e-9, 75e-9) == pytest.approx(1.1e9, rel=1e-4)


def test_window_past_the_run_fails():
    edges = edges_of(lambda t: np.full_like(t, 1.2e9), 40e-9)
    with pytest.raises(MeasureError):
        om.window_frequency(edges, 30e-9, 60e-9)


def test_stopped_clock_fails():
    edges = edges_of(lambda t: np.full_like(t, 1.2e9), 60e-9)
    gap = edges[(edges < 30e-9) | (edges > 36e-9)]
    with pytest.raises(MeasureError):
        om.window_frequency(gap, 20e-9, 50e-9)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, float("nan"), 3e-9, 4e-9],
                                   [4e-9, 3e-9, 2e-9, 1e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        om.window_frequency(edges, 0.0, 5e-9)


def test_empty_window_fails():
    edges = edges_of(lambda t: np.full_like(t, 1.2e9), 60e-9)
    with pytest.raises(MeasureError):
        om.window_frequency(edges, 40e-9, 40e-9)


# drift

def test_drift_of_a_known_decay():
    # 1.2 GHz settling from 2 MHz high with a 60 ns time constant
    def frequency(t):
        return 1.2e9 + 2e6 * np.exp(-t / 60e-9)
    edges = edges_of(frequency, 460e-9)
    expected = (2e6 * 60e-9 * (math.exp(-150 / 60) - math.exp(-200 / 60)) / 50e-9
                - 2e6 * 60e-9 * (math.exp(-400 / 60) - math.exp(-450 / 60)) / 50e-9)
    drift = om.drift(edges, (150e-9, 200e-9), (400e-9, 450e-9))
    assert drift == pytest.approx(expected, abs=0.01e6)
    assert drift > 0.1e6


def test_drift_is_a_magnitude_in_both_directions():
    rising = edges_of(lambda t: 1.2e9 + 1e6 * (t > 300e-9), 460e-9)
    falling = edges_of(lambda t: 1.2e9 - 1e6 * (t > 300e-9), 460e-9)
    for edges in (rising, falling):
        assert om.drift(edges, (150e-9, 200e-9), (400e-9, 450e-9)) == pytest.approx(1e6, abs=0.01e6)


def test_settled_clock_has_no_drift():
    edges = edges_of(lambda t: np.full_like(t, 1.2e9), 460e-9)
    assert om.drift(edges, (150e-9, 200e-9), (400e-9, 450e-9)) < 0.01e6


# frequency carried with the run's drift

def test_carried_frequency_of_a_linear_drift():
    # 1.2 GHz rising 1 kHz/ns: at 300 ns it reads 1.2 GHz + 300 kHz, not the last window's mean
    def chirp(t):
        return 1.2e9 + 1e12 * t
    edges = edges_of(chirp, 320e-9)
    carried = om.carried_frequency(edges, 250e-9, 20e-9, 300e-9)
    assert carried == pytest.approx(chirp(300e-9), abs=2e3)
    assert om.window_frequency(edges, 230e-9, 250e-9) == pytest.approx(chirp(240e-9), abs=2e3)


def test_carried_frequency_keeps_the_drift_sign():
    edges = edges_of(lambda t: 2.4e9 - 2e12 * t, 320e-9)
    carried = om.carried_frequency(edges, 250e-9, 20e-9, 310e-9)
    assert carried == pytest.approx(2.4e9 - 2e12 * 310e-9, abs=2e3)


def test_carried_frequency_of_a_steady_clock_is_its_frequency():
    edges = np.arange(1, 800) / 2.4e9
    assert om.carried_frequency(edges, 250e-9, 20e-9, 300e-9) == pytest.approx(2.4e9, rel=1e-7)


def test_carried_frequency_needs_its_two_windows_and_a_later_time():
    edges = np.arange(1, 800) / 2.4e9
    with pytest.raises(MeasureError):
        om.carried_frequency(edges, 20e-9, 20e-9, 60e-9)
    with pytest.raises(MeasureError):
        om.carried_frequency(edges, 250e-9, 20e-9, 240e-9)
    with pytest.raises(MeasureError):
        om.carried_frequency(edges, 250e-9, 0.0, 300e-9)
    with pytest.raises(MeasureError):
        om.carried_frequency(edges[::-1], 250e-9, 20e-9, 300e-9)


# gain lag

def test_lag_of_a_known_response():
    # a quarter of the step arrives with a 70 ns time constant: 25% e^(-100/70) short at 100 ns
    step_at = 100e-9
    edges = edges_of(settling(1.2e9, 4e6, 0.25, 70e-9, step_at), step_at + 700e-9)
    before = om.window_frequency(edges, step_at - 50e-9, step_at)
    at = om.window_frequency(edges, step_at + 95e-9, step_at + 105e-9)
    final = om.window_frequency(edges, step_at + 600e-9, step_at + 690e-9)
    assert om.lag_pct(before, at, final) == pytest.approx(25 * math.exp(-100 / 70), abs=0.3)


def test_lag_keeps_its_sign_for_a_falling_step():
    assert om.lag_pct(2.40e9, 2.4027e9, 2.403e9) == pytest.approx(10.0)
    assert om.lag_pct(2.40e9, 2.3973e9, 2.397e9) == pytest.approx(10.0)


def test_lag_is_not_the_share_already_reached():
    # 90% of the change has arrived: the lag is 10%, not 90%
    assert om.lag_pct(1.0, 1.9, 2.0) == pytest.approx(10.0)


def test_overshoot_reads_negative():
    assert om.lag_pct(1.0, 2.2, 2.0) == pytest.approx(-20.0)


@pytest.mark.parametrize("values", [(2.4e9, 2.4e9, 2.4e9), (2.4e9, float("nan"), 2.41e9),
                                    (float("inf"), 2.4e9, 2.41e9)])
def test_lag_without_a_change_fails(values):
    with pytest.raises(MeasureError):
        om.lag_pct(*values)


# capacitance from a settled step

def rc_step(capacitance, change, step_at, stop, leak=0.0, ripple=0.0, tau=5e-9, period=0.4e-9):
    """Current out of a source that steps a capacitor through a resistor, with leakage and ripple."""
    time = np.arange(0.0, stop, 2e-12)
    after = np.clip(time - step_at, 0.0, None)
    charging = np.where(time < step_at, 0.0, capacitance * change / tau * np.exp(-after / tau))
    return time, charging + leak + ripple * np.sin(2 * np.pi * time / period)


def test_step_capacitance_of_a_known_capacitor():
    for capacitance in (0.4e-12, 0.8e-12):
        time, current = rc_step(capacitance, 0.1, 20e-9, 80e-9)
        value = om.step_capacitance(time, current, (18e-9, 78e-9), (8e-9, 18e-9), 0.1)
        assert value == pytest.approx(capacitance, rel=1e-3)


def test_step_capacitance_removes_leakage_and_whole_ripple_periods():
    time, current = rc_step(0.7e-12, 0.1, 20e-9, 80e-9, leak=2e-6, ripple=1e-3)
    value = om.step_capacitance(time, current, (18e-9, 78e-9), (8e-9, 18e-9), 0.1)
    assert value == pytest.approx(0.7e-12, rel=5e-3)


def test_step_capacitance_sign_follows_the_step():
    time, current = rc_step(0.7e-12, -0.1, 20e-9, 80e-9)
    assert om.step_capacitance(time, current, (18e-9, 78e-9), (8e-9, 18e-9), -0.1) == pytest.approx(
        0.7e-12, rel=1e-3)
    assert om.step_capacitance(time, current, (18e-9, 78e-9), (8e-9, 18e-9), 0.1) < 0


def test_step_capacitance_ignores_trap_ringing():
    # point-to-point ringing of 10 mA, as trap gives a source current, with windows off the grid
    time, current = rc_step(0.7e-12, 0.1, 20e-9, 80e-9)
    time, current = time[::4], current[::4]
    current = current + 10e-3 * (-1.0) ** np.arange(time.size)
    value = om.step_capacitance(time, current, (18.0031e-9, 78.0047e-9), (8.0029e-9, 18.0031e-9), 0.1)
    assert value == pytest.approx(0.7e-12, rel=1e-2)


@pytest.mark.parametrize("span, baseline, change", [((18e-9, 90e-9), (8e-9, 18e-9), 0.1),
                                                    ((18e-9, 78e-9), (18e-9, 8e-9), 0.1),
                                                    ((18e-9, 78e-9), (8e-9, 18e-9), 0.0)])
def test_step_capacitance_bad_windows_fail(span, baseline, change):
    time, current = rc_step(0.7e-12, 0.1, 20e-9, 80e-9)
    with pytest.raises(MeasureError):
        om.step_capacitance(time, current, span, baseline, change)


def test_step_capacitance_garbled_current_fails():
    time, current = rc_step(0.7e-12, 0.1, 20e-9, 80e-9)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        om.step_capacitance(time, current, (18e-9, 78e-9), (8e-9, 18e-9), 0.1)
    with pytest.raises(MeasureError):
        om.step_capacitance(time, current[:-1], (18e-9, 78e-9), (8e-9, 18e-9), 0.1)


# VCTRL source of the stepped runs

def test_control_pwl_holds_each_level_until_its_end():
    text = vco_bench.control_pwl([(0.4, 50e-9), (0.8, 90e-9)])
    values = [float(x) for x in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.4)
    assert points[1] == pytest.approx((50e-9, 0.4))
    assert points[2] == pytest.approx((50e-9 + vco_bench.STEP_EDGE, 0.8))
    assert len(points) == 3


def test_whole_periods_picks_the_edges_inside():
    edges = np.arange(1, 40) * 1e-9
    assert vco_bench.whole_periods(edges, 10.5e-9, 20.5e-9) == pytest.approx((11e-9, 20e-9))
    with pytest.raises(vco_bench.BenchError):
        vco_bench.whole_periods(edges, 10.2e-9, 10.8e-9)


@pytest.mark.parametrize("ratio", [2, 3, 4])
def test_division_of_a_divided_clock(ratio):
    fast = np.arange(200) / 2.4e9
    slow = fast[::ratio]
    assert om.division(fast, slow, 20e-9, 50e-9) == pytest.approx(ratio, rel=1e-6)


def test_division_with_a_skipped_cycle_is_not_two():
    fast = np.arange(200) / 2.4e9
    slow = np.concatenate((fast[:60:2], fast[61::2]))
    assert abs(om.division(fast, slow, 20e-9, 30e-9) - 2) > 0.05


def test_division_of_a_stopped_output_fails():
    fast = np.arange(200) / 2.4e9
    with pytest.raises(MeasureError):
        om.division(fast, fast[:40:2], 20e-9, 50e-9)


# high fraction of the divided clock

def divided_clock(high, period=1 / 1.2e9, count=40, start=1e-9):
    rise = start + np.arange(count) * period
    return rise, rise + high * period


@pytest.mark.parametrize("high", [0.3, 0.5, 0.63])
def test_high_fraction_of_a_known_clock(high):
    rise, fall = divided_clock(high)
    assert om.high_fraction_pct(rise, fall, 5e-9, 25e-9) == pytest.approx(100 * high, abs=1e-6)


def test_high_fraction_reads_only_its_window():
    rise, fall = divided_clock(0.6)
    fall[rise > 20e-9] = rise[rise > 20e-9] + 0.4 / 1.2e9
    assert om.high_fraction_pct(rise, fall, 3e-9, 18e-9) == pytest.approx(60.0, abs=1e-6)
    assert om.high_fraction_pct(rise, fall, 22e-9, 32e-9) == pytest.approx(40.0, abs=1e-6)


def test_high_fraction_with_swapped_edges_reads_the_low_phase():
    rise, fall = divided_clock(0.3)
    assert om.high_fraction_pct(fall, rise[1:], 5e-9, 25e-9) == pytest.approx(70.0, abs=1e-6)


def test_high_fraction_of_a_skipped_cycle_fails():
    rise, fall = divided_clock(0.5)
    with pytest.raises(MeasureError):
        om.high_fraction_pct(rise, np.delete(fall, 12), 5e-9, 25e-9)


@pytest.mark.parametrize("rise, fall", [([], []), ([1e-9, float("nan"), 3e-9, 4e-9], [1.5e-9, 2.5e-9, 3.5e-9]),
                                        ([1e-9, 2e-9, 3e-9, 4e-9], [3.5e-9, 2.5e-9, 1.5e-9])])
def test_high_fraction_of_garbled_edges_fails(rise, fall):
    with pytest.raises(MeasureError):
        om.high_fraction_pct(rise, fall, 0.5e-9, 4.5e-9)


def test_high_fraction_past_the_run_fails():
    rise, fall = divided_clock(0.5)
    with pytest.raises(MeasureError):
        om.high_fraction_pct(rise, fall, 20e-9, 60e-9)
