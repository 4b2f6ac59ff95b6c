"""Start-up bench: the current reference's fast start from a supply ramp, and where it leaves the ring."""

import sys
from pathlib import Path

import numpy as np

from moltick import loop, osc, spice

RAMP = 100e-9                      # supply from 0 to vdd
ENABLE_AT = 200e-9                 # iref_en rises after the ramp, as the logic raises it in START
ENABLE_EDGE = 15e-12
ENABLE_LOAD = "10f"                # the logic's wire on en
DRIVER_OHMS = 1000
AFTER_END = 20e-9                  # the bypass's own charge has landed by then

# pieces of the start run
# At the end of either phase a 0.1 ns or 0.2 ns largest step stopped on 'timestep too small' at
# iref_en, with trapezoidal and with Gear steps alike and with 20 or 40 fF on en, and whether 50 ps
# or 75 ps ran through changed from corner to corner. Between the ends nothing switches, so the run
# is cut into pieces: 0.5 ns steps until a timer is about 0.1 vdd above its inverter, then fine steps
# until its switch has fallen. A piece starts from the node voltages at the end of the one before,
# through an operating point with them held.
COARSE_STEP = 0.5e-9
FINE_STEPS = (75e-12, 25e-12)      # a piece that stops on 'timestep too small' runs again at the next
HANDOVER = 0.62                    # share of vdd; the timers speed up, so the coarse run ends near 0.6
LOOK = 100e-9                      # coarse run from which a timer's slope is read
FINE_PIECE = 60e-9
FINE_PIECES = 12
HELD_NODES = ("time", "supply", "en_src", "r1", "r2", "r3")

# whole start run, where the pieces fail
START_STOP = 1.6e-6                # after en; both phases ended within 1.55 us at every corner and at ss, -40 C
LONGEST_STOP = 2.05e-6             # a start that runs past the first record is timed up to the 2 us row
START_STEP = 75e-12

# time constant of the filter
TAU_KICK = 10e-3
TAU_STOP = 60e-6
TAU_STEP = 50e-9
TAU_WINDOW = (0.8, 0.1)            # share of the kick between which the decay is fitted

# ring sensitivity to the header's bias
# Both runs settle from a cold start alike, so the settling that a single frequency has to wait for
# cancels in their difference.
SHIFT = 5e-3
SHIFT_SETTLE = 1.5e-9
SHIFT_MEASURE = 1.5e-9
SHIFT_STEP = 5e-12


class StartupError(RuntimeError):
    """A record that cannot give the figure it was run for."""


class StillStarting(StartupError):
    """A start record that ends before the fast start's second phase and the bias after it."""


# Measurement

def crossing_after(time_axis, values, level, after, rising):
    """Time of the first crossing of level after the given time, rising or falling, interpolated."""
    time_axis, values = np.asarray(time_axis, dtype=float), np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or time_axis.size < 2 or not np.all(np.isfinite(values)):
        raise StartupError("time and values do not match or hold NaN")
    above = values > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if time_axis[index + 1] <= after or above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return float(time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index]))
    raise StartupError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")


def value_at(time_axis, values, at):
    time_axis = np.asarray(time_axis, dtype=float)
    if not time_axis[0] <= at <= time_axis[-1]:
        raise StartupError(f"{at * 1e9:.1f} ns lies outside the record")
    return float(np.interp(at, time_axis, values))


def decay_time_constant(time_axis, values, final, window=TAU_WINDOW):
    """Time constant of an exponential approach to final, fitted where the distance lies between
    the two shares of its first value."""
    time_axis, values = np.asarray(time_axis, dtype=float), np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or time_axis.size < 2 or not np.all(np.isfinite(values)):
        raise StartupError("time and values do not match or hold NaN")
    distance = values - final
    first = distance[0]
    if first == 0:
        raise StartupError("the record starts at its final value")
    share = distance / first
    chosen = (share <= window[0]) & (share >= window[1])
    if np.count_nonzero(chosen) < 5:
        raise StartupError(f"{np.count_nonzero(chosen)} points between {window[0]:.0%} and {window[1]:.0%} "
                           "of the kick; the record is too short or does not decay")
    slope = np.polyfit(time_axis[chosen], np.log(share[chosen]), 1)[0]
    if not slope < 0:
        raise StartupError("the distance to the final value grows")
    return float(-1 / slope)


