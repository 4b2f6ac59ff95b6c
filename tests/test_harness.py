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


# cold start and relock from one relock record

def relock_record(settled_from, relocked_from, count=260, locked_from=60):
    """A relock case's record: start at cycle 10, standby at 100, wake at 130 and a large
    error from standby until relocked_from."""
    record = record_with(locked_from, settled_from, count)
    record["phase_error_s"][100:relocked_from] = 300 * PS
    record["locked"][100:relocked_from] = 0
    record["marks"] = {"start": 10 * PERIOD, "standby": 100 * PERIOD, "wake": 130 * PERIOD}
    record["name"] = "relock"
    return record


def test_timing_results_take_the_cold_start_from_the_first_relock():
    records = [relock_record(50, 140), relock_record(30, 170), relock_record(45, 135), relock_record(45, 180)]
    results = harness.timing_results(records, [12, 20], [20.0, -20.0])
    assert results[12][0] == pytest.approx((69 - 10) * PERIOD)
    assert results[12][1] == {20.0: pytest.approx((159 - 130) * PERIOD), -20.0: pytest.approx((189 - 130) * PERIOD)}
    assert results[20][0] == pytest.approx((64 - 10) * PERIOD)
    assert results[20][1] == {20.0: pytest.approx((154 - 130) * PERIOD), -20.0: pytest.approx((199 - 130) * PERIOD)}


def test_cold_start_unsettled_before_standby_is_infinite():
    record = relock_record(settled_from=90, relocked_from=140)
    results = harness.timing_results([record], [16], [20.0])
    assert results[16][0] == math.inf
    assert results[16][1][20.0] == pytest.approx((159 - 130) * PERIOD)


def test_timing_results_fail_on_missing_or_broken_records():
    with pytest.raises(HarnessError):
        harness.timing_results([relock_record(50, 140)], [12, 14], [20.0])
    with pytest.raises(HarnessError):
        harness.timing_results([{"name": "relock", "error": "crash"}], [12], [20.0])
    with pytest.raises(HarnessError):
        harness.timing_jobs(model.Parameters.typical(), [12], [])


def test_timing_jobs_are_relocks_in_order_with_each_n_its_own_parameters():
    params = {12: model.Parameters.typical(), 20: model.Parameters.typical()}
    jobs = harness.timing_jobs(params, [12, 20], [20.0, -20.0])
    assert [(case.divide, case.events[2].value) for case, _ in jobs] == [(12, 20.0), (12, -20.0),
                                                                          (20, 20.0), (20, -20.0)]
    assert jobs[0][1] is params[12] and jobs[3][1] is params[20]
    assert all(case.stop_when_settled and case.events[1].name == "standby" for case, _ in jobs)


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


# band curves with a gap or a compressed end band

def curve_case(lines, divide=16):
    return harness.parse_case(MINIMAL.replace("divide = 16", f"divide = {divide}") + "\n[band_curve]\n" + lines)


def test_gap_sits_below_its_band_with_the_target_in_the_middle():
    case = curve_case("gap_below_band = 8\ngap_pct = 3.6\n")
    params = harness.case_parameters(case, model.Parameters.typical())
    below, above = model.frequency(params, 7, 128), model.frequency(params, 8, 0)
    assert below / above == pytest.approx(1.036, rel=1e-9)
    assert math.sqrt(below * above) == pytest.approx(4e9, rel=1e-9)
    # every band from 8 on moved by one period, the bands below kept their shape
    base = model.Parameters.typical()
    moved = 1 / params.tuning_hz - (base.tuning_hz[0, 0] / params.tuning_hz[0, 0]) / base.tuning_hz
    assert np.allclose(moved[:8], 0, atol=1e-24)
    assert np.allclose(moved[8:], moved[8, 0], rtol=1e-9, atol=0)
    assert moved[8, 0] > 0


def test_gap_that_the_curve_already_overlaps_is_refused():
    case = curve_case("gap_below_band = 8\ngap_pct = 0.1\n")
    params = harness.case_parameters(case, model.Parameters.typical())
    assert model.frequency(params, 7, 128) > model.frequency(params, 8, 0)
    overlapping = replace_tuning(model.Parameters.typical(), scale_band=8, factor=0.5)
    with pytest.raises(CaseError):
        harness.case_parameters(case, overlapping)


def replace_tuning(params, scale_band, factor):
    from dataclasses import replace
    hz = np.array(params.tuning_hz)
    hz[scale_band:] *= factor
    return replace(params, tuning_hz=hz)


