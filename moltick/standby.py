"""Standby bench: the analog blocks' power with the header off, and the ring's restart on wake."""

import os
import sys

import numpy as np

from moltick import loop, netlist, osc, pfd_prop, spice
from moltick.ring_noise import crossings, settled_period
from moltick.ring_noise import restart_time as settled_restart

FINE_UNITS = 128
REFERENCE_PERIOD = 4e-9
REFERENCE_RISE = 20e-12
REFERENCE_OHMS = 200
STEP = 5e-12                       # 50 points a ring cycle while the ring runs
COUNTER_RELEASE = 0.3e-9

# hold run
HELD_START = 4.5e-9                # the header bias moves the ring by 0.08% until about 5 ns
STANDBY_AT = 6.5e-9
ENTRY_STOP = 8e-9

# leakage decay
# With the header off, the header's own off current holds the ring's supply near 90 mV, where the
# three stages still crawl round once a microsecond or so, and the dividers' dynamic nodes leak
# towards their rails. At tt the supply current peaks at 60 uA near 6 us and needs about 20 us to
# settle. An operating point of the standby state found nothing after 74 s of Newton iterations at
# tt, so we run the decay as a transient with long Gear steps and the reference held low, and take
# it as settled once the mean power of its last two eighths agree within 3%. A stage that has not
# settled is followed by a longer one. Leakage speeds up about twice every 20 C, so the first stage
# and its steps shrink with temperature. At 125 C the dividers' nodes flip within 100 ns, and steps of
# 1 ns or more there stopped on 'timestep too small'.
DECAY_FIRST = 20e-6                # at 25 C
DECAY_DOUBLING_C = 20.0
DECAY_STAGES = 3
DECAY_GROWTH = 8
DECAY_POINTS = 2000                # largest step a 2000th of the stage
DECAY_WINDOW = 1 / 8               # two windows of this share of the stage end it
SETTLED_SHARE = 0.03

# power window
# The reference is shared, so it keeps running into the PFD's input in standby. The figure is the
# mean over whole reference periods of a short run from the settled state.
POWER_PERIODS = 3
POWER_START = 0.5e-9
POWER_STEP = 50e-12

# wake
WAKE_AT = 0.5e-9
WAKE_STOP = 4.5e-9
RESTART_TOLERANCE = 1e-3
INSIDE_AT_END = 8                  # periods within the tolerance at the end of the record


class StandbyError(RuntimeError):
    """A record that cannot give the figure it was run for."""


# Measurement

def mean_period(edges, start, stop):
    """Mean period of the rising edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 4:
        raise StandbyError(f"{chosen.size} ring edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float((chosen[-1] - chosen[0]) / (chosen.size - 1))


def mean_power(time_axis, current, vdd, start, stop):
    """Supply power over [start, stop] from the current into the supply sources, which ngspice
    gives as negative while they deliver."""
    time_axis, current = np.asarray(time_axis, dtype=float), np.asarray(current, dtype=float)
    if time_axis.shape != current.shape or not np.all(np.isfinite(current)):
        raise StandbyError("time and current do not match or hold NaN")
    if not stop > start or start < time_axis[0] or stop > time_axis[-1] * (1 + 1e-9):
        raise StandbyError(f"window {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    grid = np.concatenate([[start], time_axis[inside], [stop]])
    values = np.interp(grid, time_axis, current)
    if grid.size < 4:
        raise StandbyError("too few samples in the power window")
    return float(-vdd * np.trapezoid(values, grid) / (stop - start))


def power_over_periods(time_axis, current, vdd, edges, count):
    """Power over each of the first count whole periods from the given rising edges, and over
    all of them."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise StandbyError(f"{edges.size} reference edges for {count} whole periods")
    each = [mean_power(time_axis, current, vdd, edges[index], edges[index + 1]) for index in range(count)]
    return each, mean_power(time_axis, current, vdd, edges[0], edges[count])


def agree(first, second, share=SETTLED_SHARE):
    """Two positive figures within share of their mean."""
    if not first > 0 or not second > 0:
        raise StandbyError(f"powers {first:.4g} and {second:.4g} W must be positive")
    return abs(first - second) <= share * 0.5 * (first + second)


