"""Logic bench: every case in tests/cases/logic, with the logic on Verilator closed around the model."""

import os
import resource
import sys
from pathlib import Path

from moltick import harness, model

CASES = harness.ROOT / "tests" / "cases" / "logic"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timings(case, record):
    """Cold start and relock of a case as text, where it asks for them."""
    text = ""
    marks = record.get("marks", {})
    try:
        if "cold_start_us" in case.expect and "start" in marks:
            text += f", cold start {harness.cold_start_seconds(record, marks['start']) * 1e6:.3f} us"
        if "relock_us" in case.expect and "wake" in marks:
            seconds = harness.settle_time(record["time_s"], record["phase_error_s"], marks["wake"])
            text += f", relock {seconds * 1e6:.3f} us"
    except harness.HarnessError as error:
        text += f", not measured: {error}"
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or harness.BUILD / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    # cases
    paths = sorted(CASES.glob("*.toml"))
    if not paths:
        print(f"logic: no case files in {CASES}", file=sys.stderr)
        return 1
    try:
        cases = [harness.load_case(path) for path in paths]
    except harness.CaseError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # runs on the typical parameters
    params = model.Parameters.typical()
    try:
        records = harness.run_cases(cases, params, folder / "cases")
    except harness.HarnessError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    latencies = []
    for case, record in zip(cases, records):
        try:
            misses = harness.judge(case, record)
        except harness.HarnessError as error:
            misses = [f"not measured: {error}"]
        failures += bool(misses)
        print(f"{case.name}: {'miss' if misses else 'pass'}{timings(case, record)}", file=sys.stderr)
        for miss in misses:
            print(f"    {miss}", file=sys.stderr)
        if any(event.action == "probe" for event in case.events) and not record.get("error"):
            try:
                latencies.append(harness.latency_of(record, case.divide)[0])
            except harness.HarnessError as error:
                print(f"    no latency: {error}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    status = 0
    if len(latencies) == 1:
        print(f"latency_cycles = {latencies[0]:.2f}")
        print(f"latency_error_cycles = {latencies[0] - params.latency_cycles:+.2f}")
    else:
        print(f"logic: {len(latencies)} latency measurements, one needed", file=sys.stderr)
        status = 1

    # reset test in Icarus
    try:
        from moltick import logic_rtl
        (folder / "reset").mkdir(parents=True, exist_ok=True)
        unknowns = logic_rtl.reset_unknowns(folder / "reset")
    except Exception as error:  # noqa: BLE001 - a reset test that cannot run must fail the bench
        print(f"logic: the reset test did not run: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1
    else:
        print(f"reset_unknowns = {int(unknowns)}")

    print(f"logic: {cpu_seconds():.1f} s of CPU", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
