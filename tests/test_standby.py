import math

import numpy as np
import pytest

from moltick import spice, standby

VDD = 0.7
HELD = 250e-12
WAKE = 0.5e-9


def settling_edges(held, start_share, constant, count=60, first=0.3e-9, final_share=0.0):
    """Rising edges after wake whose periods settle exponentially from held * (1 + start_share)
    to held * (1 + final_share), with constant given in periods."""
    numbers = np.arange(count)
    periods = held * (1 + final_share + (start_share - final_share) * np.exp(-numbers / constant))
    return WAKE + first + np.concatenate([[0.0], np.cumsum(periods)]), periods


# Power

def test_power_over_whole_periods_ignores_the_ripple():
    time_axis = np.linspace(0, 12e-9, 12001)
    ripple = 40e-6 * np.sin(2 * math.pi * time_axis / 4e-9)
    current = -10e-6 + ripple
    power = standby.mean_power(time_axis, current, VDD, 2e-9, 10e-9)
    assert power == pytest.approx(7e-6, rel=1e-4)


def test_power_sign_follows_the_supply_convention():
    time_axis = np.linspace(0, 1e-9, 101)
    assert standby.mean_power(time_axis, np.full(101, -2e-6), VDD, 0, 1e-9) == pytest.approx(1.4e-6)
    assert standby.mean_power(time_axis, np.full(101, 2e-6), VDD, 0, 1e-9) == pytest.approx(-1.4e-6)


def test_power_of_a_pulse_a_period():
    # 100 uA for 40 ps in each 4 ns period over a 1 uA floor: 1 uA + 1 uA
    time_axis = np.arange(16001) * 1e-12
    current = np.full(time_axis.shape, -1e-6)
    for start in (1000, 5000, 9000, 13000):
        current[start:start + 40] -= 100e-6
    each, whole = standby.power_over_periods(time_axis, current, VDD, [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9], 3)
    assert whole == pytest.approx(VDD * 2e-6, rel=0.01)
    assert each == pytest.approx([VDD * 2e-6] * 3, rel=0.01)


def test_power_needs_whole_periods_and_a_window_inside_the_record():
    time_axis = np.linspace(0, 8e-9, 801)
    current = np.full(801, -1e-6)
    with pytest.raises(standby.StandbyError):
        standby.power_over_periods(time_axis, current, VDD, [0.5e-9, 4.5e-9], 3)
    with pytest.raises(standby.StandbyError):
        standby.mean_power(time_axis, current, VDD, 1e-9, 9e-9)
    with pytest.raises(standby.StandbyError):
        standby.mean_power(time_axis, np.full(801, np.nan), VDD, 1e-9, 2e-9)


def test_agreement_in_both_orders():
    assert standby.agree(10e-6, 10.2e-6) and standby.agree(10.2e-6, 10e-6)
    assert not standby.agree(10e-6, 11e-6) and not standby.agree(11e-6, 10e-6)
    with pytest.raises(standby.StandbyError):
        standby.agree(0.0, 1e-6)


def test_mean_period_of_a_window():
    edges = 1e-9 + 250e-12 * np.arange(40)
    assert standby.mean_period(edges, 2e-9, 8e-9) == pytest.approx(250e-12, rel=1e-9)
    with pytest.raises(standby.StandbyError):
        standby.mean_period(edges, 2e-9, 2.5e-9)


# Restart

def test_restart_settling_from_above():
    # 5% slow, constant 5 periods: period 20 is the first within 0.1%, since 0.05 exp(-19.56/5) = 0.001
    edges, periods = settling_edges(HELD, 0.05, 5.0)
    assert abs(periods[19] / HELD - 1) > 1e-3 > abs(periods[20] / HELD - 1)
    assert standby.restart_time(edges, WAKE, HELD) == pytest.approx(edges[20] - WAKE, rel=1e-12)


def test_restart_settling_from_below():
    # 3% fast, constant 4 periods: period 14 is the first within 0.1%
    edges, periods = settling_edges(HELD, -0.03, 4.0)
    assert abs(periods[13] / HELD - 1) > 1e-3 > abs(periods[14] / HELD - 1)
    assert standby.restart_time(edges, WAKE, HELD) == pytest.approx(edges[14] - WAKE, rel=1e-12)


