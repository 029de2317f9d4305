import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import startup_bench  # noqa: E402
from common import BenchError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# settling instant

def test_exponential_settles_at_its_known_instant():
    time = np.linspace(0, 20e-6, 20001)
    tau = 3e-6
    value = 1.08 + 0.3 * np.exp(-time / tau)
    # 0.3 exp(-t / tau) = 0.0108 at t = tau ln(0.3 / 0.0108)
    expected = tau * np.log(0.3 / 0.0108)
    assert startup_bench.last_outside(time, value, 1.08, 0.0108) == pytest.approx(expected, rel=1e-3)


def test_rising_and_falling_approach_read_alike():
    time = np.linspace(0, 20e-6, 20001)
    above = 1.0 + 0.2 * np.exp(-time / 2e-6)
    below = 1.0 - 0.2 * np.exp(-time / 2e-6)
    assert startup_bench.last_outside(time, above, 1.0, 0.01) == pytest.approx(
        startup_bench.last_outside(time, below, 1.0, 0.01))


def test_overshoot_counts_its_last_exit():
    # crosses the final value early, overshoots and only then settles
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 1e-6, time / 1e-6 * 1.2, 1.0 + 0.2 * np.exp(-(time - 1e-6) / 1e-6))
    settled = startup_bench.last_outside(time, value, 1.0, 0.01)
    assert settled == pytest.approx(1e-6 + 1e-6 * np.log(20), rel=1e-3)


def test_never_settled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        startup_bench.last_outside(time, 1.0 + time * 1e6, 1.0, 0.01)


def test_envelope_of_a_growing_sine():
    time = np.arange(0, 40e-9, 1e-12)
    amplitude = np.minimum(time / 20e-9, 1.0) * 0.8
    ends, level = startup_bench.envelope(time, amplitude * np.sin(2 * np.pi * 2.4e9 * time))
    assert level[-1] == pytest.approx(0.8, rel=0.01)
    assert level[9] == pytest.approx(0.4, rel=0.06)


# the tail's start

def test_tail_start_at_half_of_a_known_rise():
    time = np.linspace(0, 2e-6, 20001)
    tau = 0.22e-6
    current = np.where(time < 0.1e-6, 0.0, 1.85e-3 * (1 - np.exp(-(time - 0.1e-6) / tau)))
    expected = 0.1e-6 + tau * np.log(2 / (1 + np.exp(-1.9e-6 / tau)))
    assert startup_bench.tail_start({"time": time, "i(vtail)": current}) == pytest.approx(
        expected, rel=1e-3)


def test_tail_start_follows_a_slower_gate():
    time = np.linspace(0, 4e-6, 40001)
    fast = 1e-3 * (1 - np.exp(-time / 0.2e-6))
    slow = 1e-3 * (1 - np.exp(-time / 0.4e-6))
    assert startup_bench.tail_start({"time": time, "i(vtail)": slow}) == pytest.approx(
        2 * startup_bench.tail_start({"time": time, "i(vtail)": fast}), rel=1e-2)


@pytest.mark.parametrize("damage", ["reversed", "on before EN", "not finite"])
def test_a_wrong_tail_current_fails(damage):
    time = np.linspace(0, 2e-6, 2001)
    current = 1e-3 * (1 - np.exp(-time / 0.2e-6))
    if damage == "reversed":
        current = -current
    elif damage == "on before EN":
        current = np.full_like(time, 1e-3)
    else:
        current[500] = np.nan
    with pytest.raises(BenchError):
        startup_bench.tail_start({"time": time, "i(vtail)": current})


def test_the_tail_gate_is_preset_inside_the_oscillator():
    waves = {"time": np.array([0.0, 1e-6]), "v(xtail.tgate)": np.array([1.2, 0.8]),
             "v(ivco)": np.array([1.2, 0.7]), "v(xvco.unrelated)": np.array([0.0, 0.0])}
    lines = startup_bench.preset(waves, 0.5e-6)
    assert "v(xvco.xtail.tgate)=1.000000" in lines
    assert "v(ivco)=0.950000" in lines
    assert "unrelated" not in lines


# raw file

def test_raw_file_is_read_by_name():
    waves = startup_bench.read_ascii_raw(CASES / "startup_short.raw")
    assert list(waves["time"]) == pytest.approx([0, 1e-6, 2e-6])
    assert waves["v(vddq)"][1] == pytest.approx(1.19)
    assert waves["v(xvreg.vref)"][2] == pytest.approx(0.63)


@pytest.mark.parametrize("damage", ["cut", "garbled", "no values"])
def test_damaged_raw_file_fails(tmp_path, damage):
    text = (CASES / "startup_short.raw").read_text()
    if damage == "cut":
        text = text[:-30]
    elif damage == "garbled":
        text = text.replace("1.190000000000000e+00", "1.19x")
    else:
        text = text.split("Values:")[0]
    path = tmp_path / "rails.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        startup_bench.read_ascii_raw(path)
