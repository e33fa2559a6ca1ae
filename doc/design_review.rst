.. ==============================================================================
.. design_review.rst   findings against the lane plan and their cover
.. ==============================================================================

=====================
hayline design review
=====================

1. Scope
========

The plan was worked through on concrete cases, step by step, against the requirement and the plan alone, and
only faults that a case showed are listed. A second reading of the plan added five cases (S1 to S5). Each finding
below is fixed in the plan or in the circuits, and names the test or run that covers it, either built now or in
the step that builds the part it concerns. A cover that begins with open names the change to the circuit that must
come first. Severity is serious where the lane would fail a row or lose data, and moderate where a figure would be
wrong without an error.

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
     - bench decoder_tb prints ring_minus_tau_ps at the code nearest 750 ps, held to 10 ps at every corner by
       the row ring_offset; the model bench carries each lane's offset into margin_early and margin_late.
   * - R3
     - Deterministic jitter budgeted at half its peak to peak. Each side of the window spans two edges of
       opposite polarity, so duty-cycle distortion costs its whole size.
     - serious
     - The budget counts the full peak to peak (45 ps at m), and rxbuf is designed to a 455 ps eye.
     - lane buf_eye_ps; the model's margin rows, which take both edges of each side; the lane's
       margin_error_pct.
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
     - the model bench, with tau's slopes from runs of the line at both temperature ends and at VDD - 30 mV at
       each corner (rows margin_early and margin_late). The flop aperture enters the margins with R26's cover.
   * - R6
     - des4's 2:4 stage sampled a stream as it changed, its bits were valid together for only 2 ns, and the
       TX hand-off had no stated edge.
     - serious
     - des4 ends in a single-edge output rank, des16 captures on rxclk's falling edge, ser16 launches on
       txclk's rising edge and ser4 captures on ck250's falling edge.
     - the lane deck carries the logic's boundary flops as kit standard cells; bench des4_tb prints their
       setup and hold, and ser4_tb the TX hand-off's, at every corner; the flow's slack rows later.
   * - R7
     - While cal is high rclk carries runts that can leave des4's dividers and des16's pointers corrupt.
     - serious
     - des4 has a rst port, held by seq through calibration and 8 wclk after, released through a
       synchroniser on rclk.
     - bench des4_tb pulses rst with runts on rclk and compares words after it; the logic bench's case
       recalibration_in_traffic.
   * - R8
     - With no search trial kept, code 0 is never measured; at code 31 the sixth window wraps to 0.
     - moderate
     - The sixth window measures whichever of c and c + 1 has no count, without wrapping, and cal_fail is set
       unless the two counts bracket the target.
     - the logic bench's case target_at_line_ends, with targets below tau(0), above tau(31) and between
       tau(0) and tau(1).
   * - R9
     - Two synchronised Gray counters give two counts of error (10 ps), not one.
     - moderate
     - The budget carries two counts.
     - the model bench's residual allowance, half the lane's largest step next to its code plus two counts
       (rows margin_early and margin_late).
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
     - the logic bench's case recalibration_in_traffic, in which every payload word arrives once and in order
       across a recalibration.
   * - S2
     - The model takes one tau(code) curve per corner, so every lane shares the calibration error of one
       nominal line. A die whose nearest code is 15 ps off, with two counts and a moved offset, keeps 40 ps
       where the printed margin says 70 ps.
     - serious
     - The margin rows are computed at the worst calibration error: half the largest mismatched step, two
       counts and the ring-to-tau offset spread.
     - the model bench's rows margin_early and margin_late, at each lane's worst residual.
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
     - bench delayline prints the four data delays and the ring half-period at the code nearest 750 ps, and
       the row line_distortion holds each within 10 ps of the ring half-period less the offset (R12). The model
       takes each edge's own delay. The first cut delayed a falling m edge 60 to 70 ps longer than a rising
       one at code 16, tt, so the case held. The reworked line gives 12.8 to 40.8 ps over the bench's 30
       mismatch runs (CI run of commit 1654529), and the row is pending.
   * - S5
     - A target of 158 counts sets a ring half-period near 810 ps. The window is 256 x 16 ns = 4096 ns, and
       2 x 4096 / (64 x 0.75 ns) gives 171 counts with no offset and 168 with a 10 ps offset.
     - serious
     - The target's reset value is the formula's result for the measured offset (168 to 171), and the model's
       margin rows run from that reset value without writing the register.
     - the register block resets the target to 169 (ring offset 9.6 ps at tt, bench decoder_tb), and the
       model bench reads that reset value from the logic and never writes it.

