import concurrent.futures
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import held_band  # noqa: E402
import model_bench  # noqa: E402
from common import N_DIV  # noqa: E402
from model.loop import LoopParameters  # noqa: E402

CONTROLS = list(model_bench.TUNING_CONTROLS)
INDUCTANCE = 1.0e-9
# capacitance of the tank: fixed part, one bank step, and the varactors about VMID
FIXED = 3.62e-12
STEP = 0.078e-12
VARACTOR = 0.12e-12
# the tank runs faster cold: 0.3 fF less for each kelvin colder
TEMPERATURE = 0.3e-15
PUMP_SLOPE = 45e-6
CAPACITANCE = 0.8e-12


def tank(code, v, temp):
    """A tank obeying 1/f^2 = 4 pi^2 L C with C linear in the code, falling with temperature less
    than with VCTRL, and varactors whose gain fades below about 0.45 V."""
    varactor = VARACTOR * (1 - math.tanh((v - 0.65) / 0.2))
    c = FIXED + STEP * (15 - code) + varactor + TEMPERATURE * (temp - 27)
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * c))


class Corner:
    def __init__(self, temp):
        self.header = f"* test corner\n.temp {temp:g}\n"


def temperature(setting):
    return held_band.header_temperature(setting.header)


@pytest.fixture
def runs(monkeypatch):
    """Every run the held figures make, answered from the tank above."""
    def frequency(setting, name, code, control, vdd=None):
        return tank(code, control, temperature(setting))

    def stepped(setting, name, code, controls, vdd=None, first=None, dwell=None):
        return [tank(code, v, temperature(setting)) for v in controls]

    def held_curve(setting, name, code, controls):
        freqs = [tank(code, v, temperature(setting)) for v in controls]
        midpoints = [(a + b) / 2 for a, b in zip(controls, controls[1:])]
        return freqs, midpoints, [CAPACITANCE] * len(midpoints)

    def pump_curve(setting, control, offsets, name, warm):
        offsets = np.array([-25e-12, -10e-12, 0.0, 10e-12, 25e-12])
        return offsets, PUMP_SLOPE * offsets

    monkeypatch.setattr(model_bench.vco_bench, "vco_frequency", frequency)
    monkeypatch.setattr(model_bench.vco_bench, "stepped_frequencies", stepped)
    monkeypatch.setattr(held_band, "held_curve", held_curve)
    monkeypatch.setattr(model_bench, "pump_curve", pump_curve)
    monkeypatch.setattr(model_bench, "filter_values", lambda setting, name: (21e3, 20e-12, 0.7e-12))


def corner_fit(temp):
    """The corner's own fit: every band over the tuning controls, and its picks at VMID."""
    bands = {code: [tank(code, v, temp) for v in CONTROLS] for code in range(16)}
    params = LoopParameters(controls=CONTROLS, bands=bands, pump_up=[50e-6], pump_down=[50e-6],
                            pump_controls=[0.6], net_charge=0.0, reset_pulse=150e-12,
                            divider_delay=300e-12, r=21e3, c1=20e-12, c2=1.5e-12,
                            gain_lag=1.6e-9, sampling_delay=300e-12)
    picked = {f: min(range(16), key=lambda c: abs(tank(c, 0.6, temp) - N_DIV * f))
              for f in model_bench.REFERENCES}
    return params, picked


def expected(f_ref, search, rest):
    code = min(range(16), key=lambda c: abs(tank(c, 0.6, search) - N_DIV * f_ref))
    target = N_DIV * f_ref
    landing = optimize.brentq(lambda v: tank(code, v, search) - target, 0.0, 1.2)
    needed = optimize.brentq(lambda v: tank(code, v, rest) - target, 0.0, 1.2)
    return code, landing, needed


