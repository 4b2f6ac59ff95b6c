"""Mismatch bench: the arbiter's balance point and the ring's kick there, over fixed seeds."""

import argparse
import csv
import math
import os
import sys

import numpy as np

from moltick import div, lock, loop, netlist, pfd_prop, spice, startup

SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 20e-3              # threshold sigma of a one-fin device, V
MISMATCHED = ("pfd", "prop_bank")
FILTER_MISMATCHED = ("iref",)
TARGET_HZ = 4e9
DIVIDE = 16
STEP = 5e-12                       # 7.5 ps moved the nominal kick from 0.32 to 0.53 ps at tt
SOURCE_EDGE = 20e-12
SOURCE_OHMS = 200
DRIVER_OHMS = 1000

# Detector runs. The bracket holds over ten sigma of the offsets at tt, and a 5 ps step moved
# them by at most 0.08 ps against 2 ps. Moving the enable and the test edge together by 0.19 ns
# moved single seeds by up to 0.23 ps, so a cell of 0.09 ps is below what the offsets resolve.
BISECTION_SPAN = 6e-12
BISECTION_STEPS = 7                # 12 ps / 128, about 0.09 ps
NARROW_BISECTION = (1.5e-12, 5)    # most seeds lie within it, on the same grid
ENABLE = 0.1e-9
TEST_EDGE = 0.35e-9
JUDGE = 0.3e-9                     # early has settled this long after the test edges

# The prop units' input stage, as the detector's load, takes the draws of the devices it copies.
LOAD_DEVICES = {
    "xload_up_in": ("Nup_in_n", "Nup_in_p"),
    "xload_up_buf": ("Nup_buf_n1", "Nup_buf_p1"),
    "xload_dn_in": ("Ndn_in_n", "Ndn_in_p"),
    "xload_dn_buf": ("Ndn_buf_n2", "Ndn_buf_p1"),
}

# Kick runs: the top level without the counter, so that ref and fb come from equal sources as in
# the detector runs, with fb placed at the ring phase that the real divider gives.
KICK_PART = ["xpfd", "xiref", "xdco", "xout", "xhalf"]
SETTLE_STOP = 6e-9                 # the banks' floating plates pump up for about 5 ns
REST_STOP = 1.5e-9
EVENT_AFTER = 0.9e-9               # the event follows the first ring edge after this
PLATE_SETTLE_PERIODS = 2
AFTER_PERIODS = 3.2                 # three edges at least, whatever the phase
RING_SETTLED = 0.1e-9
DELAY_SETTLED = 4e-9               # the second fb edge, 0.4 ps of ring phase from the third
DELAY_STOP = 5e-9


class MismatchError(RuntimeError):
    """A seed's run that cannot give its figures."""


# Figures over the seeds

def three_sigma(offsets):
    """Three standard deviations of the offsets about their mean; the mean is the loop's own."""
    try:
        values = np.asarray(offsets, dtype=float)
    except ValueError:
        raise MismatchError(f"offsets {offsets!r} are not numbers") from None
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MismatchError(f"three sigma needs three finite offsets or more, not {offsets!r}")
    return 3 * float(np.std(values, ddof=1))


def worst_spur(spurs):
    """The highest spur and the index of its seed."""
    try:
        values = np.asarray(spurs, dtype=float)
    except ValueError:
        raise MismatchError(f"spurs {spurs!r} are not numbers") from None
    if values.ndim != 1 or values.size == 0 or np.any(np.isnan(values)) or np.any(values == math.inf):
        raise MismatchError(f"no spurs to judge in {spurs!r}")
    index = int(np.argmax(values))
    return float(values[index]), index


# Netlists of one seed

def seed_cells(env, seed, keys):
    """The cells with the fine bank merged by keys unless they are None and, unless seed is None,
    the seed's draws on the PFD and prop units, and the draws by device."""
    text = open(env["netlist"]).read()
    if keys is not None:
        text, _ = netlist.merged_fine_bank(text, keys)
    draws = {}
    if seed is not None:
        text, draws = netlist.with_mismatch(text, MISMATCHED, seed, SIGMA_ONE_FIN)
    path = env["folder"] / f"seed{'_nominal' if seed is None else seed}_cells.spice"
    path.write_text(text)
    return path, draws


