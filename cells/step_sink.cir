.subckt step_sink VOUT VSS ISK FIRE
* FIRE DRIVER FROM VOUT
XMi1n fb FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; first inverter, one logic load
XMi1p fb FIRE VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1 ; first inverter
XMi2n fd fb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; second inverter drives the switch pair
XMi2p fd fb VOUT VOUT sg13_lv_pmos w=2u l=0.13u ng=1 ; second inverter
* MIRROR, 1:200
XMsd ISK ISK VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; 10 uA diode, same L as the sink so the ratio holds
XMsw ISK fd sg VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; connects the sink gate to the diode while FIRE is high
XMsoff sg fb VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; weak pull-down: the current falls in about 100 ns
XMsk VOUT sg VSS VSS sg13_hv_nmos w=400u l=1u ng=40 ; 200 diodes: 2 mA; its gate charges from 10 uA, so the current rises in about 100 ns
XCW1 sg VSS cparasitic C=50f ; gate route across the sink array
.ends
