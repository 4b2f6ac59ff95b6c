"""Standby bench: the analog blocks' power with the header off, and the ring's restart on wake."""

import sys

import numpy as np

from moltick import loop, netlist, osc, pfd_prop, spice
from moltick.ring_noise import crossings

FINE_UNITS = 128
REFERENCE_PERIOD = 4e-9
REFERENCE_RISE = 20e-12
REFERENCE_OHMS = 200
STEP = 5e-12                       # 50 points a ring cycle while the ring runs
# The held and the woken period come from runs at one step, so the step's own bias on the ring's
# frequency cancels in the wake shift. At ff_cold 7.5 ps stopped on 'timestep too small' at hdr_hold
# 1.7 ns into the hold run, so that corner runs at 6 ps, and any corner not listed at 5 ps.
STEP_BY_CORNER = {"tt": 7.5e-12, "ss_hot": 7.5e-12, "ff_cold": 6e-12}
COUNTER_RELEASE = 0.3e-9

# hold run
HELD_START = 4.5e-9                # the header bias moves the ring by 0.08% until about 5 ns
STANDBY_AT = 6.5e-9
ENTRY_STOP = 8e-9
HOLD_RUNS = 3
HOLD_TOLERANCE = 50e-6

# landing probes
# A start from uic lands the filter within 1 ns, and the filter's mean from 1 to 1.5 ns was within
# 2 uV of its mean over the held window. It moves by about 0.9 of a change in its start, so two
# short probes give the slope for the first full hold run.
PROBES = 2
PROBE_FROM = 1e-9
PROBE_STOP = 1.5e-9

# decay in standby
# A long standby leaves the bias filter wherever the leakage in standby drives it, over the filter's
# own time constant of 8 to 14 us. An operating point of the whole standby state found nothing after
# 74 s of Newton iterations at tt, so we run the decay as a transient with long Gear steps and the
# reference held low, until the power of its last two eighths agrees within 3% and the filter's
# last three eighths project less than 20 uV of movement left. A stage that has not settled is
# followed by a longer one from where it ended.
DECAY_FIRST = 40e-6
DECAY_STAGES = 3
DECAY_GROWTH = 2
DECAY_POINTS = 250                 # largest step a 250th of the stage
DECAY_WINDOW = 1 / 8               # the last windows of this share of the stage judge it
SETTLED_SHARE = 0.03
BIAS_LEFT = 20e-6

# power window
# The reference is shared, so it keeps running into the PFD's input in standby. The figure is the
# mean over whole reference periods of a short run from the settled state.
POWER_PERIODS = 3
POWER_START = 0.5e-9
POWER_STEP = 50e-12

# wake
# hdr_off falls first, with the T-switch's middle node still on hdr_ref, and hdr_hold falls two
# reference cycles later, as the logic releases it.
WAKE_AT = 0.5e-9
HOLD_RELEASE = 2 * REFERENCE_PERIOD
SETTLE_AFTER_RELEASE = 1.5e-9
WAKE_STOP = WAKE_AT + HOLD_RELEASE + 4e-9
RESTART_TOLERANCE = 1e-3
INSIDE_AT_END = 8                  # periods within the tolerance at the end of the record


class StandbyError(RuntimeError):
    """A record that cannot give the figure it was run for."""


def ring_step(env):
    """Largest time step of the runs in which the ring runs, by corner."""
    return STEP_BY_CORNER.get(env.get("corner"), STEP)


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


