* model fit: the pass stage alone (Mn, Md, Mp, clamp, replica) with its bias and the gate's loads
* Mp's drain and the line's pins are held by sources that measure their currents. The DC sweep of
* VE gives Mp's and Mn's laws, the copy into the bias line and the replica's level; AC from VE to G
* at each VE gives the gate pole, with the test mode on (the window comparator's inputs on G) and
* off. The gate filter is left off G here: the model's decks hang the filter's own cell on the
* model's gate, so its RC stays an RC rather than a capacitance fitted at one frequency. Both of the
* comparator's inputs are on G, so that its GF input's few tens of fF count as the gate's too.
.include header.spice
.include cells.spice
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {vdd}
Ibias 0 ibias 1u
Vtm tm 0 1.2
Vlog vlog 0 1.2
Vpo vout 0 1.2
Vfl ifl 0 0.62
Viad iad 0 0.62
Vve ve 0 0.6 ac 1
xbias vin 0 ibias en tm env enb ifl icl vrf iwc isk imt iml bias
xpass vin 0 ve g vout iad icl vrf env enb pass_stage
xwin vin vlog 0 g g vref iwc tm hi lo window_comp
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set appendwrite=0
save v(g) i(vpo) i(viad) i(vfl) v(vrf)
dc vve 0.15 0.9 2m
wrdata pass_dc.dat v(g) i(vpo) i(viad) i(vfl) v(vrf)
* Mp's output conductance at a gate drive near the middle of the range
alter vve dc=0.62
dc vpo 1.0 1.4 5m
wrdata pass_gds.dat v(g) i(vpo)
* the gate's AC response at each VE, test mode on (file _tm1), then off (_tm0)
set appendwrite
foreach vev 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800
  alter vve dc=$vev
  op
  let ipass = i(vpo)
  let vg = v(g)
  echo "$vev $&ipass $&vg" >> pass_ac_tm1.op
  ac dec 20 1k 1g
  wrdata pass_ac_tm1.dat v(g)
end
alter vtm dc=0
foreach vev 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800
  alter vve dc=$vev
  op
  let ipass = i(vpo)
  let vg = v(g)
  echo "$vev $&ipass $&vg" >> pass_ac_tm0.op
  ac dec 20 1k 1g
  wrdata pass_ac_tm0.dat v(g)
end
.endc
.end
