v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VOUT MONITOR, SUPPLIED FROM VIN} 40 -720 0 0 0.4 0.4 {}
T {The sequencer runs from VOUT and loses its state when VOUT collapses (a missing output capacitor in test mode,
or EN raised with TM already high). RSTN holds it in reset while VOUT is below 0.96 V: the divider tap TAP is
VOUT x 10/16, compared with VREF = 0.6 V. Every stage that must act while VOUT is low draws from VIN; only the
output inverter runs from VOUT, and its pull-down is driven at VIN level, so RSTN is low even with VOUT at 0 V.
IMT (1 uA) and IML (0.5 uA) come from the bias block and are off with EN low, when ENV and ENB force the reset.} 40 -670 0 0 0.2 0.2 {}
T {COMPARATOR, FIRST STAGE} 40 -500 0 0 0.4 0.4 {}
T {SECOND STAGE} 900 -500 0 0 0.4 0.4 {}
T {OUTPUT IN THE VOUT DOMAIN} 1300 -500 0 0 0.4 0.4 {}
N 40 -420 1120 -420 {}
N 40 200 1600 200 {}
N 1300 -340 1600 -340 {}
C {iopin.sym} 40 -420 0 1 {name=p1 lab=VIN}
C {iopin.sym} 40 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1600 -340 0 0 {name=p3 lab=VOUT}
C {iopin.sym} 40 -360 0 1 {name=p4 lab=VREF}
C {iopin.sym} 40 -200 0 1 {name=p5 lab=TAP}
C {iopin.sym} 1000 -250 0 1 {name=p6 lab=ENV}
C {iopin.sym} 740 -40 0 1 {name=p7 lab=ENB}
C {iopin.sym} 40 -320 0 1 {name=p8 lab=IMT}
C {iopin.sym} 1200 -380 0 1 {name=p9 lab=IML}
C {iopin.sym} 1600 -150 0 0 {name=p10 lab=RSTN}

N 40 -320 450 -320 {}
N 450 -320 450 -280 {}
N 320 -280 580 -280 {}
N 320 -280 320 -230 {}
N 580 -280 580 -230 {}
N 40 -200 280 -200 {}
N 40 -360 660 -360 {}
N 660 -360 660 -200 {}
N 660 -200 620 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M1 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -200 330 -200 {}
N 330 -200 330 -250 {}
C {lab_pin.sym} 330 -250 0 1 {name=l1 sig_type=std_logic lab=VIN}
T {tap side: 0.06 uA/sq keeps
the pair weakly inverted, which
lowers its source for the tail's
headroom at low VIN} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 1 {name=M2 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -200 570 -200 {}
N 570 -200 570 -250 {}
C {lab_pin.sym} 570 -250 0 0 {name=l2 sig_type=std_logic lab=VIN}
T {matched to M1; 150 mV apart
in regulation, so a few mV of
offset moves the trip by 0.5 %} 680 -240 0 0 0.2 0.2 {}

N 320 -170 320 -70 {}
N 320 -110 400 -110 {}
N 400 -110 400 -40 {}
N 360 -40 540 -40 {}
C {lab_wire.sym} 360 -110 0 0 {name=l3 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -40 0 1 {name=M3 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -40 310 -40 {}
N 310 -40 310 -10 {}
N 310 -10 320 -10 {}
N 320 -10 320 200 {}
T {mirror diode on the tap's side:
VOUT low gives o1 the whole
tail in the sink} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -40 0 0 {name=M4 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -40 590 -40 {}
N 590 -40 590 -10 {}
N 590 -10 580 -10 {}
N 580 -10 580 200 {}
T {matched to M3} 600 10 0 0 0.2 0.2 {}

N 580 -170 580 -70 {}
N 580 -120 1000 -120 {}
N 1000 -120 1000 -40 {}
N 1000 -40 1040 -40 {}
C {lab_wire.sym} 700 -120 0 0 {name=l4 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=Mo1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -70 820 -120 {}
N 780 -40 740 -40 {}
N 820 -40 830 -40 {}
N 830 -40 830 -10 {}
N 830 -10 820 -10 {}
N 820 -10 820 200 {}
T {EN low: o1 at ground,
so M5 draws nothing} 840 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -40 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 -40 1090 -40 {}
N 1090 -40 1090 -10 {}
N 1090 -10 1080 -10 {}
N 1080 -10 1080 200 {}
T {VOUT good: o1 near 1.3 V sinks
many times IML; VOUT low: o1 at
ground, IML pulls the line to VIN} 1100 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -250 0 0 {name=Mo2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 -280 1080 -420 {}
N 1080 -250 1090 -250 {}
N 1090 -250 1090 -280 {}
N 1090 -280 1080 -280 {}
N 1040 -250 1000 -250 {}
T {EN low: the line at VIN,
RSTN low} 880 -320 0 0 0.2 0.2 {}
N 1080 -220 1080 -70 {}
N 1080 -150 1360 -150 {}
N 1200 -380 1200 -150 {}

N 1360 -250 1360 -40 {}
N 1360 -250 1380 -250 {}
N 1360 -40 1380 -40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=M7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -280 1420 -340 {}
N 1420 -250 1430 -250 {}
N 1430 -250 1430 -280 {}
N 1430 -280 1420 -280 {}
T {thick oxide: its gate swings
to VIN; off whenever the line
is above VOUT} 1520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=M8 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 -40 1430 -40 {}
N 1430 -40 1430 -10 {}
N 1430 -10 1420 -10 {}
N 1420 -10 1420 200 {}
T {holds RSTN low from a
VIN-level gate, with VOUT
anywhere from 0 V up} 1520 -70 0 0 0.2 0.2 {}
N 1420 -220 1420 -70 {}
N 1420 -150 1600 -150 {}
