.. ==============================================================================
.. datasheet.rst       hayline lane datasheet
.. ==============================================================================

=================
hayline datasheet
=================

1. Description
==============

hayline is a die-to-die lane IP for SKY130 1.8 V chiplets on a silicon interposer. A link is 16 lanes of
1 Gb/s, and each lane sends data and clock together as Manchester code at 2 GBd over a 3 mm interposer wire.
A res_high_po Thevenin termination at the far pad flattens the wire's RC response. The receiver has no PLL and
no CDR. An asynchronous decoder recovers the data and a 1 GHz clock with a 5-bit delay line that blanks each
bit-boundary edge, and the line is trained to 75 % of the bit by closing it into a ring and counting its edges.
The logic serves 16 lanes on a 62.5 MHz word clock with 16-bit serialisers, a PRBS7 generator and checker, a
register block and a sequencer that calibrates each lane at start-up and again during idle, through a request
and grant with the far sender. Continuous background recalibration and error-detecting line codes are not
included.

2. Block diagram
================

The lane and its logic are shown below. Bench clocks of 1 GHz, 500 MHz and 250 MHz enter through clkbuf, and
wclk is the 250 MHz clock divided by 4.

::

   wclk 62.5 MHz                                                                                       rxclk 250 MHz
   16b > ser16 > 4b > SER4 > MENC > TXDRV > PAD = bump = 3 mm channel = bump = PAD > RXBUF > DECODER > DES4 > 4b > des16 > 16b
                        ^      ^                         two neighbours        TERM     code |     | ringdiv
              ck250 ck500    ck1g                                                            +-seq-+

3. Pins
=======

3.1 Lane cells
--------------

Each cell is one SPICE subcircuit in ``analog/``, and each also has VDD and VSS at 1.8 V. The table gives the
signal pins of every cell.

.. list-table::
   :header-rows: 1
   :widths: 9 14 9 7 17 44

   * - cell
     - pin
     - direction
     - width
     - clock domain
     - function
   * - clkbuf
     - ck_in
     - in
     - 1
     - bench clock
     - 1 GHz, 500 MHz or 250 MHz from a 50 ohm source with 60 ps edges. In bench lane ck250 rises half a bit
       after a rising edge of ck1g, ck500 rises 0.6 ns after each ck250 edge, and words change on the ck250 fall
       before their launch edge. ck1g rising together with ck250 gives wrong symbols at m.
   * - clkbuf
     - ck_out
     - out
     - 1
     - bench clock
     - buffered clock (ck1g, ck500 or ck250)
   * - ser4
     - d0 to d3
     - in
     - 4
     - ck250 falling
     - bits from the logic's last TX flops, d0 sent first
   * - ser4
     - ck250, ck500
     - in
     - 2
     - clock
     - double-edge mux clocks
   * - ser4
     - q
     - out
     - 1
     - ck250, ck500
     - 1 Gb/s serial data, valid for at least 700 ps of each bit
   * - menc
     - d
     - in
     - 1
     - ck1g
     - ser4's serial data
   * - menc
     - ck1g
     - in
     - 1
     - clock
     - 1 GHz bit clock
   * - menc
     - m
     - out
     - 1
     - ck1g
     - Manchester symbols at 2 GBd, a 1 sent low then high
   * - txdrv
     - m
     - in
     - 1
     - ck1g
     - menc's symbols
   * - txdrv
     - pad
     - out
     - 1
     - none
     - near-end pad, about 150 ohm out at tt
   * - pad
     - pad
     - in, out
     - 1
     - none
     - micro-bump landing with the kit's ESD diodes, about 100 fF
   * - term
     - pad
     - in, out
     - 1
     - none
     - Thevenin termination to mid-rail, two 200 ohm legs (R_T = 100 ohm)
   * - rxbuf
     - in
     - in
     - 1
     - none
     - far pad, MIM-coupled
   * - rxbuf
     - out
     - out
     - 1
     - none
     - m at the decoder input, the complement of the far pad
   * - decoder
     - m
     - in
     - 1
     - 2 GBd symbols
     - received symbols, clock of the edge flops and input of the delay line
   * - decoder
     - code0 to code4
     - in
     - 5
     - wclk, static
     - delay-line code from seq
   * - decoder
     - cal
     - in
     - 1
     - wclk
     - closes the line into a ring once the line has settled
   * - decoder
     - q
     - out
     - 1
     - rclk rising
     - recovered data, dq after each mid-bit edge
   * - decoder
     - rclk
     - out
     - 1
     - clock
     - recovered 1 GHz clock, rising edge used
   * - decoder
     - ringdiv
     - out
     - 1
     - ring
     - the ring divided by 32 in calibration, static otherwise
   * - des4
     - q
     - in
     - 1
     - rclk rising
     - recovered data
   * - des4
     - rclk
     - in
     - 1
     - clock
     - recovered clock
   * - des4
     - rst
     - in
     - 1
     - asynchronous
     - holds the dividers and ranks in reset through calibration, with ck250 low. It may be released at any
       phase of rclk, and ck250 first rises at most 1.91 ns later in bench des4_release (ss -40 C).
   * - des4
     - d0 to d3
     - out
     - 4
     - rxclk rising
     - received bits, d0 first, to the logic's first RX flops
   * - des4
     - ck250
     - out
     - 1
     - clock
     - rxclk, rclk divided by 4