def sensitivity(low_hz, high_hz, shift):
    """Fractional frequency change per volt of the header's bias, from runs at -shift and +shift."""
    if not low_hz > 0 or not high_hz > 0 or not shift > 0:
        raise StartupError("frequencies and shift must be positive")
    return float((high_hz - low_hz) / (2 * shift) / (0.5 * (low_hz + high_hz)))


# Decks

def head(env, title):
    return f"""{title}

* Include
.include {env['header']}
.include {env['netlist']}
"""


def blocks():
    """The reference and the ring's header in running mode, the ring's nodes held as a stopped
    ring holds them, so the run costs little over microseconds."""
    return f"""
* DUT
r_hdr_off 0 hdr_off {DRIVER_OHMS}
r_hdr_hold 0 hdr_hold {DRIVER_OHMS}
xiref iref_en hdr_bias hdr_ref supply 0 iref
xring r1 r2 r3 hdr_bias hdr_ref hdr_off hdr_hold supply 0 ring
vr1 r1 0 0
vr2 r2 supply 0
vr3 r3 0 0
"""


def piece_deck(env, tag, step, length, state):
    """One piece of the start run: from t = 0 with the supply ramp and en, or from the node voltages
    of state with the supply and en settled."""
    vdd = env["vdd"]
    text = head(env, f"moltick start-up, {tag}")
    if state is None:
        supply = f"pwl(0 0 {RAMP:.4e} {vdd})"
        enable = f"pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + ENABLE_EDGE:.6e} {vdd})"
    else:
        supply = enable = f"{vdd}"
    text += f"""
* Supply and enable
vsupply supply 0 {supply}
v_en en_src 0 {enable}
r_en en_src iref_en {DRIVER_OHMS}
c_en iref_en 0 {ENABLE_LOAD}
"""
    text += blocks()
    if state is not None:
        text += "\n* Start\n" + "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())
    return text + spice.transient_control(f"tran {step:.3e} {length:.6e} 0 {step:.3e}", "all", tag)


def start_deck(env, after_enable=START_STOP, tag="start"):
    vdd = env["vdd"]
    stop = ENABLE_AT + after_enable
    saved = "v(hdr_bias) v(hdr_ref) v(iref_en) v(xiref.fast) v(xiref.bypass)"
    text = head(env, "moltick start-up, supply ramp and fast start")
    text += f"""
* Supply and enable
vsupply supply 0 pwl(0 0 {RAMP:.4e} {vdd})
v_en en_src 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + ENABLE_EDGE:.6e} {vdd})
r_en en_src iref_en {DRIVER_OHMS}
c_en iref_en 0 {ENABLE_LOAD}
"""
    text += blocks()
    return text + spice.transient_control(f"tran {START_STEP:.3e} {stop:.6e} 0 {START_STEP:.3e}", saved, tag)


def running_deck(env, tag="running", kick=None):
    """The running reference from its operating point: printed, or with the filter kicked by kick
    volts and left to decay."""
    vdd = env["vdd"]
    text = head(env, "moltick start-up, running reference")
    text += f"\n* Supply and enable\nvsupply supply 0 {vdd}\nr_en supply iref_en {DRIVER_OHMS}\n"
    text += blocks()
    if kick is None:
        return text + "\n.control\nop\nprint hdr_bias hdr_ref\n.endc\n.end\n"
    text += f".ic v(hdr_bias)={kick:.6f}\n"
    return text + spice.transient_control(f"tran {TAU_STEP:.3e} {TAU_STOP:.6e} 0 {TAU_STEP:.3e}",
                                          "v(hdr_bias)", tag)


# Runs

def running_bias(env):
    text = spice.run(running_deck(env), env["folder"], "start_running")
    found = spice.operating_values(text, "start_running")
    if "hdr_bias" not in found:
        raise StartupError("the operating point printed no hdr_bias")
    return found["hdr_bias"]


def phase_ends(names, data, vdd):
    """Times of en's rise and of both phases' ends, and hdr_bias after the second, from a start record."""
    time_axis = data[:, 0]
    level = vdd / 2

    def column(name):
        if name not in names:
            raise StartupError(f"the record keeps no {name}")
        return data[:, names.index(name)]

    enabled = crossing_after(time_axis, column("v(iref_en)"), level, RAMP, True)
    first = crossing_after(time_axis, column("v(xiref.fast)"), level, enabled, False)
    try:
        second = crossing_after(time_axis, column("v(xiref.bypass)"), level, enabled, False)
    except StartupError as error:
        raise StillStarting(str(error)) from None
    if not enabled < first < second:
        raise StartupError(f"phases out of order: en {enabled * 1e9:.1f}, copies off {first * 1e9:.1f}, "
                           f"bypass off {second * 1e9:.1f} ns")
    if second + AFTER_END > time_axis[-1]:
        raise StillStarting(f"the record ends {(time_axis[-1] - second) * 1e9:.1f} ns after the bypass opens")
    return enabled, first, second, value_at(time_axis, column("v(hdr_bias)"), second + AFTER_END)


