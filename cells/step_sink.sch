v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRE DRIVER FROM VOUT} 40 -460 0 0 0.4 0.4 {}
T {MIRROR, 1:220} 900 -460 0 0 0.4 0.4 {}
T {The sink's gate stays on the diode and the switch sits in its source, so the gate never has to be
passed through a switch at the diode's level. Currents and edges: step_sink bench, schematic, no mismatch.} 900 -420 0 0 0.2 0.2 {}
N 40 -360 2280 -360 {}
N 40 300 2280 300 {}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=VOUT}
C {iopin.sym} 40 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 900 -150 0 1 {name=p3 lab=ISK}
C {iopin.sym} 40 -150 0 1 {name=p4 lab=FIRE}

N 40 -150 100 -150 {}
N 100 -240 100 -60 {}
N 100 -240 120 -240 {}
N 100 -60 120 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -240 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -270 160 -360 {}
N 160 -240 170 -240 {}
N 170 -240 170 -270 {}
N 170 -270 160 -270 {}
T {first inverter} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 -30 160 300 {}
N 160 -60 170 -60 {}
N 170 -60 170 -30 {}
N 170 -30 160 -30 {}
T {first inverter,
one logic load} 240 -90 0 0 0.2 0.2 {}
N 160 -210 160 -90 {}
N 160 -150 480 -150 {}
C {lab_wire.sym} 320 -150 0 0 {name=l1 sig_type=std_logic lab=fb}

N 480 -240 480 -60 {}
N 480 -240 500 -240 {}
N 480 -60 500 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 0 0 {name=Mi2p w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -270 540 -360 {}
N 540 -240 550 -240 {}
N 550 -240 550 -270 {}
N 550 -270 540 -270 {}
T {small, fast pull-up: the current
rises in 62 to 78 ns at tt,
ss_cold and ff_hot} 620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -60 0 0 {name=Mi2n w=0.5u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 -30 540 300 {}
N 540 -60 550 -60 {}
N 550 -60 550 -30 {}
N 550 -30 540 -30 {}
T {thick oxide, long: the switch's gate
falls slowly, so the current falls
in 72 to 79 ns at tt, ss_cold and ff_hot} 620 -90 0 0 0.2 0.2 {}
N 540 -210 540 -90 {}
N 540 -150 620 -150 {}
C {lab_pin.sym} 620 -150 0 1 {name=l2 sig_type=std_logic lab=fd}

N 900 -150 1370 -150 {}
C {sg13g2_pr/cap_cpara.sym} 940 -60 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
N 940 -90 940 -150 {}
N 940 -30 940 300 {}
T {gate route across
the sink array} 955 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 1 {name=Msd w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 -60 1270 -60 {}
N 1270 -60 1270 -10 {}
C {lab_pin.sym} 1270 -10 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 1280 -90 1280 -150 {}
N 1370 -150 1370 -60 {}
N 1320 -60 1420 -60 {}
T {10 uA diode, same L as the sink
so the ratio holds} 1070 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -60 0 0 {name=Msk w=440u l=1u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 -60 1470 -60 {}
N 1470 -60 1470 -10 {}
C {lab_pin.sym} 1470 -10 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 1460 -90 1460 -360 {}
T {220 diodes: 1.93 mA at tt,
1.80 at ss_cold, 2.10 at ff_hot} 1560 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=Msdsw w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -30 1280 110 {}
C {lab_wire.sym} 1280 40 0 0 {name=l5 sig_type=std_logic lab=sd}
N 1200 140 1240 140 {}
C {lab_pin.sym} 1200 140 0 0 {name=l6 sig_type=std_logic lab=VOUT}
N 1280 170 1280 300 {}
N 1280 140 1290 140 {}
N 1290 140 1290 170 {}
N 1290 170 1280 170 {}
T {on whenever VOUT is up: the same drop
as the sink's switch at the same density} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 140 0 0 {name=Mssw w=220u l=0.13u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1460 110 {}
N 1380 140 1420 140 {}
C {lab_pin.sym} 1380 140 0 0 {name=l7 sig_type=std_logic lab=fd}
N 1460 170 1460 300 {}
N 1460 140 1470 140 {}
N 1470 140 1470 170 {}
N 1470 170 1460 170 {}
T {source switch, 220 times the
diode's: about 5 mV at 2 mA} 1560 110 0 0 0.2 0.2 {}
N 1460 40 1920 40 {}
C {lab_wire.sym} 1700 40 0 0 {name=l8 sig_type=std_logic lab=ss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 140 0 0 {name=Mkeep w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 40 1920 110 {}
N 1840 140 1880 140 {}
C {lab_pin.sym} 1840 140 0 0 {name=l9 sig_type=std_logic lab=VOUT}
N 1920 170 1920 300 {}
N 1920 140 1930 140 {}
N 1930 140 1930 170 {}
N 1930 170 1920 170 {}
T {keeper: with FIRE low the sink's
source must not float; the sink then
passes 0.28 to 1.10 uA in test mode,
against the 0.1 mA load} 2000 110 0 0 0.2 0.2 {}
