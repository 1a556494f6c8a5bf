# The out-of-window part under mismatch, over more draws

Written by doc/seed_run.py from `make seeds` (do not edit): signoff/ldo.toml's row
bad_cap_mismatch_fails (the 40 nF, 0.15 ohm part, badcap = 1, with mismatch, TM at 60 us, LIMIT = 5)
run with `signoff sim ... --samples 5 --seed SEED` for each seed in 2, 3, 4, at tt, ss_cold and
ff_hot, on signoff/ldo.toml's netlists (its drawn leaves extracted), at commit d8e407e (the tree may
hold uncommitted edits). The row itself runs 5 samples of signoff's own draw in CI; these draws add
to it and gate nothing. A miss, a sample with no latched fail, stays listed here. A fail is latched
by the count passing LIMIT, or, with the count at LIMIT or below, by the VOUT monitor's trip after
FIRE. VOUT after FIRE is its range from FIRE to the run's end, 2 us after DONE was read.

45 of 45 samples latched the fail.

| seed | corner | sample | verdict | by | COUNT | DONE after FIRE (us) | VOUT after FIRE (V) |
|---|---|---|---|---|---|---|---|
| 2 | tt | 20001 | fail latched | count past LIMIT | 6 | 15.2 | 1.076 to 1.438 |
| 2 | tt | 20002 | fail latched | count past LIMIT | 6 | 16.5 | 1.049 to 1.443 |
| 2 | tt | 20003 | fail latched | count past LIMIT | 6 | 14.8 | 1.107 to 1.433 |
| 2 | tt | 20004 | fail latched | count past LIMIT | 6 | 15.0 | 1.089 to 1.430 |
| 2 | tt | 20005 | fail latched | count past LIMIT | 6 | 13.5 | 1.094 to 1.422 |
| 2 | ss_cold | 20001 | fail latched | count past LIMIT | 6 | 15.3 | 0.994 to 1.335 |
| 2 | ss_cold | 20002 | fail latched | count past LIMIT | 6 | 14.8 | 1.017 to 1.350 |
| 2 | ss_cold | 20003 | fail latched | count past LIMIT | 6 | 15.3 | 1.038 to 1.345 |
| 2 | ss_cold | 20004 | fail latched | count past LIMIT | 6 | 13.8 | 1.088 to 1.352 |
| 2 | ss_cold | 20005 | fail latched | count past LIMIT | 6 | 11.3 | 1.116 to 1.345 |
| 2 | ff_hot | 20001 | fail latched | count past LIMIT | 6 | 10.4 | 1.141 to 1.382 |
| 2 | ff_hot | 20002 | fail latched | count past LIMIT | 6 | 13.6 | 1.113 to 1.445 |
| 2 | ff_hot | 20003 | fail latched | count past LIMIT | 6 | 12.0 | 1.121 to 1.442 |
| 2 | ff_hot | 20004 | fail latched | count past LIMIT | 6 | 10.4 | 1.151 to 1.298 |
| 2 | ff_hot | 20005 | fail latched | count past LIMIT | 6 | 8.2 | 1.154 to 1.295 |
| 3 | tt | 30001 | fail latched | monitor trip after FIRE | 0 | 4.9 | 0.952 to 1.470 |
| 3 | tt | 30002 | fail latched | count past LIMIT | 6 | 14.4 | 1.128 to 1.415 |
| 3 | tt | 30003 | fail latched | count past LIMIT | 6 | 17.9 | 1.063 to 1.445 |
| 3 | tt | 30004 | fail latched | count past LIMIT | 6 | 13.8 | 1.100 to 1.421 |
| 3 | tt | 30005 | fail latched | monitor trip after FIRE | 0 | 5.7 | 0.920 to 1.331 |
| 3 | ss_cold | 30001 | fail latched | monitor trip after FIRE | 0 | 4.9 | 0.943 to 1.360 |
| 3 | ss_cold | 30002 | fail latched | count past LIMIT | 6 | 15.5 | 1.075 to 1.346 |
| 3 | ss_cold | 30003 | fail latched | count past LIMIT | 6 | 18.0 | 1.045 to 1.347 |
| 3 | ss_cold | 30004 | fail latched | count past LIMIT | 6 | 7.6 | 1.158 to 1.286 |
| 3 | ss_cold | 30005 | fail latched | monitor trip after FIRE | 0 | 5.2 | 0.932 to 1.343 |
| 3 | ff_hot | 30001 | fail latched | count past LIMIT | 6 | 16.0 | 1.084 to 1.504 |
| 3 | ff_hot | 30002 | fail latched | count past LIMIT | 6 | 12.7 | 1.116 to 1.455 |
| 3 | ff_hot | 30003 | fail latched | count past LIMIT | 6 | 14.0 | 1.128 to 1.422 |
| 3 | ff_hot | 30004 | fail latched | count past LIMIT | 6 | 8.1 | 1.159 to 1.294 |
| 3 | ff_hot | 30005 | fail latched | count past LIMIT | 6 | 17.0 | 1.057 to 1.524 |
| 4 | tt | 40001 | fail latched | count past LIMIT | 6 | 16.8 | 1.049 to 1.442 |
| 4 | tt | 40002 | fail latched | count past LIMIT | 6 | 17.9 | 0.981 to 1.424 |
| 4 | tt | 40003 | fail latched | count past LIMIT | 6 | 17.5 | 1.068 to 1.445 |
| 4 | tt | 40004 | fail latched | count past LIMIT | 6 | 18.1 | 1.048 to 1.425 |
| 4 | tt | 40005 | fail latched | count past LIMIT | 6 | 16.1 | 1.010 to 1.426 |
| 4 | ss_cold | 40001 | fail latched | count past LIMIT | 6 | 14.8 | 1.034 to 1.350 |
| 4 | ss_cold | 40002 | fail latched | count past LIMIT | 6 | 14.8 | 1.058 to 1.354 |
| 4 | ss_cold | 40003 | fail latched | count past LIMIT | 6 | 16.5 | 1.007 to 1.346 |
| 4 | ss_cold | 40004 | fail latched | count past LIMIT | 6 | 16.8 | 1.002 to 1.333 |
| 4 | ss_cold | 40005 | fail latched | count past LIMIT | 6 | 14.8 | 1.093 to 1.335 |
| 4 | ff_hot | 40001 | fail latched | count past LIMIT | 6 | 13.5 | 1.118 to 1.441 |
| 4 | ff_hot | 40002 | fail latched | count past LIMIT | 6 | 15.9 | 1.094 to 1.496 |
| 4 | ff_hot | 40003 | fail latched | count past LIMIT | 6 | 15.2 | 1.108 to 1.475 |
| 4 | ff_hot | 40004 | fail latched | count past LIMIT | 6 | 9.8 | 1.151 to 1.321 |
| 4 | ff_hot | 40005 | fail latched | count past LIMIT | 6 | 10.4 | 1.153 to 1.303 |
