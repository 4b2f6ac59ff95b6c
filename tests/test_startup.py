"""Tests of the start-up bench's measures and decks."""

import numpy as np
import pytest

from moltick import spice, startup

VDD = 0.7


def test_crossing_after_finds_the_edge_asked_for():
    time = np.linspace(0, 10e-9, 11)
    pulse = np.array([0, 0, 0.7, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    assert startup.crossing_after(time, pulse, 0.35, 0, True) == pytest.approx(1.5e-9)
    assert startup.crossing_after(time, pulse, 0.35, 0, False) == pytest.approx(4.5e-9)
    assert startup.crossing_after(time, pulse, 0.35, 2e-9, True) == pytest.approx(6.5e-9)
    with pytest.raises(startup.StartupError):
        startup.crossing_after(time, pulse, 0.35, 9e-9, True)


@pytest.mark.parametrize("broken", [np.full(11, np.nan), np.zeros(10)])
def test_crossing_after_refuses_a_garbled_record(broken):
    with pytest.raises(startup.StartupError):
        startup.crossing_after(np.linspace(0, 1e-8, 11), broken, 0.35, 0, True)


def test_value_at_stays_inside_the_record():
    time = np.array([0, 1e-9, 2e-9])
    assert startup.value_at(time, [0.1, 0.2, 0.4], 1.5e-9) == pytest.approx(0.3)
    with pytest.raises(startup.StartupError):
        startup.value_at(time, [0.1, 0.2, 0.4], 2.5e-9)


@pytest.mark.parametrize("tau", [9e-6, 4.5e-6])
@pytest.mark.parametrize("kick", [10e-3, -10e-3])
def test_decay_time_constant_reads_a_known_exponential(tau, kick):
    time = np.linspace(0, 60e-6, 1201)
    values = 0.336 + kick * np.exp(-time / tau)
    assert startup.decay_time_constant(time, values, 0.336) == pytest.approx(tau, rel=1e-3)


def test_decay_time_constant_refuses_a_record_that_does_not_decay():
    time = np.linspace(0, 60e-6, 1201)
    with pytest.raises(startup.StartupError):
        startup.decay_time_constant(time, 0.336 + 1e-3 * np.exp(time / 9e-6), 0.336)
    with pytest.raises(startup.StartupError):
        startup.decay_time_constant(time[:20], 0.336 + 1e-2 * np.exp(-time[:20] / 9e-6), 0.336)
    with pytest.raises(startup.StartupError):
        startup.decay_time_constant(time, np.full_like(time, 0.336), 0.336)


def test_sensitivity_has_its_sign_and_size():
    assert startup.sensitivity(3.99e9, 4.01e9, 5e-3) == pytest.approx(0.5)
    assert startup.sensitivity(4.01e9, 3.99e9, 5e-3) == pytest.approx(-0.5)
    with pytest.raises(startup.StartupError):
        startup.sensitivity(0, 4e9, 5e-3)


def start_record(copies_off, bypass_off, bias_after, after_enable=None):
    """A start record with en rising at ENABLE_AT, the copies and the bypass turning off at the
    given times after it, and the filter at bias_after once the bypass is off."""
    stop = startup.ENABLE_AT + (after_enable or startup.START_STOP)
    time = np.linspace(0, stop, 20001)
    enabled = startup.ENABLE_AT
    step = lambda at, rising: np.where(time > at, VDD, 0.0) if rising else np.where(time > at, 0.0, VDD)
    fast = np.where(time < enabled, 0.0, step(enabled + copies_off, False))
    bypass = np.where(time < enabled, 0.0, step(enabled + bypass_off, False))
    bias = np.where(time > enabled + bypass_off, bias_after, 0.3371)
    names = ["time", "v(hdr_bias)", "v(hdr_ref)", "v(iref_en)", "v(xiref.fast)", "v(xiref.bypass)"]
    return names, np.column_stack([time, bias, np.full_like(time, 0.3371), step(enabled, True), fast, bypass])


def fake_start(monkeypatch, names, data):
    """Runs that record nothing and a reader that hands back the record up to the run's stop, with
    the pieced start failing so that the whole run is taken."""
    decks = []

    def failing(env):
        raise startup.StartupError("no pieces here")

    monkeypatch.setattr(startup, "pieced_start", failing)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decks.append(deck) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns, stop=None: (
        names, data[data[:, 0] <= stop * (1 + 1e-9)]))
    return decks


def test_fast_start_times_both_phases(monkeypatch, tmp_path, cells):
    fake_start(monkeypatch, *start_record(270e-9, 1300e-9, 0.3375))
    env = {"header": "h.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path}
    first, second, bias = startup.fast_start(env)
    assert first == pytest.approx(270e-9, abs=0.5e-9) and second == pytest.approx(1300e-9, abs=0.5e-9)
    assert bias == pytest.approx(0.3375)


def test_fast_start_runs_once_when_the_start_ends_in_the_record(monkeypatch, tmp_path, cells):
    decks = fake_start(monkeypatch, *start_record(316e-9, 1547e-9, 0.3531, startup.LONGEST_STOP))
    env = {"header": "h.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path}
    first, second, bias = startup.fast_start(env)
    assert len(decks) == 1 and second == pytest.approx(1547e-9, abs=0.5e-9) and bias == pytest.approx(0.3531)
    assert f"tran 7.500e-11 {startup.ENABLE_AT + startup.START_STOP:.6e} " in decks[0]


@pytest.mark.parametrize("bypass_off", [1.9e-6, startup.START_STOP - 10e-9])
def test_fast_start_runs_again_for_a_late_end(monkeypatch, tmp_path, cells, bypass_off):
    decks = fake_start(monkeypatch, *start_record(400e-9, bypass_off, 0.3375, startup.LONGEST_STOP))
    env = {"header": "h.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path}
    first, second, bias = startup.fast_start(env)
    assert len(decks) == 2 and f" {startup.ENABLE_AT + startup.LONGEST_STOP:.6e} " in decks[1]
    assert first == pytest.approx(400e-9, abs=0.5e-9) and second == pytest.approx(bypass_off, abs=0.5e-9)
    assert bias == pytest.approx(0.3375)


def test_fast_start_refuses_phases_out_of_order(monkeypatch, tmp_path, cells):
    fake_start(monkeypatch, *start_record(1300e-9, 270e-9, 0.3375))
    with pytest.raises(startup.StartupError):
        startup.fast_start({"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path})


def test_fast_start_refuses_a_record_without_the_bypass(monkeypatch, tmp_path, cells):
    names, data = start_record(270e-9, 1300e-9, 0.3375)
    fake_start(monkeypatch, names[:-1], data[:, :-1])
    with pytest.raises(startup.StartupError):
        startup.fast_start({"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path})


def test_fast_start_refuses_a_bypass_that_never_opens(monkeypatch, tmp_path, cells):
    decks = fake_start(monkeypatch, *start_record(270e-9, 3e-6, 0.3375, startup.LONGEST_STOP))
    with pytest.raises(startup.StartupError, match="no falling crossing"):
        startup.fast_start({"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path})
    assert len(decks) == 2


def test_fast_start_refuses_a_bias_past_the_longest_record(monkeypatch, tmp_path, cells):
    fake_start(monkeypatch, *start_record(270e-9, startup.LONGEST_STOP - 5e-9, 0.3375, startup.LONGEST_STOP))
    with pytest.raises(startup.StartupError, match="after the bypass opens"):
        startup.fast_start({"header": "h", "netlist": cells, "vdd": VDD, "folder": tmp_path})


def test_start_deck_ramps_the_supply_and_loads_en():
    deck = startup.start_deck({"header": "/run/h.spice", "netlist": "/run/cells.spice", "vdd": VDD})
    assert "vsupply supply 0 pwl(0 0 1.0000e-07 0.7)" in deck and "c_en iref_en 0 10f" in deck
    assert "xiref iref_en hdr_bias hdr_ref supply 0 iref" in deck
    assert "xring r1 r2 r3 hdr_bias hdr_ref hdr_off hdr_hold supply 0 ring" in deck
    assert "r_hdr_off 0 hdr_off" in deck and "r_hdr_hold 0 hdr_hold" in deck
    assert "asap7" not in deck and ".pm" not in deck


def test_start_runs_cover_the_row():
    assert startup.START_STOP - startup.AFTER_END > 1.55e-6
    assert startup.LONGEST_STOP - startup.AFTER_END >= 2.0e-6


def fake_shift(monkeypatch, tmp_path, hz_per_volt):
    """DCO runs whose ring runs at 4 GHz plus hz_per_volt times the filter's shift from its seed."""
    seed = {"iref": {"a": 0.424}, "hdr_ref": 0.337, "hdr_bias": 0.336, "mid": 0.336, "gate": 0.336, "start": 0.330}
    monkeypatch.setattr(spice, "bias_seed", lambda env: seed)
    runs = []

    def deck(env, segments, tag, start, step):
        runs.append((tag, env["bias_seeds"][None]["start"] - seed["start"], segments[0], step))
        return tag, [(0.0, segments[0].settle, segments[0].settle + segments[0].measure)]

    def record(path, columns, stop=None):
        hz = 4e9 + hz_per_volt * runs[-1][1]
        time = np.arange(0, stop, 1e-12)
        return ["time", "v(r1)"], np.column_stack([time, VDD / 2 * (1 + np.sin(2 * np.pi * hz * time + 0.3))])

    monkeypatch.setattr(startup.osc, "dco_deck", deck)
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(spice, "read_wrdata", record)
    return {"header": "h", "netlist": "n", "vdd": VDD, "folder": tmp_path}, seed, runs


def test_ring_sensitivity_from_runs_either_side(monkeypatch, tmp_path):
    env, seed, runs = fake_shift(monkeypatch, tmp_path, -4e9 * 2.5)
    per_volt, hz = startup.ring_sensitivity(env, 4, 65)
    assert per_volt == pytest.approx(-2.5, rel=2e-3) and hz == pytest.approx(4e9, rel=1e-4)
    assert [run[1] for run in runs] == pytest.approx([-startup.SHIFT, startup.SHIFT])
    assert [run[0] for run in runs] == ["start_shift-", "start_shift+"] and seed["start"] == 0.330
    assert runs[0][2].band == 4 and runs[0][2].code == 65 and runs[0][3] == startup.SHIFT_STEP


def test_ring_sensitivity_has_the_sign_of_the_ring(monkeypatch, tmp_path):
    env, _, _ = fake_shift(monkeypatch, tmp_path, 4e9 * 1.0)
    assert startup.ring_sensitivity(env, 4, 65)[0] == pytest.approx(1.0, rel=2e-3)


def test_running_deck_kicks_the_filter_only_for_the_decay():
    env = {"header": "h", "netlist": "n", "vdd": VDD}
    assert ".ic " not in startup.running_deck(env) and "\nop\n" in startup.running_deck(env)
    assert ".ic v(hdr_bias)=0.346000" in startup.running_deck(env, "tau", 0.346)


def test_running_bias_needs_its_line(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "hdr_bias = 3.358e-01\n")
    env = {"header": "h", "netlist": "n", "vdd": VDD, "folder": tmp_path}
    assert startup.running_bias(env) == pytest.approx(0.3358)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "hdr_ref = 3.371e-01\n")
    with pytest.raises(startup.StartupError):
        startup.running_bias(env)


def test_model_start_gives_the_model_its_units(monkeypatch):
    monkeypatch.setattr(startup, "measure", lambda env, point=None: {"start_offset_pct": -0.25, "bias_tau_us": 9.0,
                                                                     "fast_start_ns": 1300.0})
    assert startup.model_start({}) == pytest.approx({"start_offset": -0.0025, "bias_tau_s": 9e-6,
                                                     "fast_start_s": 1.3e-6})


def test_measure_turns_a_high_filter_into_a_slow_ring(monkeypatch):
    monkeypatch.setattr(startup, "running_bias", lambda env: 0.3358)
    monkeypatch.setattr(startup, "fast_start", lambda env: (270e-9, 1300e-9, 0.3371))
    monkeypatch.setattr(startup, "filter_time_constant", lambda env, running: 9e-6)
    monkeypatch.setattr(startup, "ring_sensitivity", lambda env, band, code: (-1.4, 4.0e9))
    found = startup.measure({}, point=(4, 64.6))
    assert found["band"] == 4 and found["fine"] == 65
    assert found["bias_error_mv"] == pytest.approx(1.3)
    assert found["sensitivity_pct_mv"] == pytest.approx(-0.14)
    assert found["start_offset_pct"] == pytest.approx(-0.182)


# Pieces of the start run

def test_handover_time_extrapolates_a_falling_timer():
    time = np.linspace(0, 100e-9, 201)
    timer = 0.7 - 1.5e6 * time
    assert startup.handover_time(time, timer, 0.434) == pytest.approx((0.7 - 0.434) / 1.5e6, rel=1e-6)
    with pytest.raises(startup.StartupError, match="does not fall"):
        startup.handover_time(time, 0.3 + 1.5e6 * time, 0.434)
    with pytest.raises(startup.StartupError, match="already"):
        startup.handover_time(time, timer, 0.6)
    with pytest.raises(startup.StartupError):
        startup.handover_time(time[:4], timer[:4], 0.434)


def test_node_joins_pieces_without_their_repeated_first_points():
    pieces = [(np.array([0.0, 1.0, 2.0]), {"a": np.array([0.0, 1.0, 2.0])}),
              (np.array([2.0, 2.5, 3.0]), {"a": np.array([2.0, 2.5, 3.0])})]
    time, values = startup.node(pieces, "a")
    assert list(time) == [0.0, 1.0, 2.0, 2.5, 3.0] and list(values) == [0.0, 1.0, 2.0, 2.5, 3.0]
    with pytest.raises(startup.StartupError, match="keeps no b"):
        startup.node(pieces, "b")
    pieces.append((np.array([2.5, 2.6]), {"a": np.array([0.0, 0.0])}))
    with pytest.raises(startup.StartupError, match="do not follow"):
        startup.node(pieces, "a")


def analytic_pieces(monkeypatch, slope, threshold, runs):
    """run_piece standing in for ngspice: a timer falling from vdd at slope from t = 0 and a switch that
    falls 2 ns after the timer crosses threshold."""
    def run_piece(env, pieces, tag, steps, length, state):
        start = pieces[-1][0][-1] if pieces else 0.0
        time = np.linspace(start, start + length, 201)
        timer = np.maximum(VDD - slope * time, 0.0)
        crossing = (VDD - threshold) / slope + 2e-9
        pieces.append((time, {"timer": timer, "switch": np.where(time < crossing, VDD, 0.0)}))
        runs.append((tag, steps[0], length))
        return {"timer": float(timer[-1])}

    monkeypatch.setattr(startup, "run_piece", run_piece)


@pytest.mark.parametrize("slope", [1.3e6, 0.33e6])
def test_coarse_run_stops_short_of_the_switch(monkeypatch, slope):
    runs = []
    analytic_pieces(monkeypatch, slope, 0.35, runs)
    pieces = []
    startup.run_piece({}, pieces, "look", [startup.COARSE_STEP], startup.LOOK, None)
    startup.coarse_then_fine({"vdd": VDD}, pieces, {}, "first", "timer", "switch", 40e-9)
    coarse = [run for run in runs if run[0].endswith("_coarse")]
    fine = [run for run in runs if "_fine" in run[0]]
    handover = startup.LOOK + coarse[0][2]
    assert VDD - slope * handover == pytest.approx(startup.HANDOVER * VDD, abs=1e-6)
    assert all(run[1] == startup.FINE_STEPS[0] for run in fine)
    end = handover + len(fine) * startup.FINE_PIECE
    switch = (VDD - 0.35) / slope + 2e-9
    assert switch + 40e-9 <= end < switch + 40e-9 + startup.FINE_PIECE


def test_coarse_then_fine_refuses_a_switch_that_falls_while_coarse(monkeypatch):
    runs = []
    analytic_pieces(monkeypatch, 1.3e6, 0.5, runs)
    pieces = []
    startup.run_piece({}, pieces, "look", [startup.COARSE_STEP], startup.LOOK, None)
    with pytest.raises(startup.StartupError, match="fell during the coarse run"):
        startup.coarse_then_fine({"vdd": VDD}, pieces, {}, "first", "timer", "switch", 40e-9)


def test_coarse_then_fine_refuses_a_switch_that_never_falls(monkeypatch):
    runs = []
    analytic_pieces(monkeypatch, 1.3e6, -1.0, runs)
    pieces = []
    startup.run_piece({}, pieces, "look", [startup.COARSE_STEP], startup.LOOK, None)
    with pytest.raises(startup.StartupError, match="still high"):
        startup.coarse_then_fine({"vdd": VDD}, pieces, {}, "first", "timer", "switch", 40e-9)


def test_run_piece_tries_the_finer_step_after_timestep_too_small(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, name):
        step = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[1])
        tried.append(step)
        if step > 50e-12:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.59e-08\n")
            raise spice.SimulationError("exited with 1")
        return ""

    time = np.linspace(0, 60e-9, 101)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, columns, stop=None: (
        ["time", "time", "xiref.timer", "xiref.b#dint", "supply"],
        np.column_stack([time, time, np.full_like(time, 0.4), time, np.full_like(time, VDD)])))
    env = {"header": "h", "netlist": "n", "vdd": VDD, "folder": tmp_path}
    pieces = [(np.array([0.0, 100e-9]), {})]
    state = startup.run_piece(env, pieces, "start_first_fine0", startup.FINE_STEPS, 60e-9, {"xiref.timer": 0.41})
    assert tried == pytest.approx([75e-12, 25e-12]) and state == {"xiref.timer": 0.4}
    assert pieces[-1][0][0] == pytest.approx(100e-9) and pieces[-1][0][-1] == pytest.approx(160e-9)


def test_run_piece_stops_on_other_failures(monkeypatch, tmp_path):
    def run(deck, folder, name):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("exited with 1")

    monkeypatch.setattr(spice, "run", run)
    env = {"header": "h", "netlist": "n", "vdd": VDD, "folder": tmp_path}
    with pytest.raises(spice.SimulationError):
        startup.run_piece(env, [], "start_ramp", startup.FINE_STEPS, 60e-9, None)


def test_piece_deck_starts_from_the_ramp_or_from_a_state():
    env = {"header": "h", "netlist": "n", "vdd": VDD}
    first = startup.piece_deck(env, "start_ramp", 0.5e-9, 300e-9, None)
    later = startup.piece_deck(env, "start_first_fine0", 75e-12, 60e-9, {"hdr_bias": 0.3371})
    assert "vsupply supply 0 pwl(0 0 1.0000e-07 0.7)" in first and ".ic" not in first
    assert "vsupply supply 0 0.7\n" in later and "v_en en_src 0 0.7\n" in later
    assert ".ic v(hdr_bias)=0.3371\n" in later and "uic" not in later and "c_en iref_en 0 10f" in later


def test_fast_start_takes_the_whole_run_where_the_pieces_fail(monkeypatch, tmp_path):
    names, data = start_record(316e-9, 1547e-9, 0.3531, startup.LONGEST_STOP)
    monkeypatch.setattr(startup, "pieced_start", lambda env: (names, data))
    first, second, bias = startup.fast_start({"vdd": VDD})
    assert first == pytest.approx(316e-9, abs=0.5e-9) and second == pytest.approx(1547e-9, abs=0.5e-9)
    decks = fake_start(monkeypatch, names, data)
    env = {"header": "h.spice", "netlist": "n", "vdd": VDD, "folder": tmp_path}
    assert startup.fast_start(env)[1] == pytest.approx(1547e-9, abs=0.5e-9) and len(decks) == 1
