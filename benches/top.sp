* rosehip-ldo whole circuit: start-up, regulation and the stability test mode with its sequencer
.include cells/ldo_core.spice
.include benches/badcap.inc

.param iload=0.1m cout=1u esr=0.1 badcap=0 dsink=0 tester_limit=5
.param cx={badcap>0.5?cbad:cout}
.param rx={badcap>0.5?rbad:esr}
* TM at ttm: 205 us, the start-up limit after EN, wherever a row reads a start-up figure. The
* out-of-window part's rows read none, so its runs raise TM at 60 us: its VOUT is above 1.1 V from
* 13 to 20 us (ff_hot to ss_cold) and then moves between 1.18 and 1.31 V in the slow relaxation at
* 0.1 mA that it also shows at 205 us. Other rows that read none may set ttm themselves. The
* start-up figures are printed only with TM at 200 us after EN or later.
.param ten=5u ttm={badcap>0.5?60u:205u}
.csparam ten={ten}
.csparam ttm={ttm}

* SUPPLY, REFERENCE AND BIAS FROM THE BENCH
Vvin vin_source 0 {vdd}
Rvin vin_source vin 0.2
Vref vref_source 0 0.6
Rref vref_source vref 1k
Ibias 0 ibias 1u
Ven en_source 0 pwl 0 0 {ten} 0 {ten+100n} {vdd}
Ren en_source en 1k

* TESTER: 1.2 V LOGIC THROUGH 50 OHM; TM rises at ttm.
* The tester's 10 MHz clock is made in the sequencer's bench wrapper (benches/sequencer_cosim.sv):
* CLK is a pin of the logic alone, and nothing clocked runs while TM is low.
Vtm tm_source 0 pwl 0 0 {ttm} 0 {ttm+5n} 1.2
Rtm tm_source tm 50
Ctm tm 0 20f
* LIMIT = 5, from the spread runs: in-window parts count at most 2, the 40 nF part passes 5 within
* some microseconds of FIRE. Each bit of {tester_limit} is 1.2 V or 0 (ngspice keeps the name
* limit for a function of its own).
Vl0 l0_source 0 {1.2*(tester_limit-2*floor(tester_limit/2))}
Vl1 l1_source 0 {1.2*(floor(tester_limit/2)-2*floor(tester_limit/4))}
Vl2 l2_source 0 {1.2*(floor(tester_limit/4)-2*floor(tester_limit/8))}
Vl3 l3_source 0 {1.2*(floor(tester_limit/8)-2*floor(tester_limit/16))}
Rl0 l0_source limit0 50
Rl1 l1_source limit1 50
Rl2 l2_source limit2 50
Rl3 l3_source limit3 50

* LOAD: THE CAPACITOR UNDER TEST AND THE TESTER'S 0.1 MA
Cout vout nesr {cx}
Resr nesr 0 {rx}
* The tester's 0.1 mA as a resistor at the regulated level: unlike a current source it never pulls
* VOUT below ground while the core is off, so no load diode is needed. With a current source and a
* diode, ngspice stopped with "trouble with dload" in the ring of the smaller capacitors (tt, 40 and
* 80 nF; sf, -20 C, 40 nF), whatever the diode's series resistance and junction capacitance.
Rload vout 0 {1.2/iload}
* SINK SPREAD: the step sink's budget is 2 mA +- 25 %. dsink adds to the step (or, negative, takes
* from it) while FIRE is high, rising with the sink's own 100 ns. It is a tester-side current at the
* VOUT pin, outside the IP, and zero in every run but the spread rows.
Rsp fire fsp 10k
Csp fsp 0 10p
Gsp vout 0 fsp 0 {dsink/1.2}

* THE IP
xcore vin 0 vout vref ibias en tm fire hi lo fb fb rstn ldo_core

* SEQUENCER IN ICARUS
* d_cosim takes a vector's bits from the highest down, so the lists run from bit 8 to bit 0.
Chi hi 0 5f
Clo lo 0 5f
Crstn rstn 0 5f
abridge_in [rstn limit3 limit2 limit1 limit0 lo hi tm] [d_rstn d_limit3 d_limit2 d_limit1 d_limit0 d_lo d_hi d_tm] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.2n fall_delay=0.2n
* the logic's own supply: below 0.5 V its flops lose their state (bench model, benches/sequencer_cosim.sv)
abridge_supply [vout] [d_supply] supply_in
.model supply_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=0.2n fall_delay=0.2n
asequencer [d_supply d_rstn d_limit3 d_limit2 d_limit1 d_limit0 d_lo d_hi d_tm] [d_count4 d_count3 d_count2 d_count1 d_count0 d_pass d_done d_fire] sequencer
* The logic's outputs appear 25 ns after the edge that makes them: longer than the transient's
* longest step (20 ns), so d_cosim hands every output on with its delay and never cuts a step back
* to an output already in the past. With the 1 ns default, the cut made Icarus run ahead of ngspice
* (tt, 100 pF: "time reversal").
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sequencer.vvp"] delay=25n
abridge_out [d_fire d_done d_pass d_count0 d_count1 d_count2 d_count3 d_count4] [fire done pass count0 count1 count2 count3 count4] logic_out
* outputs ramp in 2 ns: with 0.3 ns ramps the 40 nF run at tt stopped with "timestep too small" at
* 251.325 us, 25 ns after a clock edge, as a COUNT bit changed. The step sink's own edges are 50 to
* 200 ns, and COUNT, PASS and DONE are read at the end.
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=2n t_fall=2n
Cfire fire 0 10f

