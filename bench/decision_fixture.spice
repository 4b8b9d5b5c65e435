* ============================================================================
* decision_fixture.spice
* Integrator and comparator deciding on a test current
* ============================================================================

.include ../spice/integrator.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------

vsupply  vdd        0 {vdd}
vvref    vref_drive 0 {vref}
rvref    vref_drive vref 1k
xbias    vdd 0 ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator
xadc     vout adc 0 adc_load

* ----------------------------------------------------------------------------
* Decision path
* ----------------------------------------------------------------------------

* C_int at mid-scale, the code that calibrations use
vg5      g5  0 {vdd}
vg4      g4  0 0
vg3      g3  0 0
vg2      g2  0 0
vg1      g1  0 0
vg0      g0  0 0
xint     vdd 0 iout sum vref vout rst intg g5 g4 g3 g2 g1 g0 ib_int integrator
xcmp     vdd 0 vout vref az latch cmp ib_cmp comparator
