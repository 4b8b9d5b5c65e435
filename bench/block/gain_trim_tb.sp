gain trim block testbench
* ============================================================================
* gain_trim_tb.sp
* One gain-trim decision at each of three C_int codes
* ============================================================================

.include build/models/tt.spice
.include build/netlist/bias_generator.spice
.include build/netlist/folded_cascode_ota.spice
.include build/netlist/reference_current.spice
.include build/netlist/two_stage_ota.spice
.include build/netlist/integrator_switches.spice
.include build/netlist/gain_reference.spice
.include build/netlist/comparator.spice
.include spice/dac_reference.spice
.include spice/integrator.spice
.include bench/fixture.spice

.param vdd       = 1.8
.param gain_code = 32

* ----------------------------------------------------------------------------
* Supply, bias, reference and load
* ----------------------------------------------------------------------------

vsupply    vdd        0 {vdd}
vvref      vref_drive 0 0.9
rvref      vref_drive vref 1k
xbias      vdd 0 ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator
xreference vdd 0 i0_ref fine_ref coarse_ref gain_ref thr_ref ib_fcr dac_reference
vi0        i0_ref     vdd  0
vfine      fine_ref   vdd  0
vcoarse    coarse_ref vdd  0
xadc       vout adc 0 adc_load

* The signal path is steered to vref through the whole trim, as in cal_fsm.
ciout      iout       0    0.2p
rdump      dump       vref 1

* ----------------------------------------------------------------------------
* Controls through pad drivers, one decision from 1 us
* ----------------------------------------------------------------------------

* Two reset cycles, auto-zero ending half way into the released cycle, ten
* window cycles with I_g in the summing node, and the hold cycle with the
* threshold on and the latch strobed half way.
vrst       rst_drive  0 pwl(0 {vdd} 3u {vdd} 3.003u 0)
vaz        az_drive   0 pwl(0 {vdd} 3.5u {vdd} 3.503u 0)
vintg      intg_drive 0 0
vgintg     gi_drive   0 pwl(0 0 4u 0 4.003u {vdd} 14u {vdd} 14.003u 0)
vthr       thr_drive  0 pwl(0 0 14u 0 14.003u {vdd} 15u {vdd} 15.003u 0)
vlatch     latch_drive 0 pwl(0 0 14.5u 0 14.503u {vdd} 15.5u {vdd} 15.503u 0)
xrst       rst_drive   rst       0 pin_driver
xaz        az_drive    az        0 pin_driver
xintg      intg_drive  intg      0 pin_driver
xgintg     gi_drive    gain_intg 0 pin_driver
xthr       thr_drive   thr       0 pin_driver
xlatch     latch_drive latch     0 pin_driver
vg5        g5 0 {vdd * (floor(gain_code / 32) - 2 * floor(gain_code / 64))}
vg4        g4 0 {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
vg3        g3 0 {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
vg2        g2 0 {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
vg1        g1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vg0        g0 0 {vdd * (floor(gain_code / 1) - 2 * floor(gain_code / 2))}

* ----------------------------------------------------------------------------
* Integrator, gain reference and comparator
* ----------------------------------------------------------------------------

xint       vdd 0 iout sum vref vout rst intg g5 g4 g3 g2 g1 g0 ib_int integrator
xgain      vdd 0 sum dump vref cmp_ref gain_intg thr gain_ref thr_ref gain_reference
xcmp       vdd 0 vout cmp_ref az latch cmp ib_cmp comparator

.control
set num_threads=1
save v(vout) v(cmp_ref) v(vref) v(cmp)
foreach code 0 32 63
  alterparam gain_code = $code
  reset
  tran 20n 16u
  meas tran stored_v find v(vout) at=3.5u
  meas tran stored_ref_v find v(cmp_ref) at=3.5u
  meas tran start_v find v(vout) at=3.98u
  meas tran ramp_end_v find v(vout) at=14.4u
  meas tran ref_v find v(cmp_ref) at=14.5u
  meas tran vref_v find v(vref) at=14.5u
  meas tran cmp_v find v(cmp) at=15.9u
  let ramp = ramp_end_v - start_v
  let threshold = ref_v - vref_v
  let input = (ramp_end_v - ref_v) - (stored_v - stored_ref_v)
  echo "code $code ramp_v = $&ramp threshold_v = $&threshold input_v = $&input cmp_v = $&cmp_v"
end
.endc
.end
