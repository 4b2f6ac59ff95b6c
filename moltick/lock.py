"""Lock measure of the loop from the reference and feedback clocks at the PFD inputs."""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

WINDOW_CYCLES = 20
SLOPE_CYCLES = 40
WINDOW_LIMIT = 25e-12
SLOPE_LIMIT_PPM = 100.0


class LockError(Exception):
    """Raised for any record that cannot be measured, so that a broken run never reads as locked."""


@dataclass(frozen=True)
class Lock:
    reference_edges: np.ndarray    # judged reference edges (s)
    phase_errors: np.ndarray       # t_fb - t_ref of each judged cycle (s)
    phase_error: float             # mean of the last 20 (s)
    worst_last20: float            # largest |error| of the last 20 (s)
    peak_to_peak_last40: float     # largest less least error of the last 40 (s)
    slope_ppm: float
    locked: bool

    @property
    def cycles(self):
        return self.phase_errors.size


def rising_edges(time, voltage, threshold):
    """Times at which voltage rises through threshold, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise LockError("time and voltage must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise LockError("record holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise LockError("time is not monotonic")
    if voltage.min() > 0.5 * threshold or voltage.max() < 1.5 * threshold:
        raise LockError(f"signal does not switch (range {voltage.min():.3g} to {voltage.max():.3g} V)")

    i = np.flatnonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))
    t0, t1 = time[i], time[i + 1]
    v0, v1 = voltage[i], voltage[i + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period, start, stop):
    """Judged reference edges and t_fb - t_ref for each.

    A reference edge is judged when its +-period/2 window lies inside [start, stop]. Exactly one
    feedback edge must fall in that window, so a missing edge or a feedback clock at the wrong rate
    raises instead of pairing with a neighbour.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    half = period / 2
    judged = ref_edges[(ref_edges - half >= start) & (ref_edges + half <= stop)]
    if judged.size > 1:
        spacing = np.diff(judged)
        if np.any(np.abs(spacing - period) > 0.1 * period):
            raise LockError(f"reference edges are {spacing.min():.4g} to {spacing.max():.4g} s apart, "
                            f"not the {period:.4g} s period")

    errors = np.empty(judged.size)
    for k, t_ref in enumerate(judged):
        partners = fb_edges[(fb_edges >= t_ref - half) & (fb_edges < t_ref + half)]
        if partners.size != 1:
            raise LockError(f"{partners.size} feedback edges within half a period of the "
                            f"reference edge at {t_ref:.6g} s")
        errors[k] = partners[0] - t_ref
    return judged, errors


def judge(reference_edges, errors, period):
    """Lock verdict from the phase errors (s) of consecutive reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < SLOPE_CYCLES:
        raise LockError(f"{errors.size} reference cycles, at least {SLOPE_CYCLES} needed")
    if not np.all(np.isfinite(errors)):
        raise LockError("phase errors hold NaN")

    window = errors[-WINDOW_CYCLES:]
    worst = np.max(np.abs(window))

    # least-squares slope over the last 40 cycles, in seconds per cycle
    tail = errors[-SLOPE_CYCLES:]
    peak_to_peak = np.max(tail) - np.min(tail)
    k = np.arange(SLOPE_CYCLES, dtype=float)
    slope = np.sum((k - k.mean()) * (tail - tail.mean())) / np.sum((k - k.mean()) ** 2)
    slope_ppm = slope / period * 1e6

    return Lock(reference_edges=np.asarray(reference_edges, dtype=float),
                phase_errors=errors,
                phase_error=float(np.mean(window)),
                worst_last20=float(worst),
                peak_to_peak_last40=float(peak_to_peak),
                slope_ppm=float(slope_ppm),
                locked=bool(worst <= WINDOW_LIMIT and abs(slope_ppm) <= SLOPE_LIMIT_PPM))


def settle_cycle(errors, limit=WINDOW_LIMIT):
    """First cycle from which every phase error (s) stays within +-limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise LockError("phase errors must be a finite 1-D sequence")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size and outside[-1] == errors.size - 1:
        raise LockError(f"the last cycle's error of {errors[-1]:.4g} s is outside +-{limit:.4g} s")
    return int(outside[-1] + 1) if outside.size else 0


