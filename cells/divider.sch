v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/divider.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=FB}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=VSS}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=TAP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=u1}
T {15 kohm unit, 2 um wide for matching} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l3 sig_type=std_logic lab=u1}
C {lab_pin.sym} 480 30 0 0 {name=l4 sig_type=std_logic lab=u2}
T {unit} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R3 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l5 sig_type=std_logic lab=u2}
C {lab_pin.sym} 960 30 0 0 {name=l6 sig_type=std_logic lab=u3}
T {unit} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R4 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l7 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1440 30 0 0 {name=l8 sig_type=std_logic lab=u4}
T {unit} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R5 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l9 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1920 30 0 0 {name=l10 sig_type=std_logic lab=u5}
T {unit} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R6 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l11 sig_type=std_logic lab=u5}
C {lab_pin.sym} 2400 30 0 0 {name=l12 sig_type=std_logic lab=TAP}
T {unit; TAP = VOUT x 10/16 for the VOUT monitor: 0.6 V at VOUT 0.96 V} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R7 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=u7}
T {unit} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 220 0 0 {name=R8 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l15 sig_type=std_logic lab=u7}
C {lab_pin.sym} 480 250 0 0 {name=l16 sig_type=std_logic lab=FB}
T {unit} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R9 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 190 0 0 {name=l17 sig_type=std_logic lab=FB}
C {lab_pin.sym} 960 250 0 0 {name=l18 sig_type=std_logic lab=l1}
T {unit} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 220 0 0 {name=R10 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l19 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1440 250 0 0 {name=l20 sig_type=std_logic lab=l2}
T {unit} 1420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 220 0 0 {name=R11 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 190 0 0 {name=l21 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1920 250 0 0 {name=l22 sig_type=std_logic lab=l3}
T {unit} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 220 0 0 {name=R12 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 190 0 0 {name=l23 sig_type=std_logic lab=l3}
C {lab_pin.sym} 2400 250 0 0 {name=l24 sig_type=std_logic lab=l4}
T {unit} 2380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R13 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l25 sig_type=std_logic lab=l4}
C {lab_pin.sym} 0 470 0 0 {name=l26 sig_type=std_logic lab=l5}
T {unit} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 440 0 0 {name=R14 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l27 sig_type=std_logic lab=l5}
C {lab_pin.sym} 480 470 0 0 {name=l28 sig_type=std_logic lab=l6}
T {unit} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=R15 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 410 0 0 {name=l29 sig_type=std_logic lab=l6}
C {lab_pin.sym} 960 470 0 0 {name=l30 sig_type=std_logic lab=l7}
T {unit} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 440 0 0 {name=R16 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=l31 sig_type=std_logic lab=l7}
C {lab_pin.sym} 1440 470 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 440 0 0 {name=Cbyp w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1920 410 0 0 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1920 470 0 0 {name=l34 sig_type=std_logic lab=FB}
T {0.86 pF, equal to the EA input capacitance so the ratio stays flat} 1900 490 0 0 0.2 0.2 {}
