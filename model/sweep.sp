* the stability test on the model: a 2 mA step on a 0.1 mA load, the gate filter's own cell on the
* model's gate, G and GF written for the window count
* The model's gate carries the test mode's comparator inputs (its fit with TM high); the step rises
* in 70 ns, as the step sink's does (step_sink bench: 62 to 79 ns). FIRE at 2 us, and the count runs
* for the sequencer's 200 us; the run ends 1 us later, before FIRE would fall. A 5 ns longest step:
* with 20 ns the 40 nF part at 30 mohm stopped with "timestep too small" in its ring at tt, with 10 ns
* at ss_cold.
.include header.spice
.include cells.spice
.include ldo_model_tm.spice
.include nodeset_0.1m.spice
.include bench.spice
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
xfilt vin 0 g gf gate_filter
Nloop vin 0 vref vout g ve iad fb fb ldo
Ilight vout 0 0.1m
Istep vout 0 pwl(0 0 2u 0 2.07u 2m)
.nodeset v(fb)=0.6
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save g gf vout
tran 5n 203u 0 5n
wrdata sweep.dat v(g) v(gf) v(vout)
.endc
.end
