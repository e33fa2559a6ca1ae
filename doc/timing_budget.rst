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

Figures come from the CI run of ``.ci/run`` on a clean clone of commit 9e3bf9a unless a row names another run.
Every transistor figure simulates the schematics, with the decoder's estimated wire loads, at the three corners
of the lane's sign-off configuration: tt (1.80 V, 27 C), ss (1.71 V, -40 C, resistors and capacitors high) and
ff (1.89 V, 105 C, resistors and capacitors low). The drawn decoder is judged alone (README, section 2.7) and
enters no figure here. Model figures come from bench model, which takes its parameters from block runs of the
same schematics at the corner. The budget's allotments are written at ss, where the rows are hardest, and stand
beside the figures of all three corners.

2. Path from the far pad to the recovered clock
================================================

q changes dq after each mid-bit edge of m and holds for one bit. The recovered clock is rclk = NOT (q XOR mh),
where mh is m tapped from the line after the fourth of its six stages. The tap is placed so that rclk rises
T/2 + dq after each mid-bit edge, in the middle of q's valid window and 500 ps from either change of q. Only
the rising edge is used. The table gives the delays along this path and names those that no run has recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 37

   * - step
     - tt, ps
     - ss, ps
     - ff, ps
     - source and kind
   * - rxbuf, far pad to m
     - 154.4
     - 186.9
     - 140.4
     - rxfront_tb (buf_delay_ps), schematic, 127 bits, ``signoff sim`` at each corner on commit c0334c2,
       whose circuits are those of commit 9e3bf9a.
   * - delay line, m to md at the trained code
     - 752.2
     - 754.3
     - 752.4
     - Set by calibration and not measured on the lane. The target of 169 counts trains the ring
       half-period to 757.4 ps, and tau is that less the ring offset of decoder_tb (5.2, 3.1 and 5.0 ps,
       schematic). The search's residual of up to half a step and two counts comes on top.
   * - edge flops, SR latch and q buffer, m to q (dq)
     - 194
     - 255
     - 161
     - decoder_tb, schematic, mean over the changes of q in 64 PRBS7 bits.
   * - tap, its two inverters, the XOR and the output inverter, m to rclk rising
     - not measured
     - not measured
     - not measured
     - decoder_tb simulates this path but prints no delay for it.
   * - rclk rising to des4's samplers closing
     - 216
     - 292
     - 177
     - Design notes, note 5.1 (des4, schematic, run not named).
   * - des4 output rank to des16, captured on rxclk's falling edge
     - timed in the flow
     - timed in the flow
     - timed in the flow
     - Bench flow times the hand-off with des4_tb's clock-to-d (0.263 ns at most, 0.102 ns at least) as
       input delays at ss_n40C_1v60 and ff_100C_1v95 with a 5 % derate. Every path of the routed logic,
       this one included, holds at least 0.083 ns of setup slack and 0.113 ns of hold slack (routed layout,
       ``signoff sim`` at commit a976622).

