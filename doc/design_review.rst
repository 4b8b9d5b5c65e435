.. ===========================================================================
.. design_review.rst
.. Review findings on the plan and the runs that cover them
.. ===========================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults that they
could show. A second reading of the plan and the specification added two
cases on how figures are judged (R1 and R2). The first circuit was then
reviewed by simulation (DR12 to DR18), and the amended plan by hand once
more (DR19 to DR26). The complete circuit was reviewed by simulation and
reading (DR27 to DR41; DR38 to DR40, on the schematics and benches, are
answered separately and not listed here), and the gain-trim amendment by
hand (DR42 to DR47). The table below gives each case, its severity, the fix
that the design carries, and the run that covers it with its result.

Results of DR1 to DR11, R1 and R2 are from the whole ``signoff run`` of the
first circuit (marked "first CI"). Results of DR12 to DR26 are from the
whole ``signoff run`` of the present circuit (marked "CI"), or from single
``signoff sim`` runs where named. Every result is from the schematic with
trim_core extracted, unless it is marked "first CI", which had no layout.


.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 20 18

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - DR1
     - serious
     - At ss, 1.7 V, -40 C the follower gate must sit at 0.10 to 0.22 V, below the folded cascode's 0.25 V floor, so both loops rail.
     - An NMOS source-follower level shift in follower_pair drives each follower gate.
     - stability prints the follower gates and the op-amp output margin. Project row amplifier_output_margin at every corner.
     - Follower gate 0.219 V at slow_cold and 0.496 V at tt. Output margin to 0.4 V and vdd - 0.3 V is 0.41 V at slow_cold and 0.30 V at fast_hot, met (first CI).
   * - DR2
     - serious
     - The reference op-amp held 0.9 V across R_ref, outside its PMOS pair's range at 1.7 V.
     - The loop compares against 0.45 V from a res_high_po divider of vdd and drives an NMOS pass device.
     - reference_phase_margin, coarse_coverage and fine_step at slow_cold, bias_startup.
     - Reference margin 74.2 deg at slow_cold, coverage 32.3 mV, fine step 17.5 uV, start-up ratio 1.000, all met (first CI).
   * - DR3
     - serious
     - A 10 mV supply rise after calibration moves a 20 mV bridge offset by 111 uV while a vref-referred correction stays fixed.
     - I_ref = V_div / R_ref with V_div a fraction of vdd, and I0 and both DACs copy I_ref.
     - Project row supply_step_residual: calibration at vdd, measurements at vdd - 10 mV and vdd + 10 mV, both offsets, every corner.
     - 39.3 uV worst (slow_cold, +20 mV), met (first CI). The subtractor's supply rejection is listed as open.
   * - DR4
     - serious
     - Four NMOS mirror devices alone gave 64 nV/rtHz through R_gm/2 = 52.5 kohm, and the total came to 29 to 31 uV against 30.
     - R_gm of 70 kohm and C_int of 6 pF. The noise bench runs at the codes for +20 and -20 mV and prints the white and 1/f shares.
     - input_noise at every corner and both offsets.
     - The first chain read 49.7 uV at tt (1/f 44.2 uV). After longer triodes and mirror units and degenerated op-amp sinks, 23.8 and 25.7 uV at tt and 26.7 uV worst at slow_cold, met (first CI). The integrator op-amp and the comparator are not in the estimate.
   * - DR5
     - serious
     - The model's noisy search was compared with a noiseless transient, so all six agreement items pass together with a probability of about 0.17.
     - error_uv compares the noiseless model with the transistors. The noisy spread is printed beside it.
     - model_agreement at every corner and both offsets.
     - error_uv 1.29 uV worst (fast_hot, +20 mV), with the transistors' codes found in all six cases, met (CI). The noisy spread is printed beside it (22.3 to 25.3 uV rms) and gates nothing.
   * - DR6
     - serious
     - About 43 calibration-length runs at 4 minutes each did not fit CI's 30 minutes.
     - Gain and supply use a loaded code and linearity uses the DC chain. The transient linearity sweep is a make target (``make linearity-sweep``).
     - The time of one calibration and of the whole CI run, recorded in the README.
     - One calibration took 47 s at tt on one thread. The whole CI run took 13 minutes on eight cores (first CI). The transient sweep read 0.0051 % FS worst at tt (commit 4583034, ``doc/linearity_sweep.rst``).
   * - DR7
     - minor
     - The fine step scales with I0 - I_R, but the trim bench had no offset.
     - The trim bench runs at both offsets.
     - fine_step at every corner and both offsets.
     - 18.4 uV worst at fast_hot +20 mV, 14.3 and 17.6 uV at tt, met (first CI).
   * - DR8
     - minor
     - Edge and width terms of the passives thinned the gain margin at slow_cold to 0.6 to 1.6 %.
     - Six C_int units of 1.000 pF are fixed first, then R_gm = 70.00 kohm.
     - gain at every corner.
     - 47.24 V/V at tt, 60.55 at fast_hot and 38.02 at slow_cold, met (first CI), after low-Vt steering switches (36.2 V/V before).
   * - DR9
     - minor
     - An offset from one arm moves one node by the whole 20 mV plus 5 mV, to 0.825 V at 1.7 V.
     - The input range is 0.825 to 1.0 V. Benches put the offset into one arm of the bridge.
     - calibrate at slow_cold and fast_hot.
     - 10.7 uV at slow_cold and 8.7 uV at fast_hot, both at -20 mV, met (first CI).
   * - DR10
     - minor
     - The bench subtracted a reset level that the ADC never sampled.
     - A measurement holds the reset level for one cycle with ref_valid.
     - calibrate takes the residual from the two levels that the ADC samples.
     - Built. 15.0 and 4.0 uV at tt (first CI).
   * - DR11
     - minor
     - An offset-binary coarse DAC draws 1.4 to 2 uA, and the logic's current was left out.
     - Budget of 233 uA with the DAC and the logic.
     - supply_current at tt.
     - 178 uA at tt, met (first CI). The logic is a d_cosim model, so its current is not in the figure.
   * - R1
     - serious
     - The residual is signed, and a residual of -300 uV passes a row with only an upper limit.
     - residual_uv is the magnitude taken after the signed subtraction. The signed value is printed beside it.
     - tests/test_measure.py and tests/test_post.py, with a negative offset that must come out as its magnitude.
     - Built for calibrate and supply_step. The model and drift benches are not built yet, and their figures are listed as magnitudes.
   * - R2
     - serious
     - The smaller of the two coverage directions is a folded figure, so mean - 4 sigma passes at about 3.2 sigma.
     - trim prints the positive and negative coverage. Project rows and goals hold mean - 4 sigma of each to 20 mV.
     - coarse_coverage_positive and coarse_coverage_negative rows, 20 samples, and their goals.
     - Positive 34.72 - 4 x 2.64 = 24.2 mV, negative 37.05 - 4 x 2.75 = 26.1 mV, met (first CI).
   * - DR12
     - serious
     - At slow_cold and +16.95 mV the reset switch had not settled when auto-zero ended, so the comparator stored a level 4.9 mV off after a 264 mV ramp and dropped a coarse bit (301 uV).
     - Auto-zero ends half a cycle after the reset opens, with the current held in vref for that cycle, so the stored level is the level the ramp starts from. A decision takes one cycle more (154 cycles in all).
     - Project rows residual_offset_range (seven offsets, every corner) and stored_level_error (-20, +16.95, +20 mV, every corner, at most 0.08 mV).
     - Residual 11.9 uV at slow_cold and +16.95 mV (was 301 uV), 13.5 uV worst over the 21 offset-range runs; stored level within 0.0077 mV worst, met (CI).
   * - DR13
     - serious
     - With the fine code held at 64 and the coarse units cut off, fast_hot at +11.75 mV ended at fine 127 with 142 uV, and ff, 1.7 V, 85 C at +18 mV with 367 uV.
     - Fine code held at 8 in the coarse search. Coarse units steered between the summing node and a dump node at vref.
     - residual_offset_range at every corner; coarse_step_over_fine_span at every corner and in 20 samples; the ff, 1.7 V, 85 C case in the crossings record.
     - fast_hot +11.75 mV reads 1.5 uV (was 142 uV, CI); ff, 1.7 V, 85 C at +18 mV reads 5.9 uV (was 367 uV, crossings run). Coarse step over fine span 0.428 worst at fast_hot and 0.380 worst of 20 samples, met (CI).
   * - DR14
     - serious
     - A binary fine DAC of 4.4 % units gave fine steps up to 67 uV in mismatch (15 of 20 samples over 25 uV), and 6 of 20 coarse samples had a carry beyond the usable fine span.
     - Fine DAC of three binary bits and fifteen thermometer segments of eight units. Coarse DAC with thermometer-coded upper bits.
     - fine_step_mismatch (8 samples, both offsets); coarse_step_over_fine_span_mismatch (20 samples).
     - Fine step 21.0 uV worst in mismatch (tt +20 mV, sample 5; was 67 uV), coarse step over fine span 0.380 worst of 20 samples, met (CI).
   * - DR15
     - serious
     - The held residual moved 30 uV per 10 mV of supply at slow_cold, through the uncascoded subtractor and reference copies.
     - Wide-swing cascoded PMOS subtractor in trim_core, wide-swing cascodes on every reference copy and the diodes they copy.
     - Project row supply_move (supply_step.shift_uv, at most 10 uV, both offsets, every corner); trim_core's own supply_move row (at most 5 uV); dac_supply_move (at most 5 uV).
     - 5.6 uV per 10 mV worst (slow_cold, -20 mV; was 30 uV); trim_core alone 4.6 uV worst (fast_hot); DACs and reference 4.0 uV worst (fast_hot), met (CI).
   * - DR16
     - serious
     - The noise figure was integrated from 1 Hz, and from 1 mHz it read 33.3 uV at slow_cold.
     - The band starts at 1 mHz with 20 points a decade. The bench prints the figures from 1 Hz and 0.1 Hz beside it.
     - input_noise at every corner and both offsets.
     - 29.18 uV worst from 1 mHz (slow_cold +20 mV), met (CI) with 3 % to spare; 29.13 uV at ff, 1.95 V, -40 C with passives high (crossings run).
   * - DR17
     - serious
     - The measurement tests passed with a 20 us window and with a residual divided by the nominal gain, and the gain and supply arithmetic sat in the decks.
     - Known answers typed in: the noise of a 10 us window from three band edges, a calibration at 38.0 V/V. Gain and supply arithmetic moved into the post-processing. Linearity and noise fail without their offset variable.
     - tests/test_benches.py and tests/test_post.py.
     - Built. The noise test is shown to fail with a 20 us window (20.4 against 25.98 uV) in its own test, and the calibration case reads 63.9 uV instead of 80.0 uV with a nominal gain.
   * - DR18
     - minor
     - Smaller findings: cal_error missed a fine code at its end; the integrating loop gain was taken in the hold state; the supply bench used mid-scale codes; a held cal_start ran three calibrations; the reference level was read as intg rose; the chain defaulted a lost offset to 0 mV.
     - cal_error covers both codes' ends; the stability bench integrates and runs at the calibrated codes; the supply bench calibrates, then measures; starts act on rising edges; levels are sampled mid-cycle; linearity and noise require their offset.
     - Stability rows at +/-20 mV; supply_current_calibrating; tests/test_cal_fsm.py.
     - Integrating margin 68.5 deg worst at the calibrated codes (fast_hot); supply current 192.3 uA in the state that draws most (CI, tt); the start cases pass in Icarus.
   * - DR19
     - serious
     - With the fine code held at its end, a coarse decision turned the wrong way could not be undone.
     - Fine code held at 8, and cal_error when the fine code ends at 0 or 127.
     - tests/test_cal_fsm.py and logic_bench, whose 230 runs turn one decision the wrong way.
     - logic_bench 0 failures of 3,950,704 checks, met (CI). Its planted fault, the fine code held at 0 in the coarse search, gives 30614 failures and is caught (CI).
   * - DR20
     - serious
     - Steering alone leaves about 0.9 LSB sigma at the major coarse carry, 4.6 LSB at four sigma against 3.2 allowed.
     - Upper three coarse bits thermometer-coded (seven segments of 16 units).
     - coarse_step_over_fine_span_mismatch, 20 samples.
     - 0.380 worst of 20 samples against 0.8, met (CI). The model's sweep every 0.05 mV over the same 20 samples reads 23.4 uV worst and no cal_error in the range (CI).
   * - DR21
     - serious
     - Only some of the fine-DAC options brought the worst carry to 0.08 LSB sigma.
     - Four thermometer bits (fifteen segments of eight units) and three binary bits.
     - fine_step_mismatch.
     - 21.0 uV worst of 16 runs against 25 uV, met (CI).
   * - DR22
     - serious
     - Flicker was about 23 uV of the figure, so it rested on the band edge.
     - Larger mirror, triode and subtractor devices in trim_core; degenerated top mirror in the folded-cascode op-amps (the I0 sources carried only 1.3 uV each and kept their area).
     - input_noise from 1 mHz.
     - 29.18 uV worst from 1 mHz (CI). Flicker from 1 mHz fell from 25.3 to 19.2 uV at slow_cold and -20 mV (signoff sim). The datasheet gives the flicker below 1 mHz as a drift of 9.8 uV rms after 1000 s and 19.3 uV after 10^6 s (fast_hot, from the CI noise runs).
   * - DR23
     - minor
     - Mirror B's triode gates at mid-scale make a held code drift with temperature.
     - Mirror B's gates at the level of fine code 27.5, where most calibrations end.
     - The drift bench (stretch rows held_code_cold and held_code_hot).
     - 119.3 uV at -40 C and 109.6 uV at 85 C worst (+20 mV, fine code 12) against 250 uV, met (CI). About 72 uV of the move does not depend on the code, and the code-dependent part vanishes near fine codes 50 to 55 rather than 27.5 (single runs, commit 4583034).
   * - DR24
     - serious
     - CI did not close at the plan's own ceilings.
     - Offset-range rows share the +/-20 mV runs; the supply move comes from supply_step; coarse steps by superposition; DC points without HSPICE mode.
     - The CI wall time and CPU-minutes in the README.
     - 17 minutes on eight cores and 133 CPU-minutes with the model, drift, logic and flow benches (CI). One calibration takes 58 s at tt, 68 s at slow_cold and 74 s at fast_hot, above the plan's 60 s at the two extreme corners, which is listed as open.
   * - DR25
     - minor
     - The supply-move row cannot hold in mismatch, since the op-amps' own offset moves with the ratiometric trim.
     - The row holds 10 uV per 10 mV with nominal devices. The DAC bench prints the mismatch share beside its row.
     - supply_move (nominal devices); dac_supply_move.
     - 5.6 uV worst with nominal devices (CI). The DAC bench's mismatch share is printed (1.7 to 5.3 uV in 20 samples, CI) and gates nothing. The datasheet states the op-amps' share, 8 uV at one sigma and 33 uV at four sigma per 10 mV, as a hand estimate.
   * - DR26
     - minor
     - cal_error flags a few good calibrations beyond +34 mV.
     - None; those offsets lie beyond the coverage that the rows promise.
     - out_of_range_flag at +45 mV; logic_bench's range cases.
     - Asserted at +45 mV (CI). The logic bench checks cal_error at both ends of each code in every case (0 failures, CI).
   * - DR27
     - serious
     - At ff, 1.95 V, -40 C with passives low the gain read 64.17 V/V, and at ss, 1.7 V, 85 C with passives high 35.94 V/V, a spread wider than the window.
     - Both pairings are locked corners (fast_cold, slow_hot). C_int has a 6-bit trim array set by a gain trim that compares R_t C_int with the clock.
     - gain at five corners; project rows gain_trimmed, gain_trimmed_mismatch, untrimmed_gain.
     - Trimmed gain 49.53 V/V at tt and 49.24 V/V at fast_cold, where code 32 reads 65.38 V/V; untrimmed 47.64 V/V at tt (signoff sim, extracted trim_core). Five corners and mismatch: CI.
   * - DR28
     - serious
     - Input noise read 32.45 uV at ss, 1.7 V, 85 C with passives high and +20 mV.
     - R_gm from 70 to 50 kohm with C_int and the coarse unit scaled. The integrator op-amp's and the comparator's own window noise from .noise runs are added to the figure. Design target 27 uV.
     - input_noise and the project row input_noise_target at five corners and both offsets.
     - 25.16 uV at slow_hot and +20 mV, of which the op-amp 9.6 uV and the comparator 6.0 uV (signoff sim). Five corners: CI.
   * - DR29
     - serious
     - The model drew all window noise afresh for every decision and left out the comparator and the integrator; 6.1 and 8.2 % of calibrations at tt ended above 50 uV.
     - Noise below 1 kHz is one draw for a calibration and its reading; the rest, with the op-amp's and comparator's share, is new in each decision. The share above each limit comes from 100,000 calibrations over the offset range.
     - model_noisy_share_typical, model_noisy_share.
     - 0.006 % above 50 uV at tt and 0.004 % at fast_cold, none above 100 uV (signoff sim, model). Five corners: CI.
   * - DR30
     - serious
     - rst_n released 10 ns before a clock edge with cal_start high left busy high with the mode idle.
     - rst_n asserted asynchronously and released through two registers on clk; rst_n constrained as asynchronous in the flow.
     - logic_bench releases rst_n at 20 phases of the clock with every start held high; the flow's slack rows.
     - 0 failures of 7.36 million checks; recovery slack 499.57 / 499.70 ns and removal slack 0.388 / 0.171 ns at the slow / fast corner (signoff sim of logic and flow).
   * - DR31
     - serious
     - With cal_waiting's reset removed, the RTL reset test reported no unknown output.
     - The reset test also runs on the flow's synthesised netlist with the kit's cell models.
     - logic_reset on both; the planted case cal_waiting_unreset.
     - 0 unknown outputs on both. The planted case gives 1450 unknown outputs at gate level and none on the RTL (logic bench on a patched copy). CI runs it as a fault.
   * - DR32
     - moderate
     - The logic bench drove cal_fsm from typed-in weights, the model's search was a second copy of cal_fsm's, and the hold code was typed into six files.
     - model_range runs cal_fsm in Icarus on that run's own DAC tables at every offset of its sweep. The design constants are in rtl/rembric_constants.svh, read by the RTL, by Python and, through build/constants.spice, by the decks.
     - model_range's rtl_mismatches; the constants test.
     - 0 mismatches over 801 offsets at tt and at fast_cold (signoff sim, model with cal_fsm in Icarus). A unit test shows one changed code counted.
   * - DR33
     - moderate
     - Without the kit's HSPICE mode ngspice takes the lower bin for a size on a bin edge; pfet_01v8 20/1 carries 3.2 % more current at ff, 85 C.
     - Sizes off the bin edges and a test that reads each device's bin in both modes.
     - Not built yet; listed in signoff/pending (bin_edge_sizes).
     - Open.
   * - DR34
     - minor
     - trim_core's triode row ends in mirror-unit dummies, so edge effects fall on the two triode devices alone.
     - Dummies of the neighbouring kind at each row end.
     - Not drawn yet; listed in signoff/pending (triode_row_dummies). fine_step_mismatch still holds with the present dummies.
     - Open.
   * - DR35
     - minor
     - A 350 ohm bridge on a shared 10 ohm rail drops the readout's supply by 51 mV, and no bench fed the bridge current through the readout's rail.
     - A calibrate row on a shared-rail fixture; the datasheet states the largest bridge current and rail impedance.
     - residual_offset_shared_rail.
     - 3.73 uV at +20 mV with 350 ohm arms on 10 ohm (signoff sim, tt). Both offsets: CI.
   * - DR36
     - minor
     - A supply-step post that divided by 47.6 V/V passed every test.
     - A known case at 38.0 V/V with a different level at each point.
     - test_supply_step_divides_by_the_measured_gain, shown to fail with a fixed gain.
     - The test fails when the post divides by 47.6 V/V (run on a copy).
   * - DR37
     - minor
     - A code-load run reported an invented stored level of 0.
     - The calibrate post prints the stored-level figure only when both levels were measured.
     - A post test on a load log.
     - The post test on a load log passes; a log with one of the two levels is refused.
   * - DR41
     - minor
     - The pending list named no undrawn block.
     - A pending row names every block that is still a schematic.
     - signoff/pending.
     - undrawn_blocks in signoff/pending names the ten blocks that are schematics.
   * - DR42
     - serious
     - A truncating 7-bit fine search left about 1 % of calibrations above 50 uV at tt with 20 uV of noise a decision.
     - The fine search moves up and down by 32, 16, 8, 4, 4, 2, 2, 1, 1 with a last decision between t and t - 1, and each window holds t - 1 for its first half, so the code ends on the nearest step. Ten fine decisions, 196 cycles.
     - model_noisy_share rows; calibration_cycles; logic_bench's search cases.
     - 196 cycles; 0.006 % of model calibrations above 50 uV at tt (signoff sim). The logic bench recovered 572 injected wrong decisions.
   * - DR43
     - serious
     - Nothing in the gain-trim plan lowered the noise.
     - R_gm of 50 kohm, C_int and its array and the coarse unit scaled by 1.4.
     - input_noise at five corners.
     - See DR28.
   * - DR44
     - serious
     - Five corners took the CI past its CPU ceiling.
     - Offset-range and supply-step rows stay at three corners; the README keeps a table of seconds per bench and corner.
     - The clean-clone CI run.
     - See the README for the CI time of the clean-clone run.
   * - DR45
     - serious
     - The trimmed-gain budget did not close and the search's truncation was not offset.
     - Six bits of unit capacitors, b / a half a step low, the range sized with the array's own corner factors.
     - gain_trimmed, gain_trimmed_mismatch.
     - Trimmed gain 49.53 V/V at tt and 49.24 V/V at fast_cold against 48.5 to 51.5 (signoff sim). Mismatch: CI.
   * - DR46
     - moderate
     - A 0.3 V threshold placed during auto-zero, or with the wrong sign, would switch the comparator's pair fully.
     - The threshold drop sits on the comparator's vref input, switched on in the hold cycle before the latch, with the sign that brings the differential input back near zero.
     - threshold_input_mv.
     - 0.54 mV at tt and 2.32 mV at fast_cold against 20 mV (signoff sim).
   * - DR47
     - minor
     - cal_error cleared at every cal_start; a gain code trimmed at 27 C moves with temperature; I_g could not share iout's switches.
     - Two error flags, each cleared by its own sequence, a load or reset; the datasheet says to trim at the operating temperature; I_g has its own switch pair.
     - logic_bench's flag cases; the datasheet.
     - Flag cases in the logic bench pass (0 failures, signoff sim). The datasheet says the trim runs at the operating temperature.
   * - DR48
     - minor
     - The documents gave no wait after power-up before the first start, nor the vout load that the stability figures need.
     - Datasheet sections 3 and 5.7 and the README's ports state both.
     - startup, stability.
     - Documents only.

The +45 mV case of the calibration logic is covered by the project row
out_of_range_flag, which asserts cal_error at tt (met, CI).
