import sys
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from common import T_REF, clock_pwl, reference_pwl  # noqa: E402


def pairs(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_keep_femtoseconds_past_one_microsecond():
    first = 10.83888e-9
    times, levels = pairs(reference_pwl(first, 1.6e-6, 1.6e-6, 1.2))
    rises = times[1::4]
    assert np.all(levels[1::4] == 0.0) and np.all(levels[2::4] == 1.2)
    expected = first + np.arange(rises.size) * T_REF
    assert rises.size == 159
    # seven significant digits leave an edge after 1 us up to 0.5 ps off
    assert np.max(np.abs(rises - expected)) < 1e-15


def test_a_phase_step_moves_only_the_later_edges():
    times, _ = pairs(reference_pwl(2e-9, 100e-9, 50e-9, 1.2, phase_step=3e-12))
    rises = times[1::4]
    expected = 2e-9 + np.arange(rises.size) * T_REF
    moved = rises - expected
    assert np.allclose(moved[expected < 50e-9], 0.0, atol=1e-16)
    assert np.allclose(moved[expected >= 50e-9], 3e-12, atol=1e-16)


def test_clock_edges_keep_femtoseconds():
    rises = [1.234567891e-6, 1.244567893e-6]
    times, levels = pairs(clock_pwl(rises, 1.0))
    assert times[0] == 0.0 and levels[0] == 0.0
    assert np.max(np.abs(times[1::4] - rises)) < 1e-15
    assert np.all(levels[2::4] == 1.0)


def test_reference_at_another_period_keeps_its_duty():
    period = 1 / 102.5e6
    times, levels = pairs(reference_pwl(2e-9, 200e-9, 200e-9, 1.2, period=period))
    rises, falls = times[1::4], times[3::4]
    assert np.allclose(np.diff(rises), period, atol=1e-16)
    assert np.allclose(falls - rises, period / 2, atol=1e-16)
    assert rises.size == 21
