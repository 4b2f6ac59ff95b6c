"""Closed-loop bench on transistors: find the codes open-loop, then track from them and judge the lock."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from moltick import lock, netlist, spice

REFERENCE_PERIOD = 4e-9
DIVIDE = 16
TARGET_HZ = DIVIDE / REFERENCE_PERIOD
DIVIDER_SETTING = 2                # N = 12 + 2n
WEIGHT = 4                         # proportional weight at the design point
GEAR_START = 3                     # 1/64 LSB, then 2 decision changes a gear down to the tracking gear
TRACKING_GEAR = 5                  # 1/1024 LSB, TRACK_GEAR of rtl/integral.sv
REFERENCE_LEAD = 100e-12
REFERENCE_RISE = 20e-12
CYCLES = 112                       # the model's run of the loop's case reaches the tracking gear and locks
FRACTION_BITS = 10
FINE_UNITS = 128
WINDOW_UNITS = 8                   # fine units either side of the preset kept single in the loop
CODES_PER_BAND = 53                # the fine range is about 2.4 band steps
COUNTER_RESET_END = 0.3e-9          # the counter leaves reset; clk_sd runs from the start
LOGIC_RESET_END = 2.5e-9
SETTLED = 6e-9                     # fine code loaded and ring steady before the first judged edge
PFD_LEAD = 1e-9                    # the PFD leaves reset this long before the first reference edge
NEVER = 1e-6                       # beyond the end of any run
FINE_DRIVER_OHMS = 1000
LOGIC_OUTPUTS = 153                # fine 128, band 4, accumulator 17, gear 3, update
EDGE = 15e-12
STEP_VARIABLE = "MOLTICK_STEP_PS"  # largest time step of every run of the bench, in ps
DIVIDE_VARIABLE = "MOLTICK_DIVIDE"
LEAD_VARIABLE = "MOLTICK_REFERENCE_LEAD_PS"  # negative puts the reference behind
FORM_VARIABLE = "MOLTICK_LOOP_FORM"  # "full" runs the whole closed loop at any corner
# CI's CPU budget leaves no room for the whole closed loop at these corners, so they take the
# two-run form (make loop-full runs it).
TWO_RUN_CORNERS = ("ss_hot", "ff_cold")
STEP_DEFAULT_PS = 7.5              # 33 points a cycle at 4 GHz
# At ff_cold a 7.5 ps step stopped the closed loop at its first PFD reset ("timestep too small").
STEP_BY_CORNER_PS = {"ff_cold": 5.0}
OPEN_LOOP_STOP = 4.5e-9            # coarse runs, band and fine slope
OPEN_LOOP_SETTLED = 2.5e-9         # the ring still reads 0.1% slow, which the precise runs take up
PRECISE_STOP = 8e-9                # the runs that set the preset
PRECISE_SETTLED = 5e-9             # the header bias still moves the ring by 0.08% until 5 ns

ROOT = Path.cwd()
COSIM_LIBRARY = ROOT / "build/cosim/moltick_cosim.so"


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"moltick: run under signoff; missing {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def time_step():
    """The bench's largest time step. The preset is found at the same step, because the ring's
    simulated frequency moves by about 0.09% between 2.5 and 5 ps and 0.14% between 5 and 7.5 ps."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    text = os.environ.get(STEP_VARIABLE, "").strip() or str(STEP_BY_CORNER_PS.get(corner, STEP_DEFAULT_PS))
    try:
        step_ps = float(text)
    except ValueError:
        raise SystemExit(f"loop: {STEP_VARIABLE}={text!r} is not a number of picoseconds") from None
    if not 0.5 <= step_ps <= 10:
        raise SystemExit(f"loop: {STEP_VARIABLE}={text!r} is outside 0.5 to 10 ps")
    return step_ps * 1e-12


def loop_case():
    """N and the reference's lead over fb at the start, from the environment. The bench's own case
    is N = 16 with the reference 100 ps ahead."""
    text = os.environ.get(DIVIDE_VARIABLE, "").strip() or str(DIVIDE)
    if text not in [str(divide) for divide in range(12, 21, 2)]:
        raise SystemExit(f"loop: {DIVIDE_VARIABLE}={text!r} is not one of 12 to 20 in steps of 2")
    lead_text = os.environ.get(LEAD_VARIABLE, "").strip() or str(REFERENCE_LEAD * 1e12)
    try:
        lead_ps = float(lead_text)
    except ValueError:
        raise SystemExit(f"loop: {LEAD_VARIABLE}={lead_text!r} is not a number of picoseconds") from None
    if not (math.isfinite(lead_ps) and 10 <= abs(lead_ps) <= 500):
        raise SystemExit(f"loop: {LEAD_VARIABLE}={lead_text!r} is not 10 to 500 ps either way")
    return {"divide": int(text), "reference_lead": lead_ps * 1e-12}


def loop_form(corner):
    """'full' for the whole closed loop on transistors, 'two-run' for the settling run with the
    behavioural DCO and dividers followed by ten reference cycles on transistors."""
    text = os.environ.get(FORM_VARIABLE, "").strip()
    if text not in ("", "full", "two-run"):
        raise SystemExit(f"loop: {FORM_VARIABLE}={text!r} is neither 'full' nor 'two-run'")
    if text:
        return text
    return "two-run" if corner in TWO_RUN_CORNERS else "full"


def target_hz(env):
    return env.get("divide", DIVIDE) / REFERENCE_PERIOD


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def top_instance(fine_nodes, band_nodes):
    """The moltick instance with the port order of spice/moltick.sp."""
    ports = ["ref_pin", "en", "hdr_off", "hdr_hold", "iref_en", "div_rst_n", "cnt_rst_n", "clk_out", "fb",
             "clk_sd", "early", "n0", "n1", "n2", "w0", "w1", "w2"] + band_nodes + fine_nodes + ["supply", "0"]
    lines = ["xtop " + " ".join(ports[:17])]
    rest = ports[17:]
    for start in range(0, len(rest), 16):
        lines.append("+ " + " ".join(rest[start:start + 16]))
    lines[-1] += " moltick"
    return "\n".join(lines)


def common_part(env, title, cells):
    """Head of a whole-deck run. cells is the netlist with the fine bank merged for the run."""
    return f"""{title}

* Include
.include {env['header']}
.include {cells}
.include {ROOT / 'spice/dco.sp'}
.include {ROOT / 'spice/moltick.sp'}

* Options
.option method=trap

* Supply
vsupply supply 0 {env['vdd']}
vcontrol vctl 0 {env['vdd']}
"""