3.2 Logic top
-------------

The top ``hayline_logic`` serves 16 lanes. Vectors hold one field per lane, lane 0 in the low bits. Control
signals cross into wclk through two-flop synchronisers, and received words through des16's FIFO. The table gives
its ports.

.. list-table::
   :header-rows: 1
   :widths: 18 9 8 17 48

   * - port
     - direction
     - width
     - clock domain
     - function
   * - clk_i
     - in
     - 1
     - clock
     - wclk, 62.5 MHz
   * - tx_clk_i
     - in
     - 1
     - clock
     - txclk, 250 MHz, from the same source as wclk
   * - rst_ni
     - in
     - 1
     - asynchronous
     - reset, active low, released through a synchroniser in each domain
   * - rx_clk_i
     - in
     - 16
     - clock
     - each lane's rxclk from des4
   * - tx_bits_o
     - out
     - 64
     - txclk rising
     - ser16's 4 bits a lane to ser4, bit 0 first
   * - rx_bits_i
     - in
     - 64
     - rxclk falling
     - des4's 4 bits a lane, bit 0 first
   * - code_o
     - out
     - 80
     - wclk
     - delay-line code, 5 bits a lane
   * - cal_o
     - out
     - 16
     - wclk
     - ring closure for each decoder
   * - des4_rst_o
     - out
     - 16
     - wclk
     - des4 reset, released on wclk
   * - ringdiv_i
     - in
     - 16
     - ring
     - each decoder's ringdiv, clocking two Gray counters
   * - cal_req_o
     - out
     - 16
     - wclk
     - calibration request to the far sender
   * - cal_grant_i
     - in
     - 16
     - synchronised to wclk
     - the far sender's grant
   * - ready_o
     - out
     - 16
     - wclk
     - the far sender may resume payload
   * - far_req_i
     - in
     - 16
     - synchronised to wclk
     - the far receiver's request
   * - far_grant_o
     - out
     - 16
     - wclk
     - grant to the far receiver
   * - far_ready_i
     - in
     - 16
     - synchronised to wclk
     - the far receiver's ready
   * - tx_data_i
     - in
     - 256
     - wclk
     - payload, 16 bits a lane
   * - tx_valid_i
     - in
     - 16
     - wclk
     - payload word offered
   * - tx_accept_o
     - out
     - 16
     - wclk
     - payload word taken
   * - rx_data_o
     - out
     - 256
     - wclk
     - received payload, 16 bits a lane
   * - rx_valid_o
     - out
     - 16
     - wclk
     - received payload word valid, training words left out
   * - cal_done_o
     - out
     - 16
     - wclk
     - last calibration succeeded
   * - cal_fail_o
     - out
     - 16
     - wclk
     - last calibration failed
   * - reg_write_i
     - in
     - 1
     - wclk rising
     - register write strobe
   * - reg_address_i
     - in
     - 9
     - wclk
     - register address
   * - reg_write_data_i
     - in
     - 32
     - wclk rising
     - register write data
   * - reg_read_data_o
     - out
     - 32
     - combinational
     - register read data, read without a clock