decoder_tb also gives rclk's place in q's window: the shortest time from a change of q to the next rising
edge of rclk (q_setup_ps) is 517.7, 488.2 and 509.5 ps at tt, ss and ff, and the shortest time from that edge
to the following change of q (q_hold_ps) is 469.6, 465.4 and 483.1 ps (schematic, 64 PRBS7 bits, ``signoff
sim`` at each corner on commit c0334c2). At ss des4's samplers close 292 ps after rclk rises, which leaves
173 ps of q_hold_ps before q changes again, before jitter.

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
     - lane, schematic, 136 bits, both neighbours switching. The specification's row, not a margin item.
   * - far-pad intervals against 500 and 1000 ps, ps
     - part of 35
     - within 12 to 17
     - within 12 to 17
     - within 12 to 17
     - Design notes, note 3.5 (rxfront_tb, schematic, run not named), which gives the far pad's part of
       each interval of rxfront_tb as 12 to 17 ps over the three corners, with no figure for each corner.
   * - rxbuf duty-cycle distortion, ps
     - part of 35
     - 5.8
     - 1.2
     - 0.9
     - rxfront_tb, schematic, 127 bits.
   * - rxbuf pattern dependence with crosstalk, worst interval at its output, boundary and mid-bit, ps
     - part of 35
     - 19.2 and 17.8
     - 22.6 and 15.2
     - 21.0 and 12.4
     - rxfront_tb, schematic, 127 bits, both neighbours switching. The far pad's part is inside these.
   * - crosstalk jitter alone
     - part of 35
     - not separated
     - not separated
     - not separated
     - Both neighbours switch in every run, so crosstalk is inside the intervals and no run gives it alone.
   * - deterministic jitter at the decoder input, worst interval, early side (boundary) and late side
       (mid-bit), ps
     - 35
     - 24.9 and 13.9
     - 34.3 and 18.5
     - 27.3 and 17.2
     - lane, schematic, 136 bits, both neighbours switching. The four rows above are inside it.
   * - random jitter, two edges at 1e-12, ps
     - 80
     - 79.5
     - 79.5
     - 79.5
     - Model assumption, 7.03 x sqrt(2) x 8 ps rms. ngspice's devices are silent, so no transistor run
       shows it.
   * - half the largest step of the line, ps
     - 20
     - 15.45
     - 22.45 (over)
     - 10.55
     - delayline, schematic, largest step 30.9, 44.9 and 21.1 ps over 5 mismatch samples at -40 and 105 C.
   * - line distortion, largest deviation of a data delay from the ring half-period less 5.5 ps, ps
     - 10
     - 35.5 (over)
     - 40.7 (over)
     - 29.9 (over)
     - delayline, schematic, worst of the same ten runs. The ss figure is at 105 C with mismatch sample 1.
   * - ring-to-tau offset, ring half-period less tau, ps
     - 5 (spread)
     - 5.2
     - 3.1
     - 5.0
     - decoder_tb, schematic, no mismatch. Its distance from the 7.4 ps that the target's reset value
       assumes is 2.2, 4.3 and 2.4 ps.
   * - flop aperture, hold (early side) and setup (late side), ps
     - 15
     - 6.0 and 60.6 (over)
     - (bench stopped)
     - 8.2 and 43.6 (over)
     - aperture, extracted, worst of both edge flops and both senses of md at the code nearest 1000 ps,
       ``make bench-aperture`` at each corner on commit 6d9e9b6 (Design notes, section 15). The set flop
       sets the hold and the clear flop's late clear the setup. At ss the bench stops without figures.
   * - dq, m to q, ps
     - (not a margin item)
     - 194
     - 255
     - 161
     - decoder_tb, schematic. It delays q and rclk alike and takes nothing from the window.
   * - count quantisation, two counts, ps
     - 10
     - 9.0
     - 9.0
     - 9.0
     - Model, 4.5 ps a count (Design notes, note 8.3). Each of the two Gray counters is read through a
       synchroniser with one count of error.
   * - drift over one recal period and the grant bound (5 C, 30 mV), ps
     - 10
     - 19.3 (over)
     - 28.3 (over)
     - 14.7 (over)
     - model, from runs of the line at both temperature ends and at VDD - 30 mV at the corner (schematic).
       The ss figure is from this run (README, section 2.2). tt and ff are from the CI run of commit
       1654529 (Design notes, note 8.3).

Three items exceed their allotment. Line distortion is 3.0 to 4.1 times its 10 ps at every corner, because an
edge after a 500 ps pulse comes early while the unit capacitors finish charging through their switches' pfets
(Design notes, notes 4.16 and 4.18, pending row line_distortion). Drift is 1.5 to 2.8 times its 10 ps, most
of it the line's supply slope. At commit 853672f, 30 mV moved tau by 18.1, 27.5 and 12.5 ps and 1 C by
0.255, 0.011 and 0.442 ps at tt, ss and ff (Model long runs, section 3). Half the largest step at ss is 22.45 ps
against 20 ps, from a 44.9 ps step against the 39 ps that the allotment assumes (pending key line-step-budget).
The deterministic jitter at ss is within its 35 ps by 0.7 ps. At the crossing ff_rc_high the ring offset reads
13.8 ps (Crossed corners, section 5.1, commit 853672f, schematic), 6.4 ps from the 7.4 ps assumed, which would
exceed its 5 ps spread. The flop aperture's setup is 2.9 and 4.0 times its 15 ps at
ff and tt, and its hold is within 15 ps. The clear flop still decides late when md rises just before m falls and
moves again while m holds (Design notes, note 15.4).

