v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/vout_mon.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=VOUT}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=VREF}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=TAP}
C {iopin.sym} 800 -160 0 0 {name=p6 lab=ENV}
C {iopin.sym} 960 -160 0 0 {name=p7 lab=ENB}
C {iopin.sym} 1120 -160 0 0 {name=p8 lab=IMT}
C {iopin.sym} 1280 -160 0 0 {name=p9 lab=IML}
C {iopin.sym} 1440 -160 0 0 {name=p10 lab=RSTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=IMT}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {tap side: 0.06 uA/sq keeps the pair weakly inverted, which lowers its source for the tail's headroom at low VIN} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=IMT}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {matched to XM1; 150 mV apart in regulation, so a few mV of offset moves the trip by 0.5 %} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M3 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {mirror diode on the tap's side: VOUT low gives o1 the whole tail in the sink} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1460 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matched to XM3} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=Mo1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1940 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {EN low: o1 at ground, so XM5 draws nothing} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 sig_type=std_logic lab=IML}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {VOUT good: o1 near 1.3 V sinks many times IML; VOUT low: o1 at ground, IML pulls the line to VIN} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=Mo2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=IML}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VIN}
T {EN low: the line at VIN, RSTN low} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 220 0 0 {name=M7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l29 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 460 220 0 0 {name=l30 sig_type=std_logic lab=IML}
C {lab_pin.sym} 500 190 0 0 {name=l31 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 220 0 0 {name=l32 sig_type=std_logic lab=VOUT}
T {thick oxide: its gate swings to VIN; off whenever the line is above VOUT} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 220 0 0 {name=M8 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l33 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=IML}
C {lab_pin.sym} 980 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {holds RSTN low from a VIN-level gate, with VOUT anywhere from 0 V up} 940 270 0 0 0.2 0.2 {}