def detector_load(draws):
    """The detector's load with the draws of the prop units' input stage."""
    text = pfd_prop.DETECTOR_LOAD
    text = text.replace(".subckt load_inverter in out vdd vss", ".subckt load_inverter in out vdd vss dvn=0 dvp=0")
    text = text.replace(".subckt load_buffer in out vdd vss", ".subckt load_buffer in out vdd vss dvn=0 dvp=0")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("Nn", "Np"):
            body, _, comment = line.partition("  $ ")
            line = body + (" delvtrand={dvn}" if words[0] == "Nn" else " delvtrand={dvp}") + "  $ " + comment
        elif words and words[0] in LOAD_DEVICES:
            names = LOAD_DEVICES[words[0]]
            shifts = [draws.get(f"prop_bank.{name}", 0.0) for name in names]
            if draws and f"prop_bank.{names[0]}" not in draws:
                raise MismatchError(f"no draw for prop_bank.{names[0]}")
            line += f" dvn={shifts[0]:.6e} dvp={shifts[1]:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# The arbiter's balance point

def balance_point(env, cells, draws, tag):
    """Separation t_fb - t_ref at which early flips, by bisection on the detector."""
    vdd = env["vdd"]
    judge = TEST_EDGE + JUDGE
    lines = (["let undecided = 0"]
             + pfd_prop.bisection(BISECTION_SPAN, BISECTION_STEPS, STEP, judge, vdd, "zero", NARROW_BISECTION)
             + ["echo \"undecided = $&undecided\""])
    deck = pfd_prop.detector_deck(env, [(TEST_EDGE, "separation")], tag, "\n".join(lines),
                                  last_high=judge, cells=cells, load=detector_load(draws))
    found = spice.figures(spice.run(deck, env["folder"], tag))
    if "zero" not in found or "undecided" not in found:
        raise MismatchError(f"{tag}: the bisection printed no result")
    if found["undecided"] != 0:
        raise MismatchError(f"{tag}: early was undecided in {found['undecided']:.0f} runs")
    if abs(found["zero"]) > BISECTION_SPAN * (1 - 2.0 ** (1 - BISECTION_STEPS)):
        raise MismatchError(f"{tag}: the balance point lies beyond +-{BISECTION_SPAN * 1e12:.0f} ps")
    return found["zero"]


# The kick on the DCO

def kick_part():
    return div.part_of_top("kick_part", KICK_PART, ["r1", "half"])


