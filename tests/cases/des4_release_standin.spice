* ==============================================================================
* des4_release_standin.spice   ideal des4 and logic cells with known delays
* ==============================================================================
* The des4_release bench runs on this in place of the kit's cells and des4. Every
* flop acts 100 ps after its clock edge and every gate 20 ps after its input,
* each input bridge adds 1 ps and every output ramps over 20 ps. des4 keeps the
* flops and clocks of the transistor cell. Digital nodes end in _e, because
* ngspice's names are not case-sensitive. rst_delay adds to buf_2's delay.
* ck_free = 1 leaves des4's dividers out of reset, ck_stuck = 1 holds ck250 low,
* swap = 1 swaps d0 and d3, sync_fall = 1 clocks the rxclk synchroniser on
* ck250's falling edge and hold_stuck = 1 holds the rx reset flop set, for runs
* with known faults.

.param ck_free   = 0
.param ck_stuck  = 0
.param swap      = 0
.param sync_fall = 0
.param hold_stuck = 0
.param rst_delay = 0

.model hl_in   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model hl_out  dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model hl_inv  d_inverter(rise_delay=20p fall_delay=20p)
.model hl_buf  d_buffer(rise_delay=20p fall_delay=20p)
.model hl_slow d_buffer(rise_delay={20p + rst_delay} fall_delay={20p + rst_delay})
.model hl_and  d_and(rise_delay=1p fall_delay=1p)
.model hl_or   d_or(rise_delay=1p fall_delay=1p)
.model hl_xor  d_xor(rise_delay=1p fall_delay=1p)
.model hl_ff   d_dff(clk_delay=99p set_delay=99p reset_delay=99p rise_delay=1p fall_delay=1p)

* ---- logic cells ----
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
Vstuck stuck VGND {1.8*hold_stuck}
Ain [CLK D SET_B stuck] [clk_e data_e set_b_e stuck_e] hl_in
Ainv set_b_e set_e hl_inv
Aff data_e clk_e set_e NULL flop_e NULL hl_ff
Ahold [flop_e stuck_e] q_e hl_or
Aout [q_e] [Q] hl_out
.ends sky130_fd_sc_hd__dfstp_1

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
Vfall fall VGND {1.8*sync_fall}
Ain [CLK D RESET_B fall] [clk_e data_e reset_b_e fall_e] hl_in
Ainv reset_b_e reset_e hl_inv
Aedge [clk_e fall_e] edge_e hl_xor
Aff data_e edge_e NULL reset_e q_e NULL hl_ff
Aout [q_e] [Q] hl_out
.ends sky130_fd_sc_hd__dfrtp_1

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Ain [CLK D] [clk_e data_e] hl_in
Aff data_e clk_e NULL NULL q_e NULL hl_ff
Aout [q_e] [Q] hl_out
.ends sky130_fd_sc_hd__dfxtp_1

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Ain [A] [a_e] hl_in
Abuf a_e x_e hl_slow
Aout [x_e] [X] hl_out
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Ain [A] [a_e] hl_in
Ainv a_e y_e hl_inv
Aout [y_e] [Y] hl_out
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
Ain [A] [a_e] hl_in
Ainv a_e y_e hl_inv
Aout [y_e] [Y] hl_out
.ends sky130_fd_sc_hd__clkinv_1

* ---- des4 ----
* The dividers' clear is rst, or nothing with ck_free. ck250 follows div4 through a
* buffer, and through a gate that holds it low with ck_stuck. div2 is brought out
* as a node of its own, because the bench reads it.
.subckt des4 q rclk rst d0 d1 d2 d3 ck250 VDD VSS
Vfree free VSS {1.8*ck_free}
Vrun running VSS {1.8*(1 - ck_stuck)}
Vswap swapped VSS {1.8*swap}
Ain [q rclk rst free running swapped] [qd ck r fr run sw] hl_in
Afree fr frn hl_inv
Adivr [r frn] rdiv hl_and

Adiv2 div2_b ck NULL rdiv div2d div2_b hl_ff
Adiv4 div4_b div2d NULL rdiv div4 div4_b hl_ff
Ackb div4 div4_buf hl_buf
Ackg [div4_buf run] ck_out hl_and

Aear qd div2d NULL r early NULL hl_ff
Alat qd div2_b NULL r late NULL hl_ff
Aret early div2_b NULL r early_r NULL hl_ff
Aw0 early_r div4 NULL r word0 NULL hl_ff
Aw1 late div4 NULL r word1 NULL hl_ff
Aw2 early_r div4_b NULL r word2 NULL hl_ff
Aw3 late div4_b NULL r word3 NULL hl_ff
Ad0 word0 div4 NULL r out0 NULL hl_ff
Ad1 word1 div4 NULL r out1 NULL hl_ff
Ad2 word2 div4 NULL r out2 NULL hl_ff
Ad3 word3 div4 NULL r out3 NULL hl_ff

* swap = 1 puts out3 on d0 and out0 on d3
Ainsw sw swn hl_inv
Aa0 [out0 swn] a0 hl_and
Ab0 [out3 sw] b0 hl_and
Aa3 [out3 swn] a3 hl_and
Ab3 [out0 sw] b3 hl_and
Ao0 [a0 b0] bit0 hl_or
Ao3 [a3 b3] bit3 hl_or
Aout [bit0 out1 out2 bit3 ck_out div2d] [d0 d1 d2 d3 ck250 div2] hl_out
.ends des4
