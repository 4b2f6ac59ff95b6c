"""Phase-domain model of the moltick loop."""

import bisect
import cmath
import functools
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

FINE_UNITS = 128
FRACTION_BITS = 10
ACCUMULATOR_MAX = (1 << 17) - 1
DITHER_SEED = 0x2B4D
LFSR_MASK = (1 << 15) - 1
RING_CYCLES_PER_SD = 4            # clk_sd is the ring divided by 4
NOISE_OFFSET_HZ = 1e6             # white_dbc_hz is given at this offset
PINK_ROWS = 20                    # Voss-McCartney rows, 1/f from about 40 MHz down to below 100 Hz
NOISE_SOURCES = ("white", "flicker", "detector")
GEARS = 6                         # 1 to 1/1024 LSB
EQUAL_RUN_LIMIT = 32              # equal decisions at the tracking gear that raise the gear by one
TRANSFER_SEGMENT = 1024           # cycles per Welch segment of the closed-loop transfer, 244 kHz bins


# Parameters

@dataclass(kw_only=True)
class Parameters:
    reference_period_s: float = 4e-9
    tuning_codes: np.ndarray        # (K,) fine codes, 0 to 128
    tuning_hz: np.ndarray           # (16, K) DCO frequency at rest
    drift_per_c: float = 0.0        # fractional frequency change per °C
    up_shift: np.ndarray            # (8,) by weight code, positive
    dn_shift: np.ndarray            # (8,) by weight code, negative
    kick_s: float = 0.0             # ring advance per cycle from equal pulses at the arbiter's zero
    reset_pulse_s: float = 36e-12
    dead_zone_s: float = 0.0
    latency_cycles: float = 1.5     # early decision to fine change, reference cycles
    tracking_gear: int = 5          # gear where decision changes stop stepping it down
    restart_s: float = 0.0
    start_offset: float = 0.0       # fractional ring frequency error as the start test begins, + fast
    wake_step: float = 0.0          # fractional ring frequency error right after wake, + fast
    bias_tau_s: float = 1.0         # the bias filter's time constant, with which both decay
    white_dbc_hz: float = -95.0     # ring L(1 MHz), white part
    flicker_corner_hz: float = 1e6
    detector_noise_s: float = 0.0   # rms timing noise of PFD and divider per edge
    prop_table: tuple = (3, 4, 4, 5)  # PROP0 to PROP3 reset weights, indexed by band[3:2]
    up_widths_s: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (M,) net UP pulse widths
    up_scale: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (M,) advance / (up_shift * width)
    dn_widths_s: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (L,) net DN pulse widths
    dn_scale: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (L,) advance / (dn_shift * width)
    settling_s: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (J,) time since the ring's cold start
    settling: np.ndarray = field(default_factory=lambda: np.zeros(0))  # (J,) fractional frequency change at rest

    def __post_init__(self):
        self.tuning_codes = np.asarray(self.tuning_codes, dtype=float)
        self.tuning_hz = np.asarray(self.tuning_hz, dtype=float)
        self.up_shift = np.asarray(self.up_shift, dtype=float)
        self.dn_shift = np.asarray(self.dn_shift, dtype=float)
        for name in ("up_widths_s", "up_scale", "dn_widths_s", "dn_scale", "settling_s", "settling"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        codes = self.tuning_codes
        if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise ValueError("tuning_codes must be at least two increasing fine codes")
        if codes[0] < 0 or codes[-1] > FINE_UNITS:
            raise ValueError("tuning_codes must lie within 0 to 128")
        if self.tuning_hz.shape != (16, codes.size):
            raise ValueError(f"tuning_hz must be (16, {codes.size}), not {self.tuning_hz.shape}")
        if not np.all(np.isfinite(self.tuning_hz)) or np.any(self.tuning_hz <= 0):
            raise ValueError("tuning_hz must be positive and finite")
        if self.up_shift.shape != (8,) or self.dn_shift.shape != (8,):
            raise ValueError("up_shift and dn_shift must hold 8 weight codes")
        if np.any(self.up_shift < 0) or np.any(self.dn_shift > 0):
            raise ValueError("up_shift must be positive and dn_shift negative")
        for widths, scales in ((self.up_widths_s, self.up_scale), (self.dn_widths_s, self.dn_scale)):
            if widths.ndim != 1 or scales.shape != widths.shape:
                raise ValueError("each pulse table needs one scale a width")
            if np.any(widths <= 0) or np.any(np.diff(widths) <= 0):
                raise ValueError("pulse table widths must be positive and increasing")
            if not np.all(np.isfinite(scales)) or np.any(scales <= 0):
                raise ValueError("pulse table scales must be positive and finite")
        if self.settling_s.ndim != 1 or self.settling.shape != self.settling_s.shape:
            raise ValueError("settling needs one frequency change a time")
        if np.any(np.diff(self.settling_s) <= 0) or not np.all(np.isfinite(self.settling)):
            raise ValueError("settling times must increase and its changes be finite")
        if len(self.prop_table) != 4 or any(not 0 <= weight <= 7 for weight in self.prop_table):
            raise ValueError("prop_table must hold four weights of 0 to 7")
        scalars = [self.reference_period_s, self.drift_per_c, self.kick_s, self.reset_pulse_s,
                   self.dead_zone_s, self.latency_cycles, self.restart_s, self.white_dbc_hz,
                   self.flicker_corner_hz, self.detector_noise_s, self.start_offset, self.wake_step,
                   self.bias_tau_s]
        if not all(math.isfinite(value) for value in scalars):
            raise ValueError("every scalar parameter must be finite")
        if self.reference_period_s <= 0 or self.latency_cycles < 0 or self.dead_zone_s < 0:
            raise ValueError("reference period, latency and dead zone must not be negative")
        if not self.bias_tau_s > 0:
            raise ValueError("bias_tau_s must be positive")
        if not -0.5 < self.start_offset < 0.5 or not -0.5 < self.wake_step < 0.5:
            raise ValueError("start_offset and wake_step must be fractions well inside -0.5 to 0.5")
        if isinstance(self.tracking_gear, bool) or self.tracking_gear not in range(1, GEARS):
            raise ValueError(f"tracking_gear must be 1 to {GEARS - 1}")

    @classmethod
    def typical(cls) -> "Parameters":
        # Typed in from the first closed loop's tt runs: 4.0 GHz on band 4 at fine 50.43, a band
        # step of about 11% and a fine step of 0.17% of f there, UP +13.6% and DN -10.5% at
        # weight 4, a 36 ps reset pulse and a kick of +0.35 ps a cycle. Band and fine are taken
        # as equal steps of period, which is how the capacitor banks load the ring.
        target = 4e9
        band_step = 0.11 / target
        fine_step = 0.0017 / target
        codes = np.array([0.0, 32.0, 64.0, 96.0, 128.0])
        periods = (1 / target + (np.arange(16)[:, None] - 4) * band_step
                   + (codes[None, :] - 50.43) * fine_step)

        # Only weight 4 was measured, so the other weights follow the 1/C law from it.
        weights = np.arange(8)
        up_unit = (1 - 1 / 1.136) / 4
        dn_unit = (1 / (1 - 0.105) - 1) / 4
        return cls(tuning_codes=codes, tuning_hz=1 / periods,
                   up_shift=1 / (1 - weights * up_unit) - 1,
                   dn_shift=1 / (1 + weights * dn_unit) - 1,
                   kick_s=0.35e-12, reset_pulse_s=36e-12)


def frequency(params, band: int, fine: float, drift_c: float = 0.0) -> float:
    """DCO frequency at rest, with 1/f linear in fine between the tuning codes."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    codes = params.tuning_codes
    if not codes[0] <= fine <= codes[-1]:
        raise ValueError(f"fine {fine} is outside the tuning table ({codes[0]} to {codes[-1]})")
    period = np.interp(fine, codes, 1 / params.tuning_hz[band])
    return (1 + params.drift_per_c * drift_c) / period


def pulse_gains(params, weight: int):
    """pulse_gain at one weight as a function of width and side, on plain floats for the loop."""
    tables = {True: (float(params.up_shift[weight]), params.up_widths_s.tolist(), params.up_scale.tolist()),
              False: (float(params.dn_shift[weight]), params.dn_widths_s.tolist(), params.dn_scale.tolist())}

    def gain(width, up):
        shift, widths, scales = tables[up]
        if not widths:
            return shift
        if width <= widths[0]:
            return shift * scales[0]
        if width >= widths[-1]:
            return shift * scales[-1]
        index = bisect.bisect_left(widths, width)
        share = (width - widths[index - 1]) / (widths[index] - widths[index - 1])
        return shift * (scales[index - 1] + share * (scales[index] - scales[index - 1]))

    return gain


def pulse_gain(params, weight: int, width: float, up: bool) -> float:
    """Ring advance per second of net pulse at that width beyond the dead zone.

    The held shift, scaled by the side's table of measured widths where there is one. Between
    the widths the scale is linear, and beyond either end it is held.
    """
    return pulse_gains(params, weight)(width, up)


def interpolator(points, values):
    """np.interp on one finite table as a function of a float, to the last bit, for the loop."""
    points, values = list(map(float, points)), list(map(float, values))
    slopes = [(values[i + 1] - values[i]) / (points[i + 1] - points[i]) for i in range(len(points) - 1)]

    def value_at(point):
        if point >= points[-1]:
            return values[-1]
        if point < points[0]:
            return values[0]
        index = bisect.bisect_right(points, point) - 1
        if point == points[index]:
            return values[index]
        return slopes[index] * (point - points[index]) + values[index]

    return value_at


def pulse_advance(params, weight: int, width: float, up: bool) -> float:
    """Ring advance from a net pulse, kick left out."""
    return pulse_gain(params, weight, width, up) * width


def fine_step(params, band: int, fine: float) -> float:
    """Fractional frequency step of one fine unit at that point (positive, frequency falls)."""
    low = max(fine - 0.5, params.tuning_codes[0])
    high = min(fine + 0.5, params.tuning_codes[-1])
    return (frequency(params, band, low) / frequency(params, band, high) - 1) / (high - low)


def fine_for(params, band: int, divide: int):
    """Fine code for divide times the reference on that band, or None where the band can't reach it."""
    target_period = params.reference_period_s / divide
    periods = 1 / params.tuning_hz[band]
    if not periods[0] <= target_period <= periods[-1]:
        return None
    return float(np.interp(target_period, periods, params.tuning_codes))


def operating_point(params, divide: int):
    """Band and fine code for divide times the reference, on the band nearest mid-code."""
    reached = [(band, fine_for(params, band, divide)) for band in range(16)]
    reached = [(band, fine) for band, fine in reached if fine is not None]
    if not reached:
        raise ValueError(f"no band reaches N = {divide}")
    return min(reached, key=lambda item: abs(item[1] - FINE_UNITS / 2))


# Noise generators

def ring_white_level(params, carrier_hz):
    """One-sided PSD of the ring's fractional frequency noise (1/Hz) from its white L(1 MHz)."""
    return 2 * 10 ** (params.white_dbc_hz / 10) * NOISE_OFFSET_HZ ** 2 / carrier_hz ** 2


class Stream:
    """One sample at a time from blocks of take(), for the event-driven plant."""

    block = 1024
    buffer = ()

    def sample(self):
        if not self.buffer:
            self.buffer = list(self.take(self.block)[::-1])
        return self.buffer.pop()


class WhiteNoise(Stream):
    """Gaussian samples of a given rms, from the Mersenne Twister as in the reference paper."""

    def __init__(self, rms, seed):
        if not rms >= 0:
            raise ValueError("rms must be zero or positive")
        self.rms = rms
        self.generator = np.random.Generator(np.random.MT19937(seed))

    def take(self, count):
        return self.rms * self.generator.standard_normal(count)


class PinkNoise(Stream):
    """1/f noise by the stochastic Voss-McCartney algorithm, as a one-sided PSD of level/f.

    Row j holds a Gaussian value and redraws it with probability 2^-j at each sample, so each
    row has a Lorentzian spectrum with its corner an octave below the last. Summed over rows,
    the one-sided PSD is var/(f ln 2) whatever the sample rate, where var is each row's variance.
    """

    def __init__(self, level, seed, rows=PINK_ROWS):
        if not level >= 0:
            raise ValueError("level must be zero or positive")
        self.row_rms = math.sqrt(level * math.log(2))
        self.chance = 2.0 ** -np.arange(rows)
        self.generator = np.random.Generator(np.random.MT19937(seed))
        self.rows = self.row_rms * self.generator.standard_normal(rows)

    def take(self, count):
        total = np.zeros(count)
        for row, chance in enumerate(self.chance):
            redraw = self.generator.random(count) < chance
            values = np.empty(int(redraw.sum()) + 1)
            values[0] = self.rows[row]
            values[1:] = self.row_rms * self.generator.standard_normal(values.size - 1)
            held = values[np.cumsum(redraw)]
            total += held
            self.rows[row] = held[-1]
        return total


class SigmaDelta:
    """First-order sigma-delta of the accumulator fraction with one LFSR dither bit, as rtl/integral.sv."""

    def __init__(self, seed=DITHER_SEED):
        if not 0 < seed <= LFSR_MASK:
            raise ValueError("the LFSR seed must be a nonzero 15-bit value")
        self.lfsr = seed
        self.residue = 0

    def step(self, accumulator):
        total = self.residue + (accumulator & 0x3FF) + (self.lfsr & 1)
        self.residue = total & 0x3FF
        self.lfsr = ((self.lfsr << 1) & LFSR_MASK) | (((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1)
        return (accumulator >> FRACTION_BITS) + (total >> FRACTION_BITS)


def sigma_delta_codes(accumulators, seed=DITHER_SEED):
    """Fine codes of the sigma-delta for a sequence of 7.10 accumulator values, one a clk_sd edge."""
    modulator = SigmaDelta(seed)
    return np.array([modulator.step(int(value)) for value in accumulators])


def noise_sources(noise):
    """The set of random sources switched on: True for all, False for none, or their names."""
    if noise is True:
        return set(NOISE_SOURCES)
    if noise is False or noise is None:
        return set()
    chosen = set(noise)
    unknown = chosen - set(NOISE_SOURCES)
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}")
    return chosen


# Plant

@dataclass
class Events:
    fb_rise: list[float] = field(default_factory=list)   # absolute times of clk_fb rising edges
    fb_fall: list[float] = field(default_factory=list)
    sd_rise: list[float] = field(default_factory=list)   # clk_sd rising edges, none while the ring is off
    early: list[tuple[float, int]] = field(default_factory=list)  # where the arbiter latches, 1 = fb first
    phase_error_s: list[float] = field(default_factory=list)      # t_fb - t_ref of each pair


class Plant:
    """The analog side, advanced one interval at a time with the controls held."""

    def __init__(self, params, divide: int, seed: int = 1, noise: bool = True):
        if divide % 2 or not 12 <= divide <= 20:
            raise ValueError(f"divide {divide} is not one of 12 to 20 in steps of 2")
        self.params = params
        self.divide = divide
        self.time = 0.0
        self.drift_c = 0.0

        # ring and dividers, phases in ring cycles
        self.ring_phase = 0.0
        self.ring_was_on = False
        self.ring_started = False
        self.restart_end = 0.0
        self.bias_offset = 0.0
        self.bias_since = 0.0
        self.sd_next = float(RING_CYCLES_PER_SD)
        self.counter_phase = None
        self.fb_next = 0.0
        self.fb = False

        # PFD
        self.up = False
        self.dn = False
        self.up_since = 0.0             # reference edge as the PFD sees it
        self.dn_since = 0.0
        self.reset_end = None
        self.reference_edge = 0.0
        self.reference_done = -1       # index of the last reference edge the PFD has taken

        # noise, one sample of each ring source a call
        sources = noise_sources(noise)
        self.white = WhiteNoise(1.0 if "white" in sources else 0.0, seed)
        self.flicker = PinkNoise(1.0 if "flicker" in sources else 0.0, seed + 1)
        rms = params.detector_noise_s if "detector" in sources else 0.0
        self.detector = WhiteNoise(rms, seed + 2)

        # pulse gains by weight and ring periods by band, built once
        self.gains = {}
        self.periods = {}

    def bias_step(self, time, offset):
        """Set the ring's bias error to offset at time, from where it decays with bias_tau_s."""
        self.bias_offset = offset
        self.bias_since = time

    def bias_error(self, time):
        """Fractional frequency error that the bias filter adds at time, positive when fast."""
        if self.bias_offset == 0.0 or time < self.bias_since:
            return 0.0
        return self.bias_offset * math.exp(-(time - self.bias_since) / self.params.bias_tau_s)

    def frequency(self, band, fine):
        """frequency() of the model, with each band's table built once."""
        if band not in self.periods:
            if not 0 <= band <= 15:
                raise ValueError(f"band {band} is outside 0 to 15")
            self.periods[band] = interpolator(self.params.tuning_codes, 1 / self.params.tuning_hz[band])
        codes = self.params.tuning_codes
        if not codes[0] <= fine <= codes[-1]:
            raise ValueError(f"fine {fine} is outside the tuning table ({codes[0]} to {codes[-1]})")
        return (1 + self.params.drift_per_c * self.drift_c) / self.periods[band](fine)

    def advance(self, cycles):
        self.ring_phase += cycles
        if self.counter_phase is not None:
            self.counter_phase += cycles

    def both_high(self, time, early, fb_time, base, weight, events):
        """Arbiter decision, ring advance and PFD reset once UP and DN are both high.

        The net pulse moves the ring by its shift times its width beyond the dead zone, and the
        equal parts of the two pulses by the kick. We apply both at once when the pulses end, so
        they first move the next feedback edge, because in lock the divider's own delay is longer
        than the net pulse.
        """
        params = self.params
        events.early.append((time, early))
        events.phase_error_s.append(fb_time - self.reference_edge)
        width = max(abs(self.dn_since - self.up_since) - params.dead_zone_s, 0.0)
        if weight not in self.gains:
            self.gains[weight] = pulse_gains(params, weight)
        self.advance((self.gains[weight](width, not early) * width + params.kick_s) * base)
        self.reset_end = time + params.reset_pulse_s

    def run(self, duration_s, band, fine, weight, pfd_on, ring_on, counter_on, stop_at_sd=False) -> Events:
        """Events of the next duration_s, or up to and including the next clk_sd edge with stop_at_sd,
        which lets a caller change the fine code at every clk_sd edge as the logic does."""
        if not duration_s > 0:
            raise ValueError("duration_s must be positive")
        params = self.params
        events = Events()
        start = self.time
        end = start + duration_s
        period = params.reference_period_s

        # ring header
        # The first turn-on is the cold start, whose bias error starts as the ring runs; every
        # later one is a wake, which replaces what is left of the earlier error by its own step.
        if ring_on and not self.ring_was_on:
            self.restart_end = start + params.restart_s
            self.bias_step(self.restart_end, params.wake_step if self.ring_started else params.start_offset)
            self.ring_started = True
        self.ring_was_on = ring_on

        # counter reset
        if not counter_on:
            if self.fb:
                events.fb_fall.append(start)
            self.fb = False
            self.counter_phase = None
        elif self.counter_phase is None:
            self.counter_phase = 0.0
            self.fb_next = float(self.divide)

        # PFD held in reset while disabled
        if not pfd_on:
            self.up = self.dn = False
            self.reset_end = None

        # base frequency with the ring noise of this interval, which with stop_at_sd is the time
        # to the next clk_sd edge at the nominal rate
        base = self.frequency(band, fine)
        span = duration_s
        if stop_at_sd and ring_on:
            ahead = (self.sd_next - self.ring_phase) / base + max(self.restart_end - start, 0.0)
            span = min(duration_s, max(ahead, 1e-12))
        base *= 1 + self.bias_error(start + span / 2)
        white_level = ring_white_level(params, base)
        noise = (math.sqrt(white_level / (2 * span)) * self.white.sample()
                 + math.sqrt(white_level * params.flicker_corner_hz) * self.flicker.sample())
        base *= 1 + noise

        # reference edges as the PFD sees them
        references = []
        first = math.ceil(start / period - 1e-6)
        for index in range(first, first + int(duration_s / period) + 2):
            edge = index * period
            if start - 1e-18 <= edge < end - 1e-18 and index > self.reference_done:
                references.append((edge, edge + self.detector.sample(), index))

        time = start
        while True:
            rate = base if ring_on and time >= self.restart_end else 0.0

            # next event
            candidates = [(end, "end")]
            if ring_on and time < self.restart_end < end:
                candidates.append((self.restart_end, "restart"))
            if pfd_on and references:
                candidates.append((max(references[0][1], time), "reference"))
            if self.reset_end is not None:
                candidates.append((max(self.reset_end, time), "reset"))
            if rate > 0:
                candidates.append((time + max(self.sd_next - self.ring_phase, 0.0) / rate, "sd"))
                if self.counter_phase is not None:
                    candidates.append((time + max(self.fb_next - self.counter_phase, 0.0) / rate, "fb"))
            when, kind = min(candidates, key=lambda item: item[0])

            self.advance(rate * (when - time))
            time = when
            if kind == "end":
                break

            if kind == "sd":
                self.ring_phase = self.sd_next
                self.sd_next += RING_CYCLES_PER_SD
                events.sd_rise.append(time)
                if stop_at_sd:
                    break

            elif kind == "fb":
                self.counter_phase = self.fb_next
                self.fb_next += self.divide / 2
                self.fb = not self.fb
                if not self.fb:
                    events.fb_fall.append(time)
                    continue
                events.fb_rise.append(time)
                if pfd_on and self.reset_end is None and not self.dn:
                    self.dn = True
                    self.dn_since = time
                    if self.up:
                        self.both_high(time, 0, time, base, weight, events)

            elif kind == "reference":
                nominal, seen, self.reference_done = references.pop(0)
                if self.reset_end is not None or self.up:
                    continue
                self.up = True
                self.up_since = seen
                self.reference_edge = nominal
                if self.dn:
                    self.both_high(max(seen, time), 1, self.dn_since, base, weight, events)

            elif kind == "reset":
                self.up = self.dn = False
                self.reset_end = None

        self.time = time
        return events


# Loop model, one reference cycle a step

@dataclass
class Run:
    errors_s: np.ndarray      # t_fb - t_ref at each reference edge
    codes: np.ndarray         # accumulator at each reference edge, fine units with fraction
    fine: np.ndarray          # mean thermometer count from this feedback edge to the next
    early: np.ndarray         # arbiter decisions, True when fb came first
    gear: np.ndarray          # gear in use at each reference edge, 0 to 5 for 1 to 1/1024
    pulse_s: np.ndarray       # ring advance from the net proportional pulse, kick left out
    pattern: np.ndarray       # reference-rate coefficient of the fine code within each cycle
    band: int
    weight: int
    divide: int
    lsb: float                # fractional frequency step of one fine unit at the start
    kick_s: float
    reference_period_s: float
    noise: frozenset
    ring_s: np.ndarray = field(default_factory=lambda: np.zeros(0))  # feedback edge's shift by ring noise
    acc_mean: np.ndarray = field(default_factory=lambda: np.zeros(0))  # accumulator's mean over each cycle


class Integral:
    """Accumulator, gears and sigma-delta of the integral path, as rtl/integral.sv."""

    def __init__(self, preset, gear, toggles_per_gear, tracking_gear=5):
        self.accumulator = min(max(int(round(preset * (1 << FRACTION_BITS))), 0), ACCUMULATOR_MAX)
        self.gear = gear
        self.toggles_per_gear = toggles_per_gear
        self.tracking_gear = tracking_gear
        self.toggles = 0
        self.equal_run = 0             # decisions since the first of the present run
        self.last = None
        self.modulator = SigmaDelta()

    def decide(self, early):
        changed = self.last is not None and early != self.last
        step = (1 << FRACTION_BITS) >> (2 * self.gear)
        if early:
            self.accumulator = min(self.accumulator + step, ACCUMULATOR_MAX)
        else:
            self.accumulator = max(self.accumulator - step, 0)
        tracking = self.gear >= self.tracking_gear
        if changed and not tracking:
            self.toggles += 1
            if self.toggles == self.toggles_per_gear:
                self.toggles = 0
                self.gear += 1
        if self.last is None or changed:
            self.equal_run = 0
        elif tracking and self.equal_run == EQUAL_RUN_LIMIT - 2:
            self.gear = self.tracking_gear - 1
            self.toggles = 0
            self.equal_run = 0
        else:
            self.equal_run = min(self.equal_run + 1, EQUAL_RUN_LIMIT - 1)
        self.last = early

    def code(self):
        return self.modulator.step(self.accumulator)


@functools.lru_cache(maxsize=None)
def cycle_turns(divide):
    """exp(-2 pi j i / N) for ring cycles i = 0 to N of one reference cycle."""
    return [cmath.exp(-2j * math.pi * index / divide) for index in range(divide + 1)]


def fine_pattern(segments, mean_code, lsb, divide, first):
    """Coefficient at the reference frequency of the fractional frequency set by the fine code.

    segments holds (first ring cycle, last ring cycle, code) within one reference cycle, which
    starts at ring cycle first and lasts divide ring cycles. Segment ends fall on whole ring cycles.
    """
    turns = cycle_turns(divide)
    coefficient = 0j
    for begin, stop, value in segments:
        coefficient += (value - mean_code) * (turns[begin - first] - turns[stop - first])
    return -lsb * coefficient / (2j * math.pi)


def simulate(params, divide, cycles, start_error_s=100e-12, gear=None, preset=None, band=None,
             weight=None, noise=True, seed=1, relock=False, drift_c=0.0, start_s=None, decisions=None):
    """Phase error and fine code per reference cycle, with the PFD on and the counter running.

    The reference rises at k T. Edge k of the feedback comes N ring cycles after edge k-1, at
    the fine code of each clk_sd period over those cycles, less the ring advance of the
    proportional pulse and the kick that followed edge k-1, plus the ring's own noise. Given
    start_s, the time of the first reference edge since the ring's cold start, the ring also
    follows its settling table. The run starts at the tracking gear unless gear is given, and
    relock selects the 2-change rule. decisions, one a cycle, take the arbiter's place in the
    integral path, as the latency probe drives early.
    """
    if divide % 2 or not 12 <= divide <= 20:
        raise ValueError(f"divide {divide} is not one of 12 to 20 in steps of 2")
    if gear is None:
        gear = params.tracking_gear
    if cycles < 1 or gear not in range(GEARS):
        raise ValueError(f"cycles must be positive and gear 0 to {GEARS - 1}")
    if decisions is not None:
        decisions = np.asarray(decisions)
        if decisions.shape != (cycles,) or not np.all(np.isin(decisions, (0, 1))):
            raise ValueError("decisions must hold one 0 or 1 a cycle")
    if band is None or preset is None:
        found_band, found_fine = operating_point(params, divide)
        band = found_band if band is None else band
        preset = found_fine if preset is None else preset
    if weight is None:
        weight = params.prop_table[band >> 2]
    period = params.reference_period_s
    sources = noise_sources(noise)

    # noise of every cycle, drawn ahead
    carrier = frequency(params, band, preset, drift_c)
    white_level = ring_white_level(params, carrier)
    white = WhiteNoise(math.sqrt(white_level / (2 * period)) if "white" in sources else 0.0, seed)
    flicker = PinkNoise(white_level * params.flicker_corner_hz if "flicker" in sources else 0.0, seed + 1)
    detector = WhiteNoise(params.detector_noise_s if "detector" in sources else 0.0, seed + 2)
    ring_noise = white.take(cycles) + flicker.take(cycles)
    if start_s is not None and params.settling_s.size:
        ring_noise += np.interp(start_s + period * np.arange(cycles), params.settling_s, params.settling)
    detector_noise = detector.take(cycles)

    # tuning of this band as period against code
    codes_table = params.tuning_codes
    periods_table = 1 / (params.tuning_hz[band] * (1 + params.drift_per_c * drift_c))
    lsb = fine_step(params, band, preset)

    integral = Integral(preset, gear, 2 if relock else 8, params.tracking_gear)
    decide = integral.decide
    pending = deque()
    delay = params.latency_cycles * divide
    code = integral.code()
    # clk_sd edges fall where the decision lands, so the latency reaches the code unrounded, to
    # the ring cycle. The real phase between the counter and the div2 stages is set at power-up.
    sd_edge = math.ceil(delay - 1e-9) % RING_CYCLES_PER_SD

    # The loop runs once a reference cycle for 100,000 cycles, so it works on plain floats, ints
    # and lists, in the same order of operations as the arrays would take. The sigma-delta steps
    # inline here, as SigmaDelta.step does, because a call per clk_sd edge was a third of the run.
    errors, accumulator, fine, early, gears = [], [], [], [], []
    pulses, pattern, ring_shift, acc_mean = [], [], [], []
    ring_noise = ring_noise.tolist()
    detector_noise = detector_noise.tolist()
    chosen = None if decisions is None else [bool(value) for value in decisions]
    gain = pulse_gains(params, weight)
    ring_period_at = interpolator(codes_table, periods_table)
    dead_zone, kick = float(params.dead_zone_s), float(params.kick_s)
    unit = 1 << FRACTION_BITS
    fraction_mask = unit - 1
    turns = cycle_turns(divide)
    modulator = integral.modulator
    lfsr, residue = modulator.lfsr, modulator.residue

    error = start_error_s
    for k in range(cycles):
        held_accumulator = integral.accumulator
        errors.append(error)
        accumulator.append(held_accumulator / unit)
        gears.append(integral.gear)

        # arbiter and proportional path
        seen = error + detector_noise[k]
        decision = seen < 0
        early.append(decision)
        width = max(abs(seen) - dead_zone, 0.0)
        pulse = gain(width, seen > 0) * width
        pulses.append(pulse)

        # integral path, the decision arriving after the latency
        pending.append((k * divide + delay, decision if chosen is None else chosen[k]))

        # fine code over ring cycles kN to (k+1)N, changing at each clk_sd edge
        first = k * divide
        last = first + divide
        position = first
        segments = []
        held = 0
        weighted = 0
        while sd_edge < last:
            if sd_edge > position:
                segments.append((position, sd_edge, code))
                held += (sd_edge - position) * held_accumulator
                weighted += (sd_edge - position) * code
            position = sd_edge
            while pending and pending[0][0] <= sd_edge:
                decide(pending.popleft()[1])
                held_accumulator = integral.accumulator
            total = residue + (held_accumulator & fraction_mask) + (lfsr & 1)
            residue = total & fraction_mask
            lfsr = ((lfsr << 1) & LFSR_MASK) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
            code = (held_accumulator >> FRACTION_BITS) + (total >> FRACTION_BITS)
            sd_edge += RING_CYCLES_PER_SD
        segments.append((position, last, code))
        held += (last - position) * held_accumulator
        weighted += (last - position) * code
        mean_code = weighted / divide
        fine.append(mean_code)
        acc_mean.append(held / divide / unit)

        # fine_pattern, inline
        coefficient = 0j
        for begin, stop, value in segments:
            coefficient += (value - mean_code) * (turns[begin - first] - turns[stop - first])
        pattern.append(-lsb * coefficient / (2j * math.pi))

        # next feedback edge
        ring_period = ring_period_at(mean_code)
        shift = -divide * ring_period * ring_noise[k]
        ring_shift.append(shift)
        error += divide * ring_period - period + shift - pulse - kick
    modulator.lfsr, modulator.residue = lfsr, residue

    errors, accumulator, fine, pulses, ring_shift, acc_mean = (
        np.array(values, dtype=float) for values in (errors, accumulator, fine, pulses, ring_shift, acc_mean))
    early, gears, pattern = np.array(early, dtype=bool), np.array(gears, dtype=int), np.array(pattern, dtype=complex)
    return Run(errors_s=errors, codes=accumulator, fine=fine, early=early, gear=gears,
               pulse_s=pulses, pattern=pattern, band=band, weight=weight, divide=divide, lsb=lsb,
               kick_s=params.kick_s, reference_period_s=period, noise=frozenset(sources), ring_s=ring_shift,
               acc_mean=acc_mean)


# Figures

def spectrum(samples, sample_rate_hz, segment=None):
    """One-sided PSD by Welch's method (Hann window, half overlap, each segment detrended)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a finite 1-D sequence")
    if segment is None:
        segment = 1 << min(17, int(math.log2(max(samples.size, 2) / 2)))
    if segment < 16 or samples.size < segment:
        raise ValueError(f"{samples.size} samples are too few for a spectrum")
    window = np.hanning(segment)
    scale = 2 / (sample_rate_hz * np.sum(window ** 2))
    ramp = np.arange(segment)
    total = np.zeros(segment // 2 + 1)
    starts = range(0, samples.size - segment + 1, segment // 2)
    for start in starts:
        piece = samples[start:start + segment]
        piece = piece - np.polyval(np.polyfit(ramp, piece, 1), ramp)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    psd = total * scale / len(starts)
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / sample_rate_hz), psd


def integrated_jitter_ps(errors_s, sample_rate_hz, low_hz=1e4, high_hz=1e8):
    """rms of the time error between low_hz and high_hz, in ps."""
    if not 0 < low_hz < high_hz <= sample_rate_hz / 2:
        raise ValueError("the band must lie between 0 and half the sample rate")
    frequencies, psd = spectrum(errors_s, sample_rate_hz)
    bin_width = frequencies[1]
    if bin_width > low_hz:
        raise ValueError(f"the run is too short to resolve {low_hz:g} Hz")

    # each bin covers half a bin either side, so the band edges take part of a bin
    covered = (np.minimum(frequencies + bin_width / 2, high_hz)
               - np.maximum(frequencies - bin_width / 2, low_hz))
    share = np.clip(covered / bin_width, 0.0, 1.0)
    return math.sqrt(np.sum(psd * share) * bin_width) * 1e12


def jitter_ps(run, settle=2000, low_hz=1e4, high_hz=1e8):
    """Random jitter of the output from 10 kHz to 100 MHz, from the phase at each reference edge.

    The reference is ideal in the model, so its own noise is left out of this figure.
    """
    if not run.noise:
        raise ValueError("a run without noise has no random jitter")
    return integrated_jitter_ps(run.errors_s[settle:], 1 / run.reference_period_s, low_hz, high_hz)


def jitter_breakdown(params, divide, cycles=100_000, seed=1, settle=2000, low_hz=1e4, high_hz=1e8, total=None):
    """Jitter with every source on and with each alone, and the noiseless run's deterministic part.

    Each entry holds the integrated figure in ps and the spectrum of the time error for a plot.
    total, the run with every source on at these parameters, cycles and seed, is taken as it is
    when given.
    """
    if total is not None and (total.noise != frozenset(NOISE_SOURCES) or total.divide != divide
                              or total.errors_s.size != cycles):
        raise ValueError("the given run is not this case with every source on")
    # A source at zero level would only repeat the noiseless run under its own name.
    levels = {"white": params.white_dbc_hz, "flicker": params.flicker_corner_hz, "detector": params.detector_noise_s}
    sources = [source for source in NOISE_SOURCES if levels[source]]
    cases = {"total": True, **{source: (source,) for source in sources}, "deterministic": False}
    result = {}
    for name, noise in cases.items():
        if name == "total" and total is not None:
            run = total
        else:
            run = simulate(params, divide, cycles, start_error_s=0.0, noise=noise, seed=seed)
        errors = run.errors_s[settle:]
        rate = 1 / run.reference_period_s
        result[name] = {"ps": integrated_jitter_ps(errors, rate, low_hz, high_hz),
                        "spectrum": spectrum(errors, rate)}
    return result


def spur_dbc(run, settle=2000):
    """Reference spur of the output and its parts, from the cycles after settle.

    The run samples the phase once a reference cycle, so the tone at the reference itself is
    taken from what happens inside each cycle: the kick and the net proportional pulse at the
    reference edge, and the fine code pattern of the sigma-delta. The part of each that repeats
    every cycle is the mean over cycles.
    """
    if run.errors_s.size <= settle:
        raise ValueError("the run has no cycles after settling")
    period = run.reference_period_s
    parts = {"kick": run.kick_s / period,
             "limit_cycle": np.mean(run.pulse_s[settle:]) / period,
             "sigma_delta": np.mean(run.pattern[settle:])}
    parts["total"] = sum(parts.values())

    def level(coefficient):
        magnitude = run.divide * abs(coefficient)
        return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf

    return {name: level(value) for name, value in parts.items()}


def cross_spectrum(inputs, outputs, segment=TRANSFER_SEGMENT):
    """Welch estimates of the input's auto-spectrum and of the cross-spectrum from input to output.

    Hann window, half overlap and each segment's mean removed, on bins of 1/segment of the sample
    rate. Their ratio is the transfer from input to output, whatever else adds to the output."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ValueError("input and output must be 1-D sequences of one length")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("input and output must be finite")
    if segment < 16 or inputs.size < 4 * segment:
        raise ValueError(f"{inputs.size} samples are too few for segments of {segment}")
    window = np.hanning(segment)
    auto = np.zeros(segment // 2 + 1)
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    for start in range(0, inputs.size - segment + 1, segment // 2):
        piece_in = inputs[start:start + segment]
        piece_out = outputs[start:start + segment]
        spectrum_in = np.fft.rfft((piece_in - piece_in.mean()) * window)
        spectrum_out = np.fft.rfft((piece_out - piece_out.mean()) * window)
        auto += np.abs(spectrum_in) ** 2
        cross += np.conj(spectrum_in) * spectrum_out
    if not np.all(auto[1:] > 0):
        raise ValueError("the input has no power in some bins")
    return auto, cross


def closed_loop_transfer(run, settle=2000, segment=TRANSFER_SEGMENT):
    """Frequencies (Hz) and the closed-loop phase transfer H from the ring's noise to the output.

    Ring noise moves feedback edge k+1 by ring_s[k]. With the loop open the phase error would step
    by exactly that, so the cross-spectrum from ring_s to the error's steps over the auto-spectrum
    of ring_s is the error transfer 1 - H. The proportional and integral paths both act in the run,
    and the loop's other noise and limit cycle drop out of the cross-spectrum."""
    if run.ring_s.size != run.errors_s.size:
        raise ValueError("the run holds no ring noise record")
    if not {"white", "flicker"} & run.noise:
        raise ValueError("a run without ring noise has no transfer to measure")
    if run.errors_s.size <= settle + 1:
        raise ValueError("the run has no cycles after settling")
    steps = np.diff(run.errors_s[settle:])
    auto, cross = cross_spectrum(run.ring_s[settle:-1], steps, segment)
    frequencies = np.fft.rfftfreq(segment, run.reference_period_s)
    return frequencies[1:], 1 - cross[1:] / auto[1:]


def loop_response(frequencies, transfer):
    """-3 dB point (Hz), peaking (dB) and the peak's frequency (Hz) of a closed-loop transfer.

    The -3 dB point is the first frequency where |H| falls below 1/sqrt(2), interpolated between
    bins, and the peaking is the largest |H| in dB, which is negative for a loop with no peak."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.abs(np.asarray(transfer))
    if frequencies.ndim != 1 or gain.shape != frequencies.shape or frequencies.size < 4:
        raise ValueError("frequencies and transfer must be 1-D and of one length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise and the transfer be finite")
    below = np.flatnonzero(gain < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError("the transfer has no -3 dB point inside its frequencies")
    index = below[0]
    share = (gain[index - 1] - 1 / math.sqrt(2)) / (gain[index - 1] - gain[index])
    corner = frequencies[index - 1] + share * (frequencies[index] - frequencies[index - 1])
    peak = int(np.argmax(gain))
    return float(corner), float(20 * math.log10(gain[peak])), float(frequencies[peak])


def flat_top(count):
    """Flat-top window, whose gain at a tone is flat to 0.01 dB across a bin."""
    phase = 2 * math.pi * np.arange(count) / (count - 1)
    terms = (0.21557895, -0.41663158, 0.277263158, -0.083578947, 0.006947368)
    return sum(weight * np.cos(order * phase) for order, weight in enumerate(terms))


def largest_tone(errors_s, reference_period_s, carrier_hz, lowest_bin=8):
    """Largest tone of the output at any offset up to half the reference, as (dBc, offset in Hz).

    A tone of A seconds peak in the time error is a phase modulation of 2 pi f0 A, whose sidebands
    lie at 20 log10(pi f0 A) dBc. We remove the mean and slope, take a flat-top window, and leave out
    the lowest bins, which hold the window's own spread of what the slope left."""
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 256 or not np.all(np.isfinite(errors)):
        raise ValueError("the time error must be a finite record of at least 256 cycles")
    if not (reference_period_s > 0 and carrier_hz > 0):
        raise ValueError("reference period and carrier must be positive")
    ramp = np.arange(errors.size)
    errors = errors - np.polyval(np.polyfit(ramp, errors, 1), ramp)
    window = flat_top(errors.size)
    amplitude = 2 * np.abs(np.fft.rfft(errors * window)) / window.sum()
    frequencies = np.fft.rfftfreq(errors.size, reference_period_s)
    amplitude[:lowest_bin] = 0.0
    index = int(np.argmax(amplitude))
    if amplitude[index] <= 0:
        return -math.inf, float(frequencies[index])
    return float(20 * math.log10(math.pi * carrier_hz * amplitude[index])), float(frequencies[index])


def longest_equal_run(early, gears=None, gear=None):
    """Most decisions in a row with one value, counting only those made at gear when it is given."""
    early = np.asarray(early, dtype=bool)
    if early.ndim != 1 or early.size == 0:
        raise ValueError("no decisions")
    keep = np.ones(early.size, dtype=bool) if gear is None else np.asarray(gears) == gear
    if not keep.any():
        return 0

    # a run starts at every counted decision that follows an uncounted one or differs from the last
    starts = keep.copy()
    starts[1:] &= ~keep[:-1] | (early[1:] != early[:-1])
    runs = np.cumsum(starts)
    return int(np.bincount(runs[keep]).max())


def bandwidth_mhz(params, divide, weight=None, band=None, gear=3, error_rms_s=None):
    """Closed-loop -3 dB bandwidth of the linearised loop.

    The proportional path takes the mean of the UP and DN gains and acts on the next edge. The
    integral path is a bang-bang path, so it enters only with error_rms_s, as the gain of a sign
    decision on a Gaussian error of that rms, delayed by the latency.
    """
    if band is None:
        band, fine = operating_point(params, divide)
    else:
        fine = fine_for(params, band, divide)
        if fine is None:
            raise ValueError(f"band {band} does not reach N = {divide}")
    if weight is None:
        weight = params.prop_table[band >> 2]
    period = params.reference_period_s
    proportional = (pulse_gain(params, weight, 0.0, True) - pulse_gain(params, weight, 0.0, False)) / 2
    integral = 0.0
    if error_rms_s is not None:
        if not error_rms_s > 0:
            raise ValueError("error_rms_s must be positive")
        step = 2.0 ** (-2 * gear)
        integral = period * fine_step(params, band, fine) * step * math.sqrt(2 / math.pi) / error_rms_s

    frequencies = np.linspace(1e3, 0.5 / period, 200_001)
    z = np.exp(2j * math.pi * frequencies * period)
    gain = proportional + integral * z ** -params.latency_cycles / (1 - 1 / z)
    response = np.abs(gain / (z - 1 + gain))
    above = np.flatnonzero(response >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] == frequencies.size - 1:
        raise ValueError("the response has no -3 dB point below half the reference")
    return frequencies[above[-1]] / 1e6


def decay_rate(errors, start_error, fit_cycles=10):
    """Fitted decay per cycle, -ln of the ratio, over the first cycles still above 5% of the start."""
    ratio = np.asarray(errors[:fit_cycles], dtype=float) / start_error
    index = np.flatnonzero(ratio > 0.05)

    # leading run only, so a later swing back through the start's sign is left out
    index = index[index == np.arange(index.size)]
    if index.size < 3:
        raise ValueError("fewer than 3 cycles of the step to fit its decay")
    slope = np.polyfit(index, np.log(ratio[index]), 1)[0]
    return -slope


def model_error_pct(model_errors, transistor_errors, start_error, cycles=40, fit_cycles=10):
    """Disagreement of model and transistors on a phase step, as a share in percent.

    The larger of the largest difference over the first cycles as a share of the step, and the
    relative difference of the two initial decay rates (to the transistors' rate).
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if not (math.isfinite(start_error) and start_error != 0):
        raise ValueError("the starting error must be finite and nonzero")
    for name, errors in (("model", model_errors), ("transistor", transistor_errors)):
        if errors.ndim != 1 or errors.size < cycles:
            raise ValueError(f"the {name} record holds fewer than {cycles} cycles")
        if not np.all(np.isfinite(errors[:cycles])):
            raise ValueError(f"the {name} record holds NaN or infinite values")
    difference = np.max(np.abs(model_errors[:cycles] - transistor_errors[:cycles])) / abs(start_error)
    model_rate = decay_rate(model_errors, start_error, fit_cycles)
    transistor_rate = decay_rate(transistor_errors, start_error, fit_cycles)
    if not transistor_rate > 0:
        raise ValueError("the transistor record does not decay")
    rate_difference = abs(model_rate - transistor_rate) / transistor_rate
    return 100 * max(difference, rate_difference)