def static_input(name, level_high):
    """A register bit held through the driving cell's resistance."""
    source = "vctl" if level_high else "0"
    return f"r_{name} {source} {name} {FINE_DRIVER_OHMS}\n"


def step_input(name, vdd, at, rising=True):
    """A control that changes once, through the driving cell's resistance."""
    low, high = (0, vdd) if rising else (vdd, 0)
    return (f"v_{name} {name}_src 0 pwl(0 {low} {at:.6e} {low} {at + EDGE:.6e} {high})\n"
            f"r_{name} {name}_src {name} {FINE_DRIVER_OHMS}\n")


def static_controls(vdd, counter_reset_end=None, pfd_on=True, divide=DIVIDE):
    text = "\n* Static controls\n"
    text += static_input("iref_en", True)
    text += static_input("hdr_off", False)
    text += static_input("hdr_hold", False)
    text += static_input("div_rst_n", True)
    if pfd_on is True or pfd_on is False:
        text += static_input("en", pfd_on)
    else:
        text += step_input("en", vdd, pfd_on)
    for index, value in enumerate(bits((divide - 12) // 2, 3)):
        text += static_input(f"n{index}", value)
    for index, value in enumerate(bits(WEIGHT, 3)):
        text += static_input(f"w{index}", value)
    if counter_reset_end is None:
        text += static_input("cnt_rst_n", True)
    else:
        text += step_input("cnt_rst_n", vdd, counter_reset_end)
    text += "cload clk_out 0 20f\n"
    return text


def ring_start(env):
    """The ring's kick, with the current reference and its filter started settled."""
    text = f".ic v(xtop.r1)=0 v(xtop.r2)={env['vdd']} v(xtop.r3)=0\n"
    return text + spice.bias_lines(spice.bias_seed(env), "xtop.", uic=True)


# Open-loop tuning

def open_loop_frequency(env, band, code, tag, precise=False):
    """Ring frequency with the fine and band lines held, PFD off, the dividers loading the tap."""
    fine_nodes = [f"fine{index}" for index in range(FINE_UNITS)]
    band_nodes = [f"band{index}" for index in range(4)]
    cells, _ = netlist.reduced_cells(env, netlist.static_keys(code), tag)
    deck = common_part(env, f"moltick open-loop tuning, band {band}, fine {code}", cells)
    deck += static_controls(env["vdd"], pfd_on=False, divide=env.get("divide", DIVIDE))
    deck += "r_ref 0 ref_pin 200\n"
    deck += "\n* Codes\n"
    for index in range(FINE_UNITS):
        deck += static_input(f"fine{index}", index < code)
    for index, value in enumerate(bits(band, 4)):
        deck += static_input(f"band{index}", value)
    deck += "\n* DUT\n" + top_instance(fine_nodes, band_nodes) + "\n"
    deck += "\n* Control\n" + ring_start(env)
    stop = PRECISE_STOP if precise else OPEN_LOOP_STOP
    probes = "v(xtop.r1) v(fb) v(clk_sd)" if precise else "v(xtop.r1)"
    deck += f"""
.control
tran {time_step():.3e} {stop:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {probes}
.endc
.end
"""
    spice.run(deck, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 3 if precise else 1, stop)
    time_axis, ring = data[:, 0], data[:, 1]
    edges = lock.rising_edges(time_axis, ring, env["vdd"] / 2)
    edges = edges[edges > (PRECISE_SETTLED if precise else OPEN_LOOP_SETTLED)]
    if len(edges) < 4:
        raise spice.SimulationError(f"{tag}: the ring gave {len(edges)} edges once settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset_fraction(period_below, period_above, target_period):
    """Where the target period lies from the lower code (0) to the next one up (1), taking 1/f as
    linear in between. The result is outside 0 to 1 when the target lies beyond the pair."""
    step = period_above - period_below
    if not step > 0:
        raise spice.SimulationError(f"one more fine unit moved the period by {step * 1e15:.3f} fs")
    return (target_period - period_below) / step


def find_codes(env):
    """Band, accumulator (fraction included) and the fractional step of one fine unit there, for
    the target (4.0 GHz at N = 16), from open-loop runs at this corner.

    1/f is close to linear in the added capacitance, so the coarse runs fit lines in 1/f and the
    precise runs measure the two codes either side of it."""
    periods = {}

    def period(band, code, precise=False):
        key = (band, code, precise)
        if key not in periods:
            tag = f"open_b{band}_f{code}" + ("_precise" if precise else "")
            frequency = open_loop_frequency(env, band, code, tag, precise)
            print(f"open loop band {band} fine {code}{' precise' if precise else ''}: "
                  f"{frequency / 1e9:.5f} GHz", file=sys.stderr)
            periods[key] = 1 / frequency
        return periods[key]

    target = 1 / target_hz(env)
    middle = FINE_UNITS // 2

    # band, from bands 0 and 4, because band 8 runs at 1.8 GHz at ss_hot and gives too few edges
    # in a coarse run
    per_band = (period(4, middle) - period(0, middle)) / 4
    if per_band <= 0:
        raise spice.SimulationError("the band bank does not lower the frequency")
    band = int(round((target - period(0, middle)) / per_band))
    band = min(max(band, 0), 15)

    # fine on that band, moving one band where the code falls near a rail
    for _ in range(5):
        other = middle - 32 if target < period(band, middle) else middle + 32
        per_code = (period(band, other) - period(band, middle)) / (other - middle)
        if per_code <= 0:
            raise spice.SimulationError(f"the fine bank does not lower the frequency on band {band}")
        code = middle + (target - period(band, middle)) / per_code
        if 16 <= code <= FINE_UNITS - 16 or (code < 16 and band == 0) or (code > FINE_UNITS - 16 and band == 15):
            break
        shift = int(round((code - middle) / CODES_PER_BAND))
        shift = shift if shift != 0 else (1 if code > middle else -1)
        band = min(max(band + shift, 0), 15)
    else:
        raise spice.SimulationError("no band holds the target with fine away from its rails")
    if not 0 <= code <= FINE_UNITS - 1:
        raise spice.SimulationError(f"band {band} needs fine code {code:.1f}, outside the bank")

    # the pair of codes either side of the target, once the bias has settled
    nearest = min(max(int(round(code)), 0), FINE_UNITS - 1)
    slower = period(band, nearest, True) > target
    below = min(max(nearest - 1 if slower else nearest, 0), FINE_UNITS - 2)
    for _ in range(4):
        fraction = preset_fraction(period(band, below, True), period(band, below + 1, True), target)
        if 0 <= fraction < 1:
            break
        moved = min(max(below + int(math.floor(fraction)), 0), FINE_UNITS - 2)
        if moved == below:
            raise spice.SimulationError(f"the target lies {fraction:+.2f} units beyond fine codes {below} and "
                                        f"{below + 1} on band {band}, at the end of the bank")
        below = moved
    else:
        raise spice.SimulationError(f"the target lies between no two fine codes on band {band}")

    accumulator = below * 2 ** FRACTION_BITS + int(round(fraction * 2 ** FRACTION_BITS))
    lsb = (1 / period(band, below, True) - 1 / period(band, below + 1, True)) * target
    return band, accumulator, lsb


# Closed loop

def logic_part(vdd, band, accumulator, enable, gear=GEAR_START, lines=True, line_edge=EDGE, bridged=None):
    """The integral path through d_cosim, with 15 ps bridges and the driving cells' resistance.
    Without lines the bank lines are left at the bridges' outputs (drive0 to drive131), and only
    the outputs in bridged reach the analog side.

    The shim gives the first node of a d_cosim vector to the most significant bit, so both vectors
    are listed from the top bit down."""
    constants = bits(gear, 3) + bits(accumulator, 17) + bits(band, 4) + [1]
    inputs = (["ref_d", "fb_d", "sd_d", "early_d", "rst_d"] + ["one" if value else "zero" for value in constants]
              + ["freeze_d"])
    outputs = [f"dout{index}" for index in range(LOGIC_OUTPUTS)]

    text = "\n* Logic\n"
    text += (f"vrst rst_src 0 pwl(0 0 {LOGIC_RESET_END:.4e} 0 "
             f"{LOGIC_RESET_END + EDGE:.4e} {vdd})\n")
    # the accumulator holds while the PFD is off, because early means nothing then
    text += f"vfreeze freeze_src 0 pwl(0 {vdd} {enable:.6e} {vdd} {enable + EDGE:.6e} 0)\n"
    text += ("ain [ref_pin fb clk_sd early rst_src freeze_src] [ref_d fb_d sd_d early_d rst_d freeze_d] "
             "tologic\n")
    text += (f".model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
             f"rise_delay={EDGE:.0e} fall_delay={EDGE:.0e}\n")
    text += "ahigh one high\n.model high d_pullup\nalow zero low\n.model low d_pulldown\n"
    text += wrapped("alogic [" + " ".join(reversed(inputs)) + "]\n+ [" + " ".join(reversed(outputs)) + "] moltick_logic")
    text += f".model moltick_logic d_cosim simulation=\"{COSIM_LIBRARY}\" delay={EDGE:.0e}\n"
    bridged = range(LOGIC_OUTPUTS) if lines or bridged is None else sorted(bridged)
    text += wrapped("aout [" + " ".join(f"dout{index}" for index in bridged) + "]\n+ ["
                    + " ".join(f"drive{index}" for index in bridged) + "] fromlogic")
    text += (f".model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
             f"t_rise={line_edge:.0e} t_fall={line_edge:.0e}\n")
    if lines:
        for index in range(FINE_UNITS):
            text += f"r_fine{index} drive{index} fine{index} {FINE_DRIVER_OHMS}\n"
        for index in range(4):
            text += f"r_band{index} drive{128 + index} band{index} {FINE_DRIVER_OHMS}\n"

    # accumulator and gear readback for the record, outside the IP
    terms = " + ".join(f"v(drive{132 + index})*{2.0 ** (index - FRACTION_BITS):.10g}" for index in range(17))
    text += wrapped(f"bcode code 0 v = ({terms})/{vdd}")
    text += f"bgear gear 0 v = (v(drive149) + 2*v(drive150) + 4*v(drive151))/{vdd}\n"
    return text


def guard_source(vdd, groups):
    """v(guard) sums how far each merged unit's lines stand from its first line, in units of vdd."""
    terms = [f"abs(v(drive{index})-v(drive{members[0]}))" for members in groups for index in members[1:]]
    return "\n* Guard on the merged fine units\n" + wrapped(f"bguard guard 0 v = ({' + '.join(terms) or '0'})/{vdd}")


def wrapped(line, width=100):
    """Break a long element line into continuation lines."""
    words, lines, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines) + "\n"


def closed_loop_deck(env, band, accumulator, reference_start, stop, tag, probes, gear=GEAR_START,
                     window=WINDOW_UNITS):
    fine_nodes = [f"fine{index}" for index in range(FINE_UNITS)]
    band_nodes = [f"band{index}" for index in range(4)]
    # The code stays within a unit of the preset, so the units further than WINDOW_UNITS from it are
    # merged by ring node, and a guard on their lines shows that they moved together.
    keys = netlist.window_keys(accumulator / 2 ** FRACTION_BITS, window)
    cells, groups = netlist.reduced_cells(env, keys, tag)
    deck = common_part(env, f"moltick closed loop, band {band}, accumulator {accumulator}", cells)
    # XSPICE devices make ngspice cut trtol to 1. We keep 7, as in the open-loop runs, because 1
    # costs a third more CPU here and moved no lock figure by more than 0.5 ps at tt.
    deck += ".option xtrtol=7\n"
    # At ff_cold and a 7.5 ps step the run stopped on singular internal nodes of the prop units'
    # gate capacitors 5 ns after the reference started, as the other benches did before the shunt.
    deck += spice.SHUNTS
    # the pre-run has the same netlist, with the reference and the enable beyond its end
    if reference_start is None:
        reference_start = NEVER + PFD_LEAD
    enable = reference_start - PFD_LEAD
    deck += static_controls(env["vdd"], counter_reset_end=COUNTER_RESET_END, pfd_on=enable,
                            divide=env.get("divide", DIVIDE))
    deck += "\n* Reference\n"
    deck += (f"vref ref_src 0 pulse(0 {env['vdd']} {reference_start:.6e} {REFERENCE_RISE:.3e} "
             f"{REFERENCE_RISE:.3e} {REFERENCE_PERIOD / 2 - REFERENCE_RISE:.6e} {REFERENCE_PERIOD:.6e})\n")
    deck += "r_ref ref_src ref_pin 200\n"
    deck += logic_part(env["vdd"], band, accumulator, enable, gear)
    deck += guard_source(env["vdd"], groups)
    deck += "\n* DUT\n" + top_instance(fine_nodes, band_nodes) + "\n"
    deck += "\n* Control\n" + ring_start(env)
    deck += f"""
.control
save {' '.join(probes)}
tran {time_step():.3e} {stop:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return deck


def first_feedback_edge(env, band, accumulator, gear=GEAR_START, settled=SETTLED, tag="prerun",
                        window=WINDOW_UNITS):
    """Time of the first fb edge after the start has settled, with the reference and the PFD off."""
    stop = settled + (env.get("divide", DIVIDE) + 4) / target_hz(env)
    probes = ["v(fb)"]
    spice.run(closed_loop_deck(env, band, accumulator, None, stop, tag, probes, gear, window),
              env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 1, stop)
    edges = lock.rising_edges(data[:, 0], data[:, 1], env["vdd"] / 2)
    edges = edges[edges > settled]
    if len(edges) == 0:
        raise spice.SimulationError("no fb edge once the start had settled")
    return edges[0]


def summarize(time_axis, reference, feedback, code, gear, supply_current, vdd, cycles=CYCLES):
    """Lock figures, analog power over the last 40 cycles and the per-cycle record of one run.
    The gear of a cycle is the one in use just before its reference edge."""
    result = lock.measure_waveforms(time_axis, reference, feedback, vdd, REFERENCE_PERIOD)
    if result.cycles != cycles:
        raise lock.LockError(f"the record holds {result.cycles} of the run's {cycles} reference cycles")
    edges = result.reference_edges
    power = math.nan if supply_current is None else supply_power(time_axis, supply_current, vdd, edges[-41], edges[-1])
    codes = np.interp(edges, time_axis, code)
    gears = np.rint(np.asarray(gear, dtype=float)[np.searchsorted(time_axis, edges) - 1]).astype(int)
    if np.any((gears < 0) | (gears > 5)):
        raise lock.LockError(f"gear readback of {gears.min()} to {gears.max()}, outside 0 to 5")
    figures = {
        "cycles": result.cycles,
        "first_error_ps": result.phase_errors[0] * 1e12,
        "slope_ppm": result.slope_ppm,
        "worst_last20_ps": result.worst_last20 * 1e12,
        "error_pp40_ps": result.peak_to_peak_last40 * 1e12,
        "locked": 1 if result.locked else 0,
        "phase_error_ps": result.phase_error * 1e12,
        "power_mw": power * 1e3,
        "settle_cycle": settle_or_nan(result.phase_errors),
        "gear_end": int(gears[-1]),
        "tracking_cycles": int(np.count_nonzero(gears >= TRACKING_GEAR)),
    }
    cycles = list(zip(edges, result.phase_errors, codes, gears))
    return figures, cycles


def supply_power(time_axis, supply_current, vdd, start, stop):
    """Mean power drawn from the supply between start and stop."""
    window = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(window) < 100:
        raise spice.SimulationError("too few samples for the supply power")
    drawn = -np.trapezoid(supply_current[window], time_axis[window])
    return vdd * drawn / (time_axis[window][-1] - time_axis[window][0])


def settle_or_nan(errors):
    """The cycle from which the error stays in the lock window, NaN for a run that ends outside it,
    so that the bench prints its other figures and fails."""
    try:
        return lock.settle_cycle(errors)
    except lock.LockError:
        return math.nan


def check_guard(guard):
    """The merged fine units stand for their single units only while all their lines agree."""
    worst = float(np.max(np.abs(guard))) if len(guard) else math.nan
    if not worst < 0.5:
        raise spice.SimulationError(f"a merged fine unit's lines parted (guard {worst:.3f}), so the code left "
                                    f"the {WINDOW_UNITS}-unit window of single units")


def write_cycles(path, cycles):
    with open(path, "w") as table:
        table.write("cycle,reference_s,phase_error_ps,code,gear\n")
        for index, (edge, error, code, gear) in enumerate(cycles):
            table.write(f"{index},{edge:.6e},{error * 1e12:.4f},{code:.5f},{gear}\n")


def run(env):
    """The bench at env's corner: figures, per-cycle record, preset and divide."""
    check_cosim()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = cpu_now()
    band, accumulator, lsb = find_codes(env)
    searched = cpu_now()

    fb_first = first_feedback_edge(env, band, accumulator)
    reference_start = fb_first - env.get("reference_lead", REFERENCE_LEAD) - REFERENCE_RISE / 2
    stop = reference_start + CYCLES * REFERENCE_PERIOD + 0.5e-9
    probes = ["v(ref_pin)", "v(fb)", "v(code)", "v(gear)", "i(vsupply)", "v(guard)"]
    closing = cpu_now()
    spice.run(closed_loop_deck(env, band, accumulator, reference_start, stop, "loop", probes),
              env["folder"], "loop")
    closed = cpu_now()
    _, data = spice.read_wrdata(env["folder"] / "loop.txt", len(probes), stop)
    check_guard(data[:, 6])
    figures, cycles = summarize(*(data[:, column] for column in range(6)), env["vdd"])
    write_cycles(env["folder"] / "loop_cycles.csv", cycles)

    result = {"band": band, "preset_code": accumulator / 2 ** FRACTION_BITS, "step_ps": time_step() * 1e12}
    result.update(figures)
    result["search_cpu_s"] = searched - started
    result["loop_cpu_s"] = closed - closing
    result["bench_cpu_s"] = cpu_now() - started
    result.update(errors_s=np.array([error for _, error, _, _ in cycles]),
                  codes=np.array([value for _, _, value, _ in cycles]),
                  gears=np.array([gear for _, _, _, gear in cycles]),
                  accumulator=accumulator, lsb=lsb, divide=env.get("divide", DIVIDE))
    return result


# Two-run form: the settling run with the behavioural DCO and dividers

SETTLING_CYCLES = 200              # gear 1/64 down to the tracking gear, then the lock measure's 40
# The transistor PFD stalled the run ("timestep too small") at its edges with steps of 20 ps and
# more at ss_hot, and of 7.5 ps and more at ff_cold, where the closed loop on transistors also
# needs 5 ps.
SETTLING_STEP = 10e-12
SETTLING_STEP_BY_CORNER = {"ff_cold": 5e-12}
RESPONSE_EDGE = 0.5e-12            # steps of the stand-in's pulse response
SETTLING_HOLD = 6e-9               # the behavioural ring runs at f0 until the logic has loaded its codes
EN_RAMP = 200e-12
LINE_EDGE = 50e-12                 # the behavioural bank's lines, slower than the IP's to spare time points
LINE_WINDOW = 8                    # fine lines either side of the preset bridged to the DCO stand-in
UNIT_LOAD = "0.8f"                 # the prop units' input inverter on up and on dn
TRANSISTOR_CYCLES = 10
TRANSISTOR_SETTLED = 5e-9          # the header bias moves the ring by under 0.1% after 5 ns
TRANSISTOR_WINDOW = 2              # fine units either side of the settled code kept single
CORRECTION_SHARE = 0.25            # least share of the step taken up over the ten cycles
GEARS_ON_THE_WAY = (GEAR_START, GEAR_START + 1, TRACKING_GEAR)


def divider_timing(time_axis, ring, feedback, clock_sd, vdd, frequency, after=1e-9):
    """Delay from a ring edge to the fb edge it makes, and the ring cycles from each fb rising edge
    to the next clk_sd rising edge, as the transistor dividers place them. Edges before after are
    left out, because the counter's first edge follows its start."""
    ring_edges = lock.rising_edges(time_axis, ring, vdd / 2)
    fb_edges = lock.rising_edges(time_axis, feedback, vdd / 2)
    sd_edges = lock.rising_edges(time_axis, clock_sd, vdd / 2)
    delays, offsets = [], []
    for edge in fb_edges[fb_edges > after]:
        earlier, later = ring_edges[ring_edges < edge], sd_edges[sd_edges > edge]
        if earlier.size and later.size:
            delays.append(edge - earlier[-1])
            offsets.append((later[0] - edge) * frequency)
    if not delays:
        raise spice.SimulationError("no fb edge with a ring edge before it and a clk_sd edge after it")
    delay, offset = float(np.median(delays)), float(np.median(offsets))
    if max(delays) - min(delays) > 0.1 / frequency or max(offsets) - min(offsets) > 0.25:
        raise spice.SimulationError(f"fb follows the ring by {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps "
                                    f"and clk_sd follows fb by {min(offsets):.2f} to {max(offsets):.2f} ring cycles")
    if not 0 <= offset < 4.5:
        raise spice.SimulationError(f"clk_sd follows fb by {offset:.2f} ring cycles, beyond its own period")
    return delay, offset % 4


def precise_timing(env, band, accumulator):
    """The dividers' timing from the precise open-loop run at the preset's lower code."""
    code = accumulator // 2 ** FRACTION_BITS
    for candidate in (code, code - 1, code + 1):
        path = env["folder"] / f"open_b{band}_f{candidate}_precise.txt"
        if path.is_file():
            _, data = spice.read_wrdata(path, 3, PRECISE_STOP)
            return divider_timing(data[:, 0], data[:, 1], data[:, 2], data[:, 3], env["vdd"], target_hz(env))
    raise spice.SimulationError(f"no precise open-loop run near fine code {code} on band {band}")


def response_function(name, shift, widths, scales, dead_zone):
    """The DCO stand-in's fractional frequency shift at each age of a net pulse, as a .func.

    The model advances fb by shift * scale(w) * w for a net pulse w seconds beyond the dead zone,
    with the scale linear between the table's widths and held beyond its ends. Between two widths
    the shift here is constant, so the advance matches the model's at every width of the table.
    Each step is a tanh of RESPONSE_EDGE, which keeps the advance and lets Newton converge.
    """
    widths = np.asarray(widths, dtype=float)
    scales = np.asarray(scales, dtype=float)
    if not (math.isfinite(shift) and math.isfinite(dead_zone) and dead_zone >= 0):
        raise ValueError(f"{name}: shift {shift} and dead zone {dead_zone} must be finite")
    if widths.shape != scales.shape or np.any(np.diff(widths) <= 0) or np.any(widths <= 0) \
            or not np.all(np.isfinite(scales)):
        raise ValueError(f"{name}: the pulse table must hold increasing positive widths and finite scales")
    if widths.size == 0:
        widths, scales = np.array([1e-12]), np.array([1.0])
    advances = scales * widths
    levels = np.diff(np.concatenate(([0.0], advances))) / np.diff(np.concatenate(([0.0], widths)))
    levels = np.concatenate(([0.0], levels, [scales[-1]])) * shift
    bounds = np.concatenate(([first_step(dead_zone)], dead_zone + widths))
    terms = [f"{(high - low) / 2:.6g} * (1 + tanh((elapsed - {bound:.6g}) / {RESPONSE_EDGE:.1e}))"
             for low, high, bound in zip(levels[:-1], levels[1:], bounds)]
    # The argument must not share a name with a node of the subcircuit that calls the function, or
    # ngspice renames it there and the function reads garbage.
    return f".func {name}(elapsed) {{{' + '.join(terms)}}}\n"


def first_step(dead_zone, edge=RESPONSE_EDGE):
    """Centre of the first tanh step, so that its integral from the pulse's start equals that of a
    hard step at the dead zone. A step centred at zero would lose half its edge."""
    def excess(centre):
        return centre / 2 + edge / 2 * math.log(2 * math.cosh(centre / edge)) - dead_zone
    low, high = dead_zone - 10 * edge, dead_zone
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


def drift_source(times, changes):
    """The ring's settling since its cold start, as a fractional frequency on the drift node."""
    times = np.asarray(times, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if times.size == 0:
        return "vdrift drift 0 0\n"
    if times.shape != changes.shape or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(changes)):
        raise ValueError("the ring's settling needs increasing times and finite changes")
    points = " ".join(f"{time:.6e} {change:.6e}" for time, change in zip(times, changes))
    return wrapped(f"vdrift drift 0 pwl(0 {changes[0]:.6e} {points})")


def behavioural_fit(env, search, detector):
    """The DCO stand-in's parameters at this corner: the code search's preset and fine step, and the
    detector run's shifts at the loop's weight, kick, dead zone, pulse tables and ring settling."""
    preset = search["accumulator"] / 2 ** FRACTION_BITS
    fit = {"f0": target_hz(env), "preset": preset, "lsb": search["lsb"], "sd_offset": search["sd_offset"],
           "fb_delay": search["fb_delay"],
           "kick": float(detector["kick_s"]),
           "up": response_function("up_response", float(detector["up_shift"][WEIGHT]), detector["up_widths_s"],
                                   detector["up_scale"], float(detector["dead_zone_s"])),
           "dn": response_function("dn_response", float(detector["dn_shift"][WEIGHT]), detector["dn_widths_s"],
                                   detector["dn_scale"], float(detector["dead_zone_s"])),
           "drift": drift_source(detector["settling_s"], detector["settling"])}
    if not (fit["lsb"] > 0 and math.isfinite(fit["kick"])):
        raise ValueError(f"fine step {fit['lsb']} and kick {fit['kick']} do not fit a DCO")
    return fit


def settling_deck(env, fit, band, accumulator, reference_start, stop, tag, probes, start=0.0):
    vdd = env["vdd"]
    enable = reference_start - PFD_LEAD
    deck = f"""moltick settling run, behavioural DCO and dividers, band {band}, accumulator {accumulator}

* Include
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'spice/behavioural/dco.sp'}
.include {ROOT / 'spice/behavioural/divider.sp'}

* Options
.option method=trap
.option xtrtol=7
{spice.SHUNTS}
* Proportional path of the DCO stand-in
{fit['up']}{fit['dn']}
* Supply
vsupply supply 0 {vdd}
vcontrol vctl 0 {vdd}
"""
    # The enable rises over EN_RAMP, because with a 15 ps edge the PFD stalled the run at ff_cold.
    deck += (f"\n* Controls\nv_en en_src 0 pwl(0 0 {enable:.6e} 0 {enable + EN_RAMP:.6e} {vdd})\n"
             f"r_en en_src en {FINE_DRIVER_OHMS}\n")
    deck += "\n* Reference\n"
    deck += (f"vref ref_src 0 pulse(0 {vdd} {reference_start:.6e} {REFERENCE_RISE:.3e} "
             f"{REFERENCE_RISE:.3e} {REFERENCE_PERIOD / 2 - REFERENCE_RISE:.6e} {REFERENCE_PERIOD:.6e})\n")
    deck += "r_ref ref_src ref_pin 200\n"
    # Only the lines within LINE_WINDOW units of the preset reach the analog side, because the
    # bridges cost a quarter of the run; the lines below stand for units that are on.
    low, high = line_window(accumulator)
    readback = range(FINE_UNITS + 4, LOGIC_OUTPUTS - 1)
    deck += logic_part(vdd, band, accumulator, enable, GEAR_START, lines=False, line_edge=LINE_EDGE,
                       bridged=list(range(low, high)) + list(readback))
    deck += wrapped(f"bline line 0 v = {low} + (" + " + ".join(f"v(drive{index})" for index in range(low, high))
                    + f")/{vdd}")
    deck += "\n* Ring settling\n" + fit["drift"]
    deck += f"""
* DUT
xpfd ref_pin fb en up dn early supply 0 pfd
cunit_up up 0 {UNIT_LOAD}
cunit_dn dn 0 {UNIT_LOAD}
xdco up dn line drift phase supply 0 dco_behavioural f0={fit['f0']:.9e} preset={fit['preset']:.6f}
+ lsb={fit['lsb']:.6e} kick={fit['kick']:.6e} hold={SETTLING_HOLD:.3e} period={REFERENCE_PERIOD:.3e}
xdivider phase fb clk_sd supply 0 divider_behavioural f0={fit['f0']:.9e} divide={env.get('divide', DIVIDE)}
+ sd_offset={fit['sd_offset']:.6f} start={start:.3f} delay={fit['fb_delay']:.4e} edge={EDGE:.3e}

* Control
.control
save {' '.join(probes)}
tran {settling_step(env['corner']):.3e} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return deck


def divider_start(divide, sd_offset, resolution=0.125):
    """The behavioural dividers' phase at time zero, in ring cycles, as far as it can be from every
    edge of fb and clk_sd."""
    def clearance(phase):
        from_fb = min(abs((phase - edge + divide / 2) % divide - divide / 2) for edge in (0, divide / 2))
        from_sd = min(abs((phase - edge + 2) % 4 - 2) for edge in (sd_offset, sd_offset + 2))
        return min(from_fb, from_sd)
    return max(np.arange(0, divide, resolution), key=clearance)


def settling_step(corner):
    return SETTLING_STEP_BY_CORNER.get(corner, SETTLING_STEP)


def line_window(accumulator):
    """The fine lines of the settling run that reach the analog side, low to high - 1."""
    code = accumulator // 2 ** FRACTION_BITS
    return max(code - LINE_WINDOW, 0), min(code + LINE_WINDOW + 1, FINE_UNITS)


def check_line_window(codes, accumulator):
    """The lines outside the window stand for their units only while the code's integer part stays
    inside it (the dither adds at most one line)."""
    low, high = line_window(accumulator)
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise spice.SimulationError("no code readback from the settling run")
    if (low > 0 and math.floor(codes.min()) < low) or (high < FINE_UNITS and math.floor(codes.max()) > high - 1):
        raise spice.SimulationError(f"the code reached {codes.min():.3f} to {codes.max():.3f}, outside the bridged "
                                    f"lines {low} to {high - 1}")


def gear_path(gears):
    """The gears in the order the run took them, each once."""
    path = []
    for gear in np.asarray(gears, dtype=int):
        if not path or path[-1] != gear:
            path.append(int(gear))
    return path


def through_every_gear(gears):
    """True when the gears step down from GEAR_START through every gear to the tracking gear."""
    path = gear_path(gears)
    if not path or path[0] != GEAR_START:
        return False
    reached = [gear for gear in path if gear in GEARS_ON_THE_WAY]
    order = [GEARS_ON_THE_WAY.index(gear) for gear in reached]
    first_down = [order.index(rank) if rank in order else None for rank in range(len(GEARS_ON_THE_WAY))]
    return None not in first_down and first_down == sorted(first_down)


def settling_run(env, fit, band, accumulator):
    """The closed loop with the behavioural DCO and dividers, the transistor PFD and the logic,
    from the preset codes with the reference ahead, as the transistor loop starts."""
    divide = env.get("divide", DIVIDE)
    start = divider_start(divide, fit["sd_offset"])
    fb_first = (math.ceil((SETTLING_HOLD * fit["f0"] + start) / divide + 1e-9) * divide - start) / fit["f0"]
    reference_start = fb_first - env.get("reference_lead", REFERENCE_LEAD) - REFERENCE_RISE / 2
    stop = reference_start + SETTLING_CYCLES * REFERENCE_PERIOD + 0.5e-9
    probes = ["v(ref_pin)", "v(fb)", "v(code)", "v(gear)"]
    spice.run(settling_deck(env, fit, band, accumulator, reference_start, stop, "settling", probes, start),
              env["folder"], "settling")
    _, data = spice.read_wrdata(env["folder"] / "settling.txt", len(probes), stop)
    # the readback holds zero until the logic leaves reset, and the lines act only after the hold
    check_line_window(data[data[:, 0] >= SETTLING_HOLD, 3], accumulator)
    figures, cycles = summarize(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], None, env["vdd"],
                                cycles=SETTLING_CYCLES)
    figures.pop("power_mw")
    gears = [gear for _, _, _, gear in cycles]
    figures["every_gear"] = 1 if through_every_gear(gears) else 0
    end_code = float(data[-1, 3])
    end_gear = int(round(float(data[-1, 4])))
    if not (0 <= end_code < FINE_UNITS and 0 <= end_gear <= TRACKING_GEAR):
        raise lock.LockError(f"the settling run ended at code {end_code:.3f}, gear {end_gear}")
    figures["end_accumulator"] = int(round(end_code * 2 ** FRACTION_BITS))
    figures["end_gear"] = end_gear
    return figures, cycles


# Two-run form: ten reference cycles on transistors, started in lock

def ring_counts(ring_edges, feedback_edges):
    """Ring rising edges in each interval between consecutive fb rising edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise lock.LockError(f"{feedback_edges.size} fb edges, at least 2 needed to count the ring")
    if ring_edges.size == 0 or ring_edges[0] > feedback_edges[0] or ring_edges[-1] < feedback_edges[-1]:
        raise lock.LockError("the ring record does not cover the fb edges")
    counts = np.searchsorted(ring_edges, feedback_edges[1:], side="right") - \
        np.searchsorted(ring_edges, feedback_edges[:-1], side="right")
    return counts.astype(int)


def correction_share(errors):
    """Share of the starting phase error taken up by the last three cycles, positive toward zero."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise lock.LockError("the correction needs at least 4 finite phase errors")
    if abs(errors[0]) < 5e-12:
        raise lock.LockError(f"a starting error of {errors[0] * 1e12:.2f} ps is too small to show a sign")
    return float((errors[0] - np.mean(errors[-3:])) / errors[0])


def transistor_cycles(env, band, accumulator, gear):
    """Ten reference cycles of the whole deck from the settling run's end codes and gear, with the
    reference ahead of fb by the loop case's lead.

    The step is the transistor loop's own, 100 ps. With 30 ps the fine code's dither, which moves
    fb by up to 1.6 ps a cycle at ss_hot in a pattern that the model's sigma-delta does not share,
    was a twentieth of the step every cycle, and the model's decay rate read 55% off; with 100 ps
    it read 13%, as the whole closed loop's did."""
    divide = env.get("divide", DIVIDE)
    fb_first = first_feedback_edge(env, band, accumulator, gear, settled=TRANSISTOR_SETTLED, tag="cycles_prerun",
                                   window=TRANSISTOR_WINDOW)
    reference_start = fb_first - env.get("reference_lead", REFERENCE_LEAD) - REFERENCE_RISE / 2
    stop = reference_start + TRANSISTOR_CYCLES * REFERENCE_PERIOD + 0.5e-9
    probes = ["v(ref_pin)", "v(fb)", "v(xtop.r1)", "i(vsupply)", "v(code)", "v(gear)", "v(guard)"]
    spice.run(closed_loop_deck(env, band, accumulator, reference_start, stop, "cycles", probes, gear,
                               TRANSISTOR_WINDOW), env["folder"], "cycles")
    _, data = spice.read_wrdata(env["folder"] / "cycles.txt", len(probes), stop)
    check_guard(data[:, 7])
    time_axis, vdd = data[:, 0], env["vdd"]
    ref_edges = lock.rising_edges(time_axis, data[:, 1], vdd / 2)
    fb_edges = lock.rising_edges(time_axis, data[:, 2], vdd / 2)
    judged, errors = lock.phase_errors(ref_edges, fb_edges, REFERENCE_PERIOD, time_axis[0], time_axis[-1])
    if judged.size != TRANSISTOR_CYCLES:
        raise lock.LockError(f"the record holds {judged.size} of the run's {TRANSISTOR_CYCLES} reference cycles")
    partners = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge - error))] for edge, error in zip(judged, errors)])
    earlier = fb_edges[fb_edges < partners[0]]
    if earlier.size == 0:
        raise lock.LockError("no fb edge before the first judged cycle to count the ring from")
    counts = ring_counts(lock.rising_edges(time_axis, data[:, 3], vdd / 2),
                         np.concatenate(([earlier[-1]], partners)))
    share = correction_share(errors)
    gears = np.rint(data[np.searchsorted(time_axis, judged) - 1, 6]).astype(int)
    figures = {
        "transistor_cycles": judged.size,
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": errors[-1] * 1e12,
        "transistor_correction": share,
        "transistor_count_min": int(counts.min()),
        "transistor_count_max": int(counts.max()),
        "transistor_count_ok": 1 if np.all(counts == divide) else 0,
        "transistor_sign_ok": 1 if share >= CORRECTION_SHARE else 0,
        "power_mw": supply_power(time_axis, data[:, 4], vdd, judged[2], judged[-1]) * 1e3,
    }
    return figures, {"errors_s": errors, "reference_s": judged, "counts": counts, "gears": gears,
                     "codes": np.interp(judged, time_axis, data[:, 5])}


