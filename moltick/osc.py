"""Oscillator bench: the DCO's tuning curves on transistors, and its operating point for other benches."""

import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moltick import lock, netlist, spice
from moltick.loop import environment, wrapped

FINE_UNITS = 128
BANDS = 16
SWEEP_CODES = (0, 64, 128)
RANGE_TARGETS_HZ = (3.0e9, 5.0e9)
DESIGN_HZ = 4.0e9
WEIGHT = 4                         # the proportional units ignore the weight at rest
DRIVER_OHMS = 1000
EDGE = 15e-12

POINTS_PER_CYCLE = 50
LONGEST_STEP = 8e-12               # ss at -40 C stopped on 'timestep too small' with 12 ps steps
PRECISE_STEP = 2.5e-12             # the loop bench's own step, so the preset fraction carries over
SETTLE_STEP = 5e-12                # 8 ps stopped on 'timestep too small' at ff_cold, on iref_en
COLD_SETTLE = 5e-9                 # the header bias moves the ring by 0.08% until about 5 ns
SETTLE_RECORD = 2.5e-9             # tail of the settling run kept for its frequency
SETTLE_CYCLES = 1.0
RISING_SETTLE = 0.5                # after a rising code on the same band, where units only switch on
MEASURE_CYCLES = 2.3               # two edges at least, whatever the phase, with a guess 13% short
SWITCH_GUARD = 30e-12              # code edges and the plates of newly switched units
CODE_WINDOWS = (1.2, 1.2, 3.2)     # settling and measured cycles where the operating point rounds
PRECISE_SETTLE = (1.5e-9, 0.25e-9)  # first code of a run, then one unit more
PRECISE_MEASURE = 1e-9
DRIFT_STEP_C = 20.0
DRIFT_SETTLE = 3e-9
TEMPERATURE_RANGE_C = (-40.0, 125.0)
START = (8, 64)                    # settling point, mid-range at every corner
ROUNDING_GUARD = 0.1               # code estimates closer to a half code run the precise search
FINE_RANGE_BANDS = 2.15            # the fine range in band steps at mid-code, 2.08 to 2.30 over the corners
BRACKET = 8                        # codes between the two that hold the target

ROOT = Path.cwd()
CONTROL_NODES = ("supply", "iref_en", "hdr_off", "hdr_hold", "up", "dn", "w0", "w1", "w2")


class OscError(RuntimeError):
    """A tuning record that cannot be measured or does not make sense."""


class ShortWindow(OscError):
    """Fewer than three edges in a measurement window."""


@dataclass(frozen=True)
class Segment:
    band: int
    code: int
    settle: float
    measure: float


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# Measurement

def frequency(time_axis, voltage, threshold, start, stop):
    """Mean frequency of the whole cycles between start and stop, from rising crossings."""
    try:
        edges = lock.rising_edges(time_axis, voltage, threshold)
    except lock.LockError as error:
        raise OscError(str(error)) from error
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ShortWindow(f"{edges.size} rising edges between {start:.4g} and {stop:.4g} s, "
                          "at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def code_for(codes, frequencies, target_hz):
    """Fine code (fractional) that gives target_hz on one band.

    The period is close to linear in the added capacitance, so a quadratic in the period through the
    three measured codes nearest the target is exact to well under a code. Outside the measured
    codes it extrapolates, so a target beyond the band gives a code beyond the rails."""
    codes = np.asarray(codes, dtype=float)
    periods = 1 / np.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.shape != periods.shape or not np.all(np.isfinite(periods)):
        raise OscError("at least three measured codes with finite frequencies are needed")
    order = np.argsort(codes)
    codes, periods = codes[order], periods[order]
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(periods) <= 0):
        raise OscError("the period must rise with the fine code")

    target = 1 / target_hz
    nearest = np.sort(np.argsort(np.abs(periods - target))[:3])
    x, y = codes[nearest], periods[nearest]
    curve = np.polyfit(x, y - target, 2)
    roots = np.roots(curve)
    roots = roots[np.isreal(roots)].real
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    linear = x[0] + (target - y[0]) / slope
    if roots.size == 0:
        return float(linear)
    return float(roots[np.argmin(np.abs(roots - linear))])


