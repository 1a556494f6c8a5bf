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
