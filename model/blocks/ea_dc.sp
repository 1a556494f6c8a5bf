* model fit: the error amplifier alone, its output held
* The bias line IAD is fed by an ideal current here, the line's own value being the model's state;
* the pass stage is present for the replica level VRF and for Mn's gate on VE, its copy into the line
* held aside. At each line current: the line's diode voltage, the output current against the input
* (VE held at VRF's level), and against VE (FB held at VREF).
.include header.spice
.include cells.spice
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {vdd}
Ibias 0 ibias 1u
Vtm tm 0 1.2
Vpo vout 0 1.2
Vfl ifl 0 0.62
Vcp cp 0 0.62
Iline 0 iad 100n
Vfb fb 0 0.6
Vve ve 0 0.56
xbias vin 0 ibias en tm env enb ifl icl vrf iwc isk imt iml bias
xpass vin 0 ve g vout cp icl vrf env enb pass_stage
xea vin 0 vref fb ve vrf iad ea
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
save v(iad) i(vve) v(vrf)
dc iline 10n 4u 10n
wrdata ea_line.dat v(iad)
set appendwrite
foreach il 30n 60n 120n 250n 500n 1u 2u 3u
  alter iline dc=$il
  op
  let vr = v(vrf)
  echo "$il $&vr" >> ea_dc.op
  alter vve dc=$&vr
  dc vfb 0.56 0.64 0.25m
  wrdata ea_fb.dat i(vve)
  alter vfb dc=0.6
  dc vve 0.3 0.9 2m
  wrdata ea_ve.dat i(vve)
end
.endc
.end