def overlap_pct(high_hz, low_hz):
    """Overlap of each pair of adjacent bands as a share of the wider band, in percent.

    high_hz and low_hz hold each band's frequency with the fine bank empty and full. A gap
    between two bands gives a negative overlap."""
    high_hz = np.asarray(high_hz, dtype=float)
    low_hz = np.asarray(low_hz, dtype=float)
    if high_hz.size < 2 or high_hz.shape != low_hz.shape:
        raise OscError("two or more bands with a high and a low frequency each are needed")
    spans = high_hz - low_hz
    if np.any(spans <= 0) or not np.all(np.isfinite(spans)):
        raise OscError("every band must fall in frequency as the fine bank fills")
    shared = np.minimum(high_hz[:-1], high_hz[1:]) - np.maximum(low_hz[:-1], low_hz[1:])
    return 100 * shared / np.maximum(spans[:-1], spans[1:])


def nearest_band(middle_hz, target_hz):
    """The band whose mid-code frequency is nearest the target, as the band search keeps it."""
    middle_hz = np.asarray(middle_hz, dtype=float)
    if middle_hz.ndim != 1 or middle_hz.size == 0 or not np.all(np.isfinite(middle_hz)):
        raise OscError("mid-code frequencies are missing")
    return int(np.argmin(np.abs(middle_hz - target_hz)))


def rail_margin_pct(code):
    """Distance of a fine code from the nearer rail, as a share of the fine range."""
    return 100 * min(code, FINE_UNITS - code) / FINE_UNITS


# Decks

def schedule(segments):
    """Start, measurement start and end of each segment."""
    times, now = [], 0.0
    for segment in segments:
        times.append((now, now + segment.settle, now + segment.settle + segment.measure))
        now += segment.settle + segment.measure
    return times


def line_source(name, levels, times, vdd):
    """A code line stepping with the segments, through the driving cell's edge and resistance."""
    points = [(0.0, levels[0])]
    for (begin, _, _), before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [(begin, before), (begin + EDGE, after)]
    if len(points) == 1:
        text = f"v_{name} {name}_src 0 {levels[0] * vdd:g}\n"
    else:
        text = wrapped(f"v_{name} {name}_src 0 pwl(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points) + ")")
    return text + f"r_{name} {name}_src {name} {DRIVER_OHMS}\n"


def last_point(header, data):
    """Node voltages at the last point of a settling run, without device-internal nodes and branches."""
    return {name: float(value) for name, value in zip(header[1:], data[-1, 1:])
            if "#" not in name and name != "time"}


def unit_keys(segments):
    """A fine unit's code line through the segments; units with equal lines merge."""
    return [tuple(int(index < segment.code) for segment in segments) for index in range(FINE_UNITS)]


def seed_for(snapshot, band, code, groups):
    """A settled state for other codes, for a bank merged into groups.

    Each bank plate takes the value of a plate of the snapshot on the same ring node and in the same
    state, because a plate switched off floats and takes nanoseconds to pump up to its own level.
    The code lines and controls are left to the operating point."""
    high = 0.5 * snapshot["supply"]
    fine_plates, band_plates = {}, {}
    for name, value in snapshot.items():
        match = re.fullmatch(r"xdco\.xfine\.platem?(\d+)", name)
        if match:
            first = int(match.group(1))
            fine_plates.setdefault((snapshot.get(f"fine{first}", 0) > high, first % 3), value)
    for bit in range(4):
        for node in range(3):
            name = f"xdco.xband.band{bit}_n{node + 1}"
            if name in snapshot:
                band_plates.setdefault((snapshot.get(f"band{bit}", 0) > high, node), snapshot[name])

    seed = {name: value for name, value in snapshot.items()
            if ("." in name or name not in CONTROL_NODES and not name.startswith(("fine", "band", "v_")))
            and not name.startswith("xdco.xfine.plate")}
    for members in groups:
        key = (members[0] < code, members[0] % 3)
        if key in fine_plates:
            seed["xdco.xfine." + netlist.plate_node(members)] = fine_plates[key]
    for bit, value in enumerate(bits(band, 4)):
        for node in range(3):
            name = f"xdco.xband.band{bit}_n{node + 1}"
            seed.pop(name, None)
            if (bool(value), node) in band_plates:
                seed[name] = band_plates[(bool(value), node)]
    return seed