def run_piece(env, pieces, tag, steps, length, state):
    """Run one piece and append its record, shifted to the end of the pieces before it. Returns the
    state at its end. Each step is tried in turn while ngspice stops on 'timestep too small'."""
    for step in steps:
        try:
            spice.run(piece_deck(env, tag, step, length, state), env["folder"], tag)
            break
        except spice.SimulationError:
            log = Path(env["folder"]) / f"{tag}.log"
            if step == steps[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            print(f"startup: {tag} stopped on 'timestep too small' at {step * 1e12:g} ps", file=sys.stderr)
    names, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", None, length)
    start = pieces[-1][0][-1] if pieces else 0.0
    pieces.append((start + data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}))
    return {name: float(values[-1]) for name, values in pieces[-1][1].items()
            if "#" not in name and name not in HELD_NODES}


def node(pieces, name):
    """Time and one node's voltage over all pieces so far, each piece's first point left out after
    the first piece, because it repeats the last point of the one before."""
    if any(name not in piece[1] for piece in pieces):
        raise StartupError(f"the start run keeps no {name}")
    time_axis = np.concatenate([piece[0][1 if index else 0:] for index, piece in enumerate(pieces)])
    values = np.concatenate([piece[1][name][1 if index else 0:] for index, piece in enumerate(pieces)])
    if np.any(np.diff(time_axis) <= 0):
        raise StartupError("the pieces of the start run do not follow one another")
    return time_axis, values


def handover_time(time_axis, values, level):
    """When a falling timer reaches level, extrapolated from the slope over the second half of the
    record."""
    time_axis, values = np.asarray(time_axis, dtype=float), np.asarray(values, dtype=float)
    half = time_axis >= 0.5 * (time_axis[0] + time_axis[-1])
    if np.count_nonzero(half) < 5 or not np.all(np.isfinite(values)):
        raise StartupError("too few finite samples to read a timer's slope")
    slope = np.polyfit(time_axis[half] - time_axis[-1], values[half], 1)[0]
    if not slope < 0:
        raise StartupError("the timer does not fall")
    if values[-1] <= level:
        raise StartupError(f"the timer is already at {values[-1]:.3f} V, below the handover at {level:.3f} V")
    return float(time_axis[-1] + (level - values[-1]) / slope)


def coarse_then_fine(env, pieces, state, name, timer, switch, after):
    """Run coarse until timer nears its inverter, with switch still high, then fine until switch has
    fallen and after seconds more. The record so far must end with the timer falling."""
    vdd = env["vdd"]
    time_axis, values = node(pieces, timer)
    recent = time_axis >= time_axis[-1] - LOOK
    reach = handover_time(time_axis[recent], values[recent], HANDOVER * vdd)
    if reach - time_axis[-1] > 2 * COARSE_STEP:
        state = run_piece(env, pieces, f"start_{name}_coarse", [COARSE_STEP], reach - time_axis[-1], state)
    time_axis, values = node(pieces, switch)
    handover = time_axis[-1]
    if not np.all(values[time_axis > handover - LOOK] > vdd / 2):
        raise StartupError(f"{switch} fell during the coarse run")
    for index in range(FINE_PIECES):
        state = run_piece(env, pieces, f"start_{name}_fine{index}", FINE_STEPS, FINE_PIECE, state)
        time_axis, values = node(pieces, switch)
        if values[-1] < vdd / 2:
            fall = crossing_after(time_axis, values, vdd / 2, handover, False)
            if fall + after <= time_axis[-1]:
                return state
    raise StartupError(f"{switch} still high {FINE_PIECES * FINE_PIECE * 1e9:.0f} ns after the handover")


def pieced_start(env):
    """The start record from pieces: coarse up to each phase's end and fine through it."""
    pieces = []
    state = run_piece(env, pieces, "start_ramp", [COARSE_STEP], ENABLE_AT + LOOK, None)
    state = coarse_then_fine(env, pieces, state, "first", "xiref.timer", "xiref.fast", FINE_PIECE / 10)
    state = run_piece(env, pieces, "start_settling", [COARSE_STEP], LOOK, state)
    coarse_then_fine(env, pieces, state, "second", "xiref.settle_timer", "xiref.bypass", 2 * AFTER_END)
    names = ["hdr_bias", "hdr_ref", "iref_en", "xiref.fast", "xiref.bypass"]
    columns = [node(pieces, name) for name in names]
    return ["time"] + [f"v({name})" for name in names], np.column_stack([columns[0][0]] + [c[1] for c in columns])


