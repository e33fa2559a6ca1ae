.. ==============================================================================
.. timing_budget.rst   pad-to-recovered-clock timing budget
.. ==============================================================================

=============================================
hayline pad-to-recovered-clock timing budget
=============================================

1. Window
=========

The decoder recovers each bit from its mid-bit edge. A mid-bit edge at m, the decoder's input pin, enters the
delay line and reaches md tau later, while the edge flops, clocked by m, sample md at every edge of m. With tau
trained to 750 ps the window has 250 ps on each side. The early side (bit boundary) runs from a boundary edge,
500 ps after the mid-bit edge before it, to that mid-bit edge's arrival at md, and the boundary edge is blanked
only if it comes first. The late side (next mid-bit) runs from that arrival to the next mid-bit edge of an
unequal bit, 1000 ps after the first. Each side is the interval between two edges of m of opposite polarity, so
it loses the whole peak-to-peak deterministic jitter and the random jitter of both edges. The specification asks
for at least 60 ps on each side in the model, at an estimated 1e-12 error rate with 8 ps rms of random jitter
per edge.

Figures come from the CI run of ``.ci/run`` on a clean clone of commit d38cf1e unless a row names another run.
Every transistor figure simulates Magic's extraction (capacitance only) of the drawn decoder and the other cells'
schematics with their estimated wire loads, at the three corners of the lane's sign-off configuration: tt
(1.80 V, 27 C), ss (1.71 V, -40 C, resistors and capacitors high) and ff (1.89 V, 105 C, resistors and capacitors
low). Model figures come from bench model, which takes its parameters from block runs of the same netlists at the
corner. The budget's allotments are written at ss, where the rows are hardest, and stand beside the figures of all
three corners.

2. Path from the far pad to the recovered clock
================================================

q changes dq after each mid-bit edge of m and holds for one bit. The recovered clock is rclk = NOT (q XOR mh),
where mh is m tapped from the line's third stage through one inverter. Only the rising edge of rclk is used. The
table gives the delays along this path and names those that no run has recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 37

   * - step
     - tt, ps
     - ss, ps
     - ff, ps
     - source and kind
   * - rxbuf, far pad to m
     - 154.5
     - 186.9
     - 140.4
     - rxfront_tb (buf_delay_ps), schematic, 127 bits.
   * - delay line, m to md at lane 0's trained code
     - 747.6
     - 754.8
     - 737.1
     - bench model's tau at lane 0's code (15, 6 and 22), model on extracted line runs. The target of 169
       counts trains the ring half-period to 757.4 ps, and tau is that less the ring offset of the line at
       that code and less the residual of the search.
   * - edge flops, SR latch and q buffer, m to q (dq)
     - 378
     - not measured
     - 314
     - decoder_tb, extracted, mean over the changes of q in 64 PRBS7 bits. At ss the bench stops because q
       follows bit 7's mid-bit edge of m by more than a symbol (pending rows of decoder_tb).
   * - tap, its inverters, the XOR and the output inverter, m to rclk rising
     - not measured
     - not measured
     - not measured
     - decoder_tb simulates this path but prints no delay for it.
   * - des4 output rank to des16, captured on rxclk's falling edge
     - timed in the flow
     - timed in the flow
     - timed in the flow
     - Bench flow times the hand-off with des4_tb's clock-to-d as input delays at ss_n40C_1v60 and
       ff_100C_1v95 with a 5 % derate, and every path of the routed logic holds at least 0.083 ns of setup
       slack and 0.113 ns of hold slack (routed layout, ``signoff sim`` at commit a976622).

decoder_tb also gives rclk's place in q's window: the shortest time from a change of q to the next rising edge of
rclk (q_setup_ps) is 445.0 and 438.1 ps at tt and ff, and the shortest time from that edge to the following
change of q (q_hold_ps) is 521.0 and 527.7 ps (extracted, 64 PRBS7 bits).

3. Items
========