4. Registers
============

Lane registers sit at lane x 16 + offset and shared registers at 0x100 + offset. The table gives every field.
A status field follows the logic and is read only.

.. list-table::
   :header-rows: 1
   :widths: 12 18 7 10 9 44

   * - address
     - field
     - bits
     - reset
     - access
     - function
   * - lane + 0
     - prbs_enable
     - 0
     - 0
     - read, write
     - PRBS7 payload in place of tx_data_i, checked on receive
   * - lane + 0
     - recal_enable
     - 1
     - 1
     - read, write
     - periodic recalibration
   * - lane + 0
     - calibrate
     - 2
     - 0
     - write
     - calibrate now, reads 0
   * - lane + 1
     - done, fail, grant_timeout
     - 0, 1, 2
     - 0
     - read
     - result of the last calibration, and a grant that did not come
   * - lane + 1
     - busy
     - 3
     - 1
     - read
     - calibration or request in progress
   * - lane + 1
     - aligned, ready, overflow
     - 4, 5, 6
     - 0
     - read
     - des16 aligned to the training word, payload may resume, FIFO overflow
   * - lane + 1
     - code
     - 12:8
     - 16
     - read
     - delay-line code in use
   * - lane + 2
     - errors
     - 15:0
     - 0
     - read, write
     - PRBS7 error count, saturating, cleared by any write
   * - 0x100
     - target
     - 9:0
     - 169
     - read, write
     - target count, round(128 T / (0.75 T + offset)) for the 5.5 ps ring offset at tt
   * - 0x101
     - period
     - 23:0
     - 65536
     - read, write
     - recal period in wclk (1.05 ms)
   * - 0x102
     - grant_timeout
     - 15:0
     - 2048
     - read, write
     - grant time-out in wclk, counted from cal_req
   * - 0x103
     - cal_timeout
     - 15:0
     - 4096
     - read, write
     - calibration time-out in wclk, counted from the grant

5. Operating conditions
=======================

The supply is 1.8 V +-5 % (1.71 to 1.89 V), and the temperature range is -40 to 105 C. At these supplies the
kit's logic is slowest cold and fastest hot, so the slow corner is cold and the fast corner hot, and the
passives move with the transistors. The table gives the three sign-off corners.

======  =======  ======  ===========  ======================
corner  process  supply  temperature  resistors, capacitors
======  =======  ======  ===========  ======================
tt      tt       1.80 V  27 C         nominal
ss      ss       1.71 V  -40 C        high
ff      ff       1.89 V  105 C        low
======  =======  ======  ===========  ======================

The block benches and the delay line also run at -40 and 105 C at every corner, and the delay line with five
mismatch samples at each. The channel is the project's 3 mm RLGC ladder with 2.5 dB of loss at 1 GHz and a
120 fF bump at each end, coupled to two switching neighbours through 10 % of its capacitance. Eight further
crossings of process, supply, temperature and passives were run outside CI on the block benches (Crossed
corners, commit 853672f, schematic), and no block stops working at any of them.

6. Electrical characteristics
=============================

Every figure in sections 6.1 to 6.4 comes from the CI run of ``.ci/run`` on a clean clone of commit d38cf1e,
in which every bench simulates Magic's extraction (capacitance only) of the drawn decoder and the other cells'
schematics with their estimated wire loads. Sections 6.5 to 6.9 name their own runs. A lane run compares 136
bits, which shows that those bits came through and proves no low error rate. Rows marked project are the
project's own, and the others are the specification's. Rows that are not met are listed in ``signoff/pending``
with their best figures.

6.1 Lane
--------

