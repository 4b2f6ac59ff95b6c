"""Closed-loop bench on transistors: find the codes open-loop, then track from them and judge the lock."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from moltick import lock, spice

REFERENCE_PERIOD = 4e-9
DIVIDE = 16
TARGET_HZ = DIVIDE / REFERENCE_PERIOD
DIVIDER_SETTING = 2                # N = 12 + 2n
WEIGHT = 4                         # proportional weight at the design point
GEAR_TRACK = 3                     # 1/64 LSB
REFERENCE_LEAD = 100e-12
REFERENCE_RISE = 20e-12
CYCLES = 80
FRACTION_BITS = 10
FINE_UNITS = 128
CODES_PER_BAND = 53                # the fine range is about 2.4 band steps
COUNTER_RESET_END = 0.3e-9          # the counter leaves reset; clk_sd runs from the start
LOGIC_RESET_END = 2.5e-9
SETTLED = 6e-9                     # fine code loaded and ring steady before the first judged edge
PFD_LEAD = 1e-9                    # the PFD leaves reset this long before the first reference edge
NEVER = 1e-6                       # beyond the end of any run
FINE_DRIVER_OHMS = 1000
EDGE = 15e-12
STEP = 2.5e-12                     # 100 points a cycle at 4 GHz, in every run of the bench
OPEN_LOOP_STOP = 5e-9              # coarse runs, band and fine slope
OPEN_LOOP_SETTLED = 2e-9
PRECISE_STOP = 10e-9               # the two runs that set the preset
PRECISE_SETTLED = 5e-9             # the header bias still moves the ring by 0.08% until 5 ns

ROOT = Path.cwd()
COSIM_LIBRARY = ROOT / "build/cosim/moltick_cosim.so"


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: run under signoff; missing {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def top_instance(fine_nodes, band_nodes):
    """The moltick instance with the port order of spice/moltick.sp."""
    ports = ["ref_pin", "en", "hdr_off", "iref_en", "cnt_rst_n", "clk_out", "fb", "clk_sd", "early",
             "n0", "n1", "n2", "w0", "w1", "w2"] + band_nodes + fine_nodes + ["supply", "0"]
    lines = ["xtop " + " ".join(ports[:15])]
    rest = ports[15:]
    for start in range(0, len(rest), 16):
        lines.append("+ " + " ".join(rest[start:start + 16]))
    lines[-1] += " moltick"
    return "\n".join(lines)


def common_part(env, title):
    return f"""{title}

* Include
.include {env['header']}
.include {env['netlist']}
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


def static_controls(vdd, counter_reset_end=None, pfd_on=True):
    text = "\n* Static controls\n"
    text += static_input("iref_en", True)
    text += static_input("hdr_off", False)
    if pfd_on is True or pfd_on is False:
        text += static_input("en", pfd_on)
    else:
        text += step_input("en", vdd, pfd_on)
    for index, value in enumerate(bits(DIVIDER_SETTING, 3)):
        text += static_input(f"n{index}", value)
    for index, value in enumerate(bits(WEIGHT, 3)):
        text += static_input(f"w{index}", value)
    if counter_reset_end is None:
        text += static_input("cnt_rst_n", True)
    else:
        text += step_input("cnt_rst_n", vdd, counter_reset_end)
    text += "cload clk_out 0 20f\n"
    return text


def ring_start(vdd):
    return f".ic v(xtop.r1)=0 v(xtop.r2)={vdd} v(xtop.r3)=0\n"


# Open-loop tuning