def wake_shift(edges, start, held, tolerance=RESTART_TOLERANCE):
    """Fractional change of the mean period after start against the held one; positive is slower.
    The two halves of the periods after start must agree within a quarter of the tolerance, so the
    ring has settled there."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start]
    if edges.size < 9 or not np.all(np.diff(edges) > 0):
        raise StandbyError(f"{edges.size} ring edges after {start * 1e9:.2f} ns are too few to judge the wake")
    if not held > 0:
        raise StandbyError("the held period must be positive")
    half = (edges.size - 1) // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[-1 - half]) / half
    if abs(second / first - 1) > tolerance / 4:
        raise StandbyError(f"the ring's period still moves by {second / first - 1:.1e} after {start * 1e9:.2f} ns")
    return float((edges[-1] - edges[0]) / (edges.size - 1) / held - 1)


def bias_left(means):
    """Movement still to come of a quantity that settles geometrically, from its means over three
    equal windows in a row."""
    if len(means) != 3 or not np.all(np.isfinite(means)):
        raise StandbyError("three finite window means are needed")
    first, second = means[1] - means[0], means[2] - means[1]
    if first == 0 or second == 0 or first * second < 0 or abs(second) >= abs(first):
        return float(second)
    ratio = second / first
    return float(second * ratio / (1 - ratio))


def next_landing(tried):
    """The next correction of the filter's start from the (landing, offset) pairs tried so far: the
    last offset added after one try, the secant through the last two after more."""
    if not tried:
        raise StandbyError("no landing tried yet")
    landing, offset = tried[-1]
    if not np.isfinite(landing) or not np.isfinite(offset):
        raise StandbyError(f"landing {landing} and offset {offset} must be finite")
    if len(tried) == 1:
        return float(landing + offset)
    earlier_landing, earlier_offset = tried[-2]
    if landing == earlier_landing:
        return float(landing + offset)
    slope = (earlier_offset - offset) / (landing - earlier_landing)
    if not slope > 0:
        return float(landing + offset)
    return float(landing + offset / slope)


def window_means(time_axis, values, stop, window, count):
    """Means of values over the last count windows of the given length before stop, oldest first."""
    time_axis, values = np.asarray(time_axis, dtype=float), np.asarray(values, dtype=float)
    means = []
    for index in range(count, 0, -1):
        inside = (time_axis >= stop - index * window) & (time_axis <= stop - (index - 1) * window)
        if np.count_nonzero(inside) < 3:
            raise StandbyError(f"too few samples in the window ending {(index - 1) * window * 1e6:.2f} us "
                               "before the record's end")
        means.append(float(np.trapezoid(values[inside], time_axis[inside])
                           / (time_axis[inside][-1] - time_axis[inside][0])))
    return means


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

RUNNING = {"hdr_off": [(0, 0)], "hdr_hold": [(0, 0)], "div_rst_n": [(0, 1)]}
STANDBY = {"hdr_off": [(0, 1)], "hdr_hold": [(0, 1)], "div_rst_n": [(0, 0)], "cnt_rst_n": [(0, 0)]}


def hold_deck(env, band, code, landing, tag, stop, record_from, saved):
    """The ring from a kick with its codes held, the filter started lower by landing, and standby
    entered at STANDBY_AT."""
    seed = dict(spice.bias_seed(env))
    seed["start"] -= landing
    env = {**env, "bias_seeds": {None: seed}}
    controls = {"hdr_off": [(0, 0), (STANDBY_AT, 1)], "hdr_hold": [(0, 0), (STANDBY_AT, 1)],
                "div_rst_n": [(0, 1), (STANDBY_AT, 0)],
                "cnt_rst_n": [(0, 0), (COUNTER_RELEASE, 1), (STANDBY_AT, 0)]}
    step = ring_step(env)
    analysis = f"tran {step:.3e} {stop:.6e} {record_from:.6e} {step:.3e} uic"
    return deck(env, band, code, tag, controls, reference_line(env["vdd"], 1e-9), None, analysis, saved)


def probe_run(env, band, code, landing=0.0, attempt=0):
    """The filter's mean over a short start of the hold run, which shows where the start lands it."""
    tag = f"probe{attempt}"
    saved = ["v(xtop.hdr_bias)"]
    spice.run(hold_deck(env, band, code, landing, tag, PROBE_STOP, PROBE_FROM, saved), env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(saved), PROBE_STOP)
    inside = data[:, 0] >= PROBE_FROM
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(data[inside, 1])):
        raise StandbyError(f"the probe {tag} kept too few finite samples of the filter")
    return float(np.mean(data[inside, 1]))


def hold_run(env, band, code, landing=0.0, attempt=0):
    """The ring at rest with its codes held, then standby. Returns the held period, the filter's
    mean while held and the state after the standby entry. landing lowers the filter's start by
    what the probes showed a start from uic leaving on it."""
    tag = f"hold{attempt}"
    text = hold_deck(env, band, code, landing, tag, ENTRY_STOP, HELD_START, ["all"])
    spice.run(text, env["folder"], tag)
    names, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", None, ENTRY_STOP)
    edges = crossings(data[:, 0], column(names, data, "xtop.r1"), env["vdd"] / 2)
    held = data[:, 0] <= STANDBY_AT
    bias = float(np.mean(column(names, data, "xtop.hdr_bias")[held]))
    return mean_period(edges, HELD_START, STANDBY_AT), bias, last_state(names, data)


