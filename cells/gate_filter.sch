v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/gate_filter.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=G}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=GF}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=384u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GF}
T {100 kohm, high against the gate's 5 to 50 kohm so G is barely loaded} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l3 sig_type=std_logic lab=GF}
C {lab_pin.sym} 480 30 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {1.2 pF to VIN, which G follows, plus about 0.8 pF of comparator input, tau 0.2 us} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l5 sig_type=std_logic lab=GF}
C {lab_pin.sym} 960 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {GF route to the comparator} 940 50 0 0 0.2 0.2 {}
