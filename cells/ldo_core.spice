* rosehip-ldo analog core
* FBX is the divider tap and FBY the amplifier input. The top level ties them to one net, and the
* loop-gain testbench puts its probe between them. RSTN, from the VOUT monitor, holds the sequencer
* in reset while VOUT is below 0.96 V.
.subckt ldo_core VIN VSS VOUT VREF IBIAS EN TM FIRE HI LO FBX FBY RSTN

* REGULATOR
xbias VIN VSS IBIAS EN TM env enb iad icl vrf iwc isk imt iml bias
xea VIN VSS VREF FBY ve vrf iad ea
xpass VIN VSS ve g VOUT iad icl vrf env enb pass_stage
XCWve ve VSS cparasitic C=20f ; wire from the drawn amplifier to Mn, estimated until the core is drawn
xdiv VOUT FBX VSS tap divider

* SEQUENCER RESET
xmon VIN VSS VOUT VREF tap env enb imt iml RSTN vout_mon

* STABILITY TEST MODE
xsink VOUT VSS isk FIRE step_sink
xfilt VIN VSS g gf gate_filter
xwin VIN VOUT VSS g gf VREF iwc TM HI LO window_comp
* routes between the drawn comparator and the blocks around it, estimated until the core is drawn
XCWg g VSS cparasitic C=30f ; G from the pass gate
XCWgf gf VSS cparasitic C=40f ; GF between the filter and the comparator, both ends of the route
XCWhi HI VSS cparasitic C=10f ; HI to the sequencer
XCWlo LO VSS cparasitic C=10f ; LO to the sequencer
XCWvref VREF VSS cparasitic C=20f ; VREF from the amplifier's input
.ends
