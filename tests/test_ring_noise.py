import math

import numpy as np
import pytest

from moltick import ring_noise, spice

GRID = np.arange(128) / 128
PERIOD = 250e-12


# Conversion

def test_sinusoidal_isf_gives_textbook_level():
    # L = Γrms² (in²/Δf) / (8π² q_max² Δf²) for one source, the 1/f² expression of Hajimiri,
    # Limotyakis and Lee, "Jitter and Phase Noise in Ring Oscillators"
    q_max, gamma_rms, density = 200e-15, 0.5, 1e-22
    sensitivity = gamma_rms * math.sqrt(2) * np.sin(2 * math.pi * GRID) / q_max
    flat = np.full((1, 128), density)
    white, flicker = ring_noise.phase_noise(sensitivity, flat, flat, np.zeros((1, 128)), [False], stages=1)
    offset = 1e6
    textbook = 10 * math.log10(gamma_rms ** 2 * density / (8 * math.pi ** 2 * q_max ** 2 * offset ** 2))
    assert ring_noise.single_sideband_dbc(white, offset) == pytest.approx(textbook, abs=0.1)
    assert flicker == 0


def test_three_stages_add_in_power_and_levels_scale():
    q_max = 200e-15
    sensitivity = np.sin(2 * math.pi * GRID) / q_max
    flat = np.full((1, 128), 1e-22)
    one, _ = ring_noise.phase_noise(sensitivity, flat, flat, 0 * flat, [False], stages=1)
    three, _ = ring_noise.phase_noise(sensitivity, flat, flat, 0 * flat, [False], stages=3)
    double, _ = ring_noise.phase_noise(sensitivity, 2 * flat, 2 * flat, 0 * flat, [False], stages=1)
    assert three / one == pytest.approx(3, rel=1e-9)
    assert double / one == pytest.approx(2, rel=1e-9)
    assert (ring_noise.single_sideband_dbc(one, 1e6) - ring_noise.single_sideband_dbc(one, 1e5)
            == pytest.approx(-20, abs=1e-9))


def test_flicker_corner_from_known_dc_term():
    # a stationary source with a 10 MHz device corner and Γ = 0.2 + 0.6 sin x
    device_corner, density = 10e6, 1e-22
    sensitivity = (0.2 + 0.6 * np.sin(2 * math.pi * GRID)) / 100e-15
    flat = np.full((1, 128), density)
    white, flicker = ring_noise.phase_noise(sensitivity, flat, flat, flat * device_corner, [False], stages=1)
    gamma_dc, gamma_rms_squared = 0.2, 0.2 ** 2 + 0.6 ** 2 / 2
    assert flicker / white == pytest.approx(device_corner * gamma_dc ** 2 / gamma_rms_squared, rel=1e-6)


def test_shared_source_adds_in_amplitude_near_dc():
    sensitivity = np.full(128, 1e13)
    flat = np.full((1, 128), 1e-22)
    local, _ = ring_noise.phase_noise(sensitivity, flat, 0 * flat, 0 * flat, [False], stages=3)
    shared, _ = ring_noise.phase_noise(sensitivity, flat, 0 * flat, 0 * flat, [True], stages=3)
    assert shared / local == pytest.approx(3, rel=1e-9)


def test_low_pass_source_counts_only_near_dc():
    # a source that is quiet near the carrier adds nothing through the ISF's harmonics
    sensitivity = np.sin(2 * math.pi * GRID) * 1e13
    flat = np.full((1, 128), 1e-22)
    quiet, _ = ring_noise.phase_noise(sensitivity, flat, 0 * flat, 0 * flat, [False])
    wide, _ = ring_noise.phase_noise(sensitivity, flat, flat, 0 * flat, [False])
    assert quiet < 1e-9 * wide


def test_conversion_refuses_bad_input():
    sensitivity = np.ones(128)
    flat = np.full((1, 128), 1e-22)
    with pytest.raises(ValueError):
        ring_noise.phase_noise(sensitivity, flat[:, :64], flat, flat, [False])
    with pytest.raises(ValueError):
        ring_noise.phase_noise(sensitivity, -flat, flat, flat, [False])
    with pytest.raises(ValueError):
        ring_noise.phase_noise(sensitivity * np.nan, flat, flat, flat, [False])
    with pytest.raises(ValueError):
        ring_noise.single_sideband_dbc(0.0, 1e6)


