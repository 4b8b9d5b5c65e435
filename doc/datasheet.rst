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
clk, so every register leaves reset on the same edge. The sequences take
the clock cycles given below.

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
ADC input of 1 pF, 1 kohm and 5 pF. The bridge's input-referred signal is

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
of ``signoff/rembric.toml`` in CI on a clean clone of commit 7ece831. In
that run trim_core is simulated from its extracted layout (wiring
capacitance) and every other block from its schematic, and mismatch runs
use fixed seeds at tt. Figures marked "model" come from the error-and-noise
model (section 6), whose parameters are block simulations of the same run.
The noise figures are estimates from .noise, because ngspice's devices are
silent in transient.

5.1 Offset calibration
~~~~~~~~~~~~~~~~~~~~~~

The residual offset is the input-referred result of a measurement at zero
signal after a whole-readout calibration with cal_fsm in the loop. The table
gives it with the calibration's other figures.

==============================================  ===============  ===============================================
Figure                                          Limit            Result, run
==============================================  ===============  ===============================================
Residual offset, tt, +/-20 mV                   <= 50 uV         11.9 uV (-20 mV), 1.95 uV (+20 mV), calibrate
Residual offset, every corner, +/-20 mV         <= 100 uV        12.9 uV worst (slow_cold, +20 mV), calibrate
Residual offset at 7 offsets, every corner      <= 100 uV        13.5 uV worst (tt, +5.6 mV), calibrate
Residual offset, 8 mismatch samples each way    <= 100 uV        19.4 uV worst (-20 mV, sample 2), calibrate
Residual offset, every 0.05 mV, every corner    <= 100 uV        18.3 uV worst (tt), model
Residual offset, every 0.05 mV, 20 samples      <= 100 uV        23.4 uV worst (sample 19), model
Calibration time                                <= 200 cycles    154.3 cycles, calibrate
Largest fine step, input-referred               <= 25 uV         19.1 uV (slow_cold, +20 mV), trim
Largest fine step, 8 samples each way           <= 25 uV         21.0 uV (+20 mV, sample 5), trim
Coarse coverage, smaller direction              >= 20 mV         34.2 mV (slow_cold), trim
Coarse coverage, mean - 4 sigma, 20 samples     >= 20 mV         29.9 mV (positive 30.6, negative 28.7), trim
Largest coarse step over the fine span          <= 0.8           0.428 (fast_hot), 0.380 in 20 samples, dac_steps
cal_error at +45 mV                             asserted         asserted (tt), range
==============================================  ===============  ===============================================

The plot below gives the residual over the whole offset range. The lines
are the model's noiseless calibration every 0.05 mV at each corner, and the
circles the whole-readout calibrations at seven offsets. The search ends
on the side where the summing current is still too low, so the residual is
positive and at most about one fine step (18.3 uV worst at the corners), and
no offset in the range ends with cal_error (model_range, every corner and
20 samples).

.. image:: residual_offset.png

The fine DAC has three binary bits and fifteen thermometer segments of eight
units. The plot below gives its differential nonlinearity at both offsets
of each corner, in fine steps of that run (trim bench, 128 codes). The step
scales with mirror A's current, so it is 14.3 uV at -20 mV and 17.7 uV at
+20 mV at tt.

.. image:: fine_dnl.png

5.2 Gain
~~~~~~~~

The gain is the ramp over the 10 us window per volt of bridge signal, from
two measurements at -2 and +2 mV with a loaded code (gain bench). It follows
R_gm times C_int, which the passives' corners move, and the readout has no
gain trim, so the microcontroller calibrates the gain of the system where it
needs better than the specification's window.

.. image:: gain_corners.png

The gain at each corner is given below.

===========  ========  ============
Corner       Gain      Limit
===========  ========  ============
tt           47.23     37.5 to 62.5
slow_cold    38.05     37.5 to 62.5
fast_hot     60.50     37.5 to 62.5
===========  ========  ============

5.3 Linearity
~~~~~~~~~~~~~

Over -5 to +5 mV of signal the largest deviation from the best-fit line is
0.0004 % of full scale (fast_hot, -20 mV), from the signal chain into the
summing node at the calibrated codes (linearity bench, 11 points). The
transient sweep of the whole readout, a calibration and then 21 windows
from -5 to +5 mV (``make linearity-sweep``), read 0.0028 % at +20 mV and
0.0051 % at -20 mV of offset at tt, on commit 4583034; its record is
``doc/linearity_sweep.rst``. The limit is 1 %.

5.4 Noise
~~~~~~~~~

