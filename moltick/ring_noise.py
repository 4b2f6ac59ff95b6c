"""Ring phase noise from .noise and the impulse sensitivity function, and the ring's restart from standby."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from moltick import netlist, spice
from moltick.loop import environment, wrapped

ROOT = Path.cwd()
FINE_UNITS = 128
DRIVER_OHMS = 1000
EDGE = 15e-12
WEIGHT = 4

# cycle and kick runs
STEP = 5e-12                       # 50 points a cycle; 2.5 ps moved the ISF rms by 1% and L(1 MHz) by 0.13 dB
PERIOD_STEP = 5e-12
PERIOD_STOP = 3e-9
SETTLE = 2.5e-9                    # the fit takes up the rest of the header bias's settling
CLEAN_PERIODS = 2
KICK_PAIRS = 12
KICK_SWEEP = 1.1                   # periods of phase covered by all the kicks
KICK_SHARE = 0.02                  # kick charge against q_max
KICK_EDGE = 1e-12
KICK_TOP = 1e-12
GUARD = 0.4                        # periods after a kick before its edges join the fit
DRIFT_ORDER = 5                    # highest power of the drift polynomial

# bias points
BIAS_POINTS = 12                   # 16 and 32 points moved L(1 MHz) by 0.05 and 0.12 dB at tt
OFFSET_HZ = 1e6
GRID = 128
ISF_HARMONICS = 4
STAGES = 3
STAGE_DEVICES = {"np1", "np2", "np3", "nn1", "nn2", "nn3"}

# restart
RESTART_STEP = 5e-12               # about 50 points a cycle, enough for the period
STANDBY_TIME = 1.5e-9              # the iref settles within 1 ns with the ring off
RESTART_STOP = 8.5e-9
RESTART_TOLERANCE = 1e-3


# Decks

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def static_input(name, high):
    return f"r_{name} {'vctl' if high else '0'} {name} {DRIVER_OHMS}\n"


def dco_deck(env, band, fine, title, dividers=True, standby_until=None, merged=True):
    """The DCO at rest with its codes held, the iref biasing the header and the buffer loading r1.

    The DCO has its own supply so that its charge per cycle can be read. The fine code is rounded
    to whole units, because the sigma-delta's dither is left out here. The two divide-by-2 stages
    load the buffer's tap, and the counter is left out because it sits two stages behind the ring
    and would cost a quarter of the run time."""
    units = int(round(fine))
    if not 0 <= band <= 15 or not 0 <= units <= FINE_UNITS:
        raise ValueError(f"band {band}, fine {fine} is outside the banks")
    vdd = env["vdd"]
    if merged:
        cells, _ = netlist.reduced_cells(env, netlist.static_keys(units), f"ring_b{band}_f{units}")
    else:
        cells = env["netlist"]
    deck = f"""{title}

* Include
.include {env['header']}
.include {cells}
.include {ROOT / 'spice/dco.sp'}

* Supplies
vsupply supply 0 {vdd}
vdco dco_supply 0 {vdd}
vcontrol vctl 0 {vdd}

* Controls
"""
    for index in range(FINE_UNITS):
        deck += static_input(f"fine{index}", index < units)
    for index, value in enumerate(bits(band, 4)):
        deck += static_input(f"band{index}", value)
    for index, value in enumerate(bits(WEIGHT, 3)):
        deck += static_input(f"w{index}", value)
    deck += static_input("up", False) + static_input("dn", False) + static_input("iref_en", True)
    deck += static_input("hdr_hold", False)
    if standby_until is None:
        deck += static_input("hdr_off", False)
    else:
        deck += (f"v_hdr_off hdr_off_src 0 pwl(0 {vdd} {standby_until:.6e} {vdd} "
                 f"{standby_until + EDGE:.6e} 0)\n")
        deck += f"r_hdr_off hdr_off_src hdr_off {DRIVER_OHMS}\n"

    deck += "\n* DUT\nxiref iref_en hdr_bias hdr_ref supply 0 iref\n"
    deck += wrapped(" ".join(["xdco", "r1", "r2", "r3", "up", "dn", "w0", "w1", "w2"]
                    + [f"fine{index}" for index in range(FINE_UNITS)]
                    + ["band0", "band1", "band2", "band3", "hdr_bias", "hdr_ref", "hdr_off", "hdr_hold", "dco_supply",
                       "0", "dco"]))
    deck += "xout r1 clk_out tap supply 0 outbuf\ncload clk_out 0 20f\n"
    if dividers:
        deck += "xhalf tap supply half half_b supply 0 div2\n"
        deck += "xquarter half supply clk_sd clk_sd_b supply 0 div2\n"
    return deck


def transient_control(env, step, stop, tag, probes, kick=True):
    """Control part of a transient from uic, with the bias settled. Without the kick every ring
    node starts low."""
    text = f".ic v(r1)=0 v(r2)={env['vdd']} v(r3)=0\n" if kick else ""
    text += spice.bias_lines(spice.bias_seed(env), uic=True)
    text += f"""
