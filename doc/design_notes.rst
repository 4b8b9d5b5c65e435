.. ===========================================================================
.. design_notes.rst
.. Design failures met while building the readout
.. ===========================================================================

Design notes
============

Each note gives a failure that was met while the first schematics and
benches were built, its cause and its fix. Figures are from the schematic
at tt (1.8 V, 27 C) unless a corner is named.

1 Transconductor side
---------------------

1.1 pfet_01v8 bias diodes outside the bias window
   A pfet_01v8 diode needs 0.93 to 1.1 V of V_SG at 1 uA, which leaves the
   window of vdd - 0.4 V to vdd - 1.0 V that the bias outputs need. Bias
   diodes and current sources were moved to pfet_01v8_lvt. The op-amp's top
   mirror stays pfet_01v8 for matching.

1.2 Op-amp gain read too low
   An open-loop bench closed the DC loop through a 1e6 H inductor, which
   still loaded the output at 1 Hz and read 53 dB instead of 63 dB. The
   inductor is 1e12 H now.

1.3 Starved folded cascode
   Resizing the fold sinks without their reference diode left the output at
   0.06 V. The reference diode is kept at one eighth of the sink width.

1.4 Input pair mismatch
   The kit gives pfet_01v8_lvt a mismatch coefficient of about 10.9 mV um,
   so a 60/1 pair gave 2.7 mV sigma. The pair is 200/2 now, which gave
   1.18 mV sigma in 40 fixed-seed runs of a unity-gain follower.

1.5 Reference loop margin
   The larger input pair loads vfb, and the reference loop fell to about 61
   degrees of phase margin. A 5 kohm zero resistor in series with a larger
   compensation capacitor brought it to 72 degrees in the block bench.

1.6 No model at ss and -40 C
   pfet_01v8 at W = 0.42 um and L = 20 um has no valid parameters at ss and
   -40 C (Pclm is not positive). The start-up pull-up of the bias generator
   is two stacked 0.42/10 devices instead.

1.7 Start-up runs that never started from zero
   ngspice takes a PWL source's DC value for the operating point of a
   transient, so the first start-up runs began already biased. Start-up
   transients run with ``uic`` now, and a run without its kick device stays
   at 6e-6 of the intended current, which shows that the bench can fail.

1.8 R_gm value
   The first segment lengths ignored the kit's 30 C nominal temperature and
   gave 69.89 kohm. The lengths were corrected from a measured run to give
   70.00 kohm.

2 Trim side
-----------

2.1 Multi-finger devices without the kit's start-up file
   nfet_01v8_lvt W = 4, L = 4, nf = 4 stops with "Vsat not positive" when
   ngspice runs without ``ngbehavior=hsa``, because the bin is chosen from
   the total width. Every device has nf = 1 and repeated unit instances.

2.2 Coarse DAC not monotonic
   Drain-induced barrier lowering in weak inversion made the copy that feeds
   the PMOS LSB diode 19 % high, and the 7 to 8 step went negative. A cascode
   and units lengthened from 6 to 12 um fixed it.

2.3 Fine DAC step errors
   Eight units through one minimum switch gave a 3 % dip at the 63 to 64
   step, so switch widths now scale with each bit's units. Driving only the
   output triode gate bowed the step by 3.6 % over the code range. Driving
   the two gates in opposite directions brought the bow to 2.3 %.

2.4 Fine step against fine span
   The fine step grows by about 15 % for 10 % more trim current, more than
   the current alone gives. With a worst step of 20 uV at 4.4 uA the span is
   3.89 coarse steps, short of four. The step was kept, because the largest
   coarse step (17.1 nA) is far below the 62 nA fine span, so the fine range
   still covers the coarse DNL.