def restart_time(edges, wake, held, tolerance=RESTART_TOLERANCE, inside_at_end=INSIDE_AT_END):
    """Seconds from wake to the start of the first period from which every period stays within
    tolerance of the held one."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > wake]
    if edges.size < inside_at_end + 2 or not np.all(np.diff(edges) > 0):
        raise StandbyError(f"{edges.size} ring edges after wake are too few to judge a restart")
    if not held > 0:
        raise StandbyError("the held period must be positive")
    periods = np.diff(edges)
    outside = np.nonzero(np.abs(periods / held - 1) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if periods.size - first < inside_at_end:
        raise StandbyError(f"the ring is not within {tolerance:.1%} of its held period "
                           f"{inside_at_end} periods before the record ends")
    return float(edges[first] - wake)


def wake_shift(edges, wake, held, tolerance=RESTART_TOLERANCE):
    """Fractional change of the settled period after wake against the held one; positive is slower."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > wake]
    if edges.size < 8:
        raise StandbyError(f"{edges.size} ring edges after wake")
    try:
        settled = settled_period(edges[:-1], np.diff(edges), tolerance)
    except ValueError as error:
        raise StandbyError(str(error)) from error
    return settled / held - 1


def settled_restart_time(edges, wake, tolerance=RESTART_TOLERANCE):
    """Seconds from wake until the period stays within tolerance of its own settled value, as the
    model bench judges it."""
    try:
        seconds, _ = settled_restart(edges, wake, tolerance)
    except ValueError as error:
        raise StandbyError(str(error)) from error
    return seconds


def operating_values(log_text, names):
    """Values printed by an operating point, one 'name = value' line each."""
    try:
        found = spice.operating_values(log_text, "the bias run")
    except spice.SimulationError as error:
        raise StandbyError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StandbyError(f"no operating point for {', '.join(missing)}")
    return {name: found[name] for name in names}


# Decks

def reference_line(vdd, first_rise=None):
    """The 250 MHz reference through a 200 ohm source with 20 ps edges, or held low."""
    if first_rise is None:
        return f"r_ref 0 ref_pin {REFERENCE_OHMS}\n"
    return (f"vref ref_src 0 pulse(0 {vdd} {first_rise - REFERENCE_RISE / 2:.6e} {REFERENCE_RISE:.3e} "
            f"{REFERENCE_RISE:.3e} {REFERENCE_PERIOD / 2 - REFERENCE_RISE:.6e} {REFERENCE_PERIOD:.6e})\n"
            f"r_ref ref_src ref_pin {REFERENCE_OHMS}\n")


def deck(env, band, code, tag, controls, reference, start, analysis, saved, options=""):
    """The whole analog top level with the codes held. controls maps each changing control to its
    (time, level) points, and start is None for a kick from uic or the node voltages to start from."""
    vdd = env["vdd"]
    cells, _ = netlist.reduced_cells(env, netlist.static_keys(code), tag)
    text = loop.common_part(env, f"moltick standby, {tag}", cells)
    text += spice.SHUNTS + options

    text += "\n* Controls\n"
    for name, points in {"hdr_hold": [(0, 0)], "div_rst_n": [(0, 1)], **controls}.items():
        text += pfd_prop.control(name, points, vdd)
    text += pfd_prop.control("iref_en", [(0, 1)], vdd) + pfd_prop.control("en", [(0, 0)], vdd)
    for index, value in enumerate(loop.bits(loop.DIVIDER_SETTING, 3)):
        text += pfd_prop.control(f"n{index}", [(0, value)], vdd)
    for index, value in enumerate(loop.bits(pfd_prop.weight_for(band), 3)):
        text += pfd_prop.control(f"w{index}", [(0, value)], vdd)
    codes, dut = pfd_prop.held_codes(band, code, vdd)
    text += codes + "cload clk_out 0 20f\n"
    text += "\n* Reference\n" + reference
    text += "\n* DUT\n" + dut

    text += "\n* Start\n"
    if start is None:
        text += loop.ring_start(env)
    else:
        text += "".join(f".ic v({node})={value:.6g}\n" for node, value in start.items())
    text += spice.transient_control(analysis, " ".join(saved), tag)
    return text


def column(names, data, name):
    if name not in names:
        raise StandbyError(f"the record keeps no {name}")
    return data[:, names.index(name)]


