Rembric windows at a loaded code
* ============================================================================
* held.sp
* Whole readout with a loaded code, windows at -2 and +2 mV
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Mid-scale codes are loaded at 2.5 us. The measurements start at 3.5 us and
* 18.5 us, and the signal moves from -2 mV to +2 mV between them.
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vcal     cal_drive   0 0
vgstart  gain_drive  0 0
vload    load_drive  0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vmeas    meas_drive  0 pwl(0 0 3.2u 0 3.205u {vdd} 4.2u {vdd} 4.205u 0
+                          18.2u 0 18.205u {vdd} 19.2u {vdd} 19.205u 0)
.param load_code = 8256
vsignal  inp inp_bridge pwl(0 -2m 17.5u -2m 17.6u 2m)

.control
set num_threads=1
save v(adc) v(ref_valid) v(valid)
tran 50n 33u
meas tran level_low_v find v(adc) when v(ref_valid)=0.8 fall=1
meas tran level_high_v find v(adc) when v(ref_valid)=0.8 fall=2
meas tran valid_low_s when v(valid)=0.8 rise=1
meas tran valid_high_s when v(valid)=0.8 rise=2
let hold_low_t = valid_low_s + 0.9u
let hold_high_t = valid_high_s + 0.9u
meas tran hold_low_v find v(adc) at=$&hold_low_t
meas tran hold_high_v find v(adc) at=$&hold_high_t
echo "step_mv = 4"
.endc
