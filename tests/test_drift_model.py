import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.drift import DriftingParameters, Ramp, RoundTrip, TankDrift  # noqa: E402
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


def test_round_trip_goes_out_and_back():
    trip = RoundTrip(start=10e-6, duration=100e-6, total=-4e6)
    assert trip.offset(0.0) == 0.0
    assert trip.offset(60e-6) == pytest.approx(-2e6)
    assert trip.offset(110e-6) == pytest.approx(-4e6)
    assert trip.offset(160e-6) == pytest.approx(-2e6)
    assert trip.offset(1e-3) == pytest.approx(0.0, abs=1e-3)


def test_cooling_ramp_in_lock_lowers_vctrl_by_the_tank_rise():
    params = planned()
    vctrl = params.lock_voltage(7, 2.4e9)
    loop = Loop(params, 100e6, 7, vctrl)
    drift = TankDrift(loop)
    rise = params.gain(7, vctrl) * 0.05
    drift.ramp = Ramp(0.0, 20e-6, rise)
    for _ in range(3000):
        drift.before_edge()
        loop.advance()
    assert drift.offset == pytest.approx(rise)
    assert loop.vctrl == pytest.approx(vctrl - 0.05, abs=5e-3)
    assert loop.vctrl == pytest.approx(params.lock_voltage(7, 2.4e9 - rise), abs=1e-3)
