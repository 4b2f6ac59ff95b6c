"""Tests of the loop bench's own figures: supply power and the per-cycle record."""

import numpy as np
import pytest

from moltick import loop
from moltick.lock import LockError

PERIOD = loop.REFERENCE_PERIOD
VDD = 0.7
EDGE = 15e-12


def record(offset, current, cycles=80, code_slope=0.0):
    """Reference and feedback clocks with fb 'offset' after ref, a supply current and a code ramp."""
    time = np.sort(np.concatenate([np.arange(0, (cycles + 1) * PERIOD, 5e-12),
                                   np.random.default_rng(3).uniform(0, (cycles + 1) * PERIOD, 4000)]))
    time = np.unique(time)

    def clock(delay):
        phase = np.mod(time - 1e-9 - delay, PERIOD)
        rising = np.clip(phase / EDGE + 0.5, 0, 1)
        falling = np.clip((phase - PERIOD / 2) / EDGE + 0.5, 0, 1)
        return VDD * (rising - falling)

    reference = clock(0.0)
    feedback = clock(offset)
    code = 50 + code_slope * time / PERIOD
    return time, reference, feedback, code, current(time)


def test_power_known_answer():
    time, reference, feedback, code, current = record(5e-12, lambda t: np.full_like(t, -2e-3))
    figures, cycles = loop.summarize(time, reference, feedback, code, current, VDD)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["locked"] == 1


def test_power_sign_and_window():
    # current drawn from the supply is negative in ngspice; a current that steps up half-way through
    # the last 40 cycles must be averaged over that window only
    def current(t):
        return np.where(t < 61 * PERIOD, -1e-3, -3e-3)

    time, reference, feedback, code, supply = record(0.0, current)
    figures, _ = loop.summarize(time, reference, feedback, code, supply, VDD)
    edges = loop.lock.measure_waveforms(time, reference, feedback, VDD, PERIOD).reference_edges
    start, stop = edges[-41], edges[-1]
    split = 61 * PERIOD
    expected = VDD * (1e-3 * (split - start) + 3e-3 * (stop - split)) / (stop - start)
    assert figures["power_mw"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert figures["power_mw"] > 0


def test_codes_follow_reference_edges():
    time, reference, feedback, code, current = record(0.0, lambda t: np.full_like(t, -1e-3), code_slope=0.01)
    _, cycles = loop.summarize(time, reference, feedback, code, current, VDD)
    edges = np.array([edge for edge, _, _ in cycles])
    codes = np.array([value for _, _, value in cycles])
    assert np.allclose(codes, 50 + 0.01 * edges / PERIOD, atol=1e-6)


def test_too_short_record_fails():
    time, reference, feedback, code, current = record(0.0, lambda t: np.full_like(t, -1e-3), cycles=30)
    with pytest.raises(LockError):
        loop.summarize(time, reference, feedback, code, current, VDD)


def test_cycle_table(tmp_path):
    path = tmp_path / "cycles.csv"
    loop.write_cycles(path, [(1e-9, 5e-12, 50.25), (5e-9, -2e-12, 50.5)])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,reference_s,phase_error_ps,code"
    assert lines[1] == "0,1.000000e-09,5.0000,50.25000"
    assert lines[2] == "1,5.000000e-09,-2.0000,50.50000"
