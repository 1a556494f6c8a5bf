* start-up: EN rising with VOUT from 0, resistive load
.include cells/ldo_core.spice
.param iload=1m cout=1u esr=0.1 badcap=0
.param rload={1.2/iload}
.param ten=20u

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 pwl(0 0 {ten} 0 {ten+1u} {vdd})
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k

* CORE AND LOAD
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}
Rload vout 0 {rload}

.options method=gear
.control
set num_threads=1
save vout vin#branch xdut.ve xdut.g xdut.iad
tran 0.1u 400u
wrdata startup.dat v(vout) i(vin) v(xdut.ve) v(xdut.g) v(xdut.iad)
meas tran vpeak max v(vout) from=20u to=400u
meas tran ipeak min i(vin) from=20u to=400u
meas tran vfinal avg v(vout) from=350u to=400u
meas tran t_in when v(vout)=1.176 rise=1
let inrush_ma = -ipeak*1000
echo "startup_peak_v = $&vpeak"
echo "inrush_ma = $&inrush_ma"
.endc
.end
