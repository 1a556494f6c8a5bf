* step sink fed by the bias block's test-mode mirror: its current and edges from the regulated output
.param vout_level=1.2
.param ten=1u ttm=4u tfire=10u
.csparam tfire={tfire}

* SUPPLY AND BIAS FROM THE BENCH
Vvin vin_source 0 {vdd}
Rvin vin_source vin 0.2
Ibias 0 ibias 1u
Vref vref_source 0 0.6
Rref vref_source vref 1k

* TESTER: EN at VIN level through 1 kohm, TM and FIRE from 1.2 V logic through 50 ohm
Ven en_source 0 pwl 0 0 {ten} 0 {ten+100n} {vdd}
Ren en_source en 1k
Vtm tm_source 0 pwl 0 0 {ttm} 0 {ttm+5n} 1.2
Rtm tm_source tm 50
Ctm tm 0 20f
Vfire fire_source 0 pwl 0 0 {tfire} 0 {tfire+2n} 1.2 {tfire+2u} 1.2 {tfire+2u+2n} 0
Rfire fire_source fire 50
Cfire fire 0 10f

* REGULATED OUTPUT
* The sink has VOUT to itself, so its source's current is the sink's alone; the divider and the
* VOUT monitor take theirs from a second source at the same level.
Vout vout_source 0 {vout_level}
Rout vout_source vout 0.2
Vrest rest_source 0 {vout_level}
Rrest rest_source vout_rest 0.2

* DEVICES UNDER TEST
xbias vin 0 ibias en tm env enb iad icl vrf iwc isk imt iml bias
xdut vout 0 isk fire step_sink

* NEXT STAGES OF THE BIAS BLOCK
* the amplifier's line diode and its line capacitor
Xamp_line iad iad 0 0 sg13_hv_nmos w=4u l=3u ng=1
Xamp_line_cap 0 iad 0 0 sg13_hv_nmos w=50u l=50u ng=5
* the pass stage's clamp diode, its EN switch, and the replica of Mn with its capacitor
Xclamp_diode icl icl 0 0 sg13_hv_nmos w=1u l=10u ng=1
Xclamp_off icl enb 0 0 sg13_hv_nmos w=1u l=0.5u ng=1
Xreplica vrf vrf 0 0 sg13_hv_nmos w=2u l=0.5u ng=1
Xreplica_cap vrf 0 cap_cmim w=26u l=26u
* gates of the pass stage's other EN switches
Xgate_off vin env vin vin sg13_hv_pmos w=2u l=0.5u ng=1
Xamp_off 0 enb 0 0 sg13_hv_nmos w=1u l=0.5u ng=1
* the window comparator's input diode
Xwindow_diode iwc iwc 0 0 sg13_hv_nmos w=4u l=16u ng=4
* the divider and the VOUT monitor
xdiv vout_rest fb 0 tap divider
xmon vin 0 vout_rest vref tap env enb imt iml rstn vout_mon
Crstn rstn 0 5f

.control
set num_threads=1
save i(vout) v(isk) v(fire) v(rstn)
let t_on = tfire + 1.5u
let t_on_end = tfire + 2u
let t_off = tfire + 4.5u
let t_stop = tfire + 5u
tran 1n $&t_stop
meas tran i_on avg i(vout) from=$&t_on to=$&t_on_end
meas tran i_off avg i(vout) from=$&t_off to=$&t_stop
let i10 = 0.1 * i_on
let i90 = 0.9 * i_on
meas tran t10 when i(vout)=i10 fall=1 td=$&tfire
meas tran t90 when i(vout)=i90 fall=1 td=$&tfire
meas tran t90f when i(vout)=i90 rise=1 td=$&t_on_end
meas tran t10f when i(vout)=i10 rise=1 td=$&t_on_end
let step_ma = -i_on * 1e3
let off_ua = -i_off * 1e6
let rise_ns = (t90 - t10) * 1e9
let fall_ns = (t10f - t90f) * 1e9
echo "step_ma = $&step_ma"
echo "off_ua = $&off_ua"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
