Rembric residual after a supply step
* ============================================================================
* supply_step.sp
* Calibration at vdd, measurements at vdd - 10 mV and vdd + 10 mV
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice
.param low_at    = 213u
.param high_at   = 228u

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* A calibration from 2.5 us, then four measurements starting at
* 198.5, 213.5, 228.5 and 243.5 us: at vdd, at vdd - 10 mV, at vdd + 10 mV,
* and at vdd + 10 mV with the 1 mV gain step.
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vcal     cal_drive   0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vmeas    meas_drive  0 pwl(0 0 198.2u 0 198.205u {vdd} 199.2u {vdd} 199.205u 0
+                          213.2u 0 213.205u {vdd} 214.2u {vdd} 214.205u 0
+                          228.2u 0 228.205u {vdd} 229.2u {vdd} 229.205u 0
+                          243.2u 0 243.205u {vdd} 244.2u {vdd} 244.205u 0)
vload    load_drive  0 0
vgstart  gain_drive  0 0
vsignal  inp inp_bridge pwl(0 0 243u 0 243.1u 1m)

.control
set num_threads=1
save v(adc) v(ref_valid) v(valid)
tran 50n 258u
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
