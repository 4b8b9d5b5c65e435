.. ===========================================================================
.. datasheet.rst
.. Rembric bridge readout, datasheet
.. ===========================================================================

Rembric bridge readout
======================

1 Description
-------------

Rembric reads a resistive strain or pressure bridge for a SKY130
microcontroller. The bridge is excited from the chip's 1.7 to 1.95 V rail.
At start-up the readout cancels up to +/-20 mV of bridge offset, plus its
own offset, by a two-step calibration: a 7-bit coarse current DAC first,
then a 7-bit fine trim that sets the gain of a triode-degenerated mirror.
Each measurement then integrates the bridge signal over a 10 us window, and
the microcontroller's own ADC samples the held result.

Each bridge node drives a folded-cascode op-amp that holds the source of a
pfet_01v8_lvt follower at the node. R_gm (res_high_po, 50 kohm) between the
two follower sources turns the bridge voltage into a current, the follower
drains carry I0 - I_R and I0 + I_R with I0 = 4 uA, and two NMOS mirrors and
a cascoded PMOS subtractor deliver the difference to the integrator's
summing node. Mirror A's gain is trimmed by the fine DAC, and the coarse DAC
adds or steers away up to 127 units of 22.2 nA. A two-stage op-amp
integrates the current on C_int, a fixed 4.95 pF and a 6-bit array of
107 fF cap_mim_m3_1 units, and an auto-zeroed comparator tells the
calibration logic (cal_fsm, a SystemVerilog successive-approximation
sequencer) which way the integrator ramped. The reference currents are
fractions of vdd, so the correction follows the bridge when the supply
moves.

The gain is set by a gain trim. It steers a copy of the reference current
into the integrator for one window and compares the ramp with the drop of
a second copy across R_t, a resistor of the same segments as R_gm. The
array code that the trim finds makes the gain a ratio of currents and of
resistors, about 50 V/V at every corner. R_gm moves with temperature and
the capacitors do not, so the trim should be run at start-up, at the
operating temperature. A code trimmed at 27 C moves the gain by about
-3.4 % at 85 C and +2.8 % at -40 C.

2 Ports
-------

The readout's ports are listed below. All digital ports are 1.8 V CMOS
levels.

==========================  =========  ========================================================
Port                        Direction  Function
==========================  =========  ========================================================
vdd, vss                    supply     1.7 to 1.95 V at the readout's pins, shared with the bridge
inp, inn                    input      Bridge outputs, 0.825 to 1.0 V
vref                        input      0.9 V, integrator reset level and coarse dump
clk                         input      1 MHz clock
rst_n                       input      Reset, active low, asserted at once, released on clk
cal_start                   input      Starts an offset calibration on its rising edge
gain_start                  input      Starts a gain trim on its rising edge
meas_start                  input      Starts one measurement on its rising edge
code_load, code_in[19:0]    input      Loads stored codes on the rising edge of code_load
vout                        output     Integrator output, to the microcontroller's ADC
cal_done                    output     Calibration finished, or codes loaded
gain_done                   output     Gain trim finished, or codes loaded
cal_error                   output     A code ended at the end of its range (see below)
busy                        output     A sequence is running
ref_valid                   output     vout holds the reset level (ADC sample 1)
valid                       output     vout holds the end of the window (ADC sample 2)
code_out[19:0]              output     Gain code in bits 19 to 14, coarse in 13 to 7, fine in 6 to 0
==========================  =========  ========================================================

3 Timing for the microcontroller
--------------------------------

Every input but rst_n is sampled on the rising edge of clk, and a start
acts on its rising edge only. A start that arrives while a sequence runs is
kept and served when the sequence ends, in the order calibration, gain
trim, code load, measurement. rst_n is released through two registers on
clk, so every register leaves reset on the same edge. Start the first
sequence no earlier than 50 us after vdd has reached its level: the bias
and the references settle in that time, and a calibration started earlier
can end on wrong codes with cal_error set. The start-up bench reads the
bias and the reference loop 50 us after a 10 us ramp from 0 V (section
5.7); it starts no sequence. The sequences take the clock cycles given
below.

