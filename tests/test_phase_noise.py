import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
from model import phase_noise as pn  # noqa: E402
from model.loop import LoopParameters, open_loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_CORE = 600e6


def band_points(per_decade=100, low=pn.BAND[0], high=pn.BAND[1]):
    return np.logspace(math.log10(low), math.log10(high),
                       int(round(math.log10(high / low) * per_decade)) + 1)


# integration

def test_flat_phase_noise_gives_its_exact_jitter():
    f = band_points()
    rj = pn.rj_seconds(f, np.full(f.size, -110.0), F_CORE)
    expected = math.sqrt(2 * 1e-11 * (50e6 - 10e3)) / (2 * math.pi * F_CORE)
    assert rj == pytest.approx(expected, rel=1e-9)


def test_falling_noise_is_cut_at_both_band_edges():
    # 1/f^2 from -60 dBc/Hz at 1 kHz, given from 1 kHz to 1 GHz: most of it sits at the low edge,
    # so 20 kHz instead of 10 kHz halves the integral, and the flat floor catches 100 MHz
    f = band_points(low=1e3, high=1e9)
    density = 1e-6 * (1e3 / f) ** 2 + 1e-14
    rj = pn.rj_seconds(f, 10 * np.log10(density), F_CORE)
    low, high = pn.BAND
    integral = 1e-6 * 1e6 * (1 / low - 1 / high) + 1e-14 * (high - low)
    assert rj == pytest.approx(math.sqrt(2 * integral) / (2 * math.pi * F_CORE), rel=1e-6)
    assert pn.BAND == (10e3, 50e6)


def test_single_pole_noise_matches_its_closed_form():
    f = band_points(per_decade=400)
    pole, level = 1e6, 1e-10
    density = level / (1 + (f / pole) ** 2)
    low, high = pn.BAND
    integral = level * pole * (math.atan(high / pole) - math.atan(low / pole))
    rj = pn.rj_seconds(f, 10 * np.log10(density), F_CORE)
    assert rj == pytest.approx(math.sqrt(2 * integral) / (2 * math.pi * F_CORE), rel=1e-4)


def test_noise_that_misses_part_of_the_band_fails():
    f = band_points(low=20e3, high=50e6)
    with pytest.raises(pn.NoiseError):
        pn.rj_seconds(f, np.full(f.size, -110.0), F_CORE)
    f = band_points(low=10e3, high=25e6)
    with pytest.raises(pn.NoiseError):
        pn.rj_seconds(f, np.full(f.size, -110.0), F_CORE)


def test_nan_in_phase_noise_fails():
    f = band_points()
    level = np.full(f.size, -110.0)
    level[17] = np.nan
    with pytest.raises(pn.NoiseError):
        pn.rj_seconds(f, level, F_CORE)


def test_sampled_edge_jitter_holds_its_variance_up_to_half_the_rate():
    sigma, rate = 1e-12, 100e6
    density = pn.sampled_timing_density(sigma, rate)
    assert density * rate / 2 == pytest.approx(sigma ** 2)


# impulse sensitivity

def kicked_waveforms(frequency, kicks, steps, stop, points_per_cycle=200):
    """Differential tank voltage without and with phase steps at the kick times."""
    time = np.arange(0, stop, 1 / (points_per_cycle * frequency))
    phase = np.zeros_like(time)
    for t, step in zip(kicks, steps):
        phase[time >= t] += step
    reference = np.sin(2 * math.pi * frequency * time)
    kicked = np.sin(2 * math.pi * frequency * time + phase)
    return time, reference, kicked


def both_edges(time, wave):
    rise = measure.crossings(time, wave, 0.0, "rise")
    fall = measure.crossings(time, wave, 0.0, "fall")
    return rise, np.sort(np.concatenate((rise, fall)))


def test_isf_from_kicks_gives_phase_sign_and_size():
    frequency = 2.4e9
    period = 1 / frequency
    # a quarter cycle after a rising zero crossing, then three quarters
    kicks = [20 * period + 0.25 * period, 40 * period + 0.75 * period, 60 * period + 0.5 * period]
    steps = [0.02, -0.01, 0.005]
    charges = [10e-15, 10e-15, -5e-15]
    time, reference, kicked = kicked_waveforms(frequency, kicks, steps, 80 * period)
    rises, ref_edges = both_edges(time, reference)
    _, kick_edges = both_edges(time, kicked)
    phases, isf = pn.impulse_sensitivity(rises, ref_edges, kick_edges, kicks, charges, frequency,
                                         settle=2 * period, window=8 * period)
    assert phases == pytest.approx([math.pi / 2, math.pi, 3 * math.pi / 2], abs=1e-3)
    assert isf == pytest.approx([2e12, -1e12, -1e12], rel=1e-3)


