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
* reads it as the current of vvref less the coarse units and the gain-trim
* currents dumped into vref.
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
vgintg  gain_intg 0 0
vthr    thr   0 0

* C_int trim code, mid-scale unless a bench sets it
.param gain_code = 32
vg5     g5    0 {vdd * (floor(gain_code / 32) - 2 * floor(gain_code / 64))}
vg4     g4    0 {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
vg3     g3    0 {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
vg2     g2    0 {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
vg1     g1    0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vg0     g0    0 {vdd * (floor(gain_code / 1) - 2 * floor(gain_code / 2))}

xcore vdd 0 inp inn vref vout rst intg gain_intg thr az latch
+ g5 g4 g3 g2 g1 g0
+ c6 c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 cmp readout_core