=====================  ===========  ======================================================
Sequence               Cycles       Outputs
=====================  ===========  ======================================================
Offset calibration     196          busy high; cal_done at the end
Gain trim              84           busy high; gain_done at the end
Code load              1            cal_done and gain_done high, both error flags cleared
Measurement            13           ref_valid in cycle 3, valid from cycle 14 on
=====================  ===========  ======================================================

An offset calibration runs seven coarse decisions with 4-cycle windows and
the fine code held at 8, then ten fine decisions with 10-cycle windows. The
fine search moves its trial code up or down by 32, 16, 8, 4, 4, 2, 2, 1
and 1 and ends with a decision between the trial and the code below. Each
fine window holds the code below the trial for its first five cycles, so
the search ends on the fine code nearest the balance, and the repeated
moves undo a decision that noise turned. Each decision resets the
integrator for two cycles, releases it for one cycle while the comparator's
auto-zero ends half a cycle after the reset opens, integrates, and holds
for one cycle while the comparator latches.

A gain trim runs six decisions of 14 cycles on the gain code, from its top
bit. The bridge path is held on vref, the trim current ramps the
integrator for 10 cycles, and the threshold across R_t is switched onto the
comparator's reference input for the hold cycle only. A bit is kept while
the ramp passes the threshold, so the trim ends on the largest C_int below
its target. The offset calibration reads the sign of a ramp only, so the
two sequences can run in either order.

A measurement resets the integrator for two cycles and then releases it.
vout holds the reset level while ref_valid is high, for one cycle, and the
ADC takes its first sample then. The integrator then integrates for 10
cycles and holds, and valid rises. The ADC takes its second sample while
valid is high; vout holds until the next sequence starts. The benches
sample 0.5 us after ref_valid rises and 0.9 us after valid rises, into an
ADC input of 1 pF on vout and 5 pF through 1 kohm. The stability figures
hold with that input connected to vout at all times, also while the ADC is
not sampling; with 1 pF alone on vout the integrator's margin falls below
55 deg (section 5.7). The bridge's input-referred signal is

    v_in = (v_valid - v_ref) / G

with G the trimmed gain over the window (section 5.2).

Stored codes can be loaded with code_load instead of trimming and
calibrating, for example ones found at an earlier start-up. cal_error is
the OR of two flags. The offset flag is set when the coarse or the fine
code ends at 0 or 127, and the gain flag when the gain code ends at 0 or
63. Each flag is cleared only by its own sequence, a code load or reset,
and the codes are kept.

4 Operating conditions
----------------------

The readout is specified over the conditions below. The five corners of
the results are tt (1.8 V, 27 C, typical passives), slow_cold (ss, 1.7 V,
-40 C, passives high), fast_hot (ff, 1.95 V, 85 C, passives low), slow_hot
(ss, 1.7 V, 85 C, passives high) and fast_cold (ff, 1.95 V, -40 C, passives
low). The last two are the extremes of R_gm times C_int.

==============================  ==================================
Condition                       Range
==============================  ==================================
Supply vdd                      1.7 to 1.95 V
Temperature                     -40 to 85 C
Bridge offset calibrated        -20 to +20 mV, plus the own offset
Bridge signal, linear range     -5 to +5 mV
Clock                           1 MHz
vref                            0.9 V
Bridge on the readout's rail    5.1 mA through 10 ohm (350 ohm arms)
==============================  ==================================

The supply range applies at the readout's pins. Where the bridge shares
the readout's rail, its current times the rail's impedance must leave the
pins inside 1.7 to 1.95 V. The largest case that was run, a 350 ohm bridge
(5.1 mA) on 10 ohm of rail, puts the pins 51 mV below the source.

