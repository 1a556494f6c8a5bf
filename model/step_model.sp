* the model on the 4.5 to 5 mA load step of model/step.sp, with the same source, load and tolerances
.include header.spice
.include cells.spice
.include ldo_model.spice
.include bench.spice
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
* the gate filter's own cell on the model's gate, as in the core
xfilt vin 0 g gf gate_filter
Nloop vin 0 vref vout g ve iad fb fb ldo
Iload vout 0 pwl(0 4.5m 5u 4.5m 5.1u 5m)
.include nodeset_4.5m.spice
.nodeset v(fb)=0.6
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
save vout
tran 5n 25u 0 5n
wrdata step_model.dat v(vout)
.endc
.end
