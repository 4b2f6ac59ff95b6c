"""Tests of the phase-domain model against answers worked out by hand."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moltick import model  # noqa: E402
from moltick.model import (Parameters, PinkNoise, Plant, SigmaDelta, WhiteNoise,  # noqa: E402
                           bandwidth_mhz, frequency, integrated_jitter_ps, jitter_ps,
                           model_error_pct, operating_point, simulate, spectrum, spur_dbc)

PS = 1e-12
REFERENCE_RATE = 250e6
CARRIER = 4e9


@pytest.fixture
def typical():
    return Parameters.typical()


def band_mean(frequencies, values, low, high):
    inside = (frequencies >= low) & (frequencies <= high)
    return np.mean(values[inside])


def band_slope(frequencies, values, low, high):
    """Least-squares slope of values against log10 of frequency, per decade."""
    inside = (frequencies >= low) & (frequencies <= high)
    return np.polyfit(np.log10(frequencies[inside]), values[inside], 1)[0]


def phase_noise_dbc(time_error_s, sample_rate):
    """L(f) of a carrier at 4 GHz whose time error is sampled once a reference cycle."""
    frequencies, psd = spectrum(time_error_s, sample_rate)
    keep = frequencies > 0
    return frequencies[keep], 10 * np.log10((2 * math.pi * CARRIER) ** 2 * psd[keep] / 2)


# parameters and tuning

def test_typical_operating_point(typical):
    band, fine = operating_point(typical, 16)
    assert band == 4
    assert fine == pytest.approx(50.43, abs=0.01)
    assert frequency(typical, 4, 50.43) == pytest.approx(4e9, rel=1e-9)


def test_typical_steps(typical):
    assert model.fine_step(typical, 4, 50.43) == pytest.approx(0.0017, rel=0.02)
    band_step = frequency(typical, 4, 50.43) / frequency(typical, 5, 50.43) - 1
    assert band_step == pytest.approx(0.11, rel=0.02)
    assert typical.up_shift[4] == pytest.approx(0.136, rel=1e-6)
    assert typical.dn_shift[4] == pytest.approx(-0.105, rel=1e-6)
    assert typical.up_shift[0] == 0 and typical.dn_shift[0] == 0


def test_frequency_falls_with_code_and_drifts(typical):
    assert frequency(typical, 4, 60) < frequency(typical, 4, 40)
    assert frequency(typical, 5, 50) < frequency(typical, 4, 50)
    drifting = dataclasses.replace(typical, drift_per_c=-1e-3)
    assert frequency(drifting, 4, 50, drift_c=20) == pytest.approx(0.98 * frequency(typical, 4, 50))


def test_operating_point_takes_the_band_nearest_mid_code(typical):
    # two bands reach 4 GHz, at fine 40 and at fine 100, in either order of band
    codes = typical.tuning_codes
    near = 1 / (0.25e-9 + (codes - 40) * 0.4e-12)
    far = 1 / (0.25e-9 + (codes - 100) * 0.4e-12)
    for first, second, expected in ((near, far, 6), (far, near, 7)):
        tuning = np.tile(first, (16, 1)) * 2
        tuning[6], tuning[7] = first, second
        band, fine = operating_point(dataclasses.replace(typical, tuning_hz=tuning), 16)
        assert band == expected
        assert fine == pytest.approx(40, abs=1e-6)


def test_garbled_parameters_fail(typical):
    with pytest.raises(ValueError):
        dataclasses.replace(typical, tuning_hz=typical.tuning_hz[:15])
    with pytest.raises(ValueError):
        dataclasses.replace(typical, up_shift=-typical.up_shift)
    with pytest.raises(ValueError):
        dataclasses.replace(typical, kick_s=math.nan)
    with pytest.raises(ValueError):
        frequency(typical, 4, 129)


def test_garbled_pulse_tables_fail(typical):
    with pytest.raises(ValueError):
        dataclasses.replace(typical, up_widths_s=[50 * PS, 25 * PS], up_scale=[1.0, 0.9])
    with pytest.raises(ValueError):
        dataclasses.replace(typical, up_widths_s=[25 * PS, 50 * PS], up_scale=[1.0])
    with pytest.raises(ValueError):
        dataclasses.replace(typical, dn_widths_s=[25 * PS], dn_scale=[-0.9])
    with pytest.raises(ValueError):
        dataclasses.replace(typical, dn_widths_s=[25 * PS], dn_scale=[math.nan])


def test_pulse_gain_from_the_tables(typical):
    params = dataclasses.replace(typical, up_widths_s=[6 * PS, 50 * PS, 100 * PS], up_scale=[1.1, 0.8, 0.9],
                                 dn_widths_s=[6 * PS], dn_scale=[1.3])
    up, down = typical.up_shift[4], typical.dn_shift[4]
    assert model.pulse_gain(params, 4, 2 * PS, True) == pytest.approx(1.1 * up)
    assert model.pulse_gain(params, 4, 28 * PS, True) == pytest.approx(0.95 * up)
    assert model.pulse_gain(params, 4, 75 * PS, True) == pytest.approx(0.85 * up)
    assert model.pulse_gain(params, 4, 300 * PS, True) == pytest.approx(0.9 * up)
    assert model.pulse_gain(params, 4, 80 * PS, False) == pytest.approx(1.3 * down)
    assert model.pulse_advance(params, 4, 50 * PS, True) == pytest.approx(0.8 * up * 50 * PS)
    assert model.pulse_gain(typical, 4, 50 * PS, True) == up


def test_interpolator_matches_np_interp_to_the_last_bit():
    codes = [0.0, 40.0, 128.0]
    periods = [2.1e-10, 2.4e-10, 3.3e-10]
    value_at = model.interpolator(codes, periods)
    assert value_at(20.0) == pytest.approx(2.25e-10, rel=1e-12)
    assert value_at(84.0) == pytest.approx(2.85e-10, rel=1e-12)
    assert value_at(-5.0) == periods[0] and value_at(140.0) == periods[-1] and value_at(40.0) == periods[1]
    points = np.concatenate([np.random.default_rng(2).uniform(-1, 129, 500), codes, np.arange(0, 128, 1 / 3)])
    assert all(value_at(float(point)) == np.interp(point, codes, periods) for point in points)


def test_plant_refuses_a_fine_code_outside_the_table(typical):
    plant = Plant(typical, 16, noise=False)
    assert plant.frequency(4, 64.0) == pytest.approx(frequency(typical, 4, 64.0), rel=1e-15)
    with pytest.raises(ValueError):
        plant.frequency(4, 129.0)
    with pytest.raises(ValueError):
        plant.frequency(16, 64.0)


def test_first_cycles_follow_the_pulse_tables(typical):
    params = dataclasses.replace(typical, up_widths_s=[10 * PS, 100 * PS], up_scale=[1.0, 0.5],
                                 dn_widths_s=[10 * PS], dn_scale=[2.0])
    late = simulate(params, 16, 2, start_error_s=100 * PS, noise=False)
    assert late.errors_s[1] == pytest.approx((100 - 6.8 - 0.35) * PS, abs=0.6 * PS)
    early = simulate(params, 16, 2, start_error_s=-100 * PS, noise=False)
    assert early.errors_s[1] == pytest.approx((-100 + 21 - 0.35) * PS, abs=0.6 * PS)


def test_settling_slows_the_ring_from_its_start_time(typical):
    # 0.1% slower from 20 ns after the cold start, nothing before 10 ns
    params = dataclasses.replace(typical, settling_s=[10e-9, 20e-9], settling=[0.0, -1e-3])
    plain = simulate(typical, 16, 3, start_error_s=50 * PS, noise=False)
    before = simulate(params, 16, 3, start_error_s=50 * PS, noise=False, start_s=5e-9)
    between = simulate(params, 16, 3, start_error_s=50 * PS, noise=False, start_s=11e-9)
    late = simulate(params, 16, 3, start_error_s=50 * PS, noise=False, start_s=40e-9)
    unset = simulate(params, 16, 3, start_error_s=50 * PS, noise=False)
    assert before.errors_s[1] == pytest.approx(plain.errors_s[1], abs=1e-18)
    assert between.errors_s[1] - plain.errors_s[1] == pytest.approx(0.1e-3 * 4e-9, rel=0.01)
    assert late.errors_s[1] - plain.errors_s[1] == pytest.approx(1e-3 * 4e-9, rel=0.01)
    assert np.array_equal(unset.errors_s, plain.errors_s)
    with pytest.raises(ValueError):
        dataclasses.replace(typical, settling_s=[20e-9, 10e-9], settling=[0.0, -1e-3])
    with pytest.raises(ValueError):
        dataclasses.replace(typical, settling_s=[10e-9], settling=[0.0, -1e-3])


def test_bandwidth_takes_the_small_pulse_gain(typical):
    doubled = dataclasses.replace(typical, up_widths_s=[5 * PS, 50 * PS], up_scale=[2.0, 1.0],
                                  dn_widths_s=[5 * PS, 50 * PS], dn_scale=[2.0, 1.0])
    assert bandwidth_mhz(doubled, 16) == pytest.approx(bandwidth_mhz(
        dataclasses.replace(typical, up_shift=2 * typical.up_shift, dn_shift=2 * typical.dn_shift), 16))


# noise generators

def test_ring_white_level_and_slope(typical):
    level = model.ring_white_level(typical, CARRIER)
    frequency_noise = WhiteNoise(math.sqrt(level * REFERENCE_RATE / 2), 5).take(1 << 19)
    frequencies, noise = phase_noise_dbc(np.cumsum(frequency_noise) / REFERENCE_RATE, REFERENCE_RATE)
    at_offset = noise + 20 * np.log10(frequencies / 1e6)
    assert band_mean(frequencies, at_offset, 0.5e6, 2e6) == pytest.approx(typical.white_dbc_hz, abs=1)
    assert band_slope(frequencies, noise, 1e5, 1e7) == pytest.approx(-20, abs=1)


def test_ring_flicker_level_and_slope(typical):
    level = model.ring_white_level(typical, CARRIER) * typical.flicker_corner_hz
    frequency_noise = PinkNoise(level, 6).take(1 << 20)
    frequencies, noise = phase_noise_dbc(np.cumsum(frequency_noise) / REFERENCE_RATE, REFERENCE_RATE)
    expected = typical.white_dbc_hz + 30 * np.log10(typical.flicker_corner_hz / frequencies)
    for low in (1e4, 1e5, 1e6):
        assert band_mean(frequencies, noise - expected, low, 3 * low) == pytest.approx(0, abs=1)
    assert band_slope(frequencies, noise, 1e4, 3e6) == pytest.approx(-30, abs=1)


def test_flicker_one_sample_at_a_time():
    # the plant draws one sample a call, so the rows must carry over from block to block
    stream = PinkNoise(1.0, 7)
    stream.block = 256
    samples = np.array([stream.sample() for _ in range(1 << 18)])
    frequencies, psd = spectrum(samples, REFERENCE_RATE)
    level = 10 * np.log10(psd[1:] * frequencies[1:])
    assert band_mean(frequencies[1:], level, 1e4, 1e5) == pytest.approx(0, abs=1)


def test_detector_noise_level_and_slope():
    rms = 0.5 * PS
    samples = WhiteNoise(rms, 8).take(1 << 18)
    frequencies, psd = spectrum(samples, REFERENCE_RATE)
    level = 10 * np.log10(psd[1:])
    expected = 10 * np.log10(2 * rms ** 2 / REFERENCE_RATE)
    assert band_mean(frequencies[1:], level, 1e5, 1e8) == pytest.approx(expected, abs=1)
    assert band_slope(frequencies[1:], level, 1e5, 1e8) == pytest.approx(0, abs=1)


def test_sigma_delta_quantisation_level_and_slope():
    # a fraction that changes at random keeps the residue busy, so its error is white
    generator = np.random.default_rng(4)
    accumulators = 50 * 1024 + generator.integers(0, 1024, 1 << 17)
    codes = model.sigma_delta_codes(accumulators)
    lsb, sd_rate = 0.0017, 1e9
    frequency_error = lsb * (codes - accumulators / 1024)
    time_error = np.cumsum(frequency_error) / sd_rate
    ramp = np.arange(time_error.size)
    time_error -= np.polyval(np.polyfit(ramp, time_error, 1), ramp)
    expected_rms = lsb / sd_rate / math.sqrt(12)
    assert 20 * math.log10(np.std(time_error) / expected_rms) == pytest.approx(0, abs=1)

    frequencies, psd = spectrum(frequency_error, sd_rate)
    level = 10 * np.log10(psd[1:])
    shaping = 4 * np.sin(math.pi * frequencies[1:] / sd_rate) ** 2
    shaped = 10 * np.log10(2 / sd_rate * lsb ** 2 / 12 * shaping)
    assert band_mean(frequencies[1:], level - shaped, 1e6, 1e8) == pytest.approx(0, abs=1)
    assert band_slope(frequencies[1:], level, 1e6, 3e7) == pytest.approx(20, abs=1)


def test_sigma_delta_mean_carries_the_dither():
    codes = model.sigma_delta_codes(np.full(1 << 14, 50 * 1024 + 256))
    assert set(codes) == {50, 51}
    assert np.mean(codes) == pytest.approx(50.25 + 0.5 / 1024, abs=2e-4)



def test_loop_fine_code_carries_the_sigma_delta_mean(typical):
    # the loop steps the sigma-delta inline, so its codes must keep the fraction and the dither
    decisions = np.tile([1, 0], 2000)
    run = model.simulate(typical, 16, decisions.size, start_error_s=0.0, noise=False, preset=64.3,
                         band=8, decisions=decisions)
    assert np.mean(run.acc_mean[100:]) == pytest.approx(64.3, abs=2e-3)
    assert np.mean(run.fine[100:]) == pytest.approx(np.mean(run.acc_mean[100:]) + 0.5 / 1024, abs=1e-4)
    assert np.array_equal(run.fine * 16, np.round(run.fine * 16)) and set(np.floor(run.fine[100:])) == {64.0}

def test_sigma_delta_rejects_zero_seed():
    with pytest.raises(ValueError):
        SigmaDelta(0)


# plant

def run_plant(params, cycles, fine, weight=4, noise=False):
    plant = Plant(params, 16, seed=2, noise=noise)
    errors, early, events = [], [], []
    for _ in range(cycles):
        interval = plant.run(params.reference_period_s, 4, fine, weight, True, True, True)
        errors += interval.phase_error_s
        early += [value for _, value in interval.early]
        events.append(interval)
    return np.array(errors), early, events


def test_plant_follows_the_phase_recursion(typical):
    # at a fixed fine code each error follows from the last by the period error, the pulse and the kick
    params = dataclasses.replace(typical, kick_s=2 * PS)
    fine = 50.0
    errors, early, _ = run_plant(params, 40, fine)
    drift = 16 / frequency(params, 4, fine) - params.reference_period_s
    assert drift < 0
    for previous, following in zip(errors[1:-1], errors[2:]):
        shift = params.up_shift[4] if previous > 0 else params.dn_shift[4]
        assert following == pytest.approx(previous + drift - shift * abs(previous) - params.kick_s, abs=1e-15)
    assert early == [int(error < 0) for error in errors]


def test_plant_edges_and_counts(typical):
    plant = Plant(typical, 16, noise=False)
    fine = 50.43
    for _ in range(3):
        events = plant.run(4e-9, 4, fine, 4, False, True, True)
    assert len(events.sd_rise) == 4
    assert len(events.fb_rise) == 1 and len(events.fb_fall) == 1
    assert events.fb_fall[0] - events.fb_rise[0] == pytest.approx(2e-9, rel=1e-6)
    assert events.early == [] and events.phase_error_s == []


def test_plant_ring_off_counter_held_and_restart(typical):
    params = dataclasses.replace(typical, restart_s=10e-9)
    plant = Plant(params, 16, noise=False)
    events = plant.run(4e-9, 4, 50, 4, False, False, True)
    assert events.sd_rise == [] and events.fb_rise == []
    for _ in range(2):
        events = plant.run(4e-9, 4, 50, 4, False, True, True)
        assert events.sd_rise == []
    events = plant.run(4e-9, 4, 50, 4, False, True, True)
    first_edge = 4e-9 + params.restart_s + 4 / frequency(params, 4, 50)
    assert events.sd_rise[0] == pytest.approx(first_edge, abs=1e-15)

    held = Plant(typical, 16, noise=False)
    for _ in range(5):
        events = held.run(4e-9, 4, 50, 4, False, True, False)
        assert events.fb_rise == [] and len(events.sd_rise) == 4


def test_plant_noise_is_seeded(typical):
    first, _, _ = run_plant(typical, 30, 50.43, noise=True)
    second, _, _ = run_plant(typical, 30, 50.43, noise=True)
    quiet, _, _ = run_plant(typical, 30, 50.43, noise=False)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, quiet)


def test_plant_and_loop_model_agree(typical):
    # a plain accumulator beside the plant, with the latency and gear 1/64, against simulate
    band, preset = operating_point(typical, 16)
    plant = Plant(typical, 16, noise=False)
    plant.run(4.1e-9, band, preset, 4, False, True, False)
    plant.run(3.9e-9, band, preset, 4, False, True, True)
    fine, pending, errors = preset, [], []
    while len(errors) < 60:
        events = plant.run(4e-9, band, fine, 4, True, True, True)
        pending += [(time + typical.latency_cycles * 4e-9, value) for time, value in events.early]
        while pending and pending[0][0] <= plant.time:
            fine += (1 if pending.pop(0)[1] else -1) / 64
        errors += events.phase_error_s
    assert errors[0] == pytest.approx(100 * PS, abs=0.1 * PS)
    loop = simulate(dataclasses.replace(typical, tracking_gear=3), 16, 60, start_error_s=100 * PS, noise=False)
    assert model_error_pct(errors, loop.errors_s, 100 * PS) < 4


# loop model

def test_first_cycles_by_sign(typical):
    params = dataclasses.replace(typical, kick_s=5 * PS)
    late = simulate(params, 16, 3, start_error_s=100 * PS, noise=False)
    assert late.errors_s[1] == pytest.approx((100 - 13.6 - 5) * PS, abs=0.6 * PS)
    early = simulate(params, 16, 3, start_error_s=-100 * PS, noise=False)
    assert early.errors_s[1] == pytest.approx((-100 + 10.5 - 5) * PS, abs=0.6 * PS)


def test_latency_and_direction_of_the_integral_path(typical):
    run = simulate(typical, 16, 4, start_error_s=100 * PS, gear=0, noise=False)
    assert run.codes[1] == run.codes[0]
    assert run.codes[2] == pytest.approx(run.codes[0] - 1)
    quick = simulate(dataclasses.replace(typical, latency_cycles=0.5), 16, 4,
                     start_error_s=-100 * PS, gear=0, noise=False)
    assert quick.codes[1] == pytest.approx(quick.codes[0] + 1)


def test_gear_steps_after_eight_toggles_or_two(typical):
    normal = simulate(typical, 16, 1000, start_error_s=100 * PS, gear=0, noise=False)
    relock = simulate(typical, 16, 1000, start_error_s=100 * PS, gear=0, noise=False, relock=True)
    assert normal.gear[-1] == 5 and relock.gear[-1] == 5
    toggles = np.flatnonzero(np.diff(relock.early.astype(int)))
    assert relock.gear[toggles[1] + 3] >= 1
    assert normal.gear[toggles[1] + 3] == 0
    held = simulate(dataclasses.replace(typical, tracking_gear=3), 16, 400, start_error_s=100 * PS, gear=0,
                    noise=False)
    assert held.gear[-1] == 3 and held.gear.max() == 3


def test_integral_gears_as_the_logic():
    # alternating decisions step the gear every 8 changes, or every 2 with the relock rule
    normal = model.Integral(64.0, 0, 8)
    gears = []
    for index in range(60):
        gears.append(normal.gear)
        normal.decide(index % 2 == 0)
    assert gears == [min(max(index - 1, 0) // 8, 5) for index in range(60)]
    quick = model.Integral(64.0, 3, 2)
    gears = []
    for index in range(10):
        gears.append(quick.gear)
        quick.decide(index % 2 == 0)
    assert gears == [3, 3, 3, 4, 4, 5, 5, 5, 5, 5]

    # at the tracking gear the 32nd equal decision raises the gear to 1/256, and 8 changes lower it
    tracking = model.Integral(64.0, 5, 8)
    gears = []
    for index in range(60):
        tracking.decide(index < 40 or index % 2 == 0)
        gears.append(tracking.gear)
    assert gears[30] == 5 and gears[31] == 4 and gears[39] == 4
    assert gears[47] == 4 and gears[48] == 5

    # with the tracking gear at 4 the raise goes to 1/64
    four = model.Integral(64.0, 4, 8, tracking_gear=4)
    for _ in range(32):
        four.decide(False)
    assert four.gear == 3


def test_loop_locks_from_a_step(typical):
    run = simulate(typical, 16, 300, noise=False)
    assert np.max(np.abs(run.errors_s[-20:])) < 25 * PS
    assert abs(run.codes[-1] - 50.43) < 1


def test_loop_locks_at_every_divide(typical):
    for divide in (12, 14, 18, 20):
        run = simulate(typical, divide, 400, noise=False)
        assert np.max(np.abs(run.errors_s[-20:])) < 25 * PS, divide


# figures

def test_integrated_jitter_of_white_error_and_tone():
    generator = np.random.default_rng(9)
    white = 2 * PS * generator.standard_normal(1 << 17)
    expected = 2 * math.sqrt((1e8 - 1e4) / (REFERENCE_RATE / 2))
    assert integrated_jitter_ps(white, REFERENCE_RATE) == pytest.approx(expected, rel=0.03)

    time = np.arange(1 << 17) / REFERENCE_RATE
    tone = 3 * PS * np.sin(2 * math.pi * 1.1e6 * time)
    assert integrated_jitter_ps(tone, REFERENCE_RATE) == pytest.approx(3 / math.sqrt(2), rel=0.03)
    below = 3 * PS * np.sin(2 * math.pi * 1e3 * time)
    assert integrated_jitter_ps(below, REFERENCE_RATE) < 0.1


def test_jitter_needs_noise_and_enough_cycles(typical):
    with pytest.raises(ValueError):
        jitter_ps(simulate(typical, 16, 3000, noise=False), settle=0)
    with pytest.raises(ValueError):
        integrated_jitter_ps(np.zeros(1000), REFERENCE_RATE)
    with pytest.raises(ValueError):
        integrated_jitter_ps(np.full(1 << 16, np.nan), REFERENCE_RATE)


def synthetic_run(kick_s=0.0, pulses=None, pattern=None, cycles=10):
    return model.Run(errors_s=np.zeros(cycles), codes=np.zeros(cycles), fine=np.zeros(cycles),
                     early=np.zeros(cycles, dtype=bool), gear=np.zeros(cycles, dtype=int),
                     pulse_s=np.zeros(cycles) if pulses is None else pulses,
                     pattern=np.zeros(cycles, dtype=complex) if pattern is None else pattern,
                     band=4, weight=4, divide=16, lsb=0.0017, kick_s=kick_s,
                     reference_period_s=4e-9, noise=frozenset())


def test_spur_of_the_kick_alone():
    spur = spur_dbc(synthetic_run(kick_s=0.35 * PS), settle=0)
    assert spur["kick"] == pytest.approx(20 * math.log10(4e9 * 0.35 * PS), abs=0.01)
    assert spur["total"] == pytest.approx(spur["kick"], abs=0.01)
    assert spur["sigma_delta"] == -math.inf


def test_spur_of_a_quarter_fraction():
    # code 1 in the first clk_sd period of four, at N = 16 and a 0.41% LSB, as the design review works it
    lsb = 0.0041
    segments = [(0, 4, 1), (4, 8, 0), (8, 12, 0), (12, 16, 0)]
    coefficient = model.fine_pattern(segments, 0.25, lsb, 16, 0)
    spur = spur_dbc(synthetic_run(pattern=np.full(10, coefficient)), settle=0)
    assert spur["sigma_delta"] == pytest.approx(-36.6, abs=0.1)


def test_spur_adds_kick_and_pulses_by_sign():
    pulses = np.full(10, -0.35 * PS)
    spur = spur_dbc(synthetic_run(kick_s=0.35 * PS, pulses=pulses), settle=0)
    assert spur["total"] == -math.inf


def test_bandwidth_by_hand(typical):
    # g z^-1 / (1 - (1 - g) z^-1) falls 3 dB where cos(wT) = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g))
    def by_hand(gain):
        cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
        return math.acos(cosine) * REFERENCE_RATE / (2 * math.pi) / 1e6

    symmetric = dataclasses.replace(typical, dn_shift=-typical.up_shift)
    assert bandwidth_mhz(symmetric, 16, weight=4) == pytest.approx(by_hand(0.136), abs=0.01)
    assert by_hand(0.136) == pytest.approx(5.83, abs=0.01)
    assert bandwidth_mhz(typical, 16, weight=4) == pytest.approx(by_hand((0.136 + 0.105) / 2), abs=0.01)
    assert bandwidth_mhz(typical, 16, weight=4, error_rms_s=1.0) == pytest.approx(
        bandwidth_mhz(typical, 16, weight=4), abs=0.01)
    assert bandwidth_mhz(typical, 16, weight=4, error_rms_s=2 * PS) > bandwidth_mhz(typical, 16, weight=4)


def test_model_error_catches_a_gain_error():
    cycles = np.arange(60)
    transistor = 100 * PS * 0.94 ** cycles
    model_run = 100 * PS * 0.90 ** cycles
    largest = np.max(np.abs(model_run[:40] - transistor[:40])) / (100 * PS)
    assert largest < 0.20
    rate_difference = (math.log(0.90) - math.log(0.94)) / math.log(0.94)
    assert model_error_pct(model_run, transistor, 100 * PS) == pytest.approx(100 * rate_difference, rel=1e-6)
    assert model_error_pct(model_run, transistor, 100 * PS) > 20
    assert model_error_pct(transistor, model_run, 100 * PS) > 20


def test_model_error_of_an_offset():
    cycles = np.arange(60)
    transistor = 100 * PS * 0.9 ** cycles
    shifted = transistor.copy()
    shifted[30] += 12 * PS
    assert model_error_pct(shifted, transistor, 100 * PS) == pytest.approx(12, rel=1e-6)
    assert model_error_pct(transistor, shifted, 100 * PS) == pytest.approx(12, rel=1e-6)
    assert model_error_pct(transistor, transistor, 100 * PS) == 0


def test_model_error_fails_on_bad_records():
    good = 100 * PS * 0.9 ** np.arange(60)
    with pytest.raises(ValueError):
        model_error_pct(good[:30], good, 100 * PS)
    broken = good.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        model_error_pct(broken, good, 100 * PS)
    with pytest.raises(ValueError):
        model_error_pct(good, -good, 100 * PS)
    with pytest.raises(ValueError):
        model_error_pct(good, good, 0.0)


# block runs for the model

def test_drift_reuses_the_operating_points_run(monkeypatch, tmp_path):
    # 4.000 and 3.990 GHz at the corner, 0.2% lower 20 C hotter, so the drift is -100 ppm/C
    from moltick import osc
    calls = []

    def measure(env, timer, snapshot, guess, points, tag, precise=False, step=None, temperature=None,
                first_settle=None):
        calls.append((tag, temperature, snapshot))
        return [4.000e9 * 0.998, 3.990e9 * 0.998][:len(points)]

    def settle(*args, **kwargs):
        raise AssertionError("the operating point's settled state must be reused")

    monkeypatch.setattr(osc, "measure_points", measure)
    monkeypatch.setattr(osc, "settle", settle)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    env = {"folder": tmp_path, "osc_settled": ({"r1": 0.1}, 4e9),
           "osc_precise": (4, 64, 65, 4.000e9, 3.990e9, "guess")}
    drift = osc.model_drift(env, 4, 64.5)
    assert drift == pytest.approx(-0.002 / 20, rel=1e-9)
    assert calls == [("drift_other", 45.0, {"r1": 0.1})]

    # another code needs its own runs
    calls.clear()
    with pytest.raises(AssertionError):
        osc.model_drift(env, 4, 70.5)
    assert calls == []


def test_tuning_reuses_the_operating_points_settled_state(monkeypatch, tmp_path):
    from moltick import osc
    seen = []

    def sweep(env, timer, snapshot, guess, codes):
        seen.append((snapshot, guess(*osc.START), codes))
        return np.ones((16, len(codes)))

    def settle(*args, **kwargs):
        raise AssertionError("the operating point's settled state must be reused")

    monkeypatch.setattr(osc, "sweep", sweep)
    monkeypatch.setattr(osc, "settle", settle)
    table = osc.model_tuning({"folder": tmp_path, "osc_settled": ({"r1": 0.1}, 4e9)}, codes=(0, 128))
    assert seen == [({"r1": 0.1}, pytest.approx(0.25e-9), (0, 128))]
    assert table["tuning_codes"].tolist() == [0.0, 128.0]
    with pytest.raises(AssertionError):
        osc.model_tuning({"folder": tmp_path}, codes=(0, 128))


def test_first_reference_edge_of_the_loop_record(tmp_path):
    from moltick import model_bench
    path = tmp_path / "loop_cycles.csv"
    path.write_text("cycle,reference_s,phase_error_ps,code\n0,8.544400e-09,100.6639,78.50098\n"
                    "1,1.254440e-08,85.8026,78.50098\n")
    assert model_bench.first_reference_edge(path) == pytest.approx(8.5444e-9)
    path.write_text("cycle,reference_s,phase_error_ps,code\n0,nan,100.6639,78.50098\n")
    with pytest.raises(ValueError):
        model_bench.first_reference_edge(path)
    path.write_text("cycle,phase_error_ps,code\n0,100.6639,78.50098\n")
    with pytest.raises(ValueError):
        model_bench.first_reference_edge(path)


# closed-loop transfer, tones and runs

def second_order_loop(proportional, integral, cycles=200_000, seed=3):
    """A linear type-II loop driven by white ring steps, as a Run, and its H(z) = G / (z - 1 + G)
    with G = proportional + integral / (z - 1)."""
    generator = np.random.default_rng(seed)
    ring = 1 * PS * generator.standard_normal(cycles)
    detector = 0.5 * PS * generator.standard_normal(cycles)
    errors = np.empty(cycles)
    error = accumulated = 0.0
    for k in range(cycles):
        errors[k] = error
        seen = error + detector[k]
        correction = proportional * seen + accumulated
        accumulated += integral * seen
        error += ring[k] - correction
    run = synthetic_run(cycles=cycles)
    return dataclasses.replace(run, errors_s=errors, ring_s=ring, noise=frozenset({"white"}))


def second_order_response(proportional, integral):
    frequencies = np.linspace(1e3, REFERENCE_RATE / 2, 400_001)
    z = np.exp(2j * math.pi * frequencies / REFERENCE_RATE)
    gain = proportional + integral / (z - 1)
    response = np.abs(gain / (z - 1 + gain))
    corner = frequencies[np.flatnonzero(response < 1 / math.sqrt(2))[0]]
    return corner, 20 * math.log10(response.max()), frequencies[np.argmax(response)]


@pytest.mark.parametrize("proportional, integral", [(0.12, 0.01), (0.2, 0.002), (0.06, 0.004)])
def test_closed_loop_transfer_of_a_second_order_loop(proportional, integral):
    corner, peaking, peak = second_order_response(proportional, integral)
    run = second_order_loop(proportional, integral)
    measured_corner, measured_peaking, measured_peak = model.loop_response(*model.closed_loop_transfer(run))
    assert measured_corner == pytest.approx(corner, rel=0.05)
    assert measured_peaking == pytest.approx(peaking, abs=0.3)
    assert measured_peak == pytest.approx(peak, abs=0.6e6)


def test_second_order_answers_by_hand():
    # a proportional path alone is g z^-1 / (1 - (1 - g) z^-1), flat to its -3 dB point with no peak
    corner, peaking, _ = second_order_response(0.136, 0.0)
    assert corner / 1e6 == pytest.approx(5.83, abs=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)
    assert second_order_response(0.12, 0.01)[1] > 2


def test_closed_loop_transfer_catches_a_factor_of_two_and_a_sign():
    run = second_order_loop(0.12, 0.01)
    corner, peaking, _ = model.loop_response(*model.closed_loop_transfer(run))
    frequencies, transfer = model.closed_loop_transfer(run)
    # taking the cross-spectrum itself for H finds no -3 dB point at all
    with pytest.raises(ValueError):
        model.loop_response(frequencies, 1 - transfer)
    doubled = dataclasses.replace(run, ring_s=2 * run.ring_s)
    assert model.loop_response(*model.closed_loop_transfer(doubled))[1] != pytest.approx(peaking, abs=1)
    faster = second_order_loop(0.24, 0.01)
    assert model.loop_response(*model.closed_loop_transfer(faster))[0] > 1.5 * corner


def test_closed_loop_transfer_of_the_model_loop(typical):
    # the model's own loop at gear 1/64 peaks as the design review found it, and less at 1/1024
    fast = simulate(dataclasses.replace(typical, tracking_gear=3), 16, 60_000, start_error_s=0.0, seed=2)
    slow = simulate(typical, 16, 60_000, start_error_s=0.0, seed=2)
    _, fast_peaking, _ = model.loop_response(*model.closed_loop_transfer(fast))
    corner, slow_peaking, _ = model.loop_response(*model.closed_loop_transfer(slow))
    assert fast_peaking > 8 and slow_peaking < 4
    assert 3e6 < corner < 10e6


def test_closed_loop_transfer_fails_on_bad_input(typical):
    run = second_order_loop(0.12, 0.01, cycles=20_000)
    with pytest.raises(ValueError):
        model.closed_loop_transfer(dataclasses.replace(run, ring_s=np.zeros(0)))
    with pytest.raises(ValueError):
        model.closed_loop_transfer(dataclasses.replace(run, noise=frozenset()))
    with pytest.raises(ValueError):
        model.closed_loop_transfer(run, settle=19_000)
    garbled = run.errors_s.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        model.closed_loop_transfer(dataclasses.replace(run, errors_s=garbled))
    with pytest.raises(ValueError):
        model.closed_loop_transfer(dataclasses.replace(run, ring_s=np.zeros(run.errors_s.size)))
    frequencies = np.linspace(1e5, 1e8, 100)
    with pytest.raises(ValueError):
        model.loop_response(frequencies, np.ones(100))
    with pytest.raises(ValueError):
        model.loop_response(frequencies[::-1], np.linspace(1, 0, 100))
    with pytest.raises(ValueError):
        model.loop_response(frequencies, np.linspace(1, 0, 99))


def test_largest_tone_level_and_offset():
    time = np.arange(4000) * 4e-9
    # 1 ps peak at 4 GHz is 2 pi 4e9 1e-12 = 0.0251 rad, sidebands at -38.0 dBc
    for offset in (8.3e6, 10e6, 47.1e6):
        tone = 1 * PS * np.sin(2 * math.pi * offset * time + 0.3)
        level, found = model.largest_tone(tone, 4e-9, 4e9)
        assert level == pytest.approx(20 * math.log10(math.pi * 4e9 * 1e-12), abs=0.05)
        assert level == pytest.approx(-38.06, abs=0.05)
        assert found == pytest.approx(offset, abs=70e3)
    small = 0.5 * PS * np.sin(2 * math.pi * 9e6 * time)
    large = 1.5 * PS * np.sin(2 * math.pi * 21e6 * time)
    for first, second in ((small, large), (large, small)):
        level, found = model.largest_tone(first + second + 3 * PS * time / time[-1], 4e-9, 4e9)
        assert found == pytest.approx(21e6, abs=70e3)
        assert level == pytest.approx(20 * math.log10(math.pi * 4e9 * 1.5e-12), abs=0.05)
    assert model.largest_tone(np.zeros(4000), 4e-9, 4e9)[0] == -math.inf
    with pytest.raises(ValueError):
        model.largest_tone(np.zeros(100), 4e-9, 4e9)
    with pytest.raises(ValueError):
        model.largest_tone(np.full(4000, np.nan), 4e-9, 4e9)


def test_longest_equal_run():
    early = [1, 1, 0, 0, 0, 1, 0, 0, 0, 0, 1]
    assert model.longest_equal_run(early) == 4
    assert model.longest_equal_run(early[::-1]) == 4
    gears = [5, 5, 5, 5, 5, 5, 4, 4, 5, 5, 5]
    assert model.longest_equal_run(early, gears, 5) == 3
    assert model.longest_equal_run(early, gears, 4) == 2
    with pytest.raises(ValueError):
        model.longest_equal_run([])


def test_bias_error_decays_from_the_start_and_the_wake(typical):
    params = dataclasses.replace(typical, start_offset=0.01, wake_step=-0.004, bias_tau_s=40e-9)
    plant = Plant(params, 16, noise=False)
    plant.run(4e-9, 4, 50, 4, False, False, False)
    assert plant.bias_error(plant.time) == 0.0
    plant.run(4e-9, 4, 50, 4, False, True, False)
    assert plant.bias_error(4e-9) == pytest.approx(0.01)
    assert plant.bias_error(44e-9) == pytest.approx(0.01 / math.e)

    # the ring runs fast by the offset at the middle of each interval
    for _ in range(10):
        plant.run(4e-9, 4, 50, 4, False, True, False)
    events = plant.run(4e-9, 4, 50, 4, False, True, False)
    expected = 4 / (frequency(params, 4, 50) * (1 + 0.01 * math.exp(-(46e-9 - 4e-9) / 40e-9)))
    assert np.diff(events.sd_rise) == pytest.approx([expected] * 3, rel=1e-9)

    # a wake replaces what is left with its own step
    plant.run(4e-9, 4, 50, 4, False, False, False)
    plant.run(4e-9, 4, 50, 4, False, True, False)
    assert plant.bias_error(plant.time - 4e-9) == pytest.approx(-0.004)
    slow = Plant(dataclasses.replace(params, start_offset=-0.01), 16, noise=False)
    slow.run(4e-9, 4, 50, 4, False, True, False)
    assert slow.bias_error(0.0) == pytest.approx(-0.01)

    for name, value in (("bias_tau_s", 0.0), ("bias_tau_s", -1.0), ("start_offset", math.nan),
                        ("wake_step", 0.7), ("tracking_gear", 6), ("tracking_gear", 0)):
        with pytest.raises(ValueError):
            dataclasses.replace(typical, **{name: value})


def test_plant_steps_at_each_clk_sd_edge(typical):
    # stopping at every clk_sd edge gives the same edges as one run when the code holds
    whole = Plant(typical, 16, noise=False)
    whole.run(4e-9, 4, 50, 4, False, True, True)
    expected = whole.run(8e-9, 4, 50, 4, False, True, True)
    stepped = Plant(typical, 16, noise=False)
    stepped.run(4e-9, 4, 50, 4, False, True, True)
    rises, falls = [], []
    while stepped.time < 12e-9 - 1e-15:
        events = stepped.run(12e-9 - stepped.time, 4, 50, 4, False, True, True, stop_at_sd=True)
        assert len(events.sd_rise) <= 1
        rises += events.sd_rise
        falls += events.fb_fall
    assert rises == pytest.approx(expected.sd_rise, abs=1e-16)
    assert falls == pytest.approx(expected.fb_fall, abs=1e-16)

    # a code that changes at an edge moves only the edges after it
    changed = Plant(typical, 16, noise=False)
    changed.run(4e-9, 4, 50, 4, False, True, True)
    first = changed.run(8e-9, 4, 50, 4, False, True, True, stop_at_sd=True)
    later = changed.run(12e-9 - changed.time, 4, 60, 4, False, True, True, stop_at_sd=True)
    assert first.sd_rise[0] == pytest.approx(expected.sd_rise[0], abs=1e-16)
    assert later.sd_rise[0] - first.sd_rise[0] == pytest.approx(4 / frequency(typical, 4, 60), rel=1e-9)


# model bench: detector by N, latency and worst figures

def detector(shift, kick, widths, scales):
    return {"up_shift": np.full(8, shift), "dn_shift": np.full(8, -shift), "kick_s": kick,
            "reset_pulse_s": 36 * PS, "dead_zone_s": 0.0, "up_widths_s": np.array(widths),
            "up_scale": np.array(scales), "dn_widths_s": np.array([5 * PS]), "dn_scale": np.array([1.4])}


def test_detector_interpolated_between_measured_divides():
    from moltick import model_bench
    low = detector(0.10, -0.2 * PS, [5 * PS, 50 * PS], [1.2, 1.0])
    high = detector(0.20, 0.4 * PS, [10 * PS, 100 * PS], [0.8, 1.0])
    middle = model_bench.interpolated(low, high, 0.5)
    assert middle["up_shift"][4] == pytest.approx(0.15)
    assert middle["dn_shift"][4] == pytest.approx(-0.15)
    assert middle["kick_s"] == pytest.approx(0.1 * PS)
    # widths of both tables, each held beyond its own ends
    assert list(middle["up_widths_s"]) == pytest.approx([5 * PS, 10 * PS, 50 * PS, 100 * PS])
    assert middle["up_scale"][0] == pytest.approx((1.2 + 0.8) / 2)
    assert middle["up_scale"][1] == pytest.approx((1.2 - 0.2 * 5 / 45 + 0.8) / 2)
    assert middle["up_scale"][3] == pytest.approx(1.0)
    quarter = model_bench.interpolated(low, high, 0.25)
    assert quarter["up_shift"][4] == pytest.approx(0.125)

    by_divide = model_bench.detector_by_divide({12: low, 16: high, 20: low})
    assert by_divide[12] is low and by_divide[16] is high
    assert by_divide[14]["up_shift"][4] == pytest.approx(0.15)
    assert by_divide[18]["kick_s"] == pytest.approx(0.1 * PS)
    reversed_order = model_bench.detector_by_divide({12: high, 16: low, 20: high})
    assert reversed_order[14]["kick_s"] == pytest.approx(0.1 * PS)
    with pytest.raises(ValueError):
        model_bench.detector_by_divide({12: low, 16: high})
    with pytest.raises(ValueError):
        model_bench.detector_by_divide({12: low, 14: low, 16: high, 20: low})


def probe_record(latency, cycles=600, seed=4, period=4e-9):
    """A logic probe whose accumulator follows each decision after latency cycles."""
    from moltick import harness, model_bench
    early = model_bench.probe_decisions(cycles, seed).astype(float)
    offsets = np.full(cycles, 50e-12)
    accumulator = 64 + harness._response(offsets, 2 * early - 1, period, latency) / 1024
    return {"probe": np.ones(cycles, dtype=bool), "early_offset_s": offsets, "early": early,
            "acc_mean": accumulator, "period_s": period}


def test_logic_latencies_by_n_in_order_and_broken_records_fail():
    from moltick import harness, model_bench
    latencies = [1.2, 0.9, 1.5, 0.7, 1.1]
    found = model_bench.logic_latencies([probe_record(latency) for latency in latencies])
    # the harness adds the two clk_sd edges of 4 ring cycles each
    for (divide, value), latency in zip(found.items(), latencies):
        assert value == pytest.approx(latency + 8 / divide, abs=0.011)
    assert list(found) == list(model_bench.DIVIDES)
    with pytest.raises(harness.HarnessError):
        model_bench.logic_latencies([probe_record(1.0)] * 4)
    with pytest.raises(harness.HarnessError):
        model_bench.logic_latencies([probe_record(1.0)] * 4 + [{"name": "probe", "error": "crash"}])


def test_held_weights_cover_the_neighbours(typical):
    from moltick import model_bench
    applied, holds = model_bench.held_weights(typical)
    assert applied == {12: 4, 14: 4, 16: 4, 18: 3, 20: 3}
    assert holds == {12: (4,), 16: (3, 4), 20: (3,)}


def test_worst_figures_in_either_order():
    from moltick import model_bench
    for tones in ([(-45.0, 10.0), (-38.0, 61.0)], [(-38.0, 61.0), (-45.0, 10.0)]):
        assert model_bench.worst_tone(tones) == (-38.0, 61.0)
    for errors in ([-0.05, 0.03], [0.03, -0.05]):
        assert model_bench.largest_error(errors) == -0.05
    for bandwidths in ([9.8, 3.5], [3.5, 9.8]):
        assert model_bench.worst_bandwidth(bandwidths) == 9.8
    for bandwidths in ([8.0, 3.2], [3.2, 8.0]):
        assert model_bench.worst_bandwidth(bandwidths) == 3.2


def test_model_latency_by_the_probe_fit(typical):
    from moltick import model_bench
    decisions = model_bench.probe_decisions(model_bench.PROBE_CYCLES, 1)
    runs = np.diff(np.flatnonzero(np.diff(decisions)))
    assert runs.min() >= 3 and runs.max() <= 12
    for divide, latency in ((16, 1.5), (16, 1.75), (12, 2.0), (20, 1.4)):
        params = dataclasses.replace(typical, latency_cycles=latency)
        assert model_bench.model_latency(params, divide) == pytest.approx(latency, abs=0.02)
    for divide, target in ((12, 2.11), (14, 1.78), (18, 1.45)):
        fitted, error = model_bench.fitted_latency(typical, divide, target)
        assert abs(error) < 0.05
        assert model_bench.model_latency(fitted, divide) == pytest.approx(target, abs=0.05)
    with pytest.raises(ValueError):
        model_bench.fitted_latency(typical, 16, -1.0)


def test_jitter_breakdown_takes_the_given_total_run():
    params = model.Parameters.typical()
    fresh = model.jitter_breakdown(params, 16, cycles=4000, settle=500, low_hz=1e6)
    total = simulate(params, 16, 4000, start_error_s=0.0, noise=True, seed=1)
    given = model.jitter_breakdown(params, 16, cycles=4000, settle=500, low_hz=1e6, total=total)
    assert {name: entry["ps"] for name, entry in given.items()} == {name: entry["ps"] for name, entry in fresh.items()}
    quiet = simulate(params, 16, 4000, start_error_s=0.0, noise=False, seed=1)
    for wrong in (quiet, simulate(params, 12, 4000, start_error_s=0.0, noise=True, seed=1),
                  simulate(params, 16, 3000, start_error_s=0.0, noise=True, seed=1)):
        with pytest.raises(ValueError):
            model.jitter_breakdown(params, 16, cycles=4000, settle=500, low_hz=1e6, total=wrong)


def test_jitter_breakdown_leaves_out_a_silent_source():
    params = model.Parameters.typical()
    assert params.detector_noise_s == 0
    quiet = model.jitter_breakdown(params, 16, cycles=4000, settle=500, low_hz=1e6)
    assert set(quiet) == {"total", "white", "flicker", "deterministic"}
    noisy = model.jitter_breakdown(dataclasses.replace(params, detector_noise_s=1e-12), 16, cycles=4000, settle=500,
                                   low_hz=1e6)
    assert "detector" in noisy and noisy["detector"]["ps"] > noisy["deterministic"]["ps"]
