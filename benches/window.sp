* window comparator with gate filter: window edges and ring exits

.param irep=21u
.param tau_nom=0.2u rfilt=100k
.param fring=1meg zeta=0.2 aring=0.15
.param wd={2*3.14159265*fring} sg={zeta*wd/sqrt(1-zeta*zeta)}
.param tstep=131u

* SUPPLIES
vin vin 0 {vdd}
vout vout 0 1.2

* TEST MODE, REFERENCE AND BIAS
vtm tmsrc 0 pwl(0 0 1u 0 1.01u 1.2)
rtm tmsrc tm 1k
ctm tm 0 2p
iwc vin iwc pwl(0 0 1u 0 1.05u 2u)
vref vref_source 0 0.6
rref vref_source vref 1k

* GATE
* The gate is a diode-connected replica of the mirror diode that drives the pass gate (1/100 of
* the pass device, at the density of 2.1 mA), so level and source impedance follow the corner.
* The waveform rides on the replica's source.
xmd g g vmd vmd sg13_hv_pmos w=15u l=0.45u ng=1
imd g 0 {irep}
cgate g vin 5p
bwave vmd vin v = aring*pwl(time, 0,0, 111u,0, 121u,1, 1,1)*(1-u(time-tstep))
+ + u(time-tstep)*aring*exp(-sg*(time-tstep))*(cos(wd*(time-tstep)) + sg/wd*sin(wd*(time-tstep)))

* Slow differential ramp for the edges. A ramp of G alone would give G - GF = tau dG/dt, so
* instead a small current is pushed into GF through the filter's own resistance
* (G - GF = -iinj * rfilt), with both inputs at their real source impedance.
iinj 0 gf pwl(0 0 11u 0 36u -250n 86u 250n 111u 0)

* DEVICES UNDER TEST
xfilt vin 0 g gf gate_filter
xdut vin vout 0 g gf vref iwc tm hi lo window_comp
chi hi 0 20f
clo lo 0 20f

* 1 pA/V from every node: without it the ring's first exit stopped ss_cold on 'timestep too small'
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(g) v(gf) v(hi) v(lo)
tran 2n 146u 0 5n
let vd = v(g) - v(gf)
* a failed meas keeps its old value: each is primed with an impossible one
let thi = -1
let thif = -1
let tlo = -1
let tlof = -1
meas tran thi when v(hi)=0.6 rise=1 from=11u to=86u
meas tran thif when v(hi)=0.6 fall=1 from=36u to=111u
meas tran tlo when v(lo)=0.6 rise=1 from=36u to=111u
meas tran tlof when v(lo)=0.6 fall=1 from=86u to=111u
if (thi gt 0) and (thif gt 0)
  let t1 = thi - 50n
  let t2 = thif - 50n
  meas tran ehi find vd at=$&t1
  meas tran ehif find vd at=$&t2
  let edge_hi = ehi*1000
  let hyst_hi = (ehi-ehif)*1000
  echo "edge_hi_mv = $&edge_hi"
  echo "hyst_hi_mv = $&hyst_hi"
end
if (tlo gt 0) and (tlof gt 0)
  let t3 = tlo - 50n
  let t4 = tlof - 50n
  meas tran elo find vd at=$&t3
  meas tran elof find vd at=$&t4
  let edge_lo = elo*1000
  let hyst_lo = (elof-elo)*1000
  echo "edge_lo_mv = $&edge_lo"
  echo "hyst_lo_mv = $&hyst_lo"
end
let win = time gt 130.5u
let h = (v(hi) gt 0.6) * win
let l = (v(lo) gt 0.6) * win
let n = length(h)
let hn = h[1,n-1]
let hp = h[0,n-2]
let ln = l[1,n-1]
let lp = l[0,n-2]
let rises = (hn gt hp) + (ln gt lp)
let ring_exits = mean(rises)*length(rises)
echo "ring_exits = $&ring_exits"
.endc
.end
