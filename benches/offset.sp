* amplifier input-referred offset in the closed loop: FB - VREF at 1, 0.1 and 5 mA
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

* tighter than the default reltol of 1e-3, and 1 pA/V from every node: with the defaults a few
* mismatch samples stopped with "timestep too small" in the operating point or the DC sweep
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
optran 1 1 1 0.2u 1m 0
save fb vref
dc iload 0.1m 5m 0.1m
let vos = (v(fb) - v(vref))*1000
let vos_light = vos[0]
let vos_mid = vos[9]
let vos_heavy = vos[49]
echo "vos_mv = $&vos_mid"
echo "vos_light_mv = $&vos_light"
echo "vos_heavy_mv = $&vos_heavy"
.endc
.end
