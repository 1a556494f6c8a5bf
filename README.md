# rosehip-ldo

rosehip-ldo is a 1.2 V, 5 mA low-dropout regulator IP on IHP SG13G2 for a processor's always-on
core domain. It runs from 1.6 to 1.8 V and -20 to 110 C, holds VOUT within ±2 % with no trim, and
needs a 1 uF ±20 % ceramic capacitor with 10 to 300 mohm ESR. Its divider is internal, so a loop
measurement on silicon is impossible. Instead, a stability test mode turns on a 2 mA load step, a
window comparator catches each swing of the pass gate beyond ±10 mV of its own filtered copy, and a
SystemVerilog sequencer counts them and latches pass or fail for the production tester.

```
 VIN ──────┬──────────────┬───────────────────────────┬──────────────┐
           │              │                           │              │
       ┌───┴───┐     ┌────┴─────┐   VE   ┌────────────┴──────┐       │
IBIAS ─┤ bias  ├─────┤ ea       ├───────►│ pass_stage        │       │
EN ────┤       │ IAD │ folded   │  VRF   │ Mn ─► Md ═1:K═ Mp │       │
TM ────┤       ├─────┤ cascode  │◄───────┤ replica of Mn     │       │
       └───┬───┘     └─┬──────┬─┘        └──────┬──────────┬─┘       │
           │         VREF    FB ◄── divider ────┼──────────┤ VOUT ───┼──► load, Cout + ESR
           │                                    G          │         │
           │              gate_filter (RC) ◄────┤          │         │
           │                  │ GF              │          │         │
           └─ (TM) ─► window_comp: G − GF beyond ±VREF/60  │         │
                              │ HI, LO                     │         │
 CLK, TM, LIMIT[3:0] ─► sequencer (1.2 V, supplied from VOUT)        │
 vout_mon (from VIN): VOUT below 0.96 V ─► sequencer reset           │
                              │ FIRE             ─► DONE, PASS, COUNT[4:0]
                              └─► step_sink: 2 mA from VOUT to VSS
```

The amplifier's tails, gain-setting pair and folding sinks carry a floor plus a copy of the
driver's current (IAD), so its output pole follows the crossover from 0.1 to 5 mA. Its output level
is referenced to VRF, the gate of a replica of the pass stage's transconductor at the current of a
0.7 mA load, so threshold and temperature cancel. The gate filter's time constant is set from the
out-of-window capacitor's ring, so a good part counts at most one or two exits and a bad one many.
The window's edges are a ratio, VREF over rppd units matched to the offset resistors, so the
resistor corner cancels. A monitor supplied from VIN holds the sequencer in reset while VOUT is too
low for its logic, until FIRE; once FIRE has risen, its trip latches a fail, which only TM low
clears. A bad part's fail is also latched as soon as its count passes LIMIT.

| block | source | function |
|---|---|---|
| bias | cells/bias.sch | IBIAS mirrors, EN and TM power-down, the replica's current |
| ea | cells/ea.sch, layout/ea.py | folded-cascode error amplifier with adaptive bias, drawn |
| pass_stage | cells/pass_stage.sch, layout/pass_stage.py | Mn, Md and the 1:K mirror into the pass device, inrush clamp, replica, drawn |
| divider | cells/divider.sch | rppd divider to 0.6 V with its bypass capacitor |
| step_sink | cells/step_sink.sch | 2 mA sink mirrored from the bias, switched in its source by FIRE |
| gate_filter | cells/gate_filter.sch, layout/gate_filter.py | RC copy GF of the pass gate, drawn |
| window_comp | cells/window_comp.sch, layout/window_comp.py | two comparators, HI and LO, on G − GF, edges set by VREF, drawn |
| vout_mon | cells/vout_mon.sch | VOUT below 0.96 V holds the sequencer in reset |
| sequencer | rtl/sequencer.sv | settle wait, FIRE, exit count, early and latched verdict |

