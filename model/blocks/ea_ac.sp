* model fit: the error amplifier alone, its output free
* As model/blocks/ea_dc.sp, with VE left to the amplifier: at each line current, the output
* impedance seen by an AC current into VE (its conductance and capacitance) and the gain from FB to
* VE (for the poles of the folding nodes and the mirror); then the line's current
* stepped as a 0.1 to 2.1 mA step of the pass current would step it, and back, for the line's
* filter capacitance.
.include header.spice
.include cells.spice
.param ilo=40n ihi=900n
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {vdd}
Ibias 0 ibias 1u
Vtm tm 0 1.2
Vpo vout 0 1.2
Vfl ifl 0 0.62
Vcp cp 0 0.62
Iline 0 iad dc 100n pwl(0 {ilo} 2u {ilo} 2.1u {ihi} 20u {ihi} 20.1u {ilo})
Vfb fb 0 dc 0.6 ac 0
Iac 0 ve dc 0 ac 1
xbias vin 0 ibias en tm env enb ifl icl vrf iwc isk imt iml bias
xpass vin 0 ve g vout cp icl vrf env enb pass_stage
xea vin 0 vref fb ve vrf iad ea
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach il 30n 60n 120n 250n 500n 1u 2u 3u
  alter iline dc=$il
  op
  alter iac acmag=1
  alter vfb acmag=0
  ac dec 20 100 1g
  wrdata ea_z.dat v(ve)
  alter iac acmag=0
  alter vfb acmag=1
  ac dec 20 100 1g
  wrdata ea_h.dat v(ve)
end
set appendwrite=0
unset appendwrite
save v(iad)
tran 5n 60u 0 20n
wrdata ea_step.dat v(iad)
.endc
.end
