"""Running ngspice from the benches: one thread a run, one folder a run, and no silent failures."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice can print these and still exit 0
FATAL_PATTERNS = (
    r"timestep too small",
    r"doAnalyses:",
    r"simulation\(s\) aborted",
    r"error:",
    r"no such vector",
    r"could not find",
    r"cannot open",
    r"unknown subckt",
    r"failed to load",
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
START_LOAD = "300f"                 # about the banks' load on a ring node at mid code
START_STEP = 2e-12
START_STOP = 1e-9
START_MEAN = 0.25e-9
NODE_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# A 1 TOhm shunt on every node, far below any device's leakage. Without it the step collapsed on
# singular internal nodes of the prop units' gate capacitors (ff_cold, doubled wires), the
# detector found no operating point at ss and -40 C, and the oscillator's runs stopped with ff at
# -40 C and the banks +15%.
SHUNTS = ".option rshunt=1e12\n"


def spiceinit(folder):
    """ngspice reads .spiceinit from the folder it starts in."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set, so the BSIM-CMG model cannot be loaded")
    text = "set num_threads=1\nosdi " + str(Path(pdk) / "asap7/models/osdi/bsimcmg.osdi") + "\n"
    Path(folder, ".spiceinit").write_text(text)


def run(deck_text, folder, name, timeout_s=None):
    """Write and run one deck in batch mode; return the log text, raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=out,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            timeout=timeout_s,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck} exited with {result.returncode}; see {log}")
    for pattern in FATAL_PATTERNS:
        hit = re.search(pattern, text, re.IGNORECASE)
        if hit:
            line = text[max(0, text.rfind("\n", 0, hit.start()) + 1):text.find("\n", hit.end())]
            raise SimulationError(f"{deck}: '{line.strip()}'; see {log}")
    return text


def operating_values(log_text, tag):
    """The 'name = value' lines that an operating point prints, by lower-case name."""
    found = {}
    for line in log_text.splitlines():
        match = NODE_VALUE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable operating point line '{line.strip()}' in {tag}") from None
    return found


def transient_control(analysis, saved, tag):
    """The .control part of a deck: one analysis, its saved vectors written to tag.txt."""
    return f"""
.control
save {saved}
{analysis}
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt {saved}
rusage all
.endc
.end
"""


def figures(log_text):
    """Lines 'name = number' printed by a run."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, columns, stop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: time then the named vectors,
    as many as the header names when columns is None.

    With stop given, the record must reach it, because a run cut short still leaves a readable file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    with open(path) as handle:
        header = handle.readline().split()
    if columns is None:
        columns = len(header) - 1
    if columns < 1 or len(header) != columns + 1:
        raise SimulationError(f"{path}: expected {columns + 1} columns, header has {len(header)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: unreadable data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time goes back")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} stops at {data[-1, 0]:.6e} s, before the run's end at {stop:.6e} s")
    return header, data


def cpu_seconds(log_text):
    """Analysis time that ngspice reports with 'rusage all'. It is elapsed time, so it exceeds the
    CPU time of a run that waited for a core."""
    match = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    if not match:
        raise SimulationError("no 'Total analysis time' in the log; the deck needs 'rusage all'")
    return float(match[-1])


def bias_seed(env, temperature=None):
    """Settled nodes of the current reference and the ring's header gate, from an operating point
    of those two blocks with the ring's nodes held.

    The header's bias sits behind a filter of about 20 us, so every transient must start the filter
    settled. A start from uic also begins every device's internal nodes at 0 V, and the charge they
    take lands on the filter (6 mV at tt, mostly from the PMOS plates), so uic runs start it lower
    by the shift that a short uic run of the reference and the bare ring shows. Kept in env, one per
    temperature."""
    seeds = env.setdefault("bias_seeds", {})
    if temperature in seeds:
        return seeds[temperature]
    vdd = env["vdd"]
    tag = "bias_seed" if temperature is None else f"bias_seed_{temperature:g}"
    common = f"""
.include {env['header']}
.include {env['netlist']}
{'' if temperature is None else f'.temp {temperature:g}'}
vsupply supply 0 {vdd}
vstandby standby 0 0
xiref supply hdr_bias hdr_ref supply 0 iref
xring r1 r2 r3 hdr_bias hdr_ref standby standby supply 0 ring
"""
    deck = f"""moltick bias operating point
{common}vr1 r1 0 0
vr2 r2 0 {vdd}
vr3 r3 0 0
.control
op
print all
.endc
.end
"""
    found = operating_values(run(deck, env["folder"], tag), tag)
    seed = {"iref": {name[len("xiref."):]: value for name, value in found.items() if name.startswith("xiref.")}}
    for name in ("hdr_bias", "hdr_ref", "xring.gate", "xring.mid"):
        if name not in found:
            raise SimulationError(f"no operating point for {name} in {tag}")
        seed[name.split(".")[-1]] = found[name]
    if not seed["iref"]:
        raise SimulationError(f"no current-reference node in {tag}")

    # uic shift, with the ring loaded about as the banks load it at mid code
    kick = f"""moltick bias start from uic
{common}c_r1 r1 0 {START_LOAD}
c_r2 r2 0 {START_LOAD}
c_r3 r3 0 {START_LOAD}
.ic v(r1)=0 v(r2)={vdd} v(r3)=0
{bias_lines(seed, ring="xring")}.control
tran {START_STEP:.1e} {START_STOP:.1e} 0 {START_STEP:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata {tag}_uic.txt v(hdr_bias)
.endc
.end
"""
    run(kick, env["folder"], f"{tag}_uic")
    _, data = read_wrdata(Path(env["folder"]) / f"{tag}_uic.txt", 1, stop=START_STOP)
    tail = data[:, 0] > START_STOP - START_MEAN
    if np.count_nonzero(tail) < 10:
        raise SimulationError(f"{tag}_uic kept too few points to read the filter")
    seed["start"] = 2 * seed["hdr_bias"] - float(np.mean(data[tail, 1]))
    seeds[temperature] = seed
    return seed


def bias_values(seed, top="", ring="xdco.xring", uic=False):
    """The seed's node voltages in a deck whose top level (top, such as "xtop.") holds xiref and
    hdr_bias, with the ring at ring below it, the filter's for a start from uic or from an
    operating point."""
    values = {f"{top}xiref.{name}": value for name, value in seed["iref"].items()}
    values[f"{top}hdr_ref"] = seed["hdr_ref"]
    values[f"{top}hdr_bias"] = seed["start"] if uic else seed["hdr_bias"]
    values[f"{top}{ring}.mid"] = seed["mid"]
    values[f"{top}{ring}.gate"] = seed["gate"]
    return values


def bias_lines(seed, top="", ring="xdco.xring", uic=False):
    """.ic lines that start the current reference, its filter and the header gate settled."""
    values = bias_values(seed, top, ring, uic)
    return "".join(f".ic v({name})={value:.6f}\n" for name, value in values.items())
