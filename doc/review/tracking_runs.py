"""Runs of equal early decisions in tracking, and the decay gap behind the model agreement figure.

A hand-stepped phase-domain loop (one step a reference cycle), kept apart from the model: the
proportional path removes a share of the phase error each cycle, and the accumulator moves one gear
step toward the early decision two cycles later."""

import numpy as np

REFERENCE_PERIOD = 4e-9
FINE_LSB = 0.0019                # fractional frequency per fine unit at 4 GHz
GEAR = 1 / 64
LATENCY = 2                      # cycles from decision to accumulator update
CYCLES = 25000                   # 100 us


def longest_run(proportional, noise_rms, seed=1):
    rng = np.random.default_rng(seed)
    phase = 0.0                  # t_fb - t_ref
    frequency_error = 3e-4       # (f - f0) / f0
    queue, decisions = [], []
    for _ in range(CYCLES):
        early = phase + rng.normal(0.0, noise_rms) < 0
        decisions.append(early)
        queue.append(early)
        if len(queue) > LATENCY:
            frequency_error += -FINE_LSB * GEAR if queue.pop(0) else FINE_LSB * GEAR
        phase -= frequency_error * REFERENCE_PERIOD
        phase -= proportional * phase
    runs, length = [], 1
    for previous, current in zip(decisions, decisions[1:]):
        if current == previous:
            length += 1
        else:
            runs.append(length)
            length = 1
    return max(runs[10:])


if __name__ == "__main__":
    for proportional in (0.14, 0.09):
        for noise in (0.0, 1.2e-12):
            print(f"shift {proportional:.2f}, noise {noise * 1e12:.1f} ps rms: "
                  f"longest run {longest_run(proportional, noise)}")

    cycles = np.arange(41)
    gap = np.abs(0.90 ** cycles - 0.94 ** cycles)
    print(f"decay gap 0.90^k against 0.94^k: {100 * gap.max():.1f}% of the start at cycle {cycles[gap.argmax()]}")
