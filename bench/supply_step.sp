Rembric residual after a supply step
* ============================================================================
* supply_step.sp
* Calibration at vdd, measurements at vdd - 10 mV and vdd + 10 mV
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice
.param low_at    = 171u
.param high_at   = 186u

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Calibration as in the calibrate bench, then four measurements starting at
* 156.5, 171.5, 186.5 and 201.5 us: at vdd, at vdd - 10 mV, at vdd + 10 mV,
* and at vdd + 10 mV with the 1 mV gain step.
vrst_n   rst_n_drive 0 pwl(0 0 0.8u 0 0.805u {vdd})
vcal     cal_drive   0 pwl(0 0 1.2u 0 1.205u {vdd} 2.2u {vdd} 2.205u 0)
vmeas    meas_drive  0 pwl(0 0 156.2u 0 156.205u {vdd} 157.2u {vdd} 157.205u 0
+                          171.2u 0 171.205u {vdd} 172.2u {vdd} 172.205u 0
+                          186.2u 0 186.205u {vdd} 187.2u {vdd} 187.205u 0
+                          201.2u 0 201.205u {vdd} 202.2u {vdd} 202.205u 0)
vload    load_drive  0 0
vsignal  inp inp_bridge pwl(0 0 201u 0 201.1u 1m)

.control
set num_threads=1
save v(adc) v(ref_valid) v(valid)
tran 50n 216u
meas tran ref_nominal_s when v(ref_valid)=0.8 rise=1
meas tran ref_low_s when v(ref_valid)=0.8 rise=2
meas tran ref_high_s when v(ref_valid)=0.8 rise=3
meas tran ref_step_s when v(ref_valid)=0.8 rise=4
meas tran valid_nominal_s when v(valid)=0.8 rise=1
meas tran valid_low_s when v(valid)=0.8 rise=2
meas tran valid_high_s when v(valid)=0.8 rise=3
meas tran valid_step_s when v(valid)=0.8 rise=4
let level_nominal_t = ref_nominal_s + 0.5u
meas tran level_nominal_v find v(adc) at=$&level_nominal_t
let level_low_t = ref_low_s + 0.5u
meas tran level_low_v find v(adc) at=$&level_low_t
let level_high_t = ref_high_s + 0.5u
meas tran level_high_v find v(adc) at=$&level_high_t
let level_step_t = ref_step_s + 0.5u
meas tran level_step_v find v(adc) at=$&level_step_t
let hold_nominal_t = valid_nominal_s + 0.9u
let hold_low_t = valid_low_s + 0.9u
let hold_high_t = valid_high_s + 0.9u
let hold_step_t = valid_step_s + 0.9u
meas tran hold_nominal_v find v(adc) at=$&hold_nominal_t
meas tran hold_low_v find v(adc) at=$&hold_low_t
meas tran hold_high_v find v(adc) at=$&hold_high_t
meas tran hold_step_v find v(adc) at=$&hold_step_t
echo "step_mv = 1"
.endc
