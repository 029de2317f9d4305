import dataclasses
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.agreement import first_zero_crossing, model_error_pct, vctrl_peak  # noqa: E402
from model.loop import LoopParameters, ModelError, replay  # noqa: E402

PLANNED = ROOT / "tests" / "cases" / "model_planned.json"
F_REF = 100e6
NOISE_SEED = 17
ROW_LIMIT = 20.0


def response(**changes):
    """The loop bench's sequence in the model: presets at the lock voltage, 250 ps, 2.0 us."""
    params = dataclasses.replace(LoopParameters.from_json(PLANNED.read_text()), **changes)
    vctrl = params.lock_voltage(7, 24 * F_REF)
    return replay(params, F_REF, 7, vctrl, vctrl, 250e-12, 200)


def doubled_gain():
    params = LoopParameters.from_json(PLANNED.read_text())
    bands = {code: [2 * f - params.frequency(code, 0.6) for f in freqs]
             for code, freqs in params.bands.items()}
    return response(bands=bands)


def ramp(crossing_cycles, peak, cycles=60):
    """Error falling through zero at a known cycle and VCTRL with one known bump."""
    k = np.arange(cycles, dtype=float)
    error = 250e-12 * (1 - k / crossing_cycles)
    vctrl = 0.55 + peak * np.exp(-((k - 10) / 4) ** 2)
    return {"ref_time": 5e-9 + k / F_REF, "error": error, "vctrl": vctrl}


# known answers

def test_pieces_of_known_waveforms():
    wave = ramp(12.5, 7e-3)
    assert first_zero_crossing(wave["ref_time"], wave["error"]) == pytest.approx(125e-9)
    assert vctrl_peak(wave["vctrl"]) == pytest.approx(7e-3, rel=1e-6)
    rising = dict(wave, error=-wave["error"])
    assert first_zero_crossing(rising["ref_time"], rising["error"]) == pytest.approx(125e-9)


def test_larger_of_the_two_errors_in_both_orders():
    run = ramp(12.5, 7e-3)
    late = ramp(15.0, 7.7e-3)
    # crossing 20% late, peak 10% high
    assert model_error_pct(run, late) == pytest.approx(20.0, rel=1e-6)
    # against the other run: crossing 1/6 early, peak 1/11 low
    assert model_error_pct(late, run) == pytest.approx(100 / 6, rel=1e-6)
    high = ramp(12.5, 9.1e-3)
    # peak 30% high, crossing exact
    assert model_error_pct(run, high) == pytest.approx(30.0, rel=1e-6)
    assert model_error_pct(high, run) == pytest.approx(100 * 2.1 / 9.1, rel=1e-6)


# the measure on model waveforms

def test_model_against_itself():
    wave = response()
    assert model_error_pct(wave, wave) == 0.0


def test_per_cycle_noise_passes_in_both_orders():
    wave = response()
    rng = np.random.default_rng(NOISE_SEED)
    noisy = dict(wave, vctrl=wave["vctrl"] + rng.normal(0, 0.5e-3, wave["vctrl"].size))
    assert model_error_pct(wave, noisy) < 5
    assert model_error_pct(noisy, wave) < 5


@pytest.mark.parametrize("c2", [1.2e-12, 1.6e-12])
def test_c2_moved_passes_in_both_orders(c2):
    wave, moved = response(), response(c2=c2)
    assert model_error_pct(wave, moved) < 5
    assert model_error_pct(moved, wave) < 5


def test_doubled_gain_fails_in_both_orders():
    wave, doubled = response(), doubled_gain()
    assert model_error_pct(wave, doubled) > ROW_LIMIT
    assert model_error_pct(doubled, wave) > ROW_LIMIT


def test_halved_pump_fails():
    params = LoopParameters.from_json(PLANNED.read_text())
    wave = response()
    halved = response(pump_up=[i / 2 for i in params.pump_up],
                      pump_down=[i / 2 for i in params.pump_down])
    assert model_error_pct(wave, halved) > ROW_LIMIT
    assert model_error_pct(halved, wave) > ROW_LIMIT


# inputs that must fail

def broken_inputs():
    wave = ramp(12.5, 7e-3)
    cases = {
        "no vctrl": {key: wave[key] for key in ("ref_time", "error")},
        "not a table": list(wave.values()),
        "short": {key: values[:10] for key, values in wave.items()},
        "nan": dict(wave, vctrl=np.where(np.arange(60) == 30, np.nan, wave["vctrl"])),
        "text": dict(wave, error=["late"] * 60),
        "lengths": dict(wave, error=wave["error"][:-1]),
        "time runs back": dict(wave, ref_time=wave["ref_time"][::-1]),
        "no crossing": dict(wave, error=np.abs(wave["error"]) + 1e-12),
        "flat vctrl": dict(wave, vctrl=np.full(60, 0.55)),
        "starts at zero": dict(wave, error=wave["error"] - 250e-12),
    }
    return cases


@pytest.mark.parametrize("case", sorted(broken_inputs()))
def test_broken_input_fails_in_both_places(case):
    good, bad = ramp(12.5, 7e-3), broken_inputs()[case]
    with pytest.raises(ModelError):
        model_error_pct(bad, good)
    if case != "flat vctrl":
        with pytest.raises(ModelError):
            model_error_pct(good, bad)
