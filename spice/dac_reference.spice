* ============================================================================
* dac_reference.spice
* Supply-ratiometric reference current loop
* ============================================================================

.subckt dac_reference vdd vss i0_ref fine_ref coarse_ref gain_ref thr_ref ib_ref

xreference vdd vss vdiv vfb vgate i0_ref fine_ref coarse_ref gain_ref thr_ref reference_current
xota_ref   vdd vss vdiv vfb oref ib_ref folded_cascode_ota
* 0 V loop-break point
vloop_ref  oref vgate 0

.ends dac_reference
