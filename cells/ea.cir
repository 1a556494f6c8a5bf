.subckt ea VIN VSS VREF FB VE VRF IAD
* REFERENCE INPUT FILTER
* The tail node moves with the adaptive bias and reaches both gates through the pair's
* gate-source capacitance. VREF is given the same impedance as the divider tap, so that
* coupling stays common-mode.
XRf1 VREF rf1 VSS rppd w=2u l=115u b=0 ; 15 kohm, the divider's unit
XRf2 rf1 rf2 VSS rppd w=2u l=115u b=0 ; unit
XRf3 rf2 rf3 VSS rppd w=2u l=115u b=0 ; unit
XRf4 rf3 vrefi VSS rppd w=2u l=115u b=0 ; four units: 60 kohm, as R1 || R2 of the divider
XCrf vrefi VSS cap_cmim w=24u l=24u ; 0.86 pF, as the divider's CBYP
* BIAS LINES
XMnb IAD IAD VSS VSS sg13_hv_nmos w=4u l=3u ng=1 ; line diode, one unit: 0.85 uA at 5 mA, its low gm sets the line's pole with XMcl
XMcl VSS IAD VSS VSS sg13_hv_nmos w=50u l=50u ng=5 ; 7.5 pF gate capacitance: the bias follows the load within a few us but not the loop's signals above 300 kHz at 5 mA
XMnp pb IAD VSS VSS sg13_hv_nmos w=40u l=3u ng=10 ; 10 units into the PMOS line
XMpb pb pb VIN VIN sg13_hv_pmos w=32u l=1u ng=8 ; PMOS line diode, short for a fast line
* CASCODE BIAS
XMcnbp vcn pb VIN VIN sg13_hv_pmos w=1u l=4u ng=1 ; 1/16 of a PMOS unit: 50 nA at 5 mA keeps the diode's gm low
XMcnd vcn vcn VSS VSS sg13_hv_nmos w=1u l=40u ng=1 ; dense diode: fold nodes above the sinks' saturation at every load
XMccn VSS vcn VSS VSS sg13_hv_nmos w=20u l=20u ng=1 ; 1.2 pF: keeps the loop's signals off the cascode gates, still charged within microseconds by the start-up kick
XMcpbn vcp IAD VSS VSS sg13_hv_nmos w=1u l=12u ng=1 ; 1/16 of an NMOS unit into the PMOS cascode diode
XMcpd vcp vcp VIN VIN sg13_hv_pmos w=1u l=40u ng=1 ; dense diode so the mirror keeps its drain headroom
XMccp VIN vcp VIN VIN sg13_hv_pmos w=20u l=20u ng=1 ; 1.2 pF to VIN, as XMccn
* TAILS
XMt1 t1 pb VIN VIN sg13_hv_pmos w=64u l=1u ng=16 ; 16 units: 14 uA at 5 mA, 0.2 uA/sq for headroom at VIN 1.49 V
XMt2 t2 pb VIN VIN sg13_hv_pmos w=9u l=2.4u ng=1 ; 1/17 of the input tail: A = 17 at balance, near 40 at the ends of the load range, where VE sits 66 mV from VRF
* INPUT PAIR, WEAK INVERSION
XMi1 f1 vrefi t1 VIN sg13_hv_pmos w=600u l=1.5u ng=60 ; 900 um2 for 0.21 mV pair mismatch; 17 nA/sq at 5 mA keeps gm/Id flat. Well at VIN: the tail node must not drag the gates
XMi2 f2 FB t1 VIN sg13_hv_pmos w=600u l=1.5u ng=60 ; matched to XMi1
* GAIN-SETTING PAIR
* The second pair compares VE with VRF, the gate of a replica of Mn at the current of a 0.7 mA
* load (the log-centre of the load range). Its transconductance sets A, and at DC it pulls VE
* to the level that Mn needs there, whatever the threshold and temperature.
XMj1 f1 VRF t2 t2 sg13_hv_pmos w=15u l=1.5u ng=1 ; at the input pair's current density
XMj2 f2 VE t2 t2 sg13_hv_pmos w=15u l=1.5u ng=1 ; its offset is divided by A at the input
* FOLDING SINKS AND CASCODES
XMs1 f1 IAD VSS VSS sg13_hv_nmos w=48u l=3u ng=12 ; 12 units: 16 uA at 5 mA, the tails' half plus 20 % for the cascodes; 144 um2 for matching
XMs2 f2 IAD VSS VSS sg13_hv_nmos w=48u l=3u ng=12 ; matched to XMs1
XMc1 d vcn f1 VSS sg13_hv_nmos w=20u l=1u ng=2 ; wide so its gate-source drop stays small
XMc2 VE vcn f2 VSS sg13_hv_nmos w=20u l=1u ng=2 ; matched to XMc1
* PMOS CASCODE MIRROR LOAD
XMpm1 p1 d VIN VIN sg13_hv_pmos w=4u l=2u ng=1 ; small gate area: its pole turns the cascodes' common-mode into output current
XMpm2 p2 d VIN VIN sg13_hv_pmos w=4u l=2u ng=1 ; matched to XMpm1
XMpc1 d vcp p1 VIN sg13_hv_pmos w=8u l=1u ng=1 ; cascode
XMpc2 VE vcp p2 VIN sg13_hv_pmos w=8u l=1u ng=1 ; cascode
* OUTPUT NODE
XCve VE VSS cap_cmim w=12u l=12u ; 0.22 pF: the amplifier pole below the gate pole, near the loop budget's 4 x UGF; the loopgain runs give PM 65 to 109 degrees over the window, 6 to 12 with the 40 nF part
.ends