4. Sum against the model
========================

The table adds the items of section 3 as a worst-case stack for each side at each corner and sets the result
against the model's margin rows. Each item is taken at the worst that its bench found, on any edge, temperature
end and mismatch sample. The ring offset's distance from 7.4 ps is charged to both sides, because its spread over
lanes and samples has not been measured. The flop aperture takes the hold from the early side and the setup
from the late side.

=========================  =======  =======  =======  =======  =======  =======
item, ps                   tt       tt       ss       ss       ff       ff
                           early    late     early    late     early    late
=========================  =======  =======  =======  =======  =======  =======
window at 750 ps           250      250      250      250      250      250
deterministic jitter       -24.9    -13.9    -34.3    -18.5    -27.3    -17.2
random jitter              -79.5    -79.5    -79.5    -79.5    -79.5    -79.5
line distortion            -35.5    -35.5    -40.7    -40.7    -29.9    -29.9
half the largest step      -15.45   -15.45   -22.45   -22.45   -10.55   -10.55
two counts                 -9.0     -9.0     -9.0     -9.0     -9.0     -9.0
ring-to-tau offset         -2.2     -2.2     -4.3     -4.3     -2.4     -2.4
drift                      -19.3    -19.3    -28.3    -28.3    -14.7    -14.7
flop aperture              -44.2    -69.6    -50.8    -71.8    -36.7    -61.8
margin of the stack        19.95    5.55     -19.35   -24.55   39.95    24.95
model margin               101.4    87.3     83.8     61.2     106.6    97.7
model less the aperture    57.2     17.7     33.0     -10.6    69.9     35.9
=========================  =======  =======  =======  =======  =======  =======

The model's margins are the rows margin_early and margin_late of bench model (README, section 2.2), each the
worst of 16 lanes with drift applied against each side, less 79.5 ps of random jitter, and they leave out the
flop aperture. The stack misses 60 ps on both sides at every corner. The model without the aperture meets it on
both sides at every corner, and with the aperture subtracted per side it misses on the late side at every
corner and on the early side at tt and ss.

The stack adds each bench's worst as if all of them fell on one edge. The model applies each lane's line and
front end edge by edge and reports the worst lane, so its items are those of the one edge that sets each margin.
The table splits the ss margins of both into items. The model's columns are from the CI run of commit 1654529
(Design notes, note 8.3), which gave 85.2 and 60.6 ps, and the centre is the trained tau's distance from 750 ps.

=============================  =========  ==========  ==========  ===========  ===========
item at ss, ps                 allotted   stack,      stack,      model,       model,
                                          early       late        early        late
=============================  =========  ==========  ==========  ===========  ===========
window at 750 ps               250        250         250         250          250
centre and ring offset         -5         -4.3        -4.3        5.3          -9.8
half a step and two counts     -30        -31.45      -31.45      -23.8        -24.5
drift                          -10        -28.3       -28.3       -27.6        -27.6
line distortion                -10        -40.7       -40.7       -28.3        -25.6
interval at the decoder input  -35        -34.3       -18.5       -10.9        -22.5
flop aperture                  -15        -50.8       -71.8       none         none
random jitter                  -80        -79.5       -79.5       -79.5        -79.5
margin                         65         -19.35      -24.55      85.2         60.6
=============================  =========  ==========  ==========  ===========  ===========

Three items account for the difference. The delay line's worst distortion (40.7 ps) is at ss 105 C with one
mismatch sample, while the ss corner runs at -40 C, and the model's worst lanes lose 28.3 and 25.6 ps. The
worst interval at the decoder input and the worst distortion fall on different edges, and the model's early
side loses only 10.9 ps to the interval. The model's residual is half the largest ring step next to the lane's
own code plus two counts, not half the largest step anywhere on the line. The model's centre gives the early
side 5.3 ps and takes 9.8 ps from the late side, because its lanes train long at ss (Design notes, note 8.3).
The lane bench backs the model's noise-free margin at its own code, within 0.1, 2.2 and 11.5 % at tt, ss and
ff (row margin_agreement).

