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
T {first inverter, one logic load} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VOUT}
T {first inverter} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=Mi2n w=0.5u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=fd}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {thick oxide, long: the switch's gate falls slowly, so the step ends in 70 to 80 ns at every corner} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=Mi2p w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VOUT}
T {small, fast pull-up: the current then rises in 61 to 77 ns (block bench)} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=Msd w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1940 30 0 0 {name=l19 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1940 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {10 uA diode, same L as the sink so the ratio holds} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Msdsw w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {on whenever VOUT is up: the same drop as the sink's switch at the same density} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Msk w=440u l=1u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=ss}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {220 diodes: 1.99 mA at tt, 1.87 at ss and -20 C, 2.13 at ff and 110 C (block bench)} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=Mssw w=220u l=0.13u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l29 sig_type=std_logic lab=ss}
C {lab_pin.sym} 460 220 0 0 {name=l30 sig_type=std_logic lab=fd}
C {lab_pin.sym} 500 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {source switch, 220 times the diode's: about 5 mV at 2 mA} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 220 0 0 {name=Mkeep w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l33 sig_type=std_logic lab=ss}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 980 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {keeper: with FIRE low the sink's source must not float; the sink then passes 0.3 to 1.1 uA in test mode (block bench), against the 0.1 mA load} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 220 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l37 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 1440 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {gate route across the sink array} 1420 270 0 0 0.2 0.2 {}