def test_sinusoidal_isf_at_twelve_kick_phases_gives_textbook_level():
    q_max, gamma_rms, density = 200e-15, 0.6, 1e-22
    phases = (np.arange(12) + 0.37) / 12
    sensitivity = ring_noise.fourier_fit(phases, gamma_rms * math.sqrt(2) * np.sin(2 * math.pi * phases) / q_max, GRID)
    flat = np.full((1, 128), density)
    white, _ = ring_noise.phase_noise(sensitivity, flat, flat, 0 * flat, [False], stages=1)
    textbook = 10 * math.log10(gamma_rms ** 2 * density / (8 * math.pi ** 2 * q_max ** 2 * 1e6 ** 2))
    assert ring_noise.single_sideband_dbc(white, 1e6) == pytest.approx(textbook, abs=0.1)


def test_fourier_fit_keeps_the_mean_and_refuses_gaps():
    phases = (np.arange(12) + 0.1) / 12
    values = 0.3 + np.cos(2 * math.pi * phases) + 0.2 * np.sin(6 * math.pi * phases)
    fitted = ring_noise.fourier_fit(phases, values, GRID)
    assert np.mean(fitted) == pytest.approx(0.3, abs=1e-9)
    assert np.allclose(fitted, 0.3 + np.cos(2 * math.pi * GRID) + 0.2 * np.sin(6 * math.pi * GRID), atol=1e-9)
    with pytest.raises(ValueError):
        ring_noise.fourier_fit(phases / 2, values, GRID)
    with pytest.raises(ValueError):
        ring_noise.fourier_fit(phases[:8], values[:8], GRID)


# Kicks

def synthetic_record(isf, charge, q_max, kicks, signs, period=PERIOD, drift=0.0, cycles=70):
    """Edges of a three-node ring whose phase steps by ±isf(x)·charge/q_max at each kick."""
    edge_sets = []
    for node in range(3):
        for rising in (True, False):
            offset = (node * 2 / 3 + (0 if rising else 0.5)) % 1 * period
            count = np.arange(cycles)
            edge_sets.append(10e-12 + offset + count * period + drift * count ** 2)
    steps = []
    for kick, sign in zip(kicks, signs):
        before = edge_sets[0][edge_sets[0] < kick][-1]
        phase = ((kick + ring_noise.KICK_EDGE + ring_noise.KICK_TOP / 2 - before) / period) % 1
        steps.append((kick, -sign * isf(phase) * charge / q_max / (2 * math.pi) * period))
    shifted = []
    for edges in edge_sets:
        edges = edges.copy()
        for kick, step in steps:
            edges[edges > kick] += step
        shifted.append(edges)
    return shifted


def isf_with_mean(phase):
    return 0.3 + math.sin(2 * math.pi * phase)


@pytest.mark.parametrize("drift", [0.0, 3e-17])
def test_kick_fit_recovers_isf_with_its_mean_sign_and_scale(drift):
    q_max, charge = 200e-15, 4e-15
    kicks, signs = ring_noise.kick_plan(1.2e-9, PERIOD, pairs=20)
    edge_sets = synthetic_record(isf_with_mean, charge, q_max, kicks, signs, drift=drift)
    period, shifts, phases, residual = ring_noise.kick_shifts(edge_sets, kicks, PERIOD * 1.003)
    pair_phases, sensitivity = ring_noise.sensitivity_from_pairs(shifts, phases, signs, period, charge)
    gamma = sensitivity * q_max
    expected = np.array([isf_with_mean(phase) for phase in pair_phases])
    assert len(gamma) == 20
    assert residual < 1e-15
    assert np.max(np.abs(gamma - expected)) < 0.01
    assert np.mean(gamma) == pytest.approx(np.mean(expected), abs=0.01)
    # a positive kick where Γ is positive brings the edges earlier
    assert shifts[2 * np.argmax(expected)] < 0


