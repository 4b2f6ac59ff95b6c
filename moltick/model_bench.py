"""Model bench: block runs at the corner fill the model, and the loop mode compares it with the transistors."""

import dataclasses
import math
import os
import sys
import time

import numpy as np

from moltick import detector_noise, harness, loop, model, osc, pfd_prop, ring_noise, standby, startup

DIVIDES = (12, 14, 16, 18, 20)
MEASURED_DIVIDES = (12, 16, 20)    # the detector is run at these and interpolated between them
DESIGN_DIVIDE = 16
DRIFT_C = 20.0
TEMPERATURE_RANGE = (-40.0, 125.0)
JITTER_CYCLES = 100_000            # 400 us, so 10 kHz holds four bins
SPUR_CYCLES = 6_000
SEED = 1
BANDWIDTH_LIMITS = (3.0, 10.0)
TUNING_CODES = (0, 128)            # 1/f is linear in the added capacitance
PROBE_CYCLES = 1100                 # the harness leaves the first 100 out
DETECTOR_SCALARS = ("kick_s", "reset_pulse_s", "dead_zone_s")


def drift_directions(temperature):
    """The 20 C drifts that stay inside the specification's temperature range."""
    low, high = TEMPERATURE_RANGE
    return [drift for drift in (DRIFT_C, -DRIFT_C) if low <= temperature + drift <= high]


def detector_values(env, band, fine, weights, weight=None, settling=False, divide=DESIGN_DIVIDE):
    detector = pfd_prop.model_detector(env, band, fine, divide=divide, weights=weights, weight=weight)
    names = ("up_shift", "dn_shift", "kick_s", "reset_pulse_s", "dead_zone_s",
             "up_widths_s", "up_scale", "dn_widths_s", "dn_scale") + (("settling_s", "settling") if settling else ())
    print(f"pulse tables at N = {divide}: " + ", ".join(
        f"{side} " + " ".join(f"{width * 1e12:.1f} ps x{scale:.3f}"
                              for width, scale in zip(detector[f"{side}_widths_s"], detector[f"{side}_scale"]))
        for side in ("up", "dn")), file=sys.stderr)
    print("ring settling: " + " ".join(f"{change * 1e6:.0f} ppm at {time * 1e9:.1f} ns"
                                       for time, change in zip(detector["settling_s"], detector["settling"])),
          file=sys.stderr)
    return {name: detector[name] for name in names}


def interpolated(low, high, share):
    """Detector values a share of the way from low to high.

    Shifts and scalars are linear in the share. The pulse tables are taken onto the widths of
    both, each held beyond its own ends as the model holds it, and their scales interpolated."""
    values = {name: (1 - share) * np.asarray(low[name]) + share * np.asarray(high[name])
              for name in ("up_shift", "dn_shift")}
    for name in DETECTOR_SCALARS:
        values[name] = (1 - share) * low[name] + share * high[name]
    for side in ("up", "dn"):
        widths = np.union1d(low[f"{side}_widths_s"], high[f"{side}_widths_s"])
        scales = [np.interp(widths, source[f"{side}_widths_s"], source[f"{side}_scale"]) for source in (low, high)]
        values[f"{side}_widths_s"] = widths
        values[f"{side}_scale"] = (1 - share) * scales[0] + share * scales[1]
    return values


def detector_by_divide(measured):
    """Detector values at every N from those measured at MEASURED_DIVIDES, linear in N between them."""
    if sorted(measured) != sorted(MEASURED_DIVIDES):
        raise ValueError(f"the detector must be measured at N = {MEASURED_DIVIDES}, not {sorted(measured)}")
    values = {}
    for divide in DIVIDES:
        if divide in measured:
            values[divide] = measured[divide]
            continue
        low = max(known for known in MEASURED_DIVIDES if known < divide)
        high = min(known for known in MEASURED_DIVIDES if known > divide)
        values[divide] = interpolated(measured[low], measured[high], (divide - low) / (high - low))
    return values


def held_weights(params):
    """The weights the logic applies at each N, and those that each measured N must hold so that
    the N beside it can be interpolated."""
    applied = {divide: params.prop_table[model.operating_point(params, divide)[0] >> 2] for divide in DIVIDES}
    holds = {}
    for divide in MEASURED_DIVIDES:
        near = [other for other in DIVIDES if abs(other - divide) <= 2]
        holds[divide] = tuple(sorted({applied[other] for other in near}))
    return applied, holds


