"""Tests of the detector's and divider's timing noise: an RC against kT/C, edges and records."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from moltick import detector_noise, model_bench, spice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 300.15                    # ngspice's default 27 C


def ramp(time_axis, start, length, vdd, rising):
    """A linear edge from one rail to the other, starting at start and taking length."""
    share = np.clip((time_axis - start) / length, 0, 1)
    return vdd * share if rising else vdd * (1 - share)


def stage(white=1e-24, flicker=0.0, capacitance=1e-15, slope=5e10, window=10e-12):
    return {"white": white, "flicker": flicker, "capacitance": capacitance, "slope": slope, "window": window}


# Conversion

def test_rc_window_gives_kt_over_c():
    # an RC's white current 4kT/R over a window of RC/2 is exactly its kT/C
    resistance, capacitance, slope = 10e3, 1e-15, 3.5e10
    variance = detector_noise.edge_variance(4 * BOLTZMANN * KELVIN / resistance, capacitance, slope,
                                            resistance * capacitance / 2)
    assert variance == pytest.approx(BOLTZMANN * KELVIN / capacitance / slope ** 2, rel=1e-12)


def test_variance_scales_with_each_input():
    base = detector_noise.edge_variance(1e-24, 1e-15, 5e10, 10e-12)
    assert detector_noise.edge_variance(2e-24, 1e-15, 5e10, 10e-12) == pytest.approx(2 * base)
    assert detector_noise.edge_variance(1e-24, 1e-15, 5e10, 20e-12) == pytest.approx(2 * base)
    assert detector_noise.edge_variance(1e-24, 2e-15, 5e10, 10e-12) == pytest.approx(base / 4)
    assert detector_noise.edge_variance(1e-24, 1e-15, 1e11, 10e-12) == pytest.approx(base / 4)


@pytest.mark.parametrize("values", [(-1e-24, 1e-15, 5e10, 1e-11), (1e-24, 0, 5e10, 1e-11), (1e-24, 1e-15, -5e10, 1e-11),
                                    (1e-24, 1e-15, 5e10, 0), (math.nan, 1e-15, 5e10, 1e-11), (1e-24, 1e-15, math.inf, 1e-11)])
def test_variance_refuses_bad_input(values):
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.edge_variance(*values)


def test_edges_add_in_variance_in_either_order():
    small, large = stage(white=1e-24), stage(white=4e-24, window=20e-12)
    each = [detector_noise.edge_variance(item["white"], item["capacitance"], item["slope"], item["window"])
            for item in (small, large)]
    forward, _ = detector_noise.comparison_noise([small, large])
    backward, _ = detector_noise.comparison_noise([large, small])
    assert forward == pytest.approx(math.sqrt(sum(each)))
    assert backward == pytest.approx(forward)
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.comparison_noise([])


def test_flicker_corner_of_the_timing_noise():
    # flicker i t_w / (C slope) against the white floor 2 sigma^2 / f_ref
    item = stage(white=1e-24, flicker=1e-24 * 2e6)
    rms, corner = detector_noise.comparison_noise([item], reference_hz=250e6)
    floor = 2 * rms ** 2 / 250e6
    flicker = item["flicker"] * (item["window"] / item["capacitance"] / item["slope"]) ** 2
    assert corner == pytest.approx(flicker / floor)
    # a device corner of 2 MHz falls by the window times the reference rate
    assert corner == pytest.approx(2e6 * item["window"] * 250e6, rel=1e-9)


def test_flicker_corner_needs_a_white_part():
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.comparison_noise([stage(white=0.0, flicker=1e-18)])


def test_detector_share_takes_the_limit_cycle_off_in_power():
    figures = {"jitter_detector_ps": 0.5, "jitter_deterministic_ps": 0.4, "jitter_total_ps": 1.5}
    assert model_bench.detector_share_pct(figures) == pytest.approx(100 * (0.25 - 0.16) / 2.25)
    figures["jitter_total_ps"] = 0.0
    with pytest.raises(ValueError):
        model_bench.detector_share_pct(figures)
    with pytest.raises(KeyError):
        model_bench.detector_share_pct({"jitter_total_ps": 1.0})


# Edges

def test_edge_shape_of_a_ramp():
    vdd, time_axis = 0.7, np.arange(0, 200e-12, 0.5e-12)
    for rising in (True, False):
        signal = ramp(time_axis, 50e-12, 20e-12, vdd, rising)
        slope, window = detector_noise.edge_shape(time_axis, signal, 60e-12, rising, vdd)
        assert slope == pytest.approx(vdd / 20e-12, rel=1e-3)
        assert window == pytest.approx(0.4 * 20e-12, rel=1e-3)
        with pytest.raises(detector_noise.NoiseError):
            detector_noise.edge_shape(time_axis, signal, 60e-12, not rising, vdd)


def test_edge_without_its_start_in_the_record_fails():
    vdd, time_axis = 0.7, np.arange(0, 100e-12, 0.5e-12)
    signal = ramp(time_axis, -15e-12, 20e-12, vdd, True)
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.edge_shape(time_axis, signal, -5e-12 + 0.5e-12, True, vdd)


def test_edge_from_a_node_short_of_its_rail_fails():
    # the node falls, rises only to 0.8 vdd, then falls again: the second edge has no start of its own
    vdd, time_axis = 0.7, np.arange(0, 300e-12, 0.5e-12)
    signal = (vdd - ramp(time_axis, 20e-12, 20e-12, vdd, True) + 0.8 * ramp(time_axis, 100e-12, 20e-12, vdd, True)
              - 0.8 * ramp(time_axis, 200e-12, 20e-12, vdd, True))
    slope, window = detector_noise.edge_shape(time_axis, signal, 30e-12, False, vdd)
    assert window == pytest.approx(8e-12, rel=1e-3)
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.edge_shape(time_axis, signal, 207.5e-12, False, vdd)


def chain_signals(time_axis, vdd, delays, path, period=1e-9, first=0.3e-9):
    """Each net of a path a delayed copy of a clock with 10 ps edges, inverted on its falling nets."""
    signals = {}
    for (name, rising), delay in zip(path, delays):
        clock = np.zeros_like(time_axis)
        for start in np.arange(first, time_axis[-1], period):
            clock += ramp(time_axis, start + delay, 10e-12, vdd, True)
            clock -= ramp(time_axis, start + delay + period / 2, 10e-12, vdd, True)
        signals[name] = clock if rising else vdd - clock
    return signals


def test_path_edges_take_the_edge_that_reaches_the_anchor():
    vdd = 0.7
    time_axis = np.arange(0, 3e-9, 1e-12)
    path = (("a", True), ("b", False), ("c", True), ("d", False))
    delays = (0.0, 20e-12, 45e-12, 80e-12)
    signals = chain_signals(time_axis, vdd, delays, path)
    found = detector_noise.path_edges(time_axis, signals, path, "c", 1.2e-9, vdd)
    # the anchor's first edge after 1.2 ns is the second clock's, and its neighbours follow it
    for (name, _), delay in zip(path, delays):
        assert found[name] == pytest.approx(1.3e-9 + delay + 5e-12, abs=1e-12)
    found = detector_noise.path_edges(time_axis, signals, path, "a", 0.35e-9, vdd)
    assert found["d"] == pytest.approx(1.3e-9 + 85e-12, abs=1e-12)


def test_path_edges_fail_on_a_net_that_never_switches():
    vdd = 0.7
    time_axis = np.arange(0, 2e-9, 1e-12)
    path = (("a", True), ("b", False), ("c", True))
    signals = chain_signals(time_axis, vdd, (0.0, 20e-12, 45e-12), path)
    signals["b"] = np.full_like(time_axis, vdd)
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.path_edges(time_axis, signals, path, "c", 0.5e-9, vdd)
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.path_edges(time_axis, signals, path, "e", 0.5e-9, vdd)


# Cells

def test_opened_div2_keeps_its_ports_first_and_frees_its_stack_nodes():
    text = (ROOT / "spice/div2.sp").read_text()
    opened, ports, internal, stack = detector_noise.opened_cell(text, "div2")
    assert ports == ["clk", "rst_n", "q", "qb", "vdd", "vss"]
    assert set(internal) == {"rst", "x", "a", "p", "b", "y", "o", "z"}
    assert set(stack) == {"x", "p", "y", "z"}
    assert opened.startswith(".subckt div2_open clk rst_n q qb vdd vss")
    assert opened.count("\nN") == text.count("\nN")


def test_opening_an_unknown_element_or_cell_fails():
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.opened_cell(".subckt odd a b\nLx a b 1n\n.ends odd\n", "odd")
    with pytest.raises(Exception):
        detector_noise.opened_cell((ROOT / "spice/div2.sp").read_text(), "div3")


# .noise records

def run_rc(tmp_path, resistance=10e3, capacitance=1e-15, vdd=0.7):
    """The RC's crossing from a transient, then the same measurement as the chain's edges."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    step = resistance * capacitance / 200
    stop = 10 * resistance * capacitance
    deck = f"""rc edge
vstep src 0 pwl(0 0 {step:.3e} {vdd})
r1 src out {resistance}
c1 out 0 {capacitance}
.control
tran {step:.3e} {stop:.3e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out)
.endc
.end
"""
    spice.run(deck, tmp_path, "rc")
    _, data = spice.read_wrdata(tmp_path / "rc.txt", 1, stop=stop)
    crossing = detector_noise.crossings(data[:, 0], data[:, 1], vdd / 2)[0]
    slope, window = detector_noise.edge_shape(data[:, 0], data[:, 1], crossing, True, vdd)
    dut = f"r1 src out {resistance}\nc1 out 0 {capacitance}\n"
    points = [{"src": vdd, "out": vdd / 2}]
    found = detector_noise.point_noise(tmp_path, "", vdd, dut, ["src", "out"], [], points, ["out"], tag="rc_noise")
    return found[0], slope, window


