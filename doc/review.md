# Review table

Each serious finding of the plan's two reviews and of the design review of the schematic, with the
run or test that shows its fix and what that run printed. The findings of the plan's reviews are
in doc/design_review.rst. Figures from `bash .ci/run` are from its clean-clone run named in the
README; other runs are named where they are given.

## The plan's first review

| id | fix in the circuit | run or test | printed |
|---|---|---|---|
| R1 | Adaptive bias: the amplifier's tails, gain-setting pair and folding sinks mirror IAD, a 10 nA floor plus a copy of Md's current (cells/ea.sch, cells/pass_stage.sch) | loopgain bench at tt, ss_cold and ff_hot in CI, and at ten crossings (doc/crossings.md); in-window parts at 0.1, 1 and 5 mA over the capacitor and ESR window, the 40 nF part at 0.1 and 2.1 mA | see the README's phase_margin and bad_cap_phase_margin rows; at the crossings (schematic) the in-window parts keep 56.2 degrees or more and the 40 nF part stays below 15 degrees |
| R2 | Gate filter time constant near 0.2 us (cells/gate_filter.sch) | window bench with a decaying 1 MHz ring; top bench at every corner | window bench: 3 ring exits at every corner and crossing; top bench: see the README's test-mode rows |
| R3 | Output level referenced to VRF, a replica of one Mn finger at the current of a 0.7 mA load (cells/pass_stage.sch) | accuracy bench, 20 mismatch samples at each of 3 corners, 2 supplies and 2 temperatures; offset bench, 30 samples at tt; both on the extracted amplifier | see the README's vout_low, vout_high and offset_sigma rows |
| R4 | Model bench at tight tolerances: both the core and the model run the 4.5 to 5 mA step at reltol 1e-6, vntol 1 nV and a 5 ns longest step, each from its own mean before the step (model/step.sp, model/step_model.sp) | pytest `test_dip_of_0_4_millivolts` on the undershoot measure; the model bench at the three corners; the core's step at tt run on to 100 us, and again at reltol 1e-7 (by hand, model/step.sp) | the test passes; undershoot error 0.2 to 6.7 % (the README's model table); by 15 us the core's VOUT has settled (0.334 mV, 0.335 mV at 25 to 100 us); reltol 1e-7 gives 0.3345 mV as 1e-6 does |
| R5 | Thick-oxide PMOS input pair in the window comparator; thin-oxide devices only in its VOUT-supplied stages and in the sink's driver | lv_stress bench (benches/blocks/lv_stress.sp, typed out by lv_stress_gen.py from the built netlists): EN on, TM on, FIRE, TM off, EN off with TM high, EN on again with TM high; every pair of terminals of all 33 thin-oxide devices; row thin_oxide_stress at every corner | see the README's thin_oxide_stress row; before the row, `signoff sim` at tt, ss_cold and ff_hot (schematic, 2026-12-25) printed 1.257, 1.341 and 1.258 V |

## The plan's second review

| id | fix | run or test | printed |
|---|---|---|---|
| P1 | The circuit fault is planted on a leaf that stays a schematic: tests/faults/pass_width.patch types the pass device 750 um wide instead of 1500 um (cells/pass_stage.sch), rebuilt with `make netlists`, aimed at the dropout row | dropout bench at ss_cold on a copy with the patch applied, by hand; the fault's own run in CI | 321 mV against 300 by hand (extracted amplifier); CI's faults check: see the README |
| P2 | Every core figure is labelled "schematic with the extracted amplifier" | the clean-clone CI runs after the amplifier's layout key went into signoff/ldo.toml | 2f1dbaf: 32 minutes, of which the top bench's three runs with 100 pF set the end (the README, "Where CI's time goes"); 5dafc32, with the tester's clock still an ngspice source: 55 minutes |
| P3 | The model's bias line is a node of its own, its diode and its filter capacitor fitted from a step of the line's current in the amplifier's block run (model/blocks/ea_ac.sp; 8.3 to 8.8 pF at the three corners); the gate's capacitance is fitted with the test mode on and off, and the gate filter's own cell hangs on the model's gate in the test-mode runs | the model bench at tt, ss_cold and ff_hot (`signoff sim`, by hand); `make sweep-model`: the model over 15 capacitors and 7 ESRs at the three corners, and the top bench on the transistors at the model's boundary capacitor and the one below it, at ss_cold and ff_hot with 10 mohm and 1 ohm (doc/model_sweep.csv, doc/model_boundary.csv) | at the model's boundary the transistors count 9 to 11 where the model counts 4 or 5, and 10 to 16 where it counts 6 to 8: the transistors fail all eight; at tt with 0.15 ohm the model counts 24, 8, 5, 4, 3 with 40, 60, 80, 100, 150 nF where the top bench counts 31, 12, 11, 8, 5. The map marks where the model passes, a lower bound on the capacitor the test needs, not the boundary: the transistors' boundary lies between 100 and 150 nF at tt |
| P4 | No test-mode duration bounds the stress of a missing capacitor, so the tester checks the capacitor before EN: 2 uA into VOUT with EN low, a rise under 10 mV in 20 us passes (doc/datasheet.md, step 1) | lv_stress bench with 100 pF at three corners (schematic, by hand); continuity bench and its rows continuity_with_capacitor and continuity_without_capacitor at every corner | 100 pF: 1.80 V (tt) and 2.07 V (ff_hot) across the comparator's second-stage tail XT2L, against 1.65 V, so the part must never be enabled without its capacitor; continuity: 0.03 to 0.05 mV with 0.8 and 1.2 uF, 158 to 165 mV with 100 pF (schematic, by hand, tt, ss_cold, ff_hot) |
| P5 | The planted fault types Md as one 7.5 um finger, the width of one of its two, instead of 15 um (tests/faults/md_half_width.patch on cells/pass_stage.sch, rebuilt with `make netlists`): K becomes 200 and the gate pole falls while the crossover stays. It is aimed at the project's row gate_pole_ratio (model bench with COMPARE = 0: block runs and the model's AC only, no transient of the core), bounded below at 29 | the model bench at the three corners on a copy with the patch, by hand; the fault's own run in CI | the ratio fell from 33.4, 37.3 and 42.6 to 20.2, 22.1 and 25.5 at ss_cold, tt and ff_hot, below 29 at every corner |