def test_kick_phases_cover_one_period():
    kicks, signs = ring_noise.kick_plan(1e-9, PERIOD, pairs=20)
    edge_sets = synthetic_record(lambda phase: 0.0, 1e-15, 1e-13, kicks, signs)
    _, shifts, phases, _ = ring_noise.kick_shifts(edge_sets, kicks, PERIOD)
    pair_phases, _ = ring_noise.sensitivity_from_pairs(shifts, phases, signs, PERIOD, 1e-15)
    ordered = np.sort(pair_phases)
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 1]))
    assert np.all(pair_phases >= 0) and np.all(pair_phases < 1)
    assert gaps.max() < 0.1


def test_sensitivity_sign_and_factor():
    # edges 1 ps late after the positive kick and 1 ps early after the negative one, out of
    # 250 ps, are a loss of 2π/250 rad for the kick's charge
    phases, values = ring_noise.sensitivity_from_pairs([1e-12, -1e-12], [0.2, 0.21], [1, -1], 250e-12, 1e-15)
    assert values[0] == pytest.approx(-2 * math.pi / 250 / 1e-15)
    assert phases[0] == pytest.approx(0.205)
    # the same shift after both kicks is a change of period, not a sensitivity
    _, values = ring_noise.sensitivity_from_pairs([1e-12, 1e-12], [0.2, 0.2], [1, -1], 250e-12, 1e-15)
    assert values[0] == pytest.approx(0)
    with pytest.raises(ValueError):
        ring_noise.sensitivity_from_pairs([1e-12, 1e-12], [0.2, 0.2], [1, 1], 250e-12, 1e-15)
    with pytest.raises(ValueError):
        ring_noise.sensitivity_from_pairs([1e-12, 1e-12], [0.2, 0.5], [1, -1], 250e-12, 1e-15)