2.5 Input noise twice the limit
   The first chain read 49.7 uV of input noise over the window at tt, against
   30 uV, with 44 uV of it 1/f. A per-device breakdown from .noise put 58 % of
   the noise power in trim_core's four triode devices and 23 % in the
   folded-cascode op-amps' fold sinks, whose transconductance was 153 uS
   against 88 uS for the input pair. The triodes went from 2/4 to 10/20 um
   (the kit has no nfet_01v8_lvt longer than 20 um), the mirror units from
   4/4 to 8/8 um, and the sinks from 48/4 to 96/8 um with 12.5 kohm of
   res_high_po in their sources. The chain then read 23.8 uV at +20 mV and
   25.7 uV at -20 mV at tt. The longer triodes lower the change in k per code
   by 9 %, so 128 fine codes now span 3.55 coarse steps. The higher fold nodes
   cost the op-amp its gain below a 0.4 V output (44.8 dB at 0.3 V), so the
   project's output-margin row now measures from 0.4 V.

2.6 Coarse units leaking when switched off
   The first coarse DAC cut its units off with V_GS = 0, and at ff, 1.7 V,
   85 C the off units leaked 35 nA at code 99, so three major steps exceeded
   the usable fine span and the 31 to 32 step went negative. Its carries also
   added the errors of up to 63 units. The coarse DAC now steers each unit
   between the summing node and a dump node that the readout ties to vref,
   so no unit is ever off. It is a unipolar DAC of 127 units of 16.1 nA
   (pfet_01v8 1/20, a diode of 62 units on the 1 uA reference) with a fixed
   sink of 64 units, so code 64 gives zero.
   Bits 0 to 3 are binary and bits 4 to 6 drive seven segments of 16 units
   through a static CMOS decoder in the leaf. A carry now adds at most 31
   unit errors (about 1.9 % each), 0.11 LSB sigma.

2.7 Fine DAC carries
   The binary fine DAC of 4.4 % units summed up to 127 unit errors at its
   63 to 64 carry. It now has three binary bits and fifteen thermometer
   segments of 8 units (bits 3 to 6), and every unit enters the same leg of
   the gate ladder, so the worst carry switches 8 units in and 7 out. The
   units are pfet_01v8 2/20 at 15.6 nA, whose mismatch coefficient is about
   half that of pfet_01v8_lvt, for about 1.5 % sigma and 0.06 LSB sigma at a
   carry. Each leg is four 963 ohm units, so a code still moves each gate by
   60 uV.

2.8 Balance code of the trim mirrors
   Mirror B's triode gates sat at the mid-scale level, while calibrations
   that hold the fine code at 8 during the coarse search end between codes 8
   and about 44. Nine units through eight legs now raise the input gate, so
   the two gates of mirror A meet at code 27.5, and mirror B's gates sit at
   that level (12 units through eight legs).

2.9 Multi-finger DAC units
   Each segment is one device of 8 or 16 fingers of the unit width, so that
   its mismatch is that of its units and the netlist stays short. A copy of
   the fine DAC with every unit as its own instance made each chain point
   60 % slower, and a 1 um wide pfet_01v8 instance carried 2.7 times the
   current per width of an 8 um one. Such devices need the kit's binning by
   finger width, which ngspice applies with ``wnflag`` set (see 7.2). The
   kit scales its corner shift of V_T with the total width, so at ss the
   segments carry a few percent more per unit than the binary bits, and the
   carries read 19.1 uV against 18.1 uV for the 0 to 1 step at slow_cold and
   +20 mV.

2.10 Reference copies moving with vdd
   The NMOS copies of I_ref had their drains at the DAC and I0 diodes, which
   follow vdd, and drifted 0.5 % from 1.7 to 1.95 V. Every copy, and the
   PMOS copy MPC, now has a wide-swing cascode, and the diodes that they copy
   have the same cascode, so that diode and copy see the same drain voltage.
   Cascoding only the copies left them at 0.15 V, in the knee, where a few
   mV of cascode source shift gave 90 ppm per 10 mV. The NMOS cascode
   sources are at 0.45 V now. A first bias that took the PMOS cascode's
   current from nd alone never started at ss, 1.7 V, -40 C, because the
   cascodes blocked the current that would have biased them. A 1.2 Mohm leak
   from vcp now turns them on first. The copies now drift 0.031 % from 1.7
   to 1.95 V.

