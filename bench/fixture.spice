* ============================================================================
* fixture.spice
* Bridge, ADC load and digital drivers of the benches
* ============================================================================

* ----------------------------------------------------------------------------
* Bridge, 1 kohm arms unless arm is given, offset in one arm
* ----------------------------------------------------------------------------

* The lower inp arm carries the whole offset, so inp moves by offset_mv and
* inn stays at vdd/2. The offset is taken at the bench's own vdd.
.subckt bridge vdd inp inn vss offset_mv=0 arm=1k
.param share = {0.5 + offset_mv * 1e-3 / vdd}
rtop_p vdd inp {arm}
rbot_p inp vss {arm * share / (1 - share)}
rtop_n vdd inn {arm}
rbot_n inn vss {arm}
.ends bridge

* ----------------------------------------------------------------------------
* MCU ADC input
* ----------------------------------------------------------------------------

.subckt adc_load vout sample vss
cwire    vout   vss 1p
rswitch  vout   sample 1k
csample  sample vss 5p
.ends adc_load

* ----------------------------------------------------------------------------
* Digital input driver
* ----------------------------------------------------------------------------

* A pad driver with 100 ohm of output resistance and a pin load.
.subckt pin_driver drive pin vss
rout  drive pin 100
cpin  pin   vss 0.5p
.ends pin_driver
