"""Model bench: block runs at the corner fill the model, and the loop mode compares it with the transistors."""

import dataclasses
import math
import os
import sys
import time

import numpy as np

from moltick import harness, loop, model, osc, pfd_prop, ring_noise

DIVIDES = (12, 14, 16, 18, 20)
DESIGN_DIVIDE = 16
DRIFT_C = 20.0
TEMPERATURE_RANGE = (-40.0, 125.0)
JITTER_CYCLES = 100_000            # 400 us, so 10 kHz holds four bins
SPUR_CYCLES = 6_000
SEED = 1
BANDWIDTH_LIMITS = (3.0, 10.0)
TUNING_CODES = (0, 128)            # 1/f is linear in the added capacitance


def drift_directions(temperature):
    """The 20 C drifts that stay inside the specification's temperature range."""
    low, high = TEMPERATURE_RANGE
    return [drift for drift in (DRIFT_C, -DRIFT_C) if low <= temperature + drift <= high]


def scaled_for(params, divide, shift_hz):
    """Parameters with the proportional shifts moved to the frequency of this N.

    A unit's capacitance is fixed while the node's falls as 1/f, so the shift grows in proportion
    to f. The shifts were measured at shift_hz.
    """
    ratio = divide / params.reference_period_s / shift_hz
    return dataclasses.replace(params, up_shift=params.up_shift * ratio, dn_shift=params.dn_shift * ratio)


def detector_values(env, band, fine, weights, weight=None, settling=False, divide=DESIGN_DIVIDE):
    detector = pfd_prop.model_detector(env, band, fine, divide=divide, weights=weights, weight=weight)
    names = ("up_shift", "dn_shift", "kick_s", "reset_pulse_s", "dead_zone_s",
             "up_widths_s", "up_scale", "dn_widths_s", "dn_scale") + (("settling_s", "settling") if settling else ())
    print("pulse tables: " + ", ".join(
        f"{side} " + " ".join(f"{width * 1e12:.1f} ps x{scale:.3f}"
                              for width, scale in zip(detector[f"{side}_widths_s"], detector[f"{side}_scale"]))
        for side in ("up", "dn")), file=sys.stderr)
    print("ring settling: " + " ".join(f"{change * 1e6:.0f} ppm at {time * 1e9:.1f} ns"
                                       for time, change in zip(detector["settling_s"], detector["settling"])),
          file=sys.stderr)
    return {name: detector[name] for name in names}


def corner_parameters(env):
    """Model parameters from the block runs at this corner, and the operating point at 4.0 GHz."""
    band, fine, lsb = osc.operating_point(env)
    print(f"operating point band {band} fine {fine:.3f} lsb {lsb * 100:.4f}%", file=sys.stderr)
    tuning = osc.model_tuning(env, codes=TUNING_CODES)
    levels = ring_noise.model_noise(env, band, fine)
    params = model.Parameters(tuning_codes=tuning["tuning_codes"], tuning_hz=tuning["tuning_hz"],
                              drift_per_c=osc.model_drift(env, band, fine),
                              restart_s=ring_noise.model_restart(env, band, fine),
                              white_dbc_hz=levels["white_dbc_hz"],
                              flicker_corner_hz=levels["flicker_corner_hz"],
                              **detector_values(env, band, fine, model.Parameters.prop_table))
    return params, band, fine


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


def model_figures(env, params, shift_hz):
    """The model rows, each the worst over the five N settings with the weight the logic applies."""
    figures = {}
    bandwidths, spurs, jitters, relocks, starts = [], [], [], [], []
    drifts = drift_directions(float(env["temp"]))
    at_divides = {divide: scaled_for(params, divide, shift_hz) for divide in DIVIDES}
    timings = harness.time_many(at_divides, DIVIDES, drifts, seed=SEED, folder=env["folder"] / "harness")
    for divide, at_divide in at_divides.items():
        band, fine = model.operating_point(at_divide, divide)
        weight = at_divide.prop_table[band >> 2]
        bandwidth = model.bandwidth_mhz(at_divide, divide, weight=weight, band=band)
        run = model.simulate(at_divide, divide, SPUR_CYCLES, start_error_s=0.0, noise=False, seed=SEED)
        spur = model.spur_dbc(run)["total"]
        jitter = model.jitter_ps(model.simulate(at_divide, divide, JITTER_CYCLES, start_error_s=0.0,
                                                noise=True, seed=SEED))
        cold, relock_by_drift = timings[divide]
        relock = max(relock_by_drift.values())
        print(f"divide {divide}: band {band} fine {fine:.1f} weight {weight} bandwidth {bandwidth:.2f} MHz "
              f"spur {spur:.1f} dBc jitter {jitter:.2f} ps cold start {cold * 1e6:.2f} us "
              f"relock {relock * 1e9:.0f} ns", file=sys.stderr)
        bandwidths.append(bandwidth)
        spurs.append(spur)
        jitters.append(jitter)
        starts.append(cold)
        relocks.append(relock)
        figures[f"bandwidth_n{divide}_mhz"] = bandwidth
    figures["bandwidth_mhz"] = worst_bandwidth(bandwidths)
    figures["bandwidth_min_mhz"] = min(bandwidths)
    figures["bandwidth_max_mhz"] = max(bandwidths)
    figures["spur_dbc"] = max(spurs)
    figures["jitter_ps"] = max(jitters)
    figures["relock_ns"] = max(relocks) * 1e9
    figures["cold_start_us"] = max(starts) * 1e6
    return figures


def write_noise_record(path, params):
    """Phase noise by source at the design point, for doc/phase_noise.png."""
    breakdown = model.jitter_breakdown(params, DESIGN_DIVIDE, cycles=JITTER_CYCLES, seed=SEED)
    with open(path, "w") as table:
        table.write("source,jitter_ps,frequency_hz,psd_s2_per_hz\n")
        for source, entry in breakdown.items():
            frequencies, psd = entry["spectrum"]
            for frequency, density in zip(frequencies[1:], psd[1:]):
                table.write(f"{source},{entry['ps']:.4f},{frequency:.6e},{density:.6e}\n")
    return {f"jitter_{source}_ps": entry["ps"] for source, entry in breakdown.items()}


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
        params, band, fine = corner_parameters(env)
        shift_hz = model.frequency(params, band, fine)
        figures = model_figures(env, params, shift_hz)
        figures.update(ring_white_dbc_hz=params.white_dbc_hz,
                       ring_flicker_corner_khz=params.flicker_corner_hz / 1e3,
                       restart_ns=params.restart_s * 1e9)
        if env["corner"] == "tt":
            figures.update(write_noise_record(env["folder"] / "phase_noise.csv",
                                              scaled_for(params, DESIGN_DIVIDE, shift_hz)))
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
