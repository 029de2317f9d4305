import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import pump_measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import fit  # noqa: E402
from model.loop import Loop, LoopParameters, ModelError, open_loop  # noqa: E402

CONTROLS = (0.40, 0.60, 0.80)
OFFSETS = np.array([0.0, 10, 25, 60, 150, 300, -10, -25, -60, -150, -300]) * 1e-12
NEAR = 40e-6
FAR = 50e-6
BEND = 60e-12
DC = 55e-6


def bent(offsets, near=NEAR, far=FAR, bend=BEND, offset=-0.2e-15):
    """Charge rising at near out to bend and at far beyond, each sign alike."""
    offsets = np.asarray(offsets, dtype=float)
    inside = np.clip(offsets, -bend, bend)
    return offset + near * inside + far * (offsets - inside)


def curves(near=NEAR, controls=CONTROLS):
    return {v: (OFFSETS, bent(OFFSETS, near)) for v in controls}


def params(near=NEAR, up=DC, down=DC, flat=True):
    """A loop whose tank ignores VCTRL, so each cycle's charge can be read off the filter."""
    controls, offsets, charges, slopes = fit.charge_curves(curves(near), CONTROLS)
    return LoopParameters(
        controls=[0.4, 0.8], bands={7: [2.4e9, 2.4e9 if flat else 2.5e9]},
        pump_up=[up, up], pump_down=[down, down], pump_controls=[0.0, 1.2],
        net_charge=0.0, reset_pulse=100e-12, divider_delay=0.0, r=24e3, c1=22e-12, c2=1.5e-12,
        curve_controls=controls, curve_offsets=offsets, curve_charges=charges,
        curve_slopes=slopes)


def cycle_charge(p, error, vctrl=0.6):
    loop = Loop(p, 100e6, 7, vctrl, vctrl, error)
    cycle = loop.advance()
    assert cycle.error == pytest.approx(error, abs=1e-15)
    return p.c1 * (loop.c1_voltage - vctrl) + p.c2 * (loop.vctrl - vctrl)


# the fit

def test_fit_recovers_slope_near_lock():
    _, _, _, slopes = fit.charge_curves(curves(), CONTROLS)
    assert slopes == pytest.approx([NEAR] * 3, rel=1e-6)


def test_fit_keeps_the_bend():
    p = params()
    for error in (-200e-12, -100e-12, 100e-12, 200e-12):
        assert cycle_charge(p, error) == pytest.approx(bent(error), rel=0.01)


def test_fit_slope_per_control():
    found = {0.4: (OFFSETS, bent(OFFSETS, 35e-6)), 0.6: (OFFSETS, bent(OFFSETS, 45e-6)),
             0.8: (OFFSETS, bent(OFFSETS, 30e-6))}
    _, _, _, slopes = fit.charge_curves(found, CONTROLS)
    assert slopes == pytest.approx([35e-6, 45e-6, 30e-6], rel=1e-6)


def garbled(kind):
    found = curves()
    offsets, charges = found[0.6]
    if kind == "non-monotonic":
        charges = charges.copy()
        charges[1] = charges[0] - 0.1e-15
    elif kind == "nan":
        charges = charges.copy()
        charges[3] = math.nan
    elif kind == "too few":
        offsets, charges = offsets[[0, 1, 6]], charges[[0, 1, 6]]
    elif kind == "one side":
        offsets, charges = offsets[:6], charges[:6]
    elif kind == "swapped":
        charges = -charges
    elif kind == "missing voltage":
        del found[0.8]
        return found
    found[0.6] = (offsets, charges)
    return found


@pytest.mark.parametrize("kind", ["non-monotonic", "nan", "too few", "one side", "swapped",
                                  "missing voltage"])
def test_garbled_curve_fails(kind):
    with pytest.raises(ModelError):
        fit.charge_curves(garbled(kind), CONTROLS)


def test_parameters_refuse_a_garbled_curve():
    p = params()
    with pytest.raises(ModelError):
        dataclasses.replace(p, curve_charges=[p.curve_charges[0][::-1]] * 3)
    with pytest.raises(ModelError):
        dataclasses.replace(p, curve_slopes=p.curve_slopes[:2])


# the model's pump on the curve

@pytest.mark.parametrize("error", [-150e-12, -25e-12, 25e-12, 150e-12])
def test_model_pump_gives_the_curve_both_signs(error):
    charge = cycle_charge(params(), error)
    assert charge == pytest.approx(bent(error), rel=0.01)
    assert np.sign(charge) == np.sign(error)


def test_model_pump_unequal_currents_both_orders():
    for up, down in ((50e-6, 60e-6), (60e-6, 50e-6)):
        p = params(up=up, down=down)
        for error in (-150e-12, 150e-12):
            assert cycle_charge(p, error) == pytest.approx(bent(error), rel=0.01)


def test_model_pump_takes_the_dc_current_beyond_the_curve():
    p = params(up=DC, down=45e-6)
    assert cycle_charge(p, 500e-12) == pytest.approx(bent(300e-12) + DC * 200e-12, rel=0.01)
    assert cycle_charge(p, -500e-12) == pytest.approx(bent(-300e-12) - 45e-6 * 200e-12, rel=0.01)


def test_linear_gain_is_the_slope_near_lock():
    p = params()
    assert p.pump_gain(0.6) == pytest.approx(NEAR, rel=1e-6)
    without = dataclasses.replace(p, curve_controls=[], curve_offsets=[], curve_charges=[],
                                  curve_slopes=[])
    assert without.pump_gain(0.6) == pytest.approx(DC)
    low = open_loop(p.pump_gain(0.6), p.r, p.c1, p.c2, 160e6, 24, 100e6)
    high = open_loop(without.pump_gain(0.6), p.r, p.c1, p.c2, 160e6, 24, 100e6)
    assert low["bandwidth_hz"] < 0.95 * high["bandwidth_hz"]


# the bench's cycle sequence

def test_curve_cycles_read_the_second_of_each_pair():
    cycles, read = pump_measure.curve_cycles([10e-12, 300e-12], warm=1, settle=4)
    assert cycles == [0.0, 0.0, 0.0, 10e-12, 10e-12, 300e-12, 300e-12, 0.0, 0.0, 0.0, 0.0,
                      -10e-12, -10e-12, -300e-12, -300e-12]
    assert [cycles[k] for k in read] == [0.0, 10e-12, 300e-12, -10e-12, -300e-12]
    assert all(cycles[k - 1] == cycles[k] for k in read)


@pytest.mark.parametrize("offsets", [[], [0.0, 10e-12], [300e-12, 10e-12], [-10e-12]])
def test_curve_cycles_refuse_bad_offsets(offsets):
    with pytest.raises(MeasureError):
        pump_measure.curve_cycles(offsets)
