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
des4 and both sides of des16 stay in reset through cal and for 8 wclk after it. ready rises again when des16 has
found the training word, and the far sender then resumes payload. A failed recalibration restores the last good
code.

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
     - des4 reset, released on rxclk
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
rxclk phase of its own and carries the sideband wires. A Python model of each lane's ring drives ringdiv from a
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
(``make logic-synth`` for the generic cells; the sky130_fd_sc_hd mapping used the tt 25 C 1.80 V Liberty and abc,
outside the OpenROAD flow).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - netlist
     - cells
     - flip-flops
     - area
   * - Yosys generic gates
     - 35318
     - 7222
     - 
   * - sky130_fd_sc_hd, tt
     - 32534
     - 7222
     - 0.343 mm2
