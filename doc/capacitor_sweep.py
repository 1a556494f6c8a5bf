"""Generates doc/capacitor_sweep.csv and doc/capacitor_sweep.png: the test mode's verdict and count
against the output capacitor, from the top bench at tt, with the loopgain bench's phase margin at
0.1 and 2.1 mA beside it. Both benches run through `signoff sim` on the schematic with the
extracted error amplifier (build/gds/ea.gds), as the sign-off runs do.

    python3 doc/capacitor_sweep.py [CORES]      (make sweep-cap)

A run that stops is written down with its message, never left out.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CAPACITORS = ["40n", "60n", "80n", "100n", "150n", "200n", "250n", "330n", "470n", "680n", "0.8u", "1u", "1.2u"]
ESR = "0.15"
LOADS = ["0.1m", "2.1m"]
LIMIT = 5
OUT = Path("build/sweep")
SCALE = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
LINE = re.compile(r"^(\w+) tt (.*?): (.*)$")


def farads(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def simulate(bench, cores, sweeps):
    """What each run printed, as {(cout, iload): {figure: value} or error text}.

    The other parameters that the bench's rows set are pinned to one value, so that `signoff sim`
    runs this sweep alone and not every row's conditions as well.
    """
    command = ["signoff", "sim", "signoff/ldo.toml", bench, "--corner", "tt", "--samples", "0", "-j", cores,
               "--out", str(OUT / bench)]
    for name, values in sweeps.items():
        command += ["--at", f"{name}={','.join(values)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    runs = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        settings = dict(word.split("=", 1) for word in match.group(2).split())
        key = (settings.get("cout"), settings.get("iload"))
        text = match.group(3).strip()
        try:
            # a figure printed twice in one run shows as "first..last"
            runs[key] = {name: float(value.split("..")[0])
                         for name, value in (item.split("=", 1) for item in text.split(", "))}
        except ValueError:
            runs[key] = text
    expected = 1
    for values in sweeps.values():
        expected *= len(values)
    if len(runs) != expected:
        sys.exit(f"capacitor_sweep: {bench} printed {len(runs)} of {expected} runs\n{result.stdout}\n{result.stderr}")
    return runs


def main(cores):
    top = simulate("top", cores, {"cout": CAPACITORS, "esr": [ESR], "badcap": ["0"], "dsink": ["0"]})
    loop = simulate("loopgain", cores, {"cout": CAPACITORS, "esr": [ESR], "iload": LOADS, "badcap": ["0"]})
    rows = []
    for capacitor in CAPACITORS:
        run = top[(capacitor, None)]
        row = {"cout_nf": round(farads(capacitor) * 1e9, 3), "esr_ohm": float(ESR)}
        if isinstance(run, dict):
            row.update(finished=1, passed=int(run.get("passed", 0)), failed=int(run.get("failed", 0)),
                       sequencer_count=int(run["sequencer_count"]), ring_count=int(run["ring_count"]),
                       count_error=int(run["count_error"]), step_ma=round(run["step_ma"], 3), note="")
        else:
            row.update(finished=0, passed="", failed="", sequencer_count="", ring_count="", count_error="",
                       step_ma="", note=run[:200])
        for load in LOADS:
            margin = loop[(capacitor, load)]
            name = f"pm_{load.replace('.', 'p')}a_deg"
            row[name] = round(margin["pm_deg"], 2) if isinstance(margin, dict) else ""
            if not isinstance(margin, dict):
                row["note"] = (row["note"] + f" loopgain {load}: {margin[:120]}").strip()
        rows.append(row)

    with open("doc/capacitor_sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    figure, (counts, margins) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for row in rows:
        if not row["finished"]:
            counts.plot(row["cout_nf"], 0, "kx")
            continue
        colour = "tab:green" if row["passed"] else "tab:red" if row["failed"] else "0.5"
        counts.plot(row["cout_nf"], row["sequencer_count"], "o", color=colour)
    counts.axhline(LIMIT, color="0.3", linestyle="--", linewidth=0.8)
    counts.set_ylabel("latched COUNT")
    counts.set_title("Top bench at tt, schematic with the extracted amplifier, ESR 0.15 ohm\n"
                     "green pass, red fail, x stopped; dashed: LIMIT", fontsize=9)
    for load, style in zip(LOADS, ("o-", "s-")):
        name = f"pm_{load.replace('.', 'p')}a_deg"
        points = [(row["cout_nf"], row[name]) for row in rows if row[name] != ""]
        margins.plot([p[0] for p in points], [p[1] for p in points], style, markersize=4, label=f"{load}A")
    margins.axhline(45, color="0.3", linestyle="--", linewidth=0.8)
    margins.axhline(25, color="0.6", linestyle=":", linewidth=0.8)
    for axis in (counts, margins):
        axis.axvspan(800, 1200, color="0.92")
        axis.set_xscale("log")
    margins.set_ylabel("phase margin (deg)")
    margins.set_xlabel("output capacitor (nF)")
    margins.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/capacitor_sweep.png", dpi=80)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "3")
