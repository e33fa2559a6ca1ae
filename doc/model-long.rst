.. ==============================================================================
.. model-long.rst     long runs of the 16-lane model
.. ==============================================================================

===============
Model long runs
===============

The 16-lane model was run by ``make model-long`` at the corners below, each lane with its own line
draw, the code that the logic found in Icarus, and random data. Every edge carries Gaussian random
jitter of the rms given, so a count of zero errors is an estimate of a rate below about one in the
bits run, with that jitter and no other noise. Drift is applied against each side of the window at
its worst (5 C and 30 mV at the slopes given), and the calibration residual at the worst that half
the step and two counts allow. The flop aperture is not included. The block runs behind each row
simulate the schematic cells of the commit it names, at that corner.

1. Runs
=======

The table gives each corner's run, the model's speed and the margins of the worst lane.

======  =======  ===========  ======  ========  =======  ========  =============  ========  =============
corner  commit   bits a lane  errors  early ps  late ps  cal wclk  bits/s a lane  drift ps  jitter ps rms
======  =======  ===========  ======  ========  =======  ========  =============  ========  =============
tt      853672f  1000000      0       99.8      87.2     1354      1.92e+06       19.3      8
ss      853672f  1000000      0       85.2      60.6     1354      1.55e+06       27.6      8
ff      853672f  1000000      0       104.1     97.7     1354      1.68e+06       14.7      8
======  =======  ===========  ======  ========  =======  ========  =============  ========  =============

Margins are noise-free less 7.03 x sqrt(2) x the rms jitter.

2. Lanes
========

The table gives each lane's code and errors at each corner run.

====  =======  =======  =======  =========  =========  =========
lane  tt code  ss code  ff code  tt errors  ss errors  ff errors
====  =======  =======  =======  =========  =========  =========
0     16       8        24       0          0          0
1     16       8        24       0          0          0
2     16       9        24       0          0          0
3     16       8        24       0          0          0
4     16       8        24       0          0          0
5     16       8        24       0          0          0
6     16       9        24       0          0          0
7     16       8        24       0          0          0
8     16       9        24       0          0          0
9     16       8        24       0          0          0
10    16       8        24       0          0          0
11    16       8        23       0          0          0
12    16       8        24       0          0          0
13    16       8        23       0          0          0
14    16       8        24       0          0          0
15    16       8        23       0          0          0
====  =======  =======  =======  =========  =========  =========

3. Assumptions
==============

The table gives the seeds and the drift slopes of each run.

======  ==========  ==============  =============  ======================
corner  model seed  mismatch seeds  tau per C, ps  tau at VDD - 30 mV, ps
======  ==========  ==============  =============  ======================
tt      1           11 12 13        0.255          18.1
ss      1           11 12 13        0.011          27.5
ff      1           11 12 13        0.442          12.5
======  ==========  ==============  =============  ======================
