# Crossings

The sign-off corners are tt, ss_cold (ss, 1.6 V, −20 C, wcs passives) and ff_hot (ff, 1.8 V,
110 C, bcs passives). The specification's ranges also allow crossings of them, so each block's
shortest bench ran once more, outside CI, at ten crossing corners, on the drawn core: every bench
that includes the core simulated the extracted amplifier, pass stage (with its straps' measured
resistance), window comparator and gate filter, the fingers merged as signoff/ldo.toml runs them,
and the schematics of the bias, divider, step sink and VOUT monitor. The runs were made on
2026-12-26 at commit 2687fc1 (the circuit is unchanged since), without mismatch, from a scratch
configuration that lists signoff/ldo.toml's cells and benches, the locked rows and the corners
below; it is not committed. The figures at the three sign-off corners are the README's, from CI.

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
root: accuracy, offset, iq, vout_mon, window, step_sink and dropout with their rows' own
conditions; loopgain with `--at iload=0.1m,5m --at cout=0.8u,1.2u --at esr=10m` (the rows' ESRs of
300 mohm were not run here) and with `--at badcap=1 --at iload=0.1m,2.1m`; top with `--at
badcap=0,1` (1 uF with 0.1 ohm, and the 40 nF part). At ss_cold_hv the top bench also ran every
condition of its rows (the first pass of the script); those runs are not tabled but agree with the
two tabled. A row's limit is the specification's or the project's named in signoff/ldo.toml; "met"
below means the nominal figure meets it. The mismatch spread is judged only at the three sign-off
corners. Every run finished and printed its figures.

## Regulation, offset, quiescent current and dropout (bias, ea, pass_stage, divider)

accuracy (load swept 0.1 to 5 mA in the deck), offset (1 mA), iq (no load, TM low) and dropout
(5 mA).

| crossing | VOUT lowest / highest (V) | offset at 1 mA (mV) | Iq (uA) | dropout at 5 mA (mV) |
|---|---|---|---|---|
| ss_cold_hv | 1.1945 / 1.2035 | -0.64 | 9.22 | 222.9 |
| ff_hot_lv | 1.1921 / 1.2065 | -0.69 | 10.21 | 105.5 |
| ss_hot_lv | 1.1914 / 1.2069 | -0.91 | 9.04 | 154.5 |
| ff_cold_hv | 1.1951 / 1.2032 | -0.46 | 10.30 | 134.4 |
| sf_cold | 1.1947 / 1.2032 | -0.61 | 9.57 | 153.3 |
| sf_hot | 1.1921 / 1.2065 | -0.72 | 9.64 | 115.5 |
| fs_cold | 1.1946 / 1.2035 | -0.61 | 9.43 | 198.3 |
| fs_hot | 1.1920 / 1.2069 | -0.70 | 9.63 | 139.9 |
| ss_bcs | 1.1944 / 1.2034 | -0.71 | 9.91 | 222.9 |
| ff_wcs | 1.1924 / 1.2065 | -0.60 | 9.22 | 105.4 |

All met: VOUT within 1.1914 to 1.2069 V against 1.176 to 1.224 V, dropout at most 222.9 mV
(ss_cold_hv and ss_bcs) against 300 mV.

## Stability (the whole loop)

| crossing | least phase margin, in-window (deg) | its condition | 40 nF part's phase margin at 0.1 and 2.1 mA, highest (deg) |
|---|---|---|---|
| ss_cold_hv | 64.4 | cout=0.8u esr=10m iload=5m | 10.6 |
| ff_hot_lv | 69.8 | cout=0.8u esr=10m iload=0.1m | 9.9 |
| ss_hot_lv | 72.8 | cout=0.8u esr=10m iload=5m | 16.1 |
| ff_cold_hv | 53.9 | cout=0.8u esr=10m iload=0.1m | 2.2 |
| sf_cold | 59.6 | cout=0.8u esr=10m iload=0.1m | 7.5 |
| sf_hot | 69.7 | cout=0.8u esr=10m iload=5m | 10.4 |
| fs_cold | 63.4 | cout=0.8u esr=10m iload=0.1m | 10.7 |
| fs_hot | 70.8 | cout=0.8u esr=10m iload=5m | 12.6 |
| ss_bcs | 63.4 | cout=0.8u esr=10m iload=5m | 10.1 |
| ff_wcs | 66.4 | cout=0.8u esr=10m iload=0.1m | 10.8 |

All met: every in-window part keeps at least 53.9 degrees (ff_cold_hv, 0.1 mA, 0.8 uF) against 45,
and the 40 nF part stays below 25 degrees, 16.1 at most (ss_hot_lv).

## Window comparator, gate filter, step sink and VOUT monitor

