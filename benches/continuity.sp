* VOUT-pin continuity before EN: the rise of VOUT under the tester's 2 uA with EN low
.include cells/ldo_core.spice
.param cout=1u esr=0.1 badcap=0
.param icheck=2u tforce=5u tread=25u
.csparam tforce={tforce}
.csparam tread={tread}

* SUPPLY AND PINS, EN LOW
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 0
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k

* CORE AND THE CAPACITOR UNDER TEST
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}

* TESTER: a current force into VOUT with its own 100 pF of cabling, on at 5 us
Iforce 0 vout pwl(0 0 {tforce} 0 {tforce+100n} {icheck})
Ccable vout 0 100p

.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vout)
tran 10n 30u 0 50n
meas tran v_start find v(vout) at=$&tforce
meas tran v_read find v(vout) at=$&tread
let rise_mv = (v_read - v_start) * 1000
echo "continuity_rise_mv = $&rise_mv"
.endc
.end