def last_state(names, data):
    """Node voltages at the last point, device-internal nodes left out."""
    nodes = {name: float(value) for name, value in zip(names[1:], data[-1, 1:])
             if name.startswith("xtop.") and "#" not in name}
    if "xtop.r1" not in nodes:
        raise StandbyError("the record keeps no ring node")
    return nodes


# Runs

def hold_run(env, band, code):
    """The ring at rest with its codes held, then standby. Returns the held period and the state
    after the standby entry."""
    tag = "hold"
    controls = {"hdr_off": [(0, 0), (STANDBY_AT, 1)],
                "cnt_rst_n": [(0, 0), (COUNTER_RELEASE, 1), (STANDBY_AT, 0)]}
    analysis = f"tran {STEP:.3e} {ENTRY_STOP:.6e} {HELD_START:.6e} {STEP:.3e} uic"
    text = deck(env, band, code, tag, controls, reference_line(env["vdd"], 1e-9), None, analysis, ["all"])
    spice.run(text, env["folder"], tag)
    names, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", None, ENTRY_STOP)
    edges = crossings(data[:, 0], column(names, data, "xtop.r1"), env["vdd"] / 2)
    return mean_period(edges, HELD_START, STANDBY_AT), last_state(names, data)


def decay_run(env, band, code, state, stage, length):
    """One stage of the leakage decay in standby, with the reference held low. Returns the power
    over the last two windows and the state at the end."""
    tag = f"decay{stage}"
    length = float(f"{length:.6e}")
    controls = {"hdr_off": [(0, 1)], "cnt_rst_n": [(0, 0)]}
    window = DECAY_WINDOW * length
    step = length / DECAY_POINTS
    analysis = f"tran {STEP:.3e} {length:.6e} {length - 2 * window - 2 * step:.6e} {step:.3e}"
    # Gear, because trapezoidal steps of tens of ns rang and stopped on 'timestep too small'.
    text = deck(env, band, code, tag, controls, reference_line(env["vdd"]), state, analysis, ["all"],
                ".option method=gear\n")
    spice.run(text, env["folder"], tag)
    names, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", None, length)
    current = column(names, data, "vsupply#branch") + column(names, data, "vcontrol#branch")
    powers = [mean_power(data[:, 0], current, env["vdd"], length - (2 - index) * window,
                         length - (1 - index) * window) for index in range(2)]
    return powers, last_state(names, data)


def power_run(env, band, code, state):
    """Standby power over whole reference periods, with the reference running into the PFD."""
    tag = "power"
    stop = POWER_START + (POWER_PERIODS + 0.25) * REFERENCE_PERIOD
    controls = {"hdr_off": [(0, 1)], "cnt_rst_n": [(0, 0)]}
    analysis = f"tran {POWER_STEP:.3e} {stop:.6e} 0 {POWER_STEP:.3e}"
    saved = ["v(ref_pin)", "vsupply#branch", "vcontrol#branch"]
    text = deck(env, band, code, tag, controls, reference_line(env["vdd"], POWER_START), state, analysis, saved,
                ".option method=gear\n")
    spice.run(text, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(saved), stop)
    edges = crossings(data[:, 0], data[:, 1], env["vdd"] / 2)
    current = data[:, 2] + data[:, 3]
    return power_over_periods(data[:, 0], current, env["vdd"], edges, POWER_PERIODS)


def long_standby_bias(env):
    """The header bias running and after a standby long against the filter's 20 us, from operating
    points of the current reference and the ring's header with the ring's nodes held."""
    vdd = env["vdd"]
    values = []
    for standby in (0, 1):
        tag = f"bias_{'standby' if standby else 'running'}"
        text = f"""moltick header bias, {tag}
.include {env['header']}
.include {env['netlist']}
vsupply supply 0 {vdd}
vcontrol vctl 0 {vdd}
{pfd_prop.control("hdr_off", [(0, standby)], vdd)}xiref supply hdr_bias hdr_ref supply 0 iref
xring r1 r2 r3 hdr_bias hdr_ref hdr_off 0 supply 0 ring
vr1 r1 0 0
vr2 r2 0 {vdd}
vr3 r3 0 0
.control
op
print hdr_bias
.endc
.end
"""
        values.append(operating_values(spice.run(text, env["folder"], tag), ["hdr_bias"])["hdr_bias"])
    return values


