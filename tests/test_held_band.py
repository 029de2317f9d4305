import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import held_band as hb  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONTROLS = (0.50, 0.60, 0.70)
GAIN = 160e6


# header

def test_header_temperature_is_replaced_once():
    header = (CASES / "drift_header_125.spice").read_text()
    assert hb.header_temperature(header) == 125
    cold = hb.with_temperature(header, -40)
    assert hb.header_temperature(cold) == -40
    assert cold.replace(".temp -40", ".temp 125") == header


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.2\n",
                                    ".temp 27\n.temp 125\n",
                                    ".temp hot\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(hb.HeldError):
        hb.with_temperature(header, -40)


# tuning curves

def test_lock_voltage_of_a_known_curve():
    freqs = [2.4e9 + GAIN * (v - 0.6) for v in CONTROLS]
    assert hb.lock_voltage(CONTROLS, freqs, 2.4e9 + 0.08 * GAIN) == pytest.approx(0.68, abs=1e-6)
    assert hb.lock_voltage(CONTROLS, freqs, 2.4e9 - 0.05 * GAIN) == pytest.approx(0.55, abs=1e-6)


def test_lock_voltage_of_a_falling_step_order():
    controls = [0.57, 0.49, 0.41, 0.33]
    freqs = [2.42e9 + GAIN * (v - 0.57) for v in controls]
    assert hb.lock_voltage(controls, freqs, 2.42e9 - 0.15 * GAIN) == pytest.approx(0.42, abs=1e-6)


@pytest.mark.parametrize("controls, freqs, target", [
    (CONTROLS, [2.40e9, 2.39e9, 2.41e9], 2.405e9),
    (CONTROLS, [2.38e9, 2.40e9, 2.42e9], 2.45e9),
    (CONTROLS, [2.38e9, 2.40e9], 2.39e9),
    (CONTROLS, [2.38e9, math.nan, 2.42e9], 2.39e9),
])
def test_lock_voltage_of_an_unusable_curve_fails(controls, freqs, target):
    with pytest.raises(hb.HeldError):
        hb.lock_voltage(controls, freqs, target)


# worst over the references

@pytest.mark.parametrize("needed", [{97.5e6: 0.82, 100e6: 0.39, 102.5e6: 0.61},
                                    {97.5e6: 0.61, 100e6: 0.39, 102.5e6: 0.82},
                                    {97.5e6: 0.39, 100e6: 0.82, 102.5e6: 0.61}])
def test_extremes_in_any_order(needed):
    assert hb.drift_extremes(needed) == (0.82, 0.39)


def test_extremes_of_nothing_fail():
    with pytest.raises(hb.HeldError):
        hb.drift_extremes({})


def test_tags_name_each_end():
    assert [hb.end_tag(t) for t in (-40.0, 125.0, 27.0)] == ["m40", "125", "27"]


# shift from the landing

LANDINGS = {97.5e6: 0.58, 100e6: 0.61, 102.5e6: 0.55}


def test_vctrl_shifts_keep_their_sign():
    needed = {97.5e6: 0.60, 100e6: 0.585, 102.5e6: 0.55}
    assert hb.vctrl_shifts(needed, LANDINGS) == pytest.approx({97.5e6: 0.02, 100e6: -0.025,
                                                               102.5e6: 0.0})


@pytest.mark.parametrize("order", [(97.5e6, 100e6, 102.5e6), (102.5e6, 100e6, 97.5e6),
                                   (100e6, 102.5e6, 97.5e6)])
def test_largest_shift_by_magnitude_in_any_order(order):
    shifts = {97.5e6: 0.02, 100e6: -0.031, 102.5e6: 0.029}
    assert hb.largest_shift({f: shifts[f] for f in order}) == (100e6, -0.031)


def test_largest_shift_of_nothing_fails():
    with pytest.raises(hb.HeldError):
        hb.largest_shift({})


@pytest.mark.parametrize("needed", [{97.5e6: 0.6, 100e6: 0.6},
                                    {97.5e6: 0.6, 100e6: math.nan, 102.5e6: 0.6},
                                    {97.5e6: 0.6, 100e6: 0.6, 102.5e6: 0.6, 105e6: 0.6},
                                    {}])
def test_vctrl_shifts_of_garbled_input_fail(needed):
    with pytest.raises(hb.HeldError):
        hb.vctrl_shifts(needed, LANDINGS if needed else {})


# the held band's run

