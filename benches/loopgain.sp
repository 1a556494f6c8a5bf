* loop gain by Tian's probe at the error amplifier input
.include cells/ldo_core.spice
.include benches/badcap.inc
.param iload=1m cout=1u esr=0.1 badcap=0
.param cx={badcap>0.5?cbad:cout}
.param rx={badcap>0.5?rbad:esr}
.csparam fz={1/(2*3.14159265*rx*cx)}

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 {vdd}
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k

* CORE, PROBE AND LOAD
xdut vin 0 vout vref ibias en tm 0 hi lo x y rstn ldo_core
Vprobe y x dc 0 ac 1
Iprobe 0 x dc 0 ac 0
Cout vout nesr {cx}
Resr nesr 0 {rx}
Iload vout 0 {iload}
* the load's own body diode: VOUT cannot be pulled below ground while the core is off
Dload 0 vout dload
.model dload d(is=1e-15 rs=100) ; 100 ohm: the load's own path, which also keeps the start-up ramp's steps small

* 1 Tohm from every node to ground lets the operating point converge by gmin stepping, where
* the capacitor plays no part. The transient fallback would end wherever the out-of-window
* part's start-up limit cycle happened to be.
.option rshunt=1e12
.control
set num_threads=1
optran 1 1 1 0.1u 1m 0
save x y vprobe#branch
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
wrdata loopgain.dat ac1.v(x) ac1.v(y) ac2.i(vprobe)
echo "esr_zero_hz = $&fz" > loopgain.par
.endc
.end
