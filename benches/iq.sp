* quiescent current: no load, test mode off, from a settled transient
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

* CORE, NO LOAD
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}

.options method=gear
.control
set num_threads=1
optran 1 1 1 0.2u 1m 0
save vout vin#branch
tran 1u 2m
meas tran ivin avg i(vin) from=1.5m to=2m
meas tran vsettled avg v(vout) from=1.5m to=2m
let iq = -ivin*1e6 + 1
echo "iq_ua = $&iq"
.endc
.end