The table gives every item of the budget at tt, ss and ff beside its allotment at ss. Each side of the window
loses every item unless the row says otherwise. Rows marked over exceed their allotment.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 32

   * - item
     - allotted at ss, each side, ps
     - tt
     - ss
     - ff
     - bench, run and kind
   * - far-pad eye height, mV
     - (at least 300 mV)
     - 658
     - 588
     - 648
     - lane, extracted decoder, 136 bits, both neighbours switching. The specification's row, not a margin
       item.
   * - rxbuf duty-cycle distortion, ps
     - part of 35
     - 5.7
     - 0.9
     - 0.9
     - rxfront_tb, schematic, 127 bits.
   * - rxbuf pattern dependence with crosstalk, worst interval at its output, boundary and mid-bit, ps
     - part of 35
     - 19.0 and 17.7
     - 22.8 and 14.9
     - 20.8 and 12.3
     - rxfront_tb, schematic, 127 bits, both neighbours switching, into an estimated 25 fF at the decoder's
       input.
   * - deterministic jitter at the decoder input, worst interval, early side (boundary) and late side
       (mid-bit), ps
     - 35
     - 21.4 and 14.2
     - 34.1 and 18.1
     - 22.4 and 12.1
     - lane, extracted decoder, 136 bits, both neighbours switching. The rows above are inside it.
   * - random jitter, two edges at 1e-12, ps
     - 80
     - 79.5
     - 79.5
     - 79.5
     - Model assumption, 7.03 x sqrt(2) x 8 ps rms. ngspice's devices are silent, so no transistor run
       shows it.
   * - half the largest step of the line, ps
     - 20
     - 12.5
     - 17.5
     - 10.6
     - delayline, extracted, largest step 25.0, 34.9 and 21.3 ps over 5 mismatch samples at -40 and 105 C.
   * - line distortion, largest deviation of a data delay from the ring half-period less the offset, ps
     - 10
     - 34.5 (over)
     - 47.5 (over)
     - 42.3 (over)
     - delayline, extracted, worst of the same ten runs.
   * - ring-to-tau offset, ring half-period less tau, ps
     - 5 (spread)
     - 5.8
     - not measured
     - 9.4
     - decoder_tb, extracted, no mismatch. Its distance from the 5.5 ps that the target's reset value assumes
       is 0.3 and 3.9 ps.
   * - flop aperture, hold (early side) and setup (late side), ps
     - 15
     - not measured
     - not measured
     - not measured
     - Bench aperture's deck stops on the drawn flops. The first drawn flops gave a worst setup of 60.6 ps and
       a worst hold of 6.0 ps at tt (Design notes, section 15, extraction of commit 6d9e9b6).
   * - count quantisation and half a ring step at the lane's own code, ps
     - 10 and 20
     - 19.5
     - 20.2
     - 17.5
     - model, the worst lane's calibration residual item (half the largest ring step next to its code plus
       two counts of 4.5 ps).
   * - drift over the longest interval between good calibrations (5 C, 30 mV), ps
     - 10
     - 23.3 (over)
     - 33.9 (over)
     - 17.9 (over)
     - model, the worst of the four data delays' own drift over 71680 wclk, from line runs at both
       temperature ends and at VDD - 30 mV and VDD + 30 mV at the corner (extracted line runs).

