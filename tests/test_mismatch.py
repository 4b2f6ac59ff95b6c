import math
from pathlib import Path

import numpy as np
import pytest

from moltick import mismatch, netlist
from tests.test_loop import BIAS_SEEDS


def test_three_sigma_is_about_the_mean():
    # std of (1, 2, 3, 4) with n - 1 is 1.291
    assert mismatch.three_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(3 * 1.2909944, rel=1e-6)
    assert mismatch.three_sigma([11.0, 12.0, 13.0, 14.0]) == pytest.approx(3 * 1.2909944, rel=1e-6)
    assert mismatch.three_sigma([-1.0, 1.0, -1.0, 1.0]) == pytest.approx(3 * math.sqrt(4 / 3), rel=1e-6)


@pytest.mark.parametrize("offsets", [[1.0, 2.0], [], [1.0, float("nan"), 2.0], "garbled"])
def test_three_sigma_refuses_too_little(offsets):
    with pytest.raises(mismatch.MismatchError):
        mismatch.three_sigma(offsets)


def test_worst_spur_in_either_order():
    assert mismatch.worst_spur([-60.0, -41.5, -55.0]) == (-41.5, 1)
    assert mismatch.worst_spur([-55.0, -41.5, -60.0]) == (-41.5, 1)
    assert mismatch.worst_spur([-41.5, -60.0]) == (-41.5, 0)
    assert mismatch.worst_spur([-math.inf, -70.0]) == (-70.0, 1)
    for spurs in ([], [float("nan")], [math.inf]):
        with pytest.raises(mismatch.MismatchError):
            mismatch.worst_spur(spurs)


def test_draws_scale_with_fins_and_repeat_by_seed(cells):
    text = Path(cells).read_text()
    first, draws = netlist.with_mismatch(text, ["pfd", "prop_bank"], 7, 0.02)
    again, repeated = netlist.with_mismatch(text, ["pfd", "prop_bank"], 7, 0.02)
    other, different = netlist.with_mismatch(text, ["pfd", "prop_bank"], 8, 0.02)
    assert first == again and draws == repeated and draws != different
    assert len(draws) == 60 + 112
    assert all(name.startswith(("pfd.", "prop_bank.")) for name in draws)
    # every transistor line of the two cells carries its draw, and no other line does
    assert first.count("delvtrand=") == 172
    assert "delvtrand" not in first[slice(*netlist.subcircuit(first, "ring"))]

    # normalised by sigma / sqrt(nfin), the draws of many seeds have unit spread
    fins = {}
    for name in ("pfd", "prop_bank"):
        for _, _, words in netlist.transistor_lines(text, name):
            fins[f"{name}.{words[0]}"] = netlist.spice_number(
                next(word for word in words if word.startswith("nfin=")).split("=")[1])
    normalised = []
    for seed in range(40):
        _, seed_draws = netlist.with_mismatch(text, ["pfd", "prop_bank"], seed, 0.02)
        normalised += [value * math.sqrt(fins[name]) / 0.02 for name, value in seed_draws.items()]
    assert np.std(normalised) == pytest.approx(1.0, abs=0.03)
    assert abs(np.mean(normalised)) < 0.03


def test_draws_refuse_a_device_without_fins_or_with_a_draw(cells):
    text = Path(cells).read_text()
    marked, _ = netlist.with_mismatch(text, ["pfd"], 1, 0.02)
    with pytest.raises(netlist.NetlistError):
        netlist.with_mismatch(marked, ["pfd"], 1, 0.02)
    start, end = netlist.subcircuit(text, "pfd")
    body = text[start:end]
    line = next(line for line in body.splitlines() if line.startswith("N"))
    broken = text.replace(line, line.replace(" nfin=", " fins="), 1)
    with pytest.raises(netlist.NetlistError):
        netlist.with_mismatch(broken, ["pfd"], 1, 0.02)


def test_detector_load_takes_the_input_stage_draws():
    draws = {"prop_bank.Nup_in_n": 0.001, "prop_bank.Nup_in_p": -0.002, "prop_bank.Nup_buf_n1": 0.003,
             "prop_bank.Nup_buf_p1": -0.004, "prop_bank.Ndn_in_n": 0.005, "prop_bank.Ndn_in_p": -0.006,
             "prop_bank.Ndn_buf_n2": 0.007, "prop_bank.Ndn_buf_p1": -0.008}
    load = mismatch.detector_load(draws)
    assert "xload_dn_buf dn_inb dn_buf supply 0 load_buffer dvn=7.000000e-03 dvp=-8.000000e-03" in load
    assert "xload_up_in up up_inb supply 0 load_inverter dvn=1.000000e-03 dvp=-2.000000e-03" in load
    assert load.count("delvtrand={dvn}") == 2 and load.count("delvtrand={dvp}") == 2
    assert ".subckt load_buffer in out vdd vss dvn=0 dvp=0" in load
    nominal = mismatch.detector_load({})
    assert "dvn=0.000000e+00 dvp=0.000000e+00" in nominal
    with pytest.raises(mismatch.MismatchError):
        mismatch.detector_load({"prop_bank.Nup_in_p": 0.001})


