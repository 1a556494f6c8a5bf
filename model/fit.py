"""The loop model's bench: fit model/ldo_loop.va to the blocks, then compare it with the transistors.

Run by signoff as the command bench `model` (signoff/ldo.toml) once for each corner: it starts in
the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the blocks' netlists at this
corner, the amplifier extracted), SIGNOFF_VDD, SIGNOFF_TEMP and the row's parameters (COUT, ESR,
COMPARE) set, and works in SIGNOFF_DIR.

1. Block runs (model/blocks/*.sp, plain ngspice decks): the pass stage alone (DC against VE, AC
   from VE to the gate, test mode on and off), the amplifier alone (its line's diode, its output
   current against each input, its output impedance, a step of its line's current) and the divider
   with the amplifier's input on its tap.
2. The fit (numpy, scipy): EKV laws of Mp and Mn, the copy into the bias line, the gate capacitance
   from the gate pole, the amplifier's two tanh pairs and its output capacitance, the line's filter
   capacitance from its step, the divider's resistors and capacitors.
3. The model's own figures: its loop gain at 5 mA (model/loop.sp, Tian's probe as in the loopgain
   bench), its phase margin and crossover, and its gate pole with the test mode's loads on the gate.
4. With COMPARE = 1: the transistors (model/step.sp, the whole core) and the model
   (model/step_model.sp) on a 4.5 to 5 mA load step with 100 ns edges; the undershoot of each from
   its own mean before the step, and their difference as a percentage of the transistors'.

Every figure is printed as `name = number`. Any failed simulation or fit exits non-zero.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, minimize_scalar

from measure.loopgain import crossover, phase_margin, tian
from measure.undershoot import undershoot_mv
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5
K = 100                      # Mp over Md: 1500 um over 15 um at one length
FIT_TOLERANCE = 0.10         # largest error of a DC law over its range, as a fraction
IPASS_RANGE = (20e-6, 8e-3)  # the pass currents that the laws are fitted over, A
AGREEMENT_LOAD = 5e-3        # the model's own figures are at 5 mA


class FitError(Exception):
    pass


# RUNNING NGSPICE
def spiceinit(folder, model):
    """The kit's compact models for the transistor decks, as the project's benches load them, and
    the compiled loop model."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = [f"osdi {osdi / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"osdi {model}")
    for line in lines:
        if not Path(line.split()[1]).is_file():
            raise FitError(f"the kit's compact model {line.split()[1]} is missing")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, deck, outputs):
    """Runs one deck in folder; any error in its log or a missing output fails."""
    for name in outputs:
        Path(folder, name).unlink(missing_ok=True)
    log = Path(folder, deck).with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=1200)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise FitError(f"{deck} failed (exit {result.returncode}): {bad[:3]}; see {log}")
    for name in outputs:
        if not Path(folder, name).is_file() or Path(folder, name).stat().st_size == 0:
            raise FitError(f"{deck} wrote no {name}; see {log}")


def table(folder, name, columns):
    """A wrdata file of rows with `columns` numbers each; garbled or short files fail."""
    try:
        data = np.loadtxt(Path(folder, name), ndmin=2)
    except ValueError as error:
        raise FitError(f"{name} is garbled: {error}") from error
    if data.shape[1] != columns or len(data) < 3 or not np.all(np.isfinite(data)):
        raise FitError(f"{name} holds {data.shape} values, not rows of {columns} finite numbers")
    return data


def blocks(data, length):
    """Splits appended wrdata runs of `length` rows each."""
    if len(data) % length:
        raise FitError(f"{len(data)} rows are not whole runs of {length}")
    return [data[start:start + length] for start in range(0, len(data), length)]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word):
    """A number as a deck's echo writes it, with SPICE's scale letters (30n)."""
    try:
        if word[-1:].lower() in SUFFIXES:
            return float(word[:-1]) * SUFFIXES[word[-1].lower()]
        return float(word)
    except ValueError as error:
        raise FitError(f"{word!r} is not a number") from error


# THE LAWS
def ekv(v, ispec, vt, n, ut):
    """EKV's drain current from weak to strong inversion, as model/ldo_loop.va has it."""
    return ispec * np.log1p(np.exp(np.minimum((v - vt) / (2 * n * ut), 60.0))) ** 2


