"""Phase noise by source at the design point, from the model bench's phase_noise.csv."""

import csv
import math
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CARRIER_HZ = 4e9
LABELS = {"total": "all sources", "white": "ring, white", "flicker": "ring, flicker",
          "detector": "detector and divider", "deterministic": "no noise (limit cycle, sigma-delta)"}


def main(table, picture, title):
    curves, jitters = defaultdict(list), {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            frequency = float(row["frequency_hz"])
            density = float(row["psd_s2_per_hz"])
            # time error to phase at the carrier, one-sided S_phi over 2
            level = (2 * math.pi * CARRIER_HZ) ** 2 * density / 2
            if level > 0:
                curves[row["source"]].append((frequency, 10 * math.log10(level)))
            jitters[row["source"]] = float(row["jitter_ps"])
    if "total" not in curves:
        raise SystemExit(f"{table}: no 'total' curve")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source, points in curves.items():
        points = [(frequency, level) for frequency, level in points if frequency >= 1e4]
        axes.semilogx([point[0] for point in points], [point[1] for point in points], linewidth=0.8,
                      label=f"{LABELS.get(source, source)}, {jitters[source]:.2f} ps")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    # every run with a source alone still holds the loop's limit cycle, so the figures do not add
    axes.legend(fontsize=7, title="jitter 10 kHz to 100 MHz, limit cycle in each", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: phase_noise.py phase_noise.csv picture.png title")
    main(*sys.argv[1:])
