v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/window_comp.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VOUT}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=VSS}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=G}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=GF}
C {iopin.sym} 800 -160 0 0 {name=p6 lab=VREF}
C {iopin.sym} 960 -160 0 0 {name=p7 lab=IWC}
C {iopin.sym} 1120 -160 0 0 {name=p8 lab=TM}
C {iopin.sym} 1280 -160 0 0 {name=p9 lab=HI}
C {iopin.sym} 1440 -160 0 0 {name=p10 lab=LO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IWC}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IWC 2 uA diode for the tails, 4 units of 0.5 uA} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MB1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l5 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 500 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {holds every tail off with TM low} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MB2 w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 uA into the VIN tail diode} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MB3 w=40u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VIN}
T {tail diode, density of the tails} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MB4 w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 1940 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {2 uA into the VOUT bias diode} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MB5 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l21 sig_type=std_logic lab=PV}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=PV}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VOUT}
T {VOUT bias diode} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MB6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=PV}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=TM}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VOUT}
T {pulls the VOUT bias off with TM low} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=MB7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l29 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 460 220 0 0 {name=l30 sig_type=std_logic lab=TM}
C {lab_pin.sym} 500 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {TM inverter} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=MB8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l33 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=TM}
C {lab_pin.sym} 980 190 0 0 {name=l35 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 980 220 0 0 {name=l36 sig_type=std_logic lab=VOUT}
T {TM inverter} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=MRT w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1420 220 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1460 190 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 220 0 0 {name=l40 sig_type=std_logic lab=VIN}
T {0.5 uA tail, density of the comparator tails} 1420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 220 0 0 {name=MRA w=10u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=l41 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 1900 220 0 0 {name=l42 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1940 190 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1940 220 0 0 {name=l44 sig_type=std_logic lab=TAIL}
T {VREF input, weak inversion for headroom at 0.6 V} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 220 0 0 {name=MRB w=10u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=l45 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 2380 220 0 0 {name=l46 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2420 190 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 220 0 0 {name=l48 sig_type=std_logic lab=TAIL}
T {SET input, matched to XMRA} 2380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MRC w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {mirror load diode} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 440 0 0 {name=MRD w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 410 0 0 {name=l53 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 460 440 0 0 {name=l54 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 500 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {mirror load, drives the sink line} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 440 0 0 {name=MRN w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l57 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 940 440 0 0 {name=l58 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 980 470 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 440 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {2 uA, four sink units: the sinks copy it} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=MRP w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l61 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 440 0 0 {name=l62 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1460 410 0 0 {name=l63 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 440 0 0 {name=l64 sig_type=std_logic lab=VIN}
T {2 uA diode, two units, wide so XMRN stays saturated} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 440 0 0 {name=MRM w=36u l=4u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l65 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1900 440 0 0 {name=l66 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1940 410 0 0 {name=l67 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1940 440 0 0 {name=l68 sig_type=std_logic lab=VIN}
T {9 uA into the 23 units, nine units} 1900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 440 0 0 {name=RR1 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l69 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2400 470 0 0 {name=l70 sig_type=std_logic lab=R1}
T {offset resistor unit} 2380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RR2 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l71 sig_type=std_logic lab=R1}
C {lab_pin.sym} 0 690 0 0 {name=l72 sig_type=std_logic lab=R2}
T {offset resistor unit} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 660 0 0 {name=RR3 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l73 sig_type=std_logic lab=R2}
C {lab_pin.sym} 480 690 0 0 {name=l74 sig_type=std_logic lab=R3}
T {offset resistor unit} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=RR4 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l75 sig_type=std_logic lab=R3}
C {lab_pin.sym} 960 690 0 0 {name=l76 sig_type=std_logic lab=R4}
T {offset resistor unit} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 660 0 0 {name=RR5 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 630 0 0 {name=l77 sig_type=std_logic lab=R4}
C {lab_pin.sym} 1440 690 0 0 {name=l78 sig_type=std_logic lab=R5}
T {offset resistor unit} 1420 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 660 0 0 {name=RR6 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l79 sig_type=std_logic lab=R5}
C {lab_pin.sym} 1920 690 0 0 {name=l80 sig_type=std_logic lab=R6}
T {offset resistor unit} 1900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 660 0 0 {name=RR7 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 630 0 0 {name=l81 sig_type=std_logic lab=R6}
C {lab_pin.sym} 2400 690 0 0 {name=l82 sig_type=std_logic lab=R7}
T {offset resistor unit} 2380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RR8 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l83 sig_type=std_logic lab=R7}
C {lab_pin.sym} 0 910 0 0 {name=l84 sig_type=std_logic lab=R8}
T {offset resistor unit} -20 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 880 0 0 {name=RR9 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l85 sig_type=std_logic lab=R8}
C {lab_pin.sym} 480 910 0 0 {name=l86 sig_type=std_logic lab=R9}
T {offset resistor unit} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=RR10 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 850 0 0 {name=l87 sig_type=std_logic lab=R9}
C {lab_pin.sym} 960 910 0 0 {name=l88 sig_type=std_logic lab=R10}
T {offset resistor unit} 940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 880 0 0 {name=RR11 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 850 0 0 {name=l89 sig_type=std_logic lab=R10}
C {lab_pin.sym} 1440 910 0 0 {name=l90 sig_type=std_logic lab=R11}
T {offset resistor unit} 1420 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 880 0 0 {name=RR12 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 850 0 0 {name=l91 sig_type=std_logic lab=R11}
C {lab_pin.sym} 1920 910 0 0 {name=l92 sig_type=std_logic lab=R12}
T {offset resistor unit} 1900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 880 0 0 {name=RR13 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l93 sig_type=std_logic lab=R12}
C {lab_pin.sym} 2400 910 0 0 {name=l94 sig_type=std_logic lab=R13}
T {offset resistor unit} 2380 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RR14 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l95 sig_type=std_logic lab=R13}
C {lab_pin.sym} 0 1130 0 0 {name=l96 sig_type=std_logic lab=R14}
T {offset resistor unit} -20 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1100 0 0 {name=RR15 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l97 sig_type=std_logic lab=R14}
C {lab_pin.sym} 480 1130 0 0 {name=l98 sig_type=std_logic lab=R15}
T {offset resistor unit} 460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=RR16 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l99 sig_type=std_logic lab=R15}
C {lab_pin.sym} 960 1130 0 0 {name=l100 sig_type=std_logic lab=R16}
T {offset resistor unit} 940 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1100 0 0 {name=RR17 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 0 {name=l101 sig_type=std_logic lab=R16}
C {lab_pin.sym} 1440 1130 0 0 {name=l102 sig_type=std_logic lab=R17}
T {offset resistor unit} 1420 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1100 0 0 {name=RR18 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l103 sig_type=std_logic lab=R17}
C {lab_pin.sym} 1920 1130 0 0 {name=l104 sig_type=std_logic lab=R18}
T {offset resistor unit} 1900 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1100 0 0 {name=RR19 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l105 sig_type=std_logic lab=R18}
C {lab_pin.sym} 2400 1130 0 0 {name=l106 sig_type=std_logic lab=R19}
T {offset resistor unit} 2380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RR20 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l107 sig_type=std_logic lab=R19}
C {lab_pin.sym} 0 1350 0 0 {name=l108 sig_type=std_logic lab=R20}
T {offset resistor unit} -20 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1320 0 0 {name=RR21 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l109 sig_type=std_logic lab=R20}
C {lab_pin.sym} 480 1350 0 0 {name=l110 sig_type=std_logic lab=R21}
T {offset resistor unit} 460 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1320 0 0 {name=RR22 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l111 sig_type=std_logic lab=R21}
C {lab_pin.sym} 960 1350 0 0 {name=l112 sig_type=std_logic lab=R22}
T {offset resistor unit} 940 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1320 0 0 {name=RR23 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 1290 0 0 {name=l113 sig_type=std_logic lab=R22}
C {lab_pin.sym} 1440 1350 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {offset resistor unit} 1420 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1320 0 0 {name=CR w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1920 1290 0 0 {name=l115 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1920 1350 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {2.4 pF, the loop's dominant pole} 1900 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1320 0 0 {name=MIU w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1350 0 0 {name=l117 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2380 1320 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1290 0 0 {name=l119 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 1320 0 0 {name=l120 sig_type=std_logic lab=VIN}
T {weak pull-up, draws only while IWC flows} 2380 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MID w=2u l=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l121 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} -20 1540 0 0 {name=l122 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 20 1570 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {1 uA, two units, over three times the pull-up} -20 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1540 0 0 {name=MIC w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1510 0 0 {name=l125 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 460 1540 0 0 {name=l126 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 500 1570 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1540 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {holds the sinks off while IWC is off} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1540 0 0 {name=MTH w=320u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l129 sig_type=std_logic lab=TH}
C {lab_pin.sym} 940 1540 0 0 {name=l130 sig_type=std_logic lab=PB}
C {lab_pin.sym} 980 1510 0 0 {name=l131 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 1540 0 0 {name=l132 sig_type=std_logic lab=VIN}
T {16 uA tail, weak inversion so it saturates at about 0.1 V} 940 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1540 0 0 {name=RAH w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 1510 0 0 {name=l133 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1440 1570 0 0 {name=l134 sig_type=std_logic lab=SAH}
T {2.86 kohm offset resistor, G side} 1420 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1540 0 0 {name=RBH w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 1510 0 0 {name=l135 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1920 1570 0 0 {name=l136 sig_type=std_logic lab=SBH}
T {2.86 kohm offset resistor, GF side} 1900 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1540 0 0 {name=MAH w=480u l=1u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l137 sig_type=std_logic lab=DAH}
C {lab_pin.sym} 2380 1540 0 0 {name=l138 sig_type=std_logic lab=G}
C {lab_pin.sym} 2420 1510 0 0 {name=l139 sig_type=std_logic lab=SAH}
C {lab_pin.sym} 2420 1540 0 0 {name=l140 sig_type=std_logic lab=SAH}
T {input on G, 480 um2 for 0.3 mV sigma, 50x below the pass density} 2380 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MBH w=480u l=1u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l141 sig_type=std_logic lab=DBH}
C {lab_pin.sym} -20 1760 0 0 {name=l142 sig_type=std_logic lab=GF}
C {lab_pin.sym} 20 1730 0 0 {name=l143 sig_type=std_logic lab=SBH}
C {lab_pin.sym} 20 1760 0 0 {name=l144 sig_type=std_logic lab=SBH}
T {input on GF, matched to XMAH} -20 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1760 0 0 {name=LAH w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=l145 sig_type=std_logic lab=DAH}
C {lab_pin.sym} 480 1790 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {75 kohm load, 0.45 V at 6 uA} 460 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1760 0 0 {name=LBH w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 1730 0 0 {name=l147 sig_type=std_logic lab=DBH}
C {lab_pin.sym} 960 1790 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {75 kohm load, matched to XLAH} 940 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1760 0 0 {name=MOH w=6u l=16u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 0 {name=l149 sig_type=std_logic lab=SBH}
C {lab_pin.sym} 1420 1760 0 0 {name=l150 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1460 1790 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1760 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {IOFF 3 uA, six units} 1420 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1760 0 0 {name=MHH w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1730 0 0 {name=l153 sig_type=std_logic lab=NHH}
C {lab_pin.sym} 1900 1760 0 0 {name=l154 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1940 1790 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1760 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {IH 0.5 uA, one unit, steered for hysteresis} 1900 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1760 0 0 {name=SBH w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 0 {name=l157 sig_type=std_logic lab=SBH}
C {lab_pin.sym} 2380 1760 0 0 {name=l158 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2420 1790 0 0 {name=l159 sig_type=std_logic lab=NHH}
C {lab_pin.sym} 2420 1760 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {IH to the GF side while HI is low} 2380 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=SAH w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l161 sig_type=std_logic lab=SAH}
C {lab_pin.sym} -20 1980 0 0 {name=l162 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 2010 0 0 {name=l163 sig_type=std_logic lab=NHH}
C {lab_pin.sym} 20 1980 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {IH to the G side while HI is high, edge falls to 7 mV} -20 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1980 0 0 {name=T2H w=6u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2010 0 0 {name=l165 sig_type=std_logic lab=T2H}
C {lab_pin.sym} 460 1980 0 0 {name=l166 sig_type=std_logic lab=PV}
C {lab_pin.sym} 500 1950 0 0 {name=l167 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 1980 0 0 {name=l168 sig_type=std_logic lab=VOUT}
T {second stage tail, 6 uA} 460 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1980 0 0 {name=PAH w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2010 0 0 {name=l169 sig_type=std_logic lab=XAH}
C {lab_pin.sym} 940 1980 0 0 {name=l170 sig_type=std_logic lab=DAH}
C {lab_pin.sym} 980 1950 0 0 {name=l171 sig_type=std_logic lab=T2H}
C {lab_pin.sym} 980 1980 0 0 {name=l172 sig_type=std_logic lab=T2H}
T {second stage pair, 1 mV sigma over a first-stage gain of 8} 940 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1980 0 0 {name=PBH w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2010 0 0 {name=l173 sig_type=std_logic lab=Y2H}
C {lab_pin.sym} 1420 1980 0 0 {name=l174 sig_type=std_logic lab=DBH}
C {lab_pin.sym} 1460 1950 0 0 {name=l175 sig_type=std_logic lab=T2H}
C {lab_pin.sym} 1460 1980 0 0 {name=l176 sig_type=std_logic lab=T2H}
T {second stage pair} 1420 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1980 0 0 {name=NAH w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1950 0 0 {name=l177 sig_type=std_logic lab=XAH}
C {lab_pin.sym} 1900 1980 0 0 {name=l178 sig_type=std_logic lab=XAH}
C {lab_pin.sym} 1940 2010 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1980 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {mirror load diode, 16 um2 for matching} 1900 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1980 0 0 {name=NBH w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1950 0 0 {name=l181 sig_type=std_logic lab=Y2H}
C {lab_pin.sym} 2380 1980 0 0 {name=l182 sig_type=std_logic lab=XAH}
C {lab_pin.sym} 2420 2010 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1980 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {mirror load} 2380 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=N3H w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l185 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} -20 2200 0 0 {name=l186 sig_type=std_logic lab=Y2H}
C {lab_pin.sym} 20 2230 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {third stage, small gate so Y2H slews fast} -20 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=P3H w=6u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2230 0 0 {name=l189 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} 460 2200 0 0 {name=l190 sig_type=std_logic lab=PV}
C {lab_pin.sym} 500 2170 0 0 {name=l191 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 2200 0 0 {name=l192 sig_type=std_logic lab=VOUT}
T {third stage load, 6 uA} 460 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=K3H w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=l193 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} 940 2200 0 0 {name=l194 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 980 2230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2200 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {holds HI low with TM low} 940 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=I1NH w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l197 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1420 2200 0 0 {name=l198 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} 1460 2230 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2200 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {inverter} 1420 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2200 0 0 {name=I1PH w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2230 0 0 {name=l201 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1900 2200 0 0 {name=l202 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} 1940 2170 0 0 {name=l203 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1940 2200 0 0 {name=l204 sig_type=std_logic lab=VOUT}
T {inverter} 1900 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=I2NH w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 0 {name=l205 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2380 2200 0 0 {name=l206 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2420 2230 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2200 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {output driver, flop and wire load} 2380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=I2PH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l209 sig_type=std_logic lab=HI}
C {lab_pin.sym} -20 2420 0 0 {name=l210 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 20 2390 0 0 {name=l211 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 2420 0 0 {name=l212 sig_type=std_logic lab=VOUT}
T {output driver} -20 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2420 0 0 {name=MTL w=320u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2450 0 0 {name=l213 sig_type=std_logic lab=TL}
C {lab_pin.sym} 460 2420 0 0 {name=l214 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 2390 0 0 {name=l215 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 2420 0 0 {name=l216 sig_type=std_logic lab=VIN}
T {16 uA tail} 460 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2420 0 0 {name=RAL w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 2390 0 0 {name=l217 sig_type=std_logic lab=TL}
C {lab_pin.sym} 960 2450 0 0 {name=l218 sig_type=std_logic lab=SAL}
T {offset resistor, GF side} 940 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2420 0 0 {name=RBL w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 2390 0 0 {name=l219 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1440 2450 0 0 {name=l220 sig_type=std_logic lab=SBL}
T {offset resistor, G side} 1420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2420 0 0 {name=MAL w=480u l=1u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2450 0 0 {name=l221 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 1900 2420 0 0 {name=l222 sig_type=std_logic lab=GF}
C {lab_pin.sym} 1940 2390 0 0 {name=l223 sig_type=std_logic lab=SAL}
C {lab_pin.sym} 1940 2420 0 0 {name=l224 sig_type=std_logic lab=SAL}
T {input on GF} 1900 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2420 0 0 {name=MBL w=480u l=1u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2450 0 0 {name=l225 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 2380 2420 0 0 {name=l226 sig_type=std_logic lab=G}
C {lab_pin.sym} 2420 2390 0 0 {name=l227 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 2420 2420 0 0 {name=l228 sig_type=std_logic lab=SBL}
T {input on G, matched to XMAL} 2380 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=LAL w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l229 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 0 2670 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {75 kohm load} -20 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 2640 0 0 {name=LBL w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 2610 0 0 {name=l231 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 480 2670 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {75 kohm load} 460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2640 0 0 {name=MOL w=6u l=16u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 0 {name=l233 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 940 2640 0 0 {name=l234 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 980 2670 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2640 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {IOFF 3 uA} 940 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2640 0 0 {name=MHL w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2610 0 0 {name=l237 sig_type=std_logic lab=NHL}
C {lab_pin.sym} 1420 2640 0 0 {name=l238 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1460 2670 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2640 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {IH 0.5 uA} 1420 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2640 0 0 {name=SBL w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2610 0 0 {name=l241 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1900 2640 0 0 {name=l242 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1940 2670 0 0 {name=l243 sig_type=std_logic lab=NHL}
C {lab_pin.sym} 1940 2640 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {IH to the G side while LO is low} 1900 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2640 0 0 {name=SAL w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2610 0 0 {name=l245 sig_type=std_logic lab=SAL}
C {lab_pin.sym} 2380 2640 0 0 {name=l246 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2420 2670 0 0 {name=l247 sig_type=std_logic lab=NHL}
C {lab_pin.sym} 2420 2640 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {IH to the GF side while LO is high} 2380 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=T2L w=6u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l249 sig_type=std_logic lab=T2L}
C {lab_pin.sym} -20 2860 0 0 {name=l250 sig_type=std_logic lab=PV}
C {lab_pin.sym} 20 2830 0 0 {name=l251 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 2860 0 0 {name=l252 sig_type=std_logic lab=VOUT}
T {second stage tail} -20 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2860 0 0 {name=PAL w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2890 0 0 {name=l253 sig_type=std_logic lab=XAL}
C {lab_pin.sym} 460 2860 0 0 {name=l254 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 500 2830 0 0 {name=l255 sig_type=std_logic lab=T2L}
C {lab_pin.sym} 500 2860 0 0 {name=l256 sig_type=std_logic lab=T2L}
T {second stage pair} 460 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2860 0 0 {name=PBL w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2890 0 0 {name=l257 sig_type=std_logic lab=Y2L}
C {lab_pin.sym} 940 2860 0 0 {name=l258 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 980 2830 0 0 {name=l259 sig_type=std_logic lab=T2L}
C {lab_pin.sym} 980 2860 0 0 {name=l260 sig_type=std_logic lab=T2L}
T {second stage pair} 940 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2860 0 0 {name=NAL w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 0 {name=l261 sig_type=std_logic lab=XAL}
C {lab_pin.sym} 1420 2860 0 0 {name=l262 sig_type=std_logic lab=XAL}
C {lab_pin.sym} 1460 2890 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2860 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {mirror load diode} 1420 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2860 0 0 {name=NBL w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l265 sig_type=std_logic lab=Y2L}
C {lab_pin.sym} 1900 2860 0 0 {name=l266 sig_type=std_logic lab=XAL}
C {lab_pin.sym} 1940 2890 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 2860 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {mirror load} 1900 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2860 0 0 {name=N3L w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2830 0 0 {name=l269 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} 2380 2860 0 0 {name=l270 sig_type=std_logic lab=Y2L}
C {lab_pin.sym} 2420 2890 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2860 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {third stage} 2380 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=P3L w=6u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 0 {name=l273 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} -20 3080 0 0 {name=l274 sig_type=std_logic lab=PV}
C {lab_pin.sym} 20 3050 0 0 {name=l275 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 3080 0 0 {name=l276 sig_type=std_logic lab=VOUT}
T {third stage load} -20 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3080 0 0 {name=K3L w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3050 0 0 {name=l277 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} 460 3080 0 0 {name=l278 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 500 3110 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3080 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {holds LO low with TM low} 460 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3080 0 0 {name=I1NL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3050 0 0 {name=l281 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 940 3080 0 0 {name=l282 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} 980 3110 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 3080 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {inverter} 940 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3080 0 0 {name=I1PL w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3110 0 0 {name=l285 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1420 3080 0 0 {name=l286 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} 1460 3050 0 0 {name=l287 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1460 3080 0 0 {name=l288 sig_type=std_logic lab=VOUT}
T {inverter} 1420 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3080 0 0 {name=I2NL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3050 0 0 {name=l289 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1900 3080 0 0 {name=l290 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1940 3110 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 3080 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {output driver} 1900 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3080 0 0 {name=I2PL w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3110 0 0 {name=l293 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2380 3080 0 0 {name=l294 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 2420 3050 0 0 {name=l295 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2420 3080 0 0 {name=l296 sig_type=std_logic lab=VOUT}
T {output driver} 2380 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l297 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 3330 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {G route from the pass gate} -20 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 3300 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 480 3270 0 0 {name=l299 sig_type=std_logic lab=GF}
C {lab_pin.sym} 480 3330 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {GF route from the filter} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 3300 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 3270 0 0 {name=l301 sig_type=std_logic lab=HI}
C {lab_pin.sym} 960 3330 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {HI route to the sequencer} 940 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 3300 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 3270 0 0 {name=l303 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1440 3330 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {LO route to the sequencer} 1420 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 3300 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1920 3270 0 0 {name=l305 sig_type=std_logic lab=Y2H}
C {lab_pin.sym} 1920 3330 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {second stage output route} 1900 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3300 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 3270 0 0 {name=l307 sig_type=std_logic lab=Y3H}
C {lab_pin.sym} 2400 3330 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {third stage output route} 2380 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3520 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3490 0 0 {name=l309 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 0 3550 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {route to the steering switch} -20 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 3520 0 0 {name=CW8 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 480 3490 0 0 {name=l311 sig_type=std_logic lab=NHH}
C {lab_pin.sym} 480 3550 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {steering common node} 460 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 3520 0 0 {name=CW9 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 3490 0 0 {name=l313 sig_type=std_logic lab=Y2L}
C {lab_pin.sym} 960 3550 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {second stage output route} 940 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 3520 0 0 {name=CW10 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 3490 0 0 {name=l315 sig_type=std_logic lab=Y3L}
C {lab_pin.sym} 1440 3550 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {third stage output route} 1420 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 3520 0 0 {name=CW11 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1920 3490 0 0 {name=l317 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 1920 3550 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {route to the steering switch} 1900 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3520 0 0 {name=CW12 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 3490 0 0 {name=l319 sig_type=std_logic lab=NHL}
C {lab_pin.sym} 2400 3550 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {steering common node} 2380 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3740 0 0 {name=CW13 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3710 0 0 {name=l321 sig_type=std_logic lab=XAH}
C {lab_pin.sym} 0 3770 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {mirror gate route} -20 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 3740 0 0 {name=CW14 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 480 3710 0 0 {name=l323 sig_type=std_logic lab=XAL}
C {lab_pin.sym} 480 3770 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {mirror gate route} 460 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 3740 0 0 {name=CW15 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 3710 0 0 {name=l325 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 960 3770 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {TM complement route} 940 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 3740 0 0 {name=CW16 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 3710 0 0 {name=l327 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1440 3770 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {VOUT bias route} 1420 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 3740 0 0 {name=CW17 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1920 3710 0 0 {name=l329 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1920 3770 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {VREF route from the amplifier's input} 1900 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3740 0 0 {name=CW18 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 3710 0 0 {name=l331 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 2400 3770 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {sink line to both comparators} 2380 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3960 0 0 {name=CW19 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3930 0 0 {name=l333 sig_type=std_logic lab=SET}
C {lab_pin.sym} 0 3990 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {reference resistor route} -20 4010 0 0 0.2 0.2 {}
