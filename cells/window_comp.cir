.subckt window_comp VIN VOUT VSS G GF VREF IWC TM HI LO

* BIAS
XMB0  IWC  IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; IWC 2 uA diode for the tails, 4 units of 0.5 uA
XMB1  IWC  TMB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1    ; holds every tail off with TM low
XMB2  PB   IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; 2 uA into the VIN tail diode
XMB3  PB   PB   VIN  VIN  sg13_hv_pmos w=40u l=1u ng=2     ; tail diode, density of the tails
XMB4  PV   IWC  VSS  VSS  sg13_hv_nmos w=4u l=16u ng=4     ; 2 uA into the VOUT bias diode
XMB5  PV   PV   VOUT VOUT sg13_lv_pmos w=2u l=2u ng=1      ; VOUT bias diode
XMB6  PV   TM   VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pulls the VOUT bias off with TM low
XMB7  TMB  TM   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; TM inverter
XMB8  TMB  TM   VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1   ; TM inverter

* EDGE CURRENT: VREF OVER 23 OFFSET RESISTOR UNITS
* The amplifier holds SET at VREF, so XMRM carries VREF / 23 R and each sink unit 2/36 of that.
* An edge is 7 sink units in one resistor unit, VREF * 7 * 2 / (23 * 9 * 4) = 10.1 mV, and the
* sheet resistance cancels. It is set a little above 10 mV because each comparator trips about
* 0.2 mV early (window bench, tt, schematic, with 21 units).
* IDLE is high, and holds the sink line at VSS, whenever IWC is off (TM or EN low).
XMRT  TAIL PB   VIN  VIN  sg13_hv_pmos w=10u l=1u ng=1     ; 0.5 uA tail, density of the comparator tails
XMRA  LOAD VREF TAIL TAIL sg13_hv_pmos w=10u l=4u ng=2     ; VREF input, weak inversion for headroom at 0.6 V
XMRB  SINK SET  TAIL TAIL sg13_hv_pmos w=10u l=4u ng=2     ; SET input, matched to XMRA
XMRC  LOAD LOAD VSS  VSS  sg13_hv_nmos w=2u l=4u ng=1      ; mirror load diode
XMRD  SINK LOAD VSS  VSS  sg13_hv_nmos w=2u l=4u ng=1      ; mirror load, drives the sink line
XMRN  MIRROR SINK VSS VSS sg13_hv_nmos w=4u l=16u ng=4     ; 2 uA, four sink units: the sinks copy it
XMRP  MIRROR MIRROR VIN VIN sg13_hv_pmos w=8u l=4u ng=2    ; 2 uA diode, two units, wide so XMRN stays saturated
XMRM  SET  MIRROR VIN VIN sg13_hv_pmos w=36u l=4u ng=9     ; 9 uA into the 23 units, nine units
XRR1  SET  R1   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR2  R1   R2   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR3  R2   R3   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR4  R3   R4   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR5  R4   R5   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR6  R5   R6   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR7  R6   R7   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR8  R7   R8   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR9  R8   R9   VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR10 R9   R10  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR11 R10  R11  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR12 R11  R12  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR13 R12  R13  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR14 R13  R14  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR15 R14  R15  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR16 R15  R16  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR17 R16  R17  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR18 R17  R18  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR19 R18  R19  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR20 R19  R20  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR21 R20  R21  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR22 R21  R22  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XRR23 R22  VSS  VSS  rppd w=4u l=44u b=0                   ; offset resistor unit
XCR   SINK VSS  cap_cmim w=40u l=40u                       ; 2.4 pF, the loop's dominant pole
XMIU  IDLE VSS  VIN  VIN  sg13_hv_pmos w=0.5u l=40u ng=1   ; weak pull-up, draws only while IWC flows
XMID  IDLE IWC  VSS  VSS  sg13_hv_nmos w=2u l=16u ng=2     ; 1 uA, two units, over three times the pull-up
XMIC  SINK IDLE VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1    ; holds the sinks off while IWC is off

