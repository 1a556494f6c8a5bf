* gate pole of the drawn pass stage: AC from VE to G, VE driven by the drawn amplifier itself
* The drawn amplifier and the drawn pass stage (with its measured straps) as the core joins them. The
* bias cell's currents are sources at the values it sets (cells/bias.sch: the amplifier's 10 nA
* floor into IAD beside Mcp's copy, 1 uA of clamp reference into ICL, 0.14 uA into the replica), EN is
* high, and the divider is two plain resistors of its ratio and its 240 kohm; none of those cells is
* drawn. G carries only the pass
* stage's devices and wiring: the test mode's loads on it are the model's (gate_pole_ratio in
* signoff/ldo.toml). The loop is closed for the operating point through 1 Mohm from the divider's tap
* to the amplifier's input, which 1 F holds at AC ground, so that at AC the amplifier drives VE
* through its own output impedance from its reference input. VOUT is held by its load and 1 uF with
* 0.1 ohm. The gate pole is where G over VE falls 3 dB below its level at 10 kHz.
.include build/cells/pass_straps.spice
.param iload=5m cout=1u esr=0.1

* SUPPLY AND THE BIAS CELL'S CURRENTS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref 0 0.6 ac 1
Ifl vin iad 10n
Icl vin icl 1u
Irf vin vrf 0.14u
Venv env 0 {vdd}
Venb enb 0 0

* AMPLIFIER, PASS STAGE AND THE DIVIDER
xea vin 0 vref fby ve vrf iad ea
xpass vin_array 0 ve g vout_array iad icl vrf env enb pass_stage
xstraps vin vin_array vout vout_array pass_straps
Rdivh vout fbx 120k
Rdivl fbx 0 120k
Rdc fbx fby 1meg
Cac fby 0 1

* LOAD
Cout vout nesr {cout}
Resr nesr 0 {esr}
Iload vout 0 {iload}

.option rshunt=1e12
.nodeset v(vout)=1.2
.control
set num_threads=1
save v(g) v(ve) v(vout) v(fby) v(vrf) v(iad)
op
print v(vout) v(g) v(ve) v(fby) v(vrf) v(iad)
ac dec 40 1k 1g
let h = db(v(g)/v(ve))
meas ac h_ref find h at=10k
let h3 = h - h_ref + 3
* a failed meas keeps its old value: the pole is primed with an impossible one and printed only if found
let pole = -1
meas ac pole when h3=0 fall=1
if pole gt 0
  echo "gate_pole_hz = $&pole"
end
wrdata gate_pole.dat h
.endc
.end