def open_loop_frequency(env, band, code, tag, precise=False):
    """Ring frequency with the fine and band lines held, PFD off, the dividers loading the tap."""
    fine_nodes = [f"fine{index}" for index in range(FINE_UNITS)]
    band_nodes = [f"band{index}" for index in range(4)]
    deck = common_part(env, f"moltick open-loop tuning, band {band}, fine {code}")
    deck += static_controls(env["vdd"], pfd_on=False)
    deck += "r_ref 0 ref_pin 200\n"
    deck += "\n* Codes\n"
    for index in range(FINE_UNITS):
        deck += static_input(f"fine{index}", index < code)
    for index, value in enumerate(bits(band, 4)):
        deck += static_input(f"band{index}", value)
    deck += "\n* DUT\n" + top_instance(fine_nodes, band_nodes) + "\n"
    deck += "\n* Control\n" + ring_start(env["vdd"])
    deck += f"""
.control
tran {STEP:.3e} {PRECISE_STOP if precise else OPEN_LOOP_STOP:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt v(xtop.r1)
.endc
.end
"""
    spice.run(deck, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", 1)
    time_axis, ring = data[:, 0], data[:, 1]
    edges = lock.rising_edges(time_axis, ring, env["vdd"] / 2)
    edges = edges[edges > (PRECISE_SETTLED if precise else OPEN_LOOP_SETTLED)]
    if len(edges) < 5:
        raise spice.SimulationError(f"{tag}: the ring gave {len(edges)} edges once settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_codes(env):
    """Band and accumulator (fraction included) for 4.0 GHz, from open-loop runs at this corner.

    1/f is close to linear in the added capacitance, so each step fits a line in 1/f and checks it."""
    runs = []

    def measure(band, code, precise=False):
        frequency = open_loop_frequency(env, band, code, f"open_b{band}_f{code}", precise)
        runs.append((band, code, frequency))
        print(f"open loop band {band} fine {code}: {frequency / 1e9:.4f} GHz", file=sys.stderr)
        return frequency

    # band
    middle = FINE_UNITS // 2
    period_a = 1 / measure(8, middle)
    period_b = 1 / measure(4, middle)
    per_band = (period_a - period_b) / 4
    if per_band <= 0:
        raise spice.SimulationError("the band bank does not lower the frequency")
    band = int(round(8 + (1 / TARGET_HZ - period_a) / per_band))
    band = min(max(band, 0), 15)

    # fine on that band, moving one band where the code falls near a rail
    low, high = 32, 96
    for _ in range(5):
        period_low, period_high = 1 / measure(band, low), 1 / measure(band, high)
        per_code = (period_high - period_low) / (high - low)
        code = low + (1 / TARGET_HZ - period_low) / per_code
        if 16 <= code <= FINE_UNITS - 16 or (code < 16 and band == 0) or (code > FINE_UNITS - 16 and band == 15):
            break
        shift = int(round((code - middle) / CODES_PER_BAND))
        shift = shift if shift != 0 else (1 if code > middle else -1)
        band = min(max(band + shift, 0), 15)
    else:
        raise spice.SimulationError("no band holds 4.0 GHz with fine away from its rails")
    if not 0 <= code <= FINE_UNITS - 1:
        raise spice.SimulationError(f"band {band} needs fine code {code:.1f}, outside the bank")
    # the two codes either side of 4.0 GHz, measured once the bias has settled
    below = min(int(math.floor(code)), FINE_UNITS - 2)
    for _ in range(4):
        period_below, period_above = 1 / measure(band, below, True), 1 / measure(band, below + 1, True)
        fraction = (1 / TARGET_HZ - period_below) / (period_above - period_below)
        if 0 <= fraction < 1:
            break
        below = min(max(below + int(math.floor(fraction)), 0), FINE_UNITS - 2)
    else:
        raise spice.SimulationError(f"4.0 GHz not found between two fine codes on band {band}")
    accumulator = below * 2 ** FRACTION_BITS + int(round(fraction * 2 ** FRACTION_BITS))
    return band, accumulator, runs


# Closed loop

def logic_part(vdd, band, accumulator, enable):
    """The integral path through d_cosim, with 15 ps bridges and the driving cells' resistance.

    The shim gives the first node of a d_cosim vector to the most significant bit, so both vectors
    are listed from the top bit down."""
    constants = bits(GEAR_TRACK, 2) + bits(accumulator, 17) + bits(band, 4)
    inputs = (["ref_d", "fb_d", "sd_d", "early_d", "rst_d"] + ["one" if value else "zero" for value in constants]
              + ["freeze_d"])
    outputs = [f"dout{index}" for index in range(152)]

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
    text += wrapped("aout [" + " ".join(outputs) + "]\n+ [" + " ".join(f"drive{index}" for index in range(152))
                    + "] fromlogic")
    text += (f".model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
             f"t_rise={EDGE:.0e} t_fall={EDGE:.0e}\n")
    for index in range(FINE_UNITS):
        text += f"r_fine{index} drive{index} fine{index} {FINE_DRIVER_OHMS}\n"
    for index in range(4):
        text += f"r_band{index} drive{128 + index} band{index} {FINE_DRIVER_OHMS}\n"

    # accumulator readback for the record, outside the IP
    terms = " + ".join(f"v(drive{132 + index})*{2.0 ** (index - FRACTION_BITS):.10g}" for index in range(17))
    text += wrapped(f"bcode code 0 v = ({terms})/{vdd}")
    return text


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


def closed_loop_deck(env, band, accumulator, reference_start, stop, tag, probes):
    fine_nodes = [f"fine{index}" for index in range(FINE_UNITS)]
    band_nodes = [f"band{index}" for index in range(4)]
    deck = common_part(env, f"moltick closed loop, band {band}, accumulator {accumulator}")
    # the pre-run has the same netlist, with the reference and the enable beyond its end
    if reference_start is None:
        reference_start = NEVER + PFD_LEAD
    enable = reference_start - PFD_LEAD
    deck += static_controls(env["vdd"], counter_reset_end=COUNTER_RESET_END, pfd_on=enable)
    deck += "\n* Reference\n"
    deck += (f"vref ref_src 0 pulse(0 {env['vdd']} {reference_start:.6e} {REFERENCE_RISE:.3e} "
             f"{REFERENCE_RISE:.3e} {REFERENCE_PERIOD / 2 - REFERENCE_RISE:.6e} {REFERENCE_PERIOD:.6e})\n")
    deck += "r_ref ref_src ref_pin 200\n"
    deck += logic_part(env["vdd"], band, accumulator, enable)
    deck += "\n* DUT\n" + top_instance(fine_nodes, band_nodes) + "\n"
    deck += "\n* Control\n" + ring_start(env["vdd"])
    deck += f"""
.control
save {' '.join(probes)}
tran {STEP:.3e} {stop:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return deck


def first_feedback_edge(env, band, accumulator):
    """Time of the first fb edge after the start has settled, with the reference and the PFD off."""
    stop = SETTLED + (DIVIDE + 8) / TARGET_HZ
    probes = ["v(fb)"]
    spice.run(closed_loop_deck(env, band, accumulator, None, stop, "prerun", probes), env["folder"], "prerun")
    _, data = spice.read_wrdata(env["folder"] / "prerun.txt", 1)
    edges = lock.rising_edges(data[:, 0], data[:, 1], env["vdd"] / 2)
    edges = edges[edges > SETTLED]
    if len(edges) == 0:
        raise spice.SimulationError("no fb edge once the start had settled")
    return edges[0]


def summarize(time_axis, reference, feedback, code, supply_current, vdd):
    """Lock figures, analog power over the last 40 cycles and the per-cycle record of one run."""
    result = lock.measure_waveforms(time_axis, reference, feedback, vdd, REFERENCE_PERIOD)
    edges = result.reference_edges
    window = (time_axis >= edges[-41]) & (time_axis <= edges[-1])
    if np.count_nonzero(window) < 100:
        raise spice.SimulationError("too few samples for the supply power")
    drawn = -np.trapezoid(supply_current[window], time_axis[window])
    power = vdd * drawn / (time_axis[window][-1] - time_axis[window][0])
    codes = np.interp(edges, time_axis, code)
    figures = {
        "cycles": result.cycles,
        "first_error_ps": result.phase_errors[0] * 1e12,
        "slope_ppm": result.slope_ppm,
        "worst_last20_ps": result.worst_last20 * 1e12,
        "locked": 1 if result.locked else 0,
        "phase_error_ps": result.phase_error * 1e12,
        "power_mw": power * 1e3,
    }
    cycles = list(zip(edges, result.phase_errors, codes))
    return figures, cycles


def write_cycles(path, cycles):
    with open(path, "w") as table:
        table.write("cycle,reference_s,phase_error_ps,code\n")
        for index, (edge, error, code) in enumerate(cycles):
            table.write(f"{index},{edge:.6e},{error * 1e12:.4f},{code:.5f}\n")


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    if not COSIM_LIBRARY.is_file():
        raise SystemExit(f"loop: {COSIM_LIBRARY} is missing; build it with 'make cosim'")

    timing_ns = os.environ.get("MOLTICK_TIMING_NS")
    if timing_ns:
        return timing_run(env, float(timing_ns) * 1e-9)

    started = time.process_time()
    band, accumulator, runs = find_codes(env)
    print(f"band = {band}")
    print(f"preset_code = {accumulator / 2 ** FRACTION_BITS:.4f}")

    fb_first = first_feedback_edge(env, band, accumulator)
    reference_start = fb_first - REFERENCE_LEAD - REFERENCE_RISE / 2
    stop = reference_start + CYCLES * REFERENCE_PERIOD + 0.5e-9
    probes = ["v(ref_pin)", "v(fb)", "v(code)", "i(vsupply)"]
    log = spice.run(closed_loop_deck(env, band, accumulator, reference_start, stop, "loop", probes),
                    env["folder"], "loop")
    _, data = spice.read_wrdata(env["folder"] / "loop.txt", len(probes))
    figures, cycles = summarize(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], env["vdd"])
    write_cycles(env["folder"] / "loop_cycles.csv", cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"loop_cpu_s = {spice.cpu_seconds(log):.1f}")
    print(f"bench_cpu_s = {time.process_time() - started + sum_child_cpu():.1f}")
    return 0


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
    """2 ns of the whole deck from preset codes, for the CPU budget."""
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
    print(f"timing_transistors = {count}")
    print(f"timing_stop_ns = {stop * 1e9:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
