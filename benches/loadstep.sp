* load step from 0.1 to 5 mA with 100 ns edges
.include cells/ldo_core.spice
.include benches/badcap.inc
.param iload=1m cout=1u esr=0.1 badcap=0
.param cx={badcap>0.5?cbad:cout}
.param rx={badcap>0.5?rbad:esr}
.param tstep=200u istep=4.9m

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
Cout vout nesr {cx}
Resr nesr 0 {rx}
Ilight vout 0 0.1m
* the load's own body diode: VOUT cannot be pulled below ground while the core is off
Dload 0 vout dload
.model dload d(is=1e-15 rs=100) ; 100 ohm: the load's own path, which also keeps the start-up ramp's steps small
Istep vout 0 pwl(0 0 {tstep} 0 {tstep+100n} {istep})

.options method=gear
* tighter than the default reltol of 1e-3, and 1 pA/V from every node: with the defaults a few
* mismatch samples stopped with "timestep too small" in the operating point or the DC sweep
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
optran 1 1 1 0.2u 1m 0
save vout
tran 10n 300u
wrdata loadstep.dat v(vout)
echo "step_s = 200e-6" > loadstep.par
meas tran vpre avg v(vout) from=150u to=199u
meas tran ripple pp v(vout) from=150u to=199u
meas tran vlow min v(vout) from=199u to=300u
let under = (vpre - vlow)*1000
let ripple_mv = ripple*1000
echo "undershoot_own_mv = $&under"
echo "preripple_mv = $&ripple_mv"
* CURVE FOR THE DATASHEET, judged by no row (doc/plot_curves.py): VOUT against the load, Ilight's
* 0.1 mA plus Istep swept from 0 to 4.9 mA, after the measurements above
dc istep 0 4.9m 0.1m
wrdata loadreg.dat v(vout)
.endc
.end
