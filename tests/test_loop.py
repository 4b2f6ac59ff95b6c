"""Tests of the loop bench's own figures, its record checks and its open-loop code search."""

import math

import numpy as np
import pytest

from moltick import loop, spice
from moltick.lock import LockError

PERIOD = loop.REFERENCE_PERIOD
VDD = 0.7
EDGE = 15e-12

# settled bias nodes as moltick.spice.bias_seed keeps them, so deck builders run no ngspice
BIAS_SEEDS = {None: {"iref": {"a": 0.424}, "hdr_ref": 0.337, "hdr_bias": 0.336, "mid": 0.336, "gate": 0.336,
                      "start": 0.330}}
START = 2.5e-9                     # half a period in, so the first reference edge is judged


def record(offset, current, cycles=loop.CYCLES, code_slope=0.0, seed=3, gear_steps=(30, 50)):
    """Reference and feedback clocks with fb 'offset' after ref, a code ramp, the gear stepping from
    3 a quarter period after the given reference edges, and a supply current.

    Samples are a 5 ps grid plus random times, so edges fall between samples as in ngspice."""
    stop = START + cycles * PERIOD + 0.5e-9
    time = np.unique(np.concatenate([np.arange(0, stop, 5e-12),
                                     np.random.default_rng(seed).uniform(0, stop, 4000), [stop]]))

    def clock(delay):
        rises = START + delay + PERIOD * np.arange(-1, cycles + 1)
        corners = np.column_stack([rises - EDGE / 2, rises + EDGE / 2,
                                   rises + PERIOD / 2 - EDGE / 2, rises + PERIOD / 2 + EDGE / 2]).ravel()
        return np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], rises.size))

    code = 50 + code_slope * time / PERIOD
    gear = 3.0 + sum(np.where(time > START + (edge + 0.25) * PERIOD, 1.0, 0.0) for edge in gear_steps)
    return time, clock(0.0), clock(offset), code, gear, current(time)


def steady(level):
    return lambda t: np.full_like(t, level)


# Figures