* Control
.option method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {' '.join(probes)}
rusage all
.endc
.end
"""
    return text


def run_transient(env, deck, tag, probes, stop):
    spice.run(deck, env["folder"], tag)
    _, data = spice.read_wrdata(env["folder"] / f"{tag}.txt", len(probes))
    if data[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{tag} stops at {data[-1, 0] * 1e9:.3f} ns of {stop * 1e9:.3f}")
    return data


# Edges and cycle

def crossings(time_axis, signal, level, rising=True):
    """Crossing times of a level, each placed by the cubic through the four nearest samples."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[(index >= 1) & (index + 2 < len(signal))]
    found = []
    for i in index:
        span = time_axis[i - 1:i + 3]
        offset = span - span[1]
        coefficients = np.polyfit(offset, signal[i - 1:i + 3] - level, 3)
        root = (level - signal[i]) / (signal[i + 1] - signal[i]) * offset[2]
        for _ in range(6):
            slope = np.polyval(np.polyder(coefficients), root)
            if slope == 0:
                break
            root -= np.polyval(coefficients, root) / slope
        if not 0 <= root <= offset[2]:
            root = (level - signal[i]) / (signal[i + 1] - signal[i]) * offset[2]
        found.append(span[1] + root)
    return np.array(found)


def ring_period(time_axis, node, level, after):
    edges = crossings(time_axis, node, level)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise spice.SimulationError(f"the ring gave {len(edges)} edges after {after * 1e9:.2f} ns")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def bias_points(time_axis, nodes, reference_edge, period, count=BIAS_POINTS):
    """Node voltages at count equal steps of one period from a rising edge of r1."""
    instants = reference_edge + period * np.arange(count) / count
    if instants[-1] > time_axis[-1]:
        raise spice.SimulationError("the record ends inside the bias cycle")
    return np.array([[np.interp(instant, time_axis, node) for node in nodes] for instant in instants])


# Kicks

def kick_plan(first, period, pairs=KICK_PAIRS, sweep=KICK_SWEEP):
    """Start times and signs of pairs of opposite kicks, one period apart within a pair.

    Each pair lands sweep/pairs of a period later in the cycle than the one before. Opposite
    kicks cancel what a single sign cannot tell from a change of period (the ISF's mean times
    the net charge), and the even-order part of a kick's effect."""
    starts = first + np.arange(pairs) * (2 + sweep / pairs) * period
    times = np.ravel(np.column_stack([starts, starts + period]))
    signs = np.tile([1.0, -1.0], pairs)
    return times, signs


def kick_source(times, signs, amplitude):
    points = ["0", "0"]
    for start, sign in zip(times, signs):
        level = f"{sign * amplitude:.6e}"
        points += [f"{start:.6e}", "0", f"{start + KICK_EDGE:.6e}", level,
                   f"{start + KICK_EDGE + KICK_TOP:.6e}", level, f"{start + 2 * KICK_EDGE + KICK_TOP:.6e}", "0"]
    return wrapped(" ".join(["ikick", "0", "r1", "pwl("] + points + [")"]))


