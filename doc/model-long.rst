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
tt      aee55fc  1000000      0       50.4      84.2     1618      8.22e+05       14.0      8
ss      aee55fc  1000000      0       36.1      37.7     1618      7.9e+05        21.7      8
ff      aee55fc  1000000      0       87.5      113.5    3 failed  9.51e+05       8.8       8
======  =======  ===========  ======  ========  =======  ========  =============  ========  =============

Margins are noise-free less 7.03 x sqrt(2) x the rms jitter.

2. Lanes
========

The table gives each lane's code and errors at each corner run.

====  =======  =======  =======  =========  =========  =========
lane  tt code  ss code  ff code  tt errors  ss errors  ff errors
====  =======  =======  =======  =========  =========  =========
0     13       3        29       0          0          0
1     13       2        29       0          0          0
2     15       4        31       0          0          0
3     14       3        29       0          0          0
4     13       2        30       0          0          0
5     14       2        29       0          0          0
6     15       4        31       0          0          0
7     15       3        31       0          0          0
8     14       3        31       0          0          0
9     14       3        30       0          0          0
10    15       3        30       0          0          0
11    12       2        27       0          0          0
12    14       3        28       0          0          0
13    12       2        26       0          0          0
14    12       2        27       0          0          0
15    14       2        27       0          0          0
====  =======  =======  =======  =========  =========  =========

3. Assumptions
==============

The table gives the seeds and the drift slopes of each run.

======  ==========  ==============  =============  ======================
corner  model seed  mismatch seeds  tau per C, ps  tau at VDD - 30 mV, ps
======  ==========  ==============  =============  ======================
tt      1           11 12 13        -0.498         11.5
ss      1           11 12 13        -0.468         19.3
ff      1           11 12 13        -0.490         6.3
======  ==========  ==============  =============  ======================
