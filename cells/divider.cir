.subckt divider VOUT FB VSS TAP
* UPPER STRING
XR1 VOUT u1 VSS rppd w=2u l=115u b=0 ; 15 kohm unit, 2 um wide for matching
XR2 u1 u2 VSS rppd w=2u l=115u b=0 ; unit
XR3 u2 u3 VSS rppd w=2u l=115u b=0 ; unit
XR4 u3 u4 VSS rppd w=2u l=115u b=0 ; unit
XR5 u4 u5 VSS rppd w=2u l=115u b=0 ; unit
XR6 u5 TAP VSS rppd w=2u l=115u b=0 ; unit; TAP = VOUT x 10/16 for the VOUT monitor: 0.6 V at VOUT 0.96 V
XR7 TAP u7 VSS rppd w=2u l=115u b=0 ; unit
XR8 u7 FB VSS rppd w=2u l=115u b=0 ; unit
* LOWER STRING
XR9 FB l1 VSS rppd w=2u l=115u b=0 ; unit
XR10 l1 l2 VSS rppd w=2u l=115u b=0 ; unit
XR11 l2 l3 VSS rppd w=2u l=115u b=0 ; unit
XR12 l3 l4 VSS rppd w=2u l=115u b=0 ; unit
XR13 l4 l5 VSS rppd w=2u l=115u b=0 ; unit
XR14 l5 l6 VSS rppd w=2u l=115u b=0 ; unit
XR15 l6 l7 VSS rppd w=2u l=115u b=0 ; unit
XR16 l7 VSS VSS rppd w=2u l=115u b=0 ; unit
* BYPASS
XCbyp VOUT FB cap_cmim w=24u l=24u ; 0.86 pF, equal to the EA input capacitance so the ratio stays flat
.ends
