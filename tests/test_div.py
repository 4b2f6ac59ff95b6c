"""Tests of the divider bench's counting on synthetic edge trains and records."""

import numpy as np
import pytest

from moltick import div, spice
from moltick.div import CountError

VDD = 0.7
START_HZ = 2e9
STOP_HZ = 12e9


def chirp_edges(start_hz=START_HZ, stop_hz=STOP_HZ):
    """Rising input edges of the bench's own chirp, from its cycle count."""
    times = div.schedule(start_hz, stop_hz)
    grid = np.linspace(0, times["stop"], 400001)
    cycles = div.chirp_cycles(grid, start_hz, stop_hz)
    whole = np.arange(1, np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, grid)


def divided(inputs, ratio, delay, first=3):
    return inputs[first::ratio] + delay


# known answers

@pytest.mark.parametrize("ratio", [4, 12, 20])
@pytest.mark.parametrize("delay", [0.0, 30e-12, 120e-12])
def test_counts_of_a_known_train(ratio, delay):
    inputs = chirp_edges()
    periods = div.divided_periods(inputs, divided(inputs, ratio, delay))
    assert periods.size >= 3
    assert np.all(np.abs(periods - ratio) < 0.02)
    assert div.miscounts(periods, ratio) == 0


def test_delay_longer_and_shorter_than_an_input_period():
    # 120 ps trails the next input edge at 12 GHz, 30 ps comes before it
    inputs = chirp_edges()
    assert 30e-12 < 1 / STOP_HZ < 120e-12
    for delay in (30e-12, 120e-12):
        assert div.miscounts(div.divided_periods(inputs, divided(inputs, 20, delay)), 20) == 0


def test_sweep_without_the_delay_fit_is_off_by_a_fraction():
    inputs = chirp_edges()
    edges = divided(inputs, 20, 120e-12)
    raw = np.diff(np.interp(edges, inputs, np.arange(inputs.size)))
    fitted = div.divided_periods(inputs, edges)
    assert np.max(np.abs(raw - 20)) > 0.1
    assert np.max(np.abs(fitted - 20)) < 0.02


def test_factor_of_two_is_all_wrong():
    inputs = chirp_edges()
    periods = div.divided_periods(inputs, divided(inputs, 10, 50e-12))
    assert div.miscounts(periods, 20) == periods.size
    periods = div.divided_periods(inputs, divided(inputs, 40, 50e-12))
    assert div.miscounts(periods, 20) == periods.size


def test_missing_edge_is_one_wrong_period():
    inputs = chirp_edges()
    edges = divided(inputs, 12, 50e-12)
    periods = div.divided_periods(inputs, np.delete(edges, 3))
    assert div.miscounts(periods, 12) == 1
    assert np.sort(np.round(periods))[-1] == 24


def test_extra_edge_is_two_wrong_periods():
    inputs = chirp_edges()
    edges = divided(inputs, 12, 50e-12)
    extra = np.sort(np.append(edges, inputs[3 + 12 * 2 + 5] + 50e-12))
    periods = div.divided_periods(inputs, extra)
    assert div.miscounts(periods, 12) == 2
    assert sorted(np.round(periods[periods < 12 - 0.5])) == [5, 7]


def test_swapped_arguments_do_not_read_as_clean():
    inputs = chirp_edges()
    periods = div.divided_periods(divided(inputs, 12, 50e-12), inputs)
    assert div.miscounts(periods, 12) == periods.size


def test_covered_span_either_direction():
    inputs = chirp_edges()
    low, high = div.covered_span(inputs, inputs[0], inputs[-1])
    assert low == pytest.approx(START_HZ, rel=1e-3)
    assert high == pytest.approx(STOP_HZ, rel=1e-3)
    # the same cycles in the opposite order of frequency
    mirrored = np.cumsum(np.diff(inputs)[::-1])
    assert div.covered_span(mirrored, mirrored[0], mirrored[-1]) == pytest.approx((low, high), rel=1e-9)


def test_chirp_reaches_both_ends():
    times = div.schedule(START_HZ, STOP_HZ)
    early = np.array([times["sweep"] - 0.2e-9, times["sweep"] - 0.1e-9])
    late = np.array([times["stop"] - 0.2e-9, times["stop"] - 0.1e-9])
    for pair, frequency in ((early, START_HZ), (late, STOP_HZ)):
        cycles = div.chirp_cycles(pair, START_HZ, STOP_HZ)
        assert (cycles[1] - cycles[0]) / 0.1e-9 == pytest.approx(frequency, rel=1e-9)


def test_rising_edges_of_a_sine():
    time_axis = np.linspace(0, 1e-9, 20001)
    voltage = 0.35 - 0.3 * np.cos(2 * np.pi * 4e9 * time_axis)
    edges = div.rising_edges(time_axis, voltage, 0.35)
    assert edges == pytest.approx((np.arange(4) + 0.25) / 4e9, abs=1e-15)


