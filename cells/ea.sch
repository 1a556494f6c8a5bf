v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/schgen.py from cells/ea.cir; edit that file, not this one.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=VREF}
C {iopin.sym} 480 -160 0 0 {name=p4 lab=FB}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=VE}
C {iopin.sym} 800 -160 0 0 {name=p6 lab=VRF}
C {iopin.sym} 960 -160 0 0 {name=p7 lab=IAD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rf1 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rf1}
T {15 kohm, the divider's unit} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=Rf2 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l3 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 480 30 0 0 {name=l4 sig_type=std_logic lab=rf2}
T {unit} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rf3 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l5 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 960 30 0 0 {name=l6 sig_type=std_logic lab=rf3}
T {unit} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=Rf4 w=2u l=115u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l7 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 1440 30 0 0 {name=l8 sig_type=std_logic lab=vrefi}
T {four units: 60 kohm, as R1 || R2 of the divider} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=Crf w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l9 sig_type=std_logic lab=vrefi}
C {lab_pin.sym} 1920 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {0.86 pF, as the divider's CBYP} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mnb w=4u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l11 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 2380 0 0 0 {name=l12 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 2420 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {line diode, one unit: 0.85 uA at 5 mA, its low gm sets the line's pole with XMcl} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Mcl w=50u l=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l16 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {7.5 pF gate capacitance: the bias follows the load within a few us but not the loop's signals above 300 kHz at 5 mA} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 220 0 0 {name=Mnp w=40u l=3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 220 0 0 {name=l20 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 500 250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {10 units into the PMOS line} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=Mpb w=32u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 220 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 190 0 0 {name=l25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 220 0 0 {name=l26 sig_type=std_logic lab=VIN}
T {PMOS line diode, short for a fast line} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=Mcnbp w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 220 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 190 0 0 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 220 0 0 {name=l30 sig_type=std_logic lab=VIN}
T {1/16 of a PMOS unit: 50 nA at 5 mA keeps the diode's gm low} 1420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 220 0 0 {name=Mcnd w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1900 220 0 0 {name=l32 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 250 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {dense diode: fold nodes above the sinks' saturation at every load} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 220 0 0 {name=Mccn w=20u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 220 0 0 {name=l36 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 250 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 220 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {1.2 pF: keeps the loop's signals off the cascode gates, still charged within microseconds by the start-up kick} 2380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=Mcpbn w=1u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 20 470 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1/16 of an NMOS unit into the PMOS cascode diode} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 440 0 0 {name=Mcpd w=1u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 440 0 0 {name=l44 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 500 410 0 0 {name=l45 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 440 0 0 {name=l46 sig_type=std_logic lab=VIN}
T {dense diode so the mirror keeps its drain headroom} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 440 0 0 {name=Mccp w=20u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 940 440 0 0 {name=l48 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 980 410 0 0 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 440 0 0 {name=l50 sig_type=std_logic lab=VIN}
T {1.2 pF to VIN, as XMccn} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=Mt1 w=64u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l51 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1420 440 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 410 0 0 {name=l53 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 440 0 0 {name=l54 sig_type=std_logic lab=VIN}
T {16 units: 14 uA at 5 mA, 0.2 uA/sq for headroom at VIN 1.49 V} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 440 0 0 {name=Mt2 w=9u l=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l55 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1900 440 0 0 {name=l56 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1940 410 0 0 {name=l57 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1940 440 0 0 {name=l58 sig_type=std_logic lab=VIN}
T {1/17 of the input tail: A = 17 at balance, near 40 at the ends of the load range, where VE sits 66 mV from VRF} 1900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 440 0 0 {name=Mi1 w=600u l=1.5u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l59 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2380 440 0 0 {name=l60 sig_type=std_logic lab=vrefi}
C {lab_pin.sym} 2420 410 0 0 {name=l61 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2420 440 0 0 {name=l62 sig_type=std_logic lab=VIN}
T {900 um2 for 0.21 mV pair mismatch; 17 nA/sq at 5 mA keeps gm/Id flat. Well at VIN: the tail node must not drag the gates} 2380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=Mi2 w=600u l=1.5u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l63 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 660 0 0 {name=l64 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 660 0 0 {name=l66 sig_type=std_logic lab=VIN}
T {matched to XMi1} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 660 0 0 {name=Mj1 w=15u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=l67 sig_type=std_logic lab=f1}
C {lab_pin.sym} 460 660 0 0 {name=l68 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 500 630 0 0 {name=l69 sig_type=std_logic lab=t2}
C {lab_pin.sym} 500 660 0 0 {name=l70 sig_type=std_logic lab=t2}
T {at the input pair's current density} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=Mj2 w=15u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l71 sig_type=std_logic lab=f2}
C {lab_pin.sym} 940 660 0 0 {name=l72 sig_type=std_logic lab=VE}
C {lab_pin.sym} 980 630 0 0 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 660 0 0 {name=l74 sig_type=std_logic lab=t2}
T {its offset is divided by A at the input} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=Ms1 w=48u l=3u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l75 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1420 660 0 0 {name=l76 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 1460 690 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 660 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {12 units: 16 uA at 5 mA, the tails' half plus 20 % for the cascodes; 144 um2 for matching} 1420 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 660 0 0 {name=Ms2 w=48u l=3u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 0 {name=l79 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1900 660 0 0 {name=l80 sig_type=std_logic lab=IAD}
C {lab_pin.sym} 1940 690 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 660 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {matched to XMs1} 1900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 660 0 0 {name=Mc1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l83 sig_type=std_logic lab=d}
C {lab_pin.sym} 2380 660 0 0 {name=l84 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 690 0 0 {name=l85 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2420 660 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {wide so its gate-source drop stays small} 2380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=Mc2 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l87 sig_type=std_logic lab=VE}
C {lab_pin.sym} -20 880 0 0 {name=l88 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 910 0 0 {name=l89 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 880 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {matched to XMc1} -20 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 880 0 0 {name=Mpm1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 910 0 0 {name=l91 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 880 0 0 {name=l92 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 850 0 0 {name=l93 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 880 0 0 {name=l94 sig_type=std_logic lab=VIN}
T {small gate area: its pole turns the cascodes' common-mode into output current} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 880 0 0 {name=Mpm2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 910 0 0 {name=l95 sig_type=std_logic lab=p2}
C {lab_pin.sym} 940 880 0 0 {name=l96 sig_type=std_logic lab=d}
C {lab_pin.sym} 980 850 0 0 {name=l97 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 880 0 0 {name=l98 sig_type=std_logic lab=VIN}
T {matched to XMpm1} 940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 880 0 0 {name=Mpc1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l99 sig_type=std_logic lab=d}
C {lab_pin.sym} 1420 880 0 0 {name=l100 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1460 850 0 0 {name=l101 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 880 0 0 {name=l102 sig_type=std_logic lab=VIN}
T {cascode} 1420 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 880 0 0 {name=Mpc2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 910 0 0 {name=l103 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1900 880 0 0 {name=l104 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1940 850 0 0 {name=l105 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1940 880 0 0 {name=l106 sig_type=std_logic lab=VIN}
T {cascode} 1900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 880 0 0 {name=Cve w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l107 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2400 910 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.22 pF: the amplifier pole below the gate pole, near the loop budget's 4 x UGF; the loopgain runs give PM 65 to 109 degrees over the window, 6 to 12 with the 40 nF part} 2380 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l109 sig_type=std_logic lab=VE}
C {lab_pin.sym} 0 1130 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire to Mn in the pass stage} -20 1150 0 0 0.2 0.2 {}