2.11 Coarse dump and the chain benches
   The chain benches read the current that the readout sends into vref,
   which now also carries the dumped coarse units, so the coarse search saw
   a constant current. A 0 V probe on the dump in the readout lets the trim
   bench and the searches take the dump out.

2.12 Trim bench time
   With the new DACs every chain point took 3 to 4 s, all of it gmin
   stepping, even when the code did not change between points. The trim
   bench first measured only the 15 carries and every kind of step inside
   the first segment (35 codes, 132 s a run), and holds the coarse code that
   cancels the bridge offset instead of searching for it, because the fine
   step depends on I0 - I_R alone. Once each DC point started from the last
   (7.2), the whole 128-code sweep took 10 s, and the bench sweeps every code
   again. The coverage runs at zero offset make no fine sweep.

3 Integrator side
-----------------

3.1 Op-amp gain and margin
   With 1 um loads the gain was 67 dB. Longer loads, output device and input
   pair gave 73 dB but only 45 degrees of margin. A 3.2 pF Miller capacitor
   and a longer zero resistor restore 76 degrees.

3.2 Slow reset at ss, 1.7 V, -40 C
   Minimum reset switches took 1.63 us into 6 pF. The reset gate is 1/2 um
   now, and settles in 1.10 us with about 0.01 mV of charge injection.

3.3 Comparator kept its last decision
   A NAND SR latch loaded the StrongARM outputs according to its own state,
   so 0.2 mV decisions stuck at the previous result. Matched inverter buffers
   and a NOR SR latch fixed it.

3.4 Kickback at ss, 1.7 V, -40 C
   With one preamp stage, about 15 mV of kickback onto the floating latch
   inputs swamped the 2 mV signal. A second auto-zeroed stage puts about
   20 mV at the latch for 0.2 mV at the input.

3.5 Auto-zero switches too weak when cold
   Regular-Vt switches hardly conducted at a 1.0 V reset level at ss and
   -40 C, and each decision then depended on the last. The switches are
   nfet_01v8_lvt and the reset level is about 0.7 V.

3.6 Comparator idle current
   The narrow-width effect made a W = 1 um diode copy into W = 10 um tails
   as 12.6 uA instead of 10 uA. A 2 um diode and 14 um tails bring the
   comparator to 19.5 uA.

3.7 Gain lost in the steering switches at slow_cold
   The gain read 36.2 V/V at ss, 1.7 V, -40 C against 37.5, while the
   passives alone allow 38.5. The mirrors' small-signal gains were 0.990
   and the subtractor's 0.995 there, so the loss was elsewhere. The
   standard-Vt steering switches had 0.8 V of gate drive at 0.9 V nodes and
   measured about 1.2 Mohm as a pair, so iout swung by up to 80 mV during a
   window and the trim side's and coarse DAC's output conductance (about
   93 nS at code 28) took 5 to 10 % of the current. The switches are
   nfet_01v8_lvt 0.42/0.15 and pfet_01v8_lvt 0.84/0.35 now, about 29 kohm
   as a pair, and the gain reads 38.0 V/V at slow_cold with tt and fast_hot
   unchanged. The same cause gave the 0.75 % nonlinearity at slow_cold,
   which reads 0.0006 % now. The gain cannot reach 39 V/V at slow_cold while
   fast_hot stays under 61 V/V, because R_gm C_int alone spreads by a factor
   of 1.58 between those corners.

3.8 Reset level short at slow_cold
   The standard-Vt reset switch left vout 21 to 23 mV short of the reset
   level after its 2 us at ss, 1.7 V, -40 C. Its NMOS is nfet_01v8_lvt now,
   and the level settles to within 0.2 mV.

4 Logic and benches
-------------------

4.1 Double clock edges in the cosimulation
   An adc_bridge with a band between in_low and in_high passes an unknown
   state while the clock crosses the band, and Icarus counts 0 to x and x to
   1 as two rising edges. Calibrations ended after 115 cycles instead of 140.
   Both thresholds are vdd / 2 now.