# garbled input

@pytest.mark.parametrize("inputs, edges", [
    ([], [1e-9, 2e-9]),
    ([1e-9, 2e-9, 3e-9], []),
    ([1e-9], [1e-9, 2e-9]),
    ([1e-9, np.nan, 3e-9], [1e-9, 2e-9]),
    ([3e-9, 2e-9, 1e-9], [1e-9, 2e-9]),
    (np.arange(1, 100) * 1e-10, [9e-9, 5e-9, 7e-9]),
    (np.arange(1, 100) * 1e-10, [20e-9, 30e-9]),
])
def test_garbled_edges_fail(inputs, edges):
    with pytest.raises(CountError):
        div.divided_periods(inputs, edges)


@pytest.mark.parametrize("periods", [[], [np.nan, 12.0], [[12.0, 12.0]]])
def test_no_periods_fail(periods):
    with pytest.raises(CountError):
        div.miscounts(periods, 12)


def test_garbled_waveform_fails():
    with pytest.raises(CountError):
        div.rising_edges([0, 1e-12], [0, 0.7, 0.7], 0.35)
    with pytest.raises(CountError):
        div.rising_edges([0, 2e-12, 1e-12], [0, 0.7, 0.0], 0.35)
    with pytest.raises(CountError):
        div.rising_edges([0, 1e-12, 2e-12], [0, np.nan, 0.7], 0.35)


# whole records

def synthetic_record(start_hz, stop_hz, divide_fault=None, sd_stops=False):
    """A chirp record as the bench writes it, from ideal dividers 40 ps behind the input."""
    times = div.schedule(start_hz, stop_hz)
    time_axis = np.arange(0, times["stop"], 0.25e-12)
    cycles = div.chirp_cycles(time_axis, start_hz, stop_hz)
    delayed = div.chirp_cycles(time_axis - 40e-12, start_hz, stop_hz)
    ring = 0.32 - 0.32 * np.cos(2 * np.pi * cycles)
    columns = [time_axis]
    for divide in div.DIVIDES:
        counted = np.floor(delayed)
        ratio = divide_fault if divide_fault and divide == 20 else divide
        running = (time_axis > times["release"]) & (time_axis < times["held"])
        feedback = VDD * ((np.mod(counted, ratio) < ratio / 2) & running)
        quarter = VDD * (np.mod(counted, 4) < 2)
        if sd_stops:
            quarter[time_axis > times["held"]] = 0.0
        columns += [ring, feedback, quarter]
    return np.column_stack(columns), times


def test_record_known_answer():
    data, times = synthetic_record(2e9, 12e9)
    result = div.judge_chirp(data, VDD, times, (0.0, 0.64))
    assert result["miscounts"] == 0
    assert result["fmin"] == pytest.approx(2e9, rel=0.01)
    assert result["fmax"] == pytest.approx(12e9, rel=0.01)
    expected = int((div.HELD - div.HELD_SETTLE) * 12e9 / 4) - 1
    assert abs(result["sd_while_held"] - expected) <= 1
    assert result["fb_while_held"] == 0.0


def test_record_with_a_wrong_ratio():
    data, times = synthetic_record(2e9, 12e9, divide_fault=18)
    assert div.judge_chirp(data, VDD, times, (0.0, 0.64))["miscounts"] > 0


def test_record_with_clk_sd_held():
    data, times = synthetic_record(2e9, 12e9, sd_stops=True)
    assert div.judge_chirp(data, VDD, times, (0.0, 0.64))["sd_while_held"] == 0


# top-level wiring

TOP_TEXT = """* test top
.subckt moltick ref cnt_rst_n clk_out fb n0 n1 n2 vdda vss
xring r1 vdda vss ring
xout r1 clk_out tap vdda vss outbuf
xhalf tap vdda half half_b vdda vss div2
xcount half n0 n1 n2
+ cnt_rst_n fb vdda vss divcount
.ends moltick
"""


def test_part_keeps_the_top_wiring(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP_TEXT)
    text, ports = div.part_of_top("chain", ["xout", "xhalf", "xcount"], ["r1"], top)
    assert ports == ["r1", "cnt_rst_n", "clk_out", "fb", "n0", "n1", "n2", "vdda", "vss"]
    assert "xcount half n0 n1 n2 cnt_rst_n fb vdda vss divcount" in text
    with pytest.raises(spice.SimulationError):
        div.part_of_top("chain", ["xquarter"], ["r1"], top)


def test_cut_net_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP_TEXT)
    with pytest.raises(spice.SimulationError):
        div.part_of_top("chain", ["xout", "xhalf", "xcount"], [], top)
    with pytest.raises(spice.SimulationError):
        div.part_of_top("chain", ["xout", "xcount"], ["r1"], top)


def test_undriven_port_fails():
    with pytest.raises(spice.SimulationError):
        div.connect(["r1", "fb"], {"r1": ""}, "chain")
