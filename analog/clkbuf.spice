* ==============================================================================
* clkbuf.spice        bench clock input buffer
* ==============================================================================

.subckt clkbuf ck_in ck_out VDD VSS

* ---- input stage ----
* p/n of 2.8 (devtables tt, section 7: equal rise and fall at 2.86) keeps the
* trip point near vdd/2, so the 60 ps source edges add little duty error
Xp1 mid ck_in VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
Xn1 mid ck_in VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output stage ----
* about 35 fF on ck250 (ser4, four dfxtp_1 clock pins, route), fanout near 3
Xp2 ck_out mid VDD VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn2 ck_out mid VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage to stage, 10 um of met1
Cwmid mid VSS 1f

.ends clkbuf