## The plan's third review

| id | fix | run or test | printed |
|---|---|---|---|
| S3 | The VOUT monitor restarts the sequence only until FIRE; once FIRE has risen its trip clears PASS at once and latches DONE, which only TM low clears; the count stops and the fail is latched on the clock at which COUNT passes LIMIT (rtl/sequencer.sv) | the sequencer's self-checking bench (early fail, a trip after FIRE, also after a pass, TM low clearing a latched verdict, a restart before FIRE, supply loss with the worst flop states) and reset test; the row bad_cap_mismatch_fails (the 40 nF part with mismatch, 5 samples at each of tt, ss_cold and ff_hot) in CI; `make seeds` (doc/seed_run.md); the crossings (doc/crossings.md) | sequencer bench 0 failures and reset test 0 unknown outputs (clean-clone CI of 3e4d546); bad_cap_mismatch_fails: 15 of 15 samples latched the fail in the same run, DONE 6.1 to 17.9 us after FIRE, four by the monitor's trip with a count of 0 and the others by the count passing LIMIT; `make seeds` on the drawn core: 45 of 45; the crossings on the drawn core: the 40 nF part latched its fail at all ten |
| S4 | The early verdict ends a bad part's run a few microseconds after FIRE; the top bench ends each run 2 us after DONE has been read; rows that read no start-up figure raise TM earlier (the 40 nF part at 60 us, 100 pF at 25 us, the in-window spread rows at 100 us); the core's benches run the drawn leaves with their fingers merged (layout/merge_fingers.py) | the clean-clone CI run named in the README, its time and its longest ngspice run | 22 minutes (1,340 s) on 8 cores for 3e4d546, against 38 minutes for e72f4fe; the longest ngspice run 97 s (100 pF at ss_cold) against 1,132 s before and the 7.5 minutes allowed; `make setup top` on a fresh clone 75 s, against 1,672 s |

## Repairs after the review of 605848c

| id | repair | run or test | printed |
|---|---|---|---|
| G1 | Operating points without ngspice's transient fallback: the accuracy bench converges by gmin stepping; the loopgain bench at ss_cold with 5 mA and the 40 nF part at 2.1 mA, where stepping, nodesets and more iterations all failed, takes its point from the fallback's settled transient on purpose, and says so beside it; the PSRR bench takes its point from a settled transient on purpose, as iq does | ngspice's output of the accuracy, loopgain and psrr benches at tt, ss_cold and ff_hot (schematic with the extracted amplifier, `signoff sim`, by hand) | accuracy: stepping converged at the three corners, the twelve supply and temperature crossings and 25 mismatch samples; loopgain: stepping at tt and ff_hot and at ss_cold with 0.1 and 1 mA; the fallback's 700 us and 1.5 ms points agree to 3 nV; psrr: settled within 400 us |
| G2 | doc/design_review.rst: R4's and R5's "test or run" name the model bench (row model_agreement) and the stress transient (row thin_oxide_stress) | read against signoff/ldo.toml | both rows are in the configuration and run in CI |
| G3 | doc/crossings.md rerun on the drawn core: each block's shortest bench at the ten crossings | doc/crossings.md (2026-12-26, commit 2687fc1) | every row met at every crossing but one listed miss: at fs_cold the 40 nF part's sequencer count (6) and the transient's own count (4) differ by 2, where testmode_count_bad_cap allows 1 at the sign-off corners; the verdict, fail, is the same |
| G4 | Files begin with their code: the opening paragraphs of model/ldo_loop.va, flow/run.sh and flow/slack.tcl went beside their lines or into the README | `make model` (OpenVAF compiles the model), `bash -n flow/run.sh`, the flow bench in CI | the model compiles; route_violations 0, slack as in the README |
| G5 | Layout primitives shared by the drawn leaves' scripts (boxes, via stacks, contacts, taps, rings) in layout/primitives.py; each block's placement, matching and straps stay in its own script | layout/ea.py's GDS before and after the move compared with KLayout's LayoutDiff; DRC and LVS of the four drawn leaves in CI | identical GDS; the four leaves pass DRC and LVS |