Bench lane runs the whole lane on transistors with both neighbours switching, at the delay-line code that the
logic found on the model at the corner (15, 6 and 22). The table gives its rows. A figure in parentheses stands
at a corner where its row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 9 9 9 9

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - prbs_typical, prbs_corners
     - bit errors (bits compared)
     - 0 (at least 127)
     - 0 (136)
     - 0 (136)
     - 0 (136)
     - extracted
   * - far_eye_height
     - far-pad eye height, mV
     - at least 300
     - 658
     - 588
     - 648
     - extracted
   * - buffer_eye_width
     - rxbuf output eye width, ps
     - at least 275
     - 469
     - 460
     - 468
     - extracted
   * - rclk_jitter
     - recovered-clock jitter, peak to peak, ps
     - at most 120
     - 63.4
     - 68.0
     - 64.6
     - extracted
   * - energy, energy_stretch
     - energy, pJ/bit
     - at most 40 (stretch 25) at tt
     - 16.9
     - (13.1)
     - (21.3)
     - extracted
   * - margin_agreement
     - model against transistors, larger of the two sides' errors, %
     - at most 20
     - 2.4
     - 3.3
     - 8.1
     - model and extracted
   * - lane_interval_boundary (project)
     - worst mid-bit to boundary interval at the decoder input against 500 ps, ps
     - at most 45
     - 21.4
     - 34.1
     - 22.4
     - extracted
   * - lane_interval_mid (project)
     - worst mid-bit to mid-bit interval against 1000 ps, ps
     - at most 45
     - 14.2
     - 18.1
     - 12.1
     - extracted

The agreement row compares the model's noise-free margins with those timed on the lane's own waveforms at the
decoder's input and md, on the same edges, with the flops' aperture left out of both. The front-end fit behind the
model never saw the lane's PRBS7 pattern. The table gives both sides, signed as model less lane.

==============================  ======  ======  ======
noise-free margin, ps           tt      ss      ff
==============================  ======  ======  ======
lane, bit-boundary side         200.9   201.7   197.3
model, bit-boundary side        205.7   208.3   213.2
error, bit-boundary side        +4.8    +6.7    +15.9
lane, next mid-bit side         204.2   187.3   228.0
model, next mid-bit side        203.2   183.8   225.8
error, next mid-bit side        -1.0    -3.5    -2.1
==============================  ======  ======  ======

6.2 Delay line
--------------

Bench delayline runs the decoder alone over its 32 codes with 5 mismatch samples at -40 and 105 C at each
corner. The table gives the worst of the ten runs at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 9 9 9 7

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - delay_min
     - tau at code 0, ps
     - at most 700
     - 549.2
     - 690.4
     - 452.9
     - extracted
   * - delay_max
     - tau at code 31, ps
     - at least 800
     - 1047.9
     - 1352.2
     - 807.7
     - extracted
   * - delay_step
     - largest step, ps
     - at most 50
     - 25.0
     - 34.9
     - 21.3
     - extracted
   * - delay_monotonic
     - smallest step, ps
     - at least 0
     - 9.9
     - 11.1
     - 3.6
     - extracted
   * - line_distortion (project)
     - largest deviation of a data delay from the ring half-period less the offset, at the code nearest 750 ps, ps
     - at most 10
     - 34.5 (missed)
     - 47.5 (missed)
     - 42.3 (missed)
     - extracted

6.3 Decoder
-----------

Bench decoder_tb runs the decoder alone on 64 PRBS7 bits at the code nearest 750 ps, found by its own search
(14 and 22 at tt and ff). At ss it stops before its figures, because q follows m's mid-bit edge of bit 7 by more
than the symbol in which the bench reads it, so its rows stand pending at ss. The table gives its rows and its
other figures.

.. list-table::
   :header-rows: 1
   :widths: 26 32 12 8 8 8 6

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - decoder_errors (project)
     - bit errors in 64 bits
     - 0
     - 0
     - not measured
     - 0
     - extracted
   * - ring_offset (project)
     - ring half-period minus tau, ps
     - -10 to 10
     - 5.8
     - not measured
     - 9.4
     - extracted
   * - ring_closed_on_live_data (project)
     - ring closed on live data against a clean start, ps
     - at most 10
     - 0.0
     - not measured
     - 0.2
     - extracted
   * -
     - dq, ps
     -
     - 378
     -
     - 314
     - extracted
   * -
     - rclk jitter of the decoder alone, ps
     -
     - 52.5
     -
     - 45.4
     - extracted

6.4 Model
---------

