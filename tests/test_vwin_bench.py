import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import vwin_bench  # noqa: E402
from common import T_REF  # noqa: E402


# trip points

def test_trip_known_answer_both_orders():
    inputs = [-0.003, -0.002, -0.001, 0.0, 0.001, 0.002]
    decisions = [1, 1, 1, 0, 0, 0]
    assert vwin_bench.trip_point(inputs, decisions) == pytest.approx((-0.0005, 0.0))
    assert vwin_bench.trip_point(inputs[::-1], decisions[::-1]) == pytest.approx((-0.0005, 0.0))
    rising = vwin_bench.trip_point(inputs, [0, 0, 0, 0, 1, 1])
    assert rising == pytest.approx((0.0005, 0.0))


def test_trip_chatter_band():
    inputs = [-0.002, -0.001, 0.0, 0.001, 0.002, 0.003]
    trip, band = vwin_bench.trip_point(inputs, [0, 0, 1, 0, 1, 1])
    assert trip == pytest.approx(0.0005)
    assert band == pytest.approx(0.001)


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 0.001, 0.002], [1, 1, 1]),
    ([0.0, 0.001, 0.002], [0, 1, 0]),
    ([0.0, 0.001], [0, 1, 1]),
    ([0.0, float("nan"), 0.002], [0, 1, 1]),
    ([0.0, 0.001, 0.002], [0, 2, 1]),
    ([0.0], [0]),
])
def test_trip_garbled_fails(inputs, decisions):
    with pytest.raises(measure.MeasureError):
        vwin_bench.trip_point(inputs, decisions)


# charge

def test_charge_per_cycle_known_answer():
    time = np.linspace(0, 10 * T_REF, 20001)
    # 1 pA steady plus a 1 uA kick that returns within each cycle
    current = 1e-12 + 1e-6 * np.sin(2 * np.pi * time / T_REF)
    charge, swing = vwin_bench.charge_per_cycle(time, current, 2 * T_REF, 4)
    assert charge == pytest.approx(1e-12 * T_REF, rel=1e-3)
    assert swing == pytest.approx(2e-6 * T_REF / np.pi, rel=1e-3)
    charge, _ = vwin_bench.charge_per_cycle(time, -current, 2 * T_REF, 4)
    assert charge == pytest.approx(-1e-12 * T_REF, rel=1e-3)


@pytest.mark.parametrize("start, cycles", [(8 * T_REF, 4), (-T_REF, 2), (0.0, 0)])
def test_charge_outside_fails(start, cycles):
    time = np.linspace(0, 10 * T_REF, 101)
    with pytest.raises(measure.MeasureError):
        vwin_bench.charge_per_cycle(time, np.zeros_like(time), start, cycles)


def test_charge_non_finite_fails():
    time = np.linspace(0, 10 * T_REF, 101)
    current = np.zeros_like(time)
    current[50] = np.nan
    with pytest.raises(measure.MeasureError):
        vwin_bench.charge_per_cycle(time, current, 0.0, 4)


def test_net_charge_known_answer():
    steps = 1e-3 * np.exp(-np.arange(8) / 3)
    charges = 2e-17 + 30e-15 * steps
    net, capacitance = vwin_bench.net_charge(charges, steps)
    assert net == pytest.approx(2e-17, rel=1e-6)
    assert capacitance == pytest.approx(30e-15, rel=1e-6)
    net, _ = vwin_bench.net_charge(-charges[::-1] + 4e-17, -steps[::-1])
    assert net == pytest.approx(2e-17, rel=1e-6)


@pytest.mark.parametrize("charges, steps", [
    ([1e-17, 1e-17, 1e-17], [1e-3, 1e-3, 1e-3]),
    ([1e-17, 1e-17], [1e-3, 2e-3]),
    ([1e-17, float("nan"), 1e-17], [1e-3, 2e-3, 3e-3]),
    ([1e-17, 1e-17, 1e-17], [1e-3, 2e-3]),
])
def test_net_charge_garbled_fails(charges, steps):
    with pytest.raises(measure.MeasureError):
        vwin_bench.net_charge(charges, steps)


# schedule

def test_schedule_crosses_each_threshold():
    vdd = 1.14
    points, parts, count = vwin_bench.schedule(vdd)
    times = [t for t, _ in points]
    assert times == sorted(times)
    edges = vwin_bench.FIRST_EDGE + T_REF * np.arange(count)
    source = np.interp(edges, times, [v for _, v in points])
    low, high = parts["low"], parts["high"]
    assert source[low[0]] < 3 / 8 * vdd < source[low[1] - 1]
    assert source[high[0]] > 5 / 8 * vdd > source[high[1] - 1]
    for level, _ in vwin_bench.HOLDS:
        first, last = parts[f"hold_{level:.2f}"]
        assert np.allclose(source[first:last], level)
