"""Cocotb harness that closes moltick_logic around the phase-domain model, on Verilator."""

import math
import os
import pickle
import sys
import tomllib
import traceback
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "harness"
TOPLEVEL = "moltick_logic"

REGISTERS = {"CTRL": 0, "DIV": 1, "BAND": 2, "PROP0": 3, "PROP1": 4, "PROP2": 5, "PROP3": 6,
             "STATUS": 7, "CODES": 8, "UNMAPPED": 12}
STATES = ("OFF", "START", "SEARCH", "ACQUIRE", "TRACK", "STANDBY", "WAKE", "FAIL")
CTRL_START = 1
CTRL_STANDBY = 2
DIV_RESET = 2
FINE_UNITS = 128
DIVIDES = (12, 14, 16, 18, 20)

SETTLE_WINDOW_S = 25e-12
SETTLE_CYCLES = 20
RESET_CYCLES = 4
STOP_MARGIN_CYCLES = 20
PROBE_RUNS = (3, 12)              # shortest and longest run of equal decisions in the latency probe
PROBE_EARLY_DELAY_S = 50e-12      # where a probe decision is latched, after the reference edge
ACC_FRACTION_BITS = 10
FINE_PIPELINE_SD = 2              # clk_sd edges from the accumulator to the fine code
PROBE_SETTLE = 100                # probe cycles left out of the fit while a raised gear steps back
IREF_LOW_S = 30e-9                # iref_en low before each fast start of the reference

JOBS_VARIABLE = "MOLTICK_HARNESS_JOBS"
RESULTS_VARIABLE = "MOLTICK_HARNESS_RESULTS"


class HarnessError(Exception):
    """A case or record that cannot be run or measured, so that it never reads as a pass."""


class CaseError(HarnessError):
    pass


# Measurements

def _series(times, values, name):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise HarnessError(f"{name}: times and values must be 1-D arrays of one length")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise HarnessError(f"{name}: times must be finite and rising")
    return times, values


def settle_time(times, errors, since, window=SETTLE_WINDOW_S, cycles=SETTLE_CYCLES):
    """Seconds from since until the phase error has stayed within +-window for cycles reference
    cycles, counted to the last cycle of that run, or inf when it never does.

    A cycle without a phase error (NaN, the ring or counter stopped) breaks the run."""
    times, errors = _series(times, errors, "settle_time")
    inside = (times >= since) & (np.abs(np.nan_to_num(errors, nan=np.inf)) <= window)
    run = 0
    for index, good in enumerate(inside):
        run = run + 1 if good else 0
        if run >= cycles:
            return float(times[index] - since)
    return math.inf


def lock_time(times, locked, since):
    """Seconds from since until the locked flag is first high, or inf."""
    times, locked = _series(times, locked, "lock_time")
    if not np.all(np.isin(locked, (0.0, 1.0))):
        raise HarnessError("lock_time: the locked flag must be 0 or 1")
    hits = np.flatnonzero((times >= since) & (locked == 1))
    return float(times[hits[0]] - since) if hits.size else math.inf


def _response(latch_offsets, signs, period, latency):
    """Period means of a fine code that steps by sign[j] at latch time j plus latency cycles."""
    cycles = signs.size
    landing = np.arange(cycles) + latch_offsets / period + latency
    whole = np.floor(landing).astype(int)
    part = landing - whole
    steps = np.zeros(cycles + 2)
    inside = whole < cycles
    np.add.at(steps, whole[inside], signs[inside] * (1 - part[inside]))
    np.add.at(steps, whole[inside] + 1, signs[inside] * part[inside])
    return np.cumsum(steps)[:cycles]