def test_grid_starts_past_the_landing_and_steps_towards_the_drift():
    colder = hb.grid(0.57, colder=True)
    hotter = hb.grid(0.57, colder=False)
    assert colder[:3] == pytest.approx([0.62, 0.57, 0.52])
    assert hotter[:3] == pytest.approx([0.52, 0.57, 0.62])
    assert len(colder) == len(hotter) == hb.GRID_POINTS
    assert min(colder) == pytest.approx(0.57 - 0.35) and max(hotter) == pytest.approx(0.57 + 0.35)


def test_grid_stays_inside_its_limits():
    assert min(hb.grid(0.30, colder=True)) >= hb.GRID_LIMITS[0]
    assert max(hb.grid(0.90, colder=False)) <= hb.GRID_LIMITS[1]


def flattening(v):
    """A band whose gain falls from 170 MHz/V at 0.6 V to 50 MHz/V at 0.3 V: 50 + 400 (v - 0.3)."""
    return 2.4e9 + 1e6 * (50 * (v - 0.3) + 200 * (v - 0.3) ** 2)


@pytest.mark.parametrize("colder", [True, False])
def test_resting_point_of_a_known_curve_in_either_step_order(colder):
    controls = hb.grid(0.55, colder=colder)
    freqs = [flattening(v) for v in controls]
    target = flattening(0.35) if colder else flattening(0.75)
    vctrl, gain = hb.resting_point(controls, freqs, target)
    assert vctrl == pytest.approx(0.35 if colder else 0.75, abs=2e-3)
    assert gain == pytest.approx(70e6 if colder else 230e6, rel=0.05)


def test_resting_point_out_of_the_run_fails():
    controls = hb.grid(0.55, colder=True)
    with pytest.raises(hb.HeldError):
        hb.resting_point(controls, [flattening(v) for v in controls], flattening(0.9))


@pytest.mark.parametrize("freqs", [[2.40e9, 2.41e9, 2.42e9],
                                   [2.40e9, 2.41e9, math.nan, 2.43e9, 2.44e9],
                                   [2.44e9, 2.43e9, 2.42e9, 2.41e9, 2.40e9]])
def test_resting_point_of_an_unusable_curve_fails(freqs):
    controls = [0.4, 0.45, 0.5, 0.55, 0.6][:len(freqs)]
    with pytest.raises(hb.HeldError):
        hb.resting_point(controls, freqs, 2.415e9)


def test_capacitance_is_read_between_the_steps():
    midpoints = [0.595, 0.545, 0.495, 0.445]
    capacitances = [0.8e-12, 0.9e-12, 1.0e-12, 1.2e-12]
    span = (0.42, 0.62)
    assert hb.capacitance_at(midpoints, capacitances, 0.52, span) == pytest.approx(0.95e-12)
    assert hb.capacitance_at(midpoints[::-1], capacitances[::-1], 0.52, span) == pytest.approx(0.95e-12)
    # the end steps hold to the run's ends
    assert hb.capacitance_at(midpoints, capacitances, 0.61, span) == pytest.approx(0.8e-12)
    assert hb.capacitance_at(midpoints, capacitances, 0.43, span) == pytest.approx(1.2e-12)


@pytest.mark.parametrize("capacitances, vctrl", [([0.8e-12, -0.1e-12], 0.55),
                                                 ([0.8e-12, math.nan], 0.55),
                                                 ([0.8e-12, 0.9e-12], 0.70)])
def test_unusable_capacitance_fails(capacitances, vctrl):
    with pytest.raises(hb.HeldError):
        hb.capacitance_at([0.6, 0.5], capacitances, vctrl, (0.45, 0.65))


def test_a_corner_at_its_own_temperature_is_not_copied():
    class Corner:
        header = (CASES / "drift_header_125.spice").read_text()

    corner = Corner()
    assert hb.at_temperature(corner, 125.0) is corner
    cold = hb.at_temperature(corner, -40.0)
    assert hb.header_temperature(cold.header) == -40 and hb.header_temperature(corner.header) == 125


def test_reaches_tells_a_target_on_one_side_of_the_whole_run():
    controls = hb.grid(0.55, colder=True)
    freqs = [flattening(v) for v in controls]
    assert hb.reaches(controls, freqs, flattening(0.4))
    assert not hb.reaches(controls, freqs, min(freqs) - 1e6)
    assert not hb.reaches(controls, freqs, flattening(0.75))
    with pytest.raises(hb.HeldError):
        hb.reaches(controls, freqs[::-1], flattening(0.4))