* 1 pA/V from every node: with EN low, ss and -20 C, the devices between VOUT (held below ground
* by the load's current) and the off nodes of the sink and the VOUT monitor left gmin and source
* stepping without an operating point. reltol 1e-4, tighter than the default 1e-3: with the default,
* the capacitor sweep's runs with 60 and 200 nF at tt stopped with "timestep too small" in the ring
.option rshunt=1e12 reltol=1e-4

.control
set num_threads=1
save i(vvin) v(vout) v(xcore.g) v(xcore.gf) v(fire) v(done) v(pass) v(count0) v(count1) v(count2) v(count3) v(count4) v(hi) v(lo) v(rstn)
* The run ends at TM + 245 us, or earlier once the verdict has been read: after TM, DONE high with
* VOUT, the logic's supply, above 0.6 V, the tester's threshold, then 2 us more, 20 clocks, over which
* it must hold; the read is at that run's end. Below 0.5 V the outputs are no levels (the bench
* wrapper shows the worst ones, and passes them on 25 ns late), so a read that finds DONE low or
* VOUT below 0.6 V waits for the next DONE.
let t_stop = ttm + 245u
let t_pre = ttm - 10u
stop when v(done) > 0.6 when v(vout) > 0.6 when time > $&ttm
tran 5n $&t_stop 0 20n
let t_end = time[length(time) - 1]
let reads = 0
while (t_end < t_stop - 1n) and (reads < 20)
  let t_read = t_end + 2u
  delete all
  stop when time > $&t_read
  resume
  let last = length(time) - 1
  let t_end = time[last]
  let reads = reads + 1
  if (v(done)[last] gt 0.6) and (v(vout)[last] gt 0.6)
    break
  end
  if t_end < t_stop - 1n
    delete all
    stop when v(done) > 0.6 when v(vout) > 0.6
    resume
    let t_end = time[length(time) - 1]
  end
end
* a failed meas keeps its old value: the two times are primed with an impossible one
let fire_s = -1
let done_s = -1
meas tran fire_s when v(fire)=0.6 rise=1 td=$&ttm
meas tran done_s when v(done)=0.6 rise=1 td=$&ttm
* THE VERDICT AT THE RUN'S END
let last = length(time) - 1
let bits = (v(count0)[last] gt 0.6) + 2*(v(count1)[last] gt 0.6) + 4*(v(count2)[last] gt 0.6) + 8*(v(count3)[last] gt 0.6) + 16*(v(count4)[last] gt 0.6)
let verdict = v(pass)[last] gt 0.6
let finished = (v(done)[last] gt 0.6) * (v(vout)[last] gt 0.6)
let passed = finished * verdict
let failed = finished * (1 - verdict)
echo "passed = $&passed"
echo "failed = $&failed"
echo "sequencer_count = $&bits"
* START-UP AND REGULATION, BEFORE THE TEST MODE, with TM at least 200 us after EN
if ttm - ten ge 199.9u
  meas tran vout_v avg v(vout) from=$&t_pre to=$&ttm
  meas tran startup_peak_v max v(vout) from=$&ten to=$&ttm
  * start-up ends at the last moment before TM that VOUT was outside 1.2 V +- 2 %
  let outside = (v(vout) lt 1.176) or (v(vout) gt 1.224)
  let before = time lt ttm
  let t_good = vecmax(outside * before * time)
  let settled = (vout_v gt 1.176) and (vout_v lt 1.224)
  let startup_us = (t_good - ten) * 1e6
  echo "vout_v = $&vout_v"
  echo "startup_peak_v = $&startup_peak_v"
  if settled
    echo "startup_us = $&startup_us"
  end
end
* STEP: the rise of VIN's current while FIRE is high, against the settle wait just before it, where
* FIRE stayed high for the whole window
if (fire_s gt 0) and (done_s gt fire_s + 195u)
  let t_base = fire_s - 10u
  let t_fired = fire_s - 1u
  let t_late = fire_s + 160u
  let t_end = fire_s + 195u
  meas tran ivin_base avg i(vvin) from=$&t_base to=$&t_fired
  meas tran ivin_fired avg i(vvin) from=$&t_late to=$&t_end
  let step_ma = (ivin_base - ivin_fired) * 1e3
  echo "step_ma = $&step_ma"
end
wrdata top.dat v(xcore.g) v(xcore.gf)
wrdata top_plot.dat v(vout) v(xcore.g) v(fire) v(done) v(rstn) v(hi) v(lo)
echo "count = $&bits" > top.par
if fire_s gt 0
  echo "fire_s = $&fire_s" >> top.par
end
if done_s gt 0
  echo "done_s = $&done_s" >> top.par
end
.endc
.end
