# Crossings

The sign-off corners are tt, ss_cold (ss, 1.6 V, −20 C, wcs passives) and ff_hot (ff, 1.8 V,
110 C, bcs passives). The specification's ranges also allow crossings of them, so each
block's shortest bench ran once more, outside CI, at ten crossing corners. Every run here is on the
schematic (the amplifier's schematic too, not its extracted layout), without mismatch, and was run
on 2026-12-25 from a scratch configuration that lists the same cells and benches as
signoff/ldo.toml and the corners below. That configuration is not committed.

| crossing | process | VIN | temperature | passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.8 V | −20 C | wcs |
| ff_hot_lv | ff | 1.6 V | 110 C | bcs |
| ss_hot_lv | ss | 1.6 V | 110 C | wcs |
| ff_cold_hv | ff | 1.8 V | −20 C | bcs |
| sf_cold | sf | 1.6 V | −20 C | typical |
| sf_hot | sf | 1.8 V | 110 C | typical |
| fs_cold | fs | 1.6 V | −20 C | typical |
| fs_hot | fs | 1.8 V | 110 C | typical |
| ss_bcs | ss | 1.6 V | −20 C | bcs |
| ff_wcs | ff | 1.8 V | 110 C | wcs |

Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0 --at ...` from the project's
root, with the `--at` values given in each section. A row's limit is the specification's or the
project's named in signoff/ldo.toml; "met" below means the nominal figure meets it. The
mismatch spread is judged only at the three sign-off corners.

## Regulation, offset and quiescent current (bias, ea, pass_stage, divider)

accuracy (load swept 0.1 to 5 mA in the deck), offset (1 mA, with 0.1 and 5 mA beside it) and iq
(no load, TM low). Every run converged.

| corner | VOUT lowest / highest (V) | offset at 1 mA (mV) | quiescent current (uA) |
|---|---|---|---|
| tt | 1.1938 / 1.2045 | −0.65 | 9.66 |
| ss_cold | 1.1944 / 1.2035 | −0.71 | 8.86 |
| ff_hot | 1.1924 / 1.2065 | −0.61 | 10.27 |
| ss_cold_hv | 1.1945 / 1.2035 | −0.64 | 9.22 |
| ff_hot_lv | 1.1921 / 1.2065 | −0.69 | 10.23 |
| ss_hot_lv | 1.1914 / 1.2069 | −0.91 | 9.05 |
| ff_cold_hv | 1.1951 / 1.2032 | −0.46 | 10.30 |
| sf_cold | 1.1947 / 1.2032 | −0.61 | 9.57 |
| sf_hot | 1.1921 / 1.2065 | −0.72 | 9.65 |
| fs_cold | 1.1946 / 1.2035 | −0.61 | 9.43 |
| fs_hot | 1.1920 / 1.2069 | −0.70 | 9.64 |
| ss_bcs | 1.1944 / 1.2034 | −0.71 | 9.91 |
| ff_wcs | 1.1924 / 1.2065 | −0.60 | 9.24 |

All met: VOUT stays within 1.176 to 1.224 V before mismatch with at least 17 mV to spare, and the
quiescent current is at most 10.3 uA against 80 uA.

## Stability (the whole loop)

loopgain, with `--at iload=0.1m,1m,5m --at cout=0.8u,1.2u --at esr=10m,300m` (12 runs a corner)
and the out-of-window part with `--at badcap=1 --at iload=0.1m,2.1m`. The first pass, with the
deck as it stood, stopped without an operating point at sf_cold (5 mA) and at ss_bcs (2.5 and
5 mA); the cause and the mended deck are in doc/failures.md. With the mended deck all 156
in-window runs and all 26 out-of-window runs converged.

| corner | lowest phase margin (deg), where | highest gain above the ESR zero (dB) | 40 nF part (deg) |
|---|---|---|---|
| tt | 66.7, 0.8 uF, 10 mohm, 5 mA | −9.4 | 5.8 to 8.2 |
| ss_cold | 64.3, 0.8 uF, 10 mohm, 5 mA | −8.2 | 5.4 to 11.6 |
| ff_hot | 69.9, 0.8 uF, 10 mohm, 5 mA | −11.7 | 6.3 to 7.8 |
| ss_cold_hv | 64.0, 0.8 uF, 10 mohm, 5 mA | −8.0 | 3.1 to 9.6 |
| ff_hot_lv | 71.4, 0.8 uF, 10 mohm, 5 mA | −12.0 | 7.9 to 9.5 |
| ss_hot_lv | 73.4, 0.8 uF, 10 mohm, 5 mA | −12.7 | 13.5 to 15.0 |
| ff_cold_hv | 56.2, 0.8 uF, 10 mohm, 0.1 mA | −7.3 | −2.4 to 0.2 |
| sf_cold | 61.7, 0.8 uF, 10 mohm, 0.1 mA | −7.7 | 1.5 to 5.7 |
| sf_hot | 70.1, 0.8 uF, 10 mohm, 5 mA | −12.0 | 8.7 to 8.8 |
| fs_cold | 65.5, 0.8 uF, 10 mohm, 0.1 mA | −8.1 | 3.9 to 9.0 |
| fs_hot | 71.4, 0.8 uF, 10 mohm, 5 mA | −12.2 | 10.8 to 11.3 |
| ss_bcs | 64.0, 0.8 uF, 10 mohm, 5 mA | −8.0 | 6.5 to 8.3 |
| ff_wcs | 68.6, 0.8 uF, 10 mohm, 0.1 mA | −12.1 | 6.5 to 9.1 |

All met (phase margin at least 45 degrees, gain above the ESR zero below 0 dB, and the 40 nF part
below 25 degrees). The lowest margin, 56.2 degrees, is at ff, −20 C, 1.8 V and 0.1 mA, where the
40 nF part is unstable at 0.1 mA (−2.4 degrees); there it oscillates, which the test mode must fail
anyway.

## Headroom, transients and start-up

dropout (`--at iload=5m`), loadstep (`--at cout=0.8u,1.2u --at esr=10m,300m`), psrr (`--at
iload=5m`) and startup (`--at iload=5m --at cout=0.8u,1.2u --at esr=10m`, a 240 ohm load). The
first passes of dropout (ss_cold_hv), psrr (ss_cold, ss_bcs) and startup (three runs at
ss_cold_hv, ff_cold_hv and ff_wcs) stopped; they converged at every corner with the decks now
committed (doc/failures.md).

| corner | dropout (mV) | worst undershoot (mV) | PSRR at 100 kHz (dB) | start-up, 0.8 / 1.2 uF (us) | start-up peak (V) |
|---|---|---|---|---|---|
| tt | 151.5 | 16.9 | 37.0 | 62.7 / 90.4 | 1.1945 |
| ss_cold | 222.7 | 15.3 | 36.9 | 68.9 / 98.1 | 1.1967 |
| ff_hot | 104.4 | 20.3 | 37.1 | 61.1 / 89.1 | 1.1937 |
| ss_cold_hv | 222.7 | 14.9 | 37.2 | 59.0 / 85.1 | 1.1961 |
| ff_hot_lv | 104.3 | 20.6 | 36.7 | 66.8 / 96.7 | 1.1922 |
| ss_hot_lv | 153.6 | 21.6 | 36.8 | 74.7 / 107.3 | 1.1917 |
| ff_cold_hv | 133.8 | 14.6 | 37.1 | 55.2 / 80.2 | 1.1969 |
| sf_cold | 152.9 | 15.1 | 36.8 | 62.7 / 89.9 | 1.1963 |
| sf_hot | 114.5 | 20.7 | 37.1 | 62.2 / 90.6 | 1.1931 |
| fs_cold | 198.0 | 14.9 | 36.8 | 65.4 / 93.4 | 1.1956 |
| fs_hot | 139.1 | 20.7 | 37.1 | 63.5 / 92.4 | 1.1927 |
| ss_bcs | 222.7 | 14.5 | 36.8 | 69.5 / 98.6 | 1.1963 |
| ff_wcs | 104.4 | 21.2 | 37.1 | 61.2 / 89.1 | 1.1943 |

Dropout, undershoot and start-up are met everywhere (300 mV, 60 mV, 200 us and 1.32 V). The
dropout row is held at ss_cold only, where the specification sets it. PSRR misses its stretch
row's 40 dB at every corner, as it does at the three sign-off corners (signoff/pending).

## VOUT monitor (bias, divider, vout_mon)

vout_mon: VOUT ramped up to 1.3 V and back at 2 mV/us. The reset is released at 0.9593 to 0.9600 V
and asserted at 0.9579 to 0.9586 V at all 13 corners, against the project's rows of 0.85 to 1.1 V.
All met.

## Window comparator and gate filter

window, with the ring and the slow ramp of the bench; edges at 10 mV nominal, 7 to 13 mV for the
rows. These runs are of the comparator whose edges are set by VREF over matched rppd units
(doc/review.md, Q1). Before that change the nominal edges ran from 9.08 mV (ss with bcs passives)
to 11.40 mV (ff with wcs passives).

| corner | upper edge (mV) | lower edge (mV) | hysteresis, upper / lower (mV) | ring exits |
|---|---|---|---|---|
| tt | 9.957 | −9.954 | 2.93 / 2.93 | 3 |
| ss_cold | 9.997 | −9.997 | 2.95 / 2.95 | 3 |
| ff_hot | 9.900 | −9.898 | 2.90 / 2.91 | 3 |
| ss_cold_hv | 9.976 | −9.975 | 2.95 / 2.94 | 3 |
| ff_hot_lv | 9.914 | −9.912 | 2.91 / 2.92 | 3 |
| ss_hot_lv | 9.902 | −9.900 | 2.96 / 2.96 | 3 |
| ff_cold_hv | 9.978 | −9.975 | 2.91 / 2.91 | 3 |
| sf_cold | 9.966 | −9.965 | 2.93 / 2.93 | 3 |
| sf_hot | 9.833 | −9.830 | 2.92 / 2.92 | 3 |
| fs_cold | 10.018 | −10.018 | 2.94 / 2.94 | 3 |
| fs_hot | 9.924 | −9.921 | 2.93 / 2.94 | 3 |
| ss_bcs | 9.918 | −9.916 | 2.92 / 2.92 | 3 |
| ff_wcs | 9.978 | −9.975 | 2.94 / 2.95 | 3 |

All met: every nominal edge lies within 10 ± 0.2 mV.

## Step sink (bias, step_sink)

step_sink, with the sink fed by the bias block's own test-mode mirror (doc/review.md, Q5).

| corner | step (mA) | off (uA) | rise (ns) | fall (ns) |
|---|---|---|---|---|
| tt | 1.933 | 0.360 | 67.5 | 71.5 |
| ss_cold | 1.795 | 0.281 | 62.3 | 79.4 |
| ff_hot | 2.096 | 1.099 | 78.3 | 76.0 |
| ss_cold_hv | 1.815 | 0.281 | 62.0 | 79.6 |
| ff_hot_lv | 2.081 | 1.098 | 78.6 | 75.9 |
| ss_hot_lv | 2.040 | 0.323 | 78.5 | 91.9 |
| ff_cold_hv | 1.852 | 0.430 | 62.2 | 56.4 |
| sf_cold | 1.810 | 0.314 | 62.1 | 73.2 |
| sf_hot | 2.070 | 0.392 | 78.2 | 87.5 |
| fs_cold | 1.818 | 0.387 | 62.5 | 61.4 |
| fs_hot | 2.082 | 0.731 | 78.4 | 79.4 |
| ss_bcs | 1.795 | 0.281 | 62.0 | 79.3 |
| ff_wcs | 2.096 | 1.099 | 78.6 | 76.1 |

All met (1.5 to 2.5 mA, 50 to 200 ns). The closest is the fall at ff_cold_hv, 56.4 ns.

## The whole circuit with its logic

top, with `--at badcap=0,1`: the 1 uF part and the 40 nF part, the sequencer in d_cosim. These
runs predate two changes made after them: the bias block's hold of the sink's ISK line with TM or
EN low (no effect once TM is high) and the top bench's load diode (below).

| corner | 1 uF: VOUT (V), start-up (us), step (mA), verdict, count | 40 nF: verdict, count, transient's count |
|---|---|---|
| tt | 1.2045, 93.1, 1.98, pass, 0 | stopped at 272 us; diode without series resistance: fail, 29, 30 |
| ss_cold | 1.2034, 104.3, 1.84, pass, 1 | fail, 27, 28 |
| ff_hot | 1.2064, 84.5, 2.15, pass, 0 | fail, 31, 31 |
| ss_cold_hv | 1.2035, 92.4, 1.86, pass, 1 | fail, 31, 31 |
| ff_hot_lv | 1.2064, 90.4, 2.13, pass, 0 | fail, 26, 27 |
| ss_hot_lv | 1.2067, 106.3, 2.09, pass, 0 | fail, 17, 17 |
| ff_cold_hv | 1.2032, 83.1, 1.90, pass, 1 | fail, 31, 31 |
| sf_cold | 1.2032, 96.4, 1.86, pass, 1 | stopped at 250 us; diode without series resistance: fail, 31, 31 |
| sf_hot | 1.2064, 91.3, 2.12, pass, 0 | fail, 25, 25 |
| fs_cold | 1.2034, 96.7, 1.87, pass, 0 | fail, 30, 31 |
| fs_hot | 1.2068, 87.4, 2.13, pass, 0 | fail, 21, 21 |
| ss_bcs | 1.2034, 104.8, 1.84, pass, 0 | fail, 31, 31 |
| ff_wcs | 1.2064, 84.5, 2.15, pass, 1 | fail, 24, 25 |

The 1 uF part passes and the 40 nF part fails wherever the run finished, with the sequencer's
count within 1 of the transient's. The 40 nF runs at tt and sf_cold stopped with "timestep too
small, trouble with dload" during the ring. The load's diode then had 100 ohm in series; without
it, and with a junction capacitance of 10 pF, both finished (the entries after the semicolons
above), but an 80 nF run of the capacitor sweep then stopped the same way. The top bench's load is
now a resistor and has no diode (doc/failures.md); with it the 40 nF run at tt finished (fail, 31
exits, the transient's count 31). The other crossings were not rerun with the resistor.

## Thin-oxide stress

lv_stress at the three sign-off corners only (EN and TM off and on in every order, FIRE, 1 uF).
The first pass showed 1.699 V at ff_hot across the sink's thin-oxide source switch XMsdsw while EN
was low: the sink's ISK line floated up towards VIN through the leakage of its off mirror. The
bias block now holds ISK at VSS with TM or EN low (doc/review.md, Q4). After that, 1.257 V (tt),
1.341 V (ss_cold) and 1.258 V (ff_hot), against 1.65 V; the ss_cold run needed reltol 1e-4 and
rshunt in the deck. With 100 pF in place of the capacitor the loop oscillates and the stress
reaches 1.80 V (tt), 1.87 V (ss_cold) and 2.05 V (ff_hot), which is why the tester checks the
capacitor before EN (doc/datasheet.md). Not run at the crossings.

## Passives against transistors

ss_bcs and ff_wcs are the passives' corners against the transistors'. With the decks as now
committed no block stops working or misses a row there; the loopgain and PSRR runs that lost their
operating points at ss_bcs before the decks were mended are in doc/failures.md. `at` cannot
express a passives' corner, so these two stay in this record rather than in signoff/ldo.toml.
