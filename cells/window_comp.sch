v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -780 -1080 0 0 0.5 0.5 {}
C {iopin.sym} -700 -1000 0 1 {name=p1 lab=VIN}
C {iopin.sym} -700 -960 0 1 {name=p2 lab=VOUT}
C {iopin.sym} -700 -920 0 1 {name=p3 lab=VSS}
C {iopin.sym} -700 -880 0 1 {name=p4 lab=G}
C {iopin.sym} -700 -840 0 1 {name=p5 lab=GF}
C {iopin.sym} -700 -800 0 1 {name=p6 lab=VREF}
C {iopin.sym} -700 -760 0 1 {name=p7 lab=IWC}
C {iopin.sym} -700 -720 0 1 {name=p8 lab=TM}
T {HI and LO leave at their
output drivers below} -780 -670 0 0 0.2 0.2 {}
T {BIAS} -300 -1080 0 0 0.5 0.5 {}
T {MB3: tail diode,
density of the tails} 170 -980 0 0 0.2 0.2 {}
T {MB5: VOUT bias diode} 370 -940 0 0 0.2 0.2 {}
T {MB6: pulls the VOUT bias
off with TM low} 570 -980 0 0 0.2 0.2 {}
N 220 -750 220 -880 {lab=VIN}
N 220 -720 250 -720 {lab=VIN}
N 250 -720 250 -880 {lab=VIN}
N 220 -880 250 -880 {lab=VIN}
C {lab_pin.sym} 220 -880 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 420 -750 420 -840 {lab=VOUT}
N 420 -720 450 -720 {lab=VOUT}
N 450 -720 450 -840 {lab=VOUT}
N 620 -750 620 -840 {lab=VOUT}
N 620 -720 650 -720 {lab=VOUT}
N 650 -720 650 -840 {lab=VOUT}
N 870 -670 870 -840 {lab=VOUT}
N 870 -640 900 -640 {lab=VOUT}
N 900 -640 900 -840 {lab=VOUT}
N 420 -840 900 -840 {lab=VOUT}
C {lab_pin.sym} 420 -840 0 0 {name=l2 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -420 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -420 0 0 {name=MB0 l=16u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -420 0 0 {name=MB2 l=16u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -420 0 0 {name=MB4 l=16u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -720 0 0 {name=MB3 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -720 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -720 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -640 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 -450 -180 -560 {lab=IWC}
N -280 -560 20 -560 {lab=IWC}
N 20 -560 20 -450 {lab=IWC}
C {lab_pin.sym} -280 -560 0 0 {name=l3 sig_type=std_logic lab=IWC}
N -20 -420 -20 -500 {lab=IWC}
N -20 -500 20 -500 {lab=IWC}
N 20 -500 180 -500 {lab=IWC}
N 180 -500 180 -420 {lab=IWC}
C {lab_pin.sym} 380 -420 0 0 {name=l49 sig_type=std_logic lab=IWC}
C {lab_pin.sym} -220 -420 0 0 {name=l4 sig_type=std_logic lab=TMB}
N 220 -450 220 -690 {lab=PB}
N 180 -720 180 -640 {lab=PB}
N 180 -640 220 -640 {lab=PB}
C {lab_pin.sym} 180 -640 0 0 {name=l5 sig_type=std_logic lab=PB}
N 420 -450 420 -690 {lab=PV}
N 380 -720 380 -640 {lab=PV}
N 380 -640 420 -640 {lab=PV}
N 620 -690 620 -640 {lab=PV}
N 620 -640 420 -640 {lab=PV}
C {lab_pin.sym} 380 -640 0 0 {name=l6 sig_type=std_logic lab=PV}
C {lab_pin.sym} 580 -720 0 0 {name=l7 sig_type=std_logic lab=TM}
N 870 -610 870 -530 {lab=TMB}
N 870 -570 960 -570 {lab=TMB}
C {lab_pin.sym} 960 -570 0 1 {name=l8 sig_type=std_logic lab=TMB}
N 830 -640 810 -640 {lab=TM}
N 810 -640 810 -500 {lab=TM}
N 810 -500 830 -500 {lab=TM}
N 740 -570 810 -570 {lab=TM}
C {lab_pin.sym} 740 -570 0 0 {name=l9 sig_type=std_logic lab=TM}
N -180 -390 -180 -300 {lab=VSS}
N 20 -390 20 -300 {lab=VSS}
N 220 -390 220 -300 {lab=VSS}
N 420 -390 420 -300 {lab=VSS}
N 870 -470 870 -300 {lab=VSS}
N -180 -420 -150 -420 {lab=VSS}
N -150 -420 -150 -300 {lab=VSS}
N 20 -420 50 -420 {lab=VSS}
N 50 -420 50 -300 {lab=VSS}
N 220 -420 250 -420 {lab=VSS}
N 250 -420 250 -300 {lab=VSS}
N 420 -420 450 -420 {lab=VSS}
N 450 -420 450 -300 {lab=VSS}
N 870 -500 900 -500 {lab=VSS}
N 900 -500 900 -300 {lab=VSS}
N -180 -300 900 -300 {lab=VSS}
C {lab_pin.sym} -180 -300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {MB1: holds every
tail off with TM low} -230 -280 0 0 0.2 0.2 {}
T {MB0: IWC 2 uA diode for the
tails, 4 units of 0.5 uA} -30 -240 0 0 0.2 0.2 {}
T {MB2: 2 uA into the
VIN tail diode} 190 -280 0 0 0.2 0.2 {}
T {MB4: 2 uA into the
VOUT bias diode} 390 -240 0 0 0.2 0.2 {}
T {MB7, MB8: TM inverter} 800 -280 0 0 0.2 0.2 {}
T {EDGE CURRENT: VREF OVER 23 OFFSET RESISTOR UNITS} 1200 -1080 0 0 0.5 0.5 {}
T {The amplifier holds SET at VREF, so MRM carries VREF / 23 R and each sink unit 2/36 of that.
An edge is 7 sink units in one resistor unit, VREF * 7 * 2 / (23 * 9 * 4) = 10.1 mV, and the
sheet resistance cancels. It is set a little above 10 mV because each comparator trips about
0.2 mV early (window bench, tt, schematic, with 21 units).
IDLE is high, and holds the sink line at VSS, whenever IWC is off (TM or EN low).} 2680 -1040 0 0 0.2 0.2 {}
T {MRT: 0.5 uA tail, density
of the comparator tails} 1370 -980 0 0 0.2 0.2 {}
T {MIU: weak pull-up, draws
only while IWC flows} 2030 -980 0 0 0.2 0.2 {}
T {MRP: 2 uA diode, two units,
wide so MRN stays saturated} 2230 -940 0 0 0.2 0.2 {}
T {MRM: 9 uA into the 23
units, nine units} 2460 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -780 0 0 {name=MRT l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -780 0 0 {name=l11 sig_type=std_logic lab=PB}
N 1420 -810 1420 -880 {lab=VIN}
N 1420 -780 1450 -780 {lab=VIN}
N 1450 -780 1450 -880 {lab=VIN}
N 1420 -750 1420 -700 {lab=TAIL}
N 1320 -700 1520 -700 {lab=TAIL}
C {lab_wire.sym} 1480 -700 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -640 0 0 {name=MRA l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -640 0 0 {name=l13 sig_type=std_logic lab=VREF}
N 1320 -700 1320 -670 {lab=TAIL}
N 1320 -640 1350 -640 {lab=TAIL}
N 1350 -640 1350 -700 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -640 0 1 {name=MRB l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -640 0 1 {name=l14 sig_type=std_logic lab=SET}
N 1520 -700 1520 -670 {lab=TAIL}
N 1520 -640 1490 -640 {lab=TAIL}
N 1490 -640 1490 -700 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -460 0 1 {name=MRC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -460 0 0 {name=MRD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -610 1320 -490 {lab=LOAD}
N 1320 -540 1420 -540 {lab=LOAD}
N 1420 -540 1420 -460 {lab=LOAD}
N 1360 -460 1480 -460 {lab=LOAD}
C {lab_wire.sym} 1390 -540 0 0 {name=l15 sig_type=std_logic lab=LOAD}
N 1520 -610 1520 -490 {lab=SINK}
N 1520 -540 1920 -540 {lab=SINK}
C {lab_pin.sym} 1920 -540 0 1 {name=l16 sig_type=std_logic lab=SINK}
N 1320 -430 1320 -300 {lab=VSS}
N 1520 -430 1520 -300 {lab=VSS}
N 1320 -460 1290 -460 {lab=VSS}
N 1290 -460 1290 -300 {lab=VSS}
N 1520 -460 1550 -460 {lab=VSS}
N 1550 -460 1550 -300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1690 -450 0 0 {name=CR w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
N 1690 -540 1690 -480 {lab=SINK}
N 1690 -420 1690 -300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -450 0 0 {name=MIC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -450 0 0 {name=l17 sig_type=std_logic lab=IDLE}
N 1880 -540 1880 -480 {lab=SINK}
N 1880 -420 1880 -300 {lab=VSS}
N 1880 -450 1910 -450 {lab=VSS}
N 1910 -450 1910 -300 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -780 0 0 {name=MIU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -780 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 2080 -810 2080 -880 {lab=VIN}
N 2080 -780 2110 -780 {lab=VIN}
N 2110 -780 2110 -880 {lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -460 0 0 {name=MID l=16u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -460 0 0 {name=l19 sig_type=std_logic lab=IWC}
N 2080 -430 2080 -300 {lab=VSS}
N 2080 -460 2110 -460 {lab=VSS}
N 2110 -460 2110 -300 {lab=VSS}
N 2080 -750 2080 -490 {lab=IDLE}
N 2080 -620 2140 -620 {lab=IDLE}
C {lab_pin.sym} 2140 -620 0 1 {name=l20 sig_type=std_logic lab=IDLE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -460 0 0 {name=MRN l=16u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -460 0 0 {name=l21 sig_type=std_logic lab=SINK}
N 2300 -430 2300 -300 {lab=VSS}
N 2300 -460 2330 -460 {lab=VSS}
N 2330 -460 2330 -300 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -780 0 1 {name=MRP l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -780 0 0 {name=MRM l=4u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2300 -810 2300 -880 {lab=VIN}
N 2300 -780 2270 -780 {lab=VIN}
N 2270 -780 2270 -880 {lab=VIN}
N 2500 -810 2500 -880 {lab=VIN}
N 2500 -780 2530 -780 {lab=VIN}
N 2530 -780 2530 -880 {lab=VIN}
N 2340 -780 2460 -780 {lab=MIRROR}
N 2300 -750 2300 -700 {lab=MIRROR}
N 2300 -700 2400 -700 {lab=MIRROR}
N 2400 -700 2400 -780 {lab=MIRROR}
N 2300 -700 2300 -490 {lab=MIRROR}
C {lab_wire.sym} 2300 -600 0 0 {name=l22 sig_type=std_logic lab=MIRROR}
N 2500 -750 2500 -640 {lab=SET}
C {lab_wire.sym} 2500 -700 0 0 {name=l23 sig_type=std_logic lab=SET}
N 1420 -880 2530 -880 {lab=VIN}
C {lab_pin.sym} 1420 -880 0 0 {name=l24 sig_type=std_logic lab=VIN}
N 1290 -300 2330 -300 {lab=VSS}
C {lab_pin.sym} 1290 -300 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {MRA: VREF input, weak inversion
for headroom at 0.6 V} 1100 -560 0 0 0.2 0.2 {}
T {MRB: SET input,
matched to MRA} 1560 -600 0 0 0.2 0.2 {}
T {MRC: mirror load diode} 1120 -280 0 0 0.2 0.2 {}
T {MRD: mirror load,
drives the sink line} 1400 -240 0 0 0.2 0.2 {}
T {CR: 2.4 pF, the
loop's dominant pole} 1640 -280 0 0 0.2 0.2 {}
T {MIC: holds the sinks off
while IWC is off} 1800 -240 0 0 0.2 0.2 {}
T {MID: 1 uA, two units, over
three times the pull-up} 1900 -280 0 0 0.2 0.2 {}
T {MRN: 2 uA, four sink units:
the sinks copy it} 2230 -240 0 0 0.2 0.2 {}
T {RR1 to RR23: offset resistor units,
as RAH, RBH, RAL and RBL} 2640 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -610 0 0 {name=RR1 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -530 0 0 {name=RR2 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -450 0 0 {name=RR3 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -370 0 0 {name=RR4 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -290 0 0 {name=RR5 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -210 0 0 {name=RR6 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -130 0 0 {name=RR7 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2500 -50 0 0 {name=RR8 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
N 2500 -580 2500 -560 {lab=R1}
N 2500 -500 2500 -480 {lab=R2}
N 2500 -420 2500 -400 {lab=R3}
N 2500 -340 2500 -320 {lab=R4}
N 2500 -260 2500 -240 {lab=R5}
N 2500 -180 2500 -160 {lab=R6}
N 2500 -100 2500 -80 {lab=R7}
C {lab_pin.sym} 2500 -580 0 0 {name=l26 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2500 -500 0 0 {name=l27 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2500 -420 0 0 {name=l28 sig_type=std_logic lab=R3}
C {lab_pin.sym} 2500 -340 0 0 {name=l29 sig_type=std_logic lab=R4}
C {lab_pin.sym} 2500 -260 0 0 {name=l30 sig_type=std_logic lab=R5}
C {lab_pin.sym} 2500 -180 0 0 {name=l31 sig_type=std_logic lab=R6}
C {lab_pin.sym} 2500 -100 0 0 {name=l32 sig_type=std_logic lab=R7}
C {lab_pin.sym} 2500 -20 0 0 {name=l33 sig_type=std_logic lab=R8}
N 2500 -20 2500 0 {lab=R8}
N 2500 0 2620 0 {lab=R8}
N 2620 0 2620 -680 {lab=R8}
N 2620 -680 2700 -680 {lab=R8}
N 2700 -680 2700 -640 {lab=R8}
C {sg13g2_pr/rppd.sym} 2700 -610 0 0 {name=RR9 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -530 0 0 {name=RR10 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -450 0 0 {name=RR11 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -370 0 0 {name=RR12 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -290 0 0 {name=RR13 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -210 0 0 {name=RR14 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -130 0 0 {name=RR15 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2700 -50 0 0 {name=RR16 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
N 2700 -580 2700 -560 {lab=R9}
N 2700 -500 2700 -480 {lab=R10}
N 2700 -420 2700 -400 {lab=R11}
N 2700 -340 2700 -320 {lab=R12}
N 2700 -260 2700 -240 {lab=R13}
N 2700 -180 2700 -160 {lab=R14}
N 2700 -100 2700 -80 {lab=R15}
C {lab_pin.sym} 2700 -580 0 0 {name=l34 sig_type=std_logic lab=R9}
C {lab_pin.sym} 2700 -500 0 0 {name=l35 sig_type=std_logic lab=R10}
C {lab_pin.sym} 2700 -420 0 0 {name=l36 sig_type=std_logic lab=R11}
C {lab_pin.sym} 2700 -340 0 0 {name=l37 sig_type=std_logic lab=R12}
C {lab_pin.sym} 2700 -260 0 0 {name=l38 sig_type=std_logic lab=R13}
C {lab_pin.sym} 2700 -180 0 0 {name=l39 sig_type=std_logic lab=R14}
C {lab_pin.sym} 2700 -100 0 0 {name=l40 sig_type=std_logic lab=R15}
C {lab_pin.sym} 2700 -20 0 0 {name=l41 sig_type=std_logic lab=R16}
N 2700 -20 2700 0 {lab=R16}
N 2700 0 2820 0 {lab=R16}
N 2820 0 2820 -680 {lab=R16}
N 2820 -680 2900 -680 {lab=R16}
N 2900 -680 2900 -640 {lab=R16}
C {sg13g2_pr/rppd.sym} 2900 -610 0 0 {name=RR17 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -530 0 0 {name=RR18 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -450 0 0 {name=RR19 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -370 0 0 {name=RR20 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -290 0 0 {name=RR21 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -210 0 0 {name=RR22 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 2900 -130 0 0 {name=RR23 w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
N 2900 -580 2900 -560 {lab=R17}
N 2900 -500 2900 -480 {lab=R18}
N 2900 -420 2900 -400 {lab=R19}
N 2900 -340 2900 -320 {lab=R20}
N 2900 -260 2900 -240 {lab=R21}
N 2900 -180 2900 -160 {lab=R22}
C {lab_pin.sym} 2900 -580 0 0 {name=l42 sig_type=std_logic lab=R17}
C {lab_pin.sym} 2900 -500 0 0 {name=l43 sig_type=std_logic lab=R18}
C {lab_pin.sym} 2900 -420 0 0 {name=l44 sig_type=std_logic lab=R19}
C {lab_pin.sym} 2900 -340 0 0 {name=l45 sig_type=std_logic lab=R20}
C {lab_pin.sym} 2900 -260 0 0 {name=l46 sig_type=std_logic lab=R21}
C {lab_pin.sym} 2900 -180 0 0 {name=l47 sig_type=std_logic lab=R22}
N 2900 -100 2900 -60 {lab=VSS}
C {lab_pin.sym} 2900 -60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {HI: TRIPS WHEN G - GF > R * (IOFF + IH) = VREF / 60 = 10 MV} -330 300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 500 0 0 {name=MTH l=1u w=320u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 500 0 0 {name=l101 sig_type=std_logic lab=PB}
N 200 470 200 400 {lab=VIN}
N 200 500 230 500 {lab=VIN}
N 230 500 230 400 {lab=VIN}
N 200 400 230 400 {lab=VIN}
C {lab_pin.sym} 200 400 0 0 {name=l102 sig_type=std_logic lab=VIN}
N 200 530 200 580 {lab=TH}
N 60 580 340 580 {lab=TH}
C {lab_wire.sym} 270 580 0 0 {name=l103 sig_type=std_logic lab=TH}
C {sg13g2_pr/rppd.sym} 60 630 0 0 {name=RAH w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 340 630 0 0 {name=RBH w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
N 60 580 60 600 {lab=TH}
N 340 580 340 600 {lab=TH}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 740 0 0 {name=MAH l=1u w=480u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 740 0 1 {name=MBH l=1u w=480u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 0 {name=l104 sig_type=std_logic lab=G}
C {lab_pin.sym} 380 740 0 1 {name=l105 sig_type=std_logic lab=GF}
N 60 660 60 710 {lab=SAH}
N 60 740 90 740 {lab=SAH}
N 90 740 90 690 {lab=SAH}
N 90 690 60 690 {lab=SAH}
N 60 690 0 690 {lab=SAH}
C {lab_pin.sym} 0 690 0 0 {name=l106 sig_type=std_logic lab=SAH}
N 340 660 340 710 {lab=SBH}
N 340 740 310 740 {lab=SBH}
N 310 740 310 690 {lab=SBH}
N 310 690 340 690 {lab=SBH}
N 340 690 1140 690 {lab=SBH}
C {lab_wire.sym} 480 690 0 0 {name=l107 sig_type=std_logic lab=SBH}
C {sg13g2_pr/rppd.sym} 60 900 0 0 {name=LAH w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X value=74.5k}
C {sg13g2_pr/rppd.sym} 340 900 0 0 {name=LBH w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X value=74.5k}
N 60 770 60 870 {lab=DAH}
N 340 770 340 870 {lab=DBH}
N 60 820 0 820 {lab=DAH}
C {lab_pin.sym} 0 820 0 0 {name=l108 sig_type=std_logic lab=DAH}
N 340 820 400 820 {lab=DBH}
C {lab_pin.sym} 400 820 0 1 {name=l109 sig_type=std_logic lab=DBH}
N 60 930 60 1300 {lab=VSS}
N 340 930 340 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=SAH l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=SBH l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l110 sig_type=std_logic lab=HI}
C {lab_pin.sym} 680 1000 0 0 {name=l111 sig_type=std_logic lab=HIB}
N 540 970 540 940 {lab=SAH}
C {lab_pin.sym} 540 940 0 0 {name=l112 sig_type=std_logic lab=SAH}
N 720 690 720 970 {lab=SBH}
N 540 1030 540 1070 {lab=NHH}
N 720 1030 720 1070 {lab=NHH}
N 540 1070 900 1070 {lab=NHH}
C {lab_wire.sym} 840 1070 0 0 {name=l113 sig_type=std_logic lab=NHH}
N 540 1000 570 1000 {lab=VSS}
N 570 1000 570 1300 {lab=VSS}
N 720 1000 750 1000 {lab=VSS}
N 750 1000 750 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1140 0 0 {name=MHH l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1140 0 0 {name=l114 sig_type=std_logic lab=SINK}
N 900 1070 900 1110 {lab=NHH}
N 900 1170 900 1300 {lab=VSS}
N 900 1140 930 1140 {lab=VSS}
N 930 1140 930 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1140 0 0 {name=MOH l=16u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1140 0 0 {name=l115 sig_type=std_logic lab=SINK}
N 1140 690 1140 1110 {lab=SBH}
N 1140 1170 1140 1300 {lab=VSS}
N 1140 1140 1170 1140 {lab=VSS}
N 1170 1140 1170 1300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 520 0 0 {name=T2H l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 520 0 0 {name=l116 sig_type=std_logic lab=PV}
N 1500 490 1500 440 {lab=VOUT}
N 1500 520 1530 520 {lab=VOUT}
N 1530 520 1530 440 {lab=VOUT}
N 1500 550 1500 600 {lab=T2H}
N 1400 600 1600 600 {lab=T2H}
C {lab_wire.sym} 1560 600 0 0 {name=l117 sig_type=std_logic lab=T2H}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 660 0 0 {name=PAH l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 660 0 1 {name=PBH l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 660 0 0 {name=l118 sig_type=std_logic lab=DAH}
C {lab_pin.sym} 1640 660 0 1 {name=l119 sig_type=std_logic lab=DBH}
N 1400 600 1400 630 {lab=T2H}
N 1400 660 1430 660 {lab=T2H}
N 1430 660 1430 600 {lab=T2H}
N 1600 600 1600 630 {lab=T2H}
N 1600 660 1570 660 {lab=T2H}
N 1570 660 1570 600 {lab=T2H}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 820 0 1 {name=NAH l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 820 0 0 {name=NBH l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 690 1400 790 {lab=XAH}
N 1400 740 1500 740 {lab=XAH}
N 1500 740 1500 820 {lab=XAH}
N 1440 820 1560 820 {lab=XAH}
C {lab_wire.sym} 1460 740 0 0 {name=l120 sig_type=std_logic lab=XAH}
N 1600 690 1600 790 {lab=Y2H}
N 1600 740 1760 740 {lab=Y2H}
C {lab_wire.sym} 1710 740 0 0 {name=l121 sig_type=std_logic lab=Y2H}
N 1400 850 1400 1300 {lab=VSS}
N 1600 850 1600 1300 {lab=VSS}
N 1400 820 1370 820 {lab=VSS}
N 1370 820 1370 1300 {lab=VSS}
N 1600 820 1630 820 {lab=VSS}
N 1630 820 1630 1300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=P3H l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 660 0 0 {name=l122 sig_type=std_logic lab=PV}
N 1820 630 1820 440 {lab=VOUT}
N 1820 660 1850 660 {lab=VOUT}
N 1850 660 1850 440 {lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=N3H l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 740 1760 900 {lab=Y2H}
N 1760 900 1780 900 {lab=Y2H}
N 1820 690 1820 870 {lab=Y3H}
N 1820 780 2240 780 {lab=Y3H}
C {lab_wire.sym} 2160 780 0 0 {name=l123 sig_type=std_logic lab=Y3H}
N 1820 930 1820 1300 {lab=VSS}
N 1820 900 1850 900 {lab=VSS}
N 1850 900 1850 1300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 1 {name=K3H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 900 0 1 {name=l124 sig_type=std_logic lab=TMB}
N 2060 780 2060 870 {lab=Y3H}
N 2060 930 2060 1300 {lab=VSS}
N 2060 900 2030 900 {lab=VSS}
N 2030 900 2030 1300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 680 0 0 {name=I1PH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 820 0 0 {name=I1NH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2300 710 2300 790 {lab=HIB}
N 2260 680 2240 680 {lab=Y3H}
N 2240 680 2240 820 {lab=Y3H}
N 2240 820 2260 820 {lab=Y3H}
N 2300 650 2300 440 {lab=VOUT}
N 2300 680 2330 680 {lab=VOUT}
N 2330 680 2330 440 {lab=VOUT}
N 2300 850 2300 1300 {lab=VSS}
N 2300 820 2330 820 {lab=VSS}
N 2330 820 2330 1300 {lab=VSS}
N 2300 750 2440 750 {lab=HIB}
C {lab_wire.sym} 2390 750 0 0 {name=l125 sig_type=std_logic lab=HIB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 680 0 0 {name=I2PH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 820 0 0 {name=I2NH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 710 2500 790 {lab=HI}
N 2460 680 2440 680 {lab=HIB}
N 2440 680 2440 820 {lab=HIB}
N 2440 820 2460 820 {lab=HIB}
N 2500 650 2500 440 {lab=VOUT}
N 2500 680 2530 680 {lab=VOUT}
N 2530 680 2530 440 {lab=VOUT}
N 2500 850 2500 1300 {lab=VSS}
N 2500 820 2530 820 {lab=VSS}
N 2530 820 2530 1300 {lab=VSS}
N 2500 750 2640 750 {lab=HI}
C {iopin.sym} 2640 750 0 0 {name=p9 lab=HI}
N 1500 440 2530 440 {lab=VOUT}
C {lab_pin.sym} 1500 440 0 0 {name=l126 sig_type=std_logic lab=VOUT}
N 60 1300 2530 1300 {lab=VSS}
C {lab_pin.sym} 60 1300 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {MTH: 16 uA tail, weak inversion
so it saturates at about 0.1 V} 300 440 0 0 0.2 0.2 {}
T {RAH: 2.87 kohm offset
resistor, G side} -260 600 0 0 0.2 0.2 {}
T {MAH: input on G, 480 um2 for
0.3 mV sigma, 50x below the
pass density; 12 fingers of 40 um
as drawn, ABBA over BAAB} -260 715 0 0 0.2 0.2 {}
T {LAH: 75 kohm load,
0.45 V at 6 uA} -260 880 0 0 0.2 0.2 {}
T {RBH: 2.87 kohm offset
resistor, GF side} 460 600 0 0 0.2 0.2 {}
T {MBH: input on GF,
matched to MAH} 440 720 0 0 0.2 0.2 {}
T {LBH: 75 kohm load,
matched to LAH} 420 860 0 0 0.2 0.2 {}
T {SAH: IH to the G side while
HI is high, edge falls to 7 mV} 440 1320 0 0 0.2 0.2 {}
T {SBH: IH to the GF side
while HI is low} 640 1380 0 0 0.2 0.2 {}
T {MHH: IH 0.5 uA, one unit,
steered for hysteresis} 820 1320 0 0 0.2 0.2 {}
T {MOH: IOFF 3 uA,
six units} 1100 1380 0 0 0.2 0.2 {}
T {T2H: second stage
tail, 6 uA} 1440 340 0 0 0.2 0.2 {}
T {PAH: second stage pair, short for a light
load on DAH, 1.1 mV sigma over a
first-stage gain of 8} 1060 610 0 0 0.2 0.2 {}
T {PBH: second
stage pair} 1660 590 0 0 0.2 0.2 {}
T {NAH: mirror load diode,
16 um2 for matching} 1180 880 0 0 0.2 0.2 {}
T {NBH: mirror load} 1560 1320 0 0 0.2 0.2 {}
T {P3H: third stage
load, 6 uA} 1760 340 0 0 0.2 0.2 {}
T {N3H: third stage, small
gate so Y2H slews fast} 1700 1380 0 0 0.2 0.2 {}
T {K3H: holds HI low
with TM low} 2020 1320 0 0 0.2 0.2 {}
T {I1PH, I1NH:
inverter} 2230 340 0 0 0.2 0.2 {}
T {I2PH, I2NH: output driver,
flop and wire load} 2410 1320 0 0 0.2 0.2 {}
T {LO: TRIPS WHEN GF - G > R * (IOFF + IH) = VREF / 60 = 10 MV} -330 1600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1800 0 0 {name=MTL l=1u w=320u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1800 0 0 {name=l201 sig_type=std_logic lab=PB}
N 200 1770 200 1700 {lab=VIN}
N 200 1800 230 1800 {lab=VIN}
N 230 1800 230 1700 {lab=VIN}
N 200 1700 230 1700 {lab=VIN}
C {lab_pin.sym} 200 1700 0 0 {name=l202 sig_type=std_logic lab=VIN}
N 200 1830 200 1880 {lab=TL}
N 60 1880 340 1880 {lab=TL}
C {lab_wire.sym} 270 1880 0 0 {name=l203 sig_type=std_logic lab=TL}
C {sg13g2_pr/rppd.sym} 60 1930 0 0 {name=RAL w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
C {sg13g2_pr/rppd.sym} 340 1930 0 0 {name=RBL w=4u l=44u b=0 m=1 model=rppd body=VSS spiceprefix=X value=2.87k}
N 60 1880 60 1900 {lab=TL}
N 340 1880 340 1900 {lab=TL}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2040 0 0 {name=MAL l=1u w=480u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2040 0 1 {name=MBL l=1u w=480u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2040 0 0 {name=l204 sig_type=std_logic lab=GF}
C {lab_pin.sym} 380 2040 0 1 {name=l205 sig_type=std_logic lab=G}
N 60 1960 60 2010 {lab=SAL}
N 60 2040 90 2040 {lab=SAL}
N 90 2040 90 1990 {lab=SAL}
N 90 1990 60 1990 {lab=SAL}
N 60 1990 0 1990 {lab=SAL}
C {lab_pin.sym} 0 1990 0 0 {name=l206 sig_type=std_logic lab=SAL}
N 340 1960 340 2010 {lab=SBL}
N 340 2040 310 2040 {lab=SBL}
N 310 2040 310 1990 {lab=SBL}
N 310 1990 340 1990 {lab=SBL}
N 340 1990 1140 1990 {lab=SBL}
C {lab_wire.sym} 480 1990 0 0 {name=l207 sig_type=std_logic lab=SBL}
C {sg13g2_pr/rppd.sym} 60 2200 0 0 {name=LAL w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X value=74.5k}
C {sg13g2_pr/rppd.sym} 340 2200 0 0 {name=LBL w=1u l=288u b=0 m=1 model=rppd body=VSS spiceprefix=X value=74.5k}
N 60 2070 60 2170 {lab=DAL}
N 340 2070 340 2170 {lab=DBL}
N 60 2120 0 2120 {lab=DAL}
C {lab_pin.sym} 0 2120 0 0 {name=l208 sig_type=std_logic lab=DAL}
N 340 2120 400 2120 {lab=DBL}
C {lab_pin.sym} 400 2120 0 1 {name=l209 sig_type=std_logic lab=DBL}
N 60 2230 60 2600 {lab=VSS}
N 340 2230 340 2600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2300 0 0 {name=SAL l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2300 0 0 {name=SBL l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2300 0 0 {name=l210 sig_type=std_logic lab=LO}
C {lab_pin.sym} 680 2300 0 0 {name=l211 sig_type=std_logic lab=LOB}
N 540 2270 540 2240 {lab=SAL}
C {lab_pin.sym} 540 2240 0 0 {name=l212 sig_type=std_logic lab=SAL}
N 720 1990 720 2270 {lab=SBL}
N 540 2330 540 2370 {lab=NHL}
N 720 2330 720 2370 {lab=NHL}
N 540 2370 900 2370 {lab=NHL}
C {lab_wire.sym} 840 2370 0 0 {name=l213 sig_type=std_logic lab=NHL}
N 540 2300 570 2300 {lab=VSS}
N 570 2300 570 2600 {lab=VSS}
N 720 2300 750 2300 {lab=VSS}
N 750 2300 750 2600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2440 0 0 {name=MHL l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2440 0 0 {name=l214 sig_type=std_logic lab=SINK}
N 900 2370 900 2410 {lab=NHL}
N 900 2470 900 2600 {lab=VSS}
N 900 2440 930 2440 {lab=VSS}
N 930 2440 930 2600 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2440 0 0 {name=MOL l=16u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2440 0 0 {name=l215 sig_type=std_logic lab=SINK}
N 1140 1990 1140 2410 {lab=SBL}
N 1140 2470 1140 2600 {lab=VSS}
N 1140 2440 1170 2440 {lab=VSS}
N 1170 2440 1170 2600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1820 0 0 {name=T2L l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1820 0 0 {name=l216 sig_type=std_logic lab=PV}
N 1500 1790 1500 1740 {lab=VOUT}
N 1500 1820 1530 1820 {lab=VOUT}
N 1530 1820 1530 1740 {lab=VOUT}
N 1500 1850 1500 1900 {lab=T2L}
N 1400 1900 1600 1900 {lab=T2L}
C {lab_wire.sym} 1560 1900 0 0 {name=l217 sig_type=std_logic lab=T2L}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1960 0 0 {name=PAL l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1960 0 1 {name=PBL l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1960 0 0 {name=l218 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 1640 1960 0 1 {name=l219 sig_type=std_logic lab=DBL}
N 1400 1900 1400 1930 {lab=T2L}
N 1400 1960 1430 1960 {lab=T2L}
N 1430 1960 1430 1900 {lab=T2L}
N 1600 1900 1600 1930 {lab=T2L}
N 1600 1960 1570 1960 {lab=T2L}
N 1570 1960 1570 1900 {lab=T2L}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2120 0 1 {name=NAL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2120 0 0 {name=NBL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 1990 1400 2090 {lab=XAL}
N 1400 2040 1500 2040 {lab=XAL}
N 1500 2040 1500 2120 {lab=XAL}
N 1440 2120 1560 2120 {lab=XAL}
C {lab_wire.sym} 1460 2040 0 0 {name=l220 sig_type=std_logic lab=XAL}
N 1600 1990 1600 2090 {lab=Y2L}
N 1600 2040 1760 2040 {lab=Y2L}
C {lab_wire.sym} 1710 2040 0 0 {name=l221 sig_type=std_logic lab=Y2L}
N 1400 2150 1400 2600 {lab=VSS}
N 1600 2150 1600 2600 {lab=VSS}
N 1400 2120 1370 2120 {lab=VSS}
N 1370 2120 1370 2600 {lab=VSS}
N 1600 2120 1630 2120 {lab=VSS}
N 1630 2120 1630 2600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1960 0 0 {name=P3L l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1960 0 0 {name=l222 sig_type=std_logic lab=PV}
N 1820 1930 1820 1740 {lab=VOUT}
N 1820 1960 1850 1960 {lab=VOUT}
N 1850 1960 1850 1740 {lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=N3L l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 2040 1760 2200 {lab=Y2L}
N 1760 2200 1780 2200 {lab=Y2L}
N 1820 1990 1820 2170 {lab=Y3L}
N 1820 2080 2240 2080 {lab=Y3L}
C {lab_wire.sym} 2160 2080 0 0 {name=l223 sig_type=std_logic lab=Y3L}
N 1820 2230 1820 2600 {lab=VSS}
N 1820 2200 1850 2200 {lab=VSS}
N 1850 2200 1850 2600 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2200 0 1 {name=K3L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2200 0 1 {name=l224 sig_type=std_logic lab=TMB}
N 2060 2080 2060 2170 {lab=Y3L}
N 2060 2230 2060 2600 {lab=VSS}
N 2060 2200 2030 2200 {lab=VSS}
N 2030 2200 2030 2600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1980 0 0 {name=I1PL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2120 0 0 {name=I1NL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2300 2010 2300 2090 {lab=LOB}
N 2260 1980 2240 1980 {lab=Y3L}
N 2240 1980 2240 2120 {lab=Y3L}
N 2240 2120 2260 2120 {lab=Y3L}
N 2300 1950 2300 1740 {lab=VOUT}
N 2300 1980 2330 1980 {lab=VOUT}
N 2330 1980 2330 1740 {lab=VOUT}
N 2300 2150 2300 2600 {lab=VSS}
N 2300 2120 2330 2120 {lab=VSS}
N 2330 2120 2330 2600 {lab=VSS}
N 2300 2050 2440 2050 {lab=LOB}
C {lab_wire.sym} 2390 2050 0 0 {name=l225 sig_type=std_logic lab=LOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1980 0 0 {name=I2PL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2120 0 0 {name=I2NL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 2010 2500 2090 {lab=LO}
N 2460 1980 2440 1980 {lab=LOB}
N 2440 1980 2440 2120 {lab=LOB}
N 2440 2120 2460 2120 {lab=LOB}
N 2500 1950 2500 1740 {lab=VOUT}
N 2500 1980 2530 1980 {lab=VOUT}
N 2530 1980 2530 1740 {lab=VOUT}
N 2500 2150 2500 2600 {lab=VSS}
N 2500 2120 2530 2120 {lab=VSS}
N 2530 2120 2530 2600 {lab=VSS}
N 2500 2050 2640 2050 {lab=LO}
C {iopin.sym} 2640 2050 0 0 {name=p10 lab=LO}
N 1500 1740 2530 1740 {lab=VOUT}
C {lab_pin.sym} 1500 1740 0 0 {name=l226 sig_type=std_logic lab=VOUT}
N 60 2600 2530 2600 {lab=VSS}
C {lab_pin.sym} 60 2600 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {MTL: 16 uA tail} 300 1760 0 0 0.2 0.2 {}
T {RAL: offset resistor,
GF side} -260 1900 0 0 0.2 0.2 {}
T {MAL: input on GF} -260 2030 0 0 0.2 0.2 {}
T {LAL: 75 kohm load} -260 2190 0 0 0.2 0.2 {}
T {RBL: offset resistor,
G side} 460 1900 0 0 0.2 0.2 {}
T {MBL: input on G,
matched to MAL} 440 2020 0 0 0.2 0.2 {}
T {LBL: 75 kohm load} 420 2170 0 0 0.2 0.2 {}
T {SAL: IH to the GF side
while LO is high} 440 2620 0 0 0.2 0.2 {}
T {SBL: IH to the G side
while LO is low} 640 2680 0 0 0.2 0.2 {}
T {MHL: IH 0.5 uA} 820 2620 0 0 0.2 0.2 {}
T {MOL: IOFF 3 uA} 1100 2680 0 0 0.2 0.2 {}
T {T2L: second stage tail} 1440 1660 0 0 0.2 0.2 {}
T {PAL: second stage pair} 1140 1910 0 0 0.2 0.2 {}
T {PBL: second
stage pair} 1660 1890 0 0 0.2 0.2 {}
T {NAL: mirror load diode} 1180 2180 0 0 0.2 0.2 {}
T {NBL: mirror load} 1560 2620 0 0 0.2 0.2 {}
T {P3L: third
stage load} 1760 1640 0 0 0.2 0.2 {}
T {N3L: third stage} 1700 2680 0 0 0.2 0.2 {}
T {K3L: holds LO low
with TM low} 2020 2620 0 0 0.2 0.2 {}
T {I1PL, I1NL:
inverter} 2230 1640 0 0 0.2 0.2 {}
T {I2PL, I2NL:
output driver} 2410 2620 0 0 0.2 0.2 {}
T {WIRING: the drawn layout (layout/window_comp.py) carries its own; the
routes to the blocks around it (G, GF, HI, LO, VREF) are loaded in cells/ldo_core.spice} -330 2860 0 0 0.3 0.3 {}
