* step sink alone: its current and edges from the regulated output, fed 10 uA as the bias block does
.param vout_level=1.2

Vout vout_source 0 {vout_level}
Rout vout_source vout 0.2
Isk 0 isk 10u
* FIRE from 1.2 V logic through 50 ohm, high for 2 us
Vfire fire_source 0 pwl 0 0 1u 0 1.002u 1.2 3u 1.2 3.002u 0
Rfire fire_source fire 50
Cfire fire 0 10f

xdut vout 0 isk fire step_sink

.control
set num_threads=1
tran 1n 6u
meas tran i_on avg i(vout) from=2.5u to=3u
meas tran i_off avg i(vout) from=5.5u to=6u
let i10 = 0.1 * i_on
let i90 = 0.9 * i_on
meas tran t10 when i(vout)=i10 fall=1
meas tran t90 when i(vout)=i90 fall=1
meas tran t90f when i(vout)=i90 rise=1
meas tran t10f when i(vout)=i10 rise=1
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
