"""Detector and proportional path bench: the real PFD and prop units on the DCO at the corner's operating point."""

import math
import os
import sys

import numpy as np

from moltick import lock, loop, netlist, osc, spice

TARGET_HZ = 4e9
DIVIDE = 16
DIVIDES = (12, 16)
SHIFT_WEIGHT = 4
PROP_TABLE = (3, 4, 4, 5)          # PROP0 to PROP3 reset weights, indexed by band[3:2]
FINE_UNITS = 128
# 50 points a ring cycle. Against 5 ps, 2.5 ps moved the kick by 0.02 ps and 7.5 ps by 0.09 ps
# (the model's run at tt and N = 16), and 10 ps aborts.
STEP = 5e-12
SOURCE_OHMS = 200
SOURCE_EDGE = 20e-12
DRIVER_OHMS = 1000
CONTROL_EDGE = 15e-12
COUNTER_RELEASE = 0.3e-9
SETTLE_STOP = 6e-9                 # floating plates of the banks pump up for about 5 ns
FIRST_PULSE = 1e-9                 # after a settled start
RING_SETTLED = 0.1e-9
PLATE_SETTLE_PERIODS = 2           # ring periods after the last PFD edge before the ring is judged
FIT_PERIODS = 5                    # ring periods either side of a cycle for its straight-line fits
HOLD_SETTLE = 0.15e-9              # from a change of UP, DN or weight to the start of its window
HOLD_PERIODS = 3                   # ring periods a held window lasts, two of them whole at the slowest
RESET_SPAN = 0.45e-9               # PFD reset by en, clear of the next fb edge

# Landing phases of the gain sweep, as fractions of a ring period either side of the zero. Every
# reference cycle of the whole deck costs about 4 s of CPU, so N = 12 takes the fine sweep (its
# cycles are the shortest) and N = 16 a coarse one. The ring runs at 4.0 GHz at every N, so a sweep
# at N = 20 lands where N = 16's does; in the clean-clone run of 631f4e1 its advances matched
# N = 16's within 0.02 ps and it set no worst gain at any corner, so it is not run. N = 12's wide
# pulses advance the ring by up to 0.6 ps less than N = 16's, so the coarse sweep, which also
# divides the in-lock gains, stays at N = 16.
SWEEP_FRACTIONS = {12: (1 / 3, 2 / 3, 1.0), 16: (0.5, 1.0)}
# Separations around the arbiter's zero for the kick and the balance point. An enabled PFD delays
# fb by about 0.7 ps, and an error in the kick estimate moves later cycles further, by up to 5 ps
# at ss_hot with doubled wires, so the set is wide and its small members come first. Without
# the pair at 4 and -5 ps the kick moved by less than 0.01 ps, but the slopes of the lines moved
# by 2 to 4%, because the outer points then land elsewhere.
ZERO_OFFSETS = (0.5e-12, -1e-12, 1.5e-12, -2.5e-12, 4e-12, -5e-12, 8e-12, -9e-12)
NEAR = 16e-12                      # zero points and anchors lie within this of the arbiter's zero
# With doubled wires the zero points are placed with this kick instead of one from an N = 12 run.
# The kicks there were -0.27, -0.50 and -0.64 ps at tt, ss_hot and ff_cold in the clean-clone run of
# 631f4e1, so its error moves the last zero point by about 1 ps at most.
DOUBLED_KICK_ESTIMATE = -0.45e-12
# The pair at 8 and -9 ps is left out there. Leaving out the pair at 0.5 and -1 ps instead left no
# point within 2 ps of the arbiter's zero at ss_hot and moved the kick by 0.15 ps.
DOUBLED_ZERO_OFFSETS = ZERO_OFFSETS[:6]

# Cycles of the model's detector run. There is no kick estimate before them, so the zero points
# come first and drift by at most a few kicks. The wide pulses follow in the order a step decays.
# A 50 ps UP pulse is not run: in the clean-clone run of 631f4e1 its scale lay within 9% of the
# line between the 25 and 100 ps scales at every corner and N, well inside their ripple with the
# landing phase.
MODEL_ZERO_OFFSETS = (0.5e-12, -1.5e-12, 2e-12, -4e-12, 6e-12, -8e-12)
MODEL_WIDTHS = (100e-12, 25e-12, -50e-12)

# Detector-only runs
DETECTOR_SEPARATIONS = (100e-12, 20e-12, 5e-12, 2e-12, 1e-12, 0.5e-12, 0.2e-12, 0.1e-12)
BISECTION_SPAN = 0.1e-12           # the zero lies within tens of fs of equal inputs
BISECTION_STEPS = 11
NARROW_BISECTION = (25e-15, 9)     # the zeros after either history lay within 21 fs at every corner
SETTLE_SEPARATIONS = (1e-15, 0.2e-15)


class MeasureError(RuntimeError):
    """A record that cannot give the figure it was run for."""


# Measurement

def spur_dbc(advance_s, frequency_hz):
    """Reference spur from a net ring advance per reference cycle, 20 log10(f0 |advance|)."""
    product = abs(frequency_hz * advance_s)
    if not np.isfinite(product) or frequency_hz <= 0:
        raise MeasureError(f"no spur from advance {advance_s} s at {frequency_hz} Hz")
    if product == 0:
        return -math.inf
    return 20 * math.log10(product)


def phase_jump(edges, before, after, at):
    """Ring advance across a disturbance, from straight-line fits of the edges before and after it.

    Edges are numbered in order, so a ring that gains phase reaches each later number earlier than
    the fit before the disturbance predicts. The two fits are compared at the edge number nearest
    'at', which keeps a slow drift of the rest period out of the jump."""
    edges = np.asarray(edges, dtype=float)
    numbers = np.arange(edges.size)
    early = (edges > before[0]) & (edges < before[1])
    late = (edges > after[0]) & (edges < after[1])
    if np.count_nonzero(early) < 3 or np.count_nonzero(late) < 3:
        raise MeasureError(f"too few ring edges around {at:.4e} s "
                           f"({np.count_nonzero(early)} before, {np.count_nonzero(late)} after)")
    fit_before = np.polyfit(numbers[early], edges[early], 1)
    fit_after = np.polyfit(numbers[late], edges[late], 1)
    middle = np.interp(at, edges, numbers)
    return float(np.polyval(fit_before, middle) - np.polyval(fit_after, middle))


