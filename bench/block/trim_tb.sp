trim side block bench
* ============================================================================
* trim_tb.sp
* Fine and coarse trim currents into the summing node
* ============================================================================

* The DAC units are multi-finger devices, which need ngspice's hsa
* compatibility mode as signoff sets it: run with SPICE_USERINIT_DIR at a
* folder whose .spiceinit holds set ngbehavior=hsa.

.include build/models/tt.spice
.include build/netlist/trim_core.spice
.include build/netlist/fine_dac.spice
.include build/netlist/coarse_dac.spice

.param vsupply = 1.8
.param i0      = 4u
.param iref    = 1u
.param vsum    = 0.9

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

Xcore   vdd_core   0 in_fix in_trim out_core vg_trim_in vg_trim_out vg_mid vcas trim_core
Xfine   vdd_fine   0 f0 f1 f2 f3 f4 f5 f6 fine_ref vg_trim_in vg_trim_out vg_mid vcas fine_dac
Xcoarse vdd_coarse 0 c0 c1 c2 c3 c4 c5 c6 coarse_ref out_coarse dump_coarse coarse_dac

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vcore   vdd_core   0 {vsupply}
Vfine   vdd_fine   0 {vsupply}
Vcoarse vdd_coarse 0 {vsupply}
Vdrive  vdd_drive  0 {vsupply}

* ----------------------------------------------------------------------------
* Follower drains and DAC references
* ----------------------------------------------------------------------------

Ifix    vdd_drive in_fix  {i0}
Itrim   vdd_drive in_trim {i0}
Ifine   fine_ref   0 {iref}
Icoarse coarse_ref 0 {iref}

* ----------------------------------------------------------------------------
* Summing node held by the integrator
* ----------------------------------------------------------------------------

Vsum_core   out_core   0 {vsum}
Vsum_coarse out_coarse 0 {vsum}
Vdump       dump_coarse 0 {vsum}

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Vf6 f6 0 {vsupply}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 {vsupply}

.control
set num_threads=1
setplot new
set store = $curplot
let vdd        = @vcore[dc]
let i0         = @ifix[dc]
let input_ohms = 35e3
let failures   = 0

* A failed op creates no plot and leaves the store plot current, so every
* point compares plot names and counts a miss instead of reading stale values.

* Quiescent point at mid codes
op
strcmp same $curplot $store
if $same = 0
  let failures = failures + 1
else
  set oplot = $curplot
  setplot $store
  let trim_core_iq_ua  = -({$oplot}.i(vcore)) * 1e6
  let fine_dac_iq_ua   = -({$oplot}.i(vfine)) * 1e6
  let coarse_dac_iq_ua = -({$oplot}.i(vcoarse)) * 1e6
  let in_fix_v         = {$oplot}.v(in_fix)
  let in_trim_v        = {$oplot}.v(in_trim)
  let vg_mid_v         = {$oplot}.v(vg_mid)
  let vcas_v           = {$oplot}.v(vcas)
  let fine_ref_v       = {$oplot}.v(fine_ref)
  let coarse_ref_v     = {$oplot}.v(coarse_ref)
  echo "trim_core_iq_ua = $&trim_core_iq_ua"
  echo "fine_dac_iq_ua = $&fine_dac_iq_ua"
  echo "coarse_dac_iq_ua = $&coarse_dac_iq_ua"
  echo "in_fix_v = $&in_fix_v"
  echo "in_trim_v = $&in_trim_v"
  echo "vg_mid_v = $&vg_mid_v"
  echo "vcas_v = $&vcas_v"
  echo "fine_ref_v = $&fine_ref_v"
  echo "coarse_ref_v = $&coarse_ref_v"
  destroy $oplot
end

