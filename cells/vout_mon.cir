.subckt vout_mon VIN VSS VOUT VREF TAP ENV ENB IMT IML RSTN
* VOUT MONITOR, SUPPLIED FROM VIN
* The sequencer runs from VOUT and loses its state when VOUT collapses (a missing output capacitor
* in test mode, or EN raised with TM already high). RSTN holds it in reset while VOUT is below
* 0.96 V: the divider tap TAP is VOUT x 10/16, compared with VREF = 0.6 V. Every stage that must
* act while VOUT is low draws from VIN; only the output inverter runs from VOUT, and its pull-down
* is driven at VIN level, so RSTN is low even with VOUT at 0 V. IMT (1 uA) and IML (0.5 uA) come
* from the bias block and are off with EN low, when ENV and ENB force the reset.
* COMPARATOR, FIRST STAGE
XM1 d1 TAP IMT VIN sg13_hv_pmos w=8u l=1u ng=2 ; tap side: 0.06 uA/sq keeps the pair weakly inverted, which lowers its source for the tail's headroom at low VIN
XM2 o1 VREF IMT VIN sg13_hv_pmos w=8u l=1u ng=2 ; matched to XM1; 150 mV apart in regulation, so a few mV of offset moves the trip by 0.5 %
XM3 d1 d1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; mirror diode on the tap's side: VOUT low gives o1 the whole tail in the sink
XM4 o1 d1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; matched to XM3
XMo1 o1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; EN low: o1 at ground, so XM5 draws nothing
* SECOND STAGE
XM5 IML o1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; VOUT good: o1 near 1.3 V sinks many times IML; VOUT low: o1 at ground, IML pulls the line to VIN
XMo2 IML ENV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; EN low: the line at VIN, RSTN low
* OUTPUT IN THE VOUT DOMAIN
XM7 RSTN IML VOUT VOUT sg13_hv_pmos w=1u l=0.5u ng=1 ; thick oxide: its gate swings to VIN; off whenever the line is above VOUT
XM8 RSTN IML VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; holds RSTN low from a VIN-level gate, with VOUT anywhere from 0 V up
.ends
