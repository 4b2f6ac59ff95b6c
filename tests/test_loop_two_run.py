"""Tests of the loop bench's two-run form: the behavioural fit, the settling run's gear path and the
ten transistor cycles' count and sign."""

import math
import re

import numpy as np
import pytest

from moltick import loop, model
from moltick.lock import LockError

PERIOD = loop.REFERENCE_PERIOD
VDD = 0.7
RING = 4e9


def square(time, rises, high_time, edge=10e-12):
    """A clock with the given rising edges, high for high_time, with linear edges."""
    rises = np.asarray(rises, dtype=float)
    corners = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + high_time - edge / 2, rises + high_time + edge / 2]).ravel()
    return np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], rises.size))


def dividers(delay, offset_cycles, stop=8e-9, divide=16):
    """Ring, fb and clk_sd as the transistor dividers give them: fb delay after every divide-th ring
    edge, and clk_sd offset_cycles ring cycles after fb."""
    time = np.arange(0, stop, 1e-12)
    ring_rises = np.arange(0.1e-9, stop, 1 / RING)
    fb_rises = ring_rises[::divide] + delay
    sd_rises = np.concatenate([fb_rises[0] + (offset_cycles + 4 * np.arange(-2, 40)) / RING])
    return (time, square(time, ring_rises, 0.5 / RING), square(time, fb_rises, divide / 2 / RING),
            square(time, sd_rises, 2 / RING))


# Form

@pytest.mark.parametrize("corner, value, form", [("tt", "", "full"), ("ss_hot", "", "two-run"),
                                                 ("ff_cold", "", "two-run"), ("ss_hot", "full", "full"),
                                                 ("tt", "two-run", "two-run")])
def test_form_by_corner(monkeypatch, corner, value, form):
    monkeypatch.setenv(loop.FORM_VARIABLE, value)
    assert loop.loop_form(corner) == form


def test_unknown_form_fails(monkeypatch):
    monkeypatch.setenv(loop.FORM_VARIABLE, "closed")
    with pytest.raises(SystemExit):
        loop.loop_form("tt")


# Behavioural dividers

@pytest.mark.parametrize("delay, offset", [(57e-12, 1.0), (80e-12, 3.0), (40e-12, 2.5)])
def test_divider_timing_known_answer(delay, offset):
    found_delay, found_offset = loop.divider_timing(*dividers(delay, offset), VDD, RING)
    assert found_delay == pytest.approx(delay, abs=0.5e-12)
    assert found_offset == pytest.approx(offset, abs=0.01)


def test_divider_timing_swapped_clocks_fail():
    time, ring, feedback, clock_sd = dividers(57e-12, 1.0)
    with pytest.raises(loop.spice.SimulationError):
        loop.divider_timing(time, ring, clock_sd, feedback, VDD, RING)


def test_divider_timing_without_clk_sd_fails():
    time, ring, feedback, _ = dividers(57e-12, 1.0)
    with pytest.raises(LockError):
        loop.divider_timing(time, ring, feedback, np.zeros_like(time), VDD, RING)


def test_divider_timing_without_fb_after_the_start_fails():
    time, ring, feedback, clock_sd = dividers(57e-12, 1.0, stop=3e-9)
    with pytest.raises(loop.spice.SimulationError):
        loop.divider_timing(time, ring, feedback, clock_sd, VDD, RING, after=2.9e-9)


# Behavioural DCO

def response(text):
    """The .func's expression as a Python function of the pulse's age."""
    expression = re.fullmatch(r"\.func \w+\(elapsed\) \{(.*)\}\n", text).group(1)
    return lambda elapsed: eval(expression, {"tanh": math.tanh, "elapsed": elapsed})


def advance(text, width, step=0.01e-12):
    ages = np.arange(0, width, step) + step / 2
    function = response(text)
    return sum(function(age) for age in ages) * step


