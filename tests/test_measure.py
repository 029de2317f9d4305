import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, high, cycles, step=1e-12, delay=0.0, edge=10e-12, vdd=1.2):
    """Trapezoid clock with linear edges, high for `high` seconds a period."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    value = np.where(phase < high, vdd, 0.0)
    rising = phase < edge
    value = np.where(rising, vdd * phase / edge, value)
    falling = (phase >= high) & (phase < high + edge)
    value = np.where(falling, vdd * (1 - (phase - high) / edge), value)
    return time, value


# edges and frequency

def test_frequency_of_known_sine():
    time = np.arange(0, 40e-9, 1e-12)
    for f in (1.0e9, 2.0e9):
        edges = measure.crossings(time, np.sin(2 * np.pi * f * time), 0.0)
        assert measure.frequency(edges, 20) == pytest.approx(f, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time, value = square(1e-9, 0.3e-9, 5)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert rise[1] == pytest.approx(1e-9 + 5e-12, abs=0.1e-12)
    assert fall[1] == pytest.approx(1.3e-9 + 5e-12, abs=0.1e-12)


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.frequency([0.0, 1e-9], 2)


# duty

def test_duty_of_known_clock_and_its_inverse():
    time, value = square(1e-9, 0.4e-9, 25)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert measure.duty(rise, fall, 20) == pytest.approx(40.0, abs=0.05)
    assert measure.duty(fall, rise, 20) == pytest.approx(60.0, abs=0.05)


def test_duty_fails_on_a_missing_edge():
    time, value = square(1e-9, 0.5e-9, 25)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    with pytest.raises(MeasureError):
        measure.duty(rise, np.delete(fall, 20), 20)
    with pytest.raises(MeasureError):
        measure.duty(rise[:5], fall, 20)


# reference against feedback

def test_edge_gap_sign_and_size():
    reference = np.arange(10) * 10e-9
    assert measure.edge_gaps(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.edge_gaps(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_largest_gap_in_both_orders():
    reference = np.arange(3) * 10e-9
    offsets = np.array([10e-12, -40e-12, 20e-12])
    assert measure.largest_gap(reference, reference + offsets) == pytest.approx(40e-12)
    assert measure.largest_gap(reference, reference + offsets[::-1]) == pytest.approx(40e-12)


@pytest.mark.parametrize("slope", [-1.8e-12, 0.9e-12])
def test_gap_drift_of_a_ramp_through_zero_in_either_sign(slope):
    reference = np.arange(20) * 10e-9
    gaps = 17e-12 * np.sign(slope) - slope * np.arange(20)
    assert measure.gap_drift(reference, reference + gaps) == pytest.approx(abs(slope) * 19, rel=1e-6)
    # the largest gap of the same ramp reads under a 25 ps limit
    assert measure.largest_gap(reference, reference + gaps) < 25e-12


def test_gap_drift_of_a_settled_error_with_alternating_noise():
    reference = np.arange(20) * 10e-9
    gaps = 5e-12 + 1e-12 * (-1) ** np.arange(20)
    assert measure.gap_drift(reference, reference + gaps) < 0.5e-12


def test_gap_drift_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.gap_drift(np.array([0.0, 10e-9]), np.array([0.0, 10e-9]))
    with pytest.raises(measure.MeasureError):
        measure.gap_drift(np.arange(5) * 10e-9, np.array([]))


def test_gap_needs_edges():
    with pytest.raises(MeasureError):
        measure.edge_gaps([], [1.0])


def test_count_error_both_ways():
    edges = np.arange(121) * 1e-9
    assert measure.count_error(edges, 0, 121e-9, 120) == 1
    assert measure.count_error(edges[:119], 0, 121e-9, 120) == 1
    assert measure.count_error(edges[:120], 0, 121e-9, 120) == 0


# bands

def test_overlap_picks_the_worst_pair_in_either_order():
    bands = {0: (2.40, 2.46), 1: (2.37, 2.43), 2: (2.35, 2.38)}
    # pair 0-1 shares 0.03 of 0.06 (50%); pair 1-2 shares 0.01 of 0.06 (16.7%)
    assert measure.overlap_pct(bands) == pytest.approx(100 / 6, rel=1e-6)
    swapped = {0: (2.40, 2.43), 1: (2.39, 2.45), 2: (2.35, 2.41)}
    # pair 0-1 shares 0.03 of 0.06 (50%); pair 1-2 shares 0.02 of 0.06 (33%)
    assert measure.overlap_pct(swapped) == pytest.approx(100 / 3, rel=1e-6)
    reordered = {1: bands[1], 2: bands[2], 0: bands[0]}
    assert measure.overlap_pct(reordered) == pytest.approx(100 / 6, rel=1e-6)


def test_overlap_is_negative_for_a_gap_and_fails_on_bad_bands():
    assert measure.overlap_pct({0: (2.40, 2.46), 1: (2.30, 2.36)}) < 0
    with pytest.raises(MeasureError):
        measure.overlap_pct({0: (2.40, 2.46)})
    with pytest.raises(MeasureError):
        measure.overlap_pct({0: (2.40, 2.46), 2: (2.30, 2.36)})
    with pytest.raises(MeasureError):
        measure.overlap_pct({0: (2.40, 2.40), 1: (2.30, 2.36)})


def test_range_ends_in_either_order():
    assert measure.range_ends({0: (2.5, 2.6), 1: (2.3, 2.4)}) == (2.3, 2.6)
    assert measure.range_ends({1: (2.3, 2.4), 0: (2.5, 2.6)}) == (2.3, 2.6)
    with pytest.raises(MeasureError):
        measure.range_ends({0: (2.5, float("nan"))})


def test_interpolate_control():
    points = [(0.5, 2.38e9), (0.7, 2.42e9)]
    assert measure.interpolate_control(points, 2.40e9) == pytest.approx(0.6)
    assert measure.interpolate_control(points[::-1], 2.39e9) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        measure.interpolate_control(points, 2.5e9)
    with pytest.raises(MeasureError):
        measure.interpolate_control([(0.5, 2.42e9), (0.7, 2.38e9)], 2.40e9)


# wrdata files

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 2\n 1e-9 3 4\n")
    waves = measure.read_wrdata(good, ["a", "b"])
    assert list(waves["b"]) == [2, 4]
    assert list(waves["a"]) == [1, 3]
    assert list(waves["time"]) == [0, 1e-9]


def test_read_wrdata_keeps_the_last_value_of_a_repeated_time(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" 0 1 2\n 1e-9 3 4\n 1e-9 5 6\n 2e-9 7 8\n")
    waves = measure.read_wrdata(repeated, ["a", "b"])
    assert list(waves["time"]) == [0, 1e-9, 2e-9]
    assert list(waves["a"]) == [1, 5, 7]


@pytest.mark.parametrize("text", [
    " 0 1 2\n 1e-9 x 4\n",
    " 0 1 2\n 1e-9 3\n",
    " 0 1 2\n",
    " 0 1 2\n 1e-9 3 nan\n",
    " 1e-9 1 2\n 0 3 4\n",
    "",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


# capacitance on a control node

def test_ramp_capacitance_rejects_conductance_and_ripple():
    time = np.arange(0, 50e-9, 1e-12)
    slope = 0.1 / 15e-9
    voltage = np.interp(time, [0, 20e-9, 35e-9, 50e-9], [0.55, 0.55, 0.65, 0.55])
    dvdt = np.gradient(voltage, time)
    for capacitance in (0.6e-12, 1.2e-12):
        current = capacitance * dvdt + 2e-6 * voltage + 1e-4 * np.sin(2 * np.pi * 4.8e9 * time)
        value = measure.ramp_capacitance(time, current, (20e-9, 35e-9), (35e-9, 50e-9), slope)
        assert value == pytest.approx(capacitance, rel=0.02)


def test_ramp_capacitance_sign_and_bad_windows():
    time = np.arange(0, 50e-9, 1e-12)
    voltage = np.interp(time, [0, 20e-9, 35e-9, 50e-9], [0.55, 0.55, 0.65, 0.55])
    current = -1e-12 * np.gradient(voltage, time)
    slope = 0.1 / 15e-9
    assert measure.ramp_capacitance(time, current, (20e-9, 35e-9), (35e-9, 50e-9), slope) < 0
    with pytest.raises(MeasureError):
        measure.ramp_capacitance(time, current, (60e-9, 70e-9), (35e-9, 50e-9), slope)
    with pytest.raises(MeasureError):
        measure.ramp_capacitance(time, current, (20e-9, 35e-9), (35e-9, 50e-9), 0.0)


def test_sample_levels():
    time = np.linspace(0, 10e-9, 101)
    step = np.where(time < 4e-9, 0.0, 1.2)
    assert measure.sample_levels(time, step, [1e-9, 5e-9, 9e-9], 1.2) == [0, 1, 1]
    assert measure.sample_levels(time, 1.2 - step, [9e-9, 1e-9], 1.2) == [0, 1]
    with pytest.raises(MeasureError):
        measure.sample_levels(time, step, [11e-9], 1.2)
    with pytest.raises(MeasureError):
        measure.sample_levels(time, step, [], 1.2)

def test_lock_window_takes_the_cycles_just_before():
    reference = np.arange(300) * 10e-9
    window, start, end = measure.lock_window(reference, 2.0e-6 + 1e-12, 20)
    assert window.size == 20
    assert start == pytest.approx(1.8e-6)
    assert end == pytest.approx(2.0e-6)
    assert window[-1] == pytest.approx(1.99e-6)
    with pytest.raises(MeasureError):
        measure.lock_window(reference, 100e-9, 20)



# supply jitter

CORE = 1 / 600e6


def ripple_edges(error_pp, offset=1e-3, ripple=20e6, start=200e-9, stop=400e-9):
    """600 MHz edges off by `offset` in frequency, with a cosine error over [start, stop).

    The cosine is even about the window's centre, so a straight line takes none of it out.
    """
    period = 1 / (600e6 * (1 + offset))
    time = 5e-9 + np.arange(300) * period
    centre = (start + stop) / 2
    wander = error_pp / 2 * np.cos(2 * np.pi * ripple * (time - centre))
    return time + np.where((time >= start) & (time < stop), wander, 0.0)


def locked_edges(error_pp, phase, periods, ripple=20e6, start=200e-9, offset=0.0):
    """Core-clock edges at the reference's period over six, a sinusoidal error of error_pp
    peak to peak from `start` at `phase` (rad), and a fixed offset, over `periods` ripple periods."""
    time = 3e-9 + np.arange(700) * CORE
    stop = start + periods / ripple
    wander = error_pp / 2 * np.sin(2 * np.pi * ripple * (time - start) + phase)
    return time + offset + np.where((time >= start) & (time < stop), wander, 0.0), (start, stop)


@pytest.mark.parametrize("error_pp", [5e-12, 11e-12])
def test_interval_error_of_a_known_sinusoid(error_pp):
    edges = ripple_edges(error_pp)
    period = 1 / (600e6 * (1 + 1e-3))
    assert measure.interval_error_pp(edges, (200e-9, 400e-9), period) == pytest.approx(error_pp, rel=0.02)


@pytest.mark.xfail(strict=True, reason="against the ideal clock a frequency offset is error, "
                                       "so the 1e-3 offset reads as 200 ps of drift")
def test_interval_error_removes_the_frequency_offset():
    # 1e-3 off over 200 ns is 200 ps of drift that the line must take out
    quiet = measure.interval_error_pp(ripple_edges(11e-12, offset=1e-3), (100e-9, 200e-9), CORE)
    assert quiet < 1e-15
    fast = measure.interval_error_pp(ripple_edges(5e-12, offset=-2e-3), (200e-9, 400e-9), CORE)
    assert fast == pytest.approx(5e-12, rel=0.02)


def test_interval_error_fails_on_too_few_or_missing_edges():
    edges = ripple_edges(5e-12)
    period = 1 / (600e6 * (1 + 1e-3))
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges, (200e-9, 210e-9), period)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(np.delete(edges, 150), (200e-9, 400e-9), period)
    with pytest.raises(MeasureError):
        measure.interval_error_pp([], (200e-9, 400e-9), period)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(np.append(edges, np.nan), (200e-9, 400e-9), period)


@pytest.mark.parametrize("periods", [2, 2.6, 3, 4, 8])
@pytest.mark.parametrize("phase", [0.0, 0.5, np.pi / 2, 2.0, np.pi, 4.4])
def test_interval_error_at_any_ripple_phase_and_length(phase, periods):
    edges, window = locked_edges(6e-12, phase, periods)
    assert measure.interval_error_pp(edges, window, CORE) == pytest.approx(6e-12, rel=0.02)


def test_interval_error_ignores_a_fixed_offset_and_scales_with_the_error():
    edges, window = locked_edges(4e-12, 1.0, 3, offset=37e-12)
    small = measure.interval_error_pp(edges, window, CORE)
    edges, window = locked_edges(8e-12, 1.0, 3, offset=-37e-12)
    large = measure.interval_error_pp(edges, window, CORE)
    assert small == pytest.approx(4e-12, rel=0.02)
    assert large == pytest.approx(8e-12, rel=0.02)
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_interval_error_reads_a_wrong_period_as_drift():
    # 1e-4 off over 150 ns of ripple is 15 ps, far above the 6 ps of ripple
    edges, window = locked_edges(6e-12, 1.0, 3)
    slightly = measure.interval_error_pp(edges, window, CORE * (1 + 1e-4))
    assert slightly > 2 * 6e-12
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges, window, CORE * 6)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges, window, CORE / 4)


@pytest.mark.parametrize("period", [0.0, -CORE, float("nan"), None, "fast"])
def test_interval_error_refuses_a_bad_period(period):
    edges, window = locked_edges(6e-12, 0.0, 3)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges, window, period)


def test_interval_error_refuses_a_bad_window_or_garbled_edges():
    edges, window = locked_edges(6e-12, 0.0, 3)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges, (window[1], window[0]), CORE)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(edges[::-1], window, CORE)
    with pytest.raises(MeasureError):
        measure.interval_error_pp(np.insert(edges, 200, edges[200] + CORE / 2), window, CORE)


def test_line_error_removes_the_frequency_offset():
    # 1e-3 off over 100 ns is 100 ps of drift that the line takes out
    assert measure.line_error_pp(ripple_edges(11e-12, offset=1e-3), (100e-9, 200e-9)) < 1e-15
    edges, window = locked_edges(6e-12, np.pi / 2, 8)
    assert measure.line_error_pp(edges, window) == pytest.approx(6e-12, rel=0.02)
    edges, window = locked_edges(12e-12, np.pi / 2, 8)
    assert measure.line_error_pp(edges, window) == pytest.approx(12e-12, rel=0.02)


def test_line_error_fails_on_missing_or_garbled_edges():
    edges = ripple_edges(5e-12)
    with pytest.raises(MeasureError):
        measure.line_error_pp(np.delete(edges, 150), (200e-9, 400e-9))
    with pytest.raises(MeasureError):
        measure.line_error_pp(np.append(edges, np.nan), (200e-9, 400e-9))
    with pytest.raises(MeasureError):
        measure.line_error_pp(edges, (200e-9, 210e-9))
    with pytest.raises(MeasureError):
        measure.line_error_pp(edges, (400e-9, 200e-9))


@pytest.mark.parametrize("offset", [40e-6, -80e-6])
def test_frequency_offset_sign_and_size(offset):
    edges = 3e-9 + np.arange(200) / (600e6 * (1 + offset))
    assert measure.frequency_offset_ppm(edges, (100e-9, 300e-9), CORE) == pytest.approx(offset * 1e6, rel=0.01)


def test_frequency_offset_refuses_a_wrong_period_or_garbled_edges():
    edges = 3e-9 + np.arange(200) * CORE
    with pytest.raises(MeasureError):
        measure.frequency_offset_ppm(edges, (100e-9, 300e-9), CORE * 6)
    with pytest.raises(MeasureError):
        measure.frequency_offset_ppm(edges, (100e-9, 300e-9), None)
    with pytest.raises(MeasureError):
        measure.frequency_offset_ppm(np.delete(edges, 100), (100e-9, 300e-9), CORE)
    with pytest.raises(MeasureError):
        measure.frequency_offset_ppm([], (100e-9, 300e-9), CORE)