## Design review of the schematic

| id | failing case | fix | run or test | printed |
|---|---|---|---|---|
| Q1 | The window's edges were R × I with the current from IBIAS, so they followed rppd's sheet resistance: 9.08 to 11.40 mV nominal at the crossings, 0.23 mV of margin at ff_hot | The edge current is VREF over 23 rppd units matched to the offset resistors (cells/window_comp.sch, EDGE CURRENT), so the edge is a ratio, 10.1 mV | window bench, 20 samples at the three corners; every crossing without mismatch (doc/crossings.md) | nominal edges 9.83 to 10.02 mV at all 13 corners (schematic); rows: see the README |
| Q2 | The loopgain bench lost its operating point at sf, −20 C, 1.6 V, 5 mA and at ss with bcs passives, 2.5 and 5 mA | Gmin stepping folds through the adaptive bias loop at 5 mA and cold, and its failure left NaN behind; VOUT's nodeset, and in the loopgain bench a 1 uF branch that AC does not see (doc/failures.md) | loopgain, PSRR and dropout benches at all 13 corners | 182 loopgain runs, 13 PSRR and 13 dropout runs converged (schematic) |
| Q3 | The top bench stopped between the window and the 40 nF part | The tester's 0.1 mA is a resistor, with no load diode; the tester's clock is made in the sequencer's Verilog wrapper, not by an ngspice source; the logic's outputs come 25 ns after their edge and ramp in 2 ns; reltol 1e-4 (benches/top.sp, doc/failures.md) | `make sweep-cap`: the top bench at tt over 13 capacitors from 40 nF to 1.2 uF with 0.15 ohm, and the loopgain bench at 0.1 and 2.1 mA (doc/capacitor_sweep.csv, doc/capacitor_sweep.png), on commit 2f1dbaf with the extracted amplifier | all 13 runs finish: 40, 60, 80 and 100 nF fail with counts of 31, 12, 11 and 8; 150 nF to 1.2 uF pass with 5 down to 0; see below |
| Q4 | Stress and EN-low figures predated the present sink and monitor | Rerun; the sink's ISK line floated up with EN low at ff_hot and put 1.70 V across the sink's thin-oxide source switch XMsdsw: the bias block now holds ISK at VSS with TM or EN low (XMiskoff, cells/bias.sch). The no-capacitor run at ff_hot completes; the no-capacitor stress is P4 | lv_stress at the three corners; top with 100 pF at ff_hot; row no_capacitor_never_passes at every corner | 1.699 V before the fix, 1.258 V after (ff_hot, schematic); EN-low current 2.3 nA (tt), 1.8 nA (ss_cold), 69 nA (ff_hot); no capacitor at ff_hot: no DONE, no pass (extracted amplifier, by hand) |
| Q5 | The step sink's bench fed ISK from an ideal 10 uA source | The bench instantiates the bias block, with EN and TM from the tester and the bias block's other outputs loaded by their next stages | step_sink bench at the three corners and the ten crossings | 1.80 to 2.10 mA, edges 56 to 92 ns (schematic, doc/crossings.md) |
| Q6 | benches/blocks/startup_tb.sp was in no configuration | It is benches/startup.sp, start-up into a 240 ohm load, with rows startup_loaded_time and startup_loaded_peak, and a crossing row | startup bench at 13 corners | 55 to 107 us, peak at most 1.197 V (schematic) |
| Q7 | Two documentation folders | docs/ moved into doc/ | — | — |
| Q8 | The xschem views were typed out by a schematic writer | Every leaf drawn by hand in xschem, wired, with titled sections and each size's reason beside its device; the writer and the .cir copies removed | the netlist that xschem writes from each new schematic compared once with the one from the typed-out view | the same devices, models, sizes, connections and port order for all eight leaves (XCW1 moved from ea to the core, XMiskoff added to bias afterwards) |

## The capacitor sweep (Q3)

`make sweep-cap` on 2f1dbaf (tt, 0.15 ohm, schematic with the extracted amplifier, LIMIT 5) ran
every capacitor to the end. The test mode fails 40 to 100 nF and passes 150 nF and above; at 150 nF
the count equals LIMIT, so at tt the boundary lies between 100 and 150 nF, a tenth to a seventh of
the nominal 1 uF. Parts from 150 to 680 nF lie outside the 0.8 to 1.2 uF window and still pass:
their phase margin in the loopgain bench is 33 to 65 degrees at 0.1 mA and 47 to 84 degrees at
2.1 mA, so the loop with them is stable, but the test mode does not tell them from an in-window
part. It finds a wrong part of the 40 nF kind, about 25 times too small, with a margin of counts
(31 against 5), not the window's edges. The sweep was run at tt only; the boundary at ss_cold and
ff_hot is not known. In every finished run the sequencer's count and the transient's own count of
window exits agree within one (60 nF: 12 and 13).
