# Review table

Each serious finding of the plan's review, with the run or test that shows its fix and what that run
printed. All runs are on the schematic, from `bash .ci/run` on a clean clone of commit 87d4e0e
(2026-12-25) unless another run is named. The findings themselves are in doc/design_review.rst.

| id | fix in the circuit | run or test | printed |
|---|---|---|---|
| R1 | Adaptive bias: the amplifier's tails, gain-setting pair and folding sinks mirror IAD, a 10 nA floor plus a copy of Md's current (cells/ea.cir, cells/pass_stage.cir) | loopgain bench at tt, ss_cold and ff_hot; in-window parts at 0.1, 1 and 5 mA over the capacitor and ESR window, the 40 nF part at 0.1 and 2.1 mA | in-window 64.7 to 108.6 degrees (36 runs); 40 nF part 5.6 to 12.4 degrees (6 runs); the adaptive line starts in every top run, with start-up of the in-window parts in 68.5 to 123.1 us |
| R2 | Gate filter time constant near 0.2 us (cells/gate_filter.cir) | window bench with a decaying 1 MHz ring; top bench at every corner | window bench ring exits 3 in all 60 runs (20 samples at each corner); top bench, with the step sink drawing 1.84 to 2.14 mA: 0 or 1 exits for the 12 in-window runs, 29 (tt), 27 (ss_cold) and 31 (ff_hot) for the 40 nF part, sequencer and transient counts within 1; counted again at 7 mV edges with a 2.5 mA step the in-window parts give at most 2, and at 13 mV edges with a 1.5 mA step the 40 nF part at least 25 |
| R3 | Output level referenced to VRF, a replica of one Mn finger at the current of a 0.7 mA load (cells/pass_stage.cir) | accuracy bench, 20 mismatch samples at each of 3 corners, 2 supplies and 2 temperatures; offset bench, 30 samples at tt | rows give mean − 3σ 1.1887 V and mean + 3σ 1.2107 V at the worst corner (ss_cold, 110 C, 1.6 V); offset sigma 0.66 mV at 1 mA, 0.76 mV at 0.1 mA and 0.51 mV at 5 mA |
| R4 | Model bench at tight tolerances | pytest `test_dip_of_0_4_millivolts` on the undershoot measure | passes; the model bench and its tolerance record are not built yet and are listed in signoff/pending |
| R5 | Thick-oxide PMOS input pair in the window comparator; thin-oxide devices only in its VOUT-supplied stages and in the sink's driver | lv_stress bench (benches/blocks/lv_stress.sp, typed out by lv_stress_gen.py beside it): EN on, TM on, FIRE, TM off, EN off with TM high, EN on again with TM high, 1 uF; every pair of terminals of all 32 thin-oxide devices; `signoff sim signoff/ldo.toml lv_stress --corner tt,ss_cold,ff_hot`, outside CI, as no row reads it | largest voltage across a thin-oxide device 1.232 V (tt) and 1.220 V (ff_hot), which is VOUT itself, and 1.385 V at ss_cold, where the comparator's second-stage tail node (T2L) dips 0.18 V below ground for a moment as TM rises. That dip is open and listed in signoff/pending. Not yet run with the 40 nF part, whose start-up peak is 1.32 V. These figures were printed before the new step sink and the VOUT monitor were added (commit c301d37) and the bench was not rerun since; its generator has been rerun for the new thin-oxide devices |

The offset figures at 0.1 and 5 mA are the offset bench's `vos_light_mv` and `vos_heavy_mv`,
printed beside the row's 1 mA figure. Their sample sigma was computed from the 30 run logs of the
offset bench in that run. The offset, accuracy and load-step decks now run with reltol = 1e-4,
which moved the 1 mA offset sigma from 0.84 mV (commit 05e0e71, default reltol) to 0.66 mV.