def test_restart_counts_a_late_excursion():
    edges, periods = settling_edges(HELD, 0.05, 5.0)
    periods[40] *= 1.002
    edges = WAKE + 0.3e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert standby.restart_time(edges, WAKE, HELD) == pytest.approx(edges[41] - WAKE, rel=1e-12)


def test_restart_fails_when_the_ring_settles_away_from_the_held_period():
    edges, _ = settling_edges(HELD, 0.05, 5.0, final_share=0.002)
    with pytest.raises(standby.StandbyError):
        standby.restart_time(edges, WAKE, HELD)


def test_restart_fails_on_a_record_that_ends_before_the_ring_settles():
    edges, _ = settling_edges(HELD, 0.05, 5.0, count=24)
    with pytest.raises(standby.StandbyError):
        standby.restart_time(edges, WAKE, HELD)


def test_wake_shift_sign():
    slower, _ = settling_edges(HELD, 0.05, 5.0, final_share=0.0008)
    faster, _ = settling_edges(HELD, -0.03, 4.0, final_share=-0.0008)
    later = WAKE + 0.3e-9 + 35 * HELD
    assert standby.wake_shift(slower, later, HELD) == pytest.approx(0.0008, abs=3e-5)
    assert standby.wake_shift(faster, later, HELD) == pytest.approx(-0.0008, abs=3e-5)


def test_wake_shift_refuses_a_ring_still_settling():
    slower, _ = settling_edges(HELD, 0.05, 5.0, final_share=0.0008)
    with pytest.raises(standby.StandbyError, match="still moves"):
        standby.wake_shift(slower, WAKE, HELD)
    with pytest.raises(standby.StandbyError):
        standby.wake_shift(slower[:5], WAKE, HELD)


def test_restart_judged_against_the_settled_period_after_a_step():
    edges, periods = settling_edges(HELD, 0.05, 5.0, final_share=0.002)
    final = HELD * 1.002
    first = int(np.nonzero(np.abs(periods / final - 1) <= 1e-3)[0][0])
    assert standby.restart_time(edges, WAKE, final) == pytest.approx(edges[first] - WAKE, rel=1e-12)
    with pytest.raises(standby.StandbyError):
        standby.restart_time(edges, WAKE, HELD)


# Records

def write_record(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_record_reads_the_last_state(tmp_path):
    path = tmp_path / "hold.txt"
    write_record(path, ["time", "xtop.r1", "n.xtop.nn1#dbody", "xtop.hdr_bias"],
                 [[0, 0.1, 0.0, 0.33], [1e-9, 0.6, 0.0, 0.34]])
    names, data = spice.read_wrdata(path, None, 1e-9)
    assert standby.last_state(names, data) == {"xtop.r1": 0.6, "xtop.hdr_bias": 0.34}
    assert standby.column(names, data, "xtop.hdr_bias")[0] == pytest.approx(0.33)
    with pytest.raises(standby.StandbyError):
        standby.column(names, data, "vsupply#branch")


def test_missing_record_fails(tmp_path):
    with pytest.raises((standby.StandbyError, spice.SimulationError)):
        spice.read_wrdata(tmp_path / "absent.txt", None, 1e-9)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("time xtop.r1\n0 0.1\n1e-9 garbage\n")
    with pytest.raises((standby.StandbyError, spice.SimulationError)):
        spice.read_wrdata(path, None, 1e-9)


def test_record_that_stops_early_fails(tmp_path):
    path = tmp_path / "hold.txt"
    write_record(path, ["time", "xtop.r1"], [[0, 0.1], [0.5e-9, 0.6], [0.8e-9, 0.1]])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, None, 1e-9)


def test_record_without_a_ring_node_fails(tmp_path):
    path = tmp_path / "hold.txt"
    write_record(path, ["time", "xtop.hdr_bias"], [[0, 0.33], [1e-9, 0.34]])
    names, data = spice.read_wrdata(path, None, 1e-9)
    with pytest.raises(standby.StandbyError):
        standby.last_state(names, data)


# Decay of the filter

def test_bias_left_projects_a_geometric_approach():
    assert standby.bias_left([0.3400, 0.3395, 0.33925]) == pytest.approx(-0.25e-3)
    assert standby.bias_left([0.3300, 0.3302, 0.3303]) == pytest.approx(0.1e-3)
    # a slower approach has more to go for the same last step
    assert abs(standby.bias_left([0.3400, 0.3398, 0.3396 + 0.04e-3])) > 0.5e-3