def corner_parameters(env):
    """Model parameters at each N from the block runs at this corner, the 4.0 GHz operating point and
    the flicker corner of the detector's timing noise.

    The ring's tuning, drift and noise, the detector's and divider's timing noise (at N = 16), the
    fast start's error and the wake step are measured once.
    The detector is measured at N = 12, 16 and 20, each at its own operating point and with the
    weight the logic applies there, and interpolated for N = 14 and 18."""
    band, fine, lsb = osc.operating_point(env)
    print(f"operating point band {band} fine {fine:.3f} lsb {lsb * 100:.4f}%", file=sys.stderr)
    tuning = osc.model_tuning(env, codes=TUNING_CODES)
    levels = ring_noise.model_noise(env, band, fine)
    detector = detector_noise.model_detector_noise(env)
    for stage in detector["stages"]:
        print(f"detector noise, {stage['side']} {stage['net']}: {stage['rms'] * 1e15:.1f} fs", file=sys.stderr)
    start = startup.model_start(env, point=(band, fine))
    wake = standby.model_wake(env, point=(band, fine))

    # The plant starts the bias error when the ring turns on, as iref_en rises, and the startup
    # bench measures it when the fast start ends, so it is carried back by that time.
    start_offset = start["start_offset"] * math.exp(start["fast_start_s"] / start["bias_tau_s"])
    print(f"start offset {start['start_offset'] * 100:+.3f}% after {start['fast_start_s'] * 1e9:.0f} ns, "
          f"wake step {wake['wake_step'] * 100:+.3f}%, bias tau {start['bias_tau_s'] * 1e6:.2f} us",
          file=sys.stderr)
    ring = model.Parameters(tuning_codes=tuning["tuning_codes"], tuning_hz=tuning["tuning_hz"],
                            drift_per_c=osc.model_drift(env, band, fine),
                            restart_s=wake["restart_s"], start_offset=start_offset,
                            wake_step=wake["wake_step"], bias_tau_s=start["bias_tau_s"],
                            white_dbc_hz=levels["white_dbc_hz"],
                            flicker_corner_hz=levels["flicker_corner_hz"],
                            detector_noise_s=detector["detector_noise_s"],
                            up_shift=np.zeros(8), dn_shift=np.zeros(8))
    applied, holds = held_weights(ring)
    measured = {}
    for divide in MEASURED_DIVIDES:
        here_band, here_fine = model.operating_point(ring, divide)
        measured[divide] = detector_values(env, here_band, here_fine, holds[divide], applied[divide],
                                           divide=divide)
    by_divide = detector_by_divide(measured)
    return ({divide: dataclasses.replace(ring, **by_divide[divide]) for divide in DIVIDES}, band, fine,
            detector["flicker_corner_hz"])


def loop_parameters(env, transistor):
    """Model parameters for the transistor loop's own case.

    The loop's open-loop runs measured the fine step around its preset, and only that band is
    simulated, so every row of the tuning table is that band's line through the preset. The
    detector run uses the loop's own weight for its reference cycles, because the kick and the
    pulse tables change with the weight and the loop holds weight 4 on every band. The loop starts
    a few ns after a cold start, so the ring's settling measured in the same run comes along.
    """
    preset = transistor["accumulator"] / 2 ** model.FRACTION_BITS
    target_period = loop.REFERENCE_PERIOD / transistor["divide"]
    periods = target_period * (1 + transistor["lsb"] * (np.array(TUNING_CODES) - preset))
    tuning_hz = np.tile(1 / periods, (16, 1))
    return model.Parameters(tuning_codes=np.array(TUNING_CODES, dtype=float), tuning_hz=tuning_hz,
                            **detector_values(env, transistor["band"], preset, (loop.WEIGHT,), loop.WEIGHT,
                                              settling=True, divide=transistor["divide"]))


def worst_bandwidth(values):
    """The bandwidth nearest to either limit, judged as a ratio to it."""
    low, high = BANDWIDTH_LIMITS
    return min(values, key=lambda value: min(value / low, high / value))


def worst_tone(tones):
    """The loudest of (dBc, offset) pairs."""
    return max(tones, key=lambda tone: tone[0])


def largest_error(values):
    """The value furthest from zero, sign kept."""
    return max(values, key=abs)


# Latency of the integral path

def probe_decisions(cycles, seed):
    """Runs of 3 to 12 equal decisions, as the harness's latency probe drives early."""
    generator = np.random.default_rng(seed)
    decisions, value = [], 1
    while len(decisions) < cycles:
        value = 1 - value
        decisions += [value] * int(generator.integers(harness.PROBE_RUNS[0], harness.PROBE_RUNS[1] + 1))
    return np.array(decisions[:cycles])