5 Electrical characteristics
----------------------------

Unless a figure names another run, it comes from the whole ``signoff run``
of ``signoff/rembric.toml`` in CI on a clean clone of commit b2fd880 (calibration figures from single signoff sim runs, see the README). In
that run trim_core is simulated from its extracted layout (wiring
capacitance) and every other block from its schematic, and mismatch runs
use fixed seeds at tt. Residuals from transients are noiseless, because
ngspice's devices are silent in transient. Figures marked "model" come from
the error-and-noise model (section 6), whose parameters are block
simulations of the same run. The noise figures are estimates from .noise.

5.1 Offset calibration
~~~~~~~~~~~~~~~~~~~~~~

The residual offset is the input-referred result of a measurement at zero
signal after a whole-readout calibration with cal_fsm in the loop. The table
gives it with the calibration's other figures.

==============================================  ===============  ===============================================
Figure                                          Limit            Result, run
==============================================  ===============  ===============================================
Residual offset, tt, +/-20 mV (noiseless)       <= 50 uV         3.50 uV (-20 mV), 0.32 uV (+20 mV), sim, calibrate
Residual offset, five corners, +/-20 mV         <= 100 uV        0.24 uV (slow_hot, +20 mV), 1.22 uV (fast_cold, -20 mV), sim, calibrate
Residual offset at 7 offsets, three corners     <= 100 uV        not measured in that run, calibrate
Residual offset, 8 mismatch samples each way    <= 100 uV        not measured in that run, calibrate
Residual offset, bridge on a 10 ohm rail, tt    <= 50 uV         2.38 uV (-20 mV), 3.73 uV (+20 mV), sim, calibrate
Residual offset, every 0.05 mV, five corners    <= 100 uV        12.3 uV worst of five corners and 20 samples, model
Noisy calibrations above 50 uV, tt              <= 0.3 %         0.006 % of 100,000, model
Noisy calibrations above 100 uV, five corners   <= 0.3 %         0.000 % (0.011 % above 50 uV at slow_hot) of 100,000, model
Calibration time                                <= 200 cycles    196.3 cycles, calibrate
Largest fine step, input-referred               <= 25 uV         18.5 uV (fast_cold, +20 mV), trim
Largest fine step, 8 samples each way           <= 25 uV         15.4 uV worst, trim
Coarse coverage, smaller direction              >= 20 mV         33.7 mV (slow_hot), trim
Coarse coverage, mean - 4 sigma, 20 samples     >= 20 mV         29.9 mV (positive 28.4, negative 29.1), trim
Largest coarse step over the fine span          <= 0.8           0.588 worst (corners and 20 samples), dac_steps
cal_error at +45 mV                             asserted         not measured in that run (tt), range
==============================================  ===============  ===============================================

The noisy shares come from 100,000 model calibrations at each corner with
the bridge offset drawn evenly over +/-20 mV and a fixed seed. Flicker below
1 kHz is one draw for a calibration and the reading after it, and the
chain's noise above 1 kHz, the integrator op-amp's and the comparator's are
drawn afresh for every decision.

The plot below gives the residual over the whole offset range. The lines
are the model's noiseless calibration every 0.05 mV at each corner, and the
circles the whole-readout calibrations. The fine search ends on the nearest
code, so the residual lies within about half a fine step either side of
zero.

.. image:: residual_offset.png

The fine DAC has three binary bits and fifteen thermometer segments of eight
units. The plot below gives its differential nonlinearity at both offsets
of each corner, in fine steps of that run (trim bench, 128 codes).

.. image:: fine_dnl.png

5.2 Gain
~~~~~~~~

The gain is the ramp over the 10 us window per volt of bridge signal, from
two measurements at -2 and +2 mV (gain bench). The bench first measures it
with gain code 32 loaded, then runs the gain trim through cal_fsm and
measures it again. The trimmed gain depends on the ratios of R_t to R_gm and
of the threshold current to the trim current, so it holds at every corner,
while the gain at code 32 follows R_gm times C_int.

