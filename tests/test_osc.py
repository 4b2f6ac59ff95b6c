"""Tests of the oscillator bench's measurements, on signals and tuning curves with known answers."""

import numpy as np
import pytest

from moltick import osc
from moltick.osc import OscError

VDD = 0.7

# settled bias nodes as moltick.spice.bias_seed keeps them, so deck builders run no ngspice
BIAS_SEEDS = {None: {"iref": {"a": 0.424}, "hdr_ref": 0.337, "hdr_bias": 0.336, "mid": 0.336, "gate": 0.336,
                      "start": 0.330}}


def ring_wave(frequency_hz, stop, start=0.0, step=3e-12, seed=5):
    """A clipped sine with irregular sample times, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([np.arange(start, stop, step), rng.uniform(start, stop, 500)]))
    phase = 2 * np.pi * np.cumsum(np.concatenate([[0], np.diff(time) * np.interp(time[1:], *frequency_hz)]))
    return time, VDD / 2 + 0.6 * VDD * np.clip(np.sin(phase + 0.3), -0.8, 0.8)


def model_period(band, code):
    """Period of a made-up DCO: 1/f linear in band and code with a little curvature in the code."""
    return 125e-12 * (1 + 0.15 * band + 0.0028 * code + 2e-6 * code ** 2)


def model_rows(codes=osc.SWEEP_CODES, period=model_period):
    return [(band, code, 1 / period(band, code)) for band in range(osc.BANDS) for code in codes]


# Frequency from a waveform

def test_frequency_of_a_steady_wave():
    time, wave = ring_wave(([0, 1], [4.2e9, 4.2e9]), 3e-9)
    assert osc.frequency(time, wave, VDD / 2, 0.5e-9, 3e-9) == pytest.approx(4.2e9, rel=2e-4)


def test_frequency_follows_its_window():
    # 3 GHz then 6 GHz; each window must see only its own part
    time, wave = ring_wave(([0, 2e-9, 2.001e-9, 1], [3e9, 3e9, 6e9, 6e9]), 4e-9)
    assert osc.frequency(time, wave, VDD / 2, 0.2e-9, 1.9e-9) == pytest.approx(3e9, rel=5e-4)
    assert osc.frequency(time, wave, VDD / 2, 2.1e-9, 4e-9) == pytest.approx(6e9, rel=5e-4)


def test_frequency_needs_two_edges():
    time, wave = ring_wave(([0, 1], [1e9, 1e9]), 3e-9)
    with pytest.raises(OscError):
        osc.frequency(time, wave, VDD / 2, 0.5e-9, 1.3e-9)
    assert osc.frequency(time, wave, VDD / 2, 0.5e-9, 2.3e-9) == pytest.approx(1e9, rel=1e-3)


def test_frequency_of_a_dead_ring_fails():
    time = np.linspace(0, 2e-9, 400)
    with pytest.raises(OscError):
        osc.frequency(time, np.full_like(time, 0.31), VDD / 2, 0, 2e-9)


def test_frequency_of_a_garbled_record_fails():
    time, wave = ring_wave(([0, 1], [4e9, 4e9]), 2e-9)
    wave[100] = np.nan
    with pytest.raises(OscError):
        osc.frequency(time, wave, VDD / 2, 0, 2e-9)


# Code for a target

def test_code_for_a_target_on_a_curved_band():
    codes = [0, 64, 128]
    target = 1 / model_period(3, 37.3)
    hz = [1 / model_period(3, code) for code in codes]
    assert osc.code_for(codes, hz, target) == pytest.approx(37.3, abs=1e-6)


def test_code_for_uses_the_nearest_codes():
    # with codes either side of the target measured, a far code no longer bends the answer
    codes = [0, 64, 90, 91, 128]
    hz = [1 / model_period(2, code) for code in codes]
    hz[0] *= 1.02
    assert osc.code_for(codes, hz, 1 / model_period(2, 90.4)) == pytest.approx(90.4, abs=0.01)


def test_code_for_beyond_the_band_leaves_the_rails():
    codes = [0, 64, 128]
    linear = lambda code: 200e-12 + 0.5e-12 * code
    hz = [1 / linear(code) for code in codes]
    assert osc.code_for(codes, hz, 1 / linear(140)) == pytest.approx(140, abs=1e-6)
    assert osc.code_for(codes, hz, 1 / linear(-20)) == pytest.approx(-20, abs=1e-6)


def test_code_for_rejects_a_rising_frequency():
    with pytest.raises(OscError):
        osc.code_for([0, 64, 128], [4e9, 4.5e9, 5e9], 4.2e9)


def test_code_for_rejects_missing_points():
    with pytest.raises(OscError):
        osc.code_for([0, 128], [5e9, 4e9], 4.5e9)
    with pytest.raises(OscError):
        osc.code_for([0, 64, 128], [5e9, np.nan, 4e9], 4.5e9)


# Overlap, rail margin and nearest band

def test_overlap_known_bands():
    high = [10e9, 9e9, 8e9]
    low = [8.5e9, 7.4e9, 6.0e9]
    # pair 0 shares 9.0 - 8.5 of the wider 1.6 GHz, pair 1 shares 8.0 - 7.4 of 2.0 GHz
    assert osc.overlap_pct(high, low) == pytest.approx([31.25, 30.0])


def test_overlap_worst_pair_in_either_order():
    high = np.array([10e9, 9e9, 8e9, 7e9])
    low = np.array([8.9e9, 7.5e9, 6.3e9, 5.2e9])
    forward = osc.overlap_pct(high, low)
    backward = osc.overlap_pct(high[::-1], low[::-1])
    assert np.argmin(forward) == 0 and forward.min() == pytest.approx(100 * 0.1 / 1.5)
    assert np.argmin(backward) == 2 and backward.min() == pytest.approx(forward.min())


def test_overlap_gap_is_negative():
    assert osc.overlap_pct([10e9, 8e9], [9e9, 7e9])[0] == pytest.approx(-100.0)


def test_overlap_rejects_a_band_that_rises():
    with pytest.raises(OscError):
        osc.overlap_pct([10e9, 8e9], [11e9, 7e9])


def test_rail_margin():
    assert osc.rail_margin_pct(32) == pytest.approx(25.0)
    assert osc.rail_margin_pct(100) == pytest.approx(21.875)
    assert osc.rail_margin_pct(-6.4) == pytest.approx(-5.0)
    assert osc.rail_margin_pct(64) == pytest.approx(50.0)


def test_nearest_band():
    middle = [6e9, 5.2e9, 4.5e9, 3.9e9]
    assert osc.nearest_band(middle, 4.0e9) == 3
    assert osc.nearest_band(middle, 4.3e9) == 2
    assert osc.nearest_band(middle[::-1], 4.3e9) == 1


# Bench figures from a tuning record

def expected_code(band, target_hz):
    roots = np.roots([125e-12 * 2e-6, 125e-12 * 0.0028, 125e-12 * (1 + 0.15 * band) - 1 / target_hz])
    return float(roots[np.argmin(np.abs(roots - 64))].real)


def test_figures_of_a_known_dco():
    found = osc.figures(model_rows())
    assert found["fmax_ghz"] == pytest.approx(8.0, rel=1e-9)
    assert found["fmin_ghz"] == pytest.approx(1 / model_period(15, 128) / 1e9, rel=1e-9)

    spans = [1 / model_period(b, 0) - 1 / model_period(b, 128) for b in range(16)]
    shared = [1 / model_period(b + 1, 0) - 1 / model_period(b, 128) for b in range(15)]
    overlaps = [100 * s / max(spans[b], spans[b + 1]) for b, s in enumerate(shared)]
    assert found["overlap_min_pct"] == pytest.approx(min(overlaps))
    assert found["overlap_worst_band"] == int(np.argmin(overlaps))

    middle = [1 / model_period(b, 64) for b in range(16)]
    margins = [osc.rail_margin_pct(expected_code(osc.nearest_band(middle, t), t)) for t in (3e9, 5e9)]
    assert found["rail_margin_3ghz_pct"] == pytest.approx(margins[0], abs=0.05)
    assert found["rail_margin_5ghz_pct"] == pytest.approx(margins[1], abs=0.05)
    assert found["rail_margin_pct"] == pytest.approx(min(margins), abs=0.05)

    band = osc.nearest_band(middle, 4e9)
    code = expected_code(band, 4e9)
    assert found["band_4ghz"] == band
    assert found["fine_4ghz"] == pytest.approx(code, abs=0.02)
    slope = 125e-12 * (0.0028 + 4e-6 * code)
    assert found["fine_lsb_pct"] == pytest.approx(100 * slope * 4e9, rel=1e-3)
    assert found["band_step_pct"] == pytest.approx(100 * 125e-12 * 0.15 * 4e9, rel=1e-3)


@pytest.mark.parametrize("worse", ["3ghz", "5ghz"])
def test_rail_margin_takes_the_worse_target(worse):
    # scaling the whole DCO moves each target to another place on its band
    scale = 0.96 if worse == "3ghz" else 1.04
    found = osc.figures(model_rows(period=lambda band, code: scale * model_period(band, code)))
    other = "5ghz" if worse == "3ghz" else "3ghz"
    assert found[f"rail_margin_{worse}_pct"] < found[f"rail_margin_{other}_pct"]
    assert found["rail_margin_pct"] == found[f"rail_margin_{worse}_pct"]


def test_figures_need_every_band_and_code():
    rows = model_rows()
    with pytest.raises(OscError):
        osc.figures([row for row in rows if row[0] != 7])
    with pytest.raises(OscError):
        osc.figures([row for row in rows if not (row[0] == 3 and row[1] == 64)])


def test_record_round_trip(tmp_path):
    rows = model_rows()
    osc.write_record(tmp_path / "tuning.csv", rows)
    back = osc.read_record(tmp_path / "tuning.csv")
    assert [(b, c) for b, c, _ in back] == sorted((b, c) for b, c, _ in rows)
    assert np.allclose([hz for _, _, hz in back], [hz for _, _, hz in sorted(rows)], rtol=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "band,code,frequency\n0,0,8e9\n",
    "band,code,frequency_hz\n0,0,abc\n",
    "band,code,frequency_hz\n0,0\n",
    "band,code,frequency_hz\n0,0,8e9,1\n",
    "band,code,frequency_hz\n16,0,8e9\n",
    "band,code,frequency_hz\n0,129,8e9\n",
    "band,code,frequency_hz\n0,0,-8e9\n",
    "band,code,frequency_hz\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(OscError):
        osc.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        osc.read_record(tmp_path / "none.csv")


# Decks and seeds

def test_code_lines_follow_the_segments():
    segments = [osc.Segment(5, 3, 1e-9, 1e-9), osc.Segment(5, 10, 1e-9, 1e-9), osc.Segment(6, 10, 1e-9, 1e-9)]
    times = osc.schedule(segments)
    assert times[1] == pytest.approx((2e-9, 3e-9, 4e-9))

    steady = osc.line_source("fine1", [1, 1, 1], times, VDD)
    assert "pwl" not in steady and f"fine1_src 0 {VDD:g}" in steady
    rising = osc.line_source("fine5", [0, 1, 1], times, VDD)
    assert f"2.000000e-09 0 2.015000e-09 {VDD:g}" in rising
    # band 5 to 6 clears bit 0 at the third segment
    falling = osc.line_source("band0", [1, 1, 0], times, VDD)
    assert f"4.000000e-09 {VDD:g} 4.015000e-09 0" in falling


def test_deck_names_no_kit_path(tmp_path, cells):
    env = {"header": "/run/header.spice", "netlist": cells, "vdd": VDD, "folder": tmp_path,
           "bias_seeds": BIAS_SEEDS}
    deck, _ = osc.dco_deck(env, [osc.Segment(8, 64, 1e-9, 1e-9)], "check", {}, 4e-12)
    assert ".include /run/header.spice" in deck and f".include {tmp_path / 'check_cells.spice'}" in deck
    assert "pdk" not in deck.lower() and ".pm" not in deck
    assert " uic" in deck and ".ic v(r1)=0" in deck
    seeded, _ = osc.dco_deck(env, [osc.Segment(8, 64, 1e-9, 1e-9)], "check", {"r1": 0.3}, 4e-12)
    assert " uic" not in seeded and ".ic v(r1)=0.3" in seeded


def test_seed_moves_plates_with_the_codes():
    snapshot = {"supply": VDD, "r1": 0.2, "hdr_bias": 0.33}
    snapshot.update({f"band{bit}": VDD if bit == 0 else 0.0 for bit in range(4)})
    snapshot.update({f"fine{index}": VDD if index < 3 else 0.0 for index in range(6)})
    for index in range(6):
        snapshot[f"xdco.xfine.plate{index}"] = 0.001 * index if index < 3 else 0.1 + 0.01 * index
    for bit in range(4):
        for node in range(3):
            snapshot[f"xdco.xband.band{bit}_n{node + 1}"] = 0.002 if bit == 0 else 0.3 + 0.01 * node
    seed = osc.seed_for(snapshot, band=2, code=1, groups=[[index] for index in range(6)])

    assert "fine0" not in seed and "supply" not in seed and seed["r1"] == 0.2
    assert seed["xdco.xfine.plate0"] == 0.0
    # plates 1 and 3 are now off and take the off plates of their own nodes (4 on n2, 3 on n1)
    assert seed["xdco.xfine.plate1"] == pytest.approx(0.14)
    assert seed["xdco.xfine.plate3"] == pytest.approx(0.13)
    assert seed["xdco.xband.band0_n2"] == pytest.approx(0.31)
    assert seed["xdco.xband.band1_n2"] == pytest.approx(0.002)


def test_seed_follows_merged_plates():
    # a snapshot of a bank merged at code 64 into an on and an off unit a node
    snapshot = {"supply": VDD, "r1": 0.2, "fine0": VDD, "fine1": VDD, "fine2": VDD,
                "fine64": 0.0, "fine65": 0.0, "fine66": 0.0}
    snapshot.update({"xdco.xfine.platem0": 0.01, "xdco.xfine.platem1": 0.02, "xdco.xfine.platem2": 0.03,
                     "xdco.xfine.platem64": 0.41, "xdco.xfine.platem65": 0.42, "xdco.xfine.platem66": 0.43})
    # the next run holds units 60 to 67 single around code 63
    seed = osc.seed_for(snapshot, band=4, code=63, groups=[[*range(node, 60, 3)] for node in range(3)]
                        + [[index] for index in range(60, 68)]
                        + [[*range(68 + node, 128, 3)] for node in range(3)])

    assert seed["xdco.xfine.platem0"] == 0.01 and seed["xdco.xfine.platem2"] == 0.03
    assert seed["xdco.xfine.plate60"] == 0.01 and seed["xdco.xfine.plate62"] == 0.03
    # units 63, 64 and 65 are off at code 63, on n1, n2 and n3, like the merged units 66, 64 and 65
    assert [seed[f"xdco.xfine.plate{index}"] for index in (63, 64, 65)] == [0.43, 0.41, 0.42]
    assert seed["xdco.xfine.platem68"] == 0.42 and seed["xdco.xfine.platem69"] == 0.43
    assert "xdco.xfine.platem64" not in seed
    assert osc.unit_keys([osc.Segment(4, 2, 1e-9, 1e-9), osc.Segment(4, 1, 1e-9, 1e-9)])[:3] == \
        [(1, 1), (1, 0), (0, 0)]


def test_rounding_clear_either_side_of_a_half_code():
    assert osc.rounding_clear(65.0648) and osc.rounding_clear(58.19)
    assert osc.rounding_clear(64.61) and osc.rounding_clear(65.39)
    assert not osc.rounding_clear(65.41) and not osc.rounding_clear(64.59)
    assert not osc.rounding_clear(65.5) and not osc.rounding_clear(0.45)


# The operating point on a made-up DCO

def even_period(band, code):
    """1/f linear in band and code, with the fine range exactly FINE_RANGE_BANDS band steps."""
    per_band = 0.15
    return 125e-12 * (1 + per_band * band + per_band * osc.FINE_RANGE_BANDS / osc.FINE_UNITS * code)


def fake_runs(monkeypatch, period, calls):
    def settle(env, timer, band=osc.START[0], code=osc.START[1], temperature=None, tag="settle"):
        calls.append((tag, None, False))
        return {"r1": 0.1}, 1 / period(band, code)

    def measure(env, timer, snapshot, guess, points, tag, precise=False, step=None, temperature=None,
                first_settle=None, windows=None):
        calls.append((tag, tuple(points), precise))
        found = [1 / period(band, code) for band, code in points]
        for (band, code), hz in zip(points, found):
            guess.add(band, code, hz)
        return found

    monkeypatch.setattr(osc, "settle", settle)
    monkeypatch.setattr(osc, "measure_points", measure)


def test_bracket_centres_on_the_target():
    middle = {band: 1 / even_period(band, 64) for band in (4, 5, 6)}
    assert osc.bracket(middle, 5, 1 / even_period(5, 70.3)) == (66, 74)
    assert osc.bracket(middle, 5, 1 / even_period(5, 57.6)) == (54, 62)
    assert osc.bracket({4: middle[4], 5: middle[5]}, 5, 1 / even_period(5, 70.3)) == (66, 74)
    assert osc.bracket(middle, 5, 1 / even_period(5, 1.0)) == (0, 8)
    assert osc.bracket(middle, 5, 1 / even_period(5, 127.0)) == (120, 128)


def test_bracket_needs_the_band_and_a_neighbour():
    middle = {band: 1 / even_period(band, 64) for band in (4, 5, 6)}
    with pytest.raises(OscError):
        osc.bracket({5: middle[5]}, 5, 4e9)
    with pytest.raises(OscError):
        osc.bracket(middle, 7, 4e9)


def test_code_between_two_codes():
    hz = [1 / even_period(3, 60), 1 / even_period(3, 68)]
    assert osc.code_between((60, 68), hz, 1 / even_period(3, 64.3)) == pytest.approx(64.3, abs=1e-9)
    assert osc.code_between((60, 68), hz, 1 / even_period(3, 69.5)) == pytest.approx(69.5, abs=1e-9)
    assert osc.code_between((60, 68), hz, 1 / even_period(3, 58.0)) == pytest.approx(58.0, abs=1e-9)


def test_code_between_rejects_a_rising_frequency_or_a_missing_one():
    with pytest.raises(OscError):
        osc.code_between((60, 68), [3.9e9, 4.1e9], 4e9)
    with pytest.raises(OscError):
        osc.code_between((68, 60), [4.1e9, 3.9e9], 4e9)
    with pytest.raises(OscError):
        osc.code_between((60, 68), [np.nan, 3.9e9], 4e9)


@pytest.mark.parametrize("band,code", [(5, 40.0), (5, 90.0), (0, 20.0), (15, 110.0), (9, 64.0)])
def test_measured_bands_hold_the_target(monkeypatch, band, code):
    calls = []
    fake_runs(monkeypatch, even_period, calls)
    target = 1 / even_period(band, code)
    guess = osc.PeriodGuess(*osc.START, 1 / even_period(*osc.START))
    middle = osc.measure_bands({}, osc.Timer(), {}, guess, target)
    assert osc.nearest(middle, target) == band
    faster = [known for known, hz in middle.items() if hz >= target]
    slower = [known for known, hz in middle.items() if hz < target]
    assert (max(faster) + 1 in slower) if faster and slower else (0 in slower or 15 in faster)
    assert sorted(middle) == list(range(min(middle), max(middle) + 1))


def test_measured_bands_when_the_guess_is_far_off(monkeypatch):
    # the guess's plane is three bands fast, so the search walks outwards a band a run
    calls = []
    fake_runs(monkeypatch, lambda band, code: even_period(band + 3, code), calls)
    target = 1 / even_period(9, 64)
    guess = osc.PeriodGuess(*osc.START, 1 / even_period(*osc.START))
    middle = osc.measure_bands({}, osc.Timer(), {}, guess, target)
    assert osc.nearest(middle, target) == 6
    assert len(calls) >= 2


@pytest.mark.parametrize("code", [64.3, 75.2, 50.9, 41.1])
def test_operating_point_of_a_known_dco(monkeypatch, code):
    calls = []
    fake_runs(monkeypatch, even_period, calls)
    env = {}
    band, fine, lsb = osc.operating_point(env, 1 / even_period(6, code), precise=True)
    assert band == 6 and fine == pytest.approx(code, abs=1e-6)
    step = (even_period(6, 1) - even_period(6, 0)) / even_period(6, code)
    assert lsb == pytest.approx(step, rel=1e-3)
    assert env["osc_precise"][:3] == (6, *osc.recentred(code))
    assert [tag for tag, _, precise in calls if precise] == ["op_precise0"]


def test_operating_point_rounds_from_short_windows(monkeypatch):
    calls = []
    fake_runs(monkeypatch, even_period, calls)
    band, fine, lsb = osc.operating_point({}, 1 / even_period(6, 70.2), precise=False)
    assert (band, round(fine), lsb) == (6, 70, None)
    assert not any(precise for _, _, precise in calls)

    # a code near a half runs the precise windows to decide the rounding
    calls.clear()
    band, fine, lsb = osc.operating_point({}, 1 / even_period(6, 70.46), precise=False)
    assert fine == pytest.approx(70.46, abs=1e-6) and lsb is not None
    assert [tag for tag, _, precise in calls if precise] == ["op_precise"]


def test_operating_point_moves_a_bracket_that_misses(monkeypatch):
    # the fine range is 1/1.6 of the one that the bracket assumes, so the first pair misses
    calls = []
    fake_runs(monkeypatch, lambda band, code: even_period(band, code * 1.6 - 38.4), calls)
    band, fine, _ = osc.operating_point({}, 1 / even_period(6, 89), precise=True)
    assert band == 6 and fine == pytest.approx((89 + 38.4) / 1.6, abs=1e-6)
    assert [tag for tag, _, precise in calls if precise][:2] == ["op_precise0", "op_precise1"]


def test_operating_point_beyond_the_fine_range_fails(monkeypatch):
    calls = []
    fake_runs(monkeypatch, lambda band, code: even_period(band, 0.3 * code + 44.8), calls)
    with pytest.raises(OscError, match="beyond fine code"):
        osc.operating_point({}, 1 / even_period(6, 89), precise=True)


def test_last_point_keeps_nodes_only():
    header = ["time", "r1", "xdco.xfine.plate3", "xdco.xring.n1#dint", "v_fine0#branch"]
    data = np.array([[0.0, 0.1, 0.2, 0.3, 1e-6], [1e-9, 0.4, 0.5, 0.6, 2e-6]])
    assert osc.last_point(header, data) == {"r1": 0.4, "xdco.xfine.plate3": 0.5}