TABLE = dict(up_shift=np.array([0, 0, 0, 0, 0.136, 0, 0, 0]), dn_shift=np.array([0, 0, 0, 0, -0.105, 0, 0, 0]),
             up_widths_s=np.array([9.5e-12, 33.1e-12, 56.8e-12, 105.6e-12]),
             up_scale=np.array([1.114, 0.891, 0.957, 0.992]),
             dn_widths_s=np.array([3.7e-12, 40.6e-12]), dn_scale=np.array([1.403, 1.234]))


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("dead_zone", [0.0, 1.5e-12])
def test_pulse_response_advances_as_the_model(up, dead_zone):
    params = model.Parameters(tuning_codes=np.array([0.0, 128.0]), tuning_hz=np.full((16, 2), 4e9),
                              dead_zone_s=dead_zone, **TABLE)
    side = "up" if up else "dn"
    text = loop.response_function(f"{side}_response", TABLE[f"{side}_shift"][4], TABLE[f"{side}_widths_s"],
                                  TABLE[f"{side}_scale"], dead_zone)
    for width in list(TABLE[f"{side}_widths_s"]) + [150e-12]:
        expected = model.pulse_advance(params, 4, width, up)
        assert advance(text, dead_zone + width) == pytest.approx(expected, rel=0.01, abs=0.02e-12)
    assert advance(text, dead_zone * 0.5) == pytest.approx(0.0, abs=0.01e-12)


def test_pulse_response_keeps_the_sign_of_the_shift():
    up = loop.response_function("up_response", 0.136, TABLE["up_widths_s"], TABLE["up_scale"], 0.0)
    down = loop.response_function("dn_response", -0.105, TABLE["dn_widths_s"], TABLE["dn_scale"], 0.0)
    assert advance(up, 50e-12) > 0 > advance(down, 50e-12)
    assert advance(up, 50e-12) == pytest.approx(2 * advance(loop.response_function(
        "up_response", 0.068, TABLE["up_widths_s"], TABLE["up_scale"], 0.0), 50e-12), rel=1e-6)


def test_pulse_response_never_names_a_node_of_the_dco():
    text = loop.response_function("up_response", 0.1, TABLE["up_widths_s"], TABLE["up_scale"], 0.0)
    dco = (loop.ROOT / "spice" / "behavioural" / "dco.sp").read_text()
    nodes = {word for line in dco.splitlines() if line[:1] in "BRC" for word in line.split()[1:3]}
    assert "elapsed" not in nodes and "(elapsed)" in text


@pytest.mark.parametrize("widths, scales", [([10e-12, 5e-12], [1.0, 1.0]), ([10e-12], [1.0, 2.0]),
                                            ([10e-12, 20e-12], [1.0, math.nan]), ([-1e-12], [1.0])])
def test_garbled_pulse_table_fails(widths, scales):
    with pytest.raises(ValueError):
        loop.response_function("up_response", 0.1, widths, scales, 0.0)


def test_ring_settling_source():
    text = loop.drift_source([10e-9, 20e-9], [-30e-6, -120e-6])
    assert text.startswith("vdrift drift 0 pwl(0 -3.000000e-05 1.000000e-08 -3.000000e-05")
    assert "2.000000e-08 -1.200000e-04)" in text
    assert loop.drift_source([], []) == "vdrift drift 0 0\n"
    with pytest.raises(ValueError):
        loop.drift_source([20e-9, 10e-9], [0.0, 0.0])
    with pytest.raises(ValueError):
        loop.drift_source([10e-9], [math.inf])


# Settling run

@pytest.mark.parametrize("gears, every", [([3, 3, 4, 4, 5, 5], True), ([3, 4, 5, 4, 5], True),
                                          ([3, 4, 3, 4, 5], True), ([3, 3, 5, 5], False), ([4, 5, 5], False),
                                          ([3, 4, 4], False), ([3, 5, 4], False), ([], False)])
def test_through_every_gear(gears, every):
    assert loop.through_every_gear(gears) is every


def fit():
    return {"f0": 4e9, "preset": 75.3, "lsb": 2.6e-3, "sd_offset": 3.98, "fb_delay": 57e-12, "kick": 0.35e-12,
            "up": loop.response_function("up_response", 0.136, [], [], 0.0),
            "dn": loop.response_function("dn_response", -0.105, [], [], 0.0),
            "drift": loop.drift_source([10e-9], [-30e-6])}