Bench model fits the front end's edge times from a transistor run at the corner on fixed-seed random bits, takes
the line's eight data delays (each polarity after each pair of half-bit and whole-bit pulses, with m driven
through rxbuf's own output stage) and the ring half-period from runs of the decoder alone, draws each lane's
mismatch from ten mismatch runs of its own (five at each temperature end), and runs the logic in Icarus to train
the 16 lanes. Each side of the window is a quarter bit less its items, and the worst lane's margin is printed. The
random-jitter item is 7.03 x sqrt(2) x 8 ps, so a margin is an estimate at a 1e-12 error rate with 8 ps rms of
random jitter per edge and no other noise. The edge flops' aperture is not included, because bench aperture's
deck stops on the drawn flops. The table gives the model's rows.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 9 9 9 7

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - cal_time
     - calibration of all 16 lanes, wclk
     - at most 2048
     - 1354
     - 1354
     - 1354
     - model
   * - margin_early
     - margin, bit-boundary side, ps
     - at least 60
     - 65.8
     - 63.8
     - 94.8
     - model
   * - margin_late
     - margin, next mid-bit side, ps
     - at least 60
     - 70.7
     - 43.6 (missed)
     - 92.0
     - model
   * -
     - codes of the 16 lanes
     -
     - 15
     - 6
     - 22 to 23
     - model

The table gives each side's items at the worst lane, in ps. Centring is the trained tau's distance from 0.75 T,
the residual half the largest ring step next to the code plus two counts, drift that edge's own data delay's drift
over the longest interval between two good calibrations (71680 wclk, 1147 us, with 5 C and 30 mV), distortion the
edge's delay after its own two pulses less the lane's mean, and interval the pair's spacing at the decoder's input
against half a bit or a bit.

==========================  =====  =====  =====  =====  =====  =====
item                        tt     tt     ss     ss     ff     ff
                            early  late   early  late   early  late
==========================  =====  =====  =====  =====  =====  =====
quarter bit                 250    250    250    250    250    250
random jitter at 1e-12      79.5   79.5   79.5   79.5   79.5   79.5
centring                    8.7    -4.7   -0.8   5.8    6.7    -6.9
calibration residual        19.5   19.5   20.1   20.2   17.5   17.0
drift                       16.0   22.7   23.4   33.9   12.7   17.1
distortion                  44.7   33.4   51.3   44.1   26.0   26.5
interval                    15.8   28.9   12.6   22.8   12.7   24.7
margin                      65.8   70.7   63.8   43.6   94.8   92.0
==========================  =====  =====  =====  =====  =====  =====

Drift and distortion are each several times their 10 ps in the timing budget. Their causes lie in the line's
topology (the architecture, section 4). ``make model-long`` ran the model for 10^6 bits a lane at each corner on
commit 853672f, before the model's items were rewritten, and counted 0 errors in 16 x 10^6 bits at each corner
(Model long runs). A count of zero is an estimate of a rate below about one in the 10^6 bits run on each lane,
with 8 ps rms of random jitter and no other noise.

6.5 Logic and flow
------------------

Bench logic runs the RTL in Icarus under cocotb against a stand-in line of 520 + 22 x code ps and a reset test.
Bench flow takes the logic through the stock OpenROAD flow on sky130hd, with one lane hardened and placed sixteen
times, and times the routed top whole in OpenSTA at ss_n40C_1v60 and ff_100C_1v95 with a 5 % derate (``signoff
sim`` at commit a976622, 488 s of wall time and 24.2 CPU minutes for the flow on 8 cores). The table gives the
rows of both benches, which stand at one corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 14 10

   * - row
     - figure
     - limit
     - value
     - kind
   * - logic_failures
     - failed checks
     - 0
     - 0
     - RTL
   * - logic_tests
     - tests run
     - at least 6
     - 7
     - RTL
   * - reset_unknowns
     - outputs unknown after reset
     - 0
     - 0
     - RTL
   * - cal_failure_reported
     - lanes reporting cal_fail at a rate beyond the line's range
     - at least 1
     - 16
     - RTL
   * - setup_slack
     - worst setup slack at ss_n40C_1v60 and ff_100C_1v95, 5 % derate, ns
     - at least 0
     - 0.083 (slow corner)
     - routed layout
   * - hold_slack
     - worst hold slack, same corners, ns
     - at least 0
     - 0.113 (fast corner)
     - routed layout
   * - route_violations
     - routing violations after detailed route
     - 0
     - 0
     - routed layout
   * - flow_antennas
     - nets that break the antenna rule after detailed routing
     - 0
     - 0
     - routed layout
   * - flow_derate
     - derate applied in the flow's timing, %
     - at least 5
     - 5
     - routed layout

