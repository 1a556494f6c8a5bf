# rosehip-ldo datasheet

rosehip-ldo is a 1.2 V low-dropout regulator for a processor's always-on core domain on IHP SG13G2.
It delivers 0.1 to 5 mA from a 1.6 to 1.8 V supply with no trim, and it carries a stability test
mode that lets a production tester find a wrong or missing output capacitor without a Bode
measurement.

Every figure below is from ngspice with the kit's models, unless it says that it comes from the
loop's Verilog-A model (model/ldo_loop.va, fitted at each corner from block runs of the
transistors). Each names its bench, corner and netlist. Four leaves are drawn: the error amplifier,
the pass stage (with its straps' measured resistance), the window comparator and the gate filter;
the README's results and doc/characteristics.md come from a run with all four extracted
(capacitance only) and the other leaves' schematics. Figures marked "schematic with the extracted
amplifier" are from runs made before the other three were drawn.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN, VSS | supply | 1.6 to 1.8 V | input supply and ground |
| VOUT | output | 1.2 V | regulated output, 0.1 to 5 mA |
| VREF | input | 0.6 V | reference, into a MOS gate only |
| IBIAS | input | about 0.7 V | 1 uA sourced into the pin |
| EN | input | VIN | high (at least 1.1 V) turns the regulator on; raise it after VIN has settled |
| TM | input | 1.2 V | test mode; low holds the sequencer in reset and the comparator, filter and sink off |
| CLK | input | 1.2 V | 10 MHz tester clock, needed in test mode only |
| LIMIT[3:0] | input | 1.2 V | highest exit count that still passes |
| DONE, PASS, COUNT[4:0] | output | 1.2 V | verdict and count, valid while DONE is high |

The logic runs from VOUT, so the test mode works only with the regulator on.

With EN low the regulator draws 2.3 nA from VIN at tt (1.8 nA at ss_cold, 69 nA at ff_hot),
besides the 1 uA that IBIAS sinks (lv_stress bench, schematic, 1 uF). With EN high, no load and TM
low it draws 9.7 uA at tt (iq bench).

## Operating conditions

| condition | range |
|---|---|
| VIN | 1.6 to 1.8 V |
| junction temperature | −20 to 110 C |
| load current | 0.1 to 5 mA |
| output capacitor | 0.8 to 1.2 uF ceramic (1 uF ±20 %), ESR 10 to 300 mohm |
| VREF | 0.6 V, fed through 10 kohm in every bench |
| IBIAS | 1 uA into the pin |
| CLK (test mode only) | 10 MHz, 1.2 V swing |

The sign-off corners are tt (tt, 1.7 V, 27 C), ss_cold (ss, 1.6 V, −20 C, slow passives) and ff_hot
(ff, 1.8 V, 110 C, fast passives); some rows also run at 110 C with 1.6 V and at −20 C with 1.8 V,
and doc/crossings.md has ten more crossings on the schematic.

## Output capacitor

VOUT needs an off-chip ceramic capacitor of 0.8 to 1.2 uF (1 uF ±20 %) with an ESR of 10 to
300 mohm. Stability does not rest on the ESR zero. Over this window the loopgain bench gives a phase
margin of 64.5 to 108.9 degrees at 0.1, 1 and 5 mA at tt, ss_cold and ff_hot (the CI run named in
the README), and 56.2 degrees or more at the ten crossings of process, supply and temperature
(doc/crossings.md).

A part well outside the window rings or oscillates. The project's out-of-window part is 40 nF with
0.15 ohm ESR (a wrong part of about one twenty-fifth of the value). Its phase margin in the same
bench is 3.1 to 10.8 degrees at 0.1 and 2.1 mA, and the test mode must reject it.

What the test mode finds, over capacitors and ESR:

- On the transistors (`make sweep-cap`, the top bench at tt with 0.15 ohm, schematic with the
  extracted amplifier, doc/capacitor_sweep.csv): 40, 60, 80 and 100 nF fail (counts 31, 12, 11, 8);
  150 nF (count 5, LIMIT) and every larger part up to 1.2 uF pass.
- On the model (`make sweep-model`, doc/model_sweep.csv, the map below): 15 capacitors from 40 nF to
  2 uF, 7 ESRs from 10 mohm to 1 ohm, at tt, ss_cold and ff_hot. Every part in the window counts 0
  or 1. The model counts fewer exits than the transistors wherever both were run: 24, 8, 5, 4 and 3
  against 31, 12, 11, 8 and 5 for 40 to 150 nF at tt and 0.15 ohm; at the model's boundary at ss_cold
  and ff_hot with 10 mohm and 1 ohm (60 to 100 nF, where the model passes with 4 or 5) the top bench
  counts 9 to 11 and fails (doc/model_boundary.csv). The map is therefore a lower bound on the
  capacitor that the test needs, not its boundary: more ESR lowers the count, as in the model, and
  the transistors' boundary lies between 100 and 150 nF at tt.

![The stability test on the model](model_sweep.png)

![The stability test on the transistors at tt](capacitor_sweep.png)

## Tester procedure

1. Power VIN with EN low and check the output capacitor: force 2 uA into VOUT and read VOUT's rise
   over 20 us. A rise under 10 mV passes. An in-window part rises 0.05 mV and a part with no
   capacitor about 160 mV (continuity bench, schematic, tt, ss_cold and ff_hot). A part that fails
   must not be enabled: without its capacitor the loop oscillates from EN rising, VOUT swings up to
   VIN, and the thin-oxide devices supplied from VOUT see up to 2.07 V (lv_stress bench with
   100 pF, ff_hot) against their 1.65 V.
2. Hold the external load at 0.1 mA and raise EN. Wait at least 200 us, the start-up limit, so
   that VOUT has settled.
3. Start the 10 MHz clock, set LIMIT, and raise TM at least 1 us after the clock starts.
4. The sequencer leaves reset and waits 400 clocks (40 us) for the comparator and filter to settle.
   It then turns on the 2 mA sink (FIRE) and counts each exit of the pass gate G from its filtered
   copy GF beyond ±10 mV for 2,000 clocks (200 us), or until the count passes LIMIT.
5. Poll DONE. It rises in one of three ways, and FIRE has fallen with it:
   - the window has ended with COUNT at most LIMIT: PASS is high (a good part, 240.4 us after TM);
   - COUNT has passed LIMIT: PASS is low and COUNT is LIMIT + 1 (LIMIT + 2 if two exits fell in one
     clock), on the clock at which it passed (a bad part, some microseconds after FIRE);
   - VOUT fell below the monitor's 0.96 V after FIRE: PASS is low and COUNT holds what was counted.
   Read PASS and COUNT[4:0] at least 2 us (20 clocks) after DONE rose, with VOUT above 0.6 V, then
   lower TM, which clears DONE, PASS and COUNT. Nothing else clears a latched verdict.
6. A part whose DONE has not risen 300 us after TM rose has failed, whatever PASS shows.

The test takes, from TM rising, 240.4 us and the read for a good part, and for the 40 nF part 51.0 to
56.7 us (DONE 10.6, 16.3 and 15.9 us after FIRE at ff_hot, tt and ss_cold; top bench, nominal, TM at
60 us, the drawn core, clean-clone CI of 3e4d546). With mismatch, DONE came 6.1 to 17.9 us after FIRE
over 5 samples at each of tt, ss_cold and ff_hot (row bad_cap_mismatch_fails in the same run; four
of the fifteen latched by the monitor's trip with a count of 0, the others by the count passing
LIMIT) and 4.9 to 18.1 us over 45 more samples (doc/seed_run.md, `make seeds`): under 60 us from TM
in every sample, against the 240 us that the whole window took before the early verdict.

LIMIT is 5. In the top bench the in-window parts count 0 or 1 exit at tt, ss_cold and ff_hot with
the nominal window. Counted on the same transients against edges of 7 mV and with the sink 25 % high
(2.5 mA), they count at most 2. The 40 nF part passes LIMIT and latches its fail with a count of 6
at all three corners with the nominal window. With LIMIT set to 15 for the run, so that the count
goes on, it counts 17 exits against 13 mV edges with the sink 25 % low (1.5 mA) before its early
fail at 16, at each of the three corners (spread_bad_count). These counts come from the top bench
on the drawn core in the clean-clone CI run of 3e4d546 (the spread rows with TM at 100 us). Over
capacitors at tt
with 0.15 ohm, the earlier sequencer's full-window count failed 40 to 100 nF and passed 150 nF and
above (doc/capacitor_sweep.png, schematic with the extracted amplifier): the test finds a part some ten or more times too small, not a part
just outside the 0.8 to 1.2 uF window.

The logic is supplied from VOUT, and its flops hold their state down to 0.5 V. Until FIRE, a
monitor supplied from VIN holds the sequence in reset while VOUT is below 0.96 V (0.958 to 0.960 V
at every corner and crossing, vout_mon bench), and the settle wait starts again once VOUT is back.
Once FIRE has risen, the monitor's trip latches the fail instead. With mismatch, some samples of
the 40 nF part swing VOUT down to 0.91 to 0.95 V within 5 to 6 us of FIRE and latch their fail that
way, with a count of 0 (three of five samples at tt and at ss_cold, none at ff_hot). If a part with
no output capacitor is enabled despite step 1, FIRE collapses VOUT and the monitor latches the
fail: with 100 pF, DONE rose with PASS low 0.10 to 0.16 us after FIRE at tt, ss_cold and ff_hot (top
bench, TM at 25 us). Should VOUT fall below 0.5 V, the flops may come back in any state, but the
monitor, low while VOUT recovers, then either restarts the sequence or latches the fail and clears
PASS, so step 5 or step 6 rejects the part.

## Typical figures

[characteristics.md](characteristics.md) lists every row of the specification with its conditions,
limit, typical value at tt, worst value with its corner and conditions, status and the netlist or
tool it comes from. It is generated by doc/characteristics.py (`make characteristics`, after `make
check`) from the values and table that the sign-off run named in its first lines left; a row that
the run holds no value for is listed as not run.

## Curves

Each curve is at tt, ss_cold and ff_hot, on the schematic with the extracted error amplifier.
doc/plot_curves.py draws them from the run folders of a sign-off run (`make plots` after
`make check`). The PNGs here are made by `make plots` from the run folders of the clean-clone CI run
of e72f4fe (2026-12-25), at the conditions that each line names.

![Loop gain and phase](curve_loopgain.png)

Loop gain at 0.1 and 5 mA with 0.8 uF and 10 mohm, loopgain bench: crossover 12 to 16 kHz at 0.1 mA and 317 to 425 kHz at
5 mA, phase margin 64.5 to 70.7 degrees.

![Load regulation](curve_loadreg.png)

VOUT against the load, the loadstep bench's DC sweep of the load after its transient, in its runs
with 0.8 uF and 10 mohm: 1.2035 to 1.2065 V at 0.1 mA, 9.1 to 14.1 mV lower at 5 mA.

![Load step](curve_loadstep.png)

The 0.1 to 5 mA step in 100 ns with 0.8 uF and 10 mohm, loadstep bench, the same runs: undershoot
16.0 to 21.3 mV.

![Start-up](curve_startup.png)

Start-up from EN rising into 240 ohm with 0.8 uF and 10 mohm, startup bench: within 2 % after 61.7 to 70.5 us.

The start-up time is from EN rising after VIN has settled. With EN tied to VIN, or rising during
the supply ramp, the start-up kick runs out during the ramp and VOUT reaches regulation far later
than 200 us.

![Supply rejection](curve_psrr.png)

Supply rejection at 5 mA with the bench's 1 uF and 0.1 ohm, psrr bench: 36.9 to
37.1 dB at 100 kHz, the stretch row's point, and 27.8 dB at least, at 447 kHz.
