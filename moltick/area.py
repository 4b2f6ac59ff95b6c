"""Area bench: the analog blocks' area, estimated from the device sizes in spice/ (nothing is drawn)."""

import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from moltick import spice
from moltick.netlist import NetlistError, logical_lines, spice_number

SPICE = Path("spice")
TOP = "moltick"

# kit geometry (ASAP7 design rule manual)
FIN_PITCH = 27e-9          # FIN.S.1, exact fin pitch
GATE_PITCH = 54e-9         # GATE.S.1, exact gate pitch
GATE_LENGTH = 20e-9        # GATE.W.1, the one gate length that can be drawn

# device footprint
# A channel longer than 20 nm can only be drawn as a stack of 20 nm gates in series, one gate
# pitch each, so l = 80n takes four pitches and l = 1u fifty.
# Wide devices are folded into fingers of at most 16 fins, side by side on one active. Each
# finger row adds one fin pitch for the space to the next active (ACTIVE.S.1, 27 nm).
# Each device gets half a pitch of source or drain at either end of its gates and a diffusion
# break of one gate pitch on each side, because ACTIVE.S.2A keeps the source and drain actives
# of different devices 92 nm apart and two pitches give 108 nm.
FINGER_FINS = 16
ROW_SPACE_PITCHES = 1
BREAK_PITCHES = 1

# bank units
# The fine and band units are ideal capacitors in the decks and MOS-gate capacitor units in the
# product. Each is taken as NMOS gate capacitance of l = 80n, as in the proportional units, with
# the fins that hold the unit's charge over a full swing. The charge per fin is measured by a short
# ngspice run at the typical corner (gate ramped from 0 to vdd, source, drain and body at 0).
UNIT_MODEL = "nmos_lvt"
UNIT_LENGTH = 80e-9
PROBE_FINS = 100
PROBE_RAMP = 1e-9
PROBE_STEP = 1e-12

# Wells, taps and guard rings, and the routing between devices, are not in the device footprints.
# Hand-drawn analog layout commonly takes two to three times its devices' own area for them, and
# we take 2.5.
LAYOUT_FACTOR = 2.5

BANK_VALUE = re.compile(r"^\{\s*([^*{}\s]+)\s*\*\s*cap_scale\s*\}$", re.IGNORECASE)
WIRE_VALUE = re.compile(r"^\{\s*([^*{}\s]+)\s*\*\s*wire_scale\s*\}$", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$", re.IGNORECASE)


class AreaError(RuntimeError):
    """A netlist or run that cannot give an area."""


@dataclass
class Block:
    name: str
    nodes: list
    transistors: list = field(default_factory=list)    # (name, fins, length)
    units: list = field(default_factory=list)          # (name, farads at cap_scale 1)
    wires: list = field(default_factory=list)          # names
    instances: list = field(default_factory=list)      # (name, subcircuit)
    elements: int = 0


# Netlist

def _transistor(words, where):
    if len(words) < 7:
        raise AreaError(f"{where}: transistor line '{' '.join(words)}' has too few fields")
    values = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise AreaError(f"{where}: unreadable parameter '{word}' on {words[0]}")
        try:
            values[match.group(1).lower()] = spice_number(match.group(2))
        except NetlistError:
            raise AreaError(f"{where}: '{word}' on {words[0]} is not a number") from None
    if "nfin" not in values or "l" not in values:
        raise AreaError(f"{where}: {words[0]} gives no nfin or no l")
    fins = values["nfin"] * values.get("nf", 1) * values.get("m", 1)
    if fins < 1 or fins != int(fins) or not 10e-9 <= values["l"] <= 10e-6:
        raise AreaError(f"{where}: {words[0]} has {fins} fins and l = {values['l']}")
    return (words[0], int(fins), values["l"])


def _capacitor(block, words, where):
    if len(words) != 4:
        raise AreaError(f"{where}: capacitor line '{' '.join(words)}' is not 'C a b value'")
    bank, wire = BANK_VALUE.match(words[3]), WIRE_VALUE.match(words[3])
    try:
        if bank:
            farads = spice_number(bank.group(1))
            if farads <= 0:
                raise AreaError(f"{where}: {words[0]} is {farads} F")
            block.units.append((words[0], farads))
        elif wire:
            spice_number(wire.group(1))
            block.wires.append(words[0])
        else:
            raise AreaError(f"{where}: {words[0]} = {words[3]} is neither a bank unit (cap_scale) "
                            "nor a wire load (wire_scale)")
    except NetlistError:
        raise AreaError(f"{where}: {words[0]} has an unreadable value {words[3]}") from None


def read_blocks(text, source="netlist"):
    """Every subcircuit of a netlist's text, each element counted as a transistor, a bank unit, a wire
    load or an instance. Any other line fails."""
    blocks, block = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source}, {block.name if block else 'top'}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if block or len(words) < 2:
                raise AreaError(f"{where}: unexpected '{line.strip()}'")
            block = Block(words[1], words[2:])
            continue
        if keyword == ".ends":
            if not block:
                raise AreaError(f"{source}: .ends outside a subcircuit")
            blocks[block.name] = block
            block = None
            continue
        if not block:
            raise AreaError(f"{source}: '{line.strip()}' outside a subcircuit")
        block.elements += 1
        first = keyword[0]
        if first == "n":
            block.transistors.append(_transistor(words, where))
        elif first == "c":
            _capacitor(block, words, where)
        elif first == "x":
            if len(words) < 3 or "=" in words[-1]:
                raise AreaError(f"{where}: instance line '{line.strip()}' names no subcircuit last")
            block.instances.append((words[0], words[-1]))
        else:
            raise AreaError(f"{where}: '{words[0]}' is no transistor, capacitor or instance")
    if block:
        raise AreaError(f"{source}: subcircuit {block.name} has no .ends")
    return blocks