def kick_deck(env, band, fine, cells, rises, stop, tag, seed_nodes, probes):
    """The kick part at the operating point; rises holds the (ref, fb) rise times, or None."""
    vdd = env["vdd"]
    part, ports = kick_part()
    code = int(round(fine))
    weight = pfd_prop.weight_for(band)
    deck = loop.common_part(env, f"moltick mismatch kick, {tag}", cells)
    deck += spice.SHUNTS
    deck += "\n" + part
    drives = {"r1": "", "half": "", "vdda": "", "vss": "", "early": "", "clk_out": "cload clk_out 0 20f\n",
              "iref_en": f"r_iref_en vctl iref_en {DRIVER_OHMS}\n",
              "hdr_off": f"r_hdr_off 0 hdr_off {DRIVER_OHMS}\n",
              "hdr_hold": f"r_hdr_hold 0 hdr_hold {DRIVER_OHMS}\n",
              "div_rst_n": f"r_div_rst_n vctl div_rst_n {DRIVER_OHMS}\n",
              "en": (f"v_en en_src 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 15e-12:.4e} {vdd})\n"
                     f"r_en en_src en {DRIVER_OHMS}\n")}
    for index in range(3):
        drives[f"w{index}"] = f"r_w{index} {'vctl' if (weight >> index) & 1 else '0'} w{index} {DRIVER_OHMS}\n"
    for index, value in enumerate(loop.bits(band, 4)):
        drives[f"band{index}"] = f"r_band{index} {'vctl' if value else '0'} band{index} {DRIVER_OHMS}\n"
    for index in range(netlist.FINE_UNITS):
        drives[f"fine{index}"] = f"r_fine{index} {'vctl' if index < code else '0'} fine{index} {DRIVER_OHMS}\n"
    for name, at in zip(("ref", "fb"), rises or (None, None)):
        if at is None:
            drives[name] = f"r_{name} 0 {name} {SOURCE_OHMS}\n"
        else:
            drives[name] = (f"v_{name} {name}_src 0 pwl(0 0 {at - SOURCE_EDGE / 2:.6e} 0 "
                            f"{at + SOURCE_EDGE / 2:.6e} {vdd})\nr_{name} {name}_src {name} {SOURCE_OHMS}\n")
    deck += "\n* Bench\n" + div.connect(ports, drives, "kick part")
    deck += "\n* DUT\n" + div.instance("xkick", ports, "kick_part")
    if seed_nodes is None:
        deck += f"\n* Start\n.ic v(r1)=0 v(xkick.r2)={vdd:g} v(xkick.r3)=0\n"
        deck += spice.bias_lines(spice.bias_seed(env), "xkick.", uic=True)
        analysis, saved = f"tran {STEP:.3e} {stop:.6e} {stop - STEP:.6e} {STEP:.3e} uic", "all"
    else:
        deck += "\n* Start\n" + "".join(f".ic v({node})={value:.6g}\n" for node, value in seed_nodes.items())
        analysis, saved = f"tran {STEP:.3e} {stop:.6e}", " ".join(probes)
    return deck + spice.transient_control(analysis, saved, tag)


def read_columns(env, tag):
    return spice.read_wrdata(env["folder"] / f"{tag}.txt", None)


def settled_nodes(env, band, fine, cells):
    """Node voltages of the kick part after a cold start, for every seed's start."""
    spice.run(kick_deck(env, band, fine, cells, None, SETTLE_STOP, "kick_settle", None, []), env["folder"],
              "kick_settle")
    names, data = read_columns(env, "kick_settle")
    nodes = {name: float(value) for name, value in zip(names[1:], data[-1, 1:])
             if (name.startswith("xkick.") or name in ("r1", "half")) and "#" not in name}
    if "r1" not in nodes or "xkick.r2" not in nodes:
        raise MismatchError("the settling run kept no ring node")
    return nodes


def ring_edges(env, record, stop):
    time, ring = record[:, 0], record[:, 1]
    if time[-1] < stop - 2 * STEP:
        raise MismatchError(f"a kick run stops at {time[-1]:.4e} s, before {stop:.4e} s")
    return lock.rising_edges(time, ring, env["vdd"] / 2)


def divider_delay(env, band, fine):
    """Time from a ring edge to the fb edge that it makes through the buffer, div2 and counter, as a
    fraction of the ring period, from the whole top level at rest after a cold start. The first fb
    edge comes while the ring still runs 3% slow, so the second is taken."""
    weight = pfd_prop.weight_for(band)
    stop = DELAY_STOP
    deck = pfd_prop.dco_deck(env, band, fine, DIVIDE, [(0, weight)], [(0, 0), (pfd_prop.COUNTER_RELEASE, 1)],
                             [(0, 0)], [], stop, "divider_delay", {"cold": True}, ["v(xtop.r1)", "v(fb)"])
    spice.run(deck, env["folder"], "divider_delay")
    _, data = read_columns(env, "divider_delay")
    if data[-1, 0] < stop - 2 * STEP:
        raise MismatchError(f"the divider delay run stops at {data[-1, 0]:.4e} s")
    ring = lock.rising_edges(data[:, 0], data[:, 1], env["vdd"] / 2)
    fb = lock.rising_edges(data[:, 0], data[:, 2], env["vdd"] / 2)
    return delay_fraction(ring, fb, DELAY_SETTLED)


