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
    assert standby.wake_shift(slower, WAKE, HELD) == pytest.approx(0.0008, abs=2e-5)
    assert standby.wake_shift(faster, WAKE, HELD) == pytest.approx(-0.0008, abs=2e-5)


def test_settled_restart_judges_against_its_own_final_period():
    edges, periods = settling_edges(HELD, 0.05, 5.0, final_share=0.002)
    final = HELD * 1.002
    first = int(np.nonzero(np.abs(periods / final - 1) <= 1e-3)[0][0])
    assert standby.settled_restart_time(edges, WAKE) == pytest.approx(edges[first] - WAKE, rel=1e-12)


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


def test_first_decay_shrinks_with_temperature():
    assert standby.first_decay(25.0) == pytest.approx(20e-6)
    assert standby.first_decay(125.0) == pytest.approx(20e-6 / 32)
    assert standby.first_decay(-40.0) > standby.first_decay(25.0) * 9


def test_operating_values_read_and_fail():
    text = "Circuit: bias\nhdr_bias = 3.413945e-01\nother = 1.0\n"
    assert standby.operating_values(text, ["hdr_bias"]) == {"hdr_bias": pytest.approx(0.3413945)}
    with pytest.raises(standby.StandbyError):
        standby.operating_values("other = 1.0\n", ["hdr_bias"])
    with pytest.raises(standby.StandbyError):
        standby.operating_values("hdr_bias = 3.4.1\n", ["hdr_bias"])
