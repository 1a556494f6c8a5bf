.subckt step_sink VOUT VSS ISK FIRE
* FIRE DRIVER FROM VOUT
XMi1n fb FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; first inverter, one logic load
XMi1p fb FIRE VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1 ; first inverter
XMi2n fd fb VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 ; thick oxide, long: the switch's gate falls slowly, so the current falls in 72 to 79 ns at tt, ss_cold and ff_hot
XMi2p fd fb VOUT VOUT sg13_lv_pmos w=0.5u l=1u ng=1 ; small, fast pull-up: the current rises in 62 to 78 ns at tt, ss_cold and ff_hot
* MIRROR, 1:220
* The sink's gate stays on the diode and the switch sits in its source, so the gate never has to be
* passed through a switch at the diode's level. Currents and edges: step_sink bench, schematic, no
* mismatch.
XMsd ISK ISK sd VSS sg13_hv_nmos w=2u l=1u ng=1 ; 10 uA diode, same L as the sink so the ratio holds
XMsdsw sd VOUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; on whenever VOUT is up: the same drop as the sink's switch at the same density
XMsk VOUT ISK ss VSS sg13_hv_nmos w=440u l=1u ng=44 ; 220 diodes: 1.93 mA at tt, 1.80 at ss_cold, 2.10 at ff_hot
XMssw ss fd VSS VSS sg13_lv_nmos w=220u l=0.13u ng=44 ; source switch, 220 times the diode's: about 5 mV at 2 mA
XMkeep ss VOUT VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ; keeper: with FIRE low the sink's source must not float; the sink then passes 0.28 to 1.10 uA in test mode, against the 0.1 mA load
XCW1 ISK VSS cparasitic C=50f ; gate route across the sink array
.ends