4.2 Step back across a logic event
   One calibration at slow_cold and +20 mV stopped with "time reversal in
   Icarus Shim VPI": ngspice rejected a timestep after Icarus had run 0.17 ns
   ahead to an output event at a falling clock edge, and the shim reports any
   step back longer than one tick of the Verilog precision, then 1 ps. The
   logic's time precision is 10 ns now, which the 1 MHz sequence does not
   notice, and the same run completes.

4.3 Loop gains read through the input
   The chain fixture gave its signal source an AC value of 1 for .noise, so
   every AC run of the stability bench moved the bridge input too, and the
   transconductor loops read a loop gain of 1.6. The AC value is set only in
   the noise run.

4.4 Balanced latch in an operating point
   An operating point leaves the comparator's SR latch and its offset storage
   nodes balanced, which draws about 48 uA more than the resolved latch. The
   start-up bench therefore compares the beta multiplier's and the
   reference's own resistor voltages, and the DC benches hold the comparator
   in auto-zero so that its storage nodes have a DC path.

4.5 Slow transients
   The step argument of ngspice's tran also caps the internal timestep, so a
   5 ns step forced 130,000 points on a 640 us run. Benches use a step of
   50 ns or more and let the breakpoints of the sources shorten it.

4.6 Fine sweep not settled in a transient
   A transient sweep of the fine code read a worst step of 24.5 uV and a
   smallest of 6.8 uV at -20 mV, because the default tolerances leave
   errors of several nA on a 4 uA current. The fine code is now decoded from
   one bench voltage and stepped in a DC sweep, which gives 15.3 to 15.7 uV.

4.7 Slow operating points of the chain
   Every operating point and every DC sweep point of the chain needed gmin
   stepping and took 1.5 to 2.5 s. Removing blocks one at a time did not
   find a culprit. The cause was ngspice's HSPICE mode, which solves every
   sweep point from scratch, and the points now take a few iterations (7.2).

5 trim_core cascode, noise area and layout
------------------------------------------

The PMOS subtractor is a wide-swing cascode biased by its own input current.
That current flows through RB (res_high_po, 40 kohm, the same 0.69 x 83.8 um
bar as RPI and RPO), so the cascode gates (pc) sit about 0.17 V below the
mirror gates (pb) and MPI and MPO see the same drain voltage. Mirror and
subtractor devices have 2.5 times their former gate area at the same W/L,
and each triode device is two 15.8/15.8 um devices in series, which keeps
the L/W of one 10/20 device. The layout is drawn by ``layout/trim_core.tcl``
and judged by ``signoff/trim_core.toml``.

The table below gives the block figures. Block figures come from trim_core
with the real fine DAC at code 64, drains at 4 uA and 4 +/- 0.3 uA, and the
summing node held at 0.9 V. Currents are referred to the input through
35 kohm.

=========================================  ==================  ==================
Figure                                     Before              Now
=========================================  ==================  ==================
Supply move per 10 mV, worst corner        0.58 nA (20.3 uV)   0.131 nA (4.6 uV)
Flicker from 1 mHz, slow_cold              20.0 uV             13.3 uV
White, slow_cold                           13.8 uV             13.5 uV
k per code, tt                             1.1171e-4           1.1190e-4
Largest fine step, tt, +0.3 uA             18.18 uV            18.33 uV
DRC errors, LVS                            not drawn           0, match
Wiring capacitance, all nets               estimated 35 fF     1728 fF
=========================================  ==================  ==================

The supply move was 0.58 nA before at slow_cold and is 0.131 nA now at
fast_hot, the worst corner of each. Flicker and white noise are from 1 mHz,
over the 10 us window, at slow_cold with 4.3 uA into in_fix.

Headroom at slow_cold (ss, 1.7 V, -40 C) is 84 to 109 mV of V_DS beyond
V_DSAT for MPO, 0.27 to 0.34 V for the output cascode and 53 to 116 mV for
MCB. At fast_hot MPO keeps only 9 to 25 mV beyond the simulator's V_DSAT.

5.1 Cascode sink out of saturation at slow_cold
   The first wide-swing version kept the subtractor units at W/L = 1. Their
   V_SG of about 0.96 V at ss and -40 C put pc at 0.28 V, below what MCB
   needs above cb, and the summing current moved 2.4 nA per 10 mV. Units of
   12.65/3.16 um (W/L = 4, same area) lower V_SG by about 0.1 V.

