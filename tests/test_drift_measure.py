import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import drift_bench as db  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONTROLS = (0.50, 0.60, 0.70)
GAIN = 160e6
BAND_STEP = 23e6


def linear_table(centre=2.4e9, controls=CONTROLS):
    """Straight tuning curves, band 7 at centre at 0.6 V and each higher code a band step slower."""
    return {code: [centre + GAIN * (v - 0.6) - BAND_STEP * (code - 7) for v in controls]
            for code in range(16)}


# header

def test_header_temperature_is_replaced_once():
    header = (CASES / "drift_header_125.spice").read_text()
    assert db.header_temperature(header) == 125
    cold = db.with_temperature(header, -40)
    assert db.header_temperature(cold) == -40
    assert cold.replace(".temp -40", ".temp 125") == header


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.2\n",
                                    ".temp 27\n.temp 125\n",
                                    ".temp hot\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(db.DriftError):
        db.with_temperature(header, -40)


def test_other_end_is_the_farther_one():
    assert db.other_end(-40) == 125
    assert db.other_end(125) == -40
    assert db.other_end(27) == 125


# tuning curves

def test_lock_voltage_of_a_known_curve():
    freqs = [2.4e9 + GAIN * (v - 0.6) for v in CONTROLS]
    assert db.lock_voltage(CONTROLS, freqs, 2.4e9 + 0.08 * GAIN) == pytest.approx(0.68, abs=1e-6)
    assert db.lock_voltage(CONTROLS, freqs, 2.4e9 - 0.05 * GAIN) == pytest.approx(0.55, abs=1e-6)


def test_lock_voltage_of_a_falling_step_order():
    controls = [0.57, 0.49, 0.41, 0.33]
    freqs = [2.42e9 + GAIN * (v - 0.57) for v in controls]
    assert db.lock_voltage(controls, freqs, 2.42e9 - 0.15 * GAIN) == pytest.approx(0.42, abs=1e-6)


@pytest.mark.parametrize("controls, freqs, target", [
    (CONTROLS, [2.40e9, 2.39e9, 2.41e9], 2.405e9),
    (CONTROLS, [2.38e9, 2.40e9, 2.42e9], 2.45e9),
    (CONTROLS, [2.38e9, 2.40e9], 2.39e9),
    (CONTROLS, [2.38e9, math.nan, 2.42e9], 2.39e9),
])
def test_lock_voltage_of_an_unusable_curve_fails(controls, freqs, target):
    with pytest.raises(db.DriftError):
        db.lock_voltage(controls, freqs, target)


def test_landing_is_the_band_locking_nearest_vmid():
    table = linear_table()
    target = 2.4e9 + 0.05 * GAIN
    # band 7 locks at 0.65 V, band 6 at 0.65 - 23/160 = 0.506 V
    code, landing = db.landing_band(table, CONTROLS, target, vmid=0.60)
    assert code == 7 and landing == pytest.approx(0.65, abs=1e-6)
    code, landing = db.landing_band(table, CONTROLS, target, vmid=0.56)
    assert code == 6 and landing == pytest.approx(0.65 - BAND_STEP / GAIN, abs=1e-6)


def test_landing_does_not_depend_on_the_table_order():
    table = linear_table()
    reversed_table = dict(reversed(list(table.items())))
    target = 2.4e9 - 0.03 * GAIN
    assert db.landing_band(table, CONTROLS, target, 0.6) == db.landing_band(reversed_table, CONTROLS,
                                                                             target, 0.6)


def test_landing_without_a_band_reaching_the_target_fails():
    with pytest.raises(db.DriftError):
        db.landing_band(linear_table(), CONTROLS, 3.0e9, 0.6)


def test_other_controls_step_towards_the_needed_side():
    assert db.other_controls(0.57, colder=True) == pytest.approx([0.57, 0.49, 0.41, 0.33])
    assert db.other_controls(0.57, colder=False) == pytest.approx([0.57, 0.65, 0.73, 0.81])


# worst over the references

@pytest.mark.parametrize("needed", [{97.5e6: 0.82, 100e6: 0.39, 102.5e6: 0.61},
                                    {97.5e6: 0.61, 100e6: 0.39, 102.5e6: 0.82},
                                    {97.5e6: 0.39, 100e6: 0.82, 102.5e6: 0.61}])
def test_extremes_in_any_order(needed):
    assert db.drift_extremes(needed) == (0.82, 0.39)


def test_extremes_of_nothing_fail():
    with pytest.raises(db.DriftError):
        db.drift_extremes({})


def test_tag_names_each_reference():
    assert [db.tag(f) for f in db.REFERENCES] == ["97p5", "100", "102p5"]


# shift from the landing

LANDINGS = {97.5e6: 0.58, 100e6: 0.61, 102.5e6: 0.55}


def test_vctrl_shifts_keep_their_sign():
    needed = {97.5e6: 0.60, 100e6: 0.585, 102.5e6: 0.55}
    assert db.vctrl_shifts(needed, LANDINGS) == pytest.approx({97.5e6: 0.02, 100e6: -0.025,
                                                               102.5e6: 0.0})


@pytest.mark.parametrize("order", [(97.5e6, 100e6, 102.5e6), (102.5e6, 100e6, 97.5e6),
                                   (100e6, 102.5e6, 97.5e6)])
def test_largest_shift_by_magnitude_in_any_order(order):
    shifts = {97.5e6: 0.02, 100e6: -0.031, 102.5e6: 0.029}
    assert db.largest_shift({f: shifts[f] for f in order}) == (100e6, -0.031)


def test_largest_shift_of_nothing_fails():
    with pytest.raises(db.DriftError):
        db.largest_shift({})


@pytest.mark.parametrize("needed", [{97.5e6: 0.6, 100e6: 0.6},
                                    {97.5e6: 0.6, 100e6: math.nan, 102.5e6: 0.6},
                                    {97.5e6: 0.6, 100e6: 0.6, 102.5e6: 0.6, 105e6: 0.6},
                                    {}])
def test_vctrl_shifts_of_garbled_input_fail(needed):
    with pytest.raises(db.DriftError):
        db.vctrl_shifts(needed, LANDINGS if needed else {})


LADDER_LOG = """Circuit: * voltquietclock ladder
v(vmid) = 6.302000e-01
v(vlo) = 4.737000e-01
v(vhi) = 7.867000e-01
"""


def test_ladder_levels_of_a_known_log():
    assert db.ladder_levels(LADDER_LOG) == pytest.approx((0.6302, 0.4737, 0.7867))


@pytest.mark.parametrize("log", [LADDER_LOG.replace("v(vhi) = 7.867000e-01\n", ""),
                                 LADDER_LOG + "v(vlo) = 4.7e-01\n",
                                 LADDER_LOG.replace("4.737000e-01", "nan?"),
                                 LADDER_LOG.replace("4.737000e-01", "8.737000e-01")])
def test_ladder_levels_of_a_garbled_log_fail(log):
    with pytest.raises(db.DriftError):
        db.ladder_levels(log)
