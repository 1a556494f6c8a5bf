# Design failures

Each entry is a failure met while building the regulator, with its cause and the fix that landed.

## Sequencer in d_cosim fired early and counted nothing

The whole-circuit bench's first run fired the step after 343 clocks instead of 400 and latched a
count of zero with exits present.

- Cause: the adc_bridge had a band between `in_low` and `in_high`, so a slow analog edge passed
  through the unknown state. In Verilog a change from 0 to x and another from x to 1 are both
  positive edges, so the clock and the exit toggles saw two edges for one.
- Fix: `in_low = in_high = 0.6 V`, which leaves no unknown band.

## d_cosim took the vector bits in the opposite order

The first cosimulation drove the clock into LIMIT[3] and nothing happened.

- Cause: d_cosim fills a vector port from its highest bit down, in the order the nodes are listed.
- Fix: the bench lists bit 7 first; the wrapper benches/sequencer_cosim.sv names each bit.

## Amplifier output level servo starved at light load

The first amplifier set its output level with a follower and a hold capacitor. At 0.1 mA the
follower's current fell with the adaptive line, the level drifted, and the accuracy bench found
three operating points at light load (VOUT 1.1999, 1.2008 and 1.2027 V, depending on the route to
the operating point).

- Cause: the level servo took its bias from the same adaptive line that it was meant to steady,
  so at the floor it had no gain of its own.
- Fix: the gain-setting pair now compares VE with VRF, the gate of a diode replica of one Mn finger
  run from a fixed 0.14 uA (cells/pass_stage.cir, XMrep and XCrep), which is Mn's gate level at a
  0.7 mA load. The accuracy bench gives one operating point at every sample.

## Gain too high away from the replica point

With the replica in place the loop gain at 0.1 and 5 mA was far above the one at 0.7 mA.

- Cause: away from balance VE sits up to 66 mV from VRF, and the gain-setting pair's conductance
  falls as it leaves balance, so the gain rose where the pair was steered hard.
- Fix: the pair's tail was widened from 4 um to 9 um (1/17 of the input tail), so the gain is 17 at
  balance and near 40 at the ends of the range.

## Out-of-window part above 25 degrees at 2.1 mA

With the 40 nF part the loopgain bench gave 24.0 degrees at tt and 27.8 at ss_cold, 2.1 mA.

- Cause: the amplifier pole sat too far above the crossover at 2.1 mA, where the adaptive line
  makes the amplifier fast, so the bad part kept more margin there than at 0.1 mA.
- Fix: 0.22 pF on VE (XCve). The bad part now gives 6 to 12.5 degrees at 0.1 and 2.1 mA at all
  three corners, and the in-window parts keep 64.7 to 108.5 degrees.

## Window bench stopped with "timestep too small"

The comparator's output edge at the trip point stopped the transient.

- Cause: the comparator's internal nodes switch in well under a nanosecond while the bench left
  ngspice free to take long steps on the slow ramp.
- Fix: a 5 ns step limit and 2 pF of tester capacitance on TM.

## ngspice read a comparison as a redirect

The top bench's count and verdict lines were written to files named after the comparison.

- Cause: in a .control block `>` and `<` inside `let` and `if` redirect output.
- Fix: the benches use `gt`, `lt`, `and` and `or`.

## Operating point lost at some mismatch samples

Two of 80 accuracy runs at tt and -20 C failed to find an operating point; the transient that
ngspice falls back on stopped with "timestep too small" in the load's diode.

- Cause: the load's diode (it keeps VOUT from being pulled below ground while the core is off) had
  no series resistance, so its current jumped by decades between steps of the supply ramp.
- Fix: 100 ohm in series with that diode, and a 0.2 us step for the supply ramp. All 240 accuracy
  runs at three corners now converge.

## Start-up with 1.2 uF not finished when TM rose

The top bench raised TM 95 us after EN. With 1.2 uF VOUT was still at 1.1 V, and the rows read
1.02 V after the test.

- Cause: the inrush clamp charges 1.2 uF in about 100 us at tt, so the test began during start-up.
- Fix: the bench raises TM 200 us after EN, the specification's start-up limit, which is the
  earliest time a tester may rely on.