def arbiter_bracket(separations, early):
    """Interval that holds the arbiter's zero, from the decisions of cycles at known separations.

    early = 1 means fb came first, which is a negative separation t_fb - t_ref."""
    separations = np.asarray(separations, dtype=float)
    early = np.asarray(early)
    if separations.size == 0 or separations.size != early.size:
        raise MeasureError("arbiter bracket needs one decision per separation")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasureError("early decisions must be 0 or 1")
    fb_first = separations[early == 1]
    ref_first = separations[early == 0]
    if fb_first.size == 0 or ref_first.size == 0:
        raise MeasureError("the decisions do not change sign, so the zero is not bracketed")
    low, high = fb_first.max(), ref_first.min()
    if low >= high:
        raise MeasureError(f"early is not monotonic in the separation ({low:.4g} s decided fb first, "
                           f"{high:.4g} s ref first)")
    return float(low), float(high)


def side_line(separations, advances, zero, side):
    """Straight-line fit of the advances on one side of the arbiter's zero (+1 ref first, -1 fb first)."""
    separations = np.asarray(separations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    chosen = (separations - zero) * side > 0
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than two points on the {'ref' if side > 0 else 'fb'}-first side")
    return np.polyfit(separations[chosen], advances[chosen], 1)


def balance(separations, advances, zero):
    """Kick at the arbiter's zero and the proportional path's own zero, from the points near it.

    The advance rises with the separation t_fb - t_ref (a later fb widens UP). Each side gets its
    own line because UP and DN gains differ, and the kick is where the two lines meet the zero."""
    line_up = side_line(separations, advances, zero, 1)
    line_down = side_line(separations, advances, zero, -1)
    if line_up[0] <= 0 or line_down[0] <= 0:
        raise MeasureError("the advance does not rise with the separation on both sides")
    kick = 0.5 * (np.polyval(line_up, zero) + np.polyval(line_down, zero))
    line = line_down if kick > 0 else line_up
    own_zero = -line[1] / line[0]
    return float(kick), float(own_zero), float(line_up[0]), float(line_down[0])


def pulse_table(separations, advances, zero, kick, slope, shift, dead_zone, side):
    """Widths and scales of the model's pulse table on one side of the arbiter's zero.

    The table starts at the outermost point within NEAR of the zero with the side's own slope
    there, which stands for the small pulses of lock and does not hang on where the zero lies
    within its bracket. Every point beyond NEAR follows with the advance of its net pulse, the
    kick taken off, over its width beyond the dead zone. Each gain is given against the held
    shift."""
    separations = np.asarray(separations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if separations.size != advances.size or not np.all(np.isfinite(advances)):
        raise MeasureError("a pulse table needs one finite advance per separation")
    if not shift * side > 0 or not slope > 0:
        raise MeasureError("the held shift must have the sign of its side and the slope must be positive")
    offsets = (separations - zero) * side
    near = np.flatnonzero((offsets > 0) & (offsets < NEAR))
    far = np.flatnonzero(offsets >= NEAR)
    if near.size == 0 or far.size == 0:
        raise MeasureError(f"the {'UP' if side > 0 else 'DN'} pulse table lacks a near or a wide point")
    far = far[np.argsort(offsets[far])]
    widths = np.concatenate([[offsets[near].max()], offsets[far]]) - dead_zone
    if np.any(widths <= 0) or np.any(np.diff(widths) <= 0):
        raise MeasureError("the pulse table widths do not rise beyond the dead zone")
    gains = np.concatenate([[slope], (advances[far] - kick) * side / widths[1:]])
    scales = gains / abs(shift)
    if np.any(scales <= 0):
        raise MeasureError(f"a {'UP' if side > 0 else 'DN'} pulse moves the ring the wrong way")
    return widths, scales


def path_dead_zone(separations, advances, zero):
    """Dead zone seen through the prop units: the innermost points must show at least half the
    slope of the outer points on their side, or their separation counts as dead."""
    separations = np.asarray(separations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    offsets = separations - zero
    up, down = offsets > 0, offsets < 0
    if np.count_nonzero(up) < 2 or np.count_nonzero(down) < 2:
        raise MeasureError("dead zone needs two points on each side of the zero")
    inner_up = np.argmin(np.where(up, offsets, np.inf))
    inner_down = np.argmax(np.where(down, offsets, -np.inf))
    outer_slope = 0.5 * (side_line(separations, advances, zero, 1)[0]
                         + side_line(separations, advances, zero, -1)[0])
    inner_slope = (advances[inner_up] - advances[inner_down]) / (separations[inner_up] - separations[inner_down])
    if inner_slope >= 0.5 * outer_slope:
        return 0.0
    return float(max(offsets[inner_up], -offsets[inner_down]))


def sweep_mean(separations, advances):
    """End-to-end slope of a sweep, the mean of its small-signal gain."""
    separations = np.asarray(separations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    low, high = np.argmin(separations), np.argmax(separations)
    if separations[high] <= separations[low]:
        raise MeasureError("a sweep needs two separations")
    mean = (advances[high] - advances[low]) / (separations[high] - separations[low])
    if not mean > 0:
        raise MeasureError("the advance does not rise over the sweep")
    return float(mean)


def gain_over_cycle(separations, advances):
    """Small-signal gain between neighbouring landing phases, against the mean gain of the sweep.

    The points of one side are sorted by separation, the slope of each interval is the gain where
    the sliding edge lands, and the mean is the end-to-end slope."""
    separations = np.asarray(separations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if separations.size < 3 or separations.size != advances.size:
        raise MeasureError("a gain sweep needs at least three points")
    order = np.argsort(separations)
    separations, advances = separations[order], advances[order]
    spans = np.diff(separations)
    if np.any(spans <= 0):
        raise MeasureError("two sweep points share a separation")
    return np.diff(advances) / spans / sweep_mean(separations, advances)


def worst_gains(normalised):
    """Lowest and highest normalised gain over several sweeps."""
    values = [np.asarray(sweep, dtype=float) for sweep in normalised]
    if not values or any(sweep.size == 0 for sweep in values):
        raise MeasureError("no gain sweep to judge")
    joined = np.concatenate(values)
    if not np.all(np.isfinite(joined)):
        raise MeasureError("a gain sweep holds NaN")
    return float(joined.min()), float(joined.max())


def falling_edges(time, voltage, threshold):
    return lock.rising_edges(time, -np.asarray(voltage, dtype=float), -threshold)


def pulse_edges(time, voltage, threshold, start, stop):
    """Rise and fall of the one pulse that starts in [start, stop)."""
    rises = lock.rising_edges(time, voltage, threshold)
    falls = falling_edges(time, voltage, threshold)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size != 1:
        raise MeasureError(f"{rises.size} pulses start between {start:.4e} and {stop:.4e} s")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError(f"the pulse at {rises[0]:.4e} s never ends")
    return float(rises[0]), float(later[0])


def reset_pulse(up_edges, down_edges):
    """Overlap of UP and DN: from the later rise to the earlier fall."""
    (up_rise, up_fall), (down_rise, down_fall) = up_edges, down_edges
    width = min(up_fall, down_fall) - max(up_rise, down_rise)
    if width <= 0:
        raise MeasureError("UP and DN do not overlap, so the PFD did not reset through both")
    return float(width)


def output_dead_zone(separations, net_widths):
    """Largest separation at which the net output pulse is off by more than half the separation."""
    separations = np.abs(np.asarray(separations, dtype=float))
    net_widths = np.abs(np.asarray(net_widths, dtype=float))
    if separations.size == 0 or separations.size != net_widths.size:
        raise MeasureError("dead zone needs one net width per separation")
    dead = separations[np.abs(net_widths - separations) > 0.5 * separations]
    return float(dead.max()) if dead.size else 0.0


def held_frequency(edges, start, stop):
    chosen = np.asarray(edges)[(edges > start) & (edges < stop)]
    if chosen.size < 2:
        raise MeasureError(f"{chosen.size} ring edges between {start:.4e} and {stop:.4e} s")
    return (chosen.size - 1) / (chosen[-1] - chosen[0])


# Decks

def weight_for(band):
    return PROP_TABLE[band >> 2]


def control(name, points, vdd):
    """A control line through the driving cell's resistance; points are (time, level 0 or 1)."""
    levels = [level for _, level in points]
    if all(level == levels[0] for level in levels):
        return f"r_{name} {'vctl' if levels[0] else '0'} {name} {DRIVER_OHMS}\n"
    text = f"0 {levels[0] * vdd:g}"
    for (at, level), (_, before) in zip(points[1:], points):
        text += f" {at:.6e} {before * vdd:g} {at + CONTROL_EDGE:.6e} {level * vdd:g}"
    return loop.wrapped(f"v_{name} {name}_src 0 pwl({text})") + f"r_{name} {name}_src {name} {DRIVER_OHMS}\n"


def reference_source(rises, period, vdd):
    """The reference through a 200 ohm source with 20 ps edges, one rise at each listed time."""
    if len(rises) == 0:
        return f"r_ref 0 ref_pin {SOURCE_OHMS}\n"
    text = "0 0"
    for at in rises:
        start = at - SOURCE_EDGE / 2
        text += (f" {start:.6e} 0 {start + SOURCE_EDGE:.6e} {vdd:g}"
                 f" {start + period / 2:.6e} {vdd:g} {start + period / 2 + SOURCE_EDGE:.6e} 0")
    return loop.wrapped(f"v_ref ref_src 0 pwl({text})") + f"r_ref ref_src ref_pin {SOURCE_OHMS}\n"


def settled_state(env, band, fine, weight):
    """Node voltages of the IP after a cold start has settled at N = 16 with the PFD off.

    Every later run starts from them, so none of them waits for the bank plates to pump up."""
    seed = {"cold": True}
    deck = dco_deck(env, band, fine, DIVIDE, [(0, weight)], [(0, 0), (COUNTER_RELEASE, 1)], [(0, 0)], [],
                    SETTLE_STOP, "settle", seed, [])
    spice.run(deck, env["folder"], "settle")
    names, data = spice.read_wrdata(env["folder"] / "settle.txt", None)
    nodes = {name: float(value) for name, value in zip(names[1:], data[-1, 1:])
             if name.startswith("xtop.") and "#" not in name}
    if "xtop.r1" not in nodes:
        raise MeasureError("the settling run kept no ring node")
    return {"nodes": nodes}


def held_codes(band, code, vdd):
    """Drivers of the band and fine lines held at their codes, and the top-level instance on them.
    The fine lines share two drivers whose resistance is that of one cell a line."""
    text = ""
    for name, count in (("fine_on", code), ("fine_off", FINE_UNITS - code)):
        if count:
            text += f"r_{name} {'vctl' if name == 'fine_on' else '0'} {name} {DRIVER_OHMS / count:.4g}\n"
    for index, value in enumerate(loop.bits(band, 4)):
        text += control(f"band{index}", [(0, value)], vdd)
    fine_nodes = ["fine_on"] * code + ["fine_off"] * (FINE_UNITS - code)
    return text, loop.top_instance(fine_nodes, [f"band{index}" for index in range(4)]) + "\n"


def dco_deck(env, band, fine, divide, weights, counter, enable, rises, stop, tag, seed, probes):
    """The whole analog top level with static codes; the PFD sees the reference and the real fb."""
    vdd = env["vdd"]
    code = int(round(fine))
    cells, _ = netlist.reduced_cells(env, netlist.static_keys(code), tag)
    deck = loop.common_part(env, f"moltick detector and proportional path, {tag}", cells)
    deck += spice.SHUNTS
    deck += "\n* Controls\n"
    deck += control("iref_en", [(0, 1)], vdd) + control("hdr_off", [(0, 0)], vdd)
    deck += control("hdr_hold", [(0, 0)], vdd) + control("div_rst_n", [(0, 1)], vdd)
    for index, value in enumerate(loop.bits((divide - 12) // 2, 3)):
        deck += control(f"n{index}", [(0, value)], vdd)
    for index in range(3):
        deck += control(f"w{index}", [(at, (weight >> index) & 1) for at, weight in weights], vdd)
    deck += control("cnt_rst_n", counter, vdd) + control("en", enable, vdd)
    codes, dut = held_codes(band, code, vdd)
    deck += codes + "cload clk_out 0 20f\n"
    deck += "\n* Reference\n" + reference_source(rises, divide / TARGET_HZ, vdd)
    deck += "\n* DUT\n" + dut
    deck += "\n* Start\n"
    if seed.get("cold") and probes:
        deck += loop.ring_start(env)
        analysis, saved = f"tran {STEP:.3e} {stop:.6e} uic", " ".join(probes)
    elif seed.get("cold"):
        deck += loop.ring_start(env)
        analysis, saved = f"tran {STEP:.3e} {stop:.6e} {stop - STEP:.6e} {STEP:.3e} uic", "all"
    else:
        deck += "".join(f".ic v({node})={value:.6g}\n" for node, value in seed["nodes"].items())
        analysis, saved = f"tran {STEP:.3e} {stop:.6e}", " ".join(probes)
    return deck + spice.transient_control(analysis, saved, tag)


# Runs on the DCO

PROBES = ["v(xtop.r1)", "v(ref_pin)", "v(fb)", "v(xtop.up)", "v(xtop.dn)", "v(early)"]


def read_record(env, tag):
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(PROBES))
    return {name: data[:, index] for index, name in
            enumerate(["time", "ring", "ref", "fb", "up", "dn", "early"])}


def prerun(env, band, fine, divide, weight, seed):
    """fb edges and the ring period at rest, with the reference and the PFD off."""
    tag = f"rest_n{divide}"
    period_fb = divide / TARGET_HZ
    stop = FIRST_PULSE + 1.1 * period_fb + 0.1e-9
    deck = dco_deck(env, band, fine, divide, [(0, weight)], [(0, 1)], [(0, 0)], [], stop, tag, seed,
                    PROBES[:3])
    spice.run(deck, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 3)
    time = data[:, 0]
    ring = lock.rising_edges(time, data[:, 1], env["vdd"] / 2)
    ring = ring[ring > RING_SETTLED]
    fb = lock.rising_edges(time, data[:, 3], env["vdd"] / 2)
    fb = fb[fb > FIRST_PULSE]
    if ring.size < 8 or fb.size < 1:
        raise MeasureError(f"{tag}: {ring.size} ring edges and {fb.size} fb edges once settled")
    period = (ring[-1] - ring[-7]) / 6
    return fb[0], period


def predicted_advance(separation, weight):
    """Rough advance for placing the next reference edge; the bench measures the real one."""
    gain = 0.035 * weight * (1.15 if separation > 0 else 0.85)
    return gain * separation


def plan_cycles(first_fb, period_fb, targets, weight, kick=0.0):
    """Reference rises that aim at the target separations, allowing for the ring's advance, and the
    fb edge expected after the last cycle."""
    rises, shift = [], 0.0
    for index, target in enumerate(targets):
        rises.append(first_fb + index * period_fb - shift - target)
        shift += predicted_advance(target, weight) + kick
    return rises, first_fb + len(targets) * period_fb - shift


def hold_plan(last_fb, next_fb, period, last_target, ref_clear, hold_weights):
    """Reference rises, control points and windows that hold UP and DN alone at each weight.

    UP holds from a reference edge once the last cycle's ring has been fitted and its reference
    has fallen (ref_clear), for as many weights as end before the next fb edge, which would reset
    it. The PFD is then reset, and DN holds from that fb edge, which meets no reference edge.
    Weights left over hold UP after it, with the counter held so that fb stays away."""
    span = HOLD_SETTLE + HOLD_PERIODS * period
    pulse_end = last_fb + max(0.0, -last_target) + 0.1e-9
    start = max(pulse_end + FIT_PERIODS * period, ref_clear + 0.05e-9)
    rest = (pulse_end + PLATE_SETTLE_PERIODS * period, start - 0.1e-9)
    room = max(0, int((next_fb - RESET_SPAN - start) // span))
    early_up, late_up = hold_weights[:room], hold_weights[room:]
    rises, enable, counter, windows = [], [], [], []
    # The weight changes only after the last cycle's fit and the rest window, because the switch
    # moves the ring's phase by about 2 ps.
    weights = [((start if early_up else next_fb) - 0.05e-9, hold_weights[0])]

    def hold(sign, chosen, now):
        for index, hold_weight in enumerate(chosen):
            if index:
                weights.append((now, hold_weight))
            windows.append((sign, hold_weight, rest, (now + HOLD_SETTLE, now + span)))
            now += span
        return now

    now = next_fb
    if early_up:
        rises.append(start)
        reset_at = hold(1, early_up, start) + 0.05e-9
        enable += [(reset_at, 0), (reset_at + 0.25e-9, 1)]
        weights.append((reset_at, hold_weights[0]))
    now = hold(-1, hold_weights, now)
    if late_up:
        reset_at = now + 0.05e-9
        enable += [(reset_at, 0), (reset_at + 0.25e-9, 1)]
        counter.append((reset_at, 0))
        weights.append((reset_at, late_up[0]))
        now = reset_at + 0.35e-9
        rises.append(now)
        now = hold(1, late_up, now)
    return rises, enable, counter, weights, windows, now + 0.05e-9


def sweep_run(env, band, fine, divide, weight, seed, targets, tag, hold_weights=(), kick=0.0):
    """Reference cycles at the target separations, then UP and DN held at each of hold_weights."""
    first_fb, period = prerun(env, band, fine, divide, weight, seed)
    period_fb = divide * period
    rises, next_fb = plan_cycles(first_fb, period_fb, targets, weight, kick)
    last_fb = next_fb - period_fb
    # At N = 20 half a period before the first fb edge falls before the restart, where the source
    # cannot start, so en rises at once then.
    enable = [(0, 0), (max(first_fb - 0.5 * period_fb, CONTROL_EDGE), 1)]
    counter = [(0, 1)]
    weights = [(0, weight)]
    stop = last_fb + 0.6 * period_fb
    windows = []
    if hold_weights:
        more_rises, more_enable, more_counter, more_weights, windows, stop = hold_plan(
            last_fb, next_fb, period, targets[-1], rises[-1] + SOURCE_EDGE / 2 + divide / TARGET_HZ / 2,
            tuple(hold_weights))
        rises += more_rises
        enable += more_enable
        counter += more_counter
        weights += more_weights
        for points in (enable, counter, weights):
            points.sort(key=lambda point: point[0])
        rises.sort()
    deck = dco_deck(env, band, fine, divide, weights, counter, enable, rises, stop, tag, seed, PROBES)
    spice.run(deck, env["folder"], tag)
    return read_record(env, tag), period, windows


def held_shifts(record, vdd, windows):
    """Fractional frequency shift in each held window, against the rest window before them."""
    ring = lock.rising_edges(record["time"], record["ring"], vdd / 2)
    shifts = {}
    for sign, weight, rest, held in windows:
        up = np.interp(held[0], record["time"], record["up"]) > 0.5 * vdd
        down = np.interp(held[0], record["time"], record["dn"]) > 0.5 * vdd
        if (up, down) != (sign > 0, sign < 0):
            raise MeasureError(f"{'UP' if sign > 0 else 'DN'} is not held alone at {held[0]:.4e} s")
        shifts[(sign, weight)] = held_frequency(ring, *held) / held_frequency(ring, *rest) - 1
    return shifts


def measure_cycles(record, vdd, period, count):
    """Separation, ring advance, early and reset pulse of each reference cycle of a sweep run."""
    time = record["time"]
    threshold = vdd / 2
    ring = lock.rising_edges(time, record["ring"], threshold)
    refs = lock.rising_edges(time, record["ref"], threshold)
    fbs = lock.rising_edges(time, record["fb"], threshold)
    fbs = fbs[fbs > FIRST_PULSE - 0.5 * period]
    if refs.size < count:
        raise MeasureError(f"{refs.size} reference edges, {count} expected")
    cycles = []
    for index in range(count):
        t_ref = refs[index]
        partner = fbs[np.abs(fbs - t_ref) < 8 * period]
        if partner.size != 1:
            raise MeasureError(f"{partner.size} fb edges near the reference edge at {t_ref:.4e} s")
        t_fb = partner[0]
        first, later = min(t_ref, t_fb), max(t_ref, t_fb)
        up = pulse_edges(time, record["up"], threshold, first - 0.1 * period, later + 0.1 * period)
        down = pulse_edges(time, record["dn"], threshold, first - 0.1 * period, later + 0.1 * period)
        end = max(up[1], down[1])
        cycles.append(dict(ref=t_ref, fb=t_fb, first=first, end=end, up=up, dn=down,
                           separation=t_fb - t_ref, reset=reset_pulse(up, down)))
    # the last cycle's fit ends where the holds begin
    beyond = np.concatenate([refs[count:], fbs[fbs > cycles[-1]["fb"] + 0.5 * period]])
    for index, cycle in enumerate(cycles):
        before_start = cycles[index - 1]["end"] if index else RING_SETTLED
        if index + 1 < count:
            after_stop = cycles[index + 1]["first"]
        else:
            after_stop = min([cycle["end"] + 10 * period] + [at for at in beyond if at > cycle["end"]])
        settle = PLATE_SETTLE_PERIODS * period
        cycle["advance"] = phase_jump(ring, (before_start + settle, cycle["first"] - 0.3 * period),
                                      (cycle["end"] + settle, after_stop - 0.3 * period),
                                      0.5 * (cycle["first"] + cycle["end"]))
        sample = after_stop - 0.4 * period
        level = np.interp(sample, time, record["early"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"early sits at {level:.3f} V at {sample:.4e} s")
        cycle["early"] = int(level > 0.5 * vdd)
    return cycles


def rest_drift(ring_edges, cycles, period):
    """Ring period at rest between the cycles of a run, as a fractional change from the pre-run's
    period, at the middle of each gap. The gaps are those that measure_cycles fits for the
    advance, so the plates have settled after each pulse."""
    edges = np.asarray(ring_edges, dtype=float)
    if not period > 0 or len(cycles) < 2:
        raise MeasureError("rest drift needs a period and two cycles or more")
    times, changes = [], []
    for cycle, following in zip(cycles, cycles[1:]):
        chosen = edges[(edges > cycle["end"] + PLATE_SETTLE_PERIODS * period)
                       & (edges < following["first"] - 0.3 * period)]
        if chosen.size < 3:
            raise MeasureError(f"{chosen.size} ring edges at rest after the cycle at {cycle['first']:.4e} s")
        numbers = np.arange(chosen.size)
        times.append(float(np.mean(chosen)))
        changes.append(float(np.polyfit(numbers, chosen, 1)[0] / period - 1))
    return np.array(times), np.array(changes)


# Runs of the detector alone

DETECTOR_STEP = 2e-12
DETECTOR_PERIOD = 1e-9
ARBITER_HOLD = 2e-9                # half the reference period
ARBITER_JUDGE = 0.5e-9             # early settles in 0.16 ns at 0.2 fs from its zero at ss_hot
DETECTOR_PROBES = ["v(ref_pin)", "v(fb_pin)", "v(up)", "v(dn)", "v(early)"]

# The input stage of prop_bank (an inverter of 6 and 6 fins into a NAND of 36 and 24 fins an
# input), copied here so that the detector runs stay small.
DETECTOR_LOAD = """xload_up_in up up_inb supply 0 load_inverter
xload_up_buf up_inb up_buf supply 0 load_buffer
xload_dn_in dn dn_inb supply 0 load_inverter
xload_dn_buf dn_inb dn_buf supply 0 load_buffer
cload_up up_buf 0 8f
cload_dn dn_buf 0 8f
.subckt load_inverter in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ as prop_bank
Np out in vdd vdd pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ as prop_bank
.ends load_inverter
.subckt load_buffer in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ one NAND input
Np out in vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ one NAND input
.ends load_buffer
"""


def detector_deck(env, pairs, tag, control_text=None, last_high=DETECTOR_PERIOD / 2, cells=None,
                  load=DETECTOR_LOAD, nodeset=""):
    """The PFD with the prop units' input stage as its load, both inputs from equal 200 ohm sources.

    pairs holds one (reference rise, separation) a cycle. A separation given as a name becomes a
    parameter that the control text can change."""
    vdd = env["vdd"]
    stop = pairs[-1][0] + DETECTOR_PERIOD
    deck = f"""moltick detector, {tag}

* Include
.include {env['header']}
.include {cells or env['netlist']}

* Options
.option method=trap
{spice.SHUNTS}
* Supply
vsupply supply 0 {vdd}
vcontrol vctl 0 {vdd}
"""
    names = [separation for _, separation in pairs if isinstance(separation, str)]
    if names:
        deck += ".param " + " ".join(f"{name}=0" for name in names) + "\n"
    deck += "\n* Controls\n" + control("en", [(0, 0), (0.2e-9, 1)], vdd)
    text = "0 0"
    for index, (at, _) in enumerate(pairs):
        start = at - SOURCE_EDGE / 2
        high = last_high if index == len(pairs) - 1 else DETECTOR_PERIOD / 2
        text += (f" {start:.6e} 0 {start + SOURCE_EDGE:.6e} {vdd:g}"
                 f" {start + high:.6e} {vdd:g} {start + high + SOURCE_EDGE:.6e} 0")
    deck += "\n* Inputs\n" + loop.wrapped(f"v_ref ref_src 0 pwl({text})") + f"r_ref ref_src ref_pin {SOURCE_OHMS}\n"
    text = "0 0"
    for index, (at, separation) in enumerate(pairs):
        start = at - SOURCE_EDGE / 2
        high = last_high if index == len(pairs) - 1 else DETECTOR_PERIOD / 2
        for offset, level in ((0, 0), (SOURCE_EDGE, vdd), (high, vdd), (high + SOURCE_EDGE, 0)):
            if isinstance(separation, str):
                text += f" {{{start + offset:.6e}+{separation}}} {level:g}"
            else:
                text += f" {start + offset + separation:.6e} {level:g}"
    deck += loop.wrapped(f"v_fb fb_src 0 pwl({text})") + f"r_fb fb_src fb_pin {SOURCE_OHMS}\n"
    deck += "\n* DUT\nxpfd ref_pin fb_pin en up dn early supply 0 pfd\n"
    deck += "\n* Load\n" + load
    if control_text is None:
        control_text = f"""tran {DETECTOR_STEP:.1e} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {' '.join(DETECTOR_PROBES)}"""
    return deck + nodeset + f"\n.control\n{control_text}\n.endc\n.end\n"


def detector_nodeset(env, tag, cells=None, load=DETECTOR_LOAD):
    """.nodeset lines at the detector's operating point with both inputs low, for its later runs.

    Every transient of the detector starts with an operating point, which takes about 270 Newton
    iterations from a cold guess and a handful from these lines."""
    deck = detector_deck(env, [(DETECTOR_PERIOD, "separation")], tag, "op\nprint all", cells=cells, load=load)
    values = spice.operating_values(spice.run(deck, env["folder"], tag), tag)
    for name in ("ref_pin", "fb_pin", "up", "dn", "early"):
        if name not in values:
            raise MeasureError(f"{tag}: the operating point printed no {name}")
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in sorted(values.items()))


def detector_ladder(env, nodeset=""):
    """Output pulses for separations of both signs: the reset pulse and the detector's dead zone."""
    pairs, start = [], 0.5e-9
    for separation in DETECTOR_SEPARATIONS:
        for sign in (1, -1):
            pairs.append((start, sign * separation))
            start += DETECTOR_PERIOD
    spice.run(detector_deck(env, pairs, "ladder", nodeset=nodeset), env["folder"], "ladder")
    _, data = spice.read_wrdata(env["folder"] / "ladder.txt", len(DETECTOR_PROBES))
    time, up, down = data[:, 0], data[:, 3], data[:, 4]
    threshold = env["vdd"] / 2
    separations, nets, resets = [], [], []
    for at, separation in pairs:
        window = (min(at, at + separation) - 0.2e-9, max(at, at + separation) + 0.1e-9)
        up_edges = pulse_edges(time, up, threshold, *window)
        down_edges = pulse_edges(time, down, threshold, *window)
        separations.append(separation)
        nets.append((up_edges[1] - up_edges[0]) - (down_edges[1] - down_edges[0]))
        resets.append(reset_pulse(up_edges, down_edges))
    return np.array(separations), np.array(nets), np.array(resets)


def bisection(span, steps, step, judge, vdd, name, narrow=None):
    """Control lines that bisect the separation at which early flips, within +-span, into name. A
    run that leaves early between 10% and 90% of vdd counts in 'undecided'.

    With narrow = (span, steps) on the same grid, the bisection tries the narrow span first and
    goes over the whole span only when it ends in the narrow span's outermost cell. Each tested
    separation is decided as in the whole bisection, so both end in the same cell."""
    cell = 2 * span / 2 ** steps
    if narrow is not None:
        offset = (span - narrow[0]) / cell
        if not math.isclose(2 * narrow[0] / 2 ** narrow[1], cell) or not math.isclose(offset, round(offset)):
            raise MeasureError(f"a narrow span of {narrow[0]:.3e} in {narrow[1]} steps is off the whole span's grid")

    def search(half, count):
        return [f"let low = {-half:.6e}", f"let high = {half:.6e}", "let step = 0",
                f"while step < {count}",
                "  let middle = (low + high)/2",
                "  alterparam separation = $&middle",
                "  reset",
                f"  tran {step:.1e} {judge:.6e}",
                "  let last = v(early)[length(v(early))-1]",
                f"  if last > {0.9 * vdd:.4f}",
                "    let low = middle",
                "  else",
                f"    if last > {0.1 * vdd:.4f}",
                "      let undecided = undecided + 1",
                "    end",
                "    let high = middle",
                "  end",
                "  destroy all",
                "  let step = step + 1",
                "end",
                f"let {name} = (low + high)/2"]

    if narrow is None:
        lines = search(span, steps)
    else:
        lines = search(*narrow) + [f"if abs({name}) > {narrow[0] * (1 - 2.0 ** (1 - narrow[1])):.6e}"]
        lines += ["  " + line for line in search(span, steps)] + ["end"]
    return lines + [f"echo \"{name} = $&{name}\""]


def arbiter_runs(env, nodeset=""):
    """The arbiter's zero by bisection after a 50 ps lag and after a 50 ps lead, then early's
    settling at tiny separations either side of each.

    The arbiter keeps a few fs of its last decision, so each run repeats that history first and
    each history has its own zero. All runs share one ngspice process."""
    vdd = env["vdd"]
    # The requests are held until ref or fb falls, 2 ns in the loop, so the tested edges stay high
    # that long here too.
    pairs = [(0.6e-9, "history"), (0.6e-9 + DETECTOR_PERIOD, "separation")]
    test = pairs[-1][0]
    stop = test + ARBITER_HOLD - 0.1e-9
    judge = test + ARBITER_JUDGE
    lines, cases = ["let undecided = 0"], []
    for label, history in (("lag", 50e-12), ("lead", -50e-12)):
        lines += [f"alterparam history = {history:.3e}"]
        lines += bisection(BISECTION_SPAN, BISECTION_STEPS, DETECTOR_STEP, judge, vdd, f"zero_{label}",
                           NARROW_BISECTION)
        before = 0 if history > 0 else 1
        for offset in SETTLE_SEPARATIONS:
            # only the side on which early must flip; the bisection has shown the other
            for sign in ((-1,) if before == 0 else (1,)):
                expected = 1 if sign < 0 else 0
                case = len(cases)
                cases.append((label, sign * offset, expected, expected != before))
                lines += [f"let separation = zero_{label} + {sign * offset:.3e}",
                          "alterparam separation = $&separation",
                          "reset",
                          f"tran {DETECTOR_STEP:.1e} {stop:.6e}",
                          "let settle = -1"]
                if expected != before:
                    level = (0.9 if expected else 0.1) * vdd
                    direction = "RISE" if expected else "FALL"
                    lines.append(f"meas tran settle WHEN v(early)={level:.4f} {direction}=1 "
                                 f"TD={test - 0.1e-9:.6e}")
                lines += ["let last = v(early)[length(v(early))-1]",
                          f"echo \"settle_{case} = $&settle\"",
                          f"echo \"final_{case} = $&last\"",
                          "destroy all"]
    lines.append("echo \"arbiter_undecided = $&undecided\"")
    deck = detector_deck(env, pairs, "arbiter", "\n".join(lines), ARBITER_HOLD, nodeset=nodeset)
    log = spice.run(deck, env["folder"], "arbiter")
    found = spice.figures(log)
    if found.get("arbiter_undecided", 1) != 0:
        raise MeasureError("the arbiter bisection met an undecided early")
    zeros = {}
    for label in ("lag", "lead"):
        if f"zero_{label}" not in found:
            raise MeasureError(f"no arbiter zero after the {label}")
        zeros[label] = found[f"zero_{label}"]
        if abs(zeros[label]) > BISECTION_SPAN * (1 - 2.0 ** (1 - BISECTION_STEPS)):
            raise MeasureError(f"the arbiter's zero after the {label} lies beyond the bisection span")
    worst = 0.0
    for case, (label, offset, expected, flips) in enumerate(cases):
        final, settle = found.get(f"final_{case}"), found.get(f"settle_{case}")
        if final is None or settle is None:
            raise MeasureError(f"arbiter run {case} printed no result")
        if (final > 0.5 * vdd) != bool(expected) or 0.1 * vdd < final < 0.9 * vdd:
            raise MeasureError(f"early wrong or unsettled {offset:.1e} s from the zero after the {label}")
        if flips:
            if settle <= 0:
                raise MeasureError(f"early never settled {offset:.1e} s from the zero after the {label}")
            worst = max(worst, settle - test - max(0.0, zeros[label] + offset))
    return zeros, worst


# Figures

def operating_point(env):
    """Band and fine code for 4.0 GHz at this corner. The decks take the whole code, so the
    fraction is the estimate unless the rounding needs the precise search."""
    band, fine, _ = osc.operating_point(env, TARGET_HZ, precise=False)
    return band, fine


def sweep_targets(period, divide, with_zero):
    """Zero points first, where the placement is best, then the landing-phase sweep in pairs."""
    targets = list(ZERO_OFFSETS) if with_zero else [ZERO_OFFSETS[-2], ZERO_OFFSETS[-1]]
    for fraction in SWEEP_FRACTIONS[divide]:
        targets += [fraction * period, -fraction * period]
    return targets


def side_sweep(cycles, zero, side):
    """The sweep points of one side with the outermost zero point as its anchor."""
    chosen = [cycle for cycle in cycles if (cycle["separation"] - zero) * side > 0]
    near = [cycle for cycle in chosen if abs(cycle["separation"] - zero) < NEAR]
    far = [cycle for cycle in chosen if abs(cycle["separation"] - zero) >= NEAR]
    if not near or len(far) < 2:
        raise MeasureError(f"the {'UP' if side > 0 else 'DN'} sweep lacks points")
    anchor = max(near, key=lambda cycle: abs(cycle["separation"] - zero))
    points = [anchor] + far
    return (np.array([cycle["separation"] for cycle in points]),
            np.array([cycle["advance"] for cycle in points]))


def detector_figures(env, band, fine, divide, seed, kick, hold_weights, with_sweep, weight=None,
                     targets=None):
    """One run of reference cycles on the DCO, with the figures of the zero and of the held pulses."""
    weight = weight_for(band) if weight is None else weight
    if targets is None:
        targets = sweep_targets(1 / TARGET_HZ, divide, True) if with_sweep else list(ZERO_OFFSETS)
    record, period, windows = sweep_run(env, band, fine, divide, weight, seed, targets,
                                        f"cycles_n{divide}", hold_weights, kick)
    cycles = measure_cycles(record, env["vdd"], period, len(targets))
    separations = np.array([cycle["separation"] for cycle in cycles])
    advances = np.array([cycle["advance"] for cycle in cycles])
    low, high = arbiter_bracket(separations, [cycle["early"] for cycle in cycles])
    zero = 0.5 * (low + high)
    near = np.abs(separations - zero) < NEAR
    kick, own_zero, gain_up, gain_down = balance(separations[near], advances[near], zero)
    resets = [cycle["reset"] for cycle, close in zip(cycles, near) if close]
    figures = dict(weight=weight, period=period, zero=zero, bracket=high - low, kick=kick,
                   own_zero=own_zero, gain_up=gain_up, gain_down=gain_down,
                   reset=float(np.mean(resets)),
                   path_dead_zone=path_dead_zone(separations[near], advances[near], zero),
                   shifts=held_shifts(record, env["vdd"], windows) if hold_weights else {},
                   cycles=cycles, separations=separations, advances=advances,
                   ring_edges=lock.rising_edges(record["time"], record["ring"], env["vdd"] / 2))
    return figures


def gain_sweep(env, band, fine, divide, seed, weight):
    """Landing-phase sweep at another N, anchored by one point either side of the zero, and a first
    estimate of the kick from the line through the anchors."""
    targets = [ZERO_OFFSETS[-2], ZERO_OFFSETS[-1]]
    for fraction in SWEEP_FRACTIONS[divide]:
        targets += [fraction / TARGET_HZ, -fraction / TARGET_HZ]
    record, period, _ = sweep_run(env, band, fine, divide, weight, seed, targets, f"cycles_n{divide}")
    cycles = measure_cycles(record, env["vdd"], period, len(targets))
    low, high = arbiter_bracket([cycle["separation"] for cycle in cycles], [cycle["early"] for cycle in cycles])
    zero = 0.5 * (low + high)
    anchors = sorted(cycles[:2], key=lambda cycle: cycle["separation"])
    kick = float(np.interp(zero, [cycle["separation"] for cycle in anchors],
                           [cycle["advance"] for cycle in anchors]))
    return cycles, zero, kick


def model_detector(env, band, fine, divide=16, weights=tuple(range(1, 8)), weight=None):
    """Shifts by weight, kick at the arbiter's zero, reset pulse, dead zone, the pulse tables and
    the ring's settling at rest, for the model.

    The reference cycles run at the given weight (the PROP table's for the band unless given),
    which must be one of the held weights. Only the weights asked for are held, each hold costing
    a run of the whole deck, and the others are left at zero."""
    env["folder"].mkdir(parents=True, exist_ok=True)
    weights = tuple(sorted(set(weights)))
    if not weights or not all(1 <= held <= 7 for held in weights):
        raise MeasureError(f"weights must be some of 1 to 7, not {weights}")
    weight = weight_for(band) if weight is None else weight
    if weight not in weights:
        raise MeasureError(f"the cycles' weight {weight} is not among the held weights {weights}")
    seed = settled_state(env, band, fine, weight)
    figures = detector_figures(env, band, fine, divide, seed, 0.0, weights, False, weight,
                               list(MODEL_ZERO_OFFSETS) + list(MODEL_WIDTHS))
    up = np.zeros(8)
    down = np.zeros(8)
    for (sign, held_weight), shift in figures["shifts"].items():
        (up if sign > 0 else down)[held_weight] = shift
    if np.any(up[list(weights)] <= 0) or np.any(down[list(weights)] >= 0):
        raise MeasureError("a held UP shift is not positive or a DN shift not negative")
    tables = {}
    for side, name, shifts, slope in ((1, "up", up, figures["gain_up"]), (-1, "dn", down, figures["gain_down"])):
        tables[f"{name}_widths_s"], tables[f"{name}_scale"] = pulse_table(
            figures["separations"], figures["advances"], figures["zero"], figures["kick"], slope,
            shifts[weight], figures["path_dead_zone"], side)
    # the ring's own settling, timed from the cold start of the settling run
    times, changes = rest_drift(figures["ring_edges"], figures["cycles"], figures["period"])
    return dict(up_shift=up, dn_shift=down, kick_s=figures["kick"], reset_pulse_s=figures["reset"],
                dead_zone_s=figures["path_dead_zone"], weight=weight, settling_s=SETTLE_STOP + times,
                settling=1 / (1 + changes) - 1, **tables)


def child_cpu():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def main():
    env = loop.environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    band, fine = operating_point(env)
    weight = weight_for(band)
    seed = settled_state(env, band, fine, weight)

    # With doubled wires only the spur has a row, so N = 16 takes six zero points alone and no
    # weight is held, because every reference cycle of the whole deck costs about 4 s.
    doubled = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")) != 1.0

    # N = 12 first at 1x, because its anchors give the kick that places the zero points at N = 16
    if doubled:
        found, kick_estimate, holds = {}, DOUBLED_KICK_ESTIMATE, ()
    else:
        found = {12: gain_sweep(env, band, fine, 12, seed, weight)}
        kick_estimate, holds = found[12][2], (SHIFT_WEIGHT,)
    figures = detector_figures(env, band, fine, DIVIDE, seed, kick_estimate, holds, not doubled,
                               targets=list(DOUBLED_ZERO_OFFSETS) if doubled else None)
    found[DIVIDE] = figures["cycles"], figures["zero"], figures["kick"]
    print("zero points from the arbiter's zero: " + " ".join(
        f"{(separation - figures['zero']) * 1e12:+.2f}" for separation in figures["separations"][:len(ZERO_OFFSETS)])
        + " ps", file=sys.stderr)

    # gain over the ring cycle at every N, and in lock, where the net pulse is a few ps
    gains = {}
    if not doubled:
        sweeps, means = [], {}
        for divide in DIVIDES:
            cycles, zero, _ = found[divide]
            for side in (1, -1):
                points = side_sweep(cycles, zero, side)
                sweeps.append(gain_over_cycle(*points))
                if divide == DIVIDE:
                    means[side] = sweep_mean(*points)
        sweep_min, sweep_max = worst_gains(sweeps)
        lock_up, lock_down = figures["gain_up"] / means[1], figures["gain_down"] / means[-1]
        gain_min, gain_max = worst_gains(sweeps + [np.array([lock_up, lock_down])])
        gains = {"gain_min": gain_min, "gain_max": gain_max, "gain_sweep_min": sweep_min,
                 "gain_sweep_max": sweep_max, "gain_lock_up": lock_up, "gain_lock_dn": lock_down}

    # the detector alone; the arbiter's own figures are taken at 1x only, because no row reads them
    nodeset = detector_nodeset(env, "detector_op")
    separations, nets, resets = detector_ladder(env, nodeset)
    arbiter = {} if doubled else dict(zip(("zeros", "settle"), arbiter_runs(env, nodeset)))

    frequency = 1 / figures["period"]
    results = {
        "spur_dbc": spur_dbc(figures["kick"], TARGET_HZ),
        "dead_zone_ps": 1e12 * max(output_dead_zone(separations, nets), figures["path_dead_zone"]),
        "reset_pulse_ps": 1e12 * figures["reset"],
        "zero_offset_ps": 1e12 * (figures["own_zero"] - figures["zero"]),
        "kick_ps": 1e12 * figures["kick"],
        **{name: gains[name] for name in ("gain_min", "gain_max") if name in gains},
        "band": band,
        "fine": fine,
        "weight": weight,
        "ring_ghz": frequency / 1e9,
        "arbiter_zero_ps": 1e12 * figures["zero"],
        "arbiter_bracket_ps": 1e12 * figures["bracket"],
        **{name: value for name, value in gains.items() if name not in ("gain_min", "gain_max")},
        "reset_pulse_alone_ps": 1e12 * float(np.mean(resets)),
    }
    if holds:
        results.update({"up_shift_pct": 100 * figures["shifts"][(1, SHIFT_WEIGHT)],
                        "dn_shift_pct": 100 * figures["shifts"][(-1, SHIFT_WEIGHT)]})
    if arbiter:
        results.update({
            "early_settle_ps": 1e12 * arbiter["settle"],
            "arbiter_zero_alone_fs": 0.5e15 * (arbiter["zeros"]["lag"] + arbiter["zeros"]["lead"]),
            "arbiter_memory_fs": 1e15 * (arbiter["zeros"]["lag"] - arbiter["zeros"]["lead"]),
        })
    results["bench_cpu_s"] = child_cpu()
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
