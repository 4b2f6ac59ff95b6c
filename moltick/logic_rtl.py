"""Synthesis check and Icarus reset test of the logic (moltick_logic)."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "moltick_logic"
SOURCES = [ROOT / "rtl" / name for name in
           ("integral.sv", "regs.sv", "band_search.sv", "lock_detect.sv", "sequencer.sv", "moltick_logic.sv")]
RESET_BENCH = ROOT / "tests" / "logic" / "moltick_logic_reset_tb.sv"
TIMEOUT_S = 600


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, log_name):
    """Run a tool in folder, keep its output in log_name and raise if it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran over {TIMEOUT_S} s") from error
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return text


def cell_count(text):
    """Cells of the top from a Yosys log that ends with 'stat'; raise on any error in it."""
    errors = [line for line in text.splitlines() if re.search(r"^ERROR|: error:", line)]
    if errors:
        raise LogicError("synthesis: " + errors[0].strip())
    if not re.search(r"Build succeeded: 0 errors", text):
        raise LogicError("synthesis: read_slang did not report a clean build")
    counts = re.findall(rf"=== {TOP} ===.*?^\s+(\d+) cells$", text, re.MULTILINE | re.DOTALL)
    if not counts:
        raise LogicError("synthesis: no cell count for " + TOP)
    return int(counts[-1])


def synthesise(folder, sources=SOURCES):
    """Generic Yosys synthesis of the logic; return the cell count, raise on any error."""
    folder = Path(folder)
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {TOP}\n"
              f"synth -top {TOP} -flatten\n"
              f"check -assert\n"
              f"write_verilog -noattr {TOP}_generic.v\n"
              f"stat\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "synthesise.ys").write_text(script)
    text = run([tool("yosys"), "-s", "synthesise.ys"], folder, "yosys.log")
    return cell_count(text)


def count_unknowns(text):
    """The count printed by the reset testbench; raise when it is missing or garbled."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError("reset test: no single 'reset_unknowns = N' line")
    return int(found[0])


def reset_unknowns(folder, sources=SOURCES):
    """Outputs of moltick_logic that are X or Z in and after reset, from the Icarus reset test."""
    folder = Path(folder)
    image = folder / "reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", image, "-s", "moltick_logic_reset_tb", *sources, RESET_BENCH],
        folder, "iverilog.log")
    text = run([tool("vvp"), "-n", image], folder, "reset_tb.log")
    return count_unknowns(text)


if __name__ == "__main__":
    target = ROOT / "build" / "logic_rtl"
    print(f"cells = {synthesise(target / 'synthesis')}")
    print(f"reset_unknowns = {reset_unknowns(target / 'reset')}")