def write_transistor_cycles(path, record):
    with open(path, "w") as table:
        table.write("cycle,reference_s,phase_error_ps,ring_cycles,code,gear\n")
        for index, (edge, error, count, code, gear) in enumerate(zip(
                record["reference_s"], record["errors_s"], record["counts"], record["codes"], record["gears"])):
            table.write(f"{index},{edge:.6e},{error * 1e12:.4f},{count},{code:.5f},{gear}\n")


def search(env):
    """The code search of both forms, with the dividers' offset for the DCO stand-in."""
    check_cosim()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = cpu_now()
    band, accumulator, lsb = find_codes(env)
    fb_delay, sd_offset = precise_timing(env, band, accumulator)
    return {"band": band, "accumulator": accumulator, "lsb": lsb, "divide": env.get("divide", DIVIDE),
            "fb_delay": fb_delay, "sd_offset": sd_offset, "search_cpu_s": cpu_now() - started}


def two_run(env, found, detector):
    """The settling run, then ten cycles on transistors from its end. locked needs the settling run
    locked after passing through every gear, and the transistor cycles' count and sign right."""
    fit = behavioural_fit(env, found, detector)
    started = cpu_now()
    settling, cycles = settling_run(env, fit, found["band"], found["accumulator"])
    write_cycles(env["folder"] / "settling_cycles.csv", cycles)
    settled = cpu_now()
    transistor, record = transistor_cycles(env, found["band"], settling["end_accumulator"], settling["end_gear"])
    write_transistor_cycles(env["folder"] / "transistor_cycles.csv", record)
    result = {"band": found["band"], "preset_code": found["accumulator"] / 2 ** FRACTION_BITS,
              "step_ps": time_step() * 1e12, "search_cpu_s": found["search_cpu_s"]}
    result.update({f"settling_{name}": value for name, value in settling.items()
                   if name not in ("end_accumulator", "end_gear", "every_gear")})
    result["settling_every_gear"] = settling["every_gear"]
    result["settling_end_code"] = settling["end_accumulator"] / 2 ** FRACTION_BITS
    result["settling_end_gear"] = settling["end_gear"]
    result["phase_error_ps"] = settling["phase_error_ps"]
    result.update(transistor)
    result["locked"] = int(settling["locked"] == 1 and settling["every_gear"] == 1
                           and transistor["transistor_count_ok"] == 1 and transistor["transistor_sign_ok"] == 1)
    result["settling_cpu_s"] = settled - started
    result["transistor_cpu_s"] = cpu_now() - settled
    result.update(record=record, end_accumulator=settling["end_accumulator"], end_gear=settling["end_gear"])
    return result


