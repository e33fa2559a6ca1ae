.. ==============================================================================
.. decoder_ss-1.rst     decoder alone at ss, first attempt
.. ==============================================================================

======================================================================
decoder_tb at ss, attempt 1: the first cut's flops on the drawn line
======================================================================

Rows ring_offset, ring_closed_on_live_data and decoder_errors come from bench decoder_tb, which stops when q does
not follow a mid-bit edge of m within a symbol (500 ps), because its rclk and q checks assume that q changes in
the first half of a bit. On the extraction of the five-stage line with the recovered clock's tap mended (design
notes 14 and 16.1, before the flops of note 15), ``signoff sim signoff/hayline.toml decoder_tb --corner ss``
stopped at bit 7, the first 0 after the seven 1s with which the PRBS7 starts: q fell 657 ps after m's edge at the
decoder's pin. The same bench at tt and ff read no errors in 64 bits, with the ring offset at 3.7 and 7.0 ps.

The clear was the slow side. The first cut's clear flop (a NAND4 and NOR4 TSPC flop on m's falling edge) leaves an
inner node near 0.4 V while md is high, and after a long run of 1s it recharges through three series pfets before
the flop can act (design note 10.1). Its clock-to-qs on the extraction was 287 ps at tt against 97 ps on the
schematic (note 15.1).

Outcome: missed at ss; the rows are not measured there. The next attempt replaces the clear flop.
