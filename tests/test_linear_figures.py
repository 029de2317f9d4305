import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import model_bench  # noqa: E402
from common import N_DIV, BenchError  # noqa: E402
from model.loop import LoopParameters  # noqa: E402

CONTROLS = list(model_bench.TUNING_CONTROLS)


def tank(v):
    """A band whose gain rises from 70 MHz/V at 0.40 V to 230 MHz/V at 0.80 V."""
    return 2.4e9 + 150e6 * (v - 0.6) + 200e6 * (v - 0.6) ** 2


def params(band=tank, bands=None):
    bands = bands or {7: [band(v) for v in CONTROLS]}
    return LoopParameters(controls=CONTROLS, bands=bands,
                          pump_up=[50e-6], pump_down=[50e-6], pump_controls=[0.6],
                          net_charge=0.0, reset_pulse=150e-12, divider_delay=300e-12,
                          r=24e3, c1=22e-12, c2=1.4e-12)


def reference_at(vctrl, band=tank):
    return band(vctrl) / N_DIV


def test_gain_is_read_either_side_of_the_landing():
    points = model_bench.resting_points(params(), 7, reference_at(0.62))
    assert list(points) == ["minus50", "landing", "plus50"]
    assert points["minus50"][0] == pytest.approx(0.57, abs=1e-4)
    assert points["landing"][0] == pytest.approx(0.62, abs=1e-4)
    assert points["plus50"][0] == pytest.approx(0.67, abs=1e-4)
    # 150 MHz/V plus 400 MHz/V^2 from 0.6 V
    assert points["minus50"][1] == pytest.approx(138e6, rel=0.02)
    assert points["landing"][1] == pytest.approx(158e6, rel=0.02)
    assert points["plus50"][1] == pytest.approx(178e6, rel=0.02)


def test_a_falling_gain_is_read_on_its_own_side():
    def falling(v):
        return 2.4e9 + 150e6 * (v - 0.6) - 200e6 * (v - 0.6) ** 2

    points = model_bench.resting_points(params(falling), 7, reference_at(0.62, falling))
    assert points["minus50"][1] == pytest.approx(162e6, rel=0.02)
    assert points["plus50"][1] == pytest.approx(122e6, rel=0.02)


def test_a_point_outside_the_table_fails():
    with pytest.raises(BenchError, match="outside the fitted table"):
        model_bench.resting_points(params(), 7, reference_at(0.77))
    with pytest.raises(BenchError, match="outside the fitted table"):
        model_bench.resting_points(params(), 7, reference_at(0.43))


def test_a_band_that_falls_with_vctrl_fails():
    def wrong(v):
        return 2.4e9 - 150e6 * (v - 0.6)

    with pytest.raises(BenchError, match="tuning gain"):
        model_bench.resting_points(params(wrong), 7, reference_at(0.6, wrong))


def test_bandwidth_follows_the_gain_at_each_point():
    found = model_bench.linear_figures(params(), 7, reference_at(0.62))
    bandwidths = [found[label]["bandwidth_hz"] for label in ("minus50", "landing", "plus50")]
    assert bandwidths[0] < bandwidths[1] < bandwidths[2]
    assert 1e6 < bandwidths[1] < 3e6


def figures(bandwidth_mhz, margin):
    return {"bandwidth_hz": bandwidth_mhz * 1e6, "phase_margin_deg": margin}


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_are_the_worst_places_in_either_order(order):
    places = [("97p5_minus50", figures(0.9, 48.0)), ("100_landing", figures(1.8, 60.0)),
              ("102p5_plus50", figures(2.4, 55.0))][::order]
    worst = model_bench.extremes(dict(places))
    assert worst["bandwidth_least"] == ("97p5_minus50", pytest.approx(0.9e6))
    assert worst["bandwidth_most"] == ("102p5_plus50", pytest.approx(2.4e6))
    assert worst["phase_margin_least"] == ("97p5_minus50", 48.0)


def test_extremes_of_nothing_fail():
    with pytest.raises(BenchError):
        model_bench.extremes({})


def test_extremes_with_a_figure_that_is_not_a_number_fail():
    with pytest.raises(BenchError, match="not numbers"):
        model_bench.extremes({"100_landing": figures(1.8, np.nan), "100_plus50": figures(2.0, 55)})


def test_every_reference_prints_nine_values_under_each_row(capsys):
    # each reference lands its own band at 0.6 V
    bands = {code: [tank(v) + (f_ref - 100e6) * N_DIV for v in CONTROLS]
             for code, f_ref in zip((8, 7, 6), model_bench.REFERENCES)}
    fitted = params(bands=bands)
    picked = dict(zip(model_bench.REFERENCES, (8, 7, 6)))
    model_bench.print_linear_figures(fitted, picked)
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.splitlines() if "_mhz_100_" in line)
    assert "bandwidth_mhz_100_plus50" in lines and "bandwidth_mhz_100_minus50" in lines
    assert out.count("\nbandwidth_mhz = ") + out.startswith("bandwidth_mhz = ") == 9
    assert out.count("\nphase_margin_deg = ") == 9
    assert out.count("\nphase_margin_landing_deg = ") == 9


def test_a_band_run_over_the_window_keeps_its_own_point_at_vmid():
    bank = [(0, 0.6, 2.59e9), (4, 0.6, 2.4706e9), (8, 0.6, 2.33e9)]
    runs = {4: [(4, 0.55, 2.4637e9), (4, 0.6, 2.4720e9), (4, 0.65, 2.4810e9)]}
    points = model_bench.table_points(bank, runs)
    assert (4, 0.6, 2.4706e9) not in points
    assert sorted(p for p in points if p[0] == 4) == runs[4]
    assert (0, 0.6, 2.59e9) in points and (8, 0.6, 2.33e9) in points
    assert len(points) == 5


def test_the_bank_alone_is_kept_where_no_band_was_run():
    bank = [(0, 0.6, 2.59e9), (4, 0.6, 2.4706e9)]
    assert model_bench.table_points(bank, {}) == bank
