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
tt      56d77e7  1000000      0       87.9      80.5     1354      8e+05          22.2      8
ss      56d77e7  1000000      0       54.2      60.4     1354      8.03e+05       33.7      8
ff      56d77e7  1000000      0       104.0     99.4     1354      8.06e+05       14.5      8
======  =======  ===========  ======  ========  =======  ========  =============  ========  =============

Margins are noise-free less 7.03 x sqrt(2) x the rms jitter.

2. Lanes
========

The table gives each lane's code and errors at each corner run.

====  =======  =======  =======  =========  =========  =========
lane  tt code  ss code  ff code  tt errors  ss errors  ff errors
====  =======  =======  =======  =========  =========  =========
0     15       6        22       0          0          0
1     15       6        22       0          0          0
2     15       7        23       0          0          0
3     15       6        23       0          0          0
4     15       6        23       0          0          0
5     15       6        22       0          0          0
6     15       7        23       0          0          0
7     15       7        24       0          0          0
8     15       7        23       0          0          0
9     15       6        23       0          0          0
10    15       6        23       0          0          0
11    14       6        22       0          0          0
12    15       6        23       0          0          0
13    14       6        21       0          0          0
14    14       6        22       0          0          0
15    15       6        22       0          0          0
====  =======  =======  =======  =========  =========  =========

3. Assumptions
==============

The table gives the seeds and the drift slopes of each run.

======  ==========  ==============  =============  ======================
corner  model seed  mismatch seeds  tau per C, ps  tau at VDD - 30 mV, ps
======  ==========  ==============  =============  ======================
tt      1           11 12 13        0.316          20.6
ss      1           11 12 13        0.068          33.4
ff      1           11 12 13        0.484          12.1
======  ==========  ==============  =============  ======================