## Top bench with the 40 nF part stopped at ff_hot

In the whole run the top bench's ff_hot run of the out-of-window part stopped with "timestep too
small" 27 us into the count.

- Cause: not pinned down. The same deck passed with a 10 ns step limit, with reltol = 1e-4, or with
  the load's diode that the other benches have, so it is taken as a numerical stall in the large
  oscillation. The bench's load also let VOUT sit at -0.34 V before EN, which no real load does.
- Fix: the top bench now has the load's diode with 100 ohm in series, as the other benches do. The
  ff_hot run then completes and counts 28 exits.

## Amplifier stayed biased with EN low

The first run of the thin-oxide stress bench stopped when EN rose the second time, and showed 78 uA
from VIN at ff_hot while EN was low.

- Cause: the start-up kick (XMkk in cells/bias.cir) is armed by pulling its gate to ground while
  EN is low, so it was fully on and fed the amplifier's bias line, which then mirrored it into the
  tails. No bench had held EN low before.
- Fix: a switch XMke in series with the kick, off while EN is low. The bench now completes at all
  three corners and shows 0.16 to 0.32 uA from VIN with EN low.

## Start-up lost at ss_cold once the kick was switched off with EN low

After the fix above, the clean-clone CI run showed VOUT at -0.03 V in every ss_cold top run, and the
loopgain bench found no loop at ss_cold with the 40 nF part at 0.1 mA.

- Cause: the kick lasted about 7 us. The cascode bias lines of the amplifier (1.2 pF each, charged
  by a sixteenth of a unit) were still low when it ended, so the amplifier never pulled VE up, and
  the 10 nA floor alone could not finish the job. While EN was low the old kick had kept the lines
  charged, which hid this.
- Fix: XMkc 30 um long instead of 10 um, so the kick lasts about 25 us. The top bench then starts
  at ss_cold in 83 us with 0.8 uF and 119 us with 1.2 uF.

## Loop gain of the out-of-window part read at a point of its limit cycle

At 0.1 mA the 40 nF part is stable for small signals (phase margin near 6 degrees) but its start-up
ends in a large limit cycle. Gmin and source stepping failed in the loopgain bench, so ngspice took
the operating point from its transient fallback, which ends wherever the cycle happens to be. Two
fallback lengths gave two different points at ss_cold, and after the kick change the point had no
loop gain at all.

- Cause: the bench's operating point depended on the capacitor through the transient fallback,
  although the DC solution does not.
- Fix: `.option rshunt=1e12` in the loopgain bench. Gmin stepping now converges for the 40 nF part
  at 0.1 mA at all three corners, so the operating point is the DC solution. At 2.1 mA, where that
  part settles, the fallback's point at ss_cold equals the in-window capacitor's to 1 nV.

## Bias current with EN low and TM high

With EN low the stress bench still showed 28 uA from VIN at ss_cold once TM was high, and the
amplifier's bias line held its charge for the whole 100 us that EN was low.

- Cause: the TM level shifter's pull-down (XMlsn) fought XMlsoff, which holds tmb high while EN is
  low. Separately, nothing discharged the bias line's 7.5 pF while EN was low.
- Fix: XMlse in series with XMlsn, on only with EN high, and XMaoff, which grounds the bias line
  with EN low. The stress bench now shows 1.0 nA (tt), 1.1 nA (ss_cold) and 67 nA (ff_hot) from VIN
  with EN low, and the ss_cold run, which had stopped with "timestep too small" as EN rose with TM
  high, completes.

## A step sink that did not step

The spread runs of the top bench (a 2.5 mA and a 1.5 mA step) showed G at ss_cold not moving at
all when FIRE rose. The step sink alone, fed its 10 uA from a 1.2 V VOUT (benches/step_sink.sp),
then drew 0.03 mA at tt, 0.0001 mA at ss_cold and 0.63 mA at ff_hot instead of 2 mA.