def test_delay_fraction_counts_from_the_last_ring_edge():
    ring = 0.25e-9 * np.arange(40)
    # fb 70 ps after the edge at 5.0 ns; the edge at 0.8 ns comes before the ring settled
    assert mismatch.delay_fraction(ring, [0.8e-9, 5.07e-9, 9.07e-9], 4e-9) == pytest.approx(0.28)
    # an fb edge 10 ps before a ring edge is 0.96 of a period after the one before
    assert mismatch.delay_fraction(ring, [4.99e-9], 4e-9) == pytest.approx(0.96)
    with pytest.raises(mismatch.MismatchError):
        mismatch.delay_fraction(ring, [0.8e-9], 4e-9)
    with pytest.raises(mismatch.MismatchError):
        mismatch.delay_fraction(ring[:3], [5.07e-9], 4e-9)


def test_kick_deck_drives_every_port(cells, tmp_path):
    env = {"header": "h.spice", "netlist": cells, "vdd": 0.7, "folder": tmp_path, "bias_seeds": BIAS_SEEDS}
    cells_path, _ = netlist.reduced_cells(env, netlist.static_keys(64), "check")
    deck = mismatch.kick_deck(env, 4, 64.3, cells_path, (1.1e-9, 1.102e-9), 2.5e-9, "kick_check",
                              {"r1": 0.1, "xkick.r2": 0.6}, ["v(r1)"])
    assert "xkick r1 half" in deck and "kick_part" in deck
    assert "v_ref ref_src 0 pwl(0 0 1.090000e-09 0 1.110000e-09 0.7)" in deck
    assert "v_fb fb_src 0 pwl(0 0 1.092000e-09 0 1.112000e-09 0.7)" in deck
    assert ".ic v(xkick.r2)=0.6\n" in deck and " uic" not in deck
    assert ".option rshunt=1e12" in deck and f".include {cells_path}" in deck
    # weight 4 at band 4 from the PROP table, fine units below 64 on
    assert "r_w2 vctl w2 1000" in deck and "r_w0 0 w0 1000" in deck
    assert "r_fine63 vctl fine63" in deck and "r_fine64 0 fine64" in deck
    cold = mismatch.kick_deck(env, 4, 64.3, cells_path, None, 6e-9, "kick_settle", None, [])
    assert " uic" in cold and ".ic v(r1)=0 v(xkick.r2)=0.7 v(xkick.r3)=0" in cold and "r_ref 0 ref 200" in cold


# The bias filter after the fast start

def test_filter_figures_in_millivolts_with_the_worst_by_size():
    found = mismatch.filter_figures([1e-3, 2e-3, 3e-3, -6e-3])
    assert found["start_offset_mean_mv"] == pytest.approx(0.0)
    assert found["start_offset_worst_mv"] == pytest.approx(-6.0)
    assert found["start_offset_3sigma_mv"] == pytest.approx(3 * np.std([1, 2, 3, -6], ddof=1))
    assert mismatch.filter_figures([-6e-3, 3e-3, 2e-3, 1e-3])["start_offset_worst_mv"] == pytest.approx(-6.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.filter_figures([1e-3, 2e-3])


def test_filter_offset_is_the_start_against_the_running_value(monkeypatch, tmp_path, cells):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return "hdr_bias = 3.358000e-01\nstarted = 3.371000e-01\n"
    monkeypatch.setattr(mismatch.spice, "run", run)
    env = {"header": "h.spice", "netlist": cells, "vdd": 0.7, "folder": tmp_path}
    assert mismatch.filter_offset(env, 3) == pytest.approx(1.3e-3)
    assert ".ic v(xiref.timer)=0 v(xiref.settle_timer)=0.7" in decks[0]
    assert "xring r1 r2 r3 hdr_bias hdr_ref hdr_off hdr_hold supply 0 ring" in decks[0]
    drawn = (tmp_path / "filter_s3_cells.spice").read_text()
    iref = drawn[drawn.index(".subckt iref"):drawn.index(".ends iref")]
    ring = drawn[drawn.index(".subckt ring"):drawn.index(".ends ring")]
    assert "delvtrand=" in iref and "delvtrand=" not in ring


def test_filter_offset_needs_both_values(monkeypatch, tmp_path, cells):
    monkeypatch.setattr(mismatch.spice, "run", lambda deck, folder, name: "hdr_bias = 3.358000e-01\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.filter_offset({"header": "h", "netlist": cells, "vdd": 0.7, "folder": tmp_path}, 3)


def test_seed_cells_merge_only_with_keys(cells, tmp_path):
    env = {"netlist": cells, "folder": tmp_path}
    whole = mismatch.seed_cells(env, None, None)[0].read_text()
    assert whole == Path(cells).read_text() and whole.count("\nNfine") == 128
    merged = mismatch.seed_cells(env, None, netlist.static_keys(64))[0].read_text()
    assert merged.count("\nNfine") == 6
    drawn, draws = mismatch.seed_cells(env, 3, None)
    assert draws and drawn.read_text().count("delvtrand=") == 172


def test_narrow_bisection_lies_on_the_whole_span_grid():
    from moltick import pfd_prop
    lines = pfd_prop.bisection(mismatch.BISECTION_SPAN, mismatch.BISECTION_STEPS, mismatch.STEP, 1e-9, 0.7, "zero",
                               mismatch.NARROW_BISECTION)
    assert "while step < 5" in lines and "  while step < 7" in lines
    assert 2 * mismatch.BISECTION_SPAN / 2 ** mismatch.BISECTION_STEPS == pytest.approx(0.09375e-12)