5.2 Body effect in the subtractor cascode
   With their bodies on vdd, the cascodes needed about 0.05 V more V_SG than
   MPI, and MPO left saturation at fast_hot (0.19 to 0.26 nA per 10 mV). The
   cascodes now sit in wells of their own, tied to their sources.

5.3 Triodes set the flicker once the mirrors grew
   After the mirror units alone grew, a per-device .noise at 1 Hz put most
   of trim_core's output noise in the four triode devices, which were
   already at the kit's longest nfet_01v8_lvt (20 um). Each triode is now
   two devices in series at the same total L/W, which gives 2.5 times the
   area and moves k per code by +0.2 %.

5.4 Split cascodes are not the same device
   Splitting the 16/1 NMOS cascodes into two 8/1 halves for the array
   raised cb through the narrow-width shift, and MCB kept only 19 mV of
   margin at slow_cold (0.18 nA per 10 mV). RB was shortened from 100 um to
   83.8 um to give it back.

5.5 Integer lengths in the layout script
   Tcl divides integers as integers, so the 1 um cascodes had their gate and
   drain stubs 0.145 um apart, and LVS found out, vcas and pc shorted. The
   script converts every size to a real number.

5.6 Mirror pole and the noise bench
   The larger gates lower mirror A's bandwidth from 4.1 MHz to 1.7 MHz at
   slow_cold (trim_core alone, current into in_trim). The noise bench refers noise to the input
   through the gain at each frequency, so the density above 1 MHz rises
   (1.76 against 0.37 uV/rtHz at 10 MHz at slow_cold, -20 mV) and the figure
   from 1 Hz reads 27.0 uV against 26.7 uV, while the figure from 1 mHz falls
   from 33.3 to 31.1 uV.


6 Calibration sequence
----------------------

Every decision of cal_fsm resets the integrator for two cycles, holds the
released level with the current steered into vref for one cycle, integrates
for N cycles (4 coarse, 10 fine) and holds for the latch. Auto-zero runs from
half a cycle into the reset to half a cycle after the reset opens. A
calibration takes 7 x 8 + 7 x 14 = 154 cycles from the clock edge that takes
cal_start to the rise of cal_done. The coarse code is final 56 cycles after
that edge.

The table below gives what each start does. Each start acts on its rising
edge only, so a level held high starts one sequence.

=================  ==========================================================
State              Rising edge of cal_start, code_load or meas_start
=================  ==========================================================
Idle               Starts at once. Calibration comes first, then a code
                   load, then a measurement, when edges arrive together.
Calibrating        Kept and served when the calibration ends, in the same
                   order. A second edge of the same start is merged.
Measuring          As while calibrating.
=================  ==========================================================

code_in is captured on the code_load edge, so a load that waits for a
sequence to end uses the code given with its edge. cal_error is asserted when
a calibration ends with the coarse code at 0 or 127 or the fine code at 0 or
127, and the code is kept.

6.1 Stored level short of the ramp's start at slow_cold
   Auto-zero ended half a cycle before the reset switch opened. At ss, 1.7 V,
   -40 C the switch is about 95 kohm into 6 pF, so after the first coarse
   ramp vout was still moving when the comparator stored it, and calibrations
   at +16.80 to +17.10 mV dropped a coarse bit (151 to 451 uV residual).
   Auto-zero now ends half a cycle after the reset opens, and the current
   stays steered into vref for the whole cycle after the release. The
   comparator then stores the level from which the ramp starts, the reset
   switch's charge injection included, however far the reset has settled.
   The table below gives the whole readout's move of vout - vref between
   the end of auto-zero and 50 ns before the second decision's ramp, after
   the first coarse ramp. The limit is 80 uV.

   =========  ==========  ===========  ==========  ================
   Corner     Offset      First ramp   Move        Residual offset
   =========  ==========  ===========  ==========  ================
   tt         +20 mV      0.396 V      1.4 uV      0.3 uV
   slow_cold  +16.95 mV   0.277 V      0.9 uV      14.1 uV
   fast_hot   +20 mV      0.442 V      1.6 uV      6.5 uV
   =========  ==========  ===========  ==========  ================

   At slow_cold vout was still 4.7 mV from vref when auto-zero ended, and
   the decision was right. The reset switch was left at its size, because
   its residual now moves only the level that each ramp starts from.

