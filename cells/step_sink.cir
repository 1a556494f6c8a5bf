.subckt step_sink VOUT VSS ISK FIRE
* FIRE DRIVER FROM VOUT
XMi1n fb FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls fb low at once as FIRE rises
XMi1p fb FIRE VOUT VOUT sg13_hv_pmos w=0.5u l=5u ng=1 ; weak: fb rises slowly as FIRE falls, so the step ends in 85 to 100 ns
XCfb fb VSS cap_cmim w=8u l=8u ; 0.1 pF that the weak pull-up charges
* MIRROR, 1:220
* The sink's gate is the diode's own node. FIRE low holds it near ground through XMsoff, which takes
* the 10 uA; FIRE high releases it, and the 10 uA charges the sink's gate. No switch has to pass
* the diode's level, and no node floats in either state.
XMsd ISK ISK VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; 10 uA diode, same L as the sink so the ratio holds
XMsoff ISK fb VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; holds the gate well below threshold with the 10 uA: the sink passes under 0.1 uA with FIRE low (block bench)
XMsk VOUT ISK VSS VSS sg13_hv_nmos w=440u l=1u ng=44 ; 220 diodes: 1.97 mA at tt, 1.84 at ss and -20 C, 2.12 at ff and 110 C; its gate charges from the 10 uA, so the step rises in 65 to 90 ns
XCW1 ISK VSS cparasitic C=50f ; gate route across the sink array
.ends
