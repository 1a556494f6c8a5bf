"""Generates the datasheet's main curves, each at tt, ss_cold and ff_hot, from the run folders that
`signoff run signoff/ldo.toml` (or `signoff sim`) leaves under ROOT/spec/BENCH/CASE/:

    doc/curve_loopgain.png  loop gain and phase at 0.1 and 5 mA, 0.8 uF and 10 mohm, with crossover
                            and phase margin (loopgain bench: loopgain.dat, loopgain.par)
    doc/curve_loadreg.png   VOUT against the load from 0.1 to 5 mA (loadstep bench's DC sweep of the
                            load after its transient: loadreg.dat)
    doc/curve_loadstep.png  VOUT through the 0.1 to 5 mA load step, 0.8 uF and 10 mohm (loadstep
                            bench: loadstep.dat, loadstep.par, and post.log's undershoot_mv)
    doc/curve_startup.png   VOUT from EN rising into 240 ohm, 0.8 uF and 10 mohm (startup bench:
                            startup.dat, and run.log's startup_us)
    doc/curve_psrr.png      supply rejection from 10 Hz to 100 MHz at 5 mA (psrr bench:
                            psrr_curve.dat, and run.log's psrr_db)

Each run's process, supply and temperature are read from the first line of its run.sp. Every bench
includes cells/ldo_core.spice, so every curve is of the schematic with the error amplifier's
extracted layout (capacitance only), as signed off.

    python3 doc/plot_curves.py [--root DIR ...] [--out DIR]      (make plots, after make check)

ROOT defaults to build/signoff/ldo. --root may be given more than once, for the folders that
`signoff sim signoff/ldo.toml BENCH` leaves (build/signoff/ldo.sim.BENCH); each bench is read from
the first root that holds it. The run of a curve is the one folder whose name gives the curve's
conditions and no others. Every run is read before any PNG is written; a run that is missing or found
twice, a file that is missing or garbled, or a PNG over 120 kB stops the script with a message and
exit status 1.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.loopgain import crossover, phase_margin, tian, unwrapped_phase
from measure.wrdata import MeasureError, read_columns, read_settings

CORNERS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
# The in-window capacitor of the curves: the case of least phase margin in the sign-off runs.
CAPACITOR = {"cout": "0.8u", "esr": "10m"}
LOADS = ["5m", "0.1m"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
EXTRACTED = "schematic with the extracted error amplifier"
SIZE = (8, 4.5)
DPI = 100
LARGEST_BYTES = 120_000


class RunError(Exception):
    """A run that is missing, ambiguous or not what its bench writes."""


def number(text):
    """A SPICE number such as 0.8u, 10m, 5m, -20 or 0.0."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RunError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def case_settings(case, corner):
    """The parameters that a run folder's name CORNER_NAME_VALUE_... gives, or None for another corner."""
    if case == corner:
        return {}
    if not case.startswith(corner + "_"):
        return None
    words = case[len(corner) + 1:].split("_")
    if len(words) % 2:
        raise RunError(f"run folder {case} is not named CORNER_NAME_VALUE_...")
    return {name: number(value) for name, value in zip(words[::2], words[1::2])}


class Runs:
    """The run folders of each bench, from the first root that holds the bench."""

    def __init__(self, roots):
        self.roots = roots

    def bench(self, bench):
        for root in self.roots:
            folder = root / "spec" / bench
            if folder.is_dir():
                return folder
        where = ", ".join(str(root / "spec" / bench) for root in self.roots)
        raise RunError(f"no runs of the {bench} bench in {where}; run make check, "
                       f"or signoff sim signoff/ldo.toml {bench} and give its folder with --root")

    def find(self, bench, corner, wanted, optional=None):
        """The one run folder of bench at corner with the wanted parameters, and optional ones (if
        named) at their given values, and no others."""
        folder = self.bench(bench)
        optional = optional or {}
        wanted = {name: number(value) for name, value in wanted.items()}
        optional = {name: number(value) for name, value in optional.items()}
        found = []
        for case in sorted(path.name for path in folder.iterdir() if path.is_dir()):
            settings = case_settings(case, corner)
            if settings is None or not set(wanted) <= set(settings) <= set(wanted) | set(optional):
                continue
            if all(math.isclose(value, {**optional, **wanted}[name], rel_tol=1e-9, abs_tol=1e-15)
                   for name, value in settings.items()):
                found.append(folder / case)
        conditions = " ".join(f"{name}={value:g}" for name, value in wanted.items()) or "its own conditions"
        if not found:
            raise RunError(f"no run of {bench} at {corner} with {conditions} in {folder}")
        if len(found) > 1:
            raise RunError(f"{len(found)} runs of {bench} at {corner} with {conditions}: "
                           + ", ".join(path.name for path in found))
        return found[0]


