v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS LINES} -160 -1280 0 0 0.5 0.5 {}
T {CASCODE BIAS} 1080 -1280 0 0 0.5 0.5 {}
T {REFERENCE INPUT FILTER} 2300 -1280 0 0 0.5 0.5 {}
T {The tail node moves with the adaptive bias and reaches both gates
through the pair's gate-source capacitance. VREF is given the same
impedance as the divider tap, so that coupling stays common-mode.} 2300 -1220 0 0 0.2 0.2 {}
T {TAILS} 3160 -1280 0 0 0.5 0.5 {}
T {INPUT PAIR, WEAK INVERSION} 3160 -580 0 0 0.5 0.5 {}
T {GAIN-SETTING PAIR} 3780 -580 0 0 0.5 0.5 {}
T {The second pair compares VE with VRF, the gate of a replica of Mn
at the current of a 0.7 mA load (the log-centre of the load range).
Its transconductance sets A, and at DC it pulls VE to the level that
Mn needs there, whatever the threshold and temperature.} 3780 -520 0 0 0.2 0.2 {}
T {PMOS CASCODE MIRROR LOAD} 4420 -1280 0 0 0.5 0.5 {}
T {FOLDING SINKS AND CASCODES} 4180 -430 0 0 0.5 0.5 {}
T {OUTPUT NODE} 5240 -880 0 0 0.5 0.5 {}

N -160 -1100 780 -1100 {lab=VIN}
N 780 -1100 1140 -1100 {lab=VIN}
N 1140 -1100 1860 -1100 {lab=VIN}
N 1860 -1100 2220 -1100 {lab=VIN}
N 2220 -1100 3390 -1100 {lab=VIN}
N 3390 -1100 4070 -1100 {lab=VIN}
N 4070 -1100 4700 -1100 {lab=VIN}
N 4700 -1100 5100 -1100 {lab=VIN}
N -160 -140 20 -140 {lab=VSS}
N 20 -140 620 -140 {lab=VSS}
N 620 -140 780 -140 {lab=VSS}
N 780 -140 1140 -140 {lab=VSS}
N 1140 -140 1500 -140 {lab=VSS}
N 1500 -140 1860 -140 {lab=VSS}
N 1860 -140 3000 -140 {lab=VSS}
N 3000 -140 4700 -140 {lab=VSS}
N 4700 -140 5100 -140 {lab=VSS}
N 5100 -140 5300 -140 {lab=VSS}
C {iopin.sym} -160 -1100 2 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -140 2 0 {name=p2 lab=VSS}

