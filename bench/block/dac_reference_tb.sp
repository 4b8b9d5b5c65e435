dac_reference block testbench
* ============================================================================
* dac_reference_tb.sp
* Reference currents against supply, and loop stability
* ============================================================================

.include build/models/tt.spice
.include build/netlist/folded_cascode_ota.spice
.include build/netlist/reference_current.spice
.include spice/dac_reference.spice

.param vsup=1.8

vsupply   vdd  0    {vsup}
ibias     ib   0    1u
xdut      vdd 0 i0_ref fine_ref coarse_ref gain_ref thr_ref ib dac_reference

* ----------------------------------------------------------------------------
* Consumer diodes
* ----------------------------------------------------------------------------

vsense_i0     vdd  ld_i0     0
vsense_fine   vdd  ld_fine   0
vsense_coarse vdd  ld_coarse 0
xload_i0      i0_ref     i0_ref     ld_i0     ld_i0     sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_fine    fine_ref   fine_ref   ld_fine   ld_fine   sky130_fd_pr__pfet_01v8 W=128 L=20 nf=64 ad=18.56 as=19.14 pd=164.48 ps=167.06
xload_coarse  coarse_ref coarse_ref ld_coarse ld_coarse sky130_fd_pr__pfet_01v8 W=64 L=20 nf=64 ad=9.28 as=9.57 pd=101.92 ps=104.49

* gain-trim copies held at vref, where the readout dumps them
vgain_ref gain_ref 0 0.9
vthr_ref  thr_ref  0 0.9

* Current injection for the double-injection loop gain
iinj      0 xdut.vgate  dc 0 ac 0

.control
set num_threads=1

* --------------------------------------------------------------------------
* Currents and their ratio to vdd
* --------------------------------------------------------------------------

foreach supply 1.7 1.8 1.95
  alter vsupply dc = $supply
  op
  let i_ref  = @m.xdut.xreference.xmpass.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let i_i0   = i(vsense_i0) * 1e6
  let i_fine = i(vsense_fine) * 1e6
  let i_crs  = i(vsense_coarse) * 1e6
  let ratio  = i_ref / $supply
  let ratio_i0   = i_i0 / $supply
  let ratio_fine = i_fine / $supply
  let ratio_crs  = i_crs / $supply
  let vdiv   = v(xdut.vdiv)
  let vgate  = v(xdut.vgate)
  let iq     = -i(vsupply) * 1e6
  echo "i_ref_{$supply}v_ua          = $&i_ref"
  echo "i0_ref_{$supply}v_ua         = $&i_i0"
  echo "fine_ref_{$supply}v_ua       = $&i_fine"
  echo "coarse_ref_{$supply}v_ua     = $&i_crs"
  echo "i_ref_per_vdd_{$supply}v_ua_v      = $&ratio"
  echo "i0_ref_per_vdd_{$supply}v_ua_v     = $&ratio_i0"
  echo "fine_ref_per_vdd_{$supply}v_ua_v   = $&ratio_fine"
  echo "coarse_ref_per_vdd_{$supply}v_ua_v = $&ratio_crs"
  echo "vdiv_{$supply}v_v            = $&vdiv"
  echo "vgate_{$supply}v_v           = $&vgate"
  echo "supply_current_{$supply}v_ua = $&iq"
end

* --------------------------------------------------------------------------
* Loop gain, double injection at vloop_ref
* --------------------------------------------------------------------------

foreach supply 1.7 1.8 1.95
  alter vsupply dc = $supply
  alter @v.xdut.vloop_ref[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(xdut.oref) / v(xdut.vgate)
  set voltage_run = $curplot
  alter @v.xdut.vloop_ref[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1g
  let ib = i(v.xdut.vloop_ref)
  let ti = -ib / (ib + 1)
  * Middlebrook's combination of the voltage and current return ratios
  let t  = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  alter @iinj[acmag] = 0
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let ugf = -1
  let phc = -999
  meas ac ugf when tdb=0
  meas ac phc find tph when tdb=0
  let pm = 180 + phc
  let f180 = -1
  let t180 = 0
  meas ac f180 when tph=-180
  meas ac t180 find tdb when tph=-180
  let gain_margin = -t180
  echo "reference_ugf_{$supply}v_hz = $&ugf"
  echo "reference_pm_{$supply}v_deg = $&pm"
  if f180 > 0
    echo "reference_gain_margin_{$supply}v_db = $&gain_margin"
  else
    echo "reference_gain_margin_{$supply}v_db = none, phase stays above -180 deg below 1 GHz"
  end
end
.endc
.end