def conditions(run):
    """The corner's process, supply and temperature from the first line of the run's deck."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise RunError(f"{deck} is missing")
    with deck.open() as handle:
        first = handle.readline().strip()
    match = re.fullmatch(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C((?:, (?:res|cap|hbt) \w+)*)", first)
    if not match:
        raise RunError(f"{deck}: the first line {first!r} does not name the process, supply and temperature")
    passives = sorted({word.split()[1] for word in match.group(4).split(", ") if word})
    return ", ".join([match.group(1), f"{match.group(2)} V", f"{match.group(3)} C"] + passives)


def printed(run, log, name):
    """A figure that the run printed as `name = number` in log (run.log or post.log)."""
    path = run / log
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"{path} prints {name} {len(values)} times, not once: did the run finish?")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is not finite")
    return value


def deck_value(run, pattern, what):
    """A number of the run's deck, from the first line that matches pattern (one group)."""
    text = (run / "run.sp").read_text()
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RunError(f"{run / 'run.sp'} gives no {what}")
    return number(match.group(1))


# READING THE RUNS

def read_loopgain(runs):
    curves = []
    for corner in CORNERS:
        for load in LOADS:
            run = runs.find("loopgain", corner, {"iload": load, **CAPACITOR}, {"badcap": "0"})
            frequencies, (vx, vy, iprobe) = read_columns(run / "loopgain.dat", 3, complex_values=True)
            read_settings(run / "loopgain.par", ["esr_zero_hz"])
            gains = tian(vx, vy, iprobe)
            curves.append(dict(corner=corner, load=load, where=conditions(run), frequencies=frequencies,
                               magnitudes=[20 * math.log10(abs(gain)) for gain in gains],
                               phases=unwrapped_phase(gains), margin=phase_margin(frequencies, gains),
                               crossing=crossover(frequencies, gains)))
    return curves


def read_loadstep(runs):
    curves = []
    for corner in CORNERS:
        run = runs.find("loadstep", corner, CAPACITOR, {"badcap": "0"})
        times, (vout,) = read_columns(run / "loadstep.dat", 1, transient=True)
        (step,) = read_settings(run / "loadstep.par", ["step_s"])
        light = deck_value(run, r"^Ilight vout 0 (\S+)\s*$", "Ilight, the light load")
        swept, (vdc,) = read_columns(run / "loadreg.dat", 1)
        if not (math.isclose(swept[0], 0, abs_tol=1e-9) and math.isclose(swept[-1], 4.9e-3, rel_tol=1e-6)):
            raise RunError(f"{run / 'loadreg.dat'}: Istep swept from {swept[0]:g} to {swept[-1]:g} A, not 0 to 4.9 mA")
        curves.append(dict(corner=corner, where=conditions(run), times=times, vout=vout, step=step,
                           undershoot=printed(run, "post.log", "undershoot_mv"),
                           loads=[light + value for value in swept], vdc=vdc))
    return curves


def read_startup(runs):
    curves = []
    for corner in CORNERS:
        run = runs.find("startup", corner, {"iload": "5m", **CAPACITOR})
        times, (vout,) = read_columns(run / "startup.dat", 1, transient=True)
        rising = deck_value(run, r"^\.param ten=(\S+)\s*$", "ten, the time EN rises")
        curves.append(dict(corner=corner, where=conditions(run), times=times, vout=vout, rising=rising,
                           startup=printed(run, "run.log", "startup_us"),
                           load=deck_value(run, r"^\.param iload=(\S+)\s*$", "iload")))
    return curves


