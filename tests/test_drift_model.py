import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.drift import DriftingParameters, Ramp, TankDrift, window  # noqa: E402
from model.loop import Loop, LoopParameters, ModelError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_planned.json"


def planned():
    return LoopParameters.from_json(NOMINAL.read_text())


def test_offset_moves_every_band_alike():
    params = planned()
    drifting = DriftingParameters.of(params)
    drifting.tank_offset = 20e6
    for band in (0, 7, 15):
        assert drifting.frequency(band, 0.55) == pytest.approx(params.frequency(band, 0.55) + 20e6)
    assert drifting.lock_voltage(7, params.frequency(7, 0.55) + 20e6) == pytest.approx(0.55, abs=1e-6)


def test_ramp_of_a_known_slope():
    ramp = Ramp(start=10e-6, duration=100e-6, total=-25e6)
    assert ramp.offset(0.0) == 0.0
    assert ramp.offset(60e-6) == pytest.approx(-12.5e6)
    assert ramp.offset(1e-3) == pytest.approx(-25e6)


@pytest.mark.parametrize("start, duration, total", [(0.0, 0.0, 1e6), (0.0, -1e-6, 1e6),
                                                    (math.nan, 1e-6, 1e6), (0.0, 1e-6, math.inf)])
def test_garbled_ramp_fails(start, duration, total):
    with pytest.raises(ModelError):
        Ramp(start, duration, total)


def test_window_flags_each_side():
    params = planned()
    assert window(params, params.vlo - 1e-3) == (True, False)
    assert window(params, params.vhi + 1e-3) == (False, True)
    assert window(params, params.vmid) == (False, False)
    with pytest.raises(ModelError):
        window(params, math.nan)


def test_cooling_ramp_in_lock_lowers_vctrl_until_the_window_flags_it():
    params = planned()
    vctrl = params.lock_voltage(7, 2.4e9)
    loop = Loop(params, 100e6, 7, vctrl)
    drift = TankDrift(loop)
    step = params.frequency(7, params.vmid) - params.frequency(8, params.vmid)
    drift.ramp = Ramp(0.0, 20e-6, 1.5 * step)
    flags = []
    for _ in range(3000):
        flags.append(drift.before_edge())
        loop.advance()
    assert drift.offset == pytest.approx(1.5 * step)
    assert loop.vctrl == pytest.approx(params.lock_voltage(7, 2.4e9 - 1.5 * step), abs=5e-3)
    assert flags[0] == (False, False) and flags[-1] == (True, False)
    assert not any(high for _, high in flags)