def kick_shifts(edge_sets, kicks, period_guess, guard=GUARD, drift_order=DRIFT_ORDER):
    """Edge-time shift after each kick, from one least-squares fit of every edge of the run.

    Each edge set (one node, one direction) gets its own offset, all share the period, a slow
    drift and one step per kick. Edges within guard periods after a kick are left out, because
    the ring's amplitude is still settling there. Returns the period, the shifts in seconds
    (positive means later edges), each kick's phase as a fraction of a period after the rising
    edge of the first set, and the rms residual of the fit."""
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 3 or not np.all(np.diff(kicks) > 0):
        raise ValueError("need three or more kicks in time order")
    sets = len(edge_sets)
    drift = drift_order - 1
    columns = sets + 1 + drift + len(kicks)
    start, span = kicks[0] - period_guess, kicks[-1] - kicks[0] + 2 * period_guess
    rows, targets = [], []
    for number, edges in enumerate(edge_sets):
        edges = np.asarray(edges, dtype=float)
        if len(edges) < 4 or not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
            raise ValueError(f"edge set {number} is short, unordered or not finite")
        steps = np.round(np.diff(edges) / period_guess)
        if np.any(steps != 1):
            raise ValueError(f"edge set {number} skips or repeats a cycle")
        cycles = np.arange(len(edges))
        for edge, cycle in zip(edges, cycles):
            since = edge - kicks
            if np.any((since > -2 * KICK_EDGE) & (since < guard * period_guess)):
                continue
            position = 2 * (edge - start) / span - 1
            row = np.zeros(columns)
            row[number] = 1
            row[sets] = cycle
            row[sets + 1:sets + 1 + drift] = position ** np.arange(2, drift_order + 1)
            row[sets + 1 + drift:] = since > 0
            rows.append(row)
            targets.append((edge - start) / period_guess)
    if len(rows) < 2 * columns:
        raise ValueError("too few edges between the kicks")
    matrix, targets = np.array(rows), np.array(targets)
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < columns:
        raise ValueError("the kick fit is singular; a kick has no edges after it")
    period = solution[sets] * period_guess
    shifts = solution[sets + 1 + drift:] * period_guess
    residual = float(np.sqrt(np.mean((targets - matrix @ solution) ** 2)) * period_guess)

    # phase of each kick's middle against the rising edge of the first set before it
    first = np.asarray(edge_sets[0], dtype=float)
    phases = []
    for kick in kicks:
        before = first[first < kick]
        if len(before) == 0:
            raise ValueError("a kick comes before the first reference edge")
        phases.append(((kick + KICK_EDGE + KICK_TOP / 2 - before[-1]) / period) % 1.0)
    return period, shifts, np.array(phases), residual


def sensitivity_from_pairs(shifts, phases, signs, period, charge):
    """Phase gained per coulomb (Γ/q_max) at each pair's phase; earlier edges are a phase gain."""
    shifts, phases, signs = (np.asarray(array, dtype=float) for array in (shifts, phases, signs))
    if charge <= 0 or period <= 0:
        raise ValueError("kick charge and period must be positive")
    if len(shifts) % 2 or shifts.shape != signs.shape or np.any(signs[0::2] != -signs[1::2]):
        raise ValueError("kicks must come in pairs of opposite sign")
    signed = signs * shifts
    values = -2 * math.pi * (signed[0::2] + signed[1::2]) / 2 / period / charge
    offset = (phases[1::2] - phases[0::2] + 0.5) % 1.0 - 0.5
    if np.any(np.abs(offset) > 0.05):
        raise ValueError("the two kicks of a pair land at different phases")
    return (phases[0::2] + offset / 2) % 1.0, values