4. Findings after the first lane
================================

The first lane landed with its delay line short of range at ff and over its step at ss, and its waveforms at the
decoder input were measured. The plan's sections on the line, the logic and the budgets were changed, and the
changed parts were worked through again on concrete cases. The table lists the six findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R11
     - With the first cut's corner spread of up to 2.1, a unary bank alone cannot give 25 ps steps: tau(0) at
       most 700 ps at ss and tau(31) at least 800 ps at ff force steps of at least 31.6 ps at ss, and half a
       step then leaves about 59 ps of margin.
     - serious
     - A unary bank of 31 equal units, thermometer-decoded and dealt round the stages, and a bias whose current
       goes as VDD over a res_high_po through a replica loop, so tau follows R times C.
     - bench delayline at both temperature ends with mismatch (rows delay_min, delay_max, delay_step,
       delay_monotonic); the model bench's drift term from the line at VDD - 30 mV.
   * - R12
     - Half the spread of the four data delays does not bound the line's distortion, because the ring trains the
       delay after pulses of about 760 ps. A line with equal rise and fall but 20 ps more delay after 1000 ps than
       after 500 ps trains the 1000 ps delay to 750 ps and loses 20 ps on the early side. The bench also measured
       at code 16 only, which is 990 ps at ss and 570 ps at ff.
     - serious
     - Each data delay must lie within 10 ps of the ring half-period less the offset, at the code nearest 750 ps,
       at every corner and temperature end.
     - bench delayline prints the four delays, the ring half-period and distortion_ps at the code nearest 750 ps
       (row line_distortion).
   * - R13
     - At the grant the last payload word is still in flight. cal resets des16's write side with it inside, the
       write pointer jumps to 0 while the read pointer stays, and two old words come out again after every
       recalibration.
     - serious
     - cal rises only after des16 has delivered four training words after the grant, and both FIFO sides are
       reset together.
     - logic bench case: payload up to the grant, a recalibration, payload after ready, every word once and in
       order.
   * - R14
     - A far sender that always has payload never grants, and nothing reports it. A time-out counted from
       cal_req ends the search part way after a late grant. A failed recalibration leaves a trial code and des16
       never aligns.
     - serious
     - The grant comes within 1024 wclk, pre-empting payload, grant_timeout is reported after 2048 wclk, the
       4096 wclk time-out counts from the grant, and a failed recalibration restores the last good code.
     - logic bench cases: a grant that never comes, a late grant, a recalibration that fails on a drifted line.
   * - R15
     - The target formula fixed the window at 4096 ns, but wclk follows the bit clock. At 1.25 Gb/s the window
       is 3277 ns and a target of 210 trains tau to about 478 ps.
     - moderate
     - target = round(128 T / (0.75 T + offset)), in which only the offset depends on the rate.
     - the target register's reset value in regs; bench lane_fast trains on the model with 169 at 1.25 Gb/s
       and runs the lane there, and make rate-sweep trains the model at eight rates from 0.8 to 1.4 Gb/s
       (Rate sweep).
   * - R16
     - At ss the lane's waveform at the decoder input has mid-bit to boundary intervals up to 602 ps and
       mid-bit to mid-bit intervals down to 936 ps, 102 and 64 ps from nominal against a budget of 45 ps, while
       the far pad stays within 486 to 512 ps. rxbuf's high pulses are 73 ps shorter than its low ones.
     - serious
     - rxbuf is reworked to 45 ps at every corner, and the line to 10 ps of distortion.
     - the lane prints interval_boundary_ps and interval_mid_ps (rows lane_interval_boundary and
       lane_interval_mid, at most 45 ps at every corner); bench rxfront_tb prints the same with both
       neighbours switching; the model's margin rows.

5. Findings after the first drawing
===================================

