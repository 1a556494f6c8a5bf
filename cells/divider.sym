v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VOUT dir=inout}
L 4 0 -100 0 -80 {}
T {VOUT} 5 -75 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=FB dir=inout}
L 4 60 20 80 20 {}
T {FB} 55 14 0 1 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=TAP dir=inout}
L 4 60 -20 80 -20 {}
T {TAP} 55 -26 0 1 0.15 0.15 {}