.. image:: gain_corners.png

The gain at each corner is given below.

===========  ==============  ==============  ==========  ============
Corner       Trimmed         Code 32         Gain code   Trim input
===========  ==============  ==============  ==========  ============
tt           49.30           47.42           29          0.49 mV
slow_cold    49.28           37.86           14          6.38 mV
fast_hot     49.43           61.27           51          2.23 mV
slow_hot     49.90           35.77           10          0.92 mV
fast_cold    48.93           64.97           58          2.29 mV
===========  ==============  ==============  ==========  ============

The trimmed gain is held to 50 V/V +/-3 % at every corner and +/-4 % over
8 mismatch samples at tt, where it read 48.57 to 50.03 V/V. The trim takes
84.3 cycles, and "Trim input" is the comparator's differential
input at the trim's last latch, held under 20 mV.

5.3 Linearity
~~~~~~~~~~~~~

Over -5 to +5 mV of signal the largest deviation from the best-fit line is
0.0009 % of full scale, from the signal chain into the summing node at the
calibrated codes (linearity bench, 11 points). The limit is 1 %. The
transient sweep of the whole readout in ``doc/linearity_sweep.rst`` was made
on an earlier circuit (R_gm of 70 kohm, no gain trim) and was not run again.

5.4 Noise
~~~~~~~~~

The input noise is the chain's output noise from .noise at the calibrated
codes, referred to the input by the chain's gain at low frequency, weighted
by the window's sinc squared (T = 10 us) and integrated from 1 mHz to
10 MHz. The window noise of the integrator op-amp and of the comparator's
preamp, from .noise runs of each in place, is added in power. The band
starts at 1 mHz because the bridge is calibrated once at start-up, and
nothing removes flicker noise between the calibration and a reading. The
plot gives the density at tt and +20 mV.

.. image:: input_noise.png

The figures at tt and at the worst corner are given below (noise bench).

==============================  ================  ====================  ==========
Figure                          tt, +20 mV        slow_hot, +20 mV     Limit
==============================  ================  ====================  ==========
From 1 mHz, total               22.48 uV rms      25.02 uV rms          30 uV rms
==============================  ================  ====================  ==========

The design target is 27 uV at every corner and both offsets.

5.5 Supply
~~~~~~~~~~

The supply current and the effect of a supply move after calibration are
given below (supply and supply_step benches).

====================================================  ===========  ==================================
Figure                                                Limit        Result, run
====================================================  ===========  ==================================
Supply current over a measurement, bridge excluded    <= 300 uA    195.4 uA (tt), supply
Supply current of the state that draws most           <= 300 uA    195.4 uA (tt), supply
Move of the held residual per 10 mV of supply         <= 10 uV     13.02 uV worst (slow_cold, +20 mV)
Residual after a +/-10 mV supply step                 <= 100 uV    10.09 uV worst (fast_hot, +20 mV)
DAC and reference share, beyond the ratiometric       <= 5 uV      4.05 uV worst (fast_hot), dac_steps
====================================================  ===========  ==================================

