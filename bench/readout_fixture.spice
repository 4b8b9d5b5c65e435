* ============================================================================
* readout_fixture.spice
* Whole readout in its bench surroundings
* ============================================================================

.include ../spice/readout.spice
.include ../spice/transconductor.spice
.include ../spice/dac_reference.spice
.include ../spice/integrator.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Supply, bridge, reference and ADC
* ----------------------------------------------------------------------------

* The supply and the bridge's excitation are two sources with their own
* meters, stepping together by -10 mV at low_at and to +10 mV at high_at.
* With shared = 1 the bridge is fed from the readout's own vdd pin instead,
* so its current flows in the readout's rail through rail_ohm.
.param low_at   = 1
.param high_at  = 2
.param shared   = 0
.param rail_ohm = 0
.param arm_ohm  = 1000
vsupply  rail       0 pwl(0 {vdd} {low_at} {vdd} {low_at + 1u} {vdd - 10m}
+                         {high_at} {vdd - 10m} {high_at + 1u} {vdd + 10m})
rrail    rail       vdd {rail_ohm + 1e-3}
vexcite  excite_own 0 pwl(0 {vdd} {low_at} {vdd} {low_at + 1u} {vdd - 10m}
+                         {high_at} {vdd - 10m} {high_at + 1u} {vdd + 10m})
rown     excite_own excitation {shared > 0.5 ? 1e9 : 1e-3}
rshared  vdd        excitation {shared > 0.5 ? 1e-3 : 1e9}
xbridge  excitation inp_bridge inn 0 bridge offset_mv={offset_mv} arm={arm_ohm}
vvref    vref_drive 0 {vref}
rvref    vref_drive vref 1k
xadc     vout  adc 0 adc_load

* ----------------------------------------------------------------------------
* Digital inputs
* ----------------------------------------------------------------------------

vclock   clock_drive 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vlow     low         0 0
xclk     clock_drive clk 0 pin_driver
xrst_n   rst_n_drive rst_n 0 pin_driver
xcal     cal_drive cal_start 0 pin_driver
xgain    gain_drive gain_start 0 pin_driver
xmeas    meas_drive meas_start 0 pin_driver
xload    load_drive code_load 0 pin_driver
xin19    code19 code_in19 0 pin_driver
xin18    code18 code_in18 0 pin_driver
xin17    code17 code_in17 0 pin_driver
xin16    code16 code_in16 0 pin_driver
xin15    code15 code_in15 0 pin_driver
xin14    code14 code_in14 0 pin_driver
xin13    code13 code_in13 0 pin_driver
xin12    code12 code_in12 0 pin_driver
xin11    code11 code_in11 0 pin_driver
xin10    code10 code_in10 0 pin_driver
xin9     code9  code_in9  0 pin_driver
xin8     code8  code_in8  0 pin_driver
xin7     code7  code_in7  0 pin_driver
xin6     code6  code_in6  0 pin_driver
xin5     code5  code_in5  0 pin_driver
xin4     code4  code_in4  0 pin_driver
xin3     code3  code_in3  0 pin_driver
xin2     code2  code_in2  0 pin_driver
xin1     code1  code_in1  0 pin_driver
xin0     code0  code_in0  0 pin_driver

* code_in carries gain_code in bits 19 to 14 and load_code below it, the
* coarse code in bits 13 to 7 and the fine code in 6 to 0
.param gain_code = 32
.param load_code = 0
vcode19  code19  0 {vdd * (floor(gain_code / 32) - 2 * floor(gain_code / 64))}
vcode18  code18  0 {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
vcode17  code17  0 {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
vcode16  code16  0 {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
vcode15  code15  0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vcode14  code14  0 {vdd * (floor(gain_code / 1) - 2 * floor(gain_code / 2))}
vcode13  code13  0 {vdd * (floor(load_code / 8192) - 2 * floor(load_code / 16384))}
vcode12  code12  0 {vdd * (floor(load_code / 4096) - 2 * floor(load_code / 8192))}
vcode11  code11  0 {vdd * (floor(load_code / 2048) - 2 * floor(load_code / 4096))}
vcode10  code10  0 {vdd * (floor(load_code / 1024) - 2 * floor(load_code / 2048))}
vcode9   code9   0 {vdd * (floor(load_code / 512) - 2 * floor(load_code / 1024))}
vcode8   code8   0 {vdd * (floor(load_code / 256) - 2 * floor(load_code / 512))}
vcode7   code7   0 {vdd * (floor(load_code / 128) - 2 * floor(load_code / 256))}
vcode6   code6   0 {vdd * (floor(load_code / 64) - 2 * floor(load_code / 128))}
vcode5   code5   0 {vdd * (floor(load_code / 32) - 2 * floor(load_code / 64))}
vcode4   code4   0 {vdd * (floor(load_code / 16) - 2 * floor(load_code / 32))}
vcode3   code3   0 {vdd * (floor(load_code / 8) - 2 * floor(load_code / 16))}
vcode2   code2   0 {vdd * (floor(load_code / 4) - 2 * floor(load_code / 8))}
vcode1   code1   0 {vdd * (floor(load_code / 2) - 2 * floor(load_code / 4))}
vcode0   code0   0 {vdd * (floor(load_code / 1) - 2 * floor(load_code / 2))}

* ----------------------------------------------------------------------------
* Readout
* ----------------------------------------------------------------------------

xdut vdd 0 inp inn vref vout clk rst_n cal_start gain_start meas_start code_load
+ code_in19 code_in18 code_in17 code_in16 code_in15 code_in14 code_in13 code_in12 code_in11 code_in10
+ code_in9 code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ cal_done gain_done cal_error busy ref_valid valid
+ code_out19 code_out18 code_out17 code_out16 code_out15 code_out14 code_out13 code_out12 code_out11 code_out10
+ code_out9 code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0 readout