def test_settling_deck_keeps_the_pfd_as_transistors(tmp_path, cells):
    env = {"header": "header.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path, "corner": "ss_hot"}
    deck = loop.settling_deck(env, fit(), 1, 77146, 7.89e-9, 800e-9, "settling", ["v(fb)"], 1.0)
    assert f".include {cells}\n" in deck
    assert "\nxpfd ref_pin fb en up dn early supply 0 pfd\n" in deck
    assert "dco_behavioural" in deck and "divider_behavioural" in deck
    assert "xtop" not in deck and "moltick\n" not in deck
    assert "preset=75.300000" in deck and "sd_offset=3.980000 start=1.000" in deck and "delay=5.7000e-11" in deck
    assert "d_cosim" in deck and "tran 1.000e-11 " in deck


# Transistor cycles

def test_ring_counts_known_answer():
    ring = np.arange(0.0, 50e-9, 1 / RING) + 10e-12
    feedback = np.arange(0.0, 45e-9, 16 / RING) + 57e-12
    assert list(loop.ring_counts(ring, feedback)) == [16] * (feedback.size - 1)
    dropped = np.delete(ring, 40)
    counts = loop.ring_counts(dropped, feedback)
    assert counts.min() == 15 and counts.max() == 16


def test_ring_counts_need_the_ring_over_every_interval():
    feedback = np.arange(0.0, 45e-9, 4e-9) + 57e-12
    with pytest.raises(LockError):
        loop.ring_counts(np.arange(5e-9, 50e-9, 1 / RING), feedback)
    with pytest.raises(LockError):
        loop.ring_counts(np.arange(0.0, 50e-9, 1 / RING), feedback[:1])


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_correction_toward_zero_is_positive(start):
    errors = start * 0.9 ** np.arange(10)
    assert loop.correction_share(errors) == pytest.approx(1 - np.mean(0.9 ** np.arange(7, 10)), rel=1e-9)
    assert loop.correction_share(start * 1.05 ** np.arange(10)) < 0


def test_correction_needs_a_step_and_a_clean_record():
    with pytest.raises(LockError):
        loop.correction_share(np.full(10, 2e-12))
    with pytest.raises(LockError):
        loop.correction_share(np.array([30e-12, math.nan, 20e-12, 10e-12, 5e-12]))
    with pytest.raises(LockError):
        loop.correction_share(np.array([30e-12, 20e-12]))


def transistor_record(lead, decay, ring_drop=None, cycles=loop.TRANSISTOR_CYCLES, divide=16):
    """Reference, fb, ring node, supply current, code, gear and guard as the ten-cycle run writes them:
    fb starts lead after the reference and its error decays by the given factor a cycle."""
    start = 6e-9
    stop = start + cycles * PERIOD + 0.5e-9
    time = np.arange(0, stop, 2e-12)
    references = start + PERIOD * np.arange(cycles + 1)
    errors = lead * decay ** np.arange(cycles + 1)
    feedbacks = np.concatenate([[references[0] - PERIOD + lead], references + errors])
    ring_rises = np.concatenate([np.linspace(a, b, divide, endpoint=False)
                                 for a, b in zip(feedbacks[:-1], feedbacks[1:])]) - 57e-12
    if ring_drop is not None:
        ring_rises = np.delete(ring_rises, ring_drop)
    ring_rises = np.concatenate([np.arange(0.2e-9, ring_rises[0] - 0.2e-9, 1 / RING), ring_rises,
                                 np.arange(ring_rises[-1] + 1 / RING, stop + 1e-9, 1 / RING)])
    columns = [square(time, references, PERIOD / 2), square(time, feedbacks, PERIOD / 2),
               square(time, ring_rises, 0.4 / RING, edge=5e-12), np.full_like(time, -2e-3),
               np.full_like(time, 75.25), np.full_like(time, 5.0), np.zeros_like(time)]
    return np.column_stack([time] + columns), start


def run_cycles(monkeypatch, tmp_path, data, start):
    monkeypatch.setattr(loop, "first_feedback_edge", lambda *args, **kwargs: start + loop.REFERENCE_LEAD)
    monkeypatch.setattr(loop, "closed_loop_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns, stop: (None, data))
    return loop.transistor_cycles({"vdd": VDD, "folder": tmp_path, "divide": 16}, 1, 77000, 5)


def test_transistor_cycles_known_answer(monkeypatch, tmp_path):
    figures, record = run_cycles(monkeypatch, tmp_path, *transistor_record(30e-12, 0.9))
    assert figures["transistor_cycles"] == 10
    assert figures["transistor_first_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["transistor_last_error_ps"] == pytest.approx(30 * 0.9 ** 9, abs=0.05)
    assert figures["transistor_count_min"] == figures["transistor_count_max"] == 16
    assert figures["transistor_count_ok"] == 1 and figures["transistor_sign_ok"] == 1
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert list(record["counts"]) == [16] * 10 and list(record["gears"]) == [5] * 10


def test_transistor_cycles_wrong_sign(monkeypatch, tmp_path):
    figures, _ = run_cycles(monkeypatch, tmp_path, *transistor_record(30e-12, 1.04))
    assert figures["transistor_sign_ok"] == 0 and figures["transistor_correction"] < 0


def test_transistor_cycles_miscount(monkeypatch, tmp_path):
    data, start = transistor_record(30e-12, 0.9, ring_drop=70)
    figures, _ = run_cycles(monkeypatch, tmp_path, data, start)
    assert figures["transistor_count_ok"] == 0 and figures["transistor_count_min"] == 15


def test_transistor_cycles_cut_short_fails(monkeypatch, tmp_path):
    data, start = transistor_record(30e-12, 0.9)
    with pytest.raises(LockError):
        run_cycles(monkeypatch, tmp_path, data[data[:, 0] < start + 6 * PERIOD], start)


# Both runs

@pytest.mark.parametrize("settling_locked, every, count, sign, locked", [
    (1, 1, 1, 1, 1), (0, 1, 1, 1, 0), (1, 0, 1, 1, 0), (1, 1, 0, 1, 0), (1, 1, 1, 0, 0)])
def test_locked_needs_both_runs(monkeypatch, tmp_path, settling_locked, every, count, sign, locked):
    settling = {"cycles": 200, "first_error_ps": 90.0, "slope_ppm": 5.0, "worst_last20_ps": 2.0,
                "error_pp40_ps": 3.0, "locked": settling_locked, "phase_error_ps": 1.5, "settle_cycle": 11,
                "gear_end": 5, "tracking_cycles": 60, "every_gear": every, "end_accumulator": 77100, "end_gear": 5}
    transistor = {"transistor_cycles": 10, "transistor_first_error_ps": 30.0, "transistor_last_error_ps": 12.0,
                  "transistor_correction": 0.6 if sign else -0.1, "transistor_count_min": 16 - (1 - count),
                  "transistor_count_max": 16, "transistor_count_ok": count, "transistor_sign_ok": sign,
                  "power_mw": 1.1}
    monkeypatch.setattr(loop, "settling_run", lambda *args: (settling, [(8e-9, 90e-12, 75.3, 3)]))
    monkeypatch.setattr(loop, "transistor_cycles", lambda env, band, accumulator, gear: (
        transistor, {"errors_s": np.zeros(10), "reference_s": np.zeros(10), "counts": np.full(10, 16),
                     "gears": np.full(10, gear), "codes": np.full(10, accumulator / 1024)}))
    monkeypatch.setattr(loop, "behavioural_fit", lambda env, found, detector: {})
    found = {"band": 1, "accumulator": 77146, "lsb": 2.6e-3, "search_cpu_s": 20.0}
    result = loop.two_run({"folder": tmp_path}, found, {})
    assert result["locked"] == locked
    assert result["phase_error_ps"] == 1.5 and result["end_accumulator"] == 77100 and result["end_gear"] == 5
    printed = [name for names in loop.TWO_RUN_PRINTED.values() for name in names]
    assert set(printed) <= set(result) and "locked" in printed and "phase_error_ps" in printed


def test_settling_deck_bridges_the_lines_near_the_preset(tmp_path, cells):
    env = {"header": "header.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path, "corner": "ff_cold"}
    deck = loop.settling_deck(env, fit(), 1, 75 * 1024 + 300, 7.89e-9, 800e-9, "settling", ["v(fb)"])
    bridge = deck[deck.index("aout ["):deck.index("fromlogic\n")]
    assert "dout67 " in bridge and "dout83 " in bridge and "dout66 " not in bridge and "dout84 " not in bridge
    assert "dout132 " in bridge and "dout151]" in bridge and "dout152" not in bridge
    line = deck[deck.index("bline"):deck.index("* Ring settling")]
    assert line.startswith("bline line 0 v = 67 + (v(drive67)") and "v(drive83))/0.7" in line
    assert "tran 5.000e-12 " in deck


@pytest.mark.parametrize("codes, fails", [([75.3, 67.0, 83.9], False), ([66.9, 75.0], True), ([75.0, 84.0], True),
                                          ([], True), ([75.0, math.nan], True)])
def test_code_must_stay_within_the_bridged_lines(codes, fails):
    if fails:
        with pytest.raises(loop.spice.SimulationError):
            loop.check_line_window(codes, 75 * 1024 + 300)
    else:
        loop.check_line_window(codes, 75 * 1024 + 300)


@pytest.mark.parametrize("divide, offset", [(16, 3.985), (16, 1.0), (12, 0.5), (20, 2.2)])
def test_divider_start_clears_every_edge(divide, offset):
    start = loop.divider_start(divide, offset)
    edges = [0, divide / 2] + [offset + k for k in range(0, divide, 2)]
    clearance = min(abs((start - edge + divide / 2) % divide - divide / 2) for edge in edges)
    assert clearance >= 0.75


def settling_record(fit_values, offset, divide=16, cycles=loop.SETTLING_CYCLES, steps=(40, 90)):
    """Reference, fb, code and gear as the settling run writes them, with fb offset after ref, the
    code's readback at zero until the logic leaves reset and the gear stepping at the given cycles."""
    start = loop.divider_start(divide, fit_values["sd_offset"])
    fb_first = (math.ceil((loop.SETTLING_HOLD * fit_values["f0"] + start) / divide + 1e-9) * divide - start) \
        / fit_values["f0"]
    reference_start = fb_first - loop.REFERENCE_LEAD - loop.REFERENCE_RISE / 2
    stop = reference_start + cycles * PERIOD + 0.5e-9
    time = np.arange(0, stop, 5e-12)
    references = reference_start + PERIOD * np.arange(cycles + 1)
    code = np.where(time < loop.LOGIC_RESET_END, 0.0, 75.3)
    gear = 3.0 + sum(np.where(time > references[0] + (cycle + 0.25) * PERIOD, 1.0, 0.0) for cycle in steps)
    return np.column_stack([time, square(time, references, PERIOD / 2), square(time, references + offset, PERIOD / 2),
                            code, gear]), stop


def test_settling_run_known_answer(monkeypatch, tmp_path):
    data, stop = settling_record(fit(), 2e-12)
    decks = []
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: decks.append(deck) or "")
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns, end: (None, data))
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "folder": tmp_path, "corner": "ss_hot"}
    figures, cycles = loop.settling_run(env, fit(), 1, 75 * 1024 + 300)
    assert f"{stop:.6e}" in decks[0]
    assert figures["cycles"] == loop.SETTLING_CYCLES and figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["every_gear"] == 1 and figures["gear_end"] == 5 and figures["end_gear"] == 5
    assert figures["end_accumulator"] == round(75.3 * 1024)
    assert figures["tracking_cycles"] == loop.SETTLING_CYCLES - 91
    assert len(cycles) == loop.SETTLING_CYCLES


def test_settling_run_that_skips_a_gear_is_not_through_every_gear(monkeypatch, tmp_path):
    data, _ = settling_record(fit(), 2e-12)
    data[:, 4] = np.where(data[:, 4] > 3, 5.0, 3.0)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns, end: (None, data))
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "folder": tmp_path, "corner": "ss_hot"}
    figures, _ = loop.settling_run(env, fit(), 1, 75 * 1024 + 300)
    assert figures["every_gear"] == 0