N -160 -420 -20 -420 {lab=IAD}
N -20 -420 620 -420 {lab=IAD}
N -20 -420 -20 -340 {lab=IAD}
N 20 -370 20 -340 {lab=VSS}
N 20 -340 20 -310 {lab=VSS}
N 20 -310 20 -140 {lab=VSS}
C {iopin.sym} -160 -420 2 0 {name=p7 lab=IAD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=Mcl l=50u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {7.5 pF gate capacitance: the bias
follows the load within a few us
but not the loop's signals above
300 kHz at 5 mA} 40 -290 0 0 0.2 0.2 {}

N 620 -420 700 -420 {lab=IAD}
N 620 -420 620 -370 {lab=IAD}
N 700 -420 700 -340 {lab=IAD}
N 660 -340 700 -340 {lab=IAD}
N 700 -340 740 -340 {lab=IAD}
N 620 -340 620 -310 {lab=VSS}
N 620 -310 620 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -340 0 1 {name=Mnb l=3u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {line diode, one unit: 0.85 uA at
5 mA, its low gm sets the line's
pole with XMcl} 600 -290 0 1 0.2 0.2 {}
N 780 -340 780 -310 {lab=VSS}
N 780 -310 780 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -340 0 0 {name=Mnp l=3u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 units into the PMOS line} 800 -290 0 0 0.2 0.2 {}

N 780 -1100 780 -1050 {lab=VIN}
N 780 -1050 780 -1020 {lab=VIN}
N 780 -990 780 -970 {lab=pb}
N 780 -970 850 -970 {lab=pb}
N 850 -970 850 -1020 {lab=pb}
N 820 -1020 850 -1020 {lab=pb}
N 850 -1020 1100 -1020 {lab=pb}
N 780 -970 780 -700 {lab=pb}
N 780 -700 780 -370 {lab=pb}
C {lab_wire.sym} 780 -700 0 0 {name=l1 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1020 0 1 {name=Mpb l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS line diode, short for a fast line} 760 -960 0 1 0.2 0.2 {}

N 1140 -1100 1140 -1050 {lab=VIN}
N 1140 -1050 1140 -1020 {lab=VIN}
N 1140 -990 1140 -700 {lab=vcn}
N 1140 -700 1140 -420 {lab=vcn}
N 1140 -420 1140 -370 {lab=vcn}
N 1100 -420 1140 -420 {lab=vcn}
N 1100 -420 1100 -340 {lab=vcn}
N 1140 -420 1460 -420 {lab=vcn}
N 1460 -420 1460 -340 {lab=vcn}
N 1140 -340 1140 -310 {lab=VSS}
N 1140 -310 1140 -140 {lab=VSS}
N 1500 -370 1500 -340 {lab=VSS}
N 1500 -340 1500 -310 {lab=VSS}
N 1500 -310 1500 -140 {lab=VSS}
C {lab_wire.sym} 1140 -700 0 0 {name=l2 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -1020 0 0 {name=Mcnbp l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1/16 of a PMOS unit: 50 nA at
5 mA keeps the diode's gm low} 1160 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -340 0 0 {name=Mcnd l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dense diode: fold nodes above
the sinks' saturation at every
load} 1160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -340 0 0 {name=Mccn l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.2 pF: keeps the loop's signals
off the cascode gates, still
charged within microseconds by
the start-up kick} 1520 -290 0 0 0.2 0.2 {}

N 1860 -340 1860 -310 {lab=VSS}
N 1860 -310 1860 -140 {lab=VSS}
N 1860 -1100 1860 -1050 {lab=VIN}
N 1860 -1050 1860 -1020 {lab=VIN}
N 1820 -1020 1820 -970 {lab=vcp}
N 1820 -970 1860 -970 {lab=vcp}
N 1860 -990 1860 -970 {lab=vcp}
N 1860 -970 1860 -880 {lab=vcp}
N 1860 -880 1860 -700 {lab=vcp}
N 1860 -700 1860 -370 {lab=vcp}
N 1860 -880 2180 -880 {lab=vcp}
N 2180 -880 2180 -1020 {lab=vcp}
N 2220 -1100 2220 -1050 {lab=VIN}
N 2220 -1050 2220 -1020 {lab=VIN}
N 2220 -1020 2220 -990 {lab=VIN}
C {lab_wire.sym} 1860 -700 0 0 {name=l3 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -340 0 0 {name=Mcpbn l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -340 0 0 {name=l4 sig_type=std_logic lab=IAD}
T {1/16 of an NMOS unit into the
PMOS cascode diode} 1880 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -1020 0 0 {name=Mcpd l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {dense diode so the mirror keeps
its drain headroom} 1880 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1020 0 0 {name=Mccp l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.2 pF to VIN, as XMccn} 2240 -960 0 0 0.2 0.2 {}

N 2300 -860 2400 -860 {lab=VREF}
N 2400 -860 2400 -830 {lab=VREF}
N 2400 -770 2400 -740 {lab=rf1}
N 2400 -740 2480 -740 {lab=rf1}
N 2480 -740 2550 -740 {lab=rf1}
N 2550 -740 2550 -770 {lab=rf1}
N 2550 -830 2550 -860 {lab=rf2}
N 2550 -860 2620 -860 {lab=rf2}
N 2620 -860 2700 -860 {lab=rf2}
N 2700 -860 2700 -830 {lab=rf2}
N 2700 -770 2700 -740 {lab=rf3}
N 2700 -740 2780 -740 {lab=rf3}
N 2780 -740 2850 -740 {lab=rf3}
N 2850 -740 2850 -770 {lab=rf3}
N 2850 -830 2850 -860 {lab=vrefi}
N 2850 -860 3000 -860 {lab=vrefi}
N 3000 -860 3160 -860 {lab=vrefi}
N 3160 -860 3160 -800 {lab=vrefi}
N 3000 -860 3000 -670 {lab=vrefi}
N 3000 -610 3000 -140 {lab=VSS}
C {iopin.sym} 2300 -860 2 0 {name=p3 lab=VREF}
C {lab_wire.sym} 2480 -740 0 0 {name=l5 sig_type=std_logic lab=rf1}
C {lab_wire.sym} 2620 -860 0 0 {name=l6 sig_type=std_logic lab=rf2}
C {lab_wire.sym} 2780 -740 0 0 {name=l7 sig_type=std_logic lab=rf3}
C {lab_wire.sym} 3080 -860 0 0 {name=l8 sig_type=std_logic lab=vrefi}
C {sg13g2_pr/rppd.sym} 2400 -800 0 0 {name=Rf1 w=2u l=115u b=0 m=1 model=rppd body=VSS value=14.9k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2550 -800 2 1 {name=Rf2 w=2u l=115u b=0 m=1 model=rppd body=VSS value=14.9k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 -800 0 0 {name=Rf3 w=2u l=115u b=0 m=1 model=rppd body=VSS value=14.9k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2850 -800 2 1 {name=Rf4 w=2u l=115u b=0 m=1 model=rppd body=VSS value=14.9k spiceprefix=X}
T {15 kohm,
the divider's
unit} 2410 -720 0 0 0.2 0.2 {}
T {unit} 2560 -720 0 0 0.2 0.2 {}
T {unit} 2710 -720 0 0 0.2 0.2 {}
T {four units:
60 kohm, as
R1 || R2 of
the divider} 2860 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -640 0 0 {name=Crf model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
T {0.86 pF, as the
divider's CBYP} 3020 -590 0 0 0.2 0.2 {}

N 3390 -1100 3390 -1050 {lab=VIN}
N 3390 -1050 3390 -1020 {lab=VIN}
N 3390 -990 3390 -930 {lab=t1}
N 3390 -930 3390 -880 {lab=t1}
N 3200 -880 3390 -880 {lab=t1}
N 3390 -880 3580 -880 {lab=t1}
N 3200 -880 3200 -830 {lab=t1}
N 3580 -880 3580 -830 {lab=t1}
C {lab_wire.sym} 3390 -930 0 0 {name=l9 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3370 -1020 0 0 {name=Mt1 l=1u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3350 -1020 0 0 {name=l10 sig_type=std_logic lab=pb}
T {16 units: 14 uA at 5 mA,
0.2 uA/sq for headroom
at VIN 1.49 V} 3410 -960 0 0 0.2 0.2 {}

N 3200 -800 3300 -800 {lab=VIN}
N 3480 -800 3580 -800 {lab=VIN}
N 3200 -770 3200 -640 {lab=f1}
N 3580 -770 3580 -640 {lab=f2}
C {lab_pin.sym} 3300 -800 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3480 -800 0 0 {name=l12 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3200 -640 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3580 -640 2 0 {name=l14 sig_type=std_logic lab=f2}
C {iopin.sym} 3620 -800 0 0 {name=p4 lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -800 0 0 {name=Mi1 l=1.5u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
T {900 um2 for 0.21 mV pair mismatch;
17 nA/sq at 5 mA keeps gm/Id flat.
Well at VIN: the tail node must not
drag the gates} 3220 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -800 0 1 {name=Mi2 l=1.5u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to XMi1} 3560 -690 0 1 0.2 0.2 {}

N 4070 -1100 4070 -1050 {lab=VIN}
N 4070 -1050 4070 -1020 {lab=VIN}
N 4070 -990 4070 -930 {lab=t2}
N 4070 -930 4070 -880 {lab=t2}
N 3880 -880 4070 -880 {lab=t2}
N 4070 -880 4260 -880 {lab=t2}
N 3880 -880 3880 -830 {lab=t2}
N 4260 -880 4260 -830 {lab=t2}
N 3880 -830 3880 -800 {lab=t2}
N 4260 -830 4260 -800 {lab=t2}
C {lab_wire.sym} 4070 -930 0 0 {name=l15 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -1020 0 0 {name=Mt2 l=2.4u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -1020 0 0 {name=l16 sig_type=std_logic lab=pb}
T {1/17 of the input tail: A = 17
at balance, near 40 at the ends of
the load range, where VE sits
66 mV from VRF} 4090 -960 0 0 0.2 0.2 {}

N 3880 -770 3880 -640 {lab=f1}
N 4260 -770 4260 -640 {lab=f2}
C {lab_pin.sym} 3880 -640 0 0 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} 4260 -640 2 0 {name=l18 sig_type=std_logic lab=f2}
C {iopin.sym} 3840 -800 2 0 {name=p6 lab=VRF}
C {lab_pin.sym} 4300 -800 2 0 {name=l19 sig_type=std_logic lab=VE}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -800 0 0 {name=Mj1 l=1.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {at the input pair's
current density} 3900 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -800 0 1 {name=Mj2 l=1.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {its offset is divided
by A at the input} 4240 -700 0 1 0.2 0.2 {}

N 4700 -1100 4700 -1050 {lab=VIN}
N 4700 -1050 4700 -1020 {lab=VIN}
N 5100 -1100 5100 -1050 {lab=VIN}
N 5100 -1050 5100 -1020 {lab=VIN}
N 4740 -1020 4900 -1020 {lab=d}
N 4900 -1020 5060 -1020 {lab=d}
N 4900 -1020 4900 -700 {lab=d}
N 4700 -700 4900 -700 {lab=d}
N 4700 -990 4700 -900 {lab=p1}
N 4700 -900 4700 -830 {lab=p1}
N 5100 -990 5100 -900 {lab=p2}
N 5100 -900 5100 -830 {lab=p2}
N 4700 -800 4600 -800 {lab=VIN}
N 5100 -800 5200 -800 {lab=VIN}
N 4700 -770 4700 -700 {lab=d}
N 4700 -700 4700 -590 {lab=d}
C {lab_wire.sym} 4700 -900 0 0 {name=l20 sig_type=std_logic lab=p1}
C {lab_wire.sym} 5100 -900 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_wire.sym} 4800 -700 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 4600 -800 0 0 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 5200 -800 2 0 {name=l24 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 4740 -800 2 0 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 5060 -800 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1020 0 1 {name=Mpm1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small gate area: its pole turns
the cascodes' common-mode into
output current} 4680 -960 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 -1020 0 0 {name=Mpm2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to XMpm1} 5120 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -800 0 1 {name=Mpc1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 4680 -740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 -800 0 0 {name=Mpc2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 5120 -740 0 0 0.2 0.2 {}

N 5100 -770 5100 -700 {lab=VE}
N 5100 -700 5100 -590 {lab=VE}
N 5100 -700 5300 -700 {lab=VE}
N 5300 -700 5500 -700 {lab=VE}
N 5300 -700 5300 -670 {lab=VE}
N 5300 -610 5300 -140 {lab=VSS}
C {iopin.sym} 5500 -700 0 0 {name=p5 lab=VE}
C {sg13g2_pr/cap_cmim.sym} 5300 -640 0 0 {name=Cve model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {0.22 pF: the amplifier pole below
the gate pole, near the loop budget's
4 x UGF; the loopgain runs give PM
65 to 109 degrees over the window,
6 to 12 with the 40 nF part} 5320 -590 0 0 0.2 0.2 {}

N 4700 -560 4600 -560 {lab=VSS}
N 5100 -560 5200 -560 {lab=VSS}
N 4700 -530 4700 -450 {lab=f1}
N 4700 -450 4700 -370 {lab=f1}
N 4620 -450 4700 -450 {lab=f1}
N 5100 -530 5100 -450 {lab=f2}
N 5100 -450 5100 -370 {lab=f2}
N 5100 -450 5180 -450 {lab=f2}
N 4740 -340 4900 -340 {lab=IAD}
N 4900 -340 5060 -340 {lab=IAD}
N 4700 -340 4700 -310 {lab=VSS}
N 4700 -310 4700 -140 {lab=VSS}
N 5100 -340 5100 -310 {lab=VSS}
N 5100 -310 5100 -140 {lab=VSS}
C {lab_pin.sym} 4600 -560 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 -560 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4740 -560 2 0 {name=l29 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 5060 -560 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4620 -450 0 0 {name=l31 sig_type=std_logic lab=f1}
C {lab_pin.sym} 5180 -450 2 0 {name=l32 sig_type=std_logic lab=f2}
C {lab_pin.sym} 4900 -340 0 0 {name=l33 sig_type=std_logic lab=IAD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 -560 0 1 {name=Mc1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide so its gate-source
drop stays small} 4680 -500 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5080 -560 0 0 {name=Mc2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to XMc1} 5120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 -340 0 1 {name=Ms1 l=3u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 units: 16 uA at 5 mA, the tails'
half plus 20 % for the cascodes;
144 um2 for matching} 4680 -290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5080 -340 0 0 {name=Ms2 l=3u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to XMs1} 5120 -290 0 0 0.2 0.2 {}
