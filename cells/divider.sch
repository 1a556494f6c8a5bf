v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UPPER STRING} 300 -1300 0 0 0.4 0.4 {}
T {units of 15 kohm, 2 um wide for matching} 300 -1250 0 0 0.2 0.2 {}
T {TAP = VOUT x 10/16 for the VOUT monitor:
0.6 V at VOUT 0.96 V} 300 -860 0 0 0.2 0.2 {}
T {LOWER STRING} 300 -600 0 0 0.4 0.4 {}
T {BYPASS} -240 -1080 0 0 0.4 0.4 {}
T {0.86 pF, equal to the EA input
capacitance so the ratio stays flat} -240 -1030 0 0 0.2 0.2 {}
N 60 -1290 200 -1290 {lab=VOUT}
N 200 -1290 440 -1290 {lab=VOUT}
N 200 -1290 200 -1270 {lab=VOUT}
N 60 -1290 60 -990 {lab=VOUT}
N 200 -1210 200 -1200 {lab=u1}
N 200 -1200 200 -1190 {lab=u1}
N 200 -1130 200 -1120 {lab=u2}
N 200 -1120 200 -1110 {lab=u2}
N 200 -1050 200 -1040 {lab=u3}
N 200 -1040 200 -1030 {lab=u3}
N 200 -970 200 -960 {lab=u4}
N 200 -960 200 -950 {lab=u4}
N 200 -890 200 -880 {lab=u5}
N 200 -880 200 -870 {lab=u5}
N 200 -810 200 -800 {lab=TAP}
N 200 -800 200 -790 {lab=TAP}
N 200 -800 440 -800 {lab=TAP}
N 200 -730 200 -720 {lab=u7}
N 200 -720 200 -710 {lab=u7}
N 200 -650 200 -640 {lab=FB}
N 200 -640 200 -630 {lab=FB}
N 200 -640 440 -640 {lab=FB}
N 60 -640 200 -640 {lab=FB}
N 60 -930 60 -640 {lab=FB}
N 200 -570 200 -560 {lab=l1}
N 200 -560 200 -550 {lab=l1}
N 200 -490 200 -480 {lab=l2}
N 200 -480 200 -470 {lab=l2}
N 200 -410 200 -400 {lab=l3}
N 200 -400 200 -390 {lab=l3}
N 200 -330 200 -320 {lab=l4}
N 200 -320 200 -310 {lab=l4}
N 200 -250 200 -240 {lab=l5}
N 200 -240 200 -230 {lab=l5}
N 200 -170 200 -160 {lab=l6}
N 200 -160 200 -150 {lab=l6}
N 200 -90 200 -80 {lab=l7}
N 200 -80 200 -70 {lab=l7}
N 200 -10 200 20 {lab=VSS}
N 200 20 440 20 {lab=VSS}
C {iopin.sym} 440 -1290 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 440 -640 0 0 {name=p2 lab=FB}
C {iopin.sym} 440 20 0 0 {name=p3 lab=VSS}
C {iopin.sym} 440 -800 0 0 {name=p4 lab=TAP}
C {sg13g2_pr/cap_cmim.sym} 60 -960 0 0 {name=Cbyp w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -1240 0 0 {name=R1 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -1200 0 0 {name=l1 sig_type=std_logic lab=u1}
C {sg13g2_pr/rppd.sym} 200 -1160 0 0 {name=R2 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -1120 0 0 {name=l2 sig_type=std_logic lab=u2}
C {sg13g2_pr/rppd.sym} 200 -1080 0 0 {name=R3 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -1040 0 0 {name=l3 sig_type=std_logic lab=u3}
C {sg13g2_pr/rppd.sym} 200 -1000 0 0 {name=R4 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -960 0 0 {name=l4 sig_type=std_logic lab=u4}
C {sg13g2_pr/rppd.sym} 200 -920 0 0 {name=R5 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -880 0 0 {name=l5 sig_type=std_logic lab=u5}
C {sg13g2_pr/rppd.sym} 200 -840 0 0 {name=R6 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -760 0 0 {name=R7 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -720 0 0 {name=l6 sig_type=std_logic lab=u7}
C {sg13g2_pr/rppd.sym} 200 -680 0 0 {name=R8 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R9 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -560 0 0 {name=l7 sig_type=std_logic lab=l1}
C {sg13g2_pr/rppd.sym} 200 -520 0 0 {name=R10 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -480 0 0 {name=l8 sig_type=std_logic lab=l2}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=R11 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -400 0 0 {name=l9 sig_type=std_logic lab=l3}
C {sg13g2_pr/rppd.sym} 200 -360 0 0 {name=R12 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -320 0 0 {name=l10 sig_type=std_logic lab=l4}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=R13 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -240 0 0 {name=l11 sig_type=std_logic lab=l5}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R14 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -160 0 0 {name=l12 sig_type=std_logic lab=l6}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=R15 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l13 sig_type=std_logic lab=l7}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=R16 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
