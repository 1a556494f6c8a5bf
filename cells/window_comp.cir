.subckt window_comp VIN VOUT VSS G GF IWC TM HI LO

* BIAS
XMB0  IWC  IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; IWC 2 uA diode, 4 units of 0.5 uA, long for ratio matching
XMB1  IWC  TMB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1    ; holds every sink off with TM low
XMB2  PB   IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; 2 uA into the VIN tail diode
XMB3  PB   PB   VIN  VIN  sg13_hv_pmos w=40u l=1u ng=2     ; tail diode, density of the tails
XMB4  PV   IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; 2 uA into the VOUT bias diode
XMB5  PV   PV   VOUT VOUT sg13_lv_pmos w=2u l=2u ng=1      ; VOUT bias diode
XMB6  PV   TM   VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pulls the VOUT bias off with TM low
XMB7  TMB  TM   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; TM inverter
XMB8  TMB  TM   VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1   ; TM inverter

* HI: TRIPS WHEN G - GF > R * (IOFF + IH) = 10 MV
XMTH  TH   PB   VIN  VIN  sg13_hv_pmos w=320u l=1u ng=16   ; 16 uA tail, weak inversion so it saturates at about 0.1 V
XRAH  TH   SAH  VSS  rppd w=4u l=44u b=0                   ; 2.86 kohm offset resistor, G side
XRBH  TH   SBH  VSS  rppd w=4u l=44u b=0                   ; 2.86 kohm offset resistor, GF side
XMAH  DAH  G    SAH  SAH  sg13_hv_pmos w=480u l=1u ng=24   ; input on G, 480 um2 for 0.3 mV sigma, 50x below the pass density
XMBH  DBH  GF   SBH  SBH  sg13_hv_pmos w=480u l=1u ng=24   ; input on GF, matched to XMAH
XLAH  DAH  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load, 0.45 V at 6 uA
XLBH  DBH  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load, matched to XLAH
XMOH  SBH  IWC  VSS  VSS  sg13_hv_nmos w=6u l=16u ng=6     ; IOFF 3 uA, six units
XMHH  NHH  IWC  VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; IH 0.5 uA, one unit, steered for hysteresis
XSBH  SBH  HIB  NHH  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the GF side while HI is low
XSAH  SAH  HI   NHH  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the G side while HI is high, edge falls to 7 mV
XT2H  T2H  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; second stage tail, 6 uA
XPAH  XAH  DAH  T2H  T2H  sg13_lv_pmos w=16u l=1u ng=2     ; second stage pair, 1 mV sigma over a first-stage gain of 8
XPBH  Y2H  DBH  T2H  T2H  sg13_lv_pmos w=16u l=1u ng=2     ; second stage pair
XNAH  XAH  XAH  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1      ; mirror load diode
XNBH  Y2H  XAH  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1      ; mirror load
XN3H  Y3H  Y2H  VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2      ; third stage, twice the load diode for 6 uA
XP3H  Y3H  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; third stage load, 6 uA
XK3H  Y3H  TMB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds HI low with TM low
XI1NH HIB  Y3H  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter
XI1PH HIB  Y3H  VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1   ; inverter
XI2NH HI   HIB  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1   ; output driver, flop and wire load
XI2PH HI   HIB  VOUT VOUT sg13_lv_pmos w=2u l=0.13u ng=1   ; output driver

* LO: TRIPS WHEN GF - G > R * (IOFF + IH) = 10 MV
XMTL  TL   PB   VIN  VIN  sg13_hv_pmos w=320u l=1u ng=16   ; 16 uA tail
XRAL  TL   SAL  VSS  rppd w=4u l=44u b=0                   ; offset resistor, GF side
XRBL  TL   SBL  VSS  rppd w=4u l=44u b=0                   ; offset resistor, G side
XMAL  DAL  GF   SAL  SAL  sg13_hv_pmos w=480u l=1u ng=24   ; input on GF
XMBL  DBL  G    SBL  SBL  sg13_hv_pmos w=480u l=1u ng=24   ; input on G, matched to XMAL
XLAL  DAL  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load
XLBL  DBL  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load
XMOL  SBL  IWC  VSS  VSS  sg13_hv_nmos w=6u l=16u ng=6     ; IOFF 3 uA
XMHL  NHL  IWC  VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; IH 0.5 uA
XSBL  SBL  LOB  NHL  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the G side while LO is low
XSAL  SAL  LO   NHL  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the GF side while LO is high
XT2L  T2L  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; second stage tail
XPAL  XAL  DAL  T2L  T2L  sg13_lv_pmos w=16u l=1u ng=2     ; second stage pair
XPBL  Y2L  DBL  T2L  T2L  sg13_lv_pmos w=16u l=1u ng=2     ; second stage pair
XNAL  XAL  XAL  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1      ; mirror load diode
XNBL  Y2L  XAL  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1      ; mirror load
XN3L  Y3L  Y2L  VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2      ; third stage
XP3L  Y3L  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; third stage load
XK3L  Y3L  TMB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds LO low with TM low
XI1NL LOB  Y3L  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter
XI1PL LOB  Y3L  VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1   ; inverter
XI2NL LO   LOB  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1   ; output driver
XI2PL LO   LOB  VOUT VOUT sg13_lv_pmos w=2u l=0.13u ng=1   ; output driver

* WIRE LOADS
XCW1  G    VSS  cparasitic C=30f                           ; G route from the pass gate
XCW2  GF   VSS  cparasitic C=20f                           ; GF route from the filter
XCW3  HI   VSS  cparasitic C=10f                           ; HI route to the sequencer
XCW4  LO   VSS  cparasitic C=10f                           ; LO route to the sequencer
XCW5  Y2H  VSS  cparasitic C=5f                            ; second stage output route
XCW6  Y3H  VSS  cparasitic C=5f                            ; third stage output route
XCW7  HIB  VSS  cparasitic C=5f                            ; route to the steering switch
XCW8  NHH  VSS  cparasitic C=5f                            ; steering common node
XCW9  Y2L  VSS  cparasitic C=5f                            ; second stage output route
XCW10 Y3L  VSS  cparasitic C=5f                            ; third stage output route
XCW11 LOB  VSS  cparasitic C=5f                            ; route to the steering switch
XCW12 NHL  VSS  cparasitic C=5f                            ; steering common node
XCW13 XAH  VSS  cparasitic C=5f                            ; mirror gate route
XCW14 XAL  VSS  cparasitic C=5f                            ; mirror gate route
XCW15 TMB  VSS  cparasitic C=5f                            ; TM complement route
XCW16 PV   VSS  cparasitic C=5f                            ; VOUT bias route
.ends window_comp