def start_lines(env, seed, temperature=None):
    """A cold start kicks the ring. A seeded start holds every node at its settled value for the
    operating point, so the transient begins with the ring running. Both take the current reference
    and its filter from the bias seed at the run's temperature, because the filter settles over
    microseconds and would carry a seed from another temperature through the whole run."""
    bias = spice.bias_values(spice.bias_seed(env, temperature), uic=not seed)
    if not seed:
        seed = {"r1": 0.0, "r2": env["vdd"], "r3": 0.0}
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in {**seed, **bias}.items())


def dco_deck(env, segments, tag, seed, step, temperature=None, keep_all=0.0):
    """The DCO with iref, output buffer and the first div2 stage, its codes stepping through the
    segments.

    The second div2 stage and the counter are left out because they load only the first stage's
    output. Leaving out the counter moved the ring by less than 1e-5 at tt and saved 30% of the CPU
    time, and leaving out the second stage moved it by about 1e-6 and saves 7%."""
    times = schedule(segments)
    stop = times[-1][2]
    vdd = env["vdd"]
    fine_names = [f"fine{index}" for index in range(FINE_UNITS)]
    band_names = [f"band{index}" for index in range(4)]

    cells, _ = netlist.reduced_cells(env, unit_keys(segments), tag)
    deck = f"moltick DCO tuning, {tag}\n\n* Include\n"
    deck += f".include {env['header']}\n.include {cells}\n.include {ROOT / 'spice/dco.sp'}\n"
    if temperature is not None:
        deck += f".temp {temperature:g}\n"
    deck += spice.SHUNTS
    deck += f"\n* Supply\nvsupply supply 0 {vdd}\n\n* Controls\n"
    static = {"iref_en": 1, "hdr_off": 0, "hdr_hold": 0, "up": 0, "dn": 0}
    static.update({f"w{index}": value for index, value in enumerate(bits(WEIGHT, 3))})
    for name, value in static.items():
        deck += f"r_{name} {'supply' if value else '0'} {name} {DRIVER_OHMS}\n"

    deck += "\n* Codes\n"
    for index, name in enumerate(fine_names):
        deck += line_source(name, [int(index < segment.code) for segment in segments], times, vdd)
    for index, name in enumerate(band_names):
        deck += line_source(name, [bits(segment.band, 4)[index] for segment in segments], times, vdd)

    deck += "\n* DUT\nxiref iref_en hdr_bias hdr_ref supply 0 iref\n"
    deck += wrapped("xdco r1 r2 r3 up dn w0 w1 w2 " + " ".join(fine_names + band_names)
                 + " hdr_bias hdr_ref hdr_off hdr_hold supply 0 dco")
    deck += "\n* Loads\n"
    deck += "xout r1 clk_out tap supply 0 outbuf\ncload clk_out 0 20f\n"
    deck += "xhalf tap supply half half_b supply 0 div2\n"

    deck += "\n* Start\n" + start_lines(env, seed, temperature)
    if keep_all:
        saved, window = "all", f" {stop - keep_all:.6e} {step:.3e}"
    else:
        saved, window = "v(r1)", ""
    deck += spice.transient_control(f"tran {step:.3e} {stop:.6e}{window}{'' if seed else ' uic'}", saved, tag)
    return deck, times