- Cause: the old sink connected its gate to the 10 uA diode through an HV NMOS switch whose gate
  was driven from VOUT. The diode sits at 0.8 to 0.9 V and the switch's threshold, with body
  effect, is about as large, so 1.2 V on its gate could not pass that level. No row measured the
  step, so the test mode had been judged on counts made almost without one. The out-of-window
  part's counts came from its own limit cycle, and the in-window parts counted 0 because nothing
  disturbed them.
- Fix: the sink's gate stays on the diode, and a wide LV NMOS switch sits in the sink's source,
  matched by one in the diode's source. The block bench gives 1.87 to 2.13 mA with edges of 60 to
  80 ns over the three corners. New rows hold the sink's current and edges (step_sink bench) and
  the step as the whole circuit sees it (top.step_ma, the rise of VIN's current while FIRE is high).

## Long thin-oxide devices in the new sink

The first version of the new sink slowed its switch's fall with a thin-oxide NMOS 50 um long, then
with two of 10 um in series, and held the sink's floating source with a thin-oxide keeper 10 um
long. With the 50 um device ngspice found no operating point for the whole circuit (every node NaN),
although the sink alone solved. With the 10 um devices, top runs at tt (0.8 uF, 300 mohm) and at
ss_cold (1.2 uF, 300 mohm) stopped with "timestep too small" at a clock edge while nothing else
moved. Small changes elsewhere in the deck (a shorter stop time, one bridge fewer) made the same
runs complete, so the cause was not isolated.

- Cause: not proven. Thin-oxide devices this long and this narrow are the suspect, as the 50 um one
  alone gave NaN.
- Fix: the slow driver and the keeper are thick-oxide devices (0.5/6 um and 0.5/20 um). The top
  bench also carries `.option rshunt=1e12`, which gave an ss_cold run its operating point with EN
  low. With these the top bench completed all 33 runs at the three corners.

## Operating points lost in the DC benches

A clean-clone CI run of the circuit above then lost 14 of 30 offset samples, 21 of 240 accuracy
runs and 4 of 12 load-step runs to "Transient op failed" or "timestep too small" in the first
point of the DC sweep. A failing deck solved with the old sink, without the VOUT monitor, with the
sink removed, or with any one small change to the sink, and gave the same offset to 10 uV each
time, so the conditioning is marginal rather than one node's fault. Neither `rshunt=1e12` alone, a
.nodeset of VOUT and FB, nor an operating-point iteration before the pseudo-transient cured every
sample, while `reltol=1e-4` did.

- A second sink, whose gate is the diode's node held near ground by a pull-down while FIRE is low
  (so that no node floats), was tried with `reltol=1e-4 rshunt=1e12` for every simulation. The DC
  benches then solved in full, but in the next CI run 6 of 12 top runs at tt stopped at a clock
  edge and the 40 nF part's count error reached 2. That sink and the global options were dropped.
- Fix: the offset, accuracy and load-step decks carry `.option reltol=1e-4 rshunt=1e12`; the other
  benches keep the defaults with which they solved. The cause in the circuit is not found, and the
  next change to the core should be run through every bench.

## LIMIT set before the step worked

LIMIT = 3 had been chosen from counts of 0 for the in-window parts, which were made without a step.
With the sink fixed, an in-window part (0.8 uF, 10 mohm) counts 2 at tt and ss_cold when the window's
edges sit at 7 mV and the sink draws 2.5 mA, so LIMIT = 3 left one count of margin, not the two
that the spread row asks for.

- Cause: the counts that set LIMIT were made with a sink that did not step.
- Fix: LIMIT = 5, from the spread runs: the in-window parts count at most 2 and the 40 nF part at
  least 25. The spread rows' bounds are LIMIT − 2 and LIMIT + 2 and moved with LIMIT from 1 and 5 to
  3 and 7. The gap they demand, 4 counts, is unchanged.

## The first run without an output capacitor passed

The first top run with 100 pF in place of the capacitor latched PASS with a count of 0.

- Cause: in the bench's model of the lost logic supply, the flops came back with the corrupt
  verdict although the monitor's reset was asserted. Verilog applies an asynchronous reset only on
  its edge, and the reset had fallen while the supply was still lost. A real flop comes up reset.
- Fix: the model in benches/sequencer_cosim.sv applies a reset that is asserted when the supply
  returns. The run then restarts the sequence at each collapse and never raises DONE.

## Operating points lost at 5 mA and cold

Runs at the crossings (doc/crossings.md) stopped with "Transient op failed, timestep too small":
the loopgain bench at sf, −20 C, 1.6 V and 5 mA and at ss, −20 C with bcs passives at 2.5 and
5 mA, the PSRR bench at ss_cold and ss_bcs, the dropout bench at ss_cold_hv. The DC benches
solved at the same corners, but they find their point at 1 mA and sweep the load from there.

- Cause: at 5 mA and cold ngspice's gmin and source stepping fail, at any load type (a current
  sink, a resistor, a sink that fades below 0.3 V). With the pass stage's adaptive copy XMcp
  removed, gmin stepping converged at once, so the stepping path folds through the adaptive bias
  loop. After the failed stepping every node is NaN, and the transient fallback stopped. With
  stepping skipped, the transient started from VOUT at 1.2 V ends where a DC sweep of the load
  from 0.05 mA ends (VOUT 1.19469 V, G 0.69729 V at sf, −20 C, 5 mA).
