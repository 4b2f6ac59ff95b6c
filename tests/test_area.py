"""Tests of the area estimate on small netlists with hand-worked answers and on the product's own."""

import re
from pathlib import Path

import pytest

from moltick import area

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

# 0.1 fF a fin over a 0.5 V swing, so a 1 fF unit takes 10 fins
CHARGE_PER_FIN = 0.05e-15
SWING = 0.5


def small():
    return area.read_blocks((CASES / "area_small.sp").read_text(), "area_small.sp")


# Geometry

def test_device_footprints_by_hand():
    # 4 fins, one gate: (1 gate + 1 + 2 breaks) x 54 nm by (4 + 1) x 27 nm
    assert area.device_area(4, 20e-9) == pytest.approx(216e-9 * 135e-9)
    # 40 fins of l = 40n: 3 fingers of 16, 16 and 8 fins, 2 gates each
    assert area.device_area(40, 40e-9) == pytest.approx(486e-9 * 459e-9)
    # a longer channel costs pitches, more fins cost height
    assert area.device_area(1, 80e-9) > area.device_area(1, 20e-9)
    assert area.device_area(8, 20e-9) > area.device_area(4, 20e-9)


def test_unit_fins():
    assert area.unit_fins(1e-15, CHARGE_PER_FIN, SWING) == 10
    assert area.unit_fins(1.01e-15, CHARGE_PER_FIN, SWING) == 11
    with pytest.raises(area.AreaError):
        area.unit_fins(1e-15, -CHARGE_PER_FIN, SWING)


def test_small_netlist_known_answer():
    blocks = small()
    areas, fins = area.estimate(blocks, CHARGE_PER_FIN, SWING, top="top", factor=1.0)
    leaf = (216 * 135 + 486 * 459) * 1e-6            # um^2 a placement
    bank = (216 * 54 + 378 * 297) * 1e-6             # switch, and 10 fins of l = 80n
    assert areas["leaf"] == pytest.approx(2 * leaf)
    assert areas["bank"] == pytest.approx(bank)
    assert "top" not in areas
    assert fins == 10
    scaled, _ = area.estimate(blocks, CHARGE_PER_FIN, SWING, top="top", factor=2.5)
    assert sum(scaled.values()) == pytest.approx(2.5 * (2 * leaf + bank))


def test_small_netlist_counts_every_element():
    blocks = small()
    assert area.instance_counts(blocks, "top") == {"top": 1, "leaf": 2, "bank": 1}
    assert [name for name, _, _ in blocks["leaf"].transistors] == ["Nn", "Np"]
    assert blocks["leaf"].transistors[1][1] == 40
    assert blocks["bank"].units == [("Cunit", pytest.approx(1e-15))]
    assert blocks["bank"].wires == ["Cw_plate"]
    assert blocks["top"].wires == ["Cw_top"]


# Inputs that must fail

def test_garbled_transistor_fails():
    with pytest.raises(area.AreaError, match="nfin"):
        area.read_blocks((CASES / "area_garbled.sp").read_text(), "area_garbled.sp")


def test_unknown_element_fails():
    with pytest.raises(area.AreaError, match="Rload"):
        area.read_blocks((CASES / "area_unknown.sp").read_text(), "area_unknown.sp")


@pytest.mark.parametrize("line, words", [
    ("Nn out in vss vss nmos_lvt nfin=4", "no nfin or no l"),
    ("Nn out in vss vss nmos_lvt l=20n nfin=4 nf", "unreadable parameter"),
    ("Nn out in vss vss nmos_lvt l=20q nfin=4", "not a number"),
    ("Cx a b 1f", "neither a bank unit"),
    ("Cx a b {1x*cap_scale}", "unreadable value"),
    ("xsub", "names no subcircuit"),
    ("xsub a n=2", "names no subcircuit"),
])
def test_bad_lines_fail(line, words):
    with pytest.raises(area.AreaError, match=words):
        area.read_blocks(f".subckt leaf a b\n{line}\n.ends leaf\n", "case")


def test_unclosed_subcircuit_fails():
    with pytest.raises(area.AreaError, match="no .ends"):
        area.read_blocks(".subckt leaf a b\nNn a b a a nmos_lvt l=20n nfin=1\n", "case")


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(area.AreaError, match="no netlists"):
        area.read_netlists(tmp_path)


def test_missing_subcircuit_fails():
    blocks = area.read_blocks(".subckt top a\nxone a absent\n.ends top\n", "case")
    with pytest.raises(area.AreaError, match="absent"):
        area.instance_counts(blocks, "top")
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.instance_counts(blocks, "moltick")


# Gate charge probe

def test_probe_log_gives_charge_per_fin():
    charge = area.probe_charge((CASES / "area_probe.log").read_text())
    assert charge == pytest.approx(7.921e-17)


@pytest.mark.parametrize("text", [
    "no figure here\n",
    "charge = 7.921000e-15\n",          # the wrong sign: the gate gave charge back
    "charge = -7.921000e-10\n",         # no gate holds this
])
def test_bad_probe_log_fails(text):
    with pytest.raises(area.AreaError):
        area.probe_charge(text)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert area.main() == 1


# The product's netlists

def element_lines(text):
    """Element lines of a netlist by a plain count, continuations joined."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped and not stripped.startswith(("*", "+", ".")):
            count += 1
    return count


def test_product_netlists_leave_nothing_uncounted():
    blocks = area.read_netlists(ROOT / "spice")
    paths = sorted((ROOT / "spice").glob("*.sp"))
    assert {path.stem for path in paths} <= set(blocks)
    for path in paths:
        block = blocks[path.stem]
        counted = len(block.transistors) + len(block.units) + len(block.wires) + len(block.instances)
        assert counted == block.elements == element_lines(path.read_text()), path.name
        transistors = len(re.findall(r"^N", path.read_text(), re.MULTILINE))
        assert len(block.transistors) == transistors, path.name

    assert len(blocks["fine_bank"].units) == 128
    assert len(blocks["band_bank"].units) == 12
    counts = area.instance_counts(blocks)
    assert counts["div2"] == 2
    expected = {"ring", "prop_bank", "fine_bank", "band_bank", "pfd", "div2", "divcount", "iref", "outbuf"}
    areas, fins = area.estimate(blocks, CHARGE_PER_FIN, SWING)
    assert set(areas) == expected
    assert all(value > 0 for value in areas.values())
    # 128 fine units of 1.6 fF and 3 x 442.5 fF of band units at 0.1 fF a fin
    assert fins == 128 * 16 + 3 * (295 + 590 + 1180 + 2360)
