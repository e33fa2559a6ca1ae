* ==============================================================================
* behavioural_cells.spice   behavioural stand-ins for the lane's nine cells
* ==============================================================================
* The lane deck was first assembled on these. The stand-in transmitter gave
* correct Manchester symbols, but the stand-in decoder never decoded correctly,
* and the lane was closed on the transistor cells instead. The lane script's
* tests use this file as a netlist that the kit's sweep deck cannot run on.

.model hl_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model hl_out dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model hl_inv d_inverter(rise_delay=1p fall_delay=1p)
.model hl_and d_and(rise_delay=1p fall_delay=1p)
.model hl_or d_or(rise_delay=1p fall_delay=1p)
.model hl_xnor d_xnor(rise_delay=10p fall_delay=10p)
.model hl_ff d_dff(clk_delay=50p set_delay=30p reset_delay=30p)
.model hl_tff d_tff(clk_delay=30p reset_delay=30p)

* ---- clkbuf ----
.subckt clkbuf ck_in ck_out VDD VSS
Bbuf x VSS v={0.9*(1+tanh(30*(v(ck_in)-0.9)))}
Rout x ck_out 20
Cout ck_out VSS 10f
.ends clkbuf

* ---- ser4: capture on ck250 fall, reload on ck250 rise, select by clock levels ----
.subckt ser4 d0 d1 d2 d3 ck250 ck500 q VDD VSS
Ain [d0 d1 d2 d3 ck250 ck500] [e0 e1 e2 e3 c250 c500] hl_in
Ainv250 c250 c250n hl_inv
Ainv500 c500 c500n hl_inv
Ar0 e0 c250n null null r0 nr0 hl_ff
Ar1 e1 c250n null null r1 nr1 hl_ff
Ar2 e2 c250n null null r2 nr2 hl_ff
Ar3 e3 c250n null null r3 nr3 hl_ff
As0 r0 c250 null null s0 ns0 hl_ff
As1 r1 c250 null null s1 ns1 hl_ff
As2 r2 c250 null null s2 ns2 hl_ff
As3 r3 c250 null null s3 ns3 hl_ff
Ak0 [c250 c500 s0] k0 hl_and
Ak1 [c250 c500n s1] k1 hl_and
Ak2 [c250n c500 s2] k2 hl_and
Ak3 [c250n c500n s3] k3 hl_and
Aor [k0 k1 k2 k3] qd hl_or
Aout [qd] [q] hl_out
.ends ser4

* ---- menc: NOT d on ck1g fall for the first half, d on ck1g rise ----
.subckt menc d ck1g m VDD VSS
Ain [d ck1g] [dd ck] hl_in
Anck ck nck hl_inv
Aa dd nck null null nda a hl_ff
Ab dd ck null null b nb hl_ff
Ama [ck a] ma hl_and
Amb [nck b] mb hl_and
Aor [ma mb] md hl_or
Aout [md] [m] hl_out
.ends menc

* ---- txdrv: 150 ohm source ----
.subckt txdrv m pad VDD VSS
Bdrv x VSS v={0.9*(1+tanh(30*(v(m)-0.9)))}
Rout x pad 150
.ends txdrv

* ---- pad ----
.subckt pad pad VDD VSS
Cpad pad VSS 100f
.ends pad

* ---- term: 90 ohm Thevenin ----
.subckt term pad VDD VSS
Rup VDD pad 180
Rdown pad VSS 180
.ends term

* ---- rxbuf: slicer at vdd/2 ----
.subckt rxbuf in out VDD VSS
Bcmp x VSS v={0.9*(1+tanh(40*(v(in)-0.9)))}
Rout x out 100
Cout out VSS 50f
.ends rxbuf

* ---- decoder: 750 ps line, 650 ps tap, edge flops, SR latch, XNOR ----
.subckt decoder m code0 code1 code2 code3 code4 cal q rclk ringdiv VDD VSS
Ebuf mb VSS m VSS 1
Rline mb mt 50
Tline mt VSS mdt VSS z0=50 td=750p
Rlinel mdt VSS 50
Rtap mb mh0 50
Ttap mh0 VSS mht VSS z0=50 td=650p
Rtapl mht VSS 50
Ain [m] [dm] hl_in
Aline [mdt mht] [md mh] hl_half
.model hl_half adc_bridge(in_low=0.45 in_high=0.45 rise_delay=1p fall_delay=1p)
Anm dm ndm hl_inv
Anmd md nmd hl_inv
Anq qq nq hl_inv
Aset nmd dm null qq sflag nsflag hl_ff
Aclr md ndm null nq rflag nrflag hl_ff
Alatch qq zero sflag rflag qq nqq hl_ff
Azero [VSS] [zero] hl_in
Axn [qq mh] rck hl_xnor
Aout [qq rck zero] [q rclk ringdiv] hl_out
.ends decoder

* ---- des4: shift on rclk rise, /4 clock, output rank ----
.subckt des4 q rclk rst d0 d1 d2 d3 ck250 VDD VSS
Ain [q rclk rst] [dq ck rs] hl_in
Aone [VDD] [one] hl_in
At1 one ck null rs c2 nc2 hl_tff
At2 one c2 null rs c4 nc4 hl_tff
Af0 dq ck null null s0 ns0 hl_ff
Af1 s0 ck null null s1 ns1 hl_ff
Af2 s1 ck null null s2 ns2 hl_ff
Af3 s2 ck null null s3 ns3 hl_ff
Ao0 s3 c4 null null o0 no0 hl_ff
Ao1 s2 c4 null null o1 no1 hl_ff
Ao2 s1 c4 null null o2 no2 hl_ff
Ao3 s0 c4 null null o3 no3 hl_ff
Aout [o0 o1 o2 o3 c4] [d0 d1 d2 d3 ck250] hl_out
.ends des4
