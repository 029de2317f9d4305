import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import coldstart_bench  # noqa: E402
from common import BenchError  # noqa: E402

T = coldstart_bench.CNT_PERIOD
DELAY = 110e-12


def counter(fall, lead, edge, stop=60e-9):
    """CNT falling edges with the first one lead after the fall and rising edges half a period
    after each, FB rising twice in the hold before it, and FB on CNT rising edge `edge` after
    that falling edge, then every third one."""
    cnt_falls = np.arange(fall + lead - 6 * T, stop, T)
    cnt = cnt_falls + T / 2
    first = fall + lead + T / 2 + (edge - 1) * T + DELAY
    fb = np.concatenate([fall - np.array([5, 2]) * T, np.arange(first, stop, 3 * T)])
    return cnt, cnt_falls, fb


# hold error

def test_hold_error_is_the_worst_preset():
    presets = {"mid": 0.60, "lo": 0.45, "hi": 0.75}
    held = {"mid": 0.601, "lo": 0.447, "hi": 0.7505}
    assert coldstart_bench.hold_error(presets, held) == pytest.approx(3e-3)
    held = {"mid": 0.597, "lo": 0.451, "hi": 0.7505}
    assert coldstart_bench.hold_error(presets, held) == pytest.approx(3e-3)


def test_hold_error_needs_every_preset():
    with pytest.raises(BenchError):
        coldstart_bench.hold_error({"mid": 0.6, "lo": 0.45}, {"mid": 0.6, "lo": 0.45})
    with pytest.raises(BenchError):
        coldstart_bench.hold_error({"mid": 0.6, "lo": 0.45, "hi": 0.75},
                               {"mid": 0.6, "lo": float("nan"), "hi": 0.75})


# release

def test_release_on_the_third_cnt_edge():
    cnt, cnt_falls, fb = counter(20e-9, 1.0e-9, 3)
    leads, first, residual = coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)
    assert leads[0] == pytest.approx(1.0e-9)
    assert first[0] == pytest.approx(1.0e-9 + 2.5 * T + DELAY)
    assert residual[0] == pytest.approx(DELAY)


def test_release_inside_the_setup_takes_the_next_edge():
    cnt, cnt_falls, fb = counter(20e-9, 0.1e-9, 4)
    _, first, _ = coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)
    assert first[0] == pytest.approx(0.1e-9 + 3.5 * T + DELAY)


@pytest.mark.parametrize("edge", [2, 4])
def test_release_on_a_wrong_edge_fails(edge):
    cnt, cnt_falls, fb = counter(20e-9, 1.0e-9, edge)
    with pytest.raises(BenchError, match="CNT edge"):
        coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)


def test_release_needs_division_by_three_after_it():
    cnt, cnt_falls, _ = counter(20e-9, 1.0e-9, 3)
    first = 20e-9 + 1.0e-9 + 2.5 * T + DELAY
    fb = np.array([first - 3 * T, first, first + 2 * T, first + 4 * T])
    with pytest.raises(BenchError, match="FB period"):
        coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)


def test_release_without_edges_fails():
    cnt, cnt_falls, fb = counter(20e-9, 1.0e-9, 3)
    with pytest.raises(BenchError):
        coldstart_bench.release_edges([], cnt, cnt_falls, fb)
    with pytest.raises(BenchError):
        coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb[fb < 20e-9])
    with pytest.raises(BenchError, match="falling edge"):
        coldstart_bench.release_edges([20e-9], cnt, [], fb)


def test_release_counted_from_hold_instead_of_the_falling_edge_fails():
    # a CNT rising edge comes between HOLD's fall and the next falling edge, and FB on the
    # third rising edge after HOLD's fall is one CNT period early
    lead = 2.5e-9
    cnt, cnt_falls, fb = counter(20e-9, lead, 3)
    early = 20e-9 + lead - T / 2 + 2 * T + DELAY
    fb = np.concatenate([fb[fb < 20e-9], np.arange(early, 60e-9, 3 * T)])
    with pytest.raises(BenchError, match="CNT edge 2"):
        coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)


@pytest.mark.parametrize("lead", [0.6e-9, 1.5e-9, 3.2e-9])
def test_release_lands_within_half_a_cnt_period(lead):
    # FB's first edge less the nominal three CNT periods, over the phases of HOLD against CNT
    cnt, cnt_falls, fb = counter(20e-9, lead, 3)
    _, first, _ = coldstart_bench.release_edges([20e-9], cnt, cnt_falls, fb)
    late = first[0] - coldstart_bench.RELEASE_EDGES * T
    assert late == pytest.approx(lead - T / 2 + DELAY)
    assert -T / 2 < late - DELAY < T / 2
