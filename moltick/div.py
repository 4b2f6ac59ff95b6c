"""Divider bench: the top level's buffer, div2 stages and counter over the ring's whole span."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from moltick import netlist, spice
from moltick.loop import environment, wrapped

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice/moltick.sp"

DIVIDES = (12, 20)
QUARTER = 4                        # clk_sd is the ring over 4
FINE_UNITS = 128
DRIVER_OHMS = 1000                 # register bits through the driving cell
SOURCE_OHMS = 200
EDGE = 15e-12
MARGIN = 1.05                      # beyond the ring's extremes, at both ends

# ring extremes: band 15 with every fine unit, then band 0 with none, then UP held high
EXTREMES_STEP = 2.5e-12            # reads the ring about 0.2% slower than 2 ps at its highest frequency
CODES_CHANGE = 3.0e-9              # the header bias takes about 2.5 ns to settle after the kick
UP_RISE = 3.8e-9
EXTREMES_STOP = 4.6e-9
SETTLE = 0.4e-9                    # after a change, before the ring is measured

# chirp
POINTS_PER_CYCLE = 16              # at the highest frequency, where a count has tens of ps to spare
SUPPLY_RAMP = 20e-12
COUNTER_RELEASE = 0.3e-9
LOW_CYCLES = 3                     # at the lowest frequency, so the first fb edge comes before the sweep
SWEEP_CYCLES = 32
TOP_CYCLES = 42                    # two whole periods of N = 20 at the highest frequency
HELD = 1.5e-9                      # counters in reset at the highest frequency
HELD_SETTLE = 0.2e-9               # fb falls within this after the reset

# counting
LONGEST_DELAY = 0.5e-9             # ring node to a divided edge, several times the real delay
DELAYS = np.arange(0, LONGEST_DELAY, 0.5e-12)


class CountError(Exception):
    """Raised for edge records that cannot be counted, so that a broken run never reads as clean."""


# Edges and counts

def rising_edges(time_axis, voltage, threshold):
    """Times at which voltage rises through threshold, interpolated linearly between samples."""
    time_axis = np.asarray(time_axis, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != voltage.shape or time_axis.size < 2:
        raise CountError("time and voltage must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(voltage))):
        raise CountError("record holds NaN or infinite samples")
    if np.any(np.diff(time_axis) < 0):
        raise CountError("time runs backwards")
    index = np.flatnonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def checked_edges(edges, name, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise CountError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise CountError(f"{name}: edge times hold NaN")
    if np.any(np.diff(edges) <= 0):
        raise CountError(f"{name}: edge times do not increase")
    return edges


def divided_periods(input_edges, divided_edges):
    """Input cycles in each divided period, for the divided edges that the input record spans.

    Each divided edge is moved back by the divider's delay and given a fractional input-cycle count
    between the input edges either side. While the input sweeps, a delay left in would shift each
    count by the delay times the frequency change over the period, several tenths of a cycle at
    N = 20. We take the delay that brings the counts closest to whole cycles. A miscount cannot
    hide in that fit because it moves a count by whole cycles."""
    input_edges = checked_edges(input_edges, "input", 2)
    divided_edges = checked_edges(divided_edges, "divided", 2)
    inside = divided_edges[(divided_edges - LONGEST_DELAY >= input_edges[0])
                           & (divided_edges <= input_edges[-1])]
    if inside.size < 2:
        raise CountError(f"{inside.size} divided edges inside the input record, at least 2 needed")
    numbers = np.arange(input_edges.size, dtype=float)
    best, best_error = None, math.inf
    for delay in DELAYS:
        periods = np.diff(np.interp(inside - delay, input_edges, numbers))
        error = np.max(np.abs(periods - np.round(periods)))
        if error < best_error:
            best, best_error = periods, error
    return best


def miscounts(periods, ratio):
    """Divided periods that are not the ratio, to the nearest input cycle."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size == 0 or not np.all(np.isfinite(periods)):
        raise CountError("no divided periods to judge")
    if ratio < 2:
        raise CountError(f"division ratio {ratio} is below 2")
    return int(np.count_nonzero(np.abs(periods - ratio) > 0.5))