def delay_fraction(ring, fb, settled):
    """Time from the last ring edge before the first fb edge after settled to that fb edge, in
    periods of the ring's last four cycles."""
    ring, fb = np.asarray(ring, dtype=float), np.asarray(fb, dtype=float)
    fb = fb[fb > settled]
    if fb.size == 0:
        raise MismatchError("no fb edge once the ring had settled")
    before = ring[ring < fb[0]]
    if before.size < 5:
        raise MismatchError("too few ring edges before the fb edge")
    period = float(np.mean(np.diff(before[-5:])))
    return (fb[0] - before[-1]) / period


def event_time(env, band, fine, cells, nodes, delay):
    """The fb rise for the kick runs: the ring phase of the real divider, from a rest run."""
    stop = REST_STOP
    spice.run(kick_deck(env, band, fine, cells, None, stop, "kick_rest", nodes, ["v(r1)"]), env["folder"],
              "kick_rest")
    _, data = read_columns(env, "kick_rest")
    edges = ring_edges(env, data, stop)
    settled = edges[edges > RING_SETTLED]
    if settled.size < 4:
        raise MismatchError(f"{settled.size} ring edges in the rest run")
    period = float(np.mean(np.diff(settled)))
    first = settled[settled > EVENT_AFTER]
    if first.size == 0:
        raise MismatchError("no ring edge for the event in the rest run")
    return float(first[0] + delay * period), period


def kick(env, band, fine, cells, nodes, fb_rise, zero, period, tag):
    """The ring's advance when ref leads fb by the balance point, from the edges either side."""
    ref_rise = fb_rise - zero
    first, last = min(ref_rise, fb_rise), max(ref_rise, fb_rise)
    stop = last + (PLATE_SETTLE_PERIODS + AFTER_PERIODS) * period + 0.1e-9
    spice.run(kick_deck(env, band, fine, cells, (ref_rise, fb_rise), stop, tag, nodes, ["v(r1)"]),
              env["folder"], tag)
    _, data = read_columns(env, tag)
    edges = ring_edges(env, data, stop)
    end = last + 0.1e-9
    try:
        return pfd_prop.phase_jump(edges, (RING_SETTLED, first - 0.3 * period),
                                   (end + PLATE_SETTLE_PERIODS * period, stop), 0.5 * (first + end))
    except pfd_prop.MeasureError as error:
        raise MismatchError(f"{tag}: {error}") from None


def seed_case(env, band, fine, keys, place, seed):
    """Balance point of one seed, or of the nominal devices when seed is None, and the kick there
    unless place (the settled nodes, the fb rise and the ring period) is None."""
    label = "nominal" if seed is None else f"s{seed}"
    cells, draws = seed_cells(env, seed, keys)
    zero = balance_point(env, cells, draws, f"balance_{label}")
    case = {"seed": label, "offset_ps": 1e12 * zero, "kick_ps": math.nan, "spur_dbc": math.nan}
    if place is not None:
        nodes, fb_rise, period = place
        advance = kick(env, band, fine, cells, nodes, fb_rise, zero, period, f"kick_{label}")
        case.update(kick_ps=1e12 * advance, spur_dbc=pfd_prop.spur_dbc(advance, TARGET_HZ))
    return case


# The bias filter after the fast start

def filter_deck(env, cells):
    """Two operating points of the reference and the ring's header: running, and as the fast start's
    second phase leaves it, the bypass still on and the copies off. The second holds the two timers
    through the .ic of a transient's first point."""
    vdd = env["vdd"]
    return f"""moltick filter after the fast start

* Include
.include {env['header']}
.include {cells}
{startup.blocks().replace("* DUT", "* Supply and DUT")}vsupply supply 0 {vdd}
r_en supply iref_en {startup.DRIVER_OHMS}
.ic v(xiref.timer)=0 v(xiref.settle_timer)={vdd}

.control
op
print hdr_bias
tran 1p 2p
let started = v(hdr_bias)[0]
print started
.endc
.end
"""


