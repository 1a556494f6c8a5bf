* output accuracy: VOUT at 0.1, 1 and 5 mA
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
* VOUT starts at its regulated level: at ss, -20 C and 1.6 V, sample 14 of the extracted amplifier
* left gmin, source stepping and the transient operating point without a solution when VOUT started
* at zero, held by the load current against the load diode
.nodeset v(vout)=1.2
* The point at 1 mA converges by dynamic gmin stepping from the nodeset, without ngspice's transient
* fallback, at tt, ss_cold and ff_hot and at each one's four crossings of 1.6 and 1.8 V with -20 and
* 110 C (signoff sim, extracted amplifier, nominal), and in 10 mismatch samples at ss_cold and 15 at
* tt with -20 C (1.6 and 1.8 V); the DC sweep then follows the load from it. optran keeps the
* fallback, a 1 ms transient, for a sample that the stepping would not solve.
.control
set num_threads=1
optran 1 1 1 0.2u 1m 0
save vout
dc iload 0.1m 5m 0.1m
let v_light = v(vout)[0]
let v_mid = v(vout)[9]
let v_heavy = v(vout)[49]
let vmin = vecmin(v(vout))
let vmax = vecmax(v(vout))
echo "vout_light_v = $&v_light"
echo "vout_mid_v = $&v_mid"
echo "vout_heavy_v = $&v_heavy"
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
.endc
.end