6.2 Steering edge in every ramp
   The steering switches inject about 0.14 mV onto vout at tt when intg
   rises. This enters every decision and the measurement in the same way,
   so the calibration nulls it with the offset. A stored-level check must
   read vout before the intg edge.

6.3 Fine code held at 8 during the coarse search
   With the fine code at 64 during the coarse search, only codes 64 to 127
   could cover the coarse remainder, and fast_hot at +11.75 mV ended at fine
   127 with 142 uV. The fine code is now held at 8, where a higher fine code
   moves the ramp the same way as a higher coarse code, and the fine search
   runs over 0 to 127. The codes below 8 undo a coarse decision turned the
   wrong way. The same case now ends at coarse 81, fine 34 and 15.6 uV.

6.4 Integrating loop gain taken in the hold state
   The stability bench set intg with ``alter vintg dc = $&v(vdd)`` after the
   AC runs. v(vdd) then came from the AC plot and was 0 V, so the
   integrating case ran with the current steered into vref. The supply is now
   read from the first operating point. The bench prints the control levels
   of the integrating point, and the post-processing rejects a run in which
   rst is not low or intg not high.

6.5 Loop gains at the calibrated codes
   The stability bench held both codes at mid-scale. It now finds the codes
   for its bridge offset (offset_mv, 0 mV by default) by a DC search in the
   order of cal_fsm, with the fine code at 8 for the coarse bits. The
   decision is the sign of the current that the chain draws from vref. At
   +/-20 mV the search gave the codes of the transient calibration at tt,
   slow_cold and fast_hot, or a fine code one away. The 14 operating points
   add about 17 s to each run.

6.6 Unknown-state check in Icarus
   Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known
   outputs. The cal_fsm testbench reduces the outputs with an exclusive OR
   and compares the result with x instead.


7 Noise, DC sweeps and run time
-------------------------------

7.1 Flicker from the op-amps' top mirror
   The noise from 1 mHz read 33.3 uV at slow_cold and -20 mV (21.7 uV white,
   25.3 uV flicker). A .noise breakdown of the chain from 1 mHz to 10 Hz put
   17.3 uV of the flicker in trim_core, 9.6 uV in the transconductor (9.0 uV
   of it in the four pfet_01v8 top-mirror devices of the two folded-cascode
   op-amps), 8.2 uV in the coarse DAC (7.2 uV in its sink bias diode) and
   only 1.27 uV in each I0 source, so the I0 sources kept their area. The
   top-mirror devices got 20 kohm of res_high_po in their sources (0.06 V at
   3 uA) and the cascode bias diode a matched 60 kohm, which took the figure
   to 31.1 uV and the op-amp's gain at a 1.4 V output at 1.7 V from 57.9 to
   56.1 dB. A 40 kohm version cost 0.12 V of top swing and was dropped. With
   trim_core's larger devices and the new DACs the figure is 28.2 uV at
   slow_cold (signoff sim, schematic with trim_core extracted).

7.2 HSPICE mode and DC sweeps
   In HSPICE compatibility mode ngspice solves every point of a DC sweep
   from scratch, and every point of this readout needs gmin stepping, about
   3000 Newton iterations. A folded-cascode op-amp alone showed it, and the
   same sweep without the mode converged in a few iterations a point. The
   configuration's .spiceinit lines now unset ngbehavior and set wnflag,
   which keeps the kit's binning of multi-finger devices by finger width.
   The same calibration deck at tt and +20 mV in both modes gave the same
   codes and held levels within 1.7 uV at vout, and took 58 s against 71 s.
   A sweep of all 128 fine codes took 10 s against about 6 minutes.

