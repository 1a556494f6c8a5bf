v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} -50 -80 0 0 0.3 0.3 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=inout}
L 4 0 -60 0 -40 {}
T {VIN} -10 -35 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} -10 23 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
L 4 -80 0 -60 0 {}
T {G} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=GF dir=inout}
L 4 60 0 80 0 {}
T {GF} 55 -6 0 1 0.15 0.15 {}
