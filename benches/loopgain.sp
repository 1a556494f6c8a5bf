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

* OPERATING POINT
* 1 Tohm from every node lets gmin stepping converge where it can, as for the out-of-window part
* at 0.1 mA, whose transient would end on its start-up limit cycle. At 5 mA and cold the stepping
* fails, and ngspice's transient fallback from 0 V stopped with "timestep too small"; started with
* VOUT at its regulated level it ends on the point that a DC sweep of the load reaches. A 1 uF
* branch that AC analysis does not see (1 Tohm there) keeps that transient off the limit cycle
* with the out-of-window part.
* Where the stepping fails, the point is that transient's on purpose: 1 ms at 0.1 us steps,
* settled (at ss_cold, 5 mA, 0.8 uF, 10 mohm, 700 us and 1.5 ms of it gave VOUT 1.1943613 V and G
* 0.5911558 V, alike to 3 nV). Run by signoff sim (extracted amplifier): dynamic gmin stepping
* converged at tt and ff_hot with 0.8 uF and 10 mohm at 5 mA and with the 40 nF part at 0.1 and
* 2.1 mA, and at ss_cold at 0.1 and 1 mA and with the 40 nF part at 0.1 mA; at ss_cold at 5 mA and
* with the 40 nF part at 2.1 mA gmin and source stepping failed and the transient gave the point,
* once for each of the two AC runs. Nodesets on G, VE, VRF, the bias line, FB and the gate filter,
* more gmin and source steps, a higher iteration limit and Newton from the nodesets before
* stepping left ss_cold unsolved: the adaptive copy's loop folds the stepping's path
* (doc/failures.md).
.option rshunt=1e12
.nodeset v(vout)=1.2
Chold vout nhold 1u
Rhold nhold 0 0.1 ac=1e12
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
