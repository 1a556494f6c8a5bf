"""Generates doc/model_sweep.csv, doc/model_sweep.png and doc/model_boundary.csv: the stability test
swept with the loop's model across the output capacitor and its ESR, at three corners, and checked
against the transistors.

    python3 doc/model_sweep.py [CORES]      (make sweep-model)
    python3 doc/model_sweep.py --map        (the map again from doc/model_sweep.csv)

1. The model bench is run with COMPARE = 0 at tt, ss_cold and ff_hot (`signoff sim`): its block runs
   of the transistors at each corner fit model/ldo_loop.va, and leave the fitted cards in its folders.
2. Each point (corner, capacitor, ESR) runs model/sweep.sp in a folder of its own, CORES at a time:
   the model with the gate filter's cell on its gate, a 2 mA step on the tester's 0.1 mA. The exits
   of G - GF beyond +-10 mV (3 mV hysteresis) within the sequencer's 200 us are counted by
   measure.ringcount.window_exits, saturated at 31; the verdict is PASS when the count is at most
   LIMIT = 5.
3. The model's counts at tt and 0.15 ohm are set beside the transistors' (doc/capacitor_sweep.csv,
   the top bench at tt), every point, misses too.
4. At ss_cold and ff_hot, with 10 mohm and 1 ohm, the model's boundary (the smallest capacitor of the
   grid that passes, with every larger one passing too) and the capacitor below it are run on the
   transistors with the top bench (`signoff sim`), and both counts go to doc/model_boundary.csv with
   each run's wall time, for the ratio of the top bench's time to the model's per point.

A run that stops is written down with its message, never left out.
"""

import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ringcount import SATURATION, window_exits  # noqa: E402
from model.fit import spice_number  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CAPACITORS = ["40n", "60n", "80n", "100n", "150n", "200n", "250n", "330n", "470n", "680n", "0.8u", "1u",
              "1.2u", "1.5u", "2u"]
ESRS = ["10m", "30m", "0.1", "0.15", "0.3", "0.5", "1"]
LIMIT = 5
FIRE_S, COUNT_S = 2e-6, 200e-6
OUT = Path("build/sweep/model")
FITTED = ["header.spice", "cells.spice", ".spiceinit", "ldo_model_tm.spice", "nodeset_0.1m.spice"]
LINE = re.compile(r"^(\w+) (\w+) (.*?): (.*)$")


def value(text):
    """A deck's number with SPICE's scale letters (40n, 0.8u, 10m), read as model/fit.py reads them."""
    return spice_number(text)