def test_kick_fit_refuses_garbled_edges():
    kicks, signs = ring_noise.kick_plan(1e-9, PERIOD, pairs=5)
    edge_sets = synthetic_record(lambda phase: 1.0, 1e-15, 1e-13, kicks, signs)
    skipped = [np.delete(edge_sets[0], 30)] + edge_sets[1:]
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(skipped, kicks, PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts([edge_sets[0][::-1]] + edge_sets[1:], kicks, PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(edge_sets, kicks[::-1], PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts([edges[:3] for edges in edge_sets], kicks, PERIOD)


def test_interpolation_refuses_gaps():
    with pytest.raises(ValueError):
        ring_noise.periodic_interpolation(np.linspace(0, 0.5, 10), np.ones(10), GRID)
    with pytest.raises(ValueError):
        ring_noise.periodic_interpolation(np.linspace(0, 1, 10), np.ones(10), GRID)
    values = ring_noise.periodic_interpolation(np.arange(16) / 16, np.cos(2 * math.pi * np.arange(16) / 16), GRID)
    assert np.max(np.abs(values - np.cos(2 * math.pi * GRID))) < 0.02


# Edges

def test_crossings_place_edges():
    time_axis = np.arange(0, 2e-9, 2.5e-12)
    signal = 0.35 + 0.3 * np.sin(2 * math.pi * (time_axis - 40e-12) / PERIOD)
    rising = ring_noise.crossings(time_axis, signal, 0.35, rising=True)
    falling = ring_noise.crossings(time_axis, signal, 0.35, rising=False)
    assert np.allclose(rising[:3], 40e-12 + PERIOD * np.arange(1, 4), atol=1e-15) or \
        np.allclose(rising[:3], 40e-12 + PERIOD * np.arange(0, 3), atol=1e-15)
    assert np.allclose(falling[:3] - 40e-12 - PERIOD / 2, PERIOD * np.arange(3), atol=1e-15)


# Restart

def test_restart_time_from_settling_periods():
    wake = 1e-9
    periods = [400e-12, 300e-12, 260e-12, 251e-12, 250.2e-12] + [250e-12] * 20
    edges = wake + 0.2e-9 + np.concatenate([[0], np.cumsum(periods)])
    seconds, held = ring_noise.restart_time(edges, wake)
    assert held == pytest.approx(250e-12, rel=1e-6)
    # 250.2 ps is within 0.1%, 251 ps is not, so the fifth period starts the settled run
    assert seconds == pytest.approx(edges[4] - wake)


def test_restart_time_from_exponential_tail():
    # 3% slow at wake, settling with 0.7 ns, so 0.1% is reached 2.38 ns after the first edge
    wake, final, constant = 0.5e-9, 237e-12, 0.7e-9
    edges = [wake + 0.3e-9]
    while edges[-1] < wake + 8e-9:
        edges.append(edges[-1] + final * (1 + 0.03 * math.exp(-(edges[-1] - edges[0]) / constant)))
    seconds, held = ring_noise.restart_time(np.array(edges), wake)
    assert held == pytest.approx(final, rel=2e-5)
    crossing = 0.3e-9 + constant * math.log(0.03 / 1e-3)
    assert crossing - 1e-12 <= seconds <= crossing + final + 1e-12


def test_restart_refuses_unsettled_or_short_runs():
    wake = 0.0
    ramp = wake + 1e-12 + np.cumsum(np.linspace(255e-12, 250e-12, 30))
    with pytest.raises(ValueError):
        ring_noise.restart_time(ramp, wake)
    with pytest.raises(ValueError):
        ring_noise.restart_time(np.arange(5) * 250e-12 + 1e-12, wake)


# Noise records

def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_source_densities_split_devices(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xdco.xring.np3", "onoise_n.xdco.xring.np3_1overf",
             "onoise_n.xdco.xring.np3_id", "onoise_n.xiref.nn1", "onoise_n.xiref.nn1_1overf", "onoise_r_up"]
    np3, np3_flicker, nn1, nn1_flicker, resistor = 3e-11, 1e-11, 4e-11, 2e-11, 1e-12
    total = math.sqrt(np3 ** 2 + nn1 ** 2 + resistor ** 2)
    write_raw(tmp_path / "a.raw", names, [[1e6, total, np3, np3_flicker, 2e-11, nn1, nn1_flicker, resistor]])
    sources = ring_noise.source_densities(ring_noise.read_ascii_raw(tmp_path / "a.raw"), 0)
    assert set(sources) == {"n.xdco.xring.np3", "n.xiref.nn1", "r_up"}
    assert sources["n.xdco.xring.np3"] == pytest.approx((np3 ** 2, np3_flicker ** 2))
    assert ring_noise.is_shared("n.xiref.nn1") and ring_noise.is_shared("n.xdco.xring.nheader")
    assert not ring_noise.is_shared("n.xdco.xring.np3") and not ring_noise.is_shared("r_up")


def test_noise_records_that_do_not_add_up_fail(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xdco.xring.np3", "onoise_n.xdco.xring.np3_1overf"]
    write_raw(tmp_path / "b.raw", names, [[1e6, 5e-11, 3e-11, 1e-11]])
    with pytest.raises(spice.SimulationError):
        ring_noise.source_densities(ring_noise.read_ascii_raw(tmp_path / "b.raw"), 0)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring_noise.read_ascii_raw(tmp_path / "missing.raw")
    (tmp_path / "c.raw").write_text("No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tx\n")
    with pytest.raises(spice.SimulationError):
        ring_noise.read_ascii_raw(tmp_path / "c.raw")
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "d.raw", names, [[1e6, 1e-11]])
    text = (tmp_path / "d.raw").read_text().replace("No. Points: 1", "No. Points: 2")
    (tmp_path / "d.raw").write_text(text)
    with pytest.raises(spice.SimulationError):
        ring_noise.read_ascii_raw(tmp_path / "d.raw")


# Decks

def test_kick_source_carries_the_planned_charge():
    times, signs = ring_noise.kick_plan(3e-9, PERIOD, pairs=3)
    text = ring_noise.kick_source(times, signs, 2e-3)
    words = text[text.index("pwl(") + 4:text.index(")")].replace("+", " ").split()
    points = np.array([float(word) for word in words]).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(0, abs=1e-21)
    positive = np.trapezoid(np.clip(points[:, 1], 0, None), points[:, 0])
    assert positive == pytest.approx(3 * 2e-3 * (ring_noise.KICK_EDGE + ring_noise.KICK_TOP))
    assert text.startswith("ikick 0 r1 ")


def test_bias_points_follow_the_cycle():
    time_axis = np.arange(0, 1e-9, 1e-12)
    nodes = [0.35 + 0.3 * np.sin(2 * math.pi * (time_axis - shift) / PERIOD) for shift in (0, 80e-12, 160e-12)]
    points = ring_noise.bias_points(time_axis, nodes, PERIOD, PERIOD, count=16)
    assert points.shape == (16, 3)
    assert points[0, 0] == pytest.approx(0.35, abs=1e-4)
    assert points[4, 0] == pytest.approx(0.65, abs=1e-4)
    assert points[12, 0] == pytest.approx(0.05, abs=1e-4)
    with pytest.raises(spice.SimulationError):
        ring_noise.bias_points(time_axis, nodes, 0.9e-9, PERIOD)


def test_deck_refuses_codes_outside_the_banks(tmp_path, cells):
    env = {"header": "h", "netlist": cells, "vdd": 0.7, "folder": tmp_path}
    with pytest.raises(ValueError):
        ring_noise.dco_deck(env, 16, 10, "title")
    with pytest.raises(ValueError):
        ring_noise.dco_deck(env, 4, 129, "title")
    deck = ring_noise.dco_deck(env, 4, 50.4, "title")
    assert deck.count("r_fine") == 128 and deck.count("vctl fine") == 50


def test_truncated_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring_noise.spice, "run", lambda deck, folder, name: "")
    (tmp_path / "short.txt").write_text("time v(r1)\n0 0\n1e-9 0.7\n2e-9 0\n")
    env = {"folder": tmp_path}
    with pytest.raises(spice.SimulationError):
        ring_noise.run_transient(env, "deck", "short", ["v(r1)"], 3e-9)
    assert ring_noise.run_transient(env, "deck", "short", ["v(r1)"], 2e-9).shape == (3, 2)


# Bias seed

SEED_LOG = """
No. of Data Rows : 1
hdr_bias = 3.412000e-01
hdr_ref = 3.371438e-01
xiref.a = 4.241661e-01
xiref.timer = 1.062599e-05
xring.gate = 3.418000e-01
xring.mid = 3.415000e-01
xring.vring = 6.104920e-01
vsupply#branch = -2.08023e-03
"""


def fake_runs(monkeypatch, log, filter_after_uic=0.3482):
    """ngspice stand-in: the operating point log, then a uic record whose filter ends at
    filter_after_uic."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return log

    def read_wrdata(path, columns, stop=None):
        time = np.linspace(0, spice.START_STOP, 501)
        return ["time", "v(hdr_bias)"], np.column_stack([time, np.full_like(time, filter_after_uic)])
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", read_wrdata)
    return decks


def test_bias_seed_reads_the_operating_point(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, SEED_LOG)
    env = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "vdd": 0.7, "folder": tmp_path}
    seed = spice.bias_seed(env)
    assert seed["hdr_bias"] == pytest.approx(0.3412) and seed["gate"] == pytest.approx(0.3418)
    assert seed["iref"] == pytest.approx({"a": 0.4241661, "timer": 1.062599e-05})
    assert seed["hdr_ref"] == pytest.approx(0.3371438) and seed["mid"] == pytest.approx(0.3415)
    assert ".temp" not in decks[0] and "xring r1 r2 r3 hdr_bias hdr_ref standby standby supply 0 ring" in decks[0]

    # the uic run ends 7 mV high, so a uic start begins 7 mV low
    assert seed["start"] == pytest.approx(0.3342)
    assert " uic" in decks[1] and ".ic v(hdr_bias)=0.341200\n" in decks[1] and ".ic v(xring.gate)=" in decks[1]
    assert ".ic v(xtop.hdr_bias)=0.334200\n" in spice.bias_lines(seed, "xtop.", uic=True)

    lines = spice.bias_lines(seed, "xtop.")
    assert ".ic v(xtop.hdr_ref)=0.337144\n" in lines and ".ic v(xtop.xiref.a)=0.424166\n" in lines
    assert ".ic v(xtop.xdco.xring.mid)=0.341500\n" in lines
    assert ".ic v(xtop.hdr_bias)=0.341200\n" in lines
    assert ".ic v(xtop.xdco.xring.gate)=0.341800\n" in lines
    assert "vring" not in lines and "branch" not in lines


def test_bias_seed_runs_once_a_temperature(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, SEED_LOG)
    env = {"header": "h", "netlist": "n", "vdd": 0.7, "folder": tmp_path}
    spice.bias_seed(env)
    spice.bias_seed(env)
    spice.bias_seed(env, 45.0)
    assert len(decks) == 4 and ".temp 45\n" in decks[2] and ".temp 45\n" in decks[3]


@pytest.mark.parametrize("missing", ["hdr_bias =", "hdr_ref =", "xring.gate =", "xring.mid =", "xiref."])
def test_bias_seed_without_a_node_fails(monkeypatch, tmp_path, missing):
    log = "\n".join(line for line in SEED_LOG.splitlines() if not line.startswith(missing))
    fake_runs(monkeypatch, log)
    with pytest.raises(spice.SimulationError):
        spice.bias_seed({"header": "h", "netlist": "n", "vdd": 0.7, "folder": tmp_path})


@pytest.mark.parametrize("garbled", ["3.41.2e-01x", "3.41.2e-01"])
def test_bias_seed_with_a_garbled_value_fails(monkeypatch, tmp_path, garbled):
    fake_runs(monkeypatch, SEED_LOG.replace("3.412000e-01", garbled))
    with pytest.raises(spice.SimulationError):
        spice.bias_seed({"header": "h", "netlist": "n", "vdd": 0.7, "folder": tmp_path})


def test_transients_start_the_bias_settled(monkeypatch, tmp_path):
    fake_runs(monkeypatch, SEED_LOG)
    env = {"header": "h", "netlist": "n", "vdd": 0.7, "folder": tmp_path}
    kicked = ring_noise.transient_control(env, 5e-12, 3e-9, "t", ["v(r1)"])
    assert ".ic v(r1)=0 v(r2)=0.7 v(r3)=0\n" in kicked and ".ic v(hdr_bias)=0.334200\n" in kicked
    assert ".ic v(xdco.xring.gate)=0.341800\n" in kicked and " uic" in kicked
    still = ring_noise.transient_control(env, 5e-12, 3e-9, "t", ["v(r1)"], kick=False)
    assert "v(r2)" not in still and ".ic v(hdr_ref)=0.337144\n" in still


def test_bias_seed_with_a_short_uic_record_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, SEED_LOG)

    def short(path, columns, stop=None):
        time = np.linspace(0, 0.5 * spice.START_STOP, 11)
        return ["time", "v(hdr_bias)"], np.column_stack([time, np.full_like(time, 0.34)])
    monkeypatch.setattr(spice, "read_wrdata", short)
    with pytest.raises(spice.SimulationError):
        spice.bias_seed({"header": "h", "netlist": "n", "vdd": 0.7, "folder": tmp_path})


def test_noise_deck_guesses_the_bias_from_its_operating_point(monkeypatch, tmp_path, cells):
    fake_runs(monkeypatch, SEED_LOG)
    env = {"header": "h", "netlist": cells, "vdd": 0.7, "folder": tmp_path}
    deck = ring_noise.noise_deck(env, 4, 64, [(0.1, 0.6, 0.3), (0.2, 0.5, 0.4)], 4e9, "bias")
    assert ".nodeset v(hdr_bias)=0.341200\n" in deck and ".nodeset v(hdr_ref)=0.337144\n" in deck
    assert ".nodeset v(xdco.xring.gate)=0.341800\n" in deck and ".ic " not in deck
    assert ".option sparse noopiter rshunt=1e10\n" in deck
