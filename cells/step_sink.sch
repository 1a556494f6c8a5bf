v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/step_sink.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=ISK}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=FIRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {pulls fb low at once as FIRE rises} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mi1p w=0.5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VOUT}
T {weak: fb rises slowly as FIRE falls, so the step ends in 85 to 100 ns} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=Cfb w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {0.1 pF that the weak pull-up charges} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Msd w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l11 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {10 uA diode, same L as the sink so the ratio holds} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=Msoff w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l15 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1940 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {holds the gate well below threshold with the 10 uA: the sink passes under 0.1 uA with FIRE low (block bench)} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Msk w=440u l=1u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2380 0 0 0 {name=l20 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 2420 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {220 diodes: 1.97 mA at tt, 1.84 at ss and -20 C, 2.12 at ff and 110 C; its gate charges from the 10 uA, so the step rises in 65 to 90 ns} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l23 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 0 250 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gate route across the sink array} -20 270 0 0 0.2 0.2 {}