# Runs

class Timer:
    """Analysis seconds of the ngspice runs of one call, as ngspice reports them."""

    def __init__(self):
        self.seconds = 0.0

    def add(self, log):
        self.seconds += spice.cpu_seconds(log)


def settle(env, timer, band=START[0], code=START[1], temperature=None, tag="settle"):
    """Cold start at one code, run until the header bias has settled. Returns the node voltages at
    the end and the frequency over the last 2.5 ns."""
    segments = [Segment(band, code, COLD_SETTLE - SETTLE_RECORD, SETTLE_RECORD)]
    deck, times = dco_deck(env, segments, tag, {}, SETTLE_STEP, temperature, keep_all=SETTLE_RECORD)
    timer.add(spice.run(deck, env["folder"], tag))
    path = env["folder"] / f"{tag}.txt"
    names, data = spice.read_wrdata(path, None, stop=times[-1][2])
    ring = data[:, names.index("r1")]
    hz = frequency(data[:, 0], ring, env["vdd"] / 2, times[0][1], times[0][2])
    return last_point(names, data), hz


def run_segments(env, timer, segments, tag, snapshot, step, temperature=None):
    """Frequency of each segment in one seeded run, or None with a rough period from the whole
    segment where its window held too few edges."""
    _, groups = netlist.reduced_cells(env, unit_keys(segments), tag)
    seed = seed_for(snapshot, segments[0].band, segments[0].code, groups)
    deck, times = dco_deck(env, segments, tag, seed, step, temperature)
    timer.add(spice.run(deck, env["folder"], tag))
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 1, stop=times[-1][2])
    found, rough = [], {}
    for index, (start, begin, end) in enumerate(times):
        try:
            found.append(frequency(data[:, 0], data[:, 1], env["vdd"] / 2, begin, end))
        except ShortWindow:
            edges = lock.rising_edges(data[:, 0], data[:, 1], env["vdd"] / 2)
            edges = edges[(edges >= start) & (edges <= end)]
            if edges.size < 2:
                raise
            found.append(None)
            rough[index] = float(np.mean(np.diff(edges)))
    return found, rough


class PeriodGuess:
    """Period against band and code from the points measured so far: along the bands where two bands
    were measured at that code, else a plane. It only sets run lengths and steps, so a rough guess
    does, and a segment left with too few cycles is run again."""

    def __init__(self, band, code, hz):
        self.points = [(band, code, 1 / hz)]

    def add(self, band, code, hz):
        self.points.append((band, code, 1 / hz))

    def __call__(self, band, code):
        # the two nearest bands measured at this code, else a plane
        same = {measured: period for measured, at, period in self.points if at == code}
        if len(same) >= 2:
            first, second = sorted(same, key=lambda measured: abs(measured - band))[:2]
            return same[first] + (band - first) * (same[second] - same[first]) / (second - first)
        data = np.array(self.points)
        band_slope, code_slope = 0.15, 0.0028   # per band and per code, relative, from tt
        if len(self.points) >= 3 and np.ptp(data[:, 0]) > 0 and np.ptp(data[:, 1]) > 0:
            design = np.column_stack([np.ones(len(data)), data[:, 0], data[:, 1]])
            base, per_band, per_code = np.linalg.lstsq(design, data[:, 2], rcond=None)[0]
            return max(base + per_band * band + per_code * code, 0.2 * data[:, 2].min())
        band0, code0, period0 = self.points[0]
        scale = period0 / (1 + band_slope * band0 + code_slope * code0)
        return scale * (1 + band_slope * band + code_slope * code)


