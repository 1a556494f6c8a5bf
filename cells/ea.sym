v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
T {@symname} -30 -110 0 1 0.3 0.3 {}
T {@name} 30 -110 0 0 0.3 0.3 {}
T {folded cascode} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {adaptive bias} 0 4 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
L 4 0 -100 0 -80 {}
T {VIN} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VREF dir=inout}
L 4 -120 -50 -100 -50 {}
T {+ VREF} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=FB dir=inout}
L 4 -120 -30 -100 -30 {}
T {- FB} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VE dir=inout}
L 4 100 0 120 0 {}
T {VE} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VRF dir=inout}
L 4 -120 30 -100 30 {}
T {VRF} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IAD dir=inout}
L 4 -120 50 -100 50 {}
T {IAD} -95 44 0 0 0.2 0.2 {}