def measure_waveforms(time, ref, fb, vdd, period, time_fb=None):
    """Lock verdict from sampled reference and feedback clocks.

    time_fb is given when fb was sampled on its own time axis.
    """
    if not (vdd > 0 and period > 0):
        raise LockError("vdd and period must be positive")
    time = np.asarray(time, dtype=float)
    time_fb = time if time_fb is None else np.asarray(time_fb, dtype=float)
    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time_fb, fb, vdd / 2)

    # judge only windows that both records cover
    start = max(time[0], time_fb[0])
    stop = min(time[-1], time_fb[-1])
    judged, errors = phase_errors(ref_edges, fb_edges, period, start, stop)
    return judge(judged, errors, period)


def read_wrdata(path):
    """Signals of an ngspice wrdata file as {name: (time, values)}.

    Both layouts are read: time v1 time v2 ... (the default) and time v1 v2 ... (wr_singlescale).
    Names come from the wr_vecnames header; without one the signals are named "1", "2", ...
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream]
    except (OSError, UnicodeDecodeError) as error:
        raise LockError(f"cannot read {path}: {error}") from error
    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise LockError(f"{path} is empty")

    # a header holds names only, so a first row with some numbers in it is garbled data
    header = None
    numeric = [_is_number(token) for token in lines[0]]
    if not any(numeric):
        header, lines = lines[0], lines[1:]
    elif not all(numeric):
        raise LockError(f"{path}: garbled first row {' '.join(lines[0])}")
    if len(lines) < 2:
        raise LockError(f"{path} holds fewer than 2 rows of data")

    columns = len(lines[0])
    for number, tokens in enumerate(lines, start=2 if header else 1):
        if len(tokens) != columns:
            raise LockError(f"{path} row {number}: {len(tokens)} columns, expected {columns}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise LockError(f"{path}: garbled number ({error})") from error
    if columns < 2:
        raise LockError(f"{path}: {columns} column, need time and at least one signal")
    if header is not None and len(header) != columns:
        raise LockError(f"{path}: header names {len(header)} columns, data has {columns}")

    if header is not None:
        scale = header[0]
        paired = columns % 2 == 0 and all(name == scale for name in header[::2])
        if not paired and scale in header[1:]:
            raise LockError(f"{path}: header {' '.join(header)} is neither wrdata layout")
        names = header[1::2] if paired else header[1:]
    else:
        paired = columns % 2 == 0 and all(np.array_equal(data[:, 0], data[:, c], equal_nan=True)
                                          for c in range(2, columns, 2))
        count = columns // 2 if paired else columns - 1
        names = [str(n) for n in range(1, count + 1)]

    if paired:
        signals = [(data[:, c], data[:, c + 1]) for c in range(0, columns, 2)]
    else:
        signals = [(data[:, 0], data[:, c]) for c in range(1, columns)]
    if len(set(names)) != len(names):
        raise LockError(f"{path}: repeated signal names")
    return dict(zip(names, signals))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def pick(signals, column):
    """A signal by header name or by its 1-based position after the time column."""
    if column in signals:
        return signals[column]
    if column.isdigit() and 1 <= int(column) <= len(signals):
        return list(signals.values())[int(column) - 1]
    raise LockError(f"no signal {column!r} (have {', '.join(signals)})")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number with an optional SPICE scale suffix and unit (4n, 4ns, 0.7, 250meg)."""
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*"
    match = re.fullmatch(pattern, text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moltick.lock",
                                     description="Lock measure of an ngspice wrdata record.")
    parser.add_argument("file")
    parser.add_argument("--ref", required=True, help="reference clock: header name or 1-based signal number")
    parser.add_argument("--fb", required=True, help="feedback clock: header name or 1-based signal number")
    parser.add_argument("--vdd", required=True, type=spice_number)
    parser.add_argument("--period", required=True, type=spice_number, help="reference period, e.g. 4n")
    args = parser.parse_args(argv)

    try:
        signals = read_wrdata(args.file)
        time, ref = pick(signals, args.ref)
        time_fb, fb = pick(signals, args.fb)
        result = measure_waveforms(time, ref, fb, args.vdd, args.period, time_fb)
    except LockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"locked = {int(result.locked)}")
    print(f"phase_error_ps = {round(result.phase_error * 1e12, 3) + 0.0:.3f}")
    print(f"slope_ppm = {round(result.slope_ppm, 2) + 0.0:.2f}")
    print(f"worst_last20_ps = {result.worst_last20 * 1e12:.3f}")
    print(f"error_pp40_ps = {result.peak_to_peak_last40 * 1e12:.3f}")
    print(f"cycles = {result.cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