def measure_points(env, timer, snapshot, guess, points, tag, precise=False, step=None, temperature=None,
                   first_settle=PRECISE_SETTLE[0], windows=(SETTLE_CYCLES, RISING_SETTLE, MEASURE_CYCLES)):
    """Frequencies at (band, code) points in one run.

    A precise run holds each code for a nanosecond or five cycles at the loop bench's step.
    Otherwise each code settles and is measured for the cycles in windows (the settling shorter
    after a rising code on the same band), at a fiftieth of the shortest period (8 ps at most)
    unless a step is given."""
    if precise:
        segments = [Segment(band, code, PRECISE_SETTLE[1] if index else first_settle,
                            max(PRECISE_MEASURE, 5 * guess(band, code)))
                    for index, (band, code) in enumerate(points)]
        found, rough = run_segments(env, timer, segments, tag, snapshot, PRECISE_STEP, temperature)
        if rough:
            raise OscError(f"{tag}: too few cycles in {len(rough)} segments")
    else:
        periods = [guess(band, code) for band, code in points]
        for attempt in range(2):
            settles = [windows[1] if index and band == points[index - 1][0] and code > points[index - 1][1]
                       else windows[0] for index, (band, code) in enumerate(points)]
            segments = [Segment(band, code, SWITCH_GUARD + settle * period, windows[2] * period)
                        for (band, code), period, settle in zip(points, periods, settles)]
            found, rough = run_segments(env, timer, segments, tag + "_again" * attempt, snapshot,
                                        step or min(min(periods) / POINTS_PER_CYCLE, LONGEST_STEP),
                                        temperature)
            if not rough:
                break
            # a poor guess left too few cycles; run again with the periods seen
            periods = [rough.get(index, 1 / hz if hz else period)
                       for index, (hz, period) in enumerate(zip(found, periods))]
        else:
            raise OscError(f"{tag}: too few cycles in {len(rough)} segments after a second run")
    for (band, code), hz in zip(points, found):
        guess.add(band, code, hz)
    return found


def sweep(env, timer, snapshot, guess, codes=SWEEP_CODES):
    """Every band at the given codes, a band a run, starting from the settled middle band.

    Each run starts from plates seeded for its own band, and within it the codes rise, so units
    only switch on and their plates settle in a few ps. Two bands a run left the second band's
    first code after units switched off, whose floating plates read it up to 0.1% fast."""
    table = np.full((BANDS, len(codes)), np.nan)
    for band in sorted(range(BANDS), key=lambda band: abs(band - START[0])):
        points = [(band, code) for code in sorted(codes)]
        found = measure_points(env, timer, snapshot, guess, points, f"sweep_b{band}")
        for (_, code), hz in zip(points, found):
            table[band, codes.index(code)] = hz
    return table


# Interfaces for other benches

def operating_point(env, target_hz=DESIGN_HZ, precise=True):
    """Band and fine code (fraction included) for target_hz with the proportional bank at rest, and
    the fractional frequency step of one fine unit there.

    A bench that needs only the whole code asks for precise=False. It then gets the code from short
    windows and no unit step (None), unless the code lies near enough to a half code that the
    precise windows must decide its rounding."""
    timer = Timer()
    snapshot, hz = settle(env, timer, tag="op_settle")
    env["osc_settled"] = snapshot, hz
    guess = PeriodGuess(*START, hz)

    # the two bands whose mid-code frequencies hold the target
    middle = measure_bands(env, timer, snapshot, guess, target_hz)
    band = nearest(middle, target_hz)

    # two codes either side of the target, at the loop's own step because a coarser one reads
    # about 0.1% slow, which is a whole code at ff_cold
    codes = bracket(middle, band, target_hz)
    for attempt in range(3):
        tag = f"op_precise{attempt}" if precise else f"op_codes{attempt}"
        found = measure_points(env, timer, snapshot, guess, [(band, code) for code in codes], tag,
                               precise=precise, step=PRECISE_STEP, windows=CODE_WINDOWS)
        code = code_between(codes, found, target_hz)
        if codes[0] <= code <= codes[1] or not precise and codes[0] - 1 <= code <= codes[1] + 1:
            break
        moved = recentred(code)
        if moved == codes:
            raise OscError(f"{target_hz / 1e9:.3f} GHz lies beyond fine code {code:.1f} on band {band}")
        codes = moved
    else:
        raise OscError(f"{target_hz / 1e9:.3f} GHz not found between two fine codes on band {band}")

    if not precise and 0 <= code <= FINE_UNITS and rounding_clear(code):
        print(f"operating point: band {band}, fine {code:.4f} (short windows), "
              f"{timer.seconds:.1f} s of analysis", file=sys.stderr)
        return band, code, None
    if not precise:
        found = measure_points(env, timer, snapshot, guess, [(band, code) for code in codes], "op_precise",
                               precise=True)
        code = code_between(codes, found, target_hz)
    lsb = (found[0] - found[1]) / target_hz / (codes[1] - codes[0])
    env["osc_precise"] = band, *codes, *found, guess
    print(f"operating point: band {band}, fine {code:.4f}, lsb {lsb:.5f}, "
          f"{timer.seconds:.1f} s of analysis", file=sys.stderr)
    return band, code, lsb


