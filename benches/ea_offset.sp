* error amplifier alone: input offset FB - VREF where VE reaches Mn's gate level for a 1 mA load
.param iad=0.281u irf=0.14u icl=1u imn=10u rsource=100meg

* SUPPLY AND INPUTS
Vin vin_s 0 {vdd}
Rin vin_s vin 0.1
Vref vref_s 0 0.6
Rref vref_s vref 10k
* swept; 60 kohm is the divider's R1 || R2 seen from its tap
Vfb fb_s 0 0.6
Rfb fb_s fb 60k

* ADAPTIVE LINE AT A 1 MA LOAD
* 0.281 uA is XMnb's current at the line's level in the core at 1 mA, and the levels below are the
* lines' levels there (offset bench's circuit, tt, schematic, no mismatch). Each current comes from a
* source with 100 Mohm across it, the output resistance of the PMOS copy that feeds the line; the
* source is trimmed by that resistor's current at the line's level.
Iad vin iad {iad - (vdd - 0.6)/rsource}
Rad vin iad {rsource}
Icl vin icl {icl - (vdd - 1.07)/rsource}
Rcl vin icl {rsource}
XMcld icl icl 0 0 sg13_hv_nmos w=1u l=10u ng=1

* REPLICA OF MN, AS IN THE PASS STAGE
Irf vin vrf {irf - (vdd - 0.56)/rsource}
Rrf vin vrf {rsource}
XMrep vrf vrf 0 0 sg13_hv_nmos w=2u l=0.5u ng=1
XCrep vrf 0 cap_cmim w=26u l=26u

* AMPLIFIER
xdut vin 0 vref fb ve vrf iad ea

* NEXT STAGE: MN WITH ITS CASCODE AND MD, AND THE WIRE TO IT
XCWve ve 0 cparasitic C=20f
XMn nx ve 0 0 sg13_hv_nmos w=100u l=0.5u ng=50
XMcl g icl nx 0 sg13_hv_nmos w=20u l=1u ng=2
XMd g g vin vin sg13_hv_pmos w=15u l=0.45u ng=2

* BALANCE LEVEL
* Mn's gate level at 10 uA, Md's current with a 1 mA load (K = 100), from a diode-connected copy
Ibal vin vbal {imn - (vdd - 0.58)/rsource}
Rbal vin vbal {rsource}
XMbal vbal vbal 0 0 sg13_hv_nmos w=100u l=0.5u ng=50

.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save fb vref ve vbal
dc vfb 0.58 0.62 100u
let over = v(ve) - v(vbal)
meas dc fb_balance find v(fb) when over=0
let vos = (fb_balance - v(vref)[0])*1000
echo "vos_mv = $&vos"
.endc
.end