def test_kicked_run_with_a_lost_edge_fails():
    frequency = 2.4e9
    period = 1 / frequency
    time, reference, kicked = kicked_waveforms(frequency, [10 * period], [0.01], 30 * period)
    rises, ref_edges = both_edges(time, reference)
    _, kick_edges = both_edges(time, kicked)
    with pytest.raises(pn.NoiseError):
        pn.impulse_sensitivity(rises, ref_edges, kick_edges[1:], [10 * period], [1e-15],
                               frequency, settle=2 * period, window=5 * period)


def test_a_repeat_at_minus_twice_the_charge_reads_only_the_curvature():
    # steps a q + b q^2, plus an offset from earlier kicks that scales with the charges of the run,
    # and the repeats landing 60 mrad later in their cycle
    charges = np.full(32, 10e-15)
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    later = phases + 0.06

    def linear(phase):
        return 1e12 * np.cos(phase) - 0.3e12
    curvature, left = 2e24, 2e-4
    steps = linear(phases) * charges + curvature * charges ** 2 + left
    repeated = linear(later) * (-2 * charges) + curvature * (2 * charges) ** 2 - 2 * left
    moves = pn.linearity_deviation(phases, steps, later, repeated, charges, -2)
    rms = math.sqrt(np.mean((steps / charges) ** 2))
    assert moves == pytest.approx(np.full(32, 3 * curvature * 10e-15 / rms), rel=1e-3)
    # read at the first run's phases, the repeats move by the slope of the ISF
    assert np.max(pn.linearity_deviation(phases, steps, phases, repeated, charges, -2)) > 0.15


def tailed_waveforms(frequency, kicks, charges, stop, sensitivity, curvature, tail,
                     points_per_cycle=200):
    """Differential tank voltage whose kicks step the phase and then return part of it slowly."""
    time = np.arange(0, stop, 1 / (points_per_cycle * frequency))
    phase = np.zeros_like(time)
    for t, isf, q in zip(kicks, sensitivity, charges):
        after = time >= t
        phase[after] += isf * q + curvature * q ** 2
        phase[after] -= tail * isf * q * (1 - np.exp(-(time[after] - t) / 20e-9))
    return time, np.sin(2 * math.pi * frequency * time + phase)


def test_repeated_kicks_read_their_curvature_through_the_slow_tails():
    frequency = 2.4e9
    period = 1 / frequency
    offsets = np.arange(16) * 7 % 16 / 16
    kicks = 20 * period + np.arange(16) * 14 * period + offsets * period
    # one sensitivity for each kick, as if read at the reference run's phase
    sensitivity = 1e12 * np.sin(2 * math.pi * offsets) - 0.3e12
    charges = np.full(16, 10e-15)
    curvature = 1.5e24
    stop = kicks[-1] + 20 * period
    time, reference = tailed_waveforms(frequency, kicks, 0 * charges, stop, sensitivity, 0, 0)
    _, kicked = tailed_waveforms(frequency, kicks, charges, stop, sensitivity, curvature, 0.3)
    _, repeated = tailed_waveforms(frequency, kicks, -2 * charges, stop, sensitivity, curvature, 0.3)
    rises, ref_edges = both_edges(time, reference)
    _, kick_edges = both_edges(time, kicked)
    _, repeat_edges = both_edges(time, repeated)
    settle, window = 8 * period, 5 * period
    steps = pn.kick_phase_shifts(ref_edges, kick_edges, kicks, frequency, settle, window)
    again = pn.kick_phase_shifts(ref_edges, repeat_edges, kicks, frequency, settle, window)
    phases = pn.phase_of(kicks, rises)
    moves = pn.linearity_deviation(phases, steps, phases, again, charges, -2)
    rms = math.sqrt(np.mean((steps / charges) ** 2))
    assert moves == pytest.approx(np.full(16, 3 * curvature * 10e-15 / rms), rel=0.01)
    # the repeat read with its edges swapped, or taken at +2, reads far from it
    swapped = pn.kick_phase_shifts(repeat_edges, ref_edges, kicks, frequency, settle, window)
    assert np.max(pn.linearity_deviation(phases, steps, phases, swapped, charges, -2)) > 1
    assert np.max(pn.linearity_deviation(phases, steps, phases, again, charges, 2)) > 1


def test_kick_leads_add_up_the_steps_before_each_kick():
    frequency = 2.4e9
    period = 1 / frequency
    kicks = [20 * period + 0.25 * period, 40 * period + 0.75 * period, 60 * period + 0.5 * period]
    steps = [0.02, -0.05, 0.01]
    time, reference, kicked = kicked_waveforms(frequency, kicks, steps, 80 * period)
    _, ref_edges = both_edges(time, reference)
    _, kick_edges = both_edges(time, kicked)
    leads = pn.kick_leads(ref_edges, kick_edges, kicks, frequency, window=8 * period)
    assert leads == pytest.approx([0.0, 0.02, -0.03], abs=2e-4)
    with pytest.raises(pn.NoiseError):
        pn.kick_leads(ref_edges, kick_edges, [0.5 * period], frequency, window=8 * period)