def probe_case(divide):
    return harness.Case(name=f"latency probe at N = {divide}", description="latency probe", divide=divide,
                        duration_us=22.0, seed=SEED, noise=True, stop_when_settled=True,
                        expect={"latency": True}, events=[
                            harness.Event("write", "CTRL", harness.CTRL_START, at_us=0.1, name="start"),
                            harness.Event("probe", value=PROBE_CYCLES, after_lock_us=4.0)])


def logic_latencies(records):
    """Latency in reference cycles of the logic at each N, from the records of the probe cases."""
    if len(records) != len(DIVIDES):
        raise harness.HarnessError(f"{len(records)} latency probe records for {len(DIVIDES)} N")
    latencies = {}
    for divide, record in zip(DIVIDES, records):
        if record.get("error"):
            raise harness.HarnessError(f"latency probe at N = {divide}: {record['error']}")
        latencies[divide] = harness.latency_of(record, divide)[0]
    return latencies


def model_latency(params, divide):
    """Latency of the model's integral path from a decision to the fine code, by the same fit."""
    decisions = probe_decisions(PROBE_CYCLES, SEED)
    run = model.simulate(params, divide, PROBE_CYCLES, start_error_s=0.0, noise=False, decisions=decisions)
    return harness.fit_latency(run.errors_s, decisions, run.acc_mean, params.reference_period_s)[0]


def fitted_latency(params, divide, target):
    """Parameters whose integral path shows the target latency, and what is left of the difference.

    The model applies a decision at the first clk_sd edge after its latency, to the ring cycle at
    N = 12, 16 and 20 and half the time 2 ring cycles later at N = 14 and 18, so we correct
    latency_cycles once by what the fit shows."""
    first = dataclasses.replace(params, latency_cycles=target)
    corrected = first.latency_cycles + target - model_latency(first, divide)
    if corrected < 0:
        raise ValueError(f"no latency of the model gives {target:.2f} cycles at N = {divide}")
    fitted = dataclasses.replace(params, latency_cycles=corrected)
    return fitted, model_latency(fitted, divide) - target


# Figures

def divide_figures(params, divide):
    """Figures of one N from the model's own runs: the noise run's jitter, closed-loop transfer and
    longest run of equal decisions, and the noiseless run's spur and largest tone."""
    band, fine = model.operating_point(params, divide)
    noisy = model.simulate(params, divide, JITTER_CYCLES, start_error_s=0.0, noise=True, seed=SEED)
    corner, peaking, peak = model.loop_response(*model.closed_loop_transfer(noisy))
    quiet = model.simulate(params, divide, SPUR_CYCLES, start_error_s=0.0, noise=False, seed=SEED)
    tone, offset = model.largest_tone(quiet.errors_s[2000:], params.reference_period_s,
                                      model.frequency(params, band, fine))
    settled = slice(2000, None)
    return dict(band=band, fine=fine, weight=params.prop_table[band >> 2],
                bandwidth=corner / 1e6, peaking=peaking, peak=peak / 1e6,
                jitter=model.jitter_ps(noisy), spur=model.spur_dbc(quiet)["total"], tone=tone, offset=offset / 1e6,
                run=model.longest_equal_run(noisy.early[settled]),
                raised=float(np.mean(noisy.gear[settled] < params.tracking_gear)), noisy=noisy)


