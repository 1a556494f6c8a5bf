* gate pole of the drawn pass stage: AC from VE to G, VE driven by the drawn amplifier itself
* The regulator's own bias, amplifier, pass stage (with its measured straps) and divider, as in the
* core, without the test mode's blocks: G carries only the pass stage's devices and wiring. The loop is
* closed for the operating point through 1 Gohm from the divider's tap to the amplifier's input, which
* 1 F holds at AC ground, so that at AC the amplifier drives VE through its own output impedance from
* its reference input. VOUT is held by its load and 1 uF with 0.1 ohm. The gate pole is where G over VE
* falls 3 dB below its level at 10 kHz.
.include build/cells/pass_straps.spice
.param iload=5m cout=1u esr=0.1

* SUPPLY AND PINS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref 0 0.6 ac 1
Ven en 0 {vdd}
Ibias 0 ibias 1u
Vtm tm 0 0

* THE REGULATOR'S LOOP, WITHOUT THE TEST MODE
xbias vin 0 ibias en tm env enb iad icl vrf iwc isk imt iml bias
xea vin 0 vref fby ve vrf iad ea
xpass vin_array 0 ve g vout_array iad icl vrf env enb pass_stage
xstraps vin vin_array vout vout_array pass_straps
xdiv vout fbx 0 tap divider
Rdc fbx fby 1g
Cac fby 0 1
* the bias lines that the test mode's blocks would draw are held at their levels by sources
Viwc iwc 0 0.62
Visk isk 0 0.62
Vimt imt 0 0.62
Viml iml 0 0.62

* LOAD
Cout vout nesr {cout}
Resr nesr 0 {esr}
Iload vout 0 {iload}

.option rshunt=1e12
.nodeset v(vout)=1.2
.control
set num_threads=1
save v(g) v(ve)
op
ac dec 40 1k 1g
let h = db(v(g)/v(ve))
meas ac h_ref find h at=10k
let h3 = h - h_ref + 3
meas ac gate_pole_hz when h3=0 fall=1
.endc
.end
