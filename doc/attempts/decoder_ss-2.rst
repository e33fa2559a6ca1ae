.. ==============================================================================
.. decoder_ss-2.rst     decoder alone at ss, second attempt
.. ==============================================================================

=====================================================================
decoder_tb at ss, attempt 2: both edge flops on the rising-edge TSPC
=====================================================================

The clear flop became the set flop's TSPC on mb and mdi, m and md inverted beside it, driving the latch's clear
nfet through one inverter (design note 15). On the extraction of the five-stage line with these flops (commit
6d9e9b6's flops merged with the line), decoder_tb at ss stopped at the same bit 7, with q falling 584 ps after m's
edge at the pin, 73 ps sooner than in attempt 1 and still 84 ps past the bench's 500 ps. Bench aperture gave the
new clear flop's settled clock-to-qs as 373 ps at ss in its first pass (note 15), and the path from qs to q adds
the q buffer's two inverters.

Outcome: missed at ss. The next attempt speeds the latch and the q buffer.