The leaves are xschem schematics drawn by hand, with the reason for each size beside its device;
the build netlists them with xschem, and cells/ldo_core.spice joins them. Four leaves are also drawn
in layout, each by one KLayout script that places the kit's PCells and draws its own straps
(`make gds`; layout/primitives.py holds the boxes, via stacks, contacts, taps and rings that the
scripts share):

- the error amplifier (layout/ea.py): the input pair in a common-centroid array with dummies, the
  folding sinks and the mirror interdigitated, guard rings; signoff/ea.toml signs it off (DRC, LVS,
  extraction, its offset, and the project's own measurement of two kit rules, layout/rules.py);
- the pass stage (layout/pass_stage.py): Mp's 200 fingers in two rows of 100 with Md's two fingers
  at the array's centroid and a dummy at each row end, Mn's 50 fingers with the replica's finger at
  their centre, the clamp, the EN switches, guard rings; VIN and VOUT each strapped on Metal2 to
  Metal5 over the array and fed from its middle. Extraction is capacitance only, so
  layout/straps.py reads the straps' resistance from the GDS with the kit's typical sheet and via
  resistances and writes it into the core's netlist (build/cells/pass_straps.spice); the divider
  senses VOUT on the pin's side of the strap. signoff/pass_stage.toml signs it off (DRC, LVS,
  extraction, the straps' drop at 5 mA, and the gate pole of the extracted stage driven by the drawn
  amplifier at 5 and 0.1 mA, against 20 times the loop's crossover there);
- the window comparator (layout/window_comp.py): the 23 units of the edge current's resistor and
  the four offset resistors in one row with a dummy at each end, the offset resistors at its
  centroid; the input pairs common-centroid (ABBA over BAAB); the mirrors interdigitated; the
  VOUT-supplied stages in wells of their own; and the gate filter (layout/gate_filter.py).
  signoff/window_comp.toml signs both off (DRC, LVS, extraction, the upper window edge at three
  corners with 20 samples, the filter's time constant).

Every bench that includes the core simulates the four drawn leaves' extracted netlists, with each
leaf's parallel fingers merged into one device (`make merged`, layout/merge_fingers.py: Magic
extracts one MOS instance a finger, 205 for the amplifier, 264 for the pass stage and 163 for the
comparator, which become 25, 11 and 58; the kit draws a device's threshold mismatch over its whole
area, so a merged device has the spread of its fingers' mean). On the load-step bench at tt the
merged amplifier ran 45 s a run against 107 s, with the same undershoot within 0.02 mV. The other
four leaves (bias, divider, step sink, VOUT monitor) are simulated from their schematics.

![The drawn error amplifier](doc/ea_layout.png)

![The drawn pass stage](doc/pass_stage_layout.png)

![The drawn window comparator](doc/window_comp_layout.png)

## Results

Every figure is from `bash .ci/run` on a clean clone of commit 3e4d546 (2026-12-26, 8 cores, with at
most one single-threaded ngspice run of other work beside it; 22 minutes), whose `signoff run`
ended SIGNOFF PASS on signoff/ea.toml, signoff/pass_stage.toml and signoff/window_comp.toml and
SIGNOFF OPEN on signoff/ldo.toml, every row met and the one open item the fault md_half_width,
which is on signoff/pending (below). A clean-clone run of 17ed817, after the review's mends (the
gate-pole bench's divider as resistors, shared layout helpers), took 21 minutes with the same four
verdicts and the same figures but the pass stage's gate pole at 0.1 mA (2.12 MHz, was 2.04 MHz). Each figure is the worst over the row's conditions at tt, ss_cold (ss, 1.6 V, −20 C) and
ff_hot (ff, 1.8 V, 110 C), some rows also at 110 C and 1.6 V, −20 C and 1.8 V. Rows marked "core"
come from a bench that includes the core, so ngspice simulates the four drawn leaves' extracted
layouts (capacitance only, fingers merged, the pass stage's straps as measured on its GDS) with the
schematics of the bias, divider, step sink and VOUT monitor; the window bench runs the drawn
comparator and filter alone; the step-sink and monitor benches are the schematics of their leaves
alone. Rows marked "model" come from the loop's Verilog-A model, fitted at the corner from block
runs of the transistors (below). doc/characteristics.md has every row of signoff/ldo.toml and
signoff/ea.toml with its typical value, generated from the same run.

| row | specification | worst figure | where |
|---|---|---|---|
| offset_sigma (core) | ≤ 2.5 mV (stretch ≤ 1.5 mV) | 0.871 mV sigma, 30 samples | tt |
| ea_offset_sigma (signoff/ea.toml) | ≤ 2.5 mV | 0.788 mV sigma, 30 samples | tt, the drawn cell's own bench |
| vout_low (core) | ≥ 1.176 V, mean − 3σ | 1.1875 V | ss_cold at 110 C, 1.6 V, 20 samples |
| vout_high (core) | ≤ 1.224 V, mean + 3σ | 1.2140 V | ss_cold at 110 C, 1.6 V, 20 samples |
| phase_margin (core) | ≥ 45 degrees | 64.3 degrees | ss_cold, 0.8 uF, 10 mohm, 5 mA |
| gain_above_esr_zero (core) | ≤ 0 dB | −8.5 dB | ss_cold, 1.2 uF, 300 mohm, 5 mA |
| bad_cap_phase_margin (core) | ≤ 25 degrees | 12.8 degrees | ss_cold, 40 nF, 2.1 mA |
| dropout (core) | ≤ 300 mV | 222.8 mV | ss_cold, 5 mA |
| undershoot (core) | ≤ 60 mV | 21.8 mV | ff_hot, 0.8 uF, 10 mohm |
| quiescent_current (core) | ≤ 80 uA | 9.66 uA | tt |
| psrr_stretch (core) | ≥ 40 dB (stretch) | 36.7 dB, missed | ss_cold, 5 mA |
| window_upper_edge (drawn comparator) | 7 to 13 mV, mean ± 3σ | 8.32 to 11.34 mV | ff_hot, 20 samples; the same in signoff/window_comp.toml |
| window_lower_edge (drawn comparator) | −13 to −7 mV, mean ± 3σ | −11.62 to −8.29 mV | ff_hot, 20 samples |
| regulation_typical (core) | 1.176 to 1.224 V | 1.2045 V | tt |
| regulation (core) | 1.176 to 1.224 V | 1.2034 to 1.2065 V | all corners |
| startup_time (core) | ≤ 200 us | 88.0 us | ss_cold, 1.2 uF, 10 mohm, EN rising after VIN has settled |
| startup_peak (core) | ≤ 1.32 V | 1.2065 V | ff_hot, 0.8 uF |
| testmode_passes, testmode_count (core) | pass, count error ≤ 1 | pass, error 0 | all corners, 0.8 and 1.2 uF, 10 and 300 mohm |
| testmode_fails_bad_cap, testmode_count_bad_cap (core) | fail, count error ≤ 1 | fail latched, count 6, error 1 | all corners, 40 nF |
| model_agreement (model against core) | ≤ 20 % | 6.7 % (1.7 to 6.7 %) | tt, 0.8 uF; 0.8 and 1.2 uF at every corner |
| sequencer_bench, sequencer_reset | 0 | 0 | Icarus |
| flow_routed | 0 violations after detailed routing | 0 | the stock OpenROAD flow, below |
| flow_slack_slow, flow_slack_fast | ≥ 0 ns, worst setup or hold, 5 % derate | 0.289 ns, 0.121 ns (hold) | slow and fast Liberty, below |

The project's own rows, in signoff/ldo.toml, signoff/pass_stage.toml and signoff/window_comp.toml:

| row | bound | worst figure | where |
|---|---|---|---|
| sink_current | 1.5 to 2.5 mA | 1.80 to 2.10 mA | step_sink bench, all corners |
| sink_rise, sink_fall | 50 to 200 ns | 62.3 to 78.3 ns, 71.5 to 79.4 ns | step_sink bench, all corners |
| step_in_circuit (core) | 1.5 to 2.5 mA | 1.84 to 2.14 mA | top bench, all corners |
| startup_loaded_time, startup_loaded_peak (core) | ≤ 200 us, ≤ 1.32 V | 100.1 us, 1.196 V | ss_cold, 240 ohm, EN rising after VIN has settled |
| startup_loaded_cold_high_supply (core) | ≤ 200 us | 86.0 us | ss_cold at −20 C, 1.8 V, 240 ohm, EN rising after VIN has settled |
| dropout_cold_high_supply (core) | ≤ 300 mV | 222.9 mV | ss_cold at 1.8 V, sweep from 2.0 V |
| continuity_with_capacitor (core) | ≤ 1 mV in 20 us | 0.050 mV | ff_hot, 0.8 uF |
| continuity_without_capacitor (core) | ≥ 100 mV in 20 us | 157.5 mV | ff_hot, 100 pF |
| thin_oxide_stress (core) | ≤ 1.65 V | 1.319 V | ss_cold, 1 uF, EN and TM toggled |
| monitor_release, monitor_assert | 0.85 to 1.1 V | 0.959 to 0.960 V, 0.958 to 0.959 V | vout_mon bench, all corners |
| no_capacitor_never_passes (core) | no latched pass with 100 pF | fail latched | all corners, TM at 25 us |
| spread_good_count (core) | ≤ LIMIT − 2 = 3 exits at 7 mV edges, 2.5 mA | 2 | tt, 0.8 uF, 10 mohm, TM at 100 us |
| spread_bad_count (core) | ≥ LIMIT + 2 = 7 exits at 13 mV edges, 1.5 mA | 17 | all corners, 40 nF, LIMIT 15 for the run |
| bad_cap_mismatch_fails (core) | fail latched in every sample | 15 of 15 | 40 nF, 5 samples at each corner |
| gate_pole_ratio (model) | ≥ 29 | 46.3 (46.3 to 58.7) | ss_cold, 5 mA, 0.8 uF, 10 mohm |
| vin_strap_drop, vout_strap_drop (pass_stage.toml) | ≤ 5 mV at 5 mA | 0.783 mV, 0.815 mV | drawn layout, layout/straps.py |
| gate_pole_5ma, gate_pole_0p1ma (pass_stage.toml) | ≥ 7.23 MHz, ≥ 261 kHz (20 × the highest crossover) | 21.5 MHz, 2.12 MHz | ff_hot, extracted stage and amplifier |
| filter_time_constant (window_comp.toml) | 0.0905 to 0.160 us (the schematic's ± 10 %) | 0.101 to 0.146 us | ff_hot to ss_cold, the drawn filter alone |

The straps (layout/straps.py on the drawn pass stage, the kit's typical sheet and via resistances):
VIN 0.143 ohm and VOUT 0.139 ohm; at 20 mA into a short the highest current density is 0.88 mA/um
(VIN) and 1.03 mA/um (VOUT) on Metal1 to Metal5 and 4.0 mA/um in the TopMetal1 feeds. The kit's
electromigration limits are only in its PDF manuals, which no tool on this machine reads, so no row
holds the density to them; they are to be checked by hand against the kit's layout rules.

Planted faults, each in a copy: the VOUT monitor restarting the count after FIRE
(tests/faults/trip_restarts.patch, the sequencer bench), the pass device at half its width in both
views (pass_width.patch, the dropout row: 326.0 mV at ss_cold), one unit of the drawn amplifier's folding sinks
strapped to the wrong sink (ea_sink_strap.patch, LVS, signoff/ea.toml), Mp's VOUT strap left out so
that only Metal1 joins its fingers (pass_vout_strap_m1.patch, the drop row, 27.9 mV, by hand;
signoff/pass_stage.toml), and the comparator's input pairs' second row typed BAAA
(window_pair_order.patch, LVS, signoff/window_comp.toml) are caught. The diode Md at half its width
in both views (md_half_width.patch) moves the model's gate pole ratio from 46.3 to 58.7 to 30.6 to
38.4, above the row's 29 on the drawn stage, and is not caught: it is on signoff/pending.

The drawn amplifier (signoff/ea.toml) also passes DRC and LVS (30 devices and 7 ports match), and
the project's own reading of two kit rules (layout/rules.py), stricter than the kit's deck reads
them: every part of an N+ area outside a well lies within 11.8 um of a contacted substrate tie
(LU.b: 20 um), and no space beside a wide line on Metal1 to Metal5 or TopMetal2 is below the kit's
wide-line spacing. The drawn pass stage (149.5 × 52.9 um, 11 devices and 10 ports match, 532 fF of
wiring) and the drawn comparator (241.7 × 353.1 um, 90 devices; 3,080 fF) with the gate filter
(61.8 × 57.2 um) pass DRC and LVS in their own configurations.

What is not met is in signoff/pending, which CI prints: the PSRR stretch row (36.7 dB against 40),
a stretch row that gates nothing, and the fault md_half_width above.

### The loop's model

model/ldo_loop.va is the regulator's loop as plain branch equations, compiled by OpenVAF (`make
model`, into build/model/): the output capacitor with its ESR; the pass device, its diode Md and
the transconductor Mn as EKV laws of their gate drives, so that every gain and pole follows the
instantaneous current; the gate's capacitance as a cubic in its drive, with and without the
test mode's loads; the amplifier as two tanh pairs whose amplitudes and widths are powers of its
bias line's current, with its output capacitance and two lags for its folding nodes; the bias line
as a node of its own, its diode and 8.6 pF of filter (a state, not a function of the pass current);
and the divider with its bypass capacitor and the amplifier's input capacitance. The gate is a pin,
so the gate filter's own cell hangs on it in the test-mode runs. Mp has no triode region and Mn no
clamp, so the model holds above dropout and below the inrush clamp's current. It uses no cross,
timer, transition, idtmod or absdelay, which OpenVAF compiles wrongly.

The model bench (`command = "python3 -m model.fit"`, cells as in the core) runs, at the corner it is
given, the pass stage alone (model/blocks/pass.sp: DC against VE, AC from VE to the gate at 25 drives,
test mode on and off), the amplifier alone (ea_dc.sp, ea_ac.sp: its line's diode, its output
current against each input at eight line currents, its output impedance and gain, a step of its
line's current) and the divider with the amplifier on its tap (div.sp), all on the kit's models
with the drawn leaves extracted as the core's benches run them; model/fit.py fits the parameters (numpy, scipy) and refuses any fit
worse than its bound. It then prints the model's own figures at 5 mA, 0.8 uF and 10 mohm (model/loop.sp)
and, with COMPARE = 1, runs the whole core (model/step.sp) and the model (model/step_model.sp) on a
4.5 to 5 mA step with 100 ns edges at reltol 1e-6. In the clean-clone CI run of 3e4d546 (the model's
phase margin and gate pole with the test mode's loads, at 5 mA, 0.8 uF and 10 mohm):

| corner | undershoot, transistors | model | error | model's phase margin | gate pole / crossover |
|---|---|---|---|---|---|
| tt | 0.3346 mV | 0.3121 mV | 6.7 % | 80.4 degrees | 51.5 |
| ss_cold | 0.2880 mV | 0.2710 mV | 5.9 % | 79.8 degrees | 46.3 |
| ff_hot | 0.4072 mV | 0.4001 mV | 1.8 % | 82.0 degrees | 58.7 |

The gate pole over crossover was 33.4 to 42.6 with the pass stage's schematic (clean-clone CI of
e72f4fe). G's wiring as drawn is 215 fF against the schematic's 200 fF estimate, so the rise is not
the wiring's; its cause in the fit (the gate's capacitance as extracted, or the amplifier's output
pole with the merged netlist) was not traced.
The step is overdamped, so the undershoot is almost all the load regulation between 4.5 and 5 mA,
and 0.8 and 1.2 uF give the same figures. The model's phase margin at 5 mA is 10 to 16 degrees
above the loopgain bench's (64.3 degrees and up in this run); doc/failures.md records what was found
and tried.

`make sweep-model` (doc/model_sweep.py) runs the test mode on the model over 15 capacitors from
40 nF to 2 uF and 7 ESRs from 10 mohm to 1 ohm at tt, ss_cold and ff_hot (doc/model_sweep.csv and
the map below), sets the transistors' counts from doc/capacitor_sweep.csv beside it, and runs the
top bench on the transistors at the model's boundary (doc/model_boundary.csv).

On the model every part in the 0.8 to 1.2 uF, 10 to 300 mohm window counts 0 or 1 exit at all
three corners, and every part from 60 to 100 nF up passes (60 nF with 1 ohm, 100 nF with 10 mohm at
tt and ss_cold). The model counts fewer exits than the
transistors wherever both were run: at tt with 0.15 ohm, 24, 8, 5, 4 and 3 for 40, 60, 80, 100 and
150 nF against the top bench's 31, 12, 11, 8 and 5; at the model's boundary capacitor at ss_cold and
ff_hot with 10 mohm and 1 ohm, where the model passes with 4 or 5, the top bench counts 9 to 11 and
fails, and one capacitor below it 10 to 16 against the model's 6 to 8. The map is a lower bound on
the capacitor the test needs, not its boundary. In that run, made beside the clean-clone CI run of
e72f4fe at the lowest priority on two cores, a point of the model took 0.80 s and a
top-bench run 116 s, about 145 times as long. Two of the model's 315 runs stopped with "timestep too
small" in the 40 nF part's ring (tt with 30 mohm, ss_cold with 100 mohm) and are written down as such
in the table.

![The test mode on the model](doc/model_sweep.png)

### The sequencer's layout

The sequencer is hardened by the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2,
sg13g2_stdcell): `make flow` runs flow/run.sh, which runs the flow with flow/config.mk in build/flow
and prints the three figures; signoff's `flow` bench runs the same script. Yosys reads
rtl/sequencer.sv as written, through its built-in SystemVerilog front end (read_slang). The flow
repairs the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners together, with 0.1 ns of
hold margin, and repairs timing only once the clock tree is built, with the SDC read again for it
(flow/post_cts.tcl). flow/constraint.sdc holds the tester's 10 MHz CLK; HI and LO as the clocks of
their toggle flops, asynchronous to CLK and to each other; TM and VOUT_OK as asynchronous resets
with a 10 ns bound to the reset synchroniser; LIMIT valid from 30 ns after CLK and held 2 ns;
outputs strobed 30 ns before the next edge; and a 5 % derate, early and late. The rest follows the
traps that the stock flow meets on IHP: leaves of at most 8 in the clock tree and buffers every
100 um along its root, tracks on the cells' 0.48 by 0.42 um grid, 30 % of each routing layer held
back in global routing, fill cells without decaps, and two threads.

The block is 157 cells (31 flops, 9 clock buffers, 20 buffers from repair) in 2,734 um² on a
100 by 100 um core (the least that the platform's power ring takes), 29 % used. The slack figures
are flow/slack.tcl's, on the final database with the flow's own extraction (OpenRCX, the platform's
rules) and one corner's Liberty loaded at a time. At both corners the worst is a hold slack, between
two stages of a synchroniser on the same leaf buffer of CLK's tree (sync_hi or sync_lo, 0 to 1); the worst setup slack is 9.5 ns, on the 10 ns bound from
VOUT_OK.

| figure | value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.2902 (worst hold; worst setup 9.507) |
| slack_fast_ns | 0.1229 (worst hold; worst setup 9.797) |

These are from `make flow` and `signoff sim signoff/ldo.toml flow` on the commit that added the
flow (2026-12-25, 8 cores, the flow on 2 threads): 50 s from RTL to the final layout, 52 to 62 s for the
whole script; three runs gave the same figures. The picture is from `make flow-picture` on that run.

![The sequencer's routed layout](doc/sequencer_layout.png)

### Where CI's time goes

22 minutes in all (1,340 s) for the clean-clone run of 3e4d546 on 8 cores, against 38 minutes for
e72f4fe with one drawn leaf: signoff/ldo.toml 976 s (its rows 842 s, its three faults 135 s),
signoff/window_comp.toml 291 s, signoff/pass_stage.toml 52 s and signoff/ea.toml 35 s, the set-up,
the build (netlists, four layouts, three extractions, the model) and 113 tests the rest. Its 568
ngspice and command runs took 8,650 s summed over the cores: the top bench's 51 runs 2,125 s, the
window bench 1,951 s in signoff/window_comp.toml and 1,654 s in signoff/ldo.toml (60 runs each),
load step 663 s, the model bench 620 s, loop gain 488 s, the 240 accuracy runs 414 s and the rest
under 160 s each. The longest single run was 97 s (the top bench with 100 pF at ss_cold), against
signoff's 30-minute time-out and the 7.5 minutes that CI allows one run, so no bench's time-out is
raised. (Times from the run folders' files; the first run of the day, of d1b8a04, took 24.6
minutes, its model bench stopping early.)

Three changes made the time. First, the drawn leaves are simulated with their parallel fingers
merged (layout/merge_fingers.py): Magic's netlists give one MOS instance a finger, 632 for the
three merged leaves; with the amplifier's fingers alone the load-step bench ran 2.4 times slower,
and with the pass stage's too the loop-gain bench about 24 times slower (tt, one core). Second, the sequencer latches a
bad part's fail as soon as its count passes LIMIT, or the VOUT monitor trips after FIRE, and the
deck ends a run 2 us after DONE has been read with VOUT above 0.6 V. Third, the rows that read no
start-up figure raise TM earlier: the 40 nF part's runs at 60 us (the deck's own default for badcap
= 1), the 100 pF row at 25 us and the in-window spread rows at 100 us (their `ttm` condition).
Before these, the three top-bench runs with 100 pF took 866 to 1,132 s each (e72f4fe). Each
condition of the top bench at tt, one run at a time, before (commit 282a766, `signoff sim
signoff/ldo.toml top --corner tt -j 1`) and after the early verdict (a configuration with that
condition's row alone), both on the schematic with the extracted amplifier before the fingers were
merged, on a machine shared with other work (load 9 to 12 on 8 cores, so up to about twice an idle
machine's times):

| condition (rows) | simulated, before | before | simulated, after | after |
|---|---|---|---|---|
| 1 uF, 0.1 ohm (regulation_typical, step_in_circuit) | 450 us | 89 s | 447 us | 103 s |
| 0.8 uF, 10 mohm (regulation, startup, testmode_passes, testmode_count) | 450 us | 194 s | 447 us | 103 s |
| 0.8 uF, 300 mohm (same rows) | 450 us | 113 s | 447 us | 90 s |
| 1.2 uF, 10 mohm (same rows) | 450 us | 96 s | 447 us | 86 s |
| 1.2 uF, 300 mohm (same rows) | 450 us | 112 s | 447 us | 92 s |
| 40 nF (testmode_fails_bad_cap, testmode_count_bad_cap) | 450 us | 271 s | 119 us | 58 s |
| 40 nF, sink 1.5 mA (spread_bad_count; LIMIT 15 after) | 450 us | 503 s | 134 us | 81 s |
| 0.8 uF, 10 mohm, sink 2.5 mA (spread_good_count) | 450 us | 96 s | 342 us | 84 s |
| 0.8 uF, 300 mohm, sink 2.5 mA (spread_good_count) | 450 us | 190 s | 342 us | 76 s |
| 1.2 uF, 10 mohm, sink 2.5 mA (spread_good_count) | 450 us | 94 s | 342 us | 85 s |
| 1.2 uF, 300 mohm, sink 2.5 mA (spread_good_count) | 450 us | 190 s | 342 us | 82 s |
| 100 pF (no_capacitor_never_passes) | 450 us | 1,083 s | 68 us | 172 s |
| all twelve | | 3,031 s | | 1,112 s |

The in-window parts still run their whole 200 us window after the 205 us start-up, so their 24
runs remain the bulk of the top bench.

![VOUT and G in the top bench at tt](doc/top_tt.png)

The plot is from `make top` on the drawn core (commit 2238a4b): left the 1 uF part, which passes
at the end of its window; right the 40 nF part with TM at 60 us, which latches its fail 16 us after
FIRE, when its count passes LIMIT, and ends the run 2 us later. `make setup top` on a fresh clone of
3e4d546 with an empty HOME took 75 s in all on the idle machine, the build and the two runs side by
side included.

## Getting started

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog, xschem, KLayout's Python
module, Magic and Netgen (which `signoff` drives for the drawn leaves), the IHP SG13G2 PDK under
PDK_ROOT (default /opt/pdk) and `signoff`, the project's sign-off tool, which must be installed.
Two commands do everything on a fresh machine:

    make setup top      # the whole circuit at tt, two runs side by side: start-up, regulation, a pass and a fail, doc/top_tt.png
    make setup check    # the tests and the whole sign-off, as CI runs them (.ci/run)

`make check` runs the tests (pytest), then `signoff run` on every configuration in signoff/
(signoff/ldo.toml, the regulator; signoff/ea.toml, signoff/pass_stage.toml and
signoff/window_comp.toml, the drawn leaves on their own), and prints
signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

One bench at one corner, while designing:

    signoff sim signoff/ldo.toml loopgain --corner tt --at iload=0.1m,5m

Longer studies are make targets whose results are committed: `make sweep-cap` runs the top bench
over capacitors from 40 nF to 1.2 uF at tt (doc/capacitor_sweep.csv and .png); `make sweep-model`
runs the test mode on the loop's model over the capacitor and its ESR at three corners, with the top
bench at the model's boundary (doc/model_sweep.csv and .png, doc/model_boundary.csv). After `make
check`, `make plots` draws the datasheet's curves from the sign-off run's folders and `make
characteristics RUN_NAME="..."` writes its table (doc/characteristics.md). `make gds` draws the
four drawn leaves into build/gds/ and the pass stage's straps into build/cells/pass_straps.spice;
`make pictures` draws doc/ea_layout.png, doc/pass_stage_layout.png and doc/window_comp_layout.png
(layout/picture.py); `make merged` extracts the amplifier, the pass stage and the comparator (`signoff extract`) and
merges their fingers into build/merged/. `make flow` takes the sequencer through the stock OpenROAD flow and
prints its figures, and `make flow-picture` then draws doc/sequencer_layout.png.

## Files

| path | contents |
|---|---|
| cells/ | the leaves as xschem schematics and symbols, cells/ldo_core.spice |
| layout/ | the drawn leaves' layout scripts and their pictures, their shared primitives, the pass stage's strap reader, the finger merge, the own measurement of two kit rules |
| rtl/ | the sequencer |
| model/ | the loop's Verilog-A model, its block-run decks, its fit and comparison bench (fit.py), its step and sweep decks |
| flow/ | the sequencer's OpenROAD flow: configuration, SDC, hooks, run script, slack script, picture |
| benches/ | one ngspice deck per row group, the sequencer's Icarus benches |
| measure/ | phase margin, plateau, dropout, undershoot and ring count from the benches' data |
| tests/ | pytest cases on typed-in waveforms and small layouts, planted faults |
| signoff/ | the locked limits, the four configurations and the pending list |
| doc/ | datasheet, its characteristics table and curves, review tables, crossings, design failures, sweeps, plots and their scripts |