TWO_RUN_PRINTED = {
    "code search, open loop on transistors": ["band", "preset_code", "step_ps", "search_cpu_s"],
    "settling run, behavioural DCO and dividers with the transistor PFD and the logic": [
        "settling_cycles", "settling_first_error_ps", "settling_slope_ppm", "settling_worst_last20_ps",
        "settling_error_pp40_ps", "settling_locked", "phase_error_ps", "settling_settle_cycle",
        "settling_every_gear", "settling_gear_end", "settling_tracking_cycles", "settling_end_code",
        "settling_cpu_s"],
    "ten reference cycles on transistors": [
        "transistor_cycles", "transistor_first_error_ps", "transistor_last_error_ps", "transistor_correction",
        "transistor_count_min", "transistor_count_max", "transistor_count_ok", "transistor_sign_ok", "power_mw",
        "transistor_cpu_s"],
    "settling run and the ten transistor cycles together": ["locked"],
}


PRINTED = ["band", "preset_code", "step_ps", "cycles", "first_error_ps", "slope_ppm", "worst_last20_ps",
           "error_pp40_ps", "locked", "phase_error_ps", "power_mw", "settle_cycle", "gear_end", "tracking_cycles", "search_cpu_s", "loop_cpu_s", "bench_cpu_s"]


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)

    timing_ns = os.environ.get("MOLTICK_TIMING_NS")
    if timing_ns:
        return timing_run(env, float(timing_ns) * 1e-9)

    result = run(env)
    print(f"band = {result['band']}")
    for name in PRINTED[1:]:
        print(f"{name} = {result[name]:.{1 if name.endswith('_cpu_s') else 4}f}")
    return 0