* HI: TRIPS WHEN G - GF > R * (IOFF + IH) = VREF / 60 = 10 MV
XMTH  TH   PB   VIN  VIN  sg13_hv_pmos w=320u l=1u ng=16   ; 16 uA tail, weak inversion so it saturates at about 0.1 V
XRAH  TH   SAH  VSS  rppd w=4u l=44u b=0                   ; 2.87 kohm offset resistor, G side
XRBH  TH   SBH  VSS  rppd w=4u l=44u b=0                   ; 2.87 kohm offset resistor, GF side
XMAH  DAH  G    SAH  SAH  sg13_hv_pmos w=480u l=1u ng=24   ; input on G, 480 um2 for 0.3 mV sigma, 50x below the pass density
XMBH  DBH  GF   SBH  SBH  sg13_hv_pmos w=480u l=1u ng=24   ; input on GF, matched to XMAH
XLAH  DAH  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load, 0.45 V at 6 uA
XLBH  DBH  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load, matched to XLAH
XMOH  SBH  SINK VSS  VSS  sg13_hv_nmos w=6u l=16u ng=6     ; IOFF 3 uA, six units
XMHH  NHH  SINK VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; IH 0.5 uA, one unit, steered for hysteresis
XSBH  SBH  HIB  NHH  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the GF side while HI is low
XSAH  SAH  HI   NHH  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the G side while HI is high, edge falls to 7 mV
XT2H  T2H  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; second stage tail, 6 uA
XPAH  XAH  DAH  T2H  T2H  sg13_lv_pmos w=16u l=0.5u ng=2   ; second stage pair, short for a light load on DAH, 1.1 mV sigma over a first-stage gain of 8
XPBH  Y2H  DBH  T2H  T2H  sg13_lv_pmos w=16u l=0.5u ng=2   ; second stage pair
XNAH  XAH  XAH  VSS  VSS  sg13_lv_nmos w=4u l=4u ng=1      ; mirror load diode, 16 um2 for matching
XNBH  Y2H  XAH  VSS  VSS  sg13_lv_nmos w=4u l=4u ng=1      ; mirror load
XN3H  Y3H  Y2H  VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1    ; third stage, small gate so Y2H slews fast
XP3H  Y3H  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; third stage load, 6 uA
XK3H  Y3H  TMB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds HI low with TM low
XI1NH HIB  Y3H  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter
XI1PH HIB  Y3H  VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1   ; inverter
XI2NH HI   HIB  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1   ; output driver, flop and wire load
XI2PH HI   HIB  VOUT VOUT sg13_lv_pmos w=2u l=0.13u ng=1   ; output driver

* LO: TRIPS WHEN GF - G > R * (IOFF + IH) = VREF / 60 = 10 MV
XMTL  TL   PB   VIN  VIN  sg13_hv_pmos w=320u l=1u ng=16   ; 16 uA tail
XRAL  TL   SAL  VSS  rppd w=4u l=44u b=0                   ; offset resistor, GF side
XRBL  TL   SBL  VSS  rppd w=4u l=44u b=0                   ; offset resistor, G side
XMAL  DAL  GF   SAL  SAL  sg13_hv_pmos w=480u l=1u ng=24   ; input on GF
XMBL  DBL  G    SBL  SBL  sg13_hv_pmos w=480u l=1u ng=24   ; input on G, matched to XMAL
XLAL  DAL  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load
XLBL  DBL  VSS  VSS  rppd w=1u l=288u b=0                  ; 75 kohm load
XMOL  SBL  SINK VSS  VSS  sg13_hv_nmos w=6u l=16u ng=6     ; IOFF 3 uA
XMHL  NHL  SINK VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; IH 0.5 uA
XSBL  SBL  LOB  NHL  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the G side while LO is low
XSAL  SAL  LO   NHL  VSS  sg13_hv_nmos w=4u l=0.5u ng=1    ; IH to the GF side while LO is high
XT2L  T2L  PV   VOUT VOUT sg13_lv_pmos w=6u l=2u ng=3      ; second stage tail
XPAL  XAL  DAL  T2L  T2L  sg13_lv_pmos w=16u l=0.5u ng=2   ; second stage pair
XPBL  Y2L  DBL  T2L  T2L  sg13_lv_pmos w=16u l=0.5u ng=2   ; second stage pair
XNAL  XAL  XAL  VSS  VSS  sg13_lv_nmos w=4u l=4u ng=1      ; mirror load diode
XNBL  Y2L  XAL  VSS  VSS  sg13_lv_nmos w=4u l=4u ng=1      ; mirror load
XN3L  Y3L  Y2L  VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1    ; third stage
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
XCW17 VREF VSS  cparasitic C=20f                           ; VREF route from the amplifier's input
XCW18 SINK VSS  cparasitic C=10f                           ; sink line to both comparators
XCW19 SET  VSS  cparasitic C=5f                            ; reference resistor route
.ends window_comp
