Rembric supply current over a calibration and a measurement
* ============================================================================
* supply.sp
* Mean supply current of the whole readout, bridge excluded
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include readout_fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* A calibration from 2.5 us, then one measurement. The current is averaged
* from busy rising to cal_done rising, and over the measurement from busy
* rising to valid rising.
vrst_n   rst_n_drive 0 pwl(0 0 0.3u 0 0.305u {vdd})
vcal     cal_drive   0 pwl(0 0 1.2u 0 1.205u {vdd} 3.0u {vdd} 3.005u 0)
vmeas    meas_drive  0 pwl(0 0 {meas_at} 0 {meas_at + 5n} {vdd} {meas_at + 1u} {vdd} {meas_at + 1.005u} 0)
vload    load_drive  0 0
vgstart  gain_drive  0 0
vsignal  inp inp_bridge 0
.param meas_at = 200.2u

.control
set num_threads=1
save i(vsupply) v(busy) v(valid) v(cal_done)
tran 50n 216.2u
meas tran calibrate_from_s when v(busy)=0.8 rise=1
meas tran calibrate_to_s when v(cal_done)=0.8 rise=1
meas tran measure_from_s when v(busy)=0.8 rise=2
meas tran measure_to_s when v(valid)=0.8 rise=1
meas tran calibrate_supply_a avg i(vsupply) from=$&calibrate_from_s to=$&calibrate_to_s
meas tran measure_supply_a avg i(vsupply) from=$&measure_from_s to=$&measure_to_s
.endc
