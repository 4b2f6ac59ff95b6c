import re
from pathlib import Path

import pytest

from moltick import netlist


def bank_of(text):
    start, end = netlist.subcircuit(text, "fine_bank")
    return netlist.logical_lines(text[start:end])


def elements(lines, prefix):
    return [line.split() for line in lines if line.startswith(prefix)]


def parameter(words, name):
    return netlist.spice_number(next(word.split("=")[1] for word in words if word.startswith(name + "=")))


def test_numbers():
    assert netlist.spice_number("136n") == pytest.approx(136e-9)
    assert netlist.spice_number("4.4e-16") == pytest.approx(4.4e-16)
    assert netlist.spice_number("2") == 2
    assert netlist.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("fins")


def test_static_code_merges_to_two_units_a_node(cells):
    text = Path(cells).read_text()
    merged, groups = netlist.merged_fine_bank(text, netlist.static_keys(65))
    lines = bank_of(merged)
    assert len(groups) == 6 and sorted(sum(groups, [])) == list(range(128))
    switches = elements(lines, "Nfine")
    capacitors = elements(lines, "Cfine")
    assert len(switches) == len(capacitors) == 6

    # 22 units on n1 below code 65 (0, 3, ..., 63), gated by unit 0's line
    on_n1 = next(words for words in switches if words[2] == "fine0")
    assert on_n1[0] == "Nfinem0" and on_n1[1] == "platem0"
    assert parameter(on_n1, "nfin") == 44
    assert parameter(on_n1, "psej") == pytest.approx(22 * 136e-9)
    assert parameter(on_n1, "asej") == pytest.approx(22 * 4.4e-16)
    cap = next(words for words in capacitors if words[2] == "platem0")
    assert cap[1] == "n1" and cap[3] == "{22*(1.6f*cap_scale)}"
    wire = next(words for words in elements(lines, "Cw_") if words[1] == "platem0")
    assert wire[3] == "{22*(0.15f*wire_scale)}"

    # the units above the code on n3 start at 65 and are gated by its line
    off_n3 = next(words for words in switches if words[2] == "fine65")
    assert parameter(off_n3, "nfin") == 2 * len(range(65, 128, 3))

    # every unit counted once, and the rest of the netlist untouched
    total = sum(parameter(words, "nfin") for words in switches)
    assert total == 2 * 128
    assert text.replace(text[slice(*netlist.subcircuit(text, "fine_bank"))], "") == \
        merged.replace(merged[slice(*netlist.subcircuit(merged, "fine_bank"))], "")


def test_window_keeps_single_units_near_the_code(cells):
    keys = netlist.window_keys(63.7, 8)
    assert keys[54] == "on" and keys[55] == 55 and keys[71] == 71 and keys[72] == "off"
    merged, groups = netlist.merged_fine_bank(Path(cells).read_text(), keys)
    lines = bank_of(merged)
    single = [words for words in elements(lines, "Nfine") if not words[0].startswith("Nfinem")]
    assert sorted(int(words[0][5:]) for words in single) == list(range(55, 72))
    assert len(groups) == 17 + 6
    assert "Cfine60 n1 plate60 {1.6f*cap_scale}" in [" ".join(words) for words in elements(lines, "Cfine")]


def test_units_with_one_key_a_node_merge_to_three(cells):
    _, groups = netlist.merged_fine_bank(Path(cells).read_text(), ["codes"] * 128)
    assert [members[:2] for members in groups] == [[0, 3], [1, 4], [2, 5]]


def test_unequal_units_are_never_merged(cells):
    text = Path(cells).read_text()
    changed = re.sub(r"(Nfine7 .*?)nfin=2", r"\1nfin=3", text)
    assert changed != text
    with pytest.raises(netlist.NetlistError, match="unit 7"):
        netlist.merged_fine_bank(changed, netlist.static_keys(10))
    with pytest.raises(netlist.NetlistError):
        netlist.merged_fine_bank(text, ["on"] * 127)
    with pytest.raises(netlist.NetlistError):
        netlist.merged_fine_bank("* no bank here\n", netlist.static_keys(10))


def test_reduced_cells_are_written_beside_the_runs(cells, tmp_path):
    env = {"netlist": cells, "folder": tmp_path / "run"}
    path, groups = netlist.reduced_cells(env, netlist.static_keys(0), "open")
    assert path == tmp_path / "run" / "open_cells.spice" and path.is_file()
    assert len(groups) == 3
