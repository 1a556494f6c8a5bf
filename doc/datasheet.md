# rosehip-ldo datasheet

rosehip-ldo is a 1.2 V low-dropout regulator for a processor's always-on core domain on IHP SG13G2.
It delivers 0.1 to 5 mA from a 1.6 to 1.8 V supply with no trim, and it carries a stability test
mode that lets a production tester find a wrong or missing output capacitor without a Bode
measurement.

Every figure below is from the schematic in ngspice with the kit's models. Each names its bench and
corner. No figure is from a drawn or extracted layout yet, and the Verilog-A model is not built yet.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN, VSS | supply | 1.6 to 1.8 V | input supply and ground |
| VOUT | output | 1.2 V | regulated output, 0.1 to 5 mA |
| VREF | input | 0.6 V | reference, into a MOS gate only |
| IBIAS | input | about 0.7 V | 1 uA sourced into the pin |
| EN | input | VIN | high (at least 1.1 V) turns the regulator on |
| TM | input | 1.2 V | test mode; low holds the sequencer in reset and the comparator, filter and sink off |
| CLK | input | 1.2 V | 10 MHz tester clock, needed in test mode only |
| LIMIT[3:0] | input | 1.2 V | highest exit count that still passes |
| DONE, PASS, COUNT[4:0] | output | 1.2 V | verdict and count, valid while DONE is high |

The logic runs from VOUT, so the test mode works only with the regulator on.

With EN low the regulator draws 1.0 nA from VIN at tt (1.1 nA at ss_cold, 67 nA at ff_hot),
besides the 1 uA that IBIAS sinks; this is from the lv_stress bench on the schematic, run before
the VOUT monitor and the present step sink were added and not rerun since. With EN high, no load
and TM low it draws 9.7 uA at tt (iq bench).

## Output capacitor

VOUT needs an off-chip ceramic capacitor of 0.8 to 1.2 uF (1 uF ±20 %) with an ESR of 10 to
300 mohm. Stability does not rest on the ESR zero. Over this window the loopgain bench gives a phase
margin of 64.7 to 108.6 degrees at 0.1, 1 and 5 mA at tt, ss_cold and ff_hot.

A part well outside the window rings or oscillates. The project's out-of-window part is 40 nF with
0.15 ohm ESR (a wrong part of about one twenty-fifth of the value). Its phase margin in the same
bench is 5.6 to 12.4 degrees at 0.1 and 2.1 mA, and the test mode must reject it.

## Tester procedure

1. Power VIN, hold the external load at 0.1 mA, and raise EN. Wait at least 200 us, the start-up
   limit, so that VOUT has settled.
2. Start the 10 MHz clock, set LIMIT, and raise TM at least 1 us after the clock starts.
3. The sequencer leaves reset and waits 400 clocks (40 us) for the comparator and filter to settle.
   It then turns on the 2 mA sink (FIRE) and counts each exit of the pass gate G from its filtered
   copy GF beyond ±10 mV for 2,000 clocks (200 us).
4. The sink turns off and DONE rises. PASS is high when COUNT is at most LIMIT. Read DONE, PASS
   and COUNT[4:0], then lower TM, which clears the sequencer.
5. A part whose DONE has not risen 300 us after TM rose has failed, whatever PASS shows.

LIMIT is 5. In the top bench the in-window parts count 0 to 1 exits at tt, ss_cold and ff_hot
with the nominal window. Counted on the same transients against edges of 7 mV and with the sink
25 % high (2.5 mA), they count at most 2. The 40 nF part counts 27 to 31 with the nominal window,
and at least 25 with 13 mV edges and the sink 25 % low (1.5 mA). These counts come from the top
bench's schematic runs in the CI run named in the README.

The logic is held in reset while VOUT is below about 0.96 V, by a monitor supplied from VIN. With
no output capacitor, FIRE collapses VOUT, the sequence starts again after each collapse, and DONE
never rises, so step 5 rejects the part. Such a part oscillates at about 0.7 MHz with VOUT
swinging up to VIN, so it should not be left powered longer than the test needs.

## Typical figures

See the results table in the README for each figure with its corner, bench and run.