The first drawing of the decoder came out twice as slow at code 0 as its schematic. The plan's sections on the
line's range, the budgets and the layout were changed and worked through again on concrete cases (R17 to R21).
The layout script and the extracted netlist of the landed drawing were read as well (R22, R23). The table lists
the seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R17
     - The corner spread k was taken at -40 C alone. res_high_po rises 7.8 % from -40 to 105 C and the drawn
       lines ran 3.4 to 8.2 % slower hot, so k across the rows' conditions is 1.70 to 1.77, and the 660 and
       840 ps targets need a ratio tau(31) / tau(0) of 2.09 to 2.25 at ff rather than 1.87 to 2.0.
     - serious
     - k is the slowest tau(0) at ss at either temperature end over the fastest at ff, and the ratio target is
       840 k / 660.
     - bench delayline on the extracted decoder at both temperature ends with five mismatch samples at every
       corner (rows delay_min and delay_max); the bench prints ratio, and the design notes give k.
   * - R18
     - A fixed load below the units' capacitance does not give a ratio of 2. The mux, l0 and the output buffers
       carry no unit, and the first drawing had Cu / Cf near 1.0 with a ratio of 1.85.
     - serious
     - Cu / Cf at least (ratio - 1) tau(0) / (tau(0) - F), with F and Cf taken from the extraction.
     - the same delayline runs; the design notes give F, Cf and Cu from the extraction and the ratio that they
       predict against the measured one.
   * - R19
     - The 25 ps step budget cannot close with 31 small units. The 1.4 x 1.9 um unit spreads 1.51 times over the
       cap corners and 1.94 times with R, and the bank's largest step ran 1.5 to 1.9 times its average.
     - serious
     - A larger unit whose area term dominates, the largest step within 1.3 times the average (about 39 ps at
       ss), and half a step budgeted at 20 ps.
     - row delay_step at every corner on the extracted decoder with mismatch, in both configurations; the
       pending key line-step-budget against the new budget.
   * - R20
     - An 8 fF wire budget on a stage node sits below the first drawing's own floor of 3.7 to 5.5 fF with the
       stages abutted plus about 0.75 fF a unit.
     - moderate
     - 4 fF plus 1 fF for each unit on the node, taken into Cf.
     - each budgeted net's wire from the extracted netlist (``python3 -m hayline.netcap``), in the README's
       drawn-decoder table.
   * - R21
     - Once half a step follows the units' spread the margin budget does not close, and the schematic's late
       margin at ss (61.2 ps) fails with any flop aperture above 1.2 ps.
     - moderate
     - The budget re-summed with the front end at 35 ps and half a step at 20 ps, 65 ps left.
     - bench model with the flops' aperture in its margins (R26's cover); bench aperture sweeps the extracted
       edge flops.
   * - R22
     - The layout script was a row-and-channel generator that picked tracks and met3 columns by the left-edge
       rule. It sent every net up to a channel and back, which put 30 fF on m, 85 fF on md and 32 and 40 fF on
       qs and qsb.
     - serious
     - The block is drawn by hand, each device, repeated cell and net's wire written out in the block's own
       coordinates, with each stage in its own column.
     - the layout script itself; signoff/decoder.toml (DRC, LVS, delay_step) and the extracted wire per net in
       the README.
   * - R23
     - Every other cell's wire estimate uses the 0.05 fF/um over guessed lengths that the drawing showed 10 to
       28 times low, so rxbuf, menc, ser4, des4, txdrv and clkbuf are judged on optimistic loads.
     - serious
     - Every schematic's estimate is taken from the drawn decoder's extraction per kind of node.
     - not covered yet: every block bench and the lane rerun on the new estimates (pending key
       schematic-wire-estimates).

6. Findings after the extracted decoder
=======================================

