v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/bias.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=EN}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=TM}
C {iopin.sym} 800 -160 0 0 {name=p6 lab=ENV}
C {iopin.sym} 960 -160 0 0 {name=p7 lab=ENB}
C {iopin.sym} 1120 -160 0 0 {name=p8 lab=IFL}
C {iopin.sym} 1280 -160 0 0 {name=p9 lab=ICL}
C {iopin.sym} 1440 -160 0 0 {name=p10 lab=IRF}
C {iopin.sym} 1600 -160 0 0 {name=p11 lab=IWC}
C {iopin.sym} 1760 -160 0 0 {name=p12 lab=ISK}
C {iopin.sym} 1920 -160 0 0 {name=p13 lab=IMT}
C {iopin.sym} 2080 -160 0 0 {name=p14 lab=IML}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Men1n w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {trips well below 1.1 V} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Men1p w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {weak, so EN at 1.1 V draws little from VIN} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=Men2n w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {second stage, full VIN swing} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=Men2p w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VIN}
T {second stage} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=Mb0 w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1940 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 uA at about 0.75 V, two 1 um units} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mb0off w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {EN low: takes the pin current and grounds every mirror gate} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Mleg w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one unit: 0.5 uA into the PMOS line} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 220 0 0 {name=Mpd w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 460 220 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 190 0 0 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 220 0 0 {name=l32 sig_type=std_logic lab=VIN}
T {PMOS line diode} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=Mpoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 980 190 0 0 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 220 0 0 {name=l36 sig_type=std_logic lab=VIN}
T {EN low: every PMOS output off} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=Mfl w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l37 sig_type=std_logic lab=IFL}
C {lab_pin.sym} 1420 220 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1460 190 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 220 0 0 {name=l40 sig_type=std_logic lab=VIN}
T {EA floor, about 10 nA: 1 % of the line at 5 mA} 1420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 220 0 0 {name=Mcl w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=l41 sig_type=std_logic lab=ICL}
C {lab_pin.sym} 1900 220 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1940 190 0 0 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1940 220 0 0 {name=l44 sig_type=std_logic lab=VIN}
T {clamp reference, 1 uA} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 220 0 0 {name=Mrf w=1u l=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=l45 sig_type=std_logic lab=IRF}
C {lab_pin.sym} 2380 220 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 190 0 0 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 220 0 0 {name=l48 sig_type=std_logic lab=VIN}
T {0.14 uA into the replica of Mn: Md's 7 uA at 0.7 mA over Mn's 50 fingers} 2380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=Mmt w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=IMT}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 410 0 0 {name=l51 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VIN}
T {1 uA tail of the VOUT monitor's comparator, as XMcl} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 440 0 0 {name=Mml w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l53 sig_type=std_logic lab=IML}
C {lab_pin.sym} 460 440 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 410 0 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 440 0 0 {name=l56 sig_type=std_logic lab=VIN}
T {0.5 uA load of its second stage, as the line diode} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 440 0 0 {name=Mkk w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l57 sig_type=std_logic lab=kx}
C {lab_pin.sym} 940 440 0 0 {name=l58 sig_type=std_logic lab=sk}
C {lab_pin.sym} 980 410 0 0 {name=l59 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 440 0 0 {name=l60 sig_type=std_logic lab=VIN}
T {about 2.5 uA at full gate drive} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=Mke w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l61 sig_type=std_logic lab=IFL}
C {lab_pin.sym} 1420 440 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 410 0 0 {name=l63 sig_type=std_logic lab=kx}
C {lab_pin.sym} 1460 440 0 0 {name=l64 sig_type=std_logic lab=VIN}
T {EN low: the armed kick must not feed the line} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 440 0 0 {name=Mkc w=1u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l65 sig_type=std_logic lab=sk}
C {lab_pin.sym} 1900 440 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1940 410 0 0 {name=l67 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1940 440 0 0 {name=l68 sig_type=std_logic lab=VIN}
T {33 nA ramps sk at 0.03 V/us: the kick lasts about 25 us, so the cascode bias lines charge at ss and -20 C} 1900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 440 0 0 {name=Ck w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l69 sig_type=std_logic lab=sk}
C {lab_pin.sym} 2400 470 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {1 pF} 2380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=Mkd w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=sk}
C {lab_pin.sym} -20 660 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {EN low: rearms the kick} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 660 0 0 {name=Maoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l75 sig_type=std_logic lab=IFL}
C {lab_pin.sym} 460 660 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 500 690 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 660 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {EN low: empties the amplifier's bias line, whose capacitor would hold it on for ms} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=Mlsl w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l79 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 940 660 0 0 {name=l80 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 630 0 0 {name=l81 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 660 0 0 {name=l82 sig_type=std_logic lab=VIN}
T {50 nA pull-up: no static current with TM low} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=Mlsn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l83 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 1420 660 0 0 {name=l84 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1460 690 0 0 {name=l85 sig_type=std_logic lab=lsx}
C {lab_pin.sym} 1460 660 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {TM is 1.2 V logic} 1420 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 660 0 0 {name=Mlse w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 0 {name=l87 sig_type=std_logic lab=lsx}
C {lab_pin.sym} 1900 660 0 0 {name=l88 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1940 690 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 660 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {EN low: XMlsoff holds tmb high, so this leg must not fight it} 1900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 660 0 0 {name=Mlsoff w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l91 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 2380 660 0 0 {name=l92 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 2420 630 0 0 {name=l93 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 660 0 0 {name=l94 sig_type=std_logic lab=VIN}
T {holds tmb high with EN low} 2380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=Mtvn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l95 sig_type=std_logic lab=tmv}
C {lab_pin.sym} -20 880 0 0 {name=l96 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 20 910 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {TM in the VIN domain} -20 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 880 0 0 {name=Mtvp w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 910 0 0 {name=l99 sig_type=std_logic lab=tmv}
C {lab_pin.sym} 460 880 0 0 {name=l100 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 500 850 0 0 {name=l101 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 880 0 0 {name=l102 sig_type=std_logic lab=VIN}
T {TM in the VIN domain} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 880 0 0 {name=Mtleg w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 0 {name=l103 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 940 880 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 980 910 0 0 {name=l105 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 980 880 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {1 uA into the test-mode line} 940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 880 0 0 {name=Mtsw w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l107 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1420 880 0 0 {name=l108 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1460 910 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 880 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {leg switched by TM} 1420 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 880 0 0 {name=Mtd w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 910 0 0 {name=l111 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 1900 880 0 0 {name=l112 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 1940 850 0 0 {name=l113 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1940 880 0 0 {name=l114 sig_type=std_logic lab=VIN}
T {test-mode line diode} 1900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 880 0 0 {name=Mtoff1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 910 0 0 {name=l115 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 2380 880 0 0 {name=l116 sig_type=std_logic lab=tmv}
C {lab_pin.sym} 2420 850 0 0 {name=l117 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 880 0 0 {name=l118 sig_type=std_logic lab=VIN}
T {TM low: outputs off} 2380 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mtoff2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l119 sig_type=std_logic lab=ptm}
C {lab_pin.sym} -20 1100 0 0 {name=l120 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1100 0 0 {name=l122 sig_type=std_logic lab=VIN}
T {EN low: outputs off} -20 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1100 0 0 {name=Miwc w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1130 0 0 {name=l123 sig_type=std_logic lab=IWC}
C {lab_pin.sym} 460 1100 0 0 {name=l124 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 500 1070 0 0 {name=l125 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 1100 0 0 {name=l126 sig_type=std_logic lab=VIN}
T {2 uA to the window comparator} 460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1100 0 0 {name=Misk w=20u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 0 {name=l127 sig_type=std_logic lab=ISK}
C {lab_pin.sym} 940 1100 0 0 {name=l128 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 980 1070 0 0 {name=l129 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 1100 0 0 {name=l130 sig_type=std_logic lab=VIN}
T {10 uA to the step sink} 940 1150 0 0 0.2 0.2 {}
