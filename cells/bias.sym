v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
L 4 -100 0 -80 0 {}
T {VIN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
L 4 -100 40 -80 40 {}
T {IBIAS} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=inout}
L 4 -100 60 -80 60 {}
T {EN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TM dir=inout}
L 4 -100 80 -80 80 {}
T {TM} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ENV dir=inout}
L 4 -100 100 -80 100 {}
T {ENV} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ENB dir=inout}
L 4 -100 120 -80 120 {}
T {ENB} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IFL dir=inout}
L 4 -100 140 -80 140 {}
T {IFL} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ICL dir=inout}
L 4 -100 160 -80 160 {}
T {ICL} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=IRF dir=inout}
L 4 -100 180 -80 180 {}
T {IRF} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=IWC dir=inout}
L 4 -100 200 -80 200 {}
T {IWC} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ISK dir=inout}
L 4 -100 220 -80 220 {}
T {ISK} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=IMT dir=inout}
L 4 -100 240 -80 240 {}
T {IMT} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=IML dir=inout}
L 4 -100 260 -80 260 {}
T {IML} -75 254 0 0 0.15 0.15 {}
