integrator block testbench
* ============================================================================
* integrator_tb.sp
* Ramp, reset and loop stability of the integrator
* ============================================================================

.include build/models/tt.spice
.include build/netlist/two_stage_ota.spice
.include build/netlist/integrator_switches.spice
.include spice/integrator.spice

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------

Vdd    vdd     0      1.8
Ibias  ibias   0      1u
Vvref  vsrc    0      0.9
Rvref  vsrc    vref   1k

* ----------------------------------------------------------------------------
* Trim side and coarse DAC stand-in
* ----------------------------------------------------------------------------

* Six decisions of 14 us, each at one current: 0, +0.2 uA, -0.2 uA, +1 uA, -1 uA, 0.
Itrim  0       iout   dc 0 pwl(0 0 14u 0 14.01u 0.2u 28u 0.2u 28.01u -0.2u 42u -0.2u
+                     42.01u 1u 56u 1u 56.01u -1u 70u -1u 70.01u 0 84u 0)
Ciout  iout    0      0.5p
* Lowered to 1 Gohm only for the loop gain while integrating, so that the loop has a DC operating point.
Rdc    iout    vout   1e15

* ----------------------------------------------------------------------------
* Controls for one decision
* ----------------------------------------------------------------------------

Vrst   rst     0      dc 1.8 pulse(1.8 0 2u 2n 2n 12u 14u)
* The integrator holds the released level for 1 us, as cal_fsm does while the
* comparator ends its auto-zero.
Vintg  intg    0      dc 0   pulse(0 1.8 3u 2n 2n 10u 14u)

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------

Cwire  vout    0      1p
Radc   vout    adc    1k
Cadc   adc     0      5p
Ccmp   vout    0      0.1p
Iinj   0       vout   dc 0 ac 0

* C_int at code 32
Vg5    g5      0      1.8
Vg4    g4      0      0
Vg3    g3      0      0
Vg2    g2      0      0
Vg1    g1      0      0
Vg0    g0      0      0

xint   vdd 0 iout sum vref vout rst intg g5 g4 g3 g2 g1 g0 ibias integrator

.control
set num_threads=1
save v(vout) v(vref) i(vdd) v(xint.amp) v.xint.vloop_int#branch

* ----------------------------------------------------------------------------
* Decision sequence
* ----------------------------------------------------------------------------

tran 5n 84u 0 5n
meas tran vout_reset  find v(vout) at=1.9u
meas tran vref_reset  find v(vref) at=1.9u
meas tran vout_idle   find v(vout) at=11.9u
meas tran idd_reset   find i(vdd)  at=1.9u
meas tran up_start    find v(vout) at=17u
meas tran up_end      find v(vout) at=25u
meas tran down_start  find v(vout) at=31u
meas tran down_end    find v(vout) at=39u
meas tran vout_low    min  v(vout) from=44u to=54u
meas tran vout_high   max  v(vout) from=58u to=68u
meas tran final_low   find v(vout) at=57.9u
meas tran final_high  find v(vout) at=71.9u
let err_low  = abs(v(vout) - final_low)
let err_high = abs(v(vout) - final_high)
meas tran t_low  when err_low=1m  fall=last from=56u to=57.9u
meas tran t_high when err_high=1m fall=last from=70u to=71.9u

* released level from the end of auto-zero to the start of the ramp, after
* the output saturated in each direction
meas tran stored_high  find v(vout) at=58.5u
meas tran started_high find v(vout) at=58.95u
meas tran stored_low   find v(vout) at=72.5u
meas tran started_low  find v(vout) at=72.95u

let c_int_pf         = 1e12 * 0.2u * 8u * 0.5 * (1/(up_start - up_end) + 1/(down_end - down_start))
let reset_error_mv   = 1e3 * (vout_reset - vref_reset)
let injection_mv     = 1e3 * (vout_idle - vout_reset)
let vout_low_v       = vout_low
let vout_high_v      = vout_high
let settle_low_us    = 1e6 * (t_low - 56u)
let settle_high_us   = 1e6 * (t_high - 70u)
let iq_ua            = -1e6 * idd_reset
let stored_drift_mv  = 1e3 * max(abs(started_high - stored_high), abs(started_low - stored_low))
print c_int_pf reset_error_mv injection_mv vout_low_v vout_high_v settle_low_us settle_high_us iq_ua
print stored_drift_mv

* ----------------------------------------------------------------------------
* Loop gain, voltage then current injection
* ----------------------------------------------------------------------------

* Middlebrook's double injection at vloop_int, with vout on the load side.
alter rdc 1e9
alter vrst dc=0
alter vintg dc=1.8
alter @v.xint.vloop_int[acmag]=1
ac dec 40 1 1e9
let tv = -v(xint.amp)/v(vout)
alter @v.xint.vloop_int[acmag]=0
alter iinj acmag=1
ac dec 40 1 1e9
let ti = -i(v.xint.vloop_int)/(1 + i(v.xint.vloop_int))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_int when loop_db=0
meas ac phase_int find loop_deg when loop_db=0
let pm_int_deg = 180 + phase_int
let ugf_int_mhz = ugf_int/1e6
print pm_int_deg ugf_int_mhz

alter rdc 1e15
alter vrst dc=1.8
alter vintg dc=0
alter iinj acmag=0
alter @v.xint.vloop_int[acmag]=1
ac dec 40 1 1e9
let tv = -v(xint.amp)/v(vout)
alter @v.xint.vloop_int[acmag]=0
alter iinj acmag=1
ac dec 40 1 1e9
let ti = -i(v.xint.vloop_int)/(1 + i(v.xint.vloop_int))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_reset when loop_db=0
meas ac phase_reset find loop_deg when loop_db=0
let pm_reset_deg = 180 + phase_reset
let ugf_reset_mhz = ugf_reset/1e6
let dc_gain_db = loop_db[0]
print pm_reset_deg ugf_reset_mhz dc_gain_db
.endc
.end