@pytest.mark.parametrize("band, neighbour, divide", [(0, 1, 20), (15, 14, 12)])
def test_compressed_end_band_places_the_target_beyond_it(band, neighbour, divide):
    base = model.Parameters.typical()
    case = curve_case(f"end_band = {band}\nend_step_pct = 70\nbeyond_steps = 0.95\n", divide)
    params = harness.case_parameters(case, base)
    period = 1 / params.tuning_hz
    base_period = (period[7, 0] * base.tuning_hz[7, 0]) / base.tuning_hz
    # the end band's step is 70% of what it was, the others are untouched
    assert np.allclose(period[band] - period[neighbour], 0.7 * (base_period[band] - base_period[neighbour]),
                       rtol=1e-9, atol=0)
    assert np.allclose(period[2:14], base_period[2:14], rtol=1e-9, atol=0)
    # the target lies 0.95 of that step outward of the end band's mid-code
    middle_end = 1 / model.frequency(params, band, 64)
    middle_neighbour = 1 / model.frequency(params, neighbour, 64)
    target = params.reference_period_s / divide
    assert (target - middle_end) / (middle_end - middle_neighbour) == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("lines", [
    "gap_below_band = 8\n",
    "gap_below_band = 0\ngap_pct = 3\n",
    "gap_below_band = 8\ngap_pct = -3\n",
    "end_band = 7\nend_step_pct = 70\nbeyond_steps = 0.95\n",
    "end_band = true\nend_step_pct = 70\nbeyond_steps = 0.95\n",
    "end_band = 0\nend_step_pct = 70\n",
    "end_band = 0\nend_step_pct = 70\nbeyond_steps = 0.95\nshift_pct = 3\n",
])
def test_garbled_reshaped_curve_fails(lines):
    with pytest.raises(CaseError):
        curve_case(lines)


# refused writes, fast starts and kept locks

def test_write_may_expect_an_error_and_a_read_may_not():
    case = harness.parse_case(MINIMAL.replace("value = 1 }", "value = 1, error = true }"))
    assert case.events[0].error is True
    assert harness.parse_case(MINIMAL).events[0].error is False
    with pytest.raises(CaseError):
        harness.parse_case(MINIMAL.replace("value = 1 }", "value = 1, error = 1 }"))
    with pytest.raises(CaseError):
        harness.parse_case(MINIMAL.replace("[expect]", "[[events]]\nafter_us = 0\n"
                                           "read = { register = \"DIV\", expect = 2, error = false }\n\n[expect]"))


@pytest.mark.parametrize("text", [
    MINIMAL.replace("locked = true", "fast_start = \"wake\""),                # no such event
    MINIMAL.replace("locked = true", "lock_kept_after = \"start\""),          # kept_us missing
    MINIMAL.replace("locked = true", "kept_us = 3"),                          # lock_kept_after missing
    MINIMAL.replace("locked = true", "lock_kept_after = \"start\"\nkept_us = -1"),
    "listed_miss = \"\"\n" + MINIMAL,
    "listed_miss = 1\n" + MINIMAL,
])
def test_garbled_new_expectations_fail(text):
    with pytest.raises(CaseError):
        harness.parse_case(text, "garbled")


def test_listed_miss_keeps_its_reason():
    assert harness.parse_case("listed_miss = \"gear too slow\"\n" + MINIMAL).listed_miss == "gear too slow"
    assert harness.parse_case(MINIMAL).listed_miss == ""


def access(error, expect_error):
    return {"register": "DIV", "write": True, "error": error, "expect_error": expect_error, "time_s": 0.0}


def test_judge_checks_every_answer_in_both_directions():
    assert judged("locked = true", accesses=[access(True, True), access(False, False)]) == []
    assert judged("locked = true", accesses=[access(False, True)])
    assert judged("locked = true", accesses=[access(True, False)])


def iref_low(first, cycles, count=100):
    iref = np.ones(count)
    iref[first:first + cycles] = 0
    return iref


def test_fast_start_needs_thirty_nanoseconds_low_then_a_rise():
    expect = "fast_start = \"start\""
    # 8 cycles of 4 ns pass, 7 do not
    assert judged(expect, iref_en=iref_low(10, 8)) == []
    assert judged(expect, iref_en=iref_low(10, 7))
    assert judged(expect, iref_en=np.ones(100))
    assert judged(expect, iref_en=iref_low(10, 90))
    # a drop before the mark does not count
    assert judged(expect, iref_en=iref_low(2, 8), marks={"start": 20 * PERIOD})


def test_fast_start_fails_on_a_missing_or_garbled_record():
    with pytest.raises(HarnessError):
        judged("fast_start = \"start\"")
    with pytest.raises(HarnessError):
        judged("fast_start = \"start\"", iref_en=np.full(100, 0.5))
    with pytest.raises(HarnessError):
        judged("fast_start = \"start\"", iref_en=np.ones(99))


def test_no_fast_start_after_the_mark():
    expect = "no_fast_start = \"start\""
    assert judged(expect, iref_en=np.ones(100)) == []
    assert judged(expect, iref_en=iref_low(50, 8))
    assert judged(expect, iref_en=iref_low(5, 8), marks={"start": 20 * PERIOD}) == []


def test_lock_kept_after_a_mark():
    expect = "lock_kept_after = \"start\"\nkept_us = 0.3"
    locked = np.zeros(100)
    locked[20:] = 1
    assert judged(expect, locked=locked) == []                   # 79 cycles, 316 ns kept
    dropped = locked.copy()
    dropped[70] = 0
    assert judged(expect, locked=dropped)
    late = np.zeros(100)
    late[30:] = 1
    assert judged(expect, locked=late)                           # 276 ns kept, 300 needed
    assert judged(expect, locked=np.zeros(100))
    # a loss before the mark does not count
    early_loss = locked.copy()
    early_loss[:10] = 1
    assert judged(expect, locked=early_loss, marks={"start": 12 * PERIOD}) == []
