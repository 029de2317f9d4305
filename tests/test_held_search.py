import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from loop_bench import GAIN_GUESS, Held, under_delivered  # noqa: E402

TARGET = 2.4e9


def held(control, frequency):
    return Held(hold=control, control=control, frequency=frequency, drift=0.0, tank=None,
                vctrl_ripple=0.0)


def test_a_step_at_the_planned_gain_is_not_under_delivered():
    before = held(0.560, TARGET - 0.3e6)
    after = held(0.561, TARGET - 0.3e6 + GAIN_GUESS * 1e-3)
    assert not under_delivered(before, after, TARGET)


def test_a_step_taken_back_by_drift_is_under_delivered():
    # 1 mV up should give 0.15 MHz; the tank moved 0.03 MHz and stayed below the target
    before = held(0.5615, TARGET - 0.15e6)
    after = held(0.5625, TARGET - 0.12e6)
    assert under_delivered(before, after, TARGET)


def test_downward_steps_from_above_in_both_orders():
    above, closer = held(0.640, TARGET + 0.20e6), held(0.639, TARGET + 0.18e6)
    assert under_delivered(above, closer, TARGET)
    assert not under_delivered(held(0.640, TARGET + 0.30e6), held(0.639, TARGET + 0.15e6), TARGET)


def test_a_crossing_of_the_target_is_not_under_delivered():
    before = held(0.560, TARGET - 0.05e6)
    after = held(0.561, TARGET + 0.01e6)
    assert not under_delivered(before, after, TARGET)


def test_no_step_is_not_under_delivered():
    point = held(0.560, TARGET - 0.2e6)
    assert not under_delivered(point, point, TARGET)


def test_a_tank_tuning_the_wrong_way_is_under_delivered():
    before = held(0.560, TARGET - 0.2e6)
    after = held(0.562, TARGET - 0.3e6)
    assert under_delivered(before, after, TARGET)