@pytest.mark.parametrize("offset_ps", [5.0, 7.3, -2.6])
def test_phase_error_off_the_grid(offset_ps):
    figures, _ = loop.summarize(*record(offset_ps * 1e-12, steady(-1e-3)), VDD)
    assert figures["phase_error_ps"] == pytest.approx(offset_ps, abs=0.01)
    assert figures["worst_last20_ps"] == pytest.approx(abs(offset_ps), abs=0.01)
    assert figures["error_pp40_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["cycles"] == loop.CYCLES


def test_power_known_answer():
    figures, _ = loop.summarize(*record(5e-12, steady(-2e-3)), VDD)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert figures["locked"] == 1


def test_power_sign_and_window():
    # the supply's current is negative in ngspice, and a step half-way through the last 40 cycles
    # must be averaged over that window only
    def current(t):
        return np.where(t < (loop.CYCLES - 19) * PERIOD, -1e-3, -3e-3)

    time, reference, feedback, code, gear, supply = record(0.0, current)
    figures, _ = loop.summarize(time, reference, feedback, code, gear, supply, VDD)
    edges = loop.lock.measure_waveforms(time, reference, feedback, VDD, PERIOD).reference_edges
    start, stop = edges[-41], edges[-1]
    split = (loop.CYCLES - 19) * PERIOD
    expected = VDD * (1e-3 * (split - start) + 3e-3 * (stop - split)) / (stop - start)
    assert figures["power_mw"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_codes_follow_reference_edges():
    _, cycles = loop.summarize(*record(0.0, steady(-1e-3), code_slope=0.01), VDD)
    edges = np.array([edge for edge, _, _, _ in cycles])
    codes = np.array([value for _, _, value, _ in cycles])
    assert np.allclose(codes, 50 + 0.01 * edges / PERIOD, atol=1e-6)
    assert edges[0] == pytest.approx(START, abs=0.1e-12)


def test_gear_of_each_cycle():
    # the gear steps a quarter period after edges 30 and 50, so edge 31 is the first at gear 4
    figures, cycles = loop.summarize(*record(0.0, steady(-1e-3)), VDD)
    gears = [gear for _, _, _, gear in cycles]
    assert gears[:31] == [3] * 31 and gears[31:51] == [4] * 20 and gears[51:] == [5] * (loop.CYCLES - 51)
    assert (figures["gear_end"], figures["tracking_cycles"]) == (5, loop.CYCLES - 51)


def test_settle_cycle_of_the_run():
    figures, _ = loop.summarize(*record(5e-12, steady(-1e-3)), VDD)
    assert figures["settle_cycle"] == 0
    assert loop.settle_or_nan(np.array([40e-12, 30e-12, 20e-12, 10e-12])) == 2
    assert math.isnan(loop.settle_or_nan(np.array([10e-12, 20e-12, 30e-12])))


def test_gear_never_tracking():
    figures, _ = loop.summarize(*record(0.0, steady(-1e-3), gear_steps=(loop.CYCLES - 10,)), VDD)
    assert (figures["gear_end"], figures["tracking_cycles"]) == (4, 0)


def test_gear_readback_out_of_range_fails():
    time, reference, feedback, code, gear, supply = record(0.0, steady(-1e-3))
    with pytest.raises(LockError, match="gear readback"):
        loop.summarize(time, reference, feedback, code, gear + 1.0, supply, VDD)


def test_cycle_table(tmp_path):
    path = tmp_path / "cycles.csv"
    loop.write_cycles(path, [(1e-9, 5e-12, 50.25, 3), (5e-9, -2e-12, 50.5, 4)])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,reference_s,phase_error_ps,code,gear"
    assert lines[1] == "0,1.000000e-09,5.0000,50.25000,3"
    assert lines[2] == "1,5.000000e-09,-2.0000,50.50000,4"


# Record checks

def test_too_short_record_fails():
    with pytest.raises(LockError):
        loop.summarize(*record(0.0, steady(-1e-3), cycles=30), VDD)


def test_record_cut_after_45_cycles_fails():
    time, reference, feedback, code, gear, current = record(0.0, steady(-1e-3))
    kept = time < START + 45 * PERIOD
    with pytest.raises(LockError, match=f"45 of the run's {loop.CYCLES}"):
        loop.summarize(time[kept], reference[kept], feedback[kept], code[kept], gear[kept], current[kept], VDD)


def test_record_missing_its_first_cycle_fails():
    time, reference, feedback, code, gear, current = record(0.0, steady(-1e-3))
    kept = time > START + 0.6 * PERIOD
    with pytest.raises(LockError):
        loop.summarize(time[kept], reference[kept], feedback[kept], code[kept], gear[kept], current[kept], VDD)


def test_missing_feedback_edge_fails():
    time, reference, feedback, code, gear, current = record(0.0, steady(-1e-3))
    feedback[(time > START + 29.75 * PERIOD) & (time < START + 30.75 * PERIOD)] = 0
    with pytest.raises(LockError):
        loop.summarize(time, reference, feedback, code, gear, current, VDD)


# Time step

@pytest.mark.parametrize("value, step", [(None, 7.5e-12), ("", 7.5e-12), ("2.5", 2.5e-12), (" 5 ", 5e-12)])
def test_time_step(monkeypatch, value, step):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if value is None:
        monkeypatch.delenv(loop.STEP_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(loop.STEP_VARIABLE, value)
    assert loop.time_step() == pytest.approx(step)


@pytest.mark.parametrize("corner, value, step", [("ff_cold", None, 5e-12), ("ss_hot", None, 7.5e-12),
                                                 ("ff_cold", "7.5", 7.5e-12), ("", None, 7.5e-12)])
def test_time_step_by_corner(monkeypatch, corner, value, step):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if value is None:
        monkeypatch.delenv(loop.STEP_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(loop.STEP_VARIABLE, value)
    assert loop.time_step() == pytest.approx(step)


@pytest.mark.parametrize("value", ["2.5ps", "fast", "0", "-5", "25"])
def test_bad_time_step_fails(monkeypatch, value):
    monkeypatch.setenv(loop.STEP_VARIABLE, value)
    with pytest.raises(SystemExit):
        loop.time_step()


@pytest.mark.parametrize("value, text", [(None, "tran 7.500e-12 "), ("2.5", "tran 2.500e-12 ")])
def test_closed_loop_deck_uses_the_step(monkeypatch, tmp_path, cells, value, text):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if value is None:
        monkeypatch.delenv(loop.STEP_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(loop.STEP_VARIABLE, value)
    env = {"header": "header.spice", "netlist": cells, "vdd": VDD, "bias_seeds": BIAS_SEEDS, "folder": tmp_path}
    deck = loop.closed_loop_deck(env, 4, 50 * 1024, 10e-9, 20e-9, "loop", ["v(fb)"])
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == [text + "2.000000e-08 uic"]


# Case of the run

@pytest.mark.parametrize("divide, lead, expected", [
    (None, None, (16, 100e-12)), ("12", "-60", (12, -60e-12)), (" 20 ", "35.5", (20, 35.5e-12)), ("", "", (16, 100e-12))])
def test_loop_case(monkeypatch, divide, lead, expected):
    for name, value in ((loop.DIVIDE_VARIABLE, divide), (loop.LEAD_VARIABLE, lead)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    case = loop.loop_case()
    assert case["divide"] == expected[0]
    assert case["reference_lead"] == pytest.approx(expected[1])


@pytest.mark.parametrize("divide, lead", [("13", "100"), ("22", "100"), ("10", "100"), ("sixteen", "100"),
                                          ("16", "5"), ("16", "-5"), ("16", "600"), ("16", "nan"), ("16", "60ps")])
def test_bad_loop_case_fails(monkeypatch, divide, lead):
    monkeypatch.setenv(loop.DIVIDE_VARIABLE, divide)
    monkeypatch.setenv(loop.LEAD_VARIABLE, lead)
    with pytest.raises(SystemExit):
        loop.loop_case()


@pytest.mark.parametrize("divide, levels", [(12, (0, 0, 0)), (16, (0, 1, 0)), (18, (1, 1, 0)), (20, (0, 0, 1))])
def test_divider_setting_follows_the_case(divide, levels):
    text = loop.static_controls(VDD, divide=divide)
    lines = {line.split()[0]: line.split()[1] for line in text.splitlines() if line.startswith("r_n")}
    assert [lines[f"r_n{index}"] == "vctl" for index in range(3)] == [bool(level) for level in levels]
    assert f"{VDD}" not in lines.values()


# Code search

def test_fraction_between_codes():
    assert loop.preset_fraction(249e-12, 251e-12, 250e-12) == pytest.approx(0.5)
    assert loop.preset_fraction(249e-12, 250e-12, 249.25e-12) == pytest.approx(0.25)


@pytest.mark.parametrize("target, fraction", [(248e-12, -0.5), (252e-12, 1.5)])
def test_fraction_beyond_the_pair_keeps_its_sign(target, fraction):
    assert loop.preset_fraction(249e-12, 251e-12, target) == pytest.approx(fraction)


@pytest.mark.parametrize("above", [249e-12, 248e-12])
def test_fraction_needs_a_slower_upper_code(above):
    with pytest.raises(spice.SimulationError):
        loop.preset_fraction(249e-12, above, 250e-12)


class Ring:
    """Open-loop ring for the code search: 1/f linear in band and fine, with a fine step that
    depends on the ring node of each unit, and a coarse-run error of 'coarse_ppm'."""

    UNIT = (0.40e-12, 0.43e-12, 0.47e-12)

    def __init__(self, base=151.3e-12, per_band=25.7e-12, coarse_ppm=0.0):
        self.base, self.per_band, self.coarse_ppm = base, per_band, coarse_ppm
        self.runs = []

    def period(self, band, code):
        return self.base + band * self.per_band + sum(self.UNIT[index % 3] for index in range(code))

    def frequency(self, env, band, code, tag, precise=False):
        self.runs.append((band, code, precise))
        error = 1 if precise else 1 + self.coarse_ppm * 1e-6
        return 1 / (self.period(band, code) * error)

    def expected(self, band, target_hz=loop.TARGET_HZ):
        """Accumulator and fractional unit step for the target on the given band."""
        target = 1 / target_hz
        for code in range(loop.FINE_UNITS - 1):
            low, high = self.period(band, code), self.period(band, code + 1)
            if low <= target < high:
                fraction = (target - low) / (high - low)
                return code * 1024 + int(round(fraction * 1024)), (1 / low - 1 / high) / target_hz
        raise AssertionError(f"band {band} does not hold the target")


@pytest.mark.parametrize("coarse_ppm", [0, 2000, -2000, 5000, -5000])
def test_code_search_known_answer(monkeypatch, coarse_ppm):
    ring = Ring(coarse_ppm=coarse_ppm)
    monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
    band, accumulator, lsb = loop.find_codes({})
    expected_accumulator, expected_lsb = ring.expected(3)
    assert (band, accumulator) == (3, expected_accumulator)
    assert lsb == pytest.approx(expected_lsb, rel=1e-9)
    assert len(ring.runs) == len(set(ring.runs))


@pytest.mark.parametrize("divide, band", [(12, 6), (20, 1)])
def test_code_search_at_other_divides(monkeypatch, divide, band):
    # the same ring holds 3.0 GHz on band 6 and 5.0 GHz on band 1, against 4.0 GHz on band 3
    ring = Ring()
    monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
    found_band, accumulator, lsb = loop.find_codes({"divide": divide})
    expected_accumulator, expected_lsb = ring.expected(found_band, divide / loop.REFERENCE_PERIOD)
    assert (found_band, accumulator) == (band, expected_accumulator)
    assert lsb == pytest.approx(expected_lsb, rel=1e-9)


@pytest.mark.parametrize("coarse_ppm", [5000, -5000])
def test_code_search_moves_to_the_pair_holding_the_target(monkeypatch, coarse_ppm):
    # a coarse error of 0.5% puts the first precise code about 3 units off, on either side
    ring = Ring(coarse_ppm=coarse_ppm)
    monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
    _, accumulator, _ = loop.find_codes({})
    precise = sorted(code for _, code, is_precise in ring.runs if is_precise)
    below = accumulator // 1024
    assert below in precise and below + 1 in precise
    assert len(precise) > 2


def test_code_search_fraction_at_both_ends_of_a_unit(monkeypatch):
    for shift in (0.02, 0.98):
        ring = Ring()
        target = 1 / loop.TARGET_HZ
        code = ring.expected(3)[0] // 1024
        low, high = ring.period(3, code), ring.period(3, code + 1)
        ring.base += target - (low + shift * (high - low))
        monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
        assert loop.find_codes({})[1] == code * 1024 + round(shift * 1024)


@pytest.mark.parametrize("base, per_band", [(10e-12, 12e-12), (400e-12, 25.7e-12)])
def test_code_search_beyond_the_bank_fails(monkeypatch, base, per_band):
    ring = Ring(base=base, per_band=per_band)
    monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
    with pytest.raises(spice.SimulationError):
        loop.find_codes({})


@pytest.mark.parametrize("base, coarse_ppm", [(14.3e-12, 4000), (250.3e-12, -4000)])
def test_code_search_never_clamps_at_the_end_codes(monkeypatch, base, coarse_ppm):
    # the coarse runs put 4.0 GHz inside the bank, but it lies past code 127 of band 15 or below
    # code 0 of band 0
    ring = Ring(base=base, per_band=12e-12, coarse_ppm=coarse_ppm)
    monkeypatch.setattr(loop, "open_loop_frequency", ring.frequency)
    with pytest.raises(spice.SimulationError, match="end of the bank"):
        loop.find_codes({})


# Interface

def test_run_returns_figures_and_record(monkeypatch, tmp_path, cells):
    monkeypatch.setattr(loop, "COSIM_LIBRARY", tmp_path / "cosim.so")
    (tmp_path / "cosim.so").write_text("")
    monkeypatch.setattr(loop, "find_codes", lambda env: (4, 50 * 1024 + 100, 0.0017))
    monkeypatch.setattr(loop, "first_feedback_edge", lambda env, band, accumulator: 6.3e-9)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: "")
    time, reference, feedback, code, gear, current = record(3e-12, steady(-2e-3), code_slope=0.01)
    data = np.column_stack([time, reference, feedback, code, gear, current, np.zeros_like(time)])
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns, stop: (None, data))

    result = loop.run({"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path / "run",
                       "bias_seeds": BIAS_SEEDS})
    assert (result["band"], result["accumulator"], result["divide"]) == (4, 50 * 1024 + 100, 16)
    assert result["preset_code"] == pytest.approx(50 + 100 / 1024)
    assert result["lsb"] == 0.0017
    assert result["errors_s"].shape == result["codes"].shape == result["gears"].shape == (loop.CYCLES,)
    assert np.allclose(result["errors_s"], 3e-12, atol=0.01e-12)
    assert result["codes"][1] - result["codes"][0] == pytest.approx(0.01)
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert set(loop.PRINTED) <= set(result)
    assert (tmp_path / "run" / "loop_cycles.csv").is_file()


def test_loop_deck_merges_the_far_fine_units_under_a_guard(tmp_path, cells):
    env = {"header": "header.spice", "netlist": cells, "vdd": VDD, "bias_seeds": BIAS_SEEDS, "folder": tmp_path}
    deck = loop.closed_loop_deck(env, 4, 63 * 1024 + 700, 10e-9, 20e-9, "loop", ["v(fb)"])
    assert f".include {tmp_path / 'loop_cells.spice'}\n" in deck
    merged = (tmp_path / "loop_cells.spice").read_text()
    assert "Nfine55 " in merged and "Nfine71 " in merged and "Nfine54 " not in merged and "Nfine72 " not in merged
    guard = deck[deck.index("bguard"):deck.index("* DUT")]
    # unit 0 leads the merged on units of n1, unit 72 the off units of n1
    assert "abs(v(drive3)-v(drive0))" in guard and "abs(v(drive75)-v(drive72))" in guard
    assert "v(drive60)" not in guard


def test_loop_deck_shunts_every_node(tmp_path, cells):
    env = {"header": "header.spice", "netlist": cells, "vdd": VDD, "bias_seeds": BIAS_SEEDS, "folder": tmp_path}
    deck = loop.closed_loop_deck(env, 4, 50 * 1024, 10e-9, 20e-9, "loop", ["v(fb)"])
    assert spice.SHUNTS in deck


def test_guard_fails_when_a_merged_line_moves():
    loop.check_guard(np.array([0.0, 0.01, 0.0]))
    with pytest.raises(loop.spice.SimulationError):
        loop.check_guard(np.array([0.0, 1.0, 0.0]))
    with pytest.raises(loop.spice.SimulationError):
        loop.check_guard(np.array([]))


def test_top_instance_follows_the_top_level_ports():
    text = (loop.ROOT / "spice" / "moltick.sp").read_text().replace("\n+", " ")
    declared = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt moltick "))
    fine = [f"fine{index}" for index in range(128)]
    band = [f"band{index}" for index in range(4)]
    used = " ".join(loop.top_instance(fine, band).replace("\n+", " ").split()).split()[1:-1]
    renamed = {"ref_pin": "ref", "supply": "vdda", "0": "vss"}
    assert [renamed.get(net, net) for net in used] == declared
    assert declared[:7] == ["ref", "en", "hdr_off", "hdr_hold", "iref_en", "div_rst_n", "cnt_rst_n"]


def test_static_controls_are_the_running_mode():
    text = loop.static_controls(VDD)
    assert "r_hdr_off 0 hdr_off " in text and "r_hdr_hold 0 hdr_hold " in text
    assert "r_div_rst_n vctl div_rst_n " in text and "r_iref_en vctl iref_en " in text