| crossing | upper / lower edge (mV) | hysteresis (mV) | ring exits | sink step (mA), rise / fall (ns) | monitor rise / fall (V) |
|---|---|---|---|---|---|
| ss_cold_hv | 10.030 / -10.068 | 3.05 / 3.13 | 3 | 1.815, 62.0 / 79.6 | 0.960 / 0.959 |
| ff_hot_lv | 9.965 / -10.023 | 3.04 / 3.11 | 3 | 2.081, 78.6 / 75.9 | 0.959 / 0.958 |
| ss_hot_lv | 9.972 / -10.023 | 3.10 / 3.19 | 3 | 2.040, 78.6 / 91.9 | 0.960 / 0.958 |
| ff_cold_hv | 10.020 / -10.058 | 2.99 / 3.06 | 3 | 1.852, 62.2 / 56.4 | 0.960 / 0.958 |
| sf_cold | 10.014 / -10.053 | 3.02 / 3.10 | 3 | 1.810, 62.2 / 73.2 | 0.960 / 0.959 |
| sf_hot | 9.892 / -9.947 | 3.05 / 3.13 | 3 | 2.070, 78.2 / 87.5 | 0.960 / 0.958 |
| fs_cold | 10.067 / -10.105 | 3.03 / 3.11 | 3 | 1.818, 62.5 / 61.4 | 0.960 / 0.958 |
| fs_hot | 9.983 / -10.036 | 3.06 / 3.15 | 3 | 2.082, 78.4 / 79.4 | 0.959 / 0.958 |
| ss_bcs | 9.966 / -10.004 | 3.01 / 3.09 | 3 | 1.795, 62.0 / 79.3 | 0.960 / 0.959 |
| ff_wcs | 10.039 / -10.093 | 3.08 / 3.16 | 3 | 2.096, 78.6 / 76.1 | 0.959 / 0.958 |

All met: every nominal edge within 10 ± 0.11 mV, three ring exits everywhere, the sink's step
1.795 to 2.096 mA with edges of 56.4 to 91.9 ns (1.5 to 2.5 mA, 50 to 200 ns), the monitor's trips
0.958 to 0.960 V (0.85 to 1.1 V).

## The whole circuit with its logic

top, the sequencer in d_cosim, with the early and latched verdict.

| crossing | 1 uF: VOUT (V), start-up (us), step (mA), verdict, count, transient's count | 40 nF: verdict, count, transient's count, DONE after FIRE (us) |
|---|---|---|
| ss_cold_hv | 1.2035, 64.9, 1.86, pass, 0, 0 | fail, 0, 1, 6.0 |
| ff_hot_lv | 1.2064, 71.7, 2.13, pass, 0, 0 | fail, 6, 7, 11.4 |
| ss_hot_lv | 1.2068, 79.6, 2.09, pass, 0, 0 | fail, 6, 7, 12.4 |
| ff_cold_hv | 1.2032, 60.8, 1.90, pass, 0, 0 | fail, 6, 6, 18.2 |
| sf_cold | 1.2032, 68.8, 1.86, pass, 0, 0 | fail, 6, 6, 14.9 |
| sf_hot | 1.2064, 67.5, 2.12, pass, 0, 0 | fail, 6, 6, 15.8 |
| fs_cold | 1.2035, 71.4, 1.86, pass, 0, 0 | fail, 6, 4, 10.8 |
| fs_hot | 1.2068, 68.8, 2.13, pass, 0, 0 | fail, 6, 6, 8.4 |
| ss_bcs | 1.2034, 76.4, 1.84, pass, 0, 0 | fail, 6, 6, 15.1 |
| ff_wcs | 1.2065, 66.4, 2.14, pass, 0, 0 | fail, 6, 7, 14.2 |

The 1 uF part passes and the 40 nF part latches its fail at every crossing: by the count passing
LIMIT (6) at nine, and at ss_cold_hv by the VOUT monitor's trip 6.0 us after FIRE with a count of 0.
One miss: at fs_cold the sequencer counted 6 and the transient's own count (an ideal comparator at
±10 mV over the sequencer's interval, measure/ringcount.py) 4, a difference of 2 where the locked
row testmode_count_bad_cap allows 1 at the sign-off corners; at ss_cold_hv, ff_hot_lv, ss_hot_lv
and ff_wcs the difference is 1. The real comparator's edges there are within 0.11 mV of the ideal
ones; the cause of the difference was not traced further. The verdict is the same. This crossing is
listed, not mended.

## Thin-oxide stress

lv_stress was not rerun at the crossings; at the three sign-off corners it is the row
thin_oxide_stress in CI (README). With 100 pF in place of the capacitor the loop oscillates and the
stress passes 1.65 V (1.80 V at tt, 2.05 V at ff_hot, schematic, an earlier run), which is why the
tester checks the capacitor before EN (doc/datasheet.md).

## Passives against transistors

ss_bcs and ff_wcs are the passives' corners against the transistors'. No block stops working or
misses a row there. `at` cannot express a passives' corner, so these two stay in this record rather
than in signoff/ldo.toml.
