* VOUT monitor: the VOUT levels at which RSTN releases and asserts the sequencer's reset
.include cells/ldo_core.spice

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 pwl(0 0 5u 0 5.1u {vdd})
Ren en_s en 10k
Ibias 0 ibias 1u
Vtm tm_s 0 0
Rtm tm_s tm 50

* VOUT FROM THE BENCH: up to 1.3 V and back, 2 mV/us
Vout vout_s 0 pwl(0 0 20u 0 670u 1.3 720u 1.3 1370u 0)
Rout vout_s vout 1

* BIAS, DIVIDER AND MONITOR AS IN THE CORE
xbias vin 0 ibias en tm env enb iad icl vrf iwc isk imt iml bias
xdiv vout fb 0 tap divider
xmon vin 0 vout vref tap env enb imt iml rstn vout_mon
* the sequencer's reset input and its route
Crstn rstn 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(rstn)
tran 0.5u 1370u 0 0.5u
let half = v(rstn) - 0.5*v(vout)
* a failed meas keeps its old value: each is primed with an impossible one
let t_up = -1
let t_down = -1
meas tran t_up when half=0 rise=1 from=20u to=720u
meas tran t_down when half=0 fall=1 from=720u to=1370u
if t_up gt 0
  meas tran vrise find v(vout) at=$&t_up
  echo "trip_rise_v = $&vrise"
end
if t_down gt 0
  meas tran vfall find v(vout) at=$&t_down
  echo "trip_fall_v = $&vfall"
end
.endc
.end