- Tried and dropped: the fallback's supply ramp (ngspice calls it not established; the runs ended
  with the sources short of their values, a 0.7 kHz crossover at 5 mA); rshunt 1e10 (moved the
  0.1 mA phase margin by up to 6 degrees and still failed at ss_cold); reltol 1e-4 alone; the
  nodeset with stepping left on in the loopgain bench alone (the 40 nF part at ss_cold and 2.1 mA
  then failed, a point of a locked row); stepping skipped in the loopgain and dropout benches
  (tt at 5 mA failed in one, 9 of 13 corners in the other).
- Fix: `.nodeset v(vout)=1.2` in the loopgain, PSRR and dropout decks. The loopgain deck keeps its
  stepping and rshunt and gets a 1 uF branch that AC analysis does not see (its resistor is
  1 Tohm in AC), so the fallback's start-up with the 40 nF part settles instead of ending on its
  limit cycle. The PSRR deck skips the stepping (`optran 0 0 0`) with reltol 1e-4; the dropout
  deck keeps it with rshunt. Each then converged at all 13 corners (182 loopgain runs, 13 PSRR,
  13 dropout). Phase margins moved by at most 0.9 degrees against the earlier deck where both
  converged. A bound on the adaptive copy's current would let the stepping converge, but it
  changes the loop's bias and was not made.

## Start-up bench stopped at three crossings

The new start-up bench (240 ohm load) stopped with "timestep too small" at node vin just after EN
rose in five of 52 crossing runs: ss_cold_hv (0.8 uF, 300 mohm), ff_cold_hv (0.8 uF, both ESRs)
and ff_wcs (0.8 and 1.2 uF, 10 mohm).

- Cause: numerical. The ff_cold_hv run with 10 mohm completed with the EN edge slowed to 1 us,
  with 0.2 ohm in place of 0.1 ohm at VIN, or with reltol 1e-4.
- Fix: reltol 1e-4, as the other decks that start the core have, which left one run (ff_cold_hv,
  1.2 uF) stopping at node vin; then the supply's decoupling, 100 nF at the VIN pin, as a tester's
  supply has. All 26 runs at 13 corners then completed.

## The drawn amplifier's first DRC and wiring

The first layouts of the error amplifier (layout/ea.py) failed the kit's DRC and put too much
wiring on VE.

- Contacts overlapped at the guard rings' corners (CntB, M1.c1): the strips and the ring columns
  both filled the corners. The columns now fill only between strips.
- The n-well enclosed its taps by 0.6 um against the thick-oxide rule's 0.62 um (NW.e1): now
  0.7 um.
- Ring taps sat too close to the Metal2 and Metal3 tracks (M2.b, M3.b, V2.b), and the VIN track
  stopped short of its ring column (M2.c1). Rings are now joined where a track crosses a ring
  column, and the track reaches the column.
