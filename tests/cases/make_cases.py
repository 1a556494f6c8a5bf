"""Writes the known waveforms that tests/test_measure.py reads, in the form the benches write.

    python3 tests/cases/make_cases.py

Each waveform has an answer worked out by hand in tests/test_measure.py.
"""

import cmath
import math
from pathlib import Path

HERE = Path(__file__).parent


def write(name, rows):
    (HERE / name).write_text("".join(" ".join(f"{value: .9e}" for value in row) + "\n" for row in rows))


def frequencies(start=10.0, stop=1e9, per_decade=50):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def tian_rows(gain_of, output_impedance, input_admittance):
    """A probe's two runs around a unilateral loop of driver gain H, output impedance Zo, load Y."""
    rows = []
    for frequency in frequencies():
        s = 2j * math.pi * frequency
        driver = gain_of(s)
        zo, y = output_impedance(s), input_admittance(s)
        delta = 1 - driver + zo * y
        vy = 1 / delta
        vx = vy - 1
        iprobe = -(y * zo / delta)
        rows.append([frequency, vx.real, vx.imag, frequency, vy.real, vy.imag, frequency, iprobe.real, iprobe.imag])
    return rows


def two_pole(s):
    # T = 1000 / ((1 + s/2pi 10 kHz)(1 + s/2pi 1 MHz)); the driver inverts, H = -T.
    return -1000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e6)))


def esr_loop(s):
    # Dominant pole at 100 Hz, ESR zero at 1 MHz, plateau 0.5 (-6.02 dB) until a pole at 30 MHz.
    return -5000 * (1 + s / (2 * math.pi * 1e6)) / ((1 + s / (2 * math.pi * 100)) * (1 + s / (2 * math.pi * 3e7)))


def main():
    write("loop_two_pole.dat", tian_rows(two_pole, lambda s: 0, lambda s: 0))
    write("loop_loaded.dat", tian_rows(two_pole, lambda s: 10e3, lambda s: s * 1e-12))
    write("loop_plateau.dat", tian_rows(esr_loop, lambda s: 0, lambda s: 0))

    # Dropout: VOUT = min(1.2, VIN - 0.25), swept down from 1.8 V in 5 mV steps, and the same rising.
    sweep = [1.8 - 0.005 * index for index in range(121)]
    write("dropout_falling.dat", [[vin, min(1.2, vin - 0.25)] for vin in sweep])
    write("dropout_rising.dat", [[vin, min(1.2, vin - 0.25)] for vin in reversed(sweep)])
    # A soft knee: VOUT = 1.2 - 0.1 exp(-(VIN - 1.3)/0.02), 1 % low at VIN = 1.3 + 0.02 ln(100/12).
    write("dropout_soft.dat", [[vin, 1.2 - 0.1 * math.exp(-(vin - 1.3) / 0.02)] for vin in sweep])

    # Undershoot: 1.2 V with a 50 uV ripple at 1 MHz before the step at 10 us, then a 0.4 mV dip.
    times = [index * 5e-9 for index in range(6001)]
    write("dip.dat", [[t, 1.2 + 50e-6 * math.sin(2 * math.pi * 1e6 * t) if t < 10e-6 else
                      1.2 - 0.4e-3 * math.sin(math.pi * (t - 10e-6) / 4e-6) * (t < 14e-6)] for t in times])
    (HERE / "dip.par").write_text("step_s = 1e-05\n")

    # Ring: half-sine lobes of G - GF, 0.5 us each, from 2 us, of +30 -25 +18 -12 +9 -6 mV; GF at 1.0 V.
    lobes = [0.030, -0.025, 0.018, -0.012, 0.009, -0.006]
    rows = []
    for index in range(4001):
        t = index * 5e-9
        lobe = int((t - 2e-6) // 0.5e-6)
        difference = lobes[lobe] * math.sin(math.pi * ((t - 2e-6) % 0.5e-6) / 0.5e-6) if 0 <= lobe < len(lobes) else 0.0
        rows.append([t, 1.0 + difference, t, 1.0])
    write("ring.dat", rows)
    (HERE / "ring.par").write_text("count = 4\nfire_s = 1e-06\ndone_s = 1.9e-05\n")

    # Dither: G - GF of 11, 9, 11, 6, 11 mV plateaus; the hysteresis re-arms only after the dip to 6.
    rows = []
    for index in range(1001):
        t = index * 1e-8
        level = [0.0, 0.011, 0.009, 0.011, 0.006, 0.011, 0.0][min(int(t // 1.5e-6), 6)]
        rows.append([t, 1.0 + level, t, 1.0])
    write("dither.dat", rows)


if __name__ == "__main__":
    main()