@pytest.mark.parametrize("change", ["short", "nan", "no_charge", "same_charge", "flat", "phases"])
def test_garbled_kick_repeats_fail(change):
    phases = np.array([0.0, 1.5, 3.0, 4.5])
    steps, repeated = np.array([1e-3, -2e-3, 3e-3, 1e-3]), np.array([-2e-3, 4e-3, -6e-3, -2e-3])
    charges, scale = np.full(4, 1e-14), -2
    if change == "short":
        repeated = repeated[:3]
    elif change == "nan":
        repeated[1] = np.nan
    elif change == "no_charge":
        charges[2] = 0
    elif change == "same_charge":
        scale = 1
    elif change == "flat":
        steps = np.zeros(4)
    else:
        phases = np.array([0.0, 1.5, 1.5, 4.5])
    with pytest.raises(pn.NoiseError):
        pn.linearity_deviation(phases, steps, phases, repeated, charges, scale)


def test_white_noise_adds_as_mean_square_and_flicker_as_mean():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    curve = pn.periodic(phases, 1e12 * np.sin(phases))
    into_plus = np.full(16, 4e-24)
    nothing = np.zeros(16)
    white = pn.tank_rate_density(curve, phases, into_plus, nothing, into_plus, coherent=False)
    slow = pn.tank_rate_density(curve, phases, into_plus, nothing, into_plus, coherent=True)
    assert white == pytest.approx(1e24 * 4e-24 / 2, rel=1e-9)
    assert slow == pytest.approx(0.0, abs=1e-12)

    # noise only in the first half cycle, where the sensitivity is positive
    gated = np.where(phases < math.pi, 4e-24, 0.0)
    slow = pn.tank_rate_density(curve, phases, gated, nothing, gated, coherent=True)
    mean = np.mean(1e12 * np.sin(phases) * np.sqrt(gated))
    assert slow == pytest.approx(mean ** 2, rel=1e-9)


def test_baseband_noise_reaches_the_carrier_through_the_dc_term_alone():
    # ISF 3e11 + 1e12 cos, a source into the plus node, white at the offsets and 100 times
    # weaker near the carrier, as a source filtered before the tank is
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    curve = pn.periodic(phases, 3e11 + 1e12 * np.cos(phases))
    nothing = np.zeros(32)
    offsets = [(np.full(32, 4e-22), nothing, np.full(32, 4e-22)),
               (np.full(32, 1e-22), nothing, np.full(32, 1e-22))]
    near = np.full(32, 4e-24)
    dc, rest = pn.tank_rate_split(curve, phases, offsets, (near, nothing, near))
    assert dc == pytest.approx([9e22 * 4e-22, 9e22 * 1e-22], rel=1e-6)
    assert rest == pytest.approx(1e24 / 2 * 4e-24, rel=1e-6)

    # the same source into the minus node meets the sensitivity half a cycle later: same DC term
    swapped = [(nothing, d[0], d[2]) for d in offsets]
    dc_minus, rest_minus = pn.tank_rate_split(curve, phases, swapped, (nothing, near, near))
    assert dc_minus == pytest.approx(dc, rel=1e-6)
    assert rest_minus == pytest.approx(rest, rel=1e-6)

    # into both nodes in antiphase, the DC term cancels and the harmonics double
    both = [(d[0], d[0], nothing) for d in offsets]
    dc_apart, rest_apart = pn.tank_rate_split(curve, phases, both, (near, near, nothing))
    assert dc_apart == pytest.approx([0.0, 0.0], abs=1e-9)
    assert rest_apart == pytest.approx(4 * rest, rel=1e-6)


def test_relative_sign_of_the_two_nodes_comes_from_their_sum():
    plus, minus = np.array([4.0, 4.0]), np.array([1.0, 1.0])
    a, b = pn.signed_amplitudes(plus, minus, np.array([9.0, 1.0]))
    assert a == pytest.approx([2.0, 2.0])
    assert b == pytest.approx([1.0, -1.0])
    # the larger node is taken positive whichever node it is
    a, b = pn.signed_amplitudes(minus, plus, np.array([1.0, 1.0]))
    assert a == pytest.approx([-1.0, -1.0])
    assert b == pytest.approx([2.0, 2.0])