def periodic_interpolation(phases, values, grid):
    """Linear interpolation around one period; refuses gaps over a fifth of a period."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape[-1:] or len(phases) < 4:
        raise ValueError("phases and values do not match")
    if not np.all(np.isfinite(values)) or np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1) and values be finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[..., order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    if gaps.max() > 0.2:
        raise ValueError(f"a gap of {gaps.max():.2f} of a period in the phases")
    wrapped_phases = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    wrapped_values = np.concatenate([values[..., -1:], values, values[..., :1]], axis=-1)
    if values.ndim == 1:
        return np.interp(grid, wrapped_phases, wrapped_values)
    return np.array([np.interp(grid, wrapped_phases, row) for row in wrapped_values])


def fourier_fit(phases, values, grid, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series through values at phases of one period, on the grid.

    The kicks sample the ISF at a dozen phases, where linear interpolation would lose 0.2 dB
    of a sinusoid's power."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 2 * harmonics + 3:
        raise ValueError(f"{len(phases)} phases are too few for {harmonics} harmonics")
    if not np.all(np.isfinite(values)) or np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1) and values be finite")
    ordered = np.sort(phases)
    if np.diff(np.concatenate([ordered, ordered[:1] + 1])).max() > 0.2:
        raise ValueError("a gap of over a fifth of a period in the phases")

    def basis(points):
        orders = np.arange(1, harmonics + 1)
        angles = 2 * math.pi * np.outer(points, orders)
        return np.column_stack([np.ones_like(points), np.cos(angles), np.sin(angles)])

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return basis(np.asarray(grid, dtype=float)) @ coefficients


# Conversion

def phase_noise(sensitivity, white_low, white_high, flicker, shared, stages=STAGES):
    """Phase-noise coefficients of the ring from one node's sensitivity and noise sources.

    sensitivity is dφ/dq (rad/C) on an even grid over one period. Each row of white_low,
    white_high and flicker is one source's noise current into that node along the same grid:
    the white density near the offset and near the carrier (A²/Hz) and the flicker density
    times frequency (A²). The mean of the sensitivity picks up noise near DC and the rest of
    it noise near the carrier's harmonics. A local source acts on one node, so the stages add
    in power. A shared source (the bias and the header) drives every node together, so its
    near-DC part adds in amplitude over the stages. Returns W and F with
    S_φ(f) = W/(2πf)² + F/(f·(2πf)²), which for one white source is the 1/f² expression of
    Hajimiri, Limotyakis and Lee, "Jitter and Phase Noise in Ring Oscillators"."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    arrays = [np.atleast_2d(np.asarray(array, dtype=float)) for array in (white_low, white_high, flicker)]
    shared = np.atleast_1d(np.asarray(shared, dtype=bool))
    for array in arrays:
        if array.shape != (len(shared), len(sensitivity)):
            raise ValueError("noise arrays must be sources by grid points")
        if not np.all(np.isfinite(array)) or np.any(array < 0):
            raise ValueError("noise densities must be finite and not negative")
    if not np.all(np.isfinite(sensitivity)):
        raise ValueError("the sensitivity is not finite")
    white_low, white_high, flicker = arrays

    low_dc = np.mean(sensitivity * np.sqrt(white_low), axis=1) ** 2
    high_total = np.mean(sensitivity ** 2 * white_high, axis=1)
    high_dc = np.mean(sensitivity * np.sqrt(white_high), axis=1) ** 2
    flicker_dc = np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2
    dc_weight = np.where(shared, stages ** 2, stages)
    white = np.sum(dc_weight * low_dc + stages * (high_total - high_dc))
    return float(white), float(np.sum(dc_weight * flicker_dc))


def single_sideband_dbc(white, offset_hz):
    if white <= 0:
        raise ValueError("the white phase-noise coefficient must be positive")
    return 10 * math.log10(white / (2 * math.pi * offset_hz) ** 2 / 2)


# .noise results