def check_cosim():
    if not COSIM_LIBRARY.is_file():
        raise SystemExit(f"loop: {COSIM_LIBRARY} is missing; build it with 'make cosim'")


def cpu_now():
    """CPU seconds of this process and of the ngspice runs it has waited for.

    ngspice's own analysis time is elapsed time, which counts waiting for a core on a busy machine."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def sum_child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def transistor_count(netlist_files):
    """Transistors of the whole deck, counted through the subcircuit hierarchy."""
    devices, instances, current = {}, {}, None
    for path in netlist_files:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                devices[current], instances[current] = 0, []
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword.startswith("n"):
                devices[current] += 1
            elif current and keyword.startswith("x"):
                instances[current].append(None)
            if current and keyword.startswith("x"):
                instances[current][-1] = instance_master(path, line)

    def total(name):
        return devices.get(name, 0) + sum(total(master) for master in instances.get(name, []) if master)
    return total("moltick")


def instance_master(path, first_line):
    """The subcircuit named at the end of an instance, which may run over continuation lines."""
    lines = Path(path).read_text().splitlines()
    index = lines.index(first_line)
    words = first_line.split()
    while index + 1 < len(lines) and lines[index + 1].startswith("+"):
        index += 1
        words = lines[index].split()
    return words[-1]


def timing_run(env, stop):
    """2 ns of the whole deck from preset codes, for the CPU budget, with the fine bank merged as in
    the loop."""
    check_cosim()
    band, accumulator = 8, 64 * 2 ** FRACTION_BITS
    probes = ["v(ref_pin)", "v(fb)", "i(vsupply)"]
    log = spice.run(closed_loop_deck(env, band, accumulator, 1.5e-9, stop, "timing", probes),
                    env["folder"], "timing")
    wanted = {"timing_points": "Transient timepoints", "timing_iterations": "Transient iterations",
              "timing_cpu_s": "Transient analysis time"}
    for key, label in wanted.items():
        values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith(label + " =")]
        if not values:
            raise spice.SimulationError(f"timing: no '{label}' in the log")
        print(f"{key} = {float(values[-1]):g}")
    count = transistor_count([env["netlist"], ROOT / "spice/dco.sp", ROOT / "spice/moltick.sp"])
    merged = transistor_count([env["folder"] / "timing_cells.spice", ROOT / "spice/dco.sp", ROOT / "spice/moltick.sp"])
    print(f"timing_transistors = {count}")
    print(f"timing_transistors_merged = {merged}")
    print(f"timing_stop_ns = {stop * 1e9:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
