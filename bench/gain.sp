Rembric gain over a 10 us window, untrimmed and trimmed
* ============================================================================
* gain.sp
* Gain at code 32, gain trim, then the trimmed gain
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Gain code 32 and mid-scale offset codes are loaded at 2.5 us, which also
* raises gain_done, so the trim's gain_done is taken after its start. Windows at
* -2 and +2 mV start at 3.5 and 18.5 us. gain_start is taken at 33.5 us and
* gain_done rises 84 cycles later, at 117.5 us. The trimmed gain is then read
* from windows starting at 121.5 and 136.5 us. Each signal move falls 0.4 us
* before its meas_start.
.param load_code = 8256
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vcal     cal_drive   0 0
vload    load_drive  0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vgstart  gain_drive  0 pwl(0 0 33.2u 0 33.205u {vdd} 34.2u {vdd} 34.205u 0)
vmeas    meas_drive  0 pwl(0 0 3.2u 0 3.205u {vdd} 4.2u {vdd} 4.205u 0
+                          18.2u 0 18.205u {vdd} 19.2u {vdd} 19.205u 0
+                          121.2u 0 121.205u {vdd} 122.2u {vdd} 122.205u 0
+                          136.2u 0 136.205u {vdd} 137.2u {vdd} 137.205u 0)
vsignal  inp inp_bridge pwl(0 -2m 17.7u -2m 17.8u 2m 120.7u 2m 120.8u -2m 135.7u -2m 135.8u 2m)

.control
set num_threads=1
save v(adc) v(vout) v(ref_valid) v(valid) v(gain_start) v(gain_done) v(xdut.thr) v(xdut.latch)
+ v(xdut.xcore.cmp_ref) v(code_out19) v(code_out18) v(code_out17) v(code_out16) v(code_out15) v(code_out14)
tran 50n 151u

* ADC samples of each window, reset level and held end
foreach window 1 2 3 4
  meas tran ref_s$window when v(ref_valid)=0.8 rise=$window
  meas tran valid_s$window when v(valid)=0.8 rise=$window
  let level_t = ref_s$window + 0.5u
  let hold_t = valid_s$window + 0.9u
  meas tran level_v$window find v(adc) at=$&level_t
  meas tran hold_v$window find v(adc) at=$&hold_t
end

* trim
meas tran gain_start_s when v(gain_start)=0.8 rise=1
meas tran gain_done_s when v(gain_done)=0.8 rise=1 td=34u
meas tran thr_last_s when v(xdut.thr)=0.8 rise=6
meas tran latch_last_s when v(xdut.latch)=0.8 rise=1 td=$&thr_last_s
meas tran threshold_vout_v find v(vout) at=$&latch_last_s
meas tran threshold_ref_v find v(xdut.xcore.cmp_ref) at=$&latch_last_s
foreach bit 19 18 17 16 15 14
  meas tran gain_bit_v$bit find v(code_out$bit) at=120u
end
echo "step_mv = 4"
.endc