The model now takes the flop aperture from bench aperture at the corner. On the extracted decoder of commit
6d9e9b6 (``make bench-model``, 20000 bits a lane) its margins are 119.4 ps early and 11.6 ps late at tt and 109.5
ps early and 41.0 ps late at ff, so the late side misses 60 ps at both corners, by the clear flop's setup of 60.6
and 43.6 ps (Design notes, note 15.7). No model run was made at ss, where bench aperture stops. The clear flop's
setup, the line's distortion and its drift are the items that the decoder's next design must bring down, in that
order of size.

5. Recovered-clock jitter
=========================

rclk's rising edge follows each mid-bit edge of m through the tap and the XOR, so it carries the timing of
the mid-bit edges at the decoder input and the tap's own dependence on polarity and pulse history. The change
of q does not set it. The table compares the lane's rclk jitter with its parts.

================================================  ======  ======  ======  ====================================
figure, ps                                        tt      ss      ff      bench and kind
================================================  ======  ======  ======  ====================================
rclk jitter in the lane, peak to peak             52.9    85.2    39.6    lane, schematic, 136 bits
rclk jitter of the decoder alone, peak to peak    25.8    50.1    21.2    decoder_tb, schematic, 64 bits
worst boundary interval at the decoder input      24.9    34.3    27.3    lane, schematic, 136 bits
================================================  ======  ======  ======  ====================================

The decoder alone and the front end's worst interval add up to 50.7, 84.4 and 48.5 ps, close to the lane's
jitter at tt and ss and 8.9 ps above it at ff. The figures are of different kinds (time interval error against
a fitted 1 GHz grid, and an interval against its nominal), so this comparison is rough. The row's limit of
120 ps is met at every corner with 34.8 ps to spare at ss. It is judged on silent transistors. With 8 ps rms
on the mid-bit edge that sets each rising edge, an estimate at 1e-12 would add up to 2 x 7.03 x 8 = 112.5 ps
peak to peak, which the row does not contain. The change of q before each rising edge follows the same mid-bit
edge and moves with it.

6. Figures not yet measured
===========================

The table lists the figures that the budget needs and the repository does not hold, with the bench that will
measure each.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - figure
     - bench or run
   * - the flop aperture in the model's margins, edge by edge
     - bench model, from bench aperture's sweep (pending key model-aperture)
   * - the items of section 3 at 1.25 Gb/s, where tau trains to 600 ps and each side starts at 200 ps
     - bench lane_fast gives the lane's figures and the model's margins at tt, and the rate sweep the model's
       margins at every corner (section 7); no block bench runs at that rate
   * - far-pad intervals at each corner
     - rxfront_tb's interval measurement applied to the far pad
   * - crosstalk jitter alone
     - rxfront_tb with the neighbours held, or the neighbour terms that bench model fits to the front end
   * - delay from m to rclk's rising edge
     - decoder_tb simulates the path and prints no figure for it
   * - every item on the extracted decoder
     - the lane with the drawn decoder, once its line holds its rows after extraction (pending key
       layout-decoder)

7. At 1.25 Gb/s
===============

At 1.25 Gb/s the bit is 800 ps and tau trains to 600 ps, so each side of the window starts at 200 ps and the
random-jitter allowance of 79.5 ps takes a larger share. Bench lane_fast ran the lane at tt with 0 errors in 136
bits, and its noise-free margins were 174.9 ps early and 167.1 ps late on transistors against 193.1 and 168.1 ps
in the model (``signoff sim`` on commit e26b703, schematic). The model's rate sweep on the same commit (Rate
sweep, model with 8 ps rms of random jitter a edge) gives late margins at 1.25 Gb/s of 44.3, 29.6 and 53.2 ps
at tt, ss and ff, against the 60 ps that the specification asks at 1 Gb/s only.
