* gate filter alone: its time constant from a 10 mV step of G
* G steps from 1.0 V, about the pass gate's level, by 10 mV, the window's edge; GF's 63.2 % point
* after the step is the time constant of R1 with C1 and GF's wiring, without the comparator's input.
* G is driven by a voltage step: in the core it is the pass gate, whose own impedance, about 1/gm of
* the diode Md (1 kohm or so at 5 mA), is 1 % of R1. GF's next stage, the comparator's pair, is left
* off on purpose: its source follows G, so a step reaches GF through the pair's capacitance at once
* and no time constant can be read (doc/failures.md); the window bench runs the filter into the
* drawn comparator.
.param tstep=1u

vin vin 0 {vdd}
vg g 0 pwl(0 1.0 {tstep} 1.0 {tstep+1n} 1.01)

xdut vin 0 g gf gate_filter

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(gf)
tran 1n 3u 0 5n
let t63 = -1
meas tran t63 when v(gf)=1.00632 rise=1 from=1u
if t63 gt 0
  let tau = (t63 - 1u)*1e6
  echo "tau_us = $&tau"
end
.endc
.end