The input noise is the chain's input-referred density from .noise at the
calibrated codes, weighted by the window's sinc squared (T = 10 us) and
integrated from 1 mHz to 10 MHz. The integrator op-amp and the comparator
are not in the estimate. The band starts at 1 mHz because the bridge is
calibrated once at start-up, and nothing removes flicker noise between the
calibration and a reading; 1 mHz covers readings up to a few minutes after
calibration. The plot gives the density at tt and +20 mV.

.. image:: input_noise.png

The figures from each lower band edge are given below, at the worst corner
and at tt (noise bench).

==========================  ================  ====================  ==========
Band                        tt, +20 mV        slow_cold, +20 mV     Limit
==========================  ================  ====================  ==========
From 1 mHz                  28.2 uV rms       29.2 uV rms           30 uV rms
From 0.1 Hz                 26.3 uV rms       27.3 uV rms
From 1 Hz                   25.6 uV rms       26.7 uV rms
White share, from 1 mHz     20.6 uV rms       20.9 uV rms
Flicker share, from 1 mHz   19.3 uV rms       20.3 uV rms
==========================  ================  ====================  ==========

Flicker noise below 1 mHz appears as a drift of the offset after the
calibration. Extended below 1 mHz as K / f, with K fitted to the density
from 1 mHz to 1 Hz (about 4.3 uV/rtHz at 1 Hz at every corner), it moves
the input offset by the rms amounts below after the time given (computed by
``doc/plots.py`` from the noise runs; fast_hot, the largest, beside tt).

=============  ==============  ==============
Time           tt              fast_hot
=============  ==============  ==============
1000 s         9.5 uV rms      9.8 uV rms
10,000 s       13.2 uV rms     13.7 uV rms
100,000 s      16.1 uV rms     16.7 uV rms
1,000,000 s    18.6 uV rms     19.3 uV rms
=============  ==============  ==============

A reading long after calibration therefore carries the window's 28 to
29 uV rms plus this drift, or recalibrates at a known zero of the bridge.

5.5 Supply
~~~~~~~~~~

The supply current and the effect of a supply move after calibration are
given below (supply and supply_step benches).

====================================================  ===========  ==================================
Figure                                                Limit        Result, run
====================================================  ===========  ==================================
Supply current over a measurement, bridge excluded    <= 300 uA    192.3 uA (tt), supply
Supply current over a calibration                     <= 300 uA    192.2 uA (tt), supply
Move of the held residual per 10 mV of supply         <= 10 uV     5.6 uV worst (slow_cold, -20 mV)
Residual after a +/-10 mV supply step                 <= 100 uV    16.2 uV worst (slow_cold, +20 mV)
DAC and reference share, beyond the ratiometric       <= 5 uV      3.96 uV worst (fast_hot), dac_steps
====================================================  ===========  ==================================