def decay_run(env, band, code, state, stage, length):
    """One stage of the decay in standby, with the reference held low. Returns the power over the
    last two windows, the filter's movement still to come, and the state at the end."""
    tag = f"decay{stage}"
    length = float(f"{length:.6e}")
    window = DECAY_WINDOW * length
    step = length / DECAY_POINTS
    analysis = f"tran {STEP:.3e} {length:.6e} {length - 3 * window - 2 * step:.6e} {step:.3e}"
    # Gear, because trapezoidal steps of tens of ns rang and stopped on 'timestep too small'.
    text = deck(env, band, code, tag, STANDBY, reference_line(env["vdd"]), state, analysis, ["all"],
                ".option method=gear\n")
    spice.run(text, env["folder"], tag)
    names, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", None, length)
    current = column(names, data, "vsupply#branch") + column(names, data, "vcontrol#branch")
    powers = [mean_power(data[:, 0], current, env["vdd"], length - (2 - index) * window,
                         length - (1 - index) * window) for index in range(2)]
    left = bias_left(window_means(data[:, 0], column(names, data, "xtop.hdr_bias"), length, window, 3))
    return powers, left, last_state(names, data)


def power_run(env, band, code, state):
    """Standby power over whole reference periods, with the reference running into the PFD."""
    tag = "power"
    stop = POWER_START + (POWER_PERIODS + 0.25) * REFERENCE_PERIOD
    analysis = f"tran {POWER_STEP:.3e} {stop:.6e} 0 {POWER_STEP:.3e}"
    saved = ["v(ref_pin)", "vsupply#branch", "vcontrol#branch"]
    text = deck(env, band, code, tag, STANDBY, reference_line(env["vdd"], POWER_START), state, analysis, saved,
                ".option method=gear\n")
    spice.run(text, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(saved), stop)
    edges = crossings(data[:, 0], data[:, 1], env["vdd"] / 2)
    current = data[:, 2] + data[:, 3]
    return power_over_periods(data[:, 0], current, env["vdd"], edges, POWER_PERIODS)