def covered_span(input_edges, start, stop):
    """Lowest and highest input frequency of the cycles that end between start and stop."""
    input_edges = checked_edges(input_edges, "input", 2)
    ends = np.flatnonzero((input_edges >= start) & (input_edges <= stop))
    ends = ends[ends > 0]
    if ends.size == 0:
        raise CountError("no input cycle ends in the counted span")
    frequencies = 1 / (input_edges[ends] - input_edges[ends - 1])
    return frequencies.min(), frequencies.max()


# The top level's own wiring

def top_level(path=TOP):
    """Ports of the moltick subcircuit and its instances as {name: (nets, master)}."""
    lines = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == "moltick":
            ports, inside = words[2:], True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            instances[words[0]] = (words[1:-1], words[-1])
    if ports is None or not instances:
        raise spice.SimulationError(f"{path}: no moltick subcircuit with instances")
    return ports, instances


def part_of_top(name, wanted, inner, path=TOP):
    """A subcircuit of the named top-level instances, wired as in the top level.

    Its ports are the inner nets that the bench drives or probes (a ring node), then the nets that
    the instances share with the top level's ports. An inner net that the rest of the top level
    also uses must be among the inner ones, so that no cut net is left floating unnoticed."""
    top_ports, instances = top_level(path)
    missing = [instance for instance in wanted if instance not in instances]
    if missing:
        raise spice.SimulationError(f"{path}: no instance {', '.join(missing)}")
    used = []
    for instance in wanted:
        for net in instances[instance][0]:
            if net not in used:
                used.append(net)
    elsewhere = {net for other, (nets, _) in instances.items() if other not in wanted for net in nets}
    cut = [net for net in used if net in elsewhere and net not in top_ports and net not in inner]
    if cut:
        raise spice.SimulationError(f"{name}: the part cuts {', '.join(cut)} from the rest of the top level")
    ports = list(inner) + [net for net in top_ports if net in used and net not in inner]
    text = wrapped(f".subckt {name} " + " ".join(ports))
    for instance in wanted:
        nets, master = instances[instance]
        text += wrapped(f"{instance} " + " ".join(nets) + f" {master}")
    return text + f".ends {name}\n", ports


def connect(ports, drives, name):
    """Bench lines for every port of a part, so that no port is left floating by mistake."""
    unknown = [port for port in ports if port not in drives]
    if unknown:
        raise spice.SimulationError(f"{name}: the bench does not drive {', '.join(unknown[:8])}")
    return "".join(drives[port] for port in ports)


def instance(name, ports, master, suffix=""):
    supplies = {"vdda": "supply", "vss": "0"}
    nets = [supplies.get(port, port + suffix) for port in ports]
    return wrapped(f"{name} " + " ".join(nets) + f" {master}")


def fresh_record(folder, name):
    """Remove an old record first, so that a run that writes none can never be read as this one."""
    path = Path(folder) / name
    path.unlink(missing_ok=True)
    return path


def read_record(path, columns, stop):
    _, data = spice.read_wrdata(path, columns)
    if data[-1, 0] < stop - 1e-12:
        raise spice.SimulationError(f"{path} stops at {data[-1, 0]:.4e} s, before {stop:.4e} s")
    return data


# Ring extremes at this corner

