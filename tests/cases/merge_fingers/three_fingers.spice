* three fingers of one device, one finger the other way round, a longer device and a resistor
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u
+ l=0.5u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 A B VSS rppd l=44u w=4u b=0
Cw0 A B 1.5e-15
.ends cell