def ekv_slope(v, ispec, vt, n, ut):
    """dI/dV of ekv()."""
    x = np.minimum((v - vt) / (2 * n * ut), 60.0)
    return ispec * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / (2 * n * ut)


def fit_ekv(v, current, ut, what):
    """EKV law through (v, current) on a logarithmic error; fails beyond FIT_TOLERANCE."""
    def residual(p):
        return np.log(ekv(v, math.exp(p[0]), p[1], p[2], ut) / current)
    guess = [math.log(float(np.max(current))), float(np.median(v)), 1.3]
    result = least_squares(residual, guess, bounds=([-40, -2, 0.8], [5, 3, 3]))
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    if not result.success or worst > FIT_TOLERANCE:
        raise FitError(f"{what}: no EKV law within {FIT_TOLERANCE:.0%} (worst {worst:.1%})")
    return math.exp(result.x[0]), float(result.x[1]), float(result.x[2]), worst


def pole_hz(frequencies, response):
    """The frequency where |response| falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(response)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if not len(below) or below[0] == 0:
        raise FitError("a response with no 3 dB corner in its sweep")
    i = below[0]
    f0, f1, m0, m1 = math.log(frequencies[i - 1]), math.log(frequencies[i]), magnitude[i - 1], magnitude[i]
    return math.exp(f0 + (f1 - f0) * (m0 - target) / (m0 - m1))


# THE FIT
def fit(folder, vdd, temp):
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    p = {"ut": ut, "k": K}
    report = {}

    # Pass stage: Mp's law on its gate drive, Mn's on VE (over K), the copy into the line.
    dc = table(folder, "pass_dc.dat", 6)
    ve, gate, ipass, icopy, ifloor, vrf = dc.T
    use = (ipass > IPASS_RANGE[0]) & (ipass < IPASS_RANGE[1])
    if use.sum() < 20:
        raise FitError(f"the pass stage's DC sweep reaches only {ipass.min():.3g} to {ipass.max():.3g} A")
    p["isp"], p["vtp"], p["np"], report["fit_mp_pct"] = fit_ekv(vdd - gate[use], ipass[use], ut, "Mp")
    p["isn"], p["vtn"], p["nn"], report["fit_mn_pct"] = fit_ekv(ve[use], ipass[use] / K, ut, "Mn")
    slope, intercept = np.polyfit(np.log(ipass[use] / 1e-3), np.log(icopy[use]), 1)
    p["acp"], p["bcp"] = math.exp(intercept), float(slope)
    copy_error = float(np.max(np.abs(np.expm1(np.log(p["acp"] * (ipass[use] / 1e-3) ** p["bcp"] / icopy[use])))))
    if copy_error > FIT_TOLERANCE:
        raise FitError(f"the copy into the bias line: no power law within {FIT_TOLERANCE:.0%} ({copy_error:.1%})")
    p["ifl"] = float(np.mean(ifloor))
    p["vrf"] = float(np.mean(vrf))

    # Mp's output conductance over its current, at the middle of the range.
    gds = table(folder, "pass_gds.dat", 3)
    vout, ip = gds[:, 0], gds[:, 2]
    i12 = int(np.argmin(np.abs(vout - 1.2)))
    slope = -np.polyfit(vout[max(0, i12 - 4):i12 + 5], ip[max(0, i12 - 4):i12 + 5], 1)[0]
    p["lam"] = max(0.0, float(slope / ip[i12]))
    p["vsd0"] = vdd - 1.2

    # Gate capacitance from the gate pole, C_G = gm(Md) / (2 pi f_pole), at each VE whose pass
    # current is in range; C_G moves with Mp's inversion and, in test mode, with the comparator's
    # inputs, so it is a cubic in the gate drive, cg0 + cg1 x + cg2 x^2 + cg3 x^3 with
    # x = vsg - vg0, held at its end values outside the fitted drives.
    for tm in (1, 0):
        points = np.loadtxt(Path(folder, f"pass_ac_tm{tm}.op"), ndmin=2)
        runs = blocks(table(folder, f"pass_ac_tm{tm}.dat", 3), 121)
        if len(runs) != len(points):
            raise FitError(f"pass_ac_tm{tm}: {len(runs)} AC runs for {len(points)} operating points")
        drives, values = [], []
        for (_, ip_op, g_op), run_ in zip(points, runs):
            if not 40e-6 < ip_op < IPASS_RANGE[1]:
                continue
            fp = pole_hz(run_[:, 0], run_[:, 1] + 1j * run_[:, 2])
            gm_d = ekv_slope(vdd - g_op, p["isp"], p["vtp"], p["np"], ut) / K
            drives.append(vdd - g_op)
            values.append(gm_d / (2 * math.pi * fp))
        if len(values) < 5:
            raise FitError(f"pass_ac_tm{tm}: only {len(values)} gate poles in range")
        drives, values = np.array(drives), np.array(values)
        p["vg0"], p["vglo"], p["vghi"] = 0.7, float(drives.min()), float(drives.max())
        c3, c2, c1, c0 = np.polyfit(drives - p["vg0"], values, 3)
        for index, coefficient in enumerate((c0, c1, c2, c3)):
            p[f"cg{index}_tm{tm}"] = float(coefficient)
        error = np.polyval([c3, c2, c1, c0], drives - p["vg0"]) / values - 1
        report[f"fit_cg_tm{tm}_pct"] = float(100 * np.max(np.abs(error)))
        if report[f"fit_cg_tm{tm}_pct"] > 100 * FIT_TOLERANCE:
            raise FitError(f"the gate capacitance, test mode {tm}: worst error {report[f'fit_cg_tm{tm}_pct']:.1f} %")

    # The bias line's diode.
    line = table(folder, "ea_line.dat", 2)
    p["isb"], p["vtb"], p["nb"], report["fit_line_pct"] = fit_ekv(line[:, 1], line[:, 0], ut, "the line's diode")

    # The amplifier's pairs: output current over line current, against the input and against VE.
    currents = [(spice_number(a), float(b)) for a, b in
                (line.split() for line in Path(folder, "ea_dc.op").read_text().splitlines())]
    fb_runs = blocks(table(folder, "ea_fb.dat", 2), 321)
    ve_runs = blocks(table(folder, "ea_ve.dat", 2), 301)
    if not len(fb_runs) == len(ve_runs) == len(currents):
        raise FitError("ea_dc: runs and line currents differ in number")

    # Each pair is a tanh: the input pair's (ai, wi) with VE held at VRF's level, the gain-setting
    # pair's (aj, wj) with FB held at VREF over +-150 mV about its balance. Both amplitude and
    # width follow the line current as powers of it (weak to moderate inversion).
    fits = {name: [] for name in ("ai", "wi", "vos", "aj", "wj", "voj")}
    worst = 0.0
    for (il, vr), fb_run, ve_run in zip(currents, fb_runs, ve_runs):
        # The input pair saturates within a few mV: its amplitude is the current at +-40 mV, and
        # its width is fitted where the loop works, within 8 mV of balance, so that its slope
        # there (the amplifier's gain) is right.
        x, y = fb_run[:, 0], fb_run[:, 1] / il
        amplitude = (np.interp(0.56, x, y) - np.interp(0.64, x, y)) / 2
        near = np.abs(x - 0.6) < 0.008
        first = least_squares(lambda q: amplitude * np.tanh((0.6 - x[near] - q[1]) / q[0]) - y[near],
                              [0.01, 0], bounds=([0.001, -0.02], [0.3, 0.02]))
        first.x = np.array([amplitude, first.x[0], first.x[1]])
        x, y = ve_run[:, 0], ve_run[:, 1] / il
        near = np.abs(x - vr) < 0.15
        second = least_squares(lambda q: -q[0] * np.tanh((x[near] - vr - q[2]) / q[1]) - y[near],
                               [0.5, 0.05, 0], bounds=([0.01, 0.005, -0.1], [20, 0.5, 0.1]))
        if not (first.success and second.success):
            raise FitError(f"the amplifier's pairs at {il:.3g} A: the fit did not converge")
        worst = max(worst, float(np.sqrt(np.mean(first.fun ** 2))) / first.x[0],
                    float(np.sqrt(np.mean(second.fun ** 2))) / second.x[0])
        for name, value in zip(("ai", "wi", "vos", "aj", "wj", "voj"), list(first.x) + list(second.x)):
            fits[name].append(value)
    report["fit_pairs_rms"] = worst
    if worst > 0.1:
        raise FitError(f"the amplifier's pairs: rms error {worst:.3f} of full scale")
    line_currents = np.array([il for il, _ in currents])
    for name in ("ai", "wi", "aj", "wj"):
        exponent, intercept = np.polyfit(np.log(line_currents / 1e-6), np.log(fits[name]), 1)
        p[f"{name}0"], p[f"e{name}"] = math.exp(intercept), float(exponent)
    gain = (np.array(fits["ai"]) / fits["wi"]) / (np.array(fits["aj"]) / fits["wj"])
    p["vos"] = float(np.mean(fits["vos"]) + np.mean(np.array(fits["voj"]) / gain))
    report["ea_gain_min"], report["ea_gain_max"] = float(gain.min()), float(gain.max())

    # The amplifier's output capacitance from its output impedance: Im(1/Z) / omega near its corner.
    values = []
    for run_ in blocks(table(folder, "ea_z.dat", 3), 141):
        f, z = run_[:, 0], run_[:, 1] + 1j * run_[:, 2]
        corner = pole_hz(f, z)
        at = int(np.argmin(np.abs(f - corner)))
        values.append(float((1 / z[at]).imag / (2 * math.pi * f[at])))
    p["ce"] = float(np.median(values))

    # The folding nodes and the mirror: the gain from FB to VE over its one-pole part,
    # E = H / H(0) (1 + s ce / go), fitted as 1 / (1 + s / (2 pi fx))^2 up to three times the
    # output pole at each line current, then fx as a power of the current.
    lags = []
    for il, z_run, h_run in zip(line_currents, blocks(table(folder, "ea_z.dat", 3), 141),
                                blocks(table(folder, "ea_h.dat", 3), 141)):
        f, s = h_run[:, 0], 2j * math.pi * h_run[:, 0]
        z, h = z_run[:, 1] + 1j * z_run[:, 2], h_run[:, 1] + 1j * h_run[:, 2]
        admittance = 1 / z
        go, corner = admittance[0].real, pole_hz(f, h)
        at = int(np.argmin(np.abs(f - corner)))
        ce = admittance[at].imag / (2 * math.pi * f[at])
        excess = h / h[0] * (1 + s * ce / go)
        use = f <= 3 * corner

        def lag(q):
            error = np.log(excess[use] * (1 + s[use] / (2 * math.pi * math.exp(q[0]))) ** 2)
            return np.concatenate([error.real, error.imag])

        result = least_squares(lag, [math.log(5 * corner)])
        lags.append((math.exp(result.x[0]), float(np.max(np.abs(lag(result.x))))))
    exponent, intercept = np.polyfit(np.log(line_currents / 1e-6), np.log([x for x, _ in lags]), 1)
    p["fx0"], p["ex"] = math.exp(intercept), float(exponent)
    report["fit_fold_lag_max"] = max(error for _, error in lags)
    if report["fit_fold_lag_max"] > 0.5:
        raise FitError(f"the folding nodes' lag: error {report['fit_fold_lag_max']:.2f}")

    # The line's filter capacitance from its step: C dV/dt = I(t) - I_diode(V), fitted to V(t).
    step = table(folder, "ea_step.dat", 2)
    t, v_iad = step[:, 0], step[:, 1]
    ilo, ihi = 40e-9, 900e-9

    def line_current(time):
        return np.interp(time, [0, 2e-6, 2.1e-6, 20e-6, 20.1e-6, 1], [ilo, ilo, ihi, ihi, ilo, ilo])

    def simulate(cb):
        def slope_(time, v):
            return (line_current(time) - ekv(v, p["isb"], p["vtb"], p["nb"], ut)) / cb
        solution = solve_ivp(slope_, (t[0], t[-1]), [v_iad[0]], t_eval=t, max_step=50e-9, rtol=1e-6, atol=1e-9)
        if not solution.success:
            raise FitError("the line's step: the model's integration failed")
        return solution.y[0]

    def cost(log_cb):
        return float(np.mean((simulate(math.exp(log_cb)) - v_iad) ** 2))

    result = minimize_scalar(cost, bounds=(math.log(0.5e-12), math.log(50e-12)), method="bounded")
    p["cb"] = math.exp(result.x)
    report["fit_line_step_mv"] = 1000 * math.sqrt(result.fun)
    if report["fit_line_step_mv"] > 15:
        raise FitError(f"the line's step: rms error {report['fit_line_step_mv']:.1f} mV")

    # The divider: its strings from DC, its bypass and the amplifier's input from AC.
    idiv, vfb = np.loadtxt(Path(folder, "div.op"))
    total = 1.2 / idiv
    p["r2"], p["r1"] = total * vfb / 1.2, total * (1 - vfb / 1.2)
    ac = table(folder, "div_ac.dat", 3)
    ac = ac[ac[:, 0] <= 30e6]   # above, the strings' own distributed capacitance shows
    f, h = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]

    # H (G1 + G2 + s (Cbyp + Cin)) = G1 + s Cbyp is linear in the two capacitances; each equation
    # is divided by |s| so that every frequency weighs alike.
    s = 2j * math.pi * f
    rows = np.column_stack([s * (1 - h), -s * h]) / np.abs(s)[:, None]
    rhs = (h * (1 / p["r1"] + 1 / p["r2"]) - 1 / p["r1"]) / np.abs(s)
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
    p["cbyp"], p["cin"] = (float(x) for x in solution)
    if min(p["cbyp"], p["cin"]) <= 0:
        raise FitError(f"the divider: capacitances {p['cbyp']:.3g} and {p['cin']:.3g} F are not capacitances")

    def divider(q):
        model = (1 / p["r1"] + s * q[0]) / (1 / p["r1"] + 1 / p["r2"] + s * (q[0] + q[1]))
        return np.abs(model - h)

    report["fit_divider_max"] = float(np.max(divider([p["cbyp"], p["cin"]])))
    if report["fit_divider_max"] > 0.03:
        raise FitError(f"the divider: error {report['fit_divider_max']:.3f} of its ratio")
    return p, report


def ekv_inverse(current, ispec, vt, n, ut):
    """The voltage at which ekv() gives `current`."""
    return vt + 2 * n * ut * math.log(math.expm1(math.sqrt(current / ispec)))


def nodeset(p, vdd, load):
    """The model's operating point at a load, from its laws, as a .nodeset line: the model's loop
    has too much gain for ngspice's operating point to find it from zero."""
    ipass = load + 1.2 / (p["r1"] + p["r2"])
    gate = vdd - ekv_inverse(ipass, p["isp"], p["vtp"], p["np"], p["ut"])
    ve = ekv_inverse(ipass / K, p["isn"], p["vtn"], p["nn"], p["ut"])
    line = p["ifl"] + p["acp"] * (ipass / 1e-3) ** p["bcp"]
    iad = ekv_inverse(line, p["isb"], p["vtb"], p["nb"], p["ut"])
    return f".nodeset v(vout)=1.2 v(g)={gate:.4f} v(gf)={gate:.4f} v(ve)={ve:.4f} v(iad)={iad:.4f}\n"


