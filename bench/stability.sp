Rembric loop gains in place
* ============================================================================
* stability.sp
* Loop gain of each amplifier loop by double injection
* ============================================================================

.param offset_mv = 0
.param vref      = 0.9

.include chain_fixture.spice

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

* Each code's bits are decoded from one bench voltage, which the search in
* the control block steps.
vcoarse_code coarse_code 0 dc 64
bc6 c6 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 64) - 2 * floor((v(coarse_code) + 0.5) / 128))
bc5 c5 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 32) - 2 * floor((v(coarse_code) + 0.5) / 64))
bc4 c4 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 16) - 2 * floor((v(coarse_code) + 0.5) / 32))
bc3 c3 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 8)  - 2 * floor((v(coarse_code) + 0.5) / 16))
bc2 c2 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 4)  - 2 * floor((v(coarse_code) + 0.5) / 8))
bc1 c1 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 2)  - 2 * floor((v(coarse_code) + 0.5) / 4))
bc0 c0 0 v = {vdd} * (floor((v(coarse_code) + 0.5) / 1)  - 2 * floor((v(coarse_code) + 0.5) / 2))
vfine_code   fine_code   0 dc 8
bf6 f6 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 64) - 2 * floor((v(fine_code) + 0.5) / 128))
bf5 f5 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 32) - 2 * floor((v(fine_code) + 0.5) / 64))
bf4 f4 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 16) - 2 * floor((v(fine_code) + 0.5) / 32))
bf3 f3 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 8)  - 2 * floor((v(fine_code) + 0.5) / 16))
bf2 f2 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 4)  - 2 * floor((v(fine_code) + 0.5) / 8))
bf1 f1 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 2)  - 2 * floor((v(fine_code) + 0.5) / 4))
bf0 f0 0 v = {vdd} * (floor((v(fine_code) + 0.5) / 1)  - 2 * floor((v(fine_code) + 0.5) / 2))

* ----------------------------------------------------------------------------
* Injection sources and the integrator's DC path
* ----------------------------------------------------------------------------

* Current injection into the load side of each 0 V probe.
iinject_a   0 xcore.xgm.ga           dc 0 ac 0
iinject_b   0 xcore.xgm.gb           dc 0 ac 0
iinject_ref 0 xcore.xreference.vgate dc 0 ac 0
iinject_int 0 vout                   dc 0 ac 0

* While integrating, C_int alone leaves the op-amp with no operating point.
* 1 Mohm across it sets one and moves the loop gain below 30 kHz only.
rdc vout xcore.sum 1meg

.control
set num_threads=1
option klu
option reltol=1e-5
setplot const
let coarse = 0
let fine = 0
let trial = 0
let weight = 0
let current = 0
let coarse_currents = 0

* code search, with the fine code held at 8 for the coarse bits as in cal_fsm
* A trial bit is kept while the chain draws current out of vref, less the
* coarse units dumped there, because the integrator would then ramp up. The
* currents of every coarse code come from one DC sweep, whose points each
* start from the last.
dc vcoarse_code 0 127 1
let const.coarse_currents = i(vvref) - i(v.xcore.vcoarse_dump)
setplot const
let const.weight = 64
while weight >= 1
  let const.trial = coarse + weight
  let const.current = coarse_currents[$&trial]
  if current < 0
    let const.coarse = trial
  end
  let const.weight = floor(weight / 2)
end
alter vcoarse_code dc = $&coarse
* A fine-code step needs gmin stepping at most points of a DC sweep at
* slow_cold, so each fine trial gets an operating point of its own.
let const.weight = 64
while weight >= 1
  let const.trial = fine + weight
  alter vfine_code dc = $&trial
  op
  let const.current = i(vvref) - i(v.xcore.vcoarse_dump)
  if current < 0
    let const.fine = trial
  end
  let const.weight = floor(weight / 2)
end
alter vfine_code dc = $&fine
op
set supply_volts = $&v(vdd)
echo "coarse_code = $&coarse"
echo "fine_code = $&fine"

let gate_a = v(xcore.xgm.xfollower.fga)
let gate_b = v(xcore.xgm.xfollower.fgb)
let amp_a = v(xcore.xgm.oa)
let amp_b = v(xcore.xgm.ob)
echo "gate_a_v = $&gate_a"
echo "gate_b_v = $&gate_b"
echo "amp_a_v = $&amp_a"
echo "amp_b_v = $&amp_b"

* reset closed, current steered into vref
alter @v.xcore.xgm.vloop_a[acmag] = 1
ac dec 20 1 1g
wrdata loop_gm_a_v.txt v(xcore.xgm.oa) v(xcore.xgm.ga)
alter @v.xcore.xgm.vloop_a[acmag] = 0
alter @iinject_a[acmag] = 1
ac dec 20 1 1g
wrdata loop_gm_a_i.txt i(v.xcore.xgm.vloop_a)
alter @iinject_a[acmag] = 0

alter @v.xcore.xgm.vloop_b[acmag] = 1
ac dec 20 1 1g
wrdata loop_gm_b_v.txt v(xcore.xgm.ob) v(xcore.xgm.gb)
alter @v.xcore.xgm.vloop_b[acmag] = 0
alter @iinject_b[acmag] = 1
ac dec 20 1 1g
wrdata loop_gm_b_i.txt i(v.xcore.xgm.vloop_b)
alter @iinject_b[acmag] = 0

alter @v.xcore.xreference.vloop_ref[acmag] = 1
ac dec 20 1 1g
wrdata loop_reference_v.txt v(xcore.xreference.oref) v(xcore.xreference.vgate)
alter @v.xcore.xreference.vloop_ref[acmag] = 0
alter @iinject_ref[acmag] = 1
ac dec 20 1 1g
wrdata loop_reference_i.txt i(v.xcore.xreference.vloop_ref)
alter @iinject_ref[acmag] = 0

alter @v.xcore.xint.vloop_int[acmag] = 1
ac dec 20 1 1g
wrdata loop_integrator_reset_v.txt v(xcore.xint.amp) v(vout)
alter @v.xcore.xint.vloop_int[acmag] = 0
alter @iinject_int[acmag] = 1
ac dec 20 1 1g
wrdata loop_integrator_reset_i.txt i(v.xcore.xint.vloop_int)
alter @iinject_int[acmag] = 0

* reset open, current steered into the summing node
* The supply is read from the first operating point, because v(vdd) in the
* current AC plot is 0.
alter vrst dc = 0
alter vintg dc = $supply_volts
op
let amp_integrating = v(vout)
let reset_level = v(rst)
let steer_level = v(intg)
echo "amp_integrating_v = $&amp_integrating"
echo "integrating_rst_v = $&reset_level"
echo "integrating_intg_v = $&steer_level"
alter @v.xcore.xint.vloop_int[acmag] = 1
ac dec 20 1 1g
wrdata loop_integrator_v.txt v(xcore.xint.amp) v(vout)
alter @v.xcore.xint.vloop_int[acmag] = 0
alter @iinject_int[acmag] = 1
ac dec 20 1 1g
wrdata loop_integrator_i.txt i(v.xcore.xint.vloop_int)
.endc