- VE and the mirror's gate d rose beside the inputs, which put 130 fF of wiring on VE, 19 fF of it
  to the reference input. Routed on the right, VE carries 33 fF and d 29 fF, with no coupling to
  the reference input (extraction by `signoff extract`).

## Top bench stopped in the ring of small capacitors

Top runs of small capacitors stopped with "timestep too small, trouble with dload" some 25 us into
the count, with VOUT at 1.196 V and nothing else moving: the 40 nF part at tt and at sf, −20 C,
1.6 V (schematic), and 80 nF at tt in the capacitor sweep (extracted amplifier).

- Cause: numerical, at the load's diode, which kept the tester's 0.1 mA current source from pulling
  VOUT below ground while the core is off. With 100 ohm in series (as in the DC benches) the tt
  run stopped with or without a 10 pF junction capacitance, and with trtol 1; without the series
  resistance the 80 nF run stopped instead.
- Fix: the tester's 0.1 mA is a resistor at the regulated level (12 kohm) in the top and stress
  benches, which never pulls VOUT below ground, so no diode is needed. The three runs then
  finished (40 nF at tt: fail, 31 exits; 80 nF: fail, 11; 100 nF: fail, 8; the 1 uF part: pass, 0).
  reltol 1e-4 or a 10 ns step limit also let the 40 nF run finish, but slow every top run.

## Sink's source switch over-stressed with EN low

The stress bench, rerun with the present sink, showed 1.699 V at ff_hot across XMsdsw, the thin-
oxide switch in the source of the sink's diode, while EN was low.

- Cause: with TM or EN low the bias block's test-mode mirror is off and nothing held the ISK line.
  Its leakage at 110 C pulled ISK, and behind the diode the switch's drain, up towards VIN, while
  the switch's gate (VOUT) was at ground.
- Fix: XMiskoff in the bias block holds ISK at VSS whenever tmb is high, which is whenever TM or EN
  is low. The bench then gives 1.258 V at ff_hot, and a row (thin_oxide_stress) now holds 1.65 V
  at every corner.

## Window edges followed the resistor corner

Each edge was R × (IOFF + IH) with the current mirrored from IBIAS, so it moved with rppd's sheet
resistance: 9.08 to 11.40 mV nominal at the crossings, and 0.23 mV of margin on the lower edge's
row at ff_hot.

- Cause: a current from a fixed bias through a resistor of the process's spread.
- Fix: a small amplifier holds SET at VREF across 23 rppd units matched to the offset resistors,
  and the sinks copy that current, so the edge is VREF × 7 × 2 / (23 × 9 × 4) = 10.1 mV whatever
  the sheet resistance. Window bench: 9.83 to 10.02 mV at all 13 corners; rows met with 1.37 mV of
  margin at ff_hot (20 samples, schematic).

## Comparator slower than its budget

At 2 mV of overdrive the comparator took 85 ns (113 ns from rest) at tt, against the plan's 50 ns,
in a deck outside the project.

- Cause: the third stage's 8 um² gate on Y2H, slewed by a few uA, and the second-stage pair's gate
  load on the first stage's output.
- Fix: third stage 1/0.5 um, second-stage pair 0.5 um long: 42 ns at tt, ss_cold and ff_hot (the
  same deck). No committed bench measures the delay; the top bench's count_error holds its effect.

## Edge current held off by its own idle clamp

The first IDLE pull-up of the edge-current loop (0.5/20 um) sourced 0.50 uA at ff, −20 C, 1.8 V,
as much as its one-unit pull-down, so IDLE stayed high and the sinks off.

- Fix: a 0.5/40 um pull-up and a two-unit (1 uA) pull-down.

## Window bench stopped at ss_cold

After the faster third stage the window bench stopped with "timestep too small" at the ring's first
exit at ss_cold.

- Fix: `.option rshunt=1e12` in the bench, as the top bench has.

## Accuracy bench without an operating point at one sample

In the clean-clone sign-off run of a30845f, sample 14 of the accuracy bench at ss, −20 C and 1.6 V
(schematic with the extracted amplifier) stopped: gmin stepping, source stepping and the transient
operating point all failed, with "trouble with dload" in the DC sweep.