def model_card(p, tm):
    """The .model line for ngspice's OSDI device; cout and esr are the deck's parameters."""
    names = ["ut", "isp", "vtp", "np", "lam", "vsd0", "k", "vg0", "vglo", "vghi", "isn", "vtn", "nn", "ifl", "acp", "bcp",
             "isb", "vtb", "nb", "cb", "ai0", "eai", "wi0", "ewi", "aj0", "eaj", "wj0", "ewj", "vrf", "vos", "ce", "fx0", "ex", "r1", "r2", "cbyp", "cin"]
    values = " ".join(f"{name}={p[name]:.6g}" for name in names)
    gate = " ".join(f"cg{i}={p[f'cg{i}_tm{tm}']:.6g}" for i in range(4))
    return f".model ldo ldo_loop cout={{cout}} esr={{esr}} {gate} {values}\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    compare = int(float(os.environ.get("SIGNOFF_COMPARE", "1")))
    osdi = ROOT / "build/model/ldo_loop.osdi"
    if not osdi.is_file():
        raise FitError(f"{osdi} is missing: run make model")
    for source in sorted((ROOT / "model/blocks").glob("*.sp")) + [ROOT / "model/loop.sp", ROOT / "model/step.sp", ROOT / "model/step_model.sp", ROOT / "model/sweep.sp"]:
        shutil.copy(source, folder)
    shutil.copy(ROOT / "cells/ldo_core.spice", folder)
    # the core includes the pass stage's straps, measured on its layout, from the project's build/cells
    straps = ROOT / "build/cells/pass_straps.spice"
    if not straps.is_file():
        raise FitError(f"{straps} is missing: run make gds")
    (folder / "build/cells").mkdir(parents=True, exist_ok=True)
    shutil.copy(straps, folder / "build/cells")
    spiceinit(folder, osdi)
    cout = os.environ.get("SIGNOFF_COUT", "0.8u")
    esr = os.environ.get("SIGNOFF_ESR", "10m")
    Path(folder, "bench.spice").write_text(f".param cout={cout} esr={esr}\n")

    run(folder, "pass.sp", ["pass_dc.dat", "pass_gds.dat", "pass_ac_tm1.dat", "pass_ac_tm0.dat"])
    run(folder, "ea_dc.sp", ["ea_line.dat", "ea_fb.dat", "ea_ve.dat", "ea_dc.op"])
    run(folder, "ea_ac.sp", ["ea_z.dat", "ea_h.dat", "ea_step.dat"])
    run(folder, "div.sp", ["div.op", "div_ac.dat"])
    p, report = fit(folder, vdd, temp)
    for name, value in sorted(p.items()):
        print(f"fit_{name} = {value:.6g}")
    for name, value in sorted(report.items()):
        print(f"{name} = {value:.4g}")

    # The model's own loop at 5 mA, 0.8 uF and 10 mohm, test mode off, and its gate pole with the
    # test mode's loads on the gate.
    Path(folder, "ldo_model.spice").write_text(model_card(p, 0))
    Path(folder, "ldo_model_tm.spice").write_text(model_card(p, 1))
    for name, load in (("5m", 5e-3), ("4.5m", 4.5e-3), ("0.1m", 0.1e-3)):
        Path(folder, f"nodeset_{name}.spice").write_text(nodeset(p, vdd, load))
    run(folder, "loop.sp", ["loop.dat", "loop.op"])
    data = table(folder, "loop.dat", 9)
    frequencies = data[:, 0]
    gains = tian(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8])
    pm, fc = phase_margin(frequencies, gains), crossover(frequencies, gains)
    (gate,) = np.loadtxt(Path(folder, "loop.op"), ndmin=1)
    drive = min(max(vdd - gate, p["vglo"]), p["vghi"]) - p["vg0"]
    cg = p["cg0_tm1"] + p["cg1_tm1"] * drive + p["cg2_tm1"] * drive ** 2 + p["cg3_tm1"] * drive ** 3
    gate_pole = ekv_slope(vdd - gate, p["isp"], p["vtp"], p["np"], p["ut"]) / K / (2 * math.pi * cg)
    print(f"model_pm_deg = {pm:.3f}")
    print(f"model_crossover_khz = {fc / 1e3:.3f}")
    print(f"model_gate_pole_khz = {gate_pole / 1e3:.3f}")
    print(f"gate_pole_ratio = {gate_pole / fc:.3f}")

    if compare:
        run(folder, "step.sp", ["step.dat"])
        run(folder, "step_model.sp", ["step_model.dat"])
        found = []
        for name in ("step.dat", "step_model.dat"):
            data = table(folder, name, 2)
            before = data[(data[:, 0] > 2.5e-6) & (data[:, 0] < 5e-6), 1]
            if not len(before) or not 1.1 < before.mean() < 1.3 or 1000 * np.ptp(before) > 0.02:
                raise FitError(f"{name}: VOUT was not settled at its level before the step")
            found.append(undershoot_mv(list(data[:, 0]), list(data[:, 1]), 5e-6))
        transistors, model = found
        if transistors <= 0:
            raise FitError(f"the transistors' undershoot {transistors:.4f} mV is not an undershoot")
        print(f"undershoot_transistors_mv = {transistors:.4f}")
        print(f"undershoot_model_mv = {model:.4f}")
        print(f"undershoot_error_pct = {100 * abs(model - transistors) / transistors:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
