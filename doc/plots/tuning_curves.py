"""Tuning curves of the DCO at each corner, from the oscillator bench's records (osc_tuning.csv)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from moltick.osc import BANDS, RANGE_TARGETS_HZ, read_record  # noqa: E402


def main(picture, records):
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.6), dpi=100, sharey=True)
    axes = axes if len(records) > 1 else [axes]
    colours = plt.get_cmap("viridis")

    for axis, (corner, path) in zip(axes, records):
        bands = {}
        for band, code, hz in read_record(path):
            bands.setdefault(band, []).append((code, hz / 1e9))
        for band, points in sorted(bands.items()):
            codes, ghz = zip(*sorted(points))
            axis.plot(codes, ghz, marker=".", markersize=3, linewidth=0.8, color=colours(band / (BANDS - 1)))
        for target in RANGE_TARGETS_HZ:
            axis.axhline(target / 1e9, color="0.5", linestyle="--", linewidth=0.6)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("fine code (units on)")
        axis.set_xlim(0, 128)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("DCO frequency (GHz), bands 0 (top) to 15")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        raise SystemExit("usage: tuning_curves.py picture.png CORNER osc_tuning.csv [CORNER csv]...")
    main(arguments[0], list(zip(arguments[1::2], arguments[2::2])))
