* the model's loop gain at 5 mA, 0.8 uF and 10 mohm, by Tian's probe at the amplifier's input
* (as benches/loopgain.sp does on the transistors); the model's gate voltage at that load goes to
* loop.op, for its gate pole.
.include header.spice
.include cells.spice
.include ldo_model.spice
.param cout=0.8u esr=10m
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
* the gate filter's own cell on the model's gate, as in the core
xfilt vin 0 g gf gate_filter
Nloop vin 0 vref vout g ve iad x y ldo
Vprobe y x dc 0 ac 1
Iprobe 0 x dc 0 ac 0
Iload vout 0 5m
.include nodeset_5m.spice
.nodeset v(x)=0.6 v(y)=0.6
.control
set num_threads=1
op
let vg = v(g)
echo "$&vg" > loop.op
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
wrdata loop.dat ac1.v(x) ac1.v(y) ac2.i(vprobe)
.endc
.end
