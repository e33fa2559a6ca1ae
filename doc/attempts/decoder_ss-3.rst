.. ==============================================================================
.. decoder_ss-3.rst     decoder alone at ss, third attempt
.. ==============================================================================

============================================================
decoder_tb at ss, attempt 3: a stronger latch and q buffer
============================================================

On the flops of attempt 2, the latch's clear nfet (XLc), its driver (Xfco) and q's buffer were widened, and the
xor's pass gates on qs and qsb were taken back to 0.84/1.68 um so that qs carries less gate. Each row gives the
first bit at which ``signoff sim signoff/hayline.toml decoder_tb --corner ss`` stopped on the extraction, with the
time from m's edge at the pin to q's change.

==========================================================================  ===========  ==========
change from attempt 2                                                       stopped at   m to q
==========================================================================  ===========  ==========
XLc 3 um, Xfco 1.68/3.36 um, Xq1 1.26/2.52 um, xor pass gates 0.84/1.68 um  bit 14       502 ps
and XLc 4.5 um, Xfco 2.52/5.04 um, Xq2 3.5/7 um                             bit 7        533 ps
XLc 3 um, Xfco 1.68/3.36 um, Xq2 3.5/7 um                                   bit 7        505 ps
==========================================================================  ===========  ==========

The first row is kept. A wider XLc and Xfco load the flop's own output node, and q gained nothing once its first
change was faster than its later ones. No sizing of the latch and buffer alone brings q under 500 ps at ss with
margin: the flop's own clock-to-qs (373 ps at ss) takes most of it.

Outcome: missed at ss; the rows ring_offset, ring_closed_on_live_data and decoder_errors stand pending at ss with
q at 502 ps (bit 14) as the best figure. The flop whose output acts only on what its node b holds at the edge
(design note 15.4) is the next design, together with the aperture that the model still leaves out.
