* ==============================================================================
* ser4.spice          4:1 double-edge serialiser
* ==============================================================================

* ------------------------------------------------------------------------------
* static latch, transparent while en is high, non-inverting
* ------------------------------------------------------------------------------
.subckt ser4_latch d q en enb VDD VSS
Xtn d en  x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtp d enb x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xip xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xin xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xop q xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xon q xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper, clocked so the pass gate never fights it
Xkp1 kp xb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkp2 x  en  kp  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn2 x  enb kn  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn1 kn xb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ser4_latch

* ------------------------------------------------------------------------------
* 2:1 pass-gate mux, y = not a while s is high, not b while s is low
* ------------------------------------------------------------------------------
.subckt ser4_mux a b y s sb VDD VSS
Xan a s  n VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Xap a sb n VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Xbn b sb n VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Xbp b s  n VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

Xyp y n VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xyn y n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ser4_mux

* ------------------------------------------------------------------------------
* serialiser
* ------------------------------------------------------------------------------
.subckt ser4 d0 d1 d2 d3 ck250 ck500 q VDD VSS

* ---- local clock phases ----
* each phase of ck250 loads ten latches and two muxes (about 11 um of gate)
Xc4ap ck4b ck250 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
Xc4an ck4b ck250 VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc4bp ck4  ck4b  VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
Xc4bn ck4  ck4b  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc5ap ck5b ck500 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xc5an ck5b ck500 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Xc5bp ck5  ck5b  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xc5bn ck5  ck5b  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* ---- capture on the falling edge of ck250 ----
Xm0 d0 m0 ck4  ck4b VDD VSS ser4_latch
Xs0 m0 a0 ck4b ck4  VDD VSS ser4_latch
Xm1 d1 m1 ck4  ck4b VDD VSS ser4_latch
Xs1 m1 b1 ck4b ck4  VDD VSS ser4_latch
Xm2 d2 m2 ck4  ck4b VDD VSS ser4_latch
Xs2 m2 s2 ck4b ck4  VDD VSS ser4_latch
Xm3 d3 m3 ck4  ck4b VDD VSS ser4_latch
Xs3 m3 s3 ck4b ck4  VDD VSS ser4_latch

* d2 and d3 wait half a ck250 cycle, so they hold while selected with ck250 low
Xh2 s2 a2 ck4  ck4b VDD VSS ser4_latch
Xh3 s3 b3 ck4  ck4b VDD VSS ser4_latch

* ---- 2:1 on ck250: d0 then d2, d1 then d3 (inverted) ----
Xmuxa a0 a2 an ck4 ck4b VDD VSS ser4_mux
Xmuxb b1 b3 bn ck4 ck4b VDD VSS ser4_mux

* ---- 2:1 on ck500 ----
* ck500 rises a quarter period after ck250 changes, so an is sampled mid-bit.
* bn is held while an is selected, which delays it by one bit.
Xhb bn bl ck5 ck5b VDD VSS ser4_latch
Xmuxq an bl q ck5 ck5b VDD VSS ser4_mux

* ---- wire estimates ----
* clock spines across 13 cells, 60 um of met1
Cwck4  ck4  VSS 6f
Cwck4b ck4b VSS 6f
* mux outputs and output route to menc, 20 um each
Cwan an VSS 2f
Cwbn bn VSS 2f
Cwq  q  VSS 2f

.ends ser4
