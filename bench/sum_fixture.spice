* ============================================================================
* sum_fixture.spice
* Signal chain into a summing node held at vref
* ============================================================================

.include ../spice/transconductor.spice
.include ../spice/dac_reference.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Supply, bridge and reference
* ----------------------------------------------------------------------------

vsupply  vdd        0 {vdd}
vexcite  excitation 0 {vdd}
xbridge  excitation inp_bridge inn 0 bridge offset_mv={offset_mv}
vsignal  inp        inp_bridge dc 0
vvref    vref       0 {vref}

* ----------------------------------------------------------------------------
* Signal chain, wired as in readout_core
* ----------------------------------------------------------------------------

xbias      vdd 0 ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator
xreference vdd 0 i0_ref fine_ref coarse_ref gain_ref thr_ref ib_fcr dac_reference
xgm        vdd 0 inp inn da db i0_ref ib_fca ib_fcb ib_fol transconductor
xtrim      vdd 0 da db iout vg_trim_in vg_trim_out vg_mid vcas trim_core
xfine      vdd 0 f0 f1 f2 f3 f4 f5 f6 fine_ref vg_trim_in vg_trim_out vg_mid vcas fine_dac
xcoarse    vdd 0 c0 c1 c2 c3 c4 c5 c6 coarse_ref iout coarse_dump coarse_dac

* The integrator's summing node and the coarse dump are held at vref by 0 V
* probes, so that vsum reads the chain's current. The integrator and the
* comparator are simulated on their own in the decision bench. Without them
* every DC point at slow_cold converges from the last one, where the whole
* readout core needs gmin stepping at most points.
vsum     iout        vref 0
vdump    coarse_dump vref 0
hsense   sense       0    vsum 1
* The gain-trim copies rest in their dump, as outside a gain trim
vgain_dump gain_ref    vref 0
vthr_dump  thr_ref     vref 0