def read_ascii_raw(path):
    """Vectors of the first plot in an ngspice ascii rawfile, real parts only."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path} is missing or empty")
    lines = path.read_text(errors="replace").splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(variables)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: not an ascii rawfile ({error})") from None
    if len(values) != points * (variables + 1):
        raise spice.SimulationError(f"{path}: expected {points} points of {variables} vectors")
    table = np.array([float(value.split(",")[0]) for value in values]).reshape(points, variables + 1)
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def source_densities(vectors, frequency_index):
    """Per-source noise current densities (A²/Hz) into the sensed node: total and flicker part.

    ngspice gives each device's total and each of its generators, so a device is a vector with
    a flicker companion, and anything else without a generator suffix is a resistor."""
    if "onoise_spectrum" not in vectors:
        raise spice.SimulationError("no onoise_spectrum in the noise record")
    devices = {name[len("onoise_"):-len("_1overf")] for name in vectors
               if name.startswith("onoise_") and name.endswith("_1overf")}
    sources = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name.startswith("onoise_total") or name == "onoise_spectrum":
            continue
        label = name[len("onoise_"):]
        if label in devices:
            flicker = vectors[f"onoise_{label}_1overf"][frequency_index] ** 2
            sources[label] = (values[frequency_index] ** 2, flicker)
        elif label.rsplit("_", 1)[0] not in devices and not label.startswith("n."):
            sources[label] = (values[frequency_index] ** 2, 0.0)
    total = vectors["onoise_spectrum"][frequency_index] ** 2
    summed = sum(value[0] for value in sources.values())
    if not sources or abs(summed - total) > 0.01 * total:
        raise spice.SimulationError(f"the sources add to {summed:.3e} A²/Hz against {total:.3e}")
    return sources


def is_shared(label):
    parts = label.split(".")
    return "xiref" in parts or ("xring" in parts and parts[-1] not in STAGE_DEVICES)


def noise_deck(env, band, fine, points, carrier_hz, tag):
    """.noise of the current into r1 with the three ring nodes held at each bias point.

    The dividers are left out too, because their dynamic nodes have no operating point."""
    # The bank stays whole here. Every node gets its own shunt below, so a merged plate would see a
    # shunt as many times weaker as it has units, and one operating point failed at ss_hot so.
    deck = dco_deck(env, band, fine, "moltick ring noise at the bias points", dividers=False, merged=False)

    # The plates of the filter and the banks leave device nodes with no DC path, and gmin and
    # source stepping failed at ff_cold and ss_hot. A guess from the bias seed and a 10 Gohm shunt
    # on every node, 1e4 times the filter's 1 Mohm, let every point converge (1 Tohm did not).
    deck += "\n* Guess\n" + "".join(f".nodeset v({node})={value:.6f}\n"
                                    for node, value in spice.bias_values(spice.bias_seed(env)).items())
    deck += "\n* Bias point\n"
    for node in range(3):
        deck += f"vforce{node + 1} r{node + 1} 0 dc {points[0][node]:.6f}\n"
    deck += "hsense sense 0 vforce1 1\nvinput input 0 dc 0 ac 1\nrinput input 0 1k\n"
    deck += "\n* Control\n.option sparse noopiter rshunt=1e10\n.control\nset filetype=ascii\n"
    for number, point in enumerate(points):
        for node in range(3):
            deck += f"alter vforce{node + 1} dc={point[node]:.6f}\n"
        deck += f"noise v(sense) vinput lin 2 {OFFSET_HZ:.6e} {carrier_hz:.6e} 1\n"
        deck += f"setplot noise1\nwrite {tag}_{number}.raw\n"
        deck += "destroy all\n"
    deck += "rusage all\n.endc\n.end\n"
    return deck


# Model functions

def model_noise(env, band, fine):
    """The ring's L(1 MHz) of the white part, its 1/f³ corner and its ISF rms at these codes.

    ngspice's devices are silent in transient, so this is an estimate from the ISF of charge
    kicks and the device noise of .noise at the cycle's bias points. The kit's model cards
    carry no flicker parameters, so BSIM-CMG's defaults set the flicker part. The ISF is
    scaled by q_max, taken as the header's charge per node and cycle."""
    folder, vdd = env["folder"], env["vdd"]

    # period at a coarse step, to place the kicks
    probes = ["v(r1)", "i(vdco)"]
    deck = dco_deck(env, band, fine, "moltick ring period") + transient_control(
        env, PERIOD_STEP, PERIOD_STOP, "ring_noise_period", probes)
    data = run_transient(env, deck, "ring_noise_period", probes, PERIOD_STOP)
    period_guess = ring_period(data[:, 0], data[:, 1], vdd / 2, PERIOD_STOP - 1e-9)
    window = data[:, 0] > PERIOD_STOP - 2 * period_guess
    charge = KICK_SHARE * -np.trapezoid(data[window, 2], data[window, 0]) / 2 / STAGES
    amplitude = charge / (KICK_EDGE + KICK_TOP)

    # one run of clean cycles and kicks
    first_kick = SETTLE + (CLEAN_PERIODS + 1.5) * period_guess
    kicks, signs = kick_plan(first_kick, period_guess)
    stop = kicks[-1] + 2.5 * period_guess
    probes = ["v(r1)", "v(r2)", "v(r3)", "i(vdco)"]
    deck = dco_deck(env, band, fine, "moltick ring kicks") + "\n* Kicks\n" + kick_source(kicks, signs, amplitude)
    deck += transient_control(env, STEP, stop, "ring_noise_kicks", probes)
    data = run_transient(env, deck, "ring_noise_kicks", probes, stop)
    time_axis, nodes, current = data[:, 0], data[:, 1:4].T, data[:, 4]

    clean = (time_axis > SETTLE) & (time_axis < first_kick)
    low, high = nodes[0][clean].min(), nodes[0][clean].max()
    if high - low < 0.5 * vdd:
        raise spice.SimulationError(f"the ring swings only {high - low:.3f} V")
    level = (low + high) / 2
    edge_sets = []
    for node in nodes:
        for rising in (True, False):
            edges = crossings(time_axis, node, level, rising)
            edge_sets.append(edges[edges > SETTLE])

    # q_max is the header's charge per node and cycle, and the bias points span one clean cycle
    reference, last = edge_sets[0][0], edge_sets[0][CLEAN_PERIODS]
    if last > kicks[0]:
        raise spice.SimulationError("too few clean cycles before the first kick")
    cycle = (time_axis >= reference) & (time_axis <= last)
    q_max = -np.trapezoid(current[cycle], time_axis[cycle]) / CLEAN_PERIODS / STAGES
    points = bias_points(time_axis, nodes, reference, (last - reference) / CLEAN_PERIODS)

    period, shifts, phases, residual = kick_shifts(edge_sets, kicks, period_guess)
    pair_phases, sensitivity = sensitivity_from_pairs(shifts, phases, signs, period, charge)

    # device noise at the bias points
    for stale in folder.glob("ring_noise_bias_*.raw"):
        stale.unlink()
    deck = noise_deck(env, band, fine, points, 1 / period, "ring_noise_bias")
    spice.run(deck, folder, "ring_noise_bias")
    low_rows, high_rows, flicker_rows, labels = [], [], [], None
    for number in range(BIAS_POINTS):
        vectors = read_ascii_raw(folder / f"ring_noise_bias_{number}.raw")
        frequency = vectors.get("frequency", np.zeros(0))
        if frequency.shape != (2,) or not np.allclose(frequency, [OFFSET_HZ, 1 / period], rtol=1e-5):
            raise spice.SimulationError(f"bias point {number} was not analysed at the offset and the carrier")
        at_offset, at_carrier = source_densities(vectors, 0), source_densities(vectors, 1)
        if labels is None:
            labels = sorted(at_offset)
        elif sorted(at_offset) != labels:
            raise spice.SimulationError("the noise sources differ between bias points")
        low_rows.append([at_offset[label][0] - at_offset[label][1] for label in labels])
        flicker_rows.append([at_offset[label][1] * OFFSET_HZ for label in labels])
        high_rows.append([at_carrier[label][0] - at_carrier[label][1] for label in labels])

    grid = np.arange(GRID) / GRID
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS

    def on_grid(rows):
        amplitude_rows = np.sqrt(np.clip(np.array(rows).T, 0, None))
        return periodic_interpolation(bias_phases, amplitude_rows, grid) ** 2

    sensitivity_grid = fourier_fit(pair_phases, sensitivity, grid)
    sources = [on_grid(rows) for rows in (low_rows, high_rows, flicker_rows)]
    shared = np.array([is_shared(label) for label in labels])
    white, flicker = phase_noise(sensitivity_grid, *sources, shared)
    stages_white, _ = phase_noise(sensitivity_grid, *(rows[~shared] for rows in sources), shared[~shared])
    each = []
    for index, label in enumerate(labels):
        alone, _ = phase_noise(sensitivity_grid, *(rows[index:index + 1] for rows in sources), shared[index:index + 1])
        each.append((alone, label))
    largest = [(label, single_sideband_dbc(alone, OFFSET_HZ)) for alone, label in sorted(each, reverse=True)[:5]
               if alone > 0]
    return {
        "white_dbc_hz": single_sideband_dbc(white, OFFSET_HZ),
        "flicker_corner_hz": flicker / white,
        "isf_rms": float(np.sqrt(np.mean(sensitivity_grid ** 2)) * q_max),
        "isf_mean": float(np.mean(sensitivity_grid) * q_max),
        "stages_white_dbc_hz": single_sideband_dbc(stages_white, OFFSET_HZ),
        "q_max_c": float(q_max),
        "period_s": float(period),
        "fit_residual_s": residual,
        "largest_sources": largest,
    }


