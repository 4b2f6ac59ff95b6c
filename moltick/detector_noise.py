"""Timing noise of the detector and the feedback divider, from .noise at each edge's crossing."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from moltick import netlist, spice
from moltick.loop import environment, wrapped
from moltick.pfd_prop import DETECTOR_LOAD
from moltick.ring_noise import cpu_seconds, crossings, read_ascii_raw, source_densities

TARGET_HZ = 4e9
DIVIDE = 16
REFERENCE_PERIOD = 4e-9
SOURCE_OHMS = 200
DRIVER_OHMS = 1000
SOURCE_EDGE = 20e-12
CONTROL_EDGE = 15e-12
SUPPLY_RAMP = 20e-12
RELEASE = 0.2e-9                   # half-way between two tap edges, at every corner
STEP = 2e-12                       # against 0.5 ps, 2 ps moved the sum by 1.6% and 4 ps by 8%
ENABLE_LEAD = 0.5e-9               # the PFD leaves reset this long before the compared edges
AFTER = 0.25e-9                    # run on past the reference edge until the prop buffers have switched
FEEDBACK_EDGE = 17                 # ring edges from the start to the one that the counter makes fb's first rise
DIVIDER_DELAY = 75e-12             # ring edge to fb, 77 ps at tt
ALIGNED = 40e-12                   # ref placed within this of fb, or the run is repeated once
EDGE_START = 0.1                   # share of vdd from the start rail where an edge's window opens
OFFSET_HZ = 1e6
WHITE_HZ = 1e9
CAPACITANCE_HZ = 1e9

# The opened cells keep every internal net as a port, so that the .noise deck can hold it.
OPENED = {"xout": "outbuf", "xhalf": "div2", "xquarter": "div2", "xcount": "divcount", "xpfd": "pfd"}

# Edges that set the time of one comparison, in the order they occur, each with the net it
# starts from. Every net of the feedback path switches once a reference cycle on the edge that
# reaches fb, so each counts once. The prop units' buffers (up_inb, up_buf) stand for the
# proportional drivers, loaded as in the detector bench.
FEEDBACK_PATH = (("r1", True), ("xout_s1", False), ("tap", True), ("xhalf_o", False), ("half", True),
                 ("xcount_q0b", False), ("fb", True), ("xpfd_dn_b", False), ("dn", True),
                 ("dn_inb", False), ("dn_buf", True))
REFERENCE_PATH = (("ref_pin", True), ("xpfd_up_b", False), ("up", True), ("up_inb", False), ("up_buf", True))
FEEDBACK_ANCHOR = "fb"
REFERENCE_ANCHOR = "ref_pin"


class NoiseError(RuntimeError):
    """A record from which an edge's timing noise cannot be read."""


# Opened cells

def opened_cell(text, name):
    """A copy of one subcircuit named NAME_open, with its internal nets after its ports, the
    ports, its internal nets, and those of them that reach no gate (stack nodes)."""
    start, end = netlist.subcircuit(text, name)
    lines = netlist.logical_lines(text[start:end])
    header = lines[0].split()
    ports = header[2:]
    body, internal, gates = [], [], set()
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        if kind == "n":
            nodes = words[1:5]
            gates.add(words[2])
        elif kind in "cr":
            nodes = words[1:3]
        else:
            raise NoiseError(f"{name}: no rule to open element {words[0]}")
        for node in nodes:
            if node not in ports and node != "0" and node not in internal:
                internal.append(node)
        body.append(" ".join(words))
    if not body:
        raise NoiseError(f"{name} holds no elements")
    text = wrapped(f".subckt {name}_open " + " ".join(ports + internal)) + "\n".join(body) + f"\n.ends {name}_open\n"
    return text, ports, internal, [node for node in internal if node not in gates]


