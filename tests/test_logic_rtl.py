"""The logic: synthesis, the reset test and directed cases in Icarus."""

import re
import shutil
import subprocess

import pytest

from moltick import logic_rtl

ROOT = logic_rtl.ROOT
BUILD = ROOT / "build" / "logic_rtl"
BENCH = ROOT / "tests" / "logic" / "moltick_logic_tb.sv"
FAULTS = ROOT / "tests" / "faults"
CASES = ("registers", "cold", "wake", "wake_n12", "slow_wake", "wake_search", "divide", "loss", "rails", "fail",
         "end_bands", "standby_start")


def patched_copy(folder, patch):
    """A copy of the logic's sources with one patch of tests/faults applied."""
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True, exist_ok=True)
    for source in logic_rtl.SOURCES:
        shutil.copy(source, copy / "rtl" / source.name)
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not installed")
    result = subprocess.run([tool, "-p1", "--forward", "-i", str(FAULTS / patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch} does not apply:\n{result.stdout}{result.stderr}")
    return [copy / "rtl" / source.name for source in logic_rtl.SOURCES]


def test_synthesis():
    cells = logic_rtl.synthesise(BUILD / "synthesis")
    print(f"cells = {cells}")
    assert 1000 < cells < 10000


def test_synthesis_fails_on_a_syntax_error(tmp_path):
    sources = patched_copy(tmp_path, "regs_syntax_error.patch")
    with pytest.raises(logic_rtl.LogicError):
        logic_rtl.synthesise(tmp_path / "synthesis", sources)


def test_cell_count():
    text = ("Build succeeded: 0 errors, 0 warnings\n"
            "=== moltick_logic ===\n\n     3199 wires\n     3701 cells\n       10   $_AND_\n")
    assert logic_rtl.cell_count(text) == 3701
    for broken in (text.replace("3701 cells", "cells"),
                   text.replace("=== moltick_logic ===", "=== regs ==="),
                   text.replace("Build succeeded: 0 errors", "Build failed: 1 errors"),
                   "ERROR: Module `moltick_logic' not found!\n" + text,
                   "rtl/regs.sv:40:29: error: expected expression\n" + text,
                   ""):
        with pytest.raises(logic_rtl.LogicError):
            logic_rtl.cell_count(broken)


def test_reset_unknowns():
    assert logic_rtl.reset_unknowns(BUILD / "reset") == 0


def test_reset_test_sees_an_unknown(tmp_path):
    sources = patched_copy(tmp_path, "sequencer_band_reset.patch")
    assert logic_rtl.reset_unknowns(tmp_path / "reset", sources) >= 2


def test_reset_test_fails_without_a_design(tmp_path):
    sources = [source for source in logic_rtl.SOURCES if source.name != "sequencer.sv"]
    with pytest.raises(logic_rtl.LogicError):
        logic_rtl.reset_unknowns(tmp_path / "reset", sources)


def test_count_unknowns():
    assert logic_rtl.count_unknowns("unknown band in reset\nreset_unknowns = 3\n") == 3
    assert logic_rtl.count_unknowns("reset_unknowns = 0\n") == 0
    for broken in ("", "reset_unknowns = \n", "reset_unknowns = x\n",
                   "reset_unknowns = 0\nreset_unknowns = 0\n"):
        with pytest.raises(logic_rtl.LogicError):
            logic_rtl.count_unknowns(broken)


@pytest.fixture(scope="module")
def bench_image():
    folder = BUILD / "cases"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "moltick_logic_tb.vvp"
    logic_rtl.run([logic_rtl.tool("iverilog"), "-g2012", "-o", image, "-s", "moltick_logic_tb",
                   *logic_rtl.SOURCES, BENCH], folder, "iverilog.log")
    return image


@pytest.mark.parametrize("name", CASES)
def test_case(bench_image, name):
    text = logic_rtl.run([shutil.which("vvp"), "-n", bench_image, f"+case={name}"], bench_image.parent,
                         f"{name}.log")
    print("\n".join(line for line in text.splitlines() if not line.startswith("VCD")))
    result = re.search(rf"^moltick_logic_tb {name}: checks=(\d+) failures=(\d+)$", text, re.MULTILINE)
    assert result, "testbench did not finish"
    misses = [line for line in text.splitlines() if line.startswith("MISS")]
    assert int(result.group(2)) == 0, "\n".join(misses)
    assert int(result.group(1)) >= 2