The start-up test of bench logic sent 530,096 PRBS7 bits without error on the stand-in line. The routed top
holds 45,020 standard cells (2,606 in each lane, and 1,633 antenna diodes in the top) in a 2174.42 x 709.92 um
die, and no net breaks the antenna rule after detailed routing.

6.6 Blocks
----------

The block benches run each cell on its next stage's load at -40 and 105 C at each corner. The table gives the
worst of the two temperatures, from the CI run of commit d38cf1e (schematic cells).

.. list-table::
   :header-rows: 1
   :widths: 26 32 14 9 9 9 7

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - clkbuf_duty (project)
     - clkbuf duty error, ps
     - at most 15
     - 4.4
     - 5.3
     - 5.7
     - schematic
   * - ser4_q_valid (project)
     - ser4 q valid, ps
     - at least 700
     - 886
     - 848
     - 906
     - schematic
   * - menc_symbol_width (project)
     - menc symbol width error, ps
     - at most 20
     - 7
     - 14
     - 3
     - schematic
   * - encoder_glitch_011, encoder_glitch_100 (project)
     - menc runt at 0,1,1 and at 1,0,0, ps
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - schematic
   * - txdrv_rout_up, txdrv_rout_down (project)
     - txdrv output resistance up and down, ohm
     - 120 to 180
     - 124 to 173
     - 158 to 207 (both missed)
     - 86 to 158 (down missed)
     - schematic
   * - des4_errors, des4_bits (project)
     - des4 bit errors (bits compared) across two resets
     - 0 (at least 144)
     - 0 (144)
     - 0 (144)
     - 0 (144)
     - schematic
   * - des4_release_failures, des4_releases (project)
     - des4 releases from a wclk flop that failed (releases run), and ck250's latest first rise after rst, ps
     - 0 (at least 8)
     - 0 (8), 1625
     - 0 (8), 1913
     - 0 (8), 1467
     - schematic

The driver's worst figures are 199 ohm up at ss -40 C, 207 ohm down at ss 105 C and 86 ohm down at ff -40 C.

The des4_release row is from ``signoff sim`` of bench des4_release on commit b1eec7c. Each run releases des4
eight times from a kit flop on wclk, at phases of rclk 125 ps apart, and checks that ck250 stays low while des4 is
held, restarts with whole periods, releases the rxclk reset synchroniser on its second or third rise and carries
two words to the RX flops without error.

6.7 Receive front end
---------------------

Bench rxfront_tb runs driver, pads, channel with both neighbours switching, term and rxbuf over 127 bits into an
estimated 25 fF at the decoder's input. The table gives its rows and its other figures, from the CI run of commit d38cf1e.

.. list-table::
   :header-rows: 1
   :widths: 26 32 14 9 9 9 7

   * - row
     - figure
     - limit
     - tt
     - ss
     - ff
     - kind
   * - front_interval_boundary (project)
     - worst mid-bit to boundary interval against 500 ps, ps
     - at most 45
     - 19.0
     - 22.8
     - 20.8
     - schematic
   * - front_interval_mid (project)
     - worst mid-bit to mid-bit interval against 1000 ps, ps
     - at most 45
     - 17.7
     - 14.9
     - 12.3
     - schematic
   * - front_eye (project)
     - rxbuf output eye width, ps
     - at least 455
     - 473
     - 466
     - 469
     - schematic
   * -
     - far-pad eye height, mV
     -
     - 661
     - 615
     - 649
     - schematic
   * -
     - rxbuf duty-cycle distortion, ps
     -
     - 5.7
     - 0.9
     - 0.9
     - schematic

6.8 Drawn decoder
-----------------

