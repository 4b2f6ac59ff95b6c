"""Tests of the detector and proportional path measurements."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from moltick import pfd_prop, spice
from moltick.pfd_prop import MeasureError

PERIOD = 250e-12
VDD = 0.7


# spur

def test_spur_known_answer_and_sign():
    assert pfd_prop.spur_dbc(1e-12, 4e9) == pytest.approx(20 * math.log10(4e-3), abs=1e-9)
    assert pfd_prop.spur_dbc(-1e-12, 4e9) == pfd_prop.spur_dbc(1e-12, 4e9)
    assert pfd_prop.spur_dbc(2e-12, 4e9) - pfd_prop.spur_dbc(1e-12, 4e9) == pytest.approx(6.0206, abs=1e-4)


def test_spur_garbled():
    with pytest.raises(MeasureError):
        pfd_prop.spur_dbc(float("nan"), 4e9)
    with pytest.raises(MeasureError):
        pfd_prop.spur_dbc(1e-12, 0)


# ring advance

def ring_edges(jump, at=5e-9, count=40, drift=0.0):
    """Edges of a ring that gains 'jump' seconds of phase at 'at', with a slowly stretching period."""
    numbers = np.arange(count)
    edges = 3e-9 + numbers * PERIOD + drift * numbers ** 2
    return np.where(edges > at, edges - jump, edges)


def test_phase_jump_known_answer_both_signs():
    for jump in (0.5e-12, -0.8e-12):
        edges = ring_edges(jump)
        found = pfd_prop.phase_jump(edges, (3e-9, 4.9e-9), (5.2e-9, 12e-9), 5e-9)
        assert found == pytest.approx(jump, abs=1e-16)


def test_phase_jump_with_drift():
    # 0.05 fs a period squared is a 0.02% change of period over the record
    edges = ring_edges(0.3e-12, drift=0.05e-15)
    found = pfd_prop.phase_jump(edges, (4e-9, 4.9e-9), (5.2e-9, 6.2e-9), 5e-9)
    assert found == pytest.approx(0.3e-12, abs=0.02e-12)


def test_phase_jump_too_few_edges():
    with pytest.raises(MeasureError):
        pfd_prop.phase_jump(ring_edges(0.5e-12), (4.6e-9, 4.9e-9), (5.2e-9, 12e-9), 5e-9)


# the arbiter's zero and the balance point

def test_arbiter_bracket():
    separations = [3e-12, -3e-12, 1e-12, -1e-12, 0.2e-12]
    early = [0, 1, 0, 1, 1]
    assert pfd_prop.arbiter_bracket(separations, early) == (pytest.approx(0.2e-12), pytest.approx(1e-12))
    assert pfd_prop.arbiter_bracket(separations[::-1], early[::-1]) == (pytest.approx(0.2e-12),
                                                                        pytest.approx(1e-12))


def test_arbiter_bracket_rejects_bad_decisions():
    with pytest.raises(MeasureError):
        pfd_prop.arbiter_bracket([1e-12, -1e-12], [1, 0])        # fb first decided at a late fb
    with pytest.raises(MeasureError):
        pfd_prop.arbiter_bracket([1e-12, 2e-12], [0, 0])         # no change
    with pytest.raises(MeasureError):
        pfd_prop.arbiter_bracket([1e-12, -1e-12], [0, 2])
    with pytest.raises(MeasureError):
        pfd_prop.arbiter_bracket([1e-12], [0, 1])


def advance_model(separations, kick, zero, gain_up, gain_down):
    offsets = np.asarray(separations) - zero
    return kick + np.where(offsets > 0, gain_up, gain_down) * offsets


@pytest.mark.parametrize("kick", [0.3e-12, -0.3e-12])
def test_balance_point(kick):
    zero, gain_up, gain_down = 0.5e-12, 0.14, 0.11
    separations = zero + np.array([3, -3, 1, -1, 0.3, -0.3]) * 1e-12
    advances = advance_model(separations, kick, zero, gain_up, gain_down)
    found_kick, own_zero, up, down = pfd_prop.balance(separations, advances, zero)
    assert found_kick == pytest.approx(kick, abs=1e-18)
    assert own_zero == pytest.approx(zero - kick / (gain_down if kick > 0 else gain_up), abs=1e-17)
    assert (up, down) == (pytest.approx(gain_up), pytest.approx(gain_down))


def test_balance_needs_both_sides_rising():
    separations = np.array([3, 1, -1, -3]) * 1e-12
    with pytest.raises(MeasureError):
        pfd_prop.balance(separations, -advance_model(separations, 0, 0, 0.1, 0.1), 0)
    with pytest.raises(MeasureError):
        pfd_prop.balance(separations[:3], advance_model(separations[:3], 0, 0, 0.1, 0.1), 0)


def pulse_points(zero, kick, shift_up, shift_down, scale):
    """Zero points and wide points whose advance is the held shift times the width times scale(width)."""
    separations = zero + np.array([1, -1, 6, -6, 100, 50, 25, -50]) * 1e-12
    offsets = separations - zero
    shifts = np.where(offsets > 0, shift_up, shift_down)
    return separations, kick + shifts * np.abs(offsets) * scale(np.abs(offsets))


@pytest.mark.parametrize("kick", [0.3e-12, -0.3e-12])
def test_pulse_table_known_answer(kick):
    zero, shift_up, shift_down = 0.4e-12, 0.15, -0.11

    def scale(width):
        return 1.1 - 3e9 * width               # 1.082 at 6 ps down to 0.8 at 100 ps

    separations, advances = pulse_points(zero, kick, shift_up, shift_down, scale)
    widths, scales = pfd_prop.pulse_table(separations, advances, zero, kick, 0.18, shift_up, 0.0, 1)
    assert widths == pytest.approx(np.array([6, 25, 50, 100]) * 1e-12)
    assert scales == pytest.approx(np.concatenate([[0.18 / 0.15], scale(widths[1:])]))
    widths, scales = pfd_prop.pulse_table(separations, advances, zero, kick, 0.165, shift_down, 0.0, -1)
    assert widths == pytest.approx(np.array([6, 50]) * 1e-12)
    assert scales == pytest.approx([0.165 / 0.11, scale(50e-12)])


def test_pulse_table_order_and_dead_zone():
    separations, advances = pulse_points(0.0, 0.0, 0.15, -0.11, lambda width: 0.9 + 0 * width)
    order = np.array([7, 6, 5, 4, 3, 2, 1, 0])
    widths, scales = pfd_prop.pulse_table(separations[order], advances[order], 0.0, 0.0, 0.15, 0.15, 1e-12, 1)
    assert widths == pytest.approx(np.array([5, 24, 49, 99]) * 1e-12)
    assert scales == pytest.approx([1.0, *(0.9 * np.array([25, 50, 100]) / np.array([24, 49, 99]))])


def test_pulse_table_garbled():
    separations, advances = pulse_points(0.0, 0.0, 0.15, -0.11, lambda width: 1 + 0 * width)
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations, advances, 0.0, 0.0, 0.15, -0.15, 0.0, 1)   # shift of the wrong sign
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations, advances, 0.0, 0.0, -0.15, 0.15, 0.0, 1)   # falling slope
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations, -advances, 0.0, 0.0, 0.15, 0.15, 0.0, 1)   # the ring moves backwards
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations[:4], advances[:4], 0.0, 0.0, 0.15, 0.15, 0.0, 1)   # no wide point
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations, advances[:-1], 0.0, 0.0, 0.15, 0.15, 0.0, 1)
    broken = advances.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        pfd_prop.pulse_table(separations, broken, 0.0, 0.0, 0.15, 0.15, 0.0, 1)


def test_path_dead_zone():
    separations = np.array([3, -3, 1, -1]) * 1e-12
    live = advance_model(separations, 0.1e-12, 0, 0.14, 0.11)
    assert pfd_prop.path_dead_zone(separations, live, 0) == 0.0
    dead = live.copy()
    dead[2] = dead[3] = 0.1e-12               # nothing moves within 1 ps of the zero
    assert pfd_prop.path_dead_zone(separations, dead, 0) == pytest.approx(1e-12)


# gain over the ring cycle

def test_gain_over_cycle_known_answer():
    # local gain 1 + 0.2 cos(phase) integrated over one ring period, sampled at 6 points
    separations = np.linspace(0, PERIOD, 7)
    phase = 2 * np.pi * separations / PERIOD
    advances = 0.14 * (separations + 0.2 * PERIOD / (2 * np.pi) * np.sin(phase))
    gains = pfd_prop.gain_over_cycle(separations[::-1], advances[::-1])
    expected = np.diff(separations + 0.2 * PERIOD / (2 * np.pi) * np.sin(phase)) / np.diff(separations)
    assert gains == pytest.approx(expected, abs=1e-12)
    # the first interval spans 60 degrees from the peak of the cosine
    assert gains.max() == pytest.approx(1 + 0.2 * np.sin(np.pi / 3) / (np.pi / 3), abs=1e-9)


def test_worst_gains_both_orders():
    low_sweep = np.array([0.7, 1.0, 1.1])
    high_sweep = np.array([0.9, 1.0, 1.3])
    assert pfd_prop.worst_gains([low_sweep, high_sweep]) == (0.7, 1.3)
    assert pfd_prop.worst_gains([high_sweep, low_sweep]) == (0.7, 1.3)


def test_gain_sweep_garbled():
    with pytest.raises(MeasureError):
        pfd_prop.gain_over_cycle([0, 1e-12], [0, 1e-13])
    with pytest.raises(MeasureError):
        pfd_prop.gain_over_cycle([0, 1e-12, 1e-12], [0, 1e-13, 2e-13])
    with pytest.raises(MeasureError):
        pfd_prop.gain_over_cycle([0, 1e-12, 2e-12], [0, -1e-13, -2e-13])
    with pytest.raises(MeasureError):
        pfd_prop.worst_gains([np.array([1.0, np.nan])])
    with pytest.raises(MeasureError):
        pfd_prop.worst_gains([])


# pulses

def pulse(time, rise, fall, edge=10e-12):
    return VDD * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1))


def test_reset_pulse_from_waveform_either_order():
    time = np.arange(0, 2e-9, 1e-12)
    up = pulse(time, 1.000e-9, 1.040e-9)
    down = pulse(time, 1.005e-9, 1.041e-9)
    up_edges = pfd_prop.pulse_edges(time, up, VDD / 2, 0.9e-9, 1.1e-9)
    down_edges = pfd_prop.pulse_edges(time, down, VDD / 2, 0.9e-9, 1.1e-9)
    assert up_edges == (pytest.approx(1.000e-9), pytest.approx(1.040e-9))
    assert pfd_prop.reset_pulse(up_edges, down_edges) == pytest.approx(35e-12)
    assert pfd_prop.reset_pulse(down_edges, up_edges) == pytest.approx(35e-12)


def test_pulse_missing_or_apart():
    time = np.arange(0, 2e-9, 1e-12)
    up = pulse(time, 1.000e-9, 1.040e-9)
    with pytest.raises(MeasureError):
        pfd_prop.pulse_edges(time, up, VDD / 2, 1.2e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        pfd_prop.reset_pulse((1.0e-9, 1.04e-9), (1.05e-9, 1.09e-9))


def test_output_dead_zone():
    separations = np.array([5, -5, 1, -1, 0.5, -0.5]) * 1e-12
    nets = separations.copy()
    assert pfd_prop.output_dead_zone(separations, nets) == 0.0
    nets[4] = 0.1e-12
    assert pfd_prop.output_dead_zone(separations, nets) == pytest.approx(0.5e-12)
    assert pfd_prop.output_dead_zone(separations[::-1], nets[::-1]) == pytest.approx(0.5e-12)


def test_held_frequency():
    edges = 1e-9 + np.arange(20) * PERIOD
    assert pfd_prop.held_frequency(edges, 1.1e-9, 3e-9) == pytest.approx(1 / PERIOD)
    with pytest.raises(MeasureError):
        pfd_prop.held_frequency(edges, 1.1e-9, 1.5e-9)


# records

def test_garbled_record(tmp_path):
    env = {"folder": tmp_path}
    (tmp_path / "broken.txt").write_text("time v(xtop.r1) v(ref_pin)\n0 0.1 0.2\n1e-12 0.2 zz\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        pfd_prop.read_record(env, "broken")
    with pytest.raises(spice.SimulationError):
        pfd_prop.read_record(env, "missing")


# placement and sweep selection

def test_plan_allows_for_the_advance():
    rises, next_fb = pfd_prop.plan_cycles(1e-9, 4e-9, [10e-12, -10e-12], 4)
    gained = pfd_prop.predicted_advance(10e-12, 4)
    assert gained > 0 > pfd_prop.predicted_advance(-10e-12, 4)
    assert rises[0] == pytest.approx(1e-9 - 10e-12)
    assert rises[1] == pytest.approx(5e-9 - gained + 10e-12)
    assert next_fb == pytest.approx(9e-9 - gained - pfd_prop.predicted_advance(-10e-12, 4))


def test_side_sweep_anchor_and_points():
    cycles = [dict(separation=value * 1e-12, advance=0.1 * value * 1e-12)
              for value in (5, -5, 1, -1, 125, -125, 250, -250)]
    separations, advances = pfd_prop.side_sweep(cycles, 0.5e-12, 1)
    assert sorted(separations) == pytest.approx([5e-12, 125e-12, 250e-12])
    assert advances == pytest.approx(0.1 * separations)
    separations, _ = pfd_prop.side_sweep(cycles, 0.5e-12, -1)
    assert sorted(separations) == pytest.approx([-250e-12, -125e-12, -5e-12])
    with pytest.raises(MeasureError):
        pfd_prop.side_sweep(cycles[:4], 0.5e-12, 1)


def landed(targets, weight, kick_estimate, kick, first_fb=3e-9, period_fb=4e-9):
    """Separations that the planned cycles reach when each pulse advances the ring by the
    predicted amount plus the true kick."""
    rises, _ = pfd_prop.plan_cycles(first_fb, period_fb, targets, weight, kick_estimate)
    separations, shift = [], 0.0
    for index, rise in enumerate(rises):
        separations.append(first_fb + index * period_fb - shift - rise)
        shift += pfd_prop.predicted_advance(separations[-1], weight) + kick
    return np.array(separations)


@pytest.mark.parametrize("kick", [-0.64e-12, -0.27e-12, 0.24e-12])
@pytest.mark.parametrize("weight", [3, 4, 5])
def test_doubled_wires_zero_points_with_the_fixed_kick(kick, weight):
    targets = np.array(pfd_prop.DOUBLED_ZERO_OFFSETS)
    separations = landed(list(targets), weight, pfd_prop.DOUBLED_KICK_ESTIMATE, kick)
    error = abs(kick - pfd_prop.DOUBLED_KICK_ESTIMATE)
    # each cycle carries the earlier cycles' error, grown a little by the advance it changes
    assert np.all(np.abs(separations - targets) <= 1.3 * np.arange(targets.size) * error + 1e-18)
    assert abs(separations[-1] - targets[-1]) > 3 * error
    assert np.all(np.abs(separations) < pfd_prop.NEAR)
    assert np.count_nonzero(separations > 0) >= 3 and np.count_nonzero(separations < 0) >= 3
    # the wrong sign of the estimate moves them further
    right = landed(list(targets), weight, pfd_prop.DOUBLED_KICK_ESTIMATE, -0.64e-12)[-1] - targets[-1]
    wrong = landed(list(targets), weight, -pfd_prop.DOUBLED_KICK_ESTIMATE, -0.64e-12)[-1] - targets[-1]
    assert abs(wrong) > abs(right) + 3e-12



# holds after the cycles

def level_at(points, at):
    level = points[0][1]
    for time, value in points:
        if time <= at:
            level = value
    return level


def test_hold_plan_up_before_the_next_fb_then_dn():
    last_fb, next_fb = 40e-9, 44e-9
    rises, enable, counter, weights, windows, stop = pfd_prop.hold_plan(
        last_fb, next_fb, PERIOD, -50e-12, 41e-9, (3, 4))
    assert [(sign, weight) for sign, weight, _, _ in windows] == [(1, 3), (1, 4), (-1, 3), (-1, 4)]
    assert len(rises) == 1 and counter == []
    up_windows, dn_windows = windows[:2], windows[2:]
    assert all(held[1] < next_fb - 0.3e-9 for _, _, _, held in up_windows)
    assert all(held[0] > rises[0] for _, _, _, held in up_windows)
    assert dn_windows[0][3][0] == pytest.approx(next_fb + pfd_prop.HOLD_SETTLE)
    assert stop > dn_windows[-1][3][1]
    enable = [(0.0, 1)] + enable
    assert level_at(enable, next_fb - 0.1e-9) == 1 and level_at(enable, rises[0]) == 1
    assert any(level == 0 for at, level in enable if up_windows[-1][3][1] < at < next_fb)
    for _, weight, rest, held in windows:
        assert level_at(weights, held[0]) == weight == level_at(weights, held[1] - 1e-12)
        assert rest[0] > last_fb + 50e-12 + 2 * PERIOD and rest[1] < rises[0]


@pytest.mark.parametrize("last_target, ref_clear, next_fb", [(-250e-12, 42.3e-9, 44e-9), (10e-12, 42.1e-9, 42.9e-9)])
def test_hold_plan_weight_changes_after_the_fit_and_the_rest(last_target, ref_clear, next_fb):
    last_fb = 40e-9
    rises, _, _, weights, windows, _ = pfd_prop.hold_plan(last_fb, next_fb, PERIOD, last_target, ref_clear, (3, 4))
    first_change = min(at for at, _ in weights)
    fit_end = min([at for at in rises if at > last_fb] + [next_fb]) - 0.3 * PERIOD
    assert first_change > fit_end
    assert all(first_change > rest[1] for _, _, rest, _ in windows)
    assert all(first_change < held[0] - 0.1e-9 for _, _, _, held in windows)


def test_hold_plan_late_up_holds_the_counter():
    last_fb, next_fb = 40e-9, 44e-9
    rises, enable, counter, weights, windows, stop = pfd_prop.hold_plan(
        last_fb, next_fb, PERIOD, -250e-12, 41.5e-9, (3, 4, 5, 6))
    signs = [(sign, weight) for sign, weight, _, _ in windows]
    assert rises[0] > 41.5e-9
    assert signs[:2] == [(1, 3), (1, 4)]
    assert signs[2:6] == [(-1, 3), (-1, 4), (-1, 5), (-1, 6)]
    assert signs[6:] == [(1, 5), (1, 6)]
    assert len(rises) == 2 and rises[1] > windows[5][3][1]
    assert len(counter) == 1 and windows[5][3][1] < counter[0][0] < rises[1] and counter[0][1] == 0
    for _, weight, _, held in windows:
        assert level_at(weights, held[0]) == weight == level_at(weights, held[1] - 1e-12)
    assert stop > windows[-1][3][1]




def pulses(time, rises, width, ramp=10e-12):
    """A level of VDD between each rise and rise + width, with linear ramps centred on the edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return VDD * level


