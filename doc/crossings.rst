.. ===========================================================================
.. crossings.rst
.. Corner crossings of the readout, outside CI
.. ===========================================================================

Corner crossings
================

The locked corners move process, supply, temperature and passives together.
The four crossings below move them apart, and ``make crossings`` runs each
block's shortest bench once at each of them, through
``signoff/crossings/crossings.toml``. The figures come from one run of that
target on commit 6592d48, with trim_core extracted and every other block from
its schematic, without mismatch. Every row was met, so no crossing was kept as
a row of the readout's own configuration.

The crossings are defined in the following table.

=======================  =======  ======  =======  ===========
Crossing                 Process  vdd     Temp     Passives
=======================  =======  ======  =======  ===========
ss_cold_low              ss       1.7 V   -40 C    typical
ff_hot_low               ff       1.7 V   85 C     low
ss_hot_passives_low      ss       1.7 V   85 C     low
ff_cold_passives_high    ff       1.95 V  -40 C    high
=======================  =======  ======  =======  ===========

The results are given below, one line a row and bridge offset, with the
limit of the Rembric specification beside each.

==============================  ======  ===========  ===========  ===========  ===========  ==============
Row                             Offset  ss_cold_low  ff_hot_low   ss_hot_pl    ff_cold_ph   Limit
==============================  ======  ===========  ===========  ===========  ===========  ==============
Residual offset (uV)            -20 mV  10.23        10.42        6.88         6.85         100
Residual offset (uV)            +18 mV  2.43         5.86         7.87         4.34         100
Residual offset (uV)            +20 mV  5.49         7.24         4.81         0.70         100
Calibration cycles              all     154.3        154.3        154.3        154.3        200
Gain (V/V)                              48.74        60.48        61.20        37.65        37.5 to 62.5
Coarse coverage (mV)                    34.17        33.71        34.15        38.72        20
Input noise from 1 mHz (uV)     -20 mV  26.18        25.57        25.39        29.13        30
Transconductor A margin (deg)           94.68        91.63        93.20        94.09        55
Transconductor B margin (deg)           94.68        91.63        93.20        94.09        55
Integrator margin (deg)                 81.96        68.08        72.05        82.87        55
Integrator reset margin (deg)           81.67        66.33        71.06        81.65        55
Reference margin (deg)                  72.36        60.97        62.25        73.29        55
Op-amp output margin (V)                0.406        0.187        0.356        0.522        0
Start-up ratio                          1.000        1.000        1.000        1.000        0.98 to 1.02
Coarse step over fine span              0.312        0.374        0.493        0.206        0.8
==============================  ======  ===========  ===========  ===========  ===========  ==============

The ff, 1.7 V, 85 C case with +18 mV, which gave 367 uV on the first
circuit, reads 5.86 uV. The gain at the two passive crossings (61.20 and
37.65 V/V) is closer to the limits than at the locked corners, and the
noise at ff_cold_passives_high (29.13 uV) is the closest figure to its limit
in this record.
