"""Flow bench: the stock ORFS flow on moltick_logic, then its timing, power and area."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "moltick_logic"
CELL_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v"]

# time-outs in seconds, twice the wall time seen (the flow took up to 15 minutes, on the sparse
# floorplan of a planted fault, and the rest seconds)
FLOW_LIMIT_S = 1800
STEP_LIMIT_S = 300

# Below this share of annotated pins the power would rest on default activities.
LEAST_ANNOTATED = 0.95

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# parsers

def worst_slack(text, kind):
    """Worst slack in ps from OpenSTA's report_worst_slack, kind "max" (setup) or "min" (hold)."""
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} lines of 'worst slack {kind}', not one")
    match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", lines[0].strip())
    if not match:
        raise FlowError(f"unreadable slack line: {lines[0]!r}")
    return float(match.group(1))


def power_totals(text):
    """Internal, switching, leakage and total power in W from report_power's Total row."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FlowError("no power table")
    rows = [line for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} Total rows in the power table, not one")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%",
                         rows[0].strip())
    if not match:
        raise FlowError(f"unreadable power row: {rows[0]!r}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        raise FlowError(f"power row does not add up: {rows[0]!r}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def annotated_share(text):
    """Share of pins whose activity came from the VCD, from report_activity_annotation."""
    found = {}
    for key in ("vcd", "unannotated"):
        match = re.search(rf"^{key}\s+(\d+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"no '{key}' count in the activity annotation")
        found[key] = int(match.group(1))
    pins = found["vcd"] + found["unannotated"]
    if pins == 0:
        raise FlowError("no pins in the activity annotation")
    return found["vcd"] / pins


def router_violations(log_text):
    """Violations left by the detailed router: its last iteration's count, once it finished."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    if "Elapsed time:" not in log_text:
        raise FlowError("the detailed router's log has no end")
    return int(counts[-1])


def drc_violations(report_text):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    count = 0
    for line in report_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|congestion information:|bbox = |comment:)", stripped):
            raise FlowError(f"unreadable DRC report line: {line!r}")
    return count


def figures(text, names):
    """The "name = number" lines asked for, each present exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"{len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {values[0]!r}") from None
    return found


def worst(corners):
    """Worst (least) slack of a {corner: slack} map, with the corner it came from."""
    if not corners:
        raise FlowError("no corners timed")
    corner = min(corners, key=lambda name: corners[name])
    return corners[corner], corner


# steps

def run(command, log, timeout, env=None, cwd=ROOT):
    with open(log, "w") as stream:
        try:
            result = subprocess.run([str(part) for part in command], stdout=stream,
                                    stderr=subprocess.STDOUT, cwd=cwd, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} timed out after {timeout} s (log {log})") from None
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with code {result.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def flow_variable(work, name, folder):
    text = run([FLOW / "run.sh", work, f"print-{name}"], folder / f"print_{name}.log", 120)
    match = re.search(rf"^{name}: (.*)$", text, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"ORFS gives no {name}")
    return match.group(1).split()


def openroad(script, env_extra, log):
    env = dict(os.environ, **env_extra)
    return run(["openroad", "-no_init", "-threads", "1", "-exit", script], log, STEP_LIMIT_S, env)


def need(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path)


def simulate(results, folder, standby):
    """Activity of the routed netlist from reset into TRACK, then tracking or standby."""
    cells = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell"
    run_folder = folder / ("standby_sim" if standby else "tracking_sim")
    run_folder.mkdir(parents=True, exist_ok=True)
    image = run_folder / "tracking_tb.vvp"
    run(["iverilog", "-g2005", "-o", image, FLOW / "tracking_tb.v", need(results / "6_final.v"),
         *(need(cells / name) for name in CELL_MODELS)], run_folder / "iverilog.log", STEP_LIMIT_S)
    text = run(["vvp", "-n", image, *(["+standby"] if standby else [])], run_folder / "vvp.log",
               STEP_LIMIT_S, cwd=run_folder)
    window = "standby" if standby else "tracking"
    if f"tracking_tb: {window} window of" not in text:
        raise FlowError(f"the {window} simulation did not reach its window (log {run_folder / 'vvp.log'})")
    return need(run_folder / "activity.vcd")


def main():
    started = cpu_seconds()
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    work = folder / "orfs"
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    try:
        # the flow, afresh
        if work.exists():
            shutil.rmtree(work)
        folder.mkdir(parents=True, exist_ok=True)
        run([FLOW / "run.sh", work], folder / "orfs.log", FLOW_LIMIT_S)
        odb = need(results / "6_final.odb")
        spef = need(results / "6_final.spef")

        # setup and hold at the slow and fast corners, one loaded at a time
        setup, hold = {}, {}
        for corner in ("slow", "fast"):
            libraries = flow_variable(work, f"{corner.upper()}_LIB_FILES", folder)
            text = openroad(FLOW / "timing.tcl", {
                "MOLTICK_ODB": str(odb), "MOLTICK_SPEF": str(spef), "MOLTICK_SDC": str(FLOW / "constraints.sdc"),
                "MOLTICK_LIBS": " ".join(libraries)}, folder / f"timing_{corner}.log")
            setup[corner] = worst_slack(text, "max")
            hold[corner] = worst_slack(text, "min")

        # routing
        violations = max(router_violations(need(logs / "5_2_route.log").read_text(errors="replace")),
                         drc_violations(need(reports / "5_route_drc.rpt").read_text(errors="replace")))

        # power at the typical corner from the routed netlist's own simulation
        typical = flow_variable(work, "TC_NLDM_LIB_FILES", folder)
        power = {}
        area = None
        for mode in ("tracking", "standby"):
            vcd = simulate(results, folder, mode == "standby")
            text = openroad(FLOW / "power.tcl", {
                "MOLTICK_ODB": str(odb), "MOLTICK_SPEF": str(spef), "MOLTICK_LIBS": " ".join(typical),
                "MOLTICK_MODE": mode, "MOLTICK_VCD": str(vcd), "MOLTICK_SCOPE": "tracking_tb/dut"},
                folder / f"power_{mode}.log")
            share = annotated_share(text)
            if share < LEAST_ANNOTATED:
                raise FlowError(f"only {share:.1%} of pins annotated from the {mode} simulation")
            power[mode] = power_totals(text)
            area = figures(text, ["area_um2", "cells", "core_area_um2", "die_area_um2"])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup_ps, setup_corner = worst(setup)
    hold_ps, hold_corner = worst(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    print(f"setup_slack_ns = {setup_ps / 1000:.4f}")
    print(f"hold_slack_ns = {hold_ps / 1000:.4f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner] / 1000:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power['tracking']['total'] * 1e3:.4f}")
    print(f"standby_uw = {power['standby']['total'] * 1e6:.3f}")
    print(f"leakage_uw = {power['standby']['leakage'] * 1e6:.3f}")
    print("activity_from_sim = 1")
    print(f"area_um2 = {area['area_um2']:.1f}")
    print(f"cells = {area['cells']:.0f}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"die_area_um2 = {area['die_area_um2']:.1f}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
