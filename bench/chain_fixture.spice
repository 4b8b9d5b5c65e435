* ============================================================================
* chain_fixture.spice
* Analog core held in reset with the current steered into vref
* ============================================================================

.include ../spice/readout.spice
.include ../spice/transconductor.spice
.include ../spice/dac_reference.spice
.include ../spice/integrator.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Supply, bridge, reference and ADC
* ----------------------------------------------------------------------------

* supply_start = 0 turns the supply and rst into ramps from 0 V
.param supply_start = {vdd}
.param ramp         = 10u
vsupply  vdd        0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
vexcite  excitation 0 {vdd}
xbridge  excitation inp_bridge inn 0 bridge offset_mv={offset_mv}
vsignal  inp        inp_bridge dc 0
vvref    vref_drive 0 {vref}
rvref    vref_drive vref 1k
xadc     vout       adc 0 adc_load

* The chain's current reaches vref through the steering switch, and the bench
* reads it as the current of vvref less the coarse units dumped into vref.
* hsense turns that difference into a voltage for .noise.
hsense   sense 0 poly(2) vvref v.xcore.vcoarse_dump 0 1 -1

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* The comparator is held in auto-zero, because its offset storage nodes have
* no DC path otherwise.
vrst    rst   0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
vintg   intg  0 0
vaz     az    0 {vdd}
vlatch  latch 0 0
xcore vdd 0 inp inn vref vout rst intg az latch
+ c6 c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 cmp readout_core
