"""Unit tests of the logic bench's lock-time figure and band choice."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from closed_loop import LOCK_ERROR, NOMINAL_PARAMS, ClosedLoop, Record, load_params, nearest_bands  # noqa: E402


def bench_with(rows):
    """A bench holding records of (time in us, en, locked, error in ps)."""
    bench = ClosedLoop.__new__(ClosedLoop)
    bench.records = []
    for time, en, locked, error in rows:
        record = Record()
        record.ref_time, record.en, record.locked, record.error = time * 1e-6, en, locked, error * 1e-12
        bench.records.append(record)
    return bench


def run(en_at, lock_at, settle_at, end=30):
    rows = []
    for time in range(end):
        error = 5 if time >= settle_at else 400
        rows.append((time, int(time >= en_at), int(time >= lock_at), error))
    return bench_with(rows)


def test_lock_rise_later_than_settling():
    assert run(2, 12, 8).lock_time() == pytest.approx(10e-6)


def test_settling_later_than_lock_rise():
    assert run(2, 8, 12).lock_time() == pytest.approx(10e-6)


def test_late_excursion_counts():
    bench = run(2, 8, 5)
    bench.records[20].error = -2 * LOCK_ERROR
    assert bench.lock_time() == pytest.approx(19e-6)


def test_no_lock_time_without_lock_at_the_end():
    assert run(2, 40, 5).lock_time() is None
    bench = run(2, 8, 5)
    bench.records[-1].locked = 0
    assert bench.lock_time() is None


def test_no_lock_time_without_settling():
    assert run(2, 8, 40).lock_time() is None


def test_nearest_band_of_the_nominal_table():
    params = load_params(NOMINAL_PARAMS)
    assert nearest_bands(params, 100e6) == [7]
    assert nearest_bands(params, params.frequency(12, params.vmid) / params.n) == [12]


def test_garbled_parameters_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NOMINAL_PARAMS.read_text()[:200])
    with pytest.raises(ValueError):
        load_params(garbled)
    with pytest.raises(FileNotFoundError):
        load_params(tmp_path / "missing.json")


def test_cycles_without_feedback_are_not_settled():
    bench = run(2, 8, 5)
    bench.records[20].error = float("nan")
    assert bench.lock_time() == pytest.approx(19e-6)


def test_vctrl_after_release():
    bench = run(2, 8, 5, end=6)
    for record, (pfd_en, vctrl) in zip(bench.records, [(0, 0.9), (0, 0.2), (1, 0.6), (1, 0.71),
                                                       (0, 0.3), (1, 0.65)]):
        record.pfd_en, record.vctrl = pfd_en, vctrl
    assert bench.after_release() == [0.6, 0.71, 0.3, 0.65]
    assert bench.after_release(4) == [0.65]
    bench.records = bench.records[:2]
    assert bench.after_release() == []
