v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IBIAS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=TM dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=ENV dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=ENB dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=IFL dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=ICL dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=IRF dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=IWC dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=ISK dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=IMT dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=IML dir=inout}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
T {VIN} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {IBIAS} -95 -47 0 0 0.2 0.2 {}
T {EN} -95 -7 0 0 0.2 0.2 {}
T {TM} -95 33 0 0 0.2 0.2 {}
T {ENV} 95 -87 0 1 0.2 0.2 {}
T {ENB} 95 -67 0 1 0.2 0.2 {}
T {IFL} 95 -47 0 1 0.2 0.2 {}
T {ICL} 95 -27 0 1 0.2 0.2 {}
T {IRF} 95 -7 0 1 0.2 0.2 {}
T {IWC} 95 13 0 1 0.2 0.2 {}
T {ISK} 95 33 0 1 0.2 0.2 {}
T {IMT} 95 53 0 1 0.2 0.2 {}
T {IML} 95 73 0 1 0.2 0.2 {}
T {@symname} -25 -25 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
