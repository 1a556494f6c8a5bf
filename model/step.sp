* the transistors on a 4.5 to 5 mA load step with 100 ns edges, test mode off
* The whole core at the corner (the amplifier extracted), fed as benches/loadstep.sp feeds it. The
* undershoot is only about 0.3 to 0.6 mV, so both this run and the model's (model/step_model.sp)
* are held to reltol 1e-6, vntol 1 nV and a 5 ns step.
.include header.spice
.include cells.spice
.include ldo_core.spice
.include bench.spice
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
Ven en_s 0 {vdd}
Ren en_s en 10k
Ibias 0 ibias 1u
Rtm tm 0 10k
xdut vin 0 vout vref ibias en tm 0 hi lo fb fb rstn ldo_core
Cout vout nesr {cout}
Resr nesr 0 {esr}
Iload vout 0 pwl(0 4.5m 5u 4.5m 5.1u 5m)
.nodeset v(vout)=1.2
.option rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
optran 1 1 1 0.2u 1m 0
save vout
tran 5n 25u 0 5n
wrdata step.dat v(vout)
.endc
.end
