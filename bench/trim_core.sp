Rembric trim_core supply move
* ============================================================================
* trim_core.sp
* Summing-node current against a 10 mV supply move
* ============================================================================

.include ../build/netlist/fine_dac.spice

.param vref = 0.9

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

xcore vdd_core 0 in_fix in_trim out vg_trim_in vg_trim_out vg_mid vcas trim_core
xfine vdd_fine 0 f0 f1 f2 f3 f4 f5 f6 fine_ref vg_trim_in vg_trim_out vg_mid vcas fine_dac

* The follower drains and the DAC reference stay fixed, so that only the
* supply of trim_core and the fine DAC moves.
vcore  vdd_core  0 {vdd}
vfine  vdd_fine  0 {vdd}
vdrive vdd_drive 0 {vdd}
ifix   vdd_drive in_fix  4u
itrim  vdd_drive in_trim 4u
iref   fine_ref  0 1u

* Summing node held by the integrator
vsum   out 0 {vref}

* Fine code 64
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 {vdd}

.control
set num_threads=1
setplot new
set store = $curplot
let nominal    = @vcore[dc]
let failures   = 0
let worst      = 0
let input_ohms = 35e3
let low        = 0
let middle     = 0
let high       = 0

* Balanced drains, then 0.3 uA of bridge signal each way
let case = 0
while case < 3
  let shift = 0
  if case = 1
    let shift = 0.3e-6
  end
  if case = 2
    let shift = -0.3e-6
  end
  let fix_now  = 4e-6 + shift
  let trim_now = 4e-6 - shift
  alter ifix  dc = $&fix_now
  alter itrim dc = $&trim_now

  let step = -1
  while step < 2
    let supply = nominal + 0.01 * step
    alter vcore dc = $&supply
    alter vfine dc = $&supply
    op
    strcmp same $curplot $store
    if $same = 0
      let failures = failures + 1
    else
      set oplot = $curplot
      setplot $store
      if step = -1
        let low = {$oplot}.i(vsum)
      end
      if step = 0
        let middle = {$oplot}.i(vsum)
      end
      if step = 1
        let high = {$oplot}.i(vsum)
      end
      destroy $oplot
    end
    let step = step + 1
  end

  let move_down = abs(middle - low)
  let move_up   = abs(high - middle)
  if move_down > worst
    let worst = move_down
  end
  if move_up > worst
    let worst = move_up
  end
  let case = case + 1
end

* A failed operating point leaves no figure, so the row fails.
if failures = 0
  let supply_move_na = worst * 1e9
  let supply_move_uv = worst * input_ohms * 1e6
  echo "supply_move_na = $&supply_move_na"
  echo "supply_move_uv = $&supply_move_uv"
else
  echo "failed_points = $&failures"
end
.endc
.end
