"""Unit tests of the logic bench's lock-time figure and band choice."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from closed_loop import (LOCK_ERROR, NOMINAL_PARAMS, ClosedLoop, Record, landing_steps,  # noqa: E402
                         load_params, nearest_bands)
from model.loop import LoopParameters  # noqa: E402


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


def stepped_bank():
    """Straight bands of 150 MHz/V whose steps widen by 2 MHz a code from 20 MHz."""
    controls = [0.4, 0.6, 0.8]
    bands, middle = {}, 2.6e9
    for code in range(16):
        bands[code] = [middle + 150e6 * (v - 0.6) for v in controls]
        middle -= 20e6 + 2e6 * code
    return LoopParameters(controls=controls, bands=bands, pump_up=[50e-6], pump_down=[50e-6],
                          pump_controls=[0.6], net_charge=0.0, reset_pulse=2e-10,
                          divider_delay=0.0, r=24e3, c1=22e-12, c2=1.4e-12)


def test_landing_in_band_steps():
    params = stepped_bank()
    # above VMID the faster neighbour (code 6, 32 MHz away) would lock below it
    assert landing_steps(params, 7, 0.65) == pytest.approx(0.05 * 150e6 / 32e6)
    # below VMID the slower one (code 8, 34 MHz away)
    assert landing_steps(params, 7, 0.55) == pytest.approx(0.05 * 150e6 / 34e6)
    assert landing_steps(params, 7, 0.72) == pytest.approx(0.12 * 150e6 / 32e6)
    assert landing_steps(params, 7, 0.6) == 0.0


def test_landing_at_the_bank_ends():
    params = stepped_bank()
    assert landing_steps(params, 0, 0.65) == pytest.approx(0.05 * 150e6 / 20e6)
    assert landing_steps(params, 15, 0.55) == pytest.approx(0.05 * 150e6 / 48e6)


def test_landing_without_a_usable_table_fails():
    params = stepped_bank()
    with pytest.raises(ValueError):
        landing_steps(params, 16, 0.6)
    with pytest.raises(ValueError):
        landing_steps(params, 7, float("nan"))
    flat = stepped_bank()
    flat.bands[6] = list(flat.bands[7])
    flat._curves.clear()
    with pytest.raises(ValueError):
        landing_steps(flat, 7, 0.65)
    lone = LoopParameters.from_json(params.to_json())
    lone.bands = {7: params.bands[7]}
    with pytest.raises(ValueError):
        landing_steps(lone, 7, 0.65)


def test_vctrl_at_release():
    bench = run(2, 8, 5, end=5)
    for record, (pfd_en, vctrl) in zip(bench.records, [(0, 0.2), (0, 0.5), (1, 0.58), (1, 0.7),
                                                       (1, 0.65)]):
        record.pfd_en, record.vctrl = pfd_en, vctrl
    assert bench.release_vctrl() == 0.58
    assert bench.release_vctrl(3) == 0.7
    for record in bench.records:
        record.pfd_en = 0
    assert bench.release_vctrl() is None
