v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE BUFFERS} 40 -600 0 0 0.4 0.4 {}
T {REFERENCE DIODE AND PMOS LINE} 860 -600 0 0 0.4 0.4 {}
T {LOOP CURRENTS} 1800 -600 0 0 0.4 0.4 {}
T {VOUT MONITOR CURRENTS} 2800 -600 0 0 0.4 0.4 {}
T {START-UP KICK} 3440 -600 0 0 0.4 0.4 {}
T {The amplifier's bias line is slow by design (its capacitor filters the adaptive current), so
the floor alone would take about 0.4 ms to charge it. For about 25 us after EN rises, Mkk
adds a few microamperes to the floor.} 3440 -550 0 0 0.2 0.2 {}
T {TEST-MODE LEVEL SHIFT} 40 480 0 0 0.4 0.4 {}
T {TEST-MODE CURRENTS} 1200 480 0 0 0.4 0.4 {}
N 40 -400 4300 -400 {}
N 40 300 4300 300 {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VIN}
C {iopin.sym} 40 300 0 1 {name=p2 lab=VSS}
N 40 600 2600 600 {}
N 40 1300 2600 1300 {}
C {lab_pin.sym} 40 600 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 40 1300 0 0 {name=l2 sig_type=std_logic lab=VSS}

C {iopin.sym} 40 -100 0 1 {name=p3 lab=EN}
N 40 -100 120 -100 {}
N 120 -220 120 20 {}
N 120 -220 140 -220 {}
N 120 20 140 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -220 0 0 {name=Men1p w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -250 180 -400 {}
N 180 -220 190 -220 {}
N 190 -220 190 -250 {}
N 190 -250 180 -250 {}
T {weak, so EN at 1.1 V
draws little from VIN} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 20 0 0 {name=Men1n w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 50 180 300 {}
N 180 20 190 20 {}
N 190 20 190 50 {}
N 190 50 180 50 {}
T {trips well below 1.1 V} 280 -10 0 0 0.2 0.2 {}
N 180 -190 180 -10 {}
N 180 -100 480 -100 {}
N 480 -220 480 20 {}
N 480 -220 500 -220 {}
N 480 20 500 20 {}
N 480 20 480 160 {}
C {iopin.sym} 480 160 0 1 {name=p4 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -220 0 0 {name=Men2p w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -250 540 -400 {}
N 540 -220 550 -220 {}
N 550 -220 550 -250 {}
N 550 -250 540 -250 {}
T {second stage} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 20 0 0 {name=Men2n w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 50 540 300 {}
N 540 20 550 20 {}
N 550 20 550 50 {}
N 550 50 540 50 {}
T {second stage, full
VIN swing} 640 -10 0 0 0.2 0.2 {}
N 540 -190 540 -10 {}
N 540 -100 760 -100 {}
C {iopin.sym} 760 -100 0 0 {name=p5 lab=ENV}

C {iopin.sym} 880 -20 0 1 {name=p6 lab=IBIAS}
N 880 -20 1290 -20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 120 0 0 {name=Mb0off w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 90 980 -20 {}
N 980 150 980 300 {}
N 980 120 990 120 {}
N 990 120 990 150 {}
N 990 150 980 150 {}
N 940 120 910 120 {}
C {lab_pin.sym} 910 120 0 0 {name=l3 sig_type=std_logic lab=ENB}
T {EN low: takes the pin
current and grounds
every mirror gate} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 120 0 1 {name=Mb0 w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 90 1200 -20 {}
N 1200 150 1200 300 {}
N 1200 120 1190 120 {}
N 1190 120 1190 150 {}
N 1190 150 1200 150 {}
T {1 uA at about 0.75 V,
two 1 um units} 1000 200 0 0 0.2 0.2 {}
N 1240 120 1340 120 {}
N 1290 -20 1290 120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 120 0 0 {name=Mleg w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 150 1380 300 {}
N 1380 120 1390 120 {}
N 1390 120 1390 150 {}
N 1390 150 1380 150 {}
T {one unit: 0.5 uA
into the PMOS line} 1400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -250 0 0 {name=Mpd w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 -280 1380 -400 {}
N 1380 -250 1390 -250 {}
N 1390 -250 1390 -280 {}
N 1390 -280 1380 -280 {}
T {PMOS line diode} 1400 -340 0 0 0.2 0.2 {}
N 1380 -220 1380 -160 {}
N 1380 -160 1380 90 {}
N 1340 -250 1320 -250 {}
N 1320 -250 1320 -160 {}
N 1320 -160 1600 -160 {}
C {lab_wire.sym} 1500 -160 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -250 0 1 {name=Mpoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1600 -280 1600 -400 {}
N 1600 -250 1590 -250 {}
N 1590 -250 1590 -280 {}
N 1590 -280 1600 -280 {}
N 1600 -220 1600 -160 {}
N 1640 -250 1680 -250 {}
C {lab_pin.sym} 1680 -250 0 1 {name=l5 sig_type=std_logic lab=ENV}
T {EN low: every
PMOS output off} 1620 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -250 0 0 {name=Mfl w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -250 1810 -250 {}
C {lab_pin.sym} 1810 -250 0 0 {name=l6 sig_type=std_logic lab=pbias}
N 1880 -280 1880 -400 {}
N 1880 -250 1890 -250 {}
N 1890 -250 1890 -280 {}
N 1890 -280 1880 -280 {}
N 1880 -220 1880 -120 {}
N 1880 -120 1940 -120 {}
C {iopin.sym} 1940 -120 0 0 {name=p7 lab=IFL}
T {EA floor, about 10 nA: 1 %
of the line at 5 mA} 1880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -250 0 0 {name=Mcl w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 -250 2130 -250 {}
C {lab_pin.sym} 2130 -250 0 0 {name=l7 sig_type=std_logic lab=pbias}
N 2200 -280 2200 -400 {}
N 2200 -250 2210 -250 {}
N 2210 -250 2210 -280 {}
N 2210 -280 2200 -280 {}
N 2200 -220 2200 -120 {}
N 2200 -120 2260 -120 {}
C {iopin.sym} 2260 -120 0 0 {name=p8 lab=ICL}
T {clamp reference, 1 uA} 2200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -250 0 0 {name=Mrf w=1u l=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -250 2450 -250 {}
C {lab_pin.sym} 2450 -250 0 0 {name=l8 sig_type=std_logic lab=pbias}
N 2520 -280 2520 -400 {}
N 2520 -250 2530 -250 {}
N 2530 -250 2530 -280 {}
N 2530 -280 2520 -280 {}
N 2520 -220 2520 -120 {}
N 2520 -120 2580 -120 {}
C {iopin.sym} 2580 -120 0 0 {name=p9 lab=IRF}
T {0.14 uA into the replica of Mn:
Md's 7 uA at 0.7 mA over
Mn's 50 fingers} 2520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -250 0 0 {name=Mmt w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2840 -250 2810 -250 {}
C {lab_pin.sym} 2810 -250 0 0 {name=l9 sig_type=std_logic lab=pbias}
N 2880 -280 2880 -400 {}
N 2880 -250 2890 -250 {}
N 2890 -250 2890 -280 {}
N 2890 -280 2880 -280 {}
N 2880 -220 2880 -120 {}
N 2880 -120 2940 -120 {}
C {iopin.sym} 2940 -120 0 0 {name=p10 lab=IMT}
T {1 uA tail of the VOUT monitor's
comparator, as Mcl} 2880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -250 0 0 {name=Mml w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3160 -250 3130 -250 {}
C {lab_pin.sym} 3130 -250 0 0 {name=l10 sig_type=std_logic lab=pbias}
N 3200 -280 3200 -400 {}
N 3200 -250 3210 -250 {}
N 3210 -250 3210 -280 {}
N 3210 -280 3200 -280 {}
N 3200 -220 3200 -120 {}
N 3200 -120 3260 -120 {}
C {iopin.sym} 3260 -120 0 0 {name=p11 lab=IML}
T {0.5 uA load of its second
stage, as the line diode} 3200 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -250 0 0 {name=Mkc w=1u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 -250 3590 -250 {}
C {lab_pin.sym} 3590 -250 0 0 {name=l11 sig_type=std_logic lab=pbias}
N 3660 -280 3660 -400 {}
N 3660 -250 3670 -250 {}
N 3670 -250 3670 -280 {}
N 3670 -280 3660 -280 {}
T {33 nA ramps sk at 0.03 V/us:
the kick lasts about 25 us,
so the cascode bias lines
charge at ss and -20 C} 3460 -200 0 0 0.2 0.2 {}
N 3660 -220 3660 60 {}
C {sg13g2_pr/cap_cmim.sym} 3480 90 0 0 {name=Ck w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
N 3480 60 3480 0 {}
N 3480 0 3660 0 {}
N 3480 120 3480 300 {}
T {1 pF} 3495 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 90 0 1 {name=Mkd w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3660 120 3660 300 {}
N 3660 90 3650 90 {}
N 3650 90 3650 120 {}
N 3650 120 3660 120 {}
N 3700 90 3740 90 {}
C {lab_pin.sym} 3740 90 0 1 {name=l12 sig_type=std_logic lab=ENB}
T {EN low: rearms
the kick} 3680 130 0 0 0.2 0.2 {}
N 3660 -150 3800 -150 {}
N 3800 -150 3800 -250 {}
N 3800 -250 3860 -250 {}
C {lab_wire.sym} 3730 -150 0 0 {name=l13 sig_type=std_logic lab=sk}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -250 0 0 {name=Mkk w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3900 -280 3900 -400 {}
N 3900 -250 3910 -250 {}
N 3910 -250 3910 -280 {}
N 3910 -280 3900 -280 {}
T {about 2.5 uA at
full gate drive} 4000 -280 0 0 0.2 0.2 {}
N 3900 -220 3900 -110 {}
C {lab_wire.sym} 3900 -160 0 0 {name=l14 sig_type=std_logic lab=kx}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -80 0 0 {name=Mke w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3900 -80 3910 -80 {}
N 3910 -80 3910 -130 {}
C {lab_pin.sym} 3910 -130 0 1 {name=l15 sig_type=std_logic lab=VIN}
N 3860 -80 3830 -80 {}
C {lab_pin.sym} 3830 -80 0 0 {name=l16 sig_type=std_logic lab=ENB}
T {EN low: the armed kick
must not feed the line} 4000 -110 0 0 0.2 0.2 {}
N 3900 -50 3900 20 {}
N 3900 -20 3980 -20 {}
C {lab_pin.sym} 3980 -20 0 1 {name=l17 sig_type=std_logic lab=IFL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 50 0 0 {name=Maoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3900 80 3900 300 {}
N 3900 50 3910 50 {}
N 3910 50 3910 80 {}
N 3910 80 3900 80 {}
N 3860 50 3830 50 {}
C {lab_pin.sym} 3830 50 0 0 {name=l18 sig_type=std_logic lab=ENB}
T {EN low: empties the amplifier's
bias line, whose capacitor would
hold it on for ms} 4000 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=Mlsl w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 750 250 750 {}
C {lab_pin.sym} 250 750 0 0 {name=l19 sig_type=std_logic lab=pbias}
N 320 720 320 600 {}
N 320 750 330 750 {}
N 330 750 330 720 {}
N 330 720 320 720 {}
T {50 nA pull-up: no static
current with TM low} 330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 750 0 0 {name=Mlsoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 750 490 750 {}
C {lab_pin.sym} 490 750 0 0 {name=l20 sig_type=std_logic lab=ENV}
N 560 720 560 600 {}
N 560 750 570 750 {}
N 570 750 570 720 {}
N 570 720 560 720 {}
T {holds tmb high
with EN low} 580 640 0 0 0.2 0.2 {}
C {iopin.sym} 40 910 0 1 {name=p12 lab=TM}
N 40 910 280 910 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 910 0 0 {name=Mlsn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 910 330 910 {}
N 330 910 330 960 {}
C {lab_pin.sym} 330 960 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {TM is 1.2 V logic} 100 930 0 0 0.2 0.2 {}
N 320 780 320 880 {}
N 320 830 760 830 {}
N 560 780 560 830 {}
C {lab_wire.sym} 440 830 0 0 {name=l22 sig_type=std_logic lab=tmb}
N 320 940 320 1040 {}
C {lab_wire.sym} 320 1000 0 0 {name=l23 sig_type=std_logic lab=lsx}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1070 0 0 {name=Mlse w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 1100 320 1300 {}
N 320 1070 330 1070 {}
N 330 1070 330 1100 {}
N 330 1100 320 1100 {}
N 280 1070 240 1070 {}
C {lab_pin.sym} 240 1070 0 0 {name=l24 sig_type=std_logic lab=ENV}
T {EN low: Mlsoff holds tmb
high, so this leg must
not fight it} 430 1050 0 0 0.2 0.2 {}
N 760 750 760 910 {}
N 760 750 780 750 {}
N 760 910 780 910 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=Mtvp w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 720 820 600 {}
N 820 750 830 750 {}
N 830 750 830 720 {}
N 830 720 820 720 {}
T {TM in the VIN domain} 920 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 910 0 0 {name=Mtvn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 940 820 1300 {}
N 820 910 830 910 {}
N 830 910 830 940 {}
N 830 940 820 940 {}
T {TM in the VIN domain} 920 890 0 0 0.2 0.2 {}
N 820 780 820 880 {}
N 820 830 1040 830 {}
C {lab_pin.sym} 1040 830 0 1 {name=l25 sig_type=std_logic lab=tmv}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 750 0 0 {name=Mtd w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 720 1320 600 {}
N 1320 750 1330 750 {}
N 1330 750 1330 720 {}
N 1330 720 1320 720 {}
T {test-mode line diode} 1340 650 0 0 0.2 0.2 {}
N 1280 750 1260 750 {}
N 1260 750 1260 830 {}
N 1260 830 1800 830 {}
N 1320 780 1320 830 {}
N 1320 830 1320 880 {}
C {lab_wire.sym} 1440 830 0 0 {name=l26 sig_type=std_logic lab=ptm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 910 0 0 {name=Mtleg w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 910 1330 910 {}
N 1330 910 1330 960 {}
C {lab_pin.sym} 1330 960 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1280 910 1240 910 {}
C {lab_pin.sym} 1240 910 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
T {1 uA into the
test-mode line} 1080 940 0 0 0.2 0.2 {}
N 1320 940 1320 1040 {}
C {lab_wire.sym} 1320 1000 0 0 {name=l29 sig_type=std_logic lab=tsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1070 0 0 {name=Mtsw w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1100 1320 1300 {}
N 1320 1070 1330 1070 {}
N 1330 1070 1330 1100 {}
N 1330 1100 1320 1100 {}
N 1280 1070 1240 1070 {}
C {lab_pin.sym} 1240 1070 0 0 {name=l30 sig_type=std_logic lab=TM}
T {leg switched by TM} 1340 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 750 0 0 {name=Mtoff1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 720 1560 600 {}
N 1560 750 1570 750 {}
N 1570 750 1570 720 {}
N 1570 720 1560 720 {}
N 1560 780 1560 830 {}
N 1520 750 1490 750 {}
C {lab_pin.sym} 1490 750 0 0 {name=l31 sig_type=std_logic lab=tmv}
T {TM low: outputs off} 1580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 750 0 0 {name=Mtoff2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 720 1800 600 {}
N 1800 750 1810 750 {}
N 1810 750 1810 720 {}
N 1810 720 1800 720 {}
N 1800 780 1800 830 {}
N 1760 750 1730 750 {}
C {lab_pin.sym} 1730 750 0 0 {name=l32 sig_type=std_logic lab=ENV}
T {EN low: outputs off} 1820 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 750 0 0 {name=Miwc w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2040 750 2010 750 {}
C {lab_pin.sym} 2010 750 0 0 {name=l33 sig_type=std_logic lab=ptm}
N 2080 720 2080 600 {}
N 2080 750 2090 750 {}
N 2090 750 2090 720 {}
N 2090 720 2080 720 {}
N 2080 780 2080 880 {}
N 2080 880 2140 880 {}
C {iopin.sym} 2140 880 0 0 {name=p13 lab=IWC}
T {2 uA to the window
comparator} 2090 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 750 0 0 {name=Misk w=20u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 750 2290 750 {}
C {lab_pin.sym} 2290 750 0 0 {name=l34 sig_type=std_logic lab=ptm}
N 2360 720 2360 600 {}
N 2360 750 2370 750 {}
N 2370 750 2370 720 {}
N 2370 720 2360 720 {}
N 2360 780 2360 880 {}
N 2360 880 2420 880 {}
C {iopin.sym} 2420 880 0 0 {name=p14 lab=ISK}
T {10 uA to the step sink} 2370 910 0 0 0.2 0.2 {}
N 2420 880 2500 880 {}
N 2500 880 2500 930 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 960 0 0 {name=Miskoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 960 2500 990 {}
N 2500 990 2500 1300 {}
C {lab_pin.sym} 2460 960 0 0 {name=l50 sig_type=std_logic lab=tmb}
T {TM or EN low: holds ISK at VSS, so the sink's
idle diode and its thin-oxide source switch
never float up to VIN} 2520 1010 0 0 0.2 0.2 {}
