"""Plots VOUT and the pass gate G of the top bench's runs at tt into doc/top_tt.png.

Reads build/signoff/top_short/spec/top/{tt,tt_badcap_1}/top_plot.dat, written by `make top`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff/top_short/spec/top")
CASES = [("tt", "1 uF, 0.1 ohm, TM at 205 us"), ("tt_badcap_1", "out-of-window 40 nF, 0.15 ohm, TM at 60 us")]


def read(path):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            rows.append([float(word) for word in words])
    if len(rows) < 2 or any(len(row) != 14 for row in rows):
        sys.exit(f"plot_top: {path} is not the top bench's seven-vector wrdata file")
    step = max(1, len(rows) // 20000)
    rows = rows[::step]
    return [[row[index] for row in rows] for index in (0, 1, 3, 5, 7, 9)]


def main():
    figure, axes = plt.subplots(2, len(CASES), figsize=(9, 4.8), sharex="col", squeeze=False)
    for column, (name, label) in enumerate(CASES):
        path = RUNS / name / "top_plot.dat"
        if not path.is_file():
            sys.exit(f"plot_top: {path} is missing; run make top")
        time, vout, gate, fire, done, reset = read(path)
        micro = [value * 1e6 for value in time]
        # the logic runs from VOUT: below 0.5 V its outputs are no levels (the bench wrapper drives
        # the worst ones, 25 ns late), so FIRE and DONE are drawn only above 0.6 V, as the top bench
        # reads them
        fire = [level if supply > 0.6 else float("nan") for level, supply in zip(fire, vout)]
        done = [level if supply > 0.6 else float("nan") for level, supply in zip(done, vout)]
        axes[0][column].plot(micro, vout, linewidth=0.8)
        axes[0][column].axhspan(1.176, 1.224, color="0.9")
        axes[0][column].set_ylim(0, 1.4)
        axes[0][column].set_title(label, fontsize=9)
        axes[1][column].plot(micro, gate, linewidth=0.6, label="G")
        axes[1][column].plot(micro, fire, linewidth=0.8, label="FIRE")
        axes[1][column].plot(micro, done, linewidth=0.8, label="DONE")
        axes[1][column].plot(micro, reset, linewidth=0.8, label="RSTN")
        axes[1][column].set_xlabel("time (us)")
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("G, FIRE, DONE, RSTN (V)")
    axes[1][0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Top bench at tt, schematic with the extracted amplifier: EN at 5 us, 0.1 mA load;\n"
                    "FIRE and DONE drawn with VOUT, the logic's supply, above 0.6 V", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/top_tt.png", dpi=80)


if __name__ == "__main__":
    main()
