import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import pump_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-9


def pulse_train(amplitude, width, delay=1e-9, cycles=3, step=1e-12):
    """Rectangular pulses of amplitude (A) and width (s), one a period from delay."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = (time - delay) % PERIOD
    current = np.where(phase < width, amplitude, 0.0)
    return time, current


# charge per cycle

def test_net_charge_of_a_pulse():
    time, current = pulse_train(50e-6, 200e-12)
    charge = pump_measure.net_charge(time, current, PERIOD, 2 * PERIOD)
    assert charge * 1e15 == pytest.approx(10, rel=0.01)


def test_net_charge_keeps_its_sign():
    time, current = pulse_train(-50e-6, 200e-12)
    charge = pump_measure.net_charge(time, current, PERIOD, 2 * PERIOD)
    assert charge * 1e15 == pytest.approx(-10, rel=0.01)


def test_up_and_down_pulses_cancel_to_their_difference():
    time, up = pulse_train(50e-6, 212e-12)
    _, down = pulse_train(-50e-6, 200e-12)
    charge = pump_measure.net_charge(time, up + down, PERIOD, 2 * PERIOD)
    assert charge * 1e15 == pytest.approx(0.6, rel=0.02)


# fundamental

def test_fundamental_of_a_pulse_train():
    amplitude, width = 50e-6, 200e-12
    time, current = pulse_train(amplitude, width)
    expected = 2 * amplitude / math.pi * math.sin(math.pi * width / PERIOD)
    found = pump_measure.fundamental(time, current, PERIOD, PERIOD)
    assert abs(found) * 1e6 == pytest.approx(expected * 1e6, rel=0.01)


def test_fundamental_leaves_out_the_harmonics():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    current = 3e-6 * np.sin(2 * math.pi * time / PERIOD) + 2e-6 * np.sin(4 * math.pi * time / PERIOD)
    found = pump_measure.fundamental(time, current, 0.3 * PERIOD, PERIOD)
    assert abs(found) * 1e6 == pytest.approx(3, rel=1e-3)


def test_fundamental_doubles_with_twice_the_width():
    time, narrow = pulse_train(50e-6, 100e-12)
    _, wide = pulse_train(50e-6, 200e-12)
    ratio = abs(pump_measure.fundamental(time, wide, PERIOD, PERIOD)) / abs(
        pump_measure.fundamental(time, narrow, PERIOD, PERIOD))
    assert ratio == pytest.approx(2, rel=0.01)


def test_fundamental_phase_follows_the_sign():
    time, up = pulse_train(50e-6, 200e-12)
    _, down = pulse_train(-50e-6, 200e-12)
    first = pump_measure.fundamental(time, up, PERIOD, PERIOD)
    second = pump_measure.fundamental(time, down, PERIOD, PERIOD)
    assert second * 1e6 == pytest.approx(-first * 1e6, rel=1e-6)


def test_fundamental_ignores_a_steady_current():
    time, current = pulse_train(50e-6, 200e-12)
    found = pump_measure.fundamental(time, current + 1e-6, PERIOD, PERIOD)
    plain = pump_measure.fundamental(time, current, PERIOD, PERIOD)
    assert abs(found) * 1e6 == pytest.approx(abs(plain) * 1e6, rel=1e-3)


def test_fundamental_of_an_uneven_grid():
    time, current = pulse_train(50e-6, 200e-12)
    keep = np.ones(time.size, dtype=bool)
    keep[1::3] = False
    found = pump_measure.fundamental(time[keep], current[keep], PERIOD, PERIOD)
    expected = 2 * 50e-6 / math.pi * math.sin(math.pi * 200e-12 / PERIOD)
    assert abs(found) * 1e6 == pytest.approx(expected * 1e6, rel=0.02)


# zero-charge phase

def test_zero_charge_from_two_offsets():
    slope = 50e-6
    offsets = [0.0, 20e-12]
    charges = [-0.6e-15 + slope * o for o in offsets]
    charge, zero, found_slope = pump_measure.zero_charge(offsets, charges)
    assert charge * 1e15 == pytest.approx(-0.6)
    assert zero * 1e12 == pytest.approx(12)
    assert found_slope * 1e6 == pytest.approx(50)


def test_zero_charge_in_either_order():
    offsets = [20e-12, 0.0]
    charges = [0.4e-15, -0.6e-15]
    _, zero, _ = pump_measure.zero_charge(offsets, charges)
    assert zero * 1e12 == pytest.approx(12)


def test_zero_charge_catches_swapped_up_and_down():
    with pytest.raises(MeasureError):
        pump_measure.zero_charge([0.0, 20e-12], [0.6e-15, -0.4e-15])


def test_zero_charge_needs_distinct_offsets():
    with pytest.raises(MeasureError):
        pump_measure.zero_charge([0.0, 0.0], [0.1e-15, 0.2e-15])


# spur

def test_spur_of_a_known_ripple():
    # 10 nA through 1 kOhm is 10 uV, at 150 MHz/V a 1.5 kHz deviation: beta 1.5e-5 at 100 MHz
    spur = pump_measure.spur_dbc(10e-9, 1e3, 150e6, 100e6)
    expected = 20 * math.log10(1.5e-5 / 2) - 20 * math.log10(4)
    assert spur == pytest.approx(expected, abs=0.01)
    assert spur == pytest.approx(-114.5, abs=0.1)


def test_spur_rises_6_db_with_twice_the_current():
    low = pump_measure.spur_dbc(10e-9, 1e3, 150e6, 100e6)
    high = pump_measure.spur_dbc(20e-9, 1e3, 150e6, 100e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_spur_takes_the_magnitude_of_complex_values():
    plain = pump_measure.spur_dbc(10e-9, 1e3, 150e6, 100e6)
    rotated = pump_measure.spur_dbc(-10e-9j, 1e3j, 150e6, 100e6)
    assert rotated == pytest.approx(plain)


def test_spur_counts_the_divider():
    tank = pump_measure.spur_dbc(10e-9, 1e3, 150e6, 100e6, division=1)
    clock = pump_measure.spur_dbc(10e-9, 1e3, 150e6, 100e6)
    assert tank - clock == pytest.approx(12.04, abs=0.01)


@pytest.mark.parametrize("args", [
    (0.0, 1e3, 150e6, 100e6),
    (10e-9, 1e3, -150e6, 100e6),
    (10e-9, float("nan"), 150e6, 100e6),
    (10e-9, 1e3, None, 100e6),
    (10e-9, 1e3, "150e6", 100e6),
])
def test_spur_rejects_bad_inputs(args):
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(*args)


# worst of the control voltages

def test_worst_spur_in_both_orders():
    assert pump_measure.worst_spur({"040": -95.0, "080": -90.0}) == ("080", -90.0)
    assert pump_measure.worst_spur({"080": -90.0, "040": -95.0}) == ("080", -90.0)


def test_worst_charge_by_magnitude_in_both_orders():
    assert pump_measure.worst_charge({"040": 0.1e-15, "060": -0.3e-15}) == ("060", -0.3e-15)
    assert pump_measure.worst_charge({"060": -0.3e-15, "040": 0.1e-15}) == ("060", -0.3e-15)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pump_measure.worst_spur({})
    with pytest.raises(MeasureError):
        pump_measure.worst_charge({})


# missing and garbled waveforms

def test_window_outside_the_run_fails():
    time, current = pulse_train(50e-6, 200e-12, cycles=1)
    with pytest.raises(MeasureError):
        pump_measure.fundamental(time, current, PERIOD / 2, PERIOD)
    with pytest.raises(MeasureError):
        pump_measure.net_charge(time, current, -1e-9, 5e-9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "unequal"])
def test_garbled_waveform_fails(garble):
    time, current = pulse_train(50e-6, 200e-12)
    if garble == "nan":
        current = current.copy()
        current[100] = np.nan
    elif garble == "backwards":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif garble == "short":
        time, current = time[:1], current[:1]
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        pump_measure.net_charge(time, current, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        pump_measure.fundamental(time, current, 0.0, PERIOD)


def test_empty_waveform_fails():
    with pytest.raises(MeasureError):
        pump_measure.net_charge([], [], 0.0, PERIOD)
