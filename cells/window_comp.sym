v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {|G - GF| > 10 mV} -55 30 0 0 0.15 0.15 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VIN dir=inout}
L 4 -40 -120 -40 -100 {}
T {VIN} -50 -95 0 0 0.15 0.15 {}
B 5 37.5 -122.5 42.5 -117.5 {name=VOUT dir=inout}
L 4 40 -120 40 -100 {}
T {VOUT} 25 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} -10 65 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=G dir=inout}
L 4 -140 -60 -120 -60 {}
T {G} -115 -66 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=GF dir=inout}
L 4 -140 -40 -120 -40 {}
T {GF} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VREF dir=inout}
L 4 -140 0 -120 0 {}
T {VREF} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=IWC dir=inout}
L 4 -140 20 -120 20 {}
T {IWC} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=TM dir=inout}
L 4 -140 60 -120 60 {}
T {TM} -115 54 0 0 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=HI dir=inout}
L 4 120 -20 140 -20 {}
T {HI} 115 -26 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=LO dir=inout}
L 4 120 20 140 20 {}
T {LO} 115 14 0 1 0.15 0.15 {}