def chain_parts(env):
    """Cells file with the opened copies, the DUT's instance lines, its nets and its stack nets."""
    text = Path(env["netlist"]).read_text()
    opened, nets, free = {}, [], []
    for master in sorted(set(OPENED.values())):
        opened[master] = opened_cell(text, master)
    setting = (DIVIDE - 12) // 2
    wiring = {
        "xout": ["r1", "clk_out", "tap", "supply", "0"],
        "xhalf": ["tap", "div_rst_n", "half", "half_b", "supply", "0"],
        "xquarter": ["half", "div_rst_n", "clk_sd", "clk_sd_b", "supply", "0"],
        "xcount": ["half", "n0", "n1", "n2", "cnt_rst_n", "fb", "supply", "0"],
        "xpfd": ["ref_pin", "fb", "en", "up", "dn", "early", "supply", "0"],
    }
    lines = ""
    for instance, master in OPENED.items():
        _, ports, internal, stack = opened[master]
        if len(ports) != len(wiring[instance]):
            raise NoiseError(f"{master} has {len(ports)} ports, the chain wires {len(wiring[instance])}")
        inner = [f"{instance}_{node}" for node in internal]
        lines += wrapped(f"{instance} " + " ".join(wiring[instance] + inner) + f" {master}_open")
        nets += [net for net in wiring[instance] + inner if net not in nets and net not in ("0", "supply")]
        free += [f"{instance}_{node}" for node in stack]
    lines += "cload clk_out 0 20f\n"
    lines += "xsd_load clk_sd sd_load supply 0 flop_load\nxfb_load fb fb_load supply 0 flop_load\n"
    lines += DETECTOR_LOAD
    lines += """.subckt flop_load in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ about a flip-flop's clock input
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ as Nn
Cpin in vss 1f
Cw_out out vss {0.15f*wire_scale}
.ends flop_load
"""
    for net in ("sd_load", "fb_load", "up_inb", "up_buf", "dn_inb", "dn_buf"):
        if net not in nets:
            nets.append(net)
    path = Path(env["folder"]) / "detector_noise_cells.spice"
    path.write_text(text + "\n" + "".join(part[0] for part in opened.values()))
    codes = {f"n{index}": bool((setting >> index) & 1) for index in range(3)}
    return path, lines, nets, free, codes


# Transient

def transient_deck(env, cells, dut, nets, codes, reference_s, stop):
    vdd = env["vdd"]
    start = max(reference_s - ENABLE_LEAD - 0.2e-9, 0.0)
    deck = f"""moltick detector noise, edges

* Include
.include {env['header']}
.include {cells}

* Options
.option method=trap
{spice.SHUNTS}
* Supply
* The supply ramps from zero because the TSPC nodes have no operating point.
vsupply supply 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})

* Inputs
vring ring_src 0 sin({vdd / 2:.4f} {vdd / 2:.4f} {TARGET_HZ:.6e} 0 0 -90)
rring ring_src r1 {SOURCE_OHMS}
vrelease release 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + CONTROL_EDGE:.4e} {vdd})
rdiv_rst div_rst_n release {DRIVER_OHMS}
rcnt_rst cnt_rst_n release {DRIVER_OHMS}
"""
    for name, high in codes.items():
        deck += f"r_{name} {'supply' if high else '0'} {name} {DRIVER_OHMS}\n"
    enable = reference_s - ENABLE_LEAD
    deck += f"ven enable 0 pwl(0 0 {enable:.6e} 0 {enable + CONTROL_EDGE:.6e} {vdd})\nr_en enable en {DRIVER_OHMS}\n"
    rise = reference_s - SOURCE_EDGE / 2
    deck += (f"vref ref_src 0 pwl(0 0 {rise:.6e} 0 {rise + SOURCE_EDGE:.6e} {vdd})\n"
             f"r_ref ref_src ref_pin {SOURCE_OHMS}\n")
    deck += "\n* DUT\n" + dut
    probes = [f"v({net})" for net in nets]
    deck += f"""
* Control
.control
save {' '.join(probes)}
tran {STEP:.2e} {stop:.6e} {start:.6e} {STEP:.2e} uic
set wr_singlescale
set wr_vecnames
wrdata detector_noise_edges.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return deck


def first_reference():
    """Where the first fb rise is expected: on the ring's rising edge FEEDBACK_EDGE, a quarter
    period after each whole period of the source, plus the divider's delay."""
    return (FEEDBACK_EDGE + 0.25) / TARGET_HZ + DIVIDER_DELAY