def measure_bands(env, timer, snapshot, guess, target_hz):
    """Mid-code frequencies of bands, from the guessed band and its neighbour towards the target
    outwards, until two adjacent bands hold the target or an end band is reached."""
    band = guess_band(guess, target_hz)
    first = band if guess(band, FINE_UNITS // 2) < 1 / target_hz else band - 1
    first = min(max(first, 0), BANDS - 2)
    wanted = [first, first + 1]
    middle = {}
    for attempt in range(BANDS):
        points = [(candidate, FINE_UNITS // 2) for candidate in wanted]
        found = measure_points(env, timer, snapshot, guess, points, f"op_band{attempt}")
        middle.update({candidate: hz for (candidate, _), hz in zip(points, found)})
        faster = [candidate for candidate, hz in middle.items() if hz >= target_hz]
        ends = not faster and 0 in middle or len(faster) == len(middle) and BANDS - 1 in middle
        if ends or 0 < len(faster) < len(middle):
            return middle
        wanted = [min(middle) - 1] if not faster else [max(middle) + 1]
    raise OscError(f"no band is nearest {target_hz / 1e9:.3f} GHz")


def nearest(middle, target_hz):
    known = sorted(middle)
    return known[nearest_band([middle[band] for band in known], target_hz)]


def bracket(middle, band, target_hz):
    """Two codes BRACKET apart around the code that the mid-code frequencies of the band and its
    neighbours point to. A fine unit is taken as 1/128 of FINE_RANGE_BANDS mean band steps, which
    landed within a code of the target at every corner."""
    if band not in middle:
        raise OscError(f"band {band} has no mid-code frequency")
    steps = [abs(1 / middle[other] - 1 / middle[band]) for other in (band - 1, band + 1) if other in middle]
    if not steps or min(steps) <= 0:
        raise OscError(f"band {band} has no measured neighbour")
    per_code = np.mean(steps) * FINE_RANGE_BANDS / FINE_UNITS
    return recentred(FINE_UNITS // 2 + (1 / target_hz - 1 / middle[band]) / per_code)


def recentred(code):
    """The pair of codes BRACKET apart centred on a code, kept within the fine range."""
    low = min(max(int(round(code)) - BRACKET // 2, 0), FINE_UNITS - BRACKET)
    return low, low + BRACKET


def code_between(codes, frequencies, target_hz):
    """Fine code (fractional) at target_hz from two measured codes. The period is linear in the
    code to within 0.003 of a code over a few codes, so a straight line through the two periods
    serves, and beyond them it extrapolates."""
    (low, high), (low_hz, high_hz) = codes, frequencies
    if not high > low or not (math.isfinite(low_hz) and math.isfinite(high_hz)) or not low_hz > high_hz > 0:
        raise OscError(f"codes {low} and {high} at {low_hz:.6g} and {high_hz:.6g} Hz: the period must rise "
                       "with the fine code")
    return low + (high - low) * (1 / target_hz - 1 / low_hz) / (1 / high_hz - 1 / low_hz)


def rounding_clear(estimate):
    """Whether a code from short windows rounds to the same whole code as the precise windows would
    find. The two came within 0.05 of each other at every corner."""
    return abs(estimate - math.floor(estimate) - 0.5) >= ROUNDING_GUARD


def guess_band(guess, target_hz):
    periods = [guess(band, FINE_UNITS // 2) for band in range(BANDS)]
    return int(np.argmin(np.abs(1 / np.array(periods) - target_hz)))


def model_tuning(env, codes=SWEEP_CODES):
    """DCO frequency at rest for every band at a few fine codes."""
    timer = Timer()

    # the operating point's settled run, where this bench has made one
    if "osc_settled" in env:
        snapshot, hz = env["osc_settled"]
    else:
        snapshot, hz = settle(env, timer, tag="tuning_settle")
    table = sweep(env, timer, snapshot, PeriodGuess(*START, hz), tuple(codes))
    print(f"tuning: {timer.seconds:.1f} s of analysis", file=sys.stderr)
    return {"tuning_codes": np.array(codes, dtype=float), "tuning_hz": table}


def model_drift(env, band, fine):
    """Fractional frequency change per degree C at (band, fine), from a second run 20 C further inside
    the temperature range."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise OscError("SIGNOFF_TEMP is not set")
    corner_c = float(os.environ["SIGNOFF_TEMP"])
    middle_c = sum(TEMPERATURE_RANGE_C) / 2
    other_c = corner_c + (DRIFT_STEP_C if corner_c <= middle_c else -DRIFT_STEP_C)
    timer = Timer()
    results = []

    # The operating point's own precise run serves as the corner's run where its two codes hold
    # this point, and its settled state seeds the other temperature. Both temperatures are read at
    # one code, a few codes from the point at most, because the drift barely moves along the band.
    held = env.get("osc_precise")
    if "osc_settled" in env and held is not None and held[0] == band and held[1] <= fine <= held[2]:
        snapshot, _ = env["osc_settled"]
        _, code, _, code_hz, _, guess = held
        runs = [(other_c, "drift_other", DRIFT_SETTLE)]
        results.append(code_hz)
    else:
        code = min(max(int(round(fine)), 0), FINE_UNITS)
        snapshot, hz = settle(env, timer, band, code, tag="drift_settle")
        guess = PeriodGuess(band, code, hz)
        runs = [(None, "drift_corner", PRECISE_SETTLE[0]), (other_c, "drift_other", DRIFT_SETTLE)]

    # the bias moves with temperature, so the second run settles longer (0.03% left after 1.5 ns)
    for temperature, tag, first_settle in runs:
        results += measure_points(env, timer, snapshot, guess, [(band, code)], tag, precise=True,
                                  temperature=temperature, first_settle=first_settle)
    drift = (results[1] - results[0]) / results[0] / (other_c - corner_c)
    print(f"drift: {drift * 1e6:.1f} ppm/C from {corner_c:g} to {other_c:g} C, "
          f"{timer.seconds:.1f} s of analysis", file=sys.stderr)
    return drift


# Bench

def write_record(path, rows):
    with open(path, "w") as table:
        table.write("band,code,frequency_hz\n")
        for band, code, hz in sorted(rows):
            table.write(f"{band},{code},{hz:.6e}\n")


def read_record(path):
    """Rows of a tuning record, checked."""
    rows = []
    with open(path) as table:
        if table.readline().strip() != "band,code,frequency_hz":
            raise OscError(f"{path}: not a tuning record")
        for number, line in enumerate(table, start=2):
            fields = line.strip().split(",")
            try:
                band, code, hz = int(fields[0]), int(fields[1]), float(fields[2])
            except (ValueError, IndexError) as error:
                raise OscError(f"{path}, line {number}: '{line.strip()}'") from error
            if len(fields) != 3 or not (0 <= band < BANDS and 0 <= code <= FINE_UNITS and hz > 0):
                raise OscError(f"{path}, line {number}: '{line.strip()}'")
            rows.append((band, code, hz))
    if not rows:
        raise OscError(f"{path}: no rows")
    return rows


def figures(rows):
    """The bench's figures from its tuning record."""
    bands = {}
    for band, code, hz in rows:
        bands.setdefault(band, {})[code] = hz
    if sorted(bands) != list(range(BANDS)):
        raise OscError("the record must hold all 16 bands")
    for band, points in bands.items():
        missing = [code for code in SWEEP_CODES if code not in points]
        if missing:
            raise OscError(f"band {band} lacks codes {missing}")

    high = np.array([bands[band][0] for band in range(BANDS)])
    low = np.array([bands[band][FINE_UNITS] for band in range(BANDS)])
    middle = np.array([bands[band][FINE_UNITS // 2] for band in range(BANDS)])
    overlaps = overlap_pct(high, low)

    def place(target_hz):
        band = nearest_band(middle, target_hz)
        codes = sorted(bands[band])
        return band, code_for(codes, [bands[band][c] for c in codes], target_hz)

    margins = [rail_margin_pct(place(target)[1]) for target in RANGE_TARGETS_HZ]
    band_4ghz, fine_4ghz = place(DESIGN_HZ)

    def period(band, code):
        codes = sorted(bands[band])
        curve = np.polyfit(codes, [1 / bands[band][c] for c in codes], 2)
        return np.polyval(curve, code), np.polyval(np.polyder(curve), code)

    period_4ghz, per_code = period(band_4ghz, fine_4ghz)
    neighbour = band_4ghz + 1 if band_4ghz + 1 < BANDS else band_4ghz - 1
    step = abs(period(neighbour, fine_4ghz)[0] - period_4ghz) / period_4ghz
    return {
        "fmin_ghz": low[-1] / 1e9,
        "fmax_ghz": high[0] / 1e9,
        "overlap_min_pct": float(overlaps.min()),
        "overlap_worst_band": int(np.argmin(overlaps)),
        "rail_margin_pct": float(min(margins)),
        "rail_margin_3ghz_pct": margins[0],
        "rail_margin_5ghz_pct": margins[1],
        "band_step_pct": 100 * step,
        "fine_lsb_pct": 100 * per_code / period_4ghz,
        "band_4ghz": band_4ghz,
        "fine_4ghz": fine_4ghz,
    }


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    timer = Timer()

    snapshot, hz = settle(env, timer)
    guess = PeriodGuess(*START, hz)
    table = sweep(env, timer, snapshot, guess)
    rows = [(band, code, table[band, index])
            for band in range(BANDS) for index, code in enumerate(SWEEP_CODES)]

    # one more code next to 3.0 and 5.0 GHz on the nearest band
    points = []
    middle = table[:, SWEEP_CODES.index(FINE_UNITS // 2)]
    for target in RANGE_TARGETS_HZ:
        band = nearest_band(middle, target)
        code = min(max(int(round(code_for(SWEEP_CODES, table[band], target))), 0), FINE_UNITS)
        if code not in SWEEP_CODES:
            points.append((band, code))
    # each in its own run, whose start seeds the plates for its codes: after a change of band that
    # turns units off the period settles over several cycles, and 1.2 cycles after one at ff,
    # -40 C with the banks +15% it still read 0.3% fast, faster than the next code up
    for index, point in enumerate(points):
        found = measure_points(env, timer, snapshot, guess, [point], f"place{index}")
        rows.append((*point, found[0]))

    write_record(env["folder"] / "osc_tuning.csv", rows)
    for name, value in figures(rows).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"spice_analysis_s = {timer.seconds:.1f}")
    usage = os.times()
    print(f"bench_cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
