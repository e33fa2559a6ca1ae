.. ==============================================================================
.. line_distortion-2.rst    second attempt on the line's distortion
.. ==============================================================================

========================================
line_distortion, attempt 2: more stages
========================================

The line was split into eight stages and then six, so that each node ramps in a shorter time. With eight
stages the difference between edges after 500 and 1000 ps pulses fell to 8 ps at tt, but code 0 rose to
640 ps at tt, which the corner ratio of about 1.3 puts far above 700 ps at ss. With six stages the delayline bench gives a
distortion of 20 to 26 ps at tt, 16 to 24 ps at ff and 30 to 31 ps at ss, each over -40 C and 105 C
(schematic, commit 7263c00). The edge
after a 500 ps pulse is still 20 to 28 ps early, and at ss the rise-fall difference adds up to 30 ps that
changes sign between -40 C and 105 C.
