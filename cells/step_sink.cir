.subckt step_sink VOUT VSS ISK FIRE
* FIRE DRIVER FROM VOUT
XMi1n fb FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; first inverter, one logic load
XMi1p fb FIRE VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1 ; first inverter
XMi2n fd fb VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 ; thick oxide, long: the switch's gate falls slowly, so the step ends in 70 to 80 ns at every corner
XMi2p fd fb VOUT VOUT sg13_lv_pmos w=0.5u l=1u ng=1 ; small, fast pull-up: the current then rises in 61 to 77 ns (block bench)
* MIRROR, 1:220
* The sink's gate stays on the diode and the switch sits in its source, so the gate never has to be
* passed through a switch at the diode's level.
XMsd ISK ISK sd VSS sg13_hv_nmos w=2u l=1u ng=1 ; 10 uA diode, same L as the sink so the ratio holds
XMsdsw sd VOUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; on whenever VOUT is up: the same drop as the sink's switch at the same density
XMsk VOUT ISK ss VSS sg13_hv_nmos w=440u l=1u ng=44 ; 220 diodes: 1.99 mA at tt, 1.87 at ss and -20 C, 2.13 at ff and 110 C (block bench)
XMssw ss fd VSS VSS sg13_lv_nmos w=220u l=0.13u ng=44 ; source switch, 220 times the diode's: about 5 mV at 2 mA
XMkeep ss VOUT VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ; keeper: with FIRE low the sink's source must not float; the sink then passes 0.3 to 1.1 uA in test mode (block bench), against the 0.1 mA load
XCW1 ISK VSS cparasitic C=50f ; gate route across the sink array
.ends