Two items exceed their allotment at every corner, and both have their causes in the line's topology
(the architecture, section 4). Line distortion is 3.4 to 4.8 times its 10 ps, because an edge after a 500 ps
pulse comes early while the unit capacitors finish charging through their switches' pfets (Design notes, note
4.18). Drift is 1.8 to 3.4 times its 10 ps, most of it the supply: 30 mV moves the data delays by 13.6 to 21.4,
21.7 to 33.6 and 9.9 to 14.8 ps at tt, ss and ff (bench model's slopes). The flops' aperture is not measured on
the drawn flops.

4. The model's window
=====================

Bench model computes each side of the window as a quarter bit less its items, on the pair of edges that sets
the worst margin of the worst of 16 lanes. Centring is the trained tau's distance from 0.75 T, the residual half
the largest ring step next to the lane's code plus two counts, drift that edge's own data delay's drift, distortion
the edge's delay after its own two pulses less the lane's mean, and interval the pair's spacing at the decoder's
input against half a bit or a bit. The table gives the items in ps.

==========================  ========  =====  =====  =====  =====  =====  =====
item                        allotted  tt     tt     ss     ss     ff     ff
                            at ss     early  late   early  late   early  late
==========================  ========  =====  =====  =====  =====  =====  =====
quarter bit                 250       250    250    250    250    250    250
random jitter at 1e-12      80        79.5   79.5   79.5   79.5   79.5   79.5
centring                    5         8.7    -4.7   -0.8   5.8    6.7    -6.9
calibration residual        30        19.5   19.5   20.1   20.2   17.5   17.0
drift                       10        16.0   22.7   23.4   33.9   12.7   17.1
distortion                  10        44.7   33.4   51.3   44.1   26.0   26.5
interval                    35        15.8   28.9   12.6   22.8   12.7   24.7
aperture                    15        none   none   none   none   none   none
margin                      65        65.8   70.7   63.8   43.6   94.8   92.0
==========================  ========  =====  =====  =====  =====  =====  =====

The late side at ss misses the specification's 60 ps by 16.4 ps before the aperture, with drift and distortion 58
ps over their allotments together. The early side at tt and ss holds the row by 5.8 and 3.8 ps, so any aperture
above those figures takes it below. The lane bench backs the model's noise-free margins at its own code within
2.4, 3.3 and 8.1 % at tt, ss and ff on the larger of the two sides' errors (row margin_agreement), and the model's
bit-boundary side stands 4.8, 6.7 and 15.9 ps wider than the lane's.

5. Recovered-clock jitter
=========================

rclk's rising edge follows each mid-bit edge of m through the tap and the XOR, so it carries the timing of the
mid-bit edges at the decoder input and the tap's own dependence on polarity and pulse history. The table compares
the lane's rclk jitter with its parts.

================================================  ======  ======  ======  ====================================
figure, ps                                        tt      ss      ff      bench and kind
================================================  ======  ======  ======  ====================================
rclk jitter in the lane, peak to peak             63.4    68.0    64.6    lane, extracted, 136 bits
rclk jitter of the decoder alone, peak to peak    52.5    --      45.4    decoder_tb, extracted, 64 bits
worst boundary interval at the decoder input      21.4    34.1    22.4    lane, extracted, 136 bits
================================================  ======  ======  ======  ====================================

The row's limit of 120 ps is met at every corner with 52 ps to spare at ss. It is judged on silent transistors.
With 8 ps rms on the mid-bit edge that sets each rising edge, an estimate at 1e-12 would add up to 2 x 7.03 x 8 =
112.5 ps peak to peak, which the row does not contain.

6. Figures not yet measured
===========================

The table lists the figures that the budget needs and the repository does not hold, with the bench that will
measure each.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - figure
     - bench or run
   * - the flop aperture in the model's margins, per flop and polarity
     - bench model, from bench aperture's deck on the corner's extraction (pending key model-aperture)
   * - dq, the ring offset and the decoder's errors at ss
     - decoder_tb, which stops at ss on the drawn flops
   * - the items of section 3 at 1.25 Gb/s, where tau trains to 600 ps and each side starts at 200 ps
     - bench lane_fast gives the lane's figures at tt, and the rate sweep the model's margins at every corner
   * - far-pad intervals at each corner
     - rxfront_tb's interval measurement applied to the far pad
   * - crosstalk jitter alone
     - rxfront_tb with the neighbours held, or the neighbour terms that bench model fits to the front end
   * - delay from m to rclk's rising edge
     - decoder_tb simulates the path and prints no figure for it

7. At 1.25 Gb/s
===============

At 1.25 Gb/s the bit is 800 ps and tau trains to 600 ps, so each side of the window starts at 200 ps and the
random-jitter allowance of 79.5 ps takes a larger share. Bench lane_fast ran the lane at tt with 0 errors in 136
bits at code 7, and its noise-free margins were 177.5 ps early and 149.9 ps late on transistors against 179.5 and
150.6 ps in the model (CI run of commit d38cf1e, extracted decoder). Less the random-jitter allowance, these
would leave 98.0 and 70.4 ps before drift and the lanes' mismatch, which the lane deck does not carry.
