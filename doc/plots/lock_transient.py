"""Lock transient of the transistor loop: phase error, fine code and gear per reference cycle.

Reads loop_cycles.csv, which the loop bench writes in its run folder, and writes a small PNG."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, picture, title):
    cycles, errors, codes, gears = [], [], [], []
    with open(table) as handle:
        for row in csv.DictReader(handle):
            cycles.append(int(row["cycle"]))
            errors.append(float(row["phase_error_ps"]))
            codes.append(float(row["code"]))
            gears.append(int(row["gear"]))
    if len(cycles) < 40:
        raise SystemExit(f"{table}: {len(cycles)} cycles, too few for a lock transient")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    top.plot(cycles, errors, marker=".", linewidth=0.8)
    top.axhspan(-25, 25, color="0.9", zorder=0)
    top.set_ylabel("t_fb - t_ref (ps)")
    top.set_title(title, fontsize=10)
    top.grid(True, linewidth=0.3)
    bottom.plot(cycles, codes, marker=".", linewidth=0.8, color="tab:green")
    bottom.set_ylabel("fine code (LSB)")
    steps = bottom.twinx()
    steps.step(cycles, [1024 >> (2 * gear) for gear in gears], where="post", linewidth=0.8, color="tab:gray")
    steps.set_yscale("log", base=4)
    steps.set_ylabel("gear (1/1024 LSB)", fontsize=8)
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: lock_transient.py loop_cycles.csv picture.png title")
    main(*sys.argv[1:])
