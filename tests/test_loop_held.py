import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import loop_bench  # noqa: E402
from common import BenchError  # noqa: E402


class Corner:
    def __init__(self, temp):
        self.header = f"* test corner\n.temp {temp:g}\n"
        self.behavioural = set()


@pytest.fixture
def fake_runs(monkeypatch):
    """The locked, settling and held-band runs as stand-ins that print their names."""
    calls = []

    def run_loop(setting, fitted, band=None, name="", say=print):
        calls.append((name, band))
        say(f"{name}lock_error_ps = 22.6")

    def run_locked(setting):
        calls.append(("locked", None))
        print("lock_error_ps = 2.0")
        return 7

    def run_settling(setting, params, code):
        calls.append(("settling", code))
        print("model_error_pct = 1.0")

    def held_band_at_other_end(setting, say=print):
        say("held_search_temp_c = 125")
        return loop_bench.HeldBand(5, 102.5e6, 0.306, 19.8e6)

    monkeypatch.setattr(loop_bench, "run_loop", run_loop)
    monkeypatch.setattr(loop_bench, "run_locked", run_locked)
    monkeypatch.setattr(loop_bench, "run_settling", run_settling)
    monkeypatch.setattr(loop_bench, "held_band_at_other_end", held_band_at_other_end)
    monkeypatch.setattr(loop_bench.coldstart_bench, "fit_corner", lambda setting, detector: None)
    monkeypatch.setattr(loop_bench, "presets_only", lambda: False)
    return calls


def test_the_cold_corner_runs_the_held_band_beside_the_loop(fake_runs, capsys):
    loop_bench.run(Corner(-40), types.SimpleNamespace())
    out = capsys.readouterr().out.splitlines()
    assert out == ["lock_error_ps = 2.0", "model_error_pct = 1.0", "held_search_temp_c = 125",
                   "held_lock_error_ps = 22.6"]
    assert sorted(name for name, _ in fake_runs) == ["held_", "locked", "settling"]
    assert dict(fake_runs)["held_"].f_ref == 102.5e6
    assert dict(fake_runs)["settling"] == 7


@pytest.mark.parametrize("temp", [27, 125])
def test_other_corners_run_the_loop_alone(fake_runs, capsys, temp):
    loop_bench.run(Corner(temp), types.SimpleNamespace())
    assert capsys.readouterr().out.splitlines() == ["lock_error_ps = 2.0", "model_error_pct = 1.0"]
    assert fake_runs == [("locked", None), ("settling", 7)]


def test_a_failed_held_run_fails_the_bench_after_the_loop_figures(fake_runs, monkeypatch, capsys):
    def broken(setting, say=print):
        raise BenchError("held runs stayed 3 MHz off target")

    monkeypatch.setattr(loop_bench, "held_band_at_other_end", broken)
    with pytest.raises(BenchError):
        loop_bench.run(Corner(-40), types.SimpleNamespace())
    assert capsys.readouterr().out.splitlines() == ["lock_error_ps = 2.0", "model_error_pct = 1.0"]


@pytest.mark.parametrize("temp, names", [(-40, ["", "held_"]), (27, [""])])
def test_presets_alone_take_the_held_band_s_at_the_cold_corner(fake_runs, monkeypatch, temp, names):
    monkeypatch.setattr(loop_bench, "presets_only", lambda: True)
    loop_bench.run(Corner(temp), types.SimpleNamespace())
    assert [name for name, _ in fake_runs] == names
