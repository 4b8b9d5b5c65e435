* ============================================================================
* readout.spice
* Rembric bridge readout, top level
* ============================================================================

* ============================================================================
* Analog core
* ============================================================================

.subckt readout_core vdd vss inp inn vref vout rst intg gain_intg thr az latch
+ g5 g4 g3 g2 g1 g0
+ c6 c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 cmp

* ----------------------------------------------------------------------------
* Bias and reference currents
* ----------------------------------------------------------------------------

xbias      vdd vss ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator
xreference vdd vss i0_ref fine_ref coarse_ref gain_ref thr_ref ib_fcr dac_reference

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

xgm     vdd vss inp inn da db i0_ref ib_fca ib_fcb ib_fol transconductor
xtrim   vdd vss da db iout vg_trim_in vg_trim_out vg_mid vcas trim_core
xfine   vdd vss f0 f1 f2 f3 f4 f5 f6 fine_ref vg_trim_in vg_trim_out vg_mid vcas fine_dac
xcoarse vdd vss c0 c1 c2 c3 c4 c5 c6 coarse_ref iout coarse_dump coarse_dac
* 0 V probe on the dump of the coarse units and the gain-trim currents, so
* that a bench reading vref's current can leave them out
vcoarse_dump coarse_dump vref 0
xint    vdd vss iout sum vref vout rst intg g5 g4 g3 g2 g1 g0 ib_int integrator

* ----------------------------------------------------------------------------
* Gain trim and comparator
* ----------------------------------------------------------------------------

xgain   vdd vss sum coarse_dump vref cmp_ref gain_intg thr gain_ref thr_ref gain_reference
xcmp    vdd vss vout cmp_ref az latch cmp ib_cmp comparator

.ends readout_core

* ============================================================================
* Readout with its calibration logic
* ============================================================================

.subckt readout vdd vss inp inn vref vout clk rst_n cal_start gain_start meas_start code_load
+ code_in19 code_in18 code_in17 code_in16 code_in15 code_in14 code_in13 code_in12 code_in11 code_in10
+ code_in9 code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ cal_done gain_done cal_error busy ref_valid valid
+ code_out19 code_out18 code_out17 code_out16 code_out15 code_out14 code_out13 code_out12 code_out11 code_out10
+ code_out9 code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0

xcore vdd vss inp inn vref vout rst intg gain_intg thr az latch
+ g5 g4 g3 g2 g1 g0
+ c6 c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 cmp readout_core

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

* Inputs are sliced at exactly vdd/2. An adc_bridge with a band between its
* thresholds emits an unknown state, which Icarus takes as a clock edge.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

ainputs [clk rst_n cal_start gain_start meas_start code_load
+ code_in19 code_in18 code_in17 code_in16 code_in15 code_in14 code_in13 code_in12 code_in11 code_in10
+ code_in9 code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp]
+ [d_clk d_rst_n d_cal_start d_gain_start d_meas_start d_code_load
+ d_in19 d_in18 d_in17 d_in16 d_in15 d_in14 d_in13 d_in12 d_in11 d_in10
+ d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp] logic_in

afsm [d_clk d_rst_n d_cal_start d_gain_start d_meas_start d_code_load
+ d_in19 d_in18 d_in17 d_in16 d_in15 d_in14 d_in13 d_in12 d_in11 d_in10
+ d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_rst d_az d_intg d_gain_intg d_thr d_latch
+ d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_cal_done d_gain_done d_cal_error d_busy d_ref_valid d_valid] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"]

acontrols [d_rst d_az d_intg d_gain_intg d_thr d_latch
+ d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [rst az intg gain_intg thr latch
+ g5 g4 g3 g2 g1 g0
+ c6 c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0] logic_out

aoutputs [d_cal_done d_gain_done d_cal_error d_busy d_ref_valid d_valid
+ d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [cal_done gain_done cal_error busy ref_valid valid
+ code_out19 code_out18 code_out17 code_out16 code_out15 code_out14 code_out13 code_out12 code_out11 code_out10
+ code_out9 code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0] logic_out

.ends readout