def whole_start(env):
    """The start record from one run. A start still running at the end of the first record is run
    again up to the longest stop."""
    for after_enable in (START_STOP, LONGEST_STOP):
        spice.run(start_deck(env, after_enable), env["folder"], "start")
        names, data = spice.read_wrdata(env["folder"] / "start.txt", None, ENABLE_AT + after_enable)
        try:
            phase_ends(names, data, env["vdd"])
            return names, data
        except StillStarting as error:
            if after_enable == LONGEST_STOP:
                raise
            print(f"startup: {error}; running again to {LONGEST_STOP * 1e6:.2f} us", file=sys.stderr)


def fast_start(env):
    """Times of both phases' ends from en's rise, and hdr_bias after the second, from the pieced run,
    or from one run where a piece fails."""
    try:
        names, data = pieced_start(env)
    except (StartupError, spice.SimulationError) as error:
        print(f"startup: the pieced start failed ({error}); running it whole", file=sys.stderr)
        names, data = whole_start(env)
    enabled, first, second, bias = phase_ends(names, data, env["vdd"])
    return first - enabled, second - enabled, bias


def filter_time_constant(env, running):
    spice.run(running_deck(env, "start_tau", running + TAU_KICK), env["folder"], "start_tau")
    _, data = spice.read_wrdata(env["folder"] / "start_tau.txt", 1, TAU_STOP)
    return decay_time_constant(data[:, 0], data[:, 1], running)


def shifted_frequency(env, band, code, sign):
    """Frequency of the DCO at the given codes from a cold start with the filter started 5 mV to one
    side of its seed."""
    seed = dict(spice.bias_seed(env))
    for name in ("start", "hdr_bias", "mid", "gate"):
        seed[name] += sign * SHIFT
    shifted = {**env, "bias_seeds": {None: seed}}
    tag = f"start_shift{'+' if sign > 0 else '-'}"
    deck, times = osc.dco_deck(shifted, [osc.Segment(band, code, SHIFT_SETTLE, SHIFT_MEASURE)], tag, {}, SHIFT_STEP)
    spice.run(deck, env["folder"], tag)
    _, begin, end = times[0]
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 1, end)
    return osc.frequency(data[:, 0], data[:, 1], env["vdd"] / 2, begin, end)


def ring_sensitivity(env, band, code):
    """Fractional frequency change per volt of hdr_bias, from two cold starts of the DCO at the
    4.0 GHz codes with the filter started 5 mV either side of its seed."""
    found = [shifted_frequency(env, band, code, sign) for sign in (-1, 1)]
    return sensitivity(found[0], found[1], SHIFT), 0.5 * (found[0] + found[1])


def measure(env, point=None):
    """Every figure of the bench at the corner in env. point is the 4.0 GHz band and fine code where
    a caller has found them already."""
    band, fine = point if point is not None else osc.operating_point(env, precise=False)[:2]
    code = int(round(fine))
    running = running_bias(env)
    first, second, bias = fast_start(env)
    tau = filter_time_constant(env, running)
    per_volt, hz = ring_sensitivity(env, band, code)
    error = bias - running
    return {"copies_ns": first * 1e9, "fast_start_ns": second * 1e9, "bias_running_mv": running * 1e3,
            "bias_error_mv": error * 1e3, "bias_tau_us": tau * 1e6, "band": band, "fine": code,
            "ring_ghz": hz * 1e-9, "sensitivity_pct_mv": per_volt * 1e-1,
            "start_offset_pct": per_volt * error * 100}


def model_start(env, point=None):
    """The fast start's figures for the model at the corner in env: the ring's fractional frequency
    error when the fast start ends (positive = fast), the filter's time constant with which it
    decays, and the fast start's length."""
    found = measure(env, point)
    return {"start_offset": found["start_offset_pct"] / 100, "bias_tau_s": found["bias_tau_us"] * 1e-6,
            "fast_start_s": found["fast_start_ns"] * 1e-9}


def main():
    env = loop.environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = loop.cpu_now()
    found = measure(env)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {loop.cpu_now() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