def test_settling_run_cut_short_fails(monkeypatch, tmp_path):
    data, _ = settling_record(fit(), 2e-12)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns, end: (None, data[: data.shape[0] // 2]))
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "folder": tmp_path, "corner": "ss_hot"}
    with pytest.raises(LockError):
        loop.settling_run(env, fit(), 1, 75 * 1024 + 300)


# Model comparison on the ten transistor cycles

def comparison_case(tmp_path, scale):
    """The model's own run from a 100 ps step as the transistor record, its error scaled by scale
    after the first cycle, and the comparison of the two."""
    from moltick import model_bench
    params = model.Parameters.typical()
    band, fine = model.operating_point(params, 16)
    accumulator = int(round(fine * 1024))
    reference = 8e-9 + PERIOD * np.arange(10)
    own = model.simulate(params, 16, 10, start_error_s=100e-12, gear=5, preset=accumulator / 1024, band=band,
                         weight=loop.WEIGHT, noise=False, seed=model_bench.SEED, relock=True, start_s=reference[0])
    errors = own.errors_s.copy()
    errors[1:] *= scale
    result = {"band": band, "end_gear": 5, "end_accumulator": accumulator,
              "record": {"errors_s": errors, "reference_s": reference, "gears": np.full(10, 5)}}
    return model_bench.cycles_comparison({"folder": tmp_path, "divide": 16}, result, params)


def test_model_comparison_of_the_cycles_known_answer(tmp_path):
    assert comparison_case(tmp_path, 1.0)["model_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert (tmp_path / "model_cycles.csv").read_text().count("\n") == 11


def test_model_comparison_of_the_cycles_sees_a_slower_decay(tmp_path):
    # a transistor record that keeps 1.3 times the model's error from the second cycle on
    assert comparison_case(tmp_path, 1.3)["model_error_pct"] > 20
