.subckt bias VIN VSS IBIAS EN TM ENV ENB IFL ICL IRF IWC ISK IMT IML
* ENABLE BUFFERS
XMen1n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; trips well below 1.1 V
XMen1p ENB EN VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 ; weak, so EN at 1.1 V draws little from VIN
XMen2n ENV ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; second stage, full VIN swing
XMen2p ENV ENB VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 ; second stage
* REFERENCE DIODE AND PMOS LINE
XMb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=2 ; 1 uA at about 0.75 V, two 1 um units
XMb0off IBIAS ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; EN low: takes the pin current and grounds every mirror gate
XMleg pbias IBIAS VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; one unit: 0.5 uA into the PMOS line
XMpd pbias pbias VIN VIN sg13_hv_pmos w=2u l=4u ng=1 ; PMOS line diode
XMpoff pbias ENV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; EN low: every PMOS output off
* LOOP CURRENTS
XMfl IFL pbias VIN VIN sg13_hv_pmos w=0.5u l=50u ng=1 ; EA floor, about 10 nA: 1 % of the line at 5 mA
XMcl ICL pbias VIN VIN sg13_hv_pmos w=4u l=4u ng=2 ; clamp reference, 1 uA
XMrf IRF pbias VIN VIN sg13_hv_pmos w=1u l=7u ng=1 ; 0.14 uA into the replica of Mn: Md's 7 uA at 0.7 mA over Mn's 50 fingers
* VOUT MONITOR CURRENTS
XMmt IMT pbias VIN VIN sg13_hv_pmos w=4u l=4u ng=2 ; 1 uA tail of the VOUT monitor's comparator, as XMcl
XMml IML pbias VIN VIN sg13_hv_pmos w=2u l=4u ng=1 ; 0.5 uA load of its second stage, as the line diode
* START-UP KICK
* The amplifier's bias line is slow by design (its capacitor filters the adaptive current), so
* the floor alone would take about 0.4 ms to charge it. For about 25 us after EN rises, XMkk
* adds a few microamperes to the floor.
XMkk kx sk VIN VIN sg13_hv_pmos w=1u l=8u ng=1 ; about 2.5 uA at full gate drive
XMke IFL ENB kx VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; EN low: the armed kick must not feed the line
XMkc sk pbias VIN VIN sg13_hv_pmos w=1u l=30u ng=1 ; 33 nA ramps sk at 0.03 V/us: the kick lasts about 25 us, so the cascode bias lines charge at ss and -20 C
XCk sk VSS cap_cmim w=26u l=26u ; 1 pF
XMkd sk ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; EN low: rearms the kick
XMaoff IFL ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; EN low: empties the amplifier's bias line, whose capacitor would hold it on for ms

* TEST-MODE LEVEL SHIFT
XMlsl tmb pbias VIN VIN sg13_hv_pmos w=1u l=20u ng=1 ; 50 nA pull-up: no static current with TM low
XMlsn tmb TM lsx VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; TM is 1.2 V logic
XMlse lsx ENV VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; EN low: XMlsoff holds tmb high, so this leg must not fight it
XMlsoff tmb ENV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; holds tmb high with EN low
XMtvn tmv tmb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; TM in the VIN domain
XMtvp tmv tmb VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; TM in the VIN domain
* TEST-MODE CURRENTS
XMtleg ptm IBIAS tsw VSS sg13_hv_nmos w=2u l=4u ng=2 ; 1 uA into the test-mode line
XMtsw tsw TM VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; leg switched by TM
XMtd ptm ptm VIN VIN sg13_hv_pmos w=2u l=2u ng=1 ; test-mode line diode
XMtoff1 ptm tmv VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; TM low: outputs off
XMtoff2 ptm ENV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; EN low: outputs off
XMiwc IWC ptm VIN VIN sg13_hv_pmos w=4u l=2u ng=2 ; 2 uA to the window comparator
XMisk ISK ptm VIN VIN sg13_hv_pmos w=20u l=2u ng=10 ; 10 uA to the step sink
.ends
