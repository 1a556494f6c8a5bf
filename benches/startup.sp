* start-up into a resistive load: EN rising with VOUT from 0
.include cells/ldo_core.spice
.param iload=5m cout=1u esr=0.1 badcap=0
.param rload={1.2/iload}
.param ten=20u
.csparam ten={ten}

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
* the supply's decoupling at the pin: without it one crossing run (ff, -20 C, 1.8 V, 1.2 uF)
* stopped with "timestep too small" at node vin 4 us after EN rose
Cvin vin 0 100n
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k

* CORE AND LOAD
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}
Rload vout 0 {rload}

* reltol 1e-4 as in the other decks that start the core from a DC point: with the default, three
* crossing runs stopped with "timestep too small" at node vin just after EN rose
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vout vin#branch
tran 0.1u 420u 0 0.2u
* the curve for the datasheet (doc/plot_curves.py), judged by no row
wrdata startup.dat v(vout)
meas tran vpeak max v(vout) from=$&ten to=420u
meas tran ipeak min i(vin) from=$&ten to=420u
meas tran vfinal avg v(vout) from=380u to=420u
* start-up ends at the last moment that VOUT was outside 1.2 V +- 2 %
let outside = (v(vout) lt 1.176) or (v(vout) gt 1.224)
let t_good = vecmax(outside * time)
let startup_us = (t_good - ten) * 1e6
let inrush_ma = -ipeak * 1000
let settled = (vfinal gt 1.176) and (vfinal lt 1.224)
echo "startup_peak_v = $&vpeak"
echo "inrush_ma = $&inrush_ma"
echo "vout_final_v = $&vfinal"
if settled
  echo "startup_us = $&startup_us"
end
.endc
.end