7.3 Sweep points that stop short
   Starting each point from the last, the default reltol of 1e-3 let Newton
   stop a few pA short at every eighth fine code, so the sweep showed steps
   of 464 and 528 pA beside 496 pA, a pattern that grew with the code and
   looked like a bit weight. The chain benches run at reltol 1e-5, at no
   extra cost, and the steps are then 495.9 to 506.8 pA over the whole
   range.

7.4 Searches that counted the dumped coarse current
   The stability bench's code search read the current of vvref, which also
   carries the coarse units dumped into vref, and found codes 0 and 0 at
   fast_hot and +20 mV, where the integrating loop then saturated. The
   search subtracts the dump probe's current now, as the chain benches do,
   and finds coarse 97, fine 8.

7.5 Calibration run time
   One whole-readout calibration took 47 s at tt on the first circuit, 72 to
   80 s with the segmented fine DAC (192 devices against 78) and the longer
   sequence, and 58 s at tt, 68 s at slow_cold and 74 s at fast_hot without
   HSPICE mode (signoff sim at +20 mV, one thread). Two more attempts at
   fast_hot and +20 mV changed nothing useful: KLU took 80.5 s against
   73.6 s, and a tran step of 200 ns instead of 50 ns took 73.8 s with the
   same figures, because the clock and logic edges set the time points
   (about 16,500 over 186 us) and the device evaluations take two thirds of
   the time. The plan's 60 s is not met at the two extreme corners, and the
   figure is listed as open.

7.6 Supply bench without a transient
   The supply bench first gave its stop time as an expression on a .tran
   line and ran it from the control block, which signoff's deck handling
   turned into an unknown .run card, so both supply rows had no value in a
   whole run. The transient is now written in the control block with its
   stop time, 16 us after the measurement starts.

8 Model, drift and logic
------------------------

8.1 Fine sweeps that need gmin stepping at slow_cold
   At slow_cold almost every point of a fine-code DC sweep needs dynamic
   gmin stepping, about 3.5 s a point: the trim bench's sweep at -20 mV took
   7.6 minutes with 126 steppings in the CI run on commit 3eb0c0a, and a search that took its fine currents
   from one sweep instead of seven operating points ran for minutes where
   it had taken seconds at tt. A binary-only sweep of codes 8 to 15 fails
   the same way, with the comparator or the integrator removed, and with
   the summing node held by a 0 V probe. trim_core with the fine DAC alone,
   and bias, reference and transconductor alone, converge from point to
   point. itl2 of 500 and 2000, gminfactor of 100, rshunt, KLU and reltol
   of 1e-4 did not help, and the cause was not found. The searches keep
   their coarse sweep and take each fine trial by operating point, and the
   model takes its fine currents from 24 codes (8.2).

8.2 Fine currents from segments and binary codes
   The model's first bench swept all 128 fine codes. It now runs the 16
   segment codes, the binary codes 0 to 7 and code 127, and scales each
   binary increment by the slope of a cubic through the segment codes.
   Over the 22 fine sweeps of the CI run on commit 3eb0c0a (three corners
   and 16 mismatch samples at both offsets) the rebuilt currents lie within
   1.13 uV of the swept ones, and code 71, run on its own, checks each
   run.

8.3 Fine currents at the ends of the offset range
   The range bench first swept every fine code at -20, 0 and +20 mV. A
   single fine sweep at 0 mV scaled by the fine span's ratio gives every
   code at +/-20 mV within 0.13 uV (tt, signoff sim of the range bench with
   all three sweeps), because every fine current from
   code 8 moves with mirror A's current. The span is now taken at three
   offsets.

8.4 Planted fault that the search survived
   A fine-DAC segment with its two steering gates swapped moved the largest
   fine step to 238 uV, but the model's worst residual over the range stayed
   at 17.9 uV: the search still reaches every level, because the codes below
   the segment then hold the levels above it. The planted circuit fault is
   an oversized binary bit instead, which leaves four levels of every
   segment unreached (86.1 uV at tt, against 50 uV). Both figures come from
   signoff sim of the range bench on a patched copy.

8.5 Bisection variables of the decision bench
   ngspice refused ``let const.name = ...`` for a vector that did not exist
   yet, so the first decision bench altered its test source to nothing. The
   control block creates every variable in the const plot before the loop.