- Cause: every solve started from VOUT at zero, where the 0.1 mA load holds VOUT against its diode
  and the pass device and the adaptive copy start far from their regulating point.
- Fix: `.nodeset v(vout)=1.2` in benches/accuracy.sp. The same deck, rerun by hand, then gave
  1.2058, 1.2003 and 1.1956 V at 0.1, 1 and 5 mA.

## Ring count stopped at a repeated time point

The same run's top bench at ss_cold with the out-of-window capacitor and the sink 0.5 mA low
finished, but measure.ringcount refused top.dat: ngspice had written the point at 322.002 us twice.

- Fix: measure/wrdata.py reads a repeated point once, keeping the later row; a scale that turns back
  still fails (tests/test_measure.py). The refused file then counted 31 exits, as the sequencer did.

## Top bench stopped at clock edges and output ramps, and Icarus ran ahead of ngspice

In the clean-clone run of a30845f, the top bench at tt with 1.2 uF and 300 mohm stopped with
"timestep too small" at 286.702 us, the end of a rise of the tester's clock; the run with 100 pF
finished but printed "time reversal in Icarus Shim VPI" three to six times.

- First attempt: d_cosim's delay from its 1 ns default to 25 ns, longer than the 20 ns longest step,
  so that d_cosim never cuts a step back to an output that Icarus made inside it (the cut had ended
  short of the time Icarus had reached: the time reversals); and the logic's output ramps from 0.3
  to 2 ns. By hand, tt with 100 pF then printed no reversal. The clean-clone run of 5dafc32 still
  stopped twice, in the spread runs with 300 mohm and the sink 0.5 mA high (tt at 266.502 us, ss_cold
  at 246.502 us), each at the end of a clock rise again.
- Cause: the clock came from an ngspice pulse through an analog-to-digital bridge, with two
  breakpoints and two events in every 100 ns; a time point that landed a fraction of a picosecond
  short of an edge's end was followed by steps of 1e-17 s until ngspice gave up.
- Fix: CLK is a pin of the logic alone, so the bench's Verilog wrapper (benches/sequencer_cosim.sv)
  makes the tester's 10 MHz clock; d_cosim keeps its 25 ns delay and the outputs their 2 ns ramps.
  With the clock in Verilog and 0.3 ns ramps, the 40 nF run at tt stopped at 251.325 us, as a COUNT
  bit ramped 25 ns after a clock edge; with 2 ns ramps, a 10 ns longest step or reltol 1e-4 it
  finished, counting 31. By hand (`signoff sim`, extracted amplifier), with the clock in Verilog and
  the 25 ns delay: tt with 1.2 uF and 300 mohm with the sink 0.5 mA high and without, and ss_cold
  with 0.8 uF, 300 mohm and the sink 0.5 mA high, finished with a pass and counts of 0, 0 and 1.

## Capacitor sweep: two runs stopped in the ring

With the clock in Verilog, the clean-clone run of 8d7f0ca finished every top-bench run, but
`make sweep-cap` on the same commit stopped twice with "timestep too small" (tt, 0.15 ohm: 60 nF at
263.9 us and 200 nF at 445.6 us), the other eleven capacitors finishing.

- Fix: reltol 1e-4 in benches/top.sp, as the start-up and accuracy benches have. By hand, both runs
  then finished, 60 nF counting 12 and 200 nF 4, in 122 and 94 s; a 10 ns longest step, with or
  without reltol 1e-4, gave the same counts in 164 to 198 s.

## The loop's model: its first fits

The model bench (model/fit.py, `signoff sim signoff/ldo.toml model`, at tt with 0.8 uF unless named)
on its way to its present form:

- The divider's two capacitors fitted by least squares from 1 pF each went to 1e-24 F, a false
  minimum, with 18 % error in the ratio. Cause: the strings' own distributed capacitance above
  30 MHz and a badly scaled search. Fix: the divider's response is linear in the two capacitances
  once multiplied out; solved as linear least squares, each frequency divided by |s|, up to 30 MHz:
  0.75 and 1.59 pF, 2.1 % worst error.
