Rembric DAC steps against the usable fine span
* ============================================================================
* dac_steps.sp
* Coarse weights, fine span and supply move of the trim side
* ============================================================================

.param i0    = 4u
.param vhold = 0.9

.include ../spice/dac_reference.spice

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

* trim_core keeps its own supply, so the supply move is the DACs' and the
* reference's share alone.
xbias      vdd 0 ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator
xreference vdd 0 i0_ref fine_ref coarse_ref gain_ref thr_ref ib_fcr dac_reference
xcore      vdd_core 0 in_fix in_trim sum vg_trim_in vg_trim_out vg_mid vcas trim_core
xfine      vdd 0 f0 f1 f2 f3 f4 f5 f6 fine_ref vg_trim_in vg_trim_out vg_mid vcas fine_dac
xcoarse    vdd 0 c0 c1 c2 c3 c4 c5 c6 coarse_ref sum dump coarse_dac

vsupply vdd      0 {vdd}
vcore   vdd_core 0 {vdd}
vdrive  vdd_drive 0 {vdd}

* I0 copy into a diode like the followers' source mirror
xi0load i0_ref i0_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Follower drains, summing node and dump
* ----------------------------------------------------------------------------

ifix   vdd_drive in_fix  {i0}
itrim  vdd_drive in_trim {i0}
vsum   sum  0 {vhold}
vdump  dump 0 {vhold}
* gain-trim copies held where the readout dumps them
vgain  gain_ref 0 {vhold}
vthr   thr_ref  0 {vhold}

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0

.control
set num_threads=1
setplot new
set store = $curplot
let supply0 = @vsupply[dc]
let current0 = @ifix[dc]

* Points: coarse 0, one point for each binary bit and each segment edge,
* the ends of the usable fine span, and codes held near -20, 0 and +20 mV.
* Step 1 is the supply. Steps 0 and 2 move vdd by -10 and +10 mV and scale
* the follower currents as I0 scales; steps 3 and 4 scale the currents alone,
* so that trim_core's own share can be taken out. Each point is printed as a
* dac_point line for the post script.
compose coarse_codes values 0 1 2 4 8 16 32 48 64 80 96 112 64 64 28 28 28 28 28 100 100 100 100 100
compose fine_codes   values 8 8 8 8 8 8 8 8 8 8 8 8 127 27 27 27 27 27 27 27 27 27 27 27
compose supply_steps values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 2 3 4 1 0 2 3 4
let points = length(coarse_codes)

let point = 0
while point < points
  let coarse = coarse_codes[point]
  let fine = fine_codes[point]
  let step = supply_steps[point]
  let rest = coarse
  let bit = 0
  while bit < 7
    let level = supply0 * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let rest = fine
  let bit = 0
  while bit < 7
    let level = supply0 * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vf$&bit dc = $&level
    let bit = bit + 1
  end
  let supply_sign = (step eq 2) - (step eq 0)
  let current_sign = (step eq 2) + (step eq 4) - (step eq 0) - (step eq 3)
  let supply = supply0 + 0.01 * supply_sign
  let current = current0 * (1 + 0.01 * current_sign / supply0)
  alter vsupply dc = $&supply
  alter ifix dc = $&current
  alter itrim dc = $&current

  * A failed op leaves the store plot current and prints no current.
  op
  strcmp same $curplot $store
  if $same <> 0
    set oplot = $curplot
    setplot $store
    let isum = {$oplot}.i(vsum)
    echo "dac_point $&coarse $&fine $&step $&isum"
    destroy $oplot
  else
    echo "dac_point $&coarse $&fine $&step failed"
  end
  let point = point + 1
end
.endc

.end
