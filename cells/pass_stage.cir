.subckt pass_stage VIN VSS VE G VOUT IAD ICL VRF ENV ENB
* PASS DEVICE AND ITS MIRROR, K = 100
XMp VOUT G VIN VIN sg13_hv_pmos w=1500u l=0.45u ng=200 ; 200 fingers of 7.5 um: 300 mV dropout at 5 mA with G at 0.47 V, ss cold
XMd G G VIN VIN sg13_hv_pmos w=15u l=0.45u ng=2 ; two fingers of Mp: K = 100
XMcp IAD G VIN VIN sg13_hv_pmos w=0.6u l=0.65u ng=1 ; adaptive copy, about Md/36
* TRANSCONDUCTOR AND INRUSH CLAMP
XMcl G ICL nx VSS sg13_hv_nmos w=20u l=1u ng=2 ; cascode on Mn, saturates at 200 uA (4 x the 5 mA value)
XMn nx VE VSS VSS sg13_hv_nmos w=100u l=0.5u ng=50 ; 50 fingers of the replica: weak inversion up to 50 uA
XMcld ICL ICL VSS VSS sg13_hv_nmos w=1u l=10u ng=1 ; ICL diode, 1/200 of the clamp's W/L
* REPLICA OF MN
XMrep VRF VRF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; one finger of Mn at 0.14 uA: Mn's gate level at a 0.7 mA load
XCrep VRF VSS cap_cmim w=26u l=26u ; 1 pF holds the level against the gain pair's coupling, 0.25 us with the diode
* ENABLE
XMgoff G ENV VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 ; pulls G to VIN with EN low
XMeoff VE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; holds Mn off with EN low
XMcoff ICL ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; clamp gate low with EN low
XCW1 G VSS cparasitic C=200f ; gate wiring across the pass array
.ends