def read_netlists(folder=SPICE):
    folder = Path(folder)
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise AreaError(f"no netlists in {folder}")
    blocks = {}
    for path in paths:
        for name, block in read_blocks(path.read_text(), path.name).items():
            if name in blocks:
                raise AreaError(f"subcircuit {name} is defined twice ({path.name})")
            blocks[name] = block
    return blocks


def instance_counts(blocks, top=TOP):
    """How many times each subcircuit is placed under top, top itself once."""
    if top not in blocks:
        raise AreaError(f"no subcircuit {top}")
    counts = {}

    def visit(name, times, path):
        if name in path:
            raise AreaError(f"subcircuit {name} contains itself")
        if name not in blocks:
            raise AreaError(f"{path[-1]} places {name}, which no netlist defines")
        counts[name] = counts.get(name, 0) + times
        for _, child in blocks[name].instances:
            visit(child, times, path + [name])

    visit(top, 1, [])
    return counts


# Geometry

def device_area(fins, length):
    """Footprint of one device in m^2, without wells and routing."""
    stack = max(1, round(length / GATE_LENGTH))
    finger_fins = min(fins, FINGER_FINS)
    fingers = math.ceil(fins / finger_fins)
    width = (fingers * stack + 1 + 2 * BREAK_PITCHES) * GATE_PITCH
    height = (finger_fins + ROW_SPACE_PITCHES) * FIN_PITCH
    return width * height


def unit_fins(farads, charge_per_fin, swing):
    """Fins of UNIT_LENGTH gate that hold a unit's charge over the swing."""
    if charge_per_fin <= 0 or swing <= 0:
        raise AreaError(f"gate charge per fin {charge_per_fin} C over {swing} V gives no capacitance")
    return math.ceil(farads * swing / charge_per_fin - 1e-9)


def block_area(block, charge_per_fin, swing, factor=LAYOUT_FACTOR):
    """Area of one placement of a block in m^2, the layout factor included, and its unit fins."""
    devices = sum(device_area(fins, length) for _, fins, length in block.transistors)
    fins = [unit_fins(farads, charge_per_fin, swing) for _, farads in block.units]
    units = sum(device_area(count, UNIT_LENGTH) for count in fins)
    return (devices + units) * factor, sum(fins)


def estimate(blocks, charge_per_fin, swing, top=TOP, factor=LAYOUT_FACTOR):
    """Area in um^2 of every block that holds devices, over all its placements, and the unit fins."""
    counts = instance_counts(blocks, top)
    areas, unit_total = {}, 0
    for name, count in counts.items():
        block = blocks[name]
        if not block.transistors and not block.units:
            continue
        area, fins = block_area(block, charge_per_fin, swing, factor)
        areas[name] = area * count * 1e12
        unit_total += fins * count
    if not areas:
        raise AreaError(f"{top} holds no device")
    return areas, unit_total


# Gate charge

def probe_deck(header, vdd):
    return f"""* gate charge of {UNIT_MODEL}, l = {UNIT_LENGTH * 1e9:.0f} nm, {PROBE_FINS} fins
.include {header}
Vgate gate 0 pwl(0 0 {PROBE_RAMP:.3e} {vdd:.4f})
Nprobe 0 gate 0 0 {UNIT_MODEL} l={UNIT_LENGTH * 1e9:.0f}n nfin={PROBE_FINS}
.control
tran {PROBE_STEP:.1e} {PROBE_RAMP:.3e}
meas tran charge integ i(vgate) from=0 to={PROBE_RAMP:.3e}
print charge
.endc
.end
"""


def probe_charge(log_text):
    """Gate charge per fin in C from the probe's log. The source delivers the gate's charge, so ngspice
    gives it a negative current."""
    values = spice.figures(log_text)
    if "charge" not in values:
        raise AreaError("the gate charge probe printed no charge")
    charge = -values["charge"] / PROBE_FINS
    if not 1e-19 < charge < 1e-15:
        raise AreaError(f"gate charge of {charge:.3e} C a fin is not a plausible gate")
    return charge


def measure_charge(folder, header, vdd):
    try:
        log = spice.run(probe_deck(header, vdd), folder, "gate_charge", timeout_s=120)
    except spice.SimulationError as error:
        raise AreaError(str(error)) from error
    return probe_charge(log)


# Bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"area: run under signoff; missing {', '.join(missing)}", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        blocks = read_netlists()
        charge = measure_charge(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], vdd)
        areas, fins = estimate(blocks, charge, vdd)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    for name, area in areas.items():
        print(f"area_{name}_um2 = {area:.3f}")
    print(f"area_analog_um2 = {sum(areas.values()):.3f}")
    print(f"unit_cap_per_fin_af = {charge / vdd * 1e18:.3f}")
    print(f"unit_fins = {fins}")
    print(f"layout_factor = {LAYOUT_FACTOR}")
    print(f"bench_cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
