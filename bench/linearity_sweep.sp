Rembric transient linearity sweep
* ============================================================================
* linearity_sweep.sp
* Calibration, then 21 windows over -5 to +5 mV
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* The calibration runs at zero signal as in the calibrate deck and ends at
* 197.5 us. The signal then starts at -5 mV and rises by 0.5 mV for each
* window, 0.2 us before its meas_start and after the previous window's held
* end has been sampled.
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vcal     cal_drive   0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vload    load_drive  0 0
vgstart  gain_drive  0 0
vmeas    meas_drive  0 pulse(0 {vdd} 198.2u 5n 5n 995n 15u)
vsignal  inp inp_bridge pwl(0 0 197.9u 0 198u -5m
+                           213u -5m    213.1u -4.5m  228u -4.5m  228.1u -4m
+                           243u -4m    243.1u -3.5m  258u -3.5m  258.1u -3m
+                           273u -3m    273.1u -2.5m  288u -2.5m  288.1u -2m
+                           303u -2m    303.1u -1.5m  318u -1.5m  318.1u -1m
+                           333u -1m    333.1u -0.5m  348u -0.5m  348.1u 0
+                           363u 0      363.1u 0.5m   378u 0.5m   378.1u 1m
+                           393u 1m     393.1u 1.5m   408u 1.5m   408.1u 2m
+                           423u 2m     423.1u 2.5m   438u 2.5m   438.1u 3m
+                           453u 3m     453.1u 3.5m   468u 3.5m   468.1u 4m
+                           483u 4m     483.1u 4.5m   498u 4.5m   498.1u 5m)

.control
set num_threads=1
save v(adc) v(cal_done) v(cal_error) v(ref_valid) v(valid)
+ v(code_out13) v(code_out12) v(code_out11) v(code_out10) v(code_out9) v(code_out8) v(code_out7)
+ v(code_out6) v(code_out5) v(code_out4) v(code_out3) v(code_out2) v(code_out1) v(code_out0)
tran 50n 513u

* codes after the calibration
meas tran cal_done_s when v(cal_done)=0.8 rise=1
meas tran error_v find v(cal_error) at=198u
foreach bit 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran bit_v$bit find v(code_out$bit) at=198u
end

* held levels of each window, sampled as the calibrate deck samples them
foreach window 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  meas tran ref_s$window when v(ref_valid)=0.8 rise=$window
  meas tran valid_s$window when v(valid)=0.8 rise=$window
  let level_t = ref_s$window + 0.5u
  let hold_t = valid_s$window + 0.9u
  meas tran level_v$window find v(adc) at=$&level_t
  meas tran hold_v$window find v(adc) at=$&hold_t
end
echo "windows = 21"
echo "signal_start_mv = -5"
echo "signal_step_mv = 0.5"
.endc