def test_last_cycle_fit_ends_where_the_holds_begin():
    time = np.arange(0, 9e-9, 1e-12)
    ring = list(0.1e-9 + PERIOD * np.arange(30))
    ring = [edge - (1e-12 if edge > 2.1e-9 else 0) - (0.5e-12 if edge > 6.1e-9 else 0) for edge in ring]
    ring = [edge for edge in ring if edge < 7.6e-9]
    ring += list(ring[-1] + 0.8 * PERIOD * np.arange(1, 8))      # the UP hold speeds the ring up
    record = dict(time=time, ring=pulses(time, ring, PERIOD / 2),
                  ref=pulses(time, [2.0e-9, 6.005e-9, 7.5e-9], 1e-9), fb=pulses(time, [2.005e-9, 6.0e-9], 2e-9),
                  up=pulses(time, [2.0e-9], 35e-12) + pulses(time, [6.005e-9], 30e-12) + pulses(time, [7.5e-9], 1e-9),
                  dn=pulses(time, [2.005e-9, 6.0e-9], 30e-12), early=pulses(time, [6.1e-9], 3e-9))
    cycles = pfd_prop.measure_cycles(record, VDD, PERIOD, 2)
    assert [cycle["separation"] for cycle in cycles] == pytest.approx([5e-12, -5e-12], abs=1e-15)
    assert [cycle["early"] for cycle in cycles] == [0, 1]
    assert [cycle["advance"] for cycle in cycles] == pytest.approx([1e-12, 0.5e-12], abs=2e-15)