def test_opposite_nodes_with_opposite_sensitivity_add_up():
    # a source driving both nodes in antiphase, as a differential current does
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    curve = pn.periodic(phases, 1e12 * np.cos(phases))
    one = np.full(32, 1e-24)
    together = pn.tank_rate_density(curve, phases, one, one, 4 * one, coherent=False)
    apart = pn.tank_rate_density(curve, phases, one, one, np.zeros(32), coherent=False)
    assert together == pytest.approx(0.0, abs=1e-9)
    assert apart == pytest.approx(4 * 1e24 * 1e-24 / 2, rel=1e-9)


# loop shaping

def test_shaping_at_the_crossover_follows_the_phase_margin():
    params = LoopParameters.from_json((CASES / "model_planned.json").read_text())
    band, vctrl = 7, 0.6
    kvco = params.gain(band, vctrl)
    current = (params.up_current(vctrl) + params.down_current(vctrl)) / 2
    figures = open_loop(current, params.r, params.c1, params.c2, kvco, params.n, 100e6,
                        lag=params.gain_lag, delay=params.sampling_delay + params.divider_delay)
    crossover = figures["crossover_hz"]
    gain, kvco_found, _ = pn.loop_transfers(np.array([crossover]), params, band, vctrl)
    assert kvco_found == pytest.approx(kvco)
    margin = math.radians(figures["phase_margin_deg"])
    expected = 1 / (2 - 2 * math.cos(margin))
    assert pn.high_pass(gain)[0] == pytest.approx(expected, rel=1e-6)
    assert pn.low_pass(gain)[0] == pytest.approx(expected, rel=1e-6)


def test_shaping_of_each_kind_of_source_at_one_frequency():
    gain = np.array([3.0 + 0j])
    assert pn.high_pass(gain)[0] == pytest.approx(1 / 16)
    assert pn.low_pass(gain)[0] == pytest.approx(9 / 16)
    # 10 nV/rtHz on the tuning node at 150 MHz/V and 1 MHz: 2.25 rad^2/Hz less 12 dB
    tuning = pn.tuning_voltage_phase(1e-16, 150e6, gain, np.array([1e6]))
    assert tuning[0] == pytest.approx(1e-16 * 150 ** 2 / 16)
    pump = pn.pump_current_phase(1e-24, 50e-6, 24, gain)
    assert pump[0] == pytest.approx(1e-24 * (2 * math.pi * 24 / 50e-6) ** 2 * 9 / 16)
    inside = pn.timing_phase(1e-30, 2.4e9, gain)
    outside = pn.timing_phase(1e-30, 2.4e9)
    assert inside[0] == pytest.approx(outside * 9 / 16)
    assert outside == pytest.approx(1e-30 * (2 * math.pi * 2.4e9) ** 2)


def test_switched_source_keeps_duty_of_white_and_square_of_flicker():
    assert pn.switched_density(4.0, 16.0, 0.25) == pytest.approx(2.0)
    with pytest.raises(pn.NoiseError):
        pn.switched_density(1.0, 1.0, 0.0)


# ngspice noise summaries

def test_noise_summary_gives_each_device_density():
    text = (CASES / "jitter_noise_good.log").read_text()
    blocks = pn.read_noise_points(text, ["x00_plus", "x00_minus"])
    devices = pn.device_densities(blocks["x00_plus"], bandwidth=10.0)
    # the device's own line (9.9e-5 V) is ignored, its sources add up
    total, flicker = devices["n.xvco.xmn1.nsg13_lv_nmos"]
    assert total == pytest.approx((1e-14 + 2.89e-14) / 10)
    assert flicker == pytest.approx(1e-14 / 10)
    total, flicker = devices["n.xvco.xrv1.nr1"]
    assert (total, flicker) == pytest.approx((9e-16, 9e-17))
    assert set(devices) == {"n.xvco.xmn1.nsg13_lv_nmos", "n.xvco.xrv1.nr1", "rpump"}
    assert pn.block_of("n.xvco.xrv1.nr1") == "xvco"
    assert pn.block_of("rpump") == "bench"


@pytest.mark.parametrize("case", ["jitter_noise_nan.log", "jitter_noise_missing.log",
                                  "jitter_noise_no_total.log"])
def test_garbled_or_missing_noise_summary_fails(case):
    text = (CASES / case).read_text()
    with pytest.raises(pn.NoiseError):
        pn.read_noise_points(text, ["x00_plus", "x00_minus"])


def test_sources_that_miss_the_total_fail():
    text = (CASES / "jitter_noise_good.log").read_text().replace("= 1.7e-07", "= 3.4e-07")
    blocks = pn.read_noise_points(text, ["x00_plus"])
    with pytest.raises(pn.NoiseError):
        pn.device_densities(blocks["x00_plus"], bandwidth=10.0)


def test_empty_noise_log_fails():
    with pytest.raises(pn.NoiseError):
        pn.read_noise_points("noise simulation(s) aborted\n", ["x00_plus"])
