v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VOUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ISK dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=FIRE dir=inout}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
T {VOUT} -12.5 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {ISK} -75 -27 0 0 0.2 0.2 {}
T {FIRE} -75 13 0 0 0.2 0.2 {}
T {@symname} -20 -12 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
