import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import ldet_bench  # noqa: E402


def test_cases_and_sweeps_are_all_there():
    cases = [case for _, case in ldet_bench.cycle_offsets()]
    for case in ldet_bench.LDET_CASES:
        assert cases.count(case) == ldet_bench.LDET_CYCLES
    assert cases.count("sweep_lead") == cases.count("sweep_lag") == len(ldet_bench.THRESHOLD_OFFSETS)
    assert max(ldet_bench.THRESHOLD_OFFSETS) > 50e-12


def test_no_read_cycle_before_a_wide_lag():
    # an FB edge more than 200 ps ahead of its REF edge lands before the last cycle's reading
    cycles = ldet_bench.cycle_offsets()
    for (before, case), (offset, _) in zip(cycles, cycles[1:]):
        if offset < -200e-12:
            assert case == "warm-up" or before < -200e-12


def test_sweep_signs():
    cycles = ldet_bench.cycle_offsets()
    assert all(offset > 0 for offset, case in cycles if case == "sweep_lead")
    assert all(offset < 0 for offset, case in cycles if case == "sweep_lag")


def sweeps(lead, lag):
    gaps = [0.0, 10e-12, 16e-12, 22e-12, 28e-12]
    return {"sweep_lead": (gaps, lead), "sweep_lag": (gaps, lag)}


def test_threshold_known_answer():
    lines, notes = ldet_bench.threshold_lines(sweeps([0, 0, 0, 1, 1], [0, 1, 1, 1, 1]))
    assert lines == ["threshold_lead_ps = 19.0", "threshold_lag_ps = 5.0",
                     "threshold_ps = 19.0", "threshold_least_ps = 5.0"]
    assert notes == []
    lines, _ = ldet_bench.threshold_lines(sweeps([0, 1, 1, 1, 1], [0, 0, 0, 1, 1]))
    assert lines[2:] == ["threshold_ps = 19.0", "threshold_least_ps = 5.0"]


def test_threshold_fails_without_one_switch():
    for faults in ([0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 1, 0, 1, 1], [0, 0, 1]):
        lines, notes = ldet_bench.threshold_lines(sweeps([0, 0, 1, 1, 1], faults))
        assert lines == ["threshold_lead_ps = 13.0", "threshold_lag_ps = failed",
                         "threshold_ps = failed", "threshold_least_ps = failed"]
        assert len(notes) == 1 and "sweep_lag" in notes[0]
    falling = {"sweep_lead": ([28e-12, 22e-12, 16e-12, 10e-12, 0.0], [0, 0, 1, 1, 1])}
    lines, notes = ldet_bench.threshold_lines({**sweeps([0, 0, 1, 1, 1], [0, 0, 1, 1, 1]), **falling})
    assert lines[0] == "threshold_lead_ps = failed" and len(notes) == 1
