.subckt gate_filter VIN VSS G GF

* RC COPY OF THE PASS GATE
XR1  G   GF   VSS  rppd w=1u l=384u b=0      ; 100 kohm, high against the gate's 5 to 50 kohm so G is barely loaded
XC1  GF  VIN  cap_cmim w=28u l=28u           ; 1.2 pF to VIN, which G follows, plus about 0.8 pF of comparator input, tau 0.2 us
XCW1 GF  VSS  cparasitic C=20f               ; GF route to the comparator
.ends gate_filter
