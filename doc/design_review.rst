.. ==============================================================================
.. design_review.rst   findings against the lane plan and their cover
.. ==============================================================================

=====================
hayline design review
=====================

1. Scope
========

The plan was worked through by readers who had no part in it and were given only the requirement and the plan.
They worked concrete cases step by step and reported only faults they could show. A second reading of the plan
added five cases (S1 to S5). Each finding below is fixed in the plan or in the circuits, and names the test or run
that covers it, either built now or in the step that builds the part it concerns. Severity is serious where the
lane would fail a row or lose data, and moderate where a figure would be wrong without an error.

2. Findings on the first plan
=============================

The table lists each finding with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R1
     - An encoder that retimes d on ck1g and then XORs it with ck1g puts a runt of one clock-to-Q on m at every
       data change. On 0,1,1 the next boundary edge reads the runt through the line and decodes bit k+1 wrong.
     - serious
     - menc muxes, on ck1g, NOT d retimed on ck1g's falling edge half a bit early and d retimed on its rising
       edge, each stable through the half in which it is selected.
     - bench menc_tb prints glitch_011_ps and glitch_100_ps, held to zero at tt by the rows encoder_glitch_011
       and encoder_glitch_100; the lane compares every bit at every corner.
   * - R2
     - A ring offset made of a gate delay (60 ps at tt, 86 ps at ss, 42 ps at ff) puts the calibrated tau at
       724 or 768 ps and leaves about 44 ps of early margin at ss.
     - serious
     - The edge flops are clocked straight from the decoder input, and the ring is the input mux and the line
       alone, so ring and tau differ only by the mux's two inputs.
     - bench decoder_tb prints ring_minus_tau_ps at the code nearest 750 ps, held to 10 ps at tt by the row
       ring_offset; the model's margin rows later.
   * - R3
     - Deterministic jitter budgeted at half its peak to peak. Each side of the window spans two edges of
       opposite polarity, so duty-cycle distortion costs its whole size.
     - serious
     - The budget counts the full peak to peak (45 ps at m), and rxbuf is designed to a 455 ps eye.
     - lane buf_eye_ps now; the model's margin rows and margin_error_pct later.
   * - R4
     - A line of plain inverters and MIM loads spreads 2.1 to 2.6 times over corners, which forces steps of
       43 to 48 ps at ss.
     - serious
     - Current-starved stages biased from a res_high_po constant-gm reference, so tau scales as R times C.
     - bench delayline at both temperature ends with mismatch (rows delay_min, delay_max, delay_step,
       delay_monotonic).
   * - R5
     - Drift and flop aperture budgeted at tt but judged at ss, where 30 mV and 15 C move tau by 34 ps.
     - serious
     - The budget is written at ss, the bias cuts supply sensitivity, and the recalibration period bounds drift
       to 5 C and 30 mV.
     - the model bench with tau slopes from block runs at each corner (not built yet).
   * - R6
     - des4's 2:4 stage sampled a stream as it changed, its bits were valid together for only 2 ns, and the
       TX hand-off had no stated edge.
     - serious
     - des4 ends in a single-edge output rank, des16 captures on rxclk's falling edge, ser16 launches on
       txclk's rising edge and ser4 captures on ck250's falling edge.
     - the lane deck carries the logic's boundary flops as kit standard cells; bench des4_tb prints their
       setup and hold; the flow's slack rows later.
   * - R7
     - While cal is high rclk carries runts that can leave des4's dividers and des16's pointers corrupt.
     - serious
     - des4 has a rst port, held by seq through calibration and 8 wclk after, released through a
       synchroniser on rclk.
     - bench des4_tb pulses rst with runts on rclk and compares words after it; the logic bench's
       recalibration-during-traffic case later.
   * - R8
     - With no search trial kept, code 0 is never measured; at code 31 the sixth window wraps to 0.
     - moderate
     - The sixth window measures whichever of c and c + 1 has no count, without wrapping, and cal_fail is set
       unless the two counts bracket the target.
     - logic bench cases with targets below tau(0), above tau(31) and between them (not built yet).
   * - R9
     - Two synchronised Gray counters give two counts of error (10 ps), not one.
     - moderate
     - The budget carries two counts.
     - the model's calibration residual over seeds (not built yet).
   * - R10
     - The slow corner was hot and the fast one cold, but at these supplies the kit's logic is slowest cold and
       fastest hot.
     - serious
     - ss is 1.71 V and -40 C, ff is 1.89 V and 105 C; the flow uses ss_n40C_1v60 and ff_100C_1v95.
     - every sign-off row at these corners; the delay line also at both temperature ends.

3. Cases from the second reading
================================

The table lists the five later cases. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - S1
     - The recalibration starts on idle, and the sender gets data a hundred word clocks later. Nothing aborts
       the calibration or holds the sender, so about 1500 payload words are lost, and des16 then searches for
       the training word in payload. Read as the local transmitter's state, idle would cut off live incoming
       data at every recalibration.
     - serious
     - idle is the far transmitter's state. seq raises a calibration request, the far side grants it and sends
       training words from the grant until des16 reports alignment, and a ready output tells the sender when
       payload may start.
     - a cocotb case with a data request during calibration (not built yet; pending row case-recal-idle).
   * - S2
     - The model takes one tau(code) curve per corner, so every lane shares the calibration error of one
       nominal line. A die whose nearest code is 15 ps off, with two counts and a moved offset, keeps 40 ps
       where the printed margin says 70 ps.
     - serious
     - The margin rows are computed at the worst calibration error: half the largest mismatched step, two
       counts and the ring-to-tau offset spread.
     - the model's margin rows (not built yet; pending row case-margin-worst-residual).
   * - S3
     - Closing the inverting ring while m toggles can trap three edges in the line, so the ring runs at three
       times its rate, a wrong code is kept and the search can end in cal_fail on a good lane.
     - serious
     - The decoder's input mux has a third state with a constant input, built like the other two. When cal
       rises the line's input is held until every stage has settled, and only then is the ring closed.
     - bench decoder_tb raises cal on live data, and the row ring_closed_on_live_data holds the result within
       10 ps of a clean start at tt. Runs at ss (code 3) and ff (code 29) gave 5.4 and 3.6 ps.
   * - S4
     - Calibration sets only the mean of the line's rising and falling delays. A 775/725 ps split, or delay
       that depends on the previous pulse's length, costs margin that neither the model nor the budget sees.
     - serious
     - Measure tau for both edges after 500 and 1000 ps pulses, carry both into the model, and add a
       line-distortion item to the timing budget.
     - bench delayline prints both edges after both pulse lengths at code 16. At tt a falling m edge takes 60 to
       70 ps longer than a rising one, and a rising edge after a 500 ps pulse about 60 ps less than after a
       1000 ps pulse, so the case holds for this line. The model and the budget take it later (pending row
       case-line-distortion).
   * - S5
     - A target of 158 counts sets a ring half-period near 810 ps. The window is 256 x 16 ns = 4096 ns, and
       2 x 4096 / (64 x 0.75 ns) gives 171 counts with no offset and 168 with a 10 ps offset.
     - serious
     - The target's reset value is the formula's result for the measured offset (168 to 171), and the model's
       margin rows run from that reset value without writing the register.
     - the logic's register block and the model bench (not built yet; pending row case-target-reset).
