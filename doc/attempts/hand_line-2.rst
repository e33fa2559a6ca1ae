.. ==============================================================================
.. hand_line-2.rst      second attempt on the hand-drawn line's targets
.. ==============================================================================

==========================================================
Hand-drawn delay line, attempt 2: switches and unit size
==========================================================

The second attempt sized the stage switches and the units on the extraction of commit c3aca03. Each probe scaled
device widths (and their junction areas) in the extracted netlist and left its wire as drawn, so a probe reads
the trend of a resize and not a drawn result. Nothing of it was committed. The figures are runs of bench
delayline made for this attempt on the probed netlists, without mismatch, in ps.

The first three columns are at ss 105 C and the last three at ff -40 C.

==============================  ========  =========  ========  ========  =========  ========
probe                           tau(0)    tau(31)    step_ps   tau(0)    tau(31)    step_ps
==============================  ========  =========  ========  ========  =========  ========
as drawn (commit c3aca03)       827.0     1618.6     37.1      498.9     913.1      23.9
switches 1.5 times (XN2, XP2)   795.4     1400.1     28.5      471.7     796.7      15.8
MIM 1.5 times the area          827.2     1645.1     47.4      500.8     1030.2     26.6
both                            795.5     1509.8     37.2      471.7     882.9      20.4
==============================  ========  =========  ========  ========  =========  ========

Wider switches take 31 ps off tau(0) at ss, but they shorten the units' part of the delay more than the fixed
part, so tau(31) at ff falls below 840 ps. A larger MIM adds 117 ps to tau(31) at ff -40 C and only 26 ps at ss
105 C, because at ss a unit's plate still lags its node when the next stage switches (design note 12.5), and the
largest step at ss grows to 47.4 ps. Both together hold tau(31) at ff (882.9 ps) with tau(0) at ss 795.5 ps, and
the largest step at ss is 1.62 times the average (23.0 ps).

Outcome: tau(0) at ss stays 135 ps over its 660 ps target, and no probe brings the steps within 1.3 times the
average at ss. The resize is not landed, because it trades the evenness of the steps for 31 ps.