The lane simulates the drawn decoder's extraction in every bench. On it the late margin at ss misses (46.6 ps
without the edge flops' aperture), bench decoder_tb stops at ss, and the CI run of commit 5d45dfd took 40.6 minutes
and 259 CPU minutes. The decoder's netlist, its design notes and attempt records, the model's margin method and the
project's files were read against the plan and the project's rules (R24 to R33). The plan's sections on the line,
the logic, the model, the budgets, the benches and the layout were changed, and the changed parts were worked
through concrete cases by reading and with small decks on the kit's models that are not part of the project (R34
to R38). The lane's own waveforms at the decoder's input and md were timed at every corner (R39). A figure below
comes from the CI run of commit 5d45dfd on the extracted decoder unless its row names another source, and the
figures of R34 and R36 come from those small decks. The table lists the seventeen findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R24
     - The edge flop's output NAND takes d while its node b is dynamic. An Md edge within about 60 ps before m
       falls leaves b part-charged, and the flop later clears the latch wrongly when Md falls again while the
       clock holds. Setup is 60.6 ps at tt and 43.6 ps at ff, and the clear flop's clock to latch is 373 ps at ss
       (bench aperture on the extraction of commit 6d9e9b6), so benches aperture and decoder_tb stop at ss.
     - serious
     - Flops whose output stage takes only the clock and the captured node, on matched local copies of m and Md,
       reset outside the stack, with the latch's nodes buffered.
     - open: flops that act only on what they captured, drawn with their decision point near md's edge, and
       with them bench aperture's rows aperture_window (worst setup plus hold) and clock_to_latch at tt, ss and
       ff. decoder_tb's rows at ss stay pending until then.
   * - R25
     - The target trains the line's delay to 750 ps, but the decoder blanks until its flops decide, (setup -
       hold) / 2 later. With the extracted flops (bench aperture, commit 6d9e9b6) the blanking runs about 27 ps
       long at tt.
     - moderate
     - The target centres the decoder's blanking, with each flop's decision point taken on its own polarity.
     - the rule in the model (``target_offset`` and ``rate_target``), with a test that holds the RTL's reset
       value to it. The flops' centre enters it from bench aperture with the redrawn flops (open).
   * - R26
     - The model's margins leave out the flops' aperture, so margin_late reads met at tt and ff. Less the 60.6 ps
       setup of bench aperture (commit 6d9e9b6) it falls from 74.2 to about 14 ps at tt.
     - serious
     - Setup is taken off the late side and hold off the early side, per flop and polarity, from a sweep of the
       extracted flops at the corner.
     - open: bench model takes each flop's setup and hold from bench aperture's deck (``hayline/lane.py``), but
       runs without them while that deck stops on the drawn flops (pending key model-aperture).
   * - R27
     - The model's mismatch is sized from three samples at one temperature, and its temperature drift is a secant
       over -40 to 105 C (0.011 ps/C at ss in the long model runs of commit 853672f) although the line's rise-fall
       difference changes sign between the two ends at ss (Design notes, section 4.16). Supply is measured one way
       only, the 30 mV is tied to no RTL constant, and the agreement row compares on the pattern that the front
       end was fitted on, unsigned.
     - moderate
     - Ten draws of the model's own, per-delay slopes at VDD +- 30 mV and both temperature ends, the drift
       interval from the RTL's constants, and agreement on an unseen pattern, signed in ps.
     - bench model's printed draws, drift interval and slopes; the lane's agreement row (R39).
   * - R28
     - A unit switched by a transmission gate finishes charging through its pfet, so data delays after 500 ps
       pulses come early. Line distortion is 34.5, 47.5 and 42.3 ps at tt, ss and ff against 10 ps.
     - serious
     - Units switched at their bottom plate by an nfet to VSS.
     - open: the line redrawn with bottom-plate switches. Then delayline's row line_distortion at every corner
       and temperature end with mismatch.
   * - R29
     - The stages' switches turn on at threshold on the previous node's slow ramp and carry the current, so tau
       follows the supply: 35.6 ps for 30 mV at ss -40 C (Design notes, section 4.15), and 30.4 ps of drift in
       bench model against 10 ps.
     - serious
     - Restoring inverters starved from the same bias, or a shorter recalibration period for what remains.
     - open: the line redrawn with restoring stages. Then a drift figure from the line at the trained code at
       every corner, and the model's drift item.
   * - R30
     - The mux's ring branch is a quarter stronger than its data branch, a trim made on the schematic at tt, and
       Md returns to the mux over 40 fF from the line's far end (extraction of commit 27ed5e3). The ring
       half-period sits 3.0, -12.8 and 5.5 ps from tau at tt, ss and ff in bench model, which costs 21.4 ps of
       centring on the late side at ss.
     - moderate
     - The line folds so that Md ends beside the mux and the flops, and the two branches are equal.
     - open: the line redrawn with a fold and equal branches. Then row ring_offset at tt, ss and ff, and the ring
       offset of ``make crossed``.
   * - R31
     - The second drawing keeps a row-and-channel band for the line. Every pin rises to a shared met1 channel
       whose tracks are chosen by hand, and about 10 fF of each stage node is coupling there (Design notes,
       sections 13.1 and 14.6).
     - moderate
     - The line is one stage cell placed as an array, with its node local to the cell, and folded.
     - open: the line redrawn as an array of one stage cell with a fold. Then the extracted wire per stage node
       against its budget.
   * - R32
     - The lane and model benches share ngspice runs through a cache keyed by the decks' hash, which the
       project's rules forbid, and the CI run's time (40.6 minutes, 259 CPU minutes) depends on it.
     - serious
     - Each bench runs its own decks. The decks are made cheaper, never shorter than their rows need, within a
       budget of 45 minutes and 200 CPU minutes on 8 cores.
     - the CI run on a clean clone with no runs shared between benches.
   * - R33
     - The datasheet keeps its own list of open items that disagrees with the pending list (a key removed, four
       misses absent, older figures), and the timing budget describes the six-stage schematic line.
     - moderate
     - One list of unmet figures, and the datasheet and timing budget from the extraction's run.
     - the datasheet's section 10, which points to ``signoff/pending`` and keeps no list of its own, and its
       section 6 and the timing budget, rewritten from the CI run of commit d38cf1e on the extraction.
   * - R34
     - A device that holds an off unit's plate brings the history back. Held to VSS it forward-biases the
       switch's junction on every falling edge (13.3 against 17.7 fC after 500 and 1000 ps pulses at ss), and
       held to mid-rail it lifts the plate to 2.4 to 2.5 V.
     - serious
     - No holder. The plate's own junction clamps it once after a code change, and an off unit is counted in Cf.
     - open: the line redrawn with bottom-plate switches and no holder. Then delayline's code 0 against code 1
       and the four data delays at code 0.
   * - R35
     - The two flops see opposite polarities of Md, and their decision points differ by 12 to 14 ps (set 6.5 ps,
       clear 18.8 ps at tt, bench aperture on the extraction of commit 6d9e9b6). One reset value centres only one
       of them, and the worst setup plus the worst hold (35.7 ps) exceeds the window that each flop alone meets.
     - serious
     - The flop rows bound the worst setup plus the worst hold over both flops. The target centres the mean of
       both decision points and the mux's rise-fall trim the rest, and the model applies each flop to its own
       polarity.
     - open: bench aperture's row aperture_window at every corner with the redrawn flops. ``hayline/margin.py``
       already applies each flop's setup and hold to its own polarity's delays (tests/test_margin.py).
   * - R36
     - Neither drift fix alone meets 10 ps. Switches that carry no current would need 44 and 173 um a stage, and
       five unstarved restoring inverters and the mux slow by 11 to 18 ps for 30 mV at ss -40 C.
     - serious
     - Restoring inverters starved from vbn and vbp, and a shorter default recalibration period for what
       remains, with its cost in link time stated.
     - open: the line redrawn with restoring stages starved from the bias, and the recalibration period
       shortened. Then the drift figure at ss and the datasheet's recalibration section.
   * - R37
     - The range arithmetic used F of about 120 ps, but the drawn lines measured 180 to 222 ps (Design notes,
       sections 12.9, 13.4 and 14.4), and five restoring inverters push it to about 260 ps, which asks Cu / Cf of
       3.6 to 4.2 against the drawn 1.82. With every stage non-inverting the loop's parity flips and the ring
       would not oscillate.
     - serious
     - The stage count is chosen from the arithmetic with the measured F (three loaded stages ask 2.8 to 3.2),
       the loop is counted to invert, and the last stage is a cell of its own.
     - open: the line redrawn with three loaded restoring stages and an inverting loop. Then delayline's ratio
       and k on the extraction, and decoder_tb's ring at every corner.
   * - R38
     - The delayline row's ten samples a corner are five draws, seeded alike at every corner and temperature, so
       sigma rests on four degrees of freedom. Rerunning them in bench model costs 47 CPU minutes (runs of bench
       delayline on the extraction of commit 400f22a).
     - moderate
     - Bench model draws ten seeds of its own at the codes next to the trained one and prints how many.
     - bench model's printed draws, drift interval and slopes.
   * - R39
     - The lane's own waveforms at the trained code (CI run of commit 4586db1, extracted decoder), timed at the
       decoder's input and md, give noise-free early margins of 200.9, 201.7 and 197.3 ps at tt, ss and ff where
       the model gives 233.3, 245.2 and 216.9 ps on the same edges. The model's early side is 20 to 43 ps wide,
       so its margin_early of 102.4 ps at ss stands near 60 ps on transistors. The agreement row took the worse
       side only and read 4.2 % at ss.
     - serious
     - Agreement on each side apart, the row taking the larger error. The model's data delays are measured with
       rxbuf's own edges and over two pulses of history.
     - the lane bench's per-side agreement at tt, ss and ff, and the model's margin_early against the lane's.
   * - R40
     - des4's reset stopped ck250, the rxclk that was to release it, so no lane left reset.
     - serious
     - des4 released on wclk, des16's write side two rxclk edges after.
     - bench logic, its rxclk stopped while des4 is held; bench des4_release.