def model_figures(env, at_divides):
    """The model rows, each the worst over the five N settings with the weight the logic applies,
    and the noise run at the design point."""
    figures = {}
    drifts = drift_directions(float(env["temp"]))

    # one Verilator build and one simulator run for the probes, cold starts and relocks
    jobs = [(probe_case(divide), at_divides[divide]) for divide in DIVIDES]
    jobs += harness.timing_jobs(at_divides, DIVIDES, drifts, seed=SEED)
    records = harness.run_jobs(jobs, env["folder"] / "harness")
    latencies = logic_latencies(records[:len(DIVIDES)])
    timings = harness.timing_results(records[len(DIVIDES):], DIVIDES, drifts)
    rows = {}
    for divide in DIVIDES:
        at_divides[divide], latency_error = fitted_latency(at_divides[divide], divide, latencies[divide])
        row = divide_figures(at_divides[divide], divide)
        cold, relock_by_drift = timings[divide]
        row.update(latency=latencies[divide], latency_error=latency_error, cold=cold,
                   relock=max(relock_by_drift.values()))
        rows[divide] = row
        print(f"divide {divide}: band {row['band']} fine {row['fine']:.1f} weight {row['weight']} "
              f"bandwidth {row['bandwidth']:.2f} MHz peaking {row['peaking']:+.2f} dB at {row['peak']:.2f} MHz "
              f"jitter {row['jitter']:.2f} ps spur {row['spur']:.1f} dBc tone {row['tone']:.1f} dBc at "
              f"{row['offset']:.2f} MHz latency {row['latency']:.2f} cycles (model {row['latency_error']:+.3f}) "
              f"longest run {row['run']} raised {100 * row['raised']:.1f}% cold start {row['cold'] * 1e6:.2f} us "
              f"relock {row['relock'] * 1e9:.0f} ns", file=sys.stderr)
        figures[f"bandwidth_n{divide}_mhz"] = row["bandwidth"]
        figures[f"peaking_n{divide}_db"] = row["peaking"]
        figures[f"tone_n{divide}_dbc"] = row["tone"]
        figures[f"latency_n{divide}_cycles"] = row["latency"]
    values = list(rows.values())
    figures["bandwidth_mhz"] = worst_bandwidth([row["bandwidth"] for row in values])
    figures["bandwidth_min_mhz"] = min(row["bandwidth"] for row in values)
    figures["bandwidth_max_mhz"] = max(row["bandwidth"] for row in values)
    figures["peaking_db"] = max(row["peaking"] for row in values)
    figures["tone_dbc"], figures["tone_offset_mhz"] = worst_tone([(row["tone"], row["offset"]) for row in values])
    figures["spur_dbc"] = max(row["spur"] for row in values)
    figures["jitter_ps"] = max(row["jitter"] for row in values)
    figures["relock_ns"] = max(row["relock"] for row in values) * 1e9
    figures["cold_start_us"] = max(row["cold"] for row in values) * 1e6
    figures["latency_error_cycles"] = largest_error([row["latency_error"] for row in values])
    figures["equal_run_max"] = max(row["run"] for row in values)
    return figures, rows[DESIGN_DIVIDE]["noisy"]


def write_noise_record(path, params, total):
    """Phase noise by source at the design point, for doc/phase_noise.png, with total the model
    figures' own noise run there."""
    breakdown = model.jitter_breakdown(params, DESIGN_DIVIDE, cycles=JITTER_CYCLES, seed=SEED, total=total)
    with open(path, "w") as table:
        table.write("source,jitter_ps,frequency_hz,psd_s2_per_hz\n")
        for source, entry in breakdown.items():
            frequencies, psd = entry["spectrum"]
            for frequency, density in zip(frequencies[1:], psd[1:]):
                table.write(f"{source},{entry['ps']:.4f},{frequency:.6e},{density:.6e}\n")
    return {f"jitter_{source}_ps": entry["ps"] for source, entry in breakdown.items()}


def detector_share_pct(figures):
    """The detector's own share of the jitter's power at the design point, from the breakdown's
    figures. Its run holds the limit cycle too, so the noiseless run is taken off in power."""
    own = figures["jitter_detector_ps"] ** 2 - figures["jitter_deterministic_ps"] ** 2
    total = figures["jitter_total_ps"] ** 2
    if not total > 0:
        raise ValueError("the jitter with every source on must be positive")
    return 100 * own / total


def first_reference_edge(path):
    """Time of the first reference edge of the loop record, from the cold start."""
    with open(path) as table:
        header = table.readline().strip().split(",")
        fields = table.readline().strip().split(",")
    try:
        edge = float(fields[header.index("reference_s")])
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: no first reference edge") from error
    if not 0 < edge < 1e-6:
        raise ValueError(f"{path}: first reference edge at {edge} s")
    return edge


def loop_comparison(env, transistor, params):
    """The model run from the transistor loop's own start: model_error_pct against the transistors,
    and the cycle from which the model's error stays within the lock window."""
    band, divide = transistor["band"], transistor["divide"]
    preset = transistor["accumulator"] / 2 ** model.FRACTION_BITS
    errors = np.asarray(transistor["errors_s"], dtype=float)
    run = model.simulate(params, divide, errors.size, start_error_s=errors[0], gear=loop.GEAR_START,
                         preset=preset, band=band, weight=loop.WEIGHT, noise=False, seed=SEED, relock=True,
                         start_s=first_reference_edge(env["folder"] / "loop_cycles.csv"))
    with open(env["folder"] / "model_loop.csv", "w") as table:
        table.write("cycle,transistor_ps,model_ps,transistor_gear,model_gear\n")
        for index, (measured, modelled, gear, model_gear) in enumerate(
                zip(errors, run.errors_s, transistor["gears"], run.gear)):
            table.write(f"{index},{measured * 1e12:.4f},{modelled * 1e12:.4f},{gear},{model_gear}\n")
    return {"model_error_pct": model.model_error_pct(run.errors_s, errors, errors[0]),
            "model_settle_cycle": loop.settle_or_nan(run.errors_s),
            "model_tracking_cycles": int(np.count_nonzero(run.gear >= params.tracking_gear))}


