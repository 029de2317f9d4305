import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import model_bench  # noqa: E402
from common import BenchError  # noqa: E402


def test_change_is_last_less_the_one_before():
    assert model_bench.charge_change([-45e-15, -20e-15]) == pytest.approx(25e-15)
    assert model_bench.charge_change([-20e-15, -45e-15]) == pytest.approx(-25e-15)


def test_one_cycle_is_no_settling_check():
    with pytest.raises(BenchError):
        model_bench.charge_change([-0.2e-15])


def runs(monkeypatch, changes):
    made = []

    def pulse_run(setting, up_current, warm, name):
        made.append((warm, name))
        return {"net_charge": -0.2e-15, "warm": warm}, changes[len(made) - 1]

    monkeypatch.setattr(model_bench, "pulse_run", pulse_run)
    return made


def test_a_settled_first_run_is_taken(monkeypatch):
    made = runs(monkeypatch, [0.001e-15, 0.0])
    assert model_bench.pump_pulses(None, 45e-6)["warm"] == 1
    assert made == [(1, "pump_pulses")]


@pytest.mark.parametrize("first", [25e-15, -25e-15])
def test_an_unsettled_run_is_made_again_after_more_cycles(monkeypatch, first):
    made = runs(monkeypatch, [first, -0.005e-15])
    assert model_bench.pump_pulses(None, 45e-6)["warm"] == 16
    assert [name for _, name in made] == ["pump_pulses", "pump_pulses_16"]


def test_a_run_that_never_settles_fails(monkeypatch):
    runs(monkeypatch, [25e-15, 0.5e-15])
    with pytest.raises(BenchError, match="still moves"):
        model_bench.pump_pulses(None, 45e-6)
