.. ==============================================================================
.. hand_line-1.rst      first attempt on the hand-drawn line's targets
.. ==============================================================================

=====================================================================
Hand-drawn delay line, attempt 1: the floorplan for the wire budgets
=====================================================================

The first attempt changed the floorplan only, with every device at the size of commit 7ea469d (commit c3aca03).
The unit is now a narrow cell, 7.3 x 4.2 um, drawn like a standard cell with its MIM over the devices. Each loaded
stage has a column of its own, 11 um wide (12 um for stage 4 with the tap inverter), holding one unit a row over
the stage's switches and sense inverter, and the stage node runs up the column's edge on met3. The row and column
lines run along each array row on met2. Stage 1 carries no units and takes a column of the same width. The latch,
q buffer and xor were regrouped, and the mux's data branch was placed beside the flops.

The table gives the wire of the budgeted nets, read with ``python3 -m hayline.netcap`` from the extraction of
commit c3aca03, against the budgets and the drawing of commit 7ea469d.

========  ==========  ==========  ==========
net       budget, fF  7ea469d     c3aca03
========  ==========  ==========  ==========
s1        4           9.9         8.5
s2        11          26.0        21.8
s3 to s5  10          22.8-25.1   19.5-21.9
s6        10          25.9        21.2
m         20          26.4        23.8
md        40          53.4        43.3
qs        8           14.4        12.9
qsb       8           18.1        17.6
========  ==========  ==========  ==========

Bench delayline of ``signoff run signoff/decoder.toml`` on the same extraction, without mismatch, gave these
figures in ps.

=======  ============  ========  =========  ===========  ==============
corner   temperature   tau(0)    tau(31)    step_ps      average step
=======  ============  ========  =========  ===========  ==============
tt       -40 C         622.6     1187.3     25.4         18.2
tt       105 C         659.4     1286.1     25.1         20.2
ss       -40 C         810.8     1549.4     31.2         23.8
ss       105 C         827.0     1618.6     37.1         25.5
ff       -40 C         498.9     913.1      23.9         13.4
ff       105 C         541.3     1023.3     19.9         15.1
=======  ============  ========  =========  ===========  ==============

With five mismatch samples at ss 105 C (runs made for this attempt on the same extraction) tau(0) read 827.9 to 830.1 ps,
against 883.7 to 895.4 ps for the drawing of commit 7ea469d (design note 12.9).

Outcome: every budget is still missed. tau(0) at ss is 827 ps against 660, while tau(31) at ff -40 C holds 913
ps against 840. The largest step at ss is 1.31 and 1.45 times the average at -40 and 105 C, against 1.3. The
loaded nodes lost only a sixth of their wire, because most of what is left is not the node's own length (design
note 13.1).
