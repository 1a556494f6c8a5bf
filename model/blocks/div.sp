* model fit: the divider with the amplifier's input on its tap
* DC gives the two strings' resistances; AC from VOUT to the tap gives the bypass capacitor and the
* amplifier's input capacitance.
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
Iline 0 iad 500n
Vd vd 0 1.2 ac 1
xbias vin 0 ibias en tm env enb ifl icl vrf iwc isk imt iml bias
xpass vin 0 ve g vout cp icl vrf env enb pass_stage
xea vin 0 vref fb ve vrf iad ea
xdiv vd fb 0 tap divider
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
op
let idiv = -i(vd)
let vfb = v(fb)
echo "$&idiv $&vfb" > div.op
ac dec 20 1k 1g
wrdata div_ac.dat v(fb)
.endc
.end
