.. ==============================================================================
.. drawn_line-3.rst     third attempt on the drawn delay line
.. ==============================================================================

============================================================
Drawn delay line, attempt 3: the line resized for its wires
============================================================

The third attempt resized the circuit for the drawn loads, drew it and extracted it. It was not committed; the
figures are runs of bench delayline and decoder_tb on its extraction, made for this attempt.

- stage switches 3.3 times wider (XN2 5 um, XP2 12 um);
- four times the current: bias resistor 10 squares, sources mirrored from 10 um nfet and 12 um pfet fingers
  (XN1 50 um, XP1 300 um);
- units three times larger (1.5 x 5.6 um) behind 1 um / 2 um transmission gates;
- mux 2.5 and then 4 times wider, output buffers 1.7 times;
- the unit enables and row lines three times wider, because a unit switched on with its code was still not fully
  on 0.4 ns later at ss, and the steps to codes 12 and 28 read -9 to -26 ps.

A first pass was tuned on the schematic with lumped estimates of the drawn loads; extracted, it came out 14 to
36 % slower than those estimates gave, because the drawn loads couple to switching neighbours and not only to
ground.

====  =========  ===========  ===========  ==========  ===============
run   temp, C    min_ps       max_ps       step_ps     min_step_ps
====  =========  ===========  ===========  ==========  ===============
tt    -40        614.6        1169.9       28.6        7.4
tt    105        647.5        1243.8       38.8        5.4
ff    -40        491.2        885.2        20.0        3.9
ff    105        531.5        964.3        28.7        4.8
ss    -40        805.2        1591.4       48.2        2.5
====  =========  ===========  ===========  ==========  ===============

At ss the line could not reach 750 ps, so the bench's data-delay part found no code near it and stopped. With the
four-times mux, m carried 130 fF and decoder_tb at tt lost m's mid-bit edges behind its stand-in for rxbuf's
output stage; with the 2.5-times mux it ran, but the latch's qs and qsb carried 31 and 40 fF of wire, and q
followed m by 500 ps, a whole symbol, so decoder_tb stopped there too.

Outcome: delay_min missed at ss by about 100 ps and the decoder's data path too slow when drawn. The resize is
not landed. The next step is a redesign of the decoder for drawn loads: the latch, flops and recovered-clock gates
placed together, m buffered inside the block, and a line whose fixed load per stage is a smaller share of its
units (design note 9.2).
