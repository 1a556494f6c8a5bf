v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS DEVICE AND ITS MIRROR, K = 100} 40 -660 0 0 0.4 0.4 {}
T {TRANSCONDUCTOR AND INRUSH CLAMP} 40 -320 0 0 0.4 0.4 {}
T {REPLICA OF MN} 880 -320 0 0 0.4 0.4 {}
N 60 -600 960 -600 {lab=VIN}
N 120 -570 120 -600 {lab=VIN}
N 380 -570 380 -600 {lab=VIN}
N 620 -570 620 -600 {lab=VIN}
N 880 -570 880 -600 {lab=VIN}
N 420 -540 580 -540 {lab=G}
N 380 -510 380 -480 {lab=G}
N 380 -480 500 -480 {lab=G}
N 500 -480 500 -540 {lab=G}
N 120 -510 120 -480 {lab=G}
N 120 -480 380 -480 {lab=G}
N 500 -480 500 -400 {lab=G}
N 500 -400 500 -250 {lab=G}
N 500 -400 660 -400 {lab=G}
N 660 -400 720 -400 {lab=G}
N 40 -540 80 -540 {lab=ENV}
N 620 -510 620 -460 {lab=VOUT}
N 620 -460 720 -460 {lab=VOUT}
N 880 -510 880 -460 {lab=IAD}
N 880 -460 960 -460 {lab=IAD}
N 500 -190 500 -160 {lab=nx}
N 500 -160 500 -130 {lab=nx}
N 320 -250 320 -270 {lab=ICL}
N 320 -270 260 -270 {lab=ICL}
N 260 -270 260 -220 {lab=ICL}
N 260 -220 280 -220 {lab=ICL}
N 320 -270 400 -270 {lab=ICL}
N 400 -270 400 -220 {lab=ICL}
N 400 -220 460 -220 {lab=ICL}
N 170 -250 170 -270 {lab=ICL}
N 170 -270 260 -270 {lab=ICL}
N 40 -270 170 -270 {lab=ICL}
N 460 -100 220 -100 {lab=VE}
N 220 -100 220 -70 {lab=VE}
N 40 -100 220 -100 {lab=VE}
N 40 -40 180 -40 {lab=ENB}
N 40 20 1160 20 {lab=VSS}
N 500 -70 500 20 {lab=VSS}
N 220 -10 220 20 {lab=VSS}
N 920 -70 920 20 {lab=VSS}
N 1120 -70 1120 20 {lab=VSS}
N 920 -130 920 -160 {lab=VRF}
N 920 -160 860 -160 {lab=VRF}
N 860 -160 860 -100 {lab=VRF}
N 860 -100 880 -100 {lab=VRF}
N 1120 -130 1120 -160 {lab=VRF}
N 1120 -160 920 -160 {lab=VRF}
N 1120 -160 1160 -160 {lab=VRF}
C {iopin.sym} 60 -600 0 1 {name=p1 lab=VIN}
C {iopin.sym} 40 20 0 1 {name=p2 lab=VSS}
C {iopin.sym} 40 -100 0 1 {name=p3 lab=VE}
C {iopin.sym} 720 -400 0 0 {name=p4 lab=G}
C {iopin.sym} 720 -460 0 0 {name=p5 lab=VOUT}
C {iopin.sym} 960 -460 0 0 {name=p6 lab=IAD}
C {iopin.sym} 40 -270 0 1 {name=p7 lab=ICL}
C {iopin.sym} 1160 -160 0 0 {name=p8 lab=VRF}
C {iopin.sym} 40 -540 0 1 {name=p9 lab=ENV}
C {iopin.sym} 40 -40 0 1 {name=p10 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -540 0 0 {name=Mgoff w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -540 120 -570 {lab=VIN}
T {pulls G to VIN with EN low} 20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -540 0 1 {name=Md w=15u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -540 380 -570 {lab=VIN}
T {two fingers of Mp: K = 100} 300 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -540 0 0 {name=Mp w=1500u l=0.45u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -540 620 -570 {lab=VIN}
T {200 fingers of 7.5 um: 300 mV dropout
at 5 mA with G at 0.47 V, ss cold} 640 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -540 0 0 {name=Mcp w=0.6u l=0.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -540 880 -570 {lab=VIN}
C {lab_pin.sym} 840 -540 0 0 {name=l5 sig_type=std_logic lab=G}
T {adaptive copy, about Md/36} 840 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -220 0 0 {name=Mcl w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {cascode on Mn, saturates at 200 uA
(4 x the 5 mA value)} 610 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -160 0 1 {name=l8 sig_type=std_logic lab=nx}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=Mn w=100u l=0.5u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 -100 500 -70 {lab=VSS}
T {50 fingers of the replica:
weak inversion up to 50 uA} 610 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -220 0 0 {name=Mcld w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -220 320 -190 {lab=VSS}
C {lab_pin.sym} 320 -190 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {ICL diode, 1/200 of
the clamp's W/L} 300 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -220 0 0 {name=Mcoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 -220 170 -190 {lab=VSS}
C {lab_pin.sym} 170 -190 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -220 0 0 {name=l14 sig_type=std_logic lab=ENB}
T {clamp gate low
with EN low} 110 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -40 0 0 {name=Meoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -40 220 -10 {lab=VSS}
T {holds Mn off with EN low} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=Mrep w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -100 920 -70 {lab=VSS}
T {one finger of Mn at 0.14 uA:
Mn's gate level at a 0.7 mA load} 860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -100 0 0 {name=Crep w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {1 pF holds the level against the gain pair's
coupling, 0.25 us with the diode} 900 40 0 0 0.2 0.2 {}