def extremes_deck(env):
    part, ports = part_of_top("ring_part", ["xpfd", "xiref", "xdco", "xout", "xhalf"], ["r1", "half"])
    # every fine line follows the one code source, so the bank merges to a unit a ring node
    cells, _ = netlist.reduced_cells(env, ["codes"] * FINE_UNITS, "extremes")
    vdd = env["vdd"]
    drives = {
        "r1": "",
        "half": "",
        "vdda": "",
        "vss": "",
        "early": "",
        "clk_out": "cload clk_out 0 20f\n",
        "ref": (f"vref ref_src 0 pwl(0 0 {UP_RISE:.4e} 0 {UP_RISE + EDGE:.4e} {vdd})\n"
                f"rref ref_src ref {SOURCE_OHMS}\n"),
        "fb": f"rfb 0 fb {DRIVER_OHMS}\n",
        "en": f"ren supply en {DRIVER_OHMS}\n",
        "iref_en": f"riref_en supply iref_en {DRIVER_OHMS}\n",
        "hdr_off": f"rhdr_off 0 hdr_off {DRIVER_OHMS}\n",
        "hdr_hold": f"rhdr_hold 0 hdr_hold {DRIVER_OHMS}\n",
        "div_rst_n": f"rdiv_rst_n supply div_rst_n {DRIVER_OHMS}\n",
    }
    for index in range(3):
        drives[f"w{index}"] = f"rw{index} supply w{index} {DRIVER_OHMS}\n"
    for index in range(4):
        drives[f"band{index}"] = f"rband{index} codes band{index} {DRIVER_OHMS}\n"
    for index in range(FINE_UNITS):
        drives[f"fine{index}"] = f"rfine{index} codes fine{index} {DRIVER_OHMS}\n"

    return f"""moltick divider bench, ring extremes

* Include
.include {env['header']}
.include {cells}
.include {ROOT / 'spice/dco.sp'}

* Options
.option method=trap

* Force
vsupply supply 0 {vdd}
* Every code line starts high and falls together. fb stands for the counter held in reset, so
* UP rises with the reference and stays high at the largest weight.
vcodes codes 0 pwl(0 {vdd} {CODES_CHANGE:.4e} {vdd} {CODES_CHANGE + EDGE:.4e} 0)
{connect(ports, drives, "ring extremes")}
* DUT
{part}{instance("xring", ports, "ring_part")}
* Probe
.ic v(r1)=0 v(xring.r2)={vdd} v(xring.r3)=0
{spice.bias_lines(spice.bias_seed(env), 'xring.', uic=True)}.control
save v(r1) v(xring.up)
tran {EXTREMES_STEP:.3e} {EXTREMES_STOP:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata extremes.txt v(r1) v(xring.up)
rusage all
.endc
.end
"""


def ring_window(time_axis, ring, start, stop):
    """Frequency from the last whole period in a window, and the swing there."""
    window = (time_axis >= start) & (time_axis <= stop)
    low, high = ring[window].min(), ring[window].max()
    edges = rising_edges(time_axis[window], ring[window], (low + high) / 2)
    if edges.size < 2:
        raise CountError(f"the ring gave {edges.size} edges between {start:.3e} and {stop:.3e} s")
    return 1 / (edges[-1] - edges[-2]), low, high


def ring_extremes(env):
    record = fresh_record(env["folder"], "extremes.txt")
    spice.run(extremes_deck(env), env["folder"], "extremes")
    data = read_record(record, 2, EXTREMES_STOP)
    time_axis, ring, up = data[:, 0], data[:, 1], data[:, 2]

    before = (time_axis > SETTLE) & (time_axis < UP_RISE)
    after = time_axis > UP_RISE + SETTLE
    if up[before].max() > env["vdd"] / 2 or up[after].min() < env["vdd"] / 2:
        raise spice.SimulationError("UP did not stay low before the reference edge and high after it")

    lowest, low_a, high_a = ring_window(time_axis, ring, SETTLE, CODES_CHANGE)
    highest, low_b, high_b = ring_window(time_axis, ring, CODES_CHANGE + SETTLE, UP_RISE)
    shifted, low_c, high_c = ring_window(time_axis, ring, UP_RISE + SETTLE, EXTREMES_STOP)
    if not lowest < highest < shifted:
        raise spice.SimulationError(
            f"ring at {lowest:.4g}, {highest:.4g} and {shifted:.4g} Hz is not in order")
    swing = (np.mean([low_a, low_b, low_c]), np.mean([high_a, high_b, high_c]))
    return lowest, highest, shifted, swing


# Chirp through the dividers

