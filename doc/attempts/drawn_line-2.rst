.. ==============================================================================
.. drawn_line-2.rst     second attempt on the drawn delay line
.. ==============================================================================

=========================================================
Drawn delay line, attempt 2: a compact line row (landed)
=========================================================

The second drawing keeps the first cut's sizes and changes the floorplan (commit 9e3bf9a):

- the detector reads l0 and s1 to s5 through 0.42/0.42 um sense inverters beside each stage (design note 9.1);
- each column pairs its units: one n strip and one p strip switch two units and share the stage node, so a column
  of six units is three pairs wide (14 um against 18.5 um);
- the current sources moved to a row of their own right above their switches, so the line's row holds only the
  switches, sense inverters, units, mux and output buffers, and the stage node's bus no longer crosses them;
- the mirrors use one finger width throughout (16 um pfets, 4 um nfets), because fingers of 2 um against 10 um
  left the stages 10 % slow (design note 9.3);
- m and md run on met4 with free tracks beside them, and the mux's m and md fingers share a bus each.

Magic's extraction gave 10.3 to 12.8 fF of wire on the stage nodes, 12.2 fF on l0, 85 fF on md and 30 fF on m.
Without the units, with their slots left empty, the stage nodes read 6.0 to 7.9 fF, and with the stages abutted
3.7 to 5.5 fF, so the units' switches and wires add about 0.75 fF each and the stage's own drains, gates and
neighbours about 4 fF. Bench delayline of signoff/decoder.toml (extracted, commit 9e3bf9a's layout):

====  =========  ===========  ===========  ==========  ===============
run   temp, C    min_ps       max_ps       step_ps     min_step_ps
====  =========  ===========  ===========  ==========  ===============
tt    -40        803.3        1557.5       43.5        6.5
tt    105        830.3        1605.3       48.8        5.5
ff    -40        637.1        1177.2       25.6        5.9
ff    105        672.7        1246.3       26.9        8.2
ss    -40        md edges left the 3.4 ns window at code 29
ss    105        1056.7       1851.9       51.6        -45.8, then the window check failed
====  =========  ===========  ===========  ==========  ===============

Outcome: delay_step met at tt and ff, not measured at ss; delay_min missed at every corner. Landed as the drawn
decoder of signoff/decoder.toml; the lane keeps the schematic with its estimated loads.