* Fine sweep at three offsets
let j = 0
while j < 3
  let ir = 0
  if j = 1
    let ir = 4e-7
  end
  if j = 2
    let ir = -4e-7
  end
  let ifix_now  = i0 - ir
  let itrim_now = i0 + ir
  alter ifix  dc = $&ifix_now
  alter itrim dc = $&itrim_now
  let isum = vector(128)
  let vfix = vector(128)
  let vtrim = vector(128)
  let code = 0
  while code < 128
    let rest = code
    let bit = 0
    while bit < 7
      let level = vdd * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      alter vf$&bit dc = $&level
      let bit = bit + 1
    end
    op
    strcmp same $curplot $store
    if $same = 0
      let failures = failures + 1
    else
      set oplot = $curplot
      setplot $store
      let isum[code]  = {$oplot}.i(vsum_core)
      let vfix[code]  = {$oplot}.v(in_fix)
      let vtrim[code] = {$oplot}.v(in_trim)
      destroy $oplot
    end
    let code = code + 1
  end
  let steps = isum[1,127] - isum[0,126]
  let step_max_na = maximum(steps) * 1e9
  let step_min_na = minimum(steps) * 1e9
  let step_max_uv = step_max_na * 1e-9 * input_ohms * 1e6
  let step_min_uv = step_min_na * 1e-9 * input_ohms * 1e6
  let span_na     = (isum[127] - isum[0]) * 1e9
  let vfix_max    = maximum(vfix)
  let vtrim_max   = maximum(vtrim)
  if j = 0
    set tag = zero
    let k0   = (ifix_now - isum[0]) / itrim_now
    let k64  = (ifix_now - isum[64]) / itrim_now
    let k127 = (ifix_now - isum[127]) / itrim_now
    let kstep = (k0 - k127) / 127
    let fine_span_na = span_na
    echo "k_code0 = $&k0"
    echo "k_code64 = $&k64"
    echo "k_code127 = $&k127"
    echo "k_step_per_code = $&kstep"
    let isum_code64_na = isum[64] * 1e9
    echo "isum_code64_na = $&isum_code64_na"
  end
  if j = 1
    set tag = plus
  end
  if j = 2
    set tag = minus
  end
  echo "fine_step_max_na_$tag = $&step_max_na"
  echo "fine_step_min_na_$tag = $&step_min_na"
  echo "fine_step_max_uv_$tag = $&step_max_uv"
  echo "fine_step_min_uv_$tag = $&step_min_uv"
  echo "fine_span_na_$tag = $&span_na"
  echo "in_fix_v_max_$tag = $&vfix_max"
  echo "in_trim_v_max_$tag = $&vtrim_max"
  let j = j + 1
end
alter ifix  dc = $&i0
alter itrim dc = $&i0
alter vf6 dc = $&vdd
let bit = 0
while bit < 6
  alter vf$&bit dc = 0
  let bit = bit + 1
end

* Coarse sweep
let icoarse = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = vdd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  strcmp same $curplot $store
  if $same = 0
    let failures = failures + 1
  else
    set oplot = $curplot
    setplot $store
    let icoarse[code] = {$oplot}.i(vsum_coarse)
    destroy $oplot
  end
  let code = code + 1
end
let csteps = icoarse[1,127] - icoarse[0,126]
let coarse_step_na     = (icoarse[127] - icoarse[0]) / 127 * 1e9
let coarse_step_max_na = maximum(csteps) * 1e9
let coarse_step_min_na = minimum(csteps) * 1e9
let coarse_code0_na    = icoarse[0] * 1e9
let coarse_code64_na   = icoarse[64] * 1e9
let coarse_code127_na  = icoarse[127] * 1e9
let coarse_step_uv     = coarse_step_na * 1e-9 * input_ohms * 1e6
let fine_span_coarse_steps = fine_span_na / coarse_step_na
echo "coarse_step_na = $&coarse_step_na"
echo "coarse_step_uv = $&coarse_step_uv"
echo "coarse_step_max_na = $&coarse_step_max_na"
echo "coarse_step_min_na = $&coarse_step_min_na"
echo "coarse_code0_na = $&coarse_code0_na"
echo "coarse_code64_na = $&coarse_code64_na"
echo "coarse_code127_na = $&coarse_code127_na"
echo "fine_span_coarse_steps = $&fine_span_coarse_steps"

* Output compliance at both ends of the summing node range
let level = 0
while level < 2
  let vout = 0.85 + 0.1 * level
  alter vsum_core   dc = $&vout
  alter vsum_coarse dc = $&vout
  alter vdump       dc = $&vout
  let code = 0
  while code < 2
    let bit = 0
    while bit < 7
      let logic = vdd * code
      alter vc$&bit dc = $&logic
      let bit = bit + 1
    end
    op
    strcmp same $curplot $store
    if $same = 0
      let failures = failures + 1
    else
      set oplot = $curplot
      setplot $store
      if code = 0
        let core_na  = {$oplot}.i(vsum_core) * 1e9
        let zero_na  = {$oplot}.i(vsum_coarse) * 1e9
      else
        let full_na  = {$oplot}.i(vsum_coarse) * 1e9
      end
      destroy $oplot
    end
    let code = code + 1
  end
  if level = 0
    let core_low_na = core_na
    let zero_low_na = zero_na
    let full_low_na = full_na
  else
    let isum_code64_shift_na = core_na - core_low_na
    let coarse_code0_shift_na = zero_na - zero_low_na
    let coarse_code127_shift_na = full_na - full_low_na
  end
  let level = level + 1
end
echo "isum_code64_shift_na = $&isum_code64_shift_na"
echo "coarse_code0_shift_na = $&coarse_code0_shift_na"
echo "coarse_code127_shift_na = $&coarse_code127_shift_na"
echo "failed_points = $&failures"
.endc
.end