``layout/decoder.py`` draws the decoder by hand, with five stages behind the mux, the first unloaded, one output
inverter, and one narrow unit a row in each loaded stage's column. Its own configuration judges it alone on
Magic's extraction (capacitance only) at each corner and at -40 and 105 C without mismatch (``signoff run
signoff/decoder.toml``), and the lane's configuration runs bench delayline on the same extraction with five
mismatch samples. The figures come from the CI run of commit d38cf1e, except the wire per net, which
``python3 -m hayline.netcap`` read from the extraction of commit 27ed5e3, the same drawing. The table gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - limit
     - value
   * - area, um2
     -
     - 38,041
   * - DRC violations, KLayout deck and Magic full rules
     - 0
     - 0 and 0
   * - LVS against the schematic
     - match
     - match
   * - largest step without mismatch (row delay_step), tt, ss and ff, ps
     - at most 50
     - 24.3, 33.4 and 20.3
   * - tau at code 0, worst at ss with mismatch, ps
     - at most 700 (architecture target 660)
     - 690.4
   * - tau at code 31, least at ff with mismatch, ps
     - at least 800 (architecture target 840)
     - 807.7
   * - wire on a loaded stage node, fF
     - (4 plus 1 a unit)
     - 21.6 to 25.4

The drawn line holds rows delay_min, delay_max, delay_step and delay_monotonic at every corner. Its stage nodes
still carry about twice their wire budget, and code 0 at ss stays 30.4 ps above the architecture's target (Design
notes, sections 14 and 16).

6.9 Operation at 1.25 Gb/s
--------------------------

Bench lane_fast runs the lane deck at 1.25 Gb/s at tt, with bench clocks of 1.25 GHz, 625 MHz and 312.5 MHz,
and the code that the logic found on the model at that rate with the target round(128 T / (0.75 T + 5.5 ps)),
which is 169 for T = 800 ps. The figures come from the CI run of commit d38cf1e (extracted decoder, both
neighbours switching, 136 bits). The table gives them.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - tt
   * - bit errors (bits compared)
     - 0 (136)
   * - delay-line code from the logic
     - 7
   * - far-pad eye height, mV
     - 639
   * - rxbuf output eye width, ps (400 ps symbol)
     - 373
   * - rclk jitter, peak to peak, ps
     - 70.5
   * - energy, pJ/bit
     - 14.0
   * - model against transistors, noise-free margin, larger of the two sides' errors, %
     - 1.2

The lane's noise-free margins at that code are 177.5 ps on the bit-boundary side and 149.9 ps on the next
mid-bit side, against the model's 179.5 and 150.6 ps on the same edges. Each side of the window starts at 200 ps
there, while the random-jitter allowance stays at 79.5 ps, and the 60 ps margin rows apply at 1 Gb/s.

7. Calibration and recalibration
================================

seq trains each lane's delay line by a binary search over the code, MSB first, from code 16. For each trial it
closes the line into a ring, waits 8 wclk after the code change and counts both edges of ringdiv over a window of
256 wclk. A window counts 2 x 4096 T / (64 (tau + offset)), and a bit is kept while the count exceeds the target,
because the ring is then still too fast. The search ends on code c with a count above the target, and the count
of every dropped trial is kept, so the last one dropped (c + 1) needs no second window. A sixth window runs only
when no trial was kept (code 0) or none was dropped (code 31). The code nearer the target is kept, and cal_fail
is set unless the two counts bracket it, which also catches a target beyond either end of the line. A window
that counts zero ends the calibration at once, and a calibration that has not ended 4096 wclk after the grant
is stopped and reported as failed.

Each window takes 264 wclk with its wait, so six windows and the waits around them come to about 1616 wclk,
within the specification's 2048. The table gives the calibration times that the benches measured.

============================================  ====  ========================================================
calibration                                   wclk  bench, run and kind
============================================  ====  ========================================================
all 16 lanes at tt, ss and ff, five windows   1354  model, CI run of d38cf1e, model on extracted block runs
start-up, five windows                        1354  logic, RTL on a stand-in line (Lane logic, section 1)
start-up with a sixth window                  1618  logic, RTL on a stand-in line (Lane logic, section 1)
============================================  ====  ========================================================

