v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=VIN dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 37.5 -92.5 42.5 -87.5 {name=VOUT dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VREF dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=TAP dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ENV dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=ENB dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=IMT dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=IML dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=RSTN dir=inout}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
L 4 -40 -90 -40 -70 {}
L 4 40 -90 40 -70 {}
L 4 0 70 0 90 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 0 120 0 {}
T {VIN} -50 -65 0 0 0.2 0.2 {}
T {VOUT} 25 -65 0 0 0.2 0.2 {}
T {VSS} -10 50 0 0 0.2 0.2 {}
T {VREF} -95 -57 0 0 0.2 0.2 {}
T {TAP} -95 -37 0 0 0.2 0.2 {}
T {ENV} -95 -17 0 0 0.2 0.2 {}
T {ENB} -95 3 0 0 0.2 0.2 {}
T {IMT} -95 23 0 0 0.2 0.2 {}
T {IML} -95 43 0 0 0.2 0.2 {}
T {RSTN} 55 -7 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 105 -90 0 0 0.2 0.2 {}
