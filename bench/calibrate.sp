Rembric calibration and measurement
* ============================================================================
* calibrate.sp
* Calibration, then measurements at 0 and 1 mV of signal
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Gain code 32 is loaded at 2.5 us, which raises cal_done, so the
* calibration's cal_done is taken after its start. cal_start is taken at
* 3.5 us and cal_done rises 196 cycles later. Each measurement starts on the
* edge after meas_start and ends 13 cycles later. The ADC samples each level
* in the middle of its valid cycle.
.param load_code = 0
vsignal  inp inp_bridge pwl(0 0 215u 0 215.1u 1m)
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vload    load_drive  0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vcal     cal_drive   0 pwl(0 0 3.2u 0 3.205u {vdd} 4.2u {vdd} 4.205u 0)
vgstart  gain_drive  0 0
vmeas    meas_drive  0 pwl(0 0 200.2u 0 200.205u {vdd} 201.2u {vdd} 201.205u 0
+                          215.2u 0 215.205u {vdd} 216.2u {vdd} 216.205u 0)

.control
set num_threads=1
save v(adc) v(vout) v(xdut.az) v(xdut.intg) v(cal_start) v(cal_done) v(cal_error) v(ref_valid) v(valid) i(vsupply)
+ v(code_out13) v(code_out12) v(code_out11) v(code_out10) v(code_out9) v(code_out8) v(code_out7)
+ v(code_out6) v(code_out5) v(code_out4) v(code_out3) v(code_out2) v(code_out1) v(code_out0)
tran 50n 230u

meas tran cal_start_s when v(cal_start)=0.8 rise=1
meas tran cal_done_s when v(cal_done)=0.8 rise=1 td=4u
meas tran error_v find v(cal_error) at=200u
meas tran bit13_v find v(code_out13) at=200u
meas tran bit12_v find v(code_out12) at=200u
meas tran bit11_v find v(code_out11) at=200u
meas tran bit10_v find v(code_out10) at=200u
meas tran bit9_v find v(code_out9) at=200u
meas tran bit8_v find v(code_out8) at=200u
meas tran bit7_v find v(code_out7) at=200u
meas tran bit6_v find v(code_out6) at=200u
meas tran bit5_v find v(code_out5) at=200u
meas tran bit4_v find v(code_out4) at=200u
meas tran bit3_v find v(code_out3) at=200u
meas tran bit2_v find v(code_out2) at=200u
meas tran bit1_v find v(code_out1) at=200u
meas tran bit0_v find v(code_out0) at=200u
meas tran ref_zero_s when v(ref_valid)=0.8 rise=1
meas tran ref_step_s when v(ref_valid)=0.8 rise=2
meas tran valid_zero_s when v(valid)=0.8 rise=1
meas tran valid_step_s when v(valid)=0.8 rise=2
let level_zero_t = ref_zero_s + 0.5u
let level_step_t = ref_step_s + 0.5u
meas tran level_zero_v find v(adc) at=$&level_zero_t
meas tran level_step_v find v(adc) at=$&level_step_t
let hold_zero_t = valid_zero_s + 0.9u
let hold_step_t = valid_step_s + 0.9u
meas tran hold_zero_v find v(adc) at=$&hold_zero_t
meas tran hold_step_v find v(adc) at=$&hold_step_t
* level stored by auto-zero before the second decision, after the first
* coarse ramp, against vout just before that decision's ramp starts
meas tran stored_s when v(xdut.az)=0.8 fall=2
meas tran ramp_start_s when v(xdut.intg)=0.8 rise=2
let before_start_t = ramp_start_s - 50n
meas tran stored_v find v(vout) at=$&stored_s
meas tran ramp_start_v find v(vout) at=$&before_start_t
echo "step_mv = 1"
.endc
