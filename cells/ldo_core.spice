* rosehip-ldo analog core
* FBX is the divider tap and FBY the amplifier input. The top level ties them to one net, and the
* loop-gain testbench puts its probe between them. RSTN, from the VOUT monitor, holds the sequencer
* in reset while VOUT is below 0.96 V.
.subckt ldo_core VIN VSS VOUT VREF IBIAS EN TM FIRE HI LO FBX FBY RSTN

* REGULATOR
* The pass stage's VIN and VOUT straps, measured on its drawn layout (build/straps/pass_stage.spice,
* written by layout/straps.py in make gds), stand between its array and the core's pins: the
* extraction is capacitance only. The divider senses VOUT at the pin's side of the strap (a Kelvin
* tap), so the strap's drop is inside the loop and out of the accuracy budget.
.include build/straps/pass_stage.spice
xbias VIN VSS IBIAS EN TM env enb iad icl vrf iwc isk imt iml bias
xea VIN VSS VREF FBY ve vrf iad ea
xpass vin_array VSS ve g vout_array iad icl vrf env enb pass_stage
xstraps VIN vin_array VOUT vout_array pass_straps
XCWve ve VSS cparasitic C=20f ; wire from the drawn amplifier to Mn, estimated until the core is drawn
xdiv VOUT FBX VSS tap divider

* SEQUENCER RESET
xmon VIN VSS VOUT VREF tap env enb imt iml RSTN vout_mon

* STABILITY TEST MODE
xsink VOUT VSS isk FIRE step_sink
xfilt VIN VSS g gf gate_filter
xwin VIN VOUT VSS g gf VREF iwc TM HI LO window_comp
.ends