The supply-move figures hold with nominal devices. In mismatch the op-amps'
own offset (about 1.4 mV sigma in the plan's budget) is carried by the
ratiometric trim, which moves by 0.59 % for 10 mV, so it adds about 8 uV per
10 mV at one sigma and 33 uV at four sigma; this share is a hand estimate,
because no supply step is run in mismatch.

5.6 Temperature drift of a held code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code found at 27 C is loaded at -40 C and at 85 C, and the residual is
measured there with the gain of that temperature (drift bench, tt process,
1.8 V). The stretch limit is 250 uV. The worst residual read (not measured in that run)
at -40 C and (not measured in that run) at 85 C.

5.7 Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop's phase margin is taken by double injection in place, at the
codes found for each offset and, for the integrator, at gain codes 0 and 63
(stability bench). The figures hold with the ADC input of 1 pF, and 5 pF
through 1 kohm, connected to vout at all times, as in the stability bench;
the integrator's margin depends on the load on vout, and with 1 pF alone on
vout it falls below 55 deg at slow transistors, 1.95 V and 85 C. The
stability bench runs no other load. The worst figures are given below.

=====================================  ==========  ==========================
Loop                                   Limit       Worst, corner
=====================================  ==========  ==========================
Transconductor loops                   >= 55 deg   92.7 deg, fast_cold
Integrator, integrating                >= 55 deg   61.1 deg, fast_hot
Integrator, reset switch closed        >= 55 deg   64.6 deg, fast_hot, code 63
Reference current loop                 >= 55 deg   61.3 deg, fast_hot
Bias and reference after a 0 V ramp    0.98-1.02   1.000 at every corner
=====================================  ==========  ==========================

6 Error-and-noise model
-----------------------

``rembric/model.py`` runs cal_fsm's two searches on currents from block
simulations at the same corner: the chain's current into a held summing
node at every coarse code and every fine code, its transconductance, and
the decision path of the integrator and the auto-zeroed comparator, whose
test current is bisected until the decision turns for the 4-cycle and the
10-cycle windows. The design constants (hold code, windows, fine moves)
come from ``rtl/rembric_constants.svh``, and at every offset of the range
sweep cal_fsm itself runs in Icarus on the same tables: it ended on other
codes than the model at 0 offsets. The model bench runs one
whole-readout calibration at the same corner and offset, and error_uv is
the model's noiseless residual less the transistors', as a magnitude. It
read (not measured in that run) worst against a limit of 30 uV. The model does not carry the
gain trim yet.

7 Calibration logic
-------------------

cal_fsm is synthesisable SystemVerilog. Its own bench (``bench/logic``)
runs it in Icarus around a behavioural readout that integrates a current
over the cycles of each window with whatever codes cal_fsm drives, and
checks the nearest-code fine search, recovery from wrong decisions in the
middle of the fine search, both error flags, queued starts, and rst_n
released at 20 phases of the clock with every start held high. The reset
test runs on the RTL and on the flow's synthesised netlist with the kit's
cell models. The flow takes cal_fsm through the OpenROAD flow scripts for
sky130hd with rst_n constrained as asynchronous, at the slow and fast
Liberty corners with a 5 % derate. The results are given below.

================================  ==========  =====================
Figure                            Limit       Result
================================  ==========  =====================
Failed checks, logic bench        0           0
Unknown outputs after reset       0           0 (RTL and gate level)
Routing violations                0           0
Setup slack, slow / fast          >= 0 ns     19.30 / 19.72 ns
Hold slack, slow / fast           >= 0 ns     0.388 / 0.144 ns
================================  ==========  =====================

8 Layout
--------

trim_core, the two trim mirrors with their triode devices and cascodes and
the PMOS subtractor, is drawn in Magic by ``layout/trim_core.tcl`` as
common-centroid arrays with a ring of dummies. It passes DRC and LVS in
``signoff/trim_core.toml`` (SIGNOFF PASS in the same CI run), measures
58,211 um2, and its extracted netlist is simulated in every bench of the
readout. The other blocks are not drawn yet.

.. image:: trim_core_layout.png

9 Known limitations
-------------------

The items below are open in ``signoff/pending`` and affect users of this
release.

- The held residual moves by 13.02 uV worst (slow_cold, +20 mV) for 10 mV of supply, above the
  project's 10 uV.
- The folded-cascode op-amps keep 60 dB of gain only with their outputs
  between 0.4 V and vdd - 0.3 V.
- The model does not carry the gain trim.
- Only trim_core is drawn, so every other block's figures come from its
  schematic with estimated wire loads.
