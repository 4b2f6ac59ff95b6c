"""Integral path: the logic testbench on Verilator and Icarus, and the d_cosim smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
SOURCES = [ROOT / "rtl" / "integral.sv", ROOT / "tests" / "logic" / "integral_tb.sv"]
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

FOUT_PS = 250
SD_PS = 4 * FOUT_PS
RATIOS = (12, 14, 16, 18, 20)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, log, timeout):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(output)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited with {result.returncode}, see {log}\n{output[-3000:]}")
    return output


def verilator_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # -fno-life: Verilator 5.046 drops increments of a module variable made in a loop around a
    # timed task call, which left the sweep count at zero.
    run([tool("verilator"), "--binary", "--timing", "--timescale", "1ps/1ps", "--no-sched-zero-delay",
         "-fno-life", "-Wno-WIDTHEXPAND", "-j", "2", "--Mdir", folder, "--top-module", "integral_tb",
         "-o", "integral_tb", *SOURCES], ROOT, folder.parent / "verilator_build.log", 900)
    return [folder / "integral_tb"]


def icarus_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", folder / "integral_tb.vvp", *SOURCES], ROOT,
        folder.parent / "icarus_build.log", 300)
    # Icarus is about 40 times slower, so it sweeps early in 50 ps steps instead of 10 ps.
    return [tool("vvp"), "-n", folder / "integral_tb.vvp", "+early_step=50"]


def check_output(text):
    result = re.search(r"^integral_tb result: checks=(\d+) failures=(\d+)$", text, re.MULTILINE)
    assert result, "testbench did not finish"
    misses = [line for line in text.splitlines() if line.startswith("MISS")]
    assert int(result.group(2)) == 0, "\n".join(misses)
    assert int(result.group(1)) > 50000

    # fb edge to acc: the fall at 2 * floor(N / 4) fout/2 periods, then one to two clk_sd
    # edges for the synchroniser and one more for the accumulator
    for ratio in RATIOS:
        line = re.search(rf"^latency N={ratio}: fb edge to acc (\d+)\.\.(\d+) ps .* to fine (\d+)\.\.(\d+) ps"
                         rf".* early read (\d+) ps", text, re.MULTILINE)
        assert line, f"no latency at N={ratio}"
        acc_low, acc_high, fine_low, fine_high, read = (int(value) for value in line.groups())
        fall = (ratio // 4) * 2 * FOUT_PS
        assert fall + 2 * SD_PS < acc_low <= acc_high <= fall + 3 * SD_PS
        assert (fine_low, fine_high) == (acc_low + 2 * SD_PS, acc_high + 2 * SD_PS)
        assert read <= 2 * SD_PS

    # R20: early flipped between its capture and the clk_sd update in every one of these cases
    late = re.search(r"^late change: (\d+) cases", text, re.MULTILINE)
    assert late and int(late.group(1)) >= 200, "no late-change cases"

    for line in re.findall(r"^sigma-delta .*$", text, re.MULTILINE):
        mean, expected = (float(value) for value in re.findall(r"(\d+\.\d+)", line)[-2:])
        assert abs(mean - expected) < 0.25 / 1024, line


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
def test_integral(simulator):
    folder = BUILD / simulator / "obj"
    if folder.exists():
        shutil.rmtree(folder)
    command = verilator_bench(folder) if simulator == "verilator" else icarus_bench(folder)
    output = run(command, ROOT, BUILD / simulator / "integral_tb.log", 900)
    print("\n".join(line for line in output.splitlines()
                    if line.startswith(("sweep", "late change", "latency", "sigma-delta", "integral_tb"))))
    check_output(output)


def test_check_output_catches_misses():
    good = "\n".join(
        [f"latency N={ratio}: fb edge to acc {fall + 2001}..{fall + 3000} ps (mean 1, 1 reference cycles),"
         f" to fine {fall + 4001}..{fall + 5000} ps (mean 1, 1 reference cycles), early read 2000 ps"
         f" after capture at most" for ratio, fall in ((r, (r // 4) * 500) for r in RATIOS)]
        + ["late change: 500 cases with early flipped 10 to 1970 ps after its capture",
           "sigma-delta  64 +  256/1024: mean fraction 0.250496 LSB, expected 0.250488",
           "integral_tb result: checks=60000 failures=0"])
    check_output(good)
    for broken in (good.replace("failures=0", "failures=1"),
                   good.replace("integral_tb result", "integral_tb stopped"),
                   good.replace("acc 4001", "acc 3001"),
                   good.replace("early read 2000", "early read 3000"),
                   good.replace("0.250496", "0.251496"),
                   good.replace("late change: 500", "late change: 0")):
        with pytest.raises(AssertionError):
            check_output(broken)


def test_cosim_smoke():
    tool("verilator")
    run([tool("make"), "-f", ROOT / "rtl" / "cosim.mk", "cosim"], ROOT, BUILD / "cosim_build.log", 900)
    output = run([tool("ngspice"), "-b", SMOKE_DECK], ROOT, BUILD / "cosim_smoke.log", 300)
    assert not re.search(r"error|too small|abort", output, re.IGNORECASE)
    measured = {name: float(value) for name, value in
                re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}

    # preset 60.0 at gear 0, early high until 30 ns: one unit more every fb period, then less
    assert measured["band3_on"] < 1e-9
    assert measured["fine59_on"] < 4e-9
    rises = [measured[f"fine{unit}_on"] for unit in range(60, 65)]
    assert 16.0e-9 < rises[0] < 16.6e-9
    for earlier, later in zip(rises, rises[1:]):
        assert later - earlier == pytest.approx(4e-9, abs=5e-12)
    assert measured["fine64_off"] - rises[-1] == pytest.approx(4e-9, abs=5e-12)
    assert measured["fine63_off"] - measured["fine64_off"] == pytest.approx(4e-9, abs=5e-12)
    assert measured["fine65_max"] < 0.01
