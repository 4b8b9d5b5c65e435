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

xint     vdd 0 iout vref vout rst intg ib_int integrator
xcmp     vdd 0 vout vref az latch cmp ib_cmp comparator