# ring settling between cycles

def settling_edges(period, slow_per_s, stop):
    """Ring edges whose period, taken at the middle of each cycle, grows by slow_per_s of itself a second."""
    edges, now = [], 0.0
    while now < stop:
        edges.append(now)
        now += period * (1 + slow_per_s * (now + period / 2))
    return np.array(edges)


def test_rest_drift_known_answer():
    period = 250e-12
    edges = settling_edges(period, 2e4, 13e-9)          # 20 ppm more a ns
    cycles = [dict(first=at, end=at + 0.1e-9) for at in (1e-9, 5e-9, 9e-9, 12.5e-9)]
    times, changes = pfd_prop.rest_drift(edges, cycles, period)
    assert times.size == 3
    assert np.all(np.diff(times) > 0)
    assert changes == pytest.approx(2e4 * times, abs=2e-7)
    faster = settling_edges(period, -2e4, 13e-9)
    assert pfd_prop.rest_drift(faster, cycles, period)[1] == pytest.approx(-2e4 * times, abs=2e-7)


def test_rest_drift_garbled():
    period = 250e-12
    edges = settling_edges(period, 0.0, 13e-9)
    cycles = [dict(first=at, end=at + 0.1e-9) for at in (1e-9, 5e-9)]
    with pytest.raises(MeasureError):
        pfd_prop.rest_drift(edges, cycles[:1], period)
    with pytest.raises(MeasureError):
        pfd_prop.rest_drift(edges, cycles, 0.0)
    with pytest.raises(MeasureError):
        pfd_prop.rest_drift(edges[edges < 2e-9], cycles, period)     # no edges in the gap


