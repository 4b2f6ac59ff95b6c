"""Measurements and case files of the logic harness, on synthetic records (no simulator)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moltick import harness, model  # noqa: E402
from moltick.harness import CaseError, HarnessError  # noqa: E402

PERIOD = 4e-9
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "logic"

MINIMAL = """
description = "minimal"
divide = 16
duration_us = 5

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
locked = true
"""


def cycle_times(count):
    return np.arange(count) * PERIOD


# settling of the phase error

def test_settle_time_of_a_decay():
    # 400 ps decaying by 0.8 a cycle is inside 25 ps from cycle 13 on (400 * 0.8**13 = 22 ps)
    errors = 400 * PS * 0.8 ** np.arange(100)
    seconds = harness.settle_time(cycle_times(100), errors, since=0.0)
    assert seconds == pytest.approx((13 + 19) * PERIOD)


def test_settle_time_boundary_inside():
    errors = np.full(40, 100 * PS)
    errors[10:30] = 25 * PS
    errors[15] = -25 * PS
    assert harness.settle_time(cycle_times(40), errors, 0.0) == pytest.approx(29 * PERIOD)


def test_settle_time_boundary_outside():
    errors = np.full(40, 100 * PS)
    errors[10:30] = 25 * PS
    errors[15] = -25.01 * PS
    assert harness.settle_time(cycle_times(40), errors, 0.0) == math.inf
    errors[15] = 25.01 * PS
    assert harness.settle_time(cycle_times(40), errors, 0.0) == math.inf


def test_settle_time_needs_twenty_cycles():
    errors = np.full(60, 100 * PS)
    errors[5:24] = 0.0
    assert harness.settle_time(cycle_times(60), errors, 0.0) == math.inf
    errors[24] = 0.0
    assert harness.settle_time(cycle_times(60), errors, 0.0) == pytest.approx(24 * PERIOD)


def test_settle_time_counts_from_since_and_breaks_on_missing_errors():
    errors = np.zeros(80)
    errors[50] = np.nan
    times = cycle_times(80)
    assert harness.settle_time(times, errors, since=10 * PERIOD) == pytest.approx(19 * PERIOD)
    assert harness.settle_time(times, errors, since=40 * PERIOD) == pytest.approx(30 * PERIOD)


@pytest.mark.parametrize("times, errors", [
    (np.arange(10) * PERIOD, np.zeros(9)),
    (np.array([0.0, 2 * PERIOD, PERIOD]), np.zeros(3)),
    (np.array([]), np.array([])),
    (np.array([0.0, np.nan]), np.zeros(2)),
])
def test_settle_time_rejects_garbled_records(times, errors):
    with pytest.raises(HarnessError):
        harness.settle_time(times, errors, 0.0)


# cold start, the later of the lock flag and the settled phase

def record_with(locked_from, settled_from, count=200):
    errors = np.full(count, 200 * PS)
    errors[settled_from:] = 3 * PS
    locked = np.zeros(count)
    locked[locked_from:] = 1
    return {"time_s": cycle_times(count), "phase_error_s": errors, "locked": locked}


def test_cold_start_takes_the_lock_flag_when_it_comes_last():
    record = record_with(locked_from=120, settled_from=50)
    assert harness.cold_start_seconds(record, 10 * PERIOD) == pytest.approx(110 * PERIOD)


def test_cold_start_takes_the_phase_when_it_settles_last():
    record = record_with(locked_from=50, settled_from=120)
    assert harness.cold_start_seconds(record, 10 * PERIOD) == pytest.approx((139 - 10) * PERIOD)


def test_cold_start_without_lock_is_infinite():
    record = record_with(locked_from=500, settled_from=20)
    assert harness.cold_start_seconds(record, 0.0) == math.inf


def test_lock_time_rejects_a_garbled_flag():
    with pytest.raises(HarnessError):
        harness.lock_time(cycle_times(3), [0, 0.5, 1], 0.0)


# latency of the integral path

def staircase(latency, gain=1 / 64, cycles=3000, seed=1, noise=0.0):
    """Period means of a fine code stepping by gain, latency cycles after each latched decision."""
    rng = np.random.default_rng(seed)
    early = np.zeros(cycles)
    index, value = 0, 0
    while index < cycles:
        run = rng.integers(3, 13)
        early[index:index + run] = value
        value, index = 1 - value, index + run
    offsets = rng.uniform(40e-12, 80e-12, cycles)

    # fine on a fine time grid, then averaged over each period
    grid = 64
    times = (np.arange(cycles * grid) + 0.5) * PERIOD / grid
    steps = np.arange(cycles) * PERIOD + offsets + latency * PERIOD
    signs = 2 * early - 1
    order = np.searchsorted(times, steps)
    change = np.zeros(times.size + 1)
    np.add.at(change, order, gain * signs)
    fine = 50 + np.cumsum(change)[:-1]
    means = fine.reshape(cycles, grid).mean(axis=1) + noise * rng.standard_normal(cycles)
    return offsets, early, means


@pytest.mark.parametrize("latency", [0.8, 1.6, 2.3])
def test_fit_latency_recovers_a_known_delay(latency):
    offsets, early, means = staircase(latency)
    found, gain = harness.fit_latency(offsets, early, means, PERIOD)
    assert found == pytest.approx(latency, abs=0.03)
    assert gain == pytest.approx(1 / 64, rel=0.02)


def test_fit_latency_through_quantisation_noise():
    offsets, early, means = staircase(1.7, noise=0.15, seed=4)
    found, _ = harness.fit_latency(offsets, early, means, PERIOD)
    assert found == pytest.approx(1.7, abs=0.15)


def test_fit_latency_rejects_fine_moving_against_early():
    offsets, early, means = staircase(1.6)
    with pytest.raises(HarnessError, match="against"):
        harness.fit_latency(offsets, 1 - early, means, PERIOD)


@pytest.mark.parametrize("change", ["short", "nan", "constant", "lengths", "values"])
def test_fit_latency_rejects_garbled_input(change):
    offsets, early, means = staircase(1.6)
    if change == "short":
        offsets, early, means = offsets[:20], early[:20], means[:20]
    elif change == "nan":
        means[100] = np.nan
    elif change == "constant":
        early[:] = 1
    elif change == "lengths":
        means = means[:-1]
    else:
        early[7] = -1
    with pytest.raises(HarnessError):
        harness.fit_latency(offsets, early, means, PERIOD)


# case files

def test_every_case_file_loads():
    paths = sorted(CASES.glob("*.toml"))
    assert len(paths) >= 6
    for path in paths:
        case = harness.load_case(path)
        assert case.name == path.stem
        assert case.expect or any(event.action == "read" for event in case.events)


def test_minimal_case_reads_as_written():
    case = harness.parse_case(MINIMAL, "minimal")
    assert (case.divide, case.duration_us, case.seed, case.noise) == (16, 5.0, 1, True)
    (event,) = case.events
    assert (event.action, event.register, event.value, event.at_us, event.name) == ("write", "CTRL", 1, 0.1, "start")


@pytest.mark.parametrize("text", [
    MINIMAL.replace("divide = 16", "divide = 16 16"),              # not TOML
    MINIMAL.replace("divide = 16", "divide = 15"),                 # no such ratio
    MINIMAL.replace("divide = 16", ""),                            # missing
    MINIMAL.replace("duration_us = 5", "duration_us = \"5\""),     # wrong type
    MINIMAL.replace("locked = true", "locked = 1"),                # wrong type
    MINIMAL.replace("locked = true", "lock = true"),               # unknown expectation
    MINIMAL.replace("at_us = 0.1", "at_us = 0.1\nafter_us = 1"),   # two timings
    MINIMAL.replace("\"CTRL\"", "\"CONTROL\""),                    # no such register
    MINIMAL.replace("name = \"start\"", "").replace("locked = true", "cold_start_us = 10"),  # no start
    MINIMAL.replace("[expect]\nlocked = true", ""),                # nothing to check
    MINIMAL + "\n[band_curve]\nshift_pct = 5\nplace_band = 3\n",   # two curve forms
    MINIMAL.replace("description = \"minimal\"", "descripton = \"minimal\""),
])
def test_garbled_case_fails(text):
    with pytest.raises(CaseError):
        harness.parse_case(text, "garbled")


def test_unreadable_case_file_fails(tmp_path):
    with pytest.raises(CaseError):
        harness.load_case(tmp_path / "missing.toml")
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(CaseError):
        harness.load_case(path)


# parameters of a case

def test_band_curve_shift_scales_every_band():
    base = model.Parameters.typical()
    case = harness.parse_case(MINIMAL + "\n[band_curve]\nshift_pct = -60\n")
    params = harness.case_parameters(case, base)
    assert np.allclose(params.tuning_hz, 0.4 * base.tuning_hz)


def test_band_curve_placement_puts_the_target_there():
    case = harness.parse_case(MINIMAL + "\n[band_curve]\nplace_band = 15\nplace_fine = 90\n")
    params = harness.case_parameters(case, model.Parameters.typical())
    assert model.frequency(params, 15, 90) == pytest.approx(4e9, rel=1e-12)
    assert harness.target_band(params, 16) == 15


def test_proportional_shift_sets_the_applied_weight():
    base = model.Parameters.typical()
    case = harness.parse_case(MINIMAL + "\n[proportional]\nshift_pct = 9\n")
    params = harness.case_parameters(case, base)
    weight = base.prop_table[harness.target_band(base, 16) >> 2]
    assert params.up_shift[weight] == pytest.approx(0.09)
    assert np.allclose(params.dn_shift[1:] / params.up_shift[1:], base.dn_shift[1:] / base.up_shift[1:])


def test_unknown_parameter_override_fails():
    case = harness.parse_case(MINIMAL + "\n[parameters]\ndrift = 1e-3\n")
    with pytest.raises(CaseError):
        harness.case_parameters(case, model.Parameters.typical())


# judging a record

def judged(expect, **changes):
    case = harness.parse_case(MINIMAL.replace("locked = true", expect))
    record = {"time_s": cycle_times(100), "phase_error_s": np.zeros(100), "locked": np.ones(100),
              "fail": np.zeros(100), "band": np.full(100, 6), "weight": np.full(100, 4),
              "prop_table": [3, 4, 5, 6], "reads": [], "marks": {"start": 0.0}, "state": "TRACK",
              "unfired": []}
    record.update(changes)
    return harness.judge(case, record)


def test_judge_passes_a_good_record():
    assert judged("locked = true\nfail = false\nstate = \"TRACK\"\nweight_from_prop = true") == []


def test_judge_reports_each_miss():
    assert judged("weight_from_prop = true", weight=np.full(100, 5))
    assert judged("state = \"FAIL\"")
    assert judged("fail = true")
    locked = np.ones(100)
    locked[60] = 0
    assert judged("lock_kept = true", locked=locked)
    read = {"register": "DIV", "data": 3, "expect": 2, "mask": 0xFFFF, "time_s": 0.0}
    assert judged("locked = true", reads=[read])
    assert judged("locked = true", error="the simulator stopped")
    assert judged("locked = true", unfired=["wake"])


def test_latency_needs_the_probe():
    record = {"probe": np.zeros(100, dtype=bool), "early_offset_s": np.zeros(100), "early": np.zeros(100),
              "fine_mean": np.zeros(100), "acc_mean": np.zeros(100), "period_s": PERIOD}
    with pytest.raises(HarnessError):
        harness.latency_of(record, 16)


def probe_record(latency, cycles=600, seed=4):
    """A probe of runs of 3 to 12 equal decisions whose accumulator moves 1/1024 a decision."""
    generator = np.random.default_rng(seed)
    early, value = [], 1
    while len(early) < cycles:
        value = 1 - value
        early += [value] * int(generator.integers(3, 13))
    early = np.array(early[:cycles], dtype=float)
    offsets = np.full(cycles, 50e-12)
    accumulator = 64 + harness._response(offsets, 2 * early - 1, PERIOD, latency) / 1024
    fine = np.round(accumulator + generator.uniform(-0.5, 0.5, cycles))
    return {"probe": np.ones(cycles, dtype=bool), "early_offset_s": offsets, "early": early,
            "fine_mean": fine, "acc_mean": accumulator, "period_s": PERIOD}


def test_latency_from_the_accumulator_plus_the_fine_pipeline():
    # two clk_sd edges of 4 ring cycles each follow the accumulator: 0.5 cycles at N = 16, 0.4 at 20
    for latency, divide, expected in ((1.13, 16, 1.63), (1.25, 20, 1.65), (0.83, 12, 1.5)):
        measured, gain = harness.latency_of(probe_record(latency), divide)
        assert measured == pytest.approx(expected, abs=0.011)
        assert gain == pytest.approx(1 / 1024, rel=0.01)


def test_latency_fails_on_garbled_probes():
    record = probe_record(1.13)
    with pytest.raises(HarnessError):
        harness.latency_of({key: value for key, value in record.items() if key != "acc_mean"}, 16)
    backwards = dict(record, acc_mean=128 - record["acc_mean"])
    with pytest.raises(HarnessError):
        harness.latency_of(backwards, 16)
    with pytest.raises(HarnessError):
        harness.latency_of(record, 15)
    garbled = dict(record, acc_mean=np.where(np.arange(600) == 300, np.nan, record["acc_mean"]))
    with pytest.raises(HarnessError):
        harness.latency_of(garbled, 16)