def fit_corners(cores):
    """Runs the model bench without its transistor step at each corner; returns each fit's folder."""
    command = ["signoff", "sim", "signoff/ldo.toml", "model", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "compare=0", "--at", "cout=0.8u", "-j", str(cores), "--out", str(OUT / "fit")]
    result = subprocess.run(command, capture_output=True, text=True)
    folders = {}
    for corner in CORNERS:
        found = sorted(Path(OUT, "fit").glob(f"**/spec/model/{corner}_*/ldo_model_tm.spice"))
        if len(found) != 1:
            sys.exit(f"model_sweep: the model bench left no fit at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        folders[corner] = found[0].parent
    return folders


def run_point(point, fits):
    """One model run; returns (point, count or None, seconds, note)."""
    corner, cout, esr = point
    folder = OUT / "points" / f"{corner}_{cout}_{esr}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in FITTED:
        shutil.copy(fits[corner] / name, folder)
    shutil.copy("model/sweep.sp", folder)
    (folder / "bench.spice").write_text(f".param cout={cout} esr={esr}\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    seconds = time.monotonic() - start
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode or errors or not (folder / "sweep.dat").is_file():
        return point, None, seconds, "; ".join(errors[:2]) or f"ngspice exit {result.returncode}"
    data = np.loadtxt(folder / "sweep.dat", ndmin=2)
    if data.shape[1] != 4:
        return point, None, seconds, "sweep.dat is not four columns"
    count = window_exits(list(data[:, 0]), list(data[:, 1] - data[:, 2]), FIRE_S, FIRE_S + COUNT_S)
    return point, min(count, SATURATION), seconds, ""


def top_runs(cases, cores):
    """The top bench on the transistors at (corner, cout, esr); returns {case: (count, passed, seconds, note)}."""
    results = {}

    def one(case):
        corner, cout, esr = case
        command = ["signoff", "sim", "signoff/ldo.toml", "top", "--corner", corner, "--samples", "0",
                   "--at", f"cout={cout}", "--at", f"esr={esr}", "--at", "badcap=0", "--at", "dsink=0",
                   "--out", str(OUT / "top" / f"{corner}_{cout}_{esr}")]
        start = time.monotonic()
        result = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - start
        for line in result.stdout.splitlines():
            match = LINE.match(line)
            if match and match.group(1) == "top" and match.group(2) == corner:
                try:
                    figures = dict(item.split("=", 1) for item in match.group(4).split(", "))
                    return case, (int(float(figures["sequencer_count"].split("..")[0])),
                                  int(float(figures["passed"].split("..")[0])), seconds, "")
                except (KeyError, ValueError):
                    return case, (None, None, seconds, match.group(4)[:200])
        return case, (None, None, seconds, (result.stdout + result.stderr)[-300:])

    with ThreadPoolExecutor(cores) as pool:
        for case, outcome in pool.map(one, cases):
            results[case] = outcome
    return results


def boundary(results, corner, esr):
    """The smallest capacitor from which every larger one passes, and the one below it."""
    counts = [results[(corner, cout, esr)][0] for cout in CAPACITORS]
    for index in range(len(CAPACITORS)):
        if all(count is not None and count <= LIMIT for count in counts[index:]):
            return CAPACITORS[index], CAPACITORS[index - 1] if index else None
    return None, None


def main():
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    OUT.mkdir(parents=True, exist_ok=True)
    fits = fit_corners(cores)
    points = [(corner, cout, esr) for corner in CORNERS for cout in CAPACITORS for esr in ESRS]
    results = {}
    with ThreadPoolExecutor(cores) as pool:
        for point, count, seconds, note in pool.map(lambda p: run_point(p, fits), points):
            results[point] = (count, seconds, note)

    transistors = {}
    with open("doc/capacitor_sweep.csv") as handle:
        for row in csv.DictReader(handle):
            transistors[float(row["cout_nf"])] = row
    with open("doc/model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        handle.write("# generated by doc/model_sweep.py (make sweep-model): the loop's model, 2 mA step on 0.1 mA\n")
        writer.writerow(["corner", "cout_nf", "esr_ohm", "finished", "model_count", "model_passed", "seconds",
                         "transistor_count", "transistor_passed", "note"])
        for corner, cout, esr in points:
            count, seconds, note = results[(corner, cout, esr)]
            row = transistors.get(round(value(cout) * 1e9, 1)) if corner == "tt" and value(esr) == 0.15 else None
            writer.writerow([corner, f"{value(cout) * 1e9:g}", f"{value(esr):g}", int(count is not None),
                             "" if count is None else count, "" if count is None else int(count <= LIMIT),
                             f"{seconds:.2f}", row["sequencer_count"] if row else "",
                             row["passed"] if row else "", note])

    # The transistors at the model's boundary: ss_cold and ff_hot, 10 mohm and 1 ohm.
    cases = []
    for corner in ("ss_cold", "ff_hot"):
        for esr in ("10m", "1"):
            passing, failing = boundary(results, corner, esr)
            cases += [(corner, cout, esr) for cout in (passing, failing) if cout]
    tops = top_runs(cases, cores)
    model_seconds = np.mean([seconds for _, seconds, _ in results.values()])
    with open("doc/model_boundary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        handle.write("# generated by doc/model_sweep.py (make sweep-model): the model's boundary on the transistors\n")
        writer.writerow(["corner", "cout_nf", "esr_ohm", "model_count", "model_passed", "top_count", "top_passed",
                         "top_seconds", "model_seconds", "note"])
        for case in cases:
            count, seconds, _ = results[case]
            top_count, top_passed, top_seconds, note = tops[case]
            writer.writerow([case[0], f"{value(case[1]) * 1e9:g}", f"{value(case[2]):g}", count,
                             int(count is not None and count <= LIMIT), "" if top_count is None else top_count,
                             "" if top_passed is None else top_passed, f"{top_seconds:.1f}", f"{seconds:.2f}", note])
    top_seconds = [outcome[2] for outcome in tops.values()]
    print(f"model: {len(points)} points, {model_seconds:.2f} s each on average; top bench "
          f"{np.mean(top_seconds) if top_seconds else float('nan'):.1f} s each; ratio "
          f"{(np.mean(top_seconds) / model_seconds) if top_seconds else float('nan'):.0f}")

    plot_map("doc/model_sweep.csv", "doc/model_sweep.png")


def plot_map(table, picture):
    """The map from the sweep's table: one panel a corner, the count in each cell, green where it
    passes; the box is the specification's window, 0.8 to 1.2 uF with 10 to 300 mohm."""
    counts = {}
    with open(table) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            counts[(row["corner"], float(row["cout_nf"]), float(row["esr_ohm"]))] = (
                int(row["model_count"]) if row["finished"] == "1" else None)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 4.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        grid = np.full((len(ESRS), len(CAPACITORS)), np.nan)
        for i, esr in enumerate(ESRS):
            for j, cout in enumerate(CAPACITORS):
                count = counts[(corner, round(value(cout) * 1e9, 6), value(esr))]
                if count is not None:
                    grid[i, j] = count <= LIMIT
                axis.text(j, i, "x" if count is None else str(count), ha="center", va="center", fontsize=7)
        axis.imshow(grid, cmap="RdYlGn", vmin=-0.6, vmax=1.6, origin="lower", aspect="auto")
        left, right = CAPACITORS.index("0.8u") - 0.5, CAPACITORS.index("1.2u") + 0.5
        bottom, top = ESRS.index("10m") - 0.5, ESRS.index("0.3") + 0.5
        axis.add_patch(plt.Rectangle((left, bottom), right - left, top - bottom, fill=False, linewidth=1.5))
        axis.set_xticks(range(len(CAPACITORS)), CAPACITORS, rotation=90, fontsize=7)
        axis.set_yticks(range(len(ESRS)), ESRS, fontsize=7)
        axis.set_title(f"{corner}: exits counted (pass <= {LIMIT})", fontsize=9)
        axis.set_xlabel("output capacitor (F)", fontsize=8)
    axes[0].set_ylabel("ESR (ohm)", fontsize=8)
    figure.suptitle("Stability test on the loop's model, fitted at each corner (doc/model_sweep.py); "
                    "box: the 0.8 to 1.2 uF, 10 to 300 mohm window", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if sys.argv[1:] == ["--map"]:
        plot_map("doc/model_sweep.csv", "doc/model_sweep.png")
    else:
        main()
