v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout}
L 4 0 -120 0 -100 {}
T {VIN} 5 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 80 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VE dir=inout}
L 4 -120 -60 -100 -60 {}
T {VE} -95 -66 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=G dir=inout}
L 4 100 -60 120 -60 {}
T {G} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VOUT dir=inout}
L 4 100 -20 120 -20 {}
T {VOUT} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=IAD dir=inout}
L 4 100 20 120 20 {}
T {IAD} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ICL dir=inout}
L 4 -120 -20 -100 -20 {}
T {ICL} -95 -26 0 0 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VRF dir=inout}
L 4 100 60 120 60 {}
T {VRF} 95 54 0 1 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ENV dir=inout}
L 4 -120 20 -100 20 {}
T {ENV} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ENB dir=inout}
L 4 -120 60 -100 60 {}
T {ENB} -95 54 0 0 0.15 0.15 {}