DETECTOR_FIELDS = ("up_shift", "dn_shift", "kick_s", "dead_zone_s", "up_widths_s", "up_scale", "dn_widths_s",
                   "dn_scale", "settling_s", "settling")


def cycles_comparison(env, result, params):
    """model_error_pct on the ten transistor cycles of the two-run form: the model run from their
    start, with the settling run's end codes and gear and the same step."""
    record = result["record"]
    errors = np.asarray(record["errors_s"], dtype=float)
    run = model.simulate(params, env.get("divide", loop.DIVIDE), errors.size,
                         start_error_s=errors[0], gear=result["end_gear"],
                         preset=result["end_accumulator"] / 2 ** model.FRACTION_BITS, band=result["band"],
                         weight=loop.WEIGHT, noise=False, seed=SEED, relock=True, start_s=record["reference_s"][0])
    with open(env["folder"] / "model_cycles.csv", "w") as table:
        table.write("cycle,transistor_ps,model_ps,transistor_gear,model_gear\n")
        for index, (measured, modelled, gear, model_gear) in enumerate(
                zip(errors, run.errors_s, record["gears"], run.gear)):
            table.write(f"{index},{measured * 1e12:.4f},{modelled * 1e12:.4f},{gear},{model_gear}\n")
    return {"model_error_pct": model.model_error_pct(run.errors_s, errors, errors[0], cycles=errors.size,
                                                     fit_cycles=errors.size)}


def two_run_figures(env):
    """The loop bench's two-run form, each figure printed under the run it comes from."""
    found = loop.search(env)
    params = loop_parameters(env, found)
    result = loop.two_run(env, found, {name: getattr(params, name) for name in DETECTOR_FIELDS})
    comparison = cycles_comparison(env, result, params)
    figures = {}
    for run, names in loop.TWO_RUN_PRINTED.items():
        print(f"from the {run}: {', '.join(names)}", file=sys.stderr)
        figures.update({name: result[name] for name in names})
    print("from the ten transistor cycles against the model run from their start: model_error_pct",
          file=sys.stderr)
    figures.update(comparison)
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        raise SystemExit("usage: python3 -m moltick.model_bench model|loop")
    mode = argv[0]
    if mode == "loop" and os.environ.get("MOLTICK_TIMING_NS"):
        return loop.main()
    env = loop.environment()
    env["temp"] = os.environ.get("SIGNOFF_TEMP", "")
    if not env["temp"]:
        raise SystemExit("model_bench: SIGNOFF_TEMP is missing")
    env["folder"].mkdir(parents=True, exist_ok=True)
    if mode == "loop":
        env.update(loop.loop_case())
    started = time.process_time()

    if mode == "model":
        at_divides, band, fine, detector_corner_hz = corner_parameters(env)
        figures, design_run = model_figures(env, at_divides)
        design = at_divides[DESIGN_DIVIDE]
        figures.update(ring_white_dbc_hz=design.white_dbc_hz,
                       ring_flicker_corner_khz=design.flicker_corner_hz / 1e3,
                       restart_ns=design.restart_s * 1e9,
                       detector_jitter_fs=design.detector_noise_s * 1e15,
                       detector_flicker_corner_khz=detector_corner_hz / 1e3)
        if env["corner"] == "tt":
            figures.update(write_noise_record(env["folder"] / "phase_noise.csv", design, design_run))
            figures["detector_share_pct"] = detector_share_pct(figures)
    elif loop.loop_form(env["corner"]) == "two-run":
        figures = two_run_figures(env)
    else:
        transistor = loop.run(env)
        params = loop_parameters(env, transistor)
        figures = {name: transistor[name] for name in loop.PRINTED if name != "bench_cpu_s"}
        figures.update(loop_comparison(env, transistor, params))

    # A relock or start that never settles is printed as missing, and the bench fails.
    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    for name, value in figures.items():
        if name not in missing:
            print(f"{name} = {value:.4f}")
    print(f"bench_cpu_s = {time.process_time() - started + loop.sum_child_cpu():.1f}")
    if missing:
        print(f"model_bench: no finite value for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