def schedule(start_hz, stop_hz):
    """Times of the chirp run, in seconds."""
    times = {"release": COUNTER_RELEASE}
    times["sweep"] = COUNTER_RELEASE + LOW_CYCLES / start_hz
    times["length"] = SWEEP_CYCLES * math.log(stop_hz / start_hz) / (stop_hz - start_hz)
    times["held"] = times["sweep"] + times["length"] + TOP_CYCLES / stop_hz
    times["stop"] = times["held"] + HELD
    return times


def chirp_source(start_hz, stop_hz, low, high):
    """A ring-like sine, flat, then swept exponentially in frequency, then flat again.

    The exponential sweep moves the frequency by the same share in every divided period, so the
    divider's delay shifts each count by the same small fraction of a cycle."""
    times = schedule(start_hz, stop_hz)
    rate = math.log(stop_hz / start_hz) / times["length"]
    swept = f"min(max(time-{times['sweep']:.6e},0),{times['length']:.6e})"
    beyond = f"max(time-{times['sweep'] + times['length']:.6e},0)"
    cycles = (f"({start_hz:.6e}*time+{start_hz / rate:.6e}*(exp({rate:.6e}*{swept})-1-{rate:.6e}*{swept})"
              f"+{stop_hz - start_hz:.6e}*{beyond})")
    return wrapped(f"bchirp chirp 0 v={low:.4f}+{(high - low) / 2:.4f}*(1-cos(2*pi*{cycles}))")


def chirp_cycles(time_axis, start_hz, stop_hz):
    """Input cycles that the chirp source has made by each time."""
    times = schedule(start_hz, stop_hz)
    rate = math.log(stop_hz / start_hz) / times["length"]
    time_axis = np.asarray(time_axis, dtype=float)
    swept = np.clip(time_axis - times["sweep"], 0, times["length"])
    beyond = np.maximum(time_axis - times["sweep"] - times["length"], 0)
    return (start_hz * time_axis + start_hz / rate * (np.exp(rate * swept) - 1 - rate * swept)
            + (stop_hz - start_hz) * beyond)


def chirp_step(stop_hz):
    return 1 / (POINTS_PER_CYCLE * stop_hz)


