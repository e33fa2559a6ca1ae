.. ==============================================================================
.. logic.rst           lane logic, registers and bench
.. ==============================================================================

===========
Lane logic
===========

1. Design
=========

The logic in ``rtl/`` serves 16 lanes from one register block. Each lane holds ser16 and the grant logic on the
transmit side, and des16, the PRBS7 checker, the ring counters and seq on the receive side. wclk is txclk / 4
from the same source, so the transmit word crosses into txclk without a synchroniser. Every other crossing goes
through the ``synchroniser`` module.

seq trains the lane's delay line by a binary search over five windows of 256 wclk, MSB first, keeping a bit while
the count of both ringdiv edges exceeds the target. The last trial kept is c and the last trial dropped is c + 1,
and seq keeps the count of each. A sixth window runs only when no trial was kept (code 0 has no count) or none was
dropped (c is 31, and nothing lies above it). The code nearer the target is kept, and cal_fail is reported unless
the two counts bracket it. In the logic bench a start-up calibration reports done 1354 wclk after reset release,
and one with a sixth window takes 1618 wclk.

A recalibration starts when the recal period has passed. seq raises cal_req and clears ready, the far sender
answers with cal_grant and sends training words, and seq raises cal once four training words have left the FIFO.
A failed recalibration restores the last good code.

From reset until 8 wclk after the first calibration, and in each recalibration through cal and for 8 wclk after
it, des4 and both sides of des16 are held in reset. Because des4's reset stops its dividers and with them rxclk, des4
is released on wclk, straight from seq's rx reset flop, at any phase of rclk. des16's write side leaves reset
through a synchroniser on rxclk two edges after des4 has started rxclk again. ready rises when des16 has found the
training word, and the far sender then resumes payload.

2. Ports
========

The top, ``hayline_logic``, has these ports. Vectors hold one field per lane, lane 0 in the low bits.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - port
     - direction
     - width
     - function
   * - clk_i, tx_clk_i
     - in
     - 1
     - wclk (62.5 MHz) and txclk (250 MHz)
   * - rst_ni
     - in
     - 1
     - asynchronous reset, active low
   * - rx_clk_i
     - in
     - 16
     - each lane's rxclk from its decoder
   * - tx_bits_o
     - out
     - 4 x 16
     - ser16's bits to ser4, bit 0 first, launched on txclk rising
   * - rx_bits_i
     - in
     - 4 x 16
     - des4's bits, bit 0 first, captured on rxclk falling
   * - code_o, cal_o
     - out
     - 5 x 16, 16
     - delay-line code and ring closure for each decoder
   * - des4_rst_o
     - out
     - 16
     - des4 reset, released on wclk
   * - ringdiv_i
     - in
     - 16
     - the decoder's ring divided by 32
   * - cal_req_o, ready_o
     - out
     - 16
     - receive-side request and ready to the far sender
   * - cal_grant_i
     - in
     - 16
     - the far sender's grant
   * - far_req_i, far_ready_i
     - in
     - 16
     - the far receiver's request and ready
   * - far_grant_o
     - out
     - 16
     - grant to the far receiver
   * - tx_data_i, tx_valid_i, tx_accept_o
     - in, in, out
     - 16 x 16, 16, 16
     - payload source, a word taken when tx_accept_o is high
   * - rx_data_o, rx_valid_o
     - out
     - 16 x 16, 16
     - received payload, training words left out
   * - cal_done_o, cal_fail_o
     - out
     - 16
     - result of the last calibration
   * - reg_write_i, reg_address_i, reg_write_data_i, reg_read_data_o
     - in, in, in, out
     - 1, 9, 32, 32
     - register port, written on wclk rising, read without a clock

3. Registers
============

Lane registers sit at address lane x 16 + offset, and shared registers at 0x100 + offset.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - address
     - access
     - reset
     - content
   * - lane + 0
     - read, write
     - 0x2
     - bit 0 PRBS7 payload, bit 1 periodic recalibration, bit 2 calibrate now (reads 0)
   * - lane + 1
     - read
     - 0x1008
     - bit 0 done, 1 fail, 2 grant_timeout, 3 busy, 4 aligned, 5 ready, 6 FIFO overflow, bits 12:8 code
   * - lane + 2
     - read, write
     - 0
     - PRBS7 error count, saturating; a write clears it
   * - 0x100
     - read, write
     - 169
     - target count, round(128 T / (0.75 T + offset)) with the 5.5 ps ring offset at tt (9.6 ps in the first cut)
   * - 0x101
     - read, write
     - 65536
     - recal period in wclk
   * - 0x102
     - read, write
     - 2048
     - grant time-out in wclk, from cal_req
   * - 0x103
     - read, write
     - 4096
     - calibration time-out in wclk, from the grant

4. Bench
========