- The amplifier's tanh pairs, fitted to every line current at once with the error divided by the
  amplitude, ran to the bounds (width 0.5 V, amplitude 35): dividing by the amplitude rewarded a
  large one. Fixed by fitting each line current on its own and the amplitudes and widths as powers
  of the current.
- The model's undershoot for the 4.5 to 5 mA step was 0.258 mV against the transistors' 0.335 mV
  (23 %). The step is overdamped, so the figure is almost all the load regulation between 4.5 and
  5 mA, that is the amplifier's gain at its operating point. The input pair's tanh, fitted over
  +-60 mV in 2 mV steps, had its slope at the operating point (3 mV off balance) 7 to 21 % too steep.
  Fix: the FB sweep in 0.25 mV steps over +-40 mV, the amplitude taken at +-40 mV and the width fitted
  within 8 mV of balance: 0.312 against 0.335 mV (6.7 %).
- At ss_cold the transistors' run printed 8.0 mV: with reltol 1e-6 the operating point failed
  (gmin and source stepping), ngspice fell back to a transient from 0 V, and VOUT was still rising
  at the step. Fix: `optran` in model/step.sp as in the load-step bench, and the bench refuses a
  waveform whose VOUT before the step is outside 1.1 to 1.3 V or moves by more than 20 uV: 0.288
  against the model's 0.271 mV (5.9 %).
- With one pole in the amplifier, the model's loop at tt had 12 and 27 degrees of phase margin with
  40 nF at 0.1 and 2.1 mA where the loopgain bench has 3.4 and 7.8, and the test's ring died early:
  40 nF counted 8 against the transistors' 31. The amplifier's own gain from FB to VE (block run)
  has 24 degrees more lag than one pole at its corner and 68 degrees at three times it: the folding
  nodes and the mirror. Fix: two equal lags on the input pair's current, their pole a power of the
  line current, fitted from that gain: -5.4 and 9.5 degrees with 40 nF, which counts 18.

Still open, written down here and in doc/review.md: at 5 mA with 0.8 uF and 10 mohm the model's
phase margin is 80 to 83 degrees at the three corners where the loopgain bench prints 64.5 to 70.7.
A block run of the amplifier with an AC current on its bias line (FB held) shows the fold
unbalanced by a change of the line current for a while, VE rising with the line's rate of change
(phase near +80 degrees up to 300 kHz, about 1.3 times the current change at 1 MHz with 1 uA of
line): the tails follow the line through the mirror node pb, the folding sinks at once. Modelled as
a lagged high-pass of the line current into VE, fitted from that run, it made the model's loop
unstable at 5 mA (phase margin -75 degrees), while the transistors' loop shows only about 15
degrees of extra lag at crossover, so the block run does not give that path as the core sees it.
The attempt was taken out; the model has no such path, and its figures at 5 mA are optimistic.

Two runs by hand then located most of the gap (tt, 5 mA, 0.8 uF, 10 mohm, schematic with the
extracted amplifier): the loopgain bench's deck with Mcp's copy sent to a held node and its DC
current fed to the line by an ideal source (the line then follows no AC of the gate) gave 70.7
degrees at 346 kHz against 67.4 at 389 kHz, so that path costs only 3.3 degrees; and the
amplifier alone at the core's 5 mA operating point (FB 3.1 mV below VREF, VE 88 mV above VRF,
1.44 uA of line) has a gain of 39 with 10 degrees of lag at 316 kHz and 29 at 1 MHz, as in the core,
where the model's amplifier, fitted at balance, lags 4 degrees at 400 kHz. What is left is the
folding nodes' lag away from balance and the line's own effect at low frequency, which the model
has (the gain falls as the line follows the load) without the fold's rise that offsets it above the
line's corner in the transistors. The model's counts in the test (doc/model_sweep.csv) are
accordingly low: 24 against 31 with 40 nF, 4 against 8 with 100 nF at tt (`make sweep-model`).

## Drawn window comparator: contact bars at its tie columns

The first DRC of layout/window_comp.py failed with 304 CntB.a, 708 CntB.b and 16 Cnt.b markers, all
at the tie columns of the VIN PMOS and the input pairs.

