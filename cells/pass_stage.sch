v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/pass_stage.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=VE}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=G}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=VOUT}
C {iopin.sym} 800 -160 0 0 {name=p6 lab=IAD}
C {iopin.sym} 960 -160 0 0 {name=p7 lab=ICL}
C {iopin.sym} 1120 -160 0 0 {name=p8 lab=VRF}
C {iopin.sym} 1280 -160 0 0 {name=p9 lab=ENV}
C {iopin.sym} 1440 -160 0 0 {name=p10 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mp w=1500u l=0.45u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {200 fingers of 7.5 um: 300 mV dropout at 5 mA with G at 0.47 V, ss cold} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Md w=15u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {two fingers of Mp: K = 100} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mcp w=0.6u l=0.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l9 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 -30 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=VIN}
T {adaptive copy, about Md/36} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mcl w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=ICL}
C {lab_pin.sym} 1460 30 0 0 {name=l15 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode on Mn, saturates at 200 uA (4 x the 5 mA value)} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=Mn w=100u l=0.5u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1940 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {50 fingers of the replica: weak inversion up to 50 uA} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mcld w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 sig_type=std_logic lab=ICL}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=ICL}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {ICL diode, 1/200 of the clamp's W/L} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Mrep w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=VRF}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one finger of Mn at 0.14 uA: Mn's gate level at a 0.7 mA load} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 220 0 0 {name=Crep w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 480 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1 pF holds the level against the gain pair's coupling, 0.25 us with the diode} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=Mgoff w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l31 sig_type=std_logic lab=G}
C {lab_pin.sym} 940 220 0 0 {name=l32 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 980 190 0 0 {name=l33 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 220 0 0 {name=l34 sig_type=std_logic lab=VIN}
T {pulls G to VIN with EN low} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=Meoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l35 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1420 220 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 250 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 220 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {holds Mn off with EN low} 1420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 220 0 0 {name=Mcoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 0 {name=l39 sig_type=std_logic lab=ICL}
C {lab_pin.sym} 1900 220 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1940 250 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 220 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {clamp gate low with EN low} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 220 0 0 {name=CW1 C=200f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 190 0 0 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} 2400 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {gate wiring across the pass array} 2380 270 0 0 0.2 0.2 {}