@pytest.mark.parametrize("here", [-40.0, 27.0, 125.0])
def test_each_band_is_held_at_the_other_end_both_ways(runs, here):
    params, picked = corner_fit(here)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found, unreached = model_bench.held_figures(Corner(here), pool, params, picked)
    assert unreached == {}
    names = {f"{model_bench.reference_name(f)}_held_{a}_{b}" for f in model_bench.REFERENCES
             for a, b in (("m40", "125"), ("125", "m40"))}
    assert set(found) == names
    for f_ref in model_bench.REFERENCES:
        for search, rest in held_band.DIRECTIONS:
            place = f"{model_bench.reference_name(f_ref)}_held_{held_band.end_tag(search)}_{held_band.end_tag(rest)}"
            code, landing, needed = expected(f_ref, search, rest)
            values = found[place]
            assert values["band"] == code
            assert values["landing"] == pytest.approx(landing, abs=1e-3)
            assert values["vctrl"] == pytest.approx(needed, abs=1e-3)
            # cold the tank is faster, so the held band needs less VCTRL
            assert (values["vctrl"] < values["landing"]) == (rest < search)
            slope = (tank(code, needed + 1e-4, rest) - tank(code, needed - 1e-4, rest)) / 2e-4
            assert values["gain"] == pytest.approx(slope, rel=0.03)
            assert values["pump_gain"] == pytest.approx(PUMP_SLOPE, rel=1e-6)
            assert values["cvar"] == pytest.approx(CAPACITANCE)


def test_a_collapsed_gain_takes_the_margin(runs):
    params, picked = corner_fit(-40.0)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found, _ = model_bench.held_figures(Corner(-40.0), pool, params, picked)
    lowest = min(found, key=lambda p: found[p]["vctrl"])
    assert lowest.endswith("_125_m40")
    assert found[lowest]["gain"] == min(v["gain"] for v in found.values())
    assert found[lowest]["bandwidth_hz"] == min(v["bandwidth_hz"] for v in found.values())


def test_held_figures_print_under_the_rows_names(runs, capsys):
    params, picked = corner_fit(27.0)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found, unreached = model_bench.held_figures(Corner(27.0), pool, params, picked)
    model_bench.print_held_figures(found, unreached)
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert sum(name == "bandwidth_mhz" for name, _ in lines) == 6
    assert sum(name == "phase_margin_deg" for name, _ in lines) == 6
    values = dict(lines)
    shifts = [abs(v["vctrl"] - v["landing"]) for v in found.values()]
    assert float(values["drift_shift_v"]) == pytest.approx(max(shifts), abs=1e-4)
    assert values["held_unreached"] == "0"


def test_a_band_that_cannot_reach_its_target_is_counted_not_judged(runs, monkeypatch, capsys):
    # the tank runs far faster cold, so the bands found hot overshoot at -40 C at any VCTRL
    monkeypatch.setattr(sys.modules[__name__], "TEMPERATURE", 3e-15)
    params, picked = corner_fit(-40.0)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found, unreached = model_bench.held_figures(Corner(-40.0), pool, params, picked)
    assert set(unreached) | set(found) == {f"{model_bench.reference_name(f)}_held_{a}_{b}"
                                           for f in model_bench.REFERENCES
                                           for a, b in (("m40", "125"), ("125", "m40"))}
    assert {f"{model_bench.reference_name(f)}_held_125_m40" for f in model_bench.REFERENCES} <= set(unreached)
    model_bench.print_held_figures(found, unreached)
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines()
                  if not line.startswith(("bandwidth_mhz =", "phase_margin_deg =")))
    assert values["held_unreached"] == str(len(unreached))
    assert out.count("\nbandwidth_mhz = ") + out.startswith("bandwidth_mhz = ") == len(found)
    assert float(values["drift_shift_v"]) >= (held_band.GRID_POINTS - 2) * held_band.GRID_STEP - 1e-6


def test_places_name_each_reference():
    assert [model_bench.reference_name(f) for f in model_bench.REFERENCES] == ["97p5", "100", "102p5"]
