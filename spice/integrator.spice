* ============================================================================
* integrator.spice
* Integrator op-amp with its switches and C_int
* ============================================================================

.subckt integrator vdd vss iout sum vref vout rst intg g5 g4 g3 g2 g1 g0 ibias
xamp      vdd vss vref sum amp ibias two_stage_ota
* 0 V loop-break point for the stability bench, with vout on the load side
vloop_int amp vout 0
xswitches vdd vss iout sum vout vref rst intg g5 g4 g3 g2 g1 g0 integrator_switches
.ends integrator