def edge_record(env, cells, dut, nets, codes):
    """The transient record around one comparison with ref placed on fb, its columns by net, and
    the reference edge's time."""
    vdd = env["vdd"]
    reference = first_reference()
    for _ in range(2):
        stop = reference + AFTER
        deck = transient_deck(env, cells, dut, nets, codes, reference, stop)
        record = Path(env["folder"]) / "detector_noise_edges.txt"
        record.unlink(missing_ok=True)
        spice.run(deck, env["folder"], "detector_noise_edges")
        header, data = spice.read_wrdata(record, len(nets), stop=stop)
        columns = {name[2:-1] if name.startswith("v(") else name: index for index, name in enumerate(header)}
        feedback = crossings(data[:, 0], data[:, columns["fb"]], vdd / 2)
        feedback = feedback[feedback > reference - ENABLE_LEAD]
        if len(feedback) == 0:
            raise NoiseError("fb does not rise while the PFD is enabled")
        miss = feedback[0] - reference
        if abs(miss) <= ALIGNED:
            return data, columns, reference
        reference = feedback[0]
    raise NoiseError(f"fb rises {miss * 1e12:.1f} ps from ref even with ref placed on it")


def path_edges(time_axis, signals, path, anchor, after, vdd):
    """Crossing time of every net of a path on the compared edge.

    The anchor is the first crossing after 'after'. Each earlier net takes its last crossing
    before the net that follows it, and each later net its first crossing after the one before."""
    names = [name for name, _ in path]
    if anchor not in names:
        raise NoiseError(f"the anchor {anchor} is not on the path")
    found = {}

    def crossing(name, rising, before=None, later=None):
        edges = crossings(time_axis, signals[name], vdd / 2, rising)
        if later is not None:
            edges = edges[edges > later]
            return edges[0] if len(edges) else None
        edges = edges[edges < before]
        return edges[-1] if len(edges) else None

    position = names.index(anchor)
    found[anchor] = crossing(anchor, path[position][1], later=after)
    for index in range(position - 1, -1, -1):
        found[names[index]] = crossing(names[index], path[index][1], before=found[names[index + 1]])
        if found[names[index]] is None:
            break
    for index in range(position + 1, len(path)):
        if found[names[index - 1]] is None:
            break
        found[names[index]] = crossing(names[index], path[index][1], later=found[names[index - 1]])
    missing = [name for name in names if found.get(name) is None]
    if missing:
        raise NoiseError(f"no edge of {', '.join(missing)} on the compared edge")
    times = [found[name] for name in names]
    if np.any(np.diff(times) <= 0):
        raise NoiseError("the path's edges are out of order")
    return found


def edge_shape(time_axis, signal, crossing, rising, vdd):
    """Slope at the crossing (V/s, positive) and the edge's window: the time from leaving the start
    rail by EDGE_START of vdd to the crossing."""
    index = np.searchsorted(time_axis, crossing)
    if index < 2 or index + 2 > len(time_axis):
        raise NoiseError(f"the crossing at {crossing:.4e} s lies at the record's end")
    span = slice(index - 2, index + 2)
    slope = np.polyfit(time_axis[span] - crossing, signal[span], 2)[1]
    if (slope > 0) != rising or slope == 0:
        raise NoiseError(f"the edge at {crossing:.4e} s runs the wrong way")
    level = EDGE_START * vdd if rising else (1 - EDGE_START) * vdd
    starts = crossings(time_axis, signal, level, rising)
    starts = starts[starts < crossing]
    if len(starts) == 0:
        raise NoiseError(f"the edge at {crossing:.4e} s does not start from its rail inside the record")

    # a node that rested short of its rail would take an earlier edge's start
    opposite = crossings(time_axis, signal, vdd / 2, not rising)
    if np.any((opposite > starts[-1]) & (opposite < crossing)):
        raise NoiseError(f"the edge at {crossing:.4e} s did not start from its rail")
    return abs(slope), crossing - starts[-1]


# Noise at the crossings

