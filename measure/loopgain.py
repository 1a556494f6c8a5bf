"""Loop gain from a Tian probe, its phase margin, and its highest gain above the ESR zero.

The bench breaks the loop at the amplifier's input with a probe that keeps the DC point:

    Vprobe y x dc 0 ac 1      (y: amplifier input, x: divider tap; v(y) - v(x) = Vprobe)
    Iprobe 0 x dc 0 ac 0      (pushes current into x)

It runs two AC analyses (voltage injection, then current injection with Vprobe ac 0 and
Iprobe ac 1) and writes `wrdata loopgain.dat ac1.v(x) ac1.v(y) ac2.i(vprobe)`, with the ESR zero
as `esr_zero_hz = ...` in loopgain.par.
"""

import cmath
import math
import os
import sys
from pathlib import Path

from measure.wrdata import MeasureError, read_columns, read_settings


def tian(vx_voltage_run, vy_voltage_run, iprobe_current_run):
    """Loop gain T, positive at DC for negative feedback, by Middlebrook's general formula.

    Tv = -v(x)/v(y) with voltage injection; Ti = (1 - C)/C with current injection, where C is the
    current through the probe from x to y, that is -i(vprobe). T = (Tv Ti - 1)/(Tv + Ti + 2) is
    written with r = 1/Ti, so that a driver of no output impedance (C = 0) gives T = Tv.
    """
    gains = []
    for vx, vy, iprobe in zip(vx_voltage_run, vy_voltage_run, iprobe_current_run):
        forward = -iprobe
        if vy == 0 or forward == 1:
            raise MeasureError("the probe carried no loop signal: is it in the loop?")
        tv = -vx / vy
        ratio = forward / (1 - forward)
        gains.append((tv - ratio) / (1 + (tv + 2) * ratio))
    return gains


def unwrapped_phase(gains):
    """Phase in degrees, unwrapped from the lowest frequency."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequencies, gains):
    """The least phase margin in degrees over every downward unity crossing of |T|.

    The loop must be negative feedback at the lowest frequency (phase within 90 degrees of 0).
    Each crossing's phase is taken in (-360, 0], so that a loop whose phase has risen past 0
    before it crosses (a right-half-plane pole pair of an inner loop) gives a negative margin
    and not one above 180 degrees.
    """
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phase(gains)
    if magnitudes[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    if abs(phases[0]) > 90:
        raise MeasureError(f"the loop is not negative feedback at the lowest frequency (phase {phases[0]:.1f} degrees)")
    margins = []
    for index in range(1, len(gains)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margins.append(180 + phase - 360 * math.ceil(phase / 360))
    if not margins:
        raise MeasureError("the loop gain never falls through unity")
    return min(margins)


def crossover(frequencies, gains):
    """The frequency of the first downward unity crossing of |T|."""
    magnitudes = [abs(gain) for gain in gains]
    for index in range(1, len(gains)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    raise MeasureError("the loop gain never falls through unity")


def highest_gain_db(frequencies, gains, start_hz, stop_hz=100e6):
    """The highest |T| in dB from start_hz to stop_hz."""
    if start_hz <= 0 or start_hz >= stop_hz:
        raise MeasureError(f"no band from {start_hz:g} Hz to {stop_hz:g} Hz")
    if frequencies[0] > start_hz or frequencies[-1] < stop_hz:
        raise MeasureError(f"the sweep ({frequencies[0]:g} to {frequencies[-1]:g} Hz) does not cover {start_hz:g} to {stop_hz:g} Hz")
    band = [abs(gain) for frequency, gain in zip(frequencies, gains) if start_hz <= frequency <= stop_hz]
    if not band:
        raise MeasureError(f"the sweep has no point from {start_hz:g} to {stop_hz:g} Hz")
    return 20 * math.log10(max(band))


def main(folder):
    frequencies, (vx, vy, iprobe) = read_columns(Path(folder, "loopgain.dat"), 3, complex_values=True)
    (esr_zero,) = read_settings(Path(folder, "loopgain.par"), ["esr_zero_hz"])
    gains = tian(vx, vy, iprobe)
    print(f"pm_deg = {phase_margin(frequencies, gains):.3f}")
    print(f"crossover_khz = {crossover(frequencies, gains) / 1e3:.3f}")
    print(f"hf_gain_db = {highest_gain_db(frequencies, gains, 3 * esr_zero):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"loopgain: {error}")