A recalibration starts when the recal period (65536 wclk, 1.05 ms) has passed and periodic recalibration is
enabled, or when calibrate is written. seq raises cal_req and clears ready. The far sender grants at the next
gap in its payload, or after 256 wclk by pre-empting it, and sends training words from the grant. seq closes the
ring only after four training words have left the FIFO, and des4 and both sides of des16 stay in reset through
calibration and for 8 wclk after. des4 is released on wclk and starts rxclk again, des16's write side leaves reset
two rxclk edges later, and ready rises when des16 has found the training word again. The far sender then resumes
payload. A grant that does not come within 2048 wclk sets grant_timeout and keeps the old code. A
recalibration that fails restores the last good code before it reports cal_fail, so the lane keeps running. The
recal period plus the grant time-out (2048 wclk) and the calibration time-out (4096 wclk), 71680 wclk or 1147 us
at 1 Gb/s, is the longest interval between two good calibrations, and the timing budget and the model assume 5 C
and 30 mV of drift over it. That bound holds only while recalibrations succeed: a lane that reports grant_timeout
or cal_fail is outside it.

Bench logic checks each of these cases in seven tests (Lane logic, section 4), all passed in ``signoff sim`` of
bench logic on commit b1eec7c (RTL). A rate of 1.6 Gb/s, beyond the line's range, ended in cal_fail on all 16
lanes. A recalibration in traffic delivered every payload word once
and in order. A grant that never came gave grant_timeout with the old code kept, and a grant 1500 wclk late gave
a whole calibration. A recalibration on a line running 7 % fast reported cal_fail, restored the last good code
and kept the payload in order.

8. Energy per bit
=================

Energy is counted from the supply of the lane's cells over the lane's PRBS run and divided by the bits. It
includes the termination and the three clock buffers, and leaves out the neighbours, the bench sources and the
logic's boundary flops. The table gives the measured figure and the split that the lane is budgeted to.

==============================================  ===================  ============================
part                                            budget, pJ/bit, tt   measured, pJ/bit
==============================================  ===================  ============================
term and txdrv output stage                     12                   not measured alone
clkbuf, ser4, menc and txdrv pre-drivers        5                    not measured alone
rxbuf                                           2                    not measured alone
decoder, bias included                          4                    not measured alone
des4                                            2                    not measured alone
total at tt                                     25 (stretch row)     14.3
total at ss and ff                                                   11.3 and 18.1
==============================================  ===================  ============================

The totals are from bench lane in the CI run of 9e3bf9a (schematic). The lane deck feeds every cell from one
supply, so no split by block is measured. A split needs one supply source for each cell in the lane deck.
rxfront_tb prints the energy of the termination and rxbuf together (energy_pj), but no figure of it is recorded.

9. Plots
========

The plots below are committed with the sources.

.. image:: plots/channel_loss.png
   :width: 600

Figure 1. Magnitude of S21 of the 3 mm channel between 50 ohm ports, and the near- and far-end coupling from one
neighbour (-2.50 dB at 1 GHz). AC analysis in ngspice of the channel's RLGC ladder (``channel/ladder.py
--plot``, commit b75ec3c). The channel has not changed since.

.. image:: plots/far_eye.png
   :width: 600

Figure 2. Eye at the far pad with both neighbours switching. Bench lane at tt, schematic, from the run of
commit 853672f (committed with commit 3981cc2).

.. image:: plots/buf_eye.png
   :width: 600

Figure 3. Eye at the rxbuf output, the decoder's input. Bench lane at tt, schematic, same run as figure 2.

.. image:: plots/bathtub.png
   :width: 600

Figure 4. Estimated error rate per edge of the 16 lanes against a shift of tau, with 8 ps rms of random jitter
per edge. Bench model at tt, commit 853672f, model.

.. image:: plots/training_trace.png
   :width: 600

Figure 5. Codes of the 16 lanes against wclk during the start-up calibration. Bench model at tt with the RTL in
Icarus, commit 853672f, model.

.. image:: plots/decoder_layout.png
   :width: 600

Figure 6. The drawn decoder, 221.9 x 107.4 um, rendered by ``layout/plot.py`` from the layout that
``layout/decoder.py`` draws at commit 9e3bf9a.

.. image:: plots/logic_layout.png
   :width: 600

Figure 7. The 16-lane logic routed on sky130hd by the stock OpenROAD flow, sixteen hardened lanes in two rows
around the register band, 2174.42 x 709.92 um, rendered by ``flow/plot.py`` from the flow's GDS at commit
a976622.

10. Open rows
=============

Every row that is not met and every part that is not built stands in ``signoff/pending`` with its best figure
and reason, and no release is cut while one does.