def fit_latency(latch_offsets, early, fine_means, period, longest=5.0, resolution=0.01):
    """Latency in reference cycles from a decision latched to the change it makes in fine.

    early[k] is the decision latched latch_offsets[k] seconds after reference edge k (1 adds fine
    units), fine_means[k] the mean fine code over cycle k. We fit a step of one gain per decision,
    delayed by the latency, to the period means, and search the latency on a grid."""
    latch_offsets = np.asarray(latch_offsets, dtype=float)
    early = np.asarray(early, dtype=float)
    fine_means = np.asarray(fine_means, dtype=float)
    if not (latch_offsets.shape == early.shape == fine_means.shape and early.ndim == 1):
        raise HarnessError("fit_latency: inputs must be 1-D arrays of one length")
    if early.size < 50:
        raise HarnessError(f"fit_latency: {early.size} cycles, at least 50 needed")
    if not (np.all(np.isfinite(latch_offsets)) and np.all(np.isfinite(fine_means))):
        raise HarnessError("fit_latency: inputs hold NaN")
    if not np.all(np.isin(early, (0.0, 1.0))):
        raise HarnessError("fit_latency: early must be 0 or 1 in every cycle")
    signs = 2 * early - 1
    if abs(signs.mean()) > 0.5 or np.all(signs == signs[0]):
        raise HarnessError("fit_latency: the decisions barely change, so no latency can be fitted")

    best = None
    for latency in np.arange(0.0, longest + resolution / 2, resolution):
        model = _response(latch_offsets, signs, period, latency)
        basis = np.column_stack([model, np.ones_like(model)])
        solution, *_ = np.linalg.lstsq(basis, fine_means, rcond=None)
        residual = float(np.sum((basis @ solution - fine_means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, latency, solution[0])
    _, latency, gain = best
    if gain <= 0:
        raise HarnessError(f"fit_latency: fine moves against early (gain {gain:.3g})")
    if latency >= longest - resolution:
        raise HarnessError(f"fit_latency: latency runs to the end of the search, {longest} cycles")
    return float(latency), float(gain)


# Case files

@dataclass
class Event:
    action: str                       # write, read, drift_c, drift_pct or probe
    register: str = ""
    value: float = 0.0
    expect: int | None = None
    mask: int = 0xFFFF
    ramp_us: float = 0.0
    at_us: float | None = None        # from the start of the run
    after_us: float | None = None     # after the previous event
    after_lock_us: float | None = None  # after locked is first high following the previous event
    name: str = ""
    error: bool = False               # the write must be refused with PSLVERR


@dataclass
class Case:
    name: str
    description: str
    divide: int
    duration_us: float
    seed: int = 1
    noise: bool = True
    stop_when_settled: bool = False
    band_curve: dict = field(default_factory=dict)
    proportional: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    events: list = field(default_factory=list)
    expect: dict = field(default_factory=dict)
    listed_miss: str = ""             # the reason a known miss does not count as a failure


CASE_KEYS = {"description", "divide", "duration_us", "seed", "noise", "stop_when_settled",
             "band_curve", "proportional", "parameters", "events", "expect", "listed_miss"}
EVENT_KEYS = {"at_us", "after_us", "after_lock_us", "name", "write", "read", "drift_c", "drift_pct",
              "ramp_us", "probe_cycles"}
EXPECT_KEYS = {"cold_start_us", "relock_us", "locked", "fail", "state", "band", "weight_from_prop",
               "lock_kept", "latency", "fast_start", "no_fast_start", "lock_kept_after", "kept_us"}
CURVE_FORMS = ({"shift_pct"}, {"place_band", "place_fine"}, {"codes", "hz"}, {"gap_below_band", "gap_pct"},
               {"end_band", "end_step_pct", "beyond_steps"}, set())


def _number(table, key, where, kind=float, low=None, high=None):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise CaseError(f"{where}: {key} must be {'an integer' if kind is int else 'a number'}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise CaseError(f"{where}: {key} = {value} is outside {low} to {high}")
    return kind(value)


def _register(table, where):
    if (not isinstance(table, dict) or set(table) - {"register", "value", "expect", "mask", "error"}
            or "register" not in table):
        raise CaseError(f"{where}: a register access needs register and value or expect")
    name = table["register"]
    if name not in REGISTERS:
        raise CaseError(f"{where}: no register {name!r}")
    return name


def _event(table, where):
    if not isinstance(table, dict):
        raise CaseError(f"{where}: an event must be a table")
    unknown = set(table) - EVENT_KEYS
    if unknown:
        raise CaseError(f"{where}: unknown keys {sorted(unknown)}")
    timing = [key for key in ("at_us", "after_us", "after_lock_us") if key in table]
    if len(timing) != 1:
        raise CaseError(f"{where}: give exactly one of at_us, after_us, after_lock_us")
    actions = [key for key in ("write", "read", "drift_c", "drift_pct", "probe_cycles") if key in table]
    if len(actions) != 1:
        raise CaseError(f"{where}: give exactly one of write, read, drift_c, drift_pct, probe_cycles")
    event = Event(action=actions[0], name=str(table.get("name", "")))
    setattr(event, timing[0], _number(table, timing[0], where, low=0))

    if event.action == "write":
        event.action, access = "write", table["write"]
        event.register = _register(access, where)
        if "value" not in access or "expect" in access:
            raise CaseError(f"{where}: a write needs a value and no expect")
        event.value = _number(access, "value", where, int, 0, 0xFFFF)
        event.error = access.get("error", False)
        if not isinstance(event.error, bool):
            raise CaseError(f"{where}: error must be true or false")
    elif event.action == "read":
        access = table["read"]
        event.register = _register(access, where)
        if "expect" not in access or "value" in access or "error" in access:
            raise CaseError(f"{where}: a read needs expect and no value or error")
        event.expect = _number(access, "expect", where, int, 0, 0xFFFF)
        if "mask" in access:
            event.mask = _number(access, "mask", where, int, 1, 0xFFFF)
    elif event.action == "probe_cycles":
        event.action, event.value = "probe", _number(table, "probe_cycles", where, int, 50)
    else:
        event.value = _number(table, event.action, where)
    if "ramp_us" in table:
        if event.action not in ("drift_c", "drift_pct"):
            raise CaseError(f"{where}: ramp_us belongs to a drift")
        event.ramp_us = _number(table, "ramp_us", where, low=0)
    return event


def parse_case(text, name="case"):
    """A case from the text of its TOML file, checked key by key.

    A case gives description, divide and duration_us, and may give seed, noise,
    stop_when_settled (20 cycles after the last event, any probe done, and the phase error
    settled) and listed_miss (the reason a known miss is kept without counting as a
    failure). [band_curve] scales the model's tuning by shift_pct, or places the target at
    place_band and place_fine, or replaces it with codes and hz, or opens a gap of gap_pct below
    gap_below_band, or compresses end_band's step to end_step_pct with the target beyond_steps of
    it outward. [proportional] shift_pct scales both gains so that the weight applied at the target
    band shifts by that much, and [parameters] overrides any scalar of the model. Each [[events]]
    entry fires at_us after the start, after_us after the previous event or after_lock_us after
    locked next rises, and does one thing: a write or read (register, value or expect, mask, and
    error for a write that PSLVERR must refuse), a drift in drift_c or drift_pct with an optional
    ramp_us, or probe_cycles of early driven by the bench. Every access must answer PSLVERR as
    expected. [expect] takes cold_start_us (from the event named start), relock_us (from the event
    named wake), fast_start and no_fast_start (iref_en after the event so named),
    lock_kept_after with kept_us, and the state at the end: locked, fail, state, band,
    weight_from_prop, lock_kept and latency."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{name}: {error}") from error
    unknown = set(table) - CASE_KEYS
    if unknown:
        raise CaseError(f"{name}: unknown keys {sorted(unknown)}")
    for key in ("description", "divide", "duration_us"):
        if key not in table:
            raise CaseError(f"{name}: {key} is missing")
    if not isinstance(table["description"], str) or not table["description"].strip():
        raise CaseError(f"{name}: description must be text")
    divide = _number(table, "divide", name, int)
    if divide not in DIVIDES:
        raise CaseError(f"{name}: divide {divide} is not one of {DIVIDES}")
    for key in ("noise", "stop_when_settled"):
        if key in table and not isinstance(table[key], bool):
            raise CaseError(f"{name}: {key} must be true or false")

    curve = table.get("band_curve", {})
    if not isinstance(curve, dict) or set(curve) not in CURVE_FORMS:
        raise CaseError(f"{name}: band_curve must be one of the forms " + ", ".join(
            " and ".join(sorted(form)) for form in CURVE_FORMS if form))
    if "gap_below_band" in curve:
        _number(curve, "gap_below_band", name, int, 1, 15)
        _number(curve, "gap_pct", name, low=0.1, high=50)
    if "end_band" in curve:
        if curve["end_band"] not in (0, 15) or isinstance(curve["end_band"], bool):
            raise CaseError(f"{name}: end_band must be 0 or 15")
        _number(curve, "end_step_pct", name, low=10, high=200)
        _number(curve, "beyond_steps", name, low=0, high=5)
    if "shift_pct" in curve:
        _number(curve, "shift_pct", name, low=-90, high=900)
    if "place_band" in curve:
        _number(curve, "place_band", name, int, 0, 15)
        _number(curve, "place_fine", name, low=0, high=FINE_UNITS)
    if "codes" in curve:
        codes, hz = np.asarray(curve["codes"], dtype=float), np.asarray(curve["hz"], dtype=float)
        if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0) or hz.shape != (16, codes.size):
            raise CaseError(f"{name}: band_curve codes must rise and hz must be 16 rows of one per code")

    proportional = table.get("proportional", {})
    if not isinstance(proportional, dict) or set(proportional) - {"shift_pct"}:
        raise CaseError(f"{name}: proportional takes shift_pct only")
    if proportional:
        _number(proportional, "shift_pct", name, low=0.1, high=50)

    parameters = table.get("parameters", {})
    if not isinstance(parameters, dict):
        raise CaseError(f"{name}: parameters must be a table")
    for key in parameters:
        _number(parameters, key, name)

    events = table.get("events", [])
    if not isinstance(events, list):
        raise CaseError(f"{name}: events must be an array of tables")
    events = [_event(entry, f"{name} event {index + 1}") for index, entry in enumerate(events)]
    names = [event.name for event in events if event.name]
    if len(set(names)) != len(names):
        raise CaseError(f"{name}: event names repeat")

    expect = table.get("expect", {})
    if not isinstance(expect, dict) or not (expect or any(event.action == "read" for event in events)):
        raise CaseError(f"{name}: a case needs expectations")
    unknown = set(expect) - EXPECT_KEYS
    if unknown:
        raise CaseError(f"{name}: unknown expectations {sorted(unknown)}")
    for key, event_name in (("cold_start_us", "start"), ("relock_us", "wake")):
        if key in expect:
            _number(expect, key, name, low=0)
            if event_name not in names:
                raise CaseError(f"{name}: {key} needs an event named {event_name!r}")
    for key in ("locked", "fail", "weight_from_prop", "lock_kept", "latency"):
        if key in expect and not isinstance(expect[key], bool):
            raise CaseError(f"{name}: expect.{key} must be true or false")
    if "state" in expect and expect["state"] not in STATES:
        raise CaseError(f"{name}: expect.state must be one of {STATES}")
    if "band" in expect:
        _number(expect, "band", name, int, 0, 15)
    if expect.get("latency") and not any(event.action == "probe" for event in events):
        raise CaseError(f"{name}: expect.latency needs a probe event")
    for key in ("fast_start", "no_fast_start", "lock_kept_after"):
        if key in expect and expect[key] not in names:
            raise CaseError(f"{name}: expect.{key} must name an event")
    if ("kept_us" in expect) != ("lock_kept_after" in expect):
        raise CaseError(f"{name}: expect.lock_kept_after and kept_us go together")
    if "kept_us" in expect:
        _number(expect, "kept_us", name, low=0)
    listed_miss = table.get("listed_miss", "")
    if not isinstance(listed_miss, str) or ("listed_miss" in table and not listed_miss.strip()):
        raise CaseError(f"{name}: listed_miss must give its reason as text")

    return Case(name=name, description=table["description"].strip(), divide=divide,
                duration_us=_number(table, "duration_us", name, low=0.1, high=1000),
                seed=_number(table, "seed", name, int, 0) if "seed" in table else 1,
                noise=table.get("noise", True), stop_when_settled=table.get("stop_when_settled", False),
                band_curve=curve, proportional=proportional, parameters=parameters, events=events,
                expect=expect, listed_miss=listed_miss.strip())


def load_case(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"cannot read {path}: {error}") from error
    return parse_case(text, path.stem)


# Parameters of a case

def target_band(params, divide):
    """The band whose mid-code frequency lies nearest the target, as the band search picks it."""
    from moltick import model
    target = divide / params.reference_period_s
    errors = [abs(model.frequency(params, band, FINE_UNITS / 2) / target - 1) for band in range(16)]
    return int(np.argmin(errors))


def case_parameters(case, base):
    """The model's parameters with the case's band curve, proportional shift and overrides."""
    from moltick import model
    names = {item.name for item in fields(base)}
    unknown = set(case.parameters) - names
    if unknown:
        raise CaseError(f"{case.name}: the model has no parameters {sorted(unknown)}")
    params = replace(base, **case.parameters)
    target = case.divide / params.reference_period_s
    curve = case.band_curve

    if "shift_pct" in curve:
        params = replace(params, tuning_hz=np.asarray(params.tuning_hz, dtype=float) * (1 + curve["shift_pct"] / 100))
    elif "place_band" in curve:
        here = model.frequency(params, curve["place_band"], curve["place_fine"])
        params = replace(params, tuning_hz=np.asarray(params.tuning_hz, dtype=float) * target / here)
    elif "codes" in curve:
        params = replace(params, tuning_codes=np.asarray(curve["codes"], dtype=float),
                         tuning_hz=np.asarray(curve["hz"], dtype=float))
    elif "gap_below_band" in curve or "end_band" in curve:
        params = replace(params, tuning_hz=_reshaped_curve(params, curve, target, case.name))

    if case.proportional:
        weight = params.prop_table[target_band(params, case.divide) >> 2]
        if params.up_shift[weight] <= 0:
            raise CaseError(f"{case.name}: weight {weight} gives no proportional shift to scale")
        scale = case.proportional["shift_pct"] / 100 / params.up_shift[weight]
        params = replace(params, up_shift=np.asarray(params.up_shift) * scale,
                         dn_shift=np.asarray(params.dn_shift) * scale)
    return params


def _reshaped_curve(params, curve, target_hz, name):
    """Tuning with a gap below one band or a compressed end band, scaled to put the target in it.

    A gap moves every band from gap_below_band on slower by one period, so that its fine code 0
    runs gap_pct slower than the band below at fine code 128, and the target sits in the middle of
    the gap. An end band has its period step to its neighbour scaled to end_step_pct, and the target
    lies beyond_steps of that step outward of its mid-code."""
    codes = params.tuning_codes
    periods = 1 / np.asarray(params.tuning_hz, dtype=float)

    def period(band, code):
        return float(np.interp(code, codes, periods[band]))

    if "gap_below_band" in curve:
        band = curve["gap_below_band"]
        slowest_below = period(band - 1, codes[-1])
        move = slowest_below * (1 + curve["gap_pct"] / 100) - period(band, codes[0])
        if move <= 0:
            raise CaseError(f"{name}: band {band} already lies more than gap_pct below band {band - 1}")
        periods[band:] += move
        target_period = math.sqrt(slowest_below * period(band, codes[0]))
    else:
        end = curve["end_band"]
        neighbour = 1 if end == 0 else 14
        periods[end] = periods[neighbour] + curve["end_step_pct"] / 100 * (periods[end] - periods[neighbour])
        middle = FINE_UNITS / 2
        target_period = period(end, middle) + curve["beyond_steps"] * (period(end, middle) - period(neighbour, middle))
    return target_hz * target_period / periods


# Judging a run

def judge(case, record):
    """Misses of one case's record against its expectations, as readable lines."""
    if record.get("error"):
        return [f"run failed: {record['error']}"]
    misses = []
    expect = case.expect
    times = record["time_s"]
    marks = record["marks"]

    for read in record["reads"]:
        if read["expect"] is not None and (read["data"] & read["mask"]) != (read["expect"] & read["mask"]):
            misses.append(f"{read['register']} read {read['data']:#06x} at {read['time_s'] * 1e6:.3f} us, "
                          f"expected {read['expect']:#06x} under mask {read['mask']:#06x}")
    if record["unfired"]:
        misses.append(f"events never fired: {', '.join(record['unfired'])}")

    if "cold_start_us" in expect and "start" in marks:
        seconds = cold_start_seconds(record, marks["start"])
        if not seconds <= expect["cold_start_us"] * 1e-6:
            misses.append(f"cold start took {seconds * 1e6:.3f} us, limit {expect['cold_start_us']} us")
    if "relock_us" in expect and "wake" in marks:
        seconds = settle_time(times, record["phase_error_s"], marks["wake"])
        if not seconds <= expect["relock_us"] * 1e-6:
            misses.append(f"relock took {seconds * 1e6:.3f} us, limit {expect['relock_us']} us")

    final = {"locked": bool(record["locked"][-1]), "fail": bool(record["fail"][-1])}
    for key in ("locked", "fail"):
        if key in expect and final[key] != expect[key]:
            misses.append(f"{key} is {int(final[key])} at the end, expected {int(expect[key])}")
    if "state" in expect and record["state"] != expect["state"]:
        misses.append(f"state {record['state']} at the end, expected {expect['state']}")
    if "band" in expect and record["band"][-1] != expect["band"]:
        misses.append(f"band {record['band'][-1]} at the end, expected {expect['band']}")
    if expect.get("weight_from_prop"):
        wanted = record["prop_table"][record["band"][-1] >> 2]
        if record["weight"][-1] != wanted:
            misses.append(f"weight {record['weight'][-1]} at band {record['band'][-1]}, the PROP table gives {wanted}")
    if expect.get("lock_kept"):
        locked = np.asarray(record["locked"])
        first = np.flatnonzero(locked == 1)
        if first.size == 0:
            misses.append("never locked")
        elif np.any(locked[first[0]:] == 0):
            drop = first[0] + np.flatnonzero(locked[first[0]:] == 0)[0]
            misses.append(f"lock lost at {times[drop] * 1e6:.3f} us")
    if expect.get("latency"):
        try:
            latency_of(record, case.divide)
        except HarnessError as error:
            misses.append(str(error))

    for access in record.get("accesses", []):
        if access["error"] != access["expect_error"]:
            misses.append(f"{access['register']} {'write' if access['write'] else 'read'} at "
                          f"{access['time_s'] * 1e6:.3f} us answered PSLVERR {int(access['error'])}, "
                          f"expected {int(access['expect_error'])}")
    if "fast_start" in expect:
        misses += _fast_start_misses(record, expect["fast_start"])
    if "no_fast_start" in expect:
        since = _mark(record, expect["no_fast_start"])
        iref = _flag(record, "iref_en")
        if since is not None and np.any(iref[np.asarray(times) >= since] == 0):
            misses.append(f"iref_en fell after {expect['no_fast_start']}, so the fast start ran again")
    if "lock_kept_after" in expect:
        misses += _kept_misses(record, expect["lock_kept_after"], expect["kept_us"] * 1e-6)
    return misses


def _mark(record, name):
    return record["marks"].get(name)


def _flag(record, key):
    """A recorded output as 0 and 1, one a reference edge; raise when it is missing or garbled."""
    if key not in record:
        raise HarnessError(f"the record holds no {key}")
    values = np.asarray(record[key], dtype=float)
    if values.shape != np.shape(record["time_s"]) or not np.all(np.isin(values, (0.0, 1.0))):
        raise HarnessError(f"{key} must be 0 or 1 at every recorded edge")
    return values


def _fast_start_misses(record, name):
    """iref_en must fall after the mark, stay low for IREF_LOW_S and rise again."""
    since = _mark(record, name)
    if since is None:
        return []
    times = np.asarray(record["time_s"])
    iref = _flag(record, "iref_en")
    after = times >= since
    falls = np.flatnonzero(after & (iref == 0))
    if falls.size == 0:
        return [f"iref_en never fell after {name}"]
    rises = np.flatnonzero((np.arange(times.size) > falls[0]) & (iref == 1))
    if rises.size == 0:
        return [f"iref_en fell after {name} and never rose"]
    low = times[rises[0]] - times[falls[0]]
    if low < IREF_LOW_S * (1 - 1e-9):
        return [f"iref_en was low for {low * 1e9:.0f} ns after {name}, at least {IREF_LOW_S * 1e9:.0f} ns needed"]
    return []


def _kept_misses(record, name, kept_s):
    """locked must rise after the mark and stay high to the end, which lies kept_s past that."""
    since = _mark(record, name)
    if since is None:
        return []
    times = np.asarray(record["time_s"])
    locked = _flag(record, "locked")
    hits = np.flatnonzero((times >= since) & (locked == 1))
    if hits.size == 0:
        return [f"never locked after {name}"]
    drops = np.flatnonzero(locked[hits[0]:] == 0)
    if drops.size:
        return [f"lock lost at {times[hits[0] + drops[0]] * 1e6:.3f} us after the lock following {name}"]
    if times[-1] - times[hits[0]] < kept_s:
        return [f"the run ended {(times[-1] - times[hits[0]]) * 1e6:.2f} us after the lock following {name}, "
                f"{kept_s * 1e6:.2f} us needed"]
    return []


def cold_start_seconds(record, since):
    """Start to lock: the later of the locked flag rising and the phase error settling."""
    return max(lock_time(record["time_s"], record["locked"], since),
               settle_time(record["time_s"], record["phase_error_s"], since))


def latency_of(record, divide):
    """Latency in reference cycles from a probe decision to the fine code, and its gain per decision.

    At the tracking gear a decision moves the accumulator by 1/1024 of a unit, far below the
    sigma-delta's own noise on the fine code, so we fit the accumulator's period means and add the
    two clk_sd edges from the accumulator to the fine code (4 ring cycles each). The first cycles of
    the probe are left out, because a gear raised just before it takes 8 changes to step back."""
    missing = {"probe", "early_offset_s", "early", "acc_mean", "period_s"} - set(record)
    if missing:
        raise HarnessError(f"the record holds no {', '.join(sorted(missing))}")
    probe = np.asarray(record["probe"], dtype=bool)
    probe[np.flatnonzero(probe)[:PROBE_SETTLE]] = False
    if probe.sum() < 50:
        raise HarnessError(f"the latency probe ran {probe.sum() + PROBE_SETTLE} cycles, "
                           f"{PROBE_SETTLE + 50} needed")
    if divide not in DIVIDES:
        raise HarnessError(f"divide {divide} is not one of {DIVIDES}")
    latency, gain = fit_latency(np.asarray(record["early_offset_s"])[probe], np.asarray(record["early"])[probe],
                                np.asarray(record["acc_mean"])[probe], record["period_s"])
    return latency + FINE_PIPELINE_SD * 4 / divide, gain


# Running jobs on Verilator

def sources():
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "moltick_cosim.sv")
    if not any(path.name == f"{TOPLEVEL}.sv" for path in found):
        raise HarnessError(f"rtl/{TOPLEVEL}.sv is missing")
    return found


_built = {}


def build(folder=BUILD, verilog=None):
    """Build the Verilator model of moltick_logic once for this process."""
    from cocotb_tools.runner import get_runner
    verilog = [Path(path) for path in (verilog or sources())]
    key = (str(folder), tuple(map(str, verilog)))
    if key not in _built:
        runner = get_runner("verilator")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            runner.build(sources=verilog, hdl_toplevel=TOPLEVEL, build_dir=folder / "verilator",
                         build_args=["-Wno-fatal", "-Wno-lint", "-Wno-style"], timescale=("1ps", "1ps"),
                         log_file=folder / "build.log")
        except (SystemExit, Exception) as error:
            raise HarnessError(f"Verilator build failed, see {folder / 'build.log'}: {error}") from error
        _built[key] = runner
    return _built[key]


def run_jobs(jobs, folder=BUILD, verilog=None):
    """Run (case, parameters) pairs in one simulator process; return one record a job."""
    runner = build(folder, verilog)
    folder = Path(folder)
    jobs_file, results_file = folder / "jobs.pickle", folder / "results.pickle"
    jobs_file.write_bytes(pickle.dumps(list(jobs)))
    results_file.unlink(missing_ok=True)
    path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    runner.test(test_module="moltick.harness", hdl_toplevel=TOPLEVEL, build_dir=folder / "verilator",
                test_dir=folder, results_xml=str(folder / "results.xml"), log_file=folder / "test.log",
                extra_env={JOBS_VARIABLE: str(jobs_file), RESULTS_VARIABLE: str(results_file),
                           "PYTHONPATH": path, "COCOTB_LOG_LEVEL": "WARNING"})
    if not results_file.is_file():
        raise HarnessError(f"the simulation left no results, see {folder / 'test.log'}")
    records = pickle.loads(results_file.read_bytes())
    if len(records) != len(jobs):
        raise HarnessError(f"{len(records)} records for {len(jobs)} jobs, see {folder / 'test.log'}")
    return records


def run_cases(cases, base, folder=BUILD, verilog=None):
    return run_jobs([(case, case_parameters(case, base)) for case in cases], folder, verilog)


def _timing_case(name, divide, seed, events, duration_us):
    return Case(name=name, description=name, divide=divide, duration_us=duration_us, seed=seed,
                noise=True, stop_when_settled=True, events=events)


def cold_start_case(divide, seed=1):
    return _timing_case(f"cold start at N = {divide}", divide, seed,
                        [Event("write", "CTRL", CTRL_START, at_us=0.1, name="start")], 40.0)


def relock_case(divide, drift_c, seed=1, standby_us=1.0):
    return _timing_case(f"relock at N = {divide} after {drift_c} C", divide, seed, [
        Event("write", "CTRL", CTRL_START, at_us=0.1, name="start"),
        Event("write", "CTRL", CTRL_STANDBY, after_lock_us=2.0, name="standby"),
        Event("drift_c", value=drift_c, after_us=0.2),
        Event("write", "CTRL", 0, after_us=standby_us, name="wake")], 60.0)


def _seconds(record, mark, measure):
    if record.get("error"):
        raise HarnessError(f"{record['name']}: {record['error']}")
    if mark not in record["marks"]:
        return math.inf
    return measure(record, record["marks"][mark])


def _cold(record, since):
    """Cold start on the part of the record before any standby, so that a relock case, which
    starts cold, gives it too. One that has not settled by the standby write is inf."""
    before = np.asarray(record["time_s"]) < record["marks"].get("standby", math.inf)
    return cold_start_seconds({name: np.asarray(record[name])[before]
                               for name in ("time_s", "locked", "phase_error_s")}, since)


def _relock(record, since):
    return settle_time(record["time_s"], record["phase_error_s"], since)


def time_cold_start(params, divide, seed=1, folder=BUILD):
    """Seconds from the start write to lock (locked high and the phase error settled), or inf."""
    record = run_jobs([(cold_start_case(divide, seed), params)], folder)[0]
    return _seconds(record, "start", _cold)


def time_relock(params, divide, drift_c, seed=1, folder=BUILD):
    """Seconds from the wake write until the phase error stays within +-25 ps for 20 cycles, or inf."""
    record = run_jobs([(relock_case(divide, drift_c, seed), params)], folder)[0]
    return _seconds(record, "wake", _relock)


def timing_jobs(params, divides, drifts_c, seed=1):
    """A relock case for each N and drift. params may also map each N to its own Parameters."""
    if not drifts_c:
        raise HarnessError("timing needs at least one drift")
    return [(relock_case(divide, drift, seed), params[divide] if isinstance(params, dict) else params)
            for divide in divides for drift in drifts_c]


def timing_results(records, divides, drifts_c):
    """{divide: (cold start, {drift_c: relock})} in seconds from the records of timing_jobs.

    Every relock case starts cold, so the first drift's record gives the cold start as well."""
    if len(records) != len(divides) * len(drifts_c):
        raise HarnessError(f"{len(records)} timing records for {len(divides)} N and {len(drifts_c)} drifts")
    records = iter(records)
    results = {}
    for divide in divides:
        relocks = {drift: next(records) for drift in drifts_c}
        first = relocks[drifts_c[0]]
        results[divide] = (_seconds(first, "start", _cold),
                           {drift: _seconds(record, "wake", _relock) for drift, record in relocks.items()})
    return results


def time_many(params, divides, drifts_c, seed=1, folder=BUILD):
    """Cold start and relock times for several N in one simulator run, which saves a start-up for
    each: {divide: (cold start, {drift_c: relock})} in seconds."""
    drifts_c = list(drifts_c)
    return timing_results(run_jobs(timing_jobs(params, divides, drifts_c, seed), folder), divides, drifts_c)


# Simulator side

class _Driver:
    """Drives one job: clk_ref, the plant's edges and early, and APB, one reference period at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.now = 0
        self.read_only = False

    async def wait_until(self, time_ps):
        # nothing may be written in the read-only phase after an edge, so step at least 1 ps
        time_ps = max(time_ps, self.now + 1) if self.read_only else time_ps
        if time_ps > self.now:
            await Timer(time_ps - self.now, unit="ps")
            self.now = time_ps
            self.read_only = False

    async def read_only_phase(self):
        await ReadOnly()
        self.read_only = True

    def fine_count(self):
        return int(self.dut.fine.value).bit_count()

    def accumulator(self):
        return int(self.dut.integral.acc.value)

    async def run(self, case, params):
        from moltick import model
        dut = self.dut
        period_ps = int(round(params.reference_period_s * 1e12))
        period_s = period_ps * 1e-12
        start_ps = self.now + period_ps
        plant = model.Plant(params, case.divide, seed=case.seed, noise=case.noise)
        rng = np.random.default_rng(case.seed + 1000)

        # static inputs and reset
        for name in ("clk_ref", "clk_fb", "clk_sd", "early", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await self.wait_until(self.now + 1)

        divider = (case.divide - 12) // 2
        events = [Event("write", "DIV", divider, after_us=0.0)] if divider != DIV_RESET else []
        events += case.events
        queue = []                   # (time_ps, order, signal, value)
        bus = []                     # pending APB accesses: (event, is_read)
        phase = "idle"
        access = None
        record = {key: [] for key in ("time_s", "phase_error_s", "fine_mean", "acc_mean", "band", "weight", "div_n",
                                      "pfd_en", "iref_en", "hdr_off", "hdr_hold", "div_rst_n", "cnt_rst_n",
                                      "locked", "fail", "early", "early_offset_s", "probe")}
        record.update(reads=[], accesses=[], marks={}, period_s=period_s, name=case.name)
        prop_table = list(params.prop_table)
        first_case_event = len(events) - len(case.events)
        next_event, last_fired, lock_at = 0, 0.0, None
        drift_from = drift_to = 0.0
        ramp = (0, 0)                # cycles of the running drift ramp: first, last
        probe_left, probe_value, probe_run = 0, 1, 0
        pfd_was_on = False
        fine_area, acc_area, segment_start = 0, 0, start_ps
        count, accumulator, sd_rose = self.fine_count(), self.accumulator(), None
        handles = {name: getattr(dut, name) for name in ("clk_ref", "clk_fb", "clk_sd", "early", "psel",
                                                          "penable", "pwrite", "paddr", "pwdata")}
        sd_high_since = None
        total = int(math.ceil(case.duration_us * 1e-6 / period_s))

        def stamp(seconds, edge):
            return max(edge + 1, start_ps + int(round(seconds * 1e12)))

        # fine changes only on a rising clk_sd edge, so it is read once after each
        def settle_fine():
            nonlocal fine_area, acc_area, count, accumulator, segment_start, sd_rose
            if sd_rose is not None:
                fine_area += count * (sd_rose - segment_start)
                acc_area += accumulator * (sd_rose - segment_start)
                count, accumulator, segment_start, sd_rose = (self.fine_count(), self.accumulator(),
                                                              sd_rose, None)

        async def drain(limit_ps, inclusive):
            """Apply the queued edges before limit_ps, or up to it when inclusive."""
            nonlocal sd_rose
            queue.sort()
            while queue and (queue[0][0] <= limit_ps if inclusive else queue[0][0] < limit_ps):
                time_ps, _, signal, value = queue.pop(0)
                await self.wait_until(time_ps)
                settle_fine()
                handles[signal].value = value
                if signal == "clk_sd" and value == 1:
                    sd_rose = time_ps
        settled_at = None
        finishing = None

        cycle = 0
        while True:
            edge = start_ps + cycle * period_ps

            # plant edges up to this reference edge
            await drain(edge, False)
            await self.wait_until(edge)
            settle_fine()
            fine_area += count * (edge - segment_start)
            acc_area += accumulator * (edge - segment_start)
            if cycle > 0:
                record["fine_mean"].append(fine_area / period_ps)
                record["acc_mean"].append(acc_area / period_ps / 2 ** ACC_FRACTION_BITS)
            fine_area, acc_area, segment_start = 0, 0, edge

            # APB access phase completes on this edge
            if phase == "access":
                if int(dut.pready.value) != 1:
                    raise HarnessError("pready low in the access phase; the bus has no wait states")
                event, is_read = access
                record["accesses"].append(dict(register=event.register, write=not is_read,
                                               error=bool(int(dut.pslverr.value)),
                                               expect_error=event.error, time_s=cycle * period_s))
                if is_read:
                    data = int(dut.prdata.value)
                    record["reads"].append(dict(register=event.register, data=data, expect=event.expect,
                                                mask=event.mask, time_s=cycle * period_s))
                elif event.register.startswith("PROP") and not event.error:
                    prop_table[int(event.register[-1])] = int(event.value) & 7
                if event.name:
                    record["marks"][event.name] = cycle * period_s
                last_fired, lock_at = cycle * period_s, None
                phase = "idle"

            # reference edge and the logic's outputs
            if cycle == RESET_CYCLES:
                dut.rst_n.value = 1
            dut.clk_ref.value = 1
            await self.read_only_phase()
            outputs = {name: int(getattr(dut, name).value)
                       for name in ("band", "weight", "div_n", "pfd_en", "iref_en", "hdr_off", "hdr_hold",
                                    "div_rst_n", "cnt_rst_n", "locked", "fail")}
            if finishing is not None and 0 <= finishing <= cycle:
                break
            time_s = cycle * period_s
            for name, value in outputs.items():
                record[name].append(value)
            record["time_s"].append(time_s)
            if outputs["locked"] == 1 and lock_at is None:
                lock_at = time_s

            # case events due on this edge
            while next_event < len(events) and phase == "idle" and not bus:
                event = events[next_event]
                if event.at_us is not None:
                    due = time_s >= event.at_us * 1e-6 and cycle > RESET_CYCLES
                elif event.after_us is not None:
                    due = time_s >= last_fired + event.after_us * 1e-6 and cycle > RESET_CYCLES
                else:
                    due = lock_at is not None and time_s >= lock_at + event.after_lock_us * 1e-6
                if not due:
                    break
                next_event += 1
                if event.action in ("write", "read"):
                    bus.append((event, event.action == "read"))
                    continue
                if event.action in ("drift_c", "drift_pct"):
                    target = event.value
                    if event.action == "drift_pct":
                        if params.drift_per_c == 0:
                            raise HarnessError("drift_pct needs a nonzero drift_per_c")
                        target = event.value / 100 / params.drift_per_c
                    drift_from, drift_to = plant.drift_c, target
                    ramp = (cycle, cycle + max(1, int(round(event.ramp_us * 1e-6 / period_s))))
                elif event.action == "probe":
                    probe_left = int(event.value)
                if event.name:
                    record["marks"][event.name] = time_s
                last_fired, lock_at = time_s, None
            if ramp[1] > ramp[0] and cycle <= ramp[1]:
                share = min(1.0, (cycle - ramp[0] + 1) / (ramp[1] - ramp[0]))
                plant.drift_c = drift_from + (drift_to - drift_from) * share

            # APB phases change at the falling reference edge
            # ties go by cycle, then bus and clk_ref, plant clocks, early
            order = cycle * 4
            half_edge = edge + period_ps // 2
            queue.append((half_edge, order, "clk_ref", 0))
            if phase == "setup":
                queue.append((half_edge, order, "penable", 1))
                phase = "access"
            elif bus:
                access = bus.pop(0)
                event, is_read = access
                queue.append((half_edge, order, "psel", 1))
                queue.append((half_edge, order, "penable", 0))
                queue.append((half_edge, order, "pwrite", 0 if is_read else 1))
                queue.append((half_edge, order, "paddr", REGISTERS[event.register]))
                queue.append((half_edge, order, "pwdata", 0 if is_read else int(event.value)))
                phase = "setup"
            else:
                queue.append((half_edge, order, "psel", 0))
                queue.append((half_edge, order, "penable", 0))

            # plant over the coming reference period, stopped at every clk_sd edge so that each
            # piece runs at the fine code that the logic set on the edge before it
            divide = 12 + 2 * outputs["div_n"]
            if divide != plant.divide:
                plant.divide = divide
            band, weight = outputs["band"], outputs["weight"]
            switches = (not outputs["hdr_off"], bool(outputs["cnt_rst_n"]))
            pfd_on = bool(outputs["pfd_en"])
            period_end = (cycle + 1) * period_s

            probing = probe_left > 0
            if probing:
                if probe_run == 0:
                    probe_value = 1 - probe_value
                    probe_run = int(rng.integers(PROBE_RUNS[0], PROBE_RUNS[1] + 1))
                probe_run -= 1
                probe_left -= 1
                queue.append((stamp(time_s + PROBE_EARLY_DELAY_S, edge), order + 2, "early", probe_value))
            record["probe"].append(probing)

            # pfd_en rises just after this reference edge, so the PFD must not see the edge itself.
            # We run the plant for a picosecond with the PFD still off, then for the rest.
            errors, early = [], []
            first_piece = pfd_on and not pfd_was_on
            while plant.time < period_end - 1e-15:
                span = 1e-12 if first_piece else period_end - plant.time
                piece = plant.run(span, band, float(count), weight, pfd_on and not first_piece, *switches,
                                  stop_at_sd=True)
                first_piece = False
                # both div2 stages held in reset: no clk_sd and no clock for the counter
                if not outputs["div_rst_n"]:
                    piece.sd_rise.clear()
                    piece.fb_rise.clear()
                errors += piece.phase_error_s
                early += piece.early
                for seconds in piece.fb_rise:
                    queue.append((stamp(seconds, edge), order + 1, "clk_fb", 1))
                for seconds in piece.fb_fall:
                    queue.append((stamp(seconds, edge), order + 1, "clk_fb", 0))
                if not probing:
                    for seconds, value in piece.early:
                        queue.append((stamp(seconds, edge), order + 2, "early", int(value)))
                if not piece.sd_rise:
                    continue

                # clk_sd rises, after a fall still waiting from the last rise
                rise = stamp(piece.sd_rise[0], edge)
                for index, item in enumerate(queue):
                    if item[2] == "clk_sd" and item[3] == 0 and item[0] >= rise:
                        queue[index] = (max(edge + 1, (sd_high_since + rise) // 2), item[1], "clk_sd", 0)
                half = (rise - sd_high_since) // 2 if sd_high_since is not None else period_ps // 8
                queue.append((rise, order + 1, "clk_sd", 1))
                queue.append((rise + max(1, min(half, period_ps // 2)), order + 1, "clk_sd", 0))
                sd_high_since = rise
                await drain(rise, True)
                await self.read_only_phase()
                settle_fine()
            pfd_was_on = pfd_on
            record["phase_error_s"].append(errors[0] if errors else math.nan)
            if probing:
                latch = time_s + PROBE_EARLY_DELAY_S
                record["early"].append(probe_value)
                record["early_offset_s"].append(latch - time_s)
            elif early:
                record["early"].append(int(early[-1][1]))
                record["early_offset_s"].append(early[-1][0] - time_s)
            else:
                record["early"].append(-1)
                record["early_offset_s"].append(math.nan)

            # end of the run: the final reads, then stop
            if finishing is None:
                done = cycle + 1 >= total
                since = record["marks"].get("wake", record["marks"].get("start"))
                if (case.stop_when_settled and settled_at is None and next_event >= len(events) and not probe_left
                        and outputs["locked"] and since is not None
                        and cycle * period_s - since >= SETTLE_CYCLES * period_s):
                    tail = np.nan_to_num(record["phase_error_s"][-SETTLE_CYCLES:], nan=1.0)
                    if np.all(np.abs(tail) <= SETTLE_WINDOW_S):
                        settled_at = cycle
                if settled_at is not None and cycle >= settled_at + STOP_MARGIN_CYCLES:
                    done = True
                if done:
                    bus.extend([(Event("read", "STATUS", name=""), True), (Event("read", "CODES", name=""), True)])
                    finishing = -1
            elif finishing == -1 and not bus and phase == "idle":
                finishing = cycle + 1
            cycle += 1

        await self.wait_until(edge + period_ps // 2)
        dut.clk_ref.value = 0

        reads = record["reads"]
        status, codes = reads[-2]["data"], reads[-1]["data"]
        del reads[-2:]
        record["state"] = STATES[(status >> 4) & 7]
        record["codes"] = codes
        record["unfired"] = [event.name or event.action for event in events[max(next_event, first_case_event):]]
        record["prop_table"] = prop_table
        arrays = ("time_s", "phase_error_s", "fine_mean", "acc_mean", "band", "weight", "div_n", "pfd_en", "iref_en",
                  "hdr_off", "hdr_hold", "div_rst_n", "cnt_rst_n", "locked", "fail", "early", "early_offset_s",
                  "probe")
        size = min(len(record[key]) for key in arrays)
        for key in arrays:
            record[key] = np.asarray(record[key][:size])
        return record


@cocotb.test()
async def run_job_file(dut):
    """Every job of the jobs file, one after another on one simulator, results to the results file."""
    jobs = pickle.loads(Path(os.environ[JOBS_VARIABLE]).read_bytes())
    results = []
    driver = _Driver(dut)
    for case, params in jobs:
        try:
            results.append(await driver.run(case, params))
        except Exception as error:  # noqa: BLE001 - one broken case must not hide the others
            results.append({"name": case.name, "error": f"{type(error).__name__}: {error}"})
            traceback.print_exc()
        Path(os.environ[RESULTS_VARIABLE]).write_bytes(pickle.dumps(results))