def noise_deck(includes, vdd, dut, nets, free, points, outputs, tag="detector_noise"):
    """.noise of the current into each edge's output with every gate net held at its value at that
    edge's crossing, and the output's capacitance from an AC run. Nets that reach no gate (stack
    nodes) stay free, so the lower devices of a stack still reach the output."""
    held = [net for net in nets if net not in free]
    missing = [output for output in outputs if output not in held]
    if missing:
        raise NoiseError(f"the outputs {', '.join(missing)} are not held nets")
    deck = f"moltick detector noise, crossings\n\n* Include\n{includes}\n* Supply\nvsupply supply 0 {vdd}\n\n* Held nets\n"
    for net in held:
        deck += f"vf_{net} {net} 0 dc {points[0][net]:.6f} ac 0\n"
    for number, output in enumerate(outputs):
        deck += f"hsense{number} sense{number} 0 vf_{output} 1\n"
    deck += "vinput input 0 dc 0 ac 1\nrinput input 0 1k\n"
    deck += "\n* Guess\n" + "".join(f".nodeset v({net})={points[0][net]:.6f}\n" for net in free)
    deck += "\n* DUT\n" + dut
    deck += "\n* Control\n.option sparse rshunt=1e10\n.control\nset filetype=ascii\n"
    for number, (point, output) in enumerate(zip(points, outputs)):
        for net in held:
            if number == 0 or point[net] != points[number - 1][net]:
                deck += f"alter vf_{net} dc={point[net]:.6f}\n"
        deck += f"noise v(sense{number}) vinput lin 2 {OFFSET_HZ:.6e} {WHITE_HZ:.6e} 1\n"
        deck += f"setplot noise1\nwrite {tag}_{number}.raw\ndestroy all\n"

        # the other held nets are AC ground, so this is the node's whole capacitance
        deck += f"alter @vf_{output}[acmag]=1\nac lin 1 {CAPACITANCE_HZ:.6e} {CAPACITANCE_HZ:.6e}\n"
        deck += f"let capacitance{number} = -imag(i(vf_{output}))/(2*pi*{CAPACITANCE_HZ:.6e})\n"
        deck += f"print capacitance{number}\nalter @vf_{output}[acmag]=0\ndestroy all\n"
    deck += "rusage all\n.endc\n.end\n"
    return deck


def point_noise(folder, includes, vdd, dut, nets, free, points, outputs, tag="detector_noise"):
    """White density (A²/Hz), flicker density times frequency (A²), capacitance and largest
    device of each output at its point."""
    folder = Path(folder)
    for stale in folder.glob(f"{tag}_*.raw"):
        stale.unlink()
    log = spice.run(noise_deck(includes, vdd, dut, nets, free, points, outputs, tag), folder, f"{tag}_points")
    figures = spice.figures(log)
    found = []
    for number, output in enumerate(outputs):
        capacitance = figures.get(f"capacitance{number}")
        if capacitance is None:
            raise NoiseError(f"no capacitance for {output} in the noise run")
        white, flicker, largest = stage_densities(folder / f"{tag}_{number}.raw")
        found.append({"capacitance": capacitance, "white": white, "flicker": flicker, "largest": largest})
    return found


def stage_densities(path, frequencies=(OFFSET_HZ, WHITE_HZ)):
    """White density at WHITE_HZ and flicker density times frequency at OFFSET_HZ (A²) of the
    noise current into one held output."""
    vectors = read_ascii_raw(path)
    found = vectors.get("frequency", np.zeros(0))
    if found.shape != (2,) or not np.allclose(found, frequencies, rtol=1e-6):
        raise spice.SimulationError(f"{path} was not analysed at {frequencies}")
    at_offset, at_white = source_densities(vectors, 0), source_densities(vectors, 1)
    white = sum(total - flicker for total, flicker in at_white.values())
    flicker = sum(flicker for _, flicker in at_offset.values()) * frequencies[0]
    largest = max(at_white, key=lambda label: at_white[label][0] - at_white[label][1])
    return white, flicker, largest


# Conversion

