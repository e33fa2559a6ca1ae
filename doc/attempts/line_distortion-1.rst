.. ==============================================================================
.. line_distortion-1.rst    first attempt on the line's distortion
.. ==============================================================================

=====================================
line_distortion, attempt 1: decoupling
=====================================

About 1.7 pF of MOS capacitance was put on each bias line of the replica bias, to keep the kick of the
stages' large sources out of the delay. On the four-stage line at tt (code 12), an edge after a 500 ps pulse
still came 61 ps (rising) and 35 ps (falling) earlier than one after a 1000 ps pulse. Adding 10 nF to
both lines in a trial run moved no delay by more than 1.5 ps, so the bias lines were not the cause. Each
stage node ramped for most of a 500 ps pulse and had not settled when the next edge arrived.