The bench ``logic`` runs the top inside ``tb/harness.sv``, which loops each lane's bits back with a latency and
rxclk phase of its own and carries the sideband wires. Its rxclk stops low while des4_rst is high and starts with a
whole pulse after the release, as des4's ck250 does. A Python model of each lane's ring drives ringdiv from a
table of half-periods. The logic's own cases use a stand-in line of 520 ps plus 22 ps a code, and
``tb/calibrate.py`` runs the first calibration on any table for the model. The table lists the cases.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - outcome checked
   * - startup_then_prbs
     - every lane done within 2048 wclk at the table's code, then 2048 words of PRBS7 on each lane without error
   * - rate_beyond_line
     - at 1.6 Gb/s every lane reports cal_fail
   * - target_at_line_ends
     - cal_fail for targets below tau(0) and above tau(31), and code 0 or 1, whichever is nearer, between them
   * - recalibration_in_traffic
     - counting payload up to the grant and after ready, every word once and in order
   * - grant_never_and_late
     - grant_timeout with the old code kept, and a whole calibration after a grant 1500 wclk late
   * - recalibration_fails_on_drift
     - cal_fail on a line that runs 7 % fast, the last good code restored, payload in order afterwards
   * - reset_leaves_no_unknown
     - no output bit of the top is X or Z in reset or after its release

5. Synthesis
============

Yosys 0.69 reads the RTL through read_slang and finds no latch. The table gives the size of the 16-lane top
(``make logic-synth`` for the generic cells; the sky130_fd_sc_hd rows are the OpenROAD flow's own synthesis with
the tt 25 C 1.80 V Liberty, section 6).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - netlist
     - cells
     - flip-flops
     - area
   * - Yosys generic gates
     - 35104
     - 8182
     - 
   * - sky130_fd_sc_hd, one lane
     - 2247
     - 505
     - 0.0254 mm2
   * - sky130_fd_sc_hd, top without its lanes
     - 676
     - 132
     - 0.0094 mm2

6. Flow
=======

``make flow`` (``flow/run.sh``) runs OpenROAD-flow-scripts' own Makefile on ``flow/config.mk`` for platform sky130hd
into ``build/flow``, and bench ``flow`` (``python3 -m flow.bench``) runs it and times the result. The sixteen lanes
are one block: the Makefile's BLOCKS rule hardens ``lane`` once (``flow/lane/config.mk``, a 239.2 x 239.36 um die) and
the top places it sixteen times in two rows around a band that holds the register block
(``flow/macros.tcl``, a 2174.42 x 709.92 um die), timing each lane through its Liberty model. The flat netlist,
32,066 cells, did not fit the budget (design note 11.1). Both read the SystemVerilog through slang, synthesise with
the flow's own script (the lane with ``SYNTH_ARGS = -noabc``), repair setup and hold after the tree against the SDC
read again on it (``flow/post_cts.tcl``), with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95) and margins of
0.1 ns, and route with antenna diodes placed after global routing and, in the top, again after detailed routing
(``flow/common.mk``, ``flow/config.mk``). ``flow/plot.py`` renders ``doc/plots/logic_layout.png`` from the top's GDS (``make flow-plot``).

Bench flow then times the top whole in OpenSTA at each corner: the top's routed netlist with every lane's routed
netlist in place and each instance's parasitics from OpenRCX, the SDC ``flow/hayline_logic.sdc`` with its 5 %
derate, the clocks propagated. The SDC holds wclk at 16 ns (62.5 MHz), and txclk and each lane's rxclk at 4 ns
(250 MHz); the ser4 and des4 hand-offs take their delays from ser4_tb and des4_tb, and each asynchronous crossing
has a bound or a false path with its reason. ``flow/lane/lane.sdc`` steers the lane's own flow.

The table gives the figures of the bench run that ran the flow at commit a976622 (``signoff sim
signoff/hayline.toml flow --corner tt``, 8 cores shared with other work).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - slow (ss_n40C_1v60)
     - fast (ff_100C_1v95)
   * - worst setup slack, ns (at least 0)
     - 0.083
     - 1.453
   * - worst hold slack, ns (at least 0)
     - 0.155
     - 0.113

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - standard cells, fill and tap cells apart
     - 45,020: 2,606 in each lane and 3,324 in the top, of which 1,633 are antenna diodes; 8,212 flip-flops
   * - area and utilisation
     - 952,754 um2 of cells and lanes, 64 % of the top's core; each lane 31,069 um2, 60 % of its core
   * - route violations after detailed routing (at most 0)
     - 0 in the lane and 0 in the top
   * - antenna faults after detailed routing
     - 0 in the lane and 0 in the top (design note 11.10)
   * - derate applied
     - 5 %, early and late, cell and net delays
   * - wall and CPU time of the flow
     - 488 s and 24.2 CPU minutes (user and system); the bench's timing adds 45 s

The worst setup path at the slow corner is des16's offset register in every lane (4 ns from rxclk's falling edge),
and the worst hold at the fast corner is within a lane. Meeting the slow corner took RTL changes that keep every
port's behaviour and the logic bench's figures (1354 wclk, 530,096 PRBS7 bits, 16 lanes reporting cal_fail, 0
unknown outputs): seq registers the converted ring counts and the window count and takes a window's start one wclk
earlier, decides a fresh search from its sources and compares the recal period without a decrement; des16 compares
the bit-slip windows' older part a cycle early, registers its write strobes a cycle ahead and loads a FIFO slot a
cycle after the write; and each lane releases its ser16 through its own txclk reset synchroniser (design notes
11.4, 11.5 and 11.7).
