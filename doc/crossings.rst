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
target on the circuit with the gain trim, R_gm of 50 kohm and the centred
fine search, with trim_core extracted and every other block from its
schematic, without mismatch. The gain is the trimmed gain, and the noise
runs at both bridge offsets. Every row was met (6.6 minutes on eight
cores, 47 CPU-minutes), so no crossing was kept as a row of the readout's
own configuration.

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
limit of the Rembric specification or of the project beside each.

==============================  ======  ===========  ===========  ===========  ===========  ===============
Row                             Offset  ss_cold_low  ff_hot_low   ss_hot_pl    ff_cold_ph   Limit
==============================  ======  ===========  ===========  ===========  ===========  ===============
Residual offset (uV)            -20 mV  0.37         2.04         1.08         0.15         100
Residual offset (uV)            +18 mV  0.78         0.99         2.73         2.09         100
Residual offset (uV)            +20 mV  4.73         3.79         4.68         9.86         100
Calibration cycles              all     196.31       196.31       196.31       196.31       200
Gain, trimmed (V/V)                     50.37        49.12        51.04        48.44        37.5 to 62.5
Coarse coverage (mV)                    33.72        33.21        33.69        38.18        20
Input noise from 1 mHz (uV)     -20 mV  21.25        20.86        20.62        23.72        30
Input noise from 1 mHz (uV)     +20 mV  21.48        21.03        20.81        23.97        30
Transconductor A margin (deg)           95.1         92.7         94.1         94.5         55
Transconductor B margin (deg)           95.1         92.7         94.1         94.5         55
Integrator margin (deg)                 76.0         61.0         65.3         73.8         55
Integrator reset margin (deg)           79.2         64.2         68.4         79.5         55
Reference margin (deg)                  72.4         61.1         62.3         73.3         55
Op-amp output margin (V)                0.406        0.187        0.356        0.522        0 (project)
Start-up ratio                          1.000        1.000        1.000        1.000        0.98 to 1.02
Coarse step over fine span              0.427        0.515        0.676        0.282        0.8 (project)
==============================  ======  ===========  ===========  ===========  ===========  ===============

The ff, 1.7 V, 85 C case with +18 mV, which gave 367 uV on the first
circuit, reads 0.99 uV. The trimmed gain stays within 48.4 to 51.0 V/V
where the untrimmed circuit had read 61.20 and 37.65 V/V. The closest
figures to their limits are the coarse step over the fine span at
ss_hot_passives_low (0.676 against 0.8) and the op-amp output margin at
ff_hot_low (0.187 V).
