.. ==============================================================================
.. line_distortion-3.rst    third attempt on the line's distortion
.. ==============================================================================

==================================================
line_distortion, attempt 3: unit switches and pull-up
==================================================

The unit capacitors were found to lag their node behind the minimum transmission gates. Shorting the
gates of the enabled units in a trial run at tt (code 15) cut the difference between edges after 500 and
1000 ps pulses from 26 to 8 ps. Gates of 1 and 2 um instead added their drain and channel capacitance to
every node, so code 15 grew from 751 ps to 991 and 1306 ps, and the difference grew to 39 ps and more. Low-Vt
gates and a 5 um pull-up switch in every stage changed it by less than 2 ps at ss. The row stays open at
the best figure of attempt 2. A unit switched at its bottom plate, or a stage with a full-swing restoring
inverter behind each starved node, are the next candidates.