8.6 Measure names in a loop
   ngspice does not expand a variable inside a measure name in a foreach
   loop (``ref$window_s`` stays as it is), and a measure that fails keeps
   the previous window's value. The linearity sweep gives each window's
   measures their own names, with the index at the end, and its
   post-processing refuses windows that are not in time order.

8.7 Held-code drift away from mirror B's level
   The drift bench's held residuals were 119 uV at -40 C and 110 uV at
   85 C at +20 mV (fine code 12, signoff sim on commit 4583034). Held at 0 mV, coarse 64 and fine 27, where
   mirror A matches mirror B, the offset still moves by -72 uV and +75 uV,
   so part of the drift does not depend on the code, and the part that does
   (about 16 % of a fine step a code) vanishes near fine codes 50 to 55, not
   at 27.5. The same shifts appear in the DC chain alone within 0.3 uV, so
   the integrator and timing play no part. Both figures are inside the
   stretch rows' 250 uV, and the code-independent part is not traced to a
   device.

8.8 Fault runs of a whole configuration
   ``signoff run --only faults`` first runs every row clean, which is a
   whole run of the configuration. The logic fault was shown on a patched
   copy with the logic bench alone (failures = 30614), and the whole run
   judges it.

9 Gain trim, noise and the centred search
-----------------------------------------

9.1 Gain outside its window where passives cross temperature
   With res and cap low at ff, 1.95 V, -40 C the gain read 64.17 V/V, and
   with both high at ss, 1.7 V, 85 C it read 35.94 V/V, a spread of 1.79
   against the window's 1.67, so no nominal C_int fits. C_int now has a
   6-bit binary array that a gain trim sets against the clock, with R_t
   built from 16 segments of R_gm. The trimmed gain read 49.24 V/V at
   fast_cold (``signoff sim`` of the gain bench, schematic with trim_core
   extracted), where the untrimmed code 32 reads 65.38 V/V.

9.2 Reset loop loaded by the clear trim bits
   The first array held the bottoms of clear bits on vref in every phase.
   With the reset switch closed, those units hang between vout and vref
   and load the op-amp, so the reset loop's margin fell to 50.7 degrees at
   code 32 and 41.3 degrees at code 0 at fast_cold (``signoff sim`` of the
   stability bench). Every bit is now switched to vout while rst is high,
   which shorts the whole array in reset. A clear bit returns to vref on
   the edge that opens the reset switch, half a cycle before auto-zero
   ends, so its charge is in the stored level.

9.3 Noise above 100 kHz referred point by point
   ngspice refers the output noise to the input at every frequency, but the
   chain's own gain falls above about 100 kHz while the integrator sums its
   output current at every frequency. Point by point the input noise was
   overstated there. The noise bench now refers the output noise by the
   chain's gain at its lowest frequencies, checked flat over three points.

9.4 Icarus limits in the logic
   Icarus 13 rejects array parameters, so the fine search's moves are 8-bit
   fields of one vector in rtl/rembric_constants.svh. vvp crashed when
   ``$fscanf`` wrote into an output of an automatic task, so the
   table-driven readout reads through one module variable.

9.5 Unreset register seen only at gate level
   With cal_waiting's reset removed, the RTL reset test counted no unknown
   output, because synthesis keeps such a register holding its value
   through reset and Icarus takes the else branch of an unknown condition.
   On the flow's synthesised netlist with the kit's cell models the same
   patch gave 1450 unknown outputs (logic bench on a patched copy). The
   reset test now runs on both.

9.6 Reset bound stops at the synchroniser
   OpenSTA does not time through the registers' clear arcs, so the bound
   on rst_n reaches only the two synchroniser registers. The release of
   every other register is covered by the flow's recovery and removal
   slack.

9.7 Calibration time with ten fine decisions
   The centred fine search has ten decisions, so a calibration is 196
   cycles and one whole-readout calibration took 98 to 114 s on one
   thread at tt, slow_hot and fast_cold (``signoff sim``, with other runs
   on the machine). The plan's 60 s is listed as open.