def test_bias_left_takes_the_last_step_where_nothing_decays():
    assert standby.bias_left([0.3400, 0.3401, 0.3400]) == pytest.approx(-0.1e-3)
    assert standby.bias_left([0.3400, 0.3401, 0.3403]) == pytest.approx(0.2e-3)
    assert standby.bias_left([0.34, 0.34, 0.34]) == 0


@pytest.mark.parametrize("means", [[0.34, 0.34], [0.34, float("nan"), 0.34]])
def test_bias_left_refuses_garbled_means(means):
    with pytest.raises(standby.StandbyError):
        standby.bias_left(means)


def test_window_means_in_order():
    time_axis = np.linspace(0, 3e-6, 3001)
    values = np.where(time_axis < 1e-6, 1.0, np.where(time_axis < 2e-6, 2.0, 4.0))
    assert standby.window_means(time_axis, values, 3e-6, 1e-6, 3) == pytest.approx([1.0, 2.0, 4.0], abs=2e-3)
    with pytest.raises(standby.StandbyError):
        standby.window_means(time_axis[::1500], values[::1500], 3e-6, 1e-6, 3)


def test_wake_without_ring_edges_fails(monkeypatch, tmp_path, cells):
    time = np.linspace(0, standby.WAKE_STOP, 2001)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns, stop=None: (
        ["time", "v(xtop.r1)", "v(xtop.hdr_bias)"], np.column_stack([time, np.full_like(time, 0.05),
                                                                       np.full_like(time, 0.336)])))
    monkeypatch.setattr(standby.netlist, "reduced_cells", lambda env, keys, tag: (cells, None))
    env = {"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path, "bias_seeds": {}}
    with pytest.raises(standby.StandbyError, match="no edge"):
        standby.wake_run(env, 4, 64, {"xtop.r1": 0.0})


def test_wake_deck_follows_the_wake_sequence(monkeypatch, tmp_path, cells):
    decks = []
    monkeypatch.setattr(standby.netlist, "reduced_cells", lambda env, keys, tag: (cells, None))
    env = {"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path}
    controls = {"hdr_off": [(0, 1), (standby.WAKE_AT, 0)],
                "hdr_hold": [(0, 1), (standby.WAKE_AT + standby.HOLD_RELEASE, 0)],
                "div_rst_n": [(0, 0), (standby.WAKE_AT, 1)], "cnt_rst_n": [(0, 0)]}
    text = standby.deck(env, 4, 64, "wake", controls, standby.reference_line(VDD, 1e-9), {"xtop.r1": 0.0},
                        "tran 5e-12 1e-8", ["v(xtop.r1)"])
    hold = next(line for line in text.splitlines() if line.startswith("v_hdr_hold "))
    off = next(line for line in text.splitlines() if line.startswith("v_hdr_off "))
    assert "5.000000e-10 0.7" in off and "8.500000e-09 0.7" in hold and "8.500000e-09 0.7" not in off
    assert standby.HOLD_RELEASE >= 5e-9
    assert "r_hdr_hold" in text and "r_div_rst_n" in text


def test_operating_values_read_and_fail():
    text = "Circuit: bias\nhdr_bias = 3.413945e-01\nother = 1.0\n"
    assert standby.operating_values(text, ["hdr_bias"]) == {"hdr_bias": pytest.approx(0.3413945)}
    with pytest.raises(standby.StandbyError):
        standby.operating_values("other = 1.0\n", ["hdr_bias"])
    with pytest.raises(standby.StandbyError):
        standby.operating_values("hdr_bias = 3.4.1\n", ["hdr_bias"])


def test_model_wake_turns_a_shorter_period_into_a_fast_step(monkeypatch):
    monkeypatch.setattr(standby, "measure", lambda env, report=print, point=None: {"wake_shift_pct": -0.2, "restart_ns": 8.0})
    found = standby.model_wake({})
    assert found["wake_step"] == pytest.approx(1 / 0.998 - 1)
    assert found["wake_step"] > 0 and found["restart_s"] == pytest.approx(8e-9)


def test_second_hold_starts_the_filter_lower(monkeypatch, tmp_path, cells):
    decks = []
    time = np.linspace(0, standby.ENTRY_STOP, 2001)
    ring = VDD / 2 * (1 + np.sign(np.sin(2 * math.pi * time / HELD)))
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decks.append(deck) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns, stop=None: (
        ["time", "xtop.r1", "xtop.hdr_bias"], np.column_stack([time, ring, np.full_like(time, 0.3365)])))
    monkeypatch.setattr(standby.netlist, "reduced_cells", lambda env, keys, tag: (cells, None))
    seeds = {None: {"iref": {"a": 0.424}, "hdr_ref": 0.337, "hdr_bias": 0.336, "mid": 0.336, "gate": 0.336,
                    "start": 0.330}}
    env = {"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path, "bias_seeds": seeds}
    held, bias, _ = standby.hold_run(env, 4, 64, 0.0005)
    assert held == pytest.approx(HELD, rel=1e-3) and bias == pytest.approx(0.3365)
    assert ".ic v(xtop.hdr_bias)=0.329500\n" in decks[0] and seeds[None]["start"] == 0.330


# Landing of the filter

def test_next_landing_adds_the_first_offset():
    assert standby.next_landing([(0.0, 500e-6)]) == pytest.approx(500e-6)
    assert standby.next_landing([(0.0, -300e-6)]) == pytest.approx(-300e-6)


@pytest.mark.parametrize("slope", [0.9, 1.1])
def test_next_landing_lands_a_linear_filter_exactly(slope):
    offset = lambda landing: 940e-6 - slope * landing
    tried = [(0.0, offset(0.0))]
    tried.append((standby.next_landing(tried), offset(tried[-1][0] + tried[-1][1])))
    assert offset(standby.next_landing(tried)) == pytest.approx(0.0, abs=1e-9)
    assert offset(standby.next_landing(tried[::-1])) == pytest.approx(0.0, abs=1e-9)


def test_next_landing_falls_back_where_the_slope_is_unusable():
    assert standby.next_landing([(0.0, 500e-6), (500e-6, 600e-6)]) == pytest.approx(1100e-6)
    assert standby.next_landing([(500e-6, 40e-6), (500e-6, 40e-6)]) == pytest.approx(540e-6)
    with pytest.raises(standby.StandbyError):
        standby.next_landing([])
    with pytest.raises(standby.StandbyError):
        standby.next_landing([(0.0, float("nan"))])


def fake_probe(monkeypatch, tmp_path, cells, time, bias):
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decks.append(deck) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns, stop=None: (
        ["time", "v(xtop.hdr_bias)"], np.column_stack([time, bias])))
    monkeypatch.setattr(standby.netlist, "reduced_cells", lambda env, keys, tag: (cells, None))
    seeds = {None: {"iref": {"a": 0.424}, "hdr_ref": 0.337, "hdr_bias": 0.336, "mid": 0.336, "gate": 0.336,
                    "start": 0.330}}
    return decks, {"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path, "bias_seeds": seeds,
                   "corner": "tt"}


def test_probe_reads_the_filter_over_its_window(monkeypatch, tmp_path, cells):
    time = np.arange(standby.PROBE_FROM, standby.PROBE_STOP + 1e-13, 7.5e-12)
    decks, env = fake_probe(monkeypatch, tmp_path, cells, time, 0.3310 + 50e-6 * np.sin(2 * math.pi * time / HELD))
    assert standby.probe_run(env, 4, 64, 0.0004) == pytest.approx(0.3310, abs=5e-6)
    assert ".ic v(xtop.hdr_bias)=0.329600\n" in decks[0]
    assert f"tran 7.500e-12 {standby.PROBE_STOP:.6e} {standby.PROBE_FROM:.6e} 7.500e-12 uic" in decks[0]


def test_probe_refuses_a_short_record(monkeypatch, tmp_path, cells):
    time = np.linspace(standby.PROBE_FROM, standby.PROBE_STOP, 5)
    _, env = fake_probe(monkeypatch, tmp_path, cells, time, np.full_like(time, 0.331))
    with pytest.raises(standby.StandbyError):
        standby.probe_run(env, 4, 64)


def test_ring_step_by_corner():
    assert standby.ring_step({"corner": "tt"}) == pytest.approx(7.5e-12)
    assert standby.ring_step({"corner": "ff_cold"}) == pytest.approx(6e-12)
    assert standby.ring_step({"corner": "ss_cold"}) == pytest.approx(5e-12)
    assert standby.ring_step({}) == pytest.approx(5e-12)
