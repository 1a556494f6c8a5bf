v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC COPY OF THE PASS GATE} -240 -280 0 0 0.5 0.5 {}
C {iopin.sym} -240 -180 0 1 {name=p1 lab=VIN}
N -240 -180 200 -180 {lab=VIN}
N 200 -180 200 -110 {lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 200 -80 2 1 {name=C1 w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
T {C1: 1.2 pF to VIN, which G follows, plus about
0.8 pF of comparator input, tau 0.2 us} 280 -130 0 0 0.2 0.2 {}
C {iopin.sym} -240 0 0 1 {name=p3 lab=G}
N -240 0 -30 0 {lab=G}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=R1 w=1u l=384u b=0 m=1 model=rppd body=VSS spiceprefix=X value=99.3k}
T {R1: 100 kohm, high against the gate's
5 to 50 kohm so G is barely loaded} -200 110 0 0 0.2 0.2 {}
N 30 0 400 0 {lab=GF}
N 200 -50 200 0 {lab=GF}
C {iopin.sym} 400 0 0 0 {name=p4 lab=GF}
N -240 180 200 180 {lab=VSS}
C {iopin.sym} -240 180 0 1 {name=p2 lab=VSS}