def long_standby_bias(env):
    """The header bias running and in standby, from operating points of the current reference and
    the ring with the ring's nodes held. The first is the filter's running value, the second a
    check on the decay's end."""
    vdd = env["vdd"]
    values = []
    for standby in (0, 1):
        tag = f"bias_{'standby' if standby else 'running'}"
        controls = pfd_prop.control("hdr_off", [(0, standby)], vdd) + pfd_prop.control("hdr_hold", [(0, standby)], vdd)
        text = f"""moltick header bias, {tag}
.include {env['header']}
.include {env['netlist']}
vsupply supply 0 {vdd}
vcontrol vctl 0 {vdd}
{controls}xiref supply hdr_bias hdr_ref supply 0 iref
xring r1 r2 r3 hdr_bias hdr_ref hdr_off hdr_hold supply 0 ring
vr1 r1 0 0
vr2 r2 0 {0 if standby else vdd}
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
    """The ring's restart from the state a long standby leaves, through the wake sequence, with the
    PFD and the counter still held as the logic holds them while it counts clk_sd."""
    tag = "wake"
    controls = {"hdr_off": [(0, 1), (WAKE_AT, 0)], "hdr_hold": [(0, 1), (WAKE_AT + HOLD_RELEASE, 0)],
                "div_rst_n": [(0, 0), (WAKE_AT, 1)], "cnt_rst_n": [(0, 0)]}
    step = ring_step(env)
    analysis = f"tran {step:.3e} {WAKE_STOP:.6e} 0 {step:.3e}"
    saved = ["v(xtop.r1)", "v(xtop.hdr_bias)"]
    text = deck(env, band, code, tag, controls, reference_line(env["vdd"], 1e-9), state, analysis, saved)
    spice.run(text, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(saved), WAKE_STOP)
    edges = crossings(data[:, 0], data[:, 1], env["vdd"] / 2)
    wake = WAKE_AT + pfd_prop.CONTROL_EDGE / 2
    if not np.any(np.asarray(edges) > wake):
        raise StandbyError("the ring gave no edge after wake")
    bias = float(np.interp(WAKE_STOP, data[:, 0], data[:, 2]))
    return edges, wake, bias


def measure(env, report=print, point=None):
    """Every figure of the bench at the corner in env; report gets each as it is found. point is
    the 4.0 GHz band and fine code where a caller has found them already."""
    figures, spent_cpu = {}, {}

    def found(name, value, text=None):
        figures[name] = value
        report(text or f"{name} = {value:.4f}")

    started = loop.cpu_now()
    band, fine = point if point is not None else osc.operating_point(env, precise=False)[:2]
    code = int(round(fine))
    found("band", band, f"band = {band}")
    found("fine", code, f"fine = {code}")
    spent_cpu["operating_point"] = loop.cpu_now() - started

    # The filter's running value is that of an operating point with the ring's nodes held, as in
    # every bench. A start from uic leaves the filter 0.3 to 0.9 mV above it in the whole deck, more
    # than the bias seed's own correction, so two short probes find how far to start it lower, and
    # the hold runs, corrected again by what is left, until the held filter is within 50 uV of its
    # running value.
    running, standing_op = long_standby_bias(env)
    found("bias_standby_op_mv", (standing_op - running) * 1e3)
    before = loop.cpu_now()
    tried, landing = [], 0.0
    for attempt in range(PROBES):
        tried.append((landing, probe_run(env, band, code, landing, attempt) - running))
        print(f"probe {attempt}: filter {tried[-1][1] * 1e6:+.1f} uV from its running value", file=sys.stderr)
        landing = next_landing(tried)
    for attempt in range(HOLD_RUNS):
        held, bias, state = hold_run(env, band, code, landing, attempt)
        if abs(bias - running) <= HOLD_TOLERANCE:
            break
        tried.append((landing, bias - running))
        landing = next_landing(tried)
    else:
        raise StandbyError(f"the held filter stays {(bias - running) * 1e3:+.3f} mV from its running value")
    spent_cpu["hold"] = loop.cpu_now() - before
    found("bias_hold_mv", (bias - running) * 1e3)
    found("held_ghz", 1e-9 / held, f"held_ghz = {1e-9 / held:.5f}")

    before = loop.cpu_now()
    length, spent = DECAY_FIRST, 0.0
    for stage in range(DECAY_STAGES):
        (earlier, later), left, state = decay_run(env, band, code, state, stage, length)
        spent += length
        print(f"decay {stage}: {length * 1e6:.3g} us, windows {earlier * 1e6:.3f} and {later * 1e6:.3f} uW, "
              f"filter {left * 1e6:+.1f} uV to go", file=sys.stderr)
        if agree(earlier, later) and abs(left) <= BIAS_LEFT:
            break
        length *= DECAY_GROWTH
    else:
        raise StandbyError(f"the standby state still moves after {spent * 1e6:.0f} us ({earlier * 1e6:.3f} then "
                           f"{later * 1e6:.3f} uW, filter {left * 1e6:+.1f} uV to go)")
    spent_cpu["decay"] = loop.cpu_now() - before
    found("standby_us", spent * 1e6)
    found("leakage_uw", later * 1e6)

    before = loop.cpu_now()
    each, power = power_run(env, band, code, state)
    spent_cpu["power"] = loop.cpu_now() - before
    if not agree(min(each), max(each)):
        raise StandbyError(f"the power moves from one reference period to the next ({min(each) * 1e6:.3f} to "
                           f"{max(each) * 1e6:.3f} uW)")
    found("power_uw", power * 1e6)

    # the filter after the long standby, against its running value before standby
    found("bias_standby_mv", (state["xtop.hdr_bias"] - running) * 1e3)

    before = loop.cpu_now()
    edges, wake, bias = wake_run(env, band, code, state)
    spent_cpu["wake"] = loop.cpu_now() - before
    found("wake_edges", int(np.count_nonzero(np.asarray(edges) > wake)),
          f"wake_edges = {np.count_nonzero(np.asarray(edges) > wake)}")
    found("bias_wake_mv", (bias - running) * 1e3)
    shift = wake_shift(edges, WAKE_AT + HOLD_RELEASE + SETTLE_AFTER_RELEASE, held)
    found("wake_shift_pct", shift * 100)
    # The restart is judged against the period the ring settles to, because the step itself decays
    # only over the filter's time constant.
    found("restart_ns", restart_time(edges, wake, held * (1 + shift)) * 1e9)
    # The ring settles within 0.1% of its held period only where the wake step is smaller than that.
    try:
        found("restart_held_ns", restart_time(edges, wake, held) * 1e9)
    except StandbyError as error:
        print(f"standby: no restart to the held period: {error}", file=sys.stderr)

    for name, seconds in spent_cpu.items():
        report(f"{name}_cpu_s = {seconds:.1f}")
    return figures


def model_wake(env, point=None):
    """The wake's figures for the model at the corner in env: the ring's fractional frequency error
    right after wake (positive = fast) and the ring's restart time."""
    figures = measure(env, report=lambda text: print(f"wake run: {text}", file=sys.stderr), point=point)
    return {"wake_step": 1 / (1 + figures["wake_shift_pct"] / 100) - 1, "restart_s": figures["restart_ns"] * 1e-9}


def main():
    env = loop.environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = loop.cpu_now()
    measure(env)
    print(f"bench_cpu_s = {loop.cpu_now() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