def wake_run(env, band, code, state):
    """The ring's restart from the settled standby state, with the PFD and the counter still held
    in reset as the logic holds them in WAKE."""
    tag = "wake"
    controls = {"hdr_off": [(0, 1), (WAKE_AT, 0)], "cnt_rst_n": [(0, 0)]}
    analysis = f"tran {STEP:.3e} {WAKE_STOP:.6e} 0 {STEP:.3e}"
    saved = ["v(xtop.r1)"]
    text = deck(env, band, code, tag, controls, reference_line(env["vdd"], 1e-9), state, analysis, saved)
    spice.run(text, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(saved), WAKE_STOP)
    return crossings(data[:, 0], data[:, 1], env["vdd"] / 2), WAKE_AT + pfd_prop.CONTROL_EDGE / 2


def first_decay(temperature):
    """Length of the first decay stage at a temperature in C."""
    return DECAY_FIRST * 2 ** ((25.0 - temperature) / DECAY_DOUBLING_C)


def main():
    env = loop.environment()
    try:
        env["temperature"] = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit("standby: SIGNOFF_TEMP is missing or not a number") from None
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = loop.cpu_now()

    band, fine, _ = osc.operating_point(env)
    code = int(round(fine))
    print(f"band = {band}")
    print(f"fine = {code}")
    spent_cpu = {"operating_point": loop.cpu_now() - started}

    before = loop.cpu_now()
    held, state = hold_run(env, band, code)
    entry = state
    spent_cpu["hold"] = loop.cpu_now() - before
    print(f"held_ghz = {1e-9 / held:.5f}")

    before = loop.cpu_now()
    length, spent = first_decay(env["temperature"]), 0.0
    for stage in range(DECAY_STAGES):
        (earlier, later), state = decay_run(env, band, code, state, stage, length)
        spent += length
        print(f"decay {stage}: {length * 1e6:.3g} us, windows {earlier * 1e6:.3f} and {later * 1e6:.3f} uW",
              file=sys.stderr)
        if agree(earlier, later):
            break
        length *= DECAY_GROWTH
    else:
        print(f"standby_us = {spent * 1e6:.3f}")
        raise StandbyError(f"the standby power still moves after {spent * 1e6:.0f} us "
                           f"({earlier * 1e6:.3f} then {later * 1e6:.3f} uW)")
    spent_cpu["decay"] = loop.cpu_now() - before
    print(f"standby_us = {spent * 1e6:.3f}")
    print(f"leakage_uw = {later * 1e6:.3f}")

    before = loop.cpu_now()
    each, power = power_run(env, band, code, state)
    spent_cpu["power"] = loop.cpu_now() - before
    if not agree(min(each), max(each)):
        raise StandbyError(f"the power moves from one reference period to the next ({min(each) * 1e6:.3f} to "
                           f"{max(each) * 1e6:.3f} uW)")
    print(f"power_uw = {power * 1e6:.3f}")

    # The transmission gate to the header's gate sits between vdd and the filter in standby and
    # leaks into it, so the wake shift grows with the time spent in standby.
    running, standing = long_standby_bias(env)
    print(f"bias_wake_mv = {(state['xtop.hdr_bias'] - entry['xtop.hdr_bias']) * 1e3:.3f}")
    print(f"bias_long_mv = {(standing - running) * 1e3:.3f}")

    before = loop.cpu_now()
    edges, wake = wake_run(env, band, code, state)
    spent_cpu["wake"] = loop.cpu_now() - before
    shift = wake_shift(edges, wake, held)
    print(f"wake_shift_pct = {shift * 100:.4f}")
    print(f"restart_settled_ns = {settled_restart_time(edges, wake) * 1e9:.3f}")
    # A ring that settles further than 0.1% from its held period never restarts by that measure;
    # the wake_shift_pct row then fails, and restart_ns is left out rather than guessed.
    try:
        print(f"restart_ns = {restart_time(edges, wake, held) * 1e9:.3f}")
    except StandbyError as error:
        print(f"standby: no restart to the held period: {error}", file=sys.stderr)
    for name, seconds in spent_cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"bench_cpu_s = {loop.cpu_now() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
