* ideal two-pole loop behind the same Tian probe as benches/loopgain.sp
* T = 1000 / ((1 + s/2pi 10 kHz)(1 + s/2pi 1 MHz)) / (1 + s rout cin), rout = 10 kohm, cin = 1 pF
vref ref 0 1
e1 n1 0 ref y 1000
r1 n1 n2 1k
c1 n2 0 15.91549431n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.1549431p
e3 n5 0 n4 0 1
rout n5 x 10k
Vprobe y x dc 0 ac 1
Iprobe 0 x dc 0 ac 0
cin y 0 1p
.control
ac dec 50 10 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1e9
wrdata loopgain.dat ac1.v(x) ac1.v(y) ac2.i(vprobe)
echo "esr_zero_hz = 1e5" > loopgain.par
.endc
.end
