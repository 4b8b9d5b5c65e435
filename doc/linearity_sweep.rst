.. ===========================================================================
.. linearity_sweep.rst
.. Transient linearity of the whole readout, outside CI
.. ===========================================================================

Transient linearity sweep
=========================

1 Set-up
--------

The whole readout, with cal_fsm in d_cosim, is calibrated at zero signal and
then makes 21 measurements with the signal at -5 to +5 mV in steps of 0.5 mV.
Each result is the held end of the window minus its own held reset level,
both sampled as the calibrate bench samples them. The nonlinearity is the
largest deviation of these results from their least-squares line, in % of the
line's span over the 10 mV, as in ``rembric/measure.py``. The specification
allows 1 % FS over +/-5 mV.

``make linearity-sweep`` runs ``bench/linearity_sweep.sp`` through
``signoff/linearity/linearity.toml`` with ``signoff sim``, at the typical
corner and at both bridge offsets of the locked rows, and signoff holds the
figure to that limit. The sweep is not part of CI, because one run simulates
471 us of the whole readout.

2 Results
---------

The figures below come from one run of the target on commit 4583034, at tt
(1.8 V, 27 C), with trim_core extracted and every other block from its
schematic, without mismatch. The offset is the intercept of the line referred
to the input, and the largest deviation is referred to the input as well.

======  ======  ====  ========  ========  ==================  =============  =====
Offset  Coarse  Fine  Gain      Offset    Largest deviation   Nonlinearity   Limit
======  ======  ====  ========  ========  ==================  =============  =====
-20 mV  29      26    47.39     11.77 uV  0.51 uV at +5 mV    0.0051 % FS    1 %
+20 mV  100     12    47.44     1.94 uV   0.28 uV at +5 mV    0.0028 % FS    1 %
======  ======  ====  ========  ========  ==================  =============  =====

Both runs met the row. The codes and the offsets agree with the calibrate
bench at the same corner and offsets (1.95 and 11.9 uV). At +20 mV of offset
the deviations stay under 0.1 uV from -5 to +2.5 mV and reach 0.28 uV above
it. At -20 mV they rise from -0.18 uV at -5 mV to 0.37 uV at +2.5 mV and
scatter by up to 0.51 uV above it. One run took 144 to 167 s of CPU on one thread, with
the two offsets run side by side.
