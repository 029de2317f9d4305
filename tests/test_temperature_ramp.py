import math
import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import temperature_ramp as tr  # noqa: E402
from model.loop import LoopParameters  # noqa: E402

PLANNED = ROOT / "tests" / "cases" / "model_planned.json"
F_REF = 100e6
CNT = 1 / (3 * F_REF)


def planned():
    return LoopParameters.from_json(PLANNED.read_text())


def wandering(error_pp, cycles=3000, lag=0.0):
    """CNT edges at the ideal period, moved by a sine of error_pp peak to peak and a fixed lag."""
    index = np.arange(cycles)
    return index * CNT + lag + error_pp / 2 * np.sin(2 * np.pi * index / 700)


# core clock against the ideal clock

@pytest.mark.parametrize("error_pp", [3e-12, 6e-12])
def test_core_clock_error_of_a_known_wander(error_pp):
    edges = wandering(error_pp, lag=1.7e-9)
    error = tr.core_clock_error(edges, (0.0, edges[-1] + CNT / 2), planned(), F_REF)
    assert error == pytest.approx(error_pp, rel=0.01)


def test_core_clock_error_counts_a_frequency_offset():
    # 10 ppm over 1000 CNT periods of 3.33 ns is 33 ps
    edges = np.arange(1000) * CNT * (1 + 10e-6)
    error = tr.core_clock_error(edges, (0.0, 1000 * CNT), planned(), F_REF)
    assert error == pytest.approx(1000 * CNT * 10e-6, rel=0.01)


def test_core_clock_error_of_a_missing_edge_or_wrong_reference_fails():
    edges = wandering(3e-12)
    with pytest.raises(tr.RampError):
        tr.core_clock_error(np.delete(edges, 500), (0.0, edges[-1]), planned(), F_REF)
    with pytest.raises(tr.RampError):
        tr.core_clock_error(edges, (0.0, edges[-1]), planned(), F_REF / 2)
    with pytest.raises(tr.RampError):
        tr.core_clock_error([], (0.0, 1e-6), planned(), F_REF)


# the logic's loss of lock on the model's outputs

def cycles_of(ldet, counts):
    """Reference cycles with the given LDET samples and CNT edges a cycle."""
    return [SimpleNamespace(ldet=fault, error=0.0, cnt_edges=[0.0] * count)
            for fault, count in zip(ldet, counts)]


def watch_over(cycles):
    watch = tr.LockWatch(planned())
    for cycle in cycles:
        watch.see(cycle)
    return watch


def test_three_ldet_faults_in_16_cycles_keep_lock_and_four_lose_it():
    quiet = [False] * 40
    three = list(quiet)
    for k in (5, 12, 20):
        three[k] = True
    four = list(three)
    four[9] = True
    assert not watch_over(cycles_of(three, [3] * 40)).lost
    watch = watch_over(cycles_of(four, [3] * 40))
    assert watch.lost and watch.most_faults == 4


@pytest.mark.parametrize("extra, lost", [(2, False), (3, True), (-2, False), (-3, True)])
def test_count_off_by_three_loses_lock_either_way(extra, lost):
    counts = [3] * tr.COUNT_PERIOD
    counts[40] += extra
    watch = watch_over(cycles_of([False] * tr.COUNT_PERIOD, counts))
    assert watch.lost == lost
    assert watch.worst_count == abs(extra)


def test_a_cycle_without_fb_loses_lock():
    cycle = SimpleNamespace(ldet=False, error=math.nan, cnt_edges=[0.0] * 3)
    assert watch_over([cycle]).lost


# the ramp itself

def test_ramp_of_garbled_input_fails(tmp_path):
    with pytest.raises(tr.RampError):
        tr.ramp_error(planned(), references=())
    broken = tmp_path / "broken.json"
    broken.write_text("{")
    with pytest.raises(ValueError):
        tr.ramp_error(broken)


def test_short_ramp_moves_vctrl_up_by_the_drift_bound_and_back(monkeypatch):
    monkeypatch.setattr(tr, "RAMP_TIME", 10e-6)
    monkeypatch.setattr(tr, "SETTLE_CYCLES", 200)
    run = tr.ramp_at(planned(), F_REF)
    assert run["vctrl_high_v"] - run["vctrl_low_v"] == pytest.approx(tr.DRIFT_BOUND, abs=3e-3)
    assert run["vctrl_low_v"] == pytest.approx(run["landing_v"], abs=3e-3)
    assert 0 < run["error_ps"] < 100 and not run["lock_lost"]
