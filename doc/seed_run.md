# The out-of-window part under mismatch, over more draws

Written by doc/seed_run.py from `make seeds` (do not edit): signoff/ldo.toml's row
bad_cap_mismatch_fails (the 40 nF, 0.15 ohm part, badcap = 1, with mismatch, TM at 60 us, LIMIT = 5)
run with `signoff sim ... --samples 5 --seed SEED` for each seed in 2, 3, 4, at tt, ss_cold and
ff_hot, on the schematic with the extracted amplifier, at commit 50e0177 (the tree may hold
uncommitted edits). The row itself runs 5 samples of signoff's own draw in CI; these draws add to it
and gate nothing. A miss, a sample with no latched fail, stays listed here. A fail is latched by the
count passing LIMIT, or, with the count at LIMIT or below, by the VOUT monitor's trip after FIRE.
VOUT after FIRE is its range from FIRE to the run's end, 2 us after DONE was read.

45 of 45 samples latched the fail.

| seed | corner | sample | verdict | by | COUNT | DONE after FIRE (us) | VOUT after FIRE (V) |
|---|---|---|---|---|---|---|---|
| 2 | tt | 20001 | fail latched | count past LIMIT | 6 | 10.6 | 1.132 to 1.375 |
| 2 | tt | 20002 | fail latched | count past LIMIT | 6 | 11.3 | 1.130 to 1.371 |
| 2 | tt | 20003 | fail latched | monitor trip after FIRE | 0 | 6.3 | 0.918 to 1.357 |
| 2 | tt | 20004 | fail latched | count past LIMIT | 6 | 14.8 | 1.131 to 1.400 |
| 2 | tt | 20005 | fail latched | monitor trip after FIRE | 0 | 5.2 | 0.942 to 1.453 |
| 2 | ss_cold | 20001 | fail latched | count past LIMIT | 6 | 12.1 | 1.071 to 1.347 |
| 2 | ss_cold | 20002 | fail latched | count past LIMIT | 6 | 15.6 | 1.000 to 1.330 |
| 2 | ss_cold | 20003 | fail latched | monitor trip after FIRE | 0 | 6.2 | 0.907 to 1.226 |
| 2 | ss_cold | 20004 | fail latched | count past LIMIT | 6 | 14.1 | 1.106 to 1.351 |
| 2 | ss_cold | 20005 | fail latched | monitor trip after FIRE | 0 | 5.2 | 0.935 to 1.353 |
| 2 | ff_hot | 20001 | fail latched | count past LIMIT | 6 | 8.4 | 1.148 to 1.318 |
| 2 | ff_hot | 20002 | fail latched | count past LIMIT | 6 | 13.5 | 1.106 to 1.451 |
| 2 | ff_hot | 20003 | fail latched | count past LIMIT | 6 | 17.7 | 1.057 to 1.513 |
| 2 | ff_hot | 20004 | fail latched | count past LIMIT | 6 | 15.7 | 1.101 to 1.489 |
| 2 | ff_hot | 20005 | fail latched | count past LIMIT | 6 | 15.2 | 1.107 to 1.481 |
| 3 | tt | 30001 | fail latched | monitor trip after FIRE | 0 | 5.4 | 0.944 to 1.449 |
| 3 | tt | 30002 | fail latched | count past LIMIT | 6 | 18.2 | 0.976 to 1.436 |
| 3 | tt | 30003 | fail latched | count past LIMIT | 6 | 5.9 | 1.178 to 1.242 |
| 3 | tt | 30004 | fail latched | monitor trip after FIRE | 0 | 5.9 | 0.947 to 1.473 |
| 3 | tt | 30005 | fail latched | count past LIMIT | 6 | 13.0 | 1.139 to 1.355 |
| 3 | ss_cold | 30001 | fail latched | monitor trip after FIRE | 0 | 5.4 | 0.941 to 1.350 |
| 3 | ss_cold | 30002 | fail latched | monitor trip after FIRE | 0 | 5.5 | 0.943 to 1.357 |
| 3 | ss_cold | 30003 | fail latched | count past LIMIT | 6 | 14.1 | 1.092 to 1.349 |
| 3 | ss_cold | 30004 | fail latched | monitor trip after FIRE | 0 | 5.7 | 0.928 to 1.363 |
| 3 | ss_cold | 30005 | fail latched | count past LIMIT | 6 | 15.9 | 0.998 to 1.340 |
| 3 | ff_hot | 30001 | fail latched | count past LIMIT | 6 | 12.6 | 1.132 to 1.429 |
| 3 | ff_hot | 30002 | fail latched | count past LIMIT | 6 | 16.3 | 1.085 to 1.508 |
| 3 | ff_hot | 30003 | fail latched | count past LIMIT | 6 | 9.0 | 1.150 to 1.311 |
| 3 | ff_hot | 30004 | fail latched | count past LIMIT | 6 | 18.2 | 1.065 to 1.548 |
| 3 | ff_hot | 30005 | fail latched | count past LIMIT | 6 | 13.9 | 1.112 to 1.462 |
| 4 | tt | 40001 | fail latched | count past LIMIT | 6 | 12.1 | 1.131 to 1.367 |
| 4 | tt | 40002 | fail latched | count past LIMIT | 6 | 17.7 | 0.977 to 1.424 |
| 4 | tt | 40003 | fail latched | count past LIMIT | 6 | 17.7 | 1.075 to 1.453 |
| 4 | tt | 40004 | fail latched | count past LIMIT | 6 | 10.2 | 1.155 to 1.299 |
| 4 | tt | 40005 | fail latched | count past LIMIT | 6 | 6.7 | 1.162 to 1.281 |
| 4 | ss_cold | 40001 | fail latched | count past LIMIT | 6 | 15.0 | 1.072 to 1.343 |
| 4 | ss_cold | 40002 | fail latched | count past LIMIT | 6 | 15.3 | 1.008 to 1.345 |
| 4 | ss_cold | 40003 | fail latched | count past LIMIT | 6 | 15.3 | 1.088 to 1.363 |
| 4 | ss_cold | 40004 | fail latched | count past LIMIT | 6 | 14.5 | 1.097 to 1.354 |
| 4 | ss_cold | 40005 | fail latched | count past LIMIT | 6 | 12.7 | 1.079 to 1.349 |
| 4 | ff_hot | 40001 | fail latched | count past LIMIT | 6 | 12.0 | 1.119 to 1.435 |
| 4 | ff_hot | 40002 | fail latched | count past LIMIT | 6 | 15.8 | 1.092 to 1.502 |
| 4 | ff_hot | 40003 | fail latched | count past LIMIT | 6 | 14.0 | 1.126 to 1.433 |
| 4 | ff_hot | 40004 | fail latched | count past LIMIT | 6 | 12.6 | 1.127 to 1.402 |
| 4 | ff_hot | 40005 | fail latched | count past LIMIT | 6 | 8.6 | 1.149 to 1.320 |
