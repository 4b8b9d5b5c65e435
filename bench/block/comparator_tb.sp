comparator block testbench
* ============================================================================
* comparator_tb.sp
* Decisions, residual offset and idle current
* ============================================================================

.include build/models/tt.spice
.include build/netlist/comparator.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------

Vdd    vdd     0      1.8
Ibias  ibias   0      1u
Vvref  vsrc    0      0.9
Rvref  vsrc    inn    1k
Cvref  inn     0      2p

* ----------------------------------------------------------------------------
* Controls, one decision every 14 us
* ----------------------------------------------------------------------------

Vaz    az      0      pulse(0 1.8 0.5u 2n 2n 2u 14u)
Vlatch latch   0      pulse(0 1.8 13.5u 2n 2n 0.99u 14u)

* ----------------------------------------------------------------------------
* Input, a ramp from the stored level like the integrator output
* ----------------------------------------------------------------------------

* Offset during az, then the step. Steps alternate in sign so every decision flips the output.
Voffseq  offseq  0  pwl(0 0 56u 0 56.01u 20m 112u 20m 112.01u -20m 168u -20m)
Vstepseq stepseq 0  pwl(0 0.2m 14u 0.2m 14.01u -0.2m 28u -0.2m 28.01u 0.7 42u 0.7 42.01u -0.7
+                       56u -0.7 56.01u 0.2m 70u 0.2m 70.01u -0.2m 84u -0.2m 84.01u 0.7 98u 0.7
+                       98.01u -0.7 112u -0.7 112.01u 0.2m 126u 0.2m 126.01u -0.2m 140u -0.2m
+                       140.01u 0.7 154u 0.7 154.01u -0.7 168u -0.7)
Vshape   shape   0  pulse(0 1 3u 10u 10n 0.99u 14u)
Vsel     sel     0  dc 1
Voff     voff    0  dc 0
Vkstep   kstep   0  dc 0
Binp     isrc    0  v = 0.9 + v(sel)*v(offseq) + v(voff) + (v(sel)*v(stepseq) + v(kstep))*v(shape)
Rinp     isrc    inp    100

* ----------------------------------------------------------------------------
* Device under test and output load
* ----------------------------------------------------------------------------

xcmp   vdd 0 inp inn az latch out ibias comparator
Cout   out     0      10f

* Start the output latch in a defined state, because the operating point can leave it balanced.
.nodeset v(xcmp.sa)=0 v(xcmp.sb)=1.8

* Gear integration, because trapezoidal ringing on the latch nodes can flip a small decision.
.option method=gear
.control
set num_threads=1
save v(out) i(vdd)

* ----------------------------------------------------------------------------
* Twelve decisions
* ----------------------------------------------------------------------------

tran 2n 168u 0 2n
* Idle current after the first decision, because the output latch starts undefined.
meas tran idd_idle avg i(vdd) from=16u to=26u
let iq_ua = -1e6 * idd_idle
print iq_ua

set index = 0
set correct = 0
foreach az_case az_0mv az_p20mv az_m20mv
  foreach step_case up_0p2mv down_0p2mv up_0p7v down_0p7v
    let t_sample = 13.9e-6 + 14e-6*$index
    meas tran out_level find v(out) at=$&t_sample
    let decision = out_level gt 0.9
    echo "decision_{$az_case}_{$step_case} = $&decision"
    let expected = 1 - ($index - 2*floor($index/2))
    let correct = $correct + (decision eq expected)
    set correct = "$&correct"
    let index = $index + 1
    set index = "$&index"
  end
end
let decisions_correct = $correct
let decisions_pass = decisions_correct eq 12
print decisions_correct decisions_pass

* ----------------------------------------------------------------------------
* Residual offset by bisection over the step
* ----------------------------------------------------------------------------

* A bracket that does not flip the output reports 1000 mV, so the figure fails visibly.
alter vsel dc=0
set worst = 0
set case_index = 0
foreach az_offset 0 20e-3 -20e-3
  alter voff dc=$az_offset
  set low = -2e-3
  set high = 2e-3
  alter vkstep dc=$low
  tran 2n 14u 0 2n
  let last_out = v(out)[length(v(out)) - 1] gt 0.9
  set low_out = "$&last_out"
  alter vkstep dc=$high
  tran 2n 14u 0 2n
  let last_out = v(out)[length(v(out)) - 1] gt 0.9
  set high_out = "$&last_out"
  if ($low_out eq 0) & ($high_out eq 1)
    repeat 14
      let mid = ($low + $high)/2
      set mid = "$&mid"
      alter vkstep dc=$mid
      tran 2n 14u 0 2n
      let mid_out = v(out)[length(v(out)) - 1] gt 0.9
      if mid_out
        set high = "$mid"
      else
        set low = "$mid"
      end
    end
    let residual = 1e3*($low + $high)/2
  else
    let residual = 1e3
  end
  if $case_index eq 0
    echo "residual_az_0mv_mv   = $&residual"
  end
  if $case_index eq 1
    echo "residual_az_p20mv_mv = $&residual"
  end
  if $case_index eq 2
    echo "residual_az_m20mv_mv = $&residual"
  end
  let case_index = $case_index + 1
  set case_index = "$&case_index"
  let worst = max(abs(residual), $worst)
  set worst = "$&worst"
end
let residual_offset_mv = $worst
let residual_pass = residual_offset_mv lt 0.5
print residual_offset_mv residual_pass
.endc
.end
