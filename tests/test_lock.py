"""Tests of the lock measure on synthetic clocks and ngspice wrdata files."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# the package is not installed, so a bare pytest run imports it from the checkout
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moltick.lock import LockError, main, measure_waveforms, read_wrdata, settle_cycle  # noqa: E402

CASES = ROOT / "tests" / "cases"

PERIOD = 4e-9
VDD = 0.7
EDGE = 15e-12
PS = 1e-12


# synthetic clocks

def clock(time, rises, high, edge=EDGE):
    """Trapezoid clock whose rising edges cross vdd/2 at the given times."""
    rises = np.asarray(rises)
    corners = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + high - edge / 2, rises + high + edge / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return np.interp(time, corners, levels)


def grid(stop, crossings, seed):
    """Sparse random samples plus one random sample in every 1.5 ps around each crossing.

    The dense part keeps both samples beside a crossing on the 15 ps ramp, so linear
    interpolation gives the crossing exactly.
    """
    rng = np.random.default_rng(seed)
    coarse = rng.uniform(0.0, stop, int(stop / 100e-12))
    offsets = np.arange(-13, 14) * 1.5e-12
    jitter = rng.uniform(0.0, 1.5e-12, (len(crossings), offsets.size))
    fine = np.asarray(crossings)[:, None] + offsets + jitter
    time = np.unique(np.concatenate([[0.0, stop], coarse, fine.ravel()]))
    return time[(time >= 0.0) & (time <= stop)]


def record(errors, ref_high=PERIOD / 2, fb_high=PERIOD / 2, fb_rises=None, fb_edge=EDGE, seed=7):
    """Time, ref and fb for fb edges that trail the ref edges by the given errors (seconds)."""
    errors = np.asarray(errors, dtype=float)
    ref_rises = (np.arange(errors.size) + 1) * PERIOD
    if fb_rises is None:
        fb_rises = ref_rises + errors
    crossings = np.concatenate([ref_rises, ref_rises + ref_high, fb_rises, fb_rises + fb_high])
    time = grid((errors.size + 1) * PERIOD, crossings, seed)
    return time, clock(time, ref_rises, ref_high), clock(time, fb_rises, fb_high, fb_edge)


def lock_of(errors, **options):
    time, ref, fb = record(errors, **options)
    return measure_waveforms(time, ref, fb, VDD, PERIOD)


def ramp(ppm, cycles=60):
    """Phase errors drifting at ppm of the period per cycle, ending at zero."""
    k = np.arange(cycles)
    return ppm * 1e-6 * PERIOD * (k - (cycles - 1))


def spikes(at, cycles=60):
    """Zero phase error except at the given {cycle: error} entries."""
    errors = np.zeros(cycles)
    for cycle, value in at.items():
        errors[cycle] = value
    return errors


# known answers

@pytest.mark.parametrize("offset_ps", [12.5, -12.5])
def test_constant_offset(offset_ps):
    result = lock_of(np.full(60, offset_ps * PS))
    assert result.phase_error / PS == pytest.approx(offset_ps, abs=0.05)
    assert result.worst_last20 / PS == pytest.approx(abs(offset_ps), abs=0.05)
    assert abs(result.slope_ppm) < 0.5
    assert result.cycles == 60
    assert result.locked


def test_limit_cycle_passes():
    k = np.arange(60)
    result = lock_of(5 * PS * np.sin(2 * math.pi * k / 32))
    assert result.locked
    assert 4.0 < result.worst_last20 / PS < 5.05
    assert abs(result.slope_ppm) < 30


@pytest.mark.parametrize("ppm, locked", [(150, False), (-150, False), (50, True), (-50, True)])
def test_ramp(ppm, locked):
    result = lock_of(ramp(ppm))
    assert result.slope_ppm == pytest.approx(ppm, abs=0.5)
    assert result.worst_last20 / PS < 25
    assert result.locked is locked


@pytest.mark.parametrize("offset_ps, locked", [(24, True), (30, False), (-24, True), (-30, False)])
def test_offset_window(offset_ps, locked):
    result = lock_of(np.full(60, offset_ps * PS))
    assert result.worst_last20 / PS == pytest.approx(abs(offset_ps), abs=0.05)
    assert result.locked is locked


def test_window_is_last_20_cycles():
    inside = lock_of(spikes({40: 40 * PS}))
    outside = lock_of(spikes({39: 40 * PS}))
    assert not inside.locked and inside.worst_last20 / PS == pytest.approx(40, abs=0.05)
    assert outside.locked and outside.worst_last20 / PS == pytest.approx(0, abs=0.05)
    assert inside.phase_error / PS == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(20, -23), (-23, 20), (23, -20), (-20, 23)])
def test_worst_in_either_order(first, second):
    result = lock_of(spikes({55: first * PS, 57: second * PS}))
    assert result.worst_last20 / PS == pytest.approx(23, abs=0.05)
    assert result.locked


@pytest.mark.parametrize("first, second", [(27, -10), (-10, 27), (-27, 10), (10, -27)])
def test_window_fails_in_either_order(first, second):
    result = lock_of(spikes({55: first * PS, 57: second * PS}))
    assert result.worst_last20 / PS == pytest.approx(27, abs=0.05)
    assert not result.locked


# peak to peak of the last 40 cycles

def test_peak_to_peak_of_a_limit_cycle():
    # 3 ps amplitude over a 30-cycle period: the last 40 cycles hold both peaks
    k = np.arange(80)
    result = lock_of(2 * PS + 3 * PS * np.sin(2 * math.pi * (k + 0.25) / 30))
    assert result.peak_to_peak_last40 / PS == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("high, low", [(4, -3), (-3, 4)])
def test_peak_to_peak_in_either_order(high, low):
    result = lock_of(spikes({30: high * PS, 50: low * PS}))
    assert result.peak_to_peak_last40 / PS == pytest.approx(7.0, abs=0.05)


def test_peak_to_peak_is_last_40_cycles():
    inside = lock_of(spikes({20: 9 * PS, 21: -2 * PS}))
    outside = lock_of(spikes({19: 9 * PS, 21: -2 * PS}))
    assert inside.peak_to_peak_last40 / PS == pytest.approx(11.0, abs=0.05)
    assert outside.peak_to_peak_last40 / PS == pytest.approx(2.0, abs=0.05)


def test_peak_to_peak_of_one_sign():
    # an offset alone gives no swing, so the figure is not the largest |error|
    result = lock_of(spikes({40: 6 * PS, 45: 2 * PS}) + 10 * PS)
    assert result.peak_to_peak_last40 / PS == pytest.approx(6.0, abs=0.05)


# cycle from which the error stays in the window

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_cycle_of_a_decay(sign):
    errors = sign * 100 * PS * 0.9 ** np.arange(60)
    # 100 * 0.9^k first falls to 25 ps or below at k = 14
    assert settle_cycle(errors) == 14


@pytest.mark.parametrize("first, second", [(30, -26), (-26, 30)])
def test_settle_cycle_after_the_last_excursion(first, second):
    assert settle_cycle(spikes({10: first * PS, 20: second * PS})) == 21
    assert settle_cycle(spikes({10: second * PS, 20: first * PS})) == 21


def test_settle_cycle_at_the_start():
    assert settle_cycle(np.full(40, 24 * PS)) == 0


@pytest.mark.parametrize("errors", [np.full(40, 30 * PS), np.array([]), np.array([0.0, np.nan, 0.0]),
                                    np.zeros((4, 10))])
def test_settle_cycle_fails_without_an_answer(errors):
    with pytest.raises(LockError):
        settle_cycle(errors)


# edges and sign

def test_swapped_clocks_flip_the_sign():
    time, ref, fb = record(np.full(60, 12.5 * PS))
    forward = measure_waveforms(time, ref, fb, VDD, PERIOD)
    swapped = measure_waveforms(time, fb, ref, VDD, PERIOD)
    assert forward.phase_error / PS == pytest.approx(12.5, abs=0.05)
    assert swapped.phase_error / PS == pytest.approx(-12.5, abs=0.05)


def test_rising_edges_only():
    time, ref, fb = record(np.full(60, 12.5 * PS), fb_high=1e-9)
    assert measure_waveforms(time, ref, fb, VDD, PERIOD).phase_error / PS == pytest.approx(12.5, abs=0.05)

    # inverted fb rises where fb falls, 1 ns after its rising edge
    inverted = measure_waveforms(time, ref, VDD - fb, VDD, PERIOD)
    assert inverted.phase_error / PS == pytest.approx(1012.5, abs=0.05)
    assert not inverted.locked


def test_threshold_is_half_vdd():
    # a slower fb edge moves any other threshold crossing away from t_ref + 12.5 ps
    result = lock_of(np.full(60, 12.5 * PS), fb_edge=40e-12)
    assert result.phase_error / PS == pytest.approx(12.5, abs=0.05)


def test_separate_time_grids():
    errors = np.full(60, 12.5 * PS)
    time_ref, ref, _ = record(errors, seed=1)
    time_fb, _, fb = record(errors, seed=2)
    result = measure_waveforms(time_ref, ref, fb, VDD, PERIOD, time_fb)
    assert result.phase_error / PS == pytest.approx(12.5, abs=0.05)


def test_cycle_record():
    errors = ramp(40)
    result = lock_of(errors)
    assert result.cycles == 60
    assert np.allclose(result.phase_errors, errors, atol=0.05 * PS)
    assert np.allclose(result.reference_edges, (np.arange(60) + 1) * PERIOD, rtol=0, atol=1e-15)


# records that must not be measured

def test_forty_cycles_is_enough():
    assert lock_of(np.zeros(40)).cycles == 40


def test_too_few_cycles():
    with pytest.raises(LockError, match="39 reference cycles"):
        lock_of(np.zeros(39))


def test_missing_feedback_edge():
    rises = np.delete((np.arange(60) + 1) * PERIOD, 30)
    with pytest.raises(LockError, match="0 feedback edges"):
        lock_of(np.zeros(60), fb_rises=rises)


def test_feedback_at_twice_the_rate():
    rises = np.arange(1, 121) * PERIOD / 2
    with pytest.raises(LockError, match="2 feedback edges"):
        lock_of(np.zeros(60), fb_rises=rises, fb_high=PERIOD / 4)


def test_wrong_period():
    time, ref, fb = record(np.zeros(60))
    with pytest.raises(LockError, match="period"):
        measure_waveforms(time, ref, fb, VDD, PERIOD / 2)


@pytest.mark.parametrize("level", [0.0, VDD / 2, VDD])
def test_flat_feedback(level):
    time, ref, _ = record(np.zeros(60))
    with pytest.raises(LockError, match="does not switch"):
        measure_waveforms(time, ref, np.full(time.size, level), VDD, PERIOD)


def test_nan_sample():
    time, ref, fb = record(np.zeros(60))
    fb[fb.size // 2] = np.nan
    with pytest.raises(LockError, match="NaN"):
        measure_waveforms(time, ref, fb, VDD, PERIOD)


def test_time_going_back():
    time, ref, fb = record(np.zeros(60))
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(LockError, match="monotonic"):
        measure_waveforms(time, ref, fb, VDD, PERIOD)


# wrdata files

def write(path, time, signals, paired, names=None):
    """ngspice wrdata layout: time v1 time v2 ... when paired, else time v1 v2 ..."""
    columns = [time] if not paired else []
    heads = ["time"] if not paired else []
    for number, values in enumerate(signals):
        columns += [time, values] if paired else [values]
        if names:
            heads += ["time", names[number]] if paired else [names[number]]
    header = " ".join(heads) if names else ""
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header, comments="")
    return path


@pytest.mark.parametrize("paired", [True, False])
@pytest.mark.parametrize("named", [True, False])
def test_wrdata_layouts(tmp_path, paired, named):
    time, ref, fb = record(np.full(60, 12.5 * PS))
    names = ["v(ref)", "v(fb)", "v(spare)"] if named else None
    path = write(tmp_path / "clocks.txt", time, [ref, fb, VDD - fb], paired, names)
    signals = read_wrdata(path)
    assert list(signals) == (names if named else ["1", "2", "3"])
    first, second = list(signals.values())[:2]
    result = measure_waveforms(first[0], first[1], second[1], VDD, PERIOD, second[0])
    assert result.phase_error / PS == pytest.approx(12.5, abs=0.05)


@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_single.txt"])
def test_ngspice_files(name, capsys):
    assert main([str(CASES / name), "--ref", "1", "--fb", "2", "--vdd", "0.7", "--period", "4n"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["locked = 1", "phase_error_ps = 12.500", "slope_ppm = 0.00",
                     "worst_last20_ps = 12.500", "error_pp40_ps = 0.000", "cycles = 44"]


def test_header_names_pick_signals(capsys):
    path = CASES / "wrdata_single.txt"
    assert main([str(path), "--ref", "v(fb)", "--fb", "v(ref)", "--vdd", "0.7", "--period", "4ns"]) == 0
    assert "phase_error_ps = -12.500" in capsys.readouterr().out


def test_command_line():
    command = [sys.executable, "-m", "moltick.lock", str(CASES / "wrdata_pairs.txt"),
               "--ref", "1", "--fb", "2", "--vdd", "0.7", "--period", "4n"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0
    assert done.stdout.startswith("locked = 1\nphase_error_ps = 12.500\n")

    done = subprocess.run(command[:3] + [str(CASES / "absent.txt")] + command[4:],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "error:" in done.stderr and "locked" not in done.stdout


def good_rows(tmp_path, cycles=60):
    time, ref, fb = record(np.full(cycles, 12.5 * PS))
    path = write(tmp_path / "good.txt", time, [ref, fb], paired=True)
    return path.read_text().splitlines()


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "is empty"),
    ("blank", "is empty"),
    ("garbled", "garbled number"),
    ("garbled first row", "garbled first row"),
    ("nan", "NaN"),
    ("short row", "3 columns, expected 4"),
    ("one column", "1 column"),
    ("flat fb", "does not switch"),
    ("too few", "39 reference cycles"),
    ("time back", "not monotonic"),
    ("bad header", "neither wrdata layout"),
])
def test_bad_files(tmp_path, capsys, case, message):
    path = tmp_path / "bad.txt"
    lines = good_rows(tmp_path, cycles=39 if case == "too few" else 60)
    rows = [line.split() for line in lines]
    middle = len(rows) // 2
    if case == "empty":
        rows = []
    elif case == "blank":
        rows = [[], ["   "]]
    elif case == "garbled":
        rows[middle][1] = rows[middle][1].replace("e", "x")
    elif case == "garbled first row":
        rows[0][1] = rows[0][1].replace("e", "x")
    elif case == "nan":
        rows[middle][3] = "nan"
    elif case == "short row":
        rows[middle] = rows[middle][:3]
    elif case == "one column":
        rows = [row[:1] for row in rows]
    elif case == "flat fb":
        rows = [row[:3] + ["0.0"] for row in rows]
    elif case == "time back":
        rows[middle], rows[middle + 1] = rows[middle + 1], rows[middle]
    elif case == "bad header":
        rows.insert(0, ["time", "v(ref)", "v(fb)", "time"])
    if case != "missing":
        path.write_text("".join(" ".join(row) + "\n" for row in rows))

    assert main([str(path), "--ref", "1", "--fb", "2", "--vdd", "0.7", "--period", "4n"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:") and message in captured.err


def test_unknown_signal(capsys):
    assert main([str(CASES / "wrdata_single.txt"), "--ref", "v(clk)", "--fb", "2",
                 "--vdd", "0.7", "--period", "4n"]) != 0
    assert "no signal 'v(clk)'" in capsys.readouterr().err


def test_bad_number_on_command_line():
    with pytest.raises(SystemExit) as exit_info:
        main([str(CASES / "wrdata_pairs.txt"), "--ref", "1", "--fb", "2",
              "--vdd", "0.7", "--period", "four"])
    assert exit_info.value.code != 0