def edge_variance(white, capacitance, slope, window):
    """Timing variance (s²) of one edge whose output integrates a white noise current of one-sided
    density white (A²/Hz) on capacitance over the window before its crossing, read through the
    slope there."""
    values = np.array([white, capacitance, slope, window], dtype=float)
    if not np.all(np.isfinite(values)) or white < 0 or np.any(values[1:] <= 0):
        raise NoiseError(f"edge noise needs a finite density and positive C, slope and window, not {values}")
    return white * window / 2 / capacitance ** 2 / slope ** 2


def comparison_noise(stages, reference_hz=1 / REFERENCE_PERIOD):
    """rms seconds a comparison from the edges of both paths, which add in variance, and the corner
    below which the flicker part of that timing noise rises over the white part.

    Each stage is a dict of white, flicker, capacitance, slope and window. Flicker is slow against
    an edge, so its charge grows with the window and not with its root: an edge moves by
    i t_w / (C slope), and a comparison's time error has the one-sided density
    flicker (t_w / (C slope))² / f against the white part's 2 σ² / f_ref."""
    if not stages:
        raise NoiseError("no edges to add")
    white = flicker = 0.0
    for stage in stages:
        white += edge_variance(stage["white"], stage["capacitance"], stage["slope"], stage["window"])
        flicker += stage["flicker"] * (stage["window"] / stage["capacitance"] / stage["slope"]) ** 2
    if white <= 0 or flicker < 0 or not math.isfinite(flicker):
        raise NoiseError("the white part must be positive and the flicker part finite and not negative")
    return math.sqrt(white), flicker / (2 * white / reference_hz)


# Model function

def model_detector_noise(env):
    """rms timing noise a comparison of the PFD and the feedback divider at 4.0 GHz and N = 16,
    its flicker corner, and each edge's figures.

    ngspice's devices are silent in transient, so this is an estimate from .noise at each edge's
    crossing and the edge's slope and window in a transient. Only the white part goes to the
    model."""
    vdd = env["vdd"]
    cells, dut, nets, free, codes = chain_parts(env)
    data, columns, reference = edge_record(env, cells, dut, nets, codes)
    time_axis = data[:, 0]
    signals = {name: data[:, index] for name, index in columns.items() if index > 0}
    enable = reference - ENABLE_LEAD
    paths = (("feedback", FEEDBACK_PATH, FEEDBACK_ANCHOR), ("reference", REFERENCE_PATH, REFERENCE_ANCHOR))
    stages, points, outputs = [], [], []
    for side, path, anchor in paths:
        found = path_edges(time_axis, signals, path, anchor, enable, vdd)
        for name, rising in path[1:]:
            slope, window = edge_shape(time_axis, signals[name], found[name], rising, vdd)
            stages.append({"side": side, "net": name, "slope": slope, "window": window})
            points.append({net: float(np.interp(found[name], time_axis, signals[net])) for net in nets})
            outputs.append(name)

    includes = f".include {env['header']}\n.include {cells}\n"
    found = point_noise(env["folder"], includes, vdd, dut, nets, free, points, outputs)
    for stage, noise in zip(stages, found):
        stage.update(noise)
        stage["rms"] = math.sqrt(edge_variance(stage["white"], stage["capacitance"], stage["slope"], stage["window"]))
    rms, corner = comparison_noise(stages)
    return {"detector_noise_s": rms, "flicker_corner_hz": corner, "stages": stages}


def main():
    argparse.ArgumentParser(prog="python3 -m moltick.detector_noise").parse_args()
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    result = model_detector_noise(env)
    for stage in result["stages"]:
        print(f"{stage['side']} {stage['net']}: {stage['rms'] * 1e15:.1f} fs, C {stage['capacitance'] * 1e15:.2f} fF, "
              f"slope {stage['slope'] / 1e9:.1f} mV/ps, window {stage['window'] * 1e12:.1f} ps, "
              f"largest {stage['largest']}", file=sys.stderr)
    print(f"detector_jitter_fs = {result['detector_noise_s'] * 1e15:.2f}")
    print(f"detector_flicker_corner_khz = {result['flicker_corner_hz'] / 1e3:.4g}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