def filter_offset(env, seed):
    """The filter's value as the fast start leaves it against its running value, in volts, for one
    seed's draws on the current reference."""
    text, _ = netlist.with_mismatch(open(env["netlist"]).read(), FILTER_MISMATCHED, seed, SIGMA_ONE_FIN)
    cells = env["folder"] / f"filter_s{seed}_cells.spice"
    cells.write_text(text)
    found = spice.operating_values(spice.run(filter_deck(env, cells), env["folder"], f"filter_s{seed}"),
                                   f"filter_s{seed}")
    missing = [name for name in ("hdr_bias", "started") if name not in found]
    if missing:
        raise MismatchError(f"filter_s{seed}: no {', '.join(missing)} in the log")
    return found["started"] - found["hdr_bias"]


def filter_figures(offsets):
    """3 sigma, mean and the worst of the filter's offsets after the start, in mV."""
    values = 1e3 * np.asarray(offsets, dtype=float)
    worst = int(np.argmax(np.abs(values))) if values.size else 0
    return {"start_offset_3sigma_mv": three_sigma(values), "start_offset_mean_mv": float(np.mean(values)),
            "start_offset_worst_mv": float(values[worst])}


def write_cases(path, cases):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=["seed", "offset_ps", "kick_ps", "spur_dbc"])
        writer.writeheader()
        for case in cases:
            writer.writerow({name: (f"{value:.4f}" if isinstance(value, float) else value)
                             for name, value in case.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moltick.mismatch")
    parser.add_argument("--seed", type=int, action="append", help="run this seed alone (repeatable)")
    arguments = parser.parse_args(argv)
    seeds = tuple(arguments.seed) if arguments.seed else SEEDS

    env = loop.environment()
    env["folder"].mkdir(parents=True, exist_ok=True)

    # With doubled wires only the offsets are measured; the spur with doubled wires is pfd_prop's.
    # The offsets come from the detector alone, which needs no operating point of the ring.
    doubled = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")) != 1.0
    if doubled:
        band = fine = keys = place = None
    else:
        band, fine = pfd_prop.operating_point(env)
        keys = netlist.static_keys(int(round(fine)))
        delay = divider_delay(env, band, fine)
        nominal_cells, _ = seed_cells(env, None, keys)
        nodes = settled_nodes(env, band, fine, nominal_cells)
        place = (nodes, *event_time(env, band, fine, nominal_cells, nodes, delay))

    nominal = seed_case(env, band, fine, keys, place, None)
    cases = [seed_case(env, band, fine, keys, place, seed) for seed in seeds]
    write_cases(env["folder"] / "mismatch_seeds.csv", [nominal] + cases)
    for case in cases:
        print(f"{case['seed']}: offset {case['offset_ps']:+.3f} ps, kick {case['kick_ps']:+.3f} ps, "
              f"spur {case['spur_dbc']:.1f} dBc", file=sys.stderr)

    results = {"offset_nominal_ps": nominal["offset_ps"], "seeds": len(cases), "sigma_mv": 1e3 * SIGMA_ONE_FIN}
    if not doubled:
        spur, worst = worst_spur([case["spur_dbc"] for case in cases])
        results.update({"band": band, "fine": fine, "spur_worst_dbc": spur,
                        "worst_seed": int(cases[worst]["seed"][1:]), "kick_worst_ps": cases[worst]["kick_ps"],
                        "kick_nominal_ps": nominal["kick_ps"], "spur_nominal_dbc": nominal["spur_dbc"],
                        "divider_delay": delay})
    if len(cases) >= 3:
        offsets = [case["offset_ps"] for case in cases]
        results = {"offset_3sigma_ps": three_sigma(offsets), "offset_mean_ps": float(np.mean(offsets)),
                   **results}
    if not doubled:
        before = pfd_prop.child_cpu()
        offsets = [filter_offset(env, seed) for seed in seeds]
        if len(offsets) >= 3:
            results.update(filter_figures(offsets))
        for seed, offset in zip(seeds, offsets):
            print(f"{seed}: filter {offset * 1e3:+.3f} mV after the start", file=sys.stderr)
        results["filter_cpu_s"] = pfd_prop.child_cpu() - before
    results["bench_cpu_s"] = pfd_prop.child_cpu()
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
