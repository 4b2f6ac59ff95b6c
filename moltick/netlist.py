"""Bench netlists: the cells with the fine bank's units merged where they share a node and a drive."""

import math
import re
from pathlib import Path

import numpy as np

FINE_UNITS = 128
RING_NODES = ("n1", "n2", "n3")
SCALED = ("nfin", "asej", "adej", "psej", "pdej")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(RuntimeError):
    """A netlist that cannot be merged as asked."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Start and end offsets of a subcircuit's text, .ends line included."""
    start = re.search(rf"^\.subckt\s+{name}\b", text, re.IGNORECASE | re.MULTILINE)
    end = re.search(rf"^\.ends\s+{name}\b.*$", text, re.IGNORECASE | re.MULTILINE)
    if not start or not end or end.start() < start.start():
        raise NetlistError(f"no subcircuit {name}")
    return start.start(), end.end()


def unit_template(body):
    """The element lines of one fine unit with its index and ring node as fields, checked against
    every unit. A bank whose units differ is never merged."""
    elements = [line.split() for line in logical_lines(body)
                if line.strip() and not line.lstrip().startswith(("*", "."))]
    units = {}
    for words in elements:
        plates = [word for word in words[1:] if re.fullmatch(r"plate\d+", word)]
        if len(plates) != 1:
            raise NetlistError(f"fine bank element {words[0]} is not on one unit's plate")
        units.setdefault(int(plates[0][5:]), []).append(words)
    if sorted(units) != list(range(FINE_UNITS)):
        raise NetlistError(f"the fine bank holds units {sorted(units)[:3]}..., not 0 to {FINE_UNITS - 1}")

    def generalise(index, words):
        node = [word for word in words[1:] if word in RING_NODES]
        fields = []
        for word in words:
            if word in RING_NODES:
                fields.append("{node}")
            else:
                fields.append(re.sub(rf"(?<=[a-z_]){index}$", "{index}", word))
        return fields, node

    template = [generalise(0, words)[0] for words in units[0]]
    nodes = []
    for index in range(FINE_UNITS):
        general = [generalise(index, words) for words in units[index]]
        if [fields for fields, _ in general] != template:
            raise NetlistError(f"fine unit {index} differs from unit 0")
        found = {node for _, node_list in general for node in node_list}
        if len(found) != 1:
            raise NetlistError(f"fine unit {index} is not on one ring node")
        nodes.append(found.pop())
    return template, nodes


def scaled_element(fields, count):
    """One element standing for count equal ones in parallel."""
    words = list(fields)
    kind = words[0][0].lower()
    if kind == "c":
        value = words[3]
        words[3] = f"{{{count}*({value[1:-1]})}}" if value.startswith("{") else f"{{{count}*{value}}}"
    elif kind == "n":
        for position, word in enumerate(words):
            name, _, value = word.partition("=")
            if name.lower() in SCALED:
                words[position] = f"{name}={count * spice_number(value):.6g}"
    else:
        raise NetlistError(f"no rule to merge element {words[0]}")
    return words


def merged_fine_bank(text, keys):
    """The fine_bank subcircuit with the units that sit on one ring node and carry equal keys merged
    into one unit of their summed size, gated from the first unit's line. Equal keys must mean equal
    drive through the whole run, because the other units' lines are left open inside the bank."""
    if len(keys) != FINE_UNITS:
        raise NetlistError(f"{len(keys)} keys for {FINE_UNITS} fine units")
    start, end = subcircuit(text, "fine_bank")
    block = text[start:end]
    lines = logical_lines(block)
    header, body = lines[0], "\n".join(lines[1:-1])
    template, nodes = unit_template(body)

    groups = {}
    for index in range(FINE_UNITS):
        groups.setdefault((nodes[index], keys[index]), []).append(index)
    out = [header, "* units on one ring node with one drive, merged for this bench"]
    for members in sorted(groups.values()):
        first = members[0]
        label = plate_node(members)[len("plate"):]
        for fields in template:
            words = [word.replace("{node}", nodes[first]) for word in fields]
            words = [word.replace("{index}", str(first)) if word.startswith("fine") and not word.startswith("fine_")
                     else word.replace("{index}", label) for word in words]
            if len(members) > 1:
                words = scaled_element(words, len(members))
            out.append(" ".join(words))
    out.append(lines[-1])
    return text[:start] + "\n".join(out) + text[end:], sorted(groups.values())


def plate_node(members):
    """The plate node of a fine unit, single or merged from the given units."""
    return f"plate{'m' if len(members) > 1 else ''}{members[0]}"


def reduced_cells(env, keys, name):
    """The cells netlist with the fine bank merged by keys, written beside the bench's runs, and the
    unit indices of each merged unit."""
    text = Path(env["netlist"]).read_text()
    merged, groups = merged_fine_bank(text, keys)
    path = Path(env["folder"]) / f"{name}_cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(merged)
    return path, groups


def static_keys(code):
    """Keys of a bank held at code: the units below it on, the rest off."""
    return ["on" if index < code else "off" for index in range(FINE_UNITS)]


def window_keys(code, span):
    """Keys for a run whose code stays within span units of code: the units near it kept single."""
    low, high = int(math.floor(code)) - span, int(math.floor(code)) + span + 1
    return ["on" if index < low else "off" if index >= high else index for index in range(FINE_UNITS)]


def transistor_lines(text, name):
    """Offsets and words of the transistor lines of one subcircuit, in netlist order."""
    start, end = subcircuit(text, name)
    found, offset = [], start
    for line in text[start:end].splitlines(keepends=True):
        words = line.split()
        if words and words[0][0] in "Nn" and not line.startswith("+"):
            found.append((offset, len(line.rstrip("\n")), words))
        offset += len(line)
    return found


def with_mismatch(text, names, seed, sigma_one_fin):
    """The netlist with a delvtrand on every transistor of the named subcircuits, drawn from a normal
    distribution of sigma_one_fin / sqrt(nfin), and the draws by device. The draws follow the
    netlist's order, so a seed gives the same case on every machine."""
    generator = np.random.default_rng(seed)
    edits, draws = [], {}
    for name in names:
        for offset, length, words in transistor_lines(text, name):
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise NetlistError(f"{name}.{words[0]} gives no single nfin")
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise NetlistError(f"{name}.{words[0]} already has a delvtrand")
            shift = float(generator.normal()) * sigma_one_fin / math.sqrt(spice_number(fins[0].split("=")[1]))
            draws[f"{name}.{words[0]}"] = shift
            line = text[offset:offset + length]
            body, comment = (line.split(" $ ", 1) + [""])[:2]
            edits.append((offset, length, body.rstrip() + f" delvtrand={shift:.6e}" + (f"  $ {comment}" if comment else "")))
    for offset, length, line in sorted(edits, reverse=True):
        text = text[:offset] + line + text[offset + length:]
    return text, draws