# Operating point of the detector as .nodeset lines

def test_detector_nodeset_from_the_operating_point(tmp_path, monkeypatch):
    printed = "\n".join(["Circuit: moltick detector, detector_op", "ref_pin = 0.000000e+00",
                         "fb_pin = 0.000000e+00", "up = 0.000000e+00", "dn = 0.000000e+00",
                         "early = 7.000000e-01", "xpfd.n3 = 3.412346e-01", "v_ref#branch = 1.0e-12"])
    decks = []

    def canned(deck, folder, name):
        decks.append(deck)
        return printed

    monkeypatch.setattr(spice, "run", canned)
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 0.7}
    lines = pfd_prop.detector_nodeset(env, "detector_op")
    assert ".nodeset v(early)=0.7\n" in lines and ".nodeset v(xpfd.n3)=0.341235\n" in lines
    assert lines.count(".nodeset") == 6 and "branch" not in lines
    assert "\nop\nprint all\n" in decks[0]

    # the lines go ahead of the control part of a later deck
    deck = pfd_prop.detector_deck(env, [(1e-9, "separation")], "ladder", "tran 2e-12 2e-9", nodeset=lines)
    assert deck.index(".nodeset v(early)") < deck.index(".control")


@pytest.mark.parametrize("printed", ["ref_pin = 0\nfb_pin = 0\nup = 0\ndn = 0", "",
                                     "ref_pin = 0\nfb_pin = 0\nup = 0\ndn = 0\nearly = 0.7 V"])