- Cause: each column was drawn from the bottom of its row's tie strip, so its array of contacts lay
  over the strip's own; the deck read the overlapping contacts as contact bars, and where the two
  arrays were offset, as contacts 0.18 um apart.
- Fix: the columns start at the strip's top edge, where their Activ and Metal1 join the strip's; the
  next run had no marker.

## Gate filter: its time constant below the plan's figure

The plan set the filter's time constant at about 0.2 us (0.15 to 0.3), from R1's 99.3 kohm with C1
and 0.8 pF of comparator input. The drawn filter alone (gate_filter bench in
signoff/window_comp.toml, a 10 mV step of G) gives 0.101 us at ff_hot to 0.146 us at ss_cold, and
a run with the comparator on GF (a scratch deck, not committed; 2 mV step, extracted) gave 0.082,
0.106 and 0.213 us at ff_hot, tt and ss_cold.

- Cause: GF drives the gates of MBH and MAL, whose sources follow the tail that G's own pair moves,
  so the pair's input capacitance is bootstrapped rather than the 0.8 pF the plan assumed, and a
  step of G reaches GF through it at once; C1 alone sets the time constant.
- Not changed: the test mode's rows hold with the filter as it is (the window bench's ring exits,
  3 at every corner; the top bench's counts and verdicts), so C1 was not enlarged. The row
  filter_time_constant holds the drawn filter within 10 % of its schematic, not at the plan's
  figure.

## The out-of-window part under mismatch latched no verdict

With mismatch at tt, the out-of-window part's ring grew into a limit cycle after FIRE in some
samples (VOUT 0.93 to 1.44 V), and more often at ss_cold. The VOUT monitor held the sequencer in
reset at each trough below 0.96 V, the sequence restarted, and no DONE came: the tester's "no DONE
is a fail" caught the part, with no verdict or count latched.

- Cause: the monitor reset the whole sequencer at any time, so its trip erased what the count had
  found.
- Fix: the monitor restarts the sequence only until FIRE has risen. After it, a trip clears PASS at
  once and latches DONE with PASS low, which only TM low clears, and the count stops as soon as it
  passes LIMIT (rtl/sequencer.sv). Flops that lose their supply below 0.5 V may come back in any
  state; the monitor, low while VOUT comes back through 0.5 to 0.96 V, then either restarts the
  sequence or latches the fail, and clears PASS in both cases (benches/sequencer_tb.sv writes in the
  worst states). Rerun with 5 samples at each corner (row bad_cap_mismatch_fails, `signoff sim`,
  schematic with the extracted amplifier), every sample latched the fail: three of the five at tt
  and at ss_cold by the monitor's trip 5.2 to 6.3 us after FIRE (VOUT down to 0.91 to 0.95 V), with
  a count of 0, the others by the count passing LIMIT. `make seeds` (doc/seed_run.md): 45 of 45
  samples over three more draws.

## The faults' builds deleted each other's PCell modules

In the first clean-clone CI run with the pass stage drawn, the fault pass_width was not judged: its
build stopped in layout/pass_stage.py with "No such file or directory" for the kit's
bondpad_code.py, a file that is there.

- Cause: the kit's PCell library preprocesses each of its modules into the temporary folder under a
  fixed name (bondpad_code_pre.py and so on), loads it and deletes it. signoff builds the faults side
  by side, so two layout scripts loaded the library at once and one deleted the copy that the other
  was loading.
- Fix: layout/primitives.py, which every layout script imports before the library, gives each
  script a temporary folder of its own. Three pass-stage scripts run at once then all finished, and
  the amplifier's GDS is unchanged (KLayout's LayoutDiff).

## The model bench lost the core's straps

The same run's model bench stopped at its whole-core step: "Could not find include file
build/cells/pass_straps.spice".

- Cause: model/fit.py runs its decks in the run folder with a copy of cells/ldo_core.spice, whose
  include of the straps' generated subcircuit is relative to the project's root.
- Fix: fit.py copies the straps' file into the run folder's build/cells as well, and stops with a
  message if the build has not made it.