def settled_period(starts, periods, tolerance=RESTART_TOLERANCE):
    """Final period of an exponential settling, fitted to the periods within 2% of the last one.

    The run must end within a quarter of the tolerance of that value, and the fit must leave
    residuals under a tenth of it."""
    starts, periods = np.asarray(starts, dtype=float), np.asarray(periods, dtype=float)
    tail = np.nonzero(np.abs(periods / periods[-1] - 1) > 0.02)[0]
    first = tail[-1] + 1 if len(tail) else 0
    times, values = starts[first:] - starts[first], periods[first:]
    if len(values) < 6:
        raise ValueError(f"only {len(values)} periods near the final one")
    best = None
    for constant in np.geomspace(20e-12, 50e-9, 400):
        matrix = np.column_stack([np.ones_like(times), np.exp(-times / constant)])
        solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
        residual = np.sqrt(np.mean((values - matrix @ solution) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution[0])
    residual, final = best
    if residual > tolerance / 10 * final:
        raise ValueError(f"the periods do not settle exponentially (rms {residual / final:.1e})")
    if abs(periods[-1] / final - 1) > tolerance / 4:
        raise ValueError(f"the run ends {abs(periods[-1] / final - 1):.1e} from the settled period")
    return final


def restart_time(edges, wake, tolerance=RESTART_TOLERANCE):
    """Seconds from wake to the start of the first period from which every period stays within
    tolerance of the settled one, and that settled period."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > wake]
    if len(edges) < 8 or not np.all(np.diff(edges) > 0):
        raise ValueError(f"{len(edges)} ring edges after wake are too few to judge a restart")
    periods = np.diff(edges)
    held = settled_period(edges[:-1], periods, tolerance)
    outside = np.nonzero(np.abs(periods / held - 1) > tolerance)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return edges[first] - wake, held


def restart_run(env, band, fine):
    """Seconds from hdr_off falling until the ring's period is within 0.1% of its held value, and
    that held period.

    The ring starts from standby with every node low and the iref running."""
    probes = ["v(r1)"]
    deck = dco_deck(env, band, fine, "moltick ring restart", standby_until=STANDBY_TIME)
    deck += transient_control(env, RESTART_STEP, RESTART_STOP, "ring_noise_restart", probes, kick=False)
    data = run_transient(env, deck, "ring_noise_restart", probes, RESTART_STOP)
    wake = STANDBY_TIME + EDGE / 2
    edges = crossings(data[:, 0], data[:, 1], env["vdd"] / 2)
    return restart_time(edges, wake)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m moltick.ring_noise")
    parser.add_argument("--band", type=int, help="band code; found for 4.0 GHz when left out")
    parser.add_argument("--fine", type=float, help="fine code with its fraction")
    arguments = parser.parse_args()
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    if arguments.band is None or arguments.fine is None:
        from moltick import osc
        band, fine, _ = osc.operating_point(env)
    else:
        band, fine = arguments.band, arguments.fine
    print(f"band = {band}")
    print(f"fine = {fine:.4f}")

    before = cpu_seconds()
    noise = model_noise(env, band, fine)
    noise_cpu = cpu_seconds() - before
    before = cpu_seconds()
    restart, held = restart_run(env, band, fine)
    restart_cpu = cpu_seconds() - before

    print(f"white_dbc_hz = {noise['white_dbc_hz']:.2f}")
    print(f"flicker_corner_hz = {noise['flicker_corner_hz']:.4g}")
    print(f"isf_rms = {noise['isf_rms']:.4f}")
    print(f"isf_mean = {noise['isf_mean']:.4f}")
    print(f"stages_white_dbc_hz = {noise['stages_white_dbc_hz']:.2f}")
    print(f"q_max_fc = {noise['q_max_c'] * 1e15:.2f}")
    print(f"kick_fit_residual_fs = {noise['fit_residual_s'] * 1e15:.2f}")
    print(f"restart_ns = {restart * 1e9:.3f}")
    # the header's gate lands its charge from standby on the bias filter
    print(f"wake_shift_pct = {(noise['period_s'] / held - 1) * 100:.4f}")
    for label, level in noise["largest_sources"]:
        print(f"source {label}: {level:.2f} dBc/Hz", file=sys.stderr)
    print(f"noise_cpu_s = {noise_cpu:.1f}")
    print(f"restart_cpu_s = {restart_cpu:.1f}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


def cpu_seconds():
    """CPU of this process and of the ngspice runs it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