def test_detector_nodeset_missing_or_garbled(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: printed)
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 0.7}
    with pytest.raises((MeasureError, spice.SimulationError)):
        pfd_prop.detector_nodeset(env, "detector_op")


# Bisection lines, run by ngspice on an ideal comparator

def bisect_comparator(tmp_path, zero, narrow):
    """The bisection's zero for an early that is high exactly below a separation of 'zero'."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    lines = pfd_prop.bisection(6e-12, 8, 1e-12, 1e-11, 0.7, "found", narrow)
    deck = (f"bisection on a comparator\n.param separation=0\n"
            f"vearly early 0 {{separation < {zero:.6e} ? 0.7 : 0}}\nrload early 0 1k\n"
            ".control\nlet undecided = 0\n" + "\n".join(lines) + "\n.endc\n.end\n")
    (tmp_path / "bisection.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "bisection.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = spice.figures(result.stdout)
    if result.returncode != 0 or "found" not in found:
        pytest.fail(f"ngspice ran no bisection: {result.stdout[-500:]}")
    return found["found"], (result.stdout + result.stderr).count("No. of Data Rows")


@pytest.mark.parametrize("zero", [0.1234e-12, -0.1234e-12, 1.47e-12, 2.1e-12, -4.0e-12])
def test_narrow_bisection_ends_in_the_whole_span_cell(tmp_path, zero):
    cell = 12e-12 / 256
    expected = (math.floor(zero / cell) + 0.5) * cell
    whole, whole_runs = bisect_comparator(tmp_path, zero, None)
    narrow, narrow_runs = bisect_comparator(tmp_path, zero, (1.5e-12, 6))
    # echo prints six digits
    assert whole == pytest.approx(expected, abs=cell / 100)
    assert narrow == pytest.approx(expected, abs=cell / 100)
    assert whole_runs == 8
    assert narrow_runs == (6 if abs(zero) < 1.5e-12 - cell else 14)


def test_narrow_bisection_off_the_grid():
    for narrow in ((1.4e-12, 6), (1.5e-12, 5), (1.5e-12 + 12e-12 / 512, 6)):
        with pytest.raises(MeasureError):
            pfd_prop.bisection(6e-12, 8, 1e-12, 1e-11, 0.7, "found", narrow)
