* dropout: VIN swept down at 5 mA
.include cells/ldo_core.spice
.param iload=1m cout=1u esr=0.1 badcap=0

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 {vdd}
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k

* CORE AND LOAD
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}
Iload vout 0 {iload}
* the load's own body diode: VOUT cannot be pulled below ground while the core is off
Dload 0 vout dload
.model dload d(is=1e-15 rs=100) ; 100 ohm: the load's own path, which also keeps the start-up ramp's steps small

.dc Vin {vdd+0.2} 1.2 -2m
* OPERATING POINT
* Where gmin and source stepping fail (5 mA, cold), ngspice falls back on a transient from 0 V,
* which stopped with "timestep too small"; started with VOUT at its regulated level it ends on the
* point that a DC sweep of the load reaches. 1 Tohm from every node helps the stepping.
.option rshunt=1e12
.nodeset v(vout)=1.2
.control
set num_threads=1
optran 1 1 1 0.2u 1m 0
save vout
run
wrdata dropout.dat v(vout)
let vtop = v(vout)[0]
let vlim = 0.99*vtop
meas dc vin_drop find v-sweep when v(vout)=vlim fall=1
let drop_mv = (vin_drop - vlim)*1000
echo "dropout_own_mv = $&drop_mv"
.endc
.end