def test_rc_edge_against_kt_over_c(tmp_path):
    resistance, capacitance, vdd = 10e3, 1e-15, 0.7
    found, slope, window = run_rc(tmp_path, resistance, capacitance, vdd)
    assert found["capacitance"] == pytest.approx(capacitance, rel=1e-3)
    assert found["white"] == pytest.approx(4 * BOLTZMANN * KELVIN / resistance, rel=1e-3)
    assert found["flicker"] == 0
    assert slope == pytest.approx(vdd / 2 / (resistance * capacitance), rel=0.01)
    variance = detector_noise.edge_variance(found["white"], found["capacitance"], slope, window)
    known = BOLTZMANN * KELVIN / capacitance / slope ** 2
    # the window from 10% to 50% of an RC edge is RC ln(1.8), so this method reads 2 ln(1.8) kT/C
    assert variance / known == pytest.approx(2 * math.log(1.8), rel=0.02)
    assert 0.8 < variance / known < 1.25


def test_missing_or_garbled_noise_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        detector_noise.stage_densities(tmp_path / "absent.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Variables: 3\nNo. Points: 2\nValues:\n0 1\n")
    with pytest.raises(spice.SimulationError):
        detector_noise.stage_densities(tmp_path / "garbled.raw")


def test_noise_record_at_other_frequencies_fails(tmp_path):
    (tmp_path / "other.raw").write_text(
        "Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage\n\t2\tonoise_spectrum\tvoltage\n"
        "Values:\n 0\t2e6\n\t1e-12\n\t1e-12\n 1\t1e9\n\t1e-12\n\t1e-12\n")
    with pytest.raises(spice.SimulationError):
        detector_noise.stage_densities(tmp_path / "other.raw")


def test_noise_deck_refuses_an_output_that_is_not_held():
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.noise_deck("", 0.7, "r1 a b 1k\n", ["a", "b"], ["b"], [{"a": 0.7, "b": 0.35}], ["b"])


def test_missing_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "capacitance1 = 1e-15\n")
    with pytest.raises(detector_noise.NoiseError):
        detector_noise.point_noise(tmp_path, "", 0.7, "r1 a b 1k\n", ["a", "b"], [], [{"a": 0.7, "b": 0.35}], ["b"])