The supply-move figures hold with nominal devices. In mismatch the op-amps'
own offset (about 1.4 mV sigma in the plan's budget) is carried by the
ratiometric trim, which moves by 0.59 % for 10 mV, so it adds about 8 uV per
10 mV at one sigma and 33 uV at four sigma; this share is a hand estimate,
because no supply step is run in mismatch. The DAC and reference share alone
read 1.7 to 5.3 uV in the 20 mismatch samples of the dac_steps bench.

5.6 Temperature drift of a held code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code found at 27 C is loaded at -40 C and at 85 C, and the residual is
measured there with the gain of that temperature (drift bench, tt process,
1.8 V). The stretch limit is 250 uV.

============  ============  ==========  ==========
Offset        Code          -40 C       85 C
============  ============  ==========  ==========
-20 mV        29, 26        +89.5 uV    -57.0 uV
+20 mV        100, 12       +119.3 uV   -109.6 uV
============  ============  ==========  ==========

About 72 uV of the move does not depend on the code: held at zero offset
with the fine code where the two mirrors match, the offset moves by -72 uV
at -40 C and +75 uV at 85 C (single runs on commit 4583034). The part that
depends on the code grows by about 16 % of a fine step for each code away
from fine codes 50 to 55.

5.7 Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop's phase margin is taken by double injection in place, at the
codes found for each offset (stability bench). The worst figures are given
below.

=====================================  ==========  ==========================
Loop                                   Limit       Worst, corner
=====================================  ==========  ==========================
Transconductor loops                   >= 55 deg   92.0 deg, fast_hot
Integrator, integrating                >= 55 deg   68.5 deg, fast_hot
Integrator, reset switch closed        >= 55 deg   66.7 deg, fast_hot
Reference current loop                 >= 55 deg   61.2 deg, fast_hot
Bias and reference after a 0 V ramp    0.98-1.02   1.000 at every corner
=====================================  ==========  ==========================

6 Error-and-noise model
-----------------------

``rembric/model.py`` runs cal_fsm's two searches on currents from block
simulations at the same corner: the chain's current into a held summing
node at every coarse code and every fine code (the fine codes rebuilt from
the 16 segment codes and the binary codes of the first segment), its
transconductance, and the decision path of the integrator and the
auto-zeroed comparator, whose test current is bisected until the decision
turns for the 4-cycle and the 10-cycle windows. The noise of each decision
is the chain's input noise from 1 mHz weighted by that window's sinc
squared. The model bench then runs one whole-readout calibration at the same
corner and offset, and error_uv is the model's noiseless residual less the
transistors', as a magnitude. The table gives both sides.

=====================  ==========  ============  ============  =========  =============  =============
Corner, offset         Codes       Model         Transistors   error_uv   Noisy spread   Apart > 30 uV
=====================  ==========  ============  ============  =========  =============  =============
tt, -20 mV             29, 26      12.00 uV      11.90 uV      0.10 uV    22.9 uV rms    12.0 %
tt, +20 mV             100, 12     3.05 uV       1.95 uV       1.10 uV    22.8 uV rms    21.3 %
slow_cold, -20 mV      27, 41      7.30 uV       8.29 uV       1.00 uV    22.8 uV rms    10.9 %
slow_cold, +20 mV      102, 21     12.82 uV      12.87 uV      0.05 uV    25.3 uV rms    27.4 %
fast_hot, -20 mV       31, 34      11.97 uV      11.84 uV      0.13 uV    22.3 uV rms    12.1 %
fast_hot, +20 mV       97, 8       3.38 uV       2.09 uV       1.29 uV    22.3 uV rms    14.7 %
=====================  ==========  ============  ============  =========  =============  =============

The model found the transistors' codes in all six cases, and the limit on
error_uv is 30 uV. The noisy spread is the standard deviation of the
residual over 1000 searches with seeded noise on every decision (about
42 uV rms on a coarse decision and 27 uV on a fine one), printed beside the
agreement and gating nothing; the last column is the share of those
searches that land more than 30 uV from the noiseless one.

The decision path sets the comparator's residual offset after auto-zero, as
it appears at vout at the latch. It is -0.034 and +0.047 mV at tt for the
coarse and the fine window, and -0.21 to +0.23 mV over the 20 mismatch
samples of the model_range bench (0.11 mV sigma), against the plan's
0.5 mV. Referred to the input, the decision thresholds lie within -7.6 to
+16.3 uV for the coarse window and -3.1 to +6.4 uV for the fine one in those
samples.

7 Calibration logic
-------------------

cal_fsm is synthesisable SystemVerilog. Its own bench (``bench/logic``)
runs it in Icarus around a behavioural model of the integrator, DACs and
comparator with unequal step weights, and compares every calibration with
codes found by a linear scan: a dense sweep of offsets, both sides of every
coarse and fine boundary, 400 seeded offsets, 230 runs with one decision
turned the wrong way (DR19), the ends of the range with cal_error (DR26),
code_load, starts held high or queued, and rst_n in the middle of a
sequence. The reset test drives every input unknown and checks every output
for X or Z after rst_n. The flow takes cal_fsm through the OpenROAD flow
scripts for sky130hd, with the slow (ss, 1.60 V, -40 C) and fast (ff,
1.95 V, -40 C) Liberty corners and a 5 % derate. The results are given
below.

================================  ==========  =====================
Figure                            Limit       Result
================================  ==========  =====================
Failed checks, logic bench        0           0 of 3,950,704
Unknown outputs after reset       0           0
Routing violations                0           0
Setup slack, slow / fast          >= 0 ns     296.1 / 298.8 ns
Hold slack, slow / fast           >= 0 ns     0.586 / 0.153 ns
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

- The noise estimate does not include the integrator op-amp or the
  comparator.
- The folded-cascode op-amps keep 60 dB of gain only with their outputs
  between 0.4 V and vdd - 0.3 V. The smallest margin to that band is
  0.267 V (fast_hot, +20 mV).
- The gain holds its window at the three corners and at the two passive
  crossings of ``doc/crossings.rst`` (61.20 and 37.65 V/V). With passives
  low at -40 C or high at 85 C, R_gm times C_int alone spans 0.733 to 1.314
  of nominal by hand calculation, so the gain would leave its window there,
  because the readout has no gain trim. That case has not been simulated.
- Only trim_core is drawn, so every other block's figures come from its
  schematic with estimated wire loads.