def chirp_deck(env, start_hz, stop_hz, swing):
    part, ports = part_of_top("chain", ["xout", "xhalf", "xquarter", "xcount"], ["r1"])
    vdd = env["vdd"]
    times = schedule(start_hz, stop_hz)
    release, held = times["release"], times["held"]
    reset = (f"vreset reset_src 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {vdd} "
             f"{held:.4e} {vdd} {held + EDGE:.4e} 0)\n")
    deck = f"""moltick divider bench, chirp from {start_hz / 1e9:.3f} to {stop_hz / 1e9:.3f} GHz

* Include
.include {env['header']}
.include {env['netlist']}

* Options
.option method=trap

* Force
* Supplies ramp up from zero because the operating point with every TSPC node held only by
* leakage does not converge at -40 C.
vsupply supply 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})
{chirp_source(start_hz, stop_hz, *swing)}* Both counters leave reset early and return to it at the highest frequency.
{reset}"""
    probes = []
    for divide in DIVIDES:
        setting = (divide - 12) // 2
        suffix = f"_{divide}"
        drives = {
            "r1": f"rsource{suffix} chirp r1{suffix} {SOURCE_OHMS}\n",
            "vdda": "",
            "vss": "",
            "clk_out": f"cload{suffix} clk_out{suffix} 0 20f\n",
            "cnt_rst_n": f"rreset{suffix} reset_src cnt_rst_n{suffix} {DRIVER_OHMS}\n",
            "div_rst_n": f"rdiv_rst_n{suffix} supply div_rst_n{suffix} {DRIVER_OHMS}\n",
            "fb": f"xfb_load{suffix} fb{suffix} fb_load{suffix} supply 0 load\n",
            "clk_sd": f"xsd_load{suffix} clk_sd{suffix} sd_load{suffix} supply 0 load\n",
        }
        for index in range(3):
            level = "supply" if (setting >> index) & 1 else "0"
            drives[f"n{index}"] = f"rn{index}{suffix} {level} n{index}{suffix} {DRIVER_OHMS}\n"
        deck += f"* N = {divide}\n" + connect(ports, drives, f"chain N = {divide}")
        deck += instance(f"xchain{suffix}", ports, "chain", suffix)
        probes += [f"v(r1{suffix})", f"v(fb{suffix})", f"v(clk_sd{suffix})"]
    deck += f"""
* DUT
{part}
* Loads
.subckt load in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ about a PFD or flip-flop clock input
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ as Nn
Cpin in vss 1f
Cw_out out vss {{0.15f*wire_scale}}
.ends load

* Probe
.control
save {' '.join(probes)}
tran {chirp_step(stop_hz):.3e} {times['stop']:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata chirp.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return deck


def judge_chirp(data, vdd, times, swing):
    """Counts, covered span and the held check of one chirp record, both divide settings."""
    time_axis = data[:, 0]
    threshold = (swing[0] + swing[1]) / 2
    result = {"miscounts": 0, "periods": 0, "fmin": 0.0, "fmax": math.inf,
              "sd_while_held": math.inf, "fb_while_held": 0.0}
    held_window = time_axis > times["held"] + HELD_SETTLE
    for column, divide in enumerate(DIVIDES):
        ring, feedback, quarter = (data[:, 1 + 3 * column + offset] for offset in range(3))
        inputs = rising_edges(time_axis, ring, threshold)
        fb_edges = rising_edges(time_axis, feedback, vdd / 2)
        sd_edges = rising_edges(time_axis, quarter, vdd / 2)

        counted = fb_edges[(fb_edges > times["release"]) & (fb_edges < times["held"])]
        fb_periods = divided_periods(inputs, counted)
        sd_periods = divided_periods(inputs, sd_edges[sd_edges > times["release"]])
        result["miscounts"] += miscounts(fb_periods, divide) + miscounts(sd_periods, QUARTER)
        result["periods"] += fb_periods.size + sd_periods.size

        low, high = covered_span(inputs, counted[0], counted[-1])
        result["fmin"] = max(result["fmin"], low)
        result["fmax"] = min(result["fmax"], high)

        seen = np.count_nonzero(sd_edges > times["held"] + HELD_SETTLE) - 1
        result["sd_while_held"] = min(result["sd_while_held"], max(seen, 0))
        result["fb_while_held"] = max(result["fb_while_held"], feedback[held_window].max())
    return result


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    lowest, highest, shifted, swing = ring_extremes(env)
    start_hz, stop_hz = lowest / MARGIN, shifted * MARGIN
    print(f"ring_fmin_ghz = {lowest / 1e9:.4f}")
    print(f"ring_fmax_ghz = {highest / 1e9:.4f}")
    print(f"ring_fmax_up_ghz = {shifted / 1e9:.4f}")

    times = schedule(start_hz, stop_hz)
    record = fresh_record(env["folder"], "chirp.txt")
    spice.run(chirp_deck(env, start_hz, stop_hz, swing), env["folder"], "chirp")
    data = read_record(record, 3 * len(DIVIDES), times["stop"])
    result = judge_chirp(data, env["vdd"], times, swing)

    print(f"miscounts = {result['miscounts']}")
    print(f"counted_periods = {result['periods']}")
    print(f"fmin_ghz = {result['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {result['fmax'] / 1e9:.4f}")
    print(f"sd_while_held = {result['sd_while_held']}")
    print(f"fb_while_held_v = {result['fb_while_held']:.4f}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"bench_cpu_s = {cpu:.1f}")

    failures = []
    if result["fmin"] > lowest or result["fmax"] < shifted * MARGIN * 0.999:
        failures.append("the counted span does not reach the ring's extremes")
    if result["sd_while_held"] < 1:
        failures.append("clk_sd stopped while the counter was held")
    if result["fb_while_held"] > env["vdd"] / 2:
        failures.append("fb rose while the counter was held")
    for failure in failures:
        print(f"div: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
