* supply rejection at 100 kHz
.include cells/ldo_core.spice
.param iload=1m cout=1u esr=0.1 badcap=0

* SUPPLY AND PINS
Vin vin_s 0 dc {vdd} ac 1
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

* OPERATING POINT
* Gmin and source stepping fail at 5 mA and cold and leave every node at NaN, from which ngspice's
* transient fallback cannot start, so the stepping is skipped and the operating point is taken
* from that transient on purpose, at every corner (run at 5 mA, signoff sim, extracted amplifier:
* tt, ss_cold and ff_hot each took the transient, once for each of the two AC runs): 1 ms at
* 0.2 us steps from VOUT at its regulated level, settled (at ss_cold and 5 mA, 400 us, 700 us and
* 1.5 ms of it gave VOUT 1.1943603 V and G 0.5911558 V, alike to 4 nV).
.option reltol=1e-4
.nodeset v(vout)=1.2
.control
set num_threads=1
optran 0 0 0 0.2u 1m 0
save vout vin_s
ac lin 1 100k 100k
let gain = abs(v(vout)/v(vin_s))
let rej = -20*log10(gain)
echo "psrr_db = $&rej"
* CURVE FOR THE DATASHEET, judged by no row (doc/plot_curves.py): the rejection from 10 Hz to
* 100 MHz, after the measurement above
ac dec 20 10 100meg
wrdata psrr_curve.dat v(vout) v(vin_s)
.endc
.end