def read_psrr(runs):
    curves = []
    for corner in CORNERS:
        run = runs.find("psrr", corner, {"iload": "5m"})
        frequencies, (vout, vin) = read_columns(run / "psrr_curve.dat", 2, complex_values=True)
        if any(value == 0 for value in vout) or any(abs(value - 1) > 1e-9 for value in vin):
            raise RunError(f"{run / 'psrr_curve.dat'}: VIN's source is not 1 V AC, or VOUT is 0")
        rejection = [-20 * math.log10(abs(value)) for value in vout]
        at_100k = printed(run, "run.log", "psrr_db")
        # the sweep is a second AC run of the same operating point: it must pass through the figure
        if abs(interpolate_log(frequencies, rejection, 100e3) - at_100k) > 0.05:
            raise RunError(f"{run / 'psrr_curve.dat'} does not pass through psrr_db = {at_100k:g} at 100 kHz")
        curves.append(dict(corner=corner, where=conditions(run), frequencies=frequencies, rejection=rejection,
                           at_100k=at_100k))
    return curves


# DRAWING

def finish(figure, title, source, path, right=1.0):
    figure.suptitle(title, fontsize=10)
    figure.text(0.005, 0.005, f"made by doc/plot_curves.py from the runs in {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, right, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LARGEST_BYTES:
        raise RunError(f"{path} is {path.stat().st_size} bytes, more than {LARGEST_BYTES}")


def label(curve):
    return f"{curve['corner']} ({curve['where']})"


def draw_loopgain(curves, source, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for curve in curves:
        colour = CORNERS[curve["corner"]]
        style = "-" if curve["load"] == "5m" else "--"
        at = curve["crossing"]
        phase_at = interpolate_log(curve["frequencies"], curve["phases"], at)
        gain.semilogx(curve["frequencies"], curve["magnitudes"], style, color=colour, linewidth=1,
                      label=f"{curve['corner']}, {number(curve['load']) * 1e3:g} mA: "
                            f"{at / 1e3:.0f} kHz, PM {curve['margin']:.1f} deg")
        phase.semilogx(curve["frequencies"], curve["phases"], style, color=colour, linewidth=1)
        gain.plot(at, 0, "o", color=colour, markersize=4)
        phase.plot(at, phase_at, "o", color=colour, markersize=4)
        phase.vlines(at, -180, phase_at, color=colour, linewidth=0.8, linestyle=":")
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("|T| (dB)")
    gain.set_ylim(-80, 100)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-270, 30)
    phase.set_yticks([-270, -180, -90, 0])
    phase.set_xlabel("frequency (Hz)")
    # above 100 MHz, the end of the band that the sign-off judges, |T| is below -80 dB
    phase.set_xlim(curves[0]["frequencies"][0], 100e6)
    # one column for each load
    lines, names = gain.get_legend_handles_labels()
    order = sorted(range(len(curves)), key=lambda index: (LOADS.index(curves[index]["load"]), index))
    figure.legend([lines[index] for index in order], [names[index] for index in order], fontsize=7,
                  loc="center right", title="crossover (dot), phase margin", title_fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, which="major", color="0.9", linewidth=0.5)
    finish(figure, f"Loop gain T at 0.1 and 5 mA, 0.8 uF, 10 mohm\n"
                   f"loopgain bench (Tian probe), {EXTRACTED}", source, path, right=0.73)


def interpolate_log(frequencies, values, at):
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= at <= frequencies[index]:
            share = math.log(at / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise RunError(f"{at:g} Hz is outside the sweep")


def label_axis(axis, xlabel, ylabel, legend_at, which="major"):
    """The x and y labels, a light grid and a small legend, as every single-axis curve has them."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which=which, color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, loc=legend_at)


def draw_loadreg(curves, source, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for curve in curves:
        loads = [value * 1e3 for value in curve["loads"]]
        change = (curve["vdc"][-1] - curve["vdc"][0]) * 1e3
        axis.plot(loads, curve["vdc"], color=CORNERS[curve["corner"]], linewidth=1.2,
                  label=f"{label(curve)}: {curve['vdc'][0]:.4f} V at {loads[0]:g} mA, "
                        f"{change:+.1f} mV to {loads[-1]:g} mA")
    axis.axhspan(1.176, 1.224, color="0.93", zorder=0, label="1.2 V +- 2 %")
    axis.set_ylim(1.17, 1.23)
    axis.set_xlim(0, 5)
    label_axis(axis, "load current (mA)", "VOUT (V)", "lower left")
    finish(figure, f"Load regulation: VOUT against a DC sweep of the load\n"
                   f"loadstep bench, {EXTRACTED}", source, path)


def draw_loadstep(curves, source, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for curve in curves:
        pairs = [((time - curve["step"]) * 1e6, value) for time, value in zip(curve["times"], curve["vout"])
                 if -5e-6 <= time - curve["step"] <= 40e-6]
        axis.plot([pair[0] for pair in pairs], [pair[1] for pair in pairs], color=CORNERS[curve["corner"]],
                  linewidth=1, label=f"{label(curve)}: undershoot {curve['undershoot']:.1f} mV")
    axis.set_xlim(-5, 40)
    label_axis(axis, "time from the start of the step (us)", "VOUT (V)", "lower right")
    finish(figure, f"Load step from 0.1 to 5 mA in 100 ns, 0.8 uF, 10 mohm\n"
                   f"loadstep bench, {EXTRACTED}", source, path)


def draw_startup(curves, source, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for curve in curves:
        axis.plot([(time - curve["rising"]) * 1e6 for time in curve["times"]], curve["vout"],
                  color=CORNERS[curve["corner"]], linewidth=1,
                  label=f"{label(curve)}: within 2 % after {curve['startup']:.1f} us")
    axis.axhspan(1.176, 1.224, color="0.9", zorder=0, label="1.2 V +- 2 %")
    axis.axvline(200, color="0.4", linestyle="--", linewidth=0.8, label="200 us limit")
    axis.set_xlim(-10, 220)
    axis.set_ylim(-0.05, 1.35)
    label_axis(axis, "time from EN rising (us)", "VOUT (V)", "lower right")
    loads = {round(curve["load"] * 1e3, 6) for curve in curves}
    if len(loads) != 1:
        raise RunError(f"the start-up runs have different loads: {sorted(loads)} mA")
    milliamps = loads.pop()
    finish(figure, f"Start-up from EN rising into {1.2 / (milliamps * 1e-3):.0f} ohm ({milliamps:g} mA at 1.2 V), "
                   f"0.8 uF, 10 mohm\nstartup bench, {EXTRACTED}", source, path)


def draw_psrr(curves, source, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for curve in curves:
        colour = CORNERS[curve["corner"]]
        least = min(range(len(curve["rejection"])), key=lambda index: curve["rejection"][index])
        axis.semilogx(curve["frequencies"], curve["rejection"], color=colour, linewidth=1.2,
                      label=f"{label(curve)}: {curve['at_100k']:.1f} dB at 100 kHz, "
                            f"least {curve['rejection'][least]:.1f} dB at {curve['frequencies'][least] / 1e3:.0f} kHz")
        axis.plot(100e3, curve["at_100k"], "o", color=colour, markersize=4)
    axis.axvline(100e3, color="0.6", linestyle=":", linewidth=0.8)
    axis.set_xlim(curves[0]["frequencies"][0], curves[0]["frequencies"][-1])
    # room above the curves for the legend
    values = [value for curve in curves for value in curve["rejection"]]
    axis.set_ylim(10 * math.floor(min(values) / 10), 10 * math.ceil(max(values) / 10) + 15)
    label_axis(axis, "frequency (Hz)", "PSRR, -20 log |VOUT / VIN| (dB)", "upper center")
    finish(figure, f"Supply rejection at 5 mA, 1 uF, 0.1 ohm\npsrr bench, {EXTRACTED}", source, path)


READERS = {"loopgain": read_loopgain, "loadstep": read_loadstep, "startup": read_startup, "psrr": read_psrr}
FIGURES = [("curve_loopgain.png", "loopgain", draw_loopgain),
           ("curve_loadreg.png", "loadstep", draw_loadreg),
           ("curve_loadstep.png", "loadstep", draw_loadstep),
           ("curve_startup.png", "startup", draw_startup),
           ("curve_psrr.png", "psrr", draw_psrr)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--root", action="append", type=Path,
                        help="a folder that signoff run or signoff sim left (default build/signoff/ldo)")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs (default doc)")
    options = parser.parse_args()
    roots = options.root or [Path("build/signoff/ldo")]
    runs = Runs(roots)
    try:
        read = {bench: reader(runs) for bench, reader in READERS.items()}
        for name, bench, draw in FIGURES:
            draw(read[bench], runs.bench(bench), options.out / name)
            print(f"plot_curves: wrote {options.out / name} from {runs.bench(bench)}")
    except (RunError, MeasureError) as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
