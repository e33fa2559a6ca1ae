.. ==============================================================================
.. hand_line-3.rst      third attempt on the hand-drawn line's targets
.. ==============================================================================

=======================================================================
Hand-drawn delay line, attempt 3: the fixed delay and the stage current
=======================================================================

The third attempt went after the part of tau(0) that the units do not set: the mux and output buffers (F, 220.7
ps of 488.7 ps at ff -40 C, design note 13.4) and the stage current. As in attempt 2, each probe scaled device
widths in the extraction of commit c3aca03 and left its wire as drawn, and nothing was committed. The figures are
runs of bench delayline made for this attempt on the probed netlists, without mismatch, in ps. The first three
columns are at ss 105 C and the last three at ff -40 C.

============================================  ======  =======  =======  ======  =======  =======
probe                                         tau(0)  tau(31)  step_ps  tau(0)  tau(31)  step_ps
============================================  ======  =======  =======  ======  =======  =======
as drawn (commit c3aca03)                     827.0   1618.6   37.1     498.9   913.1    23.9
mux and output buffers 1.5 times              806.9   1599.3   37.9     485.1   902.1    21.7
switches and sources 1.5 times                723.9   1201.3   22.3     431.9   679.2    14.3
all of these 1.5 times, MIM twice the area    699.4   1347.9   35.7     414.9   787.0    18.9
============================================  ======  =======  =======  ======  =======  =======

The mux and output buffers take only 20 ps off tau(0) at ss. A 1.5 times stronger stage (switches, and the sources
that set its current) takes 103 ps off, but the units' part falls with the fixed part, and tau(31) at ff drops to
679 ps. Twice the MIM area gives back only about 110 ps at ff, which points to the units' 0.84 um and 1.68 um
transmission gates as the limit once the stage is faster (not probed alone).

Outcome: no probe holds both ends. The best tau(0) at ss is 699.4 ps against 660, with tau(31) at ff 787.0 ps
against 840, so the targets stay missed and stand in signoff/pending (keys line-range-drawn and
line-step-evenness) with the figures of commit c3aca03. These probes left the schematic alone, because a resize
moves the lane's rows that run on the schematic, and those were not rerun for this attempt. The next step is
the ratio itself: a larger unit with a transmission gate sized to it, and a line band redrawn per column so that
Cf loses the 10 fF of band coupling on each stage node (design note 13.1).
